import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT))

from sim import ngspice  # noqa: E402
from standin import whole_deck, with_params  # noqa: E402

DECK = ROOT / "benches" / "kick.sp"
STANDIN = ROOT / "tests" / "cases" / "kick_behav.sp"


def deck(cells):
    return whole_deck(DECK, cells, ngspice.header("tt"))


def figures(pairs):
    values = ngspice.as_dict(pairs)
    for name in ("entry_peak_ua", "exit_peak_ua", "inp_peak_ua"):
        assert len(values.get(name, [])) == 1, name
    assert len(values["rail_us"]) == 4
    return values


# known answers, the worst in either place

def test_exit_at_the_high_rail_is_the_worst(tmp_path):
    values = figures(ngspice.run(deck(STANDIN.read_text()), tmp_path))
    assert values["entry_peak_ua"][0] == pytest.approx(12, rel=0.05)
    assert values["exit_peak_ua"][0] == pytest.approx(40, rel=0.05)
    assert values["inp_peak_ua"][0] == values["exit_peak_ua"][0]


def test_entry_at_the_low_rail_is_the_worst(tmp_path):
    cells = with_params(STANDIN, entry_high="3u", entry_low="45u", exit_high="9u", exit_low="20u")
    values = figures(ngspice.run(deck(cells), tmp_path))
    assert values["entry_peak_ua"][0] == pytest.approx(45, rel=0.05)
    assert values["exit_peak_ua"][0] == pytest.approx(20, rel=0.05)
    assert values["inp_peak_ua"][0] == values["entry_peak_ua"][0]


def test_narrow_kick_away_from_the_edges(tmp_path):
    # A 30 uA kick fading in 3 ns, 200 ns after each mode change, where the drive
    # sets no breakpoint: the step control must still land near its peak. The
    # 2 ns step limit this bench once had caught the exit one 4.5% low.
    cells = with_params(STANDIN, entry_high="1u", entry_low="1u", exit_high="2u", exit_low="2u",
                        late="30u", fade="3n")
    values = figures(ngspice.run(deck(cells), tmp_path))
    assert values["entry_peak_ua"][0] == pytest.approx(30, rel=0.03)
    assert values["exit_peak_ua"][0] == pytest.approx(30, rel=0.03)


# runs that must fail

def test_output_short_of_its_rail(tmp_path):
    with pytest.raises(ngspice.SimError, match="rail_high_low_input"):
        ngspice.run(deck(with_params(STANDIN, reach="0.6")), tmp_path)


def test_missing_cells(tmp_path):
    with pytest.raises(ngspice.SimError, match="unknown subckt"):
        ngspice.run(deck(""), tmp_path)
