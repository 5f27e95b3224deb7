import pytest

from mobius_vane.crossings import NoteError, main, read_corners, read_log, write_note

CORNERS = '''
[[corner]]
name = "hot"
process = "ff"
vdd = 1.08
temp = 85
res = "bcs"
cap = "bcs"
hbt = "bcs"
params = {vcc = 1.8}

[[corner]]
name = "cold"
process = "ss"
vdd = 1.08
temp = -20
res = "wcs"
cap = "wcs"
hbt = "wcs"
params = {vcc = 2.2}
'''

CHAIN_CONFIG = 'include = ["signoff.toml", "corners.toml"]\n'
CORE_CONFIG = 'include = ["core_signoff.toml", "corners.toml"]\n'
VGA_CONFIG = 'include = ["signoff.toml", "corners.toml"]\n'
SIGNOFF = '[[corner]]\nname = "tt"\nprocess = "tt"\nvdd = 1.2\ntemp = 27\n'

CHAIN_LOG = """$ signoff sim chain.toml chain idle --corner hot,cold --samples 0 -j 2 --out build/chain
chain hot: rms_phase_error_deg=3.5, input_return_loss_db=12.1
chain cold: rms_phase_error_deg=4.25, input_return_loss_db=9.0
idle hot: supply_current_na=80.5
idle cold: supply_current_na=2.1
row rms_phase_error, met on the schematic: 4.25 deg (at most 8) at cold; 2 values from 3.5 to 4.25
row supply_current, missed on the schematic: 80.5 nA (at most 50) at hot; 2 values from 2.1 to 80.5, 1 outside
Not a sign-off. Schematic of pi180; runs in build/chain/spec
exit status 1
"""

CORE_LOG = """$ signoff sim core.toml group --corner hot,cold --samples 0 -j 2 --out build/core
group hot: return_loss_db=7.5
group cold: return_loss_db=10.25
row core_return_loss, missed: 7.5 dB (at least 8) at hot; 2 values from 7.5 to 10.25, 1 outside
Not a sign-off. Extracted netlists; runs in build/core/spec
exit status 1
"""


VGA_LOG = """$ signoff sim vga.toml startup --corner hot,cold --samples 0 -j 2 --out build/vga
startup hot: settle_us=0, vcc_current_ma=9.5
startup cold: settle_us=2.5, vcc_current_ma=6.25
row vga_startup, met on the schematic: 2.5 us (at most 10) at cold; 2 values from 0 to 2.5
Not a sign-off. Schematic of vga_amp, vga_bias, vga_shift; runs in build/vga/spec
exit status 0
"""


def note(*logs):
    runs = [read_log(log) for log in logs]
    table = {"hot": {"process": "ff", "vdd": 1.08, "temp": 85, "res": "bcs", "cap": "bcs", "hbt": "bcs",
                     "params": {"vcc": 1.8}},
             "cold": {"process": "ss", "vdd": 1.08, "temp": -20, "res": "wcs", "cap": "wcs", "hbt": "wcs",
                      "params": {"vcc": 2.2}}}
    return write_note(runs, table, "revision test")


# READING A LOG

def test_command_figures_and_lines_are_read():
    run = read_log(CHAIN_LOG)

    assert run.config == "chain.toml"
    assert run.benches == ["chain", "idle"]
    assert run.corners == ["hot", "cold"]
    assert run.status == 1
    assert run.results[("chain", "cold")] == {"figures": {"rms_phase_error_deg": "4.25", "input_return_loss_db": "9.0"}}
    assert len(run.row_lines) == 2
    assert run.summary == ["Not a sign-off. Schematic of pi180; runs in build/chain/spec"]
    assert run.other == []


def test_corner_option_may_be_joined_by_an_equals_sign():
    run = read_log(CHAIN_LOG.replace("--corner hot,cold", "--corner=cold"))

    assert run.corners == ["cold"]


@pytest.mark.parametrize("first_line", [
    "signoff sim chain.toml chain idle --corner hot,cold",
    "$ signoff run chain.toml",
    "$ signoff sim chain.toml --corner hot,cold",
    "$ signoff sim chain.toml chain idle --samples 0",
])
def test_log_without_a_usable_command_is_refused(first_line):
    lines = CHAIN_LOG.splitlines()
    with pytest.raises(NoteError):
        read_log("\n".join([first_line] + lines[1:]))


def test_result_reported_twice_is_refused():
    with pytest.raises(NoteError):
        read_log(CHAIN_LOG.replace("idle cold: supply_current_na=2.1", "idle hot: supply_current_na=3.0"))


def test_corners_follow_includes(tmp_path):
    (tmp_path / "signoff.toml").write_text(SIGNOFF)
    (tmp_path / "corners.toml").write_text(CORNERS)
    (tmp_path / "chain.toml").write_text(CHAIN_CONFIG)

    corners = read_corners(tmp_path / "chain.toml", tmp_path)

    assert list(corners) == ["tt", "hot", "cold"]
    assert corners["cold"]["res"] == "wcs"
    assert corners["hot"]["params"] == {"vcc": 1.8}
    assert corners["cold"]["params"] == {"vcc": 2.2}


# COLLECTED FIGURES

def test_clean_run_carries_figures_and_row_lines_over_unchanged():
    text, failed_runs, failed_figures = note(CHAIN_LOG, CORE_LOG)

    assert (failed_runs, failed_figures) == (0, 0)
    assert "| rms_phase_error_deg | 3.5 | 4.25 |" in text
    assert "| supply_current_na | 80.5 | 2.1 |" in text
    assert "| return_loss_db | 7.5 | 10.25 |" in text
    for line in CHAIN_LOG.splitlines() + CORE_LOG.splitlines():
        if line.startswith(("row ", "Not a sign-off.")):
            assert f"    {line}\n" in text
    assert "It exited with status 1." in text
    assert "| hot | ff | 1.08 | 1.8 | 85 | bcs |" in text
    assert "| cold | ss | 1.08 | 2.2 | -20 | wcs |" in text


def test_corner_without_vcc_shows_it():
    runs = [read_log(CHAIN_LOG)]
    table = {"hot": {"process": "ff", "vdd": 1.08, "temp": 85, "params": {"vcc": 2.2}},
             "cold": {"process": "ss", "vdd": 1.32, "temp": -20}}
    text, _, _ = write_note(runs, table, "revision test")

    assert "| hot | ff | 1.08 | 2.2 | 85 | typical |" in text
    assert "| cold | ss | 1.32 | ? | -20 | typical |" in text


def test_nothing_is_judged():
    # A figure far outside every limit and a row line that says missed are both
    # carried over without a verdict of the note's own.
    log = CHAIN_LOG.replace("rms_phase_error_deg=4.25", "rms_phase_error_deg=400")
    text, failed_runs, failed_figures = note(log, CORE_LOG)

    assert (failed_runs, failed_figures) == (0, 0)
    assert "| rms_phase_error_deg | 3.5 | 400 |" in text
    assert "met |" not in text and "missed |" not in text


def test_failed_run_fails_and_is_counted():
    log = CHAIN_LOG.replace("chain hot: rms_phase_error_deg=3.5, input_return_loss_db=12.1",
                            "chain hot: ngspice stopped: timestep too small")
    text, failed_runs, failed_figures = note(log)

    assert (failed_runs, failed_figures) == (1, 0)
    assert "| rms_phase_error_deg | **failed** | 4.25 |" in text
    assert "- At hot the run failed: ngspice stopped: timestep too small" in text


def test_bench_that_never_ran_fails_at_every_corner():
    log = "\n".join(line for line in CHAIN_LOG.splitlines() if not line.startswith("idle "))
    text, failed_runs, failed_figures = note(log)

    assert failed_runs == 2
    assert "| (run) | **failed** | **failed** |" in text
    assert "- At cold the run failed: no result in the run's output" in text


def test_missing_figure_fails():
    text, failed_runs, failed_figures = note(CHAIN_LOG.replace("rms_phase_error_deg=4.25, ", ""))

    assert (failed_runs, failed_figures) == (0, 1)
    assert "| rms_phase_error_deg | 3.5 | **failed** (not printed) |" in text


@pytest.mark.parametrize("garbled", ["4.2.5", "none", "nan", "inf", "4,25"])
def test_garbled_figure_fails(garbled):
    log = CHAIN_LOG.replace("input_return_loss_db=9.0", f"input_return_loss_db={garbled}")
    text, failed_runs, failed_figures = note(log)

    assert (failed_runs, failed_figures) == (0, 1)
    assert f"| input_return_loss_db | 12.1 | **failed** ({garbled}) |" in text


def test_unfinished_run_and_missing_summary_fail():
    text, failed_runs, _ = note(CHAIN_LOG.replace("exit status 1\n", ""))
    assert failed_runs == 1
    assert "has no exit status" in text

    text, failed_runs, _ = note(CHAIN_LOG.replace("Not a sign-off.", "Something else."))
    assert failed_runs == 1
    assert "    Something else." in text


# COMMAND LINE

@pytest.fixture
def project(tmp_path, monkeypatch):
    monkeypatch.chdir(tmp_path)
    (tmp_path / "signoff.toml").write_text(SIGNOFF)
    (tmp_path / "core_signoff.toml").write_text(SIGNOFF)
    (tmp_path / "corners.toml").write_text(CORNERS)
    (tmp_path / "chain.toml").write_text(CHAIN_CONFIG)
    (tmp_path / "core.toml").write_text(CORE_CONFIG)
    (tmp_path / "chain.log").write_text(CHAIN_LOG)
    (tmp_path / "core.log").write_text(CORE_LOG)
    (tmp_path / "vga.toml").write_text(VGA_CONFIG)
    (tmp_path / "vga.log").write_text(VGA_LOG)
    return tmp_path


def test_command_line_writes_one_note_for_both_runs(project):
    assert main(["chain.log", "core.log", "--output", "note.md"]) == 0

    text = (project / "note.md").read_text()
    assert text.startswith("# Corner crossings")
    assert text.index("## chain.toml") < text.index("## core.toml")
    assert "    row core_return_loss, missed: 7.5 dB (at least 8) at hot; 2 values from 7.5 to 10.25, 1 outside\n" in text


def test_vga_run_gets_its_own_section_and_corners(project):
    assert main(["chain.log", "core.log", "vga.log", "--output", "note.md"]) == 0

    text = (project / "note.md").read_text()
    assert text.index("## core.toml") < text.index("## vga.toml")
    assert "| settle_us | 0 | 2.5 |" in text
    assert "| vcc_current_ma | 9.5 | 6.25 |" in text
    assert "| hot | ff | 1.08 | 1.8 | 85 | bcs |" in text
    assert "    row vga_startup, met on the schematic: 2.5 us (at most 10) at cold; 2 values from 0 to 2.5\n" in text


def test_command_line_fails_on_a_failed_figure(project):
    (project / "core.log").write_text(CORE_LOG.replace("return_loss_db=10.25", "return_loss_db=10.2.5"))

    assert main(["chain.log", "core.log", "--output", "note.md"]) == 1
    assert "| return_loss_db | 7.5 | **failed** (10.2.5) |" in (project / "note.md").read_text()


def test_missing_log_or_corner_is_refused(project):
    assert main(["chain.log", "absent.log", "--output", "note.md"]) == 2

    (project / "corners.toml").write_text(CORNERS.replace('name = "cold"', 'name = "frozen"'))
    assert main(["chain.log", "--output", "note.md"]) == 2
    assert not (project / "note.md").exists()


def test_revision_leaves_out_the_callers_outputs(tmp_path):
    import subprocess

    from mobius_vane.crossings import revision

    def git(*words):
        subprocess.run(["git", "-c", "user.email=test@example.invalid", "-c", "user.name=test", *words],
                       cwd=tmp_path, check=True, capture_output=True)

    (tmp_path / "doc").mkdir()
    (tmp_path / "doc" / "sheet.md").write_text("old\n")
    (tmp_path / "code.py").write_text("x = 1\n")
    git("init", "-q")
    git("add", ".")
    git("commit", "-qm", "start")
    (tmp_path / "doc" / "sheet.md").write_text("new\n")
    assert not revision(tmp_path, outputs=("doc/sheet.md",)).endswith("with local changes")
    assert revision(tmp_path).endswith("with local changes")
    (tmp_path / "code.py").write_text("x = 2\n")
    assert revision(tmp_path, outputs=("doc/sheet.md",)).endswith("with local changes")
