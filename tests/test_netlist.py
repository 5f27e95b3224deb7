from pathlib import Path

import pytest

from mobius_vane.netlist import NetlistError, inductors, oversized_inductors, spice_number

ROOT = Path(__file__).resolve().parents[1]
CASES = ROOT / "tests" / "cases"


# NUMBERS

@pytest.mark.parametrize("text, value", [("480.0p", 480e-12), ("1n", 1e-9), ("5e-12", 5e-12), ("2MEG", 2e6),
                                         ("300pH", 300e-12)])
def test_spice_numbers(text, value):
    assert spice_number(text) == pytest.approx(value)


@pytest.mark.parametrize("text", ["", "p480", "4.8.0p", "480x"])
def test_garbled_numbers_fail(text):
    with pytest.raises(NetlistError):
        spice_number(text)


# INDUCTOR SIZE

def test_every_inductor_of_the_chain_is_drawable():
    found = inductors(ROOT / "circuits" / "mobius_vane.spice")
    # five wrappers: six inductors in each pi stage, five in each T stage
    assert len(found) == 2 * 6 + 3 * 5
    assert oversized_inductors(ROOT / "circuits" / "mobius_vane.spice") == {}


def test_a_one_nanohenry_tank_is_rejected():
    assert oversized_inductors(CASES / "inductor_over_limit.spice") == {"tee11_stage.xl_tank": pytest.approx(1e-9)}


def test_an_inductor_at_the_limit_passes(tmp_path):
    path = tmp_path / "edge.spice"
    path.write_text(".subckt edge a b\nxl a b inductor l=500p\n.ends edge\n")
    assert oversized_inductors(path) == {}


def test_inductor_without_value_fails():
    with pytest.raises(NetlistError, match="no single l="):
        inductors(CASES / "inductor_no_value.spice")


def test_missing_netlist_fails(tmp_path):
    with pytest.raises(NetlistError, match="missing"):
        inductors(tmp_path / "absent.spice")
