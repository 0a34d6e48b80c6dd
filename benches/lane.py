import pathlib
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
RELEASE_REQUEST = 12e-9
MAXSTEP = 50e-12
TICKS = [0, 12, 8, 4, 1, 13]
RUNT_LOW, RUNT_HIGH = 0.2, 0.8
RUNT_WIDTH = 3 * DELTA
SETTLE_BAND = 0.1
INTERLOCK_WINDOW = 7 * DELTA
TRIM_STOP = 30e-9
TRIM_SETTLE = 5e-9
TRIM_CYCLES = 8
TRIM_TOLERANCE = 5e-4
TRIM_KVCO = 300e6
TRIM_STEPS = 4

# the word at reset, then each load as (FREQ, PHASE, lane periods it should run); PHASE moves up only
# where FREQ allows a 15 step, so not at 15.999
RESET_WORD = (12.25, 0)
SCHEDULE = [(8, 0, 4), (12, 1, 4), (8, 0, 4), (15.999, 0, 3), (7.5, 3, 4), (9.25, 3, 4), (10.5, 1, 4), (13.75, 6, 5)]
PERIOD_FREQS = (8, 12)
SELECT_FREQ = 7.5
COPY_PERIODS = 2
HOLD_PERIODS = 3


def period(freq):
    return 2 * freq * DELTA


def timeline():
    """Load toggle times and the stop time, from the lane's longest copy and apply delays at nominal periods.

    A word is held until the next toggle, at least three periods of the FREQ running when it was loaded,
    and each word runs about its own periods before the next one applies.
    """
    applied = [(0.0, RESET_WORD[0])]

    def running(moment):
        return max((start, freq) for start, freq in applied if start <= moment)[1]

    toggles = []
    moment = RELEASE_REQUEST + 5e-9
    for freq, _, own in SCHEDULE:
        toggles.append(moment)
        copy = moment + COPY_PERIODS * period(running(moment))
        start = copy + lane.APPLY_AFTER_COPY / 2 * period(running(copy))
        applied.append((start, freq))
        hold = moment + HOLD_PERIODS * period(running(moment)) + 1e-9
        moment = max(hold, start + (own - COPY_PERIODS - lane.APPLY_AFTER_COPY / 2) * period(freq))
    return toggles, start + own * period(freq)


def words():
    """(FREQ code, PHASE) at reset and for each load."""
    return [(lane.freq_code(RESET_WORD[0]), RESET_WORD[1])] + [(lane.freq_code(f), p) for f, p, _ in SCHEDULE]


def pwl(points):
    """A PWL point list from (time, level) pairs."""
    return " ".join(f"{moment:.6g} {level:.4g}" for moment, level in points)


def step_points(vdd, at):
    """A rise from 0 to vdd that starts at `at`."""
    return pwl([(0.0, 0.0), (at, 0.0), (at + EDGE, vdd)])


def ring_fixture(corner, band, vctrl):
    """Template values of the bias and vco at the preset band and vctrl."""
    vdd = corner.vdd
    values = {"vdd": f"{vdd:.4g}", "vctrl": f"{vctrl:.6g}", "enable": step_points(vdd, ENABLE_AT)}
    for bit, level in enumerate(ring.band_levels(corner, band)):
        values[f"b{bit}"] = f"{level:.4g}"
    return values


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
    """Frequency of the ring alone at the fixture's vctrl, under the lane run's own step control."""
    analysis = f"tran 5p {TRIM_STOP:.4g} 0 {MAXSTEP:.4g}\nwrdata {name}.txt v(ph0)"
    text = spice.fill("benches/lane/ring_point.sp", corner=corner.name, **corner.includes(), **fixture,
                      analysis=analysis)
    spice.run(text, folder, name, 10)
    time, ph0 = spice.wrdata(folder / f"{name}.txt", 1).T
    ready = time > ENABLE_AT + TRIM_SETTLE
    return measure.frequency(time[ready], ph0[ready], corner.vdd / 2, 1, TRIM_CYCLES, 0.1 * corner.vdd)


def trim(corner, fixture, folder):
    """The fixture with vctrl moved until the ring runs at TARGET_MHZ within TRIM_TOLERANCE.

    The preset comes from the ring bench's coarser step control, which leaves this run's ring up to 1% fast,
    and the lane period is judged against the nominal 2·FREQ·Δ.
    """
    target = TARGET_MHZ * 1e6
    vctrl = float(fixture["vctrl"])
    points = [(vctrl, ring_hz(corner, fixture, folder, "trim0"))]
    slope = TRIM_KVCO
    while True:
        vctrl, hz = points[-1]
        if abs(hz / target - 1) < TRIM_TOLERANCE:
            spice.figure("trimmed_vctrl", vctrl)
            return fixture | {"vctrl": f"{vctrl:.6g}"}
        if len(points) > TRIM_STEPS:
            break
        if len(points) > 1 and points[-1][0] != points[-2][0]:
            slope = (points[-1][1] - points[-2][1]) / (points[-1][0] - points[-2][0])
        if not slope > 0:
            break
        vctrl += (target - hz) / slope
        points.append((vctrl, ring_hz(corner, fixture | {"vctrl": f"{vctrl:.6g}"}, folder, f"trim{len(points)}")))
    raise spice.SimulationError(f"the ring did not reach {TARGET_MHZ} MHz within {TRIM_STEPS} trim steps: "
                                + ", ".join(f"{v:.4f} V {f / 1e6:.3f} MHz" for v, f in points))


def saved_vectors():
    names = ["clk", "rst_b"] + [f"ph{k}" for k in range(TAPS)]
    names += ["xlane.clock_a", "xlane.clock_b", "xlane.copy", "xlane.enable_a", "xlane.enable_b"]
    for path in "ab":
        names += [f"xlane.select_{path}{k}" for k in range(TAPS)] + [f"xlane.select_{path}{k}_b" for k in range(TAPS)]
    return names


def ring_state(corner, fixture, folder):
    """Node voltages of the ring, bias and tap loads at their operating point, with en low."""
    text = spice.fill("benches/lane/ring_point.sp", corner=corner.name, **corner.includes(), **fixture,
                      analysis="op\nprint all")
    log = spice.run(text, folder, "ring_state", 10)
    state = {}
    for line in log.splitlines():
        words = line.split()
        if len(words) == 3 and words[1] == "=" and "#" not in words[0] and not words[0].startswith("n."):
            state[words[0]] = float(words[2])
    if not any(name.startswith("ph") for name in state):
        raise spice.SimulationError("the ring's operating point printed no tap voltage")
    return state


def read_last_point(path):
    """The last point of every vector in an ASCII raw file, by name."""
    lines = path.read_text().splitlines()
    try:
        count = int(next(line for line in lines if line.startswith("No. Variables:")).split(":")[1])
        start = lines.index("Variables:")
        names = [lines[start + 1 + k].split()[1] for k in range(count)]
        values = lines.index("Values:")
    except (StopIteration, ValueError, IndexError):
        raise spice.SimulationError(f"{path} is not an ASCII raw file") from None
    numbers = " ".join(lines[values + 1:]).split()
    if len(numbers) < count + 1 or len(numbers) % (count + 1):
        raise spice.SimulationError(f"{path} holds {len(numbers)} numbers for {count} vectors")
    last = numbers[-count:]
    return {name: float(value) for name, value in zip(names, last)}


def lane_state(corner, state, folder):
    """Node voltages of the lane in reset, from a short zero start with its taps held at the ring's levels.

    The result gives the bench deck its initial conditions.
    """
    vdd = corner.vdd
    code, phase = words()[0]
    levels = {f"ph{k}": state[f"ph{k}"] for k in range(TAPS)}
    levels |= {f"f{bit}": vdd if code >> bit & 1 else 0 for bit in range(16)}
    levels |= {f"p{bit}": vdd if phase >> bit & 1 else 0 for bit in range(4)}
    text = spice.fill("benches/lane/lane_reset.sp", corner=corner.name, **corner.includes(), vdd=f"{vdd:.4g}",
                      **{pin: f"{level:.6g}" for pin, level in levels.items()})
    spice.run(text, folder, "lane_state", 10)
    raw = read_last_point(folder / "lane_state.raw")
    return {name[2:-1]: value for name, value in raw.items() if name.startswith("v(xlane.") and "#" not in name}


def deck(corner, fixture, stop, state):
    """The lane on the ring with the other lanes' tap buffers, its word, load and reset sources, one transient.

    The ring's operating point and the lane's reset state are given as initial conditions, which hold every
    node for the operating point. As a nodeset they were not enough: the lane's latches and flops kept the
    operating point from converging.
    """
    vdd = corner.vdd
    toggles, _ = timeline()
    initial = "\n".join(f".ic v({name})={value:.6g}" for name, value in sorted(state.items()))

    # words, set half a nanosecond before their load toggles as the register block does
    changes = [0.0] + [moment - 0.5e-9 for moment in toggles]
    codes = [(moment, code) for moment, (code, _) in zip(changes, words())]
    phases = [(moment, phase) for moment, (_, phase) in zip(changes, words())]
    loads = [(0.0, 0)] + [(moment, (k + 1) % 2) for k, moment in enumerate(toggles)]
    sources = bit_points("f", codes, vdd, 16) | bit_points("p", phases, vdd, 4) | bit_points("load", loads, vdd, 1)

    vectors = " ".join(f"v({name})" for name in saved_vectors())
    return spice.fill("benches/lane/lane_on_ring.sp", corner=corner.name, **corner.includes(), **fixture,
                      initial=initial, **sources, request=step_points(vdd, RELEASE_REQUEST),
                      power=step_points(vdd, CLEAR_UNTIL), vectors=vectors, stop=f"{stop:.6g}",
                      maxstep=f"{MAXSTEP:.4g}")


def run(corner, fixture, folder, minutes=70):
    """Run the lane deck and return its waveforms by name."""
    _, stop = timeline()
    state = ring_state(corner, fixture, folder)
    state |= lane_state(corner, state, folder)
    spice.run(deck(corner, fixture, stop, state), folder, "lane", minutes)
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


def evaluate(wave, vdd, log=print):
    """Every figure of the bench from its waveforms, as a dict; raises when one can't be measured."""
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
    start = int(numpy.flatnonzero(sequence_taps == RESET_WORD[1])[0])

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
    toggles, _ = timeline()
    if copies.size != len(toggles):
        raise ValueError(f"{copies.size} copies for {len(toggles)} load toggles")
    copy_edges = [int(numpy.searchsorted(edges, moment)) - 1 for moment in copies]
    first_steps = lane.application_steps(copy_edges)
    schedule = [(0,) + words()[0]] + [(step,) + word for step, word in zip(first_steps, words()[1:])]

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
    log(f"first six taps after reset at FREQ {RESET_WORD[0]}: {first}")

    # net shift after each PHASE change
    shift_errors = 0
    table = words()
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
        if not numpy.isfinite(seen) or round(seen) != want:
            shift_errors += 1

    # periods at FREQ 8 and 12 where no PHASE move falls inside
    codes = numpy.array([table[k][0] for k in in_force])
    worst_period = 0.0
    for freq in PERIOD_FREQS:
        code = lane.freq_code(freq)
        for j in range(on_taps.size - 2):
            if codes[j] == code and codes[j + 1] == code and moves[j] == 0 and moves[j + 1] == 0:
                if numpy.isfinite(measured[j]) and numpy.isfinite(measured[j + 2]):
                    error = lane.period_error_pct([measured[j], measured[j + 2]], period(freq))
                    worst_period = max(worst_period, error)
        if not numpy.any(codes == code):
            raise ValueError(f"no step ran at FREQ {freq}")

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
    if not settle:
        raise ValueError(f"no edge ran at FREQ {SELECT_FREQ}")

    log(f"copies at lane edges {copy_edges}; words apply from steps {first_steps}")
    log(f"latency {latency_rise * 1e12:.0f} ps rising, {latency_fall * 1e12:.0f} ps falling")
    log(f"FREQ {SELECT_FREQ}: {len(settle)} edges, select settles {max(settle) * 1e12:.0f} ps after the path's clock "
        f"({max(settle_tap) * 1e12:.0f} ps after its tap at the pin), interlock {max(loop) * 1e12:.0f} ps")
    return {"ring_mhz": ring_mhz,
            "select_margin_pct": lane.margin_pct(settle, SELECT_FREQ * DELTA),
            "misplaced_edges": misplaced,
            "runt_pulses": lane.runt_pulses(time[time > release], wave["clk"][time > release],
                                            RUNT_LOW * vdd, RUNT_HIGH * vdd, RUNT_WIDTH),
            "period_error_pct": worst_period,
            "interlock_margin_pct": lane.margin_pct(loop, INTERLOCK_WINDOW),
            "ticks_ok": int(first == TICKS),
            "phase_shift_errors": shift_errors,
            "select_settle_ps": max(settle) * 1e12,
            "select_settle_after_tap_ps": max(settle_tap) * 1e12,
            "interlock_ps": max(loop) * 1e12,
            "edges_checked": int(numpy.count_nonzero(on_taps + min(latency_rise, latency_fall) < until))}


def main():
    corner = spice.Corner()
    cpu_before = spice.children_cpu_seconds()

    band, vctrl = ring.printed_preset(corner, TARGET_MHZ)

    folder = corner.folder / "lane"
    wave = run(corner, trim(corner, ring_fixture(corner, band, vctrl), folder), folder)
    figures = evaluate(wave, corner.vdd, log=lambda text: print(text, file=sys.stderr))
    if abs(figures["ring_mhz"] / TARGET_MHZ - 1) > RING_TOLERANCE:
        raise spice.SimulationError(f"the ring ran at {figures['ring_mhz']:.3f} MHz, not {TARGET_MHZ} MHz within 0.2%")
    for name, value in figures.items():
        spice.figure(name, value)

    points = wave["time"].size
    spice.figure("points_per_cycle", (points - 1) / (wave["time"][-1] * TARGET_MHZ * 1e6))
    spice.figure("cpu_minutes", (spice.children_cpu_seconds() - cpu_before) / 60)
    return 0


if __name__ == "__main__":
    spice.bench("lane", main)
