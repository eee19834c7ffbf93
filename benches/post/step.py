#!/usr/bin/env python3
"""Small-step overshoot from the waveforms that the step bench writes."""

import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parents[2]))

from measure import MeasureError, overshoot_pct, read_wrdata, run_folder, value_at, worst_magnitude  # noqa: E402

# step edges in s, as in the step bench
EDGES = [(0.5e-6, 3e-6, "up"), (3e-6, 5.5e-6, "down")]
RUNS = [("step_low.txt", 1.4), ("step_high.txt", 2.0)]


def main():
    results = []
    try:
        folder = run_folder()
        for name, base in RUNS:
            wave = read_wrdata(folder / name, ["time", "v(out)"])
            time, out = wave["time"], wave["v(out)"]
            for start, end, direction in EDGES:
                before = value_at(time, out, start)
                after = value_at(time, out, end)
                results.append((base, direction, overshoot_pct(time, out, start, before, after, t_end=end)))
        worst = worst_magnitude([pct for _, _, pct in results])
    except MeasureError as error:
        sys.exit(f"step: {error}")

    for base, direction, pct in results:
        print(f"step {direction} at {base} V: {pct:.3f} %")
    print(f"overshoot_pct = {worst:.4g}")


if __name__ == "__main__":
    main()
