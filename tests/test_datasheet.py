"""Tests of the datasheet's generators: tools/datasheet_table.py and the readers of tools/datasheet_plots.py."""

import os
import sys

import pytest

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
sys.path.insert(0, os.path.join(ROOT, "tools"))

import datasheet_table as dt  # noqa: E402

try:
    import datasheet_plots as dp  # noqa: E402
except ImportError:  # pragma: no cover - numpy is in the project's environment
    dp = None


def test_margin_known_and_sign():
    assert dt.margin(40.0, None, 48.0) == pytest.approx(8.0)      # max row: met by 8
    assert dt.margin(50.0, 48.0, None) == pytest.approx(2.0)      # min row: met by 2
    assert dt.margin(0.50, 0.49, 0.51) == pytest.approx(0.01)
    assert dt.margin(52.0, None, 48.0) == pytest.approx(-4.0)     # missed: negative


def test_worst_in_both_orders():
    assert dt.worst([30.0, 38.0], None, 40.0) == 38.0
    assert dt.worst([38.0, 30.0], None, 40.0) == 38.0
    assert dt.worst([49.0, 55.0], 48.0, None) == 49.0
    assert dt.worst([55.0, 49.0], 48.0, None) == 49.0
    # a window: the value nearer either edge
    assert dt.worst([0.5, 0.508], 0.49, 0.51) == 0.508
    assert dt.worst([0.493, 0.5], 0.49, 0.51) == 0.493


def _config(tmp_path):
    lim = tmp_path / "lim.toml"
    lim.write_text('[[spec]]\nname = "gain"\nfigure = "ota_ac.dc_gain_db"\nmin = 48\nunit = "dB"\n')
    cfg = tmp_path / "cfg.toml"
    cfg.write_text(f'include = "{lim}"\n[[spec]]\nname = "settle"\nfigure = "int1_step.settle_ns"\nmax = 40\n')
    return cfg


def test_table_worst_sample_and_margin(tmp_path):
    cfg = _config(tmp_path)
    vals = tmp_path / "values.csv"
    vals.write_text("row,where,value,unit,netlist\n"
                    "gain,typ_1p20V_27C,52.0,dB,extracted\n"
                    "gain,fast_1p32V_0C,49.5,dB,extracted\n"
                    "settle,typ_1p20V_27C sample 1,25.0,ns,schematic\n"
                    "settle,typ_1p20V_27C sample 2,31.0,ns,schematic\n")
    out = dt.table([(str(cfg), str(vals))], "run X")
    gain = [ln for ln in out.splitlines() if ln.startswith("| gain ")][0]
    settle = [ln for ln in out.splitlines() if ln.startswith("| settle ")][0]
    assert "| 52 |" in gain and "| 49.5 |" in gain and "| 1.5 |" in gain
    assert "| 31 |" in settle and "| 9 |" in settle and "run X" in settle


def test_table_missing_or_garbled_fails(tmp_path):
    cfg = _config(tmp_path)
    with pytest.raises(dt.TableError):
        dt.table([(str(cfg), str(tmp_path / "none.csv"))], "run X")
    bad = tmp_path / "bad.csv"
    bad.write_text("row,where,value,unit,netlist\ngain,typ_1p20V_27C,fast,dB,extracted\n")
    with pytest.raises(dt.TableError):
        dt.table([(str(cfg), str(bad))], "run X")
    other = tmp_path / "other.csv"
    other.write_text("row,where,value,unit,netlist\nnot_a_row,typ_1p20V_27C,1,,schematic\n")
    with pytest.raises(dt.TableError):
        dt.table([(str(cfg), str(other))], "run X")


@pytest.mark.skipif(dp is None, reason="numpy missing")
def test_plot_readers_refuse_garbled(tmp_path):
    f = tmp_path / "x.dat"
    f.write_text(" time outd\n" + "".join(f"{i}e-9 {i}e-3\n" for i in range(20)))
    assert dp.read_columns(str(f)).shape == (20, 2)
    f.write_text(" time outd\n1 2\n3 x\n")
    with pytest.raises(dp.PlotError):
        dp.read_columns(str(f))
    s = tmp_path / "sweep.md"
    s.write_text("| input (dBFS) | SNDR (dB) | SQNR (dB) |\n|---|---|---|\n| -6 | 68.9 | 70.2 |\n")
    with pytest.raises(dp.PlotError):       # fewer than five rows: not the sweep's table
        dp.read_sweep(str(s))


def test_splice_replaces_between_markers_only():
    text = "head\n" + dt.BEGIN + "\nold table\n" + dt.END + "\ntail\n"
    out = dt.splice(text, "| a |\n| b |\n")
    assert out == "head\n" + dt.BEGIN + "\n| a |\n| b |\n" + dt.END + "\ntail\n"
    # the markers survive, so a second splice replaces the first
    assert dt.splice(out, "| c |\n") == "head\n" + dt.BEGIN + "\n| c |\n" + dt.END + "\ntail\n"


def test_splice_without_markers_fails():
    with pytest.raises(dt.TableError):
        dt.splice("no markers here\n", "| a |\n")
    with pytest.raises(dt.TableError):
        dt.splice(dt.END + "\n" + dt.BEGIN + "\n", "| a |\n")
    with pytest.raises(dt.TableError):
        dt.splice(dt.BEGIN + "\n" + dt.BEGIN + "\n" + dt.END + "\n", "| a |\n")


def test_table_reads_a_statistic_row_and_refuses_an_unknown_corner(tmp_path):
    cfg = _config(tmp_path)
    vals = tmp_path / "values.csv"
    vals.write_text("row,where,value,unit,netlist\n"
                    '"settle","typ_1p20V_27C, sigma of 12 samples",6.5,ns,schematic\n')
    out = dt.table([(str(cfg), str(vals))], "run X")
    settle = [ln for ln in out.splitlines() if ln.startswith("| settle ")][0]
    assert "| 6.5 |" in settle and "| 33.5 |" in settle
    vals.write_text("row,where,value,unit,netlist\nsettle,nokit_corner,6.5,ns,schematic\n")
    with pytest.raises(dt.TableError):
        dt.table([(str(cfg), str(vals))], "run X")
