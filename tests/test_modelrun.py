"""Tests of python/levsum/modelrun.py and of the model itself (model/levsum_model.sv):
capacitors read from a netlist (known sums, both sides, m, either plate order; a missing or garbled
one fails), the step measure (a known linear step and a known slewed one, either sign; no step, or one
that never settles, fails), the comparator's worst offset in both orders, the mismatch header, the
figures read from ngspice's output (missing, repeated, NaN fail), and the model's loop: ones-density
at DC inputs of either sign, Icarus and Verilator giving the same bits."""

import math
import os
import sys

import numpy as np
import pytest

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
sys.path.insert(0, os.path.join(ROOT, "python"))

from levsum import modelrun as mr  # noqa: E402
from levsum.measure import MeasureError  # noqa: E402

CASE = os.path.join(ROOT, "tests", "cases", "model", "caps.spice")


def unit(w):
    return 1.5e-3 * w * w + 40e-6 * 4 * w     # pF: area and perimeter of a square cap_cmim of side w um


def test_spice_number():
    assert mr.spice_number("12.86u") == pytest.approx(12.86e-6)
    assert mr.spice_number("3p") == pytest.approx(3e-12)
    assert mr.spice_number("2meg") == pytest.approx(2e6)
    assert mr.spice_number("1e-3") == pytest.approx(1e-3)
    for bad in ("", "u12", "1..2u", "abc"):
        with pytest.raises(mr.ModelRunError):
            mr.spice_number(bad)


def test_cap_params_known():
    with open(CASE) as f:
        p = mr.cap_params(f.read())
    u = unit(12.86)
    assert p["CS1"] == pytest.approx(0.5 * (2 * u + u))          # side A two units (plates either way), B one
    for k in ("CR1_PA", "CR1_PB", "CR1_NA", "CR1_NB"):            # CR1_PB: one instance with m=2
        assert p[k] == pytest.approx(2 * u)
    assert p["CINT1"] == pytest.approx(4 * u)                     # side B's first unit in lower case
    assert p["CS2"] == pytest.approx(unit(19.95))
    assert p["CR2_PA"] == pytest.approx(unit(9.95))
    assert p["CINT2"] == pytest.approx(unit(31.57))
    assert abs(2 * p["CS1"] / p["CINT1"] - 0.75) < 1e-9


def test_cap_params_missing_or_garbled():
    with open(CASE) as f:
        text = f.read()
    with pytest.raises(mr.ModelRunError, match="Cint2"):
        mr.cap_params(text.replace("XCI2B TB OUTN", "XCI2B TB OUTX"))
    with pytest.raises(mr.ModelRunError, match="cannot read"):
        mr.cap_params(text.replace("XCS2A UA BS2A cap_cmim w=19.95u", "XCS2A UA BS2A cap_cmim w 19.95u"))
    with pytest.raises(mr.ModelRunError, match="not a number"):
        mr.cap_params(text.replace("w=19.95u", "w=x19u", 1))
    with pytest.raises(mr.ModelRunError, match="definitions"):
        mr.cap_params(text + text[text.index(".subckt int2"):])
    with pytest.raises(mr.ModelRunError, match="definitions"):
        mr.cap_params(text.replace(".subckt int1", ".subckt int9"))


def linear_step(tau, span, t0=10e-9, t1=60e-9, dt=0.5e-9):
    t = np.arange(0, 70e-9, dt)
    x = np.where(t < t0, 0.0, span * (1 - np.exp(-(t - t0) / tau)))
    return t, x, t0, t1


def slewed_step(tau, sr, span, t0=10e-9, t1=60e-9, dt=0.2e-9):
    t = np.arange(0, 70e-9, dt)
    a, s = abs(span), math.copysign(1.0, span)
    tz = a / sr - tau
    r = np.where(t - t0 < tz, sr * (t - t0), a - sr * tau * np.exp(-(t - t0 - tz) / tau))
    return t, s * np.where(t < t0, 0.0, r), t0, t1


@pytest.mark.parametrize("span", [0.25, -0.25])
def test_step_linear(span):
    t, x, t0, t1 = linear_step(2e-9, span)
    s, tau, sr, final = mr.step_response(t, x, t0, t1)
    assert s == pytest.approx(span, rel=1e-6)
    assert tau == pytest.approx(2e-9, rel=0.01)
    assert sr == pytest.approx(abs(span) / 2e-9, rel=0.02)       # no slewing seen: |span|/tau


@pytest.mark.parametrize("span", [0.25, -0.25])
def test_step_slewed(span):
    t, x, t0, t1 = slewed_step(2e-9, 30e6, span)                 # 30 V/us against 125 V/us linear
    s, tau, sr, _ = mr.step_response(t, x, t0, t1)
    assert tau == pytest.approx(2e-9, rel=0.02)
    assert sr == pytest.approx(30e6, rel=0.03)
    t, x, t0, t1 = slewed_step(2e-9, 60e6, span)
    assert mr.step_response(t, x, t0, t1)[2] == pytest.approx(60e6, rel=0.03)


def test_step_fails():
    t = np.arange(0, 70e-9, 0.5e-9)
    with pytest.raises(MeasureError, match="no step"):
        mr.step_response(t, np.zeros_like(t), 10e-9, 60e-9)
    t, x, t0, _ = linear_step(20e-9, 0.25)                        # 50 ns is 2.5 tau: not below 1%
    with pytest.raises(MeasureError, match="never falls"):
        mr.step_response(t, x, t0, 30e-9)
    with pytest.raises(MeasureError, match="outside"):
        mr.step_response(t, x, t0, 80e-9)


def test_worst_offset_both_orders():
    assert mr.worst_offset([-5.3e-3, 6.7e-3, 3.7e-3]) == pytest.approx(6.7e-3)
    assert mr.worst_offset([6.7e-3, -5.3e-3, 3.7e-3]) == pytest.approx(6.7e-3)
    assert mr.worst_offset([-7e-3, 6e-3]) == pytest.approx(-7e-3)
    assert mr.worst_offset([6e-3, -7e-3]) == pytest.approx(-7e-3)
    with pytest.raises(MeasureError):
        mr.worst_offset([])
    with pytest.raises(MeasureError):
        mr.worst_offset([1e-3, float("nan")])


def test_mismatch_header():
    h = "* c\n.lib /k/models/cornerMOSlv.lib mos_ss\n.lib /k/models/cornerMOShv.lib mos_ss\n"
    out = mr.mismatch_header(h)
    assert ".lib /k/models/cornerMOSlv.lib mos_ss_mismatch\n" in out
    assert ".lib /k/models/cornerMOShv.lib mos_ss\n" in out
    assert mr.mismatch_header(out).count("mos_ss_mismatch") == 1
    with pytest.raises(mr.ModelRunError):
        mr.mismatch_header("* c\n.lib /k/models/cornerMOShv.lib mos_ss\n")


def test_figures_from():
    log = "g0 = 51\ndc_gain_db = 51.41\nn1_vsq = 2.0e-09\nbad = nan\ntwice = 1\ntwice = 2\n"
    assert mr.figures_from(log, ("dc_gain_db", "n1_vsq"), "x") == {"dc_gain_db": 51.41, "n1_vsq": 2e-9}
    for name, msg in (("missing", "0 lines"), ("twice", "2 lines"), ("bad", "nan")):
        with pytest.raises(mr.ModelRunError, match=msg):
            mr.figures_from(log, (name,), "x")


def test_spice_failure_marked():
    for line in ("Error: no such vector x", "doAnalyses: TRAN:  Timestep too small", "tran simulation(s) aborted"):
        assert mr._FAIL.search("ok\n" + line + "\n")
    assert not mr._FAIL.search("Note: Simulation executed from .control section\nWarning: redefinition\n")


# ---- the model itself ----

IDEAL = {"A0": 1e9, "ASW": 1e9, "LEAK1": 0.0, "HOLD1": 0.0, "KICK1": 0.0}


@pytest.mark.parametrize("u, density", [(0.125, 0.5625), (-0.125, 0.4375), (0.5, 0.75), (0.0, 0.5)])
def test_model_density(tmp_path, u, density):
    # ones-density (1 + u)/2 over 256 cycles after 32, noiseless, typical defaults: a sign slip in the
    # DAC or the input reads 1 - density; u = 1/8 gives 9 ones in 16 (Wang and Harjani, section 6.7)
    bits = mr.run_model({}, u, 0.0, 0.0, 288, 1, str(tmp_path), noise=False)
    assert bits.size == 288
    assert abs(bits[32:].mean() - density) <= 1 / 256 + 1e-12


def test_model_noise_seeded(tmp_path):
    a = mr.run_model({"VN1": 1e-3}, 0.125, 0.0, 0.0, 2000, 3, str(tmp_path), tag="a")
    b = mr.run_model({"VN1": 1e-3}, 0.125, 0.0, 0.0, 2000, 3, str(tmp_path), tag="b")
    c = mr.run_model({"VN1": 1e-3}, 0.125, 0.0, 0.0, 2000, 4, str(tmp_path), tag="c")
    assert np.array_equal(a, b) and not np.array_equal(a, c)


def test_model_ideal_sqnr(tmp_path):
    # the ideal loop (gain, leak, hold and kick out) against the same loop in numpy: scaled MOD2,
    # x1 += 0.25 (u - y), x2 += 0.4 x1 - 0.2 y (reference units), -6 dBFS at bin 101
    n = np.arange(mr.N)
    u = 0.5 * np.sin(2 * np.pi * mr.SIGNAL_BIN * n / mr.N)
    x1 = x2 = 0.0
    y = np.empty(mr.N)
    for i in range(mr.N):
        y[i] = 1.0 if x2 > 0 else -1.0
        x2 += 0.4 * x1 - 0.2 * y[i]
        x1 += 0.25 * (u[i] - y[i])
    ref = mr.sndr(y)[0]
    got = mr.sndr_run(IDEAL, 0.5, str(tmp_path), noise=False)[0]
    assert abs(got - ref) < 0.5


def test_model_icarus_equals_verilator(tmp_path):
    p = {"VN1": 3e-4, "VN2": 3e-4}
    a = mr.run_model(p, 0.1, 0.4, 101 / 65536, 4000, 1, str(tmp_path), engine="icarus", tag="i")
    b = mr.run_model(p, 0.1, 0.4, 101 / 65536, 4000, 1, str(tmp_path), engine="verilator", tag="v")
    assert np.array_equal(a, b)



def test_bench_needs_signoff(monkeypatch, capsys):
    for k in ("SIGNOFF_DIR", "SIGNOFF_HEADER", "SIGNOFF_NETLIST"):
        monkeypatch.delenv(k, raising=False)
    assert mr.main([]) == 1
    out = capsys.readouterr()
    assert "SIGNOFF_DIR" in out.err and "=" not in out.out
    assert mr.main(["bogus"]) == 2


def test_model_bad_parameter(tmp_path):
    with pytest.raises(mr.ModelRunError, match="VN1"):
        mr.run_model({"VN1": float("nan")}, 0.0, 0.0, 0.0, 10, 1, str(tmp_path))
    with pytest.raises(mr.ModelRunError, match="engine"):
        mr.run_model({}, 0.0, 0.0, 0.0, 10, 1, str(tmp_path), engine="spice")


def test_model_noise_level(tmp_path):
    # VN1 = 2 mV rms a cycle at the input is (2e-3 / 0.5)^2 of full scale per cycle, white: its share
    # in the SNDR's 507 noise bins of 32768 against the -6 dBFS tone's 0.125, with the ideal loop's
    # quantization noise (69.8 dB) added, gives 56.8 dB. A generator with the wrong variance (a factor
    # of 2 is 3 dB) or noise entering elsewhere misses it; one record spreads by about 0.2 dB.
    pn = (2e-3 / 0.5) ** 2 * 507 / 32768 + 0.125 / 10 ** 6.98
    exp = 10 * math.log10(0.125 / pn)
    got = mr.sndr_run(dict(IDEAL, VN1=2e-3), 0.5, str(tmp_path), seed=5)[0]
    assert abs(got - exp) < 0.6
