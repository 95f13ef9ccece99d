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


def test_faults_reruns_by_fault_and_bench(tmp_path):
    write(tmp_path / "faults/dac/run/spec/model/tt/command.log.cmd", 100)
    write(tmp_path / "faults/dac/run/spec/model/tt/command.log", 190)
    write(tmp_path / "faults/dac/run/spec/model/ss_hot/command.log.cmd", 200)
    write(tmp_path / "faults/dac/run/spec/model/ss_hot/command.log", 230)
    write(tmp_path / "faults/stage_width/patch.log", 300)
    assert run_times.fault_times(tmp_path / "faults") == {"dac": {"model": [30.0, 90.0]}}


def test_fault_with_an_empty_run_fails(tmp_path):
    (tmp_path / "faults/dac/run/spec/model/tt").mkdir(parents=True)
    with pytest.raises(ValueError, match="no files"):
        run_times.fault_times(tmp_path / "faults")


def test_main_prints_benches_faults_and_total(tmp_path, monkeypatch, capsys):
    write(tmp_path / "spec/tune/tt/command.log.cmd", 1000)
    write(tmp_path / "spec/tune/tt/command.log", 1120)
    write(tmp_path / "faults/dac/run/spec/model/tt/command.log.cmd", 100)
    write(tmp_path / "faults/dac/run/spec/model/tt/command.log", 160)
    monkeypatch.setattr("sys.argv", ["run_times", str(tmp_path)])
    run_times.main()
    printed = capsys.readouterr().out.splitlines()
    assert printed == ["run time tune: 1 run, 120 s a run, 2.0 min in all",
                       "run time fault dac model: 1 run, 60 s a run, 1.0 min in all",
                       "run time in all: 3.0 min"]

