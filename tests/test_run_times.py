import os

import pytest

from ringclock import run_times


def write(path, stamp):
    path.parent.mkdir(parents=True, exist_ok=True)
    path.write_text("x")
    os.utime(path, (stamp, stamp))


def test_each_run_from_its_oldest_to_its_newest_file(tmp_path):
    spec = tmp_path / "spec"
    write(spec / "tune/tt/command.log.cmd", 1000)
    write(spec / "tune/tt/code15/point.raw", 1130)
    write(spec / "tune/tt/command.log", 1150)
    write(spec / "tune/ss_hot/command.log.cmd", 2000)
    write(spec / "tune/ss_hot/command.log", 2060)
    write(spec / "logic/tt/command.log", 3000)
    assert run_times.bench_times(spec) == {"logic": [0.0], "tune": [60.0, 150.0]}


def test_empty_run_fails(tmp_path):
    (tmp_path / "spec/tune/tt").mkdir(parents=True)
    with pytest.raises(ValueError, match="no files"):
        run_times.bench_times(tmp_path / "spec")


def test_no_runs_fail(tmp_path):
    (tmp_path / "spec").mkdir()
    with pytest.raises(ValueError, match="no bench runs"):
        run_times.bench_times(tmp_path / "spec")
