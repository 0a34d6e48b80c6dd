import pathlib
import sys

# started from the project root without it on the module path
sys.path.insert(0, str(pathlib.Path(__file__).resolve().parents[2]))

import numpy  # noqa: E402

from tick import measure, pump, spice  # noqa: E402

# the pulse widths don't depend on the reference period, so a 10 ns period keeps the run short
PERIOD = 10e-9
CYCLES = 4
START = 2e-9
EDGE = 70e-12
OFFSETS_PS = (-30, 0, 30)
PULSE_LIMIT = 5e-9


def deck(corner):
    vectors = []
    for k in range(len(OFFSETS_PS)):
        vectors += [f"v(up{k})", f"v(dn{k})", f"v(up_b{k})", f"v(dn_b{k})"]
    vectors += ["v(xpfd1.both_b)", "v(xpfd1.reset_b)", "i(vref1_meter)", "i(vfb1_meter)", "v(ref1)", "v(fb1)"]

    # a branch with no offset takes fb from the ref source, so it has no delay of its own
    delays = {f"fb{k}_delay": f"{START + offset * 1e-12:.4e}" for k, offset in enumerate(OFFSETS_PS) if offset}
    text = spice.fill("benches/blocks/pfd.sp", corner=corner.name, **corner.includes(), **delays, vdd=corner.vdd,
                      ref_delay=f"{START:.4e}", edge=f"{EDGE:.3e}", high=f"{PERIOD / 2 - EDGE:.4e}",
                      period=f"{PERIOD:.4e}", vctrl_start=f"{corner.vdd / 2:.3f}",
                      stop=f"{START + CYCLES * PERIOD:.4e}", vectors=" ".join(vectors))
    return text, len(vectors)


def main():
    corner = spice.Corner()
    folder = corner.folder
    text, columns = deck(corner)
    spice.run(text, folder, "pfd")
    table = spice.wrdata(folder / "pfd.txt", columns)
    time = table[:, 0]
    half = corner.vdd / 2

    def trace(index):
        return table[:, 1 + index]

    # switch pulses: each pair steers its current where its two gate signals cross
    differences = {}
    widths = []
    for k, offset in enumerate(OFFSETS_PS):
        up, dn, up_b, dn_b = (trace(4 * k + j) for j in range(4))
        up_widths = pump.pulse_widths(time, up - up_b, 0.0)
        dn_widths = pump.pulse_widths(time, dn - dn_b, 0.0)
        if up_widths.size != CYCLES or dn_widths.size != CYCLES:
            raise ValueError(f"offset {offset} ps: {up_widths.size} up and {dn_widths.size} down pulses, "
                             f"{CYCLES} expected")
        differences[offset] = numpy.median(up_widths - dn_widths)
        widths += [up_widths.min(), dn_widths.min()]

    # reset path
    base = 4 * len(OFFSETS_PS)
    both = measure.crossings(time, trace(base), half, "fall")
    reset = measure.crossings(time, trace(base + 1), half, "fall")
    reset_delay = pump.delays(both, reset, PULSE_LIMIT)

    # pin capacitance on the first rising edge
    capacitance = {}
    for name, current, pin in (("ref", trace(base + 2), trace(base + 4)), ("fb", trace(base + 3), trace(base + 5))):
        rise = measure.crossings(time, pin, half, "rise")[0]
        capacitance[name] = pump.charge_capacitance(time, current, corner.vdd, rise - 0.3e-9, rise + 0.5e-9)

    spice.figure("reset_delay_ps", numpy.median(reset_delay) * 1e12)
    spice.figure("pulse_min_ps", min(widths) * 1e12)
    spice.figure("up_down_width_ps", differences[0] * 1e12)
    spice.figure("gain", (differences[30] - differences[-30]) / 60e-12)
    spice.figure("ref_cap_ff", capacitance["ref"] * 1e15)
    spice.figure("fb_cap_ff", capacitance["fb"] * 1e15)
    spice.figure("cpu_minutes", spice.children_cpu_seconds() / 60)


if __name__ == "__main__":
    try:
        main()
    except (spice.SimulationError, ValueError) as error:
        print(f"pfd: {error}", file=sys.stderr)
        sys.exit(1)
