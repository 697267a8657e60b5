"""SNDR and DNL product code on records with known answers."""
import math

import numpy as np
import pytest

from klastep.dnl import dnl, dnl_limits
from klastep.sndr import coherent_bin, sndr_db


def test_coherent_bin_is_odd_and_near():
    """The coherent bin for 61 kHz is odd and within one bin of 61 kHz."""
    k = coherent_bin(61e3, 156.25e3, 4096)
    assert k % 2 == 1 and abs(k - 61e3 / 156.25e3 * 4096) <= 1


def test_sndr_of_ideal_14_bit_sine():
    """A rounded 14-bit sine at -1 dBFS reads the quantisation-limited SNDR."""
    n, k = 4096, coherent_bin(61e3, 156.25e3, 4096)
    amp = 8191 * 10 ** (-1 / 20)
    t = np.arange(n)
    codes = np.round(8192 + amp * np.sin(2 * np.pi * k * t / n + 0.3))
    # quantisation alone: 6.02 * 14 + 1.76 - 1 dB = 85.0 dB
    assert sndr_db(codes, k) == pytest.approx(85.0, abs=0.7)


def test_sndr_with_noise():
    """Added Gaussian noise of a known rms lowers the SNDR by the expected amount."""
    rng = np.random.default_rng(7)
    n, k = 4096, 1599
    amp = 8191 * 10 ** (-1 / 20)
    x = 8192 + amp * np.sin(2 * np.pi * k * np.arange(n) / n) + rng.normal(0, 3.0, n)
    expect = 10 * math.log10((amp**2 / 2) / (9.0 + 1 / 12))
    assert sndr_db(np.round(x), k) == pytest.approx(expect, abs=0.5)


def test_sndr_refuses_clipped_or_short():
    """A clipped record or one too short for the bin is refused."""
    with pytest.raises(ValueError):
        sndr_db(np.full(4096, 16383.0), 5)
    with pytest.raises(ValueError):
        sndr_db(np.ones(10) * 100, 1)


def test_dnl_of_ideal_ramp_is_zero():
    """A ramp with equal counts on every code has zero DNL."""
    codes = np.repeat(np.arange(100, 200), 20)
    lo, hi = dnl_limits(codes)
    assert lo == pytest.approx(0) and hi == pytest.approx(0)


def test_dnl_sees_a_wide_and_a_missing_code():
    """A code with half again the counts reads +0.5 LSB, a missing one -1 LSB."""
    counts = np.full(100, 20)
    counts[40] = 30          # wide code
    counts[60] = 0           # missing code
    codes = np.repeat(np.arange(1000, 1100), counts)
    c, d = dnl(codes)
    mean = counts[1:-1].mean()
    assert d[list(c).index(1040)] == pytest.approx(30 / mean - 1)
    assert d[list(c).index(1060)] == pytest.approx(-1)


def test_dnl_refuses_coarse_ramp():
    """A ramp of fewer than 16 points a code is refused."""
    with pytest.raises(ValueError):
        dnl(np.repeat(np.arange(100, 200), 4))
