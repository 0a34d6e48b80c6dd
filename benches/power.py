import pathlib
import sys

import numpy

# signoff starts the bench from the project root without it on the module path
sys.path.insert(0, str(pathlib.Path(__file__).resolve().parents[1]))

from tick import measure, ring, spice  # noqa: E402
from tick.spice import last_point  # noqa: E402

TARGET_MHZ = 400
REFERENCE_PERIOD = 40e-9
TAPS = 16
DELTA = 1e-6 / TARGET_MHZ / TAPS
FREQ = 12.25
PHASE = 0
EDGE = 80e-12
RESET_AT = 0.2e-9
ENABLE_AT = 0.5e-9
CLEAR_UNTIL = 0.5e-9
REQUEST_AT = 1.2e-9
LANE_STATE_STOP = 3e-9
PROBE_CYCLES = 10
MAXSTEP = 50e-12
# the lane's first period after reset runs about 32 steps long, so the window opens after its second rise
WINDOW_START = 11.5e-9
EDGE_MARGIN = 2e-9
CYCLES = 1
LOCK_TOLERANCE = 150e-12
RING_TOLERANCE = 0.01
LANE_TOLERANCE = 0.1
SUPPLIES = {"ring": "vring", "bias": "vbias", "pump_pfd": "vpump", "divider": "vdivider", "lane": "vlane",
            "other_inputs": "vothers"}
WAVES = ["ref", "fb", "ph0", "clk"]


# measurements

def whole_cycles(start, stop, period, tolerance=1e-6):
    """The number of whole periods from start to stop; raises unless it is a whole number of at least one."""
    start, stop = measure._scalar("start", start), measure._scalar("stop", stop)
    period = measure._positive("period", period)
    cycles = (stop - start) / period
    if round(cycles) < 1 or abs(cycles - round(cycles)) > tolerance:
        raise ValueError(f"the window of {(stop - start) * 1e9:.6g} ns is not a whole number of "
                         f"{period * 1e9:.6g} ns periods")
    return int(round(cycles))


def mean_power(time, current, vdd, start, stop, period):
    """Mean power in W that a supply of vdd volts delivers from start to stop, a whole number of periods,
    from its source current as ngspice reports it (negative while the supply delivers).

    Raises when the window is not whole periods, lies outside the run, or the supply takes power in.
    """
    time = measure._vector("time", time, 2)
    current = measure._vector("current", current, 2)
    if time.size != current.size:
        raise ValueError(f"time has {time.size} points and current {current.size}")
    if numpy.any(numpy.diff(time) <= 0):
        raise ValueError("time is not strictly increasing")
    vdd = measure._positive("vdd", vdd)
    whole_cycles(start, stop, period)
    if start < time[0] or stop > time[-1]:
        raise ValueError(f"the window {start:.6g} to {stop:.6g} s lies outside the run, {time[0]:.6g} to "
                         f"{time[-1]:.6g} s")
    inside = (time > start) & (time < stop)
    span = numpy.concatenate(([start], time[inside], [stop]))
    drawn = -numpy.interp(span, time, current)
    power = vdd * numpy.trapezoid(drawn, span) / (stop - start)
    if not power > 0:
        raise ValueError(f"the supply takes in {-power * 1e3:.4g} mW instead of delivering power")
    return float(power)


def steady_clock(edges, start, stop, period, tolerance):
    """Raise unless rising edges run through the window from start to stop, from the last edge before it
    on, with every interval within tolerance (relative) of period; return their mean period.

    The interval across the window's start is judged too, so a clock still in its start-up fails.
    """
    edges = numpy.asarray(edges, dtype=float)
    period = measure._positive("period", period)
    inside = edges[(edges >= start) & (edges <= stop)]
    if inside.size < 2:
        raise ValueError(f"{inside.size} edges in the window, so the clock is not running")
    if stop - inside[-1] > period * (1 + tolerance):
        raise ValueError("the clock does not run through the whole window")
    before = edges[edges < start]
    if before.size == 0:
        raise ValueError("the clock has no edge before the window, so its start has not passed")
    inside = numpy.concatenate((before[-1:], inside))
    intervals = numpy.diff(inside)
    worst = intervals[numpy.argmax(numpy.abs(intervals / period - 1))]
    if abs(worst / period - 1) > tolerance:
        raise ValueError(f"an interval of {worst * 1e9:.4g} ns against {period * 1e9:.4g} ns")
    return float(numpy.mean(intervals))


def phase_errors(reference_edges, feedback_edges, start, stop, tolerance):
    """fb minus ref at each reference edge in the window, which must all lie within tolerance."""
    reference_edges = numpy.asarray(reference_edges, dtype=float)
    feedback_edges = numpy.asarray(feedback_edges, dtype=float)
    reference_edges = reference_edges[(reference_edges >= start) & (reference_edges <= stop)]
    if reference_edges.size == 0 or feedback_edges.size == 0:
        raise ValueError("no reference or feedback edge in the window")
    nearest = numpy.abs(feedback_edges[None, :] - reference_edges[:, None]).argmin(axis=1)
    errors = feedback_edges[nearest] - reference_edges
    worst = errors[numpy.argmax(numpy.abs(errors))]
    if abs(worst) > tolerance:
        raise ValueError(f"fb is {worst * 1e12:+.0f} ps from ref, so the loop is not in lock")
    return errors


# decks

def pwl(points):
    return " ".join(f"{moment:.6g} {level:.4g}" for moment, level in points)


def rise(vdd, at):
    return pwl([(0.0, 0.0), (at, 0.0), (at + EDGE, vdd)])


def word_levels(vdd, freq=FREQ, phase=PHASE):
    """Source levels of f0 to f15 and p0 to p3 for a FREQ of 4 integer and 12 fractional bits and a PHASE."""
    code = round(freq * 4096)
    if not 7.5 * 4096 <= code < 16 * 4096 or code != freq * 4096:
        raise ValueError(f"FREQ {freq} is not a 16-bit word from 7.5 to 15.999")
    if not 0 <= phase < 16:
        raise ValueError(f"PHASE {phase} is not 0 to 15")
    levels = {f"f{bit}": vdd if code >> bit & 1 else 0.0 for bit in range(16)}
    return levels | {f"p{bit}": vdd if phase >> bit & 1 else 0.0 for bit in range(4)}


def deck(corner, band, vctrl, lane_part, reference_at, nodesets, analyses):
    """The loop with the lane or its stand-in, the reference's first edge at reference_at."""
    vdd = corner.vdd
    levels = {name: f"{level:.4g}" for name, level in word_levels(vdd).items()}
    bits = {f"b{bit}": f"{level:.4g}" for bit, level in enumerate(ring.band_levels(corner, band))}
    return spice.fill("benches/power/loop_lane.sp", corner=corner.name, **corner.includes(), vdd=f"{vdd:.4g}",
                      **bits, **levels, reference_delay=f"{reference_at - EDGE / 2:.6g}", edge=f"{EDGE:.4g}",
                      reference_width=f"{REFERENCE_PERIOD / 2 - EDGE:.6g}",
                      reference_period=f"{REFERENCE_PERIOD:.6g}", reset=rise(vdd, RESET_AT),
                      enable=rise(vdd, ENABLE_AT), request=rise(vdd, REQUEST_AT), clear=rise(vdd, CLEAR_UNTIL),
                      lane=spice.ROOT / "benches" / "power" / lane_part, vctrl=f"{vctrl:.6g}",
                      nodesets="\n".join(nodesets), analyses="\n".join(analyses))


def start_point(corner, band, vctrl):
    """Node voltages of the loop at rest with the lane's buffers in its place, and the time from en to
    the first rising fb edge, from one run with the reference held low."""
    folder = corner.folder / "probe"
    stop = ENABLE_AT + PROBE_CYCLES / (TARGET_MHZ * 1e6)
    kept = ("xvco.", "xbias.")
    nodesets = [line for line in ring.start(corner, folder).splitlines()
                if line.split("(")[1].startswith(kept)]
    analyses = ["op", "print all", f"tran 10p {stop:.6g} 0 {MAXSTEP:.4g}", "wrdata probe.txt v(fb) v(ph0)"]
    log = spice.run(deck(corner, band, vctrl, "buffers.sp", 1.0, nodesets, analyses), folder, "probe", 10)
    voltages = ring.node_voltages(log)
    time, fb, ph0 = spice.wrdata(folder / "probe.txt", 2).T
    half = corner.vdd / 2
    if numpy.any(fb[time < ENABLE_AT] > half):
        raise spice.SimulationError("probe: fb is high before the ring runs")
    edges = measure.crossings(time, fb, half, "rise")
    if edges.size == 0:
        raise spice.SimulationError(f"probe: no fb edge within {PROBE_CYCLES} ring cycles of en")
    return voltages, float(edges[0] - ENABLE_AT)


def lane_state(corner, voltages):
    """Node voltages of the lane in reset with its taps at the stopped ring's levels."""
    folder = corner.folder / "lane_state"
    vdd = corner.vdd
    taps = {f"ph{k}": f"{voltages[f'ph{k}']:.6g}" for k in range(TAPS)}
    levels = {name: f"{level:.4g}" for name, level in word_levels(vdd).items()}
    text = spice.fill("benches/power/lane_reset.sp", corner=corner.name, **corner.includes(), vdd=f"{vdd:.4g}",
                      **taps, **levels, stop=f"{LANE_STATE_STOP:.4g}")
    spice.run(text, folder, "lane_state", 10)
    last = last_point(folder / "lane_state.raw")
    return {name[2:-1]: value for name, value in last.items()
            if name.startswith("v(xlane.") and "#" not in name}


def main():
    corner = spice.Corner()
    cpu_before = spice.children_cpu_seconds()
    vdd = corner.vdd
    half = vdd / 2

    band, vctrl = ring.printed_preset(corner, TARGET_MHZ)

    # the first fb edge, timed with the lane's buffers in its place, sets the reference's first edge
    voltages, first_edge = start_point(corner, band, vctrl)
    reference_at = ENABLE_AT + first_edge
    lane_nodes = lane_state(corner, voltages)
    held = {"vctrl", "xfilter.vc1"}
    nodesets = [f".nodeset v({name})={value:.6g}" for name, value in sorted(voltages.items())
                if name not in held and not name.startswith("xown") and not name.endswith("_own")]
    nodesets += [f".nodeset v({name})={value:.6g}" for name, value in sorted(lane_nodes.items())]

    # one run on the whole loop and lane, measured over whole reference cycles once the start has passed
    start = WINDOW_START
    stop = start + CYCLES * REFERENCE_PERIOD
    if not start + EDGE_MARGIN <= reference_at <= stop - EDGE_MARGIN:
        raise spice.SimulationError(f"the first reference edge at {reference_at * 1e9:.3g} ns falls too near the "
                                    f"window's ends, {start * 1e9:.3g} and {stop * 1e9:.3g} ns")
    folder = corner.folder / "power"
    currents = [f"i({source})" for source in SUPPLIES.values()]
    waves = [f"v({name})" for name in WAVES]
    analyses = ["save " + " ".join(currents + waves), f"tran 10p {stop + EDGE:.6g} 0 {MAXSTEP:.4g}", "rusage all",
                "wrdata power.txt " + " ".join(currents + waves)]
    cpu = spice.children_cpu_seconds()
    spice.run(deck(corner, band, vctrl, "lane.sp", reference_at, nodesets, analyses), folder, "power", 30)
    run_minutes = (spice.children_cpu_seconds() - cpu) / 60
    table = spice.wrdata(folder / "power.txt", len(currents) + len(waves))
    time = table[:, 0]
    wave = {name: table[:, 1 + len(currents) + k] for k, name in enumerate(WAVES)}

    # in lock, and ring and lane running through the window
    reference_edges = measure.crossings(time, wave["ref"], half, "rise", 0.1 * vdd)
    feedback_edges = measure.crossings(time, wave["fb"], half, "rise", 0.1 * vdd)
    errors = phase_errors(reference_edges, feedback_edges, start, stop, LOCK_TOLERANCE)
    ring_period = steady_clock(measure.crossings(time, wave["ph0"], half, "rise", 0.1 * vdd), start, stop,
                               1e-6 / TARGET_MHZ, RING_TOLERANCE)
    lane_period = steady_clock(measure.crossings(time, wave["clk"], half, "rise", 0.1 * vdd), start, stop,
                               2 * FREQ * DELTA, LANE_TOLERANCE)

    shares = {name: mean_power(time, table[:, 1 + k], vdd, start, stop, REFERENCE_PERIOD)
              for k, name in enumerate(SUPPLIES)}
    spice.figure("loop_lane_mw", sum(shares.values()) * 1e3)
    for name, power in shares.items():
        spice.figure(f"{name}_mw", power * 1e3)
    spice.figure("window_cycles", whole_cycles(start, stop, REFERENCE_PERIOD))
    spice.figure("phase_error_ps", float(errors[numpy.argmax(numpy.abs(errors))]) * 1e12)
    spice.figure("ring_mhz", 1e-6 / ring_period)
    spice.figure("lane_mhz", 1e-6 / lane_period)
    spice.figure("first_fb_ns", first_edge * 1e9)
    spice.figure("points_per_cycle", (time.size - 1) / (time[-1] * TARGET_MHZ * 1e6))
    spice.figure("run_cpu_minutes", run_minutes)
    spice.figure("cpu_minutes", (spice.children_cpu_seconds() - cpu_before) / 60)
    return 0


if __name__ == "__main__":
    spice.bench("power", main)
