import math
import subprocess
import sys
from pathlib import Path

import numpy as np
import pytest

sys.path.insert(0, str(Path(__file__).resolve().parents[1] / "benches"))
import comparator_noise as cn  # noqa: E402

BOLTZMANN = 1.380649e-23
KELVIN = 300.15

HELD_NODE_DECK = """resistor-fed held node
.param res=100k
vs a 0 dc 0 ac 1
r1 a h {res}
vh h 0 0
hs out 0 vh 1
.control
set wr_singlescale
set wr_vecnames
noise v(out) vs dec 40 1k 1T
setplot noise1
wrdata noise_spectrum.txt onoise_spectrum
.endc
.end
"""


def write_point(folder, **changes):
    point = dict(tint=10e-9, vtail_tran=0.72, vtail_op=0.721, gmp=100e-6, gmn=100e-6, gdsp=5e-6, gdsn=5e-6)
    point.update(changes)
    names = ["avdd"] + list(point)
    values = [1.2] + list(point.values())
    (folder / "noise_point.txt").write_text(" ".join(names) + "\n" + " ".join(f"{v:.10e}" for v in values) + "\n")


def write_white(folder, density):
    freq = np.logspace(3, 12, 361)
    rows = "\n".join(f"{f:.10e} {density:.10e}" for f in freq)
    (folder / "noise_spectrum.txt").write_text("frequency onoise_spectrum\n" + rows + "\n")


def test_held_resistor_through_ngspice(tmp_path):
    # KNOWN ANSWER: 4kT/R into the held node, noise bandwidth 1 / (2 tint), referred by gm
    (tmp_path / "held.sp").write_text(HELD_NODE_DECK)
    subprocess.run(["ngspice", "-b", "held.sp"], cwd=tmp_path, check=True, capture_output=True)
    spectrum = cn.read_table(tmp_path / "noise_spectrum.txt")
    tint, gm, res = 10e-9, 100e-6, 100e3
    expected = math.sqrt(4 * BOLTZMANN * KELVIN / res / (2 * tint)) / gm
    got = cn.input_noise(spectrum["frequency"], spectrum["onoise_spectrum"], tint, gm)
    assert got == pytest.approx(expected, rel=0.02)
    assert expected == pytest.approx(28.8e-6, rel=0.01)


def test_white_noise_bandwidth():
    freq = np.logspace(3, 12, 361)
    got = cn.integrated_noise(freq, np.full_like(freq, 1e-12), 5e-9)
    assert got == pytest.approx(1e-12 / math.sqrt(2 * 5e-9), rel=0.02)


def test_main_prints_estimate(tmp_path, capsys):
    write_point(tmp_path)
    write_white(tmp_path, 2e-12)
    (tmp_path / "run.log").write_text("No. of Data Rows : 1\n")
    cn.main(str(tmp_path))
    out = capsys.readouterr().out
    value = float(out.split("noise_mv =")[1].split()[0])
    assert value == pytest.approx(2e-12 / math.sqrt(2 * 10e-9) / 100e-6 * 1e3, rel=0.02)


@pytest.mark.parametrize("first,second", [(100e-6, 90e-6), (90e-6, 100e-6)])
def test_unequal_gm_fails(tmp_path, first, second):
    write_point(tmp_path, gmp=first, gmn=second)
    write_white(tmp_path, 2e-12)
    (tmp_path / "run.log").write_text("")
    with pytest.raises(cn.NoiseError, match="differs"):
        cn.main(str(tmp_path))


def test_estimate_refers_to_the_mean_gm():
    point = dict(tint=10e-9, vtail_tran=0.72, vtail_op=0.72, gmp=100e-6, gmn=50e-6, gdsp=1e-6, gdsn=1e-6)
    assert cn.check_point(point, matched=False) == pytest.approx(75e-6)


@pytest.mark.parametrize("gdsp,gdsn", [(30e-6, 5e-6), (5e-6, 30e-6)])
def test_triode_fails(tmp_path, gdsp, gdsn):
    write_point(tmp_path, gdsp=gdsp, gdsn=gdsn)
    write_white(tmp_path, 2e-12)
    (tmp_path / "run.log").write_text("")
    with pytest.raises(cn.NoiseError, match="saturation"):
        cn.main(str(tmp_path))


@pytest.mark.parametrize("vtail_op", [0.71, 0.73])
def test_held_point_off_transient_fails(tmp_path, vtail_op):
    write_point(tmp_path, vtail_op=vtail_op)
    write_white(tmp_path, 2e-12)
    (tmp_path / "run.log").write_text("")
    with pytest.raises(cn.NoiseError, match="transient tail"):
        cn.main(str(tmp_path))


def test_transient_operating_point_fails(tmp_path):
    write_point(tmp_path)
    write_white(tmp_path, 2e-12)
    (tmp_path / "run.log").write_text("Note: Transient op started\n")
    with pytest.raises(cn.NoiseError, match="transient"):
        cn.main(str(tmp_path))


def test_missing_and_garbled_input(tmp_path):
    (tmp_path / "run.log").write_text("")
    with pytest.raises(cn.NoiseError, match="missing"):
        cn.main(str(tmp_path))
    write_point(tmp_path)
    (tmp_path / "noise_spectrum.txt").write_text("frequency onoise_spectrum\n1e3 abc\n")
    with pytest.raises(cn.NoiseError, match="garbled"):
        cn.main(str(tmp_path))


def test_command_exits_non_zero(tmp_path):
    result = subprocess.run([sys.executable, str(Path(cn.__file__))], cwd=tmp_path,
                            env={"SIGNOFF_DIR": str(tmp_path), "PATH": "/usr/bin:/bin"}, capture_output=True)
    assert result.returncode != 0
