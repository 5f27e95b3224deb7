# Generates the model's parameter files in tests/cases/model (run: python3 tests/cases/make_model_cases.py [FOLDER]).
import cmath
import math
import sys
from pathlib import Path

STAGES = ["pi180", "tee45", "tee11", "tee22", "pi90"]
NOMINALS = [180.0, 45.0, 11.25, 22.5, 90.0]
FREQUENCIES = [57e9 + 0.5e9 * point for point in range(15)]
THROUGH = (0j, 1 + 0j, 1 + 0j, 0j)


# KNOWN ANSWERS
# The testbench holds the same rules: keep the two in step.

def line_delay_ps(bit):
    return 1100.0 - 200.0 * bit


def line_sparameters(position, state, point):
    """A matched line whose phase and loss the cascade must add."""
    phase_deg = 10.0 * (position + 1) + state * NOMINALS[position] + 0.5 * point
    loss_db = 0.1 * (position + 1) * (1 + state)
    transmission = 10 ** (-loss_db / 20) * cmath.exp(-1j * math.radians(phase_deg))
    return 0j, transmission, transmission, 0j


def pair_sparameters(position, state, point):
    """pi180 and tee45 reflect in state 1; tee11 is one-way and tee22 reflects at its input in state 1."""
    if state == 0:
        return THROUGH
    if position in (0, 1):
        return 0.5 + 0j, 0.5j, 0.5j, 0.5 + 0j
    if position == 2:
        return 0j, 0.8 + 0j, 0.4 + 0j, 0j
    if position == 3:
        return 0.5 + 0j, 0.5 + 0j, 0.5 + 0j, 0j
    return THROUGH


# FILE FORMAT

def parameter_lines(sparameters, delay_ps, title):
    lines = [f"# {title}", f"points {len(FREQUENCIES)}"]
    lines += [f"frequency {point} {frequency:.6e}" for point, frequency in enumerate(FREQUENCIES)]
    lines += [f"delay {bit} {delay_ps(bit):.3f}" for bit in range(5)]
    for position, name in enumerate(STAGES):
        for state in (0, 1):
            for point in range(len(FREQUENCIES)):
                s11, s21, s12, s22 = sparameters(position, state, point)
                values = " ".join(f"{value.real:.12e} {value.imag:.12e}" for value in (s11, s21, s12, s22))
                lines.append(f"stage {name} {state} {point} {values}")
    lines.append("end")
    return lines


def damaged(lines, old, new):
    index = next(number for number, line in enumerate(lines) if line.startswith(old))
    return lines[:index] + ([new] if new is not None else []) + lines[index + 1:]


def write(folder, name, lines):
    (folder / name).write_text("\n".join(lines) + "\n")


def main():
    folder = Path(sys.argv[1]) if len(sys.argv) > 1 else Path(__file__).parent
    folder = folder / "model"
    folder.mkdir(parents=True, exist_ok=True)

    lines = parameter_lines(line_sparameters, line_delay_ps, "matched lines whose phases and losses add")
    write(folder, "lines.txt", lines)
    write(folder, "pair.txt", parameter_lines(pair_sparameters, line_delay_ps, "mismatched pairs worked by hand"))

    # DAMAGED FILES
    stage_line = next(line for line in lines if line.startswith("stage tee11 1 7 "))
    fields = stage_line.split()
    write(folder, "bad_cut_short.txt", lines[:len(lines) // 2])
    write(folder, "bad_no_end.txt", lines[:-1])
    write(folder, "bad_missing_stage.txt", damaged(lines, "stage tee22 0 3 ", None))
    write(folder, "bad_missing_delay.txt", damaged(lines, "delay 2 ", None))
    write(folder, "bad_missing_frequency.txt", damaged(lines, "frequency 9 ", None))
    write(folder, "bad_repeated_stage.txt", damaged(lines, "stage pi90 1 0 ", stage_line))
    write(folder, "bad_garbled_number.txt", damaged(lines, "stage tee11 1 7 ", " ".join(fields[:6] + ["0.12x3"] + fields[7:])))
    write(folder, "bad_not_finite.txt", damaged(lines, "stage tee11 1 7 ", " ".join(fields[:6] + ["nan"] + fields[7:])))
    write(folder, "bad_extra_field.txt", damaged(lines, "stage tee11 1 7 ", stage_line + " 0.5"))
    write(folder, "bad_short_line.txt", damaged(lines, "stage tee11 1 7 ", " ".join(fields[:-1])))
    write(folder, "bad_unknown_stage.txt", damaged(lines, "stage tee11 1 7 ", stage_line.replace("tee11", "tee33")))
    write(folder, "bad_point_range.txt", damaged(lines, "stage tee11 1 7 ", stage_line.replace(" 1 7 ", " 1 15 ")))
    write(folder, "bad_zero_transmission.txt",
          damaged(lines, "stage tee11 1 7 ", " ".join(fields[:6] + ["0", "0"] + fields[8:])))
    write(folder, "bad_zero_delay.txt", damaged(lines, "delay 3 ", "delay 3 0"))
    write(folder, "bad_falling_frequency.txt", damaged(lines, "frequency 9 ", "frequency 9 5.0e10"))
    write(folder, "bad_unknown_line.txt", damaged(lines, "points ", "pionts 15"))
    write(folder, "bad_text_after_end.txt", lines + ["delay 0 100"])


if __name__ == "__main__":
    main()
