"""The committed fit and sizes tables equal what their scripts make now.

The tables print seven significant digits. ngspice's last bit differs between
hosts, and a fitted figure can then round the other way in its seventh digit
(seen: phi2 0.6581278 in the committed table, 0.6581279 on another host), so a
number matches when it is within one unit of its seventh digit; every other
field, and the number of rows and columns, must be equal.
"""

import math
import subprocess
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent


def data_lines(path):
    """The table without its comment lines, which name the command and its folders."""
    return [line for line in Path(path).read_text().splitlines() if not line.startswith("#")]


def same_figure(a, b):
    """Two printed fields agree: equal text, or numbers one unit apart in the seventh digit at most."""
    if a == b:
        return True
    try:
        x, y = float(a), float(b)
    except ValueError:
        return False
    if not (math.isfinite(x) and math.isfinite(y)):
        return False
    scale = max(abs(x), abs(y))
    unit = 10.0 ** (math.floor(math.log10(scale)) - 6)
    return abs(x - y) <= 1.01 * unit


def same_table(made, committed):
    """Each line has the same fields, each field the same figure."""
    if len(made) != len(committed):
        return False
    for line_made, line_committed in zip(made, committed):
        fields_made, fields_committed = line_made.split(","), line_committed.split(",")
        if len(fields_made) != len(fields_committed):
            return False
        if not all(same_figure(a, b) for a, b in zip(fields_made, fields_committed)):
            return False
    return True


def run(arguments):
    result = subprocess.run([sys.executable, *arguments], cwd=ROOT, capture_output=True, text=True,
                            timeout=900)
    assert result.returncode == 0, result.stdout[-2000:] + result.stderr[-2000:]


def test_fit_table_is_current(tmp_path):
    out = tmp_path / "fit_table.csv"
    run(["sizing/fit.py", "--out", str(out), "--rundir", str(tmp_path / "runs")])
    assert same_table(data_lines(out), data_lines(ROOT / "sizing" / "fit_table.csv"))


def test_sizes_table_is_current(tmp_path):
    # The loop decks beside the loop model only add comment lines to the
    # report, which this test does not compare, so they are left out here.
    sizes = tmp_path / "sizes.csv"
    points = tmp_path / "operating_points.csv"
    run(["sizing/size.py", "--out", str(sizes), "--report", str(points),
         "--rundir", str(tmp_path / "runs"), "--no-loop-benches"])
    assert same_table(data_lines(sizes), data_lines(ROOT / "sizing" / "sizes.csv"))
    assert same_table(data_lines(points), data_lines(ROOT / "sizing" / "operating_points.csv"))


def test_a_changed_table_is_told_apart(tmp_path):
    original = data_lines(ROOT / "sizing" / "sizes.csv")
    changed = tmp_path / "sizes.csv"
    changed.write_text("\n".join(original).replace("43.2", "21.6") + "\n")
    assert not same_table(data_lines(changed), original)


def test_the_seventh_digit_rounds_either_way():
    assert same_figure("0.6581278", "0.6581279")
    assert same_figure("0.6581279", "0.6581278")
    assert same_figure("9.999999e-06", "1e-05")
    assert not same_figure("0.6581278", "0.6581280")
    assert not same_figure("0.6581280", "0.6581278")
    assert not same_figure("2.022e-06", "2.022e-07")


def test_a_garbled_or_short_table_is_told_apart():
    committed = ["a,b", "sg13_hv_nmos,0.5"]
    assert not same_table(["a,b", "sg13_hv_nmos,0.5x"], committed)
    assert not same_table(["a,b", "sg13_hv_nmos,nan"], committed)
    assert not same_table(["a,b"], committed)
    assert not same_table(["a,b", "sg13_hv_nmos,0.5,1"], committed)
    assert not same_table(["a,b", "sg13_hv_pmos,0.5"], committed)
