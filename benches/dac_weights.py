#!/usr/bin/env python3
import math
import os
import sys
from pathlib import Path

BITS = 9
SIDES = ("p", "n")
SOURCES = (["vtp", "vtn", "vss"] + [f"vbp{bit}" for bit in range(BITS - 1, -1, -1)]
           + [f"vbn{bit}" for bit in range(BITS - 1, -1, -1)])


def read_couplings(path):
    couplings = {}
    for line in Path(path).read_text().splitlines():
        words = line.split()
        if not words or words[0].startswith("#"):
            continue
        if len(words) != 3 or words[0] not in SIDES or words[1] not in SOURCES:
            raise ValueError(f"unexpected line in {path}: {line!r}")
        value = float(words[2])
        if not math.isfinite(value) or value < 0:
            raise ValueError(f"{words[0]} {words[1]} is not a capacitance in {path}")
        couplings[(words[0], words[1])] = value
    missing = [f"{side} {source}" for side in SIDES for source in SOURCES
               if (side, source) not in couplings]
    if missing:
        raise ValueError(f"{path} lacks {', '.join(missing)}")
    return couplings


def array_figures(couplings):
    """Weights of both sides and the parasitics of the top plates, in farads."""
    total = {side: couplings[(side, f"vt{side}")] for side in SIDES}
    cpn = (couplings[("p", "vtn")] + couplings[("n", "vtp")]) / 2

    # Differential step per volt on one bottom plate, both top plates floating
    determinant = total["p"] * total["n"] - cpn * cpn
    weights = {}
    for side in SIDES:
        for bit in range(BITS):
            to_p = couplings[("p", f"vb{side}{bit}")]
            to_n = couplings[("n", f"vb{side}{bit}")]
            step_p = (total["n"] * to_p + cpn * to_n) / determinant
            step_n = (cpn * to_p + total["p"] * to_n) / determinant
            weights[(side, bit)] = step_p - step_n if side == "p" else step_n - step_p

    # Fixed nets: avss and what the extraction grounds (substrate). The array has no
    # terminating unit, so all of it is parasitic.
    cp_gnd = {}
    for side in SIDES:
        held = sum(couplings[(side, source)] for source in SOURCES if source != f"vt{side}")
        grounded = total[side] - held
        cp_gnd[side] = couplings[(side, "vss")] + grounded
    cross = max(couplings[(side, f"vb{other}{bit}")]
                for side, other in (("p", "n"), ("n", "p")) for bit in range(BITS))
    return weights, cp_gnd, cpn, cross


def code_intervals(weights):
    """Input interval of every code, in the units of the weights.

    Decision 9 compares the input with zero, and every later decision pulls down
    one capacitor of the higher side, so the threshold of decision j is the sum of
    the steps taken so far, with the P side's weights subtracted and the N side's
    added. Codes come out in order, so the intervals tile the real line.
    """
    intervals = []

    def walk(level, threshold_sum, low, high):
        if level < 0:
            intervals.append((low, high))
            return
        threshold = threshold_sum
        below = (low, min(high, threshold))
        above = (max(low, threshold), high)
        step = level - 1
        if step >= 0:
            walk(level - 1, threshold - weights[("n", step)], *below)
            walk(level - 1, threshold + weights[("p", step)], *above)
        else:
            walk(level - 1, threshold, *below)
            walk(level - 1, threshold, *above)

    walk(BITS, 0.0, -math.inf, math.inf)
    return intervals


def dnl_codes(weights):
    """DNL of codes 1 to 1022 against the end-point LSB."""
    intervals = code_intervals(weights)
    codes = len(intervals)
    lsb = (intervals[codes - 1][0] - intervals[1][0]) / (codes - 2)
    if not lsb > 0:
        raise ValueError("the transfer has no span")
    widths = [max(0.0, high - low) for low, high in intervals[1:codes - 1]]
    return [width / lsb - 1 for width in widths], lsb


def weight_errors(weights, lsb):
    return {key: weight / lsb - 2 ** key[1] for key, weight in weights.items()}


def figures(couplings):
    weights, cp_gnd, cpn, cross = array_figures(couplings)
    dnl, lsb = dnl_codes(weights)
    errors = weight_errors(weights, lsb)
    result = {
        "dnl_lsb": max(abs(value) for value in dnl),
        "cp_gnd_p_ff": cp_gnd["p"] * 1e15,
        "cp_gnd_n_ff": cp_gnd["n"] * 1e15,
        "cpn_ff": cpn * 1e15,
        "cp_gain_ff": (max(cp_gnd.values()) + 2 * cpn) * 1e15,
        "cross_ff": cross * 1e15,
        "weight_error_lsb": max(abs(value) for value in errors.values()),
    }
    for side in SIDES:
        for bit in range(BITS - 1, -1, -1):
            result[f"weight_error_{side}{bit}_lsb"] = errors[(side, bit)]
    return result


def main():
    folder = os.environ.get("SIGNOFF_DIR")
    if not folder:
        sys.exit("SIGNOFF_DIR is not set")
    try:
        result = figures(read_couplings(Path(folder) / "dac_weights.txt"))
    except (OSError, ValueError) as error:
        sys.exit(f"dac_weights: {error}")
    for name, value in result.items():
        print(f"{name} = {value:.4g}")


if __name__ == "__main__":
    main()
