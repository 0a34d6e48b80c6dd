import pathlib

import numpy
import pytest

from tick import loop

CASES = pathlib.Path(__file__).parent / "cases"
T_REF = 40e-9
PLAN = dict(pump_current=30e-6, resistance=10.8e3, c1=59e-12, kvco=310e6)


def integrator_crossover(pump_current, resistance, c1, kvco, divide=16):
    """Exact crossover and margin of the loop with no c2 and no sampling lag."""
    a = pump_current * kvco / (divide * c1)
    tau = resistance * c1
    omega = numpy.sqrt((a**2 * tau**2 + numpy.sqrt(a**4 * tau**4 + 4 * a**2)) / 2)
    return omega / (2 * numpy.pi), numpy.degrees(numpy.arctan(omega * tau))


# crossover and phase margin

def test_crossover_matches_closed_form():
    fc, margin = loop.crossover(c2=0, reference=1e30, **PLAN)
    expected_fc, expected_margin = integrator_crossover(**PLAN)
    assert fc == pytest.approx(expected_fc, rel=1e-6)
    assert margin == pytest.approx(expected_margin, abs=1e-4)
    assert 0.9e6 < fc < 1.1e6


@pytest.mark.parametrize("lag", [8e-9, 16e-9])
def test_tuning_lag_takes_its_phase_at_the_crossover(lag):
    fc, margin = loop.crossover(c2=3.7e-12, reference=25e6, **PLAN)
    fc_lagged, margin_lagged = loop.crossover(c2=3.7e-12, reference=25e6, lag=lag, **PLAN)
    assert fc_lagged < fc and fc_lagged == pytest.approx(fc, rel=0.01)
    assert margin - margin_lagged == pytest.approx(numpy.degrees(numpy.arctan(2 * numpy.pi * fc_lagged * lag)),
                                                   abs=0.05)
    assert abs(loop.loop_gain(fc_lagged, c2=3.7e-12, reference=25e6, lag=lag, **PLAN)) == pytest.approx(1, rel=1e-6)


def test_tuning_lag_refuses_a_negative_or_missing_value():
    for lag in (-1e-9, None, float("nan")):
        with pytest.raises(ValueError, match="tuning lag"):
            loop.crossover(c2=3.7e-12, lag=lag, **PLAN)


def test_crossover_scales_with_pump_current():
    low, _ = loop.crossover(c2=0, reference=1e30, **(PLAN | {"pump_current": 15e-6}))
    high, _ = loop.crossover(c2=0, reference=1e30, **PLAN)
    assert 1.8 < high / low < 2


def test_sampling_lag_takes_its_share_of_margin():
    fc, lagged = loop.crossover(c2=0, reference=25e6, **PLAN)
    _, free = loop.crossover(c2=0, reference=1e30, **PLAN)
    assert lagged == pytest.approx(free - 180 * fc / 25e6, abs=1e-4)


def test_second_capacitor_costs_margin():
    _, bare = loop.crossover(c2=0, **PLAN)
    _, filtered = loop.crossover(c2=3.7e-12, **PLAN)
    assert 10 < bare - filtered < 16


def test_crossover_rejects_bad_values():
    with pytest.raises(ValueError):
        loop.crossover(**(PLAN | {"resistance": -1}), c2=3.7e-12)
    with pytest.raises(ValueError):
        loop.crossover(c2=-1e-12, **PLAN)
    with pytest.raises(ValueError):
        loop.crossover(c2=None, **PLAN)
    with pytest.raises(ValueError):
        loop.loop_gain([], c2=0, **PLAN)


# first edge

def pulse():
    time = numpy.array([0, 1e-9, 1.1e-9, 2e-9, 2.05e-9, 5e-9])
    return time, numpy.array([0, 0, 1.2, 1.2, 0, 0])


def test_first_edge_after_rise_and_fall():
    time, signal = pulse()
    assert loop.first_edge_after(time, signal, 0.6, 0) == pytest.approx(1.05e-9)
    assert loop.first_edge_after(time, signal, 0.6, 0, "fall") == pytest.approx(2.025e-9)


def test_first_edge_after_none_left():
    time, signal = pulse()
    with pytest.raises(ValueError):
        loop.first_edge_after(time, signal, 0.6, 1.5e-9)
    with pytest.raises(ValueError):
        loop.first_edge_after(time, signal, 0.6, 0, "up")


# run length

def test_cycles_covering_two_filter_time_constants():
    # R·C1 = 637.2 ns, so two of them span 31.86 reference periods of 40 ns
    assert loop.cycles_covering(10.8e3, 59e-12, 40e-9) == 32
    assert loop.cycles_covering(10.8e3, 59e-12, 40e-9, span=1) == 16
    assert loop.cycles_covering(10.8e3, 59e-12, 20e-9) == 64


def test_cycles_covering_a_whole_ratio():
    assert loop.cycles_covering(1e3, 20e-12, 40e-9) == 1
    assert loop.cycles_covering(1e3, 20.1e-12, 40e-9) == 2


def test_cycles_covering_garbled():
    for bad in ({"resistance": -1}, {"c1": 0}, {"period": float("nan")}, {"span": None}):
        with pytest.raises(ValueError):
            loop.cycles_covering(**({"resistance": 10.8e3, "c1": 59e-12, "period": 40e-9} | bad))


# choice of run

def test_plan_runs_whole_run_within_the_count():
    assert loop.plan_runs(40, 32, 48, 24) == (1, 40)
    assert loop.plan_runs(48, 48, 48, 24) == (1, 48)


def test_plan_runs_split_with_two_time_constants():
    assert loop.plan_runs(49, 30, 48, 24) == (2, 30)
    assert loop.plan_runs(60, 44, 48, 24) == (2, 44)


def test_plan_runs_split_capped_at_the_count():
    assert loop.plan_runs(60, 60, 48, 24) == (2, 48)
    assert loop.plan_runs(52, 50, 48, 24) == (2, 48)


def test_plan_runs_never_under_the_least():
    assert loop.plan_runs(60, 20, 48, 24) == (2, 24)


def test_plan_runs_reads_no_clock(monkeypatch):
    import os
    import time

    def stopped(*args, **kwargs):
        raise AssertionError("plan_runs read a clock")

    for name in ("time", "monotonic", "perf_counter", "process_time", "thread_time"):
        monkeypatch.setattr(time, name, stopped)
    monkeypatch.setattr(os, "times", stopped)
    assert loop.plan_runs(40, 32, 48, 24) == (1, 40)
    assert loop.plan_runs(60, 52, 48, 24) == (2, 48)


def test_plan_runs_takes_counts_only():
    import inspect

    assert list(inspect.signature(loop.plan_runs).parameters) == ["whole_cycles", "span_cycles", "most_cycles",
                                                                   "least_cycles"]
    with pytest.raises(ValueError):
        loop.plan_runs(40, 32, 30.0, 24)


def test_plan_runs_garbled():
    good = {"whole_cycles": 40, "span_cycles": 32, "most_cycles": 48, "least_cycles": 24}
    for bad in ({"whole_cycles": 40.0}, {"whole_cycles": 0}, {"span_cycles": True}, {"least_cycles": 0},
                {"span_cycles": 41}, {"most_cycles": None}, {"most_cycles": numpy.nan}, {"least_cycles": 49}):
        with pytest.raises(ValueError):
            loop.plan_runs(**(good | bad))


# settling time

def test_settling_time_from_last_excursion():
    reference = numpy.arange(6) * T_REF + 5e-9
    errors = numpy.array([-3e-9, 1e-9, 0.2e-9, 40e-12, -30e-12, 20e-12])
    assert loop.settling_time(reference, errors, 50e-12) == pytest.approx(3 * T_REF)
    errors = numpy.array([3e-9, 10e-12, 0.2e-9, -10e-12, 10e-12, 10e-12])
    assert loop.settling_time(reference, errors, 50e-12) == pytest.approx(3 * T_REF)


def test_settling_time_already_settled():
    reference = numpy.arange(4) * T_REF
    assert loop.settling_time(reference, numpy.full(4, 10e-12), 50e-12) == 0


def test_settling_time_not_settled_or_garbled():
    reference = numpy.arange(4) * T_REF
    with pytest.raises(ValueError):
        loop.settling_time(reference, numpy.array([1e-9, 0, 0, 60e-12]), 50e-12)
    with pytest.raises(ValueError):
        loop.settling_time(reference, numpy.zeros(3), 50e-12)
    with pytest.raises(ValueError):
        loop.settling_time(reference[::-1], numpy.zeros(4), 50e-12)
    with pytest.raises(ValueError):
        loop.settling_time(reference, [0, 0, numpy.nan, 0], 50e-12)


# cycle means

def test_cycle_means_of_a_ramp():
    time = numpy.sort(numpy.random.default_rng(3).uniform(0, 100e-9, 400))
    time[0], time[-1] = 0, 100e-9
    edges = numpy.array([10e-9, 50e-9, 90e-9])
    means = loop.cycle_means(time, 2 * time / 1e-9, edges)
    assert means == pytest.approx([60, 140], rel=1e-3)


def test_cycle_means_edges_outside_or_mismatched():
    time = numpy.linspace(0, 100e-9, 11)
    with pytest.raises(ValueError):
        loop.cycle_means(time, time, [50e-9, 120e-9])
    with pytest.raises(ValueError):
        loop.cycle_means(time, time[:-1], [10e-9, 50e-9])


# points per cycle

def test_lagged_ramp_trails_by_the_lag():
    time = numpy.linspace(0, 200e-9, 401)
    lagged = loop.lagged(time, 0.6 + 1e4 * time, 10e-9)
    assert lagged[0] == 0.6
    assert lagged[-1] == pytest.approx(0.6 + 1e4 * (200e-9 - 10e-9), abs=1e-9)
    step = loop.lagged(time, numpy.where(time >= 50e-9, 0.7, 0.6), 10e-9)
    assert step[time.searchsorted(80e-9)] == pytest.approx(0.7 - 0.1 * numpy.exp(-2.9), rel=1e-3)


def test_lagged_garbled():
    time = numpy.linspace(0, 1e-8, 11)
    with pytest.raises(ValueError, match="lag"):
        loop.lagged(time, numpy.ones(11), 0)
    with pytest.raises(ValueError, match="points"):
        loop.lagged(time, numpy.ones(10), 1e-9)
    with pytest.raises(ValueError, match="increasing"):
        loop.lagged(time[::-1], numpy.ones(11), 1e-9)
    with pytest.raises(ValueError, match="finite"):
        loop.lagged(time, numpy.full(11, numpy.nan), 1e-9)


def test_points_per_cycle():
    assert loop.points_per_cycle(1001, 100e-9, 400e6) == pytest.approx(25)


def test_points_per_cycle_garbled():
    for points, duration, frequency in ((1, 100e-9, 400e6), (True, 100e-9, 400e6), (1001.0, 100e-9, 400e6),
                                        (1001, 0, 400e6), (1001, 1e-9, 400e6), (1001, 100e-9, numpy.nan)):
        with pytest.raises(ValueError):
            loop.points_per_cycle(points, duration, frequency)


# trace file

def test_trace_round_trip(tmp_path):
    reference = numpy.arange(5) * T_REF + 1e-9
    errors = numpy.array([-3e-9, 1e-9, -0.2e-9, 10e-12, 5e-12])
    vctrl = numpy.array([0.62, 0.6, 0.61, 0.605, 0.605])
    loop.write_trace(tmp_path / "trace.txt", reference, errors, vctrl)
    read = loop.read_trace(tmp_path / "trace.txt")
    for got, expected in zip(read, (reference, errors, vctrl)):
        assert got == pytest.approx(expected, rel=1e-8)


def test_trace_write_mismatched(tmp_path):
    with pytest.raises(ValueError):
        loop.write_trace(tmp_path / "trace.txt", [0, 1e-9], [0], [0.6, 0.6])


def test_trace_read_missing_and_garbled(tmp_path):
    with pytest.raises(ValueError):
        loop.read_trace(tmp_path / "absent.txt")
    with pytest.raises(ValueError):
        loop.read_trace(CASES / "loop_trace_garbled.txt")
    with pytest.raises(ValueError):
        loop.read_trace(CASES / "loop_trace_no_header.txt")


# fitted oscillator

def test_fit_tuning_recovers_a_quadratic():
    vctrl = numpy.linspace(0.5, 0.7, 5)
    frequency = 400e6 + 310e6 * (vctrl - 0.6) - 200e6 * (vctrl - 0.6) ** 2
    coefficients = loop.fit_tuning(vctrl, frequency)
    assert numpy.polynomial.polynomial.polyval(0.6, coefficients) == pytest.approx(400e6, rel=1e-9)
    slope = numpy.polynomial.polynomial.polyval(0.6, numpy.polynomial.polynomial.polyder(coefficients))
    assert slope == pytest.approx(310e6, rel=1e-6)


def test_fit_tuning_rejects_bad_tables():
    vctrl = numpy.linspace(0.5, 0.7, 5)
    with pytest.raises(ValueError):
        loop.fit_tuning(vctrl, 400e6 - 310e6 * (vctrl - 0.6))
    with pytest.raises(ValueError):
        loop.fit_tuning(vctrl[::-1], 400e6 + 310e6 * (vctrl - 0.6))
    with pytest.raises(ValueError):
        loop.fit_tuning(vctrl[:3], [390e6, 400e6, 410e6])
    with pytest.raises(ValueError):
        loop.fit_tuning(vctrl, [380e6, 390e6, 400e6, 440e6, 441e6])


# count and correction

def test_counts_between():
    fast = numpy.arange(0, 100) * 2.5e-9 + 0.3e-9
    slow = numpy.array([1e-9, 41e-9, 81e-9, 101e-9, 201e-9])
    assert list(loop.counts_between(fast, slow)) == [16, 16, 8, 40]


def test_counts_between_short_train():
    with pytest.raises(ValueError):
        loop.counts_between(numpy.arange(10) * 2.5e-9 + 1e-9, [0, 40e-9])
    with pytest.raises(ValueError):
        loop.counts_between([], [0, 40e-9])


def test_corrects_either_sign():
    early = numpy.array([-539, -660, -726, -764, -765]) * 1e-12
    falling = [0.5938, 0.5917, 0.5903, 0.5894, 0.5889]
    assert loop.corrects(early, falling)
    assert loop.corrects(-early, falling[::-1])
    assert not loop.corrects(early, falling[::-1])
    assert not loop.corrects(-early, falling)


def test_corrects_error_shrinking_while_period_settles():
    early = numpy.array([-1039, -921, -759, -596, -440]) * 1e-12
    assert loop.corrects(early, [0.6249, 0.6213, 0.6201, 0.6199, 0.6203])


def test_corrects_a_fast_loop_whose_period_turns_back():
    # the extracted vco at ff_1v26_m40c: the whole run from 400 MHz, and the split's check started 0.6% slow
    whole = numpy.array([-1240, -1017, -722, -452, -233]) * 1e-12
    assert loop.corrects(whole, [0.70864, 0.7018, 0.70032, 0.70113, 0.70266])
    check = numpy.array([-1040, -720, -350, -40, 183]) * 1e-12
    assert loop.corrects(check, [0.70465, 0.69887, 0.69835, 0.70013, 0.70224])
    assert not loop.corrects(check, [0.70465, 0.71043, 0.71095, 0.70917, 0.70706])
    assert not loop.corrects(-check, [0.70465, 0.69887, 0.69835, 0.70013, 0.70224])


def test_corrects_period_must_turn():
    steady = [0.59, 0.589, 0.588, 0.587, 0.586]
    assert not loop.corrects(numpy.array([-500, -600, -700, -800, -900]) * 1e-12, steady)
    assert not loop.corrects(numpy.array([-500, -450, -450, -500, -600]) * 1e-12, steady)
    early = numpy.array([-539, -660, -726, -764, -765]) * 1e-12
    assert not loop.corrects(early, [0.5938, 0.5917, 0.5950, 0.5894, 0.5889])


def test_corrects_garbled():
    with pytest.raises(ValueError):
        loop.corrects([0.5e-9, 0.3e-9, 0.2e-9], [0.6, 0.61, 0.62], cycles=3)
    with pytest.raises(ValueError):
        loop.corrects([0, 0.1e-9, 0.1e-9, 0.1e-9, 0.1e-9], [0.6] * 5)
    with pytest.raises(ValueError):
        loop.corrects([0.5e-9, numpy.nan, 0.1e-9, 0.1e-9, 0], [0.6] * 5)
    with pytest.raises(ValueError):
        loop.corrects([0.5e-9, 0.4e-9, 0.3e-9, 0.2e-9, 0.1e-9], [0.6] * 4)


# nodesets and raw files shared by the benches

def test_nodesets_one_line_a_node_sorted():
    from tick import spice
    text = spice.nodesets({"xvco.q1": 1.2, "vctrl": 0.61234567, "fb": 0.0})
    assert text.splitlines() == [".nodeset v(fb)=0", ".nodeset v(vctrl)=0.612346", ".nodeset v(xvco.q1)=1.2"]
    assert spice.nodesets({}) == ""


def test_last_point_missing_or_short(tmp_path):
    from tick import spice
    with pytest.raises(spice.SimulationError, match="is missing"):
        spice.last_point(tmp_path / "absent.raw")
    path = tmp_path / "short.raw"
    path.write_text("Title: lane\nNo. Variables: 2\nVariables:\n\t0\ttime\ttime\n\t1\tv(a)\tvoltage\n"
                    "Values:\n 0\t0.0\n\t1.2\n 1\t1e-9\n")
    with pytest.raises(spice.SimulationError, match="5 numbers for 2 vectors"):
        spice.last_point(path)
    path.write_text(path.read_text() + "\t0.3V\n")
    with pytest.raises(spice.SimulationError, match="not a number"):
        spice.last_point(path)


# model comparison

def step_case(path, errors):
    edges = numpy.arange(len(errors)) * T_REF + 2e-9
    numpy.savetxt(path, numpy.column_stack([edges, errors, numpy.full(len(errors), 0.6)]), header="edge error vctrl")
    return path


def test_agreement_known_answer_over_the_run_edges(tmp_path):
    from tick import model
    transistors = numpy.array([-1.2e-9, -0.9e-9, -0.4e-9, 0.1e-9, 0.2e-9])
    wrong = numpy.concatenate(([transistors[0]], 1.1 * transistors[1:], [5e-9, -5e-9]))
    edges, errors, vctrl, pct = model.agreement(step_case(tmp_path / "model.txt", wrong), transistors)
    assert pct == pytest.approx(10, rel=1e-9)
    assert errors.size == edges.size == vctrl.size == transistors.size
    late = numpy.concatenate(([transistors[0]], 2 * transistors[1:]))
    assert model.agreement(step_case(tmp_path / "late.txt", late), transistors)[3] == pytest.approx(100, rel=1e-9)


def test_agreement_missing_comparison_fails(tmp_path):
    from tick import model
    transistors = numpy.array([-1.2e-9, -0.9e-9, -0.4e-9, 0.1e-9, 0.2e-9])
    with pytest.raises(ValueError, match="missing"):
        model.agreement(tmp_path / "absent.txt", transistors)
    with pytest.raises(ValueError, match="4 edges, 5 expected"):
        model.agreement(step_case(tmp_path / "short.txt", transistors[:4]), transistors)
    with pytest.raises(ValueError, match="starts at"):
        model.agreement(step_case(tmp_path / "other.txt", -transistors), transistors)
    (tmp_path / "garbled.txt").write_text("4e-8 -1.2e-9\n8e-8 -0.9e-9 0.6\n")
    with pytest.raises(ValueError):
        model.agreement(tmp_path / "garbled.txt", transistors)


# the bench's choice, with every run stubbed

@pytest.fixture
def stubbed(monkeypatch, tmp_path):
    """The loop bench with its runs replaced: a short run of 100 ns that took `cpu` seconds, and a filter of
    two R·C1 in 32 reference cycles."""
    import importlib
    import types
    from tick import model, ring, ring_side, spice
    bench = importlib.import_module("benches.loop")
    calls = {"figures": {}, "step_runs": [], "compared": [], "ring_points": []}
    corner = types.SimpleNamespace(folder=tmp_path, vdd=1.2, temp=25.0, name="tt_1v20_25c")
    errors = numpy.array([-1.2e-9, -0.8e-9, -0.3e-9, 0.05e-9])

    def step_run(corner, band, vctrl, reference_at, enable_at, cycles, nodesets, name, trace, prefix=""):
        calls["step_runs"].append((cycles, name, trace, prefix))
        return 0, errors, {"vctrl": 0.6, "plate": 0.6}, 0.6

    def start_times(corner, band, vctrl, name, error, nodesets):
        enable_at = 50e-9
        return enable_at - bench.REFERENCE_PERIOD / 2, enable_at, {"cpu": calls["cpu"], "stop": bench.ENABLE_AT + 100e-9}

    monkeypatch.setattr(spice, "Corner", lambda: corner)
    monkeypatch.setattr(spice, "figure", lambda name, value, digits=6: calls["figures"].__setitem__(name, value))
    monkeypatch.setattr(ring, "printed_preset", lambda corner, target: (5, 0.6))
    calls["filter"] = (10.8e3, 59e-12, 3.7e-12)
    monkeypatch.setattr(model, "filter_values", lambda corner, folder, vctrl: calls["filter"])
    def ring_points(corner, band, vctrls, maxstep, name="ring_points"):
        calls["ring_points"].append((name, list(vctrls)))
        return [400e6 + 300e6 * (vctrl - 0.603) for vctrl in vctrls]

    monkeypatch.setattr(ring_side, "ring_points", ring_points)
    monkeypatch.setattr(bench, "operating_point", lambda corner, band, vctrl, name: {})
    monkeypatch.setattr(bench, "nodeset_lines", lambda voltages, vctrl: "")
    monkeypatch.setattr(bench, "start_times", start_times)
    monkeypatch.setattr(bench, "settling", lambda corner, band, vctrl: (1, 0.61))
    monkeypatch.setattr(bench, "check", lambda corner, band, vctrl: 1)
    monkeypatch.setattr(bench, "step_run", step_run)
    monkeypatch.setattr(bench, "comparison", lambda corner, band, state, errors, *rest: calls["compared"].append(errors))
    return bench, calls


def test_bench_runs_the_whole_loop_where_it_fits(stubbed):
    bench, calls = stubbed
    calls["cpu"] = 60
    assert bench.main() == 0
    figures = calls["figures"]
    assert figures["whole_run_estimate_minutes"] == pytest.approx(16)
    assert (figures["run_kind"], figures["comparison_cycles"]) == (1, 40)
    assert calls["step_runs"] == [(40, "whole", "lock_trace.txt", "")]
    assert len(calls["compared"]) == 1


def test_bench_starts_where_its_ring_side_gives_the_target_and_measures_around_it(stubbed):
    bench, calls = stubbed
    calls["cpu"] = 60
    assert bench.main() == 0
    assert calls["figures"]["start_vctrl"] == pytest.approx(0.603)
    (first, preset_points), (table, points) = calls["ring_points"]
    assert first != table == "ring_points"
    assert preset_points == pytest.approx([0.6, 0.63])
    assert points == pytest.approx([0.573, 0.603, 0.633])


def test_bench_keeps_the_whole_run_on_a_slow_machine(stubbed):
    bench, calls = stubbed
    calls["cpu"] = 600
    assert bench.main() == 0
    figures = calls["figures"]
    assert figures["whole_run_estimate_minutes"] == pytest.approx(160)
    assert (figures["run_kind"], figures["comparison_cycles"]) == (1, 40)
    assert calls["step_runs"] == [(40, "whole", "lock_trace.txt", "")]


def test_bench_splits_on_a_filter_over_the_count_and_still_compares(stubbed):
    bench, calls = stubbed
    calls["cpu"] = 60
    calls["filter"] = (13.5e3, 80e-12, 3.7e-12)
    assert bench.main() == 0
    figures = calls["figures"]
    assert figures["whole_cycles"] == 54
    assert (figures["run_kind"], figures["comparison_cycles"]) == (2, 48)
    assert figures["locked"] == 1
    assert calls["step_runs"] == [(48, "comparison", "comparison_trace.txt", "comparison_run_")]
    assert len(calls["compared"]) == 1


def test_bench_fails_without_its_comparison(stubbed, monkeypatch):
    from tick import spice
    bench, calls = stubbed
    calls["cpu"] = 150

    def missing(*arguments):
        raise ValueError("step_trace.txt is missing")

    monkeypatch.setattr(bench, "comparison", missing)
    with pytest.raises(SystemExit) as stopped:
        spice.bench("loop", bench.main)
    assert stopped.value.code == 1
