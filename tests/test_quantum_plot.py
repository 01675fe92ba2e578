"""Tests of the quantum plot's readers (jestr/quantum_plot.py)."""
import pytest

from jestr import quantum_plot as Q

RECORD = """| bench | corner | figures printed |
|---|---|---|
| quantum | ss_1v7_m40c_low | fine_fc=1.0013, vcm_step_mv=0.114, coarse_fc=4.197, trip_peak_vdd=0.984..0.999 |
| quantum | ff_1v9_60c_high | fine_fc=1.4, coarse_fc=5.9 |
| preamp_loop | ss_1v7_m40c_low | pm_deg=80 |
"""


def test_crossing_quanta(tmp_path):
    f = tmp_path / "crossings.md"
    f.write_text(RECORD)
    assert Q.crossing_quanta(str(f)) == {"ss_1v7_m40c_low": (1.0013, 4.197), "ff_1v9_60c_high": (1.4, 5.9)}


def test_crossing_quanta_garbled_or_empty(tmp_path):
    f = tmp_path / "crossings.md"
    f.write_text("| quantum | ss_1v7_m40c_low | FAILED (exit 1): no figures |\n")
    with pytest.raises(Q.PlotError):
        Q.crossing_quanta(str(f))
    f.write_text("| preamp_loop | x | pm_deg=80 |\n")
    with pytest.raises(Q.PlotError):
        Q.crossing_quanta(str(f))


def test_run_quanta(tmp_path):
    for run, fine, coarse in (("tt", "1.2047", "5.2706"), ("tt_sample_1", "1.19", "5.2")):
        (tmp_path / run).mkdir()
        (tmp_path / run / "post.log").write_text(f"fine_fc = {fine}\nvcm_step_mv = 0.1\ncoarse_fc = {coarse}\n")
    assert Q.run_quanta(str(tmp_path)) == {"tt": (1.2047, 5.2706), "tt_sample_1": (1.19, 5.2)}
    (tmp_path / "fast_hot").mkdir()
    (tmp_path / "fast_hot" / "post.log").write_text("jestr.measure quantum: only 2 complete reset cycles\n")
    with pytest.raises(Q.PlotError):
        Q.run_quanta(str(tmp_path))
    with pytest.raises(Q.PlotError):
        Q.run_quanta(str(tmp_path / "none"))
