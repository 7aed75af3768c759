import math
from pathlib import Path

import pytest

import noise
import spicerun

CASES = Path(__file__).parent / "cases"


def source_psd(g_rf, zt):
    return 2 * (2 / math.pi * g_rf) ** 2 * zt ** 2 * noise.BOLTZMANN * noise.T0 * noise.R_SOURCE


def test_noiseless_channel_is_three_db_single_sideband():
    result = noise.noise_figure(1.0, 20e-3, 2400, 600, 0.0, 1.0, 0.0)
    assert result["nf_dsb_db"] == pytest.approx(0.0, abs=1e-9)
    assert result["nf_db"] == pytest.approx(10 * math.log10(2), abs=1e-9)


def test_if_noise_equal_to_the_source_adds_one():
    s_source = source_psd(20e-3, 2400)
    result = noise.noise_figure(2.0, 20e-3, 2400, 600, 0.0, 1.0, s_source)
    assert result["nf_dsb_db"] == pytest.approx(10 * math.log10(3), rel=1e-9)


def test_ota_noise_takes_the_switching_noise_gain():
    s_source = source_psd(20e-3, 2400)
    # zbb equal to the transresistance doubles the noise gain, so four times the power
    result = noise.noise_figure(1.0, 20e-3, 2400, 2400, s_source, 1.0, 0.0)
    assert result["ng_switching"] == pytest.approx(2.0)
    assert result["nf_dsb_db"] == pytest.approx(10 * math.log10(5), rel=1e-9)
    assert result["ota_share"] == pytest.approx(0.8)


def test_held_noise_gain_divides_out():
    s_source = source_psd(20e-3, 2400)
    low = noise.noise_figure(1.0, 20e-3, 2400, 2400, s_source, 1.0, 0.0)
    high = noise.noise_figure(1.0, 20e-3, 2400, 2400, 4 * s_source, 2.0, 0.0)
    assert low["nf_dsb_db"] == pytest.approx(high["nf_dsb_db"])


@pytest.mark.parametrize("bad", [0.0, -1.0, float("nan"), float("inf")])
def test_non_positive_figures_fail(bad):
    with pytest.raises(spicerun.MeasurementError):
        noise.noise_figure(1.0, 20e-3, 2400, bad, 0.0, 1.0, 0.0)


def test_leaf_of_device_names():
    assert noise.leaf_of("onoise.m.xota.xm1.msky130_fd_pr__pfet_01v8_lvt") == "xota"
    assert noise.leaf_of("onoise_r.xtiafb.xr1.rbody") == "xtiafb"
    assert noise.leaf_of("onoise_rif") is None


def test_device_totals_leave_components_out():
    vectors = spicerun.read_raw(CASES / "noise_two_devices.raw")
    devices = spicerun.noise_devices(vectors)
    assert devices == {
        "onoise_rrf": pytest.approx(3e-9),
        "onoise.m.xota.xm1.msky130_fd_pr__pfet_01v8_lvt": pytest.approx(4e-9),
        "onoise_r.xtiafb.xr1.rbody": pytest.approx(12e-9),
    }


def test_devices_that_miss_the_total_fail():
    vectors = spicerun.read_raw(CASES / "noise_wrong_total.raw")
    with pytest.raises(spicerun.MeasurementError):
        spicerun.noise_devices(vectors)


@pytest.mark.parametrize("name", ["noise_garbled.raw", "noise_truncated.raw", "absent.raw"])
def test_bad_rawfiles_fail(name):
    with pytest.raises(spicerun.MeasurementError):
        spicerun.read_raw(CASES / name)


def test_printed_figures_and_missing_ones():
    figures = spicerun.parse_figures("zbb_ohm = 612.5\nnoise\nvbb_v = nan\n")
    assert spicerun.need(figures, "zbb_ohm") == pytest.approx(612.5)
    with pytest.raises(spicerun.MeasurementError):
        spicerun.need(figures, "zt_ohm")
    with pytest.raises(spicerun.MeasurementError):
        spicerun.need(figures, "vbb_v")
