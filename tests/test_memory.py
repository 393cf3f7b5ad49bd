import os
import subprocess
import sys
from pathlib import Path

import pytest

sys.path.insert(0, str(Path(__file__).resolve().parents[1] / "benches"))
import memory  # noqa: E402

SCRIPT = Path(__file__).resolve().parents[1] / "benches" / "memory.py"


def write(folder, text):
    path = folder / "memory_samples.txt"
    path.write_text(text)
    return path


def run(folder):
    environment = dict(os.environ, SIGNOFF_DIR=str(folder))
    return subprocess.run([sys.executable, str(SCRIPT)], env=environment,
                          capture_output=True, text=True)


def test_known_answer(tmp_path):
    path = write(tmp_path, "after_zero 0.0010\nafter_positive 0.0014\nafter_negative 0.00055\n")
    figures = memory.memory_figures(memory.read_samples(path))
    assert figures["memory_pos_mv"] == pytest.approx(0.40, abs=1e-9)
    assert figures["memory_neg_mv"] == pytest.approx(0.45, abs=1e-9)
    assert figures["memory_mv"] == pytest.approx(0.45, abs=1e-9)


@pytest.mark.parametrize("positive, negative, worst", [
    (0.0012, 0.0, 1.2),    # positive side larger
    (0.0003, -0.0007, 0.7),  # negative side larger and negative
])
def test_worst_in_both_orders(tmp_path, positive, negative, worst):
    path = write(tmp_path, f"after_zero 0\nafter_positive {positive}\nafter_negative {negative}\n")
    figures = memory.memory_figures(memory.read_samples(path))
    assert figures["memory_mv"] == pytest.approx(worst, abs=1e-9)
    assert figures["memory_pos_mv"] >= 0 and figures["memory_neg_mv"] >= 0


def test_script_prints_figures(tmp_path):
    write(tmp_path, "after_zero -0.0002\nafter_positive -0.0006\nafter_negative 0.0001\n")
    result = run(tmp_path)
    assert result.returncode == 0
    printed = dict(line.split(" = ") for line in result.stdout.splitlines())
    assert float(printed["memory_pos_mv"]) == pytest.approx(0.4, rel=1e-3)
    assert float(printed["memory_neg_mv"]) == pytest.approx(0.3, rel=1e-3)
    assert float(printed["memory_mv"]) == pytest.approx(0.4, rel=1e-3)


@pytest.mark.parametrize("text", [
    "after_zero 0\nafter_positive 0.001\n",
    "after_zero 0\nafter_positive nan\nafter_negative 0\n",
    "after_zero 0\nafter_positive 1e-3 extra\nafter_negative 0\n",
    "after_zero zero\nafter_positive 0\nafter_negative 0\n",
])
def test_garbled_input_fails(tmp_path, text):
    write(tmp_path, text)
    assert run(tmp_path).returncode != 0


def test_missing_file_fails(tmp_path):
    assert run(tmp_path).returncode != 0
