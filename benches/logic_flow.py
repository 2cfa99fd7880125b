"""The logic through the kit's stock OpenROAD flow, then timed at the slow and fast corners."""

import argparse
import os
import shutil
import subprocess
import sys
from pathlib import Path

from diecal import flow_reports

ROOT = Path(__file__).resolve().parent.parent
FINAL_CHECKS = ROOT / "flow" / "final_checks.tcl"
SDC = ROOT / "flow" / "constraint.sdc"

PLATFORM = "ihp-sg13g2"
DESIGN = "diecal_ctrl"
VARIANT = "base"
CORNERS = ("slow", "fast")
CORES = 2

# each setting: flow set-up, design nickname, prefix of its figure names
SETTINGS = {
    "single": (ROOT / "flow" / "config.mk", DESIGN, ""),
    "dual": (ROOT / "flow" / "config_dual.mk", "diecal_ctrl_dual", "dual_"),
}


class FlowError(RuntimeError):
    pass


def inside(path, folder):
    try:
        path.relative_to(folder)
    except ValueError:
        return False
    return True


def work_folder(flow_home):
    if not os.environ.get("SIGNOFF_DIR"):
        raise FlowError("not run by signoff: SIGNOFF_DIR unset")
    folder = Path(os.environ["SIGNOFF_DIR"]).resolve()
    if inside(folder, flow_home) or (inside(folder, ROOT) and not inside(folder, ROOT / "build")):
        raise FlowError("work folder %s lies among sources" % folder)
    folder.mkdir(parents=True, exist_ok=True)
    return folder


def flow_environment():
    environment = dict(os.environ)
    # abc hangs when TMPDIR is long or TERM is unset
    environment["TMPDIR"] = "/tmp"
    environment.setdefault("TERM", "xterm")
    return environment


def make(flow_home, folder, config, goals, log_name):
    command = ["make", "-f", str(flow_home / "Makefile"), "DESIGN_CONFIG=%s" % config,
               "WORK_HOME=%s" % folder, "NUM_CORES=%d" % CORES] + goals
    log = folder / log_name
    with open(log, "w") as stream:
        result = subprocess.run(command, cwd=folder, stdout=stream, stderr=subprocess.STDOUT,
                                env=flow_environment())
    if result.returncode != 0:
        raise FlowError("%s exited with %d; see %s" % (" ".join(goals) or "the flow", result.returncode, log))
    return log.read_text()


def corner_libraries(flow_home, folder, config):
    """The Liberty files of each corner, as the flow's own configuration names them."""
    text = make(flow_home, folder, config, ["print-SLOW_LIB_FILES", "print-FAST_LIB_FILES"], "libraries.log")
    libraries = {}
    for corner in CORNERS:
        key = "%s_LIB_FILES:" % corner.upper()
        lines = [line for line in text.splitlines() if line.startswith(key)]
        if len(lines) != 1:
            raise FlowError("the flow printed no single %s" % key)
        files = lines[0][len(key):].split()
        if not files or not all(Path(name).is_file() for name in files):
            raise FlowError("%s names missing files: %s" % (key, files))
        libraries[corner] = files
    return libraries


def stage_files(folder, design=DESIGN):
    parts = (PLATFORM, design, VARIANT)
    files = {
        "odb": folder.joinpath("results", *parts, "6_final.odb"),
        "spef": folder.joinpath("results", *parts, "6_final.spef"),
        "gds": folder.joinpath("results", *parts, "6_final.gds"),
        "drc": folder.joinpath("reports", *parts, "5_route_drc.rpt"),
        "route_metrics": folder.joinpath("logs", *parts, "5_2_route.json"),
    }
    for name, path in files.items():
        if not path.is_file():
            raise FlowError("the flow left no %s (%s)" % (name, path))
    return files


def final_checks(corner, libraries, files, folder):
    """One openroad session on the final layout with one corner's Liberty."""
    derate_sdc = folder / ("final_%s.sdc" % corner)
    environment = dict(os.environ, LIBERTY=" ".join(libraries), ODB=str(files["odb"]),
                       SPEF=str(files["spef"]), SDC=str(SDC), DERATE_SDC=str(derate_sdc))
    log = folder / ("final_%s.log" % corner)
    with open(log, "w") as stream:
        result = subprocess.run(["openroad", "-exit", "-no_init", "-threads", "1", str(FINAL_CHECKS)],
                                cwd=folder, stdout=stream, stderr=subprocess.STDOUT, env=environment)
    if result.returncode != 0:
        raise FlowError("openroad at the %s corner exited with %d; see %s" % (corner, result.returncode, log))
    if not derate_sdc.is_file():
        raise FlowError("openroad at the %s corner wrote no %s" % (corner, derate_sdc))
    return log.read_text(), derate_sdc.read_text()


def run_setting(flow_home, folder, name):
    config, design, prefix = SETTINGS[name]

    # The flow's make rules don't see a changed set-up, so every run starts from an empty folder.
    flow_folder = folder / "orfs"
    shutil.rmtree(flow_folder, ignore_errors=True)
    flow_folder.mkdir()
    make(flow_home, flow_folder, config, [], "flow.log")
    files = stage_files(flow_folder, design)
    libraries = corner_libraries(flow_home, flow_folder, config)

    setups, holds, derates, antenna_logs = [], [], [], []
    for corner in CORNERS:
        log, derate_sdc = final_checks(corner, libraries[corner], files, folder)
        setup, hold = flow_reports.worst_slacks(log, "final_%s.log" % corner)
        setups.append(setup)
        holds.append(hold)
        derates.append(flow_reports.derate_pct(derate_sdc))
        antenna_logs.append(log)

    violations = flow_reports.route_violations(files["drc"].read_text(), files["route_metrics"].read_text(),
                                               antenna_logs)

    return ["%ssetup_slack_ns = %.4f" % (prefix, flow_reports.worst(setups)),
            "%shold_slack_ns = %.4f" % (prefix, flow_reports.worst(holds)),
            "%sderate_pct = %g" % (prefix, flow_reports.worst(derates)),
            "%sroute_violations = %d" % (prefix, violations)]


def main():
    parser = argparse.ArgumentParser(prog="logic_flow")
    parser.add_argument("--setting", choices=sorted(SETTINGS), default="single",
                        help="CHANNELS = 1 (single) or 2 (dual); each is its own bench with its own time-out")
    setting = parser.parse_args().setting
    if not os.environ.get("FLOW_HOME"):
        raise FlowError("FLOW_HOME is unset")
    flow_home = Path(os.environ["FLOW_HOME"]).resolve()
    if not (flow_home / "Makefile").is_file():
        raise FlowError("no ORFS Makefile in %s" % flow_home)
    folder = work_folder(flow_home)
    print("\n".join(run_setting(flow_home, folder, setting)))


if __name__ == "__main__":
    try:
        main()
    except (FlowError, flow_reports.ReportError, OSError) as error:
        print("logic_flow: %s" % error, file=sys.stderr)
        sys.exit(1)
