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


def test_window_fails_at_a_bad_centre():
    vctrl, up, down, tracking = sweep()
    with pytest.raises(ValueError, match="centre"):
        pump.window(vctrl, up, down, tracking + 0.05, 0.6)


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
