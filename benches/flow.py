"""pll_ctrl through the kit's stock OpenROAD flow, with the routed block's violations and worst slacks."""

import json
import math
import os
import pathlib
import subprocess
import sys
import time

ROOT = pathlib.Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT))

from tick import spice  # noqa: E402

SCRIPT = ROOT / "flow" / "run.sh"
LOGS = pathlib.Path("logs") / "ihp-sg13g2" / "pll_ctrl" / "base"

# the flow's own metrics, worst over its slow and fast corners
FINISH = "6_report.json"
ROUTE = "5_2_route.json"
SETUP = "finish__timing__setup__ws"
HOLD = "finish__timing__hold__ws"
VIOLATIONS = "detailedroute__route__drc_errors"
CELLS = "finish__design__instance__count__stdcell"


class FlowError(RuntimeError):
    pass


def metric(path, key):
    """One number from a flow's metrics file, refusing a missing file, a missing key or a value that is no
    finite number."""
    path = pathlib.Path(path)
    if not path.is_file():
        raise FlowError(f"{path} is missing")
    try:
        metrics = json.loads(path.read_text())
    except json.JSONDecodeError as error:
        raise FlowError(f"{path.name} is not JSON: {error}") from None
    if not isinstance(metrics, dict) or key not in metrics:
        raise FlowError(f"{path.name} has no {key}")
    value = metrics[key]
    if isinstance(value, bool) or not isinstance(value, (int, float)) or not math.isfinite(value):
        raise FlowError(f"{path.name}: {key} is {value!r}, not a number")
    return float(value)


def figures(logs):
    """Routing violations, worst setup and hold slack in ns, and the cell count of a finished run."""
    logs = pathlib.Path(logs)
    violations = metric(logs / ROUTE, VIOLATIONS)
    if violations < 0 or violations != int(violations):
        raise FlowError(f"{ROUTE}: {VIOLATIONS} is {violations}, not a count")
    return {
        "route_violations": int(violations),
        "setup_slack_ns": metric(logs / FINISH, SETUP),
        "hold_slack_ns": metric(logs / FINISH, HOLD),
        "cells": int(metric(logs / FINISH, CELLS)),
    }


def main():
    started = time.perf_counter()
    folder = pathlib.Path(os.environ.get("SIGNOFF_DIR") or ROOT / "build" / "flow").resolve()
    folder.mkdir(parents=True, exist_ok=True)

    # the flow is built from the sources in every run
    with open(folder / "flow.log", "w") as log:
        done = subprocess.run([str(SCRIPT), str(folder)], stdout=log, stderr=subprocess.STDOUT, cwd=ROOT)
    if done.returncode != 0:
        raise FlowError(f"the flow exited {done.returncode}, see {folder / 'flow.log'}")

    for name, value in figures(folder / LOGS).items():
        spice.figure(name, value)
    spice.bench_times(started)
    return 0


if __name__ == "__main__":
    try:
        sys.exit(main())
    except (FlowError, OSError) as error:
        print(f"flow: {error}", file=sys.stderr)
        sys.exit(1)
