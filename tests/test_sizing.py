"""The cells against the sizes table, and the sizing script against ngspice."""

import csv
import re
import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))
sys.path.insert(0, str(ROOT / "sizing"))

from sim import ngspice  # noqa: E402

SIZED = {"sg13_hv_nmos", "sg13_hv_pmos", "sg13_lv_nmos", "sg13_lv_pmos", "cap_cmim", "rppd"}
TOLERANCE_PCT = 3.0


def read_table(path):
    lines = [line for line in Path(path).read_text().splitlines() if not line.startswith("#")]
    rows = list(csv.DictReader(lines))
    if not rows or set(rows[0]) != {"cell", "device", "model", "w_um", "l_um", "ng", "reason"}:
        raise ValueError(f"{path}: not a sizes table")
    return rows


def parse_cells(folder):
    """Every subcircuit's devices with their sizes, and its instances of other subcircuits."""
    cells = {}
    current = None
    for path in sorted(Path(folder).glob("*.sp")):
        joined = re.sub(r"\n\+", " ", path.read_text())
        for line in joined.splitlines():
            line = line.split(";")[0].strip()
            if not line or line.startswith("*"):
                continue
            words = line.split()
            if words[0].lower() == ".subckt":
                current = cells.setdefault(words[1].lower(), {"devices": {}, "instances": {}})
                continue
            if words[0].lower().startswith(".ends"):
                current = None
                continue
            if current is None or not words[0].lower().startswith("x"):
                continue
            params = dict(re.findall(r"(\w+)=([^\s]+)", line))
            nodes = [word for word in words[1:] if "=" not in word]
            model = nodes[-1].lower()
            name = words[0].lower()
            if model in SIZED:
                current["devices"][name] = {
                    "model": model,
                    "w_um": float(params["w"].rstrip("u")),
                    "l_um": float(params["l"].rstrip("u")),
                    "ng": int(params.get("ng", "1")),
                }
            elif model != "cparasitic":
                current["instances"][name] = model
    return cells


def resolve(cells, cell, path):
    parts = path.split(".")
    for part in parts[:-1]:
        cell = cells[cell]["instances"][part]
    return cell, parts[-1]


@pytest.fixture(scope="module")
def table():
    return read_table(ROOT / "sizing" / "sizes.csv")


@pytest.fixture(scope="module")
def cells():
    return parse_cells(ROOT / "cells")


def test_every_table_row_is_in_the_cells(table, cells):
    wrong = []
    for row in table:
        cell, device = resolve(cells, row["cell"], row["device"])
        drawn = cells[cell]["devices"].get(device)
        expected = (row["model"], float(row["w_um"]), float(row["l_um"]), int(row["ng"]))
        found = None if drawn is None else (drawn["model"], drawn["w_um"], drawn["l_um"], drawn["ng"])
        if found != expected:
            wrong.append(f"{row['cell']}.{row['device']}: table {expected}, cells {found}")
    assert not wrong, "\n".join(wrong)


def test_every_device_in_the_cells_is_in_the_table(table, cells):
    covered = {resolve(cells, row["cell"], row["device"]) for row in table}
    missing = [f"{cell}.{device}" for cell, entry in cells.items() for device in entry["devices"]
               if (cell, device) not in covered]
    assert not missing, "devices without a sizes-table row: " + ", ".join(missing)


def test_a_changed_width_is_caught(table, cells):
    row = next(row for row in table if row["device"] == "xm1" and row["cell"] == "stage1")
    cell, device = resolve(cells, row["cell"], row["device"])
    assert cells[cell]["devices"][device]["w_um"] == float(row["w_um"])
    assert cells[cell]["devices"][device]["w_um"] * 2 != float(row["w_um"])


def test_a_garbled_table_fails(tmp_path):
    path = tmp_path / "sizes.csv"
    path.write_text("# generated\nname,width\nxm1,3\n")
    with pytest.raises(ValueError):
        read_table(path)
    path.write_text("")
    with pytest.raises(ValueError):
        read_table(path)


# Predicted gm of each reference transistor against the amplifier's own operating point

REFERENCE_PATHS = {
    "pair": ("xcore.x1.xm2", "sg13_hv_nmos", 1),
    "ncascode": ("xcore.x1.xmc2", "sg13_hv_nmos", 1),
    "pcascode": ("xcore.x1.xmc4", "sg13_hv_pmos", 1),
    "load": ("xcore.x1.xm4", "sg13_hv_pmos", 1),
    "unit": ("xcore.x1.xmt", "sg13_hv_nmos", 72),
    "driver": ("xstage2.xm6", "sg13_hv_pmos", 1),
    "diode": ("xcore.x1.xmd", "sg13_hv_nmos", 1),
    "dac_unit": ("xcore.x2.xmu0", "sg13_hv_nmos", 1),
}


def read_predictions():
    lines = [line for line in (ROOT / "sizing" / "operating_points.csv").read_text().splitlines()
             if not line.startswith("#")]
    return {(row["device"], row["corner"]): float(row["gm_predicted_us"]) for row in csv.DictReader(lines)}


def amplifier_deck(corner):
    files = ["bias", "stage1", "trimdac", "core", "stage2", "testnet", "shifter", "dvdd_detect",
             "lvlshift", "majtrim"]
    body = "\n".join(f".include {ROOT / 'cells' / name}.sp" for name in files)
    saves = "\n".join(f"let gm_{name} = @n.xdut.{path}.n{model}[gm]\necho \"gm_{name} = $&gm_{name}\""
                      for name, (path, model, _) in REFERENCE_PATHS.items())
    return f"""Majtrim operating point of the reference transistors
{ngspice.header(corner)}.param dvdd=1.2
.option rshunt=1e12
{body}
xdut vdd 0 dvdd ibias inp out out tout atest code5 code4 code3 code2 code1 code0 cmp mon fast majtrim
vsupply vdd 0 {{vdd}}
vlogic dvdd 0 {{dvdd}}
ibias vdd ibias 10u
vsource source 0 1.7
rsource source inp 1k
cload out 0 10p
rtout tout 0 1meg
ratest atest 0 1meg
vcode5 drive5 0 {{dvdd}}
rcode5 drive5 code5 1k
rcode4 0 code4 1k
rcode3 0 code3 1k
rcode2 0 code2 1k
rcode1 0 code1 1k
rcode0 0 code0 1k
rcmp 0 cmp 1k
rmon 0 mon 1k
rfast 0 fast 1k
.control
op
{saves}
.endc
.end
"""


@pytest.mark.parametrize("corner", ["tt", "ss_hot"])
def test_predicted_gm_within_tolerance_of_the_amplifier(corner, tmp_path):
    predicted = read_predictions()
    figures = ngspice.as_dict(ngspice.run(amplifier_deck(corner), tmp_path))
    misses = []
    for name, (_, _, units) in REFERENCE_PATHS.items():
        measured = figures[f"gm_{name}"][0] / units * 1e6
        error = (predicted[name, corner] / measured - 1) * 100
        if abs(error) > TOLERANCE_PCT:
            misses.append(f"{name}: predicted {predicted[name, corner]:.2f} uS, "
                          f"ngspice {measured:.2f} uS ({error:+.1f}%)")
    assert not misses, "\n".join(misses)
