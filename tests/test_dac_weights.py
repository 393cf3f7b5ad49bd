import os
import subprocess
import sys
from pathlib import Path

import pytest

sys.path.insert(0, str(Path(__file__).resolve().parents[1] / "benches"))
import dac_weights  # noqa: E402

SCRIPT = Path(__file__).resolve().parents[1] / "benches" / "dac_weights.py"
UNIT = 16e-15
TOTAL = 8.3e-12


def ideal_weights(scale=1.0):
    return {(side, bit): scale * 2 ** bit for side in ("p", "n") for bit in range(9)}


def couplings(unit_counts=None, avss=2e-15, cpn=0.0, cross=None):
    """A capacitance matrix as the deck prints it, with the same total on both top plates."""
    unit_counts = unit_counts or {}
    cross = cross or {}
    values = {}
    for side, other in (("p", "n"), ("n", "p")):
        values[(side, f"vt{side}")] = TOTAL
        values[(side, f"vt{other}")] = cpn
        values[(side, "vss")] = avss
        for bit in range(9):
            values[(side, f"vb{side}{bit}")] = unit_counts.get((side, bit), 2 ** bit) * UNIT
            values[(side, f"vb{other}{bit}")] = cross.get((side, bit), 0.0)
    return values


def grounded(values, side):
    return values[(side, f"vt{side}")] - sum(value for (driven, source), value in values.items()
                                             if driven == side and source != f"vt{side}")


def write(folder, values):
    lines = ["# port farads"] + [f"{side} {source} {value:.9e}" for (side, source), value in values.items()]
    (folder / "dac_weights.txt").write_text("\n".join(lines) + "\n")


def run(folder):
    environment = dict(os.environ, SIGNOFF_DIR=str(folder))
    return subprocess.run([sys.executable, str(SCRIPT)], env=environment,
                          capture_output=True, text=True)


# TRANSFER
def test_ideal_weights_give_no_dnl():
    dnl, lsb = dac_weights.dnl_codes(ideal_weights(0.37))
    assert len(dnl) == 1022
    assert lsb == pytest.approx(0.37, rel=1e-12)
    assert max(abs(value) for value in dnl) < 1e-9


@pytest.mark.parametrize("side, code", [("p", 512 - 1), ("n", 511 - 1)])
@pytest.mark.parametrize("error", [0.5, -0.5])
def test_msb_error_lands_on_one_code_with_its_sign(side, code, error):
    weights = ideal_weights()
    weights[(side, 8)] += error
    dnl, lsb = dac_weights.dnl_codes(weights)
    # Only the code next to mid-scale on that side takes the error.
    assert dnl[code] == pytest.approx((1 + error) / lsb - 1, abs=1e-9)
    assert dnl[code] == pytest.approx(error, abs=2e-3)
    others = [value for index, value in enumerate(dnl) if index != code]
    assert max(abs(value) for value in others) < 1e-3


def test_large_bit_gives_missing_code():
    weights = ideal_weights()
    weights[("p", 3)] -= 1.5
    dnl, _ = dac_weights.dnl_codes(weights)
    assert min(dnl) == pytest.approx(-1.0, abs=1e-9)


@pytest.mark.parametrize("first, second, worst", [
    (0.3, -0.6, 0.6),   # negative error larger
    (-0.3, 0.6, 0.6),   # positive error larger
    (0.6, -0.3, 0.6),
])
def test_worst_dnl_in_both_orders(first, second, worst):
    values = couplings({("p", 8): 256 + first, ("n", 8): 256 + second})
    result = dac_weights.figures(values)
    assert result["dnl_lsb"] == pytest.approx(worst, abs=3e-3)


# WEIGHTS AND PARASITICS
def test_weight_errors_against_end_point_lsb():
    result = dac_weights.figures(couplings({("p", 2): 4.2, ("n", 6): 63.9}))
    lsb = (511.2 + 510.9) / 1022
    assert result["weight_error_p2_lsb"] == pytest.approx(4.2 / lsb - 4, abs=1e-9)
    assert result["weight_error_n6_lsb"] == pytest.approx(63.9 / lsb - 64, abs=1e-9)
    assert result["weight_error_p8_lsb"] == pytest.approx(256 / lsb - 256, abs=1e-9)


@pytest.mark.parametrize("positive, negative, worst", [
    (0.2, -0.1, "p"),   # positive error larger
    (0.1, -0.3, "n"),   # negative error larger
])
def test_worst_weight_error_in_both_orders(positive, negative, worst):
    result = dac_weights.figures(couplings({("p", 2): 4 + positive, ("n", 6): 64 + negative}))
    lsb = (511 + positive + 511 + negative) / 1022
    expected = {"p": (4 + positive) / lsb - 4, "n": abs((64 + negative) / lsb - 64)}
    assert result["weight_error_lsb"] == pytest.approx(expected[worst], abs=1e-9)
    assert result["weight_error_lsb"] > 0.15


def test_fixed_net_capacitance_is_avss_and_grounded_alike():
    values = couplings({("p", 2): 4.2}, avss=2e-15)
    values[("n", "vss")] = 3e-15
    values[("p", "vtp")] += 0.5e-15  # grounded by the extraction, on P alone
    result = dac_weights.figures(values)
    assert result["cp_gnd_p_ff"] == pytest.approx(2.0 + 0.5 + grounded(couplings({("p", 2): 4.2}), "p") * 1e15, rel=1e-9)
    assert result["cp_gnd_n_ff"] == pytest.approx(3.0 + grounded(values, "n") * 1e15, rel=1e-9)
    assert result["cp_gnd_p_ff"] != pytest.approx(result["cp_gnd_n_ff"])


@pytest.mark.parametrize("heavier, lighter", [("p", "n"), ("n", "p")])
def test_gain_term_counts_the_coupling_twice_on_the_heavier_side(heavier, lighter):
    values = couplings(cpn=3e-15, avss=2e-15)
    values[(heavier, "vss")] += 5e-15
    values[(heavier, f"vt{heavier}")] += 5e-15
    result = dac_weights.figures(values)
    assert result[f"cp_gnd_{heavier}_ff"] - result[f"cp_gnd_{lighter}_ff"] == pytest.approx(5.0, rel=1e-6)
    assert result["cp_gain_ff"] == pytest.approx(result[f"cp_gnd_{heavier}_ff"] + 6.0, rel=1e-9)


def test_coupled_top_plates_attenuate_the_step():
    coupled = couplings(cpn=10e-15)
    weights, _, cpn, _ = dac_weights.array_figures(coupled)
    assert cpn == pytest.approx(10e-15)
    # Both plates float, so the other plate follows and the differential step
    # is the bit over the total plus Cpn.
    assert weights[("p", 8)] == pytest.approx(256 * UNIT / (TOTAL + 10e-15), rel=1e-12)
    assert weights[("n", 0)] == pytest.approx(UNIT / (TOTAL + 10e-15), rel=1e-12)


@pytest.mark.parametrize("cross, worst", [
    ({("p", 3): 0.2e-15, ("n", 5): 0.4e-15}, 0.4),
    ({("p", 3): 0.4e-15, ("n", 5): 0.2e-15}, 0.4),
])
def test_cross_coupling_worst_in_both_orders(cross, worst):
    result = dac_weights.figures(couplings(cross=cross))
    assert result["cross_ff"] == pytest.approx(worst, abs=1e-9)


# SCRIPT
def test_script_prints_figures(tmp_path):
    write(tmp_path, couplings({("p", 8): 256.5}))
    result = run(tmp_path)
    assert result.returncode == 0, result.stderr
    printed = dict(line.split(" = ") for line in result.stdout.splitlines())
    assert float(printed["dnl_lsb"]) == pytest.approx(0.5, abs=3e-3)
    lsb = (511.5 + 511) / 1022
    assert float(printed["weight_error_p8_lsb"]) == pytest.approx(256.5 / lsb - 256, abs=1e-3)
    assert float(printed["cpn_ff"]) == 0.0


def garbled(text_change):
    def change(folder):
        write(folder, couplings())
        path = folder / "dac_weights.txt"
        path.write_text(text_change(path.read_text()))
    return change


@pytest.mark.parametrize("damage", [
    garbled(lambda text: text.replace("p vbp8", "p vbq8")),
    garbled(lambda text: "\n".join(line for line in text.splitlines() if not line.startswith("n vss"))),
    garbled(lambda text: text.replace("n vbn3 ", "n vbn3 nan #")),
    garbled(lambda text: text.replace("p vtp ", "p vtp -")),
    garbled(lambda text: text + "p vbp1\n"),
    garbled(lambda text: ""),
])
def test_garbled_input_fails(tmp_path, damage):
    damage(tmp_path)
    result = run(tmp_path)
    assert result.returncode != 0
    assert "dnl_lsb" not in result.stdout


def test_missing_file_fails(tmp_path):
    result = run(tmp_path)
    assert result.returncode != 0
    assert result.stdout == ""
