"""Tests of tools/reduce_extracted.py: fingers merged with their junctions on the right side,
dummies dropped, every parasitic capacitor kept, and a garbled or missing input refused."""

import os
import subprocess
import sys

import pytest

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
sys.path.insert(0, os.path.join(ROOT, "tools"))

import reduce_extracted as rx  # noqa: E402

# Three fingers of one PMOS between OUT and N1 (the second written source-first), one finger with
# another gate, a shorted dummy on VDDA, two MIM units and a dummy MIM, parallel and single
# parasitic capacitors.
CELL = """* t, extracted by Magic
.subckt t VDDA VSSA IN OUT
X0 OUT IN N1 VDDA sg13_lv_pmos ad=1p pd=4u as=2p ps=8u w=2u l=0.13u pre_layout=0
X1 N1 IN OUT VDDA sg13_lv_pmos ad=3p pd=12u as=5p ps=20u w=2u l=0.13u pre_layout=0
X2 OUT IN N1 VDDA sg13_lv_pmos ad=0.5p pd=2u as=0.25p ps=1u w=4u l=0.13u pre_layout=0
X3 OUT VSSA N1 VDDA sg13_lv_pmos ad=1p pd=4u as=1p ps=4u w=2u l=0.13u pre_layout=0
X4 VDDA VDDA VDDA VDDA sg13_lv_pmos ad=9p pd=9u as=9p ps=9u w=2u l=0.13u pre_layout=0
X5 OUT N1 cap_cmim l=12.86u w=12.86u
X6 OUT N1 cap_cmim l=12.86u w=12.86u
X7 VSSA VSSA cap_cmim l=12.86u w=12.86u
C0 OUT VSSA 2e-15
C1 VSSA OUT 1e-15
C2 IN OUT 3e-16
.ends t
"""


def run(tmp_path, text):
    src = tmp_path / "in.spice"
    src.write_text(text)
    dst = tmp_path / "out" / "t.spice"
    r = rx.reduce(str(src), str(dst))
    return r, rx.read(str(dst))


def test_fingers_merged_with_junctions_on_their_side(tmp_path):
    r, (name, ports, mos, mims, caps) = run(tmp_path, CELL)
    assert (name, ports) == ("t", ["VDDA", "VSSA", "IN", "OUT"])
    assert (r["mos_in"], r["mos_out"], r["mos_dummies"]) == (5, 2, 1)
    m = [d for d in mos if d["g"] == "IN"]
    assert len(m) == 1
    m = m[0]
    assert (m["d"], m["s"], m["b"]) == ("OUT", "N1", "VDDA")
    assert m["w"] == pytest.approx(8e-6) and m["ng"] == 3 and m["l"] == pytest.approx(0.13e-6)
    # OUT side: X0's ad, X1's as (it is written source-first), X2's ad
    assert m["ad"] == pytest.approx((1 + 5 + 0.5) * 1e-12)
    assert m["as"] == pytest.approx((2 + 3 + 0.25) * 1e-12)
    assert m["pd"] == pytest.approx((4 + 20 + 2) * 1e-6)
    assert m["ps"] == pytest.approx((8 + 12 + 1) * 1e-6)
    assert m["other"] == {"pre_layout": "0"}
    other = [d for d in mos if d["g"] == "VSSA"]
    assert len(other) == 1 and other[0]["w"] == pytest.approx(2e-6) and other[0]["ng"] == 1


def test_dummies_dropped_capacitors_kept(tmp_path):
    r, (_, _, _, mims, caps) = run(tmp_path, CELL)
    assert [(p, m) for _, p, m, _ in mims] == [("OUT", "N1"), ("OUT", "N1")]
    assert (r["mim_in"], r["mim_out"]) == (3, 2)
    got = {tuple(sorted((a, b))): c for _, a, b, c in caps}
    assert got == {("OUT", "VSSA"): pytest.approx(3e-15), ("IN", "OUT"): pytest.approx(3e-16)}
    assert r["c_in_fF"] == pytest.approx(3.3) and r["kept_pct"] == pytest.approx(100.0)


def test_order_of_fingers_does_not_matter(tmp_path):
    lines = CELL.splitlines()
    swapped = "\n".join(lines[:2] + [lines[3], lines[2]] + lines[4:]) + "\n"
    _, (_, _, mos, _, _) = run(tmp_path, swapped)
    m = [d for d in mos if d["g"] == "IN"][0]
    # now X1 comes first: its drain N1 is the merged drain, and the OUT side is the source
    assert (m["d"], m["s"]) == ("N1", "OUT")
    assert m["as"] == pytest.approx(6.5e-12) and m["ad"] == pytest.approx(5.25e-12)


def test_zero_source_area_written_drain_first(tmp_path):
    text = CELL.replace("as=2p ps=8u w=2u", "as=0 ps=0 w=2u").replace(
        "X1 N1 IN OUT VDDA sg13_lv_pmos ad=3p pd=12u as=5p", "X1 N1 IN OUT VDDA sg13_lv_pmos ad=0 pd=0 as=5p"
    ).replace("ad=0.5p pd=2u as=0.25p ps=1u", "ad=0.5p pd=2u as=0 ps=0")
    _, (_, _, mos, _, _) = run(tmp_path, text)
    m = [d for d in mos if d["g"] == "IN"][0]
    # every finger's N1 side is 0: the kit would estimate both areas, so OUT's side goes first
    assert (m["d"], m["s"]) == ("N1", "OUT")
    assert m["ad"] == 0 and m["as"] == pytest.approx(6.5e-12)


def test_different_length_or_bulk_not_merged(tmp_path):
    text = CELL.replace("X2 OUT IN N1 VDDA sg13_lv_pmos ad=0.5p pd=2u as=0.25p ps=1u w=4u l=0.13u",
                        "X2 OUT IN N1 VDDA sg13_lv_pmos ad=0.5p pd=2u as=0.25p ps=1u w=4u l=0.2u")
    text = text.replace("X3 OUT VSSA N1 VDDA", "X3 OUT IN N1 OUT")
    r, (_, _, mos, _, _) = run(tmp_path, text)
    assert r["mos_out"] == 3
    assert sorted(d["ng"] for d in mos) == [1, 1, 2]


@pytest.mark.parametrize("bad, says", [
    ("R0 OUT IN 1k\n", "line not understood"),
    ("X9 OUT IN N1 VDDA sg13_lv_pmos w=2u l=0.13u pre_layout=0\n", "without as"),
    ("X9 OUT IN N1 VDDA sg13_lv_pmos ad=1p pd=4u as=2p ps=8u w=2u l=0.13u m=2\n", "m other than 1"),
    ("X9 OUT IN N1 sg13_lv_pmos ad=1p pd=4u as=2p ps=8u w=2u l=0.13u\n", "needs 4 nodes"),
    ("X9 OUT IN rppd w=1u l=2u\n", "not handled"),
    ("C9 OUT IN 1ff\n", "not a number"),
    (".subckt u A B\n", "second .subckt"),
])
def test_garbled_input_fails(tmp_path, bad, says):
    text = CELL.replace(".ends t", bad + ".ends t")
    with pytest.raises(rx.ReduceError, match=says):
        run(tmp_path, text)


def test_no_subckt_or_no_ends_fails(tmp_path):
    with pytest.raises(rx.ReduceError, match="no complete"):
        run(tmp_path, CELL.replace(".ends t\n", ""))
    with pytest.raises(rx.ReduceError, match="outside"):
        run(tmp_path, CELL.replace(".subckt t VDDA VSSA IN OUT\n", ""))


def test_command_line_exit_codes(tmp_path):
    tool = os.path.join(ROOT, "tools", "reduce_extracted.py")
    missing = subprocess.run([sys.executable, tool, str(tmp_path / "none.spice"), str(tmp_path / "o.spice")],
                             capture_output=True, text=True)
    assert missing.returncode == 1 and "none.spice" in missing.stderr
    src = tmp_path / "in.spice"
    src.write_text(CELL)
    ok = subprocess.run([sys.executable, tool, str(src), str(tmp_path / "o.spice")],
                        capture_output=True, text=True)
    assert ok.returncode == 0, ok.stderr
    assert "MOS 5 -> 2" in ok.stdout and "(100.0%)" in ok.stdout
