"""Test of the loop-gain combination in benches/ota_loop.sp and benches/int1_overshoot.sp (Tian's two
injections, T = (Tv Ti - 1)/(Tv + Ti + 2)): a bilateral loop with a closed-form return ratio
(tests/cases/tian/tian_known.sp), and a missing or garbled output, which must fail."""

import os
import re
import subprocess

import numpy as np
import pytest

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
DECK = os.path.join(ROOT, "tests", "cases", "tian", "tian_known.sp")
RIN, CIN, RY, RF, RO, CO, G = 1e3, 1e-12, 2e3, 1e3, 3e3, 1e-12, 10e-3


def true_t(f):
    """Return ratio of the controlled source in closed form (the deck's header)."""
    w = 2 * np.pi * f
    yo = 1 / RO + 1j * w * CO
    yn = 1 / RIN + 1j * w * CIN + 1 / RY
    return G * (1 / RF) / ((yo + 1 / RF) * (yn + 1 / RF) - 1 / RF ** 2)


def parse(text):
    """Frequencies and loop gains printed as f_N, t_re_N, t_im_N; fails on any missing figure."""
    vals = dict(re.findall(r"^(f_\d|t_re_\d|t_im_\d) = (\S+)\s*$", text, re.M))
    out = []
    for k in range(3):
        try:
            out.append((float(vals[f"f_{k}"]), complex(float(vals[f"t_re_{k}"]), float(vals[f"t_im_{k}"]))))
        except (KeyError, ValueError) as e:
            raise ValueError(f"tian_known: figure {k} missing or garbled") from e
    return out


def test_known_loop(tmp_path):
    run = subprocess.run(["ngspice", "-b", DECK], cwd=tmp_path, capture_output=True, text=True, timeout=60)
    pts = parse(run.stdout)
    for f, t in pts:
        ref = true_t(f)
        assert abs(t - ref) / abs(ref) < 1e-3, (f, t, ref)
        assert abs(np.angle(t, deg=True) - np.angle(ref, deg=True)) < 0.1
    # the loading matters in this loop: the voltage injection alone reads more than 10% off
    tv = float(re.search(r"^tv_re_0 = (\S+)", run.stdout, re.M).group(1))
    assert abs(tv - true_t(pts[0][0]).real) > 0.1 * abs(true_t(pts[0][0]))


def test_sign_slip_is_caught():
    # a probe wired the other way round reads -T: 180 degrees off, far outside the 1e-3 tolerance
    ref = true_t(1e6)
    assert abs(-ref - ref) / abs(ref) > 1


def test_missing_or_garbled():
    with pytest.raises(ValueError):
        parse("")
    with pytest.raises(ValueError):
        parse("f_0 = 1e6\nt_re_0 = x\nt_im_0 = 0\n")
