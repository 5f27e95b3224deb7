import os
import shutil
import subprocess
import sys
from pathlib import Path

import pytest

from mobius_vane.compression_ranking import (RankingError, check_pick, ranked, read_ranking,
                                             sweep_states)

ROOT = Path(__file__).resolve().parents[1]
CASES = ROOT / "tests" / "cases"


def combined(*swings):
    return sum(swing ** 4 for swing in swings) ** 0.25


def entry_line(state, swings, gain=-18.0):
    return f"state {state} {combined(*swings):.6g} {max(swings):.6g} {gain:.6g}"


def swings_of(state):
    """Input and output off switch swings; 31 and 30 top 16, whose largest swing is the largest."""
    special = {31: (0.678, 0.549), 30: (0.673, 0.549), 16: (0.692, 0.480), 0: (0.653, 0.416)}
    return special.get(state, (0.60 + 0.001 * state, 0.40))


def ranking_text(states=range(32), header="combined_swing_power 4"):
    return "\n".join([header] + [entry_line(state, swings_of(state)) for state in states]) + "\n"


@pytest.fixture
def folder(tmp_path):
    (tmp_path / "ranking.txt").write_text(ranking_text())
    return tmp_path


def run_ranking(folder, *arguments):
    return subprocess.run([sys.executable, "-m", "mobius_vane.compression_ranking", str(folder), *arguments],
                          cwd=ROOT, capture_output=True, text=True)


# KNOWN ANSWERS

def test_combined_swing_puts_two_swinging_switches_first(folder):
    order = [entry[0] for entry in ranked(read_ranking(folder / "ranking.txt"))]

    assert order[:4] == [31, 30, 16, 0]
    assert ranked(read_ranking(folder / "ranking.txt"))[0][1] == pytest.approx(0.7414, abs=2e-4)


def test_file_order_does_not_matter(folder):
    forward = sweep_states(read_ranking(folder / "ranking.txt"), 8)
    (folder / "ranking.txt").write_text(ranking_text(states=range(31, -1, -1)))

    assert sweep_states(read_ranking(folder / "ranking.txt"), 8) == forward
    assert forward == "31,30,16,0,29,28,27,26"


def test_tie_goes_to_the_lower_state(tmp_path):
    lines = ["combined_swing_power 4"] + [entry_line(state, (0.5,)) for state in range(31, -1, -1)]
    (tmp_path / "ranking.txt").write_text("\n".join(lines) + "\n")

    assert sweep_states(read_ranking(tmp_path / "ranking.txt"), 3) == "0,1,2"


def test_command_prints_the_sweep_list(folder):
    result = run_ranking(folder, "--count", "4")

    assert result.returncode == 0, result.stderr
    lines = result.stdout.splitlines()
    assert lines[-1] == "SWEEP_STATES=31,30,16,0"
    assert lines[1].split()[:3] == ["1", "31", "11111"]
    assert len(lines) == 6


def test_forced_state_is_one_line(tmp_path):
    (tmp_path / "ranking.txt").write_text(ranking_text(states=[20]))
    entries = read_ranking(tmp_path / "ranking.txt")

    check_pick(entries, 20)
    assert run_ranking(tmp_path).returncode != 0


# PICK AGAINST RANKING

def test_pick_below_the_top_fails(folder):
    with pytest.raises(RankingError, match="state 31 has"):
        check_pick(read_ranking(folder / "ranking.txt"), 16)


def test_pick_that_is_not_listed_fails(tmp_path):
    (tmp_path / "ranking.txt").write_text(ranking_text(states=[20]))

    with pytest.raises(RankingError, match="does not list"):
        check_pick(read_ranking(tmp_path / "ranking.txt"), 16)


# BROKEN RANKINGS

def test_missing_file_fails(tmp_path):
    with pytest.raises(RankingError, match="missing"):
        read_ranking(tmp_path / "ranking.txt")
    assert run_ranking(tmp_path).returncode != 0


@pytest.mark.parametrize("header", ["", "combined_swing_power 2", "state 0 0.5 0.5 -18"])
def test_wrong_header_fails(tmp_path, header):
    (tmp_path / "ranking.txt").write_text(ranking_text(header=header) if header else ranking_text()[23:])

    with pytest.raises(RankingError, match="does not start"):
        read_ranking(tmp_path / "ranking.txt")


@pytest.mark.parametrize("old, new", [
    ("state 31 0.741", "state 31 O.741"),
    ("state 31 ", "state 31.5 "),
    ("state 31 ", "state 32 "),
    ("state 31 ", "state nan "),
    ("state 31 0.7414", "state 31 nan"),
    ("state 31 ", "stat 31 "),
    (" -18\n", "\n"),
])
def test_garbled_line_fails(folder, old, new):
    text = ranking_text()
    assert old in text
    (folder / "ranking.txt").write_text(text.replace(old, new, 1))

    with pytest.raises(RankingError, match="cannot read"):
        read_ranking(folder / "ranking.txt")


def test_combined_below_largest_fails(folder):
    text = ranking_text().replace(entry_line(31, swings_of(31)), "state 31 0.6 0.678 -18")
    (folder / "ranking.txt").write_text(text)

    with pytest.raises(RankingError, match="cannot come"):
        read_ranking(folder / "ranking.txt")


def test_repeated_state_fails(folder):
    (folder / "ranking.txt").write_text(ranking_text(states=[*range(31), 30]))

    with pytest.raises(RankingError, match="twice"):
        read_ranking(folder / "ranking.txt")


def test_short_search_fails(folder):
    (folder / "ranking.txt").write_text(ranking_text(states=range(31)))

    with pytest.raises(RankingError, match="31 states"):
        read_ranking(folder / "ranking.txt")


# THE REPORT USES THE RANKING

def report(folder):
    environment = dict(os.environ, SIGNOFF_DIR=str(folder))
    return subprocess.run([sys.executable, "-m", "mobius_vane.compression_report"],
                          cwd=ROOT, env=environment, capture_output=True, text=True)


def test_report_prints_the_top_ranks(tmp_path):
    run = tmp_path / "run"
    shutil.copytree(CASES / "compression_tanh", run)
    result = report(run)

    assert result.returncode == 0, result.stderr
    figures = dict(line.split(" = ") for line in result.stdout.splitlines())
    assert figures["rank_1_state"] == "13"
    assert "rank_8_state" in figures and "rank_9_state" not in figures


@pytest.mark.parametrize("damage", ["missing", "other_pick"])
def test_report_refuses_a_bad_ranking(tmp_path, damage):
    run = tmp_path / "run"
    shutil.copytree(CASES / "compression_tanh", run)
    if damage == "missing":
        (run / "ranking.txt").unlink()
    else:
        path = run / "sweep.txt"
        path.write_text(path.read_text().replace("state 13", "state 14"))
    result = report(run)

    assert result.returncode != 0
    assert "input_p1db_dbm" not in result.stdout
