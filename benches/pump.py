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
OFFSETS_PS = (-20, -10, -5, 0, 5, 10, 20)
OFFSET_LIMIT = 1e-9
CHARGE_CYCLES = 3
LOCK_CYCLES = 4
TONE_CYCLES = 2
KVCO_STEP = 0.025
SWEEP_STEP = 0.005
HOLD_STOP = 12e-6
PLATE_TOLERANCE = 5e-3
BRANCH = spice.ROOT / "benches" / "pump" / "branch.sp"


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
    """Net pump charge per reference cycle at each offset of fb after ref, from vctrl."""
    delays = {f"fb{k}_delay": f"{START + offset * 1e-12:.5e}" for k, offset in enumerate(OFFSETS_PS)}
    initial = " ".join(f"v(vctrl{k})={vctrl:.4f} v(xbranch{k}.xfilter.vc1)={vctrl:.4f}"
                       for k in range(len(OFFSETS_PS)))
    text = spice.fill("benches/pump/charge.sp", **clocks(corner, CHARGE_CYCLES), **delays, initial=initial)
    spice.run(text, corner.folder / name, "charge")
    table = spice.wrdata(corner.folder / name / "charge.txt", len(OFFSETS_PS))

    # the first cycle starts from the .ic point, so it is left out
    edges = reference_edges(CHARGE_CYCLES)[1:]
    return numpy.array([pump.charge_per_cycle(table[:, 0], table[:, 1 + k], edges, PERIOD, LEAD).mean()
                        for k in range(len(OFFSETS_PS))])


def lock(corner, band, vctrl, offset):
    """Lock run with fb offset after ref: vctrl ripple at fref, switch pulses, reset delay and net charge."""
    bits = {f"b{bit}": f"{level:.4g}" for bit, level in enumerate(ring.band_levels(corner, band))}
    text = spice.fill("benches/pump/lock.sp", **clocks(corner, LOCK_CYCLES), **bits, vctrl=f"{vctrl:.4f}",
                      fb_delay=f"{START + offset:.6e}")
    folder = corner.folder / "lock"
    spice.run(text, folder, "lock")
    table = spice.wrdata(folder / "lock.txt", 8)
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
    low, high = pump.window(vctrl, up, down, tracking, vmid)
    mismatch = pump.mismatch_pct(up, down)
    spice.figure("current_mismatch_pct", abs(pump.worst_over(vctrl, mismatch, bottom, top)))
    spice.figure("tracking_mv", abs(pump.worst_over(vctrl, tracking, bottom, top)) * 1e3)
    spice.figure("window_low_v", low)
    spice.figure("window_high_v", high)
    spice.figure("window_ok", int(low <= bottom and top <= high))

    # ring gain at the operating point
    band, operating = ring.preset(corner, corner.folder / "ring")
    points = [(band, operating - KVCO_STEP, 400e6), (band, operating + KVCO_STEP, 400e6)]
    slow, fast = ring.run_points(corner, corner.folder / "ring", points, tag="kvco")
    kvco = (fast["hz"] - slow["hz"]) / (2 * KVCO_STEP)
    spice.figure("preset_band", band)
    spice.figure("operating_vctrl_v", operating)
    spice.figure("kvco_mhz_per_v", kvco / 1e6)

    # lock at the operating point: fb where the pump moves no net charge
    offsets = numpy.array(OFFSETS_PS) * 1e-12
    offset = pump.zero_charge_offset(offsets, charges(corner, "charge_operating", operating), OFFSET_LIMIT)
    locked = lock(corner, band, operating, offset)
    spice.figure("lock_offset_ps", offset * 1e12)
    spice.figure("lock_net_charge_fc", locked["net"] * 1e15)
    spice.figure("ripple_mv", locked["ripple"] * 1e3)
    spice.figure("spur_dbc", pump.spur_dbc(kvco, locked["ripple"], FREF))
    spice.figure("pulse_min_ps", locked["pulse"] * 1e12)
    spice.figure("reset_delay_ps", locked["reset"] * 1e12)

    # dead zone at both window ends
    zones = []
    for name, end in (("charge_bottom", bottom), ("charge_top", top)):
        current = 0.5 * (pump.at(vctrl, up, end) + pump.at(vctrl, down, end))
        zones.append(pump.dead_zone(offsets, charges(corner, name, end), current))
    spice.figure("dead_zone_ps", max(zones) * 1e12)

    # C1 plate in hold
    spice.figure("plate_settle_us", max(plates(corner, bottom, top)) * 1e6)
    spice.figure("cpu_minutes", spice.children_cpu_seconds() / 60)


if __name__ == "__main__":
    spice.bench("pump", main)
