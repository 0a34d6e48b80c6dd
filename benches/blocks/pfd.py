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


def pulse(name, delay, vdd):
    high = PERIOD / 2 - EDGE
    return f"v{name} {name} 0 pulse(0 {vdd} {delay:.4e} {EDGE:.3e} {EDGE:.3e} {high:.4e} {PERIOD:.4e})\n"


def driver(name, source):
    """A clock pin driven through two kit inverters and an ammeter."""
    return f"""x{name}_inv {name}_mid {source} vdd 0 sg13g2_inv_1
x{name}_drive {name}_pin {name}_mid vdd 0 sg13g2_inv_1
v{name}_meter {name}_pin {name} 0
"""


def branch(index, offset_ps, vdd):
    """One pfd loaded by a pump on the loop filter, its fb edge offset_ps after ref."""
    k = index
    if offset_ps:
        lines = pulse(f"fb{k}_src", START + offset_ps * 1e-12, vdd) + driver(f"fb{k}", f"fb{k}_src")
    else:
        lines = driver(f"fb{k}", "ref_src")
    lines += driver(f"ref{k}", "ref_src")
    lines += f"""xpfd{k} vdd 0 ref{k} fb{k} up{k} up_b{k} dn{k} dn_b{k} pfd
xpump{k} vdd 0 up{k} up_b{k} dn{k} dn_b{k} ncp pcp vmid low vctrl{k} charge_pump
xfilter{k} vctrl{k} 0 loop_filter
cup{k} up{k} 0 7f  $ estimated wire load, 50 um from the pfd to the pump and two via stacks
cup_b{k} up_b{k} 0 7f  $ estimated wire load, as up
cdn{k} dn{k} 0 7f  $ estimated wire load, as up
cdn_b{k} dn_b{k} 0 7f  $ estimated wire load, as up
cvctrl{k} vctrl{k} 0 22f  $ estimated wire load, 200 um joining pump, filter and ring
.ic v(vctrl{k})={vdd / 2:.3f} v(xfilter{k}.vc1)={vdd / 2:.3f}
"""
    return lines


def deck(corner):
    vectors = []
    for k in range(len(OFFSETS_PS)):
        vectors += [f"v(up{k})", f"v(dn{k})", f"v(up_b{k})", f"v(dn_b{k})"]
    vectors += ["v(xpfd1.both_b)", "v(xpfd1.reset_b)", "i(vref1_meter)", "i(vfb1_meter)", "v(ref1)", "v(fb1)"]
    body = "".join(branch(k, offset, corner.vdd) for k, offset in enumerate(OFFSETS_PS))
    stop = START + CYCLES * PERIOD
    text = corner.preamble("pfd block bench", top=False) + f"""vdd vdd 0 {corner.vdd}
vlow_in low_in 0 {corner.vdd}
xlow low low_in vdd 0 sg13g2_inv_1
xbias vdd 0 low nring ncp pcp vmid bias
cncp ncp 0 22f  $ estimated wire load, 200 um from the bias to the pump and two via stacks
cpcp pcp 0 22f  $ estimated wire load, as ncp
cvmid vmid 0 22f  $ estimated wire load, as ncp
{pulse("ref_src", START, corner.vdd)}{body}
.control
set num_threads=1
option method=trap
* with the default reltol, one run of a pfd and pump deck stopped at a reference edge on timestep too small
option reltol=1e-4
tran 2p {stop:.4e} 0 10p
wrdata pfd.txt {' '.join(vectors)}
.endc
.end
"""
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
