"""Tests of python/levsum/measure.py and python/levsum/post.py: known answers, worst-of in both
orders, and missing or garbled inputs, which must fail."""

import math
import os
import shutil
import subprocess
import sys

import numpy as np
import pytest

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
sys.path.insert(0, os.path.join(ROOT, "python"))

from levsum.measure import (MeasureError, cm_error, deviation, mean_power, ones_density,  # noqa: E402
                            peak_to_peak, settle_time, time_average, trip_point, worst)

POST = os.path.join(ROOT, "python", "levsum", "post.py")
CASES = os.path.join(ROOT, "tests", "cases", "post")
T = 100e-9
PATTERN = [1, 0, 1, 0, 1, 1, 0, 1, 0, 1, 0, 1, 1, 0, 1, 0]  # 9 ones in 16


def bitstream(bits, t_change=50e-9, high=1.2):
    """Bit of cycle k valid from k*T + t_change; two points around each change."""
    t, v = [0.0], [high * bits[0]]
    for k, b in enumerate(bits):
        t += [k * T + t_change - 1e-9, k * T + t_change + 1e-9]
        v += [v[-1], high * b]
    t.append(len(bits) * T + 60e-9)
    v.append(v[-1])
    return np.array(t), np.array(v)


# ---- ones_density ------------------------------------------------------------------------------

def test_density_nine_in_sixteen():
    t, b = bitstream([0, 0] + PATTERN + [0])
    assert ones_density(t, b, T, 90e-9, 2, 16, 0.6) == 0.5625


def test_density_skip_and_count_are_exact():
    # ones just outside the counted cycles: off by one in skip or count moves the answer
    t, b = bitstream([1, 1] + PATTERN + [1])
    assert ones_density(t, b, T, 90e-9, 2, 16, 0.6) == 0.5625
    assert ones_density(t, b, T, 90e-9, 1, 16, 0.6) == 10 / 16


def test_density_sampling_instant():
    # sampled before the change (t_first 40 ns) each cycle reads the previous bit
    bits = [0, 1] + PATTERN + [0]
    t, b = bitstream(bits)
    assert ones_density(t, b, T, 90e-9, 2, 16, 0.6) == 0.5625
    assert ones_density(t, b, T, 40e-9, 2, 16, 0.6) == 10 / 16


def test_density_inverted_threshold_sense():
    t, b = bitstream([0, 0] + PATTERN + [0])
    assert ones_density(t, 1.2 - b, T, 90e-9, 2, 16, 0.6) == 0.4375


def test_density_record_too_short():
    t, b = bitstream([0, 0] + PATTERN[:10])
    with pytest.raises(MeasureError, match="too short"):
        ones_density(t, b, T, 90e-9, 2, 16, 0.6)


@pytest.mark.parametrize("bad", ["nan_bit", "nan_t", "unsorted", "length", "empty", "count0"])
def test_density_garbled(bad):
    t, b = bitstream([0, 0] + PATTERN + [0])
    count = 16
    if bad == "nan_bit":
        b[5] = np.nan
    elif bad == "nan_t":
        t[5] = np.nan
    elif bad == "unsorted":
        t[[5, 6]] = t[[6, 5]]
    elif bad == "length":
        b = b[:-1]
    elif bad == "empty":
        t, b = np.array([]), np.array([])
    elif bad == "count0":
        count = 0
    with pytest.raises(MeasureError):
        ones_density(t, b, T, 90e-9, 2, count, 0.6)


# ---- settle_time -------------------------------------------------------------------------------

def exp_step(tau, t_step=10e-9, final=0.4, v0=0.0, t_end=200e-9, dt=0.1e-9):
    t = np.arange(0, t_end + dt / 2, dt)
    v = np.where(t < t_step, v0, final + (v0 - final) * np.exp(-(t - t_step) / tau))
    return t, v


def test_settle_first_order_rising():
    t, v = exp_step(4e-9)
    s = settle_time(t, v, 10e-9, 0.4, 1e-3, 0.4)
    assert s == pytest.approx(4e-9 * math.log(1000), abs=5e-12)


def test_settle_first_order_falling():
    t, v = exp_step(4e-9, final=-0.4)
    s = settle_time(t, v, 10e-9, -0.4, 1e-3, -0.4)
    assert s == pytest.approx(4e-9 * math.log(1000), abs=5e-12)


def test_settle_band_uses_span_and_tolerance():
    t, v = exp_step(4e-9)
    # band 1% of span: tau ln(100); span twice as large halves the band: tau ln(500)
    assert settle_time(t, v, 10e-9, 0.4, 1e-2, 0.4) == pytest.approx(4e-9 * math.log(100), abs=5e-12)
    assert settle_time(t, v, 10e-9, 0.4, 1e-3, 0.8) == pytest.approx(4e-9 * math.log(500), abs=5e-12)


def test_settle_measured_from_t_step():
    t, v = exp_step(4e-9, t_step=30e-9)
    assert settle_time(t, v, 30e-9, 0.4, 1e-3, 0.4) == pytest.approx(4e-9 * math.log(1000), abs=5e-12)


def test_settle_ringing_counts_last_exit():
    # a ring that leaves the band at 50 ns after an early entry: settled only after that
    t, v = exp_step(2e-9)
    ring = (t > 45e-9) & (t < 50e-9)
    v = np.where(ring, 0.41, v)
    s = settle_time(t, v, 10e-9, 0.4, 1e-3, 0.4)
    assert 40e-9 - 0.2e-9 < s < 40e-9 + 0.2e-9


def test_settle_window_end():
    # the record drifts away after 150 ns: settles within [t_step, 150n], never within the whole
    t, v = exp_step(4e-9)
    v = np.where(t > 150e-9, 0.5, v)
    assert settle_time(t, v, 10e-9, 0.4, 1e-3, 0.4, t_end=150e-9) == pytest.approx(
        4e-9 * math.log(1000), abs=5e-12)
    with pytest.raises(MeasureError, match="never settles"):
        settle_time(t, v, 10e-9, 0.4, 1e-3, 0.4)


def test_settle_never():
    t, v = exp_step(100e-9)
    with pytest.raises(MeasureError, match="never settles"):
        settle_time(t, v, 10e-9, 0.4, 1e-3, 0.4)


def test_settle_wrong_final_fails():
    t, v = exp_step(4e-9)
    with pytest.raises(MeasureError, match="never settles"):
        settle_time(t, v, 10e-9, -0.4, 1e-3, 0.4)


@pytest.mark.parametrize("bad", ["empty_window", "step_outside", "nan", "span0", "length", "tol0"])
def test_settle_garbled(bad):
    t, v = exp_step(4e-9)
    args = dict(t_step=10e-9, final=0.4, tol_rel=1e-3, span=0.4)
    if bad == "empty_window":
        args["t_step"] = t[-1]
    elif bad == "step_outside":
        args["t_step"] = 1e-6
    elif bad == "nan":
        v[100] = np.nan
    elif bad == "span0":
        args["span"] = 0.0
    elif bad == "length":
        t = t[:-3]
    elif bad == "tol0":
        args["tol_rel"] = 0.0
    with pytest.raises(MeasureError):
        settle_time(t, v, **args)


# ---- cm_error ----------------------------------------------------------------------------------

def cm_record(dp, dn, at=50e-9, target=0.56):
    t = np.array([0.0, 40e-9, 50e-9, 60e-9, 100e-9])
    vp = np.full(5, target + 0.1)
    vn = np.full(5, target - 0.1)
    vp[t == at] += dp
    vn[t == at] += dn
    return t, vp, vn


def test_cm_error_known_both_signs():
    t, vp, vn = cm_record(0.024, 0.0)
    assert cm_error(t, vp, vn, 0.56, [40e-9, 50e-9]) == pytest.approx(0.012, abs=1e-12)
    t, vp, vn = cm_record(0.0, -0.030)
    assert cm_error(t, vp, vn, 0.56, [40e-9, 50e-9]) == pytest.approx(0.015, abs=1e-12)


def test_cm_error_interpolates_and_ignores_other_instants():
    t, vp, vn = cm_record(0.024, 0.0)
    # halfway up the ramp to the bump: 6 mV; instants away from the bump: 0
    assert cm_error(t, vp, vn, 0.56, [45e-9]) == pytest.approx(0.006, abs=1e-12)
    assert cm_error(t, vp, vn, 0.56, [40e-9, 60e-9, 100e-9]) == pytest.approx(0.0, abs=1e-12)


def test_cm_error_differential_is_not_cm():
    t, vp, vn = cm_record(0.05, -0.05)
    assert cm_error(t, vp, vn, 0.56, [50e-9]) == pytest.approx(0.0, abs=1e-12)


@pytest.mark.parametrize("bad", ["outside", "empty", "nan", "length"])
def test_cm_error_garbled(bad):
    t, vp, vn = cm_record(0.024, 0.0)
    ts = [50e-9]
    if bad == "outside":
        ts = [150e-9]
    elif bad == "empty":
        ts = []
    elif bad == "nan":
        vn[1] = np.nan
    elif bad == "length":
        vp = vp[:4]
    with pytest.raises(MeasureError):
        cm_error(t, vp, vn, 0.56, ts)


# ---- mean_power, time_average ------------------------------------------------------------------

def test_mean_power_sign_and_value():
    # 1.2 V supply delivering 1 mA for half the window and 2 mA for the other half: 1.8 mW
    t = np.array([0.0, 50e-9, 50e-9, 100e-9])
    i = np.array([-1e-3, -1e-3, -2e-3, -2e-3])
    v = np.full(4, 1.2)
    assert mean_power(t, v, i, 0.0, 100e-9) == pytest.approx(1.8e-3, rel=1e-12)
    assert mean_power(t, v, -i, 0.0, 100e-9) == pytest.approx(-1.8e-3, rel=1e-12)


def test_mean_power_window_and_trapezoid():
    # a ramp of current: average over [25n, 75n] of -v*i with i = -t*1e4 A/s... is 1.2 * 0.5 mA
    t = np.linspace(0, 100e-9, 11)
    i = -t * 1e4
    v = np.full(t.size, 1.2)
    assert mean_power(t, v, i, 25e-9, 75e-9) == pytest.approx(1.2 * 0.5e-3, rel=1e-9)
    assert mean_power(t, v, i, 0.0, 50e-9) == pytest.approx(1.2 * 0.25e-3, rel=1e-9)


@pytest.mark.parametrize("bad", ["reversed", "outside", "nan", "length"])
def test_mean_power_garbled(bad):
    t = np.linspace(0, 100e-9, 11)
    v, i = np.full(11, 1.2), np.full(11, -1e-3)
    t0, t1 = 0.0, 100e-9
    if bad == "reversed":
        t0, t1 = t1, t0
    elif bad == "outside":
        t1 = 200e-9
    elif bad == "nan":
        i[3] = np.nan
    elif bad == "length":
        v = v[:10]
    with pytest.raises(MeasureError):
        mean_power(t, v, i, t0, t1)


def test_deviation_known_both_signs():
    t = np.array([0.0, 1.0, 2.0, 3.0])
    ref = np.full(4, 0.5)
    assert deviation(t, np.array([0.5, 0.53, 0.5, 0.48]), ref, [1.0, 3.0]) == pytest.approx(0.03)
    assert deviation(t, np.array([0.5, 0.48, 0.5, 0.53]), ref, [1.0, 3.0]) == pytest.approx(0.03)
    # interpolated between samples, and instants elsewhere ignored
    assert deviation(t, np.array([0.5, 0.6, 0.5, 0.9]), ref, [0.5, 2.0]) == pytest.approx(0.05)


@pytest.mark.parametrize("bad", ["nan_x", "short_ref", "outside", "no_instants"])
def test_deviation_garbled(bad):
    t = np.array([0.0, 1.0, 2.0])
    x, ref, ts = np.array([0.1, 0.2, 0.3]), np.zeros(3), [1.0]
    if bad == "nan_x":
        x = np.array([0.1, np.nan, 0.3])
    if bad == "short_ref":
        ref = np.zeros(2)
    if bad == "outside":
        ts = [3.0]
    if bad == "no_instants":
        ts = []
    with pytest.raises(MeasureError):
        deviation(t, x, ref, ts)


def test_peak_to_peak_window():
    t = np.array([0.0, 1.0, 2.0, 3.0, 4.0])
    x = np.array([0.0, 1.0, 0.2, -0.4, 5.0])
    assert peak_to_peak(t, x, 1.0, 3.0) == pytest.approx(1.4)
    # ends interpolated: [0.5, 3.5] reaches 2.3 at 3.5 and -0.4 at 3
    assert peak_to_peak(t, x, 0.5, 3.5) == pytest.approx(2.7)


@pytest.mark.parametrize("bad", ["empty", "outside", "nan"])
def test_peak_to_peak_garbled(bad):
    t = np.array([0.0, 1.0, 2.0])
    x = np.array([0.0, 1.0, np.nan]) if bad == "nan" else np.array([0.0, 1.0, 2.0])
    t0, t1 = {"empty": (1.0, 1.0), "outside": (0.5, 2.5), "nan": (0.0, 2.0)}[bad]
    with pytest.raises(MeasureError):
        peak_to_peak(t, x, t0, t1)


def test_time_average_constant():
    t = np.array([0.0, 1.0, 3.0])
    assert time_average(t, np.array([2.0, 2.0, 2.0]), 0.5, 2.5) == pytest.approx(2.0)


# ---- worst -------------------------------------------------------------------------------------

def test_worst_both_orders():
    assert worst([3.0, 1.0], "max") == 3.0
    assert worst([1.0, 3.0], "max") == 3.0
    assert worst([3.0, 1.0], "min") == 1.0
    assert worst([1.0, 3.0], "min") == 1.0
    assert worst([-5.0, 2.0], "max") == 2.0


@pytest.mark.parametrize("values,mode", [([], "max"), ([1.0, float("nan")], "max"),
                                         ([1.0], "largest"), (["a"], "min")])
def test_worst_garbled(values, mode):
    with pytest.raises(MeasureError):
        worst(values, mode)


# ---- post.py end to end ------------------------------------------------------------------------

def run_post(kind, folder):
    env = dict(os.environ, SIGNOFF_DIR=str(folder))
    r = subprocess.run([sys.executable, POST, kind], env=env, capture_output=True, text=True,
                       cwd=ROOT, timeout=60)
    figures = {}
    for line in r.stdout.splitlines():
        k, _, v = line.partition(" = ")
        figures[k] = float(v)
    return r.returncode, figures, r.stderr


def test_post_mod_case():
    rc, f, err = run_post("mod", os.path.join(CASES, "mod"))
    assert rc == 0, err
    assert f["ones_density"] == 0.5625
    assert f["cm_err_mv"] == pytest.approx(12.0, abs=1e-3)
    assert f["power_mw"] == pytest.approx(1.5, abs=1e-6)


def test_post_mod_summing_node_cm_case():
    # the counted window only (the whole record would read 2.86 mV), the sign kept
    rc, f, err = run_post("mod", os.path.join(CASES, "mod"))
    assert rc == 0, err
    assert f["sum_cm_mv"] == pytest.approx(2.09472, abs=1e-4)
    assert f["sum2_cm_mv"] == pytest.approx(-4.5, abs=1e-9)


def test_post_mod_references_case():
    # VCMO 4 mV under 0.47 VDDA throughout; VCMI +5 mV at the release, -2 mV at one phase end and a
    # +6 mV spike between phase ends (ripple, not error)
    rc, f, err = run_post("mod", os.path.join(CASES, "mod"))
    assert rc == 0, err
    assert f["vcmo_err_mv"] == pytest.approx(4.0, abs=1e-6)
    assert f["vcmo_rel_err_mv"] == pytest.approx(-4.0, abs=1e-6)
    assert f["vcmo_ripple_mv"] == pytest.approx(0.0, abs=1e-9)
    assert f["vcmi_err_mv"] == pytest.approx(2.0, abs=1e-6)
    assert f["vcmi_rel_err_mv"] == pytest.approx(5.0, abs=1e-6)
    assert f["vcmi_ripple_mv"] == pytest.approx(8.0, abs=1e-6)


def test_post_mod_reference_ratio_is_used(tmp_path):
    # a target ratio twice as large moves VCMI's error to 0.30 - 0.60 = -300 mV: a factor of 2 is caught
    d = _copy(tmp_path, "mod")
    _edit(d / "mod.par", lambda ls: ["vcmi_ratio 0.5" if x.startswith("vcmi_ratio") else x for x in ls])
    rc, f, err = run_post("mod", d)
    assert rc == 0, err
    assert f["vcmi_rel_err_mv"] == pytest.approx(-295.0, abs=1e-6)
    assert f["vcmi_err_mv"] == pytest.approx(302.0, abs=1e-6)


def test_post_mod_hold_window(tmp_path):
    # no t_hold_start: no hold figures; with it (0 to 23 ns, both sides of the release), VCMI's worst
    # error there is the +10 mV at t = 0 (0.31 V against 0.30 V), VCMO's the constant -4 mV
    rc, f, err = run_post("mod", os.path.join(CASES, "mod"))
    assert rc == 0, err
    assert "vcmi_hold_err_mv" not in f
    d = _copy(tmp_path, "mod")
    _edit(d / "mod.par", lambda ls: ls + ["t_hold_start 0"])
    rc, f, err = run_post("mod", d)
    assert rc == 0, err
    assert f["vcmi_hold_err_mv"] == pytest.approx(10.0, abs=1e-6)
    assert f["vcmo_hold_err_mv"] == pytest.approx(4.0, abs=1e-6)
    # a window that ends before it starts fails
    _edit(d / "mod.par", lambda ls: [x for x in ls if not x.startswith("t_hold_start")] + ["t_hold_start 30e-9"])
    rc, f, err = run_post("mod", d)
    assert rc != 0 and f == {} and "error" in err


def test_post_step_case():
    rc, f, err = run_post("step", os.path.join(CASES, "step"))
    assert rc == 0, err
    assert f["settle_ns"] == pytest.approx(4 * math.log(1000), abs=0.02)


def _copy(tmp_path, kind):
    d = tmp_path / kind
    shutil.copytree(os.path.join(CASES, kind), d)
    return d


def _edit(path, fn):
    lines = path.read_text().splitlines()
    path.write_text("\n".join(fn(lines)) + "\n")


def test_post_mod_cm_worst_in_both_orders(tmp_path):
    # the case has x1 at +12 mV and x2 at -7 mV; swap the columns: x2 now the worse, same answer
    d = _copy(tmp_path, "mod")
    _edit(d / "mod.dat", lambda ls: [ls[0].replace("x1p x1n x2p x2n", "x2p x2n x1p x1n")] + ls[1:])
    rc, f, err = run_post("mod", d)
    assert rc == 0, err
    assert f["cm_err_mv"] == pytest.approx(12.0, abs=1e-3)


def test_post_mod_both_phase_ends_sampled(tmp_path):
    # without x1's bump at the end of P2 (597 ns) the worst is x2's -7 mV at the end of P1 (947 ns)
    d = _copy(tmp_path, "mod")
    _edit(d / "mod.dat", lambda ls: [ls[0]] + [
        " ".join(x.split()[:2] + ["0.66"] + x.split()[3:]) if x.startswith("5.970000e-07") else x
        for x in ls[1:]])
    rc, f, err = run_post("mod", d)
    assert rc == 0, err
    assert f["cm_err_mv"] == pytest.approx(7.0, abs=1e-3)


def test_post_step_worst_in_both_orders(tmp_path):
    # second step made slower (tau 2 ns -> 6 ns by a time stretch after 60 ns): worst is now it
    d = _copy(tmp_path, "step")

    def stretch(ls):
        out = [ls[0]]
        for ln in ls[1:]:
            t, v = map(float, ln.split())
            if t > 60e-9:
                t = 60e-9 + 3 * (t - 60e-9)
            out.append(f"{t:.6e} {v:.7e}")
        return out
    _edit(d / "step.dat", stretch)
    rc, f, err = run_post("step", d)
    assert rc == 0, err
    assert f["settle_ns"] == pytest.approx(6 * math.log(1000), abs=0.06)


GARBLE = {
    "missing_dat": ("mod", lambda d: (d / "mod.dat").unlink()),
    "missing_par": ("step", lambda d: (d / "step.par").unlink()),
    "missing_column": ("mod", lambda d: _edit(d / "mod.dat", lambda ls: [ls[0].replace("ptot", "pdd")] + ls[1:])),
    "missing_key": ("mod", lambda d: _edit(d / "mod.par", lambda ls: [x for x in ls if not x.startswith("vddd")])),
    "nan_value": ("step", lambda d: _edit(d / "step.dat", lambda ls: ls[:50] + [ls[50].split()[0] + " nan"] + ls[51:])),
    "truncated_row": ("mod", lambda d: _edit(d / "mod.dat", lambda ls: ls[:20] + [" ".join(ls[20].split()[:5])] + ls[21:])),
    "unparsed_par": ("step", lambda d: _edit(d / "step.par", lambda ls: ls + ["t_step = 10e-9"])),
    "half_second_step": ("step", lambda d: _edit(d / "step.par", lambda ls: [x for x in ls if not x.startswith("span2")])),
    "short_record": ("mod", lambda d: _edit(d / "mod.dat", lambda ls: ls[:-12])),
    "negative_power": ("mod", lambda d: _edit(d / "mod.dat", lambda ls: [ls[0]] + [
        " ".join(x.split()[:9] + ["-" + x.split()[9]]) for x in ls[1:]])),
    "missing_vcmi": ("mod", lambda d: _edit(d / "mod.dat", lambda ls: [ls[0].replace("vcmi", "vcmx")] + ls[1:])),
    "missing_scm2": ("mod", lambda d: _edit(d / "mod.dat", lambda ls: [ls[0].replace("scm2", "scmx")] + ls[1:])),
    "missing_release": ("mod", lambda d: _edit(d / "mod.par", lambda ls: [x for x in ls if not x.startswith("t_release")])),
    "release_outside": ("mod", lambda d: _edit(d / "mod.par", lambda ls: [
        "t_release 5e-6" if x.startswith("t_release") else x for x in ls])),
}


@pytest.mark.parametrize("case", sorted(GARBLE))
def test_post_garbled_fails_and_prints_nothing(tmp_path, case):
    kind, spoil = GARBLE[case]
    d = _copy(tmp_path, kind)
    spoil(d)
    rc, f, err = run_post(kind, d)
    assert rc != 0
    assert f == {}
    assert "error" in err


def test_post_unknown_kind():
    rc, f, _ = run_post("fft", os.path.join(CASES, "mod"))
    assert rc != 0 and f == {}


def test_post_step_window_end_ignores_glitch_after_phase(tmp_path):
    # a 50 mV glitch at 55 ns, after the P2 phase ends (t_end 50 ns) and before the P1 step at 60 ns:
    # with t_end it is outside the window and the answer stays 4 ns x ln(1000); without, the step
    # counts as settled only after the glitch (56 ns - 10 ns)
    d = _copy(tmp_path, "step")

    def glitch(ls):
        out = [ls[0]]
        for ln in ls[1:]:
            t, v = map(float, ln.split())
            if 54e-9 <= t <= 56e-9:
                v += 0.05
            out.append(f"{t:.6e} {v:.7e}")
        return out
    _edit(d / "step.dat", glitch)
    rc, f, err = run_post("step", d)
    assert rc == 0, err
    assert f["settle_ns"] == pytest.approx(46.5, abs=0.6)
    _edit(d / "step.par", lambda ls: ls + ["t_end 50e-9"])
    rc, f, err = run_post("step", d)
    assert rc == 0, err
    assert f["settle_ns"] == pytest.approx(4 * math.log(1000), abs=0.02)


def test_post_step_window_end_out_of_order_fails(tmp_path):
    d = _copy(tmp_path, "step")
    _edit(d / "step.par", lambda ls: ls + ["t_end 70e-9"])
    rc, f, err = run_post("step", d)
    assert rc != 0 and not f


# ---- trip_point: the comparator offset from a rising ramp of decisions ----

def _ramp_record(trip, n=48, step=1.5e-3, start=-36e-3, period=100e-9, t_first=30e-9, flips=()):
    """A record sampled every 1 ns: vin rises linearly, out is 1.2 V after the trip (0 before),
    with the decisions at the indices in flips inverted."""
    t = np.arange(0, t_first + n * period, 1e-9)
    vin = start + step * (t - t_first) / period
    k = np.clip(np.round((t - t_first) / period).astype(int), 0, n - 1)
    x_dec = start + step * k
    bit = x_dec > trip
    for f in flips:
        bit = np.where(k == f, ~bit, bit)
    return t, vin, np.where(bit, 1.2, 0.0)


def test_trip_known_offset_both_signs():
    for trip in (4.2e-3, -6.9e-3):
        t, vin, out = _ramp_record(trip)
        x, band = trip_point(t, vin, out, 30e-9, 100e-9, 48, 0.6)
        assert abs(x - trip) <= 0.75e-3
        assert band == pytest.approx(1.5e-3, rel=1e-6)
        # a factor of 2 in the offset is caught
        assert abs(x - 2 * trip) > 1e-3


def test_trip_interleaved_decisions_widen_the_band():
    # the clean turn lies between decisions 24 (0 mV) and 25 (1.5 mV); decision 23 (-1.5 mV) reads 1
    # and 26 (3 mV) reads 0: trip midway between the first 1 and the last 0, band their distance
    t, vin, out = _ramp_record(0.1e-3, flips=(23, 26))
    x, band = trip_point(t, vin, out, 30e-9, 100e-9, 48, 0.6)
    assert band == pytest.approx(4.5e-3, rel=1e-6)
    assert x == pytest.approx(0.75e-3, abs=1e-9)


@pytest.mark.parametrize("bad", ["never_trips", "wrong_sense", "falling_input", "outside", "nan", "short"])
def test_trip_garbled(bad):
    t, vin, out = _ramp_record(0.0)
    if bad == "never_trips":
        out = np.zeros_like(out)
    if bad == "wrong_sense":
        out = 1.2 - out
    if bad == "falling_input":
        vin = -vin
    if bad == "nan":
        vin = vin.copy()
        vin[100] = np.nan
    count = 60 if bad == "outside" else 48
    if bad == "short":
        count = 1
    with pytest.raises(MeasureError):
        trip_point(t, vin, out, 30e-9, 100e-9, count, 0.6)


def test_post_trip_case(tmp_path):
    t, vin, out = _ramp_record(3.3e-3)
    d = tmp_path / "trip"
    d.mkdir()
    rows = ["time vin out"] + [f"{a:.6e} {b:.6e} {c:.6e}" for a, b, c in zip(t, vin, out)]
    (d / "trip.dat").write_text("\n".join(rows) + "\n")
    (d / "trip.par").write_text("t_first 30e-9\nperiod 100e-9\ncount 48\nvddd 1.2\n")
    rc, f, err = run_post("trip", d)
    assert rc == 0, err
    assert abs(f["offset_mv"] - 3.3) <= 0.75
    assert f["offset_band_mv"] == pytest.approx(1.5, rel=1e-4)
    (d / "trip.par").write_text("t_first 30e-9\nperiod 100e-9\ncount 48\n")
    rc, f, err = run_post("trip", d)
    assert rc != 0 and f == {} and "error" in err
