"""Open-loop bench of the vco and bias: tuning table, lock-band slopes, drift, start-up, bias settling and
supply pushing.

Every ring run starts from the nodesets of one operating point a temperature (tick.ring.start). Without them a
point spent 1,507 iterations of gmin stepping at ss_1v14_125c, and at -40 C on the slow models no stepping method
found an operating point. The start-up cases keep 50 steps a cycle, because at 25 every frequency read 2.4 to 6%
under the tuning table at ss_1v14_125c and failed the 2% test.
"""

import pathlib
import sys

import numpy

# signoff starts the bench from the project root without it on the module path
sys.path.insert(0, str(pathlib.Path(__file__).resolve().parents[1]))

from tick import measure, ring, spice  # noqa: E402

BANDS = range(16)
TARGET_MHZ = 400
LOCK_POINTS = 7
VCTRL_NAMES = ("bottom", "vmid", "top")
COLD = -40
HOT = 125


def main():
    corner = spice.Corner()
    folder = corner.folder

    # every band at the window ends and centre
    bottom, top = ring.window(corner)
    centre = ring.vmid(corner, folder)
    vctrls = [bottom, centre, top]
    table, records = ring.tuning_records(corner, folder, BANDS, vctrls)
    ring.write_table(folder / "tuning.txt", corner, vctrls, table)
    spice.figure("f_low_mhz", measure.f_low(table))
    spice.figure("f_high_mhz", measure.f_high(table))
    spice.figure("overlap_min_mhz", measure.overlap_min(table))

    # the band search's highest count, band 15 at vmid
    spice.figure("f_search_high_mhz", table[BANDS[-1], 1])

    # local slopes on the bands that can lock, over evenly spaced points
    lock = ring.lock_bands(table, TARGET_MHZ)
    dense = list(numpy.linspace(bottom, top, LOCK_POINTS))
    inner = dense[1:-1]
    points = [(band, vctrl, 1e6 * numpy.interp(vctrl, vctrls, table[band])) for band in lock for vctrl in inner]
    results = ring.run_points(corner, folder / "lock", points, tag="lock")
    slopes = numpy.zeros((len(lock), LOCK_POINTS))
    for row, band in enumerate(lock):
        middle = [result["hz"] / 1e6 for result in results[row * len(inner):(row + 1) * len(inner)]]
        slopes[row] = [table[band, 0], *middle, table[band, -1]]
        records.update({(band, result["vctrl"]): result for result in results[row * len(inner):(row + 1) * len(inner)]})
    ring.write_table(folder / "lock_bands.txt", corner, dense, slopes, lock)
    spice.figure("lock_band_low", lock[0])
    spice.figure("lock_band_high", lock[-1])
    spice.figure("kvco_min_mhz_per_v", measure.kvco_min(dense, slopes))
    spice.figure("kvco_max_mhz_per_v", measure.kvco_max(dense, slopes))

    # drift of the preset band at vmid
    preset = ring.nearest_band(dict(zip(BANDS, table[:, 1])), TARGET_MHZ)
    point = [(preset, centre, table[preset, 1] * 1e6)]
    cold = ring.run_points(corner, folder / "cold", point, temp=COLD)[0]["hz"]
    hot = ring.run_points(corner, folder / "hot", point, temp=HOT)[0]["hz"]
    spice.figure("drift_pct", measure.drift_pct(cold, hot))
    spice.figure("preset_band", preset)
    spice.figure("vmid_v", centre)

    # v-to-i tracking over the window
    spice.figure("vtoi_tracking_mv", ring.tracking(corner, folder / "tracking", preset, bottom, top))

    # start-up in the end bands and around the search's start band, at vmid and both window ends
    # The drive order alternates from case to case, so each drive starts both from the latched state and
    # from the hold that en low leaves on a running ring.
    failed = []
    start_cpu = spice.children_cpu_seconds()
    for row, band in enumerate(ring.START_BANDS):
        for column, vctrl in enumerate(vctrls):
            drives = ring.START_DRIVES[(row + column) % 2]
            starts = ring.startup(corner, folder / "startup", band, vctrl, table[band, column] * 1e6, drives,
                                  tag=f"band{band}_{VCTRL_NAMES[column]}")
            for pulse, (drive, ok) in enumerate(zip(drives, starts)):
                origin = "latched" if pulse == 0 else "hold"
                print(f"startup band {band} {VCTRL_NAMES[column]} {drive} from {origin}: {'runs' if ok else 'latched'}",
                      file=sys.stderr)
                if not ok:
                    failed.append((band, column, drive))
    spice.figure("startup_failed", len(failed))
    spice.figure("startup_ok", int(not failed))
    spice.figure("startup_cpu_minutes", (spice.children_cpu_seconds() - start_cpu) / 60)

    # bias and band current settled before pll_ctrl raises en
    settles = ring.bias_settle(corner, folder / "bias_start", (BANDS[-1], BANDS[0]), centre)
    for band, seconds in settles.items():
        spice.figure(f"bias_settle_band{band}_us", seconds * 1e6)
    wait = ring.enable_wait()
    settle, margin = ring.enable_margin(wait, settles)
    spice.figure("bias_settle_us", settle * 1e6)
    spice.figure("enable_wait_us", wait * 1e6)
    spice.figure("enable_margin_us", margin * 1e6)

    # supply power at 400 MHz in a lock band, the preset band when it is one
    power_band = preset if preset in lock else lock[0]
    measured = sorted((vctrl, result) for (row, vctrl), result in records.items() if row == power_band)
    hz = [result["hz"] / 1e6 for _, result in measured]
    spice.figure("ring_power_mw", ring.at_frequency(hz, [r["ring_a"] * corner.vdd * 1e3 for _, r in measured], TARGET_MHZ))
    spice.figure("bias_power_mw", ring.at_frequency(hz, [r["bias_a"] * corner.vdd * 1e3 for _, r in measured], TARGET_MHZ))

    # supply pushing where the preset band gives 400 MHz, read from the lock bands' table
    push_cpu = spice.children_cpu_seconds()
    if preset not in lock:
        raise spice.SimulationError(f"the preset band {preset} does not reach {TARGET_MHZ} MHz in the window")
    curve = slopes[lock.index(preset)]
    lock_vctrl = ring.lock_point(dense, curve, TARGET_MHZ)
    kvco = ring.local_slope(dense, curve, lock_vctrl)
    pushing = ring.supply_pushing(corner, folder / "pushing", preset, lock_vctrl, TARGET_MHZ * 1e6)
    for name, (fast, settled) in pushing.items():
        spice.figure(f"supply_pushing_{name}_mhz_per_v", fast)
        spice.figure(f"supply_pushing_settled_{name}_mhz_per_v", settled)
    worst = ring.worst_pushing({name: fast for name, (fast, _) in pushing.items()})
    spice.figure("lock_vctrl_v", lock_vctrl)
    spice.figure("kvco_at_lock_mhz_per_v", kvco)
    spice.figure("supply_pushing_mhz_per_v", pushing[worst][0])
    spice.figure("supply_pushing_settled_mhz_per_v", pushing[worst][1])
    spice.figure("supply_pushing_ratio", abs(pushing[worst][0]) / kvco)
    spice.figure("pushing_cpu_minutes", (spice.children_cpu_seconds() - push_cpu) / 60)
    spice.figure("cpu_minutes", spice.children_cpu_seconds() / 60)


if __name__ == "__main__":
    spice.bench("ring", main)
