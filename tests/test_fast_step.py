"""The fast step bench's settling reader on waveforms written here."""

import os
import subprocess
import sys
from pathlib import Path

import numpy as np

ROOT = Path(__file__).resolve().parent.parent
POST = ROOT / "benches" / "post" / "fast_step.py"


def write_step(folder, tau_up=50e-9, tau_down=80e-9, tail=0.0):
    time = np.linspace(0, 8.5e-6, 8501)
    out = np.full_like(time, 1.4)
    up = (time >= 0.5e-6) & (time <= 4.5e-6)
    out[up] = 2.0 - 0.6 * np.exp(-(time[up] - 0.5e-6) / tau_up) + tail * (time[up] - 0.5e-6) / 4e-6
    down = time > 4.5e-6
    out[down] = 1.4 + 0.6 * np.exp(-(time[down] - 4.5e-6) / tau_down)
    lines = ["time v(out)"] + [f"{t:.9e} {v:.9e}" for t, v in zip(time, out)]
    (folder / "fast_step.txt").write_text("\n".join(lines) + "\n")


def run(folder):
    return subprocess.run([sys.executable, str(POST)], capture_output=True, text=True,
                          env={**os.environ, "SIGNOFF_DIR": str(folder)})


def test_settling_of_each_edge(tmp_path):
    write_step(tmp_path)
    result = run(tmp_path)
    assert result.returncode == 0, result.stderr
    values = [float(line.split("=")[1]) for line in result.stdout.splitlines() if line.startswith("settle_us")]
    # 0.6 V to 0.1 mV is ln(6000) time constants
    assert np.allclose(values, [0.05 * np.log(6000), 0.08 * np.log(6000)], rtol=0.02)


def test_drift_of_the_final_value_is_printed(tmp_path):
    write_step(tmp_path, tail=0.4e-3)
    result = run(tmp_path)
    assert result.returncode == 0, result.stderr
    assert "final value drifts +100.00 uV over its last 1 us" in result.stdout
    # a tail of 0.1 mV/us enters the 0.1 mV band only 1 us before the edge's end
    assert "settle_us = 3\n" in result.stdout


def test_missing_waveform_fails(tmp_path):
    result = run(tmp_path)
    assert result.returncode != 0
    assert "settle_us" not in result.stdout
