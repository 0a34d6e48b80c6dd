"""Accumulator model of the flying-adder lane and the lane bench's own measurements."""

import numbers

import numpy

from tick import measure

TAPS = 16
FRACTION_BITS = 12
ONE = 1 << FRACTION_BITS
FREQ_MIN = 15 * ONE // 2
FREQ_MAX = TAPS * ONE - 1
INTERVAL_MIN = 7
INTERVAL_MAX = 16

# a word copied at path A's edge k is used from the step that starts at edge k + APPLY_AFTER_COPY
APPLY_AFTER_COPY = 6


def _integer(name, value, low, high):
    """Return value as an int in low..high."""
    if isinstance(value, (bool, numpy.bool_)) or not isinstance(value, numbers.Integral):
        raise ValueError(f"{name} must be an integer, got {value!r}")
    if not low <= value <= high:
        raise ValueError(f"{name} must be {low} to {high}, got {value}")
    return int(value)


def freq_code(value):
    """FREQ word (4 integer and 12 fractional bits) nearest a frequency ratio such as 12.25."""
    number = measure._scalar("FREQ", value)
    return _integer("FREQ code", int(round(number * ONE)), FREQ_MIN, FREQ_MAX)


def _schedule(words):
    """Check a list of (first step, FREQ code, PHASE) that starts at step 0 and rises strictly."""
    if not words:
        raise ValueError("no words given")
    checked = []
    for index, word in enumerate(words):
        try:
            step, code, phase = word
        except (TypeError, ValueError):
            raise ValueError(f"word {index} is not (first step, FREQ code, PHASE): {word!r}") from None
        step = _integer(f"first step of word {index}", step, 0, 1 << 30)
        code = _integer(f"FREQ code of word {index}", code, FREQ_MIN, FREQ_MAX)
        phase = _integer(f"PHASE of word {index}", phase, 0, TAPS - 1)
        if index == 0 and step != 0:
            raise ValueError("the first word must apply from step 0 (reset)")
        if checked and step <= checked[-1][0]:
            raise ValueError(f"word {index} starts at step {step}, not after step {checked[-1][0]}")
        checked.append((step, code, phase))
    return checked


def walk(words, count):
    """Unwrapped edge positions in units of Δ for `count` edges from reset, with the word and the PHASE move
    of each step, as (positions, word index of each step, move of each step).

    words lists (first step, FREQ code, PHASE); the word in force at step j (the move from edge j to
    edge j + 1) is the last one whose first step is at most j. Edge 0 sits on the first word's PHASE.
    A step moves by the integer part of FREQ plus the fractional carry, and by one Δ more towards the
    PHASE in force: back only when the step is at least 8Δ, forward only when it is at most 15Δ.
    """
    words = _schedule(words)
    count = _integer("count", count, 1, 1 << 24)
    positions = numpy.zeros(count, dtype=numpy.int64)
    in_force = numpy.zeros(count - 1, dtype=numpy.int64)
    moves = numpy.zeros(count - 1, dtype=numpy.int64)
    fraction = 0
    applied = words[0][2]
    positions[0] = applied
    current = 0
    for j in range(count - 1):
        while current + 1 < len(words) and words[current + 1][0] <= j:
            current += 1
        _, code, target = words[current]
        carry, fraction = divmod(fraction + (code & (ONE - 1)), ONE)
        interval = (code >> FRACTION_BITS) + carry
        move = 0
        if applied < target and interval < INTERVAL_MAX:
            move = 1
        elif applied > target and interval > INTERVAL_MIN:
            move = -1
        applied += move
        positions[j + 1] = positions[j] + interval + move
        in_force[j], moves[j] = current, move
    return positions, in_force, moves


def steps(words, count):
    """Unwrapped edge positions in units of Δ for `count` edges from reset (see walk)."""
    return walk(words, count)[0]


def ticks(code, phase, count):
    """Taps selected by the first `count` edges after reset at one FREQ code and PHASE."""
    return (steps([(0, code, phase)], count) % TAPS).tolist()


def application_steps(copy_edges):
    """First step of each copied word, from the index of the lane edge (path A's) at which it was copied."""
    steps_from = []
    for index, edge in enumerate(copy_edges):
        edge = _integer(f"copy edge {index}", edge, 0, 1 << 30)
        if edge % 2:
            raise ValueError(f"copy edge {index} is edge {edge}, not one of path A's (even) edges")
        if steps_from and edge + APPLY_AFTER_COPY <= steps_from[-1]:
            raise ValueError(f"copy edge {edge} does not come after the previous copy")
        steps_from.append(edge + APPLY_AFTER_COPY)
    return steps_from


def ring_sequence(tap_rises, after):
    """Rising edges of all taps after `after`, merged in time order, as (times, tap numbers).

    Raises when the merged order is not 0, 1, 2, ... 15, 0, ... (a tap missing, doubled or out of turn).
    """
    if tap_rises is None or len(tap_rises) != TAPS:
        raise ValueError(f"expected rising edges for {TAPS} taps")
    after = measure._scalar("after", after)
    times, taps = [], []
    for tap, rises in enumerate(tap_rises):
        rises = measure._vector(f"tap {tap} rises", rises, 0) if len(rises) else numpy.zeros(0)
        rises = rises[rises > after]
        times.append(rises)
        taps.append(numpy.full(rises.size, tap))
    times, taps = numpy.concatenate(times), numpy.concatenate(taps)
    if times.size < TAPS:
        raise ValueError(f"only {times.size} tap edges after {after:.4g} s")
    order = numpy.argsort(times, kind="stable")
    times, taps = times[order], taps[order]
    turn = (numpy.diff(taps) - 1) % TAPS
    if numpy.any(turn != 0):
        k = numpy.flatnonzero(turn)[0]
        raise ValueError(f"tap {taps[k + 1]} follows tap {taps[k]} at {times[k + 1]:.6g} s: the ring is out of order")
    return times, taps


def expected_taps(sequence_times, sequence_taps, start, positions):
    """Times of the tap edges under the model's positions, edge 0 on sequence index `start`.

    Positions past the end of the sequence are dropped, so the result may be shorter than positions.
    """
    times = measure._vector("sequence times", sequence_times, 1)
    taps = numpy.asarray(sequence_taps)
    if taps.shape != times.shape:
        raise ValueError("sequence times and taps differ in length")
    start = _integer("start", start, 0, times.size - 1)
    positions = numpy.asarray(positions, dtype=numpy.int64)
    if positions.ndim != 1 or positions.size == 0 or numpy.any(numpy.diff(positions) <= 0):
        raise ValueError("positions must be a rising sequence")
    index = start + positions - positions[0]
    index = index[index < times.size]
    if numpy.any(taps[index] != positions[:index.size] % TAPS):
        raise ValueError("the model's taps do not match the ring sequence")
    return times[index]


def selected_taps(time, lines, at, level):
    """Tap whose select line is above level at each time in `at` (lines: one column a tap)."""
    time = measure._vector("time", time, 2)
    lines = numpy.asarray(lines, dtype=float)
    if lines.ndim != 2 or lines.shape != (time.size, TAPS):
        raise ValueError(f"lines must be {time.size} points by {TAPS} taps")
    at = measure._vector("at", at, 0) if numpy.size(at) else numpy.zeros(0)
    level = measure._scalar("level", level)
    chosen = []
    for moment in at:
        if not time[0] <= moment <= time[-1]:
            raise ValueError(f"{moment:.6g} s is outside the waveform")
        values = numpy.array([numpy.interp(moment, time, lines[:, k]) for k in range(TAPS)])
        high = numpy.flatnonzero(values > level)
        if high.size != 1:
            raise ValueError(f"{high.size} select lines are high at {moment:.6g} s")
        chosen.append(int(high[0]))
    return chosen


def latencies(edges, clock_rises, taps, tap_rises):
    """Delay of each lane edge from the last rise of its path's selected tap before the path's clock.

    clock_rises are the path's gated-clock rises, one before each edge, and taps the tap selected at each;
    the delay is measured in whatever ring cycle the path really fired, so it does not follow the model.
    """
    edges = measure._edges("edges", edges, 1)
    clocks = measure._vector("clock rises", clock_rises, 1)
    if len(taps) != edges.size or clocks.size != edges.size:
        raise ValueError(f"{edges.size} edges, {clocks.size} clock rises and {len(taps)} taps")
    delays = numpy.zeros(edges.size)
    for j, (edge, clock, tap) in enumerate(zip(edges, clocks, taps)):
        if not clock < edge:
            raise ValueError(f"edge {j} at {edge:.6g} s comes before its clock at {clock:.6g} s")
        rises = numpy.asarray(tap_rises[_integer("tap", tap, 0, TAPS - 1)])
        before = rises[rises < clock]
        if before.size == 0:
            raise ValueError(f"tap {tap} has no rise before {clock:.6g} s")
        delays[j] = edge - before[-1]
    return delays


def match(expected, measured, tolerance):
    """Index of the lane edge that serves each expected edge (nearest unused within tolerance), or -1."""
    expected = measure._vector("expected", expected, 0) if numpy.size(expected) else numpy.zeros(0)
    measured = measure._vector("measured", measured, 0) if numpy.size(measured) else numpy.zeros(0)
    tolerance = measure._positive("tolerance", tolerance)
    used = numpy.zeros(measured.size, dtype=bool)
    served = numpy.full(expected.size, -1)
    for k, moment in enumerate(expected):
        distance = numpy.where(used, numpy.inf, numpy.abs(measured - moment))
        if distance.size and distance.min() <= tolerance:
            served[k] = int(distance.argmin())
            used[served[k]] = True
    return served


def misplaced(expected_rises, expected_falls, rises, falls, tolerance, until):
    """Expected edges with no lane edge of the same direction within tolerance, plus lane edges left over.

    Expected edges count before `until`, lane edges up to tolerance later; each lane edge serves one
    expected edge at most.
    """
    tolerance = measure._positive("tolerance", tolerance)
    until = measure._scalar("until", until)
    count = 0
    for name, expected, measured in (("rises", expected_rises, rises), ("falls", expected_falls, falls)):
        expected = measure._vector(f"expected {name}", expected, 0) if numpy.size(expected) else numpy.zeros(0)
        measured = measure._vector(f"lane {name}", measured, 0) if numpy.size(measured) else numpy.zeros(0)
        expected, measured = expected[expected < until], measured[measured < until + tolerance]
        served = match(expected, measured, tolerance)
        left = numpy.ones(measured.size, dtype=bool)
        left[served[served >= 0]] = False
        count += int(numpy.count_nonzero(served < 0)) + int(numpy.count_nonzero(left & (measured < until)))
    return count


def runt_pulses(time, signal, low, high, width):
    """Pulses that leave one level (low or high) and return to it without reaching the other, plus pulses
    shorter than width between half-way crossings (the first and last pieces of the waveform are not pulses).
    """
    time = measure._vector("time", time, 2)
    signal = measure._vector("signal", signal, 2)
    if time.size != signal.size:
        raise ValueError(f"time has {time.size} points and signal {signal.size}")
    low, high = measure._scalar("low", low), measure._scalar("high", high)
    if not low < high:
        raise ValueError("low must be below high")
    width = measure._positive("width", width)

    middle = 0.5 * (low + high)

    # pulses between half-way crossings
    rises = measure.crossings(time, signal, middle, "rise")
    falls = measure.crossings(time, signal, middle, "fall")
    marks = sorted([(t, "rise") for t in rises] + [(t, "fall") for t in falls])
    count = 0
    for (start, kind), (end, _) in zip(marks[:-1], marks[1:]):
        piece = signal[(time > start) & (time < end)]
        far = piece.size and (piece.max() >= high if kind == "rise" else piece.min() <= low)
        if not far or end - start < width:
            count += 1

    # excursions that leave a level and turn back before half way
    state = numpy.where(signal <= low, -1, numpy.where(signal >= high, 1, 0))
    settled = numpy.flatnonzero(state != 0)
    for first, last in zip(settled[:-1], settled[1:]):
        if last - first > 1 and state[first] == state[last]:
            piece = signal[first:last + 1]
            if (state[first] < 0 and piece.max() < middle) or (state[first] > 0 and piece.min() > middle):
                count += 1
    return count


def period_error_pct(edges, nominal):
    """Greatest |period - nominal| / nominal x 100 over successive edges of one direction."""
    nominal = measure._positive("nominal", nominal)
    return float(numpy.max(numpy.abs(measure.periods(edges) - nominal)) / nominal * 100)


def settle_times(time, lines, starts, ends, level_span, fraction=0.1):
    """Time from each start until every line stays within fraction x level_span of its value at the end.

    A line already settled at the start gives zero; ends must follow their starts.
    """
    time = measure._vector("time", time, 2)
    lines = numpy.asarray(lines, dtype=float)
    if lines.ndim != 2 or lines.shape[0] != time.size:
        raise ValueError(f"lines must have {time.size} points")
    starts = measure._vector("starts", starts, 1)
    ends = measure._vector("ends", ends, 1)
    if starts.size != ends.size or numpy.any(ends <= starts):
        raise ValueError("each start needs a later end")
    if starts[0] < time[0] or ends[-1] > time[-1]:
        raise ValueError("a window lies outside the waveform")
    band = fraction * measure._positive("level span", level_span)
    result = numpy.zeros(starts.size)
    for k, (start, end) in enumerate(zip(starts, ends)):
        final = numpy.array([numpy.interp(end, time, lines[:, c]) for c in range(lines.shape[1])])
        window = (time > start) & (time <= end)
        outside = numpy.any(numpy.abs(lines[window] - final) > band, axis=1)
        result[k] = time[window][outside][-1] - start if outside.any() else 0.0
    return result


def margin_pct(delays, window):
    """Least share of the window left after each delay, (window - delay) / window x 100."""
    delays = measure._vector("delays", delays, 1)
    window = measure._positive("window", window)
    return float(numpy.min((window - delays) / window) * 100)
