import math
import re
import subprocess
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parent.parent
CASES = ROOT / "tests" / "cases"


def margin(dc_gain, poles):
    """Phase margin in degrees of dc_gain / prod(1 + j f / p), by bisection on |T| = 1."""
    def magnitude(f):
        return dc_gain / math.prod(math.hypot(1, f / p) for p in poles)

    low, high = 1.0, 1e12
    for _ in range(200):
        middle = math.sqrt(low * high)
        low, high = (middle, high) if magnitude(middle) > 1 else (low, middle)
    return 180 - sum(math.degrees(math.atan(low / p)) for p in poles)


def run_bench(case, folder):
    bench = (ROOT / "benches" / "loop.sp").read_text()
    injection = bench[bench.index("* Each loop is broken"):]
    deck = "loop bench on known loops\n" + (CASES / case).read_text() + injection
    (folder / "loop.sp").write_text(deck)
    result = subprocess.run(["ngspice", "-b", "loop.sp"], cwd=folder, capture_output=True, text=True)
    assert result.returncode == 0, result.stdout + result.stderr
    return dict(re.findall(r"^(\w+) = (\S+)$", result.stdout, re.MULTILINE))


@pytest.fixture(scope="module")
def printed(tmp_path_factory):
    return run_bench("loop_two_pole.spice", tmp_path_factory.mktemp("loop"))


@pytest.fixture(scope="module")
def positive(tmp_path_factory):
    return run_bench("loop_positive_cm.spice", tmp_path_factory.mktemp("positive"))


def test_differential_margin_known_answer(printed):
    # 2 x 250 into 10 kohm through 100 ohm
    expected = margin(500 * 10 / 10.1, [1e6, 400e6])
    assert float(printed["pm_dm_deg"]) == pytest.approx(expected, abs=0.5)


def test_common_mode_margin_known_answer(printed):
    expected = margin(100 * 10 / 10.1, [10e6, 200e6])
    assert float(printed["pm_cm_deg"]) == pytest.approx(expected, abs=0.5)


def test_margins_differ_by_loop(printed):
    # a swapped break would report one loop's margin for both
    assert abs(float(printed["pm_dm_deg"]) - float(printed["pm_cm_deg"])) > 5


def test_negative_feedback_signs(printed):
    assert float(printed["dm_feedback_sign"]) == 1
    assert float(printed["cm_feedback_sign"]) == 1


def test_positive_feedback_has_no_margin(positive):
    # the common-mode loop alone is inverted, so the differential one keeps its margin
    assert float(positive["cm_feedback_sign"]) == -1
    assert float(positive["pm_cm_deg"]) == 0
    assert float(positive["dm_feedback_sign"]) == 1
    assert float(positive["pm_dm_deg"]) == pytest.approx(margin(500 * 10 / 10.1, [1e6, 400e6]), abs=0.5)
