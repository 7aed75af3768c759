"""Model bench: block runs at the corner, the channel model built on them, and the channel's own
zero-IF gain for the model's agreement."""

import math
import re
import sys
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parent))
sys.path.insert(0, str(Path(__file__).resolve().parent.parent))
import noise  # noqa: E402
import spicerun  # noqa: E402
from model import channel, transformer  # noqa: E402

F_LO = 2.45e9
F_RECORD = F_LO / 1000
DAC_ROW = re.compile(r"^\s*dac_(temp|step_mv|half_mv)\s*=\s*(\S+)", re.MULTILINE)
IF_POINTS = [1e5 * 10 ** (k / 10) for k in range(0, 31)]


def read_curve(path, points=20):
    """A wrdata file of one real vector: its scale, which must rise, and its values."""
    path = Path(path)
    if not path.exists():
        raise spicerun.MeasurementError("no curve file %s" % path)
    rows = []
    for number, line in enumerate(path.read_text().splitlines(), 1):
        fields = line.split()
        if not fields:
            continue
        try:
            values = [float(field) for field in fields]
        except ValueError:
            raise spicerun.MeasurementError("%s line %d is garbled: %r" % (path, number, line))
        if len(values) != 2 or not all(math.isfinite(v) for v in values):
            raise spicerun.MeasurementError("%s line %d is not two finite numbers: %r"
                                            % (path, number, line))
        rows.append(values)
    if len(rows) < points:
        raise spicerun.MeasurementError("%s holds %d points, fewer than %d" % (path, len(rows), points))
    table = np.array(rows)
    if np.any(np.diff(table[:, 0]) <= 0):
        raise spicerun.MeasurementError("%s: its scale does not rise" % path)
    return table[:, 0], table[:, 1]


def tone_gains(path, steps=16, periods=3):
    """Amplitude and describing gain of each step of the tia's if tone, from the last two of its
    periods; the file holds time, output, time and amplitude on a uniform grid."""
    path = Path(path)
    if not path.exists():
        raise spicerun.MeasurementError("no tone file %s" % path)
    try:
        table = np.loadtxt(path)
    except ValueError as error:
        raise spicerun.MeasurementError("%s is garbled: %s" % (path, error))
    if table.ndim != 2 or table.shape[1] != 4 or not np.all(np.isfinite(table)):
        raise spicerun.MeasurementError("%s is not four finite columns" % path)
    time, output, amplitude = table[:, 0], table[:, 1], table[:, 3]
    period = 1 / F_RECORD
    if time[-1] < steps * periods * period * 0.999:
        raise spicerun.MeasurementError("%s ends at %.4g s, before its %d steps" % (path, time[-1], steps))
    amplitudes, gains = [], []
    for step in range(steps):
        start = (step * periods + 1) * period
        inside = (time >= start) & (time < start + (periods - 1) * period)
        if np.count_nonzero(inside) < 50:
            raise spicerun.MeasurementError("%s has too few points in step %d" % (path, step))
        phase = 2 * math.pi * F_RECORD * time[inside]
        fundamental = 2 * abs(np.mean(output[inside] * np.exp(-1j * phase)))
        amplitudes.append(float(np.median(amplitude[inside])))
        gains.append(fundamental / amplitudes[-1])
    if np.any(np.diff(amplitudes) <= 0):
        raise spicerun.MeasurementError("%s: the tone's amplitudes do not rise" % path)
    return np.array(amplitudes), np.array(gains)


def dac_table(text):
    """Temperature, step and half-scale offset for each block of the dac runs, in order."""
    rows = []
    row = {}
    for name, value in DAC_ROW.findall(text):
        try:
            row[name] = float(value)
        except ValueError:
            raise spicerun.MeasurementError("dac figure %s = %r is not a number" % (name, value))
        if len(row) == 3:
            rows.append((row["temp"], row["step_mv"], row["half_mv"]))
            row = {}
    if row or len(rows) != 3:
        raise spicerun.MeasurementError("the dac runs gave %d complete rows, not 3" % len(rows))
    return rows


def secondary_tuning(omega, w):
    """The reactance closing the secondary that maximises the primary's parallel resistance."""
    def resistance(x):
        z = transformer.primary_impedance(omega, w["l_p"], w["r_p"], w["l_s"], w["r_s"], w["k"], x)
        return transformer.parallel_resistance(z)

    low, high = -40 * omega * w["l_s"], 0.0
    for _ in range(200):
        first = low + (high - low) * 0.382
        second = low + (high - low) * 0.618
        if resistance(first) < resistance(second):
            low = first
        else:
            high = second
    return (low + high) / 2


def load_figures(env, root, folder):
    deck = (root / "benches/model_load.sp").read_text()
    figures = spicerun.run(spicerun.compose(env, deck, root), folder, "model_load")
    z = {}
    for name in ("z11", "z21", "z22"):
        z[name] = complex(spicerun.need(figures, name + "_re", "model_load"),
                          spicerun.need(figures, name + "_im", "model_load"))
    omega = 2 * math.pi * F_LO
    try:
        w = transformer.windings(omega, z["z11"], z["z22"], z["z21"])
    except ValueError as error:
        raise spicerun.MeasurementError("model_load: %s" % error)

    # the same load, its secondary closed by the best tuning, read at the primary
    x = secondary_tuning(omega, w)
    if x >= 0:
        raise spicerun.MeasurementError("model_load: the best secondary tuning is not capacitive")
    tuned = deck.replace(".param c_tune = 0", ".param c_tune = %.6g" % (-1 / (omega * x)))
    if tuned == deck:
        raise spicerun.MeasurementError("model_load.sp has no .param c_tune = 0")
    figures = spicerun.run(spicerun.compose(env, tuned, root), folder, "model_load_tuned")
    z_tuned = complex(spicerun.need(figures, "ztuned_re", "model_load_tuned"),
                      spicerun.need(figures, "ztuned_im", "model_load_tuned"))
    w["tcr_ac"] = transformer.parallel_resistance(z_tuned)
    return w


def front_noise(path):
    """Noise factor of the front end at the mixer port, and the port current per available volt."""
    vectors = spicerun.read_raw(path)
    try:
        front = noise.front_end(spicerun.noise_devices(vectors))
    except spicerun.MeasurementError as error:
        raise spicerun.MeasurementError("model_front: %s" % error)
    total = vectors["onoise_spectrum"][0]
    # the source's ac of 1 V is its emf, twice the available voltage
    gain = 2 * total / vectors["inoise_spectrum"][0] / noise.SENSE_OHM
    return front["front"] / front["source"], gain


def vi_figures(figures):
    """The v-i stage's transconductance and complex output admittance at the lo frequency."""
    g_m = spicerun.need(figures, "gm_rf", "model_vi")
    y_out = complex(spicerun.need(figures, "y_out_re", "model_vi"),
                    spicerun.need(figures, "y_out_im", "model_vi"))
    if g_m <= 0 or y_out.real <= 0:
        raise spicerun.MeasurementError("model_vi: g_m %.4g S and output admittance %r are not a "
                                        "lossy current source" % (g_m, y_out))
    return g_m, y_out


def coupling_figures(figures):
    """Shunt admittance across the secondary and series impedance on to the mixer port, from the
    admittance into the secondary and the share of its current that reaches the shorted port."""
    y_in = complex(spicerun.need(figures, "y_in_re", "model_coupling"),
                   spicerun.need(figures, "y_in_im", "model_coupling"))
    through = complex(spicerun.need(figures, "through_re", "model_coupling"),
                      spicerun.need(figures, "through_im", "model_coupling"))
    if y_in == 0 or not 0 < through.real <= 1.5:
        raise spicerun.MeasurementError("model_coupling: admittance %r and port current share %r "
                                        "are not a coupling network" % (y_in, through))
    return (1 - through) * y_in, 1 / (through * y_in)


def run_deck(env, root, folder, name, params=None):
    deck = (root / "benches" / (name + ".sp")).read_text()
    for key, value in (params or {}).items():
        deck = noise.set_param(deck, key, value)
    return spicerun.run(spicerun.compose(env, deck, root), folder, name)


def block_runs(env, root, folder, tone):
    """The block decks at this corner and the channel model's blocks built on them; the tia's if
    tone, which only the large-signal figures need, runs when tone is set."""
    need = spicerun.need
    dtemp = noise.source_dtemp(env)

    # input network, v-i stage, load and coupling
    front = run_deck(env, root, folder, "model_front", {"dtemp_source": dtemp})
    vi = run_deck(env, root, folder, "model_vi")
    vi_volts, vi_amps = read_curve(folder / "model_vi.dat")
    load = load_figures(env, root, folder)
    g_m, y_vi = vi_figures(vi)
    y_shunt, z_coupling = coupling_figures(run_deck(env, root, folder, "model_coupling"))

    # held tia, switch and dac
    tia = run_deck(env, root, folder, "model_tia")
    if tone:
        run_deck(env, root, folder, "model_tone")
        tia_amplitudes, tia_gains = tone_gains(folder / "model_tia_tone.dat")
    else:
        tia_amplitudes, tia_gains = None, None

    return channel.Blocks(
        f_lo=F_LO,
        a_in=need(front, "a_in", "model_front"),
        vi_volts=vi_volts,
        vi_amps=vi_amps,
        g_m=g_m,
        y_vi=y_vi,
        load=load,
        y_shunt=y_shunt,
        z_coupling=z_coupling,
        r_port=need(front, "r_port", "model_front"),
        c_port=need(front, "c_port", "model_front"),
        r_on=need(tia, "ron_ohm", "model_tia"),
        z_t=need(tia, "zt_ohm", "model_tia"),
        z_in=need(tia, "zin_ohm", "model_tia"),
        r_f=need(tia, "rf_ohm", "model_tia"),
        c_f=need(tia, "cf_f", "model_tia"),
        c_in=need(tia, "cin_f", "model_tia"),
        gbw=need(tia, "gbw_hz", "model_tia"),
        tia_amplitudes=tia_amplitudes,
        tia_gains=tia_gains,
    )


def build(blocks):
    try:
        return channel.Channel(blocks)
    except (ValueError, ZeroDivisionError) as error:
        raise spicerun.MeasurementError("model: %s" % error)


def print_chain(model):
    """The zero-if gain and each stage's factor of it, in dB."""
    for name, value in model.terms().items():
        print("%s_db = %.3f" % (name, 20 * math.log10(value)))
    print("cg_db = %.3f (model)" % (20 * math.log10(model.conversion_gain())))


def main():
    env = spicerun.signoff_env()
    root = Path.cwd()
    folder = Path(env["SIGNOFF_DIR"])

    blocks = block_runs(env, root, folder, tone=False)
    f_front, g_front = front_noise(folder / "model_front_noise.raw")
    zt_f, zt_held = read_curve(folder / "model_zt.dat")
    dac = dac_table((folder / "model_tia.log").read_text())
    model = build(blocks)
    try:
        cg_db = 20 * math.log10(model.conversion_gain())
        response = [(f, 20 * math.log10(model.gain_against_if(f))) for f in IF_POINTS]
    except ValueError as error:
        raise spicerun.MeasurementError("model: %s" % error)

    # the held channel's if-side noise with the model's z_bb across the ota inputs
    held = run_deck(env, root, folder, "noise_if",
                    {"dtemp_source": noise.source_dtemp(env), "zbb": model.z_bb})
    zt_noise = spicerun.need(held, "zt_ohm", "noise_if")
    s_if, s_core = noise.if_side(folder / "noise_if.raw")
    figure = noise.noise_figure(f_front, g_front, zt_noise, s_if, s_core)

    # the channel's own zero-if gain at this corner
    measured = run_deck(env, root, folder, "model_zeroif")
    cg_channel = spicerun.need(measured, "cg_channel_db", "model_zeroif")

    with open(folder / "model_if.csv", "w") as out:
        out.write("f_hz,cg_db,held_zt_ohm\n")
        for f, gain in response:
            out.write("%.6g,%.4f,%.2f\n" % (f, gain, np.interp(f, zt_f, zt_held)))
    with open(folder / "model_offset.csv", "w") as out:
        out.write("temp_c,dac_step_mv,half_scale_mv\n")
        out.writelines("%g,%.5f,%.5f\n" % row for row in dac)

    step = min(dac, key=lambda row: abs(row[0] - env["SIGNOFF_TEMP"]))[1]
    tcr_ac = blocks.load["tcr_ac"]
    print_chain(model)
    print("cg_channel_db = %.3f (transistors, 200 lo cycles)" % cg_channel)
    print("cg_error_db = %.3f" % abs(cg_db - cg_channel))
    print("cg_5mhz_db = %.3f (model, lo running)" % (20 * math.log10(model.gain_against_if(5e6))))
    print("tcr_ohm = %.1f (model)" % model.tcr)
    print("tcr_ac_ohm = %.1f" % tcr_ac)
    print("tcr_error_pct = %.4g" % (100 * abs(model.tcr - tcr_ac) / tcr_ac))
    print("tcr_mix_ohm = %.1f (model)" % model.tcr_mix)
    print("zbb_ohm = %.1f (model)" % model.z_bb)
    print("nf_db = %.3f (model, estimate from .noise)" % figure["nf_db"])
    print("f_front_db = %.3f" % (10 * math.log10(f_front)))
    print("g_front_ms = %.3f" % (1e3 * g_front))
    print("if_share = %.4f" % figure["if_share"])
    print("gbw_mhz = %.1f" % (blocks.gbw / 1e6))
    print("dac_step_mv = %.4f" % step)


if __name__ == "__main__":
    try:
        main()
    except (spicerun.MeasurementError, OSError) as error:
        print("model: %s" % error, file=sys.stderr)
        sys.exit(1)
