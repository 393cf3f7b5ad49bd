#!/usr/bin/env python3
"""Input-referred noise estimate of the clocked comparator from a held .noise run."""
import math
import os
import sys

import numpy as np

GM_MATCH = 0.01          # largest relative gm difference of the two inputs
TAIL_MATCH = 0.005       # held tail within 5 mV of the transient's, so the pair keeps its bias
SATURATION = 0.2         # largest output conductance over gm of a device in saturation
POINT_NAMES = ("tint", "vtail_tran", "vtail_op", "gmp", "gmn", "gdsp", "gdsn")


class NoiseError(Exception):
    pass


def read_table(path):
    """Columns of an ngspice wrdata file written with wr_vecnames, by name."""
    if not os.path.isfile(path):
        raise NoiseError(f"missing {path}")
    with open(path) as handle:
        lines = [line.split() for line in handle if line.strip()]
    if len(lines) < 2:
        raise NoiseError(f"no data in {path}")
    names = lines[0]
    try:
        rows = np.array([[float(x) for x in line] for line in lines[1:]])
    except ValueError as error:
        raise NoiseError(f"garbled number in {path}: {error}") from None
    if rows.shape[1] != len(names) or not np.all(np.isfinite(rows)):
        raise NoiseError(f"garbled table in {path}")
    return {name: rows[:, k] for k, name in enumerate(names)}


def integrated_noise(freq, density, tint):
    """rms of a current with one-sided density (A/rtHz) integrated over tint, per second of tint.

    An integrate-and-dump over tint weights the spectrum by sinc^2(pi f tint), which
    for white noise is a noise bandwidth of 1 / (2 tint).
    """
    freq = np.asarray(freq, dtype=float)
    density = np.asarray(density, dtype=float)
    if freq.size < 10 or np.any(np.diff(freq) <= 0) or np.any(density < 0):
        raise NoiseError("noise spectrum is not a rising frequency sweep")
    if not tint > 0:
        raise NoiseError(f"integration time {tint} is not positive")
    if freq[-1] * tint < 100:
        raise NoiseError("noise sweep stops below 100 / tint")
    weight = np.sinc(freq * tint) ** 2          # numpy sinc is sin(pi x) / (pi x)
    return math.sqrt(np.trapezoid(density ** 2 * weight, freq))


def input_noise(freq, density, tint, gm):
    """Input-referred rms voltage: integrated current noise over the signal charge gm tint."""
    if not gm > 0:
        raise NoiseError(f"gm {gm} is not positive")
    return integrated_noise(freq, density, tint) / gm


def check_point(point, matched=True):
    """Refuse a held point that leaves the pair's bias or saturation, or, where matched, unbalances it.

    Returns the differential gm, the mean of the two inputs' transconductances.
    """
    gm_p, gm_n = point["gmp"], point["gmn"]
    if min(gm_p, gm_n) <= 0:
        raise NoiseError("input pair gm is not positive")
    if matched and abs(gm_p - gm_n) > GM_MATCH * max(gm_p, gm_n):
        raise NoiseError(f"input pair gm differs: {gm_p:.4g} S from inp, {gm_n:.4g} S from inn")
    if abs(point["vtail_op"] - point["vtail_tran"]) > TAIL_MATCH:
        raise NoiseError(f"held tail {point['vtail_op']:.4g} V is not the transient tail {point['vtail_tran']:.4g} V")
    for side, gm in (("p", gm_p), ("n", gm_n)):
        if point[f"gds{side}"] > SATURATION * gm:
            raise NoiseError(f"input device out of saturation: output conductance {point[f'gds{side}']:.3g} S "
                             f"against gm {gm:.3g} S on the {side} side")
    return (gm_p + gm_n) / 2


def check_log(path):
    if not os.path.isfile(path):
        raise NoiseError(f"missing {path}")
    with open(path, errors="replace") as handle:
        text = handle.read().lower()
    if "transient op" in text or "optran" in text:
        raise NoiseError("an operating point was found by transient")


def main(folder):
    check_log(os.path.join(folder, "run.log"))
    table = read_table(os.path.join(folder, "noise_point.txt"))
    point = {name: float(values[0]) for name, values in table.items()}
    for name in POINT_NAMES:
        if name not in point:
            raise NoiseError(f"noise_point.txt lacks {name}")
    gm = check_point(point)
    spectrum = read_table(os.path.join(folder, "noise_spectrum.txt"))
    if "frequency" not in spectrum or "onoise_spectrum" not in spectrum:
        raise NoiseError("noise_spectrum.txt lacks frequency or onoise_spectrum")
    sigma = input_noise(spectrum["frequency"], spectrum["onoise_spectrum"], point["tint"], gm)
    print(f"gm_us = {gm * 1e6:.4g}")
    print(f"noise_mv = {sigma * 1e3:.4g}")


if __name__ == "__main__":
    try:
        main(os.environ.get("SIGNOFF_DIR", "."))
    except NoiseError as error:
        print(f"comparator_noise: {error}", file=sys.stderr)
        sys.exit(1)
