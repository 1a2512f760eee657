import os

import pytest

from umbgate import bench_times


def make_run(root, bench, corner, start, end, stage="spec"):
    folder = root / stage / bench / corner
    folder.mkdir(parents=True)
    (folder / "run.sp").write_text("deck\n")
    (folder / "run.log").write_text("log\n")
    os.utime(folder / "run.sp", (start, start))
    os.utime(folder / "run.log", (end, end))


def test_sums_runs_and_divides_by_cores(tmp_path, capsys):
    make_run(tmp_path, "powerup", "tt", 1000, 1300)
    make_run(tmp_path, "powerup", "ss_hot", 1000, 1500)
    make_run(tmp_path, "tlp_powered", "tt", 2000, 2100)
    bench_times.main([str(tmp_path), "powerup", "tlp_powered", "--cores", "4"])
    out = capsys.readouterr().out
    assert "powerup: 800 s in 2 runs, longest 500 s at spec/powerup/ss_hot" in out
    assert "tlp_powered: 100 s in 1 runs, longest 100 s at spec/tlp_powered/tt" in out
    assert "together 900 s of run time, 225 s on 4 cores" in out


def test_longest_in_either_order(tmp_path):
    make_run(tmp_path, "powerup", "a", 0, 50)
    make_run(tmp_path, "powerup", "b", 0, 70)
    runs = bench_times.bench_seconds(tmp_path, "powerup")
    assert max(runs, key=runs.get) == "spec/powerup/b"
    make_run(tmp_path, "ramp", "a", 0, 70)
    make_run(tmp_path, "ramp", "b", 0, 50)
    runs = bench_times.bench_seconds(tmp_path, "ramp")
    assert max(runs, key=runs.get) == "spec/ramp/a"


def test_same_corner_under_two_stages_counts_twice(tmp_path):
    make_run(tmp_path, "powerup", "tt", 0, 40)
    make_run(tmp_path, "powerup", "tt", 0, 60, stage="faults/replica")
    runs = bench_times.bench_seconds(tmp_path, "powerup")
    assert runs == {"spec/powerup/tt": 40, "faults/replica/powerup/tt": 60}


def test_missing_bench_fails(tmp_path):
    make_run(tmp_path, "ramp", "tt", 0, 10)
    with pytest.raises(FileNotFoundError):
        bench_times.bench_seconds(tmp_path, "powerup")


def test_run_without_deck_fails(tmp_path):
    folder = tmp_path / "spec" / "powerup" / "tt"
    folder.mkdir(parents=True)
    (folder / "run.log").write_text("log\n")
    with pytest.raises(FileNotFoundError):
        bench_times.bench_seconds(tmp_path, "powerup")
