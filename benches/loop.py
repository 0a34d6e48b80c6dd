"""Whole loop on transistors after a phase step, with the lock rows and the model's comparison.

A feedback clock that starts high brings the kit flop's operating point up with dn asserted, so a run in which up or
dn is asserted before the first feedback edge stops. The decks shunt every node with 10 Gohm and each run checks
its starting vctrl, because .ic on vctrl let ngspice fall back to a transient operating point that lost it.
The correction check judges the direction of the pump's push and not the size of the phase error, which can
grow for a cycle or two in a loop that corrects.
"""

import pathlib
import sys
from time import monotonic

import numpy

# signoff starts the bench from the project root without it on the module path
sys.path.insert(0, str(pathlib.Path(__file__).resolve().parents[1]))

from tick import loop, measure, model, ring, ring_side, spice  # noqa: E402
from tick.ring_side import (EDGE, ENABLE_AT, LEAD_WINDOW, MAXSTEP, RELEASE_AT, TARGET_MHZ,  # noqa: E402
                            band_bits, lead_in)

REFERENCE_PERIOD = 40e-9
DIVIDE = 16

START_ERROR = -3e-9
START_ERROR_MIN = 2e-9
TOLERANCE = 150e-12
HELD_CYCLES = 10
PERIOD_FRACTION = 1e-3
SETTLING_RUN = 3e-6
FITTED_MAXSTEP = 100e-12
FIT_SPAN = (-0.1, -0.05, 0, 0.05, 0.1)
FIT_START_CYCLES = -4

CHECK_ERROR = -1e-9
CHECK_CYCLES = 10
WHOLE_ERROR = -1.2e-9
WHOLE_ERROR_MIN = 0.8e-9
WHOLE_SPAN = 2
# two R·C1 at ff (26 cycles) left the tail of the in-loop frequency offset above the tolerance
WHOLE_MIN_CYCLES = 40
# The whole run is taken up to this count and the split beyond it, never by measured seconds. 40 cycles
# took 21 to 23 CPU minutes of whole run on the extracted vco, so 48 stays inside the specification's
# 30 minutes a corner.
WHOLE_MOST_CYCLES = 48
WHOLE_RUN_LIMIT_MINUTES = 60
# the fewest that hold the phase step's overshoot and the start of its decay, where 2·R·C1 does not fit
COMPARISON_MIN_CYCLES = 24
PUMP_MARGIN = 0.05
STATE_BEFORE = 0.1e-9
CORRECTING_CYCLES = 3
START_OFFSET_LIMIT_PPM = 20

FILTER_NODES = ("vctrl", "xpll.xfilter.vc1")
START_VCTRL_TOLERANCE = 2e-3


def reference(corner, reference_at):
    """Supply level and reference pulse timing, for the placeholders that both decks share."""
    return {"vdd": f"{corner.vdd:.4g}",
            "reference_delay": f"{reference_at - EDGE / 2:.6g}",
            "edge": f"{EDGE:.4g}",
            "reference_width": f"{REFERENCE_PERIOD / 2 - EDGE:.6g}",
            "reference_period": f"{REFERENCE_PERIOD:.6g}"}


def transient(vctrl, stop, maxstep, saved):
    """Initial vctrl, stop time, step cap and saved vectors."""
    return {"vctrl": f"{vctrl:.6g}", "stop": f"{stop:.6g}", "maxstep": f"{maxstep:.4g}", "saved": " ".join(saved)}


def transient_lines(stop, maxstep, saved):
    """Control lines of one transient that writes the saved vectors to trace.txt."""
    vectors = " ".join(saved)
    return [f"save {vectors}", f"tran 10p {stop:.6g} 0 {maxstep:.4g}", f"wrdata trace.txt {vectors}"]


def transistor_deck(corner, band, vctrl, reference_at, analyses, nodesets=""):
    """The whole loop on transistors, every tap loaded by four lanes' input buffers."""
    return spice.fill("benches/loop/transistor_loop.sp", **corner.includes(wiring=True), **reference(corner, reference_at),
                      **lead_in(), **band_bits(band), vctrl=f"{vctrl:.6g}", nodesets=nodesets,
                      analyses="\n".join(analyses))


def fitted_deck(corner, vctrl, coefficients, reference_at, stop, saved):
    """Bias, pfd, pump and filter on transistors around an oscillator and divider fitted at this corner."""

    # the template takes exactly three coefficients, so fill refuses a fit of another degree
    fit = {f"fit{k}": f"{c:.9g}" for k, c in enumerate(coefficients)}
    return spice.fill("benches/loop/settling.sp", **corner.includes(), **reference(corner, reference_at), **fit,
                      divide=DIVIDE, start_cycles=FIT_START_CYCLES,
                      **transient(vctrl, stop, FITTED_MAXSTEP, saved))


def simulate(corner, name, text, columns, minutes):
    """Run one deck in its own folder and return its wrdata table."""
    folder = corner.folder / name
    spice.run(text, folder, name, minutes)
    return spice.wrdata(folder / "trace.txt", columns)


def started_at(name, vctrl_wave, vctrl):
    """Raise when a run did not start from the vctrl it was given."""
    if abs(vctrl_wave[0] - vctrl) > START_VCTRL_TOLERANCE:
        raise spice.SimulationError(f"{name}: vctrl starts at {vctrl_wave[0]:.4g} V, not at {vctrl:.4g} V")


def start_times(corner, band, vctrl, name, error=CHECK_ERROR, nodesets=""):
    """Reference and enable times that put the first feedback edge `error` from a reference edge, and the
    probe run's CPU seconds, stop time and points per ring cycle.

    The reference is held low in this probe. The ring runs from ENABLE_AT with the divider in reset,
    and the divider's first edge after RELEASE_AT must come after the free run's window.
    """
    half = corner.vdd / 2
    probe = RELEASE_AT + DIVIDE * 1e3 / TARGET_MHZ * 1e-9
    saved = ["v(fb)", "v(up)", "v(dn)", "v(vctrl)", "v(ph0)"]
    cpu_before = spice.children_cpu_seconds()
    text = transistor_deck(corner, band, vctrl, 1.0, transient_lines(probe, MAXSTEP, saved), nodesets)
    table = simulate(corner, name, text, len(saved), 10)
    cpu = spice.children_cpu_seconds() - cpu_before
    time, fb, up, dn, vctrl_wave, ph0 = table.T
    started_at(name, vctrl_wave, vctrl)
    ring_edges = measure.crossings(time, ph0, half, "rise")
    ring_edges = ring_edges[ring_edges > ENABLE_AT + 2e-9]
    ring_hz = (ring_edges.size - 1) / (ring_edges[-1] - ring_edges[0])
    running = time >= ring_edges[0]
    stats = {"cpu": cpu, "stop": probe, "ring_hz": ring_hz,
             "points_per_cycle": loop.points_per_cycle(int(running.sum()), time[-1] - ring_edges[0], ring_hz)}
    edges = measure.crossings(time, fb, half, "rise")
    if numpy.any(edges < RELEASE_AT):
        raise spice.SimulationError(f"{name}: a feedback edge came while the divider was in reset")
    first = loop.first_edge_after(time, fb, half, RELEASE_AT)
    if first <= LEAD_WINDOW[1]:
        raise spice.SimulationError(f"{name}: the first feedback edge at {first:.4g} s falls inside the free run's "
                                    "window")
    quiet = time <= first
    if numpy.max(up[quiet]) > half or numpy.max(dn[quiet]) > half:
        raise spice.SimulationError(f"{name}: up or dn was asserted before any feedback edge")
    return first - error, ENABLE_AT, stats


def settling(corner, band, vctrl):
    """Settling run with the fitted oscillator and divider; returns the lock decision and the final vctrl."""
    half = corner.vdd / 2
    low, high = ring.window(corner)
    points = numpy.clip(vctrl + numpy.array(FIT_SPAN), low - 0.05, high + 0.05)
    table = ring.tuning(corner, corner.folder / "fit", [band], points)
    coefficients = loop.fit_tuning(points, table[0] * 1e6)
    frequency = numpy.polynomial.polynomial.polyval(vctrl, coefficients)
    slope = numpy.polynomial.polynomial.polyval(vctrl, numpy.polynomial.polynomial.polyder(coefficients))
    spice.figure("settling_fit_mhz", frequency / 1e6)
    spice.figure("settling_fit_kvco_mhz_per_v", slope / 1e6)

    # the fitted divider's first edge comes -FIT_START_CYCLES ring cycles in
    reference_at = -FIT_START_CYCLES / frequency - START_ERROR
    saved = ["v(ref)", "v(fb)", "v(vctrl)", "v(xfilter.vc1)", "v(up)", "v(dn)"]
    cpu_before = spice.children_cpu_seconds()
    text = fitted_deck(corner, vctrl, coefficients, reference_at, reference_at + SETTLING_RUN, saved)
    time, reference_wave, fb, vctrl_wave, plate, up, dn = simulate(corner, "settling", text, len(saved), 20).T
    cpu = spice.children_cpu_seconds() - cpu_before
    started_at("settling", vctrl_wave, vctrl)

    reference_edges = measure.crossings(time, reference_wave, half, "rise")
    feedback_edges = measure.crossings(time, fb, half, "rise")
    quiet = time <= feedback_edges[0]
    if numpy.max(up[quiet]) > half or numpy.max(dn[quiet]) > half:
        raise spice.SimulationError("settling: up or dn was asserted before the first feedback edge")
    locked, errors = measure.locked(reference_edges, feedback_edges, TOLERANCE, HELD_CYCLES, START_ERROR_MIN,
                                    PERIOD_FRACTION)
    paired, _ = measure.pair_edges(reference_edges, feedback_edges)
    edges = numpy.concatenate(([max(time[0], paired[0] - REFERENCE_PERIOD)], paired))
    loop.write_trace(corner.folder / "lock_trace.txt", paired, errors, loop.cycle_means(time, vctrl_wave, edges))

    spice.figure("settling_locked", locked)
    spice.figure("settling_initial_phase_error_ns", errors[0] * 1e9)
    spice.figure("settling_final_phase_error_ps", numpy.mean(errors[-HELD_CYCLES:]) * 1e12)
    spice.figure("settling_time_us", loop.settling_time(paired, errors, TOLERANCE) * 1e6)
    spice.figure("settling_vctrl_final", numpy.mean(vctrl_wave[time >= paired[-HELD_CYCLES]]))
    spice.figure("settling_cpu_minutes", cpu / 60)
    return locked, float(plate[-1])


def check(corner, band, vctrl):
    """Ten reference cycles on transistors, started in lock with a small phase error; returns pass or fail."""
    half = corner.vdd / 2
    nodesets = nodeset_lines(operating_point(corner, band, vctrl, "check_op"), vctrl)
    reference_at, enable_at, _ = start_times(corner, band, vctrl, "check_start", CHECK_ERROR, nodesets)
    stop = reference_at + (CHECK_CYCLES + 0.5) * REFERENCE_PERIOD
    saved = ["v(ref)", "v(fb)", "v(ph0)", "v(vctrl)"]
    cpu_before = spice.children_cpu_seconds()
    analyses = transient_lines(stop, MAXSTEP, saved)
    text = transistor_deck(corner, band, vctrl, reference_at, analyses, nodesets)
    time, reference_wave, fb, ph0, vctrl_wave = simulate(corner, "check", text, len(saved), 30).T
    cpu = spice.children_cpu_seconds() - cpu_before
    started_at("check", vctrl_wave, vctrl)

    # edges once the ring runs, so a divider edge at reset release is left out
    reference_edges = measure.crossings(time, reference_wave, half, "rise")
    feedback_edges = measure.crossings(time, fb, half, "rise")
    feedback_edges = feedback_edges[feedback_edges > enable_at]
    ring_edges = measure.crossings(time, ph0, half, "rise")
    paired, errors = measure.pair_edges(reference_edges, feedback_edges)
    edges = numpy.concatenate(([max(time[0], paired[0] - REFERENCE_PERIOD)], paired))
    vctrl_means = loop.cycle_means(time, vctrl_wave, edges)
    loop.write_trace(corner.folder / "check_trace.txt", paired, errors, vctrl_means)
    counted = feedback_edges[feedback_edges >= paired[0] + errors[0]]
    counts = loop.counts_between(ring_edges, counted)
    count_right = int(paired.size >= CHECK_CYCLES and numpy.all(counts == DIVIDE))
    started = errors[0] * CHECK_ERROR > 0 and abs(errors[0]) >= abs(CHECK_ERROR) / 2
    correction_right = int(started and loop.corrects(errors, vctrl_means, CORRECTING_CYCLES))

    running = time >= enable_at
    ring_frequency = (ring_edges.size - 1) / (ring_edges[-1] - ring_edges[0])
    spice.figure("check_count_right", count_right)
    spice.figure("check_correction_right", correction_right)
    spice.figure("check_initial_phase_error_ns", errors[0] * 1e9)
    spice.figure("check_final_phase_error_ns", errors[-1] * 1e9)
    spice.figure("check_ring_mhz", ring_frequency / 1e6)
    spice.figure("points_per_cycle", loop.points_per_cycle(int(running.sum()), time[-1] - enable_at,
                                                            ring_frequency))
    spice.figure("check_cpu_minutes", cpu / 60)
    return count_right and correction_right


def operating_point(corner, band, vctrl, name):
    """Node voltages of the loop deck's operating point, for nodeset_lines()."""
    text = transistor_deck(corner, band, vctrl, 1.0, ["op", "print all"])
    voltages = ring.node_voltages(spice.run(text, corner.folder / name, name, 10))
    for node in FILTER_NODES:
        if node not in voltages:
            raise spice.SimulationError(f"{name}: the operating point printed no {node}")
    return voltages


def nodeset_lines(voltages, vctrl):
    """.nodeset lines for every node, with vctrl and the C1 plate put at the run's start.

    The op analysis ignores .ic, so the filter floats to wherever leakage puts it; the two nodes are
    set by hand and the transient's own operating point then converges from these guesses directly.
    """
    voltages = voltages | {node: vctrl for node in FILTER_NODES}
    return spice.nodesets(voltages)


def step_run(corner, band, vctrl, reference_at, enable_at, cycles, nodesets, name, trace, prefix=""):
    """The whole loop on transistors for `cycles` reference cycles after a phase error; returns the lock
    decision, the phase-error train, the model's start state with the free run's waveforms, and the
    settled vctrl.

    Its figures carry `prefix`, so the split's comparison run names its own.
    """
    half = corner.vdd / 2
    stop = reference_at + (cycles + 0.5) * REFERENCE_PERIOD
    saved = ["v(ref)", "v(fb)", "v(ph0)", "v(vctrl)", "v(xpll.xfilter.vc1)"]
    cpu_before = spice.children_cpu_seconds()
    analyses = transient_lines(stop, MAXSTEP, saved)
    text = transistor_deck(corner, band, vctrl, reference_at, analyses, nodesets)
    wall_before = monotonic()
    time, reference_wave, fb, ph0, vctrl_wave, plate = simulate(corner, name, text, len(saved),
                                                                 WHOLE_RUN_LIMIT_MINUTES).T
    cpu = spice.children_cpu_seconds() - cpu_before
    spice.figure(f"{name}_run_wall_minutes", (monotonic() - wall_before) / 60)
    spice.figure(f"{name}_run_limit_minutes", WHOLE_RUN_LIMIT_MINUTES)
    started_at(name, vctrl_wave, vctrl)

    reference_edges = measure.crossings(time, reference_wave, half, "rise")
    feedback_edges = measure.crossings(time, fb, half, "rise")
    feedback_edges = feedback_edges[feedback_edges > enable_at]
    locked, errors = measure.locked(reference_edges, feedback_edges, TOLERANCE, HELD_CYCLES, WHOLE_ERROR_MIN,
                                    PERIOD_FRACTION)
    paired, _ = measure.pair_edges(reference_edges, feedback_edges)
    if paired.size < cycles:
        raise spice.SimulationError(f"{name}: {paired.size} paired edges, {cycles} expected")
    edges = numpy.concatenate(([max(time[0], paired[0] - REFERENCE_PERIOD)], paired))
    vctrl_means = loop.cycle_means(time, vctrl_wave, edges)
    loop.write_trace(corner.folder / trace, paired, errors, vctrl_means)

    ring_edges = measure.crossings(time, ph0, half, "rise")
    ring_edges = ring_edges[ring_edges > paired[-HELD_CYCLES]]
    ring_frequency = (ring_edges.size - 1) / (ring_edges[-1] - ring_edges[0])
    running = time >= enable_at
    settled_vctrl = float(numpy.mean(vctrl_wave[time >= paired[-HELD_CYCLES]]))
    spice.figure(prefix + "initial_phase_error_ns", errors[0] * 1e9)
    spice.figure(prefix + "final_phase_error_ps", numpy.mean(errors[-HELD_CYCLES:]) * 1e12)
    if locked:
        spice.figure(prefix + "settling_time_us", loop.settling_time(paired, errors, TOLERANCE) * 1e6)
    spice.figure(prefix + "vctrl_final", settled_vctrl)
    spice.figure(prefix + "ring_mhz", ring_frequency / 1e6)
    spice.figure(prefix + "points_per_cycle", loop.points_per_cycle(int(running.sum()), time[-1] - enable_at,
                                                                     ring_frequency))
    spice.figure(f"{name}_run_cpu_minutes", cpu / 60)

    # the state that the model starts from, just before the first feedback edge, and the free-running ring
    # before it
    start = feedback_edges[0] - STATE_BEFORE
    if feedback_edges[0] <= LEAD_WINDOW[1]:
        raise spice.SimulationError(f"{name}: the first feedback edge falls inside the free run's window")
    lead = time <= start
    state = {"vctrl": float(numpy.interp(start, time, vctrl_wave)), "plate": float(numpy.interp(start, time, plate)),
             "lead": (time[lead], ph0[lead], vctrl_wave[lead])}
    return locked, errors, state, settled_vctrl


def comparison(corner, band, state, errors, settled_vctrl, filter_values, ring_table):
    """The model's step response against the whole transistor run, from the same codes, vctrl, plate and
    first phase error, with the model's parameters measured here under the run's step control.

    The transistor ring's frequency in the free run is printed against the model's table first, and an
    offset above START_OFFSET_LIMIT_PPM fails the bench once the comparison is printed.
    """
    folder = corner.folder / "model"
    folder.mkdir(parents=True, exist_ok=True)
    cpu_before = spice.children_cpu_seconds()
    low, high = ring.window(corner)
    vctrls, frequencies = ring_table
    currents, vmid = model.pump_table(corner, folder, min(vctrls[0], low) - PUMP_MARGIN,
                                      max(vctrls[-1], high) + PUMP_MARGIN)
    resistance, c1, c2 = filter_values
    pulse, reset_delay, switching = ring_side.switching(corner, folder, settled_vctrl, currents)
    divider_delay = model.divider_delay(corner, folder / "divider")
    tuning_delay = model.tuning_delay(corner, folder / "tuning", band, vctrls[len(vctrls) // 2], MAXSTEP)
    spice.figure("tuning_delay_ns", tuning_delay * 1e9)

    # the step case reads only its own band and no lane, so the file holds nothing else
    tuning = [(corner.temp, band, v, f) for v, f in zip(vctrls, frequencies)]
    parameters = {"vdd": corner.vdd, "temperature": corner.temp, "vmid": vmid, "window": (low, high),
                  "resistor": resistance, "c1": c1, "c2": c2, "pfd_pulse": pulse, "pfd_reset_delay": reset_delay,
                  "divider_delay": divider_delay, "tuning_delay": tuning_delay, "pump_switch_charge": switching,
                  "pump": currents, "tuning": tuning}
    path = folder / "parameters.txt"
    parameters = model.write(path, parameters, [f"loop bench, {corner.name}, band {band} alone under the whole "
                                                f"run's {MAXSTEP * 1e12:.2f} ps step cap, for the step case"])
    offset = model.start_offset_ppm(parameters, band, *state["lead"], corner.vdd, LEAD_WINDOW)
    spice.figure("start_offset_ppm", offset)
    fc, margin = model.loop_figures(parameters, band, settled_vctrl)
    spice.figure("comparison_kvco_mhz_per_v", model.kvco_at(parameters, corner.temp, band, settled_vctrl) / 1e6)
    spice.figure("comparison_fc_mhz", fc / 1e6)
    spice.figure("comparison_phase_margin_deg", margin)

    binary = model.build(folder / "build")
    trace = folder / "step_trace.txt"
    model.run(binary, path, "step", folder, [("band", band), ("vctrl", f"{state['vctrl']:.6g}"),
                                              ("plate", f"{state['plate']:.6g}"),
                                              ("phase_error", f"{errors[0]:.6e}"), ("cycles", errors.size)], trace)
    model_edges, model_errors, model_vctrl, error_pct = model.agreement(trace, errors)
    loop.write_trace(folder / "model_trace.txt", model_edges, model_errors, model_vctrl)

    # beyond its table the model's ring holds its end frequency, with no gain
    if numpy.min(model_vctrl) <= vctrls[0] or numpy.max(model_vctrl) >= vctrls[-1]:
        raise ValueError(f"the model's vctrl left its tuning table ({vctrls[0]:.4g} to {vctrls[-1]:.4g} V)")
    spice.figure("model_error_pct", error_pct)
    spice.figure("comparison_cpu_minutes", (spice.children_cpu_seconds() - cpu_before) / 60)
    if abs(offset) > START_OFFSET_LIMIT_PPM:
        raise ValueError(f"the transistor ring ran {offset:+.1f} ppm off the model's table before the step, "
                         f"more than {START_OFFSET_LIMIT_PPM} ppm")


def main():
    corner = spice.Corner()
    cpu_before = spice.children_cpu_seconds()

    band, preset = ring.printed_preset(corner, TARGET_MHZ)

    # run lengths from the filter as netlisted
    filter_values = model.filter_values(corner, corner.folder / "filter", preset)
    span = loop.cycles_covering(filter_values[0], filter_values[1], REFERENCE_PERIOD, WHOLE_SPAN)
    cycles = max(span, WHOLE_MIN_CYCLES)
    spice.figure("whole_cycles", cycles)

    # A start off frequency adds a slow tail of R·C1 to the phase step's response, so the run starts where
    # the loop's own ring side gives the target, and the model's tuning points lie there and RING_SPAN
    # each side, all read over the free run's window.
    vctrl, vctrls, frequencies = ring_side.lock_table(corner, band, preset)
    spice.figure("start_vctrl", vctrl)
    spice.figure("start_table_mhz", frequencies[1] / 1e6)

    # the cost of a transistor run from a short one
    voltages = operating_point(corner, band, vctrl, "op")
    nodesets = nodeset_lines(voltages, vctrl)
    reference_at, enable_at, stats = start_times(corner, band, vctrl, "start", WHOLE_ERROR, nodesets)
    per_second = stats["cpu"] / (stats["stop"] - ENABLE_AT) / 60
    lead = per_second * (reference_at + REFERENCE_PERIOD / 2 - enable_at)
    per_cycle = per_second * REFERENCE_PERIOD
    kind, compared = loop.plan_runs(cycles, span, WHOLE_MOST_CYCLES, COMPARISON_MIN_CYCLES)
    spice.figure("whole_run_estimate_minutes", lead + cycles * per_cycle)
    spice.figure("run_kind", kind)
    spice.figure("comparison_cycles", compared)
    spice.figure("comparison_run_estimate_minutes", lead + compared * per_cycle)

    # lock from the whole run, or from the split with a shorter transistor run for the model
    if kind == 1:
        print(f"loop: the whole run of {cycles} cycles is within {WHOLE_MOST_CYCLES}, so it serves for lock "
              "and the model comparison", file=sys.stderr)
        locked, errors, state, settled_vctrl = step_run(corner, band, vctrl, reference_at, enable_at, cycles,
                                                        nodesets, "whole", "lock_trace.txt")
    else:
        print(f"loop: the whole run of {cycles} cycles is over {WHOLE_MOST_CYCLES}, so lock comes "
              f"from the split and the model is compared with {compared} cycles on transistors", file=sys.stderr)
        settled, final_vctrl = settling(corner, band, vctrl)
        checked = check(corner, band, final_vctrl)
        locked = int(settled and checked)
        _, errors, state, settled_vctrl = step_run(corner, band, vctrl, reference_at, enable_at, compared,
                                                   nodesets, "comparison", "comparison_trace.txt",
                                                   "comparison_run_")
    spice.figure("locked", locked)
    spice.figure("step_cap_ps", MAXSTEP * 1e12)

    comparison(corner, band, state, errors, settled_vctrl, filter_values, (vctrls, frequencies))
    spice.figure("cpu_minutes", (spice.children_cpu_seconds() - cpu_before) / 60)
    return 0


if __name__ == "__main__":
    spice.bench("loop", main)
