import os

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))

# matched sets: common-centroid sets print the offset of their two sides' centroids and the
# distance between the halves of each side; mirrored pairs print how far one side is from the
# other's mirror image
CENTROID_SETS = [
    ("ota input pair", ["xota/xinp"], ["xota/xinn"]),
    ("ota loads", ["xota/xloadp"], ["xota/xloadn"]),
    ("cmfb pair", ["xcmfb/xsense"], ["xcmfb/xref"]),
    ("feedback resistors", ["xtiafb/xrfp1", "xtiafb/xrfp2"], ["xtiafb/xrfn1", "xtiafb/xrfn2"]),
    ("dac bit 4 and reference", ["xdac/xunit4_"], [f"xdac/xref{k}" for k in range(4)]),
    ("dac bit 3 and reference", ["xdac/xunit3_"], [f"xdac/xref{k}" for k in range(4)]),
    ("dac bit 2 and reference", ["xdac/xunit2_"], [f"xdac/xref{k}" for k in range(4)]),
    ("dac bit 1 and reference", ["xdac/xunit1_"], [f"xdac/xref{k}" for k in range(4)]),
    ("dac bit 0 and reference", ["xdac/xunit0_"], [f"xdac/xref{k}" for k in range(4)]),
]
MIRROR_SETS = [
    ("switches on lop", ["xmixer/xm1"], ["xmixer/xm2"]),
    ("switches on lon", ["xmixer/xm3"], ["xmixer/xm4"]),
    ("coupling capacitors", ["xmixer/xc1"], ["xmixer/xc2"]),
    ("feedback capacitors", ["xtiafb/xcfp"], ["xtiafb/xcfn"]),
    ("input shunts", ["xtiafb/xcsp"], ["xtiafb/xcsn"]),
    ("compensation capacitors", ["xota/xccp"], ["xota/xccn"]),
    ("ota tail halves and second stage", ["xota/xdrvp", "xota/xsrcp"], ["xota/xdrvn", "xota/xsrcn"]),
]
LO_NETS = ("lop", "lon")
BASEBAND_NETS = ("bbp", "bbn")
MIXER_NETS = ("mix_p", "mix_n")


def centroid(parts):
    area = sum((x1 - x0) * (y1 - y0) for _, x0, y0, x1, y1 in parts)
    x = sum((x1 - x0) * (y1 - y0) * (x0 + x1) / 2 for _, x0, y0, x1, y1 in parts) / area
    y = sum((x1 - x0) * (y1 - y0) * (y0 + y1) / 2 for _, x0, y0, x1, y1 in parts) / area
    return x, y


def matched_sets(parts, centroid_sets=CENTROID_SETS, mirror_sets=MIRROR_SETS):
    """Rows of the table of matched sets, from the gate, body or plate areas drawn."""
    def pick(prefixes):
        found = [p for p in parts if any(p[0] == n or n.endswith("_") and p[0].startswith(n) for n in prefixes)]
        if not found:
            raise SystemExit(f"no drawn part of {prefixes}")
        return found

    rows = []
    for name, a, b in centroid_sets:
        pa, pb = pick(a), pick(b)
        (xa, ya), (xb, yb) = centroid(pa), centroid(pb)
        axis = centroid(pa + pb)[0]
        halves = 0.0
        for side in (pa, pb):
            left = [p for p in side if (p[1] + p[3]) / 2 < axis]
            right = [p for p in side if (p[1] + p[3]) / 2 >= axis]
            if left and right:
                (x0, y0), (x1, y1) = centroid(left), centroid(right)
                halves = max(halves, ((x1 - x0) ** 2 + (y1 - y0) ** 2) ** 0.5)
        rows.append((name, "common centroid", ((xa - xb) ** 2 + (ya - yb) ** 2) ** 0.5, halves))
    for name, a, b in mirror_sets:
        (xa, ya), (xb, yb) = centroid(pick(a)), centroid(pick(b))
        rows.append((name, "mirrored", ((xa + xb) ** 2 + (ya - yb) ** 2) ** 0.5, abs(xa - xb)))
    return rows


def couplings(path):
    """The capacitances of the lo lines to the baseband and mixer nodes of an extracted netlist, in fF."""
    found = {(lo, other): 0.0 for lo in LO_NETS for other in BASEBAND_NETS + MIXER_NETS}
    seen = set()
    for number, line in enumerate(open(path), 1):
        words = line.split()
        if len(words) >= 4 and words[0][0] in "cC":
            try:
                value = float(words[3]) * 1e15
            except ValueError:
                raise SystemExit(f"{path}:{number}: no capacitance in '{line.strip()}'")
            seen.update(words[1:3])
            key = tuple(sorted(words[1:3]))
            for lo, other in found:
                if key == tuple(sorted((lo, other))):
                    found[(lo, other)] += value
    missing = [net for net in LO_NETS + BASEBAND_NETS + MIXER_NETS if net not in seen]
    if missing:
        raise SystemExit(f"{path}: no capacitor on {', '.join(missing)}")
    return found


def print_couplings(path):
    if not os.path.exists(path):
        print(f"lo to baseband coupling: no extraction at {os.path.relpath(path, ROOT)} yet")
        return
    found = couplings(path)
    print(f"lo to baseband coupling, from {os.path.relpath(path, ROOT)}:")
    print("| lo net | to bbp (fF) | to bbn (fF) | difference | to mix_p (fF) | to mix_n (fF) | difference |")
    for lo in LO_NETS:
        cells = []
        for p, n in (BASEBAND_NETS, MIXER_NETS):
            a, b = found[(lo, p)], found[(lo, n)]
            cells += [f"{a:.3f}", f"{b:.3f}", f"{abs(a - b) / max((a + b) / 2, 1e-9) * 100:.1f} %"]
        print(f"| {lo} | " + " | ".join(cells) + " |")
