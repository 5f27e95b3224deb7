import argparse
import math
import os
import re
import shutil
import subprocess
import sys
from pathlib import Path

from .mismatch import CountError, read_figure

FLOW_SCRIPT = Path("flow/run.sh")
FLOW_CONFIG = Path("flow/config.mk")
TIMING_SCRIPT = Path("flow/corner_timing.tcl")
CHECKS_SCRIPT = Path("flow/route_checks.tcl")
THREADS = 2
PICTURE = "final_all.webp.png"    # the flow's picture of the routed block, a PNG despite its name
PICTURE_PIXELS = 480
PICTURE_COLOURS = 64

WORST_SLACK = re.compile(r"^worst slack (min|max) (\S+)$")
SESSION_FAILURE = re.compile(r"^\[ERROR|^Error:|^\[WARNING STA-")
DRC_DETAILS = ("srcs:", "bbox =")


class FlowError(Exception):
    """A flow run, report or figure that the bench cannot use."""


# REPORTS

def read_report(path):
    if not path.is_file():
        raise FlowError(f"{path}: report not found")
    return path.read_text(errors="replace")


def check_session(log_path):
    """Every error, and every warning of the timer, voids an OpenROAD session."""
    for line in read_report(log_path).splitlines():
        if SESSION_FAILURE.match(line.strip()):
            raise FlowError(f"{log_path}: {line.strip()}")


def worst_slacks(log_path):
    """Setup and hold slack in ns, each printed once by report_worst_slack."""
    found = {}
    for line in read_report(log_path).splitlines():
        text = line.strip()
        if not text.startswith("worst slack"):
            continue
        match = WORST_SLACK.match(text)
        if not match:
            raise FlowError(f"{log_path}: cannot read '{text}'")
        side, value = match.groups()
        if side in found:
            raise FlowError(f"{log_path}: worst {side} slack printed twice")
        try:
            found[side] = float(value)
        except ValueError:
            raise FlowError(f"{log_path}: cannot read '{text}'") from None
        if not math.isfinite(found[side]):
            raise FlowError(f"{log_path}: worst {side} slack is {value}, so no path is constrained")
    for side in ("max", "min"):
        if side not in found:
            raise FlowError(f"{log_path}: no worst {side} slack")
    return found["max"], found["min"]


def drc_count(report_path):
    """Violations in a DRC report of the detailed router, three lines each."""
    count = 0
    for number, line in enumerate(read_report(report_path).splitlines(), start=1):
        text = line.strip()
        if not text:
            continue
        if text.startswith("violation type:"):
            count += 1
        elif not (count and text.startswith(DRC_DETAILS)):
            raise FlowError(f"{report_path}:{number}: cannot read '{text}'")
    return count


def figure(log_path, name):
    try:
        return read_figure(log_path, name)
    except CountError as error:
        raise FlowError(str(error)) from None


def count_figure(log_path, name):
    value = figure(log_path, name)
    if value < 0 or value != int(value):
        raise FlowError(f"{log_path}: {name} = {value} is not a count")
    return int(value)


def printed_variables(text, names):
    """Values of the flow's variables in the output of make print-NAME."""
    values = {}
    for line in text.splitlines():
        name, separator, value = line.partition(":")
        if separator and name in names:
            values[name] = value.strip()
    missing = [name for name in names if not values.get(name)]
    if missing:
        raise FlowError(f"the flow configuration gives no {', '.join(missing)}")
    return values


# FIGURES
# Every routing DRC violation, unrouted net and antenna violation counts. The
# slacks are the worst over the corners.

def read_figures(folder, corners):
    figures = {}
    drc = drc_count(folder / "final_drc.rpt")
    checks = folder / "route_checks.log"
    check_session(checks)
    unrouted = count_figure(checks, "unrouted_nets")
    antennas = count_figure(checks, "antenna_violations")
    figures["violations"] = drc + unrouted + antennas
    figures["drc_violations"] = drc
    figures["unrouted_nets"] = unrouted
    figures["antenna_violations"] = antennas

    slacks = {}
    for corner in corners:
        log_path = folder / f"timing_{corner}.log"
        check_session(log_path)
        slacks[corner] = worst_slacks(log_path)
        figures[f"setup_slack_{corner}_ns"], figures[f"hold_slack_{corner}_ns"] = slacks[corner]
        figures[f"state_to_steer_{corner}_ns"] = figure(log_path, "state_to_steer_ns")
    if not slacks:
        raise FlowError("no corner to time")
    figures["setup_slack_ns"] = min(setup for setup, _ in slacks.values())
    figures["hold_slack_ns"] = min(hold for _, hold in slacks.values())
    return figures


# RUNS

def flow_variables(root, work, names):
    command = ["make", "-s", "-f", str(Path(os.environ["FLOW_HOME"]) / "Makefile"),
               f"DESIGN_CONFIG={root / FLOW_CONFIG}", f"WORK_HOME={work}"] + [f"print-{name}" for name in names]
    result = subprocess.run(command, capture_output=True, text=True)
    if result.returncode != 0:
        lines = result.stderr.strip().splitlines() or ["no message"]
        raise FlowError(f"make print- of the flow configuration failed: {lines[-1]}")
    return printed_variables(result.stdout, names)


def run_openroad(root, script, log_path, settings):
    with log_path.open("w") as output:
        result = subprocess.run(["openroad", "-no_init", "-no_splash", "-threads", str(THREADS), "-exit",
                                 str(root / script)],
                                cwd=log_path.parent, env={**os.environ, **settings},
                                stdout=output, stderr=subprocess.STDOUT)
    if result.returncode != 0:
        raise FlowError(f"{script} exited with status {result.returncode}, see {log_path}")


def run_bench(root, folder, reuse):
    for tool in ("make", "openroad"):
        if shutil.which(tool) is None:
            raise FlowError(f"{tool} is not on the PATH")
    for name in ("FLOW_HOME", "PDK_ROOT"):
        if not os.environ.get(name):
            raise FlowError(f"{name} is not set")
    if not reuse:
        result = subprocess.run([str(root / FLOW_SCRIPT), str(folder)], stdout=subprocess.DEVNULL,
                                stderr=subprocess.PIPE, text=True)
        if result.returncode != 0:
            lines = result.stderr.strip().splitlines() or [f"{FLOW_SCRIPT} exited with status {result.returncode}"]
            raise FlowError(lines[-1])

    places = flow_variables(root, folder, ["CORNERS", "RESULTS_DIR", "TABLE_SDC"])
    corners = places["CORNERS"].split()
    libraries = flow_variables(root, folder, [f"{corner.upper()}_LIB_FILES" for corner in corners])
    results = places["RESULTS_DIR"]
    inputs = [Path(results) / "6_final.odb", Path(results) / "6_final.spef", Path(places["TABLE_SDC"])]
    inputs += [Path(name) for files in libraries.values() for name in files.split()]
    for path in inputs:
        if not path.is_file():
            raise FlowError(f"{path}: not found")

    run_openroad(root, CHECKS_SCRIPT, folder / "route_checks.log",
                 {"TABLE_RESULTS": results, "TABLE_DRC_REPORT": str(folder / "final_drc.rpt")})
    for corner in corners:
        run_openroad(root, TIMING_SCRIPT, folder / f"timing_{corner}.log",
                     {"TABLE_RESULTS": results, "TABLE_SDC": places["TABLE_SDC"],
                      "TABLE_LIBERTY": libraries[f"{corner.upper()}_LIB_FILES"]})
    return read_figures(folder, corners)


# PICTURE
# The flow's own picture of the routed block, made small enough to commit.

def layout_picture(source, output):
    from PIL import Image, UnidentifiedImageError

    if not source.is_file():
        raise FlowError(f"{source}: picture not found")
    try:
        with Image.open(source) as image:
            small = image.convert("RGB").resize((PICTURE_PIXELS, PICTURE_PIXELS), Image.LANCZOS)
    except (UnidentifiedImageError, OSError) as error:
        raise FlowError(f"{source}: cannot read the picture ({error})") from None
    output.parent.mkdir(parents=True, exist_ok=True)
    small.quantize(colors=PICTURE_COLOURS).save(output, optimize=True)


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python3 -m mobius_vane.table_flow",
                                     description="The gain table through the stock OpenROAD flow, "
                                                 "then its routing violations and its slack at each corner.")
    parser.add_argument("folder", nargs="?", type=Path, help="run folder (default: $SIGNOFF_DIR)")
    parser.add_argument("--reuse", action="store_true", help="read a finished flow in the folder without running it")
    parser.add_argument("--picture", type=Path, help="also write a small PNG of the routed block here")
    arguments = parser.parse_args(argv)
    folder = arguments.folder or (Path(os.environ["SIGNOFF_DIR"]) if os.environ.get("SIGNOFF_DIR") else None)
    if folder is None:
        print("table_flow: no run folder given and SIGNOFF_DIR is not set", file=sys.stderr)
        return 2
    try:
        folder.mkdir(parents=True, exist_ok=True)
        figures = run_bench(Path.cwd(), folder.resolve(), arguments.reuse)
        if arguments.picture:
            reports = flow_variables(Path.cwd(), folder.resolve(), ["REPORTS_DIR"])["REPORTS_DIR"]
            layout_picture(Path(reports) / PICTURE, arguments.picture)
    except FlowError as error:
        print(f"table_flow: {error}", file=sys.stderr)
        return 1
    for name, value in figures.items():
        print(f"{name} = {value:.4f}" if isinstance(value, float) else f"{name} = {value}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
