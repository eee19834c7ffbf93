import os
import subprocess
import sys
from dataclasses import replace
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT))
sys.path.insert(0, str(ROOT / "benches"))

import headroom  # noqa: E402
from measure import MeasureError, read_figures  # noqa: E402
from sim import ngspice  # noqa: E402
from test_netlist import CELLS, FLAT_CORE, LEAVES, flat, schematic  # noqa: E402

SWITCHES = {f"xdut.xcore.x2.xm{side}{bit}" for side in "ab" for bit in "012345h"}
RANGE_SWITCHES = {f"xdut.xstage2.{name}" for name in
                  ("xg6fp", "xg6fn", "xu6f", "xs7f", "xh7f", "xh7fn", "xzp", "xzn")}
SECTIONS = {"xdut.xstage2.xm6f", "xdut.xstage2.xm7f"}


def test_schematic_keeps_every_analog_device_but_the_switches():
    found = schematic()
    kept = {device.name for device in headroom.analog_devices(found)}
    analog = {device.name for device in found if device.name.startswith(headroom.ANALOG)}
    assert analog - kept == SWITCHES | RANGE_SWITCHES
    assert len(kept) == 41
    assert {"xdut.xcore.x1.xm1", "xdut.xcore.x2.xmu5", "xdut.xcore.x2.xmc5", "xdut.xcore.x2.xmr4",
            "xdut.xstage2.xm6", "xdut.xbias.xmb5"} <= kept


def test_flat_core_leaves_out_switches_and_dummies():
    found = flat()
    kept = headroom.analog_devices(found)
    dropped = [device for device in found if device.name.startswith(headroom.ANALOG) and device not in kept]
    assert len(dropped) == 14 + 2 + 8
    assert sum(device.drain == device.gate == device.source == "0" for device in dropped) == 2
    assert not any(device.name.startswith("xdut.xshift.") for device in kept)


# the two ranges

def test_normal_range_leaves_out_the_added_sections():
    normal, fast = headroom.range_devices(schematic())
    assert {device.name for device in fast} - {device.name for device in normal} == SECTIONS
    assert {"xdut.xstage2.xm6", "xdut.xstage2.xm7"} <= {device.name for device in normal}
    assert headroom.switched_nodes(schematic()) == {"xdut.xstage2.g6f", "xdut.xstage2.s7f", "xdut.xstage2.mid"}


def test_flat_core_has_the_same_sections():
    normal, fast = headroom.range_devices(flat())
    assert {device.name for device in fast} - {device.name for device in normal} == SECTIONS
    assert len(fast) - len(normal) == 2


def test_sections_are_found_by_their_nets():
    found = schematic()
    renamed = [replace(device, name=f"xdut.xstage2.x{index}") if device.name.startswith("xdut.xstage2.")
               else device for index, device in enumerate(found)]
    normal, fast = headroom.range_devices(renamed)
    sections = [device for device in fast if device not in normal]
    assert sorted((device.gate, device.source) for device in sections) == [
        ("xdut.nbias", "xdut.xstage2.s7f"), ("xdut.xstage2.g6f", "vdd")]


def test_missing_range_enable_fails():
    found = [device for device in schematic() if device.drain != "xdut.fastvb"]
    with pytest.raises(MeasureError, match="fastvb"):
        headroom.range_devices(found)


def test_sections_missing_from_their_switched_nodes_fail():
    found = [device for device in schematic() if device.name not in SECTIONS]
    with pytest.raises(MeasureError, match="g6f"):
        headroom.range_devices(found)


def test_an_empty_selection_fails():
    with pytest.raises(MeasureError):
        headroom.analog_devices([device for device in schematic() if device.name.startswith("xdut.xshift.")])


def test_deck_gets_every_device_path_of_each_range():
    normal, fast = headroom.range_devices(schematic())
    body = headroom.deck_body(normal, fast)
    for name, devices in (("normal_devices", normal), ("fast_devices", fast)):
        listed = " ".join(line for line in body.splitlines() if line.startswith(f"set {name}"))
        assert all(f" {device.path} " in listed for device in devices)
    sections = " ".join(line for line in body.splitlines() if line.startswith("set normal_devices"))
    assert "xm6f" not in sections and "xm7f" not in sections
    assert ".include cells/" not in body


def test_headroom_runs_on_a_flat_core(tmp_path):
    netlist = tmp_path / "cells.spice"
    netlist.write_text("".join((path).read_text() for path in [FLAT_CORE] + [CELLS / name for name in LEAVES]))
    # the project's own options, as signoff adds them
    options = ".option rshunt=1e12 abstol=1e-10\n"
    (tmp_path / "header.spice").write_text(ngspice.header("tt") + ".param dvdd=1.2\n" + options)
    environment = {**os.environ, "SIGNOFF_HEADER": str(tmp_path / "header.spice"),
                   "SIGNOFF_NETLIST": str(netlist), "SIGNOFF_DIR": str(tmp_path / "run")}
    result = subprocess.run([sys.executable, str(ROOT / "benches" / "headroom.py")], cwd=ROOT,
                            capture_output=True, text=True, env=environment, timeout=300)
    assert result.returncode == 0, result.stderr
    margins = read_figures(result.stdout, ["margin_mv"])["margin_mv"]
    assert len(margins) == 4
    assert all(50 < margin < 500 for margin in margins)
    assert "n.xdut.xcore.x58.nsg13_hv_nmos" not in result.stdout
    assert "fast range, input 2.0 V, smallest margin " in result.stdout
    normal = result.stdout.split("normal range, input 1.4 V, Vds")[1].split("fast range, input 1.4 V, Vds")[0]
    fast = result.stdout.split("fast range, input 1.4 V, Vds")[1]
    assert "xm6f" not in normal and "xm7f" not in normal
    assert "n.xdut.xstage2.xm6f.nsg13_hv_pmos" in fast and "n.xdut.xstage2.xm7f.nsg13_hv_nmos" in fast


def test_headroom_fails_outside_signoff():
    environment = {key: value for key, value in os.environ.items() if not key.startswith("SIGNOFF_")}
    result = subprocess.run([sys.executable, str(ROOT / "benches" / "headroom.py")], cwd=ROOT,
                            capture_output=True, text=True, env=environment, timeout=60)
    assert result.returncode != 0
    assert "SIGNOFF_HEADER" in result.stderr
