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
