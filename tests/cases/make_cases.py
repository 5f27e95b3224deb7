# Generates every data file in tests/cases (run: python3 tests/cases/make_cases.py [FOLDER]).
import shutil
import sys
from pathlib import Path

import numpy as np

CHAIN_GRID = 57e9 + 0.5e9 * np.arange(15)
STAGE_GRID = 55e9 + 0.5e9 * np.arange(21)
CENTER = 60e9
NOMINALS = {4: 180.0, 3: 90.0, 2: 45.0, 1: 22.5, 0: 11.25}
BIT_ERRORS = {4: 1.0, 3: -0.5, 2: 2.0, 1: 0.3, 0: -1.2}
BIT_LOSSES = {4: 0.8, 3: 0.5, 2: 0.3, 1: 0.2, 0: 0.1}


# WRDATA FORMAT

def wrdata_text(frequency, vectors, digits=16):
    # Field widths follow ngspice wrdata with wr_singlescale and wr_vecnames for numdgt = digits.
    width = digits + 7
    names = ["frequency"]
    for name, column in vectors:
        names += [name] * (2 if np.iscomplexobj(column) else 1)
    lines = ["".join(f" {name:<{width}}" for name in names)]
    for point, value in enumerate(frequency):
        fields = [value]
        for _, column in vectors:
            fields += [column[point].real, column[point].imag] if np.iscomplexobj(column) else [column[point]]
        lines.append("".join(f"{field: .{digits}e} " for field in fields))
    return "\n".join(lines) + "\n"


def bench_vectors(s11, s21, s12, s22):
    # Drive 2 gives an incident wave of 1 at the driven port.
    return [("fwd_in", 1 + s11), ("fwd_out", s21), ("rev_in", s12), ("rev_out", 1 + s22)]


def polar(loss_db, phase_deg):
    return 10 ** (-np.asarray(loss_db) / 20) * np.exp(1j * np.radians(phase_deg))


def bits(state):
    return [bit for bit in range(5) if state >> bit & 1]


# CHAIN RUNS

def chain_lags(step_of_bit):
    return np.array([sum(step_of_bit[bit] for bit in bits(state)) for state in range(32)])


def chain_files(folder, lag, loss, phase0=-35.0, input_points=(), output_points=()):
    # Phase scales with frequency like a delay, loss tilts, so only the 60 GHz point gives the intended figures.
    folder.mkdir(parents=True, exist_ok=True)
    offset = (CHAIN_GRID - CENTER) / 1e9
    input_overrides = {(state, frequency): value for state, frequency, value in input_points}
    output_overrides = {(state, frequency): value for state, frequency, value in output_points}
    for state in range(32):
        s21 = polar(loss[state] + 0.3 * offset, (phase0 - lag[state]) * CHAIN_GRID / CENTER)
        s12 = polar(np.full(CHAIN_GRID.size, 26.0), np.full(CHAIN_GRID.size, 10.0))
        input_loss = 15 + 0.1 * state + 0.4 * np.abs(offset)
        output_loss = 16 + 0.05 * state + 0.3 * np.abs(offset)
        for point, frequency in enumerate(CHAIN_GRID):
            input_loss[point] = input_overrides.get((state, frequency), input_loss[point])
            output_loss[point] = output_overrides.get((state, frequency), output_loss[point])
        s11 = polar(input_loss, 40 + 3 * state + 5 * offset)
        s22 = polar(output_loss, -70 + 2 * state - 4 * offset)
        text = wrdata_text(CHAIN_GRID, bench_vectors(s11, s21, s12, s22))
        (folder / f"state_{state:05b}.dat").write_text(text)


def chain_cases(root):
    bit_loss = 6.0 + chain_lags(BIT_LOSSES)
    flat_loss = 7.0 + 0.01 * np.arange(32)
    late = {bit: NOMINALS[bit] + BIT_ERRORS[bit] for bit in NOMINALS}

    chain_files(root / "chain_bit_errors", chain_lags(late), bit_loss)

    # State 16 sits at -180.004 deg (stored as +179.996) or at -179.996 deg.
    chain_files(root / "chain_wrap_past_180", chain_lags(late), bit_loss, phase0=BIT_ERRORS[4] - 0.004)
    chain_files(root / "chain_wrap_short_of_180", chain_lags(late), bit_loss, phase0=BIT_ERRORS[4] + 0.004)

    chain_files(root / "chain_double_step", chain_lags(NOMINALS | {1: 45.0}), flat_loss)
    chain_files(root / "chain_swapped_sign", chain_lags(NOMINALS | {2: -45.0}), flat_loss)
    chain_files(root / "chain_overshoot", 1.04 * chain_lags(NOMINALS), flat_loss)
    chain_files(root / "chain_two_turns", 2 * chain_lags(NOMINALS), flat_loss)

    early_loss = flat_loss.copy()
    early_loss[5], early_loss[26] = 11.0, 10.5
    chain_files(root / "chain_worst_early", chain_lags(NOMINALS), early_loss,
                input_points=[(3, 57e9, 9.0), (28, 64e9, 9.5)],
                output_points=[(7, 64e9, 8.8), (20, 57e9, 9.6)])
    late_loss = flat_loss.copy()
    late_loss[5], late_loss[26] = 10.5, 11.5
    chain_files(root / "chain_worst_late", chain_lags(NOMINALS), late_loss,
                input_points=[(3, 57e9, 9.5), (28, 64e9, 8.5)],
                output_points=[(7, 64e9, 9.6), (20, 57e9, 8.2)])

    short = root / "chain_short_grid"
    chain_files(short, chain_lags(late), bit_loss)
    path = short / "state_11111.dat"
    path.write_text("".join(path.read_text().splitlines(keepends=True)[:-1]))

    missing = root / "chain_missing_file"
    chain_files(missing, chain_lags(late), bit_loss)
    (missing / "state_10110.dat").unlink()


# STAGE RUNS

def stage_files(folder, lag, losses, input_points=(), output_points=(), rows=None):
    folder.mkdir(parents=True, exist_ok=True)
    offset = (STAGE_GRID - CENTER) / 1e9
    for state in (0, 1):
        s21 = polar(losses[state] + 0.2 * offset, (20.0 - lag * state) * STAGE_GRID / CENTER)
        s12 = polar(np.full(STAGE_GRID.size, 30.0), np.zeros(STAGE_GRID.size))
        input_loss = 14 + 0.5 * np.abs(offset)
        output_loss = 15 + 0.5 * np.abs(offset)

        # Poor match outside 57 to 64 GHz must not count.
        input_loss[[0, -1]] = 3.0
        output_loss[[0, -1]] = 3.0
        for point_state, frequency, value in input_points:
            if point_state == state:
                input_loss[np.flatnonzero(STAGE_GRID == frequency)] = value
        for point_state, frequency, value in output_points:
            if point_state == state:
                output_loss[np.flatnonzero(STAGE_GRID == frequency)] = value

        s11 = polar(input_loss, -20 + 7 * offset)
        s22 = polar(output_loss, 60 - 6 * offset)
        text = wrdata_text(STAGE_GRID, bench_vectors(s11, s21, s12, s22))
        if rows is not None and state == 1:
            text = "".join(text.splitlines(keepends=True)[:rows + 1])
        (folder / f"state_{state}.dat").write_text(text)


def stage_cases(root):
    stage_files(root / "stage_bit2", 46.5, (1.2, 1.9),
                input_points=[(1, 64e9, 11.0), (0, 57e9, 12.0)],
                output_points=[(0, 57e9, 10.5), (1, 63e9, 13.0)])
    stage_files(root / "stage_bit4", 181.0, (2.6, 2.1),
                input_points=[(0, 60e9, 9.5), (1, 57e9, 10.0)],
                output_points=[(1, 64e9, 9.0), (0, 58e9, 9.9)])
    stage_files(root / "stage_bit0_leading", -11.25, (0.9, 1.0))
    stage_files(root / "stage_short_grid", 46.5, (1.2, 1.9), rows=12)

    missing = root / "stage_missing_state"
    stage_files(missing, 46.5, (1.2, 1.9))
    (missing / "state_1.dat").unlink()

    garbled = root / "stage_garbled"
    stage_files(garbled, 46.5, (1.2, 1.9))
    path = garbled / "state_1.dat"
    lines = path.read_text().splitlines(keepends=True)
    lines[5] = lines[5].replace("e-01", "e-0l", 1)
    path.write_text("".join(lines))


# TEE GROUP RUNS

def group_files(folder, input_points=(), output_points=()):
    # Return loss rises with the state and away from 60 GHz, so only the overrides set the worst point.
    folder.mkdir(parents=True, exist_ok=True)
    offset = (CHAIN_GRID - CENTER) / 1e9
    for state in range(8):
        s21 = polar(3.0 + 0.4 * state + 0.2 * offset, (-60.0 - 11.25 * state) * CHAIN_GRID / CENTER)
        input_loss = 14 + 0.2 * state + 0.3 * np.abs(offset)
        output_loss = 15 + 0.1 * state + 0.4 * np.abs(offset)
        input_phase = 30 + 4 * state + 6 * offset
        for point_state, frequency, value in input_points:
            if point_state == state:
                point = np.flatnonzero(CHAIN_GRID == frequency)
                if np.iscomplexobj(value):
                    input_loss[point], input_phase[point] = -20 * np.log10(abs(value)), np.degrees(np.angle(value))
                else:
                    input_loss[point] = value
        for point_state, frequency, value in output_points:
            if point_state == state:
                output_loss[np.flatnonzero(CHAIN_GRID == frequency)] = value
        s11 = polar(input_loss, input_phase)
        s22 = polar(output_loss, -50 + 3 * state - 5 * offset)
        text = wrdata_text(CHAIN_GRID, bench_vectors(s11, s21, s21, s22))
        (folder / f"state_{state:03b}.dat").write_text(text)


def group_cases(root):
    # 100 ohm on a 50 ohm port reflects exactly 1/3
    group_files(root / "group_known_reflection", input_points=[(3, 60e9, complex(1 / 3, 0))])
    group_files(root / "group_input_worst", input_points=[(5, 57e9, 9.0)], output_points=[(2, 64e9, 9.5)])
    group_files(root / "group_output_worst", input_points=[(6, 63e9, 9.5)], output_points=[(1, 58e9, 8.5)])

    missing = root / "group_missing_state"
    group_files(missing)
    (missing / "state_110.dat").unlink()

    garbled = root / "group_garbled"
    group_files(garbled)
    path = garbled / "state_011.dat"
    lines = path.read_text().splitlines(keepends=True)
    lines[8] = lines[8].replace("e-01", "e-0l", 1)
    path.write_text("".join(lines))


# KNOWN NETWORKS

def known_networks(root):
    # Series 50 ohm resistor, port voltages from the bench circuit in the default 8-digit format.
    current = 2.0 / 150.0
    near = np.full(CHAIN_GRID.size, 2.0 - 50.0 * current, dtype=complex)
    far = np.full(CHAIN_GRID.size, 50.0 * current, dtype=complex)
    vectors = [("fwd_in", near), ("fwd_out", far), ("rev_in", far), ("rev_out", near)]
    (root / "series_resistor.dat").write_text(wrdata_text(CHAIN_GRID, vectors, digits=8))

    # Series 20+30j ohm then shunt 80-45j ohm at port 2, columns out of the usual order.
    series, shunt, source = 20 + 30j, 80 - 45j, 50.0
    parallel = shunt * source / (shunt + source)
    fwd_in = 2.0 * (series + parallel) / (source + series + parallel)
    fwd_out = 2.0 * parallel / (source + series + parallel)
    port2 = shunt * (series + source) / (shunt + series + source)
    rev_out = 2.0 * port2 / (source + port2)
    rev_in = rev_out * source / (series + source)
    vectors = [(name, np.full(CHAIN_GRID.size, value, dtype=complex)) for name, value in
               [("rev_in", rev_in), ("fwd_out", fwd_out), ("rev_out", rev_out), ("fwd_in", fwd_in)]]
    (root / "series_shunt.dat").write_text(wrdata_text(CHAIN_GRID, vectors))


# DAMAGED FILES

def damaged_files(root):
    lag = chain_lags(NOMINALS)
    offset = (CHAIN_GRID - CENTER) / 1e9
    s21 = polar(7.0 + 0.3 * offset, -35.0 - lag[22] * CHAIN_GRID / CENTER)
    s11 = polar(15 + 0.4 * np.abs(offset), 40 + 5 * offset)
    s22 = polar(16 + 0.3 * np.abs(offset), -70 - 4 * offset)
    s12 = polar(np.full(CHAIN_GRID.size, 26.0), np.full(CHAIN_GRID.size, 10.0))
    vectors = bench_vectors(s11, s21, s12, s22)
    good = wrdata_text(CHAIN_GRID, vectors)
    lines = good.splitlines(keepends=True)

    (root / "good_state.dat").write_text(good)
    (root / "fault_missing_column.dat").write_text(wrdata_text(CHAIN_GRID, vectors[:3]))
    (root / "fault_garbled_number.dat").write_text(
        "".join(lines[:4] + [lines[4].replace("e+10", "e+1O", 1)] + lines[5:]))
    (root / "fault_truncated.dat").write_text("".join(lines[:9]) + lines[9][:60])
    (root / "fault_nan.dat").write_text(
        "".join(lines[:7] + [lines[7].replace(lines[7].split()[3], "nan", 1)] + lines[8:]))
    (root / "fault_one_row.dat").write_text("".join(lines[:2]))
    (root / "fault_decreasing_frequency.dat").write_text("".join(lines[:3] + [lines[4], lines[3]] + lines[5:]))
    (root / "fault_no_header.dat").write_text("".join(lines[1:]))
    (root / "fault_log_line.dat").write_text("".join(lines[:6] + ["Error: no such vector fwd_out\n"] + lines[6:]))
    real = [vectors[0], ("fwd_out", s21.real)] + vectors[2:]
    (root / "fault_real_vector.dat").write_text(wrdata_text(CHAIN_GRID, real))

def netlist_cases(root):
    # a tank at the first cut's 1 nH, and an inductor whose value was lost
    (root / "inductor_over_limit.spice").write_text(
        ".subckt tee11_stage in out bit vdd vss\n"
        "xl_link_in in core_in inductor l=5.0p\n"
        "xcore core_in mid core_out tank bit vdd vss tee11\n"
        "xl_tank tank vss inductor l=1n ; opens against the off shunt switch\n"
        "xl_link_out core_out out inductor l=500p\n"
        ".ends tee11_stage\n")
    (root / "inductor_no_value.spice").write_text(
        ".subckt tee22_stage in out bit vdd vss\n"
        "xl_tank tank vss inductor\n"
        ".ends tee22_stage\n")


def merge_cases(root):
    # three fingers of a bypass switch, the middle one turned, two of a shunt
    # switch, an inverter device and the extracted capacitances
    (root / "merge_fingers.spice").write_text(
        "* test, extracted\n"
        ".subckt test in out tank gate bit vdd vss\n"
        "X0 in gate out vss sg13_lv_nmos ad=1p pd=2u as=3p ps=4u w=5u l=0.13u pre_layout=0 rfmode=1\n"
        "X1 out gate in vss sg13_lv_nmos ad=10p pd=20u as=30p ps=40u w=5u l=0.13u pre_layout=0 rfmode=1\n"
        "X2 tank gate vss vss sg13_lv_nmos ad=1p pd=1u as=2p ps=2u w=7u l=0.13u pre_layout=0 rfmode=1\n"
        "X3 bit_n bit vdd vdd sg13_lv_pmos ad=4p pd=26u as=4p ps=26u w=13u l=0.13u pre_layout=0\n"
        "X4 in gate out vss sg13_lv_nmos ad=100p pd=200u as=300p ps=400u w=5u l=0.13u pre_layout=0 rfmode=1\n"
        "X5 vss gate tank vss sg13_lv_nmos ad=2p pd=2u as=1p ps=1u w=7u l=0.13u pre_layout=0 rfmode=1\n"
        "Cw0 in out 1.4e-14\n"
        "Cw1 tank vss 4.5e-15\n"
        ".ends test\n")
    (root / "merge_garbled.spice").write_text(
        ".subckt test in out gate vss\n"
        "X0 in gate out vss sg13_lv_nmos ad=1p pd=2u as=3p ps=4u w=5x l=0.13u rfmode=1\n"
        ".ends test\n")


def main():
    root = Path(sys.argv[1]) if len(sys.argv) > 1 else Path(__file__).resolve().parent
    for folder in root.glob("chain_*"):
        shutil.rmtree(folder)
    for folder in root.glob("stage_*"):
        shutil.rmtree(folder)
    for folder in root.glob("group_*"):
        shutil.rmtree(folder)
    root.mkdir(parents=True, exist_ok=True)
    chain_cases(root)
    stage_cases(root)
    group_cases(root)
    known_networks(root)
    damaged_files(root)
    netlist_cases(root)
    merge_cases(root)


if __name__ == "__main__":
    main()
