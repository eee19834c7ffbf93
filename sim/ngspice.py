"""Batch ngspice runs for the sizing and trim scripts."""

import os
import re
import subprocess
from pathlib import Path

PDK_ROOT = os.environ.get("PDK_ROOT", "/opt/pdk")
KIT = Path(PDK_ROOT) / "ihp-sg13g2"
MODELS = KIT / "libs.tech" / "ngspice" / "models"
OSDI = KIT / "libs.tech" / "ngspice" / "osdi"

CORNERS = {
    # name: (process, vdd, temp, passives)
    "tt": ("tt", 3.3, 27, "typ"),
    "ss_cold": ("ss", 3.0, -40, "wcs"),
    "ss_hot": ("ss", 3.0, 125, "wcs"),
    "ff_cold": ("ff", 3.6, -40, "bcs"),
    "ff_hot": ("ff", 3.6, 125, "bcs"),
}

FIGURE = re.compile(r"^\s*([A-Za-z_][A-Za-z0-9_]*)\s*=\s*([-+0-9.eE]+)\s*$")
FAILURE = re.compile(r"\berror\b|simulation interrupted|aborted|no convergence|timestep too small", re.IGNORECASE)


class SimError(RuntimeError):
    pass


def spiceinit():
    lines = ["set num_threads=1", "set ng_nomodcheck", "set numdgt=10"]
    for name in ("psp103.osdi", "psp103_nqs.osdi", "r3_cmc.osdi", "mosvar.osdi"):
        lines.append(f"osdi {OSDI / name}")
    return "\n".join(lines) + "\n"


def header(corner, mismatch=False, seed=1):
    """Model and corner lines in the same form as the sign-off header."""
    process, vdd, temp, passive = CORNERS[corner]
    tag = "_mismatch" if mismatch else ""
    lines = [
        f"* {corner}",
        f".lib {MODELS / 'cornerMOSlv.lib'} mos_{process}{tag}",
        f".lib {MODELS / 'cornerMOShv.lib'} mos_{process}{tag}",
        f".lib {MODELS / 'cornerRES.lib'} res_{passive}{tag}",
        f".lib {MODELS / 'cornerCAP.lib'} cap_{passive}{tag}",
        f".lib {MODELS / 'cornerHBT.lib'} hbt_{passive}{tag}",
        f".lib {MODELS / 'cornerDIO.lib'} dio_{process}",
        f".option seed={seed}",
        f".temp {temp}",
        f".param vdd={vdd}",
    ]
    return "\n".join(lines) + "\n"


def bench_body(path):
    """A bench deck's lines after its title, without its cell includes and its .end."""
    lines = Path(path).read_text().splitlines()[1:]
    return [line for line in lines
            if not line.lower().startswith(".include cells/") and line.strip().lower() != ".end"]


def parse_figures(text):
    """Every 'name = number' line, in order, as (name, value) pairs."""
    pairs = []
    for line in text.splitlines():
        match = FIGURE.match(line)
        if match:
            pairs.append((match.group(1), float(match.group(2))))
    return pairs


def run(deck, folder, name="run", timeout=600):
    """Run one deck in batch mode and return its printed figures.

    Raises SimError when ngspice fails, prints an error or prints no figure at all,
    because a figure from a failed run is never a result.
    """
    folder = Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    (folder / ".spiceinit").write_text(spiceinit())
    path = folder / f"{name}.sp"
    path.write_text(deck)
    log = folder / f"{name}.log"
    try:
        proc = subprocess.run(
            ["ngspice", "-b", path.name],
            cwd=folder, capture_output=True, text=True, timeout=timeout,
            env={**os.environ, "HOME": str(folder)},
        )
    except FileNotFoundError as error:
        raise SimError("ngspice is not on the PATH") from error
    except subprocess.TimeoutExpired as error:
        raise SimError(f"ngspice ran past {timeout} s on {path}") from error
    text = proc.stdout + proc.stderr
    log.write_text(text)
    bad = [line for line in text.splitlines() if FAILURE.search(line)]
    if proc.returncode != 0 or bad:
        detail = bad[0] if bad else f"exit code {proc.returncode}"
        raise SimError(f"ngspice failed on {path}: {detail}")
    figures = parse_figures(text)
    if not figures:
        raise SimError(f"ngspice printed no figure for {path}")
    return figures


def as_dict(pairs):
    out = {}
    for key, value in pairs:
        out.setdefault(key, []).append(value)
    return out
