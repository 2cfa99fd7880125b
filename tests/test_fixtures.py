import pytest

from diecal import ngspice


@pytest.fixture
def circuits(tmp_path):
    folder = tmp_path / "circuits"
    folder.mkdir()
    for name in ("coil", "bias"):
        (folder / (name + ".sp")).write_text(".subckt %s A B\n.ends %s\n" % (name, name))
    netlist = tmp_path / "cells.spice"
    netlist.write_text(".subckt atten A B\n.ends atten\n.SUBCKT detector A B\n.ends detector\n")
    return folder, netlist


def test_fixtures_named_on_the_command_line_come_from_the_circuits(circuits):
    folder, netlist = circuits
    files = ngspice.fixture_files(netlist, ["--fixtures", "coil,bias"], folder)
    assert files == [str(folder / "coil.sp"), str(folder / "bias.sp")]
    assert ngspice.fixture_files(netlist, [], folder) == []
    settings = {"header": str(netlist), "netlist": str(netlist), "fixtures": files}
    lines = ngspice.include_lines(settings).splitlines()
    assert lines[2:] == ['.include "%s"' % path for path in files]


def test_a_cell_of_the_netlist_or_an_unknown_block_is_refused(circuits):
    folder, netlist = circuits
    (folder / "detector.sp").write_text(".subckt detector A B\n.ends detector\n")
    with pytest.raises(ngspice.SimulationError):
        ngspice.fixture_files(netlist, ["--fixtures", "coil,detector"], folder)
    with pytest.raises(ngspice.SimulationError):
        ngspice.fixture_files(netlist, ["--fixtures", "trim_dac"], folder)
    with pytest.raises(ngspice.SimulationError):
        ngspice.fixture_files(netlist, ["--fixtures", "coil,"], folder)
    with pytest.raises(ngspice.SimulationError):
        ngspice.fixture_files(netlist, ["--fixtures"], folder)
