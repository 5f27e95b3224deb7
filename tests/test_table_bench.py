from pathlib import Path

import pytest

from mobius_vane import table_bench
from mobius_vane.table_bench import RunError, read_count, total_failures

ROOT = Path(__file__).resolve().parents[1]


def console(*lines):
    return "\n".join(lines) + "\n"


PASSING = console("gain_table_tb: 417 passed, 0 failed", "rtl/gain_table_tb.sv:189: $finish called at 28470000 (1ps)")
FAILING = console("FAILED: in reset: state 00101 gives unknown or floating lines 0000000000000x1111 (61000)",
                  "FAILED: after reset: state 00101 gives lines 0000000000000x1111, expected 000000000000001111 (k = 36)",
                  "gain_table_reset_tb: 250 passed, 6 failed",
                  "FATAL: rtl/gain_table_reset_tb.sv:122: gain_table_reset_tb: FAILED")


# COUNTS

def test_known_counts():
    assert read_count("gain_table_tb", PASSING, 0) == (417, 0)
    assert read_count("gain_table_reset_tb", FAILING, 1) == (250, 6)


def test_failures_add_over_runs():
    assert total_failures([(417, 0), (410, 7), (256, 0), (250, 6)]) == 13
    assert total_failures([(250, 6), (410, 7)]) == 13
    assert total_failures([(417, 0), (256, 0)]) == 0


@pytest.mark.parametrize("status", [0, 1])
def test_run_without_count(status):
    output = console("FATAL: rtl/gain_table_tb.sv:141: gain_table_tb: rtl/gain_table_reset.mem has no word 3")
    with pytest.raises(RunError, match="no count"):
        read_count("gain_table_tb", output, status)


def test_count_of_another_testbench_is_not_taken():
    with pytest.raises(RunError, match="no count"):
        read_count("gain_table_reset_tb", PASSING, 0)


@pytest.mark.parametrize("line", ["gain_table_tb: 41x passed, 0 failed", "gain_table_tb: 417 passed",
                                  "gain_table_tb: 417 passed, -1 failed", "gain_table_tb: 417 passed, 0 failed, 2 more"])
def test_garbled_count(line):
    with pytest.raises(RunError, match="cannot be read"):
        read_count("gain_table_tb", console(line), 0)


def test_two_counts():
    with pytest.raises(RunError, match="2 counts"):
        read_count("gain_table_tb", PASSING + PASSING, 0)


def test_nothing_counted():
    with pytest.raises(RunError, match="no check"):
        read_count("gain_table_tb", console("gain_table_tb: 0 passed, 0 failed"), 1)


@pytest.mark.parametrize("testbench, output, status", [("gain_table_tb", PASSING, 1),
                                                       ("gain_table_reset_tb", FAILING, 0),
                                                       ("gain_table_tb", PASSING, 2),
                                                       ("gain_table_reset_tb", FAILING, -11)])
def test_status_that_disagrees_with_count(testbench, output, status):
    with pytest.raises(RunError, match=f"status {status}"):
        read_count(testbench, output, status)


# WHOLE BENCH
# Synthesis and the simulator are replaced by canned console output, so that
# main() is judged on what it makes of the runs.

@pytest.fixture
def canned(tmp_path, monkeypatch):
    monkeypatch.chdir(ROOT)
    outputs = {}

    def synthesise(folder, contents):
        return folder / f"{contents}_gl.v"

    def run_testbench(folder, testbench, level, contents, netlist):
        return outputs.get((testbench, level, contents), (console(f"{testbench}: 100 passed, 0 failed"), 0))

    monkeypatch.setattr(table_bench, "synthesise", synthesise)
    monkeypatch.setattr(table_bench, "run_testbench", run_testbench)
    return tmp_path, outputs


def run_main(argv, capsys):
    code = table_bench.main(argv)
    output = capsys.readouterr()
    return code, output.out, output.err


def test_failures_are_counted_not_a_crash(canned, capsys):
    folder, outputs = canned
    outputs["gain_table_reset_tb", "gate", "reset"] = (FAILING, 1)
    outputs["gain_table_tb", "rtl", "distinct"] = (console("gain_table_tb: 95 passed, 5 failed"), 1)
    code, out, err = run_main(["--out", str(folder)], capsys)
    assert code == 0, err
    assert "failures = 11" in out.splitlines()
    assert "gain_table_reset_tb gate reset: 250 passed, 6 failed" in out


def test_strict_fails_on_a_failed_check(canned, capsys):
    folder, outputs = canned
    outputs["gain_table_tb", "gate", "distinct"] = (console("gain_table_tb: 416 passed, 1 failed"), 1)
    code, out, err = run_main(["--out", str(folder), "--strict"], capsys)
    assert code == 1
    assert "failures = 1" in out.splitlines()
    assert "1 of the checks failed" in err


def test_every_run_is_made(canned, capsys):
    folder, _ = canned
    code, out, err = run_main(["--out", str(folder)], capsys)
    assert code == 0, err
    assert "failures = 0" in out.splitlines()
    assert len([line for line in out.splitlines() if line.endswith("100 passed, 0 failed")]) == 8
    for testbench in table_bench.TESTBENCHES:
        for level in table_bench.LEVELS:
            for contents in table_bench.CONTENTS:
                assert f"{testbench} {level} {contents}: 100 passed, 0 failed" in out


@pytest.mark.parametrize("output, status", [(console("segmentation fault"), -11),
                                            (console("gain_table_tb: 4l7 passed, 0 failed"), 0),
                                            (PASSING, 1)])
def test_run_that_cannot_be_counted_stops_the_bench(canned, capsys, output, status):
    folder, outputs = canned
    outputs["gain_table_tb", "gate", "reset"] = (output, status)
    code, out, err = run_main(["--out", str(folder)], capsys)
    assert code == 1
    assert "failures" not in out
    assert len(err.strip().splitlines()) == 1
    assert "gate level with the reset contents" in err


def test_testbench_that_cannot_be_compiled(tmp_path, monkeypatch):
    monkeypatch.chdir(tmp_path)
    with pytest.raises(RunError, match="iverilog exited|cannot start iverilog"):
        table_bench.run_testbench(tmp_path, "gain_table_tb", "rtl", "reset", tmp_path / "gain_table_gl.v")


def test_no_run_folder(monkeypatch, capsys):
    monkeypatch.delenv("SIGNOFF_DIR", raising=False)
    code, out, err = run_main([], capsys)
    assert code == 2
    assert "SIGNOFF_DIR" in err
