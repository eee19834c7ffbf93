#!/usr/bin/env python3
"""Local square-law parameters of the hv MOS devices, fitted to ngspice."""

import argparse
import shlex
import sys
import time
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

import numpy as np
from scipy.optimize import minimize_scalar

ROOT = Path(__file__).resolve().parents[1]
if str(ROOT) not in sys.path:
    sys.path.insert(0, str(ROOT))

from sim import ngspice  # noqa: E402

POLARITY = {"sg13_hv_nmos": 1, "sg13_hv_pmos": -1}
CORNERS = tuple(ngspice.CORNERS)

# reference device and bias
WIDTH = 10.0
LENGTHS = (0.5, 0.7, 1.0, 1.4, 2.0, 2.8, 4.0, 8.0, 16.0, 32.0, 64.0)
# PMOS stops lower: at L = 0.5 um and ss_hot the sweep reaches only 25 uA per square.
DENSITIES = {"sg13_hv_nmos": np.geomspace(5e-9, 32e-6, 16),
             "sg13_hv_pmos": np.geomspace(5e-9, 20e-6, 15)}
VDS = 1.0

# sweep grids (start, stop, step), magnitudes
VGS_SWEEP = (0.0, 3.0, 0.002)
VSB_SWEEP = (0.0, 2.0, 0.25)
VDS_SWEEP = (0.9, 1.1, 0.05)

NEWTON_STEPS = 6
MIN_POINTS = 3
PHI2_RANGE = (0.05, 3.0)


class FitError(RuntimeError):
    pass


def grid(start, stop, step):
    count = int(round((stop - start) / step)) + 1
    return np.linspace(start, stop, count)


# table layout, with the local KP at every Vsb of the body sweep
VSB_GRID = grid(*VSB_SWEEP)
BODY_COLUMNS = tuple(f"kp_vsb{value:g}" for value in VSB_GRID[1:])
COLUMNS = ("device", "corner", "l_um", "density", "kp", "vt", "gamma", "phi2", "lambda_",
           "vgs", "gm_id", "body_rms") + BODY_COLUMNS
RESULTS = ("kp", "vt", "gamma", "phi2", "lambda_")


def check_arrays(name, *arrays):
    arrays = [np.asarray(array, dtype=float) for array in arrays]
    length = len(arrays[0])
    if any(array.ndim != 1 or len(array) != length for array in arrays):
        raise FitError(f"{name}: arrays differ in length")
    if length < MIN_POINTS:
        raise FitError(f"{name}: {length} points, at least {MIN_POINTS} needed")
    if not all(np.all(np.isfinite(array)) for array in arrays):
        raise FitError(f"{name}: NaN or infinite value in the data")
    return arrays


# pure fits

def local_square_law(vgs, current, gm, target, aspect):
    """KP, VT and Vgs of the square law that passes through Id and gm at Id = target.

    Vgs, Id and gm are magnitudes along a Vgs sweep; aspect is W/L.
    """
    vgs, current, gm = check_arrays("local fit", vgs, current, gm)
    if np.any(np.diff(vgs) <= 0):
        raise FitError("local fit: Vgs is not increasing")
    if np.any(current <= 0) or np.any(np.diff(current) <= 0):
        raise FitError("local fit: Id is not positive and strictly increasing with Vgs")
    if np.any(gm <= 0):
        raise FitError("local fit: gm is not positive")
    if not current[0] <= target <= current[-1]:
        raise FitError(f"local fit: Id {target:.4g} A lies outside the sweep "
                       f"({current[0]:.4g} to {current[-1]:.4g} A)")

    # log interpolation is exact for the exponential part
    upper = int(np.clip(np.searchsorted(current, target), 1, len(current) - 1))
    lower = upper - 1
    fraction = np.log(target / current[lower]) / np.log(current[upper] / current[lower])
    vgs_at = vgs[lower] + fraction * (vgs[upper] - vgs[lower])
    gm_at = gm[lower] * (gm[upper] / gm[lower]) ** fraction

    kp = gm_at**2 / (2 * target * aspect)
    vt = vgs_at - 2 * target / gm_at
    return kp, vt, vgs_at


def current_at(vgs, current, vgs_at):
    """Id at one Vgs, interpolated in log Id."""
    vgs, current = check_arrays("current interpolation", vgs, current)
    if np.any(np.diff(vgs) <= 0) or np.any(current <= 0):
        raise FitError("current interpolation: Vgs not increasing or Id not positive")
    if not vgs[0] <= vgs_at <= vgs[-1]:
        raise FitError(f"current interpolation: Vgs {vgs_at:.4g} V outside the sweep")
    return float(np.exp(np.interp(vgs_at, vgs, np.log(current))))


def fit_body(vsb, vt, vt0=None):
    """gamma and phi2 of VT = VT0 + gamma (sqrt(phi2 + Vsb) - sqrt(phi2)), least squares.

    VT0 is fitted too unless it is given. Returns vt0, gamma, phi2 and the rms residue.
    """
    vsb, vt = check_arrays("body fit", vsb, vt)
    if np.any(vsb < 0) or len(np.unique(vsb)) < MIN_POINTS:
        raise FitError(f"body fit: needs {MIN_POINTS} distinct Vsb values, none negative")

    def solve(phi2):
        basis = np.sqrt(phi2 + vsb) - np.sqrt(phi2)
        if vt0 is None:
            matrix = np.column_stack([np.ones_like(basis), basis])
            (offset, gamma), *_ = np.linalg.lstsq(matrix, vt, rcond=None)
        else:
            offset = vt0
            gamma = np.dot(basis, vt - vt0) / np.dot(basis, basis)
        residue = vt - offset - gamma * basis
        return offset, gamma, float(np.sqrt(np.mean(residue**2)))

    # coarse scan first, since the error can have a second shallow minimum
    candidates = np.geomspace(*PHI2_RANGE, 61)
    errors = [solve(phi2)[2] for phi2 in candidates]
    best = int(np.argmin(errors))
    low = candidates[max(best - 1, 0)]
    high = candidates[min(best + 1, len(candidates) - 1)]
    result = minimize_scalar(lambda phi2: solve(phi2)[2], bounds=(low, high),
                             method="bounded", options={"xatol": 1e-9})
    phi2 = float(result.x) if result.fun <= errors[best] else float(candidates[best])
    offset, gamma, rms = solve(phi2)
    return {"vt0": float(offset), "gamma": float(gamma), "phi2": phi2, "rms": rms}


def fit_lambda(vds, current, vds0):
    """gds/Id at vds0 from Id against Vds, through a quadratic least-squares fit."""
    vds, current = check_arrays("lambda fit", vds, current)
    if np.any(current <= 0):
        raise FitError("lambda fit: Id is not positive")
    if len(np.unique(vds)) < MIN_POINTS:
        raise FitError(f"lambda fit: needs {MIN_POINTS} distinct Vds values")
    if not vds.min() <= vds0 <= vds.max():
        raise FitError(f"lambda fit: Vds {vds0} V outside the sweep")
    coefficients = np.polyfit(vds - vds0, current, 2)
    return float(coefficients[1] / coefficients[2])


def fit_sweeps(vgs, current, gm, vsb, drain_current, vds, aspect, densities=DENSITIES["sg13_hv_nmos"]):
    """Table rows of one device from its sweeps.

    current and gm have one row per Vsb (the first at 0 V), drain_current one row per Vds.
    kp_vsb holds the local KP at every Vsb.
    """
    vgs = np.asarray(vgs, dtype=float)
    current = np.atleast_2d(np.asarray(current, dtype=float))
    gm = np.atleast_2d(np.asarray(gm, dtype=float))
    drain_current = np.atleast_2d(np.asarray(drain_current, dtype=float))
    if vsb[0] != 0:
        raise FitError("sweeps: the first body row must be at Vsb = 0")

    # leakage floor noise is left out of the monotonic check
    floor = min(densities) * aspect / 4

    def window(row):
        below = np.flatnonzero(row <= floor)
        return below[-1] + 1 if len(below) else 0

    rows = []
    for density in densities:
        target = density * aspect
        points = []
        for row, slope in zip(current, gm):
            start = window(row)
            points.append(local_square_law(vgs[start:], row[start:], slope[start:], target, aspect))
        kp, vt, vgs_at = points[0]
        body = fit_body(vsb, [point[1] for point in points], vt0=vt)
        currents = []
        for row in drain_current:
            start = window(row)
            currents.append(current_at(vgs[start:], row[start:], vgs_at))
        rows.append({
            "density": float(density), "kp": kp, "vt": vt,
            "gamma": body["gamma"], "phi2": body["phi2"],
            "lambda_": fit_lambda(vds, currents, VDS),
            "vgs": vgs_at, "gm_id": 2 / (vgs_at - vt), "body_rms": body["rms"],
            "kp_vsb": [point[0] for point in points],
        })
    return rows


# ngspice runs

def instance(device):
    return f"n.xm1.n{device}"


def read_sweep(path, names, rows):
    """Columns of a wrdata file written with wr_singlescale and wr_vecnames."""
    path = Path(path)
    if not path.is_file():
        raise FitError(f"{path}: ngspice wrote no data file")
    lines = [line for line in path.read_text(errors="replace").splitlines() if line.strip()]
    if not lines:
        raise FitError(f"{path}: data file is empty")
    found = lines[0].split()[1:]
    if found != list(names):
        raise FitError(f"{path}: columns {found}, expected {list(names)}")
    if len(lines) - 1 != rows:
        raise FitError(f"{path}: {len(lines) - 1} data rows, expected {rows} (truncated?)")

    data = np.empty((rows, len(names) + 1))
    for index, line in enumerate(lines[1:]):
        fields = line.split()
        if len(fields) != len(names) + 1:
            raise FitError(f"{path}: row {index + 1} has {len(fields)} fields, "
                           f"expected {len(names) + 1} (truncated?)")
        try:
            data[index] = [float(field) for field in fields]
        except ValueError:
            raise FitError(f"{path}: row {index + 1} is not a number: {line.strip()!r}") from None
        if not np.all(np.isfinite(data[index])):
            raise FitError(f"{path}: row {index + 1} holds NaN or infinity")
    return data


def sweep_deck(device, corner, length):
    polarity = POLARITY[device]
    gm = f"@{instance(device)}[gm]"
    source = "0" if polarity > 0 else "{vdd}"

    def span(sweep, sign):
        return " ".join(f"{sign * value + 0.0:g}" for value in sweep)

    vgs, vsb, vds = span(VGS_SWEEP, polarity), span(VSB_SWEEP, -polarity), span(VDS_SWEEP, polarity)
    return f"""* square-law fit sweeps of {device}, l={length:g} um, {corner}
{ngspice.header(corner)}
Vsource s 0 {source}
XM1 d g s b {device} w={WIDTH:.6g}u l={length:.6g}u ng=1 $ fit reference device
Vgs g s 0
Vds d s {polarity * VDS}
Vbs b s 0
.option reltol=1e-6 abstol=1e-15 vntol=1e-9

.control
set wr_singlescale
set wr_vecnames
save i(vds) {gm}
dc vgs {vgs} vbs {vsb}
wrdata body.txt i(vds) {gm}
let body_points = length(i(vds))
print body_points
dc vgs {vgs} vds {vds}
wrdata drain.txt i(vds)
let drain_points = length(i(vds))
print drain_points
.endc
.end
"""


def read_run(folder, device):
    """Vgs grid and the body and drain sweeps of one run, as magnitudes."""
    polarity = POLARITY[device]
    vgs, vsb, vds = grid(*VGS_SWEEP), grid(*VSB_SWEEP), grid(*VDS_SWEEP)
    folder = Path(folder)

    body = read_sweep(folder / "body.txt", ["i(vds)", f"@{instance(device)}[gm]"],
                      len(vgs) * len(vsb))
    drain = read_sweep(folder / "drain.txt", ["i(vds)"], len(vgs) * len(vds))
    for data, name in ((body, "body.txt"), (drain, "drain.txt")):
        scale = polarity * data[:, 0].reshape(-1, len(vgs))
        if np.max(np.abs(scale - vgs)) > 1e-6:
            raise FitError(f"{folder / name}: Vgs column does not follow the sweep grid")

    current = -polarity * body[:, 1].reshape(len(vsb), len(vgs))
    gm = body[:, 2].reshape(len(vsb), len(vgs))
    drain_current = -polarity * drain[:, 1].reshape(len(vds), len(vgs))
    return vgs, current, gm, vsb, drain_current, vds


def fit_device(corner, device, length, rundir):
    name = f"{corner}_{device}_l{length:g}um"
    folder = Path(rundir) / name
    try:
        figures = ngspice.as_dict(ngspice.run(sweep_deck(device, corner, length), folder,
                                              name="sweep"))
        vgs, current, gm, vsb, drain_current, vds = read_run(folder, device)
        expected = {"body_points": current.size, "drain_points": drain_current.size}
        for key, count in expected.items():
            if figures.get(key) != [count]:
                raise FitError(f"printed {key} {figures.get(key)}, expected {count}")
        rows = fit_sweeps(vgs, current, gm, vsb, drain_current, vds, WIDTH / length,
                          DENSITIES[device])
    except (ngspice.SimError, FitError) as error:
        raise FitError(f"run {name}: {error}") from error
    return [{"device": device, "corner": corner, "l_um": length, **row} for row in rows]


def point_deck(device, corner, w, l, current, vsb, vds, ng):
    polarity = POLARITY[device]
    source = "0" if polarity > 0 else "{vdd}"
    name = instance(device)
    return f"""* operating point of {device} at a given drain current
{ngspice.header(corner)}
Vsource s 0 {source}
XM1 d g s b {device} w={w:.6g}u l={l:.6g}u ng={ng} $ device under test
Vgs g s 0
Vds d s {polarity * vds:.6g}
Vbs b s {-polarity * vsb:.6g}
.option reltol=1e-6 abstol=1e-15 vntol=1e-9

.control
save v(g) v(s) v(d) i(vds) @{name}[gm] @{name}[gds] @{name}[ids]
dc vgs 0 {polarity * VGS_SWEEP[1]} {polarity * VGS_SWEEP[2]}
meas dc start when i(vds)={-polarity * current:.9g}

* Newton steps on log Id from the sweep's crossing
let vgate = start
repeat {NEWTON_STEPS}
alter vgs = vgate
op
let vgate = v(g) - v(s) + {polarity} * ln({current:.9g} / @{name}[ids]) * @{name}[ids] / @{name}[gm]
end
alter vgs = vgate
op

let gm = @{name}[gm]
let gds = @{name}[gds]
let ids = @{name}[ids]
let vgs = v(g) - v(s)
let vds = v(d) - v(s)
print gm gds ids vgs vds
.endc
.end
"""


def measure_point(device, corner, w, l, id, vsb=0.0, vds=1.0, folder="build/fit/point", ng=1):
    """One ngspice operating point at a given drain current, found by a Vgs search.

    w and l in um, id in A, vsb and vds as magnitudes. Returns gm, gds, vgs,
    vds, id, gm_id and the overdrive vov = 2 Id / gm.
    """
    if device not in POLARITY:
        raise FitError(f"unknown device {device!r}, expected one of {sorted(POLARITY)}")
    if corner not in CORNERS:
        raise FitError(f"unknown corner {corner!r}, expected one of {list(CORNERS)}")
    if not (0.1 <= w <= 1e4 and 0.1 <= l <= 1e3):
        raise FitError(f"w={w} and l={l} must be in um")
    if not (id > 0 and vsb >= 0 and vds > 0):
        raise FitError("id and vds must be positive, vsb not negative")

    polarity = POLARITY[device]
    try:
        figures = ngspice.as_dict(ngspice.run(point_deck(device, corner, w, l, id, vsb, vds, ng),
                                              folder, name="point"))
    except ngspice.SimError as error:
        raise FitError(f"point run in {folder}: {error}") from error
    values = {}
    for key in ("gm", "gds", "ids", "vgs", "vds"):
        found = figures.get(key, [])
        if len(found) != 1 or not np.isfinite(found[0]):
            raise FitError(f"point run in {folder}: {key} printed as {found}")
        values[key] = found[0]

    if abs(values["ids"] / id - 1) > 1e-6:
        raise FitError(f"point run in {folder}: the Vgs search ended at Id {values['ids']:.9g} A, "
                       f"not {id:.9g} A")
    if values["gm"] <= 0 or abs(polarity * values["vds"] - vds) > 1e-6:
        raise FitError(f"point run in {folder}: gm {values['gm']:.4g} S at Vds "
                       f"{values['vds']:.6g} V")
    return {
        "gm": values["gm"], "gds": values["gds"], "id": values["ids"],
        "vgs": polarity * values["vgs"], "vds": polarity * values["vds"],
        "gm_id": values["gm"] / values["ids"], "vov": 2 * values["ids"] / values["gm"],
    }


# table

def write_table(path, rows, command):
    lines = [f"# Generated by sizing/fit.py, do not edit by hand. Command: {command}",
             f"# W {WIDTH:g} um, |Vds| {VDS} V, density = Id/(W/L) in A, "
             "kp in A/V^2, vt and vgs are magnitudes at Vsb = 0, lambda_ = gds/Id, "
             "kp_vsbX is kp with the source X volts from the body",
             ",".join(COLUMNS)]
    for row in rows:
        if len(row["kp_vsb"]) != len(VSB_GRID):
            raise FitError(f"{len(row['kp_vsb'])} body values, expected {len(VSB_GRID)}")
        row = {**row, **dict(zip(BODY_COLUMNS, row["kp_vsb"][1:]))}
        lines.append(",".join(row[key] if isinstance(row[key], str) else f"{row[key]:.7g}"
                              for key in COLUMNS))
    Path(path).write_text("\n".join(lines) + "\n")


def load_table(path):
    """Fit table by (device, corner): l_um and density grids and one array per result."""
    path = Path(path)
    if not path.is_file():
        raise FitError(f"{path}: no fit table, make it with python3 sizing/fit.py --out {path}")
    lines = [line for line in path.read_text(errors="replace").splitlines()
             if line.strip() and not line.startswith("#")]
    if not lines or tuple(lines[0].split(",")) != COLUMNS:
        raise FitError(f"{path}: header is not {','.join(COLUMNS)}")

    entries = {}
    for number, line in enumerate(lines[1:], start=2):
        fields = line.split(",")
        if len(fields) != len(COLUMNS):
            raise FitError(f"{path}: data row {number} has {len(fields)} fields, "
                           f"expected {len(COLUMNS)}")
        device, corner = fields[0], fields[1]
        if device not in POLARITY or corner not in CORNERS:
            raise FitError(f"{path}: data row {number} names {device!r} at {corner!r}")
        try:
            values = [float(field) for field in fields[2:]]
        except ValueError:
            raise FitError(f"{path}: data row {number} is not numeric: {line!r}") from None
        if not np.all(np.isfinite(values)):
            raise FitError(f"{path}: data row {number} holds NaN or infinity")
        record = dict(zip(COLUMNS[2:], values))
        positive = ("l_um", "density", "kp", "lambda_") + BODY_COLUMNS
        if min(record[name] for name in positive) <= 0:
            raise FitError(f"{path}: data row {number} has a non-positive l_um, density, kp "
                           "or lambda_")
        entries.setdefault((device, corner), []).append(record)

    if not entries:
        raise FitError(f"{path}: no data rows")
    table = {}
    for key, records in entries.items():
        lengths = np.unique([record["l_um"] for record in records])
        densities = np.unique([record["density"] for record in records])
        if len(records) != len(lengths) * len(densities) or len(lengths) < 2 or len(densities) < 2:
            raise FitError(f"{path}: {key[0]} at {key[1]} is not a full l by density grid")
        arrays = {name: np.full((len(lengths), len(densities)), np.nan) for name in RESULTS}
        arrays["kp_vsb"] = np.full((len(lengths), len(densities), len(VSB_GRID)), np.nan)
        for record in records:
            row = np.searchsorted(lengths, record["l_um"])
            column = np.searchsorted(densities, record["density"])
            if not np.isnan(arrays["kp"][row, column]):
                raise FitError(f"{path}: {key[0]} at {key[1]} repeats l {record['l_um']:g} um, "
                               f"density {record['density']:g}")
            for name in RESULTS:
                arrays[name][row, column] = record[name]
            arrays["kp_vsb"][row, column] = [record[name] for name in ("kp",) + BODY_COLUMNS]
        table[key] = {"l_um": lengths, "density": densities, **arrays}
    return table


def lookup(table, device, corner, l, density, vsb=0.0):
    """kp, vt, gamma, phi2 and lambda_ at one l (um) and density Id/(W/L) (A).

    kp is taken with the source vsb volts from the body, while vt stays VT0 at
    Vsb = 0 for use with gamma and phi2. Bilinear in log l and log density, with
    kp and lambda_ taken in log as well, and linear in vsb.
    """
    if (device, corner) not in table:
        raise FitError(f"no fit for {device} at {corner}")
    if not 0 <= vsb <= VSB_GRID[-1]:
        raise FitError(f"vsb {vsb:.4g} V is outside the fit table (0 to {VSB_GRID[-1]:g} V)")
    entry = table[device, corner]
    for name, value, axis, unit in (("l", l, entry["l_um"], "um"),
                                    ("density", density, entry["density"], "A per square")):
        if not axis[0] * (1 - 1e-9) <= value <= axis[-1] * (1 + 1e-9):
            raise FitError(f"{name} {value:.4g} {unit} is outside the fit table "
                           f"({axis[0]:.4g} to {axis[-1]:.4g}) for {device} at {corner}")

    def weights(axis, value):
        logs = np.log(axis)
        upper = int(np.clip(np.searchsorted(logs, np.log(value)), 1, len(axis) - 1))
        fraction = (np.log(value) - logs[upper - 1]) / (logs[upper] - logs[upper - 1])
        return upper - 1, float(np.clip(fraction, 0.0, 1.0))

    row, row_fraction = weights(entry["l_um"], l)
    column, column_fraction = weights(entry["density"], density)

    def blend(values):
        values = values[row:row + 2, column:column + 2]
        along = values[:, 0] * (1 - column_fraction) + values[:, 1] * column_fraction
        return along[0] * (1 - row_fraction) + along[1] * row_fraction

    result = {name: float(blend(entry[name])) for name in ("vt", "gamma", "phi2")}
    result["lambda_"] = float(np.exp(blend(np.log(entry["lambda_"]))))
    body = blend(np.log(entry["kp_vsb"]))
    result["kp"] = float(np.exp(np.interp(vsb, VSB_GRID, body)))
    return result


def main(argv=None):
    argv = sys.argv[1:] if argv is None else list(argv)
    parser = argparse.ArgumentParser(description="Fit local square-law parameters of the hv MOS "
                                                 "devices at every corner.")
    parser.add_argument("--out", type=Path, required=True, help="table to write (CSV)")
    parser.add_argument("--rundir", type=Path, default=Path("build/fit"),
                        help="folder for the ngspice runs")
    parser.add_argument("--jobs", type=int, choices=(1, 2), default=2,
                        help="ngspice runs at a time")
    args = parser.parse_args(argv)

    started = time.perf_counter()
    tasks = [(corner, device, length)
             for corner in CORNERS for device in POLARITY for length in LENGTHS]
    pool = ThreadPoolExecutor(max_workers=args.jobs)
    futures = [pool.submit(fit_device, *task, args.rundir) for task in tasks]
    try:
        rows = [row for future in futures for row in future.result()]
    except FitError as error:
        pool.shutdown(cancel_futures=True)
        print(f"fit.py: {error}", file=sys.stderr)
        return 1
    pool.shutdown()

    command = shlex.join(["python3", sys.argv[0], *argv])
    write_table(args.out, rows, command)
    elapsed = time.perf_counter() - started
    print(f"fit.py: {len(tasks)} runs, {len(rows)} rows written to {args.out} in {elapsed:.1f} s")
    return 0


if __name__ == "__main__":
    sys.exit(main())
