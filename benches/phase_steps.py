import pathlib
import sys

# signoff starts the bench from the project root without it on the module path
sys.path.insert(0, str(pathlib.Path(__file__).resolve().parents[1]))

from tick import measure, phase_steps, ring, spice  # noqa: E402

TARGET_MHZ = 400
TARGET_HZ = TARGET_MHZ * 1e6
RING_TOLERANCE = 5e-3
PHASES = phase_steps.PHASES
MEASURED_LANE = 0
EDGE = 80e-12
ENABLE_AT = 0.1e-9
STEPS_PER_CYCLE = 200
MAXSTEP = 1 / TARGET_HZ / STEPS_PER_CYCLE
STOP_MARGIN_CYCLES = 1.5

# The first cycle after en runs about 30% long, and in the second the steps next to stage 0 are still
# about 1 ps off, so one cycle is measured after two. More cycles moved no step by more than 0.3 ps.
SETTLE_EDGES = 2
CYCLES = 1

# The trim runs on twice the final step, which reads the ring about 0.16% slow, so the final run lands
# that much fast. The slope is band 5's at ss_1v14_125c, fitted to the trims of 20 samples.
TRIM_FIRST_EDGE = 2
TRIM_CYCLES = 1
TRIM_STEPS = 1
TRIM_KVCO = 300e6
TRIM_MAXSTEP = 2 * MAXSTEP
LATCHED = ".nodeset " + " ".join(f"v(xvco.q{stage})=0 v(xvco.qb{stage})={{vdd}}" for stage in range(8))

# the band search runs as the sequencer's, at vmid from the top bit down, on a coarse step that only
# has to tell the bands apart; its stop time lets band 1 at 150 MHz give its edges
SEARCH_MAXSTEP = 100e-12
SEARCH_FIRST_EDGE = 2
SEARCH_CYCLES = 1
SEARCH_SLOWEST_HZ = 150e6

COUNTER_LIMIT = 15


def pwl(points):
    return " ".join(f"{moment:.6g} {level:.4g}" for moment, level in points)


def stage_nodes():
    """Stage outputs in ring order: q0 to q7 rise, then qb0 to qb7."""
    return [f"xvco.q{k}" for k in range(8)] + [f"xvco.qb{k}" for k in range(8)]


def tap_nodes():
    return [f"ph{k}" for k in range(PHASES)]


def lane_input_nodes(lane_number):
    """Outputs of one lane's input buffers, which invert the taps."""
    return [f"lane{lane_number}_tap{k}_b" for k in range(PHASES)]


def saved_vectors():
    return stage_nodes() + tap_nodes() + lane_input_nodes(MEASURED_LANE)


def frequency_lines(tag, first, cycles, half):
    return [f"meas tran {tag}_start when v(ph0)={half:.4g} rise={first}",
            f"meas tran {tag}_end when v(ph0)={half:.4g} rise={first + cycles}",
            f"let {tag}_hz = {cycles} / ({tag}_end - {tag}_start)"]


def saved():
    return " ".join(f"v({name})" for name in saved_vectors()) + " v(vmid) v(cycles)"


def transient(step, stop, maxstep, edges):
    """A transient that ends at `stop`, or once the measured lane's phase 0 input has fallen `edges` times.

    That input falls after phase 0 and every stage and tap of the cycle, so each edge that the run
    measures is in its data. delete clears the saved vectors along with the last run's stop, so they
    are saved again.
    """
    if not 1 <= edges <= COUNTER_LIMIT:
        raise ValueError(f"the cycle counter counts 1 to {COUNTER_LIMIT} edges, not {edges}")
    return ["delete all",
            f"save {saved()}",
            f"stop when v(cycles) > {edges - 0.5:g}",
            f"tran {step:.4g} {stop:.4g} 0 {maxstep:.4g}"]


def control_lines(corner):
    """Band search at vmid, TRIM_STEPS short runs that move vctrl toward TARGET_HZ, then the measured run."""
    half = corner.vdd / 2
    search_stop = ENABLE_AT + (SEARCH_FIRST_EDGE + SEARCH_CYCLES + 1) / SEARCH_SLOWEST_HZ
    lines = ["op",
             "let search_vmid = v(vmid)",
             'set trim_vctrl = "$&search_vmid"',
             "alter vvctrl dc = $trim_vctrl",
             "echo search_vmid $trim_vctrl"]
    for bit in (3, 2, 1, 0):
        lines.append(f"alter vb{bit} dc = {corner.vdd:.4g}")
        lines += transient(SEARCH_MAXSTEP / 4, search_stop, SEARCH_MAXSTEP, SEARCH_FIRST_EDGE + SEARCH_CYCLES)
        lines += frequency_lines("search", SEARCH_FIRST_EDGE, SEARCH_CYCLES, half)
        lines += [f"echo search_point {bit} $&search_hz",
                  f"if search_hz > {TARGET_HZ:.6g}",
                  f"alter vb{bit} dc = 0",
                  "end"]

    trim_stop = ENABLE_AT + (TRIM_FIRST_EDGE + TRIM_CYCLES + STOP_MARGIN_CYCLES) / TARGET_HZ
    for _ in range(TRIM_STEPS):
        lines += transient(TRIM_MAXSTEP / 4, trim_stop, TRIM_MAXSTEP, TRIM_FIRST_EDGE + TRIM_CYCLES)
        lines += frequency_lines("trim", TRIM_FIRST_EDGE, TRIM_CYCLES, half)
        lines += [f"let trim_next = $trim_vctrl + ({TARGET_HZ:.6g} - trim_hz) / {TRIM_KVCO:.6g}",
                  "echo trim_point $trim_vctrl $&trim_hz",
                  'set trim_vctrl = "$&trim_next"',
                  "alter vvctrl dc = $trim_vctrl"]
    lines.append("echo trim_final $trim_vctrl")

    first = SETTLE_EDGES + 1
    stop = ENABLE_AT + (first + CYCLES + STOP_MARGIN_CYCLES) / TARGET_HZ
    lines += transient(MAXSTEP / 4, stop, MAXSTEP, first + CYCLES)
    lines.append("wrdata steps.txt " + " ".join(f"v({name})" for name in saved_vectors()))
    return "\n".join(lines)


def deck(corner, analyses, vectors, nodesets):
    vdd = corner.vdd
    return spice.fill("benches/phase_steps/steps.sp", corner=corner.name, **corner.includes(), vdd=f"{vdd:.4g}",
                      vctrl=f"{vdd / 2:.4g}", enable=pwl([(0.0, 0.0), (ENABLE_AT, 0.0), (ENABLE_AT + EDGE, vdd)]),
                      half=f"{vdd / 2:.4g}", nodesets=nodesets, vectors=vectors,
                      analyses=analyses)


def start(corner, folder):
    """.nodeset lines for every node, from an operating point with en low and band 0.

    Without them every analysis of the main run starts with gmin stepping, which took a fifth of its time.
    From the latched state alone the direct attempt fails, so this operating point skips it, and gmin
    stepping in steps of 1000 rather than 10 reached the same point in about half the time.
    """
    latched = LATCHED.replace("{vdd}", f"{corner.vdd:.4g}")
    log = spice.run(deck(corner, "option noopiter gminfactor=1000\nop\nprint all", "all", latched), folder, "start")
    voltages = ring.node_voltages(log)
    return "\n".join(f".nodeset v({node})={value:.6g}" for node, value in sorted(voltages.items()))


def control_report(log):
    """vmid, the band found, each trim run as (vctrl, Hz) and the final vctrl, from the run's log."""
    vmid, band, searched, points, final = None, 0, [], [], None
    for line in log.splitlines():
        words = line.split()
        if words[:1] == ["search_vmid"] and len(words) == 2:
            vmid = float(words[1])
        elif words[:1] == ["search_point"] and len(words) == 3:
            bit, hz = int(words[1]), float(words[2])
            searched.append((bit, hz))
            if hz <= TARGET_HZ:
                band |= 1 << bit
        elif words[:1] == ["trim_point"] and len(words) == 3:
            points.append((float(words[1]), float(words[2])))
        elif words[:1] == ["trim_final"] and len(words) == 2:
            final = float(words[1])
    if vmid is None or [bit for bit, _ in searched] != [3, 2, 1, 0] or len(points) != TRIM_STEPS or final is None:
        raise spice.SimulationError(f"the log holds {len(searched)} of 4 band trials and {len(points)} of "
                                    f"{TRIM_STEPS} trim points, or lacks vmid or the final vctrl")
    return vmid, band, searched, points, final


def edges(time, wave, names, level, edge, hysteresis):
    return [measure.crossings(time, wave[name], level, edge, hysteresis) for name in names]


def main():
    corner = spice.Corner()
    cpu_before = spice.children_cpu_seconds()

    folder = corner.folder / "phase_steps"
    log = spice.run(deck(corner, control_lines(corner), saved(), start(corner, folder)), folder, "steps", 20)
    vmid, band, searched, points, final = control_report(log)
    print(f"vmid {vmid:.4f} V; band trials " + ", ".join(f"bit {bit} {hz / 1e6:.1f} MHz" for bit, hz in searched),
          file=sys.stderr)
    for number, (at, hz) in enumerate(points):
        print(f"trim {number}: {hz / 1e6:.3f} MHz at {at:.5f} V", file=sys.stderr)

    names = saved_vectors()
    table = spice.wrdata(folder / "steps.txt", len(names))
    time = table[:, 0]
    wave = {name: table[:, k + 1] for k, name in enumerate(names)}
    half, hysteresis = corner.vdd / 2, 0.1 * corner.vdd

    tap_edges = edges(time, wave, tap_nodes(), half, "rise", hysteresis)
    settled = phase_steps.settled(tap_edges[0], SETTLE_EDGES)
    mux_edges = edges(time, wave, lane_input_nodes(MEASURED_LANE), half, "fall", hysteresis)
    stage, period = phase_steps.steps(edges(time, wave, stage_nodes(), half, "rise", hysteresis), CYCLES, settled)
    taps, tap_period = phase_steps.steps(tap_edges, CYCLES, settled)
    mux, mux_period = phase_steps.steps(mux_edges, CYCLES, settled)
    buffer_delay = phase_steps.delays(phase_steps.cycles(tap_edges, CYCLES, settled),
                                      phase_steps.cycles(mux_edges, CYCLES, settled), tap_period)
    ring_hz = 1 / tap_period
    if abs(ring_hz / TARGET_HZ - 1) > RING_TOLERANCE:
        raise spice.SimulationError(f"the ring ran at {ring_hz / 1e6:.3f} MHz after the trim, not {TARGET_MHZ} MHz "
                                    f"within {RING_TOLERANCE:.1%}")
    for name, values in (("stage", stage), ("tap", taps), ("lane input", mux)):
        print(f"{name} steps (ps): " + " ".join(f"{value * 1e12:.2f}" for value in values), file=sys.stderr)

    step_min, step_max = phase_steps.spread(taps)
    mux_min, mux_max = phase_steps.spread(mux)
    stage_min, stage_max = phase_steps.spread(stage)
    delta = phase_steps.DELTA
    figures = {"step_min_ps": step_min * 1e12,
               "step_max_ps": step_max * 1e12,
               "step_spread_ps": (step_max - step_min) * 1e12,
               "mux_step_min_ps": mux_min * 1e12,
               "mux_step_max_ps": mux_max * 1e12,
               "stage_step_min_ps": stage_min * 1e12,
               "stage_step_max_ps": stage_max * 1e12,
               "stage_step_rms_ps": phase_steps.rms_error(stage, delta) * 1e12,
               "step_rms_ps": phase_steps.rms_error(taps, delta) * 1e12,
               "mux_step_rms_ps": phase_steps.rms_error(mux, delta) * 1e12,
               "tap_buffer_rms_ps": phase_steps.rms_error(taps, stage) * 1e12,
               "lane_input_rms_ps": phase_steps.rms_error(mux, taps) * 1e12,
               "lane_input_delay_ps": buffer_delay.mean() * 1e12,
               "ring_mhz": ring_hz / 1e6,
               "stage_ring_mhz": 1 / period / 1e6,
               "mux_ring_mhz": 1 / mux_period / 1e6,
               "band": band,
               "trimmed_vctrl": final,
               "points_per_cycle": (time.size - 1) / ((time[-1] - time[0]) * ring_hz)}
    for name, value in figures.items():
        spice.figure(name, value)
    spice.figure("cpu_minutes", (spice.children_cpu_seconds() - cpu_before) / 60)
    return 0


if __name__ == "__main__":
    spice.bench("phase_steps", main)
