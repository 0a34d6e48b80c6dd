import importlib.util
import pathlib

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
