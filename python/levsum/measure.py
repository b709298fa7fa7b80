"""Measurements on sampled waveforms (numpy arrays) from Levsum's transient benches.

Every routine checks its inputs and raises MeasureError with a clear message on an empty, NaN,
mis-sized or unsorted record, or on a window the record does not cover; none returns a default.
Times are in seconds, voltages in volts, currents in amperes, power in watts.
"""

import math

import numpy as np


class MeasureError(ValueError):
    """A measurement that cannot be made from the record it was given."""


def _scalar(name, x, positive=False, nonneg=False):
    try:
        v = float(x)
    except (TypeError, ValueError):
        raise MeasureError(f"{name} is not a number: {x!r}") from None
    if not math.isfinite(v):
        raise MeasureError(f"{name} is not finite: {v}")
    if positive and v <= 0:
        raise MeasureError(f"{name} must be > 0, got {v}")
    if nonneg and v < 0:
        raise MeasureError(f"{name} must be >= 0, got {v}")
    return v


def _count(name, x, minimum):
    try:
        ok = not isinstance(x, bool) and float(x).is_integer() and int(x) >= minimum
    except (TypeError, ValueError, OverflowError):
        ok = False
    if not ok:
        raise MeasureError(f"{name} must be an integer >= {minimum}, got {x!r}")
    return int(x)


def _time(t):
    t = np.asarray(t, dtype=float)
    if t.ndim != 1 or t.size < 2:
        raise MeasureError(f"time must be a 1-D record of at least 2 points, got shape {t.shape}")
    if not np.all(np.isfinite(t)):
        raise MeasureError("time holds NaN or inf")
    if np.any(np.diff(t) < 0):
        raise MeasureError("time is not sorted (it decreases somewhere)")
    if t[-1] <= t[0]:
        raise MeasureError("time spans no interval")
    return t


def _wave(name, x, t):
    x = np.asarray(x, dtype=float)
    if x.shape != t.shape:
        raise MeasureError(f"{name} has shape {x.shape}, time has {t.shape}")
    if not np.all(np.isfinite(x)):
        raise MeasureError(f"{name} holds NaN or inf")
    return x


def _inside(name, tx, t):
    if tx < t[0] or tx > t[-1]:
        raise MeasureError(f"{name} = {tx:.6g} s is outside the record [{t[0]:.6g}, {t[-1]:.6g}] s")


def _window(t, x, t0, t1):
    """The samples of x over [t0, t1] with both ends interpolated: (times, values)."""
    t0, t1 = _scalar("t0", t0), _scalar("t1", t1)
    if t1 <= t0:
        raise MeasureError(f"empty window: t1 {t1:.6g} s <= t0 {t0:.6g} s")
    _inside("t0", t0, t)
    _inside("t1", t1, t)
    inner = (t > t0) & (t < t1)
    tw = np.concatenate(([t0], t[inner], [t1]))
    xw = np.concatenate(([np.interp(t0, t, x)], x[inner], [np.interp(t1, t, x)]))
    return tw, xw


def _instants(t_samples, t):
    """Sample instants as a flat array, all finite and inside the record."""
    ts = np.asarray(t_samples, dtype=float).ravel()
    if ts.size == 0:
        raise MeasureError("no sample instants")
    if not np.all(np.isfinite(ts)):
        raise MeasureError("sample instants hold NaN or inf")
    if ts.min() < t[0] or ts.max() > t[-1]:
        raise MeasureError(f"sample instants [{ts.min():.6g}, {ts.max():.6g}] s fall outside the "
                           f"record [{t[0]:.6g}, {t[-1]:.6g}] s")
    return ts


def ones_density(t, bit, period, t_first, skip, count, threshold):
    """Fraction of ones in `bit` sampled once a cycle at t_first + k*period, k = skip .. skip+count-1.

    A sample above `threshold` is a one. The record must reach the last sample instant.
    """
    t = _time(t)
    bit = _wave("bit", bit, t)
    period = _scalar("period", period, positive=True)
    t_first = _scalar("t_first", t_first)
    threshold = _scalar("threshold", threshold)
    skip, count = _count("skip", skip, 0), _count("count", count, 1)
    ts = t_first + period * np.arange(skip, skip + count)
    _inside("first counted sample", ts[0], t)
    if ts[-1] > t[-1]:
        raise MeasureError(f"record too short: ends at {t[-1]:.6g} s, the last of {count} counted "
                           f"samples is at {ts[-1]:.6g} s")
    samples = np.interp(ts, t, bit)
    return float(np.count_nonzero(samples > threshold)) / count


def settle_time(t, v, t_step, final, tol_rel, span, t_end=None):
    """Time from t_step until |v - final| stays within tol_rel*|span| up to t_end (default: the end).

    The crossing into the band is interpolated linearly between samples. Raises if v is outside the
    band at the end of the window (never settles) or the window holds no samples.
    """
    t = _time(t)
    v = _wave("v", v, t)
    t_step = _scalar("t_step", t_step)
    final = _scalar("final", final)
    tol_rel = _scalar("tol_rel", tol_rel, positive=True)
    span = _scalar("span", span)
    if span == 0:
        raise MeasureError("span is zero: no tolerance band")
    t_end = t[-1] if t_end is None else _scalar("t_end", t_end)
    _inside("t_step", t_step, t)
    _inside("t_end", t_end, t)
    inner = (t > t_step) & (t < t_end)
    if t_end <= t_step or not np.any(inner):
        raise MeasureError(f"empty window: no samples between t_step {t_step:.6g} s and {t_end:.6g} s")
    tw = np.concatenate(([t_step], t[inner], [t_end]))
    ew = np.concatenate(([np.interp(t_step, t, v)], v[inner], [np.interp(t_end, t, v)])) - final
    band = tol_rel * abs(span)
    out = np.abs(ew) > band
    if out[-1]:
        raise MeasureError(f"never settles: |v - final| = {abs(ew[-1]):.4g} V > band {band:.4g} V "
                           f"at the end of the window ({t_end:.6g} s)")
    if not np.any(out):
        return 0.0
    i = int(np.nonzero(out)[0][-1])
    e0, e1 = ew[i], ew[i + 1]
    edge = band if e0 > 0 else -band
    frac = (e0 - edge) / (e0 - e1) if e0 != e1 else 1.0
    return float(tw[i] + frac * (tw[i + 1] - tw[i]) - t_step)


def cm_error(t, vp, vn, target, t_samples):
    """Worst |(vp + vn)/2 - target| at the instants t_samples (interpolated), either sign."""
    t = _time(t)
    vp, vn = _wave("vp", vp, t), _wave("vn", vn, t)
    target = _scalar("target", target)
    ts = _instants(t_samples, t)
    cm = 0.5 * (np.interp(ts, t, vp) + np.interp(ts, t, vn))
    return float(np.max(np.abs(cm - target)))


def time_average(t, x, t0, t1):
    """Average of x over [t0, t1] by trapezoids, the ends interpolated."""
    t = _time(t)
    x = _wave("x", x, t)
    tw, xw = _window(t, x, t0, t1)
    return float(np.sum(0.5 * (xw[1:] + xw[:-1]) * np.diff(tw)) / (tw[-1] - tw[0]))


def mean_power(t, v, i, t0, t1):
    """Mean power delivered by a supply source over [t0, t1]: the average of -v*i.

    Convention: ngspice reports a voltage source's current flowing into its + terminal, so a
    supply that delivers power has i < 0; the power it delivers, returned here, is then positive.
    """
    t = _time(t)
    v, i = _wave("v", v, t), _wave("i", i, t)
    return time_average(t, -v * i, t0, t1)


def worst(values, mode):
    """The largest (mode 'max') or smallest (mode 'min') of values."""
    if mode not in ("max", "min"):
        raise MeasureError(f"mode must be 'max' or 'min', got {mode!r}")
    try:
        a = np.asarray(list(values), dtype=float).ravel()
    except (TypeError, ValueError):
        raise MeasureError("values are not numbers") from None
    if a.size == 0:
        raise MeasureError("no values")
    if not np.all(np.isfinite(a)):
        raise MeasureError("values hold NaN or inf")
    return float(a.max() if mode == "max" else a.min())


def deviation(t, x, ref, t_samples):
    """Worst |x - ref| at the instants t_samples (both interpolated), either sign."""
    t = _time(t)
    x, ref = _wave("x", x, t), _wave("ref", ref, t)
    ts = _instants(t_samples, t)
    return float(np.max(np.abs(np.interp(ts, t, x) - np.interp(ts, t, ref))))


def peak_to_peak(t, x, t0, t1):
    """max - min of x over [t0, t1], the ends interpolated."""
    t = _time(t)
    x = _wave("x", x, t)
    _, xw = _window(t, x, t0, t1)
    return float(xw.max() - xw.min())


def trip_point(t, vin, out, t_first, period, count, threshold):
    """Input at which a comparator's decisions turn from 0 to 1 on a rising input ramp.

    Decisions are `out` sampled at t_first + k*period, k = 0 .. count-1 (a one above threshold), with
    the input `vin` sampled at the same instants. Returns (trip, band): trip is midway between the
    input of the last 0 and that of the first 1; band is their distance (one ramp step for a clean
    turn, more where the decisions interleave). Raises unless the ramp starts with a 0 and ends with
    a 1 (a range that misses the trip, or a comparator of the wrong sense) and the input rises.
    """
    t = _time(t)
    vin, out = _wave("vin", vin, t), _wave("out", out, t)
    period = _scalar("period", period, positive=True)
    t_first = _scalar("t_first", t_first)
    count = _count("count", count, 2)
    threshold = _scalar("threshold", threshold)
    ts = t_first + period * np.arange(count)
    if ts[0] < t[0] or ts[-1] > t[-1]:
        raise MeasureError(f"decision instants [{ts[0]:.6g}, {ts[-1]:.6g}] s fall outside the record "
                           f"[{t[0]:.6g}, {t[-1]:.6g}] s")
    x = np.interp(ts, t, vin)
    if np.any(np.diff(x) <= 0):
        raise MeasureError("the input does not rise from one decision to the next")
    bits = np.interp(ts, t, out) > threshold
    if bits[0] or not bits[-1]:
        raise MeasureError(f"decisions go from {int(bits[0])} to {int(bits[-1])}: the ramp must start "
                           "below the trip point (a 0) and end above it (a 1)")
    last0 = int(np.nonzero(~bits)[0][-1])
    first1 = int(np.nonzero(bits)[0][0])
    return float(0.5 * (x[last0] + x[first1])), float(abs(x[last0] - x[first1]))
