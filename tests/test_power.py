import importlib

import numpy
import pytest

from tick import spice

power = importlib.import_module("benches.power")

PERIOD = 40e-9


def supply(levels, steps=4001, stop=2 * PERIOD):
    """Source current of a supply that delivers levels[k] amperes in the k-th equal part of the run."""
    time = numpy.linspace(0, stop, steps)
    part = numpy.minimum((time / stop * len(levels)).astype(int), len(levels) - 1)
    return time, -numpy.asarray(levels, dtype=float)[part]


# mean power

def test_a_known_current_gives_a_known_power():
    time, current = supply([10e-3])
    assert power.mean_power(time, current, 1.2, 0, PERIOD, PERIOD) == pytest.approx(12e-3, rel=1e-9)


def test_the_window_picks_its_own_cycle():
    # 5 mA in the first reference cycle, 15 mA in the second
    time, current = supply([5e-3, 15e-3], steps=8001)
    assert power.mean_power(time, current, 1.2, 0, PERIOD, PERIOD) == pytest.approx(6e-3, rel=1e-3)
    assert power.mean_power(time, current, 1.2, PERIOD, 2 * PERIOD, PERIOD) == pytest.approx(18e-3, rel=1e-3)
    assert power.mean_power(time, current, 1.2, 0, 2 * PERIOD, PERIOD) == pytest.approx(12e-3, rel=1e-3)


def test_uneven_steps_and_a_window_between_points():
    # a pulse train of 2 ns at 20 mA every 4 ns on 1 mA, sampled on uneven steps, averages 10.5 mA
    rng = numpy.random.default_rng(7)
    time = numpy.sort(numpy.concatenate(([0, 3 * PERIOD], rng.uniform(0, 3 * PERIOD, 30000))))
    drawn = numpy.where(numpy.mod(time, 4e-9) < 2e-9, 20e-3, 1e-3)
    start = 0.3e-9 + PERIOD / 3
    result = power.mean_power(time, -drawn, 1.0, start, start + PERIOD, PERIOD)
    assert result == pytest.approx(10.5e-3, rel=5e-3)


def test_a_supply_taking_power_in_fails():
    time, current = supply([10e-3])
    with pytest.raises(ValueError, match="takes in"):
        power.mean_power(time, -current, 1.2, 0, PERIOD, PERIOD)


def test_a_window_of_part_of_a_cycle_fails():
    time, current = supply([10e-3])
    with pytest.raises(ValueError, match="whole number"):
        power.mean_power(time, current, 1.2, 0, 0.75 * PERIOD, PERIOD)
    with pytest.raises(ValueError, match="whole number"):
        power.mean_power(time, current, 1.2, 1e-9, 1e-9 + 1.5 * PERIOD, PERIOD)


def test_a_window_past_the_run_fails():
    time, current = supply([10e-3])
    with pytest.raises(ValueError, match="outside the run"):
        power.mean_power(time, current, 1.2, PERIOD + 1e-9, 2 * PERIOD + 1e-9, PERIOD)


def test_whole_cycles_counts_them():
    assert power.whole_cycles(5e-9, 5e-9 + 3 * PERIOD, PERIOD) == 3
    with pytest.raises(ValueError):
        power.whole_cycles(5e-9, 5e-9, PERIOD)


# a run that is dead or out of lock

def test_a_steady_clock_gives_its_period():
    edges = numpy.arange(0, 50e-9, 2.5e-9) + 0.1e-9
    assert power.steady_clock(edges, 2e-9, 42e-9, 2.5e-9, 0.01) == pytest.approx(2.5e-9)


def test_a_dead_clock_fails():
    with pytest.raises(ValueError, match="not running"):
        power.steady_clock(numpy.array([1e-9]), 2e-9, 42e-9, 2.5e-9, 0.01)


def test_a_clock_that_stops_in_the_window_fails():
    edges = numpy.arange(0, 20e-9, 2.5e-9)
    with pytest.raises(ValueError, match="whole window"):
        power.steady_clock(edges, 2e-9, 42e-9, 2.5e-9, 0.01)


def test_a_clock_still_starting_at_the_window_fails():
    # a first period of 5 ns that spans the window's start, then 2.5 ns
    edges = numpy.concatenate(([0.5e-9], numpy.arange(5.5e-9, 50e-9, 2.5e-9)))
    with pytest.raises(ValueError, match="interval"):
        power.steady_clock(edges, 4e-9, 44e-9, 2.5e-9, 0.1)
    assert power.steady_clock(edges, 6e-9, 46e-9, 2.5e-9, 0.1) == pytest.approx(2.5e-9)
    with pytest.raises(ValueError, match="start has not passed"):
        power.steady_clock(edges, 0.2e-9, 40.2e-9, 2.5e-9, 0.1)


def test_a_clock_at_half_speed_fails():
    edges = numpy.arange(0, 50e-9, 5e-9)
    with pytest.raises(ValueError, match="interval"):
        power.steady_clock(edges, 1e-9, 41e-9, 2.5e-9, 0.1)


def test_phase_errors_keep_their_sign():
    reference = numpy.array([10e-9, 50e-9])
    assert power.phase_errors(reference, reference + 40e-12, 5e-9, 45e-9, 150e-12) == pytest.approx([40e-12])
    assert power.phase_errors(reference, reference - 40e-12, 5e-9, 45e-9, 150e-12) == pytest.approx([-40e-12])


def test_a_loop_out_of_lock_fails():
    reference = numpy.array([10e-9, 50e-9])
    with pytest.raises(ValueError, match="not in lock"):
        power.phase_errors(reference, reference + 1e-9, 5e-9, 45e-9, 150e-12)
    with pytest.raises(ValueError, match="no reference"):
        power.phase_errors(reference, numpy.array([]), 5e-9, 45e-9, 150e-12)


# the run's table

def test_a_missing_column_fails(tmp_path):
    # wrdata's time and value pairs for every vector but the lane clock
    path = tmp_path / "power.txt"
    rows = [[moment, -1e-3] * (len(power.SUPPLIES) + len(power.WAVES) - 1) for moment in (0, 1e-9, 2e-9)]
    numpy.savetxt(path, rows)
    with pytest.raises(spice.SimulationError, match="columns"):
        spice.wrdata(path, len(power.SUPPLIES) + len(power.WAVES))


def test_a_garbled_raw_file_fails(tmp_path):
    path = tmp_path / "lane_state.raw"
    path.write_text("Title: lane\nNo. Variables: 2\nValues:\n0 0.0 1.2\n")
    with pytest.raises(spice.SimulationError):
        power.last_point(path)


def test_the_raw_file_gives_its_last_point(tmp_path):
    path = tmp_path / "lane_state.raw"
    path.write_text("Title: lane\nNo. Variables: 2\nVariables:\n\t0\ttime\ttime\n\t1\tv(xlane.a)\tvoltage\n"
                    "Values:\n 0\t0.0\n\t1.2\n 1\t1e-9\n\t0.3\n")
    assert power.last_point(path) == {"time": 1e-9, "v(xlane.a)": 0.3}


def test_word_levels_of_twelve_and_a_quarter():
    levels = power.word_levels(1.2, 12.25, 0)
    # 12.25 is 1100.010000000000b
    assert [bit for bit in range(16) if levels[f"f{bit}"] > 0] == [10, 14, 15]
    assert all(levels[f"p{bit}"] == 0 for bit in range(4))
    with pytest.raises(ValueError):
        power.word_levels(1.2, 16, 0)
