"""Reset of the synthesised logic in Icarus with BIAS_OK low during a supply ramp."""

import os
import re
import subprocess
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parent.parent
NETLIST = ROOT / "build" / "rtl" / "diecal_ctrl.v"
BENCH = ROOT / "tests" / "cases" / "ramp_reset_tb.v"
CELLS = Path(os.environ.get("PDK_ROOT", "/opt/pdk")) / "ihp-sg13g2" / "libs.ref" / "sg13g2_stdcell" / "verilog"


def run_bench(netlist, folder):
    image = Path(folder) / "ramp_reset.vvp"
    compiled = subprocess.run(["iverilog", "-o", str(image), "-s", "ramp_reset_tb", str(BENCH), str(netlist),
                               str(CELLS / "sg13g2_stdcell.v"), str(CELLS / "sg13g2_udp.v")],
                              capture_output=True, text=True)
    if compiled.returncode != 0:
        raise RuntimeError("iverilog failed: %s" % compiled.stderr[-2000:])
    run = subprocess.run(["vvp", "-n", str(image)], capture_output=True, text=True, timeout=120)
    figures = dict(re.findall(r"^(\w+) = (-?\d+)$", run.stdout, re.M))
    for name in ("unknown_outputs", "failures", "done_cycle"):
        if name not in figures:
            raise RuntimeError("the reset bench printed no %s:\n%s" % (name, run.stdout[-2000:]))
    return {name: int(value) for name, value in figures.items()}, run.stdout


def test_outputs_known_and_reset_while_bias_ok_is_low(tmp_path):
    assert NETLIST.is_file(), "build the logic first with make all"
    figures, log = run_bench(NETLIST, tmp_path)
    assert figures["unknown_outputs"] == 0, log
    assert figures["failures"] == 0, log
    assert 0 < figures["done_cycle"] <= 40


def test_flip_flops_without_reset_are_caught(tmp_path):
    assert NETLIST.is_file(), "build the logic first with make all"
    text = NETLIST.read_text()
    # tie every flip-flop's reset high, as a reset net left open would
    flops = re.findall(r"sg13g2_dfrbpq_1 (\S+) \((.*?)\);", text, re.S)
    assert flops, "no resettable flip-flop in the netlist"
    broken, count = re.subn(r"(\.RESET_B\()[^)]*(\))", r"\g<1>1'b1\2", text, count=len(flops))
    assert count == len(flops)
    netlist = tmp_path / "no_reset.v"
    netlist.write_text(broken)
    figures, _ = run_bench(netlist, tmp_path)
    assert figures["unknown_outputs"] + figures["failures"] > 0


def test_a_missing_netlist_fails(tmp_path):
    with pytest.raises(RuntimeError):
        run_bench(tmp_path / "missing.v", tmp_path)
