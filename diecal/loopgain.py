"""Loop gain from Middlebrook's double injection, and its margins."""

import re

import numpy as np


def combine(tv, ti):
    """Loop gain T from the voltage and current injection ratios.

    tv is -v_y/v_x with the series source between the return side y and the
    forward side x. ti is i_y/i_x, both currents flowing away from the
    injection node. A negative-feedback loop gives a positive real T at low
    frequency.
    """
    tv = np.asarray(tv, dtype=complex)
    ti = np.asarray(ti, dtype=complex)
    return (tv * ti - 1) / (tv + ti + 2)


def margins(frequency, loop):
    """Phase margin in degrees and unity-gain frequency in Hz.

    The first crossing of |T| = 1 from above counts. A loop whose gain never
    reaches one, never falls below it, or starts with positive feedback raises
    ValueError.
    """
    frequency = np.asarray(frequency, dtype=float)
    loop = np.asarray(loop, dtype=complex)
    if frequency.ndim != 1 or frequency.shape != loop.shape or len(frequency) < 3:
        raise ValueError("frequency and loop gain must be equal vectors of three or more points")
    if not np.all(np.isfinite(frequency)) or not np.all(np.isfinite(loop)):
        raise ValueError("loop gain data holds a non-finite value")
    if np.any(np.diff(frequency) <= 0) or frequency[0] <= 0:
        raise ValueError("frequencies must be positive and rising")

    phase = np.degrees(np.unwrap(np.angle(loop)))
    if abs(phase[0]) > 45:
        raise ValueError("loop phase at %.3g Hz is %.0f degrees, not a negative-feedback loop"
                         % (frequency[0], phase[0]))
    magnitude_db = 20 * np.log10(np.abs(loop))
    if magnitude_db[0] <= 0:
        raise ValueError("loop gain is below one at the lowest frequency")
    below = np.nonzero(magnitude_db <= 0)[0]
    if len(below) == 0:
        raise ValueError("loop gain stays above one up to %.3g Hz" % frequency[-1])

    k = below[0]
    weight = magnitude_db[k - 1] / (magnitude_db[k - 1] - magnitude_db[k])
    log_f = np.log10(frequency[k - 1]) + weight * (np.log10(frequency[k]) - np.log10(frequency[k - 1]))
    crossing_phase = phase[k - 1] + weight * (phase[k] - phase[k - 1])
    return 180.0 + crossing_phase, 10 ** log_f


NUMBER = r"[-+]?(?:\d+\.?\d*|\.\d+)(?:[eE][-+]?\d+)?"


def read_injection(path):
    """Frequency, tv and ti from the table the loop bench writes.

    The table has a header line and then, per frequency, the columns
    frequency, re/im of v_x and v_y (voltage run), re/im of i_x and i_y
    (current run).
    """
    rows = []
    with open(path) as table:
        lines = table.read().splitlines()
    if len(lines) < 2:
        raise ValueError("%s holds no data" % path)
    for number, line in enumerate(lines[1:], start=2):
        fields = line.split()
        if len(fields) != 9 or not all(re.fullmatch(NUMBER, field) for field in fields):
            raise ValueError("%s line %d is not nine numbers: %r" % (path, number, line))
        rows.append([float(field) for field in fields])
    data = np.array(rows)
    frequency = data[:, 0]
    v_x = data[:, 1] + 1j * data[:, 2]
    v_y = data[:, 3] + 1j * data[:, 4]
    i_x = data[:, 5] + 1j * data[:, 6]
    i_y = data[:, 7] + 1j * data[:, 8]
    if np.any(v_x == 0) or np.any(i_x == 0):
        raise ValueError("%s has a zero forward-side voltage or current" % path)
    return frequency, -v_y / v_x, i_y / i_x


def open_subckt(netlist, cell, device, net, name):
    """A copy of subcircuit cell, renamed, with net exposed as a port and the
    gate of device moved to a new port, so a bench can inject into the loop.

    Returns the text of the copy, whose ports are the original ones followed
    by net (the return side) and name_X (the forward side).
    """
    lines = netlist.splitlines()
    starts = [k for k, line in enumerate(lines) if re.match(r"\s*\.subckt\s+%s\s" % re.escape(cell), line, re.I)]
    if len(starts) != 1:
        raise ValueError("netlist holds %d definitions of %s" % (len(starts), cell))
    start = starts[0]
    end = next((k for k in range(start, len(lines)) if re.match(r"\s*\.ends\b", lines[k], re.I)), None)
    if end is None:
        raise ValueError("subcircuit %s has no .ends" % cell)
    body = lines[start:end + 1]

    while len(body) > 1 and body[1].lstrip().startswith("+"):
        body[0] += " " + body.pop(1).lstrip()[1:]
    forward = name + "_X"
    body[-1] = ".ends " + name
    body[0] = re.sub(r"(\.subckt\s+)\S+", r"\g<1>" + name, body[0], flags=re.I) + " %s %s" % (net, forward)

    found = 0
    for k, line in enumerate(body):
        fields = line.split()
        if fields and fields[0].upper() == device.upper():
            if len(fields) < 5 or fields[2].upper() != net.upper():
                raise ValueError("%s gate is %s, not %s" % (device, fields[2] if len(fields) > 2 else "missing", net))
            fields[2] = forward
            body[k] = " ".join(fields)
            found += 1
    if found != 1:
        raise ValueError("subcircuit %s holds %d instances named %s" % (cell, found, device))
    return "\n".join(body) + "\n"
