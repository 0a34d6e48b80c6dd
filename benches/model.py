"""Blocks measured at the corner, and the real-number model's lock and temperature ramps on them.

The ramps' loop figures are left out when a ramp lost lock, slipped or changed band. A planted bias fault once
drove vctrl off its band's table there and stopped the bench, and a bench that stops gives its rows no value.
"""

import pathlib
import sys

import numpy

# signoff starts the bench from the project root without it on the module path
sys.path.insert(0, str(pathlib.Path(__file__).resolve().parents[1]))

from tick import measure, model, ring, ring_side, spice  # noqa: E402

TARGET_HZ = 400e6
END_TEMPERATURES = (-40.0, 125.0)
COARSE_POINTS = 3
FINE_POINTS = 7
SEARCH_GUARD = 0.02
FIRST_GUESS_HZ = 175e6
VCTRL_SHARE = 0.5
PUMP_MARGIN = 0.2
RAMP_MS = 10
LANE_STEP = 1 / 16
LANE_LAST = 15.999
LANE_EDGES = 64


class Tuning:
    """Ring frequencies measured at this corner, by (temperature, band), with the corner's own
    temperature on its header and ngspice's temp option for the others."""

    def __init__(self, corner, folder, vctrls, centre):
        self.corner, self.folder, self.vctrls, self.centre = corner, folder, vctrls, centre
        self.points = {}
        self.runs = 0

    def measure(self, temperature, wanted):
        """Run every (band, vctrl) of wanted not yet measured at temperature, in one deck."""
        known = {key: tuple(zip(*sorted(values.items()))) for key, values in self.points.items()}
        points = [(band, vctrl, model.frequency_guess(known, temperature, band, vctrl, self.centre,
                                                      FIRST_GUESS_HZ, VCTRL_SHARE))
                  for band, vctrl in wanted if vctrl not in self.points.get((temperature, band), {})]
        if not points:
            return
        override = None if temperature == self.corner.temp else temperature
        self.runs += 1
        results = ring.run_points(self.corner, self.folder / f"{temperature:g}", points, override,
                                  tag=f"run{self.runs}")
        for result in results:
            self.points.setdefault((temperature, result["band"]), {})[result["vctrl"]] = result["hz"]

    def search(self, temperature, vmid):
        """Bands the search can end on at temperature, measuring three points on each band it counts."""
        def frequencies(bands):
            self.measure(temperature, [(band, vctrl) for band in bands for vctrl in self.vctrls])
            return {band: self.at(temperature, band, vmid) for band in bands}

        return model.search_bands(frequencies, TARGET_HZ, SEARCH_GUARD)

    def at(self, temperature, band, vctrl):
        vctrls, hertz = zip(*sorted(self.points[temperature, band].items()))
        return float(numpy.interp(vctrl, vctrls, hertz))

    def rows(self):
        return [(temperature, band, vctrl, hz) for (temperature, band), values in sorted(self.points.items())
                for vctrl, hz in sorted(values.items())]


def tuning(corner, folder, vmid):
    """Tuning rows (temperature, band, vctrl, Hz) and the bands the search can end on at the corner's
    temperature.

    Only what the model's runs read is measured. At the corner's and both end temperatures the bands
    that the search counts get three points across the window, followed trial by trial. The bands it can
    end on at any of them get three points at every temperature, because a ramp carries its band across
    the range, and those at the corner's temperature get seven, into which blocks() merges the ring-side
    points where lock and the loop figures are taken.
    """
    low, high = ring.window(corner)
    fine = numpy.linspace(low, high, FINE_POINTS)
    coarse = fine[::(FINE_POINTS - 1) // (COARSE_POINTS - 1)]
    table = Tuning(corner, folder, coarse, (low + high) / 2)
    temperatures = [float(corner.temp)] + [value for value in END_TEMPERATURES if value != corner.temp]

    ends = {temperature: table.search(temperature, vmid) for temperature in temperatures}
    locking = sorted({band for bands in ends.values() for band in bands})
    for temperature in temperatures:
        vctrls = fine if temperature == corner.temp else coarse
        table.measure(temperature, [(band, vctrl) for band in locking for vctrl in coarse]
                      + [(band, vctrl) for band in ends[temperature] for vctrl in vctrls])
    return table.rows(), ends[float(corner.temp)]


def lock_vctrl(rows, temperature, band, low, high):
    """vctrl where the band's measured points give TARGET_HZ at temperature, held inside the window."""
    points = sorted((vctrl, hz) for row_temperature, row_band, vctrl, hz in rows
                    if row_temperature == temperature and row_band == band)
    if len(points) < 2:
        raise ValueError(f"band {band} has {len(points)} tuning points at {temperature:g} C, at least 2 needed")
    vctrls, hertz = (numpy.array(values) for values in zip(*points))
    if numpy.any(numpy.diff(hertz) <= 0):
        raise ValueError(f"band {band} does not speed up with vctrl at {temperature:g} C")
    return float(numpy.clip(numpy.interp(TARGET_HZ, hertz, vctrls), low, high))


def table_hz(rows, temperature, band, vctrl):
    """Frequency that the band's rows give at vctrl and temperature, interpolated as the model does."""
    points = sorted((row_vctrl, hz) for row_temperature, row_band, row_vctrl, hz in rows
                    if row_temperature == temperature and row_band == band)
    if len(points) < 2:
        raise ValueError(f"band {band} has {len(points)} tuning points at {temperature:g} C, at least 2 needed")
    vctrls, hertz = zip(*points)
    return float(numpy.interp(vctrl, vctrls, hertz))


def merge_ring_side(rows, temperature, band, vctrls, frequencies):
    """Tuning rows with one band's ring-side points at temperature in place of its own points near them.

    A point of the band's own that lies within RING_SPAN of the ring-side points is left out. Its deck
    reads the ring up to 0.3% off the ring side's (ss_1v14_125c), and so short a segment would take its
    slope from that difference.
    """
    vctrls = measure._edges("ring-side vctrls", vctrls, 3)
    frequencies = measure._vector("ring-side frequencies", frequencies, 3)
    if frequencies.size != vctrls.size:
        raise ValueError(f"{vctrls.size} ring-side vctrls and {frequencies.size} frequencies")
    if numpy.any(frequencies <= 0) or numpy.any(numpy.diff(frequencies) <= 0):
        raise ValueError(f"band {band}'s ring-side points do not speed up with vctrl")
    low, high = vctrls[0] - ring_side.RING_SPAN, vctrls[-1] + ring_side.RING_SPAN
    kept = [row for row in rows if not (row[0] == temperature and row[1] == band and low < row[2] < high)]
    return sorted(kept + [(temperature, band, float(vctrl), float(hz)) for vctrl, hz in zip(vctrls, frequencies)])


def ring_side_tables(corner, rows, lock_bands, low, high):
    """Start vctrl and ring-side points of each band the search can end on, from its own rows' 400 MHz
    point, with the loop bench's code and step control, by band."""
    tables = {}
    for band in lock_bands:
        preset = lock_vctrl(rows, corner.temp, band, low, high)
        tables[band] = ring_side.lock_table(corner, band, preset, f"ring_side_{band}")
    return tables


def blocks(corner):
    """Every figure of the parameter file, from runs made here at this corner."""
    folder = corner.folder
    low, high = ring.window(corner)
    currents, vmid = model.pump_table(corner, folder / "pump", low - PUMP_MARGIN, high + PUMP_MARGIN)
    rows, lock_bands = tuning(corner, folder / "tuning", vmid)
    resistance, c1, c2 = model.filter_values(corner, folder / "filter", vmid)

    # lock bands on the loop's ring side
    cpu_before = spice.children_cpu_seconds()
    tables = ring_side_tables(corner, rows, lock_bands, low, high)
    spice.figure("ring_side_cpu_minutes", (spice.children_cpu_seconds() - cpu_before) / 60)
    at, vctrls, frequencies = tables[lock_bands[0]]
    spice.figure("start_vctrl", at)
    spice.figure("start_table_mhz", frequencies[1] / 1e6)
    coarse = table_hz(rows, corner.temp, lock_bands[0], at)
    spice.figure("coarse_table_offset_ppm", 1e6 * (coarse / frequencies[1] - 1))
    for band, (_, vctrls, frequencies) in tables.items():
        rows = merge_ring_side(rows, corner.temp, band, vctrls, frequencies)

    # pfd and pump charge at the start vctrl, so the pump's charge is taken beyond the file's own pulse
    cpu_before = spice.children_cpu_seconds()
    pulse, reset_delay, switching = ring_side.switching(corner, folder / "pfd", at, currents)
    spice.figure("switch_charge_cpu_minutes", (spice.children_cpu_seconds() - cpu_before) / 60)

    divider_delay = model.divider_delay(corner, folder / "divider")
    # The lag halves between 0.59 and 0.625 V at tt_1v20_25c, so it is taken where the lock band gives 400 MHz.
    # It is run under the ring side's step cap, because 50 ps, exactly 50 steps a cycle, read 8.16 and
    # 10.07 ns at 0.6516 and 0.6524 V there, against 8.96 and 8.54 ns under the ring side's cap.
    tuning_delay = model.tuning_delay(corner, folder / "tuning_step", lock_bands[0], at, ring_side.MAXSTEP)
    spice.figure("tuning_delay_vctrl", at)
    spice.figure("tuning_delay_ns", tuning_delay * 1e9)
    select, interlock = model.lane_delays(corner, folder / "lane")
    return {"vdd": corner.vdd, "temperature": corner.temp, "vmid": vmid, "window": (low, high),
            "resistor": resistance, "c1": c1, "c2": c2, "pfd_pulse": pulse, "pfd_reset_delay": reset_delay,
            "divider_delay": divider_delay, "tuning_delay": tuning_delay, "lane_select_delay": select, "lane_interlock_delay": interlock,
            "pump_switch_charge": switching, "pump": currents, "tuning": rows}, lock_bands


def lane_freqs():
    steps = int(numpy.floor((LANE_LAST - 7.5) / LANE_STEP + 1e-9))
    return [7.5 + k * LANE_STEP for k in range(steps + 1)] + [LANE_LAST]


def main():
    corner = spice.Corner()
    cpu_before = spice.children_cpu_seconds()

    parameters, lock_bands = blocks(corner)
    path = corner.folder / "parameters.txt"
    parameters = model.write(path, parameters, [f"written by the model bench at {corner.name} from its own runs"])
    if "pump_switch_charge" not in parameters:
        raise ValueError("the parameter file has no pump_switch_charge")
    spice.figure("tuning_points", len(parameters["tuning"]))
    spice.figure("block_cpu_minutes", (spice.children_cpu_seconds() - cpu_before) / 60)
    binary = model.build(corner.folder / "build")
    folder = corner.folder / "runs"
    folder.mkdir(exist_ok=True)

    # lock from reset release
    locked = model.run(binary, path, "lock", folder)
    for name in ("lock_time_us", "band", "locked", "cal_fail", "vctrl_final"):
        if name not in locked:
            raise ValueError(f"the lock case printed no {name}")
    spice.figure("model_locked", locked["locked"])
    spice.figure("model_band", locked["band"])
    spice.figure("model_vctrl_final", locked["vctrl_final"])
    if locked["locked"] == 1 and locked["cal_fail"] == 0:
        if int(locked["band"]) not in lock_bands:
            raise ValueError(f"the model locked in band {locked['band']:g}, which has no ring-side points, "
                             f"while the search was expected to end on band {lock_bands}")
        spice.figure("lock_time_us", locked["lock_time_us"])
        fc, margin = model.loop_figures(parameters, int(locked["band"]), locked["vctrl_final"])
        spice.figure("fc_mhz", fc / 1e6)
        spice.figure("phase_margin_deg", margin)
    else:
        print("model: the lock case did not lock, so lock_time_us, fc_mhz and phase_margin_deg are not printed",
              file=sys.stderr)

    # temperature ramps both ways
    ramps = [model.run(binary, path, case, folder, [("ramp_ms", RAMP_MS)], folder / f"{case}.txt")
             for case in ("ramp_up", "ramp_down")]
    for name in ("band_changes", "lol_flags", "cycle_slips"):
        spice.figure(f"ramp_{name}", sum(ramp[name] for ramp in ramps))
    vctrl_min = min(ramp["vctrl_min"] for ramp in ramps)
    vctrl_max = max(ramp["vctrl_max"] for ramp in ramps)
    spice.figure("ramp_vctrl_min", vctrl_min)
    spice.figure("ramp_vctrl_max", vctrl_max)

    # loop figures wherever the ramps went, from the model's own tables
    # A ramp that lost lock or changed band leaves the tables, where the model's ring has no gain, and its
    # rows fail already.
    if any(ramp[name] > 0 for ramp in ramps for name in ("band_changes", "lol_flags", "cycle_slips")):
        print("model: a ramp lost lock or changed band, so the loop figures over the ramps are not printed",
              file=sys.stderr)
    else:
        visited = [numpy.concatenate(columns) for columns in zip(*(model.ramp_trace(folder / f"{case}.txt")
                                                                   for case in ("ramp_up", "ramp_down")))]
        fc_min, fc_max, margin_min = model.ramp_loop_figures(parameters, *visited)
        spice.figure("ramp_fc_min_mhz", fc_min / 1e6)
        spice.figure("ramp_fc_max_mhz", fc_max / 1e6)
        spice.figure("ramp_margin_min_deg", margin_min)
        spare_low, spare_high = model.window_spare_pct(parameters["window"], vctrl_min, vctrl_max)
        spice.figure("ramp_spare_low_pct", spare_low)
        spice.figure("ramp_spare_high_pct", spare_high)

    # lane sweep
    misplaced = 0
    for index, freq in enumerate(lane_freqs()):
        trace = folder / f"lane_{index}.txt"
        model.run(binary, path, "lane", folder, [("freq", f"{freq:.6f}"), ("phase", 0), ("edges", LANE_EDGES)], trace)
        misplaced += model.lane_misplaced(trace, freq, 0)
    spice.figure("lane_misplaced_edges", misplaced)
    spice.figure("cpu_minutes", (spice.children_cpu_seconds() - cpu_before) / 60)
    return 0


if __name__ == "__main__":
    spice.bench("model", main)
