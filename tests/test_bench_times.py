import os

from arete_ref import bench_times


def touch(path, when):
    path.parent.mkdir(parents=True, exist_ok=True)
    path.write_text("")
    os.utime(path, (when, when))


def test_spans_and_totals(tmp_path):
    spec = tmp_path / "spec" / "vref"
    touch(spec / "tt" / "run.log.cmd", 100)
    touch(spec / "tt" / "run.log", 110)
    touch(spec / "ss" / "run.log.cmd", 105)
    touch(spec / "ss" / "run.log", 125)
    fault = tmp_path / "faults" / "cc" / "run" / "spec" / "trim"
    touch(fault / "tt" / "command.log.cmd", 200)
    touch(fault / "tt" / "command.log", 230)
    rows = bench_times.table(tmp_path)
    assert rows == [("spec", "vref", 2, 25, 30, 20), ("fault cc", "trim", 1, 30, 30, 30)]


def test_a_run_without_its_log_is_not_counted(tmp_path):
    touch(tmp_path / "spec" / "wake" / "tt" / "run.log.cmd", 100)
    assert bench_times.table(tmp_path) == []


def test_missing_folder_fails(tmp_path, monkeypatch, capsys):
    monkeypatch.setattr("sys.argv", ["bench_times", str(tmp_path / "none")])
    assert bench_times.main() == 1
