import os
import re

import klayout.db as db

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))

LAYERS = {
    "nwell": (64, 20), "diff": (65, 20), "tap": (65, 44), "poly": (66, 20),
    "res": (66, 13), "licon": (66, 44), "li": (67, 20), "mcon": (67, 44),
    "met1": (68, 20), "via1": (68, 44), "met2": (69, 20), "via2": (69, 44),
    "met3": (70, 20), "met3_label": (70, 5), "via3": (70, 44), "met4": (71, 20),
    "nsdm": (93, 44), "psdm": (94, 20), "lvtn": (125, 44), "npc": (95, 20),
    "rpm": (86, 20), "capm": (89, 44),
}

POWER = ("vdd", "vss")
STUB = 0.26
ITEM_GAP = 0.6
RING = 0.41
RING_GAP = 0.7
ISLAND_GAP = 2.4
BUS_MARGIN = 3.0


def snap(x):
    return round(x * 200) * 5


def track_width(net):
    return 0.8 if net in POWER else 0.32


def spine_width(net):
    return 1.2 if net in POWER else 0.4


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
        sx = (x0 + x1 - nx * size - (nx - 1) * space) / 2
        sy = (y0 + y1 - ny * size - (ny - 1) * space) / 2
        for i in range(nx):
            for j in range(ny):
                self.box(layer, sx + i * (size + space), sy + j * (size + space),
                         sx + i * (size + space) + size, sy + j * (size + space) + size)

    def write(self, path):
        os.makedirs(os.path.dirname(path), exist_ok=True)
        self.layout.write(path)


class Stub:
    def __init__(self, net, x, y, layer, width):
        self.net, self.x, self.y, self.layer, self.width = net, x, y, layer, width


class Item:
    """A device drawn at the origin; its terminals are stubs that rise into the channel above."""

    def __init__(self, kind, width, top, well=None, wf=0.0):
        self.kind, self.width, self.top, self.well, self.wf = kind, width, top, well, wf
        self.shapes = []
        self.stubs = []

    def add(self, layer, x0, y0, x1, y1):
        self.shapes.append((layer, min(x0, x1), min(y0, y1), max(x0, x1), max(y0, y1)))

    def stub(self, net, x, y, layer="met1", width=STUB):
        self.stubs.append(Stub(net, x, y, layer, width))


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
    return ms


def mos(kind, lvt, wf, l, nf, gate, source, drain, well):
    """Fingers on one diffusion, columns alternating source and drain from the left.

    The gates join in a poly bar above the diffusion and leave on met1 at the left end.
    """
    x0 = 0.5
    dw = 0.58 + nf * l + (nf - 1) * 0.28
    item = Item(kind, x0 + dw + 0.5, wf + 0.51, well, wf)
    item.add("diff", x0, 0, x0 + dw, wf)
    item.add("nsdm" if kind == "n" else "psdm", x0 - 0.125, -0.125, x0 + dw + 0.125, wf + 0.125)
    if lvt:
        item.add("lvtn", x0 - 0.18, -0.18, x0 + dw + 0.18, wf + 0.18)

    # gates
    for i in range(nf):
        gx = x0 + 0.29 + i * (l + 0.28)
        item.add("poly", gx, -0.13, gx + l, wf + 0.49)
    item.add("poly", x0, wf + 0.16, x0 + dw, wf + 0.49)
    n = max(1, int((dw - 0.1 + 0.17 + 1e-6) // 0.34))
    xs = x0 + (dw - (n * 0.34 - 0.17)) / 2
    for i in range(n):
        item.add("licon", xs + i * 0.34, wf + 0.24, xs + i * 0.34 + 0.17, wf + 0.41)
    item.add("npc", x0 - 0.05, wf + 0.14, x0 + dw + 0.05, wf + 0.51)
    item.add("li", x0 - 0.45, wf + 0.24, xs + n * 0.34 - 0.17 + 0.08, wf + 0.41)
    item.add("li", x0 - 0.45, wf + 0.16, x0 - 0.19, wf + 0.49)
    item.add("mcon", x0 - 0.405, wf + 0.24, x0 - 0.235, wf + 0.41)
    item.stub(gate, x0 - 0.32, wf + 0.18)

    # sources and drains
    for j in range(nf + 1):
        cx = x0 + 0.15 if j == 0 else x0 + 0.29 + j * l + (j - 1) * 0.28 + 0.14
        bottom = licon_column(item, cx, 0, wf)
        item.stub(source if j % 2 == 0 else drain, cx, bottom - 0.06)
    return item


def resistor(w, l, first, second):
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
    return item


def mim(w, l, top, bottom):
    """cap_mim_m3_1; the met3 plate rises at the left, the met4 plate comes down to met3 at the right."""
    x0 = 0.3
    item = Item("c", x0 + w + 0.3, l + 3.4)
    item.add("capm", x0, 0, x0 + w, l)
    item.add("met3", x0 - 0.2, -0.2, x0 + w + 0.2, l + 0.2)
    item.add("met4", x0, 0, x0 + w, l)
    nx = int((w - 0.48) // 2.0) + 1
    ny = int((l - 0.48) // 2.0) + 1
    sx = x0 + (w - (nx - 1) * 2.0 - 0.2) / 2
    sy = (l - (ny - 1) * 2.0 - 0.2) / 2
    for i in range(nx):
        for j in range(ny):
            item.add("via3", sx + i * 2.0, sy + j * 2.0, sx + i * 2.0 + 0.2, sy + j * 2.0 + 0.2)

    # top plate down to a met3 pad 1.6 um clear of the bottom plate
    tab = x0 + w - 1.2
    item.add("met4", tab - 0.8, l - 1.0, tab + 0.8, l + 3.4)
    item.add("met3", tab - 0.8, l + 1.8, tab + 0.8, l + 3.4)
    for i in range(3):
        for j in range(3):
            item.add("via3", tab - 0.6 + i * 0.5, l + 2.0 + j * 0.5, tab - 0.4 + i * 0.5, l + 2.2 + j * 0.5)
    item.stub(bottom, x0 + 1.0, l, layer="met3", width=1.0)
    item.stub(top, tab, l + 1.8, layer="met3", width=1.0)
    return item


def ring(d, kind, x0, x1, y0, y1, net):
    """Tap ring around the box, joined on li1; its two sides rise on met1 to the well's track."""
    implant = "psdm" if kind == "n" else "nsdm"
    xa, xb = x0 - RING, x1 + RING
    ya, yb = y0 - RING, y1 + RING
    for bx0, by0, bx1, by1 in ((xa, ya, xb, y0), (xa, y1, xb, yb), (xa, ya, x0, yb), (x1, ya, xb, yb)):
        d.box("tap", bx0, by0, bx1, by1)
        d.box(implant, bx0 - 0.125, by0 - 0.125, bx1 + 0.125, by1 + 0.125)
    if kind == "p":
        d.box("nwell", xa - 0.18, ya - 0.18, xb + 0.18, yb + 0.18)
    c = RING / 2
    for yc in (ya + c, yb - c):
        d.box("li", xa + 0.12, yc - 0.085, xb - 0.12, yc + 0.085)
        n = int((x1 - x0 + 0.34) // 0.51)
        start = (x0 + x1 - n * 0.51 + 0.34) / 2
        for i in range(n):
            d.box("licon", start + i * 0.51, yc - 0.085, start + i * 0.51 + 0.17, yc + 0.085)
    stubs = []
    for xc in (xa + c, xb - c):
        d.box("li", xc - 0.085, ya + 0.12, xc + 0.085, yb - 0.12)
        n = int((y1 - y0 - 0.4 + 0.34) // 0.51)
        start = (y0 + y1 - n * 0.51 + 0.34) / 2
        for i in range(n):
            d.box("licon", xc - 0.085, start + i * 0.51, xc + 0.085, start + i * 0.51 + 0.17)
        d.box("mcon", xc - 0.085, ya + 0.12, xc + 0.085, ya + 0.29)
        stubs.append(Stub(net, xc, ya + 0.06, "met1", STUB))
    return stubs


# rows, channels and the bus

class Core:
    """Rows of islands on both sides of a vertical met3 bus on the core's axis.

    Every terminal rises into the channel above its row, where each net has one met2
    track; a net that reaches more than one channel, or a port, also has a spine in the bus.
    """

    def __init__(self, name, devices, ports):
        self.d = Drawing(name)
        self.axis = 0.0
        self.devices = devices
        self.ports = ports
        self.rows = []
        self.used = {}

    # items from the netlist

    def segment(self, name, share=(1, 1)):
        """The k-th of n nearly equal parts of a device's fingers, for share (k, n)."""
        dev = self.devices[name]
        k, n = share
        nf = int(dev.get("nf", 1))
        fingers = nf * k // n - nf * (k - 1) // n
        self.used[name] = self.used.get(name, 0) + fingers
        drain, gate, source, bulk = dev["nets"]
        model = dev["model"]
        return mos("n" if "nfet" in model else "p", "lvt" in model, dev["w"] / nf, dev["l"], fingers,
                   gate, source, drain, bulk)

    def dummy(self, name):
        dev = self.devices[name]
        bulk = dev["nets"][3]
        model = dev["model"]
        return mos("n" if "nfet" in model else "p", "lvt" in model, dev["w"] / int(dev.get("nf", 1)), dev["l"],
                   1, bulk, bulk, bulk, bulk)

    def resistor(self, name):
        dev = self.devices[name]
        self.used[name] = 1
        return resistor(dev["w"], dev["l"], *dev["nets"][:2])

    def dummy_resistor(self, name):
        dev = self.devices[name]
        return resistor(dev["w"], dev["l"], "vss", "vss")

    def mim(self, name):
        dev = self.devices[name]
        self.used[name] = 1
        return mim(dev["w"], dev["l"], *dev["nets"][:2])

    def row(self, left=(), right=()):
        """Islands of items; each half is listed from the axis outward."""
        self.rows.append((list(left), list(right)))

    def check(self):
        wrong = []
        for name, dev in self.devices.items():
            want = int(dev.get("nf", 1)) if "fet" in dev["model"] else 1
            if self.used.get(name, 0) != want:
                wrong.append(f"{name} ({self.used.get(name, 0)} of {want})")
        if wrong:
            raise SystemExit("placed wrongly: " + ", ".join(wrong))

    # assembly

    def place_half(self, islands, base, start, sign, stubs):
        """Draw one half of a row at distance u from the axis, x = axis + sign * u."""
        d = self.d

        def box(layer, u0, y0, u1, y1):
            d.box(layer, self.axis + sign * u0, y0, self.axis + sign * u1, y1)

        top = base
        u = start
        for island in islands:
            kind = island[0].kind
            transistors = kind in "np"
            if transistors:
                u += RING + RING_GAP
            # mim plates keep 1.34 um from the met3 of the channel below
            y_item = base + {"n": RING + 0.45, "p": RING + 0.45, "r": 2.66, "c": 2.0}[kind]
            first = u
            for item in island:
                for layer, x0, y0, x1, y1 in item.shapes:
                    box(layer, u + x0, y_item + y0, u + x1, y_item + y1)
                for s in item.stubs:
                    stubs.append(Stub(s.net, self.axis + sign * (u + s.x), y_item + s.y, s.layer, s.width))
                top = max(top, y_item + item.top)
                u += item.width + ITEM_GAP
            u -= ITEM_GAP

            if transistors:
                wf = max(item.wf for item in island)
                xa, xb = sorted((self.axis + sign * (first - RING_GAP), self.axis + sign * (u + RING_GAP)))
                stubs.extend(ring(d, kind, xa, xb, y_item - 0.45, y_item + wf + 0.8, island[0].well))
                top = max(top, y_item + wf + 0.8 + RING)
                u += RING_GAP + RING

            # one rpm, psdm and npc over the whole resistor island
            if kind == "r":
                ua = first + min(item.implant[0] for item in island)
                ub = u - island[-1].width + max(item.implant[2] for item in island[-1:])
                if ub - ua < 1.27:
                    ua, ub = (ua + ub) / 2 - 0.64, (ua + ub) / 2 + 0.64
                y0 = y_item + min(item.implant[1] for item in island)
                y1 = y_item + max(item.implant[3] for item in island)
                for layer in ("rpm", "psdm", "npc"):
                    box(layer, ua, y0, ub, y1)
            u += ISLAND_GAP
        return top

    def build(self, bus, top_ports, equal_tracks, first_tracks):
        scratch, self.d = self.d, Drawing("scratch")
        count = {}
        for left, right in self.rows:
            stubs = []
            self.place_half(left, 0, 0, -1, stubs)
            self.place_half(right, 0, 0, 1, stubs)
            for net in {s.net for s in stubs}:
                count[net] = count.get(net, 0) + 1
        self.d = d = scratch

        # spines
        needed = {n for n, c in count.items() if c > 1} | set(self.ports)
        middle = bus.index("*")
        order = [n for n in bus[:middle] + sorted(needed - set(bus)) + bus[middle + 1:] if n in needed or n == ""]
        widths = [spine_width(n) + 0.4 if n else 0.8 for n in order]
        half = sum(widths) / 2
        spine = {}
        x = -half
        for net, w in zip(order, widths):
            if net:
                spine[net] = x + w / 2
            x += w

        # rows and their channels
        tracks = {}
        base = 1.0
        for left, right in self.rows:
            stubs = []
            top = max(self.place_half(left, base, half + BUS_MARGIN, -1, stubs),
                      self.place_half(right, base, half + BUS_MARGIN, 1, stubs))
            nets = sorted({s.net for s in stubs},
                          key=lambda n: (first_tracks.index(n) if n in first_tracks else len(first_tracks),
                                         n in POWER, n))
            level = {}
            y = top + 0.6
            for net in nets:
                level[net] = y + track_width(net) / 2
                y += track_width(net) + 0.18 + (0.5 if net == first_tracks[-1] else 0)
            for s in stubs:
                ty, half_track = level[s.net], track_width(s.net) / 2
                if s.layer == "met1":
                    d.box("met1", s.x - s.width / 2, s.y, s.x + s.width / 2, ty + max(half_track, 0.16))
                    d.box("via1", s.x - 0.075, ty - 0.075, s.x + 0.075, ty + 0.075)
                else:
                    d.box("met3", s.x - s.width / 2, s.y, s.x + s.width / 2, ty + half_track + 0.04)
                    d.cuts("via2", s.x - s.width / 2 + 0.1, ty - half_track + 0.06,
                           s.x + s.width / 2 - 0.1, ty + half_track - 0.06)
            span = {}
            for net in nets:
                ends = [(s.x, s.width) for s in stubs if s.net == net]
                if net in spine:
                    ends.append((spine[net], spine_width(net)))
                span[net] = (min(x - w / 2 for x, w in ends) - 0.3, max(x + w / 2 for x, w in ends) + 0.3)
            for group in equal_tracks:
                if set(group) <= set(nets):
                    extent = (min(span[n][0] for n in group), max(span[n][1] for n in group))
                    span.update({n: extent for n in group})
            for net in nets:
                d.box("met2", span[net][0], level[net] - track_width(net) / 2,
                      span[net][1], level[net] + track_width(net) / 2)
                tracks.setdefault(net, []).append(level[net])
            base = top + max(y - top + 0.5, 2.6)

        # bus, ports out to an edge
        for net, x in spine.items():
            ys = tracks[net]
            w = spine_width(net)
            lo, hi = min(ys) - track_width(net) / 2 - 0.1, max(ys) + track_width(net) / 2 + 0.1
            if net in top_ports:
                hi = base
                d.label("met3", net, x, base - 0.2)
            elif net in self.ports:
                lo = 0.0
                d.label("met3", net, x, 0.2)
            d.box("met3", x - w / 2, lo, x + w / 2, hi)
            for y in ys:
                d.cuts("via2", x - w / 2 + 0.1, y - track_width(net) / 2 + 0.06,
                       x + w / 2 - 0.1, y + track_width(net) / 2 - 0.06)


# floorplan

# dac array of wide units, point-symmetric about its centre: the lower row is the upper row
# turned about the centre, with the lone unit of bit 2 opposite a dummy
DAC_WIDE = ["ERGDCGRE", "ERGXDGRE"]
DAC_GROUPS = {"C": "xdac/xunit2_", "D": "xdac/xunit3_", "E": "xdac/xunit4_", "R": "xdac/xref"}

# spines across the bus from left to right, unlisted nets at the star; a blank is a free slot
BUS = [
    "sp", "mix_p", "bbp", "", "first_p", "", "xota/zp", "cmfb_tail_sense", "if_p", "fb_p",
    "*",
    "lop", "lon", "vdd", "vss", "cmc_ota", "cmc_cmfb", "vcm", "ib_ota", "ib_dac",
    "trim4", "trim3", "trim2", "trim1", "trim0",
    "fb_n", "if_n", "cmfb_tail_ref", "xota/zn", "", "first_n", "", "bbn", "mix_n", "sn",
]
TOP_PORTS = {"if_p", "fb_p", "if_n", "fb_n", "cmc_ota", "cmc_cmfb", "vcm"}

# the lo tracks run the same length at the bottom of the mixer channel, a free track above them
EQUAL_TRACKS = [("lop", "lon")]
FIRST_TRACKS = ["lop", "lon"]


def dac_rows(c):
    taken = {}
    rows = []
    for pattern in DAC_WIDE:
        units = []
        for letter in pattern:
            k = taken.get(letter, 0)
            taken[letter] = k + 1
            if letter == "X":
                units.append(c.dummy("xdac/xunit4_0"))
            elif letter == "G":
                units.append(c.segment("xdac/xdiode", (k + 1, 4)))
            else:
                units.append(c.segment(DAC_GROUPS[letter] + str(k)))
        rows.append((units[3::-1] + [c.dummy("xdac/xunit4_0")], units[4:] + [c.dummy("xdac/xunit4_0")]))

    # narrow units of the two lowest bits, one unit of bit 1 on each side
    rows.append(([c.segment("xdac/xunit1_0"), c.segment("xdac/xunit0_0"), c.dummy("xdac/xunit0_0")],
                 [c.segment("xdac/xunit1_1"), c.dummy("xdac/xunit0_0"), c.dummy("xdac/xunit0_0")]))
    return rows


def quad(c, name, part):
    """Half of a device for one row of a cross-quad, a dummy finger at each end."""
    return [c.dummy(name), c.segment(name, (part, 2)), c.dummy(name)]


def floorplan(c):
    seg, res, cap = c.segment, c.resistor, c.mim

    # mixer quad
    c.row(left=[[seg("xmixer/xm1"), seg("xmixer/xm3")]], right=[[seg("xmixer/xm2"), seg("xmixer/xm4")]])

    # coupling and input shunt capacitors
    c.row(left=[[cap("xmixer/xc1")], [cap("xtiafb/xcsp")]], right=[[cap("xmixer/xc2")], [cap("xtiafb/xcsn")]])

    # dac array
    for left, right in dac_rows(c):
        c.row(left=[left], right=[right])

    # injection switches beside the ota inputs, pin buffers
    c.row(left=[[seg(f"xdac/x{kind}{bit}") for bit in range(5) for kind in ("inject", "dump")],
                [seg(f"xdac/x{kind}n{bit}") for bit in (0, 1, 2) for kind in ("inv", "buf")],
                [seg(f"xdac/x{kind}p{bit}") for bit in (0, 1, 2) for kind in ("inv", "buf")]],
          right=[[seg("xdac/xrefon")],
                 [seg(f"xdac/x{kind}n{bit}") for bit in (3, 4) for kind in ("inv", "buf")],
                 [seg(f"xdac/x{kind}p{bit}") for bit in (3, 4) for kind in ("inv", "buf")]])

    # ota input pair in a cross-quad, its tail and bias
    c.row(left=[quad(c, "xota/xinp", 1)], right=[quad(c, "xota/xinn", 1)])
    c.row(left=[quad(c, "xota/xinn", 2), [seg("xota/xtailcas", (1, 2))]],
          right=[quad(c, "xota/xinp", 2), [seg("xota/xtailcas", (2, 2))]])
    c.row(left=[[seg("xota/xtail", (1, 2))], [seg("xota/xdiode"), seg("xota/xcasref"), seg("xota/xcasdiode")]],
          right=[[seg("xota/xtail", (2, 2))], [seg("xota/xdiodecas")]])

    # first-stage loads in a cross-quad, output stage
    c.row(left=[quad(c, "xota/xloadp", 1), [seg("xota/xdrvp"), seg("xota/xstartp")]],
          right=[quad(c, "xota/xloadn", 1),
                 [seg("xota/xdrvn"), seg("xota/xstartn"), seg("xota/xcasn"), seg("xota/xcassink")]])
    c.row(left=[quad(c, "xota/xloadn", 2), [seg("xota/xsrcp")]],
          right=[quad(c, "xota/xloadp", 2), [seg("xota/xsrcn")]])

    # resistors, compensation and feedback capacitors
    c.row(left=[[res("xota/xravgp"), res("xota/xrx1p"), res("xcmfb/xrsp")], [res("xota/xrzp")],
                [cap("xota/xccp")], [cap("xcmfb/xcsp")]],
          right=[[res("xota/xravgn"), res("xota/xrx1n"), res("xcmfb/xrsn")], [res("xota/xrzn")],
                 [cap("xota/xccn")], [cap("xcmfb/xcsn")]])
    c.row(left=[[c.dummy_resistor("xtiafb/xrfp"), res("xtiafb/xrfp"), res("xtiafb/xrfn"),
                 c.dummy_resistor("xtiafb/xrfn")], [cap("xtiafb/xcfp")]],
          right=[[res("xcmfb/xrdeg")], [cap("xtiafb/xcfn")], [cap("xcmfb/xcdeg")]])

    # cmfb
    c.row(left=[[seg("xcmfb/xdiodeout")]], right=[[seg("xcmfb/xdioderef")]])
    c.row(left=[[seg("xcmfb/xtails")]], right=[[seg("xcmfb/xtailr")]])
    c.row(left=[quad(c, "xcmfb/xsense", 1)], right=[quad(c, "xcmfb/xref", 1)])
    c.row(left=[quad(c, "xcmfb/xref", 2)], right=[quad(c, "xcmfb/xsense", 2)])


def main():
    subckts = read_subckts(os.path.join(ROOT, "cells", "eupra_core.spice"), {})
    ports = subckts["eupra_core"]["ports"]
    core = Core("eupra_core", flatten(subckts, "eupra_core", {p: p for p in ports}, "", {}), ports)
    floorplan(core)
    core.check()
    core.build(BUS, TOP_PORTS, EQUAL_TRACKS, FIRST_TRACKS)
    core.d.write(os.path.join(ROOT, "build", "gds", "eupra_core.gds"))


if __name__ == "__main__":
    main()
