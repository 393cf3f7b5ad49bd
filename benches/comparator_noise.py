#!/usr/bin/env python3
"""Input-referred noise estimate of the clocked comparator from a held .noise run."""
import math
import os
import sys

import numpy as np

GM_MATCH = 0.01          # largest relative gm difference of the input pair
GM_TRAN_VS_OP = 0.05     # held point must reproduce the transient gm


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


def check_point(point):
    """Refuse a held point that does not match the transient or leaves the pair unbalanced."""
    gm1, gm2 = point["gmt1m"], point["gmt2m"]
    op1, op2 = point["gmo1"], point["gmo2"]
    if min(gm1, gm2, op1, op2) <= 0:
        raise NoiseError("input pair gm is not positive")
    if abs(gm1 - gm2) > GM_MATCH * max(gm1, gm2) or abs(op1 - op2) > GM_MATCH * max(op1, op2):
        raise NoiseError(f"input pair gm differs: {gm1:.4g} and {gm2:.4g} S in the transient, "
                         f"{op1:.4g} and {op2:.4g} S held")
    if abs(op1 - gm1) > GM_TRAN_VS_OP * gm1:
        raise NoiseError(f"held gm {op1:.4g} S is not the transient gm {gm1:.4g} S")
    if point["sat1"] <= 0 or point["sat2"] <= 0:
        raise NoiseError(f"input device out of saturation (vds - vdsat {point['sat1']:.3g} V, "
                         f"{point['sat2']:.3g} V)")
    return (gm1 + gm2) / 2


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
    for name in ("tint", "gmt1m", "gmt2m", "gmo1", "gmo2", "sat1", "sat2"):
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
