#!/usr/bin/env python3
"""Held offset of a part that needs most of the trim range, made with a flat pair threshold shift."""

import os
import sys
import time
from pathlib import Path

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT))

from measure import MeasureError, worst_magnitude  # noqa: E402
from sim import ngspice, netlist  # noqa: E402
from sim.session import Session  # noqa: E402
from trim import procedure  # noqa: E402
from trim.production import (BENCH, Tester, held_offsets, netlist_files,  # noqa: E402
                             netlist_lines)

SHIFTS_V = (6e-3, -6e-3)
INN = "xdut.inn"
INP = "inp"


def shifted_side(found):
    """Every finger of the pair's inn side: gate on inn, source on the tail that the inp side shares."""
    inn = netlist.with_terminals(found, "nmos", gate=INN)
    inp = netlist.with_terminals(found, "nmos", gate=INP)
    tails = {device.source for device in inn} & {device.source for device in inp}
    if len(tails) != 1:
        raise MeasureError(f"expected one tail shared by the devices on {INN} and {INP}, found {sorted(tails)}")
    tail = tails.pop()
    side = [device for device in inn if device.source == tail]
    if not side:
        raise MeasureError(f"no pair device has its gate on {INN} and its source on {tail}")
    return side, tail


def trim_shifted(shift_v, side, label):
    """The tester's search at 27 C on the shifted part, then the held offsets."""
    alters = [f"alter {device.parameter('delvto')} = {shift_v:.9g}" for device in side]
    deck = "\n".join([f"Majtrim trim with the pair's inn side shifted {1e3 * shift_v:+g} mV", *netlist_lines(),
                      "", BENCH, ".end", ""])
    with Session(deck, Path(os.environ["SIGNOFF_DIR"]) / label, name="search") as session:
        session.command("\n".join(alters))

        # the kit's own value, read back, so a path that ngspice ignored is caught
        for device in side:
            seen = session.value(f"let shift_seen = {device.parameter('delvto')}\nprint shift_seen", "shift_seen")
            if abs(seen - shift_v) > 1e-9:
                raise ngspice.SimError(f"{device.name} holds delvto {seen} V, not {shift_v} V")

        tester = Tester(session)
        code = tester.search()
        nodesets = tester.buffer_nodesets(code)
    held, _ = held_offsets(code, alters, f"{label}_held", nodesets=nodesets)
    return code, held


def main():
    begin = time.monotonic()
    worst = []
    try:
        side, tail = shifted_side(netlist.devices(netlist_files(), BENCH))
        print(f"shifted on {tail}: {' '.join(device.name for device in side)}")
        for shift_v in SHIFTS_V:
            label = f"shift_{'up' if shift_v > 0 else 'down'}"
            code, held = trim_shifted(shift_v, side, label)
            worst.append(worst_magnitude(held))
            print(f"shift {1e3 * shift_v:+g} mV: code {code}, worst held {1e3 * worst[-1]:.4f} mV")
            if code in (0, procedure.CODES - 1):
                print(f"shift {1e3 * shift_v:+g} mV: the search ended at the end of the range")
    except (ngspice.SimError, netlist.NetlistError, MeasureError, ValueError) as error:
        sys.exit(f"held_edge: {error}")

    print(f"wall time {time.monotonic() - begin:.1f} s")
    print(f"held_mv = {1e3 * max(worst):.5g}")


if __name__ == "__main__":
    main()
