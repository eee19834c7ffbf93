import os
import subprocess
import sys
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


def test_schematic_keeps_every_analog_device_but_the_switches():
    found = schematic()
    kept = {device.name for device in headroom.analog_devices(found)}
    analog = {device.name for device in found if device.name.startswith(headroom.ANALOG)}
    assert analog - kept == SWITCHES
    assert len(kept) == 39
    assert {"xdut.xcore.x1.xm1", "xdut.xcore.x2.xmu5", "xdut.xcore.x2.xmc5", "xdut.xcore.x2.xmr4",
            "xdut.xstage2.xm6", "xdut.xbias.xmb5"} <= kept


def test_flat_core_leaves_out_switches_and_dummies():
    found = flat()
    kept = headroom.analog_devices(found)
    dropped = [device for device in found if device.name.startswith(headroom.ANALOG) and device not in kept]
    assert len(dropped) == 14 + 2
    assert sum(device.drain == device.gate == device.source == "0" for device in dropped) == 2
    assert not any(device.name.startswith("xdut.xshift.") for device in kept)


def test_an_empty_selection_fails():
    with pytest.raises(MeasureError):
        headroom.analog_devices([device for device in schematic() if device.name.startswith("xdut.xshift.")])


def test_deck_gets_every_device_path():
    devices = headroom.analog_devices(schematic())
    body = headroom.deck_body(devices)
    listed = " ".join(line for line in body.splitlines() if line.startswith("set devices"))
    assert all(f" {device.path} " in listed for device in devices)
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
    assert len(margins) == 2
    assert all(50 < margin < 500 for margin in margins)
    assert "n.xdut.xcore.x58.nsg13_hv_nmos" not in result.stdout


def test_headroom_fails_outside_signoff():
    environment = {key: value for key, value in os.environ.items() if not key.startswith("SIGNOFF_")}
    result = subprocess.run([sys.executable, str(ROOT / "benches" / "headroom.py")], cwd=ROOT,
                            capture_output=True, text=True, env=environment, timeout=60)
    assert result.returncode != 0
    assert "SIGNOFF_HEADER" in result.stderr
