#!/usr/bin/env python3
"""Settled buffer error from the waveform that the follow bench writes."""

import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parents[2]))

from measure import MeasureError, read_wrdata, run_folder, settled_error_mv, value_at, worst_magnitude  # noqa: E402

# window ends in s and the input level there, as in the follow bench
WINDOWS = [(11e-6, 2.0), (21e-6, 1.4)]


def main():
    try:
        wave = read_wrdata(run_folder() / "follow_wave.txt", ["time", "v(out)", "v(inp)"])
        for end, level in WINDOWS:
            seen = value_at(wave["time"], wave["v(inp)"], end)
            if abs(seen - level) > 1e-3:
                raise MeasureError(f"input is {seen:.4f} V at {end:g} s, the bench should hold {level} V there")
        errors = settled_error_mv(wave["time"], wave["v(out)"], wave["v(inp)"], [end for end, _ in WINDOWS])
    except MeasureError as error:
        sys.exit(f"follow: {error}")

    for (end, level), error in zip(WINDOWS, errors):
        print(f"settled at {level} V ({end * 1e6:g} us): {error:.4f} mV")
    print(f"error_mv = {worst_magnitude(errors):.5g}")


if __name__ == "__main__":
    main()
