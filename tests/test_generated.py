"""The committed fit and sizes tables equal what their scripts make now."""

import subprocess
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent


def data_lines(path):
    """The table without its comment lines, which name the command and its folders."""
    return [line for line in Path(path).read_text().splitlines() if not line.startswith("#")]


def run(arguments):
    result = subprocess.run([sys.executable, *arguments], cwd=ROOT, capture_output=True, text=True,
                            timeout=900)
    assert result.returncode == 0, result.stdout[-2000:] + result.stderr[-2000:]


def test_fit_table_is_current(tmp_path):
    out = tmp_path / "fit_table.csv"
    run(["sizing/fit.py", "--out", str(out), "--rundir", str(tmp_path / "runs")])
    assert data_lines(out) == data_lines(ROOT / "sizing" / "fit_table.csv")


def test_sizes_table_is_current(tmp_path):
    sizes = tmp_path / "sizes.csv"
    points = tmp_path / "operating_points.csv"
    run(["sizing/size.py", "--out", str(sizes), "--report", str(points),
         "--rundir", str(tmp_path / "runs")])
    assert data_lines(sizes) == data_lines(ROOT / "sizing" / "sizes.csv")
    assert data_lines(points) == data_lines(ROOT / "sizing" / "operating_points.csv")


def test_a_changed_table_is_told_apart(tmp_path):
    original = data_lines(ROOT / "sizing" / "sizes.csv")
    changed = tmp_path / "sizes.csv"
    changed.write_text("\n".join(original).replace("43.2", "21.6") + "\n")
    assert data_lines(changed) != original
