import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT))

from sim import netlist, ngspice  # noqa: E402

CASES = ROOT / "tests" / "cases"
KIT_LIBRARIES = ["sg13g2_moshv_mod.lib", "sg13g2_moslv_mod.lib", "capacitors_mod.lib", "resistors_mod.lib"]


def kit_ports():
    ports = {}
    for name in KIT_LIBRARIES:
        for line in netlist.logical_lines(ngspice.MODELS / name):
            tokens = line.split()
            if tokens[0] == ".subckt":
                ports[tokens[1]] = [token for token in tokens[2:] if "=" not in token and token != "params:"]
    if not ports:
        raise netlist.NetlistError(f"no subcircuit in the kit's libraries under {ngspice.MODELS}")
    return ports


def cell_subcircuits():
    lines = []
    for path in sorted((ROOT / "cells").glob("*.sp")):
        lines += netlist.logical_lines(path)
    subcircuits, _ = netlist.parse(lines)
    return subcircuits


def deck_lines(path):
    """A bench deck's lines after its title, without its includes.

    Every file that a deck includes is a cell or another deck, each checked on
    its own, and signoff resolves the paths from the project's root.
    """
    title, body = Path(path).read_text().split("\n", 1)
    kept = [line for line in body.splitlines() if line.lower().split()[:1] not in ([".include"], [".inc"])]
    return netlist.text_lines("\n".join(kept), ROOT, where=str(path))


def instances(lines):
    """(where, line) of every X line, at the top of a deck and inside each subcircuit it defines."""
    subcircuits, top = netlist.parse(lines)
    found = [("top", line) for line in top if line.startswith("x")]
    for subcircuit in subcircuits.values():
        found += [(subcircuit.name, line) for line in subcircuit.lines if line.startswith("x")]
    return subcircuits, found


def port_errors(lines, known):
    """Positional instances whose nodes disagree with their subcircuit's ports.

    The node count must equal the port count, and a node named after one of
    the subcircuit's ports must reach that port. Such a net may tie other
    ports as well (a shifter's spare hold input on vss).
    """
    subcircuits, found = instances(lines)
    ports_of = dict(known)
    ports_of.update({name: subcircuit.ports for name, subcircuit in subcircuits.items()})
    errors = []
    for where, line in found:
        name, nodes, target, _ = netlist.instance_parts(line)
        if target not in ports_of:
            errors.append(f"{where}: {name} instantiates {target}, which is not defined")
            continue
        ports = ports_of[target]
        if len(nodes) != len(ports):
            errors.append(f"{where}: {name} has {len(nodes)} nodes, {target} has {len(ports)} ports")
            continue
        for position, node in enumerate(nodes):
            if node in ports and nodes[ports.index(node)] != node:
                errors.append(f"{where}: {name} has {node} at port {ports[position]}, "
                              f"not at port {node} of {target}")
    return errors


@pytest.fixture(scope="module")
def known():
    ports = kit_ports()
    ports.update({name: subcircuit.ports for name, subcircuit in cell_subcircuits().items()})
    return ports


# the project's decks and cells

def test_kit_devices_have_their_ports(known):
    assert known["sg13_hv_nmos"] == ["d", "g", "s", "b"]
    assert known["rppd"] == ["1", "2", "bn"]
    assert known["cparasitic"] == ["plus", "minus"]


def test_every_cell_instance_matches_its_subcircuit(known):
    errors = []
    for path in sorted((ROOT / "cells").glob("*.sp")):
        errors += [f"{path.name}: {error}" for error in port_errors(netlist.logical_lines(path), known)]
    assert errors == []


def test_every_bench_instance_matches_its_subcircuit(known):
    decks = sorted((ROOT / "benches").glob("*.sp"))
    assert len(decks) > 10
    errors = []
    for path in decks:
        errors += [f"{path.name}: {error}" for error in port_errors(deck_lines(path), known)]
    assert errors == []


def test_decision_bench_names_its_steering_and_range(known):
    # Named nets put the core's and stage 2's instances under the port check.
    _, found = instances(deck_lines(ROOT / "benches" / "decision.sp"))
    nodes = {netlist.instance_parts(line)[2]: netlist.instance_parts(line)[1] for _, line in found}
    assert nodes["core"][known["core"].index("cmp")] == "cmp"
    assert nodes["core"][known["core"].index("cmp_b")] == "cmp_b"
    assert nodes["stage2"][known["stage2"].index("fastv")] == "fastv"
    assert nodes["stage2"][known["stage2"].index("fastvb")] == "fastvb"


# cases that must pass and fail

def test_good_deck_passes(known):
    assert port_errors(deck_lines(CASES / "deck_ports_good.sp"), known) == []


def test_two_named_ports_swapped_fail(known):
    errors = port_errors(deck_lines(CASES / "deck_ports_swapped.sp"), known)
    assert errors == ["top: xstage2 has fastvb at port fastv, not at port fastvb of stage2",
                      "top: xstage2 has fastv at port fastvb, not at port fastv of stage2"]


def test_supplies_swapped_fail(known):
    errors = port_errors(deck_lines(CASES / "deck_ports_supplies.sp"), known)
    assert errors == ["shifted: xbit has vss at port vdd, not at port vss of shifter",
                      "shifted: xbit has vdd at port vss, not at port vdd of shifter"]


def test_missing_subcircuit_fails(known):
    errors = port_errors(deck_lines(CASES / "deck_ports_missing.sp"), known)
    assert errors == ["top: xstage3 instantiates stage3, which is not defined"]


def test_wrong_node_count_fails(known):
    errors = port_errors(deck_lines(CASES / "deck_ports_count.sp"), known)
    assert errors == ["top: xcore has 22 nodes, core has 23 ports"]


def test_garbled_instance_fails(known):
    with pytest.raises(netlist.NetlistError, match="names no subcircuit"):
        port_errors(netlist.text_lines("xlonely\n", ROOT), known)


def test_missing_deck_fails(known):
    with pytest.raises(FileNotFoundError):
        deck_lines(CASES / "deck_ports_nothing.sp")
