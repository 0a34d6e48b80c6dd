import numpy
import pytest

from tick import divider, spice

from test_ring import CASES, VDD, square, write_wrdata

PERIOD = 1e-9
RELEASE = 3.25e-9
STOP = 80e-9


def falling_edges(period=PERIOD, start=0.5e-9, stop=STOP):
    return numpy.arange(start, stop, period)


def divided(clock, ratio, first=1, delay=0.2e-9):
    """Rising edges of a divider output: the first after the `first`-th clock edge, then every ratio."""
    return clock[first - 1::ratio] + delay


def after(edges, release=RELEASE):
    return edges[edges > release]


def test_exact_division_has_no_errors():
    clock = after(falling_edges())
    assert divider.division_errors(clock, divided(clock, 2), 2, STOP) == []
    assert divider.division_errors(clock, divided(clock, 16, first=8), 16, STOP) == []


def test_exact_division_with_a_delay_over_a_period():
    clock = after(falling_edges())
    assert divider.division_errors(clock, divided(clock, 16, first=8, delay=2.6e-9), 16, STOP) == []


def test_dropped_edge_fails():
    clock = after(falling_edges())
    edges = numpy.delete(divided(clock, 2), 10)
    errors = divider.division_errors(clock, edges, 2, STOP)
    assert len(errors) == 1 and errors[0].startswith("4 clock edges")


def test_extra_edge_fails():
    clock = after(falling_edges())
    edges = divided(clock, 16, first=8)
    edges = numpy.sort(numpy.append(edges, edges[1] + 5.1e-9))
    errors = divider.division_errors(clock, edges, 16, STOP)
    assert len(errors) == 2
    assert sorted(int(error.split()[0]) for error in errors) == [5, 11]


@pytest.mark.parametrize("given, ratio", [(16, 2), (2, 16)])
def test_div2_and_div16_swapped_fail(given, ratio):
    clock = after(falling_edges())
    assert divider.division_errors(clock, divided(clock, given), ratio, STOP)


def test_output_that_stops_fails():
    clock = after(falling_edges())
    edges = divided(clock, 2)
    errors = divider.division_errors(clock, edges[edges < 40e-9], 2, STOP)
    assert errors == [f"no divided edge in the last {numpy.sum(clock > edges[edges < 40e-9][-1])} clock edges"]


def test_dead_output_fails():
    clock = after(falling_edges())
    assert divider.division_errors(clock, [], 16, STOP) == ["0 divided edges in 77 clock edges"]
    assert divider.division_errors(clock, divided(clock, 16)[:2], 16, STOP)


@pytest.mark.parametrize("edges", [[1e-9, numpy.nan, 3e-9], [3e-9, 2e-9, 4e-9], [[1e-9, 2e-9]]])
def test_garbled_divided_edges_raise(edges):
    with pytest.raises(ValueError):
        divider.division_errors(after(falling_edges()), edges, 2, STOP)


def test_too_short_a_run_raises():
    clock = after(falling_edges(stop=30e-9))
    with pytest.raises(ValueError):
        divider.division_errors(clock, divided(clock, 16), 16, 30e-9)


def test_edge_after_the_end_raises():
    clock = after(falling_edges())
    with pytest.raises(ValueError):
        divider.division_errors(clock, divided(clock, 2), 2, 60e-9)


def test_first_edge_known_count():
    clock = falling_edges()
    first = after(clock)[7] + 0.3e-9
    assert divider.first_edge(clock, RELEASE, first, 0.3e-9) == 8


def test_first_edge_with_a_delay_over_a_period():
    clock = falling_edges(period=0.4e-9)
    first = after(clock)[7] + 0.9e-9
    assert divider.first_edge(clock, RELEASE, first, 0.9e-9) == 8
    assert divider.first_edge(clock, RELEASE, first, 0.5e-9) == 9


def test_first_edge_before_any_clock_edge_raises():
    with pytest.raises(ValueError):
        divider.first_edge(falling_edges(), RELEASE, RELEASE + 0.1e-9, 0.0)


def test_latency_known():
    clock = falling_edges()
    assert divider.latency(clock, after(clock)[7] + 0.3e-9, RELEASE) == pytest.approx(0.3e-9)


def test_latency_without_an_edge_raises():
    with pytest.raises(ValueError):
        divider.latency(falling_edges(), RELEASE + 0.1e-9, RELEASE)


@pytest.mark.parametrize("threshold", [1234.0, 401.0, 6399.0, 800.0])
def test_search_finds_the_threshold(threshold):
    highest, trials = divider.highest_passing(lambda mhz: mhz <= threshold, 400, 6400, 0.01)
    assert threshold / 1.01 <= highest <= threshold
    assert all(ok == (mhz <= threshold) for mhz, ok in trials)
    assert len(trials) <= 1 + 4 + 7


def test_search_stops_by_count():
    _, trials = divider.highest_passing(lambda mhz: mhz <= 1234.0, 400, 6400, 0.01)
    assert [round(mhz) for mhz, _ in trials[:4]] == [400, 800, 1600, 1131]
    assert len(trials) == 10


def test_search_failing_at_the_start_raises():
    with pytest.raises(ValueError, match="lowest"):
        divider.highest_passing(lambda mhz: mhz <= 300, 400, 6400, 0.01)


def test_search_failing_everywhere_raises():
    with pytest.raises(ValueError):
        divider.highest_passing(lambda mhz: False, 400, 6400, 0.01)


def test_search_passing_at_the_ceiling_gives_the_ceiling():
    highest, trials = divider.highest_passing(lambda mhz: True, 400, 2648, 0.01)
    assert highest == 2648
    assert [mhz for mhz, _ in trials] == [400, 800, 1600, 2648]


def test_search_failing_at_the_ceiling_bisects_below_it():
    highest, _ = divider.highest_passing(lambda mhz: mhz < 2600, 400, 2648, 0.01)
    assert 2600 / 1.01 <= highest < 2600


def waveforms(ratio_div2=2, drop=None, release=RELEASE, stop=STOP, step=10e-12):
    """ph0, div2, div16, rst_b and two currents of a divider run with instant edges."""
    time = numpy.arange(0, stop, step)
    clock = numpy.where((time % PERIOD) < PERIOD / 2, VDD, 0.0)
    falls = after(falling_edges(start=PERIOD / 2, stop=stop), release)

    def output(edges):
        counts = numpy.searchsorted(edges, time, side="right")
        return numpy.where(counts % 2 == 1, VDD, 0.0)

    div2_rises = divided(falls, ratio_div2, delay=0.2e-9)
    if drop is not None:
        div2_rises = numpy.delete(div2_rises, drop)
    div2_toggles = numpy.sort(numpy.concatenate([div2_rises, div2_rises + ratio_div2 * PERIOD / 2]))
    div16_rises = divided(falls, 16, first=8, delay=0.4e-9)
    div16_toggles = numpy.sort(numpy.concatenate([div16_rises, div16_rises + 8 * PERIOD]))
    reset_b = numpy.where(time >= release, VDD, 0.0)
    current = numpy.full_like(time, 20e-6)
    return time, [clock, output(div2_toggles), output(div16_toggles), reset_b, current, current]


def test_read_run_known_answer(tmp_path):
    time, columns = waveforms()
    result = divider.read_run(write_wrdata(tmp_path / "divider.txt", time, columns), VDD, 76)
    assert result["errors"] == []
    assert result["release"] == pytest.approx(RELEASE, abs=10e-12)
    assert result["div16"][0] == pytest.approx(after(falling_edges())[7] + 0.4e-9, abs=10e-12)
    assert numpy.diff(result["div2"]) == pytest.approx(2 * PERIOD)


def test_read_run_finds_a_dropped_edge(tmp_path):
    time, columns = waveforms(drop=12)
    result = divider.read_run(write_wrdata(tmp_path / "divider.txt", time, columns), VDD, 76)
    assert len(result["errors"]) == 1 and result["errors"][0].startswith("div2: 4 clock edges")


def test_read_run_finds_a_wrong_ratio(tmp_path):
    time, columns = waveforms(ratio_div2=4)
    result = divider.read_run(write_wrdata(tmp_path / "divider.txt", time, columns), VDD, 76)
    assert result["errors"] and all(error.startswith("div2") for error in result["errors"])


def test_read_run_reset_twice(tmp_path):
    time, columns = waveforms()
    columns[3] = numpy.where((time >= 1e-9) & (time < 2e-9), VDD, columns[3])
    with pytest.raises(spice.SimulationError, match="rst_b"):
        divider.read_run(write_wrdata(tmp_path / "divider.txt", time, columns), VDD, 76)


@pytest.mark.parametrize("name", ["divider_garbled.txt", "ring_wrdata_three_vectors.txt", "divider_missing.txt"])
def test_read_run_bad_file(name):
    with pytest.raises(spice.SimulationError):
        divider.read_run(CASES / name, VDD, 76)


def test_read_run_clock_that_stops_raises(tmp_path):
    time, columns = waveforms()
    columns[0] = numpy.where(time > 40e-9, VDD, columns[0])
    with pytest.raises(spice.SimulationError, match="ph0 fell"):
        divider.read_run(write_wrdata(tmp_path / "divider.txt", time, columns), VDD, 76)


def test_rise_time_known_ramp():
    time, clock = square(400e6, 1e-9, 20e-9, step=1e-12, rise=100e-12)
    assert divider.rise_time(time, clock, VDD) == pytest.approx(60e-12, abs=2e-12)


def test_rise_time_ignores_falling_edges():
    corners = []
    for start in numpy.arange(1e-9, 20e-9, 2.5e-9):
        corners += [(start, 0.0), (start + 100e-12, VDD), (start + 1.25e-9, VDD), (start + 1.27e-9, 0.0)]
    time = numpy.arange(0, 21e-9, 1e-12)
    clock = numpy.interp(time, *zip(*corners))
    assert divider.rise_time(time, clock, VDD) == pytest.approx(60e-12, abs=2e-12)
    assert divider.rise_time(time, VDD - clock, VDD) == pytest.approx(12e-12, abs=2e-12)


def test_rise_time_of_a_flat_signal_raises():
    time = numpy.arange(0, 20e-9, 10e-12)
    with pytest.raises(ValueError):
        divider.rise_time(time, numpy.zeros_like(time), VDD)
