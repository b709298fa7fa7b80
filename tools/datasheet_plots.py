#!/usr/bin/env python3
"""The datasheet's plots (doc/ds_*.png), drawn from the files that a whole `signoff run` leaves.

    python3 tools/datasheet_plots.py --levsum DIR --sweep FILE --run "NAME" [--out doc]

DIR is the run's build/signoff/levsum folder (its spec/BENCH/CORNER/ subfolders); FILE the
model_sweep.md that `make model-sweep` writes. --run names the run in every plot's title but the
sweep's, which --sweep-run names. Plots:
  ds_spectrum.png   the model's output spectrum at -6 dBFS, typ (bench model: model_sndr/bits.txt),
                    Hann window as python/levsum/sndr.py, in dBFS per bin;
  ds_sndr_amp.png   the model's SNDR and noiseless SQNR against input amplitude (the sweep's table);
  ds_int1_step.png  the first integrator's differential output in its step bench at every corner
                    (bench int1_step, step.dat: the drawn int1, extracted);
  ds_ota_loop.png   the differential loop gain of int1's P2 network at every corner (bench ota_loop,
                    loop_d_int1p2.dat: the drawn OTA, extracted).
A missing or unreadable file stops the script with an error (exit 1); no plot is drawn from a guess.
Needs matplotlib (`make datasheet` installs it into the project's environment).
"""

import argparse
import os
import re
import sys

sys.path.insert(0, os.path.join(os.path.dirname(os.path.dirname(os.path.abspath(__file__))), "python"))

import numpy as np  # noqa: E402

from levsum.sndr import BAND_BIN, FS, N, SIGNAL_BIN, read_bits, sndr, spectrum  # noqa: E402

CORNERS = ["typ_1p20V_27C", "slow_1p08V_105C", "slow_1p08V_0C", "fast_1p32V_0C"]


class PlotError(Exception):
    pass


def read_columns(path):
    """Numeric columns of an ngspice wrdata file (with or without its header line)."""
    try:
        with open(path, encoding="utf-8") as f:
            rows = [ln.split() for ln in f if ln.strip()]
    except OSError as e:
        raise PlotError(f"{path}: {e.strerror}") from None
    if rows and not re.match(r"^[-+0-9.]", rows[0][0]):
        rows = rows[1:]
    try:
        a = np.array([[float(v) for v in r] for r in rows])
    except ValueError:
        raise PlotError(f"{path}: a line that is not numbers") from None
    if a.ndim != 2 or a.shape[0] < 10:
        raise PlotError(f"{path}: fewer than 10 rows of equal length")
    return a


def read_sweep(path):
    """(dBFS, SNDR, SQNR) rows of the sweep's amplitude table; 'fails' entries are NaN."""
    try:
        with open(path, encoding="utf-8") as f:
            text = f.read()
    except OSError as e:
        raise PlotError(f"{path}: {e.strerror}") from None
    rows = []
    for m in re.finditer(r"^\|\s*(-?\d+)\s*\|\s*([^|]+?)\s*\|\s*([^|]+?)\s*\|\s*$", text, re.M):
        vals = []
        for v in (m.group(2), m.group(3)):
            vals.append(float(v) if re.match(r"^-?\d+(\.\d+)?$", v) else float("nan"))
        rows.append((int(m.group(1)), vals[0], vals[1]))
    if len(rows) < 5:
        raise PlotError(f"{path}: no amplitude table (input dBFS, SNDR, SQNR)")
    return np.array(rows, dtype=float)


def finish(fig, ax, xlabel, ylabel, title, path, legend_size=None):
    """Label the (lower) axes, put the legend on ax, title it and write the figure to path."""
    fig.axes[-1].set_xlabel(xlabel)
    ax.set_ylabel(ylabel)
    if legend_size:
        ax.legend(fontsize=legend_size)
    ax.set_title(title, fontsize=9)
    fig.tight_layout()
    fig.savefig(path)


def main(argv=None):
    ap = argparse.ArgumentParser()
    ap.add_argument("--levsum", required=True)
    ap.add_argument("--sweep", required=True)
    ap.add_argument("--run", required=True)
    ap.add_argument("--sweep-run", required=True, help="names the model sweep's own run")
    ap.add_argument("--out", default="doc")
    a = ap.parse_args(argv)
    import matplotlib
    matplotlib.use("Agg")
    import matplotlib.pyplot as plt
    spec = os.path.join(a.levsum, "spec")
    try:
        # 1. the model's spectrum at -6 dBFS, typ
        bits = read_bits(os.path.join(spec, "model", "typ_1p20V_27C", "model_sndr", "bits.txt"))
        y = 2.0 * bits - 1.0
        s, lvl = sndr(y, SIGNAL_BIN)
        p, w2 = spectrum(y)
        dbfs = 10 * np.log10(np.maximum(4 * p / (N * w2), 1e-30))
        f = np.arange(p.size) * FS / N
        fig, ax = plt.subplots(figsize=(6.4, 3.6), dpi=100)
        ax.semilogx(f[1:], dbfs[1:], lw=0.6)
        ax.axvline(BAND_BIN * FS / N, color="k", ls="--", lw=0.8)
        ax.set_ylim(-160, 5)
        finish(fig, ax, "frequency (Hz)", "dBFS per bin (Hann)",
               f"model, -6 dBFS at {SIGNAL_BIN * FS / N / 1e3:.1f} kHz, typ: SNDR {s:.1f} dB\n{a.run}",
               os.path.join(a.out, "ds_spectrum.png"))
        plt.close(fig)
        # 2. SNDR against amplitude
        sw = read_sweep(a.sweep)
        fig, ax = plt.subplots(figsize=(6.4, 3.6), dpi=100)
        ax.plot(sw[:, 0], sw[:, 1], "o-", ms=3, label="SNDR (model, with its noise)")
        ax.plot(sw[:, 0], sw[:, 2], "s--", ms=3, label="SQNR (model, noiseless)")
        ax.axhline(66, color="k", lw=0.8, ls=":")
        finish(fig, ax, "input (dBFS)", "dB",
               f"model SNDR against amplitude, typ (make model-sweep)\n{a.sweep_run}",
               os.path.join(a.out, "ds_sndr_amp.png"), legend_size=8)
        plt.close(fig)
        # 3. the first integrator's step at every corner
        fig, ax = plt.subplots(figsize=(6.4, 3.6), dpi=100)
        for c in CORNERS:
            d = read_columns(os.path.join(spec, "int1_step", c, "step.dat"))
            t, v = d[:, 0], d[:, 1]
            m = (t > 290e-9) & (t < 560e-9)
            ax.plot(t[m] * 1e9, v[m] * 1e3, lw=0.8, label=c)
        finish(fig, ax, "time (ns)", "x1 differential (mV)",
               f"int1 full-scale step (drawn int1, extracted), every corner\n{a.run}",
               os.path.join(a.out, "ds_int1_step.png"), legend_size=7)
        plt.close(fig)
        # 4. the OTA's differential loop gain in int1's P2 network
        fig, (ax1, ax2) = plt.subplots(2, 1, figsize=(6.4, 4.8), dpi=100, sharex=True)
        for c in CORNERS:
            d = read_columns(os.path.join(spec, "ota_loop", c, "loop_d_int1p2.dat"))
            fr, db = d[:, 0], d[:, 1]
            ph = d[:, 3] if d.shape[1] >= 4 else d[:, 2]
            ax1.semilogx(fr, db, lw=0.8, label=c)
            ax2.semilogx(fr, ph, lw=0.8)
        ax1.axhline(0, color="k", lw=0.6)
        ax2.set_ylabel("phase (deg)")
        finish(fig, ax1, "frequency (Hz)", "loop gain (dB)",
               f"differential loop gain, int1 in P2 (drawn OTA, extracted)\n{a.run}",
               os.path.join(a.out, "ds_ota_loop.png"), legend_size=7)
        plt.close(fig)
    except Exception as e:  # noqa: BLE001 - any unreadable input stops the plots
        print(f"datasheet_plots: error: {e}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
