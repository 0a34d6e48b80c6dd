import importlib.util
import pathlib

import numpy
import pytest

ROOT = pathlib.Path(__file__).resolve().parents[1]
SPEC = importlib.util.spec_from_file_location("model_bench", ROOT / "benches" / "model.py")
bench = importlib.util.module_from_spec(SPEC)
SPEC.loader.exec_module(bench)

ROWS = [(25.0, 4, 0.9, 450e6), (125.0, 4, 0.6, 380e6), (25.0, 4, 0.35, 350e6), (25.0, 5, 0.6, 420e6),
        (25.0, 4, 0.6, 390e6)]


def test_lock_vctrl_interpolates_the_band_at_its_temperature():
    assert bench.lock_vctrl(ROWS, 25, 4, 0.35, 0.9) == pytest.approx(0.65)
    assert bench.lock_vctrl(list(reversed(ROWS)), 25, 4, 0.35, 0.9) == pytest.approx(0.65)


def test_lock_vctrl_stays_in_the_window():
    assert bench.lock_vctrl(ROWS, 25, 4, 0.35, 0.6) == pytest.approx(0.6)
    slow = [(25.0, 2, 0.35, 200e6), (25.0, 2, 0.9, 300e6)]
    assert bench.lock_vctrl(slow, 25, 2, 0.35, 0.9) == pytest.approx(0.9)


def test_lock_vctrl_refuses_a_missing_or_falling_band():
    with pytest.raises(ValueError, match="at least 2 needed"):
        bench.lock_vctrl(ROWS, 25, 6, 0.35, 0.9)
    with pytest.raises(ValueError, match="does not speed up"):
        bench.lock_vctrl([(25.0, 4, 0.35, 450e6), (25.0, 4, 0.9, 350e6)], 25, 4, 0.35, 0.9)


# ring-side points merged into the lock band

def test_merge_ring_side_replaces_the_band_near_its_points_only():
    rows = [(25.0, 4, 0.35 + 0.08 * k, 340e6 + 24e6 * k) for k in range(7)] + [(25.0, 5, 0.59, 430e6),
                                                                              (-40.0, 4, 0.59, 405e6)]
    merged = bench.merge_ring_side(rows, 25.0, 4, [0.57, 0.60, 0.63], [399e6, 401e6, 410e6])
    band = [(vctrl, hz) for temperature, number, vctrl, hz in merged if (temperature, number) == (25.0, 4)]
    assert [vctrl for vctrl, _ in band] == pytest.approx([0.35, 0.43, 0.51, 0.57, 0.60, 0.63, 0.67, 0.75, 0.83])
    assert dict(band)[0.6] == 401e6
    assert (25.0, 5, 0.59, 430e6) in merged and (-40.0, 4, 0.59, 405e6) in merged
    assert bench.table_hz(merged, 25.0, 4, 0.615) == pytest.approx(405.5e6)


def test_merge_ring_side_refuses_a_missing_or_falling_point():
    rows = [(25.0, 4, 0.35, 340e6), (25.0, 4, 0.9, 470e6)]
    for vctrls, frequencies in (([0.57, 0.60, 0.63], [399e6, 401e6]), ([0.57, 0.60], [399e6, 401e6]),
                                ([0.57, 0.60, 0.63], [399e6, float("nan"), 410e6]),
                                ([0.57, 0.60, 0.63], [410e6, 401e6, 399e6]), ([0.63, 0.60, 0.57], [399e6, 401e6, 410e6]),
                                ([0.57, 0.60, 0.63], None)):
        with pytest.raises(ValueError):
            bench.merge_ring_side(rows, 25.0, 4, vctrls, frequencies)


# the bench's block runs, stubbed

COARSE = [(25.0, 4, 0.35 + 0.08 * k, 400e6 + 375e6 * (0.08 * k - 0.2)) for k in range(7)]


@pytest.fixture
def stubbed(monkeypatch, tmp_path):
    """The model bench's block runs replaced, with a lock band 4 whose ring side gives 400 MHz at 0.552 V
    (its own rows at 0.55 V) and runs 300 MHz/V through it."""
    import types
    from tick import model, ring, ring_side, spice
    corner = types.SimpleNamespace(folder=tmp_path, vdd=1.2, temp=25.0, name="tt_1v20_25c",
                                   includes=lambda wiring=False: {"header": "h", "netlist": "n", "stdcells": "s"})
    calls = {"figures": {}, "ring_points": [], "switch_charge": [], "tuning_delay": [],
             "real_ring_points": ring_side.ring_points}
    currents = numpy.array([[0.15, 30e-6, 30e-6], [1.1, 30e-6, 30e-6]])

    def ring_points(corner, band, vctrls, maxstep, name="ring_points"):
        calls["ring_points"].append((band, list(vctrls), maxstep, name))
        return [400e6 + 300e6 * (vctrl - 0.552) for vctrl in vctrls]

    def pump_switch_charge(corner, folder, vctrl, currents, pulse):
        calls["switch_charge"].append((vctrl, pulse))
        return 0.16e-15

    def tuning_delay(corner, folder, band, vctrl, maxstep=None):
        calls["tuning_delay"].append((band, vctrl, maxstep))
        return 8e-9

    monkeypatch.setattr(spice, "Corner", lambda: corner)
    monkeypatch.setattr(spice, "figure", lambda name, value, digits=6: calls["figures"].__setitem__(name, value))
    monkeypatch.setattr(ring, "window", lambda corner: (0.35, 0.83))
    monkeypatch.setattr(model, "pump_table", lambda corner, folder, start, stop: (currents, 0.6))
    monkeypatch.setattr(bench, "tuning", lambda corner, folder, vmid: (list(COARSE), [4]))
    monkeypatch.setattr(model, "filter_values", lambda corner, folder, vctrl: (11.2e3, 59e-12, 3.7e-12))
    monkeypatch.setattr(ring_side, "ring_points", ring_points)
    monkeypatch.setattr(model, "pfd_figures", lambda corner, folder, vctrl: (210e-12, 130e-12))
    monkeypatch.setattr(model, "pump_switch_charge", pump_switch_charge)
    monkeypatch.setattr(model, "divider_delay", lambda corner, folder: 1.6e-9)
    monkeypatch.setattr(model, "tuning_delay", tuning_delay)
    monkeypatch.setattr(model, "lane_delays", lambda corner, folder: (0.4e-9, 0.3e-9))

    def no_model(*arguments, **options):
        raise AssertionError("the model was built after a failed block run")

    monkeypatch.setattr(model, "build", no_model)
    return corner, calls


def test_blocks_build_the_lock_band_as_the_loop_bench_does(stubbed):
    from tick import ring_side
    corner, calls = stubbed
    parameters, lock_bands = bench.blocks(corner)
    assert lock_bands == [4]

    # start from the band's own 400 MHz point, then the table at the start and 30 mV each side
    (band, preset_points, step, start_name), (_, points, table_step, table_name) = calls["ring_points"]
    assert band == 4 and preset_points == pytest.approx([0.55, 0.58])
    assert points == pytest.approx([0.522, 0.552, 0.582])
    assert step == table_step == ring_side.MAXSTEP
    assert (start_name, table_name) == ("ring_side_4_start", "ring_side_4_points")
    figures = calls["figures"]
    assert figures["start_vctrl"] == pytest.approx(0.552)
    assert figures["coarse_table_offset_ppm"] == pytest.approx(1e6 * (400.75 / 400 - 1))
    assert "ring_side_cpu_minutes" in figures and "switch_charge_cpu_minutes" in figures

    # the lock band's own points at 0.51 and 0.59 V are left out and the rest kept
    band_rows = [row for row in parameters["tuning"] if row[:2] == (25.0, 4)]
    assert [row[2] for row in band_rows] == pytest.approx([0.35, 0.43, 0.522, 0.552, 0.582, 0.67, 0.75, 0.83])

    # switching charge and tuning lag at the start vctrl, beyond the pulse in the file
    assert calls["switch_charge"] == [(pytest.approx(0.552), 210e-12)]
    assert parameters["pfd_pulse"] == 210e-12
    assert parameters["pump_switch_charge"] == 0.16e-15
    assert figures["pump_switch_charge_fc"] == pytest.approx(0.16)
    assert calls["tuning_delay"] == [(4, pytest.approx(0.552), ring_side.MAXSTEP)]


def test_blocks_give_every_band_the_search_can_end_on_its_ring_side(stubbed, monkeypatch):
    corner, calls = stubbed
    rows = COARSE + [(25.0, 5, vctrl, hz * 1.08) for _, _, vctrl, hz in COARSE]
    monkeypatch.setattr(bench, "tuning", lambda corner, folder, vmid: (rows, [4, 5]))
    parameters, lock_bands = bench.blocks(corner)
    assert lock_bands == [4, 5]
    assert [(band, name) for band, _, _, name in calls["ring_points"]] == [
        (4, "ring_side_4_start"), (4, "ring_side_4_points"), (5, "ring_side_5_start"), (5, "ring_side_5_points")]
    assert [call[:2] for call in calls["tuning_delay"]] == [(4, pytest.approx(0.552))]


def test_bench_fails_on_a_missing_ring_side_point(stubbed, monkeypatch, tmp_path, capsys):
    from tick import ring, ring_side, spice
    corner, calls = stubbed
    monkeypatch.setattr(ring_side, "ring_points", lambda corner, band, vctrls, maxstep, name="": [399e6, 401e6])
    with pytest.raises(SystemExit) as stopped:
        spice.bench("model", bench.main)
    assert stopped.value.code == 1
    assert "2 ring-side points, 3 expected" in capsys.readouterr().err

    # the real ring_points with its deck run stubbed and one of its wrdata files missing
    monkeypatch.setattr(ring_side, "ring_points", calls["real_ring_points"])
    monkeypatch.setattr(spice, "run", lambda deck, folder, name, minutes=30: "")
    monkeypatch.setattr(ring, "node_voltages", lambda log: {"vctrl": 0.55})
    time = numpy.arange(0, 105e-9, ring_side.MAXSTEP)
    for name in ("ring_side_4_start", "ring_side_4_points"):
        (tmp_path / name).mkdir()
        numpy.savetxt(tmp_path / name / "ring_0.txt", numpy.column_stack([time, 0.6 + 0.6 * numpy.sin(2.513e9 * time)]))
    with pytest.raises(SystemExit) as stopped:
        spice.bench("model", bench.main)
    assert stopped.value.code == 1
    assert "ring_1.txt is missing" in capsys.readouterr().err


def test_bench_fails_without_its_switching_charge(stubbed, monkeypatch, capsys):
    from tick import model, spice
    corner, calls = stubbed

    def missing(*arguments):
        raise spice.SimulationError("pump_charge.txt is missing")

    monkeypatch.setattr(model, "pump_switch_charge", missing)
    with pytest.raises(SystemExit) as stopped:
        spice.bench("model", bench.main)
    assert stopped.value.code == 1
    assert "pump_charge.txt is missing" in capsys.readouterr().err
    monkeypatch.setattr(model, "pump_switch_charge", lambda *arguments: float("nan"))
    with pytest.raises(SystemExit) as stopped:
        spice.bench("model", bench.main)
    assert stopped.value.code == 1
    assert "pump_switch_charge" in capsys.readouterr().err
