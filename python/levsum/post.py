#!/usr/bin/env python3
"""Post-processor of Levsum's transient benches: reads what a bench wrote and prints figures.

    python3 python/levsum/post.py mod|step

Files are read from $SIGNOFF_DIR (else the current folder). Waveforms come from ngspice's
`set wr_singlescale; set wr_vecnames; wrdata FILE vec ...`: a header row `time a b ...`, then
numeric rows. Parameters come from FILE.par, lines `key value` (blank lines and # comments allowed).

mod   mod.dat (time bit x1p x1n x2p x2n vcmo vcmi vdda ptot scm1 scm2), mod.par (period t_first skip count
      vddd t_p1_end_first t_p2_end_first t_release vcmo_ratio vcmi_ratio, optional t_hold_start).
      Prints
        ones_density  ones among `count` bits sampled at t_first + k*period, k = skip ..,
                      a one above vddd/2;
        cm_err_mv     worst |(p + n)/2 - vcmo| of both integrators at every end of P1 and of P2,
                      t_pX_end_first + k*period for the same k;
        power_mw      mean of ptot (total power the supplies deliver, W, positive) over the
                      `count` periods that end at the last counted bit sample;
        vcmo_err_mv, vcmi_err_mv
                      worst |vcmo - vcmo_ratio*vdda|, |vcmi - vcmi_ratio*vdda| at the same phase ends;
        vcmo_rel_err_mv, vcmi_rel_err_mv
                      the same at t_release (the reset's release), signed;
        vcmo_ripple_mv, vcmi_ripple_mv
                      their peak-to-peak over those `count` periods;
        vcmo_hold_err_mv, vcmi_hold_err_mv
                      with t_hold_start (a long reset): the worst error over every sample from
                      t_hold_start to t_release, while the reset holds the integrators;
        sum_cm_mv, sum2_cm_mv
                      the time average of scm1 and scm2 (each integrator's summing-node CM minus
                      VCMI) from the first counted bit sample to the last.
step  step.dat (time outd), step.par (t_step final span tol_rel, optional t_step2 final2 span2,
      optional window ends t_end, t_end2). Prints settle_ns, the worse of the steps, each to
      tol_rel*|span| of its final value within its window; without t_end the first step's window
      ends where the second starts, and the last one's at the end of the record.
trip  trip.dat (time vin out), trip.par (t_first period count vddd). Prints offset_mv, the input
      (vin, V) at which the decisions `out` (sampled at t_first + k*period, a one above vddd/2) turn
      from 0 to 1 on a rising ramp, and offset_band_mv, the width of that turn.

Any missing file, column or key, a line not understood, or NaN: exit 1 with a message on stderr
and no figure printed.
"""

import math
import os
import sys

sys.path.insert(0, os.path.dirname(os.path.dirname(os.path.abspath(__file__))))

import numpy as np  # noqa: E402

from levsum.measure import (MeasureError, cm_error, deviation, ones_density,  # noqa: E402
                            peak_to_peak, settle_time, time_average, trip_point, worst)


class PostError(Exception):
    pass


def read_dat(path, columns):
    """Read an ngspice wrdata file; return {name: array} for the requested columns."""
    try:
        with open(path, encoding="utf-8") as f:
            lines = [ln for ln in f.read().splitlines() if ln.strip()]
    except OSError as e:
        raise PostError(f"{path}: cannot read: {e.strerror}") from None
    if not lines:
        raise PostError(f"{path}: empty")
    head = lines[0].split()
    if len(set(head)) != len(head):
        raise PostError(f"{path}: repeated column name in header: {' '.join(head)}")
    missing = [c for c in columns if c not in head]
    if missing:
        raise PostError(f"{path}: missing column(s) {' '.join(missing)} (header: {' '.join(head)})")
    rows = []
    for n, ln in enumerate(lines[1:], 2):
        f = ln.split()
        if len(f) != len(head):
            raise PostError(f"{path}:{n}: {len(f)} fields, the header has {len(head)}")
        try:
            r = [float(x) for x in f]
        except ValueError:
            raise PostError(f"{path}:{n}: not a number in '{ln.strip()}'") from None
        if not all(math.isfinite(x) for x in r):
            raise PostError(f"{path}:{n}: NaN or inf in '{ln.strip()}'")
        rows.append(r)
    if len(rows) < 2:
        raise PostError(f"{path}: fewer than 2 data rows")
    a = np.array(rows)
    return {c: a[:, head.index(c)] for c in columns}


def read_par(path, required, optional=()):
    try:
        with open(path, encoding="utf-8") as f:
            text = f.read()
    except OSError as e:
        raise PostError(f"{path}: cannot read: {e.strerror}") from None
    par = {}
    for n, ln in enumerate(text.splitlines(), 1):
        s = ln.split("#", 1)[0].strip()
        if not s:
            continue
        f = s.split()
        if len(f) != 2:
            raise PostError(f"{path}:{n}: expected 'key value', got '{ln.strip()}'")
        k, v = f
        if k in par:
            raise PostError(f"{path}:{n}: key {k} given twice")
        if k not in required and k not in optional:
            raise PostError(f"{path}:{n}: unknown key {k}")
        try:
            x = float(v)
        except ValueError:
            raise PostError(f"{path}:{n}: {k} is not a number: '{v}'") from None
        if not math.isfinite(x):
            raise PostError(f"{path}:{n}: {k} is NaN or inf")
        par[k] = x
    missing = [k for k in required if k not in par]
    if missing:
        raise PostError(f"{path}: missing key(s) {' '.join(missing)}")
    return par


MOD_PAR = ("period", "t_first", "skip", "count", "vddd", "t_p1_end_first", "t_p2_end_first",
           "t_release", "vcmo_ratio", "vcmi_ratio")


def post_mod(d):
    cols = ("time", "bit", "x1p", "x1n", "x2p", "x2n", "vcmo", "vcmi", "vdda", "ptot", "scm1", "scm2")
    w = read_dat(os.path.join(d, "mod.dat"), cols)
    p = read_par(os.path.join(d, "mod.par"), MOD_PAR, ("t_hold_start",))
    t, period = w["time"], p["period"]
    density = ones_density(t, w["bit"], period, p["t_first"], p["skip"], p["count"], p["vddd"] / 2)
    k = np.arange(int(p["skip"]), int(p["skip"]) + int(p["count"]))
    ts = np.concatenate((p["t_p1_end_first"] + k * period, p["t_p2_end_first"] + k * period))
    e1 = cm_error(t, w["x1p"] - w["vcmo"], w["x1n"] - w["vcmo"], 0.0, ts)
    e2 = cm_error(t, w["x2p"] - w["vcmo"], w["x2n"] - w["vcmo"], 0.0, ts)
    t_last = p["t_first"] + k[-1] * period
    power = time_average(t, w["ptot"], t_last - p["count"] * period, t_last)
    if power <= 0:
        raise PostError(f"mean ptot is {power:.4g} W: ptot must be the power the supplies deliver (> 0)")
    figures = [("ones_density", density), ("cm_err_mv", 1e3 * worst([e1, e2], "max")),
               ("power_mw", 1e3 * power)]
    t0 = t_last - p["count"] * period
    for name in ("vcmo", "vcmi"):
        ref = p[name + "_ratio"] * w["vdda"]
        err = w[name] - ref
        figures.append((name + "_err_mv", 1e3 * deviation(t, w[name], ref, ts)))
        if not t[0] <= p["t_release"] <= t[-1]:
            raise PostError(f"t_release {p['t_release']:.6g} s is outside the record")
        figures.append((name + "_rel_err_mv", 1e3 * float(np.interp(p["t_release"], t, err))))
        figures.append((name + "_ripple_mv", 1e3 * peak_to_peak(t, w[name], t0, t_last)))
        if "t_hold_start" in p:
            th = p["t_hold_start"]
            if not t[0] <= th < p["t_release"]:
                raise PostError(f"t_hold_start {th:.6g} s must lie in the record, before t_release")
            held = (t >= th) & (t <= p["t_release"])
            if not np.any(held):
                raise PostError("no sample between t_hold_start and t_release")
            figures.append((name + "_hold_err_mv", 1e3 * float(np.max(np.abs(err[held])))))
    t_c0 = p["t_first"] + k[0] * period
    for name, col in (("sum_cm_mv", "scm1"), ("sum2_cm_mv", "scm2")):
        figures.append((name, 1e3 * time_average(t, w[col], t_c0, t_last)))
    return figures


def post_step(d):
    w = read_dat(os.path.join(d, "step.dat"), ("time", "outd"))
    second = ("t_step2", "final2", "span2")
    p = read_par(os.path.join(d, "step.par"), ("t_step", "final", "span", "tol_rel"),
                 second + ("t_end", "t_end2"))
    given = [k for k in second if k in p]
    if given and len(given) != len(second):
        raise PostError(f"step.par: second step needs all of {' '.join(second)}, has {' '.join(given)}")
    if "t_end2" in p and not given:
        raise PostError("step.par: t_end2 without a second step")
    t, v = w["time"], w["outd"]
    if given:
        if p["t_step2"] <= p["t_step"]:
            raise PostError("step.par: t_step2 must come after t_step")
        end1 = p.get("t_end", p["t_step2"])
        if not p["t_step"] < end1 <= p["t_step2"]:
            raise PostError("step.par: t_end must lie after t_step and not after t_step2")
        s1 = settle_time(t, v, p["t_step"], p["final"], p["tol_rel"], p["span"], t_end=end1)
        s2 = settle_time(t, v, p["t_step2"], p["final2"], p["tol_rel"], p["span2"], t_end=p.get("t_end2"))
        s = worst([s1, s2], "max")
    else:
        s = settle_time(t, v, p["t_step"], p["final"], p["tol_rel"], p["span"], t_end=p.get("t_end"))
    return [("settle_ns", 1e9 * s)]


def post_trip(d):
    w = read_dat(os.path.join(d, "trip.dat"), ("time", "vin", "out"))
    p = read_par(os.path.join(d, "trip.par"), ("t_first", "period", "count", "vddd"))
    trip, band = trip_point(w["time"], w["vin"], w["out"], p["t_first"], p["period"], p["count"],
                            p["vddd"] / 2)
    return [("offset_mv", 1e3 * trip), ("offset_band_mv", 1e3 * band)]


KINDS = {"mod": post_mod, "step": post_step, "trip": post_trip}


def report(prog, compute, errors=(PostError, MeasureError)):
    """Print the figures that compute() returns as `name = value`, exit status 0; on one of `errors`,
    a message on stderr, no figure, exit status 1 (the scripts' common ending)."""
    try:
        figures = compute()
    except errors as e:
        print(f"{prog}: error: {e}", file=sys.stderr)
        return 1
    for name, value in figures:
        print(f"{name} = {value:.6g}")
    return 0


def main(argv=None):
    argv = sys.argv[1:] if argv is None else argv
    if len(argv) != 1 or argv[0] not in KINDS:
        print(f"usage: post.py {'|'.join(sorted(KINDS))}", file=sys.stderr)
        return 2
    d = os.environ.get("SIGNOFF_DIR") or os.getcwd()
    return report(f"post {argv[0]}", lambda: KINDS[argv[0]](d))


if __name__ == "__main__":
    sys.exit(main())
