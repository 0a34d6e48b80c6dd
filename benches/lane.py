"""One lane on the running ring, trimmed to 400 MHz, through FREQ and PHASE changes.

The trim runs take the lane run's step control, because the ring bench's coarser steps read the ring about 1% slow
and an untrimmed ring ran at 403.9 MHz at tt_1v20_25c. The long run holds the running ring by .ic through its
operating point and is not started with uic, under which ngspice left vctrl near -0.05 V and the ring ran at
960 MHz. A FREQ whose periods could not be judged stops the bench, so a run whose edges are all misplaced cannot
read zero errors.
"""

import pathlib
import re
import sys

import numpy

# signoff starts the bench from the project root without it on the module path
sys.path.insert(0, str(pathlib.Path(__file__).resolve().parents[1]))

from tick import lane, measure, ring, spice  # noqa: E402

TARGET_MHZ = 400
RING_TOLERANCE = 2e-3
TAPS = 16
DELTA = 1e-6 / TARGET_MHZ / TAPS
EDGE = 80e-12
CLEAR_UNTIL = 1e-9
ENABLE_AT = 0.5e-9
# the ring clocks the lane's pipeline in reset, which needs a ring cycle of it before the release
RELEASE_REQUEST = 3e-9
# release comes at the first tap 8 rise after the request, so the first toggle waits a ring cycle and a margin
FIRST_TOGGLE = 3.5e-9
# step caps near the error-limited step at reltol 3e-3; above them the rejected steps and the iterations of each
# step grow faster than the steps shrink
MAXSTEP = {"ss": 45e-12, "tt": 45e-12, "ff": 38e-12}
FINEST_STEP = 38e-12
TICKS = [0, 12, 8, 4, 1, 13]
RUNT_LOW, RUNT_HIGH = 0.2, 0.8
RUNT_WIDTH = 3 * DELTA
SETTLE_BAND = 0.1
INTERLOCK_WINDOW = 7 * DELTA
TRIM_SETTLE = 5e-9
TRIM_CYCLES = 5
TRIM_STOP = ENABLE_AT + TRIM_SETTLE + (TRIM_CYCLES + 2.5) / (TARGET_MHZ * 1e6)
TRIM_TOLERANCE = 5e-4
TRIM_KVCO = 300e6
TRIM_STEPS = 4
# the lane's own input buffer stands in the trim runs beside the other three, so the ring is trimmed under
# the lane run's load
TRIM_LANES = 4
OTHER_LANES = 3

# one run from reset with its word, then loads of (FREQ, PHASE, lane periods it should run), each held for
# the copy's three lane periods:
#   reset 12.25/0   the first six ticks, select pattern p+8/p+9 (the lane_ticks row)
#   13.75/3         select pattern p+11/p+12, PHASE up by three
#   10.5/1          select pattern p+5, where a path fired twice with a level gate; PHASE down by two
#   9.25/2          select pattern p+2/p+3, PHASE up by one
#   8/3             lane_period at 8, PHASE up at 8
#   12/2            8 -> 12 -> 8, lane_period at 12, PHASE down at 12, which delays alone left 16 steps off
#   8/1             12 -> 8, PHASE down at 8
#   15.999/0        8 -> 15.999, PHASE down where a 16 step may not grow
#   7.5/1           15.999 -> 7.5, PHASE up by one, then select_margin on 7 and 8 step edges, four periods
#                   so that both paths show several
# every edge counts for misplaced_edges and runt_pulses, and every PHASE change for lane_phase_shift
PARTS = [((12.25, 0), [(13.75, 3, 3), (10.5, 1, 3), (9.25, 2, 3), (8, 3, 3), (12, 2, 3), (8, 1, 3),
                       (15.999, 0, 3), (7.5, 1, 4)])]
PERIOD_FREQS = (8, 12)
SELECT_FREQ = 7.5
TICKS_WORD = (12.25, 0)
COPY_PERIODS = 2
HOLD_PERIODS = 3


def period(freq):
    return 2 * freq * DELTA


def timeline(part):
    """Load toggle times and the stop time of a part, from the lane's longest copy and apply delays at nominal
    periods.

    A word is held until the next toggle, at least three periods of the FREQ running when it was loaded,
    and each word runs about its own periods before the next one applies.
    """
    reset, schedule = part
    applied = [(0.0, reset[0])]

    def running(moment):
        return max((start, freq) for start, freq in applied if start <= moment)[1]

    toggles = []
    moment = RELEASE_REQUEST + FIRST_TOGGLE
    for freq, _, own in schedule:
        toggles.append(moment)
        copy = moment + COPY_PERIODS * period(running(moment))
        start = copy + lane.APPLY_AFTER_COPY / 2 * period(running(copy))
        applied.append((start, freq))
        hold = moment + HOLD_PERIODS * period(running(moment)) + 1e-9
        moment = max(hold, start + (own - COPY_PERIODS - lane.APPLY_AFTER_COPY / 2) * period(freq))
    return toggles, start + own * period(freq)


def words(part):
    """(FREQ code, PHASE) at reset and for each load of a part."""
    reset, schedule = part
    return [(lane.freq_code(reset[0]), reset[1])] + [(lane.freq_code(f), p) for f, p, _ in schedule]


def pwl(points):
    """A PWL point list from (time, level) pairs."""
    return " ".join(f"{moment:.6g} {level:.4g}" for moment, level in points)


def step_points(vdd, at):
    """A rise from 0 to vdd that starts at `at`."""
    return pwl([(0.0, 0.0), (at, 0.0), (at + EDGE, vdd)])


def ring_fixture(corner, band, vctrl):
    """Template values of the bias and vco at the preset band and vctrl."""
    vdd = corner.vdd
    values = {"vdd": f"{vdd:.4g}", "vctrl": f"{vctrl:.6g}", "enable_at": f"{ENABLE_AT:.4g}",
              "fixture": spice.ROOT / "benches" / "lane" / "ring_fixture.sp"}
    for bit, level in enumerate(ring.band_levels(corner, band)):
        values[f"b{bit}"] = f"{level:.4g}"
    return values


def step_cap(corner):
    """The step cap that every trim and lane run at the corner shares, so the trimmed ring keeps its frequency in
    the lane run."""
    return f"{MAXSTEP.get(corner.name.split('_')[0], FINEST_STEP):.4g}"


def bit_points(name, changes, vdd, width):
    """A PWL point list for each bit of a word that follows (time, value) changes, by bit name."""
    lists = {}
    for bit in range(width):
        levels = [(moment, vdd if value >> bit & 1 else 0.0) for moment, value in changes]
        points = [(0.0, levels[0][1])]
        for (_, before), (moment, after) in zip(levels[:-1], levels[1:]):
            if after != before:
                points += [(moment, before), (moment + EDGE, after)]
        lists[f"{name}{bit}"] = pwl(points)
    return lists


def ring_hz(corner, fixture, folder, name):
    """Frequency of the ring with four lanes' tap buffers at the fixture's vctrl, under the lane run's own step
    control, and the node voltages at the run's end."""
    analysis = (f"set filetype=ascii\ntran 5p {TRIM_STOP:.4g} 0 {step_cap(corner)}\nwrdata {name}.txt v(ph0)\n"
                f"write {name}.raw")
    text = spice.fill("benches/lane/ring_point.sp", corner=corner.name, **corner.includes(), **fixture,
                      lanes=TRIM_LANES, analysis=analysis)
    spice.run(text, folder, name, 10)
    time, ph0 = spice.wrdata(folder / f"{name}.txt", 1).T
    ready = time > ENABLE_AT + TRIM_SETTLE
    hz = measure.frequency(time[ready], ph0[ready], corner.vdd / 2, 1, TRIM_CYCLES, 0.1 * corner.vdd)
    last = spice.last_point(folder / f"{name}.raw")
    state = {node[2:-1]: value for node, value in last.items()
             if node.startswith("v(") and "#" not in node and node != "v(vdd)" and not node.endswith("_source)")}
    if not any(node.startswith("ph") for node in state):
        raise spice.SimulationError(f"{name} wrote no tap voltage")
    return hz, state


def band_guess(measured, band):
    """Frequency guess in Hz for a band at vmid from the bands measured so far, by band number: geometric
    through the two nearest, ring.BAND_STEP a band from a single one, and TARGET_MHZ before any."""
    if not measured:
        return TARGET_MHZ * 1e6
    nearest = sorted(measured, key=lambda known: (abs(known - band), known))[:2]
    if len(nearest) == 1:
        return measured[nearest[0]] * ring.BAND_STEP ** (band - nearest[0])
    low, high = sorted(nearest)
    return measured[low] * (measured[high] / measured[low]) ** ((band - low) / (high - low))


def preset(corner, folder):
    """Band nearest TARGET_MHZ at vmid and a first vctrl for the trim, as (band, vctrl).

    The band comes from a binary search like the sequencer's, with the band above also measured, on the ring
    bench's own short runs. vctrl is moved from vmid by the band's error over TRIM_KVCO, because the trim runs
    under another step control and find their own slope.
    """
    target = TARGET_MHZ * 1e6
    centre = ring.vmid(corner, folder)
    measured = {}

    def at(band):
        points = [(band, centre, band_guess(measured, band))]
        measured[band] = ring.run_points(corner, folder, points, tag=f"band{band}")[0]["hz"]
        return measured[band]

    band = 0
    for bit in (3, 2, 1, 0):
        trial = band | 1 << bit
        if at(trial) <= target:
            band = trial
    for neighbour in (band, band + 1):
        if neighbour <= 15 and neighbour not in measured:
            at(neighbour)
    band = ring.nearest_band({known: measured[known] for known in (band, band + 1) if known in measured}, target)
    spice.figure("preset_band", band)
    return band, centre + (target - measured[band]) / TRIM_KVCO


def trim(corner, fixture, folder):
    """The fixture with vctrl moved until the ring runs at TARGET_MHZ within TRIM_TOLERANCE, and the running
    ring's node voltages at the end of the last trim run.

    The lane period is judged against the nominal 2·FREQ·Δ, and the ring's frequency depends on the step
    control, so the trim runs share the lane run's.
    """
    target = TARGET_MHZ * 1e6
    vctrl = float(fixture["vctrl"])
    hz, state = ring_hz(corner, fixture, folder, "trim0")
    points = [(vctrl, hz)]
    slope = TRIM_KVCO
    while True:
        vctrl, hz = points[-1]
        if abs(hz / target - 1) < TRIM_TOLERANCE:
            spice.figure("trimmed_vctrl", vctrl)
            return fixture | {"vctrl": f"{vctrl:.6g}"}, state
        if len(points) > TRIM_STEPS:
            break
        if len(points) > 1 and points[-1][0] != points[-2][0]:
            slope = (points[-1][1] - points[-2][1]) / (points[-1][0] - points[-2][0])
        if not slope > 0:
            break
        vctrl += (target - hz) / slope
        hz, state = ring_hz(corner, fixture | {"vctrl": f"{vctrl:.6g}"}, folder, f"trim{len(points)}")
        points.append((vctrl, hz))
    raise spice.SimulationError(f"the ring did not reach {TARGET_MHZ} MHz within {TRIM_STEPS} trim steps: "
                                + ", ".join(f"{v:.4f} V {f / 1e6:.3f} MHz" for v, f in points))


def saved_vectors():
    names = ["clk", "rst_b"] + [f"ph{k}" for k in range(TAPS)]
    names += ["xlane.clock_a", "xlane.clock_b", "xlane.copy", "xlane.enable_a", "xlane.enable_b"]
    for path in "ab":
        names += [f"xlane.select_{path}{k}" for k in range(TAPS)] + [f"xlane.select_{path}{k}_b" for k in range(TAPS)]
    return names


def spice_cpu_minutes(log):
    """CPU minutes of one ngspice analysis, from the statistics that its rusage command printed to the log."""
    found = re.findall(r"^Total analysis time \(seconds\) = *([0-9.eE+-]+)", log.read_text(errors="replace"),
                       re.MULTILINE)
    if not found:
        raise spice.SimulationError(f"{log} holds no analysis time")
    return float(found[-1]) / 60


def lane_state(corner, part, state, folder):
    """Node voltages of the lane in reset at the part's reset word, from a short zero start with its taps held
    at the running ring's levels.

    The result gives the part's deck its nodeset.
    """
    vdd = corner.vdd
    code, phase = words(part)[0]
    levels = {f"ph{k}": state[f"ph{k}"] for k in range(TAPS)}
    levels |= {f"f{bit}": vdd if code >> bit & 1 else 0 for bit in range(16)}
    levels |= {f"p{bit}": vdd if phase >> bit & 1 else 0 for bit in range(4)}
    text = spice.fill("benches/lane/lane_reset.sp", corner=corner.name, **corner.includes(), vdd=f"{vdd:.4g}",
                      **{pin: f"{level:.6g}" for pin, level in levels.items()})
    spice.run(text, folder, "lane_state", 10)
    raw = spice.last_point(folder / "lane_state.raw")
    nodes = {name[2:-1]: value for name, value in raw.items() if name.startswith("v(") and "#" not in name}
    return {name: value for name, value in nodes.items()
            if name not in levels and name != "vdd" and not name.endswith("_source")}


def deck(corner, fixture, part, ring_running, reset_state):
    """The lane on the running ring with the other lanes' tap buffers, its words, load and reset sources, one
    transient.

    The ring's running state from the last trim run is held as initial conditions through the operating point,
    which saves its start-up. The lane's reset state is a nodeset: held as well, its thousands of nodes made each
    iteration of the operating point cost seconds and the point took 7 minutes.
    """
    vdd = corner.vdd
    toggles, stop = timeline(part)
    initial = [f".ic v({name})={value:.6g}" for name, value in sorted(ring_running.items())]
    initial += [f".nodeset v({name})={value:.6g}" for name, value in sorted(reset_state.items())
                if name not in ring_running]

    # words, set half a nanosecond before their load toggles as the register block does
    changes = [0.0] + [moment - 0.5e-9 for moment in toggles]
    codes = [(moment, code) for moment, (code, _) in zip(changes, words(part))]
    phases = [(moment, phase) for moment, (_, phase) in zip(changes, words(part))]
    loads = [(0.0, 0)] + [(moment, (k + 1) % 2) for k, moment in enumerate(toggles)]
    sources = bit_points("f", codes, vdd, 16) | bit_points("p", phases, vdd, 4) | bit_points("load", loads, vdd, 1)

    vectors = " ".join(f"v({name})" for name in saved_vectors())
    return spice.fill("benches/lane/lane_on_ring.sp", corner=corner.name, **corner.includes(), **fixture,
                      lanes=OTHER_LANES, initial="\n".join(initial), **sources,
                      request=step_points(vdd, RELEASE_REQUEST), power=step_points(vdd, CLEAR_UNTIL),
                      vectors=vectors, stop=f"{stop:.6g}", maxstep=step_cap(corner))


def run(corner, fixture, ring_running, part, folder, minutes=60):
    """Run one part's lane deck and return its waveforms by name."""
    reset_state = lane_state(corner, part, ring_running, folder)
    spice.run(deck(corner, fixture, part, ring_running, reset_state), folder, "lane", minutes)
    names = saved_vectors()
    table = spice.wrdata(folder / "lane.txt", len(names))
    return dict(time=table[:, 0], **{name: table[:, k + 1] for k, name in enumerate(names)})


def last_before(times, moments):
    """The last of `times` before each of `moments`."""
    times = numpy.asarray(times)
    index = numpy.searchsorted(times, moments) - 1
    if numpy.any(index < 0):
        raise ValueError("an edge has no clock before it")
    return times[index]


def period_errors(measured, codes, moves, code, nominal):
    """Errors in % of the periods from edge j to edge j + 2 where both steps between them run at code with no
    PHASE move and both edges were measured (measured is nan where an edge was missing)."""
    measured = numpy.asarray(measured, dtype=float)
    if len(codes) != len(moves) or len(codes) < measured.size - 1:
        raise ValueError(f"{measured.size} edges, {len(codes)} codes and {len(moves)} moves")
    return [lane.period_error_pct([measured[j], measured[j + 2]], nominal) for j in range(measured.size - 2)
            if codes[j] == code and codes[j + 1] == code and moves[j] == 0 and moves[j + 1] == 0
            and numpy.isfinite(measured[j]) and numpy.isfinite(measured[j + 2])]


def evaluate(wave, vdd, part, log=print):
    """The measurements of one part from its waveforms, as a dict; raises when one can't be measured."""
    reset = part[0]
    time = wave["time"]
    half = vdd / 2
    hysteresis = 0.1 * vdd

    # reset release and the ring
    released = measure.crossings(time, wave["rst_b"], half, "rise", hysteresis)
    if released.size != 1:
        raise ValueError(f"rst_b rose {released.size} times, once expected")
    release = float(released[0])
    tap_rises = [measure.crossings(time, wave[f"ph{k}"], half, "rise", hysteresis) for k in range(TAPS)]
    ring_edges = tap_rises[0][tap_rises[0] > release]
    ring_mhz = (ring_edges.size - 1) / (ring_edges[-1] - ring_edges[0]) / 1e6
    sequence_times, sequence_taps = lane.ring_sequence(tap_rises, release)
    start = int(numpy.flatnonzero(sequence_taps == reset[1])[0])

    # lane edges and the gated clock of the path behind each
    rises = measure.crossings(time, wave["clk"], half, "rise", hysteresis)
    falls = measure.crossings(time, wave["clk"], half, "fall", hysteresis)
    rises, falls = rises[rises > release], falls[falls > release]
    clock_a = measure.crossings(time, wave["xlane.clock_a"], half, "rise", hysteresis)
    clock_b = measure.crossings(time, wave["xlane.clock_b"], half, "rise", hysteresis)
    fired_a, fired_b = last_before(clock_a, rises), last_before(clock_b, falls)
    select_a = numpy.column_stack([wave[f"xlane.select_a{k}"] for k in range(TAPS)])
    select_b = numpy.column_stack([wave[f"xlane.select_b{k}"] for k in range(TAPS)])
    taps_a = lane.selected_taps(time, select_a, fired_a, half)
    taps_b = lane.selected_taps(time, select_b, fired_b, half)

    # latency from the tap each path really fired on, which does not lean on the model
    latency_rise = float(numpy.median(lane.latencies(rises, fired_a, taps_a, tap_rises)))
    latency_fall = float(numpy.median(lane.latencies(falls, fired_b, taps_b, tap_rises)))
    for name, value in (("rising", latency_rise), ("falling", latency_fall)):
        if not 0 < value < TAPS * DELTA:
            raise ValueError(f"{name} latency {value * 1e12:.0f} ps is not within one ring cycle")

    # copies, in lane edge numbers (edge 0 is the first rise after release)
    edges = numpy.sort(numpy.concatenate([rises, falls]))
    copies = measure.crossings(time, wave["xlane.copy"], half, "rise", hysteresis)
    copies = copies[copies > release]
    toggles, _ = timeline(part)
    if copies.size != len(toggles):
        raise ValueError(f"{copies.size} copies for {len(toggles)} load toggles")
    copy_edges = [int(numpy.searchsorted(edges, moment)) - 1 for moment in copies]
    first_steps = lane.application_steps(copy_edges)
    table = words(part)
    schedule = [(0,) + table[0]] + [(step,) + word for step, word in zip(first_steps, table[1:])]

    # model
    count = edges.size + 8
    positions, in_force, moves = lane.walk(schedule, count)
    on_taps = lane.expected_taps(sequence_times, sequence_taps, start, positions)
    expected_rises = on_taps[0::2] + latency_rise
    expected_falls = on_taps[1::2] + latency_fall
    until = min(time[-1], sequence_times[-1]) - 2 * DELTA
    tolerance = DELTA / 2
    misplaced = lane.misplaced(expected_rises, expected_falls, rises, falls, tolerance, until)

    # edge j as measured, through the expected edge it serves
    measured = numpy.full(on_taps.size, numpy.nan)
    for parity, expected, lane_edges in ((0, expected_rises, rises), (1, expected_falls, falls)):
        served = lane.match(expected, lane_edges, tolerance)
        measured[parity::2][served >= 0] = lane_edges[served[served >= 0]]

    # ticks after reset
    first = [taps_a[0], taps_b[0], taps_a[1], taps_b[1], taps_a[2], taps_b[2]]
    log(f"first six taps after reset at FREQ {reset[0]} PHASE {reset[1]}: {first}")

    # net shift after each PHASE change
    shift_errors = 0
    for k in range(1, len(schedule)):
        if table[k][1] == table[k - 1][1]:
            continue
        held = schedule[:k] + [(schedule[k][0], table[k][0], table[k - 1][1])]
        last = (schedule[k + 1][0] if k + 1 < len(schedule) else count) - 1
        last = min(last, int(numpy.flatnonzero(numpy.isfinite(measured))[-1]))
        without = lane.steps(held, last + 1)
        seen = (measured[last] - (lane.expected_taps(sequence_times, sequence_taps, start, without)[last]
                                  + (latency_rise if last % 2 == 0 else latency_fall))) / DELTA
        want = int(lane.steps(schedule[:k + 1], last + 1)[last] - without[last])
        log(f"PHASE {table[k - 1][1]} -> {table[k][1]}: net shift {seen:+.2f} steps at edge {last}, {want:+d} due")
        if want != table[k][1] - table[k - 1][1]:
            log(f"PHASE {table[k - 1][1]} -> {table[k][1]} had not finished by edge {last}")

        # an edge from before the word applied can't show the shift, which happens when later edges are missing
        if last < schedule[k][0] or not numpy.isfinite(seen) or round(seen) != want:
            shift_errors += 1

    # periods at FREQ 8 and 12 where no PHASE move falls inside
    codes = numpy.array([table[k][0] for k in in_force])
    periods = {}
    for freq in PERIOD_FREQS:
        code = lane.freq_code(freq)
        if not numpy.any(codes == code):
            continue
        judged = period_errors(measured, codes, moves, code, period(freq))
        if judged:
            periods[freq] = max(judged)

    # select and interlock at FREQ 7.5
    code = lane.freq_code(SELECT_FREQ)
    clocks = {0: (fired_a, select_a, taps_a, wave["xlane.enable_b"], fired_b),
              1: (fired_b, select_b, taps_b, wave["xlane.enable_a"], fired_a)}
    settle, settle_tap, loop = [], [], []
    for j in range(min(on_taps.size, edges.size) - 1):
        if codes[j] != code:
            continue
        own, lines, taps, other_enable, other_clock = clocks[j % 2]
        k = j // 2
        if k >= own.size or (j + 1) // 2 >= other_clock.size:
            continue
        clock, next_other = own[k], other_clock[(j + 1) // 2]
        both = numpy.column_stack([lines, numpy.column_stack([wave[f"xlane.select_{'ab'[j % 2]}{n}_b"] for n in range(TAPS)])])
        delay = lane.settle_times(time, both, [clock], [next_other], vdd, SETTLE_BAND)[0]
        tap_edge = last_before(tap_rises[taps[k]], [clock])[0]
        enable = measure.crossings(time, other_enable, half, "rise", hysteresis)
        enable = enable[enable > tap_edge]
        if enable.size == 0:
            raise ValueError(f"the other path's enable never rose after edge {j}")
        settle.append(delay)
        settle_tap.append(delay + clock - tap_edge)
        loop.append(enable[0] - tap_edge)
    if numpy.any(codes == code) and not settle:
        raise ValueError(f"no edge at FREQ {SELECT_FREQ} could be judged")

    log(f"copies at lane edges {copy_edges}; words apply from steps {first_steps}")
    log(f"latency {latency_rise * 1e12:.0f} ps rising, {latency_fall * 1e12:.0f} ps falling")
    if settle:
        log(f"FREQ {SELECT_FREQ}: {len(settle)} edges, select settles {max(settle) * 1e12:.0f} ps after the path's "
            f"clock ({max(settle_tap) * 1e12:.0f} ps after its tap at the pin), interlock {max(loop) * 1e12:.0f} ps")
    return {"ring_mhz": ring_mhz,
            "misplaced_edges": misplaced,
            "runt_pulses": lane.runt_pulses(time[time > release], wave["clk"][time > release],
                                            RUNT_LOW * vdd, RUNT_HIGH * vdd, RUNT_WIDTH),
            "periods": periods,
            "settle": settle,
            "settle_tap": settle_tap,
            "loop": loop,
            "ticks": first if tuple(reset) == TICKS_WORD else None,
            "phase_shift_errors": shift_errors,
            "edges_checked": int(numpy.count_nonzero(on_taps + min(latency_rise, latency_fall) < until))}


def combine(results):
    """The bench's figures from every part's measurements; raises when a case ran in no part."""
    periods = {}
    for result in results:
        for freq, error in result["periods"].items():
            periods[freq] = max(periods.get(freq, 0.0), error)
    for freq in PERIOD_FREQS:
        if freq not in periods:
            raise ValueError(f"no lane period at FREQ {freq} could be judged")
    settle = [delay for result in results for delay in result["settle"]]
    settle_tap = [delay for result in results for delay in result["settle_tap"]]
    loop = [delay for result in results for delay in result["loop"]]
    if not settle:
        raise ValueError(f"no edge ran at FREQ {SELECT_FREQ}")
    ticks = [result["ticks"] for result in results if result["ticks"] is not None]
    if len(ticks) != 1:
        raise ValueError(f"{len(ticks)} parts start at FREQ {TICKS_WORD[0]} PHASE {TICKS_WORD[1]}, one expected")
    ring_mhz = max((result["ring_mhz"] for result in results), key=lambda mhz: abs(mhz - TARGET_MHZ))
    return {"ring_mhz": ring_mhz,
            "select_margin_pct": lane.margin_pct(settle, SELECT_FREQ * DELTA),
            "misplaced_edges": sum(result["misplaced_edges"] for result in results),
            "runt_pulses": sum(result["runt_pulses"] for result in results),
            "period_error_pct": max(periods.values()),
            "interlock_margin_pct": lane.margin_pct(loop, INTERLOCK_WINDOW),
            "ticks_ok": int(ticks[0] == TICKS),
            "phase_shift_errors": sum(result["phase_shift_errors"] for result in results),
            "select_settle_ps": max(settle) * 1e12,
            "select_settle_after_tap_ps": max(settle_tap) * 1e12,
            "interlock_ps": max(loop) * 1e12,
            "edges_checked": sum(result["edges_checked"] for result in results)}


def main():
    corner = spice.Corner()
    cpu_before = spice.children_cpu_seconds()

    band, vctrl = preset(corner, corner.folder / "preset")

    folder = corner.folder / "lane"
    fixture, ring_running = trim(corner, ring_fixture(corner, band, vctrl), folder)

    # one part costs less than two side by side, which each pay a reset word, an operating point and a lane state
    folders = [folder / f"part{number}" for number in range(1, len(PARTS) + 1)]
    waves = [run(corner, fixture, ring_running, part, where) for part, where in zip(PARTS, folders)]

    results = []
    for number, (part, wave) in enumerate(zip(PARTS, waves), 1):
        def log(text, number=number):
            print(f"part {number}: {text}", file=sys.stderr)
        results.append(evaluate(wave, corner.vdd, part, log=log))
        stop = wave["time"][-1]
        log(f"{stop * 1e9:.1f} ns, {(wave['time'].size - 1) / (stop * TARGET_MHZ * 1e6):.1f} points a ring cycle, "
            f"{spice_cpu_minutes(folders[number - 1] / 'lane.log'):.2f} CPU minutes")
    figures = combine(results)
    for result in results:
        if abs(result["ring_mhz"] / TARGET_MHZ - 1) > RING_TOLERANCE:
            raise spice.SimulationError(f"the ring ran at {result['ring_mhz']:.3f} MHz, not {TARGET_MHZ} MHz within 0.2%")
    for name, value in figures.items():
        spice.figure(name, value)

    points = sum(wave["time"].size - 1 for wave in waves)
    simulated = sum(wave["time"][-1] for wave in waves)
    spice.figure("points_per_cycle", points / (simulated * TARGET_MHZ * 1e6))
    spice.figure("longest_run_cpu_minutes", max(spice_cpu_minutes(where / "lane.log") for where in folders))
    spice.figure("cpu_minutes", (spice.children_cpu_seconds() - cpu_before) / 60)
    return 0


if __name__ == "__main__":
    spice.bench("lane", main)
