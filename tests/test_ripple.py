import math

import pytest

from noise import ripple
from noise.loop import Loop

# the jitter bench's loop at ss_1v14_125c in the whole CI run of f5a0e1f
SLOW = dict(icp_ua=24.6322, filter_r_kohm=12.5006, filter_c1_pf=64.9619, filter_c2_pf=4.07872,
            kvco_mhz_per_v=275.237)


class Open:
    """A loop that passes the ring's phase unchanged, |1 / (1 + G)| = 1, as far above the crossover."""

    def from_ring(self, frequency):
        return [1.0 + 0j for _ in frequency]


def test_known_answer_above_the_crossover():
    # sqrt(2) 2 pi 400e6 10e6 12.3e-12 / 165.6e6 = 1.41421 * 6.28319 * 4e8 * 1e7 * 1.23e-11 / 1.656e8 = 2.640e-3 V
    assert ripple.largest_ripple(165.6e6, 12.3e-12, 10e6, Open()) == pytest.approx(2.640e-3, rel=1e-3)


def test_added_jitter_inverts_the_largest_ripple():
    loop = ripple.loop_from_figures(SLOW)
    amplitude = ripple.largest_ripple(165.6e6, 12.3e-12, 1e6, loop)
    assert ripple.added_jitter(165.6e6, amplitude, 1e6, loop) == pytest.approx(12.3e-12, rel=1e-9)


def test_twice_the_pushing_allows_half_the_ripple():
    single = ripple.largest_ripple(165.6e6, 12.3e-12, 3e6, Open())
    assert ripple.largest_ripple(331.2e6, 12.3e-12, 3e6, Open()) == pytest.approx(single / 2, rel=1e-9)
    assert ripple.largest_ripple(165.6e6, 24.6e-12, 3e6, Open()) == pytest.approx(single * 2, rel=1e-9)


def test_sign_of_the_pushing_does_not_matter():
    loop = ripple.loop_from_figures(SLOW)
    assert ripple.largest_ripple(-80.9e6, 11e-12, 0.3e6, loop) == ripple.largest_ripple(80.9e6, 11e-12, 0.3e6, loop)


@pytest.mark.parametrize("pushing, jitter", [(0.0, 12.3e-12), (165.6e6, 0.0), (165.6e6, -12.3e-12),
                                             (float("nan"), 12.3e-12), ("fast", 12.3e-12)])
def test_zero_or_negative_jitter_and_zero_pushing_are_refused(pushing, jitter):
    with pytest.raises(ValueError):
        ripple.largest_ripple(pushing, jitter, 1e6, Open())


def test_loop_suppression_raises_the_ripple_allowed_below_the_crossover():
    loop = ripple.loop_from_figures(SLOW)
    low = ripple.largest_ripple(165.6e6, 12.3e-12, 0.1e6, loop)
    high = ripple.largest_ripple(165.6e6, 12.3e-12, 10e6, loop)
    assert low > high * 0.1 / 10 * 5


def test_loop_is_built_in_si_units():
    loop = ripple.loop_from_figures(SLOW)
    assert isinstance(loop, Loop)
    assert (loop.pump_current, loop.resistance, loop.kvco) == pytest.approx((24.6322e-6, 12500.6, 275.237e6))
    # the jitter bench printed fc_mhz = 0.79453 and phase_margin_deg = 56.9543 for this loop
    fc, margin = loop.crossover()
    assert fc == pytest.approx(0.79453e6, rel=1e-4) and margin == pytest.approx(56.9543, abs=0.01)
    assert math.isclose(loop.divide, 16) and math.isclose(loop.reference, 25e6)


def test_missing_figure_is_named():
    figures = dict(SLOW)
    del figures["filter_c2_pf"]
    with pytest.raises(ValueError, match="filter_c2_pf"):
        ripple.loop_from_figures(figures)
