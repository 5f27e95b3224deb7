import numpy as np
import pytest
import skrf

from mobius_vane import gain_table
from mobius_vane.gain_table import (CODE_COUNT, TableError, cascade, choose_codes, contents_text, read_contents,
                                    steering_lines, units)
from mobius_vane.figures import STATE_COUNT


def matched(gains_db):
    """Matched two-ports of the given gains in dB."""
    s = np.zeros((len(gains_db), 2, 2), dtype=complex)
    s[:, 1, 0] = s[:, 0, 1] = 10 ** (np.asarray(gains_db) / 20)
    return s


def amplifier_law():
    codes = np.arange(CODE_COUNT)
    return 10 + 20 * np.log10(np.maximum(codes, 0.01) / 63)


# STEERING DECODE

def test_known_codes_set_known_lines():
    assert steering_lines(63) == (1,) * 18
    assert steering_lines(62) == (1,) * 17 + (0,)
    assert steering_lines(0) == (0,) * 18
    assert steering_lines(27) == (0,) * 18
    assert steering_lines(28) == (0,) * 18
    assert steering_lines(29) == (0,) * 17 + (1,)
    assert steering_lines(30) == (0,) * 16 + (1, 0)
    assert steering_lines(45) == (0,) * 9 + (1,) * 9


def test_every_code_sends_its_own_count_of_units():
    assert [units(steering_lines(code)) for code in range(CODE_COUNT)] == [28] * 28 + list(range(28, CODE_COUNT))


def test_lines_are_a_thermometer_code():
    for code in range(28, CODE_COUNT - 2):
        lower, upper = steering_lines(code)[:17], steering_lines(code + 2)[:17]
        assert sum(upper) == sum(lower) + 1
        assert all(high >= low for high, low in zip(upper, lower))


@pytest.mark.parametrize("lines, expected", [
    ((1,) + (0,) * 17, 30),
    ((0,) * 17 + (1,), 29),
    ((1, 0) * 9, 46),
    ((0, 1) * 9, 45),
])
def test_units_of_single_lines_at_either_end(lines, expected):
    assert units(lines) == expected


@pytest.mark.parametrize("code", [-1, 64])
def test_code_out_of_range_fails(code):
    with pytest.raises(TableError):
        steering_lines(code)


@pytest.mark.parametrize("lines", [(1,) * 10, (1,) * 19, (0,) * 17 + (2,), ()])
def test_garbled_lines_fail(lines):
    with pytest.raises(TableError, match="18 bits"):
        units(lines)


# CONTENTS FILE

def test_contents_round_trip(tmp_path):
    codes = [(7 * state + 5) % 64 for state in range(STATE_COUNT)]
    path = tmp_path / "table.mem"
    path.write_text(contents_text(codes, "a test"))
    assert read_contents(path) == codes
    assert path.read_text().startswith("// ")


@pytest.mark.parametrize("change, message", [
    (lambda lines: lines[:-1], "31 words"),
    (lambda lines: lines + ["3f"], "33 words"),
    (lambda lines: lines[:5] + ["4g"] + lines[6:], "not a hex word"),
    (lambda lines: lines[:5] + ["40"] + lines[6:], "above 63"),
    (lambda lines: lines[:5] + ["3f 3f"] + lines[6:], "not a hex word"),
])
def test_garbled_contents_fail(tmp_path, change, message):
    path = tmp_path / "table.mem"
    path.write_text("\n".join(change(["3f"] * STATE_COUNT)) + "\n")
    with pytest.raises(TableError, match=message):
        read_contents(path)


def test_missing_contents_fail(tmp_path):
    with pytest.raises(TableError, match="not found"):
        read_contents(tmp_path / "absent.mem")


def test_committed_contents_are_read():
    codes = read_contents()
    assert len(codes) == STATE_COUNT


# CASCADE

def test_cascade_matches_scikit_rf():
    generator = np.random.default_rng(7)
    frequency = skrf.Frequency(60, 60, 1, unit="GHz")
    a = 0.4 * (generator.normal(size=(1, 2, 2)) + 1j * generator.normal(size=(1, 2, 2)))
    b = 0.4 * (generator.normal(size=(1, 2, 2)) + 1j * generator.normal(size=(1, 2, 2)))
    expected = (skrf.Network(frequency=frequency, s=a) ** skrf.Network(frequency=frequency, s=b)).s[0]
    assert np.allclose(cascade(a[0], b[0]), expected, rtol=1e-12, atol=1e-12)


# CODE CHOICE

def test_states_land_on_the_codes_that_flatten_them():
    law = amplifier_law()
    wanted = np.full(STATE_COUNT, 62)
    wanted[3], wanted[17], wanted[30] = 50, 40, 33
    losses = 20 - (law[62] - law[wanted])     # state 0..31 lose 20 dB less what its code gives up
    codes, gain = choose_codes(matched(-losses), matched(law))
    assert codes == list(wanted)
    chosen = gain[np.arange(STATE_COUNT), codes]
    assert np.allclose(chosen, chosen[0], atol=1e-9)


@pytest.mark.parametrize("lossiest", [0, STATE_COUNT - 1])
def test_lossiest_state_sets_the_target_in_either_order(lossiest):
    law = amplifier_law()
    losses = np.full(STATE_COUNT, 18.0)
    losses[lossiest] = 21.0
    codes, _ = choose_codes(matched(-losses), matched(law))
    assert codes[lossiest] == 62
    others = [code for state, code in enumerate(codes) if state != lossiest]
    assert set(others) == {int(np.argmin(np.abs(law - (law[62] - 3.0))))}


def test_reflections_are_cascaded_not_added_in_db():
    law = amplifier_law()
    shifter = matched(np.full(STATE_COUNT, -20.0))
    amplifier = matched(law)
    shifter[:, 1, 1] = 0.3 * np.exp(1j * np.radians(11.25 * np.arange(STATE_COUNT)))
    amplifier[:, 0, 0] = 0.3
    _, gain = choose_codes(shifter, amplifier)
    expected = 20 * np.log10(np.abs(0.1 * 10 ** (law[40] / 20) / (1 - shifter[:, 1, 1] * 0.3)))
    assert np.allclose(gain[:, 40], expected)
    assert np.ptp(gain[:, 40]) > 1.0


@pytest.mark.parametrize("shifter_count, amplifier_count", [(31, 64), (32, 63)])
def test_wrong_counts_fail(shifter_count, amplifier_count):
    with pytest.raises(TableError, match="shape"):
        choose_codes(matched(np.zeros(shifter_count)), matched(np.zeros(amplifier_count)))


def test_not_finite_fails():
    shifter = matched(np.zeros(STATE_COUNT))
    shifter[4, 1, 0] = np.nan
    with pytest.raises(TableError, match="finite"):
        choose_codes(shifter, matched(amplifier_law()))


def test_missing_chain_run_fails(tmp_path, capsys):
    codes_file = tmp_path / "codes.txt"
    assert gain_table.main(["--chain", str(tmp_path / "absent"), "--vga", str(codes_file),
                            "--output", str(tmp_path / "out.mem")]) == 1
    assert "gain_table:" in capsys.readouterr().err
    assert not (tmp_path / "out.mem").exists()
