"""The loop's ring side and pump charge, measured alike by the loop and model benches."""

from tick import measure, model, ring, spice

TARGET_MHZ = 400
EDGE = 100e-12

# Fifty steps and a golden fraction a ring cycle at 400 MHz. The time points then slide across the ring's
# edges from cycle to cycle, so the few ps by which they move an edge average out within a few cycles
# instead of holding a ring that runs in step with them off its frequency. The decks' loose trtol lets
# every step reach the cap.
MAXSTEP = 1e-6 / TARGET_MHZ / (50 + (3 - 5 ** 0.5) / 2)

# The ring runs free at the start vctrl, with the divider in reset, before the phase step. Its bias and
# v-to-i settle within about 30 ns of en at ss_1v14_125c, and the ring-side points and the start offset
# are read over the same window after that. The band filter goes on drifting for microseconds.
ENABLE_AT = 4e-9
RING_SETTLE = 40e-9
RING_WINDOW = 60e-9
LEAD_WINDOW = (ENABLE_AT + RING_SETTLE, ENABLE_AT + RING_SETTLE + RING_WINDOW)
# the divider's first edge comes eight ring cycles after it leaves reset, so after the window
RELEASE_AT = LEAD_WINDOW[1] - 10e-9

RING_SPAN = 0.03


def band_bits(band):
    return {f"bit{i}": band >> i & 1 for i in range(4)}


def lead_in():
    """Placeholders of the divider's reset release and the ring's enable, which the loop and its ring-side
    deck share."""
    return {"release_start": f"{RELEASE_AT:.6g}", "release_end": f"{RELEASE_AT + EDGE:.6g}",
            "enable_start": f"{ENABLE_AT:.4g}", "enable_end": f"{ENABLE_AT + EDGE:.4g}"}


def ring_points(corner, band, vctrls, maxstep, name="ring_points"):
    """Ring frequency (Hz) at each vctrl of one band over the free run's window, in the loop's ring-side deck
    with the whole run's enable, divider release, step control and deck options."""
    folder = corner.folder / name

    def deck(nodesets, analyses):
        return spice.fill("benches/loop/ring_tuning.sp", corner=corner.name, **corner.includes(),
                          vdd=f"{corner.vdd:.4g}", vctrl=f"{vctrls[0]:.6g}", **band_bits(band),
                          **lead_in(), nodesets=nodesets, analyses="\n".join(analyses))

    middle = vctrls[len(vctrls) // 2]
    log = spice.run(deck("", [f"alter vvctrl dc={middle:.6g}", "op", "print all"]), folder, "ring_op", 10)
    voltages = {node: value for node, value in ring.node_voltages(log).items() if node != "vctrl"}
    nodesets = spice.nodesets(voltages)
    lines = []
    for index, vctrl in enumerate(vctrls):
        lines += [f"alter vvctrl dc={vctrl:.6g}", f"tran 10p {LEAD_WINDOW[1] + 1e-9:.6g} 0 {maxstep:.4g}",
                  f"wrdata ring_{index}.txt v(ph0)"]
    spice.run(deck(nodesets, lines), folder, name, 30)
    frequencies = []
    for index, vctrl in enumerate(vctrls):
        time, ph0 = spice.wrdata(folder / f"ring_{index}.txt", 1).T
        try:
            frequencies.append(measure.ring_frequency(time, ph0, corner.vdd / 2, *LEAD_WINDOW,
                                                      hysteresis=0.1 * corner.vdd))
        except ValueError as error:
            raise spice.SimulationError(f"ring at vctrl {vctrl:.4g} V: {error}") from None
    return frequencies


def start_vctrl(corner, band, preset, name="ring_start"):
    """vctrl where the loop's ring side gives the target over the free run's window, by a straight line
    through the preset and a point RING_SPAN above it.

    10 mV above the preset the ring runs near 403 MHz, exactly fifty time steps a cycle, where
    ring_frequency can't take the step's share out, so the second point lies as far out as the table's.
    """
    vctrls = [preset, preset + RING_SPAN]
    low, high = ring_points(corner, band, vctrls, MAXSTEP, name)
    if not high > low:
        raise spice.SimulationError(f"band {band} does not speed up with vctrl above {preset:.4g} V")
    return float(preset + (TARGET_MHZ * 1e6 - low) * RING_SPAN / (high - low))


def lock_table(corner, band, preset, prefix="ring"):
    """Start vctrl of one band from its preset, and the ring-side table at it and RING_SPAN each side, as
    (start vctrl, vctrls, frequencies in Hz), all under MAXSTEP over the free run's window."""
    vctrl = start_vctrl(corner, band, preset, f"{prefix}_start")
    vctrls = [vctrl - RING_SPAN, vctrl, vctrl + RING_SPAN]
    frequencies = ring_points(corner, band, vctrls, MAXSTEP, f"{prefix}_points")
    if len(frequencies) != len(vctrls):
        raise spice.SimulationError(f"band {band}: {len(frequencies)} ring-side points, {len(vctrls)} expected")
    return vctrl, vctrls, frequencies


def switching(corner, folder, vctrl, currents):
    """The pfd's shortest pulse and reset delay at vctrl, and the pump's switching charge a comparison
    beyond its dc currents over that pulse, as (pulse, reset delay, charge).

    The charge is taken beyond the same pulse that the model's pfd then gives the pump, so a file must
    carry the pulse measured here.
    """
    pulse, reset_delay = model.pfd_figures(corner, folder, vctrl)
    charge = model.pump_switch_charge(corner, folder / "pump_charge", vctrl, currents, pulse)
    spice.figure("pump_switch_charge_fc", charge * 1e15)
    return pulse, reset_delay, charge
