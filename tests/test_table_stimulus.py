import math
import re
from pathlib import Path

import pytest

from mobius_vane import table_stimulus
from mobius_vane.gain_table import steering_lines, units
from mobius_vane.numeric_text import same_text
from mobius_vane.table_stimulus import (EDGE, FRAME_BITS, LONG_STATE, PERIOD, SERIAL, SHORT_STATE, STATES, levels,
                                        main, pattern, schedule, serial_stimulus, stimulus)

ROOT = Path(__file__).resolve().parents[1]


def waveforms(text):
    """PWL corners of every source in a stimulus file as {node: [(time, volts)]}, with vdd at 1."""
    sources = {}
    for match in re.finditer(r"^v(\w+) (\w+) 0 pwl\((.*?)\)", text.replace("\n+ ", " "), re.M):
        words = match[3].split()
        sources[match[2]] = [(float(time[:-1]) * 1e-9, 1.0 if level == "{vdd}" else float(level))
                             for time, level in zip(words[::2], words[1::2])]
    return sources


def serial_waveforms(text):
    """Levels of a d_source file as {node: [(time, level)]}, with two corners at the time of each change."""
    sources = {name: [] for name in SERIAL}
    for line in text.splitlines():
        if line.startswith("*"):
            continue
        time, *words = line.split()
        assert len(words) == len(SERIAL)
        for name, word in zip(SERIAL, words):
            level = {"0s": 0.0, "1s": 1.0}[word]
            points = sources[name]
            if points and points[-1][1] != level:
                points.append((float(time), points[-1][1]))
            if not points or points[-1][1] != level:
                points.append((float(time), level))
    return sources


def all_sources():
    return waveforms(stimulus()) | serial_waveforms(serial_stimulus())


def write_both(folder, pwl_text, serial_text):
    """Both stimulus files in folder, and the arguments that check them."""
    (folder / "stimulus.spice").write_text(pwl_text)
    (folder / "serial.txt").write_text(serial_text)
    return ["--check", "--output", str(folder / "stimulus.spice"), "--serial-output", str(folder / "serial.txt")]


def level_at(points, time):
    level = points[0][1]
    for corner, value in points:
        if corner <= time:
            level = value
    return level


def decoded_frames(sources):
    """Bits taken at every rising clock edge while cs_n is low, frame by frame."""
    clock = sources["clk"]
    rising = [start for (start, low), (_, high) in zip(clock, clock[1:]) if low == 0 and high == 1]
    frames, bits, selected = [], [], False
    cs_changes = [time for (time, level), (_, after) in zip(sources["cs_n"], sources["cs_n"][1:]) if level != after]
    events = sorted([(time, "clk") for time in rising] + [(time, "cs") for time in cs_changes])
    for time, kind in events:
        if kind == "cs":
            if selected:
                frames.append(bits)
            selected = not selected
            bits = []
        elif selected:
            bits.append(int(level_at(sources["sdi"], time + EDGE / 2)))
    return frames


def test_committed_stimulus_is_current():
    assert same_text((ROOT / table_stimulus.OUTPUT).read_text(), stimulus())
    assert same_text((ROOT / table_stimulus.SERIAL_OUTPUT).read_text(), serial_stimulus())
    assert main(["--check", "--output", str(ROOT / table_stimulus.OUTPUT),
                 "--serial-output", str(ROOT / table_stimulus.SERIAL_OUTPUT)]) == 0


def test_check_passes_fresh_files(tmp_path):
    assert main(write_both(tmp_path, stimulus(), serial_stimulus())) == 0


def test_check_refuses_a_stale_file(tmp_path):
    assert main(write_both(tmp_path, stimulus().replace("{vdd}", "1.2", 1), serial_stimulus())) == 1


def test_check_refuses_a_stale_serial_file(tmp_path):
    assert main(write_both(tmp_path, stimulus(), serial_stimulus().replace(" 1s", " 0s", 1))) == 1


def test_check_refuses_a_missing_serial_file(tmp_path):
    arguments = write_both(tmp_path, stimulus(), serial_stimulus())
    (tmp_path / "serial.txt").unlink()
    assert main(arguments) == 1


def test_every_control_has_exactly_one_source():
    pwl, serial = waveforms(stimulus()), serial_waveforms(serial_stimulus())
    assert not set(pwl) & set(serial)
    assert set(pwl) | set(serial) == set(schedule()[1])


def test_pattern_reads_back_distinct_and_sets_and_clears_every_line():
    codes = [pattern(state) for state in range(STATES)]
    assert len({units(steering_lines(code)) for code in codes}) == STATES
    for line in range(18):
        assert {steering_lines(code)[line] for code in codes} == {0, 1}
    assert min(codes) < 28 and max(codes) <= 63


def test_bench_expects_the_pattern_written():
    bench = (ROOT / "benches/table_rw.sp").read_text()
    lines = re.findall(r"^ let written = (.+)$", bench, re.M)
    assert len(lines) == 1
    for state in range(STATES):
        assert eval(lines[0], {"floor": math.floor, "state": state}) == pattern(state)


def test_frames_cut_short_or_too_long_would_change_the_read_back():
    for state in (SHORT_STATE, LONG_STATE):
        written = units(steering_lines(pattern(state)))
        assert units(steering_lines(pattern(state) ^ 0x3f)) != written


def test_frames_on_the_pins():
    frames = decoded_frames(all_sources())
    assert len(frames) == STATES + 2
    for state, bits in enumerate(frames[:STATES]):
        word = int("".join(map(str, bits)), 2)
        assert len(bits) == FRAME_BITS
        assert (word >> 6, word & 0x3f) == (state, pattern(state))
    short, long = frames[STATES:]
    assert len(short) < FRAME_BITS and int("".join(map(str, short[:5])), 2) == SHORT_STATE
    assert len(long) > FRAME_BITS and int("".join(map(str, long[:5])), 2) == LONG_STATE
    assert int("".join(map(str, short[5:])), 2) != pattern(SHORT_STATE) >> (FRAME_BITS - len(short))
    assert int("".join(map(str, long[5:11])), 2) != pattern(LONG_STATE)


def test_edges_and_clock():
    for points in waveforms(stimulus()).values():
        times = [time for time, _ in points]
        assert times == sorted(times)
        for (start, before), (stop, after) in zip(points, points[1:]):
            if before != after:
                assert stop - start == pytest.approx(EDGE)
    rows = [line.split() for line in serial_stimulus().splitlines() if not line.startswith("*")]
    times = [float(row[0]) for row in rows]
    assert times[0] == 0.0 and all(earlier < later for earlier, later in zip(times, times[1:]))
    assert all(earlier[1:] != later[1:] for earlier, later in zip(rows, rows[1:]))
    clock = serial_waveforms(serial_stimulus())["clk"]
    rising = [start for (start, low), (_, high) in zip(clock, clock[1:]) if low == 0 and high == 1]
    assert min(later - earlier for earlier, later in zip(rising, rising[1:])) == pytest.approx(PERIOD)


def test_reset_precedes_the_frames_and_the_reads_follow_them():
    initial, changes, timing = schedule()
    assert initial["rst_n"] == 1 and [level for _, level in changes["rst_n"]] == [0, 1]
    assert changes["rst_n"][-1][0] < changes["cs_n"][0][0]
    assert changes["cs_n"][-1][0] < timing["read_start"]
    sources = waveforms(stimulus())
    for state in range(STATES):
        sample = timing["read_start"] + state * timing["read_step"] + timing["sample_delay"]
        read = sum(int(level_at(sources[f"state{bit}"], sample)) << bit for bit in range(5))
        assert read == state
    assert timing["stop_time"] > timing["read_start"] + (STATES - 1) * timing["read_step"] + timing["sample_delay"]


def test_levels_skip_repeats():
    assert levels(0, [(1e-9, 0), (2e-9, 1), (3e-9, 1)]) == [(0.0, 0), (2e-9, 0), (2e-9 + EDGE, 1)]


def test_check_refuses_a_moved_edge(tmp_path):
    assert "40.10n" in stimulus()
    assert main(write_both(tmp_path, stimulus().replace("40.10n", "40.20n", 1), serial_stimulus())) == 1
    assert "5.000000e-08" in serial_stimulus()
    assert main(write_both(tmp_path, stimulus(), serial_stimulus().replace("5.000000e-08", "5.500000e-08", 1))) == 1
