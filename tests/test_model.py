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


def blocks_with(vi, tia, top=None):
    amplitudes, gains = tone(tia, top or 0.95 * tia[0][-1])
    return channel.Blocks(
        f_lo=2.45e9, a_in=1.0, vi_volts=vi[0], vi_amps=vi[1],
        load={"l_p": 13.3e-9, "q_p": 10.0, "q_s": 10.0, "k": 0.84},
        r_out=1e12, ratio=1.0, r_port=1e9, c_port=0.0, r_on=0.0,
        tia_amplitudes=amplitudes, tia_gains=gains,
        z_t=gains[0], z_in=0.0, r_f=1200.0, c_f=8e-12, c_in=5e-12, gbw=1e15)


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
