#!/usr/bin/env python3
"""Majtrim sizing by weighted global error minimisation."""

import argparse
import csv
import math
import re
import sys
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

import numpy as np
from scipy.optimize import minimize

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))
sys.path.insert(0, str(ROOT / "sizing"))

import fit  # noqa: E402
import loop as stage_loop  # noqa: E402
from sim import ngspice  # noqa: E402
from logic_sizes import SIZES as LOGIC_SIZES  # noqa: E402

# Application
CL = 10e-12
IBIAS = 10e-6
CORNERS = ("tt", "ss_cold", "ss_hot", "ff_cold", "ff_hot")
VDD = {"tt": 3.3, "ss_cold": 3.0, "ss_hot": 3.0, "ff_cold": 3.6, "ff_hot": 3.6}
CAP_SCALE = {"tt": 1.0, "ss_cold": 1.1, "ss_hot": 1.1, "ff_cold": 0.9, "ff_hot": 0.9}
RES_SCALE = {"tt": 1.0, "ss_cold": 1.1, "ss_hot": 1.1, "ff_cold": 0.9, "ff_hot": 0.9}
SOURCE_RESISTANCE = 1e3
NMOS = "sg13_hv_nmos"
PMOS = "sg13_hv_pmos"

# Currents: the tail is 72 unit devices of 1 uA, one of which the DAC copies,
# and the tracking diode takes one ninth of it, so Iu = Ipair/1024 = unit/16.
UNIT_CURRENT = 1e-6
TAIL_UNITS = 72
ITAIL = TAIL_UNITS * UNIT_CURRENT
ITRACK = ITAIL / 9
IPAIR = ITAIL - ITRACK
ID = IPAIR / 2
IU = IPAIR / 1024
DAC_REF_UNITS = 16
IDAC = 63 * IU + IU + 2 * UNIT_CURRENT
ILOAD = ID + 31.5 * IU
BIAS_BRANCH = 5e-6
IBIAS_TOTAL = IBIAS + 3 * BIAS_BRANCH
ILOGIC = 1e-6

# Fixed lengths and overdrives, each with the figure that set it
L_PAIR = 3.0       # flicker noise against the mirror pole and input loading
L_CASCODE = 1.0    # gm_c * ro_c gain, small parasitic at the fold nodes
L_LOAD = 4.0       # load flicker noise against the mirror pole
L_UNIT = 4.0       # tail and mirror output resistance
L_DRIVER = 1.0     # second pole: least gate capacitance at o1
L_DIODE = 2.0
V_LOAD = 0.35      # keeps gm3 near gm1/2, so the load's offset share stays small
V_UNIT = 0.25      # tail headroom at ss_cold with the input at 1.4 V
V_DRIVER = 0.3     # o1 low enough for the load cascode at ff_hot
V_DAC_UNIT = 0.3   # strong inversion, so the units match by area: Iu is only 62.5 nA
PAIR_VDS_MARGIN = 0.1
LOAD_MARGIN = 0.05     # load Vsd above its overdrive, set by the pcas diode
KP_START = {"sg13_hv_nmos": 200e-6, "sg13_hv_pmos": 60e-6}
# Gate capacitance per area in saturation, read from ngspice operating points of
# the sized pair (NMOS) and load (PMOS) at tt.
CGATE = {"sg13_hv_nmos": 2.3e-3, "sg13_hv_pmos": 3.2e-3}

# Mismatch, from the kit's documentation (threshold in V.um, current factor in 1.um)
AVT = {NMOS: 7e-3, PMOS: 4.5e-3}
ABETA = {NMOS: 0.005, PMOS: 0.004}

# Targets of the global error and the hard limits
TARGET_GAIN_DB = 100.0
TARGET_GBW = 7.2e6
TARGET_SLEW = 5e6
TARGET_SIGMA = 1.2e-3
WEIGHTS = {"gain": 1.0, "gbw": 2.0, "slew": 0.5, "sigma": 2.0}
STEP_LIMIT = 0.40e-3
CARRY_SIGMA_STEPS = 0.06
# The trim bench read the step 3.6% above this model at ss_hot (0.351 against
# 0.339 mV), from Iu's Vds dependence that the fitted lambda underrates.
STEP_MODEL_ERROR = 0.04
RANGE_BUDGET = 6.3e-3
UGF_BUDGET = 4.4e6
# The loop model read up to 6.5 degrees high against the openloop bench at the five
# corners, because it leaves out the pair drains, the fold nodes and the common-mode path.
PM_BUDGET = 67.0
SUPPLY_BUDGET = 350e-6
HEADROOM_MARGIN = 0.05
RZ_FACTOR = 3.0   # Rz above (1 + CL/Cc)/gm6, so the zero stays near the output pole at ff_hot
CMIM_DENSITY = 1.5e-3     # F/m^2
RPPD_SHEET = 260.0
RPPD_HEAD = 17.5          # ohm at each end of a 2 um wide rppd
RZ_WIDTH = 2.0
GM_TOLERANCE_PCT = 3.0

# Fast range: added driver and sink sections for a 20 pF ADC driver, with every
# load down to 10 pF. The added driver is switched at its gate and the sink at
# its source, and a gate across part of Rz moves the nulling zero up with gm6.
FAST_UGF_ROW = 8e6
FAST_PM_ROW = 55.0
# The stage 1 runs simulate the schematic core. Against it the drawn core lost
# 2.3 deg at 7.3 MHz (ff_hot) and 5.4 deg at 20.2 MHz (ss_cold) in the fast
# range's deck, as one pole near 210 MHz would, so the sizes are chosen with
# that pole in stage 1 and 3 deg kept for stage 2's own drawing.
EXTRACTED_CORE_POLE = 210e6
FAST_PM_BUDGET = FAST_PM_ROW + 3.0
FAST_SUPPLY_BUDGET = 350e-6
FAST_FINGERS = range(9, 19)
RZ_SHORT_SHARES = (0.20, 0.25, 0.30, 0.35, 0.40, 0.45, 0.50)
MODEL_LOADS = tuple(load * 1e-12 for load in range(10, 21))
BENCH_LOADS = (20e-12, 14e-12, 10e-12)
FAST_INPUT_LEVELS = (1.4, 2.0)
# Rz gate at most a twentieth of the remaining Rz at ss_cold with out at 2.0 V,
# where only its PMOS half conducts
RZ_GATE_RATIO = 20
# driver gate switch: its resistance with the added gate above 400 MHz
DRIVER_GATE_POLE = 400e6
MODEL_AGREEMENT_DEG = 3.0
SWITCH_WIDTH_PER_UA = {NMOS: 0.4}
SWITCH_LENGTH = 0.45
# Holds and the pull-up are weak, because during a range change each is still
# on while the switch beside it turns on.
HOLD_LENGTH = 4.0
PULLUP_LENGTH = 10.0
DVDD = {"tt": 1.2, "ss_cold": 1.08, "ss_hot": 1.08, "ff_cold": 1.32, "ff_hot": 1.32}
ITERATIONS = 4
V_PMOS_UNIT = 0.3
DAC_UNIT_VDS = 1.5
PMOS_UNIT_CURRENT = 1e-6


class SizingError(RuntimeError):
    pass


class Device:
    """One reference transistor: a model, a length, a current and a W/L."""

    def __init__(self, name, model, length, current, ratio, vsb=0.0, vds=1.0):
        self.name = name
        self.model = model
        self.length = length
        self.current = current
        self.ratio = ratio
        self.vsb = vsb
        self.vds = vds

    @property
    def width(self):
        return self.ratio * self.length

    @property
    def density(self):
        return self.current / self.ratio


class Model:
    """Local square law from the fitted table, with ngspice corrections per device."""

    def __init__(self, table):
        self.table = table
        self.correction = {}
        self.points = {}

    def params(self, device, corner):
        key = (device.model, corner, device.length, device.density, min(device.vsb, 2.0))
        if key not in self.points:
            self.points[key] = fit.lookup(self.table, *key)
        point = self.points[key]
        kp = point["kp"] * self.correction.get((device.name, corner), 1.0)
        return kp, point

    def gm(self, device, corner):
        kp, _ = self.params(device, corner)
        return math.sqrt(2 * kp * device.ratio * device.current)

    def overdrive(self, device, corner):
        return 2 * device.current / self.gm(device, corner)

    def vt(self, device, corner, vsb=0.0):
        _, point = self.params(device, corner)
        phi = point["phi2"]
        return point["vt"] + point["gamma"] * (math.sqrt(phi + vsb) - math.sqrt(phi))

    def vgs(self, device, corner, vsb=0.0):
        return self.vt(device, corner, vsb) + self.overdrive(device, corner)

    def gds(self, device, corner):
        _, point = self.params(device, corner)
        return point["lambda_"] * device.current

    def ratio_for(self, model, length, current, overdrive, corner="tt", name=None, vsb=0.0):
        """W/L that gives the overdrive at this current, iterated on the local KP."""
        ratio = 2 * current / (KP_START[model] * overdrive ** 2)
        for _ in range(40):
            probe = Device(name or "probe", model, length, current, ratio, vsb=vsb)
            kp, _ = self.params(probe, corner)
            new = 2 * current / (kp * overdrive ** 2)
            if abs(new - ratio) < 1e-6 * ratio:
                break
            ratio = new
        else:
            raise SizingError(f"W/L of {name} did not settle")
        return ratio


def build(model, variables):
    """Every reference transistor from the three free variables."""
    v1, v5, m = variables
    devices = {}

    def add(name, dev_model, length, current, overdrive, vds, vsb=0.0):
        ratio = model.ratio_for(dev_model, length, current, overdrive, name=name, vsb=vsb)
        devices[name] = Device(name, dev_model, length, current, ratio, vsb=vsb, vds=vds)

    # Vds of each reference transistor as it sits in the amplifier at tt, and the
    # pair's source at its common source with the input at 1.7 V
    vsb = 0.8
    for _ in range(20):
        add("pair", NMOS, L_PAIR, ID, v1, v1 + PAIR_VDS_MARGIN, vsb)
        source = max(1.7 - model.vgs(devices["pair"], "tt", vsb), 0.0)
        if abs(source - vsb) < 1e-4:
            break
        vsb = source
    add("ncascode", NMOS, L_CASCODE, ID, v5, 1.2)
    add("pcascode", PMOS, L_CASCODE, ID, v5, 0.4, vsb=V_LOAD + LOAD_MARGIN)
    add("load", PMOS, L_LOAD, ILOAD, V_LOAD, V_LOAD + LOAD_MARGIN)
    add("unit", NMOS, L_UNIT, UNIT_CURRENT, V_UNIT, 0.8)
    add("driver", PMOS, L_DRIVER, m * ITAIL, V_DRIVER, 1.6)
    add("pmos_unit", PMOS, L_UNIT, PMOS_UNIT_CURRENT, V_PMOS_UNIT, 0.9)
    pcas_vsg = model.vgs(devices["pcascode"], "tt", V_LOAD + LOAD_MARGIN) + V_LOAD + LOAD_MARGIN
    pcas_vt = model.vt(Device("pcas_diode", PMOS, L_UNIT, BIAS_BRANCH, 1.0), "tt")
    add("pcas_diode", PMOS, L_UNIT, BIAS_BRANCH, pcas_vsg - pcas_vt, pcas_vsg)
    devices["sink_units"] = max(1, round(m * TAIL_UNITS))

    # pair drain margin sets the tracking diode's overdrive
    pair = devices["pair"]
    cascode = devices["ncascode"]
    cascode.vsb = pair.vsb + v1 + PAIR_VDS_MARGIN
    vgs_diode = model.vgs(cascode, "tt", cascode.vsb) + v1 + PAIR_VDS_MARGIN
    diode_vt = model.vt(Device("diode", NMOS, L_DIODE, ITRACK, 1.0), "tt", pair.vsb)
    add("diode", NMOS, L_DIODE, ITRACK, vgs_diode - diode_vt, vgs_diode)
    devices["diode"].vsb = pair.vsb

    # DAC unit: W/L from its overdrive, area from the carry-step sigma
    length = 40.0
    for _ in range(40):
        ratio = model.ratio_for(NMOS, length, IU, V_DAC_UNIT, name="dac_unit")
        unit = Device("dac_unit", NMOS, length, IU, ratio, vds=1.5)
        gm_id = model.gm(unit, "tt") / IU
        sigma_unit = CARRY_SIGMA_STEPS / math.sqrt(63)
        area = (gm_id ** 2 * AVT[NMOS] ** 2 + ABETA[NMOS] ** 2) / sigma_unit ** 2
        new = math.sqrt(area / ratio)
        if abs(new - length) < 0.01:
            break
        length = new
    else:
        raise SizingError("DAC unit length did not settle")
    devices["dac_unit"] = unit
    return devices


def gate_cap(device):
    return CGATE[device.model] * device.width * device.length * 1e-12


def poles(model, devices, corner, cc):
    """gm1, Cc at the corner, and the poles and zero above it in rad/s."""
    gm1 = model.gm(devices["pair"], corner)
    gm6 = model.gm(devices["driver"], corner)
    gm6_tt = model.gm(devices["driver"], "tt")
    gm3 = model.gm(devices["load"], corner)
    cc = cc * CAP_SCALE[corner]
    c1 = gate_cap(devices["driver"]) + 0.1e-12
    c2 = CL + 0.3e-12
    rz = RZ_FACTOR / gm6_tt * RES_SCALE[corner]
    found = {
        "p2": gm6 * cc / (c1 * c2 + cc * (c1 + c2)),
        "zero": 1 / (cc * (rz - 1 / gm6)) if rz > 1 / gm6 else math.inf,
        "p3": 1 / (rz * c1),
        "mirror": gm3 / (2 * gate_cap(devices["load"]) + 0.1e-12),
        "input": 2 / (SOURCE_RESISTANCE * gate_cap(devices["pair"])),
    }
    return gm1, cc, found


def loop(model, devices, corner, cc):
    """Unity-gain frequency and phase margin from the poles, the zero and the mirror doublet."""
    gm1, cc_c, found = poles(model, devices, corner, cc)
    gbw = gm1 / cc_c
    lagging = [found["p2"], found["p3"], found["mirror"], found["input"]]
    leading = [found["zero"], 2 * found["mirror"]]

    def magnitude(w):
        value = gbw / w
        for pole in lagging:
            value /= math.hypot(1, w / pole)
        for zero in leading:
            value *= math.hypot(1, w / zero)
        return value

    low, high = gbw / 100, gbw * 10
    for _ in range(80):
        mid = math.sqrt(low * high)
        if magnitude(mid) > 1:
            low = mid
        else:
            high = mid
    w = low
    phase = (90 - sum(math.degrees(math.atan(w / pole)) for pole in lagging)
             + sum(math.degrees(math.atan(w / zero)) for zero in leading))
    return w / (2 * math.pi), phase, gbw / (2 * math.pi)


def compensation(model, devices):
    """Smallest Cc that holds the phase margin budget at every corner."""
    low, high = 1e-12, 60e-12
    for _ in range(50):
        mid = math.sqrt(low * high)
        if min(loop(model, devices, corner, mid)[1] for corner in CORNERS) >= PM_BUDGET:
            high = mid
        else:
            low = mid
    return high


def present_stage2():
    """Sizes in the stage 2 cell now, which the stage 1 runs simulate."""
    text = (ROOT / "cells" / "stage2.sp").read_text()
    found = {}
    for name in ("XM6F", "XG6FP", "XZP", "XRZA", "XRZB"):
        match = re.search(rf"^{name}\s.*?\bw=([\d.]+)u\s+l=([\d.]+)u(?:\s+ng=(\d+))?", text,
                          re.MULTILINE | re.IGNORECASE)
        if not match:
            raise SizingError(f"cells/stage2.sp has no {name} with w and l")
        found[name.lower()] = (float(match.group(1)), float(match.group(2)), int(match.group(3) or 1))
    return found


def nulling_resistance(model, devices):
    return RZ_FACTOR / model.gm(devices["driver"], "tt")


def rz_length(resistance):
    return round((resistance - 2 * RPPD_HEAD) / RPPD_SHEET * RZ_WIDTH, 1)


def stage_one(rundir):
    """Stage 1's transfer and stage 2's operating points at the five corners, in parallel."""
    def one(corner):
        folder = Path(rundir) / f"stage1_{corner}"
        try:
            figures = dict(ngspice.run(stage_loop.deck(ngspice.header(corner)), folder, name="stage1"))
            return corner, stage_loop.read_corner(folder, figures)
        except (ngspice.SimError, stage_loop.LoopError) as error:
            raise SizingError(f"stage 1 run at {corner}: {error}") from error

    with ThreadPoolExecutor(max_workers=len(CORNERS)) as pool:
        return dict(pool.map(one, CORNERS))


def gate_scales(corners, section, keep_length):
    """Widths of the Rz gate and the driver's gate switch against the present ones."""
    cold = corners["ss_cold"]
    point = cold.points
    conductance = point["xzp", "gds", "high", 1] + point["xzn", "gds", "high", 1]
    rz_gate = RZ_GATE_RATIO / stage_loop.rz(cold, keep_length) / conductance
    driver_gate = 0.0
    for corner in corners.values():
        point = corner.points
        for tag in stage_loop.TAGS:
            gate = sum(point["xm6f", key, tag, 1] for key in ("cgg", "cgsol", "cgdol")) * section
            conductance = point["xg6fp", "gds", tag, 1] + point["xg6fn", "gds", tag, 1]
            driver_gate = max(driver_gate, 2 * math.pi * DRIVER_GATE_POLE * gate / conductance)
    return rz_gate, driver_gate


def loop_figures(corners, stage2_for, fast, loads, lag=None):
    """UGF and PM of the loop model at every corner, input level and load."""
    found = {}
    for name, corner in corners.items():
        stage2 = stage2_for(corner)
        for tag, level in stage_loop.TAGS.items():
            for load in loads:
                gain = stage_loop.network(corner, tag, fast, stage2, load, lag)
                try:
                    found[name, load, level] = stage_loop.margins(corner.frequency, gain)
                except stage_loop.LoopError as error:
                    raise SizingError(f"loop model at {name}, {level} V, {load * 1e12:g} pF: {error}") from error
    return found


def fast_range(model, devices, values, corners):
    """Added sections and the shorted part of Rz with the highest worst UGF.

    A candidate must keep the fast range's phase margin budget at every
    corner, input level and load from 10 to 20 pF, and the fast range's supply
    within its budget. A larger section lifts the UGF with 20 pF, and a larger
    shorted part of Rz moves the zero up with it, so that the light load does
    not cross where stage 1 lags.
    """
    present = present_stage2()
    driver_fingers = fingers(devices["driver"].width, 10)
    resistance = nulling_resistance(model, devices)
    candidates = {}
    for count in FAST_FINGERS:
        section = count / present["xm6f"][2]
        current = devices["driver"].current * count / driver_fingers
        for share in RZ_SHORT_SHARES:
            keep, short = rz_length(resistance * (1 - share)), rz_length(resistance * share)
            rz_gate, driver_gate = gate_scales(corners, section, keep)

            def stage2_for(corner, section=section, keep=keep, short=short, rz_gate=rz_gate,
                           driver_gate=driver_gate):
                return stage_loop.Stage2(section, stage_loop.rz(corner, keep) + stage_loop.rz(corner, short),
                                         stage_loop.rz(corner, short), rz_gate, driver_gate)

            fast = loop_figures(corners, stage2_for, 1, MODEL_LOADS, EXTRACTED_CORE_POLE)
            normal = loop_figures(corners, stage2_for, 0, (CL,), EXTRACTED_CORE_POLE)
            candidates[count, share] = {
                "fingers": count, "share": share, "keep_length": keep, "short_length": short,
                "rz_gate": rz_gate, "driver_gate": driver_gate, "current": current,
                "idd": values["idd"] + current, "fast": fast, "normal": normal,
                "ugf_worst": min(ugf for ugf, _ in fast.values()),
                "pm_worst": min(pm for _, pm in fast.values()),
                "normal_pm_worst": min(pm for _, pm in normal.values()),
            }
    feasible = [c for c in candidates.values()
                if c["pm_worst"] >= FAST_PM_BUDGET and c["idd"] <= FAST_SUPPLY_BUDGET]
    if feasible:
        chosen = max(feasible, key=lambda c: (round(c["ugf_worst"], -4), -c["fingers"], c["pm_worst"]))
    else:
        chosen = max(candidates.values(), key=lambda c: c["pm_worst"])
    chosen["present"] = present
    chosen["units"] = round(devices["sink_units"] * chosen["fingers"] / driver_fingers)
    chosen["candidates"] = candidates
    chosen["feasible"] = bool(feasible)
    return chosen


def bench_loops(rundir, bench, cases):
    """ngspice's loop gain deck at the five corners on the schematic cells, in parallel."""
    files = ["bias", "stage1", "trimdac", "core", "stage2", "testnet", "shifter", "dvdd_detect",
             "lvlshift", "majtrim"]
    body = "\n".join(ngspice.bench_body(ROOT / "benches" / f"{bench}.sp"))
    includes = "\n".join(f".include {ROOT / 'cells' / name}.sp" for name in files)

    def one(corner):
        deck = (f"Majtrim loop gain\n{ngspice.header(corner)}.param dvdd={DVDD[corner]}\n"
                f".option rshunt=1e12 abstol=1e-10\n{includes}\n{body}\n.end\n")
        try:
            figures = ngspice.as_dict(ngspice.run(deck, Path(rundir) / f"{bench}_{corner}", name=bench))
        except ngspice.SimError as error:
            raise SizingError(f"{bench} at {corner}: {error}") from error
        ugf, pm = figures.get("ugf_mhz", []), figures.get("pm_deg", [])
        if len(ugf) != len(cases) or len(pm) != len(cases):
            raise SizingError(f"{bench} at {corner} printed {ugf} MHz and {pm} deg")
        return {(corner, load, level): (u * 1e6, p) for (load, level), u, p in zip(cases, ugf, pm)}

    found = {}
    with ThreadPoolExecutor(max_workers=len(CORNERS)) as pool:
        for result in pool.map(one, CORNERS):
            found.update(result)
    return found


def figures(model, devices):
    pair, load = devices["pair"], devices["load"]
    ncas, pcas = devices["ncascode"], devices["pcascode"]
    driver, unit = devices["driver"], devices["unit"]
    i6 = driver.current
    cc = compensation(model, devices)
    out = {"cc": cc, "i6": i6}

    # gain
    gm1 = model.gm(pair, "tt")
    rout_n = model.gm(ncas, "tt") / (model.gds(ncas, "tt") * model.gds(pair, "tt"))
    rout_p = model.gm(pcas, "tt") / (model.gds(pcas, "tt") * model.gds(load, "tt"))
    a1 = gm1 * rout_n * rout_p / (rout_n + rout_p)
    sink = Device("sink", NMOS, L_UNIT, i6, unit.ratio * devices["sink_units"])
    a2 = model.gm(driver, "tt") / (model.gds(driver, "tt") + model.gds(sink, "tt"))
    out["gain_db"] = 20 * math.log10(a1 * a2)
    out["ugf_tt"], out["pm_tt"], out["gbw"] = loop(model, devices, "tt", cc)
    out["ugf_ss_hot"] = loop(model, devices, "ss_hot", cc)[0]
    out["pm_worst"] = min(loop(model, devices, corner, cc)[1] for corner in CORNERS)
    out["slew"] = min(ITAIL / cc, i6 / (cc + CL))

    # offset before trim
    def share(device, gm_ratio):
        area = device.width * device.length
        avt, abeta = AVT[device.model], ABETA[device.model]
        od = model.overdrive(device, "tt")
        return math.sqrt(2) * gm_ratio * math.hypot(avt / math.sqrt(area), abeta / math.sqrt(area) * od / 2)

    sigma_pair = share(pair, 1.0)
    sigma_load = share(load, model.gm(load, "tt") / gm1)
    dac = devices["dac_unit"]
    sigma_unit = math.hypot(model.gm(dac, "tt") / IU * AVT[NMOS], ABETA[NMOS]) / math.sqrt(dac.width * dac.length)
    sigma_dac = math.sqrt(63) * sigma_unit * IU / gm1
    out["sigma_offset"] = math.sqrt(sigma_pair ** 2 + sigma_load ** 2 + sigma_dac ** 2)
    out["sigma_pair"], out["sigma_load"], out["sigma_dac"] = sigma_pair, sigma_load, sigma_dac
    out["carry_sigma_steps"] = math.sqrt(63) * sigma_unit

    # Trim step and range at the corners. Iu rises above Ipair/1024 by lambda
    # times the Vds differences along its path: the reference unit against the
    # tail, the PMOS mirror's output against its diode, and the DAC units
    # against their diode.
    dac_unit = devices["dac_unit"]
    pmos_unit = devices["pmos_unit"]
    for corner in CORNERS:
        source = 1.7 - model.vgs(pair, corner, pair.vsb)
        mirror_vsg = model.vgs(pmos_unit, corner)
        dac_vgs = model.vgs(dac_unit, corner)
        lambda_unit = model.params(unit, corner)[1]["lambda_"]
        lambda_pmos = model.params(pmos_unit, corner)[1]["lambda_"]
        lambda_dac = model.params(dac_unit, corner)[1]["lambda_"]
        unit_current = IU * ((1 + lambda_unit * (VDD[corner] - mirror_vsg - source))
                             * (1 + lambda_pmos * (VDD[corner] - dac_vgs - mirror_vsg))
                             * (1 + lambda_dac * (DAC_UNIT_VDS - dac_vgs)))
        out[f"step_{corner}"] = 2 * unit_current / model.gm(pair, corner)
    out["range_ff_cold"] = 31 * out["step_ff_cold"]

    # headroom at ss_cold, 3.0 V
    cs = 1.0
    for _ in range(50):
        cs = 1.4 - model.vgs(pair, "ss_cold", max(cs, 0.0))
    out["tail_margin"] = cs - model.overdrive(unit, "ss_cold")
    cs_high = 1.0
    for _ in range(50):
        cs_high = 2.0 - model.vgs(pair, "ss_cold", max(cs_high, 0.0))
    ncg = cs_high + model.vgs(devices["diode"], "ss_cold", cs_high)
    o1 = VDD["ss_cold"] - model.vgs(driver, "ss_cold")
    cascode_source = ncg - model.vgs(ncas, "ss_cold", cs_high + 0.25)
    out["cascode_margin"] = o1 - cascode_source - model.overdrive(ncas, "ss_cold")
    out["pair_margin"] = (ncg - model.vgs(ncas, "ss_cold", cs_high + 0.25)) - cs_high - model.overdrive(pair, "ss_cold")

    # o1 sits one driver Vsg below vdd, the fold node one load Vsd below it
    out["o1_margin"] = min(
        model.vgs(driver, corner) - (model.overdrive(load, corner) + LOAD_MARGIN)
        - model.overdrive(pcas, corner) for corner in CORNERS)

    out["idd"] = IBIAS_TOTAL + ITAIL + IDAC + i6 + ILOGIC
    return out


def global_error(values):
    terms = {
        "gain": min(0.0, values["gain_db"] - TARGET_GAIN_DB) / TARGET_GAIN_DB,
        "gbw": (values["gbw"] - TARGET_GBW) / TARGET_GBW,
        "slew": (values["slew"] - TARGET_SLEW) / TARGET_SLEW,
        "sigma": max(0.0, values["sigma_offset"] - TARGET_SIGMA) / TARGET_SIGMA,
    }
    return sum(WEIGHTS[key] * term ** 2 for key, term in terms.items())


def constraints(values):
    """Each entry must be non-negative."""
    return {
        "step_ss_hot": STEP_LIMIT - values["step_ss_hot"] * (1 + STEP_MODEL_ERROR) * (1 + 3 * CARRY_SIGMA_STEPS),
        "range_ff_cold": values["range_ff_cold"] - RANGE_BUDGET,
        "ugf_ss_hot": values["ugf_ss_hot"] - UGF_BUDGET,
        "pm_worst": values["pm_worst"] - PM_BUDGET,
        "supply": SUPPLY_BUDGET - values["idd"],
        "tail_headroom": values["tail_margin"] - HEADROOM_MARGIN,
        "cascode_headroom": values["cascode_margin"] - HEADROOM_MARGIN,
        "pair_headroom": values["pair_margin"] - HEADROOM_MARGIN,
        "o1_headroom": values["o1_margin"] - HEADROOM_MARGIN,
    }


SCALE = {
    "step_ss_hot": 1e4, "range_ff_cold": 1e3, "ugf_ss_hot": 1e-6, "pm_worst": 0.1,
    "supply": 1e4, "tail_headroom": 10, "cascode_headroom": 10, "pair_headroom": 10,
    "o1_headroom": 10,
}
OUTSIDE = 1e3
BOUNDS = [(0.06, 0.30), (0.08, 0.30), (1.0, 7.0)]


def optimise(model, previous=None):
    cache = {}

    def evaluate(x):
        key = tuple(np.round(x, 12))
        if key not in cache:
            try:
                cache[key] = figures(model, build(model, x))
            except (fit.FitError, SizingError):
                cache[key] = None
        return cache[key]

    # A point whose devices leave the fitted range counts as infeasible.
    def objective(x):
        values = evaluate(x)
        return OUTSIDE if values is None else global_error(values)

    def constraint(x):
        values = evaluate(x)
        if values is None:
            return -np.ones(len(SCALE))
        values = constraints(values)
        return np.array([values[key] * SCALE[key] for key in SCALE])

    # The error is flat near its minimum. With a loose ftol SLSQP stopped short
    # of it, at a point that moved with the host's floating point, so the
    # tolerance is tight and each pass also starts from the last.
    starts = [np.array([0.13, 0.18, float(start_m)]) for start_m in range(1, 8)]
    if previous is not None:
        starts.append(np.array(previous, dtype=float))
    results = []
    for x0 in starts:
        result = minimize(objective, x0, method="SLSQP", bounds=BOUNDS,
                          constraints=[{"type": "ineq", "fun": constraint}],
                          options={"maxiter": 500, "ftol": 1e-14})
        feasible = bool(np.all(constraint(result.x) >= -1e-6))
        print(f"start m={x0[2]:.3f}: V1={result.x[0]:.4f} V5={result.x[1]:.4f} m={result.x[2]:.3f} "
              f"error={result.fun:.5f} feasible={feasible}")
        if feasible:
            results.append(result)
    if not results:
        raise SizingError("no start gave a feasible design")

    # V5 barely moves the error while the gain is above its target, so starts
    # end level to the last digits at different V5. Of those, the one nearest
    # the last pass is kept.
    lowest = min(result.fun for result in results)
    level = [result for result in results if result.fun <= lowest * (1 + 1e-7)]
    if previous is None:
        return level[0].x
    return min(level, key=lambda result: float(np.sum((result.x - previous) ** 2))).x


# Sizes table

def fingers(width, finger_max):
    return max(1, math.ceil(width / finger_max))


def snap(width, count):
    """Width rounded so that each finger is a multiple of 10 nm."""
    finger = max(0.15, round(width / count / 0.01) * 0.01)
    return round(finger * count, 2)


def table_rows(model, devices, values, fast):
    pair, ncas, pcas = devices["pair"], devices["ncascode"], devices["pcascode"]
    load, unit, driver = devices["load"], devices["unit"], devices["driver"]
    diode, dac, pmos_unit = devices["diode"], devices["dac_unit"], devices["pmos_unit"]
    rows = []

    def row(cell, name, dev_model, width, length, count, reason):
        rows.append({"cell": cell, "device": name, "model": dev_model, "w_um": f"{width:g}",
                     "l_um": f"{length:g}", "ng": count, "reason": reason})

    def matched(cell, names, device, finger_max, reason):
        count = fingers(device.width, finger_max)
        for name in names:
            row(cell, name, device.model, snap(device.width, count), device.length, count, reason)

    # NMOS unit group, one finger a unit
    unit_w = snap(unit.width, 1)

    def units(cell, name, count, reason):
        row(cell, name, NMOS, round(unit_w * count, 2), L_UNIT, count, reason)

    units("bias", "xmb1", 10, "bias diode, 10 units at the bench current")
    units("bias", "xmb2", 5, "ptrack branch, 5 units")
    units("bias", "xmb3", 5, "pcas branch, 5 units")
    units("stage1", "xmt", TAIL_UNITS, "tail, 72 units, headroom at ss_cold")
    units("trimdac", "xmr1", 1, "DAC reference, one tail unit")
    units("stage2", "xm7", devices["sink_units"], f"sink, m = {driver.current / ITAIL:.2f}")

    # PMOS unit group
    pmos_w = snap(pmos_unit.width, 1)
    for cell, name, count, reason in (("bias", "xmp2", 5, "ptrack diode, 5 units"),
                                      ("bias", "xmp4", 5, "ncas branch, 5 units"),
                                      ("stage1", "xmtr", 8, "tracking current, tail/9")):
        row(cell, name, PMOS, round(pmos_w * count, 2), pmos_unit.length, count, reason)

    matched("stage1", ("xm1", "xm2"), pair, 16, "pair, V1 from the global error")
    matched("stage1", ("xmc1", "xmc2"), ncas, 10, "cascode, V5 from the global error")
    matched("stage1", ("xmc3", "xmc4"), pcas, 10, "load cascode, V5")
    matched("stage1", ("xm3", "xm4"), load, 10, "load, offset share below gm1/2")
    matched("stage1", ("xmd",), diode, 10, "tracking diode, pair drain margin")
    matched("stage2", ("xm6",), driver, 10, "driver, gm6 for the second pole")
    matched("bias", ("xmp3",), devices["pcas_diode"], 10, "pcas diode, load Vsd margin")

    # fast range sections, the driver's finger and the sink's unit
    count = fingers(driver.width, 10)
    finger = snap(driver.width, count) / count
    row("stage2", "xm6f", PMOS, round(finger * fast["fingers"], 2), driver.length, fast["fingers"],
        f"added driver, {fast['fingers']} fingers")
    units("stage2", "xm7f", fast["units"], f"added sink, {fast['units']} units")
    width = SWITCH_WIDTH_PER_UA[NMOS] * fast["current"] * 1e6
    row("stage2", "xs7f", NMOS, snap(width, fingers(width, 10)), SWITCH_LENGTH, fingers(width, 10),
        "source switch, a few mV")
    row("stage2", "xh7f", PMOS, 0.3, HOLD_LENGTH, 1, "source hold at out, weak")
    row("stage2", "xh7fn", NMOS, 0.3, HOLD_LENGTH, 1, "source hold, out near vss, weak")

    # gate switches, PMOS twice the NMOS because out and o1 sit high
    present = fast["present"]
    for name, scale, reason in (("xg6f", fast["driver_gate"], "gate switch, pole above 400 MHz"),
                                ("xz", fast["rz_gate"], "Rz gate, a twentieth of the rest at ss_cold")):
        width = max(2.0, math.ceil(present[f"{name}p"][0] * scale))
        row("stage2", f"{name}p", PMOS, width, SWITCH_LENGTH, fingers(width, 10), reason)
        width = max(1.0, math.ceil(width / 2))
        row("stage2", f"{name}n", NMOS, width, SWITCH_LENGTH, fingers(width, 10), reason)
    row("stage2", "xu6f", PMOS, 0.3, PULLUP_LENGTH, 1, "holds the added gate at vdd, weak")

    # fixed by rule
    row("bias", "xmb4", NMOS, 1, 2, 1, "ncas stack, about two Vgs")
    row("bias", "xmb5", NMOS, 1, 2, 1, "ncas stack, about two Vgs")
    for name in ("xmr2", "xmr3"):
        row("trimdac", name, PMOS, 2, 4, 1, "reference mirror, 1 uA")
    for name in [f"xmc{bit}" for bit in range(6)] + ["xmch"]:
        row("trimdac", name, NMOS, 2, 2, 1, "DAC cascode, holds the units' Vds")
    for name in [f"xm{side}{bit}" for bit in list("012345") + ["h"] for side in "ab"]:
        row("trimdac", name, NMOS, 1, 0.5, 1, "steering switch")

    # DAC units, one finger a unit
    dac_l = round(dac.length, 1)
    dac_w = max(0.15, round(dac.ratio * dac_l, 2))
    for bit in range(6):
        row("trimdac", f"xmu{bit}", NMOS, round(dac_w * 2 ** bit, 2), dac_l, 2 ** bit,
            f"bit {bit}, carry-step sigma {CARRY_SIGMA_STEPS} step")
    row("trimdac", "xmuh", NMOS, dac_w, dac_l, 1, "half-step unit")
    row("trimdac", "xmr4", NMOS, round(dac_w * DAC_REF_UNITS, 2), dac_l, DAC_REF_UNITS, "DAC diode, 16 units")

    # passives
    side = round(math.sqrt(values["cc"] / CMIM_DENSITY) * 1e6, 1)
    row("stage2", "xcc", "cap_cmim", side, side, 1, f"Cc {values['cc'] * 1e12:.2f} pF, PM at every corner")
    rz = nulling_resistance(model, devices)
    share = fast["share"]
    row("stage2", "xrza", "rppd", RZ_WIDTH, fast["keep_length"], 1,
        f"Rz {rz:.0f} ohm, {RZ_FACTOR}/gm6, {1 - share:.2f} of it kept")
    row("stage2", "xrzb", "rppd", RZ_WIDTH, fast["short_length"], 1,
        f"{share:.2f} of Rz, shorted in the fast range")
    row("bias", "xrb", "rppd", 0.5, 20, 1, "nbias filter, about 10 kohm")
    return rows


def write_table(rows, path, command):
    with open(path, "w", newline="") as handle:
        handle.write(f"# Generated by sizing/size.py, do not edit by hand. Command: {command}\n")
        writer = csv.DictWriter(handle, fieldnames=["cell", "device", "model", "w_um", "l_um", "ng", "reason"])
        writer.writeheader()
        writer.writerows(rows)


# Predicted operating points against ngspice

REFERENCE = ("pair", "ncascode", "pcascode", "load", "unit", "driver", "diode", "dac_unit")


def compare(model, devices, rundir, corners):
    """Each reference transistor's predicted gm beside a single-device ngspice run."""
    rows = []
    for name in REFERENCE:
        device = devices[name]
        for corner in corners:
            measured = fit.measure_point(device.model, corner, device.width, device.length,
                                         device.current, vsb=round(device.vsb, 3), vds=round(device.vds, 3),
                                         folder=str(Path(rundir) / f"{name}_{corner}"))
            predicted = model.gm(device, corner)
            rows.append({"device": name, "corner": corner, "id_ua": device.current * 1e6,
                         "gm_predicted_us": predicted * 1e6, "gm_ngspice_us": measured["gm"] * 1e6,
                         "vgs_predicted": model.vgs(device, corner, device.vsb), "vgs_ngspice": measured["vgs"],
                         "error_pct": (predicted / measured["gm"] - 1) * 100})
    return rows


def main(argv=None):
    parser = argparse.ArgumentParser(description="Size Majtrim from the fitted square law.")
    parser.add_argument("--table", default=str(ROOT / "sizing" / "fit_table.csv"))
    parser.add_argument("--out", default=str(ROOT / "sizing" / "sizes.csv"))
    parser.add_argument("--report", default=str(ROOT / "sizing" / "operating_points.csv"))
    parser.add_argument("--rundir", default=str(ROOT / "build" / "size"))
    parser.add_argument("--no-loop-benches", action="store_true",
                        help="leave out ngspice's loop decks beside the loop model, and so the model's check")
    args = parser.parse_args(argv)
    command = " ".join(["python3", "sizing/size.py", *(argv if argv is not None else sys.argv[1:])])

    model = Model(fit.load_table(args.table))

    # Iterate against ngspice: each pass corrects a device's local KP at each corner
    # by the square of its gm error and sizes again.
    variables = None
    for attempt in range(1, ITERATIONS + 1):
        variables = optimise(model, variables)
        devices = build(model, variables)
        values = figures(model, devices)
        points = compare(model, devices, args.rundir, CORNERS)
        worst = max(abs(point["error_pct"]) for point in points)
        print(f"pass {attempt}: worst gm error {worst:.2f}%")
        if worst <= GM_TOLERANCE_PCT:
            break
        for point in points:
            key = (point["device"], point["corner"])
            ratio = point["gm_ngspice_us"] / point["gm_predicted_us"]
            model.correction[key] = model.correction.get(key, 1.0) * ratio ** 2
    else:
        raise SizingError(f"gm still {worst:.2f}% off ngspice after {ITERATIONS} passes")

    print(f"V1 = {variables[0]:.4f} V, V5 = {variables[1]:.4f} V, m = {variables[2]:.3f}")
    for key in ("gain_db", "gbw", "ugf_tt", "ugf_ss_hot", "pm_tt", "pm_worst", "slew",
                "sigma_offset", "step_tt", "step_ss_hot", "range_ff_cold", "idd", "cc"):
        print(f"  {key} = {values[key]:.6g}")
    print(f"  {'device':9s} {'corner':8s} {'gm model':>10s} {'gm ngspice':>11s} {'error':>7s}")
    for point in points:
        print(f"  {point['device']:9s} {point['corner']:8s} {point['gm_predicted_us']:10.2f} "
              f"{point['gm_ngspice_us']:11.2f} {point['error_pct']:6.2f}%")

    corners = stage_one(args.rundir)
    fast = fast_range(model, devices, values, corners)
    print("fast range: worst UGF and PM of the loop model with the drawn core's pole, over the five corners, "
          "every load from 10 to 20 pF")
    for (count, share), candidate in fast["candidates"].items():
        mark = " <- chosen" if candidate is fast else ""
        print(f"  {count:2d} fingers, {share:.2f} of Rz shorted: {candidate['ugf_worst'] / 1e6:6.2f} MHz "
              f"{candidate['pm_worst']:5.1f} deg, normal range {candidate['normal_pm_worst']:5.1f} deg, "
              f"idd {candidate['idd'] * 1e6:5.1f} uA{mark}")
    print(f"  added sink {fast['units']} units, idd {fast['idd'] * 1e6:.1f} uA by the model")
    if not fast["feasible"]:
        print(f"  no candidate keeps {FAST_PM_BUDGET:g} deg within {FAST_SUPPLY_BUDGET * 1e6:g} uA; "
              "the one with the best phase margin is taken")
    if fast["ugf_worst"] < FAST_UGF_ROW:
        print(f"  the fast range's UGF is {fast['ugf_worst'] / 1e6:.2f} MHz by the loop model, "
              f"against {FAST_UGF_ROW / 1e6:g}")

    logic = [{**row, "w_um": f"{row['w_um']:g}", "l_um": f"{row['l_um']:g}"} for row in LOGIC_SIZES]
    write_table(table_rows(model, devices, values, fast) + logic, args.out, command)

    # the model of the cells as they are, beside ngspice's own loop decks on them
    present = fast["present"]
    keep, short = present["xrza"][1], present["xrzb"][1]

    def stage2_now(corner):
        return stage_loop.Stage2(1.0, stage_loop.rz(corner, keep) + stage_loop.rz(corner, short),
                                 stage_loop.rz(corner, short))

    fast_cases = [(load, level) for level in FAST_INPUT_LEVELS for load in BENCH_LOADS]
    normal_cases = [(CL, level) for level in FAST_INPUT_LEVELS]
    compared = []
    worst = 0.0
    if not args.no_loop_benches:
        for name, bench, fast_bit, cases in (("fast_loop", "fast_openloop", 1, fast_cases),
                                             ("normal_loop", "openloop", 0, normal_cases)):
            modelled = loop_figures(corners, stage2_now, fast_bit, sorted({load for load, _ in cases}))
            measured = bench_loops(args.rundir, bench, cases)
            for key, (ugf, pm) in measured.items():
                compared.append((name, key, modelled[key], (ugf, pm)))
        worst = max(abs(model_pm - pm) for _, _, (_, model_pm), (_, pm) in compared)
        print(f"loop model against ngspice on the cells as they are: phase margins within {worst:.2f} deg")
    else:
        print("loop model not compared with ngspice's loop decks (--no-loop-benches)")

    with open(args.report, "w", newline="") as handle:
        handle.write(f"# Generated by sizing/size.py, do not edit by hand. Command: {command}\n")
        handle.write("# " + " ".join(f"{key}={values[key]:.6g}" for key in sorted(values)) + "\n")
        if compared:
            handle.write("# fast_loop and normal_loop lines: the loop model beside ngspice's fast_openloop and "
                         "openloop decks on the schematic cells\n")
        else:
            handle.write("# run with --no-loop-benches: no fast_loop or normal_loop lines\n")
        handle.write(f"# fast range: {fast['fingers']} added driver fingers, {fast['units']} added sink units, "
                     f"{fast['share']:.2f} of Rz shorted, idd {fast['idd'] * 1e6:.1f} uA by the model\n")
        for name, (corner, load, level), (model_ugf, model_pm), (ugf, pm) in compared:
            handle.write(f"# {name} corner={corner} load_pf={load * 1e12:g} input_v={level} "
                         f"ugf_model_mhz={model_ugf / 1e6:.3f} ugf_ngspice_mhz={ugf / 1e6:.3f} "
                         f"pm_model_deg={model_pm:.2f} pm_ngspice_deg={pm:.2f}\n")
        writer = csv.DictWriter(handle, fieldnames=list(points[0]))
        writer.writeheader()
        for point in points:
            writer.writerow({key: (f"{value:.6g}" if isinstance(value, float) else value)
                             for key, value in point.items()})
    if worst > MODEL_AGREEMENT_DEG:
        raise SizingError(f"the loop model reads a phase margin {worst:.2f} deg off ngspice, "
                          f"more than {MODEL_AGREEMENT_DEG:g}")
    return 0


if __name__ == "__main__":
    try:
        sys.exit(main())
    except (SizingError, fit.FitError) as error:
        sys.exit(f"size.py: {error}")
