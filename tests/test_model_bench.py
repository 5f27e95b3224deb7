import shutil
from pathlib import Path

import numpy as np
import pytest
import skrf

from mobius_vane import model_bench
from mobius_vane.model_bench import BenchError, STAGES
from mobius_vane.rx_bench import BAND_ANALYSIS, read_states
from mobius_vane.sparams import CHAIN_FREQUENCIES, MODEL_HEADER, MeasurementError, read_model_sparams, state_word

ROOT = Path(__file__).resolve().parents[1]
NOMINALS = {name: nominal for name, _, nominal in STAGES}

needs_icarus = pytest.mark.skipif(shutil.which("iverilog") is None or shutil.which("vvp") is None,
                                  reason="Icarus Verilog is not installed")


# SYNTHETIC STAGES

def network(s):
    grid = skrf.Frequency.from_f(CHAIN_FREQUENCIES, unit="hz")
    return skrf.Network(frequency=grid, s=s, z0=50.0)


def stage_networks(seed=3):
    """Two states of every stage: reflective, lossy, non-reciprocal, with a slope over frequency."""
    generator = np.random.default_rng(seed)
    slope = np.linspace(-1, 1, CHAIN_FREQUENCIES.size)
    networks = {}
    for name in NOMINALS:
        states = []
        for state in (0, 1):
            base = generator.uniform(-1, 1, (2, 2)) + 1j * generator.uniform(-1, 1, (2, 2))
            s = np.empty((CHAIN_FREQUENCIES.size, 2, 2), dtype=complex)
            s[:, 0, 0] = 0.2 * base[0, 0] * np.exp(0.3j * slope)
            s[:, 1, 1] = 0.2 * base[1, 1] * np.exp(-0.2j * slope)
            phase = np.radians(20.0 + state * NOMINALS[name] + 5.0 * slope)
            s[:, 1, 0] = 0.7 * np.exp(-1j * phase)
            s[:, 0, 1] = 0.65 * np.exp(-1j * (phase + 0.1))
            states.append(network(s))
        networks[name] = states
    return networks


def cascade(networks, state):
    """The chain in one state, cascaded by scikit-rf."""
    total = None
    for name, bit, _ in STAGES:
        stage = networks[name][state >> bit & 1]
        total = stage if total is None else total ** stage
    return total.s


DELAYS = {4: 1715.3, 3: 1560.0, 2: 1058.5, 1: 1247.0, 0: 1255.5}


# MODEL AGAINST SCIKIT-RF

@needs_icarus
def test_model_cascade_matches_scikit_rf(tmp_path):
    networks = stage_networks()
    parameters = tmp_path / "model_params.txt"
    parameters.write_text(model_bench.parameter_text("test", CHAIN_FREQUENCIES, networks, DELAYS))

    frequency, s = read_model_sparams(model_bench.run_model(ROOT, tmp_path, parameters))

    assert np.allclose(frequency, CHAIN_FREQUENCIES)
    for state in range(32):
        assert np.allclose(s[state], cascade(networks, state), atol=1e-9, rtol=0), state_word(state)


@needs_icarus
def test_model_stops_on_a_damaged_parameter_file(tmp_path):
    networks = stage_networks()
    text = model_bench.parameter_text("test", CHAIN_FREQUENCIES, networks, DELAYS)
    parameters = tmp_path / "model_params.txt"
    parameters.write_text(text.replace("delay 2 ", "delay 2 -"))
    with pytest.raises(BenchError, match="model stopped"):
        model_bench.run_model(ROOT, tmp_path, parameters)
    assert not (tmp_path / "model_sparams.txt").exists()


# FIGURES

def chain_and_model(phase_offsets_deg):
    networks = stage_networks()
    model = np.stack([cascade(networks, state) for state in range(32)])
    chain = model.copy()
    chain[:, :, 1, 0] *= np.exp(-1j * np.radians(np.asarray(phase_offsets_deg)))[:, None]
    return networks, chain, model


def test_phase_difference_is_the_rms_over_states():
    # the chain lags the model by 3 deg in half the states and leads it by 1 deg in the others
    offsets = np.where(np.arange(32) % 2 == 0, 3.0, -1.0)
    networks, chain, model = chain_and_model(offsets)
    figures = model_bench.model_figures(CHAIN_FREQUENCIES, chain, model, networks, DELAYS)
    assert figures["rms_phase_difference_deg"] == pytest.approx(np.sqrt((9 + 1) / 2), abs=1e-9)
    assert figures["peak_phase_difference_deg"] == pytest.approx(3.0, abs=1e-9)


def test_phase_difference_wraps_and_keeps_its_size_either_way():
    offsets = np.full(32, 179.0)
    offsets[5] = -179.0
    networks, chain, model = chain_and_model(offsets)
    figures = model_bench.model_figures(CHAIN_FREQUENCIES, chain, model, networks, DELAYS)
    assert figures["rms_phase_difference_deg"] == pytest.approx(179.0, abs=1e-9)

    networks, chain, model = chain_and_model(-offsets)
    assert model_bench.model_figures(CHAIN_FREQUENCIES, chain, model, networks, DELAYS)[
        "rms_phase_difference_deg"] == pytest.approx(179.0, abs=1e-9)


def test_equal_chain_and_model_agree_and_share_their_phase_error():
    networks, chain, model = chain_and_model(np.zeros(32))
    figures = model_bench.model_figures(CHAIN_FREQUENCIES, chain, model, networks, DELAYS)
    assert figures["rms_phase_difference_deg"] == pytest.approx(0.0, abs=1e-12)
    assert figures["model_rms_phase_error_deg"] == pytest.approx(figures["chain_rms_phase_error_deg"], abs=1e-12)


def test_stage_step_errors_are_signed():
    networks = stage_networks()
    late = 1.5
    for name in networks:
        s = networks[name][1].s.copy()
        s[:, 1, 0] *= np.exp(-1j * np.radians(late if name != "tee11" else -late))
        networks[name][1] = network(s)
    model = np.stack([cascade(networks, state) for state in range(32)])
    figures = model_bench.model_figures(CHAIN_FREQUENCIES, model, model, networks, DELAYS)
    assert figures["stage_step_error_tee45_deg"] == pytest.approx(late, abs=1e-9)
    assert figures["stage_step_error_tee11_deg"] == pytest.approx(-late, abs=1e-9)


def test_cascade_return_loss_takes_the_worst_state():
    networks, chain, model = chain_and_model(np.zeros(32))
    for state, reflection in ((3, 0.5), (20, 0.4)):
        model[state, 7, 0, 0] = reflection
    figures = model_bench.model_figures(CHAIN_FREQUENCIES, chain, model, networks, DELAYS)
    assert figures["cascade_input_return_loss_db"] == pytest.approx(-20 * np.log10(0.5), abs=1e-9)
    model[3, 7, 0, 0], model[20, 7, 0, 0] = 0.4, 0.5
    figures = model_bench.model_figures(CHAIN_FREQUENCIES, chain, model, networks, DELAYS)
    assert figures["cascade_input_return_loss_db"] == pytest.approx(-20 * np.log10(0.5), abs=1e-9)


# SWITCHING DELAY

SUPPLY = 1.2
TIME = np.arange(0, 42e-9 + 1e-15, 5e-12)


def gate_wave(tau_rise, tau_fall, follows=True):
    """A gate that settles exponentially after each drive midpoint, rising or falling with its bit."""
    high = np.where(TIME < 2.025e-9, 0.0, 1 - np.exp(-(TIME - 2.025e-9) / tau_rise))
    low = np.exp(-(TIME - 22.025e-9) / tau_fall)
    wave = np.where(TIME < 22.025e-9, high, high[np.searchsorted(TIME, 22.025e-9) - 1] * low)
    return SUPPLY * (wave if follows else 1 - wave)


def switching_vectors(name, waves):
    vectors = {"time": TIME, "v(vdd)": np.full(TIME.size, SUPPLY)}
    for gate, wave in zip(model_bench.stage_gates(name), waves):
        vectors[f"v(xdut.xcore.{gate})"] = wave
    return vectors


def test_exponential_gate_settles_after_ln10_time_constants():
    tau = 0.4e-9
    settle = model_bench.settling_time(TIME, gate_wave(tau, tau), 2.025e-9, 21.925e-9, SUPPLY)
    assert settle == pytest.approx(tau * np.log(10), rel=1e-3)


def test_stage_delay_is_the_slowest_gate_and_edge_in_either_order():
    slow, fast = 0.6e-9, 0.3e-9
    for waves in ([gate_wave(fast, fast), gate_wave(fast, slow, follows=False)],
                  [gate_wave(fast, slow, follows=False), gate_wave(fast, fast)]):
        delay = model_bench.stage_delay_ps(switching_vectors("tee45", waves), "tee45")
        assert delay == pytest.approx(1e12 * slow * np.log(10), rel=1e-3)


def test_ringing_gate_settles_at_its_last_exit_from_the_band():
    wave = gate_wave(0.2e-9, 0.2e-9)
    late = (TIME > 6e-9) & (TIME < 6.5e-9)
    wave[late] = SUPPLY * 0.8
    settle = model_bench.settling_time(TIME, wave, 2.025e-9, 21.925e-9, SUPPLY)
    assert settle == pytest.approx(6.5e-9 - 2.025e-9, abs=6e-12)


@pytest.mark.parametrize("damage", ["flat", "midway", "late", "missing"])
def test_gate_that_does_not_switch_fails(damage):
    waves = [gate_wave(0.3e-9, 0.3e-9), gate_wave(0.3e-9, 0.3e-9, follows=False)]
    if damage == "flat":
        waves[1] = np.full(TIME.size, SUPPLY)
    elif damage == "midway":
        waves[1] = np.where(TIME < 2.025e-9, 0.0, 0.5 * SUPPLY)
    elif damage == "late":
        waves[0] = gate_wave(30e-9, 0.3e-9)
    vectors = switching_vectors("tee11", waves)
    if damage == "missing":
        del vectors["v(xdut.xcore.gate_shunt)"]
    with pytest.raises(BenchError):
        model_bench.stage_delay_ps(vectors, "tee11")


# DECKS AND RUNS

def test_bench_deck_takes_the_corner_and_makes_includes_absolute(tmp_path, monkeypatch):
    monkeypatch.setenv("PDK_ROOT", "/kits")
    (tmp_path / "benches").mkdir()
    (tmp_path / "benches" / "stage_x.sp").write_text(
        "Title line\n.include circuits/top.spice\n.include $PDK_ROOT/cells.spice\nr1 a 0 1\n.end\n")
    deck = model_bench.bench_deck(tmp_path, "stage_x", Path("/run/header.spice"), Path("/run/cells.spice"), "ss")
    assert deck.splitlines() == [
        "Mobius-Vane model bench, stage_x at ss", '.include "/run/header.spice"', '.include "/run/cells.spice"',
        f'.include "{tmp_path / "circuits/top.spice"}"', '.include "/kits/cells.spice"', "r1 a 0 1", ".end"]


def test_bench_deck_refuses_an_unset_variable(tmp_path, monkeypatch):
    monkeypatch.delenv("NOKIT_ROOT", raising=False)
    (tmp_path / "benches").mkdir()
    (tmp_path / "benches" / "chain.sp").write_text("Title\n.include $NOKIT_ROOT/cells.spice\n.end\n")
    with pytest.raises(BenchError, match="cannot expand"):
        model_bench.bench_deck(tmp_path, "chain", Path("h"), Path("n"), "tt")


def test_missing_bench_deck_fails(tmp_path):
    with pytest.raises(BenchError, match="not found"):
        model_bench.bench_deck(tmp_path, "chain", Path("h"), Path("n"), "tt")


@pytest.mark.skipif(shutil.which("ngspice") is None, reason="ngspice is not installed")
@pytest.mark.parametrize("line", ["r1 a 0", "m1 a b c d nokit_nmos w=1u"])
def test_a_deck_that_ngspice_refuses_fails(tmp_path, line):
    (tmp_path / "benches").mkdir()
    (tmp_path / "benches" / "broken.sp").write_text(f"Broken deck\n{line}\nv1 a 0 1\n.control\nop\n.endc\n.end\n")
    (tmp_path / "header.spice").write_text("* empty header\n")
    (tmp_path / "cells.spice").write_text("* no cells\n")
    with pytest.raises(BenchError):
        model_bench.run_deck(tmp_path, tmp_path / "run", "broken", tmp_path / "header.spice",
                             tmp_path / "cells.spice", "tt")


def test_bench_outside_signoff_exits_2(monkeypatch, capsys):
    for name in ("SIGNOFF_DIR", "SIGNOFF_HEADER", "SIGNOFF_NETLIST"):
        monkeypatch.delenv(name, raising=False)
    assert model_bench.main() == 2
    assert "SIGNOFF_DIR" in capsys.readouterr().err


# MODEL OUTPUT READER

def model_file(tmp_path, lines=None, header=MODEL_HEADER):
    if lines is None:
        lines = []
        for state in range(32):
            for frequency in CHAIN_FREQUENCIES:
                lines.append(f"{state_word(state)} {frequency:.6e} 0.1 0 0.5 -0.5 0.5 -0.5 0.2 0")
    path = tmp_path / "model_sparams.txt"
    path.write_text("\n".join([header] + lines) + "\n")
    return path


def test_model_reader_places_every_value(tmp_path):
    lines = [f"{state_word(state)} {frequency:.6e} {state} {point} 0.5 -0.5 0.25 0 0.2 0"
             for point, frequency in enumerate(CHAIN_FREQUENCIES) for state in reversed(range(32))]
    frequency, s = read_model_sparams(model_file(tmp_path, lines))
    assert np.allclose(frequency, CHAIN_FREQUENCIES)
    assert s[17, 4, 0, 0] == complex(17, 4)
    assert s[17, 4, 1, 0] == complex(0.5, -0.5)
    assert s[17, 4, 0, 1] == complex(0.25, 0)
    assert s[17, 4, 1, 1] == complex(0.2, 0)


@pytest.mark.parametrize("damage", ["header", "short", "garbled", "nan", "word", "repeat", "missing", "grid"])
def test_damaged_model_output_fails(tmp_path, damage):
    lines = [f"{state_word(state)} {frequency:.6e} 0.1 0 0.5 -0.5 0.5 -0.5 0.2 0"
             for state in range(32) for frequency in CHAIN_FREQUENCIES]
    header = MODEL_HEADER
    if damage == "header":
        header = MODEL_HEADER.replace("s12_re s12_im ", "")
    elif damage == "short":
        lines[40] = " ".join(lines[40].split()[:-1])
    elif damage == "garbled":
        lines[40] = lines[40].replace("0.5 -0.5", "0.5 -0.5x", 1)
    elif damage == "nan":
        lines[40] = lines[40].replace("0.5 -0.5", "nan -0.5", 1)
    elif damage == "word":
        lines[40] = "1011" + lines[40][5:]
    elif damage == "repeat":
        lines[41] = lines[40]
    elif damage == "missing":
        del lines[100]
    elif damage == "grid":
        lines[100] = lines[100].replace(lines[100].split()[1], "6.0250e+10")
    with pytest.raises(MeasurementError):
        read_model_sparams(model_file(tmp_path, lines, header))


def test_missing_model_output_fails(tmp_path):
    with pytest.raises(MeasurementError, match="not found"):
        read_model_sparams(tmp_path / "model_sparams.txt")


# RECEIVE CHANNEL MODEL
# Codes 63 less the state, but 3 in state 00101 and 27 in 10001, which run at 28.

def channel_codes():
    codes = [63 - state for state in range(32)]
    codes[5], codes[17] = 3, 27
    return codes


def vga_networks(codes, seed=5):
    """A reflective, non-reciprocal VGA whose gain and phase follow the code, at every code it runs."""
    generator = np.random.default_rng(seed)
    slope = np.linspace(-1, 1, CHAIN_FREQUENCIES.size)
    networks = {}
    for code in model_bench.vga_codes(codes):
        s = np.empty((CHAIN_FREQUENCIES.size, 2, 2), dtype=complex)
        s[:, 0, 0] = 0.15 * np.exp(1j * (generator.uniform(-3, 3) + 0.2 * slope))
        s[:, 1, 1] = 0.3 * np.exp(1j * (generator.uniform(-3, 3) - 0.4 * slope))
        s[:, 1, 0] = (code + 1) / 64 * 3.0 * np.exp(-1j * np.radians(120 + 0.3 * code + 8 * slope))
        s[:, 0, 1] = 0.02 * np.exp(-1j * np.radians(40 + 5 * slope))
        networks[code] = network(s)
    return networks


def contents_file(folder, codes):
    path = folder / "contents.mem"
    path.write_text("// test contents\n" + "".join(f"{code:02x}  // {state_word(state)}\n"
                                                     for state, code in enumerate(codes)))
    return path


def channel_files(folder, codes):
    stages = stage_networks()
    vga = vga_networks(codes)
    parameters = folder / "model_params.txt"
    parameters.write_text(model_bench.parameter_text("test", CHAIN_FREQUENCIES, stages, DELAYS))
    vga_parameters = folder / "vga_params.txt"
    vga_parameters.write_text(model_bench.vga_parameter_text(
        "test", CHAIN_FREQUENCIES, {code: vga[code].s for code in vga}))
    return stages, vga, parameters, vga_parameters


@needs_icarus
def test_channel_model_matches_scikit_rf(tmp_path):
    codes = channel_codes()
    stages, vga, parameters, vga_parameters = channel_files(tmp_path, codes)
    output = model_bench.run_model(ROOT, tmp_path, parameters, (vga_parameters, contents_file(tmp_path, codes)))
    frequency, s = read_model_sparams(output)

    assert output.name == "model_rx_sparams.txt"
    assert np.allclose(frequency, CHAIN_FREQUENCIES)
    for state in range(32):
        shifter = network(cascade(stages, state))
        expected = (shifter ** vga[max(codes[state], 28)]).s
        assert np.allclose(s[state], expected, atol=1e-9, rtol=0), state_word(state)


@needs_icarus
@pytest.mark.parametrize("damage", ["vga", "contents"])
def test_channel_model_stops_on_a_damaged_file(tmp_path, damage):
    codes = channel_codes()
    _, _, parameters, vga_parameters = channel_files(tmp_path, codes)
    contents = contents_file(tmp_path, codes)
    if damage == "vga":
        vga_parameters.write_text(vga_parameters.read_text().replace("\ncode 40 ", "\n# code 40 "))
    else:
        contents.write_text(contents.read_text().replace("28  //", "2x  //"))
    with pytest.raises(BenchError, match="model stopped"):
        model_bench.run_model(ROOT, tmp_path, parameters, (vga_parameters, contents))
    log = (tmp_path / "model_rx.log").read_text()
    assert ("no code 40, which state 10111 uses" if damage == "vga" else "'2x' is not a hex word") in log


# VGA DECK

def test_vga_runs_each_code_once_and_codes_under_28_at_28():
    assert model_bench.vga_codes([63, 3, 40, 27, 63, 28]) == [28, 40, 63]


def test_vga_deck_sets_each_code_on_the_chain_grid(monkeypatch):
    monkeypatch.setenv("PDK_ROOT", "/kits")
    deck = model_bench.vga_deck(ROOT, Path("/run/header.spice"), Path("/run/cells.spice"), "ss", [29, 3, 62, 29])
    blocks = deck.split("destroy all")
    assert len(blocks) == 4
    assert "wrdata vga_code_28.dat S_1_1 S_2_1 S_1_2 S_2_2" in blocks[0]
    assert "alter vs0 dc = 0*$supply" in blocks[0] and "alter vs1 dc = 0*$supply" in blocks[0]
    assert "alter vs0 dc = 1*$supply" in blocks[1] and "alter vs1 dc = 0*$supply" in blocks[1]
    assert "alter vs17 dc = 1*$supply" in blocks[2] and "alter vs0 dc = 0*$supply" in blocks[2]
    assert "wrdata vga_code_62.dat" in blocks[2]
    assert all(BAND_ANALYSIS in block for block in blocks[:3])
    assert "* CODES" not in deck


def test_vga_deck_without_its_marker_fails(tmp_path):
    (tmp_path / "benches").mkdir()
    drivers = "".join(f"vs{line} s{line}_drive 0 dc 0\n" for line in range(18))
    (tmp_path / "benches" / "vga_codes.sp").write_text(f"Title\n{drivers}.control\n.endc\n.end\n")
    with pytest.raises(BenchError, match="CODES"):
        model_bench.vga_deck(tmp_path, Path("h"), Path("n"), "tt", [60])


def test_vga_parameter_file_lists_each_code_at_each_point():
    networks = vga_networks([28, 60])
    text = model_bench.vga_parameter_text("tt", CHAIN_FREQUENCIES, {code: networks[code].s for code in networks})
    lines = text.splitlines()
    assert lines[1] == "points 15" and lines[-1] == "end"
    code_lines = [line.split() for line in lines if line.startswith("code ")]
    assert [(int(fields[1]), int(fields[2])) for fields in code_lines] == [
        (code, point) for code in (28, 60) for point in range(15)]
    s = networks[60].s[4]
    assert [float(field) for field in code_lines[19][3:]] == pytest.approx(
        [s[0, 0].real, s[0, 0].imag, s[1, 0].real, s[1, 0].imag, s[0, 1].real, s[0, 1].imag,
         s[1, 1].real, s[1, 1].imag], abs=1e-12)


# CHANNEL ON TRANSISTORS

def test_channel_deck_runs_60_ghz_alone(monkeypatch):
    monkeypatch.setenv("PDK_ROOT", "/kits")
    deck = model_bench.rx_deck(ROOT, Path("h"), Path("n"), "tt", channel_codes(), model_bench.CHANNEL_ANALYSIS)
    assert deck.count("sp lin 1 60g 60g") == 32
    assert BAND_ANALYSIS not in deck


def write_one_point_states(folder, rows=1):
    for state in range(32):
        lines = ["frequency rx_s11 rx_s11 rx_s21 rx_s21 rx_s22 rx_s22"]
        lines += [f"{60e9 + point * 1e9:.6e} 0.1 0 {0.25 + 0.001 * state:.6e} -0.1 0.2 0" for point in range(rows)]
        (folder / f"state_{state_word(state)}.dat").write_text("\n".join(lines) + "\n")


def test_one_point_states_are_read(tmp_path):
    write_one_point_states(tmp_path)
    frequency, s = read_states(tmp_path, least_rows=1)
    assert frequency == pytest.approx([60e9])
    assert s["rx_s21"][17, 0] == pytest.approx(complex(0.267, -0.1))


def test_states_without_rows_fail(tmp_path):
    write_one_point_states(tmp_path, rows=0)
    with pytest.raises(MeasurementError, match="0 data rows"):
        read_states(tmp_path, least_rows=1)


# CHANNEL FIGURES

def transistor_s21():
    state = np.arange(32)
    return 10 ** ((-12.0 + 0.05 * np.sin(state)) / 20) * np.exp(-1j * np.radians(11.25 * state + 0.7 * np.cos(state)))


def offset(s21, gain_db, phase_deg):
    return s21 * 10 ** (np.asarray(gain_db) / 20) * np.exp(-1j * np.radians(phase_deg))


def test_equal_model_and_transistors_agree():
    figures = model_bench.channel_figures(transistor_s21(), transistor_s21())
    assert figures["rx_gain_difference_db"] == pytest.approx(0.0, abs=1e-12)
    assert figures["rx_rms_phase_difference_deg"] == pytest.approx(0.0, abs=1e-12)
    assert figures["rx_model_rms_gain_error_db"] == pytest.approx(figures["rx_transistor_rms_gain_error_db"])


def test_known_gain_and_phase_differences():
    # the model is 0.04 dB high in even states and 0.02 dB low in odd ones, and
    # lags 2 deg in half the states and leads 1 deg in the others
    state = np.arange(32)
    gain = np.where(state % 2 == 0, 0.04, -0.02)
    phase = np.where(state < 16, 2.0, -1.0)
    figures = model_bench.channel_figures(offset(transistor_s21(), gain, phase), transistor_s21())
    assert figures["rx_gain_difference_db"] == pytest.approx(0.04, abs=1e-9)
    assert figures["rx_rms_phase_difference_deg"] == pytest.approx(np.sqrt((4 + 1) / 2), abs=1e-9)
    assert figures["rx_peak_phase_difference_deg"] == pytest.approx(2.0, abs=1e-9)
    assert figures["rx_model_rms_gain_error_db"] > figures["rx_transistor_rms_gain_error_db"]


@pytest.mark.parametrize("first, second", [(0.05, -0.08), (-0.08, 0.05), (0.08, -0.05), (-0.05, 0.08)])
def test_gain_difference_is_the_largest_either_sign_or_order(first, second):
    gain = np.zeros(32)
    gain[3], gain[20] = first, second
    figures = model_bench.channel_figures(offset(transistor_s21(), gain, 0.0), transistor_s21())
    assert figures["rx_gain_difference_db"] == pytest.approx(0.08, abs=1e-9)


def test_model_gain_error_of_a_known_pattern():
    flat = 10 ** (-12 / 20) * np.exp(-1j * np.radians(11.25 * np.arange(32)))
    model = offset(flat, np.where(np.arange(32) % 2 == 0, 0.1, -0.1), 0.0)
    figures = model_bench.channel_figures(model, flat)
    assert figures["rx_model_rms_gain_error_db"] == pytest.approx(0.1, abs=1e-9)
    assert figures["rx_transistor_rms_gain_error_db"] == pytest.approx(0.0, abs=1e-9)
    assert figures["rx_transistor_rms_phase_error_deg"] == pytest.approx(0.0, abs=1e-9)


@pytest.mark.parametrize("damage", ["short", "nan", "zero"])
def test_missing_or_garbled_channel_input_fails(damage):
    model = transistor_s21()
    if damage == "short":
        model = model[:31]
    elif damage == "nan":
        model[9] = complex(np.nan, 0)
    else:
        model[9] = 0
    with pytest.raises(MeasurementError):
        model_bench.channel_figures(model, transistor_s21())
    with pytest.raises(MeasurementError):
        model_bench.channel_figures(transistor_s21(), model)
