import argparse
import math
import re
import subprocess
import sys
import tomllib
from pathlib import Path

RESULT_LINE = re.compile(r"^(?P<bench>\S+) (?P<corner>\S+): (?P<rest>.*)$")
FIGURE_ITEM = re.compile(r"^(?P<name>[A-Za-z_][A-Za-z0-9_]*)=(?P<value>\S+)$")


class NoteError(Exception):
    pass


# CONFIGURATION

def read_configuration(path, root):
    """Corners and rows of a configuration and every file that it includes."""
    corners = {}
    rows = []
    seen = set()

    def visit(file):
        if file in seen:
            raise NoteError(f"{file} is included twice")
        seen.add(file)
        if not file.is_file():
            raise NoteError(f"{file} is missing")
        with file.open("rb") as handle:
            data = tomllib.load(handle)
        includes = data.get("include", [])
        for name in [includes] if isinstance(includes, str) else includes:
            visit(root / name)
        for corner in data.get("corner", []):
            corners[corner["name"]] = corner
        rows.extend(data.get("spec", []))

    visit(path)
    return corners, rows


def read_rows(path):
    """Rows of a limits file of another configuration, whose benches may also run here."""
    if not path.is_file():
        raise NoteError(f"{path} is missing")
    with path.open("rb") as handle:
        return tomllib.load(handle).get("spec", [])


def limits_by_figure(rows):
    """Binding and stretch limits of each figure, and the corners that a row is kept to."""
    limits = {}
    names = set()
    for row in rows:
        if row.get("name") in names:
            continue
        names.add(row.get("name"))
        bench, _, figure = row.get("figure", "").partition(".")
        if not figure or "samples" in row:
            continue
        entry = limits.setdefault((bench, figure), {"binding": [], "stretch": [], "only": []})
        if "corners" in row:
            entry["only"].append(row)
        elif row.get("stretch"):
            entry["stretch"].append(row)
        else:
            entry["binding"].append(row)
    return limits


# CONSOLE OUTPUT OF THE RUN

def parse_log(text, benches, corners):
    """Figures (name to value text) or a failure message for each bench and corner."""
    results = {}
    for line in text.splitlines():
        match = RESULT_LINE.match(line)
        if not match or match["bench"] not in benches or match["corner"] not in corners:
            continue
        key = (match["bench"], match["corner"])
        if key in results:
            raise NoteError(f"{key[0]} at {key[1]} is reported twice")
        items = [FIGURE_ITEM.match(item) for item in match["rest"].split(", ")]
        if match["rest"] and all(items):
            results[key] = {"figures": {item["name"]: item["value"] for item in items}}
        else:
            results[key] = {"failure": match["rest"].strip() or "no figures"}
    for bench in benches:
        for corner in corners:
            results.setdefault((bench, corner), {"failure": "no result in the run's output"})
    return results


def number(text):
    """A finite value, or None for anything else (none, nan, a garbled word)."""
    try:
        value = float(text)
    except ValueError:
        return None
    return value if math.isfinite(value) else None


# JUDGEMENT

def limit_text(row):
    parts = []
    if "min" in row:
        parts.append(f"at least {row['min']:g}")
    if "max" in row:
        parts.append(f"at most {row['max']:g}")
    return " and ".join(parts)


def meets(row, value):
    return ("min" not in row or value >= row["min"]) and ("max" not in row or value <= row["max"])


def cell(result, figure, limit):
    """Table cell and whether it counts as a failure."""
    if "failure" in result:
        return "**failed**", True
    if figure not in result["figures"]:
        return "**failed** (not printed)", True
    text = result["figures"][figure]
    value = number(text)
    if value is None:
        return f"**failed** ({text})", True
    if limit and limit["binding"]:
        if all(meets(row, value) for row in limit["binding"]):
            return f"{text} met", False
        return f"{text} **missed**", True
    return text, False


def limit_column(limit):
    if not limit:
        return ""
    if limit["binding"]:
        text = "; ".join(limit_text(row) for row in limit["binding"])
        stretch = "; ".join(limit_text(row) for row in limit["stretch"])
        return f"{text} (stretch {stretch})" if stretch else text
    only = limit["only"][0]
    return f"{limit_text(only)} at {', '.join(only['corners'])} only, not judged"


# NOTE

def corner_line(name, corner):
    passives = {corner.get(key, "typical") for key in ("res", "cap", "hbt")}
    passive_text = ", ".join(sorted(passives))
    return (f"| {name} | {corner.get('process', '?')} | {corner.get('vdd', '?')} | "
            f"{corner.get('temp', '?')} | {passive_text} |")


def bench_table(bench, corners, results, limits):
    figure_names = []
    for corner in corners:
        for name in results[(bench, corner)].get("figures", {}):
            if name not in figure_names:
                figure_names.append(name)

    lines = [f"## {bench}", ""]
    lines.append("| figure | limit | " + " | ".join(corners) + " |")
    lines.append("|---|---|" + "---|" * len(corners))
    failures = 0
    if not figure_names:
        lines.append("| (run) | | " + " | ".join("**failed**" for _ in corners) + " |")
        failures += len(corners)
    for name in figure_names:
        limit = limits.get((bench, name))
        cells = []
        for corner in corners:
            text, failed = cell(results[(bench, corner)], name, limit)
            cells.append(text)
            failures += failed
        lines.append(f"| {name} | {limit_column(limit)} | " + " | ".join(cells) + " |")

    reasons = [(corner, results[(bench, corner)]["failure"]) for corner in corners
               if "failure" in results[(bench, corner)]]
    if reasons:
        lines.append("")
        lines += [f"- At {corner} the run failed: {reason}" for corner, reason in reasons]
    lines.append("")
    return lines, failures


def revision(root):
    try:
        head = subprocess.run(["git", "rev-parse", "--short", "HEAD"], cwd=root,
                              capture_output=True, text=True, check=True).stdout.strip()
        dirty = subprocess.run(["git", "status", "--porcelain", "--untracked-files=no"], cwd=root,
                               capture_output=True, text=True, check=True).stdout.strip()
    except (OSError, subprocess.CalledProcessError):
        return "an unknown revision"
    return f"revision {head}" + (" with local changes" if dirty else "")


def write_note(command, status, log_text, benches, corners, corner_table, limits, where):
    results = parse_log(log_text, benches, corners)
    summary = [line for line in log_text.splitlines() if line.startswith("Not a sign-off.")]
    row_lines = [line for line in log_text.splitlines() if line.startswith("row ")]

    body = []
    failures = 0
    for bench in benches:
        lines, count = bench_table(bench, corners, results, limits)
        body += lines
        failures += count

    lines = [
        "# Corner crossings",
        "",
        "Mobius-Vane is signed off at the corners of its sign-off configuration. The",
        "specification's ranges of supply, temperature, process and passives also allow",
        "the crossings below, and each block's shortest bench is run once at each of",
        "them, outside CI, before the corners count as closed. A block that stops",
        "working or misses a row here is mended and the case kept as a corner of the",
        "sign-off, or listed as open.",
        "",
        "| crossing | process | supply (V) | temperature (C) | passives |",
        "|---|---|---|---|---|",
    ]
    lines += [corner_line(name, corner_table[name]) for name in corners]
    lines += [
        "",
        "## Run",
        "",
        f"This note was written by `make crossings` on {where}, which ran",
        "",
        f"    {command}",
        "",
        f"and exited with status {status}. Its summary of the views was:",
        "",
    ]
    lines += [f"    {line}" for line in summary] or ["    (no summary line, which counts as a failure)"]
    if not summary:
        failures += 1
    lines += [
        "",
        "Each figure is held to the specification's limit where the specification has",
        "one at every corner. A figure whose limit is set at fewer corners (the supply",
        "current at typical) is printed without a verdict. A run that failed, or a",
        "figure that was not printed or could not be read, is a failure.",
        "",
        f"Failures and missed limits in this run: {failures}.",
        "",
        "Note that `signoff sim` holds every row at each corner that it is given, also",
        "the rows that the specification sets at typical alone, so its exit status and",
        "its own row lines below can differ from the tables. They are kept for",
        "reference.",
        "",
    ]
    lines += [f"    {line}" for line in row_lines] or ["    (no row lines)"]
    lines.append("")
    return "\n".join(lines + body), failures


def main(argv=None):
    parser = argparse.ArgumentParser(
        prog="python3 -m mobius_vane.crossings",
        description="Write the note of the corner crossings from the console output of their run.")
    parser.add_argument("--config", required=True, help="configuration that holds the crossing corners")
    parser.add_argument("--log", required=True, help="console output of the run")
    parser.add_argument("--status", type=int, required=True, help="exit status of the run")
    parser.add_argument("--command", required=True, help="command line of the run")
    parser.add_argument("--benches", required=True, help="benches, with spaces or commas between them")
    parser.add_argument("--corners", required=True, help="crossing corners, with commas between them")
    parser.add_argument("--output", required=True, help="note to write")
    parser.add_argument("--limits", nargs="*", default=[],
                        help="limits files of other configurations whose rows also judge these benches")
    arguments = parser.parse_args(argv)

    root = Path.cwd()
    benches = [name for name in re.split(r"[\s,]+", arguments.benches) if name]
    corners = [name for name in arguments.corners.split(",") if name]
    try:
        corner_table, rows = read_configuration(Path(arguments.config), root)
        for name in arguments.limits:
            rows += read_rows(Path(name))
        missing = [name for name in corners if name not in corner_table]
        if missing:
            raise NoteError(f"{arguments.config} has no corner {', '.join(missing)}")
        log_path = Path(arguments.log)
        if not log_path.is_file():
            raise NoteError(f"{log_path} is missing")
        note, failures = write_note(arguments.command, arguments.status,
                                    log_path.read_text(errors="replace"), benches, corners,
                                    corner_table, limits_by_figure(rows), revision(root))
    except (NoteError, tomllib.TOMLDecodeError, KeyError) as error:
        print(f"crossings: {error}", file=sys.stderr)
        return 2

    Path(arguments.output).write_text(note)
    print(f"crossings: {failures} failures and missed limits, written to {arguments.output}")
    return 1 if failures else 0


if __name__ == "__main__":
    sys.exit(main())
