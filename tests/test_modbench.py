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


DECK = "title\n.tran 1n 1u\n.control\noption reltol=1e-3 trtol=14\nrun\n.endc\n.end\n"


def _fake(outcomes, seen):
    """A stand-in for modelrun.run_spice: writes d/mod/run.log with the next outcome's text and
    raises for a failed one, as run_spice does."""
    def spice(name, text, d):
        seen.append(text)
        ok, log = outcomes.pop(0)
        os.makedirs(os.path.join(d, name), exist_ok=True)
        with open(os.path.join(d, name, "run.log"), "w", encoding="utf-8") as f:
            f.write(log)
        if not ok:
            raise ModelRunError(f"{name}: ngspice exited 1")
        return log
    return spice


def test_run_deck_first_run_stands(tmp_path):
    seen = []
    log, trtol = modbench.run_deck(DECK, str(tmp_path), _fake([(True, "done")], seen))
    assert (log, trtol) == ("done", 14) and seen == [DECK]


def test_run_deck_reruns_a_stop_at_trtol_7(tmp_path):
    seen = []
    stop = "doAnalyses: TRAN:  Timestep too small; time = 2.04125e-05, timestep = 6.25e-21\n"
    log, trtol = modbench.run_deck(DECK, str(tmp_path), _fake([(False, stop), (True, "done")], seen))
    assert (log, trtol) == ("done", 7)
    assert "trtol=14" in seen[0] and "trtol=7" in seen[1] and "trtol=14" not in seen[1]
    assert (tmp_path / "mod" / "run_stopped.log").read_text() == stop


def test_run_deck_other_failure_or_second_stop_raises(tmp_path):
    with pytest.raises(ModelRunError):
        modbench.run_deck(DECK, str(tmp_path), _fake([(False, "singular matrix")], []))
    stop = "Timestep too small; time = 1e-06, timestep = 1e-20\n"
    with pytest.raises(ModelRunError):
        modbench.run_deck(DECK, str(tmp_path), _fake([(False, stop), (False, stop)], []))


def test_run_deck_needs_exactly_one_trtol_line(tmp_path):
    for deck in (DECK.replace("trtol=14", "trtol=10"), DECK + "option reltol=1e-3 trtol=14\n"):
        with pytest.raises(ModelRunError):
            modbench.run_deck(deck, str(tmp_path), _fake([(True, "done")], []))
