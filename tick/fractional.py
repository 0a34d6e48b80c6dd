"""Deterministic edge jitter of a lane clock at a fractional FREQ, measured from a model lane trace."""

import math

import numpy

from tick import lane, measure, model

TAPS = 16
# the locked model ring holds its period within a few parts in 1e5; more means the loop had not settled
RING_SPREAD = 1e-3
EDGES_MIN = 16


def fraction(freq):
    """Fractional part r of a FREQ word, after rounding to its 12 fraction bits."""
    code = lane.freq_code(freq)
    return (code % lane.ONE) / lane.ONE


def expected(r):
    """Interval deviation that the accumulator gives at fraction r, as (peak to peak, rms) in units of Δ."""
    r = measure._scalar("fraction", r)
    if not 0 <= r < 1:
        raise ValueError(f"fraction must be 0 to 1, got {r:g}")
    return (1.0 if r > 0 else 0.0), math.sqrt(r - r * r)


def delta(tap0_rises):
    """The ring's phase step, its mean ph0 period over 16; raises when the period wanders."""
    rises = measure._edges("ph0 rises", tap0_rises, 3)
    periods = numpy.diff(rises)
    mean = float(periods.mean())
    spread = float(numpy.max(numpy.abs(periods - mean)))
    if spread > RING_SPREAD * mean:
        raise ValueError(f"the ring's period moves by {spread / mean:.2e} of its mean, so it gives no steady Δ")
    return mean / TAPS


def ring_phase(tap0_rises, times):
    """Ring phase in taps at each time, counted from the first ph0 rise and interpolated within each ring
    cycle, so the ring's own drift does not pile up over a long trace."""
    rises = measure._edges("ph0 rises", tap0_rises, 2)
    times = measure._vector("times", times, 1)
    if times.min() < rises[0] or times.max() > rises[-1]:
        raise ValueError("a time lies outside the ph0 rises")
    cycle = numpy.clip(numpy.searchsorted(rises, times, side="right") - 1, 0, rises.size - 2)
    return TAPS * (cycle + (times - rises[cycle]) / (rises[cycle + 1] - rises[cycle]))


def lane_edges(rises, falls):
    """Lane clock edges in time order. The clock leaves reset low, so the first edge must be a rise and the
    two kinds must alternate."""
    rises = measure._edges("lane clock rises", rises, 1)
    falls = measure._edges("lane clock falls", falls, 1)
    if rises.size not in (falls.size, falls.size + 1):
        raise ValueError(f"{rises.size} rises and {falls.size} falls can't alternate")
    edges = numpy.empty(rises.size + falls.size)
    edges[0::2] = rises
    edges[1::2] = falls
    if numpy.any(numpy.diff(edges) <= 0):
        raise ValueError("the lane clock's rises and falls do not alternate from a first rise")
    return edges


def spread(values):
    """Peak to peak and rms of values about their mean."""
    deviation = values - values.mean()
    return float(deviation.max() - deviation.min()), float(numpy.sqrt(numpy.mean(deviation**2)))


def figures(tap0_rises, rises, falls, freq):
    """Edge jitter of one lane run at FREQ, in units of the ring's own Δ.

    Returns a dict: delta_s; deviation, each edge-to-edge interval (rise to fall and fall to rise) less their
    mean; peak_to_peak and rms of it; grid_span, the spread of the edges about the ideal grid of FREQ·Δ from
    the first, in ring phase, over the edges that ph0 rises enclose; period_peak_to_peak and period_rms, the same for the rise-to-rise periods.
    """
    step = delta(tap0_rises)
    edges = lane_edges(rises, falls)
    if edges.size < EDGES_MIN:
        raise ValueError(f"{edges.size} lane edges, at least {EDGES_MIN} needed")
    freq = lane.freq_code(freq) / lane.ONE

    # a window of N intervals holds within one carry of N·r long ones
    intervals = numpy.diff(edges) / step
    if abs(intervals.mean() - freq) > 1.5 / intervals.size:
        raise ValueError(f"the lane's mean interval is {intervals.mean():.4f} Δ, not FREQ {freq:.4f}")

    deviation = intervals - intervals.mean()
    peak_to_peak, rms = spread(intervals)
    enclosed = numpy.flatnonzero((edges >= tap0_rises[0]) & (edges <= tap0_rises[-1]))
    if enclosed.size < EDGES_MIN or enclosed[0] != 0:
        raise ValueError("the ph0 rises do not enclose the first lane edges")
    grid = ring_phase(tap0_rises, edges[enclosed]) - freq * enclosed
    period_peak_to_peak, period_rms = spread(numpy.diff(edges[0::2]) / step)
    return {"delta_s": step, "deviation": deviation, "peak_to_peak": peak_to_peak, "rms": rms,
            "grid_span": float(grid.max() - grid.min()), "period_peak_to_peak": period_peak_to_peak,
            "period_rms": period_rms}


def trace_figures(path, freq):
    """figures() of a model lane trace file."""
    tap0_rises, rises, falls = model.lane_trace(path)
    return figures(tap0_rises, rises, falls, freq)
