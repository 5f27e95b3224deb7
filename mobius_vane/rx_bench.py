import argparse
import os
import re
import sys
from pathlib import Path

import numpy as np

from .decks import BenchError, bench_deck, insert_at_marker, run_deck, run_text
from .figures import (STATE_COUNT, frequency_index, gain_errors, least_return_loss, magnitude_db, phase_errors,
                      relative_phase, rms)
from .gain_table import CONTENTS, TableError, read_contents, steering_lines
from .mismatch import CountError, read_figure
from .sparams import MeasurementError, read_chain, read_wrdata, state_word

VECTORS = ("rx_s11", "rx_s21", "rx_s22")
MARKER = "* STATES"
DRIVER = re.compile(r"^vs(\d+)\s", re.MULTILINE)
BAND_ANALYSIS = "sp lin 15 57g 64g"

STATE_BLOCK = """{bits}
{lines}
{analysis}
let rx_s11 = s_1_1
let rx_s21 = s_2_1
let rx_s22 = s_2_2
wrdata state_{word}.dat rx_s11 rx_s21 rx_s22
destroy all
"""


# DECK
# The sign-off's header and cells go in front of benches/rx.sp, and each state
# sets its bits and the steering lines of its gain code.

def steering_alters(code, driver_count):
    """Alters of the steering drivers for a gain code; the table's lines come highest first."""
    levels = steering_lines(code)
    if len(levels) != driver_count:
        raise BenchError(f"the table gives {len(levels)} steering lines for code {code}, "
                         f"the deck drives {driver_count}")
    top = len(levels) - 1
    return "\n".join(f"alter vs{top - index} dc = {level}*$supply" for index, level in enumerate(levels))


def state_lines(codes, driver_count, analysis=BAND_ANALYSIS):
    """Bit and steering alters of every state, each followed by the analysis."""
    blocks = []
    for state, code in enumerate(codes):
        word = state_word(state)
        bits = "\n".join(f"alter vb{4 - index} dc = {digit}*$supply" for index, digit in enumerate(word))
        lines = steering_alters(code, driver_count)
        blocks.append(STATE_BLOCK.format(bits=bits, lines=lines, analysis=analysis, word=word))
    return "\n".join(blocks)


def steering_drivers(deck):
    """Count of the deck's steering drivers, which must be vs0 up without a gap."""
    numbers = sorted(int(number) for number in DRIVER.findall(deck))
    if not numbers or numbers != list(range(len(numbers))):
        raise BenchError(f"the deck drives steering lines {numbers}, not vs0 up without a gap")
    return len(numbers)


def rx_deck(root, header, netlist, corner, codes, analysis=BAND_ANALYSIS):
    deck = bench_deck(root, "rx", header, netlist, corner)
    return insert_at_marker(deck, "rx", MARKER, state_lines(codes, steering_drivers(deck), analysis))


def core_current(log_path):
    """The PTAT core's current in uA that the deck echoes once."""
    try:
        return read_figure(Path(log_path), "core_current_ua")
    except CountError as error:
        raise MeasurementError(str(error)) from None


# FIGURES
# Gain error is each state's gain less the mean of the 32 states, and phase
# error the phase behind state 00000 less 11.25 degrees a state, both at 60 GHz.

def read_states(folder, least_rows=2):
    frequency = None
    columns = {name: [] for name in VECTORS}
    for state in range(STATE_COUNT):
        vectors = read_wrdata(Path(folder) / f"state_{state_word(state)}.dat", least_rows=least_rows)
        if frequency is None:
            frequency = vectors["frequency"]
        elif vectors["frequency"].shape != frequency.shape or np.any(vectors["frequency"] != frequency):
            raise MeasurementError(f"state {state_word(state)} has another frequency grid")
        for name in VECTORS:
            if name not in vectors or not np.iscomplexobj(vectors[name]):
                raise MeasurementError(f"state {state_word(state)} has no complex {name}")
            columns[name].append(vectors[name])
    return frequency, {name: np.array(rows) for name, rows in columns.items()}


def rx_figures(frequency, s, shifter_frequency, shifter_s):
    """Figures of the channel, and of the phase shifter alone beside them."""
    point = frequency_index(frequency)
    rx = s["rx_s21"][:, point]
    shifter = shifter_s[:, frequency_index(shifter_frequency), 1, 0]
    gain = magnitude_db(rx)
    rx_phase = rms(phase_errors(relative_phase(rx)))
    shifter_phase = rms(phase_errors(relative_phase(shifter)))
    return {
        "rms_gain_error_db": rms(gain_errors(rx)),
        "rms_phase_error_deg": rx_phase,
        "shifter_rms_phase_error_deg": shifter_phase,
        "phase_error_change_deg": rx_phase - shifter_phase,
        "shifter_rms_gain_error_db": rms(gain_errors(shifter)),
        "gain_spread_db": float(gain.max() - gain.min()),
        "mean_gain_db": float(gain.mean()),
        "input_return_loss_db": least_return_loss(frequency, s["rx_s11"])[0],
        "output_return_loss_db": least_return_loss(frequency, s["rx_s22"])[0],
    }


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python3 -m mobius_vane.rx_bench",
                                     description="Receive channel bench: the 32 states with the table's gain codes.")
    parser.add_argument("--contents", type=Path, default=CONTENTS,
                        help=f"table contents to run, relative to the project's root (default: {CONTENTS})")
    arguments = parser.parse_args(argv)
    try:
        folder = Path(os.environ["SIGNOFF_DIR"])
        header = os.environ["SIGNOFF_HEADER"]
        netlist = os.environ["SIGNOFF_NETLIST"]
        corner = os.environ.get("SIGNOFF_CORNER", "unknown")
    except KeyError as error:
        print(f"rx_bench: {error.args[0]} is not set", file=sys.stderr)
        return 1
    root = Path.cwd()
    try:
        codes = read_contents(root / arguments.contents)
        folder = run_text(folder / "rx", rx_deck(root, header, netlist, corner, codes), "rx")
        current = core_current(folder / "run.log")
        chain = run_deck(root, folder.parent, "chain", header, netlist, corner)
        shifter_frequency, networks = read_chain(chain)
        shifter_s = np.stack([network.s for network in networks])
        figures = rx_figures(*read_states(folder), shifter_frequency, shifter_s)
    except (BenchError, MeasurementError, TableError) as error:
        print(f"rx_bench: {error}", file=sys.stderr)
        return 1
    print(f"least_code = {min(codes)}")
    print(f"largest_code = {max(codes)}")
    print(f"core_current_ua = {current:.6g}")
    for name, value in figures.items():
        print(f"{name} = {value:.6g}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
