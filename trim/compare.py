#!/usr/bin/env python3
"""The production search's code against the best code of a buffer-mode sweep, one part a run."""

import argparse
import os
import re
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT))

from measure import MeasureError, read_figures  # noqa: E402
from sim import ngspice  # noqa: E402
from sim.session import Session  # noqa: E402
from trim import procedure  # noqa: E402
from trim.production import BENCH, Tester, netlist_lines, read_sweep, trim_sweep_body  # noqa: E402

FIGURES = ("code_chosen", "code_expected", "code_best", "chosen_uv", "best_uv")
SAMPLE = re.compile(r"_sample_(\d+)$")


def search():
    deck = "\n".join(["Majtrim production search", *netlist_lines(), "", BENCH, ".end", ""])
    with Session(deck, os.environ["SIGNOFF_DIR"]) as session:
        return Tester(session).search()


def sweep_offsets():
    """Buffer-mode offsets at all 64 codes from the trim bench's deck."""
    text = "\n".join(["Majtrim buffer sweep", *netlist_lines(), trim_sweep_body(), ".end", ""])
    folder = Path(os.environ["SIGNOFF_DIR"]) / "sweep"
    ngspice.run(text, folder, name="sweep")
    return read_sweep(folder)


def compare_part():
    try:
        code = search()
        offsets = sweep_offsets()
        best, expected = procedure.expected_codes(offsets)
    except (ngspice.SimError, MeasureError, ValueError) as error:
        sys.exit(f"sweep_compare: {error}")

    print(f"search found {code}, the sweep expects {expected}, smallest offset at {best}")
    print(f"code_chosen = {code}")
    print(f"code_expected = {expected}")
    print(f"code_best = {best}")
    print(f"chosen_uv = {1e6 * abs(offsets[code]):.5g}")
    print(f"best_uv = {1e6 * abs(offsets[best]):.5g}")


def read_parts(folder):
    """Figures of every sample under a signoff run's folder of this bench, by seed."""
    parts = {}
    for run in sorted(Path(folder).glob("*_sample_*")):
        log = run / "command.log"
        if not log.is_file():
            raise MeasureError(f"{log} is missing")
        try:
            found = read_figures(log.read_text(), FIGURES)
        except MeasureError as error:
            raise MeasureError(f"{log}: {error}") from None
        if any(len(found[name]) != 1 for name in FIGURES):
            raise MeasureError(f"{log} does not print each of {', '.join(FIGURES)} once")
        parts[int(SAMPLE.search(run.name).group(1))] = {name: found[name][0] for name in FIGURES}
    if not parts:
        raise MeasureError(f"no sample folders in {folder}")
    return dict(sorted(parts.items()))


def summary(parts, corner):
    lines = [f"{'seed':>4} {'chosen':>6} {'expected':>8} {'best':>4} {'chosen_uv':>9} {'best_uv':>7}"]
    for seed, part in parts.items():
        lines.append(f"{seed:>4} {part['code_chosen']:>6.0f} {part['code_expected']:>8.0f} {part['code_best']:>4.0f} "
                     f"{part['chosen_uv']:>9.2f} {part['best_uv']:>7.2f}")
    best = [seed for seed, part in parts.items() if part["code_chosen"] == part["code_best"]]
    expected = [seed for seed, part in parts.items() if part["code_chosen"] == part["code_expected"]]
    lines.append(f"chosen against best at {corner}: {len(best)} of {len(parts)} seeds, "
                 f"against the sweep's replayed search: {len(expected)} of {len(parts)}")
    others = sorted(set(parts) - set(best))
    if others:
        lines.append(f"chosen differs from best for seeds {' '.join(map(str, others))}")
    return lines


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--summary", type=Path, help="a signoff run's folder of this bench, read in place of a run")
    parser.add_argument("--corner", default="tt")
    parser.add_argument("--out", type=Path, help="file for the summary")
    args = parser.parse_args()
    if not args.summary:
        compare_part()
        return

    try:
        lines = summary(read_parts(args.summary), args.corner)
    except MeasureError as error:
        sys.exit(f"sweep_compare: {error}")
    print("\n".join(lines))
    if args.out:
        args.out.parent.mkdir(parents=True, exist_ok=True)
        args.out.write_text("\n".join(lines) + "\n")


if __name__ == "__main__":
    main()
