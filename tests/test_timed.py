import sys
from pathlib import Path

import numpy as np
import pytest

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT))

from measure import MeasureError  # noqa: E402
from trim import procedure, timed  # noqa: E402
from trim.production import BENCH  # noqa: E402

HALF = 1.65


def ramp(start, stop, low, high, begin=0.0, end=3e-3, points=3001):
    """tout moving linearly from low at start to high at stop, flat outside."""
    moments = np.linspace(begin, end, points)
    return moments, np.interp(moments, [start, stop], [low, high])


# last crossing

def test_rising_crossing_at_its_known_time():
    # 0 to 3.3 V over 1 to 2 ms crosses mid-supply at 1.5 ms
    moments, tout = ramp(1e-3, 2e-3, 0.0, 3.3)
    assert timed.last_crossing(moments, tout, HALF, 0.5e-3, 3e-3) == pytest.approx(1.0e-3, abs=1e-9)


def test_falling_crossing_at_its_known_time():
    # 3.3 to 0 V over 0.2 to 0.6 ms crosses mid-supply at 0.4 ms
    moments, tout = ramp(0.2e-3, 0.6e-3, 3.3, 0.0)
    assert timed.last_crossing(moments, tout, HALF, 0.1e-3, 3e-3) == pytest.approx(0.3e-3, abs=1e-9)


def test_the_last_of_several_crossings_counts():
    # up at 0.5 ms, down at 1.5 ms, up again at 2.5 ms, in both orders of direction
    moments = np.linspace(0, 3e-3, 3001)
    tout = HALF - np.cos(2 * np.pi * moments / 2e-3)
    assert timed.last_crossing(moments, tout, HALF, 0, 3e-3) == pytest.approx(2.5e-3, abs=1e-8)
    assert timed.last_crossing(moments, 2 * HALF - tout, HALF, 0, 2e-3) == pytest.approx(1.5e-3, abs=1e-8)


def test_crossings_outside_the_window_do_not_count():
    moments, tout = ramp(1e-3, 2e-3, 0.0, 3.3)
    assert timed.last_crossing(moments, tout, HALF, 1.6e-3, 3e-3) is None
    assert timed.last_crossing(moments, tout, HALF, 0, 1.4e-3) is None


def test_a_rail_held_over_the_window_has_no_crossing():
    moments = np.linspace(0, 3e-3, 11)
    assert timed.last_crossing(moments, np.full(11, 3.28), HALF, 0, 3e-3) is None
    assert timed.last_crossing(moments, np.full(11, 0.02), HALF, 0, 3e-3) is None


def test_a_crossing_between_two_coarse_points_is_interpolated():
    moments = np.array([0.0, 1e-3, 2e-3, 3e-3])
    tout = np.array([0.0, 0.0, 3.3, 3.3])
    assert timed.last_crossing(moments, tout, HALF, 0.25e-3, 3e-3) == pytest.approx(1.25e-3, abs=1e-12)


@pytest.mark.parametrize("start, end", [(-1e-3, 2e-3), (1e-3, 4e-3), (2e-3, 1e-3)])
def test_a_window_off_the_waveform_fails(start, end):
    moments, tout = ramp(1e-3, 2e-3, 0.0, 3.3)
    with pytest.raises(MeasureError):
        timed.last_crossing(moments, tout, HALF, start, end)


def test_a_garbled_waveform_fails():
    moments, tout = ramp(1e-3, 2e-3, 0.0, 3.3)
    with pytest.raises(MeasureError):
        timed.last_crossing(moments, tout[:-1], HALF, 0, 3e-3)
    with pytest.raises(MeasureError):
        timed.last_crossing(moments, np.where(moments > 1.2e-3, np.nan, tout), HALF, 0, 3e-3)
    with pytest.raises(MeasureError):
        timed.last_crossing(moments[::-1], tout, HALF, 0, 3e-3)
    with pytest.raises(MeasureError):
        timed.last_crossing([], [], HALF, 0, 3e-3)


# window from wrdata

def write_window(path, moments, tout):
    lines = ["time v(tout)"] + [f"{moment:.9e} {value:.9e}" for moment, value in zip(moments, tout)]
    path.write_text("\n".join(lines) + "\n")


def test_window_reading_and_crossing(tmp_path):
    moments, tout = ramp(1.2e-3, 1.4e-3, 3.3, 0.0, end=3.2e-3, points=3201)
    write_window(tmp_path / "window.txt", moments, tout)
    reading, crossing, reached = timed.read_window(tmp_path / "window.txt", 0.1e-3, 3.1e-3, HALF)
    assert reading == pytest.approx(-HALF, abs=1e-6)
    assert crossing == pytest.approx(1.2e-3, abs=1e-9)
    assert reached == pytest.approx(3.2e-3)


def test_window_cut_short_fails(tmp_path):
    moments, tout = ramp(1.2e-3, 1.4e-3, 3.3, 0.0, end=2e-3)
    write_window(tmp_path / "window.txt", moments, tout)
    with pytest.raises(MeasureError):
        timed.read_window(tmp_path / "window.txt", 0.1e-3, 3.1e-3, HALF)


def test_window_file_missing_or_garbled_fails(tmp_path):
    with pytest.raises(MeasureError):
        timed.read_window(tmp_path / "absent.txt", 0, 3e-3, HALF)
    (tmp_path / "wrong.txt").write_text("time v(out)\n0 1\n3e-3 1\n")
    with pytest.raises(MeasureError):
        timed.read_window(tmp_path / "wrong.txt", 0, 3e-3, HALF)
    (tmp_path / "text.txt").write_text("time v(tout)\n0 1\n3e-3 nan\n")
    with pytest.raises(MeasureError):
        timed.read_window(tmp_path / "text.txt", 0, 3e-3, HALF)


# schedule and drivers

def test_windows_last_the_wait_and_do_not_overlap():
    schedule = timed.Schedule()
    assert len(schedule.starts) == procedure.BITS
    for start, end in zip(schedule.starts, schedule.ends):
        assert end - start == pytest.approx(procedure.WAIT_S)
    for end, following in zip(schedule.ends, schedule.starts[1:]):
        assert following > end
    assert schedule.stop > schedule.ends[-1]


def test_drivers_change_only_from_their_own_edge():
    schedule = timed.Schedule(count=2, wait=1e-3, settle=10e-6, gap=5e-6)
    bench, initial = timed.timed_bench(1.2)
    drivers = timed.Drivers(schedule, 1.2, initial)
    drivers.load(0, 32, cmp=True)
    drivers.load(1, 16, cmp=True)

    # times: 0, first edge, second edge
    assert drivers.times == pytest.approx([0, 10e-6, 10.001e-6, 1.015e-3, 1.015001e-3])
    assert drivers.values["code5"] == [1.2, 1.2, 1.2, 1.2, 0.0]
    assert drivers.values["code4"] == [0.0, 0.0, 0.0, 0.0, 1.2]
    assert drivers.values["cmp"] == [0.0, 0.0, 1.2, 1.2, 1.2]
    assert drivers.values["mon"] == [0.0] * 5
    assert drivers.values["fast"] == [0.0] * 5
    assert "alter @vcode4[pwl] = [ 0 0 1e-05 0 1.0001e-05 0 0.001015 0 0.001015001 1.2 ]" in drivers.commands()
    assert "alter @vfast[pwl] = [ 0 0 1e-05 0 1.0001e-05 0 0.001015 0 0.001015001 0 ]" in drivers.commands()


def test_every_load_clears_fast():
    # fast starts high here, so only the loads can bring it down
    schedule = timed.Schedule(count=procedure.BITS, wait=1e-3, settle=10e-6, gap=5e-6)
    initial = dict(timed.timed_bench(1.2)[1], fast=1.2)
    drivers = timed.Drivers(schedule, 1.2, initial)
    for index, code in enumerate((32, 48, 40, 44, 46, 47)):
        drivers.load(index, code, cmp=True)
        assert drivers.values["fast"][2 * index + 2:] == [0.0] * (len(drivers.times) - 2 * index - 2)
    assert drivers.values["fast"] == [1.2, 1.2] + [0.0] * (len(drivers.times) - 2)


def test_a_later_load_leaves_earlier_windows_alone():
    schedule = timed.Schedule(count=3, wait=1e-3, settle=10e-6, gap=5e-6)
    drivers = timed.Drivers(schedule, 1.2, timed.timed_bench(1.2)[1])
    drivers.load(0, 32, cmp=True)
    drivers.load(1, 48, cmp=True)
    drivers.load(2, 40, cmp=True)
    assert drivers.values["code4"] == [0.0, 0.0, 0.0, 0.0, 1.2, 1.2, 0.0]
    assert drivers.values["code3"] == [0.0] * 6 + [1.2]


# bench

def test_bench_drivers_become_pwl_at_the_reset_code():
    bench, initial = timed.timed_bench(1.2)
    assert initial == {"code5": 1.2, "code4": 0.0, "code3": 0.0, "code2": 0.0, "code1": 0.0, "code0": 0.0,
                       "cmp": 0.0, "mon": 0.0, "fast": 0.0}
    assert "Vcode5 drive5 0 pwl(0 1.2)" in bench
    assert "Vcmp drivecmp 0 pwl(0 0)" in bench
    assert "Vfast drivefast 0 pwl(0 0)" in bench
    assert bench.splitlines()[0].startswith("xdut ")
    assert "Vcode5 drive5 0 {dvdd}" not in bench


@pytest.mark.parametrize("driver", ["Vmon drivemon 0 0\n", "Vfast drivefast 0 0\n"])
def test_bench_without_a_driver_fails(driver):
    assert driver in BENCH
    with pytest.raises(MeasureError):
        timed.timed_bench(1.2, BENCH.replace(driver, ""))


def test_bench_with_a_driver_of_unknown_value_fails():
    with pytest.raises(MeasureError):
        timed.timed_bench(1.2, BENCH.replace("Vcode3 drive3 0 0\n", "Vcode3 drive3 0 {low}\n"))


def test_deck_runs_at_the_trim_temperature_with_the_corner_dvdd():
    text = timed.deck("title", "ss_cold", 7, "xdut a b majtrim\n")
    assert f".temp {procedure.TRIM_TEMP_C}\n" in text
    assert ".temp -40" not in text
    assert ".option seed=7" in text
    assert ".param dvdd=1.08" in text
    body = [line for line in text.splitlines() if line and not line.startswith((".", "*", "title"))]
    assert body[0] == "xdut a b majtrim"


def test_pair_draw_found_by_nets():
    assert timed.pair_draw() == "@n.xdut.xcore.x1.xm1.nsg13_hv_nmos[delvto]"
