import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT))

from measure import MeasureError  # noqa: E402
from sim import ngspice, netlist  # noqa: E402
from trim import edge  # noqa: E402

CELLS = ROOT / "cells"
LEAVES = ["bias.sp", "stage2.sp", "testnet.sp", "lvlshift.sp", "shifter.sp", "dvdd_detect.sp", "majtrim.sp"]
SCHEMATIC_CORE = ["core.sp", "stage1.sp", "trimdac.sp"]
FLAT_CORE = ROOT / "tests" / "cases" / "core_flat.sp"
TOP = "xdut vdd 0 dvdd ibias inp out out tout atest code5 code4 code3 code2 code1 code0 cmp mon fast majtrim\n"


def schematic():
    return netlist.devices([CELLS / name for name in SCHEMATIC_CORE + LEAVES], TOP)


def flat():
    return netlist.devices([FLAT_CORE] + [CELLS / name for name in LEAVES], TOP)


def core_devices(found):
    return [device for device in found if device.name.startswith("xdut.xcore.")]


# schematic and flat core

def test_pair_device_of_the_schematic():
    found = {device.name: device for device in schematic()}
    pair = found["xdut.xcore.x1.xm1"]
    assert pair.path == "n.xdut.xcore.x1.xm1.nsg13_hv_nmos"
    assert pair.parameter("delvto") == "@n.xdut.xcore.x1.xm1.nsg13_hv_nmos[delvto]"
    assert pair.terminals == ("xdut.xcore.x1.drain_a", "xdut.inn", "xdut.xcore.x1.tail", "0")
    assert (pair.w, pair.l, pair.ng) == (pytest.approx(231.45e-6), pytest.approx(3e-6), 15)
    assert pair.polarity == "nmos"
    assert found["xdut.xcore.x1.xm3"].polarity == "pmos"
    assert found["xdut.xcore.x1.xm3"].source == "vdd"


def test_flat_core_holds_the_same_transistors():
    ours = core_devices(schematic())
    theirs = [device for device in core_devices(flat()) if len(set(device.terminals[:3])) > 1]
    assert len(ours) == 43
    assert len(theirs) == 58
    for model in ("sg13_hv_nmos", "sg13_hv_pmos"):
        assert sum(device.w for device in theirs if device.model == model) == pytest.approx(
            sum(device.w for device in ours if device.model == model), rel=1e-9)


def test_pair_side_found_by_nets_on_both_cores():
    side, tail = edge.shifted_side(schematic())
    assert tail == "xdut.xcore.x1.tail"
    assert [device.name for device in side] == ["xdut.xcore.x1.xm1"]

    side, tail = edge.shifted_side(flat())
    assert tail == "xdut.xcore.x1_tail"
    assert len(side) == 3
    assert {device.path for device in side} == {"n.xdut.xcore.x36.nsg13_hv_nmos", "n.xdut.xcore.x37.nsg13_hv_nmos",
                                                  "n.xdut.xcore.x38.nsg13_hv_nmos"}
    assert sum(device.w for device in side) == pytest.approx(231.45e-6)


def test_a_pair_without_a_shared_tail_fails():
    found = [device for device in schematic() if device.name != "xdut.xcore.x1.xm2"]
    with pytest.raises(MeasureError, match="one tail"):
        edge.shifted_side(found)


# a small deck with a known answer

SMALL = """\
* small
.subckt cell a b vss
XM1 a b vss vss sg13_hv_nmos
+ w=2u l=0.5u ng=2   ; continued
M7 b a vss vss sg13_hv_nmos w=1u l=1u
XR1 a b vss rppd w=1u l=2u
.ends cell
.subckt pair in out vdd vss
x1 in mid vss cell
XMP out in vdd vdd sg13_hv_pmos w=3u l=0.4u
.include {part}
.ends pair
"""


def write_small(folder, part="part.sp"):
    (folder / "part.sp").write_text("x2 mid out vss cell\n")
    path = folder / "small.sp"
    path.write_text(SMALL.format(part=part))
    return path


def test_small_deck_flattened(tmp_path):
    found = netlist.devices([write_small(tmp_path)], "xdut input output supply 0 pair\n")
    assert [device.name for device in found] == ["xdut.x1.xm1", "xdut.x1.m7", "xdut.xmp", "xdut.x2.xm1", "xdut.x2.m7"]
    first = found[0]
    assert first.terminals == ("input", "xdut.mid", "0", "0")
    assert (first.w, first.ng) == (pytest.approx(2e-6), 2)
    assert found[1].path == "m.xdut.x1.m7"
    assert found[2].terminals == ("output", "input", "supply", "supply")
    assert netlist.with_terminals(found, "nmos", gate="xdut.mid") == [first, found[4]]


def test_the_device_path_reaches_the_kit_instance(tmp_path):
    deck = "\n".join(["delvto read back", ngspice.header("tt"),
                      ".subckt core d g s", "X3 d g s s sg13_hv_nmos w=10u l=2u ng=2", ".ends core",
                      "xdut d g 0 core", "vd d 0 1", "vg g 0 0.8"])
    (tmp_path / "deck.sp").write_text(deck + "\n")
    device, = netlist.devices([tmp_path / "deck.sp"])
    control = [".control", f"alter {device.parameter('delvto')} = 0.006", "op",
               f"let shift_seen = {device.parameter('delvto')}", "print shift_seen", ".endc", ".end"]
    figures = ngspice.as_dict(ngspice.run(deck + "\n" + "\n".join(control) + "\n", tmp_path / "run"))
    assert figures["shift_seen"] == [pytest.approx(0.006)]


# missing or garbled input

def test_missing_file_fails(tmp_path):
    with pytest.raises(netlist.NetlistError, match="missing"):
        netlist.devices([tmp_path / "absent.sp"], TOP)


def test_missing_include_fails(tmp_path):
    with pytest.raises(netlist.NetlistError, match="missing"):
        netlist.devices([write_small(tmp_path, part="absent.sp")], "xdut a b c 0 pair\n")


@pytest.mark.parametrize("change, message", [
    ((".ends cell\n", ""), "subcircuit"),
    (("x1 in mid vss cell", "x1 in mid cell"), "ports"),
    (("ng=2", "ng=two"), "number"),
    (("XMP out in vdd vdd", "XMP out in vdd"), "terminals"),
    (("w=3u l=0.4u", "l=0.4u"), "no w"),
])
def test_garbled_deck_fails(tmp_path, change, message):
    path = write_small(tmp_path)
    path.write_text(path.read_text().replace(*change, 1))
    with pytest.raises(netlist.NetlistError, match=message):
        netlist.devices([path], "xdut a b c 0 pair\n")


def test_a_deck_without_the_top_instance_fails(tmp_path):
    with pytest.raises(netlist.NetlistError, match="xdut"):
        netlist.devices([write_small(tmp_path)], "xother a b c 0 pair\n")
    with pytest.raises(netlist.NetlistError, match="not defined"):
        netlist.devices([write_small(tmp_path)], "xdut a b c 0 absent\n")
