import pathlib
import sys

# started from the project root without it on the module path
sys.path.insert(0, str(pathlib.Path(__file__).resolve().parents[2]))

import numpy  # noqa: E402

from tick import pump, ring, spice  # noqa: E402

STEP = 0.005
HOLD_TIME = 1e-6


def fill(template, corner, **values):
    return spice.fill(template, corner=corner.name, **corner.includes(), vdd=corner.vdd, **values)


def sweep_deck(corner):
    """Three pumps on one bias: idle, up held on, down held on, with vctrl swept as a dc point."""
    return fill("benches/blocks/charge_pump_sweep.sp", corner, stop=f"{corner.vdd - 0.05:.3f}", step=STEP)


def hold_deck(corner, start):
    """The pump in hold on the loop filter, from vctrl = start, for HOLD_TIME."""
    return fill("benches/blocks/charge_pump_hold.sp", corner, start=f"{start:.3f}", stop=f"{HOLD_TIME * 1e9:.0f}n")


def main():
    corner = spice.Corner()
    folder = corner.folder
    bottom, top = ring.window(corner)

    # currents and tracking against vctrl
    spice.run(sweep_deck(corner), folder, "sweep")
    table = spice.wrdata(folder / "sweep.txt", 5)
    vctrl = table[:, 0]
    up = -table[:, 1]
    down = table[:, 2]
    tracking = table[:, 3] - vctrl
    vmid = float(numpy.median(table[:, 4]))
    numpy.savetxt(folder / "currents.txt", numpy.column_stack([vctrl, up, down, tracking]),
                  header="vctrl_v up_a down_a tracking_v", fmt="%.6g")

    low, high = pump.window(vctrl, up, down, tracking, vmid)
    mismatch = pump.mismatch_pct(up, down)
    spice.figure("vmid_v", vmid)
    spice.figure("icp_up_ua", pump.at(vctrl, up, vmid) * 1e6)
    spice.figure("icp_down_ua", pump.at(vctrl, down, vmid) * 1e6)
    spice.figure("window_low_v", low)
    spice.figure("window_high_v", high)
    spice.figure("current_mismatch_pct", abs(pump.worst_over(vctrl, mismatch, bottom, top)))
    spice.figure("tracking_mv", abs(pump.worst_over(vctrl, tracking, bottom, top)) * 1e3)
    spice.figure("pump_ua", pump.at(vctrl, table[:, 5], vmid) * 1e6)

    # hold from both ends of the window, judged at the C1 plate because the amplifier forces vctrl itself
    errors = []
    for name, start in (("hold_low", bottom), ("hold_high", top)):
        spice.run(hold_deck(corner, start), folder / name, "hold")
        run = spice.wrdata(folder / name / "hold.txt", 2)
        errors.append(abs(run[-1, 1] - run[-1, 2]))
    spice.figure("plate_error_mv", max(errors) * 1e3)
    spice.figure("cpu_minutes", spice.children_cpu_seconds() / 60)


if __name__ == "__main__":
    try:
        main()
    except (spice.SimulationError, ValueError) as error:
        print(f"charge_pump: {error}", file=sys.stderr)
        sys.exit(1)
