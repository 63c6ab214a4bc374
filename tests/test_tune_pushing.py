# ==============================================================================
# test_tune_pushing.py   pushing and band-search error of the tuning bench
# ==============================================================================

import importlib.util

import numpy as np
import pytest

from ampquadlo.measurement import measure
from ampquadlo.runs import spice

SPEC = importlib.util.spec_from_file_location("tune", spice.ROOT / "benches" / "tune.py")
tune = importlib.util.module_from_spec(SPEC)
SPEC.loader.exec_module(tune)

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


# ------------------------------------------------------------------------------
# search_left
# ------------------------------------------------------------------------------

# one count of 256 reference cycles at 81.25 MHz is 10.156 MHz at the output
COUNT = 32 * 81.25e6 / 256


def test_search_left_is_half_the_largest_step_plus_one_count():
    centres = (2.400e9, 2.440e9, 2.490e9, 2.530e9)
    assert tune.search_left(centres) == pytest.approx(25e6 + COUNT, rel=1e-6)


@pytest.mark.parametrize("centres", [
    (2.400e9, 2.451e9, 2.490e9, 2.530e9),
    (2.400e9, 2.440e9, 2.480e9, 2.531e9),
])
def test_search_left_takes_the_largest_step_wherever_it_is(centres):
    assert tune.search_left(centres) == pytest.approx(25.5e6 + COUNT, rel=1e-6)


@pytest.mark.parametrize("centres", [
    (2.6e9,),
    (),
    (2.40e9, 2.44e9, 2.43e9),
    (2.44e9, 2.40e9),
    (2.40e9, 2.40e9),
    (2.40e9, np.nan, 2.49e9),
    (2.40e9, np.inf),
    ("low", "high"),
    ((2.40e9, 2.44e9), (2.48e9, 2.52e9)),
])
def test_search_left_refuses_bad_centres(centres):
    with pytest.raises(ValueError):
        tune.search_left(centres)
