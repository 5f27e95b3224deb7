import argparse
import re
import sys
from pathlib import Path

import numpy as np

from .figures import CENTER_FREQUENCY, STATE_COUNT, frequency_index, magnitude_db
from .sparams import MeasurementError, read_chain, state_word
from .vga_report import CODE_COUNT, TOP_CODE, read_codes

FIXED_UNITS = 28
PAIR_UNITS = 2
PAIR_COUNT = 17
LINE_COUNT = PAIR_COUNT + 1
CONTENTS = Path("rtl/gain_table_reset.mem")
WORD = re.compile(r"^[0-9a-fA-F]{1,2}$")


class TableError(Exception):
    """A contents file or a cascade that cannot give a table."""


# STEERING DECODE
# steer0 is the 1-unit cell and steer1..steer17 the 2-unit cells in
# thermometer order, above 28 units that are always on. Every code under 28
# sets no line.

def steering_lines(code):
    """The 18 steering lines for gain code k, steer17 first."""
    if not 0 <= code <= TOP_CODE:
        raise TableError(f"gain code {code} is outside 0 to {TOP_CODE}")
    above = max(code - FIXED_UNITS, 0)
    pairs = [1 if above // PAIR_UNITS >= line else 0 for line in range(PAIR_COUNT, 0, -1)]
    return tuple(pairs) + (above % PAIR_UNITS,)


def units(lines):
    """Units sent to the output by the 18 steering lines, steer17 first."""
    if len(lines) != LINE_COUNT or any(line not in (0, 1) for line in lines):
        raise TableError(f"steering lines {lines} are not {LINE_COUNT} bits")
    return FIXED_UNITS + PAIR_UNITS * sum(lines[:PAIR_COUNT]) + lines[PAIR_COUNT]


# CONTENTS FILE
# $readmemh text: one two-digit hex word a line, state 00000 first, and
# comment lines starting with //.

def read_contents(path=CONTENTS):
    path = Path(path)
    if not path.is_file():
        raise TableError(f"{path}: contents file not found")
    codes = []
    for number, line in enumerate(path.read_text().splitlines(), 1):
        text = line.split("//", 1)[0].strip()
        if not text:
            continue
        if not WORD.match(text):
            raise TableError(f"{path}:{number}: '{line.strip()}' is not a hex word")
        code = int(text, 16)
        if code > TOP_CODE:
            raise TableError(f"{path}:{number}: {code} is above {TOP_CODE}")
        codes.append(code)
    if len(codes) != STATE_COUNT:
        raise TableError(f"{path}: {len(codes)} words, {STATE_COUNT} are needed")
    return codes


RESET_TITLE = "Reset contents of gain_table"
SERIAL_TITLE = "Contents of gain_table for its serial port"


def contents_text(codes, source, title=RESET_TITLE):
    if len(codes) != STATE_COUNT:
        raise TableError(f"{len(codes)} codes, {STATE_COUNT} are needed")
    lines = [f"// {title}, written by make table (python3 -m mobius_vane.gain_table)",
             f"// from {source}. One gain code a line, state 00000 first."]
    lines += [f"{code:02x}  // {state_word(state)}" for state, code in enumerate(codes)]
    return "\n".join(lines) + "\n"


# CASCADE
# Two-ports at one frequency: s has shape (..., 2, 2). The cascade of a then b
# between 50 ohm ports is
#   S21 = a21 b21 / (1 - a22 b11)
# with the reflections of the joined network following from the same loop.

def cascade(a, b):
    loop = 1.0 - a[..., 1, 1] * b[..., 0, 0]
    if np.any(np.abs(loop) < 1e-9):
        raise TableError("the cascade has a loop gain of one")
    s = np.empty(np.broadcast_shapes(a.shape, b.shape), dtype=complex)
    s[..., 0, 0] = a[..., 0, 0] + a[..., 0, 1] * a[..., 1, 0] * b[..., 0, 0] / loop
    s[..., 0, 1] = a[..., 0, 1] * b[..., 0, 1] / loop
    s[..., 1, 0] = a[..., 1, 0] * b[..., 1, 0] / loop
    s[..., 1, 1] = b[..., 1, 1] + b[..., 0, 1] * b[..., 1, 0] * a[..., 1, 1] / loop
    return s


def choose_codes(shifter, amplifier):
    """Gain code of every state from the shifter's 32 two-ports and the VGA's 64.

    Every state is brought as near as the codes allow to the gain of the
    lossiest state at the top code, less one step of that state.
    shifter: (32, 2, 2), amplifier: (64, 2, 2), both at one frequency.
    Returns the codes and the gains in dB of every state at every code.
    """
    shifter = np.asarray(shifter, dtype=complex)
    amplifier = np.asarray(amplifier, dtype=complex)
    if shifter.shape != (STATE_COUNT, 2, 2):
        raise TableError(f"shifter two-ports of shape {shifter.shape}, ({STATE_COUNT}, 2, 2) are needed")
    if amplifier.shape != (CODE_COUNT, 2, 2):
        raise TableError(f"amplifier two-ports of shape {amplifier.shape}, ({CODE_COUNT}, 2, 2) are needed")
    if not (np.all(np.isfinite(shifter)) and np.all(np.isfinite(amplifier))):
        raise TableError("a two-port is not finite")

    gain = magnitude_db(cascade(shifter[:, None], amplifier[None, :])[..., 1, 0].ravel()).reshape(
        STATE_COUNT, CODE_COUNT)
    lossiest = int(np.argmin(gain[:, TOP_CODE]))
    target = gain[lossiest, TOP_CODE - 1]
    codes = [int(np.argmin(np.abs(row - target))) for row in gain]
    return codes, gain


# INPUTS

def shifter_two_ports(folder, frequency=CENTER_FREQUENCY):
    try:
        frequencies, networks = read_chain(folder)
    except MeasurementError as error:
        raise TableError(str(error)) from None
    index = frequency_index(frequencies, frequency)
    return np.stack([network.s[index] for network in networks])


def amplifier_two_ports(folder, frequency=CENTER_FREQUENCY):
    """The VGA's 64 two-ports at one frequency from a run folder of vga_sparams."""
    try:
        frequencies, s = read_codes(folder)
    except MeasurementError as error:
        raise TableError(str(error)) from None
    return s[:, frequency_index(frequencies, frequency)]


def main(argv=None):
    parser = argparse.ArgumentParser(
        prog="python3 -m mobius_vane.gain_table",
        description="Gain table contents from the receive path's two-ports at 60 GHz: the reset contents, or "
                    "with --serial the contents that a chip following another view of the switches gets "
                    "through the serial port.")
    parser.add_argument("--chain", required=True, type=Path, help="run folder of the chain bench at one corner")
    parser.add_argument("--vga", required=True, type=Path, help="run folder of the vga_sparams bench at one corner")
    parser.add_argument("--source", default="",
                        help="words naming the runs and their revision, for the file's header "
                             "(default: the two run folders)")
    parser.add_argument("--serial", action="store_true",
                        help="head the file as contents to write through the serial port, not as the reset")
    parser.add_argument("--output", type=Path, default=CONTENTS, help=f"file to write (default {CONTENTS})")
    arguments = parser.parse_args(argv)

    source = arguments.source.strip() or f"{arguments.chain} and {arguments.vga}"
    title = SERIAL_TITLE if arguments.serial else RESET_TITLE
    try:
        codes, gain = choose_codes(shifter_two_ports(arguments.chain), amplifier_two_ports(arguments.vga))
        text = contents_text(codes, source, title)
    except (TableError, MeasurementError) as error:
        print(f"gain_table: {error}", file=sys.stderr)
        return 1

    arguments.output.write_text(text)
    chosen = gain[np.arange(STATE_COUNT), codes]
    print(f"codes {min(codes)} to {max(codes)}, gains {chosen.min():.3f} to {chosen.max():.3f} dB, "
          f"spread {chosen.max() - chosen.min():.3f} dB, written to {arguments.output}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
