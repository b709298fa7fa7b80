#!/usr/bin/env python3
"""The Levsum model at one corner: its parameters from block simulations, and runs of the model.

    python3 python/levsum/modelrun.py            the `model` bench (signoff/levsum.toml)
    python3 python/levsum/modelrun.py sweep      the amplitude sweep of `make model-sweep`

Both run as signoff command benches: the corner's kit lines come from $SIGNOFF_HEADER, the leaf cells
from $SIGNOFF_NETLIST, and everything is written in $SIGNOFF_DIR.

block_params() runs the block decks of model/decks/ and benches/ota_ac.sp at the current corner and
returns the model's parameters with the figures they come from:
  - the capacitors of int1 and int2, read from $SIGNOFF_NETLIST (cap_cmim area and perimeter);
  - the OTA's gain at its output common mode and at the swing's ends (benches/ota_ac.sp);
  - int1's leak per cycle, and the settling time constant and slew rate of both integrators after a
    full-scale step, with int1's P1 hold error and its recovery from int2's sampling kick, and the
    phases' settling times (model/decks/int_tran.sp, with the clock generator);
  - the comparator's offset: three mismatch samples in one run (model/decks/comp_offset.sp, with the
    corner's MOS library in its mismatch variant and the header's fixed seed), the worst magnitude;
  - the noise of both integrators (model/decks/int_noise.sp, .noise with the default solver): the
    variance across each integrating capacitor at the end of P2, doubled for P1 and referred to the
    integrator's input by its per-cycle coefficient (an estimate: ngspice has no periodic noise).
run_model() writes the parameters for model/model_tb.sv, simulates model/levsum_model.sv (Icarus
Verilog or Verilator: both give the same bitstream) and returns the bits.

Any failed simulation (an ngspice error, an aborted analysis, a missing or unparsed figure or file)
raises ModelRunError; the bench then prints no figure and exits 1.
"""

import math
import os
import re
import shutil
import subprocess
import sys

sys.path.insert(0, os.path.dirname(os.path.dirname(os.path.abspath(__file__))))

import numpy as np  # noqa: E402

from levsum.leak import fit_ratio  # noqa: E402
from levsum.measure import MeasureError, trip_point, worst  # noqa: E402
from levsum.post import PostError, read_dat  # noqa: E402
from levsum.sndr import N, SIGNAL_BIN, SNDRError, read_bits, sndr  # noqa: E402

ROOT = os.path.dirname(os.path.dirname(os.path.dirname(os.path.abspath(__file__))))
DECKS = os.path.join(ROOT, "model", "decks")
INT2 = os.path.join(ROOT, "build", "xschem", "int2.spice")   # written by `make netlist`
MODEL_SV = [os.path.join(ROOT, "model", "levsum_model.sv"), os.path.join(ROOT, "model", "model_tb.sv")]

PERIOD = 100e-9
NLEAK = 5                  # leak samples: the ends of the first five P2s of int_tran.sp
LEAK_RES = 5e-5            # the smallest leak a cycle that these four cycles are taken to resolve (a
                           # chosen bound: 7.5 uV a cycle on the 0.15 V pair; run I's fit on int1's
                           # extracted netlist at fast_1p32V_0C read -1.05e-5): a fit between -LEAK_RES
                           # and 0 is read as no measurable leak (the model takes 0), one below as growing
X0 = 0.15                  # int_tran.sp's start state, V differential
VSW = 0.4                  # ota_ac's swing: 0.2 V per side, V differential
CAP_AREA = 1.5e-3          # cap_cmim, pF/um^2 (the kit's cmim_core at typ; corners scale all alike)
CAP_PERIM = 40e-6          # pF/um of perimeter (its CJSW)


class ModelRunError(Exception):
    """A block simulation or model run that failed or left a figure unread."""


# ---------------------------------------------------------------------------------------------------
# capacitors from the netlist

_SUFFIX = {"f": 1e-15, "p": 1e-12, "n": 1e-9, "u": 1e-6, "m": 1e-3, "k": 1e3, "meg": 1e6, "g": 1e9}


def spice_number(text):
    """'12.86u' -> 1.286e-05; raises on anything that is not a SPICE number."""
    m = re.fullmatch(r"([-+]?(?:\d+\.?\d*|\.\d+)(?:[eE][-+]?\d+)?)(meg|[fpnumkg])?[a-zA-Z]*", text.strip())
    if not m:
        raise ModelRunError(f"not a number: {text!r}")
    return float(m.group(1)) * (_SUFFIX[m.group(2).lower()] if m.group(2) else 1.0)


def read_caps(text, cell):
    """{(node_a, node_b): pF} of the cap_cmim instances in .subckt `cell` (nodes upper-case, sorted),
    each C = area * w l + perimeter * 2 (w + l), times m."""
    lines = text.splitlines()
    start = [i for i, ln in enumerate(lines) if re.match(rf"\s*\.subckt\s+{cell}\s", ln, re.I)]
    if len(start) != 1:
        raise ModelRunError(f"netlist: {len(start)} definitions of .subckt {cell}, 1 expected")
    caps = {}
    for ln in lines[start[0] + 1:]:
        if re.match(r"\s*\.ends", ln, re.I):
            break
        f = ln.split(";")[0].split()
        if len(f) < 4 or f[0][0] not in "xX" or f[3].lower() != "cap_cmim":
            continue
        kv = {}
        for tok in f[4:]:
            if "=" not in tok:
                raise ModelRunError(f"netlist: cannot read '{ln.strip()}'")
            k, v = tok.split("=", 1)
            kv[k.lower()] = spice_number(v)
        if "w" not in kv or "l" not in kv:
            raise ModelRunError(f"netlist: cap_cmim without w or l: '{ln.strip()}'")
        w, l, m = kv["w"] * 1e6, kv["l"] * 1e6, kv.get("m", 1.0)
        key = tuple(sorted((f[1].upper(), f[2].upper())))
        caps[key] = caps.get(key, 0.0) + m * (CAP_AREA * w * l + CAP_PERIM * 2 * (w + l))
    return caps


def _cap(caps, a, b, what):
    key = tuple(sorted((a, b)))
    if key not in caps or not caps[key] > 0:
        raise ModelRunError(f"netlist: no capacitor {what} between {a} and {b}")
    return caps[key]


def cap_params(text, text2=None):
    """The model's capacitor parameters (pF per side; p and n sides averaged where the model takes one),
    int1's from `text` and int2's from `text2` (the netlist the benches include for it) or `text`."""
    c1 = read_caps(text, "int1")
    c2 = read_caps(text if text2 is None else text2, "int2")
    p = {
        "CS1": 0.5 * (_cap(c1, "SA", "BSA", "Cs") + _cap(c1, "SB", "BSB", "Cs")),
        "CR1_PA": _cap(c1, "SA", "CRPA", "Cr half A"), "CR1_PB": _cap(c1, "SA", "CRPB", "Cr half B"),
        "CR1_NA": _cap(c1, "SB", "CRNA", "Cr half A"), "CR1_NB": _cap(c1, "SB", "CRNB", "Cr half B"),
        "CINT1": 0.5 * (_cap(c1, "IA1", "IA2", "Cint1") + _cap(c1, "IB1", "IB2", "Cint1")),
        "CS2": 0.5 * (_cap(c2, "UA", "BS2A", "Cs2") + _cap(c2, "UB", "BS2B", "Cs2")),
        "CR2_PA": _cap(c2, "UA", "CR2PA", "Cr2 half A"), "CR2_PB": _cap(c2, "UA", "CR2PB", "Cr2 half B"),
        "CR2_NA": _cap(c2, "UB", "CR2NA", "Cr2 half A"), "CR2_NB": _cap(c2, "UB", "CR2NB", "Cr2 half B"),
        "CINT2": 0.5 * (_cap(c2, "TA", "OUTP", "Cint2") + _cap(c2, "TB", "OUTN", "Cint2")),
    }
    return p


# ---------------------------------------------------------------------------------------------------
# ngspice

_FAIL = re.compile(r"^\s*(error\b|fatal)|simulation\(s\) aborted|timestep too small|singular matrix|"
                   r"no such vector|invalid|cannot open|can't find|could not find|unknown subckt|"
                   r"unknown model", re.I | re.M)


def _env(name):
    v = os.environ.get(name)
    if not v:
        raise ModelRunError(f"${name} is not set: run this as a signoff command bench")
    return v


def mismatch_header(text):
    """The corner header with its sg13_lv MOS library in the kit's mismatch variant."""
    pat = re.compile(r"^(\.lib\s+\S*cornerMOSlv\.lib\s+)(mos_\w+?)(_mismatch)?\s*$", re.I | re.M)
    if len(pat.findall(text)) != 1:
        raise ModelRunError("header: no single .lib line of cornerMOSlv.lib to take in its mismatch variant")
    return pat.sub(lambda m: m.group(1) + m.group(2) + "_mismatch", text)


def assemble(deck, header, netlist, subs=None):
    """A runnable deck: the body's title line, the header and netlist, the kit's standard cells, then
    the body with relative .include paths made absolute (from the project's root) and @KEY@ replaced."""
    try:
        with open(deck, encoding="utf-8") as f:
            body = f.read()
    except OSError as e:
        raise ModelRunError(f"{deck}: {e.strerror}") from None
    for k, v in (subs or {}).items():
        body = body.replace(f"@{k}@", v)
    left = re.findall(r"@[A-Z0-9_]+@", body)
    if left:
        raise ModelRunError(f"{deck}: placeholders left: {' '.join(sorted(set(left)))}")
    lines = body.splitlines()
    pdk = _env("PDK_ROOT")
    out = [lines[0], f".include {header}", f".include {netlist}",
           f".include {pdk}/ihp-sg13g2/libs.ref/sg13g2_stdcell/spice/sg13g2_stdcell.spice"]
    for ln in lines[1:]:
        m = re.match(r"\s*\.include\s+(\S+)\s*$", ln, re.I)
        if m and not os.path.isabs(m.group(1)):
            ln = ".include " + os.path.join(ROOT, m.group(1))
        elif re.match(r"\s*\.include\s+\S*sg13g2_stdcell\.spice", ln, re.I):
            continue
        out.append(ln)
    return "\n".join(out) + "\n"


def run_spice(name, text, workdir):
    """Run deck `text` in workdir/name/ (single-threaded, the project's ngspice init); returns its
    output. Raises on a non-zero exit or on any error line in the output."""
    d = os.path.join(workdir, name)
    os.makedirs(d, exist_ok=True)
    path = os.path.join(d, "run.sp")
    with open(path, "w", encoding="utf-8") as f:
        f.write(text)
    env = dict(os.environ)
    if not env.get("SPICE_USERINIT_DIR"):
        init = os.path.join(workdir, "spiceinit")
        os.makedirs(init, exist_ok=True)
        osdi = os.path.join(_env("PDK_ROOT"), "ihp-sg13g2", "libs.tech", "ngspice", "osdi")
        with open(os.path.join(init, ".spiceinit"), "w", encoding="utf-8") as f:
            f.write("set num_threads=1\nset ng_nomodcheck\n")
            for m in ("psp103", "psp103_nqs", "r3_cmc", "mosvar"):
                f.write(f"osdi {osdi}/{m}.osdi\n")
        env["SPICE_USERINIT_DIR"] = init
    if shutil.which("ngspice") is None:
        raise ModelRunError("ngspice is not on PATH")
    r = subprocess.run(["ngspice", "-b", path], cwd=d, env=env, capture_output=True, text=True)
    log = r.stdout + r.stderr
    with open(os.path.join(d, "run.log"), "w", encoding="utf-8") as f:
        f.write(log)
    if r.returncode != 0:
        raise ModelRunError(f"{name}: ngspice exited {r.returncode} (see {d}/run.log)")
    m = _FAIL.search(log)
    if m:
        raise ModelRunError(f"{name}: ngspice: '{m.group(0).strip()}' (see {d}/run.log)")
    return log


def figures_from(log, names, where):
    """{name: value} of lines `name = number` in an ngspice output; each name exactly once, finite."""
    out = {}
    for name in names:
        vals = re.findall(rf"^\s*{re.escape(name)}\s*=\s*(\S+)\s*$", log, re.M)
        if len(vals) != 1:
            raise ModelRunError(f"{where}: {len(vals)} lines '{name} = ...', 1 expected")
        try:
            v = float(vals[0])
        except ValueError:
            raise ModelRunError(f"{where}: {name} is not a number: {vals[0]!r}") from None
        if not math.isfinite(v):
            raise ModelRunError(f"{where}: {name} is {v}")
        out[name] = v
    return out


# ---------------------------------------------------------------------------------------------------
# waveform measures (numpy; tests/test_modelrun.py)

def crossing(t, v, level, after, rising):
    """First time after `after` at which v crosses `level` upward (rising) or downward, interpolated."""
    t, v = np.asarray(t, float), np.asarray(v, float)
    i = np.nonzero(t > after)[0]
    if i.size < 2:
        raise MeasureError(f"no record after {after:.6g} s")
    a, b = v[i[:-1]], v[i[1:]]
    hit = np.nonzero((a < level) & (b >= level) if rising else (a > level) & (b <= level))[0]
    if hit.size == 0:
        raise MeasureError(f"no {'rising' if rising else 'falling'} crossing of {level:.4g} after {after:.6g} s")
    j = i[hit[0]]
    return float(t[j] + (level - v[j]) * (t[j + 1] - t[j]) / (v[j + 1] - v[j]))


def _interval(span, tau, sr):
    """The settling model's time from 20% to 80% of a step `span` (linear tau, slew rate sr)."""
    a = abs(span)
    t0 = a / sr - tau
    if t0 <= 0:
        return tau * math.log(4.0)

    def t_at(p):
        if p * a <= sr * t0:
            return p * a / sr
        return t0 + tau * math.log(sr * tau / (a * (1.0 - p)))
    return t_at(0.8) - t_at(0.2)


def step_response(t, x, t0, t1, fit_hi=0.3, fit_lo=0.01):
    """A step's span, linear time constant and slew rate from the record x over [t0, t1].

    final = x(t1) (the phase's end, where it has settled); span = final - x(t0). tau: the time that
    ln|x - final|, interpolated between samples, takes from its last fall through fit_hi |span| to its
    first fall through fit_lo |span| after it, over ln(fit_hi / fit_lo).
    Slew rate: the rate for which the settling model (slew, then tau) takes the measured time from 20%
    to 80% of the step; if the record is no more than 5% slower than tau ln 4 there (the interpolation
    between coarse time steps makes up to about 1.5%, and near that boundary the rate is ill-defined
    and moves the model's step by under 1%), no slewing is seen and the rate is returned as
    |span|/tau, the least that a linear step asks for. Returns (span, tau, sr, final).
    """
    t, x = np.asarray(t, float), np.asarray(x, float)
    if not (t[0] <= t0 < t1 <= t[-1]):
        raise MeasureError(f"step window [{t0:.6g}, {t1:.6g}] s lies outside the record")
    m = (t > t0) & (t < t1)
    final, start = float(np.interp(t1, t, x)), float(np.interp(t0, t, x))
    tt, xx = np.concatenate(([t0], t[m])), np.concatenate(([start], x[m]))
    span = final - start
    if abs(span) < 1e-3:
        raise MeasureError(f"step of {span * 1e3:.3g} mV: no step to read")
    e = np.abs(xx - final) / abs(span)
    big = np.nonzero(e >= fit_hi)[0]
    if big.size == 0:
        raise MeasureError("the record is within the fit's upper bound from the start: no settling seen")
    # ln e, interpolated between samples (exact for an exponential, however coarse the time steps),
    # from its last fall through fit_hi to its first fall through fit_lo after it
    le = np.log(np.maximum(e, 1e-30))
    t_hi = crossing(tt, le, math.log(fit_hi), tt[big[-1]] - 1e-15, False)
    try:
        t_lo = crossing(tt, le, math.log(fit_lo), t_hi, False)
    except MeasureError:
        raise MeasureError(f"the error never falls below {fit_lo:g} of the step before the phase ends") from None
    tau = (t_lo - t_hi) / math.log(fit_hi / fit_lo)
    prog = (xx - start) / span
    t20 = crossing(tt, prog, 0.2, t0 - 1e-15, True)
    t80 = crossing(tt, prog, 0.8, t20, True)
    dt = t80 - t20
    srmax = abs(span) / tau
    if dt <= 1.05 * _interval(span, tau, srmax):
        return span, tau, srmax, final
    lo, hi = srmax * 1e-4, srmax
    if dt > _interval(span, tau, lo):
        raise MeasureError(f"20-80% time {dt * 1e9:.3g} ns beyond any slew rate down to {lo:.3g} V/s")
    for _ in range(100):
        mid = math.sqrt(lo * hi)
        if _interval(span, tau, mid) > dt:
            lo = mid
        else:
            hi = mid
    return span, tau, math.sqrt(lo * hi), final


def worst_offset(offsets):
    """The offset of largest magnitude, with its sign."""
    a = [float(o) for o in offsets]
    if not a or not all(math.isfinite(o) for o in a):
        raise MeasureError("no offsets, or NaN among them")
    return max(a, key=abs)


# ---------------------------------------------------------------------------------------------------
# the block simulations

def _ota(header, netlist, workdir):
    log = run_spice("ota_ac", assemble(os.path.join(ROOT, "benches", "ota_ac.sp"), header, netlist), workdir)
    f = figures_from(log, ("dc_gain_db", "dc_gain_hi_db", "dc_gain_lo_db"), "ota_ac")
    return f["dc_gain_db"], worst([f["dc_gain_hi_db"], f["dc_gain_lo_db"]], "min")


def _tran(header, netlist, workdir, vddd):
    clk_rise = 10e-9 + NLEAK * PERIOD          # CLK rises (P1 of the cycle before the step)
    tstep = 60.2e-9 + NLEAK * PERIOD + 3e-9    # 3 ns after CLK falls: P2 and P2D high
    subs = {"TSTEP": f"{tstep * 1e9:.4f}n", "TREL2": f"{(clk_rise + 5e-9) * 1e9:.4f}n",
            "TSTOP_A": f"{(tstep + PERIOD) * 1e9:.4f}n", "TSTOP_B": f"{(clk_rise + 5e-9) * 1e9:.4f}n"}
    run_spice("int_tran", assemble(os.path.join(DECKS, "int_tran.sp"), header, netlist, subs), workdir)
    d = os.path.join(workdir, "int_tran")
    try:
        a = read_dat(os.path.join(d, "int_a.dat"), ("time", "x1", "x2", "p1", "p1d", "p2", "p2d"))
        b = read_dat(os.path.join(d, "int_b.dat"), ("time", "x1"))
    except PostError as e:
        raise ModelRunError(f"int_tran: {e}") from None
    t, h = a["time"], vddd / 2
    # leak: the pair's half difference at the end of the first NLEAK P2s (0.1 ns before P2 falls)
    ends, after = [], 50e-9                    # the first, partial P2 (t = 0 to 10 ns) is skipped
    for _ in range(NLEAK):
        after = crossing(t, a["p2"], h, after + 1e-9, False)
        ends.append(after - 0.1e-9)
    ends = np.array(ends)
    if ends[-1] > b["time"][-1]:
        raise ModelRunError("int_tran: run b ends before the last leak sample")
    d_pair = 0.5 * (np.interp(ends, t, a["x1"]) - np.interp(ends, b["time"], b["x1"]))
    leak_fit = 1.0 - fit_ratio(d_pair)
    if leak_fit < -LEAK_RES:
        raise ModelRunError(f"int_tran: int1's pair grows (leak {leak_fit:.3g} a cycle, below -{LEAK_RES:g}): "
                            "a growing integrator")
    leak = max(leak_fit, 0.0)
    # the step cycle's phases
    p2d_r = crossing(t, a["p2d"], h, tstep - 20e-9, True)
    p2_f = crossing(t, a["p2"], h, tstep, False)
    p1_r = crossing(t, a["p1"], h, p2_f, True)
    p1d_r = crossing(t, a["p1d"], h, p2_f, True)
    p1_f = crossing(t, a["p1"], h, p1_r, False)
    s1, tau1, sr1, x1_p2 = step_response(t, a["x1"], tstep, p2_f - 0.1e-9)
    s2, tau2, sr2, _ = step_response(t, a["x2"], tstep, p2_f - 0.1e-9)
    # P1: int2's Cs2 (reset on VCMO) kicks x1 at P1D's rise; int1 recovers to its held value
    x1_p1 = float(np.interp(p1_f - 0.1e-9, t, a["x1"]))
    m = (t >= p1d_r) & (t <= p1_f)
    kick = (x1_p1 - float(np.min(a["x1"][m]))) / x1_p1
    hold = (x1_p2 - x1_p1) / x1_p2
    _, tau1p, _, _ = step_response(t, a["x1"], t[m][np.argmin(a["x1"][m])], p1_f - 0.1e-9, 0.5, 0.01)
    return {"leak": leak, "leak_fit": leak_fit, "x_leak": float(np.mean(np.abs(d_pair))), "step1": s1, "tau1": tau1, "sr1": sr1,
            "step2": s2, "tau2": tau2, "sr2": sr2, "ts2": p2_f - p2d_r, "ts1p": p1_f - p1d_r,
            "kick1": kick, "hold1": hold, "x_hold": x1_p2, "tau1p": tau1p}


def _comp(header, netlist, workdir, vddd):
    mh = os.path.join(workdir, "header_mismatch.spice")
    with open(header, encoding="utf-8") as f:
        text = f.read()
    with open(mh, "w", encoding="utf-8") as f:
        f.write(mismatch_header(text))
    run_spice("comp_offset", assemble(os.path.join(DECKS, "comp_offset.sp"), mh, netlist), workdir)
    try:
        w = read_dat(os.path.join(workdir, "comp_offset", "comp.dat"), ("time", "vin", "o1", "o2", "o3"))
    except PostError as e:
        raise ModelRunError(f"comp_offset: {e}") from None
    offs = [trip_point(w["time"], w["vin"], w[o], 30.2e-9, PERIOD, 21, vddd / 2)[0]
            for o in ("o1", "o2", "o3")]
    return offs


def _noise(header, netlist, workdir):
    subs = {"FLO": "1e3", "FHI": "1e10"}
    log = run_spice("int_noise", assemble(os.path.join(DECKS, "int_noise.sp"), header, netlist, subs), workdir)
    f = figures_from(log, ("n1_vsq", "n2_vsq", "op_x1_mv", "op_x2_mv"), "int_noise")
    for k in ("op_x1_mv", "op_x2_mv"):
        if abs(f[k]) > 50:
            raise ModelRunError(f"int_noise: railed operating point, {k} = {f[k]:.4g}")
    for k in ("n1_vsq", "n2_vsq"):
        if not f[k] > 0:
            raise ModelRunError(f"int_noise: {k} = {f[k]:.4g}, no noise")
    return f["n1_vsq"], f["n2_vsq"]


def block_params(workdir=None):
    """Run the block simulations of this corner; return (model parameters, figures)."""
    workdir = workdir or _env("SIGNOFF_DIR")
    header, netlist = _env("SIGNOFF_HEADER"), _env("SIGNOFF_NETLIST")
    vdd, vddd = float(_env("SIGNOFF_VDD")), float(_env("SIGNOFF_VDDD"))
    # int1 is a listed (drawn) cell, in $SIGNOFF_NETLIST; int2 is not drawn and not listed: the decks
    # include its schematic's netlist as a level above the listed ota_fc and cmfb_sc
    try:
        with open(netlist, encoding="utf-8") as f, open(INT2, encoding="utf-8") as f2:
            p = cap_params(f.read(), f2.read())
    except OSError as e:
        raise ModelRunError(f"{e.filename}: {e.strerror}") from None
    try:
        g0, gsw = _ota(header, netlist, workdir)
        tr = _tran(header, netlist, workdir, vddd)
        offs = _comp(header, netlist, workdir, vddd)
        n1, n2 = _noise(header, netlist, workdir)
    except MeasureError as e:
        raise ModelRunError(str(e)) from None
    cr1 = 0.5 * (p["CR1_PA"] + p["CR1_PB"] + p["CR1_NA"] + p["CR1_NB"])
    k1 = 2 * p["CS1"] / p["CINT1"]
    k2 = p["CS2"] / p["CINT2"]
    vcmo = 0.47 * vdd
    p.update({
        "VREF": 0.5, "A0": 10 ** (g0 / 20), "ASW": 10 ** (gsw / 20), "VSW": VSW,
        # output range: each side within about 0.2 V of a rail (two devices near saturation), an estimate
        "VSAT": 2 * (min(vcmo, vdd - vcmo) - 0.2),
        "LEAK1": tr["leak"], "X_LEAK": tr["x_leak"], "HOLD1": tr["hold1"], "X_HOLD": tr["x_hold"],
        "KICK1": tr["kick1"], "TAU1P": tr["tau1p"], "TS1P": tr["ts1p"],
        "TAU1": tr["tau1"], "SR1": tr["sr1"], "TS1": tr["ts2"],
        "TAU2": tr["tau2"], "SR2": tr["sr2"], "TS2": tr["ts2"],
        "VOS_COMP": worst_offset(offs),
        "VN1": math.sqrt(2 * n1) / k1, "VN2": math.sqrt(2 * n2) / k2,
    })
    figs = [
        ("ota_gain_db", g0), ("ota_gain_swing_db", gsw),
        ("int1_leak_per_cycle", tr["leak"]), ("int1_leak_fit", tr["leak_fit"]),
        # the effective gain 1/leak, at most 1/LEAK_RES where the leak is below its resolution
        ("int1_eff_gain_db", 20 * math.log10(1 / max(tr["leak"], LEAK_RES))),
        ("int1_step_mv", 1e3 * tr["step1"]), ("int1_tau_ns", 1e9 * tr["tau1"]),
        ("int1_slew_v_per_us", 1e-6 * tr["sr1"]),
        ("int2_step_mv", 1e3 * tr["step2"]), ("int2_tau_ns", 1e9 * tr["tau2"]),
        ("int2_slew_v_per_us", 1e-6 * tr["sr2"]), ("settle_time_ns", 1e9 * tr["ts2"]),
        ("int1_hold_err_pct", 100 * tr["hold1"]), ("int1_kick_pct", 100 * tr["kick1"]),
        ("int1_p1_tau_ns", 1e9 * tr["tau1p"]), ("int1_p1_time_ns", 1e9 * tr["ts1p"]),
        ("int1_leak_at_mv", 1e3 * tr["x_leak"]), ("int1_hold_at_mv", 1e3 * tr["x_hold"]),
        ("comp_offset_mv", 1e3 * p["VOS_COMP"]),
        ("comp_offset_a_mv", 1e3 * offs[0]), ("comp_offset_b_mv", 1e3 * offs[1]),
        ("comp_offset_c_mv", 1e3 * offs[2]),
        ("int1_noise_uv", 1e6 * p["VN1"]), ("int2_noise_uv", 1e6 * p["VN2"]),
        ("s1_input", k1), ("s1_dac", cr1 / p["CINT1"]), ("int2_coef", k2),
    ]
    return p, figs


# ---------------------------------------------------------------------------------------------------
# the model

def _params_svh(params):
    parts = []
    for k, v in params.items():
        if k == "SEED":
            parts.append(f".{k}({int(v)})")
        else:
            if not math.isfinite(float(v)):
                raise ModelRunError(f"model parameter {k} is {v}")
            parts.append(f".{k}({float(v):.12e})")
    return ",\n".join(parts) + "\n"


def run_model(params, u_dc, u_amp, u_freq, cycles, seed, workdir, engine="icarus", noise=True, tag="run"):
    """Simulate levsum_model with `params` (model parameter names) for `cycles` cycles after reset;
    returns the bits (0/1, numpy int array). noise=False zeroes VN1 and VN2 (the noiseless loop)."""
    p = dict(params)
    p.update({"U_DC": u_dc, "U_AMP": u_amp, "U_FREQ": u_freq, "SEED": seed})
    if not noise:
        p.update({"VN1": 0.0, "VN2": 0.0})
    d = os.path.join(workdir, f"model_{tag}")
    os.makedirs(d, exist_ok=True)
    with open(os.path.join(d, "levsum_params.svh"), "w", encoding="utf-8") as f:
        f.write("// written by python/levsum/modelrun.py\n" + _params_svh(p))
    out = os.path.join(d, "bits.txt")
    if os.path.exists(out):
        os.remove(out)
    if engine == "icarus":
        steps = [["iverilog", "-g2012", "-o", "tb.vvp", "-I", d] + MODEL_SV,
                 ["vvp", "-n", "tb.vvp", f"+cycles={cycles}", f"+out={out}"]]
    elif engine == "verilator":
        steps = [["verilator", "--binary", "-j", "1", "-Wno-TIMESCALEMOD", "-I" + d, "--top-module", "model_tb",
                  "-Mdir", "vobj"] + MODEL_SV,
                 [os.path.join(d, "vobj", "Vmodel_tb"), f"+cycles={cycles}", f"+out={out}"]]
    else:
        raise ModelRunError(f"unknown engine {engine!r}")
    for cmd in steps:
        if shutil.which(cmd[0]) is None and not os.path.exists(cmd[0]):
            raise ModelRunError(f"{cmd[0]} is not on PATH")
        r = subprocess.run(cmd, cwd=d, capture_output=True, text=True)
        with open(os.path.join(d, "model.log"), "a", encoding="utf-8") as f:
            f.write(" ".join(cmd) + "\n" + r.stdout + r.stderr)
        if r.returncode != 0 or re.search(r"^\s*(error|%Error)", r.stdout + r.stderr, re.I | re.M):
            raise ModelRunError(f"model ({engine}): '{cmd[0]}' failed (see {d}/model.log)")
    try:
        with open(out, encoding="ascii") as f:
            s = "".join(f.read().split())
    except (OSError, UnicodeDecodeError) as e:
        raise ModelRunError(f"model: no bitstream: {e}") from None
    if len(s) != cycles or set(s) - {"0", "1"}:
        raise ModelRunError(f"model: bitstream of {len(s)} characters, {cycles} bits of 0/1 expected")
    return np.frombuffer(s.encode("ascii"), dtype=np.uint8).astype(int) - 48


def sndr_run(params, u_amp, workdir, signal_bin=SIGNAL_BIN, noise=True, seed=1, engine="icarus", tag="run"):
    """(SNDR dB, tone dBFS) of the model at amplitude u_amp (fraction of the reference), 2^16 cycles."""
    bits = run_model(params, 0.0, u_amp, signal_bin / N, N, seed, workdir, engine, noise, tag)
    try:
        return sndr(2.0 * bits - 1.0, signal_bin)
    except SNDRError as e:
        raise ModelRunError(f"sndr ({tag}): {e}") from None


def bench():
    d = _env("SIGNOFF_DIR")
    p, figs = block_params(d)
    s, lvl = sndr_run(p, 0.5, d, tag="sndr")
    q, _ = sndr_run(p, 0.5, d, noise=False, tag="sqnr")
    return [("sndr_db", s), ("sqnr_db", q), ("signal_dbfs", lvl)] + figs


def sweep():
    """SNDR and SQNR against amplitude, and the largest DC input the loop follows, at this corner."""
    d = _env("SIGNOFF_DIR")
    p, figs = block_params(d)
    rows = []
    for dbfs in (-80, -70, -60, -50, -40, -30, -20, -12, -9, -6, -4, -3, -2, -1, 0):
        amp = 10 ** (dbfs / 20)
        r = []
        for noise in (True, False):
            try:
                r.append("%.2f" % sndr_run(p, amp, d, noise=noise, tag=f"sw{dbfs}_{int(noise)}")[0])
            except ModelRunError as e:
                r.append("fails: " + str(e).split(": ", 1)[-1][:60])
        rows.append((dbfs, r[0], r[1]))
    # stable input range: DC inputs; the loop follows when the ones-density over the last 2^14 of
    # 2^15 cycles is (1 + u)/2 within 0.01 and x stays inside the record (no run-away)
    dc = []
    for u in (0.5, 0.6, 0.7, 0.75, 0.8, 0.85, 0.9, 0.95):
        for sgn in (1, -1):
            bits = run_model(p, sgn * u, 0.0, 0.0, 2 ** 15, 1, d, tag=f"dc{sgn * u:+.2f}")
            dens = float(np.mean(bits[2 ** 14:]))
            dc.append((sgn * u, dens, abs(dens - (1 + sgn * u) / 2) <= 0.01))
    path = os.path.join(d, "model_sweep.md")
    with open(path, "w", encoding="utf-8") as f:
        f.write(f"Model sweep at {os.environ.get('SIGNOFF_CORNER', '?')} (python/levsum/modelrun.py sweep)\n\n")
        f.write("| parameter figure | value |\n|---|---|\n")
        for k, v in figs:
            f.write(f"| {k} | {v:.6g} |\n")
        f.write("\n| input (dBFS) | SNDR (dB) | SQNR, noiseless (dB) |\n|---|---|---|\n")
        for dbfs, a, b in rows:
            f.write(f"| {dbfs} | {a} | {b} |\n")
        f.write("\n| DC input u | ones-density | follows (within 0.01 of (1 + u)/2) |\n|---|---|---|\n")
        for u, dens, ok in dc:
            f.write(f"| {u:+.2f} | {dens:.4f} | {'yes' if ok else 'no'} |\n")
    with open(path, encoding="utf-8") as f:
        sys.stderr.write(f.read())
    ok = [u for u, _, good in dc if good and u > 0]
    out = [("stable_dc_max", max(ok) if ok else 0.0)]
    for dbfs, a, _ in rows:
        if not a.startswith("fails"):
            out.append((f"sndr_{abs(dbfs)}dbfs_db" if dbfs else "sndr_0dbfs_db", float(a)))
    return out


def main(argv=None):
    argv = sys.argv[1:] if argv is None else argv
    if argv not in ([], ["sweep"]):
        print("usage: modelrun.py [sweep]", file=sys.stderr)
        return 2
    try:
        figures = sweep() if argv else bench()
    except ModelRunError as e:
        print(f"modelrun: error: {e}", file=sys.stderr)
        return 1
    for name, value in figures:
        print(f"{name} = {value:.6g}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
