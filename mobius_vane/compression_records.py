import argparse
import math
import sys
from pathlib import Path

from .crossings import NoteError, passives, read_corners, read_log

STATES = 32
STRETCH_P1DB_DBM = 5.0
SEARCH_TOLERANCE_DB = 0.1
SWEEP_BENCH = "compression_sweep"
CORNER_BENCH = "compression"


class RecordError(Exception):
    pass


def state_number(text):
    try:
        value = float(text)
    except ValueError:
        raise RecordError(f"sweep_state {text} is not a number") from None
    if not value.is_integer() or not 0 <= value < STATES:
        raise RecordError(f"sweep_state {text} is not a state from 0 to {STATES - 1}")
    return int(value)


def sweep_results(run):
    """Result of each forced state, keyed by state number."""
    results = {}
    for (bench, label), result in run.results.items():
        if bench != SWEEP_BENCH:
            continue
        corner, _, parameter = label.partition(" ")
        name, equals, value = parameter.partition("=")
        if corner != "tt" or name != "sweep_state" or not equals:
            raise RecordError(f"{bench} {label} is not a run of one forced state at tt")
        state = state_number(value)
        if state in results:
            raise RecordError(f"state {state} is reported twice")
        results[state] = result
    return results


def figure(result, name):
    """Number printed under name, or the reason that there is none."""
    if "failure" in result:
        return None, result["failure"]
    text = result["figures"].get(name)
    if text is None:
        return None, f"{name} was not printed"
    try:
        value = float(text)
    except ValueError:
        return None, f"{name} reads '{text}'"
    if not math.isfinite(value):
        return None, f"{name} reads '{text}'"
    return value, None


def state_result(result, state):
    """P1dB, AC gain and off swings of one forced state, or the reason of its failure."""
    if result is None:
        return {"failure": "no result in the run's output"}
    values = {}
    for name in ("search_state", "input_p1db_dbm", "ac_gain_db", "combined_swing", "largest_swing"):
        value, reason = figure(result, name)
        if reason:
            return {"failure": reason}
        values[name] = value
    if values["search_state"] != state:
        return {"failure": f"the run swept state {values['search_state']:g} instead"}
    return values


# LINES OF A RUN

def bits(state):
    return format(state, "05b")


def run_lines(run, name):
    lines = [f"    $ {run.command}", ""]
    facts = []
    if run.revision:
        facts.append(f"It ran on {run.revision}")
    if run.schematic:
        lines += ["This run forced the schematic view (`--schematic`), so its figures are not "
                  "those of the extracted T core.", ""]
    if run.started and run.finished:
        facts.append(f"from {run.started} to {run.finished}")
    elif run.started:
        facts.append(f"from {run.started}")
    lines.append(", ".join(facts) + "." if facts else "The log gives no revision or time.")
    lines.append("")
    failed = 0
    if run.status is None:
        lines += [f"The {name} did not finish, because its log has no exit status. "
                  "This counts as a failure.", ""]
        failed += 1
    elif run.status:
        lines += [f"signoff exited with status {run.status}, which counts as a failure.", ""]
        failed += 1
    else:
        lines += ["signoff exited with status 0.", ""]
    if run.summary:
        lines += ["Its summary of the views was:", ""] + [f"    {line}" for line in run.summary] + [""]
    else:
        lines += ["It printed no summary of the views, which counts as a failure.", ""]
        failed += 1
    return lines, failed


# SWEEP SECTION

def sweep_section(run):
    lines = ["## All 32 states at tt", ""]
    lines_run, failed = run_lines(run, "sweep")
    lines += lines_run

    if run.benches != [SWEEP_BENCH] or run.corners != ["tt"] or "sweep_state" not in run.sweep:
        raise RecordError(f"not a sweep of {SWEEP_BENCH} over sweep_state at tt: {run.command}")
    asked = [state_number(text) for text in run.sweep["sweep_state"]]
    if len(set(asked)) < len(asked):
        raise RecordError(f"a state is asked twice in: {run.command}")

    results = sweep_results(run)
    unasked = [state for state in results if state not in asked]
    if unasked:
        raise RecordError(f"state {unasked[0]} has a result but was not asked for")
    rows = {state: state_result(results.get(state), state) for state in sorted(asked)}
    if len(rows) < STATES:
        lines += [f"This sweep covers {len(rows)} of the {STATES} states.", ""]

    lines += ["| state | bits | input P1dB (dBm) | AC gain (dB) | combined off swing | largest off swing |",
              "|---|---|---|---|---|---|"]
    for state, row in rows.items():
        if "failure" in row:
            lines.append(f"| {state} | {bits(state)} | **failed** | | | |")
        else:
            lines.append(f"| {state} | {bits(state)} | {row['input_p1db_dbm']:.2f} | "
                         f"{row['ac_gain_db']:.2f} | {row['combined_swing']:.4f} | "
                         f"{row['largest_swing']:.3f} |")
    lines.append("")

    failures = [(state, row["failure"]) for state, row in rows.items() if "failure" in row]
    if failures:
        lines += ["These states have no figure:", ""]
        lines += [f"- {state} ({bits(state)}): {reason}" for state, reason in failures]
        lines.append("")
    failed += len(failures)

    measured = [(row["input_p1db_dbm"], state) for state, row in rows.items() if "failure" not in row]
    if not measured:
        lines += ["No state has a figure, so there is no worst state.", ""]
        return lines, failed
    p1db, worst = min(measured)
    if failures:
        lines.append(f"Of the {len(measured)} states with a figure, the worst is state {worst} "
                     f"({bits(worst)}) at {p1db:.2f} dBm. Because {len(failures)} states have "
                     f"none, the worst of the sweep is not known.")
        lines.append("")
        return lines, failed

    verdict = "meets" if p1db >= STRETCH_P1DB_DBM else "misses"
    scope = "of all 32 states" if len(rows) == STATES else "of this sweep"
    lines.append(f"The worst state {scope} is {worst} ({bits(worst)}) at {p1db:.2f} dBm, which "
                 f"{verdict} the stretch row of at least {STRETCH_P1DB_DBM:g} dBm.")

    # ties in the combined swing go to the lower state, as in the deck
    pick = min(rows, key=lambda state: (-rows[state]["combined_swing"], state))
    above = rows[pick]["input_p1db_dbm"] - p1db
    judged = "holds" if above <= SEARCH_TOLERANCE_DB else "fails"
    lines.append(f"Of these states the search would sweep {pick} ({bits(pick)}), which has the "
                 f"largest combined off swing and lies {above:.2f} dB above the worst, so the "
                 f"search {judged} against its tolerance of {SEARCH_TOLERANCE_DB:g} dB.")
    lines.append("")
    if judged == "fails":
        failed += 1
    return lines, failed


# CORNER SECTION

def corner_section(run, corner_table):
    lines = ["## CI testbench at ff", ""]
    if run.benches != [CORNER_BENCH] or run.corners != ["ff"] or run.sweep:
        raise RecordError(f"not a run of the {CORNER_BENCH} bench alone at ff: {run.command}")
    corner = corner_table.get("ff")
    if corner is None:
        raise RecordError(f"{run.config} has no corner ff")
    lines += [f"The ff corner is the {corner.get('process')} process at {corner.get('vdd')} V "
              f"and {corner.get('temp')} C with {passives(corner)} passives.", ""]
    lines_run, failed = run_lines(run, "run")
    lines += lines_run

    result = run.results.get((CORNER_BENCH, "ff"))
    lines += ["| figure | ff |", "|---|---|"]
    reasons = []
    for name, label in (("search_state", "state picked by the search"),
                        ("combined_swing", "combined off swing"),
                        ("largest_swing", "largest off swing"),
                        ("ac_gain_db", "AC gain (dB)"),
                        ("small_signal_gain_db", "gain at -10 dBm (dB)"),
                        ("input_p1db_dbm", "input P1dB (dBm)")):
        value, reason = figure(result, name) if result else (None, "no result in the run's output")
        if reason:
            lines.append(f"| {label} | **failed** |")
            if reason not in reasons:
                reasons.append(reason)
        else:
            lines.append(f"| {label} | {value:g} |")
    lines.append("")
    if reasons:
        lines += ["Figures are missing for these reasons:", ""] + [f"- {reason}" for reason in reasons] + [""]
        failed += 1

    lines += ["signoff's own row lines of the run, unchanged:", ""]
    lines += [f"    {line}" for line in run.row_lines] or ["None were printed."]
    lines.append("")
    return lines, failed


# DOCUMENT

def section(path, title, build, root):
    """Lines of one record and its count of failures; a log that cannot be used is one failure."""
    if not path.is_file():
        return [title, "", f"There is no record, because `{path}` is missing. This counts as a failure.", ""], 1
    try:
        run = read_log(path.read_text(errors="replace"))
        return build(run, root)
    except (RecordError, NoteError, KeyError) as error:
        return [title, "", f"The log `{path}` cannot be used ({error}). This counts as a failure.", ""], 1


def write_records(sweep_log, corner_log, root):
    sweep_lines, sweep_failed = section(sweep_log, "## All 32 states at tt",
                                        lambda run, _: sweep_section(run), root)
    corner_lines, corner_failed = section(
        corner_log, "## CI testbench at ff",
        lambda run, base: corner_section(run, read_corners(base / run.config, base)), root)
    failed = sweep_failed + corner_failed

    lines = [
        "# Compression records",
        "",
        "The compression testbench drives the phase shifter at 60 GHz from 50 ohm and",
        "steps the input power from -10 to 14 dBm in 4 dB steps, then in 1 dB steps",
        "where the gain first falls 1 dB. In CI it sweeps only the state with the",
        "largest combined off-switch swing, found by a small-signal search. We keep",
        "the runs that are too long for CI here, failures included:",
        "",
        "- states at tt, each forced through `sweep_state` on a copy of the",
        "  compression deck without its default line (all 32, or the list that",
        "  `make compression-rank` prints),",
        "- the CI testbench with its own state search at ff.",
        "",
        "The stretch row names the schematic at typical, and the sign-off judges it in",
        "`signoff/mobius_vane_schematic.toml`, where every leaf is its schematic. The",
        "records run on the drawn cells, extracted with every RF switch on the kit's RF",
        "card, unless a run below says that it forced the schematic view",
        "(`VIEW=schematic`) or its summary line names the leaves as schematic.",
        "",
        "The swing of an off switch is its larger gate-to-source or gate-to-drain",
        "swing per volt of incident wave, from the AC pass. The combined off swing is",
        "the fourth root of the sum of the fourth powers of these swings over the off",
        "switches of the state, and the largest off swing is the largest of them. The",
        "AC gain is S21 of the state at 60 GHz. A state or run without a readable",
        "figure is marked **failed** with its reason and counted, and so is a sweep",
        "in which the state with the largest combined swing lies more than",
        f"{SEARCH_TOLERANCE_DB:g} dB above the worst state.",
        "",
        f"This file is generated by `python3 -m mobius_vane.compression_records` from the",
        f"logs `{sweep_log}` (`make compression-sweep`) and `{corner_log}`",
        f"(`make compression-ff`). It counts {failed} failure{'' if failed == 1 else 's'}.",
        "",
    ]
    return "\n".join(lines + sweep_lines + corner_lines).rstrip("\n") + "\n", failed


def main(argv=None):
    parser = argparse.ArgumentParser(
        prog="python3 -m mobius_vane.compression_records",
        description="Write the compression records from the logs of their signoff sim runs.")
    parser.add_argument("--sweep", required=True, help="log of the 32-state sweep at tt")
    parser.add_argument("--ff", required=True, help="log of the compression bench at ff")
    parser.add_argument("--output", required=True, help="record document to write")
    arguments = parser.parse_args(argv)

    text, failed = write_records(Path(arguments.sweep), Path(arguments.ff), Path.cwd())
    Path(arguments.output).write_text(text)
    print(f"compression_records: {failed} failures, written to {arguments.output}")
    return 1 if failed else 0


if __name__ == "__main__":
    sys.exit(main())
