import argparse
import csv
import hashlib
import io
import textwrap
import json
import math
import re
import shlex
import sys
from dataclasses import dataclass, field
from datetime import datetime, timezone
from pathlib import Path

import numpy as np

from .array_budget import limit_gains, read_gains, scan_loss
from .band_report import error_curves, read_band
from .crossings import NoteError, config_files, passives, read_log, revision
from .figures import (BAND, BIT_NOMINALS_DEG, LSB_DEG, STATE_COUNT, frequency_index, magnitude_db,
                      phase_errors, relative_phase)
from .mismatch import CountError, count
from .netlist import NetlistError, instances
from .sparams import MeasurementError, read_chain, state_word

CONFIGS = ("mobius_vane", "tee_core", "pi_core")
CORE_CONFIGS = CONFIGS[1:]
MERGED_CONFIG = "mobius_vane_merged"
SCHEMATIC_CONFIG = "mobius_vane_schematic"  # every leaf from its schematic
DRAWN_CELLS = ("pi180", "tee45", "tee11", "tee22", "pi90")     # signal order
TOP_CELL = "mobius_vane"
VALUES_HEADER = ["row", "where", "value", "unit", "netlist"]
VERDICTS = ("PASS", "OPEN", "FAIL")
STARTED = re.compile(r"^started (?P<date>\d{4}-\d\d-\d\d \d\d:\d\d UTC)$")
ROW_LINE = re.compile(r"^row (?P<name>\S+), (?P<verdict>met|missed)\b")
STRETCH_NOTE = re.compile(r"^stretch row (?P<name>\S+), (?P<verdict>met|missed)\b")
PRINTED = re.compile(r"^\s*(?P<name>[A-Za-z_][A-Za-z0-9_]*)\s*=\s*(?P<value>\S+)\s*$")
CAPTION_CHARACTER_PX = 6.5   # mean width of an 8 pt character at 100 dpi, with margin
PLOT_WIDTH_PX = 800
PLOT_LIMIT_BYTES = 150_000

MODEL_BENCH = "model"
MODEL_STAGES = ("pi180", "tee45", "tee11", "tee22", "pi90")
MODEL_FIGURES = (
    ["rms_phase_difference_deg", "model_rms_phase_error_deg", "chain_rms_phase_error_deg",
     "cascade_input_return_loss_db", "cascade_output_return_loss_db"]
    + [f"stage_step_error_{stage}_deg" for stage in MODEL_STAGES]
    + [f"delay_bit{bit}_ps" for bit in range(5)]
)
BUDGET_FIGURES = ("scan_loss_db", "worst_scan_loss_db", "worst_scan_angle_deg")

# VGA
# The VGA has no layout, so its rows in the sign-off run are on its schematics already.
VGA_BENCHES = ("vga_sparams", "vga_startup", "rx", "table_rw")
VGA_REASON = "the VGA is simulated from its schematics in the sign-off run"

# benches whose rows get no schematic line, with the reason printed in their place
NO_SCHEMATIC = {MODEL_BENCH: "the model is held against the extracted chain",
                **{bench: VGA_REASON for bench in VGA_BENCHES}}
BENCH_SOURCES = {MODEL_BENCH: "sign-off, model",    # bench: label of its sign-off line
                 **{bench: "sign-off, VGA schematic" for bench in VGA_BENCHES}}
NO_SCHEMATIC_SAMPLES = "the datasheet's schematic runs draw no samples"
SCHEMATIC_RUNS = {                       # log name: label in the figure table
    "schematic": "schematic",
    "schematic_typical": "schematic, tt run",
    "tee_core_schematic": "T core schematic",
    "pi_core_schematic": "pi core schematic",
}
CORE_SCHEMATIC_RUNS = ("tee_core_schematic", "pi_core_schematic")
SOURCES = {                              # configuration: label of its sign-off line
    "mobius_vane": "sign-off, finger by finger",
    "tee_core": "T core sign-off, extracted",
    "pi_core": "pi core sign-off, extracted",
    SCHEMATIC_CONFIG: "schematic sign-off",
}
PICTURE = "core.png"

# VIEWS OF THE SWITCHES
VIEWS = {                                # configuration: view
    "mobius_vane": "finger-by-finger extraction",
    MERGED_CONFIG: "merged fingers",
}
BAND_RUNS = {"band": "mobius_vane", "band_merged": MERGED_CONFIG}   # log name: configuration
BAND_BENCH = "chain_band"
VIEW_STYLES = {"mobius_vane": "-", MERGED_CONFIG: "--"}
SIGNOFF_BAND_FIGURES = ("band_rms_phase_error_deg", "band_worst_frequency_ghz")
BAND_LINES = (                           # printed figure, label, unit
    ("wide_rms_phase_error_deg", "worst RMS phase error, 57 to 71 GHz", "deg"),
    ("rms_phase_error_71ghz_deg", "RMS phase error at 71 GHz", "deg"),
    ("band_rms_gain_error_db", "worst RMS gain error, 57 to 64 GHz", "dB"),
    ("wide_rms_gain_error_db", "worst RMS gain error, 57 to 71 GHz", "dB"),
    ("rms_gain_error_71ghz_db", "RMS gain error at 71 GHz", "dB"),
)


class DatasheetError(Exception):
    pass


# CONFIGURATION

def read_config(path, root):
    """Corners, rows and benches of a configuration and every file that it includes, in order."""
    config = {"corners": [], "rows": [], "benches": {}, "parasitics": [], "cells": []}
    try:
        files = config_files(path, root)
    except NoteError as error:
        raise DatasheetError(str(error)) from None
    for data in files:
        config["corners"] += data.get("corner", [])
        config["rows"] += data.get("spec", [])
        config["benches"].update({bench["name"]: bench for bench in data.get("bench", [])})
        config["parasitics"] += [cell["parasitics"] for cell in data.get("cell", []) if "parasitics" in cell]
        names = data.get("library", {}).get("cells", []) + [cell["name"] for cell in data.get("cell", [])]
        config["cells"] += [name for name in names if name not in config["cells"]]
        if "parasitics" in data.get("library", {}):
            config["parasitics"].append(data["library"]["parasitics"])

    names = [corner["name"] for corner in config["corners"]]
    for row in config["rows"]:
        row["corners"] = row.get("corners", names)
        row["bench"] = row["figure"].split(".")[0]
        unknown = [corner for corner in row["corners"] if corner not in names]
        if unknown:
            raise DatasheetError(f"{path}: row {row['name']} names unknown corners {unknown}")
    return config


def limit_text(row):
    unit = f" {row['unit']}" if row.get("unit") else ""
    parts = []
    if "min" in row:
        parts.append(f"at least {row['min']:g}{unit}")
    if "max" in row:
        parts.append(f"at most {row['max']:g}{unit}")
    text = " and ".join(parts)
    if "samples" in row:
        text += f" of {row['samples']} samples"
    return text + (" (stretch)" if row.get("stretch") else "")


# SIGN-OFF RUN

def run_date(path):
    stamp = datetime.fromtimestamp(Path(path).stat().st_mtime, timezone.utc)
    return stamp.strftime("%Y-%m-%d %H:%M UTC")


def read_report(path):
    """report.json of a whole signoff run, with its verdict and its spec items."""
    path = Path(path)
    if not path.is_file():
        raise DatasheetError(f"{path} is missing")
    try:
        report = json.loads(path.read_text())
    except (json.JSONDecodeError, UnicodeDecodeError) as error:
        raise DatasheetError(f"{path}: not readable as JSON ({error})") from None
    if not isinstance(report, dict):
        raise DatasheetError(f"{path}: not a report object")
    if report.get("verdict") not in VERDICTS:
        raise DatasheetError(f"{path}: verdict {report.get('verdict')!r} is not one of {', '.join(VERDICTS)}, "
                             "so the run was partial or could not read its configuration")
    spec = report.get("checks", {}).get("spec")
    if not isinstance(spec, dict) or not isinstance(spec.get("items"), list):
        raise DatasheetError(f"{path}: no spec check with items")
    return report


def row_statuses(report, rows, path="report.json"):
    """Status of every row: pass or fail, the check's text and any pending reason."""
    found = {}
    for item in report["checks"]["spec"]["items"]:
        if item.get("status") not in ("pass", "fail"):
            continue
        found[item["name"]] = {"status": item["status"], "text": item.get("text", ""),
                               "pending": item.get("pending")}
    for note in report["checks"]["spec"].get("notes", []):
        match = STRETCH_NOTE.match(note)
        if match:
            found[match["name"]] = {"status": "pass" if match["verdict"] == "met" else "fail",
                                    "text": note.split(": ", 1)[-1], "pending": None}
    statuses = {}
    for row in rows:
        if row["name"] not in found:
            raise DatasheetError(f"{path}: no status for row {row['name']}")
        statuses[row["name"]] = found[row["name"]]
    return statuses


def read_values(path):
    """values.csv of a run, keyed by row and corner; the rest of 'where' is kept as a detail."""
    path = Path(path)
    if not path.is_file():
        raise DatasheetError(f"{path} is missing")
    with path.open(newline="") as handle:
        table = list(csv.reader(handle))
    if not table or table[0] != VALUES_HEADER:
        raise DatasheetError(f"{path}: header is not {','.join(VALUES_HEADER)}")
    values = {}
    for number, line in enumerate(table[1:], start=2):
        if len(line) != len(VALUES_HEADER):
            raise DatasheetError(f"{path}:{number}: {len(line)} fields, {len(VALUES_HEADER)} expected")
        row, where, text, unit, netlist = line
        value = parse_finite(text, f"{path}:{number}")
        corner, _, detail = where.partition(", ")
        key = (row, corner)
        if key in values:
            raise DatasheetError(f"{path}:{number}: {row} at {corner} appears twice")
        values[key] = {"value": value, "unit": unit, "netlist": netlist, "detail": detail}
    return values


def parse_finite(text, where):
    try:
        value = float(text)
    except ValueError:
        raise DatasheetError(f"{where}: cannot read {text!r} as a number") from None
    if not math.isfinite(value):
        raise DatasheetError(f"{where}: {text} is not finite")
    return value


def changed_inputs(report, root):
    """Source files that the run hashed and that differ in this tree; build outputs are left out."""
    changed = []
    for name, digest in sorted(report.get("inputs", {}).items()):
        if name.startswith("build/"):
            continue
        path = root / name
        if not path.is_file() or hashlib.sha256(path.read_bytes()).hexdigest() != digest:
            changed.append(name)
    return changed


@dataclass
class SignoffRun:
    name: str
    folder: Path
    report: dict
    config: dict
    statuses: dict
    values: dict
    date: str
    changed: list

    @property
    def command(self):
        return f"signoff run signoff/{self.name}.toml"


def read_signoff(folder, name, root):
    folder = Path(folder) / name
    report_path = folder / "report.json"
    report = read_report(report_path)
    config = read_config(root / "signoff" / f"{name}.toml", root)
    return SignoffRun(name=name, folder=folder, report=report, config=config,
                      statuses=row_statuses(report, config["rows"], report_path),
                      values=read_values(folder / "spec" / "values.csv"),
                      date=run_date(report_path), changed=changed_inputs(report, root))


# OWN RUNS

@dataclass
class SimRun:
    path: Path
    command: str
    config: str
    benches: list
    corners: list
    started: str
    status: int
    results: dict
    verdicts: dict
    summary: str
    folder: Path
    values: dict = field(default_factory=dict)


def command_option(command, option):
    tokens = shlex.split(command)
    for index, token in enumerate(tokens):
        if token == option and index + 1 < len(tokens):
            return tokens[index + 1]
        if token.startswith(option + "="):
            return token.split("=", 1)[1]
    return None


def read_sim_log(path, root):
    """A signoff sim log written by make datasheet: every bench must have run at every corner."""
    path = Path(path)
    if not path.is_file():
        raise DatasheetError(f"{path} is missing")
    text = path.read_text(errors="replace")
    try:
        run = read_log(text)
    except NoteError as error:
        raise DatasheetError(f"{path}: {error}") from None
    lines = text.splitlines()
    started = STARTED.match(lines[1]) if len(lines) > 1 else None
    if not started:
        raise DatasheetError(f"{path}: second line is not 'started YYYY-MM-DD HH:MM UTC'")

    output = "; ".join(line for line in run.other if not STARTED.match(line))
    if run.status is None:
        raise DatasheetError(f"{path}: the run did not finish, the log has no exit status")
    if run.status not in (0, 1):
        raise DatasheetError(f"{path}: {run.command} exited with status {run.status}: {output}")
    failures = [f"{bench} at {corner}: {result['failure']}" for (bench, corner), result in run.results.items()
                if "failure" in result]
    if failures:
        raise DatasheetError(f"{path}: failed runs: {'; '.join(failures)}")
    if not run.summary:
        raise DatasheetError(f"{path}: no summary line of the views")

    out = command_option(run.command, "--out")
    if not out:
        raise DatasheetError(f"{path}: the command gives no --out folder")
    verdicts = {}
    for line in run.row_lines:
        match = ROW_LINE.match(line)
        if not match:
            raise DatasheetError(f"{path}: cannot read the row line {line!r}")
        verdicts[match["name"]] = match["verdict"]
    sim = SimRun(path=path, command=run.command, config=run.config, benches=run.benches, corners=run.corners,
                 started=started["date"], status=run.status, results=run.results, verdicts=verdicts,
                 summary=run.summary[0], folder=root / out)
    sim.values = read_values(sim.folder / "spec" / "values.csv")
    return sim


def printed_figure(sim, bench, corner, name):
    text = sim.results[(bench, corner)]["figures"].get(name)
    if text is None:
        raise DatasheetError(f"{sim.path}: {bench} at {corner} did not print {name}")
    return parse_finite(text, f"{sim.path}: {bench} at {corner}, {name}")


# FORMATTING

def number(value, row):
    """Counts as integers, everything else to two decimals."""
    if not row.get("unit") and "samples" not in row and float(value).is_integer():
        return str(int(value))
    return f"{value:.2f}"


def table(header, lines):
    text = ["| " + " | ".join(header) + " |", "|" + "---|" * len(header)]
    text += ["| " + " | ".join(str(cell) for cell in line) + " |" for line in lines]
    return text


# FIGURE TABLE

def signoff_cells(signoff, row, corners):
    status = signoff.statuses[row["name"]]
    cells = []
    for corner in corners:
        entry = signoff.values.get((row["name"], corner))
        if corner not in row["corners"]:
            cells.append("not held")
        elif entry is not None:
            cells.append(number(entry["value"], row))
        elif status["status"] == "fail":
            cells.append("not measured" if status["pending"] else "failed")
        else:
            raise DatasheetError(f"{signoff.folder}: row {row['name']} passed but values.csv "
                                 f"has no figure at {corner}")
    if status["status"] == "pass":
        result = "met"
    elif status["pending"]:
        result = "open"
    else:
        result = "missed" if any(signoff.values.get((row["name"], corner)) for corner in row["corners"]) \
            else "failed"
    return cells, result


def schematic_run(row, config_name, runs):
    """The schematic run of this configuration that holds the row's bench at exactly its corners."""
    for run in runs:
        if (Path(run.config).stem == config_name and "--schematic" in run.command
                and row["bench"] in run.benches and run.corners == row["corners"]):
            return run
    return None


def schematic_cells(row, config_name, runs, corners):
    if row["bench"] in NO_SCHEMATIC:
        return None, NO_SCHEMATIC[row["bench"]]
    if "samples" in row:
        return None, NO_SCHEMATIC_SAMPLES
    run = schematic_run(row, config_name, runs)
    if run is None:
        raise DatasheetError(f"no schematic run holds row {row['name']} at {', '.join(row['corners'])}")
    cells = []
    for corner in corners:
        if corner not in row["corners"]:
            cells.append("not held")
            continue
        entry = run.values.get((row["name"], corner))
        if entry is None:
            raise DatasheetError(f"{run.path}: values.csv has no {row['name']} at {corner}")
        cells.append(number(entry["value"], row))
    if row["name"] not in run.verdicts:
        raise DatasheetError(f"{run.path}: no row line for {row['name']}")
    return (cells, run.verdicts[row["name"]], run), None


def merged_cells(row, merged, corners):
    """The merged view's line of a chain row: the merged run's row of that name, or why there is none."""
    if "samples" in row:
        return None, "not run, because the merged view draws no mismatch samples"
    twin = next((other for other in merged.config["rows"] if other["name"] == row["name"]), None)
    if twin is None:
        others = [f"`{other['name']}`" for other in merged.config["rows"] if other["figure"] == row["figure"]]
        if others:
            return None, f"not held, its figure is in the merged row {' and '.join(others)}"
        return None, f"not held, the merged configuration has no row of {row['figure']}"
    if twin["figure"] != row["figure"]:
        raise DatasheetError(f"{merged.command}: row {row['name']} reads {twin['figure']}, "
                             f"the sign-off's reads {row['figure']}")
    cells, result = signoff_cells(merged, twin, corners)
    if limit_text(twin) != limit_text(row):
        result += f" ({limit_text(twin)})"
    return (cells, result), None


def figure_table(signoffs, runs, corners, sources, merged=None):
    lines = []
    notes = []
    for signoff in signoffs:
        for row in signoff.config["rows"]:
            cells, result = signoff_cells(signoff, row, corners)
            source = sources[(signoff.name, row["bench"])]
            lines.append([f"`{row['name']}`", limit_text(row), source] + cells + [result])
            status = signoff.statuses[row["name"]]
            if status["status"] == "fail":
                reason = status["pending"] or status["text"]
                notes.append(f"`{row['name']}` is {result} in the sign-off run: {reason}.")

            if merged is not None and signoff.name == CONFIGS[0] and row["bench"] == "chain":
                figures, reason = merged_cells(row, merged, corners)
                if figures is None:
                    filler = "not run" if reason.startswith("not run") else "not held"
                    lines.append([f"`{row['name']}`", limit_text(row), "merged fingers"]
                                 + [filler] * len(corners) + [reason])
                else:
                    lines.append([f"`{row['name']}`", limit_text(row), "merged fingers"] + figures[0]
                                 + [figures[1]])
                    status = merged.statuses[row["name"]]
                    if status["status"] == "fail":
                        notes.append(f"`{row['name']}` is {figures[1]} in the merged view: "
                                     f"{status['pending'] or status['text']}.")

            # The schematic configuration's own line is already the schematic.
            if signoff.name == SCHEMATIC_CONFIG:
                continue
            schematic, reason = schematic_cells(row, signoff.name, runs, corners)
            if schematic is None:
                lines.append([f"`{row['name']}`", limit_text(row), "schematic"]
                             + ["not run"] * len(corners) + [f"not run, because {reason}"])
            else:
                cells, verdict, run = schematic
                lines.append([f"`{row['name']}`", limit_text(row), SCHEMATIC_RUNS[run.path.stem]]
                             + cells + [verdict])
    header = ["row", "limit", "source"] + corners + ["result"]
    return table(header, lines), notes


def corner_table(config):
    lines = []
    for corner in config["corners"]:
        lines.append([corner["name"], corner["process"], f"{corner['vdd']:g}", f"{corner['temp']:g}",
                      passives(corner)])
    return table(["corner", "process", "vdd (V)", "temperature (C)", "passives"], lines)


# EXTRACTED CORE

def count_switches(lines, where):
    """Switch devices (nMOS not gated by bit) and those on the RF card."""
    switches = rf = 0
    for line in lines:
        words = line.split()
        if len(words) < 6 or not words[0].upper().startswith("X") or words[5] != "sg13_lv_nmos":
            continue
        if words[2] == "bit":
            continue
        switches += 1
        rf += "rfmode=1" in words[6:]
    if switches == 0:
        raise DatasheetError(f"{where}: no switch finger found")
    return rf, switches


def switch_cards(netlists):
    """Switch devices and those on the RF card, per drawn cell, from a run's netlist folder."""
    cards = {}
    for cell in DRAWN_CELLS:
        path = Path(netlists) / f"{cell}.spice"
        if not path.is_file():
            raise DatasheetError(f"{path} is missing")
        cards[cell] = count_switches(path.read_text().splitlines(), path)
    return cards


def simulated_cards(path):
    """Switch devices and those on the RF card, per drawn cell, from the cells that a bench run simulated."""
    path = Path(path)
    if not path.is_file():
        raise DatasheetError(f"{path} is missing")
    bodies = {}
    current = None
    for line in path.read_text(errors="replace").splitlines():
        words = line.split()
        if len(words) > 1 and words[0].lower() == ".subckt":
            current = words[1] if words[1] in DRAWN_CELLS else None
            if current in bodies:
                raise DatasheetError(f"{path}: subcircuit {current} appears twice")
            if current:
                bodies[current] = []
        elif words and words[0].lower() == ".ends":
            current = None
        elif current:
            bodies[current].append(line)
    missing = [cell for cell in DRAWN_CELLS if cell not in bodies]
    if missing:
        raise DatasheetError(f"{path}: no subcircuit {', '.join(missing)}")
    return {cell: count_switches(bodies[cell], f"{path}, {cell}") for cell in DRAWN_CELLS}


def card_text(cards, what="switch fingers"):
    counts = [f"{rf} of {total} ({cell})" for cell, (rf, total) in cards.items()]
    return ", ".join(counts[:-1]) + " and " + counts[-1] + f" {what}"


def core_runs(signoffs):
    """The core sign-off run that checks each drawn cell: exactly one per cell."""
    holders = {}
    for cell in DRAWN_CELLS:
        found = [signoff for signoff in signoffs if cell in signoff.config["cells"]]
        if len(found) != 1:
            names = ", ".join(signoff.name for signoff in found) or "none"
            raise DatasheetError(f"cell {cell} is drawn in {len(found)} core configurations ({names}), "
                                 "one expected")
        holders[cell] = found[0]
    return holders


def signoff_area(signoff, cell):
    figures = signoff.report.get("figures")
    where = f"{signoff.folder}/report.json"
    if not isinstance(figures, dict):
        raise DatasheetError(f"{where}: no figures")
    value = figures.get(f"{cell}.area_um2")
    if isinstance(value, bool) or not isinstance(value, (int, float)):
        raise DatasheetError(f"{where}: no figure {cell}.area_um2")
    return parse_finite(str(value), f"{where}, {cell}.area_um2")


def cell_areas(gds, signoffs):
    """Size of every drawn cell in its GDS file, and the area that its core sign-off run gives."""
    import klayout.db as db
    areas = {}
    for cell, signoff in core_runs(signoffs).items():
        path = Path(gds) / f"{cell}.gds"
        if not path.is_file():
            raise DatasheetError(f"{path} is missing, run make gds")
        layout = db.Layout()
        layout.read(str(path))
        if not layout.has_cell(cell):
            raise DatasheetError(f"{path} holds no cell {cell}")
        box = layout.cell(cell).dbbox()
        if box.empty() or box.area() <= 0:
            raise DatasheetError(f"{path}: cell {cell} is empty")

        # A GDS drawn again after the run would pair its own size with the run's checks.
        area = signoff_area(signoff, cell)
        if abs(box.area() - area) > 0.01:
            raise DatasheetError(f"{path}: cell {cell} covers {box.area():.2f} um2, {signoff.command} "
                                 f"gave {area:.2f} um2, so the layout has changed since the run")
        areas[cell] = {"width": box.width(), "height": box.height(), "area": area, "run": signoff}
    return areas


# PINS

def top_pins(path):
    """Pins of the top cell and, for each bit, the wrapper that it drives."""
    pins = None
    for line in Path(path).read_text().splitlines():
        words = line.split()
        if len(words) > 2 and words[0].lower() == ".subckt" and words[1] == TOP_CELL:
            pins = words[2:]
    if pins is None:
        raise DatasheetError(f"{path}: no subcircuit {TOP_CELL}")
    try:
        members = instances(path).get(TOP_CELL, {})
    except NetlistError as error:
        raise DatasheetError(str(error)) from None
    stages = {}
    for entry in members.values():
        for net in entry["nets"]:
            if re.fullmatch(r"bit\d", net):
                stages[int(net[3:])] = entry["model"].removesuffix("_stage")
    bits = sorted(int(pin[3:]) for pin in pins if re.fullmatch(r"bit\d", pin))
    if bits != sorted(BIT_NOMINALS_DEG) or sorted(stages) != bits:
        raise DatasheetError(f"{path}: bit pins {bits} and their stages {stages} do not match bit4 to bit0")
    return pins, stages


# MISMATCH

def mismatch_counts(bench_folder, samples, log=None):
    try:
        return count(Path(bench_folder), samples, Path(log) if log else None)
    except CountError as error:
        raise DatasheetError(f"{bench_folder}: {error}") from None


# MODEL AND BUDGET

def read_printed(path, names):
    """Figures printed once each as 'name = number'."""
    path = Path(path)
    if not path.is_file():
        raise DatasheetError(f"{path} is missing")
    found = {}
    for line in path.read_text(errors="replace").splitlines():
        match = PRINTED.match(line)
        if match and match["name"] in names:
            if match["name"] in found:
                raise DatasheetError(f"{path}: {match['name']} is printed twice")
            found[match["name"]] = parse_finite(match["value"], f"{path}: {match['name']}")
    missing = [name for name in names if name not in found]
    if missing:
        raise DatasheetError(f"{path}: not printed: {', '.join(missing)}")
    return found


def scan_figures(gains, what):
    try:
        result = scan_loss(gains)
    except MeasurementError as error:
        raise DatasheetError(f"scan loss of {what}: {error}") from None
    return {name: parse_finite(result[name], f"scan loss of {what}, {name}") for name in BUDGET_FIGURES}


def model_section_data(signoff, corners):
    """Model figures and scan loss at every corner, from the model bench of the sign-off run."""
    folder = signoff.folder / "spec" / MODEL_BENCH
    if not folder.is_dir():
        raise DatasheetError(f"{folder} is missing: the sign-off run holds no run of the bench '{MODEL_BENCH}'")
    source = {"command": signoff.command, "date": signoff.date}
    per_corner = {}
    for corner in corners:
        corner_folder = folder / corner
        figures = read_printed(corner_folder / "command.log", MODEL_FIGURES)
        sparams = corner_folder / "model_sparams.txt"
        try:
            gains = read_gains(sparams)
        except MeasurementError as error:
            raise DatasheetError(str(error)) from None
        figures.update(scan_figures(gains, sparams))
        per_corner[corner] = figures
    limit = scan_figures(limit_gains(), "the specification's limits")
    return {"source": source, "corners": per_corner, "limit": limit}


# PLOTS

def chain_networks(signoff, corners):
    chains = {}
    for corner in corners:
        try:
            frequency, networks = read_chain(signoff.folder / "spec" / "chain" / corner)
        except MeasurementError as error:
            raise DatasheetError(str(error)) from None
        chains[corner] = (frequency, np.stack([network.s for network in networks]))
    return chains


def _figure(rows=2):
    import matplotlib
    matplotlib.use("Agg")
    import matplotlib.pyplot as plt
    figure, axes = plt.subplots(rows, 1, figsize=(PLOT_WIDTH_PX / 100, 2.8 * rows), dpi=100, sharex=True,
                                layout="constrained")
    return plt, figure, axes


def _state_colours(plt, figure, axes):
    bar = figure.colorbar(plt.cm.ScalarMappable(cmap="viridis", norm=plt.Normalize(0, STATE_COUNT - 1)),
                          ax=axes, pad=0.01)
    bar.set_label("state", fontsize=8)
    return plt.get_cmap("viridis")(np.linspace(0, 1, STATE_COUNT))


def _title(figure, caption):
    # A long run command wraps to the figure's width, so that the title stays inside it.
    characters = int(figure.get_figwidth() * figure.dpi / CAPTION_CHARACTER_PX)
    return figure.suptitle(textwrap.fill(caption, characters), fontsize=8, color="0.3")


def _save(plt, figure, path, caption):
    from PIL import Image

    _title(figure, caption)
    buffer = io.BytesIO()
    figure.savefig(buffer, format="png", dpi=100)
    plt.close(figure)

    # A palette of 128 colours keeps 32 anti-aliased traces under the size limit.
    buffer.seek(0)
    image = Image.open(buffer).convert("RGB").quantize(colors=128)
    image.save(path, optimize=True)
    size = Path(path).stat().st_size
    if size > PLOT_LIMIT_BYTES:
        raise DatasheetError(f"{path} is {size} bytes, more than {PLOT_LIMIT_BYTES}")


def plot_states(chains, path, caption):
    plt, figure, (phase_axis, error_axis, loss_axis) = _figure(3)
    states = np.arange(STATE_COUNT)
    phase_axis.plot(states, LSB_DEG * states, color="0.6", linestyle="--", linewidth=0.8, label="ideal")
    for corner, (frequency, s) in chains.items():
        s21 = s[:, frequency_index(frequency), 1, 0]
        relative = relative_phase(s21)
        phase_axis.plot(states, relative, marker=".", linewidth=0.8, label=corner)
        error_axis.plot(states, phase_errors(relative), marker=".", linewidth=0.8, label=corner)
        loss_axis.plot(states, -magnitude_db(s21), marker=".", linewidth=0.8, label=corner)
    phase_axis.set_ylabel("relative phase (deg)")
    phase_axis.legend(fontsize=8, ncol=5)
    error_axis.set_ylabel("phase error (deg)")
    loss_axis.set_ylabel("insertion loss (dB)")
    loss_axis.set_xlabel("state at 60 GHz")
    loss_axis.set_xticks(states[::4])
    loss_axis.set_xticklabels([state_word(index) for index in states[::4]], fontsize=8)
    for axis in (phase_axis, error_axis, loss_axis):
        axis.grid(alpha=0.3)
    _save(plt, figure, path, caption)


def plot_frequency(frequency, s, path, caption):
    plt, figure, (error_axis, loss_axis) = _figure()
    colours = _state_colours(plt, figure, [error_axis, loss_axis])
    s21 = s[:, :, 1, 0]
    errors = np.array([phase_errors(relative_phase(s21[:, point])) for point in range(frequency.size)]).T
    for index in range(STATE_COUNT):
        error_axis.plot(frequency / 1e9, errors[index], color=colours[index], linewidth=0.7)
        loss_axis.plot(frequency / 1e9, -magnitude_db(s21[index]), color=colours[index], linewidth=0.7)
    error_axis.set_ylabel("phase error (deg)")
    loss_axis.set_ylabel("insertion loss (dB)")
    loss_axis.set_xlabel("frequency (GHz)")
    for axis in (error_axis, loss_axis):
        axis.grid(alpha=0.3)
    _save(plt, figure, path, caption)


def plot_return_loss(frequency, s, limits, path, caption):
    plt, figure, (input_axis, output_axis) = _figure()
    colours = _state_colours(plt, figure, [input_axis, output_axis])
    for axis, (port, label) in zip((input_axis, output_axis), ((0, "input"), (1, "output"))):
        for index in range(STATE_COUNT):
            axis.plot(frequency / 1e9, -magnitude_db(s[index, :, port, port]), color=colours[index],
                      linewidth=0.7)
        for value, style in limits:
            axis.axhline(value, color="0.3", linestyle=style, linewidth=0.8)
        axis.set_ylabel(f"{label} return loss (dB)")
        axis.grid(alpha=0.3)
    output_axis.set_xlabel("frequency (GHz)")
    _save(plt, figure, path, caption)


def plot_band(curves, path, caption):
    plt, figure, (phase_axis, gain_axis) = _figure()
    from matplotlib.lines import Line2D

    corners = list(next(iter(curves.values())))
    colours = {corner: f"C{index}" for index, corner in enumerate(corners)}
    for axis in (phase_axis, gain_axis):
        axis.axvspan(BAND[0] / 1e9, BAND[1] / 1e9, color="0.92", zorder=0)
    for name, per_corner in curves.items():
        for corner, (frequency, phase, gain) in per_corner.items():
            style = dict(color=colours[corner], linestyle=VIEW_STYLES[name], linewidth=1.0)
            phase_axis.plot(frequency / 1e9, phase, **style)
            gain_axis.plot(frequency / 1e9, gain, **style)
    handles = [Line2D([], [], color=colours[corner], label=corner) for corner in corners]
    handles += [Line2D([], [], color="0.3", linestyle=VIEW_STYLES[name], label=VIEWS[name]) for name in curves]
    phase_axis.legend(handles=handles, fontsize=7, ncol=3)
    phase_axis.set_ylabel("RMS phase error (deg)")
    gain_axis.set_ylabel("RMS gain error (dB)")
    gain_axis.set_xlabel("frequency (GHz), 57 to 64 GHz shaded")
    gain_axis.set_xlim(57, 71)
    for axis in (phase_axis, gain_axis):
        axis.set_ylim(bottom=0)
        axis.grid(alpha=0.3)
    _save(plt, figure, path, caption)


# BAND

def band_data(signoffs, runs, corners):
    """Band figures of the chain bench in each sign-off run, and the curves and figures of the band runs."""
    data = {"signoff": {}, "runs": {}, "printed": {}, "curves": {}, "cards": {}}
    for log, name in BAND_RUNS.items():
        run = runs[log]
        if Path(run.config).stem != name or run.benches != [BAND_BENCH]:
            raise DatasheetError(f"{run.path}: {run.command} is not the bench {BAND_BENCH} of signoff/{name}.toml")
        missing = [corner for corner in corners if corner not in run.corners]
        if missing:
            raise DatasheetError(f"{run.path}: {run.command} does not run {', '.join(missing)}")
        data["runs"][name] = run
        data["printed"][name] = {corner: {figure: printed_figure(run, BAND_BENCH, corner, figure)
                                          for figure, _, _ in BAND_LINES} for corner in corners}
        data["curves"][name] = {}
        for corner in corners:
            folder = run.folder / "spec" / BAND_BENCH / corner
            try:
                frequency, _, s21 = read_band(folder)
                phase, gain = error_curves(s21)
            except MeasurementError as error:
                raise DatasheetError(str(error)) from None
            data["curves"][name][corner] = (frequency, phase, gain)
        data["cards"][name] = simulated_cards(run.folder / "spec" / BAND_BENCH / corners[0] / "cells.spice")

    for name, signoff in signoffs.items():
        data["signoff"][name] = {}
        for corner in corners:
            figures = read_printed(signoff.folder / "spec" / "chain" / corner / "post.log", SIGNOFF_BAND_FIGURES)
            data["signoff"][name][corner] = tuple(figures[figure] for figure in SIGNOFF_BAND_FIGURES)
    return data


# DOCUMENT

PIN_TEXT = {
    "rf_in": ("RF", "50 ohm input, at 0 V DC"),
    "rf_out": ("RF", "50 ohm output, at 0 V DC"),
    "vss": ("ground", "substrate and RF ground"),
}


def description(config):
    vdd = [corner["vdd"] for corner in config["corners"]]
    temp = [corner["temp"] for corner in config["corners"]]
    return [
        "Mobius-Vane is a 5-bit passive switch-type phase shifter for one receive channel of a 60 GHz",
        "phased-array radar chip on IHP SG13G2. It sits between the LNA and the VGA, takes 50 ohm in and",
        f"out, and sets the insertion phase in steps of {LSB_DEG:g} degrees from five static CMOS control",
        "bits. It draws no DC current beyond the leakage of its bit drivers. The control supply runs from",
        f"{min(vdd):g} to {max(vdd):g} V over {min(temp):g} to {max(temp):g} C.",
        "",
        "```",
        "rf_in ──[ pi180 ]─Lk─[ tee45 ]─Lk─[ tee11 ]─Lk─[ tee22 ]─Lk─[ pi90 ]── rf_out",
        "            │              │            │            │           │",
        "          bit4           bit2         bit0         bit1        bit3",
        "```",
        "",
        "The 180 and 90 degree stages switch between a high-pass and a low-pass pi network through series",
        "switches. The three T stages switch between a bypass and a low-pass T. In the bypass state the",
        "off shunt switch resonates with a tank inductor, so the shunt branch is open. The small stages sit",
        "between the large ones, and series link inductors (Lk) make the bypassed T stages an artificial",
        "50 ohm line. Switches are sg13_lv_nmos with rppd gate resistors, and each bit has its own CMOS",
        "inverter for the complementary drive. The inductors are lumped models with a Q of 10 at 60 GHz.",
        "",
        "Every stage is drawn as its own cell. A pi cell holds its four series switches, the high-pass",
        "and low-pass caps, the bleed and gate resistors and its bit inverter. A T cell holds its switches,",
        "gate resistors, shunt cap and bit inverter. The inductors stay lumped models outside the cells.",
    ]


def pin_section(pins, stages, config):
    vdd = [corner["vdd"] for corner in config["corners"]]
    lines = []
    for pin in pins:
        if pin in PIN_TEXT:
            lines.append([f"`{pin}`", *PIN_TEXT[pin]])
        elif pin == "vdd":
            lines.append([f"`{pin}`", "supply", f"control supply, {min(vdd):g} to {max(vdd):g} V"])
        elif re.fullmatch(r"bit\d", pin):
            bit = int(pin[3:])
            lines.append([f"`{pin}`", "input",
                          f"`{stages[bit]}` stage, {BIT_NOMINALS_DEG[bit]:g} deg step; 1 selects its lagging state"])
        else:
            raise DatasheetError(f"pin {pin} of {TOP_CELL} has no description")
    return ["## Pins", "",
            f"The pins are those of the top cell `{TOP_CELL}` in `circuits/mobius_vane.spice`.", ""] \
        + table(["pin", "direction", "function"], lines)


def state_section(chains, signoff, corner):
    frequency, s = chains[corner]
    s21 = s[:, frequency_index(frequency), 1, 0]
    relative = relative_phase(s21)
    errors = phase_errors(relative)
    loss = -magnitude_db(s21)
    lines = [[index, f"`{state_word(index)}`", f"{LSB_DEG * index:.2f}", f"{relative[index]:.2f}",
              f"{errors[index]:.2f}", f"{loss[index]:.2f}"] for index in range(STATE_COUNT)]
    return [
        "## State coding", "",
        "The state word is written bit4 first. A bit at 1 selects the lagging state of its stage, so",
        f"state k ideally lags state 00000 by k times {LSB_DEG:g} degrees. The relative phase of a state",
        "is the phase of S21 in state 00000 less its own, and its phase error is that less the ideal",
        "phase, with neither trimmed. The measured columns are at 60 GHz and at "
        f"{corner}, from the chain bench of the sign-off run (`{signoff.command}`, {signoff.date}).", "",
    ] + table(["k", "state", "ideal (deg)", "relative phase (deg)", "phase error (deg)",
               "insertion loss (dB)"], lines)


def run_table(signoffs, runs):
    lines = []
    for signoff in signoffs:
        lines.append([f"`{signoff.command}`", signoff.date, f"verdict {signoff.report['verdict']}",
                      "report.json and spec/values.csv"])
    for run in runs:
        lines.append([f"`{run.command}`", run.started, f"exit status {run.status}", run.summary])
    return table(["command", "date", "outcome", "read"], lines)


def read_signoffs(folder, root):
    """Every sign-off run that the datasheet reads, by configuration."""
    found = {}
    for name in [*CONFIGS, MERGED_CONFIG, SCHEMATIC_CONFIG]:
        signoff = read_signoff(folder, name, root)
        print(f"datasheet: {signoff.folder}/report.json of {signoff.date}, verdict {signoff.report['verdict']}")
        if signoff.changed:
            print(f"datasheet: note: {', '.join(signoff.changed)} changed since {signoff.command} ran",
                  file=sys.stderr)
        found[name] = signoff
    return found


def build(arguments, root):
    found = read_signoffs(arguments.signoff, root)
    signoffs = [found[name] for name in CONFIGS]
    merged, schematic_signoff = found[MERGED_CONFIG], found[SCHEMATIC_CONFIG]
    chain_signoff = signoffs[0]
    corners = [corner["name"] for corner in chain_signoff.config["corners"]]
    runs_folder = Path(arguments.runs)
    runs = {name: read_sim_log(runs_folder / f"{name}.log", root)
            for name in [*SCHEMATIC_RUNS, "idle"]}
    band_logs = {name: read_sim_log(runs_folder / f"{name}.log", root) for name in BAND_RUNS}
    band = band_data({"mobius_vane": chain_signoff, MERGED_CONFIG: merged}, band_logs, corners)
    pins, stages = top_pins(root / "circuits" / "mobius_vane.spice")
    cards = switch_cards(chain_signoff.folder / "netlists")
    merged_cards = switch_cards(merged.folder / "netlists")
    areas = cell_areas(arguments.gds, signoffs[1:])
    chains = chain_networks(chain_signoff, corners)

    model = model_section_data(chain_signoff, corners)

    # mismatch
    mismatch_row = next(row for row in chain_signoff.config["rows"] if "samples" in row)
    samples = mismatch_row["samples"]
    signoff_counts = mismatch_counts(chain_signoff.folder / "spec" / "chain", samples)
    mc_log = Path(arguments.mc) / "mc.log"
    mc_folder = Path(arguments.mc) / "mc" / "spec" / "chain"
    if mc_log.is_file() != mc_folder.is_dir():
        raise DatasheetError(f"make mc left only one of {mc_log} and {mc_folder}")
    mc_counts = mismatch_counts(mc_folder, samples, mc_log) if mc_log.is_file() else None

    # plots
    plots = Path(arguments.plots)
    plots.mkdir(parents=True, exist_ok=True)
    signoff_caption = (f"{chain_signoff.command}, {chain_signoff.date}, {VIEWS[CONFIGS[0]]}, "
                       "switches on the RF card (rfmode=1)")
    typical = corners[0]
    return_limits = sorted({(row["min"], "--" if row.get("stretch") else "-")
                            for row in chain_signoff.config["rows"]
                            if row["figure"] in ("chain.input_return_loss_db", "chain.output_return_loss_db")})
    plot_states(chains, plots / "states.png", f"chain bench of {signoff_caption}, every corner")
    plot_frequency(*chains[typical], plots / "frequency.png", f"chain bench of {signoff_caption}, {typical}")
    plot_return_loss(*chains[typical], return_limits, plots / "return_loss.png",
                     f"chain bench of {signoff_caption}, {typical}")
    plot_band(band["curves"], plots / "band.png",
              f"chain_band runs started {band['runs']['mobius_vane'].started} and "
              f"{band['runs'][MERGED_CONFIG].started}\nsolid {VIEWS['mobius_vane']}, "
              f"dashed {VIEWS[MERGED_CONFIG]}, switches on the RF card (rfmode=1)")
    picture = plots / PICTURE
    if not picture.is_file():
        raise DatasheetError(f"{picture} is missing, made by layout/core_picture.py")

    runs.update(band_logs)
    context = dict(arguments=arguments, root=root, signoffs=signoffs, merged=merged,
                   schematic_signoff=schematic_signoff, band=band, corners=corners,
                   runs=runs, pins=pins, stages=stages, cards=cards, merged_cards=merged_cards, areas=areas,
                   chains=chains, model=model,
                   samples=samples, signoff_counts=signoff_counts,
                   mc_counts=mc_counts, mc_log=mc_log, plots=plots, typical=typical,
                   return_limits=return_limits)
    return write_document(context)


MODEL_LABELS = {
    "rms_phase_difference_deg": "RMS phase difference, model against chain (deg)",
    "model_rms_phase_error_deg": "RMS phase error of the model (deg)",
    "chain_rms_phase_error_deg": "RMS phase error of the chain (deg)",
    "cascade_input_return_loss_db": "input return loss of the cascade (dB)",
    "cascade_output_return_loss_db": "output return loss of the cascade (dB)",
    **{f"stage_step_error_{stage}_deg": f"step error of {stage} alone (deg)" for stage in MODEL_STAGES},
    **{f"delay_bit{bit}_ps": f"switching delay of bit{bit} (ps)" for bit in range(5)},
    "scan_loss_db": "extra scan loss of the array (dB)",
    "worst_scan_loss_db": "worst extra scan loss over the scan (dB)",
    "worst_scan_angle_deg": "scan angle of the worst (deg)",
}


def extraction_text(signoff, cards):
    kinds = set(signoff.config["parasitics"])
    extraction = "capacitance only" if kinds == {"c"} else f"parasitics {', '.join(sorted(kinds))}"
    fingers = card_text(cards)
    schematic = []
    for note in signoff.report["checks"]["spec"].get("notes", []):
        if ": simulated from the SPICE netlist" in note:
            cells = note.split(": simulated from the SPICE netlist")[0].split(", ")
            schematic += [cell for cell in cells if cell not in schematic]
    return extraction, fingers, schematic


def row_sources(signoffs):
    sources = {}
    for signoff in signoffs:
        for row in signoff.config["rows"]:
            sources[(signoff.name, row["bench"])] = BENCH_SOURCES.get(row["bench"]) or SOURCES[signoff.name]
    return sources


def schematic_sources(context, names):
    lines = []
    for name in names:
        run = context["runs"][name]
        lines.append(f"- {SCHEMATIC_RUNS[name]}: `{run.command}`, started {run.started}, whose summary reads "
                     f"\"{run.summary}\"")
    return lines


def row_definitions(signoffs):
    return [f"- `{row['name']}`: {row.get('about', row['figure'])}."
            for signoff in signoffs for row in signoff.config["rows"]]


def electrical_section(context):
    corners, chain_signoff, merged = context["corners"], context["signoffs"][0], context["merged"]
    schematic_signoff = context["schematic_signoff"]
    names = [name for name in SCHEMATIC_RUNS if name not in CORE_SCHEMATIC_RUNS]
    rows, notes = figure_table([chain_signoff, schematic_signoff], [context["runs"][name] for name in names],
                               corners, row_sources([chain_signoff, schematic_signoff]), merged)
    extraction, fingers, schematic = extraction_text(chain_signoff, context["cards"])
    merged_devices = card_text(context["merged_cards"], "switch devices")
    view = VIEWS[CONFIGS[0]]
    vga_cells = [cell for cell in chain_signoff.config["cells"] if cell not in DRAWN_CELLS]
    vga_benches = [bench for bench in VGA_BENCHES
                   if any(row["bench"] == bench for row in chain_signoff.config["rows"])]
    compression = next((row for row in schematic_signoff.config["rows"] if row["bench"] == "compression"), None)
    if compression is None:
        raise DatasheetError(f"signoff/{SCHEMATIC_CONFIG}.toml has no row on the bench compression")
    schematic_corners = [corner["name"] for corner in schematic_signoff.config["corners"]]

    lines = ["## Electrical characteristics", "",
             f"Every row of `signoff/{CONFIGS[0]}.toml` and `signoff/{SCHEMATIC_CONFIG}.toml` is given below",
             "with its limit and its figure at each corner. The first line of a row is its sign-off run. A chain",
             "row of the phase shifter has a second line from the merged view of the switches, and every row of",
             "the phase shifter a line with all five stages simulated from their schematic. Its result is the",
             "sign-off's own status of the row, or the row line that `signoff sim` printed for the schematic",
             "run. A corner at which the specification does not hold a row is marked not held. The rows of the",
             "drawn stages on their own are given under Layout.",
             "",
             f"The rows of `signoff/{SCHEMATIC_CONFIG}.toml` are judged with every leaf simulated from its",
             "schematic, so their sign-off line is the schematic one. The VGA has no layout, and its rows",
             "are simulated from its schematics in the sign-off run, so they get no schematic line of their",
             "own. The datasheet of the whole receive channel, with the VGA's tables and curves, is pending.",
             "",
             "The sources are:", "",
             f"- sign-off, finger by finger: `{chain_signoff.command}` of {chain_signoff.date}. The five stages "
             f"are simulated from signoff's extraction of their layout ({extraction}), in which every switch "
             f"finger is its own device, and `rfmode=1` puts {fingers} on the kit's RF card."
             + (f" The run simulates {', '.join(schematic)} from their schematic netlists." if schematic else ""),
             f"- merged fingers: `{merged.command}` of {merged.date}, verdict {merged.report['verdict']}. The "
             "same extraction with the parallel fingers of each switch merged into one device (`make merged`), "
             f"every extracted capacitance kept, and `rfmode=1` puts {merged_devices} on the RF card. The "
             "configuration holds the chain's RF rows at the specification's limits.",
             f"- sign-off, model: the bench `{MODEL_BENCH}` of the sign-off run, which holds the real-number "
             "SystemVerilog model against the extracted chain.",
             f"- sign-off, VGA schematic: the benches {', '.join(f'`{bench}`' for bench in vga_benches)} of the "
             f"sign-off run, in which {', '.join(vga_cells)} are simulated from their schematics. The bench `rx` "
             "places the VGA after the five extracted stages.",
             f"- schematic sign-off: `{schematic_signoff.command}` of {schematic_signoff.date}, verdict "
             f"{schematic_signoff.report['verdict']}, at {', '.join(schematic_corners)}. Every leaf is simulated "
             "from its schematic.",
             *schematic_sources(context, names),
             ]
    lines += ["", *rows, ""]
    if notes:
        lines += ["Rows that are not met:", ""] + [f"- {note}" for note in notes] + [""]
    lines += ["The rows are defined as follows.", "", *row_definitions([chain_signoff, schematic_signoff])]
    lines += ["",
              f"The compression row (`{compression['name']}`) is judged on the schematics in its own configuration,",
              f"`signoff/{SCHEMATIC_CONFIG}.toml`, which also holds the chain's loss on the same schematics to",
              "the specification's limit. The row sweeps power in the one state that a small-signal search finds",
              "with the largest combined off-switch swing, which ranks the states closely but not exactly as",
              "their P1dB. Recorded sweeps at tt and the searched state at ff are kept in the compression",
              "records, made outside CI by `make compression-sweep` and `make compression-ff`.", "",
              "The inductors and caps are trimmed against the extracted stages in both views of the switches,",
              "so the schematic lines are given for comparison only. The sign-off's values.csv gives the",
              f"netlist of every row of `signoff/{CONFIGS[0]}.toml` as schematic, although the five stages are",
              "simulated from their extraction, so the view is named here from the run's netlists and notes.", ""]

    typical = context["typical"]
    limits = ", ".join(f"{value:g} dB ({'dashed' if style == '--' else 'solid'})"
                       for value, style in context["return_limits"])
    lines += [
        "![Relative phase and insertion loss of the 32 states at 60 GHz](datasheet/states.png)", "",
        f"Figure 1. Relative phase, phase error and insertion loss of the 32 states at 60 GHz at every corner, from the "
        f"chain bench of `{chain_signoff.command}` ({chain_signoff.date}), {view} of the drawn stages with "
        "the switches on the RF card (`rfmode=1`).", "",
        "![Phase error and insertion loss against frequency](datasheet/frequency.png)", "",
        f"Figure 2. Phase error and insertion loss of every state over 57 to 64 GHz at {typical}, from the "
        f"same run and view.", "",
        "![Return loss of the 32 states against frequency](datasheet/return_loss.png)", "",
        f"Figure 3. Input and output return loss of the 32 states over 57 to 64 GHz at {typical}, from the "
        f"same run and view. The lines mark the limits of the return-loss rows: {limits}.", "",
    ]
    return lines


def band_section(context):
    corners, band = context["corners"], context["band"]
    lines = []
    for name, signoff in (("mobius_vane", context["signoffs"][0]), (MERGED_CONFIG, context["merged"])):
        cells = [f"{error:.2f} at {worst:g} GHz" for error, worst in
                 (band["signoff"][name][corner] for corner in corners)]
        lines.append(["worst RMS phase error, 57 to 64 GHz (deg)", VIEWS[name], f"`{signoff.command}`"] + cells)
    for figure, label, unit in BAND_LINES:
        for name in VIEWS:
            run = band["runs"][name]
            cells = [f"{band['printed'][name][corner][figure]:.2f}" for corner in corners]
            lines.append([f"{label} ({unit})", VIEWS[name], f"`{run.path.stem}` run"] + cells)

    runs = [band["runs"][name] for name in VIEWS]
    cards = "; ".join(f"{VIEWS[name]}, {card_text(band['cards'][name], 'switch devices')}" for name in VIEWS)
    return ["## Phase and gain error over frequency", "",
            "The specification holds the chain at 60 GHz, while a radar that uses 57 to 64 GHz sees the band",
            "edges. The RMS phase error at a frequency is taken over the 32 states against ideal 11.25 degree",
            "steps from state 00000 at the same frequency, and the RMS gain error against the mean gain of the",
            "states there. Both views of the switches are given, because which of them the silicon follows is",
            "not known. The first lines come from the chain bench of each sign-off run and the others from the",
            "bench `chain_band`, which no row reads, run by `make datasheet` from 57 to 71 GHz in 0.5 GHz steps:",
            "",
            *[f"- `{run.path.stem}`: `{run.command}`, started {run.started}, {VIEWS[name]}." for name, run in
              zip(VIEWS, runs)],
            "",
            f"In the band runs `rfmode=1` puts these switch devices on the kit's RF card: {cards}.", "",
            ] + table(["figure", "view", "source"] + corners, lines) + [
            "",
            "![RMS phase and gain error against frequency in both views](datasheet/band.png)", "",
            f"Figure 4. RMS phase error and RMS gain error of the 32 states from 57 to 71 GHz at every corner, "
            f"from the runs `{runs[0].path.stem}` (solid, {VIEWS['mobius_vane']}, started {runs[0].started}) and "
            f"`{runs[1].path.stem}` (dashed, {VIEWS[MERGED_CONFIG]}, started {runs[1].started}). The switches "
            f"run on the RF card (`rfmode=1`) in both views. The shaded span is {BAND[0] / 1e9:g} to "
            f"{BAND[1] / 1e9:g} GHz.", ""]


def supply_section(context):
    run = context["runs"]["idle"]
    config = context["signoffs"][0].config
    row = next(row for row in config["rows"] if row["bench"] == "idle")
    lines = []
    for corner in config["corners"]:
        name = corner["name"]
        entry = run.values.get((row["name"], name))
        if entry is None:
            raise DatasheetError(f"{run.path}: values.csv has no {row['name']} at {name}")
        state = int(printed_figure(run, "idle", name, "supply_current_state"))
        bit = printed_figure(run, "idle", name, "bit_current_na")
        bit_state = int(printed_figure(run, "idle", name, "bit_current_state"))
        lines.append([name, corner["process"], f"{corner['vdd']:g}", f"{corner['temp']:g}",
                      f"{entry['value']:.2f}", f"`{state_word(state)}`", f"{bit:.2f}", f"`{state_word(bit_state)}`"])
    return ["## Supply current", "",
            "The supply current is the current into `vdd` with the bits static, the worst of the 32 states,",
            "taken from a transient (bench `idle`). The bit-pin current is the sum of the currents into the",
            f"five bit pins in its own worst state. The specification's limit, {limit_text(row)}, holds at",
            f"{', '.join(row['corners'])} alone, because {row.get('reason', 'the row names no other corner')}. "
            "The sign-off holds it there, and the table below comes from the same bench on the extracted",
            f"stages at every corner (`{run.command}`, started {run.started}).", "",
            ] + table(["corner", "process", "vdd (V)", "temperature (C)", "supply current (nA)", "worst state",
                       "bit-pin current (nA)", "worst state"], lines) + [""]


def mismatch_section(context):
    signoff = context["signoffs"][0]
    row = next(row for row in signoff.config["rows"] if "samples" in row)
    corner = next(corner for corner in signoff.config["corners"] if corner["name"] == row["corners"][0])
    entry = signoff.values.get((row["name"], corner["name"]))
    status = signoff.statuses[row["name"]]
    counted = context["signoff_counts"]
    lines = ["## Mismatch", "",
             f"The mismatch row draws {row['samples']} fixed-seed samples of the chain on the extracted core at "
             f"{corner['name']} ({corner['vdd']:g} V, {corner['temp']:g} C). Its limit is {limit_text(row)} "
             f"within {counted['limit']:g} deg RMS phase error."]
    if entry is None:
        lines.append(f"The sign-off run gives no figure for it: {status['pending'] or status['text']}.")
    else:
        lines.append(f"In `{signoff.command}` ({signoff.date}) the share was {entry['value']:.2f}, "
                     f"{'met' if status['status'] == 'pass' else 'missed'}.")
    lines.append(count_sentence(counted, "the sign-off run's sample folders"))
    lines.append("")
    mc = context["mc_counts"]
    if mc is None:
        lines += [f"`make mc` has not been run in this tree ({context['mc_log']} is missing), so its figures "
                  "are not given.", ""]
    else:
        lines += [f"`make mc` (log of {run_date(context['mc_log'])}, condition {mc['where']}): "
                  + count_sentence(mc, "its sample folders"), ""]
    return lines


def count_sentence(counted, where):
    results = counted["results"]
    text = (f"Read from {where}, {len(counted['within'])} of {counted['samples']} samples are within "
            f"{counted['limit']:g} deg")
    if results:
        worst = max(sorted(results), key=lambda number: results[number])
        text += f", and the worst is sample {worst} at {results[worst]:.2f} deg."
    else:
        text += ", and no sample gave a figure."
    if counted["failures"]:
        text += " Failed samples: " + "; ".join(f"{number} ({reason})"
                                               for number, reason in sorted(counted["failures"].items())) + "."
    return text


def model_section(context):
    lines = ["## Model and array budget", ""]
    model = context["model"]
    corners = context["corners"]
    rows = []
    for name in list(MODEL_FIGURES) + list(BUDGET_FIGURES):
        rows.append([MODEL_LABELS[name]] + [f"{model['corners'][corner][name]:.2f}" for corner in corners])
    limit = model["limit"]
    return lines + [
        "The real-number SystemVerilog model cascades the two-port S-parameters of each stage wrapper per",
        "state, taken from block runs at the same corner, and gives complex gain and a switching delay per",
        f"bit. The figures below come from the bench `{MODEL_BENCH}` (`{model['source']['command']}`, "
        f"{model['source']['date']}). The array budget",
        "(`mobius_vane.array_budget`) takes the model's 32 gains at 60 GHz and gives the extra scan loss of a",
        "16-element lambda/2 uniform array from quantisation and these errors.", "",
    ] + table(["figure"] + corners, rows) + [
        "",
        "The scan runs from -60 to +60 deg in 0.1 deg steps. Each element takes the state whose ideal phase",
        "is nearest its steering lag, and the loss at an angle is the array gain lost against equal gains with",
        "exact phases, so the common insertion loss does not count. The budget figure is the mean over the scan.",
        "",
        f"A fixed-seed set of 32 gains at the specification's limits (8 deg RMS phase error, 2.5 dB RMS gain "
        f"error) gives {limit['scan_loss_db']:.2f} dB, and {limit['worst_scan_loss_db']:.2f} dB at "
        f"{limit['worst_scan_angle_deg']:.1f} deg at worst. The Gaussian estimate of about 0.44 dB leaves out",
        "the power that the random errors still add to the beam (a 1/N term with 16 elements) and the first",
        "element, which always sits on state 00000.", ""]


def layout_section(context):
    areas, corners = context["areas"], context["corners"]
    cores = context["signoffs"][1:]
    lines = [[f"`{cell}`", f"`{entry['run'].command}`", f"{entry['width']:.2f}", f"{entry['height']:.2f}",
              f"{entry['area']:.1f}"] for cell, entry in areas.items()]
    total = sum(entry["area"] for entry in areas.values())
    gds = Path(context["arguments"].gds)
    dates = sorted({run_date(gds / f"{cell}.gds") for cell in areas})
    picture = context["plots"] / PICTURE
    rf, switches = (sum(values) for values in zip(*context["cards"].values()))
    names = [name for name in SCHEMATIC_RUNS if name in CORE_SCHEMATIC_RUNS]
    rows, notes = figure_table(cores, [context["runs"][name] for name in names], corners, row_sources(cores))

    text = ["## Layout", "",
            "Each of the five stages is its own cell, drawn by `make gds` with `layout/core.py` from the kit's",
            "PCells. The inductors are lumped models outside the cells. Width and height are the bounding box",
            "of the cell in its GDS file, and the area is the figure `CELL.area_um2` of the core sign-off run",
            "that checks the cell's DRC and LVS.", ""]
    text += table(["cell", "run", "width (um)", "height (um)", "area (um2)"], lines)
    text += ["",
             f"The five cells take {total:.1f} um2 in all (`{gds}/`, written {', '.join(dates)}). In the "
             f"extracted netlists of `{context['signoffs'][0].command}`, {rf} of {switches} switch fingers carry "
             "`rfmode=1`.", "",
             "### Return loss of the drawn stages", "",
             "Each core run holds its stages between 50 ohm ports at the specification's return-loss limit,",
             "on the extracted cells with their inductors. The T stages are held in cascade and each pi stage",
             "alone in its wrapper. Every row is given at every corner with a line from the same bench on the",
             "schematic, whose result is the row line that `signoff sim` printed. The sources are:", "",
             *[f"- {SOURCES[signoff.name]}: `{signoff.command}` of {signoff.date}, verdict "
               f"{signoff.report['verdict']}, cells {', '.join(signoff.config['cells'])}." for signoff in cores],
             *schematic_sources(context, names), "", *rows, ""]
    if notes:
        text += ["Rows that are not met:", ""] + [f"- {note}" for note in notes] + [""]
    text += ["The rows are defined as follows.", "", *row_definitions(cores), ""]
    return text + [
        "![The five drawn stages](datasheet/core.png)", "",
        f"Figure 5. The cells {', '.join(areas)} from left to right in signal order, from the same GDS files, "
        f"pictured by `layout/core_picture.py` under `klayout -zz` with the kit's layer properties "
        f"({run_date(picture)}).", ""]


def runs_section(context):
    signoffs = [*context["signoffs"], context["merged"], context["schematic_signoff"]]
    lines = ["## Runs", "",
             "Every figure above comes from one of these runs. The sign-off runs are reused when their",
             "report.json exists, and the other runs are made by `make datasheet` itself.", ""]
    lines += run_table(signoffs, context["runs"].values()) + [""]
    for signoff in signoffs:
        if signoff.changed:
            verb = "differs" if len(signoff.changed) == 1 else "differ"
            lines.append("In this tree " + ", ".join(f"`{name}`" for name in signoff.changed)
                         + f" {verb} from the files that `{signoff.command}` read.")
        else:
            lines.append(f"Every source file that `{signoff.command}` hashed is unchanged in this tree.")
    return lines + [""]


def write_document(context):
    signoffs = context["signoffs"]
    config = signoffs[0].config
    arguments = context["arguments"]
    where = revision(context["root"], outputs=(arguments.output, arguments.plots))
    head = [f"This datasheet is generated by `make datasheet` (module `mobius_vane.datasheet`) on {where},",
            "from the runs listed at its end. Edits by hand are lost when it is generated again."]
    lines = ["# Mobius-Vane datasheet", "", *head, "", *description(config), ""]
    lines += pin_section(context["pins"], context["stages"], config) + [""]
    lines += state_section(context["chains"], signoffs[0], context["typical"]) + [""]
    lines += ["## Corners", "",
              "Every row is held at the corners below unless it names fewer.", ""] + corner_table(config) + [""]
    lines += electrical_section(context)
    lines += band_section(context)
    lines += supply_section(context)
    lines += mismatch_section(context)
    lines += model_section(context)
    lines += layout_section(context)
    lines += runs_section(context)
    return "\n".join(lines).rstrip("\n") + "\n"


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python3 -m mobius_vane.datasheet",
                                     description="Write the datasheet from the sign-off run and the datasheet's own runs.")
    parser.add_argument("--signoff", default="build/signoff", help="folder of the sign-off runs")
    parser.add_argument("--runs", default="build/datasheet", help="folder of the datasheet's run logs")
    parser.add_argument("--mc", default="build", help="folder that holds mc.log and mc/ of make mc")
    parser.add_argument("--gds", default="build/gds", help="folder of the drawn cells")
    parser.add_argument("--plots", default="doc/datasheet", help="folder for the plots")
    parser.add_argument("--output", default="doc/datasheet.md", help="datasheet to write")
    arguments = parser.parse_args(argv)

    root = Path.cwd()
    try:
        document = build(arguments, root)
    except (DatasheetError, MeasurementError) as error:
        print(f"datasheet: {error}", file=sys.stderr)
        return 1
    Path(arguments.output).parent.mkdir(parents=True, exist_ok=True)
    Path(arguments.output).write_text(document)
    print(f"datasheet: written to {arguments.output}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
