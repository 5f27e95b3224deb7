import os
import subprocess
import sys
from pathlib import Path

import numpy as np

from .decks import BenchError, bench_deck, insert_at_marker, run_deck, run_text
from .figures import (frequency_index, gain_errors, least_return_loss, magnitude_db, phase_errors, relative_phase,
                      rms, stage_figures, wrap_180)
from .gain_table import CONTENTS, TableError, read_contents
from .rx_bench import BAND_ANALYSIS, read_states, rx_deck, steering_alters, steering_drivers
from .sparams import MeasurementError, read_chain, read_model_sparams, read_stage, read_wrdata
from .vga_report import FIRST_CODE, code_file, read_code

# STAGES IN SIGNAL ORDER
# name, bit, nominal step in degrees
STAGES = [
    ("pi180", 4, 180.0),
    ("tee45", 2, 45.0),
    ("tee11", 0, 11.25),
    ("tee22", 1, 22.5),
    ("pi90", 3, 90.0),
]
MODEL_SOURCES = ["model/two_port.sv", "model/mobius_vane.sv", "model/mobius_vane_sweep.sv"]
CHANNEL_SOURCES = ["model/two_port.sv", "model/mobius_vane.sv", "model/mobius_vane_rx.sv", "model/mobius_vane_sweep.sv"]


# SWITCHING DELAY
# Each stage wrapper alone takes its bit through a buffer, rising at 2 ns and
# falling at 22 ns. The bit's delay is the longest time that any gate of the
# stage takes to settle within 10% of the supply from its final level after
# the drive's midpoint, on either edge, as the sign-off's switching row counts it.
# The step is capped at 50 ps, as in the switching bench.
EDGES_NS = {"rise": 2.025, "fall": 22.025}
WINDOW_NS = 19.9
BAND = 0.1

SWITCHING_DECK = """Mobius-Vane model bench, {stage} switching at {corner}
.include "{header}"
.include "{netlist}"
.include "{root}/circuits/mobius_vane.spice"
.include "{cells}"

vdd vdd 0 {{vdd}}
vss vss 0 0
vbit bit_drive 0 pwl(0 0 2n 0 2.05n {{vdd}} 22n {{vdd}} 22.05n 0)
xbuf bit bit_drive vdd vss sg13g2_buf_1
rport_in rf_in 0 50
rport_out rf_out 0 50
xdut rf_in rf_out bit vdd vss {stage}_stage

.control
save v(vdd) {probes}
tran 10p 42n 0 50p
set wr_singlescale
set wr_vecnames
wrdata gates.dat v(vdd) {probes}
.endc
.end
"""


def stage_gates(name):
    if name.startswith("pi"):
        return ["gate_hp_in", "gate_hp_out", "gate_lp_in", "gate_lp_out"]
    return ["gate_bypass", "gate_shunt"]


def switching_deck(root, name, header, netlist, corner):
    cells = Path(os.path.expandvars("$PDK_ROOT/ihp-sg13g2/libs.ref/sg13g2_stdcell/spice/sg13g2_stdcell.spice"))
    if "$" in str(cells):
        raise BenchError("PDK_ROOT is not set")
    probes = " ".join(f"v(xdut.xcore.{gate})" for gate in stage_gates(name))
    return SWITCHING_DECK.format(stage=name, corner=corner, header=header, netlist=netlist, root=root,
                                 cells=cells, probes=probes)


def settling_time(time, voltage, start, stop, supply):
    """Time from start until the voltage last leaves the 10% band around the rail that it ends on."""
    window = (time >= start) & (time <= stop)
    if np.count_nonzero(window) < 2:
        raise BenchError(f"fewer than 2 points from {start:g} to {stop:g} s")
    t = time[window]
    v = voltage[window]
    rail = supply if abs(v[-1] - supply) < abs(v[-1]) else 0.0
    band = BAND * supply
    if abs(v[-1] - rail) > band:
        raise BenchError(f"ends at {v[-1]:.3f} V, not within {band:.3f} V of a rail")
    outside = np.flatnonzero(np.abs(v - rail) > band)
    if outside.size == 0:
        raise BenchError("did not move on its edge")
    last = outside[-1]
    if last + 1 >= t.size:
        raise BenchError("did not settle in its window")

    # crossing of the band edge between the last point outside and the next
    edge = rail + band if v[last] > rail else rail - band
    share = (v[last] - edge) / (v[last] - v[last + 1])
    return t[last] + share * (t[last + 1] - t[last]) - start


def stage_delay_ps(vectors, name):
    supply = float(np.median(vectors["v(vdd)"]))
    if not np.isfinite(supply) or supply <= 0:
        raise BenchError(f"{name}: supply of {supply} V")
    time = vectors["time"]
    worst = 0.0
    for gate in stage_gates(name):
        probe = f"v(xdut.xcore.{gate})"
        if probe not in vectors:
            raise BenchError(f"{name}: {probe} is missing from the switching run")
        for edge, start_ns in EDGES_NS.items():
            try:
                settle = settling_time(time, vectors[probe], start_ns * 1e-9, (start_ns + WINDOW_NS) * 1e-9, supply)
            except BenchError as error:
                raise BenchError(f"{name}: {gate} on the {edge} edge {error}") from None
            worst = max(worst, settle)
    return 1e12 * worst


def run_switching(root, run_folder, name, header, netlist, corner):
    folder = run_text(run_folder / f"switching_{name}", switching_deck(root, name, header, netlist, corner),
                      f"switching_{name}")
    try:
        vectors = read_wrdata(folder / "gates.dat", scale="time")
    except MeasurementError as error:
        raise BenchError(f"switching_{name}: {error}") from None
    return stage_delay_ps(vectors, name)


# VGA AT THE TABLE'S CODES
# benches/vga_codes.sp holds the stage alone. Each code that the contents use
# sets its steering lines and runs on the chain's grid, and every word under
# 28 runs at 28, whose lines it shares.
CODES_MARKER = "* CODES"

CODE_BLOCK = """{lines}
{analysis}
wrdata {name} S_1_1 S_2_1 S_1_2 S_2_2
destroy all
"""


def vga_codes(codes):
    return sorted({max(code, FIRST_CODE) for code in codes})


def vga_deck(root, header, netlist, corner, codes):
    deck = bench_deck(root, "vga_codes", header, netlist, corner)
    driver_count = steering_drivers(deck)
    blocks = [CODE_BLOCK.format(lines=steering_alters(code, driver_count), analysis=BAND_ANALYSIS,
                                name=code_file(".", code).name) for code in vga_codes(codes)]
    return insert_at_marker(deck, "vga_codes", CODES_MARKER, "\n".join(blocks))


def run_vga(root, run_folder, header, netlist, corner, codes):
    """The VGA's S-parameters s[point, 2, 2] at each code that the contents use."""
    folder = run_text(run_folder / "vga_codes", vga_deck(root, header, netlist, corner, codes), "vga_codes")
    return {code: read_code(folder, code) for code in vga_codes(codes)}


# PARAMETER FILES

def grid_lines(frequency):
    return [f"points {len(frequency)}"] + [f"frequency {point} {value:.9e}" for point, value in enumerate(frequency)]


def two_port_fields(s):
    return " ".join(f"{value.real:.12e} {value.imag:.12e}" for value in (s[0, 0], s[1, 0], s[0, 1], s[1, 1]))


def parameter_text(corner, frequency, stage_networks, delays_ps):
    lines = [f"# Mobius-Vane model parameters at {corner}, written by the model bench"] + grid_lines(frequency)
    lines += [f"delay {bit} {delays_ps[bit]:.3f}" for bit in range(5)]
    for name, _, _ in STAGES:
        for state, network in enumerate(stage_networks[name]):
            lines += [f"stage {name} {state} {point} {two_port_fields(network.s[point])}"
                      for point in range(len(frequency))]
    lines.append("end")
    return "\n".join(lines) + "\n"


def vga_parameter_text(corner, frequency, vga_s):
    """The VGA's file from its S-parameters s[point, 2, 2] by code."""
    lines = [f"# VGA stage at {corner}, written by the model bench"] + grid_lines(frequency)
    for code in sorted(vga_s):
        lines += [f"code {code} {point} {two_port_fields(vga_s[code][point])}" for point in range(len(frequency))]
    lines.append("end")
    return "\n".join(lines) + "\n"


# MODEL RUN
# The sweep runs the phase shifter's model, or with channel given as the VGA
# file and the table contents, the receive channel's.

def run_model(root, run_folder, parameters, channel=None):
    name = "model" if channel is None else "model_rx"
    compiled = run_folder / f"{name}.vvp"
    output = run_folder / f"{name}_sparams.txt"
    if output.exists():
        output.unlink()
    log = run_folder / f"{name}.log"
    if channel is None:
        sources, define, files = MODEL_SOURCES, [], []
    else:
        sources, define, files = CHANNEL_SOURCES, ["-DCHANNEL"], [f"+vga={channel[0]}", f"+contents={channel[1]}"]
    with log.open("w") as stream:
        build = subprocess.run(["iverilog", "-g2012", *define, "-s", "mobius_vane_sweep", "-o", str(compiled),
                                *(str(root / source) for source in sources)],
                               stdout=stream, stderr=subprocess.STDOUT)
        if build.returncode != 0:
            raise BenchError(f"iverilog exited with status {build.returncode}, see {log}")
        run = subprocess.run(["vvp", "-n", str(compiled), f"+params={parameters}", *files, f"+out={output}"],
                             stdout=stream, stderr=subprocess.STDOUT)
    if run.returncode != 0:
        raise BenchError(f"the model stopped with status {run.returncode}, see {log}")
    return output


# CHANNEL ON TRANSISTORS
# benches/rx.sp with the contents' codes, at 60 GHz alone.
CHANNEL_ANALYSIS = "sp lin 1 60g 60g"


def run_channel(root, run_folder, header, netlist, corner, codes):
    """S21 of the 32 states at 60 GHz."""
    folder = run_text(run_folder / "rx", rx_deck(root, header, netlist, corner, codes, CHANNEL_ANALYSIS), "rx")
    frequency, s = read_states(folder, least_rows=1)
    return s["rx_s21"][:, frequency_index(frequency)]


# FIGURES

def model_figures(frequency, chain_s, model_s, stage_networks, delays_ps):
    center = frequency_index(frequency)
    chain_s21 = chain_s[:, center, 1, 0]
    model_s21 = model_s[:, center, 1, 0]
    difference = wrap_180(np.degrees(np.angle(model_s21 * np.conj(chain_s21))))

    figures = {
        "rms_phase_difference_deg": rms(difference),
        "peak_phase_difference_deg": float(np.max(np.abs(difference))),
        "model_rms_phase_error_deg": rms(phase_errors(relative_phase(model_s21))),
        "chain_rms_phase_error_deg": rms(phase_errors(relative_phase(chain_s21))),
        "cascade_input_return_loss_db": least_return_loss(frequency, model_s[:, :, 0, 0])[0],
        "cascade_output_return_loss_db": least_return_loss(frequency, model_s[:, :, 1, 1])[0],
    }
    for name, _, nominal in STAGES:
        state0, state1 = stage_networks[name]
        step = stage_figures(frequency, state0.s, state1.s, nominal)
        figures[f"stage_step_error_{name}_deg"] = step["phase_step_error_deg"]
    for bit in sorted(delays_ps, reverse=True):
        figures[f"delay_bit{bit}_ps"] = delays_ps[bit]
    return figures


def channel_figures(model_s21, transistor_s21):
    """Figures of the channel's model against the channel on transistors from the 32 states' S21 at 60 GHz."""
    model_gain = gain_errors(model_s21)
    transistor_gain = gain_errors(transistor_s21)
    gain_difference = magnitude_db(model_s21) - magnitude_db(transistor_s21)
    phase_difference = wrap_180(np.degrees(np.angle(model_s21 * np.conj(transistor_s21))))
    return {
        "rx_gain_difference_db": float(np.max(np.abs(gain_difference))),
        "rx_rms_phase_difference_deg": rms(phase_difference),
        "rx_peak_phase_difference_deg": float(np.max(np.abs(phase_difference))),
        "rx_model_rms_gain_error_db": rms(model_gain),
        "rx_transistor_rms_gain_error_db": rms(transistor_gain),
        "rx_model_rms_phase_error_deg": rms(phase_errors(relative_phase(model_s21))),
        "rx_transistor_rms_phase_error_deg": rms(phase_errors(relative_phase(transistor_s21))),
    }


def check_same_grid(frequency, other, what):
    if other.shape != frequency.shape or np.any(np.abs(other - frequency) > 1.0):
        raise BenchError(f"{what}: frequency grid differs from the chain's")


# BENCH

def run_bench(root, run_folder, header, netlist, corner):
    stage_networks = {}
    delays_ps = {}
    for name, bit, _ in STAGES:
        folder = run_deck(root, run_folder, f"stage_{name}", header, netlist, corner)
        _, networks = read_stage(folder)
        stage_networks[name] = networks
        delays_ps[bit] = run_switching(root, run_folder, name, header, netlist, corner)

    folder = run_deck(root, run_folder, "chain", header, netlist, corner)
    frequency, chain_networks = read_chain(folder)
    chain_s = np.stack([network.s for network in chain_networks])
    for name, networks in stage_networks.items():
        check_same_grid(frequency, networks[0].f, f"stage_{name}")

    parameters = run_folder / "model_params.txt"
    parameters.write_text(parameter_text(corner, frequency, stage_networks, delays_ps))
    model_frequency, model_s = read_model_sparams(run_model(root, run_folder, parameters))
    check_same_grid(frequency, model_frequency, "model_sparams.txt")
    figures = model_figures(frequency, chain_s, model_s, stage_networks, delays_ps)

    # receive channel
    contents = root / CONTENTS
    codes = read_contents(contents)
    vga_s = {}
    for code, (vga_frequency, s) in run_vga(root, run_folder, header, netlist, corner, codes).items():
        check_same_grid(frequency, vga_frequency, f"vga_codes code {code}")
        vga_s[code] = s
    vga_parameters = run_folder / "vga_params.txt"
    vga_parameters.write_text(vga_parameter_text(corner, frequency, vga_s))
    rx_frequency, rx_s = read_model_sparams(run_model(root, run_folder, parameters, (vga_parameters, contents)))
    check_same_grid(frequency, rx_frequency, "model_rx_sparams.txt")
    transistor_s21 = run_channel(root, run_folder, header, netlist, corner, codes)
    figures.update(channel_figures(rx_s[:, frequency_index(rx_frequency), 1, 0], transistor_s21))
    return figures


def main():
    names = ["SIGNOFF_DIR", "SIGNOFF_HEADER", "SIGNOFF_NETLIST"]
    missing = [name for name in names if not os.environ.get(name)]
    if missing:
        print(f"model_bench: {' '.join(missing)} not set; run it as a sign-off command bench", file=sys.stderr)
        return 2
    root = Path.cwd()
    run_folder = Path(os.environ["SIGNOFF_DIR"])
    corner = os.environ.get("SIGNOFF_CORNER", "unknown corner")
    try:
        figures = run_bench(root, run_folder, Path(os.environ["SIGNOFF_HEADER"]),
                            Path(os.environ["SIGNOFF_NETLIST"]), corner)
    except (BenchError, MeasurementError, TableError) as error:
        print(f"model_bench: {error}", file=sys.stderr)
        return 1
    for name, value in figures.items():
        if not np.isfinite(value):
            print(f"model_bench: figure {name} is not finite", file=sys.stderr)
            return 1
        print(f"{name} = {value:.6f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
