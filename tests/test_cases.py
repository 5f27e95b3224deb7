import filecmp
import subprocess
import sys
from pathlib import Path

CASES = Path(__file__).parent / "cases"
HAND_WRITTEN = {"make_cases.py", "make_compression_cases.py", "make_model_cases.py", "make_table_cases.py", "README.md"}


def listing(folder):
    return sorted(str(path.relative_to(folder)) for path in folder.rglob("*")
                  if path.is_file() and path.name not in HAND_WRITTEN and "__pycache__" not in path.parts)


def test_committed_cases_match_generator(tmp_path):
    for generator in ("make_cases.py", "make_compression_cases.py", "make_model_cases.py", "make_table_cases.py"):
        subprocess.run([sys.executable, str(CASES / generator), str(tmp_path)], check=True, timeout=60)
    assert listing(tmp_path) == listing(CASES)
    changed = [name for name in listing(tmp_path) if not filecmp.cmp(tmp_path / name, CASES / name, shallow=False)]
    assert changed == []
