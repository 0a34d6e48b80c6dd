"""Figures of the crossing runs that `make crossings` leaves under build/crossings, as reStructuredText tables.

Each run has its folder CROSSING/BENCH (signoff's --out), the log of `signoff sim` beside it as
CROSSING/BENCH.log and the CPU time of that whole command as CROSSING/BENCH.time.
"""

import math
import pathlib
import re
import sys

ROW = re.compile(r"^row (\w+), (met|missed|measured|not measured)( on the schematic)?: (.*)$")
VALUE = re.compile(r"^(\S+)\s*(.*?)\s*\((.*)\) at (\S+)")
FIGURE = re.compile(r"^(\w+) = (\S+)$")
TIME = re.compile(r"^user_seconds (\S+) system_seconds (\S+) wall_seconds (\S+)$")
EXIT = re.compile(r"^exit (\d+)$")

BENCH_ORDER = ("ring", "pump", "divider", "lane", "model", "loop")

# key figures: (bench, heading, figures joined by "to")
KEY_FIGURES = (
    ("ring", "Preset band", ("preset_band",)),
    ("ring", "Lock bands", ("lock_band_low", "lock_band_high")),
    ("ring", "Kvco, MHz/V", ("kvco_min_mhz_per_v", "kvco_max_mhz_per_v")),
    ("ring", "Pushing, MHz/V", ("supply_pushing_mhz_per_v",)),
    ("ring", "Pushing / Kvco", ("supply_pushing_ratio",)),
    ("ring", "Drift, %", ("drift_pct",)),
    ("model", "Lock time, µs", ("lock_time_us",)),
    ("model", "fc, MHz", ("fc_mhz",)),
    ("model", "Margin, °", ("phase_margin_deg",)),
    ("model", "Ramp fc, MHz", ("ramp_fc_min_mhz", "ramp_fc_max_mhz")),
    ("model", "Ramp margin, °", ("ramp_margin_min_deg",)),
    ("loop", "Model error, %", ("model_error_pct",)),
)


class RunError(ValueError):
    pass


def read_log(path):
    """Rows and exit code of one `signoff sim` log: {row: (status, value, unit, limit, text)}, exit code."""
    path = pathlib.Path(path)
    if not path.is_file():
        raise RunError(f"{path} is missing")
    rows, code = {}, None
    for line in path.read_text(errors="replace").splitlines():
        if match := ROW.match(line):
            name, status, text = match.group(1), match.group(2), match.group(4)
            value = VALUE.match(text)
            if status != "not measured" and not value:
                raise RunError(f"{path}: row {name} has no value and limit: {text}")
            rows[name] = (status, *(value.group(1, 2, 3) if value else ("", "", "")), text)
        elif match := EXIT.match(line):
            code = int(match.group(1))
    if code is None:
        raise RunError(f"{path} has no exit line, so its run did not end")
    return rows, code


def read_figures(folder):
    """Every `name = number` that the bench printed, from the one command.log in its run folder."""
    logs = sorted(pathlib.Path(folder).glob("spec/*/*/command.log"))
    if len(logs) != 1:
        raise RunError(f"{folder}: {len(logs)} command logs, one expected")
    figures = {}
    for line in logs[0].read_text(errors="replace").splitlines():
        if match := FIGURE.match(line.strip()):
            try:
                figures[match.group(1)] = float(match.group(2))
            except ValueError:
                raise RunError(f"{logs[0]}: {line.strip()} is not a number") from None
    return figures


def read_time(path):
    """CPU and wall minutes of one whole `signoff sim` command."""
    path = pathlib.Path(path)
    if not path.is_file():
        raise RunError(f"{path} is missing")
    for line in path.read_text().splitlines():
        if match := TIME.match(line.strip()):
            user, system, wall = map(float, match.groups())
            return (user + system) / 60, wall / 60
    raise RunError(f"{path} holds no CPU time")


class Run:
    def __init__(self, root, crossing, bench):
        folder = pathlib.Path(root) / crossing
        self.crossing, self.bench = crossing, bench
        self.rows, self.code = read_log(folder / f"{bench}.log")
        self.cpu, self.wall = read_time(folder / f"{bench}.time")
        try:
            self.figures = read_figures(folder / bench)
        except RunError:
            self.figures = {}
        self.failed = "bench_cpu_minutes" not in self.figures or any(
            row[0] == "not measured" for row in self.rows.values())
        self.missed = [name for name, row in self.rows.items() if row[0] == "missed"]


def runs(root):
    """Every finished run under root, ordered by crossing as the folders sort and then by bench."""
    root = pathlib.Path(root)
    found = [Run(root, log.parent.name, log.stem) for log in sorted(root.glob("*/*.log"))]
    if not found:
        raise RunError(f"no run under {root}")
    return sorted(found, key=lambda run: (run.crossing, BENCH_ORDER.index(run.bench)
                                          if run.bench in BENCH_ORDER else len(BENCH_ORDER)))


def least_margin(run):
    """The least of the model bench's phase margins at lock and over the ramps, or -inf where it printed
    neither, because its loop did not lock or a ramp lost lock."""
    margins = [run.figures[name] for name in ("phase_margin_deg", "ramp_margin_min_deg") if name in run.figures]
    return min(margins) if len(margins) == 2 else -math.inf


def weakest(root):
    """The crossing whose model run shows the least phase margin at lock or over the ramps."""
    models = [run for run in runs(root) if run.bench == "model"]
    if not models:
        raise RunError(f"no model run under {root}")
    return min(models, key=least_margin).crossing


def table(header, rows):
    """A simple reStructuredText table."""
    cells = [header] + [[str(cell) for cell in row] for row in rows]
    widths = [max(len(row[column]) for row in cells) for column in range(len(header))]
    rule = "  ".join("=" * width for width in widths)
    lines = [rule, "  ".join(cell.ljust(width) for cell, width in zip(header, widths)).rstrip(), rule]
    lines += ["  ".join(cell.ljust(width) for cell, width in zip(row, widths)).rstrip() for row in cells[1:]]
    return "\n".join(lines + [rule])


def number(value):
    return f"{value:.4g}"


def report(root):
    """The tables of rows, key figures and CPU minutes, and whether every run ran and every row was met."""
    found = runs(root)
    crossings = list(dict.fromkeys(run.crossing for run in found))
    row_lines = []
    for run in found:
        if run.failed:
            row_lines.append([run.crossing, run.bench, "(run)", "", "", "failed"])
        for name, (status, value, unit, limit, text) in run.rows.items():
            row_lines.append([run.crossing, run.bench, name, f"{value} {unit}".strip(), limit,
                              status.replace(" on the schematic", "")])
    key_lines = []
    for crossing in crossings:
        benches = {run.bench: run.figures for run in found if run.crossing == crossing}
        line = [crossing]
        for bench, _, names in KEY_FIGURES:
            values = [benches.get(bench, {}).get(name) for name in names]
            line.append(" to ".join(number(value) for value in values) if None not in values else "")
        key_lines.append(line)
    time_lines = [[run.crossing, run.bench, f"{run.cpu:.1f}", f"{run.wall:.1f}"] for run in found]
    time_lines.append(["all", "", f"{sum(run.cpu for run in found):.1f}", ""])
    text = "\n\n".join([
        table(["Crossing", "Bench", "Row", "Value", "Limit", "Status"], row_lines),
        table(["Crossing", *(heading for _, heading, _ in KEY_FIGURES)], key_lines),
        table(["Crossing", "Bench", "CPU min", "Wall min"], time_lines)])
    clean = not any(run.failed or run.missed for run in found)
    return text, clean


def main(argv):
    if len(argv) == 2 and argv[0] == "--weakest":
        print(weakest(argv[1]))
        return 0
    if len(argv) != 1:
        print("usage: crossings.py [--weakest] RUNS", file=sys.stderr)
        return 2
    text, clean = report(argv[0])
    print(text)
    return 0 if clean else 1


if __name__ == "__main__":
    try:
        sys.exit(main(sys.argv[1:]))
    except RunError as error:
        print(f"crossings: {error}", file=sys.stderr)
        sys.exit(1)
