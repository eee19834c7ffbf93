import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT))

from sim import ngspice  # noqa: E402
from standin import whole_deck, with_params  # noqa: E402

DECK = ROOT / "benches" / "monitor.sp"
STANDIN = ROOT / "tests" / "cases" / "monitor_behav.sp"
# the deck's 10 uA bench current comes from vdd as well
IDD_BUFFER = 210e-6


def deck(cells):
    return whole_deck(DECK, cells, ngspice.header("tt"))


def figures(pairs):
    values = ngspice.as_dict(pairs)
    for name in ("idd_change_pct", "atest_error_pct"):
        assert len(values.get(name, [])) == 1, name
    return {name: values[name][0] for name in values}


# known answers, as magnitudes either way

def test_less_current_and_a_high_reading(tmp_path):
    values = figures(ngspice.run(deck(STANDIN.read_text()), tmp_path))
    assert values["idd_change_pct"] == pytest.approx(100 * 3e-6 / IDD_BUFFER, rel=0.01)
    assert values["atest_error_pct"] == pytest.approx(2.0, rel=0.01)


def test_more_current_and_a_low_reading(tmp_path):
    cells = with_params(STANDIN, shift="5u", error="-0.005")
    values = figures(ngspice.run(deck(cells), tmp_path))
    assert values["idd_change_pct"] == pytest.approx(100 * 5e-6 / IDD_BUFFER, rel=0.01)
    assert values["atest_error_pct"] == pytest.approx(0.5, rel=0.01)


# runs that must fail

def test_no_nbias_node(tmp_path):
    cells = STANDIN.read_text().replace("Vnbias nbias vss", "Vnbias bias vss")
    with pytest.raises(ngspice.SimError):
        ngspice.run(deck(cells), tmp_path)


def test_missing_cells(tmp_path):
    with pytest.raises(ngspice.SimError, match="unknown subckt"):
        ngspice.run(deck(""), tmp_path)
