import os
import subprocess
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT))

from sim import ngspice  # noqa: E402

STANDIN = ROOT / "tests" / "cases" / "majtrim_behav.sp"


def edge(environment):
    return subprocess.run([sys.executable, str(ROOT / "trim" / "edge.py")], cwd=ROOT,
                          capture_output=True, text=True, env=environment, timeout=120)


def test_edge_fails_without_a_pair_to_shift(tmp_path):
    # the stand-in has no transistors, so no side of a pair can be shifted
    (tmp_path / "header.spice").write_text(ngspice.header("tt") + ".param dvdd=1.2\n")
    (tmp_path / "cells.spice").write_text(STANDIN.read_text())
    result = edge({**os.environ, "SIGNOFF_HEADER": str(tmp_path / "header.spice"),
                   "SIGNOFF_NETLIST": str(tmp_path / "cells.spice"), "SIGNOFF_DIR": str(tmp_path / "run")})
    assert result.returncode != 0
    assert "held_edge:" in result.stderr
    assert "held_mv" not in result.stdout


def test_edge_fails_outside_signoff():
    result = edge({key: value for key, value in os.environ.items() if not key.startswith("SIGNOFF_")})
    assert result.returncode != 0
    assert "SIGNOFF_HEADER" in result.stderr
