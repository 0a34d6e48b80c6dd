import pathlib
import sys

import numpy

# signoff starts the bench from the project root without it on the module path
sys.path.insert(0, str(pathlib.Path(__file__).resolve().parents[1]))

from tick import model, ring, spice  # noqa: E402

TARGET_MHZ = 400
END_TEMPERATURES = (-40.0, 125.0)
BANDS = range(16)
COARSE_POINTS = 3
FINE_POINTS = 7
PUMP_MARGIN = 0.2
RAMP_MS = 10
LANE_STEP = 1 / 16
LANE_LAST = 15.999
LANE_EDGES = 64


def tuning(corner, folder):
    """Tuning rows (temperature, band, vctrl, Hz): three points a band across the window at the corner's and
    both end temperatures, and seven on every band that reaches TARGET_MHZ in the window at any of them."""
    low, high = ring.window(corner)
    fine = numpy.linspace(low, high, FINE_POINTS)
    coarse = fine[::(FINE_POINTS - 1) // (COARSE_POINTS - 1)]
    temperatures = sorted({float(corner.temp), *END_TEMPERATURES})

    # the corner's own temperature runs on its header; ngspice's temp option sets the others
    def override(temperature):
        return None if temperature == corner.temp else temperature

    tables = {}
    for temperature in temperatures:
        tables[temperature] = ring.tuning(corner, folder / f"coarse_{temperature:g}", BANDS, coarse,
                                          override(temperature))
    lockable = sorted({band for table in tables.values() for band in BANDS
                       if table[band, 0] <= TARGET_MHZ <= table[band, -1]})
    if not lockable:
        raise spice.SimulationError(f"no band reaches {TARGET_MHZ} MHz inside the window at any temperature")

    rows = []
    for temperature in temperatures:
        table = tables[temperature]
        extra = [(band, vctrl, numpy.interp(vctrl, coarse, table[band]) * 1e6)
                 for band in lockable for vctrl in fine if not numpy.any(numpy.isclose(vctrl, coarse))]
        results = ring.run_points(corner, folder / f"fine_{temperature:g}", extra, override(temperature), tag="fine")
        rows += [(temperature, band, vctrl, table[band, k] * 1e6) for band in BANDS for k, vctrl in enumerate(coarse)]
        rows += [(temperature, result["band"], result["vctrl"], result["hz"]) for result in results]
    return rows, lockable


def blocks(corner):
    """Every figure of the parameter file, from runs made here at this corner."""
    folder = corner.folder
    low, high = ring.window(corner)
    rows, _ = tuning(corner, folder / "tuning")
    currents, vmid = model.pump_table(corner, folder / "pump", low - PUMP_MARGIN, high + PUMP_MARGIN)
    resistance, c1, c2 = model.filter_values(corner, folder / "filter", vmid)
    pulse, reset_delay = model.pfd_figures(corner, folder / "pfd", vmid)
    divider_delay = model.divider_delay(corner, folder / "divider")
    select, interlock = model.lane_delays(corner, folder / "lane")
    return {"vdd": corner.vdd, "temperature": corner.temp, "vmid": vmid, "window": (low, high),
            "resistor": resistance, "c1": c1, "c2": c2, "pfd_pulse": pulse, "pfd_reset_delay": reset_delay,
            "divider_delay": divider_delay, "lane_select_delay": select, "lane_interlock_delay": interlock,
            "pump": currents, "tuning": rows}


def lane_freqs():
    steps = int(numpy.floor((LANE_LAST - 7.5) / LANE_STEP + 1e-9))
    return [7.5 + k * LANE_STEP for k in range(steps + 1)] + [LANE_LAST]


def main():
    corner = spice.Corner()
    cpu_before = spice.children_cpu_seconds()

    parameters = blocks(corner)
    path = corner.folder / "parameters.txt"
    parameters = model.write(path, parameters, [f"written by the model bench at {corner.name} from its own runs"])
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
        spice.figure("lock_time_us", locked["lock_time_us"])
        fc, margin = model.loop_figures(parameters, int(locked["band"]), locked["vctrl_final"])
        spice.figure("fc_mhz", fc / 1e6)
        spice.figure("phase_margin_deg", margin)
    else:
        print("model: the lock case did not lock, so lock_time_us, fc_mhz and phase_margin_deg are not printed",
              file=sys.stderr)

    # temperature ramps both ways
    ramps = [model.run(binary, path, case, folder, [("ramp_ms", RAMP_MS)]) for case in ("ramp_up", "ramp_down")]
    for name in ("band_changes", "lol_flags", "cycle_slips"):
        spice.figure(f"ramp_{name}", sum(ramp[name] for ramp in ramps))
    spice.figure("ramp_vctrl_min", min(ramp["vctrl_min"] for ramp in ramps))
    spice.figure("ramp_vctrl_max", max(ramp["vctrl_max"] for ramp in ramps))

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
