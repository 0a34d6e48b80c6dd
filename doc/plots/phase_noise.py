"""Generates phase_noise.png, the loop's output phase noise by source, from the phase_noise.txt that the
jitter bench writes in its run folder.

Usage: python3 doc/plots/phase_noise.py [--run LABEL] [OUTPUT_PNG] [RUN_FOLDER]
Without a folder it reads the tt corner of the last `signoff sim ... jitter`. LABEL names the run in the title.
"""

import pathlib
import sys

import matplotlib

matplotlib.use("Agg")
from matplotlib import pyplot
import numpy

ROOT = pathlib.Path(__file__).resolve().parents[2]
RUN = ROOT / "build" / "signoff" / "saunter_tick.sim.jitter" / "spec" / "jitter" / "tt_1v20_25c"
BAND = (10e3, 12.5e6)


def read(path):
    """Corner name, column names and table of a phase_noise.txt."""
    lines = pathlib.Path(path).read_text().splitlines()
    if len(lines) < 4 or not lines[0].startswith("# ") or not lines[1].startswith("# frequency_hz "):
        raise ValueError(f"{path}: not a phase noise table")
    names = lines[1][2:].split()
    table = numpy.loadtxt(path, ndmin=2)
    if table.shape[1] != len(names) or not numpy.all(numpy.isfinite(table)):
        raise ValueError(f"{path}: {table.shape[1]} columns for {len(names)} names, or a value is not finite")
    return lines[0].split()[1], names, table


def figures(path):
    """name = number lines of the bench's command log."""
    found = {}
    for line in pathlib.Path(path).read_text().splitlines():
        words = line.split(" = ")
        if len(words) == 2:
            try:
                found[words[0].strip()] = float(words[1])
            except ValueError:
                pass
    return found


def main(output, folder, run=None):
    folder = pathlib.Path(folder)
    corner, names, table = read(folder / "phase_noise.txt")
    printed = figures(folder / "command.log")
    frequency = table[:, 0]
    figure, axis = pyplot.subplots(figsize=(7, 4.5))
    for index, name in enumerate(names[1:], start=1):
        style = {"total": dict(color="black", linewidth=2), "free-running_ring": dict(color="grey", linestyle="--")}
        axis.semilogx(frequency, table[:, index], label=name.replace("_", " "), **style.get(name, dict(linewidth=1)))
    axis.axvspan(*BAND, color="grey", alpha=0.08, linewidth=0)
    # the free-running ring runs off the top at low offsets, so the scale follows the loop's output
    axis.set_ylim(max(-180, table[:, 1:].min() - 5), table[:, names.index("total")].max() + 20)
    axis.set_xlabel("offset from 400 MHz (Hz)")
    axis.set_ylabel("phase noise (dBc/Hz)")
    axis.set_title(f"bench jitter, corner {corner.split('_')[0]}, extracted vco, estimate: "
                   f"{printed['rj_ps']:.1f} ps rms, 10 kHz to 12.5 MHz", fontsize=9)
    axis.grid(True, which="both", linewidth=0.3)
    axis.legend(fontsize=7)
    if run:
        figure.suptitle(f"Phase noise by source, {run}", fontsize=9)
    figure.tight_layout()
    figure.savefig(output, dpi=90)


if __name__ == "__main__":
    arguments = sys.argv[1:]
    run = None
    if arguments[:1] == ["--run"]:
        if len(arguments) < 2:
            sys.exit("phase_noise.py: --run needs a label")
        run, arguments = arguments[1], arguments[2:]
    output = arguments[0] if arguments else str(pathlib.Path(__file__).with_suffix(".png"))
    main(output, arguments[1] if len(arguments) > 1 else RUN, run)
