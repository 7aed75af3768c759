import math
import sys
from pathlib import Path

import numpy as np
import pytest

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))
sys.path.insert(0, str(ROOT / "benches"))

import model_bench as bench  # noqa: E402
import spicerun  # noqa: E402
from model import channel, transformer  # noqa: E402

CASES = ROOT / "tests" / "cases" / "model"
OMEGA = 2 * math.pi * 2.45e9
ONE_DB_POWER = 1 - 10 ** (-1 / 20)


def best_parallel_resistance(l_p, r_p, l_s, r_s, k):
    """Primary parallel resistance maximised over the secondary reactance by a plain scan."""
    reactance = np.linspace(-40 * OMEGA * l_s, 20 * OMEGA * l_s, 2000001)
    mutual = k * math.sqrt(l_p * l_s)
    z = r_p + 1j * OMEGA * l_p + (OMEGA * mutual) ** 2 / (r_s + 1j * (OMEGA * l_s + reactance))
    return float(np.max(np.abs(z) ** 2 / z.real))


# transformer

def test_tcr_tends_to_omega_q_l_as_k_goes_to_zero():
    l_p, q_p = 3.5e-9, 10.0
    value = transformer.tcr(OMEGA, l_p, q_p, 10.0, 1e-9)
    assert value == pytest.approx(OMEGA * q_p * l_p * (1 + 1 / q_p ** 2), rel=1e-12)
    assert value == pytest.approx(OMEGA * q_p * l_p, rel=0.011)
    alone = transformer.parallel_resistance(complex(OMEGA * l_p / q_p, OMEGA * l_p))
    assert value == pytest.approx(alone, rel=1e-9)


@pytest.mark.parametrize("l_p, q_p, l_s, q_s, k", [
    (13.3e-9, 10.0, 66.5e-9, 10.0, 0.84),
    (2.0e-9, 8.0, 4.0e-9, 15.0, 0.95),
    (5.0e-9, 20.0, 1.0e-9, 5.0, 0.6),
])
def test_tcr_against_coupled_inductors_at_large_coupling(l_p, q_p, l_s, q_s, k):
    assert k ** 2 * q_p * q_s > 8
    direct = best_parallel_resistance(l_p, OMEGA * l_p / q_p, l_s, OMEGA * l_s / q_s, k)
    assert transformer.tcr(OMEGA, l_p, q_p, q_s, k) == pytest.approx(direct, rel=1e-6)


def test_tcr_is_not_the_primary_alone_once_coupled():
    l_p, q_p, q_s, k = 13.3e-9, 10.0, 10.0, 0.84
    assert transformer.tcr(OMEGA, l_p, q_p, q_s, k) > 1.5 * OMEGA * q_p * l_p


def test_windings_from_open_circuit_impedances():
    l_p, r_p, l_s, r_s, k = 13.3e-9, 20.4, 66.5e-9, 102.4, 0.84
    mutual = k * math.sqrt(l_p * l_s)
    w = transformer.windings(OMEGA, complex(r_p, OMEGA * l_p), complex(r_s, OMEGA * l_s),
                             complex(0, OMEGA * mutual))
    assert w["l_p"] == pytest.approx(l_p)
    assert w["q_s"] == pytest.approx(OMEGA * l_s / r_s)
    assert w["k"] == pytest.approx(k)
    assert w["ratio"] == pytest.approx(mutual / l_p)


def test_windings_refuse_a_capacitive_port():
    with pytest.raises(ValueError):
        transformer.windings(OMEGA, complex(20, -200), complex(100, 1000), complex(0, 300))


def test_secondary_tuning_reaches_the_best_resistance():
    w = {"l_p": 13.3e-9, "r_p": 20.4, "l_s": 66.5e-9, "r_s": 102.4, "k": 0.84}
    x = bench.secondary_tuning(OMEGA, w)
    z = transformer.primary_impedance(OMEGA, w["l_p"], w["r_p"], w["l_s"], w["r_s"], w["k"], x)
    best = best_parallel_resistance(w["l_p"], w["r_p"], w["l_s"], w["r_s"], w["k"])
    assert transformer.parallel_resistance(z) == pytest.approx(best, rel=1e-6)


# compression and intercept

def cubic(a1, a3, reach, points=40001):
    x = np.linspace(-reach, reach, points)
    return x, a1 * x + a3 * x ** 3


def tone(tia, top):
    """The describing gain of a static tia curve at log-spaced amplitudes up to top."""
    amplitudes = top * np.logspace(-3, 0, 200)
    return amplitudes, np.array([channel.describing_gain(*tia, a) for a in amplitudes])


# a lossless 1:1 load with k = 1, which hands the whole v-i current to the mixer
IDEAL_LOAD = {"l_p": 13.3e-9, "r_p": 1e-9, "l_s": 13.3e-9, "r_s": 1e-9, "k": 1.0,
              "q_p": OMEGA * 13.3e-9 / 1e-9, "q_s": OMEGA * 13.3e-9 / 1e-9}


def blocks_with(vi, tia, top=None):
    amplitudes, gains = tone(tia, top or 0.95 * tia[0][-1])
    return channel.Blocks(
        f_lo=2.45e9, a_in=1.0, vi_volts=vi[0], vi_amps=vi[1], g_m=channel.slope(*vi),
        y_vi=0j, load=dict(IDEAL_LOAD), y_shunt=0j, z_coupling=0j,
        r_port=1e9, c_port=0.0, r_on=0.0,
        z_t=gains[0], z_in=0.0, r_f=1200.0, c_f=8e-12, c_in=5e-12, gbw=1e15,
        tia_amplitudes=amplitudes, tia_gains=gains)


def test_describing_gain_of_a_cubic():
    x, y = cubic(0.02, -0.05, 1.0)
    for amplitude in (0.05, 0.2, 0.4):
        expected = 0.02 - 0.75 * 0.05 * amplitude ** 2
        assert channel.describing_gain(x, y, amplitude) == pytest.approx(expected, rel=1e-5)


def test_describing_gain_ignores_an_offset():
    x, y = cubic(0.02, -0.05, 1.0)
    assert channel.describing_gain(x, y + 0.3, 0.2) == pytest.approx(
        channel.describing_gain(x, y, 0.2), rel=1e-9)


def test_describing_gain_refuses_to_run_off_the_curve():
    x, y = cubic(0.02, -0.05, 1.0)
    with pytest.raises(ValueError):
        channel.describing_gain(x, y, 1.2)


def test_one_db_point_of_a_cubic_tia():
    g_m, t1, t3 = 0.02, 2400.0, -4.0e9
    chain = channel.Channel(blocks_with(cubic(g_m, 0.0, 2.0), cubic(t1, t3, 2e-3)))
    i_1db = math.sqrt(4 / 3 * ONE_DB_POWER * t1 / -t3)
    expected = channel.available_dbm(i_1db / (2 / math.pi * g_m))
    assert chain.compression_point() == pytest.approx(expected, abs=0.05)
    assert chain.block_compression()["tia"] == pytest.approx(expected, abs=0.02)
    assert chain.block_compression()["vi"] is None


def test_intercept_point_of_a_cubic_tia():
    g_m, t1, t3 = 0.02, 2400.0, -4.0e9
    chain = channel.Channel(blocks_with(cubic(g_m, 0.0, 2.0), cubic(t1, t3, 2e-3)))
    i_ip3 = math.sqrt(4 / 3 * t1 / -t3)
    expected = channel.available_dbm(i_ip3 / (2 / math.pi * g_m))
    assert chain.intercept_point() == pytest.approx(expected, abs=0.1)
    assert chain.compression_point() - chain.intercept_point() == pytest.approx(
        10 * math.log10(ONE_DB_POWER), abs=0.1)


def cubic_compressing_at(p_dbm, linear, scale, reach):
    """A cubic whose describing gain falls 1 dB at the available power p_dbm."""
    amplitude = scale * channel.available_amplitude(p_dbm)
    return cubic(linear, -4 / 3 * ONE_DB_POWER * linear / amplitude ** 2, reach)


@pytest.mark.parametrize("weak", ["vi", "tia"])
def test_compression_follows_the_weaker_block_in_either_order(weak):
    g_m, t1 = 0.02, 2400.0
    at = {"vi": -20.0, "tia": -8.0} if weak == "vi" else {"vi": -8.0, "tia": -20.0}
    vi = cubic_compressing_at(at["vi"], g_m, 1.0, 1.5)
    tia = cubic_compressing_at(at["tia"], t1, 2 / math.pi * g_m, 4e-3)
    chain = channel.Channel(blocks_with(vi, tia))
    points = chain.block_compression()
    assert points["vi"] == pytest.approx(at["vi"], abs=0.02)
    assert points["tia"] == pytest.approx(at["tia"], abs=0.02)
    assert chain.compression_point() == pytest.approx(-20.0, abs=0.3)


def test_expanding_vi_raises_the_one_db_point():
    g_m, t1, t3 = 0.02, 2400.0, -4.0e9
    flat = channel.Channel(blocks_with(cubic(g_m, 0.0, 2.0), cubic(t1, t3, 2e-3)))
    expanding = channel.Channel(blocks_with(cubic(g_m, 0.05, 2.0), cubic(t1, t3, 2e-3)))
    assert expanding.compression_point() > flat.compression_point()


# small signal

def test_conversion_gain_is_the_product_of_the_stages():
    chain = channel.Channel(blocks_with(cubic(0.02, 0.0, 1.0), cubic(2400.0, 0.0, 1e-3)))
    assert chain.conversion_gain() == pytest.approx(0.02 * 2 / math.pi * 2400.0, rel=1e-6)


def test_if_response_with_an_ideal_ota_is_the_feedback_pole():
    chain = channel.Channel(blocks_with(cubic(0.02, 0.0, 1.0), cubic(2400.0, 0.0, 1e-3)))
    f = 16.6e6
    pole = 1 / (2 * math.pi * 1200.0 * 8e-12)
    expected = chain.conversion_gain() / math.sqrt(1 + (f / pole) ** 2)
    assert chain.gain_against_if(f) == pytest.approx(expected, rel=1e-4)


def test_baseband_impedance_of_a_resistive_and_a_capacitive_port():
    resistive = channel.Channel(blocks_with(cubic(0.02, 0.0, 1.0), cubic(2400.0, 0.0, 1e-3)))
    resistive.blocks.r_on = 10.0
    resistive.blocks.r_port = 1000.0
    assert channel.Channel(resistive.blocks).z_bb == pytest.approx(20 + 8 / math.pi ** 2 * 1000)
    resistive.blocks.r_port = 1e15
    resistive.blocks.c_port = 100e-15
    assert channel.Channel(resistive.blocks).z_bb == pytest.approx(20 + 1 / (4 * 2.45e9 * 100e-15))


def test_offset_against_code():
    assert channel.offset(16, 1.5, 0.2) == pytest.approx(0.2)
    assert channel.offset(17, 1.5, 0.2) == pytest.approx(1.7)
    assert channel.offset(0, 1.5, 0.2) == pytest.approx(-23.8)
    with pytest.raises(ValueError):
        channel.offset(32, 1.5, 0.2)


# measurement files

def test_curve_file_reads():
    x, y = bench.read_curve(CASES / "curve_ok.dat")
    assert len(x) == 41
    assert y[0] == pytest.approx(-2e-3)


@pytest.mark.parametrize("name", ["curve_garbled.dat", "curve_short.dat", "curve_falling.dat",
                                  "curve_nan.dat", "curve_missing.dat"])
def test_bad_curve_file_fails(name):
    with pytest.raises(spicerun.MeasurementError):
        bench.read_curve(CASES / name)


def test_dac_rows_read_in_order():
    rows = bench.dac_table((CASES / "dac_ok.log").read_text())
    assert [row[0] for row in rows] == [-40, 27, 125]
    assert rows[2][1] == pytest.approx(1.7005)


@pytest.mark.parametrize("name", ["dac_short.log", "dac_garbled.log"])
def test_bad_dac_log_fails(name):
    with pytest.raises(spicerun.MeasurementError):
        bench.dac_table((CASES / name).read_text())


def write_tone(path, gains, offset=0.01, step=5e-9):
    period = 1 / 2.45e6
    amplitudes = 20e-6 * 60 ** (np.arange(16) / 15)
    time = np.arange(0, 16 * 3 * period, step)
    index = np.minimum((time / (3 * period)).astype(int), 15)
    amplitude = amplitudes[index]
    output = offset + np.asarray(gains)[index] * amplitude * np.sin(2 * math.pi * 2.45e6 * time + 0.7)
    np.savetxt(path, np.column_stack([time, output, time, amplitude]))
    return amplitudes


def test_tone_gains_known_answer(tmp_path):
    gains = 2400.0 * (1 - 0.02 * np.arange(16))
    amplitudes = write_tone(tmp_path / "tone.dat", gains)
    found_amplitudes, found_gains = bench.tone_gains(tmp_path / "tone.dat")
    assert found_amplitudes == pytest.approx(amplitudes, rel=1e-9)
    assert found_gains == pytest.approx(gains, rel=2e-3)


@pytest.mark.parametrize("name", ["tone_garbled.dat", "tone_three_columns.dat", "tone_missing.dat"])
def test_bad_tone_file_fails(name):
    with pytest.raises(spicerun.MeasurementError):
        bench.tone_gains(CASES / name)


def test_short_tone_file_fails(tmp_path):
    write_tone(tmp_path / "tone.dat", [2400.0] * 16)
    rows = (tmp_path / "tone.dat").read_text().splitlines()
    (tmp_path / "short.dat").write_text("\n".join(rows[: len(rows) // 2]) + "\n")
    with pytest.raises(spicerun.MeasurementError):
        bench.tone_gains(tmp_path / "short.dat")


# load, coupling and mixer share

LOAD = {"l_p": 13.3e-9, "r_p": 20.4, "l_s": 66.5e-9, "r_s": 102.4, "k": 0.842}


def windings(l_p, r_p, l_s, r_s, k):
    return {"l_p": l_p, "r_p": r_p, "l_s": l_s, "r_s": r_s, "k": k,
            "q_p": OMEGA * l_p / r_p, "q_s": OMEGA * l_s / r_s}


def channel_with(load, y_vi, y_shunt=0j, z_coupling=0j, r_on=0.0):
    blocks = blocks_with(cubic(0.02, 0.0, 1.0), cubic(2400.0, 0.0, 1e-3))
    blocks.load, blocks.y_vi, blocks.y_shunt, blocks.z_coupling, blocks.r_on = (
        load, y_vi, y_shunt, z_coupling, r_on)
    return channel.Channel(blocks)


def mixer_current(load, y_vi, y_shunt, z_coupling, r_mix):
    """Mixer current per v-i current, from the mesh and node equations of the whole network."""
    z11, z22, z21 = transformer.open_impedances(OMEGA, load)
    # unknowns v1, i1, v2, i2, i_mix; winding currents flow into their ports
    equations = np.array([
        [1, -z11, 0, -z21, 0],
        [0, -z21, 1, -z22, 0],
        [y_vi, 1, 0, 0, 0],
        [0, 0, y_shunt, 1, 1],
        [0, 0, 1, 0, -(z_coupling + r_mix)],
    ], dtype=complex)
    sources = np.array([0, 0, 1, 0, 0], dtype=complex)
    return abs(np.linalg.solve(equations, sources)[4])


def test_share_of_a_known_norton_source():
    # a lossless 1:2 transformer with k = 1, its primary tuned by the v-i capacitance, hands the
    # mixer i/2 from a norton resistance of 4 / g
    l_p, n, g = 13.3e-9, 2.0, 1 / 3000.0
    load = windings(l_p, 1e-9, n ** 2 * l_p, 1e-9, 1.0)
    chain = channel_with(load, complex(g, 1 / (OMEGA * l_p)), r_on=20.0)
    assert abs(chain.i_norton) == pytest.approx(1 / n, rel=1e-6)
    assert chain.tcr_mix == pytest.approx(n ** 2 / g, rel=1e-6)
    assert chain.share == pytest.approx(12000 / (12000 + 40), rel=1e-6)
    assert chain.h_load == pytest.approx(0.5 * 12000 / 12040, rel=1e-6)


def test_share_against_the_whole_network():
    y_vi, y_shunt, z_coupling = complex(4.8e-5, 5.07e-3), 1.07e-4j, -243j
    chain = channel_with(windings(**LOAD), y_vi, y_shunt, z_coupling, r_on=20.0)
    expected = mixer_current(windings(**LOAD), y_vi, y_shunt, z_coupling, 40.0)
    assert chain.h_load == pytest.approx(expected, rel=1e-9)


def test_gain_is_the_product_of_its_printed_terms():
    chain = channel_with(windings(**LOAD), complex(4.8e-5, 5.07e-3), 1.07e-4j, -243j, r_on=20.0)
    assert list(chain.terms()) == ["a_in", "gm", "load", "share", "mixer", "zt", "sbb"]
    assert math.prod(chain.terms().values()) == pytest.approx(chain.conversion_gain(), rel=1e-12)
    assert chain.terms()["load"] * chain.terms()["share"] == pytest.approx(chain.h_load, rel=1e-12)


def lossier_load(fraction):
    """The cell's windings with their losses scaled until the tcr is fraction of its own, the
    inductances and the coupling kept."""
    def scaled(scale):
        return windings(LOAD["l_p"], scale * LOAD["r_p"], LOAD["l_s"], scale * LOAD["r_s"], LOAD["k"])

    def tcr(w):
        return transformer.tcr(OMEGA, w["l_p"], w["q_p"], w["q_s"], w["k"])

    target = fraction * tcr(scaled(1.0))
    low, high = 1.0, 10.0
    for _ in range(200):
        middle = (low + high) / 2
        low, high = (middle, high) if tcr(scaled(middle)) > target else (low, middle)
    assert tcr(scaled(low)) == pytest.approx(target, rel=1e-9)
    return scaled(low)


def test_half_the_tcr_moves_the_gain_as_the_network_predicts():
    y_vi, y_shunt, z_coupling = complex(4.8e-5, 5.07e-3), 1.07e-4j, -243j
    load, half = windings(**LOAD), lossier_load(0.5)

    def predicted(lossy, admittance=y_vi):
        return (mixer_current(lossy, admittance, y_shunt, z_coupling, 40.0)
                / mixer_current(load, admittance, y_shunt, z_coupling, 40.0))

    before = channel_with(load, y_vi, y_shunt, z_coupling, r_on=20.0)
    after = channel_with(half, y_vi, y_shunt, z_coupling, r_on=20.0)
    moved = after.conversion_gain() / before.conversion_gain()
    assert moved == pytest.approx(predicted(half), rel=1e-9)
    assert after.tcr == pytest.approx(before.tcr / 2, rel=1e-9)

    # a tcr off by a factor of 2, or a network without the v-i admittance, predicts another move
    for wrong in (predicted(lossier_load(0.25)), predicted(half, 0j)):
        assert abs(wrong - predicted(half)) > 1e-3


def test_coupling_figures_of_a_known_network():
    y_shunt, z_coupling = bench.coupling_figures(
        spicerun.parse_figures((CASES / "coupling_ok.log").read_text()))
    y_in = complex(1.7e-7, 4.3e-3)
    assert y_shunt == pytest.approx(0.025 * y_in, rel=1e-9)
    assert z_coupling == pytest.approx(1 / (0.975 * y_in), rel=1e-9)
    # the shunt and the series branch take the input current between them
    assert y_shunt + 1 / z_coupling == pytest.approx(y_in, rel=1e-9)


@pytest.mark.parametrize("name", ["coupling_garbled.log", "coupling_nan.log", "coupling_short.log"])
def test_bad_coupling_figures_fail(name):
    with pytest.raises(spicerun.MeasurementError):
        bench.coupling_figures(spicerun.parse_figures((CASES / name).read_text()))


def test_vi_figures_read():
    g_m, y_out = bench.vi_figures(spicerun.parse_figures((CASES / "vi_ok.log").read_text()))
    assert g_m == pytest.approx(1.116e-2)
    assert y_out == pytest.approx(complex(4.76e-5, 5.07e-3))


@pytest.mark.parametrize("name", ["vi_short.log", "vi_garbled.log"])
def test_bad_vi_figures_fail(name):
    with pytest.raises(spicerun.MeasurementError):
        bench.vi_figures(spicerun.parse_figures((CASES / name).read_text()))


def test_large_signal_needs_the_tia_tone():
    chain = channel_with(windings(**LOAD), complex(4.8e-5, 5.07e-3))
    chain.blocks.tia_amplitudes = chain.blocks.tia_gains = None
    with pytest.raises(ValueError):
        channel.Channel(chain.blocks).compression_point()
