import math
import os
import subprocess
import sys
from pathlib import Path

import numpy as np
import pytest

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT))

from measure import MeasureError  # noqa: E402
from model import bench, mc, noise  # noqa: E402
from model import offset as model_offset  # noqa: E402
from model import residue  # noqa: E402
from model.offset import ModelError, Sensitivity  # noqa: E402
from sim import netlist, ngspice  # noqa: E402

CASES = ROOT / "tests" / "cases"
AMP = CASES / "model_amp.sp"
AMP_UNKNOWN = CASES / "model_amp_unknown.sp"
DRAWS = CASES / "model_draws.txt"
NOISE = CASES / "model_noise.txt"
CELLS = ROOT / "cells"
LEAVES = ["bias.sp", "stage2.sp", "testnet.sp", "lvlshift.sp", "shifter.sp", "dvdd_detect.sp", "majtrim.sp"]

# roles of the small buffer, which has no DAC, ncas stack or test network
AMP_ROLES = ["pair_inn", "pair_inp", "input_cascode_inn", "input_cascode_inp", "tracking_diode", "tracking_source",
             "tail", "load_inn", "load_inp", "load_cascode_inn", "load_cascode_inp", "bias_diode", "ptrack_sink",
             "ptrack_diode", "pcas_sink", "pcas_diode", "stage2_driver", "stage2_sink"]


def amp_devices(path=AMP):
    return bench.amplifier_devices([path])


def amp_roles():
    return model_offset.find_roles(amp_devices(), required=AMP_ROLES)


# roles

def test_roles_of_the_schematic_and_the_flat_core_agree():
    schematic = bench.amplifier_devices([CELLS / name for name in ["core.sp", "stage1.sp", "trimdac.sp"] + LEAVES])
    flat = bench.amplifier_devices([CASES / "core_flat.sp"] + [CELLS / name for name in LEAVES])
    areas = {}
    for found in (schematic, flat):
        roles = model_offset.find_roles(found)
        areas[len(areas)] = {role.name: sum(device.w * device.l for device in role.devices)
                             for role in roles if not role.name.startswith("dummy")}
    assert areas[0].keys() == areas[1].keys()
    for name, area in areas[0].items():
        assert areas[1][name] == pytest.approx(area, rel=1e-6), name
    assert len(model_offset.find_roles(flat)[0].devices) == 3


def test_every_device_of_the_whole_amplifier_has_one_role():
    found = bench.amplifier_devices(bench.schematic_files())
    roles = model_offset.find_roles(found)
    placed = [device.name for role in roles for device in role.devices]
    assert sorted(placed) == sorted(device.name for device in found)
    names = [role.name for role in roles]
    assert names[:2] == ["pair_inn", "pair_inp"]


def test_unknown_device_fails():
    with pytest.raises(ModelError, match="no role"):
        model_offset.find_roles(amp_devices(AMP_UNKNOWN), required=AMP_ROLES)


def test_missing_role_fails():
    with pytest.raises(ModelError, match="dac_unit5"):
        model_offset.find_roles(amp_devices())


def test_finger_weights_follow_w_over_l():
    wide = netlist.Device("a", "sg13_hv_nmos", "d", "g", "s", "0", 2e-6, 1e-6, 1, "n.a")
    narrow = netlist.Device("b", "sg13_hv_nmos", "d", "g", "s", "0", 2e-6, 2e-6, 1, "n.b")
    role = model_offset.Role("pair", (wide, narrow))
    assert role.weights() == pytest.approx([2 / 3, 1 / 3])
    draws = {"a": model_offset.Draw(3e-3, 1.0, 2e-6, 1e-6), "b": model_offset.Draw(0.0, 1.003, 2e-6, 2e-6)}
    vt, beta = model_offset.role_deviations([role], draws)["pair"]
    assert vt == pytest.approx(2e-3)
    assert beta == pytest.approx(1e-3)


# draws and the model, without a simulation

def test_draws_give_the_known_offset():
    devices = amp_devices()
    roles = amp_roles()
    draws = model_offset.read_draws(DRAWS.read_text(), devices)
    deviations = model_offset.role_deviations(roles, draws)
    assert deviations["pair_inn"] == pytest.approx((2e-3, 0.0), abs=1e-12)
    assert deviations["pair_inp"] == pytest.approx((-0.5e-3, 0.0), abs=1e-12)
    assert deviations["load_inn"] == pytest.approx((0.0, 1e-3), abs=1e-12)
    assert deviations["load_inp"] == pytest.approx((0.0, 2e-3), abs=1e-12)

    sensitivities = {role.name: Sensitivity(0.0, 0.0) for role in roles}
    sensitivities["pair_inn"] = Sensitivity(1.0, -0.066)
    sensitivities["pair_inp"] = Sensitivity(-1.0, 0.066)
    sensitivities["load_inn"] = Sensitivity(-0.4, 0.07)
    sensitivities["load_inp"] = Sensitivity(0.4, -0.07)
    expected = 1e-4 + 2e-3 + 0.5e-3 + 0.07e-3 - 0.14e-3
    assert model_offset.offset(1e-4, sensitivities, deviations) == pytest.approx(expected, rel=1e-9)


def test_missing_draw_fails():
    text = "\n".join(line for line in DRAWS.read_text().splitlines() if "xmc4" not in line or "[factuo]" not in line)
    with pytest.raises(ModelError, match="xmc4"):
        model_offset.read_draws(text, amp_devices())


def test_garbled_operating_point_fails():
    text = DRAWS.read_text().replace("[delvto] = 2.0000000000e-03", "[delvto] = 2.00000.0000e-03")
    with pytest.raises(ModelError, match="no number"):
        model_offset.read_draws(text, amp_devices())
    with pytest.raises(ModelError, match="not finite"):
        model_offset.read_draws(DRAWS.read_text().replace("= 2.0000000000e-03", "= nan"), amp_devices())


def test_role_without_sensitivity_fails():
    roles = amp_roles()
    deviations = model_offset.role_deviations(roles, model_offset.read_draws(DRAWS.read_text(), amp_devices()))
    sensitivities = {role.name: Sensitivity(0.0, 0.0) for role in roles[1:]}
    with pytest.raises(ModelError, match="pair_inn"):
        model_offset.offset(0.0, sensitivities, deviations)


# the small buffer in ngspice

@pytest.fixture(scope="module")
def small_buffer(tmp_path_factory):
    folder = tmp_path_factory.mktemp("model_amp")
    header = folder / "header.spice"
    header.write_text(ngspice.header("tt") + ".param dvdd=1.2\n")
    devices = amp_devices()
    roles = amp_roles()
    amplifier = bench.Amplifier([f".include {header}", f".include {AMP}"], folder, temp_c=27, nodesets="")
    amplifier.nominal(devices)
    systematic, sensitivities = model_offset.measure_sensitivities(amplifier, roles)
    yield amplifier, devices, roles, systematic, sensitivities
    amplifier.session.close()


@pytest.mark.parametrize("role, index, expected_sign", [("pair_inn", 0, 1), ("pair_inp", 1, -1)])
def test_one_pair_device_gives_its_sensitivity_times_its_draw(small_buffer, role, index, expected_sign):
    amplifier, devices, roles, systematic, sensitivities = small_buffer
    side = {item.name: item for item in roles}[role]
    shifted = side.devices[index]
    draw = 2e-3
    amplifier.alter([(shifted, "delvto", draw)])
    try:
        transistors = amplifier.offset()
        draws = model_offset.draws_from(amplifier.values(model_offset.draw_vectors(devices)), devices)
    finally:
        amplifier.alter([(shifted, "delvto", 0.0)])
    model = model_offset.offset(systematic, sensitivities, model_offset.role_deviations(roles, draws))

    # a unity-gain buffer moves its output by the pair's threshold shift
    assert sensitivities[role].vt == pytest.approx(expected_sign, abs=0.03)
    weight = side.weights()[index]
    assert model - systematic == pytest.approx(sensitivities[role].vt * weight * draw, rel=0.01)
    assert math.copysign(1, model - systematic) == expected_sign
    assert model - systematic == pytest.approx(transistors - systematic, rel=0.01)


def test_noise_of_the_small_buffer_by_role(tmp_path):
    header = tmp_path / "header.spice"
    header.write_text(ngspice.header("tt") + ".param dvdd=1.2\n")
    referred, total = noise.run([f".include {header}", f".include {AMP}"], [AMP], tmp_path, required=AMP_ROLES,
                                nodesets="")
    assert math.sqrt(sum(value ** 2 for value in referred.values())) == pytest.approx(total, rel=1e-3)
    assert referred["xdut.xrz"] > 0
    largest = sorted(referred, key=referred.get)[-2:]
    assert set(largest) == {"pair_inn", "pair_inp"}


# the bench's failures

def run_bench(environment):
    return subprocess.run([sys.executable, str(ROOT / "model" / "bench.py")], cwd=ROOT, capture_output=True,
                          text=True, env=environment, timeout=120)


def test_bench_fails_on_a_device_without_role(tmp_path):
    (tmp_path / "header.spice").write_text(ngspice.header("tt") + ".param dvdd=1.2\n")
    result = run_bench({**os.environ, "SIGNOFF_HEADER": str(tmp_path / "header.spice"),
                        "SIGNOFF_NETLIST": str(AMP_UNKNOWN), "SIGNOFF_DIR": str(tmp_path / "run")})
    assert result.returncode != 0
    assert "model:" in result.stderr and "no role" in result.stderr
    assert "agreement_uv" not in result.stdout


def test_bench_fails_outside_signoff():
    result = run_bench({key: value for key, value in os.environ.items() if not key.startswith("SIGNOFF_")})
    assert result.returncode != 0
    assert "SIGNOFF_HEADER" in result.stderr


def test_failed_simulation_fails(tmp_path):
    # nokit is no kit on this machine, so the models are missing and ngspice stops
    (tmp_path / "header.spice").write_text(ngspice.header("tt").replace("ihp-sg13g2", "nokit"))
    with pytest.raises(ngspice.SimError):
        bench.Amplifier([f".include {tmp_path / 'header.spice'}", f".include {AMP}"], tmp_path, nodesets="")


# trim

def test_step_is_twice_the_unit_current_over_gm1():
    units = [1e-9] * 31 + [-2e-9] * 16
    step = residue.step_of(units, [2e-4, 3e-4], [-5e-4])
    assert step.unit_current == pytest.approx(63e-9 / 63)
    assert step.gm1 == pytest.approx(5e-4)
    assert step.step == pytest.approx(2 * 1e-9 / 5e-4)


def test_step_without_units_fails():
    with pytest.raises(ModelError):
        residue.step_of([], [1e-4], [1e-4])
    with pytest.raises(ModelError):
        residue.step_of([1e-9, float("nan")], [1e-4], [1e-4])


def test_direction_in_both_orders():
    up = {"dac_unit5": Sensitivity(-0.03, 4e-3), "dac_unit4": Sensitivity(0.01, -2e-3)}
    down = {"dac_unit5": Sensitivity(0.03, -4e-3), "dac_unit4": Sensitivity(-0.01, 2e-3)}
    assert residue.direction(up) == 1
    assert residue.direction(down) == -1
    with pytest.raises(ModelError):
        residue.direction({"dac_unit5": Sensitivity(0, 4e-3), "dac_unit4": Sensitivity(0, 2e-3)})


def test_chosen_code_is_the_nearest():
    assert residue.chosen_code(1.1e-3, 0.25e-3, 1) == 28
    assert residue.chosen_code(0.9e-3, 0.25e-3, 1) == 28
    assert residue.chosen_code(-1.2e-3, 0.25e-3, 1) == 37
    assert residue.chosen_code(20e-3, 0.25e-3, 1) == 0


def test_chosen_code_refuses_a_dac_that_runs_the_other_way():
    with pytest.raises(ModelError, match="lowers"):
        residue.chosen_code(1.1e-3, 0.25e-3, -1)


def test_held_offset_follows_the_step_drift():
    held = residue.held([1.0e-3, 1.0e-3], [0.25e-3, 0.3e-3], 1, 28)
    assert held == pytest.approx([0.0, -0.2e-3])


# Monte Carlo

def test_kit_constants_are_the_kits():
    constants = mc.kit_constants()
    assert constants[("hv", "nmos")]["delvto"] == pytest.approx(7e-3)
    assert constants[("hv", "nmos")]["factuo"] == pytest.approx(5e-3)
    assert constants[("hv", "pmos")]["delvto"] == pytest.approx(4.5e-3)
    assert constants[("hv", "pmos")]["factuo"] == pytest.approx(4e-3)


def test_missing_or_garbled_kit_file_fails(tmp_path):
    with pytest.raises(MeasureError, match="missing"):
        mc.kit_constants({"hv": tmp_path / "none.lib"})
    garbled = tmp_path / "garbled.lib"
    garbled.write_text(".param sg13g2_hv_nmos_delvto_mm = 0.007\n.param sg13g2_hv_nmos_factuo_mm = 0,005\n")
    with pytest.raises(MeasureError):
        mc.kit_constants({"hv": garbled})


def test_drawn_sigma_follows_the_area():
    device = netlist.Device("a", "sg13_hv_nmos", "d", "g", "s", "0", 4e-6, 1e-6, 1, "n.a")
    constants = {("hv", "nmos"): {"delvto": 7e-3, "factuo": 5e-3, "dw": 3e-9, "dl": 3e-9}}
    vt, beta = mc.draw_parts([device], constants, 40000, np.random.default_rng(5))
    assert np.std(vt) == pytest.approx(3.5e-3, rel=0.03)
    assert np.std(beta) == pytest.approx(math.hypot(2.5e-3, 3e-9 / 4e-6, 3e-9 / 1e-6), rel=0.03)


def test_worst_held_in_both_orders():
    assert mc.worst_held([[1e-4, -3e-4], [-3e-4, 1e-4]]) == pytest.approx([3e-4, 3e-4])
    with pytest.raises(MeasureError):
        mc.worst_held([[1e-4, float("nan")]])
    with pytest.raises(MeasureError):
        mc.worst_held(np.zeros((3, 0)))


# noise

def test_noise_by_role_known_answer():
    devices = amp_devices()
    referred, total = noise.by_role(noise.read_noise(NOISE.read_text()), devices, amp_roles(), ["xdut.xrz"])
    assert total == pytest.approx(math.sqrt(19.17e-16) / 0.5, rel=1e-6)
    assert referred["pair_inn"] == pytest.approx(6e-8, rel=1e-6)
    assert referred["pair_inp"] == pytest.approx(math.sqrt(8e-16) / 0.5, rel=1e-6)
    assert referred["xdut.xrz"] == pytest.approx(2e-9, rel=1e-6)
    assert referred["rsource"] == pytest.approx(8e-9, rel=1e-6)


def test_noise_that_does_not_add_up_fails():
    text = NOISE.read_text().replace("onoise_spectrum = 4.3783558558e-08", "onoise_spectrum = 5.0e-08")
    with pytest.raises(ModelError, match="adds up"):
        noise.by_role(noise.read_noise(text), amp_devices(), amp_roles(), ["xdut.xrz"])


def test_silent_poly_resistor_fails():
    text = NOISE.read_text().replace("onoise_n.xdut.xrz.nr1 = 1.0000000000e-09", "onoise_n.xdut.xrz.nr1 = 0.0")
    text = text.replace("nr1_body thermal noise = 1.0000000000e-09", "nr1_body thermal noise = 0.0")
    text = text.replace("onoise_rsource = 4.0000000000e-09", "onoise_rsource = 4.1231056256e-09")
    with pytest.raises(ModelError, match="make no noise"):
        noise.by_role(noise.read_noise(text), amp_devices(), amp_roles(), ["xdut.xrz"])


def test_garbled_noise_fails():
    with pytest.raises(ModelError, match="no number"):
        noise.read_noise(NOISE.read_text().replace("= 3.0000000000e-08", "= 3.0e-0x", 1))
    with pytest.raises(ModelError, match="inoise_spectrum"):
        noise.read_noise("\n".join(line for line in NOISE.read_text().splitlines() if "inoise" not in line))
