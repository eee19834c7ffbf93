import os
import re
import subprocess
import sys
from pathlib import Path

import numpy as np
import pytest

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT))

from measure import read_figures, read_wrdata  # noqa: E402
from sim import ngspice  # noqa: E402
from trim import procedure  # noqa: E402
from standin import with_params  # noqa: E402

STANDIN = ROOT / "tests" / "cases" / "majtrim_behav.sp"
STEP = 0.26e-3


def nearest(offset, step=STEP):
    return int(np.argmin(np.abs(offset + (np.arange(64) - 31.5) * step)))


def comparator(offset, step=STEP, asked=None):
    """Ideal tout: the buffer offset less the extra half step."""
    def decide(code):
        assert 1 <= code <= 63
        if asked is not None:
            asked.append(code)
        return offset + (code - 31.5) * step - 0.5 * step > 0
    return decide


def boundary(low):
    """Inserted offset that puts zero exactly between codes low and low + 1."""
    return -(low - 31) * STEP


# search

def test_search_makes_six_decisions_from_mid_scale():
    asked = []
    assert procedure.search(comparator(0.05e-3, asked=asked)) == 31
    assert len(asked) == procedure.BITS
    assert asked[0] == 32


@pytest.mark.parametrize("low", [20, 40])
@pytest.mark.parametrize("side", [-1, 1])
def test_search_either_side_of_a_code_boundary(low, side):
    # A tenth of a step past the boundary moves the nearest code by one.
    offset = boundary(low) + side * 0.1 * STEP
    expected = low if side > 0 else low + 1
    assert nearest(offset) == expected
    assert procedure.search(comparator(offset)) == expected


def test_search_over_the_whole_range():
    # shifted off the exact ties between two codes
    for offset in np.linspace(-9e-3, 9e-3, 1001) + 1.3e-6:
        assert procedure.search(comparator(offset)) == nearest(offset)


def test_search_clamps_at_both_ends():
    assert procedure.search(comparator(20e-3)) == 0
    assert procedure.search(comparator(-20e-3)) == 63


def test_expected_codes_from_buffer_offsets():
    for offset in (boundary(20) + 0.1 * STEP, boundary(40) - 0.1 * STEP, 0.37e-3):
        offsets = offset + (np.arange(64) - 31.5) * STEP
        assert procedure.expected_codes(offsets) == (nearest(offset), nearest(offset))


def test_expected_codes_reject_a_short_sweep():
    with pytest.raises(ValueError):
        procedure.expected_codes(np.zeros(63))


# decks on the stand-in

def standin(**params):
    return with_params(STANDIN, **params)


def header():
    return ngspice.header("tt") + ".param dvdd=1.2\n"


def simulate(bench, folder, **params):
    """Run a bench deck with the stand-in in place of the cells, then its post script."""
    title, body = (ROOT / "benches" / f"{bench}.sp").read_text().split("\n", 1)
    body, count = re.subn(r"^\.include cells/majtrim\.sp$", "", body, flags=re.MULTILINE)
    assert count == 1
    body = re.sub(r"^\.end\s*$", "", body, flags=re.MULTILINE)
    # run() wants one printed figure, and the deck leaves its figures to the post script.
    deck = "\n".join([title, header(), standin(**params), body,
                      ".control", "echo deck_done = 1", ".endc", ".end", ""])
    ngspice.run(deck, folder)
    post = subprocess.run([sys.executable, str(ROOT / "benches" / "post" / f"{bench}.py")],
                          cwd=ROOT, capture_output=True, text=True,
                          env={**os.environ, "SIGNOFF_DIR": str(folder)})
    assert post.returncode == 0, post.stderr
    return post.stdout


def figures(text, *names):
    values = read_figures(text, names)
    for name in names:
        assert len(values[name]) == 1, name
    return {name: values[name][0] for name in names}


def test_trim_deck_reads_an_inserted_offset(tmp_path):
    output = simulate("trim", tmp_path, offset="0.37m")
    table = read_wrdata(tmp_path / "trim_offsets.txt", ["code", "offset"])
    assert np.array_equal(table["code"], np.arange(64))
    expected = 0.37e-3 + (np.arange(64) - 31.5) * STEP
    assert np.max(np.abs(table["offset"] - expected)) < 5e-6

    values = figures(output, "range_mv", "step_mv", "carry_step_mv", "min_step_mv")
    assert values["min_step_mv"] == pytest.approx(0.26, abs=0.005)
    assert values["range_mv"] == pytest.approx(31 * 0.26, abs=0.01)
    assert values["step_mv"] == pytest.approx(0.26, abs=0.005)
    assert values["carry_step_mv"] == pytest.approx(0.26, abs=0.005)


def test_trim_deck_shows_each_code_settled(tmp_path):
    simulate("trim", tmp_path, offset="0.37m")
    values = figures((tmp_path / "run.log").read_text(), "settle_uv")
    # The stand-in's tail after the 8 mV jump at code 48 leaves about 0.3 uV.
    assert 0 < values["settle_uv"] < 1


def test_trim_deck_follows_the_step(tmp_path):
    values = figures(simulate("trim", tmp_path, offset="-1.1m", step="0.2m"), "range_mv", "step_mv")
    assert values["range_mv"] == pytest.approx(31 * 0.2, abs=0.01)
    assert values["step_mv"] == pytest.approx(0.2, abs=0.005)


# register drivers of the trim bench

SUFFIX = {"u": 1e-6, "n": 1e-9}


def seconds(word):
    return float(word[:-1]) * SUFFIX[word[-1]] if word[-1] in SUFFIX else float(word)


def trim_drivers():
    """Corners of each code driver's PWL, as (seconds, high) pairs, and the window length."""
    text = (ROOT / "benches" / "trim.sp").read_text().replace("\n+", " ")
    corners = {}
    for bit, body in re.findall(r"^Vcode(\d) drive\d 0 pwl\(([^)]*)\)", text, flags=re.MULTILINE):
        words = body.split()
        assert all(level in ("0", "{dvdd}") for level in words[1::2])
        corners[int(bit)] = [(seconds(time), level != "0") for time, level in zip(words[::2], words[1::2])]
    assert sorted(corners) == list(range(6))
    stop = re.search(r"^tran \S+ (\S+)", text, flags=re.MULTILINE)
    return corners, seconds(stop.group(1)) / 64


def level(corners, time):
    times = [moment for moment, _ in corners]
    highs = [float(high) for _, high in corners]
    return np.interp(time, times, highs)


def test_trim_drivers_hold_the_gray_code_of_each_window():
    corners, window = trim_drivers()
    seen = []
    for index in range(64):
        late = (index + 0.95) * window
        code = sum(int(round(level(corners[bit], late))) << bit for bit in range(6))
        assert code == index ^ (index >> 1)
        seen.append(code)
    assert sorted(seen) == list(range(64))


def test_trim_drivers_change_one_bit_at_each_boundary_with_1ns_edges():
    corners, window = trim_drivers()
    starts = []
    for points in corners.values():
        for (before, was), (after, now) in zip(points, points[1:]):
            if was != now:
                assert after - before == pytest.approx(1e-9, rel=1e-6)
                starts.append(before)
    assert sorted(starts) == pytest.approx([index * window for index in range(1, 64)], rel=1e-9)


def test_follow_deck_reads_the_offset_at_code_32(tmp_path):
    values = figures(simulate("follow", tmp_path, offset="-0.5m"), "error_mv")
    assert values["error_mv"] == pytest.approx(0.5 - 0.13, abs=0.01)


def test_step_deck_reads_the_designed_overshoot(tmp_path):
    # A ratio of 1.398 gives a damping of 0.591 and 10% overshoot.
    # The 10 ns edge takes off about 0.06 points.
    values = figures(simulate("step", tmp_path), "overshoot_pct")
    assert values["overshoot_pct"] == pytest.approx(10.0, abs=0.5)


def test_post_script_fails_without_its_data(tmp_path):
    post = subprocess.run([sys.executable, str(ROOT / "benches" / "post" / "trim.py")],
                          cwd=ROOT, capture_output=True, text=True,
                          env={**os.environ, "SIGNOFF_DIR": str(tmp_path)})
    assert post.returncode != 0
    assert "trim_offsets.txt is missing" in post.stderr


# production command on the stand-in

def production(folder, netlist_text):
    (folder / "header.spice").write_text(header())
    (folder / "cells.spice").write_text(netlist_text)
    environment = {**os.environ, "SIGNOFF_HEADER": str(folder / "header.spice"),
                   "SIGNOFF_NETLIST": str(folder / "cells.spice"), "SIGNOFF_DIR": str(folder / "run")}
    return subprocess.run([sys.executable, str(ROOT / "trim" / "production.py")],
                          cwd=ROOT, capture_output=True, text=True, env=environment, timeout=120)


@pytest.mark.parametrize("low, side", [(20, 1), (20, -1), (40, 1), (40, -1)])
def test_production_trims_to_the_nearest_code(tmp_path, low, side):
    offset = boundary(low) + side * 0.1 * STEP
    result = production(tmp_path, standin(offset=f"{offset:.9g}"))
    assert result.returncode == 0, result.stderr
    values = figures(result.stdout, "code_chosen", "residual_uv", "held_mv", "fast_residual_uv", "fast_held_mv")
    code = nearest(offset)
    assert values["code_chosen"] == code
    assert "code_best" not in result.stdout
    # the stand-in does not drift, so the residual holds everywhere and in both ranges
    residual = abs(offset + (code - 31.5) * STEP)
    assert values["residual_uv"] == pytest.approx(1e6 * residual, abs=1.0)
    assert values["held_mv"] == pytest.approx(1e3 * residual, abs=1e-3)
    assert values["fast_residual_uv"] == pytest.approx(1e6 * residual, abs=1.0)
    assert values["fast_held_mv"] == pytest.approx(1e3 * residual, abs=1e-3)


def test_production_reads_the_fast_range_with_the_normal_code(tmp_path):
    offset = boundary(40) + 0.3 * STEP
    result = production(tmp_path, standin(offset=f"{offset:.9g}", fast_offset="-90u"))
    assert result.returncode == 0, result.stderr
    values = figures(result.stdout, "code_chosen", "residual_uv", "held_mv", "fast_residual_uv", "fast_held_mv")
    code = nearest(offset)
    assert values["code_chosen"] == code
    residual = offset + (code - 31.5) * STEP
    assert values["residual_uv"] == pytest.approx(1e6 * abs(residual), abs=1.0)
    assert values["held_mv"] == pytest.approx(1e3 * abs(residual), abs=1e-3)
    assert values["fast_residual_uv"] == pytest.approx(1e6 * abs(residual - 90e-6), abs=1.0)
    assert values["fast_held_mv"] == pytest.approx(1e3 * abs(residual - 90e-6), abs=1e-3)
    assert len(re.findall(r"^settling at .* in the fast range: ", result.stdout, flags=re.MULTILINE)) == 13


def test_production_refuses_an_unsettled_window(tmp_path):
    # a 1 kHz loop is far from settled 15 us after the input step
    result = production(tmp_path, standin(offset="0.05m", gbw="1k"))
    assert result.returncode != 0
    assert "has not settled" in result.stderr
    assert "residual_uv" not in result.stdout


def test_production_refuses_an_unsettled_fast_window(tmp_path):
    # 1 mV/V in the fast range behind a 5 us lag is still moving 8 us after the 0.3 V input step
    result = production(tmp_path, standin(offset="0.05m", fast_slope="1m", fast_tau="5u"))
    assert result.returncode != 0
    assert "in the fast range moved" in result.stderr
    assert "has not settled" in result.stderr
    assert "fast_residual_uv" not in result.stdout


def test_production_fails_on_a_broken_netlist(tmp_path):
    broken = standin().replace(".ends majtrim", "xbroken vdd vss nokit\n.ends majtrim")
    result = production(tmp_path, broken)
    assert result.returncode != 0
    assert "production:" in result.stderr


def test_production_fails_outside_signoff(tmp_path):
    environment = {key: value for key, value in os.environ.items() if not key.startswith("SIGNOFF_")}
    result = subprocess.run([sys.executable, str(ROOT / "trim" / "production.py")],
                            cwd=ROOT, capture_output=True, text=True, env=environment, timeout=60)
    assert result.returncode != 0
    assert "SIGNOFF_HEADER" in result.stderr


class CannedSession:
    """Answers every command with one fixed ngspice reply."""

    def __init__(self, reply):
        self.reply = reply

    def command(self, text):
        return self.reply

    def value(self, commands, name):
        return 1.2


def test_comparator_decision_refuses_the_transient_fallback():
    from trim import production as bench

    reply = ("Doing analysis at TEMP = 27.000000 and TNOM = 27.000000\n"
             "Note: Transient op started\nNote: Transient op finished successfully\n"
             "reading = 1.6\nsupply_seen = 1.2\n")
    tester = bench.Tester(CannedSession(reply))
    tester.conditions(27, 1.2, 1.7)
    with pytest.raises(ngspice.SimError, match="transient"):
        tester.decide(32)
    settled = bench.Tester(CannedSession(reply.replace("Transient op", "Other note")))
    settled.conditions(27, 1.2, 1.7)
    assert settled.decide(32)


class RecordingSession:
    """Answers an operating point with its reply, and records every command."""

    def __init__(self, reply):
        self.reply = reply
        self.commands = []

    def command(self, text):
        self.commands.append(text)
        return self.reply if "print all" in text else ""

    def value(self, commands, name):
        return 1.2 if "level" in name else 3.3


def test_nodesets_from_a_buffer_point_in_either_range():
    from trim import production as bench

    reply = "out = 1.7000000000e+00\nxdut.fastv = 3.3000000000e+00\nxdut.o1 = 2.3000000000e+00\nvvdd#branch = 1e-4\n"
    for fast, level in ((False, "0"), (True, "1.2")):
        session = RecordingSession(reply)
        lines = bench.Tester(session).buffer_nodesets(40, fast=fast).splitlines()
        assert lines == [".nodeset v(out)=1.7", ".nodeset v(xdut.fastv)=3.3", ".nodeset v(xdut.o1)=2.3"]
        point = next(index for index, text in enumerate(session.commands) if "print all" in text)
        assert f"alter vfast dc = {level}" in session.commands[:point]
        assert "alter vcmp dc = 0" in "\n".join(session.commands[:point])
        assert "alter vcode3 dc = 1.2" in "\n".join(session.commands[:point])
        assert session.commands[-1] == "alter vfast dc = 0"
    with pytest.raises(ngspice.SimError, match="no node voltages"):
        bench.Tester(RecordingSession("reading = 1.0\n")).buffer_nodesets(40)
    with pytest.raises(ngspice.SimError, match="transient"):
        bench.Tester(RecordingSession("Note: Transient op started\n" + reply)).buffer_nodesets(40)
