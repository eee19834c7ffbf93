import math
import os
import subprocess
import sys
from pathlib import Path

import numpy as np
import pytest

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT))
sys.path.insert(0, str(ROOT / "sizing"))

import fit  # noqa: E402
from sim import ngspice  # noqa: E402

# synthetic square-law device
KP = 60e-6
VT = 0.55
ASPECT = 20.0
GAMMA = 0.6
PHI2 = 0.8
LAMBDA = 0.05


def square_law(vgs, kp=KP, vt=VT, aspect=ASPECT):
    overdrive = np.maximum(np.asarray(vgs) - vt, 0.0)
    return kp / 2 * aspect * overdrive**2, kp * aspect * overdrive


def body_threshold(vsb, vt0=VT, gamma=GAMMA, phi2=PHI2):
    return vt0 + gamma * (np.sqrt(phi2 + np.asarray(vsb)) - np.sqrt(phi2))


def within(value, expected, tolerance):
    return abs(value / expected - 1) <= tolerance


def local_fit(kp=KP, vt=VT, overdrive=0.3):
    vgs = np.arange(vt + 0.05, vt + 1.0, 0.002)
    current, gm = square_law(vgs, kp, vt)
    target = kp / 2 * ASPECT * overdrive**2
    return fit.local_square_law(vgs, current, gm, target, ASPECT)


# local square law

@pytest.mark.parametrize("overdrive", [0.1, 0.3, 0.7])
def test_square_law_recovered(overdrive):
    kp, vt, vgs = local_fit(overdrive=overdrive)
    assert within(kp, KP, 0.01)
    assert within(vt, VT, 0.01)
    assert vgs == pytest.approx(VT + overdrive, abs=1e-4)


def test_double_kp_caught():
    kp, vt, _ = local_fit(kp=2 * KP)
    assert not within(kp, KP, 0.01)
    assert within(vt, VT, 0.01)


def test_flipped_threshold_caught():
    _, vt, _ = local_fit(vt=-VT)
    assert not within(vt, VT, 0.01)
    assert vt == pytest.approx(-VT, abs=1e-3)


def test_exponential_device_exact_between_points():
    # gm/Id is constant here, so the local overdrive is exactly 2 n Ut
    slope = 1 / (1.4 * 0.02585)
    vgs = np.arange(0.2, 0.6, 0.01)
    current = 1e-9 * np.exp(slope * (vgs - 0.2))
    target = 1e-9 * np.exp(slope * 0.205)
    kp, vt, vgs_at = fit.local_square_law(vgs, current, slope * current, target, ASPECT)
    assert vgs_at == pytest.approx(0.405, abs=1e-9)
    assert vt == pytest.approx(0.405 - 2 / slope, abs=1e-9)
    assert kp == pytest.approx(slope**2 * target / (2 * ASPECT), rel=1e-9)


def test_local_fit_rejects_bad_sweeps():
    vgs = np.arange(0.6, 1.5, 0.01)
    current, gm = square_law(vgs)
    target = current[40]

    bent = current.copy()
    bent[50] = bent[48]
    with pytest.raises(fit.FitError, match="strictly increasing"):
        fit.local_square_law(vgs, bent, gm, target, ASPECT)

    spoiled = gm.copy()
    spoiled[10] = np.nan
    with pytest.raises(fit.FitError, match="NaN"):
        fit.local_square_law(vgs, current, spoiled, target, ASPECT)

    with pytest.raises(fit.FitError, match="at least 3 needed"):
        fit.local_square_law(vgs[:2], current[:2], gm[:2], current[1], ASPECT)

    with pytest.raises(fit.FitError, match="outside the sweep"):
        fit.local_square_law(vgs, current, gm, 2 * current[-1], ASPECT)


# body effect

VSB = np.arange(0.0, 2.01, 0.25)


@pytest.mark.parametrize("pinned", [True, False])
def test_body_recovered(pinned):
    result = fit.fit_body(VSB, body_threshold(VSB), vt0=VT if pinned else None)
    assert within(result["gamma"], GAMMA, 0.02)
    assert within(result["phi2"], PHI2, 0.05)
    assert result["vt0"] == pytest.approx(VT, abs=1e-3)
    assert result["rms"] < 1e-4


def test_flipped_gamma_caught():
    result = fit.fit_body(VSB, body_threshold(VSB, gamma=-GAMMA), vt0=VT)
    assert not within(result["gamma"], GAMMA, 0.02)
    assert result["gamma"] < 0


def test_body_rejects_bad_sweeps():
    with pytest.raises(fit.FitError, match="at least 3 needed"):
        fit.fit_body([0.0, 0.5], body_threshold([0.0, 0.5]))
    with pytest.raises(fit.FitError, match="distinct Vsb"):
        fit.fit_body([0.0, 0.5, 0.5], body_threshold([0.0, 0.5, 0.5]))
    with pytest.raises(fit.FitError, match="none negative"):
        fit.fit_body(-VSB, body_threshold(VSB))


# output conductance

VDS = np.arange(0.9, 1.101, 0.05)


def test_lambda_recovered():
    current = 20e-6 * (1 + LAMBDA * VDS)
    expected = LAMBDA / (1 + LAMBDA * 1.0)
    assert within(fit.fit_lambda(VDS, current, 1.0), expected, 0.02)


def test_double_lambda_caught():
    current = 20e-6 * (1 + 2 * LAMBDA * VDS)
    assert not within(fit.fit_lambda(VDS, current, 1.0), LAMBDA / (1 + LAMBDA), 0.02)


def test_lambda_rejects_bad_sweeps():
    with pytest.raises(fit.FitError, match="distinct Vds"):
        fit.fit_lambda([1.0, 1.0, 1.0], [1e-6, 1e-6, 1e-6], 1.0)
    with pytest.raises(fit.FitError, match="outside the sweep"):
        fit.fit_lambda(VDS, 20e-6 * (1 + LAMBDA * VDS), 2.0)


# whole sweeps of a synthetic device

def synthetic_sweeps():
    vgs = fit.grid(*fit.VGS_SWEEP)
    vsb = fit.grid(*fit.VSB_SWEEP)
    vds = fit.grid(*fit.VDS_SWEEP)
    current = np.empty((len(vsb), len(vgs)))
    gm = np.empty_like(current)
    for index, threshold in enumerate(body_threshold(vsb)):
        current[index], gm[index] = square_law(vgs, vt=threshold)
    saturated = square_law(vgs)[0]
    drain_current = np.array([saturated * (1 + LAMBDA * value) for value in vds])
    return vgs, current, gm, vsb, drain_current / (1 + LAMBDA * 1.0), vds


def test_sweeps_recovered():
    rows = fit.fit_sweeps(*synthetic_sweeps(), ASPECT, densities=[1e-7, 1e-6, 1e-5])
    for row in rows:
        assert within(row["kp"], KP, 0.01)
        assert within(row["vt"], VT, 0.01)
        assert within(row["gamma"], GAMMA, 0.03)
        assert within(row["lambda_"], LAMBDA / (1 + LAMBDA), 0.03)
        assert all(within(value, KP, 0.01) for value in row["kp_vsb"])
        assert row["gm_id"] == pytest.approx(math.sqrt(2 * KP * ASPECT / (row["density"] * ASPECT)),
                                             rel=0.01)


def write_wrdata(path, names, columns):
    lines = [" ".join(["v-sweep", *names])]
    lines += [" ".join(f"{value:.10e}" for value in row) for row in np.column_stack(columns)]
    Path(path).write_text("\n".join(lines) + "\n")


def write_run(folder, device):
    """wrdata files as ngspice writes them for one run, from the synthetic device."""
    polarity = fit.POLARITY[device]
    vgs, current, gm, vsb, drain_current, vds = synthetic_sweeps()
    scale_body = np.tile(polarity * vgs, len(vsb))
    scale_drain = np.tile(polarity * vgs, len(vds))
    folder.mkdir(parents=True, exist_ok=True)
    write_wrdata(folder / "body.txt", ["i(vds)", f"@{fit.instance(device)}[gm]"],
                 [scale_body, -polarity * current.ravel(), gm.ravel()])
    write_wrdata(folder / "drain.txt", ["i(vds)"], [scale_drain, -polarity * drain_current.ravel()])


@pytest.mark.parametrize("device", ["sg13_hv_nmos", "sg13_hv_pmos"])
def test_run_files_recovered(tmp_path, device):
    write_run(tmp_path, device)
    rows = fit.fit_sweeps(*fit.read_run(tmp_path, device), ASPECT, densities=[1e-6])
    assert within(rows[0]["kp"], KP, 0.01)
    assert within(rows[0]["vt"], VT, 0.01)


def test_swapped_polarity_fails(tmp_path):
    write_run(tmp_path, "sg13_hv_nmos")
    (tmp_path / "body.txt").write_text((tmp_path / "body.txt").read_text().replace(
        "nsg13_hv_nmos", "nsg13_hv_pmos"))
    with pytest.raises(fit.FitError, match="Vgs column"):
        fit.read_run(tmp_path, "sg13_hv_pmos")


# missing and garbled simulator output

NAMES = ["i(vds)", "@n.xm1.nsg13_hv_nmos[gm]"]


def good_sweep(path):
    vgs = np.linspace(0, 1, 5)
    write_wrdata(path, NAMES, [vgs, -1e-6 * vgs, 1e-5 * vgs])


def test_missing_output(tmp_path):
    with pytest.raises(fit.FitError, match="ngspice wrote no data file"):
        fit.read_sweep(tmp_path / "body.txt", NAMES, 5)


@pytest.mark.parametrize("spoil, message", [
    (lambda text: text.replace("2.5000000000e-01", "abc", 1), "not a number"),
    (lambda text: text.replace("-2.5000000000e-07", "nan", 1), "NaN"),
    (lambda text: text[:text.rindex("\n", 0, -1)], "4 data rows, expected 5"),
    (lambda text: text[:-20], "fields, expected 3"),
    (lambda text: text.replace("i(vds)", "v(d)"), "columns"),
    (lambda text: "", "empty"),
])
def test_garbled_output(tmp_path, spoil, message):
    path = tmp_path / "body.txt"
    good_sweep(path)
    assert len(fit.read_sweep(path, NAMES, 5)) == 5
    path.write_text(spoil(path.read_text()))
    with pytest.raises(fit.FitError, match=message):
        fit.read_sweep(path, NAMES, 5)


def test_run_without_data_names_the_run(tmp_path, monkeypatch):
    monkeypatch.setattr(fit.ngspice, "run", lambda deck, folder, name: [("body_points", 1.0)])
    with pytest.raises(fit.FitError, match=r"run tt_sg13_hv_nmos_l2um: .*no data file"):
        fit.fit_device("tt", "sg13_hv_nmos", 2.0, tmp_path)


def test_command_fails_without_ngspice(tmp_path):
    out = tmp_path / "table.csv"
    result = subprocess.run(
        [sys.executable, str(ROOT / "sizing" / "fit.py"), "--out", str(out),
         "--rundir", str(tmp_path / "runs"), "--jobs", "1"],
        capture_output=True, text=True, env={**os.environ, "PATH": str(tmp_path)}, timeout=120)
    assert result.returncode != 0
    assert "run tt_sg13_hv_nmos_l0.5um" in result.stderr
    assert "ngspice is not on the PATH" in result.stderr
    assert not out.exists()


# table and lookup

def synthetic_rows():
    """Rows whose values are linear in log l and log density, so lookup is exact."""
    rows = []
    for device in fit.POLARITY:
        for length in (0.5, 1.0, 2.0):
            for density in (1e-8, 1e-7, 1e-6):
                kp = 50e-6 * (density / 1e-7) ** 0.3 * length**-0.1
                rows.append({
                    "device": device, "corner": "tt", "l_um": length, "density": density,
                    "kp": kp, "vt": 0.5 + 0.01 * math.log(density / 1e-7) + 0.02 * math.log(length),
                    "gamma": 0.6, "phi2": 0.8, "lambda_": 0.1 / length, "vgs": 0.7, "gm_id": 15.0,
                    "body_rms": 1e-4, "kp_vsb": kp * np.exp(0.1 * fit.VSB_GRID),
                })
    return rows


def test_lookup_exact(tmp_path):
    path = tmp_path / "table.csv"
    fit.write_table(path, synthetic_rows(), "python3 sizing/fit.py --out table.csv")
    assert path.read_text().startswith("# Generated by sizing/fit.py, do not edit by hand.")
    table = fit.load_table(path)
    point = fit.lookup(table, "sg13_hv_nmos", "tt", 0.7, 3e-7, vsb=0.6)
    kp = 50e-6 * 3**0.3 * 0.7**-0.1
    assert point["kp"] == pytest.approx(kp * math.exp(0.06), rel=1e-4)
    assert point["vt"] == pytest.approx(0.5 + 0.01 * math.log(3) + 0.02 * math.log(0.7), abs=1e-6)
    assert point["lambda_"] == pytest.approx(0.1 / 0.7, rel=1e-4)
    assert point["gamma"] == pytest.approx(0.6)
    assert fit.lookup(table, "sg13_hv_nmos", "tt", 0.7, 3e-7)["kp"] == pytest.approx(kp, rel=1e-4)


def test_lookup_independent_of_row_order(tmp_path):
    forward, backward = tmp_path / "forward.csv", tmp_path / "backward.csv"
    fit.write_table(forward, synthetic_rows(), "forward")
    fit.write_table(backward, synthetic_rows()[::-1], "backward")
    for length, density in ((0.6, 2e-8), (1.7, 5e-7)):
        first = fit.lookup(fit.load_table(forward), "sg13_hv_pmos", "tt", length, density)
        second = fit.lookup(fit.load_table(backward), "sg13_hv_pmos", "tt", length, density)
        assert first == pytest.approx(second, rel=1e-12)


def test_lookup_out_of_range(tmp_path):
    path = tmp_path / "table.csv"
    fit.write_table(path, synthetic_rows(), "range")
    table = fit.load_table(path)
    with pytest.raises(fit.FitError, match="density 2e-06 A per square is outside the fit table"):
        fit.lookup(table, "sg13_hv_nmos", "tt", 1.0, 2e-6)
    with pytest.raises(fit.FitError, match=r"l 2e-06 um is outside the fit table \(0.5 to 2\)"):
        fit.lookup(table, "sg13_hv_nmos", "tt", 2e-6, 1e-7)
    with pytest.raises(fit.FitError, match="vsb 2.5 V is outside"):
        fit.lookup(table, "sg13_hv_nmos", "tt", 1.0, 1e-7, vsb=2.5)
    with pytest.raises(fit.FitError, match="no fit for sg13_hv_nmos at ss_hot"):
        fit.lookup(table, "sg13_hv_nmos", "ss_hot", 1.0, 1e-7)


def test_missing_table(tmp_path):
    with pytest.raises(fit.FitError, match="no fit table"):
        fit.load_table(tmp_path / "absent.csv")


@pytest.mark.parametrize("spoil, message", [
    (lambda lines: lines[:3] + [lines[3].replace("0.5,", "half,", 1)] + lines[4:], "not numeric"),
    (lambda lines: lines[:3] + [lines[3].replace(",0.6,", ",nan,", 1)] + lines[4:], "NaN"),
    (lambda lines: lines[:-1] + [lines[-1][:30]], "fields, expected"),
    (lambda lines: lines[:-1], "not a full l by density grid"),
    (lambda lines: lines[:2] + [lines[2].replace("kp,", "k,")] + lines[3:], "header"),
    (lambda lines: [line.replace("sg13_hv_pmos", "nokit_pmos") for line in lines], "nokit_pmos"),
])
def test_garbled_table(tmp_path, spoil, message):
    path = tmp_path / "table.csv"
    fit.write_table(path, synthetic_rows(), "garbled")
    lines = path.read_text().splitlines()
    path.write_text("\n".join(spoil(lines)) + "\n")
    with pytest.raises(fit.FitError, match=message):
        fit.load_table(path)


# live ngspice

def test_measure_point_matches_operating_point(tmp_path):
    # gm/Id 12.9 at tt from the tool notes (the kit)
    point = fit.measure_point("sg13_hv_nmos", "tt", 100.0, 2.0, 35e-6, vsb=0.55, vds=1.0,
                              folder=tmp_path / "point")
    assert point["id"] == pytest.approx(35e-6, rel=1e-6)
    assert point["gm_id"] == pytest.approx(12.9, abs=0.1)
    assert point["vov"] == pytest.approx(2 / point["gm_id"], rel=1e-9)

    deck = f"""* gm at a fixed gate voltage
{ngspice.header("tt")}
XM1 d g 0 b sg13_hv_nmos w=100u l=2u ng=1 $ pair-sized device
Vgs g 0 {point["vgs"]:.10f}
Vds d 0 1.0
Vbs b 0 -0.55
.option reltol=1e-6 abstol=1e-15 vntol=1e-9
.control
op
let gm = @n.xm1.nsg13_hv_nmos[gm]
let drain = -i(vds)
print gm drain
.endc
.end
"""
    figures = ngspice.as_dict(ngspice.run(deck, tmp_path / "check", name="check"))
    assert figures["drain"][0] == pytest.approx(35e-6, rel=1e-3)
    assert point["gm"] == pytest.approx(figures["gm"][0], rel=0.01)


def test_one_run_predicts_gm(tmp_path):
    rows = fit.fit_device("tt", "sg13_hv_nmos", 2.0, tmp_path)
    row = rows[8]
    current = row["density"] * fit.WIDTH / 2.0
    point = fit.measure_point("sg13_hv_nmos", "tt", fit.WIDTH, 2.0, current,
                              folder=tmp_path / "point")
    predicted = math.sqrt(2 * row["kp"] * fit.WIDTH / 2.0 * current)
    assert predicted == pytest.approx(point["gm"], rel=0.01)
    assert row["vt"] + 2 * current / predicted == pytest.approx(point["vgs"], abs=1e-3)
