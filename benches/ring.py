import pathlib
import sys

# signoff starts the bench from the project root without it on the module path
sys.path.insert(0, str(pathlib.Path(__file__).resolve().parents[1]))

from tick import measure, ring, spice  # noqa: E402

BANDS = range(16)
TARGET_MHZ = 400
COLD = -40
HOT = 125


def main():
    corner = spice.Corner()
    folder = corner.folder

    # tuning table over the window
    bottom, top = ring.window(corner)
    centre = ring.vmid(corner, folder)
    vctrls = [bottom, centre, top]
    table, records = ring.tuning_records(corner, folder, BANDS, vctrls)
    ring.write_table(folder / "tuning.txt", corner, vctrls, table)
    spice.figure("f_low_mhz", measure.f_low(table))
    spice.figure("f_high_mhz", measure.f_high(table))
    spice.figure("overlap_min_mhz", measure.overlap_min(table))
    spice.figure("kvco_min", measure.kvco_min(vctrls, table))
    spice.figure("kvco_max", measure.kvco_max(vctrls, table))

    # drift of the preset band at vmid
    band = ring.nearest_band(dict(zip(BANDS, table[:, 1])), TARGET_MHZ)
    point = [(band, centre, table[band, 1] * 1e6)]
    cold = ring.run_points(corner, folder / "cold", point, temp=COLD)[0]["hz"]
    hot = ring.run_points(corner, folder / "hot", point, temp=HOT)[0]["hz"]
    spice.figure("drift_pct", measure.drift_pct(cold, hot))
    spice.figure("kvco_preset_min", measure.kvco_min(vctrls, table[band:band + 1]))
    spice.figure("kvco_preset_max", measure.kvco_max(vctrls, table[band:band + 1]))

    # start from the latched state at both ends of the range: the override is weakest at the highest
    # current and the flush through the stages slowest at the lowest
    fast = ring.startup(corner, folder / "startup_fast", BANDS[-1], top, table[-1, -1] * 1e6)
    slow = ring.startup(corner, folder / "startup_slow", BANDS[0], bottom, table[0, 0] * 1e6)
    spice.figure("startup_ok", fast * slow)

    # power at the preset band
    point = records[(band, centre)]
    spice.figure("ring_mw", point["ring_a"] * corner.vdd * 1e3)
    spice.figure("bias_mw", point["bias_a"] * corner.vdd * 1e3)
    spice.figure("preset_band", band)
    spice.figure("vmid_v", centre)
    spice.figure("cpu_minutes", spice.children_cpu_seconds() / 60)


if __name__ == "__main__":
    spice.bench("ring", main)
