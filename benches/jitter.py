"""Random jitter of the loop, estimated from the ring's simulated impulse sensitivity, its devices' noise and the
loop's transfer.

The held ring keeps en high, so the band filter's bypass is off as it is while the ring runs. With en low the
noise run read the unfiltered band reference, -87.4 dBc/Hz at 1 MHz at tt_1v20_25c against about -98.
"""

import pathlib
import re
import sys

import numpy

# signoff starts the bench from the project root without it on the module path
sys.path.insert(0, str(pathlib.Path(__file__).resolve().parents[1]))

from noise import fits, isf, jitter, netlist, raw, sources  # noqa: E402
from noise.loop import Loop  # noqa: E402
from tick import measure, pump, ring, spice  # noqa: E402

TARGET_MHZ = 400
REFERENCE = 25e6
DIVIDE = 16
GATES = ("ps", "ns")
LABELS = ("bias reference", "mirror chain", "V-to-I", "band DAC", "ring stages", "other")

# sensitivity runs
# the injection and the vctrl step move the ring by 1 to 5%, far above the 0.1% that the step grid leaves on a
# single edge at 50 steps a cycle. The last run only places the kicks, for which the period at the kick run's
# step after four edges, 0.03% from its settled value, will do.
EDGE = 80e-12
ENABLE_AT = 0.3e-9
SENSE_STEPS = 50
SKIP_EDGES = 5
SENSE_CYCLES = 5
FINE_SKIP_EDGES = 4
FINE_CYCLES = 2
INJECTION_SHARE = 0.05
VCTRL_STEP = 0.03

# impulse sensitivity
# kicks come in pairs of opposite charge at one phase, because each corner of the kick source restarts the
# integration and moves the edges by up to 0.3 ps whatever the charge. Falling edges are fitted
# too, and the ring settles within 0.3 of a cycle, so a kick a cycle after the last still has a settled
# edge between them at any duty cycle from 0.3 to 0.7. At 100 steps a cycle the edges scatter by 1 ps, as
# much as a kick moves them, so the kick run keeps 200.
# 12 pairs read the sensitivity's rms 12% (tt) and 32% (ss) below 16, as its lobes are under a tenth of a cycle wide
KICK_PAIRS = 16
KICK_SPACING = 1
KICK_CHARGE = 2e-15
KICK_HALF_WIDTH = 1 / 40
KICK_STEPS = 200
FIRST_KICK_CYCLES = 8
FIT_LEAD_CYCLES = 2.5
SETTLE_CYCLES = 0.3
CYCLE_POINTS = 200
OPERATING_POINT = ("sid", "sfl", "ids", "gm", "gmb", "gds")
PHASE_LIMIT = 0.1

# noise analyses, reference and pfd
# the reference is taken at a stated floor, and the pfd's own noise is an assumed floor, not simulated
NOISE_SWEEP = "dec 10 1k 100meg"
GRID = numpy.logspace(3, 8, 251)
REFERENCE_FLOOR_DBC = -150
PFD_FLOOR_DBC = -160
PULSE_PERIOD = 10e-9
PULSE_CYCLES = 2
PULSE_START = 2e-9
PULSE_EDGE = 70e-12
# a 20 ps step cap reads the lock pulse 0.5% longer than a 10 ps one, in half the time
PULSE_STEP = 20e-12
FIT_BAND = (10e3, 50e6)

SAVED_SENSE = "v(ph0) v(xvco.ps) v(xvco.ns)"
VALUE = re.compile(r"^\s*(\S+)\s+=\s+(\S+)\s*$", re.MULTILINE)


def printed(log, names):
    """Values that ngspice printed as `name = value`, for each of names."""
    found = {match.group(1).lower(): match.group(2) for match in VALUE.finditer(log)}
    values = {}
    for name in names:
        try:
            values[name] = float(found[name.lower()])
        except (KeyError, ValueError):
            raise spice.SimulationError(f"ngspice printed no number for {name}") from None
    return values


def bits(corner, band):
    return {f"b{bit}": f"{level:.4g}" for bit, level in enumerate(ring.band_levels(corner, band))}


def held_deck(corner, band, vctrl, analyses, gain_ps=0.0, gain_ns=0.0):
    return spice.fill("benches/jitter/held_ring.sp", corner=corner.name, **corner.includes(), vdd=f"{corner.vdd:.4g}",
                      vctrl=f"{vctrl:.6g}", **bits(corner, band), gain_ps=f"{gain_ps:.6e}", gain_ns=f"{gain_ns:.6e}",
                      analyses="\n".join(analyses))


def ring_deck(corner, band, vctrl, node, kicks, analyses):
    return spice.fill("benches/jitter/ring_run.sp", corner=corner.name, **corner.includes(), tap_loads=ring.TAP_LOADS,
                      vdd=f"{corner.vdd:.4g}", vctrl=f"{vctrl:.6g}", **bits(corner, band), enable_at=f"{ENABLE_AT:.4g}",
                      edge=f"{EDGE:.4g}", stage_node=node, kicks=kicks,
                      nodesets=ring.start(corner, corner.folder / "preset"), analyses="\n".join(analyses))


def mirror_currents(corner, folder, vco, band, vctrl):
    """Drain currents of the diodes on each stage mirror gate, in A, from the held ring's operating point."""
    diodes = {gate: netlist.diodes(vco, gate) for gate in GATES}
    if not all(diodes.values()):
        raise spice.SimulationError(f"no diode on one of the mirror gates {GATES}")
    names = {gate: [netlist.device(f"xvco.{name}", vco.mos()[name][4]) for name in found]
             for gate, found in diodes.items()}
    vectors = [f"@{name}[ids]" for found in names.values() for name in found]
    log = spice.run(held_deck(corner, band, vctrl, ["op", "print " + " ".join(vectors)]), folder, "held_op")
    values = printed(log, vectors)
    return {gate: sum(abs(values[f"@{name}[ids]"]) for name in found) for gate, found in names.items()}


def sensitivity_runs(corner, folder, band, vctrl, node, injection, period):
    """Frequency and mean mirror gate voltages at the preset point, with extra current on each mirror gate
    and with vctrl raised by VCTRL_STEP, as one dict per run, and last the base point again at the kick
    run's step, whose frequency places the kicks."""
    sensed = (SENSE_STEPS, SKIP_EDGES, SENSE_CYCLES)
    settings = [(0, 0, vctrl, *sensed), (injection["ps"], 0, vctrl, *sensed), (0, injection["ns"], vctrl, *sensed),
                (0, 0, vctrl + VCTRL_STEP, *sensed), (0, 0, vctrl, KICK_STEPS, FINE_SKIP_EDGES, FINE_CYCLES)]
    lines = []
    for index, (sink, source, control, steps, skip, cycles) in enumerate(settings):
        step = period / steps
        stop = ENABLE_AT + (skip + cycles + 2) * period
        lines += [f"alter ips dc={sink:.6e}", f"alter ins dc={source:.6e}", f"alter vvctrl dc={control:.6g}",
                  f"tran {step:.4g} {stop:.4g} 0 {step:.4g}", f"wrdata sense_{index}.txt {SAVED_SENSE}"]
    spice.run(ring_deck(corner, band, vctrl, node, "0 0 1 0", lines), folder, "sense")

    results = []
    for index, (*_, skip, cycles) in enumerate(settings):
        table = spice.wrdata(folder / f"sense_{index}.txt", 3)
        time = table[:, 0]
        edges = measure.crossings(time, table[:, 1], corner.vdd / 2, "rise", hysteresis=0.1 * corner.vdd)
        used = edges[edges > ENABLE_AT][skip:skip + cycles + 1]
        if used.size < cycles + 1:
            raise spice.SimulationError(f"sensitivity run {index} gave {used.size} edges, {cycles + 1} needed")
        window = (time >= used[0]) & (time <= used[-1])
        span = time[window][-1] - time[window][0]
        means = [numpy.trapezoid(table[window, column], time[window]) / span for column in (2, 3)]
        results.append({"hz": cycles / (used[-1] - used[0]), "ps": means[0], "ns": means[1]})
    return results


def group_of(groups):
    """Group of a device in the noise run: its group in the ring cell, the bias reference for the bias
    block, and other for the bench's own devices."""
    def group(device):
        path = device.split(".")[1:-1]
        if len(path) == 2 and path[0] == "xvco":
            return groups[path[1]]
        if path[:1] == ["xbias"]:
            return "bias reference"
        return "other"
    return group


def current_noise(corner, folder, band, vctrl, gain_ps, gain_ns, groups):
    """Ring frequency noise (Hz^2/Hz) of the held ring's bias network, by device group, on the noise run's grid."""
    analyses = ["set filetype=ascii", f"noise v(frequency) vvctrl {NOISE_SWEEP} 1", "setplot noise1",
                "write held_noise.raw"]
    log = spice.run(held_deck(corner, band, vctrl, analyses, gain_ps, gain_ns), folder, "held_noise")
    if "Using SPARSE" not in log:
        raise spice.SimulationError("the noise run did not use the sparse solver, and KLU breaks .noise")
    vectors = raw.read(folder / "held_noise.raw")
    powers = fits.grouped(vectors, group_of(groups))
    return vectors["frequency"], {label: powers.get(label, numpy.zeros_like(vectors["frequency"])) for label in LABELS}


def kick_list(first, period):
    """Kick centres KICK_SPACING cycles apart, two at each of KICK_PAIRS phases that step once through the
    cycle, so every kick is followed by a settled edge."""
    count = numpy.arange(2 * KICK_PAIRS)
    return first + count * KICK_SPACING * period + (count // 2 + 0.5) / KICK_PAIRS * period


def pwl(kicks, period):
    """Triangular current pulses of KICK_CHARGE each, positive and negative in turn, as PWL pairs."""
    half = KICK_HALF_WIDTH * period
    peak = KICK_CHARGE / half
    pairs = [(0.0, 0.0)]
    for index, centre in enumerate(kicks):
        pairs += [(centre - half, 0.0), (centre, peak if index % 2 == 0 else -peak), (centre + half, 0.0)]
    return " ".join(f"{time:.6e} {value:.6e}" for time, value in pairs)


def kick_run(corner, folder, vco, band, vctrl, node, period):
    """One transient with KICK_PAIRS pairs of charge kicks into the stage node, saving ph0 and the noise, as the
    operating point gives it, of the stage's switching and starving devices. Returns (table, kick times, vector
    names)."""
    switching, starving = netlist.stage_devices(vco, node, GATES)
    devices = [netlist.device(f"xvco.{name}", t[4]) for name, t in {**switching, **starving}.items()]
    vectors = [f"@{device}[{item}]" for device in devices for item in OPERATING_POINT]
    kicks = kick_list(ENABLE_AT + FIRST_KICK_CYCLES * period, period)
    stop = isf.run_end(kicks, period, KICK_SPACING)
    step = period / KICK_STEPS
    lines = ["save v(ph0) " + " ".join(vectors), f"tran {step:.4g} {stop:.4g} 0 {step:.4g}",
             "wrdata kicks.txt v(ph0) " + " ".join(vectors)]
    spice.run(ring_deck(corner, band, vctrl, node, pwl(kicks, period), lines), folder, "kicks")
    return spice.wrdata(folder / "kicks.txt", 1 + len(vectors)), kicks, vectors


def switching_noise(vdd, vco, node, table, kicks, vectors, frequency, folder):
    """Free-running phase noise of the switching and starving devices through the impulse sensitivity.

    Returns (S_phi on frequency, rms h, mean h over rms h, the kicks' mean offset in s) for the whole ring.
    """
    switching, starving = netlist.stage_devices(vco, node, GATES)
    time = table[:, 0]
    period_guess = (kicks[1] - kicks[0]) / KICK_SPACING

    # impulse sensitivity, from edges after the start-up has settled
    edges, falling = (measure.crossings(time, table[:, 1], vdd / 2, edge, hysteresis=0.1 * vdd)
                      for edge in ("rise", "fall"))
    edges = edges[edges > kicks[0] - FIT_LEAD_CYCLES * period_guess]
    phase, shift, period, offset = isf.paired_sensitivity(edges, kicks, KICK_CHARGE, SETTLE_CYCLES, falling=falling)
    if numpy.max(numpy.abs(shift)) * KICK_CHARGE > PHASE_LIMIT:
        raise spice.SimulationError(f"a kick moved the phase by over {PHASE_LIMIT} rad, too far for a linear reading")
    _, h = isf.on_cycle(phase, shift, CYCLE_POINTS)
    numpy.savetxt(folder / "isf.txt", numpy.column_stack([phase, shift]), header="phase h_rad_per_coulomb", fmt="%.6e")

    # device noise over one cycle before the first kick, on the same phase grid
    _, start, _ = isf.kick_shifts(edges, kicks, SETTLE_CYCLES, falling)
    cycles = numpy.floor((kicks[0] - KICK_HALF_WIDTH * period - start) / period) - 1
    if cycles < 0:
        raise spice.SimulationError("no whole cycle before the first kick")
    column = {vector: 2 + k for k, vector in enumerate(vectors)}

    def wave(name, item):
        device = netlist.device(f"xvco.{name}", vco.mos()[name][4])
        values = table[:, column[f"@{device}[{item}]"]]
        return numpy.abs(isf.waveform_on_cycle(time, values, start + cycles * period, period, CYCLE_POINTS))

    # every node of the ring is taken alike
    nodes = len(netlist.ring_nodes(vco, GATES))
    total = numpy.zeros_like(frequency)

    # a switching device in series with a starving one passes g_starving / (g_starving + g_switching) of its
    # noise current, where g_switching = gm + gmb + gds is its conductance seen from its source. Against paired
    # kicks into the header and footer nodes at tt, this share reads the switching devices' jitter 0.7 ps low
    for name, (drain, _gate, source, *_rest) in switching.items():
        inner = source if drain == node else drain
        outer = sum(wave(other, "gds") for other, t in starving.items() if t[0] == inner)
        if isinstance(outer, int):
            passed = numpy.ones(CYCLE_POINTS)
        else:
            own = sum(wave(piece, "gm") + wave(piece, "gmb") + wave(piece, "gds")
                      for piece in netlist.parallel(switching, name))
            passed = outer / (outer + own)
        total += nodes * sources.from_impulse_sensitivity(frequency, h, wave(name, "sid") * passed**2,
                                                               wave(name, "sfl") * passed**2)

    # a starving device reaches the node with the share of its current that flows there, and feeds both
    # outputs of its stage, so its slow noise adds coherently over the two
    for name, (drain, *_rest) in starving.items():
        own = sum(wave(piece, "ids") for piece in netlist.parallel(starving, name))
        passed = sum(wave(other, "ids") for other, t in switching.items() if drain in (t[0], t[2]))
        share = numpy.clip(numpy.divide(passed, own, out=numpy.zeros_like(own), where=own > 1e-9), 0, 1)
        silent = numpy.zeros_like(share)
        total += nodes * sources.from_impulse_sensitivity(frequency, h, wave(name, "sid") * share**2, silent)
        total += 2 * nodes * sources.from_impulse_sensitivity(frequency, h, silent, wave(name, "sfl") * share**2)
    rms = float(numpy.sqrt(numpy.mean(h**2)))
    return total, rms, float(abs(numpy.mean(h)) / rms), offset


def pump_deck(corner, vctrl, analyses):
    return spice.fill("benches/jitter/pump.sp", corner=corner.name, **corner.includes(), vdd=f"{corner.vdd:.4g}",
                      vctrl=f"{vctrl:.6g}", start=f"{PULSE_START:.4e}", edge=f"{PULSE_EDGE:.3e}",
                      high=f"{PULSE_PERIOD / 2 - PULSE_EDGE:.4e}", period=f"{PULSE_PERIOD:.4e}",
                      analyses="\n".join(analyses))


def pump_runs(corner, folder, vctrl):
    """Pump current at the locked vctrl, the lock pulse width, the pump's current noise while both currents
    flow, and the filter's R, C1 and C2, from one deck."""
    # stop between clock edges, because a source corner at the stop time ends the run with a time step too small
    stop = PULSE_START + (PULSE_CYCLES - 0.25) * PULSE_PERIOD
    analyses = ["op", "print i(vup_meter) i(vdown_meter)",
                f"noise v(pump_current) vlocked {NOISE_SWEEP} 1", "setplot noise1", "write pump_noise.raw",
                "ac dec 20 1k 1g", "let zr = real(v(probe))", "let zi = imag(v(probe))", "wrdata filter.txt zr zi",
                f"tran 2p {stop:.4e} 0 {PULSE_STEP:.3g}", "wrdata pulse.txt v(up) v(up_b) v(dn) v(dn_b)"]
    log = spice.run(pump_deck(corner, vctrl, analyses), folder, "pump")
    if "Using SPARSE" not in log:
        raise spice.SimulationError("the pump's noise run did not use the sparse solver, and KLU breaks .noise")
    currents = printed(log, ["i(vup_meter)", "i(vdown_meter)"])
    up, down = -currents["i(vup_meter)"], currents["i(vdown_meter)"]
    if up <= 0 or down <= 0:
        raise spice.SimulationError(f"pump currents up {up:.3g} A and down {down:.3g} A are not both positive")

    vectors = raw.read(folder / "pump_noise.raw")
    pulse = spice.wrdata(folder / "pulse.txt", 4)
    time = pulse[:, 0]
    widths = []
    for positive, negative in ((1, 2), (3, 4)):
        found = pump.pulse_widths(time, pulse[:, positive] - pulse[:, negative], 0.0)
        if found.size != PULSE_CYCLES:
            raise spice.SimulationError(f"{found.size} lock pulses, {PULSE_CYCLES} expected")
        widths.append(float(numpy.median(found)))

    impedance = spice.wrdata(folder / "filter.txt", 2)
    inside = (impedance[:, 0] >= FIT_BAND[0]) & (impedance[:, 0] <= FIT_BAND[1])
    values = fits.filter_values(*impedance[inside].T)
    return (up + down) / 2, float(numpy.mean(widths)), vectors["frequency"], vectors["onoise_spectrum"] ** 2, values


def main():
    corner = spice.Corner()
    folder = corner.folder
    cpu_before = spice.children_cpu_seconds()
    circuits = netlist.parse(corner.netlist.read_text())
    if "vco" not in circuits:
        raise spice.SimulationError(f"{corner.netlist} has no vco")
    vco = circuits["vco"]
    node = netlist.stage_node(vco, "ph0", GATES)
    groups = netlist.groups(vco, GATES)

    # ring at 400 MHz
    band, vctrl = ring.printed_preset(corner, TARGET_MHZ)
    period = 1 / (TARGET_MHZ * 1e6)

    # ring frequency against the stage mirror gates and vctrl
    diodes = mirror_currents(corner, folder / "held", vco, band, vctrl)
    injection = {gate: INJECTION_SHARE * current for gate, current in diodes.items()}
    runs = sensitivity_runs(corner, folder / "sense", band, vctrl, node, injection, period)
    base, sink, source, tuned, fine = runs
    gain_ps, gain_ns = fits.gate_gains(*[(run["hz"], run["ps"], run["ns"]) for run in (base, sink, source)])
    per_sink = (sink["hz"] - base["hz"]) / injection["ps"]
    per_source = (source["hz"] - base["hz"]) / injection["ns"]
    kvco = (tuned["hz"] - base["hz"]) / VCTRL_STEP
    period = 1 / fine["hz"]
    spice.figure("ring_mhz", base["hz"] / 1e6)
    spice.figure("ring_fine_step_mhz", fine["hz"] / 1e6)
    spice.figure("kvco_mhz_per_v", kvco / 1e6)
    spice.figure("df_di_ps_mhz_per_ua", per_sink / 1e12)
    spice.figure("df_di_ns_mhz_per_ua", per_source / 1e12)

    # stage current noise of the held ring's bias network
    noise_frequency, powers = current_noise(corner, folder / "held", band, vctrl, gain_ps, gain_ns, groups)
    current = numpy.sum(list(powers.values()), axis=0)
    free = {label: sources.from_frequency_noise(GRID, jitter.resample(noise_frequency, power, GRID))
            for label, power in powers.items()}
    ring_current = sources.from_frequency_noise(GRID, jitter.resample(noise_frequency, current, GRID))
    at_1mhz = float(jitter.resample(noise_frequency, current, [1e6])[0])
    spice.figure("current_frequency_noise_hz_1mhz", numpy.sqrt(at_1mhz))
    spice.figure("current_noise_dbc_1mhz", float(jitter.dbc(at_1mhz / 1e12)))
    band_mask = (noise_frequency >= jitter.BAND[0]) & (noise_frequency <= jitter.BAND[1])
    spice.figure("flicker_corner_khz", fits.flicker_corner(noise_frequency[band_mask], current[band_mask]) / 1e3)

    # switching devices through the impulse sensitivity
    table, kicks, vectors = kick_run(corner, folder / "kicks", vco, band, vctrl, node, period)
    switching, isf_rms, isf_dc, offset = switching_noise(corner.vdd, vco, node, table, kicks, vectors, GRID,
                                                         folder / "kicks")
    spice.figure("isf_rms_rad_per_fc", isf_rms * 1e-15)
    spice.figure("isf_dc_ratio", isf_dc)
    spice.figure("kick_offset_ps", offset * 1e12)
    free_running = ring_current + switching
    spice.figure("free_running_dbc_1mhz", float(jitter.dbc(numpy.interp(6.0, numpy.log10(GRID), free_running))))

    # pump, pulse and filter
    icp, pulse, pump_frequency, pump_power, (resistance, c1, c2) = pump_runs(corner, folder / "pump", vctrl)
    loop = Loop(icp, resistance, c1, c2, kvco, DIVIDE, REFERENCE)
    fc, margin = loop.crossover()
    for name, value in (("icp_ua", icp * 1e6), ("lock_pulse_ps", pulse * 1e12), ("filter_r_kohm", resistance / 1e3),
                        ("filter_c1_pf", c1 * 1e12), ("filter_c2_pf", c2 * 1e12), ("fc_mhz", fc / 1e6),
                        ("phase_margin_deg", margin)):
        spice.figure(name, value)

    # output phase noise by source, an estimate from simulated sensitivities and device noise
    budget = jitter.Budget(GRID, 1 / period)
    to_ring = loop.from_ring(GRID)
    budget.add("ring current", sources.through(to_ring, ring_current))
    budget.add("ring switching", sources.through(to_ring, switching))
    pump_noise = sources.gated(jitter.resample(pump_frequency, pump_power, GRID), pulse, 1 / REFERENCE)
    budget.add("pump", sources.through(loop.from_pump(GRID), pump_noise))
    budget.add("resistor", sources.through(loop.from_resistor(GRID), sources.resistor(resistance, corner.temp)))
    budget.add("reference", sources.through(loop.from_reference(GRID), jitter.from_dbc(REFERENCE_FLOOR_DBC)))
    budget.add("pfd", sources.through(loop.from_reference(GRID), jitter.from_dbc(PFD_FLOOR_DBC)))

    spice.figure("rj_ps", budget.jitter() * 1e12)
    for name, value in budget.shares().items():
        spice.figure("rj_" + name.replace(" ", "_") + "_ps", value * 1e12)
    for label in LABELS:
        share = jitter.rms_jitter(GRID, sources.through(to_ring, free[label]), 1 / period)
        spice.figure("rj_current_" + label.lower().replace(" ", "_").replace("-", "_") + "_ps", share * 1e12)

    columns = {"total": budget.total(), **budget.sources, "free-running ring": free_running}
    numpy.savetxt(folder / "phase_noise.txt", numpy.column_stack([GRID] + [jitter.dbc(value) for value in columns.values()]),
                  fmt="%.6e", header="frequency_hz " + " ".join(name.replace(" ", "_") for name in columns),
                  comments=f"# {corner.name} dBc/Hz at the ring output, estimate from simulated sensitivities "
                           "and device noise\n# ")
    spice.figure("cpu_minutes", (spice.children_cpu_seconds() - cpu_before) / 60)
    return 0


if __name__ == "__main__":
    spice.bench("jitter", main)
