"""Slot memory, codes and tags of the one-antenna run, with no blanking between kept conversions."""

import os
import sys

sys.path.insert(0, os.path.dirname(os.path.abspath(__file__)))
from modes import code_error, conversions, expected_sequence, kept_line, sequence_errors  # noqa: E402
from slots4 import MISSING_CODE_ERROR  # noqa: E402
from waveforms import WaveformError, column, figure, read_wrdata, value_at  # noqa: E402

FULL_SCALE = 0.8
SCHEDULE = (0.0, 0.0, FULL_SCALE, 0.0, -FULL_SCALE, 0.0)  # differential level of each scheduled conversion
FIRST = 3               # conversion that takes the first level; the first kept one after the count change
LEVEL_TOLERANCE = 1e-3  # V; the deck's level at each sample must match the schedule


def analyse(table, vdd):
    level = vdd / 2
    entries, period = conversions(table, vdd)
    if len(entries) < FIRST + len(SCHEDULE):
        raise WaveformError(f"the run holds {len(entries)} samples, and the schedule ends with conversion {FIRST + len(SCHEDULE) - 1}")
    scheduled = entries[FIRST:FIRST + len(SCHEDULE)]
    for entry, differential in zip(scheduled, SCHEDULE):
        applied = value_at(table["time"], column(table, "level"), entry["sample"])
        if abs(applied - differential) > LEVEL_TOLERANCE:
            raise WaveformError(f"the level at {entry['sample'] * 1e6:.3f} us is {applied:g} V, not {differential:g} V of the schedule")
        if entry["sampled"] is None:
            raise WaveformError(f"the run holds no top plates for the sample at {entry['sample'] * 1e6:.3f} us")

    # MEMORY
    # Conversion FIRST + 1 is a zero after a zero, and the reference of the two zeros after full scale.
    reference = scheduled[1]["sampled"]
    positive = abs(scheduled[3]["sampled"] - reference) * 1e3
    negative = abs(scheduled[5]["sampled"] - reference) * 1e3

    # CODES AND TAGS
    errors = []
    tag_errors = 0
    for entry, differential in zip(scheduled, SCHEDULE):
        errors.append(code_error(entry["code"], differential) if entry["kept"] else MISSING_CODE_ERROR)
        tag_errors += not entry["kept"]
    tag_errors += sum(entry["kept"] and entry["tag"] != 0 for entry in entries)
    tag_errors += sum(entry["antenna"] != 0 for entry in entries)

    expected = expected_sequence(entries, table, period, level)
    return {
        "memory_mv": max(positive, negative),
        "memory_pos_mv": positive,
        "memory_neg_mv": negative,
        "code_error_lsb": float(max(errors)),
        "tag_errors": float(tag_errors),
        "sequence_errors": float(sequence_errors(entries, expected)),
        "blanking_conversions": float(sum(not entry["kept"] for entry in entries)),
        "entries": entries,
    }


def main():
    folder = os.environ.get("SIGNOFF_DIR", ".")
    try:
        vdd = float(os.environ["SIGNOFF_VDD"])
        result = analyse(read_wrdata(os.path.join(folder, "memory_one.txt")), vdd)
        for name in ("memory_mv", "memory_pos_mv", "memory_neg_mv", "code_error_lsb", "tag_errors",
                     "sequence_errors", "blanking_conversions"):
            figure(name, result[name])
        for entry in result["entries"]:
            if entry["kept"]:
                print(kept_line(entry))
            else:
                print(f"blanking: sample {entry['sample'] * 1e6:.3f} us antenna {entry['antenna']}")
    except (KeyError, ValueError, WaveformError) as error:
        print(f"memory_one: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
