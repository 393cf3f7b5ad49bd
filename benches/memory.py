#!/usr/bin/env python3
import math
import os
import sys
from pathlib import Path

NAMES = ("after_zero", "after_positive", "after_negative")


def read_samples(path):
    samples = {}
    for line in Path(path).read_text().splitlines():
        words = line.split()
        if not words:
            continue
        if len(words) != 2 or words[0] not in NAMES:
            raise ValueError(f"unexpected line in {path}: {line!r}")
        value = float(words[1])
        if not math.isfinite(value):
            raise ValueError(f"{words[0]} is not a number in {path}")
        samples[words[0]] = value
    missing = [name for name in NAMES if name not in samples]
    if missing:
        raise ValueError(f"{path} lacks {', '.join(missing)}")
    return samples


def memory_figures(samples):
    positive = abs(samples["after_positive"] - samples["after_zero"]) * 1e3
    negative = abs(samples["after_negative"] - samples["after_zero"]) * 1e3
    return {"memory_pos_mv": positive, "memory_neg_mv": negative,
            "memory_mv": max(positive, negative)}


def main():
    folder = os.environ.get("SIGNOFF_DIR")
    if not folder:
        sys.exit("SIGNOFF_DIR is not set")
    try:
        figures = memory_figures(read_samples(Path(folder) / "memory_samples.txt"))
    except (OSError, ValueError) as error:
        sys.exit(f"memory: {error}")
    for name, value in figures.items():
        print(f"{name} = {value:.4g}")


if __name__ == "__main__":
    main()
