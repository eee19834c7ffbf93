#!/usr/bin/env python3
"""Production trim of one part, simulated as the tester runs it."""

import os
import re
import sys
import time
from pathlib import Path

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT))

from measure import RESET_CODE, MeasureError, read_figures, read_wrdata, worst_magnitude  # noqa: E402
from sim import ngspice  # noqa: E402
from sim.session import Session  # noqa: E402
from trim import procedure  # noqa: E402

TRIM_INPUT_V = 1.7
RESIDUAL_INPUTS_V = (1.4, 1.7, 2.0)
HELD_TEMPS_C = (-40, 0, 27, 85, 125)
HELD_SUPPLIES_V = (3.0, 3.6)

TOP = re.compile(r"^\s*\.subckt\s+majtrim\s", re.IGNORECASE | re.MULTILINE)


def bench_lines(supply, source, drivers, cmp):
    """The amplifier with the bridge, load, tester pins and register drivers."""
    return f"""\
xdut vdd 0 dvdd ibias inp out out tout atest code5 code4 code3 code2 code1 code0 cmp mon majtrim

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
"""


RESET_DRIVERS = "\n".join(f"Vcode{bit} drive{bit} 0 {'{dvdd}' if RESET_CODE >> bit & 1 else 0}\n"
                           f"Rcode{bit} drive{bit} code{bit} 1k" for bit in reversed(range(procedure.BITS)))

BENCH = bench_lines("{vdd}", TRIM_INPUT_V, RESET_DRIVERS, 0) + """
* With dvdd up the detector's node sits near ground; starting Newton there
* avoids the detector's stalls that the transient fallback cannot mend.
.nodeset v(xdut.xshift.xdetect.detect)=0 v(xdut.xshift.xdetect.detect_b)={vdd} v(xdut.xshift.hold)=0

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
    lines = (ROOT / "benches" / "trim.sp").read_text().splitlines()[1:]
    return "\n".join(line for line in lines
                     if not line.lower().startswith(".include cells/") and line.strip().lower() != ".end")


def read_sweep(folder):
    """The offsets at all 64 codes that the trim bench wrote in folder."""
    table = read_wrdata(Path(folder) / "trim_offsets.txt", ["code", "offset"])
    if len(table["offset"]) != procedure.CODES:
        raise MeasureError(f"the sweep wrote {len(table['offset'])} offsets, not {procedure.CODES}")
    return table["offset"]


# The switches change state on a slewing output here, and with reltol 1e-4 the
# step control ran into 'timestep too small' for a third of the seeds; the
# decision bench's tolerances carried all 56 such runs of 19 seeds through.
BUFFER_CONTROL = """
.option method=gear reltol=1e-6 vntol=1e-9 abstol=1e-14

.control
option temp = {temp}
{alters}
save v(out) v(inp)
tran 50n {stop}u 0 200n
let offset = v(out) - v(inp)
{reads}
.endc
"""

WINDOW_US = 60
START_US = 5


def buffer_offsets(code, temp_c, conditions, alters=(), label="buffer"):
    """Buffer offsets at each (supply, input) condition with the code held.

    Operating points in buffer mode failed for some seeds at some conditions,
    while comparator-mode ones did not. So each run starts from a comparator
    operating point, leaves comparator mode after 5 us as the tester does, and
    steps the supply and input through the conditions in one transient.
    alters are ngspice commands run before the transient.
    """
    supply, level = [], []
    for index, (supply_v, input_v) in enumerate(conditions):
        start = START_US + index * WINDOW_US
        supply += [f"{start}u {supply_v}", f"{start + WINDOW_US - 1}u {supply_v}"]
        level += [f"{start}u {input_v}", f"{start + WINDOW_US - 1}u {input_v}"]
    first_supply, first_input = conditions[0]
    supply = [f"0 {first_supply}"] + supply
    level = [f"0 {first_input}"] + level
    reads = "\n".join(f"meas tran offset_{index} find offset at={START_US + (index + 1) * WINDOW_US - 2}u"
                      for index in range(len(conditions)))
    drivers = "\n".join(f"Ecode{bit} drive{bit} 0 dvdd 0 {code >> bit & 1}\nRcode{bit} drive{bit} code{bit} 1k"
                        for bit in reversed(range(procedure.BITS)))
    bench = bench_lines(f"pwl({' '.join(supply)})", f"pwl({' '.join(level)})", drivers,
                        f"pwl(0 {{dvdd}} {START_US}u {{dvdd}} {START_US + 0.001}u 0)")
    bench += BUFFER_CONTROL.format(temp=temp_c, alters="\n".join(alters), reads=reads,
                                   stop=START_US + len(conditions) * WINDOW_US)
    name = f"{label}_{temp_c}"
    deck = "\n".join([f"Majtrim buffer offsets at {temp_c} C", *netlist_lines(), "", bench, ".end", ""])
    folder = Path(os.environ["SIGNOFF_DIR"]) / name
    figures = ngspice.as_dict(ngspice.run(deck, folder, name=name))
    temps = re.findall(r"analysis at TEMP = (\S+)", (folder / f"{name}.log").read_text())
    if not temps or any(abs(float(value) - temp_c) > 1e-6 for value in temps):
        raise MeasureError(f"buffer run at {temp_c} C ran at {temps} C")
    values = []
    for index in range(len(conditions)):
        found = figures.get(f"offset_{index}", [])
        if len(found) != 1:
            raise MeasureError(f"buffer run at {temp_c} C printed offset_{index} as {found}")
        values.append(found[0])
    return values


def held_offsets(code, alters=(), label="buffer"):
    """Offsets with the code held over temperature and supply, input at the trim level."""
    held = []
    conditions = [(supply_v, TRIM_INPUT_V) for supply_v in HELD_SUPPLIES_V]
    for temp_c in HELD_TEMPS_C:
        for supply_v, offset in zip(HELD_SUPPLIES_V, buffer_offsets(code, temp_c, conditions, alters, label)):
            held.append(offset)
            print(f"held at {temp_c} C, {supply_v} V: {1e3 * offset:+.4f} mV")
    return held


def trim_part(tester):
    clock = {}

    start = time.monotonic()
    tester.conditions(procedure.TRIM_TEMP_C, tester.supply, TRIM_INPUT_V)
    code = procedure.search(tester.decide)
    clock["search"] = time.monotonic() - start

    start = time.monotonic()
    conditions = [(tester.supply, input_v) for input_v in RESIDUAL_INPUTS_V]
    residual = buffer_offsets(code, procedure.TRIM_TEMP_C, conditions)
    for input_v, offset in zip(RESIDUAL_INPUTS_V, residual):
        print(f"residual at {input_v} V: {1e6 * offset:+.2f} uV")
    clock["residual"] = time.monotonic() - start

    start = time.monotonic()
    held = held_offsets(code)
    clock["held"] = time.monotonic() - start

    return code, worst_magnitude(residual), worst_magnitude(held), clock


def main():
    begin = time.monotonic()
    try:
        lines = netlist_lines()
        deck = "\n".join(["Majtrim production trim", *lines, "", BENCH, ".end", ""])
        with Session(deck, os.environ["SIGNOFF_DIR"]) as session:
            tester = Tester(session)
            code, residual, held, clock = trim_part(tester)
    except (ngspice.SimError, MeasureError, ValueError) as error:
        sys.exit(f"production: {error}")

    wall = time.monotonic() - begin
    print("wall time: " + ", ".join(f"{phase} {seconds:.2f} s" for phase, seconds in clock.items()))
    print(f"code_chosen = {code}")
    print(f"residual_uv = {1e6 * residual:.5g}")
    print(f"held_mv = {1e3 * held:.5g}")
    print(f"wall_s = {wall:.3g}")


if __name__ == "__main__":
    main()
