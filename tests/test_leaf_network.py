import numpy as np
import pytest

from mobius_vane.leaf_network import (INDUCTOR_LOSS_PER_HENRY, STAGE_ORDER, abcd_from_y, chain_s, read_leaf_ports,
                                      read_wrappers, reciprocity_error, s_from_abcd, stage_admittance)
from mobius_vane.netlist import NetlistError
from mobius_vane.sparams import MeasurementError

FREQUENCY = np.array([57e9, 60e9, 64e9])
OMEGA = 2 * np.pi * FREQUENCY
Z0 = 50.0

WRAPPER = """* test wrapper
.subckt tee11_stage in out bit vdd vss
xl_link_in in core_in inductor l=30p
xcore core_in mid core_out tank bit vdd vss tee11
xl_series_in core_in mid inductor l=10p
xl_series_out mid core_out inductor l=10p
xl_tank tank vss inductor l=400p
xl_link_out core_out out inductor l=20p
cw_in in vss 2.5f
cw_out out vss 4f
.ends tee11_stage
"""


def inductor_impedance(henries):
    return henries * INDUCTOR_LOSS_PER_HENRY + 1j * OMEGA * henries


def series(impedance):
    one, zero = np.ones_like(impedance), np.zeros_like(impedance)
    return np.moveaxis(np.array([[one, impedance], [zero, one]]), -1, 0)


def shunt(admittance):
    one, zero = np.ones_like(admittance), np.zeros_like(admittance)
    return np.moveaxis(np.array([[one, zero], [admittance, one]]), -1, 0)


def all_wrappers(tmp_path, tee11_text=WRAPPER):
    # the other four stages hold only their leaf, which the reader requires
    text = tee11_text
    pins = {"pi180": "in out hp_a hp_b lp_a lp_b", "pi90": "in out hp_a hp_b lp_a lp_b",
            "tee45": "in mid out tank", "tee22": "in mid out tank"}
    for stage, nets in pins.items():
        text += f".subckt {stage}_stage in out bit vdd vss\nxcore {nets} bit vdd vss {stage}\n.ends\n"
    path = tmp_path / "wrappers.spice"
    path.write_text(text)
    return read_wrappers(path)


# WRAPPER NETWORK

def test_bypass_resistor_beside_the_arms(tmp_path):
    # a leaf that is 5 ohm from in to out: the wrapper is
    # cw_in, link, (5 ohm parallel to both arms), link, cw_out
    wrapper = all_wrappers(tmp_path)["tee11"]
    leaf = np.zeros((1, FREQUENCY.size, 4, 4), complex)
    conductance = 1 / 5.0
    leaf[..., 0, 0] = leaf[..., 2, 2] = conductance
    leaf[..., 0, 2] = leaf[..., 2, 0] = -conductance
    inductors = {name: value for name, (_, _, value) in wrapper["inductors"].items()}

    y = stage_admittance(FREQUENCY, leaf, wrapper, inductors)
    arms = 2 * inductor_impedance(10e-12)
    middle = 1 / (conductance + 1 / arms)
    expected = (shunt(1j * OMEGA * 2.5e-15) @ series(inductor_impedance(30e-12)) @ series(middle)
                @ series(inductor_impedance(20e-12)) @ shunt(1j * OMEGA * 4e-15))
    np.testing.assert_allclose(s_from_abcd(abcd_from_y(y[0])), s_from_abcd(expected), atol=1e-12)


def test_extra_capacitance_lands_on_its_nets(tmp_path):
    # with an open leaf the tank only hangs off mid, so a cap from mid to tank
    # moves the ports while one from tank to vss alone does not
    wrapper = all_wrappers(tmp_path)["tee11"]
    leaf = np.zeros((1, FREQUENCY.size, 4, 4), complex)
    inductors = {name: value for name, (_, _, value) in wrapper["inductors"].items()}
    bare = stage_admittance(FREQUENCY, leaf, wrapper, inductors)
    across = stage_admittance(FREQUENCY, leaf, wrapper, inductors, [("mid", "tank", 10e-15)])
    grounded = stage_admittance(FREQUENCY, leaf, wrapper, inductors, [("tank", "vss", 10e-15)])
    assert np.max(np.abs(across - bare)) > 1e-4
    np.testing.assert_allclose(grounded, bare, atol=1e-15)


def test_wrapper_with_an_unknown_element_fails(tmp_path):
    with pytest.raises(NetlistError, match="neither"):
        all_wrappers(tmp_path, WRAPPER.replace("cw_out out vss 4f", "rw_out out vss 50"))


def test_missing_wrapper_fails(tmp_path):
    path = tmp_path / "wrappers.spice"
    path.write_text(WRAPPER)
    with pytest.raises(NetlistError, match="no wrapper pi180_stage"):
        read_wrappers(path)


# CASCADE

def line(theta):
    """ABCD of a matched 50 ohm line of theta radians."""
    theta = np.broadcast_to(theta, FREQUENCY.shape)
    return np.moveaxis(np.array([[np.cos(theta), 1j * Z0 * np.sin(theta)],
                                 [1j * np.sin(theta) / Z0, np.cos(theta)]]), -1, 0)


def test_chain_adds_the_lag_of_each_set_bit():
    lag = {"pi180": 180.0, "tee45": 45.0, "tee11": 11.25, "tee22": 22.5, "pi90": 90.0}
    bit = {"pi180": 4, "pi90": 3, "tee45": 2, "tee22": 1, "tee11": 0}
    stages = {stage: np.stack([line(np.radians(10.0)), line(np.radians(10.0 + lag[stage]))])
              for stage in STAGE_ORDER}
    s = chain_s(stages)
    for word in (0b00001, 0b00010, 0b10110, 0b11111):
        expected = 50.0 + sum(lag[stage] for stage in STAGE_ORDER if word >> bit[stage] & 1)
        np.testing.assert_allclose(np.angle(s[word, :, 1, 0]), np.angle(np.exp(-1j * np.radians(expected))),
                                   atol=1e-9)
        np.testing.assert_allclose(np.abs(s[word, :, 0, 0]), 0.0, atol=1e-12)


# LEAF PORT FILES

def write_port_files(folder, transpose_error=0.0):
    folder.mkdir()
    pins = {"pi180": 6, "pi90": 6, "tee45": 4, "tee11": 4, "tee22": 4}
    for state in (0, 1):
        for port in range(1, 7):
            names, columns = ["frequency"], [FREQUENCY]
            for leaf, count in pins.items():
                for row in range(1, count + 1):
                    value = (row * 10 + port if row <= port else port * 10 + row) * 1e-3 * (1 + state)
                    if row == 1 and port == 2:
                        value += transpose_error
                    names += [f"{leaf}_{row}"] * 2
                    columns += [np.full(FREQUENCY.size, value), np.full(FREQUENCY.size, -value)]
            lines = [" ".join(names)] + [" ".join(f"{column[point]:.10e}" for column in columns)
                                         for point in range(FREQUENCY.size)]
            (folder / f"state_{state}_port_{port}.dat").write_text("\n".join(lines) + "\n")


def test_leaf_ports_fill_the_matrix(tmp_path):
    write_port_files(tmp_path / "run")
    frequency, admittance = read_leaf_ports(tmp_path / "run")
    np.testing.assert_allclose(frequency, FREQUENCY)
    assert admittance["tee45"].shape == (2, FREQUENCY.size, 4, 4)
    assert admittance["pi90"][1, 0, 2, 4] == pytest.approx((35e-3 - 35e-3j) * 2)
    assert admittance["tee11"][0, 2, 3, 0] == pytest.approx(14e-3 - 14e-3j)
    assert reciprocity_error(admittance) == pytest.approx(0.0, abs=1e-12)


def test_reciprocity_error_shows_a_one_sided_term(tmp_path):
    write_port_files(tmp_path / "run", transpose_error=1e-3)
    _, admittance = read_leaf_ports(tmp_path / "run")
    assert reciprocity_error(admittance) > 1e-2


def test_missing_port_file_fails(tmp_path):
    write_port_files(tmp_path / "run")
    (tmp_path / "run" / "state_1_port_5.dat").unlink()
    with pytest.raises(MeasurementError, match="state_1_port_5.dat"):
        read_leaf_ports(tmp_path / "run")


def test_garbled_port_file_fails(tmp_path):
    write_port_files(tmp_path / "run")
    path = tmp_path / "run" / "state_0_port_3.dat"
    path.write_text(path.read_text().replace("e-", "x-", 1))
    with pytest.raises(MeasurementError):
        read_leaf_ports(tmp_path / "run")
