"""Noise figure estimate from .noise, with the ota noise gain that the switching mixer presents.

The rf deck gives the front end's noise factor and current gain at 2.45 GHz with the mixer held,
and z_bb from a transient with the lo running. The if deck gives the held-mixer noise of the tia
at 1 MHz, the ota's share by device, its held noise gain and the transresistance. The rf
leaves' noise is counted at 2.45 GHz only, and the bench's own resistors not at all.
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
SENSE_OHM = 1.0
IF_SIDE = ("xcmfb", "xtiafb", "xdac", "xbias")


def leaf_of(device):
    """The channel leaf that a noise vector's device sits in, or None for a bench element."""
    for part in device.split(".")[1:]:
        if part.startswith("x"):
            return part
    return None


def noise_figure(f_rf, g_rf, zt, zbb, s_ota_held, ng_held, s_if_rest):
    """Single and double sideband noise figure of the channel at the if.

    f_rf: front-end noise factor at the mixer input; g_rf: loop current at the mixer over the
    available source voltage (S); zt: differential transresistance (ohm); zbb: baseband source
    impedance with the lo running (ohm); s_ota_held: ota output noise (V2/Hz) at the held-mixer
    noise gain ng_held; s_if_rest: all other if-side output noise (V2/Hz).
    """
    for name, value in (("f_rf", f_rf), ("g_rf", g_rf), ("zt", zt), ("zbb", zbb),
                        ("ng_held", ng_held)):
        if not (math.isfinite(value) and value > 0):
            raise spicerun.MeasurementError("%s = %r is not a positive figure" % (name, value))
    g_conv = 2 / math.pi * g_rf
    s_source = 2 * g_conv ** 2 * zt ** 2 * BOLTZMANN * T0 * R_SOURCE
    ng_switching = 1 + zt / zbb
    s_ota = s_ota_held * (ng_switching / ng_held) ** 2
    s_total = f_rf * s_source + s_if_rest + s_ota
    f_dsb = s_total / s_source
    return {
        "nf_db": 10 * math.log10(2 * f_dsb),
        "nf_dsb_db": 10 * math.log10(f_dsb),
        "ota_share": s_ota / s_total,
        "ng_switching": ng_switching,
    }


def set_param(deck, name, value):
    pattern = re.compile(r"^\.param %s = .*$" % name, re.MULTILINE)
    if not pattern.search(deck):
        raise spicerun.MeasurementError("deck has no .param %s" % name)
    return pattern.sub(".param %s = %.6g" % (name, value), deck)


def main():
    env = spicerun.signoff_env()
    root = Path.cwd()
    folder = Path(env["SIGNOFF_DIR"])
    dtemp = T0 - 273.15 - env["SIGNOFF_TEMP"]

    if_deck = (root / "benches/noise_if.sp").read_text()
    if_deck = set_param(if_deck, "dtemp_source", dtemp)
    if_figures = spicerun.run(spicerun.compose(env, if_deck, root), folder, "noise_if")
    vbb = spicerun.need(if_figures, "vbb_v", "noise_if")
    zt = spicerun.need(if_figures, "zt_ohm", "noise_if")
    if_noise = spicerun.read_raw(folder / "noise_if.raw")
    devices = spicerun.noise_devices(if_noise)
    ng_held = if_noise["onoise_spectrum"][0] / if_noise["inoise_spectrum"][0]
    s_ota_held = sum(v * v for k, v in devices.items() if leaf_of(k) == "xota")
    s_if_rest = sum(v * v for k, v in devices.items() if leaf_of(k) in IF_SIDE)

    rf_deck = (root / "benches/noise_rf.sp").read_text()
    rf_deck = set_param(rf_deck, "dtemp_source", dtemp)
    rf_deck = set_param(rf_deck, "vbb", vbb)
    rf_figures = spicerun.run(spicerun.compose(env, rf_deck, root), folder, "noise_rf")
    zbb = spicerun.need(rf_figures, "zbb_ohm", "noise_rf")
    rf_noise = spicerun.read_raw(folder / "noise_rf.raw")
    rf_devices = spicerun.noise_devices(rf_noise)
    if "onoise_rrf" not in rf_devices:
        raise spicerun.MeasurementError("noise_rf: no contribution of the source resistor")
    s_source_rf = rf_devices["onoise_rrf"] ** 2
    f_rf = rf_noise["onoise_spectrum"][0] ** 2 / s_source_rf
    g_rf = rf_noise["onoise_spectrum"][0] / rf_noise["inoise_spectrum"][0] / SENSE_OHM

    result = noise_figure(f_rf, g_rf, zt, zbb, s_ota_held, ng_held, s_if_rest)
    print("nf_db = %.4f (estimate from .noise)" % result["nf_db"])
    print("nf_dsb_db = %.4f (estimate from .noise)" % result["nf_dsb_db"])
    print("zbb_ohm = %.2f" % zbb)
    print("ota_share = %.4f" % result["ota_share"])
    print("ng_switching = %.3f" % result["ng_switching"])
    print("ng_held = %.3f" % ng_held)
    print("f_rf_db = %.3f" % (10 * math.log10(f_rf)))
    print("g_rf_ms = %.3f" % (1e3 * g_rf))
    print("zt_ohm = %.1f" % zt)


if __name__ == "__main__":
    try:
        main()
    except (spicerun.MeasurementError, OSError) as error:
        print("noise: %s" % error, file=sys.stderr)
        sys.exit(1)
