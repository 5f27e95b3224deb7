import os
from pathlib import Path

import numpy as np
import pytest

from mobius_vane.netlist import NetlistError, inductors
from mobius_vane.trim import (CORNER_CAPS, INDUCTOR_GROUPS, cap_area_per_corner, chain_terms, cmim_farads,
                              read_cap_sides, write_caps, write_inductors)

ROOT = Path(__file__).resolve().parents[1]
GRID = 57e9 + 0.5e9 * np.arange(15)


# CAPACITANCE

def test_cmim_area_and_edge():
    # 5 um square: 1.5 fF/um2 x 25 um2 + 40 aF/um x 20 um
    assert cmim_farads(5.0, 1.5e-15) == pytest.approx(38.3e-15, rel=1e-9)
    assert cmim_farads(2.0, 1.65e-15) == pytest.approx(6.6e-15 + 0.32e-15, rel=1e-9)


def test_kit_cap_corners():
    kit = Path(os.environ.get("PDK_ROOT", "/opt/pdk")) / "ihp-sg13g2"
    careas = cap_area_per_corner(kit / CORNER_CAPS)
    assert careas["typ"] == pytest.approx(1.5e-15)
    assert careas["bcs"] == pytest.approx(0.9 * 1.5e-15)
    assert careas["wcs"] == pytest.approx(1.1 * 1.5e-15)


def test_cap_corners_missing_a_section_fail(tmp_path):
    path = tmp_path / "cornerCAP.lib"
    path.write_text(".LIB cap_typ\n.param cap_carea = 1.5E-15\n.ENDL cap_typ\n")
    with pytest.raises(NetlistError, match="bcs and wcs"):
        cap_area_per_corner(path)


# FIGURES

def test_chain_terms_known_steps():
    # bit2 late by 2 deg at 60 GHz and 4 deg at 64 GHz, every state 10 dB down
    # but state 31 at 12 dB, both ports at 15 dB
    s = np.zeros((32, GRID.size, 2, 2), complex)
    s[:, :, 0, 0] = s[:, :, 1, 1] = 10 ** (-15 / 20)
    late = np.interp(GRID, [57e9, 60e9, 64e9], [0.0, 2.0, 4.0])
    for state in range(32):
        lag = 11.25 * state + (late if state >> 2 & 1 else 0.0)
        loss = 12.0 if state == 31 else 10.0
        s[state, :, 1, 0] = 10 ** (-loss / 20) * np.exp(-1j * np.radians(lag))
    terms = chain_terms(GRID, s)
    assert terms["rms_phase_error_deg"] == pytest.approx(np.sqrt(2.0 ** 2 / 2), abs=1e-9)
    assert terms["band_rms_phase_error_deg"] == pytest.approx(np.sqrt(4.0 ** 2 / 2), abs=1e-9)
    assert terms["worst_insertion_loss_db"] == pytest.approx(12.0, abs=1e-9)
    assert terms["return_loss_db"] == pytest.approx(15.0, abs=1e-9)
    gain = np.full(32, -10.0)
    gain[31] = -12.0
    assert terms["rms_gain_error_db"] == pytest.approx(np.std(gain), abs=1e-9)


# WRITING THE VALUES

def test_inductors_written_in_their_wrappers(tmp_path):
    path = tmp_path / "mobius_vane.spice"
    path.write_text((ROOT / "circuits" / "mobius_vane.spice").read_text())
    values = {group: (100 + index) * 1e-12 for index, group in enumerate(INDUCTOR_GROUPS)}
    write_inductors(path, values)
    found = inductors(path)
    for group, members in INDUCTOR_GROUPS.items():
        for stage, name in members:
            assert found[f"{stage}_stage.{name}"] == pytest.approx(values[group])
    assert len(found) == sum(len(members) for members in INDUCTOR_GROUPS.values())


def test_missing_inductor_fails(tmp_path):
    path = tmp_path / "mobius_vane.spice"
    text = (ROOT / "circuits" / "mobius_vane.spice").read_text()
    path.write_text(text.replace("xl_tank tank vss inductor l=", "xl_tonk tank vss inductor l=", 1))
    with pytest.raises(NetlistError, match="not found"):
        write_inductors(path, {group: 100e-12 for group in INDUCTOR_GROUPS})


def test_caps_written_with_their_comment(tmp_path):
    (tmp_path / "circuits").mkdir()
    for leaf in ("pi180", "tee45", "tee11", "tee22", "pi90"):
        (tmp_path / "circuits" / f"{leaf}.spice").write_text((ROOT / "circuits" / f"{leaf}.spice").read_text())
    sides = {group: side for group, side in read_cap_sides(tmp_path).items()}
    sides["tee11 shunt cap"] = 5.0
    write_caps(tmp_path, sides, 1.5e-15)
    assert read_cap_sides(tmp_path)["tee11 shunt cap"] == pytest.approx(5.0)
    line = next(line for line in (tmp_path / "circuits" / "tee11.spice").read_text().splitlines()
                if line.startswith("xcap"))
    assert "w=5.00u l=5.00u" in line
    assert "; 38 fF" in line


def test_residuals_make_the_figures_once():
    from mobius_vane.trim import Trim

    figures = {"phase_errors_deg": np.full((32, 15), 2.0), "gain_errors_db": np.zeros(32),
               "rms_phase_error_deg": 2.0, "band_rms_phase_error_deg": 2.0, "rms_gain_error_db": 0.0,
               "worst_insertion_loss_db": 25.0, "return_loss_db": 12.0, "group_return_loss_db": 12.0,
               "pi180_return_loss_db": 12.0, "pi90_return_loss_db": 12.0}
    trim = Trim.__new__(Trim)
    calls = []
    trim.figures = lambda vector: calls.append(vector) or [("split", "tt", figures)]
    residuals = trim.residuals(np.zeros(1), 3.0)
    assert len(calls) == 1
    # 32 x 15 phase errors of 2 deg at 4 deg aim over sqrt(15), 32 gain errors, then 5 margins
    assert residuals[:480] == pytest.approx(np.full(480, 0.5 / np.sqrt(15)))
    assert residuals[-5:] == pytest.approx([3.0 * 2.0, 0, 0, 0, 0])
