"""Parallel MOS fingers of an extracted netlist joined into one device with ng fingers.

Magic extracts every finger of a drawn transistor as a device of its own. The kit's models take
a device's total width with its finger count (ng) and its total junction areas and perimeters,
so a group of fingers with the same gate, bulk, length and pair of diffusion nets is one device
with the same currents and charges, at a fraction of the simulation time.
"""

import re
import sys
from pathlib import Path

MOS_MODELS = ("sg13_lv_nmos", "sg13_lv_pmos", "sg13_hv_nmos", "sg13_hv_pmos")
SUFFIX = {"f": 1e-15, "p": 1e-12, "n": 1e-9, "u": 1e-6, "m": 1e-3, "k": 1e3, "meg": 1e6, "g": 1e9}
SUMMED = ("w", "ad", "as", "pd", "ps")
SWAPPED = {"ad": "as", "as": "ad", "pd": "ps", "ps": "pd"}


class NetlistError(ValueError):
    pass


def number(text):
    match = re.fullmatch(r"([-+]?(?:\d+\.?\d*|\.\d+)(?:e[-+]?\d+)?)(meg|[fpnumkg])?", text.strip().lower())
    if not match:
        raise NetlistError("not a number: %r" % text)
    return float(match.group(1)) * SUFFIX.get(match.group(2) or "", 1.0)


def logical_lines(text):
    lines = []
    for line in text.splitlines():
        if line.startswith("+") and lines:
            lines[-1] += " " + line[1:].strip()
        else:
            lines.append(line.rstrip())
    return lines


def parse_mos(line):
    """Nets, model and parameters of a MOS instance line, or None for any other line."""
    words = line.split()
    if len(words) < 6 or not words[0].upper().startswith("X") or words[5].lower() not in MOS_MODELS:
        return None
    params = {}
    for word in words[6:]:
        if "=" not in word:
            raise NetlistError("a MOS parameter without a value: %r in %r" % (word, line))
        key, value = word.split("=", 1)
        params[key.lower()] = value
    for key in ("w", "l"):
        if key not in params:
            raise NetlistError("a MOS device without %s: %r" % (key, line))
    return {"name": words[0], "d": words[1], "g": words[2], "s": words[3], "b": words[4],
            "model": words[5].lower(), "params": params}


def group_key(device):
    fixed = tuple(sorted((k, v) for k, v in device["params"].items() if k not in SUMMED + ("ng", "m")))
    return (device["model"], device["g"], device["b"], frozenset((device["d"], device["s"])), fixed)


def merged_line(devices):
    """One instance line for a group of parallel fingers, oriented as the first of them."""
    first = devices[0]
    total = dict.fromkeys(SUMMED, 0.0)
    fingers = 0
    for device in devices:
        params = device["params"]
        if params.get("m", "1") not in ("1", "1.0"):
            raise NetlistError("a finger with m=%s: %s" % (params["m"], device["name"]))
        swapped = device["d"] != first["d"]
        for key in SUMMED:
            source = SWAPPED.get(key, key) if swapped else key
            if source in params:
                total[key] += number(params[source])
        fingers += int(number(params.get("ng", "1")))
    words = [first["name"], first["d"], first["g"], first["s"], first["b"], first["model"]]
    for key, value in first["params"].items():
        if key in SUMMED:
            words.append("%s=%.6g" % (key, total[key]))
        elif key != "ng":
            words.append("%s=%s" % (key, value))
    words.append("ng=%d" % fingers)
    return " ".join(words)


def merge(text):
    """The netlist with each group of parallel fingers on one line, at its first finger's place."""
    lines = logical_lines(text)
    groups = {}
    order = []
    for index, line in enumerate(lines):
        device = parse_mos(line)
        if device is None:
            order.append((index, None))
            continue
        key = group_key(device)
        if key not in groups:
            groups[key] = []
            order.append((index, key))
        groups[key].append(device)
    if not groups:
        raise NetlistError("no MOS device in the netlist")
    return "\n".join(lines[index] if key is None else merged_line(groups[key]) for index, key in order) + "\n"


def main(argv):
    if len(argv) != 3:
        raise SystemExit("usage: python3 -m diecal.fingers EXTRACTED.spice OUT.spice")
    text = Path(argv[1]).read_text()
    if ".subckt" not in text.lower():
        raise NetlistError("%s holds no subcircuit" % argv[1])
    Path(argv[2]).write_text("* parallel fingers joined by diecal.fingers from %s\n%s" % (argv[1], merge(text)))


if __name__ == "__main__":
    main(sys.argv)
