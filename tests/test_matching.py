import os

import pytest

import matching

CASES = os.path.join(os.path.dirname(os.path.abspath(__file__)), "cases")


def test_couplings_sum_both_orders():
    found = matching.couplings(os.path.join(CASES, "couplings.spice"))
    assert found[("lop", "bbp")] == pytest.approx(1.5)
    assert found[("lop", "bbn")] == pytest.approx(1.25)
    assert found[("lon", "bbp")] == pytest.approx(2.0)
    assert found[("lop", "mix_p")] == pytest.approx(3.0)
    assert found[("lop", "mix_n")] == pytest.approx(0.1)
    assert found[("lon", "mix_p")] == pytest.approx(0.2)
    assert found[("lon", "mix_n")] == pytest.approx(4.0)


def test_couplings_garbled_value_fails():
    with pytest.raises(SystemExit):
        matching.couplings(os.path.join(CASES, "couplings_garbled.spice"))


def test_couplings_missing_net_fails(tmp_path):
    netlist = tmp_path / "no_lo.spice"
    netlist.write_text("C0 bbp bbn 1e-15\nC1 mix_p mix_n 1e-15\n")
    with pytest.raises(SystemExit):
        matching.couplings(str(netlist))


def part(name, x0, x1, y0=0.0, y1=1.0):
    return (name, x0, y0, x1, y1)


def test_abba_row_is_common_centroid():
    parts = [part("a", -2, -1), part("b", -1, 0), part("b", 0, 1), part("a", 1, 2)]
    [(name, kind, offset, halves)] = matching.matched_sets(parts, [("pair", ["a"], ["b"])], [])
    assert offset == pytest.approx(0.0)
    assert halves == pytest.approx(3.0)


def test_abab_row_is_offset():
    parts = [part("a", -2, -1), part("b", -1, 0), part("a", 0, 1), part("b", 1, 2)]
    [(name, kind, offset, halves)] = matching.matched_sets(parts, [("pair", ["a"], ["b"])], [])
    assert offset == pytest.approx(1.0)


def test_mirror_error():
    parts = [part("p", -3, -1), part("n", 1, 3, 0.5, 1.5)]
    [(name, kind, error, apart)] = matching.matched_sets(parts, [], [("pair", ["p"], ["n"])])
    assert error == pytest.approx(0.5)
    assert apart == pytest.approx(4.0)


def test_missing_part_fails():
    with pytest.raises(SystemExit):
        matching.matched_sets([part("a", 0, 1)], [("pair", ["a"], ["b"])], [])
