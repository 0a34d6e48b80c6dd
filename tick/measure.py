"""Generic waveform, loop and tuning-curve measurements shared by the benches."""

import numbers

import numpy

EDGES = ("rise", "fall")


def _vector(name, values, minimum=1):
    """Return values as a finite one-dimensional float array of at least `minimum` entries."""
    if values is None:
        raise ValueError(f"{name} is missing")
    try:
        array = numpy.asarray(values, dtype=float)
    except (TypeError, ValueError) as error:
        raise ValueError(f"{name} is not a numeric vector: {error}") from None
    if array.ndim != 1:
        raise ValueError(f"{name} must be one-dimensional, got shape {array.shape}")
    if array.size < minimum:
        raise ValueError(f"{name} has {array.size} values, at least {minimum} needed")
    if not numpy.all(numpy.isfinite(array)):
        raise ValueError(f"{name} holds a value that is not finite")
    return array


def _edges(name, values, minimum=1):
    """Return edge times as a strictly increasing float array."""
    array = _vector(name, values, minimum)
    if numpy.any(numpy.diff(array) <= 0):
        raise ValueError(f"{name} is not strictly increasing")
    return array


def _scalar(name, value):
    """Return value as a finite float."""
    if value is None:
        raise ValueError(f"{name} is missing")
    if isinstance(value, (bool, numpy.bool_)):
        raise ValueError(f"{name} must be a number, got {value!r}")
    try:
        number = float(value)
    except (TypeError, ValueError):
        raise ValueError(f"{name} must be a number, got {value!r}") from None
    if not numpy.isfinite(number):
        raise ValueError(f"{name} is not finite")
    return number


def _positive(name, value):
    """Return value as a finite float above zero."""
    number = _scalar(name, value)
    if number <= 0:
        raise ValueError(f"{name} must be above zero, got {number:g}")
    return number


def _count(name, value, minimum):
    """Return value as an integer of at least `minimum`."""
    if isinstance(value, (bool, numpy.bool_)) or not isinstance(value, numbers.Integral):
        raise ValueError(f"{name} must be an integer, got {value!r}")
    if value < minimum:
        raise ValueError(f"{name} must be at least {minimum}, got {value}")
    return int(value)


def crossings(time, signal, level, edge, hysteresis=0.0):
    """Times where signal crosses level going up ("rise") or down ("fall"), linearly interpolated."""
    time = _vector("time", time, 2)
    signal = _vector("signal", signal, 2)
    if time.size != signal.size:
        raise ValueError(f"time has {time.size} points and signal {signal.size}")
    if numpy.any(numpy.diff(time) < 0):
        raise ValueError("time is not sorted")
    level = _scalar("level", level)
    hysteresis = _scalar("hysteresis", hysteresis)
    if hysteresis < 0:
        raise ValueError(f"hysteresis must not be negative, got {hysteresis:g}")
    if edge not in EDGES:
        raise ValueError(f"edge must be 'rise' or 'fall', got {edge!r}")

    # falling edges as rising edges of the inverted signal
    if edge == "fall":
        signal, level = -signal, -level

    candidates = numpy.flatnonzero((signal[:-1] < level) & (signal[1:] >= level))

    # a candidate counts only when the signal has been at or below level - hysteresis since the
    # previous candidate, so a slow or noisy edge that wanders across level is counted once
    armed = numpy.where(signal <= level - hysteresis, numpy.arange(signal.size), -1)
    last_armed = numpy.maximum.accumulate(armed)[candidates]
    previous = numpy.concatenate(([-1], candidates[:-1]))
    index = candidates[last_armed > previous]

    fraction = (level - signal[index]) / (signal[index + 1] - signal[index])
    return time[index] + fraction * (time[index + 1] - time[index])


def periods(edges):
    """Intervals between successive edges."""
    return numpy.diff(_edges("edges", edges, 2))


GRID_HARMONICS = 3
GRID_SHARE = 0.5


def ring_frequency(time, signal, level, start, stop, harmonics=GRID_HARMONICS, hysteresis=0.0):
    """Mean frequency of the rising crossings of level between start and stop, from a straight fit of
    crossing time against crossing count.

    Under a fixed time step a simulated edge lands a few ps early or late depending on where it falls
    between two time points, and that position slides from one cycle to the next, so the first and last
    crossings of a short window can misread its frequency by hundreds of ppm. The fit takes that share
    out as a periodic function of each crossing's fractional position between its two time points, with
    as many harmonics, up to `harmonics`, as leave at least GRID_SHARE of the count's spread to the slope.
    A signal that runs nearly in step with the time step leaves too little, and is refused.
    """
    time = _edges("time", time, 2)
    signal = _vector("signal", signal, 2)
    if time.size != signal.size:
        raise ValueError(f"time has {time.size} points and signal {signal.size}")
    start, stop = _scalar("start", start), _scalar("stop", stop)
    if not time[0] <= start < stop <= time[-1]:
        raise ValueError(f"the window {start:.4g} to {stop:.4g} s does not lie inside the run "
                         f"({time[0]:.4g} to {time[-1]:.4g} s)")
    harmonics = _count("harmonics", harmonics, 0)
    edges = crossings(time, signal, level, "rise", hysteresis)
    edges = edges[(edges >= start) & (edges <= stop)]
    needed = 2 * harmonics + 4
    if edges.size < needed:
        raise ValueError(f"{edges.size} rising crossings of {level:g} in the window, at least {needed} needed")

    # where each crossing falls between its two time points
    index = numpy.minimum(numpy.searchsorted(time, edges, side="right") - 1, time.size - 2)
    position = (edges - time[index]) / (time[index + 1] - time[index])
    count = numpy.arange(edges.size, dtype=float)
    spread = numpy.linalg.norm(count - count.mean())

    # the slope is the count's part that the offset and the harmonics leave unexplained, against time
    for used in range(harmonics, -1, -1):
        columns = [numpy.ones(edges.size)]
        for harmonic in range(1, used + 1):
            angle = 2 * numpy.pi * harmonic * position
            columns += [numpy.cos(angle), numpy.sin(angle)]
        basis, singular, _ = numpy.linalg.svd(numpy.column_stack(columns), full_matrices=False)
        basis = basis[:, singular > 1e-9 * singular[0]]
        left = count - basis @ (basis.T @ count)
        if numpy.linalg.norm(left) >= GRID_SHARE * spread:
            break
        if used <= 1:
            raise ValueError("the crossings slide too slowly across the time step to tell its share from the "
                             "frequency")
    period = left @ (edges - edges[0]) / (left @ left)
    if not period > 0:
        raise ValueError("the crossings do not advance in time")
    return float(1 / period)


def frequency(time, signal, level, skip, count, hysteresis=0.0):
    """Mean frequency from rising crossings of level after `skip` edges, over at least `count` periods."""
    skip = _count("skip", skip, 0)
    count = _count("count", count, 1)
    edges = crossings(time, signal, level, "rise", hysteresis)
    used = edges[skip:]
    if used.size < count + 1:
        raise ValueError(f"{edges.size} rising crossings of {level:g} with {skip} skipped leave "
                         f"{max(used.size - 1, 0)} periods, {count} needed")
    return (used.size - 1) / (used[-1] - used[0])


def pair_edges(reference_edges, feedback_edges):
    """Reference edges after the first feedback edge, with feedback minus reference time for each."""
    reference = _edges("reference_edges", reference_edges, 2)
    feedback = _edges("feedback_edges", feedback_edges, 1)
    half = 0.5 * numpy.median(numpy.diff(reference))

    # reference edges after the first feedback edge
    reference = reference[reference > feedback[0]]

    # the run can end between a reference edge and its late partner, so that one edge is dropped
    if reference.size and reference[-1] >= feedback[-1] + half:
        reference = reference[:-1]
    if reference.size == 0:
        raise ValueError("no reference edge has a feedback edge to pair with")

    # nearest feedback edge
    after = numpy.minimum(numpy.searchsorted(feedback, reference), feedback.size - 1)
    before = numpy.maximum(after - 1, 0)
    nearest = numpy.where(numpy.abs(feedback[before] - reference) <= numpy.abs(feedback[after] - reference),
                          before, after)
    errors = feedback[nearest] - reference

    # slips and missing or extra edges
    lost = numpy.flatnonzero(numpy.abs(errors) >= half)
    if lost.size:
        k = lost[0]
        raise ValueError(f"reference edge at {reference[k]:.6g} s has no feedback edge within half a period "
                         f"(nearest {errors[k]:+.4g} s): a cycle slip or a missing edge")
    steps = numpy.diff(nearest)
    if numpy.any(steps == 0):
        k = numpy.flatnonzero(steps == 0)[0]
        raise ValueError(f"reference edges at {reference[k]:.6g} and {reference[k + 1]:.6g} s share one "
                         "feedback edge: the feedback runs slower than the reference")
    if numpy.any(steps > 1):
        k = numpy.flatnonzero(steps > 1)[0]
        raise ValueError(f"an unpaired feedback edge lies between {reference[k]:.6g} and {reference[k + 1]:.6g} s: "
                         "the feedback runs faster than the reference")
    return reference, errors


def phase_errors(reference_edges, feedback_edges):
    """Feedback minus reference edge time for each reference edge after the first feedback edge."""
    return pair_edges(reference_edges, feedback_edges)[1]


def settled(errors, tolerance, count):
    """True only when the last `count` errors all lie within plus or minus tolerance."""
    errors = _vector("errors", errors)
    tolerance = _positive("tolerance", tolerance)
    count = _count("count", count, 1)
    if errors.size < count:
        raise ValueError(f"{errors.size} errors, at least {count} needed")
    return bool(numpy.all(numpy.abs(errors[-count:]) <= tolerance))


def locked(reference_edges, feedback_edges, tolerance, count, start_error_min, period_fraction=1e-3):
    """Lock decision (1 or 0) and phase-error train of a run, taking the first paired error as the start."""
    tolerance = _positive("tolerance", tolerance)
    count = _count("count", count, 2)
    start_error_min = _positive("start_error_min", start_error_min)
    period_fraction = _positive("period_fraction", period_fraction)
    if start_error_min <= tolerance:
        raise ValueError(f"start_error_min ({start_error_min:g}) must exceed tolerance ({tolerance:g})")
    reference, errors = pair_edges(reference_edges, feedback_edges)
    if errors.size < count + 1:
        raise ValueError(f"{errors.size} phase errors, at least {count + 1} needed")

    # start error and settling
    started = abs(errors[0]) >= start_error_min
    held = settled(errors, tolerance, count)

    # feedback period over the settled cycles
    tail_reference = reference[-count:]
    tail_feedback = tail_reference + errors[-count:]
    reference_period = (tail_reference[-1] - tail_reference[0]) / (count - 1)
    feedback_period = (tail_feedback[-1] - tail_feedback[0]) / (count - 1)
    matched = abs(feedback_period / reference_period - 1) <= period_fraction

    return int(started and held and matched), errors


def _tuning_table(table):
    """Return f[band][vctrl point] as a positive 2-D array, rising along both axes."""
    if table is None:
        raise ValueError("table is missing")
    try:
        array = numpy.asarray(table, dtype=float)
    except (TypeError, ValueError) as error:
        raise ValueError(f"table is ragged or not numeric: {error}") from None
    if array.ndim != 2 or array.shape[0] < 1 or array.shape[1] < 2:
        raise ValueError(f"table must be bands by at least two vctrl points, got shape {array.shape}")
    if not numpy.all(numpy.isfinite(array)) or numpy.any(array <= 0):
        raise ValueError("table holds a frequency that is not finite and positive")
    falling = numpy.argwhere(numpy.diff(array, axis=1) < 0)
    if falling.size:
        band, point = falling[0]
        raise ValueError(f"band {band} falls between vctrl points {point} and {point + 1}")
    falling = numpy.argwhere(numpy.diff(array, axis=0) < 0)
    if falling.size:
        band, point = falling[0]
        raise ValueError(f"band {band + 1} is below band {band} at vctrl point {point}")
    return array


def f_low(table):
    """Lowest frequency of band 0 over the control window."""
    return float(_tuning_table(table)[0].min())


def f_high(table):
    """Highest frequency of the top band over the control window."""
    return float(_tuning_table(table)[-1].max())


def overlap_min(table):
    """Least of f(b, window top) - f(b + 1, window bottom) over adjacent bands."""
    array = _tuning_table(table)
    if array.shape[0] < 2:
        raise ValueError("overlap needs at least two bands")
    return float(numpy.min(array[:-1, -1] - array[1:, 0]))


def _slopes(vctrl, table):
    """Slope between adjacent vctrl points for every band, in table units per volt."""
    array = _tuning_table(table)
    vctrl = _edges("vctrl", vctrl, 2)
    if vctrl.size != array.shape[1]:
        raise ValueError(f"vctrl has {vctrl.size} points and the table {array.shape[1]}")
    return numpy.diff(array, axis=1) / numpy.diff(vctrl)


def kvco_min(vctrl, table):
    """Least slope between adjacent vctrl points over all bands (MHz/V with the table in MHz)."""
    return float(_slopes(vctrl, table).min())


def kvco_max(vctrl, table):
    """Greatest slope between adjacent vctrl points over all bands (MHz/V with the table in MHz)."""
    return float(_slopes(vctrl, table).max())


def _vector_or_scalar(name, values):
    """Return a finite scalar or one-dimensional array."""
    if numpy.ndim(values) == 0:
        return _scalar(name, values)
    return _vector(name, values)


def drift_pct(f_cold, f_hot):
    """Greatest 100 |f_hot - f_cold| / f_mid, where f_mid is the mean of the cold and hot frequency."""
    cold = numpy.atleast_1d(_vector_or_scalar("f_cold", f_cold))
    hot = numpy.atleast_1d(_vector_or_scalar("f_hot", f_hot))
    if cold.shape != hot.shape:
        raise ValueError(f"f_cold has {cold.size} values and f_hot {hot.size}")
    if numpy.any(cold <= 0) or numpy.any(hot <= 0):
        raise ValueError("drift needs frequencies above zero")
    return float(numpy.max(100 * numpy.abs(hot - cold) / (0.5 * (hot + cold))))


def tuning_lag(edges, step_at, before, after):
    """Lag (s) of a ring's phase behind an instant answer to a step of its control at step_at.

    Rising edges in the window `before` (start, end) give the phase line before the step and those in
    `after` the line once the answer has settled, each a straight fit of edge time against cycle count.
    The settled line meets the earlier one a lag after the step: the first-order lag's time constant, or
    a pure delay, whichever the path is."""
    edges = _edges("edges", edges, 8)
    step_at = _scalar("step_at", step_at)
    cycles = numpy.arange(edges.size, dtype=float)
    lines = []
    for name, (start, end) in (("before", before), ("after", after)):
        start, end = _scalar(f"{name} start", start), _scalar(f"{name} end", end)
        chosen = (edges >= start) & (edges <= end)
        if chosen.sum() < 4:
            raise ValueError(f"{chosen.sum()} edges lie in the window {name} the step, at least 4 needed")
        lines.append(numpy.polyfit(cycles[chosen], edges[chosen], 1))
    (period_before, at_before), (period_after, at_after) = lines
    if not before[1] <= step_at <= after[0]:
        raise ValueError("the step must lie between the two windows")
    if abs(period_after / period_before - 1) < 1e-4:
        raise ValueError("the period moved by less than 1e-4 across the step, too little to time its answer")
    meeting = at_before + period_before * (at_after - at_before) / (period_before - period_after)
    lag = meeting - step_at
    if lag < 0:
        raise ValueError(f"the ring answers {-lag:.3g} s before its control steps")
    return float(lag)
