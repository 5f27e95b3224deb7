import argparse
import math
import sys
from pathlib import Path

STATES = 32
SWING_POWER = 4
ROUNDING = 1e-5   # the deck prints six significant digits


class RankingError(Exception):
    pass


def read_ranking(path):
    """States of the small-signal search as (state, combined swing, largest swing, AC gain)."""
    if not path.is_file():
        raise RankingError(f"{path} is missing")
    lines = [line.split() for line in path.read_text().splitlines() if line.strip()]
    if not lines or lines[0] != ["combined_swing_power", str(SWING_POWER)]:
        raise RankingError(f"{path} does not start with 'combined_swing_power {SWING_POWER}'")

    entries = []
    for number, words in enumerate(lines[1:], start=2):
        try:
            if len(words) != 5 or words[0] != "state":
                raise ValueError
            state = float(words[1])
            if not state.is_integer() or not 0 <= state < STATES:
                raise ValueError
            combined, largest, gain = (float(word) for word in words[2:])
            if not all(math.isfinite(value) for value in (combined, largest, gain)):
                raise ValueError
        except ValueError:
            raise RankingError(f"{path}:{number}: cannot read '{' '.join(words)}'") from None
        if largest <= 0 or combined < largest * (1 - ROUNDING):
            raise RankingError(f"{path}:{number}: a combined swing of {combined:g} cannot come "
                               f"from a largest swing of {largest:g}")
        entries.append((int(state), combined, largest, gain))

    states = [entry[0] for entry in entries]
    if len(set(states)) != len(states):
        raise RankingError(f"{path} lists a state twice")
    if len(entries) not in (1, STATES):
        raise RankingError(f"{path} lists {len(entries)} states, neither one forced state nor all {STATES}")
    return entries


def ranked(entries):
    """Largest combined swing first, the lower state first on a tie as in the deck."""
    return sorted(entries, key=lambda entry: (-entry[1], entry[0]))


def check_pick(entries, state):
    """The deck's pick must be the top of its own ranking, to print precision."""
    top = ranked(entries)[0]
    picked = [entry for entry in entries if entry[0] == state]
    if not picked:
        raise RankingError(f"the search picked state {state}, which its ranking does not list")
    if picked[0][1] < top[1] * (1 - ROUNDING):
        raise RankingError(f"the search picked state {state} with a combined swing of {picked[0][1]:g}, "
                           f"but state {top[0]} has {top[1]:g}")


def sweep_states(entries, count):
    return ",".join(str(entry[0]) for entry in ranked(entries)[:count])


def table(entries, count):
    lines = ["rank  state  bits   combined swing  largest swing  AC gain (dB)"]
    for rank, (state, combined, largest, gain) in enumerate(ranked(entries)[:count], start=1):
        lines.append(f"{rank:4d}  {state:5d}  {state:05b}  {combined:14.4f}  {largest:13.4f}  {gain:12.2f}")
    return lines


def main(argv=None):
    parser = argparse.ArgumentParser(
        prog="python3 -m mobius_vane.compression_ranking",
        description="Rank the states of a compression run's small-signal search and print "
                    "the SWEEP_STATES list of the worst ones.")
    parser.add_argument("folder", help="run folder of the compression deck, holding ranking.txt")
    parser.add_argument("--count", type=int, default=8, help="states to list (default 8)")
    arguments = parser.parse_args(argv)
    if not 1 <= arguments.count <= STATES:
        parser.error(f"--count must be from 1 to {STATES}")

    try:
        entries = read_ranking(Path(arguments.folder) / "ranking.txt")
        if len(entries) < arguments.count:
            raise RankingError(f"the run ranked {len(entries)} states, fewer than {arguments.count}")
    except RankingError as error:
        print(f"compression_ranking: {error}", file=sys.stderr)
        return 1
    print("\n".join(table(entries, arguments.count)))
    print(f"SWEEP_STATES={sweep_states(entries, arguments.count)}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
