import math
import re
import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT))

from sim import ngspice  # noqa: E402
from standin import whole_deck, with_params  # noqa: E402

DECK = ROOT / "benches" / "range_change.sp"
STANDIN = ROOT / "tests" / "cases" / "range_change_behav.sp"
BAND = 0.1e-3


def run(tmp_path, **params):
    cells = with_params(STANDIN, **params) if params else STANDIN.read_text()
    values = ngspice.as_dict(ngspice.run(whole_deck(DECK, cells, ngspice.header("tt")), tmp_path))
    for name, count in (("settle_us", 4), ("peak_mv", 4), ("drift_uv", 2), ("held_ok", 2)):
        assert len(values.get(name, [])) == count, name
    return values


def failure(tmp_path, **params):
    """The log of a run that must stop with exit code 1."""
    with pytest.raises(ngspice.SimError, match="exit code 1"):
        run(tmp_path, **params)
    return (tmp_path / "run.log").read_text()


def fading(kick, fade):
    """Time for a kick that fades exponentially to fall into the band, in us."""
    return 1e6 * fade * math.log(kick / BAND)


# known answers, changes in order: into fast and back, at 1.4 V and at 2.0 V

def test_glitch_settles_and_peaks_as_planted(tmp_path):
    values = run(tmp_path, offset_fast="2m")
    assert values["settle_us"] == pytest.approx([fading(20e-3, 1e-6)] * 4, abs=0.15)
    # the excursion is counted from the old range's settled value
    assert values["peak_mv"] == pytest.approx([21.86] * 4, abs=0.2)
    assert values["drift_uv"] == pytest.approx([0, 0], abs=0.1)
    assert values["held_ok"] == [1, 1]


def test_slow_return_to_the_normal_range(tmp_path):
    values = run(tmp_path, kick_normal="40m", fade="2u")
    assert values["settle_us"][1] == pytest.approx(fading(40e-3, 2e-6), abs=0.2)
    assert values["settle_us"][1] > 10
    assert values["peak_mv"][1] == pytest.approx(40.16, abs=0.3)


def test_range_offset_alone_settles_at_once(tmp_path):
    values = run(tmp_path, kick_fast="0", kick_normal="0", offset_fast="0.5m")
    assert values["settle_us"] == pytest.approx([0] * 4, abs=0.01)
    assert values["peak_mv"] == pytest.approx([0.36] * 4, abs=0.02)


# sections not where their switch or hold puts them

def test_floating_sink_source_in_the_fast_range(tmp_path):
    assert run(tmp_path, float7="0.5")["held_ok"] == [0, 0]


def test_hold_off_out_in_the_normal_range(tmp_path):
    assert run(tmp_path, hold6="20m")["held_ok"] == [0, 0]


def test_switch_drops_within_the_bound(tmp_path):
    assert run(tmp_path, drop6="40m", drop7="40m", hold7="3m")["held_ok"] == [1, 1]


# comparator stays, first run only: out at vdd, then at vss

def test_comparator_stays_reach_each_rail(tmp_path):
    run(tmp_path)
    found = re.findall(r"comparator mode at (vdd|vss): out (\S+) V", (tmp_path / "run.log").read_text())
    assert [rail for rail, _ in found] == ["vdd", "vss"]
    assert [float(out) for _, out in found] == pytest.approx([3.3, 0], abs=1e-6)


def test_source_left_above_vss_in_comparator_mode(tmp_path):
    # a hold on its PMOS half alone stops about a threshold above out
    assert run(tmp_path, floor7="1.1")["held_ok"] == [0, 1]


def test_gate_let_go_in_comparator_mode(tmp_path):
    assert run(tmp_path, sag6="1.1")["held_ok"] == [0, 1]


def test_source_left_below_vdd_in_comparator_mode(tmp_path):
    assert run(tmp_path, ceiling7="2.2")["held_ok"] == [0, 1]


def test_hold_error_near_the_bound_in_comparator_mode(tmp_path):
    assert run(tmp_path, floor7="4m")["held_ok"] == [1, 1]
    assert run(tmp_path, floor7="6m")["held_ok"] == [0, 1]


# runs that must fail

def test_output_still_moving(tmp_path):
    assert "out still moves" in failure(tmp_path, tail="1m")


def test_range_bit_that_never_arrives(tmp_path):
    assert "fastv sits at 0 V in stay 2" in failure(tmp_path, stuck="1")


def test_comparator_mode_that_never_opens_the_loop(tmp_path):
    assert "at the end of the comparator stay at vdd" in failure(tmp_path, stuck_cmp="1")


def test_missing_cells(tmp_path):
    with pytest.raises(ngspice.SimError, match="unknown subckt"):
        ngspice.run(whole_deck(DECK, "", ngspice.header("tt")), tmp_path)
