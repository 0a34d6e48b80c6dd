import pathlib

import numpy
import pytest

from tick import loop, model

CASES = pathlib.Path(__file__).parent / "cases"
VCTRLS = numpy.linspace(0.35, 0.9, 7)


def tuning_rows(kvco=300e6, temperatures=(-40, 25, 125), bands=range(16)):
    rows = []
    for temperature in temperatures:
        for band in bands:
            for vctrl in VCTRLS:
                rows.append((temperature, band, vctrl, 200e6 + 30e6 * band + kvco * (vctrl - 0.6)))
    return rows


def parameters(**changes):
    values = {"vdd": 1.2, "temperature": 25, "vmid": 0.6, "window": (0.35, 0.9), "resistor": 10.8e3,
              "c1": 59e-12, "c2": 3.7e-12, "pfd_pulse": 5.2e-10, "pfd_reset_delay": 2e-10, "divider_delay": 1.8e-9,
              "tuning_delay": 8e-9, "lane_select_delay": 6e-10, "lane_interlock_delay": 7e-10,
              "pump": [(vctrl, 30e-6, 30e-6) for vctrl in numpy.arange(0.2, 1.11, 0.05)], "tuning": tuning_rows()}
    return values | changes


def integrator_crossover(pump_current, resistance, c1, kvco, divide=16):
    """Closed form of the textbook second-order loop: no c2 and no sampling lag."""
    a = pump_current * kvco / (divide * c1)
    tau = resistance * c1
    omega = numpy.sqrt((a**2 * tau**2 + numpy.sqrt(a**4 * tau**4 + 4 * a**2)) / 2)
    return omega / (2 * numpy.pi), numpy.degrees(numpy.arctan(omega * tau))


# parameter file

def test_file_reads_back_as_written(tmp_path):
    written = model.write(tmp_path / "parameters.txt", parameters(), ["test"])
    read = model.read(tmp_path / "parameters.txt")
    assert read["resistor"] == pytest.approx(10.8e3)
    assert read["window"] == pytest.approx((0.35, 0.9))
    assert read["tuning"].shape == written["tuning"].shape == (3 * 16 * 7, 4)
    assert numpy.allclose(read["pump"], written["pump"])


def test_garbled_table_fails():
    with pytest.raises(ValueError, match="not a number"):
        model.read(CASES / "model_parameters_garbled.txt")


def test_file_with_a_missing_key_fails(tmp_path):
    model.write(tmp_path / "parameters.txt", parameters())
    text = (tmp_path / "parameters.txt").read_text()
    (tmp_path / "short.txt").write_text("\n".join(line for line in text.splitlines() if not line.startswith("c2 ")))
    with pytest.raises(ValueError, match="missing c2"):
        model.read(tmp_path / "short.txt")
    with pytest.raises(ValueError, match="is missing"):
        model.read(tmp_path / "absent.txt")


def test_band_with_two_points_fails(tmp_path):
    rows = [row for row in tuning_rows() if not (row[1] == 3 and row[0] == 125 and row[2] > 0.4)]
    with pytest.raises(ValueError, match="band 3 has 1 tuning points at 125 C"):
        model.write(tmp_path / "parameters.txt", parameters(tuning=rows))


def test_unknown_key_and_wrong_width_fail(tmp_path):
    model.write(tmp_path / "parameters.txt", parameters())
    text = (tmp_path / "parameters.txt").read_text()
    (tmp_path / "unknown.txt").write_text(text + "gain 3\n")
    with pytest.raises(ValueError, match="unknown key"):
        model.read(tmp_path / "unknown.txt")
    (tmp_path / "wide.txt").write_text(text + "pump 0.5 3e-5\n")
    with pytest.raises(ValueError, match="takes 3 values"):
        model.read(tmp_path / "wide.txt")


# crossover and margin

def test_textbook_loop_crossover_and_margin():
    checked = model.check(parameters(c2=1e-30, tuning_delay=1e-30))
    fc, margin = model.loop_figures(checked, 7, 0.6)
    expected_fc, expected_margin = integrator_crossover(30e-6, 10.8e3, 59e-12, 300e6)
    assert fc == pytest.approx(expected_fc, rel=1e-4)
    assert margin == pytest.approx(expected_margin - 180 * fc / 25e6, abs=1e-3)


def test_crossover_follows_gain_and_current():
    base = model.loop_figures(model.check(parameters()), 7, 0.6)[0]
    doubled = model.loop_figures(model.check(parameters(tuning=tuning_rows(kvco=600e6))), 7, 0.6)[0]
    halved = parameters()
    halved["pump"] = [(vctrl, 15e-6, 15e-6) for vctrl, _, _ in halved["pump"]]
    smaller = model.loop_figures(model.check(halved), 7, 0.6)[0]
    assert 1.6 < doubled / base < 2.0
    assert 1.6 < base / smaller < 2.0


def test_kvco_from_the_table_uses_the_right_temperature_and_segment():
    rows = tuning_rows(temperatures=(25,)) + [(125, band, vctrl, 100e6 + 200e6 * vctrl)
                                              for band in range(16) for vctrl in VCTRLS]
    checked = model.check(parameters(tuning=rows))
    assert model.kvco_at(checked, 25, 4, 0.5) == pytest.approx(300e6)
    assert model.kvco_at(checked, 125, 4, 0.5) == pytest.approx(200e6)
    with pytest.raises(ValueError):
        model.kvco_at(checked, 25, 4, 0.95)


# model against transistors

def test_error_pct_known_answer():
    cycles = numpy.arange(40)
    transistors = -1.2e-9 * numpy.exp(-cycles / 8) * numpy.cos(cycles / 5)
    assert model.error_pct(1.1 * transistors, transistors) == pytest.approx(10.0)
    assert model.error_pct(transistors, transistors) == 0


def test_error_pct_catches_a_swapped_sign():
    cycles = numpy.arange(40)
    transistors = -1.2e-9 * numpy.exp(-cycles / 8)
    assert model.error_pct(-transistors, transistors) == pytest.approx(200.0)


def test_error_pct_needs_equal_trains():
    with pytest.raises(ValueError):
        model.error_pct(numpy.ones(5), numpy.ones(6))
    with pytest.raises(ValueError):
        model.error_pct(numpy.ones(5), numpy.zeros(5))


# the ring before the phase step against the table

def lead_in(frequency, vctrl, vdd=1.2, stop=120e-9):
    """ph0 of a ring at `frequency` with linear 200 ps edges, on fifty steps and a golden fraction a 400 MHz
    cycle, and vctrl held at `vctrl`."""
    period = 1 / frequency
    rises = numpy.arange(1, int(stop / period)) * period
    corners = numpy.column_stack([rises - 1e-10, rises + 1e-10, rises + period / 2 - 1e-10,
                                  rises + period / 2 + 1e-10]).ravel()
    time = numpy.arange(0, stop, 2.5e-9 / (50 + (3 - 5 ** 0.5) / 2))
    ph0 = numpy.interp(time, corners, numpy.tile([0.0, vdd, vdd, 0.0], rises.size), left=0.0, right=0.0)
    return time, ph0, numpy.full(time.size, vctrl)


STEP_TABLE = [(25, 5, 0.57, 391e6), (25, 5, 0.60, 400e6), (25, 5, 0.63, 409e6)]
LEAD_WINDOW = (40e-9, 100e-9)


def test_start_offset_known_answer_either_sign():
    checked = model.check(parameters(tuning=STEP_TABLE))
    fast = model.start_offset_ppm(checked, 5, *lead_in(400e6 * (1 + 150e-6), 0.60), 1.2, LEAD_WINDOW)
    assert fast == pytest.approx(150, abs=1)
    slow = model.start_offset_ppm(checked, 5, *lead_in(397e6 * (1 - 80e-6), 0.59), 1.2, LEAD_WINDOW)
    assert slow == pytest.approx(-80, abs=1)


def test_start_offset_takes_vctrl_over_the_window_alone():
    checked = model.check(parameters(tuning=STEP_TABLE))
    time, ph0, vctrl = lead_in(397e6, 0.59)
    vctrl[time > LEAD_WINDOW[1] + 1e-9] = 0.50
    assert model.start_offset_ppm(checked, 5, time, ph0, vctrl, 1.2, LEAD_WINDOW) == pytest.approx(0, abs=1)


def test_start_offset_reads_the_table_at_the_lagged_control():
    # vctrl rises 8.3 uV/ns, so the ring's control trails it by 67 uV (50 ppm of table) with the 8 ns lag
    checked = model.check(parameters(tuning=STEP_TABLE))
    slope = 8.3e3
    control = 0.60 + slope * 70e-9 - slope * checked["tuning_delay"]
    time, ph0, _ = lead_in(model.frequency_at(checked, 25, 5, control), 0.60)
    vctrl = 0.60 + slope * time
    assert model.start_offset_ppm(checked, 5, time, ph0, vctrl, 1.2, LEAD_WINDOW) == pytest.approx(0, abs=1)


def test_start_offset_missing_or_garbled():
    checked = model.check(parameters(tuning=STEP_TABLE))
    time, ph0, vctrl = lead_in(400e6, 0.60)
    with pytest.raises(ValueError, match="outside"):
        model.start_offset_ppm(checked, 5, time, ph0, numpy.full(time.size, 0.7), 1.2, LEAD_WINDOW)
    with pytest.raises(ValueError, match="no tuning of band 6"):
        model.start_offset_ppm(checked, 6, time, ph0, vctrl, 1.2, LEAD_WINDOW)
    with pytest.raises(ValueError, match="points"):
        model.start_offset_ppm(checked, 5, time, ph0[1:], vctrl, 1.2, LEAD_WINDOW)
    with pytest.raises(ValueError, match="inside the run"):
        model.start_offset_ppm(checked, 5, time, ph0, vctrl, 1.2, (40e-9, 200e-9))
    with pytest.raises(ValueError, match="not finite"):
        model.start_offset_ppm(checked, 5, time, ph0, numpy.where(time > 50e-9, numpy.nan, vctrl), 1.2,
                               LEAD_WINDOW)
    with pytest.raises(ValueError, match="crossings"):
        model.start_offset_ppm(checked, 5, time, numpy.zeros(time.size), vctrl, 1.2, LEAD_WINDOW)


# filter fit and edge delays

def test_filter_fit_recovers_r_c1_c2():
    frequency = numpy.logspace(3, 8, 26)
    s = 2j * numpy.pi * frequency
    admittance = s * 3.7e-12 + s * 59e-12 / (1 + s * 10.8e3 * 59e-12)
    resistance, c1, c2 = model.fit_filter(frequency, admittance.real, admittance.imag)
    assert resistance == pytest.approx(10.8e3, rel=1e-6)
    assert c1 == pytest.approx(59e-12, rel=1e-6)
    assert c2 == pytest.approx(3.7e-12, rel=1e-6)


def test_filter_fit_refuses_a_bare_resistor():
    frequency = numpy.logspace(3, 8, 26)
    with pytest.raises(ValueError):
        model.fit_filter(frequency, numpy.full(26, 1e-4), numpy.zeros(26))


def test_edge_delays_take_the_last_clock_edge():
    clock = numpy.arange(10) * 2.5e-9
    assert model.edge_delays(clock, [5.3e-9, 12.9e-9]) == pytest.approx([0.3e-9, 0.4e-9])
    with pytest.raises(ValueError):
        model.edge_delays(clock + 1e-9, [0.5e-9])


# model output

def test_figures_and_traces(tmp_path):
    assert model.figures("lock_time_us = 11.2\nnoise\nband = 7\n") == {"lock_time_us": 11.2, "band": 7}
    with pytest.raises(ValueError):
        model.figures("band = seven\n")
    (tmp_path / "lane.txt").write_text("1e-9 tap0\n1.1e-9 rise\n2e-9 fall\n3.5e-9 tap0\n3.6e-9 rise\n4e-9 fall\n")
    taps, rises, falls = model.lane_trace(tmp_path / "lane.txt")
    assert taps.tolist() == [1e-9, 3.5e-9] and rises.tolist() == [1.1e-9, 3.6e-9]
    (tmp_path / "bad.txt").write_text("1e-9 tap0\n1.1e-9 up\n")
    with pytest.raises(ValueError):
        model.lane_trace(tmp_path / "bad.txt")
    (tmp_path / "step.txt").write_text("1e-8 -1.2e-9 0.59\n5e-8 -2.6e-9 0.58\n")
    _, errors, _ = model.step_trace(tmp_path / "step.txt")
    assert errors.tolist() == [-1.2e-9, -2.6e-9]


# pfd pulses

def pulse_train(time, starts, width, vdd=1.2, edge=20e-12):
    """Trapezoid pulses of the given width at half height."""
    wave = numpy.zeros_like(time)
    for start in starts:
        wave = numpy.maximum(wave, numpy.clip(numpy.minimum(time - start + edge / 2, start + width + edge / 2 - time)
                                              / edge, 0, 1) * vdd)
    return wave


# the pump's switching charge

def test_cycle_charges_known_answer():
    time = numpy.linspace(0, 120e-9, 1201)
    current = numpy.where((time % 40e-9) < 1e-9, 30e-6, 0.0) + 1e-6
    charges = model.cycle_charges(time, current, [10e-9, 50e-9, 90e-9])
    assert charges == pytest.approx([30e-15 + 40e-15] * 2, rel=1e-3)


def test_cycle_charges_missing_or_garbled():
    time = numpy.linspace(0, 120e-9, 1201)
    with pytest.raises(ValueError, match="outside"):
        model.cycle_charges(time, numpy.zeros(time.size), [10e-9, 130e-9])
    with pytest.raises(ValueError, match="points"):
        model.cycle_charges(time, numpy.zeros(time.size - 1), [10e-9, 50e-9])
    with pytest.raises(ValueError, match="increasing"):
        model.cycle_charges(time, numpy.zeros(time.size), [50e-9, 10e-9])
    with pytest.raises(ValueError, match="missing"):
        model.cycle_charges(time, None, [10e-9, 50e-9])


PUMP = [(0.5, 25e-6, 24e-6), (0.7, 25e-6, 24e-6)]


def test_switch_charge_takes_out_the_dc_currents_either_way():
    charges = [2.0e-15, 1.5e-15, 1.4e-15, 1.4e-15, 1.4e-15, 1.4e-15]
    assert model.switch_charge(charges, PUMP, 0.6, 0.7e-9) == pytest.approx(0.7e-15)
    swapped = [(vctrl, down, up) for vctrl, up, down in PUMP]
    assert model.switch_charge(charges, swapped, 0.6, 0.7e-9) == pytest.approx(2.1e-15)


def test_switch_charge_unsettled_or_garbled():
    with pytest.raises(ValueError, match="not settled"):
        model.switch_charge([1.4e-15, 1.4e-15, 1.4e-15, 1.6e-15], PUMP, 0.6, 0.7e-9)
    with pytest.raises(ValueError, match="outside"):
        model.switch_charge([1.4e-15] * 4, PUMP, 0.8, 0.7e-9)
    with pytest.raises(ValueError, match="at least 4"):
        model.switch_charge([1.4e-15] * 3, PUMP, 0.6, 0.7e-9)
    with pytest.raises(ValueError, match="finite"):
        model.switch_charge([1.4e-15, numpy.nan, 1.4e-15, 1.4e-15], PUMP, 0.6, 0.7e-9)
    with pytest.raises(ValueError, match="rows"):
        model.switch_charge([1.4e-15] * 4, [0.6, 25e-6, 24e-6], 0.6, 0.7e-9)


def test_pulses_take_the_shorter_pulse_and_the_reset_delay():
    time = numpy.linspace(0, 40e-9, 40001)
    starts = [2e-9, 12e-9, 22e-9, 32e-9]
    up = pulse_train(time, starts, 520e-12)
    dn = pulse_train(time, starts, 480e-12)
    both_b = 1.2 - pulse_train(time, [s + 300e-12 for s in starts], 5e-9)
    reset_b = 1.2 - pulse_train(time, [s + 500e-12 for s in starts], 5e-9)
    pulse, delay = model.pulses(time, up, 1.2 - up, dn, 1.2 - dn, both_b, reset_b, 1.2, 4)
    assert pulse == pytest.approx(480e-12, abs=2e-12)
    assert delay == pytest.approx(200e-12, abs=2e-12)
    pulse, _ = model.pulses(time, dn, 1.2 - dn, up, 1.2 - up, both_b, reset_b, 1.2, 4)
    assert pulse == pytest.approx(480e-12, abs=2e-12)
    with pytest.raises(ValueError):
        model.pulses(time, up, 1.2 - up, dn, 1.2 - dn, both_b, reset_b, 1.2, 5)


# lane edges of a model run

def lane_file(path, freq, shift_edge=None, shift=0.0, latency=30e-12):
    """A lane trace at 400 MHz with edges where the accumulator puts them, one edge optionally moved."""
    from tick import lane
    delta = 2.5e-9 / 16
    positions = lane.steps([(0, lane.freq_code(freq), 0)], 40) + 32
    lines = [f"{k * 2.5e-9:.15e} tap0" for k in range(int(positions[-1] / 16) + 4)]
    for j, position in enumerate(positions):
        moment = position * delta + latency + (shift if j == shift_edge else 0.0)
        lines.append(f"{moment:.15e} {'rise' if j % 2 == 0 else 'fall'}")
    path.write_text("\n".join(sorted(lines, key=lambda line: float(line.split()[0]))) + "\n")
    return path


def test_lane_misplaced_counts_a_moved_edge(tmp_path):
    assert model.lane_misplaced(lane_file(tmp_path / "good.txt", 12.25), 12.25, 0) == 0
    moved = lane_file(tmp_path / "moved.txt", 12.25, shift_edge=9, shift=2.5e-9 / 16)
    assert model.lane_misplaced(moved, 12.25, 0) == 2
    late = lane_file(tmp_path / "late.txt", 7.5, shift_edge=12, shift=2.5e-9)
    assert model.lane_misplaced(late, 7.5, 0) == 2


def test_lane_misplaced_catches_the_wrong_word(tmp_path):
    assert model.lane_misplaced(lane_file(tmp_path / "lane.txt", 12.25), 12.3125, 0) > 5


# band search and guesses

def counted(frequencies):
    calls = []

    def measure(bands):
        calls.append(list(bands))
        return {band: frequencies[band] for band in bands}
    return measure, calls


def test_search_follows_the_sequencer():
    # trials 8 (fast), 4 (slow), 6 (fast), 5 (fast), then the neighbour 4
    frequencies = {band: 295e6 + 22e6 * band for band in range(16)}
    measure, calls = counted(frequencies)
    assert model.search_bands(measure, 400e6, 0.0) == [5]
    assert calls == [[8], [4], [6], [5]]
    frequencies[4] = 398e6
    frequencies[5] = 412e6
    measure, calls = counted(frequencies)
    assert model.search_bands(measure, 400e6, 0.0) == [4]
    assert calls == [[8], [4], [6], [5]]


def test_search_ends_on_the_nearer_band_either_way():
    slow = {band: 200e6 + 20e6 * band for band in range(16)}
    assert model.search_bands(counted(slow)[0], 400e6, 0.0) == [10]
    fast = {band: 600e6 - 20e6 * (15 - band) for band in range(16)}
    assert model.search_bands(counted(fast)[0], 400e6, 0.0) == [5]


def test_search_follows_a_count_near_the_target_both_ways():
    frequencies = {band: 240e6 + 40e6 * band for band in range(16)}
    frequencies[4] = 401e6
    measure, calls = counted(frequencies)
    ends = model.search_bands(measure, 400e6, 0.02)
    assert calls[:2] == [[8], [4]]
    assert calls[2] == [2, 6]
    assert 4 in ends and all(abs(frequencies[band] / 400e6 - 1) < 0.15 for band in ends)


def test_search_at_the_ends_of_the_bands():
    assert model.search_bands(counted({band: 500e6 + band for band in range(16)})[0], 400e6, 0.0) == [0]
    assert model.search_bands(counted({band: 100e6 + band for band in range(16)})[0], 400e6, 0.0) == [15]


def test_search_needs_every_band_it_counts():
    with pytest.raises(ValueError, match="no frequency given for band 8"):
        model.search_bands(lambda bands: {}, 400e6, 0.0)
    with pytest.raises(ValueError, match="band 8 does not run"):
        model.search_bands(lambda bands: {band: 0.0 for band in bands}, 400e6, 0.0)


def test_guess_takes_the_band_at_another_temperature():
    known = {(25.0, 6): ((0.35, 0.6, 0.85), (300e6, 400e6, 500e6)), (125.0, 6): ((0.35, 0.6, 0.85), (1, 2, 3))}
    assert model.frequency_guess(known, -40.0, 6, 0.6, 0.6, 1e8, 0.75) == pytest.approx(400e6)
    assert model.frequency_guess(known, 100.0, 6, 0.35, 0.6, 1e8, 0.75) == pytest.approx(1)


def test_guess_scales_from_the_nearest_bands():
    known = {(25.0, 8): ((0.35, 0.6, 0.85), (360e6, 480e6, 600e6))}
    assert model.frequency_guess(known, 25.0, 4, 0.6, 0.6, 1e8, 0.75) == pytest.approx(320e6)
    assert model.frequency_guess(known, 25.0, 4, 0.85, 0.6, 1e8, 0.75) == pytest.approx(400e6)
    known[25.0, 4] = ((0.35, 0.6, 0.85), (240e6, 320e6, 400e6))
    assert model.frequency_guess(known, 25.0, 6, 0.6, 0.6, 1e8, 0.75) == pytest.approx(400e6)
    assert model.frequency_guess({}, 25.0, 0, 0.6, 0.6, 1e8, 0.75) == pytest.approx(1e8)
    assert model.frequency_guess({}, 25.0, 4, 0.3, 0.6, 1e8, 0.75) == pytest.approx(2e8 * 0.625)


def test_band_missing_at_one_temperature_is_kept(tmp_path):
    rows = [row for row in tuning_rows() if not (row[1] == 3 and row[0] == 125)]
    written = model.write(tmp_path / "parameters.txt", parameters(tuning=rows))
    assert written["tuning"].shape == ((3 * 16 - 1) * 7, 4)
    with pytest.raises(ValueError, match="no tuning of band 3 at 125 C"):
        model.frequency_at(written, 125, 3, 0.6)


# partial tables in the model itself

@pytest.fixture(scope="module")
def binary(tmp_path_factory):
    return model.build(tmp_path_factory.mktemp("model"))


def partial_table(path, missing):
    rows = [row for row in tuning_rows() if (row[0], row[1]) not in missing]
    model.write(path, parameters(tuning=rows))
    return path


def test_model_locks_with_unread_bands_left_out(binary, tmp_path):
    # at 25 C the search counts bands 8, 4, 6 and 7 and keeps 7
    path = partial_table(tmp_path / "partial.txt", {(25, 3), (25, 5), (-40, 8), (125, 8)})
    locked = model.run(binary, path, "lock", tmp_path)
    assert locked["locked"] == 1 and locked["band"] == 7


def test_model_refuses_a_searched_band_left_out(binary, tmp_path):
    path = partial_table(tmp_path / "partial.txt", {(25, 6)})
    with pytest.raises(ValueError, match="band 6 queried at 25 C"):
        model.run(binary, path, "lock", tmp_path)


def test_ramp_holds_lock_without_drift(binary, tmp_path):
    path = partial_table(tmp_path / "steady.txt", set())
    ramp = model.run(binary, path, "ramp_up", tmp_path, [("ramp_ms", 1)])
    assert (ramp["band_changes"], ramp["lol_flags"], ramp["cycle_slips"]) == (0, 0, 0)
    assert "lost_lock_at_c" not in ramp


def test_ramp_past_the_band_loses_lock_and_stops(binary, tmp_path):
    # the ring runs 25% faster at 125 C and 16% slower at -40 C than at 25 C, more than a band tunes
    rows = [(temperature, band, vctrl, hz * (1 + 0.0025 * (temperature - 25)))
            for temperature, band, vctrl, hz in tuning_rows()]
    path = tmp_path / "drifting.txt"
    model.write(path, parameters(tuning=rows))
    for case in ("ramp_up", "ramp_down"):
        ramp = model.run(binary, path, case, tmp_path, [("ramp_ms", 1)])
        assert ramp["lol_flags"] == 1 and ramp["band_changes"] >= 1
        assert -40 < ramp["lost_lock_at_c"] < 125


# a file for the step case alone

def step_only(path, band=7, **changes):
    values = parameters(tuning=tuning_rows(temperatures=(25,), bands=(band,)), **changes)
    for key in model.LANE_KEYS:
        del values[key]
    return model.write(path, values, ["step case only"])


def test_step_only_file_reads_back(tmp_path):
    written = step_only(tmp_path / "step.txt")
    read = model.read(tmp_path / "step.txt")
    assert read["tuning"].shape == written["tuning"].shape == (7, 4)
    assert not any(key in read for key in model.LANE_KEYS)
    assert "lane_select_delay" not in (tmp_path / "step.txt").read_text()
    assert model.frequency_at(read, 25, 7, 0.6) == pytest.approx(410e6)
    with pytest.raises(ValueError, match="no tuning of band 6 at 25 C"):
        model.frequency_at(read, 25, 6, 0.6)


def test_switching_charge_is_optional_and_signed(tmp_path):
    step_only(tmp_path / "without.txt")
    assert "pump_switch_charge" not in model.read(tmp_path / "without.txt")
    step_only(tmp_path / "with.txt", pump_switch_charge=-1.3e-15)
    assert model.read(tmp_path / "with.txt")["pump_switch_charge"] == pytest.approx(-1.3e-15)


def test_step_only_file_still_needs_the_step_keys(tmp_path):
    step_only(tmp_path / "step.txt")
    text = (tmp_path / "step.txt").read_text()
    (tmp_path / "short.txt").write_text("\n".join(line for line in text.splitlines()
                                                  if not line.startswith("divider_delay ")) + "\n")
    with pytest.raises(ValueError, match="missing divider_delay"):
        model.read(tmp_path / "short.txt")
    (tmp_path / "no_lag.txt").write_text("\n".join(line for line in text.splitlines()
                                                   if not line.startswith("tuning_delay ")) + "\n")
    with pytest.raises(ValueError, match="missing tuning_delay"):
        model.read(tmp_path / "no_lag.txt")
    (tmp_path / "half.txt").write_text(text + "lane_select_delay 6e-10\n")
    with pytest.raises(ValueError, match="must be given together"):
        model.read(tmp_path / "half.txt")


def step_case(binary, path, folder, band=7, cycles=20):
    trace = folder / "trace.txt"
    figures = model.run(binary, path, "step", folder, [("band", band), ("vctrl", 0.6), ("plate", 0.6),
                                                       ("phase_error", "-1.2e-9"), ("cycles", cycles)], trace)
    return figures, model.step_trace(trace)


def test_model_runs_the_step_from_a_step_only_file(binary, tmp_path):
    path = tmp_path / "step.txt"
    step_only(path)
    figures, (edges, errors, vctrl) = step_case(binary, path, tmp_path)
    assert figures["cycles"] == 20 and errors.size == 20
    assert errors[0] == pytest.approx(-1.2e-9, abs=1e-13)

    # the whole file gives the same response to the step
    whole = tmp_path / "whole.txt"
    model.write(whole, parameters())
    _, (_, whole_errors, _) = step_case(binary, whole, tmp_path)
    assert numpy.allclose(errors, whole_errors, rtol=0, atol=1e-15)


def test_switching_charge_offsets_the_settled_phase_error(binary, tmp_path):
    # in lock the pump's net charge a comparison is zero, so 3 fC of switching charge needs 100 ps of
    # early feedback against the 30 uA sink
    settled = {}
    for charge in (0.0, 3e-15):
        folder = tmp_path / f"{charge:g}"
        folder.mkdir()
        path = folder / "step.txt"
        step_only(path, pump_switch_charge=charge)
        _, (_, errors, _) = step_case(binary, path, folder, cycles=200)
        settled[charge] = errors[-1]
    assert settled[3e-15] - settled[0.0] == pytest.approx(-100e-12, rel=0.05)


def test_step_traces_vctrl_as_its_mean_over_each_reference_cycle(binary, tmp_path):
    # the first feedback edge comes 1.2 ns early, so dn ramps vctrl down on c2 over the cycle's last 1.2 ns
    path = tmp_path / "step.txt"
    written = step_only(path)
    _, (edges, errors, vctrl) = step_case(binary, path, tmp_path)
    dip = written["pump"][0, 2] * 1.2e-9 ** 2 / (2 * written["c2"] * 40e-9)
    assert 0.6 - vctrl[0] == pytest.approx(dip, rel=0.05)


def test_model_refuses_a_step_in_a_band_left_out(binary, tmp_path):
    path = tmp_path / "step.txt"
    step_only(path, band=6)
    with pytest.raises(ValueError, match="band 7 queried at 25 C"):
        step_case(binary, path, tmp_path)


def test_model_refuses_a_lane_run_without_lane_delays(binary, tmp_path):
    values = parameters(tuning=tuning_rows(temperatures=(25,)))
    for key in model.LANE_KEYS:
        del values[key]
    path = tmp_path / "no_lane.txt"
    model.write(path, values)
    with pytest.raises(ValueError, match="gives no lane_select_delay"):
        model.run(binary, path, "lane", tmp_path, [("freq", "8.0"), ("phase", 0), ("edges", 8)], tmp_path / "lane.txt")


def test_model_refuses_one_lane_delay_alone(binary, tmp_path):
    path = tmp_path / "step.txt"
    step_only(path)
    path.write_text(path.read_text() + "lane_interlock_delay 7e-10\n")
    with pytest.raises(ValueError, match="must be given together"):
        step_case(binary, path, tmp_path)


# loop figures over a ramp

def ramp_table():
    # Kvco 200 MHz/V at -40 C and 400 MHz/V at 125 C in band 7; at 25 C band 7 turns from 300 to 500 MHz/V at
    # 0.6 V, and band 3 is left out at 125 C
    rows = [(-40, band, vctrl, 300e6 + 200e6 * vctrl) for band in (3, 7) for vctrl in VCTRLS]
    rows += [(125, 7, vctrl, 300e6 + 400e6 * vctrl) for vctrl in VCTRLS]
    rows += [(25, band, vctrl, 300e6 + 300e6 * vctrl + 200e6 * max(vctrl - 0.6, 0)) for band in (3, 7)
             for vctrl in (0.35, 0.5, 0.6, 0.75, 0.9)]
    return model.check(parameters(tuning=rows))


def test_kvco_visited_as_the_model_interpolates():
    table = ramp_table()
    kvco = model.kvco_visited(table, [-40, 125, 25, 25, 25, 75, 75, -7.5], [7, 7, 7, 7, 7, 7, 7, 7],
                              [0.5, 0.5, 0.55, 0.6, 0.65, 0.55, 0.65, 0.55])
    assert kvco / 1e6 == pytest.approx([200, 400, 300, 300, 500, 350, 450, 250])
    assert model.kvco_visited(table, [-40, 25], [3, 3], [0.5, 0.7]) / 1e6 == pytest.approx([200, 500])


def test_kvco_visited_refuses_what_the_table_lacks():
    table = ramp_table()
    with pytest.raises(ValueError, match="no tuning of band 3 at 125 C"):
        model.kvco_visited(table, [100], [3], [0.5])
    with pytest.raises(ValueError, match="outside the table's -40 to 125 C"):
        model.kvco_visited(table, [130], [7], [0.5])
    with pytest.raises(ValueError, match="no gain"):
        model.kvco_visited(table, [25], [7], [0.9])
    with pytest.raises(ValueError, match="equal lists"):
        model.kvco_visited(table, [25, 25], [7], [0.5])


def test_ramp_loop_figures_take_the_extremes_either_way():
    table = ramp_table()
    slow = model.loop_figures(table, 7, 0.5, temperature=-40)
    fast = model.loop_figures(table, 7, 0.5, temperature=125)
    assert fast[0] / slow[0] == pytest.approx(2, rel=0.1)
    for order in ([-40, 25, 125], [125, 25, -40]):
        fc_min, fc_max, margin_min = model.ramp_loop_figures(table, order, [7, 7, 7], [0.5, 0.5, 0.5])
        assert (fc_min, fc_max) == pytest.approx((slow[0], fast[0]), rel=1e-9)
        assert margin_min == pytest.approx(min(slow[1], fast[1]), abs=1e-9)


def test_crossovers_agree_with_one_crossover():
    fc, margin = loop.crossovers([30e-6 * 200e6, 30e-6 * 400e6], 10.8e3, 59e-12, 3.7e-12)
    for k, kvco in enumerate((200e6, 400e6)):
        assert (fc[k], margin[k]) == pytest.approx(loop.crossover(30e-6, 10.8e3, 59e-12, 3.7e-12, kvco))
    with pytest.raises(ValueError):
        loop.crossovers([6e3, -1], 10.8e3, 59e-12, 3.7e-12)
    with pytest.raises(ValueError):
        loop.crossovers([], 10.8e3, 59e-12, 3.7e-12)


def test_window_spare_known_answer():
    assert model.window_spare_pct((0.35, 0.85), 0.45, 0.80) == pytest.approx((20, 10))
    assert model.window_spare_pct((0.35, 0.85), 0.30, 0.90) == pytest.approx((-10, -10))
    with pytest.raises(ValueError, match="lies above"):
        model.window_spare_pct((0.35, 0.85), 0.80, 0.45)
    with pytest.raises(ValueError, match="empty"):
        model.window_spare_pct((0.85, 0.35), 0.45, 0.80)


def test_ramp_trace_read_missing_and_garbled(tmp_path):
    path = tmp_path / "ramp.txt"
    path.write_text("-40.000000 7 0.561\n-39.990000 7 0.562\n")
    temperatures, bands, vctrls = model.ramp_trace(path)
    assert temperatures.tolist() == [-40, -39.99] and bands.tolist() == [7, 7] and vctrls.tolist() == [0.561, 0.562]
    with pytest.raises(ValueError, match="is missing"):
        model.ramp_trace(tmp_path / "absent.txt")
    path.write_text("-40.000000 7 0.561\n-39.990000 7\n")
    with pytest.raises(ValueError):
        model.ramp_trace(path)
    path.write_text("-40.000000 7 0.561\n")
    with pytest.raises(ValueError, match="holds 1 rows"):
        model.ramp_trace(path)


def test_model_traces_its_ramp(binary, tmp_path):
    path = partial_table(tmp_path / "steady.txt", set())
    figures = model.run(binary, path, "ramp_down", tmp_path, [("ramp_ms", 0.2)], tmp_path / "ramp.txt")
    temperatures, bands, vctrls = model.ramp_trace(tmp_path / "ramp.txt")
    assert temperatures[0] == 125 and temperatures[-1] == -40 and numpy.all(numpy.diff(temperatures) <= 0)
    assert numpy.all(bands == bands[0])
    assert (vctrls.min(), vctrls.max()) == pytest.approx((figures["vctrl_min"], figures["vctrl_max"]), abs=2e-5)
    assert temperatures.size == pytest.approx(0.2e-3 / 40e-9, rel=0.02)
