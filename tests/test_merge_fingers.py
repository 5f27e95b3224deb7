from pathlib import Path

import pytest

from mobius_vane.merge_fingers import main, merge_file
from mobius_vane.netlist import NetlistError, spice_number

CASES = Path(__file__).parent / "cases"


def device_lines(path):
    lines = {}
    for line in path.read_text().splitlines():
        words = line.split()
        if words and words[0].startswith("X"):
            parameters = dict(word.split("=", 1) for word in words if "=" in word)
            lines[words[0]] = {"nets": words[1:5], "model": words[5], "parameters": parameters}
    return lines


@pytest.fixture
def merged(tmp_path):
    target = tmp_path / "merged.spice"
    merge_file(CASES / "merge_fingers.spice", target)
    return target


# KNOWN FINGERS

def test_parallel_fingers_become_one_device(merged):
    devices = device_lines(merged)
    assert sorted(devices) == ["X0", "X2", "X3"]
    bypass = devices["X0"]["parameters"]
    assert bypass["ng"] == "3"
    assert spice_number(bypass["w"]) == pytest.approx(15e-6)
    assert bypass["rfmode"] == "1"
    assert bypass["l"] == "0.13u"


def test_a_turned_finger_adds_its_areas_to_the_right_side(merged):
    # X1 runs out to in, so its source side (as, ps) lies on in, the drain of X0
    bypass = device_lines(merged)["X0"]
    assert bypass["nets"] == ["in", "gate", "out", "vss"]
    assert spice_number(bypass["parameters"]["ad"]) == pytest.approx((1 + 30 + 100) * 1e-12)
    assert spice_number(bypass["parameters"]["as"]) == pytest.approx((3 + 10 + 300) * 1e-12)
    assert spice_number(bypass["parameters"]["pd"]) == pytest.approx((2 + 40 + 200) * 1e-6)
    assert spice_number(bypass["parameters"]["ps"]) == pytest.approx((4 + 20 + 400) * 1e-6)


def test_shunt_fingers_in_both_orientations(merged):
    shunt = device_lines(merged)["X2"]["parameters"]
    assert shunt["ng"] == "2"
    assert spice_number(shunt["w"]) == pytest.approx(14e-6)
    assert spice_number(shunt["ad"]) == pytest.approx(2e-12)
    assert spice_number(shunt["as"]) == pytest.approx(4e-12)


def test_other_lines_stay_as_they_are(merged):
    text = merged.read_text()
    for line in ("X3 bit_n bit vdd vdd sg13_lv_pmos ad=4p pd=26u as=4p ps=26u w=13u l=0.13u pre_layout=0",
                 "Cw0 in out 1.4e-14", "Cw1 tank vss 4.5e-15", ".subckt test in out tank gate bit vdd vss",
                 ".ends test"):
        assert line in text.splitlines()


# BAD INPUT

def test_garbled_device_line_fails(tmp_path):
    with pytest.raises(NetlistError, match="cannot read '5x'"):
        merge_file(CASES / "merge_garbled.spice", tmp_path / "out.spice")


def test_missing_file_fails(tmp_path):
    with pytest.raises(NetlistError, match="missing"):
        merge_file(tmp_path / "absent.spice", tmp_path / "out.spice")


def test_missing_width_fails(tmp_path):
    source = tmp_path / "no_width.spice"
    source.write_text("X0 in gate out vss sg13_lv_nmos ad=1p pd=2u as=3p ps=4u l=0.13u\n")
    with pytest.raises(NetlistError, match="no w="):
        merge_file(source, tmp_path / "out.spice")


def test_command_line_reports_failure(tmp_path, capsys):
    assert main([str(tmp_path / "absent.spice"), "--output", str(tmp_path / "merged")]) == 1
    assert "missing" in capsys.readouterr().err
