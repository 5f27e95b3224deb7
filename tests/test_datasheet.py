import json
from pathlib import Path

import numpy as np
import pytest

from mobius_vane import datasheet
from mobius_vane.array_budget import limit_gains, scan_loss
from mobius_vane.datasheet import DatasheetError
from mobius_vane.sparams import CHAIN_FREQUENCIES, MODEL_HEADER

ROOT = Path(__file__).resolve().parents[1]

LIMITS = '''
kind = "models"
kit = "ihp-sg13g2"

[[corner]]
name = "tt"
process = "tt"
vdd = 1.2
temp = 27

[[corner]]
name = "ss"
process = "ss"
vdd = 1.08
temp = -20

[[spec]]
name = "rms_phase_error"
figure = "chain.rms_phase_error_deg"
max = 8
unit = "deg"

[[spec]]
name = "supply_current"
figure = "idle.supply_current_na"
max = 50
unit = "nA"
corners = ["tt"]

[[spec]]
name = "model_agreement"
figure = "model.rms_phase_difference_deg"
max = 2
unit = "deg"

[[spec]]
name = "return_loss_stretch"
figure = "chain.input_return_loss_db"
min = 10
unit = "dB"
stretch = true
'''

VALUES = """row,where,value,unit,netlist
rms_phase_error,tt,0.85,deg,schematic
rms_phase_error,ss,0.80,deg,schematic
supply_current,tt,19.4,nA,schematic
return_loss_stretch,tt,15.0,dB,schematic
return_loss_stretch,ss,15.1,dB,schematic
"""

REPORT = {
    "verdict": "OPEN",
    "inputs": {},
    "checks": {"spec": {
        "items": [
            {"name": "rms_phase_error", "status": "pass", "text": "0.85 deg (at most 8) at tt"},
            {"name": "supply_current", "status": "pass", "text": "19.4 nA (at most 50) at tt"},
            {"name": "model_agreement", "status": "fail", "text": "there is no [[bench]] named model yet",
             "pending": "no figure yet"},
        ],
        "notes": ["stretch row return_loss_stretch, met on the schematic: 15.0 dB (at least 10) at tt"],
    }},
}

SIM_LOG = """$ signoff sim signoff/x.toml idle --corner tt,ss --samples 0 -j 2 --out build/datasheet/idle
started 2026-12-20 21:15 UTC
idle tt: supply_current_na=19.4, supply_current_state=0
idle ss: supply_current_na=1.7, supply_current_state=31
row supply_current, missed on the schematic: 19.4 nA (at most 10) at tt; 2 values
Not a sign-off. Schematic of pi180; runs in build/datasheet/idle/spec
exit status 1
"""


@pytest.fixture
def signoff_run(tmp_path):
    """A sign-off folder and a project root with one configuration."""
    (tmp_path / "signoff").mkdir()
    (tmp_path / "signoff" / "x.limits.toml").write_text(LIMITS)
    (tmp_path / "signoff" / "x.toml").write_text('include = "signoff/x.limits.toml"\n')
    folder = tmp_path / "build" / "signoff" / "x"
    (folder / "spec").mkdir(parents=True)
    (folder / "report.json").write_text(json.dumps(REPORT))
    (folder / "spec" / "values.csv").write_text(VALUES)
    return tmp_path


# SIGN-OFF FILES

def test_rows_read_with_status_and_corner_cells(signoff_run):
    run = datasheet.read_signoff(signoff_run / "build" / "signoff", "x", signoff_run)
    rows = {row["name"]: row for row in run.config["rows"]}

    assert datasheet.signoff_cells(run, rows["rms_phase_error"], ["tt", "ss"]) == (["0.85", "0.80"], "met")
    assert datasheet.signoff_cells(run, rows["supply_current"], ["tt", "ss"]) == (["19.40", "not held"], "met")
    assert datasheet.signoff_cells(run, rows["model_agreement"], ["tt", "ss"]) == (
        ["not measured", "not measured"], "open")
    assert run.statuses["return_loss_stretch"]["status"] == "pass"
    assert datasheet.limit_text(rows["return_loss_stretch"]) == "at least 10 dB (stretch)"


def test_passed_row_without_a_figure_fails(signoff_run):
    values = signoff_run / "build" / "signoff" / "x" / "spec" / "values.csv"
    values.write_text(VALUES.replace("rms_phase_error,ss,0.80,deg,schematic\n", ""))
    run = datasheet.read_signoff(signoff_run / "build" / "signoff", "x", signoff_run)

    with pytest.raises(DatasheetError, match="no figure at ss"):
        datasheet.signoff_cells(run, run.config["rows"][0], ["tt", "ss"])


def test_failed_row_with_figures_is_missed(signoff_run):
    report = json.loads(json.dumps(REPORT))
    report["checks"]["spec"]["items"][0] = {"name": "rms_phase_error", "status": "fail", "text": "9 deg at ss"}
    (signoff_run / "build" / "signoff" / "x" / "report.json").write_text(json.dumps(report))
    run = datasheet.read_signoff(signoff_run / "build" / "signoff", "x", signoff_run)

    assert datasheet.signoff_cells(run, run.config["rows"][0], ["tt", "ss"])[1] == "missed"


@pytest.mark.parametrize("text, message", [
    ("{not json", "not readable as JSON"),
    (json.dumps({**REPORT, "verdict": "PARTIAL"}), "verdict 'PARTIAL'"),
    (json.dumps({"verdict": "PASS", "checks": {}}), "no spec check"),
])
def test_garbled_report_fails(signoff_run, text, message):
    (signoff_run / "build" / "signoff" / "x" / "report.json").write_text(text)

    with pytest.raises(DatasheetError, match=message):
        datasheet.read_signoff(signoff_run / "build" / "signoff", "x", signoff_run)


def test_row_missing_from_report_fails(signoff_run):
    report = json.loads(json.dumps(REPORT))
    del report["checks"]["spec"]["items"][1]
    (signoff_run / "build" / "signoff" / "x" / "report.json").write_text(json.dumps(report))

    with pytest.raises(DatasheetError, match="no status for row supply_current"):
        datasheet.read_signoff(signoff_run / "build" / "signoff", "x", signoff_run)


def test_missing_report_fails(signoff_run):
    (signoff_run / "build" / "signoff" / "x" / "report.json").unlink()

    with pytest.raises(DatasheetError, match="report.json is missing"):
        datasheet.read_signoff(signoff_run / "build" / "signoff", "x", signoff_run)


@pytest.mark.parametrize("line, message", [
    ("rms_phase_error,ss,0.8x,deg,schematic", "cannot read '0.8x'"),
    ("rms_phase_error,ss,nan,deg,schematic", "not finite"),
    ("rms_phase_error,ss,0.8,deg", "4 fields"),
    ("rms_phase_error,tt,0.9,deg,schematic", "appears twice"),
])
def test_garbled_values_fail(tmp_path, line, message):
    path = tmp_path / "values.csv"
    path.write_text("row,where,value,unit,netlist\nrms_phase_error,tt,0.85,deg,schematic\n" + line + "\n")

    with pytest.raises(DatasheetError, match=message):
        datasheet.read_values(path)


def test_values_header_and_sample_detail(tmp_path):
    path = tmp_path / "values.csv"
    path.write_text('row,where,value,unit,netlist\nmismatch_yield,"ss, mean of 40 samples",1.0,,schematic\n')
    assert datasheet.read_values(path)[("mismatch_yield", "ss")]["detail"] == "mean of 40 samples"

    path.write_text("row,corner,value\nrms_phase_error,tt,0.85\n")
    with pytest.raises(DatasheetError, match="header"):
        datasheet.read_values(path)


# OWN RUNS

def write_sim(tmp_path, log=SIM_LOG):
    folder = tmp_path / "build" / "datasheet" / "idle" / "spec"
    folder.mkdir(parents=True, exist_ok=True)
    (folder / "values.csv").write_text(
        "row,where,value,unit,netlist\nsupply_current,tt,19.4,nA,schematic\nsupply_current,ss,1.7,nA,schematic\n")
    path = tmp_path / "idle.log"
    path.write_text(log)
    return path


def test_sim_log_with_a_missed_row_is_read(tmp_path):
    run = datasheet.read_sim_log(write_sim(tmp_path), tmp_path)

    assert run.started == "2026-12-20 21:15 UTC"
    assert run.verdicts == {"supply_current": "missed"}
    assert run.values[("supply_current", "ss")]["value"] == 1.7
    assert datasheet.printed_figure(run, "idle", "ss", "supply_current_state") == 31


@pytest.mark.parametrize("change, message", [
    (("exit status 1\n", ""), "no exit status"),
    (("exit status 1", "exit status 2"), "status 2"),
    (("idle ss: supply_current_na=1.7, supply_current_state=31\n", ""), "idle at ss: no result"),
    (("idle ss: supply_current_na=1.7, supply_current_state=31", "idle ss: failed: ngspice stopped"),
     "idle at ss"),
    (("started 2026-12-20 21:15 UTC\n", ""), "second line"),
    (("Not a sign-off.", "Not signed."), "no summary line"),
])
def test_broken_sim_log_fails(tmp_path, change, message):
    path = write_sim(tmp_path, SIM_LOG.replace(*change))

    with pytest.raises(DatasheetError, match=message):
        datasheet.read_sim_log(path, tmp_path)


def test_missing_sim_log_and_figure_fail(tmp_path):
    with pytest.raises(DatasheetError, match="is missing"):
        datasheet.read_sim_log(tmp_path / "schematic.log", tmp_path)

    run = datasheet.read_sim_log(write_sim(tmp_path), tmp_path)
    with pytest.raises(DatasheetError, match="did not print bit_current_na"):
        datasheet.printed_figure(run, "idle", "tt", "bit_current_na")


# EXTRACTED NETLISTS AND PINS

def test_switch_fingers_on_the_rf_card_are_counted(tmp_path):
    lines = ["X0 tank gate_shunt vss vss sg13_lv_nmos w=5u l=0.13u rfmode=1",
             "X1 in gate_bypass out vss sg13_lv_nmos w=5u l=0.13u",
             "X2 bit_n bit vss vss sg13_lv_nmos w=5u l=0.13u",
             "X3 gate_bypass bit_n vss rppd l=10u w=0.5u b=0"]
    for cell in datasheet.DRAWN_CELLS:
        (tmp_path / f"{cell}.spice").write_text("\n".join(lines) + "\n")

    assert datasheet.switch_cards(tmp_path)["tee45"] == (1, 2)


def test_pins_and_bit_stages_follow_the_top_cell():
    pins, stages = datasheet.top_pins(ROOT / "circuits" / "mobius_vane.spice")

    assert pins == ["rf_in", "rf_out", "bit4", "bit3", "bit2", "bit1", "bit0", "vdd", "vss"]
    assert stages == {4: "pi180", 3: "pi90", 2: "tee45", 1: "tee22", 0: "tee11"}


# MODEL AND BUDGET

def model_figures():
    return "\n".join(f"{name} = {0.5 + index}" for index, name in enumerate(datasheet.MODEL_FIGURES)) + "\n"


def model_sparams(states=32):
    """Ideal 5-bit steps at every point of the chain's grid."""
    lines = [MODEL_HEADER]
    for index in range(states):
        gain = 0.1 * np.exp(-1j * np.radians(11.25 * index))
        for frequency in CHAIN_FREQUENCIES:
            lines.append(f"{index:05b} {frequency:.6e} 0.1 0 {gain.real:.12e} {gain.imag:.12e} "
                         f"{gain.real:.12e} {gain.imag:.12e} 0.1 0")
    return "\n".join(lines) + "\n"


@pytest.fixture
def model_run(signoff_run):
    """The sign-off folder with a model bench at tt and ss."""
    run = datasheet.read_signoff(signoff_run / "build" / "signoff", "x", signoff_run)
    for corner in ("tt", "ss"):
        folder = run.folder / "spec" / "model" / corner
        folder.mkdir(parents=True)
        (folder / "command.log").write_text(model_figures())
        (folder / "model_sparams.txt").write_text(model_sparams())
    return run


def test_model_and_budget_figures_are_read(model_run, tmp_path):
    data = datasheet.model_section_data(model_run, ["tt", "ss"])

    ideal = scan_loss(0.1 * np.exp(-1j * np.radians(11.25 * np.arange(32))))
    assert data["source"]["command"] == "signoff run signoff/x.toml"
    assert data["corners"]["ss"]["rms_phase_difference_deg"] == 0.5
    assert data["corners"]["tt"]["delay_bit4_ps"] == 0.5 + len(datasheet.MODEL_FIGURES) - 1
    assert data["corners"]["tt"]["scan_loss_db"] == pytest.approx(ideal["scan_loss_db"], abs=1e-9)
    assert data["limit"]["scan_loss_db"] == pytest.approx(scan_loss(limit_gains())["scan_loss_db"], abs=1e-12)


@pytest.mark.parametrize("name, text, message", [
    ("model_sparams.txt", model_sparams(31), "state 11111 is not on the grid"),
    ("model_sparams.txt", model_sparams().replace("state frequency_hz", "state freq"), "first line"),
    ("model_sparams.txt", model_sparams().replace(" 0.1 0 ", " 0.1 x ", 1), "cannot parse 'x'"),
    ("command.log", model_figures().replace("rms_phase_difference_deg = 0.5", ""), "not printed"),
    ("command.log", model_figures() + "delay_bit0_ps = 3\n", "printed twice"),
    ("command.log", model_figures().replace("= 0.5", "= nan"), "not finite"),
])
def test_garbled_model_files_fail(model_run, tmp_path, name, text, message):
    (model_run.folder / "spec" / "model" / "ss" / name).write_text(text)

    with pytest.raises(DatasheetError, match=message):
        datasheet.model_section_data(model_run, ["tt", "ss"])


def test_missing_model_file_fails(model_run, tmp_path):
    (model_run.folder / "spec" / "model" / "ss" / "model_sparams.txt").unlink()

    with pytest.raises(DatasheetError, match="model_sparams.txt: file not found"):
        datasheet.model_section_data(model_run, ["tt", "ss"])


def test_missing_model_run_fails(signoff_run):
    run = datasheet.read_signoff(signoff_run / "build" / "signoff", "x", signoff_run)

    with pytest.raises(DatasheetError, match="holds no run of the bench 'model'"):
        datasheet.model_section_data(run, ["tt", "ss"])


# SCHEMATIC LINES

def test_schematic_line_comes_from_the_run_at_the_rows_corners(signoff_run, tmp_path):
    config = datasheet.read_config(signoff_run / "signoff" / "x.toml", signoff_run)
    row = next(row for row in config["rows"] if row["name"] == "supply_current")
    every_corner = datasheet.read_sim_log(write_sim(tmp_path), tmp_path)
    every_corner.command += " --schematic"

    with pytest.raises(DatasheetError, match="no schematic run holds row supply_current at tt"):
        datasheet.schematic_cells(row, "x", [every_corner], ["tt", "ss"])

    row["corners"] = ["tt", "ss"]
    (cells, verdict, run), _ = datasheet.schematic_cells(row, "x", [every_corner], ["tt", "ss"])
    assert (cells, verdict) == (["19.40", "1.70"], "missed")



# VGA AND SCHEMATIC CONFIGURATION

VGA_ROW = '''
[[spec]]
name = "flatten_typical"
figure = "rx.rms_gain_error_db"
max = 0.15
unit = "dB"
corners = ["tt"]
'''

SCHEMATIC_LIMITS = '''
kind = "models"
kit = "ihp-sg13g2"

[[corner]]
name = "tt"
process = "tt"
vdd = 1.2
temp = 27

[[spec]]
name = "input_compression"
figure = "compression.input_p1db_dbm"
min = 5
unit = "dBm"
stretch = true
corners = ["tt"]

[[spec]]
name = "insertion_loss_schematic"
figure = "chain.worst_insertion_loss_db"
max = 27
unit = "dB"
corners = ["tt"]
'''

SCHEMATIC_REPORT = {
    "verdict": "PASS",
    "inputs": {},
    "checks": {"spec": {
        "items": [{"name": "insertion_loss_schematic", "status": "pass", "text": "17.41 dB (at most 27) at tt"}],
        "notes": ["stretch row input_compression, met on the schematic: 11.1558 dBm (at least 5) at tt"],
    }},
}

SCHEMATIC_VALUES = """row,where,value,unit,netlist
input_compression,tt,11.1558,dBm,schematic
insertion_loss_schematic,tt,17.408966,dB,schematic
"""


def write_schematic_config(root):
    name = datasheet.SCHEMATIC_CONFIG
    (root / "signoff" / f"{name}.toml").write_text(SCHEMATIC_LIMITS)
    folder = root / "build" / "signoff" / name
    (folder / "spec").mkdir(parents=True, exist_ok=True)
    (folder / "report.json").write_text(json.dumps(SCHEMATIC_REPORT))
    (folder / "spec" / "values.csv").write_text(SCHEMATIC_VALUES)


def test_vga_row_gives_its_reason_in_place_of_a_schematic_line(signoff_run):
    limits = signoff_run / "signoff" / "x.limits.toml"
    limits.write_text(limits.read_text() + VGA_ROW)
    report = json.loads(json.dumps(REPORT))
    report["checks"]["spec"]["items"].append(
        {"name": "flatten_typical", "status": "pass", "text": "0.0483 dB (at most 0.15) at tt"})
    folder = signoff_run / "build" / "signoff" / "x"
    (folder / "report.json").write_text(json.dumps(report))
    (folder / "spec" / "values.csv").write_text(VALUES + "flatten_typical,tt,0.0483406,dB,schematic\n")
    signoff = datasheet.read_signoff(signoff_run / "build" / "signoff", "x", signoff_run)
    signoff.name = datasheet.CONFIGS[0]
    signoff.config["rows"] = [row for row in signoff.config["rows"] if row["bench"] == "rx"]

    lines, notes = datasheet.figure_table([signoff], [], ["tt", "ss"], datasheet.row_sources([signoff]))
    assert lines[2:] == [
        "| `flatten_typical` | at most 0.15 dB | sign-off, VGA schematic | 0.05 | not held | met |",
        "| `flatten_typical` | at most 0.15 dB | schematic | not run | not run | "
        "not run, because the VGA is simulated from its schematics in the sign-off run |",
    ]
    assert notes == []


def test_compression_row_comes_from_the_schematic_configuration(signoff_run):
    write_schematic_config(signoff_run)
    signoff = datasheet.read_signoff(signoff_run / "build" / "signoff", datasheet.SCHEMATIC_CONFIG, signoff_run)

    # no schematic run is given, so a line that asked for one would fail
    lines, notes = datasheet.figure_table([signoff], [], ["tt", "ss"], datasheet.row_sources([signoff]))
    assert lines[2:] == [
        "| `input_compression` | at least 5 dBm (stretch) | schematic sign-off | 11.16 | not held | met |",
        "| `insertion_loss_schematic` | at most 27 dB | schematic sign-off | 17.41 | not held | met |",
    ]


def test_missing_report_of_the_schematic_configuration_fails(signoff_run):
    for name in [*datasheet.CONFIGS, datasheet.MERGED_CONFIG]:
        (signoff_run / "signoff" / f"{name}.toml").write_text('include = "signoff/x.limits.toml"\n')
        folder = signoff_run / "build" / "signoff" / name
        (folder / "spec").mkdir(parents=True)
        (folder / "report.json").write_text(json.dumps(REPORT))
        (folder / "spec" / "values.csv").write_text(VALUES)
    write_schematic_config(signoff_run)

    found = datasheet.read_signoffs(signoff_run / "build" / "signoff", signoff_run)
    assert found[datasheet.SCHEMATIC_CONFIG].statuses["input_compression"]["status"] == "pass"

    (signoff_run / "build" / "signoff" / datasheet.SCHEMATIC_CONFIG / "report.json").unlink()
    with pytest.raises(DatasheetError, match=f"{datasheet.SCHEMATIC_CONFIG}/report.json is missing"):
        datasheet.read_signoffs(signoff_run / "build" / "signoff", signoff_run)


# MERGED VIEW

MERGED_CONFIG = '''
kind = "models"
kit = "ihp-sg13g2"

[[corner]]
name = "tt"
process = "tt"
vdd = 1.2
temp = 27

[[corner]]
name = "ss"
process = "ss"
vdd = 1.08
temp = -20

[[spec]]
name = "rms_phase_error"
figure = "chain.rms_phase_error_deg"
max = 8
unit = "deg"

[[spec]]
name = "input_return_loss"
figure = "chain.input_return_loss_db"
min = 8
unit = "dB"
'''

MERGED_REPORT = {
    "verdict": "FAIL",
    "inputs": {},
    "checks": {"spec": {"items": [
        {"name": "rms_phase_error", "status": "fail", "text": "9.1 deg (at most 8) at ss"},
        {"name": "input_return_loss", "status": "pass", "text": "16.9 dB (at least 8) at tt"},
    ]}},
}

MERGED_VALUES = """row,where,value,unit,netlist
rms_phase_error,tt,5.35,deg,schematic
rms_phase_error,ss,9.10,deg,schematic
input_return_loss,tt,16.9,dB,schematic
input_return_loss,ss,16.8,dB,schematic
"""


@pytest.fixture
def merged_run(signoff_run):
    (signoff_run / "signoff" / "x_merged.toml").write_text(MERGED_CONFIG)
    folder = signoff_run / "build" / "signoff" / "x_merged"
    (folder / "spec").mkdir(parents=True)
    (folder / "report.json").write_text(json.dumps(MERGED_REPORT))
    (folder / "spec" / "values.csv").write_text(MERGED_VALUES)
    return datasheet.read_signoff(signoff_run / "build" / "signoff", "x_merged", signoff_run)


def test_merged_line_follows_the_merged_row_of_the_same_name(signoff_run, merged_run):
    row = next(row for row in datasheet.read_config(signoff_run / "signoff" / "x.toml", signoff_run)["rows"]
               if row["name"] == "rms_phase_error")

    figures, reason = datasheet.merged_cells(row, merged_run, ["tt", "ss"])
    assert reason is None
    assert figures == (["5.35", "9.10"], "missed")


def test_merged_line_names_the_row_that_holds_its_figure(signoff_run, merged_run):
    rows = {row["name"]: row for row in
            datasheet.read_config(signoff_run / "signoff" / "x.toml", signoff_run)["rows"]}

    figures, reason = datasheet.merged_cells(rows["return_loss_stretch"], merged_run, ["tt", "ss"])
    assert figures is None
    assert reason == "not held, its figure is in the merged row `input_return_loss`"

    rows["rms_phase_error"]["samples"] = 40
    assert datasheet.merged_cells(rows["rms_phase_error"], merged_run, ["tt", "ss"])[1].startswith("not run")


def test_merged_row_with_another_figure_fails(signoff_run, merged_run):
    row = {"name": "rms_phase_error", "figure": "chain.peak_phase_error_deg", "max": 8, "corners": ["tt", "ss"]}

    with pytest.raises(DatasheetError, match="reads chain.rms_phase_error_deg"):
        datasheet.merged_cells(row, merged_run, ["tt", "ss"])


def test_merged_lines_sit_under_the_chain_rows(signoff_run, merged_run):
    signoff = datasheet.read_signoff(signoff_run / "build" / "signoff", "x", signoff_run)
    signoff.name = datasheet.CONFIGS[0]
    signoff.config["rows"] = [row for row in signoff.config["rows"] if row["bench"] != "model"]
    sources = {(signoff.name, bench): "sign-off" for bench in ("chain", "idle")}
    schematic = datasheet.read_sim_log(write_sim(signoff_run), signoff_run)
    schematic.command += " --schematic"
    schematic.config = "signoff/mobius_vane.toml"
    schematic.benches = ["chain", "idle"]
    schematic.corners = ["tt"]
    schematic.path = schematic.path.with_name("schematic.log")
    for row in signoff.config["rows"]:
        row["corners"] = ["tt"]
        schematic.values[(row["name"], "tt")] = {"value": 1.0}
        schematic.verdicts[row["name"]] = "met"

    lines, notes = datasheet.figure_table([signoff], [schematic], ["tt", "ss"], sources, merged_run)
    assert [line.split(" | ")[2] for line in lines[2:]] == [
        "sign-off", "merged fingers", "schematic", "sign-off", "schematic",
        "sign-off", "merged fingers", "schematic"]
    assert "| `rms_phase_error` | at most 8 deg | merged fingers | 5.35 | 9.10 | missed |" in lines
    assert notes == ["`rms_phase_error` is missed in the merged view: 9.1 deg (at most 8) at ss."]


# SWITCH CARDS

def test_cards_of_a_bench_run_come_from_the_drawn_subcircuits(tmp_path):
    path = tmp_path / "cells.spice"
    text = []
    for cell in datasheet.DRAWN_CELLS:
        text += [f".subckt {cell} in mid out tank bit vdd vss",
                 "X0 tank gate_shunt vss vss sg13_lv_nmos w=22u l=0.13u rfmode=1 ng=4",
                 "X1 in gate_bypass out vss sg13_lv_nmos w=51u l=0.13u ng=10",
                 "X2 bit_n bit vss vss sg13_lv_nmos w=2.5u l=0.13u rfmode=1",
                 ".ends"]
    text += [".subckt sg13g2_buf_1 A X VDD VSS", "X0 X A VSS VSS sg13_lv_nmos w=0.74u l=0.13u rfmode=1", ".ends"]
    path.write_text("\n".join(text) + "\n")

    assert datasheet.simulated_cards(path) == {cell: (1, 2) for cell in datasheet.DRAWN_CELLS}
    assert datasheet.card_text({"tee45": (2, 2), "tee11": (1, 2)}) == \
        "2 of 2 (tee45) and 1 of 2 (tee11) switch fingers"

    path.write_text("\n".join(text[5:]) + "\n")
    with pytest.raises(DatasheetError, match="no subcircuit pi180"):
        datasheet.simulated_cards(path)


# BAND RUNS

BAND_LOG = """$ signoff sim signoff/{config}.toml chain_band --corner tt,ss --samples 0 -j 2 --out build/datasheet/{log}
started 2026-12-21 01:39 UTC
chain_band tt: {figures}
chain_band ss: {figures}
Not a sign-off. Schematic of sg13g2_buf_1, pi180, pi90; runs in build/datasheet/{log}/spec
exit status 0
"""


def band_project(tmp_path):
    """Both sign-off runs with the chain's band figures, and both band runs with their state files."""
    from test_band_report import chain, write_run

    printed = ", ".join(f"{figure}={index + 0.5}" for index, (figure, _, _) in enumerate(datasheet.BAND_LINES))
    cells = "\n".join(f".subckt {cell} in out\nX0 in g out vss sg13_lv_nmos w=5u l=0.13u rfmode=1\n.ends"
                      for cell in datasheet.DRAWN_CELLS)
    signoffs = {}
    for (log, config), late in zip(datasheet.BAND_RUNS.items(), (4.0, 8.0)):
        (tmp_path / "build" / "datasheet" / log / "spec").mkdir(parents=True)
        (tmp_path / "build" / "datasheet" / log / "spec" / "values.csv").write_text(
            ",".join(datasheet.VALUES_HEADER) + "\n")
        (tmp_path / "build" / "datasheet" / f"{log}.log").write_text(
            BAND_LOG.format(config=config, log=log, figures=printed))
        for corner in ("tt", "ss"):
            folder = write_run(tmp_path / "build" / "datasheet" / log / "spec" / "chain_band" / corner,
                               *chain({71.0: late}))
            (folder / "cells.spice").write_text(cells)

        signoff = datasheet.SignoffRun(name=config, folder=tmp_path / "build" / "signoff" / config, report={},
                                       config={}, statuses={}, values={}, date="", changed=[])
        for corner, worst in (("tt", 63.5), ("ss", 64.0)):
            folder = signoff.folder / "spec" / "chain" / corner
            folder.mkdir(parents=True)
            (folder / "post.log").write_text(f"rms_phase_error_deg = 0.8\nband_rms_phase_error_deg = {late}\n"
                                             f"band_worst_frequency_ghz = {worst}\n")
        signoffs[config] = signoff
    runs = {log: datasheet.read_sim_log(tmp_path / "build" / "datasheet" / f"{log}.log", tmp_path)
            for log in datasheet.BAND_RUNS}
    return signoffs, runs


def test_band_curves_and_figures_of_both_views(tmp_path):
    signoffs, runs = band_project(tmp_path)
    data = datasheet.band_data(signoffs, runs, ["tt", "ss"])

    assert data["signoff"]["mobius_vane"]["ss"] == (4.0, 64.0)
    assert data["signoff"][datasheet.MERGED_CONFIG]["tt"] == (8.0, 63.5)
    assert data["printed"][datasheet.MERGED_CONFIG]["ss"]["rms_phase_error_71ghz_deg"] == 1.5
    assert data["cards"]["mobius_vane"]["tee22"] == (1, 1)

    # bit2 late by e at 71 GHz in 16 of 32 states gives e / sqrt(2) RMS there and nothing at 60 GHz
    frequency, phase, gain = data["curves"][datasheet.MERGED_CONFIG]["ss"]
    assert frequency.size == 29 and frequency[-1] == 71e9
    assert phase[-1] == pytest.approx(8.0 / np.sqrt(2), abs=1e-9)
    assert phase[6] == pytest.approx(0.0, abs=1e-9)
    assert data["curves"]["mobius_vane"]["tt"][1][-1] == pytest.approx(4.0 / np.sqrt(2), abs=1e-9)
    assert np.allclose(gain, 0.0, atol=1e-9)

    datasheet.plot_band(data["curves"], tmp_path / "band.png", "test runs")
    assert 0 < (tmp_path / "band.png").stat().st_size <= datasheet.PLOT_LIMIT_BYTES


def test_band_run_with_a_missing_state_file_fails(tmp_path):
    signoffs, runs = band_project(tmp_path)
    (runs["band_merged"].folder / "spec" / "chain_band" / "ss" / "state_00111.dat").unlink()

    with pytest.raises(DatasheetError, match="state files missing: state_00111.dat"):
        datasheet.band_data(signoffs, runs, ["tt", "ss"])


def test_band_run_of_the_wrong_view_fails(tmp_path):
    signoffs, runs = band_project(tmp_path)
    runs["band"], runs["band_merged"] = runs["band_merged"], runs["band"]

    with pytest.raises(DatasheetError, match="is not the bench chain_band of signoff/mobius_vane.toml"):
        datasheet.band_data(signoffs, runs, ["tt", "ss"])


def test_band_figure_missing_from_the_sign_off_run_fails(tmp_path):
    signoffs, runs = band_project(tmp_path)
    (signoffs["mobius_vane"].folder / "spec" / "chain" / "ss" / "post.log").write_text("rms_phase_error_deg = 0.8\n")

    with pytest.raises(DatasheetError, match="not printed: band_rms_phase_error_deg, band_worst_frequency_ghz"):
        datasheet.band_data(signoffs, runs, ["tt", "ss"])


def test_band_run_short_of_a_corner_fails(tmp_path):
    signoffs, runs = band_project(tmp_path)

    with pytest.raises(DatasheetError, match="does not run ff"):
        datasheet.band_data(signoffs, runs, ["tt", "ss", "ff"])


# DRAWN CELLS

PI_CORE = '''
kind = "analog"
kit = "ihp-sg13g2"

[library]
cells = ["pi180", "pi90"]

[[corner]]
name = "tt"
process = "tt"
vdd = 1.2
temp = 27

[[corner]]
name = "ss"
process = "ss"
vdd = 1.08
temp = -20

[[spec]]
name = "pi180_return_loss"
figure = "stage_pi180.return_loss_db"
min = 8
unit = "dB"

[[spec]]
name = "pi90_return_loss"
figure = "stage_pi90.return_loss_db"
min = 8
unit = "dB"
'''

PI_REPORT = {
    "verdict": "FAIL",
    "inputs": {},
    "figures": {"pi180.area_um2": 2117.473, "pi90.area_um2": 2156.7184, "pi180.wiring_fF": 83.6},
    "checks": {"spec": {"items": [
        {"name": "pi180_return_loss", "status": "pass", "text": "11.23 dB (at least 8) at ss"},
        {"name": "pi90_return_loss", "status": "fail", "text": "7.90 dB (at least 8) at ss"},
    ]}},
}

PI_VALUES = """row,where,value,unit,netlist
pi180_return_loss,tt,11.831932,dB,layout
pi180_return_loss,ss,11.233319,dB,layout
pi90_return_loss,tt,10.601132,dB,layout
pi90_return_loss,ss,7.9,dB,layout
"""

PI_SCHEMATIC_LOG = ("$ signoff sim signoff/pi_core.toml stage_pi180 stage_pi90 --corner tt,ss --schematic --samples 0 "
                    "-j 2 --out build/datasheet/pi_core_schematic\n") + """started 2026-12-21 03:02 UTC
stage_pi180 tt: return_loss_db=9.5
stage_pi180 ss: return_loss_db=9.25
stage_pi90 tt: return_loss_db=8.5
stage_pi90 ss: return_loss_db=8.25
row pi180_return_loss, met on the schematic: 9.25 dB (at least 8) at ss; 2 values from 9.25 to 9.5
row pi90_return_loss, met on the schematic: 8.25 dB (at least 8) at ss; 2 values from 8.25 to 8.5
Not a sign-off. Schematic of sg13g2_buf_1, pi180, pi90; runs in build/datasheet/pi_core_schematic/spec
exit status 0
"""

TEE_CORE = """
kind = "analog"
kit = "ihp-sg13g2"

[library]
cells = ["tee45", "tee11", "tee22"]
"""


def core_signoffs(tmp_path, report=PI_REPORT):
    """The pi core run of PI_CORE and a T core run with its cells' areas."""
    (tmp_path / "signoff").mkdir(exist_ok=True)
    (tmp_path / "signoff" / "pi_core.toml").write_text(PI_CORE)
    folder = tmp_path / "build" / "signoff" / "pi_core"
    (folder / "spec").mkdir(parents=True)
    (folder / "report.json").write_text(json.dumps(report))
    (folder / "spec" / "values.csv").write_text(PI_VALUES)
    pi_core = datasheet.read_signoff(tmp_path / "build" / "signoff", "pi_core", tmp_path)

    (tmp_path / "signoff" / "tee_core.toml").write_text(TEE_CORE)
    tee_core = datasheet.SignoffRun(
        name="tee_core", folder=tmp_path / "build" / "signoff" / "tee_core",
        report={"figures": {"tee45.area_um2": 1120.8003, "tee11.area_um2": 1459.122, "tee22.area_um2": 1565.8166}},
        config=datasheet.read_config(tmp_path / "signoff" / "tee_core.toml", tmp_path), statuses={}, values={},
        date="", changed=[])
    return [tee_core, pi_core]


def write_cell(folder, name, width, height):
    import klayout.db as db
    layout = db.Layout()
    layout.dbu = 0.001
    cell = layout.create_cell(name)
    cell.shapes(layout.layer(8, 0)).insert(db.DBox(0, 0, width, height))
    folder.mkdir(parents=True, exist_ok=True)
    layout.write(str(folder / f"{name}.gds"))


def test_every_drawn_cell_has_one_core_run(tmp_path):
    tee_core, pi_core = core_signoffs(tmp_path)

    assert pi_core.config["cells"] == ["pi180", "pi90"]
    assert {cell: run.name for cell, run in datasheet.core_runs([tee_core, pi_core]).items()} == {
        "pi180": "pi_core", "tee45": "tee_core", "tee11": "tee_core", "tee22": "tee_core", "pi90": "pi_core"}

    with pytest.raises(DatasheetError, match="cell pi180 is drawn in 0 core configurations"):
        datasheet.core_runs([tee_core])
    pi_core.config["cells"].append("tee11")
    with pytest.raises(DatasheetError, match=r"cell tee11 is drawn in 2 core configurations \(tee_core, pi_core\)"):
        datasheet.core_runs([tee_core, pi_core])


def test_areas_come_from_the_core_runs(tmp_path):
    signoffs = core_signoffs(tmp_path)
    sizes = {"pi180": (37.9, 55.87), "tee45": (27.29, 41.07), "tee11": (35.45, 41.16), "tee22": (38.51, 40.66),
             "pi90": (35.08, 61.48)}
    for cell, (width, height) in sizes.items():
        write_cell(tmp_path / "gds", cell, width, height)

    areas = datasheet.cell_areas(tmp_path / "gds", signoffs)
    assert list(areas) == ["pi180", "tee45", "tee11", "tee22", "pi90"]
    assert areas["pi90"]["area"] == 2156.7184
    assert areas["pi90"]["run"].name == "pi_core"
    assert areas["tee45"]["run"].name == "tee_core"
    assert (areas["pi180"]["width"], areas["pi180"]["height"]) == pytest.approx((37.9, 55.87))

    write_cell(tmp_path / "gds", "pi90", 35.08, 61.0)
    with pytest.raises(DatasheetError, match="pi90 covers 2139.88 um2, signoff run signoff/pi_core.toml gave "
                                             "2156.72 um2"):
        datasheet.cell_areas(tmp_path / "gds", signoffs)


@pytest.mark.parametrize("figures, message", [
    (None, "report.json: no figures"),
    ({"pi90.area_um2": 2156.7184}, "no figure pi180.area_um2"),
    ({"pi180.area_um2": "large", "pi90.area_um2": 2156.7184}, "no figure pi180.area_um2"),
    ({"pi180.area_um2": float("inf"), "pi90.area_um2": 2156.7184}, "not finite"),
])
def test_core_run_without_an_area_fails(tmp_path, figures, message):
    report = {key: value for key, value in PI_REPORT.items() if key != "figures"}
    if figures is not None:
        report["figures"] = figures
    tee_core, pi_core = core_signoffs(tmp_path, report)

    with pytest.raises(DatasheetError, match=message):
        datasheet.signoff_area(pi_core, "pi180")


def test_pi_rows_at_every_corner_with_their_schematic_lines(tmp_path):
    tee_core, pi_core = core_signoffs(tmp_path)
    folder = tmp_path / "build" / "datasheet" / "pi_core_schematic" / "spec"
    folder.mkdir(parents=True)
    (folder / "values.csv").write_text("row,where,value,unit,netlist\n"
                                       "pi180_return_loss,tt,9.5,dB,schematic\npi180_return_loss,ss,9.25,dB,schematic\n"
                                       "pi90_return_loss,tt,8.5,dB,schematic\npi90_return_loss,ss,8.25,dB,schematic\n")
    (tmp_path / "pi_core_schematic.log").write_text(PI_SCHEMATIC_LOG)
    schematic = datasheet.read_sim_log(tmp_path / "pi_core_schematic.log", tmp_path)

    lines, notes = datasheet.figure_table([pi_core], [schematic], ["tt", "ss"], datasheet.row_sources([pi_core]))
    assert lines[2:] == [
        "| `pi180_return_loss` | at least 8 dB | pi core sign-off, extracted | 11.83 | 11.23 | met |",
        "| `pi180_return_loss` | at least 8 dB | pi core schematic | 9.50 | 9.25 | met |",
        "| `pi90_return_loss` | at least 8 dB | pi core sign-off, extracted | 10.60 | 7.90 | missed |",
        "| `pi90_return_loss` | at least 8 dB | pi core schematic | 8.50 | 8.25 | met |",
    ]
    assert notes == ["`pi90_return_loss` is missed in the sign-off run: 7.90 dB (at least 8) at ss."]

    (folder / "values.csv").write_text("row,where,value,unit,netlist\npi180_return_loss,tt,9.5,dB,schematic\n")
    schematic = datasheet.read_sim_log(tmp_path / "pi_core_schematic.log", tmp_path)
    with pytest.raises(DatasheetError, match="values.csv has no pi180_return_loss at ss"):
        datasheet.figure_table([pi_core], [schematic], ["tt", "ss"], datasheet.row_sources([pi_core]))


def test_pi_core_run_without_its_spec_section_fails(tmp_path):
    report = json.loads(json.dumps(PI_REPORT))
    del report["checks"]["spec"]

    with pytest.raises(DatasheetError, match="no spec check with items"):
        core_signoffs(tmp_path, report)


# MAKEFILE

def make_variable(name):
    import subprocess
    result = subprocess.run(["make", "-s", "--no-print-directory", "--eval", f"print-variable: ; @echo $({name})",
                             "print-variable"], cwd=ROOT, capture_output=True, text=True, check=True)
    return result.stdout.split()


def test_make_datasheet_gives_every_run_that_the_generator_reads():
    reports = make_variable("SIGNOFF_REPORTS")
    logs = make_variable("DATASHEET_LOGS")

    assert sorted(reports) == sorted(f"build/signoff/{name}/report.json"
                                     for name in [*datasheet.CONFIGS, datasheet.MERGED_CONFIG,
                                                  datasheet.SCHEMATIC_CONFIG])
    assert sorted(logs) == sorted(f"build/datasheet/{name}.log"
                                  for name in [*datasheet.SCHEMATIC_RUNS, "idle", *datasheet.BAND_RUNS])
    assert f"output=doc/datasheet/{datasheet.PICTURE}" in (ROOT / "Makefile").read_text()


def test_long_title_stays_inside_the_figure():
    plt, figure, axes = datasheet._figure(3)
    caption = ("chain bench of signoff run signoff/mobius_vane.toml, 2026-12-21 04:40 UTC, signed-off view "
               "of the switches, finger by finger, every cell extracted on the RF card, every corner")
    title = datasheet._title(figure, caption)
    figure.canvas.draw()
    box = title.get_window_extent(figure.canvas.get_renderer())
    width, height = figure.canvas.get_width_height()
    plt.close(figure)
    assert "\n" in title.get_text()
    assert 0 <= box.x0 and box.x1 <= width and 0 <= box.y0 and box.y1 <= height
