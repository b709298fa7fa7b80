"""Tests of python/levsum/leak.py: a known decay recovered, a growing record, the worse half picked in
both orders, and missing, garbled or NaN inputs, which must fail with exit 1."""

import math
import os
import subprocess
import sys

import numpy as np
import pytest

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
sys.path.insert(0, os.path.join(ROOT, "python"))

from levsum.leak import fit_ratio, leak_per_cycle, ota_gain, pair_samples  # noqa: E402
from levsum.measure import MeasureError  # noqa: E402

LEAK = os.path.join(ROOT, "python", "levsum", "leak.py")
T = 100e-9
T1 = 149.9e-9


def record(x0, leak, n=64, a=400.0, offset=3e-3, bits=0.125):
    """A run's x1 and summing-node error: x0 (1 - leak)^k plus an offset and the alternating bit's
    step (the same in both runs), held over each cycle, sampled every 1 ns."""
    t = np.arange(0.0, (n + 2) * T, 1e-9)
    k = np.floor((t - T1 + T / 2) / T).clip(0)
    x = x0 * (1 - leak) ** k + offset - bits * (k % 2)
    return t, x, -x / a


def write_case(d, leak=1e-3, n=64, a=400.0, par=None, mangle=None):
    for name, x0 in (("leak_a.dat", 0.15), ("leak_b.dat", -0.15)):
        t, x, e = record(x0, leak, n, a)
        lines = ["time outd sume"] + [f"{ti:.9e} {xi:.9e} {ei:.9e}" for ti, xi, ei in zip(t, x, e)]
        if mangle and name == mangle[0]:
            lines = mangle[1](lines)
        (d / name).write_text("\n".join(lines) + "\n")
    (d / "leak.par").write_text(par if par is not None else f"period 100e-9\nt_first {T1}\ncount {n}\n")


def run(d):
    env = dict(os.environ, SIGNOFF_DIR=str(d))
    return subprocess.run([sys.executable, LEAK], env=env, capture_output=True, text=True)


def figures(out):
    return {ln.split(" = ")[0]: float(ln.split(" = ")[1]) for ln in out.splitlines()}


# ---- known answers -----------------------------------------------------------------------------

def test_known_decay_recovered():
    d = 0.15 * (1 - 2.4e-3) ** np.arange(64)
    assert leak_per_cycle(d) == pytest.approx(2.4e-3, rel=1e-6)


def test_small_leak_recovered_against_factor_two():
    # 70 dB is a leak of 3.16e-4: half and twice that must read apart
    for leak in (1.6e-4, 3.16e-4, 6.3e-4):
        d = 0.15 * (1 - leak) ** np.arange(64)
        assert leak_per_cycle(d) == pytest.approx(leak, rel=1e-3)


def test_negative_pair_decays_too():
    d = -0.15 * (1 - 1e-3) ** np.arange(32)
    assert leak_per_cycle(d) == pytest.approx(1e-3, rel=1e-6)


def test_growing_record_gives_negative_leak():
    d = 0.15 * (1 + 1e-3) ** np.arange(64)
    assert leak_per_cycle(d) == pytest.approx(-1e-3, rel=1e-3)


def test_worse_half_is_picked_in_both_orders():
    slow = 0.15 * (1 - 1e-4) ** np.arange(32)
    fast = slow[-1] * (1 - 1e-3) ** np.arange(1, 33)
    assert leak_per_cycle(np.concatenate((slow, fast))) == pytest.approx(1e-3, rel=1e-3)
    fast = 0.15 * (1 - 1e-3) ** np.arange(32)
    slow = fast[-1] * (1 - 1e-4) ** np.arange(1, 33)
    assert leak_per_cycle(np.concatenate((fast, slow))) == pytest.approx(1e-3, rel=1e-3)


def test_pair_cancels_offset_and_bits():
    t, xa, _ = record(0.15, 2e-3)
    _, xb, _ = record(-0.15, 2e-3)
    d = pair_samples(t, xa, xb, T, T1, 64)
    assert d[0] == pytest.approx(0.15, rel=1e-9)
    assert leak_per_cycle(d) == pytest.approx(2e-3, rel=1e-6)


def test_ota_gain_sign_and_value():
    dx = 0.15 * np.ones(8)
    assert ota_gain(dx, -dx / 419.0) == pytest.approx(419.0)
    with pytest.raises(MeasureError):
        ota_gain(dx, dx / 419.0)


def test_sign_change_or_zero_fails():
    with pytest.raises(MeasureError):
        fit_ratio(np.array([0.1, 0.05, -0.01, -0.02]))
    with pytest.raises(MeasureError):
        fit_ratio(np.zeros(16))
    with pytest.raises(MeasureError):
        fit_ratio(np.array([0.1, np.nan, 0.1, 0.1]))


# ---- the script ------------------------------------------------------------------------------

def test_script_figures(tmp_path):
    write_case(tmp_path, leak=1e-3, a=400.0)
    r = run(tmp_path)
    assert r.returncode == 0, r.stderr
    f = figures(r.stdout)
    assert f["leak_per_cycle"] == pytest.approx(1e-3, rel=1e-3)
    assert f["eff_gain_db"] == pytest.approx(60.0, abs=0.01)
    assert f["ota_gain_db"] == pytest.approx(20 * math.log10(400.0), abs=0.01)
    assert f["eff_over_ota_db"] == pytest.approx(60.0 - 20 * math.log10(400.0), abs=0.02)


def test_script_growing_record_reads_its_growth(tmp_path):
    write_case(tmp_path, leak=-5e-4)
    f = figures(run(tmp_path).stdout)
    assert f["leak_per_cycle"] == pytest.approx(-5e-4, rel=1e-3)
    assert f["eff_gain_db"] == pytest.approx(66.02, abs=0.01)


@pytest.mark.parametrize("case", [
    "missing_b", "missing_par", "missing_key", "garbled", "nan", "short", "no_sume", "dead",
])
def test_script_bad_input_fails(tmp_path, case):
    if case == "missing_b":
        write_case(tmp_path)
        (tmp_path / "leak_b.dat").unlink()
    elif case == "missing_par":
        write_case(tmp_path)
        (tmp_path / "leak.par").unlink()
    elif case == "missing_key":
        write_case(tmp_path, par="period 100e-9\nt_first 149.9e-9\n")
    elif case == "garbled":
        write_case(tmp_path, mangle=("leak_a.dat", lambda ls: ls[:40] + ["1.0e-7 x.y 0.0"] + ls[41:]))
    elif case == "nan":
        write_case(tmp_path, mangle=("leak_b.dat", lambda ls: ls[:40] + ["4.0e-8 nan 0.0"] + ls[41:]))
    elif case == "short":
        write_case(tmp_path, par="period 100e-9\nt_first 149.9e-9\ncount 200\n")
    elif case == "no_sume":
        write_case(tmp_path, mangle=("leak_a.dat", lambda ls: ["time outd"] +
                                     [" ".join(x.split()[:2]) for x in ls[1:]]))
    elif case == "dead":
        write_case(tmp_path, leak=1.0)
    r = run(tmp_path)
    assert r.returncode == 1, (case, r.stdout, r.stderr)
    assert r.stdout == ""
    assert "error" in r.stderr
