"""DNL and INL from the code density of a slow ramp that overdrives both ends."""

import numpy as np

CODES = 1024


class DensityError(ValueError):
    pass


def linearity(codes, least_hits=8):
    """DNL of every inner code and end-point INL at every transition, both in LSB.

    Codes 0 and CODES - 1 gather the overdrive, so they are left out of the mean."""
    values = np.asarray(codes)
    if values.size == 0 or not np.issubdtype(values.dtype, np.integer):
        raise DensityError("the codes must be a non-empty array of integers")
    if values.min() < 0 or values.max() >= CODES:
        raise DensityError(f"a code lies outside 0 to {CODES - 1}")
    hits = np.bincount(values, minlength=CODES).astype(float)
    if hits[0] == 0 or hits[-1] == 0:
        raise DensityError("the ramp does not reach both ends of the range")
    inner = hits[1:-1]
    mean = inner.mean()
    if mean < least_hits:
        raise DensityError(f"{mean:.1f} hits a code on average, fewer than {least_hits}")
    dnl = inner / mean - 1
    inl = np.concatenate(([0.0], np.cumsum(dnl)))
    return dnl, inl


def worst(values):
    return float(np.max(np.abs(values)))
