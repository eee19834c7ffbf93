#!/usr/bin/env python3
"""Input noise density of the buffer at 1 kHz, summed by device role."""

import argparse
import math
import re
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parents[1]

sys.path.insert(0, str(ROOT))

from measure import MeasureError  # noqa: E402
from model import bench  # noqa: E402
from model.offset import AMPLIFIER_ROLES, ModelError, find_roles  # noqa: E402
from sim import netlist, ngspice  # noqa: E402
from trim.production import RESET_DRIVERS, TRIM_INPUT_V, bench_lines  # noqa: E402

FREQUENCY_HZ = 1e3
KIT_RESISTORS = ("rppd", "rsil", "rhigh")
NOISE_LINE = re.compile(r"^((?:onoise|inoise)_.+?) = (\S+)$")

# The sum of the devices' squares must give the total within this share.
BALANCE = 1e-3


def noise_deck(lines, nodesets=bench.DETECTOR_NODESET):
    """Buffer mode at the reset code, the input driven through the bridge's 1 kohm."""
    bench_text = bench_lines("{vdd}", f"dc {TRIM_INPUT_V} ac 1", RESET_DRIVERS, 0)
    return "\n".join([
        "Majtrim input noise by device", *lines, bench_text, nodesets,
        ".control",
        f"noise v(out) vsource lin 1 {FREQUENCY_HZ:g} {FREQUENCY_HZ:g} 1",
        # The last 1 (points per summary) makes ngspice keep each element's noise.
        "setplot noise1",
        "print all",
        "echo \"noise_done = 1\"",
        ".endc", ".end", ""])


def kit_resistors(files, bench_text=""):
    """Flattened paths of every kit resistor under the top instance, such as xdut.xstage2.xrz."""
    subcircuits, name, target, _ = netlist.top_call(files, bench_text, bench.model_offset.TOP)

    found = []

    def walk(name, path, depth):
        if depth > 50:
            raise ModelError(f"{path}: subcircuits nest too deep")
        for line in subcircuits[name].lines:
            if not line.startswith("x"):
                continue
            instance, _, target, _ = netlist.instance_parts(line)
            if target in KIT_RESISTORS:
                found.append(f"{path}.{instance}")
            elif target in subcircuits:
                walk(target, f"{path}.{instance}", depth + 1)

    walk(target, name, 0)
    return found


def read_noise(text):
    """Every noise vector that ngspice printed, as name (without onoise_) and value."""
    values = {}
    for line in text.splitlines():
        match = NOISE_LINE.match(line.strip())
        if not match:
            continue
        try:
            number = float(match.group(2))
        except ValueError:
            raise ModelError(f"'{line.strip()}' holds no number") from None
        if not math.isfinite(number) or number < 0:
            raise ModelError(f"'{line.strip()}' is not a noise density")
        values[match.group(1)] = number
    for name in ("onoise_spectrum", "inoise_spectrum"):
        if name not in values:
            raise ModelError(f"ngspice printed no {name}")
    return values


def element_totals(values):
    """Each noisy element's own total, leaving out its generators.

    A total is a name whose generators follow it as name_generator, for
    example n.xdut.xstage2.xrz.nr1 and n.xdut.xstage2.xrz.nr1_body thermal noise.
    """
    names = [name[len("onoise_"):] for name in values
             if name.startswith("onoise_") and name != "onoise_spectrum"]
    parents = {name for name in names if any(other.startswith(name + "_") for other in names)}
    totals = {name for name in parents if not any(name.startswith(other + "_") for other in parents)}
    return {name: values["onoise_" + name] for name in totals}


def by_role(values, devices, roles, resistors):
    """Input-referred noise density of every role, and the total.

    Kit MOS devices go to their offset roles, kit resistors and the other
    elements by name. Fails when the elements do not add up to the total or
    a poly resistor makes no noise, since ngspice then left a source out.
    """
    output = values["onoise_spectrum"]
    gain = output / values["inoise_spectrum"] if values["inoise_spectrum"] > 0 else 0
    if not gain > 0:
        raise ModelError(f"no gain from the input to out: onoise {output}, inoise {values['inoise_spectrum']}")
    totals = element_totals(values)
    summed = math.sqrt(sum(value ** 2 for value in totals.values()))
    if abs(summed - output) > BALANCE * output:
        raise ModelError(f"the elements' noise adds up to {summed:.4g} V/rtHz, the total is {output:.4g}")

    role_of = {device.path: role.name for role in roles for device in role.devices}
    power = {}
    for name, value in totals.items():
        role = role_of.get(name)
        if role is None:
            role = next((path for path in resistors if name.startswith(f"n.{path}.")), name)
        power[role] = power.get(role, 0.0) + value ** 2
    missing = [device.name for device in devices if device.path not in totals]
    if missing:
        raise ModelError(f"ngspice printed no noise for {len(missing)} devices, such as {missing[0]}")
    silent = [path for path in resistors if power.get(path, 0.0) <= 0]
    if silent:
        raise ModelError(f"the poly resistors {', '.join(silent)} make no noise")
    referred = {role: math.sqrt(value) / gain for role, value in power.items()}
    return referred, values["inoise_spectrum"]


def run(lines, files, folder, required=AMPLIFIER_ROLES, nodesets=bench.DETECTOR_NODESET):
    """The noise run and its split by role, in V/rtHz at the input."""
    devices = bench.amplifier_devices(files)
    roles = find_roles(devices, required=required)
    resistors = kit_resistors(files, bench.bench_text())
    folder = Path(folder)
    ngspice.run(noise_deck(lines, nodesets), folder, name="noise")
    text = (folder / "noise.log").read_text(errors="replace")

    # KLU leaves out or garbles the noise of some devices.
    if "Using SPARSE" not in text or "KLU" in text:
        raise ModelError("the noise run did not use the Sparse solver")
    return by_role(read_noise(text), devices, roles, resistors)


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--corner", default="tt")
    parser.add_argument("--cells", help="cells netlist to use in place of the schematic, such as an extraction")
    parser.add_argument("--rundir", default="build/model/noise")
    parser.add_argument("--out", help="table of the roles, build/model/noise_CORNER.csv unless given")
    arguments = parser.parse_args()

    try:
        folder = Path(arguments.rundir)
        lines, files = bench.standalone_lines(arguments.corner, folder, arguments.cells)
        referred, total = run(lines, files, folder)
    except (ngspice.SimError, netlist.NetlistError, ModelError, MeasureError) as error:
        sys.exit(f"noise: {error}")

    ranked = sorted(referred.items(), key=lambda item: -item[1])
    out = Path(arguments.out or f"build/model/noise_{arguments.corner}.csv")
    out.parent.mkdir(parents=True, exist_ok=True)
    rows = [f"# Input noise at 1 kHz by role at {arguments.corner}, written by model/noise.py",
            "role,nv_rthz,share_pct"]
    rows += [f"{role},{1e9 * value:.4f},{100 * (value / total) ** 2:.2f}" for role, value in ranked]
    out.write_text("\n".join(rows) + "\n")
    for role, value in ranked[:12]:
        print(f"{role:30} {1e9 * value:8.3f} nV/rtHz {100 * (value / total) ** 2:6.2f} %")
    print(f"en_1khz_nv = {1e9 * total:.4f}")


if __name__ == "__main__":
    main()
