import numpy

from noise import checks


def kick_shifts(edges, kicks, settle_cycles=1.5, falling=None):
    """Period, first edge and the delay of the later edges caused by each kick, from one run's rising edges,
    and its falling edges where given.

    The rising edges are fitted as e_n = t0 + n T + sum of d_k over the kicks before e_n, and a falling edge
    after e_n as e_n + D, leaving out the edges within settle_cycles after each kick, while the ring's
    amplitude recovers. Returns (T, t0, d) with d in seconds, positive when the kick delays the ring.
    """
    edges = checks.grid("edges", edges, 4)
    kicks = checks.grid("kick times", kicks, 1)
    periods = numpy.diff(edges)
    period = float(numpy.median(periods))
    if numpy.any(numpy.abs(periods / period - 1) > 0.2):
        raise ValueError("an edge is missing or doubled: a period differs from the median by over 20%")
    if kicks[0] <= edges[0] or kicks[-1] >= edges[-1]:
        raise ValueError("every kick must lie between the first and the last edge")

    times, index, fall = edges, numpy.arange(edges.size), numpy.zeros(edges.size)
    if falling is not None:
        falling = checks.grid("falling edges", falling, 1)
        falling = falling[(falling > edges[0]) & (falling < edges[-1])]
        cycle = numpy.searchsorted(edges, falling) - 1
        if falling.size != edges.size - 1 or numpy.any(cycle != numpy.arange(edges.size - 1)):
            raise ValueError("a falling edge is missing or doubled: there must be one between each two rising edges")
        times = numpy.concatenate((edges, falling))
        index = numpy.concatenate((index, cycle))
        fall = numpy.concatenate((fall, numpy.ones(falling.size)))
        order = numpy.argsort(times)
        times, index, fall = times[order], index[order], fall[order]

    after = times[:, None] > kicks[None, :]
    settling = after & (times[:, None] <= kicks[None, :] + settle_cycles * period)
    used = ~numpy.any(settling, axis=1)
    counts = numpy.sum(after[used], axis=0)
    seen = counts - numpy.concatenate((counts[1:], [0]))
    if numpy.any(seen < 1):
        raise ValueError("a kick is followed by no settled edge before the next one")

    # times from the first edge, in periods, keep the fit well conditioned
    columns = [numpy.ones(times.size), index] + ([fall] if falling is not None else [])
    design = numpy.column_stack(columns + [after.astype(float)])[used]
    solution, _, rank, _ = numpy.linalg.lstsq(design, (times[used] - edges[0]) / period, rcond=None)
    if rank < design.shape[1]:
        raise ValueError("the kicks can't be told apart: fewer settled edges than unknowns")
    return float(solution[1] * period), float(edges[0] + solution[0] * period), solution[len(columns):] * period


def run_end(kicks, period, spacing):
    """End of a kick run whose kicks come `spacing` cycles apart: a whole cycle after the next kick would come, so
    that a settled rising edge follows the last kick at any phase. A falling edge after the last rising edge is
    not fitted, so the falling edge within that cycle does not serve."""
    kicks = checks.grid("kick times", kicks, 1)
    return float(kicks[-1] + (checks.positive("spacing", spacing) + 1) * checks.positive("period", period))


def sensitivity(edges, kicks, charge, settle_cycles=1.5):
    """Phase of each kick in the cycle (0 to 1 from a rising edge) and h = phase shift per charge (rad/C).

    A kick that delays the edges by d retards the phase by 2 pi d / T, so h = -2 pi d / (T q).
    """
    charge = checks.positive("charge", charge)
    period, start, delays = kick_shifts(edges, kicks, settle_cycles)
    phase = numpy.mod((numpy.asarray(kicks, dtype=float) - start) / period, 1.0)
    return phase, -2 * numpy.pi * delays / (period * charge), period


def paired_sensitivity(edges, kicks, charge, settle_cycles=1.5, tolerance=0.01, falling=None):
    """Phase of each kick pair and h (rad/C) from kicks of +charge and then -charge at one phase.

    Every kick also moves the edges by an amount that does not follow its charge, because the solver
    restarts its integration at the source's corners. The pair's difference cancels that offset, so
    h = -2 pi (d+ - d-) / (2 T q). Returns (phase, h, period, offset), with the mean offset in seconds.
    """
    charge = checks.positive("charge", charge)
    kicks = numpy.asarray(kicks, dtype=float)
    if kicks.ndim != 1 or kicks.size < 2 or kicks.size % 2:
        raise ValueError("paired kicks need an even number of kick times")
    period, start, delays = kick_shifts(edges, kicks, settle_cycles, falling)
    phase = numpy.mod((kicks - start) / period, 1.0)
    apart = numpy.abs(numpy.mod(phase[0::2] - phase[1::2] + 0.5, 1.0) - 0.5)
    if numpy.any(apart > tolerance):
        raise ValueError(f"the kicks of a pair lie over {tolerance} of a cycle apart in phase")
    positive, negative = delays[0::2], delays[1::2]
    sensitivity = -2 * numpy.pi * (positive - negative) / (2 * period * charge)
    return phase[0::2], sensitivity, period, float(numpy.mean(positive + negative) / 2)


def on_cycle(phase, values, points):
    """Values known at scattered phases of a cycle, on `points` equally spaced phases, periodic linear."""
    phase = numpy.asarray(phase, dtype=float)
    values = numpy.asarray(values, dtype=float)
    if phase.shape != values.shape or phase.ndim != 1 or phase.size < 4:
        raise ValueError("phase and values must be matching lists of at least 4 points")
    if not numpy.all(numpy.isfinite(phase)) or not numpy.all(numpy.isfinite(values)):
        raise ValueError("phase and values must be finite")
    if numpy.any((phase < 0) | (phase >= 1)):
        raise ValueError("phase must lie in [0, 1)")
    order = numpy.argsort(phase)
    grid = numpy.arange(points) / points
    return grid, numpy.interp(grid, phase[order], values[order], period=1.0)


def waveform_on_cycle(time, values, start, period, points):
    """One cycle of a sampled waveform, from start to start + period, on `points` equally spaced phases."""
    time = numpy.asarray(time, dtype=float)
    if time.ndim != 1 or time.size < 2 or not numpy.all(numpy.isfinite(time)) or numpy.any(numpy.diff(time) < 0):
        raise ValueError("time must be a finite, sorted list of at least 2 points")
    period = checks.positive("period", period)
    values = numpy.asarray(values, dtype=float)
    if values.shape != time.shape or not numpy.all(numpy.isfinite(values)):
        raise ValueError("values must be finite and match time")
    if start < time[0] or start + period > time[-1]:
        raise ValueError("the cycle lies outside the waveform")
    grid = numpy.arange(points) / points
    return numpy.interp(start + grid * period, time, values)
