"""Adjacent steps of the ring's 16 phases, from their edge times."""

import numpy

from tick import measure

PHASES = 16
DELTA = 2.5e-9 / PHASES


def settled(phase_0, skipped):
    """Time midway between phase 0's last skipped edge and its first measured one, so that the edges of
    one cycle at every node near phase 0 (a stage output before the tap, a lane input after it) fall on
    the same side of it. skipped counts the edges left out from the start, at least one."""
    skipped = measure._count("skipped", skipped, 1)
    phase_0 = measure._edges("phase 0 edges", phase_0, 1)
    if phase_0.size < skipped + 1:
        raise ValueError(f"phase 0 has {phase_0.size} edges, {skipped + 1} needed to skip {skipped}")
    return float((phase_0[skipped - 1] + phase_0[skipped]) / 2)


def cycles(edges, count, after=0.0):
    """Edge times as an array of shape (count, PHASES + 1): row n holds phase 0 to 15 of cycle n and
    phase 0 of cycle n + 1, from the first phase 0 edge after `after`.

    edges lists one array of edge times for each phase, in ring order. Every edge of the merged
    sequence must follow the previous phase's, so a swapped or missing edge is an error.
    """
    if edges is None or len(edges) != PHASES:
        raise ValueError(f"edges must list {PHASES} phases, got {None if edges is None else len(edges)}")
    count = measure._count("count", count, 1)
    after = measure._scalar("after", after)
    arrays = [measure._edges(f"phase {k} edges", values) for k, values in enumerate(edges)]

    # merged sequence from the first phase 0 edge after `after`
    times = numpy.concatenate(arrays)
    labels = numpy.concatenate([numpy.full(array.size, k) for k, array in enumerate(arrays)])
    order = numpy.argsort(times, kind="stable")
    times, labels = times[order], labels[order]
    starts = numpy.flatnonzero((labels == 0) & (times > after))
    if starts.size == 0:
        raise ValueError(f"no phase 0 edge after {after:g} s")
    times, labels = times[starts[0]:], labels[starts[0]:]

    needed = count * PHASES + 1
    if times.size < needed:
        raise ValueError(f"{times.size} edges after the start, {needed} needed for {count} cycles")
    times, labels = times[:needed], labels[:needed]
    expected = numpy.arange(needed) % PHASES
    wrong = numpy.flatnonzero(labels != expected)
    if wrong.size:
        first = wrong[0]
        raise ValueError(f"edge {first} at {times[first]:.6g} s is phase {labels[first]}, phase {expected[first]} due")

    rows = numpy.empty((count, PHASES + 1))
    for n in range(count):
        rows[n] = times[n * PHASES:(n + 1) * PHASES + 1]
    return rows


def steps(edges, count, after=0.0, delta=DELTA):
    """Mean step from each phase to the next (phase 15 to phase 0 of the next cycle) over `count` cycles,
    scaled to a ring period of PHASES·delta by the measured period, and that period, as (steps, period).
    """
    delta = measure._positive("delta", delta)
    rows = cycles(edges, count, after)
    period = (rows[-1, -1] - rows[0, 0]) / count
    mean = numpy.diff(rows, axis=1).mean(axis=0)
    return mean * (PHASES * delta / period), period


def spread(values):
    """Shortest and longest of a set of steps, as (min, max)."""
    values = measure._vector("steps", values, 2)
    return float(values.min()), float(values.max())


def rms_error(values, reference):
    """Root mean square of values less reference, element by element: the spread of a set of steps about
    another set or about Δ."""
    values = measure._vector("steps", values, 1)
    reference = numpy.broadcast_to(numpy.asarray(reference, dtype=float), values.shape)
    if not numpy.all(numpy.isfinite(reference)):
        raise ValueError("the reference holds a value that is not finite")
    return float(numpy.sqrt(numpy.mean((values - reference) ** 2)))


def delays(early, late, period):
    """Mean delay of each phase from one node's edges to a later node's, wrapped into one ring period.

    early and late are rows from cycles(); the later node's rows may start one cycle off.
    """
    period = measure._positive("period", period)
    early = numpy.asarray(early, dtype=float)
    late = numpy.asarray(late, dtype=float)
    if early.ndim != 2 or early.shape != late.shape or early.shape[1] != PHASES + 1:
        raise ValueError(f"rows of shape {early.shape} and {late.shape}, (cycles, {PHASES + 1}) expected")
    if not (numpy.all(numpy.isfinite(early)) and numpy.all(numpy.isfinite(late))):
        raise ValueError("an edge time is not finite")
    return numpy.mod(late - early, period)[:, :PHASES].mean(axis=0)


def held_from(time, selected, others, level):
    """Time of the first sample from which every line in `selected` stays above level and every line in
    `others` below it to the end of the run.

    selected and others list one waveform each on the time base `time`; others may be empty. Raises when
    the last sample breaks the condition, so a selection that never holds can't pass.
    """
    time = measure._vector("time", time, 2)
    level = measure._scalar("level", level)
    if selected is None or len(selected) == 0:
        raise ValueError("no selected line given")
    holds = numpy.ones(time.size, dtype=bool)
    for group, high in ((selected, True), (others if others is not None else [], False)):
        for index, line in enumerate(group):
            line = measure._vector(f"{'selected' if high else 'other'} line {index}", line, 2)
            if line.size != time.size:
                raise ValueError(f"a line has {line.size} points and time {time.size}")
            holds &= line > level if high else line < level
    broken = numpy.flatnonzero(~holds)
    if broken.size == 0:
        return float(time[0])
    if broken[-1] == time.size - 1:
        raise ValueError(f"the selection does not hold at the end of the run ({time[-1]:.6g} s)")
    return float(time[broken[-1] + 1])


def largest_shift(values, reference):
    """Largest difference of values from reference, element by element, with its sign."""
    values = measure._vector("steps", values, 1)
    reference = measure._vector("reference steps", reference, 1)
    if values.size != reference.size:
        raise ValueError(f"{values.size} steps against {reference.size} reference steps")
    difference = values - reference
    return float(difference[numpy.argmax(numpy.abs(difference))])


def last_point(text):
    """The last point of every vector in the text of an ngspice ASCII raw file, by name.

    Where the file holds several plots, the last one is read.
    """
    if not isinstance(text, str):
        raise ValueError("the raw file's text is missing")
    lines = text.splitlines()
    try:
        count_line = max(index for index, line in enumerate(lines) if line.startswith("No. Variables:"))
        count = int(lines[count_line].split(":", 1)[1])
        start = lines.index("Variables:", count_line)
        values = lines.index("Values:", start)
    except ValueError:
        raise ValueError("not an ngspice ASCII raw file") from None
    if count < 1 or values != start + count + 1:
        raise ValueError(f"the raw file lists {values - start - 1} variables, not {count}")
    names = []
    for line in lines[start + 1:values]:
        words = line.split()
        if len(words) < 2:
            raise ValueError(f"garbled variable line {line!r}")
        names.append(words[1])
    numbers = " ".join(lines[values + 1:]).split()
    if not numbers or len(numbers) % (count + 1):
        raise ValueError(f"the raw file holds {len(numbers)} numbers for {count} vectors")
    try:
        last = [float(number) for number in numbers[-count:]]
    except ValueError as error:
        raise ValueError(f"the raw file's last point is garbled: {error}") from None
    if not all(numpy.isfinite(last)):
        raise ValueError("the raw file's last point holds a value that is not finite")
    return dict(zip(names, last))


def quiet_tap(levels, high):
    """The tap k whose own level and tap k + 1's lie furthest inside the run of low taps, from the 16 tap
    levels of one moment; a tap counts as low below a tenth of `high`. Raises when no two adjacent taps are low."""
    levels = measure._vector("tap levels", levels, PHASES)
    if levels.size != PHASES:
        raise ValueError(f"{levels.size} tap levels, {PHASES} expected")
    high = measure._positive("high", high)
    low = levels < 0.1 * high
    best, best_room = None, -1
    for k in range(PHASES):
        if not (low[k] and low[(k + 1) % PHASES]):
            continue
        room = min(next(distance for distance in range(1, PHASES + 1) if not low[(k - distance) % PHASES])
                   if not low.all() else PHASES,
                   next(distance for distance in range(1, PHASES + 1) if not low[(k + 1 + distance) % PHASES])
                   if not low.all() else PHASES)
        if room > best_room:
            best, best_room = k, room
    if best is None:
        raise ValueError("no two adjacent taps are low")
    return best


def control_report(log, target_hz, tolerance, runs):
    """vmid, the band found, each trim run as (vctrl, Hz) and the vctrl of the run that met the tolerance, from the
    log of the bench's search and trim.

    The search takes a band bit wherever the ring ran at target_hz or slower with it set. Raises when a line is
    missing or when the trim did not bring the ring within tolerance of target_hz in at most `runs` runs.
    """
    if not isinstance(log, str):
        raise ValueError("the log's text is missing")
    vmid, band, searched, points, final = None, 0, [], [], None
    try:
        for line in log.splitlines():
            words = line.split()
            if words[:1] == ["search_vmid"] and len(words) == 2:
                vmid = float(words[1])
            elif words[:1] == ["search_point"] and len(words) == 3:
                bit, hz = int(words[1]), float(words[2])
                searched.append((bit, hz))
                if hz <= target_hz:
                    band |= 1 << bit
            elif words[:1] == ["trim_point"] and len(words) == 3:
                points.append((float(words[1]), float(words[2])))
            elif words[:1] == ["trim_final"] and len(words) == 3:
                final = (float(words[1]), float(words[2]))
    except ValueError:
        raise ValueError(f"unreadable line in the log: {line!r}") from None
    if vmid is None or [bit for bit, _ in searched] != [3, 2, 1, 0] or not points or final is None:
        raise ValueError(f"the log holds {len(searched)} of 4 band trials and {len(points)} trim points, or lacks vmid "
                         f"or the trim's end")
    done, vctrl = final
    if done != 1 or len(points) > runs or abs(points[-1][1] / target_hz - 1) >= tolerance:
        raise ValueError(f"the trim did not bring the ring within {tolerance:.1%} of {target_hz / 1e6:g} MHz in "
                         f"{len(points)} runs: " + ", ".join(f"{hz / 1e6:.3f} MHz at {at:.5f} V" for at, hz in points))
    if vctrl != points[-1][0]:
        raise ValueError(f"the trim ended at {vctrl:g} V, but its last run was at {points[-1][0]:g} V")
    return vmid, band, searched, points, vctrl
