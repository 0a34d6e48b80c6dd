import pathlib

import numpy
import pytest

from tick import measure, spice

CASES = pathlib.Path(__file__).parent / "cases"

F_RING = 400e6
T_RING = 1 / F_RING
T_REF = 40e-9


def sine(cycles=10, points=200, seed=1):
    """0.6 V +- 0.6 V sine at 400 MHz on an uneven time grid, phase zero at t = 0."""
    rng = numpy.random.default_rng(seed)
    steps = rng.uniform(0.5, 1.5, cycles * points)
    time = numpy.concatenate(([0.0], numpy.cumsum(steps)))
    time *= cycles * T_RING / time[-1]
    return time, 0.6 + 0.6 * numpy.sin(2 * numpy.pi * F_RING * time)


def trapezoid(rise_start=1e-9, rise=100e-12, high=400e-12, fall=50e-12):
    """One 0 to 1.2 V pulse with linear edges, every corner on a sample."""
    time = numpy.array([0, rise_start, rise_start + rise, rise_start + rise + high,
                        rise_start + rise + high + fall, 3e-9])
    return time, numpy.array([0, 0, 1.2, 1.2, 0, 0])


def reference_train(cycles=20):
    return numpy.arange(cycles) * T_REF + 5e-9


def decaying_feedback(start_error, cycles=20, constant=3.0):
    reference = reference_train(cycles)
    return reference, reference + start_error * numpy.exp(-numpy.arange(cycles) / constant)


def tuning_table(bands=16, points=5):
    """f = 250 + 24 b + 300 (vctrl - 0.35) MHz over 0.35 to 0.84 V."""
    vctrl = numpy.linspace(0.35, 0.84, points)
    band = numpy.arange(bands)[:, None]
    return vctrl, 250 + 24 * band + 300 * (vctrl - 0.35)


# crossings

def test_sine_rising_at_mid_level():
    time, signal = sine()
    edges = measure.crossings(time, signal, 0.6, "rise")
    assert edges == pytest.approx(numpy.arange(1, 10) * T_RING, abs=1e-13)


def test_sine_falling_at_mid_level():
    time, signal = sine()
    edges = measure.crossings(time, signal, 0.6, "fall")
    assert edges == pytest.approx((numpy.arange(10) + 0.5) * T_RING, abs=1e-13)


def test_sine_off_centre_level_tells_edges_apart():
    time, signal = sine()
    rises = measure.crossings(time, signal, 0.9, "rise")
    falls = measure.crossings(time, signal, 0.9, "fall")
    assert rises == pytest.approx((numpy.arange(10) + 1 / 12) * T_RING, abs=1e-13)
    assert falls == pytest.approx((numpy.arange(10) + 5 / 12) * T_RING, abs=1e-13)


def test_trapezoid_edges_are_exact():
    time, signal = trapezoid()
    assert measure.crossings(time, signal, 0.3, "rise") == pytest.approx([1.025e-9], abs=1e-16)
    assert measure.crossings(time, signal, 0.3, "fall") == pytest.approx([1.5375e-9], abs=1e-16)


def test_signal_that_never_crosses_gives_no_edges():
    time, signal = trapezoid()
    assert measure.crossings(time, signal, 1.5, "rise").size == 0


def test_hysteresis_counts_a_wandering_edge_once():
    time = numpy.arange(8) * 1e-10
    signal = numpy.array([0.0, 0.58, 0.62, 0.57, 0.63, 1.2, 1.2, 0.0])
    assert measure.crossings(time, signal, 0.6, "rise").size == 2
    edges = measure.crossings(time, signal, 0.6, "rise", hysteresis=0.1)
    assert edges == pytest.approx([1.5e-10])


def test_hysteresis_needs_the_signal_armed_first():
    time = numpy.arange(4) * 1e-10
    signal = numpy.array([0.55, 1.2, 0.0, 1.2])
    edges = measure.crossings(time, signal, 0.6, "rise", hysteresis=0.1)
    assert edges == pytest.approx([2.5e-10])


def test_crossings_reject_bad_input():
    time, signal = sine()
    with pytest.raises(ValueError, match="edge"):
        measure.crossings(time, signal, 0.6, "up")
    with pytest.raises(ValueError, match="points"):
        measure.crossings(time[:-1], signal, 0.6, "rise")
    with pytest.raises(ValueError, match="sorted"):
        measure.crossings(time[::-1], signal, 0.6, "rise")
    with pytest.raises(ValueError, match="finite"):
        measure.crossings(time, numpy.where(time > 5e-9, numpy.nan, signal), 0.6, "rise")
    with pytest.raises(ValueError, match="missing"):
        measure.crossings(None, signal, 0.6, "rise")
    with pytest.raises(ValueError, match="at least"):
        measure.crossings([], [], 0.6, "rise")
    with pytest.raises(ValueError, match="numeric"):
        measure.crossings(time[:2], ["0.1", "high"], 0.6, "rise")
    with pytest.raises(ValueError, match="hysteresis"):
        measure.crossings(time, signal, 0.6, "rise", hysteresis=-0.1)
    with pytest.raises(ValueError, match="level"):
        measure.crossings(time, signal, None, "rise")


@pytest.fixture(scope="module")
def kit_inverters(tmp_path_factory):
    folder = tmp_path_factory.mktemp("kit_inverters")
    spice.run((CASES / "measure_kit_inverters.sp").read_text(), folder, "measure_kit_inverters", minutes=2)
    table = spice.wrdata(folder / "measure_kit_inverters.txt", 2)
    return table[:, 0], table[:, 1], table[:, 2]


def test_kit_inverter_edges_follow_their_source(kit_inverters):
    time, clock, _ = kit_inverters
    rises = measure.crossings(time, clock, 0.6, "rise", hysteresis=0.1)
    falls = measure.crossings(time, clock, 0.6, "fall", hysteresis=0.1)
    assert rises.size == 5 and falls.size == 5
    # two inverter delays after the source edge starts
    assert numpy.all((rises - 0.2e-9) % T_RING < 0.2e-9)
    assert numpy.all((falls - 1.45e-9) % T_RING < 0.2e-9)
    assert numpy.array_equal(rises, measure.crossings(time, clock, 0.6, "rise"))


def test_kit_inverter_frequency_and_offset(kit_inverters):
    time, clock, late = kit_inverters
    assert measure.frequency(time, clock, 0.6, 1, 3) == pytest.approx(F_RING, rel=1e-4)
    early_edges = measure.crossings(time, clock, 0.6, "rise")
    late_edges = measure.crossings(time, late, 0.6, "rise")
    assert measure.phase_errors(early_edges, late_edges) == pytest.approx(numpy.full(4, 300e-12), abs=1e-12)
    assert measure.phase_errors(late_edges, early_edges) == pytest.approx(numpy.full(5, -300e-12), abs=1e-12)


# periods and frequency

def test_periods_known():
    assert measure.periods([1.0, 3.0, 7.0]) == pytest.approx([2.0, 4.0])


def test_periods_reject_short_or_unsorted():
    with pytest.raises(ValueError):
        measure.periods([1.0])
    with pytest.raises(ValueError, match="increasing"):
        measure.periods([1.0, 3.0, 2.0])


def test_frequency_of_sine():
    time, signal = sine()
    assert measure.frequency(time, signal, 0.6, 2, 5) == pytest.approx(F_RING, rel=1e-6)


# ring frequency under a fixed time step

GOLDEN_STEP = T_RING / (50 + (3 - 5 ** 0.5) / 2)


def planted_ring(frequency, step, cycles=24, shift=3e-12, rise=300e-12, vdd=1.2):
    """A ring's tap sampled every `step`, with linear 300 ps edges and each rising edge moved by `shift`
    times the sine of its position between two time points, as a fixed time step moves a simulated edge."""
    period = 1 / frequency
    ideal = numpy.arange(1, cycles + 1) * period
    rises = ideal + shift * numpy.sin(2 * numpy.pi * (ideal / step % 1))
    corners = numpy.column_stack([rises - rise / 2, rises + rise / 2, rises + period / 2 - rise / 2,
                                  rises + period / 2 + rise / 2]).ravel()
    levels = numpy.tile([0.0, vdd, vdd, 0.0], cycles)
    time = numpy.arange(0, (cycles + 1) * period, step)
    return time, numpy.interp(time, corners, levels, left=0.0, right=0.0)


def test_ring_frequency_takes_out_the_time_step():
    time, signal = planted_ring(F_RING * (1 + 500e-6), GOLDEN_STEP)
    window = (0.5 * T_RING, 24.5 * T_RING)
    assert measure.ring_frequency(time, signal, 0.6, *window) == pytest.approx(F_RING * (1 + 500e-6), rel=1e-6)

    # the first and last edges alone misread it by tens of ppm
    edges = measure.crossings(time, signal, 0.6, "rise")
    assert abs((edges.size - 1) / (edges[-1] - edges[0]) / (F_RING * (1 + 500e-6)) - 1) > 20e-6


def test_ring_frequency_of_half_the_rate():
    time, signal = planted_ring(F_RING / 2, GOLDEN_STEP, cycles=16)
    assert measure.ring_frequency(time, signal, 0.6, T_RING, 32 * T_RING) == pytest.approx(F_RING / 2, rel=2e-6)


def test_ring_frequency_of_a_ring_that_visits_three_places_between_time_points():
    frequency = F_RING * (50 + (3 - 5 ** 0.5) / 2) / 50.33
    time, signal = planted_ring(frequency, GOLDEN_STEP)
    assert measure.ring_frequency(time, signal, 0.6, 0.5 * T_RING, 24.5 * T_RING) == \
        pytest.approx(frequency, rel=5e-6)


def test_ring_frequency_refuses_a_ring_in_step_with_the_time_step():
    time, signal = planted_ring(F_RING * 1.0003, T_RING / 50)
    with pytest.raises(ValueError, match="too slowly"):
        measure.ring_frequency(time, signal, 0.6, 0.5 * T_RING, 24.5 * T_RING)


def test_ring_frequency_missing_or_garbled():
    time, signal = planted_ring(F_RING, GOLDEN_STEP)
    window = (0.5 * T_RING, 24.5 * T_RING)
    with pytest.raises(ValueError, match="at least 10 needed"):
        measure.ring_frequency(time, signal, 0.6, 0.5 * T_RING, 8.5 * T_RING)
    with pytest.raises(ValueError, match="inside the run"):
        measure.ring_frequency(time, signal, 0.6, window[0], 30 * T_RING)
    with pytest.raises(ValueError, match="not finite"):
        measure.ring_frequency(time, numpy.where(time > 3 * T_RING, numpy.nan, signal), 0.6, *window)
    with pytest.raises(ValueError, match="points"):
        measure.ring_frequency(time, signal[:-1], 0.6, *window)
    with pytest.raises(ValueError, match="increasing"):
        measure.ring_frequency(time[::-1], signal, 0.6, *window)
    with pytest.raises(ValueError, match="missing"):
        measure.ring_frequency(time, None, 0.6, *window)


def test_frequency_needs_enough_periods():
    time, signal = sine()
    with pytest.raises(ValueError, match="periods"):
        measure.frequency(time, signal, 0.6, 2, 7)
    with pytest.raises(ValueError, match="periods"):
        measure.frequency(time, signal, 0.6, 9, 1)
    with pytest.raises(ValueError, match="periods"):
        measure.frequency(time, signal, 1.5, 0, 1)
    with pytest.raises(ValueError, match="integer"):
        measure.frequency(time, signal, 0.6, 0.5, 1)
    with pytest.raises(ValueError, match="count"):
        measure.frequency(time, signal, 0.6, 0, 0)


# phase errors

@pytest.mark.parametrize("offset", [3e-9, -3e-9])
def test_phase_error_sign(offset):
    reference = reference_train()
    errors = measure.phase_errors(reference, reference + offset)
    assert errors == pytest.approx(numpy.full(errors.size, offset), abs=1e-15)
    assert errors.size == (19 if offset > 0 else 20)


def test_phase_error_pairs_after_first_feedback_edge():
    reference = reference_train()
    times, errors = measure.pair_edges(reference, reference[3:] + 2e-9)
    assert times == pytest.approx(reference[4:])
    assert errors == pytest.approx(numpy.full(16, 2e-9))


def test_phase_error_drops_last_reference_edge_without_late_partner():
    reference = reference_train()
    times, _ = measure.pair_edges(reference, reference[:-1] + 2e-9)
    assert times == pytest.approx(reference[1:-1])


def test_phase_error_ignores_feedback_before_the_reference_starts():
    reference = reference_train()
    feedback = numpy.concatenate((reference[0] - T_REF * numpy.arange(3, 0, -1), reference)) + 1e-9
    assert measure.phase_errors(reference, feedback) == pytest.approx(numpy.full(20, 1e-9))


def test_phase_error_reports_a_cycle_slip():
    reference = reference_train(40)
    feedback = reference[0] + numpy.arange(40) * T_REF * 1.02
    with pytest.raises(ValueError, match="slip"):
        measure.phase_errors(reference, feedback)


def test_phase_error_reports_a_missing_feedback_edge():
    reference = reference_train()
    feedback = numpy.delete(reference + 1e-9, 10)
    with pytest.raises(ValueError, match="slip or a missing edge"):
        measure.phase_errors(reference, feedback)


def test_phase_error_reports_an_extra_feedback_edge():
    reference = reference_train()
    feedback = numpy.sort(numpy.append(reference + 1e-9, reference[10] + 25e-9))
    with pytest.raises(ValueError, match="faster"):
        measure.phase_errors(reference, feedback)


def test_phase_error_reports_double_rate_feedback():
    reference = reference_train()
    feedback = reference[0] + 1e-9 + numpy.arange(40) * T_REF / 2
    with pytest.raises(ValueError, match="faster"):
        measure.phase_errors(reference, feedback)


def test_phase_error_reports_feedback_that_stops():
    reference = reference_train()
    with pytest.raises(ValueError, match="slip or a missing edge"):
        measure.phase_errors(reference, reference[:12] + 1e-9)


def test_phase_error_rejects_bad_trains():
    reference = reference_train()
    with pytest.raises(ValueError, match="missing"):
        measure.phase_errors(reference, None)
    with pytest.raises(ValueError, match="increasing"):
        measure.phase_errors(reference[::-1], reference)
    with pytest.raises(ValueError, match="at least"):
        measure.phase_errors(reference, [])
    with pytest.raises(ValueError, match="no reference edge"):
        measure.phase_errors(reference, [reference[-1] + 1e-9])


# settling and lock

def test_settled_known():
    errors = [5e-9, 1e-9, 40e-12, -40e-12, 10e-12]
    assert measure.settled(errors, 50e-12, 3) is True
    assert measure.settled(errors, 50e-12, 4) is False
    assert measure.settled(errors, 30e-12, 3) is False


def test_settled_needs_count_values():
    with pytest.raises(ValueError, match="at least"):
        measure.settled([1e-12, 2e-12], 50e-12, 3)
    with pytest.raises(ValueError, match="tolerance"):
        measure.settled([1e-12, 2e-12], -50e-12, 1)


@pytest.mark.parametrize("start_error", [6e-9, -6e-9])
def test_locked_after_a_decaying_error(start_error):
    reference, feedback = decaying_feedback(start_error)
    decision, errors = measure.locked(reference, feedback, 50e-12, 5, 2e-9)
    assert decision == 1
    assert errors == pytest.approx((feedback - reference)[-errors.size:], abs=1e-18)
    assert errors.size == (19 if start_error > 0 else 20)


def test_not_locked_without_a_start_error():
    reference = reference_train()
    decision, _ = measure.locked(reference, reference + 10e-12, 50e-12, 5, 2e-9)
    assert decision == 0


def test_not_locked_when_still_settling():
    reference, feedback = decaying_feedback(6e-9, constant=6.0)
    decision, _ = measure.locked(reference, feedback, 50e-12, 5, 2e-9)
    assert decision == 0


def test_lock_checks_the_feedback_period():
    reference, feedback = decaying_feedback(6e-9)
    feedback[-5:] += numpy.linspace(-30e-12, 30e-12, 5)
    assert measure.locked(reference, feedback, 50e-12, 5, 2e-9)[0] == 1
    assert measure.locked(reference, feedback, 50e-12, 5, 2e-9, period_fraction=1e-4)[0] == 0


def test_lock_rejects_bad_arguments():
    reference, feedback = decaying_feedback(6e-9)
    with pytest.raises(ValueError, match="exceed"):
        measure.locked(reference, feedback, 50e-12, 5, 50e-12)
    with pytest.raises(ValueError, match="at least"):
        measure.locked(reference, feedback, 50e-12, 19, 2e-9)
    with pytest.raises(ValueError, match="count"):
        measure.locked(reference, feedback, 50e-12, 1, 2e-9)


# tuning curve

def test_tuning_figures_known():
    vctrl, table = tuning_table()
    assert measure.f_low(table) == pytest.approx(250)
    assert measure.f_high(table) == pytest.approx(250 + 24 * 15 + 300 * 0.49)
    assert measure.overlap_min(table) == pytest.approx(300 * 0.49 - 24)
    assert measure.kvco_min(vctrl, table) == pytest.approx(300)
    assert measure.kvco_max(vctrl, table) == pytest.approx(300)


@pytest.mark.parametrize("pair", [0, 14])
def test_overlap_min_finds_the_worst_pair(pair):
    _, table = tuning_table()
    table[pair + 1:] += 100
    assert measure.overlap_min(table) == pytest.approx(300 * 0.49 - 124)


def test_overlap_is_negative_for_a_gap():
    _, table = tuning_table()
    table[8:] += 200
    assert measure.overlap_min(table) == pytest.approx(300 * 0.49 - 224)


@pytest.mark.parametrize("band", [0, 15])
def test_kvco_extremes_at_either_end(band):
    vctrl, table = tuning_table()
    steps = numpy.array([200, 300, 400, 300]) * numpy.diff(vctrl)
    table[band] = table[band, 0] + numpy.concatenate(([0], numpy.cumsum(steps)))
    assert measure.kvco_min(vctrl, table) == pytest.approx(200)
    assert measure.kvco_max(vctrl, table) == pytest.approx(400)


def test_tuning_table_rejects_bad_tables():
    vctrl, table = tuning_table()
    with pytest.raises(ValueError, match="ragged"):
        measure.f_low([[1.0, 2.0], [3.0]])
    with pytest.raises(ValueError, match="below band"):
        measure.f_high(table[::-1])
    with pytest.raises(ValueError, match="falls"):
        measure.overlap_min(table[:, ::-1])
    with pytest.raises(ValueError, match="points"):
        measure.kvco_min(vctrl[:-1], table)
    with pytest.raises(ValueError, match="increasing"):
        measure.kvco_max(vctrl[::-1], table)
    with pytest.raises(ValueError, match="positive"):
        measure.f_low(table - 300)
    with pytest.raises(ValueError, match="missing"):
        measure.f_low(None)
    with pytest.raises(ValueError, match="two bands"):
        measure.overlap_min(table[:1])


def test_drift_known_in_both_directions():
    assert measure.drift_pct(400, 420) == pytest.approx(100 * 20 / 410)
    assert measure.drift_pct(420, 400) == pytest.approx(100 * 20 / 410)


@pytest.mark.parametrize("worst", [0, 3])
def test_drift_picks_the_worst_band(worst):
    cold = numpy.array([300.0, 350.0, 400.0, 450.0])
    hot = cold * 1.02
    hot[worst] = cold[worst] * 1.05
    assert measure.drift_pct(cold, hot) == pytest.approx(100 * 0.05 / 1.025)


def test_drift_rejects_bad_input():
    with pytest.raises(ValueError, match="above zero"):
        measure.drift_pct(0, 400)
    with pytest.raises(ValueError, match="values"):
        measure.drift_pct([400, 410], [420])
    with pytest.raises(ValueError, match="missing"):
        measure.drift_pct(None, 400)


def _lagged_edges(f0, step, tau, delay, step_at=40e-9, stop=200e-9):
    """Rising edges of a ring at f0 whose frequency steps by `step` at step_at and follows through a
    first-order lag tau after a dead time delay; the phase is integrated in closed form."""
    time = numpy.linspace(0, stop, 2_000_001)
    late = numpy.clip(time - step_at - delay, 0, None)
    answer = late - (tau * (1 - numpy.exp(-late / tau)) if tau > 0 else 0)
    phase = f0 * time + step * answer
    counts = numpy.arange(1, int(phase[-1]))
    return numpy.interp(counts, phase, time)


@pytest.mark.parametrize("tau, delay", [(8e-9, 0.0), (16e-9, 0.0), (0.0, 5e-9), (4e-9, 2e-9)])
def test_tuning_lag_known(tau, delay):
    edges = _lagged_edges(400e6, 4e6, tau, delay)
    lag = measure.tuning_lag(edges, 40e-9, (10e-9, 40e-9), (40e-9 + delay + 8 * tau, 200e-9))
    assert lag == pytest.approx(tau + delay, abs=0.05e-9)


def test_tuning_lag_of_a_step_down():
    edges = _lagged_edges(400e6, -4e6, 8e-9, 0.0)
    assert measure.tuning_lag(edges, 40e-9, (10e-9, 40e-9), (110e-9, 200e-9)) == pytest.approx(8e-9, abs=0.05e-9)


def test_tuning_lag_rejects_bad_input():
    edges = _lagged_edges(400e6, 4e6, 8e-9, 0.0)
    with pytest.raises(ValueError, match="at least 4 needed"):
        measure.tuning_lag(edges, 40e-9, (10e-9, 40e-9), (300e-9, 400e-9))
    with pytest.raises(ValueError, match="too little"):
        measure.tuning_lag(_lagged_edges(400e6, 0.0, 8e-9, 0.0), 40e-9, (10e-9, 40e-9), (110e-9, 200e-9))
    with pytest.raises(ValueError, match="before its control steps"):
        measure.tuning_lag(edges, 60e-9, (10e-9, 40e-9), (110e-9, 200e-9))
    with pytest.raises(ValueError, match="missing"):
        measure.tuning_lag(None, 40e-9, (10e-9, 40e-9), (110e-9, 200e-9))
    with pytest.raises(ValueError, match="strictly increasing"):
        measure.tuning_lag(edges[::-1], 40e-9, (10e-9, 40e-9), (110e-9, 200e-9))
