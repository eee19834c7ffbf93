import math
import sys
from pathlib import Path

import numpy as np
import pytest

sys.path.insert(0, str(Path(__file__).resolve().parents[1]))

from measure import (  # noqa: E402
    MeasureError,
    adjacent_steps,
    overshoot_pct,
    read_figures,
    read_wrdata,
    settled_error_mv,
    settling_time,
    smallest_step,
    transient_fallbacks,
    trim_figures,
    value_at,
    worst_magnitude,
)

STEP = 0.26e-3


def ideal_dac(offset, step=STEP):
    return offset + (np.arange(64) - 31.5) * step


def second_order_step(zeta, time, start, before, after, natural=2 * math.pi * 6e6):
    """Analytic step response of an underdamped second-order system."""
    elapsed = np.clip(time - start, 0, None)
    damped = natural * math.sqrt(1 - zeta**2)
    shape = 1 - np.exp(-zeta * natural * elapsed) * (
        np.cos(damped * elapsed) + zeta / math.sqrt(1 - zeta**2) * np.sin(damped * elapsed))
    return before + (after - before) * shape


def zeta_for(overshoot):
    logarithm = math.log(overshoot / 100)
    return -logarithm / math.sqrt(math.pi**2 + logarithm**2)


# trim figures

def test_ideal_dac_range_and_step():
    figures = trim_figures(ideal_dac(0.1e-3))
    assert figures["step_mv"] == pytest.approx(0.26, abs=1e-9)
    # 31 steps up from code 32, not the 32 steps down to code 0
    assert figures["range_mv"] == pytest.approx(31 * 0.26, abs=1e-9)
    assert figures["carry_step_mv"] == pytest.approx(0.26, abs=1e-9)


def test_range_takes_the_shorter_direction():
    offsets = ideal_dac(0.0)
    offsets[:32] = offsets[32] + (np.arange(32) - 32) * 0.18e-3
    figures = trim_figures(offsets)
    assert figures["range_mv"] == pytest.approx(32 * 0.18, abs=1e-9)
    assert figures["step_mv"] == pytest.approx(0.26, abs=1e-9)


def test_falling_dac_gives_the_same_magnitudes():
    figures = trim_figures(-ideal_dac(0.1e-3, step=0.2e-3))
    assert figures["range_mv"] == pytest.approx(31 * 0.2, abs=1e-9)
    assert figures["step_mv"] == pytest.approx(0.2, abs=1e-9)
    assert figures["carry_step_mv"] == pytest.approx(-0.2, abs=1e-9)


def test_carry_error_is_reported_on_its_own_step():
    offsets = ideal_dac(0.0)
    offsets[32:] += 0.15e-3
    figures = trim_figures(offsets)
    assert figures["carry_step_mv"] == pytest.approx(0.41, abs=1e-9)
    assert figures["carry_below_mv"] == pytest.approx(0.26, abs=1e-9)
    assert figures["carry_above_mv"] == pytest.approx(0.26, abs=1e-9)
    assert figures["step_mv"] == pytest.approx(0.41, abs=1e-9)
    assert adjacent_steps(offsets)[31] == pytest.approx(0.41e-3, abs=1e-12)


def test_reversed_carry_counts_by_magnitude():
    offsets = ideal_dac(0.0)
    offsets[32:] -= 0.7e-3
    figures = trim_figures(offsets)
    assert figures["carry_step_mv"] == pytest.approx(-0.44, abs=1e-9)
    assert figures["step_mv"] == pytest.approx(0.44, abs=1e-9)


# monotonic trim

@pytest.mark.parametrize("step", [0.26e-3, -0.2e-3])
def test_smallest_step_of_an_even_dac_in_either_direction(step):
    assert smallest_step(ideal_dac(0.1e-3, step=step)) == pytest.approx(abs(step), abs=1e-12)
    assert trim_figures(ideal_dac(0.1e-3, step=step))["min_step_mv"] == pytest.approx(1e3 * abs(step), abs=1e-9)


@pytest.mark.parametrize("direction", [1, -1])
def test_a_step_against_the_dac_is_negative(direction):
    # code 40 to 41 goes back by 0.05 mV, the rest runs on at 0.26 mV
    offsets = direction * ideal_dac(0.0)
    offsets[41:] -= direction * 0.31e-3
    assert smallest_step(offsets) == pytest.approx(-0.05e-3, abs=1e-12)
    assert trim_figures(offsets)["step_mv"] == pytest.approx(0.26, abs=1e-9)


def test_the_smallest_of_two_short_steps_counts_in_either_order():
    first, second = ideal_dac(0.0), ideal_dac(0.0)
    first[10:] -= 0.2e-3
    first[50:] -= 0.1e-3
    second[10:] -= 0.1e-3
    second[50:] -= 0.2e-3
    assert smallest_step(first) == pytest.approx(0.06e-3, abs=1e-12)
    assert smallest_step(second) == pytest.approx(0.06e-3, abs=1e-12)


@pytest.mark.parametrize("offsets", [ideal_dac(0.0)[:63], [], np.full(64, np.nan), np.full(64, 1e-3)])
def test_smallest_step_rejects_bad_offsets(offsets):
    with pytest.raises(MeasureError):
        smallest_step(offsets)


@pytest.mark.parametrize("offsets", [ideal_dac(0.0)[:63], [], np.full(64, np.nan)])
def test_trim_figures_reject_bad_offsets(offsets):
    with pytest.raises(MeasureError):
        trim_figures(offsets)


# worst case

@pytest.mark.parametrize("values", [[0.1, -0.3], [-0.3, 0.1], [0.3, -0.1], [-0.1, 0.3]])
def test_worst_magnitude_in_either_order(values):
    assert worst_magnitude(values) == pytest.approx(0.3)


@pytest.mark.parametrize("values", [[], [0.1, float("nan")], [0.1, "0.2"], [float("inf")]])
def test_worst_magnitude_rejects_bad_values(values):
    with pytest.raises(MeasureError):
        worst_magnitude(values)


# step response

@pytest.mark.parametrize("before, after", [(1.4, 1.41), (2.01, 2.0)])
def test_overshoot_of_a_known_second_order_step(before, after):
    time = np.linspace(0, 3e-6, 30001)
    wave = second_order_step(zeta_for(10.0), time, 0.5e-6, before, after)
    assert overshoot_pct(time, wave, 0.5e-6, before, after) == pytest.approx(10.0, abs=0.5)


def test_overshoot_looks_only_inside_its_window():
    time = np.linspace(0, 5e-6, 50001)
    wave = second_order_step(zeta_for(10.0), time, 0.5e-6, 1.4, 1.41)
    wave = wave - second_order_step(zeta_for(25.0), time, 3e-6, 0.0, 0.01)
    up = overshoot_pct(time, wave, 0.5e-6, 1.4, 1.41, t_end=3e-6)
    down = overshoot_pct(time, wave, 3e-6, 1.41, 1.4)
    assert up == pytest.approx(10.0, abs=0.5)
    assert down == pytest.approx(25.0, abs=0.5)


def test_overdamped_step_has_no_overshoot():
    time = np.linspace(0, 3e-6, 3001)
    wave = 1.4 + 0.01 * (1 - np.exp(-time / 0.2e-6))
    assert overshoot_pct(time, wave, 0.0, 1.4, 1.41) == 0.0


def test_overshoot_rejects_a_flat_step():
    time = np.linspace(0, 1e-6, 101)
    with pytest.raises(MeasureError):
        overshoot_pct(time, np.full(101, 1.4), 0.0, 1.4, 1.4)


# settling

@pytest.mark.parametrize("before, after", [(1.4, 1.41), (2.01, 2.0)])
def test_settling_time_of_a_known_exponential(before, after):
    time = np.linspace(0, 3e-6, 30001)
    wave = before + (after - before) * (1 - np.exp(-np.clip(time - 0.5e-6, 0, None) / 0.2e-6))
    expected = 0.2e-6 * math.log(0.01 / 0.1e-3)
    assert settling_time(time, wave, 0.5e-6, after, 0.1e-3) == pytest.approx(expected, rel=1e-3)


def test_settling_time_counts_the_last_exit_from_the_band():
    time = np.linspace(0, 5e-6, 50001)
    wave = 1.41 - 0.01 * np.exp(-time / 0.1e-6) - 0.3e-3 * np.exp(-((time - 2e-6) / 0.1e-6) ** 2)
    settle = settling_time(time, wave, 0.0, 1.41, 0.1e-3)
    dip_end = 2e-6 + 0.1e-6 * math.sqrt(math.log(3))
    assert settle == pytest.approx(dip_end, rel=1e-3)


def test_settling_time_looks_only_inside_its_window():
    time = np.linspace(0, 5e-6, 50001)
    wave = np.where(time < 3e-6, 1.41 - 0.01 * np.exp(-time / 0.1e-6), 1.4)
    assert settling_time(time, wave, 0.0, 1.41, 0.1e-3, t_end=2.9e-6) == pytest.approx(
        0.1e-6 * math.log(100), rel=1e-3)


def test_settling_time_inside_the_band_from_the_start_is_zero():
    time = np.linspace(0, 1e-6, 101)
    assert settling_time(time, np.full(101, 1.41), 0.0, 1.41005, 0.1e-3) == 0.0


def test_settling_time_fails_when_the_window_ends_outside_the_band():
    time = np.linspace(0, 1e-6, 1001)
    wave = 1.41 - 0.01 * np.exp(-time / 0.5e-6)
    with pytest.raises(MeasureError, match="still"):
        settling_time(time, wave, 0.0, 1.41, 0.1e-3)
    with pytest.raises(MeasureError):
        settling_time(time, wave, 0.0, 1.41, 0.0)


def test_settled_error_at_each_window_end():
    time = np.linspace(0, 20e-6, 2001)
    reference = np.where(time < 10e-6, 2.0, 1.4)
    output = reference + np.where(time < 10e-6, 0.3e-3, -0.5e-3)
    errors = settled_error_mv(time, output, reference, [9.99e-6, 20e-6])
    assert errors == pytest.approx([0.3, 0.5], abs=1e-6)


def test_settled_error_rejects_an_end_outside_the_waveform():
    time = np.linspace(0, 1e-6, 11)
    with pytest.raises(MeasureError):
        settled_error_mv(time, time, time, [2e-6])


def test_waveform_with_nan_or_unequal_lengths_fails():
    time = np.linspace(0, 1e-6, 11)
    with pytest.raises(MeasureError):
        value_at(time, np.append(np.zeros(10), np.nan), 0.5e-6)
    with pytest.raises(MeasureError):
        value_at(time, np.zeros(10), 0.5e-6)


# readers

def write(folder, text):
    path = folder / "table.txt"
    path.write_text(text)
    return path


def test_wrdata_columns_by_name(tmp_path):
    path = write(tmp_path, " time v(out) v(inp)\n 0.0 1.5 1.4\n 1e-6 2.0005 2.0\n")
    table = read_wrdata(path, ["time", "v(out)"])
    assert table["v(out)"] == pytest.approx([1.5, 2.0005])
    assert table["time"] == pytest.approx([0.0, 1e-6])


@pytest.mark.parametrize("text, message", [
    ("", "empty"),
    (" code offset\n", "no data"),
    (" 0 1.0e-3\n 1 1.2e-3\n", "no header"),
    (" code offset\n 0 nan\n", "nan"),
    (" code offset\n 0 1.0e-3x\n", "not a number"),
    (" code offset\n 0 1.0e-3\n 1\n", "fields"),
    (" code other\n 0 1.0e-3\n", "no column"),
    (" code offset\n 0 1e-3\n code offset\n 1 2e-3\n", "not a number"),
])
def test_wrdata_garbage_fails(tmp_path, text, message):
    with pytest.raises(MeasureError, match=message):
        read_wrdata(write(tmp_path, text), ["code", "offset"])


def test_wrdata_missing_file_fails(tmp_path):
    with pytest.raises(MeasureError, match="missing"):
        read_wrdata(tmp_path / "absent.txt", ["code"])


def test_figures_in_printed_order():
    text = "noise\noffset = 1.5e-4\nv(b) = 3\noffset = -2.5e-4\nlevel = 1.2\n"
    assert read_figures(text, ["offset", "level"]) == {"offset": [1.5e-4, -2.5e-4], "level": [1.2]}


@pytest.mark.parametrize("text", ["level = 1.2\n", "offset = nan\n", "offset = 1.2.3\n", "offset =\n", ""])
def test_figures_missing_or_garbled_fail(text):
    with pytest.raises(MeasureError):
        read_figures(text, ["offset"])


def test_transient_fallbacks_are_counted(tmp_path):
    log = tmp_path / "run.log"
    log.write_text("Note: Transient op started\nNote: Transient op finished successfully\n" * 3)
    assert transient_fallbacks(log) == 3
    log.write_text("No. of Data Rows : 1\n")
    assert transient_fallbacks(log) == 0
    with pytest.raises(MeasureError, match="missing"):
        transient_fallbacks(tmp_path / "absent.log")
