import shutil
import subprocess
import sys
from pathlib import Path

from mobius_vane.numeric_text import NUMBER
from mobius_vane.numeric_text import same_text

CASES = Path(__file__).parent / "cases"
HAND_WRITTEN = {"make_cases.py", "make_compression_cases.py", "make_model_cases.py", "make_table_cases.py",
                "README.md"}
GENERATORS = ("make_cases.py", "make_compression_cases.py", "make_model_cases.py", "make_table_cases.py")

def listing(folder):
    return sorted(str(path.relative_to(folder)) for path in folder.rglob("*")
                  if path.is_file() and path.name not in HAND_WRITTEN and "__pycache__" not in path.parts)


def changed_cases(made_folder, committed_folder):
    return [name for name in listing(made_folder)
            if not same_text((made_folder / name).read_text(), (committed_folder / name).read_text())]


def generate(folder):
    for generator in GENERATORS:
        subprocess.run([sys.executable, str(CASES / generator), str(folder)], check=True, timeout=60)


def test_committed_cases_match_generator(tmp_path):
    generate(tmp_path)
    assert listing(tmp_path) == listing(CASES)
    assert changed_cases(tmp_path, CASES) == []


def test_last_digits_are_not_a_change():
    assert same_text("x 3.6975345888377265e-01 y\n", "x 3.6975345888377259e-01 y\n")
    assert same_text("0.0000000000000000e+00", "1.0e-17")


def test_changed_number_is_a_change():
    assert not same_text("x 3.6975345888377265e-01\n", "x 3.6975349888377265e-01\n")
    assert not same_text("x -3.6975345888377265e-01\n", "x 3.6975345888377265e-01\n")
    assert not same_text("x 1.0e-01\n", "x 1.0e-02\n")


def test_changed_text_is_a_change():
    assert not same_text("fwd_in 1.0\n", "fwd_out 1.0\n")
    assert not same_text("1.0 2.0\n", "1.0 2.0 3.0\n")


def test_changed_committed_case_fails(tmp_path):
    made = tmp_path / "made"
    committed = tmp_path / "committed"
    generate(made)
    shutil.copytree(CASES, committed)
    victim = sorted(name for name in listing(committed) if name.endswith(".dat"))[0]
    text = (committed / victim).read_text()
    first = NUMBER.findall(text.splitlines()[1])[1]
    (committed / victim).write_text(text.replace(first, repr(float(first) * 1.001), 1))
    assert changed_cases(made, committed) == [victim]
