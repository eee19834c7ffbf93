import os
import subprocess
import sys
from pathlib import Path

import numpy as np
import pytest

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT))

from measure import MeasureError, read_figures  # noqa: E402
from sim import ngspice  # noqa: E402
from standin import with_params  # noqa: E402
from trim import compare  # noqa: E402

STANDIN = ROOT / "tests" / "cases" / "majtrim_behav.sp"
STEP = 0.26e-3


def nearest(offset):
    return int(np.argmin(np.abs(offset + (np.arange(64) - 31.5) * STEP)))


def run_compare(folder, netlist_text, *arguments):
    (folder / "header.spice").write_text(ngspice.header("tt") + ".param dvdd=1.2\n")
    (folder / "cells.spice").write_text(netlist_text)
    environment = {**os.environ, "SIGNOFF_HEADER": str(folder / "header.spice"),
                   "SIGNOFF_NETLIST": str(folder / "cells.spice"), "SIGNOFF_DIR": str(folder / "run")}
    return subprocess.run([sys.executable, str(ROOT / "trim" / "compare.py"), *arguments],
                          cwd=ROOT, capture_output=True, text=True, env=environment, timeout=300)


# one part on the stand-in

@pytest.mark.parametrize("offset", [-2.1e-3, 0.37e-3, 3.3e-3])
def test_search_and_sweep_agree_on_the_standin(tmp_path, offset):
    result = run_compare(tmp_path, with_params(STANDIN, offset=f"{offset:.9g}"))
    assert result.returncode == 0, result.stderr
    values = read_figures(result.stdout, compare.FIGURES)
    assert all(len(values[name]) == 1 for name in compare.FIGURES)
    code = nearest(offset)
    assert values["code_chosen"][0] == code
    assert values["code_expected"][0] == code
    assert values["code_best"][0] == code
    assert values["chosen_uv"][0] == pytest.approx(1e6 * abs(offset + (code - 31.5) * STEP), abs=5)


def test_compare_fails_on_a_broken_netlist(tmp_path):
    broken = with_params(STANDIN).replace(".ends majtrim", "xbroken vdd vss nokit\n.ends majtrim")
    result = run_compare(tmp_path, broken)
    assert result.returncode != 0
    assert "sweep_compare:" in result.stderr
    assert "code_best" not in result.stdout


# summary of a signoff run's folder

def write_part(folder, seed, chosen, best, expected=None):
    run = folder / f"tt_sample_{seed}"
    run.mkdir(parents=True)
    expected = chosen if expected is None else expected
    (run / "command.log").write_text(f"code_chosen = {chosen}\ncode_expected = {expected}\ncode_best = {best}\n"
                                     f"chosen_uv = {10 + seed}\nbest_uv = {5 + seed}\n")


def test_summary_counts_the_seeds_where_the_codes_agree(tmp_path):
    write_part(tmp_path, 1, 32, 32)
    write_part(tmp_path, 2, 30, 31)
    write_part(tmp_path, 10, 40, 40, expected=41)
    lines = compare.summary(compare.read_parts(tmp_path), "tt")
    assert [line.split()[0] for line in lines[1:4]] == ["1", "2", "10"]
    assert lines[-2] == "chosen against best at tt: 2 of 3 seeds, against the sweep's replayed search: 2 of 3"
    assert lines[-1] == "chosen differs from best for seeds 2"


def test_summary_refuses_a_part_without_its_figures(tmp_path):
    write_part(tmp_path, 1, 32, 32)
    (tmp_path / "tt_sample_2").mkdir()
    (tmp_path / "tt_sample_2" / "command.log").write_text("compare: ngspice failed\n")
    with pytest.raises(MeasureError, match="tt_sample_2"):
        compare.read_parts(tmp_path)


def test_summary_refuses_an_empty_folder(tmp_path):
    result = subprocess.run([sys.executable, str(ROOT / "trim" / "compare.py"), "--summary", str(tmp_path)],
                            cwd=ROOT, capture_output=True, text=True, timeout=60)
    assert result.returncode != 0
    assert "no sample folders" in result.stderr
