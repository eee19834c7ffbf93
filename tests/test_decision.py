import math
import re
import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT))

from sim import ngspice  # noqa: E402
from standin import with_params  # noqa: E402

DECK = ROOT / "benches" / "decision.sp"
STANDIN = ROOT / "tests" / "cases" / "decision_behav.sp"
NAMES = ("offset_uv", "time_up_us", "time_down_us", "time_us")
VDD = 3.3
OVERDRIVE = 23e-6


def standin(**params):
    return with_params(STANDIN, **params)


def deck(cells, overdrive=None):
    title, body = DECK.read_text().split("\n", 1)
    if overdrive is not None:
        body, count = re.subn(r"^\.param overdrive=\S+$", f".param overdrive={overdrive}",
                              body, flags=re.MULTILINE)
        assert count == 1
    return "\n".join([title, ngspice.header("tt"), cells, body])


def figures(pairs):
    values = ngspice.as_dict(pairs)
    for name in NAMES:
        assert len(values.get(name, [])) == 1, name
    return {name: values[name][0] for name in NAMES}


def crossing_us(start, gm=0.4e-3, cc=10e-12, gain=1e7):
    """Stand-in's leaky integrator from start to vdd/2."""
    tau = gain * cc / gm
    final = gain * OVERDRIVE
    return 1e6 * tau * math.log((final + abs(VDD / 2 - start)) / final)


def printed(folder, name):
    log = (Path(folder) / "run.log").read_text()
    return [match for match in map(ngspice.FIGURE.match, log.splitlines())
            if match and match.group(1) == name]


# known answers

def test_slower_rise_is_the_decision_time(tmp_path):
    # The output stops 0.8 V below vdd, so the fall has less to cover.
    values = figures(ngspice.run(deck(standin(offset="-0.3m", high="0.8")), tmp_path))
    assert values["offset_uv"] == pytest.approx(-300, abs=0.05)
    assert values["time_up_us"] == pytest.approx(crossing_us(0.0), rel=0.01)
    assert values["time_down_us"] == pytest.approx(crossing_us(VDD - 0.8), rel=0.01)
    assert values["time_us"] == values["time_up_us"]


def test_slower_fall_is_the_decision_time(tmp_path):
    values = figures(ngspice.run(deck(standin(offset="0.15m", low="0.8", gm="0.5m")), tmp_path))
    assert values["offset_uv"] == pytest.approx(150, abs=0.05)
    assert values["time_up_us"] == pytest.approx(crossing_us(0.8, gm=0.5e-3), rel=0.01)
    assert values["time_down_us"] == pytest.approx(crossing_us(VDD, gm=0.5e-3), rel=0.01)
    assert values["time_us"] == values["time_down_us"]


# runs that must fail

def test_wrong_sign_never_crosses(tmp_path):
    with pytest.raises(ngspice.SimError, match="crossing_up"):
        ngspice.run(deck(standin(), overdrive="-23u"), tmp_path)
    assert not printed(tmp_path, "time_us")


def test_crossing_after_its_window(tmp_path):
    # About 7 ms each way, so the rail drive at the window's end must not count.
    with pytest.raises(ngspice.SimError, match="crossing_up"):
        ngspice.run(deck(standin(gm="0.1m")), tmp_path)
    assert not printed(tmp_path, "time_us")


def test_missing_cells(tmp_path):
    with pytest.raises(ngspice.SimError, match="unknown subckt"):
        ngspice.run(deck(""), tmp_path)
