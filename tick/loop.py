"""Loop-filter analysis and the closed-loop bench's own measurements."""

import pathlib

import numpy

from tick import measure

TRACE_COLUMNS = "reference_edge_s phase_error_s vctrl_mean_v"


def _positive(name, value):
    """Return value as a finite float above zero."""
    try:
        number = float(value)
    except (TypeError, ValueError):
        raise ValueError(f"{name} must be a number, got {value!r}") from None
    if not numpy.isfinite(number) or number <= 0:
        raise ValueError(f"{name} must be finite and above zero, got {value!r}")
    return number


def _lag(lag):
    if lag is None or not numpy.isfinite(float(lag)) or float(lag) < 0:
        raise ValueError(f"the tuning lag must be finite and not negative, got {lag!r}")
    return float(lag)


def loop_gain(frequency, pump_current, resistance, c1, c2, kvco, divide=16, reference=25e6, lag=0.0):
    """Open-loop gain of the charge-pump loop at `frequency` (Hz), the pump's half-period sampling lag and
    the ring's tuning-path lag (a first-order lag of `lag` seconds) included."""
    frequency = numpy.asarray(frequency, dtype=float)
    if frequency.size == 0 or not numpy.all(numpy.isfinite(frequency)) or numpy.any(frequency <= 0):
        raise ValueError("frequency must be finite and above zero")
    pump_current = _positive("pump_current", pump_current)
    resistance = _positive("resistance", resistance)
    c1 = _positive("c1", c1)
    kvco = _positive("kvco", kvco)
    divide = _positive("divide", divide)
    reference = _positive("reference", reference)
    if c2 is None or not numpy.isfinite(float(c2)) or float(c2) < 0:
        raise ValueError(f"c2 must be finite and not negative, got {c2!r}")
    c2 = float(c2)
    lag = _lag(lag)

    s = 2j * numpy.pi * frequency
    impedance = (1 + s * resistance * c1) / (s * (c1 + c2) * (1 + s * resistance * c1 * c2 / (c1 + c2)))
    return pump_current * kvco * impedance / (divide * s) * numpy.exp(-s / (2 * reference)) / (1 + s * lag)


def crossover(pump_current, resistance, c1, c2, kvco, divide=16, reference=25e6, lag=0.0):
    """Unity-gain frequency (Hz) and phase margin (degrees) of the loop, the sampling and tuning lags included."""
    gain = _positive("pump_current", pump_current) * _positive("kvco", kvco)
    fc, margin = crossovers([gain], resistance, c1, c2, divide, reference, lag)
    return float(fc[0]), float(margin[0])


def crossovers(gains, resistance, c1, c2, divide=16, reference=25e6, lag=0.0):
    """Unity-gain frequencies (Hz) and phase margins (degrees), the sampling and tuning lags included, of
    loops that share one filter and whose pump current times Kvco (A·Hz/V) is each of gains."""
    gains = numpy.asarray(gains, dtype=float)
    if gains.ndim != 1 or gains.size == 0 or not numpy.all(numpy.isfinite(gains)) or numpy.any(gains <= 0):
        raise ValueError("gains must be a list of finite values above zero")

    def magnitude(f):
        return gains * numpy.abs(loop_gain(f, 1.0, resistance, c1, c2, 1.0, divide, reference, lag))

    # the magnitude falls monotonically, so bisect on a log scale
    low, high = numpy.full(gains.size, 1.0), numpy.full(gains.size, 1e12)
    if not numpy.all(magnitude(low) > 1) or not numpy.all(magnitude(high) < 1):
        raise ValueError("the loop gain does not cross unity between 1 Hz and 1 THz")
    for _ in range(200):
        middle = numpy.sqrt(low * high)
        above = magnitude(middle) > 1
        low, high = numpy.where(above, middle, low), numpy.where(above, high, middle)
    fc = numpy.sqrt(low * high)

    # two integrators take 180 degrees, so the margin is the zero's lead less the pole's and both lags
    omega = 2 * numpy.pi * fc
    zero = numpy.arctan(omega * resistance * c1)
    pole = numpy.arctan(omega * resistance * c1 * c2 / (c1 + c2))
    tuning = numpy.arctan(omega * _lag(lag))
    return fc, numpy.degrees(zero - pole - tuning) - 180 * fc / reference


def cycles_covering(resistance, c1, period, span=2):
    """Fewest whole reference periods that cover span·R·C1 of the filter."""
    resistance = _positive("resistance", resistance)
    c1 = _positive("c1", c1)
    period = _positive("period", period)
    span = _positive("span", span)

    # a ratio that is a whole number within rounding is not pushed up a cycle
    return int(numpy.ceil(span * resistance * c1 / period - 1e-9))


def plan_runs(whole_cycles, span_cycles, most_cycles, least_cycles):
    """Run kind and the reference cycles of the transistor run that the model is compared with.

    The choice rests on counts alone, so a loaded machine can't move a corner from one kind to the other.
    Kind 1 is the whole run of whole_cycles, which decides lock and is compared with the model, taken when
    it holds at most most_cycles. Kind 2 leaves lock to the split and compares the model with a run of
    span_cycles, or most_cycles where that is fewer, and never of fewer than least_cycles.
    """
    for name, value in (("whole_cycles", whole_cycles), ("span_cycles", span_cycles),
                        ("most_cycles", most_cycles), ("least_cycles", least_cycles)):
        if isinstance(value, bool) or not isinstance(value, (int, numpy.integer)) or value < 1:
            raise ValueError(f"{name} must be a positive integer, got {value!r}")
    if span_cycles > whole_cycles:
        raise ValueError(f"span_cycles ({span_cycles}) exceeds whole_cycles ({whole_cycles})")
    if least_cycles > most_cycles:
        raise ValueError(f"least_cycles ({least_cycles}) exceeds most_cycles ({most_cycles})")

    if whole_cycles <= most_cycles:
        return 1, int(whole_cycles)
    return 2, int(max(least_cycles, min(span_cycles, most_cycles)))


def first_edge_after(time, signal, level, after, edge="rise"):
    """Time of the first crossing of level after `after`, or ValueError when there is none."""
    edges = measure.crossings(time, signal, level, edge)
    later = edges[edges > after]
    if later.size == 0:
        raise ValueError(f"no {edge} crossing of {level:g} V after {after:.4g} s")
    return float(later[0])


def settling_time(reference_edges, errors, tolerance):
    """Time from the first paired reference edge to the edge from which every error stays within tolerance."""
    reference = measure._edges("reference_edges", reference_edges, 2)
    errors = measure._vector("errors", errors, 2)
    tolerance = _positive("tolerance", tolerance)
    if reference.size != errors.size:
        raise ValueError(f"{reference.size} reference edges and {errors.size} errors")
    outside = numpy.flatnonzero(numpy.abs(errors) > tolerance)
    if outside.size and outside[-1] == errors.size - 1:
        raise ValueError(f"the last phase error ({errors[-1]:.4g} s) is outside {tolerance:.4g} s: not settled")
    first = outside[-1] + 1 if outside.size else 0
    return float(reference[first] - reference[0])


def cycle_means(time, signal, edges):
    """Time average of signal over each interval between successive edges (trapezoidal)."""
    time = measure._vector("time", time, 2)
    signal = measure._vector("signal", signal, 2)
    edges = measure._edges("edges", edges, 2)
    if time.size != signal.size:
        raise ValueError(f"time has {time.size} points and signal {signal.size}")
    if numpy.any(numpy.diff(time) <= 0):
        raise ValueError("time is not strictly increasing")
    if edges[0] < time[0] or edges[-1] > time[-1]:
        raise ValueError("an edge lies outside the waveform")

    # running integral, interpolated at the edges
    area = numpy.concatenate(([0.0], numpy.cumsum(0.5 * (signal[1:] + signal[:-1]) * numpy.diff(time))))
    at_edges = numpy.interp(edges, time, area)
    return numpy.diff(at_edges) / numpy.diff(edges)


def lagged(time, signal, lag):
    """signal through a first-order lag of `lag` seconds, starting settled on its first value, exact for a
    signal that is linear between its points."""
    time = measure._vector("time", time, 2)
    signal = measure._vector("signal", signal, 2)
    if time.size != signal.size:
        raise ValueError(f"time has {time.size} points and signal {signal.size}")
    if numpy.any(numpy.diff(time) <= 0):
        raise ValueError("time is not strictly increasing")
    lag = _positive("lag", lag)
    step = numpy.diff(time)
    decay = numpy.exp(-step / lag)
    slope = numpy.diff(signal) / step
    output = numpy.empty(signal.size)
    output[0] = signal[0]
    for k in range(step.size):
        output[k + 1] = signal[k + 1] - slope[k] * lag + (output[k] - signal[k] + slope[k] * lag) * decay[k]
    return output


def points_per_cycle(points, duration, ring_frequency):
    """Mean number of simulator time points in one ring cycle."""
    if isinstance(points, bool) or not isinstance(points, (int, numpy.integer)) or points < 2:
        raise ValueError(f"points must be an integer of at least 2, got {points!r}")
    cycles = _positive("duration", duration) * _positive("ring_frequency", ring_frequency)
    if cycles < 1:
        raise ValueError(f"the run spans {cycles:.3g} ring cycles, at least one needed")
    return (points - 1) / cycles


def write_trace(path, reference_edges, errors, vctrl_means):
    """Write the phase-error train and the per-cycle mean of vctrl as a three-column text file."""
    reference = measure._edges("reference_edges", reference_edges, 1)
    errors = measure._vector("errors", errors, 1)
    vctrl_means = measure._vector("vctrl_means", vctrl_means, 1)
    if not reference.size == errors.size == vctrl_means.size:
        raise ValueError(f"{reference.size} edges, {errors.size} errors and {vctrl_means.size} vctrl values")
    numpy.savetxt(path, numpy.column_stack([reference, errors, vctrl_means]), fmt="%.9e", header=TRACE_COLUMNS)


def read_trace(path):
    """Read a file written by write_trace into (reference edges, phase errors, vctrl means)."""
    path = pathlib.Path(path)
    if not path.is_file():
        raise ValueError(f"{path} is missing")
    lines = path.read_text().splitlines()
    if not lines or lines[0].lstrip("# ").strip() != TRACE_COLUMNS:
        raise ValueError(f"{path} does not start with the header '{TRACE_COLUMNS}'")
    table = numpy.loadtxt(path, ndmin=2)
    if table.shape[0] < 2 or table.shape[1] != 3:
        raise ValueError(f"{path}: {table.shape[0]} rows of {table.shape[1]} columns, expected at least 2 rows of 3")
    reference = measure._edges("reference edges", table[:, 0], 2)
    return reference, measure._vector("phase errors", table[:, 1], 2), measure._vector("vctrl", table[:, 2], 2)


def fit_tuning(vctrl, frequency, degree=2, residual=0.005):
    """Polynomial coefficients (constant term first) of frequency against vctrl, for a fitted oscillator.

    Raises when the points are too few, vctrl does not rise, the frequency does not rise with vctrl,
    or a point lies more than `residual` (a fraction) off the fit.
    """
    vctrl = measure._edges("vctrl", vctrl, degree + 2)
    frequency = measure._vector("frequency", frequency, degree + 2)
    if frequency.size != vctrl.size:
        raise ValueError(f"vctrl has {vctrl.size} points and frequency {frequency.size}")
    if numpy.any(frequency <= 0) or numpy.any(numpy.diff(frequency) <= 0):
        raise ValueError("frequency must be positive and rise with vctrl")
    coefficients = numpy.polynomial.polynomial.polyfit(vctrl, frequency, degree)
    worst = numpy.max(numpy.abs(numpy.polynomial.polynomial.polyval(vctrl, coefficients) / frequency - 1))
    if worst > residual:
        raise ValueError(f"the fit misses a point by {100 * worst:.2g}%, more than {100 * residual:.2g}%")
    return coefficients


def counts_between(fast_edges, slow_edges):
    """Number of fast edges in each interval [slow[i], slow[i + 1]) of the slow train."""
    fast = measure._edges("fast_edges", fast_edges, 1)
    slow = measure._edges("slow_edges", slow_edges, 2)
    if fast[0] > slow[0] or fast[-1] < slow[-1]:
        raise ValueError("the fast train does not span the slow one")
    return numpy.diff(numpy.searchsorted(fast, slow))


def corrects(errors, vctrl_means, cycles=3):
    """True when the loop pushes against the first phase error over the next `cycles` reference cycles.

    With feedback early (negative error) the pump must hold vctrl below its starting value in each of
    those cycles and a later feedback period must be longer than the first, and the other way round when
    it is late. The phase error itself may still grow for a cycle or two when the run starts slightly
    off frequency, so its size is not judged. vctrl_means[k] is the mean of vctrl over the reference
    cycle that ends at the edge of errors[k].

    The period is not judged at the last cycle alone, because in a fast loop it lengthens for a cycle
    and shortens again as the error shrinks.
    """
    errors = measure._vector("errors", errors, 2)
    vctrl_means = measure._vector("vctrl_means", vctrl_means, 2)
    if isinstance(cycles, bool) or not isinstance(cycles, (int, numpy.integer)) or cycles < 1:
        raise ValueError(f"cycles must be a positive integer, got {cycles!r}")
    if errors.size != vctrl_means.size:
        raise ValueError(f"{errors.size} errors and {vctrl_means.size} vctrl values")
    if errors.size < cycles + 2:
        raise ValueError(f"{errors.size} errors, at least {cycles + 2} needed")
    if errors[0] == 0:
        raise ValueError("the first error is zero, so there is nothing to correct")
    sign = numpy.sign(errors[0])
    steps = numpy.diff(errors[:cycles + 2])
    lengthened = numpy.any((steps[1:] - steps[0]) * sign < 0)
    held = numpy.all((vctrl_means[1:cycles + 1] - vctrl_means[0]) * sign > 0)
    return bool(lengthened and held)
