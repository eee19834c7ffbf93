#!/usr/bin/env python3
"""Trim register benches in Icarus, printed as the logic bench's figures."""

import argparse
import os
import re
import subprocess
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parents[2]
HERE = Path(__file__).resolve().parent
RTL = ROOT / "rtl" / "trimreg.sv"

# bench: (its figure, the count that shows it checked something)
BENCHES = {
    "trimreg_tb": ("failures", "checks"),
    "reset_tb": ("unknown_outputs", "checked_outputs"),
}

# A bench that hangs fails rather than holding up the sign-off.
TIMEOUT_S = 300


class LogicError(RuntimeError):
    pass


def read_count(text, name):
    """The one non-negative integer printed as 'name = N' in a bench's output."""
    pattern = re.compile(rf"^\s*{re.escape(name)}\s*=(.*)$")
    values = []
    for number, line in enumerate(text.splitlines(), start=1):
        match = pattern.match(line)
        if not match:
            continue
        value = match.group(1).strip()
        if not re.fullmatch(r"\d+", value):
            raise LogicError(f"line {number}: '{line.strip()}' is not a count")
        values.append(int(value))
    if not values:
        raise LogicError(f"no '{name} = N' line")
    if len(values) > 1:
        raise LogicError(f"'{name}' printed {len(values)} times")
    return values[0]


def bench_figure(text, figure, checks):
    """The bench's figure, once its own count of checks shows that it ran."""
    if read_count(text, checks) == 0:
        raise LogicError(f"{checks} is 0, so the bench checked nothing")
    if "$finish called" not in text:
        raise LogicError("the simulation ended without reaching $finish")
    return read_count(text, figure)


def run(command, folder, log):
    try:
        proc = subprocess.run(command, cwd=folder, capture_output=True, text=True, timeout=TIMEOUT_S)
    except FileNotFoundError as error:
        raise LogicError(f"{command[0]} is not on the PATH") from error
    except subprocess.TimeoutExpired as error:
        raise LogicError(f"{command[0]} ran past {TIMEOUT_S} s") from error
    text = proc.stdout + proc.stderr
    (folder / log).write_text(text)
    if proc.returncode != 0:
        raise LogicError(f"{' '.join(command)} exited with {proc.returncode}, see {folder / log}")
    return text


def simulate(bench, rtl, folder):
    """Compile one bench with the register and run it, returning its output."""
    image = folder / f"{bench}.vvp"
    source = HERE / f"{bench}.sv"

    # The bench goes first, so its timescale reaches the register.
    run(["iverilog", "-g2012", "-Wall", "-Wno-timescale", "-s", bench, "-o", str(image),
         str(source), str(rtl)], folder, f"{bench}.compile.log")
    return run(["vvp", "-n", str(image)], folder, f"{bench}.log")


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--out", type=Path, help="run folder (default: $SIGNOFF_DIR)")
    parser.add_argument("--rtl", type=Path, default=RTL, help="register source")
    args = parser.parse_args(argv)

    folder = args.out or (Path(os.environ["SIGNOFF_DIR"]) if os.environ.get("SIGNOFF_DIR") else None)
    if folder is None:
        sys.exit("logic: no run folder, give --out or set SIGNOFF_DIR")
    folder = folder.resolve()
    folder.mkdir(parents=True, exist_ok=True)
    rtl = args.rtl.resolve()
    if not rtl.is_file():
        sys.exit(f"logic: {rtl} is missing")

    figures = {}
    try:
        for bench, (figure, checks) in BENCHES.items():
            figures[figure] = bench_figure(simulate(bench, rtl, folder), figure, checks)
    except LogicError as error:
        sys.exit(f"logic: {bench}: {error}")

    for figure, value in figures.items():
        print(f"{figure} = {value}")


if __name__ == "__main__":
    main()
