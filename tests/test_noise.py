import math
from pathlib import Path

import pytest

import noise
import spicerun

CASES = Path(__file__).parent / "cases"


def source_psd(g_rf, zt):
    return 2 * (2 / math.pi * g_rf) ** 2 * zt ** 2 * noise.BOLTZMANN * noise.T0 * noise.R_SOURCE


def test_noiseless_channel_is_three_db_single_sideband():
    result = noise.noise_figure(1.0, 20e-3, 2400, 0.0, 0.0)
    assert result["nf_dsb_db"] == pytest.approx(0.0, abs=1e-9)
    assert result["nf_db"] == pytest.approx(10 * math.log10(2), abs=1e-9)


def test_if_noise_equal_to_the_source_adds_one():
    s_source = source_psd(20e-3, 2400)
    result = noise.noise_figure(2.0, 20e-3, 2400, s_source, 0.0)
    assert result["nf_dsb_db"] == pytest.approx(10 * math.log10(3), rel=1e-9)
    assert result["if_share"] == pytest.approx(1 / 3)


def test_source_noise_known_answer():
    # 20 mS through 2/pi and 2.4 kohm is 30.56 V/V, and 2 x 30.56^2 x 4.004e-21 x 50 = 3.739e-16 V2/Hz
    assert source_psd(20e-3, 2400) == pytest.approx(3.7387e-16, rel=1e-3)
    half = noise.noise_figure(1.0, 20e-3, 2400, 3.7387e-16, 0.0)
    assert half["nf_dsb_db"] == pytest.approx(10 * math.log10(2), abs=1e-3)


def test_core_share_of_the_if_noise():
    s_source = source_psd(20e-3, 2400)
    result = noise.noise_figure(1.0, 20e-3, 2400, s_source, 0.5 * s_source)
    assert result["if_share"] == pytest.approx(0.5)
    assert result["core_share"] == pytest.approx(0.25)


@pytest.mark.parametrize("bad", [0.0, -1.0, float("nan"), float("inf")])
def test_non_positive_figures_fail(bad):
    with pytest.raises(spicerun.MeasurementError):
        noise.noise_figure(1.0, 20e-3, bad, 0.0, 0.0)
    with pytest.raises(spicerun.MeasurementError):
        noise.noise_figure(bad, 20e-3, 2400, 0.0, 0.0)


@pytest.mark.parametrize("bad", [-1e-15, float("nan")])
def test_negative_noise_fails(bad):
    with pytest.raises(spicerun.MeasurementError):
        noise.noise_figure(1.0, 20e-3, 2400, bad, 0.0)


def test_instance_path_of_device_names():
    assert noise.path_of("onoise.m.xdut.xcore.xota.xinp.msky130_fd_pr__pfet_01v8_lvt") == [
        "xdut", "xcore", "xota", "xinp"]
    assert noise.path_of("onoise_r.xdrive.rrf") == ["xdrive"]
    assert noise.path_of("onoise_rif") == []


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


def test_flat_density_folds_with_odd_harmonic_weights():
    s_source = source_psd(20e-3, 2400)
    flat = {1: 4e-18, 3: 4e-18, 5: 4e-18}
    folded = noise.folded_noise_figure(flat, 2e-18, 20e-3, 2400, s_source, 0.0)
    f_rf = 2.0 * (1 + 1 / 9 + 1 / 25)
    assert folded["nf_dsb_db"] == pytest.approx(10 * math.log10(f_rf + 1), rel=1e-12)
    assert folded["nf_db"] == pytest.approx(10 * math.log10(2 * (f_rf + 1)), rel=1e-12)
    assert folded["band_share"][3] == pytest.approx(2.0 / 9 / (f_rf + 1))
    assert folded["band_share"][5] == pytest.approx(2.0 / 25 / (f_rf + 1))
    assert sum(folded["band_share"].values()) + folded["if_share"] == pytest.approx(1)


def test_fundamental_alone_is_nf_db():
    s_source = source_psd(20e-3, 2400)
    folded = noise.folded_noise_figure({1: 5e-18}, 2e-18, 20e-3, 2400, 0.7 * s_source, 0.2 * s_source)
    plain = noise.noise_figure(2.5, 20e-3, 2400, 0.7 * s_source, 0.2 * s_source)
    for name in ("nf_db", "nf_dsb_db", "if_share", "core_share"):
        assert folded[name] == pytest.approx(plain[name], rel=1e-12)


@pytest.mark.parametrize("third, fifth, f_rf", [
    (9e-18, 0.0, 1 + 1),
    (0.0, 9e-18, 1 + 9 / 25),
])
def test_unequal_harmonics_in_both_orders(third, fifth, f_rf):
    folded = noise.folded_noise_figure({1: 1e-18, 3: third, 5: fifth}, 1e-18, 20e-3, 2400, 0.0, 0.0)
    assert folded["nf_dsb_db"] == pytest.approx(10 * math.log10(f_rf), rel=1e-12)
    assert folded["band_share"][3] == pytest.approx(third / 9e-18 / f_rf)
    assert folded["band_share"][5] == pytest.approx(fifth / 25e-18 / f_rf)


@pytest.mark.parametrize("bands, source", [
    ({3: 1e-18, 5: 1e-18}, 1e-18),
    ({1: 1e-18, 2: 1e-18}, 1e-18),
    ({1: 1e-18, 3: float("nan")}, 1e-18),
    ({1: 1e-18, 3: -1e-18}, 1e-18),
    ({1: 1e-18}, 0.0),
])
def test_bad_bands_fail(bands, source):
    with pytest.raises(spicerun.MeasurementError):
        noise.folded_noise_figure(bands, source, 20e-3, 2400, 0.0, 0.0)


def test_core_left_out_of_the_rf_side():
    devices = spicerun.noise_devices(spicerun.read_raw(CASES / "noise_band_rf.raw"))
    front = noise.front_end(devices)
    assert front["front"] == pytest.approx(25e-18)
    assert front["source"] == pytest.approx(9e-18)
    assert front["core"] == pytest.approx(144e-18)


def test_front_end_needs_one_source():
    devices = spicerun.noise_devices(spicerun.read_raw(CASES / "noise_two_devices.raw"))
    with pytest.raises(spicerun.MeasurementError):
        noise.front_end(devices)
    twice = {"onoise_r.xdrive.rrf": 1e-9, "onoise_rthermal.xdrive.rrf": 1e-9}
    with pytest.raises(spicerun.MeasurementError):
        noise.front_end(twice)


def copy_bands(folder, names):
    """The band cases under the names that the rf deck writes."""
    for name in names:
        (folder / name).write_text((CASES / name.replace("noise_rf", "noise_band_rf")).read_text())


def test_bands_from_the_rawfiles(tmp_path):
    copy_bands(tmp_path, ["noise_rf.raw", "noise_rf3.raw", "noise_rf5.raw"])
    bands = noise.read_bands(tmp_path)
    assert {n: band["front"] for n, band in bands.items()} == {
        1: pytest.approx(25e-18), 3: pytest.approx(9e-18), 5: pytest.approx(9e-18)}
    folded = noise.folded_noise_figure({n: band["front"] for n, band in bands.items()},
                                       bands[1]["source"], 20e-3, 2400, 0.0, 0.0)
    assert folded["nf_dsb_db"] == pytest.approx(10 * math.log10((25 + 1 + 9 / 25) / 9), rel=1e-12)


def test_missing_harmonic_run_fails(tmp_path):
    copy_bands(tmp_path, ["noise_rf.raw", "noise_rf3.raw"])
    with pytest.raises(spicerun.MeasurementError, match="noise_rf5.raw"):
        noise.read_bands(tmp_path)


@pytest.mark.parametrize("bad", ["noise_garbled.raw", "noise_truncated.raw", "noise_wrong_total.raw"])
def test_garbled_harmonic_run_fails(tmp_path, bad):
    copy_bands(tmp_path, ["noise_rf.raw", "noise_rf5.raw"])
    (tmp_path / "noise_rf3.raw").write_text((CASES / bad).read_text())
    with pytest.raises(spicerun.MeasurementError, match="noise_rf3.raw"):
        noise.read_bands(tmp_path)


def test_missing_fundamental_run_fails(tmp_path):
    copy_bands(tmp_path, ["noise_rf3.raw", "noise_rf5.raw"])
    with pytest.raises(spicerun.MeasurementError, match="noise_rf.raw"):
        noise.read_bands(tmp_path)
