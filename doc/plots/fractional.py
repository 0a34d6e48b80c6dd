"""Generates fractional.png, the lane clock's deterministic edge deviation against the fraction of FREQ, from the
real-number model's lane case on one parameter file, and prints the figures it plots.

Usage: python3 doc/plots/fractional.py MODEL_BINARY PARAMETERS OUTPUT_PNG RUN

MODEL_BINARY is build/model/pll_model (make model-build), PARAMETERS a parameter file that the model bench
wrote (it must hold the lane's delays), and RUN names the run that wrote it, for the title.
"""

import pathlib
import shutil
import sys
import tempfile

import matplotlib
import numpy

matplotlib.use("Agg")
from matplotlib import pyplot

ROOT = pathlib.Path(__file__).resolve().parents[2]
sys.path.insert(0, str(ROOT))
from tick import fractional, lane, model  # noqa: E402

INTEGER = 10
FRACTIONS = [k / 8 for k in range(8)] + [0.1, 0.3, 0.7, 0.9]
EDGES = 513
SHOWN = 10.375
SHOWN_EDGES = 48


def run_one(binary, parameters, folder, freq):
    """One lane run at FREQ and its figures."""
    trace = folder / f"lane_{lane.freq_code(freq):05x}.txt"
    printed = model.run(binary, parameters, "lane", folder, trace=trace,
                        arguments=[("freq", repr(freq)), ("phase", 0), ("edges", EDGES)], minutes=5)
    if printed.get("lane_edges", 0) < EDGES:
        raise ValueError(f"FREQ {freq}: the model printed no lane_edges of at least {EDGES}")
    if printed.get("misplaced_edges") != 0:
        raise ValueError(f"FREQ {freq}: the model printed misplaced_edges {printed.get('misplaced_edges')}")
    return fractional.trace_figures(trace, freq)


def main(binary, parameters, output, run):
    binary, parameters = pathlib.Path(binary).resolve(), pathlib.Path(parameters).resolve()
    if not binary.is_file():
        raise ValueError(f"{binary} is missing (make model-build)")
    missing = [key for key in model.LANE_KEYS if key not in model.read(parameters)]
    if missing:
        raise ValueError(f"{parameters} has no {' or '.join(missing)}, so the lane can't run")

    (ROOT / "build").mkdir(exist_ok=True)
    folder = pathlib.Path(tempfile.mkdtemp(prefix="fractional_", dir=ROOT / "build"))
    try:
        freqs = [lane.freq_code(INTEGER + r) / lane.ONE for r in FRACTIONS]
        results = {freq: run_one(binary, parameters, folder, freq) for freq in freqs}
    finally:
        shutil.rmtree(folder)

    print(f"{'FREQ':>10} {'r':>8} {'delta_ps':>9} {'p-p':>6} {'rms':>6} {'rms_expected':>12} {'grid_span':>9} "
          f"{'period_p-p':>10} {'period_rms':>10}")
    for freq, found in sorted(results.items(), key=lambda item: item[0]):
        r = fractional.fraction(freq)
        print(f"{freq:10.6f} {r:8.6f} {found['delta_s'] * 1e12:9.3f} {found['peak_to_peak']:6.3f} "
              f"{found['rms']:6.3f} {fractional.expected(r)[1]:12.3f} {found['grid_span']:9.4f} "
              f"{found['period_peak_to_peak']:10.3f} {found['period_rms']:10.3f}")

    figure, (summary, sequence) = pyplot.subplots(2, 1, figsize=(8, 7))
    figure.suptitle(f"Deterministic lane edge deviation at FREQ = {INTEGER} + r\n{run}", fontsize=9)

    curve = numpy.linspace(0, 1, 201)
    ordered = sorted(results)
    fractions = [fractional.fraction(freq) for freq in ordered]
    summary.plot([1 / lane.ONE, 1], [1, 1], color="tab:blue", linewidth=1, label="Δ")
    summary.plot(curve, numpy.sqrt(curve - curve**2), color="tab:orange", linewidth=1, label="Δ·√(r − r²)")
    summary.plot(fractions, [results[freq]["peak_to_peak"] for freq in ordered], "o", color="tab:blue",
                 label="peak to peak, model")
    summary.plot(fractions, [results[freq]["rms"] for freq in ordered], "s", color="tab:orange",
                 label="rms, model")
    summary.set_xlim(-0.02, 1.0)
    summary.set_ylim(0, 1.15)
    summary.set_xlabel("fraction r of FREQ")
    summary.set_ylabel("interval deviation (Δ)")
    summary.set_title(f"edge-to-edge intervals less their mean, {EDGES - 1} intervals a point", fontsize=9)
    summary.legend(fontsize=8, loc="lower center")
    summary.grid(True, linewidth=0.3)

    shown = lane.freq_code(SHOWN) / lane.ONE
    r = fractional.fraction(shown)
    deviation = results[shown]["deviation"][:SHOWN_EDGES]
    sequence.step(numpy.arange(1, deviation.size + 1), deviation, where="mid", color="grey", linewidth=0.5)
    sequence.plot(numpy.arange(1, deviation.size + 1), deviation, "o", markersize=3)
    for level in (-r, 1 - r):
        sequence.axhline(level, color="tab:red", linewidth=0.5, linestyle="--")
    sequence.set_xlabel("interval after reset release (rise to fall, fall to rise)")
    sequence.set_ylabel("deviation (Δ)")
    sequence.set_title(f"FREQ = {shown:g}: intervals of {INTEGER} or {INTEGER + 1} Δ, deviation −r or 1 − r",
                       fontsize=9)
    sequence.grid(True, linewidth=0.3)

    figure.tight_layout()
    figure.savefig(output, dpi=120)


if __name__ == "__main__":
    if len(sys.argv) != 5:
        sys.exit(__doc__)
    try:
        main(*sys.argv[1:])
    except ValueError as error:
        sys.exit(f"fractional.py: {error}")
