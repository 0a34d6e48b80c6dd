"""Measurements of the pfd, charge-pump and divider block benches."""

import numpy

from tick import measure


def _table(name, values, size=None, minimum=2):
    """Return values as a finite one-dimensional array, of `size` entries when given."""
    array = measure._vector(name, values, minimum)
    if size is not None and array.size != size:
        raise ValueError(f"{name} has {array.size} values, {size} expected")
    return array


def mismatch_pct(up, down):
    """100 (up - down) / mean of the two, point by point."""
    up = _table("up", up, minimum=1)
    down = _table("down", down, up.size, minimum=1)
    if numpy.any(up <= 0) or numpy.any(down <= 0):
        raise ValueError("a pump current is zero or flows the wrong way")
    return 100 * (up - down) / (0.5 * (up + down))


def window(vctrl, up, down, tracking, centre, mismatch_limit_pct=10.0, tracking_limit=0.010):
    """Lowest and highest vctrl of the unbroken range around centre where the currents match and the dump tracks.

    up and down are the pump's output currents, tracking the dump node minus vctrl, all sampled at vctrl.
    None when centre itself fails, because then the pump has no window; raises when the range runs into
    either end of the sweep.
    """
    vctrl = _table("vctrl", vctrl)
    if numpy.any(numpy.diff(vctrl) <= 0):
        raise ValueError("vctrl is not strictly increasing")
    tracking = _table("tracking", tracking, vctrl.size)
    mismatch = mismatch_pct(up, down)
    if mismatch.size != vctrl.size:
        raise ValueError(f"vctrl has {vctrl.size} points and the currents {mismatch.size}")
    centre = measure._scalar("centre", centre)
    if not vctrl[0] < centre < vctrl[-1]:
        raise ValueError(f"centre {centre:g} V lies outside the sweep")

    good = (numpy.abs(mismatch) <= mismatch_limit_pct) & (numpy.abs(tracking) <= tracking_limit)
    middle = int(numpy.argmin(numpy.abs(vctrl - centre)))
    if not good[middle]:
        return None
    low = middle
    while low > 0 and good[low - 1]:
        low -= 1
    high = middle
    while high < vctrl.size - 1 and good[high + 1]:
        high += 1
    if low == 0 or high == vctrl.size - 1:
        raise ValueError("the window runs into the end of the sweep, so the sweep must be widened")
    return float(vctrl[low]), float(vctrl[high])


def worst_over(vctrl, values, low, high):
    """The value of largest magnitude, sign kept, among the points with low <= vctrl <= high."""
    vctrl = _table("vctrl", vctrl)
    values = _table("values", values, vctrl.size)
    low = measure._scalar("low", low)
    high = measure._scalar("high", high)
    inside = (vctrl >= low) & (vctrl <= high)
    if not numpy.any(inside):
        raise ValueError(f"no point lies between {low:g} and {high:g} V")
    picked = values[inside]
    return float(picked[numpy.argmax(numpy.abs(picked))])


def at(vctrl, values, point):
    """values linearly interpolated at vctrl = point, which must lie inside the sweep."""
    vctrl = _table("vctrl", vctrl)
    values = _table("values", values, vctrl.size)
    point = measure._scalar("point", point)
    if numpy.any(numpy.diff(vctrl) <= 0):
        raise ValueError("vctrl is not strictly increasing")
    if not vctrl[0] <= point <= vctrl[-1]:
        raise ValueError(f"{point:g} V lies outside the sweep")
    return float(numpy.interp(point, vctrl, values))


def pulse_widths(time, signal, level):
    """Width of every complete high pulse, from a rising crossing of level to the next falling one."""
    rises = measure.crossings(time, signal, level, "rise")
    falls = measure.crossings(time, signal, level, "fall")
    widths = []
    for rise in rises:
        later = falls[falls > rise]
        if later.size:
            widths.append(later[0] - rise)
    if not widths:
        raise ValueError("no complete pulse crosses the level")
    return numpy.array(widths)


def delays(start_edges, end_edges, limit):
    """For each start edge, the time to the first end edge after it, which must come within limit."""
    start_edges = measure._edges("start_edges", start_edges)
    end_edges = measure._edges("end_edges", end_edges)
    limit = measure._positive("limit", limit)
    result = []
    for start in start_edges:
        later = end_edges[end_edges > start]
        if later.size == 0 or later[0] - start > limit:
            raise ValueError(f"the edge at {start:.6g} s has no answer within {limit:g} s")
        result.append(later[0] - start)
    return numpy.array(result)


def divides(clock_edges, divided_edges, ratio, tolerance=0.02):
    """True when every period of the divided edges is ratio clock periods within the relative tolerance."""
    clock = measure.periods(clock_edges)
    divided = measure.periods(divided_edges)
    ratio = measure._count("ratio", ratio, 2)
    tolerance = measure._positive("tolerance", tolerance)
    expected = ratio * numpy.median(clock)
    return bool(numpy.all(numpy.abs(divided / expected - 1) <= tolerance))


def mean_between(time, values, start, stop):
    """Time average of values from start to stop."""
    time = _table("time", time)
    values = _table("values", values, time.size)
    start = measure._scalar("start", start)
    stop = measure._scalar("stop", stop)
    if numpy.any(numpy.diff(time) < 0):
        raise ValueError("time is not sorted")
    if not time[0] <= start < stop <= time[-1]:
        raise ValueError(f"{start:g} to {stop:g} s is not inside the run")
    grid = numpy.concatenate(([start], time[(time > start) & (time < stop)], [stop]))
    sampled = numpy.interp(grid, time, values)
    return float(numpy.sum(0.5 * (sampled[1:] + sampled[:-1]) * numpy.diff(grid)) / (stop - start))


def charge_capacitance(time, current, swing, start, stop):
    """Capacitance that takes the charge of current from start to stop over a voltage swing."""
    swing = measure._positive("swing", swing)
    return mean_between(time, current, start, stop) * (stop - start) / swing


def switch_pulses(time, on, off):
    """Widths of the pulses in which a steering pair sends its current to vctrl, taken where the
    gate of the output switch (on) crosses the gate of the dump switch (off)."""
    on = _table("on", on)
    off = _table("off", off, on.size)
    return pulse_widths(time, on - off, 0.0)


def charge_per_cycle(time, current, edges, period, lead):
    """Charge of current in each whole reference cycle, from lead before one edge to lead before the
    next, for every edge that has a whole cycle after it inside the run."""
    time = _table("time", time)
    current = _table("current", current, time.size)
    edges = measure._edges("edges", edges)
    period = measure._positive("period", period)
    lead = measure._positive("lead", lead)
    charges = [mean_between(time, current, edge - lead, edge - lead + period) * period
               for edge in edges if edge - lead >= time[0] and edge - lead + period <= time[-1]]
    if not charges:
        raise ValueError("no whole cycle lies inside the run")
    return numpy.array(charges)


def charge_line(offsets, charges):
    """Slope (A) and intercept (C) of the straight line through charge against phase offset."""
    offsets = _table("offsets", offsets)
    charges = _table("charges", charges, offsets.size)
    if numpy.any(numpy.diff(offsets) <= 0):
        raise ValueError("offsets are not strictly increasing")
    slope, intercept = numpy.polyfit(offsets, charges, 1)
    return float(slope), float(intercept)


def lock_offset(net, gain, limit):
    """Offset of fb after ref that cancels the net charge `net` that one cycle moves at zero offset,
    for a pump whose charge rises by `gain` (A) per second of offset, within limit of zero.

    A tristate PFD's charge stays linear in the phase error far beyond its pulses, so the run at the offset
    found must confirm it.
    """
    net = measure._scalar("net", net)
    gain = measure._scalar("gain", gain)
    limit = measure._positive("limit", limit)
    if gain <= 0:
        raise ValueError(f"the charge does not rise with the phase offset (gain {gain:g} A)")
    offset = -net / gain
    if abs(offset) > limit:
        raise ValueError(f"the charge vanishes at {offset:g} s, beyond {limit:g} s")
    return offset


def dead_zone(offsets, charges, current, fraction=0.5):
    """Total width of the offset intervals over which the charge rises by less than fraction of the pump
    current times the interval, so 0 when every interval moves charge."""
    offsets = _table("offsets", offsets)
    charges = _table("charges", charges, offsets.size)
    if numpy.any(numpy.diff(offsets) <= 0):
        raise ValueError("offsets are not strictly increasing")
    current = measure._positive("current", current)
    fraction = measure._positive("fraction", fraction)
    steps = numpy.diff(offsets)
    gains = numpy.diff(charges) / steps / current
    return float(numpy.sum(steps[gains < fraction]))


def tone(time, values, frequency, start, cycles, harmonics=20, points_per_cycle=400):
    """Peak amplitude of the component of values at frequency over `cycles` whole periods from start.

    Offset, a straight-line drift and the harmonics up to `harmonics` are fitted together with the tone,
    so neither a slow ramp of vctrl nor the pulse shape leaks into it.
    """
    time = _table("time", time)
    values = _table("values", values, time.size)
    if numpy.any(numpy.diff(time) < 0):
        raise ValueError("time is not sorted")
    frequency = measure._positive("frequency", frequency)
    start = measure._scalar("start", start)
    cycles = measure._count("cycles", cycles, 1)
    stop = start + cycles / frequency
    if not time[0] <= start < stop <= time[-1]:
        raise ValueError(f"{start:g} to {stop:g} s is not inside the run")
    grid = numpy.linspace(start, stop, cycles * points_per_cycle, endpoint=False)
    sampled = numpy.interp(grid, time, values)
    harmonics = measure._count("harmonics", harmonics, 1)
    phase = 2 * numpy.pi * frequency * (grid - start)
    columns = [numpy.ones_like(grid), (grid - start) * frequency]
    for order in range(1, harmonics + 1):
        columns += [numpy.cos(order * phase), numpy.sin(order * phase)]
    coefficients = numpy.linalg.lstsq(numpy.column_stack(columns), sampled, rcond=None)[0]
    return float(numpy.hypot(coefficients[2], coefficients[3]))


def spur_dbc(kvco, ripple, fref):
    """Sideband of a sinusoidal FM of peak deviation kvco * ripple at fref, in dB below the carrier."""
    kvco = measure._scalar("kvco", kvco)
    ripple = measure._scalar("ripple", ripple)
    fref = measure._positive("fref", fref)
    deviation = abs(kvco * ripple)
    if deviation == 0:
        raise ValueError("kvco or the ripple is zero, so the spur has no level")
    return float(20 * numpy.log10(deviation / (2 * fref)))


def settling_time(time, values, target, tolerance):
    """Time from the start of the run after which values stay within tolerance of target.

    Raises when the run ends outside the tolerance, because the settling time is then unknown.
    """
    time = _table("time", time)
    values = _table("values", values, time.size)
    if numpy.any(numpy.diff(time) < 0):
        raise ValueError("time is not sorted")
    target = measure._scalar("target", target)
    tolerance = measure._positive("tolerance", tolerance)
    outside = numpy.flatnonzero(numpy.abs(values - target) > tolerance)
    if outside.size == 0:
        return 0.0
    last = outside[-1]
    if last == time.size - 1:
        raise ValueError(f"still {values[-1] - target:+.4g} off at the end of the run")

    # where the error crosses the tolerance between the last point outside and the first inside
    error = numpy.abs(values[last:last + 2] - target)
    fraction = (error[0] - tolerance) / (error[0] - error[1])
    return float(time[last] + fraction * (time[last + 1] - time[last]) - time[0])
