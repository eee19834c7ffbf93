"""The large-step readers of the fast step and step benches, on waveforms written here."""

import os
import subprocess
import sys
from pathlib import Path

import numpy as np
import pytest

ROOT = Path(__file__).resolve().parent.parent
FAST_POST = ROOT / "benches" / "post" / "fast_step.py"
STEP_POST = ROOT / "benches" / "post" / "step.py"

RAMP = 10e-9


def edge(since, old, new, tau, past=0.0, tail=0.0, slow=20e-6):
    """One edge's response: an exponential, or a 10 ns ramp to `past` beyond
    `new` and an exponential back, plus an optional slow tail from the old side."""
    sign = np.sign(new - old)
    if past:
        response = np.where(since < RAMP, old + (new + sign * past - old) * since / RAMP,
                            new + sign * past * np.exp(-(since - RAMP) / tau))
    else:
        response = new + (old - new) * np.exp(-since / tau)
    return response - sign * tail * np.exp(-since / slow)


def write_wave(path, low, high, up, down, end, tau_up=50e-9, tau_down=80e-9, **shape):
    """Steps from low to high at `up` and back at `down` on a 1 ns grid. shape
    takes past_up, past_down, tail_up and tail_down."""
    time = np.linspace(0, end, int(round(end / 1e-9)) + 1)
    out = np.full_like(time, low)
    rising = (time >= up) & (time <= down)
    out[rising] = edge(time[rising] - up, low, high, tau_up, shape.get("past_up", 0.0), shape.get("tail_up", 0.0))
    falling = time > down
    start = out[rising][-1]
    out[falling] = edge(time[falling] - down, start, low, tau_down, shape.get("past_down", 0.0),
                        shape.get("tail_down", 0.0))
    lines = ["time v(out)"] + [f"{t:.9e} {v:.9e}" for t, v in zip(time, out)]
    path.write_text("\n".join(lines) + "\n")


def write_fast_step(folder, **shape):
    write_wave(folder / "fast_step.txt", 1.4, 2.0, 0.5e-6, 4.5e-6, 8.5e-6, **shape)


def write_step(folder, **shape):
    for name, base in (("step_low.txt", 1.4), ("step_high.txt", 2.0)):
        write_wave(folder / name, base, base + 10e-3, 0.5e-6, 3e-6, 5.5e-6, tau_up=30e-9, tau_down=30e-9)
    write_wave(folder / "large_step.txt", 1.4, 2.0, 0.5e-6, 3e-6, 5.5e-6, **shape)


def run(post, folder):
    return subprocess.run([sys.executable, str(post)], capture_output=True, text=True,
                          env={**os.environ, "SIGNOFF_DIR": str(folder)})


def figures(result, name):
    assert result.returncode == 0, result.stderr
    return [float(line.split("=")[1]) for line in result.stdout.splitlines() if line.startswith(f"{name} =")]


# fast step: settling

def test_settling_of_each_edge(tmp_path):
    write_fast_step(tmp_path)
    result = run(FAST_POST, tmp_path)
    # 0.6 V to 0.1 mV is ln(6000) time constants
    assert np.allclose(figures(result, "settle_us"), [0.05 * np.log(6000), 0.08 * np.log(6000)], rtol=0.02)
    assert "final value drifts +0.00 uV over its last 1 us" in result.stdout


@pytest.mark.parametrize("side", ["tail_up", "tail_down"])
def test_slow_tail_voids_the_run(tmp_path, side):
    # 0.3 mV with a 20 us time constant moves 12.6 uV over the last microsecond of a stay
    write_fast_step(tmp_path, **{side: 0.3e-3})
    result = run(FAST_POST, tmp_path)
    assert result.returncode != 0
    assert "still drifts by" in result.stderr
    assert "settle_us" not in result.stdout


def test_tail_just_inside_the_drift_limit_passes(tmp_path):
    # 0.2 mV drifts 8.4 uV over the last microsecond
    write_fast_step(tmp_path, tail_up=0.2e-3)
    result = run(FAST_POST, tmp_path)
    assert len(figures(result, "settle_us")) == 2


# fast step: excursion past the final value

@pytest.mark.parametrize("up, down", [(2e-3, 160e-3), (160e-3, 2e-3)])
def test_excursion_of_each_edge(tmp_path, up, down):
    write_fast_step(tmp_path, past_up=up, past_down=down)
    result = run(FAST_POST, tmp_path)
    assert figures(result, "overshoot_up_mv") == pytest.approx([1e3 * up], rel=1e-3)
    assert figures(result, "undershoot_down_mv") == pytest.approx([1e3 * down], rel=1e-3)


def test_no_excursion_without_overshoot(tmp_path):
    # the old level lies 0.6 V on the other side of each final value, and never counts
    write_fast_step(tmp_path)
    result = run(FAST_POST, tmp_path)
    assert figures(result, "overshoot_up_mv") == [0]
    assert figures(result, "undershoot_down_mv") == [0]


# fast step: inputs that must fail

def test_missing_waveform_fails(tmp_path):
    result = run(FAST_POST, tmp_path)
    assert result.returncode != 0
    assert "settle_us" not in result.stdout


def test_garbled_waveform_fails(tmp_path):
    write_fast_step(tmp_path, past_down=160e-3)
    path = tmp_path / "fast_step.txt"
    lines = path.read_text().splitlines()
    lines[4700] = lines[4700].split()[0] + " -1.2e+0x"
    path.write_text("\n".join(lines) + "\n")
    result = run(FAST_POST, tmp_path)
    assert result.returncode != 0
    assert "is not a number" in result.stderr
    assert "_mv" not in result.stdout


# step bench: the large step beside the small ones

@pytest.mark.parametrize("up, down", [(3e-3, 190e-3), (190e-3, 3e-3)])
def test_large_step_excursion_of_each_edge(tmp_path, up, down):
    write_step(tmp_path, past_up=up, past_down=down)
    result = run(STEP_POST, tmp_path)
    assert figures(result, "large_overshoot_up_mv") == pytest.approx([1e3 * up], rel=1e-3)
    assert figures(result, "large_undershoot_down_mv") == pytest.approx([1e3 * down], rel=1e-3)
    # the small steps' figures read as before
    assert figures(result, "overshoot_pct") == [0]
    assert figures(result, "settle_up_low_us") == pytest.approx([0.03 * np.log(100)], rel=0.02)


def test_large_step_missing_fails(tmp_path):
    write_step(tmp_path)
    (tmp_path / "large_step.txt").unlink()
    result = run(STEP_POST, tmp_path)
    assert result.returncode != 0
    assert "large_step.txt is missing" in result.stderr
    assert "overshoot_pct" not in result.stdout


def test_large_step_garbled_fails(tmp_path):
    write_step(tmp_path, past_down=190e-3)
    path = tmp_path / "large_step.txt"
    lines = path.read_text().splitlines()
    lines[3100] = lines[3100].split()[0]
    path.write_text("\n".join(lines) + "\n")
    result = run(STEP_POST, tmp_path)
    assert result.returncode != 0
    assert "1 fields, header has 2" in result.stderr
    assert "large_undershoot_down_mv" not in result.stdout
