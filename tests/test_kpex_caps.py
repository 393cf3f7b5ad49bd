import os
import sys

import pytest

HERE = os.path.dirname(os.path.abspath(__file__))
sys.path.insert(0, os.path.join(HERE, "..", "layout"))

import kpex_caps  # noqa: E402

HEADER = "Device;Net1;Net2;Capacitance [fF];Resistance [Ω]\n"

# The pairs of top_p come in kpex's sorted order and reversed, with unequal values, so a reader
# that keeps one order only, or the last row of a pair, gives other sums.
NETLIST = HEADER + (
    "C1;VSUBS;avss;70.0;\n"
    "C2;VSUBS;top_p;17.5;\n"
    "C3;top_p;VSUBS;0.25;\n"
    "C4;avss;top_p;31.0;\n"
    "C5;top_p;avss;0.75;\n"
    "C6;botp[8];top_p;4190.0;\n"
    "C7;top_n;top_p;0.125;\n"
    "C8;top_p;top_n;2.0;\n"
    "C9;avss;top_n;12.0;\n"
    "R1;top_p;top_p_1;;15.0\n"
)


def write(tmp_path, text):
    path = tmp_path / "cell_k25d_pex_netlist.csv"
    path.write_text(text, encoding="utf-8")
    return path


def test_pairs_sum_both_orders(tmp_path):
    pairs, nets = kpex_caps.read_pairs(write(tmp_path, NETLIST))
    assert kpex_caps.coupling(pairs, "top_p", "avss") == pytest.approx(31.75)
    assert kpex_caps.coupling(pairs, "VSUBS", "top_p") == pytest.approx(17.75)
    assert kpex_caps.coupling(pairs, "top_n", "top_p") == pytest.approx(2.125)
    assert kpex_caps.coupling(pairs, "top_n", "VSUBS") == 0.0
    assert "top_p_1" not in nets


def test_summary_rows(tmp_path):
    pairs, _ = kpex_caps.read_pairs(write(tmp_path, NETLIST))
    top_p, top_n = kpex_caps.summary(pairs, ["top_p", "top_n"], ["avss", "VSUBS"])
    assert top_p["fixed"] == pytest.approx(49.5)
    assert top_p["all"] == pytest.approx(49.5 + 2.125 + 4190.0)
    assert top_n["avss"] == pytest.approx(12.0)
    assert top_n["VSUBS"] == 0.0
    assert top_n["top_p"] == pytest.approx(2.125)
    assert top_n["fixed"] == pytest.approx(12.0)


def test_neighbours_largest_first(tmp_path):
    pairs, _ = kpex_caps.read_pairs(write(tmp_path, NETLIST))
    names = [name for name, _ in kpex_caps.neighbours(pairs, "top_p")]
    assert names == ["botp[8]", "avss", "VSUBS", "top_n"]


def test_main_prints_table(tmp_path, capsys):
    path = write(tmp_path, NETLIST)
    assert kpex_caps.main([str(path), "top_p", "top_n"]) == 0
    out = capsys.readouterr().out
    assert "| top_p | 31.750 | 17.750 |  | 2.125 | 49.500 | 4241.625 |" in out
    assert "| top_n | 12.000 | 0.000 | 2.125 |  | 12.000 | 14.125 |" in out


@pytest.mark.parametrize("text, message", [
    ("", "first line"),
    ("Device,Net1,Net2,Capacitance\nC1,a,b,1.0\n", "first line"),
    (HEADER, "no capacitance"),
    (HEADER + "C1;avss;top_p;1.0f;\n", "no number"),
    (HEADER + "C1;avss;top_p\n", "not a row"),
    (HEADER + "C1;;top_p;1.0;\n", "not a row"),
    (HEADER + "C1;avss;top_p;;\n", "no number"),
])
def test_garbled_netlist_fails(tmp_path, text, message):
    with pytest.raises(kpex_caps.NetlistError, match=message):
        kpex_caps.read_pairs(write(tmp_path, text))


def test_missing_netlist_fails(tmp_path, capsys):
    assert kpex_caps.main([str(tmp_path / "absent.csv"), "top_p"]) == 1
    assert "no such netlist" in capsys.readouterr().err


def test_unknown_net_fails(tmp_path, capsys):
    path = write(tmp_path, NETLIST)
    assert kpex_caps.main([str(path), "top_q"]) == 1
    assert "no net named top_q" in capsys.readouterr().err
    assert kpex_caps.main([str(path), "top_p", "--fixed", "avss,substrate"]) == 1
    assert "no net named substrate" in capsys.readouterr().err
