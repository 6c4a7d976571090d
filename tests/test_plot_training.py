import sys
from pathlib import Path

import pytest

sys.path.insert(0, str(Path(__file__).resolve().parents[1] / "scripts"))
import plot_training  # noqa: E402

HEADER = "cycle,step,phase_sel,detune,slicer,trim,clk_trim,words,ones,slip,error,result\n"


def test_reads_trace(tmp_path):
    path = tmp_path / "trace.csv"
    path.write_text(HEADER + "106,cal,0,64,0,0,128,64,256,0,1,high\n2000,sweep,1,38,0,0,128,32,0,0,0,good\n")
    rows = plot_training.read_trace(path)
    assert [row["cycle"] for row in rows] == [106, 2000]
    assert rows[1]["phase_sel"] == 1 and rows[1]["detune"] == 38 and rows[1]["result"] == "good"


def test_rejects_other_columns(tmp_path):
    path = tmp_path / "trace.csv"
    path.write_text(HEADER.replace("detune,", "") + "1,sweep,0,0,128,32,0,0,0,good\n")
    with pytest.raises(ValueError):
        plot_training.read_trace(path)


def test_rejects_garbled_number(tmp_path):
    path = tmp_path / "trace.csv"
    path.write_text(HEADER + "106,cal,0,sixty,0,0,128,64,256,0,1,high\n")
    with pytest.raises(ValueError):
        plot_training.read_trace(path)


def test_rejects_missing_file(tmp_path):
    with pytest.raises(FileNotFoundError):
        plot_training.read_trace(tmp_path / "none.csv")


def test_needs_sweep_and_trim(tmp_path):
    path = tmp_path / "trace.csv"
    path.write_text(HEADER + "106,cal,0,64,0,0,128,64,256,0,1,high\n")
    with pytest.raises(ValueError):
        plot_training.main(path, tmp_path / "plot.png")
