"""Measurements of the divider bench: exact division after reset, the first feedback edge and the search
for the highest frequency at which the divider still divides."""

import numpy

from tick import measure, spice

# clock periods that the slowest output may lag the clock edge that it follows
LATENCY_EDGES = 4


def division_errors(clock_edges, divided_edges, ratio, stop):
    """Faults of one divided output against the clock edges that drive it, as a list of messages
    (empty when every edge is right).

    Every interval between successive divided edges must hold exactly `ratio` clock edges, at least
    three divided edges must be seen, and the output must still switch at the end of the run: no more
    than ratio + LATENCY_EDGES clock edges may follow its last edge before `stop`. Only edges of one
    direction are given, both taken after reset is released.
    """
    clock = measure._edges("clock_edges", clock_edges, 2)
    ratio = measure._count("ratio", ratio, 2)
    stop = measure._scalar("stop", stop)
    divided = numpy.asarray(divided_edges, dtype=float)
    if divided.ndim != 1 or not numpy.all(numpy.isfinite(divided)) or numpy.any(numpy.diff(divided) <= 0):
        raise ValueError("divided_edges must be finite and strictly increasing")
    if clock[-1] > stop or (divided.size and divided[-1] > stop):
        raise ValueError(f"an edge lies after the end of the run at {stop:g} s")
    if clock.size < 3 * ratio + LATENCY_EDGES:
        raise ValueError(f"{clock.size} clock edges cannot show three divided edges at {ratio}")

    if divided.size < 3:
        return [f"{divided.size} divided edges in {clock.size} clock edges"]
    errors = []
    counts = numpy.diff(numpy.searchsorted(clock, divided))
    for index in numpy.flatnonzero(counts != ratio):
        errors.append(f"{counts[index]} clock edges from the divided edge at {divided[index]:.6g} s to the next")
    tail = int(numpy.sum(clock > divided[-1]))
    if tail > ratio + LATENCY_EDGES:
        errors.append(f"no divided edge in the last {tail} clock edges")
    return errors


def first_edge(falling_edges, release, first_divided, latency):
    """Falling clock edges from reset's release to the one that gives the first divided edge, counted
    from the first edge after the release.

    The divided edge comes `latency` seconds after the clock edge that makes it. That delay is measured
    at a low frequency, where it is shorter than one period, and taken as the same at higher ones, so the
    count is rounded to the nearest whole edge.
    """
    falling = measure._edges("falling_edges", falling_edges, 2)
    release = measure._scalar("release", release)
    first_divided = measure._scalar("first_divided", first_divided)
    latency = measure._scalar("latency", latency)
    if latency < 0:
        raise ValueError(f"latency must not be negative, got {latency:g}")
    after = falling[falling > release]
    if after.size < 2 or first_divided <= after[0]:
        raise ValueError("no divided edge follows the first clock edge after release")
    period = float(numpy.median(numpy.diff(after)))
    return int(round((first_divided - latency - after[0]) / period)) + 1


def latency(falling_edges, first_divided, release):
    """Delay from the clock edge that makes the first divided edge to that edge, for a run whose period
    is longer than the delay: the time since the last falling clock edge before it."""
    falling = measure._edges("falling_edges", falling_edges, 2)
    first_divided = measure._scalar("first_divided", first_divided)
    before = falling[(falling > release) & (falling < first_divided)]
    if before.size == 0:
        raise ValueError("no falling clock edge between release and the first divided edge")
    return float(first_divided - before[-1])


def highest_passing(passes, start, ceiling, resolution):
    """Highest frequency at which passes(frequency) holds, by doubling from `start` until it fails or reaches
    `ceiling`, and then bisecting until the step is within `resolution` (relative), as (frequency, every
    trial in order). A divider that still passes at the ceiling gives the ceiling.

    Raises ValueError when the divider fails already at start, because then no frequency has passed.
    """
    start = measure._positive("start", start)
    ceiling = measure._positive("ceiling", ceiling)
    resolution = measure._positive("resolution", resolution)
    if ceiling <= start:
        raise ValueError("the ceiling must lie above the start")
    trials = []

    def trial(frequency):
        result = bool(passes(frequency))
        trials.append((frequency, result))
        return result

    if not trial(start):
        raise ValueError(f"fails at the lowest trial, {start:g}")
    low, high = start, None
    while high is None:
        frequency = min(2 * low, ceiling)
        if not trial(frequency):
            high = frequency
        elif frequency == ceiling:
            return ceiling, trials
        else:
            low = frequency

    while high / low - 1 > resolution:
        middle = (low * high) ** 0.5
        if trial(middle):
            low = middle
        else:
            high = middle
    return low, trials


def rise_time(time, signal, vdd):
    """Median 20 to 80% rise time of a clock, each 80% crossing paired with the last 20% crossing before it."""
    vdd = measure._positive("vdd", vdd)
    low = measure.crossings(time, signal, 0.2 * vdd, "rise", hysteresis=0.1 * vdd)
    high = measure.crossings(time, signal, 0.8 * vdd, "rise", hysteresis=0.1 * vdd)
    pairs = [end - low[low < end][-1] for end in high if numpy.any(low < end)]
    if not pairs:
        raise ValueError("no whole rising edge to time")
    return float(numpy.median(pairs))


def read_run(path, vdd, cycles):
    """Edges, faults and currents of one divider run from its wrdata file of ph0, div2, div16, rst_b, the
    divider's supply current and its clock input current.

    Raises SimulationError when the file is missing or garbled, reset is not released exactly once, or ph0
    gives fewer than `cycles` - 1 whole falling edges after the release, because then the clock and not
    the divider has failed.
    """
    table = spice.wrdata(path, 6)
    time, clock, div2, div16, reset_b, supply, meter = table.T
    vdd = measure._positive("vdd", vdd)
    half, hysteresis = vdd / 2, 0.1 * vdd
    releases = measure.crossings(time, reset_b, half, "rise", hysteresis=hysteresis)
    if releases.size != 1:
        raise spice.SimulationError(f"{path}: rst_b rose {releases.size} times")
    release = float(releases[0])

    def edges(signal, direction="rise"):
        found = measure.crossings(time, signal, half, direction, hysteresis=hysteresis)
        return found[found > release]

    rising, falling = edges(clock), edges(clock, "fall")
    if falling.size < cycles - 1:
        raise spice.SimulationError(f"{path}: ph0 fell {falling.size} times after release, {cycles} cycles run")
    div2_edges, div16_edges = edges(div2), edges(div16)
    try:
        errors = [f"div2: {error}" for error in division_errors(falling, div2_edges, 2, time[-1])]
        errors += [f"div16: {error}" for error in division_errors(falling, div16_edges, 16, time[-1])]
    except ValueError as error:
        raise spice.SimulationError(f"{path}: {error}") from None
    return {"errors": errors, "time": time, "clock": clock, "supply": supply, "meter": meter, "release": release,
            "rising": rising, "falling": falling, "div2": div2_edges, "div16": div16_edges}
