"""Generates tuning.png, the ring's tuning curves at each corner, from the tuning.txt that the ring bench writes.

Usage: python3 doc/plots/tuning.py [--run LABEL] [OUTPUT_PNG] [TABLE ...]
Without tables it reads the three corners of the last `signoff run`. LABEL names the run in the title.
"""

import pathlib
import sys

import matplotlib

matplotlib.use("Agg")
from matplotlib import pyplot

ROOT = pathlib.Path(__file__).resolve().parents[2]
sys.path.insert(0, str(ROOT))
from tick import ring  # noqa: E402

CORNERS = ("tt_1v20_25c", "ss_1v14_125c", "ff_1v26_m40c")
RUNS = ROOT / "build" / "signoff" / "saunter_tick" / "spec" / "ring"


def main(output, paths, run=None):
    tables = [ring.read_table(path) for path in paths]
    figure, axes = pyplot.subplots(1, len(tables), sharey=True, figsize=(4 * len(tables), 4.5), squeeze=False)
    for axis, (name, vctrls, table) in zip(axes[0], tables):
        colours = pyplot.cm.viridis([band / max(len(table) - 1, 1) for band in range(len(table))])
        for band, (row, colour) in enumerate(zip(table, colours)):
            axis.plot(vctrls, row, marker=".", color=colour, linewidth=1, label=f"{band}" if band % 5 == 0 else None)
        axis.axhspan(360, 440, color="grey", alpha=0.15, linewidth=0)
        axis.axhline(400, color="grey", linewidth=0.5)
        axis.set_title(name)
        axis.set_xlabel("vctrl (V)")
        axis.grid(True, linewidth=0.3)
    axes[0][0].set_ylabel("ring frequency (MHz)")
    axes[0][0].legend(title="band", fontsize=7)
    if run:
        figure.suptitle(f"Ring tuning curves, {run}", fontsize=9)
    figure.tight_layout()
    figure.savefig(output, dpi=120)


if __name__ == "__main__":
    arguments = sys.argv[1:]
    run = None
    if arguments[:1] == ["--run"]:
        if len(arguments) < 2:
            sys.exit("tuning.py: --run needs a label")
        run, arguments = arguments[1], arguments[2:]
    output = arguments[0] if arguments else str(pathlib.Path(__file__).with_suffix(".png"))
    paths = arguments[1:] or [RUNS / corner / "tuning.txt" for corner in CORNERS]
    main(output, paths, run)
