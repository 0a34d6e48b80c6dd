import importlib

import numpy
import pytest

from tick import lane, spice

DELTA = 156.25e-12
RING = 16 * DELTA
VDD = 1.2


def code(value):
    return lane.freq_code(value)


def ideal_ring(cycles=12, start=1e-9):
    """Rising edges of 16 ideal taps, tap k at start + k Δ + n ring periods."""
    return [start + k * DELTA + numpy.arange(cycles) * RING for k in range(16)]


def clock(edges, high_first=False, points=40, rise=60e-12):
    """A 0 to VDD wave with linear edges at the given alternating rise and fall times."""
    time, level = [0.0], [VDD if high_first else 0.0]
    for k, moment in enumerate(edges):
        up = (k % 2 == 0) != high_first
        time += [moment - rise / 2, moment + rise / 2]
        level += [level[-1], VDD if up else 0.0]
    time.append(edges[-1] + 2e-9)
    level.append(level[-1])
    fine = numpy.linspace(0, time[-1], points * len(edges) + 200)
    return fine, numpy.interp(fine, time, level)


# accumulator model

def test_ticks_at_12_25_are_the_specification_sequence():
    assert code(12.25) == 0b1100010000000000
    assert lane.ticks(code(12.25), 0, 6) == [0, 12, 8, 4, 1, 13]


def test_integer_and_half_steps():
    assert numpy.all(numpy.diff(lane.steps([(0, code(8), 3)], 10)) == 8)
    assert list(numpy.diff(lane.steps([(0, code(7.5), 0)], 7))) == [7, 8, 7, 8, 7, 8]
    assert lane.steps([(0, code(8), 3)], 2)[0] == 3


def test_15_999_steps_are_mostly_sixteen():
    intervals = numpy.diff(lane.steps([(0, code(15.999), 0)], 200))
    assert set(intervals) == {15, 16}
    assert numpy.count_nonzero(intervals == 15) == 1


def test_phase_up_delays_one_step_per_edge():
    positions = lane.steps([(0, code(8), 0), (4, code(8), 3)], 10)
    assert list(numpy.diff(positions)) == [8, 8, 8, 8, 9, 9, 9, 8, 8]


def test_phase_one_to_zero_moves_back_not_round_the_ring():
    positions = lane.steps([(0, code(7.5), 1), (2, code(7.5), 0)], 8)
    intervals = list(numpy.diff(positions))
    # the 7 step cannot shrink, so the move waits for the next 8 step
    assert intervals == [7, 8, 7, 7, 7, 8, 7]
    assert positions[-1] - lane.steps([(0, code(7.5), 1)], 8)[-1] == -1


def test_phase_forward_at_15_999_waits_for_a_15_step():
    # after step 0 the carry stays set for 1023 steps, so the one move waits for step 1024
    positions, _, moves = lane.walk([(0, code(15.999), 0), (1, code(15.999), 1)], 1100)
    intervals = numpy.diff(positions)
    assert intervals.max() == 16
    assert list(numpy.flatnonzero(moves)) == [1024]
    assert intervals[1024] == 16


def test_freq_change_applies_from_its_step_on():
    # the second review's case: 8 then 15.999, the period must double from the change on
    positions = lane.steps([(0, code(8), 0), (6, code(15.999), 0)], 12)
    intervals = list(numpy.diff(positions))
    assert intervals[:6] == [8] * 6
    assert all(step in (15, 16) for step in intervals[6:])


def test_walk_reports_word_and_moves():
    _, in_force, moves = lane.walk([(0, code(8), 0), (3, code(12), 2)], 8)
    assert list(in_force) == [0, 0, 0, 1, 1, 1, 1]
    assert list(moves) == [0, 0, 0, 1, 1, 0, 0]


@pytest.mark.parametrize("words", [[], [(1, code(8), 0)], [(0, code(8), 0), (0, code(9), 0)],
                                   [(0, 7 * 4096, 0)], [(0, code(8), 16)], [(0, 8.0, 0)], [(0, code(8))]])
def test_bad_words_raise(words):
    with pytest.raises(ValueError):
        lane.steps(words, 4)


def test_freq_code_range():
    assert code(7.5) == lane.FREQ_MIN
    with pytest.raises(ValueError):
        code(7.4)
    with pytest.raises(ValueError):
        code(16)
    with pytest.raises(ValueError):
        code("eight")


def test_application_steps():
    assert lane.application_steps([2, 10]) == [2 + lane.APPLY_AFTER_COPY, 10 + lane.APPLY_AFTER_COPY]
    with pytest.raises(ValueError):
        lane.application_steps([3])
    with pytest.raises(ValueError):
        lane.application_steps([10, 2])


# ring and model times

def test_ring_sequence_in_order():
    times, taps = lane.ring_sequence(ideal_ring(), 0)
    assert list(taps[:18]) == list(range(16)) + [0, 1]
    assert numpy.allclose(numpy.diff(times), DELTA)


def test_ring_sequence_catches_swapped_taps():
    rises = ideal_ring()
    rises[3], rises[4] = rises[4], rises[3]
    with pytest.raises(ValueError):
        lane.ring_sequence(rises, 0)
    with pytest.raises(ValueError):
        lane.ring_sequence(rises[:15], 0)


def test_expected_taps_follow_the_model():
    times, taps = lane.ring_sequence(ideal_ring(), 0)
    positions = lane.steps([(0, code(12.25), 0)], 6)
    expected = lane.expected_taps(times, taps, 0, positions)
    assert expected == pytest.approx(1e-9 + numpy.array([0, 12, 24, 36, 49, 61]) * DELTA, abs=1e-15)
    with pytest.raises(ValueError):
        lane.expected_taps(times, taps, 1, positions)


def test_expected_taps_drop_positions_past_the_ring():
    times, taps = lane.ring_sequence(ideal_ring(cycles=2), 0)
    assert lane.expected_taps(times, taps, 0, lane.steps([(0, code(8), 0)], 10)).size == 4


# misplaced edges

def lane_edges(freq=12.25, count=16, latency=0.7e-9):
    times, taps = lane.ring_sequence(ideal_ring(), 0)
    expected = lane.expected_taps(times, taps, 0, lane.steps([(0, code(freq), 0)], count)) + latency
    return expected[0::2], expected[1::2]


def test_edges_on_their_taps_are_not_misplaced():
    rises, falls = lane_edges()
    assert lane.misplaced(rises, falls, rises + 20e-12, falls - 20e-12, DELTA / 2, 1) == 0


def test_edge_one_ring_cycle_late_is_misplaced():
    rises, falls = lane_edges()
    late = rises.copy()
    late[3] += RING
    assert lane.misplaced(rises, falls, numpy.sort(late), falls, DELTA / 2, 1) >= 1


def test_edge_one_tap_off_is_misplaced():
    rises, falls = lane_edges()
    off = falls.copy()
    off[2] += DELTA
    assert lane.misplaced(rises, falls, rises, off, DELTA / 2, 1) == 2


def test_swapped_rise_and_fall_are_misplaced():
    rises, falls = lane_edges()
    assert lane.misplaced(rises, falls, falls, rises, DELTA / 2, 1) > 10


def test_missing_and_extra_edges_count():
    rises, falls = lane_edges()
    assert lane.misplaced(rises, falls, rises[1:], falls, DELTA / 2, 1) == 1
    assert lane.misplaced(rises, falls, numpy.sort(numpy.append(rises, rises[2] + 1.1e-9)), falls, DELTA / 2, 1) == 1


def test_latency_follows_the_tap_really_fired():
    rises = ideal_ring()
    # an edge fired on tap 5 one cycle later than the model would have it still shows its own delay
    edge = rises[5][3] + 0.8e-9
    delays = lane.latencies([edge], [rises[5][3] + 0.3e-9], [5], rises)
    assert delays == pytest.approx([0.8e-9], abs=1e-15)
    with pytest.raises(ValueError):
        lane.latencies([edge], [edge + 1e-12], [5], rises)
    with pytest.raises(ValueError):
        lane.latencies([edge, edge + 1e-9], [edge], [5], rises)


def test_match_takes_nearest_unused():
    assert list(lane.match([1.0, 2.0], [1.02, 1.05, 2.1], 0.2)) == [0, 2]
    assert list(lane.match([1.0], [1.5], 0.2)) == [-1]


# runts

def test_clean_clock_has_no_runt():
    time, wave = clock(numpy.arange(1, 20) * 1.1e-9)
    assert lane.runt_pulses(time, wave, 0.2 * VDD, 0.8 * VDD, 3 * DELTA) == 0


def test_pulse_short_of_the_far_level_is_a_runt():
    time, wave = clock(numpy.arange(1, 9) * 1.1e-9)
    bump = (time > 9.5e-9) & (time < 9.9e-9)
    wave[bump] = 0.7
    assert lane.runt_pulses(time, wave, 0.2 * VDD, 0.8 * VDD, 0.1e-9) == 1


def test_narrow_pulse_is_a_runt():
    edges = list(numpy.arange(1, 8) * 1.1e-9) + [8.8e-9, 8.9e-9]
    time, wave = clock(edges, points=400)
    assert lane.runt_pulses(time, wave, 0.2 * VDD, 0.8 * VDD, 3 * DELTA) == 1


def test_excursion_below_half_way_is_a_runt():
    time, wave = clock(numpy.arange(1, 9) * 1.1e-9)
    bump = (time > 9.5e-9) & (time < 9.9e-9)
    wave[bump] = 0.4
    assert lane.runt_pulses(time, wave, 0.2 * VDD, 0.8 * VDD, 3 * DELTA) == 1


def test_runt_input_faults_raise():
    time, wave = clock(numpy.arange(1, 5) * 1.1e-9)
    with pytest.raises(ValueError):
        lane.runt_pulses(time, wave[:-1], 0.24, 0.96, 1e-10)
    with pytest.raises(ValueError):
        lane.runt_pulses(time, numpy.where(time > 2e-9, numpy.nan, wave), 0.24, 0.96, 1e-10)
    with pytest.raises(ValueError):
        lane.runt_pulses(time, wave, 0.96, 0.24, 1e-10)


# periods, settling and margins

def test_period_error_picks_the_worst_in_either_order():
    nominal = 2.5e-9
    long_first = numpy.cumsum([0, nominal * 1.03, nominal * 0.99, nominal])
    long_last = numpy.cumsum([0, nominal * 0.99, nominal, nominal * 1.03])
    assert lane.period_error_pct(long_first, nominal) == pytest.approx(3.0)
    assert lane.period_error_pct(long_last, nominal) == pytest.approx(3.0)
    assert lane.period_error_pct([0, nominal * 2], nominal) == pytest.approx(100.0)
    with pytest.raises(ValueError):
        lane.period_error_pct([1e-9], nominal)
    with pytest.raises(ValueError):
        lane.period_error_pct([2e-9, 1e-9], nominal)


def test_margin_picks_the_least_in_either_order():
    assert lane.margin_pct([0.5e-9, 0.6e-9], 1e-9) == pytest.approx(40.0)
    assert lane.margin_pct([0.6e-9, 0.5e-9], 1e-9) == pytest.approx(40.0)
    assert lane.margin_pct([1.2e-9], 1e-9) == pytest.approx(-20.0)
    with pytest.raises(ValueError):
        lane.margin_pct([], 1e-9)


def test_settle_time_of_a_ramp():
    time = numpy.linspace(0, 2e-9, 2001)
    rising = numpy.clip((time - 0.5e-9) / 0.4e-9, 0, 1) * VDD
    steady = numpy.full(time.size, VDD)
    lines = numpy.column_stack([rising, steady])
    # within 10% of 1.2 V from 0.5 + 0.9 x 0.4 ns
    assert lane.settle_times(time, lines, [0.2e-9], [1.8e-9], VDD)[0] == pytest.approx(0.66e-9, abs=2e-12)
    assert lane.settle_times(time, steady[:, None], [0.2e-9], [1.8e-9], VDD)[0] == 0
    with pytest.raises(ValueError):
        lane.settle_times(time, lines, [1.0e-9], [0.5e-9], VDD)
    with pytest.raises(ValueError):
        lane.settle_times(time, lines[:-1], [0.2e-9], [1.8e-9], VDD)


def test_selected_tap_from_one_hot_lines():
    time = numpy.linspace(0, 1e-9, 11)
    lines = numpy.zeros((11, 16))
    lines[:, 9] = VDD
    assert lane.selected_taps(time, lines, [0.5e-9], VDD / 2) == [9]
    lines[:, 3] = VDD
    with pytest.raises(ValueError):
        lane.selected_taps(time, lines, [0.5e-9], VDD / 2)
    with pytest.raises(ValueError):
        lane.selected_taps(time, numpy.zeros((11, 16)), [0.5e-9], VDD / 2)
    with pytest.raises(ValueError):
        lane.selected_taps(time, lines[:, :15], [0.5e-9], VDD / 2)


# bench schedule and the figures from its parts

@pytest.fixture(scope="module")
def bench():
    return importlib.import_module("benches.lane")


def test_parts_keep_every_case(bench):
    freqs = {freq for reset, schedule in bench.PARTS for freq in [reset[0]] + [word[0] for word in schedule]}
    assert freqs == {7.5, 8, 9.25, 10.5, 12, 12.25, 13.75, 15.999}
    chains = [[reset[0]] + [word[0] for word in schedule] for reset, schedule in bench.PARTS]
    for change in ([8, 12, 8], [8, 15.999, 7.5]):
        assert any(chain[k:k + 3] == change for chain in chains for k in range(len(chain)))
    moves = {(after[0], (after[1] > before[1]) - (after[1] < before[1])) for reset, schedule in bench.PARTS
             for before, after in zip([reset] + schedule[:-1], schedule)}
    assert {(8, 1), (8, -1), (12, -1), (15.999, -1)} <= moves
    assert sum(reset == bench.TICKS_WORD for reset, _ in bench.PARTS) == 1


def test_loads_wait_for_the_hold(bench):
    for part in bench.PARTS:
        toggles, stop = bench.timeline(part)
        assert toggles[0] > bench.RELEASE_REQUEST
        for before, after in zip(toggles, toggles[1:]):
            assert after - before >= bench.HOLD_PERIODS * bench.period(7.5) + 1e-9
        assert stop > toggles[-1] + (bench.COPY_PERIODS + lane.APPLY_AFTER_COPY / 2) * bench.period(7.5)


def part_result(bench, ring_mhz=400.0, periods=None, settle=(), loop=(), ticks=None, misplaced=0):
    return {"ring_mhz": ring_mhz, "misplaced_edges": misplaced, "runt_pulses": 0,
            "periods": {8: 0.2, 12: 0.3} if periods is None else periods, "settle": list(settle),
            "settle_tap": [delay + 3e-10 for delay in settle], "loop": list(loop), "ticks": ticks,
            "phase_shift_errors": 0, "edges_checked": 40}


def test_combine_takes_the_worst_part_in_either_order(bench):
    first = part_result(bench, 400.4, {8: 0.2, 12: 0.9}, [6e-10, 5e-10], [5e-10], [0, 12, 8, 4, 1, 13], 1)
    second = part_result(bench, 399.9, {8: 1.5}, [8e-10], [7e-10])
    for results in ([first, second], [second, first]):
        figures = bench.combine(results)
        assert figures["period_error_pct"] == 1.5
        assert figures["select_settle_ps"] == pytest.approx(800)
        assert figures["select_margin_pct"] == pytest.approx(lane.margin_pct([8e-10], 7.5 * bench.DELTA))
        assert figures["interlock_ps"] == pytest.approx(700)
        assert figures["ring_mhz"] == 400.4
        assert figures["misplaced_edges"] == 1
        assert figures["ticks_ok"] == 1
        assert figures["edges_checked"] == 80


def test_combine_fails_on_a_missing_case(bench):
    ticks = [0, 12, 8, 4, 1, 13]
    with pytest.raises(ValueError):
        bench.combine([part_result(bench, periods={8: 0.2}, settle=[6e-10], loop=[5e-10], ticks=ticks)])
    with pytest.raises(ValueError):
        bench.combine([part_result(bench, ticks=ticks)])
    with pytest.raises(ValueError):
        bench.combine([part_result(bench, settle=[6e-10], loop=[5e-10])])
    wrong = bench.combine([part_result(bench, settle=[6e-10], loop=[5e-10], ticks=[0, 12, 8, 4, 13, 1])])
    assert wrong["ticks_ok"] == 0


def test_analysis_time_is_read_from_the_log(bench, tmp_path):
    log = tmp_path / "lane.log"
    log.write_text("Total elapsed time (seconds) = 130.2 \nTotal analysis time (seconds) = 120.6\n")
    assert bench.spice_cpu_minutes(log) == pytest.approx(2.01)
    log.write_text("ngspice-45 done\n")
    with pytest.raises(spice.SimulationError):
        bench.spice_cpu_minutes(log)


def test_band_guess_follows_the_nearest_bands(bench):
    step = bench.ring.BAND_STEP
    assert bench.band_guess({}, 8) == pytest.approx(bench.TARGET_MHZ * 1e6)
    assert bench.band_guess({4: 300e6}, 6) == pytest.approx(300e6 * step ** 2)
    assert bench.band_guess({4: 300e6}, 2) == pytest.approx(300e6 / step ** 2)
    for measured in ({4: 300e6, 6: 363e6}, {6: 363e6, 4: 300e6}):
        assert bench.band_guess(measured, 5) == pytest.approx((300e6 * 363e6) ** 0.5)
        assert bench.band_guess(measured, 8) == pytest.approx(363e6 * 363 / 300)
        assert bench.band_guess(measured, 2) == pytest.approx(300e6 * 300 / 363)
    spread = {12: 700e6, 2: 250e6, 4: 300e6}
    assert bench.band_guess(spread, 3) == pytest.approx((250e6 * 300e6) ** 0.5)
    assert bench.band_guess(spread, 10) == pytest.approx(300e6 * (700 / 300) ** 0.75)


def test_period_errors_judge_only_whole_measured_steps(bench):
    nominal = bench.period(8)
    eight, twelve = lane.freq_code(8), lane.freq_code(12)
    edges = [k * nominal / 2 for k in range(7)]
    for shift in (0.01, -0.01):
        measured = list(edges)
        measured[6] += shift * nominal
        errors = bench.period_errors(measured, [eight] * 6, [0] * 6, eight, nominal)
        assert len(errors) == 5 and max(errors) == pytest.approx(1.0) and errors[:4] == pytest.approx([0] * 4)
    measured = list(edges)
    measured[6] += 0.02 * nominal
    assert max(bench.period_errors(measured, [eight] * 6, [0] * 6, eight, nominal)) == pytest.approx(2.0)
    assert max(bench.period_errors(measured, [eight] * 6, [0, 0, 0, 0, 1, 0], eight, nominal)) == pytest.approx(0)
    assert max(bench.period_errors(measured, [eight] * 5 + [twelve], [0] * 6, eight, nominal)) == pytest.approx(0)
    measured[6] = numpy.nan
    assert len(bench.period_errors(measured, [eight] * 6, [0] * 6, eight, nominal)) == 4
    assert bench.period_errors([numpy.nan] * 7, [eight] * 6, [0] * 6, eight, nominal) == []
    assert bench.period_errors(edges, [twelve] * 6, [0] * 6, eight, nominal) == []
    with pytest.raises(ValueError):
        bench.period_errors(edges, [eight] * 4, [0] * 4, eight, nominal)
