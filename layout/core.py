#!/usr/bin/env python3
"""Draw the Majtrim core (stage1 and trimdac) from the kit's PCells into build/layout/core.gds."""

import csv
import os
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
KIT = Path(os.environ.get("PDK_ROOT", "/opt/pdk")) / "ihp-sg13g2/libs.tech/klayout/python"
sys.path[:0] = [str(KIT), str(KIT / "pycell4klayout-api/source/python")]

import klayout.db as db  # noqa: E402
import sg13g2_pycell_lib  # noqa: E402,F401

# layers
ACTIV = (1, 0)
GATPOLY = (5, 0)
CONT = (6, 0)
METAL1 = (8, 0)
VIA1 = (19, 0)
METAL2 = (10, 0)
VIA2 = (29, 0)
METAL3 = (30, 0)
METAL3_TEXT = (30, 25)
NWELL = (31, 0)
THICK_OXIDE = (44, 0)

# kit rules, um
CONT_SIZE = 0.16
CONT_PITCH = 0.36
VIA_SIZE = 0.19
VIA_ENDCAP = 0.05
PAD = VIA_SIZE + 2 * VIA_ENDCAP
MIN_METAL_AREA = 0.144         # Metal2 to Metal5
WELL_ENCLOSURE = 0.62         # of a well tie under thick oxide
THICK_OXIDE_OVER_ACTIVE = 0.27
M1_SPACE = 0.18
M1_SPACE_WIDE = 0.22          # beside Metal1 wider than 0.3 over a run above 1
METAL_SPACE = 0.21            # Metal2 to Metal5
METAL_SPACE_WIDE = 0.24       # beside lines wider than 0.39
METAL_SPACE_VERY_WIDE = 0.6   # where width and run both pass 10
LATCHUP_REACH = 20.0          # N+ or P+ to its tie

# drawing
TRACK = 0.3
SUPPLY_TRACK = 0.8
SUPPLIES = {"vss", "vdd"}
UNIT_GAP = 1.0
TIE_HEIGHT = 1.0
TIE_CLEARANCE = 0.6
POLY_STRAP = (-0.68, -0.18)   # below the active, clear of the PCell's gate ends
M1_STRAP = (-0.56, -0.30)
STACK_GAP = 3.0               # NMOS rows to the well of the PMOS rows
CHANNEL_GAP = 2.0

PORTS = ("inp inn o1 nbias ncas pcas ptrack c5 c4 c3 c2 c1 c0 c5b c4b c3b c2b c1b c0b "
         "cmp cmp_b vdd vss").split()

# drain, gate, source of every device
NETS = {
    ("stage1", "xm1"): ("drain_a", "inn", "tail"),
    ("stage1", "xm2"): ("drain_b", "inp", "tail"),
    ("stage1", "xmc1"): ("mirror", "cgate", "drain_a"),
    ("stage1", "xmc2"): ("o1", "cgate", "drain_b"),
    ("stage1", "xmd"): ("cgate", "cgate", "tail"),
    ("stage1", "xmtr"): ("cgate", "ptrack", "vdd"),
    ("stage1", "xmt"): ("tail", "nbias", "vss"),
    ("stage1", "xm3"): ("fold_a", "mirror", "vdd"),
    ("stage1", "xm4"): ("fold_b", "mirror", "vdd"),
    ("stage1", "xmc3"): ("mirror", "pcas", "fold_a"),
    ("stage1", "xmc4"): ("o1", "pcas", "fold_b"),
    ("trimdac", "xmr1"): ("ref", "nbias", "vss"),
    ("trimdac", "xmr2"): ("ref", "ref", "vdd"),
    ("trimdac", "xmr3"): ("gate", "ref", "vdd"),
    ("trimdac", "xmr4"): ("gate", "gate", "vss"),
    ("trimdac", "xmuh"): ("unith", "gate", "vss"),
    ("trimdac", "xmch"): ("steerh", "ncas", "unith"),
    ("trimdac", "xmah"): ("fold_a", "cmp", "steerh"),
    ("trimdac", "xmbh"): ("vdd", "cmp_b", "steerh"),
}
for bit in range(6):
    NETS[("trimdac", f"xmu{bit}")] = (f"unit{bit}", "gate", "vss")
    NETS[("trimdac", f"xmc{bit}")] = (f"steer{bit}", "ncas", f"unit{bit}")
    NETS[("trimdac", f"xma{bit}")] = ("fold_a", f"c{bit}b", f"steer{bit}")
    NETS[("trimdac", f"xmb{bit}")] = ("fold_b", f"c{bit}", f"steer{bit}")

# DAC units, top row first: r is the diode, 0 to 5 the bits, h the half step.
# Each cell's mirror image through the centre holds the same bit, except the
# two single units, which share the central pair.
DAC_ARRAY = """
DDDDDDDDDD
D455r43r5D
D24553r55D
Dr145r554D
D5r45r543D
D25r05435D
D5345hr52D
D345r54r5D
D455r541rD
D55r35542D
D5r34r554D
DDDDDDDDDD
"""
DAC_LEGEND = {"r": "xmr4", "h": "xmuh", **{str(bit): f"xmu{bit}" for bit in range(6)}}

STEERING = " ".join(f"C{bit} A{bit} B{bit}" for bit in range(5, -1, -1)) + " CH AH BH"
STEERING_LEGEND = {f"{role}{bit}": f"xm{role}{bit}".lower() for bit in "543210H" for role in "CAB"}

# rows from the bottom: kind, cell, pattern, legend, dummy unit (D)
NMOS_ROWS = [
    *[("n", "trimdac", row, DAC_LEGEND, "xmu5") for row in reversed(DAC_ARRAY.split())],
    ("n", "trimdac", STEERING, STEERING_LEGEND, None),
    ("n", "stage1", "D" + "T" * 12 + "D" + "T" * 12 + "D", {"T": "xmt"}, "xmt"),
    ("n", "stage1", "D" + "T" * 12 + "R" + "T" * 12 + "D", {"T": "xmt", "R": "trimdac.xmr1"}, "xmt"),
    ("n", "stage1", "D" + "T" * 12 + "D" + "T" * 12 + "D", {"T": "xmt"}, "xmt"),
    ("n", "stage1", "D" + "ABBA" * 8 + "D", {"A": "xm1", "B": "xm2"}, "xm1"),
    ("n", "stage1", "DABBAABBAD - d", {"A": "xmc1", "B": "xmc2", "d": "xmd"}, "xmc1"),
]
PMOS_ROWS = [
    ("p", "stage1", "D" + "ABBA" * 5 + "D", {"A": "xm3", "B": "xm4"}, "xm3"),
    ("p", "stage1", "D" + "ABBA" * 5 + "D", {"A": "xmc3", "B": "xmc4"}, "xmc3"),
    ("p", "stage1", "T - DABD", {"T": "xmtr", "A": "trimdac.xmr2", "B": "trimdac.xmr3"}, "trimdac.xmr2"),
]


def snap(value, grid=0.005):
    return round(round(value / grid) * grid, 3)


def read_sizes():
    lines = [line for line in (ROOT / "sizing/sizes.csv").read_text().splitlines() if not line.startswith("#")]
    return {(row["cell"], row["device"]): (row["model"], float(row["w_um"]), float(row["l_um"]), int(row["ng"]))
            for row in csv.DictReader(lines)}


def device_key(cell, name):
    return tuple(name.split(".")) if "." in name else (cell, name)


class Drawing:
    def __init__(self):
        self.layout = db.Layout()
        self.layout.dbu = 0.001
        self.top = self.layout.create_cell("core")
        self.pcells = {}

    def box(self, layer, x0, y0, x1, y1):
        self.top.shapes(self.layout.layer(*layer)).insert(db.DBox(snap(x0), snap(y0), snap(x1), snap(y1)))

    def via(self, layer, x, y):
        half = VIA_SIZE / 2
        self.box(layer, x - half, y - half, x + half, y + half)

    def pcell(self, name, **params):
        key = (name, tuple(sorted(params.items())))
        if key not in self.pcells:
            cell = self.layout.create_cell(name, "SG13_dev", {k: str(v) for k, v in params.items()})
            if cell is None:
                raise SystemExit(f"the kit's PCell {name} did not load")
            self.pcells[key] = cell
        return self.pcells[key]

    def place(self, cell, x, y):
        self.top.insert(db.DCellInstArray(cell.cell_index(), db.DTrans(x, y)))

    def shapes_of(self, cell, layer):
        region = db.Region(cell.begin_shapes_rec(self.layout.layer(*layer)))
        return sorted((polygon.bbox().to_dtype(self.layout.dbu) for polygon in region.merged().each()), key=lambda b: b.left)


class Unit:
    """One PCell instance: its finger width, finger count and the device it belongs to."""

    def __init__(self, drawing, kind, width, length, fingers):
        self.cell = drawing.pcell("nmosHV" if kind == "n" else "pmosHV",
                                  w=f"{snap(width * fingers, 0.001)}u", l=f"{length}u", ng=fingers)
        self.active = drawing.shapes_of(self.cell, ACTIV)[0]
        self.strips = [box for box in drawing.shapes_of(self.cell, METAL1) if box.bottom < self.active.top]
        self.gates = drawing.shapes_of(self.cell, GATPOLY)
        if len(self.strips) != fingers + 1 or len(self.gates) != fingers:
            raise SystemExit(f"unexpected PCell geometry for w={width} l={length} ng={fingers}")


def unit_sizes(sizes, rows):
    counts = {}
    for kind, cell, pattern, legend, _ in rows:
        for token in tokens(pattern, legend):
            if token in legend:
                key = device_key(cell, legend[token])
                counts[key] = counts.get(key, 0) + 1
    units = {}
    for key, count in counts.items():
        _, width, length, fingers = sizes[key]
        per_unit = max(1, round(fingers / count))
        finger_width = snap(width / (count * per_unit), 0.01)
        drawn = finger_width * per_unit * count
        assert abs(drawn - width) / width < 0.005, f"{key}: drawn {drawn:.3f} um against {width} um"
        units[key] = (finger_width, length, per_unit)
    return units


def tokens(pattern, legend):
    """Split a row pattern into units: single letters, or words where the legend names words."""
    return [part for word in pattern.split() for part in ([word] if word in legend else word)]


def main():
    sizes = read_sizes()
    drawing = Drawing()
    rows = NMOS_ROWS + PMOS_ROWS
    units = unit_sizes(sizes, rows)
    for key in NETS:
        assert key in units, f"{key} is not drawn"
    cache = {}

    def unit(kind, key):
        if (kind, key) not in cache:
            cache[(kind, key)] = Unit(drawing, kind, *units[key])
        return cache[(kind, key)]

    # DAC bits centred on the array
    grid = DAC_ARRAY.split()
    for symbol in "r12345":
        cells = [(r, c) for r, line in enumerate(grid) for c, char in enumerate(line) if char == symbol]
        assert all(grid[-1 - r][-1 - c] == symbol for r, c in cells), f"DAC units {symbol} are not centred"

    # Every unit is its own PCell. Source and drain strips rise on Metal1 to
    # Metal2 tracks above the row and gates fall from a poly strap to tracks
    # below it, so a row needs no crossing on one metal. Nets that leave a row
    # meet on Metal3 columns in a channel left of the rows.
    # row contents, with each strip's net and each gate strap's net
    placed_rows = []
    for kind, cell, pattern, legend, dummy in rows:
        rail = "vss" if kind == "n" else "vdd"
        items = []
        x = 0.0
        for token in tokens(pattern, legend):
            if token == "-":
                x += 4 * UNIT_GAP
                continue
            if token == "D":
                geometry, nets = unit(kind, device_key(cell, dummy)), (rail, rail, rail)
            else:
                key = device_key(cell, legend[token])
                geometry, nets = unit(kind, key), NETS[key]
            items.append((x, geometry, nets))
            x += geometry.active.width() + UNIT_GAP
        gate_nets = list(dict.fromkeys(nets[1] for _, _, nets in items))
        strip_nets = list(dict.fromkeys(net for _, _, (drain, _, source) in items for net in (source, drain)))
        placed_rows.append({"kind": kind, "items": items, "gate_nets": gate_nets, "strip_nets": strip_nets,
                            "right": x - UNIT_GAP})

    def track_width(net):
        return SUPPLY_TRACK if net in SUPPLIES else TRACK

    def track_space(net_a, net_b):
        return METAL_SPACE_WIDE if max(track_width(net_a), track_width(net_b)) > 0.39 else METAL_SPACE

    def stack_tracks(nets, start):
        """Track centres from start upwards, and the top edge of the last one."""
        centres = {}
        y = start
        previous = None
        for net in nets:
            if previous is not None:
                y += track_width(previous) / 2 + track_space(previous, net) + track_width(net) / 2
            else:
                y += track_width(net) / 2
            centres[net] = snap(y)
            previous = net
        return centres, (y + track_width(previous) / 2 if previous else start)

    # vertical placement: tie, gate tracks, device, strip tracks
    ties = []
    y = 0.0
    previous_kind = None
    previous_right = 0.0
    for row in placed_rows:
        if previous_kind == "n" and row["kind"] == "p":
            ties.append(("n", y, TIE_HEIGHT, previous_right))
            y += TIE_HEIGHT + STACK_GAP
            previous_right = 0.0
        ties.append((row["kind"], y, TIE_HEIGHT, max(row["right"], previous_right)))
        previous_kind, previous_right = row["kind"], row["right"]
        row["tie"] = ties[-1]
        y += TIE_HEIGHT + TIE_CLEARANCE + PAD / 2
        row["gate_tracks"], top = stack_tracks(row["gate_nets"], y - track_width(row["gate_nets"][0]) / 2)
        row["device_y"] = snap(top + 0.5 - POLY_STRAP[0])
        height = max(geometry.active.height() for _, geometry, _ in row["items"])
        y = row["device_y"] + height + 0.6
        row["strip_tracks"], top = stack_tracks(row["strip_nets"], y)
        y = top + TIE_CLEARANCE + 0.3
    ties.append((previous_kind, y, TIE_HEIGHT, placed_rows[-1]["right"]))
    for row in placed_rows:
        row["tie_above"] = next(tie for tie in ties if tie[1] > row["tie"][1])

    # connection points: (row, side, net) -> x positions
    points = {}
    for index, row in enumerate(placed_rows):
        for x, geometry, (drain, gate, source) in row["items"]:
            for number, strip in enumerate(geometry.strips):
                net = source if number % 2 == 0 else drain
                points.setdefault((index, "strip", net), []).append(snap(x + strip.center().x))
            points.setdefault((index, "gate", gate), []).append(
                snap(x + (geometry.gates[0].left + geometry.gates[-1].right) / 2))

    groups = {}
    for index, side, net in points:
        groups.setdefault(net, []).append((index, side))
    spine_nets = [net for net in PORTS if net in groups]
    spine_nets += sorted(net for net in groups if net not in PORTS and len(groups[net]) > 1)
    assert set(PORTS) <= set(groups), f"ports without a device: {set(PORTS) - set(groups)}"

    # channel columns, supplies nearest the rows
    order = sorted(spine_nets, key=lambda net: (net not in SUPPLIES, spine_nets.index(net)))
    columns = {}
    x = -CHANNEL_GAP
    previous = None
    for net in order:
        if previous is not None:
            x -= track_width(previous) / 2 + track_space(previous, net) + track_width(net) / 2
        else:
            x -= track_width(net) / 2
        columns[net] = snap(x)
        previous = net
    channel_left = x - track_width(previous) / 2 - CHANNEL_GAP

    # devices, gate straps and stubs
    for index, row in enumerate(placed_rows):
        base = row["device_y"]
        for x, geometry, (drain, gate, source) in row["items"]:
            drawing.place(geometry.cell, x, base)
            left = x + geometry.gates[0].left
            right = x + geometry.gates[-1].right
            drawing.box(GATPOLY, left, base + POLY_STRAP[0], right, base + POLY_STRAP[1])
            drawing.box(METAL1, left, base + M1_STRAP[0], right, base + M1_STRAP[1])
            contact_y = base + sum(M1_STRAP) / 2
            for finger in geometry.gates:
                room = finger.width() - 2 * 0.07 - CONT_SIZE
                count = min(4, 1 + int(room / CONT_PITCH))
                first = x + finger.center().x - (count - 1) * CONT_PITCH / 2
                for number in range(count):
                    cx = snap(first + number * CONT_PITCH)
                    drawing.box(CONT, cx - CONT_SIZE / 2, contact_y - CONT_SIZE / 2,
                                cx + CONT_SIZE / 2, contact_y + CONT_SIZE / 2)
            stub_x = snap((left + right) / 2)
            track_y = row["gate_tracks"][gate]
            drawing.box(METAL1, stub_x - PAD / 2, track_y - PAD / 2, stub_x + PAD / 2, base + M1_STRAP[1])
            drawing.via(VIA1, stub_x, track_y)
            for number, strip in enumerate(geometry.strips):
                net = source if number % 2 == 0 else drain
                strip_x = snap(x + strip.center().x)
                track_y = row["strip_tracks"][net]
                top_of_strip = base + strip.top
                drawing.box(METAL1, strip_x - PAD / 2, top_of_strip - min(0.3, strip.height() / 2),
                            strip_x + PAD / 2, track_y + PAD / 2)
                drawing.via(VIA1, strip_x, track_y)

    # Metal2 tracks, reaching their column where the net leaves the row
    spans = {}
    for (index, side, net), xs in points.items():
        row = placed_rows[index]
        y = row["gate_tracks" if side == "gate" else "strip_tracks"][net]
        low, high = min(xs), max(xs)
        if net in columns:
            low = columns[net]
            drawing.via(VIA2, columns[net], y)
            spans.setdefault(net, []).append(y)
        half = track_width(net) / 2
        drawing.box(METAL2, low - PAD / 2, y - half, high + PAD / 2, y + half)

    # substrate and well ties, joined to their supply column
    for kind, y, height, right in ties:
        net = "vss" if kind == "n" else "vdd"
        left = columns[net] - 1.0
        length = snap(right + 1.0 - left, 0.01)
        tie = drawing.pcell("ptap1" if kind == "n" else "ntap1", w=f"{length}u", l=f"{height}u")
        drawing.place(tie, left, y)
        centre = y + height / 2
        drawing.via(VIA1, columns[net], centre)
        reach = MIN_METAL_AREA / PAD / 2 + 0.01
        drawing.box(METAL2, columns[net] - PAD / 2, centre - reach, columns[net] + PAD / 2, centre + reach)
        drawing.via(VIA2, columns[net], centre)
        spans.setdefault(net, []).append(centre)

    # Metal3 columns and port labels
    text_layer = drawing.layout.layer(*METAL3_TEXT)
    for net, x in columns.items():
        half = track_width(net) / 2
        low, high = min(spans[net]), max(spans[net])
        reach = max(PAD / 2, MIN_METAL_AREA / (2 * half) / 2 + 0.01 - (high - low) / 2)
        drawing.box(METAL3, x - half, low - reach, x + half, high + reach)
        if net in PORTS:
            drawing.top.shapes(text_layer).insert(db.DText(net, db.DTrans(x, high)))

    # one well over the PMOS rows, and thick oxide over everything
    p_ties = [tie for tie in ties if tie[0] == "p"]
    well_right = max(right for _, _, _, right in p_ties) + 1.0 + WELL_ENCLOSURE + 0.1
    drawing.box(NWELL, channel_left, p_ties[0][1] - WELL_ENCLOSURE - 0.1, well_right,
                p_ties[-1][1] + TIE_HEIGHT + WELL_ENCLOSURE + 0.1)
    bbox = drawing.top.dbbox()
    margin = THICK_OXIDE_OVER_ACTIVE + 0.5
    drawing.box(THICK_OXIDE, bbox.left - margin, bbox.bottom - margin, bbox.right + margin, bbox.top + margin)

    # every active within latch-up reach of a tie row that spans it
    for row in placed_rows:
        for x, geometry, _ in row["items"]:
            bottom = row["device_y"] + geometry.active.bottom
            top = row["device_y"] + geometry.active.top
            below, above = row["tie"][1] + TIE_HEIGHT, row["tie_above"][1]
            reach = max(min(y - below, above - y) for y in (bottom, top, min(max((below + above) / 2, bottom), top)))
            assert reach < LATCHUP_REACH - 1.0, f"active at y={bottom:.1f} is {reach:.1f} um from a tie"
            assert x + geometry.active.right < min(row["tie"][3], row["tie_above"][3]) + 1.0

    out = ROOT / "build/layout/core.gds"
    out.parent.mkdir(parents=True, exist_ok=True)
    drawing.layout.write(str(out))
    bbox = drawing.top.dbbox()
    print(f"core: {bbox.width():.1f} x {bbox.height():.1f} um, {len(placed_rows)} rows, "
          f"{len(columns)} columns, written to {out.relative_to(ROOT)}")


if __name__ == "__main__":
    main()
