"""Noise figure estimate from .noise, with the ota noise gain that the switching mixer presents.

The rf deck gives the front end's noise factor and current gain at 2.45 GHz with the mixer held,
its noise at 3 f_lo and 5 f_lo, and z_bb from a transient with the lo running. The if deck gives
the held channel's output noise at 1 MHz with a noiseless z_bb across the ota inputs, so every
if-side source, the ota's among them, takes the noise gain of the switching mixer, and the
transresistance in that state. The core's devices are left out of the rf side, because the
switching mixer never converts their rf noise to the if. nf_db counts the rf side at f_lo alone,
and nf_folded_db adds the bands at 3 f_lo and 5 f_lo with the square-wave lo's 1/n^2 weights.
"""

import math
import re
import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent))
import spicerun  # noqa: E402

BOLTZMANN = 1.380649e-23
T0 = 290.0
R_SOURCE = 50.0
SENSE_OHM = 0.01
CHANNEL = "xdut"
CORE = "xcore"
SOURCE = ["xdrive", "rrf"]
HARMONICS = (1, 3, 5)


def path_of(device):
    """The instance path of a noise vector's device, as its x-named parts."""
    return [part for part in device.split(".")[1:] if part.startswith("x")]


def noise_figure(f_rf, g_rf, zt, s_if, s_core):
    """Single and double sideband noise figure of the channel at the if.

    f_rf: front-end noise factor at the mixer input; g_rf: loop current at the mixer over the
    available source voltage (S); zt: differential transresistance with z_bb across the ota
    inputs (ohm); s_if: the channel's if-side output noise at that noise gain (V2/Hz), of which
    s_core comes from the core.
    """
    for name, value in (("f_rf", f_rf), ("g_rf", g_rf), ("zt", zt)):
        if not (math.isfinite(value) and value > 0):
            raise spicerun.MeasurementError("%s = %r is not a positive figure" % (name, value))
    for name, value in (("s_if", s_if), ("s_core", s_core)):
        if not (math.isfinite(value) and value >= 0):
            raise spicerun.MeasurementError("%s = %r is not a noise density" % (name, value))
    s_source = source_density(g_rf, zt)
    s_total = f_rf * s_source + s_if
    f_dsb = s_total / s_source
    return {
        "nf_db": 10 * math.log10(2 * f_dsb),
        "nf_dsb_db": 10 * math.log10(f_dsb),
        "if_share": s_if / s_total,
        "core_share": s_core / s_total,
    }


def source_density(g_rf, zt):
    """The source's output noise at the if from both sidebands of f_lo (V2/Hz)."""
    g_conv = 2 / math.pi * g_rf
    return 2 * g_conv ** 2 * zt ** 2 * BOLTZMANN * T0 * R_SOURCE


def front_end(devices):
    """The rf side's noise density at the ota inputs, the core's devices left out, and the source
    resistor's part of it, from one .noise point's device totals."""
    source = [name for name in devices if name.split(".")[1:] == SOURCE]
    if len(source) != 1:
        raise spicerun.MeasurementError("no single contribution of the source resistor")
    front = sum(v * v for k, v in devices.items() if path_of(k)[:1] != [CORE])
    core = sum(v * v for k, v in devices.items() if path_of(k)[:1] == [CORE])
    return {"front": front, "source": devices[source[0]] ** 2, "core": core}


def band_file(n):
    return "noise_rf.raw" if n == 1 else "noise_rf%d.raw" % n


def read_bands(folder, harmonics=HARMONICS):
    """The front end's noise at each odd harmonic of f_lo, from the rf deck's rawfiles."""
    bands = {}
    for n in harmonics:
        name = band_file(n)
        try:
            bands[n] = front_end(spicerun.noise_devices(spicerun.read_raw(Path(folder) / name)))
        except spicerun.MeasurementError as error:
            raise spicerun.MeasurementError("%s: %s" % (name, error))
    return bands


def folded_noise_figure(bands, source, g_rf, zt, s_if, s_core):
    """noise_figure with the rf side's noise folded from the odd harmonics of a square-wave lo.

    bands: {n: the rf side's noise density at the ota inputs at n f_lo}, which must hold n = 1;
    source: the source resistor's part of it at f_lo. The mixer converts the n-th harmonic at 1/n
    of the fundamental's amplitude, so each band is weighted by 1/n^2.
    """
    if 1 not in bands:
        raise spicerun.MeasurementError("no rf-side noise at f_lo")
    if not (math.isfinite(source) and source > 0):
        raise spicerun.MeasurementError("source density %r is not positive" % source)
    weighted = {}
    for n in sorted(bands):
        density = bands[n]
        if not (isinstance(n, int) and n > 0 and n % 2 == 1):
            raise spicerun.MeasurementError("%r is not an odd harmonic" % n)
        if not (math.isfinite(density) and density >= 0):
            raise spicerun.MeasurementError("band %d: %r is not a noise density" % (n, density))
        weighted[n] = density / n ** 2 / source
    f_rf = sum(weighted.values())
    result = noise_figure(f_rf, g_rf, zt, s_if, s_core)
    s_source = source_density(g_rf, zt)
    s_total = f_rf * s_source + s_if
    result["band_share"] = {n: f * s_source / s_total for n, f in weighted.items()}
    return result


def source_dtemp(env):
    """The source resistor's offset from the corner's temperature that holds it at 290 K."""
    return T0 - 273.15 - env["SIGNOFF_TEMP"]


def if_side(path):
    """The held channel's if-side output noise density and the core's part of it (V2/Hz), from
    the if deck's rawfile."""
    devices = spicerun.noise_devices(spicerun.read_raw(path))
    paths = {name: path_of(name) for name in devices}
    s_if = sum(v * v for k, v in devices.items() if paths[k][:1] == [CHANNEL])
    s_core = sum(v * v for k, v in devices.items() if paths[k][:2] == [CHANNEL, CORE])
    return s_if, s_core


def set_param(deck, name, value):
    pattern = re.compile(r"^\.param %s = .*$" % name, re.MULTILINE)
    if not pattern.search(deck):
        raise spicerun.MeasurementError("deck has no .param %s" % name)
    return pattern.sub(".param %s = %.6g" % (name, value), deck)


def main():
    env = spicerun.signoff_env()
    root = Path.cwd()
    folder = Path(env["SIGNOFF_DIR"])
    dtemp = source_dtemp(env)
    if_deck = set_param((root / "benches/noise_if.sp").read_text(), "dtemp_source", dtemp)
    rf_deck = set_param((root / "benches/noise_rf.sp").read_text(), "dtemp_source", dtemp)

    # the held operating point of the ota inputs, which the rf deck holds
    figures = spicerun.run(spicerun.compose(env, if_deck, root), folder, "noise_if_op")
    vbb = spicerun.need(figures, "vbb_v", "noise_if_op")

    for n in HARMONICS:
        (folder / band_file(n)).unlink(missing_ok=True)
    rf_figures = spicerun.run(spicerun.compose(env, set_param(rf_deck, "vbb", vbb), root),
                              folder, "noise_rf")
    zbb = spicerun.need(rf_figures, "zbb_ohm", "noise_rf")
    if not zbb > 0:
        raise spicerun.MeasurementError("noise_rf: z_bb = %g ohm is not positive" % zbb)
    bands = read_bands(folder)
    fundamental = bands[1]
    f_rf = fundamental["front"] / fundamental["source"]
    rf_noise = spicerun.read_raw(folder / "noise_rf.raw")
    g_rf = rf_noise["onoise_spectrum"][0] / rf_noise["inoise_spectrum"][0] / SENSE_OHM

    # the operating-point run wrote a rawfile of its own, which must not stand in for this one
    (folder / "noise_if.raw").unlink()
    if_figures = spicerun.run(spicerun.compose(env, set_param(if_deck, "zbb", zbb), root),
                              folder, "noise_if")
    zt = spicerun.need(if_figures, "zt_ohm", "noise_if")
    s_if, s_core = if_side(folder / "noise_if.raw")

    result = noise_figure(f_rf, g_rf, zt, s_if, s_core)
    folded = folded_noise_figure({n: band["front"] for n, band in bands.items()},
                                 fundamental["source"], g_rf, zt, s_if, s_core)
    print("nf_db = %.4f (estimate from .noise)" % result["nf_db"])
    print("nf_dsb_db = %.4f (estimate from .noise)" % result["nf_dsb_db"])
    print("zbb_ohm = %.2f" % zbb)
    print("if_share = %.4f" % result["if_share"])
    print("core_share = %.4f" % result["core_share"])

    # the core's rf noise reaches the held ota inputs only, so it is shown and left out
    print("rf_core_share = %.4f" % (fundamental["core"] / (fundamental["front"] + fundamental["core"])))

    print("nf_folded_db = %.4f (estimate from .noise)" % folded["nf_db"])
    print("nf_folded_dsb_db = %.4f (estimate from .noise)" % folded["nf_dsb_db"])
    for n, share in folded["band_share"].items():
        print("folded_share_lo%d = %.4f" % (n, share))
    print("folded_share_if = %.4f" % folded["if_share"])
    print("ng_switching = %.3f" % (1 + zt / zbb))
    print("f_rf_db = %.3f" % (10 * math.log10(f_rf)))
    print("g_rf_ms = %.3f" % (1e3 * g_rf))
    print("zt_ohm = %.1f" % zt)


if __name__ == "__main__":
    try:
        main()
    except (spicerun.MeasurementError, OSError) as error:
        print("noise: %s" % error, file=sys.stderr)
        sys.exit(1)
