"""Tests of python/levsum/sndr.py: a sine over a known floor gives its SNDR within 0.2 dB; a factor of 2
in amplitude or floor, a tone in the wrong bin and a band edge off by one are caught; DC is left out;
a short, NaN or garbled record or bitstream fails."""

import math
import os
import sys

import numpy as np
import pytest

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
sys.path.insert(0, os.path.join(ROOT, "python"))

from levsum.sndr import (BAND_BIN, N, SIGNAL_BIN, SNDRError, parse_bits, read_bits,  # noqa: E402
                         sndr, sndr_db)

n = np.arange(N)


def tone(k, a, phase=0.0):
    return a * np.sin(2 * np.pi * k * n / N + phase)


# a floor of coherent tones four bins apart (their Hann windows do not overlap), none next to the
# signal: its in-band power is exactly sum(a^2)/2
COMB = [k for k in range(5, BAND_BIN, 4) if abs(k - SIGNAL_BIN) > 2]


def comb(a):
    rng = np.random.default_rng(7)
    return sum(tone(k, a, rng.uniform(0, 2 * np.pi)) for k in COMB)


def expected(a_sig, a_floor):
    return 10 * math.log10(a_sig ** 2 / (len(COMB) * a_floor ** 2))


def test_known_floor():
    x = tone(SIGNAL_BIN, 0.5) + comb(1e-4)
    s, lvl = sndr(x)
    assert abs(s - expected(0.5, 1e-4)) < 0.2
    assert abs(lvl - 20 * math.log10(0.5)) < 0.05       # -6.02 dBFS


def test_factor_of_two_in_amplitude_and_floor():
    base = sndr_db(tone(SIGNAL_BIN, 0.25) + comb(1e-4))
    assert abs(sndr_db(tone(SIGNAL_BIN, 0.5) + comb(1e-4)) - base - 6.02) < 0.2
    assert abs(sndr_db(tone(SIGNAL_BIN, 0.25) + comb(2e-4)) - base + 6.02) < 0.2
    assert abs(sndr(tone(SIGNAL_BIN, 0.5) + comb(1e-4))[1] - sndr(tone(SIGNAL_BIN, 0.25) + comb(1e-4))[1]
               - 6.02) < 0.05


def test_white_noise_floor():
    # white noise of variance s2: in-band share 507 of N/2 bins (bins 3 to 512 less the three signal
    # bins). One record's estimate spreads by about 0.2 dB rms, so the mean over 16 fixed seeds is
    # held to 0.2 dB
    sigma = 0.01
    exp = 10 * math.log10(0.125 / (sigma ** 2 * 507 / (N / 2)))
    got = [sndr_db(tone(SIGNAL_BIN, 0.5) + np.random.default_rng(s).normal(0, sigma, N)) for s in range(16)]
    assert abs(np.mean(got) - exp) < 0.2


def test_tone_in_wrong_bin():
    x = tone(SIGNAL_BIN + 2, 0.5) + comb(1e-4)
    with pytest.raises(SNDRError, match="not the signal bin"):
        sndr(x)
    with pytest.raises(SNDRError, match="not the signal bin"):
        sndr(tone(SIGNAL_BIN, 0.5) + comb(1e-4), signal_bin=SIGNAL_BIN + 2)


def test_band_edge():
    # one spur of amplitude b on a faint floor: at bin 512 it counts 5/6 of its power (its own bin's
    # 2/3 and bin 511's 1/6 of the Hann window; bin 513 is out of band), at bin 513 only the 1/6 that
    # falls into bin 512, at bin 511 all of it. An edge at 511 or 513 misses these by 0.8 to 7 dB.
    a, b, f = 0.5, 1e-3, 1e-6
    for k, share in ((511, 1.0), (512, 5 / 6), (513, 1 / 6)):
        x = tone(SIGNAL_BIN, a) + comb(f) + tone(k, b)
        exp = 10 * math.log10(a ** 2 / (len(COMB) * f ** 2 + share * b ** 2))
        assert abs(sndr_db(x) - exp) < 0.2, k


def test_dc_left_out():
    x = tone(SIGNAL_BIN, 0.5) + comb(1e-4)
    assert abs(sndr_db(x + 0.1) - sndr_db(x)) < 0.01


def test_bitstream_parse():
    bits = "01" * (N // 2)
    y = parse_bits(bits)
    assert y[0] == -1 and y[1] == 1 and y.size == N
    assert parse_bits(bits[:100] + "\n" + bits[100:] + "\n").size == N


@pytest.mark.parametrize("text, msg", [("01" * (N // 2 - 1), "bits"), ("01" * (N // 2) + "1", "bits"),
                                       ("0x" * (N // 2), "other than"), ("", "bits")])
def test_bad_bitstream(text, msg):
    with pytest.raises(SNDRError, match=msg):
        parse_bits(text)


def test_bad_record(tmp_path):
    x = tone(SIGNAL_BIN, 0.5) + comb(1e-4)
    with pytest.raises(SNDRError, match="samples"):
        sndr(x[:-1])
    y = x.copy()
    y[5] = np.nan
    with pytest.raises(SNDRError, match="NaN"):
        sndr(y)
    with pytest.raises(SNDRError, match="no tone|not the signal"):
        sndr(np.zeros(N))
    with pytest.raises(SNDRError, match="cannot read"):
        read_bits(str(tmp_path / "missing.txt"))
    (tmp_path / "b.txt").write_bytes(b"\xff\xfe01")
    with pytest.raises(SNDRError):
        read_bits(str(tmp_path / "b.txt"))
