"""SNDR of a one-bit bitstream (or any real record) with a coherent test tone.

Record: N = 2^16 samples of the 10 MHz clock (6.55 ms; bin width fs/N = 152.6 Hz). A bitstream of
0/1 is taken as y = -1/+1, so full scale (0 dBFS) is a sine of amplitude 1 in y, as u = 1 is the
full reference at the input.
Window: Hann (periodic, w[n] = 0.5 - 0.5 cos(2 pi n / N)); its sidelobes fall as 1/f^3, so the
modulator's shaped noise near fs/2 does not leak into the band. A coherent tone then occupies
exactly three bins.
Bins: the tone must be coherent, an integer bin k (default SIGNAL_BIN = 101, 15.41 kHz: odd, so the
record holds no repeating sub-pattern, and its 3rd and 5th harmonics, bins 303 and 505, fall in the
band). Signal = bins k-1, k, k+1. DC and its window neighbours, bins 0 to 2, are left out.
Band: OSR 64, fB = fs/(2 OSR) = 78.125 kHz of the 10 MHz clock, bins 1 to BAND_BIN = N/(2 OSR) = 512
(bin 512 is exactly fB, and counts). Noise and distortion = every bin from 3 to 512 that is not a
signal bin.
SNDR = 10 log10(signal power / noise-and-distortion power), both summed over their bins of the
windowed spectrum (Parseval, so a tone and a noise floor are weighed alike). The tone's level is
reported too, in dBFS, from the same signal bins.

Every routine checks its input: a record of the wrong length, NaN or inf, a bitstream with any
character but 0 and 1, a tone not at its bin (the largest in-band bin must be the signal bin) or
an empty noise band raises SNDRError; none returns a default.
"""

import math

import numpy as np

N = 2 ** 16
FS = 10e6
OSR = 64
BAND_BIN = N // (2 * OSR)        # 512: 78.125 kHz
SIGNAL_BIN = 101                 # 15.41 kHz
DC_BINS = 3                      # bins 0, 1, 2 are left out


class SNDRError(ValueError):
    """A record from which no SNDR can be computed."""


def parse_bits(text, n=N):
    """A bitstream written as characters 0 and 1 (whitespace and line breaks ignored) -> y = -1/+1.

    Raises on any other character and on a length other than n.
    """
    if not isinstance(text, str):
        raise SNDRError(f"bitstream must be text, got {type(text).__name__}")
    s = "".join(text.split())
    bad = set(s) - {"0", "1"}
    if bad:
        raise SNDRError(f"bitstream holds characters other than 0 and 1: {''.join(sorted(bad))!r}")
    if len(s) != n:
        raise SNDRError(f"bitstream has {len(s)} bits, {n} expected")
    return np.frombuffer(s.encode("ascii"), dtype=np.uint8).astype(float) * 2.0 - 97.0


def read_bits(path, n=N):
    """parse_bits of a file's text."""
    try:
        with open(path, encoding="ascii") as f:
            text = f.read()
    except (OSError, UnicodeDecodeError) as e:
        raise SNDRError(f"{path}: cannot read the bitstream: {e}") from None
    return parse_bits(text, n)


def _record(x, n):
    x = np.asarray(x, dtype=float)
    if x.ndim != 1:
        raise SNDRError(f"record must be 1-D, got shape {x.shape}")
    if x.size != n:
        raise SNDRError(f"record has {x.size} samples, {n} expected")
    if not np.all(np.isfinite(x)):
        raise SNDRError("record holds NaN or inf")
    return x


def spectrum(x, n=N):
    """One-sided power of the Hann-windowed record per bin, bins 0 .. n/2, and the window's sum of squares."""
    x = _record(x, n)
    w = 0.5 - 0.5 * np.cos(2 * np.pi * np.arange(n) / n)
    p = np.abs(np.fft.rfft(x * w)) ** 2
    return p, float(np.sum(w * w))


def sndr(x, signal_bin=SIGNAL_BIN, band_bin=BAND_BIN, n=N):
    """(SNDR in dB, the tone's level in dBFS) of record x with its coherent tone at signal_bin."""
    if not (isinstance(signal_bin, (int, np.integer)) and isinstance(band_bin, (int, np.integer))):
        raise SNDRError("signal_bin and band_bin must be integers")
    if not DC_BINS + 1 <= signal_bin <= band_bin - 1:
        raise SNDRError(f"signal bin {signal_bin} must lie in {DC_BINS + 1} .. {band_bin - 1}")
    if not band_bin <= n // 2:
        raise SNDRError(f"band edge {band_bin} beyond the record's {n // 2} bins")
    p, w2 = spectrum(x, n)
    band = np.arange(DC_BINS, band_bin + 1)
    peak = int(band[np.argmax(p[band])])
    if peak != signal_bin:
        raise SNDRError(f"the largest in-band bin is {peak}, not the signal bin {signal_bin}: "
                        "the tone is elsewhere, or the record holds no tone")
    sig = np.arange(signal_bin - 1, signal_bin + 2)
    noise = np.setdiff1d(band, sig)
    ps = float(np.sum(p[sig]))
    pn = float(np.sum(p[noise]))
    if not pn > 0:
        raise SNDRError("no noise or distortion in the band: the record is not a measurement")
    amp = math.sqrt(4.0 * ps / (n * w2))
    return 10.0 * math.log10(ps / pn), 20.0 * math.log10(amp)


def sndr_db(x, signal_bin=SIGNAL_BIN, band_bin=BAND_BIN, n=N):
    """SNDR in dB (see sndr)."""
    return sndr(x, signal_bin, band_bin, n)[0]
