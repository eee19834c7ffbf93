#!/usr/bin/env python3
"""Production trim of one part, simulated as the tester runs it."""

import os
import re
import sys
import time
from pathlib import Path

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT))

from measure import (RESET_CODE, MeasureError, read_figures, read_wrdata, transient_fallbacks,  # noqa: E402
                     worst_magnitude)
from sim import ngspice  # noqa: E402
from sim.session import Session  # noqa: E402
from trim import procedure  # noqa: E402

TRIM_INPUT_V = 1.7
RESIDUAL_INPUTS_V = (1.4, 1.7, 2.0)
HELD_TEMPS_C = (-40, 0, 27, 85, 125)
HELD_SUPPLIES_V = (3.0, 3.6)

TOP = re.compile(r"^\s*\.subckt\s+majtrim\s", re.IGNORECASE | re.MULTILINE)


NODE_LINE = re.compile(r"^([a-z0-9_.\[\]]+) = ([-+0-9.e]+)$", re.IGNORECASE)


def node_voltages(text):
    """Node voltages from a 'print all' after an operating point, without branch currents and device nodes."""
    voltages = {}
    for line in text.splitlines():
        match = NODE_LINE.match(line.strip())
        if match and "#" not in match.group(1) and not match.group(1).startswith("@"):
            voltages[match.group(1)] = float(match.group(2))
    return voltages


def bench_lines(supply, source, drivers, cmp, fast=0):
    """The amplifier with the bridge, load, tester pins and register drivers."""
    return f"""\
xdut vdd 0 dvdd ibias inp out out tout atest code5 code4 code3 code2 code1 code0 cmp mon fast majtrim

* supplies and bias
Vvdd vdd 0 {supply}
Vdvdd dvdd 0 {{dvdd}}
Ibias vdd ibias 10u

* bridge source, load and tester inputs
Vsource source 0 {source}
Rsource source inp 1k
Cload out 0 10p
Rtout tout 0 10meg
Ratest atest 0 10meg

* register drivers
{drivers}
Vcmp drivecmp 0 {cmp}
Rcmp drivecmp cmp 1k
Vmon drivemon 0 0
Rmon drivemon mon 1k
Vfast drivefast 0 {fast}
Rfast drivefast fast 1k
"""


RESET_DRIVERS = "\n".join(f"Vcode{bit} drive{bit} 0 {'{dvdd}' if RESET_CODE >> bit & 1 else 0}\n"
                           f"Rcode{bit} drive{bit} code{bit} 1k" for bit in reversed(range(procedure.BITS)))

# With dvdd up the detector's node sits near ground; starting Newton there
# avoids the detector's stalls that the transient fallback cannot mend.
DETECTOR_NODESET = ".nodeset v(xdut.xshift.xdetect.detect)=0 v(xdut.xshift.xdetect.detect_b)={supply} v(xdut.xshift.hold)=0"

BENCH = bench_lines("{vdd}", TRIM_INPUT_V, RESET_DRIVERS, 0) + f"""
{DETECTOR_NODESET.format(supply="{vdd}")}

* Tighter tolerances left this circuit with no operating point at some
* conditions. This deck only takes the comparator's decisions, which read the
* side of tout from mid-supply.
.option reltol=1e-4 vntol=1e-7
"""


class Tester:
    """Register writes and comparator decisions of one part on the bench."""

    def __init__(self, session):
        self.session = session
        session.command("echo ready")
        self.level = session.value("let level = @vdvdd[dc]\nprint level", "level")
        self.supply = session.value("let supply = @vvdd[dc]\nprint supply", "supply")
        self.present = None

    def write(self, code, cmp):
        lines = [f"alter vcode{bit} dc = {self.level if code >> bit & 1 else 0}" for bit in range(procedure.BITS)]
        lines.append(f"alter vcmp dc = {self.level if cmp else 0}")
        self.session.command("\n".join(lines))

    def conditions(self, temp_c, supply_v, input_v):
        self.session.command(f"option temp = {temp_c}\nalter vvdd dc = {supply_v}\nalter vsource dc = {input_v}")
        self.present = (temp_c, supply_v)

    def measure(self, expression):
        """One operating point, checked against the conditions that were asked for."""
        reply = self.session.command(f"op\nlet reading = {expression}\nprint reading\n"
                                     "let supply_seen = v(vdd)\nprint supply_seen")
        values = read_figures(reply, ["reading", "supply_seen"])
        temps = [float(match) for match in re.findall(r"analysis at TEMP = (\S+)", reply)]
        temp_c, supply_v = self.present
        if not temps or abs(temps[-1] - temp_c) > 1e-6:
            raise ngspice.SimError(f"operating point ran at {temps} C, not {temp_c} C")
        if abs(values["supply_seen"][-1] - supply_v) > 1e-6:
            raise ngspice.SimError(f"vdd is {values['supply_seen'][-1]} V, not {supply_v} V")

        # A failed operating point quietly turns into a short transient from
        # power-up, which stops long before the comparator settles near its
        # flip, so such a point is refused.
        if "Transient op started" in reply:
            raise ngspice.SimError("the comparator operating point only converged as a transient")
        return values["reading"][-1]

    def buffer_nodesets(self, code, fast=False):
        """Node voltages of the part in buffer mode with the code, at 27 C and the lower held supply, as .nodeset lines.

        fast takes them in the fast range, whose level shifter and sections
        sit on the other rail. Newton stopped on a latch node held there.
        """
        self.write(code, cmp=False)
        self.session.command(f"alter vfast dc = {self.level if fast else 0}")
        self.conditions(procedure.TRIM_TEMP_C, HELD_SUPPLIES_V[0], TRIM_INPUT_V)
        reply = self.session.command("destroy all\nop\nprint all")
        self.session.command("alter vfast dc = 0")
        if "Transient op started" in reply:
            raise ngspice.SimError("the buffer operating point only converged as a transient")
        voltages = node_voltages(reply)
        if "out" not in voltages:
            raise ngspice.SimError("the buffer operating point printed no node voltages")
        return "\n".join(f".nodeset v({node})={value:.12g}" for node, value in voltages.items())

    def search(self):
        """The tester's search at 27 C with the input at the trim level."""
        self.conditions(procedure.TRIM_TEMP_C, self.supply, TRIM_INPUT_V)
        return procedure.search(self.decide)

    def decide(self, code):
        self.write(code, cmp=True)
        level = self.measure("v(tout) - 0.5*v(vdd)")
        print(f"decision at code {code}: tout {level:+.4f} V from mid-supply")
        return level > 0


def netlist_files():
    """The cells' netlist from signoff, and the top where the netlist lacks it."""
    missing = [name for name in ("SIGNOFF_HEADER", "SIGNOFF_NETLIST", "SIGNOFF_DIR") if not os.environ.get(name)]
    if missing:
        raise MeasureError(f"{', '.join(missing)} not set; this runs under signoff's command bench")
    netlist = Path(os.environ["SIGNOFF_NETLIST"])
    if not netlist.is_file():
        raise MeasureError(f"{netlist} is missing")

    # The top only wires the leaves, so it is not a listed cell. One copy serves
    # every deck of the run, so an edit of the cell during a run cannot split it.
    if TOP.search(netlist.read_text()):
        return [netlist]
    copy = Path(os.environ["SIGNOFF_DIR"]) / "majtrim.sp"
    if not copy.is_file():
        top = ROOT / "cells" / "majtrim.sp"
        if not top.is_file():
            raise MeasureError(f"{top} is missing and the netlist has no majtrim")
        copy.parent.mkdir(parents=True, exist_ok=True)
        copy.write_text(top.read_text())
    return [netlist, copy]


def netlist_lines():
    files = netlist_files()
    header = Path(os.environ["SIGNOFF_HEADER"])
    if not header.is_file():
        raise MeasureError(f"{header} is missing")
    return [f".include {header}"] + [f".include {path}" for path in files]


def trim_sweep_body():
    """The trim bench after its title line, without its cell includes and its .end."""
    return "\n".join(ngspice.bench_body(ROOT / "benches" / "trim.sp"))


def read_sweep(folder):
    """The offsets at all 64 codes that the trim bench wrote in folder."""
    table = read_wrdata(Path(folder) / "trim_offsets.txt", ["code", "offset"])
    if len(table["offset"]) != procedure.CODES:
        raise MeasureError(f"the sweep wrote {len(table['offset'])} offsets, not {procedure.CODES}")
    return table["offset"]


# Each transient starts from a buffer-mode operating point. From the node
# voltages of one buffer-mode point of the same part in the same range
# (Tester.buffer_nodesets), Newton reaches it in about 20 steps at every
# temperature and supply of the bench, where gmin stepping from the detector's
# nodeset alone took some 1500. A fallback to a transient operating point is
# refused, because buffer-mode points in the tester's session once ended in
# 'timestep too small'.
BUFFER_OPTIONS = """
{nodeset}
.option method=gear reltol=1e-5 vntol=1e-8 abstol=1e-13
"""

# window length, then its early and late readings from the window's start, in us
NORMAL_WINDOW = (30, 15, 28)
FAST_WINDOW = (30, 8, 13)
SETTLED_V = 1e-6


def buffer_offsets(code, temps, conditions, alters=(), label="buffer", fast=False, nodesets=None):
    """Buffer offsets at each temperature and (supply, input) condition with the code held.

    One ngspice run takes a transient at each temperature that steps the
    supply and input through the conditions, a window each, in the normal or
    (with fast) the fast range. Every window is read twice and its later
    reading counts once the two agree within SETTLED_V. alters are ngspice
    commands run before the first transient, and nodesets the operating
    points' start (the detector's nodeset where none is given). Returns the
    offsets, a list per temperature in the order of conditions.
    """
    length, early, late = FAST_WINDOW if fast else NORMAL_WINDOW
    supply, level = [], []
    for index, (supply_v, input_v) in enumerate(conditions):
        supply += [f"{index * length}u {supply_v}", f"{(index + 1) * length - 1}u {supply_v}"]
        level += [f"{index * length}u {input_v}", f"{(index + 1) * length - 1}u {input_v}"]

    # The fast range's windows are read earlier, so its transient stops sooner.
    control, readings = [".control", *alters, "save v(out) v(inp)"], []
    for temp_index, temp_c in enumerate(temps):
        control += [f"option temp = {temp_c}", f"tran 50n {(len(conditions) - 1) * length + late + 1}u 0 1u",
                    "let offset = v(out) - v(inp)"]
        for index, (supply_v, input_v) in enumerate(conditions):
            tag = f"{temp_index}_{index}"
            control += [f"meas tran early_{tag} find offset at={index * length + early}u",
                        f"meas tran offset_{tag} find offset at={index * length + late}u",
                        f"let drift_{tag} = offset_{tag} - early_{tag}",
                        f"print drift_{tag}"]
            readings.append((temp_c, supply_v, input_v, tag))
        control.append("destroy all")
    control.append(".endc")

    drivers = "\n".join(f"Ecode{bit} drive{bit} 0 dvdd 0 {code >> bit & 1}\nRcode{bit} drive{bit} code{bit} 1k"
                        for bit in reversed(range(procedure.BITS)))
    bench = bench_lines(f"pwl({' '.join(supply)})", f"pwl({' '.join(level)})", drivers, 0, "{dvdd}" if fast else 0)
    start = nodesets or DETECTOR_NODESET.format(supply=conditions[0][0])
    bench += BUFFER_OPTIONS.format(nodeset=start) + "\n".join(control) + "\n"
    deck = "\n".join([f"Majtrim buffer offsets{' in the fast range' if fast else ''} at "
                      f"{', '.join(str(temp_c) for temp_c in temps)} C", *netlist_lines(), "", bench, ".end", ""])
    folder = Path(os.environ["SIGNOFF_DIR"]) / label
    figures = ngspice.as_dict(ngspice.run(deck, folder, name=label))
    log = folder / f"{label}.log"
    if transient_fallbacks(log):
        raise ngspice.SimError(f"a buffer operating point of {label} only converged as a transient")
    seen = [float(value) for value in re.findall(r"analysis at TEMP = (\S+)", log.read_text())]
    if len(seen) != len(temps) or any(abs(a - b) > 1e-6 for a, b in zip(seen, temps)):
        raise MeasureError(f"{label} ran at {seen} C, not {list(temps)} C")

    offsets = {temp_c: [] for temp_c in temps}
    for temp_c, supply_v, input_v, tag in readings:
        where = f"{temp_c} C, {supply_v} V, {input_v} V{' in the fast range' if fast else ''}"
        found = {key: figures.get(f"{key}_{tag}", []) for key in ("offset", "drift")}
        if any(len(found[key]) != 1 for key in found):
            raise MeasureError(f"buffer run at {where} printed offset_{tag} as {found['offset']} "
                               f"and drift_{tag} as {found['drift']}")
        offset, drift = found["offset"][0], found["drift"][0]
        print(f"settling at {where}: {1e6 * drift:+.4f} uV from {early} to {late} us")
        if not abs(drift) <= SETTLED_V:
            raise MeasureError(f"buffer offset at {where} moved {1e6 * drift:+.3f} uV from {early} to {late} us, "
                               "so it has not settled")
        offsets[temp_c].append(offset)
    return [offsets[temp_c] for temp_c in temps]


def held_offsets(code, alters=(), label="held", nodesets=None, fast_nodesets=None):
    """Offsets with the code held over temperature and supply, input at the trim level, as buffer_offsets gives them.

    fast_nodesets, where given, reads the fast range too, from that start.
    """
    held, fast_held = [], []
    conditions = [(supply_v, TRIM_INPUT_V) for supply_v in HELD_SUPPLIES_V]
    for temp_c, offsets in zip(HELD_TEMPS_C, buffer_offsets(code, HELD_TEMPS_C, conditions, alters, label,
                                                            nodesets=nodesets)):
        for supply_v, offset in zip(HELD_SUPPLIES_V, offsets):
            held.append(offset)
            print(f"held at {temp_c} C, {supply_v} V: {1e3 * offset:+.4f} mV")
    if fast_nodesets is not None:
        for temp_c, offsets in zip(HELD_TEMPS_C, buffer_offsets(code, HELD_TEMPS_C, conditions, alters,
                                                                f"{label}_fast", True, fast_nodesets)):
            for supply_v, offset in zip(HELD_SUPPLIES_V, offsets):
                fast_held.append(offset)
                print(f"fast held at {temp_c} C, {supply_v} V: {1e3 * offset:+.4f} mV")
    return held, fast_held


def trim_part(tester):
    clock = {}

    start = time.monotonic()
    code = tester.search()
    clock["search"] = time.monotonic() - start

    start = time.monotonic()
    nodesets = tester.buffer_nodesets(code)
    fast_nodesets = tester.buffer_nodesets(code, fast=True)
    clock["start"] = time.monotonic() - start

    start = time.monotonic()
    conditions = [(tester.supply, input_v) for input_v in RESIDUAL_INPUTS_V]
    residual = buffer_offsets(code, [procedure.TRIM_TEMP_C], conditions, label="residual", nodesets=nodesets)[0]
    fast_residual = buffer_offsets(code, [procedure.TRIM_TEMP_C], conditions, label="residual_fast", fast=True,
                                   nodesets=fast_nodesets)[0]
    for input_v, offset in zip(RESIDUAL_INPUTS_V, residual):
        print(f"residual at {input_v} V: {1e6 * offset:+.2f} uV")
    for input_v, offset in zip(RESIDUAL_INPUTS_V, fast_residual):
        print(f"fast residual at {input_v} V: {1e6 * offset:+.2f} uV")
    clock["residual"] = time.monotonic() - start

    start = time.monotonic()
    held, fast_held = held_offsets(code, nodesets=nodesets, fast_nodesets=fast_nodesets)
    clock["held"] = time.monotonic() - start

    worst = {name: worst_magnitude(values) for name, values in
             (("residual", residual), ("held", held), ("fast_residual", fast_residual), ("fast_held", fast_held))}
    return code, worst, clock


def main():
    begin = time.monotonic()
    try:
        lines = netlist_lines()
        deck = "\n".join(["Majtrim production trim", *lines, "", BENCH, ".end", ""])
        with Session(deck, os.environ["SIGNOFF_DIR"]) as session:
            tester = Tester(session)
            code, worst, clock = trim_part(tester)
    except (ngspice.SimError, MeasureError, ValueError) as error:
        sys.exit(f"production: {error}")

    wall = time.monotonic() - begin
    print("wall time: " + ", ".join(f"{phase} {seconds:.2f} s" for phase, seconds in clock.items()))
    print(f"code_chosen = {code}")
    print(f"residual_uv = {1e6 * worst['residual']:.5g}")
    print(f"held_mv = {1e3 * worst['held']:.5g}")
    print(f"fast_residual_uv = {1e6 * worst['fast_residual']:.5g}")
    print(f"fast_held_mv = {1e3 * worst['fast_held']:.5g}")
    print(f"wall_s = {wall:.3g}")


if __name__ == "__main__":
    main()
