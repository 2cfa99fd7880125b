"""Loop gain from Middlebrook's double injection, and its margins."""

import re
from pathlib import Path

import numpy as np

from diecal import ngspice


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


# What both bias loop benches put around the block under test: the supply, VREF and EN through
# 50 ohm, and the detector and trim DAC that IDET and IDAC feed, with BIAS_OK's next-stage load.
# The block's instance breaks its loop between loop_x (forward side) and loop_y (return side).
SURROUNDINGS = """vsup vdd 0 {vdd}
vref vrefs 0 0.6
rref vrefs vref 50
ven ens 0 {vdd}
ren ens en 50
vhi hi 0 {vdd}
rhi hi dhi 50

* the injection sources across the break
vinj loop_n loop_y dc 0 ac 1
vsense loop_n loop_x dc 0
iinj 0 loop_n dc 0 ac 0

* next stages
xdet rfin outp outn idet en vdd 0 detector
rterm rfin 0 50
xdac 0 0 0 0 0 0 dhi 0 0 outp outn idac en vdd 0 trim_dac
cok bias_ok 0 3f
"""

# Voltage then current injection at the same node, written out for read_injection.
INJECTION_CONTROL = """.options reltol=1e-4
.control
set num_threads=1
set wr_singlescale
set wr_vecnames
ac dec 40 100 1g
alter vinj acmag=0
alter iinj acmag=1
ac dec 40 100 1g
let vx = ac1.v(loop_n)
let vy = ac1.v(loop_y)
let ix = i(vsense)
let iy = i(vinj)
wrdata injection.dat real(vx) imag(vx) real(vy) imag(vy) real(ix) imag(ix) real(iy) imag(iy)
.endc
.end
"""


def bias_loop_bench(name, title, cell, device, net, loop_lines):
    """Runs a bias block's loop by double injection in a signoff bench and prints its margins.

    The block cell is opened at device's gate with net on the return side, as subcircuit
    cell_probe, and loop_lines place it between loop_x and loop_y among the SURROUNDINGS.
    """
    settings = ngspice.signoff_environment()
    folder = Path(settings["dir"])
    netlist = Path(settings["netlist"]).read_text()
    probe = folder / ("%s_probe.sp" % cell)
    probe.write_text(open_subckt(netlist, cell, device, net, "%s_probe" % cell))

    deck = title + "\n" + ngspice.include_lines(settings)
    deck += '\n.include "%s"\n' % probe + SURROUNDINGS.format(vdd=settings["vdd"]) + loop_lines + "\n"
    deck += INJECTION_CONTROL
    ngspice.run(deck, folder, name)

    frequency, tv, ti = read_injection(folder / "injection.dat")
    phase_margin, unity_gain = margins(frequency, combine(tv, ti))
    print("phase_margin_deg = %.2f" % phase_margin)
    print("unity_gain_mhz = %.4f" % (unity_gain / 1e6))
