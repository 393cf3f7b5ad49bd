"""Conversions of a mode run, and the antenna sequence that the count read at each kept c3 edge gives."""

import os
import sys

import numpy as np

sys.path.insert(0, os.path.dirname(os.path.abspath(__file__)))
from slots4 import ANTENNAS, bits, enabled, plates  # noqa: E402
from waveforms import WaveformError, column, crossings  # noqa: E402

FOUR, TWO, ONE = 0b00, 0b01, 0b10
LSB = 1.6 / 1024          # input LSB in V, differential
READ_BEFORE_EDGE = 10e-9  # the count is read this long before a c3 edge


def conversions(table, vdd):
    """One entry a sample, in order, with its antenna, whether it was kept, and its code and tag."""
    level = vdd / 2
    time = column(table, "time")
    samples = crossings(time, column(table, "track"), level, rising=False)
    if len(samples) < 2:
        raise WaveformError(f"the run holds {len(samples)} samples")
    period = float(np.median(np.diff(samples))) / 12

    # A kept code loads at the c0 edge after its sample, so it belongs to the last sample before its valid.
    outputs = {}
    for rise in crossings(time, column(table, "valid"), level, rising=True):
        index = int(np.searchsorted(samples, rise)) - 1
        if index < 0:
            raise WaveformError("a valid pulse came before any sample")
        if index in outputs:
            raise WaveformError(f"two valid pulses follow the sample at {samples[index] * 1e6:.3f} us")
        read = rise + period / 2
        outputs[index] = (bits(table, "code", 10, read, level), bits(table, "tag", 2, read, level))

    entries = []
    for index, sample in enumerate(samples):
        sampled = residue = None
        if sample + 9.5 * period <= time[-1]:
            sampled, residue = plates(table, sample, period)
        code, tag = outputs.get(index, (None, None))
        entries.append({"sample": sample, "antenna": enabled(table, sample, level), "kept": index in outputs,
                        "code": code, "tag": tag, "sampled": sampled, "residue": residue})
    return entries, period


def count_at(table, when, level):
    word = bits(table, "count", 2, when, level)
    return FOUR if word == 0b11 else word


def expected_sequence(entries, table, period, level):
    """(antenna, kept) of each conversion by the mode rules, from reset with en high.

    The count in effect resets to four. A kept conversion reads the count at its c3 edge: a
    change, or one antenna, enables antenna 0 there; two antennas alternate 0 and 1, and four
    rotate. The next conversion blanks unless one antenna is read with no change.
    """
    antenna, count, kept = 0, FOUR, False
    expected = []
    for entry in entries:
        expected.append((antenna, kept))
        if not kept:
            kept = True
            continue
        read = count_at(table, entry["sample"] + period - READ_BEFORE_EDGE, level)
        if read != count or read == ONE:
            antenna = 0
        elif read == TWO:
            antenna = 1 if antenna == 0 else 0
        else:
            antenna = (antenna + 1) % ANTENNAS
        kept = read == count == ONE
        count = read
    return expected


def sequence_errors(entries, expected):
    return sum((entry["antenna"], entry["kept"]) != want for entry, want in zip(entries, expected))


def ideal_codes(differential):
    """The codes whose input range holds the differential input: two on a transition, one elsewhere."""
    position = differential / LSB + 512
    nearest = round(position)
    codes = {int(np.floor(position))}
    if abs(position - nearest) < 1e-6:
        codes = {nearest - 1, nearest}
    return {min(max(code, 0), 1023) for code in codes}


def code_error(code, differential):
    return min(abs(code - ideal) for ideal in ideal_codes(differential))


def kept_line(entry):
    line = f"kept: sample {entry['sample'] * 1e6:.3f} us antenna {entry['antenna']} code {entry['code']} tag {entry['tag']}"
    if entry["sampled"] is not None:
        line += f" sampled {entry['sampled'] * 1e3:.4f} mV residue {entry['residue'] * 1e3:.4f} mV"
    return line
