#!/usr/bin/env python3
"""Datasheet curves of Majtrim, drawn from the benches' own data files in build/plots."""

import argparse
import csv
import math
import os
import re
import subprocess
import sys
import time
from dataclasses import dataclass
from pathlib import Path

import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt  # noqa: E402
import numpy as np  # noqa: E402

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT))

from measure import CODES, RESET_CODE, MeasureError, read_figures, read_wrdata  # noqa: E402
from trim.production import HELD_SUPPLIES_V, HELD_TEMPS_C, RESIDUAL_INPUTS_V, TRIM_INPUT_V  # noqa: E402

CONFIG = "signoff/majtrim.toml"
OUT = ROOT / "build" / "plots"
DOC = ROOT / "doc"
MODEL_CSV = ROOT / "build" / "model" / "mc.csv"
JOBS = 2
ALL_CORNERS = ("tt", "ss_cold", "ss_hot", "ff_cold", "ff_hot")
SEEDS = 30

# A production seed took about 210 s at tt with two running at once, so 30
# seeds would take about 53 minutes. We run the first 12 of the fixed seeds.
PRODUCTION_SEEDS = 12
WORST_SEEDS = 5

WIDTH_IN, HEIGHT_IN, DPI = 6.0, 4.0, 100


@dataclass
class Run:
    name: str
    bench: str
    corners: tuple
    samples: int = 0
    seconds: float = None
    error: str = None
    extracted: bool = None

    @property
    def folder(self):
        return OUT / self.name

    @property
    def label(self):
        return f"build/plots/{self.name}"

    def data(self, where):
        return self.folder / "spec" / self.bench / where

    def samples_found(self, corner):
        """Sample folders of the run, checked to be exactly 1 to samples."""
        pattern = re.compile(rf"^{re.escape(corner)}_sample_(\d+)$")
        root = self.folder / "spec" / self.bench
        numbers = sorted(int(match.group(1)) for match in
                         (pattern.match(path.name) for path in root.glob(f"{corner}_sample_*")) if match)
        if numbers != list(range(1, self.samples + 1)):
            raise MeasureError(f"{root} holds samples {numbers}, not 1 to {self.samples}")
        return [root / f"{corner}_sample_{number}" for number in numbers]


RUNS = {run.name: run for run in [
    Run("openloop", "openloop", ("tt", "ss_hot", "ff_hot")),
    Run("trim_corners", "trim", ALL_CORNERS),
    Run("trim_seeds", "trim", ("tt",), SEEDS),
    Run("production", "production", ("tt",), PRODUCTION_SEEDS),
    Run("noise", "noise", ("tt", "ss_hot")),
    Run("step", "step", ("tt",)),
    Run("fast_openloop", "fast_openloop", ("tt", "ss_cold", "ff_hot")),
    Run("fast_step", "fast_step", ("tt", "ss_hot")),
]}


# the runs that each curve reads
PLOT_RUNS = {
    "loop_gain": ("openloop",),
    "trim_transfer": ("trim_corners",),
    "offset_histograms": ("trim_seeds", "production"),
    "held_residual": ("production",),
    "noise": ("noise",),
    "step": ("step",),
    "fast_loop_gain": ("fast_openloop",),
    "fast_step": ("fast_step",),
    "large_step": ("step", "fast_step"),
}


class PlotError(RuntimeError):
    pass


# runs

def simulate(run, signoff):
    command = [signoff, "sim", CONFIG, run.bench, "--corner", ",".join(run.corners),
               "--samples", str(run.samples), "--out", str(run.folder), "-j", str(JOBS)]
    print(f"run {run.name}: {' '.join(command)}", flush=True)
    start = time.monotonic()
    result = subprocess.run(command, cwd=ROOT, capture_output=True, text=True)
    run.seconds = time.monotonic() - start
    output = result.stdout + result.stderr
    OUT.mkdir(parents=True, exist_ok=True)
    (OUT / f"{run.name}.txt").write_text(output)
    # signoff sim exits 1 when a row is missed. Such a run still drew its
    # curves, so it counts once every row line reads met or missed and the
    # run reached its end.
    rows = re.findall(r"^row \S+, (\w+)", output, re.MULTILINE)
    missed_only = (result.returncode == 1 and "missed" in rows and set(rows) <= {"met", "missed"}
                   and "Not a sign-off." in output)
    if result.returncode != 0 and not missed_only:
        run.error = f"signoff sim exited with {result.returncode} (see build/plots/{run.name}.txt)"
    elif "not measured" in output:
        run.error = f"a figure was not measured (see build/plots/{run.name}.txt)"
    print(f"run {run.name}: {run.seconds:.0f} s" + (f", FAILED: {run.error}" if run.error else ""), flush=True)


def check_run(run):
    """Refuse a run that failed, and find out whether its core was extracted."""
    if run.seconds is None:
        output = OUT / f"{run.name}.txt"
        if not output.is_file():
            raise PlotError(f"run {run.name} has no output {shown(output)}")
        text = output.read_text(errors="replace")
        if "not measured" in text or "Not a sign-off." not in text:
            run.error = f"{shown(output)} shows a figure not measured or no end"
    if run.error:
        raise PlotError(f"run {run.name} failed: {run.error}")
    netlists = run.folder / "netlists"
    if not netlists.is_dir():
        raise PlotError(f"run {run.name}: {shown(netlists)} is missing, so the run never happened")
    if (netlists / "core.schematic.spice").is_file():
        run.extracted = False
    elif (netlists / "core.spice").is_file():
        run.extracted = True
    else:
        raise PlotError(f"run {run.name}: no netlist of the core in {shown(netlists)}")
    return run


def source(*runs):
    """Caption text naming the runs and what the core was."""
    cores = {"extracted core" if run.extracted else "schematic core" for run in runs}
    return f"{', '.join(sorted(cores))}, runs {', '.join(run.label for run in runs)}"


# readers

def shown(path):
    path = Path(path)
    return str(path.relative_to(ROOT)) if path.is_relative_to(ROOT) else str(path)


def read_text(path):
    path = Path(path)
    if not path.is_file():
        raise MeasureError(f"{shown(path)} is missing")
    return path.read_text(errors="replace")


def single(figures, name, where):
    values = figures[name]
    if len(values) != 1:
        raise MeasureError(f"{where}: {name} printed {len(values)} times")
    return values[0]


def read_loop(path):
    """Frequency, loop gain in dB and phase in degrees from a headerless wrdata of two real vectors."""
    rows = []
    for number, line in enumerate(read_text(path).splitlines(), start=1):
        if not line.strip():
            continue
        fields = line.split()
        if len(fields) != 4:
            raise MeasureError(f"{shown(path)} line {number}: {len(fields)} fields, not 4")
        try:
            values = [float(text) for text in fields]
        except ValueError:
            raise MeasureError(f"{shown(path)} line {number}: '{line.strip()}' is not numbers") from None
        if not all(math.isfinite(value) for value in values):
            raise MeasureError(f"{shown(path)} line {number}: a value is not finite")
        rows.append(values)
    if len(rows) < 10:
        raise MeasureError(f"{shown(path)} holds {len(rows)} points")
    table = np.array(rows)
    if not np.allclose(table[:, 0], table[:, 2], rtol=1e-9, atol=0):
        raise MeasureError(f"{shown(path)}: the two frequency columns differ")
    if np.any(table[:, 0] <= 0) or np.any(np.diff(table[:, 0]) <= 0):
        raise MeasureError(f"{shown(path)}: frequency does not rise from above zero")
    return table[:, 0], table[:, 1], table[:, 3]


def low_input_figures(path):
    """UGF and phase margin that the openloop deck prints for the 1.4 V input."""
    text = read_text(path)
    start = text.find("input 1.4 V")
    end = text.find("input 2.0 V", start + 1)
    if start < 0 or end < 0:
        raise MeasureError(f"{shown(path)} has no 'input 1.4 V' block before 'input 2.0 V'")
    figures = read_figures(text[start:end], ["ugf_mhz", "pm_deg"])
    return single(figures, "ugf_mhz", path.name), single(figures, "pm_deg", path.name)


def read_offsets(path):
    table = read_wrdata(path, ["code", "offset"])
    if not np.array_equal(table["code"], np.arange(CODES)):
        raise MeasureError(f"{shown(path)} does not hold codes 0 to {CODES - 1} in order")
    return table["offset"]


RESIDUAL_LINE = re.compile(r"^residual at (\S+) V: (\S+) uV\s*$", re.MULTILINE)
HELD_LINE = re.compile(r"^held at (\S+) C, (\S+) V: (\S+) mV\s*$", re.MULTILINE)


@dataclass
class Part:
    sample: int
    residual_uv: dict
    held_mv: dict
    worst_residual_uv: float
    worst_held_mv: float


def read_part(folder):
    """Residuals and held offsets of one production seed, checked against the figures it printed."""
    path = folder / "command.log"
    text = read_text(path)
    where = shown(path)
    try:
        residual = {}
        for level, value in RESIDUAL_LINE.findall(text):
            residual.setdefault(float(level), []).append(float(value))
        held = {}
        for temp, supply, value in HELD_LINE.findall(text):
            held.setdefault((float(temp), float(supply)), []).append(float(value))
    except ValueError as error:
        raise MeasureError(f"{where}: {error}") from None

    if sorted(residual) != sorted(RESIDUAL_INPUTS_V) or any(len(values) != 1 for values in residual.values()):
        raise MeasureError(f"{where}: residual lines for {sorted(residual)} V, not once each at {RESIDUAL_INPUTS_V} V")
    conditions = sorted((temp, supply) for temp in HELD_TEMPS_C for supply in HELD_SUPPLIES_V)
    if sorted(held) != conditions or any(len(values) != 1 for values in held.values()):
        raise MeasureError(f"{where}: held lines for {sorted(held)}, not once each at {conditions}")
    residual = {key: values[0] for key, values in residual.items()}
    held = {key: values[0] for key, values in held.items()}
    if not all(math.isfinite(value) for value in [*residual.values(), *held.values()]):
        raise MeasureError(f"{where}: a residual or held offset is not finite")

    # The lines are rounded, the figures carry five digits.
    figures = read_figures(text, ["residual_uv", "held_mv"])
    worst_residual = single(figures, "residual_uv", where)
    worst_held = single(figures, "held_mv", where)
    if not math.isclose(max(abs(value) for value in residual.values()), worst_residual, rel_tol=1e-3, abs_tol=0.01):
        raise MeasureError(f"{where}: residual lines disagree with residual_uv = {worst_residual}")
    if not math.isclose(max(abs(value) for value in held.values()), worst_held, rel_tol=1e-3, abs_tol=1e-4):
        raise MeasureError(f"{where}: held lines disagree with held_mv = {worst_held}")

    sample = int(folder.name.rsplit("_", 1)[1])
    return Part(sample, residual, held, worst_residual, worst_held)


def worst_parts(parts, count):
    """The count parts with the largest held offset, the lower sample first on a tie."""
    if len(parts) < count:
        raise MeasureError(f"{len(parts)} parts, fewer than the {count} worst asked for")
    return sorted(parts, key=lambda part: (-part.worst_held_mv, part.sample))[:count]


def read_model(path):
    """Untrimmed and residual offsets of the model's parts, in uV."""
    lines = [line for line in read_text(path).splitlines() if line.strip() and not line.startswith("#")]
    if not lines:
        raise MeasureError(f"{shown(path)} is empty")
    reader = csv.DictReader(lines)
    missing = [name for name in ("untrimmed_uv", "residual_uv") if name not in (reader.fieldnames or [])]
    if missing:
        raise MeasureError(f"{shown(path)} has no column {', '.join(missing)}")
    untrimmed, residual = [], []
    for number, row in enumerate(reader, start=2):
        try:
            values = float(row["untrimmed_uv"]), float(row["residual_uv"])
        except (TypeError, ValueError):
            raise MeasureError(f"{shown(path)} row {number}: not a number") from None
        if not all(math.isfinite(value) for value in values):
            raise MeasureError(f"{shown(path)} row {number}: not finite")
        untrimmed.append(values[0])
        residual.append(values[1])
    if not untrimmed:
        raise MeasureError(f"{shown(path)} holds no parts")
    return np.array(untrimmed), np.array(residual)


# figures

def new_figure(rows=1, sharex=False):
    figure, axes = plt.subplots(rows, 1, figsize=(WIDTH_IN, HEIGHT_IN), sharex=sharex, squeeze=False)
    return figure, list(axes[:, 0])


def save(figure, name, caption):
    figure.text(0.01, 0.01, caption, fontsize=6.5, wrap=True, va="bottom", ha="left")
    path = DOC / name
    figure.savefig(path, dpi=DPI, metadata={"Description": f"Generated by doc/plots.py. {caption}"})
    plt.close(figure)
    return path


def loop_curve(axes, frequency, gain_db, phase_deg, ugf_mhz, pm_deg, label, where, style="-", color=None):
    """One loop-gain curve with its UGF marked, once the deck's figures are seen to sit on it."""
    magnitude, phase = axes
    ugf_hz = 1e6 * ugf_mhz
    at_ugf = np.interp(math.log10(ugf_hz), np.log10(frequency), gain_db)
    if abs(at_ugf) > 0.5:
        raise MeasureError(f"{where}: the curve reads {at_ugf:.2f} dB at the printed UGF")
    phase_at_ugf = np.interp(math.log10(ugf_hz), np.log10(frequency), phase_deg)
    if abs(180 + phase_at_ugf - pm_deg) > 1:
        raise MeasureError(f"{where}: the curve's phase margin {180 + phase_at_ugf:.1f} deg "
                           f"differs from the printed {pm_deg:.1f} deg")

    line, = magnitude.semilogx(frequency, gain_db, style, linewidth=1, color=color,
                               label=f"{label}: UGF {ugf_mhz:.2f} MHz, PM {pm_deg:.1f} deg")
    phase.semilogx(frequency, phase_deg, style, color=line.get_color(), linewidth=1)
    magnitude.plot(ugf_hz, 0, "o", color=line.get_color(), markersize=4)
    phase.plot(ugf_hz, phase_at_ugf, "o", color=line.get_color(), markersize=4)
    phase.vlines(ugf_hz, -180, phase_at_ugf, color=line.get_color(), linewidth=0.8, linestyle=":")
    return line.get_color()


def finish_loop(axes, title):
    magnitude, phase = axes
    magnitude.axhline(0, color="gray", linewidth=0.6)
    phase.axhline(-180, color="gray", linewidth=0.6)
    magnitude.set_ylabel("loop gain (dB)")
    phase.set_ylabel("phase (deg)")
    phase.set_xlabel("frequency (Hz)")
    magnitude.set_title(title, fontsize=10)
    magnitude.legend(fontsize=7)
    for axis in axes:
        axis.grid(True, which="both", linewidth=0.3)


def plot_loop_gain(runs):
    run = check_run(runs["openloop"])
    figure, axes = new_figure(2, sharex=True)
    for corner in run.corners:
        folder = run.data(corner)
        ugf_mhz, pm_deg = low_input_figures(folder / "run.log")
        loop_curve(axes, *read_loop(folder / "loop_low.txt"), ugf_mhz, pm_deg, corner, f"{run.label} {corner}")
    finish_loop(axes, "Loop gain, unity gain into 10 pF, input at 1.4 V")
    figure.tight_layout(rect=(0, 0.06, 1, 1))
    caption = f"openloop bench, Tian probe between out and sense, corners {', '.join(run.corners)}, {source(run)}."
    return save(figure, "plot_loop_gain.png", caption), [run]


def fast_case_figures(path, case):
    """UGF and phase margin that the fast range's loop deck prints for one case."""
    text = read_text(path)
    start = text.find(f"case {case}:")
    if start < 0:
        raise MeasureError(f"{shown(path)} has no 'case {case}:' block")
    end = text.find("case ", start + 1)
    figures = read_figures(text[start:end if end > 0 else len(text)], ["ugf_mhz", "pm_deg"])
    return single(figures, "ugf_mhz", path.name), single(figures, "pm_deg", path.name)


def plot_fast_loop_gain(runs):
    run = check_run(runs["fast_openloop"])
    figure, axes = new_figure(2, sharex=True)
    for corner in run.corners:
        folder = run.data(corner)
        color = None
        for case, load, style in (("c20_low", "20 pF", "-"), ("c14_low", "14 pF", "-."), ("c10_low", "10 pF", "--")):
            ugf_mhz, pm_deg = fast_case_figures(folder / "run.log", case)
            label = f"{corner}, {load}"
            color = loop_curve(axes, *read_loop(folder / f"loop_{case}.txt"), ugf_mhz, pm_deg, label, f"{run.label} {corner}",
                               style, color)
    finish_loop(axes, "Loop gain in the fast range, 20, 14 and 10 pF, input at 1.4 V")
    handles, labels = axes[0].get_legend_handles_labels()
    axes[0].get_legend().remove()

    # the decade about the crossings, where the curves part
    magnitude, phase = axes
    magnitude.set_xlim(1e5, 1e9)
    magnitude.set_ylim(-40, 60)
    phase.set_ylim(-270, -60)
    figure.tight_layout(rect=(0, 0.06, 0.64, 1))
    figure.legend(handles, labels, fontsize=6, loc="center right")
    caption = (f"fast_openloop bench, Tian probe between out and sense, corners {', '.join(run.corners)}, "
               f"{source(run)}.")
    return save(figure, "plot_fast_loop_gain.png", caption), [run]


def plot_trim_transfer(runs):
    run = check_run(runs["trim_corners"])
    figure, (axis,) = new_figure()
    for corner in run.corners:
        offsets = read_offsets(run.data(corner) / "trim_offsets.txt")
        axis.plot(np.arange(CODES), 1e3 * offsets, marker=".", markersize=2.5, linewidth=0.8, label=corner)
    axis.axvline(RESET_CODE, color="gray", linewidth=0.6, linestyle=":")
    axis.axhline(0, color="gray", linewidth=0.6)
    axis.set_xlim(0, CODES - 1)
    axis.set_xlabel("trim code")
    axis.set_ylabel("buffer offset (mV)")
    axis.set_title(f"Buffer offset against trim code, input at {TRIM_INPUT_V} V", fontsize=10)
    axis.grid(True, linewidth=0.3)
    axis.legend(fontsize=7)
    figure.tight_layout(rect=(0, 0.05, 1, 1))
    caption = f"trim bench (trim_offsets.txt), nominal devices at the five corners, {source(run)}."
    return save(figure, "plot_trim_transfer.png", caption), [run]


def production_parts(run):
    return [read_part(folder) for folder in run.samples_found("tt")]


def seeds_phrase(run):
    if run.samples < SEEDS:
        return f"the first {run.samples} of the {SEEDS} seeds"
    return f"{run.samples} seeds"


def plot_offset_histograms(runs, notes):
    trim_run = check_run(runs["trim_seeds"])
    production_run = check_run(runs["production"])
    untrimmed_uv = np.array([1e6 * read_offsets(folder / "trim_offsets.txt")[RESET_CODE]
                             for folder in trim_run.samples_found("tt")])
    residual_uv = np.array([part.residual_uv[TRIM_INPUT_V] for part in production_parts(production_run)])

    model = None
    if MODEL_CSV.is_file():
        model = read_model(MODEL_CSV)
    else:
        notes.append(f"{shown(MODEL_CSV)} does not exist, so the offset histograms show "
                     "the transistor seeds alone")

    figure, axes = plt.subplots(1, 2, figsize=(WIDTH_IN, HEIGHT_IN))
    panels = [(axes[0], 1e-3 * untrimmed_uv, None if model is None else 1e-3 * model[0],
               "untrimmed, code 32", "offset (mV)"),
              (axes[1], residual_uv, None if model is None else model[1],
               "trimmed at 27 C", "residual offset (uV)")]
    for axis, seeds, parts, title, unit in panels:
        values = seeds if parts is None else np.concatenate([seeds, parts])
        bins = np.linspace(values.min(), values.max(), 16 if parts is None else 41)
        if parts is None:
            axis.hist(seeds, bins=bins, color="C0", label=f"transistors, {len(seeds)} seeds")
            axis.set_ylabel("seeds")
        else:
            axis.hist(parts, bins=bins, density=True, color="0.75", label=f"model, {len(parts)} parts")
            axis.hist(seeds, bins=bins, density=True, histtype="step", color="C0", linewidth=1.4,
                      label=f"transistors, {len(seeds)} seeds")
            axis.set_ylabel("density")
        axis.set_title(title, fontsize=9)
        axis.set_xlabel(unit)
        axis.legend(fontsize=6.5)
        axis.grid(True, linewidth=0.3)
    figure.suptitle(f"Input offset at tt, input at {TRIM_INPUT_V} V", fontsize=10)
    figure.tight_layout(rect=(0, 0.1, 1, 1))

    caption = (f"Untrimmed: trim bench at code 32, {trim_run.samples} seeds. Trimmed: production bench's residual "
               f"at {TRIM_INPUT_V} V and 27 C, {seeds_phrase(production_run)}. Both at tt, {source(trim_run, production_run)}. ")
    if model is None:
        caption += f"No model parts: {shown(MODEL_CSV)} does not exist."
    else:
        caption += f"Model: {len(model[0])} parts of the offset model at tt from {shown(MODEL_CSV)}."
    return save(figure, "plot_offset_histograms.png", caption), [trim_run, production_run]


def plot_held_residual(runs):
    run = check_run(runs["production"])
    parts = worst_parts(production_parts(run), WORST_SEEDS)
    figure, (axis,) = new_figure()
    temps = sorted(HELD_TEMPS_C)
    styles = dict(zip(sorted(HELD_SUPPLIES_V), ["-", "--"]))
    for number, part in enumerate(parts):
        for supply in sorted(HELD_SUPPLIES_V):
            axis.plot(temps, [part.held_mv[(temp, supply)] for temp in temps], styles[supply], marker="o",
                      markersize=3, color=f"C{number}", linewidth=1,
                      label=f"seed {part.sample}" if supply == min(HELD_SUPPLIES_V) else None)
    for supply, style in styles.items():
        axis.plot([], [], style, color="gray", label=f"{supply} V")
    axis.axhline(0, color="gray", linewidth=0.6)
    axis.set_xlabel("temperature (C)")
    axis.set_ylabel("held residual offset (mV)")
    axis.set_title(f"Residual offset with the 27 C code held, worst {WORST_SEEDS} seeds", fontsize=10)
    axis.grid(True, linewidth=0.3)
    axis.legend(fontsize=6.5, ncol=2)
    figure.tight_layout(rect=(0, 0.06, 1, 1))
    caption = (f"production bench, tt, worst {WORST_SEEDS} of {seeds_phrase(run)} by held_mv, input at "
               f"{TRIM_INPUT_V} V, {source(run)}.")
    return save(figure, "plot_held_residual.png", caption), [run]


def plot_noise(runs):
    run = check_run(runs["noise"])
    figure, (axis,) = new_figure()
    for corner in run.corners:
        path = run.data(corner) / "run.log"
        density = single(read_figures(read_text(path), ["en_1khz_nv"]), "en_1khz_nv", shown(path))
        table = read_wrdata(run.data(corner) / "noise_density.txt", ["frequency", "density_nv"])
        if not np.all(np.isfinite(table["density_nv"])) or len(table["frequency"]) < 10:
            raise MeasureError(f"{shown(run.data(corner) / 'noise_density.txt')} holds no spectrum")
        lines = axis.loglog(table["frequency"], table["density_nv"], linewidth=1, label=corner)
        axis.loglog([1e3], [density], "o", color=lines[0].get_color(),
                    label=f"{corner}: {density:.1f} nV/rtHz at 1 kHz")
    axis.axhline(40, color="gray", linewidth=0.8, linestyle="--", label="40 nV/rtHz (stretch row)")
    axis.set_xlabel("frequency (Hz)")
    axis.set_ylabel("input noise density (nV/rtHz)")
    axis.set_title("Input-referred noise density, unity gain into 10 pF", fontsize=10)
    axis.grid(True, which="both", linewidth=0.3)
    axis.legend(fontsize=7)
    figure.tight_layout(rect=(0, 0.08, 1, 1))
    caption = (f"noise bench, .noise from 10 Hz to 10 MHz, the 1 kHz figure marked. Input at 1.7 V "
               f"through the 1 kohm source, which is included. Corners {', '.join(run.corners)}, {source(run)}.")
    return save(figure, "plot_noise.png", caption), [run]


STEP_LINE = re.compile(r"^step (up|down) at (\S+) V: (\S+) %, within 0.1 mV after (\S+) us,", re.MULTILINE)


def plot_step(runs):
    run = check_run(runs["step"])
    folder = run.data("tt")
    post = read_text(folder / "post.log")
    edges = {}
    figure, (axis,) = new_figure()
    zoom = axis.inset_axes([0.62, 0.3, 0.35, 0.42])
    for direction, base, value, settle in STEP_LINE.findall(post):
        edges.setdefault(float(base), {})[direction] = (float(value), float(settle))
    for name, base, style in (("step_low.txt", 1.4, "-"), ("step_high.txt", 2.0, "--")):
        wave = read_wrdata(folder / name, ["time", "v(out)"])
        if set(edges.get(base, {})) != {"up", "down"}:
            raise MeasureError(f"{shown(folder / 'post.log')} gives no up and down edge at {base} V")
        (up, up_settle), (down, down_settle) = edges[base]["up"], edges[base]["down"]
        lines = axis.plot(1e6 * wave["time"], 1e3 * (wave["v(out)"] - base), style, linewidth=1,
                          label=f"{base} V, up and down: overshoot {up:.3f} and {down:.3f} %,\n"
                                f"within 0.1 mV after {up_settle:.2f} and {down_settle:.2f} us")

        # the 0.1 mV band about each edge's final value, up to where the edge settles
        for (start, end), settle in (((0.5, 3.0), up_settle), ((3.0, 5.5), down_settle)):
            final = 1e3 * (float(np.interp(end * 1e-6, wave["time"], wave["v(out)"])) - base)
            axis.fill_between([start, end], final - 0.1, final + 0.1, color=lines[0].get_color(), alpha=0.15,
                              linewidth=0)
            axis.axvline(start + settle, color=lines[0].get_color(), linestyle=":", linewidth=0.8)
        zoom.plot(1e6 * wave["time"], 1e3 * (wave["v(out)"] - base), style, linewidth=1)
        zoom.axvline(0.5 + up_settle, color=lines[0].get_color(), linestyle=":", linewidth=0.8)

    # the rising edge drawn large, where the output dips under its final value
    zoom.set_xlim(0.45, 0.8)
    zoom.set_ylim(9.0, 10.6)
    zoom.tick_params(labelsize=6)
    zoom.grid(True, linewidth=0.3)
    axis.set_xlabel("time (us)")
    axis.set_ylabel("output above the base level (mV)")
    axis.set_title("10 mV step in unity gain into 10 pF, tt (band 0.1 mV, dotted where each edge settles)", fontsize=9)
    axis.grid(True, linewidth=0.3)
    axis.legend(fontsize=7, loc="center left", bbox_to_anchor=(0.1, 0.5))
    figure.tight_layout(rect=(0, 0.06, 1, 1))
    caption = f"step bench (step_low.txt, step_high.txt), 1 kohm source, tt, {source(run)}."
    return save(figure, "plot_step.png", caption), [run]


FAST_STEP_LINE = re.compile(r"^step (up|down) to (\S+) V: within 0.1 mV after (\S+) us,", re.MULTILINE)
FAST_EDGES_US = {"up": (0.5, 4.5), "down": (4.5, 8.5)}


def plot_fast_step(runs):
    run = check_run(runs["fast_step"])
    figure, (axis,) = new_figure()
    zoom = axis.inset_axes([0.55, 0.35, 0.4, 0.35])
    for corner, style in zip(run.corners, ("-", "--", ":")):
        folder = run.data(corner)
        edges = {direction: (float(final), float(settle))
                 for direction, final, settle in FAST_STEP_LINE.findall(read_text(folder / "post.log"))}
        if set(edges) != {"up", "down"}:
            raise MeasureError(f"{shown(folder / 'post.log')} gives no up and down edge")
        wave = read_wrdata(folder / "fast_step.txt", ["time", "v(out)"])
        time_us, out = 1e6 * wave["time"], wave["v(out)"]
        line, = axis.plot(time_us, out, style, linewidth=1,
                          label=f"{corner}: within 0.1 mV after {edges['up'][1]:.2f} us (up) "
                                f"and {edges['down'][1]:.2f} us (down)")
        final_up = edges["up"][0]
        zoom.plot(time_us, 1e3 * (out - final_up), style, color=line.get_color(), linewidth=1)
        zoom.axvline(FAST_EDGES_US["up"][0] + edges["up"][1], color=line.get_color(), linestyle=":", linewidth=0.8)

    # the rising edge's tail against its own final value, with the 0.1 mV band
    zoom.axhspan(-0.1, 0.1, color="gray", alpha=0.2, linewidth=0)
    zoom.set_xlim(0.5, 1.7)
    zoom.set_ylim(-1, 1)
    zoom.set_ylabel("mV from final", fontsize=6)
    zoom.tick_params(labelsize=6)
    zoom.grid(True, linewidth=0.3)
    axis.set_xlabel("time (us)")
    axis.set_ylabel("output (V)")
    axis.set_title("1.4 to 2.0 V step and back in the fast range into 20 pF", fontsize=10)
    axis.grid(True, linewidth=0.3)
    axis.legend(fontsize=7, loc="lower center")
    figure.tight_layout(rect=(0, 0.06, 1, 1))
    caption = f"fast_step bench (fast_step.txt), 1 kohm source, corners {', '.join(run.corners)}, {source(run)}."
    return save(figure, "plot_fast_step.png", caption), [run]


LARGE_STEP_LINE = re.compile(r"^large step (up|down) to (\S+) V: (\S+) mV past it at the peak", re.MULTILINE)
FAST_PEAK_LINE = re.compile(r"^(overshoot_up_mv|undershoot_down_mv) = (\S+)$", re.MULTILINE)


def plot_large_step(runs):
    normal, fast = check_run(runs["step"]), check_run(runs["fast_step"])
    figure, axes = new_figure(2)
    panels = [(axes[0], normal, "large_step.txt", "normal range, 10 pF"),
              (axes[1], fast, "fast_step.txt", "fast range, 20 pF")]
    for axis, run, name, title in panels:
        for corner, style in zip(run.corners, ("-", "--", ":")):
            folder = run.data(corner)
            text = read_text(folder / "post.log")
            if run is normal:
                peaks = {direction: float(peak) for direction, _, peak in LARGE_STEP_LINE.findall(text)}
            else:
                found = dict(FAST_PEAK_LINE.findall(text))
                peaks = {direction: float(found[key]) for direction, key in
                         (("up", "overshoot_up_mv"), ("down", "undershoot_down_mv")) if key in found}
            if set(peaks) != {"up", "down"}:
                raise MeasureError(f"{shown(folder / 'post.log')} gives no peak for both edges")
            wave = read_wrdata(folder / name, ["time", "v(out)"])
            axis.plot(1e6 * wave["time"], wave["v(out)"], style, linewidth=1,
                      label=f"{corner}: {peaks['up']:.1f} mV over, {peaks['down']:.0f} mV under")
        axis.axhspan(1.4, 2.0, color="gray", alpha=0.12, linewidth=0)
        axis.set_ylabel("output (V)")
        axis.set_title(title, fontsize=9)
        axis.grid(True, linewidth=0.3)
        axis.legend(fontsize=7, loc="upper right")
    axes[1].set_xlabel("time (us)")
    figure.suptitle("1.4 to 2.0 V input step and back, 10 ns edges (input range shaded)", fontsize=10)
    figure.tight_layout(rect=(0, 0.06, 1, 1))
    caption = (f"step bench (large_step.txt) and fast_step bench (fast_step.txt), 1 kohm source, "
               f"{source(normal, fast)}.")
    return save(figure, "plot_large_step.png", caption), [normal, fast]


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--plot-only", action="store_true", help="draw from the run folders that exist, run nothing")
    parser.add_argument("--only", nargs="+", choices=sorted(PLOT_RUNS), help="these curves and their runs alone")
    arguments = parser.parse_args()
    signoff = os.environ.get("SIGNOFF", "signoff")

    chosen = arguments.only or list(PLOT_RUNS)
    needed = {name for plot in chosen for name in PLOT_RUNS[plot]}
    begin = time.monotonic()
    if not arguments.plot_only:
        for run in RUNS.values():
            if run.name in needed:
                simulate(run, signoff)
    if "production" in needed and PRODUCTION_SEEDS < SEEDS:
        print(f"note: the production run takes the first {PRODUCTION_SEEDS} of the {SEEDS} seeds")

    failures, notes = [], []
    drawers = {"loop_gain": plot_loop_gain, "trim_transfer": plot_trim_transfer,
               "offset_histograms": lambda runs: plot_offset_histograms(runs, notes),
               "held_residual": plot_held_residual, "noise": plot_noise, "step": plot_step,
               "fast_loop_gain": plot_fast_loop_gain, "fast_step": plot_fast_step,
               "large_step": plot_large_step}
    plots = [drawers[name] for name in PLOT_RUNS if name in chosen]
    for plot in plots:
        try:
            path, used = plot(RUNS)
        except (MeasureError, PlotError) as error:
            failures.append(str(error))
            print(f"FAILED: {error}", flush=True)
            continue
        timing = ", ".join(f"{run.name} ({run.label}" + (f", {run.seconds:.0f} s)" if run.seconds else ")")
                           for run in used)
        print(f"{shown(path)} ({path.stat().st_size / 1024:.0f} kB) from {timing}", flush=True)
    for note in notes:
        print(f"note: {note}")

    print(f"wall time {time.monotonic() - begin:.0f} s")
    if failures:
        sys.exit(f"plots: {len(failures)} of {len(plots)} figures failed: " + "; ".join(failures))


if __name__ == "__main__":
    main()
