"""Tests of python/levsum/extcap.py: the drawn array gives zero ratio and side errors; one Cint1 unit
wired to C3's nodes (on either side) is seen at its size; known strays; missing, garbled or incomplete
netlists fail with exit 1."""

import os
import subprocess
import sys

import pytest

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
sys.path.insert(0, os.path.join(ROOT, "python"))

from levsum.extcap import ExtError, figures, number  # noqa: E402

EXTCAP = os.path.join(ROOT, "python", "levsum", "extcap.py")
UNIT = "w=12.86u l=12.86u"


def netlist(moved=None, wires=""):
    """int1's 72 MIM units, as the layout holds them; `moved` = 'A' or 'B' wires one Cint1 unit of
    that side to C3's nodes instead."""
    side = {"A": dict(s="SA", bs="BSA", p="CRPA", q="CRPB", i1="IA1", i2="IA2", qq="QA", o="OUTP",
                      b4="B4A", r4p="C4RPA", r4q="C4RPB"),
            "B": dict(s="SB", bs="BSB", p="CRNA", q="CRNB", i1="IB1", i2="IB2", qq="QB", o="OUTN",
                      b4="B4B", r4p="C4RNA", r4q="C4RNB")}
    out, k = [".subckt other A B", "X1 A B cap_cmim w=1u l=1u", ".ends", ".subckt int1 VDDA VSSA"], 0
    for sd, n in side.items():
        pairs = ([(n["s"], n["bs"])] * 2 + [(n["s"], n["p"])] * 2 + [(n["s"], n["q"])] * 2
                 + [(n["i1"], n["i2"])] * 16 + [(n["qq"], n["o"])] * 8 + [(n["qq"], n["b4"])] * 2
                 + [(n["qq"], n["r4p"])] * 2 + [(n["qq"], n["r4q"])] * 2)
        if moved == sd:
            pairs[6] = (n["qq"], n["o"])
        for a, b in pairs:
            k += 1
            out.append(f"X{k} {a} {b} cap_cmim {UNIT}")
    out.append("XM1 OUTP P2 IA2 VSSA sg13_lv_nmos w=32u l=0.5u ng=8")
    out += wires.splitlines()
    out.append(".ends int1")
    return "\n".join(out) + "\n"


def fig(text):
    return dict(figures(text))


def test_drawn_array():
    f = fig(netlist())
    assert f["ratio_err_pct"] == pytest.approx(0, abs=1e-9)
    assert f["side_err_pct"] == pytest.approx(0, abs=1e-9)
    assert f["units"] == 72


@pytest.mark.parametrize("side", ["A", "B"])
def test_cint_unit_on_c3(side):
    f = fig(netlist(moved=side))
    # Cint1 15 units, C3 9: (9/15)/(8/16) - 1 = 20%; side A against B, worst over the groups: C3's
    # 9/8 - 1 (moved on A) or 1 - 8/9 (moved on B)
    assert f["ratio_err_pct"] == pytest.approx(20.0, rel=1e-6)
    expect = (1 - 8 / 9) * 100 if side == "B" else (9 / 8 - 1) * 100
    assert f["side_err_pct"] == pytest.approx(expect, rel=1e-6)


def test_strays_and_plate_extra():
    wires = "\n".join(["C1 SA untied_substrate 3f", "C2 SA P2 1.5f", "C3 SB 0 4f",
                       "C4 IA1 VSSA 16e-15", "C5 QA OUTP 2f", "C6 IB2 IB1 40.02f"])
    f = fig(netlist(wires=wires))
    assert f["stray_sa_ff"] == pytest.approx(4.5)
    assert f["stray_sb_ff"] == pytest.approx(4.0)
    assert f["stray_ia1_ff"] == pytest.approx(16.0)
    assert f["stray_qa_ff"] == pytest.approx(2.0)
    assert f["stray_qb_ff"] == pytest.approx(0.0)
    # the worst group: side B's Cint1 with 40.02 fF between its plates (1% of 16 units of 250.1 fF),
    # ahead of side A's C3 with 2 fF (0.1%)
    unit = 1.5e-15 * 12.86 ** 2 + 0.04e-15 * 4 * 12.86
    assert f["plate_extra_pct"] == pytest.approx(40.02e-15 / (16 * unit) * 100, rel=1e-6)
    f = fig(netlist(wires="C5 QA OUTP 20f\nC6 IB2 IB1 4f"))
    assert f["plate_extra_pct"] == pytest.approx(20e-15 / (8 * unit) * 100, rel=1e-6)


def test_continuation_and_numbers():
    text = netlist().replace(f"X1 SA BSA cap_cmim {UNIT}", "X1 SA BSA cap_cmim\n+ w=12.86u l=12.86u")
    assert fig(text)["units"] == 72
    assert number("3f") == pytest.approx(3e-15)
    assert number("1.5e-15") == pytest.approx(1.5e-15)
    with pytest.raises(ExtError):
        number("3x")


def test_missing_group_fails():
    text = "\n".join(ln for ln in netlist().splitlines() if " B4B " not in ln)
    with pytest.raises(ExtError, match="c4s"):
        figures(text)


def test_garbled_line_fails():
    with pytest.raises(ExtError):
        figures(netlist(wires="Q1 a b c"))
    with pytest.raises(ExtError):
        figures(netlist(wires="C9 SA"))


def test_no_int1_fails():
    with pytest.raises(ExtError, match="no subckt"):
        figures(".subckt int2 A B\n.ends\n")


def run(*args, env=None):
    return subprocess.run([sys.executable, EXTCAP, *args], capture_output=True, text=True, env=env)


def test_cli(tmp_path):
    p = tmp_path / "int1.spice"
    p.write_text(netlist())
    r = run(str(p))
    assert r.returncode == 0
    got = dict(ln.split(" = ") for ln in r.stdout.splitlines())
    assert abs(float(got["ratio_err_pct"])) < 1e-9 and float(got["units"]) == 72
    r = run(str(tmp_path / "missing.spice"))
    assert r.returncode == 1 and r.stdout == ""
    env = dict(os.environ)
    env.pop("SIGNOFF_NETLIST", None)
    r = run(env=env)
    assert r.returncode == 1 and "SIGNOFF_NETLIST" in r.stderr
