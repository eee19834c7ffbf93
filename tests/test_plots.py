"""Readers of the datasheet's plot script on run folders written here."""

import sys
from pathlib import Path

import numpy as np
import pytest

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT / "doc"))
import plots  # noqa: E402
from measure import MeasureError  # noqa: E402

LOG = """decision at code 32: tout +1.4 V from mid-supply
residual at 1.4 V: -69.86 uV
residual at 1.7 V: -66.33 uV
residual at 2.0 V: -62.95 uV
held at -40 C, 3.0 V: -0.0545 mV
held at -40 C, 3.6 V: -0.0568 mV
held at 0 C, 3.0 V: -0.0612 mV
held at 0 C, 3.6 V: -0.0635 mV
held at 27 C, 3.0 V: -0.0663 mV
held at 27 C, 3.6 V: -0.0686 mV
held at 85 C, 3.0 V: -0.0784 mV
held at 85 C, 3.6 V: -0.0808 mV
held at 125 C, 3.0 V: -0.0873 mV
held at 125 C, 3.6 V: {last} mV
residual_uv = 69.862
held_mv = {worst}
"""


def part_folder(tmp_path, sample, last="-0.0898", worst="0.089812", text=None):
    folder = tmp_path / f"tt_sample_{sample}"
    folder.mkdir()
    (folder / "command.log").write_text(text if text is not None else LOG.format(last=last, worst=worst))
    return folder


def test_part_known(tmp_path):
    part = plots.read_part(part_folder(tmp_path, 7))
    assert part.sample == 7
    assert part.residual_uv[1.7] == pytest.approx(-66.33)
    assert part.held_mv[(125.0, 3.6)] == pytest.approx(-0.0898)
    assert part.worst_held_mv == pytest.approx(0.089812)


def test_part_disagrees_with_figure(tmp_path):
    with pytest.raises(MeasureError):
        plots.read_part(part_folder(tmp_path, 1, worst="0.18"))


def test_part_missing_line(tmp_path):
    text = LOG.format(last="-0.0898", worst="0.089812").replace("held at 0 C, 3.6 V: -0.0635 mV\n", "")
    with pytest.raises(MeasureError):
        plots.read_part(part_folder(tmp_path, 1, text=text))


def test_part_garbled(tmp_path):
    with pytest.raises(MeasureError):
        plots.read_part(part_folder(tmp_path, 1, last="-0.08x98"))
    with pytest.raises(MeasureError):
        plots.read_part(tmp_path / "tt_sample_9")


def make_part(sample, held):
    return plots.Part(sample, {}, {}, 0.0, held)


def test_worst_both_orders():
    parts = [make_part(1, 0.1), make_part(2, 0.3), make_part(3, 0.2)]
    assert [p.sample for p in plots.worst_parts(parts, 2)] == [2, 3]
    assert [p.sample for p in plots.worst_parts(parts[::-1], 2)] == [2, 3]
    with pytest.raises(MeasureError):
        plots.worst_parts(parts, 4)


def test_loop_known(tmp_path):
    path = tmp_path / "loop_low.txt"
    path.write_text(" 1e3 40 1e3 -90\n 1e4 20 1e4 -95\n" + "".join(f" {f} 0 {f} -100\n" for f in range(20000, 30000, 1000)))
    frequency, gain, phase = plots.read_loop(path)
    assert frequency[1] == 1e4 and gain[1] == 20 and phase[1] == -95


def test_loop_garbled(tmp_path):
    path = tmp_path / "loop_low.txt"
    path.write_text("".join(f" {f} 0 {f} nan\n" for f in range(1000, 20000, 1000)))
    with pytest.raises(MeasureError):
        plots.read_loop(path)
    path.write_text("".join(f" {f} 0 {f + 1} -1\n" for f in range(1000, 20000, 1000)))
    with pytest.raises(MeasureError):
        plots.read_loop(path)
    with pytest.raises(MeasureError):
        plots.read_loop(tmp_path / "none.txt")


def test_model(tmp_path):
    path = tmp_path / "mc.csv"
    path.write_text("# comment\npart,untrimmed_uv,code,residual_uv,held_worst_uv\n0,-1200.5,36,50.1,80\n1,900,29,-20,30\n")
    untrimmed, residual = plots.read_model(path)
    assert np.allclose(untrimmed, [-1200.5, 900]) and np.allclose(residual, [50.1, -20])
    path.write_text("part,untrimmed_uv,code\n0,1,2\n")
    with pytest.raises(MeasureError):
        plots.read_model(path)
    path.write_text("part,untrimmed_uv,code,residual_uv\n0,1,2,abc\n")
    with pytest.raises(MeasureError):
        plots.read_model(path)


FAST_LOG = """case c20_low: load 2E-11 F, input 1.4 V
ugf_mhz = 9.27835
pm_deg = 61.57
case c10_low: load 1E-11 F, input 1.4 V
ugf_mhz = 13.5861
pm_deg = 64.0
case c20_high: load 2E-11 F, input 2 V
ugf_mhz = 9.54822
pm_deg = 60.6
"""


def test_fast_case_known(tmp_path):
    path = tmp_path / "run.log"
    path.write_text(FAST_LOG)
    assert plots.fast_case_figures(path, "c10_low") == pytest.approx((13.5861, 64.0))
    assert plots.fast_case_figures(path, "c20_high") == pytest.approx((9.54822, 60.6))


def test_fast_case_missing_or_short(tmp_path):
    path = tmp_path / "run.log"
    path.write_text(FAST_LOG)
    with pytest.raises(MeasureError):
        plots.fast_case_figures(path, "c10_high")
    path.write_text(FAST_LOG.replace("pm_deg = 64.0\n", ""))
    with pytest.raises(MeasureError):
        plots.fast_case_figures(path, "c10_low")
