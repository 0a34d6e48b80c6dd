"""Self-checking bench of pll_ctrl closed around the real-number model, with the logic's reset test."""

import math
import os
import pathlib
import subprocess
import sys
import time
import tomllib

ROOT = pathlib.Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT))

from tick import spice  # noqa: E402

SETS = ROOT / "benches" / "logic" / "sets.toml"
TEMPERATURES = (-40.0, 25.0, 125.0)
BANDS = 16
VCTRL_STEPS = 12

# spec limit on lock from reset release, and the longest a failed calibration may take to say so
LOCK_LIMIT_US = 15.0
FAIL_LIMIT_US = 20.0

SET_KEYS = ("vdd", "temperature", "f_low", "f_high", "kvco", "drift_pct", "icp", "pfd_pulse", "pfd_reset_delay",
            "tuning_delay", "lane_select_delay", "lane_interlock_delay")
COMMON_KEYS = ("resistor", "c1", "c2", "window_bottom", "window_headroom", "divider_delay", "pump_rail_span")


class BenchError(RuntimeError):
    pass


def parse_figures(text):
    """Figures printed as `name = number` lines, as a dict; other lines must be the simulator's own (`- ...`)
    or empty, and a name may appear once."""
    figures = {}
    for number, line in enumerate(text.splitlines(), 1):
        line = line.strip()
        if not line or line.startswith("- "):
            continue
        name, equals, value = line.partition(" = ")
        if not equals or not name.isidentifier():
            raise BenchError(f"line {number} is not a figure: {line!r}")
        if name in figures:
            raise BenchError(f"line {number}: {name} printed twice")
        try:
            figures[name] = float(value)
        except ValueError:
            raise BenchError(f"line {number}: {value!r} is not a number") from None
        if not math.isfinite(figures[name]):
            raise BenchError(f"line {number}: {name} is not finite")
    return figures


def require(figures, *names):
    """The named figures, refusing any that is missing."""
    missing = [name for name in names if name not in figures]
    if missing:
        raise BenchError(f"the model printed no {', '.join(missing)}")
    return [figures[name] for name in names]


def load_sets(path=SETS):
    """Parameter sets with their base sets and the common values folded in."""
    with open(path, "rb") as stream:
        table = tomllib.load(stream)
    common = table.get("common", {})
    missing = [key for key in COMMON_KEYS if key not in common]
    if missing:
        raise BenchError(f"{path.name}: [common] lacks {', '.join(missing)}")
    sets = {}
    for name, values in table.get("sets", {}).items():
        merged = dict(values)
        if "base" in merged:
            base = table["sets"].get(merged.pop("base"))
            if base is None or "base" in base:
                raise BenchError(f"{path.name}: set {name} has no plain base set")
            merged = base | merged
        merged.setdefault("speed", 1.0)
        lacking = [key for key in SET_KEYS if key not in merged]
        if lacking:
            raise BenchError(f"{path.name}: set {name} lacks {', '.join(lacking)}")
        sets[name] = common | merged
    return sets


def band_centres(values):
    """Ring frequency of each band at vmid: band 0 reaches f_low at the window bottom and band 15 f_high at
    the window top, and the bands between are spaced evenly in ratio."""
    bottom, top = values["window_bottom"], values["vdd"] - values["window_headroom"]
    vmid = 0.5 * (bottom + top)
    lowest = values["f_low"] + values["kvco"] * (vmid - bottom)
    highest = values["f_high"] - values["kvco"] * (top - vmid)
    if not 0 < lowest < highest:
        raise BenchError("the band centres do not rise from band 0 to band 15")
    ratio = (highest / lowest) ** (1 / (BANDS - 1))
    return vmid, [lowest * ratio ** band for band in range(BANDS)]


def parameter_text(values):
    """The model's parameter file for one set."""
    vdd = values["vdd"]
    bottom, top = values["window_bottom"], vdd - values["window_headroom"]
    vmid, centres = band_centres(values)
    lines = [
        f"vdd {vdd}",
        f"temperature {values['temperature']}",
        f"vmid {vmid:.6g}",
        f"window {bottom} {top:.6g}",
        f"resistor {values['resistor']}",
        f"c1 {values['c1']}",
        f"c2 {values['c2']}",
        f"pfd_pulse {values['pfd_pulse']}",
        f"pfd_reset_delay {values['pfd_reset_delay']}",
        f"divider_delay {values['divider_delay']}",
        f"tuning_delay {values['tuning_delay']}",
        f"lane_select_delay {values['lane_select_delay']}",
        f"lane_interlock_delay {values['lane_interlock_delay']}",
    ]

    # pump: matched currents, falling to zero at each rail
    span = values["pump_rail_span"]
    for step in range(VCTRL_STEPS + 1):
        vctrl = vdd * step / VCTRL_STEPS
        lines.append(f"pump {vctrl:.6g} {values['icp'] * min(1.0, (vdd - vctrl) / span):.6g} "
                     f"{values['icp'] * min(1.0, vctrl / span):.6g}")

    # tuning: straight lines with a linear fixed-code drift over the temperature range
    span_c = TEMPERATURES[-1] - TEMPERATURES[0]
    for temperature in TEMPERATURES:
        drift = 1 + values["drift_pct"] / 100 * (temperature - values["temperature"]) / span_c
        for band, centre in enumerate(centres):
            for step in range(VCTRL_STEPS + 1):
                vctrl = vdd * step / VCTRL_STEPS
                frequency = max(0.0, (centre + values["kvco"] * (vctrl - vmid)) * drift * values["speed"])
                lines.append(f"tuning {temperature:g} {band} {vctrl:.6g} {frequency:.6g}")
    return "\n".join(lines) + "\n"


def judge_lock(figures):
    """A normal lock: locked within the spec's time, no cal_fail, no lol, vctrl in the window."""
    locked, time, fail, false_locks, flags = require(figures, "locked", "lock_time_us", "cal_fail", "false_locks",
                                                     "lol_flags")
    return locked == 1 and fail == 0 and false_locks == 0 and flags == 0 and time <= LOCK_LIMIT_US


def judge_fail(figures, dead=False):
    """A calibration that can't succeed: cal_fail in time, never locked, and ring_dead for a dead ring."""
    fail, ever, finished, time, false_locks, ring_dead = require(
        figures, "cal_fail", "locked_ever", "finished", "fail_time_us", "false_locks", "ring_dead")
    return (fail == 1 and ever == 0 and false_locks == 0 and finished == 1 and time <= FAIL_LIMIT_US
            and ring_dead == (1 if dead else 0))


def judge_relock(figures):
    """lol raised by the disturbance and held until cleared, then a new lock."""
    raised, relocked, held, cleared, final = require(figures, "lol_raised", "relocked", "lol_held", "lol_cleared",
                                                     "locked_final")
    return raised == 1 and relocked == 1 and held == 1 and cleared == 1 and final == 1


def judge_lanes(figures, least_edges=1000):
    """Every lane on its new words, no misplaced edge, every lane running, no load left pending."""
    words, misplaced, edges, pending = require(figures, "lanes_on_new_words", "lane_misplaced_edges",
                                               "lane_edges_min", "loads_pending")
    return words == 4 and misplaced == 0 and edges >= least_edges and pending == 0


def reset_unknowns(text):
    """reset_x_outputs from the reset test's output, which must print it exactly once."""
    values = [line for line in text.splitlines() if line.startswith("reset_x_outputs")]
    if len(values) != 1:
        raise BenchError(f"the reset test printed reset_x_outputs {len(values)} times")
    figures = parse_figures(values[0])
    value = figures.get("reset_x_outputs")
    if value is None or value < 0 or value != int(value):
        raise BenchError(f"reset_x_outputs is not a count: {values[0]!r}")
    return int(value)


def run(command, folder, name):
    """Run a command, returning its output; a failure is logged and raised."""
    done = subprocess.run(command, cwd=folder, capture_output=True, text=True)
    (folder / f"{name}.log").write_text(done.stdout + done.stderr)
    if done.returncode != 0:
        raise BenchError(f"{name} exited {done.returncode}: {(done.stderr or done.stdout).strip()[-400:]}")
    return done.stdout


def main():
    started = time.perf_counter()
    folder = pathlib.Path(os.environ.get("SIGNOFF_DIR") or ROOT / "build" / "logic").resolve()
    folder.mkdir(parents=True, exist_ok=True)
    sets = load_sets()
    run([str(ROOT / "model" / "build.sh"), str(folder / "model")], folder, "build")
    binary = folder / "model" / "pll_model"
    for name, values in sets.items():
        (folder / f"{name}.params").write_text(parameter_text(values))

    cases = [
        ("lock_slow", "slow", ["+case=sequence", "+run_us=40"], judge_lock),
        ("lock_fast", "fast", ["+case=sequence", "+run_us=40"], judge_lock),
        ("lock_typical", "typical", ["+case=sequence", "+run_us=40"], judge_lock),
        ("lock_gain_low_pump_high", "gain_low_pump_high", ["+case=sequence", "+run_us=40"], judge_lock),
        ("lock_gain_high_pump_low", "gain_high_pump_low", ["+case=sequence", "+run_us=40"], judge_lock),
        ("ring_too_fast", "ring_too_fast", ["+case=sequence", "+run_us=60"], judge_fail),
        ("ring_too_slow", "ring_too_slow", ["+case=sequence", "+run_us=60"], judge_fail),
        ("ring_dead", "ring_dead", ["+case=sequence", "+run_us=60"], lambda figures: judge_fail(figures, dead=True)),
        ("ring_step", "slow", ["+case=relock", "+disturbance=speed", "+speed=2.0"], judge_relock),
        ("reference_stop", "typical", ["+case=relock", "+disturbance=reference", "+stop_us=2"], judge_relock),
        ("lane_writes", "typical", ["+case=lanes"], judge_lanes),
    ]
    failures = 0
    for name, parameters, arguments, judge in cases:
        command = [str(binary), f"+params={folder / (parameters + '.params')}"] + arguments
        try:
            passed = judge(parse_figures(run(command, folder, f"case_{name}")))
        except BenchError as error:
            print(f"case {name}: {error}", file=sys.stderr)
            passed = False
        failures += not passed
        print(f"case_{name} = {int(passed)}", flush=True)

    # the reset test must run: a missing tool or a crash stops the bench
    script = ROOT / "rtl" / "reset_test.sh"
    if not script.is_file():
        raise BenchError(f"{script} is missing")
    unknowns = reset_unknowns(run([str(script), str(folder / "reset")], folder, "reset_test"))
    print(f"reset_x_outputs = {unknowns}")
    print(f"failures = {failures}", flush=True)
    spice.bench_times(started)
    return 0


if __name__ == "__main__":
    try:
        sys.exit(main())
    except (BenchError, OSError, tomllib.TOMLDecodeError) as error:
        print(f"logic: {error}", file=sys.stderr)
        sys.exit(1)
