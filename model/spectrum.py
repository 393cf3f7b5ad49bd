"""SNDR of a coherently sampled tone, and the records of each antenna from the model's kept codes."""

import math

import numpy as np

FULL_SCALE_CODES = 1024


class SpectrumError(ValueError):
    pass


def _powers(codes):
    """One-sided power of each bin, scaled so that the bins sum to the record's AC power."""
    values = np.asarray(codes, dtype=float)
    if values.ndim != 1 or values.size < 64 or values.size % 2:
        raise SpectrumError(f"a record needs an even number of at least 64 samples, not {values.size}")
    if not np.all(np.isfinite(values)):
        raise SpectrumError("the record holds a value that is not a number")
    count = values.size
    spectrum = np.abs(np.fft.rfft(values - values.mean())) ** 2 / count**2
    spectrum[1:-1] *= 2
    return spectrum


def _check_tone(count, cycles):
    if not 0 < cycles < count // 2 or cycles != int(cycles):
        raise SpectrumError(f"{cycles} cycles do not fit a record of {count} samples")
    if math.gcd(int(cycles), count) != 1:
        raise SpectrumError(f"{cycles} cycles in {count} samples repeat the same codes, so the record is not coherent")


def sndr_db(codes, cycles):
    """Signal over everything else but DC, with no window: the tone must fall on its own bin."""
    spectrum = _powers(codes)
    _check_tone(len(codes), cycles)
    signal = spectrum[int(cycles)]
    rest = spectrum[1:].sum() - signal
    if signal <= 0 or rest <= 0:
        raise SpectrumError("the record has no tone or no noise at all")
    return 10 * math.log10(signal / rest)


def harmonic_dbc(codes, cycles, order):
    """Level of a harmonic against the tone, its bin folded back into the first Nyquist zone."""
    spectrum = _powers(codes)
    count = len(codes)
    _check_tone(count, cycles)
    folded = (order * int(cycles)) % count
    folded = min(folded, count - folded)
    return 10 * math.log10(spectrum[folded] / spectrum[int(cycles)])


def signal_dbfs(codes, cycles):
    spectrum = _powers(codes)
    _check_tone(len(codes), cycles)
    full_scale = (FULL_SCALE_CODES / 2) ** 2 / 2
    return 10 * math.log10(spectrum[int(cycles)] / full_scale)


def read_kept(path):
    """Lines of 'tag code time_ns' as the model's testbench writes them."""
    kept = []
    try:
        with open(path) as handle:
            for number, line in enumerate(handle, 1):
                words = line.split()
                if len(words) != 3:
                    raise SpectrumError(f"{path}:{number}: expected tag, code and time, found {line.strip()!r}")
                tag, code, time = int(words[0]), int(words[1]), float(words[2])
                if not 0 <= tag < 4 or not 0 <= code < FULL_SCALE_CODES:
                    raise SpectrumError(f"{path}:{number}: tag {tag} or code {code} out of range")
                kept.append((tag, code, time))
    except (OSError, ValueError) as error:
        if isinstance(error, SpectrumError):
            raise
        raise SpectrumError(f"{path}: {error}") from None
    if not kept:
        raise SpectrumError(f"{path} holds no kept code")
    return kept


def antenna_records(kept, samples, skip=1, frame_ns=None):
    """The codes of each antenna in order, after its first skip samples, exactly samples long.

    Consecutive samples of one antenna must lie one frame apart, or the tone is not coherent."""
    records = {}
    for antenna in range(4):
        entries = [(code, time) for tag, code, time in kept if tag == antenna][skip:skip + samples]
        if len(entries) < samples:
            raise SpectrumError(f"antenna {antenna} has {len(entries)} kept codes after the first {skip}, not {samples}")
        times = np.array([time for _, time in entries])
        spacing = np.diff(times)
        expected = frame_ns if frame_ns is not None else float(np.median(spacing))
        if np.max(np.abs(spacing - expected)) > 1e-3 * expected:
            raise SpectrumError(f"antenna {antenna}: kept codes are not one frame apart")
        records[antenna] = np.array([code for code, _ in entries], dtype=float)
    return records
