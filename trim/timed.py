#!/usr/bin/env python3
"""Trim search of a few mismatch seeds as one transient at the tester's own timing."""

import argparse
import re
import sys
import time
from pathlib import Path

import numpy as np

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT))

from measure import MeasureError, read_wrdata, value_at  # noqa: E402
from sim import netlist, ngspice  # noqa: E402
from sim.ngspice import FAILURE  # noqa: E402
from sim.session import Session  # noqa: E402
from trim import procedure  # noqa: E402
from trim.edge import shifted_side  # noqa: E402
from trim.production import BENCH, TRIM_INPUT_V, Tester, read_sweep, trim_sweep_body  # noqa: E402

DVDD_V = {"tt": 1.2, "ss_cold": 1.08, "ss_hot": 1.08, "ff_cold": 1.32, "ff_hot": 1.32}
CELLS = ("bias", "stage1", "trimdac", "core", "stage2", "testnet", "shifter", "dvdd_detect", "lvlshift", "majtrim")
DRIVERS = ("code5", "code4", "code3", "code2", "code1", "code0", "cmp", "mon", "fast")
DRIVER_LINE = re.compile(r"^V(code[0-5]|cmp|mon|fast) (drive\w+) 0 (\S+)$", re.MULTILINE)
TEMP_LINE = re.compile(r"^\.temp \S+$", re.MULTILINE)

SETTLE_S = 20e-6
GAP_S = 5e-6
EDGE_S = 1e-9
PRINT_STEP_S = 0.1e-6
MAX_STEP_S = 1e-6

SWEEP_LIMIT_V = 0.1

# Every stretch of transient must answer within the session's reply limit.
PIECES = 3


class Schedule:
    """Decision windows, each opened by a code load and read WAIT_S later."""

    def __init__(self, count=procedure.BITS, wait=procedure.WAIT_S, settle=SETTLE_S, gap=GAP_S):
        self.starts = [settle + index * (wait + gap) for index in range(count)]
        self.ends = [start + wait for start in self.starts]
        self.stop = self.ends[-1] + gap


class Drivers:
    """PWL register drivers with an edge at every window start.

    Every edge time is in the sources before the transient starts, and a load
    only changes values. With PWL points added during a pause, the step onto
    the new edge ended in 'timestep too small' just short of it.
    """

    def __init__(self, schedule, level, initial):
        self.level = level
        self.times = [0.0]
        for start in schedule.starts:
            self.times += [start, start + EDGE_S]
        self.values = {name: [initial[name]] * len(self.times) for name in DRIVERS}

    def load(self, index, code, cmp):
        wanted = {f"code{bit}": code >> bit & 1 for bit in range(procedure.BITS)}
        wanted.update(cmp=int(cmp), mon=0, fast=0)
        for name, bit in wanted.items():
            for point in range(2 * index + 2, len(self.times)):
                self.values[name][point] = self.level if bit else 0.0

    def commands(self):
        lines = []
        for name in DRIVERS:
            pairs = " ".join(f"{moment:.12g} {value:.12g}" for moment, value in zip(self.times, self.values[name]))
            lines.append(f"alter @v{name}[pwl] = [ {pairs} ]")
        return "\n".join(lines)


def timed_bench(level, bench=BENCH):
    """The production bench with PWL register drivers, and their reset values."""
    initial = {}

    def replace(match):
        name, node, value = match.groups()
        if name in initial:
            raise MeasureError(f"the bench drives {name} twice")
        initial[name] = level if value == "{dvdd}" else float(value)
        return f"V{name} {node} 0 pwl(0 {initial[name]:.12g})"

    try:
        text = DRIVER_LINE.sub(replace, bench)
    except ValueError as error:
        raise MeasureError(f"a register driver has no plain value: {error}") from None
    missing = [name for name in DRIVERS if name not in initial]
    if missing:
        raise MeasureError(f"the bench has no driver for {', '.join(missing)}")
    return text + ".option method=gear\n", initial


def pair_draw():
    """The vector of the threshold draw of one pair device on inn, found by its nets."""
    side, _ = shifted_side(netlist.devices([ROOT / "cells" / f"{cell}.sp" for cell in CELLS], BENCH))
    return side[0].parameter("delvto")


def deck(title, corner, seed, bench):
    """Kit header with mismatch, the cells and a bench, at the trim temperature."""
    header, count = TEMP_LINE.subn(f".temp {procedure.TRIM_TEMP_C}", ngspice.header(corner, mismatch=True, seed=seed))
    if count != 1:
        raise MeasureError(f"the {corner} header sets the temperature {count} times")
    lines = [title, header, f".param dvdd={DVDD_V[corner]}"]
    for cell in CELLS:
        path = ROOT / "cells" / f"{cell}.sp"
        if not path.is_file():
            raise MeasureError(f"{path} is missing")
        lines.append(f".include {path}")
    return "\n".join([*lines, "", bench, ".end", ""])


def last_crossing(time_s, value, level, start, end):
    """Last crossing of level between start and end, in seconds from start.

    Returns None when the signal stays on one side for the whole window.
    """
    if not (np.isfinite(level) and start < end):
        raise MeasureError(f"no window to search: level {level!r}, {start!r} to {end!r} s")
    first = value_at(time_s, value, start)
    last = value_at(time_s, value, end)
    time_s = np.asarray(time_s, dtype=float)
    value = np.asarray(value, dtype=float)

    inside = (time_s > start) & (time_s < end)
    moments = np.concatenate([[start], time_s[inside], [end]])
    values = np.concatenate([[first], value[inside], [last]])
    above = values > level
    changes = np.flatnonzero(above[1:] != above[:-1])
    if not len(changes):
        return None

    index = changes[-1]
    fraction = (level - values[index]) / (values[index + 1] - values[index])
    return float(moments[index] + fraction * (moments[index + 1] - moments[index]) - start)


def read_window(path, start, end, level):
    """tout at the end of a window against level, and its last crossing."""
    table = read_wrdata(path, ["time", "v(tout)"])
    moments, tout = table["time"], table["v(tout)"]
    return value_at(moments, tout, end) - level, last_crossing(moments, tout, level, start, end), moments[-1]


def run_piece(session, command, name, pauses):
    """One stretch of the transient, checked from its own output.

    The session refuses any reply with 'simulation interrupted', which is also
    how a pause at a stop ends. So the stretch writes to a file, and only a
    pause that ngspice reports as a met stop condition is let through.
    """
    path = session.folder / f"{name}.txt"
    path.unlink(missing_ok=True)
    reply = session.command(f"{command} >& {name}.txt")
    if not path.is_file():
        raise ngspice.SimError(f"ngspice wrote no output for '{command}'")
    text = path.read_text(errors="replace")
    session.log.write(text)

    paused = "condition met: stop" in text
    bad = [line for line in text.splitlines()
           if FAILURE.search(line) and not (paused and line.strip().endswith("simulation interrupted"))]
    if bad:
        raise ngspice.SimError(f"ngspice failed on '{command}': {bad[0].strip()}")
    if paused != pauses:
        raise ngspice.SimError(f"'{command}' {'paused' if paused else 'ran to its end'} unexpectedly")
    return reply + text


def timed_search(corner, seed, folder):
    level = DVDD_V[corner]
    bench, initial = timed_bench(level)
    schedule = Schedule()
    drivers = Drivers(schedule, level, initial)
    decisions = []

    text = deck(f"Majtrim trim search at the tester's timing, seed {seed}", corner, seed, bench)
    with Session(text, folder) as session:
        session.command("echo ready")
        supply = session.value("let supply = @vvdd[dc]\nprint supply", "supply")
        draw = session.value(f"let draw = {pair_draw()}\nprint draw", "draw")
        session.command("save v(tout)\nset wr_singlescale\nset wr_vecnames")

        def decide(trial):
            index = len(decisions)
            start, end = schedule.starts[index], schedule.ends[index]
            drivers.load(index, trial, cmp=True)
            session.command(drivers.commands())

            for piece in range(PIECES):
                session.command(f"delete all\nstop when time > {start + (piece + 1) * (end - start) / PIECES:.12g}")
                name = f"piece_{index}_{piece}"
                if index or piece:
                    run_piece(session, "resume", name, pauses=True)
                    continue

                # power-up operating point in buffer mode at the reset code
                output = run_piece(session, f"tran {PRINT_STEP_S:g} {schedule.stop:.12g} 0 {MAX_STEP_S:g}",
                                   name, pauses=True)
                temps = [float(match) for match in re.findall(r"analysis at TEMP = (\S+)", output)]
                if not temps or abs(temps[-1] - procedure.TRIM_TEMP_C) > 1e-6:
                    raise ngspice.SimError(f"the transient ran at {temps} C, not {procedure.TRIM_TEMP_C} C")

            session.command(f"wrdata window_{index}.txt v(tout)")
            reading, crossing, reached = read_window(session.folder / f"window_{index}.txt", start, end, 0.5 * supply)
            if index + 1 < len(schedule.starts) and reached >= schedule.starts[index + 1]:
                raise ngspice.SimError(f"the pause at {reached:g} s ran into the next window")
            decisions.append({"code": trial, "reading": reading, "crossing": crossing})
            return reading > 0

        code = procedure.search(decide)
        session.command("delete all")
        run_piece(session, "resume", "piece_end", pauses=False)
    return code, decisions, draw


def settled_search(corner, seed, folder):
    """The production search, each decision an operating point."""
    text = deck(f"Majtrim settled trim search, seed {seed}", corner, seed, BENCH)
    decisions = []
    with Session(text, folder) as session:
        tester = Tester(session)
        draw = session.value(f"let draw = {pair_draw()}\nprint draw", "draw")
        tester.conditions(procedure.TRIM_TEMP_C, tester.supply, TRIM_INPUT_V)

        def decide(code):
            tester.write(code, cmp=True)
            reading = tester.measure("v(tout) - 0.5*v(vdd)")
            decisions.append({"code": code, "reading": reading})
            return reading > 0

        code = procedure.search(decide)
    return code, decisions, draw


def sweep_offsets(corner, seed, folder):
    """Buffer-mode offsets at every code, from the trim bench's transient."""
    text = deck(f"Majtrim buffer offsets at every code, seed {seed}", corner, seed, trim_sweep_body())
    ngspice.run(text, folder, name="sweep")
    temps = re.findall(r"analysis at TEMP = (\S+)", (Path(folder) / "sweep.log").read_text())
    if not temps or any(abs(float(value) - procedure.TRIM_TEMP_C) > 1e-6 for value in temps):
        raise MeasureError(f"the sweep ran at {temps} C, not {procedure.TRIM_TEMP_C} C")
    offsets = read_sweep(folder)
    if np.max(np.abs(offsets)) > SWEEP_LIMIT_V:
        raise MeasureError(f"the sweep holds an offset of {np.max(np.abs(offsets)):g} V, so a code did not settle")
    return offsets


def crossing_text(crossing):
    return "none" if crossing is None else f"{1e6 * crossing:.1f}"


def report_seed(seed, settled, timed, offsets, clock):
    """Lines of the results for one seed."""
    settled_code, settled_decisions = settled
    timed_code, timed_decisions = timed
    best, expected = procedure.expected_codes(offsets)
    lines = [f"seed {seed}: code {settled_code} settled, {timed_code} timed"
             f"{'' if settled_code == timed_code else ' (different)'}, the sweep expects {expected} (best {best})",
             f"{'decision':>8} {'code':>4} {'overdrive_uv':>12} {'settled_v':>10} {'timed_v':>10} {'crossing_us':>11}"]
    for number, (point, transient) in enumerate(zip(settled_decisions, timed_decisions), start=1):
        code = point["code"] if point["code"] == transient["code"] else f"{point['code']}/{transient['code']}"
        overdrive = 0.5 * (offsets[transient["code"] - 1] + offsets[transient["code"]])
        lines.append(f"{number:>8} {code:>4} {1e6 * overdrive:>+12.1f} {point['reading']:>+10.4f} "
                     f"{transient['reading']:>+10.4f} {crossing_text(transient['crossing']):>11}")
    used = [decision["crossing"] for decision in timed_decisions if decision["crossing"] is not None]
    lines.append(f"latest crossing {crossing_text(max(used) if used else None)} us into the "
                 f"{1e6 * procedure.WAIT_S:.0f} us wait")
    lines.append("wall time: " + ", ".join(f"{phase} {seconds:.1f} s" for phase, seconds in clock.items()))
    return lines


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--corner", default="tt", choices=sorted(DVDD_V))
    parser.add_argument("--seeds", type=int, nargs="+", default=[1, 2, 3])
    parser.add_argument("--rundir", type=Path, default=ROOT / "build" / "timed")
    parser.add_argument("--out", type=Path, help="results file, written once every seed has run")
    args = parser.parse_args()
    if args.out:
        args.out.unlink(missing_ok=True)

    process, supply, _, passives = ngspice.CORNERS[args.corner]
    lines = [f"Trim search at {args.corner} ({process}, {passives}, {supply} V, dvdd {DVDD_V[args.corner]} V) "
             f"and {procedure.TRIM_TEMP_C} C, {1e3 * procedure.WAIT_S:g} ms per decision",
             "overdrive_uv  mean buffer offset of code - 1 and code, from the trim bench's sweep",
             "settled_v     tout - vdd/2 at the decision, from an operating point",
             "timed_v       tout - vdd/2 at the end of the wait, from one transient over all decisions",
             "crossing_us   last crossing of vdd/2 after the code load, none if tout kept its side",
             ""]
    print("\n".join(lines), flush=True)

    differ = []
    for seed in args.seeds:
        folder = args.rundir / f"seed{seed}"
        clock = {}
        try:
            start = time.monotonic()
            settled_code, settled_decisions, settled_draw = settled_search(args.corner, seed, folder / "settled")
            clock["settled"] = time.monotonic() - start

            start = time.monotonic()
            timed_code, timed_decisions, timed_draw = timed_search(args.corner, seed, folder / "timed")
            clock["timed"] = time.monotonic() - start

            start = time.monotonic()
            offsets = sweep_offsets(args.corner, seed, folder / "sweep")
            clock["sweep"] = time.monotonic() - start
            block = report_seed(seed, (settled_code, settled_decisions), (timed_code, timed_decisions), offsets, clock)
        except (ngspice.SimError, MeasureError, ValueError) as error:
            sys.exit(f"timed: seed {seed}: {error}")

        # Both searches must see the same part.
        if timed_draw != settled_draw:
            sys.exit(f"timed: seed {seed}: the pair's threshold draw is {timed_draw} V in the timed deck "
                     f"and {settled_draw} V in the settled one")

        print("\n".join(block) + "\n", flush=True)
        lines += [*block, ""]
        if timed_code != settled_code:
            differ.append(seed)

    lines.append(f"codes differ for seeds {' '.join(map(str, differ))}" if differ else
                 f"same code for every seed ({' '.join(map(str, args.seeds))})")
    print(lines[-1])
    if args.out:
        args.out.parent.mkdir(parents=True, exist_ok=True)
        args.out.write_text("\n".join(lines) + "\n")
    if differ:
        sys.exit(1)


if __name__ == "__main__":
    main()
