# Generates the models' parameter and contents files in tests/cases/model (run: python3 tests/cases/make_model_cases.py [FOLDER]).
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


# The VGA runs at every code from 28 to 63. Behind the matched lines it is
# matched too, with a gain and phase that follow the code. Behind the pairs it
# reflects at both ports, and its S21 follows the code.
FIXED_UNITS = 28
TOP_CODE = 63
CODES = range(FIXED_UNITS, TOP_CODE + 1)


def vga_line_sparameters(code, point):
    gain_db = 4.0 + 0.2 * (code - FIXED_UNITS)
    phase_deg = 30.0 + 0.5 * (code - FIXED_UNITS) + 2.0 * point
    forward = 10 ** (gain_db / 20) * cmath.exp(-1j * math.radians(phase_deg))
    reverse = 0.05 * cmath.exp(-1j * math.radians(phase_deg + 40.0))
    return 0j, forward, reverse, 0j


def vga_pair_sparameters(code, point):
    return 0.2 + 0j, 1.0 + 0.1 * (code - FIXED_UNITS) + 0j, 0.05 + 0j, 0.3 + 0j


def contents_code(state):
    """Gain code of each state: two states below 28, which run at 28, and 63 less the state elsewhere."""
    if state == 5:
        return 3
    if state == 17:
        return 27
    return TOP_CODE - state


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


def vga_lines(sparameters, title, frequencies=FREQUENCIES):
    lines = [f"# {title}, written by tests/cases/make_model_cases.py", f"points {len(frequencies)}"]
    lines += [f"frequency {point} {frequency:.6e}" for point, frequency in enumerate(frequencies)]
    for code in CODES:
        for point in range(len(frequencies)):
            values = " ".join(f"{value.real:.12e} {value.imag:.12e}" for value in sparameters(code, point))
            lines.append(f"code {code} {point} {values}")
    lines.append("end")
    return lines


def contents_lines(title, codes):
    lines = [f"// {title}, written by tests/cases/make_model_cases.py"]
    lines += [f"{code:02x}  // {state:05b}" for state, code in enumerate(codes)]
    return lines


def refused(lines, message):
    """A damaged file whose second line gives the message that it must stop the model with."""
    comment = lines[0].split()[0]
    return lines[:1] + [f"{comment} stops with: {message}"] + lines[1:]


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

    # RECEIVE CHANNEL
    vga = vga_lines(vga_line_sparameters, "matched VGA whose gain and phase follow the code")
    write(folder, "vga_lines.txt", vga)
    write(folder, "vga_pair.txt", vga_lines(vga_pair_sparameters, "reflective VGA worked by hand behind the pairs"))
    codes = [contents_code(state) for state in range(32)]
    contents = contents_lines("gain codes 63 less the state, 3 in state 00101 and 27 in state 10001", codes)
    write(folder, "contents.mem", contents)

    # DAMAGED VGA FILES
    code_line = next(line for line in vga if line.startswith("code 59 3 "))
    fields = code_line.split()
    vga_damage = {
        "cut_short": (vga[:len(vga) // 2], "no end line, the file is cut short"),
        "missing_point": (damaged(vga, "code 59 3 ", None), "code 59 at some points but not at point 3"),
        "unused_code": ([line for line in vga if not line.startswith("code 40 ")], "no code 40, which state 10111 uses"),
        "code_above": (damaged(vga, "code 59 3 ", code_line.replace("code 59 ", "code 64 ")), "bad code line"),
        "code_below": (damaged(vga, "code 59 3 ", code_line.replace("code 59 ", "code 27 ")), "bad code line"),
        "repeated_code": (damaged(vga, "code 59 4 ", code_line), "bad code line"),
        "garbled_number": (damaged(vga, "code 59 3 ", " ".join(fields[:5] + ["0.12x3"] + fields[6:])), "bad code line"),
        "extra_field": (damaged(vga, "code 59 3 ", code_line + " 0.5"), "unexpected '0.5'"),
        "zero_transmission": (damaged(vga, "code 59 3 ", " ".join(fields[:5] + ["0", "0"] + fields[7:])),
                              "S21 is zero, the code has no transfer matrix"),
        "other_grid": (damaged(vga, "frequency 9 ", f"frequency 9 {FREQUENCIES[9] + 1e5:.6e}"),
                       "point 9 is at 6.150010e+10 Hz, the phase shifter's at 6.150000e+10 Hz"),
        "fewer_points": (vga_lines(vga_line_sparameters, "matched VGA on 14 points", FREQUENCIES[:14]),
                         "14 points, the phase shifter has 15"),
        "missing_frequency": (damaged(vga, "frequency 9 ", None), "no frequency for point 9"),
        "delay_line": (damaged(vga, "points ", "delay 0 100"), "unknown line 'delay'"),
        "text_after_end": (vga + ["code 59 3 " + " ".join(fields[3:])], "text after the end line"),
    }
    for name, (damaged_lines, message) in vga_damage.items():
        write(folder, f"vga_bad_{name}.txt", refused(damaged_lines, message))

    # DAMAGED CONTENTS
    contents_damage = {
        "short": (contents[:-1], "31 words, 32 are needed"),
        "long": (contents + ["3f"], "more than 32 words"),
        "garbled": (damaged(contents, "2f", "2g  // 10000"), "'2g' is not a hex word"),
        "unknown": (damaged(contents, "2f", "xx  // 10000"), "'xx' is not a hex word"),
        "two_words": (damaged(contents, "2f", "2f 2e  // 10000"), "unexpected '2e'"),
        "three_digits": (damaged(contents, "2f", "02f  // 10000"), "'02f' is not a hex word"),
        "above": (damaged(contents, "2f", "40  // 10000"), "word 40 is above 63"),
    }
    for name, (damaged_lines, message) in contents_damage.items():
        write(folder, f"contents_bad_{name}.mem", refused(damaged_lines, message))


if __name__ == "__main__":
    main()
