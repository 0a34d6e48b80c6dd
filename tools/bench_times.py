"""Wall and CPU minutes of every bench run that signoff left under a build folder."""

import pathlib
import re
import sys

LINE = re.compile(r"^(bench_wall_minutes|bench_cpu_minutes)\s*=\s*(\S+)\s*$")


def times(log):
    """The bench's own wall and CPU minutes from its command log, or None for each it did not print."""
    found = {}
    for line in log.read_text(errors="replace").splitlines():
        match = LINE.match(line)
        if match:
            found[match.group(1)] = float(match.group(2))
    return found.get("bench_wall_minutes"), found.get("bench_cpu_minutes")


def table(root):
    """Rows of (run, wall, cpu) for every command log under root, in path order."""
    logs = sorted(pathlib.Path(root).glob("**/command.log"))
    if not logs:
        raise FileNotFoundError(f"no command.log under {root}")
    return [(str(log.parent.relative_to(root)), *times(log)) for log in logs]


def main(root):
    rows = table(root)
    total = 0.0
    print(f"{'bench run':60s} {'wall min':>9s} {'cpu min':>9s}")
    for run, wall, cpu in rows:
        wall_text = f"{wall:9.1f}" if wall is not None else "  missing"
        cpu_text = f"{cpu:9.1f}" if cpu is not None else "  missing"
        print(f"{run:60s} {wall_text} {cpu_text}")
        total += cpu or 0.0
    missing = sum(cpu is None for _, _, cpu in rows)
    print(f"{'CPU minutes of the runs that printed them':60s} {'':9s} {total:9.1f}")
    if missing:
        print(f"{missing} run(s) printed no time, so the sum leaves them out")
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv[1]))
