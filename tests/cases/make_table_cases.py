# Generates the table logic's reset contents in tests/cases/table (run: python3 tests/cases/make_table_cases.py [FOLDER]).
import sys
from pathlib import Path

STATES = 32


def distinct_code(state):
    """A code in every state that no other state has, unlike the product's all-63 first contents."""
    return (37 * state + 13) % 64


def main():
    folder = Path(sys.argv[1] if len(sys.argv) > 1 else Path(__file__).parent) / "table"
    folder.mkdir(parents=True, exist_ok=True)
    lines = ["// Reset contents for the testbench, k = (37 * state + 13) mod 64, distinct in every state"]
    lines += [f"{distinct_code(state):02x}" for state in range(STATES)]
    (folder / "distinct.mem").write_text("\n".join(lines) + "\n")


if __name__ == "__main__":
    main()
