import pathlib
import sys

import numpy

# signoff starts the bench from the project root without it on the module path
sys.path.insert(0, str(pathlib.Path(__file__).resolve().parents[1]))

from tick import loop, measure, ring, spice  # noqa: E402

TARGET_MHZ = 400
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
CORRECTING_CYCLES = 3
MAXSTEP = 50e-12
RELEASE_AT = 1e-9
ENABLE_AT = 4e-9
CLEAR_AFTER = 0.3e-9
EDGE = 100e-12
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


def transistor_deck(corner, band, vctrl, reference_at, enable_at, stop, saved):
    """The whole loop on transistors, every tap loaded by four lanes' input buffers."""
    bits = {f"bit{i}": band >> i & 1 for i in range(4)}
    return spice.fill("benches/loop/transistor_loop.sp", **corner.includes(wiring=True), **reference(corner, reference_at),
                      release_start=f"{RELEASE_AT:.4g}", release_end=f"{RELEASE_AT + EDGE:.4g}",
                      enable_start=f"{enable_at:.6g}", enable_end=f"{enable_at + EDGE:.6g}",
                      **bits, **transient(vctrl, stop, MAXSTEP, saved))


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


def start_times(corner, band, vctrl, name):
    """Reference and enable times that put the first feedback edge CHECK_ERROR from a reference edge.

    The reference is held low in this probe. A feedback edge before the ring runs comes from the
    divider's reset release; it is then cleared by a reference edge CLEAR_AFTER later, and the ring
    is started so that its first divided edge falls one reference period after that one.
    """
    half = corner.vdd / 2
    probe = ENABLE_AT + 2 * DIVIDE * 1e3 / TARGET_MHZ * 1e-9 + 10e-9
    saved = ["v(fb)", "v(up)", "v(dn)", "v(vctrl)"]
    table = simulate(corner, name, transistor_deck(corner, band, vctrl, 1.0, ENABLE_AT, probe, saved), len(saved), 10)
    time, fb, up, dn, vctrl_wave = table.T
    started_at(name, vctrl_wave, vctrl)
    edges = measure.crossings(time, fb, half, "rise")
    first = loop.first_edge_after(time, fb, half, ENABLE_AT)
    release = edges[edges < ENABLE_AT]
    quiet = time <= (release[0] if release.size else first)
    if numpy.max(up[quiet]) > half or numpy.max(dn[quiet]) > half:
        raise spice.SimulationError(f"{name}: up or dn was asserted before any feedback edge")
    if release.size > 1:
        raise spice.SimulationError(f"{name}: {release.size} feedback edges before the ring runs")
    if release.size == 0:
        return first - CHECK_ERROR, ENABLE_AT
    reference_at = release[0] + CLEAR_AFTER
    return reference_at, reference_at + REFERENCE_PERIOD + CHECK_ERROR - (first - ENABLE_AT)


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
    reference_at, enable_at = start_times(corner, band, vctrl, "check_start")
    stop = reference_at + (CHECK_CYCLES + 0.5) * REFERENCE_PERIOD
    saved = ["v(ref)", "v(fb)", "v(ph0)", "v(vctrl)"]
    cpu_before = spice.children_cpu_seconds()
    text = transistor_deck(corner, band, vctrl, reference_at, enable_at, stop, saved)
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


def main():
    corner = spice.Corner()
    cpu_before = spice.children_cpu_seconds()

    band, vctrl = ring.printed_preset(corner, TARGET_MHZ)

    settled, final_vctrl = settling(corner, band, vctrl)
    checked = check(corner, band, final_vctrl)
    spice.figure("cpu_minutes", (spice.children_cpu_seconds() - cpu_before) / 60)
    spice.figure("locked", int(settled and checked))
    return 0


if __name__ == "__main__":
    spice.bench("loop", main)
