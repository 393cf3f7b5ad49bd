import os
import subprocess
import sys

import pytest

HERE = os.path.dirname(os.path.abspath(__file__))
sys.path.insert(0, os.path.join(HERE, "..", "benches"))

import worst_case  # noqa: E402
from worst_case import FigureError  # noqa: E402

SCRIPT = os.path.join(HERE, "..", "benches", "worst_case.py")


def test_values_are_read_from_print_and_echo_lines():
    text = "offset_mv = -4.6e-02\nrise_ns = 85.4\nlevel 0.6: cp 1\nfall_ns            =  7.2e+01\n"
    assert worst_case.read_values(text) == {"offset_mv": -0.046, "rise_ns": 85.4, "fall_ns": 72.0}


def test_garbled_value_fails():
    with pytest.raises(FigureError):
        worst_case.read_values("rise_ns = nan\n")
    with pytest.raises(FigureError):
        worst_case.read_values("rise_ns = 12ns\n")


@pytest.mark.parametrize("rise, fall", [(85.4, 40.0), (40.0, 85.4)])
def test_decision_is_the_slower_in_either_order(rise, fall):
    values = {"rise_ns": rise, "fall_ns": fall, "decision_errors": 0, "opposite_taken": 1}
    assert worst_case.decision(values)["decision_ns"] == 85.4


def test_wrong_decision_is_a_miss_however_fast():
    values = {"rise_ns": 10.0, "fall_ns": 12.0, "decision_errors": 1, "opposite_taken": 1}
    assert worst_case.decision(values)["decision_ns"] == worst_case.MISSED_DECISION_NS


def test_untested_opposite_decision_is_a_miss():
    values = {"rise_ns": 10.0, "fall_ns": 12.0, "decision_errors": 0, "opposite_taken": 0}
    assert worst_case.decision(values)["decision_ns"] == worst_case.MISSED_DECISION_NS


def test_decision_without_a_case_fails():
    with pytest.raises(FigureError):
        worst_case.decision({"rise_ns": 10.0, "decision_errors": 0, "opposite_taken": 1})


@pytest.mark.parametrize("first, last", [(0.28, -0.1), (-0.1, -0.28)])
def test_injection_is_the_largest_magnitude_of_either_sign(first, last):
    values = {"injection_961_lsb": first, "injection_67_lsb": 0.05, "injection_602_lsb": -0.02, "injection_381_lsb": last}
    assert worst_case.injection(values)["injection_lsb"] == pytest.approx(0.28)


def test_injection_needs_all_four_codes():
    with pytest.raises(FigureError):
        worst_case.injection({"injection_961_lsb": 0.1, "injection_67_lsb": 0.1, "injection_602_lsb": 0.1})


def topplate_values(p600, n600, p200, n200, full_scale=8176.0):
    return {"c_samp_p_600_ff": p600, "c_samp_n_600_ff": n600, "c_samp_p_200_ff": p200, "c_samp_n_200_ff": n200,
            "full_scale_p_600_ff": full_scale, "full_scale_n_600_ff": full_scale,
            "full_scale_p_200_ff": full_scale, "full_scale_n_200_ff": full_scale}


@pytest.mark.parametrize("values", [(8210.0, 8200.0, 8205.0, 8190.0), (8190.0, 8205.0, 8200.0, 8210.0)])
def test_topplate_takes_the_larger_side_and_level(values):
    figures = worst_case.topplate(topplate_values(*values))
    ideal = 8176.0 * 512 / 511
    assert figures["c_samp_ff"] == 8210.0
    assert figures["gain_error_pct"] == pytest.approx(100 * (8210.0 / ideal - 1))


def test_topplate_ideal_converter_has_no_gain_error():
    # 511 switched units and a sampled top plate of 512 units
    figures = worst_case.topplate(topplate_values(512.0, 512.0, 512.0, 512.0, full_scale=511.0))
    assert figures["gain_error_pct"] == pytest.approx(0.0, abs=1e-12)


@pytest.mark.parametrize("values", [(8180.0, 8100.0, 8185.0, 8190.0), (8190.0, 8185.0, 8100.0, 8180.0)])
def test_topplate_worst_is_the_larger_magnitude_and_keeps_its_sign(values):
    figures = worst_case.topplate(topplate_values(*values))
    ideal = 8176.0 * 512 / 511
    assert figures["gain_error_signed_pct"] == pytest.approx(100 * (8100.0 / ideal - 1))
    assert figures["gain_error_pct"] == pytest.approx(-figures["gain_error_signed_pct"])
    assert figures["gain_error_pct"] > 0


def test_topplate_needs_every_side_and_level():
    values = topplate_values(8200.0, 8200.0, 8200.0, 8200.0)
    del values["full_scale_n_200_ff"]
    with pytest.raises(worst_case.FigureError):
        worst_case.topplate(values)


def test_script_prints_figures_from_the_run_log(tmp_path):
    (tmp_path / "run.log").write_text("rise_ns = 17.8\nfall_ns = 12.0\ndecision_errors = 0\nopposite_taken = 1\n")
    done = subprocess.run([sys.executable, SCRIPT, "decision"], capture_output=True, text=True,
                          env=os.environ | {"SIGNOFF_DIR": str(tmp_path)})
    assert done.returncode == 0, done.stderr
    assert done.stdout.strip() == "decision_ns = 17.8"


def test_script_fails_without_a_log(tmp_path):
    done = subprocess.run([sys.executable, SCRIPT, "injection"], capture_output=True, text=True,
                          env=os.environ | {"SIGNOFF_DIR": str(tmp_path)})
    assert done.returncode == 1


def test_script_refuses_an_unknown_bench(tmp_path):
    done = subprocess.run([sys.executable, SCRIPT, "memory"], capture_output=True, text=True,
                          env=os.environ | {"SIGNOFF_DIR": str(tmp_path)})
    assert done.returncode == 2
