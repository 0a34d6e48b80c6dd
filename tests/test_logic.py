import pathlib
import shutil
import subprocess
import sys

import numpy
import pytest

ROOT = pathlib.Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "benches"))

import logic  # noqa: E402

LOCKED = {"locked": 1, "lock_time_us": 12.5, "cal_fail": 0, "false_locks": 0, "lol_flags": 0}
FAILED = {"cal_fail": 1, "locked_ever": 0, "finished": 1, "fail_time_us": 6.8, "false_locks": 0, "ring_dead": 0}
RELOCKED = {"lol_raised": 1, "relocked": 1, "lol_held": 1, "lol_cleared": 1, "locked_final": 1}
LANES = {"lanes_on_new_words": 4, "lane_misplaced_edges": 0, "lane_edges_min": 3600, "loads_pending": 0}


# figures

def test_figures_read_with_simulator_lines():
    text = "lock_time_us = 12.46\n- pll_model.sv:556: Verilog $finish\n\nband = 9\n"
    assert logic.parse_figures(text) == {"lock_time_us": 12.46, "band": 9.0}


@pytest.mark.parametrize("text", ["band 9\n", "band = nine\n", "band = 9\nband = 10\n", "lock time = 3\n",
                                  "band = nan\n"])
def test_garbled_figures_fail(text):
    with pytest.raises(logic.BenchError):
        logic.parse_figures(text)


def test_missing_figure_fails():
    with pytest.raises(logic.BenchError):
        logic.judge_lock({key: value for key, value in LOCKED.items() if key != "lol_flags"})


# judges

def test_lock_judged():
    assert logic.judge_lock(LOCKED)
    assert not logic.judge_lock(LOCKED | {"lock_time_us": 15.1})
    assert not logic.judge_lock(LOCKED | {"cal_fail": 1})
    assert not logic.judge_lock(LOCKED | {"lol_flags": 1})
    assert not logic.judge_lock(LOCKED | {"locked": 0})


def test_failed_calibration_judged():
    assert logic.judge_fail(FAILED)
    assert not logic.judge_fail(FAILED | {"locked_ever": 1})
    assert not logic.judge_fail(FAILED | {"finished": 0})
    assert not logic.judge_fail(FAILED | {"fail_time_us": 40.0})
    assert not logic.judge_fail(FAILED, dead=True)
    assert logic.judge_fail(FAILED | {"ring_dead": 1}, dead=True)


def test_relock_judged():
    assert logic.judge_relock(RELOCKED)
    assert not logic.judge_relock(RELOCKED | {"lol_held": 0})
    assert not logic.judge_relock(RELOCKED | {"lol_cleared": 0})
    assert not logic.judge_relock(RELOCKED | {"lol_raised": 0})


def test_lanes_judged():
    assert logic.judge_lanes(LANES)
    assert not logic.judge_lanes(LANES | {"lane_misplaced_edges": 1})
    assert not logic.judge_lanes(LANES | {"lanes_on_new_words": 3})
    assert not logic.judge_lanes(LANES | {"lane_edges_min": 10})


def test_reset_unknowns_read():
    assert logic.reset_unknowns("building\nreset_x_outputs = 0\n") == 0
    assert logic.reset_unknowns("reset_x_outputs = 12\n") == 12


@pytest.mark.parametrize("text", ["", "reset_x_outputs = 0\nreset_x_outputs = 0\n", "reset_x_outputs = 1.5\n",
                                  "reset_x_outputs = -1\n", "reset_x_outputs = none\n"])
def test_garbled_reset_result_fails(text):
    with pytest.raises(logic.BenchError):
        logic.reset_unknowns(text)


# parameter sets

def test_band_ends_meet_the_ring_figures():
    values = logic.load_sets()["slow"]
    vmid, centres = logic.band_centres(values)
    top = values["vdd"] - values["window_headroom"]
    assert vmid == pytest.approx(0.5 * (0.35 + 0.84))
    assert centres[0] + values["kvco"] * (values["window_bottom"] - vmid) == pytest.approx(96.2e6)
    assert centres[15] + values["kvco"] * (top - vmid) == pytest.approx(656.5e6)
    assert all(high > low for low, high in zip(centres, centres[1:]))


def test_swapped_ring_ends_fail():
    values = logic.load_sets()["slow"] | {"f_low": 656.5e6, "f_high": 96.2e6}
    with pytest.raises(logic.BenchError):
        logic.band_centres(values)


def test_derived_sets_keep_their_base():
    sets = logic.load_sets()
    assert sets["ring_too_fast"]["kvco"] == sets["fast"]["kvco"]
    assert sets["ring_too_fast"]["speed"] == 4.0
    assert sets["gain_low_pump_high"]["icp"] == 35.6e-6 and sets["gain_low_pump_high"]["kvco"] == 221e6


def test_parameter_file_holds_every_key():
    text = logic.parameter_text(logic.load_sets()["typical"])
    keys = {line.split()[0] for line in text.splitlines()}
    assert keys == {"vdd", "temperature", "vmid", "window", "resistor", "c1", "c2", "pfd_pulse", "pfd_reset_delay",
                    "divider_delay", "tuning_delay", "lane_select_delay", "lane_interlock_delay", "pump", "tuning"}
    tuning = [line.split() for line in text.splitlines() if line.split()[0] == "tuning"]
    assert len(tuning) == 3 * 16 * (logic.VCTRL_STEPS + 1)


# the model itself, through Verilator

@pytest.fixture(scope="module")
def model(tmp_path_factory):
    if shutil.which("verilator") is None:
        pytest.fail("verilator is not installed")
    folder = tmp_path_factory.mktemp("model")
    done = subprocess.run([str(ROOT / "model" / "build.sh"), str(folder)], capture_output=True, text=True)
    assert done.returncode == 0, done.stdout[-2000:] + done.stderr[-2000:]
    return folder


def run_model(model, *arguments):
    return subprocess.run([str(model / "pll_model"), *arguments], capture_output=True, text=True)


def test_accumulator_ticks(model):
    done = subprocess.run([str(model / "accumulator_test")], capture_output=True, text=True)
    assert done.returncode == 0, done.stdout + done.stderr
    figures = [line for line in done.stdout.splitlines() if "_ticks" in line]
    assert figures == ["sequence_ticks = 0 12 8 4 1 13", "lane_ticks = 0 12 8 4 1 13"]


@pytest.fixture
def parameters(tmp_path):
    path = tmp_path / "typical.params"
    path.write_text(logic.parameter_text(logic.load_sets()["typical"]))
    return path


def test_model_locks(model, parameters):
    done = run_model(model, f"+params={parameters}", "+case=lock")
    assert done.returncode == 0, done.stderr
    figures = logic.parse_figures(done.stdout)
    assert figures["locked"] == 1 and figures["cal_fail"] == 0
    assert 8 < figures["lock_time_us"] < 15


def test_step_starts_with_the_given_phase_error(model, parameters, tmp_path):
    for error in (3e-9, 1e-10, -2e-9):
        trace = tmp_path / "step.txt"
        done = run_model(model, f"+params={parameters}", "+case=step", "+band=9", "+vctrl=0.6", "+plate=0.6",
                         f"+phase_error={error}", "+cycles=3", f"+trace={trace}")
        assert done.returncode == 0, done.stderr
        rows = [line.split() for line in trace.read_text().splitlines()]
        assert len(rows) == 3
        assert float(rows[0][1]) == pytest.approx(error, abs=1e-13)


def test_step_starts_with_a_divider_delay_longer_than_the_start_margin(model, parameters, tmp_path):
    text = parameters.read_text()
    lines = [line for line in text.splitlines() if not line.startswith("divider_delay")]
    slow = tmp_path / "slow_divider.params"
    slow.write_text("\n".join(lines + ["divider_delay 2.04e-9"]) + "\n")
    trace = tmp_path / "step.txt"
    done = run_model(model, f"+params={slow}", "+case=step", "+band=9", "+vctrl=0.6", "+plate=0.6",
                     "+phase_error=-1.25e-9", "+cycles=3", f"+trace={trace}")
    assert done.returncode == 0, done.stderr
    rows = [line.split() for line in trace.read_text().splitlines()]
    assert float(rows[0][1]) == pytest.approx(-1.25e-9, abs=1e-13)


def step_errors(model, parameters, tmp_path, lag):
    lines = [line for line in parameters.read_text().splitlines() if not line.startswith("tuning_delay")]
    path = tmp_path / f"lag_{lag}.params"
    path.write_text("\n".join(lines + [f"tuning_delay {lag}"]) + "\n")
    trace = tmp_path / f"lag_{lag}.txt"
    # band 8 of the typical set gives 400 MHz at 0.5743 V
    done = run_model(model, f"+params={path}", "+case=step", "+band=8", "+vctrl=0.5743", "+plate=0.5743",
                     "+phase_error=-1.2e-9", "+cycles=60", f"+trace={trace}")
    assert done.returncode == 0, done.stderr
    rows = numpy.array([[float(value) for value in line.split()] for line in trace.read_text().splitlines()])
    return rows[:, 1], rows[:, 2]


def test_tuning_lag_slows_the_first_correction_but_not_the_settled_point(model, parameters, tmp_path):
    errors, vctrls = step_errors(model, parameters, tmp_path, 0.0)
    lagged_errors, lagged_vctrls = step_errors(model, parameters, tmp_path, 20e-9)
    first, lagged_first = errors[1] - errors[0], lagged_errors[1] - lagged_errors[0]
    assert first > 0 and 0.3 * first < lagged_first < 0.95 * first
    assert lagged_vctrls[-1] == pytest.approx(vctrls[-1], abs=1e-3)
    assert abs(lagged_errors[-1]) < 0.1 * abs(errors[0])


@pytest.mark.parametrize("edit", [
    lambda text: text.replace("tuning_delay ", "tuning_delay -"),
    lambda text: text.replace("c1 ", "capacitor_one ", 1),
    lambda text: text.replace("resistor 10800", "resistor 10k8"),
    lambda text: text + "window 0.3\n",
    lambda text: "\n".join(line for line in text.splitlines()
                           if not (line.startswith("tuning 25 4 ") and float(line.split()[3]) > 0.15)),
    lambda text: text.replace("pfd_pulse 5.15e-10", ""),
])
def test_model_refuses_bad_parameters(model, tmp_path, edit):
    path = tmp_path / "bad.params"
    path.write_text(edit(logic.parameter_text(logic.load_sets()["typical"])))
    done = run_model(model, f"+params={path}", "+case=lock")
    assert done.returncode != 0
    assert "locked" not in done.stdout


def test_model_refuses_unknown_case_and_missing_file(model, parameters, tmp_path):
    assert run_model(model, f"+params={parameters}", "+case=nocase").returncode != 0
    assert run_model(model, f"+params={tmp_path / 'none.params'}", "+case=lock").returncode != 0


@pytest.mark.parametrize("key, value, misplaced", [
    (None, None, False),
    ("lane_interlock_delay", 1.3e-9, True),     # beyond the 7 delta interval at FREQ = 7.5
    ("lane_select_delay", 2.45e-9, True),       # settles after the next tap of its path has risen
])
def test_late_lane_delays_misplace_edges(model, tmp_path, key, value, misplaced):
    text = logic.parameter_text(logic.load_sets()["typical"])
    if key:
        text = "\n".join(f"{key} {value}" if line.startswith(key) else line for line in text.splitlines()) + "\n"
    path = tmp_path / "lane.params"
    path.write_text(text)
    trace = tmp_path / "lane.txt"
    done = run_model(model, f"+params={path}", "+case=lane", "+freq=7.5", "+phase=0", "+edges=200",
                     f"+trace={trace}")
    assert done.returncode == 0, done.stderr
    figures = logic.parse_figures(done.stdout)
    assert figures["lane_edges"] == 200
    assert (figures["misplaced_edges"] > 0) == misplaced
    kinds = [line.split()[1] for line in trace.read_text().splitlines()]
    assert kinds.count("rise") == 100 and kinds.count("fall") == 100 and kinds.count("tap0") > 0
