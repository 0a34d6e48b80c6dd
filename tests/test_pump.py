import pathlib

import numpy
import pytest

from tick import pump

CASES = pathlib.Path(__file__).parent / "cases"


def sweep():
    """Down current rising 20% per volt about 30 uA at 0.6 V, tracking error 45 mV per volt about 0.55 V."""
    vctrl = numpy.round(numpy.arange(0.20, 1.101, 0.01), 3)
    up = numpy.full(vctrl.size, 30e-6)
    down = 30e-6 * (1 + 0.2 * (vctrl - 0.6))
    tracking = 0.045 * (vctrl - 0.55)
    return vctrl, up, down, tracking


def read_sweep(path):
    table = numpy.loadtxt(path, ndmin=2)
    if table.shape[1] != 4:
        raise ValueError(f"{path}: {table.shape[1]} columns, 4 expected")
    return table.T


# mismatch

def test_mismatch_sign_and_size():
    assert pump.mismatch_pct([33e-6], [27e-6]) == pytest.approx([20.0])
    assert pump.mismatch_pct([27e-6], [33e-6]) == pytest.approx([-20.0])


def test_mismatch_refuses_a_reversed_current():
    with pytest.raises(ValueError):
        pump.mismatch_pct([30e-6, 30e-6], [30e-6, -1e-6])


# window

def test_window_from_tracking_limit():
    # tracking reaches 10 mV at 0.328 and 0.772 V, mismatch stays within 6%
    vctrl, up, down, tracking = sweep()
    assert pump.window(vctrl, up, down, tracking, 0.6) == pytest.approx((0.33, 0.77))


def test_window_from_mismatch_limit():
    # with a 2.5% limit the currents part at 0.475 and 0.725 V, inside the tracking window
    vctrl, up, down, tracking = sweep()
    low, high = pump.window(vctrl, up, down, tracking, 0.6, mismatch_limit_pct=2.5)
    assert (low, high) == pytest.approx((0.48, 0.72))


def test_window_swapped_currents_give_the_same_window():
    vctrl, up, down, tracking = sweep()
    assert pump.window(vctrl, down, up, tracking, 0.6) == pump.window(vctrl, up, down, tracking, 0.6)


def test_window_stops_at_a_gap():
    vctrl, up, down, tracking = sweep()
    tracking = tracking.copy()
    tracking[vctrl == 0.70] = 0.02
    assert pump.window(vctrl, up, down, tracking, 0.6) == pytest.approx((0.33, 0.69))


def test_window_none_at_a_bad_centre():
    vctrl, up, down, tracking = sweep()
    assert pump.window(vctrl, up, down, tracking + 0.05, 0.6) is None
    assert pump.window(vctrl, up, 1.3 * down, tracking, 0.6) is None


def test_window_fails_when_the_sweep_is_too_narrow():
    vctrl, up, down, tracking = sweep()
    inside = (vctrl >= 0.4) & (vctrl <= 0.7)
    with pytest.raises(ValueError, match="widened"):
        pump.window(vctrl[inside], up[inside], down[inside], tracking[inside], 0.6)


def test_window_from_case_file():
    vctrl, up, down, tracking = read_sweep(CASES / "pump_sweep.txt")
    assert pump.window(vctrl, up, down, tracking, 0.6) == pytest.approx((0.40, 0.80))


def test_window_garbled_case_file_fails():
    with pytest.raises(ValueError):
        read_sweep(CASES / "pump_sweep_garbled.txt")


def test_window_unsorted_vctrl_fails():
    vctrl, up, down, tracking = sweep()
    with pytest.raises(ValueError, match="increasing"):
        pump.window(vctrl[::-1], up, down, tracking, 0.6)


# worst and interpolation

def test_worst_over_keeps_sign_in_both_orders():
    vctrl = numpy.array([0.3, 0.4, 0.5, 0.6])
    assert pump.worst_over(vctrl, [1.0, -3.0, 2.0, 9.0], 0.3, 0.5) == -3.0
    assert pump.worst_over(vctrl, [1.0, 3.0, -2.0, 9.0], 0.3, 0.5) == 3.0


def test_worst_over_empty_range_fails():
    with pytest.raises(ValueError):
        pump.worst_over([0.3, 0.4], [1.0, 2.0], 0.5, 0.6)


def test_at_interpolates():
    assert pump.at([0.4, 0.6], [20e-6, 40e-6], 0.45) == pytest.approx(25e-6)


def test_at_outside_fails():
    with pytest.raises(ValueError):
        pump.at([0.4, 0.6], [20e-6, 40e-6], 0.7)


# pulses and delays

def pulse_train():
    """Pulses 300 ps and 500 ps wide with 50 ps edges on a 1.2 V swing."""
    time = numpy.array([0, 1.00, 1.05, 1.30, 1.35, 2.00, 2.05, 2.50, 2.55, 3.00]) * 1e-9
    signal = numpy.array([0, 0, 1.2, 1.2, 0, 0, 1.2, 1.2, 0, 0])
    return time, signal


def test_pulse_widths_known():
    time, signal = pulse_train()
    assert pump.pulse_widths(time, signal, 0.6) == pytest.approx([300e-12, 500e-12], abs=1e-15)


def test_pulse_widths_of_inverted_signal_differ():
    time, signal = pulse_train()
    widths = pump.pulse_widths(time, 1.2 - signal, 0.6)
    assert widths == pytest.approx([700e-12], abs=1e-15)


def test_pulse_widths_without_pulse_fails():
    with pytest.raises(ValueError):
        pump.pulse_widths([0, 1e-9], [0, 0], 0.6)


def test_delays_known_and_missing():
    assert pump.delays([1e-9, 3e-9], [1.2e-9, 3.5e-9], 1e-9) == pytest.approx([0.2e-9, 0.5e-9])
    with pytest.raises(ValueError):
        pump.delays([1e-9, 3e-9], [1.2e-9], 1e-9)


# divider

def test_divides_by_sixteen():
    clock = numpy.arange(100) * 2.5e-9 + 0.1e-9
    divided = clock[::16] + 0.3e-9
    assert pump.divides(clock, divided, 16)
    assert not pump.divides(clock, divided, 8)
    assert not pump.divides(clock, clock[::8], 16)


def test_divides_needs_edges():
    with pytest.raises(ValueError):
        pump.divides(numpy.arange(10) * 1e-9, [5e-9], 16)


# averages and capacitance

def test_mean_between_of_a_ramp():
    time = numpy.linspace(0, 1e-9, 11)
    assert pump.mean_between(time, time * 1e9, 0.2e-9, 0.6e-9) == pytest.approx(0.4)


def test_charge_capacitance_known():
    # 12 uA for 100 ps is 1.2 fC, over 1.2 V that is 1 fF
    time = numpy.array([0, 1.0, 1.0001, 1.1, 1.1001, 2.0]) * 1e-9
    current = numpy.array([0, 0, 12e-6, 12e-6, 0, 0])
    assert pump.charge_capacitance(time, current, 1.2, 0.5e-9, 1.5e-9) == pytest.approx(1e-15, rel=2e-3)


def test_mean_between_outside_fails():
    with pytest.raises(ValueError):
        pump.mean_between([0, 1e-9], [0, 1], 0, 2e-9)


# switch pulses

def steering_pair(start, width, edge=40e-12, vdd=1.2):
    """Gate signals of a pair that sends its current out for width, the complement crossing at mid-edge."""
    time = numpy.array([0, start, start + edge, start + width, start + width + edge, start + width + 1e-9])
    high = numpy.array([0, 0, vdd, vdd, 0, 0])
    return time, high, vdd - high


def test_switch_pulses_known_width():
    time, high, low = steering_pair(1e-9, 450e-12)
    assert pump.switch_pulses(time, high, low) == pytest.approx([450e-12], abs=1e-15)


def test_switch_pulses_swapped_pair_is_not_the_pulse():
    time, high, low = steering_pair(1e-9, 450e-12)
    with pytest.raises(ValueError):
        pump.switch_pulses(time, low, high)


def test_switch_pulses_garbled_input_fails():
    time, high, low = steering_pair(1e-9, 450e-12)
    high = high.copy()
    high[2] = numpy.nan
    with pytest.raises(ValueError):
        pump.switch_pulses(time, high, low)
    with pytest.raises(ValueError):
        pump.switch_pulses(time, high[:-1], low)


# charge per cycle and the charge line

def test_charge_per_cycle_known():
    # 30 uA for 500 ps in each 40 ns cycle is 15 fC
    period = 40e-9
    time = numpy.arange(0, 4 * period, 10e-12)
    current = numpy.where((time % period >= 4e-9) & (time % period < 4.5e-9), 30e-6, 0.0)
    edges = 4e-9 + period * numpy.arange(4)
    charge = pump.charge_per_cycle(time, current, edges, period, 2e-9)
    assert charge == pytest.approx([15e-15] * 3, rel=0.03)


def test_charge_per_cycle_needs_a_whole_cycle():
    with pytest.raises(ValueError):
        pump.charge_per_cycle([0, 10e-9], [0, 0], [4e-9], 40e-9, 2e-9)


def test_charge_line_known():
    offsets = numpy.array([-20, -5, 0, 5, 20]) * 1e-12
    slope, intercept = pump.charge_line(offsets, 30e-6 * offsets + 2.7e-15)
    assert slope == pytest.approx(30e-6)
    assert intercept == pytest.approx(2.7e-15)


def test_charge_line_unsorted_fails():
    with pytest.raises(ValueError):
        pump.charge_line([5e-12, 0, -5e-12], [1e-16, 0, -1e-16])


def test_lock_offset_known_both_signs():
    # 2.7 fC at zero offset on a 30 uA pump vanishes with fb 90 ps early, -2.7 fC with fb 90 ps late
    assert pump.lock_offset(2.7e-15, 30e-6, 1e-9) == pytest.approx(-90e-12)
    assert pump.lock_offset(-2.7e-15, 30e-6, 1e-9) == pytest.approx(90e-12)
    assert pump.lock_offset(2.7e-15, 60e-6, 1e-9) == pytest.approx(-45e-12)


def test_lock_offset_wrong_gain_fails():
    with pytest.raises(ValueError, match="rise"):
        pump.lock_offset(2.7e-15, -30e-6, 1e-9)
    with pytest.raises(ValueError, match="rise"):
        pump.lock_offset(2.7e-15, 0.0, 1e-9)


def test_lock_offset_beyond_the_limit_fails():
    with pytest.raises(ValueError, match="beyond"):
        pump.lock_offset(2.7e-15, 30e-6, 50e-12)


def test_lock_offset_garbled_input_fails():
    with pytest.raises(ValueError):
        pump.lock_offset(None, 30e-6, 1e-9)
    with pytest.raises(ValueError):
        pump.lock_offset(float("nan"), 30e-6, 1e-9)


# dead zone

def test_dead_zone_none_on_a_line():
    offsets = numpy.array([-20, -10, -5, 0, 5, 10, 20]) * 1e-12
    assert pump.dead_zone(offsets, 30e-6 * offsets - 0.2e-15, 30e-6) == 0


def test_dead_zone_flat_middle():
    # no charge moves between -5 and +5 ps
    offsets = numpy.array([-20, -10, -5, 0, 5, 10, 20]) * 1e-12
    charges = 30e-6 * numpy.sign(offsets) * numpy.maximum(numpy.abs(offsets) - 5e-12, 0)
    assert pump.dead_zone(offsets, charges, 30e-6) == pytest.approx(10e-12)


def test_dead_zone_half_gain_is_caught():
    offsets = numpy.array([-10, 0, 10]) * 1e-12
    assert pump.dead_zone(offsets, 14e-6 * offsets, 30e-6) == pytest.approx(20e-12)
    assert pump.dead_zone(offsets, 16e-6 * offsets, 30e-6) == 0


def test_dead_zone_unsorted_fails():
    with pytest.raises(ValueError):
        pump.dead_zone([10e-12, 0, -10e-12], [0, 0, 0], 30e-6)


# ripple tone and spur

def ripple_run(amplitude, drift=0.0, phase=0.3):
    fref = 25e6
    time = numpy.sort(numpy.concatenate([numpy.linspace(0, 4 / fref, 1601), [1.234e-8, 5.5e-8]]))
    values = 0.6 + drift * time * fref + amplitude * numpy.sin(2 * numpy.pi * fref * time + phase)
    return time, values, fref


def test_tone_known_amplitude():
    time, values, fref = ripple_run(1e-3)
    assert pump.tone(time, values, fref, 1 / fref, 2) == pytest.approx(1e-3, rel=1e-3)


def test_tone_either_sign():
    time, values, fref = ripple_run(-1e-3)
    assert pump.tone(time, values, fref, 1 / fref, 2) == pytest.approx(1e-3, rel=1e-3)


def test_tone_ignores_a_drift():
    # 2 mV a cycle of ramp under a 0.5 mV tone
    time, values, fref = ripple_run(0.5e-3, drift=2e-3)
    assert pump.tone(time, values, fref, 1 / fref, 2) == pytest.approx(0.5e-3, rel=1e-3)


def test_tone_of_the_second_harmonic_is_not_taken():
    fref = 25e6
    time = numpy.linspace(0, 4 / fref, 4001)
    values = 1e-3 * numpy.sin(4 * numpy.pi * fref * time)
    assert pump.tone(time, values, fref, 0, 4) < 1e-6


def test_tone_outside_the_run_fails():
    time, values, fref = ripple_run(1e-3)
    with pytest.raises(ValueError):
        pump.tone(time, values, fref, 3 / fref, 2)


def test_spur_known_values():
    # 1 mV at 400 MHz/V and 25 MHz: 400 kHz peak deviation, 20 log10(0.008)
    assert pump.spur_dbc(400e6, 1e-3, 25e6) == pytest.approx(-41.938, abs=1e-3)
    assert pump.spur_dbc(400e6, -1e-3, 25e6) == pytest.approx(-41.938, abs=1e-3)
    assert pump.spur_dbc(-400e6, 1e-3, 25e6) == pytest.approx(-41.938, abs=1e-3)


def test_spur_factor_two_is_six_db():
    assert pump.spur_dbc(400e6, 2e-3, 25e6) - pump.spur_dbc(400e6, 1e-3, 25e6) == pytest.approx(6.0206, abs=1e-4)
    assert pump.spur_dbc(400e6, 1e-3, 12.5e6) - pump.spur_dbc(400e6, 1e-3, 25e6) == pytest.approx(6.0206, abs=1e-4)


def test_spur_from_a_simulated_ripple():
    time, values, fref = ripple_run(-0.8e-3, drift=1e-4)
    ripple = pump.tone(time, values, fref, 1 / fref, 2)
    assert pump.spur_dbc(300e6, ripple, fref) == pytest.approx(20 * numpy.log10(300e6 * 0.8e-3 / 50e6), abs=0.01)


def test_spur_garbled_input_fails():
    with pytest.raises(ValueError):
        pump.spur_dbc(400e6, 0.0, 25e6)
    with pytest.raises(ValueError):
        pump.spur_dbc("fast", 1e-3, 25e6)
    with pytest.raises(ValueError):
        pump.spur_dbc(400e6, float("nan"), 25e6)
    with pytest.raises(ValueError):
        pump.spur_dbc(400e6, 1e-3, 0)


# plate settling

def plate(start, target=0.6, tau=0.7e-6, stop=8e-6):
    time = numpy.linspace(0, stop, 8001)
    return time, target + (start - target) * numpy.exp(-time / tau)


def test_settling_time_of_an_exponential_from_either_side():
    # 0.25 V off with 0.7 us: 0.7 ln(0.25 / 0.005) = 2.738 us; 0.3 V off gives 2.866 us
    expected_low = 0.7e-6 * numpy.log(0.25 / 5e-3)
    expected_high = 0.7e-6 * numpy.log(0.3 / 5e-3)
    time, values = plate(0.35)
    assert pump.settling_time(time, values, 0.6, 5e-3) == pytest.approx(expected_low, rel=1e-3)
    time, values = plate(0.9)
    assert pump.settling_time(time, values, 0.6, 5e-3) == pytest.approx(expected_high, rel=1e-3)


def test_settling_time_worst_in_both_orders():
    times = []
    for start in (0.35, 0.9):
        time, values = plate(start)
        times.append(pump.settling_time(time, values, 0.6, 5e-3))
    assert max(times) == max(times[::-1]) == pytest.approx(0.7e-6 * numpy.log(60), rel=1e-3)


def test_settling_time_counts_a_late_excursion():
    time, values = plate(0.35)
    values = values.copy()
    values[(time > 5e-6) & (time < 5.1e-6)] += 0.01
    assert pump.settling_time(time, values, 0.6, 5e-3) > 5e-6


def test_settling_time_unsettled_run_fails():
    time, values = plate(0.35, stop=2e-6)
    with pytest.raises(ValueError, match="end of the run"):
        pump.settling_time(time, values, 0.6, 5e-3)


def test_settling_time_garbled_input_fails():
    time, values = plate(0.35)
    with pytest.raises(ValueError):
        pump.settling_time(time, values[:-1], 0.6, 5e-3)
    values = values.copy()
    values[10] = numpy.inf
    with pytest.raises(ValueError):
        pump.settling_time(time, values, 0.6, 5e-3)


def test_tone_garbled_input_fails():
    time, values, fref = ripple_run(1e-3)
    values = values.copy()
    values[100] = numpy.nan
    with pytest.raises(ValueError):
        pump.tone(time, values, fref, 1 / fref, 2)
    with pytest.raises(ValueError):
        pump.tone(time[::-1], values, fref, 1 / fref, 2)


def test_dead_zone_garbled_input_fails():
    offsets = numpy.array([-10, 0, 10]) * 1e-12
    with pytest.raises(ValueError):
        pump.dead_zone(offsets, [0.0, "x", 1e-16], 30e-6)
    with pytest.raises(ValueError):
        pump.dead_zone(offsets, [0.0, 1e-16], 30e-6)
    with pytest.raises(ValueError):
        pump.dead_zone(offsets, 30e-6 * offsets, 0.0)
