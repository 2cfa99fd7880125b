"""The README's bench-time table from run folders with known file times."""

import importlib.util
import os
from pathlib import Path

import pytest

SPEC = importlib.util.spec_from_file_location("bench_times", Path(__file__).parent.parent / "doc" / "bench_times.py")
bench_times = importlib.util.module_from_spec(SPEC)
SPEC.loader.exec_module(bench_times)


def run_folder(root, bench, run, seconds):
    folder = root / bench / run
    folder.mkdir(parents=True)
    for name, moment in (("first", 1000.0), ("middle", 1000.0 + seconds / 3), ("last", 1000.0 + seconds)):
        path = folder / name
        path.write_text(name)
        os.utime(path, (moment, moment))


@pytest.mark.parametrize("order", [(60.0, 240.0), (240.0, 60.0)])
def test_runs_summed_and_longest_picked(tmp_path, order):
    for index, seconds in enumerate(order):
        run_folder(tmp_path, "channel", "corner%d" % index, seconds)
    run_folder(tmp_path, "model", "tt", 30.0)
    found = bench_times.bench_times(tmp_path)
    assert found["channel"] == (2, pytest.approx(300.0), pytest.approx(240.0))
    assert found["model"] == (1, pytest.approx(30.0), pytest.approx(30.0))
    text = bench_times.table(found)
    # the costlier bench first, in minutes
    assert text.splitlines()[2] == "| channel | 2 | 5.0 | 4.0 |"
    assert text.splitlines()[-1] == "| all | 3 | 5.5 | |"


def test_missing_or_empty_folders_fail(tmp_path):
    with pytest.raises(ValueError):
        bench_times.bench_times(tmp_path / "none")
    with pytest.raises(ValueError):
        bench_times.bench_times(tmp_path)
    (tmp_path / "trip").mkdir()
    with pytest.raises(ValueError):
        bench_times.bench_times(tmp_path)
    (tmp_path / "trip" / "tt").mkdir()
    (tmp_path / "trip" / "tt" / "only").write_text("x")
    with pytest.raises(ValueError):
        bench_times.bench_times(tmp_path)
