import os
import sys

sys.path.insert(0, os.path.dirname(os.path.abspath(__file__)))

from core import ROOT, Drawing, flatten, mim, read_subckts, resistor  # noqa: E402

# sheet resistances in ohm/sq, from the kit
POLY = 48.2
LI = 12.8
MET1 = 0.125
MET2 = 0.125
MET3 = 0.047

RING = 0.41
STRIP = 0.6
JOIN = (0.15, 0.75)


# cuts and via stacks

CUTS = {"mcon": (0.17, 0.19, 0.06), "via1": (0.15, 0.17, 0.085), "via2": (0.2, 0.2, 0.085),
        "via3": (0.2, 0.2, 0.09)}
STACK = ["li", "mcon", "met1", "via1", "met2", "via2", "met3", "via3", "met4"]


def cuts(d, layer, x0, y0, x1, y1):
    """An array of cuts centred in the box, on the 5 nm grid."""
    size, space, _ = CUTS[layer]
    d.cuts(layer, x0, y0, x1, y1, size, space)


def stack(d, x0, y0, x1, y1, bottom, top):
    """Metal pads on every layer from bottom to top over the box, with cuts between them."""
    for layer in STACK[STACK.index(bottom):STACK.index(top) + 1]:
        if layer in CUTS:
            margin = CUTS[layer][2]
            cuts(d, layer, x0 + margin, y0 + margin, x1 - margin, y1 - margin)
        else:
            d.box(layer, x0, y0, x1, y1)


def column_cuts(d, layer, x, y0, y1):
    """One column of cuts centred on x between y0 and y1."""
    size, space, _ = CUTS[layer]
    n = max(1, int((y1 - y0 + space + 1e-6) // (size + space)))
    start = round((y0 + y1 - n * size - (n - 1) * space) / 2 * 200) / 200
    for i in range(n):
        y = start + i * (size + space)
        d.box(layer, x - size / 2, y, x + size / 2, y + size)


# devices

class Fingers:
    """MOS fingers on one horizontal diffusion, drawn from u0 along sign * u.

    Every gate is contacted at both ends: a poly bar below and above the diffusion, each under
    its own met1 strip. Sources rise to a met2 strap over the lower half of the diffusion and
    drains to one over the upper half.
    """

    def __init__(self, d, device, sign, u0, y0, staggered=False):
        self.d, self.sign, self.u0, self.y0, self.staggered = d, sign, u0, y0, staggered
        self.kind = "n" if "nfet" in device["model"] else "p"
        self.lvt = "lvt" in device["model"]
        self.nf = int(device.get("nf", 1))
        self.wf = device["w"] / self.nf
        self.l = device["l"]
        self.u1 = u0 + 0.58 + self.nf * self.l + (self.nf - 1) * 0.28
        wf = self.wf
        self.low = (y0 + 0.3, y0 + wf / 2 - 0.15)
        self.high = (y0 + wf / 2 + 0.15, y0 + wf - 0.3)
        self.bottom = (y0 - 0.18 - STRIP, y0 - 0.18)
        self.top = (y0 + wf + 0.18, y0 + wf + 0.18 + STRIP)
        self.draw()

    def box(self, layer, u0, y0, u1, y1):
        self.d.box(layer, self.sign * u0, y0, self.sign * u1, y1)

    def draw(self):
        u0, u1, y0, wf, l = self.u0, self.u1, self.y0, self.wf, self.l
        self.box("diff", u0, y0, u1, y0 + wf)
        self.box("nsdm" if self.kind == "n" else "psdm", u0 - 0.125, y0 - 0.125, u1 + 0.125, y0 + wf + 0.125)
        if self.lvt:
            self.box("lvtn", u0 - 0.18, y0 - 0.18, u1 + 0.18, y0 + wf + 0.18)

        # gates and their bars
        for i in range(self.nf):
            gu = u0 + 0.29 + i * (l + 0.28)
            self.box("poly", gu, y0 - 0.49, gu + l, y0 + wf + 0.49)
        n = int((u1 - u0 - 0.1 + 0.17 + 1e-6) // 0.34)
        start = u0 + (u1 - u0 - (n * 0.34 - 0.17)) / 2
        li_end = start + n * 0.34 - 0.17 + 0.08
        m = int((li_end - start + 0.08 + 0.19 + 1e-6) // 0.36)
        mcon_start = (start - 0.08 + li_end - (m * 0.36 - 0.19)) / 2
        for centre, (s0, s1) in ((y0 - 0.325, self.bottom), (y0 + wf + 0.325, self.top)):
            self.box("poly", u0, centre - 0.165, u1, centre + 0.165)
            self.box("npc", u0 - 0.05, centre - 0.185, u1 + 0.05, centre + 0.185)
            self.box("li", start - 0.08, centre - 0.085, li_end, centre + 0.085)
            for i in range(n):
                self.box("licon", start + i * 0.34, centre - 0.085, start + i * 0.34 + 0.17, centre + 0.085)
            for i in range(m):
                self.box("mcon", mcon_start + i * 0.36, centre - 0.085, mcon_start + i * 0.36 + 0.17,
                         centre + 0.085)
            self.box("met1", u0 - JOIN[1], s0, u1 + JOIN[1], s1)

        # sources and drains up to their straps
        count = int((wf - 0.12 + 0.17 + 1e-6) // 0.34)
        ys = y0 + (wf - (count * 0.34 - 0.17)) / 2
        ye = ys + count * 0.34 - 0.17
        m = int((ye - ys + 0.19 + 1e-6) // 0.36)
        ms = (ys + ye - (m * 0.36 - 0.19)) / 2
        top = ms + m * 0.36 - 0.19
        for j in range(self.nf + 1):
            cu = u0 + 0.15 if j == 0 else u0 + 0.29 + j * l + (j - 1) * 0.28 + 0.14
            for i in range(count):
                self.box("licon", cu - 0.085, ys + i * 0.34, cu + 0.085, ys + i * 0.34 + 0.17)
            self.box("li", cu - 0.085, ys - 0.08, cu + 0.085, ye + 0.08)
            s0, s1 = self.low if j % 2 == 0 else self.high

            # A staggered column keeps its met1 over its own strap only, so that source and drain
            # metal never run side by side. Their coupling turns an rf cascode's output
            # conductance negative at 2.45 GHz.
            m0, m1 = ms - 0.06, top + 0.06
            if self.staggered:
                m0, m1 = max(s0 - 0.06, m0), min(s1 + 0.06, m1)
            for i in range(m):
                if m0 + 0.06 - 1e-6 <= ms + i * 0.36 and ms + i * 0.36 + 0.17 <= m1 - 0.06 + 1e-6:
                    self.box("mcon", cu - 0.085, ms + i * 0.36, cu + 0.085, ms + i * 0.36 + 0.17)
            self.box("met1", cu - 0.13, m0, cu + 0.13, m1)
            column_cuts(self.d, "via1", self.sign * cu, max(s0, ms) + 0.1, min(s1, top) - 0.1)
        for s0, s1 in (self.low, self.high):
            self.box("met2", u0 - 0.1, s0, u1 + 0.1, s1)

    def join(self, inner=True, outer=True):
        """met1 from the lower gate strip to the upper at either end."""
        for end, direction in ((self.u0, -1), (self.u1, 1)):
            if (inner if direction < 0 else outer):
                a, b = end + direction * JOIN[0], end + direction * JOIN[1]
                self.box("met1", a, self.bottom[0], b, self.top[1])

    def gate_resistance(self):
        """Finger poly contacted at both ends, R_sq W / (12 L nf)."""
        return POLY * self.wf / (12 * self.l * self.nf)


def tap_ring(d, kind, x0, y0, x1, y1):
    """Tap ring around the box, joined on li1; returns the centre lines of its four sides."""
    implant = "psdm" if kind == "n" else "nsdm"
    xa, xb, ya, yb = x0 - RING, x1 + RING, y0 - RING, y1 + RING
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
    for xc in (xa + c, xb - c):
        d.box("li", xc - 0.085, ya + 0.12, xc + 0.085, yb - 0.12)
        n = int((y1 - y0 - 0.4 + 0.34) // 0.51)
        start = (y0 + y1 - n * 0.51 + 0.34) / 2
        for i in range(n):
            d.box("licon", xc - 0.085, start + i * 0.51, xc + 0.085, start + i * 0.51 + 0.17)
    return xa + c, ya + c, xb - c, yb - c


def ring_contact(d, x0, y0, x1, y1):
    """mcon from a ring's li1 up to met1 over the box, which lies along one side of the ring."""
    d.box("met1", x0, y0, x1, y1)
    if x1 - x0 > y1 - y0:
        yc = (y0 + y1) / 2
        cuts(d, "mcon", x0 + 0.06, yc - 0.085, x1 - 0.06, yc + 0.085)
    else:
        xc = (x0 + x1) / 2
        cuts(d, "mcon", xc - 0.085, y0 + 0.06, xc + 0.085, y1 - 0.06)


class Placed:
    """A device item from the core's forms, turned and flipped, then moved by (dx, dy)."""

    def __init__(self, d, item, dx, dy, turn=False, flip_x=False, flip_y=False):
        self.dx, self.dy, self.turn, self.flip_x, self.flip_y = dx, dy, turn, flip_x, flip_y
        for layer, x0, y0, x1, y1 in item.shapes:
            d.box(layer, *self.at(x0, y0), *self.at(x1, y1))
        if hasattr(item, "implant"):
            x0, y0, x1, y1 = item.implant
            for layer in ("rpm", "psdm", "npc"):
                d.box(layer, *self.at(x0, y0), *self.at(x1, y1))

    def at(self, x, y):
        if self.turn:
            x, y = -y, x
        if self.flip_x:
            x = -x
        if self.flip_y:
            y = -y
        return x + self.dx, y + self.dy


# floorplan

def width(device):
    nf = int(device.get("nf", 1))
    return 0.58 + nf * device["l"] + (nf - 1) * 0.28


def mim_pad(w, l):
    """Centre of a cap_mim_m3_1's top-plate pad in the form's own coordinates."""
    return 0.3 + w - 1.2, l + 2.6


def main():
    subckts = read_subckts(os.path.join(ROOT, "cells", "eupra_vi.spice"), {})
    ports = subckts["eupra_vi"]["ports"]
    devices = flatten(subckts, "eupra_vi", {p: p for p in ports}, "", {})
    drawn = set()

    def device(name):
        drawn.add(name)
        return devices[name]

    d = Drawing("eupra_vi")
    line = 0.3

    # match shunt across the axis, its gp head to the left
    shunt = device("xr1")
    head = shunt["l"] / 2 + 1.08
    r1 = Placed(d, resistor(shunt["w"], shunt["l"], "gp", "gn"), shunt["l"] / 2, 0.9, turn=True)
    r1_y = r1.at(0.5 + shunt["w"] / 2, 0)[1]
    for sign in (-1, 1):
        stack(d, sign * head - line, r1_y - line, sign * head + line, r1_y + line, "met1", "met3")

    # gate tuning mim above it, its met3 plate on gn and its pad toward gp
    tune = device("xc1")
    c1 = Placed(d, mim(tune["w"], tune["l"], "gp", "gn"), 0.3 + tune["w"] / 2, 5.0, flip_x=True)
    pad_x, pad_y = c1.at(*mim_pad(tune["w"], tune["l"]))
    d.box("met3", -head - line, pad_y - 0.8, pad_x + 0.8, pad_y + 0.8)
    d.box("met3", -tune["w"] / 2 - 0.2, 5.0, head + line, 5.0 + tune["l"])

    # device band: pair below cascode on each side, replica stack on the axis
    u_pair = head + (JOIN[0] + JOIN[1]) / 2
    y_pair = 16.1
    y_cascode = y_pair + devices["xm1"]["w"] / devices["xm1"]["nf"] + 1.9
    replica = Fingers(d, device("xm5"), 1, -width(devices["xm5"]) / 2, y_pair)
    stack_cascode = Fingers(d, device("xm8"), 1, -width(devices["xm8"]) / 2, y_cascode, staggered=True)
    replica.join()
    stack_cascode.join()
    sides = {}
    for sign, (pair, cascode, gate, drain) in ((-1, ("xm1", "xm3", "gp", "dp")), (1, ("xm2", "xm4", "gn", "dn"))):
        sides[sign] = (Fingers(d, device(pair), sign, u_pair, y_pair),
                       Fingers(d, device(cascode), sign, u_pair, y_cascode, staggered=True), gate, drain)
    any_pair, any_cascode = sides[1][0], sides[1][1]

    ring_x = any_pair.u1 + 0.9
    ring_low = y_pair - 1.1
    ring_high = y_cascode + any_cascode.wf + 1.1
    _, ring_bottom, ring_side, _ = tap_ring(d, "n", -ring_x, ring_low, ring_x, ring_high)
    vss_line = ring_side + 1.0
    dp_line = vss_line + 1.5

    # cascode gates joined across the axis through the replica cascode's strips, which its drain
    # strap reaches over the upper strip
    for s0, s1 in (any_cascode.bottom, any_cascode.top):
        d.box("met1", -any_cascode.u1 - JOIN[1], s0, any_cascode.u1 + JOIN[1], s1)
    casc_x = 1.2
    d.box("met2", stack_cascode.u0 - 0.1, stack_cascode.high[0], casc_x + line, stack_cascode.top[1])
    cuts(d, "via1", stack_cascode.u0 + 0.085, stack_cascode.top[0] + 0.085, stack_cascode.u1 - 0.085,
         stack_cascode.top[1] - 0.085)

    # replica drain up to the replica cascode's source
    d.box("met2", -1.6, replica.high[0], 1.6, stack_cascode.low[1])

    for sign, (pair, cascode, gate, drain) in sides.items():
        pair.join()
        cascode.join()

        # pair gates fed at the inner end from the gate line, which starts at the bottom edge
        x = sign * head
        d.box("met3", x - line, 0, x + line, pair.bottom[1])
        stack(d, x - line, pair.bottom[0], x + line, pair.bottom[1], "met1", "met3")
        d.label("met3", gate, x, 0.3)

        # lower gate strip doubled on met2
        d.box("met2", x - line, pair.bottom[0], sign * (pair.u1 + 0.1), pair.bottom[1])
        cuts(d, "via1", min(x, sign * pair.u1) + 0.4, pair.bottom[0] + 0.085,
             max(x, sign * pair.u1) - 0.4, pair.bottom[1] - 0.085)

        # pair drain up to the cascode source
        d.box("met2", sign * (pair.u0 - 0.1), pair.high[0], sign * (cascode.u1 + 0.1), cascode.low[1])

        # sources on a met2 strap from the axis to the ring, doubled on met3 clear of the gct line
        outer = sign * (vss_line + line)
        d.box("met2", 0, pair.low[0], outer, pair.low[1])
        d.box("met3", sign * 0.6, pair.low[0], outer, pair.low[1])
        cuts(d, "via2", min(sign * 0.6, outer) + 0.085, pair.low[0] + 0.085, max(sign * 0.6, outer) - 0.085,
             pair.low[1] - 0.085)
        ring_contact(d, sign * ring_side - 0.13, pair.low[0], sign * ring_side + 0.13, pair.low[1])
        column_cuts(d, "via1", sign * ring_side, pair.low[0] + 0.1, pair.low[1] - 0.1)
        d.label("met3", "vss", sign * vss_line, 0.3)

        # cascode drain out past the ring to the drain line
        d.box("met2", sign * (cascode.u1 + 0.1), cascode.high[0], sign * (dp_line + line), cascode.high[1])
        stack(d, sign * dp_line - line, cascode.high[0], sign * dp_line + line, cascode.high[1], "met2", "met3")

    # gct from its pin up the axis on met2, under the tuning mim, to the replica's gate
    stack(d, -line, 0, line, 1.0, "met2", "met3")
    d.label("met3", "gct", 0, 0.3)
    d.box("met2", -line, 0, line, replica.bottom[1])
    column_cuts(d, "via1", 0.0, replica.bottom[0] + 0.1, replica.bottom[1] - 0.1)
    gct_up = ring_bottom - 0.6
    stack(d, -line, gct_up, line, gct_up + 0.6, "met2", "met3")

    # feed: the cascode gate's source in one row, the bias diode and the gct source above it
    feed = device("xm7")
    y_feed = ring_high + RING + 3.0
    row_a = Fingers(d, feed, 1, -width(feed) / 2, y_feed)
    y_row_b = y_feed + row_a.wf + 1.9
    diode = Fingers(d, device("xm6"), 1, -1.48 - width(devices["xm6"]), y_row_b)
    gct_source = Fingers(d, device("xm9"), 1, -0.48, y_row_b)
    row_a.join()
    diode.join(outer=False)
    gct_source.join(inner=False)
    well_left, _, well_right, well_top = tap_ring(d, "p", row_a.u0 - 0.9, y_feed - 1.1, row_a.u1 + 0.9,
                                                  y_row_b + row_a.wf + 1.1)

    # feed gates on one met1 block between the rows, the diode's drain strap down onto it
    d.box("met1", row_a.u0 - JOIN[1], row_a.top[0], row_a.u1 + JOIN[1], diode.bottom[1])
    d.box("met2", diode.u0 - 0.1, diode.high[0], diode.u1 + 0.1, diode.top[1])
    cuts(d, "via1", diode.u0 + 0.085, diode.top[0] + 0.085, diode.u1 - 0.085, diode.top[1] - 0.085)

    # feed sources to the well ring and the vdd line, feed gates to the ib_vi line
    vdd_x = well_left - 1.5
    ib_x = well_right + 1.5
    for fingers, end in ((row_a, row_a.u1), (diode, gct_source.u1)):
        d.box("met2", vdd_x - line, fingers.low[0], end + 0.1, fingers.low[1])
        ring_contact(d, well_left - 0.13, fingers.low[0], well_left + 0.13, fingers.low[1])
        column_cuts(d, "via1", well_left, fingers.low[0] + 0.1, fingers.low[1] - 0.1)
    d.box("met1", row_a.u1, row_a.top[0], ib_x + line, diode.bottom[1])
    stack(d, ib_x - line, row_a.top[0], ib_x + line, diode.bottom[1], "met1", "met2")

    # cascode gate line up from the replica cascode through the feed's drain
    stack(d, casc_x - line, stack_cascode.high[0], casc_x + line, stack_cascode.high[1], "met2", "met3")
    stack(d, casc_x - line, row_a.high[0], casc_x + line, row_a.high[1], "met2", "met3")

    # gct line up the axis through the gct source's drain, replica drain line beside it
    stack(d, -line, gct_source.high[0], line, gct_source.high[1], "met2", "met3")
    drain_x = -1.2
    drain_low = replica.high[0] + 0.4
    stack(d, drain_x - line, drain_low, drain_x + line, drain_low + 0.6, "met2", "met3")

    # shift resistor across the axis above the well, replica drain at its left head
    shift = device("xr2")
    r2 = Placed(d, resistor(shift["w"], shift["l"], "replica_drain", "gct"), shift["l"] / 2,
                well_top + RING / 2 + 2.0, turn=True)
    r2_y = r2.at(0.5 + shift["w"] / 2, 0)[1]
    r2_head = shift["l"] / 2 + 1.08
    for x, line_x in ((-r2_head, drain_x), (r2_head, 0.0)):
        stack(d, x - line, r2_y - line, x + line, r2_y + line, "met1", "met2")
        d.box("met2", min(x, line_x) - line, r2_y - line, max(x, line_x) + line, r2_y + line)
        stack(d, line_x - line, r2_y - line, line_x + line, r2_y + line, "met2", "met3")
    d.box("met3", drain_x - line, drain_low, drain_x + line, r2_y + line)

    # decoupling mims side by side, flipped so that their pads face the lines below
    centre_tap = device("xc3")
    cascode_cap = device("xc4")
    left_plate = -((centre_tap["w"] + 0.4) + 1.2 + (cascode_cap["w"] + 0.4)) / 2
    right_plate = left_plate + centre_tap["w"] + 0.4 + 1.2
    pad_low = r2_y + 3.0
    c3 = Placed(d, mim(centre_tap["w"], centre_tap["l"], "gct", "vss"), left_plate - 0.1,
                pad_low + centre_tap["l"] + 3.4, flip_y=True)
    c4 = Placed(d, mim(cascode_cap["w"], cascode_cap["l"], "casc", "vss"), right_plate + cascode_cap["w"] + 0.5,
                pad_low + cascode_cap["l"] + 3.4, flip_x=True, flip_y=True)
    c3_x = c3.at(*mim_pad(centre_tap["w"], centre_tap["l"]))[0]
    c4_x = c4.at(*mim_pad(cascode_cap["w"], cascode_cap["l"]))[0]

    # gct turns into its pad at the pad's height, casc below it
    d.box("met3", -line, gct_up, line, pad_low + 1.1)
    d.box("met3", -line, pad_low + 0.5, c3_x, pad_low + 1.1)
    casc_turn = pad_low - 1.5
    d.box("met3", casc_x - line, stack_cascode.high[0], casc_x + line, casc_turn + 0.6)
    d.box("met3", casc_x - line, casc_turn, c4_x + line, casc_turn + 0.6)
    d.box("met3", c4_x - line, casc_turn, c4_x + line, pad_low + 0.8)

    # vss lines from the bottom edge to the mims' met3 plates
    plates = (pad_low + 4.0, pad_low + 8.0)
    for sign, edge in ((-1, left_plate), (1, right_plate + cascode_cap["w"] + 0.4)):
        d.box("met3", sign * vss_line - line, 0, sign * vss_line + line, plates[1])
        d.box("met3", sign * vss_line, plates[0], edge, plates[1])

    # load tuning mim between the drain lines, its pad toward dp
    load_tune = device("xc2")
    y_load = pad_low + 3.4 + centre_tap["l"] + 2.0
    c2 = Placed(d, mim(load_tune["w"], load_tune["l"], "dp", "dn"), 0.3 + load_tune["w"] / 2, y_load + 0.2,
                flip_x=True)
    pad_x, pad_y = c2.at(*mim_pad(load_tune["w"], load_tune["l"]))
    d.box("met3", -dp_line, pad_y - 0.5, pad_x, pad_y + 0.5)
    d.box("met3", 0, y_load + load_tune["l"] / 2 - 0.5, dp_line, y_load + load_tune["l"] / 2 + 0.5)
    top = pad_y + 2.6
    for sign, (_, cascode, _, drain) in sides.items():
        d.box("met3", sign * dp_line - line, cascode.high[0], sign * dp_line + line, top)
        d.label("met3", drain, sign * dp_line, top - 0.3)

    # supply and bias pins at the top edge
    for x, net, low in ((vdd_x, "vdd", row_a.low[0]), (ib_x, "ib_vi", row_a.top[0])):
        d.box("met2", x - line, low, x + line, top)
        stack(d, x - line, top - 1.0, x + line, top, "met2", "met3")
        d.label("met3", net, x, top - 0.3)

    missing = sorted(set(devices) - drawn)
    if missing:
        raise SystemExit("not drawn: " + ", ".join(missing))

    gds = os.path.join(ROOT, "build", "gds", "eupra_vi.gds")
    d.write(gds)
    box = d.cell.dbbox()
    print(f"{gds}: {box.width():.1f} x {box.height():.1f} um, {box.width() * box.height() / 1e6:.4f} mm2")
    report(any_pair, any_cascode, u_pair)


def parallel(*sheets):
    return 1 / sum(1 / sheet for sheet in sheets)


def report(pair, cascode, u_pair):
    """Gate and source-return resistance a side, estimated from the drawing; nothing simulates them."""
    length = pair.u1 - pair.u0 + 2 * JOIN[1]
    strap = pair.low[1] - pair.low[0]

    # both gate strips fed at the inner end, the lower one doubled on met2, distributed along the pair
    strips = 1 / (STRIP / parallel(MET1, MET2) + STRIP / MET1) * length / 3
    line = MET3 * pair.bottom[1] / (2 * 0.3)

    # sources collected along a met2 strap doubled on met3, then carried to the axis
    along = parallel(MET2, MET3) * (pair.u1 - pair.u0) / strap / 3
    across = parallel(MET2, MET3) * u_pair / strap

    # the cascode's staggered columns carry the far half of their current on li1 alone
    column = LI / 0.17 * cascode.wf / 24
    sources = (cascode.nf + 2) // 2
    rows = [
        ("pair fingers, poly contacted at both ends, R_sq W / (12 L nf), 48.2 ohm/sq", pair.gate_resistance()),
        ("pair gate strips, met1 0.125 and met2 0.125 ohm/sq, fed at one end", strips),
        ("gate line from the pin, met3 0.047 ohm/sq", line),
        ("cascode fingers, poly 48.2 ohm/sq", cascode.gate_resistance()),
        ("cascode source columns, li1 12.8 ohm/sq over their unstrapped half", column / sources),
        ("cascode drain columns, li1 12.8 ohm/sq over their unstrapped half", column / (cascode.nf + 1 - sources)),
        ("source strap along the pair, met2 and met3 in parallel", along),
        ("source strap from the pair to the axis, met2 and met3", across),
    ]
    print("estimates a side (not simulated: no gate resistance in the model, capacitance-only extraction)")
    for text, ohm in rows:
        print(f"  {text:<78} {ohm:6.2f} ohm")
    print(f"  {'gate resistance of the pair, fingers and strips':<78} {rows[0][1] + rows[1][1]:6.2f} ohm")
    print(f"  {'source return to the axis':<78} {along + across:6.2f} ohm")


if __name__ == "__main__":
    main()
