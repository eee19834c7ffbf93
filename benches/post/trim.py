#!/usr/bin/env python3
"""Trim range and step from the offsets that the trim bench writes."""

import sys
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parents[2]))

from measure import (  # noqa: E402
    CODES,
    MeasureError,
    adjacent_steps,
    read_wrdata,
    run_folder,
    transient_fallbacks,
    trim_figures,
)


def main():
    try:
        folder = run_folder()
        table = read_wrdata(folder / "trim_offsets.txt", ["code", "offset"])
        if not np.array_equal(table["code"], np.arange(CODES)):
            raise MeasureError(f"trim_offsets.txt does not hold codes 0 to {CODES - 1} in order")
        figures = trim_figures(table["offset"])
        steps = adjacent_steps(table["offset"])
        fallbacks = transient_fallbacks(folder / "run.log")
    except MeasureError as error:
        sys.exit(f"trim: {error}")

    print("adjacent steps in mV, from code 0 to 1 upwards:")
    print(" ".join(f"{1e3 * step:.4f}" for step in steps))
    for name, value in figures.items():
        print(f"{name} = {value:.5g}")
    print(f"transient_ops = {fallbacks}")


if __name__ == "__main__":
    main()
