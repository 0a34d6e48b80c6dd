import numpy


def filter_values(frequency, real, imaginary, tolerance=0.05):
    """R, C1 and C2 from the filter's impedance Z = (1 + s R C1) / (s (C1 + C2) + s^2 R C1 C2).

    With Y = 1 / Z, Y = s (C1 + C2) + s^2 R C1 C2 - s R C1 Y is linear in C1 + C2, R C1 C2 and R C1. Raises
    when the fit misses a point by more than tolerance.
    """
    frequency = numpy.asarray(frequency, dtype=float)
    impedance = numpy.asarray(real, dtype=float) + 1j * numpy.asarray(imaginary, dtype=float)
    if frequency.ndim != 1 or frequency.size < 3 or impedance.shape != frequency.shape:
        raise ValueError("the impedance needs at least 3 points, as long as the frequency list")
    if not numpy.all(numpy.isfinite(impedance)) or numpy.any(impedance == 0) or numpy.any(frequency <= 0):
        raise ValueError("the impedance must be finite and non-zero at positive frequencies")
    s = 2j * numpy.pi * frequency
    admittance = 1 / impedance
    design = numpy.column_stack([s, s**2, -s * admittance])
    stacked = numpy.vstack([design.real, design.imag])
    target = numpy.concatenate([admittance.real, admittance.imag])

    # unknowns far apart in scale, so the columns are normalised
    scale = numpy.linalg.norm(stacked, axis=0)
    solution, *_ = numpy.linalg.lstsq(stacked / scale, target, rcond=None)
    capacitance, product, time_constant = solution / scale
    if capacitance <= 0 or product <= 0 or time_constant <= 0:
        raise ValueError("the impedance does not fit a resistor in series with C1, in parallel with C2")
    c2 = product / time_constant
    c1 = capacitance - c2
    resistance = time_constant / c1
    fitted = (1 + s * resistance * c1) / (s * capacitance + s**2 * product)
    if c1 <= 0 or numpy.max(numpy.abs(fitted / impedance - 1)) > tolerance:
        raise ValueError(f"the impedance departs from R, C1 and C2 by over {tolerance:.0%}")
    return float(resistance), float(c1), float(c2)


def gate_gains(base, first, second):
    """Frequency change per volt on two gates, from a base run and two runs that each move one gate most.

    Each run is (frequency, first gate voltage, second gate voltage); the shifts against base are solved as
    df = a dv1 + b dv2. Returns (a, b) in Hz/V.
    """
    runs = numpy.array([base, first, second], dtype=float)
    if runs.shape != (3, 3) or not numpy.all(numpy.isfinite(runs)):
        raise ValueError("each run needs a finite frequency and two gate voltages")
    voltages = runs[1:, 1:] - runs[0, 1:]
    shifts = runs[1:, 0] - runs[0, 0]
    if abs(numpy.linalg.det(voltages)) < 1e-6 * numpy.max(numpy.abs(voltages)) ** 2:
        raise ValueError("the two runs moved the gates alike, so the gains can't be told apart")
    gain_first, gain_second = numpy.linalg.solve(voltages, shifts)
    return float(gain_first), float(gain_second)


def flicker_corner(frequency, density):
    """Corner of a density fitted as A + B / f with relative error weighting, B / A in Hz."""
    frequency = numpy.asarray(frequency, dtype=float)
    density = numpy.asarray(density, dtype=float)
    if frequency.shape != density.shape or frequency.size < 3:
        raise ValueError("frequency and density must be matching lists of at least 3 points")
    if not numpy.all(numpy.isfinite(density)) or numpy.any(density <= 0) or numpy.any(frequency <= 0):
        raise ValueError("density and frequency must be finite and above zero")
    design = numpy.column_stack([1 / density, 1 / (frequency * density)])
    (white, flicker), *_ = numpy.linalg.lstsq(design, numpy.ones_like(density), rcond=None)
    if white <= 0 or flicker <= 0:
        raise ValueError("the density does not fit white plus flicker noise")
    return float(flicker / white)


def device_totals(vectors):
    """Each device's own vector from a noise run, as device name: values, leaving out its parts (names that
    extend another vector's name after an underscore) and the totals."""
    names = [name for name in vectors if name.startswith("onoise_") and name != "onoise_spectrum"]
    known = set(names)
    totals = {}
    for name in names:
        stem = name
        while "_" in stem[len("onoise_"):]:
            stem = stem.rsplit("_", 1)[0]
            if stem in known:
                break
        else:
            totals[name[len("onoise_"):]] = numpy.asarray(vectors[name], dtype=float)
    if not totals:
        raise ValueError("the noise run holds no device vector")
    return totals


def grouped(vectors, group_of, tolerance=0.02):
    """Output noise power by group, from the device vectors of a noise run.

    group_of maps a device name to its group. Raises when the devices' powers don't add up to the total
    within tolerance, so a device left out can't pass.
    """
    if "onoise_spectrum" not in vectors:
        raise ValueError("the noise run has no onoise_spectrum")
    spectrum = numpy.asarray(vectors["onoise_spectrum"], dtype=float) ** 2
    totals = device_totals(vectors)
    summed = numpy.sum([value**2 for value in totals.values()], axis=0)
    if numpy.any(numpy.abs(summed / spectrum - 1) > tolerance):
        raise ValueError(f"the devices' noise does not add up to the total within {tolerance:.0%}")
    powers = {}
    for name, value in totals.items():
        group = group_of(name)
        powers[group] = powers.get(group, 0) + value**2
    return powers
