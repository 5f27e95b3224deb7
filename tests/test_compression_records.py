import pytest

from mobius_vane.compression_records import main, write_records
from mobius_vane.crossings import read_log

SIGNOFF = '''
[[corner]]
name = "tt"
process = "tt"
vdd = 1.2
temp = 27

[[corner]]
name = "ff"
process = "ff"
vdd = 1.32
temp = 85
res = "bcs"
cap = "bcs"
hbt = "bcs"
'''

RECORDS = 'include = ["signoff.toml"]\n'
SWEEP_COMMAND = ("$ signoff sim records.toml compression_sweep --corner tt --samples 0 "
                 "--at sweep_state={states} -j 8 --out build/sweep")
SUMMARY = "Not a sign-off. Schematic of sg13g2_buf_1, pi180, pi90; runs in build/sweep/spec"


def p1db(state):
    return 12.0 - 0.1 * state


def sweep_log(states=range(32), worst=None, replace=None):
    """Log of a clean sweep; worst moves the lowest P1dB to that state."""
    lines = [SWEEP_COMMAND.format(states=",".join(str(state) for state in states)),
             "revision 1234abc", "started 2026-12-20T21:00:00Z"]
    for state in states:
        value = 3.5 if state == worst else p1db(state)
        lines.append(f"compression_sweep tt sweep_state={state}.0: search_state={state}, "
                     f"combined_swing={0.6 + 0.004 * state:.4f}, largest_swing={0.5 + 0.004 * state:.4f}, "
                     f"ac_gain_db={-15 - 0.05 * state:.3f}, "
                     f"compression_state={state}, small_signal_gain_db={-15 - 0.05 * state:.3f}, "
                     f"input_p1db_dbm={value:.3f}")
    lines += [SUMMARY, "finished 2026-12-20T22:00:00Z", "exit status 0"]
    text = "\n".join(lines) + "\n"
    for old, new in (replace or {}).items():
        assert old in text
        text = text.replace(old, new)
    return text


FF_LOG = """$ signoff sim records.toml compression --corner ff --samples 0 -j 1 --out build/ff
revision 1234abc
started 2026-12-20T21:00:00Z
compression ff: search_state=24, combined_swing=0.7, largest_swing=0.61, ac_gain_db=-16.5, compression_state=24, small_signal_gain_db=-16.51, input_p1db_dbm=9.75
row input_compression, met on the schematic: 9.75 dBm (at least 5) at ff; 1 value
Not a sign-off. Schematic of sg13g2_buf_1, pi180, pi90; runs in build/ff/spec
finished 2026-12-20T21:15:00Z
exit status 0
"""


@pytest.fixture
def project(tmp_path, monkeypatch):
    monkeypatch.chdir(tmp_path)
    (tmp_path / "signoff.toml").write_text(SIGNOFF)
    (tmp_path / "records.toml").write_text(RECORDS)
    (tmp_path / "sweep.log").write_text(sweep_log())
    (tmp_path / "ff.log").write_text(FF_LOG)
    return tmp_path


def records(project):
    return write_records(project / "sweep.log", project / "ff.log", project)


# CLEAN RECORDS

def test_clean_records_list_every_state_and_the_worst(project):
    text, failed = records(project)

    assert failed == 0
    assert "| 0 | 00000 | 12.00 | -15.00 | 0.6000 | 0.500 |" in text
    assert "| 31 | 11111 | 8.90 | -16.55 | 0.7240 | 0.624 |" in text
    assert "The worst state of all 32 states is 31 (11111) at 8.90 dBm, which meets the stretch row" in text
    assert "the search would sweep 31 (11111), which has the largest combined off swing and lies 0.00 dB" in text
    assert "search holds" in text
    assert "| **failed** |" not in text
    assert "    row input_compression, met on the schematic: 9.75 dBm (at least 5) at ff; 1 value\n" in text
    assert "| input P1dB (dBm) | 9.75 |" in text
    assert "| state picked by the search | 24 |" in text
    assert "1.32 V and 85 C with bcs passives" in text


@pytest.mark.parametrize("worst", [0, 17, 31])
def test_worst_state_is_found_wherever_it_lies(project, worst):
    (project / "sweep.log").write_text(sweep_log(worst=worst))
    text, failed = records(project)

    assert failed == (0 if worst == 31 else 1)
    assert f"is {worst} ({worst:05b}) at 3.50 dBm, which misses the stretch row" in text


def test_command_line_writes_the_document(project):
    assert main(["--sweep", "sweep.log", "--ff", "ff.log", "--output", "records.md"]) == 0
    assert (project / "records.md").read_text().startswith("# Compression records")


# FAILURES

def test_failed_run_is_listed_with_its_reason(project):
    log = sweep_log(replace={
        "compression_sweep tt sweep_state=5.0: search_state=5, combined_swing=0.6200, largest_swing=0.5200, "
        "ac_gain_db=-15.250, "
        "compression_state=5, small_signal_gain_db=-15.250, input_p1db_dbm=11.500":
        "compression_sweep tt sweep_state=5.0: timed out after 45 minutes"})
    (project / "sweep.log").write_text(log)
    text, failed = records(project)

    assert failed == 1
    assert "| 5 | 00101 | **failed** | | | |" in text
    assert "- 5 (00101): timed out after 45 minutes" in text
    assert "the worst of the sweep is not known" in text
    assert "The worst state" not in text


def test_missing_figure_fails(project):
    (project / "sweep.log").write_text(sweep_log(replace={", input_p1db_dbm=10.800": ""}))
    text, failed = records(project)

    assert failed == 1
    assert "- 12 (01100): input_p1db_dbm was not printed" in text


@pytest.mark.parametrize("garbled", ["10.8.0", "nan", "inf", "none"])
def test_garbled_figure_fails(project, garbled):
    (project / "sweep.log").write_text(sweep_log(replace={"input_p1db_dbm=10.800": f"input_p1db_dbm={garbled}"}))
    text, failed = records(project)

    assert failed == 1
    assert f"- 12 (01100): input_p1db_dbm reads '{garbled}'" in text


def test_state_without_a_result_fails(project):
    log = "\n".join(line for line in sweep_log().splitlines() if "sweep_state=7.0:" not in line)
    (project / "sweep.log").write_text(log + "\n")
    text, failed = records(project)

    assert failed == 1
    assert "- 7 (00111): no result in the run's output" in text


def test_state_that_was_not_forced_fails(project):
    (project / "sweep.log").write_text(sweep_log(replace={"sweep_state=9.0: search_state=9,":
                                                          "sweep_state=9.0: search_state=24,"}))
    text, failed = records(project)

    assert failed == 1
    assert "- 9 (01001): the run swept state 24 instead" in text


def test_sweep_of_the_ranked_states_lists_only_those(project):
    (project / "sweep.log").write_text(sweep_log(states=[31, 24, 3]))
    text, failed = records(project)

    assert failed == 0
    assert "This sweep covers 3 of the 32 states." in text
    assert "| 24 | 11000 | 9.60 |" in text
    assert "| 0 | 00000 |" not in text
    assert "The worst state of this sweep is 31 (11111)" in text


def test_search_off_by_more_than_its_tolerance_fails(project):
    (project / "sweep.log").write_text(sweep_log(replace={"combined_swing=0.6640": "combined_swing=0.9000"}))
    text, failed = records(project)

    assert failed == 1
    assert "the search would sweep 16 (10000), which has the largest combined off swing and lies 1.50 dB" in text
    assert "search fails against its tolerance of 0.1 dB" in text


def test_search_within_its_tolerance_holds(project):
    log = sweep_log(replace={"combined_swing=0.7200": "combined_swing=0.9000",
                             "input_p1db_dbm=9.000": "input_p1db_dbm=8.950"})
    (project / "sweep.log").write_text(log)
    text, failed = records(project)

    assert failed == 0
    assert "the search would sweep 30 (11110), which has the largest combined off swing and lies 0.05 dB" in text


def test_unfinished_sweep_fails(project):
    (project / "sweep.log").write_text(sweep_log(replace={"exit status 0\n": ""}))
    text, failed = records(project)

    assert failed == 1
    assert "has no exit status" in text


def test_nonzero_exit_status_fails(project):
    (project / "ff.log").write_text(FF_LOG.replace("exit status 0", "exit status 1"))
    text, failed = records(project)

    assert failed == 1
    assert "signoff exited with status 1, which counts as a failure." in text


def test_failed_ff_run_fails(project):
    (project / "ff.log").write_text(FF_LOG.replace(
        "compression ff: search_state=24, combined_swing=0.7, largest_swing=0.61, ac_gain_db=-16.5, compression_state=24, "
        "small_signal_gain_db=-16.51, input_p1db_dbm=9.75",
        "compression ff: compression_report: no 1 dB point up to 14.00 dBm"))
    text, failed = records(project)

    assert failed == 1
    assert "| input P1dB (dBm) | **failed** |" in text
    assert "- compression_report: no 1 dB point up to 14.00 dBm" in text


@pytest.mark.parametrize("log", ["missing", "empty", "no command", "wrong bench"])
def test_unusable_log_fails_and_the_document_is_still_written(project, log):
    path = project / "ff.log"
    if log == "missing":
        path.unlink()
    elif log == "empty":
        path.write_text("")
    elif log == "no command":
        path.write_text(FF_LOG.split("\n", 1)[1])
    else:
        path.write_text(FF_LOG.replace("records.toml compression --corner", "records.toml chain --corner"))

    assert main(["--sweep", "sweep.log", "--ff", "ff.log", "--output", "records.md"]) == 1
    text = (project / "records.md").read_text()
    assert "It counts 1 failure." in text
    assert "| 31 | 11111 | 8.90 |" in text


def test_state_reported_twice_is_refused(project):
    log = sweep_log() + "compression_sweep tt sweep_state=4.0: search_state=4, input_p1db_dbm=1\n"
    (project / "sweep.log").write_text(log)
    text, failed = records(project)

    assert failed == 1
    assert "cannot be used" in text


def test_at_values_are_read_from_the_command():
    run = read_log(sweep_log(states=[0, 5]))

    assert run.sweep == {"sweep_state": ["0", "5"]}
    assert run.corners == ["tt"]
    assert run.status == 0
