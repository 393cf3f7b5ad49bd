import math
import os
import re
import subprocess
import sys
from pathlib import Path

import numpy as np
import pytest

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "model"))
import characterize as ch  # noqa: E402

CASES = ROOT / "tests" / "cases"
SCRIPT = ROOT / "model" / "characterize.py"


# LOG CHECKS AND READERS

CLEAN_LOG = """Circuit: characterize held: top plate after the sampling edge against input
No. of Data Rows : 116
held_p              =  9.950015e-02
held 0.1 1.1 -499.85 -90 0.44 0
Note: Simulation executed from .control section
"""


def test_clean_log_passes():
    ch.check_log("held", CLEAN_LOG, 0)


@pytest.mark.parametrize("line", [
    "Error: measure  held_p  find(AT) : out of interval",
    " meas tran held_p find v(xcore.top_p) at=160.0n failed!",
    "doAnalyses: TRAN:  Timestep too small; time = 4.27e-06, timestep = 1.25e-19: trouble with node",
    "Note: Transient op started",
    "Warning from checkvalid: vector held_p is not available or has zero length.",
])
def test_fault_in_log_fails(line):
    with pytest.raises(ch.CharacterizeError):
        ch.check_log("held", CLEAN_LOG + line + "\n", 0)


def test_exit_code_fails():
    with pytest.raises(ch.CharacterizeError):
        ch.check_log("held", CLEAN_LOG, 1)


def test_echoed_rows():
    rows = ch.echoed_rows(CLEAN_LOG + '"held 0.15 1.05 -466.3 -105 0.4 0"\n', "held", 6)
    assert rows == [[0.1, 1.1, -499.85, -90.0, 0.44, 0.0], [0.15, 1.05, -466.3, -105.0, 0.4, 0.0]]


@pytest.mark.parametrize("line", [
    "held 0.1 1.1 -499.85 -90 0.44",          # a value short
    "held 0.1 1.1 -499.85 -9O 0.44 0",        # letter O for a zero
    f"held 0.1 1.1 -499.85 {ch.MISS} 0.44 0",  # a measure that kept its preset
    "held 0.1 1.1 -499.85 nan 0.44 0",
])
def test_garbled_row_fails(line):
    with pytest.raises(ch.CharacterizeError):
        ch.echoed_rows(line + "\n", "held", 6)


def test_printed_values():
    log = "total_p_600 = 8.45e-12\ncoupling_p_600 = 1.5e-15\n"
    assert ch.printed(log, "coupling_p_600", "total_p_600") == [1.5e-15, 8.45e-12]


PASSES = """pass_cm             =  6.000000000e-01
pass_test           = -1.000000000e-03
pass_decision       =  0.000000000e+00
Total DRAM available = 24103.805 MB.
pass_cm             =  6.000000000e-01
pass_test           =  1.468750000e-03
pass_decision       =  1.000000000e+00
"""


def test_printed_rows():
    rows = ch.printed_rows(PASSES, "pass_cm", "pass_test", "pass_decision")
    assert rows == [[0.6, -1e-3, 0.0], [0.6, 1.46875e-3, 1.0]]


@pytest.mark.parametrize("log", [
    PASSES + "pass_cm             =  6.000000000e-01\n",                  # a row cut short
    PASSES.replace("pass_test           = -1", "pass_decision       = -1"),  # out of turn
    PASSES.replace("1.468750000e-03", "1.46875OOOOe-03"),
    PASSES.replace("1.468750000e-03", f"{ch.MISS}"),
])
def test_printed_rows_garbled_fail(log):
    with pytest.raises(ch.CharacterizeError):
        ch.printed_rows(log, "pass_cm", "pass_test", "pass_decision")


@pytest.mark.parametrize("log", ["total_p_600 = 8.45e-12\n", f"total_p_600 = 8.45e-12\ncoupling_p_600 = {ch.MISS}\n",
                                 "total_p_600 = 8.45e-12\ncoupling_p_600 = 1.5e-1x\n"])
def test_printed_missing_or_failed(log):
    with pytest.raises(ch.CharacterizeError):
        ch.printed(log, "total_p_600", "coupling_p_600")


# RON

def ron_tables(ron_p, ron_n, leakage=3e-9, step=1e-3):
    """Sweeps as ngspice writes them: the source current is minus the gate current."""
    sweep = np.array(ch.GATE_V)
    tables = []
    for sign in (1, -1):
        tables.append({"v-sweep": sweep,
                       "i(voffset_p)": -sign * step / ron_p + leakage,
                       "i(voffset_n)": -sign * step / ron_n + leakage})
    return tables


def test_ron_known_answer():
    ron_p = 1000 + 2000 * np.exp(-((np.array(ch.GATE_V) - 0.6) / 0.2) ** 2)
    ron_n = 0.9 * ron_p
    plus, minus = ron_tables(ron_p, ron_n)
    got_p, got_n = ch.ron_from_sweeps(plus, minus)
    assert np.allclose(got_p, ron_p, rtol=1e-9)
    assert np.allclose(got_n, ron_n, rtol=1e-9)


def test_ron_swapped_sweeps_fail():
    plus, minus = ron_tables(np.full(21, 1e3), np.full(21, 1e3))
    with pytest.raises(ch.CharacterizeError):
        ch.ron_from_sweeps(minus, plus)


def test_ron_wrong_sweep_fails():
    plus, minus = ron_tables(np.full(21, 1e3), np.full(21, 1e3))
    plus["v-sweep"] = plus["v-sweep"] + 0.01
    with pytest.raises(ch.CharacterizeError):
        ch.ron_from_sweeps(plus, minus)


def test_ron_missing_side_fails():
    plus, minus = ron_tables(np.full(21, 1e3), np.full(21, 1e3))
    del minus["i(voffset_n)"]
    with pytest.raises(ch.CharacterizeError):
        ch.ron_from_sweeps(plus, minus)


# HELD ERROR

def held_rows(error_p, error_n, drift=None):
    """Rows as the deck echoes them, errors in microvolts, from errors given per gate voltage."""
    drift = drift or {}
    rows = []
    for input_p, input_n in ch.held_pairs():
        rows.append([input_p, input_n, error_p(input_p) * 1e6, error_n(input_n) * 1e6,
                     drift.get(input_p, 0.1), -drift.get(input_p, 0.1)])
    return rows


def test_held_known_answer():
    rows = held_rows(lambda v: -500e-6 + 400e-6 * v, lambda v: -100e-6 - 200e-6 * v)
    held_p, held_n, drift = ch.held_errors(rows)
    # the table runs from 0.15 V to 1.05 V
    assert held_p[0] == pytest.approx(-440e-6) and held_p[-1] == pytest.approx(-80e-6)
    assert held_n[0] == pytest.approx(-130e-6) and held_n[-1] == pytest.approx(-310e-6)
    assert drift == pytest.approx(0.1e-6)


@pytest.mark.parametrize("drift, worst", [({0.15: 3.0, 1.05: 1.0}, 3.0), ({0.15: 3.0, 1.05: 5.0}, 5.0)])
def test_held_drift_worst_in_both_orders(drift, worst):
    rows = held_rows(lambda v: 0.0, lambda v: 0.0, drift)
    assert ch.held_errors(rows)[2] == pytest.approx(worst * 1e-6)


def test_held_unsettled_plate_fails():
    rows = held_rows(lambda v: 0.0, lambda v: 0.0, {0.6: 25.0})
    with pytest.raises(ch.CharacterizeError):
        ch.held_errors(rows)


def test_held_missing_point_fails():
    rows = held_rows(lambda v: 0.0, lambda v: 0.0)
    with pytest.raises(ch.CharacterizeError):
        ch.held_errors(rows[:-1])


def test_held_wrong_input_fails():
    rows = held_rows(lambda v: 0.0, lambda v: 0.0)
    rows[3][1] = rows[3][0]
    with pytest.raises(ch.CharacterizeError):
        ch.held_errors(rows)


# CAPACITANCES

UNIT = 16e-15


def array_couplings(cross=1e-17):
    couplings = {}
    for side, other in (("p", "n"), ("n", "p")):
        couplings[(side, f"vt{side}")] = 8.4e-12
        couplings[(side, f"vt{other}")] = 0.0
        couplings[(side, "vss")] = 40e-15
        for bit in range(ch.BITS):
            couplings[(side, f"vb{side}{bit}")] = 2 ** bit * UNIT * (1.01 if side == "n" else 1.0)
            couplings[(side, f"vb{other}{bit}")] = cross * (bit + 1)
    return couplings


LATE_UNITS = {8: 1.0, 7: 0.5, 6: 0.25, 5: 0.135}


def late_couplings():
    couplings = {}
    for side, other in (("p", "n"), ("n", "p")):
        couplings[(side, f"vt{side}")] = 45e-15
        couplings[(side, f"vt{other}")] = 0.0
        for bit, units in LATE_UNITS.items():
            couplings[(side, f"vb{side}{bit}")] = units * UNIT * (1.02 if side == "n" else 1.0)
            couplings[(side, f"vb{other}{bit}")] = 2e-18
    return couplings


def core_values(total_p=8.30e-12, total_n=8.38e-12, cpn=1.5e-15, late_p=40e-15, late_n=41e-15):
    values = {}
    for tag, shift in (("600", 1e-15), ("200", -1e-15)):
        values[f"total_p_{tag}"] = total_p + shift
        values[f"total_n_{tag}"] = total_n + shift
        values[f"sampled_p_{tag}"] = total_p - late_p + 2 * shift
        values[f"sampled_n_{tag}"] = total_n - late_n + 2 * shift
        values[f"coupling_p_{tag}"] = cpn + shift / 10
        values[f"coupling_n_{tag}"] = cpn - shift / 10
    return values


def test_capacitances_known_answer():
    weight, cross, cpn, cfixed, total, c_late = ch.capacitances(array_couplings(), late_couplings(), core_values())
    assert weight["p"][0] == pytest.approx(257 * UNIT) and weight["p"][-1] == pytest.approx(UNIT)
    assert weight["p"][3] == pytest.approx(32.135 * UNIT) and weight["p"][4] == pytest.approx(16 * UNIT)
    assert weight["n"][0] == pytest.approx(256 * UNIT * 1.01 + UNIT * 1.02)
    assert cross["p"][0] == pytest.approx(9e-17 + 2e-18) and cross["p"][-1] == pytest.approx(1e-17)
    assert cpn == pytest.approx(1.5e-15)
    assert total["p"] == pytest.approx(8.30e-12) and total["n"] == pytest.approx(8.38e-12)
    assert c_late["p"] == pytest.approx(40e-15) and c_late["n"] == pytest.approx(41e-15)
    late = 1.885 * UNIT
    switched = 511 * UNIT
    assert cfixed["p"] == pytest.approx(8.30e-12 - switched - late - 45e-17 - 8e-18 - 1.5e-15)
    assert cfixed["n"] == pytest.approx(8.38e-12 - 1.01 * switched - 1.02 * late - 45e-17 - 8e-18 - 1.5e-15)


def test_capacitances_unconnected_bit_fails():
    couplings = array_couplings()
    couplings[("n", "vbn3")] = 0.0
    with pytest.raises(ch.CharacterizeError):
        ch.capacitances(couplings, late_couplings(), core_values())


def test_capacitances_negative_cfixed_fails():
    with pytest.raises(ch.CharacterizeError):
        ch.capacitances(array_couplings(), late_couplings(), core_values(total_p=8.0e-12))


@pytest.mark.parametrize("late_p", [-1e-15, 200e-15])
def test_capacitances_late_node_out_of_range_fails(late_p):
    with pytest.raises(ch.CharacterizeError):
        ch.capacitances(array_couplings(), late_couplings(), core_values(late_p=late_p))


@pytest.mark.parametrize("name", ["coupling_n_200", "sampled_p_600"])
def test_capacitances_missing_core_value_fails(name):
    values = core_values()
    del values[name]
    with pytest.raises(ch.CharacterizeError):
        ch.capacitances(array_couplings(), late_couplings(), values)


def test_late_couplings_read_back(tmp_path):
    path = tmp_path / "late_couplings.txt"
    lines = ["# port farads"] + [f"{side} {source} {value:.6e}" for (side, source), value in late_couplings().items()]
    path.write_text("\n".join(lines) + "\n")
    read = ch.read_late_couplings(path)
    assert read[("p", "vbp8")] == pytest.approx(UNIT, rel=1e-6)
    assert read[("n", "vbn5")] == pytest.approx(0.135 * 1.02 * UNIT, rel=1e-6)


@pytest.mark.parametrize("text", ["", "p vbp8 1e-14\n", "p vbp8 nan\n", "p vbp9 1e-14\n", "q vbp8 1e-14\n"])
def test_late_couplings_missing_or_garbled_fail(tmp_path, text):
    path = tmp_path / "late_couplings.txt"
    path.write_text(text)
    with pytest.raises(ch.CharacterizeError):
        ch.read_late_couplings(path)
    with pytest.raises(ch.CharacterizeError):
        ch.read_late_couplings(tmp_path / "none.txt")


# DAC SETTLING

def exponential(times, start, initial, final, tau):
    return np.where(times < start, initial, final + (initial - final) * np.exp(-(times - start) / tau))


def test_settling_tau_known_answer():
    times = np.linspace(0, 300e-9, 30001)
    signal = exponential(times, 40e-9, 0.6, 0.2, 5e-9)
    assert ch.settling_tau(times, signal, 39e-9, 239e-9) == pytest.approx(5e-9, rel=0.01)
    rising = exponential(times, 40e-9, 0.2, 0.6, 11e-9)
    assert ch.settling_tau(times, rising, 39e-9, 239e-9) == pytest.approx(11e-9, rel=0.01)


def test_settling_tau_not_settled_fails():
    times = np.linspace(0, 300e-9, 3001)
    signal = exponential(times, 40e-9, 0.6, 0.2, 100e-9)
    with pytest.raises(ch.CharacterizeError):
        ch.settling_tau(times, signal, 39e-9, 100e-9)


def test_settling_tau_no_step_fails():
    times = np.linspace(0, 300e-9, 3001)
    with pytest.raises(ch.CharacterizeError):
        ch.settling_tau(times, np.full_like(times, 0.6), 39e-9, 239e-9)


def dac_table(tau_p, tau_n, vdd=1.2):
    times = np.linspace(0, 430e-9, 43001)
    drive = np.where((times > 30.1e-9) & (times < 230.1e-9), vdd, 0.0)
    table = {"time": times, "dp8": drive, "dn8": drive}
    for side, (down, up) in (("p", tau_p), ("n", tau_n)):
        plate = exponential(times, 30.1e-9, 0.6, 0.2, down)
        plate = np.where(times < 230.1e-9, plate, exponential(times, 230.1e-9, 0.2, 0.6, up))
        table[f"xcore.top_{side}"] = plate
    return table


@pytest.mark.parametrize("tau_p, tau_n, worst", [
    ((4e-9, 2e-9), (3e-9, 2.5e-9), (4e-9, 2.5e-9)),
    ((3e-9, 2.5e-9), (4e-9, 2e-9), (4e-9, 2.5e-9)),
])
def test_dac_taus_worst_in_both_orders(tau_p, tau_n, worst):
    down, up = ch.dac_taus(dac_table(tau_p, tau_n), 1.2)
    assert down == pytest.approx(worst[0], rel=0.01)
    assert up == pytest.approx(worst[1], rel=0.01)


def test_dac_taus_bit_not_switching_fails():
    table = dac_table((4e-9, 2e-9), (4e-9, 2e-9))
    table["dn8"] = np.zeros_like(table["time"])
    with pytest.raises(ch.CharacterizeError):
        ch.dac_taus(table, 1.2)


# OFFSET SEARCH AND DELAY

def search_rows(offsets, resolution=16e-6):
    """Passes of an ideal bisection around each offset, as the deck echoes them."""
    rows = []
    for cm, offset in zip(ch.OFFSET_CM, offsets):
        low, high = offset - 1e-3, offset + 1e-3
        rows += [[cm, low, 0, 0, -1.2], [cm, high, 1, 1.2, 1.2]]
        while high - low > resolution:
            test = (low + high) / 2
            decision = 1 if test > offset else 0
            rows.append([cm, test, decision, 1.2 * decision, 1.2 if decision else -1.2])
            low, high = (low, test) if decision else (test, high)
    return rows


def test_offsets_known_answer():
    truth = [1.4e-3, -0.35, 0.0123, -2.5e-4]
    got = ch.offsets_from_passes(search_rows(truth))
    assert got == pytest.approx(truth, abs=ch.RESOLUTION / 2)


def test_offsets_from_recorded_search():
    # The search of sample 1 at tt: at 0.6 V the decision flips between 1.46875 and 1.484375 mV.
    text = (CASES / "characterize_offset_tt_sample1.log").read_text()
    got = ch.offsets_from_passes(ch.printed_rows(text, *ch.PASS_NAMES))
    assert got == pytest.approx([1.4765625e-3, 1.640625e-3, 1.6640625e-3, 1.703125e-3], abs=1e-12)
    delay, regen = ch.decision_delays(ch.printed_rows(text, "delay_step", "delay"))
    assert delay == pytest.approx(26.48123e-9, rel=1e-6)
    assert regen == pytest.approx(0.8044e-9, rel=1e-3)


def test_offsets_not_monotonic_fails():
    rows = search_rows([1e-3, 1e-3, 1e-3, 1e-3])
    rows.append([0.6, 0.5e-3, 1, 1.2, 1.2])
    with pytest.raises(ch.CharacterizeError):
        ch.offsets_from_passes(rows)


def test_offsets_pinned_search_fails():
    rows = [row for row in search_rows([1e-3] * 4) if not (row[0] == 0.3 and row[2] == 1)]
    with pytest.raises(ch.CharacterizeError):
        ch.offsets_from_passes(rows)


def test_offsets_coarse_bracket_fails():
    with pytest.raises(ch.CharacterizeError):
        ch.offsets_from_passes(search_rows([1e-3] * 4, resolution=60e-6))


def test_delays_known_answer():
    tau = 2e-9
    fast, regen = ch.decision_delays([[0.01, 20e-9], [0.001, 20e-9 + tau * math.log(10)]])
    assert fast == pytest.approx(20e-9)
    assert regen == pytest.approx(tau)


@pytest.mark.parametrize("rows", [[[0.01, 30e-9], [0.001, 20e-9]], [[0.01, 20e-9]], [[0.01, -1e-9], [0.001, 2e-9]]])
def test_delays_wrong_or_missing_fail(rows):
    with pytest.raises(ch.CharacterizeError):
        ch.decision_delays(rows)


# NOISE

def write_noise(folder, density=2e-11, gm1=40e-6, gm2=40e-6, tint=8e-9):
    names = ["tint", "vtail_tran", "vtail_op", "gmp", "gmn", "gdsp", "gdsn"]
    values = [tint, 0.7, 0.701, gm1, gm2, gm1 * 0.02, gm2 * 0.02]
    (folder / "noise_point.txt").write_text("scale " + " ".join(names) + "\n0 " + " ".join(f"{v:.10e}" for v in values) + "\n")
    freq = np.logspace(3, 12, 361)
    (folder / "noise_spectrum.txt").write_text("frequency onoise_spectrum\n" +
                                               "\n".join(f"{f:.10e} {density:.10e}" for f in freq) + "\n")


def test_noise_known_answer(tmp_path):
    # white current noise through an integrate-and-dump: bandwidth 1 / (2 tint), referred by gm
    write_noise(tmp_path)
    sigma, gm, ratio = ch.noise_estimate(tmp_path, CLEAN_LOG)
    assert gm == pytest.approx(40e-6) and ratio == pytest.approx(1)
    assert sigma == pytest.approx(2e-11 * math.sqrt(1 / (2 * 8e-9)) / 40e-6, rel=0.02)


@pytest.mark.parametrize("gm1, gm2", [(15e-6, 38e-6), (38e-6, 15e-6)])
def test_noise_unbalanced_pair_uses_mean_gm(tmp_path, gm1, gm2):
    # a pair with one device at a tenth of its width is still measured, both orders
    write_noise(tmp_path, gm1=gm1, gm2=gm2)
    sigma, gm, ratio = ch.noise_estimate(tmp_path, CLEAN_LOG)
    assert gm == pytest.approx(26.5e-6) and ratio == pytest.approx(gm2 / gm1)
    assert sigma == pytest.approx(2e-11 * math.sqrt(1 / (2 * 8e-9)) / 26.5e-6, rel=0.02)


@pytest.mark.parametrize("field, value", [("vtail_op", 0.68), ("gdsp", 20e-6), ("gdsn", 20e-6)])
def test_noise_bad_held_point_fails(tmp_path, field, value):
    write_noise(tmp_path, gm2=30e-6)
    text = (tmp_path / "noise_point.txt").read_text().splitlines()
    names, values = text[0].split(), text[1].split()
    values[names.index(field)] = f"{value:.6e}"
    (tmp_path / "noise_point.txt").write_text(" ".join(names) + "\n" + " ".join(values) + "\n")
    with pytest.raises(ch.CharacterizeError):
        ch.noise_estimate(tmp_path, CLEAN_LOG)


def test_noise_transient_operating_point_fails(tmp_path):
    write_noise(tmp_path)
    with pytest.raises(ch.CharacterizeError):
        ch.noise_estimate(tmp_path, CLEAN_LOG + "Note: Transient op started\n")


def test_noise_missing_file_fails(tmp_path):
    write_noise(tmp_path)
    (tmp_path / "noise_spectrum.txt").unlink()
    with pytest.raises(ch.CharacterizeError):
        ch.noise_estimate(tmp_path, CLEAN_LOG)


# PARAMETER FILE

def full_params():
    params = {key: [0.5] * count for key, count in ch.PARAM_KEYS}
    params["corner"] = "slow_cold"
    params["gate_v"] = ch.GATE_V
    params["offset_v"] = [1.25e-3, -2e-3, 3e-3, 4e-3]
    return params


def test_params_round_trip(tmp_path):
    path = tmp_path / "model.params"
    path.write_text(ch.format_params(full_params()))
    back = ch.read_params(path)
    assert back["corner"] == "slow_cold"
    assert back["offset_v"] == [1.25e-3, -2e-3, 3e-3, 4e-3]
    assert back["gate_v"] == list(ch.GATE_V)
    assert set(back) == {key for key, _ in ch.PARAM_KEYS}


@pytest.mark.parametrize("change", ["drop", "short", "nan"])
def test_params_incomplete_fails(change):
    params = full_params()
    if change == "drop":
        del params["noise_v"]
    elif change == "short":
        params["held_n_v"] = [0.0] * 20
    else:
        params["cmp_regen_s"] = float("nan")
    with pytest.raises(ch.CharacterizeError):
        ch.format_params(params)


@pytest.mark.parametrize("edit", [lambda text: text.replace("noise_v 0.5\n", ""),
                                  lambda text: text.replace("noise_v 0.5", "noise_v 0.5 0.5"),
                                  lambda text: text.replace("noise_v 0.5", "noise_v 0,5"),
                                  lambda text: text + "noise_v 0.5\n"])
def test_params_garbled_file_fails(tmp_path, edit):
    path = tmp_path / "model.params"
    path.write_text(edit(ch.format_params(full_params())))
    with pytest.raises(ch.CharacterizeError):
        ch.read_params(path)


# FOUR-SLOT CODES

def slots_result(antennas=(0, 1, 2, 3), codes=(964, 64, 603, 380)):
    kept = [{"sample": k * 1e-5, "antenna": antenna, "code": code, "tag": antenna}
            for k, (antenna, code) in enumerate(zip(antennas, codes))]
    return {"kept": kept, "code_error_lsb": 3.0, "tag_errors": 0.0, "sequence_errors": 0.0}


def test_codes_file(tmp_path):
    path = tmp_path / "codes.txt"
    figures = ch.write_codes(path, slots_result())
    lines = [line for line in path.read_text().splitlines() if not line.startswith("#")]
    words = [dict(word.split("=") for word in line.split()) for line in lines]
    assert [(int(w["antenna"]), int(w["tag"]), int(w["code"])) for w in words] == \
           [(0, 0, 964), (1, 1, 64), (2, 2, 603), (3, 3, 380)]
    assert figures["code_ant2"] == 603


@pytest.mark.parametrize("result", [slots_result(antennas=(0, 1, 2)), slots_result(antennas=(0, None, 2, 3))])
def test_codes_missing_fail(tmp_path, result):
    with pytest.raises(ch.CharacterizeError):
        ch.write_codes(tmp_path / "codes.txt", result)


# DECKS

def test_slots4_deck_is_complete(tmp_path):
    title, body = ch.slots4_deck(tmp_path)
    assert title == (ROOT / "benches" / "slots4.sp").read_text().splitlines()[0]
    assert "$ROOT" not in body and "$ROOT" not in (tmp_path / "ortolan_slot.spice").read_text()
    includes = re.findall(r"^\.include (\S+)", body, re.MULTILINE)
    assert str(ROOT / "spice" / "sar_core.spice") in includes
    assert str(tmp_path / "ortolan_slot.spice") in includes
    assert all(os.path.isabs(path) and os.path.exists(path) for path in includes)
    assert "wrdata slots4.txt" in body and not re.search(r"^\.end\s*$", body, re.MULTILINE)


class FakeSetting:
    vdd, vref = 1.2, 0.8


ORDER = ("sample_tg", "sample_tg", "cdac", "cdac_driver", "comparator", "sr_latch", "late_join")


def block_order(deck):
    """Cells of the project in the order of their instance lines, sar_core counting as its own order."""
    cells = []
    for line in re.sub(r"\n\+", " ", deck).splitlines():
        words = line.split()
        if not words or not words[0].lower().startswith("x"):
            continue
        cell = words[-1] if "=" not in words[-1] else next(w for w in reversed(words) if "=" not in w)
        if cell == "sar_core":
            cells += list(ORDER)
        elif cell in ORDER:
            cells.append(cell)
    return cells


@pytest.mark.parametrize("deck", [
    ch.ron_deck(), ch.held_deck(), ch.array_deck(), ch.late_deck(),
    ch.core_deck(1.2), ch.dac_deck(),
    ch.offset_deck(FakeSetting(), {"p": 8.4e-12, "n": 8.4e-12}),
    ch.noise_deck(FakeSetting(), {"p": 8.4e-12, "n": 8.4e-12}, 1e-3),
])
def test_decks_keep_the_converter_draw_order(deck):
    # The sample's draws follow the instance order, so each deck's blocks must appear in
    # sar_core's order, and every block before the one under test must be present.
    cells = block_order(deck)
    assert cells, "the deck instantiates none of the project's blocks"
    assert cells == list(ORDER[:len(cells)])


def test_decks_analyse_inside_control_only():
    for deck in (ch.held_deck(), ch.offset_deck(FakeSetting(), {"p": 8e-12, "n": 8e-12})):
        outside = deck.split(".control")[0]
        assert not re.search(r"^\s*\.(tran|ac|dc|noise|op)\b", outside, re.MULTILINE | re.IGNORECASE)


# RUNS THROUGH NGSPICE

def setting_in(folder, seed=""):
    (folder / "header.spice").write_text("* no models\n")
    (folder / "cells.spice").write_text("* no cells\n")
    return ch.Setting({"SIGNOFF_DIR": str(folder), "SIGNOFF_HEADER": str(folder / "header.spice"),
                       "SIGNOFF_NETLIST": str(folder / "cells.spice"), "SIGNOFF_CORNER": "tt",
                       "SIGNOFF_VDD": "1.2", "SIGNOFF_TEMP": "27", "SIGNOFF_VREF": "0.8", "SIGNOFF_SEED": seed})


def test_setting_reads_seed(tmp_path):
    assert setting_in(tmp_path).seed == 0
    assert setting_in(tmp_path, "7").seed == 7


def test_setting_outside_signoff_fails(tmp_path):
    with pytest.raises(ch.CharacterizeError):
        ch.Setting({"SIGNOFF_DIR": str(tmp_path)})


RC_BODY = """vs a 0 pulse(0 1 1n 0.1n 0.1n 50n 100n)
r1 a b 1k
c1 b 0 1p
.control
tran 0.01n 20n
let settled = {miss}
meas tran settled find v(b) at={at}
echo "settled $&settled"
quit
.endc"""


def test_run_deck_reads_a_real_run(tmp_path):
    setting = setting_in(tmp_path)
    log = ch.run_deck(setting, "rc", "rc step", RC_BODY.format(miss=ch.MISS, at="6n"))
    value = ch.echoed_rows(log, "settled", 1)[0][0]
    assert value == pytest.approx(1 - math.exp(-5), abs=2e-3)
    assert (tmp_path / "rc.sp").read_text().splitlines()[:3] == [
        "rc step", f".include {tmp_path / 'header.spice'}", f".include {tmp_path / 'cells.spice'}"]


def test_run_deck_failed_measure_fails(tmp_path):
    with pytest.raises(ch.CharacterizeError):
        ch.run_deck(setting_in(tmp_path), "rc", "rc step", RC_BODY.format(miss=ch.MISS, at="60n"))


def test_run_deck_refuses_a_title_that_reads_as_a_fault(tmp_path):
    with pytest.raises(ch.CharacterizeError):
        ch.run_deck(setting_in(tmp_path), "rc", "rc step error", RC_BODY.format(miss=ch.MISS, at="6n"))
    assert not (tmp_path / "rc.sp").exists()


def test_main_usage_and_missing_environment(tmp_path):
    environment = {key: value for key, value in os.environ.items() if not key.startswith("SIGNOFF_")}
    usage = subprocess.run([sys.executable, str(SCRIPT)], env=environment, capture_output=True, text=True)
    assert usage.returncode == 2
    outside = subprocess.run([sys.executable, str(SCRIPT), str(tmp_path / "model.params")], env=environment,
                             capture_output=True, text=True)
    assert outside.returncode == 1 and not (tmp_path / "model.params").exists()


# SEARCH OF THE OFFSET DECK, ON A BEHAVIOURAL COMPARATOR

IDEAL_COMPARATOR = """vsourcep sourcep 0 dc 0.6
vsourcen sourcen 0 dc 0.6
rplate_p sourcep top_p 1k
rplate_n sourcen top_n 1k
vlogic_clock cmp_clk 0 pwl(0 1.2 10n 1.2 10.2n 0)
bcmp cmp 0 v = (v(cmp_clk) < 0.6) && (v(top_p) - v(top_n) > {offset}) ? 1.2 : 0
boutp outp 0 v = v(cmp)
boutn outn 0 v = 1.2 - v(cmp)
"""


def ideal_search(folder, offset):
    """The offset deck's own control block, run on a comparator whose offset is an expression of the common mode."""
    deck = ch.offset_deck(FakeSetting(), {"p": 8e-12, "n": 8e-12})
    control = deck[deck.index(".save"):]
    circuit = IDEAL_COMPARATOR.format(offset=offset)
    return ch.run_deck(setting_in(folder), "search", "offset search on an ideal comparator", circuit + control)


@pytest.mark.parametrize("offset, expected", [
    ("1m + 0.01 * (0.6 - (v(top_p) + v(top_n)) / 2)", [1e-3, 3e-3, 4e-3, 5e-3]),
    ("-0.19 - 0.3 * (0.6 - (v(top_p) + v(top_n)) / 2)", [-0.19, -0.25, -0.28, -0.31]),
    ("0.45", [0.45] * 4),
])
def test_deck_search_finds_the_offset(tmp_path, offset, expected):
    rows = ch.printed_rows(ideal_search(tmp_path, offset), *ch.PASS_NAMES)
    assert ch.offsets_from_passes(rows) == pytest.approx(expected, abs=ch.RESOLUTION / 2)
    assert len(rows) < 4 * ch.SEARCH_PASSES


def test_deck_search_beyond_its_range_fails(tmp_path):
    log = ideal_search(tmp_path, "-0.6")
    with pytest.raises(ch.CharacterizeError):
        ch.offsets_from_passes(ch.printed_rows(log, *ch.PASS_NAMES))
