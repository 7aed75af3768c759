import re
import subprocess
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parent.parent
CASES = ROOT / "tests" / "cases"


def run_bench(case, folder, **params):
    """The dacstep bench's code pins and control section on a stand-in for the channel."""
    bench = (ROOT / "benches" / "dacstep.sp").read_text()
    circuit = (CASES / case).read_text()
    for name, value in params.items():
        circuit, count = re.subn(r"^\.param %s = .*$" % name, ".param %s = %s" % (name, value),
                                 circuit, flags=re.MULTILINE)
        assert count == 1, name
    deck = "dacstep bench on known dacs\n" + circuit + bench[bench.index("* code pins"):]
    (folder / "dacstep.sp").write_text(deck)
    result = subprocess.run(["ngspice", "-b", "dacstep.sp"], cwd=folder, capture_output=True, text=True)
    printed = {name: float(value) for name, value
               in re.findall(r"^(\w+) = (\S+)$", result.stdout, re.MULTILINE)}
    return result, printed


@pytest.fixture
def bench(tmp_path):
    def run(case="dacstep_binary.spice", **params):
        result, printed = run_bench(case, tmp_path, **params)
        assert result.returncode == 0, result.stdout + result.stderr
        assert not re.search(r"^\s*error", result.stdout + result.stderr, re.IGNORECASE | re.MULTILINE)
        return printed
    return run


def test_ideal_dac_has_no_step_error(bench):
    printed = bench()
    assert printed["step_error_mv"] == pytest.approx(0, abs=1e-9)
    assert printed["step_min_mv"] == pytest.approx(1.5, abs=1e-9)
    assert printed["step_max_mv"] == pytest.approx(1.5, abs=1e-9)


def test_midscale_is_code_10000(bench):
    # -20 mV plus 16 steps of 1.5 mV
    assert bench(offset="-20m")["offset_midscale_mv"] == pytest.approx(4.0, abs=1e-9)


def test_twice_the_step(bench):
    printed = bench(lsb="3m")
    assert printed["step_error_mv"] == pytest.approx(1.5, abs=1e-9)
    assert printed["step_min_mv"] == pytest.approx(3.0, abs=1e-9)


def test_falling_steps(bench):
    printed = bench(lsb="-1.5m")
    assert printed["step_error_mv"] == pytest.approx(3.0, abs=1e-9)
    assert printed["step_max_mv"] == pytest.approx(-1.5, abs=1e-9)


def test_wide_step_at_the_top_bit(bench):
    # 16 + 1 against 15: one step of two lsb from 01111 to 10000
    printed = bench(weight4=17)
    assert printed["step_error_mv"] == pytest.approx(1.5, abs=1e-9)
    assert printed["step_max_mv"] == pytest.approx(3.0, abs=1e-9)
    assert printed["step_min_mv"] == pytest.approx(1.5, abs=1e-9)
    assert printed["worst_step_code"] == 15


def test_narrow_step_at_the_top_bit(bench):
    printed = bench(weight4=15)
    assert printed["step_error_mv"] == pytest.approx(1.5, abs=1e-9)
    assert printed["step_min_mv"] == pytest.approx(0.0, abs=1e-9)
    assert printed["step_max_mv"] == pytest.approx(1.5, abs=1e-9)
    assert printed["worst_step_code"] == 15


def test_wide_step_at_a_low_bit(bench):
    # 2 + 1 against 1: from 00001 to 00010, and again every fourth code
    printed = bench(weight1=3)
    assert printed["step_error_mv"] == pytest.approx(1.5, abs=1e-9)
    assert printed["step_max_mv"] == pytest.approx(3.0, abs=1e-9)
    assert printed["worst_step_code"] in range(1, 31, 4)


def test_dead_bit(bench):
    # bit 2 gives nothing: 00011 to 00100 falls by three lsb, 00111 to 01000 rises by five
    printed = bench(weight2=0)
    assert printed["step_error_mv"] == pytest.approx(6.0, abs=1e-9)
    assert printed["step_min_mv"] == pytest.approx(-4.5, abs=1e-9)
    assert printed["step_max_mv"] == pytest.approx(7.5, abs=1e-9)
    assert printed["worst_step_code"] in range(3, 31, 4)


def test_dead_dac(bench):
    printed = bench(lsb="0")
    assert printed["step_error_mv"] == pytest.approx(1.5, abs=1e-9)
    assert printed["step_max_mv"] == pytest.approx(0.0, abs=1e-9)


def test_unmeasured_output_fails(tmp_path):
    result, printed = run_bench("dacstep_no_output.spice", tmp_path)
    assert re.search(r"^\s*error", result.stdout + result.stderr, re.IGNORECASE | re.MULTILINE)
    assert printed["step_error_mv"] > 1e20
