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
            # some PCells draw a shape twice
            unique = {(b.left, b.bottom, b.right, b.top): b for b in (t * s.dbbox() for s in sub.shapes(idx).each())}
            boxes[lname] = [unique[k] for k in sorted(unique)]
    return boxes


def via_array(cell, lower, upper, x1, y1, x2, y2):
    """A stack of via arrays from metal `lower` to `upper` filling a box, every metal drawn over it."""
    x1, x2, y1, y2 = min(x1, x2), max(x1, x2), min(y1, y2), max(y1, y2)
    for k in range(METALS.index(lower), METALS.index(upper)):
        v = VIAS[k]
        for metal in (METALS[k], METALS[k + 1]):
            # Metal2 to Metal5 need 0.144 um2
            ax1, ay1, ax2, ay2 = x1, y1, x2, y2
            if metal not in ("Metal1", "TopMetal1") and (x2 - x1) * (y2 - y1) < 0.15:
                if x2 - x1 >= y2 - y1:
                    grow = (0.15 / (y2 - y1) - (x2 - x1)) / 2
                    ax1, ax2 = x1 - grow, x2 + grow
                else:
                    grow = (0.15 / (x2 - x1) - (y2 - y1)) / 2
                    ay1, ay2 = y1 - grow, y2 + grow
            rect(cell, metal, ax1, ay1, ax2, ay2)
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

    def __init__(self, cell, x, y, w, l, ng, kind="nmos", gate_reach=(0.0, 0.0), even_bus=0.4, odd_bus=0.4,
                 mirror=False, sparse=False):
        # mirrored about the vertical line through x, with the strip roles mirrored too
        self.box = pcell(cell, kind, {"w": "%gu" % w, "l": "%gu" % l, "ng": "%d" % ng}, x, y,
                         rot=180 if mirror else 0, mirror=mirror)
        strips = self.box["Metal1"]
        if mirror and len(strips) % 2 == 0:
            strips = strips[1:] + strips[:1]
        gates = self.box["GatPoly"]
        active = max(self.box["Activ"], key=lambda b: b.width() * b.height())
        self.active = active
        y0, y1 = active.bottom, active.top
        self.strips = strips
        # gate bar: poly over every finger's end, contacts 0.26 um above the active, Metal1 over them
        gl, gr = gates[0].left, gates[-1].right
        if gr - gl < 0.30:
            gl, gr = (gl + gr) / 2 - 0.15, (gl + gr) / 2 + 0.15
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
            if sparse:
                # RF switches: one via at the strip's top end keeps Metal2 off the fingers, which
                # took the drain-source wiring of a 28.6 um switch from 4.1 to 3.6 fF
                rect(cell, "Metal1", c - 0.105, y1 - 0.34, c + 0.105, y1)
                via_array(cell, "Metal1", "Metal2", c - 0.105, y1 - 0.34, c + 0.105, y1 - 0.05)
                rect(cell, "Metal2", c - 0.105, y1 - 0.34, c + 0.105, top)
                continue
            # short fingers: the widened strip reaches down for Metal1's 0.09 um2
            rect(cell, "Metal1", c - 0.105, min(y0, y1 - 0.45), c + 0.105, y1)
            via_array(cell, "Metal1", "Metal2", c - 0.105, y0, c + 0.105, y1)
            rect(cell, "Metal2", c - 0.105, y0, c + 0.105, top)
        rect(cell, "Metal2", *self.odd)


# Detector pair


def finger_gate_pad(cell, mos):
    """Via1 pad on a finger's gate bar, over its source strip, so the gate leaves on Metal2."""
    c = mos.strips[0]
    cx = (c.left + c.right) / 2
    cy = (mos.gate[1] + mos.gate[3]) / 2
    via_array(cell, "Metal1", "Metal2", cx - 0.145, cy - 0.145, cx + 0.145, cy + 0.145)
    return cx


def dummy(cell, x, w, l, mirror=False):
    """A finger with gate, source and drain on the source bus."""
    box = pcell(cell, "nmos", {"w": "%gu" % w, "l": "%gu" % l, "ng": "1"}, x, 0,
                rot=180 if mirror else 0, mirror=mirror)
    gate = box["GatPoly"][0]
    rect(cell, "GatPoly", gate.left, w + 0.18, gate.right, w + 0.50)
    cx = (gate.left + gate.right) / 2
    rect(cell, "Cont", cx - 0.08, w + 0.26, cx + 0.08, w + 0.42)
    strips = box["Metal1"]
    rect(cell, "Metal1", min(strips[0].left, gate.left), w + 0.23, max(strips[-1].right, gate.right), w + 0.45)
    for b in strips:
        rect(cell, "Metal1", b.left, -0.45, b.right, w + 0.23)


def draw_detector():
    cell = ly.create_cell("detector")

    # pair: ten 5 um fingers each, ABBA common centroid between dummies
    finger_w, finger_l, pitch = 5.0, 0.5, 1.6
    pattern = "ABBA" * 5
    lines = {"GP": 7.0, "GN": 8.0, "DP": 9.0, "DN": 10.0}
    left_end, right_end = -19.5, 19.5
    count = len(pattern) + 2
    for i in range(count):
        centre = (i - (count - 1) / 2) * pitch
        mirror = centre > 0
        x = centre + 0.59 if mirror else centre - 0.59
        if i == 0 or i == count - 1:
            dummy(cell, x, finger_w, finger_l, mirror)
            continue
        side = pattern[i - 1]
        mos = Mos(cell, x, 0, finger_w, finger_l, 1, gate_reach=(0.335, 0) if not mirror else (0, 0.335),
                  mirror=mirror)
        gx = finger_gate_pad(cell, mos)
        gy = lines["GP" if side == "A" else "GN"]
        rect(cell, "Metal2", gx - 0.145, mos.gate[1], gx + 0.145, gy + 0.6)
        via_array(cell, "Metal2", "Metal3", gx - 0.145, gy, gx + 0.145, gy + 0.6)
        dx = (mos.odd[0] + mos.odd[2]) / 2
        dy = lines["DP" if side == "A" else "DN"]
        rect(cell, "Metal2", mos.odd[0], mos.odd[1], mos.odd[2], dy + 0.6)
        via_array(cell, "Metal2", "Metal3", dx - 0.145, dy, dx + 0.145, dy + 0.6)
    row = count / 2 * pitch - (pitch - 1.18) / 2
    rect(cell, "Metal1", -row, -0.85, row, -0.45)
    pcell(cell, "ptap1", {"w": "%gu" % snap(2 * row), "l": "1u"}, -row, -2.0)
    rect(cell, "Metal1", -row, -1.97, row, -0.85)

    # cascodes, mirrored, sources down to the drain lines at the line ends
    base = 12.0
    cascode_p = Mos(cell, -6.0, base, 50, 0.5, 5, gate_reach=(0, 6.0 - 4.7 + 0.01))
    cascode_n = Mos(cell, 6.0, base, 50, 0.5, 5, gate_reach=(6.0 - 4.7 + 0.01, 0), mirror=True)
    rect(cell, "Metal1", cascode_p.gate[2], cascode_p.gate[1], cascode_n.gate[0], cascode_p.gate[3])
    for mos, end, name in ((cascode_p, left_end, "DP"), (cascode_n, right_end, "DN")):
        bus = mos.even
        x0, x1 = (end, end + 0.29) if end < 0 else (end - 0.29, end)
        rect(cell, "Metal1", min(x0, bus[0]), bus[1], max(x1, bus[2]), bus[3])
        rect(cell, "Metal1", x0, lines[name], x1, bus[3])
        via_array(cell, "Metal1", "Metal3", x0, lines[name], x1, lines[name] + 0.6)

    # loads: two 57.9 um segments each, ABBA, joined at the top
    load_base, load_l = 25.0, 57.9
    bars = []
    for centre in (-3.75, -1.25, 1.25, 3.75):
        box = pcell(cell, "rppd", {"w": "1u", "l": "%gu" % load_l, "b": "0"}, centre - 0.5, load_base)
        bars.append(box["Metal1"])
    bottom = [b[0] for b in bars]
    top = [b[1] for b in bars]
    for k in (0, 3):
        via_array(cell, "Metal1", "Metal2", top[k].left, top[k].bottom, top[k].right, top[k].top)
    rect(cell, "Metal2", top[0].left, top[0].bottom, top[3].right, top[0].top)
    rect(cell, "Metal1", top[1].left, top[1].bottom, top[2].right, top[1].top)

    # supply to the loads on Metal3
    for k in (1, 3):
        via_array(cell, "Metal1", "Metal3", bottom[k].left, bottom[k].bottom, bottom[k].right, bottom[k].top)
    vdd_y = (bottom[1].bottom, bottom[1].top)
    rect(cell, "Metal3", bottom[1].left, vdd_y[0], 48.0, vdd_y[1])

    # outputs: load, cascode drain and filter capacitor top plate
    cap = 36.5
    outputs = []
    for sign, mos, k in ((-1, cascode_p, 0), (1, cascode_n, 2)):
        b = bottom[k]
        via_array(cell, "Metal1", "Metal2", b.left, b.bottom, b.right, b.top)
        drain = mos.odd
        stack = (-6.6, 40.0, -4.96, 41.64) if sign < 0 else (4.96, 40.0, 6.6, 41.64)
        rect(cell, "Metal2", min(b.left, drain[0]), drain[1], max(b.right, drain[2]), drain[3])
        rect(cell, "Metal2", b.left, drain[1], b.right, b.top)
        rect(cell, "Metal2", stack[0], drain[1], stack[2], stack[3])
        via_array(cell, "Metal2", "TopMetal1", *stack)
        x = -7.5 - cap if sign < 0 else 7.5
        pcell(cell, "cmim", {"w": "%gu" % cap, "l": "%gu" % cap}, x, 26.0)
        edge = -7.5 - 0.35 if sign < 0 else 7.5 + 0.35
        rect(cell, "TopMetal1", edge, stack[1], stack[0] if sign < 0 else stack[2], stack[3])
        # bottom plate to ground below the plate
        rect(cell, "Metal5", x - 0.6, 23.6, x + cap + 0.6, 26.0)
        outputs.append(drain)

    # coupling capacitor: gate side on the top plate, so the bottom plate's load sits on RFIN
    cc = 25.8
    pcell(cell, "cmim", {"w": "%gu" % cc, "l": "%gu" % cc}, -cc / 2, -5.2 - cc)
    rect(cell, "TopMetal1", -0.82, -5.2 - 0.35 - 1.0, 0.82, -2.51)
    via_array(cell, "Metal3", "TopMetal1", -0.82, -4.15, 0.82, -2.51)
    rect(cell, "Metal3", -0.3, -4.15, 0.3, lines["GP"] + 0.6)
    rect(cell, "Metal5", -3.0, -5.2 - cc - 2.5, 3.0, -5.2 - cc)

    # gate resistors at the line ends, mirrored
    vgb_y = (-3.6, -3.0)
    for sign, name in ((-1, "GP"), (1, "GN")):
        x = sign * 21.25 - 0.25
        box = pcell(cell, "rppd", {"w": "1u", "l": "3.62u", "b": "0"}, x, 3.4)
        low, high = box["Metal1"]
        y = lines[name]
        if name == "GP":
            via_array(cell, "Metal1", "Metal3", high.left, high.bottom, high.right, high.top)
        else:
            via_array(cell, "Metal1", "Metal2", high.left, high.bottom, high.right, high.top)
            rect(cell, "Metal2", high.left, high.bottom, high.right, y + 0.6)
            via_array(cell, "Metal2", "Metal3", high.left, y, high.right, y + 0.6)
        via_array(cell, "Metal1", "Metal2", low.left, low.bottom, low.right, low.top)
        rect(cell, "Metal2", low.left, vgb_y[0], low.right, low.top)
    for y in lines.values():
        rect(cell, "Metal3", -21.5, y, 21.5, y + 0.6)
    rect(cell, "Metal2", -21.5, vgb_y[0], 22.8, vgb_y[1])

    # gate reference: diode stack, power-down clamp, enable inverter
    reference = Mos(cell, 20.0, -30.0, 10, 0.5, 2, gate_reach=(0.335, 0))
    mirror_in = Mos(cell, 20.0, -17.0, 10, 0.5, 1, gate_reach=(0.335, 0))
    for mos in (reference, mirror_in):
        gx = finger_gate_pad(cell, mos)
        rect(cell, "Metal2", gx - 0.145, mos.gate[1] - 0.035, gx + 0.145, mos.odd[3])
        rect(cell, "Metal2", gx - 0.145, mos.odd[1], mos.odd[2], mos.odd[3])
    clamp = Mos(cell, 24.0, -30.0, 1, 0.13, 1, gate_reach=(0, 1.4))
    pull_down = Mos(cell, 27.0, -30.0, 0.3, 0.13, 1, gate_reach=(1.0, 0))
    pull_up = Mos(cell, 27.0, -25.0, 0.3, 0.13, 1, kind="pmos", gate_reach=(1.0, 0))
    pcell(cell, "ntap1", {"w": "1u", "l": "1u"}, 28.2, -25.35)

    # VGB riser to the gate line
    riser = (22.5, 22.8)
    rect(cell, "Metal2", riser[0], clamp.odd[1], riser[1], vgb_y[1])
    rect(cell, "Metal2", clamp.odd[0], clamp.odd[1], riser[1], clamp.odd[3])
    rect(cell, "Metal2", reference.odd[2], reference.odd[1], riser[1], reference.odd[3])
    rect(cell, "Metal1", mirror_in.even[0], mirror_in.even[1], riser[1], mirror_in.even[3])
    via_array(cell, "Metal1", "Metal2", riser[0] - 0.05, mirror_in.even[1], riser[1] + 0.05, mirror_in.even[3])

    # inverter: EN on Metal1 at the left, ENB on Metal2 at the right
    en = (pull_down.gate[0], pull_down.gate[1], pull_down.gate[0] + 0.3, pull_up.gate[3])
    rect(cell, "Metal1", *en)
    enb_x = (pull_down.odd[0], pull_down.odd[2])
    rect(cell, "Metal2", enb_x[0], pull_down.odd[1], enb_x[1], pull_up.odd[3])
    via_array(cell, "Metal1", "Metal2", clamp.gate[2] - 0.29, clamp.gate[1] - 0.035, clamp.gate[2], clamp.gate[3] + 0.035)
    rect(cell, "Metal2", clamp.gate[2] - 0.29, clamp.gate[1] - 0.035, enb_x[1], clamp.gate[3] + 0.035)

    # supply: down the right side to the pull-up and its well tie
    vdd_x = (47.4, 48.0)
    rect(cell, "Metal3", vdd_x[0], -26.6, vdd_x[1], vdd_y[1])
    rect(cell, "Metal3", 27.0, -26.6, vdd_x[1], -26.0)
    rect(cell, "Metal1", pull_up.even[0], -26.6, pull_up.even[2], pull_up.even[3])
    via_array(cell, "Metal1", "Metal3", 27.0, -26.6, 27.3, -26.0)
    via_array(cell, "Metal1", "Metal3", 28.28, -25.27, 29.12, -24.43)
    rect(cell, "Metal3", 28.28, -26.6, 29.12, -24.43)

    # IDET: mirror input up the right side to the cascode gates
    idet_x = (45.5, 46.1)
    idet_y = (cascode_p.gate[1] - 0.035, cascode_p.gate[3] + 0.035)
    via_array(cell, "Metal2", "Metal3", mirror_in.odd[0] - 0.9, mirror_in.odd[1], mirror_in.odd[2], mirror_in.odd[3])
    rect(cell, "Metal3", mirror_in.odd[0] - 0.9, mirror_in.odd[1], idet_x[1], mirror_in.odd[3])
    rect(cell, "Metal3", idet_x[0], mirror_in.odd[1], idet_x[1], idet_y[1])
    rect(cell, "Metal3", -0.145, idet_y[0], idet_x[1], idet_y[1])
    via_array(cell, "Metal1", "Metal3", -0.145, idet_y[0], 0.145, idet_y[1])

    # gate decoupling capacitor, bottom plate to ground
    cg = 45.0
    pcell(cell, "cmim", {"w": "%gu" % cg, "l": "%gu" % cg}, -15.0 - cg, -5.0 - cg)
    rect(cell, "TopMetal1", -17.0, -5.0 - 0.35 - 1.0, -15.36, -2.51)
    via_array(cell, "Metal2", "TopMetal1", -17.0, -4.15, -15.36, -2.51)
    rect(cell, "Metal2", -21.5, vgb_y[0], -15.36, vgb_y[1])

    # ground: pair and bias ties, plate straps at both sides
    left, right = (-62.0, -61.0), (49.0, 50.0)
    rect(cell, "Metal1", left[0], -1.97, right[1], -0.85)
    pcell(cell, "ptap1", {"w": "11u", "l": "1u"}, 19.0, -33.0)
    rect(cell, "Metal1", 19.0, -32.97, right[1], -31.0)
    for mos in (reference, clamp, pull_down):
        rect(cell, "Metal1", mos.even[0], -31.0, mos.even[2], mos.even[3])
    rect(cell, "Metal1", left[0], -51.0, left[1], 26.0)
    rect(cell, "Metal1", right[0], -32.97, right[1], 26.0)
    for x0, x1 in (left, right):
        via_array(cell, "Metal1", "Metal5", x0, 23.6, x1, 26.0)
    rect(cell, "Metal5", left[0], 23.6, -44.0, 26.0)
    rect(cell, "Metal5", 44.0, 23.6, right[1], 26.0)
    via_array(cell, "Metal1", "Metal5", left[0], -51.0, left[1], -48.0)
    rect(cell, "Metal5", left[0], -51.0, -60.0, -48.0)

    # substrate tie over the cascodes: the row under the pair alone leaves their top ends 23.0 um
    # from a tie, against the 20 um of latch-up rule LU.b; this one is 0.85 um above them, between
    # their gate bars and the loads, and joins the plates' ground strap on Metal5 at both ends,
    # below the supply's Metal3 to the loads at 24.57 um
    tie = (-8.4, 22.85, 8.4, 23.63)
    pcell(cell, "ptap1", {"w": "%gu" % snap(tie[2] - tie[0]), "l": "%gu" % snap(tie[3] - tie[1])}, tie[0], tie[1])
    rect(cell, "Metal1", *tie)
    for x0, x1 in ((tie[0], tie[0] + 1.3), (tie[2] - 1.3, tie[2])):
        via_array(cell, "Metal1", "Metal5", x0, tie[1], x1, 24.2)

    # ports, in the schematic's order
    label(cell, "Metal5", "RFIN", -3.0, -33.5, 3.0, -32.0)
    label(cell, "TopMetal1", "OUTP", -6.6, 40.0, -4.96, 41.64)
    label(cell, "TopMetal1", "OUTN", 4.96, 40.0, 6.6, 41.64)
    label(cell, "Metal3", "IDET", idet_x[0], 0.0, idet_x[1], 1.0)
    label(cell, "Metal1", *(["EN"] + list(en)))
    label(cell, "Metal3", "VDD", vdd_x[0], 0.0, vdd_x[1], 1.0)
    label(cell, "Metal1", "VSS", left[0], -20.0, left[1], -19.0)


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
        mos = Mos(cell, slot_x + SLOT, y, w, 0.13, ng, gate_reach=(reach, 0.0), odd_bus=odd_bus, sparse=True)
    else:
        mos = Mos(cell, slot_x - fingers_width(ng), y, w, 0.13, ng, gate_reach=(0.0, reach), odd_bus=odd_bus,
                  sparse=True)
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

    def t_arms(names, x, w, ng, nets):
        # two series switches with the T node's column between them
        first = series(names[0], x, w, ng, nets[0])
        cols[nets[1]] = first.active.right + GAP
        odd_to(first, nets[1])
        slot = cols[nets[1]] + COLUMN + GAP + fingers_width(ng)
        second = series(names[1], slot, w, ng, nets[1], slot_left=False)
        cols[nets[2]] = slot + SLOT
        odd_to(second, nets[2])

    # Line row: series arms in schematic order
    cols["RFIN"] = 0.0

    # T 2 dB
    t_arms(("MT2A", "MT2B"), COLUMN, 28.56, 12, ("RFIN", "T2M", "N1"))

    # Pi 8 dB
    mp8s = series("MP8S", cols["N1"] + COLUMN, 7.4, 2, "N1")
    series_resistor(mp8s, {"w": "8u", "l": "0.82u", "b": "0"}, "rppd", "N2")

    # Pi 4 dB
    mp4s = series("MP4S", cols["N2"] + COLUMN, 14.28, 6, "N2")
    series_resistor(mp4s, {"w": "8u", "l": "2.16u", "b": "0"}, "rsil", "N3")

    # T 1 dB
    t_arms(("MT1A", "MT1B"), cols["N3"] + COLUMN, 41.36, 16, ("N3", "T1M", "RFOUT"))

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
    # one strap only, at the far end, so that no ground runs under the RFIN pad
    x1 = east - 1.4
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

# Pictures
png = globals().get("png")
if png:
    os.makedirs(png, exist_ok=True)
    props = os.path.join(os.environ.get("KLAYOUT_PATH", ""), "tech", "sg13g2.lyp")
    for name in ("atten", "detector"):
        path = os.path.join(out, name + ".gds")
        if not os.path.exists(path):
            continue
        view = pya.LayoutView()
        view.load_layout(path, True)
        if os.path.exists(props):
            view.load_layer_props(props)
        view.max_hier()
        view.zoom_fit()
        view.save_image(os.path.join(png, "layout_%s.png" % name), int(globals().get("size", 800)), int(globals().get("size", 800)))
