import math
import os
import shutil
import subprocess
from pathlib import Path

import klayout.db as kdb
import pytest

from diecal import ties

DBU = 0.001


def write(path, boxes):
    """A one-cell GDS from (layer, x1, y1, x2, y2) boxes in um, drawn in the order given."""
    layout = kdb.Layout()
    layout.dbu = DBU
    cell = layout.create_cell("top")
    for layer, x1, y1, x2, y2 in boxes:
        cell.shapes(layout.layer(*layer)).insert(kdb.DBox(x1, y1, x2, y2))
    layout.write(str(path))
    return path


def tie(x1, y1, x2, y2):
    return [(ties.ACTIV, x1, y1, x2, y2), (ties.PSD, x1 - 0.03, y1 - 0.03, x2 + 0.03, y2 + 0.03)]


def nact(x1, y1, x2, y2):
    return [(ties.ACTIV, x1, y1, x2, y2)]


def test_an_active_19_um_away_passes_and_one_21_um_away_fails_in_both_orders(tmp_path):
    # tie from x 0 to 1; the near active ends 19 um right of it, the far one 21 um left of it
    near, far = nact(10, 0, 20, 1), nact(-21, 0, -10, 1)
    for order, boxes in (("near_first", near + far), ("far_first", far + near)):
        name, distance, beyond = ties.check(write(tmp_path / (order + ".gds"), tie(0, 0, 1, 1) + boxes))
        assert name == "top"
        assert distance == pytest.approx(21.0, abs=0.05)
        assert len(beyond) == 1
        assert beyond[0].left == pytest.approx(-21.0) and beyond[0].right == pytest.approx(-20.0, abs=0.01)


def test_both_within_the_limit_pass_with_the_farther_distance(tmp_path):
    for order, boxes in (("a", nact(5, 0, 13, 1) + nact(-18, 0, -5, 1)),
                         ("b", nact(-18, 0, -5, 1) + nact(5, 0, 13, 1))):
        _, distance, beyond = ties.check(write(tmp_path / (order + ".gds"), tie(0, 0, 1, 1) + boxes))
        assert beyond == []
        assert distance == pytest.approx(18.0, abs=0.05)


def test_distance_is_euclidean_on_the_diagonal(tmp_path):
    # the far corner is 15 um right of and 15 um above the tie's corner: within 20 um in x and
    # in y, and 21.2 um away
    path = write(tmp_path / "diagonal.gds", tie(0, 0, 1, 1) + nact(15, 15, 16, 16))
    _, distance, beyond = ties.check(path)
    assert distance == pytest.approx(math.hypot(15, 15), abs=0.05)
    assert len(beyond) == 1


def test_nwell_parts_are_neither_judged_nor_ties(tmp_path):
    # an N+ tap inside NWell 40 um away is not judged; a pSD Activ inside NWell is not a tie
    boxes = tie(0, 0, 1, 1) + nact(5, 0, 6, 1) + nact(40, 0, 41, 1) + tie(60, 0, 61, 1) + nact(62, 0, 63, 1)
    boxes += [(ties.NWELL, 39, -1, 42, 2), (ties.NWELL, 59, -1, 62.5, 2)]
    _, distance, beyond = ties.check(write(tmp_path / "wells.gds", boxes))
    # the active at 62 to 63 sticks out of its NWell from 62.5, 61.5 um from the only tie
    assert distance == pytest.approx(62.0, abs=0.05)
    assert len(beyond) == 1 and beyond[0].left == pytest.approx(62.5)


def test_no_tie_at_all_fails(tmp_path):
    _, distance, beyond = ties.check(write(tmp_path / "untied.gds", nact(0, 0, 1, 1)))
    assert distance == math.inf
    assert len(beyond) == 1


def test_missing_garbled_and_empty_layouts_fail(tmp_path):
    with pytest.raises(ties.LayoutError, match="no layout file"):
        ties.check(tmp_path / "absent.gds")
    garbled = tmp_path / "garbled.gds"
    garbled.write_bytes(b"\x00\x06\x00\x02\x02\x58 not a stream of records")
    with pytest.raises(ties.LayoutError):
        ties.check(garbled)
    with pytest.raises(ties.LayoutError, match="nothing to judge"):
        ties.check(write(tmp_path / "only_ties.gds", tie(0, 0, 1, 1)))


def test_command_exits_1_on_a_far_part_and_0_when_all_are_near(tmp_path, capsys):
    near = write(tmp_path / "near.gds", tie(0, 0, 1, 1) + nact(2, 0, 3, 1))
    far = write(tmp_path / "far.gds", tie(0, 0, 1, 1) + nact(30, 0, 31, 1))
    assert ties.main([str(near)]) == 0
    assert ties.main([str(near), str(far)]) == 1
    assert ties.main([str(tmp_path / "absent.gds")]) == 1
    out = capsys.readouterr().out
    assert "PASS top: farthest N+ Activ 2.00 um" in out
    assert "FAIL top: farthest N+ Activ 30.00 um" in out


def test_the_detector_drawn_without_its_cascode_tie_fails(tmp_path):
    root = Path(__file__).resolve().parents[1]
    (tmp_path / "layout").mkdir()
    shutil.copy(root / "layout" / "draw_core.py", tmp_path / "layout" / "draw_core.py")
    subprocess.run(["git", "apply", str(root / "tests" / "faults" / "detector_tie_left_out.patch")],
                   cwd=tmp_path, check=True)
    env = dict(os.environ, KLAYOUT_PATH=os.path.join(os.environ["PDK_ROOT"], "ihp-sg13g2", "libs.tech", "klayout"))
    subprocess.run(["klayout", "-zz", "-rd", "out=%s" % tmp_path, "-r", "layout/draw_core.py"],
                   cwd=tmp_path, env=env, check=True, capture_output=True)
    name, distance, beyond = ties.check(tmp_path / "detector.gds")
    assert name == "detector"
    assert distance == pytest.approx(23.0, abs=0.05)
    assert [(b.left, b.bottom, b.right, b.top) for b in beyond] == [
        pytest.approx((-6.0, 19.0, -1.3, 22.0)), pytest.approx((1.3, 19.0, 6.0, 22.0))]
