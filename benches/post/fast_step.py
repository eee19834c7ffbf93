#!/usr/bin/env python3
"""Settling of the fast range's large step, from the waveform that the fast step bench writes."""

import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parents[2]))

from measure import MeasureError, read_wrdata, run_folder, settling_time, value_at  # noqa: E402

# edges in s, as in the fast step bench
EDGES = [(0.5e-6, 4.5e-6, "up"), (4.5e-6, 8.5e-6, "down")]

SETTLE_BAND_V = 0.1e-3
DRIFT_SPAN_S = 1e-6


def main():
    results = []
    try:
        wave = read_wrdata(run_folder() / "fast_step.txt", ["time", "v(out)"])
        time, out = wave["time"], wave["v(out)"]
        for start, end, direction in EDGES:
            final = value_at(time, out, end)
            drift = final - value_at(time, out, end - DRIFT_SPAN_S)
            results.append((direction, final, settling_time(time, out, start, final, SETTLE_BAND_V, t_end=end), drift))
    except MeasureError as error:
        sys.exit(f"fast_step: {error}")

    for direction, final, settle, drift in results:
        print(f"step {direction} to {final:.5f} V: within 0.1 mV after {1e6 * settle:.3f} us, "
              f"final value drifts {1e6 * drift:+.2f} uV over its last 1 us")
    for direction, _, settle, _ in results:
        print(f"settle_us = {1e6 * settle:.4g}")


if __name__ == "__main__":
    main()
