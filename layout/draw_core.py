"""Attenuator and detector pair drawn from the kit's SG13_dev PCells (klayout -zz -rd out=DIR -r)."""
import os
import pya

LAYERS = {
    "Activ": (1, 0), "GatPoly": (5, 0), "Cont": (6, 0), "pSD": (14, 0), "NWell": (31, 0),
    "Metal1": (8, 0), "Via1": (19, 0), "Metal2": (10, 0), "Via2": (29, 0),
    "Metal3": (30, 0), "Via3": (49, 0), "Metal4": (50, 0), "Via4": (66, 0),
    "Metal5": (67, 0), "TopVia1": (125, 0), "TopMetal1": (126, 0),
}
METALS = ["Metal1", "Metal2", "Metal3", "Metal4", "Metal5", "TopMetal1"]
VIAS = ["Via1", "Via2", "Via3", "Via4", "TopVia1"]
GRID = 0.005

ly = pya.Layout()
ly.technology_name = "sg13g2"
ly.dbu = 0.001


def snap(v):
    return round(v / GRID) * GRID


def rect(cell, name, x1, y1, x2, y2):
    l, d = LAYERS[name]
    box = pya.DBox(snap(min(x1, x2)), snap(min(y1, y2)), snap(max(x1, x2)), snap(max(y1, y2)))
    cell.shapes(ly.layer(l, d)).insert(box)


def pcell(cell, name, params, x, y, rot=0, mirror=False):
    """One kit PCell placed with its origin at (x, y); returns its shapes' boxes by layer."""
    sub = ly.create_cell(name, "SG13_dev", params)
    t = pya.DCplxTrans(1, rot, mirror, snap(x), snap(y))
    cell.insert(pya.DCellInstArray(sub.cell_index(), t))
    boxes = {}
    for lname, (l, d) in LAYERS.items():
        idx = ly.find_layer(l, d)
        if idx is not None:
            boxes[lname] = sorted((t * s.dbbox() for s in sub.shapes(idx).each()),
                                  key=lambda b: (b.left, b.bottom))
    return boxes


def via_array(cell, lower, upper, x1, y1, x2, y2):
    """A stack of via arrays from metal `lower` to `upper` filling a box, every metal drawn over it."""
    x1, x2, y1, y2 = min(x1, x2), max(x1, x2), min(y1, y2), max(y1, y2)
    for k in range(METALS.index(lower), METALS.index(upper)):
        v = VIAS[k]
        rect(cell, METALS[k], x1, y1, x2, y2)
        rect(cell, METALS[k + 1], x1, y1, x2, y2)
        if v == "TopVia1":
            size, space, enc = 0.42, 0.42, 0.42
        else:
            size, space, enc = 0.19, 0.22, 0.05
        room_x, room_y = x2 - x1 - 2 * enc, y2 - y1 - 2 * enc
        if v == "TopVia1":
            assert room_x >= size - 1e-6 and room_y >= size - 1e-6, "no room for a TopVia1"
        n = [max(1, int((room + space) / (size + space) + 1e-6)) for room in (room_x, room_y)]
        if v != "TopVia1" and n[0] > 3 and n[1] > 3:
            space = 0.29
            n = [max(1, int((room + space) / (size + space) + 1e-6)) for room in (room_x, room_y)]
        cx, cy = (x1 + x2) / 2, (y1 + y2) / 2
        for a in range(n[0]):
            for b in range(n[1]):
                vx = snap(cx + (a - (n[0] - 1) / 2) * (size + space) - size / 2)
                vy = snap(cy + (b - (n[1] - 1) / 2) * (size + space) - size / 2)
                rect(cell, v, vx, vy, vx + size, vy + size)


def label(cell, metal, text, x1, y1, x2, y2):
    """A port: pin shape and text on the metal that carries it."""
    l, _ = LAYERS[metal]
    cell.shapes(ly.layer(l, 2)).insert(pya.DBox(snap(x1), snap(y1), snap(x2), snap(y2)))
    cell.shapes(ly.layer(l, 25)).insert(pya.DText(text, pya.DTrans(snap((x1 + x2) / 2), snap((y1 + y2) / 2))))


class Mos:
    """An sg13_lv_nmos (or pmos) PCell with its fingers joined.

    Even diffusion strips (the first, third, ...) join on a Metal1 bus under the device, odd
    strips rise through Via1 onto Metal2 strips that join on a Metal2 bus above it, and the gates
    join on a poly bar above the active, contacted to a Metal1 bar that can leave sideways.
    """

    def __init__(self, cell, x, y, w, l, ng, kind="nmos", gate_reach=(0.0, 0.0), even_bus=0.4, odd_bus=0.4):
        self.box = pcell(cell, kind, {"w": "%gu" % w, "l": "%gu" % l, "ng": "%d" % ng}, x, y)
        strips = self.box["Metal1"]
        gates = self.box["GatPoly"]
        active = max(self.box["Activ"], key=lambda b: b.width() * b.height())
        self.active = active
        y0, y1 = active.bottom, active.top
        self.strips = strips
        self.centres = [(b.left + b.right) / 2 for b in strips]
        # gate bar: poly over every finger's end, contacts 0.26 um above the active, Metal1 over them
        gl, gr = gates[0].left, gates[-1].right
        rect(cell, "GatPoly", gl, y1 + 0.18, gr, y1 + 0.50)
        n = max(1, int((gr - gl - 0.14 + 0.18) / 0.34))
        for i in range(n):
            cx = (gl + gr) / 2 + (i - (n - 1) / 2) * 0.34
            rect(cell, "Cont", cx - 0.08, y1 + 0.26, cx + 0.08, y1 + 0.42)
        self.gate = (gl - gate_reach[0], y1 + 0.23, gr + gate_reach[1], y1 + 0.45)
        rect(cell, "Metal1", *self.gate)
        # even strips down to a Metal1 bus
        ev = strips[0::2]
        self.even = (ev[0].left, y0 - 0.45 - even_bus, ev[-1].right, y0 - 0.45)
        for b in ev:
            rect(cell, "Metal1", b.left, y0 - 0.45, b.right, y0)
        rect(cell, "Metal1", *self.even)
        # odd strips up through Via1 to Metal2 and a Metal2 bus over the gate bar
        od = strips[1::2]
        top = y1 + 0.70
        self.odd = (min(b.left for b in od) - 0.025, top, max(b.right for b in od) + 0.025, top + odd_bus)
        for b in od:
            c = (b.left + b.right) / 2
            rect(cell, "Metal1", c - 0.105, y0, c + 0.105, y1)
            via_array(cell, "Metal1", "Metal2", c - 0.105, y0, c + 0.105, y1)
            rect(cell, "Metal2", c - 0.105, y0, c + 0.105, top)
        rect(cell, "Metal2", *self.odd)


# Detector pair


def draw_detector():
    pass


# Attenuator

FEED = {"w": "0.5u", "l": "46u", "b": "0"}
COLUMN = 1.3
SLOT = 1.7
GAP = 0.3


def fingers_width(ng):
    return 0.51 * ng + 0.3


def gate_feed(cell, mos, slot_x, rising):
    """The 46 um gate-feed rppd in a slot beside its switch, gate end on the gate bar; returns its far terminal."""
    top = mos.active.top
    box = pcell(cell, "rppd", FEED, slot_x + (SLOT - 0.5) / 2, top + 0.58 if rising else top - 45.98)
    low, high = sorted(box["Metal1"], key=lambda b: b.bottom)
    return high if rising else low


def switch(cell, slot_x, y, w, ng, slot_left=True, rising=True, odd_bus=0.4):
    """An nmos with its gate-feed slot on one side; returns the Mos and the feed's far terminal."""
    reach = 0.34 + (SLOT - 0.5) / 2 + 0.48
    if slot_left:
        mos = Mos(cell, slot_x + SLOT, y, w, 0.13, ng, gate_reach=(reach, 0.0), odd_bus=odd_bus)
    else:
        mos = Mos(cell, slot_x - fingers_width(ng), y, w, 0.13, ng, gate_reach=(0.0, reach), odd_bus=odd_bus)
    return mos, gate_feed(cell, mos, slot_x, rising)


def terminals(box):
    return sorted(box["Metal1"], key=lambda b: (b.left, b.bottom))


def draw_atten():
    top = ly.create_cell("atten")
    row_s = 1.8
    row_a = 7.5
    row_b = 13.4
    pi_top = 6.1
    line = (row_a + 0.3, row_a + 2.3)
    cols = {}
    spans = {}
    rising, falling = {}, {}
    slots_a, slots_up, slots_down = [], [], []

    def join(net, y1, y2, metal1=True):
        x = cols[net]
        if metal1:
            via_array(top, "Metal1", "Metal2", x, y1, x + COLUMN, y2)
        lo, hi = spans.get(net, (y1, y2))
        spans[net] = (min(lo, y1), max(hi, y2))

    def even_to(mos, net):
        e = mos.even
        rect(top, "Metal1", cols[net], e[1], e[0], e[3])
        join(net, e[1], e[3])

    def odd_to(mos, net):
        o = mos.odd
        rect(top, "Metal2", o[2], o[1], cols[net] + COLUMN, o[3])
        join(net, o[1], o[3], metal1=False)

    def series(name, slot_x, w, ng, left, slot_left=True):
        mos, rising[name] = switch(top, slot_x, row_a, w, ng, slot_left)
        slots_a.append(slot_x)
        even_to(mos, left)
        return mos

    def series_resistor(mos, params, kind, right):
        # odd bus down a Metal2 strap to the resistor's lower end, upper end over to the column
        x = mos.active.right + 0.6
        low, high = sorted(pcell(top, kind, params, x, row_a + 0.6)["Metal1"], key=lambda b: b.bottom)
        strap = (mos.active.right + 0.15, low.bottom, mos.active.right + 0.95, mos.odd[3])
        rect(top, "Metal2", mos.odd[2], mos.odd[1], strap[2], mos.odd[3])
        rect(top, "Metal2", *strap)
        via_array(top, "Metal1", "Metal2", low.left, low.bottom, strap[2], low.top)
        cols[right] = low.right + 0.35
        rect(top, "Metal1", high.right, high.bottom, cols[right] + COLUMN, high.top)
        join(right, high.bottom, high.top)

    # Line row: series arms in schematic order
    cols["RFIN"] = 0.0

    # T 2 dB
    mt2a = series("MT2A", COLUMN, 28.56, 12, "RFIN")
    cols["T2M"] = mt2a.active.right + GAP
    odd_to(mt2a, "T2M")
    slot = cols["T2M"] + COLUMN + GAP + fingers_width(12)
    mt2b = series("MT2B", slot, 28.56, 12, "T2M", slot_left=False)
    cols["N1"] = slot + SLOT
    odd_to(mt2b, "N1")

    # Pi 8 dB
    mp8s = series("MP8S", cols["N1"] + COLUMN, 7.4, 2, "N1")
    series_resistor(mp8s, {"w": "8u", "l": "0.82u", "b": "0"}, "rppd", "N2")

    # Pi 4 dB
    mp4s = series("MP4S", cols["N2"] + COLUMN, 14.28, 6, "N2")
    series_resistor(mp4s, {"w": "8u", "l": "2.16u", "b": "0"}, "rsil", "N3")

    # T 1 dB
    mt1a = series("MT1A", cols["N3"] + COLUMN, 41.36, 16, "N3")
    cols["T1M"] = mt1a.active.right + GAP
    odd_to(mt1a, "T1M")
    slot = cols["T1M"] + COLUMN + GAP + fingers_width(16)
    mt1b = series("MT1B", slot, 41.36, 16, "T1M", slot_left=False)
    cols["RFOUT"] = slot + SLOT
    odd_to(mt1b, "RFOUT")

    # Bypass row
    def bypass(name, left, right, w, ng, after):
        slot_x = after + SLOT
        mos, rising[name] = switch(top, slot_x, row_b, w, ng)
        for s in slots_a:
            assert s + SLOT <= slot_x + 1e-6 or s >= mos.active.right + 0.3, name
        assert mos.active.right + GAP <= cols[right], name
        slots_up.append(slot_x)
        even_to(mos, left)
        odd_to(mos, right)

    bypass("MT2R", "RFIN", "N1", 31.26, 12, slots_a[0])
    bypass("MP8R", "N1", "N2", 30.36, 12, slots_a[2])
    bypass("MP4R", "N2", "N3", 19.68, 8, slots_a[3])
    bypass("MT1R", "N3", "RFOUT", 18.28, 8, slots_a[4])
    slots_up += slots_a

    # Shunt row: switches on the VSS rail, feeds hanging below it
    def shunt_switch(name, slot_x, y, w, ng, odd_bus=0.4):
        mos, falling[name] = switch(top, slot_x, y, w, ng, rising=False, odd_bus=odd_bus)
        slots_down.append(slot_x)
        e = mos.even
        rect(top, "Metal1", e[0], 1.2, e[2], e[3])
        return mos

    def t_shunt(name, net, l, w, ng):
        # the arm resistor lies flat between the column and the switch's odd bus, 0.31 um clear of
        # the feed's head, so the odd bus is thickened to reach it
        x = cols[net] + COLUMN / 2 + l + 0.28
        y = row_s + w / ng + 1.17
        left, right = terminals(pcell(top, "rppd", {"w": "0.5u", "l": "%gu" % l, "b": "0"}, x, y, rot=90))
        mos = shunt_switch(name, x - 0.38 - SLOT, row_s, w, ng, odd_bus=0.9)
        via_array(top, "Metal1", "Metal2", right.left, right.bottom, right.right, mos.odd[3])
        via_array(top, "Metal1", "Metal2", left.left, left.bottom, left.right, left.top)
        join(net, left.bottom, left.top, metal1=False)

    def pi_shunt(name, net, x, l, w, ng):
        y = pi_top - l - 0.13
        low, high = sorted(pcell(top, "rppd", {"w": "8u", "l": "%gu" % l, "b": "0"}, x, y)["Metal1"], key=lambda b: b.bottom)
        mos = shunt_switch(name, x + 0.2, y - 1.18 - w / ng, w, ng)
        via_array(top, "Metal1", "Metal2", mos.odd[0], low.bottom, mos.odd[2], low.top)
        return high

    t_shunt("MT2P", "T2M", 3.58, 6.0, 2)
    pi_shunt("MP8A", "N1", cols["N1"] + COLUMN / 2 - 4.2, 0.6, 4.1, 2)
    join("N1", pi_top, pi_top + 0.3)
    high = pi_shunt("MP8B", "N2", cols["N2"] + COLUMN / 2 - 8.5, 0.6, 4.1, 2)
    other = pi_shunt("MP4A", "N2", cols["N2"] + COLUMN / 2 + 0.5, 0.72, 3.2, 2)
    rect(top, "Metal1", high.right, pi_top, other.left, pi_top + 0.3)
    join("N2", pi_top, pi_top + 0.3)
    pi_shunt("MP4B", "N3", cols["N3"] + COLUMN / 2 - 4, 0.72, 3.2, 2)
    join("N3", pi_top, pi_top + 0.3)
    t_shunt("MT1P", "T1M", 5.5, 6.0, 2)

    # isolation switch, odd bus under the RFOUT column
    moff = shunt_switch("MOFF", cols["RFOUT"] - 0.3 - SLOT, row_s, 8.8, 4)
    join("RFOUT", moff.odd[1], moff.odd[3], metal1=False)

    # Node columns and the line
    for net, (y1, y2) in spans.items():
        rect(top, "Metal2", cols[net], y1, cols[net] + COLUMN, y2)
    west = -2.0
    east = max(cols["RFOUT"] + COLUMN, moff.active.right) + 2.0
    for net in ("RFIN", "N1", "N2", "N3", "RFOUT"):
        x = cols[net]
        via_array(top, "Metal2", "TopMetal1", x, line[0], x + COLUMN, line[1])
        rect(top, "TopMetal1", west if net == "RFIN" else x - 0.2, line[0],
             east if net == "RFOUT" else x + COLUMN + 0.2, line[1])

    # VSS ring: rail under the shunt switches, rail over the bypass row, straps at both ends
    north = (row_b + 4.1, row_b + 5.3)
    for y1, y2 in ((0.0, 1.6), north):
        rect(top, "Metal1", west, y1, east, y2)
    via_array(top, "Metal1", "Metal2", west, 0.0, east, 1.3)
    for x1 in (west, east - 1.4):
        rect(top, "Metal1", x1, 0.0, x1 + 1.4, north[1])
        pcell(top, "ptap1", {"w": "0.78u", "l": "%gu" % (north[1] - 0.8)}, x1 + 0.31, 0.4)

    def ties(slots, y):
        # ties between the feed slots that cross the rail
        edges = [west + 1.6] + sorted(v for s in slots for v in (s, s + SLOT)) + [east - 1.6]
        for a, b in zip(edges[0::2], edges[1::2]):
            if b - a >= 1.2:
                pcell(top, "ptap1", {"w": "%gu" % snap(b - a - 0.4), "l": "0.78u"}, a + 0.2, y)

    ties(slots_down, 0.41)
    ties(slots_up, north[0] + 0.21)

    # Control lines: feeds to the top edge (SER, REF) and the bottom edge (ATT, OFF)
    ser = ("MT2A", "MT2B", "MP8S", "MP4S", "MT1A", "MT1B")
    bus = max(b.top for b in rising.values()) + 0.5
    north_edge = bus + 1.2
    pins = {}
    for name, b in rising.items():
        via_array(top, "Metal1", "Metal2", b.left, b.bottom, b.right, b.top)
        end = bus + 0.4 if name in ser and name != "MP8S" else north_edge
        rect(top, "Metal2", b.left, b.bottom, b.right, end)
        if name in ser:
            via_array(top, "Metal2", "Metal3", b.left, bus, b.right, bus + 0.4)
        pins[name] = (b.left, north_edge - 0.4, b.right, north_edge)
    rect(top, "Metal3", rising["MT2A"].left, bus, rising["MT1B"].right, bus + 0.4)

    bus = min(b.bottom for b in falling.values()) - 0.9
    south_edge = bus - 0.8
    for name, b in falling.items():
        via_array(top, "Metal1", "Metal2", b.left, b.bottom, b.right, b.top)
        end = bus if name in ("MP8B", "MP4B") else south_edge
        rect(top, "Metal2", b.left, end, b.right, b.top)
        if name in ("MP8A", "MP8B", "MP4A", "MP4B"):
            via_array(top, "Metal2", "Metal3", b.left, bus, b.right, bus + 0.4)
        pins[name] = (b.left, south_edge, b.right, south_edge + 0.4)
    for first, last in (("MP8A", "MP8B"), ("MP4A", "MP4B")):
        rect(top, "Metal3", falling[first].left, bus, falling[last].right, bus + 0.4)

    # Ports
    label(top, "TopMetal1", "RFIN", west, line[0], west + 1.0, line[1])
    label(top, "TopMetal1", "RFOUT", east - 1.0, line[0], east, line[1])
    for port, name in (("SER", "MP8S"), ("REF0", "MT1R"), ("REF1", "MT2R"), ("REF2", "MP4R"), ("REF3", "MP8R"),
                       ("ATT0", "MT1P"), ("ATT1", "MT2P"), ("ATT2", "MP4A"), ("ATT3", "MP8A"), ("OFF", "MOFF")):
        label(top, "Metal2", port, *pins[name])
    label(top, "Metal1", "VSS", west, 0.0, west + 1.4, 1.6)


# Output

out = globals().get("out", "build/layout")
os.makedirs(out, exist_ok=True)
for draw in (draw_atten, draw_detector):
    draw()
for name in ("atten", "detector"):
    top = ly.cell(name)
    if top is None:
        continue
    save = pya.SaveLayoutOptions()
    save.add_cell(top.cell_index())
    ly.write(os.path.join(out, name + ".gds"), save)
