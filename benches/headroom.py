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
PLACEHOLDER = "set devices = ( )"
PER_LINE = 6


def analog_devices(found):
    """Devices of the core, bias and second stage that must stay saturated.

    Two kinds are left out, since their Vds minus Vdsat means nothing:
    switches, whose gate is driven by a level shifter (at code 32 in buffer
    mode some pass their unit in triode and the others are off), and dummies,
    whose drain, gate and source are one net.
    """
    logic = {device.drain for device in found if device.name.startswith(SHIFTERS)}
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


def deck_body(devices):
    """The headroom deck without its title, cell include and .end, with the device list filled in."""
    lines = DECK.read_text().splitlines()[1:]
    body = [line for line in lines
            if not line.lower().startswith(".include cells/") and line.strip().lower() != ".end"]
    if body.count(PLACEHOLDER) != 1:
        raise MeasureError(f"{DECK} must hold the line '{PLACEHOLDER}' once")
    paths = [device.path for device in devices]
    chunks = [" ".join(paths[start:start + PER_LINE]) for start in range(0, len(paths), PER_LINE)]
    filled = [PLACEHOLDER] + [f"set devices = ( $devices {chunk} )" for chunk in chunks]
    index = body.index(PLACEHOLDER)
    return "\n".join(body[:index] + filled + body[index + 1:])


def main():
    try:
        files = netlist_files()
        body = deck_body([])
        found = netlist.devices(files, body)
        devices = analog_devices(found)
        left_out = [device.name for device in found
                    if device.name.startswith(ANALOG) and device not in devices]
        print(f"{len(devices)} analog devices; left out: {' '.join(left_out) or 'none'}")

        deck = "\n".join([DECK.read_text().splitlines()[0], *netlist_lines(), deck_body(devices), ".end", ""])
        folder = Path(os.environ["SIGNOFF_DIR"]) / "headroom"
        figures = ngspice.as_dict(ngspice.run(deck, folder, name="headroom"))
    except (ngspice.SimError, netlist.NetlistError, MeasureError) as error:
        sys.exit(f"headroom: {error}")

    margins = figures.get("margin_mv", [])
    if len(margins) != 2:
        sys.exit(f"headroom: expected a margin at each input level, got {margins}")
    log = (folder / "headroom.log").read_text(errors="replace")
    for line in log.splitlines():
        if re.match(r"^(input |  \S+ \S+$)", line):
            print(line)
    for margin in margins:
        print(f"margin_mv = {margin:.5g}")


if __name__ == "__main__":
    main()
