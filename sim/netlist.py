"""Kit MOS devices of a SPICE netlist, found by the nets on their terminals."""

import re
from dataclasses import dataclass
from pathlib import Path

KIT_MOS = {
    "sg13_hv_nmos": "nmos",
    "sg13_hv_pmos": "pmos",
    "sg13_lv_nmos": "nmos",
    "sg13_lv_pmos": "pmos",
}
GROUND = {"0", "gnd"}
NUMBER = re.compile(r"^([-+]?(?:\d+\.?\d*|\.\d+)(?:e[-+]?\d+)?)(meg|[fpnumkgt])?[a-z]*$")
SCALE = {None: 1.0, "f": 1e-15, "p": 1e-12, "n": 1e-9, "u": 1e-6, "m": 1e-3, "k": 1e3, "meg": 1e6, "g": 1e9,
         "t": 1e12}


class NetlistError(ValueError):
    pass


@dataclass(frozen=True)
class Device:
    """One kit transistor, with flattened net names such as xdut.xcore.x1.tail."""

    name: str
    model: str
    drain: str
    gate: str
    source: str
    bulk: str
    w: float
    l: float
    ng: int
    path: str

    @property
    def polarity(self):
        return KIT_MOS[self.model]

    @property
    def terminals(self):
        return (self.drain, self.gate, self.source, self.bulk)

    def parameter(self, name):
        """The ngspice vector of an instance parameter or operating-point value."""
        return f"@{self.path}[{name}]"


@dataclass
class Subcircuit:
    name: str
    ports: list
    lines: list


def value(text):
    """A SPICE number with its scale suffix, such as 231.45u or 4meg."""
    match = NUMBER.match(text.strip().strip("'{}").lower())
    if not match:
        raise NetlistError(f"'{text}' is not a number")
    return float(match.group(1)) * SCALE[match.group(2)]


def logical_lines(path, seen=()):
    """Lines of a file and the files it includes, continuations joined, comments and control blocks out."""
    path = Path(path).resolve()
    if path in seen:
        raise NetlistError(f"{path} includes itself")
    if not path.is_file():
        raise NetlistError(f"{path} is missing")
    return text_lines(path.read_text(errors="replace"), path.parent, seen + (path,), str(path))


def text_lines(text, folder, seen=(), where="the bench"):
    joined = []
    for raw in text.splitlines():
        line = raw.split(";", 1)[0].split(" $ ", 1)[0].rstrip()
        if not line.strip() or line.lstrip().startswith("*"):
            continue
        if line.lstrip().startswith("+"):
            if not joined:
                raise NetlistError(f"{where} begins with a continuation line")
            joined[-1] += " " + line.lstrip()[1:]
        else:
            joined.append(line.strip())

    lines = []
    control = False
    for line in joined:
        lowered = re.sub(r"\s*=\s*", "=", line.lower())
        keyword = lowered.split()[0]
        if keyword == ".control":
            control = True
        elif keyword == ".endc":
            control = False
        elif control:
            continue
        elif keyword == ".include" or keyword == ".inc":
            target = line.split(None, 1)[1].strip().strip("'\"")
            target = Path(target) if Path(target).is_absolute() else Path(folder) / target
            lines += logical_lines(target, seen)
        else:
            lines.append(lowered)
    return lines


def parse(lines):
    """Subcircuit definitions, and the lines outside any of them."""
    subcircuits = {}
    top = []
    stack = []
    for line in lines:
        tokens = line.split()
        if tokens[0] == ".subckt":
            if len(tokens) < 2:
                raise NetlistError(f"a .subckt line has no name: '{line}'")
            ports = [token for token in tokens[2:] if "=" not in token and token != "params:"]
            stack.append(Subcircuit(tokens[1], ports, []))
        elif tokens[0] == ".ends":
            if not stack:
                raise NetlistError(f"'{line}' closes no subcircuit")
            closed = stack.pop()
            if closed.name in subcircuits:
                raise NetlistError(f"subcircuit {closed.name} is defined twice")
            subcircuits[closed.name] = closed
        elif stack:
            stack[-1].lines.append(line)
        else:
            top.append(line)
    if stack:
        raise NetlistError(f"subcircuit {stack[-1].name} has no .ends")
    return subcircuits, top


def instance_parts(line):
    """Name, nodes, subcircuit or model, and parameters of an X or M line."""
    tokens = line.split()
    parameters = {}
    plain = []
    for token in tokens[1:]:
        if "=" in token:
            key, text = token.split("=", 1)
            parameters[key] = text
        elif token != "params:":
            plain.append(token)
    if not plain:
        raise NetlistError(f"'{line}' names no subcircuit or model")
    return tokens[0], plain[:-1], plain[-1], parameters


def device(path, nodes, model, parameters, ngspice_path):
    if len(nodes) != 4:
        raise NetlistError(f"{path} ({model}) has {len(nodes)} terminals, not 4")
    try:
        size = (value(parameters["w"]), value(parameters["l"]), int(round(value(parameters.get("ng", "1")))))
    except KeyError as missing:
        raise NetlistError(f"{path} has no {missing.args[0]}") from None
    return Device(path, model, *nodes, *size, ngspice_path)


def flatten(subcircuits, name, path, nets, depth=0):
    if depth > 50:
        raise NetlistError(f"{path}: subcircuits nest too deep, or call themselves")
    found = []
    for line in subcircuits[name].lines:
        kind = line[0]
        if kind not in "xm":
            continue
        instance, nodes, target, parameters = instance_parts(line)
        local = [node if node in GROUND else nets.get(node, f"{path}.{node}") for node in nodes]
        inner = f"{path}.{instance}"
        if kind == "m":
            if target in KIT_MOS:
                found.append(device(inner, local, target, parameters, f"m.{inner}"))
        elif target in subcircuits:
            ports = subcircuits[target].ports
            if len(ports) != len(local):
                raise NetlistError(f"{inner} has {len(local)} nodes, subcircuit {target} has {len(ports)} ports")
            found += flatten(subcircuits, target, inner, dict(zip(ports, local)), depth + 1)
        elif target in KIT_MOS:
            found.append(device(inner, local, target, parameters, f"n.{inner}.n{target}"))
    return found


def top_call(paths, bench="", top="xdut"):
    """The deck's subcircuits and its top instance: (subcircuits, instance, subcircuit, port nets).

    paths holds the netlist files and bench any deck text that goes with
    them, all read as one deck.
    """
    lines = []
    for path in paths:
        lines += logical_lines(path)
    lines += text_lines(bench, Path.cwd())
    subcircuits, outside = parse(lines)

    calls = [instance_parts(line) for line in outside if line.startswith("x")]
    matches = [call for call in calls if call[0] == top]
    if len(matches) != 1:
        raise NetlistError(f"{len(matches)} instances named {top} in {', '.join(map(str, paths))}")
    name, nodes, target, _ = matches[0]
    if target not in subcircuits:
        raise NetlistError(f"{top} instantiates {target}, which is not defined")
    ports = subcircuits[target].ports
    if len(ports) != len(nodes):
        raise NetlistError(f"{top} has {len(nodes)} nodes, subcircuit {target} has {len(ports)} ports")
    return subcircuits, name, target, dict(zip(ports, nodes))


def devices(paths, bench="", top="xdut"):
    """Every kit MOS device under the top instance, in netlist order.

    Nets outside the top instance keep their own names; inner nets get the
    instance path.
    """
    subcircuits, name, target, nets = top_call(paths, bench, top)
    found = flatten(subcircuits, target, name, nets)
    if not found:
        raise NetlistError(f"no kit transistor under {top}")
    return found


def with_terminals(found, polarity=None, **nets):
    """Devices whose named terminals (drain, gate, source, bulk) are on the given nets."""
    return [item for item in found
            if (polarity is None or item.polarity == polarity)
            and all(getattr(item, terminal) == net for terminal, net in nets.items())]
