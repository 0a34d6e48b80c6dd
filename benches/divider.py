import math
import pathlib
import sys

# signoff starts the bench from the project root without it on the module path
sys.path.insert(0, str(pathlib.Path(__file__).resolve().parents[1]))

from tick import divider, pump, ring, spice  # noqa: E402

DECK = "benches/divider/divider.sp"
TOP_BAND = 15
TOP_GUESS_HZ = 1.0e9
CHECK_MHZ = (200, 400)
CURRENT_MHZ = 400
SEARCH_START_MHZ = 400
# The search stops at three times the ring's top, so a range_ratio of exactly 3 is a lower bound. Far above
# that the tap buffer's output stage no longer swings ph0 (at 6.4 GHz at tt), and the run fails as a fixture.
CEILING_RATIO = 3
RESOLUTION = 0.01
EDGE = 30e-12
RELEASE = 3e-9
RELEASE_PHASE = 0.25
CYCLES = 72
STEPS_PER_CYCLE = 100
# the pfd and divider share 0.3 mW in the power budget
POWER_BUDGET_W = 0.3e-3


def deck(corner, mhz):
    period = 1e-6 / mhz
    release = (math.ceil(RELEASE / period) + RELEASE_PHASE) * period
    stop = release + CYCLES * period
    reset = f"0 {corner.vdd} {release:.6e} {corner.vdd} {release + EDGE:.6e} 0"
    return spice.fill(DECK, mhz=f"{mhz:.6g}", corner=corner.name, **corner.includes(), vdd=f"{corner.vdd:.4g}",
                      edge=f"{EDGE:.3e}", high=f"{period / 2 - EDGE:.6e}", period=f"{period:.6e}", reset=reset,
                      step=f"{period / (4 * STEPS_PER_CYCLE):.4e}", stop=f"{stop:.6e}",
                      max_step=f"{period / STEPS_PER_CYCLE:.4e}")


def run(corner, mhz):
    """One run at mhz, read by divider.read_run(), with ok set when div2 and div16 divide exactly."""
    folder = corner.folder / f"f{mhz:.2f}"
    spice.run(deck(corner, mhz), folder, "divider")
    result = divider.read_run(folder / "divider.txt", corner.vdd, CYCLES)
    for error in result["errors"]:
        print(f"divider at {mhz:.2f} MHz: {error}", file=sys.stderr)
    return dict(result, ok=not result["errors"])


def main():
    corner = spice.Corner()

    # the ring's band 15 at vctrl = vdd, as the ring bench runs it
    folder = corner.folder / "ring"
    top = ring.run_points(corner, folder, [(TOP_BAND, corner.vdd, TOP_GUESS_HZ)], tag="top")[0]
    ring_top_mhz = top["hz"] / 1e6
    spice.figure("ring_top_mhz", ring_top_mhz)
    # the last attempt is the one that run_points measured
    last = sorted(folder.glob("top_*_0.txt"), key=lambda path: int(path.stem.split("_")[1]))[-1]
    ring_table = spice.wrdata(last, 4)
    spice.figure("ring_ph0_rise_ps", divider.rise_time(ring_table[:, 0], ring_table[:, 1], corner.vdd) * 1e12)

    # fixed checks
    results = {mhz: run(corner, mhz) for mhz in CHECK_MHZ}
    failed = [mhz for mhz in CHECK_MHZ if not results[mhz]["ok"]]
    spice.figure("check_failures", len(failed))

    # highest frequency that divides, doubling then bisecting to RESOLUTION
    def passes(mhz):
        if mhz not in results:
            results[mhz] = run(corner, mhz)
        return results[mhz]["ok"]

    ceiling = CEILING_RATIO * ring_top_mhz
    highest, trials = divider.highest_passing(passes, SEARCH_START_MHZ, ceiling, RESOLUTION)
    for mhz, ok in trials:
        print(f"search {mhz:.2f} MHz: {'divides' if ok else 'fails'}", file=sys.stderr)
    spice.figure("divider_max_mhz", highest)
    spice.figure("divider_max_at_ceiling", int(highest == ceiling))
    spice.figure("range_ratio", highest / ring_top_mhz)

    # fb's first edge after release, at the fixed checks and the ring's top
    if not passes(ring_top_mhz):
        failed.append(ring_top_mhz)
    if failed:
        raise ValueError("the divider fails at " + ", ".join(f"{mhz:.2f}" for mhz in failed) + " MHz")
    low = results[CHECK_MHZ[0]]
    delay = divider.latency(low["falling"], low["div16"][0], low["release"])
    firsts = {mhz: divider.first_edge(results[mhz]["falling"], results[mhz]["release"], results[mhz]["div16"][0],
                                      delay)
              for mhz in (*CHECK_MHZ, ring_top_mhz)}
    spice.figure("fb_latency_ps", delay * 1e12)
    spice.figure("reset_first_edge_cycles", firsts[CURRENT_MHZ])
    spice.figure("reset_first_edge_spread", max(firsts.values()) - min(firsts.values()))

    # supply current and clock input charge at 400 MHz
    nominal = results[CURRENT_MHZ]
    edges16 = nominal["div16"]
    current = pump.mean_between(nominal["time"], nominal["supply"], edges16[0], edges16[-1])
    rise = nominal["rising"][0]
    capacitance = pump.charge_capacitance(nominal["time"], nominal["meter"], corner.vdd, rise - 0.15e-9, rise + 0.35e-9)
    spice.figure("current_400_ua", current * 1e6)
    spice.figure("clk_cap_ff", capacitance * 1e15)
    top_run = results[ring_top_mhz]
    spice.figure("clock_rise_ps", divider.rise_time(top_run["time"], top_run["clock"], corner.vdd) * 1e12)
    spice.figure("cpu_minutes", spice.children_cpu_seconds() / 60)

    if len(set(firsts.values())) != 1:
        raise ValueError(f"fb's first edge comes after {firsts} falling ph0 edges by frequency")
    if current * corner.vdd > POWER_BUDGET_W:
        raise ValueError(f"the divider draws {current * corner.vdd * 1e3:.3g} mW at {CURRENT_MHZ} MHz, "
                         f"above the pfd and divider's {POWER_BUDGET_W * 1e3:g} mW")
    return 0


if __name__ == "__main__":
    spice.bench("divider", main)
