import pathlib

import numpy
import pytest

from tick import phase_steps

DELTA = phase_steps.DELTA
PERIOD = 16 * DELTA


def ring_edges(steps, cycles=8, start=1e-9):
    """Edge times of 16 phases whose adjacent steps repeat `steps` every cycle."""
    steps = numpy.asarray(steps, dtype=float)
    offsets = numpy.concatenate(([0.0], numpy.cumsum(steps[:-1])))
    period = steps.sum()
    return [start + offsets[k] + numpy.arange(cycles) * period for k in range(16)]


def test_equal_steps():
    measured, period = phase_steps.steps(ring_edges([DELTA] * 16), 6)
    assert period == pytest.approx(PERIOD)
    assert measured == pytest.approx(numpy.full(16, DELTA), abs=1e-16)


def test_known_steps_and_the_wrap():
    steps = numpy.full(16, DELTA)
    steps[4] = 130e-12
    steps[15] = PERIOD - steps[:15].sum()
    measured, _ = phase_steps.steps(ring_edges(steps), 6)
    assert measured[4] == pytest.approx(130e-12, abs=1e-16)
    assert measured[15] == pytest.approx(steps[15], abs=1e-16)
    assert measured.sum() == pytest.approx(PERIOD)


def test_scaled_to_the_nominal_period():
    # a ring 2% slow gives steps 2% long, which scale back to Δ
    steps = numpy.full(16, 1.02 * DELTA)
    steps[7] = 1.02 * 170e-12
    steps[8] = 1.02 * (2 * DELTA - 170e-12)
    measured, period = phase_steps.steps(ring_edges(steps), 5)
    assert period == pytest.approx(1.02 * PERIOD)
    assert measured[7] == pytest.approx(170e-12, abs=1e-16)
    assert measured[0] == pytest.approx(DELTA, abs=1e-16)


def test_a_late_ring_period_is_not_halved():
    measured, period = phase_steps.steps(ring_edges([2 * DELTA] * 16), 4, delta=2 * DELTA)
    assert period == pytest.approx(2 * PERIOD)
    assert measured == pytest.approx(numpy.full(16, 2 * DELTA), abs=1e-16)


def test_starts_at_the_first_phase_0_edge_after_the_settling_time():
    edges = ring_edges([DELTA] * 16, cycles=10)
    rows = phase_steps.cycles(edges, 3, after=edges[0][2] - 1e-12)
    assert rows[0, 0] == pytest.approx(edges[0][2])
    assert rows[0, -1] == pytest.approx(edges[0][3])


def test_mean_over_cycles():
    edges = ring_edges([DELTA] * 16, cycles=4)
    edges[3] = edges[3] + numpy.array([4e-12, -4e-12, 4e-12, -4e-12])
    measured, _ = phase_steps.steps(edges, 2)
    assert measured[2] == pytest.approx(DELTA, abs=1e-16)
    assert measured[3] == pytest.approx(DELTA, abs=1e-16)


def test_swapped_edge_order_fails():
    edges = ring_edges([DELTA] * 16)
    edges[2], edges[3] = edges[3], edges[2]
    with pytest.raises(ValueError, match="phase 3"):
        phase_steps.steps(edges, 4)


def test_a_missing_edge_fails():
    edges = ring_edges([DELTA] * 16)
    edges[9] = numpy.delete(edges[9], 1)
    with pytest.raises(ValueError, match="phase"):
        phase_steps.steps(edges, 4)


@pytest.mark.parametrize("short_first", [True, False])
def test_spread_picks_the_shortest_and_longest_in_either_order(short_first):
    steps = numpy.full(16, DELTA)
    short, long = (3, 11) if short_first else (11, 3)
    steps[short] = 133.5e-12
    steps[long] = 180.7e-12
    steps[0] += PERIOD - steps.sum()
    measured, _ = phase_steps.steps(ring_edges(steps), 4)
    low, high = phase_steps.spread(measured)
    assert low == pytest.approx(133.5e-12, abs=1e-16)
    assert high == pytest.approx(180.7e-12, abs=1e-16)


def test_rms_error_about_delta_and_about_other_steps():
    steps = numpy.full(16, DELTA)
    steps[0], steps[1] = DELTA + 8e-12, DELTA - 8e-12
    assert phase_steps.rms_error(steps, DELTA) == pytest.approx(2e-12)
    other = steps.copy()
    other[5] += 4e-12
    assert phase_steps.rms_error(other, steps) == pytest.approx(1e-12)
    assert phase_steps.rms_error(steps, other) == pytest.approx(1e-12)


def test_too_few_cycles_fails():
    with pytest.raises(ValueError, match="needed"):
        phase_steps.steps(ring_edges([DELTA] * 16, cycles=3), 4)


@pytest.mark.parametrize("edges", [None, [], [numpy.arange(4) * PERIOD] * 15])
def test_missing_phases_fail(edges):
    with pytest.raises(ValueError, match="16 phases"):
        phase_steps.cycles(edges, 2)


def test_garbled_edges_fail():
    edges = ring_edges([DELTA] * 16)
    edges[5] = edges[5].copy()
    edges[5][2] = numpy.nan
    with pytest.raises(ValueError, match="not finite"):
        phase_steps.steps(edges, 4)
    edges = ring_edges([DELTA] * 16)
    edges[6] = ["1e-9", "x"]
    with pytest.raises(ValueError, match="numeric"):
        phase_steps.steps(edges, 4)
    edges = ring_edges([DELTA] * 16)
    edges[7] = edges[7][::-1]
    with pytest.raises(ValueError, match="increasing"):
        phase_steps.steps(edges, 4)


def test_phase_0_never_after_the_start_fails():
    with pytest.raises(ValueError, match="no phase 0 edge"):
        phase_steps.cycles(ring_edges([DELTA] * 16), 2, after=1.0)


def test_bad_spread_and_rms_input_fails():
    with pytest.raises(ValueError):
        phase_steps.spread([150e-12])
    with pytest.raises(ValueError):
        phase_steps.spread(None)
    with pytest.raises(ValueError, match="not finite"):
        phase_steps.rms_error([DELTA] * 16, numpy.nan)


def test_delays_wrap_into_one_period():
    early = phase_steps.cycles(ring_edges([DELTA] * 16, cycles=6), 4)
    shifted = [edges + 40e-12 for edges in ring_edges([DELTA] * 16, cycles=6)]
    late = phase_steps.cycles(shifted, 4)
    assert phase_steps.delays(early, late, PERIOD) == pytest.approx(numpy.full(16, 40e-12), abs=1e-16)
    # the later node's first edge in the next cycle gives the same delay
    late = phase_steps.cycles(shifted, 4, after=shifted[0][0] + 1e-12)
    assert phase_steps.delays(early, late, PERIOD) == pytest.approx(numpy.full(16, 40e-12), abs=1e-16)


def test_delays_refuse_mismatched_rows():
    rows = phase_steps.cycles(ring_edges([DELTA] * 16), 4)
    with pytest.raises(ValueError, match="expected"):
        phase_steps.delays(rows, rows[:3], PERIOD)
    with pytest.raises(ValueError, match="period"):
        phase_steps.delays(rows, rows, 0)


def test_settled_lies_midway_after_the_skipped_edges():
    phase_0 = [1.6e-9, 4.8e-9, 7.3e-9, 9.8e-9]
    assert phase_steps.settled(phase_0, 2) == pytest.approx(6.05e-9)
    assert phase_steps.settled(phase_0, 1) == pytest.approx(3.2e-9)


def test_settled_starts_every_node_on_the_same_cycle():
    # a stage edge 80 ps before the tap and a lane input edge 36 ps after it
    edges = ring_edges([DELTA] * 16, cycles=6)
    after = phase_steps.settled(edges[0], 2)
    early = [phase - 80e-12 for phase in edges]
    late = [phase + 36e-12 for phase in edges]
    starts = [phase_steps.cycles(group, 2, after)[0, 0] for group in (early, edges, late)]
    assert starts == pytest.approx([edges[0][2] - 80e-12, edges[0][2], edges[0][2] + 36e-12])


@pytest.mark.parametrize("phase_0, skipped", [([1e-9, 3e-9], 2), ([1e-9, 3e-9], 0), ([3e-9, 1e-9, 5e-9], 1),
                                              (None, 1), ([1e-9, float("nan"), 5e-9], 1)])
def test_settled_fails_on_too_few_or_garbled_edges(phase_0, skipped):
    with pytest.raises(ValueError):
        phase_steps.settled(phase_0, skipped)


def test_held_from_the_sample_after_the_last_break():
    time = numpy.arange(10) * 1e-10
    selected = [numpy.full(10, 1.1), numpy.full(10, 1.1)]
    others = [numpy.zeros(10), numpy.zeros(10)]
    selected[0][:3] = 0.0
    others[1][5] = 1.1
    assert phase_steps.held_from(time, selected, others, 0.57) == pytest.approx(6e-10)


@pytest.mark.parametrize("late_line", [0, 1])
def test_held_from_takes_the_later_break_of_either_path(late_line):
    time = numpy.arange(10) * 1e-10
    selected = [numpy.full(10, 1.1), numpy.full(10, 1.1)]
    selected[late_line][:7] = 0.0
    selected[1 - late_line][:2] = 0.0
    assert phase_steps.held_from(time, selected, [], 0.57) == pytest.approx(7e-10)


def test_held_from_the_start_when_nothing_breaks():
    time = numpy.arange(4) * 1e-10 + 2e-9
    assert phase_steps.held_from(time, [numpy.full(4, 1.1)], [numpy.zeros(4)], 0.57) == pytest.approx(2e-9)


@pytest.mark.parametrize("selected, others", [([numpy.array([1.1, 1.1, 0.0])], []),
                                              ([numpy.full(3, 1.1)], [numpy.array([0.0, 0.0, 1.1])]),
                                              ([], []), (None, []),
                                              ([numpy.full(4, 1.1)], []),
                                              ([numpy.array([1.1, numpy.nan, 1.1])], [])])
def test_held_from_fails_on_a_selection_that_ends_broken_or_garbled_lines(selected, others):
    with pytest.raises(ValueError):
        phase_steps.held_from(numpy.arange(3) * 1e-10, selected, others, 0.57)


@pytest.mark.parametrize("sign", [1, -1])
def test_largest_shift_keeps_its_sign(sign):
    reference = numpy.full(16, DELTA)
    values = reference.copy()
    values[3] += sign * 1.5e-12
    values[9] -= sign * 0.7e-12
    assert phase_steps.largest_shift(values, reference) == pytest.approx(sign * 1.5e-12)
    assert phase_steps.largest_shift(reference, values) == pytest.approx(-sign * 1.5e-12)


def test_largest_shift_fails_on_unequal_or_garbled_steps():
    with pytest.raises(ValueError, match="against"):
        phase_steps.largest_shift([DELTA] * 16, [DELTA] * 15)
    with pytest.raises(ValueError):
        phase_steps.largest_shift([DELTA, numpy.nan], [DELTA, DELTA])
    with pytest.raises(ValueError):
        phase_steps.largest_shift(None, [DELTA])


CASES = pathlib.Path(__file__).parent / "cases"


def test_last_point_reads_every_vector_of_the_last_point():
    state = phase_steps.last_point((CASES / "phase_steps_state.txt").read_text())
    assert state == {"time": pytest.approx(2e-11), "v(ph0)": pytest.approx(0.57), "v(xvco.q0)": pytest.approx(0.3),
                     "i(vsupply)": pytest.approx(-3e-3)}


def test_last_point_reads_the_last_plot():
    text = (CASES / "phase_steps_state.txt").read_text()
    second = text.replace("5.700000000000000e-01", "6.100000000000000e-01")
    assert phase_steps.last_point(text + second)["v(ph0)"] == pytest.approx(0.61)


@pytest.mark.parametrize("change", [
    lambda text: text.replace("No. Variables: 4", "No. Variables: 5"),
    lambda text: text.replace("Values:", "Points:"),
    lambda text: text.rsplit("\n", 2)[0],
    lambda text: text.replace("3.000000000000000e-01", "x"),
    lambda text: text.replace("3.000000000000000e-01", "nan"),
    lambda text: "",
])
def test_last_point_fails_on_a_garbled_file(change):
    with pytest.raises(ValueError):
        phase_steps.last_point(change((CASES / "phase_steps_state.txt").read_text()))


def test_last_point_fails_on_a_missing_file():
    with pytest.raises(ValueError):
        phase_steps.last_point(None)


@pytest.mark.parametrize("shift", [0, 5, 11])
def test_quiet_tap_sits_in_the_middle_of_the_low_taps(shift):
    levels = numpy.roll([0.0, 0.0, 0.0, 0.02, 0.6, 1.14, 1.14, 1.14, 1.14, 1.14, 1.14, 1.14, 1.1, 0.5, 0.0, 0.0], shift)
    # low taps 14, 15, 0, 1, 2, 3 before the shift, so taps 0 and 1 are furthest inside
    assert phase_steps.quiet_tap(levels, 1.14) == shift % 16


def test_quiet_tap_never_picks_a_high_or_switching_tap():
    levels = numpy.full(16, 1.14)
    levels[[6, 7]] = 0.0
    levels[8] = 0.3
    assert phase_steps.quiet_tap(levels, 1.14) == 6


@pytest.mark.parametrize("levels", [numpy.tile([0.0, 1.14], 8), numpy.full(16, 1.14), numpy.zeros(15), None,
                                    numpy.r_[numpy.zeros(15), numpy.nan]])
def test_quiet_tap_fails_without_two_adjacent_low_taps_or_on_garbled_levels(levels):
    with pytest.raises(ValueError):
        phase_steps.quiet_tap(levels, 1.14)


# search and trim report
TRIM_LOG = (CASES / "phase_steps_trim.log").read_text()


def test_trim_report_of_a_converged_run():
    vmid, band, searched, points, vctrl = phase_steps.control_report(TRIM_LOG, 400e6, 2e-3, 6)
    assert vmid == pytest.approx(0.596477)
    assert band == 7
    assert [bit for bit, _ in searched] == [3, 2, 1, 0]
    assert points == [(0.596477, 415.422e6), (0.53479, 400.659e6)]
    assert vctrl == 0.53479


@pytest.mark.parametrize("slow_bits, band", [((3,), 8), ((2, 1, 0), 7), ((3, 0), 9)])
def test_trim_report_sets_the_bits_that_ran_slow(slow_bits, band):
    lines = [f"search_point {bit} {390e6 if bit in slow_bits else 410e6:.6g}" for bit in (3, 2, 1, 0)]
    text = "\n".join(["search_vmid 0.6"] + lines + ["trim_point 0.6 400.1e6", "trim_final 1 0.6"])
    assert phase_steps.control_report(text, 400e6, 2e-3, 6)[1] == band


@pytest.mark.parametrize("change", [
    ("trim_final 1 0.53479", "trim_final 0 0.53479"),
    ("trim_point 0.53479 4.00659E+08", "trim_point 0.53479 4.01659E+08"),
    ("trim_point 0.53479 4.00659E+08", "trim_point 0.53479 3.98659E+08"),
    ("trim_final 1 0.53479", "trim_final 1 0.596477"),
    ("trim_final 1 0.53479\n", ""),
    ("search_point 1 3.66313E+08\n", ""),
    ("search_vmid 0.596477", "search_vmid"),
    ("trim_point 0.53479 4.00659E+08", "trim_point 0.53479 4.0O659E+08"),
])
def test_trim_report_fails_when_the_trim_missed_or_a_line_is_missing_or_garbled(change):
    text = TRIM_LOG.replace(*change)
    assert text != TRIM_LOG
    with pytest.raises(ValueError):
        phase_steps.control_report(text, 400e6, 2e-3, 6)


def test_trim_report_fails_past_its_run_count():
    with pytest.raises(ValueError):
        phase_steps.control_report(TRIM_LOG, 400e6, 2e-3, 1)


def test_trim_report_fails_without_a_log():
    with pytest.raises(ValueError):
        phase_steps.control_report(None, 400e6, 2e-3, 6)
