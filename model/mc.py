#!/usr/bin/env python3
"""Untrimmed, residual and held offsets of many parts drawn from the kit's mismatch constants, at tt."""

import argparse
import re
import sys
import time
from pathlib import Path

import numpy as np

ROOT = Path(__file__).resolve().parents[1]

sys.path.insert(0, str(ROOT))

from measure import MeasureError  # noqa: E402
from model import bench  # noqa: E402
from model import offset as model_offset  # noqa: E402
from model import residue  # noqa: E402
from sim import netlist, ngspice  # noqa: E402
from trim import procedure  # noqa: E402
from trim.production import HELD_SUPPLIES_V, HELD_TEMPS_C  # noqa: E402

CORNER = "tt"

# The kit's own constants: sigma = constant / sqrt(W * L in um^2) for delvto
# and factuo, and an absolute sigma for w and l. These are the .param lines of
# libs.tech/ngspice/models/sg13g2_moshv_mismatch.lib and sg13g2_moslv_mismatch.lib.
KIT_FILES = {"hv": ngspice.MODELS / "sg13g2_moshv_mismatch.lib", "lv": ngspice.MODELS / "sg13g2_moslv_mismatch.lib"}
KIT_PARAMETERS = ("delvto", "factuo", "dw", "dl")
KIT_LINE = re.compile(r"^\s*\.param\s+sg13g2_(hv|lv)_(nmos|pmos)_(delvto|factuo|dw|dl)_mm\s*=\s*(\S+)",
                      re.IGNORECASE | re.MULTILINE)


def kit_constants(files=KIT_FILES):
    """{(kind, polarity): {delvto, factuo, dw, dl}} from the kit's mismatch files."""
    constants = {}
    for kind, path in files.items():
        path = Path(path)
        if not path.is_file():
            raise MeasureError(f"{path} is missing")
        for match in KIT_LINE.finditer(path.read_text()):
            if match.group(1).lower() != kind:
                continue
            try:
                value = float(match.group(4))
            except ValueError:
                raise MeasureError(f"{path}: '{match.group(0).strip()}' holds no number") from None
            constants.setdefault((kind, match.group(2).lower()), {})[match.group(3).lower()] = value
        for polarity in ("nmos", "pmos"):
            found = constants.get((kind, polarity), {})
            missing = [name for name in KIT_PARAMETERS if name not in found]
            if missing:
                raise MeasureError(f"{path} gives no {', '.join(missing)} for {kind} {polarity}")
    return constants


def draw_parts(devices, constants, parts, rng):
    """Each device's dVt and db for every part, as arrays of parts x devices."""
    kinds = [("lv" if "_lv_" in device.model else "hv", device.polarity) for device in devices]
    width = np.array([device.w for device in devices])
    length = np.array([device.l for device in devices])
    area_um2 = width * length * 1e12
    column = {name: np.array([constants[kind][name] for kind in kinds]) for name in KIT_PARAMETERS}
    shape = (parts, len(devices))
    vt = rng.standard_normal(shape) * column["delvto"] / np.sqrt(area_um2)
    beta = (rng.standard_normal(shape) * column["factuo"] / np.sqrt(area_um2)
            + rng.standard_normal(shape) * column["dw"] / width
            - rng.standard_normal(shape) * column["dl"] / length)
    return vt, beta


def role_weights(roles, devices):
    """Devices x roles matrix of each finger's weight in its role."""
    index = {device.name: number for number, device in enumerate(devices)}
    weights = np.zeros((len(devices), len(roles)))
    for column, role in enumerate(roles):
        for weight, device in zip(role.weights(), role.devices):
            weights[index[device.name], column] = weight
    return weights


def worst_held(held):
    """Largest magnitude over the conditions (columns) of each part (row)."""
    held = np.asarray(held, dtype=float)
    if held.ndim != 2 or held.shape[1] == 0 or not np.all(np.isfinite(held)):
        raise MeasureError(f"held offsets must be a finite parts x conditions array, got shape {held.shape}")
    return np.max(np.abs(held), axis=1)


def condition_model(devices, roles, folder, cells, temp_c, supply_v, start):
    """Systematic offset, sensitivities, step and node voltages of the nominal part at one condition.

    start holds the node voltages that the first operating point starts
    from, the previous condition's, which spares most of its gmin stepping.
    """
    lines, _ = bench.standalone_lines(CORNER, folder, cells, temp_c, supply_v)
    with bench.Amplifier(lines, folder, temp_c=temp_c, nodesets=start) as amplifier:
        amplifier.nominal(devices)
        systematic, sensitivities = model_offset.measure_sensitivities(amplifier, roles)
        step = residue.step_from_amplifier(amplifier, roles)
    return (systematic, sensitivities, step.step), amplifier.voltages


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--parts", type=int, default=10000)
    parser.add_argument("--seed", type=int, default=1)
    parser.add_argument("--cells", help="cells netlist to use in place of the schematic, such as an extraction")
    parser.add_argument("--rundir", default="build/model/mc")
    parser.add_argument("--out", default="build/model/mc.csv")
    arguments = parser.parse_args()

    begin = time.monotonic()
    trim_condition = (procedure.TRIM_TEMP_C, ngspice.CORNERS[CORNER][1])
    held_conditions = [(temp_c, supply_v) for temp_c in HELD_TEMPS_C for supply_v in HELD_SUPPLIES_V]
    try:
        _, files = bench.standalone_lines(CORNER, arguments.rundir, arguments.cells)
        devices = bench.amplifier_devices(files)
        roles = model_offset.find_roles(devices)
        names = [role.name for role in roles]

        models = []
        start = bench.DETECTOR_NODESET
        for temp_c, supply_v in [trim_condition, *held_conditions]:
            folder = Path(arguments.rundir) / f"t{temp_c}_v{supply_v}"
            model, start = condition_model(devices, roles, folder, arguments.cells, temp_c, supply_v, start)
            models.append(model)
            systematic, _, step = models[-1]
            print(f"{temp_c} C, {supply_v} V: systematic {1e6 * systematic:+.2f} uV, step {1e3 * step:.4f} mV")
        sign = residue.direction(models[0][1])
        constants = kit_constants()
    except (ngspice.SimError, netlist.NetlistError, model_offset.ModelError, MeasureError) as error:
        sys.exit(f"mc: {error}")

    # the parts
    rng = np.random.default_rng(arguments.seed)
    vt, beta = draw_parts(devices, constants, arguments.parts, rng)
    weights = role_weights(roles, devices)
    role_vt, role_beta = vt @ weights, beta @ weights
    untrimmed = []
    for systematic, sensitivities, _ in models:
        vt_column = np.array([sensitivities[name].vt for name in names])
        beta_column = np.array([sensitivities[name].beta for name in names])
        untrimmed.append(systematic + role_vt @ vt_column + role_beta @ beta_column)

    steps = [step for _, _, step in models]
    codes = np.array([residue.chosen_code(value, steps[0], sign) for value in untrimmed[0]])
    residual = residue.held(untrimmed[0], steps[0], sign, codes)
    held = np.column_stack([residue.held(values, step, sign, codes)
                            for values, step in zip(untrimmed[1:], steps[1:])])
    worst = worst_held(held)

    out = Path(arguments.out)
    out.parent.mkdir(parents=True, exist_ok=True)
    held_names = [f"held_{temp_c}c_{supply_v:.1f}v_uv" for temp_c, supply_v in held_conditions]
    rows = [f"# Offsets of {arguments.parts} parts at {CORNER}, seed {arguments.seed}, written by model/mc.py; "
            f"input at 1.7 V, trimmed at {trim_condition[0]} C and {trim_condition[1]} V",
            ",".join(["part", "untrimmed_uv", "code", "residual_uv", "held_worst_uv", *held_names])]
    for part in range(arguments.parts):
        rows.append(",".join([str(part), f"{1e6 * untrimmed[0][part]:.3f}", str(codes[part]),
                              f"{1e6 * residual[part]:.3f}", f"{1e6 * worst[part]:.3f}",
                              *(f"{1e6 * value:.3f}" for value in held[part])]))
    out.write_text("\n".join(rows) + "\n")

    print(f"{arguments.parts} parts in {time.monotonic() - begin:.0f} s, written to {out}")
    print(f"untrimmed_sigma_uv = {1e6 * np.std(untrimmed[0]):.2f}")
    print(f"residual_worst_uv = {1e6 * np.max(np.abs(residual)):.2f}")
    print(f"held_worst_uv = {1e6 * np.max(worst):.2f}")
    print(f"held_over_1500uv = {int(np.sum(worst > 1.5e-3))}")
    print(f"codes_at_range_end = {int(np.sum((codes == 0) | (codes == procedure.CODES - 1)))}")


if __name__ == "__main__":
    main()
