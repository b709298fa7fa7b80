"""Tests of python/levsum/rigbench.py: the listed cells' copies left out, the levels passed on, the
figures in the bench's order, and a failed or silent deck that fails the bench."""

import os
import sys

import pytest

sys.path.insert(0, os.path.join(os.path.dirname(os.path.dirname(os.path.abspath(__file__))), "python"))

from levsum import modelrun, rigbench  # noqa: E402
from levsum.modelrun import ModelRunError  # noqa: E402

NETLIST = """* cells
.subckt ota_fc VDDA VSSA INP INN OUTP OUTN
M1 a b c d nmos
.ends ota_fc
.subckt Int1 A B
.ends
"""


def test_subckt_names_top_level_only():
    text = NETLIST + ".subckt outer a\n.subckt inner b\n.ends inner\n.ends outer\n"
    assert rigbench.subckt_names(text) == {"ota_fc", "int1", "outer"}


def test_drop_subckts_keeps_the_rest():
    deck = (".subckt int2 X\nXA X 0 ota_fc\n.ends\n"
            ".subckt OTA_FC VDDA VSSA\nMcopy a b c d nmos\n.ends\n"
            ".subckt cmfb_sc A\nR1 A 0 1k\n.ends\nXTOP n 0 int2\n")
    out = rigbench.drop_subckts(deck, {"ota_fc"}).splitlines()
    assert out == [".subckt int2 X", "XA X 0 ota_fc", ".ends", ".subckt cmfb_sc A", "R1 A 0 1k", ".ends",
                   "XTOP n 0 int2"]
    # nothing listed: unchanged
    assert rigbench.drop_subckts(deck, set()) == deck


def test_drop_subckts_unbalanced_fails():
    with pytest.raises(ModelRunError):
        rigbench.drop_subckts(".subckt a x\nR1 x 0 1\n", {"b"})
    with pytest.raises(ModelRunError):
        rigbench.drop_subckts("R1 x 0 1\n.ends\n", {"b"})


def test_level_subs_full_precision():
    s = rigbench.level_subs({"net_x1_cm_v": 0.5074431234, "other": 1.0}, ("net_x1_cm_v",))
    assert s == {"NET_X1_CM_V": "0.5074431234"}


def _fake(tmp_path, monkeypatch, logs):
    """rigbench.run with the two decks answered by `logs` (net, rig); returns the decks it was given."""
    (tmp_path / "benches").mkdir(exist_ok=True)
    (tmp_path / "benches" / "int1_overshoot_net.sp").write_text("net deck\n.end\n")
    (tmp_path / "benches" / "int1_overshoot.sp").write_text(
        "rig deck\n.param a=@NET_X1_CM_V@ b=@NET_SUM_CM_V@ c=@NET_CMC_V@ d=@OS_PRED_PCT@\n.end\n")
    net = tmp_path / "cells.spice"
    net.write_text(NETLIST)
    for k, v in (("SIGNOFF_DIR", str(tmp_path)), ("SIGNOFF_HEADER", "/h.spice"), ("SIGNOFF_NETLIST", str(net)),
                 ("PDK_ROOT", "/pdk")):
        monkeypatch.setenv(k, v)
    seen = []

    def run_spice(name, text, workdir):
        seen.append(text)
        return logs[len(seen) - 1]
    monkeypatch.setattr(modelrun, "run_spice", run_spice)
    return seen


NET_LOG = "pm_int1p2_deg = 80.022\nos_pred_pct = 0\nnet_x1_cm_v = 0.56644\nnet_sum_cm_v = 0.3561\nnet_cmc_v = 0.3185\n"
RIG_LOG = ("os_meas_pct = -0.2\nos_agree_pct = -0.2\nstep_mv = 15.57\nvcmo_v = 0.566\nvcmi_v = 0.324\n"
           "x1_cm_err_mv = -1.9\nsum_cm_err_mv = -30.8\ncmc_v = 0.318\n")


def test_run_passes_levels_and_keeps_order(tmp_path, monkeypatch):
    seen = _fake(tmp_path, monkeypatch, [NET_LOG, RIG_LOG])
    figs = rigbench.run("int1_overshoot", root=str(tmp_path))
    assert [n for n, _ in figs] == ["pm_int1p2_deg", "os_pred_pct", "os_meas_pct", "os_agree_pct", "step_mv",
                                    "vcmo_v", "vcmi_v", "x1_cm_err_mv", "sum_cm_err_mv", "cmc_v"]
    assert dict(figs)["pm_int1p2_deg"] == 80.022 and dict(figs)["sum_cm_err_mv"] == -30.8
    assert ".param a=0.56644 b=0.3561 c=0.3185 d=0.0" in seen[1]
    assert "@" not in seen[1]


def test_run_missing_or_garbled_figure_fails(tmp_path, monkeypatch):
    _fake(tmp_path, monkeypatch, [NET_LOG.replace("net_cmc_v = 0.3185\n", ""), RIG_LOG])
    with pytest.raises(ModelRunError):
        rigbench.run("int1_overshoot", root=str(tmp_path))
    _fake(tmp_path, monkeypatch, [NET_LOG, RIG_LOG.replace("step_mv = 15.57", "step_mv = nan")])
    with pytest.raises(ModelRunError):
        rigbench.run("int1_overshoot", root=str(tmp_path))


def test_run_failed_simulation_fails(tmp_path, monkeypatch):
    _fake(tmp_path, monkeypatch, [NET_LOG, RIG_LOG])

    def boom(name, text, workdir):
        raise ModelRunError(f"{name}: ngspice exited 1")
    monkeypatch.setattr(modelrun, "run_spice", boom)
    with pytest.raises(ModelRunError):
        rigbench.run("int1_overshoot", root=str(tmp_path))


def test_main_unknown_bench_or_arguments(monkeypatch, capsys):
    monkeypatch.setenv("SIGNOFF_DIR", "/nonexistent")
    assert rigbench.main([]) == 2
    assert rigbench.main(["int1_leak"]) == 1
