import pytest

from mobius_vane.crossings import NoteError, limits_by_figure, main, parse_log, read_configuration, write_note

BENCHES = ["chain", "idle"]
CORNERS = ["hot", "cold"]

LIMITS = '''
kind = "models"

[[corner]]
name = "tt"
process = "tt"
vdd = 1.2
temp = 27

[[spec]]
name = "rms_phase_error"
figure = "chain.rms_phase_error_deg"
max = 8

[[spec]]
name = "input_return_loss"
figure = "chain.input_return_loss_db"
min = 8

[[spec]]
name = "input_return_loss_stretch"
figure = "chain.input_return_loss_db"
min = 10
stretch = true

[[spec]]
name = "mismatch_yield"
figure = "chain.rms_phase_within_8deg"
min = 0.9
samples = 40
corners = ["tt"]

[[spec]]
name = "supply_current"
figure = "idle.supply_current_na"
max = 50
corners = ["tt"]
'''

CROSSINGS = '''
include = "limits.toml"

[[corner]]
name = "hot"
process = "ff"
vdd = 1.08
temp = 85
res = "bcs"
cap = "bcs"
hbt = "bcs"

[[corner]]
name = "cold"
process = "ss"
vdd = 1.08
temp = -20
res = "bcs"
cap = "bcs"
hbt = "bcs"
'''

GOOD_LOG = """chain hot: rms_phase_error_deg=3.5, input_return_loss_db=12.1
chain cold: rms_phase_error_deg=4.25, input_return_loss_db=9.0
idle hot: supply_current_na=80.5
idle cold: supply_current_na=2.1
Not a sign-off. Schematic of pi180; runs in build/crossings/spec
"""


@pytest.fixture
def configuration(tmp_path):
    (tmp_path / "limits.toml").write_text(LIMITS)
    (tmp_path / "crossings.toml").write_text(CROSSINGS)
    return read_configuration(tmp_path / "crossings.toml", tmp_path)


def note(configuration, log, status=0):
    corners, rows = configuration
    return write_note("signoff sim x", status, log, BENCHES, CORNERS, corners, limits_by_figure(rows), "revision test")


# PARSING

def test_figures_and_failures_are_parsed():
    log = GOOD_LOG.replace("idle cold: supply_current_na=2.1",
                           "idle cold: the post of bench idle exited with 1: x=1, y; see run.log")
    results = parse_log(log, BENCHES, CORNERS)

    assert results[("chain", "cold")] == {"figures": {"rms_phase_error_deg": "4.25", "input_return_loss_db": "9.0"}}
    assert results[("idle", "cold")]["failure"].startswith("the post of bench idle exited with 1")


def test_missing_result_is_a_failure():
    log = GOOD_LOG.replace("chain cold: rms_phase_error_deg=4.25, input_return_loss_db=9.0\n", "")
    results = parse_log(log, BENCHES, CORNERS)

    assert results[("chain", "cold")] == {"failure": "no result in the run's output"}


def test_result_reported_twice_is_refused():
    with pytest.raises(NoteError):
        parse_log(GOOD_LOG + "idle hot: supply_current_na=3.0\n", BENCHES, CORNERS)


def test_limits_follow_includes(configuration):
    corners, rows = configuration
    limits = limits_by_figure(rows)

    assert sorted(corners) == ["cold", "hot", "tt"]
    assert [row["name"] for row in limits[("chain", "input_return_loss_db")]["binding"]] == ["input_return_loss"]
    assert [row["name"] for row in limits[("chain", "input_return_loss_db")]["stretch"]] == ["input_return_loss_stretch"]
    assert [row["name"] for row in limits[("idle", "supply_current_na")]["only"]] == ["supply_current"]
    assert ("chain", "rms_phase_within_8deg") not in limits


# JUDGEMENT

def test_clean_run_meets_and_leaves_the_supply_current_unjudged(configuration):
    text, failures = note(configuration, GOOD_LOG)

    assert failures == 0
    assert "| rms_phase_error_deg | at most 8 | 3.5 met | 4.25 met |" in text
    assert "| input_return_loss_db | at least 8 (stretch at least 10) | 12.1 met | 9.0 met |" in text
    assert "| supply_current_na | at most 50 at tt only, not judged | 80.5 | 2.1 |" in text


@pytest.mark.parametrize("old, new, cell", [
    ("rms_phase_error_deg=4.25", "rms_phase_error_deg=8.5", "8.5 **missed**"),
    ("input_return_loss_db=9.0", "input_return_loss_db=4.5", "4.5 **missed**"),
    ("rms_phase_error_deg=4.25", "rms_phase_error_deg=none", "**failed** (none)"),
    ("rms_phase_error_deg=4.25", "rms_phase_error_deg=4.2.5", "**failed** (4.2.5)"),
    ("rms_phase_error_deg=4.25", "rms_phase_error_deg=nan", "**failed** (nan)"),
    ("rms_phase_error_deg=4.25, ", "", "**failed** (not printed)"),
])
def test_missed_or_garbled_figure_fails(configuration, old, new, cell):
    text, failures = note(configuration, GOOD_LOG.replace(old, new))

    assert failures == 1
    assert cell in text


def test_limit_is_inclusive(configuration):
    text, failures = note(configuration, GOOD_LOG.replace("rms_phase_error_deg=4.25", "rms_phase_error_deg=8"))

    assert failures == 0
    assert "| 8 met |" in text


def test_failed_run_fails_every_figure_of_its_corner(configuration):
    log = GOOD_LOG.replace("chain hot: rms_phase_error_deg=3.5, input_return_loss_db=12.1",
                           "chain hot: ngspice stopped: timestep too small")
    text, failures = note(configuration, log)

    assert failures == 2
    assert "| rms_phase_error_deg | at most 8 | **failed** | 4.25 met |" in text
    assert "- At hot the run failed: ngspice stopped: timestep too small" in text


def test_bench_that_never_ran_is_a_failed_row(configuration):
    log = "\n".join(line for line in GOOD_LOG.splitlines() if not line.startswith("idle"))
    text, failures = note(configuration, log)

    assert failures == 2
    assert "| (run) | | **failed** | **failed** |" in text


def test_missing_summary_line_fails(configuration):
    text, failures = note(configuration, GOOD_LOG.replace("Not a sign-off.", "Something else."))

    assert failures == 1


# COMMAND LINE

def arguments(tmp_path, status=0):
    return ["--config", str(tmp_path / "crossings.toml"), "--log", str(tmp_path / "run.log"),
            "--status", str(status), "--command", "signoff sim x", "--benches", " ".join(BENCHES),
            "--corners", ",".join(CORNERS), "--output", str(tmp_path / "note.md")]


def test_command_line_writes_the_note(tmp_path, configuration, monkeypatch):
    monkeypatch.chdir(tmp_path)
    (tmp_path / "run.log").write_text(GOOD_LOG)

    assert main(arguments(tmp_path)) == 0
    assert (tmp_path / "note.md").read_text().startswith("# Corner crossings")
    assert main(arguments(tmp_path, status=1)) == 0
    assert "exited with status 1" in (tmp_path / "note.md").read_text()

    (tmp_path / "run.log").write_text(GOOD_LOG.replace("idle hot: supply_current_na=80.5\n", ""))
    assert main(arguments(tmp_path)) == 1


def test_rows_of_another_limits_file_judge_its_bench(tmp_path, configuration, monkeypatch):
    monkeypatch.chdir(tmp_path)
    (tmp_path / "run.log").write_text(GOOD_LOG.replace("idle hot: supply_current_na=80.5",
                                                       "idle hot: supply_current_na=80.5, return_loss_db=7.9"))
    (tmp_path / "core.limits.toml").write_text(
        '[[spec]]\nname = "core_return_loss"\nfigure = "idle.return_loss_db"\nmin = 8\n')

    assert main(arguments(tmp_path) + ["--limits", str(tmp_path / "core.limits.toml"),
                                       str(tmp_path / "limits.toml")]) == 1
    text = (tmp_path / "note.md").read_text()
    assert "| return_loss_db | at least 8 | 7.9 **missed** | **failed** (not printed) |" in text
    assert "| rms_phase_error_deg | at most 8 | 3.5 met | 4.25 met |" in text


def test_missing_log_or_corner_is_refused(tmp_path, configuration, monkeypatch):
    monkeypatch.chdir(tmp_path)

    assert main(arguments(tmp_path)) == 2
    (tmp_path / "run.log").write_text(GOOD_LOG)
    (tmp_path / "crossings.toml").write_text(CROSSINGS.replace('name = "cold"', 'name = "frozen"'))
    assert main(arguments(tmp_path)) == 2
    assert not (tmp_path / "note.md").exists()
