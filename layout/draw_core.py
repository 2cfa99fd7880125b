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


def draw_atten():
    pass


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
