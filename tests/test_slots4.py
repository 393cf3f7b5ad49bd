import os
import subprocess
import sys

import numpy as np
import pytest

HERE = os.path.dirname(os.path.abspath(__file__))
sys.path.insert(0, os.path.join(HERE, "..", "benches"))

import slots4  # noqa: E402
from waveforms import WaveformError, read_wrdata  # noqa: E402

PERIOD = 416.7e-9
VDD, VREF = 1.2, 0.8


def run_table(codes=slots4.CODES, tags=None, drop_valid=None, stuck_enables=None, conversions=9,
              iavdd=1e-6, ivref=0.5e-6, idvdd=2e-6):
    """Waveforms of the logic as it should behave, sampled on a 10 ns grid."""
    step = 10e-9
    reset = 2 * PERIOD
    time = np.arange(0, reset + (conversions * 12 + 2) * PERIOD, step)
    cycle = np.floor((time - reset) / PERIOD).astype(int)
    conversion = np.where(cycle >= 0, cycle // 12, -1)
    phase = np.where(cycle >= 0, cycle % 12, -1)

    track = (phase == 0) | (phase == 1) | (cycle < 0)
    antenna = np.where(conversion >= 0, conversion // 2 % 4, 0)
    # the enables rotate at the c3 edge of a kept conversion
    rotated = (conversion % 2 == 1) & (phase >= 3)
    antenna = np.where(rotated, (antenna + 1) % 4, antenna)
    enables = np.zeros((4, time.size), dtype=bool)
    for bit in range(4):
        enables[bit] = antenna == bit
    if stuck_enables is not None:
        window = (conversion == stuck_enables)
        enables[:, window] = True

    valid = np.zeros(time.size, dtype=bool)
    code = np.zeros(time.size, dtype=int)
    tag = np.zeros(time.size, dtype=int)
    for kept in range(1, conversions, 2):
        out = (conversion == kept + 1) & (phase == 0)
        slot = kept // 2 % 4
        if drop_valid != slot:
            valid |= out
        later = conversion >= kept + 1
        code = np.where(later, codes[slot], code)
        tag = np.where(later, slot if tags is None else tags[slot], tag)

    table = {"time": time, "track": VDD * track, "valid": VDD * valid,
             "iavdd": np.full(time.size, iavdd), "ivref": np.full(time.size, ivref), "idvdd": np.full(time.size, idvdd)}
    for bit in range(10):
        table[f"code{bit}"] = VDD * ((code >> bit) & 1)
    for bit in range(2):
        table[f"tag{bit}"] = VDD * ((tag >> bit) & 1)
    for bit in range(4):
        table[f"ant{bit}"] = VDD * enables[bit]
    return table


def test_clean_run_has_no_error():
    result = slots4.analyse(run_table(), VDD, VREF)
    assert result["code_error_lsb"] == 0
    assert result["tag_errors"] == 0
    assert result["sequence_errors"] == 0
    assert result["codes"] == {0: 961, 1: 67, 2: 602, 3: 381}


def test_power_counts_avdd_and_reference_at_their_own_voltages():
    result = slots4.analyse(run_table(iavdd=1e-6, ivref=0.5e-6, idvdd=2e-6), VDD, VREF)
    assert result["analog_power_uw"] == pytest.approx(1.2 + 0.4, rel=1e-6)
    assert result["avdd_power_uw"] == pytest.approx(1.2, rel=1e-6)
    assert result["reference_power_uw"] == pytest.approx(0.4, rel=1e-6)
    assert result["digital_power_uw"] == pytest.approx(2.4, rel=1e-6)


@pytest.mark.parametrize("codes", [(961, 69, 602, 378), (958, 67, 604, 381)])
def test_worst_code_error_in_either_order(codes):
    result = slots4.analyse(run_table(codes=codes), VDD, VREF)
    assert result["code_error_lsb"] == 3


def test_tag_read_from_the_enables_at_the_output_edge_is_caught():
    # at the output edge the next antenna is already enabled
    result = slots4.analyse(run_table(tags=(1, 2, 3, 0)), VDD, VREF)
    assert result["tag_errors"] == 4
    assert result["code_error_lsb"] == 0


def test_missing_valid_is_a_full_scale_miss():
    result = slots4.analyse(run_table(drop_valid=2), VDD, VREF)
    assert result["code_error_lsb"] == slots4.MISSING_CODE_ERROR
    assert result["sequence_errors"] >= 1


def test_enables_not_one_hot_are_a_sequence_error():
    result = slots4.analyse(run_table(stuck_enables=3), VDD, VREF)
    assert result["sequence_errors"] >= 1


def test_short_run_fails():
    with pytest.raises(WaveformError):
        slots4.analyse(run_table(conversions=6), VDD, VREF)


def write(path, table):
    names = list(table)
    rows = np.column_stack([table[name] for name in names])
    with open(path, "w") as handle:
        handle.write(" ".join(f"v({name})" if name != "time" else name for name in names) + "\n")
        np.savetxt(handle, rows, fmt="%.9e")


def test_main_prints_figures_from_a_written_table(tmp_path):
    write(tmp_path / "slots4.txt", run_table())
    done = subprocess.run([sys.executable, os.path.join(HERE, "..", "benches", "slots4.py")], capture_output=True, text=True,
                          env=os.environ | {"SIGNOFF_DIR": str(tmp_path), "SIGNOFF_VDD": "1.2", "SIGNOFF_VREF": "0.8"})
    assert done.returncode == 0, done.stderr
    assert "code_error_lsb = 0" in done.stdout
    assert "code_ant1 = 67" in done.stdout


def test_main_fails_without_a_table(tmp_path):
    done = subprocess.run([sys.executable, os.path.join(HERE, "..", "benches", "slots4.py")], capture_output=True, text=True,
                          env=os.environ | {"SIGNOFF_DIR": str(tmp_path), "SIGNOFF_VDD": "1.2", "SIGNOFF_VREF": "0.8"})
    assert done.returncode != 0


def test_garbled_table_fails(tmp_path):
    (tmp_path / "slots4.txt").write_text("time v(track)\n0 0\n1e-9 garbage\n2e-9 1.2\n")
    with pytest.raises(WaveformError):
        read_wrdata(tmp_path / "slots4.txt")


def test_table_missing_a_signal_fails():
    table = run_table()
    del table["tag1"]
    with pytest.raises(WaveformError):
        slots4.analyse(table, VDD, VREF)


# ENDS RUN
ENDS = (1011, 12, 541, 482)


@pytest.mark.parametrize("high, low, gain, offset", [
    (1013, 10, (1003 / 999 - 1) * 100, 0.0),   # stretched span, centred
    (1009, 14, (995 / 999 - 1) * 100, 0.0),    # shrunk span
    (1012, 13, 0.0, 1.0),                      # shifted up
    (1010, 11, 0.0, -1.0),                     # shifted down
])
def test_end_errors_known_answers(high, low, gain, offset):
    measured, shift = slots4.end_errors({0: high, 1: low, 2: 541, 3: 482}, ENDS)
    assert measured == pytest.approx(gain, abs=1e-9)
    assert shift == pytest.approx(offset, abs=1e-9)


def test_end_errors_need_both_ends():
    with pytest.raises(WaveformError):
        slots4.end_errors({0: 1011, 2: 541, 3: 482}, ENDS)


def test_end_errors_refuse_ends_off_centre():
    with pytest.raises(ValueError):
        slots4.end_errors({0: 1011, 1: 14}, (1011, 14, 541, 482))


def test_ends_run_prints_gain_and_offset(tmp_path):
    write(tmp_path / "slots4.txt", run_table(codes=(1013, 11, 541, 482)))
    done = subprocess.run([sys.executable, os.path.join(HERE, "..", "benches", "slots4.py"), "--codes", "1011,12,541,482", "--ends"],
                          capture_output=True, text=True,
                          env=os.environ | {"SIGNOFF_DIR": str(tmp_path), "SIGNOFF_VDD": "1.2", "SIGNOFF_VREF": "0.8"})
    assert done.returncode == 0, done.stderr
    assert "code_error_lsb = 2" in done.stdout
    assert f"gain_error_pct = {(1002 / 999 - 1) * 100:.6g}" in done.stdout
    assert "offset_error_lsb = 0.5" in done.stdout


@pytest.mark.parametrize("argv", [["--codes", "1011,12,541"], ["--codes", "1011,12,541,2000"], ["--ends"],
                                  ["--codes", "a,b,c,d"]])
def test_bad_codes_fail(tmp_path, argv):
    write(tmp_path / "slots4.txt", run_table())
    done = subprocess.run([sys.executable, os.path.join(HERE, "..", "benches", "slots4.py"), *argv], capture_output=True, text=True,
                          env=os.environ | {"SIGNOFF_DIR": str(tmp_path), "SIGNOFF_VDD": "1.2", "SIGNOFF_VREF": "0.8"})
    assert done.returncode != 0


def test_plates_are_read_before_decisions_9_and_0():
    table = run_table()
    table["top_p"] = 0.6 + 0.5e3 * table["time"]  # 1 mV a microsecond of differential
    table["top_n"] = 0.6 - 0.5e3 * table["time"]
    result = slots4.analyse(table, VDD, VREF)
    for entry in result["kept"]:
        assert entry["sampled"] == pytest.approx(1e3 * (entry["sample"] + PERIOD / 2 - 10e-9), rel=1e-3)
        assert entry["residue"] == pytest.approx(1e3 * (entry["sample"] + 9.5 * PERIOD - 10e-9), rel=1e-3)


def test_plates_are_optional_in_the_table():
    result = slots4.analyse(run_table(), VDD, VREF)
    assert all(entry["sampled"] is None and entry["residue"] is None for entry in result["kept"])
