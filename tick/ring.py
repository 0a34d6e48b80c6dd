"""Open-loop runs of the ring: the vco and bias with four lanes' input buffers on every tap."""

import pathlib
import re
import tomllib

import numpy

from tick import measure, spice

OPEN_LOOP = "benches/ring/open_loop.sp"
BIAS_POINT = "benches/ring/bias_point.sp"
STARTUP = "benches/ring/startup.sp"
BIAS_START = "benches/ring/bias_start.sp"
TAP_LOADS = spice.ROOT / "benches" / "ring" / "tap_loads.sp"
WINDOW = spice.ROOT / "benches" / "window.toml"
EDGE = 80e-12
ENABLE_AT = 0.3e-9
SKIP_EDGES = 1
CYCLES = 3
STEPS_PER_CYCLE = 50
FIRST_GUESS_HZ = 135e6
VCTRL_SHARE = 0.75
BAND_STEP = 1.1
BAND_OFFSET = 3
GUESS_TOLERANCE = 0.15
RETRIES = 3
SAVED = "v(ph0) i(vring) i(vbias) i(vload)"
START_BAND = 8
LATCHED = ".nodeset " + " ".join(f"v(xvco.q{stage})=0 v(xvco.qb{stage})={{vdd}}" for stage in range(8))
NODE = re.compile(r"^([a-z][a-z0-9_.]*)\s+=\s+([-+0-9.eE]+)$")
_starts = {}


def window(corner):
    """Ends of the control window at the corner's supply, in volts, from the shared window file."""
    with open(WINDOW, "rb") as file:
        window_file = tomllib.load(file)
    return window_file["bottom_v"], corner.vdd - window_file["headroom_v"]


def _fill(template, corner, **values):
    """A ring deck from its template, with the corner's includes and supply and the given values."""
    return spice.fill(template, corner=corner.name, **corner.includes(), tap_loads=TAP_LOADS,
                      vdd=f"{corner.vdd:.4g}", **values)


def node_voltages(log):
    """Node voltages that `print all` wrote after an operating point, by node name.

    Device-internal and thermal nodes are left out, and a log with no node raises.
    """
    found = {}
    for line in log.splitlines():
        match = NODE.match(line.strip())
        if match and not match.group(1).endswith(".dt"):
            found[match.group(1)] = float(match.group(2))
    if not found:
        raise spice.SimulationError("the operating point printed no node voltage")
    return found


def start(corner, folder, temp=None, template=OPEN_LOOP, **includes):
    """.nodeset lines for every node of the open-loop deck with en low, from one operating point a
    temperature in band START_BAND at mid-window.

    Without them every transient's operating point needs gmin stepping, a fifth of a point's time, and
    at -40 C on the slow models every stepping method fails. A temperature other than the corner's starts
    from the corner's own point. Another open-loop template, with the same sources and the paths that it
    includes besides the ring deck's, can stand in for OPEN_LOOP.
    """
    key = (corner.name, temp, template)
    if key not in _starts:
        nodesets = (LATCHED.replace("{vdd}", f"{corner.vdd:.4g}") if temp is None
                    else start(corner, folder, None, template, **includes))
        bottom, top = window(corner)
        lines = [] if temp is None else [f"option temp={temp:g}"]
        lines += _settings(corner, START_BAND, (bottom + top) / 2) + ["op", "print all"]
        deck = _fill(template, corner, enable_at=f"{ENABLE_AT:.4g}", edge=f"{EDGE:.4g}", nodesets=nodesets,
                     analyses="\n".join(lines), **includes)
        name = "start" if temp is None else f"start_{temp:g}"
        voltages = node_voltages(spice.run(deck, folder, name))
        _starts[key] = spice.nodesets(voltages)
    return _starts[key]


def _settings(corner, band, vctrl):
    """alter commands that set the band bits and vctrl."""
    lines = [f"alter vb{bit} dc={level:.4g}" for bit, level in enumerate(band_levels(corner, band))]
    return lines + [f"alter vvctrl dc={vctrl:.5g}"]


def band_levels(corner, band):
    """Source levels of b0 to b3 for a band number."""
    if not 0 <= band < 16 or int(band) != band:
        raise ValueError(f"band {band!r} is not 0 to 15")
    return [corner.vdd if int(band) >> bit & 1 else 0.0 for bit in range(4)]


def _transient(guess_hz):
    """Time step and stop time for a point whose frequency is about guess_hz."""
    period = 1 / guess_hz
    step = period / STEPS_PER_CYCLE
    stop = ENABLE_AT + (SKIP_EDGES + CYCLES + 2) * period
    return step, stop


def _deck(corner, points, temp, tag):
    """Analysis lines that run every (band, vctrl, guess) point in turn and write ph0 and supply currents."""
    lines = [] if temp is None else [f"option temp={temp:g}"]
    for index, (band, vctrl, guess) in enumerate(points):
        step, stop = _transient(guess)
        lines += _settings(corner, band, vctrl)
        lines.append(f"tran {step:.4g} {stop:.4g} 0 {step:.4g}")
        lines.append(f"wrdata {tag}_{index}.txt {SAVED}")
    return lines


def _temperatures(log):
    """Analysis temperatures that ngspice reports in its log."""
    found = []
    for line in log.splitlines():
        if "Doing analysis at TEMP" in line:
            found.append(float(line.split("=")[1].split()[0]))
    return found


def _measure(corner, path):
    """Frequency in Hz and mean ring, bias and load supply currents in A over the measured cycles."""
    table = spice.wrdata(path, 4)
    time, ph0 = table[:, 0], table[:, 1]
    edges = measure.crossings(time, ph0, corner.vdd / 2, "rise", hysteresis=0.1 * corner.vdd)
    used = edges[edges > ENABLE_AT][SKIP_EDGES:]
    if used.size < CYCLES + 1:
        estimate = (used.size - 1) / (used[-1] - used[0]) if used.size >= 2 else None
        return None, estimate
    used = used[:CYCLES + 1]
    hz = CYCLES / (used[-1] - used[0])
    window_mask = (time >= used[0]) & (time <= used[-1])
    span = time[window_mask]
    currents = [-numpy.trapezoid(table[window_mask, column], span) / (span[-1] - span[0]) for column in (2, 3, 4)]
    return {"hz": hz, "ring_a": currents[0], "bias_a": currents[1], "load_a": currents[2]}, hz


def run_points(corner, folder, points, temp=None, tag="ring", template=OPEN_LOOP, retries=RETRIES, **includes):
    """Measure each (band, vctrl) point and return one dict per point.

    Each point starts from the state that en low forces, with en raised at ENABLE_AT as the sequencer
    does. A point whose frequency is far from its guess, or that gives too few cycles, is run again with
    the measured estimate, at most `retries` times, so every figure comes from about STEPS_PER_CYCLE steps
    a cycle. template and includes are as in start().
    """
    pending = [(band, vctrl, guess) for band, vctrl, guess in points]
    results = [None] * len(pending)
    order = list(range(len(pending)))
    for attempt in range(retries + 1):
        if not order:
            break
        name = f"{tag}_{attempt}"
        deck = _fill(template, corner, enable_at=f"{ENABLE_AT:.4g}", edge=f"{EDGE:.4g}",
                     nodesets=start(corner, folder, temp, template, **includes),
                     analyses="\n".join(_deck(corner, [pending[i] for i in order], temp, name)), **includes)
        log = spice.run(deck, folder, name)
        if temp is not None:
            seen = _temperatures(log)
            if not seen or any(abs(value - temp) > 1e-6 for value in seen):
                raise spice.SimulationError(f"{name}: ngspice did not report running at {temp:g} C")
        again = []
        for slot, index in enumerate(order):
            band, vctrl, guess = pending[index]
            try:
                result, estimate = _measure(corner, folder / f"{name}_{slot}.txt")
            except ValueError as error:
                raise spice.SimulationError(f"{name}, band {band}, vctrl {vctrl:g} V: {error}") from None
            close = estimate is not None and abs(estimate / guess - 1) <= GUESS_TOLERANCE
            if result is not None and close:
                results[index] = dict(result, band=band, vctrl=vctrl)
                continue

            # a low guess gives a longer run with a finer step
            if estimate is None:
                estimate = guess / 3
            elif result is None:
                estimate *= 1 - GUESS_TOLERANCE
            pending[index] = (band, vctrl, estimate)
            again.append(index)
        order = again
    if order:
        band, vctrl, _ = pending[order[0]]
        raise spice.SimulationError(f"band {band} at vctrl {vctrl:g} V gave no steady frequency after {retries} reruns")
    return results


def _guesses(lower, count):
    """Frequency guesses for the next band from the rows already measured below it, in Hz.

    Two rows give the ratio between bands, one row a step of BAND_STEP and none FIRST_GUESS_HZ.
    """
    if len(lower) == 0:
        return [FIRST_GUESS_HZ] * count
    if len(lower) == 1:
        return list(lower[-1] * BAND_STEP)
    return list(lower[-1] * lower[-1] / lower[-2])


def _first_row(corner, folder, band, vctrls, temp):
    """Points of the first band one run at a time, each guessed from the one before, with VCTRL_SHARE
    of the frequency taken as proportional to vctrl."""
    results = []
    guess = FIRST_GUESS_HZ
    for index, vctrl in enumerate(vctrls):
        if results:
            guess = results[-1]["hz"] * (1 + VCTRL_SHARE * (vctrl / vctrls[index - 1] - 1))
        results += run_points(corner, folder, [(band, vctrl, guess)], temp, tag=f"band{band}_point{index}")
    return results


def tuning(corner, folder, bands, vctrls, temp=None):
    """Table of frequencies in MHz, one row a band and one column a vctrl value.

    temp (in C) overrides the corner's temperature.
    """
    return tuning_records(corner, folder, bands, vctrls, temp)[0]


def tuning_records(corner, folder, bands, vctrls, temp=None):
    """tuning() with the run_points() record of every point, as (table, records by band and vctrl).

    Bands are run from the lowest up, and each guess is the band below at the same vctrl, so most
    points need a single run.
    """
    bands = [int(band) for band in bands]
    vctrls = [float(vctrl) for vctrl in vctrls]
    if not bands or not vctrls:
        raise ValueError("tuning needs at least one band and one vctrl value")
    table = numpy.zeros((len(bands), len(vctrls)))
    records = {}
    for row, band in enumerate(bands):
        if row == 0:
            results = _first_row(corner, folder, band, vctrls, temp)
        else:
            points = [(band, vctrl, guess) for vctrl, guess in zip(vctrls, _guesses(table[:row] * 1e6, len(vctrls)))]
            results = run_points(corner, folder, points, temp, tag=f"band{band}")
        table[row] = [result["hz"] / 1e6 for result in results]
        records.update({(band, vctrl): result for vctrl, result in zip(vctrls, results)})
    return table, records


def vmid(corner, folder):
    """The bias block's vmid at the corner, from an operating point."""
    log = spice.run(_fill(BIAS_POINT, corner), folder, "vmid")
    for line in log.splitlines():
        words = line.split()
        if len(words) == 3 and words[0] == "v(vmid)" and words[1] == "=":
            value = float(words[2])
            if 0 < value < corner.vdd:
                return value
            raise spice.SimulationError(f"vmid reads {value:g} V, outside the supply")
    raise spice.SimulationError("the operating point printed no vmid")


def lock_bands(table, target):
    """Bands whose range over the window, first to last column of a tuning table, contains target.

    Raises ValueError when no band reaches it, because then no band can lock there.
    """
    array = numpy.asarray(table, dtype=float)
    if array.ndim != 2 or array.shape[1] < 2 or not numpy.all(numpy.isfinite(array)):
        raise ValueError("a tuning table of bands by at least two vctrl points is needed")
    low, high = array.min(axis=1), array.max(axis=1)
    bands = [int(band) for band in numpy.flatnonzero((low <= target) & (high >= target))]
    if not bands:
        raise ValueError(f"no band reaches {target:g} within the window")
    return bands


def tracking_mv(vctrl, x):
    """Worst |x - vctrl| of the v-to-i over a sweep, in mV."""
    vctrl = measure._vector("vctrl", vctrl, 2)
    x = measure._vector("x", x, 2)
    if vctrl.size != x.size:
        raise ValueError(f"vctrl has {vctrl.size} points and x {x.size}")
    return float(numpy.max(numpy.abs(x - vctrl)) * 1e3)


def at_frequency(frequencies, values, target):
    """A value interpolated linearly to the target frequency between the two points that bracket it."""
    frequencies = measure._vector("frequencies", frequencies, 2)
    values = measure._vector("values", values, 2)
    if frequencies.size != values.size:
        raise ValueError(f"{frequencies.size} frequencies and {values.size} values")
    order = numpy.argsort(frequencies)
    frequencies, values = frequencies[order], values[order]
    if not frequencies[0] <= target <= frequencies[-1]:
        raise ValueError(f"{target:g} lies outside {frequencies[0]:g} to {frequencies[-1]:g}")
    return float(numpy.interp(target, frequencies, values))


def tracking(corner, folder, band, bottom, top, step=0.01):
    """x against vctrl of the v-to-i over the window, from a dc sweep with the ring stopped (en low)."""
    lines = _settings(corner, band, bottom) + [f"dc vvctrl {bottom:.5g} {top:.5g} {step:.4g}",
                                               "wrdata tracking.txt v(vctrl) v(xvco.x)"]
    deck = _fill(OPEN_LOOP, corner, enable_at=f"{ENABLE_AT:.4g}", edge=f"{EDGE:.4g}",
                 nodesets=start(corner, folder), analyses="\n".join(lines))
    spice.run(deck, folder, "tracking")
    table = spice.wrdata(folder / "tracking.txt", 2)
    if table.shape[0] < round((top - bottom) / step):
        raise spice.SimulationError(f"the tracking sweep stopped after {table.shape[0]} points")
    return tracking_mv(table[:, 1], table[:, 2])


def nearest_band(frequencies, target):
    """Band whose frequency is nearest the target, from a mapping of band to frequency."""
    if not frequencies:
        raise ValueError("no band frequencies given")
    return min(sorted(frequencies), key=lambda band: (abs(frequencies[band] - target), band))


def preset_guess(last, band, vctrl):
    """Frequency guess in Hz for a band and vctrl from the last (band, vctrl, hz) measured, or None.

    At a fixed vctrl the frequency runs close to proportional to the band number plus BAND_OFFSET, and
    VCTRL_SHARE of it to vctrl; with nothing measured, band 0 is taken at FIRST_GUESS_HZ.
    """
    if last is None:
        return FIRST_GUESS_HZ * (band + BAND_OFFSET) / BAND_OFFSET
    last_band, last_vctrl, hz = last
    return hz * (band + BAND_OFFSET) / (last_band + BAND_OFFSET) * (1 + VCTRL_SHARE * (vctrl / last_vctrl - 1))


def preset(corner, folder, target_mhz=400):
    """Band nearest target_mhz at vmid, and the vctrl that gives target_mhz in that band, as (band, vctrl).

    The band comes from a binary search like the sequencer's, with the neighbour above also measured;
    vctrl comes from at most four secant steps, and may lie outside the window when the ring cannot
    reach the target there.
    """
    centre = vmid(corner, folder)
    measured = {}
    runs = []

    def at(band, vctrl):
        guess = preset_guess(runs[-1] if runs else None, band, vctrl)
        result = run_points(corner, folder, [(band, vctrl, guess)], tag=f"preset{len(runs)}")[0]
        runs.append((band, vctrl, result["hz"]))
        return result["hz"] / 1e6

    # binary search at vmid
    band = 0
    for bit in (3, 2, 1, 0):
        trial = band | 1 << bit
        measured[trial] = at(trial, centre)
        if measured[trial] <= target_mhz:
            band = trial
    for neighbour in (band, band + 1):
        if neighbour <= 15 and neighbour not in measured:
            measured[neighbour] = at(neighbour, centre)
    band = nearest_band({b: measured[b] for b in (band, band + 1) if b in measured}, target_mhz)

    # secant on vctrl
    v0, f0 = centre, measured[band]
    v1 = centre + (0.1 if f0 < target_mhz else -0.1)
    f1 = at(band, v1)
    for _ in range(4):
        if f1 == f0:
            raise spice.SimulationError(f"band {band} does not tune between {v0:g} and {v1:g} V")
        v2 = v1 + (target_mhz - f1) * (v1 - v0) / (f1 - f0)
        v0, f0 = v1, f1
        v1, f1 = v2, at(band, v2)
        if abs(f1 / target_mhz - 1) < 1e-3:
            return band, float(v1)
    raise spice.SimulationError(f"band {band} did not reach {target_mhz} MHz within four secant steps")


def printed_preset(corner, target_mhz=400):
    """preset() in the corner's own folder, with the band and vctrl printed as the bench's figures."""
    band, vctrl = preset(corner, corner.folder / "preset", target_mhz)
    spice.figure("preset_band", band)
    spice.figure("preset_vctrl", vctrl)
    return band, vctrl


# en must stay low until the override has flushed all eight stages, 0.6 ns a stage in band 0 at ss
START_WAIT = 10e-9
START_LIMIT = 3e-9
START_SETTLE = 5e-9
START_TOLERANCE = 0.02
START_CYCLES = 5


def started(time, ph0, vdd, enable_at, expected_hz, start_limit=START_LIMIT, settle=START_SETTLE,
            tolerance=START_TOLERANCE, cycles=START_CYCLES):
    """1 when ph0 is quiet before enable_at, rises within start_limit after it, and runs at expected_hz
    within tolerance over `cycles` periods once `settle` has passed; else 0."""
    time = numpy.asarray(time, dtype=float)
    enable_at = float(enable_at)
    expected_hz = float(expected_hz)
    if not expected_hz > 0 or not start_limit > 0 or not settle >= start_limit:
        raise ValueError("expected_hz and start_limit must be above zero and settle at least start_limit")
    edges = measure.crossings(time, ph0, vdd / 2, "rise", hysteresis=0.1 * vdd)
    if time[-1] < enable_at + settle + (cycles + 1) / expected_hz:
        raise ValueError(f"the run ends at {time[-1]:.4g} s, too early to judge the start")
    if numpy.any(edges < enable_at):
        return 0
    if edges.size == 0 or edges[0] > enable_at + start_limit:
        return 0
    used = edges[edges > enable_at + settle]
    if used.size < cycles + 1:
        return 0
    used = used[-(cycles + 1):]
    hz = cycles / (used[-1] - used[0])
    return int(abs(hz / expected_hz - 1) <= tolerance)


def stopped_at(time, ph0, vdd, enable_at, hold):
    """The level of ph0 at the end of a run when it has not crossed mid-supply for the last `hold` seconds,
    or None when it still switches there."""
    time = measure._edges("time", time, 2)
    ph0 = measure._vector("ph0", ph0, 2)
    if ph0.size != time.size:
        raise ValueError(f"time has {time.size} points and ph0 {ph0.size}")
    hold = measure._positive("hold", hold)
    if time[-1] - hold < enable_at:
        raise ValueError(f"the run ends at {time[-1]:.4g} s, too early to hold {hold:.3g} s after en rose")
    edges = [measure.crossings(time, ph0, vdd / 2, edge, hysteresis=0.1 * vdd) for edge in measure.EDGES]
    if any(numpy.any(found > time[-1] - hold) for found in edges):
        return None
    return float(ph0[-1])



START_BANDS = (0, 7, 8, 15)
START_SHORT_SETTLE = 3e-9
START_SHORT_CYCLES = 3

# en pulses of one start-up run: the first starts from the latched state, the next from the hold that en
# low leaves on a running ring
START_DRIVES = (("direct", "slow"), ("slow", "direct"))
CLOCK_EDGE = 50e-12
CLOCK_HIGH = 1e-9
RESET_AT = 0.2e-9


def start_schedule(expected_hz, drives, wait=START_WAIT, settle=START_SHORT_SETTLE, cycles=START_SHORT_CYCLES):
    """Clock edges that toggle en, the switch levels that pick the flop's direct drive (1) or its 5 kohm
    path (0), and the stop time of one start-up run, as (pulses, clock points, switch points, stop).

    pulses holds (rise, fall) clock edge times, one pair a drive, each rise after `wait` of en low.
    """
    period = 1 / measure._positive("expected_hz", expected_hz)
    high = settle + (cycles + 2) * period
    pulses, clock, switch = [], [(0.0, 0.0)], []
    rise = wait
    for index, drive in enumerate(drives):
        if drive not in ("direct", "slow"):
            raise ValueError(f"drive {drive!r} is neither direct nor slow")
        fall = rise + high
        pulses.append((rise, fall))
        for edge in (rise, fall):
            clock += [(edge, 0.0), (edge + CLOCK_EDGE, 1.0), (edge + CLOCK_EDGE + CLOCK_HIGH, 1.0),
                      (edge + 2 * CLOCK_EDGE + CLOCK_HIGH, 0.0)]
        level = 1.0 if drive == "direct" else 0.0
        if index == 0:
            switch.append((0.0, level))
        else:
            switch += [(rise - wait / 2 - CLOCK_EDGE, switch[-1][1]), (rise - wait / 2, level)]
        rise = fall + wait
    return pulses, clock, switch, pulses[-1][1]


def pwl(points, scale=1.0):
    """A PWL source's point list from (time, level) pairs, levels multiplied by scale."""
    times = [time for time, _ in points]
    if any(later < earlier for earlier, later in zip(times, times[1:])):
        raise ValueError("PWL times must not fall")
    return " ".join(f"{time:.6g} {level * scale:.6g}" for time, level in points)


def crossing_after(time, values, level, after, direction="rise"):
    """First crossing of level in direction at or after `after`, interpolated, or None."""
    edges = measure.crossings(time, values, level, direction)
    edges = edges[edges >= after]
    return float(edges[0]) if edges.size else None


def started_pulses(time, en, ph0, vdd, pulses, expected_hz, wait=START_WAIT):
    """started() of ph0 for each en pulse, judged from en's own rise and over the stretch from half the
    hold before it to the clock edge that lowers en again; 0 for a pulse in which en never rises."""
    time = measure._edges("time", time, 2)
    en = measure._vector("en", en, 2)
    ph0 = measure._vector("ph0", ph0, 2)
    if not time.size == en.size == ph0.size:
        raise ValueError(f"time, en and ph0 have {time.size}, {en.size} and {ph0.size} points")
    results = []
    for index, (rise, fall) in enumerate(pulses):
        enable_at = crossing_after(time, en, vdd / 2, rise)
        if enable_at is None or enable_at > fall:
            results.append(0)
            continue
        begin = 0.0 if index == 0 else rise - wait / 2
        mask = (time >= begin) & (time <= fall)
        results.append(started(time[mask], ph0[mask], vdd, enable_at, expected_hz,
                               settle=START_SHORT_SETTLE, cycles=START_SHORT_CYCLES))
    return results


def startup(corner, folder, band, vctrl, expected_hz, drives, tag="startup"):
    """Start the ring at a band and vctrl with one en pulse a drive, the first from the latched state and
    each later one from the hold that en low leaves, and return started_pulses().

    en comes from a kit flop through about 20 fF of wire, either directly or through 5 kohm, which gives
    an edge at least as slow as that resistor into the drawn en load.
    """
    pulses, clock, switch, stop = start_schedule(expected_hz, drives)
    step = 1 / expected_hz / STEPS_PER_CYCLE
    lines = _settings(corner, band, vctrl) + [f"tran {step:.4g} {stop:.4g} 0 {step:.4g}",
                                              f"wrdata {tag}.txt v(ph0) v(en) v(xvco.q0) v(xvco.qb0)"]
    deck = _fill(STARTUP, corner, reset_at=f"{RESET_AT:.4g}", reset_end=f"{RESET_AT + CLOCK_EDGE:.4g}",
                 clock=pwl(clock, corner.vdd), direct=pwl(switch), analyses="\n".join(lines))
    spice.run(deck, folder, tag)
    table = spice.wrdata(folder / f"{tag}.txt", 4)
    return started_pulses(table[:, 0], table[:, 2], table[:, 1], corner.vdd, pulses, expected_hz)


def write_table(path, corner, vctrls, table, bands=None):
    """Write a tuning table as text: a comment line, the vctrl values, then one row a band (0 up unless given)."""
    table = numpy.asarray(table, dtype=float)
    bands = range(len(table)) if bands is None else bands
    lines = [f"# {corner.name} vdd={corner.vdd:g} MHz, one row a band",
             "band " + " ".join(f"{vctrl:.4f}" for vctrl in vctrls)]
    lines += [f"{band} " + " ".join(f"{value:.3f}" for value in row) for band, row in zip(bands, table)]
    path.write_text("\n".join(lines) + "\n")


def read_table(path):
    """Read a tuning table written by write_table as (corner name, vctrl values, table in MHz)."""
    lines = [line.split() for line in pathlib.Path(path).read_text().splitlines() if line.strip()]
    if len(lines) < 3 or lines[0][0] != "#" or lines[1][0] != "band":
        raise ValueError(f"{path}: not a tuning table")
    try:
        vctrls = numpy.array([float(word) for word in lines[1][1:]])
        rows = [[float(word) for word in line] for line in lines[2:]]
    except ValueError as error:
        raise ValueError(f"{path}: {error}") from None
    if any(len(row) != vctrls.size + 1 for row in rows):
        raise ValueError(f"{path}: a row does not have {vctrls.size} frequencies")
    bands = [row[0] for row in rows]
    if bands != list(range(len(rows))):
        raise ValueError(f"{path}: bands are not numbered 0 up")
    table = numpy.array([row[1:] for row in rows])
    if not numpy.all(numpy.isfinite(table)) or numpy.any(table <= 0):
        raise ValueError(f"{path}: a frequency is not finite and positive")
    return lines[0][1], vctrls, table


# bias start-up from power-down, with en held low so the stage currents are static
PLL_CTRL = spice.ROOT / "rtl" / "pll_ctrl.sv"
REFERENCE_HZ = 25e6
BIAS_CYCLES = re.compile(r"^\s*parameter\s+int\s+BIAS_CYCLES\s*=\s*(\d+)\s*,?\s*$", re.MULTILINE)
# The vco's own supply carries the stage mirrors and the v-to-i while en holds the ring still. A device probe
# would find nothing in an extracted netlist, whose devices are renumbered.
SUPPLY_CURRENT = "i(vring)"
SETTLE_TOLERANCE = 5e-3
SETTLE_STOP = 12e-6
SETTLE_STEP = 10e-9
SETTLE_HOLD = 1e-6
PRINTED = re.compile(r"^\s*(\S+)\s+=\s+(\S+)\s*$", re.MULTILINE)


def enable_wait(path=PLL_CTRL, reference_hz=REFERENCE_HZ):
    """Time from pd falling to en rising in seconds: pll_ctrl's BIAS_CYCLES default over the reference."""
    path = pathlib.Path(path)
    if not path.is_file():
        raise ValueError(f"{path} is missing")
    found = BIAS_CYCLES.findall(path.read_text())
    if len(found) != 1:
        raise ValueError(f"{path.name}: {len(found)} BIAS_CYCLES parameters, one expected")
    cycles = int(found[0])
    if cycles < 1:
        raise ValueError(f"{path.name}: BIAS_CYCLES is {cycles}")
    return cycles / measure._positive("reference_hz", reference_hz)


def settle_time(time, values, final, tolerance=SETTLE_TOLERANCE, hold=SETTLE_HOLD):
    """Time from the start of a run after which values stay within tolerance of final (relative), in
    seconds, with the crossing interpolated between samples.

    Raises ValueError when the run does not end inside the band, or has been inside it for less than
    hold, because then it has not been shown to settle.
    """
    time = measure._edges("time", time, 2)
    values = measure._vector("values", values, 2)
    if values.size != time.size:
        raise ValueError(f"time has {time.size} points and values {values.size}")
    final = measure._scalar("final", final)
    if final == 0:
        raise ValueError("final is zero, so no relative band can be set")
    tolerance = measure._positive("tolerance", tolerance)
    hold = measure._scalar("hold", hold)
    error = numpy.abs(values / final - 1)
    outside = numpy.flatnonzero(error > tolerance)
    if outside.size == 0:
        return float(time[0])
    last = outside[-1]
    if last == time.size - 1:
        raise ValueError(f"the run ends {error[-1] * 100:.3g}% from the final value, outside {tolerance * 100:.3g}%")
    share = (error[last] - tolerance) / (error[last] - error[last + 1])
    settled_at = float(time[last] + share * (time[last + 1] - time[last]))
    if time[-1] - settled_at < hold:
        raise ValueError(f"settled at {settled_at:.4g} s, less than {hold:.3g} s before the run ends")
    return settled_at


def bias_settle(corner, folder, bands, vctrl, stop=SETTLE_STOP, step=SETTLE_STEP):
    """Settling time of the vco's supply current after pd falls at t = 0, by band, in seconds.

    en stays low, so the ring is stopped and the supply carries only the static mirror and v-to-i currents. The final value is the operating
    point with pd low, and the run must end within SETTLE_TOLERANCE of it.
    """
    watched = [SUPPLY_CURRENT, "v(xvco.nring_f)", "v(nring)"]
    lines = []
    for band in bands:
        lines += [f"alter vb{bit} dc={level:.4g}" for bit, level in enumerate(band_levels(corner, band))]
        lines += ["op", "print " + " ".join(watched), "save " + " ".join(watched),
                  f"tran {step:.4g} {stop:.4g} 0 {step:.4g}", f"wrdata bias_start_{band}.txt " + " ".join(watched)]
    deck = spice.fill(BIAS_START, corner=corner.name, **corner.includes(), tap_loads=TAP_LOADS,
                      vdd=f"{corner.vdd:.4g}", vctrl=f"{vctrl:.5g}", edge=f"{EDGE:.4g}",
                      nodesets=LATCHED.replace("{vdd}", f"{corner.vdd:.4g}"), analyses="\n".join(lines))
    finals = printed(spice.run(deck, folder, "bias_start"), SUPPLY_CURRENT, len(bands))
    settles = {}
    for band, final in zip(bands, finals):
        table = spice.wrdata(folder / f"bias_start_{band}.txt", len(watched))
        try:
            settles[band] = settle_time(table[:, 0], table[:, 1], final)
        except ValueError as error:
            raise spice.SimulationError(f"band {band}: {error}") from None
    return settles


def printed(log, name, count):
    """The values that ngspice printed for name (as `name = value` lines), which must appear count times."""
    values = []
    for match in PRINTED.finditer(log):
        if match.group(1).lower() == name.lower():
            try:
                values.append(float(match.group(2)))
            except ValueError:
                raise spice.SimulationError(f"{name} printed as {match.group(2)!r}") from None
    if len(values) != count or not numpy.all(numpy.isfinite(values)):
        raise spice.SimulationError(f"{name} printed {len(values)} finite values, {count} expected")
    return values


def enable_margin(wait, settles):
    """The slowest of the settling times by band, and the wait left after it, as (settle, margin) in seconds."""
    if not settles:
        raise ValueError("no settling time given")
    settle = max(measure._scalar(f"band {band}", value) for band, value in settles.items())
    return settle, measure._positive("wait", wait) - settle


# supply pushing at the lock point
PUSHING = "benches/ring/pushing.sp"
# the specification's supply, 1.2 V within 5%
SUPPLY_RANGE = (1.14, 1.26)
SUPPLY_SLACK = 1e-6
PUSH_STEP = 0.02
PUSH_EDGE = 1e-9
PUSH_BEFORE = (10e-9, 40e-9)
PUSH_AFTER = (20e-9, 150e-9)
PUSH_STEP_MIN = 1e-3
# A time step that does not divide the period lets the edges slide across the time points, so that
# measure.ring_frequency can take out the grid's share. At exactly 50 steps a cycle the edges of a ring
# at the target frequency would sit still, and the fit would refuse the window.
PUSH_STEPS_PER_CYCLE = 50.37
PUSH_NAMES = {1: "up", -1: "down"}


def push_steps(vdd, step=PUSH_STEP, supply_range=SUPPLY_RANGE):
    """Signed supply steps from vdd that end inside supply_range, up first: both where both fit, else the
    one towards the range's inside."""
    vdd = measure._positive("vdd", vdd)
    step = measure._positive("step", step)
    low, high = supply_range
    if not low - SUPPLY_SLACK <= vdd <= high + SUPPLY_SLACK:
        raise ValueError(f"the supply {vdd:g} V lies outside {low:g} to {high:g} V")
    steps = [signed for signed in (step, -step) if low - SUPPLY_SLACK <= vdd + signed <= high + SUPPLY_SLACK]
    if not steps:
        raise ValueError(f"a {step * 1e3:g} mV step from {vdd:g} V leaves {low:g} to {high:g} V either way")
    return steps


def _band_curve(vctrls, frequencies, rising):
    """A band's curve as arrays, vctrls rising and, where rising is set, frequencies too."""
    vctrls = measure._edges("vctrls", vctrls, 2)
    frequencies = (measure._edges if rising else measure._vector)("frequencies", frequencies, 2)
    if vctrls.size != frequencies.size:
        raise ValueError(f"{vctrls.size} vctrl values and {frequencies.size} frequencies")
    return vctrls, frequencies


def lock_point(vctrls, frequencies, target):
    """vctrl at which a band's frequencies, rising over vctrls, reach target, interpolated linearly."""
    vctrls, frequencies = _band_curve(vctrls, frequencies, rising=True)
    target = measure._scalar("target", target)
    if not frequencies[0] <= target <= frequencies[-1]:
        raise ValueError(f"{target:g} lies outside the band's {frequencies[0]:g} to {frequencies[-1]:g}")
    return float(numpy.interp(target, frequencies, vctrls))


def local_slope(vctrls, frequencies, vctrl):
    """Slope of the segment of a band's curve that holds vctrl, in frequency units per volt."""
    vctrls, frequencies = _band_curve(vctrls, frequencies, rising=False)
    vctrl = measure._scalar("vctrl", vctrl)
    if not vctrls[0] <= vctrl <= vctrls[-1]:
        raise ValueError(f"{vctrl:g} V lies outside {vctrls[0]:g} to {vctrls[-1]:g} V")
    segment = min(int(numpy.searchsorted(vctrls, vctrl, side="right")) - 1, vctrls.size - 2)
    return float((frequencies[segment + 1] - frequencies[segment]) / (vctrls[segment + 1] - vctrls[segment]))


def _window(time, ph0, supply, start, stop):
    """Ring frequency in Hz and mean supply in V between start and stop."""
    time = measure._edges("time", time, 2)
    ph0 = measure._vector("ph0", ph0, 2)
    supply = measure._vector("supply", supply, 2)
    if not time.size == ph0.size == supply.size:
        raise ValueError(f"time, ph0 and supply have {time.size}, {ph0.size} and {supply.size} points")
    level = supply[0] / 2
    hz = measure.ring_frequency(time, ph0, level, start, stop, hysteresis=0.2 * level)
    inside = (time >= start) & (time <= stop)
    return hz, float(numpy.mean(supply[inside]))


def _per_volt(start, end):
    """MHz/V between two (Hz, V) readings."""
    volts = end[1] - start[1]
    if abs(volts) < PUSH_STEP_MIN:
        raise ValueError(f"the supply moved {volts * 1e3:.3g} mV, under {PUSH_STEP_MIN * 1e3:g} mV")
    return (end[0] - start[0]) / 1e6 / volts


def pushing(time, ph0, supply, step_at, before=PUSH_BEFORE, after=PUSH_AFTER):
    """Supply pushing in MHz/V from one run whose supply steps at step_at: the ring's frequency over
    `after` (seconds from the step) less that over `before` (seconds from the run's start), over the
    supply's own change between the two windows."""
    step_at = measure._scalar("step_at", step_at)
    if before[1] > step_at:
        raise ValueError(f"the window before the step ends at {before[1]:.4g} s, after the step at {step_at:.4g} s")
    if not 0 <= after[0] < after[1]:
        raise ValueError("the window after the step must start at or after it and end later")
    return _per_volt(_window(time, ph0, supply, *before),
                     _window(time, ph0, supply, step_at + after[0], step_at + after[1]))


def settled_pushing(start, end, window=PUSH_BEFORE):
    """Supply pushing in MHz/V between two runs, each (time, ph0, supply) started settled at its own
    supply, read over the same window."""
    return _per_volt(_window(*start, *window), _window(*end, *window))


def worst_pushing(figures):
    """Name of the figure of largest magnitude, from a mapping of step name to MHz/V."""
    values = {name: measure._scalar(f"pushing {name}", value) for name, value in figures.items()}
    if not values:
        raise ValueError("no pushing figure given")
    return max(values, key=lambda name: abs(values[name]))


def read_push_run(path):
    """time, ph0 and supply of one pushing run's wrdata file."""
    table = spice.wrdata(path, 2)
    return table[:, 0], table[:, 1], table[:, 2]


def _push_run(corner, folder, band, vctrl, supply, hz, stop, tag):
    """One run of the pushing deck at a band and vctrl with the given supply source, as read_push_run()."""
    step = 1 / (hz * PUSH_STEPS_PER_CYCLE)
    lines = _settings(corner, band, vctrl) + [f"tran {step:.4g} {stop:.4g} 0 {step:.4g}",
                                              f"wrdata {tag}.txt v(ph0) v(vdd)"]
    nodesets = start(corner, folder, None, PUSHING, supply=f"dc {corner.vdd:.4g}")
    deck = _fill(PUSHING, corner, enable_at=f"{ENABLE_AT:.4g}", edge=f"{EDGE:.4g}", nodesets=nodesets,
                 analyses="\n".join(lines), supply=supply)
    spice.run(deck, folder, tag)
    return read_push_run(folder / f"{tag}.txt")


def supply_pushing(corner, folder, band, vctrl, hz):
    """Fast and settled supply pushing at a band and vctrl that give about hz, in MHz/V, by step name.

    Every step that push_steps() allows gets a run whose supply steps PUSH_BEFORE[1] after its start, read
    PUSH_AFTER after the step, and a short run started settled at the stepped supply, read like the first
    before its step.
    """
    hz = measure._positive("hz", hz)
    step_at = PUSH_BEFORE[1]
    figures = {}
    for signed in push_steps(corner.vdd):
        name = PUSH_NAMES[int(numpy.sign(signed))]
        end = corner.vdd + signed
        supply = (f"dc {corner.vdd:.4g} pwl(0 {corner.vdd:.4g} {step_at:.4g} {corner.vdd:.4g} "
                  f"{step_at + PUSH_EDGE:.4g} {end:.4g})")
        stepped = _push_run(corner, folder, band, vctrl, supply, hz, step_at + PUSH_AFTER[1] + 2 / hz,
                            f"step_{name}")
        held = _push_run(corner, folder, band, vctrl, f"dc {end:.4g}", hz, PUSH_BEFORE[1] + 2 / hz,
                         f"settled_{name}")
        try:
            figures[name] = (pushing(*stepped, step_at), settled_pushing(stepped, held))
        except ValueError as error:
            raise spice.SimulationError(f"pushing {name} in band {band} at {vctrl:g} V: {error}") from None
    return figures
