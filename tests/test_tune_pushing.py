# ==============================================================================
# test_tune_pushing.py   supply pushing of the tuning bench
# ==============================================================================

import numpy as np
import pytest

from ampquadlo import measure

# band 4 at 0.575 V with the ladder biases: 2622.9, 2615.0 and 2607.4 MHz
SUPPLIES = (1.14, 1.20, 1.26)
LADDER = (2622.9e6, 2615.0e6, 2607.4e6)


def test_pushing_of_two_runs():
    assert measure.pushing((1.14, 1.26), (2622.9e6, 2607.4e6)) == pytest.approx(-129.17e6, rel=1e-4)
    assert measure.pushing((1.14, 1.26), (2607.4e6, 2622.9e6)) == pytest.approx(+129.17e6, rel=1e-4)


def test_pushing_fits_a_line_through_three_runs():
    assert measure.pushing(SUPPLIES, LADDER) == pytest.approx(-129.17e6, rel=1e-3)


def test_pushing_ignores_the_order_of_the_runs():
    forward = measure.pushing(SUPPLIES, LADDER)
    backward = measure.pushing(SUPPLIES[::-1], LADDER[::-1])
    assert backward == pytest.approx(forward)


def test_pushing_of_a_flat_oscillator_is_zero():
    assert measure.pushing((1.14, 1.26), (2.6e9, 2.6e9)) == pytest.approx(0.0, abs=1e-3)


@pytest.mark.parametrize("supplies, frequencies", [
    ((1.2,), (2.6e9,)),
    ((1.14, 1.26), (2.6e9,)),
    ((1.2, 1.2), (2.6e9, 2.61e9)),
    ((1.14, np.nan), (2.6e9, 2.61e9)),
    ((1.14, 1.26), (2.6e9, np.inf)),
    ((), ()),
    (("low", "high"), (2.6e9, 2.61e9)),
])
def test_pushing_refuses_bad_runs(supplies, frequencies):
    with pytest.raises(ValueError):
        measure.pushing(supplies, frequencies)
