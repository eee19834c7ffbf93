"""Readers for ngspice's wrdata tables and printed figures."""

import math
import os
import re
from pathlib import Path

import numpy as np

FIGURE_LINE = re.compile(r"^\s*([A-Za-z_][A-Za-z0-9_]*)\s*=\s*(\S+)\s*$")


class MeasureError(ValueError):
    pass


def run_folder():
    folder = os.environ.get("SIGNOFF_DIR")
    if not folder:
        raise MeasureError("SIGNOFF_DIR is not set, so there is no run folder to read")
    path = Path(folder)
    if not path.is_dir():
        raise MeasureError(f"run folder {path} does not exist")
    return path


def _number(text, where):
    try:
        value = float(text)
    except ValueError:
        raise MeasureError(f"{where}: '{text}' is not a number") from None
    if not math.isfinite(value):
        raise MeasureError(f"{where}: value is {text}")
    return value


def read_wrdata(path, names):
    """Columns of a wrdata table written with wr_singlescale and wr_vecnames.

    Returns a dict of numpy arrays for the requested names, in file order.
    """
    path = Path(path)
    if not path.is_file():
        raise MeasureError(f"{path} is missing")
    lines = [line for line in path.read_text().splitlines() if line.strip()]
    if not lines:
        raise MeasureError(f"{path} is empty")

    header = lines[0].split()
    if any(_is_number(token) for token in header):
        raise MeasureError(f"{path} has no header line of vector names")
    if len(set(header)) != len(header):
        raise MeasureError(f"{path} repeats a column name in its header")
    missing = [name for name in names if name not in header]
    if missing:
        raise MeasureError(f"{path} has no column {', '.join(missing)} (header: {' '.join(header)})")
    if len(lines) < 2:
        raise MeasureError(f"{path} has a header and no data")

    rows = []
    for number, line in enumerate(lines[1:], start=2):
        fields = line.split()
        if len(fields) != len(header):
            raise MeasureError(f"{path} line {number}: {len(fields)} fields, header has {len(header)}")
        rows.append([_number(field, f"{path} line {number}") for field in fields])
    table = np.array(rows)
    return {name: table[:, header.index(name)] for name in names}


def _is_number(token):
    try:
        float(token)
    except ValueError:
        return False
    return True


def read_figures(text, names):
    """Values of the requested 'name = number' lines, as a dict of lists.

    A requested name that is never printed, or printed with something other
    than a finite number, raises MeasureError.
    """
    found = {name: [] for name in names}
    for number, line in enumerate(text.splitlines(), start=1):
        match = FIGURE_LINE.match(line)
        if match and match.group(1) in found:
            found[match.group(1)].append(_number(match.group(2), f"line {number} ({match.group(1)})"))
    missing = [name for name, values in found.items() if not values]
    if missing:
        raise MeasureError(f"no value printed for {', '.join(missing)}")
    return found


def transient_fallbacks(log_path):
    """Operating points in an ngspice log that only converged as a transient.

    Such a point is the state at the end of a short transient, so a slow node
    or a comparator near its flip may not have settled.
    """
    log_path = Path(log_path)
    if not log_path.is_file():
        raise MeasureError(f"{log_path} is missing")
    return log_path.read_text(errors="replace").count("Transient op started")
