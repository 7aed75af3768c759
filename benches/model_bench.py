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
    devices = spicerun.noise_devices(vectors)
    source = [name for name in devices if name.split(".")[1:] == ["xdrive", "rrf"]]
    if len(source) != 1:
        raise spicerun.MeasurementError("model_front: no single contribution of the source resistor")
    total = vectors["onoise_spectrum"][0]
    # the source's ac of 1 V is its emf, twice the available voltage
    gain = 2 * total / vectors["inoise_spectrum"][0] / noise.SENSE_OHM
    return total ** 2 / devices[source[0]] ** 2, gain


def gain_curve(model, p1db):
    """Gain at the compression record's if against available power, from -50 dBm to 6 dB past
    the 1 dB point, as far as the block curves reach."""
    rolloff = model.gain_against_if(F_RECORD) / model.conversion_gain()
    curve = []
    p = -50.0
    while p <= p1db + 6:
        try:
            curve.append((p, 20 * math.log10(model.gain_at(p) * rolloff)))
        except ValueError:
            break
        p += 0.5
    return curve


def main():
    env = spicerun.signoff_env()
    root = Path.cwd()
    folder = Path(env["SIGNOFF_DIR"])

    # input network, v-i stage and the load's current ratio
    dtemp = noise.T0 - 273.15 - env["SIGNOFF_TEMP"]
    deck = noise.set_param((root / "benches/model_front.sp").read_text(), "dtemp_source", dtemp)
    front = spicerun.run(spicerun.compose(env, deck, root), folder, "model_front")
    f_front, g_front = front_noise(folder / "model_front_noise.raw")
    deck = (root / "benches/model_vi.sp").read_text()
    vi = spicerun.run(spicerun.compose(env, deck, root), folder, "model_vi")
    vi_volts, vi_amps = read_curve(folder / "model_vi.dat")

    load = load_figures(env, root, folder)

    # held tia, switch and dac
    deck = (root / "benches/model_tia.sp").read_text()
    tia = spicerun.run(spicerun.compose(env, deck, root), folder, "model_tia")
    tia_amplitudes, tia_gains = tone_gains(folder / "model_tia_tone.dat")
    zt_f, zt_held = read_curve(folder / "model_zt.dat")
    dac = dac_table((folder / "model_tia.log").read_text())

    # the v-i stage's transconductance current over the shorted port's current
    a_in = spicerun.need(front, "a_in", "model_front")
    ratio = a_in * channel.slope(vi_volts, vi_amps) / spicerun.need(front, "g_mix_s", "model_front")

    blocks = channel.Blocks(
        f_lo=F_LO,
        a_in=a_in,
        vi_volts=vi_volts,
        vi_amps=vi_amps,
        load=load,
        r_out=spicerun.need(vi, "r_out", "model_vi"),
        ratio=ratio,
        r_port=spicerun.need(front, "r_port", "model_front"),
        c_port=spicerun.need(front, "c_port", "model_front"),
        r_on=spicerun.need(tia, "ron_ohm", "model_tia"),
        tia_amplitudes=tia_amplitudes,
        tia_gains=tia_gains,
        z_t=spicerun.need(tia, "zt_ohm", "model_tia"),
        z_in=spicerun.need(tia, "zin_ohm", "model_tia"),
        r_f=spicerun.need(tia, "rf_ohm", "model_tia"),
        c_f=spicerun.need(tia, "cf_f", "model_tia"),
        c_in=spicerun.need(tia, "cin_f", "model_tia"),
        gbw=spicerun.need(tia, "gbw_hz", "model_tia"),
    )
    try:
        model = channel.Channel(blocks)
        cg_db = 20 * math.log10(model.conversion_gain())
        p1db = model.compression_point()
        limits = model.block_compression()
        iip3 = model.intercept_point()
        curve = gain_curve(model, p1db)
        response = [(f, 20 * math.log10(model.gain_against_if(f))) for f in IF_POINTS]
    except ValueError as error:
        raise spicerun.MeasurementError("model: %s" % error)

    # the held channel's if-side noise with the model's z_bb across the ota inputs
    deck = noise.set_param((root / "benches/noise_if.sp").read_text(), "dtemp_source", dtemp)
    deck = noise.set_param(deck, "zbb", model.z_bb)
    held = spicerun.run(spicerun.compose(env, deck, root), folder, "noise_if")
    zt_noise = spicerun.need(held, "zt_ohm", "noise_if")
    if_devices = spicerun.noise_devices(spicerun.read_raw(folder / "noise_if.raw"))
    paths = {name: noise.path_of(name) for name in if_devices}
    s_if = sum(v * v for k, v in if_devices.items() if paths[k][:1] == [noise.CHANNEL])
    s_core = sum(v * v for k, v in if_devices.items() if paths[k][:2] == [noise.CHANNEL, noise.CORE])
    figure = noise.noise_figure(f_front, g_front, zt_noise, s_if, s_core)

    # the channel's own zero-if gain at this corner
    deck = (root / "benches/model_zeroif.sp").read_text()
    measured = spicerun.run(spicerun.compose(env, deck, root), folder, "model_zeroif")
    cg_channel = spicerun.need(measured, "cg_channel_db", "model_zeroif")

    with open(folder / "model_compression.csv", "w") as out:
        out.write("pin_dbm,cg_db\n")
        out.writelines("%.2f,%.4f\n" % row for row in curve)
    with open(folder / "model_if.csv", "w") as out:
        out.write("f_hz,cg_db,held_zt_ohm\n")
        for f, gain in response:
            out.write("%.6g,%.4f,%.2f\n" % (f, gain, np.interp(f, zt_f, zt_held)))
    with open(folder / "model_offset.csv", "w") as out:
        out.write("temp_c,dac_step_mv,half_scale_mv\n")
        out.writelines("%g,%.5f,%.5f\n" % row for row in dac)

    step = min(dac, key=lambda row: abs(row[0] - env["SIGNOFF_TEMP"]))[1]
    print("p1db_dbm = %.3f (model)" % p1db)
    print("iip3_dbm = %.3f (model)" % iip3)
    print("cg_db = %.3f (model)" % cg_db)
    print("cg_channel_db = %.3f (transistors, 200 lo cycles)" % cg_channel)
    print("cg_error_db = %.3f" % abs(cg_db - cg_channel))
    print("cg_5mhz_db = %.3f (model, lo running)" % (20 * math.log10(model.gain_against_if(5e6))))
    for block in ("vi", "tia"):
        if limits[block] is None:
            print("%s: no 1 dB compression within its curve" % block)
        else:
            print("p1db_%s_dbm = %.3f" % (block, limits[block]))
    print("vi_gain_at_p1db_db = %.3f" % (20 * math.log10(model.vi_gain_change(p1db))))
    print("nf_db = %.3f (model, estimate from .noise)" % figure["nf_db"])
    print("f_front_db = %.3f" % (10 * math.log10(f_front)))
    print("g_front_ms = %.3f" % (1e3 * g_front))
    print("if_share = %.4f" % figure["if_share"])
    print("load_ratio = %.4f" % ratio)
    print("tcr_ohm = %.1f" % model.tcr)
    print("tcr_ac_ohm = %.1f" % load["tcr_ac"])
    print("tcr_mix_ohm = %.1f" % model.tcr_mix)
    print("zbb_ohm = %.1f (model)" % model.z_bb)
    print("load_share = %.4f" % model.share)
    print("a_in = %.4f" % blocks.a_in)
    print("gm_ms = %.3f" % (1e3 * model.g_m))
    print("zt_ohm = %.1f" % model.z_t)
    print("gbw_mhz = %.1f" % (blocks.gbw / 1e6))
    print("dac_step_mv = %.4f" % step)


if __name__ == "__main__":
    try:
        main()
    except (spicerun.MeasurementError, OSError) as error:
        print("model: %s" % error, file=sys.stderr)
        sys.exit(1)
