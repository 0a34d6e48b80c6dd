import math
import pathlib

import numpy
import pytest

from tick import fractional, lane

CASES = pathlib.Path(__file__).parent / "cases" / "fractional"
DELTA = 2.5e-9 / 16


def write_trace(path, freq, edges, ring_delta=DELTA, lane_delta=None, swap=False, wander=0.0):
    """An ideal flying-adder lane from the accumulator, its edges on the taps of a ring of step ring_delta
    (lane_delta puts them on another grid), with ph0 rises from before the first edge to after the last."""
    lane_delta = ring_delta if lane_delta is None else lane_delta
    positions = lane.steps([(0, lane.freq_code(freq), 0)], edges)
    start = 3 * 16 * ring_delta
    times = start + positions * lane_delta
    cycles = int(positions[-1] * lane_delta / ring_delta / 16) + 8
    periods = 16 * ring_delta * (1 + wander * (numpy.arange(cycles) % 2))
    tap0 = numpy.concatenate([[0.0], numpy.cumsum(periods)])
    kinds = ["fall", "rise"] if swap else ["rise", "fall"]
    lines = [(t, "tap0") for t in tap0] + [(t, kinds[k % 2]) for k, t in enumerate(times)]
    lines.sort(key=lambda line: (line[0], line[1] != "tap0"))
    path.write_text("".join(f"{t:.15e} {kind}\n" for t, kind in lines))
    return path


def test_accumulator_train_at_a_quarter(tmp_path):
    found = fractional.trace_figures(write_trace(tmp_path / "lane.txt", 10.25, 401), 10.25)
    assert found["delta_s"] == pytest.approx(DELTA, rel=1e-9)
    assert found["peak_to_peak"] == pytest.approx(1.0, abs=1e-6)
    assert found["rms"] == pytest.approx(math.sqrt(0.1875), abs=1e-4)
    assert found["grid_span"] == pytest.approx(0.75, abs=1e-6)
    assert found["deviation"][:4] == pytest.approx([-0.25, -0.25, -0.25, 0.75], abs=1e-6)
    assert found["period_peak_to_peak"] == pytest.approx(1.0, abs=1e-6)
    assert found["period_rms"] == pytest.approx(0.5, abs=1e-4)


def test_figures_agree_with_the_closed_form():
    for r in (0.125, 0.3, 0.625, 0.9):
        freq = 9 + r
        positions = lane.steps([(0, lane.freq_code(freq), 0)], 801)
        tap0 = numpy.arange(0, positions[-1] + 64, 16) * DELTA
        found = fractional.figures(tap0, positions[0::2] * DELTA + DELTA / 2, positions[1::2] * DELTA + DELTA / 2,
                                   freq)
        peak_to_peak, rms = fractional.expected(fractional.fraction(freq))
        assert found["peak_to_peak"] == pytest.approx(peak_to_peak, abs=1e-6)
        assert found["rms"] == pytest.approx(rms, abs=5e-3)
        assert found["grid_span"] < 1


def test_a_whole_freq_has_no_jitter(tmp_path):
    found = fractional.trace_figures(write_trace(tmp_path / "lane.txt", 12, 101), 12)
    assert found["peak_to_peak"] == pytest.approx(0, abs=1e-6)
    assert found["rms"] == pytest.approx(0, abs=1e-6)
    assert found["grid_span"] == pytest.approx(0, abs=1e-6)


def test_half_fraction_gives_steady_rising_edges(tmp_path):
    found = fractional.trace_figures(write_trace(tmp_path / "lane.txt", 10.5, 101), 10.5)
    assert found["peak_to_peak"] == pytest.approx(1.0, abs=1e-6)
    assert found["rms"] == pytest.approx(0.5, abs=1e-4)
    assert found["period_peak_to_peak"] == pytest.approx(0, abs=1e-6)


def test_delta_comes_from_the_ring(tmp_path):
    slow = 2.6e-9 / 16
    found = fractional.trace_figures(write_trace(tmp_path / "lane.txt", 10.25, 401, ring_delta=slow), 10.25)
    assert found["delta_s"] == pytest.approx(slow, rel=1e-9)
    assert found["peak_to_peak"] == pytest.approx(1.0, abs=1e-6)
    assert found["rms"] == pytest.approx(math.sqrt(0.1875), abs=1e-4)


def test_a_lane_off_its_ring_is_refused(tmp_path):
    trace = write_trace(tmp_path / "lane.txt", 10.25, 401, ring_delta=2 * DELTA, lane_delta=DELTA)
    with pytest.raises(ValueError, match="mean interval"):
        fractional.trace_figures(trace, 10.25)
    with pytest.raises(ValueError, match="mean interval"):
        fractional.trace_figures(write_trace(tmp_path / "other.txt", 10.25, 401), 12.25)


def test_swapped_rise_and_fall_are_refused(tmp_path):
    with pytest.raises(ValueError, match="alternate"):
        fractional.trace_figures(write_trace(tmp_path / "lane.txt", 10.25, 101, swap=True), 10.25)


def test_a_wandering_ring_is_refused(tmp_path):
    with pytest.raises(ValueError, match="steady"):
        fractional.trace_figures(write_trace(tmp_path / "lane.txt", 10.25, 101, wander=0.01), 10.25)


def test_garbled_empty_short_or_missing_traces_fail():
    with pytest.raises(ValueError, match=r"not 'time tap0\|rise\|fall'"):
        fractional.trace_figures(CASES / "garbled.txt", 10.25)
    with pytest.raises(ValueError, match="at least 2 needed"):
        fractional.trace_figures(CASES / "empty.txt", 10.25)
    with pytest.raises(ValueError, match="at least 16 needed"):
        fractional.trace_figures(CASES / "short.txt", 10.25)
    with pytest.raises(ValueError, match="is missing"):
        fractional.trace_figures(CASES / "absent.txt", 10.25)


def test_expected_figures():
    assert fractional.expected(0.25) == pytest.approx((1.0, math.sqrt(0.1875)))
    assert fractional.expected(0.0) == (0.0, 0.0)
    assert fractional.fraction(10.3) == pytest.approx(1229 / 4096)
    with pytest.raises(ValueError):
        fractional.expected(1.2)
    with pytest.raises(ValueError):
        fractional.fraction(17)
