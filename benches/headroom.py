#!/usr/bin/env python3
"""Headroom of the analog devices, found by their nets so that an extracted core works too."""

import os
import re
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT))

from measure import MeasureError  # noqa: E402
from sim import ngspice, netlist  # noqa: E402
from trim.production import netlist_files, netlist_lines  # noqa: E402

DECK = ROOT / "benches" / "headroom.sp"
ANALOG = ("xdut.xcore.", "xdut.xbias.", "xdut.xstage2.")
SHIFTERS = "xdut.xshift."
RANGE_ENABLES = ("xdut.fastv", "xdut.fastvb")
PLACEHOLDERS = ("normal_devices", "fast_devices")
PER_LINE = 6


def shifter_outputs(found):
    """The nets that the level shifters drive."""
    return {device.drain for device in found if device.name.startswith(SHIFTERS)}


def analog_devices(found):
    """Devices of the core, bias and second stage that must stay saturated.

    Two kinds are left out, since their Vds minus Vdsat means nothing:
    switches, whose gate is driven by a level shifter (at code 32 in buffer
    mode some pass their unit in triode and the others are off), and dummies,
    whose drain, gate and source are one net.
    """
    logic = shifter_outputs(found)
    kept = []
    for device in found:
        if not device.name.startswith(ANALOG):
            continue
        if device.gate in logic or device.drain == device.gate == device.source:
            continue
        kept.append(device)
    if not kept:
        raise MeasureError("no analog device found under " + ", ".join(ANALOG))
    return kept


def switched_nodes(found):
    """Nodes that the range switches tie to a rail or hold at another node.

    These are the channel terminals of the devices gated by fastv or fastvb,
    except the supplies (a bulk) and the nets that an always-on device drives
    with its drain, such as out.
    """
    logic = shifter_outputs(found)
    missing = [net for net in RANGE_ENABLES if net not in logic]
    if missing:
        raise MeasureError(f"no level shifter drives {', '.join(missing)}")
    switches = [device for device in found if device.gate in RANGE_ENABLES]
    if not switches:
        raise MeasureError("no device is gated by " + " or ".join(RANGE_ENABLES))
    bulks = {device.bulk for device in found}
    driven = {device.drain for device in found if device not in switches}
    return {net for device in switches for net in (device.drain, device.source)} - bulks - driven


def range_devices(found):
    """The analog devices counted in each range, as (normal, fast).

    In the normal range the fast range's sections are off, so their devices,
    whose gate or source is a switched node, are left out there.
    """
    fast = analog_devices(found)
    nodes = switched_nodes(found)
    normal = [device for device in fast if device.gate not in nodes and device.source not in nodes]
    if len(normal) == len(fast):
        raise MeasureError("no analog device sits on a node switched by the range ("
                           + ", ".join(sorted(nodes)) + ")")
    return normal, fast


def deck_body(normal, fast):
    """The headroom deck without its title, cell include and .end, with each range's devices filled in."""
    body = ngspice.bench_body(DECK)
    for name, devices in zip(PLACEHOLDERS, (normal, fast)):
        placeholder = f"set {name} = ( )"
        if body.count(placeholder) != 1:
            raise MeasureError(f"{DECK} must hold the line '{placeholder}' once")
        paths = [device.path for device in devices]
        chunks = [" ".join(paths[start:start + PER_LINE]) for start in range(0, len(paths), PER_LINE)]
        filled = [placeholder] + [f"set {name} = ( ${name} {chunk} )" for chunk in chunks]
        index = body.index(placeholder)
        body = body[:index] + filled + body[index + 1:]
    return "\n".join(body)


def main():
    try:
        files = netlist_files()
        body = deck_body([], [])
        found = netlist.devices(files, body)
        normal, fast = range_devices(found)
        left_out = [device.name for device in found
                    if device.name.startswith(ANALOG) and device not in fast]
        sections = [device.name for device in fast if device not in normal]
        print(f"{len(fast)} analog devices; left out: {' '.join(left_out) or 'none'}")
        print(f"off in the normal range: {' '.join(sections)}")

        deck = "\n".join([DECK.read_text().splitlines()[0], *netlist_lines(), deck_body(normal, fast), ".end", ""])
        folder = Path(os.environ["SIGNOFF_DIR"]) / "headroom"
        figures = ngspice.as_dict(ngspice.run(deck, folder, name="headroom"))
    except (ngspice.SimError, netlist.NetlistError, MeasureError) as error:
        sys.exit(f"headroom: {error}")

    margins = figures.get("margin_mv", [])
    if len(margins) != 4:
        sys.exit(f"headroom: expected a margin in each range at each input level, got {margins}")
    log = (folder / "headroom.log").read_text(errors="replace")
    for line in log.splitlines():
        if re.match(r"^(\w+ range, input |  \S+ \S+$)", line):
            print(line)
    for margin in margins:
        print(f"margin_mv = {margin:.5g}")


if __name__ == "__main__":
    main()
