"""The model's parameter file, the loop figures drawn from it, and the model's own runs and traces."""

import math
import pathlib
import subprocess

import numpy

from tick import lane, loop, measure, pump, ring, spice

REFERENCE = 25e6
DIVIDE = 16

SCALARS = ("vdd", "temperature", "vmid", "resistor", "c1", "c2", "pfd_pulse", "pfd_reset_delay",
           "divider_delay", "tuning_delay", "lane_select_delay", "lane_interlock_delay", "pump_switch_charge")
POSITIVE = {"vdd", "vmid", "resistor", "c1", "c2", "pfd_pulse", "pfd_reset_delay", "divider_delay", "tuning_delay",
            "lane_select_delay", "lane_interlock_delay"}
UNITS = {"vdd": "V", "temperature": "C", "vmid": "V", "resistor": "ohm", "c1": "F", "c2": "F", "pfd_pulse": "s",
         "pfd_reset_delay": "s", "divider_delay": "s", "tuning_delay": "s", "lane_select_delay": "s",
         "lane_interlock_delay": "s", "pump_switch_charge": "C"}
# a file for the step case alone may leave out the lane, whose delays then come as a pair or not at all
LANE_KEYS = ("lane_select_delay", "lane_interlock_delay")
# a file without the pump's switching charge gives the pump its dc currents alone
OPTIONAL = LANE_KEYS + ("pump_switch_charge",)
MINIMUM_POINTS = 3


class Parameters(dict):
    """Parsed parameter file: scalars by key, window as (bottom, top), pump as rows of (vctrl, up, down) and
    tuning as rows of (temperature, band, vctrl, frequency), each sorted. A band may be missing at a
    temperature, and the model refuses a query of it there. The lane's delays may be missing, and the
    model then refuses a lane run."""


def _number(key, word):
    try:
        value = float(word)
    except ValueError:
        raise ValueError(f"{key}: {word!r} is not a number") from None
    if not math.isfinite(value):
        raise ValueError(f"{key}: {word!r} is not finite")
    return value


def check(parameters):
    """Raise ValueError unless parameters hold every key (the lane's delays may be left out together, and the
    pump's switching charge) with sane values; return them as Parameters."""
    checked = Parameters()
    missing = [key for key in SCALARS + ("window", "pump", "tuning")
               if key not in parameters and key not in OPTIONAL]
    if missing:
        raise ValueError("missing " + ", ".join(missing))
    lane_given = [key in parameters for key in LANE_KEYS]
    if any(lane_given) and not all(lane_given):
        raise ValueError(" and ".join(LANE_KEYS) + " must be given together")
    for key in SCALARS:
        if key not in parameters:
            continue
        value = measure._scalar(key, parameters[key])
        if key in POSITIVE and value <= 0:
            raise ValueError(f"{key} must be above zero, got {value:g}")
        checked[key] = value

    bottom, top = (measure._scalar("window", value) for value in parameters["window"])
    if not 0 < bottom < top < checked["vdd"]:
        raise ValueError(f"window {bottom:g} to {top:g} V does not lie inside the supply")
    checked["window"] = (bottom, top)

    currents = numpy.array(parameters["pump"], dtype=float, ndmin=2)
    if currents.shape[1:] != (3,) or currents.shape[0] < 2 or not numpy.all(numpy.isfinite(currents)):
        raise ValueError("pump needs at least two finite rows of vctrl, up and down")
    currents = currents[numpy.argsort(currents[:, 0])]
    if numpy.any(numpy.diff(currents[:, 0]) <= 0) or numpy.any(currents[:, 1:] <= 0):
        raise ValueError("pump rows must have distinct vctrl and currents above zero")
    checked["pump"] = currents

    tuning = numpy.array(parameters["tuning"], dtype=float, ndmin=2)
    if tuning.shape[1:] != (4,) or not numpy.all(numpy.isfinite(tuning)):
        raise ValueError("tuning rows must be four finite numbers")
    if numpy.any(tuning[:, 3] <= 0):
        raise ValueError("a tuning frequency is not above zero")
    bands = tuning[:, 1]
    if numpy.any(bands != numpy.round(bands)) or numpy.any(bands < 0) or numpy.any(bands > 15):
        raise ValueError("a tuning band is not 0 to 15")
    tuning = tuning[numpy.lexsort((tuning[:, 2], tuning[:, 1], tuning[:, 0]))]
    for temperature, band in numpy.unique(tuning[:, :2], axis=0):
        rows = tuning[(tuning[:, 0] == temperature) & (tuning[:, 1] == band)]
        if rows.shape[0] < MINIMUM_POINTS:
            raise ValueError(f"band {band:g} has {rows.shape[0]} tuning points at {temperature:g} C, "
                             f"at least {MINIMUM_POINTS} needed")
        if numpy.any(numpy.diff(rows[:, 2]) <= 0):
            raise ValueError(f"band {band:g} repeats a vctrl at {temperature:g} C")
    checked["tuning"] = tuning
    return checked


def write(path, parameters, comments=()):
    """Write a parameter file in the model's format, after check()."""
    parameters = check(parameters)
    lines = [f"# {comment}" for comment in comments]
    for key in SCALARS:
        if key in parameters:
            lines.append(f"{key} {parameters[key]:.9g}  # {UNITS[key]}")
    lines.append("window {:.6g} {:.6g}  # V".format(*parameters["window"]))
    lines += [f"pump {vctrl:.6g} {up:.6g} {down:.6g}" for vctrl, up, down in parameters["pump"]]
    lines += [f"tuning {temperature:g} {band:.0f} {vctrl:.6g} {frequency:.9g}"
              for temperature, band, vctrl, frequency in parameters["tuning"]]
    pathlib.Path(path).write_text("\n".join(lines) + "\n")
    return parameters


def read(path):
    """Read and check a parameter file; raises ValueError on a missing key or an unparsed line."""
    path = pathlib.Path(path)
    if not path.is_file():
        raise ValueError(f"{path} is missing")
    parameters = {"pump": [], "tuning": []}
    widths = {"window": 2, "pump": 3, "tuning": 4}
    for number, line in enumerate(path.read_text().splitlines(), 1):
        words = line.split("#", 1)[0].split()
        if not words:
            continue
        key, values = words[0], words[1:]
        width = widths.get(key, 1 if key in SCALARS else None)
        if width is None:
            raise ValueError(f"{path}:{number}: unknown key {key!r}")
        if len(values) != width:
            raise ValueError(f"{path}:{number}: {key} takes {width} values, got {len(values)}")
        numbers = [_number(f"{path}:{number}: {key}", word) for word in values]
        if key in ("pump", "tuning"):
            parameters[key].append(numbers)
        elif key in parameters:
            raise ValueError(f"{path}:{number}: {key} given twice")
        else:
            parameters[key] = numbers if key == "window" else numbers[0]
    for key in ("pump", "tuning"):
        if not parameters[key]:
            del parameters[key]
    return check(parameters)


def band_curve(parameters, temperature, band):
    """(vctrl, frequency) points of one band at one temperature of the table."""
    tuning = parameters["tuning"]
    rows = tuning[(tuning[:, 0] == temperature) & (tuning[:, 1] == band)]
    if rows.shape[0] < MINIMUM_POINTS:
        raise ValueError(f"no tuning of band {band} at {temperature:g} C")
    return rows[:, 2], rows[:, 3]


def frequency_at(parameters, temperature, band, vctrl):
    """Ring frequency by linear interpolation in vctrl, as the model does."""
    points, frequencies = band_curve(parameters, temperature, band)
    if not points[0] <= vctrl <= points[-1]:
        raise ValueError(f"vctrl {vctrl:g} V lies outside band {band}'s table at {temperature:g} C")
    return float(numpy.interp(vctrl, points, frequencies))


def kvco_at(parameters, temperature, band, vctrl):
    """Slope of the interpolated tuning curve at vctrl (Hz/V); the mean of both sides on a table point."""
    points, frequencies = band_curve(parameters, temperature, band)
    if not points[0] <= vctrl <= points[-1]:
        raise ValueError(f"vctrl {vctrl:g} V lies outside band {band}'s table at {temperature:g} C")
    slopes = numpy.diff(frequencies) / numpy.diff(points)
    index = int(numpy.searchsorted(points, vctrl, side="right")) - 1
    index = min(max(index, 0), slopes.size - 1)
    if vctrl == points[index] and 0 < index:
        return float((slopes[index - 1] + slopes[index]) / 2)
    return float(slopes[index])


def start_offset_ppm(parameters, band, time, ph0, vctrl, vdd, window):
    """The ring's frequency over window (start, stop) of a run, against the table's at the mean of the
    ring's control over the same stretch, in ppm (positive when the ring runs faster than its table).

    The control is vctrl through the table's tuning lag from the run's start, as the model's ring sees it,
    so a vctrl that still moves in the window is taken as the ring follows it.
    """
    time = measure._edges("time", time, 2)
    ph0 = measure._vector("ph0", ph0, 2)
    vctrl = measure._vector("vctrl", vctrl, 2)
    if not time.size == ph0.size == vctrl.size:
        raise ValueError(f"time, ph0 and vctrl have {time.size}, {ph0.size} and {vctrl.size} points")
    vdd = measure._positive("vdd", vdd)
    start, stop = (measure._scalar("window", value) for value in window)
    ring_hz = measure.ring_frequency(time, ph0, vdd / 2, start, stop, hysteresis=0.1 * vdd)
    mean = loop.cycle_means(time, loop.lagged(time, vctrl, parameters["tuning_delay"]), [start, stop])[0]
    return 1e6 * (ring_hz / frequency_at(parameters, parameters["temperature"], band, mean) - 1)


def pump_current_at(parameters, vctrl):
    """Mean of the up and down currents at vctrl, interpolated linearly."""
    currents = parameters["pump"]
    if not currents[0, 0] <= vctrl <= currents[-1, 0]:
        raise ValueError(f"vctrl {vctrl:g} V lies outside the pump table")
    up = numpy.interp(vctrl, currents[:, 0], currents[:, 1])
    down = numpy.interp(vctrl, currents[:, 0], currents[:, 2])
    return float((up + down) / 2)


def loop_figures(parameters, band, vctrl, temperature=None):
    """Crossover (Hz) and phase margin (degrees, the pump's sampling lag and the tuning lag taken) at a locked
    point of the table."""
    temperature = parameters["temperature"] if temperature is None else temperature
    kvco = kvco_at(parameters, temperature, band, vctrl)
    if kvco <= 0:
        raise ValueError(f"band {band} does not speed up with vctrl at {vctrl:g} V")
    return loop.crossover(pump_current_at(parameters, vctrl), parameters["resistor"], parameters["c1"],
                          parameters["c2"], kvco, DIVIDE, REFERENCE, parameters["tuning_delay"])


def _slopes(points, frequencies, vctrls, where):
    """Slope of each vctrl's segment of one band's table, the segment picked as the model picks it."""
    if numpy.any(vctrls <= points[0]) or numpy.any(vctrls >= points[-1]):
        raise ValueError(f"a vctrl lies on or beyond the ends of {where}, where the model's ring has no gain")
    index = numpy.clip(numpy.searchsorted(points, vctrls, side="left") - 1, 0, points.size - 2)
    return (frequencies[index + 1] - frequencies[index]) / (points[index + 1] - points[index])


def kvco_visited(parameters, temperatures, bands, vctrls):
    """Kvco (Hz/V) at each (temperature, band, vctrl) as the model takes it: the slope of the band's table
    at each table temperature, linear in temperature between them, and only one table temperature's slope
    on that temperature."""
    temperatures, bands, vctrls = (numpy.asarray(values, dtype=float) for values in (temperatures, bands, vctrls))
    if not temperatures.shape == bands.shape == vctrls.shape or temperatures.ndim != 1 or temperatures.size == 0:
        raise ValueError("temperatures, bands and vctrls must be equal lists")
    table = numpy.unique(parameters["tuning"][:, 0])
    if numpy.any(temperatures < table[0]) or numpy.any(temperatures > table[-1]):
        raise ValueError(f"a temperature lies outside the table's {table[0]:g} to {table[-1]:g} C")
    if table.size == 1:
        below = above = numpy.zeros(temperatures.size, dtype=int)
        weight = numpy.zeros_like(temperatures)
    else:
        above = numpy.clip(numpy.searchsorted(table, temperatures, side="left"), 1, table.size - 1)
        below = above - 1
        weight = (temperatures - table[below]) / (table[above] - table[below])

    kvco = numpy.zeros_like(vctrls)
    for slot, share in ((below, 1 - weight), (above, weight)):
        used = share > 0
        for index, band in numpy.unique(numpy.column_stack([slot[used], bands[used]]), axis=0):
            chosen = used & (slot == index) & (bands == band)
            temperature = table[int(index)]
            points, frequencies = band_curve(parameters, temperature, int(band))
            kvco[chosen] += share[chosen] * _slopes(points, frequencies, vctrls[chosen],
                                                    f"band {band:g}'s table at {temperature:g} C")
    return kvco


def pump_currents_at(parameters, vctrls):
    """Mean of the up and down currents at each vctrl, interpolated linearly."""
    currents = parameters["pump"]
    vctrls = numpy.asarray(vctrls, dtype=float)
    if numpy.any(vctrls < currents[0, 0]) or numpy.any(vctrls > currents[-1, 0]):
        raise ValueError("a vctrl lies outside the pump table")
    return (numpy.interp(vctrls, currents[:, 0], currents[:, 1]) + numpy.interp(vctrls, currents[:, 0],
                                                                                  currents[:, 2])) / 2


def ramp_loop_figures(parameters, temperatures, bands, vctrls):
    """Lowest and highest crossover (Hz) and the least phase margin (degrees) over the points that a ramp
    visits, from the model's Kvco there, the pump table and the filter."""
    kvco = kvco_visited(parameters, temperatures, bands, vctrls)
    if numpy.any(kvco <= 0):
        raise ValueError("a band does not speed up with vctrl at a point the ramp visits")
    fc, margin = loop.crossovers(pump_currents_at(parameters, vctrls) * kvco, parameters["resistor"],
                                 parameters["c1"], parameters["c2"], DIVIDE, REFERENCE, parameters["tuning_delay"])
    return float(fc.min()), float(fc.max()), float(margin.min())


def window_spare_pct(window, vctrl_min, vctrl_max):
    """Room left below vctrl_min and above vctrl_max, each in percent of the window's width."""
    bottom, top = (measure._scalar("window", value) for value in window)
    vctrl_min = measure._scalar("vctrl_min", vctrl_min)
    vctrl_max = measure._scalar("vctrl_max", vctrl_max)
    if not bottom < top:
        raise ValueError(f"window {bottom:g} to {top:g} V is empty")
    if vctrl_min > vctrl_max:
        raise ValueError(f"vctrl_min {vctrl_min:g} V lies above vctrl_max {vctrl_max:g} V")
    return 100 * (vctrl_min - bottom) / (top - bottom), 100 * (top - vctrl_max) / (top - bottom)


def ramp_trace(path):
    """A ramp's trace as arrays (temperatures, bands, vctrls), one entry a reference edge."""
    table = _rows(path, 3)
    return table[:, 0], table[:, 1], table[:, 2]


# band search as pll_ctrl runs it: four binary trials from band 8, then the fourth trial's neighbour

SEARCH_START = 8
SEARCH_TRIALS = 4
TOP_BAND = 15


def _outcomes(frequency, target, guard):
    """Whether a count reads fast, both ways when the frequency lies within guard of the target."""
    if abs(frequency / target - 1) <= guard:
        return (False, True)
    return (frequency > target,)


def search_bands(frequencies, target, guard):
    """Bands the search can end on, searching the bands that frequencies(bands) measures.

    frequencies takes a sorted list of bands and returns their frequencies at vmid by band; it is called
    once a trial, with every band that trial can count. A count within guard of the target, or a choice
    between two bands whose distances from the target differ by less than guard of it, is followed both
    ways, because the sequencer's counts are quantised and the model's table is interpolated.
    """
    if not 0 <= guard < 1 or not target > 0:
        raise ValueError("target must be above zero and guard from 0 to below 1")
    known = {}
    states = {(SEARCH_START, None)}
    for trial in range(SEARCH_TRIALS + 1):
        bands = sorted({band for band, _ in states} - known.keys())
        if bands:
            measured = frequencies(bands)
            missing = [band for band in bands if band not in measured]
            if missing:
                raise ValueError(f"no frequency given for band {missing[0]}")
            known.update({band: float(measured[band]) for band in bands})
        following = set()
        for band, fourth in states:
            frequency = known[band]
            if not frequency > 0:
                raise ValueError(f"band {band} does not run")
            if trial < SEARCH_TRIALS - 1:
                bit = SEARCH_START >> trial
                following |= {((band & ~bit if fast else band) | bit >> 1, None)
                              for fast in _outcomes(frequency, target, guard)}
            elif trial == SEARCH_TRIALS - 1:
                following |= {(band - 1 if fast else min(band + 1, TOP_BAND), band)
                              for fast in _outcomes(frequency, target, guard)}
            else:
                distances = {fourth: abs(known[fourth] - target), band: abs(frequency - target)}
                nearest = min(distances.values())
                following |= {end for end, distance in distances.items() if distance - nearest <= guard * target}
        states = following
    return sorted(states)


def frequency_guess(known, temperature, band, vctrl, centre, first_hz, vctrl_share):
    """Guess of a ring frequency (Hz) before it is measured, from known[(temperature, band)] = (vctrls, Hz).

    The same band at the nearest other temperature is taken as it is. Otherwise the frequency at the
    window centre follows band + 4, which a binary-weighted band current on a fixed share gives, fitted
    to the nearest measured bands, and the shape across the window is that of the nearest measured band;
    with nothing measured, band 0 runs at first_hz and vctrl_share of the frequency follows vctrl.
    """
    others = sorted((abs(other - temperature), other) for other, measured_band in known
                    if measured_band == band and other != temperature)
    if others:
        vctrls, hertz = known[others[0][1], band]
        return float(numpy.interp(vctrl, vctrls, hertz))
    near = [key for key in known if key[0] == temperature] or list(known)
    if not near:
        return first_hz * (band + 4) / 4 * (1 + vctrl_share * (vctrl / centre - 1))
    near.sort(key=lambda key: (abs(key[0] - temperature), abs(key[1] - band), key[1]))
    at_centre = {key[1]: float(numpy.interp(centre, *known[key])) for key in near if key[0] == near[0][0]}
    bands = sorted(at_centre, key=lambda other: (abs(other - band), other))[:2]
    hz = at_centre[bands[0]] * (band + 4) / (bands[0] + 4)
    if len(bands) == 2 and (at_centre[bands[1]] - at_centre[bands[0]]) * (bands[1] - bands[0]) > 0:
        slope = (at_centre[bands[1]] - at_centre[bands[0]]) / (bands[1] - bands[0])
        hz = max(at_centre[bands[0]] + slope * (band - bands[0]), hz / 2)
    vctrls, hertz = known[near[0][0], bands[0]]
    return float(hz * numpy.interp(vctrl, vctrls, hertz) / numpy.interp(centre, vctrls, hertz))


def error_pct(model_errors, transistor_errors):
    """rms(model - transistors) / rms(transistors) x 100 of two phase-error trains sampled at the same edges."""
    model_errors = measure._vector("model phase errors", model_errors, 2)
    transistor_errors = measure._vector("transistor phase errors", transistor_errors, 2)
    if model_errors.size != transistor_errors.size:
        raise ValueError(f"{model_errors.size} model and {transistor_errors.size} transistor phase errors")
    scale = numpy.sqrt(numpy.mean(transistor_errors**2))
    if scale == 0:
        raise ValueError("the transistor phase error is zero throughout")
    return float(100 * numpy.sqrt(numpy.mean((model_errors - transistor_errors) ** 2)) / scale)


def agreement(trace, transistor_errors):
    """The model's step trace cut to the transistor run's edges, as (edges, phase errors, vctrl), and
    error_pct over every edge after the first.

    Raises when the trace is missing or garbled, holds fewer edges than the transistor run, or starts from
    another phase error.
    """
    transistor_errors = measure._vector("transistor phase errors", transistor_errors, 2)
    edges, errors, vctrl = step_trace(trace)
    if errors.size < transistor_errors.size:
        raise ValueError(f"the model's step run gave {errors.size} edges, {transistor_errors.size} expected")
    edges, errors, vctrl = (values[:transistor_errors.size] for values in (edges, errors, vctrl))
    if abs(errors[0] - transistor_errors[0]) > 1e-12:
        raise ValueError(f"the model starts at {errors[0]:.4g} s of phase error, the transistors at "
                         f"{transistor_errors[0]:.4g} s")
    return edges, errors, vctrl, error_pct(errors[1:], transistor_errors[1:])


def figures(text):
    """`name = number` lines of a model run's output, by name; raises on a repeated or garbled figure."""
    found = {}
    for line in text.splitlines():
        words = line.split()
        if len(words) != 3 or words[1] != "=":
            continue
        try:
            value = float(words[2])
        except ValueError:
            raise ValueError(f"figure line {line!r} has no number") from None
        if words[0] in found:
            raise ValueError(f"{words[0]} printed twice")
        found[words[0]] = value
    return found


def _rows(path, width, least=2):
    """Rows of `width` numbers from a text table in which '#' starts a comment."""
    path = pathlib.Path(path)
    if not path.is_file():
        raise ValueError(f"{path} is missing")
    rows = []
    for number, line in enumerate(path.read_text().splitlines(), 1):
        words = line.split("#", 1)[0].split()
        if not words:
            continue
        if len(words) != width:
            raise ValueError(f"{path}:{number}: {len(words)} columns, {width} expected")
        rows.append([_number(f"{path}:{number}", word) for word in words])
    if len(rows) < least:
        raise ValueError(f"{path} holds {len(rows)} rows, at least {least} expected")
    return numpy.array(rows)


def step_trace(path):
    """A step run's trace as arrays (edge times, phase errors, vctrl)."""
    table = _rows(path, 3)
    return measure._edges("edge times", table[:, 0], 2), table[:, 1], table[:, 2]


def lane_trace(path):
    """A lane run's trace as (tap 0 rises, lane clock rises, lane clock falls), each in time order."""
    path = pathlib.Path(path)
    if not path.is_file():
        raise ValueError(f"{path} is missing")
    edges = {"tap0": [], "rise": [], "fall": []}
    for number, line in enumerate(path.read_text().splitlines(), 1):
        words = line.split("#", 1)[0].split()
        if not words:
            continue
        if len(words) != 2 or words[1] not in edges:
            raise ValueError(f"{path}:{number}: not 'time tap0|rise|fall': {line!r}")
        edges[words[1]].append(_number(f"{path}:{number}", words[0]))
    return tuple(measure._edges(f"{kind} edges", edges[kind], 2) for kind in ("tap0", "rise", "fall"))


def run(binary, parameters, case, folder, arguments=(), trace=None, minutes=20):
    """Run the model binary on one case and return its figures; raises when it fails."""
    command = [str(binary), f"+params={parameters}", f"+case={case}"]
    if trace is not None:
        command.append(f"+trace={trace}")
    command += [f"+{name}={value}" for name, value in arguments]
    try:
        done = subprocess.run(command, cwd=folder, capture_output=True, text=True, timeout=60 * minutes)
    except subprocess.TimeoutExpired:
        raise ValueError(f"model case {case} ran past {minutes} min") from None
    (pathlib.Path(folder) / f"{case}.log").write_text(done.stdout + done.stderr)
    if done.returncode != 0:
        tail = (done.stderr or done.stdout).strip().splitlines()[-3:]
        raise ValueError(f"model case {case} exited {done.returncode}: " + " | ".join(tail))
    return figures(done.stdout)


# block runs for the parameter file

FILTER_SPAN = (1e3, 1e8)
FILTER_PER_DECADE = 5
FILTER_RESIDUAL = 0.01
PUMP_STEP = 0.025
PFD_PERIOD = 10e-9
PFD_CYCLES = 4
PFD_START = 2e-9
PFD_EDGE = 70e-12
PULSE_LIMIT = 5e-9
DIVIDER_MHZ = 400
DIVIDER_EDGE = 50e-12
DIVIDER_RELEASE = 3e-9
DIVIDER_CYCLES = 40
PUMP_CHARGE_CYCLES = 6
PUMP_CHARGE_SETTLE = 2
PUMP_CHARGE_SPREAD = 0.05


def _fill(template, corner, **values):
    return spice.fill(template, corner=corner.name, **corner.includes(), vdd=f"{corner.vdd:.4g}", **values)


def fit_filter(frequency, conductance, susceptance):
    """R, C1 and C2 of a series R-C1 branch beside C2 from its admittance G + jB at several frequencies.

    Y (1 + s R C1) = s (C1 + C2) + s^2 R C1 C2 is linear in a = R C1, b = C1 + C2 and c = R C1 C2, so a least
    squares solve gives them; raises when the fit misses a point by more than FILTER_RESIDUAL of |Y|.
    """
    frequency = measure._edges("frequency", frequency, 3)
    conductance = measure._vector("conductance", conductance, 3)
    susceptance = measure._vector("susceptance", susceptance, 3)
    if not frequency.size == conductance.size == susceptance.size:
        raise ValueError("frequency, conductance and susceptance differ in length")
    if frequency[0] <= 0:
        raise ValueError("frequency must be above zero")
    omega = 2 * numpy.pi * frequency
    magnitude = numpy.hypot(conductance, susceptance)
    if numpy.any(magnitude == 0):
        raise ValueError("the admittance is zero at some frequency")

    # rows scaled by |Y| and columns by their norms, so every point and unknown weighs alike
    zero = numpy.zeros_like(omega)
    matrix = numpy.vstack([numpy.column_stack([omega * susceptance, zero, -omega**2]),
                           numpy.column_stack([-omega * conductance, omega, zero])])
    target = numpy.concatenate([conductance, susceptance])
    weights = numpy.concatenate([magnitude, magnitude])
    matrix, target = matrix / weights[:, None], target / weights
    scale = numpy.linalg.norm(matrix, axis=0)
    solution = numpy.linalg.lstsq(matrix / scale, target, rcond=None)[0] / scale
    a, b, c = solution
    if not (a > 0 and b > 0 and c > 0):
        raise ValueError("the admittance does not fit a resistor and two capacitors")
    c2 = c / a
    c1 = b - c2
    if c1 <= 0:
        raise ValueError("the admittance does not fit a resistor and two capacitors")
    resistance = a / c1

    s = 1j * omega
    fitted = s * c2 + s * c1 / (1 + s * resistance * c1)
    worst = numpy.max(numpy.abs(fitted - (conductance + 1j * susceptance)) / magnitude)
    if worst > FILTER_RESIDUAL:
        raise ValueError(f"the filter fit misses a point by {100 * worst:.2g}% of |Y|")
    return float(resistance), float(c1), float(c2)


def filter_values(corner, folder, vctrl):
    """R, C1 and C2 of the loop_filter cell as netlisted at the corner, from its admittance at vctrl."""
    includes = corner.includes()
    text = spice.fill("benches/model/filter.sp", corner=corner.name, header=includes["header"],
                      netlist=includes["netlist"], vctrl=f"{vctrl:.4g}", per_decade=FILTER_PER_DECADE,
                      start=f"{FILTER_SPAN[0]:.4g}", stop=f"{FILTER_SPAN[1]:.4g}")
    spice.run(text, folder, "filter", 5)
    table = spice.wrdata(pathlib.Path(folder) / "filter.txt", 3)
    return fit_filter(table[:, 1], table[:, 2], table[:, 3])


def pump_table(corner, folder, start, stop):
    """Rows of (vctrl, up current, down current) from start to stop and the bias block's vmid."""
    text = _fill("benches/model/pump_sweep.sp", corner, start=f"{start:.4g}", stop=f"{stop:.4g}",
                 step=f"{PUMP_STEP:.4g}")
    spice.run(text, folder, "pump", 5)
    table = spice.wrdata(pathlib.Path(folder) / "pump.txt", 3)
    vctrl, up, down, vmid = table[:, 0], -table[:, 1], table[:, 2], table[:, 3]
    if numpy.any(up <= 0) or numpy.any(down <= 0):
        raise ValueError(f"the pump sources no current somewhere between {start:g} and {stop:g} V")
    return numpy.column_stack([vctrl, up, down]), float(numpy.median(vmid))


def pulses(time, up, up_b, dn, dn_b, both_b, reset_b, vdd, cycles):
    """Shortest switch pulse of up and dn and the median reset delay (both_b fall to reset_b fall), in s."""
    up_widths = pump.pulse_widths(time, up - up_b, 0.0)
    dn_widths = pump.pulse_widths(time, dn - dn_b, 0.0)
    if up_widths.size != cycles or dn_widths.size != cycles:
        raise ValueError(f"{up_widths.size} up and {dn_widths.size} down pulses, {cycles} expected")
    both = measure.crossings(time, both_b, vdd / 2, "fall")
    reset = measure.crossings(time, reset_b, vdd / 2, "fall")
    delays = pump.delays(both, reset, PULSE_LIMIT)
    return float(min(up_widths.min(), dn_widths.min())), float(numpy.median(delays))


def pfd_figures(corner, folder, vctrl):
    """The pfd's shortest pulse at the pump's switches and its reset delay, with ref and fb in phase."""
    text = _fill("benches/model/pfd.sp", corner, delay=f"{PFD_START:.4e}", edge=f"{PFD_EDGE:.3e}",
                 high=f"{PFD_PERIOD / 2 - PFD_EDGE:.4e}", period=f"{PFD_PERIOD:.4e}", vctrl=f"{vctrl:.4g}",
                 stop=f"{PFD_START + PFD_CYCLES * PFD_PERIOD:.4e}")
    spice.run(text, folder, "pfd", 10)
    table = spice.wrdata(pathlib.Path(folder) / "pfd.txt", 6)
    return pulses(*table.T, corner.vdd, PFD_CYCLES)


def edge_delays(clock_edges, output_edges):
    """Delay of each output edge after the last clock edge before it."""
    clock = measure._edges("clock edges", clock_edges, 1)
    output = measure._edges("output edges", output_edges, 1)
    index = numpy.searchsorted(clock, output) - 1
    if numpy.any(index < 0):
        raise ValueError("an output edge comes before every clock edge")
    return output - clock[index]


def cycle_charges(time, current, boundaries):
    """Charge (C) that current carries in each interval between successive boundaries (trapezoidal)."""
    time = measure._edges("time", time, 2)
    current = measure._vector("current", current, 2)
    boundaries = measure._edges("boundaries", boundaries, 2)
    if time.size != current.size:
        raise ValueError(f"time has {time.size} points and current {current.size}")
    if boundaries[0] < time[0] or boundaries[-1] > time[-1]:
        raise ValueError("a boundary lies outside the run")
    area = numpy.concatenate(([0.0], numpy.cumsum(0.5 * (current[1:] + current[:-1]) * numpy.diff(time))))
    return numpy.diff(numpy.interp(boundaries, time, area))


def switch_charge(charges, currents, vctrl, pulse, settle=PUMP_CHARGE_SETTLE):
    """The pump's charge a comparison beyond its dc currents over the overlap of its up and dn pulses, from
    the charges of in-phase comparisons after the first `settle`, the pump table and the pfd's shortest
    pulse."""
    charges = measure._vector("charges", charges, settle + 2)[settle:]
    if numpy.ptp(charges) > PUMP_CHARGE_SPREAD * max(numpy.max(numpy.abs(charges)), 1e-18):
        raise ValueError(f"the in-phase charge has not settled: {charges.min():.4g} to {charges.max():.4g} C")
    currents = numpy.asarray(currents, dtype=float)
    if currents.ndim != 2 or currents.shape[1] != 3 or currents.shape[0] < 2:
        raise ValueError("the pump table needs rows of vctrl, up and down")
    vctrl = measure._scalar("vctrl", vctrl)
    if not currents[0, 0] <= vctrl <= currents[-1, 0]:
        raise ValueError(f"vctrl {vctrl:g} V lies outside the pump table")
    up = numpy.interp(vctrl, currents[:, 0], currents[:, 1])
    down = numpy.interp(vctrl, currents[:, 0], currents[:, 2])
    return float(numpy.mean(charges) - (up - down) * measure._positive("pulse", pulse))


def pump_switch_charge(corner, folder, vctrl, currents, pulse):
    """switch_charge() of the pfd, pump and filter with ref and fb in phase at the reference period."""
    period = 1 / REFERENCE

    # each comparison after the first, from a quarter period before its edge
    boundaries = PFD_START + period * (numpy.arange(1, PUMP_CHARGE_CYCLES + 2) - 0.25)
    text = _fill("benches/model/pump_charge.sp", corner, delay=f"{PFD_START:.4e}", edge=f"{PFD_EDGE:.3e}",
                 high=f"{period / 2 - PFD_EDGE:.4e}", period=f"{period:.4e}", vctrl=f"{vctrl:.4g}",
                 stop=f"{boundaries[-1]:.4e}")
    spice.run(text, folder, "pump_charge", 10)
    time, current = spice.wrdata(pathlib.Path(folder) / "pump_charge.txt", 1).T
    return switch_charge(cycle_charges(time, current, boundaries), currents, vctrl, pulse)


def divider_delay(corner, folder):
    """Median delay from the last ph0 rise to each fb rise, at DIVIDER_MHZ.

    The divider's first stage toggles on ph0's falling edge, so this delay holds half a ring period and is
    measured at the locked frequency.
    """
    period = 1e-6 / DIVIDER_MHZ
    release = (math.ceil(DIVIDER_RELEASE / period) + 0.1) * period
    stop = release + DIVIDER_CYCLES * period
    reset = f"0 {corner.vdd} {release:.4e} {corner.vdd} {release + DIVIDER_EDGE:.4e} 0"
    text = _fill("benches/model/divider.sp", corner, mhz=DIVIDER_MHZ, edge=f"{DIVIDER_EDGE:.3e}",
                 high=f"{period / 2 - DIVIDER_EDGE:.4e}", period=f"{period:.4e}", reset=reset,
                 step=f"{period / 200:.4e}", stop=f"{stop:.4e}", max_step=f"{period / 50:.4e}")
    spice.run(text, folder, "divider", 10)
    time, ph0, fb, rst_b = spice.wrdata(pathlib.Path(folder) / "divider.txt", 3).T
    half = corner.vdd / 2
    released = measure.crossings(time, rst_b, half, "rise")
    if released.size != 1:
        raise ValueError(f"rst_b rose {released.size} times")
    clock = measure.crossings(time, ph0, half, "rise")
    output = measure.crossings(time, fb, half, "rise")
    output = output[output > released[0]]
    if output.size < 2:
        raise ValueError(f"{output.size} fb edges after reset release, at least 2 expected")
    delays = edge_delays(clock, output)
    if numpy.any(delays >= period):
        raise ValueError("an fb edge lags its ph0 edge by a whole period or more")
    return float(numpy.median(delays))


TUNING_STEP = 0.01
TUNING_RELEASE = 1e-9
TUNING_ENABLE = 4e-9
TUNING_EDGE = 100e-12
TUNING_BEFORE = (15e-9, 40e-9)
TUNING_STEP_AT = 40e-9
TUNING_AFTER = (100e-9, 160e-9)
TUNING_MAXSTEP = 50e-12


def tuning_delay(corner, folder, band, vctrl, maxstep=TUNING_MAXSTEP):
    """Lag (s) of the ring's frequency behind a 10 mV step of vctrl, on the loop's ring side (bias, vco and
    divider, every tap loaded by four lane inputs) under a step cap of maxstep.

    The step comes 36 ns after en and the answer is read from 60 ns after it, when the tuning path has
    long settled (about 9 ns of lag at tt_1v20_25c); measure.tuning_lag gives the lag from the two phase
    lines. One band and vctrl stand for all: the path's pole is set by the v-to-i and its mirrors.
    """
    folder = pathlib.Path(folder)
    bits = {f"bit{i}": band >> i & 1 for i in range(4)}

    stop = TUNING_AFTER[1] + 1e-9

    def deck(source, nodesets, analyses):
        return _fill("benches/loop/ring_tuning.sp", corner, vctrl=source, **bits,
                     release_start=f"{TUNING_RELEASE:.4g}", release_end=f"{TUNING_RELEASE + TUNING_EDGE:.4g}",
                     enable_start=f"{TUNING_ENABLE:.4g}", enable_end=f"{TUNING_ENABLE + TUNING_EDGE:.4g}",
                     nodesets=nodesets, analyses="\n".join(analyses))

    log = spice.run(deck(f"{vctrl:.6g}", "", ["op", "print all"]), folder, "tuning_op", 10)
    voltages = {node: value for node, value in ring.node_voltages(log).items() if node != "vctrl"}
    step = (f"pwl(0 {vctrl:.6g} {TUNING_STEP_AT:.4g} {vctrl:.6g} {TUNING_STEP_AT + TUNING_EDGE:.4g} "
            f"{vctrl + TUNING_STEP:.6g})")
    spice.run(deck(step, spice.nodesets(voltages),
                   [f"tran 10p {stop:.4g} 0 {maxstep:.4g}", "wrdata tuning_step.txt v(ph0)"]),
              folder, "tuning_step", 20)
    time, ph0 = spice.wrdata(folder / "tuning_step.txt", 1).T
    edges = measure.crossings(time, ph0, corner.vdd / 2, "rise", hysteresis=0.1 * corner.vdd)
    return measure.tuning_lag(edges, TUNING_STEP_AT + TUNING_EDGE / 2, TUNING_BEFORE, TUNING_AFTER)


LANE_FREQ = 7.5
LANE_EDGE = 80e-12
LANE_DELTA = 156.25e-12
LANE_TAPS_AT = 1e-9
LANE_POWER_AT = 0.5e-9
LANE_REQUEST_AT = 3e-9
LANE_EDGES = 3
LANE_MAXSTEP = 50e-12
LANE_SETTLE_BAND = 0.1
TAPS = 16


def _rise(vdd, at):
    return f"0 0 {at:.6g} 0 {at + LANE_EDGE:.6g} {vdd:.4g}"


def _lane_vectors():
    names = ["clk", "rst_b"] + [f"ph{k}" for k in range(TAPS)]
    names += ["xlane.clock_a", "xlane.clock_b", "xlane.enable_a", "xlane.enable_b"]
    for path in "ab":
        names += [f"xlane.select_{path}{k}" for k in range(TAPS)] + [f"xlane.select_{path}{k}_b" for k in range(TAPS)]
    return names


def lane_delays(corner, folder):
    """Worst select settling and interlock delay of one lane at FREQ 7.5, each from the tap edge that fired
    the path, in s, from a short run after reset on sixteen taps driven at 400 MHz through kit inverters."""
    folder = pathlib.Path(folder)
    vdd = corner.vdd
    code = lane.freq_code(LANE_FREQ)
    words = {f"f{bit}": vdd if code >> bit & 1 else 0 for bit in range(16)} | {f"p{bit}": 0 for bit in range(4)}
    delays = {f"delay{k}": f"{LANE_TAPS_AT + k * LANE_DELTA:.6g}" for k in range(TAPS)}
    names = _lane_vectors()
    stop = LANE_REQUEST_AT + 2 * TAPS * LANE_DELTA + LANE_EDGES * LANE_FREQ * LANE_DELTA
    text = spice.fill("benches/model/lane_taps.sp", corner=corner.name, **corner.includes(), vdd=f"{vdd:.4g}",
                      **delays, edge=f"{LANE_EDGE:.4g}", high=f"{TAPS / 2 * LANE_DELTA - LANE_EDGE:.6g}",
                      period=f"{TAPS * LANE_DELTA:.6g}", **{name: f"{level:.4g}" for name, level in words.items()},
                      request=_rise(vdd, LANE_REQUEST_AT), power=_rise(vdd, LANE_POWER_AT),
                      vectors=" ".join(f"v({name})" for name in names), stop=f"{stop:.6g}",
                      maxstep=f"{LANE_MAXSTEP:.4g}")
    spice.run(text, folder, "lane", 20)
    table = spice.wrdata(folder / "lane.txt", len(names))
    wave = dict(time=table[:, 0], **{name: table[:, k + 1] for k, name in enumerate(names)})
    return lane_figures(wave, vdd)


def _last_before(times, moments):
    times = numpy.asarray(times)
    index = numpy.searchsorted(times, moments) - 1
    if numpy.any(index < 0):
        raise ValueError("an edge has no clock before it")
    return times[index]


def lane_figures(wave, vdd):
    """Worst (select settling, interlock) delay after the tap edge that fired each path, from lane waveforms."""
    time = wave["time"]
    half = vdd / 2
    hysteresis = 0.1 * vdd
    released = measure.crossings(time, wave["rst_b"], half, "rise", hysteresis)
    if released.size != 1:
        raise ValueError(f"rst_b rose {released.size} times, once expected")
    tap_rises = [measure.crossings(time, wave[f"ph{k}"], half, "rise", hysteresis) for k in range(TAPS)]
    rises = measure.crossings(time, wave["clk"], half, "rise", hysteresis)
    falls = measure.crossings(time, wave["clk"], half, "fall", hysteresis)
    rises, falls = rises[rises > released[0]], falls[falls > released[0]]
    if rises.size < 2 or falls.size < 2:
        raise ValueError(f"{rises.size} rising and {falls.size} falling lane edges after reset, at least 2 each")
    clock = {"a": measure.crossings(time, wave["xlane.clock_a"], half, "rise", hysteresis),
             "b": measure.crossings(time, wave["xlane.clock_b"], half, "rise", hysteresis)}
    fired = {"a": _last_before(clock["a"], rises), "b": _last_before(clock["b"], falls)}
    lines = {path: numpy.column_stack([wave[f"xlane.select_{path}{k}"] for k in range(TAPS)]
                                      + [wave[f"xlane.select_{path}{k}_b"] for k in range(TAPS)]) for path in "ab"}
    settle, interlock = [], []
    for path, other in (("a", "b"), ("b", "a")):
        taps = lane.selected_taps(time, lines[path][:, :TAPS], fired[path], half)
        enable = measure.crossings(time, wave[f"xlane.enable_{other}"], half, "rise", hysteresis)
        for moment, tap in zip(fired[path], taps):
            after = fired[other][fired[other] > moment]
            if after.size == 0:
                continue
            tap_edge = _last_before(tap_rises[tap], [moment])[0]
            delay = lane.settle_times(time, lines[path], [moment], [after[0]], vdd, LANE_SETTLE_BAND)[0]
            settle.append(delay + moment - tap_edge)
            later = enable[enable > tap_edge]
            if later.size == 0:
                raise ValueError(f"path {other}'s enable never rose after the tap edge at {tap_edge:.6g} s")
            interlock.append(later[0] - tap_edge)
    if len(settle) < 2:
        raise ValueError(f"{len(settle)} lane edges could be judged, at least 2 needed")
    return float(max(settle)), float(max(interlock))


def lane_misplaced(path, freq, phase):
    """Lane edges of a model trace off the times that tick/lane.py's accumulator sum gives, within Δ/2.

    The model's taps are evenly spaced between its tap-0 edges, and each path's latency is taken from its
    first edge after reset.
    """
    taps, rises, falls = lane_trace(path)
    delta = numpy.median(numpy.diff(taps)) / TAPS
    sequence_times = numpy.concatenate([start + numpy.arange(TAPS) * (end - start) / TAPS
                                        for start, end in zip(taps[:-1], taps[1:])])
    sequence_taps = numpy.tile(numpy.arange(TAPS), taps.size - 1)
    candidates = numpy.flatnonzero((sequence_taps == phase) & (sequence_times <= rises[0] + 1e-15))
    if candidates.size == 0:
        raise ValueError(f"FREQ {freq}: no tap {phase} edge before the first lane edge")
    start = int(candidates[-1])
    count = rises.size + falls.size + 4
    positions = lane.steps([(0, lane.freq_code(freq), phase)], count)
    on_taps = lane.expected_taps(sequence_times, sequence_taps, start, positions)
    latency_rise = rises[0] - on_taps[0]
    latency_fall = falls[0] - on_taps[1]
    for name, latency in (("rising", latency_rise), ("falling", latency_fall)):
        if not -delta / 4 <= latency < TAPS * delta:
            raise ValueError(f"FREQ {freq}: {name} latency {latency:.4g} s is not within one ring cycle")
    # the model stops tracing at its last lane edge; half a step off the taps, no edge straddles the end
    until = min(sequence_times[-1] - 2 * delta, max(rises[-1], falls[-1]) + delta) - delta / 2
    return lane.misplaced(on_taps[0::2] + latency_rise, on_taps[1::2] + latency_fall, rises, falls, delta / 2, until)


MODEL = spice.ROOT / "model"


def build(folder, minutes=20):
    """Build the model binary (not the accumulator test) from model/ and rtl/ into folder with model/build.sh;
    return its path."""
    script = MODEL / "build.sh"
    if not script.is_file():
        raise ValueError(f"{script} is missing, so the model can't be built")
    folder = pathlib.Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    try:
        done = subprocess.run(["bash", str(script), str(folder), "pll_model"], cwd=spice.ROOT, capture_output=True,
                              text=True, timeout=60 * minutes)
    except subprocess.TimeoutExpired:
        raise ValueError(f"the model build ran past {minutes} min") from None
    (folder / "build.log").write_text(done.stdout + done.stderr)
    if done.returncode != 0:
        raise ValueError(f"the model build exited {done.returncode}; see {folder / 'build.log'}")
    binary = folder / "pll_model"
    if not binary.is_file():
        raise ValueError(f"the model build left no {binary}")
    return binary
