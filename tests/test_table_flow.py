import pytest

from mobius_vane.table_flow import FlowError, drc_count, layout_picture, printed_variables, read_figures, worst_slacks

DRC_ENTRY = """violation type: {kind}
	srcs: net:_0136_ net:net321
	bbox = (99.7400, 92.3000) - (99.9400, 92.7550) on Layer Metal2
"""


def timing_log(setup, hold, decode=3.6391):
    return (f"Number of components:     6644\n"
            f"worst slack max {setup}\n"
            f"worst slack min {hold}\n"
            f"state_to_steer_ns = {decode}\n"
            "Startpoint: rst_n (input port clocked by clk)\n")


def checks_log(antennas=0, unrouted=0):
    return (f"[INFO ANT-0002] Found {antennas} net violations.\n"
            f"antenna_violations = {antennas}\n"
            f"unrouted_nets = {unrouted}\n")


def run_folder(tmp_path, slow=(1.3609, 0.3057), fast=(3.5015, 0.1287), drc="", antennas=0, unrouted=0):
    (tmp_path / "timing_slow.log").write_text(timing_log(*slow))
    (tmp_path / "timing_fast.log").write_text(timing_log(*fast, decode=1.4985))
    (tmp_path / "route_checks.log").write_text(checks_log(antennas, unrouted))
    (tmp_path / "final_drc.rpt").write_text(drc)
    return tmp_path


# TIMING

def test_known_slacks(tmp_path):
    path = tmp_path / "timing.log"
    path.write_text(timing_log(1.3609, 0.3057))
    assert worst_slacks(path) == (pytest.approx(1.3609), pytest.approx(0.3057))


def test_negative_slack_is_read_with_its_sign(tmp_path):
    path = tmp_path / "timing.log"
    path.write_text(timing_log(-0.25, -0.0125))
    assert worst_slacks(path) == (pytest.approx(-0.25), pytest.approx(-0.0125))


@pytest.mark.parametrize("slow, fast", [((1.2, 0.4), (3.5, 0.1)), ((3.5, 0.1), (1.2, 0.4))])
def test_worst_over_corners_in_both_orders(tmp_path, slow, fast):
    figures = read_figures(run_folder(tmp_path, slow, fast), ["slow", "fast"])
    assert figures["setup_slack_ns"] == pytest.approx(1.2)
    assert figures["hold_slack_ns"] == pytest.approx(0.1)
    assert figures["setup_slack_slow_ns"] == pytest.approx(slow[0])
    assert figures["hold_slack_fast_ns"] == pytest.approx(fast[1])


def test_figures_of_a_clean_run(tmp_path):
    figures = read_figures(run_folder(tmp_path), ["slow", "fast"])
    assert figures["violations"] == 0
    assert figures["state_to_steer_slow_ns"] == pytest.approx(3.6391)
    assert figures["state_to_steer_fast_ns"] == pytest.approx(1.4985)


@pytest.mark.parametrize("line", ["worst slack max INF", "worst slack max 1.36ns", "worst slack max"])
def test_unreadable_slack_fails(tmp_path, line):
    path = tmp_path / "timing.log"
    path.write_text(f"{line}\nworst slack min 0.3\n")
    with pytest.raises(FlowError):
        worst_slacks(path)


def test_slack_printed_twice_fails(tmp_path):
    path = tmp_path / "timing.log"
    path.write_text(timing_log(1.0, 0.2) + "worst slack min 0.1\n")
    with pytest.raises(FlowError, match="twice"):
        worst_slacks(path)


def test_missing_hold_slack_fails(tmp_path):
    path = tmp_path / "timing.log"
    path.write_text("worst slack max 1.0\n")
    with pytest.raises(FlowError, match="min"):
        worst_slacks(path)


def test_warning_of_the_timer_fails(tmp_path):
    folder = run_folder(tmp_path)
    with (folder / "timing_fast.log").open("a") as log:
        log.write("[WARNING STA-0366] port 'stat' not found.\n")
    with pytest.raises(FlowError, match="STA-0366"):
        read_figures(folder, ["slow", "fast"])


# VIOLATIONS

def test_violations_add_up(tmp_path):
    drc = DRC_ENTRY.format(kind="Short") + DRC_ENTRY.format(kind="Metal Spacing")
    figures = read_figures(run_folder(tmp_path, drc=drc, antennas=3, unrouted=5), ["slow", "fast"])
    assert figures["drc_violations"] == 2
    assert figures["antenna_violations"] == 3
    assert figures["unrouted_nets"] == 5
    assert figures["violations"] == 10


def test_empty_drc_report_counts_none(tmp_path):
    path = tmp_path / "final_drc.rpt"
    path.write_text("")
    assert drc_count(path) == 0


def test_garbled_drc_line_fails(tmp_path):
    path = tmp_path / "final_drc.rpt"
    path.write_text(DRC_ENTRY.format(kind="Short") + "violations: 1\n")
    with pytest.raises(FlowError, match=":4:"):
        drc_count(path)


def test_fractional_count_fails(tmp_path):
    folder = run_folder(tmp_path)
    (folder / "route_checks.log").write_text("antenna_violations = 0.5\nunrouted_nets = 0\n")
    with pytest.raises(FlowError, match="not a count"):
        read_figures(folder, ["slow", "fast"])


@pytest.mark.parametrize("name", ["final_drc.rpt", "route_checks.log", "timing_slow.log", "timing_fast.log"])
def test_missing_report_fails(tmp_path, name):
    folder = run_folder(tmp_path)
    (folder / name).unlink()
    with pytest.raises(FlowError):
        read_figures(folder, ["slow", "fast"])


def test_missing_figure_fails(tmp_path):
    folder = run_folder(tmp_path)
    (folder / "route_checks.log").write_text("antenna_violations = 0\n")
    with pytest.raises(FlowError, match="unrouted_nets"):
        read_figures(folder, ["slow", "fast"])


# FLOW VARIABLES

def test_printed_variables():
    text = "CORNERS: slow fast\nRESULTS_DIR: /tmp/run/results\nother: 1\n"
    assert printed_variables(text, ["CORNERS", "RESULTS_DIR"]) == {"CORNERS": "slow fast",
                                                                   "RESULTS_DIR": "/tmp/run/results"}


def test_empty_variable_fails():
    with pytest.raises(FlowError, match="FAST_LIB_FILES"):
        printed_variables("SLOW_LIB_FILES: a.lib\nFAST_LIB_FILES: \n", ["SLOW_LIB_FILES", "FAST_LIB_FILES"])


def test_layout_picture_is_made_small(tmp_path):
    from PIL import Image

    source = tmp_path / "final_all.webp.png"
    Image.new("RGBA", (1099, 1099), (200, 30, 60, 255)).save(source)
    output = tmp_path / "doc" / "layout.png"
    layout_picture(source, output)
    with Image.open(output) as picture:
        assert picture.size == (480, 480)
        assert picture.convert("RGB").getpixel((240, 240)) == (200, 30, 60)


def test_missing_layout_picture_fails(tmp_path):
    with pytest.raises(FlowError, match="not found"):
        layout_picture(tmp_path / "final_all.webp.png", tmp_path / "layout.png")


def test_garbled_layout_picture_fails(tmp_path):
    source = tmp_path / "final_all.webp.png"
    source.write_text("not a picture\n")
    with pytest.raises(FlowError, match="cannot read"):
        layout_picture(source, tmp_path / "layout.png")
