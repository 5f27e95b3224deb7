import argparse
import math
import re
import sys
from pathlib import Path

FIGURE = "rms_phase_error_deg"
LIMIT_DEG = 8.0
SAMPLE_FOLDER = re.compile(r"^(?P<where>.+)_sample_(?P<number>\d+)$")
FAILURE_MENTION = re.compile(r"_sample_(?P<number>\d+)/")


class CountError(Exception):
    pass


# ONE SAMPLE

def read_figure(post_log, name=FIGURE):
    """The one finite value printed as 'name = number' in a report or log."""
    if not post_log.is_file():
        raise CountError(f"{post_log} is missing")
    values = []
    for line in post_log.read_text(errors="replace").splitlines():
        key, separator, value = line.partition("=")
        if separator and key.strip() == name:
            values.append(value.strip())
    if len(values) != 1:
        raise CountError(f"{post_log} prints {name} {len(values)} times")
    try:
        number = float(values[0])
    except ValueError:
        raise CountError(f"{post_log}: cannot read {name} = {values[0]}") from None
    if not math.isfinite(number):
        raise CountError(f"{post_log}: {name} is {values[0]}")
    return number


def failed_in_log(log_path):
    """Sample numbers that the simulator's console output names in a failure."""
    if not log_path.is_file():
        raise CountError(f"{log_path} is missing")
    failed = set()
    for line in log_path.read_text(errors="replace").splitlines():
        if "failed" in line or "no value" in line:
            failed.update(int(match["number"]) for match in FAILURE_MENTION.finditer(line))
    return failed


# ALL SAMPLES

def sample_folders(bench_folder):
    folders = {}
    places = set()
    for path in sorted(bench_folder.iterdir()) if bench_folder.is_dir() else []:
        match = SAMPLE_FOLDER.match(path.name)
        if path.is_dir() and match:
            folders[int(match["number"])] = path
            places.add(match["where"])
    if len(places) > 1:
        raise CountError(f"{bench_folder} holds samples of {len(places)} conditions: "
                         f"{', '.join(sorted(places))}")
    return folders, (places.pop() if places else None)


def count(bench_folder, samples, log_path=None, limit=LIMIT_DEG):
    if samples < 1:
        raise CountError("at least one sample is needed")
    folders, where = sample_folders(bench_folder)
    flagged = failed_in_log(log_path) if log_path else set()

    results = {}
    failures = {}
    for number in range(1, samples + 1):
        if number not in folders:
            failures[number] = "no run folder"
            continue
        if number in flagged:
            failures[number] = "the simulator reported its run as failed"
            continue
        try:
            results[number] = read_figure(folders[number] / "post.log")
        except CountError as error:
            failures[number] = str(error)

    extra = sorted(set(folders) - set(range(1, samples + 1)))
    if extra:
        raise CountError(f"{bench_folder} holds samples beyond {samples}: {extra}")
    within = sorted(number for number, value in results.items() if value <= limit)
    return {"where": where, "samples": samples, "limit": limit, "results": results,
            "failures": failures, "within": within}


def summary(counted):
    lines = [f"condition: {counted['where'] or 'unknown'}",
             f"within {counted['limit']:g} deg RMS phase error: "
             f"{len(counted['within'])} of {counted['samples']} samples"]
    results = counted["results"]
    if results:
        worst = max(sorted(results), key=lambda number: results[number])
        lines.append(f"worst sample: {worst}, {results[worst]:.3f} deg RMS phase error")
    else:
        lines.append("worst sample: none, no sample gave a figure")
    for number, reason in sorted(counted["failures"].items()):
        lines.append(f"failed sample {number}: {reason}")
    return lines


def main(argv=None):
    parser = argparse.ArgumentParser(
        prog="python3 -m mobius_vane.mismatch",
        description="Count the mismatch samples of the chain bench within the RMS phase error limit.")
    parser.add_argument("folder", help="bench folder of the run, holding one folder per sample")
    parser.add_argument("--samples", type=int, required=True, help="number of samples that were asked for")
    parser.add_argument("--log", help="console output of the run, whose failures count against their samples")
    parser.add_argument("--limit", type=float, default=LIMIT_DEG, help="RMS phase error limit in degrees")
    arguments = parser.parse_args(argv)

    try:
        counted = count(Path(arguments.folder), arguments.samples,
                        Path(arguments.log) if arguments.log else None, arguments.limit)
    except CountError as error:
        print(f"mismatch: {error}", file=sys.stderr)
        return 2

    print("\n".join(summary(counted)))
    return 1 if counted["failures"] else 0


if __name__ == "__main__":
    sys.exit(main())
