"""Untrimmed offset of the buffer from each role's drawn deviations.

At the reset code, in buffer mode, the offset out - inp is

    Vos = Vsys + sum over roles r of (S_vt,r * dVt_r + S_b,r * db_r)

where dVt_r and db_r are the role's drawn threshold and current-factor
deviations and S_vt,r, S_b,r the offset's sensitivities to them, measured on
the whole amplifier at the same corner. Vsys is the offset of the part with
every draw at zero.
"""

import math
import re
from dataclasses import dataclass

TOP = "xdut"
SUPPLY = "vdd"
GROUND = "0"
INPUT = "inp"
OUTPUT = "out"
BITS = 6

# Blocks whose outputs sit at a rail in buffer mode. Their devices that no net
# rule names share one role per block and device type. These devices are not
# in parallel, so their weighted draw is only a stand-in, which is harmless
# because their sensitivities come out below a nanovolt per millivolt.
LOGIC_BLOCKS = {"xtest": "testnet_logic", "xshift": "shifter"}

# Roles that every whole amplifier must have
AMPLIFIER_ROLES = (
    ["pair_inn", "pair_inp", "input_cascode_inn", "input_cascode_inp", "tracking_diode", "tracking_source",
     "tail", "load_inn", "load_inp", "load_cascode_inn", "load_cascode_inp",
     "dac_reference", "dac_mirror_in", "dac_mirror_out", "dac_diode"]
    + [f"dac_{part}{bit}" for bit in [*range(BITS), "h"] for part in ("unit", "cascode", "switch_a", "switch_b")]
    + ["bias_diode", "ptrack_sink", "ptrack_diode", "pcas_sink", "pcas_diode", "ncas_source", "ncas_stack_top",
       "ncas_stack_bottom", "stage2_driver", "stage2_sink", "fast_driver", "fast_sink", "fast_driver_gate_p",
       "fast_driver_gate_n", "fast_driver_pullup", "fast_sink_switch", "fast_sink_hold", "fast_sink_hold_n",
       "rz_gate_p", "rz_gate_n", "fb_switch_n", "fb_switch_p"]
)

VALUE_LINE = re.compile(r"^\s*(@\S+?\[(\w+)\])\s*=\s*(\S+)\s*$")


class ModelError(ValueError):
    pass


@dataclass(frozen=True)
class Role:
    """Devices in parallel that do one job, such as every finger of one side of the pair."""

    name: str
    devices: tuple

    def weights(self):
        """Each finger's share of the role's current.

        Fingers in parallel see the same terminal voltages, so each carries a
        current in proportion to its W/L. A role's effective deviation is the
        mean of its fingers' deviations weighted so, which is what a single
        device of the role's whole width would show.
        """
        ratios = [device.w / device.l for device in self.devices]
        total = sum(ratios)
        return [ratio / total for ratio in ratios]


@dataclass(frozen=True)
class Draw:
    """Deviations of one device as ngspice holds them: delvto, factuo, w and l."""

    delvto: float
    factuo: float
    w: float
    l: float

    def beta(self, device):
        """Current-factor deviation: factuo, and the drawn width and length against the netlist's.

        The kit draws w and l with 3 nm sigma besides delvto and factuo. They
        scale the current as W/L does, so they join factuo's term.
        """
        return (self.factuo - 1) + (self.w - device.w) / device.w - (self.l - device.l) / device.l


@dataclass(frozen=True)
class Sensitivity:
    vt: float
    beta: float


# nets

def channel(device):
    return frozenset((device.drain, device.source))


def other_end(device, net):
    ends = channel(device) - {net}
    return next(iter(ends)) if ends else net


def single(values, what):
    values = set(values)
    if len(values) != 1:
        raise ModelError(f"expected one {what}, found {sorted(values) or 'none'}")
    return values.pop()


def amplifier_nets(found, top=TOP):
    """Named nets of the amplifier, found from its ports and the pair.

    The core's inner nets are found by topology rather than name, because
    the extraction renames them (x1.tail becomes x1_tail) and may swap a
    finger's drain and source.
    """
    nets = {
        "vdd": SUPPLY, "vss": GROUND, "inp": INPUT, "out": OUTPUT, "ibias": "ibias",
        "inn": f"{top}.inn", "o1": f"{top}.o1", "nbias": f"{top}.nbias", "ncas": f"{top}.ncas",
        "pcas": f"{top}.pcas", "ptrack": f"{top}.ptrack", "tout": "tout",
        "fold_a": f"{top}.xcore.fold_a", "fold_b": f"{top}.xcore.fold_b",
        "cmp": f"{top}.cmpv", "cmp_b": f"{top}.cmpvb", "fast": f"{top}.fastv", "fast_b": f"{top}.fastvb",
    }
    for bit in range(BITS):
        nets[f"c{bit}"] = f"{top}.c{bit}"
        nets[f"c{bit}b"] = f"{top}.c{bit}b"
    nmos = [device for device in found if device.polarity == "nmos"]
    pmos = [device for device in found if device.polarity == "pmos"]
    core = f"{top}.xcore."

    # pair, tail and input cascodes
    pair_inn = [device for device in nmos if device.gate == nets["inn"]]
    pair_inp = [device for device in nmos if device.gate == nets["inp"]]
    if not pair_inn or not pair_inp:
        raise ModelError(f"no pair: {len(pair_inn)} NMOS with the gate on {nets['inn']}, "
                         f"{len(pair_inp)} on {nets['inp']}")
    shared = set.intersection(*[set(channel(device)) for device in pair_inn + pair_inp])
    nets["tail"] = single(shared, "tail net shared by every pair device")
    nets["drain_a"] = single((other_end(device, nets["tail"]) for device in pair_inn), "drain of the inn side")
    nets["drain_b"] = single((other_end(device, nets["tail"]) for device in pair_inp), "drain of the inp side")
    cascodes_a = [device for device in nmos if nets["drain_a"] in channel(device) and device not in pair_inn]
    if cascodes_a:
        nets["cgate"] = single((device.gate for device in cascodes_a), "input cascode gate")
        nets["mirror"] = single((other_end(device, nets["drain_a"]) for device in cascodes_a), "mirror net")

    # DAC reference and unit gate
    references = [device for device in nmos if device.name.startswith(core) and device.gate == nets["nbias"]
                  and GROUND in channel(device) and nets["tail"] not in channel(device)]
    if references:
        nets["ref"] = single((other_end(device, GROUND) for device in references), "DAC reference net")
        outputs = [device for device in pmos if device.gate == nets["ref"] and SUPPLY in channel(device)
                   and nets["ref"] not in channel(device)]
        if outputs:
            nets["dac_gate"] = single((other_end(device, SUPPLY) for device in outputs), "DAC unit gate")

    # each bit's steering node and unit, found from its switch's gate
    folds = {nets["fold_a"], nets["fold_b"]}
    for bit, gate in [*[(str(bit), f"c{bit}") for bit in range(BITS)], ("h", "cmp")]:
        switches = [device for device in nmos if device.gate == nets[gate] and channel(device) & folds]
        if not switches:
            continue
        steer = single((end for device in switches for end in channel(device) - folds), f"steering node of bit {bit}")
        nets[f"steer{bit}"] = steer
        cascodes = [device for device in nmos if device.gate == nets["ncas"] and steer in channel(device)]
        if cascodes:
            nets[f"unit{bit}"] = single((other_end(device, steer) for device in cascodes), f"unit node of bit {bit}")

    # the fast range's switched nodes: the added driver's gate, the sink's source, Rz's middle
    pullups = [device for device in pmos if device.gate == nets["fast"] and SUPPLY in channel(device)]
    if pullups:
        nets["fast_gate"] = single((other_end(device, SUPPLY) for device in pullups), "fast driver gate")
    gates = [device for device in pmos if device.gate == nets["fast_b"] and OUTPUT in channel(device)]
    if gates:
        nets["rz_mid"] = single((other_end(device, OUTPUT) for device in gates), "middle of Rz")
    switches = [device for device in nmos if device.gate == nets["fast"] and GROUND in channel(device)]
    if switches:
        nets["fast_sink_source"] = single((other_end(device, GROUND) for device in switches), "fast sink source")

    # the bias cell's ncas stack
    stack = [device for device in nmos if device.gate == nets["ncas"] and nets["ncas"] in channel(device)]
    if stack:
        nets["stack"] = single((other_end(device, nets["ncas"]) for device in stack), "ncas stack node")
    return nets


def role_rules(nets):
    """(role, polarity, gate net, channel nets) for every role that a net rule names."""
    rules = [
        ("pair_inn", "nmos", "inn", ("tail", "drain_a")),
        ("pair_inp", "nmos", "inp", ("tail", "drain_b")),
        ("input_cascode_inn", "nmos", "cgate", ("drain_a", "mirror")),
        ("input_cascode_inp", "nmos", "cgate", ("drain_b", "o1")),
        ("tracking_diode", "nmos", "cgate", ("cgate", "tail")),
        ("tracking_source", "pmos", "ptrack", ("cgate", "vdd")),
        ("tail", "nmos", "nbias", ("tail", "vss")),
        ("load_inn", "pmos", "mirror", ("fold_a", "vdd")),
        ("load_inp", "pmos", "mirror", ("fold_b", "vdd")),
        ("load_cascode_inn", "pmos", "pcas", ("mirror", "fold_a")),
        ("load_cascode_inp", "pmos", "pcas", ("o1", "fold_b")),
        ("dac_reference", "nmos", "nbias", ("ref", "vss")),
        ("dac_mirror_in", "pmos", "ref", ("ref", "vdd")),
        ("dac_mirror_out", "pmos", "ref", ("dac_gate", "vdd")),
        ("dac_diode", "nmos", "dac_gate", ("dac_gate", "vss")),
    ]
    for bit in range(BITS):
        rules += [
            (f"dac_unit{bit}", "nmos", "dac_gate", (f"unit{bit}", "vss")),
            (f"dac_cascode{bit}", "nmos", "ncas", (f"unit{bit}", f"steer{bit}")),
            (f"dac_switch_a{bit}", "nmos", f"c{bit}b", ("fold_a", f"steer{bit}")),
            (f"dac_switch_b{bit}", "nmos", f"c{bit}", ("fold_b", f"steer{bit}")),
        ]
    rules += [
        ("dac_unith", "nmos", "dac_gate", ("unith", "vss")),
        ("dac_cascodeh", "nmos", "ncas", ("unith", "steerh")),
        ("dac_switch_ah", "nmos", "cmp", ("fold_a", "steerh")),
        ("dac_switch_bh", "nmos", "cmp_b", ("vdd", "steerh")),

        # bias
        ("bias_diode", "nmos", "nbias", ("ibias", "vss")),
        ("ptrack_sink", "nmos", "nbias", ("ptrack", "vss")),
        ("ptrack_diode", "pmos", "ptrack", ("ptrack", "vdd")),
        ("pcas_sink", "nmos", "nbias", ("pcas", "vss")),
        ("pcas_diode", "pmos", "pcas", ("pcas", "vdd")),
        ("ncas_source", "pmos", "ptrack", ("ncas", "vdd")),
        ("ncas_stack_top", "nmos", "ncas", ("ncas", "stack")),
        ("ncas_stack_bottom", "nmos", "stack", ("stack", "vss")),

        # second stage
        ("stage2_driver", "pmos", "o1", ("out", "vdd")),
        ("stage2_sink", "nmos", "nbias", ("out", "vss")),
        ("fast_driver", "pmos", "fast_gate", ("out", "vdd")),
        ("fast_sink", "nmos", "nbias", ("out", "fast_sink_source")),
        ("fast_driver_gate_p", "pmos", "fast_b", ("o1", "fast_gate")),
        ("fast_driver_gate_n", "nmos", "fast", ("o1", "fast_gate")),
        ("fast_driver_pullup", "pmos", "fast", ("fast_gate", "vdd")),
        ("fast_sink_switch", "nmos", "fast", ("fast_sink_source", "vss")),
        ("fast_sink_hold", "pmos", "fast", ("fast_sink_source", "out")),
        ("fast_sink_hold_n", "nmos", "fast_b", ("fast_sink_source", "out")),
        ("rz_gate_p", "pmos", "fast_b", ("rz_mid", "out")),
        ("rz_gate_n", "nmos", "fast", ("rz_mid", "out")),
    ]
    known = []
    for name, polarity, gate, ends in rules:
        if gate in nets and all(end in nets for end in ends):
            known.append((name, polarity, nets[gate], frozenset(nets[end] for end in ends)))
    return known


def switch_role(device, nets):
    """The loop switches of the test network, by the nets they join whatever drives their gates."""
    joins = {
        frozenset((nets["out"], nets["inn"])): "fb_switch",
        frozenset((nets["inp"], nets["inn"])): "short_switch",
        frozenset((nets["out"], nets["tout"])): "tout_switch",
    }
    kind = joins.get(channel(device))
    return f"{kind}_{device.polarity[0]}" if kind else None


def find_roles(found, top=TOP, required=AMPLIFIER_ROLES):
    """Every kit device's role, found by its terminal nets.

    Raises ModelError for a device that no rule names, since a device with
    no role would drop its draw from the offset, and for a required role
    with no device.
    """
    nets = amplifier_nets(found, top)
    rules = role_rules(nets)
    members = {}
    unknown = []
    for device in found:
        names = [name for name, polarity, gate, ends in rules
                 if device.polarity == polarity and device.gate == gate and channel(device) == ends]
        if len(names) > 1:
            raise ModelError(f"{device.name} fits the roles {', '.join(names)}")
        name = names[0] if names else switch_role(device, nets)
        if name is None and device.drain == device.gate == device.source:
            name = f"dummy_{device.polarity[0]}"
        block = device.name.split(".")[1] if device.name.startswith(top + ".") else None
        if name is None and block in LOGIC_BLOCKS:
            kind = "lv" if "_lv_" in device.model else "hv"
            name = f"{LOGIC_BLOCKS[block]}_{kind}_{device.polarity[0]}"
        if name is None:
            unknown.append(device)
            continue
        members.setdefault(name, []).append(device)

    if unknown:
        listed = "; ".join(f"{device.name} ({device.polarity}, d {device.drain}, g {device.gate}, "
                           f"s {device.source})" for device in unknown[:5])
        raise ModelError(f"{len(unknown)} kit devices have no role: {listed}")
    missing = [name for name in required if name not in members]
    if missing:
        raise ModelError(f"no device found for the roles {', '.join(missing)}")
    order = [name for name, *_ in rules]
    names = sorted(members, key=lambda name: (order.index(name) if name in order else len(order), name))
    return [Role(name, tuple(members[name])) for name in names]


# reading ngspice's values

def read_values(reply, names):
    """Values that ngspice printed as '@vector[param] = number', for every requested vector."""
    found = {}
    for line in reply.splitlines():
        match = VALUE_LINE.match(line)
        if not match:
            continue
        try:
            number = float(match.group(3))
        except ValueError:
            raise ModelError(f"'{line.strip()}' holds no number") from None
        if not math.isfinite(number):
            raise ModelError(f"'{line.strip()}' is not finite")
        found[match.group(1).lower()] = number
    missing = [name for name in names if name.lower() not in found]
    if missing:
        raise ModelError(f"ngspice printed no value for {len(missing)} vectors, such as {missing[0]}")
    return {name: found[name.lower()] for name in names}


DRAWN = ("delvto", "factuo", "w", "l")


def draw_vectors(devices):
    return [device.parameter(name) for device in devices for name in DRAWN]


def read_draws(reply, devices):
    """Each device's drawn delvto, factuo, w and l from ngspice's printed values."""
    return draws_from(read_values(reply, draw_vectors(devices)), devices)


def draws_from(values, devices):
    """Each device's draw from a dict of values read with read_values."""
    draws = {}
    for device in devices:
        draw = Draw(*(values[device.parameter(name)] for name in DRAWN))
        if draw.w <= 0 or draw.l <= 0 or draw.factuo <= 0:
            raise ModelError(f"{device.name} has the drawn values {draw}")
        draws[device.name] = draw
    return draws


# the model

def role_deviations(roles, draws):
    """Effective (dVt, db) of every role, each the weighted mean over its fingers."""
    deviations = {}
    for role in roles:
        missing = [device.name for device in role.devices if device.name not in draws]
        if missing:
            raise ModelError(f"no draw for {', '.join(missing[:3])} of role {role.name}")
        weights = role.weights()
        vt = sum(weight * draws[device.name].delvto for weight, device in zip(weights, role.devices))
        beta = sum(weight * draws[device.name].beta(device) for weight, device in zip(weights, role.devices))
        deviations[role.name] = (vt, beta)
    return deviations


def contributions(sensitivities, deviations):
    """Each role's share of the offset, S_vt * dVt + S_b * db."""
    missing = sorted(set(deviations) - set(sensitivities))
    if missing:
        raise ModelError(f"no sensitivity for the roles {', '.join(missing)}")
    extra = sorted(set(sensitivities) - set(deviations))
    if extra:
        raise ModelError(f"sensitivities for roles with no draws: {', '.join(extra)}")
    return {name: sensitivities[name].vt * vt + sensitivities[name].beta * beta
            for name, (vt, beta) in deviations.items()}


def offset(systematic, sensitivities, deviations):
    return systematic + sum(contributions(sensitivities, deviations).values())


def measure_sensitivities(amplifier, roles, vt_step=1e-3, beta_step=1e-3):
    """S_vt and S_b of every role, from the offset with the role's fingers shifted.

    amplifier.offset() gives out - inp at its present state and
    amplifier.alter() sets instance parameters. Every device must sit at its
    nominal values (delvto 0, factuo 1) when this is called, and is left so.
    """
    base = amplifier.offset()
    found = {}
    for role in roles:
        shifted = []
        for parameter, nominal, step in (("delvto", 0.0, vt_step), ("factuo", 1.0, beta_step)):
            amplifier.alter([(device, parameter, nominal + step) for device in role.devices])
            shifted.append((amplifier.offset() - base) / step)
            amplifier.alter([(device, parameter, nominal) for device in role.devices])
        found[role.name] = Sensitivity(*shifted)
    return base, found
