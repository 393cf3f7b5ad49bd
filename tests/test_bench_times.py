import os
import sys

HERE = os.path.dirname(os.path.abspath(__file__))
sys.path.insert(0, os.path.join(HERE, "..", "benches"))

import bench_times  # noqa: E402


def make_run(spec, bench, point, start, end):
    folder = spec / bench / point
    folder.mkdir(parents=True)
    (folder / "run.sp").write_text("* deck\n")
    (folder / "run.log").write_text("log\n")
    os.utime(folder / "run.sp", (start, start))
    os.utime(folder / "run.log", (end, end))


def test_times_are_end_less_start_per_run(tmp_path):
    make_run(tmp_path, "slots4", "tt", 1000.0, 1300.0)
    make_run(tmp_path, "slots4", "slow_cold", 1000.0, 1100.0)
    make_run(tmp_path, "memory", "tt", 2000.0, 2060.0)
    times = bench_times.run_times(tmp_path)
    assert times[("slots4", "tt")] == 300.0
    assert times[("slots4", "slow_cold")] == 100.0
    assert times[("memory", "tt")] == 60.0


def test_report_names_the_longest_run(tmp_path, capsys):
    spec = tmp_path / "spec"
    make_run(spec, "slots4", "slow_cold", 1000.0, 1100.0)
    make_run(spec, "slots4", "tt", 1000.0, 1300.0)
    (tmp_path / "report.json").write_text("{}")
    assert bench_times.main(tmp_path / "report.json") == 0
    assert "slots4: 2 runs, 400 s in all, longest 300 s at tt" in capsys.readouterr().out


def test_missing_report_fails(tmp_path):
    assert bench_times.main(tmp_path / "report.json") == 1


def test_empty_spec_folder_fails(tmp_path):
    (tmp_path / "spec").mkdir()
    (tmp_path / "report.json").write_text("{}")
    assert bench_times.main(tmp_path / "report.json") == 1
