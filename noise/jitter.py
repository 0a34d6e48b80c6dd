import numpy

from noise import checks

BAND = (10e3, 12.5e6)


def dbc(phase_density):
    """Single-sideband phase noise L = S_phi / 2, in dBc/Hz, from the one-sided S_phi in rad^2/Hz."""
    phase_density = numpy.asarray(phase_density, dtype=float)
    return 10 * numpy.log10(phase_density / 2)


def from_dbc(level):
    """One-sided S_phi in rad^2/Hz from L in dBc/Hz."""
    return 2 * 10 ** (numpy.asarray(level, dtype=float) / 10)


def resample(frequency, values, new_frequency):
    """values on a new grid, interpolated as a power law between points; the new grid must lie inside the old."""
    frequency = checks.grid("frequency", frequency)
    values = checks.density("values", values, frequency.size)
    new_frequency = checks.grid("new frequency", new_frequency, 1)
    if new_frequency[0] < frequency[0] * (1 - 1e-9) or new_frequency[-1] > frequency[-1] * (1 + 1e-9):
        raise ValueError(f"{new_frequency[0]:.4g} to {new_frequency[-1]:.4g} Hz lies outside the data, "
                         f"{frequency[0]:.4g} to {frequency[-1]:.4g} Hz")
    new_frequency = numpy.clip(new_frequency, frequency[0], frequency[-1])
    if numpy.any(values == 0):
        return numpy.interp(numpy.log(new_frequency), numpy.log(frequency), values)
    return numpy.exp(numpy.interp(numpy.log(new_frequency), numpy.log(frequency), numpy.log(values)))


def integral(frequency, values, band=BAND):
    """Integral of a density over band, exact for a power law between adjacent points.

    Each segment is taken as S1 (f / f1)^k with k from its ends, which integrates to
    S1 f1 ((f2 / f1)^(k + 1) - 1) / (k + 1), or S1 f1 ln(f2 / f1) where k = -1.
    """
    frequency = checks.grid("frequency", frequency)
    values = checks.density("values", values, frequency.size)
    low, high = checks.positive("band start", band[0]), checks.positive("band end", band[1])
    if not low < high:
        raise ValueError(f"band {low:g} to {high:g} Hz is empty")
    inside = frequency[(frequency > low) & (frequency < high)]
    points = numpy.concatenate(([low], inside, [high]))
    density = resample(frequency, values, points)

    f1, f2 = points[:-1], points[1:]
    s1, s2 = density[:-1], density[1:]
    total = 0.0
    for a, b, sa, sb in zip(f1, f2, s1, s2):
        if sa == 0 or sb == 0:
            total += 0.5 * (sa + sb) * (b - a)
            continue
        k = numpy.log(sb / sa) / numpy.log(b / a)
        if abs(k + 1) < 1e-9:
            total += sa * a * numpy.log(b / a)
        else:
            total += sa * a * ((b / a) ** (k + 1) - 1) / (k + 1)
    return float(total)


def rms_jitter(frequency, phase_density, carrier, band=BAND):
    """Rms jitter in seconds, sqrt(integral of S_phi over band) / (2 pi f0)."""
    carrier = checks.positive("carrier", carrier)
    return float(numpy.sqrt(integral(frequency, phase_density, band)) / (2 * numpy.pi * carrier))


class Budget:
    """Output phase noise by source on one frequency grid, with each source's jitter and the total."""

    def __init__(self, frequency, carrier, band=BAND):
        self.frequency = checks.grid("frequency", frequency)
        self.carrier = checks.positive("carrier", carrier)
        if band[0] < self.frequency[0] or band[1] > self.frequency[-1]:
            raise ValueError(f"the grid {self.frequency[0]:.4g} to {self.frequency[-1]:.4g} Hz does not cover the band")
        self.band = band
        self.sources = {}

    def add(self, name, phase_density):
        """Add a source's output phase noise S_phi (rad^2/Hz) on the budget's grid."""
        if name in self.sources:
            raise ValueError(f"source {name} is already in the budget")
        self.sources[name] = checks.density(name, phase_density, self.frequency.size)

    def total(self):
        """Sum of the sources' S_phi, since the sources are independent."""
        if not self.sources:
            raise ValueError("the budget has no source")
        return numpy.sum(list(self.sources.values()), axis=0)

    def jitter(self, name=None):
        """Rms jitter (s) of one source, or of all together when name is None."""
        density = self.total() if name is None else self.sources[name]
        return rms_jitter(self.frequency, density, self.carrier, self.band)

    def shares(self):
        """Rms jitter of each source (s); their squares add up to the square of the total."""
        return {name: self.jitter(name) for name in self.sources}
