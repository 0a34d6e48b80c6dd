import pytest

from tools import bench_times


def write_log(folder, text):
    folder.mkdir(parents=True)
    (folder / "command.log").write_text(text)


def test_times_are_read_per_run(tmp_path):
    write_log(tmp_path / "spec/ring/tt", "f = 1\nbench_wall_minutes = 2.5\nbench_cpu_minutes = 7.25\n")
    write_log(tmp_path / "spec/loop/ss", "bench_cpu_minutes = 3\nbench_wall_minutes = 1\n")
    rows = bench_times.table(tmp_path)
    assert rows == [("spec/loop/ss", 1.0, 3.0), ("spec/ring/tt", 2.5, 7.25)]


def test_run_without_times_is_reported_missing(tmp_path, capsys):
    write_log(tmp_path / "spec/lane/ff", "lane: ngspice failed\n")
    write_log(tmp_path / "spec/ring/tt", "bench_wall_minutes = 2\nbench_cpu_minutes = 4\n")
    bench_times.main(tmp_path)
    out = capsys.readouterr().out
    assert "missing" in out and "1 run(s) printed no time" in out and "4.0" in out


def test_garbled_time_fails(tmp_path):
    write_log(tmp_path / "spec/ring/tt", "bench_cpu_minutes = soon\n")
    with pytest.raises(ValueError):
        bench_times.table(tmp_path)


def test_empty_folder_fails(tmp_path):
    with pytest.raises(FileNotFoundError):
        bench_times.table(tmp_path)
