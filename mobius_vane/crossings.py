import argparse
import math
import re
import shlex
import subprocess
import sys
import tomllib
from dataclasses import dataclass, field
from pathlib import Path

RESULT_LINE = re.compile(r"^(?P<bench>\S+) (?P<label>(?P<corner>[^\s:]+)[^:]*): (?P<rest>.*)$")
FIGURE_ITEM = re.compile(r"^(?P<name>[A-Za-z_][A-Za-z0-9_]*)=(?P<value>\S+)$")
EXIT_LINE = re.compile(r"^exit status (?P<status>-?\d+)$")
VALUE_OPTIONS = {"-D", "-j", "--out", "--corner", "--samples", "--at", "--seed"}


class NoteError(Exception):
    pass


@dataclass
class Run:
    command: str
    config: str
    benches: list
    corners: list
    sweep: dict = field(default_factory=dict)    # --at values by parameter
    schematic: bool = False
    revision: str | None = None
    started: str | None = None
    finished: str | None = None
    status: int | None = None
    results: dict = field(default_factory=dict)
    row_lines: list = field(default_factory=list)
    summary: list = field(default_factory=list)
    other: list = field(default_factory=list)


# COMMAND OF A RUN

def read_command(line):
    """Configuration, benches and corners of a 'signoff sim' command line."""
    if not line.startswith("$ "):
        raise NoteError("the log does not begin with the command of its run")
    command = line[2:].strip()
    tokens = shlex.split(command)
    if tokens[:2] != ["signoff", "sim"]:
        raise NoteError(f"not a signoff sim command: {command}")

    positional = []
    options = {}
    sweep = {}
    schematic = False
    index = 2
    while index < len(tokens):
        token = tokens[index]
        name, equals, value = token.partition("=")
        if not equals or name not in VALUE_OPTIONS:
            name = token
            if token in VALUE_OPTIONS:
                if index + 1 >= len(tokens):
                    raise NoteError(f"{token} has no value in: {command}")
                value = tokens[index + 1]
                index += 1
        if name == "--at":
            parameter, _, values = value.partition("=")
            sweep[parameter] = [word for word in values.split(",") if word]
        elif name in VALUE_OPTIONS:
            options[name] = value
        elif token == "--schematic":
            schematic = True
        elif not token.startswith("-"):
            positional.append(token)
        index += 1

    if len(positional) < 2:
        raise NoteError(f"no configuration and bench in: {command}")
    if "--corner" not in options:
        raise NoteError(f"no --corner in: {command}")
    corners = [name for name in options["--corner"].split(",") if name]
    return Run(command=command, config=positional[0], benches=positional[1:], corners=corners,
               sweep=sweep, schematic=schematic)


def config_files(path, root):
    """A configuration and every file that it includes, parsed, each include ahead of its includer."""
    files = []
    seen = set()

    def visit(file):
        if file in seen:
            raise NoteError(f"{file} is included twice")
        seen.add(file)
        if not file.is_file():
            raise NoteError(f"{file} is missing")
        try:
            data = tomllib.loads(file.read_text())
        except tomllib.TOMLDecodeError as error:
            raise NoteError(f"{file}: {error}") from None
        includes = data.get("include", [])
        for name in [includes] if isinstance(includes, str) else includes:
            visit(root / name)
        files.append(data)

    visit(Path(path))
    return files


def read_corners(path, root):
    """Corner entries of a configuration and of every file that it includes."""
    return {corner["name"]: corner for data in config_files(path, root) for corner in data.get("corner", [])}


# CONSOLE OUTPUT OF A RUN

def read_log(text):
    lines = text.splitlines()
    if not lines:
        raise NoteError("the log is empty")
    run = read_command(lines[0])

    body = lines[1:]
    if body and EXIT_LINE.match(body[-1].strip()):
        run.status = int(EXIT_LINE.match(body.pop().strip())["status"])

    # A result is keyed by its bench and label, the corner alone unless --at adds its values.
    for line in body:
        match = RESULT_LINE.match(line)
        if line.startswith("revision ") and run.revision is None:
            run.revision = line
        elif line.startswith("started ") and run.started is None:
            run.started = line.split(" ", 1)[1]
        elif line.startswith("finished ") and run.finished is None:
            run.finished = line.split(" ", 1)[1]
        elif match and match["bench"] in run.benches and match["corner"] in run.corners:
            key = (match["bench"], match["label"].strip())
            if key in run.results:
                raise NoteError(f"{key[0]} {key[1]} is reported twice")
            items = [FIGURE_ITEM.match(item) for item in match["rest"].split(", ")]
            if match["rest"] and all(items):
                run.results[key] = {"figures": {item["name"]: item["value"] for item in items}}
            else:
                run.results[key] = {"failure": match["rest"].strip() or "no figures"}
        elif line.startswith("row "):
            run.row_lines.append(line)
        elif line.startswith("Not a sign-off."):
            run.summary.append(line)
        elif line.strip():
            run.other.append(line)

    if not run.sweep:
        for bench in run.benches:
            for corner in run.corners:
                run.results.setdefault((bench, corner), {"failure": "no result in the run's output"})
    return run


def readable(text):
    try:
        return math.isfinite(float(text))
    except ValueError:
        return False


# TABLES

def bench_table(run, bench):
    """Lines of one bench's table, its failed runs and its missing or unreadable figures."""
    results = [run.results[(bench, corner)] for corner in run.corners]
    names = []
    for result in results:
        names += [name for name in result.get("figures", {}) if name not in names]

    lines = [f"### {bench}", "",
             "| figure | " + " | ".join(run.corners) + " |",
             "|---|" + "---|" * len(run.corners)]
    failed_runs = sum("failure" in result for result in results)
    failed_figures = 0
    if not names:
        lines.append("| (run) | " + " | ".join("**failed**" for _ in results) + " |")
    for name in names:
        cells = []
        for result in results:
            if "failure" in result:
                cells.append("**failed**")
                continue
            text = result["figures"].get(name)
            if text is None:
                cells.append("**failed** (not printed)")
            elif not readable(text):
                cells.append(f"**failed** ({text})")
            else:
                cells.append(text)
                continue
            failed_figures += 1
        lines.append(f"| {name} | " + " | ".join(cells) + " |")

    reasons = [(corner, result["failure"]) for corner, result in zip(run.corners, results)
               if "failure" in result]
    if reasons:
        lines.append("")
        lines += [f"- At {corner} the run failed: {reason}" for corner, reason in reasons]
    lines.append("")
    return lines, failed_runs, failed_figures


def passives(corner):
    """Corners of the resistors, capacitors and bipolars, each named once."""
    return ", ".join(sorted({corner.get(key, "typical") for key in ("res", "cap", "hbt")}))


def corner_line(name, corner):
    vcc = corner.get("params", {}).get("vcc", "?")
    return (f"| {name} | {corner.get('process', '?')} | {corner.get('vdd', '?')} | {vcc} | "
            f"{corner.get('temp', '?')} | {passives(corner)} |")


# NOTE

def run_section(run):
    lines = [f"## {run.config}", "", f"    $ {run.command}", ""]
    failed_runs = 0
    if run.status is None:
        lines += ["The run did not finish, because its log has no exit status. This counts as a failed run.", ""]
        failed_runs += 1
    else:
        lines += [f"It exited with status {run.status}.", ""]
    if run.summary:
        lines += ["Its summary of the views was:", ""] + [f"    {line}" for line in run.summary] + [""]
    else:
        lines += ["It printed no summary of the views, which counts as a failed run.", ""]
        failed_runs += 1

    failed_figures = 0
    for bench in run.benches:
        table, runs, figures = bench_table(run, bench)
        lines += table
        failed_runs += runs
        failed_figures += figures

    lines += [f"### Row lines of {run.config}", ""]
    lines += [f"    {line}" for line in run.row_lines] or ["None were printed."]
    lines.append("")
    if run.other:
        lines += ["Its other output was:", ""] + [f"    {line}" for line in run.other] + [""]
    return lines, failed_runs, failed_figures


def write_note(runs, corner_table, where):
    sections = []
    failed_runs = failed_figures = 0
    for run in runs:
        lines, runs_failed, figures_failed = run_section(run)
        sections += lines
        failed_runs += runs_failed
        failed_figures += figures_failed

    crossings = []
    for run in runs:
        crossings += [name for name in run.corners if name not in crossings]

    lines = [
        "# Corner crossings",
        "",
        "Mobius-Vane is signed off at the corners of its sign-off configurations. The",
        "specification's ranges of process, both supplies, temperature and passives also",
        "allow the crossings below. Each block's shortest benches are run once at the",
        "crossings that bear on it, outside CI, before the corners count as closed. A",
        "block that stops working or misses a row here is mended and the case kept as a",
        "corner of the sign-off, or listed as open.",
        "",
        "| crossing | process | vdd (V) | vcc (V) | temperature (C) | passives |",
        "|---|---|---|---|---|---|",
    ]
    lines += [corner_line(name, corner_table[name]) for name in crossings]
    lines += [
        "",
        "The whole chain's benches run on the chain's configuration, and the drawn",
        "core's bench runs again on the core's own, so that its row is held here too.",
        "The VGA's start-up, level-shifter, noise and steps benches run on a",
        "configuration of their own at every crossing. Two of the crossings differ from",
        "the sign-off's ss and ff corners in `vcc` alone, which reaches only the VGA, so",
        "the phase shifter is not run there.",
        "",
        "Each table gives the figures as the bench printed them. A run that failed, or",
        "a figure that was not printed or cannot be read as a number, is marked",
        "**failed** and counted. Nothing else is judged in the tables.",
        "",
        "The summary line of each run names the cells simulated from their",
        "schematic. Every other cell comes from its extracted layout, and every RF",
        "switch of either view runs on the kit's RF card (`rfmode=1`).",
        "",
        "The verdicts are the row lines of `signoff sim`, copied unchanged after each",
        "configuration's tables. `signoff sim` holds every row at each corner that it",
        "is given. This includes `supply_current`, whose limit the specification sets",
        "at typical, 1.2 V, 27 C alone, so its line at the crossings is printed for",
        "information and is not a miss of the specification.",
        "",
        f"This note was written by `make crossings` on {where}.",
        f"It counts {failed_runs} failed runs and {failed_figures} missing or unreadable figures.",
        "",
    ]
    return "\n".join(lines + sections).rstrip("\n") + "\n", failed_runs, failed_figures


def revision(root, outputs=()):
    """The short revision of the tree, and whether tracked files differ from it, not counting the caller's
    own outputs, which it writes before it asks."""
    excluded = [f":(exclude){path}" for path in outputs]
    try:
        head = subprocess.run(["git", "rev-parse", "--short", "HEAD"], cwd=root,
                              capture_output=True, text=True, check=True).stdout.strip()
        dirty = subprocess.run(["git", "status", "--porcelain", "--untracked-files=no", "--", ".", *excluded],
                               cwd=root, capture_output=True, text=True, check=True).stdout.strip()
    except (OSError, subprocess.CalledProcessError):
        return "an unknown revision"
    return f"revision {head}" + (" with local changes" if dirty else "")


def main(argv=None):
    parser = argparse.ArgumentParser(
        prog="python3 -m mobius_vane.crossings",
        description="Write the note of the corner crossings from the logs of their signoff sim runs.")
    parser.add_argument("logs", nargs="+",
                        help="log of one run: '$ ' and its command, its console output, 'exit status N'")
    parser.add_argument("--output", required=True, help="note to write")
    arguments = parser.parse_args(argv)

    root = Path.cwd()
    try:
        runs = []
        corner_table = {}
        for name in arguments.logs:
            path = Path(name)
            if not path.is_file():
                raise NoteError(f"{path} is missing")
            try:
                run = read_log(path.read_text(errors="replace"))
            except NoteError as error:
                raise NoteError(f"{path}: {error}") from None
            corners = read_corners(root / run.config, root)
            missing = [corner for corner in run.corners if corner not in corners]
            if missing:
                raise NoteError(f"{run.config} has no corner {', '.join(missing)}")
            corner_table.update({corner: corners[corner] for corner in run.corners})
            runs.append(run)
        note, failed_runs, failed_figures = write_note(runs, corner_table, revision(root))
    except (NoteError, tomllib.TOMLDecodeError, KeyError, ValueError) as error:
        print(f"crossings: {error}", file=sys.stderr)
        return 2

    Path(arguments.output).write_text(note)
    print(f"crossings: {failed_runs} failed runs and {failed_figures} missing or unreadable figures, "
          f"written to {arguments.output}")
    return 1 if failed_runs or failed_figures else 0


if __name__ == "__main__":
    sys.exit(main())
