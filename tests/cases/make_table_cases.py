# Generates the table logic's reset contents in tests/cases/table (run: python3 tests/cases/make_table_cases.py [FOLDER]).
import sys
from pathlib import Path

STATES = 32
FIXED_UNITS = 28
LINE_PATTERNS = 36    # codes 28 to 63, each with its own steering lines


def distinct_code(state):
    """A code whose steering lines no other state has, unlike the product's contents, which repeat codes."""
    return FIXED_UNITS + (13 * state + 7) % LINE_PATTERNS


def main():
    folder = Path(sys.argv[1] if len(sys.argv) > 1 else Path(__file__).parent) / "table"
    folder.mkdir(parents=True, exist_ok=True)
    lines = ["// Reset contents for the testbench, k = 28 + (13 * state + 7) mod 36, distinct steering lines in every state"]
    lines += [f"{distinct_code(state):02x}" for state in range(STATES)]
    (folder / "distinct.mem").write_text("\n".join(lines) + "\n")


if __name__ == "__main__":
    main()
