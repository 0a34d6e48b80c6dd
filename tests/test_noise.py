import pathlib

import numpy
import pytest

from noise import fits, isf, jitter, netlist, raw, sources
from noise.loop import Loop

CASES = pathlib.Path(__file__).parent / "cases"
BAND = (10e3, 12.5e6)
CARRIER = 400e6
PLAN = dict(pump_current=30e-6, resistance=10.8e3, c1=59e-12, kvco=310e6)


# integration against closed forms

def test_white_phase_noise_integrates_to_its_bandwidth():
    frequency = numpy.logspace(3, 8, 11)
    level = 1e-12
    expected = numpy.sqrt(level * (BAND[1] - BAND[0])) / (2 * numpy.pi * CARRIER)
    assert jitter.rms_jitter(frequency, numpy.full(11, level), CARRIER) == pytest.approx(expected, rel=1e-9)


def test_flicker_phase_noise_integrates_to_a_logarithm():
    frequency = numpy.logspace(3, 8, 6)
    coefficient = 1e-6
    expected = coefficient * numpy.log(BAND[1] / BAND[0])
    assert jitter.integral(frequency, coefficient / frequency) == pytest.approx(expected, rel=1e-9)


def test_ring_noise_through_a_first_order_loop_matches_the_closed_form():
    # S = K / f^2 through jf / (jf + fc) is K / (f^2 + fc^2), whose integral is K / fc (atan f2/fc - atan f1/fc)
    frequency = numpy.logspace(3, 8, 2001)
    coefficient, corner = 1e2, 1e6
    transfer = 1j * frequency / (1j * frequency + corner)
    density = sources.through(transfer, coefficient / frequency**2)
    expected = coefficient / corner * (numpy.arctan(BAND[1] / corner) - numpy.arctan(BAND[0] / corner))
    assert jitter.integral(frequency, density) == pytest.approx(expected, rel=1e-4)


def test_dbc_is_half_the_phase_density():
    assert jitter.from_dbc(-150) == pytest.approx(2e-15)
    assert jitter.dbc(2e-15) == pytest.approx(-150)


def test_resistor_noise_is_4ktr():
    assert sources.resistor(10e3, 25) == pytest.approx(4 * 1.380649e-23 * 298.15 * 10e3)


def test_frequency_noise_becomes_phase_noise_over_f_squared():
    frequency = numpy.array([1e4, 1e6])
    assert sources.from_frequency_noise(frequency, [100.0, 100.0]) == pytest.approx([1e-6, 1e-10])


def test_gated_noise_scales_with_duty():
    assert sources.gated(numpy.array([4.0]), 1e-9, 40e-9)[0] == pytest.approx(0.1)
    with pytest.raises(ValueError):
        sources.gated(numpy.array([4.0]), 50e-9, 40e-9)


# impulse sensitivity

def test_constant_sensitivity_passes_white_and_flicker():
    frequency = numpy.array([1e5, 1e6])
    h = numpy.full(8, 2e12)
    white = sources.from_impulse_sensitivity(frequency, h, numpy.full(8, 1e-23), numpy.zeros(8))
    flicker = sources.from_impulse_sensitivity(frequency, h, numpy.zeros(8), numpy.full(8, 1e-17))
    omega = 2 * numpy.pi * frequency
    assert white == pytest.approx(4e24 * 1e-23 / omega**2)
    assert flicker == pytest.approx(4e24 * 1e-17 / frequency / omega**2)


def test_sine_sensitivity_halves_white_and_drops_flicker():
    frequency = numpy.array([1e6])
    h = 2e12 * numpy.sin(2 * numpy.pi * numpy.arange(64) / 64)
    white = sources.from_impulse_sensitivity(frequency, h, numpy.full(64, 1e-23), numpy.zeros(64))
    flicker = sources.from_impulse_sensitivity(frequency, h, numpy.zeros(64), numpy.full(64, 1e-17))
    assert white[0] == pytest.approx(0.5 * 4e24 * 1e-23 / (2 * numpy.pi * 1e6) ** 2)
    assert flicker[0] == pytest.approx(0, abs=1e-30)


def synthetic_edges(delays, period=2.5e-9, spacing=4, start=1e-9):
    """Rising edges of a ring whose phase steps by each delay at the kicks, and the kick times."""
    kicks = start + (numpy.arange(len(delays)) * spacing + 1.3 + 0.1 * numpy.arange(len(delays))) * period
    edges = start + numpy.arange(spacing * len(delays) + 4) * period
    for kick, delay in zip(kicks, delays):
        edges[edges > kick] += delay
    return edges, kicks


def test_kick_delays_are_recovered_with_their_sign():
    delays = numpy.array([2e-12, -1e-12, 0.5e-12, 0.0, -3e-12])
    edges, kicks = synthetic_edges(delays)
    period, start, found = isf.kick_shifts(edges, kicks, settle_cycles=0.5)
    assert period == pytest.approx(2.5e-9, rel=1e-9)
    assert found == pytest.approx(delays, abs=1e-18)


def test_a_delaying_kick_has_negative_sensitivity():
    delays = numpy.array([2e-12, -4e-12, 1e-12, 0.0])
    edges, kicks = synthetic_edges(delays)
    phase, h, _ = isf.sensitivity(edges, kicks, 1e-15, settle_cycles=0.5)
    assert h == pytest.approx(-2 * numpy.pi * delays / (2.5e-9 * 1e-15), abs=1e3)
    assert phase == pytest.approx(0.3 + 0.1 * numpy.arange(4))


def test_a_missing_edge_fails():
    edges, kicks = synthetic_edges(numpy.array([1e-12, 2e-12, 0.0, 0.0]))
    with pytest.raises(ValueError):
        isf.kick_shifts(numpy.delete(edges, 6), kicks)


def test_kicks_too_close_for_a_settled_edge_fail():
    edges, kicks = synthetic_edges(numpy.array([1e-12, 2e-12, 0.0, 0.0]), spacing=1)
    with pytest.raises(ValueError):
        isf.kick_shifts(edges, kicks, settle_cycles=1.5)


def edges_until(end, period=2.5e-9, duty=0.5, start=1e-9):
    """Rising and falling edges of an unkicked ring up to the end of its run."""
    rising = start + numpy.arange(int((end - start) / period) + 2) * period
    falling = rising + duty * period
    return rising[rising <= end], falling[falling <= end]


def test_a_kick_run_ends_after_a_settled_edge_at_any_phase_of_its_last_kick():
    period = 2.5e-9
    for phase in (0.06, 0.5, 0.94):
        kicks = 1e-9 + 3 * period + numpy.arange(4) * period + phase * period
        end = isf.run_end(kicks, period, 1)
        assert end == pytest.approx(kicks[-1] + 2 * period)
        rising, falling = edges_until(end, period)
        isf.kick_shifts(rising, kicks, 0.3, falling)


def test_a_kick_run_a_cycle_long_leaves_a_late_last_kick_without_a_settled_edge():
    period = 2.5e-9
    kicks = 1e-9 + 3 * period + numpy.arange(4) * period + 0.94 * period
    rising, falling = edges_until(kicks[-1] + period, period)
    with pytest.raises(ValueError):
        isf.kick_shifts(rising, kicks, 0.3, falling)


@pytest.mark.parametrize("kicks, period, spacing", [([], 2.5e-9, 1), ([1e-9], 0.0, 1), ([1e-9], 2.5e-9, -1),
                                                    ([2e-9, 1e-9], 2.5e-9, 1), (None, 2.5e-9, 1)])
def test_run_end_refuses_bad_input(kicks, period, spacing):
    with pytest.raises(ValueError):
        isf.run_end(kicks, period, spacing)


def paired_edges(sensitivity, offset, charge=2e-15, period=2.5e-9, spacing=2, duty=0.45):
    """Rising and falling edges of a ring kicked by +charge and then -charge at each phase of a list, where
    every kick also adds a delay `offset` that does not follow its charge, and the kick times."""
    pairs = len(sensitivity)
    count = numpy.arange(2 * pairs)
    kicks = 1e-9 + 3 * period + count * spacing * period + (count // 2 + 0.5) / pairs * period
    signs = numpy.where(count % 2 == 0, 1.0, -1.0)
    delays = -numpy.repeat(sensitivity, 2) * signs * charge * period / (2 * numpy.pi) + offset
    rising = 1e-9 + numpy.arange(2 * pairs * spacing + 6) * period
    falling = rising[:-1] + duty * period
    for kick, delay in zip(kicks, delays):
        rising[rising > kick] += delay
        falling[falling > kick] += delay
    return rising, falling, kicks


def test_paired_kicks_cancel_an_offset_that_does_not_follow_the_charge():
    # the unpaired reading takes the offset, 0.6 ps a kick, for a sensitivity of -0.75e12 rad/C
    sensitivity = 1e12 * numpy.array([0.0, 0.2, -1.2, 1.5, 0.1, -0.3])
    rising, _, kicks = paired_edges(sensitivity, 0.6e-12)
    phase, found, period, offset = isf.paired_sensitivity(rising, kicks, 2e-15, settle_cycles=1.0)
    assert found == pytest.approx(sensitivity, abs=1e6)
    assert offset == pytest.approx(0.6e-12, rel=1e-6)
    assert phase == pytest.approx((numpy.arange(6) + 0.5) / 6)
    _, unpaired, _ = isf.sensitivity(rising, kicks, 2e-15, settle_cycles=1.0)
    assert numpy.mean(unpaired) == pytest.approx(-0.75e12, rel=0.01)


def test_falling_edges_let_kicks_come_a_cycle_apart():
    sensitivity = 1e12 * numpy.array([0.4, -0.8, 1.0, 0.0])
    rising, falling, kicks = paired_edges(sensitivity, 0.3e-12, spacing=1)
    _, found, _, _ = isf.paired_sensitivity(rising, kicks, 2e-15, settle_cycles=0.5, falling=falling)
    assert found == pytest.approx(sensitivity, abs=1e6)
    with pytest.raises(ValueError):
        isf.paired_sensitivity(rising, kicks, 2e-15, settle_cycles=0.5)


def test_a_missing_falling_edge_fails():
    rising, falling, kicks = paired_edges(numpy.zeros(4), 0.0, spacing=1)
    with pytest.raises(ValueError):
        isf.paired_sensitivity(rising, kicks, 2e-15, settle_cycles=0.5, falling=numpy.delete(falling, 5))


def test_pairs_at_different_phases_fail():
    rising, _, kicks = paired_edges(numpy.zeros(4), 0.0)
    kicks[1::2] += 0.05 * 2.5e-9
    with pytest.raises(ValueError):
        isf.paired_sensitivity(rising, kicks, 2e-15, settle_cycles=1.0)


def test_cycle_interpolation_wraps():
    grid, values = isf.on_cycle([0.1, 0.3, 0.5, 0.9], [1.0, 3.0, 5.0, 9.0], 10)
    assert values[0] == pytest.approx(5.0)
    assert values[2] == pytest.approx(2.0)


# loop

def test_loop_crossover_matches_the_integrator_closed_form():
    loop = Loop(c2=1e-30, reference=1e30, **PLAN)
    a = PLAN["pump_current"] * PLAN["kvco"] / (16 * PLAN["c1"])
    tau = PLAN["resistance"] * PLAN["c1"]
    omega = numpy.sqrt((a**2 * tau**2 + numpy.sqrt(a**4 * tau**4 + 4 * a**2)) / 2)
    fc, margin = loop.crossover()
    assert fc == pytest.approx(omega / (2 * numpy.pi), rel=1e-6)
    assert margin == pytest.approx(numpy.degrees(numpy.arctan(omega * tau)), abs=1e-4)


def test_ring_and_reference_paths_add_to_one():
    loop = Loop(c2=3.7e-12, **PLAN)
    frequency = numpy.logspace(3, 8, 21)
    assert loop.from_ring(frequency) + loop.from_reference(frequency) / 16 == pytest.approx(numpy.ones(21))


def test_reference_is_multiplied_by_n_in_band_and_ring_passes_out_of_band():
    loop = Loop(c2=3.7e-12, **PLAN)
    assert abs(loop.from_reference([1e3])[0]) == pytest.approx(16, rel=1e-3)
    assert abs(loop.from_ring([100e6])[0]) == pytest.approx(1, rel=2e-2)
    assert abs(loop.from_ring([1e3])[0]) < 1e-3


def test_resistor_path_follows_the_ring_gain_out_of_band():
    # far above fc the resistor's voltage reaches vctrl through C1 / (C1 + C2 + sRC1C2), and the ring integrates it
    loop = Loop(c2=3.7e-12, **PLAN)
    frequency = numpy.array([50e6])
    s = 2j * numpy.pi * frequency
    divider = 59e-12 / (59e-12 + 3.7e-12 + s * 10.8e3 * 59e-12 * 3.7e-12)
    open_path = divider * 2 * numpy.pi * 310e6 / s
    assert abs(loop.from_resistor(frequency)[0]) == pytest.approx(abs(open_path[0]), rel=2e-2)


def test_loop_refuses_a_missing_value():
    with pytest.raises(ValueError):
        Loop(pump_current=None, resistance=10.8e3, c1=59e-12, c2=3.7e-12, kvco=310e6)


# budget bookkeeping

def test_shares_add_in_power_to_the_total():
    frequency = numpy.logspace(3, 8, 51)
    budget = jitter.Budget(frequency, CARRIER)
    budget.add("white", numpy.full(51, 1e-13))
    budget.add("flicker", 1e-8 / frequency)
    budget.add("ring", 1e2 / frequency**2)
    shares = budget.shares()
    assert numpy.sqrt(sum(value**2 for value in shares.values())) == pytest.approx(budget.jitter(), rel=1e-12)
    assert shares["white"] == pytest.approx(jitter.rms_jitter(frequency, numpy.full(51, 1e-13), CARRIER))


def test_a_source_is_added_once():
    budget = jitter.Budget(numpy.logspace(3, 8, 11), CARRIER)
    budget.add("pump", numpy.ones(11))
    with pytest.raises(ValueError):
        budget.add("pump", numpy.ones(11))


def test_an_empty_budget_fails():
    with pytest.raises(ValueError):
        jitter.Budget(numpy.logspace(3, 8, 11), CARRIER).jitter()


# garbled and missing inputs

@pytest.mark.parametrize("values", [[1.0, -1.0, 1.0], [1.0, numpy.nan, 1.0], [1.0, 1.0]])
def test_bad_density_fails(values):
    with pytest.raises(ValueError):
        jitter.integral([1e3, 1e5, 1e8], values)


def test_grid_that_does_not_cover_the_band_fails():
    with pytest.raises(ValueError):
        jitter.integral([1e5, 1e6, 1e7], [1.0, 1.0, 1.0])


def test_unsorted_grid_fails():
    with pytest.raises(ValueError):
        jitter.rms_jitter([1e3, 1e8, 1e5], [1.0, 1.0, 1.0], CARRIER)


def test_raw_file_is_read():
    vectors = raw.read(CASES / "noise_small.txt")
    assert vectors["frequency"] == pytest.approx([1e3, 1e4, 1e5])
    assert vectors["onoise_n.xvco.xpsdiode.nsg13_lv_pmos"] == pytest.approx([3.0, 1.0, 0.5])


@pytest.mark.parametrize("name", ["noise_garbled.txt", "noise_short.txt", "no_such_file.txt"])
def test_garbled_or_missing_raw_file_fails(name):
    with pytest.raises(ValueError):
        raw.read(CASES / name)


# netlist reading

@pytest.fixture
def cell():
    return netlist.parse((CASES / "ring_cell.sp").read_text())["ring"]


def test_stage_node_is_found_behind_the_tap(cell):
    assert netlist.stage_node(cell, "ph0") == "q0"


def test_stage_devices_and_their_starving_devices(cell):
    switching, starving = netlist.stage_devices(cell, "q0")
    assert sorted(switching) == ["xn0", "xp0", "xstop"]
    assert sorted(starving) == ["xfoot0", "xhead0"]


def test_groups(cell):
    found = netlist.groups(cell, tap="ph0")
    assert [name for name, group in found.items() if group == "mirror chain"] == ["xdiode", "xcopy", "xndiode"]
    assert sorted(name for name, group in found.items() if group == "V-to-I") == ["xgain", "xinput"]
    assert sorted(name for name, group in found.items() if group == "band DAC") == ["xband", "xbit", "xswitch"]
    assert found["xhead1"] == found["xp1"] == found["xtap"] == "ring stages"


def test_netlist_without_subcircuit_fails():
    with pytest.raises(ValueError):
        netlist.parse("r1 a b 1k\n")


# fits that the jitter bench makes

def test_filter_values_are_recovered_from_the_impedance():
    frequency = numpy.logspace(4, 7.7, 60)
    s = 2j * numpy.pi * frequency
    resistance, c1, c2 = 10.8e3, 59e-12, 3.7e-12
    impedance = (1 + s * resistance * c1) / (s * (c1 + c2) + s**2 * resistance * c1 * c2)
    found = fits.filter_values(frequency, impedance.real, impedance.imag)
    assert found == pytest.approx((resistance, c1, c2), rel=1e-6)


def test_an_impedance_of_another_shape_fails():
    frequency = numpy.logspace(4, 7.7, 60)
    impedance = 1e4 / (1 + 2j * numpy.pi * frequency * 1e-7)
    with pytest.raises(ValueError):
        fits.filter_values(frequency, impedance.real, impedance.imag)


def test_gate_gains_are_split_between_the_gates():
    # df = 2e9 dv1 - 5e8 dv2, with the first run moving both gates and the second only the second
    base = (400e6, 0.6, 0.4)
    first = (400e6 + 2e9 * -0.01 - 5e8 * 0.004, 0.59, 0.404)
    second = (400e6 - 5e8 * 0.01, 0.6, 0.41)
    assert fits.gate_gains(base, first, second) == pytest.approx((2e9, -5e8), rel=1e-6)


def test_runs_that_move_the_gates_alike_fail():
    with pytest.raises(ValueError):
        fits.gate_gains((400e6, 0.6, 0.4), (401e6, 0.61, 0.41), (402e6, 0.62, 0.42))


def test_flicker_corner_of_white_plus_flicker():
    frequency = numpy.logspace(4, 7, 31)
    assert fits.flicker_corner(frequency, 1e2 * (1 + 4e5 / frequency)) == pytest.approx(4e5, rel=1e-6)


def test_noise_that_rises_with_frequency_has_no_corner():
    with pytest.raises(ValueError):
        fits.flicker_corner(numpy.logspace(4, 7, 31), numpy.full(31, 1e2) * (1 + 1e-3 * numpy.arange(31)))


def test_device_powers_are_grouped_and_checked_against_the_total():
    vectors = raw.read(CASES / "noise_small.txt")
    vectors["onoise_n.xvco.xpsdiode.nsg13_lv_pmos_flicker"] = numpy.array([2.0, 0.5, 0.25])
    vectors["onoise_n.xbias.xrv.nr1"] = numpy.sqrt(vectors["onoise_spectrum"] ** 2 - numpy.array([9.0, 1.0, 0.25]))
    powers = fits.grouped(vectors, lambda name: name.split(".")[1])
    assert powers["xvco"] == pytest.approx([9.0, 1.0, 0.25])
    assert powers["xvco"] + powers["xbias"] == pytest.approx(vectors["onoise_spectrum"] ** 2)


def test_a_device_left_out_of_the_total_fails():
    with pytest.raises(ValueError):
        fits.grouped(raw.read(CASES / "noise_small.txt"), lambda name: "all")


def test_groups_with_a_filtered_band_reference():
    filtered = netlist.parse((CASES / "ring_cell_filtered.sp").read_text())["ring"]
    found = netlist.groups(filtered, tap="ph0")
    assert sorted(name for name, group in found.items() if group == "V-to-I") == ["xgain", "xinput", "xtail"]
    assert sorted(name for name, group in found.items() if group == "band DAC") == [
        "xband", "xbit", "xfilter", "xfiltercap", "xswitch"]
    assert found["xhead0"] == found["xbottom0"] == found["xbypass"] == "ring stages"


def test_bypass_left_joined_without_the_filter_rule_would_merge_the_clusters():
    filtered = netlist.parse((CASES / "ring_cell_filtered.sp").read_text())["ring"]
    filtered.instances["xload"] = (["nring_f", "gv", "vss", "vss"], "sg13_lv_nmos")
    with pytest.raises(ValueError):
        netlist.groups(filtered, tap="ph0")


def test_groups_with_a_resistor_filtered_band_reference():
    filtered = netlist.parse((CASES / "ring_cell_resistor_filtered.sp").read_text())["ring"]
    found = netlist.groups(filtered, tap="ph0")
    assert sorted(name for name, group in found.items() if group == "V-to-I") == ["xgain", "xinput", "xtail"]
    assert sorted(name for name, group in found.items() if group == "band DAC") == [
        "xband", "xbit", "xfiltercap", "xrfilter", "xswitch"]


def test_resistor_filter_left_out_of_the_filter_rule_would_join_the_tail_to_the_band_dac():
    filtered = netlist.parse((CASES / "ring_cell_resistor_filtered.sp").read_text())["ring"]
    nodes, _ = filtered.instances["xrfilter"]
    filtered.instances["xrfilter"] = (nodes, "resistor_of_another_name")
    found = netlist.groups(filtered, tap="ph0")
    assert found["xband"] == found["xbit"] == "V-to-I"


# the same cell as an extractor writes it
@pytest.fixture
def extracted():
    return netlist.parse((CASES / "ring_cell_extracted.sp").read_text())["ring"]


def test_series_resistor_pieces_are_joined_end_to_end(extracted):
    joined, pieces = netlist.joined_resistors(extracted)
    resistors = {name: nodes for name, (nodes, model) in joined.instances.items() if model == "rppd"}
    assert len(resistors) == 1
    (name, nodes), = resistors.items()
    assert sorted(nodes[:2]) == ["nring", "nring_f"] and nodes[2] == "vss"
    assert sorted(pieces[name]) == ["xr1", "xr2", "xr3"]


def test_a_piece_whose_middle_net_goes_elsewhere_is_not_joined(extracted):
    extracted.instances["xprobe"] = (["q0", "net_b", "vss", "vss"], "sg13_lv_nmos")
    joined, pieces = netlist.joined_resistors(extracted)
    assert sorted(len(found) for name, found in pieces.items() if name.startswith("xr")) == [1, 2]


def test_pieces_of_two_models_are_not_joined(extracted):
    nodes, _ = extracted.instances["xr2"]
    extracted.instances["xr2"] = (nodes, "rhigh")
    _, pieces = netlist.joined_resistors(extracted)
    assert all(len(found) == 1 for found in pieces.values())


def test_groups_of_the_extracted_cell_match_the_schematic(extracted):
    schematic = netlist.groups(netlist.parse((CASES / "ring_cell_resistor_filtered.sp").read_text())["ring"],
                               tap="ph0")
    found = netlist.groups(extracted, tap="ph0")
    assert found["xr1"] == found["xr2"] == found["xr3"] == schematic["xrfilter"] == "band DAC"
    assert found["xndiode"] == found["xdiode"] == "mirror chain"
    for name in ("xgain", "xinput", "xtail", "xband", "xbit", "xswitch", "xhead0", "xfoot0", "xbottom0"):
        assert found[name] == schematic[name], name
    assert found["xhead0b"] == "ring stages"


def test_a_starving_device_named_source_first_is_turned_round(extracted):
    switching, starving = netlist.stage_devices(extracted, "q0")
    assert sorted(switching) == ["xn0", "xp0"]
    assert sorted(starving) == ["xfoot0", "xhead0", "xhead0b"]
    assert starving["xfoot0"][:3] == ("vn0", "ns", "vb0")
    assert starving["xhead0"][:3] == ("vp0", "ps", "vdd")


def test_a_switching_device_named_source_first_is_found(extracted):
    switching, starving = netlist.stage_devices(extracted, "q1")
    assert sorted(switching) == ["xn1", "xp1"]
    assert sorted(starving) == ["xfoot1", "xhead1"]


def test_ring_nodes_are_found_behind_every_tap(extracted, cell):
    assert netlist.ring_nodes(extracted) == {"q0", "q1"}
    assert netlist.ring_nodes(cell) == {"q0"}


def test_a_cell_without_taps_has_no_ring_nodes(extracted):
    with pytest.raises(ValueError):
        netlist.ring_nodes(extracted, prefix="tap")


def test_lines_in_parallel_are_found_in_either_order(extracted):
    devices = extracted.mos()
    assert sorted(netlist.parallel(devices, "xhead0")) == ["xhead0", "xhead0b"]
    assert netlist.parallel(devices, "xhead1") == ["xhead1"]
    devices["xflip"] = ("vdd", "ps", "vp0", "vdd", "sg13_lv_pmos")
    devices["xother"] = ("vp0", "ps", "vdd", "vdd", "sg13_lv_nmos")
    assert sorted(netlist.parallel(devices, "xhead0b")) == ["xflip", "xhead0", "xhead0b"]


def test_diodes_are_found_with_either_end_first(extracted, cell):
    assert netlist.diodes(extracted, "ns") == ["xndiode"]
    assert netlist.diodes(extracted, "ps") == ["xdiode"]
    assert netlist.diodes(cell, "ns") == ["xndiode"]
    assert netlist.diodes(extracted, "gv") == []
