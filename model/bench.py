#!/usr/bin/env python3
"""Offset model against the transistors for one part, at the corner and seed that signoff gives."""

import os
import re
import sys
import time
import tomllib
from pathlib import Path

ROOT = Path(__file__).resolve().parents[1]

sys.path.insert(0, str(ROOT))

from measure import MeasureError  # noqa: E402
from model import offset as model_offset  # noqa: E402
from model import residue  # noqa: E402
from sim import netlist, ngspice  # noqa: E402
from sim.session import Session  # noqa: E402
from trim import procedure, production  # noqa: E402
from trim.production import (RESET_DRIVERS, TRIM_INPUT_V, bench_lines, netlist_files, netlist_lines,  # noqa: E402
                             node_voltages)

CONFIG = ROOT / "signoff" / "majtrim.toml"
LIMITS = ROOT / "signoff" / "majtrim.limits.toml"
AMPLIFIER_CELLS = ("bias", "core", "stage2", "testnet", "lvlshift")

DETECTOR_NODESET = production.DETECTOR_NODESET.format(supply="{vdd}")

# Offsets of tens of microvolts need these, and the session's operating points
# start from the first run's node voltages, so they converge in a few steps.
TOLERANCES = ".option reltol=1e-6 vntol=1e-9"

PER_PRINT = 8


def bench_text():
    """The amplifier in buffer mode at the reset code, with the bridge, load and tester pins."""
    return bench_lines("{vdd}", TRIM_INPUT_V, RESET_DRIVERS, 0)


class Amplifier:
    """The whole amplifier in one ngspice session, driven an operating point at a time.

    A first batch run finds the operating point from scratch, which takes
    gmin stepping. The session then starts every operating point from that
    run's node voltages, which makes each one more than ten times faster.
    """

    def __init__(self, lines, folder, temp_c=None, nodesets=DETECTOR_NODESET):
        """nodesets is the first run's start, as .nodeset lines or as node voltages of another run."""
        self.folder = Path(folder)
        self.temp_c = temp_c
        if isinstance(nodesets, dict):
            nodesets = "\n".join(f".nodeset v({node})={value:.12g}" for node, value in nodesets.items())
        start = "\n".join(["Majtrim model, first operating point", *lines, bench_text(), nodesets,
                           TOLERANCES, ".control", "op", "let offset = v(out) - v(inp)",
                           "echo \"start_offset = $&offset\"", "print all", ".endc", ".end", ""])
        figures = ngspice.as_dict(ngspice.run(start, self.folder / "start", name="start"))
        log = (self.folder / "start" / "start.log").read_text(errors="replace")
        self.check_run(log, "the first operating point", transient=True)
        self.start_transient = "Transient op started" in log
        if len(figures.get("start_offset", [])) != 1:
            raise ngspice.SimError(f"the first operating point printed start_offset as {figures.get('start_offset')}")
        self.start_offset = figures["start_offset"][0]
        self.voltages = node_voltages(log)
        if "out" not in self.voltages or "inp" not in self.voltages:
            raise ngspice.SimError("the first operating point printed no node voltages")

        starts = [f".nodeset v({node})={value:.12g}" for node, value in self.voltages.items()]
        deck = "\n".join(["Majtrim model", *lines, bench_text(), *starts, TOLERANCES, ".end", ""])
        self.session = Session(deck, self.folder / "session", name="model")
        try:
            self.session.command("echo ready")
            self.level = self.session.value("let level = @vdvdd[dc]\nprint level", "level")

            # Newton from the first run's nodes must land where that run did. A
            # first run that only converged as a transient stops a microvolt or
            # so short of settling, while another state of a latch would be
            # millivolts away.
            settled = self.offset()
            if abs(settled - self.start_offset) > (1e-5 if self.start_transient else 1e-7):
                raise ngspice.SimError(f"the offset is {settled} V from the first run's nodes and "
                                       f"{self.start_offset} V in the first run")
        except ngspice.SimError:
            self.session.close()
            raise

    def __enter__(self):
        return self

    def __exit__(self, *exception):
        self.session.close()

    def check_run(self, text, what, transient=False):
        # A failed operating point quietly becomes a transient one, which is
        # refused unless the session's Newton confirms it afterwards.
        if "Transient op started" in text and not transient:
            raise ngspice.SimError(f"{what} only converged as a transient")
        temps = [float(value) for value in re.findall(r"analysis at TEMP = (\S+)", text)]
        if not temps:
            raise ngspice.SimError(f"{what} reported no temperature")
        if self.temp_c is not None and abs(temps[-1] - self.temp_c) > 1e-6:
            raise ngspice.SimError(f"{what} ran at {temps[-1]} C, not {self.temp_c} C")

    def offset(self):
        """out - inp at one operating point."""
        # Each op adds a plot, and ngspice's commands slow down with every plot it holds.
        reply = self.session.command("destroy all\nop\nlet offset = v(out) - v(inp)\nprint offset")
        self.check_run(reply, "an operating point")
        found = [number for name, number in ngspice.parse_figures(reply) if name == "offset"]
        if len(found) != 1:
            raise ngspice.SimError(f"an operating point printed offset as {found}")
        return found[0]

    def alter(self, changes):
        """Instance parameters, as (device, parameter, value) triples."""
        if changes:
            self.session.command("\n".join(f"alter {device.parameter(name)} = {value:.12g}"
                                           for device, name, value in changes))

    def values(self, vectors):
        """Present values of '@...[...]' vectors, printed a few to a line."""
        lines = [f"print {' '.join(vectors[start:start + PER_PRINT])}" for start in range(0, len(vectors), PER_PRINT)]
        return model_offset.read_values(self.session.command("\n".join(lines)), vectors)

    def set_code(self, code):
        self.session.command("\n".join(f"alter vcode{bit} dc = {self.level if code >> bit & 1 else 0}"
                                       for bit in range(procedure.BITS)))

    def nominal(self, devices):
        """Every device at its netlist size, with no threshold or current-factor deviation."""
        changes = []
        for device in devices:
            changes += [(device, "delvto", 0.0), (device, "factuo", 1.0), (device, "w", device.w),
                        (device, "l", device.l)]
        self.alter(changes)


# netlists

def amplifier_devices(files):
    return netlist.devices(files, bench_text())


def corner_header(corner, temp_c=None, supply_v=None):
    """Model, corner and option lines as signoff writes them, for runs outside signoff.

    temp_c and supply_v, where given, take the place of the corner's own.
    """
    limits = tomllib.loads(LIMITS.read_text())
    config = tomllib.loads(CONFIG.read_text())
    corners = {entry["name"]: entry for entry in limits["corner"]}
    if corner not in corners:
        raise MeasureError(f"corner {corner} is not in {LIMITS}")
    params = "".join(f".param {name}={value}\n" for name, value in corners[corner].get("params", {}).items())
    options = config.get("spice", {}).get("options", "")
    header = ngspice.header(corner)
    if temp_c is not None:
        header = re.sub(r"^\.temp .*$", f".temp {temp_c}", header, flags=re.MULTILINE)
    if supply_v is not None:
        header = re.sub(r"^\.param vdd=.*$", f".param vdd={supply_v}", header, flags=re.MULTILINE)
    return header + params + (f".option {options}\n" if options else "")


def schematic_files():
    """The amplifier's schematic files, as the configuration lists them, and the top."""
    config = tomllib.loads(CONFIG.read_text())
    cells = {entry["name"]: entry["schematic"] for entry in config["cell"]}
    files = []
    for name in AMPLIFIER_CELLS:
        if name not in cells:
            raise MeasureError(f"{CONFIG} lists no cell {name}")
        schematic = cells[name]
        files += [ROOT / path for path in ([schematic] if isinstance(schematic, str) else schematic)]
    return files + [ROOT / "cells" / "majtrim.sp"]


def standalone_lines(corner, folder, cells=None, temp_c=None, supply_v=None):
    """Include lines and netlist files for a run outside signoff: the schematic, or given cells."""
    folder = Path(folder).resolve()
    folder.mkdir(parents=True, exist_ok=True)
    header = folder / "header.spice"
    header.write_text(corner_header(corner, temp_c, supply_v))
    files = [Path(cells).resolve(), ROOT / "cells" / "majtrim.sp"] if cells else schematic_files()
    for path in files:
        if not path.is_file():
            raise MeasureError(f"{path} is missing")
    return [f".include {header}"] + [f".include {path}" for path in files], files


# one part

def part_figures(amplifier, devices, roles):
    """The transistors' offset and step, and the model's, for the part that the session holds."""
    clock = {}
    start = time.monotonic()
    transistor = amplifier.offset()
    draws = model_offset.draws_from(amplifier.values(model_offset.draw_vectors(devices)), devices)
    step = residue.step_from_amplifier(amplifier, roles)
    clock["draws"] = time.monotonic() - start

    # the transistors' step is the mean over the whole range
    start = time.monotonic()
    ends = []
    for code in (0, procedure.CODES - 1):
        amplifier.set_code(code)
        ends.append(amplifier.offset())
    amplifier.set_code(residue.RESET_CODE)
    transistor_step = (ends[1] - ends[0]) / (procedure.CODES - 1)
    clock["step"] = time.monotonic() - start

    start = time.monotonic()
    amplifier.nominal(devices)
    systematic, sensitivities = model_offset.measure_sensitivities(amplifier, roles)
    clock["sensitivities"] = time.monotonic() - start

    deviations = model_offset.role_deviations(roles, draws)
    shares = model_offset.contributions(sensitivities, deviations)
    model = model_offset.offset(systematic, sensitivities, deviations)
    return {
        "transistor": transistor, "model": model, "systematic": systematic, "model_step": step.step,
        "transistor_step": transistor_step, "sensitivities": sensitivities, "deviations": deviations,
        "shares": shares, "clock": clock, "step": step,
    }


def report(figures, roles):
    print(f"{'role':22} {'fingers':>7} {'S_vt':>10} {'S_b mV':>10} {'dVt uV':>10} {'db ppm':>10} {'share uV':>10}")
    for role in roles:
        sensitivity = figures["sensitivities"][role.name]
        vt, beta = figures["deviations"][role.name]
        print(f"{role.name:22} {len(role.devices):7d} {sensitivity.vt:10.3g} {1e3 * sensitivity.beta:10.3g} "
              f"{1e6 * vt:10.2f} {1e6 * beta:10.1f} {1e6 * figures['shares'][role.name]:10.3f}")
    step = figures["step"]
    print(f"step: Iu {1e9 * step.unit_current:.3f} nA, gm1 {1e6 * step.gm1:.3f} uS, k {residue.K}")
    print("wall time: " + ", ".join(f"{phase} {seconds:.1f} s" for phase, seconds in figures["clock"].items()))


def main():
    begin = time.monotonic()
    try:
        lines, files = netlist_lines(), netlist_files()
        devices = amplifier_devices(files)
        roles = model_offset.find_roles(devices)
        temp = os.environ.get("SIGNOFF_TEMP")
        with Amplifier(lines, os.environ["SIGNOFF_DIR"], temp_c=float(temp) if temp else None) as amplifier:
            figures = part_figures(amplifier, devices, roles)
    except (ngspice.SimError, netlist.NetlistError, model_offset.ModelError, MeasureError) as error:
        sys.exit(f"model: {error}")

    report(figures, roles)
    print(f"{len(devices)} kit devices in {len(roles)} roles, {time.monotonic() - begin:.1f} s")
    print(f"transistor_offset_uv = {1e6 * figures['transistor']:.4f}")
    print(f"model_offset_uv = {1e6 * figures['model']:.4f}")
    print(f"systematic_uv = {1e6 * figures['systematic']:.4f}")
    print(f"model_step_mv = {1e3 * figures['model_step']:.6f}")
    print(f"transistor_step_mv = {1e3 * figures['transistor_step']:.6f}")
    print(f"agreement_uv = {1e6 * abs(figures['model'] - figures['transistor']):.4f}")


if __name__ == "__main__":
    main()
