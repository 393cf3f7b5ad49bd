import math
import os
import sys

import numpy as np
import pytest

HERE = os.path.dirname(os.path.abspath(__file__))
sys.path.insert(0, os.path.join(HERE, "..", "model"))

import spectrum  # noqa: E402

RECORD = 4096
CYCLES = 1639
FRAME_NS = 40000.0


def quantized(amplitude_dbfs=-1.0, third_dbc=None, phase=0.3):
    """An ideal 10-bit quantizer of a coherent tone, optionally with a planted third harmonic."""
    n = np.arange(RECORD)
    angle = 2 * np.pi * CYCLES * n / RECORD + phase
    amplitude = 512 * 10 ** (amplitude_dbfs / 20)
    signal = amplitude * np.sin(angle)
    if third_dbc is not None:
        signal += amplitude * 10 ** (third_dbc / 20) * np.sin(3 * angle)
    return np.clip(np.floor(signal + 512), 0, 1023)


def test_ideal_quantizer_reads_its_theoretical_sndr():
    assert spectrum.sndr_db(quantized(), CYCLES) == pytest.approx(60.96, abs=0.3)


def test_planted_third_harmonic_sets_the_sndr():
    expected = -10 * math.log10(10 ** (-45 / 10) + 10 ** (-60.96 / 10))
    assert spectrum.sndr_db(quantized(third_dbc=-45), CYCLES) == pytest.approx(expected, abs=0.3)
    assert spectrum.harmonic_dbc(quantized(third_dbc=-45), CYCLES, 3) == pytest.approx(-45, abs=0.3)


def test_a_smaller_tone_reads_lower_by_its_level():
    assert spectrum.sndr_db(quantized(-7.0), CYCLES) == pytest.approx(54.96, abs=0.4)
    assert spectrum.signal_dbfs(quantized(-7.0), CYCLES) == pytest.approx(-7.0, abs=0.05)


def test_wrong_bin_is_not_the_tone():
    assert spectrum.sndr_db(quantized(), CYCLES + 2) < 0


def test_record_that_is_not_coherent_fails():
    with pytest.raises(spectrum.SpectrumError):
        spectrum.sndr_db(quantized(), 1024)
    with pytest.raises(spectrum.SpectrumError):
        spectrum.sndr_db(quantized()[:100], CYCLES)


def test_garbled_record_fails():
    record = quantized()
    record[7] = np.nan
    with pytest.raises(spectrum.SpectrumError):
        spectrum.sndr_db(record, CYCLES)


def write_kept(path, entries):
    path.write_text("".join(f"{tag} {code} {time:.3f}\n" for tag, code, time in entries))
    return str(path)


def kept_entries(samples=70, skip_tag=None):
    entries = []
    for frame in range(samples):
        for tag in range(4):
            if tag != skip_tag:
                entries.append((tag, (100 * tag + frame) % 1024, 1000.0 + frame * FRAME_NS + tag * 10000.0))
    return entries


def test_records_follow_each_antenna_in_order(tmp_path):
    kept = spectrum.read_kept(write_kept(tmp_path / "kept.txt", kept_entries()))
    records = spectrum.antenna_records(kept, 64, skip=1, frame_ns=FRAME_NS)
    assert list(records[2][:3]) == [201, 202, 203]
    assert list(records[0][-1:]) == [64]


def test_records_refuse_a_missing_antenna_or_a_gap(tmp_path):
    kept = spectrum.read_kept(write_kept(tmp_path / "kept.txt", kept_entries(skip_tag=3)))
    with pytest.raises(spectrum.SpectrumError):
        spectrum.antenna_records(kept, 64, skip=1, frame_ns=FRAME_NS)
    entries = kept_entries()
    del entries[20]
    kept = spectrum.read_kept(write_kept(tmp_path / "gap.txt", entries))
    with pytest.raises(spectrum.SpectrumError):
        spectrum.antenna_records(kept, 64, skip=1, frame_ns=FRAME_NS)


def test_kept_file_garbled_or_missing_fails(tmp_path):
    garbled = tmp_path / "garbled.txt"
    garbled.write_text("0 512 1000.0\n1 five 2000.0\n")
    with pytest.raises(spectrum.SpectrumError):
        spectrum.read_kept(str(garbled))
    out_of_range = tmp_path / "range.txt"
    out_of_range.write_text("0 1024 1000.0\n")
    with pytest.raises(spectrum.SpectrumError):
        spectrum.read_kept(str(out_of_range))
    with pytest.raises(spectrum.SpectrumError):
        spectrum.read_kept(str(tmp_path / "absent.txt"))
    empty = tmp_path / "empty.txt"
    empty.write_text("")
    with pytest.raises(spectrum.SpectrumError):
        spectrum.read_kept(str(empty))
