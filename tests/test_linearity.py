"""Tests of the linearity record's readers (jestr/linearity.py)."""
import pytest

from jestr import linearity as L


def test_read_table(tmp_path):
    f = tmp_path / "linearity.csv"
    f.write_text("range current_na phase count\nfine 0.5 0 7\ncoarse 2 3 6\n")
    rows = L.read_table(str(f))
    assert rows == [{"range": "fine", "current_na": "0.5", "phase": "0", "count": "7"},
                    {"range": "coarse", "current_na": "2", "phase": "3", "count": "6"}]


def test_read_table_garbled_or_missing(tmp_path):
    f = tmp_path / "linearity.csv"
    f.write_text("range current_na phase count\nfine 0.5 0\n")
    with pytest.raises(L.RecordError):
        L.read_table(str(f))
    f.write_text("range current_na phase count\n")
    with pytest.raises(L.RecordError):
        L.read_table(str(f))
    with pytest.raises(L.RecordError):
        L.read_table(str(tmp_path / "none.csv"))


def test_figures():
    text = "cf1_fine_ff = 186\nknee_fine_na = 2\nnoise line = x\nknee_coarse_na = 6\n"
    assert L.figures(text) == {"cf1_fine_ff": 186.0, "knee_fine_na": 2.0, "knee_coarse_na": 6.0}
