"""Figures of the four-slot run: kept codes, tags, dwell sequence and supply power."""

import os
import sys

import numpy as np

sys.path.insert(0, os.path.dirname(os.path.abspath(__file__)))
from waveforms import WaveformError, average, column, crossings, figure, read_wrdata, value_at  # noqa: E402

CODES = (961, 67, 602, 381)  # kept code expected of antenna 0 to 3, at code centres
ANTENNAS = len(CODES)
MISSING_CODE_ERROR = 1024  # a kept code that never came counts as a full-scale miss
READ_BEFORE_STROBE = 10e-9  # plates are read this long before decisions 9 and 0


def bits(table, stem, width, when, level):
    word = 0
    for bit in range(width):
        high = value_at(table["time"], column(table, f"{stem}{bit}"), when) > level
        word |= int(high) << bit
    return word


def enabled(table, when, level):
    """Index of the one enabled antenna at a time, or None where the enables are not one-hot."""
    word = bits(table, "ant", ANTENNAS, when, level)
    return word.bit_length() - 1 if word and not word & (word - 1) else None


def plates(table, sample, period):
    """Differential top-plate voltage just before decision 9 (the sampled differential) and
    just before decision 0 (the last residue), or None where the table holds no plates."""
    if "top_p" not in table or "top_n" not in table:
        return None, None
    time = table["time"]
    differential = table["top_p"] - table["top_n"]
    sampled = value_at(time, differential, sample + period / 2 - READ_BEFORE_STROBE)
    residue = value_at(time, differential, sample + 9.5 * period - READ_BEFORE_STROBE)
    return sampled, residue


def judge_kept(entries, codes):
    """Code errors against the code of the antenna enabled at each sample, and tag errors. An entry
    sampled with no one-hot enable counts as a full-scale miss and a wrong tag."""
    errors, tag_errors = [], 0
    for entry in entries:
        if entry["antenna"] is None:
            errors.append(MISSING_CODE_ERROR)
            tag_errors += 1
            continue
        errors.append(abs(entry["code"] - codes[entry["antenna"]]))
        tag_errors += entry["tag"] != entry["antenna"]
    return errors, tag_errors


def analyse(table, vdd, vref, codes=CODES):
    level = vdd / 2
    time = table["time"] if "time" in table else column(table, "time")
    track = column(table, "track")
    samples = crossings(time, track, level, rising=False)
    rises = crossings(time, track, level, rising=True)
    valids = crossings(time, column(table, "valid"), level, rising=True)
    if len(samples) < 8:
        raise WaveformError(f"the run holds {len(samples)} samples, and power needs conversions 2 to 8")
    period = float(np.median(np.diff(samples))) / 12

    # Reset holds track high, so conversion 1 starts with no rising edge. Conversion k + 1 starts at
    # the first rise of track after sample k.
    starts = [next((rise for rise in rises if rise > sample), None) for sample in samples]
    if starts[7] is None:
        raise WaveformError("the run ends before conversion 9 starts, and power needs conversions 2 to 8")

    # KEPT CODES
    # A kept code loads at the c0 edge after its sample, so it belongs to the last sample before its valid.
    kept = []
    for rise in valids:
        before = [sample for sample in samples if sample < rise]
        if not before:
            raise WaveformError("a valid pulse came before any sample")
        sample = before[-1]
        read = rise + period / 2
        antenna = enabled(table, sample, level)
        sampled, residue = plates(table, sample, period)
        kept.append({"sample": sample, "antenna": antenna, "sampled": sampled, "residue": residue,
                     "code": bits(table, "code", 10, read, level), "tag": bits(table, "tag", 2, read, level)})

    errors, tag_errors = judge_kept(kept[:ANTENNAS], codes)
    per_antenna = {}
    for entry in kept[:ANTENNAS]:
        if entry["antenna"] is not None:
            per_antenna.setdefault(entry["antenna"], entry["code"])
    errors += [MISSING_CODE_ERROR] * (ANTENNAS - len(kept))
    tag_errors += ANTENNAS - min(len(kept), ANTENNAS)

    # DWELLS
    # A dwell runs between two changes of the enables. Only dwells that end inside the run are judged.
    ant_words = np.zeros_like(time, dtype=int)
    for bit in range(ANTENNAS):
        ant_words |= (column(table, f"ant{bit}") > level).astype(int) << bit
    changes = [time[0]] + [time[index + 1] for index in np.nonzero(np.diff(ant_words))[0]]
    kept_samples = {entry["sample"] for entry in kept}
    sequence_errors = 0
    for start, stop in zip(changes[:-1], changes[1:]):
        word = ant_words[np.searchsorted(time, (start + stop) / 2)]
        inside = [sample for sample in samples if start < sample < stop]
        pattern = [sample in kept_samples for sample in inside]
        if stop - start < period / 2:
            continue  # an edge of a rotation, or the enables before the first clock edge loads them
        if not word or word & (word - 1) or pattern != [False, True]:
            sequence_errors += 1
    if len(changes) < ANTENNAS + 1:
        sequence_errors += ANTENNAS + 1 - len(changes)

    # POWER
    window = (starts[0], starts[7])
    supply = average(time, vdd * column(table, "iavdd"), *window)
    reference = average(time, vref * column(table, "ivref"), *window)
    digital = average(time, vdd * column(table, "idvdd"), *window)

    return {
        "code_error_lsb": float(max(errors)),
        "tag_errors": float(tag_errors),
        "sequence_errors": float(sequence_errors),
        "analog_power_uw": (supply + reference) * 1e6,
        "avdd_power_uw": supply * 1e6,
        "reference_power_uw": reference * 1e6,
        "digital_power_uw": digital * 1e6,
        "codes": per_antenna,
        "kept": kept,
    }


def end_errors(codes, expected):
    """Gain error in percent and offset error in LSB from the two end codes, antennas 0 and 1.

    The ends are symmetric about mid-scale (511.5), so the offset is the shift of their mean
    and the gain the stretch of their span.
    """
    high, low = expected[0], expected[1]
    if high + low != 1023 or high - low < 512:
        raise ValueError(f"codes {high} and {low} are not ends symmetric about mid-scale")
    if 0 not in codes or 1 not in codes:
        raise WaveformError("the run has no kept code of antenna 0 or 1")
    gain = ((codes[0] - codes[1]) / (high - low) - 1) * 100
    offset = (codes[0] + codes[1]) / 2 - 511.5
    return gain, offset


def parse_codes(argv):
    """CODES, or the four codes after --codes (comma-separated), and whether they are the ends run."""
    if not argv:
        return CODES, False
    if len(argv) == 3 and argv[0] == "--codes" and argv[2] == "--ends":
        ends = True
    elif len(argv) == 2 and argv[0] == "--codes":
        ends = False
    else:
        raise ValueError("usage: slots4.py [--codes C0,C1,C2,C3 [--ends]]")
    codes = tuple(int(word) for word in argv[1].split(","))
    if len(codes) != ANTENNAS or not all(0 <= code <= 1023 for code in codes):
        raise ValueError(f"four codes from 0 to 1023 are needed, not {argv[1]}")
    return codes, ends


def main(argv):
    folder = os.environ.get("SIGNOFF_DIR", ".")
    try:
        codes, ends = parse_codes(argv)
        vdd = float(os.environ["SIGNOFF_VDD"])
        vref = float(os.environ["SIGNOFF_VREF"])
        result = analyse(read_wrdata(os.path.join(folder, "slots4.txt")), vdd, vref, codes)
        for name in ("code_error_lsb", "tag_errors", "sequence_errors", "analog_power_uw", "avdd_power_uw",
                     "reference_power_uw", "digital_power_uw"):
            figure(name, result[name])
        for antenna in range(ANTENNAS):
            figure(f"code_ant{antenna}", float(result["codes"].get(antenna, -1)))
        if ends:
            gain, offset = end_errors(result["codes"], codes)
            figure("gain_error_pct", gain)
            figure("gain_error_abs_pct", abs(gain))
            figure("offset_error_lsb", offset)
            figure("offset_error_abs_lsb", abs(offset))
        for entry in result["kept"]:
            line = f"kept: sample {entry['sample'] * 1e6:.3f} us antenna {entry['antenna']} code {entry['code']} tag {entry['tag']}"
            if entry["sampled"] is not None:
                line += f" sampled {entry['sampled'] * 1e3:.4f} mV residue {entry['residue'] * 1e3:.4f} mV"
            print(line)
    except (KeyError, ValueError, WaveformError) as error:
        print(f"slots4: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv[1:]))
