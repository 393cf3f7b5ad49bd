"""Codes, tags and antenna sequence of a run whose antenna count changes in the middle of a dwell."""

import os
import sys

import numpy as np

sys.path.insert(0, os.path.dirname(os.path.abspath(__file__)))
from modes import conversions, expected_sequence, kept_line, sequence_errors  # noqa: E402
from slots4 import ANTENNAS, CODES, MISSING_CODE_ERROR, judge_kept  # noqa: E402
from waveforms import WaveformError, column, figure, read_wrdata  # noqa: E402


def count_changes(table, level):
    """Times at which the count word changes, from the first table step after each change."""
    time = column(table, "time")
    word = (column(table, "count0") > level).astype(int) | (column(table, "count1") > level).astype(int) << 1
    return [float(time[index + 1]) for index in np.nonzero(np.diff(word))[0]]


def analyse(table, vdd, codes=CODES):
    level = vdd / 2
    entries, period = conversions(table, vdd)
    changes = count_changes(table, level)
    if len(changes) != 1:
        raise WaveformError(f"the run holds {len(changes)} changes of the count, not one")
    change = changes[0]

    # The first kept c3 edge after the change reads it. The conversions after that edge are judged
    # for the new count.
    readings = [entry["sample"] + period for entry in entries if entry["kept"] and entry["sample"] + period > change]
    if not readings:
        raise WaveformError("no kept conversion reads the count after its change")
    reading = readings[0]
    if any(abs(entry["sample"] + period - change) < period / 4 for entry in entries):
        raise WaveformError(f"the count changes at {change * 1e6:.3f} us, on a c3 edge")

    errors, tag_errors = judge_kept([entry for entry in entries if entry["kept"]], codes)
    after = {entry["antenna"] for entry in entries if entry["kept"] and entry["sample"] > reading}
    missing = [antenna for antenna in range(ANTENNAS) if antenna not in after]
    errors += [MISSING_CODE_ERROR] * len(missing)
    tag_errors += len(missing)
    if not errors:
        raise WaveformError("the run holds no kept code")

    expected = expected_sequence(entries, table, period, level)
    return {
        "code_error_lsb": float(max(errors)),
        "tag_errors": float(tag_errors),
        "sequence_errors": float(sequence_errors(entries, expected)),
        "change_us": change * 1e6,
        "reading_us": reading * 1e6,
        "entries": entries,
        "expected": expected,
    }


def main():
    folder = os.environ.get("SIGNOFF_DIR", ".")
    try:
        vdd = float(os.environ["SIGNOFF_VDD"])
        result = analyse(read_wrdata(os.path.join(folder, "count_change.txt")), vdd)
        for name in ("code_error_lsb", "tag_errors", "sequence_errors", "change_us", "reading_us"):
            figure(name, result[name])
        for entry, (antenna, kept) in zip(result["entries"], result["expected"]):
            print(kept_line(entry) if entry["kept"] else f"blanking: sample {entry['sample'] * 1e6:.3f} us antenna {entry['antenna']}")
            if (entry["antenna"], entry["kept"]) != (antenna, kept):
                print(f"sequence: expected antenna {antenna} {'kept' if kept else 'blanking'} at {entry['sample'] * 1e6:.3f} us")
    except (KeyError, ValueError, WaveformError) as error:
        print(f"count_change: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
