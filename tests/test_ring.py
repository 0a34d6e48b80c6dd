import pathlib

import numpy
import pytest

from tick import ring, spice

CASES = pathlib.Path(__file__).parent / "cases"
VDD = 1.2


class Corner:
    name = "tt_1v20_25c"
    vdd = VDD


def square(frequency, start, stop, step=5e-12, duty=0.5, rise=40e-12):
    """A trapezoid clock that is low until start, then runs at frequency."""
    time = numpy.arange(0, stop, step)
    phase = numpy.where(time >= start, ((time - start) * frequency) % 1, 0.0)
    high = (phase >= 1 - duty).astype(float)
    kernel = numpy.ones(max(1, int(rise / step))) / max(1, int(rise / step))
    return time, VDD * numpy.convolve(high, kernel, mode="same")


def write_wrdata(path, time, columns):
    rows = numpy.column_stack([numpy.column_stack([time, column]) for column in columns])
    numpy.savetxt(path, rows)
    return path


def test_window_follows_the_supply():
    assert ring.window(Corner()) == pytest.approx((0.35, 0.90))


def test_band_levels_bit_order():
    assert ring.band_levels(Corner(), 5) == [VDD, 0.0, VDD, 0.0]
    assert ring.band_levels(Corner(), 8) == [0.0, 0.0, 0.0, VDD]


@pytest.mark.parametrize("band", [-1, 16, 2.5])
def test_band_levels_out_of_range(band):
    with pytest.raises(ValueError):
        ring.band_levels(Corner(), band)


def test_nearest_band_both_orders():
    assert ring.nearest_band({6: 380.0, 7: 405.0}, 400) == 7
    assert ring.nearest_band({6: 396.0, 7: 425.0}, 400) == 6


def test_nearest_band_empty():
    with pytest.raises(ValueError):
        ring.nearest_band({}, 400)


def test_measure_known_frequency_and_currents(tmp_path):
    time, ph0 = square(400e6, 1e-9, 40e-9)
    ring_current = numpy.full_like(time, -2e-3)
    bias_current = numpy.full_like(time, -0.25e-3)
    load_current = numpy.full_like(time, -0.5e-3)
    path = write_wrdata(tmp_path / "point.txt", time, [ph0, ring_current, bias_current, load_current])
    result, estimate = ring._measure(Corner(), path)
    assert result["hz"] == pytest.approx(400e6, rel=1e-3)
    assert estimate == pytest.approx(400e6, rel=1e-3)
    assert result["ring_a"] == pytest.approx(2e-3)
    assert result["bias_a"] == pytest.approx(0.25e-3)
    assert result["load_a"] == pytest.approx(0.5e-3)


def test_measure_too_few_cycles_gives_an_estimate_only(tmp_path):
    time, ph0 = square(100e6, 1e-9, 30e-9)
    zero = numpy.zeros_like(time)
    result, estimate = ring._measure(Corner(), write_wrdata(tmp_path / "point.txt", time, [ph0, zero, zero, zero]))
    assert result is None
    assert estimate == pytest.approx(100e6, rel=1e-2)


def test_measure_dead_ring_gives_nothing(tmp_path):
    time = numpy.arange(0, 20e-9, 10e-12)
    flat = numpy.zeros_like(time)
    assert ring._measure(Corner(), write_wrdata(tmp_path / "point.txt", time, [flat] * 4)) == (None, None)


@pytest.mark.parametrize("name", ["ring_wrdata_garbled.txt", "ring_wrdata_three_vectors.txt", "ring_missing.txt"])
def test_measure_bad_file(name):
    with pytest.raises(spice.SimulationError):
        ring._measure(Corner(), CASES / name)


def test_started_clean_start():
    time, ph0 = square(400e6, 2.5e-9, 45e-9)
    assert ring.started(time, ph0, VDD, 2e-9, 400e6) == 1


def test_started_judges_the_settled_cycles():
    time, settled = square(400e6, 2.5e-9, 45e-9)
    _, early = square(300e6, 2.5e-9, 45e-9)
    signal = numpy.where(time < 15e-9, early, settled)
    assert ring.started(time, signal, VDD, 2e-9, 400e6) == 1
    assert ring.started(time, signal, VDD, 2e-9, 300e6) == 0


def test_started_wrong_frequency():
    time, ph0 = square(400e6, 2.5e-9, 80e-9)
    assert ring.started(time, ph0, VDD, 2e-9, 200e6) == 0
    assert ring.started(time, ph0, VDD, 2e-9, 800e6) == 0


def test_started_edges_before_enable():
    time, ph0 = square(400e6, 0.5e-9, 45e-9)
    assert ring.started(time, ph0, VDD, 2e-9, 400e6) == 0


def test_started_late():
    time, ph0 = square(400e6, 6e-9, 50e-9)
    assert ring.started(time, ph0, VDD, 2e-9, 400e6) == 0


def test_started_never():
    time = numpy.arange(0, 50e-9, 10e-12)
    assert ring.started(time, numpy.zeros_like(time), VDD, 2e-9, 400e6) == 0


def test_started_run_too_short():
    time, ph0 = square(400e6, 2.5e-9, 20e-9)
    with pytest.raises(ValueError):
        ring.started(time, ph0, VDD, 2e-9, 400e6)


def test_started_garbled_signal():
    time, ph0 = square(400e6, 2.5e-9, 45e-9)
    ph0[100] = numpy.nan
    with pytest.raises(ValueError):
        ring.started(time, ph0, VDD, 2e-9, 400e6)


def test_start_schedule_pulses_and_switch():
    pulses, clock, switch, stop = ring.start_schedule(400e6, ("direct", "slow"), wait=10e-9, settle=3e-9, cycles=3)
    high = 3e-9 + 5 / 400e6
    assert numpy.ravel(pulses) == pytest.approx([10e-9, 10e-9 + high, 20e-9 + high, 20e-9 + 2 * high])
    assert stop == pytest.approx(20e-9 + 2 * high)
    rises = [time for (time, level), (_, before) in zip(clock[1:], clock) if level == 1.0 and before == 0.0]
    assert rises == pytest.approx([edge + ring.CLOCK_EDGE for pulse in pulses for edge in pulse])
    assert switch[0] == (0.0, 1.0)
    assert switch[-1] == pytest.approx((pulses[1][0] - 5e-9, 0.0))


def test_start_schedule_slow_first():
    _, _, switch, _ = ring.start_schedule(100e6, ("slow", "direct"))
    assert switch[0] == (0.0, 0.0)
    assert switch[-1][1] == 1.0


@pytest.mark.parametrize("hz, drives", [(0.0, ("direct",)), (400e6, ("fast",)), (None, ("slow",))])
def test_start_schedule_garbled(hz, drives):
    with pytest.raises(ValueError):
        ring.start_schedule(hz, drives)


def test_pwl_points_and_scale():
    assert ring.pwl([(0.0, 0.0), (1e-9, 1.0)], 1.2) == "0 0 1e-09 1.2"
    with pytest.raises(ValueError):
        ring.pwl([(1e-9, 0.0), (0.5e-9, 1.0)])


def enable_pulses(pulses, stop, step=5e-12, rise=200e-12):
    """en high over each (rise, fall) pair, with linear edges of `rise`, and the time base."""
    time = numpy.arange(0, stop, step)
    en = numpy.zeros_like(time)
    for up, down in pulses:
        en = numpy.maximum(en, numpy.clip(numpy.minimum((time - up) / rise, (down - time) / rise + 1), 0, 1))
    return time, VDD * en


def ring_in_pulses(time, pulses, frequency, delay=0.3e-9, latched=()):
    """ph0 running at frequency from `delay` after each rise to its fall, except in the pulses listed as latched."""
    ph0 = numpy.zeros_like(time)
    for index, (up, down) in enumerate(pulses):
        if index in latched:
            continue
        _, clock = square(frequency, up + delay, time[-1] + step_of(time), step=step_of(time))
        inside = (time >= up) & (time < down)
        ph0[inside] = clock[:time.size][inside]
    return ph0


def step_of(time):
    return time[1] - time[0]


PULSES = [(10e-9, 25.5e-9), (35.5e-9, 51e-9)]


def test_started_pulses_both_start():
    time, en = enable_pulses(PULSES, 56e-9)
    ph0 = ring_in_pulses(time, PULSES, 400e6)
    assert ring.started_pulses(time, en, ph0, VDD, PULSES, 400e6) == [1, 1]


@pytest.mark.parametrize("latched, expected", [((0,), [0, 1]), ((1,), [1, 0])])
def test_started_pulses_each_judged_alone(latched, expected):
    time, en = enable_pulses(PULSES, 56e-9)
    ph0 = ring_in_pulses(time, PULSES, 400e6, latched=latched)
    assert ring.started_pulses(time, en, ph0, VDD, PULSES, 400e6) == expected


def test_started_pulses_ring_still_running_in_the_hold():
    time, en = enable_pulses(PULSES, 56e-9)
    ph0 = ring_in_pulses(time, [(10e-9, 33e-9), (35.5e-9, 51e-9)], 400e6)
    assert ring.started_pulses(time, en, ph0, VDD, PULSES, 400e6) == [1, 0]


def test_started_pulses_wrong_frequency():
    pulses = [(10e-9, 40e-9), (50e-9, 80e-9)]
    time, en = enable_pulses(pulses, 85e-9)
    ph0 = ring_in_pulses(time, pulses, 400e6)
    assert ring.started_pulses(time, en, ph0, VDD, pulses, 200e6) == [0, 0]
    assert ring.started_pulses(time, en, ph0, VDD, pulses, 800e6) == [0, 0]


def test_started_pulses_en_never_rises():
    time, _ = enable_pulses(PULSES, 56e-9)
    ph0 = ring_in_pulses(time, PULSES, 400e6)
    assert ring.started_pulses(time, numpy.zeros_like(time), ph0, VDD, PULSES, 400e6) == [0, 0]


def test_started_pulses_judged_from_the_slow_rise_of_en():
    time, en = enable_pulses(PULSES, 56e-9, rise=2e-9)
    ph0 = ring_in_pulses(time, PULSES, 400e6, delay=1.2e-9)
    assert ring.started_pulses(time, en, ph0, VDD, PULSES, 400e6) == [1, 1]
    late = ring_in_pulses(time, PULSES, 400e6, delay=4.5e-9)
    assert ring.started_pulses(time, en, late, VDD, PULSES, 400e6) == [0, 0]


def test_started_pulses_garbled():
    time, en = enable_pulses(PULSES, 56e-9)
    with pytest.raises(ValueError):
        ring.started_pulses(time, en, numpy.full(time.size - 1, 0.0), VDD, PULSES, 400e6)


def test_table_round_trip(tmp_path):
    table = numpy.array([[125.0, 214.0, 297.0], [150.5, 240.25, 320.0]])
    ring.write_table(tmp_path / "tuning.txt", Corner(), [0.35, 0.628, 0.9], table)
    name, vctrls, read = ring.read_table(tmp_path / "tuning.txt")
    assert name == "tt_1v20_25c"
    assert vctrls == pytest.approx([0.35, 0.628, 0.9])
    assert read == pytest.approx(table)


@pytest.mark.parametrize("name", ["ring_table_ragged.txt", "ring_table_no_header.txt", "ring_table_bands_skip.txt"])
def test_table_garbled(name):
    with pytest.raises(ValueError):
        ring.read_table(CASES / name)


def test_table_missing():
    with pytest.raises(FileNotFoundError):
        ring.read_table(CASES / "ring_missing.txt")


def test_guesses_from_rows_below():
    assert ring._guesses(numpy.zeros((0, 3)), 3) == [ring.FIRST_GUESS_HZ] * 3
    assert ring._guesses(numpy.array([[100e6, 200e6]]), 2) == pytest.approx([110e6, 220e6])
    rows = numpy.array([[100e6, 200e6], [120e6, 220e6]])
    assert ring._guesses(rows, 2) == pytest.approx([144e6, 242e6])


def test_temperatures_from_log():
    log = "Circuit: * x\nDoing analysis at TEMP = -40.000000 and TNOM = 27.000000\n\nDoing analysis at TEMP = 125.000000 and TNOM = 27.000000\n"
    assert ring._temperatures(log) == [-40.0, 125.0]
    assert ring._temperatures("no analysis here") == []


def test_lock_bands_contain_the_target():
    table = [[120.0, 200.0, 280.0], [300.0, 380.0, 450.0], [390.0, 460.0, 520.0], [470.0, 540.0, 610.0]]
    assert ring.lock_bands(table, 400) == [1, 2]
    assert ring.lock_bands(table, 500) == [2, 3]


def test_lock_bands_none():
    with pytest.raises(ValueError):
        ring.lock_bands([[100.0, 200.0], [210.0, 300.0]], 400)


@pytest.mark.parametrize("table", [[[100.0, numpy.nan]], [100.0, 200.0], [[400.0]]])
def test_lock_bands_garbled(table):
    with pytest.raises(ValueError):
        ring.lock_bands(table, 400)


def test_tracking_known_offset():
    vctrl = numpy.linspace(0.35, 0.9, 12)
    assert ring.tracking_mv(vctrl, vctrl + 0.004) == pytest.approx(4.0)


@pytest.mark.parametrize("end", [0, -1])
def test_tracking_worst_at_either_end(end):
    vctrl = numpy.linspace(0.35, 0.9, 12)
    x = vctrl + 0.002
    x[end] = vctrl[end] - 0.031
    assert ring.tracking_mv(vctrl, x) == pytest.approx(31.0)


@pytest.mark.parametrize("x", [None, [0.35, numpy.nan, 0.9], [0.35, 0.9]])
def test_tracking_garbled(x):
    with pytest.raises(ValueError):
        ring.tracking_mv([0.35, 0.6, 0.9], x)


def test_at_frequency_interpolates():
    assert ring.at_frequency([380.0, 420.0], [9.0, 11.0], 400) == pytest.approx(10.0)
    assert ring.at_frequency([420.0, 300.0, 380.0], [11.0, 6.0, 9.0], 400) == pytest.approx(10.0)


def test_at_frequency_outside():
    with pytest.raises(ValueError):
        ring.at_frequency([300.0, 380.0], [6.0, 9.0], 400)


def test_at_frequency_garbled():
    with pytest.raises(ValueError):
        ring.at_frequency([380.0, 420.0, 450.0], [9.0, 11.0], 400)


def test_node_voltages_from_print_all():
    log = "\n".join(["Doing analysis at TEMP = 25.0", "b0                  =  1.200000e+00", "xvco.q0 = 0.000000e+00",
                     "xvco.xrv.dt = 2.5e+01", "n.xvco.xtp0.nsg13_lv_pmos#gp = 1.1e+00", "vring#branch = -7.1e-03",
                     "xvco.ps = 6.25e-01"])
    assert ring.node_voltages(log) == {"b0": 1.2, "xvco.q0": 0.0, "xvco.ps": 0.625}


def test_node_voltages_no_point():
    with pytest.raises(spice.SimulationError):
        ring.node_voltages("Error: no such vector\nvring#branch = -7.1e-03")


def test_preset_guess_scales_with_band_and_vctrl():
    assert ring.preset_guess(None, 0, 0.6) == pytest.approx(ring.FIRST_GUESS_HZ)
    assert ring.preset_guess((8, 0.6, 550e6), 8, 0.6) == pytest.approx(550e6)
    assert ring.preset_guess((8, 0.6, 550e6), 4, 0.6) == pytest.approx(350e6)
    assert ring.preset_guess((4, 0.6, 350e6), 8, 0.6) == pytest.approx(550e6)
    assert ring.preset_guess((4, 0.6, 350e6), 4, 0.7) > 350e6 > ring.preset_guess((4, 0.6, 350e6), 4, 0.5)


def approach(final, start, tau, stop=8e-6, step=1e-9):
    """An exponential from start to final with time constant tau, sampled every step."""
    time = numpy.arange(0, stop, step)
    return time, final + (start - final) * numpy.exp(-time / tau)


def test_settle_time_rising_exponential():
    time, values = approach(3e-3, 0.0, 0.5e-6)
    assert ring.settle_time(time, values, 3e-3) == pytest.approx(0.5e-6 * numpy.log(200), rel=1e-3)


def test_settle_time_falling_from_above():
    time, values = approach(3e-3, 9e-3, 0.4e-6)
    assert ring.settle_time(time, values, 3e-3) == pytest.approx(0.4e-6 * numpy.log(400), rel=1e-3)


def test_settle_time_negative_final():
    time, values = approach(-4.6e-4, 0.0, 0.5e-6)
    assert ring.settle_time(time, values, -4.6e-4) == pytest.approx(0.5e-6 * numpy.log(200), rel=1e-3)


def test_settle_time_counts_a_late_excursion():
    time, values = approach(1.0, 0.0, 0.2e-6)
    values = numpy.where((time > 3.0e-6) & (time < 3.2e-6), 1.02, values)
    assert ring.settle_time(time, values, 1.0) == pytest.approx(3.2e-6, abs=2e-9)


def test_settle_time_settled_from_the_start():
    time = numpy.linspace(0, 4e-6, 401)
    assert ring.settle_time(time, numpy.full(time.size, 2.0), 2.0) == 0.0


def test_settle_time_never_settles():
    time = numpy.linspace(0, 8e-6, 801)
    with pytest.raises(ValueError, match="ends"):
        ring.settle_time(time, 1.0 + 0.1 * time / 8e-6, 1.0)


def test_settle_time_settles_too_late_to_show():
    time, values = approach(1.0, 0.0, 1.4e-6)
    with pytest.raises(ValueError, match="before the run ends"):
        ring.settle_time(time, values, 1.0)


def test_settle_time_end_away_from_final():
    time, values = approach(1.0, 0.0, 0.2e-6)
    with pytest.raises(ValueError, match="ends"):
        ring.settle_time(time, values, 1.01)


@pytest.mark.parametrize("values, final", [(None, 1.0), ([0.5, 1.0], 1.0), (numpy.full(101, numpy.nan), 1.0),
                                           (numpy.ones(101), 0.0), (numpy.ones(101), None)])
def test_settle_time_missing_or_garbled(values, final):
    with pytest.raises(ValueError):
        ring.settle_time(numpy.linspace(0, 4e-6, 101), values, final, hold=0)


def test_enable_wait_from_the_parameter():
    assert ring.enable_wait(CASES / "ring_pll_ctrl_params.sv") == pytest.approx(1.6e-6)
    assert ring.enable_wait(CASES / "ring_pll_ctrl_params.sv", 50e6) == pytest.approx(0.8e-6)


def test_enable_wait_of_the_design_is_whole_reference_cycles():
    wait = ring.enable_wait()
    assert wait > 0
    assert wait * ring.REFERENCE_HZ == pytest.approx(round(wait * ring.REFERENCE_HZ))


def test_enable_wait_missing(tmp_path):
    with pytest.raises(ValueError):
        ring.enable_wait(tmp_path / "pll_ctrl.sv")


@pytest.mark.parametrize("text", ["module pll_ctrl #(parameter int HOLD_CYCLES = 150) ();\nendmodule\n",
                                  "    parameter int BIAS_CYCLES = 25,\n    parameter int BIAS_CYCLES = 30,\n",
                                  "    parameter int BIAS_CYCLES = twenty,\n"])
def test_enable_wait_garbled(tmp_path, text):
    path = tmp_path / "pll_ctrl.sv"
    path.write_text(text)
    with pytest.raises(ValueError):
        ring.enable_wait(path)


def test_enable_margin_takes_the_slowest_band_in_either_order():
    assert ring.enable_margin(1e-6, {15: 0.7e-6, 0: 0.4e-6}) == pytest.approx((0.7e-6, 0.3e-6))
    assert ring.enable_margin(1e-6, {15: 0.4e-6, 0: 0.7e-6}) == pytest.approx((0.7e-6, 0.3e-6))
    assert ring.enable_margin(1e-6, {15: 4.7e-6, 0: 4.6e-6}) == pytest.approx((4.7e-6, -3.7e-6))


@pytest.mark.parametrize("wait, settles", [(1e-6, {}), (None, {0: 0.5e-6}), (1e-6, {0: None}), (0.0, {0: 0.5e-6})])
def test_enable_margin_missing(wait, settles):
    with pytest.raises(ValueError):
        ring.enable_margin(wait, settles)


def test_printed_values_in_order():
    log = "\n".join(["Doing analysis at TEMP = 25.0", "i(vring) = -6.134096e-03",
                     "v(xvco.nring_f) = 5.035195e-01", "i(vring) = -9.366482e-04"])
    assert ring.printed(log, ring.SUPPLY_CURRENT, 2) == [-6.134096e-03, -9.366482e-04]


def test_settling_is_watched_on_a_net_or_supply():
    assert not ring.SUPPLY_CURRENT.startswith("@")
    assert ring.SUPPLY_CURRENT.startswith("i(") and ring.SUPPLY_CURRENT.endswith(")")


@pytest.mark.parametrize("log", ["i(vring) = -6.134096e-03",
                                 "Error: no such vector\ni(vring) = -6.1e-03\ni(vring) = nan",
                                 "i(vring) = -6.1e-03\ni(vring) = three",
                                 "@n.xvco.xpsdiode.nsg13_lv_pmos[ids] = 3.0e-03\n"
                                 "@n.xvco.xpsdiode.nsg13_lv_pmos[ids] = 4.7e-04"])
def test_printed_values_missing_or_garbled(log):
    with pytest.raises(spice.SimulationError):
        ring.printed(log, ring.SUPPLY_CURRENT, 2)


def stopping(frequency, stop_at, level):
    time, ph0 = square(frequency, 1e-9, 40e-9)
    return time, numpy.where(time > stop_at, level, ph0)


def test_stopped_at_running_ring():
    time, ph0 = square(400e6, 1e-9, 40e-9)
    assert ring.stopped_at(time, ph0, VDD, 0.3e-9, 10e-9) is None


@pytest.mark.parametrize("level", [VDD, 0.0])
def test_stopped_at_held_high_or_low(level):
    time, ph0 = stopping(400e6, 20e-9, level)
    assert ring.stopped_at(time, ph0, VDD, 0.3e-9, 10e-9) == pytest.approx(level)


def test_stopped_at_edge_inside_the_hold():
    time, ph0 = stopping(400e6, 35e-9, VDD)
    assert ring.stopped_at(time, ph0, VDD, 0.3e-9, 10e-9) is None


def test_stopped_at_run_too_short():
    time, ph0 = stopping(400e6, 2e-9, VDD)
    with pytest.raises(ValueError):
        ring.stopped_at(time, ph0, VDD, 0.3e-9, 45e-9)


def test_stopped_at_garbled():
    time, ph0 = stopping(400e6, 20e-9, VDD)
    ph0[100] = numpy.nan
    with pytest.raises(ValueError):
        ring.stopped_at(time, ph0, VDD, 0.3e-9, 10e-9)
    with pytest.raises(ValueError):
        ring.stopped_at(time, ph0[:-1], VDD, 0.3e-9, 10e-9)


def pushed(before_hz, after_hz, step_at, step_v, stop=200e-9, step=4.7e-12, changes=()):
    """A sinusoidal ph0 whose frequency moves from before_hz to after_hz at step_at, as the supply steps by
    step_v over 1 ns; changes adds (time, hz) moves of the frequency alone."""
    time = numpy.arange(0, stop, step)
    hz = numpy.where(time < step_at, before_hz, after_hz)
    for at, value in changes:
        hz = numpy.where(time >= at, value, hz)
    phase = numpy.cumsum(hz) * step
    ph0 = VDD / 2 * (1 - numpy.cos(2 * numpy.pi * phase))
    supply = VDD + step_v * numpy.clip((time - step_at) / 1e-9, 0, 1)
    return time, ph0, supply


@pytest.mark.parametrize("step_v, moved_hz, expected", [(0.02, -1.6e6, -80), (0.02, 3.1e6, 155),
                                                          (-0.02, 1.6e6, -80), (-0.02, -3.1e6, 155)])
def test_pushing_known_step_both_ways(step_v, moved_hz, expected):
    time, ph0, supply = pushed(400e6, 400e6 + moved_hz, 40e-9, step_v)
    assert ring.pushing(time, ph0, supply, 40e-9) == pytest.approx(expected, rel=2e-3)


def test_pushing_reads_only_its_windows():
    changes = [(2e-9, 390e6), (10e-9, 400e6), (40e-9, 410e6), (55e-9, 398.4e6), (195e-9, 380e6)]
    time, ph0, supply = pushed(400e6, 398.4e6, 40e-9, 0.02, stop=240e-9, changes=changes)
    assert ring.pushing(time, ph0, supply, 40e-9) == pytest.approx(-80, rel=2e-3)


def test_pushing_sees_a_change_inside_its_window():
    time, ph0, supply = pushed(400e6, 398.4e6, 40e-9, 0.02, changes=[(120e-9, 396.8e6)])
    assert ring.pushing(time, ph0, supply, 40e-9) < -100


def test_pushing_from_the_file(tmp_path):
    time, ph0, supply = pushed(400e6, 401.6e6, 40e-9, -0.02)
    path = write_wrdata(tmp_path / "step.txt", time, [ph0, supply])
    assert ring.pushing(*ring.read_push_run(path), 40e-9) == pytest.approx(-80, rel=2e-3)


def test_pushing_without_a_supply_step():
    time, ph0, supply = pushed(400e6, 398.4e6, 40e-9, 0.0)
    with pytest.raises(ValueError):
        ring.pushing(time, ph0, supply, 40e-9)


def test_pushing_run_too_short():
    time, ph0, supply = pushed(400e6, 398.4e6, 40e-9, 0.02, stop=150e-9)
    with pytest.raises(ValueError):
        ring.pushing(time, ph0, supply, 40e-9)


def test_pushing_garbled():
    time, ph0, supply = pushed(400e6, 398.4e6, 40e-9, 0.02)
    ph0[5000] = numpy.nan
    with pytest.raises(ValueError):
        ring.pushing(time, ph0, supply, 40e-9)
    with pytest.raises(ValueError):
        ring.pushing(time, ph0[:-1], supply, 40e-9)


@pytest.mark.parametrize("name", ["ring_push_truncated.txt", "ring_wrdata_garbled.txt",
                                  "ring_wrdata_three_vectors.txt", "ring_push_missing.txt"])
def test_push_run_bad_file(name):
    with pytest.raises(spice.SimulationError):
        ring.read_push_run(CASES / name)


def test_settled_pushing_between_two_runs():
    start = pushed(400e6, 400e6, 1.0, 0.0, stop=45e-9)
    time, ph0, supply = pushed(403.1e6, 403.1e6, 1.0, 0.0, stop=45e-9)
    assert ring.settled_pushing(start, (time, ph0, supply - 0.02)) == pytest.approx(-155, rel=2e-3)
    assert ring.settled_pushing(start, (time, ph0, supply + 0.02)) == pytest.approx(155, rel=2e-3)


@pytest.mark.parametrize("figures, expected", [({"up": -80.0, "down": 50.0}, "up"),
                                               ({"down": 50.0, "up": -80.0}, "up"),
                                               ({"up": 50.0, "down": -80.0}, "down"),
                                               ({"down": -80.0, "up": 50.0}, "down")])
def test_worst_pushing_either_order(figures, expected):
    assert ring.worst_pushing(figures) == expected


@pytest.mark.parametrize("figures", [{}, {"up": numpy.nan}, {"up": None}])
def test_worst_pushing_garbled(figures):
    with pytest.raises(ValueError):
        ring.worst_pushing(figures)


@pytest.mark.parametrize("vdd, expected", [(1.14, [0.02]), (1.26, [-0.02]), (1.2, [0.02, -0.02]),
                                           (1.15, [0.02]), (1.25, [-0.02])])
def test_push_steps_stay_inside_the_range(vdd, expected):
    assert ring.push_steps(vdd) == pytest.approx(expected)


@pytest.mark.parametrize("vdd", [1.1, 1.3])
def test_push_steps_outside_the_range(vdd):
    with pytest.raises(ValueError):
        ring.push_steps(vdd)


def test_push_steps_range_too_narrow():
    with pytest.raises(ValueError):
        ring.push_steps(1.2, supply_range=(1.19, 1.21))


def test_lock_point_and_local_slope():
    vctrls = [0.35, 0.45, 0.55, 0.65]
    curve = [300.0, 330.0, 380.0, 400.0]
    assert ring.lock_point(vctrls, curve, 350.0) == pytest.approx(0.49)
    assert ring.local_slope(vctrls, curve, 0.49) == pytest.approx(500.0)
    assert ring.local_slope(vctrls, curve, 0.40) == pytest.approx(300.0)
    assert ring.local_slope(vctrls, curve, 0.65) == pytest.approx(200.0)


@pytest.mark.parametrize("target", [250.0, 450.0])
def test_lock_point_outside_the_band(target):
    with pytest.raises(ValueError):
        ring.lock_point([0.35, 0.65], [300.0, 400.0], target)


def test_lock_point_garbled():
    with pytest.raises(ValueError):
        ring.lock_point([0.35, 0.65], [300.0, numpy.nan], 350.0)
    with pytest.raises(ValueError):
        ring.local_slope([0.35, 0.65], [300.0, 400.0, 500.0], 0.5)
