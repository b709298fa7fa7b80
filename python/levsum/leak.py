#!/usr/bin/env python3
"""The first integrator's leak per cycle, from the mirrored pair of benches/int1_leak.sp.

    python3 python/levsum/leak.py

Reads, from $SIGNOFF_DIR (else the current folder), leak_a.dat and leak_b.dat (ngspice wrdata with
`set wr_singlescale; set wr_vecnames`: columns time outd sume, for the run started at x1 = +x0 and the
one at -x0) and leak.par (period, t_first: the end of the first counted P2, count: cycles counted).

Both runs see the same bits, so the half difference d[k] = (outd_a - outd_b)/2 at t_first + k period
holds only the integrator's own state: d[k] = d[0] r^k with r = 1 - leak. The ratio r is fitted by least
squares on ln d[k] over each half of the record; the leak is the worse (larger) of the two halves'
1 - r, so a record that is not one exponential shows it. A growing record gives a negative leak: the
pole is outside the unit circle by |leak|, and the effective gain is 1/|leak| either way.

The OTA's own gain in the same runs is A = -(outd_a - outd_b)/(sume_a - sume_b) at the counted instants
(sume = SA - SB: the summing nodes' error; OUTP rises when SB = INP rises), their median.

Prints leak_per_cycle, eff_gain_db = 20 log10(1/|leak|), ota_gain_db = 20 log10(A) and
eff_over_ota_db, the gain the autozero adds. Any missing file, column or key, a garbled line, NaN, a
pair that crosses zero or a positive A: exit 1 with a message on stderr and no figure printed.
"""

import math
import os
import sys

sys.path.insert(0, os.path.dirname(os.path.dirname(os.path.abspath(__file__))))

import numpy as np  # noqa: E402

from levsum.measure import MeasureError, worst  # noqa: E402
from levsum.post import read_dat, read_par, report  # noqa: E402


def pair_samples(t, va, vb, period, t_first, count):
    """Half difference (va - vb)/2 at t_first + k period, k = 0 .. count-1 (interpolated)."""
    t = np.asarray(t, dtype=float)
    if count < 8 or float(count) != int(count):
        raise MeasureError(f"count must be an integer >= 8, got {count}")
    if not period > 0:
        raise MeasureError(f"period must be > 0, got {period}")
    ts = t_first + period * np.arange(int(count))
    if ts[0] < t[0] or ts[-1] > t[-1]:
        raise MeasureError(f"samples {ts[0]:.4g} .. {ts[-1]:.4g} s lie outside the record "
                           f"{t[0]:.4g} .. {t[-1]:.4g} s")
    return 0.5 * (np.interp(ts, t, va) - np.interp(ts, t, vb))


def fit_ratio(d):
    """Least-squares ratio per step of d[k] = d0 r^k (all d[k] of one sign, none zero)."""
    d = np.asarray(d, dtype=float)
    if d.ndim != 1 or d.size < 4:
        raise MeasureError(f"need at least 4 samples to fit, got {d.size}")
    if not np.all(np.isfinite(d)):
        raise MeasureError("the record holds NaN or inf")
    if not (np.all(d > 0) or np.all(d < 0)):
        raise MeasureError("the pair's difference is zero or changes sign: no decay to fit "
                           "(a dead or railed integrator)")
    k = np.arange(d.size)
    slope = np.polyfit(k, np.log(np.abs(d)), 1)[0]
    return math.exp(slope)


def leak_per_cycle(d):
    """The worse (larger) of 1 - r over the two halves of the record."""
    d = np.asarray(d, dtype=float)
    h = d.size // 2
    return worst([1.0 - fit_ratio(d[:h]), 1.0 - fit_ratio(d[h:])], "max")


def ota_gain(dout, dsum):
    """Median of -dout/dsum; the OTA's gain must come out positive."""
    dout = np.asarray(dout, dtype=float)
    dsum = np.asarray(dsum, dtype=float)
    if np.any(dsum == 0):
        raise MeasureError("the summing nodes' error difference is zero: no gain to read")
    a = float(np.median(-dout / dsum))
    if not a > 0:
        raise MeasureError(f"OTA gain reads {a:.4g}: the summing-node error has the output's sign "
                           "(positive feedback or swapped nodes)")
    return a


def figures(d):
    wa = read_dat(os.path.join(d, "leak_a.dat"), ("time", "outd", "sume"))
    wb = read_dat(os.path.join(d, "leak_b.dat"), ("time", "outd", "sume"))
    p = read_par(os.path.join(d, "leak.par"), ("period", "t_first", "count"))
    args = (p["period"], p["t_first"], p["count"])
    # each run on its own time grid: interpolate both at the same instants
    ts = p["t_first"] + p["period"] * np.arange(int(p["count"]))
    for name, w in (("leak_a.dat", wa), ("leak_b.dat", wb)):
        if ts[-1] > w["time"][-1] or ts[0] < w["time"][0]:
            raise MeasureError(f"{name}: the counted cycles lie outside its record")
    xa = np.interp(ts, wa["time"], wa["outd"])
    xb = np.interp(ts, wb["time"], wb["outd"])
    ea = np.interp(ts, wa["time"], wa["sume"])
    eb = np.interp(ts, wb["time"], wb["sume"])
    dx = pair_samples(ts, xa, xb, *args)
    de = pair_samples(ts, ea, eb, *args)
    leak = leak_per_cycle(dx)
    if leak == 0:
        raise MeasureError("leak reads exactly 0: the record holds no decay at all")
    a = ota_gain(dx, de)
    eff = 20 * math.log10(1 / abs(leak))
    ota = 20 * math.log10(a)
    return [("leak_per_cycle", leak), ("eff_gain_db", eff), ("ota_gain_db", ota),
            ("eff_over_ota_db", eff - ota)]


def main(argv=None):
    argv = sys.argv[1:] if argv is None else argv
    if argv:
        print("usage: leak.py (reads leak_a.dat, leak_b.dat, leak.par in $SIGNOFF_DIR)", file=sys.stderr)
        return 2
    d = os.environ.get("SIGNOFF_DIR") or os.getcwd()
    return report("leak", lambda: figures(d))

if __name__ == "__main__":
    sys.exit(main())
