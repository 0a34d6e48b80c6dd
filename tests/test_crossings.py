import pathlib
import shutil

import pytest

from tools import crossings

CASES = pathlib.Path(__file__).parent / "cases" / "crossings"
TIME = "user_seconds 540.0 system_seconds 60.0 wall_seconds 700.0\n"


def add_run(root, crossing, bench, log, figures, time=TIME):
    """A finished run as make crossings leaves it: the sim log, its time and the bench's command log."""
    folder = root / crossing
    folder.mkdir(parents=True, exist_ok=True)
    if isinstance(log, pathlib.Path):
        shutil.copyfile(log, folder / f"{bench}.log")
    else:
        (folder / f"{bench}.log").write_text(log)
    (folder / f"{bench}.time").write_text(time)
    command = folder / bench / "spec" / bench / crossing
    command.mkdir(parents=True)
    (command / "command.log").write_text("".join(f"{name} = {value}\n" for name, value in figures.items()))


def model_run(root, crossing, margin, ramp_margin):
    figures = {"lock_time_us": 9.5, "fc_mhz": 0.9, "bench_cpu_minutes": 12}
    if margin is not None:
        figures |= {"phase_margin_deg": margin, "ramp_margin_min_deg": ramp_margin}
    add_run(root, crossing, "model", f"row lock_time, met: 9.5 us (at most 15) at {crossing}\nexit 0\n", figures)


def test_rows_are_read_with_value_limit_and_status():
    rows, code = crossings.read_log(CASES / "ring_missed.log")
    assert code == 1
    assert rows["ring_high"][:4] == ("missed", "431.5", "MHz", "at least 440")
    assert rows["ring_low"][0] == "met" and rows["ring_startup"][1:3] == ("1", "")


def test_row_not_measured_keeps_its_reason():
    rows, _ = crossings.read_log(CASES / "model_failed.log")
    assert rows["lock_time"][0] == "not measured"
    assert "lock_time_us" in rows["lock_time"][4]


@pytest.mark.parametrize("name", ["garbled_row.log", "unfinished.log", "absent.log"])
def test_bad_logs_fail(name):
    with pytest.raises(crossings.RunError):
        crossings.read_log(CASES / name)


def test_time_is_read_in_minutes(tmp_path):
    path = tmp_path / "ring.time"
    path.write_text("Command exited with non-zero status 1\n" + TIME)
    assert crossings.read_time(path) == pytest.approx((10.0, 700 / 60))
    path.write_text("user_seconds soon\n")
    with pytest.raises(crossings.RunError):
        crossings.read_time(path)


@pytest.mark.parametrize("margins", [((48.0, 52.0), (51.0, 47.5)), ((51.0, 47.5), (48.0, 52.0))])
def test_weakest_takes_the_least_margin_either_way(tmp_path, margins):
    model_run(tmp_path, "ss_1v14_m40c", *margins[0])
    model_run(tmp_path, "ff_1v14_125c", *margins[1])
    least = min(margins, key=min)
    expected = "ss_1v14_m40c" if least is margins[0] else "ff_1v14_125c"
    assert crossings.weakest(tmp_path) == expected


def test_model_without_margins_is_weakest(tmp_path):
    model_run(tmp_path, "ss_1v14_m40c", 45.0, 44.0)
    model_run(tmp_path, "ff_1v14_125c", None, None)
    assert crossings.weakest(tmp_path) == "ff_1v14_125c"


def test_weakest_needs_a_model_run(tmp_path):
    add_run(tmp_path, "ss_1v14_m40c", "ring", CASES / "ring_missed.log", {"bench_cpu_minutes": 10})
    with pytest.raises(crossings.RunError):
        crossings.weakest(tmp_path)


def test_report_marks_missed_rows_and_failed_runs(tmp_path):
    add_run(tmp_path, "ss_1v14_m40c", "ring", CASES / "ring_missed.log",
            {"preset_band": 7, "kvco_min_mhz_per_v": 150, "kvco_max_mhz_per_v": 330, "bench_cpu_minutes": 10})
    add_run(tmp_path, "ff_1v14_125c", "model", CASES / "model_failed.log", {"block_cpu_minutes": 3})
    text, clean = crossings.report(tmp_path)
    assert not clean
    lines = text.splitlines()
    assert any("ring_high" in line and "431.5 MHz" in line and line.rstrip().endswith("missed") for line in lines)
    assert any("ff_1v14_125c" in line and "(run)" in line and "failed" in line for line in lines)
    assert any(line.startswith("ss_1v14_m40c") and "150 to 330" in line for line in lines)
    assert "20.0" in lines[-2]


def test_report_is_clean_when_every_row_is_met(tmp_path):
    model_run(tmp_path, "ss_1v14_m40c", 50.0, 49.0)
    text, clean = crossings.report(tmp_path)
    assert clean and "49" in text


def test_bench_command_log_with_bad_number_fails(tmp_path):
    add_run(tmp_path, "ss_1v14_m40c", "ring", CASES / "ring_missed.log", {"f_low_mhz": "fast"})
    with pytest.raises(crossings.RunError):
        crossings.read_figures(tmp_path / "ss_1v14_m40c" / "ring")


def test_empty_folder_fails(tmp_path):
    with pytest.raises(crossings.RunError):
        crossings.runs(tmp_path)
