"""Generates lock.png, the loop's lock transient, from the lock_trace.txt and check_trace.txt that the loop bench
writes into its run folder (the settling run and the ten-cycle transistor run).

Usage: python3 doc/plots/lock.py RUN_FOLDER [OUTPUT_PNG]
"""

import pathlib
import sys

import matplotlib

matplotlib.use("Agg")
from matplotlib import pyplot

sys.path.insert(0, str(pathlib.Path(__file__).resolve().parents[2]))
from tick import loop  # noqa: E402


def main(folder, output):
    folder = pathlib.Path(folder)
    edges, errors, vctrl = loop.read_trace(folder / "lock_trace.txt")
    check_edges, check_errors, check_vctrl = loop.read_trace(folder / "check_trace.txt")
    time = (edges - edges[0]) * 1e6
    check_time = (check_edges - check_edges[0]) * 1e9

    figure, (phase, control, check) = pyplot.subplots(3, 1, figsize=(7, 7.5))
    figure.suptitle(f"Loop lock transient, {folder.name}")

    phase.plot(time, errors * 1e9, marker=".", linewidth=1)
    phase.axhline(0, color="grey", linewidth=0.5)
    phase.set_ylabel("fb − ref (ns)")
    phase.set_title("settling run: bias, pfd, pump and filter on transistors, fitted ring and divider", fontsize=9)
    phase.grid(True, linewidth=0.3)

    control.plot(time, vctrl * 1e3, linewidth=1)
    control.set_ylabel("vctrl, cycle mean (mV)")
    control.set_xlabel("time from the first reference edge (µs)")
    control.grid(True, linewidth=0.3)

    check.plot(check_time, check_errors * 1e12, marker="o", linewidth=1)
    check.axhline(0, color="grey", linewidth=0.5)
    check.set_ylabel("fb − ref (ps)")
    check.set_xlabel("time from the first reference edge (ns)")
    check.set_title("ten reference cycles, whole loop on transistors, started in lock", fontsize=9)
    check.grid(True, linewidth=0.3)

    figure.tight_layout()
    figure.savefig(output, dpi=120)


if __name__ == "__main__":
    if len(sys.argv) not in (2, 3):
        sys.exit(__doc__)
    main(sys.argv[1], sys.argv[2] if len(sys.argv) == 3 else pathlib.Path(__file__).with_name("lock.png"))
