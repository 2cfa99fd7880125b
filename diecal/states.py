"""The attenuator's control words, read from circuits/atten_states.csv."""

import csv
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
STATE_FILE = ROOT / "circuits" / "atten_states.csv"
LINES = ["SER", "REF0", "REF1", "REF2", "REF3", "ATT0", "ATT1", "ATT2", "ATT3", "OFF"]
STATES = [str(k) for k in range(16)] + ["off"]


def control_words(path=STATE_FILE):
    """Each state's level (0 or 1) on every attenuator control line."""
    path = Path(path)
    if not path.is_file():
        raise FileNotFoundError("attenuator state table %s is missing" % path)
    rows = [line for line in path.read_text().splitlines() if line.strip() and not line.startswith("#")]
    reader = csv.DictReader(rows)
    if reader.fieldnames != ["state", "ser", "ref", "att", "off"]:
        raise ValueError("%s: header must be state,ser,ref,att,off, not %s" % (path, reader.fieldnames))
    words = {}
    for row in reader:
        state = row["state"]
        try:
            if len(row["ref"]) != 4 or len(row["att"]) != 4:
                raise ValueError
            word = {"SER": _bit(row["ser"]), "OFF": _bit(row["off"])}
            # written MSB first, so character 3 - i is bit i
            for i in range(4):
                word["REF%d" % i] = _bit(row["ref"][3 - i])
                word["ATT%d" % i] = _bit(row["att"][3 - i])
        except (ValueError, TypeError):
            raise ValueError("%s: state %s has a garbled word %s" % (path, state, row))
        if state in words:
            raise ValueError("%s: state %s is listed twice" % (path, state))
        words[state] = word
    missing = [state for state in STATES if state not in words]
    if missing:
        raise ValueError("%s: states %s are missing" % (path, ", ".join(missing)))
    return words


def _bit(text):
    if text not in ("0", "1"):
        raise ValueError(text)
    return int(text)
