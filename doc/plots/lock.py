"""Generates lock.png, the loop's lock transient, from the traces that the loop bench writes into its run folder:
lock_trace.txt (the whole run on transistors, or the split's settling run), check_trace.txt (the split's ten
transistor cycles, when the split was used) and model/model_trace.txt (the model's step response, when made).

Usage: python3 doc/plots/lock.py RUN_FOLDER [OUTPUT_PNG [RUN]]

RUN names the run that made the traces (for example the command, corner and commit) and goes into the title.
"""

import pathlib
import sys

import matplotlib

matplotlib.use("Agg")
from matplotlib import pyplot

sys.path.insert(0, str(pathlib.Path(__file__).resolve().parents[2]))
from tick import loop  # noqa: E402


def main(folder, output, run=None):
    folder = pathlib.Path(folder)
    edges, errors, vctrl = loop.read_trace(folder / "lock_trace.txt")
    split = (folder / "check_trace.txt").is_file()
    time = (edges - edges[0]) * 1e6

    figure, panels = pyplot.subplots(3 if split else 2, 1, figsize=(7, 7.5 if split else 5.5))
    figure.suptitle(f"Loop lock transient, {run or folder.name}", fontsize=10)
    phase, control = panels[0], panels[1]

    phase.plot(time, errors * 1e9, marker=".", linewidth=1, label="transistors")
    model_trace = folder / "model" / "model_trace.txt"
    if not split and model_trace.is_file():
        _, model_errors, _ = loop.read_trace(model_trace)
        phase.plot(time[:model_errors.size], model_errors[:time.size] * 1e9, marker="x", linewidth=1,
                   label="model, same start")
        phase.legend(fontsize=8)
    phase.axhline(0, color="grey", linewidth=0.5)
    phase.set_ylabel("fb − ref (ns)")
    title = ("settling run: bias, pfd, pump and filter on transistors, fitted ring and divider" if split
             else "whole loop on transistors, every tap loaded by four lanes' input buffers")
    phase.set_title(title, fontsize=9)
    phase.grid(True, linewidth=0.3)

    control.plot(time, vctrl * 1e3, linewidth=1)
    control.set_ylabel("vctrl, cycle mean (mV)")
    control.set_xlabel("time from the first reference edge (µs)")
    control.grid(True, linewidth=0.3)

    if split:
        check_edges, check_errors, _ = loop.read_trace(folder / "check_trace.txt")
        check = panels[2]
        check.plot((check_edges - check_edges[0]) * 1e9, check_errors * 1e12, marker="o", linewidth=1)
        check.axhline(0, color="grey", linewidth=0.5)
        check.set_ylabel("fb − ref (ps)")
        check.set_xlabel("time from the first reference edge (ns)")
        check.set_title("ten reference cycles, whole loop on transistors, started in lock", fontsize=9)
        check.grid(True, linewidth=0.3)

    figure.tight_layout()
    figure.savefig(output, dpi=120)


if __name__ == "__main__":
    if len(sys.argv) not in (2, 3, 4):
        sys.exit(__doc__)
    main(sys.argv[1], sys.argv[2] if len(sys.argv) >= 3 else pathlib.Path(__file__).with_name("lock.png"),
         sys.argv[3] if len(sys.argv) == 4 else None)
