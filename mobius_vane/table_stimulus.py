import argparse
import sys
from pathlib import Path

from .numeric_text import same_text

STATES = 32
FRAME_BITS = 11
PERIOD = 20e-9        # 50 MHz serial clock
EDGE = 100e-12
RESET_START = 5e-9
RESET_END = 25e-9
FIRST_FRAME = 40e-9
FRAME_GAP = 25e-9     # from the rise of cs_n to the fall that starts the next frame
CS_DELAY = 5e-9       # from the last falling clock edge to the rise of cs_n
READ_STEP = 20e-9
SAMPLE_DELAY = 18e-9  # from a state change to the sample of the sel lines
SHORT_STATE = 13
SHORT_BITS = 8
LONG_STATE = 22
LONG_BITS = 12

SERIAL = ("clk", "sdi")    # digital source, the rest are PWL sources

OUTPUT = Path("benches/table_rw_stimulus.spice")
SERIAL_OUTPUT = Path("benches/table_rw_serial.txt")


def pattern(state):
    """Code written to a state, 27 to 62.

    The states read back distinct units, every steering line is set in some
    states and clear in others, and one state gets 27, under the first
    steering code, which must read back as 28 units with every line clear.
    """
    return 27 + (13 * state + 17) % 36


def frames():
    """(state, code, bits) of every frame: a write to each state, then one cut short and one too long."""
    writes = [(state, pattern(state), FRAME_BITS) for state in range(STATES)]
    return writes + [(SHORT_STATE, pattern(SHORT_STATE) ^ 0x3f, SHORT_BITS),
                     (LONG_STATE, pattern(LONG_STATE) ^ 0x3f, LONG_BITS)]


def frame_bits(state, code, bits):
    """Bits shifted in by a frame, address then data, MSB first; past 11 bits they alternate."""
    word = [(state >> shift) & 1 for shift in range(4, -1, -1)] + [(code >> shift) & 1 for shift in range(5, -1, -1)]
    return [word[index] if index < FRAME_BITS else index % 2 for index in range(bits)]


def schedule():
    """Level changes of every control input as {name: [(time, level)]}, and the read timing."""
    changes = {name: [] for name in ("clk", "rst_n", "cs_n", "sdi", *(f"state{bit}" for bit in range(4, -1, -1)))}
    initial = {name: 0 for name in changes} | {"rst_n": 1, "cs_n": 1}
    changes["rst_n"] += [(RESET_START, 0), (RESET_END, 1)]

    start = FIRST_FRAME
    for frame in frames():
        bits = frame_bits(*frame)
        changes["cs_n"].append((start, 0))
        for index, bit in enumerate(bits):
            changes["sdi"].append((start + index * PERIOD, bit))
            changes["clk"] += [(start + (index + 0.5) * PERIOD, 1), (start + (index + 1) * PERIOD, 0)]
        stop = start + len(bits) * PERIOD + CS_DELAY
        changes["cs_n"].append((stop, 1))
        start = stop + FRAME_GAP

    read_start = start
    for state in range(STATES):
        for bit in range(5):
            changes[f"state{bit}"].append((read_start + state * READ_STEP, (state >> bit) & 1))
    stop_time = read_start + STATES * READ_STEP
    return initial, changes, {"read_start": read_start, "read_step": READ_STEP,
                              "sample_delay": SAMPLE_DELAY, "stop_time": stop_time}


def levels(initial, changes):
    """PWL corners from the initial level and the changes, with an edge of EDGE at each change."""
    points = [(0.0, initial)]
    level = initial
    for time, new in changes:
        if new != level:
            points += [(time, level), (time + EDGE, new)]
            level = new
    return points


def pwl_line(name, points):
    words = [f"{time * 1e9:.2f}n {'{vdd}' if level else '0'}" for time, level in points]
    lines = [f"v{name} {name} 0 pwl("]
    for first in range(0, len(words), 8):
        lines.append("+ " + " ".join(words[first:first + 8]))
    lines[-1] += ")"
    return "\n".join(lines)


def stimulus():
    initial, changes, timing = schedule()
    parts = ["* Control inputs of the table_rw bench, written by python3 -m mobius_vane.table_stimulus"]
    parts += [pwl_line(name, levels(initial[name], changes[name])) for name in changes if name not in SERIAL]
    parts += [f".csparam {name} = {value:.6g}" for name, value in timing.items()]
    return "\n".join(parts) + "\n"


def serial_rows(initial, changes):
    """(time, levels of SERIAL) at the start and at every time that one of them changes."""
    level = {name: initial[name] for name in SERIAL}
    rows = [(0.0, tuple(level.values()))]
    for time in sorted({time for name in SERIAL for time, _ in changes[name]}):
        for name in SERIAL:
            level[name] = next((new for when, new in changes[name] if when == time), level[name])
        if tuple(level.values()) != rows[-1][1]:
            rows.append((time, tuple(level.values())))
    return rows


def serial_stimulus():
    """d_source vectors of the serial clock and data, one line per change."""
    initial, changes, _ = schedule()
    lines = [f"* {' '.join(SERIAL)} of the table_rw bench, written by python3 -m mobius_vane.table_stimulus"]
    lines += [f"{time:.6e} " + " ".join(f"{level}s" for level in row) for time, row in serial_rows(initial, changes)]
    return "\n".join(lines) + "\n"


def main(argv=None):
    parser = argparse.ArgumentParser(description="Write the control inputs of the table_rw bench.")
    parser.add_argument("--output", type=Path, default=OUTPUT, help="PWL sources")
    parser.add_argument("--serial-output", type=Path, default=SERIAL_OUTPUT, help="d_source vectors of clk and sdi")
    parser.add_argument("--check", action="store_true", help="exit 1 if an output differs from what would be written, numbers compared as numbers")
    args = parser.parse_args(argv)
    files = {args.output: stimulus(), args.serial_output: serial_stimulus()}
    if args.check:
        stale = [path for path, text in files.items() if not path.is_file() or not same_text(path.read_text(), text)]
        for path in stale:
            print(f"{path} is not what python3 -m mobius_vane.table_stimulus writes", file=sys.stderr)
        return 1 if stale else 0
    for path, text in files.items():
        path.write_text(text)
    return 0


if __name__ == "__main__":
    sys.exit(main())
