#!/usr/bin/env python3
"""Small-step overshoot and settling, and the large step's peak excursion, from the waveforms that the step bench writes."""

import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parents[2]))

from measure import (MeasureError, overshoot_pct, read_wrdata, run_folder, settling_time,  # noqa: E402
                     value_at, worst_magnitude)

# step edges in s, as in the step bench
EDGES = [(0.5e-6, 3e-6, "up"), (3e-6, 5.5e-6, "down")]
RUNS = [("step_low.txt", 1.4, "low"), ("step_high.txt", 2.0, "high")]

# the 1.4 to 2.0 V step and back, on the same edges
LARGE_RUN = "large_step.txt"
LARGE_NAMES = {"up": "large_overshoot_up_mv", "down": "large_undershoot_down_mv"}

SETTLE_BAND_V = 0.1e-3

# The final value is read at the window's end; its drift over the last 0.5 us
# is printed so that a tail still moving there shows.
DRIFT_SPAN_S = 0.5e-6


def main():
    results = []
    try:
        folder = run_folder()
        for name, base, level in RUNS:
            wave = read_wrdata(folder / name, ["time", "v(out)"])
            time, out = wave["time"], wave["v(out)"]
            for start, end, direction in EDGES:
                before = value_at(time, out, start)
                after = value_at(time, out, end)
                drift = after - value_at(time, out, end - DRIFT_SPAN_S)
                results.append((base, level, direction,
                                overshoot_pct(time, out, start, before, after, t_end=end),
                                settling_time(time, out, start, after, SETTLE_BAND_V, t_end=end), drift))
        worst = worst_magnitude([pct for _, _, _, pct, _, _ in results])

        wave = read_wrdata(folder / LARGE_RUN, ["time", "v(out)"])
        time, out = wave["time"], wave["v(out)"]
        large = []
        for start, end, direction in EDGES:
            before = value_at(time, out, start)
            after = value_at(time, out, end)
            # overshoot_pct gives the peak past the final value in percent of the step
            peak_mv = 10 * abs(after - before) * overshoot_pct(time, out, start, before, after, t_end=end)
            large.append((direction, after, peak_mv))
    except MeasureError as error:
        sys.exit(f"step: {error}")

    for base, _, direction, pct, settle, drift in results:
        print(f"step {direction} at {base} V: {pct:.3f} %, within 0.1 mV after {1e6 * settle:.3f} us, "
              f"final value drifts {1e6 * drift:+.2f} uV over its last 0.5 us")
    for direction, after, peak_mv in large:
        print(f"large step {direction} to {after:.5f} V: {peak_mv:.2f} mV past it at the peak")
    print(f"overshoot_pct = {worst:.4g}")
    for _, level, direction, _, settle, _ in results:
        print(f"settle_{direction}_{level}_us = {1e6 * settle:.4g}")
    for direction, _, peak_mv in large:
        print(f"{LARGE_NAMES[direction]} = {peak_mv:.4g}")


if __name__ == "__main__":
    main()
