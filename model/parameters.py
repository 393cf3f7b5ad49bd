"""The model's parameter file: reading it, and the error bounds that follow from it."""

import math

LSB = 1.6 / 1024
BOLTZMANN = 1.380649e-23

COUNTS = {
    "corner": 1, "seed": 1, "temp_c": 1, "vdd_v": 1, "vref_v": 1, "r_source_ohm": 1,
    "gate_v": 21, "ron_p_ohm": 21, "ron_n_ohm": 21, "held_p_v": 21, "held_n_v": 21,
    "weight_p_f": 9, "weight_n_f": 9, "cross_p_f": 9, "cross_n_f": 9,
    "cfixed_p_f": 1, "cfixed_n_f": 1, "cpn_f": 1, "c_late_p_f": 1, "c_late_n_f": 1, "dac_tau_down_s": 1, "dac_tau_up_s": 1,
    "offset_cm_v": 4, "offset_v": 4, "noise_v": 1, "cmp_delay_s": 1, "cmp_regen_s": 1,
}


class ParameterError(ValueError):
    pass


def read(path):
    """Every key with exactly its count of values, as floats (corner stays a word)."""
    found = {}
    try:
        with open(path) as handle:
            lines = handle.read().splitlines()
    except OSError as error:
        raise ParameterError(f"{path}: {error}") from None
    for number, line in enumerate(lines, 1):
        words = line.split("#", 1)[0].split()
        if not words:
            continue
        key, values = words[0], words[1:]
        if key not in COUNTS:
            raise ParameterError(f"{path}:{number}: unknown key {key}")
        if key in found:
            raise ParameterError(f"{path}:{number}: {key} given twice")
        if len(values) != COUNTS[key]:
            raise ParameterError(f"{path}:{number}: {key} has {len(values)} values, not {COUNTS[key]}")
        if key == "corner":
            found[key] = values[0]
            continue
        try:
            numbers = [float(value) for value in values]
        except ValueError:
            raise ParameterError(f"{path}:{number}: {key} holds a value that is not a number") from None
        if not all(math.isfinite(value) for value in numbers):
            raise ParameterError(f"{path}:{number}: {key} holds a value that is not finite")
        found[key] = numbers
    missing = [key for key in COUNTS if key not in found]
    if missing:
        raise ParameterError(f"{path}: no {', '.join(missing)}")
    return found


def side_capacitance(params, side):
    """A top plate's whole capacitance once its late node has joined it."""
    return (sum(params[f"weight_{side}_f"]) + sum(params[f"cross_{side}_f"])
            + params[f"cfixed_{side}_f"][0] + params["cpn_f"][0])


def sampled_capacitance(params, side):
    """What a top plate holds at the sampling instant, before its late node joins it."""
    return side_capacitance(params, side) - params[f"c_late_{side}_f"][0]


def gain_error(params):
    """Relative code error per unit of input, the larger magnitude of the two sides: the sampled
    capacitance over the switched weights scaled to 512 units, less one."""
    return max(abs(sampled_capacitance(params, side) * 511 / (512 * sum(params[f"weight_{side}_f"])) - 1)
               for side in "pn")


def tracking_tau_s(params):
    """The slowest tracking time constant over the input range, either side."""
    return max((params["r_source_ohm"][0] + max(params[f"ron_{side}_ohm"])) * sampled_capacitance(params, side)
               for side in "pn")


def static_error_lsb(params):
    """Code error that does not grow with the input: quantization, offset, held error, and four sigma of noise."""
    offset = max(abs(value) for value in params["offset_v"])
    held = max(abs(value) for value in params["held_p_v"]) + max(abs(value) for value in params["held_n_v"])
    ktc = sum(BOLTZMANN * (params["temp_c"][0] + 273.15) / sampled_capacitance(params, side) for side in "pn")
    noise = math.sqrt(params["noise_v"][0] ** 2 + ktc)
    return 1.0 + (offset + held + 4 * noise) / LSB
