"""Reading the attenuator's control words."""

import pytest

from diecal.states import control_words

HEADER = "state,ser,ref,att,off\n"


def table(tmp_path, rows):
    path = tmp_path / "states.csv"
    path.write_text("# test table\n" + HEADER + "".join(rows))
    return path


def full_rows():
    rows = ["%d,1,%s,%s,0\n" % (k, format(15 - k, "04b"), format(k, "04b")) for k in range(16)]
    return rows + ["off,0,0000,1111,1\n"]


def test_bit_i_is_the_two_to_the_i_section():
    words = control_words()
    assert words["8"]["ATT3"] == 1 and words["8"]["ATT0"] == 0
    assert words["1"]["ATT0"] == 1 and words["1"]["REF0"] == 0 and words["1"]["REF3"] == 1
    assert words["15"] == {"SER": 1, "OFF": 0, "REF0": 0, "REF1": 0, "REF2": 0, "REF3": 0,
                           "ATT0": 1, "ATT1": 1, "ATT2": 1, "ATT3": 1}
    assert words["off"]["SER"] == 0 and words["off"]["OFF"] == 1


def test_every_active_state_has_ref_opposite_att():
    words = control_words()
    for state in range(16):
        word = words[str(state)]
        assert sum(word["ATT%d" % i] << i for i in range(4)) == state
        assert all(word["REF%d" % i] != word["ATT%d" % i] for i in range(4))


def test_missing_state_fails(tmp_path):
    rows = full_rows()
    del rows[5]
    with pytest.raises(ValueError, match="missing"):
        control_words(table(tmp_path, rows))


def test_garbled_word_fails(tmp_path):
    rows = full_rows()
    rows[3] = "3,1,11x0,0011,0\n"
    with pytest.raises(ValueError, match="garbled"):
        control_words(table(tmp_path, rows))


def test_missing_file_fails(tmp_path):
    with pytest.raises(FileNotFoundError):
        control_words(tmp_path / "none.csv")
