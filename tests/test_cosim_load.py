"""The logic's Icarus image loads into ngspice from a clone under a path with capitals, and a failed load stops the run."""

import shutil
from pathlib import Path

import pytest

from diecal import ngspice

ROOT = Path(__file__).resolve().parent.parent
IMAGE = ROOT / "build" / "rtl" / "diecal_ctrl_cosim.vvp"
PROBE = ROOT / "tests" / "cases" / "cosim_probe.sp"


def probe(image_reference):
    return PROBE.read_text().replace("IMAGE", image_reference)


@pytest.fixture
def clone(tmp_path):
    """A copy of the image where a clone with capitals in its path keeps it, and a run folder there."""
    assert IMAGE.is_file(), "build the logic first with make all"
    build = tmp_path / "Projects" / "Diecal" / "build" / "rtl"
    build.mkdir(parents=True)
    shutil.copyfile(IMAGE, build / IMAGE.name)
    run_folder = tmp_path / "Projects" / "Diecal" / "build" / "Sim_Run"
    run_folder.mkdir()
    return build / IMAGE.name, run_folder


def test_image_under_capitals_loads_through_the_copy(clone):
    image, run_folder = clone
    output = ngspice.run(probe(ngspice.logic_image(image, run_folder)), run_folder, "probe", timeout_s=60)
    # DONE rises 15 cycles after the release, so the logic ran
    assert ngspice.figures(output)["done_end"] == pytest.approx(1.2, abs=0.01)


def test_image_named_by_its_path_with_capitals_fails_with_the_message(clone):
    image, run_folder = clone
    with pytest.raises(ngspice.SimulationError, match="logic image did not load"):
        ngspice.run(probe(str(image)), run_folder, "probe", timeout_s=60)


def test_unloadable_or_missing_image_fails(clone, tmp_path):
    _, run_folder = clone
    garbled = tmp_path / "garbled.vvp"
    garbled.write_text("not an image\n")
    with pytest.raises(ngspice.SimulationError, match="logic image did not load"):
        ngspice.run(probe(ngspice.logic_image(garbled, run_folder)), run_folder, "probe", timeout_s=60)
    with pytest.raises(ngspice.SimulationError, match="missing"):
        ngspice.logic_image(tmp_path / "missing.vvp", run_folder)
