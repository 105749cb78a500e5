# ==============================================================================
# test_bench_minutes.py  Bench minutes read from run folders
# ==============================================================================

import os

import pytest

from yarstep import scripts

minutes = scripts.load("benches/bench_minutes.py")


def run_folder(path, start, end):
    path.mkdir(parents=True)
    command = path / "run.log.cmd"
    log = path / "run.log"
    command.write_text("ngspice -b run.sp\n")
    log.write_text("done\n")
    os.utime(command, (start, start))
    os.utime(log, (end, end))


def test_runs_summed_per_bench(tmp_path):
    run_folder(tmp_path / "spec" / "driver" / "tt", 1000, 1060)
    run_folder(tmp_path / "spec" / "driver" / "ss_hot", 2000, 2180)
    run_folder(tmp_path / "spec" / "zout" / "tt", 3000, 3030)
    totals = minutes.bench_minutes(tmp_path)
    assert totals["driver"] == [2, pytest.approx(4.0)]
    assert totals["zout"] == [1, pytest.approx(0.5)]


def test_folder_without_command_is_no_run(tmp_path):
    (tmp_path / "spec" / "driver" / "tt").mkdir(parents=True)
    (tmp_path / "spec" / "driver" / "tt" / "run.log").write_text("done\n")
    assert minutes.bench_minutes(tmp_path) == {}


def test_empty_output_fails(tmp_path):
    with pytest.raises(SystemExit):
        minutes.main([str(tmp_path)])
