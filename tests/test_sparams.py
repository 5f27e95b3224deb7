from pathlib import Path

import numpy as np
import pytest
import skrf

from mobius_vane.sparams import (MeasurementError, check_chain_grid, network_from_vectors, read_chain,
                                 read_network, read_stage, read_wrdata, state_index, state_word,
                                 write_touchstone)

CASES = Path(__file__).parent / "cases"
GRID = 57e9 + 0.5e9 * np.arange(15)


# READER

def test_reader_pairs_doubled_names_as_complex():
    vectors = read_wrdata(CASES / "good_state.dat")
    assert set(vectors) == {"frequency", "fwd_in", "fwd_out", "rev_in", "rev_out"}
    assert not np.iscomplexobj(vectors["frequency"])
    assert np.iscomplexobj(vectors["fwd_out"])
    np.testing.assert_array_equal(vectors["frequency"], GRID)

    # First data row of the file, read by hand
    fields = (CASES / "good_state.dat").read_text().splitlines()[1].split()
    assert vectors["fwd_in"][0] == complex(float(fields[1]), float(fields[2]))
    assert vectors["rev_out"][0] == complex(float(fields[7]), float(fields[8]))


def test_reader_keeps_single_name_as_real(tmp_path):
    path = tmp_path / "mixed.dat"
    path.write_text(" frequency realvec x x\n 1.0e9 0.5 1.0 -2.0 \n 2.0e9 0.25 3.0 4.0 \n")
    vectors = read_wrdata(path)
    np.testing.assert_array_equal(vectors["realvec"], [0.5, 0.25])
    np.testing.assert_array_equal(vectors["x"], [1.0 - 2.0j, 3.0 + 4.0j])


@pytest.mark.parametrize("name, message", [
    ("fault_missing_column.dat", "rev_out is missing"),
    ("fault_garbled_number.dat", "cannot parse"),
    ("fault_truncated.dat", "fields where the header has"),
    ("fault_nan.dat", "not finite"),
    ("fault_one_row.dat", "1 data rows"),
    ("fault_decreasing_frequency.dat", "does not increase"),
    ("fault_no_header.dat", "header is missing"),
    ("fault_log_line.dat", "fields where the header has"),
    ("fault_real_vector.dat", "fwd_out has one column"),
    ("no_such_file.dat", "file not found"),
])
def test_damaged_file_raises(name, message):
    with pytest.raises(MeasurementError, match=message):
        read_network(CASES / name)


def test_garbled_line_number_is_reported():
    with pytest.raises(MeasurementError, match=r"fault_garbled_number.dat:5:"):
        read_wrdata(CASES / "fault_garbled_number.dat")


def test_header_name_three_times_raises(tmp_path):
    path = tmp_path / "triple.dat"
    path.write_text(" frequency a a a\n 1 2 3 4\n 2 2 3 4\n")
    with pytest.raises(MeasurementError, match="more than twice"):
        read_wrdata(path)


def test_infinite_value_raises(tmp_path):
    path = tmp_path / "inf.dat"
    path.write_text(" frequency a a\n 1 2 3\n 2 -inf 3\n")
    with pytest.raises(MeasurementError, match="not finite"):
        read_wrdata(path)


def test_binary_file_raises(tmp_path):
    path = tmp_path / "binary.dat"
    path.write_bytes(b"\xff\xfe\x00\x81" * 10)
    with pytest.raises(MeasurementError):
        read_wrdata(path)


# CONVERSION

def test_series_resistor_from_bench_file():
    network = read_network(CASES / "series_resistor.dat")
    # Series R in a 50 ohm system: S21 = 2 Z0 / (2 Z0 + R), S11 = R / (R + 2 Z0)
    np.testing.assert_allclose(network.s[:, 1, 0], 2 / 3, atol=1e-8)
    np.testing.assert_allclose(network.s[:, 0, 1], 2 / 3, atol=1e-8)
    np.testing.assert_allclose(network.s[:, 0, 0], 1 / 3, atol=1e-8)
    np.testing.assert_allclose(network.s[:, 1, 1], 1 / 3, atol=1e-8)
    np.testing.assert_allclose(network.z0, 50.0)


def abcd_to_s(a, b, c, d, z0=50.0):
    denominator = a + b / z0 + c * z0 + d
    return np.array([[(a + b / z0 - c * z0 - d) / denominator, 2 * (a * d - b * c) / denominator],
                     [2 / denominator, (-a + b / z0 - c * z0 + d) / denominator]])


def test_asymmetric_network_from_bench_file():
    series, shunt = 20 + 30j, 80 - 45j
    expected = abcd_to_s(1 + series / shunt, series, 1 / shunt, 1)
    assert abs(expected[0, 0] - expected[1, 1]) > 0.1

    network = read_network(CASES / "series_shunt.dat")
    for point in range(network.f.size):
        np.testing.assert_allclose(network.s[point], expected, atol=1e-12)


def test_drive_scales_the_waves():
    frequency = np.array([59e9, 60e9])
    s11, s21, s12, s22 = 0.2 - 0.1j, 0.5 + 0.3j, -0.05 + 0.02j, -0.3 + 0.4j
    for drive in (2.0, 1.0, 5.0):
        half = drive / 2
        network = network_from_vectors(frequency, np.full(2, half * (1 + s11)), np.full(2, half * s21),
                                       np.full(2, half * s12), np.full(2, half * (1 + s22)), drive=drive)
        np.testing.assert_allclose(network.s[1], [[s11, s12], [s21, s22]], atol=1e-15)


def test_bad_vectors_raise():
    with pytest.raises(MeasurementError, match="rev_in has 1 points"):
        network_from_vectors([1e9, 2e9], [1, 1], [1, 1], [1], [1, 1])
    with pytest.raises(MeasurementError, match="fwd_out contains NaN"):
        network_from_vectors([1e9, 2e9], [1, 1], [1, np.nan], [1, 1], [1, 1])


def test_nonpositive_drive_raises():
    with pytest.raises(MeasurementError, match="drive"):
        network_from_vectors([1e9, 2e9], [1, 1], [1, 1], [1, 1], [1, 1], drive=0.0)


# TOUCHSTONE

def test_touchstone_reads_back_equal(tmp_path):
    network = read_network(CASES / "series_shunt.dat")
    path = write_touchstone(network, tmp_path / "series_shunt.s2p")
    assert path == tmp_path / "series_shunt.s2p"

    back = skrf.Network(str(path))
    np.testing.assert_array_equal(back.f, network.f)
    np.testing.assert_array_equal(back.s, network.s)
    np.testing.assert_allclose(back.z0, 50.0)


def test_touchstone_needs_s2p_suffix(tmp_path):
    network = read_network(CASES / "series_shunt.dat")
    with pytest.raises(MeasurementError, match=r"\.s2p"):
        write_touchstone(network, tmp_path / "series_shunt.txt")


# RUN FOLDERS

def test_state_words():
    assert state_word(22) == "10110"
    assert state_index("10110") == 22
    assert state_index("00001") == 1
    assert state_index("10000") == 16
    for word in ("1011", "101102", "abcde", ""):
        with pytest.raises(MeasurementError):
            state_index(word)


def test_chain_folder_in_state_order():
    frequency, networks = read_chain(CASES / "chain_bit_errors")
    assert len(networks) == 32
    np.testing.assert_array_equal(frequency, GRID)
    for index in (0, 1, 16, 22, 31):
        single = read_network(CASES / "chain_bit_errors" / f"state_{index:05b}.dat")
        np.testing.assert_array_equal(networks[index].s, single.s)


def test_chain_missing_file_raises():
    with pytest.raises(MeasurementError, match="state_10110.dat"):
        read_chain(CASES / "chain_missing_file")


def test_chain_short_grid_raises():
    with pytest.raises(MeasurementError, match=r"state_11111.dat: frequency grid is not 57 to 64 GHz"):
        read_chain(CASES / "chain_short_grid")


def test_chain_missing_folder_raises(tmp_path):
    with pytest.raises(MeasurementError, match="not found"):
        read_chain(tmp_path / "absent")


def test_chain_grid_check():
    check_chain_grid(GRID)
    check_chain_grid(GRID + 0.5)
    for wrong in (GRID[:-1], GRID + 2.0, 56e9 + 0.5e9 * np.arange(15), GRID[::-1]):
        with pytest.raises(MeasurementError, match="57 to 64 GHz"):
            check_chain_grid(wrong)


def test_stage_folder():
    frequency, (state0, state1) = read_stage(CASES / "stage_bit2")
    assert frequency.size == 21
    assert state0.name == "state_0"
    assert state1.name == "state_1"


@pytest.mark.parametrize("folder, message", [
    ("stage_missing_state", "state_1.dat"),
    ("stage_short_grid", "grid differs"),
    ("stage_garbled", "cannot parse"),
])
def test_damaged_stage_folder_raises(folder, message):
    with pytest.raises(MeasurementError, match=message):
        read_stage(CASES / folder)
