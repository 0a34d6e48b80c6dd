import numbers

import numpy

from noise import checks
from noise.loop import Loop

CARRIER = 400e6


def added_jitter(pushing, amplitude, frequency, loop, carrier=CARRIER):
    """Rms jitter (s) that a sinusoidal supply ripple of amplitude (V) at frequency (Hz) adds at the ring.

    The ring's frequency swings by Kp A, so its phase by Kp A / fm radians peak, of which the loop passes
    |1 / (1 + G)|. pushing is Kp in Hz/V, and its sign does not matter.
    """
    pushing = magnitude("pushing", pushing)
    amplitude = checks.positive("amplitude", amplitude)
    frequency = checks.positive("frequency", frequency)
    carrier = checks.positive("carrier", carrier)
    passed = abs(loop.from_ring([frequency])[0])
    return pushing * amplitude * passed / (frequency * 2 * numpy.pi * carrier * numpy.sqrt(2))


def largest_ripple(pushing, jitter, frequency, loop, carrier=CARRIER):
    """Ripple amplitude (V) at frequency (Hz) that adds jitter (s rms):
    sqrt(2) 2 pi f0 fm RJ / (|Kp| |1 / (1 + G(fm))|), which is jitter over the jitter that 1 V adds."""
    jitter = checks.positive("jitter", jitter)
    return float(jitter / added_jitter(pushing, 1.0, frequency, loop, carrier))


def loop_from_figures(figures):
    """The loop from the jitter bench's figures icp_ua, filter_r_kohm, filter_c1_pf, filter_c2_pf and
    kvco_mhz_per_v, with N = 16 and the 25 MHz reference."""
    names = ("icp_ua", "filter_r_kohm", "filter_c1_pf", "filter_c2_pf", "kvco_mhz_per_v")
    missing = [name for name in names if name not in figures]
    if missing:
        raise ValueError(f"the jitter bench's figures lack {', '.join(missing)}")
    return Loop(figures["icp_ua"] * 1e-6, figures["filter_r_kohm"] * 1e3, figures["filter_c1_pf"] * 1e-12,
                figures["filter_c2_pf"] * 1e-12, figures["kvco_mhz_per_v"] * 1e6)


def magnitude(name, value):
    """|value| as a finite float above zero."""
    if isinstance(value, bool) or not isinstance(value, numbers.Real):
        raise ValueError(f"{name} must be a number, got {value!r}")
    return checks.positive(name, abs(float(value)))
