"""Self-checking Icarus bench of diecal_ctrl: the cocotb tests on the RTL and on the synthesised netlist."""

import json
import os
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
RTL = ROOT / "rtl" / "diecal_ctrl.sv"
NETLIST = ROOT / "build" / "rtl" / "diecal_ctrl.v"
DUAL_NETLIST = ROOT / "build" / "rtl" / "diecal_ctrl_dual.v"
CELLS = Path(os.environ.get("PDK_ROOT", "/opt/pdk")) / "ihp-sg13g2" / "libs.ref" / "sg13g2_stdcell" / "verilog"
CELL_MODELS = [CELLS / "sg13g2_stdcell.v", CELLS / "sg13g2_udp.v"]
TEST_MODULE = "benches.logic_tests"
SEED = 1

RTL_TESTS = ["test_reset", "test_random_offsets", "test_levels", "test_level_capture", "test_enable_drop",
             "test_bias_drop", "test_unused_state", "test_alarm", "test_retrim_periods", "test_retrim_during_alarm",
             "test_retrim_line_changes", "test_retrim_follows_offset"]
DUAL_TESTS = ["test_dual_offsets", "test_dual_slow_comparator", "test_dual_levels", "test_dual_retrim_during_alarm"]

# each view: source, top level, its parameters, tests
VIEWS = {
    "rtl": (RTL, "diecal_ctrl", {}, RTL_TESTS),
    # the unused state is deposited into a named register, which the netlist no longer has
    "gates": (NETLIST, "diecal_ctrl", {}, [test for test in RTL_TESTS if test != "test_unused_state"]),
    "rtl_dual": (RTL, "diecal_ctrl", {"CHANNELS": 2}, DUAL_TESTS),
    "gates_dual": (DUAL_NETLIST, "diecal_ctrl_dual", {}, DUAL_TESTS),
}
SINGLE_VIEWS = ("rtl", "gates")
FIELDS = {"test": str, "view": str, "checks": int, "failures": int, "unknown_outputs": int, "messages": list}


class BenchError(Exception):
    pass


def read_records(path, view, tests):
    """One record per test of the view, from the JSON lines that the tests appended."""
    path = Path(path)
    if not path.is_file():
        raise BenchError("%s: no test of the %s run wrote its record" % (path, view))
    records = {}
    for number, line in enumerate(path.read_text().splitlines(), 1):
        try:
            entry = json.loads(line)
        except json.JSONDecodeError:
            raise BenchError("%s line %d is not a record: %r" % (path, number, line[:80]))
        if not isinstance(entry, dict) or set(entry) != set(FIELDS):
            raise BenchError("%s line %d has the wrong fields: %r" % (path, number, line[:80]))
        for key, kind in FIELDS.items():
            if isinstance(entry[key], bool) or not isinstance(entry[key], kind):
                raise BenchError("%s line %d: %s is not a %s" % (path, number, key, kind.__name__))
            if kind is int and entry[key] < 0:
                raise BenchError("%s line %d: %s is negative" % (path, number, key))
        name = "test_" + entry["test"]
        if entry["view"] != view or name not in tests or name in records:
            raise BenchError("%s line %d: unexpected record of %s on %s" % (path, number, name, entry["view"]))
        records[name] = entry
    missing = [test for test in tests if test not in records]
    if missing:
        raise BenchError("%s: %s did not finish on %s" % (path, ", ".join(missing), view))
    return [records[test] for test in tests]


def totals(records):
    return {"failures": sum(entry["failures"] for entry in records),
            "unknown_outputs": sum(entry["unknown_outputs"] for entry in records)}


def simulate(view, folder):
    from cocotb_tools.check_results import get_results
    from cocotb_tools.runner import get_runner

    source, top, parameters, tests = VIEWS[view]
    for path in [source] + CELL_MODELS:
        if not path.is_file():
            raise BenchError("%s is missing%s" % (path, " (make rtl builds it)" if path != RTL else ""))

    folder = Path(folder) / view
    folder.mkdir(parents=True, exist_ok=True)
    record = folder / "records.jsonl"
    record.unlink(missing_ok=True)
    results = folder / "results.xml"
    results.unlink(missing_ok=True)

    runner = get_runner("icarus")
    try:
        runner.build(sources=[source] + CELL_MODELS, hdl_toplevel=top, parameters=parameters, build_dir=folder,
                     timescale=("1ns", "1ps"), always=True, log_file=folder / "build.log")
        python_path = os.pathsep.join(filter(None, [str(ROOT), os.environ.get("PYTHONPATH")]))
        runner.test(test_module=TEST_MODULE, hdl_toplevel=top, testcase=tests, seed=SEED,
                    build_dir=folder, test_dir=folder, results_xml=str(results), log_file=folder / "sim.log",
                    extra_env={"PYTHONPATH": python_path, "LOGIC_SIM_VIEW": view, "LOGIC_SIM_RECORD": str(record)})
    except (RuntimeError, SystemExit) as error:
        logs = [path for path in (folder / "sim.log", folder / "build.log") if path.is_file()]
        lines = logs[0].read_text().splitlines() if logs else []
        # the kit's cell models give one such line per timing arc
        tail = "\n".join(line for line in lines if "ifnone with an edge-sensitive path" not in line)[-3000:]
        raise BenchError("the %s simulation did not run (%s)\n%s" % (view, error, tail))

    ran, failed = get_results(results)
    if ran != len(tests) or failed:
        raise BenchError("%d of %d cocotb tests on %s crashed or timed out, see %s"
                         % (failed, len(tests), view, folder / "sim.log"))
    return read_records(record, view, tests)


def main():
    folder = Path(os.environ.get("SIGNOFF_DIR") or ROOT / "build" / "logic_sim")
    found = {}
    try:
        for view in VIEWS:
            records = simulate(view, folder)
            for entry in records:
                print("%s %s: %d checks, %d failed, %d unknown output bits"
                      % (view, entry["test"], entry["checks"], entry["failures"], entry["unknown_outputs"]))
                for message in entry["messages"]:
                    print("    " + message)
            found[view] = records
    except BenchError as error:
        print("logic bench: %s" % error, file=sys.stderr)
        return 1

    single = totals([entry for view in SINGLE_VIEWS for entry in found[view]])
    dual = totals([entry for view in VIEWS if view not in SINGLE_VIEWS for entry in found[view]])
    print("failures = %d" % single["failures"])
    print("unknown_outputs = %d" % single["unknown_outputs"])
    print("dual_failures = %d" % dual["failures"])
    print("dual_unknown_outputs = %d" % dual["unknown_outputs"])
    return 0


if __name__ == "__main__":
    sys.exit(main())
