import importlib.util
import os
import shutil
import subprocess
import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT))
sys.path.insert(0, str(ROOT / "tests"))

from sim import ngspice  # noqa: E402
from standin import whole_deck, with_params  # noqa: E402

RUNNER = ROOT / "tests" / "logic" / "run.py"

# loaded by path, since tests/logic is no package
_spec = importlib.util.spec_from_file_location("logic_run", RUNNER)
logic_run = importlib.util.module_from_spec(_spec)
_spec.loader.exec_module(logic_run)
LogicError = logic_run.LogicError
bench_figure = logic_run.bench_figure
read_count = logic_run.read_count

RTL = ROOT / "rtl" / "trimreg.sv"
CASES = ROOT / "tests" / "cases"
LOOP = ROOT / "benches" / "loop.sp"
STANDIN = ROOT / "tests" / "cases" / "majtrim_behav.sp"

FINISHED = "trimreg_tb.sv:196: $finish called at 1060875000 (1ps)\n"


def patched_rtl(folder, patch):
    """A copy of the register with one of the deliberate bugs in tests/cases applied."""
    copy = folder / "trimreg.sv"
    shutil.copy(RTL, copy)
    subprocess.run(["patch", "--quiet", "-p2", str(copy), str(CASES / patch)], check=True)
    assert copy.read_text() != RTL.read_text()
    return copy


def run_logic(folder, rtl):
    return subprocess.run([sys.executable, str(RUNNER), "--out", str(folder / "run"), "--rtl", str(rtl)],
                          capture_output=True, text=True)


# parsing

def test_count_known_answer():
    text = "FAIL 325 ns load: outputs 000000001, expected 000100000\nchecks = 4921\nfailures = 3\n"
    assert read_count(text, "failures") == 3
    assert read_count(text, "checks") == 4921


def test_count_ignores_a_longer_name():
    assert read_count("failures_seen = 7\nfailures = 0\n", "failures") == 0


def test_count_missing():
    with pytest.raises(LogicError, match="no 'unknown_outputs = N' line"):
        read_count("checked_outputs = 24\n", "unknown_outputs")


@pytest.mark.parametrize("value", ["x", "2.5", "-1", "", "3 bits", "1e3"])
def test_count_garbled(value):
    with pytest.raises(LogicError, match="is not a count"):
        read_count(f"failures = {value}\n", "failures")


def test_count_printed_twice():
    with pytest.raises(LogicError, match="printed 2 times"):
        read_count("failures = 0\nfailures = 4\n", "failures")


def test_bench_that_checked_nothing_fails():
    with pytest.raises(LogicError, match="checked nothing"):
        bench_figure("checks = 0\nfailures = 0\n" + FINISHED, "failures", "checks")


def test_bench_without_finish_fails():
    with pytest.raises(LogicError, match="without reaching"):
        bench_figure("checks = 12\nfailures = 0\n", "failures", "checks")


def test_bench_figure_known_answer():
    assert bench_figure("checks = 12\nfailures = 5\n" + FINISHED, "failures", "checks") == 5


# the benches on registers with a deliberate bug

def test_reset_test_fails_without_the_reset(tmp_path):
    result = run_logic(tmp_path, patched_rtl(tmp_path, "logic_no_reset.patch"))
    assert result.returncode == 0, result.stderr
    unknown = read_count(result.stdout, "unknown_outputs")
    assert unknown > 0
    # all nine outputs at each of the three checks
    assert unknown == 27


def test_bench_catches_a_register_shifting_the_wrong_way(tmp_path):
    result = run_logic(tmp_path, patched_rtl(tmp_path, "logic_lsb_first.patch"))
    assert result.returncode == 0, result.stderr
    assert read_count(result.stdout, "failures") > 0


def test_bench_catches_a_shift_during_the_load(tmp_path):
    result = run_logic(tmp_path, patched_rtl(tmp_path, "logic_shift_during_load.patch"))
    assert result.returncode == 0, result.stderr
    assert read_count(result.stdout, "failures") > 0
    assert read_count(result.stdout, "unknown_outputs") == 0


def test_bench_catches_fast_stuck_low(tmp_path):
    stuck = tmp_path / "trimreg.sv"
    stuck.write_text(RTL.read_text().replace("assign fast = held[8];", "assign fast = 1'b0;"))
    assert stuck.read_text() != RTL.read_text()
    result = run_logic(tmp_path, stuck)
    assert result.returncode == 0, result.stderr
    assert read_count(result.stdout, "failures") > 0
    # fast is low in the reset word, so the reset test cannot see it
    assert read_count(result.stdout, "unknown_outputs") == 0


# failures to run

def test_compile_error_exits_non_zero(tmp_path):
    broken = tmp_path / "trimreg.sv"
    broken.write_text(RTL.read_text().replace("endmodule", ""))
    result = run_logic(tmp_path, broken)
    assert result.returncode != 0
    assert "iverilog" in result.stderr
    assert "failures =" not in result.stdout


def test_missing_register_exits_non_zero(tmp_path):
    result = run_logic(tmp_path, tmp_path / "absent.sv")
    assert result.returncode != 0
    assert "missing" in result.stderr


def test_no_run_folder_exits_non_zero():
    env = {name: value for name, value in os.environ.items() if name != "SIGNOFF_DIR"}
    result = subprocess.run([sys.executable, str(RUNNER)], capture_output=True, text=True, env=env)
    assert result.returncode != 0
    assert "no run folder" in result.stderr


# the loop bench on the behavioural stand-in, with the register in Icarus

def loop(folder, cells, rtl=RTL):
    deck = whole_deck(LOOP, cells, ngspice.header("tt"))
    deck = deck.replace("$ROOT/rtl/trimreg.sv", str(rtl)).replace("$ROOT", str(ROOT))
    values = ngspice.as_dict(ngspice.run(deck, folder))
    return {name: value[-1] for name, value in values.items()}


def test_loop_known_answer(tmp_path):
    values = loop(tmp_path, with_params(STANDIN, offset="0.7m"))
    # offset = 0.7 mV + (code - 31.5) steps, and the range is the 31 steps up from 32
    assert values["offset0_mv"] == pytest.approx(0.7 - 31.5 * 0.26, abs=1e-3)
    assert values["offset32_mv"] == pytest.approx(0.7 + 0.5 * 0.26, abs=1e-3)
    assert values["offset63_mv"] == pytest.approx(0.7 + 31.5 * 0.26, abs=1e-3)
    assert values["range_mv"] == pytest.approx(31 * 0.26, abs=1e-3)
    assert values["below32_uv"] == pytest.approx(700, abs=1)
    assert values["word_errors"] == 0
    assert values["tout_errors"] == 0
    assert values["failures"] == 0


def test_loop_dac_running_down(tmp_path):
    values = loop(tmp_path, with_params(STANDIN, offset="-0.5m", step="-0.26m"))
    assert values["offset0_mv"] == pytest.approx(-0.5 + 31.5 * 0.26, abs=1e-3)
    assert values["offset63_mv"] == pytest.approx(-0.5 - 31.5 * 0.26, abs=1e-3)
    assert values["range_mv"] == pytest.approx(31 * 0.26, abs=1e-3)
    assert values["below32_uv"] == pytest.approx(-500, abs=1)
    assert values["tout32_move_v"] < 0
    assert values["failures"] == 0


def test_loop_range_takes_the_shorter_side_either_way(tmp_path):
    # With code 32 read as 30 the 30 steps down are the shorter side.
    cells = with_params(STANDIN, offset="0.7m").replace("32*v(b5)", "30*v(b5)")
    values = loop(tmp_path, cells)
    assert values["range_mv"] == pytest.approx(30 * 0.26, abs=1e-3)


def test_loop_catches_an_inverted_comparator(tmp_path):
    cells = with_params(STANDIN, offset="0.7m").replace("tanh(v(trim, vss)/1u)", "tanh(-v(trim, vss)/1u)")
    values = loop(tmp_path, cells)
    assert values["word_errors"] == 0
    assert values["tout_errors"] == 3
    assert values["failures"] == 3


def test_loop_catches_a_register_shifting_the_wrong_way(tmp_path):
    values = loop(tmp_path, with_params(STANDIN, offset="0.7m"), patched_rtl(tmp_path, "logic_lsb_first.patch"))
    assert values["word_errors"] > 0
    assert values["failures"] >= values["word_errors"]


def test_loop_catches_fast_stuck_low(tmp_path):
    stuck = tmp_path / "trimreg.sv"
    stuck.write_text(RTL.read_text().replace("assign fast = held[8];", "assign fast = 1'b0;"))
    values = loop(tmp_path, with_params(STANDIN, offset="0.7m"), stuck)
    # only the last word sets fast
    assert values["word_errors"] == 1
    assert values["failures"] == 1


def test_loop_fails_when_the_register_does_not_compile(tmp_path):
    with pytest.raises(ngspice.SimError, match="did not compile"):
        loop(tmp_path, with_params(STANDIN, offset="0.7m"), tmp_path / "absent.sv")
