"""Tests of python/levsum/dcsweep.py: the DC sweep's density reader, its verdict and its table."""

import os
import sys

import pytest

sys.path.insert(0, os.path.join(os.path.dirname(os.path.dirname(os.path.abspath(__file__))), "python"))

from levsum import dcsweep  # noqa: E402


def test_target_density_known_answers():
    # (1 + u)/2: a swapped sign (0.3 -> 0.35) or a lost factor of 2 (0.3 -> 1.3, 0.65 -> 0.8) fails
    assert dcsweep.target_density(0.3) == pytest.approx(0.65)
    assert dcsweep.target_density(-0.5) == pytest.approx(0.25)
    assert dcsweep.target_density(0.0) == pytest.approx(0.5)


def test_read_figures_and_judge_pass():
    text = "noise line\nuin = 0.3\ncpu_s = 812.5\nones_density = 0.652344\ndensity_err = 0.00234\n"
    figs = dcsweep.read_figures(text)
    dens, err, verdict, cpu, why = dcsweep.judge(0.3, figs)
    assert (dens, verdict, cpu) == (0.652344, "pass", 812.5)
    assert err == pytest.approx(0.002344)


def test_judge_fails_outside_tolerance_either_side():
    # 0.011 above or below (1 + u)/2 fails; 0.009 either side passes
    for d, expect in ((0.641, "pass"), (0.659, "pass"), (0.639, "fail"), (0.661, "fail")):
        assert dcsweep.judge(0.3, {"uin": 0.3, "ones_density": d})[2] == expect


def test_judge_sign_of_input_matters():
    # the density of u = +0.25 read as that of u = -0.25 must fail
    assert dcsweep.judge(-0.25, {"uin": -0.25, "ones_density": 0.625})[2] == "fail"
    assert dcsweep.judge(0.25, {"uin": 0.25, "ones_density": 0.625})[2] == "pass"


def test_no_density_or_wrong_input_fails():
    # a run that stopped prints its CPU time but no density
    dens, err, verdict, cpu, why = dcsweep.judge(0.3, {"uin": 0.3, "cpu_s": 600.0})
    assert (dens, verdict, cpu) == (None, "fail", 600.0) and "no density" in why
    assert dcsweep.judge(0.3, {"uin": 0.25, "ones_density": 0.65})[2] == "fail"
    assert dcsweep.judge(0.3, {"ones_density": 0.65})[2] == "fail"


def test_read_figures_garbled_fails():
    with pytest.raises(dcsweep.SweepError):
        dcsweep.read_figures("ones_density = nan\n")
    with pytest.raises(dcsweep.SweepError):
        dcsweep.read_figures("ones_density = 0.5\nones_density = 0.6\n")


def test_cell_sources():
    text = ("* The cells of bench mod_dc\n* ota_fc, extracted by the project\n* ota_fc\n"
            ".subckt ota_fc A B\n.ends\n* comp\n.subckt comp A B\n.ends\n")
    assert dcsweep.cell_sources(text) == (["ota_fc"], ["comp"])


def _run(root, corner, s, text):
    d = root / f"{corner}_uin_{s}"
    d.mkdir()
    (d / "command.log").write_text(text)


def test_table_passes_and_fails(tmp_path):
    c = "typ_1p20V_27C"
    _run(tmp_path, c, "0.3", "uin = 0.3\nones_density = 0.652344\ncpu_s = 700\n")
    _run(tmp_path, c, "-0.5", "uin = -0.5\nones_density = 0.25\ncpu_s = 690\n")
    text, ok = dcsweep.table(str(tmp_path), ["0.3", "-0.5"], c, "make dc-sweep", "abc1234")
    assert ok and "| +0.3000 | 0.6500 | 0.6523 | +0.0023 | pass |" in text
    # a missing input (its run folder absent) fails the whole table
    text, ok = dcsweep.table(str(tmp_path), ["0.3", "-0.5", "0.5"], c, "make dc-sweep", "abc1234")
    assert not ok and "| +0.5000 | 0.7500 | - | - | fail |" in text


def test_main_table_exit_code(tmp_path):
    c = "typ_1p20V_27C"
    _run(tmp_path, c, "0", "uin = 0\ncpu_s = 300\nError: timestep too small\n")
    out = tmp_path / "t.md"
    assert dcsweep.main(["table", str(tmp_path), str(out), "--inputs", "0"]) == 1
    assert "fail" in out.read_text()
    _run(tmp_path, c, "0.125", "uin = 0.125\nones_density = 0.5625\n")
    assert dcsweep.main(["table", str(tmp_path), str(out), "--inputs", "0.125"]) == 0
    assert dcsweep.main(["table", str(tmp_path), str(out), "--inputs", "one"]) == 2


def test_table_names_a_rerun(tmp_path):
    c = "typ_1p20V_27C"
    _run(tmp_path, c, "0.3", "uin = 0.3\nones_density = 0.648438\nrestarts = 1\ncpu_s = 2900\n")
    _run(tmp_path, c, "0", "uin = 0\nones_density = 0.5\nrestarts = 0\ncpu_s = 1500\n")
    text, ok = dcsweep.table(str(tmp_path), ["0.3", "0"], c, "make dc-sweep", "abc1234")
    assert ok
    row03 = [r for r in text.splitlines() if r.startswith("| +0.3000")][0]
    row0 = [r for r in text.splitlines() if r.startswith("| +0.0000")][0]
    assert "continued from 1 checkpoint" in row03 and "continued" not in row0


def test_run_folder_matched_by_number(tmp_path):
    c = "typ_1p20V_27C"
    _run(tmp_path, c, "0.0", "uin = 0\nones_density = 0.5\n")          # signoff's name for '0'
    _run(tmp_path, c, "-0.125", "uin = -0.125\nones_density = 0.4375\n")
    text, ok = dcsweep.table(str(tmp_path), ["0", "-0.125"], c, "make dc-sweep", "abc1234")
    assert ok and "| +0.0000 | 0.5000 | 0.5000 |" in text and "| -0.1250 | 0.4375 | 0.4375 |" in text
    # +0.125 is not -0.125: the sign is part of the match
    text, ok = dcsweep.table(str(tmp_path), ["0.125"], c, "make dc-sweep", "abc1234")
    assert not ok
    # two folders for one input are an error, not a choice
    _run(tmp_path, c, "0", "uin = 0\nones_density = 0.5\n")
    out = tmp_path / "t.md"
    assert dcsweep.main(["table", str(tmp_path), str(out), "--inputs", "0"]) == 2


def test_main_takes_negative_inputs(tmp_path):
    # the Makefile passes --inputs=LIST: a list that starts with a minus sign is a value, not an option
    c = "typ_1p20V_27C"
    _run(tmp_path, c, "-0.5", "uin = -0.5\nones_density = 0.25\n")
    _run(tmp_path, c, "0.0", "uin = 0\nones_density = 0.5\n")
    out = tmp_path / "t.md"
    assert dcsweep.main(["table", str(tmp_path), str(out), "--inputs=-0.5,0"]) == 0
    assert "| -0.5000 | 0.2500 | 0.2500 | +0.0000 | pass |" in out.read_text()
