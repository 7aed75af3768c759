import math
from pathlib import Path

import pytest

import s11_post

CASES = Path(__file__).parent / "cases"


def s11_of(name):
    return s11_post.s11_max_db(*s11_post.read_port(CASES / name))


def test_a_100_ohm_port_is_minus_9p54_db():
    assert s11_of("s11_port_100ohm.txt") == pytest.approx(20 * math.log10(1 / 3), abs=1e-3)


@pytest.mark.parametrize("name", ["s11_port_worst_low.txt", "s11_port_worst_high.txt"])
def test_the_worst_point_wins_at_either_band_edge(name):
    assert s11_of(name) == pytest.approx(20 * math.log10(1 / 3), abs=1e-3)


@pytest.mark.parametrize("name", ["absent.txt", "s11_port_garbled.txt", "s11_port_narrow.txt",
                                  "noise_two_devices.raw"])
def test_bad_port_files_fail(name):
    with pytest.raises(s11_post.PortFileError):
        s11_post.read_port(CASES / name)
