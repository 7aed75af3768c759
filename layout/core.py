import argparse
import os
import re

import klayout.db as db

from matching import matched_sets, print_couplings

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))

LAYERS = {
    "nwell": (64, 20), "diff": (65, 20), "tap": (65, 44), "poly": (66, 20),
    "res": (66, 13), "licon": (66, 44), "li": (67, 20), "mcon": (67, 44),
    "met1": (68, 20), "via1": (68, 44), "met2": (69, 20), "via2": (69, 44),
    "met3": (70, 20), "met3_label": (70, 5), "via3": (70, 44), "met4": (71, 20),
    "via4": (71, 44), "met5": (72, 20), "met5_label": (72, 5),
    "nsdm": (93, 44), "psdm": (94, 20), "lvtn": (125, 44), "npc": (95, 20),
    "rpm": (86, 20), "capm": (89, 44),
}

POWER = ("vdd", "vss")
STUB = 0.26
ITEM_GAP = 0.6
RING = 0.41
RING_GAP = 0.7
ISLAND_GAP = 2.4
BUS_MARGIN = 2.0
SPINE_PITCH = 0.8
POWER_SPINE = 2.4
EDGE = 1.0
MESH_PITCH = 20.0
MESH_STRAP = 3.2


def snap(x):
    return round(x * 200) * 5


def track_width(net):
    return 1.2 if net in POWER else 0.32


def spine_width(net):
    return POWER_SPINE if net in POWER else 0.4


# netlists

def read_subckts(path, subckts):
    folder = os.path.dirname(path)
    lines = []
    for raw in open(path):
        raw = raw.split("$")[0].rstrip()
        if raw.startswith("+") and lines:
            lines[-1] += " " + raw[1:]
        elif raw.strip() and not raw.lstrip().startswith("*"):
            lines.append(raw.strip())
    current = None
    for line in lines:
        words = line.lower().split()
        if words[0] == ".include":
            read_subckts(os.path.join(folder, words[1].strip("\"'")), subckts)
        elif words[0] == ".subckt":
            current = {"ports": words[2:], "devices": []}
            subckts[words[1]] = current
        elif words[0] == ".ends":
            current = None
        elif current is not None and words[0].startswith("x"):
            nodes = [w for w in words[1:] if "=" not in w]
            params = dict(w.split("=", 1) for w in words[1:] if "=" in w)
            current["devices"].append((words[0], nodes[:-1], nodes[-1], params))
    return subckts


def flatten(subckts, name, netmap, prefix, devices):
    for inst, nodes, model, params in subckts[name]["devices"]:
        nets = [netmap.get(n, prefix + n) for n in nodes]
        if model in subckts:
            ports = subckts[model]["ports"]
            flatten(subckts, model, dict(zip(ports, nets)), prefix + inst + "/", devices)
        else:
            values = {k: float(v) for k, v in params.items() if re.match(r"^[-+0-9.e]+$", v)}
            devices[prefix + inst] = {"model": model, "nets": nets, **values}
    return devices


# drawing

class Drawing:
    def __init__(self, name):
        self.layout = db.Layout()
        self.layout.dbu = 0.001
        self.cell = self.layout.create_cell(name)
        self.index = {k: self.layout.layer(*v) for k, v in LAYERS.items()}

    def box(self, layer, x0, y0, x1, y1):
        x0, x1 = sorted((snap(x0), snap(x1)))
        y0, y1 = sorted((snap(y0), snap(y1)))
        self.cell.shapes(self.index[layer]).insert(db.Box(x0, y0, x1, y1))

    def label(self, layer, text, x, y):
        self.cell.shapes(self.index[layer + "_label"]).insert(db.Text(text, db.Trans(snap(x), snap(y))))

    def cuts(self, layer, x0, y0, x1, y1, size=0.2, space=0.2):
        nx = max(1, int((x1 - x0 + space + 1e-6) // (size + space)))
        ny = max(1, int((y1 - y0 + space + 1e-6) // (size + space)))
        sx = snap((x0 + x1 - nx * size - (nx - 1) * space) / 2) / 1000
        sy = snap((y0 + y1 - ny * size - (ny - 1) * space) / 2) / 1000
        for i in range(nx):
            for j in range(ny):
                self.box(layer, sx + i * (size + space), sy + j * (size + space),
                         sx + i * (size + space) + size, sy + j * (size + space) + size)

    def bbox(self):
        box = self.cell.bbox()
        return box.left / 1000, box.bottom / 1000, box.right / 1000, box.top / 1000

    def write(self, path):
        os.makedirs(os.path.dirname(path), exist_ok=True)
        self.layout.write(path)


class Stub:
    """A terminal's wire to a channel: up to the channel above its row, or down to the one below."""

    def __init__(self, net, x, y, layer, width, down=False, floor=False):
        self.net, self.x, self.y, self.layer, self.width = net, x, y, layer, width
        self.down, self.floor = down, floor


class Item:
    """A device drawn at the origin, with stubs to the channels."""

    def __init__(self, kind, width, top, well=None, wf=0.0):
        self.kind, self.width, self.top, self.well, self.wf = kind, width, top, well, wf
        self.shapes = []
        self.stubs = []
        self.parts = []

    def add(self, layer, x0, y0, x1, y1):
        self.shapes.append((layer, min(x0, x1), min(y0, y1), max(x0, x1), max(y0, y1)))

    def stub(self, net, x, y, layer="met1", width=STUB, down=False, floor=False):
        self.stubs.append(Stub(net, x, y, layer, width, down, floor))

    def part(self, device, x0, y0, x1, y1):
        """Gate or body area of one device, for the table of matched sets."""
        self.parts.append((device, x0, y0, x1, y1))


# devices

def licon_column(item, cx, y0, y1):
    n = max(1, int((y1 - y0 - 0.12 + 0.17 + 1e-6) // 0.34))
    ys = (y0 + y1 - (n * 0.34 - 0.17)) / 2
    for i in range(n):
        item.add("licon", cx - 0.085, ys + i * 0.34, cx + 0.085, ys + i * 0.34 + 0.17)
    ye = ys + n * 0.34 - 0.17
    item.add("li", cx - 0.085, ys - 0.08, cx + 0.085, ye + 0.08)
    m = max(1, int((ye - ys + 0.19 + 1e-6) // 0.36))
    ms = (ys + ye - (m * 0.36 - 0.19)) / 2
    for i in range(m):
        item.add("mcon", cx - 0.085, ms + i * 0.36, cx + 0.085, ms + i * 0.36 + 0.17)
    return ms, ms + m * 0.36 - 0.19


def strip(kind, lvt, wf, l, segments, well, dummy=None, sd_down=False, names=None):
    """Segments of fingers on one diffusion, sharing the column where two segments meet.

    A segment is (gate, source, drain, fingers); it is turned so that its first column continues
    the column before it. With dummy, one shorted finger closes each end of the diffusion.
    Each segment's gates join in a poly bar above the diffusion. The first bar leaves on met1 at
    the left end, the last at the right end, and a bar between them from the middle of a finger.
    """
    columns = []
    fingers = []
    for index, (gate, source, drain, nf) in enumerate(segments):
        first = columns[-1] if columns else (dummy if dummy else source)
        if first == source or not columns and first != drain:
            pattern = (source, drain)
        elif first == drain:
            pattern = (drain, source)
        else:
            raise SystemExit(f"segments {segments[index - 1]} and {segments[index]} share no column")
        if not columns:
            columns.append(pattern[0])
        for j in range(nf):
            fingers.append((index, gate))
            columns.append(pattern[(j + 1) % 2])
    if dummy:
        if columns[0] != dummy or columns[-1] != dummy:
            raise SystemExit(f"a dummy on {dummy} beside a column of {columns[0]} or {columns[-1]}")
        fingers = [(-1, dummy)] + fingers + [(-2, dummy)]
        columns = [dummy] + columns + [dummy]

    count = len(fingers)
    x0 = 0.5
    dw = 0.58 + count * l + (count - 1) * 0.28
    item = Item(kind, x0 + dw + 0.5, wf + 0.51, well, wf)
    item.add("diff", x0, 0, x0 + dw, wf)
    item.add("nsdm" if kind == "n" else "psdm", x0 - 0.125, -0.125, x0 + dw + 0.125, wf + 0.125)
    if lvt:
        item.add("lvtn", x0 - 0.18, -0.18, x0 + dw + 0.18, wf + 0.18)

    # gates, one bar a run of fingers on the same gate and segment
    gx = [x0 + 0.29 + i * (l + 0.28) for i in range(count)]
    for i in range(count):
        item.add("poly", gx[i], -0.13, gx[i] + l, wf + 0.16)
    runs = []
    for i, (index, gate) in enumerate(fingers):
        if runs and runs[-1][0] == index:
            runs[-1][2] = i
        else:
            runs.append([index, i, i, gate])
    for k, (index, start, end, gate) in enumerate(runs):
        a, b = gx[start], gx[end] + l
        if k == 0:
            a = x0
        if k == len(runs) - 1:
            b = x0 + dw
        item.add("poly", a, wf + 0.16, b, wf + 0.49)
        n = max(1, int((b - a - 0.1 + 0.17 + 1e-6) // 0.34))
        xs = a + (b - a - (n * 0.34 - 0.17)) / 2
        for i in range(n):
            item.add("licon", xs + i * 0.34, wf + 0.24, xs + i * 0.34 + 0.17, wf + 0.41)
        item.add("li", xs - 0.08, wf + 0.24, xs + n * 0.34 - 0.17 + 0.08, wf + 0.41)
        if k == 0:
            item.add("li", x0 - 0.45, wf + 0.24, xs, wf + 0.41)
            item.add("li", x0 - 0.45, wf + 0.16, x0 - 0.19, wf + 0.49)
            item.add("mcon", x0 - 0.405, wf + 0.24, x0 - 0.235, wf + 0.41)
            item.stub(gate, x0 - 0.32, wf + 0.18)
        elif k == len(runs) - 1:
            item.add("li", xs + n * 0.34 - 0.17, wf + 0.24, x0 + dw + 0.45, wf + 0.41)
            item.add("li", x0 + dw + 0.19, wf + 0.16, x0 + dw + 0.45, wf + 0.49)
            item.add("mcon", x0 + dw + 0.235, wf + 0.24, x0 + dw + 0.405, wf + 0.41)
            item.stub(gate, x0 + dw + 0.32, wf + 0.18)
        else:
            if l < 0.52:
                raise SystemExit(f"gate {gate} between two others needs a finger of 0.52 um or more")
            cx = gx[(start + end) // 2] + l / 2
            item.add("mcon", cx - 0.085, wf + 0.24, cx + 0.085, wf + 0.41)
            item.stub(gate, cx, wf + 0.18)
    item.add("npc", x0 - 0.05, wf + 0.14, x0 + dw + 0.05, wf + 0.51)

    # sources and drains
    for j, net in enumerate(columns):
        cx = x0 + 0.15 if j == 0 else x0 + 0.29 + j * l + (j - 1) * 0.28 + 0.14
        if j == count:
            cx = x0 + dw - 0.15
        bottom, top = licon_column(item, cx, 0, wf)
        if sd_down:
            item.stub(net, cx, top + 0.06, down=True)
        else:
            item.stub(net, cx, bottom - 0.06)

    # gate areas for the table of matched sets
    for i, (index, gate) in enumerate(fingers):
        if index >= 0 and names:
            item.part(names[index], gx[i], 0, gx[i] + l, wf)
    return item


def resistor(w, l, first, second, name=None):
    """res_high_po standing upright; the top head rises on met1, the bottom head on a riser beside it."""
    pitch = w + 1.0
    cx = pitch / 2
    x0 = cx - w / 2
    item = Item("r", max(pitch, 1.4), l + 2.16)
    item.add("poly", x0, -2.16, x0 + w, l + 2.16)
    item.add("res", x0, 0, x0 + w, l)
    for y0 in (-2.08, l + 0.08):
        item.add("licon", cx - 0.095, y0, cx + 0.095, y0 + 2.0)
        item.add("li", cx - 0.175, y0 - 0.08, cx + 0.175, y0 + 2.08)
        for i in range(5):
            item.add("mcon", cx - 0.085, y0 + 0.1 + i * 0.36, cx + 0.085, y0 + 0.27 + i * 0.36)
        item.add("met1", cx - 0.145, y0 + 0.04, cx + 0.145, y0 + 1.96)
    item.add("met1", cx - 0.145, -2.04, cx + 0.645, -0.12)
    item.stub(first, cx, l + 0.12, width=0.29)
    item.stub(second, cx + 0.5, -2.04, width=0.29)
    item.implant = (x0 - 0.2, -2.36, x0 + w + 0.2, l + 2.36)
    if name:
        item.part(name, x0, 0, x0 + w, l)
    return item


def plate_vias(x0, y0, w, l):
    """via3 cuts joining a capacitor's capm to its met4 plate, every 2 um."""
    nx = int((w - 0.48) // 2.0) + 1
    ny = int((l - 0.48) // 2.0) + 1
    sx = x0 + (w - (nx - 1) * 2.0 - 0.2) / 2
    sy = y0 + (l - (ny - 1) * 2.0 - 0.2) / 2
    return [(sx + i * 2.0, sy + j * 2.0, sx + i * 2.0 + 0.2, sy + j * 2.0 + 0.2) for i in range(nx) for j in range(ny)]


def mim(w, l, top, bottom, name=None):
    """cap_mim_m3_1; the met3 plate rises at the left, the met4 plate comes down to met3 at the right."""
    x0 = 0.3
    item = Item("c", x0 + w + 0.3, l + 3.4)
    item.add("capm", x0, 0, x0 + w, l)
    item.add("met3", x0 - 0.2, -0.2, x0 + w + 0.2, l + 0.2)
    item.add("met4", x0, 0, x0 + w, l)
    for cut in plate_vias(x0, 0, w, l):
        item.add("via3", *cut)

    # top plate down to a met3 pad 1.6 um clear of the bottom plate
    tab = x0 + w - 1.2
    item.add("met4", tab - 0.8, l - 1.0, tab + 0.8, l + 3.4)
    item.add("met3", tab - 0.8, l + 1.8, tab + 0.8, l + 3.4)
    for i in range(3):
        for j in range(3):
            item.add("via3", tab - 0.6 + i * 0.5, l + 2.0 + j * 0.5, tab - 0.4 + i * 0.5, l + 2.2 + j * 0.5)
    item.stub(bottom, x0 + 1.0, l, layer="met3", width=1.0)
    item.stub(top, tab, l + 1.8, layer="met3", width=1.0)
    if name:
        item.part(name, x0, 0, x0 + w, l)
    return item


def flipped(item):
    """The item mirrored top to bottom, its stubs leaving downward."""
    height = item.top
    turned = Item(item.kind, item.width, item.top, item.well, item.wf)
    turned.shapes = [(layer, x0, height - y1, x1, height - y0) for layer, x0, y0, x1, y1 in item.shapes]
    turned.stubs = [Stub(s.net, s.x, height - s.y, s.layer, s.width, not s.down, s.floor) for s in item.stubs]
    turned.parts = [(name, x0, height - y1, x1, height - y0) for name, x0, y0, x1, y1 in item.parts]
    if hasattr(item, "implant"):
        x0, y0, x1, y1 = item.implant
        turned.implant = (x0, height - y1, x1, height - y0)
    turned.base = -min(y0 for _, _, y0, _, _ in turned.shapes)
    return turned


def pin(net, width, down):
    """A pin on the cell's bottom edge: met3 from the edge to its channel."""
    item = Item("pin", width + 1.0, 0.0)
    item.stub(net, (width + 1.0) / 2, 0.0, layer="met3", width=width, down=down, floor=True)
    item.label = net
    return item


def ring(kind, x0, x1, y0, y1, net, down=False):
    """Tap ring around the box, joined on li1; two corners rise (or fall) on met1 to the well's track."""
    shapes = []
    implant = "psdm" if kind == "n" else "nsdm"
    xa, xb = x0 - RING, x1 + RING
    ya, yb = y0 - RING, y1 + RING
    for bx0, by0, bx1, by1 in ((xa, ya, xb, y0), (xa, y1, xb, yb), (xa, ya, x0, yb), (x1, ya, xb, yb)):
        shapes.append(("tap", bx0, by0, bx1, by1))
        shapes.append((implant, bx0 - 0.125, by0 - 0.125, bx1 + 0.125, by1 + 0.125))
    if kind == "p":
        shapes.append(("nwell", xa - 0.18, ya - 0.18, xb + 0.18, yb + 0.18))
    c = RING / 2
    for yc in (ya + c, yb - c):
        shapes.append(("li", xa + 0.12, yc - 0.085, xb - 0.12, yc + 0.085))
        n = int((x1 - x0 + 0.34) // 0.51)
        start = (x0 + x1 - n * 0.51 + 0.34) / 2
        for i in range(n):
            shapes.append(("licon", start + i * 0.51, yc - 0.085, start + i * 0.51 + 0.17, yc + 0.085))
    stubs = []
    for xc in (xa + c, xb - c):
        shapes.append(("li", xc - 0.085, ya + 0.12, xc + 0.085, yb - 0.12))
        n = int((y1 - y0 - 0.4 + 0.34) // 0.51)
        start = (y0 + y1 - n * 0.51 + 0.34) / 2
        for i in range(n):
            shapes.append(("licon", xc - 0.085, start + i * 0.51, xc + 0.085, start + i * 0.51 + 0.17))
        if down:
            shapes.append(("mcon", xc - 0.085, yb - 0.29, xc + 0.085, yb - 0.12))
            stubs.append(Stub(net, xc, yb - 0.06, "met1", STUB, down=True))
        else:
            shapes.append(("mcon", xc - 0.085, ya + 0.12, xc + 0.085, ya + 0.29))
            stubs.append(Stub(net, xc, ya + 0.06, "met1", STUB))
    return shapes, stubs


# rows, channels and buses

def island_width(island):
    width = sum(item.width for item in island) + ITEM_GAP * (len(island) - 1)
    if island[0].kind in "np":
        width += 2 * (RING + RING_GAP)
    return width


class Row:
    """Islands on both sides of an axis, each half listed from the axis outward.

    Shapes and stubs are kept relative to the row's base until the row is stacked.
    """

    def __init__(self, left, right, flip=False, ring_down=False):
        self.halves = (list(left), list(right))
        self.flip, self.ring_down = flip, ring_down
        self.shapes, self.stubs, self.parts = [], [], []
        self.height = 0.0

    def place(self, axis, start, keepout=()):
        self.occupied = []
        offset = {"n": RING + 0.45, "p": RING + 0.45, "r": 2.66, "c": 2.0, "pin": 0.0}
        top = 0.0
        for sign, islands in ((-1, self.halves[0]), (1, self.halves[1])):
            def x(u):
                return axis + sign * u

            u = start
            for island in islands:
                width = island_width(island)
                for k0, k1 in keepout:
                    if u < k1 and u + width > k0:
                        u = k1
                kind = island[0].kind
                transistors = kind in "np"
                self.occupied.append(tuple(sorted((x(u), x(u + width)))))
                if transistors:
                    u += RING + RING_GAP
                first = u
                for item in island:
                    y_item = getattr(item, "base", None)
                    y_item = offset[kind] if y_item is None else y_item + 0.5
                    for layer, x0, y0, x1, y1 in item.shapes:
                        self.shapes.append((layer, x(u + x0), y_item + y0, x(u + x1), y_item + y1))
                    for s in item.stubs:
                        self.stubs.append(Stub(s.net, x(u + s.x), y_item + s.y, s.layer, s.width, s.down, s.floor))
                    for name, x0, y0, x1, y1 in item.parts:
                        xa, xb = sorted((x(u + x0), x(u + x1)))
                        self.parts.append((name, xa, y_item + y0, xb, y_item + y1))
                    if hasattr(item, "label"):
                        self.shapes.append(("label", item.label, x(u + item.width / 2), 0.2, 0))
                    top = max(top, y_item + item.top)
                    u += item.width + ITEM_GAP
                u -= ITEM_GAP

                if transistors:
                    wf = max(item.wf for item in island)
                    if wf > 28 and u - first > 27.5:
                        raise SystemExit(f"an island of {u - first:.1f} um with {wf:.1f} um fingers leaves "
                                         "diffusion over 15 um from its ring")
                    xa, xb = sorted((x(first - RING_GAP), x(u + RING_GAP)))
                    y_item = offset[kind]
                    shapes, stubs = ring(kind, xa, xb, y_item - 0.45, y_item + wf + 0.8, island[0].well,
                                         self.ring_down)
                    self.shapes += shapes
                    self.stubs += stubs
                    top = max(top, y_item + wf + 0.8 + RING)
                    u += RING_GAP + RING

                # one rpm, psdm and npc over the whole resistor island
                if kind == "r":
                    ua = first + min(item.implant[0] for item in island)
                    ub = u - island[-1].width + island[-1].implant[2]
                    if ub - ua < 1.27:
                        ua, ub = (ua + ub) / 2 - 0.64, (ua + ub) / 2 + 0.64
                    y0 = offset[kind] + min(item.implant[1] for item in island)
                    y1 = offset[kind] + max(item.implant[3] for item in island)
                    for layer in ("rpm", "psdm", "npc"):
                        self.shapes.append((layer, x(ua), y0, x(ub), y1))
                u += ISLAND_GAP
        self.height = top
        if self.flip:
            self.shapes = [s if s[0] == "label" else (s[0], s[1], top - s[4], s[3], top - s[2]) for s in self.shapes]
            self.stubs = [Stub(s.net, s.x, top - s.y, s.layer, s.width, not s.down, s.floor) for s in self.stubs]
            self.parts = [(n, x0, top - y1, x1, top - y0) for n, x0, y0, x1, y1 in self.parts]

    def extent(self):
        xs = [s[1] for s in self.shapes if s[0] != "label"] + [s[3] for s in self.shapes if s[0] != "label"]
        return (min(xs), max(xs)) if xs else (0.0, 0.0)


class Region:
    """A stack of rows with a channel between each pair; its tracks reach the buses on its sides."""

    def __init__(self, name, reaches):
        self.name, self.reaches = name, reaches
        self.rows = []


class Core:
    def __init__(self, name, devices, ports):
        self.d = Drawing(name)
        self.devices = devices
        self.ports = ports
        self.used = {}
        self.regions = {name: Region(name, reaches) for name, reaches in
                        (("band", "both"), ("centre", "both"), ("left", "left"), ("right", "right"))}
        self.parts = []
        self.overlays = []

    # items from the netlist

    def device(self, name):
        dev = self.devices[name]
        drain, gate, source, bulk = dev["nets"]
        model = dev["model"]
        return dev, drain, gate, source, bulk, "n" if "nfet" in model else "p", "lvt" in model

    def fingers(self, name, share=(1, 1)):
        dev = self.devices[name]
        k, n = share
        nf = int(dev.get("nf", 1))
        count = nf * k // n - nf * (k - 1) // n
        self.used[name] = self.used.get(name, 0) + count
        return count

    def segment(self, name, share=(1, 1), sd_down=False):
        dev, drain, gate, source, bulk, kind, lvt = self.device(name)
        nf = int(dev.get("nf", 1))
        count = self.fingers(name, share)
        return strip(kind, lvt, dev["w"] / nf, dev["l"], [(gate, source, drain, count)], bulk,
                     sd_down=sd_down, names=[name])

    def abutted(self, shares, dummy=True):
        """Parts of several devices of one size on one diffusion, a dummy finger at each end."""
        segments, names = [], []
        for name, share in shares:
            dev, drain, gate, source, bulk, kind, lvt = self.device(name)
            segments.append((gate, source, drain, self.fingers(name, share)))
            names.append(name)
        dev, drain, gate, source, bulk, kind, lvt = self.device(shares[0][0])
        nf = int(dev.get("nf", 1))
        return strip(kind, lvt, dev["w"] / nf, dev["l"], segments, bulk, dummy=source if dummy else None,
                     names=names)

    def resistor(self, name):
        dev = self.devices[name]
        self.used[name] = 1
        return resistor(dev["w"], dev["l"], *dev["nets"][:2], name=name)

    def dummy_resistor(self, name):
        dev = self.devices[name]
        return resistor(dev["w"], dev["l"], "vss", "vss")

    def mim(self, name):
        dev = self.devices[name]
        self.used[name] = 1
        return mim(dev["w"], dev["l"], *dev["nets"][:2], name=name)

    def row(self, region, left=(), right=(), **options):
        self.regions[region].rows.append(Row(left, right, **options))

    def overlay(self, name, side, row):
        """A capacitor over the centre's rows, its met3 plate on vss tracks below, its met4 plate
        strapped on met4 to its spine."""
        dev = self.devices[name]
        self.used[name] = 1
        top, bottom = dev["nets"][:2]
        self.overlays.append((name, dev["w"], dev["l"], top, bottom, side, row))

    def draw_overlays(self):
        d = self.d
        for name, w, l, top, bottom, side, row in self.overlays:
            sign = -1 if side == "left" else 1
            u1 = self.bus[0] - 1.8
            xa, xb = sorted((sign * (u1 - w), sign * u1))
            y0 = self.bases[("centre", row)]
            d.box("capm", xa, y0, xb, y0 + l)
            d.box("met3", xa - 0.2, y0 - 0.2, xb + 0.2, y0 + l + 0.2)

            # ledge of the met3 plate toward the axis, where it meets the tracks below
            la, lb = sorted((sign * (u1 - w - 0.2), sign * (u1 - w - 1.6)))
            d.box("met3", la, y0 - 0.2, lb, y0 + l + 0.2)
            d.box("met4", xa, y0, xb, y0 + l)
            for cut in plate_vias(xa, y0, w, l):
                d.box("via3", *cut)
            self.parts.append((name, xa, y0, xb, y0 + l))

            # plate on met3 to every track of its net below it
            joined = 0
            for net, t0, t1, ty, tw in self.tracks:
                if net == bottom and y0 + 0.3 < ty < y0 + l - 0.3 and t0 < la + 0.3 and t1 > lb - 0.3:
                    d.cuts("via2", la + 0.3, ty - tw / 2 + 0.06, lb - 0.15, ty + tw / 2 - 0.06)
                    joined += 1
            if not joined:
                raise SystemExit(f"{name}: no track of {bottom} under its plate")

            # top plate strapped on met4 across the bus to its spine
            x = self.spines[(top, side)]
            ya, yb = y0 + l / 2 - 2.0, y0 + l / 2 + 2.0
            xs = sorted((sign * u1, x + sign * 1.0))
            d.box("met4", xs[0], ya, xs[1], yb)
            d.cuts("via3", x - spine_width(top) / 2 + 0.1, ya + 0.1, x + spine_width(top) / 2 - 0.1, yb - 0.1)

    def check(self):
        wrong = []
        for name, dev in self.devices.items():
            want = int(dev.get("nf", 1)) if "fet" in dev["model"] else 1
            if self.used.get(name, 0) != want:
                wrong.append(f"{name} ({self.used.get(name, 0)} of {want})")
        if wrong:
            raise SystemExit("placed wrongly: " + ", ".join(wrong))

    # assembly

    def channels(self, region):
        """Nets of each channel: channel k lies between row k - 1 and row k."""
        rows = self.regions[region].rows
        found = []
        for k in range(len(rows) + 1):
            stubs = [s for s in rows[k - 1].stubs if not s.down] if k > 0 else []
            stubs += [s for s in rows[k].stubs if s.down] if k < len(rows) else []
            found.append(stubs)
        return found

    def place(self, bus_order, top_ports, first_tracks):
        # rows at the axis, to find the nets of every channel and the width of the centre
        for name, region in self.regions.items():
            for row in region.rows:
                row.place(0.0, 0.0)
        centre = max(max(abs(x) for x in row.extent()) for row in self.regions["centre"].rows)

        # spines: a net in two channels or more, or a pin on the top edge
        channels = {name: self.channels(name) for name in self.regions}
        overlay_sides = {(overlay[3], overlay[5]) for overlay in self.overlays}
        pieces = {}
        for name in self.regions:
            for k, stubs in enumerate(channels[name]):
                for net in {s.net for s in stubs}:
                    pieces.setdefault(net, []).append((name, k))
        sides = {}
        for net, where in pieces.items():
            if len(where) < 2 and net not in top_ports and net not in {top for top, _ in overlay_sides}:
                continue
            regions = {name for name, _ in where}
            side = set()
            if "left" in regions:
                side.add("left")
            if "right" in regions:
                side.add("right")
            if net in POWER:
                side = {"left", "right"}
            side |= {where for top, where in overlay_sides if top == net}
            if not side:
                side = {name for name in ("left", "right") if net in bus_order[name]}
            if not side:
                xs = [s.x for name in ("band", "centre") for stubs in channels[name] for s in stubs
                      if s.net == net]
                side = {"left" if sum(xs) / len(xs) < 0 else "right"}
            if len(side) == 2 and not regions & {"band", "centre"}:
                raise SystemExit(f"{net} has spines in both buses and no track between them")
            sides[net] = side

        # a net met only in the band and the centre crosses their rows on a met1 jumper
        order = [("band", k) for k in range(len(self.regions["band"].rows) + 1)]
        order += [("centre", k) for k in range(len(self.regions["centre"].rows) + 1)]
        rows = self.regions["band"].rows + [None] + self.regions["centre"].rows
        self.jumpers = {}
        taken = []
        limit = centre - 1.0
        for net in sorted(sides):
            where = pieces[net]
            if net in POWER or net in top_ports or any(name not in ("band", "centre") for name, _ in where):
                continue
            if any(top == net for top, _ in overlay_sides):
                continue
            index = sorted(order.index(w) for w in where)
            low, high = index[0], index[-1]
            crossed = [r for r in rows[max(low - 1, 0):high] if r is not None]
            xs = [s.x for key in where for s in channels[key[0]][key[1]] if s.net == net]
            mean = sum(xs) / len(xs)
            best = None
            for step in range(int(2 * limit / 0.5)):
                x = -limit + step * 0.5
                if any(a - 0.45 < x < b + 0.45 for r in crossed for a, b in r.occupied):
                    continue
                if any(abs(x - x2) < 0.5 and low <= h2 and l2 <= high for x2, l2, h2 in taken):
                    continue
                if best is None or abs(x - mean) < abs(best - mean):
                    best = x
            if best is None:
                continue
            taken.append((best, low, high))
            self.jumpers[net] = (best, [order[i] for i in index])
            del sides[net]

        spines = {}
        width = 0.0
        for side, sign in (("left", -1), ("right", 1)):
            listed = bus_order[side]
            nets = [n for n in listed if n in sides and side in sides[n]]
            nets += sorted(n for n in sides if side in sides[n] and n not in listed and n not in POWER)
            nets += [n for n in ("vss", "vdd") if n in sides and side in sides[n]]
            u = 0.0
            for net in nets:
                w = spine_width(net) + (SPINE_PITCH - 0.4 if net not in POWER else 0.8)
                spines[(net, side)] = u + w / 2
                u += w
            width = max(width, u)
        bus = (centre + BUS_MARGIN, centre + BUS_MARGIN + width)
        for key in spines:
            spines[key] = (-1 if key[1] == "left" else 1) * (bus[0] + spines[key])
        self.spines, self.bus = spines, bus

        # final places: the band keeps out of the buses, the flanks start beyond them
        flank = bus[1] + BUS_MARGIN
        for name, region in self.regions.items():
            for row in region.rows:
                row.shapes, row.stubs, row.parts = [], [], []
                if name == "band":
                    row.place(0.0, 0.0, keepout=[(bus[0] - 1.0, bus[1] + 1.0)])
                elif name in ("left", "right"):
                    row.place(0.0, flank)
                else:
                    row.place(0.0, 0.0)
        self.stack(top_ports, first_tracks)
        self.draw_overlays()
        self.mesh()

    def mesh(self):
        """met4 over the supply spines, met5 straps across the cell, pins at both ends of each strap."""
        d = self.d
        x0, _, x1, _ = d.bbox()
        x0, x1 = x0 - EDGE, x1 + EDGE
        for (net, side), x in self.spines.items():
            if net in POWER:
                w = spine_width(net)
                d.box("met4", x - w / 2, 0.5, x + w / 2, self.top - 0.5)
                d.cuts("via3", x - w / 2 + 0.1, 0.6, x + w / 2 - 0.1, self.top - 0.6, 0.2, 1.0)
        count = int((self.top - 4.0) // MESH_PITCH)
        for k in range(count):
            net = POWER[k % 2]
            y = 2.0 + k * MESH_PITCH + MESH_STRAP / 2
            d.box("met5", x0, y - MESH_STRAP / 2, x1, y + MESH_STRAP / 2)
            for (spine, side), x in self.spines.items():
                if spine == net:
                    w = spine_width(net)
                    d.cuts("via4", x - w / 2 + 0.3, y - MESH_STRAP / 2 + 0.4, x + w / 2 - 0.3,
                           y + MESH_STRAP / 2 - 0.4, 0.8, 0.8)
            d.label("met5", net, x0 + 1.0, y)
            d.label("met5", net, x1 - 1.0, y)

    def span(self, net, stubs, region):
        ends = [(s.x, s.width) for s in stubs if s.net == net]
        for side in ("left", "right"):
            if (net, side) in self.spines and region.reaches in (side, "both"):
                ends.append((self.spines[(net, side)], spine_width(net)))
        if net in self.jumpers:
            ends.append((self.jumpers[net][0], STUB))
        for group in SYMMETRIC_TRACKS:
            if net in group:
                ends += [(-x, w) for x, w in ends]
                ends += [(s.x, s.width) for s in stubs if s.net in group] + [(-s.x, s.width) for s in stubs if s.net in group]
        return min(x - w / 2 for x, w in ends) - 0.3, max(x + w / 2 for x, w in ends) + 0.3

    def stack(self, top_ports, first_tracks):
        d = self.d
        tracks = {}
        tops = {}
        self.tracks = []
        self.bases = {}
        self.jumper_levels = {}
        floor = 0.0
        for name in ("band", "centre", "left", "right"):
            region = self.regions[name]
            y = floor if name != "band" else 0.0
            for k, stubs in enumerate(self.channels(name)):
                nets = sorted({s.net for s in stubs},
                              key=lambda n: (first_tracks.index(n) if n in first_tracks else len(first_tracks),
                                             n in POWER, n))
                level = {}
                if nets:
                    t = y + 0.6
                    for net in nets:
                        span = self.span(net, stubs, region)
                        while True:
                            clash = [ty + tw / 2 for n2, a, b, ty, tw in self.tracks
                                     if a < span[1] + 0.2 and b > span[0] - 0.2
                                     and ty - tw / 2 - 0.18 < t + track_width(net) and ty + tw / 2 + 0.18 > t]
                            if not clash:
                                break
                            t = max(clash) + 0.18
                        level[net] = t + track_width(net) / 2
                        t += track_width(net) + 0.18
                    y = max(t + 0.5, y + 2.6)
                else:
                    y += 0.6 if k < len(region.rows) else 0.0
                base = y
                row = region.rows[k] if k < len(region.rows) else None
                self.bases[(name, k)] = base

                # the row above this channel, moved to its base
                if row:
                    for s in row.shapes:
                        if s[0] == "label":
                            d.label("met3", s[1], s[2], 0.2)
                        else:
                            d.box(s[0], s[1], base + s[2], s[3], base + s[4])
                    for s in row.stubs:
                        s.y += base
                    self.parts += [(n, x0, base + y0, x1, base + y1) for n, x0, y0, x1, y1 in row.parts]
                    y = base + row.height

                # an up stub and a down stub at one place must not meet
                for a in stubs:
                    for b in stubs:
                        if not a.down and b.down and abs(a.x - b.x) < (a.width + b.width) / 2 + 0.14 \
                                and a.layer == b.layer and a.net != b.net and level[a.net] >= level[b.net] - 0.3:
                            raise SystemExit(f"stubs of {a.net} and {b.net} meet at x = {a.x:.2f} in a channel of the {name}")

                # stubs and tracks
                for s in stubs:
                    ty, half = level[s.net], track_width(s.net) / 2
                    if s.layer == "met1":
                        if s.down:
                            d.box("met1", s.x - s.width / 2, ty - max(half, 0.16), s.x + s.width / 2, s.y)
                        else:
                            d.box("met1", s.x - s.width / 2, s.y, s.x + s.width / 2, ty + max(half, 0.16))
                        d.box("via1", s.x - 0.075, ty - 0.075, s.x + 0.075, ty + 0.075)
                    else:
                        if s.floor:
                            d.box("met3", s.x - s.width / 2, 0.0, s.x + s.width / 2, ty + half + 0.04)
                        elif s.down:
                            d.box("met3", s.x - s.width / 2, ty - half - 0.04, s.x + s.width / 2, s.y)
                        else:
                            d.box("met3", s.x - s.width / 2, s.y, s.x + s.width / 2, ty + half + 0.04)
                        d.cuts("via2", s.x - s.width / 2 + 0.1, ty - half + 0.06,
                               s.x + s.width / 2 - 0.1, ty + half - 0.06)
                for net in nets:
                    for side in ("left", "right"):
                        if (net, side) in self.spines and region.reaches in (side, "both"):
                            tracks.setdefault((net, side), []).append(level[net])
                    if net in self.jumpers:
                        self.jumper_levels.setdefault(net, []).append(level[net])
                    x0, x1 = self.span(net, stubs, region)
                    d.box("met2", x0, level[net] - track_width(net) / 2, x1, level[net] + track_width(net) / 2)
                    self.tracks.append((net, x0, x1, level[net], track_width(net)))
            tops[name] = y
            if name == "band":
                floor = y + 1.5
        self.top = max(tops.values()) + 0.5

        for net, (x, where) in self.jumpers.items():
            ys = self.jumper_levels[net]
            d.box("met1", x - STUB / 2, min(ys) - 0.16, x + STUB / 2, max(ys) + 0.16)
            for y in ys:
                d.box("via1", x - 0.075, y - 0.075, x + 0.075, y + 0.075)

        # buses, top pins
        for (net, side), x in self.spines.items():
            ys = tracks.get((net, side), [])
            if not ys:
                raise SystemExit(f"spine of {net} in the {side} bus reaches no track")
            w = spine_width(net)
            lo, hi = min(ys) - track_width(net) / 2 - 0.1, max(ys) + track_width(net) / 2 + 0.1
            if net in POWER:
                lo, hi = 0.5, self.top - 0.5
            if net in top_ports:
                hi = self.top
                d.label("met3", net, x, self.top - 0.2)
            d.box("met3", x - w / 2, lo, x + w / 2, hi)
            for y in ys:
                d.cuts("via2", x - w / 2 + 0.1, y - track_width(net) / 2 + 0.06,
                       x + w / 2 - 0.1, y + track_width(net) / 2 - 0.06)


# floorplan

# dac array point-symmetric about its centre: the lower row is the upper row turned about the centre
DAC_WIDE = ["ERGDCGRE", "ERGCDGRE"]
DAC_GROUPS = {"C": "xdac/xunit2_", "D": "xdac/xunit3_", "E": "xdac/xunit4_", "R": "xdac/xref"}

# spines in each bus from the axis outward, unlisted nets after them
BUS = {
    "left": ["bbp", "if_p", "fb_p", "cmc_ota", "vcm", "ib_ota", "trim4", "trim3", "trim2"],
    "right": ["bbn", "if_n", "fb_n", "cmc_cmfb", "ib_dac", "trim1", "trim0"],
}
TOP_PORTS = {"if_p", "fb_p", "if_n", "fb_n", "cmc_ota", "cmc_cmfb", "vcm", "ib_ota", "ib_dac",
             "trim4", "trim3", "trim2", "trim1", "trim0", "bbp", "bbn"}
FIRST_TRACKS = ["lop", "lon", "vss"]

# the lo lines run the same length either side of the axis, because the switches mirror each
# onto itself: a line longer on one side couples more to that side's mixer node, and the rf
# port then carries a differential lo that the mixer turns into output offset
SYMMETRIC_TRACKS = [("lop", "lon")]


def dac_rows(c):
    taken = {}
    rows = []
    for pattern in DAC_WIDE:
        units = []
        for letter in pattern:
            k = taken.get(letter, 0)
            taken[letter] = k + 1
            if letter == "G":
                units.append(c.segment("xdac/xdiode", (k + 1, 4)))
            else:
                units.append(c.segment(DAC_GROUPS[letter] + str(k)))
        rows.append((units[3::-1], units[4:]))

    # narrow units of the two lowest bits at the ends
    rows[0][0].append(c.segment("xdac/xunit1_0"))
    rows[1][1].append(c.segment("xdac/xunit1_1"))
    rows[0][1].append(c.segment("xdac/xunit0_0"))
    rows[1][0].append(c.segment("xdac/xunit0_1"))
    return rows


def quad(c, a, b, parts):
    """One row half of a cross-quad: parts of a and b on one diffusion, listed from the axis."""
    first, second = parts
    return [c.abutted([(a, first), (b, second)])]


def split_quad(c, a, b, parts):
    """One row half of a cross-quad whose parts can share no column: a diffusion each."""
    first, second = parts
    return [c.segment(a, first), c.segment(b, second)]


def floorplan(c):
    seg, res, cap = c.segment, c.resistor, c.mim

    # switches, the lo pins on both sides of them, coupling capacitors and the rf pins on the bottom edge
    # Each lo line has a pin on either side, so that its wiring is its own mirror image and couples
    # alike to mix_p and mix_n.
    def lo_pins():
        return [pin("vss", 1.0, True), pin("lop", 1.5, False), pin("vss", 1.0, True), pin("lon", 1.5, False),
                pin("vss", 1.0, True)]

    def rf_pins(mix, rf):
        return [pin("vss", 1.0, True), pin(mix, 1.0, True), pin("vss", 1.0, True), pin(rf, 2.0, True),
                pin("vss", 1.0, True)]

    c.row("band", left=[[seg("xmixer/xm1", sd_down=True), seg("xmixer/xm3", sd_down=True)], lo_pins(),
                        [flipped(cap("xmixer/xc1"))], rf_pins("mix_p", "sp")],
          right=[[seg("xmixer/xm2", sd_down=True), seg("xmixer/xm4", sd_down=True)], lo_pins(),
                 [flipped(cap("xmixer/xc2"))], rf_pins("mix_n", "sn")], ring_down=True)

    # dac array, injection switches beside the ota inputs, pin buffers
    for left, right in dac_rows(c):
        c.row("centre", left=[left], right=[right])
    c.row("centre", left=[[seg(f"xdac/x{kind}{bit}") for bit in range(5) for kind in ("inject", "dump")],
                          [seg(f"xdac/x{kind}n{bit}") for bit in (0, 1, 2) for kind in ("inv", "buf")],
                          [seg(f"xdac/x{kind}p{bit}") for bit in (0, 1, 2) for kind in ("inv", "buf")]],
          right=[[seg("xdac/xrefon")],
                 [seg(f"xdac/x{kind}n{bit}") for bit in (3, 4) for kind in ("inv", "buf")],
                 [seg(f"xdac/x{kind}p{bit}") for bit in (3, 4) for kind in ("inv", "buf")]])
    dac = len(c.regions["centre"].rows)

    # ota input pair on the axis, ABBA, BAAB, ABBA; the loads and the cmfb pair in cross-quads beside it
    inp, inn = "xota/xinp", "xota/xinn"
    loadp, loadn = "xota/xloadp", "xota/xloadn"
    sense, ref = "xcmfb/xsense", "xcmfb/xref"
    c.row("centre",
          left=[quad(c, inn, inp, ((1, 6), (1, 6))),
                split_quad(c, loadn, loadp, ((1, 4), (1, 4))) + split_quad(c, loadp, loadn, ((2, 4), (2, 4))),
                [seg("xota/xdrvp")],
                [seg("xota/xtail", (1, 2)), seg("xota/xsrcp"), seg("xcmfb/xtails")]],
          right=[quad(c, inn, inp, ((2, 6), (2, 6))),
                 split_quad(c, ref, sense, ((1, 4), (1, 4))) + split_quad(c, sense, ref, ((2, 4), (2, 4))),
                 [seg("xota/xtail", (2, 2)), seg("xota/xsrcn"), seg("xcmfb/xtailr")],
                 [seg("xota/xdrvn")]])
    c.row("centre",
          left=[quad(c, inp, inn, ((3, 6), (3, 6))),
                split_quad(c, loadp, loadn, ((3, 4), (3, 4))) + split_quad(c, loadn, loadp, ((4, 4), (4, 4))),
                [seg("xota/xstartp"), seg("xcmfb/xdiodeout")],
                [res("xota/xravgp"), res("xota/xravgn"), res("xota/xrx1p"), res("xota/xrx1n")]],
          right=[quad(c, inp, inn, ((4, 6), (4, 6))),
                 split_quad(c, sense, ref, ((3, 4), (3, 4))) + split_quad(c, ref, sense, ((4, 4), (4, 4))),
                 [seg("xota/xdiodecas")],
                 [seg("xota/xstartn"), seg("xcmfb/xdioderef")]])
    c.row("centre",
          left=[quad(c, inn, inp, ((5, 6), (5, 6))), [seg("xota/xtailcas", (1, 2))],
                [seg("xota/xdiode"), seg("xota/xcasref"), seg("xota/xcasdiode")],
                [c.dummy_resistor("xtiafb/xrfp1"), res("xtiafb/xrfp1"), res("xtiafb/xrfn1"), res("xtiafb/xrfn2"),
                 res("xtiafb/xrfp2"), c.dummy_resistor("xtiafb/xrfp2")]],
          right=[quad(c, inn, inp, ((6, 6), (6, 6))), [seg("xota/xtailcas", (2, 2))],
                 [seg("xota/xcasn"), seg("xota/xcassink")],
                 [res("xcmfb/xrsp1"), res("xcmfb/xrsn1"), res("xcmfb/xrsp2"), res("xcmfb/xrsn2")],
                 [res("xota/xrzp"), res("xota/xrzn"), res("xcmfb/xrdeg")]])

    # input shunts over the centre, vss plate down
    c.overlay("xtiafb/xcsp", "left", dac)
    c.overlay("xtiafb/xcsn", "right", dac)

    # flanks: feedback, compensation and sense capacitors
    c.row("left", left=[[cap("xtiafb/xcfp")]])
    c.row("left", left=[[cap("xota/xccp")]])
    c.row("left", left=[[cap("xcmfb/xcsp")]])
    c.row("right", right=[[cap("xtiafb/xcfn")]])
    c.row("right", right=[[cap("xota/xccn")]])
    c.row("right", right=[[cap("xcmfb/xcsn")]])
    c.row("right", right=[[cap("xcmfb/xcdeg")]])


def main():
    parser = argparse.ArgumentParser()
    parser.add_argument("--out", default=os.path.join(ROOT, "build", "gds", "eupra_core.gds"))
    parser.add_argument("--extracted", default=os.path.join(ROOT, "build", "extracted", "eupra_core.spice"))
    parser.add_argument("--couplings", action="store_true", help="print the lo coupling of the extraction only")
    args = parser.parse_args()
    if args.couplings:
        print_couplings(args.extracted)
        return
    subckts = read_subckts(os.path.join(ROOT, "cells", "eupra_core.spice"), {})
    ports = subckts["eupra_core"]["ports"]
    core = Core("eupra_core", flatten(subckts, "eupra_core", {p: p for p in ports}, "", {}), ports)
    floorplan(core)
    core.check()
    core.place(BUS, TOP_PORTS, FIRST_TRACKS)
    x0, y0, x1, y1 = core.d.bbox()
    print(f"eupra_core: {x1 - x0:.1f} by {y1 - y0:.1f} um, {(x1 - x0) * (y1 - y0) / 1e6:.4f} mm2")
    print("| matched set | kind | centroid offset or mirror error (um) | distance between halves or sides (um) |")
    for name, kind, offset, distance in matched_sets(core.parts):
        print(f"| {name} | {kind} | {offset:.2f} | {distance:.1f} |")
    print_couplings(args.extracted)
    core.d.write(args.out)


if __name__ == "__main__":
    main()
