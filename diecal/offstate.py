"""Large-signal measurements of the attenuator's off state: reflection, trim shift and switch voltages."""

import math
from pathlib import Path

import numpy as np

from diecal import fingers

STRESSES = ("vds", "vgs", "vgd", "vdb", "vsb")
GROUND = "0"


def read_waves(path):
    """Columns of a wrdata file written with wr_singlescale and wr_vecnames, by vector name."""
    path = Path(path)
    if not path.is_file():
        raise FileNotFoundError("waveform file %s is missing" % path)
    lines = [line.split() for line in path.read_text().splitlines() if line.strip()]
    if len(lines) < 3:
        raise ValueError("%s holds no waveform" % path)
    names = [name.lower() for name in lines[0]]
    try:
        rows = np.array([[float(word) for word in line] for line in lines[1:]])
    except ValueError:
        raise ValueError("%s has a line that is not numbers" % path)
    if rows.ndim != 2 or rows.shape[1] != len(names):
        raise ValueError("%s has %d names but rows of another width" % (path, len(names)))
    return {name: rows[:, k] for k, name in enumerate(names)}


def period_mean(time, values, period, start):
    """Mean of values over the largest whole number of periods from start.

    Trapezoidal, with the window's end interpolated, so any time grid serves.
    """
    time = np.asarray(time, dtype=float)
    values = np.asarray(values, dtype=float)
    if time.shape != values.shape or time.ndim != 1:
        raise ValueError("time and values differ in shape")
    if not (np.all(np.isfinite(time)) and np.all(np.isfinite(values))):
        raise ValueError("the waveform holds a value that is not a number")
    if not period > 0:
        raise ValueError("period %r is not positive" % period)
    if np.any(np.diff(time) <= 0):
        raise ValueError("time does not increase")
    count = math.floor((time[-1] - start) / period * (1 + 1e-9))
    if start < time[0] or count < 1:
        raise ValueError("the waveform from %g s holds no whole period of %g s" % (start, period))
    stop = start + count * period
    inside = (time > start) & (time < stop)
    grid = np.concatenate(([start], time[inside], [stop]))
    level = np.interp(grid, time, values)
    area = np.sum(np.diff(grid) * (level[1:] + level[:-1]) / 2)
    return area / (stop - start)


def delivered_power(time, source, port, ohms, period, start):
    """Mean power into port from a source behind ohms, over whole periods from start."""
    port = np.asarray(port, dtype=float)
    current = (np.asarray(source, dtype=float) - port) / ohms
    return period_mean(time, port * current, period, start)


def available_power(amplitude, ohms):
    """Available power of a sine source of open-circuit peak amplitude behind ohms."""
    if not (math.isfinite(amplitude) and amplitude > 0 and ohms > 0):
        raise ValueError("amplitude %r V behind %r ohm gives no available power" % (amplitude, ohms))
    return amplitude ** 2 / (8 * ohms)


def reflected_db(available, delivered):
    """Share of the available power that is reflected, in dB (0 dB is total reflection).

    Delivered power a little above the available is rounding and reads as no reflection.
    """
    for value in (available, delivered):
        if not math.isfinite(value):
            raise ValueError("power %r is not a number" % value)
    if available <= 0:
        raise ValueError("available power %g W is not positive" % available)
    share = 1 - delivered / available
    if share > 1 + 1e-3 or share < -1e-3:
        raise ValueError("delivered %g W against %g W available is not a passive load" % (delivered, available))
    if share <= 0:
        return float("-inf")
    return 10 * math.log10(min(share, 1.0))


def trim_shift_mv(quiet, sample, load_ohms):
    """Shift of the settled OUTP - OUTN in mV from the detector and replica mean currents.

    quiet and sample are (detector, replica) mean drain currents in A. Both sides sink
    from a resistor load, so more detector current pulls OUTP down.
    """
    values = list(quiet) + list(sample) + [load_ohms]
    if len(values) != 5 or not all(math.isfinite(value) for value in values):
        raise ValueError("currents %r, %r and load %r are not all numbers" % (quiet, sample, load_ohms))
    if load_ohms <= 0:
        raise ValueError("load %g ohm is not positive" % load_ohms)
    detector = sample[0] - quiet[0]
    replica = sample[1] - quiet[1]
    return -(detector - replica) * load_ohms * 1e3


def switch_terminals(netlist, subckt="atten"):
    """Drain, gate, source and bulk nodes of every MOS instance in one subcircuit."""
    ports, devices = subckt_devices(netlist, subckt)
    terminals = {name: nodes for name, nodes, model, _ in devices if "mos" in model and len(nodes) == 4}
    if not terminals:
        raise ValueError("subcircuit %s holds no MOS device" % subckt)
    return ports, terminals


def device_stress(waves, terminals, start=0.0):
    """Largest |VDS|, |VGS|, |VGD|, |VDB| and |VSB| over the devices from start on.

    waves maps node names to voltages and must hold "time"; the node "0" is ground.
    Returns each quantity's (volts, device), the worst device winning.
    """
    if "time" not in waves:
        raise ValueError("the waveforms hold no time")
    time = np.asarray(waves["time"], dtype=float)
    keep = time >= start
    if not np.any(keep):
        raise ValueError("no waveform point lies after %g s" % start)

    def node(name):
        if name == GROUND:
            return np.zeros(np.count_nonzero(keep))
        if name not in waves:
            raise ValueError("no waveform for node %s" % name)
        values = np.asarray(waves[name], dtype=float)
        if values.shape != time.shape or not np.all(np.isfinite(values)):
            raise ValueError("the waveform of node %s is garbled" % name)
        return values[keep]

    worst = {}
    for device, (drain, gate, source, bulk) in sorted(terminals.items()):
        d, g, s, b = node(drain), node(gate), node(source), node(bulk)
        spans = {"vds": d - s, "vgs": g - s, "vgd": g - d, "vdb": d - b, "vsb": s - b}
        for name in STRESSES:
            volts = float(np.max(np.abs(spans[name])))
            if name not in worst or volts > worst[name][0]:
                worst[name] = (volts, device)
    if not worst:
        raise ValueError("no device to check")
    return worst


def subckt_devices(netlist, subckt):
    """Ports of one subcircuit and its instances as (name, nodes, model, parameter text), in order."""
    devices = []
    ports = None
    inside = False
    for line in fingers.logical_lines(netlist):
        words = line.split(";")[0].split()
        if not words or words[0].startswith("*"):
            continue
        head = words[0].lower()
        if head == ".subckt" and len(words) > 1 and words[1].lower() == subckt.lower():
            inside = True
            ports = [word.lower() for word in words[2:]]
        elif head == ".ends" and inside:
            inside = False
        elif inside and head.startswith("x"):
            at = next((i for i, word in enumerate(words) if "=" in word), len(words))
            if at < 3:
                raise ValueError("instance %s has no model" % words[0])
            nodes = tuple(word.lower() for word in words[1:at - 1])
            devices.append((head, nodes, words[at - 1].lower(), " ".join(words[at:])))
    if ports is None:
        raise ValueError("no subcircuit %s in the netlist" % subckt)
    return ports, devices


def side_fingers(netlist, gate, drain, subckt="detector"):
    """MOS fingers with the given gate net whose drain or source is the given net.

    Returns (instance, sign): the sign turns the finger's drain current into the current
    that flows from that net into the finger, whichever way the finger was extracted.
    """
    fingers = []
    for name, nodes, model, _ in subckt_devices(netlist, subckt)[1]:
        if "mos" not in model or len(nodes) != 4 or nodes[1] != gate.lower():
            continue
        if nodes[0] == drain.lower():
            fingers.append((name, 1))
        elif nodes[2] == drain.lower():
            fingers.append((name, -1))
    if not fingers:
        raise ValueError("no finger of %s with gate %s on %s" % (subckt, gate, drain))
    return fingers


def resistor_chain(netlist, start, end, subckt="detector"):
    """The resistors in series from net start to net end, as (instance, nodes, model, parameters).

    Each inner net of the chain must join exactly two of its resistors and nothing else,
    as in a load drawn in segments.
    """
    devices = subckt_devices(netlist, subckt)[1]
    resistors = [device for device in devices if device[2].startswith("r")]
    resistor_names = {device[0] for device in resistors}
    used = {}
    for name, nodes, _, _ in devices:
        for node in nodes[:2] if name in resistor_names else nodes:
            used[node] = used.get(node, 0) + 1
    paths = []

    def walk(here, chain):
        if here == end.lower():
            paths.append(chain)
            return
        if chain and used.get(here, 0) != 2:
            return
        for device in resistors:
            if device in chain or here not in device[1][:2]:
                continue
            walk(device[1][1] if device[1][0] == here else device[1][0], chain + [device])

    walk(start.lower(), [])
    if len(paths) != 1:
        raise ValueError("%d resistor paths from %s to %s in %s, not one" % (len(paths), start, end, subckt))
    return paths[0]


def replace_subckt(netlist, replacement, subckt="atten"):
    """The netlist with one subcircuit's definition taken from another netlist.

    Both must define the subcircuit once and with the same ports, so that every instance of it
    keeps its connections.
    """
    ports = subckt_devices(netlist, subckt)[0]
    new_ports = subckt_devices(replacement, subckt)[0]
    if new_ports != ports:
        raise ValueError("subcircuit %s has ports %s, its replacement %s" % (subckt, ports, new_ports))
    return _without_subckt(netlist, subckt) + "\n" + _only_subckt(replacement, subckt) + "\n"


def _subckt_spans(lines, subckt):
    spans = []
    start = None
    for number, line in enumerate(lines):
        words = line.split()
        head = words[0].lower() if words else ""
        if head == ".subckt" and len(words) > 1 and words[1].lower() == subckt.lower():
            start = number
        elif head == ".ends" and start is not None:
            spans.append((start, number))
            start = None
    if len(spans) != 1 or start is not None:
        raise ValueError("subcircuit %s is defined %d times, or left open" % (subckt, len(spans)))
    return spans[0]


def _without_subckt(netlist, subckt):
    lines = fingers.logical_lines(netlist)
    first, last = _subckt_spans(lines, subckt)
    return "\n".join(lines[:first] + lines[last + 1:])


def _only_subckt(netlist, subckt):
    lines = fingers.logical_lines(netlist)
    first, last = _subckt_spans(lines, subckt)
    return "\n".join(lines[first:last + 1])


def worse_forms(results):
    """The worse of each figure over the netlist forms of one bench.

    results maps each form to its reflected_db, trim_shift_mv and stress. The least reflection
    is the worse one, the trim shift of largest magnitude keeps its sign, and each stress takes
    the largest voltage.
    """
    if len(results) < 2:
        raise ValueError("%d forms to compare, not two or more" % len(results))
    for form, found in results.items():
        for name in ("reflected_db", "trim_shift_mv"):
            value = found.get(name)
            if not isinstance(value, (int, float)) or math.isnan(value):
                raise ValueError("the %s form has no %s" % (form, name))
        missing = [name for name in STRESSES if name not in found.get("stress", {})]
        if missing:
            raise ValueError("the %s form has no %s" % (form, ", ".join(missing)))
    values = list(results.values())
    return {"reflected_db": min(found["reflected_db"] for found in values),
            "trim_shift_mv": max((found["trim_shift_mv"] for found in values), key=abs),
            "stress": {name: max(found["stress"][name][0] for found in values) for name in STRESSES}}
