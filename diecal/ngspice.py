"""Running ngspice from command benches and reading what it prints."""

import math
import os
import re
import shutil
import subprocess
import sys
import time
from pathlib import Path

FIGURE = re.compile(r"^\s*([A-Za-z_][A-Za-z0-9_]*)\s*=\s*([-+0-9.eE]+|nan|inf|-inf)\s*$")
ERROR = re.compile(r"^\s*(Error|ERROR)\b|Simulation interrupted|no simulations run|doAnalyses: TRAN:  Timestep too small")
# what Icarus and d_cosim print when the logic image did not load; ngspice still exits 0
COSIM_FAILURE = re.compile(r"Unable to open input file|mismatched XSPICE/co-simulator|^\S+\.vvp:\d+: ")


class SimulationError(RuntimeError):
    pass


CIRCUITS = Path(__file__).resolve().parent.parent / "circuits"


def fixture_files(netlist, argv, circuits=CIRCUITS):
    """Schematics of the blocks named after --fixtures, which a bench holds around the cells it is given.

    A configuration that lists only drawn blocks, as the drawn core's does, names the rest of the
    channel this way. A block that the netlist already holds can't be a fixture too.
    """
    if "--fixtures" not in argv:
        return []
    at = argv.index("--fixtures")
    if at + 1 >= len(argv):
        raise SimulationError("--fixtures needs a list of blocks")
    names = argv[at + 1].split(",")
    defined = re.findall(r"^\s*\.subckt\s+(\S+)", Path(netlist).read_text(), re.M | re.I)
    files = []
    for name in names:
        path = Path(circuits) / (name + ".sp")
        if not re.fullmatch(r"[a-z_][a-z0-9_]*", name) or not path.is_file():
            raise SimulationError("no fixture %r in %s" % (name, circuits))
        if name.lower() in (cell.lower() for cell in defined):
            raise SimulationError("%s is in the netlist already, so it can't be a fixture" % name)
        files.append(str(path))
    return files


def signoff_environment():
    """The corner and file settings that signoff gives a command bench."""
    names = ["SIGNOFF_DIR", "SIGNOFF_HEADER", "SIGNOFF_NETLIST", "SIGNOFF_VDD", "SIGNOFF_TEMP", "SIGNOFF_CORNER"]
    missing = [name for name in names if not os.environ.get(name)]
    if missing:
        raise SimulationError("not run by signoff: %s unset" % ", ".join(missing))
    settings = {name[len("SIGNOFF_"):].lower(): os.environ[name] for name in names}
    settings["vdd"] = float(settings["vdd"])
    settings["temp"] = float(settings["temp"])
    for name in ("header", "netlist"):
        if not Path(settings[name]).is_file():
            raise SimulationError("%s file %s is missing" % (name, settings[name]))
    settings["fixtures"] = fixture_files(settings["netlist"], sys.argv[1:])
    return settings


def include_lines(settings, *extra):
    """Header, cells and extra files, each as an .include line."""
    files = [settings["header"], settings["netlist"]] + settings.get("fixtures", []) + [str(path) for path in extra]
    for path in files:
        if not Path(path).is_file():
            raise SimulationError("include file %s is missing" % path)
    return "".join('.include "%s"\n' % path for path in files)


def logic_image(image, folder, name="logic_image.vvp"):
    """Copies the logic's Icarus image into the run folder and returns the name for d_cosim's sim_args.

    ngspice lower-cases the .model line, so an image under a path with capitals would not load.
    The copy has a lower-case name and the deck refers to it relative to the run folder, where
    ngspice runs.
    """
    image = Path(image)
    if not image.is_file():
        raise SimulationError("the logic's Icarus image %s is missing; run make all" % image)
    if name != name.lower() or "/" in name:
        raise SimulationError("the image's name %r must be lower case, without a folder" % name)
    shutil.copyfile(image, Path(folder) / name)
    return name


def cosim_failure(text):
    """The first line that tells of a logic image that did not load, or None."""
    for line in text.splitlines():
        if COSIM_FAILURE.search(line):
            return line.strip()
    return None


def run(deck_text, folder, name, timeout_s=3600):
    """Writes the deck, runs ngspice in batch mode and returns its output."""
    folder = Path(folder)
    deck = folder / (name + ".sp")
    deck.write_text(deck_text)
    log = folder / (name + ".log")
    cosim = "d_cosim" in deck_text
    deadline = time.monotonic() + timeout_s
    # the log is written as the run goes, so a long run can be followed; line buffering keeps
    # ngspice's notes on stderr from splitting a printed line
    with open(log, "w") as stream:
        process = subprocess.Popen(["stdbuf", "-oL", "ngspice", "-b", deck.name], cwd=folder,
                                   stdin=subprocess.DEVNULL, stdout=stream, stderr=subprocess.STDOUT)
        while True:
            try:
                returncode = process.wait(timeout=0.5)
                break
            except subprocess.TimeoutExpired:
                pass
            # When Icarus can't load its image, ngspice sometimes waits for it for good, so the
            # log's head is read while the run goes and the run is stopped at the first sign.
            failure = cosim_failure(_head(log)) if cosim else None
            if failure or time.monotonic() > deadline:
                process.kill()
                process.wait()
                if failure:
                    raise SimulationError("the logic image did not load into ngspice on %s (%s); see %s"
                                          % (deck, failure, log))
                raise SimulationError("ngspice on %s ran past %d s" % (deck, timeout_s))
    output = log.read_text()
    if returncode != 0:
        raise SimulationError("ngspice on %s exited with %d; see %s" % (deck, returncode, log))
    for line in output.splitlines():
        if ERROR.search(line):
            raise SimulationError("ngspice on %s: %s; see %s" % (deck, line.strip(), log))
    failure = cosim_failure(output) if cosim else None
    if failure:
        raise SimulationError("the logic image did not load into ngspice on %s (%s); see %s" % (deck, failure, log))
    return output


def _head(path, size=200000):
    with open(path, errors="replace") as stream:
        return stream.read(size)


def figures(text):
    """Every 'name = number' line, the last value of each name winning."""
    found = {}
    for line in text.splitlines():
        match = FIGURE.match(line)
        if match:
            found[match.group(1)] = float(match.group(2))
    return found


def require(found, names):
    """The named figures, all present and finite."""
    values = {}
    for name in names:
        if name not in found:
            raise SimulationError("the simulation printed no %s" % name)
        if not math.isfinite(found[name]):
            raise SimulationError("the simulation printed %s = %s" % (name, found[name]))
        values[name] = found[name]
    return values


def bench(name, main):
    """Runs a command bench, turning any failure into one message and exit status 1."""
    try:
        main()
    except (SimulationError, OSError, ValueError, KeyError) as error:
        print("%s: %s" % (name, error), file=sys.stderr)
        sys.exit(1)
