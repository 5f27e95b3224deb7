import math
import sys
from pathlib import Path

from .compression_report import (COMPRESSION_DB, POWER_TOLERANCE_DB, REFERENCE_OHM,
                                  ReportError, dbm, finite, fundamental, read_waveform)
from .report_cli import run_report

SUMMARY_FILE = "vga_compression.txt"
WAVEFORM_FILE = "vga_compression.dat"
POWERS_DBM = (-16, -15)
SETTLED_DB = 0.05
SMALL_SIGNAL_TOLERANCE_DB = 0.5


def power_name(power):
    return f"m{-power:g}" if power < 0 else f"{power:g}"


# SUMMARY FILE

def read_summary(path):
    if not path.is_file():
        raise ReportError(f"{path} is missing")
    summary = {"windows": {}}
    for number, line in enumerate(path.read_text().splitlines(), start=1):
        words = line.split()
        if not words:
            continue
        key = words[0]
        try:
            if key in ("frequency_hz", "ac_gain_db") and len(words) == 2:
                summary[key] = finite(float(words[1]))
            elif key == "window" and len(words) == 5:
                power = finite(float(words[1]))
                if power in summary["windows"]:
                    raise ReportError(f"{path} gives {power:g} dBm twice")
                summary["windows"][power] = tuple(finite(float(word)) for word in words[2:])
            else:
                raise ValueError
        except ValueError:
            raise ReportError(f"{path}:{number}: cannot read '{line}'") from None

    for key in ("frequency_hz", "ac_gain_db"):
        if key not in summary:
            raise ReportError(f"{path} has no {key} line")
    if summary["frequency_hz"] <= 0:
        raise ReportError(f"{path} gives a frequency of {summary['frequency_hz']} Hz")
    for power in POWERS_DBM:
        if power not in summary["windows"]:
            raise ReportError(f"{path} has no window at {power} dBm")
        start, middle, end = summary["windows"][power]
        if not 0 <= start < middle < end or not math.isclose(middle - start, end - middle):
            raise ReportError(f"{path}: the windows at {power} dBm are not two in a row "
                              f"of one length")
    return summary


# GAIN OF ONE WINDOW

def window_peak(time, values, start, end, frequency, name):
    """Fundamental's peak amplitude over the whole periods that end at end.

    fundamental fits the last half of the samples that it is given, so it gets
    as many samples again in front of the window.
    """
    slack = 0.25 / frequency
    if time[0] > 2 * start - end + slack or time[-1] < end - slack:
        raise ReportError(f"{name} does not cover {2 * start - end:.4g} to {end:.4g} s")
    inside = (time >= 2 * start - end) & (time <= end)
    return fundamental(time[inside], values[inside], frequency, name)


def window_gain(waveform, start, end, frequency, name):
    """Available power of the source in dBm and the transducer gain in dB."""
    time, source, output = waveform
    source_peak = window_peak(time, source, start, end, frequency, name)
    output_peak = window_peak(time, output, start, end, frequency, name)
    if source_peak <= 0 or output_peak <= 0:
        raise ReportError(f"{name} has no signal at {frequency:g} Hz")

    # the source column is the open-circuit voltage, twice the incident wave
    available = source_peak ** 2 / (8 * REFERENCE_OHM)
    delivered = output_peak ** 2 / (2 * REFERENCE_OHM)
    return dbm(available), 10 * math.log10(delivered / available)


# FIGURES

def report_lines(folder):
    folder = Path(folder)
    summary = read_summary(folder / SUMMARY_FILE)
    waveform = read_waveform(folder / WAVEFORM_FILE)
    frequency = summary["frequency_hz"]

    gains = {}
    changes = {}
    for power in POWERS_DBM:
        start, middle, end = summary["windows"][power]
        name = f"{WAVEFORM_FILE} at {power} dBm"
        check_power, check_gain = window_gain(waveform, start, middle, frequency, name)
        read_power, read_gain = window_gain(waveform, middle, end, frequency, name)
        for measured in (check_power, read_power):
            if abs(measured - power) > POWER_TOLERANCE_DB:
                raise ReportError(f"{name}: the source carries {measured:.2f} dBm")
        changes[power] = read_gain - check_gain
        if abs(changes[power]) > SETTLED_DB:
            raise ReportError(f"{name}: the gain moves {changes[power]:+.3f} dB from "
                              f"{start:.4g} to {end:.4g} s, more than {SETTLED_DB} dB")
        gains[power] = read_gain

    ac_gain = summary["ac_gain_db"]
    small_signal_error = abs(gains[-16] - ac_gain)
    if small_signal_error > SMALL_SIGNAL_TOLERANCE_DB:
        raise ReportError(f"the gain at -16 dBm is {gains[-16]:.2f} dB against "
                          f"{ac_gain:.2f} dB from AC")
    drop = ac_gain - gains[-15]

    lines = [f"ac_gain_db = {ac_gain:.4f}"]
    for power in POWERS_DBM:
        lines.append(f"gain_{power_name(power)}_db = {gains[power]:.4f}")
    for power in POWERS_DBM:
        lines.append(f"window_change_{power_name(power)}_db = {abs(changes[power]):.4f}")
    lines.append(f"small_signal_error_db = {small_signal_error:.4f}")
    lines.append(f"gain_drop_db = {drop:.4f}")
    lines.append(f"input_p1db_above_m15 = {int(drop < COMPRESSION_DB)}")
    return lines


def main(arguments=None):
    arguments = sys.argv[1:] if arguments is None else arguments
    return run_report("vga_compression_report", arguments[0] if arguments else None, report_lines)


if __name__ == "__main__":
    sys.exit(main())
