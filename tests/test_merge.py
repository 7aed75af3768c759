import os
import subprocess
import sys

import pytest

import merge_fingers

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
CASES = os.path.join(ROOT, "tests", "cases")
SCRIPT = os.path.join(ROOT, "layout", "merge_fingers.py")


def case(name):
    with open(os.path.join(CASES, name)) as text:
        return text.readlines()


def instances(lines):
    found = {}
    for line in lines:
        words = line.split()
        if words and words[0].startswith("X") and "fet" in line:
            values = dict(word.split("=") for word in words[6:])
            found[words[0]] = {"nets": words[1:5], "model": words[5],
                               **{key: float(value) for key, value in values.items()}}
    return found


def run(source, target):
    return subprocess.run([sys.executable, SCRIPT, source, target], capture_output=True, text=True)


# merging

def test_fingers_summed():
    output, summary = merge_fingers.merge(case("merge_fingers.spice"))
    devices = instances(output)
    assert sorted(devices) == ["X0", "X4"]
    assert summary == {"mos_in": 7, "dummies": 2, "mos_out": 2}

    nfet = devices["X0"]
    assert nfet["nets"] == ["out", "a", "vss", "vss"]
    assert nfet["w"] == pytest.approx(6)
    assert nfet["nf"] == 3
    assert nfet["l"] == pytest.approx(0.15)

    pfet = devices["X4"]
    assert pfet["w"] == pytest.approx(8)
    assert pfet["nf"] == 2
    assert (pfet["ad"], pfet["as"], pfet["pd"], pfet["ps"]) == pytest.approx((2.32, 2.32, 17.16, 17.16))


def test_swapped_finger_brings_its_junctions_to_the_other_side():
    # X1 has vss as its drain, so its ad and pd belong to the merged device's source
    nfet = instances(merge_fingers.merge(case("merge_fingers.spice"))[0])["X0"]
    assert nfet["ad"] == pytest.approx(0.58 + 0.6 + 0.3)
    assert nfet["as"] == pytest.approx(0.3 + 0.4 + 0.58)
    assert nfet["pd"] == pytest.approx(4.58 + 4.6 + 2.3)
    assert nfet["ps"] == pytest.approx(2.3 + 2.4 + 4.58)


def test_other_lines_untouched_and_in_order():
    lines = case("merge_fingers.spice")
    output, _ = merge_fingers.merge(lines)
    kept = [line for line in lines if not (line.startswith("X") and "fet" in line) and not line.startswith("+ as")]
    assert [line for line in output if not (line.startswith("X") and "fet" in line)] == kept
    assert output[0] == lines[0]
    assert output[-1] == ".ends cell\n"
    assert "Cw1 a b\n" in output and "+ 2.25e-16\n" in output
    assert output.index("+ 2.25e-16\n") == output.index("Cw1 a b\n") + 1


def test_capacitance_unchanged():
    lines = case("merge_fingers.spice")
    output, _ = merge_fingers.merge(lines)
    assert [line for line in output if line.startswith("C")] == [line for line in lines if line.startswith("C")]


def test_shorted_dummies_dropped():
    output, _ = merge_fingers.merge(case("merge_fingers.spice"))
    assert not any(line.startswith(("X2 ", "X8 ")) for line in output)
    assert all(len(set(device["nets"])) > 1 for device in instances(output).values())


def test_different_length_model_or_nets_kept_apart():
    output, summary = merge_fingers.merge(case("merge_distinct.spice"))
    devices = instances(output)

    # X5 spells the same length as X0 with a suffix and joins it
    assert sorted(devices) == ["X0", "X1", "X2", "X3", "X4"]
    assert devices["X0"]["nf"] == 2 and devices["X0"]["w"] == pytest.approx(4)
    assert devices["X1"]["l"] == pytest.approx(0.3) and "nf" not in devices["X1"]
    assert devices["X2"]["model"] == "sky130_fd_pr__nfet_01v8_lvt" and "nf" not in devices["X2"]
    assert summary["mos_out"] == 5


def test_merging_twice_changes_nothing():
    once, _ = merge_fingers.merge(case("merge_fingers.spice"))
    twice, _ = merge_fingers.merge(once)
    assert twice == once


def test_suffixes():
    assert merge_fingers.number("2.17388k") == pytest.approx(2173.88)
    assert merge_fingers.number("150m") == pytest.approx(0.15)
    assert merge_fingers.number("1.5e-15") == pytest.approx(1.5e-15)
    assert merge_fingers.number("3meg") == pytest.approx(3e6)


# failures

@pytest.mark.parametrize("name, message", [
    ("merge_garbled_nets.spice", "four nets"),
    ("merge_garbled_value.spice", "no number"),
    ("merge_garbled_length.spice", "has no l"),
    ("merge_garbled_multiplier.spice", "parameter m"),
    ("merge_garbled_word.spice", "unread word"),
    ("merge_garbled_element.spice", "kit model"),
    ("merge_short_perimeter.spice", "under its width"),
])
def test_garbled_mos_line_fails(tmp_path, name, message):
    target = tmp_path / "merged.spice"
    target.write_text("an older netlist\n")
    result = run(os.path.join(CASES, name), str(target))
    assert result.returncode != 0
    assert message in result.stderr
    assert not target.exists()


def test_missing_input_fails(tmp_path):
    target = tmp_path / "merged.spice"
    result = run(str(tmp_path / "absent.spice"), str(target))
    assert result.returncode != 0
    assert not target.exists()


def test_netlist_without_mos_fails(tmp_path):
    source = tmp_path / "empty.spice"
    source.write_text(".subckt cell a b\nC0 a b 1f\n.ends cell\n")
    result = run(str(source), str(tmp_path / "merged.spice"))
    assert result.returncode != 0
    assert "no MOS" in result.stderr


def test_command_writes_the_merged_netlist(tmp_path):
    target = tmp_path / "merged" / "cell.spice"
    result = run(os.path.join(CASES, "merge_fingers.spice"), str(target))
    assert result.returncode == 0, result.stderr
    assert "7 MOS instances merged into 2, 2 shorted dummies dropped" in result.stdout
    assert sorted(instances(target.read_text().splitlines(keepends=True))) == ["X0", "X4"]
