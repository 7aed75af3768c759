import math
import os
import random
import re
import subprocess
import sys

import pytest

import search

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
CASES = os.path.join(ROOT, "tests", "cases")
SEARCH = os.path.join(ROOT, "trim", "search.py")


def linear(step, crossing):
    return lambda code: step * (code - crossing)


def case(name):
    with open(os.path.join(CASES, name)) as text:
        return text.read()


# search on measure(code)

@pytest.mark.parametrize("crossing, best", [(13.4, 13), (13.6, 14), (13.45, 13), (13.55, 14)])
def test_crossing_near_either_code(crossing, best):
    assert search.search_code(linear(1.5, crossing)) == best


def test_known_linear_offset():
    # 7.0 mV before trim in 1.5 mV steps is cancelled best at code 11 (-0.5 mV)
    measure = lambda code: 1.5 * (code - 16) + 7.0
    code = search.search_code(measure)
    assert code == 11
    assert measure(code) == pytest.approx(-0.5)


def test_negative_offset_before_trim():
    measure = lambda code: 1.5 * (code - 16) - 10.0
    assert search.search_code(measure) == 23


@pytest.mark.parametrize("crossing, best", [(-5.0, 0), (0.2, 0), (30.9, 31), (40.0, 31)])
def test_range_ends(crossing, best):
    assert search.search_code(linear(1.5, crossing)) == best


def test_step_size_does_not_move_the_code():
    assert search.search_code(linear(3.0, 20.3)) == search.search_code(linear(1.5, 20.3)) == 20


def test_residual_within_half_step():
    for tenth in range(-30, 341):
        crossing = tenth / 10
        code = search.search_code(linear(1.5, crossing))
        best = min(range(32), key=lambda c: abs(c - crossing))
        assert abs(code - crossing) == pytest.approx(abs(best - crossing))


def staircase(steps, before_trim):
    levels = [0.0]
    for step in steps:
        levels.append(levels[-1] + step)
    return lambda code: levels[code] - levels[16] + before_trim


def test_monotonic_dac_with_mismatch():
    # step spread of 5 %, a little above the DAC's own spread in mismatch samples
    generator = random.Random(7)
    for _ in range(300):
        steps = [1.5 * (1 + 0.05 * generator.gauss(0, 1)) for _ in range(31)]
        measure = staircase(steps, generator.uniform(-20, 20))
        code = search.search_code(measure)
        best = min(range(32), key=lambda c: abs(measure(c)))
        assert abs(measure(code)) == pytest.approx(abs(measure(best)))


def falling_carry(before_trim):
    steps = [1.5] * 31
    steps[15] = -0.5
    return staircase(steps, before_trim)


@pytest.mark.parametrize("before_trim", [-0.9, -0.5, 0.0, 0.4])
def test_falling_carry_stays_within_half_step(before_trim):
    measure = falling_carry(before_trim)
    assert abs(measure(search.search_code(measure))) <= 0.75 + 1e-9


@pytest.mark.xfail(strict=True, reason="the search assumes a monotonic DAC, and with a falling step at the "
                                       "major carry it can end next to the best code")
@pytest.mark.parametrize("before_trim", [-0.9, -0.5, 0.0, 0.4])
def test_falling_carry_finds_best_code(before_trim):
    measure = falling_carry(before_trim)
    best = min(range(32), key=lambda c: abs(measure(c)))
    assert search.search_code(measure) == best


def test_measurements_counted():
    calls = []

    def measure(code):
        calls.append(code)
        return 1.5 * (code - 9.3)

    search.search_code(measure)
    assert len(calls) == len(set(calls)) <= 6


def test_non_finite_measurement_fails():
    with pytest.raises(search.TrimError):
        search.search_code(lambda code: math.nan if code == 8 else 1.5 * (code - 9.3))


# worst of the two LO phases

@pytest.mark.parametrize("values, expected", [((1.0, -3.0), 3.0), ((-3.0, 1.0), 3.0),
                                              ((2.5, 0.5), 2.5), ((0.5, 2.5), 2.5)])
def test_worst_magnitude(values, expected):
    assert search.worst(values) == expected


class PhaseChannel(search.Channel):
    """Offsets of a linear channel with a fixed split between the LO phases."""

    def __init__(self, split):
        super().__init__(session=None)
        self.split = split

    def offset(self, code, phase):
        drift = 0.02 * (self.temp - 27)
        first, second = self.split
        return 1.5 * (code - 16) + 4.1 + drift + (first if phase == search.PHASES[0] else second)


@pytest.mark.parametrize("split", [(0.3, -0.3), (-0.3, 0.3)])
def test_phases_in_both_orders(split):
    figures = search.trim(PhaseChannel(split), 125.0, 1.62)
    assert figures["code"] == 13
    assert figures["residual_mv"] == pytest.approx(0.7)
    assert figures["trimmed_mv"] == pytest.approx(abs(-0.4 + 1.96) + 0.3)
    assert figures["untrimmed_mv"] == pytest.approx(4.1 + 1.96 + 0.3)


# ngspice output

def test_output_read():
    text = case("trim_op_ok.log")
    search.check_output(text, "op")
    assert search.parse_value(text, "offset") == pytest.approx(-1.0003e-4)
    assert search.parse_value(text, "common") == pytest.approx(0.45)


@pytest.mark.parametrize("name", ["trim_op_garbled.log", "trim_op_nan.log", "trim_op_missing.log"])
def test_unreadable_output_fails(name):
    with pytest.raises(search.TrimError):
        search.parse_value(case(name), "offset")


@pytest.mark.parametrize("name", ["trim_op_noconv.log", "trim_op_transient.log"])
def test_failed_op_fails(name):
    with pytest.raises(search.TrimError):
        search.check_output(case(name), "op")


def test_duplicate_value_fails():
    with pytest.raises(search.TrimError):
        search.parse_value("offset = 1e-3\noffset = 2e-3\n", "offset")


# the command as signoff runs it

def run_search(tmp_path, temp=125, vdd=1.62, header="trim_header.spice", extra=(), environment=None):
    env = dict(os.environ)
    env.update({
        "SIGNOFF_DIR": str(tmp_path),
        "SIGNOFF_HEADER": os.path.join(CASES, header),
        "SIGNOFF_NETLIST": os.path.join(CASES, "trim_leaves.spice"),
        "SIGNOFF_TEMP": str(temp),
        "SIGNOFF_VDD": str(vdd),
        "SIGNOFF_CORNER": "tt",
        "SIGNOFF_SEED": "1",
    })
    env.update(environment or {})
    command = [sys.executable, SEARCH, "--channel", os.path.join(CASES, "trim_channel.spice"), *extra]
    return subprocess.run(command, cwd=ROOT, env=env, capture_output=True, text=True)


def figures(stdout):
    values = {}
    for line in stdout.splitlines():
        name, value = line.split(" = ")
        values[name] = float(value)
    return values


def test_channel_known_answer(tmp_path):
    # 4.1 mV before trim, +/-0.3 mV by phase, 1.96 mV of drift at 125 C and -0.9 mV at 1.62 V
    result = run_search(tmp_path)
    assert result.returncode == 0, result.stderr
    values = figures(result.stdout)
    assert list(values) == ["trimmed_mv", "untrimmed_mv", "code", "residual_mv"]
    assert values["code"] == 13
    assert values["residual_mv"] == pytest.approx(0.7, abs=0.01)
    assert values["trimmed_mv"] == pytest.approx(0.96, abs=0.01)
    assert values["untrimmed_mv"] == pytest.approx(5.46, abs=0.01)


def test_channel_trims_at_27c_whatever_the_corner(tmp_path):
    result = run_search(tmp_path, temp=-40, vdd=1.98)
    assert result.returncode == 0, result.stderr
    values = figures(result.stdout)
    assert values["code"] == 13
    assert values["residual_mv"] == pytest.approx(0.7, abs=0.01)
    assert values["trimmed_mv"] == pytest.approx(abs(-0.4 - 1.34 + 0.9) + 0.3, abs=0.01)


def test_lo_running_known_answer(tmp_path):
    # the stand-in's phase term averages out with the lo running, so code 13 leaves -0.4 mV,
    # and 125 C and 1.62 V add 1.96 and -0.9 mV
    result = run_search(tmp_path, extra=["--lo-running"])
    assert result.returncode == 0, result.stderr
    values = figures(result.stdout)
    assert list(values) == ["running_trimmed_mv", "running_untrimmed_mv", "code", "residual_mv"]
    assert values["code"] == 13
    assert values["running_trimmed_mv"] == pytest.approx(0.66, abs=0.01)
    assert values["running_untrimmed_mv"] == pytest.approx(5.16, abs=0.01)


def test_missing_header_fails(tmp_path):
    result = run_search(tmp_path, header="trim_header_absent.spice")
    assert result.returncode != 0
    assert "missing file" in result.stderr
    assert result.stdout == ""


@pytest.mark.parametrize("mode", ["garbled", "nan", "missing", "error", "exit", "latched"])
def test_bad_ngspice_output_fails(tmp_path, mode):
    fake = os.path.join(CASES, "trim_fake_ngspice.py")
    result = run_search(tmp_path, extra=["--ngspice", fake], environment={"FAKE_NGSPICE_MODE": mode})
    assert result.returncode != 0
    assert "trim search failed" in result.stderr
    assert result.stdout == ""


def test_each_operating_point_measured_once(tmp_path):
    # the trim condition is the sample's condition here, so the final offsets are the search's own
    result = run_search(tmp_path, temp=27, vdd=1.8)
    assert result.returncode == 0, result.stderr
    steps = re.findall(r"^# offset_mv = \S+, common_v = \S+ at (.*)$",
                       (tmp_path / "trim.log").read_text(), re.MULTILINE)
    assert len(steps) == len(set(steps)) <= 12


def test_fallback_op_runs_again_with_gmin_stepping(tmp_path):
    fake = os.path.join(CASES, "trim_fake_ngspice.py")
    result = run_search(tmp_path, extra=["--ngspice", fake], environment={"FAKE_NGSPICE_MODE": "fallback_once"})
    assert result.returncode == 0, result.stderr
    log = (tmp_path / "trim.log").read_text()
    assert "again with gmin stepping" in log
    assert figures(result.stdout)["trimmed_mv"] == pytest.approx(1.0)


def test_fallback_with_gmin_stepping_fails(tmp_path):
    fake = os.path.join(CASES, "trim_fake_ngspice.py")
    result = run_search(tmp_path, extra=["--ngspice", fake], environment={"FAKE_NGSPICE_MODE": "fallback_always"})
    assert result.returncode != 0
    assert "transient op" in result.stderr.lower()
    assert result.stdout == ""
