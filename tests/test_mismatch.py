import pytest

from mobius_vane.mismatch import CountError, count, main

WHERE = "ss_temp_-20.0_vdd_1.08"


def make_run(folder, values, where=WHERE):
    """One sample folder per value; None leaves the folder without a post.log."""
    for number, value in enumerate(values, start=1):
        sample = folder / f"{where}_sample_{number}"
        sample.mkdir(parents=True)
        if value is not None:
            (sample / "post.log").write_text(f"rms_gain_error_db = 0.7\nrms_phase_error_deg = {value}\n")
    return folder


# COUNT AND WORST

@pytest.mark.parametrize("values, worst", [
    (["2.0", "9.5", "7.9"], 2),
    (["9.5", "2.0", "7.9"], 1),
    (["7.9", "2.0", "9.5"], 3),
])
def test_counts_within_and_finds_the_worst(tmp_path, values, worst):
    counted = count(make_run(tmp_path, values), 3)

    assert counted["within"] == [number for number, value in enumerate(values, 1) if float(value) <= 8]
    assert max(counted["results"], key=counted["results"].get) == worst
    assert counted["failures"] == {}


def test_limit_is_inclusive_and_a_factor_of_two_is_caught(tmp_path):
    counted = count(make_run(tmp_path, ["8.0", "4.0", "16.0"]), 3)

    assert counted["within"] == [1, 2]


def test_summary_lines(tmp_path, capsys):
    make_run(tmp_path, ["3.5", "8.5"])
    status = main([str(tmp_path), "--samples", "2"])
    lines = capsys.readouterr().out.splitlines()

    assert status == 0
    assert lines == [f"condition: {WHERE}",
                     "within 8 deg RMS phase error: 1 of 2 samples",
                     "worst sample: 2, 8.500 deg RMS phase error"]


# FAILED SAMPLES NEVER COUNT AS WITHIN

@pytest.mark.parametrize("value", [None, "3.1x", "nan", "inf", ""])
def test_sample_without_a_readable_figure_fails(tmp_path, value):
    counted = count(make_run(tmp_path, ["3.0", value, "4.0"]), 3)

    assert counted["within"] == [1, 3]
    assert list(counted["failures"]) == [2]


def test_missing_sample_folder_fails(tmp_path, capsys):
    make_run(tmp_path, ["3.0", "4.0"])
    status = main([str(tmp_path), "--samples", "3"])
    output = capsys.readouterr().out

    assert status == 1
    assert "within 8 deg RMS phase error: 2 of 3 samples" in output
    assert "failed sample 3: no run folder" in output


def test_figure_printed_twice_fails(tmp_path):
    make_run(tmp_path, ["3.0"])
    post_log = tmp_path / f"{WHERE}_sample_1" / "post.log"
    post_log.write_text(post_log.read_text() + "rms_phase_error_deg = 2.0\n")
    counted = count(tmp_path, 1)

    assert counted["within"] == []
    assert list(counted["failures"]) == [1]


def test_run_reported_failed_by_the_simulator_fails(tmp_path):
    make_run(tmp_path, ["3.0", "4.0"])
    log = tmp_path / "console.log"
    log.write_text(f"chain ss mismatch: 1 of 2 runs failed: the deck stopped; "
                   f"see build/mc/spec/chain/{WHERE}_sample_2/run.log\n")
    counted = count(tmp_path, 2, log)

    assert counted["within"] == [1]
    assert list(counted["failures"]) == [2]


def test_missing_console_log_fails(tmp_path):
    make_run(tmp_path, ["3.0"])
    with pytest.raises(CountError):
        count(tmp_path, 1, tmp_path / "console.log")


def test_samples_of_two_conditions_fail(tmp_path):
    make_run(tmp_path / "run", ["3.0"])
    make_run(tmp_path / "run", ["3.0"], where="ss")
    with pytest.raises(CountError):
        count(tmp_path / "run", 1)


def test_empty_folder_counts_every_sample_failed(tmp_path, capsys):
    status = main([str(tmp_path / "nothing"), "--samples", "40"])
    output = capsys.readouterr().out

    assert status == 1
    assert "0 of 40 samples" in output
    assert output.count("failed sample") == 40
