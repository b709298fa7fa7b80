"""Tests of python/levsum/modbench.py: the model's ones-density window and the deck flattening."""

import os
import sys

import numpy as np
import pytest

sys.path.insert(0, os.path.join(os.path.dirname(os.path.dirname(os.path.abspath(__file__))), "python"))

from levsum import modbench  # noqa: E402
from levsum.modelrun import ModelRunError  # noqa: E402


def test_density_counts_bits_32_to_287_only():
    # ones only inside the window: 1.0; ones only outside it: 0.0 (a window shifted by one cycle or
    # of the wrong length would read neither)
    b = np.zeros(300, dtype=int)
    b[32:288] = 1
    assert modbench.model_density(b) == 1.0
    assert modbench.model_density(1 - b) == 0.0


def test_density_known_pattern():
    # 9 ones in 16 (one eighth of the reference): 0.5625 over 256 = 16 periods
    pat = np.array([1, 0, 1, 0, 1, 0, 1, 0, 1, 1, 0, 1, 0, 1, 0, 1])
    b = np.tile(pat, 18)
    assert modbench.model_density(b) == pytest.approx(0.5625)


def test_density_short_or_garbled_fails():
    with pytest.raises(ModelRunError):
        modbench.model_density(np.ones(287, dtype=int))
    b = np.ones(288)
    b[100] = 2
    with pytest.raises(ModelRunError):
        modbench.model_density(b)
    with pytest.raises(ModelRunError):
        modbench.model_density(np.ones((288, 2)))


def test_flatten_inlines_relative_includes(tmp_path):
    (tmp_path / "benches").mkdir()
    (tmp_path / "benches" / "a.inc").write_text("* fragment a\nR1 x 0 1k\n.include benches/b.inc\n")
    (tmp_path / "benches" / "b.inc").write_text("C1 x 0 1p\n")
    deck = tmp_path / "benches" / "top.sp"
    deck.write_text("title line\n.include benches/a.inc\n"
                    ".include $PDK_ROOT/ihp-sg13g2/libs.ref/sg13g2_stdcell/spice/sg13g2_stdcell.spice\n"
                    ".include /abs/path.spice\n.end\n")
    out = modbench.flatten(str(deck), root=str(tmp_path)).splitlines()
    assert out == ["title line", "* fragment a", "R1 x 0 1k", "C1 x 0 1p", ".include /abs/path.spice", ".end"]


def test_flatten_missing_include_fails(tmp_path):
    deck = tmp_path / "top.sp"
    deck.write_text("title\n.include benches/none.inc\n")
    with pytest.raises(ModelRunError):
        modbench.flatten(str(deck), root=str(tmp_path))


def test_main_rejects_bad_arguments(capsys):
    assert modbench.main(["benches/mod_eighth.sp"]) == 2
    assert modbench.main(["benches/mod_eighth.sp", "one-eighth"]) == 1



DECK = """title
VCLK_S clk_src 0 PULSE(0 {vddd} 10n 0.2n 0.2n 49.8n 100n)
VRST_S rst_src 0 PULSE(0 {vddd} {trst} 0.2n 0.2n 1 2)
RRST rst_src RST_N 50
XDUT vdda 0 clk RST_N bit levsum_mod
.ic v(xdut.x1p)={ic_vcmo}
.nodeset v(xdut.vbn)=0.35
+ v(xdut.vbp)=0.65
.tran 1n {trst + 28.95u} 0 5n
.control
* @save
save v(bit)
* @start
tran 10p 10p
reset
* @run
option reltol=1e-3 trtol=14
run
* @record
wrdata mod.dat bit
* @timing
echo "t_first 1e-7" > mod.par
.endc
.end
"""
DISPLAY = """    bit                 : voltage, real, 3 long
    clk_src             : voltage, real, 3 long
    n.xdut.xm1.nsg13_lv_nmos#SI: voltage, real, 3 long
    rst_n               : voltage, real, 3 long
    time                : time, real, 3 long [default scale]
    vclk_s#branch       : current, real, 3 long
    xdut.x1p            : voltage, real, 3 long
"""
STOP = "doAnalyses: TRAN:  Timestep too small; time = 2.04125e-05, timestep = 6.25e-21\n"


def _fake(outcomes, seen):
    """A stand-in for modelrun.run_spice: the node listing for the first call, then for each run the
    next outcome (ok, mod.dat rows as (t, bit), checkpoint time or None) written into d/name/, raising
    for a stopped run as run_spice does."""
    def spice(name, text, d):
        seen.append((name, text))
        f = os.path.join(d, name)
        os.makedirs(f, exist_ok=True)
        if name == "mod_nodes":
            return DISPLAY
        ok, rows, t_ck, *rest = outcomes.pop(0)
        t_last = rest[0] if rest else (t_ck or 0) + 7e-9
        with open(os.path.join(f, "mod.dat"), "w", encoding="utf-8") as g:
            g.write("time bit\n" + "".join(f"{t:.6e} {b}\n" for t, b in rows))
        if t_ck is not None:
            with open(os.path.join(f, "ckpt.par"), "w", encoding="utf-8") as g:
                g.write(f"t_last {t_last:.6e}\nt_ck {t_ck:.6e}\n")
            with open(os.path.join(f, "ckpt.ic"), "w", encoding="utf-8") as g:
                g.write(".ic v(xdut.x1p)=0.57\n.ic v(bit)=1.2\n")
        if name == "mod":                # the first run's timing, as its @timing part writes it
            with open(os.path.join(f, "mod.par"), "w", encoding="utf-8") as g:
                g.write("period 100e-9\nt_first 3.3e-7\nt_release 1.5e-7\nt_hold_start 1e-8\n")
        log = "done" if ok else STOP
        with open(os.path.join(f, "run.log"), "w", encoding="utf-8") as g:
            g.write(log)
        if not ok:
            raise ModelRunError(f"{name}: ngspice exited 1")
        return log
    return spice


def test_node_names_and_forced_nodes():
    assert modbench.node_names(DISPLAY) == ["bit", "clk_src", "rst_n", "xdut.x1p"]
    assert {"clk_src", "rst_src", "0"} <= modbench.source_nodes(DECK)
    assert "xdut.x1p" not in modbench.source_nodes(DECK)


def test_run_deck_that_goes_through(tmp_path):
    seen = []
    n = modbench.run_deck(DECK, str(tmp_path), _fake([(True, [(0, 0), (1e-6, 1)], 95e-9)], seen))
    assert n == 0 and [x[0] for x in seen] == ["mod_nodes", "mod"]
    run = seen[1][1]
    # every node but the sources' is saved and checkpointed; the deck's parts are all there, in order
    assert "v(xdut.x1p)" in run and "find v(rst_n)" in run and "find v(clk_src)" not in run
    assert run.index("tran 10p 10p") < run.index("\nrun\n") < run.index("wrdata") < run.index("t_first")


def test_run_deck_continues_from_the_checkpoint(tmp_path):
    seen = []
    t_ck = 20.305e-6                     # 5 ns before the CLK rise at 20.31 us
    first = (False, [(0, 0), (20.2e-6, 1), (20.3e-6, 0), (20.4e-6, 1)], t_ck)
    # two periods at trtol 7 past the stop: its record to 210 ns, its own checkpoint at 200 ns
    past = (True, [(0, 1), (0.1e-6, 0), (0.21e-6, 1)], t_ck + 0.2e-6, t_ck + 0.21e-6)
    rest = (True, [(0, 1), (0.1e-6, 0), (8.5e-6, 1)], t_ck + 8.5e-6 - 5e-9)
    n = modbench.run_deck(DECK, str(tmp_path), _fake([first, past, rest], seen))
    assert n == 1 and [x[0] for x in seen] == ["mod_nodes", "mod", "mod_c1a", "mod_c1b"]
    a, b = seen[2][1], seen[3][1]
    assert "PULSE(0 {vddd} 5e-09 0.2n" in a and "PULSE(0 {vddd} 5e-09 0.2n" in b   # rises 5 ns after zero
    assert "VRST_S rst_src 0 {vddd}" in a                       # the reset stays released
    assert ".tran 1n {min((trst + 28.95u) - 2.0305e-05, 2.1e-07)} 0 5n" in a
    assert ".tran 1n {(trst + 28.95u) - 2.0505e-05} 0 5n" in b
    assert "trtol=7" in a and "trtol=14" not in a and "trtol=14" in b
    assert ".ic v(xdut.x1p)=0.57" in a and "{ic_vcmo}" not in a and ".nodeset" not in a and "+ v(xdut.vbp)" not in a
    assert "tran 10p 10p" not in a and "t_first" not in a and "wrdata" in a
    assert "let ck_tl = time[length(time)-1] + 2.0305e-05" in a
    rec = (tmp_path / "mod" / "mod.dat").read_text().splitlines()
    times = [float(r.split()[0]) for r in rec[1:]]
    # the first run's rows before the checkpoint, the two periods, then the rest, in order
    assert rec[0] == "time bit"
    assert times == pytest.approx([0, 20.2e-6, 20.3e-6, t_ck, t_ck + 0.1e-6, t_ck + 0.2e-6, t_ck + 0.3e-6,
                                   t_ck + 8.7e-6])
    assert [r.split()[1] for r in rec[1:]] == ["0", "1", "0", "1", "0", "1", "0", "1"]


def test_run_deck_stop_near_the_end(tmp_path):
    # the two periods at trtol 7 reach the deck's end: no further segment
    seen = []
    t_ck = 29.005e-6
    first = (False, [(0, 0), (29e-6, 1), (29.05e-6, 0)], t_ck)
    past = (True, [(0, 1), (0.095e-6, 0)], t_ck - 0.1e-6, t_ck + 0.095e-6)
    assert modbench.run_deck(DECK, str(tmp_path), _fake([first, past], seen)) == 1
    assert [x[0] for x in seen] == ["mod_nodes", "mod", "mod_c1a"]


def test_run_deck_other_failure_or_no_progress_raises(tmp_path):
    # a failure that is not a stop is passed on
    spice = _fake([(True, [(0, 0), (1e-6, 1)], None)], [])
    def singular(name, text, d):
        if name == "mod":
            os.makedirs(os.path.join(d, name), exist_ok=True)
            (tmp_path / "a" / "mod" / "run.log").write_text("singular matrix")
            raise ModelRunError("mod: singular matrix")
        return spice(name, text, d)
    with pytest.raises(ModelRunError, match="singular"):
        modbench.run_deck(DECK, str(tmp_path / "a"), singular)
    # a stop that left no checkpoint
    with pytest.raises(ModelRunError, match="no checkpoint"):
        modbench.run_deck(DECK, str(tmp_path / "b"), _fake([(False, [(0, 0), (1e-6, 1)], None)], []))
    # the two periods at trtol 7 stop too
    t_ck = 1.105e-6
    outs = [(False, [(0, 0), (1.2e-6, 1)], t_ck), (False, [(0, 0), (2e-9, 1)], None)]
    with pytest.raises(ModelRunError, match="at trtol 7"):
        modbench.run_deck(DECK, str(tmp_path / "c"), _fake(outs, []))
    # the segment at trtol 14 stops before its own first checkpoint: no progress
    outs = [(False, [(0, 0), (1.2e-6, 1)], t_ck),
            (True, [(0, 1), (0.21e-6, 0)], t_ck + 0.2e-6, t_ck + 0.21e-6),
            (False, [(0, 0), (2e-9, 1)], t_ck + 0.2e-6 - 0.1e-6)]
    with pytest.raises(ModelRunError, match="before its first checkpoint"):
        modbench.run_deck(DECK, str(tmp_path / "d"), _fake(outs, []))


def test_run_deck_no_continuation_before_the_first_counted_bit(tmp_path):
    # a stop whose checkpoint (205 ns) lies before the first counted bit (330 ns): the reset and the
    # timing of the first run are not known there
    outs = [(False, [(0, 0), (0.2e-6, 1)], 0.205e-6)]
    with pytest.raises(ModelRunError, match="before the first counted bit"):
        modbench.run_deck(DECK, str(tmp_path / "a"), _fake(list(outs), []))
    # the same stop with the timing unreadable
    def garbled(name, text, d, spice=_fake(list(outs), [])):
        r = None
        try:
            r = spice(name, text, d)
        finally:
            if name == "mod":
                (tmp_path / "b" / "mod" / "mod.par").write_text("t_first $&tfirst\n")
        return r
    with pytest.raises(ModelRunError, match="timing"):
        modbench.run_deck(DECK, str(tmp_path / "b"), garbled)


def test_run_deck_needs_every_part(tmp_path):
    for deck in (DECK.replace("* @timing\n", ""), DECK.replace("* @record", "* @recrod"),
                 DECK.replace("* @save\n", "* @save\n* @save\n")):
        with pytest.raises(ModelRunError):
            modbench.run_deck(deck, str(tmp_path), _fake([(True, [(0, 0), (1e-6, 1)], None)], []))


def test_continuation_needs_its_lines():
    net, parts = modbench.split_deck(DECK)
    with pytest.raises(ModelRunError):          # not a quiet instant before a CLK rise
        modbench.continuation(net, parts, ["bit"], "", 20.33e-6)
    with pytest.raises(ModelRunError):          # a clock that is not the bench's
        modbench.continuation(net.replace(" 10n 0.2n", " 12n 0.2n"), parts, ["bit"], "", 20.305e-6)
