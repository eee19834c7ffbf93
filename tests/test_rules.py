"""The tie-distance and wide-line measurements on tiny layouts drawn here."""

import subprocess
import sys
from pathlib import Path

import klayout.db as db
import pytest

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT / "layout"))
import rules  # noqa: E402

UM = 1000


def write(path, shapes):
    """shapes: (layer, x0, y0, x1, y1) in um."""
    layout = db.Layout()
    layout.dbu = 0.001
    top = layout.create_cell("probe")
    for (layer, datatype), x0, y0, x1, y1 in shapes:
        index = layout.layer(layer, datatype)
        top.shapes(index).insert(db.Box(round(x0 * UM), round(y0 * UM), round(x1 * UM), round(y1 * UM)))
    layout.write(str(path))
    return path


def figures(path):
    values = {}
    for line in rules.measure(path):
        if line.startswith("#"):
            continue
        name, value = line.split(" = ")
        values[name] = float(value)
    return values


def tie(x, y):
    return [(rules.ACTIV, x, y, x + 1, y + 1), (rules.PSD, x, y, x + 1, y + 1),
            (rules.CONT, x + 0.42, y + 0.42, x + 0.58, y + 0.58)]


def n_plus(x0, x1):
    return [(rules.ACTIV, x0, 0, x1, 1)]


@pytest.mark.parametrize("tie_left", [True, False])
def test_n_plus_just_inside_the_reach(tmp_path, tie_left):
    # the N+ strip's far end is 19.99 um from the tie's near edge
    if tie_left:
        shapes = tie(-1, 0) + n_plus(0, 19.99)
    else:
        shapes = tie(20, 0) + n_plus(0.01, 20)
    values = figures(write(tmp_path / "inside.gds", shapes))
    assert values["tie_violations"] == 0
    assert values["tie_worst_um"] == pytest.approx(19.99, abs=0.011)


@pytest.mark.parametrize("tie_left", [True, False])
def test_n_plus_just_beyond_the_reach(tmp_path, tie_left):
    if tie_left:
        shapes = tie(-1, 0) + n_plus(0, 20.05)
    else:
        shapes = tie(20.05, 0) + n_plus(0, 20.05)
    values = figures(write(tmp_path / "beyond.gds", shapes))
    assert values["tie_violations"] == 1
    assert values["tie_worst_um"] == pytest.approx(20.05, abs=0.011)


def test_n_plus_in_a_well_needs_no_tie(tmp_path):
    shapes = tie(-1, 0) + n_plus(0, 40) + [(rules.NWELL, 15, -1, 45, 2)]
    values = figures(write(tmp_path / "well.gds", shapes))
    assert values["tie_violations"] == 0
    assert values["tie_worst_um"] == pytest.approx(15.0, abs=0.011)


def test_a_tie_without_contact_is_no_tie(tmp_path):
    shapes = [(rules.ACTIV, -1, 0, 0, 1), (rules.PSD, -1.2, -0.2, 0.2, 1.2)] + n_plus(0, 5)
    values = figures(write(tmp_path / "open_tie.gds", shapes))
    assert values["tie_violations"] == 1


def wide_pair(layer, wide_um, space_um, run_um, wide_left):
    """A wide line and a narrow neighbour of the same run."""
    narrow = 0.3
    if wide_left:
        return [(layer, 0, 0, wide_um, run_um), (layer, wide_um + space_um, 0, wide_um + space_um + narrow, run_um)]
    return [(layer, 0, 0, narrow, run_um), (layer, narrow + space_um, 0, narrow + space_um + wide_um, run_um)]


CASES = [
    # rule, layer, width of the wide line, run, limit
    ("m1_wide", rules.METALS["m1"], 0.31, 1.01, 0.22),
    ("m3_wide", rules.METALS["m3"], 0.40, 1.01, 0.24),
    ("m5_wide10", rules.METALS["m5"], 10.01, 10.01, 0.6),
    ("tm2_wide", rules.METALS["tm2"], 5.01, 50.01, 5.0),
]


@pytest.mark.parametrize("wide_left", [True, False])
@pytest.mark.parametrize("name, layer, width, run, limit", CASES)
def test_space_just_at_the_limit(tmp_path, name, layer, width, run, limit, wide_left):
    shapes = tie(-30, 0) + wide_pair(layer, width, limit, run, wide_left)
    values = figures(write(tmp_path / "at.gds", shapes))
    assert values[f"{name}_violations"] == 0
    assert values[f"{name}_space_um"] == pytest.approx(limit, abs=0.001)


@pytest.mark.parametrize("wide_left", [True, False])
@pytest.mark.parametrize("name, layer, width, run, limit", CASES)
def test_space_just_below_the_limit(tmp_path, name, layer, width, run, limit, wide_left):
    shapes = tie(-30, 0) + wide_pair(layer, width, limit - 0.01, run, wide_left)
    values = figures(write(tmp_path / "below.gds", shapes))
    assert values[f"{name}_violations"] == 1
    assert values[f"{name}_space_um"] == pytest.approx(limit - 0.01, abs=0.001)
    assert values["wide_space_violations"] >= 1


@pytest.mark.parametrize("name, layer, width, run, limit", CASES)
def test_a_line_at_the_width_is_not_wide(tmp_path, name, layer, width, run, limit):
    at_width = round(width - 0.01, 3)
    shapes = tie(-30, 0) + wide_pair(layer, at_width, limit - 0.01, run, True)
    values = figures(write(tmp_path / "narrow.gds", shapes))
    assert values[f"{name}_violations"] == 0
    assert values[f"{name}_lines"] == 0


@pytest.mark.parametrize("name, layer, width, run, limit", CASES)
def test_a_run_at_the_length_is_not_checked(tmp_path, name, layer, width, run, limit):
    at_run = round(run - 0.01, 3)
    shapes = tie(-30, 0) + wide_pair(layer, width, limit - 0.01, at_run, True)
    values = figures(write(tmp_path / "short.gds", shapes))
    assert values[f"{name}_violations"] == 0


def test_missing_gds_fails(tmp_path):
    with pytest.raises(rules.RuleError):
        rules.measure(tmp_path / "absent.gds")


def test_garbled_gds_fails(tmp_path):
    garbled = tmp_path / "garbled.gds"
    garbled.write_bytes(b"\x00\x06\x00\x02\x02\x58not a stream file at all")
    with pytest.raises(rules.RuleError):
        rules.measure(garbled)


def test_layout_without_active_fails(tmp_path):
    path = write(tmp_path / "metal_only.gds", [(rules.METALS["m1"], 0, 0, 1, 1)])
    with pytest.raises(rules.RuleError):
        rules.measure(path)


def test_the_top_cell_must_be_the_extracted_one(tmp_path):
    path = write(tmp_path / "probe.gds", tie(0, 0))
    netlist = tmp_path / "cells.spice"
    netlist.write_text("* extracted\n.subckt probe a b\n.ends\n")
    assert rules.measure(path, netlist)[0].startswith("tie_worst_um")
    netlist.write_text("* extracted\n.subckt other a b\n.ends\n")
    with pytest.raises(rules.RuleError):
        rules.measure(path, netlist)
    with pytest.raises(rules.RuleError):
        rules.measure(path, tmp_path / "absent.spice")


def test_command_exits_non_zero_on_a_missing_gds(tmp_path):
    result = subprocess.run([sys.executable, str(ROOT / "layout/rules.py"), str(tmp_path / "absent.gds")],
                            capture_output=True, text=True, timeout=120)
    assert result.returncode != 0
    assert "missing" in result.stderr
