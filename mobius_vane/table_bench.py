import argparse
import os
import re
import subprocess
import sys
from pathlib import Path

from .gain_table import TableError, read_contents

RTL = "rtl/gain_table.sv"
SYNTH = "rtl/gain_table_synth.sh"
TESTBENCHES = ("gain_table_tb", "gain_table_reset_tb")
LEVELS = ("rtl", "gate")
CELL_MODELS = ("sg13g2_stdcell.v", "sg13g2_udp.v")
CELL_FOLDER = Path("ihp-sg13g2/libs.ref/sg13g2_stdcell/verilog")
SHOWN_FAILURES = 5    # FAILED lines echoed for each run, the rest stay in its log

# contents name: (file, netlist in the run folder)
CONTENTS = {
    "reset": ("rtl/gain_table_reset.mem", "gain_table_gl.v"),
    "distinct": ("tests/cases/table/distinct.mem", "distinct_gl.v"),
}

COUNT = re.compile(r"^(?P<name>\w+): (?P<passed>\d+) passed, (?P<failed>\d+) failed$")


class RunError(Exception):
    """A testbench that could not be built or run, or whose output does not count its checks."""


# COUNTS
# A testbench prints one line "NAME: N passed, N failed" and ends with
# $fatal, status 1, when a check failed or none passed. Any other status, or
# a status that does not go with the count, is a crash.

def read_count(testbench, output, status):
    """(passed, failed) of one run, from its console output and exit status."""
    lines = [line.strip() for line in output.splitlines() if line.startswith(f"{testbench}:")]
    counts = [COUNT.match(line) for line in lines]
    garbled = [line for line, count in zip(lines, counts) if not count]
    if garbled:
        raise RunError(f"{testbench} printed a count that cannot be read: '{garbled[0]}'")
    if not counts:
        raise RunError(f"{testbench} printed no count (exit status {status})")
    if len(counts) > 1:
        raise RunError(f"{testbench} printed {len(counts)} counts")
    passed, failed = int(counts[0]["passed"]), int(counts[0]["failed"])
    if passed == 0 and failed == 0:
        raise RunError(f"{testbench} counted no check")
    if status not in (0, 1) or (status == 1) != (failed > 0):
        raise RunError(f"{testbench} exited with status {status} after {passed} passed, {failed} failed")
    return passed, failed


def total_failures(counts):
    return sum(failed for _, failed in counts)


# BUILD

def start(command, **options):
    try:
        return subprocess.run(command, **options)
    except OSError as error:
        raise RunError(f"cannot start {command[0]}: {error.strerror}") from None


def cell_models():
    folder = Path(os.environ.get("PDK_ROOT", "/opt/pdk")) / CELL_FOLDER
    models = [folder / name for name in CELL_MODELS]
    missing = [str(model) for model in models if not model.is_file()]
    if missing:
        raise RunError(f"cell model {missing[0]} not found")
    return [str(model) for model in models]


def synthesise(folder, contents):
    file, netlist_name = CONTENTS[contents]
    netlist = folder / netlist_name
    log = folder / f"{netlist.stem}_synth.log"
    with log.open("w") as stream:
        result = start(["bash", SYNTH, file, str(netlist)], stdout=stream, stderr=subprocess.STDOUT)
    if result.returncode != 0 or not netlist.is_file():
        message = log.read_text(errors="replace").strip().splitlines() or ["no output"]
        raise RunError(f"synthesis with {file} failed: {message[-1]}")
    return netlist


def compile_command(testbench, level, contents, netlist, compiled):
    file = CONTENTS[contents][0]
    source = f"rtl/{testbench}.sv"
    if level == "rtl":
        return ["iverilog", "-g2012", "-Wall", "-Irtl", f'-DCONTENTS_FILE="{file}"', "-o", str(compiled), RTL, source]
    return ["iverilog", "-g2012", "-gno-specify", "-Irtl", "-DGATE_LEVEL", f'-DCONTENTS_FILE="{file}"', "-o", str(compiled),
            str(netlist), *cell_models(), source]


# RUNS
# Every testbench runs on the RTL and on the netlist, with the reset contents
# and with the distinct ones, which show that a netlist holds the contents of
# its own file. Runs start in the project's root, where the contents files are.

def run_names():
    return [(testbench, level, contents) for testbench in TESTBENCHES for contents in CONTENTS for level in LEVELS]


def run_testbench(folder, testbench, level, contents, netlist):
    """Console output and exit status of one run."""
    name = f"{testbench}_{level}_{contents}"
    compiled = folder / f"{name}.vvp"
    compile_log = folder / f"{name}_compile.log"
    with compile_log.open("w") as stream:
        build = start(compile_command(testbench, level, contents, netlist, compiled),
                      stdout=stream, stderr=subprocess.STDOUT)
    if build.returncode != 0:
        raise RunError(f"{name}: iverilog exited with status {build.returncode}, see {compile_log}")

    run = start(["vvp", "-n", str(compiled)], stdout=subprocess.PIPE, stderr=subprocess.STDOUT,
                text=True, errors="replace")
    (folder / f"{name}.log").write_text(run.stdout)
    return run.stdout, run.returncode


def run_all(folder):
    """(name, passed, failed, failure lines) of every run."""
    folder.mkdir(parents=True, exist_ok=True)
    for contents, (file, _) in CONTENTS.items():
        read_contents(file)
    netlists = {contents: synthesise(folder, contents) for contents in CONTENTS}

    results = []
    for testbench, level, contents in run_names():
        output, status = run_testbench(folder, testbench, level, contents, netlists[contents])
        try:
            passed, failed = read_count(testbench, output, status)
        except RunError as error:
            log = folder / f"{testbench}_{level}_{contents}.log"
            raise RunError(f"{error} at {level} level with the {contents} contents, see {log}") from None
        failed_lines = [line for line in output.splitlines() if line.startswith("FAILED")]
        results.append((f"{testbench} {level} {contents}", passed, failed, failed_lines))
    return results


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python3 -m mobius_vane.table_bench",
                                     description="Gain table testbench and reset test, RTL and gate level.")
    parser.add_argument("--out", type=Path, help="run folder (default: $SIGNOFF_DIR)")
    parser.add_argument("--strict", action="store_true", help="exit 1 when any check failed, for make table-check")
    arguments = parser.parse_args(argv)
    folder = arguments.out or os.environ.get("SIGNOFF_DIR")
    if not folder:
        print("table_bench: no --out given and SIGNOFF_DIR is not set", file=sys.stderr)
        return 2

    try:
        results = run_all(Path(folder))
    except (RunError, TableError) as error:
        print(f"table_bench: {error}", file=sys.stderr)
        return 1

    for name, passed, failed, failed_lines in results:
        print(f"{name}: {passed} passed, {failed} failed")
        for line in failed_lines[:SHOWN_FAILURES]:
            print(f"  {line}")
    failures = total_failures((passed, failed) for _, passed, failed, _ in results)
    print(f"failures = {failures}")
    if arguments.strict and failures:
        print(f"table_bench: {failures} of the checks failed", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
