import os

import pytest

from levrik import run_times


def make_run(folder, bench, point, seconds, files=3):
    run = folder / "spec" / bench / point
    run.mkdir(parents=True)
    for index in range(files):
        path = run / f"file{index}"
        path.write_text("")
        stamp = 1_000_000 + seconds * index / max(files - 1, 1)
        os.utime(path, (stamp, stamp))


def test_each_bench_adds_its_runs(run_folder):
    make_run(run_folder, "startup", "tt_vdd_3.0", 12)
    make_run(run_folder, "startup", "tt_vdd_5.5", 8)
    make_run(run_folder, "sink", "tt", 1.5)
    assert run_times.bench_times(run_folder) == {"sink": (1, pytest.approx(1.5)), "startup": (2, pytest.approx(20))}


@pytest.mark.parametrize("order", [("slow", "quick"), ("quick", "slow")])
def test_longest_bench_prints_first(run_folder, capsys, order):
    for bench in order:
        make_run(run_folder, bench, "tt", 30 if bench == "slow" else 2)
    assert run_times.main([str(run_folder)]) == 0
    lines = capsys.readouterr().out.splitlines()
    assert lines == ["slow: 1 runs, 30 s (30.0 s a run)", "quick: 1 runs, 2 s (2.0 s a run)",
                     "all benches: 2 runs, 32 s"]


@pytest.mark.parametrize("damage", ["no_spec", "no_bench", "no_run", "one_file"])
def test_folder_without_timed_runs_fails(run_folder, capsys, damage):
    if damage == "no_bench":
        (run_folder / "spec").mkdir()
    elif damage == "no_run":
        (run_folder / "spec" / "sink").mkdir(parents=True)
    elif damage == "one_file":
        make_run(run_folder, "sink", "tt", 0, files=1)
    assert run_times.main([str(run_folder)]) == 1
    assert capsys.readouterr().out == ""
