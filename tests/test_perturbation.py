import os
import sys

import pytest

HERE = os.path.dirname(os.path.abspath(__file__))
sys.path.insert(0, os.path.join(HERE, "..", "benches"))

import perturbation  # noqa: E402
from perturbation import PerturbationError, compare, distance_lsb, read_run, shifted_clock  # noqa: E402

CLOCK = "vclk clk_source 0 pulse(0 {vdd} 100n 1n 1n {period/2-1n} {period})\nrclk clk_source clk 50\n"


def test_clock_start_moves_by_the_shift_alone():
    shifted = shifted_clock(CLOCK, 5)
    assert "pulse(0 {vdd} 100.005n 1n 1n {period/2-1n} {period})" in shifted
    assert shifted.count("\n") == CLOCK.count("\n")


def test_clock_of_another_form_fails():
    with pytest.raises(PerturbationError):
        shifted_clock("vclk clk 0 pulse(0 1.2 50n 1n 1n 200n 400n)\n", 5)


def test_distance_from_a_transition():
    assert distance_lsb(0.5 * 1.5625) == pytest.approx(0.5)
    assert distance_lsb(-0.1 * 1.5625) == pytest.approx(0.1)
    assert distance_lsb(0.9 * 1.5625) == pytest.approx(0.1)
    assert distance_lsb(1.1 * 1.5625) == pytest.approx(0.1)
    assert distance_lsb(100 * 1.5625) == pytest.approx(99)


FAR = [(0, 1011, 780.0, 0.6), (1, 12, -780.0, -0.7)]  # residues near 0.4 LSB from a transition


def test_codes_away_from_a_transition_must_agree():
    assert compare(FAR, FAR) == []
    moved = [(0, 1010, 780.0, 0.6), (1, 12, -780.0, -0.7)]
    assert compare(FAR, moved) == ["antenna 0 code 1010 against 1011"]
    assert compare(moved, FAR) == ["antenna 0 code 1011 against 1010"]


def test_near_a_transition_the_plates_are_judged():
    near = [(0, 541, 46.0, 0.05)]
    flipped = [(0, 540, 46.05, -0.05)]
    assert compare(near, flipped) == []
    assert compare(flipped, near) == []
    drifted = [(0, 540, 46.3, -0.05)]
    assert compare(near, drifted) == ["antenna 0 sampled 46.3000 mV against 46.0000 mV"]
    assert compare(drifted, near) == ["antenna 0 sampled 46.0000 mV against 46.3000 mV"]
    residue = [(0, 540, 46.0, -0.3)]
    assert compare(near, residue) == ["antenna 0 residue -0.3000 mV against 0.0500 mV"]


def test_a_missing_or_other_antenna_is_a_difference():
    assert compare(FAR, FAR[:1]) == ["1 kept codes against 2"]
    assert compare(FAR, [(1, 1011, 780.0, 0.6), FAR[1]]) == ["antenna 1 where 0 was kept"]


def write(folder, run_log, post=None):
    folder.mkdir(parents=True)
    (folder / "run.log").write_text(run_log)
    if post is not None:
        (folder / "post.log").write_text(post)
    return folder


POST = ("code_error_lsb = 2\n"
        "kept: sample 7.602 us antenna 0 code 1013 tag 0 sampled 779.1000 mV residue 0.4000 mV\n"
        "kept: sample 17.602 us antenna 1 code 10 tag 1 sampled -779.3000 mV residue -0.5000 mV\n")


def test_a_run_that_ends_gives_its_kept_codes(tmp_path):
    run = read_run(write(tmp_path / "run", "Initial Transient Solution\n", POST))
    assert run["ended"] and run["stop_us"] is None
    assert run["kept"] == [(0, 1013, 779.1, 0.4), (1, 10, -779.3, -0.5)]


def test_a_stopped_run_gives_its_stop(tmp_path):
    log = 'doAnalyses: TRAN:  Timestep too small; time = 3.43498e-06, timestep = 2.5e-20: trouble with node "xadc.cmp_clk_a"\n'
    run = read_run(write(tmp_path / "run", log))
    assert not run["ended"]
    assert run["stop_us"] == pytest.approx(3.43498)


def test_missing_or_garbled_runs_fail(tmp_path):
    with pytest.raises(PerturbationError):
        read_run(tmp_path / "none")
    with pytest.raises(PerturbationError):
        read_run(write(tmp_path / "no_post", "Initial Transient Solution\n"))
    with pytest.raises(PerturbationError):
        read_run(write(tmp_path / "garbled", "ok\n", "kept: sample 7.602 us antenna 0 code 1013 tag 0\n"))
    with pytest.raises(PerturbationError):
        read_run(write(tmp_path / "empty", "ok\n", "code_error_lsb = 2\n"))


def test_table_counts_stops_and_differences(monkeypatch):
    monkeypatch.setattr(perturbation, "BENCHES", ("slots4_ends",))
    monkeypatch.setattr(perturbation, "CORNERS", ("fast_wcs",))
    ended = {"ended": True, "stop_us": None, "kept": FAR}
    results = {(setting, "slots4_ends", "fast_wcs"): ended for setting in perturbation.SETTINGS}
    times = {key: 100.0 for key in results}
    rows, failures = perturbation.table(results, times)
    assert failures == 0 and len(rows) == 2 + len(perturbation.SETTINGS)
    results[("reltol_5e-5", "slots4_ends", "fast_wcs")] = {"ended": False, "stop_us": 3.435, "kept": []}
    results[("reltol_2e-4", "slots4_ends", "fast_wcs")] = {"ended": True, "stop_us": None,
                                                          "kept": [(0, 1010, 780.0, 0.6), FAR[1]]}
    rows, failures = perturbation.table(results, times)
    assert failures == 2
    assert any("stopped at 3.435 us" in row for row in rows)
