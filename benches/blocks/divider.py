import math
import pathlib
import sys

# started from the project root without it on the module path
sys.path.insert(0, str(pathlib.Path(__file__).resolve().parents[2]))

from tick import measure, pump, spice  # noqa: E402

# The divider must follow the highest frequency the ring can reach (top band, vctrl at vdd, ff) with 20%
# to spare, so that an overshoot never drops edges. The ring is sized for at least 600 MHz at ss at the
# top of the control window, which puts it at about 950 MHz at ff with vctrl at vdd; the first landed ring
# reached 815 MHz at ff at the window top. 1000 MHz is taken as the ring's highest frequency.
RING_HIGHEST_MHZ = 1000
REQUIRED_MHZ = (200, 400, round(1.2 * RING_HIGHEST_MHZ))
FREQUENCIES_MHZ = (200, 400, 700, 1200, 1400, 2800)
EDGE = 50e-12
RELEASE = 3e-9
CYCLES = 56


def deck(corner, mhz):
    period = 1e-6 / mhz
    release = (math.ceil(RELEASE / period) + 0.1) * period
    stop = release + CYCLES * period
    reset = f"0 {corner.vdd} {release:.4e} {corner.vdd} {release + EDGE:.4e} 0"
    return spice.fill("benches/blocks/divider.sp", mhz=mhz, corner=corner.name, **corner.includes(), vdd=corner.vdd,
                      edge=f"{EDGE:.3e}", high=f"{period / 2 - EDGE:.4e}", period=f"{period:.4e}", reset=reset,
                      step=f"{period / 200:.4e}", stop=f"{stop:.4e}", max_step=f"{period / 50:.4e}")


def check(corner, mhz):
    """Division by 2 and 16 after reset, falling clk edges from release to the first fb edge, supply current, clk charge."""
    folder = corner.folder / f"f{mhz}"
    spice.run(deck(corner, mhz), folder, "divider")
    table = spice.wrdata(folder / "divider.txt", 6)
    time, clock, div2, div16, reset_b, supply, meter = table.T
    half = corner.vdd / 2
    release = measure.crossings(time, reset_b, half, "rise")[0]
    clock_edges = measure.crossings(time, clock, half, "rise")
    div2_edges = measure.crossings(time, div2, half, "rise")
    div16_edges = measure.crossings(time, div16, half, "rise")
    div2_edges = div2_edges[div2_edges > release]
    div16_edges = div16_edges[div16_edges > release]
    clock_after = clock_edges[clock_edges > release]
    falling = measure.crossings(time, clock, half, "fall")
    if div16_edges.size < 3 or div2_edges.size < 3:
        return {"ok": False}
    ok = pump.divides(clock_after, div2_edges, 2) and pump.divides(clock_after, div16_edges, 16)
    first = int(((falling > release) & (falling < div16_edges[0])).sum())
    current = pump.mean_between(time, supply, div16_edges[0], div16_edges[-1])
    rise = clock_edges[clock_edges > time[0] + 1e-9][0]
    capacitance = pump.charge_capacitance(time, meter, corner.vdd, rise - 0.15e-9, rise + 0.35e-9)
    return {"ok": ok, "first": first, "current": current, "capacitance": capacitance}


def main():
    corner = spice.Corner()
    results = {mhz: check(corner, mhz) for mhz in FREQUENCIES_MHZ}
    for mhz in REQUIRED_MHZ:
        if not results[mhz]["ok"]:
            raise ValueError(f"the divider fails at {mhz} MHz")
    working = [mhz for mhz in FREQUENCIES_MHZ if all(results[f]["ok"] for f in FREQUENCIES_MHZ if f <= mhz)]
    firsts = {results[mhz]["first"] for mhz in REQUIRED_MHZ}
    if len(firsts) != 1:
        raise ValueError(f"fb starts after {sorted(firsts)} falling clk edges depending on frequency")
    spice.figure("f_required_mhz", max(REQUIRED_MHZ))
    spice.figure("f_max_tested_mhz", max(working))
    spice.figure("reset_first_edge_cycles", firsts.pop())
    spice.figure("current_400_ua", results[400]["current"] * 1e6)
    spice.figure("clk_cap_ff", results[400]["capacitance"] * 1e15)
    spice.figure("cpu_minutes", spice.children_cpu_seconds() / 60)


if __name__ == "__main__":
    try:
        main()
    except (spice.SimulationError, ValueError) as error:
        print(f"divider: {error}", file=sys.stderr)
        sys.exit(1)
