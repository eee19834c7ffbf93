#!/usr/bin/env python3
"""Settling and peak excursion of the fast range's large step, from the waveform that the fast step bench writes."""

import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parents[2]))

from measure import MeasureError, overshoot_pct, read_wrdata, run_folder, settling_time, value_at  # noqa: E402

# edges in s, as in the fast step bench, and the name of each edge's excursion
EDGES = [(0.5e-6, 4.5e-6, "up", "overshoot_up_mv"), (4.5e-6, 8.5e-6, "down", "undershoot_down_mv")]

SETTLE_BAND_V = 0.1e-3

# Each final value is read 4 us after its edge. A tail still moving there would
# shift it and hide the rest of the settling, so a drift above 10 uV over the
# last microsecond voids the run.
DRIFT_SPAN_S = 1e-6
DRIFT_LIMIT_V = 10e-6


def main():
    results = []
    try:
        wave = read_wrdata(run_folder() / "fast_step.txt", ["time", "v(out)"])
        time, out = wave["time"], wave["v(out)"]
        for start, end, direction, name in EDGES:
            before = value_at(time, out, start)
            final = value_at(time, out, end)
            drift = final - value_at(time, out, end - DRIFT_SPAN_S)
            if abs(drift) > DRIFT_LIMIT_V:
                raise MeasureError(f"step {direction}: final value still drifts by {1e6 * drift:+.2f} uV over its "
                                   f"last 1 us, more than {1e6 * DRIFT_LIMIT_V:g} uV, so its settling is unknown")
            settle = settling_time(time, out, start, final, SETTLE_BAND_V, t_end=end)
            # overshoot_pct gives the peak past the final value in percent of the step
            peak_mv = 10 * abs(final - before) * overshoot_pct(time, out, start, before, final, t_end=end)
            results.append((direction, name, final, settle, drift, peak_mv))
    except MeasureError as error:
        sys.exit(f"fast_step: {error}")

    for direction, _, final, settle, drift, peak_mv in results:
        print(f"step {direction} to {final:.5f} V: within 0.1 mV after {1e6 * settle:.3f} us, "
              f"{peak_mv:.2f} mV past it at the peak, final value drifts {1e6 * drift:+.2f} uV over its last 1 us")
    for _, _, _, settle, _, _ in results:
        print(f"settle_us = {1e6 * settle:.4g}")
    for _, name, _, _, _, peak_mv in results:
        print(f"{name} = {peak_mv:.4g}")


if __name__ == "__main__":
    main()
