"""Reading the records of the logic bench's cocotb tests."""

import json

import pytest

from benches.logic_sim import BenchError, read_records, totals

TESTS = ["test_reset", "test_random_offsets"]


def entry(test, failures=0, unknown=0, view="gates", **changes):
    found = {"test": test, "view": view, "checks": 10, "failures": failures, "unknown_outputs": unknown,
             "messages": []}
    found.update(changes)
    return json.dumps(found)


def write(tmp_path, lines):
    path = tmp_path / "records.jsonl"
    path.write_text("\n".join(lines) + "\n")
    return path


def test_figures_add_up_over_tests(tmp_path):
    path = write(tmp_path, [entry("random_offsets", failures=4), entry("reset", failures=3, unknown=2)])
    records = read_records(path, "gates", TESTS)
    assert [record["test"] for record in records] == ["reset", "random_offsets"]
    assert totals(records) == {"failures": 7, "unknown_outputs": 2}


def test_figures_add_up_over_views(tmp_path):
    rtl = read_records(write(tmp_path, [entry("reset", 1, 5, "rtl"), entry("random_offsets", 2, 0, "rtl")]),
                       "rtl", TESTS)
    gates = read_records(write(tmp_path, [entry("reset", 0, 3), entry("random_offsets", 6)]), "gates", TESTS)
    assert totals(rtl + gates) == {"failures": 9, "unknown_outputs": 8}


def test_missing_record_file_fails(tmp_path):
    with pytest.raises(BenchError):
        read_records(tmp_path / "records.jsonl", "gates", TESTS)


def test_test_that_did_not_finish_fails(tmp_path):
    with pytest.raises(BenchError, match="test_random_offsets did not finish"):
        read_records(write(tmp_path, [entry("reset")]), "gates", TESTS)


@pytest.mark.parametrize(
    "line",
    [
        '{"test": "random_offsets", "view": "gates", "checks": 10, "failures": 0',
        "failures = 0",
        entry("random_offsets", failures="0"),
        entry("random_offsets", failures=-1),
        entry("random_offsets", failures=True),
        entry("random_offsets", checks=None),
        json.dumps({"test": "random_offsets", "view": "gates", "failures": 0}),
        entry("random_offsets", view="rtl"),
        entry("unknown_test"),
        entry("reset"),
    ],
)
def test_garbled_record_fails(tmp_path, line):
    with pytest.raises(BenchError):
        read_records(write(tmp_path, [entry("reset"), line]), "gates", TESTS)
