import numpy

from noise import checks


class Loop:
    """The charge-pump loop as netlisted: pump current, filter R, C1, C2, ring gain, divider and reference."""

    def __init__(self, pump_current, resistance, c1, c2, kvco, divide=16, reference=25e6):
        self.pump_current = checks.positive("pump_current", pump_current)
        self.resistance = checks.positive("resistance", resistance)
        self.c1 = checks.positive("c1", c1)
        self.c2 = checks.positive("c2", c2)
        self.kvco = checks.positive("kvco", kvco)
        self.divide = checks.positive("divide", divide)
        self.reference = checks.positive("reference", reference)

    def impedance(self, frequency):
        """Filter impedance seen by the pump, Z = (1 + sRC1) / (s (C1 + C2) (1 + sRC1C2 / (C1 + C2)))."""
        s = 2j * numpy.pi * checks.grid("frequency", frequency, 1)
        c = self.c1 + self.c2
        return (1 + s * self.resistance * self.c1) / (s * c * (1 + s * self.resistance * self.c1 * self.c2 / c))

    def open_loop(self, frequency):
        """Loop gain G = (Icp / 2 pi) Z (2 pi Kvco / s) / N e^(-s / 2 fref), with Kvco in Hz/V and the pump's
        half-period lag."""
        s = 2j * numpy.pi * checks.grid("frequency", frequency, 1)
        lag = numpy.exp(-s / (2 * self.reference))
        return self.pump_current * self.impedance(frequency) * self.kvco / (self.divide * s) * lag

    def from_ring(self, frequency):
        """Ring phase to output phase, 1 / (1 + G)."""
        return 1 / (1 + self.open_loop(frequency))

    def from_reference(self, frequency):
        """Reference phase to output phase, N G / (1 + G)."""
        gain = self.open_loop(frequency)
        return self.divide * gain / (1 + gain)

    def from_pump(self, frequency):
        """Pump current to output phase: the current as a phase error 2 pi i / Icp, then N G / (1 + G)."""
        return 2 * numpy.pi / self.pump_current * self.from_reference(frequency)

    def from_resistor(self, frequency):
        """Filter resistor voltage to output phase.

        The resistor's voltage reaches vctrl as C1 / (C1 + C2 + sRC1C2), the ring integrates it as
        2 pi Kvco / s, and the loop divides by 1 + G.
        """
        s = 2j * numpy.pi * checks.grid("frequency", frequency, 1)
        divider = self.c1 / (self.c1 + self.c2 + s * self.resistance * self.c1 * self.c2)
        return divider * 2 * numpy.pi * self.kvco / s * self.from_ring(frequency)

    def crossover(self):
        """Unity-gain frequency (Hz) and phase margin (degrees), from |G| by bisection on a log scale."""
        low, high = 1.0, 1e12
        if not abs(self.open_loop([low])[0]) > 1 > abs(self.open_loop([high])[0]):
            raise ValueError("the loop gain does not cross unity between 1 Hz and 1 THz")
        for _ in range(200):
            middle = numpy.sqrt(low * high)
            if abs(self.open_loop([middle])[0]) > 1:
                low = middle
            else:
                high = middle
        fc = numpy.sqrt(low * high)
        return float(fc), float(numpy.degrees(numpy.angle(-self.open_loop([fc])[0])))
