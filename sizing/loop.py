"""Loop gain of both ranges: stage 1 as ngspice measures it, stage 2 as a small-signal network."""

import math
import re
from dataclasses import dataclass
from pathlib import Path

import numpy as np

from sim import ngspice

ROOT = Path(__file__).resolve().parent.parent
DECK = ROOT / "sizing" / "stage_one.sp"
CELLS = ("bias", "stage1", "trimdac", "core", "stage2", "testnet")
TAGS = {"low": 1.4, "high": 2.0}
DEVICES = ("xm6", "xm6f", "xg6fp", "xg6fn", "xu6f", "xm7", "xm7f", "xzp", "xzn")
PARAMETERS = ("gm", "gds", "cgg", "cgs", "cgd", "cgsol", "cgdol", "cjs", "cjd")
SHORT_LENGTH, LONG_LENGTH = 10.0, 30.0    # um, the deck's two rppd copies

# stage 2's estimated wire loads, as in its cell
WIRE_OUT = 50e-15
WIRE_ZERO = 20e-15

# nodes of the network
O1, G6F, ZERO, MID, OUT = range(5)


class LoopError(RuntimeError):
    pass


@dataclass
class Stage2:
    """What a candidate changes against the stage 2 that was simulated.

    section scales the added driver and sink, rz_short is the shorted part of
    Rz in ohm at the corner, and the two gate scales widen the Rz gate and the
    added driver's gate switch.
    """

    section: float = 1.0
    rz_total: float = 0.0
    rz_short: float = 0.0
    rz_gate: float = 1.0
    driver_gate: float = 1.0


@dataclass
class Corner:
    frequency: np.ndarray
    transfer: dict      # tag: stage 1's current into the shorted o1 per volt at sense
    output: dict        # tag: stage 1's own admittance at o1
    sense: dict         # tag: the test network's load on out
    cc: float
    rppd_head: float    # ohm of both ends together
    rppd_per_um: float  # ohm per um of length at the deck's width
    points: dict        # (device, parameter, tag, fast): value


def passives(stage2_text):
    """Cc's side and Rz's width in um, from the stage 2 cell."""
    cc = re.search(r"^XCC\s.*\bw=([\d.]+)u", stage2_text, re.MULTILINE | re.IGNORECASE)
    rz = re.search(r"^XRZA\s.*\bw=([\d.]+)u", stage2_text, re.MULTILINE | re.IGNORECASE)
    if not cc or not rz:
        raise LoopError("stage 2 has no XCC or XRZA line with a width")
    return float(cc.group(1)), float(rz.group(1))


def deck(header, cells_dir=ROOT / "cells"):
    """The stage 1 deck at one corner, with the present cells."""
    cc_side, rz_width = passives((Path(cells_dir) / "stage2.sp").read_text())
    includes = "\n".join(f".include {Path(cells_dir) / name}.sp" for name in CELLS)
    body = "\n".join(ngspice.bench_body(DECK))
    return (f"Majtrim stage 1 transfer\n{header}.param cc_side={cc_side}u rz_width={rz_width}u\n"
            f".option rshunt=1e12 abstol=1e-10\n{includes}\n{body}\n.end\n")


def read_columns(path, count):
    try:
        data = np.loadtxt(path, skiprows=1)
    except (OSError, ValueError) as error:
        raise LoopError(f"cannot read {path}: {error}") from error
    if data.ndim != 2 or data.shape[1] != count or len(data) < 10:
        raise LoopError(f"{path} has {data.shape} values, not {count} columns")
    return data


def read_corner(folder, figures):
    """A finished stage 1 run: its printed figures and the files that it wrote."""
    folder = Path(folder)
    transfer, output, sense = {}, {}, {}
    frequency = None
    for tag in TAGS:
        data = read_columns(folder / f"transfer_{tag}.txt", 6)
        admittance = read_columns(folder / f"output_{tag}.txt", 3)
        if frequency is None:
            frequency = data[:, 0]
        if not (np.allclose(data[:, 0], frequency) and np.allclose(admittance[:, 0], frequency)):
            raise LoopError(f"the {tag} runs have other frequencies")
        transfer[tag] = data[:, 1] + 1j * data[:, 2]
        sense[tag] = -(data[:, 3] + 1j * data[:, 4])
        output[tag] = admittance[:, 1] + 1j * admittance[:, 2]
        cc = np.median(data[:, 5] / (2 * math.pi * frequency))
    points = {}
    for device in DEVICES:
        for parameter in PARAMETERS:
            for tag in TAGS:
                for fast in (0, 1):
                    name = f"{device}_{parameter}_{tag}_{fast}"
                    if name not in figures:
                        raise LoopError(f"the stage 1 run printed no {name}")
                    points[device, parameter, tag, fast] = figures[name]
    for name in ("rppd_10um", "rppd_30um"):
        if name not in figures:
            raise LoopError(f"the stage 1 run printed no {name}")
    per_um = (figures["rppd_30um"] - figures["rppd_10um"]) / (LONG_LENGTH - SHORT_LENGTH)
    head = figures["rppd_10um"] - per_um * SHORT_LENGTH
    return Corner(frequency, transfer, output, sense, cc, head, per_um, points)


def network(corner, tag, fast, stage2, load, lag=None):
    """Loop gain at every frequency of the run: the loop opened at sense, with out loaded.

    lag is a pole in Hz on stage 1's transfer, for what the drawn core adds.
    """
    point = {(device, parameter): corner.points[device, parameter, tag, fast]
             for device in DEVICES for parameter in PARAMETERS}
    omega = 2j * math.pi * corner.frequency
    size = 5
    matrix = np.zeros((len(omega), size, size), dtype=complex)

    def admittance(a, b, value):
        matrix[:, a, a] += value
        if b is not None:
            matrix[:, b, b] += value
            matrix[:, a, b] -= value
            matrix[:, b, a] -= value

    def transconductance(drain, gate, gm):
        matrix[:, drain, gate] += gm

    def mos(device, drain, gate, source, scale=1.0):
        """One device's gm, gds and capacitances; a node of None is AC ground."""
        value = {parameter: point[device, parameter] * scale for parameter in PARAMETERS}
        if gate is not None and drain is not None:
            transconductance(drain, gate, value["gm"])
        if drain is not None:
            admittance(drain, source, value["gds"])
        gate_drain = max(value["cgd"], 0.0) + value["cgdol"]
        gate_rest = value["cgg"] - max(value["cgd"], 0.0) + value["cgsol"]
        for node, cap in ((drain, value["cjd"]), (source, value["cjs"])):
            if node is not None:
                admittance(node, None, omega * cap)
        if gate is None:
            if drain is not None:
                admittance(drain, None, omega * gate_drain)
            if source is not None:
                admittance(source, None, omega * gate_rest)
        else:
            if drain is not None:
                admittance(gate, drain, omega * gate_drain)
            admittance(gate, None, omega * gate_rest)

    # stage 1 as measured, Cc and the test network's load on out
    admittance(O1, None, corner.output[tag])
    admittance(O1, ZERO, omega * corner.cc)
    admittance(ZERO, None, omega * WIRE_ZERO)
    admittance(OUT, None, omega * (load + WIRE_OUT) + corner.sense[tag])

    # drivers and sinks, gates of the switches at AC ground
    mos("xm6", OUT, O1, None)
    mos("xm6f", OUT, G6F, None, scale=stage2.section)
    mos("xg6fp", O1, None, G6F, scale=stage2.driver_gate)
    mos("xg6fn", O1, None, G6F, scale=stage2.driver_gate)
    mos("xu6f", G6F, None, None)
    mos("xm7", OUT, None, None)
    mos("xm7f", OUT, None, None, scale=stage2.section)

    # Rz in two sections, the second bridged by its gate
    shorted = stage2.rz_short
    admittance(ZERO, MID, 1 / (stage2.rz_total - shorted))
    admittance(MID, OUT, 1 / shorted)
    mos("xzp", MID, None, OUT, scale=stage2.rz_gate)
    mos("xzn", MID, None, OUT, scale=stage2.rz_gate)

    drive = np.zeros((len(omega), size), dtype=complex)
    drive[:, O1] = corner.transfer[tag]
    if lag:
        drive[:, O1] /= 1 + 1j * corner.frequency / lag
    voltages = np.linalg.solve(matrix, drive[..., None])[..., 0]
    return -voltages[:, OUT]


def margins(frequency, loop):
    """Unity-gain frequency and phase margin of a loop gain that falls through 1 once."""
    magnitude = np.abs(loop)
    phase = np.degrees(np.unwrap(np.angle(loop)))
    phase -= 360 * np.round(phase[0] / 360)
    below = np.nonzero(magnitude < 1)[0]
    if len(below) == 0 or below[0] == 0:
        raise LoopError("the loop gain does not cross unity within the run")
    index = below[0]
    low, high = math.log(magnitude[index - 1]), math.log(magnitude[index])
    share = low / (low - high)
    log_f = (1 - share) * math.log(frequency[index - 1]) + share * math.log(frequency[index])
    crossing = (1 - share) * phase[index - 1] + share * phase[index]
    return math.exp(log_f), 180 + crossing


def rz(corner, length):
    """An rppd section's resistance at the corner, for a length in um at the deck's width."""
    return corner.rppd_head + corner.rppd_per_um * length
