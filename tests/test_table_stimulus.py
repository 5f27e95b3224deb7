import re
from pathlib import Path

import pytest

from mobius_vane import table_stimulus
from mobius_vane.gain_table import steering_lines, units
from mobius_vane.numeric_text import same_text
from mobius_vane.table_stimulus import (EDGE, FRAME_BITS, LONG_STATE, PERIOD, SHORT_STATE, STATES, levels,
                                        main, pattern, schedule, stimulus)

ROOT = Path(__file__).resolve().parents[1]


def waveforms(text):
    """PWL corners of every source in a stimulus file as {node: [(time, volts)]}, with vdd at 1."""
    sources = {}
    for match in re.finditer(r"^v(\w+) (\w+) 0 pwl\((.*?)\)", text.replace("\n+ ", " "), re.M):
        words = match[3].split()
        sources[match[2]] = [(float(time[:-1]) * 1e-9, 1.0 if level == "{vdd}" else float(level))
                             for time, level in zip(words[::2], words[1::2])]
    return sources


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
    assert main(["--check", "--output", str(ROOT / table_stimulus.OUTPUT)]) == 0


def test_check_refuses_a_stale_file(tmp_path):
    stale = tmp_path / "stimulus.spice"
    stale.write_text(stimulus().replace("{vdd}", "1.2", 1))
    assert main(["--check", "--output", str(stale)]) == 1


def test_pattern_reads_back_distinct_and_sets_and_clears_every_line():
    codes = [pattern(state) for state in range(STATES)]
    assert len({units(steering_lines(code)) for code in codes}) == STATES
    for line in range(18):
        assert {steering_lines(code)[line] for code in codes} == {0, 1}
    assert min(codes) < 28 and max(codes) <= 63


def test_frames_cut_short_or_too_long_would_change_the_read_back():
    for state in (SHORT_STATE, LONG_STATE):
        written = units(steering_lines(pattern(state)))
        assert units(steering_lines(pattern(state) ^ 0x3f)) != written


def test_frames_on_the_pins():
    frames = decoded_frames(waveforms(stimulus()))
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
    sources = waveforms(stimulus())
    for points in sources.values():
        times = [time for time, _ in points]
        assert times == sorted(times)
        for (start, before), (stop, after) in zip(points, points[1:]):
            if before != after:
                assert stop - start == pytest.approx(EDGE)
    clock = sources["clk"]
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
    moved = tmp_path / "stimulus.spice"
    moved.write_text(stimulus().replace("50.10n", "50.20n", 1))
    assert main(["--check", "--output", str(moved)]) == 1
