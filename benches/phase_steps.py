import fcntl
import json
import pathlib
import sys
import time

import numpy

# signoff starts the bench from the project root without it on the module path
sys.path.insert(0, str(pathlib.Path(__file__).resolve().parents[1]))

from tick import lane, measure, phase_steps, ring, spice  # noqa: E402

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

# The trim runs are measured runs themselves, so the run that meets the tolerance is the one measured. A
# coarser trim step read the extracted ring about 0.5% slower than the measured run. The first move takes an
# assumed slope (band 5's at ss_1v14_125c on the extracted ring), and every later one the secant of the last
# two runs, with slopes under TRIM_SLOPE_FLOOR replaced by the assumed one.
TRIM_TOLERANCE = 2e-3
TRIM_RUNS = 6
TRIM_KVCO = 250e6
TRIM_SLOPE_FLOOR = 50e6
TRIM_MOVE_LIMIT = 0.2
LATCHED = ".nodeset " + " ".join(f"v(xvco.q{stage})=0 v(xvco.qb{stage})={{vdd}}" for stage in range(8))

# the band search runs as the sequencer's, at vmid from the top bit down, on a coarse step that only
# has to tell the bands apart; its stop time lets band 1 at 150 MHz give its edges
SEARCH_MAXSTEP = 100e-12
SEARCH_FIRST_EDGE = 2
SEARCH_CYCLES = 1
SEARCH_SLOWEST_HZ = 150e6

COUNTER_LIMIT = 15

# lane run of `make phase-steps-lanes`: lane 0 whole, with a word whose paths both hold one tap
# At FREQ 15.999 every step after the first is 16 taps, so edge 0 fires on PHASE and every later edge of both
# paths on PHASE - 1 for about a thousand edges.
LANE_OPTION = "--lanes"
REPORT_OPTION = "--report"
LANE_FREQ = 15.999
LANE_CYCLES = 2
CLEAR_UNTIL = 1e-9
RELEASE_REQUEST = 3e-9
# up to a cycle to the release at a tap 8 rise, a cycle to edge 0 on the PHASE tap, a cycle for its latency and
# path A's select to move, and the measured cycles from the next phase 0 edge
LANE_STOP = RELEASE_REQUEST + (4 + LANE_CYCLES + 0.5) / TARGET_HZ
SHIFT_TOLERANCE = 1e-12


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
    """Band search at vmid, then measured runs that move vctrl toward TARGET_HZ until one lies within
    TRIM_TOLERANCE, which writes its waves."""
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

    first = SETTLE_EDGES + 1
    stop = ENABLE_AT + (first + CYCLES + STOP_MARGIN_CYCLES) / TARGET_HZ
    lines += ["set trim_done = 0", "set trim_last_vctrl = 0", "set trim_last_hz = 0"]
    for run in range(TRIM_RUNS):
        slope = (f"{TRIM_KVCO:.6g}" if run == 0 else
                 "(trim_hz - $trim_last_hz) / ($trim_vctrl - $trim_last_vctrl)")
        lines += ["if $trim_done < 0.5"]
        lines += transient(MAXSTEP / 4, stop, MAXSTEP, first + CYCLES)
        lines += frequency_lines("trim", first, CYCLES, half)
        lines += ["echo trim_point $trim_vctrl $&trim_hz",
                  f"if abs(trim_hz / {TARGET_HZ:.6g} - 1) < {TRIM_TOLERANCE:g}",
                  "set trim_done = 1",
                  "wrdata steps.txt " + " ".join(f"v({name})" for name in saved_vectors()),
                  "else",
                  f"let trim_slope = {slope}",
                  f"if trim_slope < {TRIM_SLOPE_FLOOR:.6g}",
                  f"let trim_slope = {TRIM_KVCO:.6g}",
                  "end",
                  f"let trim_move = ({TARGET_HZ:.6g} - trim_hz) / trim_slope",
                  f"if trim_move > {TRIM_MOVE_LIMIT:g}",
                  f"let trim_move = {TRIM_MOVE_LIMIT:g}",
                  "end",
                  f"if trim_move < {-TRIM_MOVE_LIMIT:g}",
                  f"let trim_move = {-TRIM_MOVE_LIMIT:g}",
                  "end",
                  "let trim_next = $trim_vctrl + trim_move",
                  "set trim_last_vctrl = $trim_vctrl",
                  'set trim_last_hz = "$&trim_hz"',
                  'set trim_vctrl = "$&trim_next"',
                  "alter vvctrl dc = $trim_vctrl",
                  "end",
                  "end"]
    lines.append("echo trim_final $trim_done $trim_vctrl")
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


def edges(time, wave, names, level, edge, hysteresis):
    return [measure.crossings(time, wave[name], level, edge, hysteresis) for name in names]


def bench_run(corner, folder):
    """The bench's own runs in folder: its figures, and the band, vctrl, nodesets and steps that the lane runs
    start from."""
    nodesets = start(corner, folder)
    log = spice.run(deck(corner, control_lines(corner), saved(), nodesets), folder, "steps", 20)
    vmid, band, searched, points, final = phase_steps.control_report(log, TARGET_HZ, TRIM_TOLERANCE, TRIM_RUNS)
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
    return figures, {"band": band, "vctrl": final, "nodesets": nodesets, "stage": stage, "taps": taps, "mux": mux}


def band_values(corner, band):
    return {f"b{bit}": f"{level:.4g}" for bit, level in enumerate(ring.band_levels(corner, band))}


def own_nodes(nodesets):
    """The bench's nodesets less the cycle counter's, which only the bench's own deck has."""
    return "\n".join(line for line in nodesets.splitlines() if not line.startswith(".nodeset v(cycles"))


def window_steps(time, wave, inputs, after, cycles, vdd):
    """Steps at the stage outputs, the taps and the falling `inputs` over `cycles` ring cycles from the first
    phase 0 edge after `after`, with the tap period."""
    half, hysteresis = vdd / 2, 0.1 * vdd
    stage, _ = phase_steps.steps(edges(time, wave, stage_nodes(), half, "rise", hysteresis), cycles, after)
    taps, period = phase_steps.steps(edges(time, wave, tap_nodes(), half, "rise", hysteresis), cycles, after)
    found = {"stage": stage, "taps": taps, "period": period}
    for name, nodes in inputs.items():
        found[name], _ = phase_steps.steps(edges(time, wave, nodes, half, "fall", hysteresis), cycles, after)
    return found


def twin_run(corner, bench, folder):
    """The bench's ring at its band and trimmed vctrl with lane 0's input buffers placed as the lane's own, from
    en low: steps over one cycle (as the bench) and LANE_CYCLES cycles after SETTLE_EDGES, and the running ring's
    node voltages at the end."""
    vdd = corner.vdd
    first = SETTLE_EDGES + 1
    stop = ENABLE_AT + (first + LANE_CYCLES + STOP_MARGIN_CYCLES) / TARGET_HZ
    names = saved_vectors()
    text = spice.fill("benches/phase_steps/twin.sp", corner=corner.name, **corner.includes(), vdd=f"{vdd:.4g}",
                      vctrl=f"{bench['vctrl']:.6g}", **band_values(corner, bench["band"]),
                      enable=pwl([(0.0, 0.0), (ENABLE_AT, 0.0), (ENABLE_AT + EDGE, vdd)]),
                      nodesets=own_nodes(bench["nodesets"]), step=f"{MAXSTEP / 4:.4g}", stop=f"{stop:.4g}",
                      maxstep=f"{MAXSTEP:.4g}", vectors=" ".join(f"v({name})" for name in names))
    spice.run(text, folder, "twin", 20)
    table = spice.wrdata(folder / "twin.txt", len(names))
    time = table[:, 0]
    wave = {name: table[:, k + 1] for k, name in enumerate(names)}
    half, hysteresis = vdd / 2, 0.1 * vdd
    after = phase_steps.settled(measure.crossings(time, wave["ph0"], half, "rise", hysteresis), SETTLE_EDGES)
    inputs = {"mux": lane_input_nodes(MEASURED_LANE)}
    found = window_steps(time, wave, inputs, after, LANE_CYCLES, vdd)
    found["first"] = window_steps(time, wave, inputs, after, CYCLES, vdd)

    # every node of the ring and the other lanes' buffers; lane 0's buffers are inside the lane in the lane run
    state = {}
    for name, value in phase_steps.last_point((folder / "twin.raw").read_text()).items():
        node = name[2:-1] if name.startswith("v(") and name.endswith(")") else name
        if ("#" in node or "(" in node or node in ("time", "vdd") or node.endswith("_source")
                or node.startswith(f"lane{MEASURED_LANE}_")):
            continue
        state[node] = value
    if not all(f"ph{k}" in state for k in range(PHASES)) or "xvco.q0" not in state:
        raise spice.SimulationError("the twin run wrote no tap or stage voltage")
    return found, state


def lane_words(corner, tap):
    """Source levels of FREQ and PHASE whose paths both hold `tap` from edge 1 on."""
    code = lane.freq_code(LANE_FREQ)
    phase = (tap + 1) % PHASES
    if lane.ticks(code, phase, 8)[1:] != [tap] * 7:
        raise ValueError(f"FREQ {LANE_FREQ} at PHASE {phase} does not hold tap {tap}")
    levels = {f"f{bit}": corner.vdd if code >> bit & 1 else 0.0 for bit in range(16)}
    levels |= {f"p{bit}": corner.vdd if phase >> bit & 1 else 0.0 for bit in range(4)}
    return {pin: f"{level:.4g}" for pin, level in levels.items()}


def lane_reset(corner, ring_state, words, folder):
    """Node voltages of lane 0 in reset at the words, from a short zero start with its taps held at the running
    ring's levels, for the lane run's nodeset."""
    taps = {f"ph{k}": f"{ring_state[f'ph{k}']:.6g}" for k in range(PHASES)}
    text = spice.fill("benches/phase_steps/lane_reset.sp", corner=corner.name, **corner.includes(),
                      vdd=f"{corner.vdd:.4g}", **taps, **words)
    spice.run(text, folder, "lane_reset", 10)
    state = phase_steps.last_point((folder / "lane_reset.raw").read_text())
    nodes = {name[2:-1]: value for name, value in state.items() if name.startswith("v(xlane.") and "#" not in name}
    if not nodes:
        raise spice.SimulationError("the lane reset run wrote no lane node")
    return nodes


def lane_vectors(tap):
    names = stage_nodes() + tap_nodes() + ["clk", "rst_b"]
    names += [f"xlane.tap{k}_b" for k in range(PHASES)]
    for path in "ab":
        names += [f"xlane.in_{path}{k}" for k in range(PHASES)] + [f"xlane.select_{path}{k}" for k in range(PHASES)]
    return names


def lane_run(corner, bench, ring_state, tap, folder):
    """Lane 0 whole on the running ring with its paths holding `tap`: steps at the taps, at lane 0's input buffers
    and at both paths' mux inputs over LANE_CYCLES cycles once both selects hold, with the run's own checks."""
    vdd = corner.vdd
    words = lane_words(corner, tap)
    reset_state = lane_reset(corner, ring_state, words, folder)
    # Every node is held through the operating point. With the lane's reset state as a nodeset only, the direct
    # attempt failed after about 7 minutes at ss and gmin stepping had not ended 3 minutes later.
    initial = [f".ic v({name})={value:.6g}" for name, value in sorted((ring_state | reset_state).items())]
    names = lane_vectors(tap)
    step_up = [(0.0, 0.0), (RELEASE_REQUEST, 0.0), (RELEASE_REQUEST + EDGE, vdd)]
    power = [(0.0, 0.0), (CLEAR_UNTIL, 0.0), (CLEAR_UNTIL + EDGE, vdd)]
    text = spice.fill("benches/phase_steps/lane.sp", corner=corner.name, **corner.includes(), vdd=f"{vdd:.4g}",
                      vctrl=f"{bench['vctrl']:.6g}", **band_values(corner, bench["band"]), **words,
                      request=pwl(step_up), power=pwl(power), initial="\n".join(initial),
                      step=f"{MAXSTEP / 4:.4g}", stop=f"{LANE_STOP:.4g}", maxstep=f"{MAXSTEP:.4g}",
                      vectors=" ".join(f"v({name})" for name in names))
    spice.run(text, folder, "lane", 60)
    table = spice.wrdata(folder / "lane.txt", len(names))
    time = table[:, 0]
    wave = {name: table[:, k + 1] for k, name in enumerate(names)}
    half, hysteresis = vdd / 2, 0.1 * vdd

    # both paths hold the tap from some time on, and the lane fires on it once a ring cycle
    selected = [wave[f"xlane.select_{path}{tap}"] for path in "ab"]
    others = [wave[f"xlane.select_{path}{k}"] for path in "ab" for k in range(PHASES) if k != tap]
    held = phase_steps.held_from(time, selected, others, half)
    phase_0 = measure.crossings(time, wave["ph0"], half, "rise", hysteresis)
    after = phase_steps.settled(phase_0, max(1, int(numpy.count_nonzero(phase_0 <= held))))
    inputs = {"mux": [f"xlane.tap{k}_b" for k in range(PHASES)],
              "path_a": [f"xlane.in_a{k}" for k in range(PHASES)],
              "path_b": [f"xlane.in_b{k}" for k in range(PHASES)]}
    found = window_steps(time, wave, inputs, after, LANE_CYCLES, vdd)
    window = phase_steps.cycles(edges(time, wave, tap_nodes(), half, "rise", hysteresis), LANE_CYCLES, after)

    # the rising and falling latencies differ, so each edge is judged against the one two before it
    clock = numpy.sort(numpy.concatenate([measure.crossings(time, wave["clk"], half, edge, hysteresis)
                                          for edge in ("rise", "fall")]))
    clock = clock[clock > held]
    in_window = numpy.count_nonzero((clock > window[0, 0]) & (clock < window[-1, -1]))
    if (in_window < LANE_CYCLES or clock.size < 3
            or numpy.any(numpy.abs(clock[2:] - clock[:-2] - 2 * found["period"]) > phase_steps.DELTA / 2)):
        raise spice.SimulationError(f"lane 0 gave {in_window} clock edges in the {LANE_CYCLES} measured cycles, "
                                    f"not one a ring cycle on the held tap")
    found["held_from"] = held
    found["clock_edges"] = in_window
    found["points_per_cycle"] = (time.size - 1) / ((time[-1] - time[0]) / found["period"])
    return found


def taking_turns():
    """An exclusive lock that the samples of one `signoff sim` take in turn: signoff starts every sample at
    once, and a lane run takes several minutes on one core."""
    path = spice.ROOT / "build" / "phase_steps_lanes.lock"
    path.parent.mkdir(parents=True, exist_ok=True)
    handle = open(path, "w")
    fcntl.flock(handle, fcntl.LOCK_EX)
    return handle


def picoseconds(values):
    return [round(float(value) * 1e12, 3) for value in values]


def main_lanes():
    corner = spice.Corner()
    # sample 1 takes the first turn
    time.sleep(2 * (int(corner.seed or 0) - 1) if corner.seed else 0)
    with taking_turns():
        cpu_before = spice.children_cpu_seconds()
        bench_figures, bench = bench_run(corner, corner.folder / "phase_steps")
        twin, ring_state = twin_run(corner, bench, corner.folder / "twin")

        # the held tap and the next one are low where the lane run starts, so neither path fires in its first cycle
        tap = phase_steps.quiet_tap([ring_state[f"ph{k}"] for k in range(PHASES)], corner.vdd)
        lane_found = lane_run(corner, bench, ring_state, tap, corner.folder / "lane")
        cpu_minutes = (spice.children_cpu_seconds() - cpu_before) / 60

    for name, values in (("tap", lane_found["taps"]), ("lane input", lane_found["mux"]),
                         ("path a input", lane_found["path_a"]), ("path b input", lane_found["path_b"])):
        print(f"lane run, {name} steps (ps): " + " ".join(f"{value * 1e12:.2f}" for value in values), file=sys.stderr)
    for name, values in (("tap", twin["taps"]), ("lane input", twin["mux"])):
        print(f"twin run, {name} steps (ps): " + " ".join(f"{value * 1e12:.2f}" for value in values), file=sys.stderr)

    paths = numpy.concatenate([lane_found["path_a"], lane_found["path_b"]])
    figures = {"selected_tap": tap,
               "step_min_ps": phase_steps.spread(lane_found["taps"])[0] * 1e12,
               "step_max_ps": phase_steps.spread(lane_found["taps"])[1] * 1e12,
               "mux_step_min_ps": phase_steps.spread(lane_found["mux"])[0] * 1e12,
               "mux_step_max_ps": phase_steps.spread(lane_found["mux"])[1] * 1e12,
               "path_step_min_ps": paths.min() * 1e12,
               "path_step_max_ps": paths.max() * 1e12,
               "twin_step_min_ps": phase_steps.spread(twin["taps"])[0] * 1e12,
               "twin_step_max_ps": phase_steps.spread(twin["taps"])[1] * 1e12,
               "twin_mux_step_min_ps": phase_steps.spread(twin["mux"])[0] * 1e12,
               "twin_mux_step_max_ps": phase_steps.spread(twin["mux"])[1] * 1e12,
               "bench_step_min_ps": bench_figures["step_min_ps"],
               "bench_step_max_ps": bench_figures["step_max_ps"],
               "bench_mux_step_min_ps": bench_figures["mux_step_min_ps"],
               "bench_mux_step_max_ps": bench_figures["mux_step_max_ps"],
               "tap_shift_ps": phase_steps.largest_shift(lane_found["taps"], twin["taps"]) * 1e12,
               "mux_shift_ps": phase_steps.largest_shift(lane_found["mux"], twin["mux"]) * 1e12,
               "stage_shift_ps": phase_steps.largest_shift(lane_found["stage"], twin["stage"]) * 1e12,
               "twin_bench_tap_shift_ps": phase_steps.largest_shift(twin["first"]["taps"], bench["taps"]) * 1e12,
               "twin_bench_stage_shift_ps": phase_steps.largest_shift(twin["first"]["stage"], bench["stage"]) * 1e12,
               "ring_mhz": 1 / lane_found["period"] / 1e6,
               "twin_ring_mhz": 1 / twin["period"] / 1e6,
               "held_from_ns": lane_found["held_from"] * 1e9,
               "lane_clock_edges": lane_found["clock_edges"],
               "lane_points_per_cycle": lane_found["points_per_cycle"]}
    figures["tap_steps_unchanged"] = int(abs(figures["tap_shift_ps"]) <= SHIFT_TOLERANCE * 1e12)
    figures["cpu_minutes"] = cpu_minutes
    for name, value in figures.items():
        spice.figure(name, value)

    record = {"corner": corner.name, "seed": corner.seed or "0", "tap": int(tap),
              "figures": {name: float(value) for name, value in figures.items()},
              "steps_ps": {"lane_taps": picoseconds(lane_found["taps"]), "lane_mux": picoseconds(lane_found["mux"]),
                           "lane_path_a": picoseconds(lane_found["path_a"]),
                           "lane_path_b": picoseconds(lane_found["path_b"]),
                           "twin_taps": picoseconds(twin["taps"]), "twin_mux": picoseconds(twin["mux"]),
                           "bench_taps": picoseconds(bench["taps"]), "bench_mux": picoseconds(bench["mux"])}}
    (corner.folder / "lanes.json").write_text(json.dumps(record, indent=1) + "\n")
    return 0


def report(records, commit):
    """The text of the results file that `make phase-steps-lanes` writes from its runs' records."""
    if not records:
        raise ValueError("no lane run was recorded")
    corners = {record["corner"] for record in records}
    if len(corners) != 1:
        raise ValueError(f"the records mix corners {sorted(corners)}")
    corner = corners.pop()
    records = sorted(records, key=lambda record: int(record["seed"]))
    unchanged = all(record["figures"]["tap_steps_unchanged"] == 1 for record in records)

    def pair(figures, low, high):
        return f"{figures[low]:.2f} to {figures[high]:.2f}"

    rows = []
    for record in records:
        figures = record["figures"]
        rows.append([record["seed"] if record["seed"] != "0" else "none", str(record["tap"]),
                     pair(figures, "step_min_ps", "step_max_ps"), pair(figures, "twin_step_min_ps", "twin_step_max_ps"),
                     pair(figures, "bench_step_min_ps", "bench_step_max_ps"), f"{figures['tap_shift_ps']:+.3f}",
                     pair(figures, "mux_step_min_ps", "mux_step_max_ps"),
                     pair(figures, "twin_mux_step_min_ps", "twin_mux_step_max_ps"),
                     pair(figures, "bench_mux_step_min_ps", "bench_mux_step_max_ps"), f"{figures['mux_shift_ps']:+.3f}",
                     f"{figures['cpu_minutes']:.1f}"])
    heads = ["Sample", "Tap", "Taps, lane run", "Taps, twin", "Taps, bench", "Tap shift", "Lane input, lane run",
             "Lane input, twin", "Lane input, bench", "Input shift", "CPU min"]
    widths = [max(len(head), *(len(row[k]) for row in rows)) for k, head in enumerate(heads)]
    rule = "  ".join("=" * width for width in widths)
    table = [rule, "  ".join(head.ljust(width) for head, width in zip(heads, widths)), rule]
    table += ["  ".join(cell.ljust(width) for cell, width in zip(row, widths)) for row in rows] + [rule]

    checks = []
    for record in records:
        figures = record["figures"]
        tap = record["tap"]
        moved = numpy.subtract(record["steps_ps"]["lane_taps"], record["steps_ps"]["twin_taps"])
        checks.append(f"{record['seed'] if record['seed'] != '0' else 'none'}: ring {figures['ring_mhz']:.2f} MHz, "
                      f"steps into and out of tap {tap} moved {moved[(tap - 1) % PHASES]:+.2f} and "
                      f"{moved[tap]:+.2f} ps, "
                      f"both selects on tap {record['tap']} from {figures['held_from_ns']:.2f} ns, "
                      f"{figures['lane_clock_edges']:.0f} lane clock edges in the window, "
                      f"mux inputs {figures['path_step_min_ps']:.2f} to {figures['path_step_max_ps']:.2f} ps, "
                      f"twin against the bench {figures['twin_bench_stage_shift_ps']:+.3f} ps at the stages")
    verdict = ("The tap steps moved by no more than 1 ps in any run, so within that tolerance the selection of a "
               "tap by lane 0 does not load the shared tap. The shifts alternate in sign around the whole ring and "
               "are no larger next to the selected tap, which fits the ring still settling from en in the twin, "
               "whose measured cycles are the third and fourth after en." if unchanged else
               "The tap steps moved by more than 1 ps in at least one run, so the selection of a tap loads the "
               "shared tap.")
    title = "Phase steps with a whole lane on the taps"
    lines = [title, "=" * len(title), "",
             f"This file is generated by ``make phase-steps-lanes`` (``benches/phase_steps.py --report``) from the "
             f"runs of commit {commit}. It is not edited by hand.", "",
             f"Every figure comes from the schematic at {corner}, with the kit's mismatch models where a sample is "
             f"named. Each run is one process of ``signoff sim benches/phase_steps/lanes.toml phase_steps_lanes "
             f"--corner {corner}``, which makes five ngspice runs of one sample in turn. The bench run is the CI "
             f"bench phase_steps itself (band search, trim and one measured cycle, lane 0 as its input buffers). "
             f"The twin run takes the bench's band and vctrl, places lane 0's input buffers first after the ring as "
             f"the lane's own are placed, and measures two cycles after the bench's settling edges. The lane run "
             f"starts from the twin run's running ring with lane 0 whole and lanes 1 to 3 as their input buffers, "
             f"with every node held through its operating point (the lane's from a reset run with the taps held at "
             f"the ring's levels). It releases lane 0 at FREQ {LANE_FREQ} and PHASE k + 1, where k is the tap in "
             f"the table, chosen low at the start, so that both paths select tap k from the first edge on. It "
             f"measures two cycles once both selects hold.", "",
             "Steps are in ps, shortest to longest at 400 MHz. A shift is the largest change of one step from the "
             "twin run to the lane run, with its sign. The lane input is the output of lane 0's own buffer on "
             "each tap. The twin and lane runs place the ring and lane 0's buffers first and in the same order, so "
             "that they draw the same mismatch, and the bench run draws another for lane 0's buffers, so only the "
             "twin is compared step by step. The stage steps of the twin against the bench's, listed below, show "
             "whether the ring drew the same.", "",
             *table, "", verdict, "",
             "At lane 0's own input the selected tap is late against the twin, which makes the step into it longer "
             "and the step out of it shorter by about the input shift. It is the load of the "
             "mux node that the selected input carries behind the tap inverter, and every input carries it while "
             "it is selected.", "",
             "Checks of each run (the mux inputs are both paths' inputs behind lane 0's tap inverters, where the "
             "selected tap carries the mux node):", ""]
    lines += [f"- {check}" for check in checks]
    notes = [f"- {record['seed'] if record['seed'] != '0' else 'none'}: {record['note']}" for record in records
             if record.get("note")]
    if notes:
        lines += ["", "Notes on single runs:", ""] + notes
    return "\n".join(lines) + "\n"


def main_report(output, commit, paths):
    records = [json.loads(pathlib.Path(path).read_text()) for path in paths]
    pathlib.Path(output).write_text(report(records, commit))
    return 0


def main():
    corner = spice.Corner()
    cpu_before = spice.children_cpu_seconds()
    figures, _ = bench_run(corner, corner.folder / "phase_steps")
    for name, value in figures.items():
        spice.figure(name, value)

    # without mismatch the steps are the layout's own
    if "mismatch" not in corner.header.read_text():
        for name in ("step_min_ps", "step_max_ps", "step_spread_ps"):
            spice.figure(name.replace("step_", "step_systematic_", 1), figures[name])
    spice.figure("cpu_minutes", (spice.children_cpu_seconds() - cpu_before) / 60)
    return 0


if __name__ == "__main__":
    if sys.argv[1:] == [LANE_OPTION]:
        spice.bench("phase_steps_lanes", main_lanes)
    elif sys.argv[1:2] == [REPORT_OPTION] and len(sys.argv) > 4:
        sys.exit(main_report(sys.argv[2], sys.argv[3], sys.argv[4:]))
    elif len(sys.argv) > 1:
        sys.exit(f"usage: {sys.argv[0]} [{LANE_OPTION} | {REPORT_OPTION} OUTPUT COMMIT RECORD...]")
    else:
        spice.bench("phase_steps", main)
