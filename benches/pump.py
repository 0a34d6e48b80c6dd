"""Pfd, charge pump and loop filter: the window, dead zone, lock ripple, spur, hold and pulse widths.

The lock run starts with fb moved by the pump's net charge at zero phase error over its measured gain. That charge,
most of it from the switches turning off, puts the lock phase outside a small search, and it stays linear in
the phase error.
"""

import pathlib
import sys

# started from the project root without it on the module path
sys.path.insert(0, str(pathlib.Path(__file__).resolve().parents[1]))

import numpy  # noqa: E402

from tick import measure, pump, ring, spice  # noqa: E402

FREF = 25e6
PERIOD = 1 / FREF
EDGE = 70e-12
START = 4e-9
LEAD = 2e-9
STEP = 2e-12
MAX_STEP = 40e-12
OFFSETS_PS = (-20, -5, 0, 5, 20)
OFFSET_LIMIT = 1e-9
CHARGE_CYCLES = 2
SEARCH_CYCLES = 2
LOCK_CYCLES = 3
TONE_CYCLES = 2
TARGET_HZ = 400e6
KVCO_STEP = 0.025
SWEEP_STEP = 0.005
HOLD_STOP = 12e-6
PLATE_TOLERANCE = 5e-3
BRANCH = spice.ROOT / "benches" / "pump" / "branch.sp"

# band frequency at vmid relative to band 8, from the first landing's tuning at tt, for first guesses only
BAND_SHAPE = numpy.linspace(250, 610, 16) / numpy.linspace(250, 610, 16)[8]


def clocks(corner, cycles):
    """Source and step values that the charge and lock decks share."""
    return dict(corner=corner.name, **corner.includes(), branch=BRANCH, vdd=corner.vdd,
                ref_delay=f"{START:.4e}", edge=f"{EDGE:.3e}", high=f"{PERIOD / 2 - EDGE:.4e}",
                period=f"{PERIOD:.4e}", step=f"{STEP:.3e}", max_step=f"{MAX_STEP:.3e}",
                stop=f"{START + cycles * PERIOD:.4e}")


def reference_edges(cycles):
    return START + EDGE / 2 + PERIOD * numpy.arange(cycles)


def sweep(corner):
    """Pump currents and replica tracking against vctrl, as (vctrl, up, down, tracking, vmid)."""
    text = spice.fill("benches/pump/sweep.sp", corner=corner.name, **corner.includes(), vdd=corner.vdd,
                      start=0.15, stop=f"{corner.vdd - 0.05:.3f}", step=SWEEP_STEP)
    spice.run(text, corner.folder, "sweep")
    table = spice.wrdata(corner.folder / "sweep.txt", 5)
    vctrl = table[:, 0]
    return vctrl, -table[:, 1], table[:, 2], table[:, 3] - vctrl, float(numpy.median(table[:, 4]))


def charges(corner, name, vctrl):
    """Net pump charge in the second reference cycle at each offset of fb after ref, from vctrl."""
    delays = {f"fb{k}_delay": f"{START + offset * 1e-12:.5e}" for k, offset in enumerate(OFFSETS_PS)}
    initial = " ".join(f"v(vctrl{k})={vctrl:.4f} v(xbranch{k}.xfilter.vc1)={vctrl:.4f}"
                       for k in range(len(OFFSETS_PS)))
    text = spice.fill("benches/pump/charge.sp", **clocks(corner, CHARGE_CYCLES), **delays, initial=initial)
    spice.run(text, corner.folder / name, "charge")
    table = spice.wrdata(corner.folder / name / "charge.txt", len(OFFSETS_PS))

    # the first cycle starts from the .ic point, so it is left out
    edges = reference_edges(CHARGE_CYCLES)[1:]
    return numpy.array([pump.charge_per_cycle(table[:, 0], table[:, 1 + k], edges, PERIOD, LEAD)[0]
                        for k in range(len(OFFSETS_PS))])


def operating_point(corner, vmid):
    """Band nearest TARGET_HZ at vmid, by the sequencer's binary search and the neighbour above, then two
    ring runs KVCO_STEP either side of vmid in that band. Returns the band, the vctrl where the line
    through those two runs reaches TARGET_HZ, and its slope in Hz/V."""
    folder = corner.folder / "ring"
    measured = {}

    def at(band, vctrl, tag):
        known = next(iter(measured.items()), None)
        guess = TARGET_HZ if known is None else known[1] * BAND_SHAPE[band] / BAND_SHAPE[known[0]]
        return ring.run_points(corner, folder, [(band, vctrl, guess)], tag=tag)[0]["hz"]

    band = 0
    for bit in (3, 2, 1, 0):
        trial = band | 1 << bit
        measured[trial] = at(trial, vmid, f"search{trial}")
        if measured[trial] <= TARGET_HZ:
            band = trial
    if band < 15 and band + 1 not in measured:
        measured[band + 1] = at(band + 1, vmid, f"search{band + 1}")
    band = ring.nearest_band({b: measured[b] for b in (band, band + 1) if b in measured}, TARGET_HZ)

    points = [(band, vmid - KVCO_STEP, measured[band]), (band, vmid + KVCO_STEP, measured[band])]
    slow, fast = ring.run_points(corner, folder, points, tag="kvco")
    kvco = (fast["hz"] - slow["hz"]) / (2 * KVCO_STEP)
    if kvco <= 0:
        raise spice.SimulationError(f"band {band} does not speed up with vctrl ({kvco / 1e6:.4g} MHz/V)")
    return band, vmid + (TARGET_HZ - 0.5 * (fast["hz"] + slow["hz"])) / kvco, kvco


def lock(corner, band, vctrl, offset, cycles):
    """Run the lock deck for `cycles` reference cycles with fb offset after ref, and return its table."""
    bits = {f"b{bit}": f"{level:.4g}" for bit, level in enumerate(ring.band_levels(corner, band))}
    values = clocks(corner, cycles)
    text = spice.fill("benches/pump/lock.sp", **values, **bits, vctrl=f"{vctrl:.4f}", fb_delay=f"{START + offset:.6e}")
    folder = corner.folder / f"lock{cycles}"
    spice.run(text, folder, "lock")
    return spice.wrdata(folder / "lock.txt", 8)


def lock_figures(corner, table):
    """vctrl ripple at fref, net charge per cycle, shortest switch pulse and reset delay of a lock run."""
    time, level, current, up, up_b, dn, dn_b, both_b, reset_b = table.T
    edges = reference_edges(LOCK_CYCLES)
    ripple = pump.tone(time, level, FREF, edges[-TONE_CYCLES] - LEAD, TONE_CYCLES)
    net = pump.charge_per_cycle(time, current, edges[1:], PERIOD, LEAD)
    up_widths = pump.switch_pulses(time, up, up_b)
    dn_widths = pump.switch_pulses(time, dn, dn_b)
    if up_widths.size != LOCK_CYCLES or dn_widths.size != LOCK_CYCLES:
        raise ValueError(f"{up_widths.size} up and {dn_widths.size} down pulses in lock, {LOCK_CYCLES} expected")
    half = corner.vdd / 2
    reset = pump.delays(measure.crossings(time, both_b, half, "fall"), measure.crossings(time, reset_b, half, "fall"),
                        PERIOD / 4)
    return {"ripple": ripple, "net": float(numpy.abs(net).max()), "pulse": min(up_widths.min(), dn_widths.min()),
            "reset": float(numpy.median(reset))}


def plates(corner, bottom, top):
    """Time in hold for the C1 plate to come within PLATE_TOLERANCE of vmid, from each window end."""
    text = spice.fill("benches/pump/hold.sp", corner=corner.name, **corner.includes(), vdd=corner.vdd,
                      low=f"{bottom:.4f}", high=f"{top:.4f}", step="2e-09", max_step="1e-08",
                      stop=f"{HOLD_STOP:.4e}")
    folder = corner.folder / "hold"
    spice.run(text, folder, "hold")
    table = spice.wrdata(folder / "hold.txt", 5)
    time, plate_low, plate_high, vmid = table[:, 0], table[:, 1], table[:, 2], table[:, 3]
    target = pump.mean_between(time, vmid, time[-1] - 1e-6, time[-1])
    return [pump.settling_time(time, plate, target, PLATE_TOLERANCE) for plate in (plate_low, plate_high)]


def main():
    corner = spice.Corner()
    bottom, top = ring.window(corner)

    # window against the pump
    vctrl, up, down, tracking, vmid = sweep(corner)
    found = pump.window(vctrl, up, down, tracking, vmid)
    mismatch = pump.mismatch_pct(up, down)
    spice.figure("current_mismatch_pct", abs(pump.worst_over(vctrl, mismatch, bottom, top)))
    spice.figure("tracking_mv", abs(pump.worst_over(vctrl, tracking, bottom, top)) * 1e3)
    if found is None:
        spice.figure("window_ok", 0)
    else:
        low, high = found
        spice.figure("window_low_v", low)
        spice.figure("window_high_v", high)
        spice.figure("window_ok", int(low <= bottom and top <= high))

    # dead zone at both window ends, where the charge line also gives the pump's gain
    offsets = numpy.array(OFFSETS_PS) * 1e-12
    zones, slopes = [], []
    for name, end in (("charge_bottom", bottom), ("charge_top", top)):
        current = 0.5 * (pump.at(vctrl, up, end) + pump.at(vctrl, down, end))
        measured = charges(corner, name, end)
        zones.append(pump.dead_zone(offsets, measured, current))
        slopes.append(pump.charge_line(offsets, measured)[0])
    spice.figure("dead_zone_bottom_ps", zones[0] * 1e12)
    spice.figure("dead_zone_top_ps", zones[1] * 1e12)
    spice.figure("dead_zone_ps", max(zones) * 1e12)

    # ring gain at the operating point
    band, operating, kvco = operating_point(corner, vmid)
    spice.figure("preset_band", band)
    spice.figure("operating_vctrl_v", operating)
    spice.figure("kvco_mhz_per_v", kvco / 1e6)

    # lock with fb from a source, moved to where the pump's net charge in a cycle vanishes
    search = lock(corner, band, operating, 0.0, SEARCH_CYCLES)
    edges = reference_edges(SEARCH_CYCLES)[1:]
    net = pump.charge_per_cycle(search[:, 0], search[:, 2], edges, PERIOD, LEAD)[0]
    gain = numpy.interp(operating, [bottom, top], slopes)
    offset = pump.lock_offset(net, gain, OFFSET_LIMIT)
    locked = lock_figures(corner, lock(corner, band, operating, offset, LOCK_CYCLES))
    spice.figure("lock_offset_ps", offset * 1e12)
    spice.figure("lock_net_charge_fc", locked["net"] * 1e15)
    spice.figure("ripple_mv", locked["ripple"] * 1e3)
    spice.figure("spur_dbc", pump.spur_dbc(kvco, locked["ripple"], FREF))
    spice.figure("pulse_min_ps", locked["pulse"] * 1e12)
    spice.figure("reset_delay_ps", locked["reset"] * 1e12)

    # C1 plate in hold
    spice.figure("plate_settle_us", max(plates(corner, bottom, top)) * 1e6)
    spice.figure("cpu_minutes", spice.children_cpu_seconds() / 60)


if __name__ == "__main__":
    spice.bench("pump", main)
