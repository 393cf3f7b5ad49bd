"""Worst-case figures of the decision, injection and top-plate benches, read from their run logs."""

import math
import os
import re
import sys

NUMBER = r"[-+]?(?:\d+\.?\d*|\.\d+)(?:[eE][-+]?\d+)?"
LINE = re.compile(r"^\s*([A-Za-z_]\w*)\s*=\s*(\S+)\s*$")
MISSED_DECISION_NS = 1000.0  # a wrong or untested decision is a miss, never a fast one
INJECTION_CODES = (961, 67, 602, 381)


class FigureError(ValueError):
    """The log lacks a value, or holds one that is not a number."""


def read_values(text):
    """{name: last value} of the log's `name = number` lines. A line of that form whose value is not a number fails."""
    values = {}
    for line in text.splitlines():
        match = LINE.match(line)
        if not match:
            continue
        if not re.fullmatch(NUMBER, match[2]):
            raise FigureError(f"{match[1]} is not a number: {match[2]}")
        value = float(match[2])
        if not math.isfinite(value):
            raise FigureError(f"{match[1]} is not finite")
        values[match[1].lower()] = value
    return values


def need(values, *names):
    missing = [name for name in names if name not in values]
    if missing:
        raise FigureError(f"the log has no {', '.join(missing)}")
    return [values[name] for name in names]


def decision(values):
    """The slower of the two decisions, or a miss where either is wrong or the opposite decision was not taken first."""
    rise, fall, errors, opposite = need(values, "rise_ns", "fall_ns", "decision_errors", "opposite_taken")
    if errors or not opposite or rise <= 0 or fall <= 0:
        return {"decision_ns": MISSED_DECISION_NS}
    return {"decision_ns": max(rise, fall)}


def injection(values):
    """The largest magnitude of the held differential errors at the four-slot inputs."""
    errors = need(values, *(f"injection_{code}_lsb" for code in INJECTION_CODES))
    return {"injection_lsb": max(abs(error) for error in errors)}


def topplate(values):
    """The gain error of the worse side and level: C_samp, charged to the input at the sampling
    instant, against the full-scale weight scaled to 512 units. The magnitude is the figure, and
    the signed value of that worst case is printed beside it."""
    worst = None
    for level in (600, 200):
        for side in ("p", "n"):
            c_samp, full_scale = need(values, f"c_samp_{side}_{level}_ff", f"full_scale_{side}_{level}_ff")
            if full_scale <= 0 or c_samp <= 0:
                raise FigureError(f"a capacitance of side {side} at {level} mV is not positive")
            gain = 100 * (c_samp / (full_scale * 512 / 511) - 1)
            if worst is None or abs(gain) > abs(worst[0]):
                worst = (gain, c_samp)
    gain, c_samp = worst
    return {"c_samp_ff": c_samp, "gain_error_pct": abs(gain), "gain_error_signed_pct": gain}


READERS = {"decision": decision, "injection": injection, "topplate_cap": topplate}


def main(argv):
    if len(argv) != 2 or argv[1] not in READERS:
        print(f"usage: worst_case.py {'|'.join(READERS)}", file=sys.stderr)
        return 2
    path = os.path.join(os.environ.get("SIGNOFF_DIR", "."), "run.log")
    try:
        with open(path) as log:
            figures = READERS[argv[1]](read_values(log.read()))
    except (OSError, FigureError) as error:
        print(f"worst_case: {error}", file=sys.stderr)
        return 1
    for name, value in figures.items():
        print(f"{name} = {value:.6g}")
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv))
