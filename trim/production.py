#!/usr/bin/env python3
"""Production trim of one part, simulated as the tester runs it."""

import os
import re
import select
import subprocess
import sys
import time
from pathlib import Path

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT))

from measure import MeasureError, read_figures, read_wrdata, worst_magnitude  # noqa: E402
from sim import ngspice  # noqa: E402
from trim import procedure  # noqa: E402

TRIM_INPUT_V = 1.7
RESIDUAL_INPUTS_V = (1.4, 1.7, 2.0)
HELD_TEMPS_C = (-40, 0, 27, 85, 125)
HELD_SUPPLIES_V = (3.0, 3.6)

REPLY_TIMEOUT_S = 600
MAX_READS = 100000
FAILURE = re.compile(r"\berror\b|simulation interrupted|aborted|no convergence|timestep too small",
                     re.IGNORECASE)
TOP = re.compile(r"^\s*\.subckt\s+majtrim\s", re.IGNORECASE | re.MULTILINE)

BENCH = """\
xdut vdd 0 dvdd ibias inp out out tout atest code5 code4 code3 code2 code1 code0 cmp mon majtrim

* supplies and bias
Vvdd vdd 0 {vdd}
Vdvdd dvdd 0 {dvdd}
Ibias vdd ibias 10u

* bridge source, load and tester inputs
Vsource source 0 1.7
Rsource source inp 1k
Cload out 0 10p
Rtout tout 0 10meg
Ratest atest 0 10meg

* register drivers, reset state
Vcode5 drive5 0 {dvdd}
Rcode5 drive5 code5 1k
Vcode4 drive4 0 0
Rcode4 drive4 code4 1k
Vcode3 drive3 0 0
Rcode3 drive3 code3 1k
Vcode2 drive2 0 0
Rcode2 drive2 code2 1k
Vcode1 drive1 0 0
Rcode1 drive1 code1 1k
Vcode0 drive0 0 0
Rcode0 drive0 code0 1k
Vcmp drivecmp 0 0
Rcmp drivecmp cmp 1k
Vmon drivemon 0 0
Rmon drivemon mon 1k

* With dvdd up the detector's node sits near ground; starting Newton there
* avoids the detector's stalls that the transient fallback cannot mend.
.nodeset v(xdut.xshift.xdetect.detect)=0 v(xdut.xshift.xdetect.detect_b)={vdd} v(xdut.xshift.hold)=0

* Tighter tolerances left this circuit with no operating point at some
* conditions. This deck only takes the comparator's decisions, which read the
* side of tout from mid-supply.
.option reltol=1e-4 vntol=1e-7
"""


class Session:
    """One ngspice process in pipe mode, driven a command at a time."""

    def __init__(self, deck, folder):
        self.folder = Path(folder)
        self.folder.mkdir(parents=True, exist_ok=True)
        (self.folder / ".spiceinit").write_text(ngspice.spiceinit())
        (self.folder / "production.sp").write_text(deck)
        self.log = open(self.folder / "production.log", "w")
        self.count = 0
        try:
            self.process = subprocess.Popen(
                ["ngspice", "-p", "production.sp"],
                cwd=self.folder, stdin=subprocess.PIPE, stdout=subprocess.PIPE, stderr=subprocess.STDOUT,
                env={**os.environ, "HOME": str(self.folder)},
            )
        except FileNotFoundError:
            self.log.close()
            raise ngspice.SimError("ngspice is not on the PATH") from None

    def __enter__(self):
        return self

    def __exit__(self, *exception):
        self.close()

    def close(self):
        if self.process.poll() is None:
            try:
                self.process.stdin.write(b"quit\n")
                self.process.stdin.flush()
                self.process.wait(timeout=30)
            except (BrokenPipeError, subprocess.TimeoutExpired):
                self.process.kill()
                self.process.wait()
        self.log.close()

    def command(self, text):
        """Run one or more commands and return what ngspice printed."""
        self.count += 1
        marker = f"production_done_{self.count}"
        try:
            self.process.stdin.write(f"{text}\necho {marker}\n".encode())
            self.process.stdin.flush()
        except BrokenPipeError:
            raise ngspice.SimError(f"ngspice stopped before '{text.splitlines()[0]}'") from None

        # Read the raw pipe, because a buffered reader can hold lines that select cannot see.
        received = b""
        stream = self.process.stdout.fileno()
        for _ in range(MAX_READS):
            if marker.encode() + b"\n" in received:
                break
            ready, _, _ = select.select([stream], [], [], REPLY_TIMEOUT_S)
            if not ready:
                raise ngspice.SimError(f"ngspice gave no answer in {REPLY_TIMEOUT_S} s to '{text}'")
            chunk = os.read(stream, 65536)
            if not chunk:
                self.log.write(received.decode(errors="replace"))
                raise ngspice.SimError(f"ngspice exited during '{text}': {received.decode(errors='replace')[-400:]}")
            received += chunk
        else:
            raise ngspice.SimError(f"ngspice output for '{text}' never ended")

        reply = received.decode(errors="replace").split(marker + "\n")[0]
        self.log.write(reply)
        self.log.flush()
        bad = [line for line in reply.splitlines() if FAILURE.search(line)]
        if bad:
            raise ngspice.SimError(f"ngspice failed on '{text.splitlines()[0]}': {bad[0].strip()}")
        return reply

    def value(self, commands, name):
        return read_figures(self.command(commands), [name])[name][-1]


class Tester:
    """Register writes and readings of one part on the bench."""

    def __init__(self, session):
        self.session = session
        session.command("echo ready")
        self.level = session.value("let level = @vdvdd[dc]\nprint level", "level")
        self.supply = session.value("let supply = @vvdd[dc]\nprint supply", "supply")
        self.present = None
        self.fallbacks = 0

    def write(self, code, cmp):
        lines = [f"alter vcode{bit} dc = {self.level if code >> bit & 1 else 0}" for bit in range(procedure.BITS)]
        lines.append(f"alter vcmp dc = {self.level if cmp else 0}")
        self.session.command("\n".join(lines))

    def conditions(self, temp_c, supply_v, input_v):
        self.session.command(f"option temp = {temp_c}\nalter vvdd dc = {supply_v}\nalter vsource dc = {input_v}")
        self.present = (temp_c, supply_v)

    def measure(self, expression, decision=False):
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
        # power-up. The buffer settles well within it, but the comparator can
        # need the whole 3 ms wait near its flip, so a decision made that way
        # is refused.
        if "Transient op started" in reply:
            if decision:
                raise ngspice.SimError("the comparator operating point only converged as a transient, "
                                       "which stops long before the comparator settles near its flip")
            self.fallbacks += 1
        return values["reading"][-1]

    def decide(self, code):
        self.write(code, cmp=True)
        level = self.measure("v(tout) - 0.5*v(vdd)", decision=True)
        print(f"decision at code {code}: tout {level:+.4f} V from mid-supply")
        return level > 0

    def offset(self):
        return self.measure("v(out) - v(inp)")


def netlist_lines():
    missing = [name for name in ("SIGNOFF_HEADER", "SIGNOFF_NETLIST", "SIGNOFF_DIR") if not os.environ.get(name)]
    if missing:
        raise MeasureError(f"{', '.join(missing)} not set; production runs under signoff's command bench")
    header = Path(os.environ["SIGNOFF_HEADER"])
    netlist = Path(os.environ["SIGNOFF_NETLIST"])
    for path in (header, netlist):
        if not path.is_file():
            raise MeasureError(f"{path} is missing")
    lines = [f".include {header}", f".include {netlist}"]

    # The top only wires the leaves, so it is not a listed cell.
    if not TOP.search(netlist.read_text()):
        top = ROOT / "cells" / "majtrim.sp"
        if not top.is_file():
            raise MeasureError(f"{top} is missing and the netlist has no majtrim")
        lines.append(f".include {top}")
    return lines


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


def sweep_offsets():
    """Buffer-mode offsets at all 64 codes from the trim bench's deck."""
    text = "\n".join(["Majtrim production sweep", *netlist_lines(), trim_sweep_body(), ".end", ""])
    folder = Path(os.environ["SIGNOFF_DIR"]) / "sweep"
    ngspice.run(text, folder, name="sweep")
    return list(read_sweep(folder))


BUFFER_BENCH = """\
xdut vdd 0 dvdd ibias inp out out tout atest code5 code4 code3 code2 code1 code0 cmp mon majtrim

* supply and input step through the conditions, one window each
Vvdd vdd 0 pwl({supply})
Vdvdd dvdd 0 {{dvdd}}
Ibias vdd ibias 10u

Vsource source 0 pwl({input})
Rsource source inp 1k
Cload out 0 10p
Rtout tout 0 10meg
Ratest atest 0 10meg

* the register holds the code, and leaves comparator mode after 5 us
{drivers}
Vcmp drivecmp 0 pwl(0 {{dvdd}} 5u {{dvdd}} 5.001u 0)
Rcmp drivecmp cmp 1k
Vmon drivemon 0 0
Rmon drivemon mon 1k

* The switches change state on a slewing output here, and with reltol 1e-4
* the step control ran into 'timestep too small' for a third of the seeds; the
* decision bench's tolerances carried all 56 such runs of 19 seeds through.
.option method=gear reltol=1e-6 vntol=1e-9 abstol=1e-14

.control
option temp = {temp}
save v(out) v(inp)
tran 50n {stop}u 0 200n
let offset = v(out) - v(inp)
{reads}
.endc
"""

WINDOW_US = 60
START_US = 5


def buffer_offsets(code, temp_c, conditions):
    """Buffer offsets at each (supply, input) condition with the code held.

    Operating points in buffer mode failed for some seeds at some conditions,
    while comparator-mode ones did not. So each run starts from a comparator
    operating point, leaves comparator mode as the tester does, and steps the
    supply and input through the conditions in one transient.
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
    bench = BUFFER_BENCH.format(supply=" ".join(supply), input=" ".join(level), drivers=drivers,
                                temp=temp_c, stop=START_US + len(conditions) * WINDOW_US, reads=reads)
    name = f"buffer_{temp_c}"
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
    held = []
    for temp_c in HELD_TEMPS_C:
        conditions = [(supply_v, TRIM_INPUT_V) for supply_v in HELD_SUPPLIES_V]
        for supply_v, offset in zip(HELD_SUPPLIES_V, buffer_offsets(code, temp_c, conditions)):
            held.append(offset)
            print(f"held at {temp_c} C, {supply_v} V: {1e3 * offset:+.4f} mV")
    clock["held"] = time.monotonic() - start

    # buffer-mode sweep, for comparison only: the trim bench's transient through
    # every code, which is faster than 64 operating points
    start = time.monotonic()
    offsets = sweep_offsets()
    best, expected = procedure.expected_codes(offsets)
    clock["sweep"] = time.monotonic() - start

    print(f"search found {code}, the sweep expects {expected}, smallest offset at {best} "
          f"({1e6 * offsets[best]:+.2f} uV)")
    return code, best, worst_magnitude(residual), worst_magnitude(held), clock


def main():
    begin = time.monotonic()
    try:
        lines = netlist_lines()
        deck = "\n".join(["Majtrim production trim", *lines, "", BENCH, ".end", ""])
        with Session(deck, os.environ["SIGNOFF_DIR"]) as session:
            tester = Tester(session)
            code, best, residual, held, clock = trim_part(tester)
            fallbacks = tester.fallbacks
    except (ngspice.SimError, MeasureError, ValueError) as error:
        sys.exit(f"production: {error}")

    wall = time.monotonic() - begin
    print("wall time: " + ", ".join(f"{phase} {seconds:.2f} s" for phase, seconds in clock.items()))
    print(f"code_chosen = {code}")
    print(f"code_best = {best}")
    print(f"residual_uv = {1e6 * residual:.5g}")
    print(f"held_mv = {1e3 * held:.5g}")
    print(f"transient_ops = {fallbacks}")
    print(f"wall_s = {wall:.3g}")


if __name__ == "__main__":
    main()
