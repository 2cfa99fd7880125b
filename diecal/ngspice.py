"""Running ngspice from command benches and reading what it prints."""

import math
import os
import re
import subprocess
import sys
from pathlib import Path

FIGURE = re.compile(r"^\s*([A-Za-z_][A-Za-z0-9_]*)\s*=\s*([-+0-9.eE]+|nan|inf|-inf)\s*$")
ERROR = re.compile(r"^\s*(Error|ERROR)\b|Simulation interrupted|no simulations run|doAnalyses: TRAN:  Timestep too small")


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


def run(deck_text, folder, name, timeout_s=3600):
    """Writes the deck, runs ngspice in batch mode and returns its output."""
    folder = Path(folder)
    deck = folder / (name + ".sp")
    deck.write_text(deck_text)
    log = folder / (name + ".log")
    # the log is written as the run goes, so a long run can be followed; line buffering keeps
    # ngspice's notes on stderr from splitting a printed line
    with open(log, "w") as stream:
        try:
            result = subprocess.run(["stdbuf", "-oL", "ngspice", "-b", deck.name], cwd=folder, stdout=stream,
                                    stderr=subprocess.STDOUT, timeout=timeout_s)
        except subprocess.TimeoutExpired:
            raise SimulationError("ngspice on %s ran past %d s" % (deck, timeout_s))
    output = log.read_text()
    if result.returncode != 0:
        raise SimulationError("ngspice on %s exited with %d; see %s" % (deck, result.returncode, log))
    for line in output.splitlines():
        if ERROR.search(line):
            raise SimulationError("ngspice on %s: %s; see %s" % (deck, line.strip(), log))
    return output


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
