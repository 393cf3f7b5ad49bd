import os
import sys

import numpy as np
import pytest

HERE = os.path.dirname(os.path.abspath(__file__))
sys.path.insert(0, os.path.join(HERE, "..", "model"))

import density  # noqa: E402


def ramp(hits=32, widths=None):
    """Codes of an ideal ramp with the given hits a code, overdriving both ends."""
    widths = np.full(density.CODES, hits) if widths is None else widths
    return np.repeat(np.arange(density.CODES), widths)


def test_uniform_ramp_has_no_error():
    dnl, inl = density.linearity(ramp())
    assert density.worst(dnl) == pytest.approx(0)
    assert density.worst(inl) == pytest.approx(0)
    assert dnl.size == density.CODES - 2 and inl.size == density.CODES - 1


def test_wide_and_narrow_codes_in_both_orders():
    for wide, narrow in ((300, 301), (301, 300)):
        widths = np.full(density.CODES, 32)
        widths[wide], widths[narrow] = 48, 16
        dnl, inl = density.linearity(ramp(widths=widths))
        assert dnl[wide - 1] == pytest.approx(0.5)
        assert dnl[narrow - 1] == pytest.approx(-0.5)
        assert density.worst(dnl) == pytest.approx(0.5)
        assert density.worst(inl) == pytest.approx(0.5)


def test_missing_code_reads_minus_one():
    widths = np.full(density.CODES, 32)
    widths[500] = 0
    widths[501] = 64
    dnl, inl = density.linearity(ramp(widths=widths))
    assert dnl[499] == pytest.approx(-1, abs=0.01)
    assert dnl[500] == pytest.approx(1, abs=0.01)


def test_bow_shows_in_inl_not_dnl():
    widths = np.full(density.CODES, 64)
    widths[1:512] = 65
    widths[512:-1] = 63
    dnl, inl = density.linearity(ramp(widths=widths))
    assert density.worst(dnl) < 0.02
    assert density.worst(inl) == pytest.approx(511 / 64, rel=0.02)


def test_short_or_garbled_ramp_fails():
    with pytest.raises(density.DensityError):
        density.linearity(ramp(hits=2))
    with pytest.raises(density.DensityError):
        density.linearity(ramp()[40:])
    with pytest.raises(density.DensityError):
        density.linearity(np.array([0, 5, 1024]))
    with pytest.raises(density.DensityError):
        density.linearity(np.array([]))
    with pytest.raises(density.DensityError):
        density.linearity(np.array([0.5, 1.5]))
