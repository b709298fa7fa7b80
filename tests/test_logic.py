"""Tests of python/levsum/logic.py and python/levsum/flowfig.py: the sinc3 benches' figures.

Known answers from lines as the benches and ORFS write them; each garbled, missing, repeated or
swapped input must fail, never read as zero.
"""

import json
import os
import subprocess
import sys

import pytest

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
sys.path.insert(0, os.path.join(ROOT, "python"))

from levsum.logic import (LogicError, bench_result, cell_area, reset_result,  # noqa: E402
                          route_violations, sta_slacks)

FLOWFIG = os.path.join(ROOT, "python", "levsum", "flowfig.py")

BENCH_LOG = """sine: word 3: dout -1474, reference -6004
dc: mean word 4096.0 over 392 words, 2^15 U_DC = 4096.0
sinc3_tb: failures 17 words 1200
tb/sinc3_tb.sv:218: $finish called at 1280601000 (1ps)
"""

ROUTE_LOG = """[INFO DRT-0195] Start 0th optimization iteration.
    Completing 100% with 246 violations.
[INFO DRT-0199]   Number of violations = 246.
[INFO DRT-0195] Start 1st optimization iteration.
[INFO DRT-0199]   Number of violations = 84.
[INFO DRT-0195] Start 3rd optimization iteration.
[INFO DRT-0199]   Number of violations = 3.
"""


def sta(corner, setup, hold):
    return f"Startpoint: bit_in (input port clocked by clk)\n  1.478   slack (MET)\n" \
           f"corner {corner} setup_ns {setup} hold_ns {hold}\n"


# ---- the simulations ---------------------------------------------------------------------------

def test_bench_result_known_answer():
    assert bench_result(BENCH_LOG) == (17, 1200)
    assert bench_result("sinc3_tb: failures 0 words 400\n") == (0, 400)


@pytest.mark.parametrize("text", [
    "",                                                          # no result
    "sinc3_tb: failures words 1200\n",                           # garbled
    "sinc3_tb: failures -3 words 1200\n",                        # not a count
    "sinc3_tb: failures 0 words 0\n",                            # no word received
    "sinc3_tb: failures 0 words 1200\nsinc3_tb: failures 4 words 1200\n",  # two runs in one log
])
def test_bench_result_refuses(text):
    with pytest.raises(LogicError):
        bench_result(text)


def test_reset_result_known_answer():
    assert reset_result("sinc3_reset_tb: unknowns 576 samples 265\n$finish\n") == (576, 265)


@pytest.mark.parametrize("text", [
    "",
    "sinc3_reset_tb: unknowns x samples 265\n",
    "sinc3_reset_tb: unknowns 0 samples 0\n",
    "sinc3_tb: failures 0 words 1200\n",                          # the other bench's line
])
def test_reset_result_refuses(text):
    with pytest.raises(LogicError):
        reset_result(text)


# ---- the flow ----------------------------------------------------------------------------------

def test_route_violations_is_the_last_iteration():
    # falling and then rising counts: the last line counts, not the least or the most
    assert route_violations(ROUTE_LOG, {"detailedroute__route__drc_errors": 3}) == 3
    rising = ROUTE_LOG.replace("= 246.", "= 1.").replace("= 84.", "= 2.")
    assert route_violations(rising, {"detailedroute__route__drc_errors": 3}) == 3
    zero = ROUTE_LOG.replace("= 3.", "= 0.")
    assert route_violations(zero, {"detailedroute__route__drc_errors": 0}) == 0


@pytest.mark.parametrize("log, metrics", [
    ("", {"detailedroute__route__drc_errors": 0}),                # no router line
    (ROUTE_LOG, {}),                                              # no metric
    (ROUTE_LOG, {"detailedroute__route__drc_errors": 0}),         # log and metric disagree
    (ROUTE_LOG, {"detailedroute__route__drc_errors": "3"}),       # not a count
    (ROUTE_LOG, {"detailedroute__route__drc_errors": 3.0}),
])
def test_route_violations_refuses(log, metrics):
    with pytest.raises(LogicError):
        route_violations(log, metrics)


def test_sta_slacks_known_answer_and_sign():
    assert sta_slacks(sta("slow", "67.0066", "0.3167"), "slow") == (67.0066, 0.3167)
    assert sta_slacks(sta("fast", "68.6478", "-0.0125"), "fast") == (68.6478, -0.0125)


@pytest.mark.parametrize("text, corner", [
    (sta("fast", "1.0", "2.0"), "slow"),                          # another corner's log
    ("", "slow"),
    (sta("slow", "nan", "0.1"), "slow"),
    (sta("slow", "1e30", "0.1"), "slow"),                         # nothing constrained
    (sta("slow", "abc", "0.1"), "slow"),
    (sta("slow", "1.0", "0.1") + sta("slow", "2.0", "0.2"), "slow"),
])
def test_sta_slacks_refuses(text, corner):
    with pytest.raises(LogicError):
        sta_slacks(text, corner)


def test_cell_area():
    assert cell_area({"finish__design__instance__area__stdcell": 16215.3}) == 16215.3
    for bad in ({}, {"finish__design__instance__area__stdcell": 0},
                {"finish__design__instance__area__stdcell": "16215.3"}):
        with pytest.raises(LogicError):
            cell_area(bad)


def write_flow(tmp_path, slow, fast, drc=0):
    (tmp_path / "route.log").write_text(ROUTE_LOG.replace("= 3.", f"= {drc}."))
    (tmp_path / "route.json").write_text(json.dumps({"detailedroute__route__drc_errors": drc}))
    (tmp_path / "slow.log").write_text(slow)
    (tmp_path / "fast.log").write_text(fast)
    (tmp_path / "report.json").write_text(json.dumps({"finish__design__instance__area__stdcell": 16215.3}))


def flowfig(tmp_path, slow="slow.log", fast="fast.log"):
    return subprocess.run([sys.executable, FLOWFIG, "--route", str(tmp_path / "route.log"),
                           "--metrics", str(tmp_path / "route.json"),
                           "--sta", str(tmp_path / slow), str(tmp_path / fast),
                           "--report", str(tmp_path / "report.json")],
                          capture_output=True, text=True)


def test_flowfig_names_each_corner_rightly(tmp_path):
    # unequal slacks at the two corners: each figure must come from its own corner's log
    write_flow(tmp_path, sta("slow", "67.0", "0.3"), sta("fast", "68.6", "0.1"))
    p = flowfig(tmp_path)
    assert p.returncode == 0, p.stderr
    assert p.stdout.splitlines() == [
        "route_violations = 0",
        "setup_slack_slow_ns = 67.0000",
        "hold_slack_fast_ns = 0.1000",
        "setup_slack_fast_ns = 68.6000",
        "hold_slack_slow_ns = 0.3000",
        "area_um2 = 16215.3000",
    ]


def test_flowfig_fails_on_swapped_or_missing_logs(tmp_path):
    write_flow(tmp_path, sta("slow", "67.0", "0.3"), sta("fast", "68.6", "0.1"))
    swapped = flowfig(tmp_path, slow="fast.log", fast="slow.log")
    assert swapped.returncode == 1 and swapped.stdout == ""
    missing = flowfig(tmp_path, fast="absent.log")
    assert missing.returncode == 1 and missing.stdout == ""
    (tmp_path / "route.json").write_text("{not json")
    garbled = flowfig(tmp_path)
    assert garbled.returncode == 1 and garbled.stdout == ""


def test_sinc3_sim_fails_without_its_simulators(tmp_path):
    # with no Verilator or Icarus on PATH the bench prints no figure and exits non-zero
    env = dict(os.environ, PATH=str(tmp_path), SIGNOFF_DIR=str(tmp_path / "work"))
    p = subprocess.run([sys.executable, os.path.join(ROOT, "tb", "sinc3_sim.py")], env=env,
                       capture_output=True, text=True)
    assert p.returncode == 1
    assert "failures =" not in p.stdout and "reset_unknowns =" not in p.stdout
    assert "not installed" in p.stderr
