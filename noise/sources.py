import numpy

from noise import checks

BOLTZMANN = 1.380649e-23
KELVIN = 273.15


def from_frequency_noise(frequency, frequency_density):
    """Free-running phase noise of a frequency noise, S_phi = S_f / f^2 (rad^2/Hz from Hz^2/Hz)."""
    frequency = checks.grid("frequency", frequency, 1)
    frequency_density = checks.density("frequency noise", frequency_density, frequency.size)
    return frequency_density / frequency**2


def from_impulse_sensitivity(frequency, sensitivity, white, flicker):
    """Free-running phase noise of one current source through the ring's impulse sensitivity.

    sensitivity is h(x), the phase shift per unit charge (rad/C) at each point of one cycle, and white and
    flicker the source's current noise at the same points as S_i = white + flicker / f (A^2/Hz and A^2).
    Phase moves as d(phi)/dt = h(x) i(t), so white noise gives S_phi = mean(h^2 white) / w^2 and the slow
    flicker only its average weight, S_phi = mean(h sqrt(flicker))^2 / (f w^2), with w = 2 pi f.
    """
    frequency = checks.grid("frequency", frequency, 1)
    try:
        sensitivity = numpy.asarray(sensitivity, dtype=float)
    except (TypeError, ValueError):
        raise ValueError("sensitivity is not a list of numbers") from None
    if sensitivity.ndim != 1 or sensitivity.size < 4 or not numpy.all(numpy.isfinite(sensitivity)):
        raise ValueError("sensitivity needs at least 4 finite points over the cycle")
    white = checks.density("white", white, sensitivity.size)
    flicker = checks.density("flicker", flicker, sensitivity.size)
    omega = 2 * numpy.pi * frequency
    thermal = numpy.mean(sensitivity**2 * white)
    upconverted = numpy.mean(sensitivity * numpy.sqrt(flicker)) ** 2
    return (thermal + upconverted / frequency) / omega**2


def gated(current_density, on_time, period):
    """Average density of a current noise that flows only for on_time in each period (white within the gate)."""
    on_time, period = checks.positive("on_time", on_time), checks.positive("period", period)
    if on_time > period:
        raise ValueError(f"on_time {on_time:g} s exceeds the period {period:g} s")
    current_density = numpy.asarray(current_density, dtype=float)
    if not numpy.all(numpy.isfinite(current_density)) or numpy.any(current_density < 0):
        raise ValueError("current density must be finite and not negative")
    return current_density * on_time / period


def resistor(resistance, temperature_c):
    """Thermal voltage noise of a resistor, 4 k T R (V^2/Hz)."""
    resistance = checks.positive("resistance", resistance)
    kelvin = checks.positive("temperature", temperature_c + KELVIN)
    return 4 * BOLTZMANN * kelvin * resistance


def through(transfer, density):
    """Density at the output of a transfer function, |H|^2 S."""
    transfer = numpy.asarray(transfer)
    density = numpy.asarray(density, dtype=float)
    if transfer.shape != density.shape and density.ndim != 0:
        raise ValueError(f"transfer has shape {transfer.shape} and density {density.shape}")
    return numpy.abs(transfer) ** 2 * density
