import math
import os
import sys

import pytest

HERE = os.path.dirname(os.path.abspath(__file__))
sys.path.insert(0, os.path.join(HERE, "..", "model"))
sys.path.insert(0, os.path.join(HERE, "..", "tb"))

import model_bench  # noqa: E402
import parameters  # noqa: E402
import rtl_bench  # noqa: E402
import runs  # noqa: E402

NOMINAL = os.path.join(HERE, "cases", "model_nominal.params")
UNIT = 12.3e-15


def test_nominal_case_reads_whole():
    params = parameters.read(NOMINAL)
    assert params["corner"] == "tt"
    assert params["weight_p_f"][0] == pytest.approx(256 * UNIT)
    assert params["weight_p_f"][-1] == pytest.approx(UNIT)
    assert len(params["gate_v"]) == 21


def test_gain_error_of_the_fixed_capacitance():
    params = parameters.read(NOMINAL)
    # 30 fF of the fixed capacitance join late and one unit terminates the array, so 10 fF are gain error
    assert parameters.gain_error(params) == pytest.approx(10e-15 / (512 * UNIT), rel=1e-6)


def test_gain_error_is_a_magnitude():
    params = parameters.read(NOMINAL)
    params["c_late_p_f"] = [40e-15]
    params["c_late_n_f"] = [35e-15]
    # the sampled plates fall short of 512 units by 0 and 5 fF, and the shortfall is the figure
    assert parameters.gain_error(params) == pytest.approx(5e-15 / (512 * UNIT), rel=1e-6)


def test_tracking_tau_takes_the_larger_ron():
    params = parameters.read(NOMINAL)
    expected = (5000 + 3500) * (512 * UNIT + 10e-15)
    assert parameters.tracking_tau_s(params) == pytest.approx(expected, rel=1e-3)
    params["ron_n_ohm"] = [value * 2 for value in params["ron_n_ohm"]]
    assert parameters.tracking_tau_s(params) == pytest.approx((5000 + 7000) * (512 * UNIT + 10e-15), rel=1e-3)


def test_static_error_counts_offset_of_either_sign():
    params = parameters.read(NOMINAL)
    base = parameters.static_error_lsb(params)
    params["offset_v"] = [0.0, -3.2e-3, 0.0, 0.0]
    assert parameters.static_error_lsb(params) - base == pytest.approx((3.2e-3 - 0.7e-3) / parameters.LSB, rel=1e-6)


def write(tmp_path, text):
    path = tmp_path / "garbled.params"
    path.write_text(text)
    return str(path)


def test_garbled_files_fail(tmp_path):
    lines = open(NOMINAL).read().splitlines()
    with pytest.raises(parameters.ParameterError):
        parameters.read(write(tmp_path, "\n".join(line for line in lines if not line.startswith("noise_v"))))
    with pytest.raises(parameters.ParameterError):
        parameters.read(write(tmp_path, "\n".join(lines + ["noise_v 1e-3"])))
    with pytest.raises(parameters.ParameterError):
        parameters.read(write(tmp_path, "\n".join(line.replace("offset_v 0.5e-3", "offset_v") for line in lines)))
    with pytest.raises(parameters.ParameterError):
        parameters.read(write(tmp_path, "\n".join(line.replace("cpn_f 0", "cpn_f nan") for line in lines)))
    with pytest.raises(parameters.ParameterError):
        parameters.read(str(tmp_path / "absent.params"))


def test_agreement_is_the_largest_difference_in_both_orders():
    transistor = {0: 964, 1: 64, 2: 603, 3: 380}
    assert model_bench.agreement({0: 964, 1: 66, 2: 603, 3: 379}, transistor) == 2
    assert model_bench.agreement({0: 961, 1: 64, 2: 603, 3: 380}, transistor) == 3
    assert model_bench.agreement(transistor, {0: 961, 1: 64, 2: 603, 3: 380}) == 3


def test_bench_figures_need_every_count_and_the_end():
    text = "\n".join(f"{name} = {index}" for index, name in enumerate(rtl_bench.FIGURES)) + "\nx.sv:1: $finish called at 5 (1ps)\n"
    figures = rtl_bench.read_figures(text)
    assert figures["failures"] == len(rtl_bench.FIGURES) - 1 and figures["kept_codes"] == 0
    with pytest.raises(runs.RunError):
        rtl_bench.read_figures(text.replace("tag_failures", "tag_fail"))
    with pytest.raises(runs.RunError):
        rtl_bench.read_figures(text.replace("$finish", "$stop"))


def test_transistor_codes_by_antenna_whatever_their_order(tmp_path):
    codes = runs.read_transistor_codes(os.path.join(HERE, "cases", "model_slots4_codes.txt"))
    assert codes == {0: 964, 1: 64, 2: 603, 3: 380}
    short = tmp_path / "short.txt"
    short.write_text("antenna=0 tag=0 code=964\nantenna=1 tag=1 code=64\n")
    with pytest.raises(runs.RunError):
        runs.read_transistor_codes(str(short))
    garbled = tmp_path / "garbled.txt"
    garbled.write_text("antenna=0 tag=0 code=nine\n")
    with pytest.raises(runs.RunError):
        runs.read_transistor_codes(str(garbled))
    with pytest.raises(runs.RunError):
        runs.read_transistor_codes(str(tmp_path / "absent.txt"))
