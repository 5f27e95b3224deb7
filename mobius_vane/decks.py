import os
import re
import subprocess
from pathlib import Path

INCLUDE = re.compile(r"^\s*\.include\s+\"?([^\"\s]+)\"?\s*$", re.IGNORECASE)
SIMULATOR_FAILURE = re.compile(r"^\s*(error|fatal)\b|aborted|timestep too small|line, ignored", re.IGNORECASE)


class BenchError(Exception):
    """A run of a command bench that failed or gave no figure."""


# DECKS
# Each block run is the sign-off's own bench deck, with the corner's header and
# cells put in front and its relative includes made absolute.

def bench_deck(root, bench, header, netlist, corner):
    source = root / "benches" / f"{bench}.sp"
    if not source.is_file():
        raise BenchError(f"{source}: bench deck not found")
    lines = [f"Mobius-Vane model bench, {bench} at {corner}", f'.include "{header}"', f'.include "{netlist}"']
    for line in source.read_text().splitlines()[1:]:
        match = INCLUDE.match(line)
        if match:
            path = Path(os.path.expandvars(match.group(1)))
            if "$" in str(path):
                raise BenchError(f"{source}: cannot expand {match.group(1)}")
            line = f'.include "{path if path.is_absolute() else root / path}"'
        lines.append(line)
    return "\n".join(lines) + "\n"


def insert_at_marker(deck, bench, marker, text):
    """The deck with its one marker line replaced by text."""
    if deck.count(marker + "\n") != 1:
        raise BenchError(f"benches/{bench}.sp must hold exactly one line '{marker}'")
    return deck.replace(marker + "\n", text)


# RUNS

def run_ngspice(folder, deck, what):
    log = folder / "run.log"
    with log.open("w") as output:
        result = subprocess.run(["ngspice", "-b", deck.name], cwd=folder, stdout=output, stderr=subprocess.STDOUT)
    text = log.read_text(errors="replace")
    if result.returncode != 0:
        raise BenchError(f"{what}: ngspice exited with status {result.returncode}, see {log}")
    failures = [line for line in text.splitlines() if SIMULATOR_FAILURE.search(line)]
    if failures:
        raise BenchError(f"{what}: ngspice reported '{failures[0].strip()}', see {log}")


def run_text(folder, text, what):
    """Runs a deck in its own folder, cleared of the results of an earlier run."""
    folder.mkdir(parents=True, exist_ok=True)
    for old in folder.glob("*.dat"):
        old.unlink()
    deck = folder / "run.sp"
    deck.write_text(text)
    run_ngspice(folder, deck, what)
    return folder


def run_deck(root, run_folder, bench, header, netlist, corner):
    return run_text(run_folder / bench, bench_deck(root, bench, header, netlist, corner), bench)
