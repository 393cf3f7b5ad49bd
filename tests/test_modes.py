import os
import subprocess
import sys

import numpy as np
import pytest

HERE = os.path.dirname(os.path.abspath(__file__))
BENCHES = os.path.join(HERE, "..", "benches")
sys.path.insert(0, BENCHES)

import count_change  # noqa: E402
import memory_one  # noqa: E402
import modes  # noqa: E402
import standby  # noqa: E402
from slots4 import CODES, MISSING_CODE_ERROR  # noqa: E402
from waveforms import WaveformError  # noqa: E402

PERIOD = 416.7e-9
VDD, VREF = 1.2, 0.8
STEP = 10e-9
RESET = 2 * PERIOD
ENV = {"SIGNOFF_VDD": "1.2", "SIGNOFF_VREF": "0.8"}


# TABLES
def mode_table(plan, codes, tags=None, count_changes=((0.0, modes.FOUR),), levels=None, sampled=None, drop_valid=()):
    """Waveforms of a run whose conversion k has antenna plan[k][0] and is kept if plan[k][1].

    The enables and levels change at the c3 edge of the conversion before, valid is high in c0
    after a kept conversion, and the plates hold sampled[k] from sample k to the next sample.
    """
    count = len(plan)
    time = np.arange(0, RESET + (count * 12 + 1.5) * PERIOD, STEP)
    cycle = np.floor((time - RESET) / PERIOD).astype(int)
    conversion = np.where(cycle >= 0, cycle // 12, -1)
    phase = np.where(cycle >= 0, cycle % 12, -1)
    running = (conversion >= 0) & (conversion < count)

    track = ~running | (phase <= 1)
    upcoming = np.clip(np.where(phase >= 3, conversion + 1, conversion), 0, count - 1)
    antenna = np.array([plan[index][0] for index in upcoming])
    level = np.zeros(time.size) if levels is None else np.array([levels[index] for index in upcoming])

    valid = np.zeros(time.size, dtype=bool)
    code = np.zeros(time.size, dtype=int)
    tag = np.zeros(time.size, dtype=int)
    for index, (slot, kept) in enumerate(plan):
        if not kept:
            continue
        if index not in drop_valid:
            valid |= (conversion == index + 1) & (phase == 0)
        later = conversion >= index + 1
        code = np.where(later, codes[index], code)
        tag = np.where(later, slot if tags is None else tags[index], tag)

    differential = np.zeros(time.size)
    if sampled is not None:
        held = np.where(cycle >= 2, (cycle - 2) // 12, -1)
        differential = np.array([sampled[index] if 0 <= index < count else 0.0 for index in held])

    word = np.zeros(time.size, dtype=int)
    for start, value in count_changes:
        word = np.where(time >= start, value, word)

    table = {"time": time, "track": VDD * track, "valid": VDD * valid, "level": level,
             "top_p": 0.6 + differential / 2, "top_n": 0.6 - differential / 2,
             "count0": VDD * (word & 1), "count1": VDD * (word >> 1 & 1)}
    for bit in range(10):
        table[f"code{bit}"] = VDD * ((code >> bit) & 1)
    for bit in range(2):
        table[f"tag{bit}"] = VDD * ((tag >> bit) & 1)
    for bit in range(4):
        table[f"ant{bit}"] = VDD * (antenna == bit)
    return table


def write(path, table):
    names = list(table)
    rows = np.column_stack([table[name] for name in names])
    with open(path, "w") as handle:
        handle.write(" ".join(f"v({name})" if name != "time" else name for name in names) + "\n")
        np.savetxt(handle, rows, fmt="%.9e")


def run_main(script, folder):
    return subprocess.run([sys.executable, os.path.join(BENCHES, script)], capture_output=True, text=True,
                          env=os.environ | ENV | {"SIGNOFF_DIR": str(folder)})


# IDEAL CODES
@pytest.mark.parametrize("differential, codes", [
    (0.0, {511, 512}),
    (0.8, {1023}),
    (-0.8, {0}),
    ((961 - 511.5) * modes.LSB, {961}),
    ((67 - 511.5) * modes.LSB, {67}),
    (0.3 * modes.LSB, {512}),
    (-0.3 * modes.LSB, {511}),
])
def test_ideal_codes(differential, codes):
    assert modes.ideal_codes(differential) == codes


def test_code_error_counts_from_the_nearer_ideal_code():
    assert modes.code_error(514, 0.0) == 2
    assert modes.code_error(509, 0.0) == 2
    assert modes.code_error(1020, 0.8) == 3


# ONE ANTENNA
ONE_PLAN = [(0, False), (0, True), (0, False)] + [(0, True)] * 6
ONE_LEVELS = [0.0] * 3 + list(memory_one.SCHEDULE)
ONE_CODES = [None, 512, None, 512, 511, 1023, 512, 0, 511]
ONE_COUNT = ((0.0, modes.ONE),)


def one_table(plan=ONE_PLAN, codes=ONE_CODES, tags=None, levels=ONE_LEVELS, sampled=None):
    if sampled is None:
        sampled = [0.0] * 4 + [0.1e-3, 0.8, 0.4e-3, -0.8, -0.4e-3]
    return mode_table(plan, codes, tags=tags, count_changes=ONE_COUNT, levels=levels, sampled=sampled)


def test_one_antenna_known_memory():
    result = memory_one.analyse(one_table(), VDD)
    assert result["memory_pos_mv"] == pytest.approx(0.3, abs=1e-9)
    assert result["memory_neg_mv"] == pytest.approx(0.5, abs=1e-9)
    assert result["memory_mv"] == pytest.approx(0.5, abs=1e-9)
    assert result["code_error_lsb"] == 0
    assert result["tag_errors"] == 0
    assert result["sequence_errors"] == 0
    assert result["blanking_conversions"] == 2


def test_one_antenna_memory_worst_in_the_other_order():
    sampled = [0.0] * 4 + [-0.2e-3, 0.8, 0.5e-3, -0.8, -0.3e-3]
    result = memory_one.analyse(one_table(sampled=sampled), VDD)
    assert result["memory_pos_mv"] == pytest.approx(0.7, abs=1e-9)
    assert result["memory_neg_mv"] == pytest.approx(0.1, abs=1e-9)
    assert result["memory_mv"] == pytest.approx(0.7, abs=1e-9)


@pytest.mark.parametrize("position, code, error", [(5, 1021, 2), (7, 3, 3), (6, 515, 3)])
def test_one_antenna_code_error(position, code, error):
    codes = list(ONE_CODES)
    codes[position] = code
    assert memory_one.analyse(one_table(codes=codes), VDD)["code_error_lsb"] == error


def test_one_antenna_tag_other_than_zero():
    tags = [0] * 9
    tags[6] = 1
    result = memory_one.analyse(one_table(tags=tags), VDD)
    assert result["tag_errors"] == 1
    assert result["code_error_lsb"] == 0


def test_one_antenna_blanking_in_the_schedule_is_missed():
    plan = list(ONE_PLAN)
    plan[5] = (0, False)
    result = memory_one.analyse(one_table(plan=plan), VDD)
    assert result["code_error_lsb"] == MISSING_CODE_ERROR
    assert result["tag_errors"] == 1
    assert result["sequence_errors"] >= 1


def test_one_antenna_other_enable_is_a_tag_error():
    # tag 0 with antenna 1 enabled at the sample
    plan = list(ONE_PLAN)
    plan[7] = (1, True)
    result = memory_one.analyse(one_table(plan=plan, tags=[0] * 9), VDD)
    assert result["tag_errors"] == 1
    assert result["sequence_errors"] == 1


def test_one_antenna_without_the_first_change_is_a_sequence_error():
    # the count register resets to four, so the first reading of one antenna is a change
    plan = [(0, False)] + [(0, True)] * 8
    result = memory_one.analyse(one_table(plan=plan, codes=[None, 512, 512] + ONE_CODES[3:]), VDD)
    assert result["sequence_errors"] == 1


def test_one_antenna_level_against_the_schedule():
    levels = list(ONE_LEVELS)
    levels[5], levels[7] = levels[7], levels[5]
    with pytest.raises(WaveformError):
        memory_one.analyse(one_table(levels=levels), VDD)


def test_one_antenna_short_run_fails():
    with pytest.raises(WaveformError):
        memory_one.analyse(one_table(plan=ONE_PLAN[:8], codes=ONE_CODES[:8], levels=ONE_LEVELS[:8],
                                     sampled=[0.0] * 8), VDD)


def test_one_antenna_main(tmp_path):
    write(tmp_path / "memory_one.txt", one_table())
    done = run_main("memory_one.py", tmp_path)
    assert done.returncode == 0, done.stderr
    assert "memory_mv = 0.5\n" in done.stdout
    assert "tag_errors = 0\n" in done.stdout


def test_one_antenna_main_fails_without_plates(tmp_path):
    table = one_table()
    del table["top_n"]
    write(tmp_path / "memory_one.txt", table)
    assert run_main("memory_one.py", tmp_path).returncode != 0


def test_one_antenna_main_fails_without_a_table(tmp_path):
    assert run_main("memory_one.py", tmp_path).returncode != 0


# COUNT CHANGE
CHANGE_PLAN = [(0, False), (0, True), (0, False), (0, True), (1, False), (1, True), (0, False), (0, True),
               (0, False), (0, True), (1, False), (1, True), (2, False), (2, True), (3, False), (3, True)]
CHANGE_AT = RESET + (6 * 12 + 5) * PERIOD + 20e-9  # c5 edge of conversion 6, inside a dwell of antenna 0
CHANGE_COUNTS = ((0.0, modes.TWO), (CHANGE_AT, modes.FOUR))


def change_table(plan=CHANGE_PLAN, offsets=None, tags=None, count_changes=CHANGE_COUNTS):
    codes = [CODES[slot] + (offsets or {}).get(index, 0) for index, (slot, _) in enumerate(plan)]
    if tags is not None:
        tags = [tags.get(index, slot) for index, (slot, _) in enumerate(plan)]
    return mode_table(plan, codes, tags=tags, count_changes=count_changes)


def test_count_change_clean_run():
    result = count_change.analyse(change_table(), VDD)
    assert result["code_error_lsb"] == 0
    assert result["tag_errors"] == 0
    assert result["sequence_errors"] == 0
    assert result["change_us"] == pytest.approx(CHANGE_AT * 1e6, abs=0.011)
    assert result["reading_us"] == pytest.approx((RESET + (7 * 12 + 3) * PERIOD) * 1e6, abs=0.011)


@pytest.mark.parametrize("offsets", [{5: 3, 13: -2}, {5: -2, 13: 3}])
def test_count_change_worst_code_in_either_order(offsets):
    assert count_change.analyse(change_table(offsets=offsets), VDD)["code_error_lsb"] == 3


def test_count_change_tag_from_the_next_antenna():
    result = count_change.analyse(change_table(tags={9: 1, 15: 0}), VDD)
    assert result["tag_errors"] == 2
    assert result["code_error_lsb"] == 0


def test_count_change_ignored_is_caught():
    # two antennas go on after the change: 1 then 0 then 1
    plan = CHANGE_PLAN[:8] + [(1, False), (1, True), (0, False), (0, True), (1, False), (1, True), (0, False), (0, True)]
    result = count_change.analyse(change_table(plan=plan), VDD)
    assert result["sequence_errors"] >= 1
    assert result["tag_errors"] == 2
    assert result["code_error_lsb"] == MISSING_CODE_ERROR


def test_count_change_rotation_without_blanking_is_caught():
    plan = CHANGE_PLAN[:9] + [(0, True), (1, True), (1, True), (2, False), (2, True), (3, False), (3, True)]
    assert count_change.analyse(change_table(plan=plan), VDD)["sequence_errors"] >= 1


def test_count_change_run_that_ends_early_misses_antenna_3():
    result = count_change.analyse(change_table(plan=CHANGE_PLAN[:14]), VDD)
    assert result["code_error_lsb"] == MISSING_CODE_ERROR
    assert result["tag_errors"] == 1


def test_count_change_on_a_reading_edge_fails():
    edge = RESET + (7 * 12 + 3) * PERIOD
    with pytest.raises(WaveformError):
        count_change.analyse(change_table(count_changes=((0.0, modes.TWO), (edge, modes.FOUR))), VDD)


@pytest.mark.parametrize("count_changes", [((0.0, modes.TWO),),
                                           ((0.0, modes.TWO), (CHANGE_AT, modes.FOUR), (CHANGE_AT + 2e-6, modes.TWO))])
def test_count_change_needs_exactly_one_change(count_changes):
    with pytest.raises(WaveformError):
        count_change.analyse(change_table(count_changes=count_changes), VDD)


def test_count_change_just_after_a_reading_edge_waits_for_the_next():
    # 150 ns after the c3 edge of conversion 7: two antennas rotate once more, then four
    late = RESET + (7 * 12 + 3) * PERIOD + 150e-9
    plan = CHANGE_PLAN[:8] + [(1, False), (1, True), (0, False), (0, True), (1, False), (1, True),
                              (2, False), (2, True), (3, False), (3, True)]
    result = count_change.analyse(change_table(plan=plan, count_changes=((0.0, modes.TWO), (late, modes.FOUR))), VDD)
    assert result["sequence_errors"] == 0
    assert result["tag_errors"] == 0


def test_count_change_three_reads_as_four():
    counts = ((0.0, modes.TWO), (CHANGE_AT, 0b11))
    assert count_change.analyse(change_table(count_changes=counts), VDD)["sequence_errors"] == 0


def test_count_change_main(tmp_path):
    write(tmp_path / "count_change.txt", change_table(offsets={11: 1}))
    done = run_main("count_change.py", tmp_path)
    assert done.returncode == 0, done.stderr
    assert "code_error_lsb = 1\n" in done.stdout
    assert "sequence_errors = 0\n" in done.stdout


def test_count_change_main_fails_on_a_garbled_table(tmp_path):
    (tmp_path / "count_change.txt").write_text("time v(track)\n0 1.2\n1e-9 x\n2e-9 1.2\n")
    assert run_main("count_change.py", tmp_path).returncode != 0


# STANDBY
LAST_VALID = 20e-6


def standby_table(iavdd=50e-9, ivref=10e-9, idvdd=1e-6, end=35e-6, **faults):
    """A run that stops after a valid pulse ending at LAST_VALID, with a supply burst before it."""
    time = np.arange(0, end, STEP)
    stopped = time >= LAST_VALID - PERIOD
    table = {"time": time, "track": VDD * (stopped | (time % 5e-6 < 2 * PERIOD)), "cmp_clk": VDD * np.ones(time.size),
             "valid": VDD * ((time >= LAST_VALID - PERIOD) & (time < LAST_VALID)), "en": VDD * (time < 15e-6),
             "ant0": VDD * np.ones(time.size), "ant1": np.zeros(time.size), "ant2": np.zeros(time.size),
             "ant3": np.zeros(time.size)}
    code, tag = np.where(time >= LAST_VALID - PERIOD, 381, 961), np.where(time >= LAST_VALID - PERIOD, 3, 0)
    for bit in range(10):
        table[f"code{bit}"] = VDD * ((code >> bit) & 1)
    for bit in range(2):
        table[f"tag{bit}"] = VDD * ((tag >> bit) & 1)
    busy = time < LAST_VALID + 1e-6
    table["iavdd"] = np.where(busy, 2e-6, iavdd)
    table["ivref"] = np.where(busy, 1e-6, ivref)
    table["idvdd"] = np.where(busy, 5e-6, idvdd)
    for name, (start, stop, value) in faults.items():
        table[name] = np.where((time >= start) & (time < stop), value, table[name])
    return table


def test_standby_known_power():
    result = standby.analyse(standby_table(), VDD, VREF)
    assert result["standby_avdd_uw"] == pytest.approx(0.06, rel=1e-6)
    assert result["standby_vref_uw"] == pytest.approx(0.008, rel=1e-6)
    assert result["standby_dvdd_uw"] == pytest.approx(1.2, rel=1e-6)
    assert result["standby_analog_uw"] == pytest.approx(0.068, rel=1e-6)
    assert (result["code"], result["tag"]) == (381, 3)
    assert result["window_start_us"] == pytest.approx((LAST_VALID + standby.SETTLE) * 1e6, abs=0.011)


def test_standby_power_after_the_window_is_left_out():
    late = LAST_VALID + standby.SETTLE + standby.WINDOW + 0.5e-6
    table = standby_table()
    table["iavdd"] = np.where(table["time"] >= late, 1e-3, table["iavdd"])
    assert standby.analyse(table, VDD, VREF)["standby_avdd_uw"] == pytest.approx(0.06, rel=1e-6)


@pytest.mark.parametrize("fault", [
    {"track": (25e-6, 25.1e-6, 0.0)},
    {"valid": (26e-6, 26.4e-6, VDD)},
    {"cmp_clk": (27e-6, 27.2e-6, 0.0)},
    {"ant0": (24e-6, 35e-6, 0.0)},
    {"ant2": (24e-6, 35e-6, VDD)},
    {"code1": (30e-6, 30.5e-6, VDD)},
    {"tag0": (31e-6, 35e-6, 0.0)},
])
def test_standby_not_stopped_fails(fault):
    with pytest.raises(WaveformError):
        standby.analyse(standby_table(**fault), VDD, VREF)


def test_standby_run_too_short_fails():
    with pytest.raises(WaveformError):
        standby.analyse(standby_table(end=30e-6), VDD, VREF)


def test_standby_main(tmp_path):
    write(tmp_path / "standby.txt", standby_table())
    done = run_main("standby.py", tmp_path)
    assert done.returncode == 0, done.stderr
    assert "standby_analog_uw = 0.068\n" in done.stdout


def test_standby_main_fails_without_currents(tmp_path):
    table = standby_table()
    del table["ivref"]
    write(tmp_path / "standby.txt", table)
    assert run_main("standby.py", tmp_path).returncode != 0
