# ==============================================================================
# test_transistor.py   divider release of the closed transistor runs
# ==============================================================================

import numpy as np
import pytest

from ampquadlo.measurement import transistor

PERIOD = 770e-12
HIGH = 0.4 * PERIOD


def clock(cycles=20, start=1e-9):
    rises = start + PERIOD * np.arange(cycles)
    return rises, rises + HIGH


# ------------------------------------------------------------------------------
# Release margin
# ------------------------------------------------------------------------------

def test_margin_in_the_low_phase_is_to_the_nearer_edge():
    rises, falls = clock()
    near_fall = falls[5] + 50e-12
    near_rise = rises[6] - 80e-12
    assert transistor.release_margin(rises, falls, near_fall) == pytest.approx(50e-12)
    assert transistor.release_margin(rises, falls, near_rise) == pytest.approx(80e-12)


def test_margin_in_the_high_phase_is_negative():
    rises, falls = clock()
    assert transistor.release_margin(rises, falls, rises[5] + 30e-12) == pytest.approx(-30e-12)
    assert transistor.release_margin(rises, falls, falls[5] - 70e-12) == pytest.approx(-70e-12)


def test_margin_needs_edges_on_both_sides():
    rises, falls = clock()
    with pytest.raises(ValueError):
        transistor.release_margin(rises, falls, rises[-1] + 0.5 * HIGH + PERIOD)
    with pytest.raises(ValueError):
        transistor.release_margin([], [], 5e-9)


# ------------------------------------------------------------------------------
# Release plan
# ------------------------------------------------------------------------------

STAGE = 40e-12
TAIL = 150e-12
RESET_DELAY = 60e-12


def timing(crossing, first_d4):
    """d2 edges and the divider's edges of a timing run whose reset crossed at crossing."""
    rises, falls = clock()
    later = rises[rises > crossing]
    d4 = np.array([first_d4, later[1] + STAGE, later[3] + STAGE])
    return rises, falls, d4, first_d4 + TAIL


@pytest.mark.parametrize("offset", [0.1 * PERIOD, 0.3 * PERIOD, 0.5 * PERIOD, 0.9 * PERIOD])
def test_plan_sits_mid_way_through_the_last_low_phase(offset):
    rises, falls = clock()
    crossing = rises[10] + offset
    first_d4 = crossing + 30e-12 if offset < HIGH / PERIOD else rises[11] + STAGE
    _, _, d4, div_first = timing(crossing, first_d4)
    plan = transistor.plan_release(rises, falls, crossing, RESET_DELAY, d4, div_first)
    low_start, low_end = falls[9], rises[10]
    assert plan.time + RESET_DELAY == pytest.approx(0.5 * (low_start + low_end))
    assert plan.div_first == pytest.approx(rises[10] + STAGE + TAIL)
    assert plan.margin == pytest.approx(0.3 * PERIOD)


def test_plan_is_the_same_for_a_release_half_a_qvco_period_later():
    rises, falls = clock()
    plans = []
    for crossing in (rises[10] + 0.45 * PERIOD, rises[10] + 0.7 * PERIOD):
        _, _, d4, div_first = timing(crossing, rises[11] + STAGE)
        plans.append(transistor.plan_release(rises, falls, crossing, RESET_DELAY, d4,
                                             div_first))
    assert plans[0] == plans[1]


def test_plan_rejects_missing_edges():
    rises, falls = clock()
    crossing = rises[10] + 0.5 * PERIOD
    _, _, d4, div_first = timing(crossing, rises[11] + STAGE)
    with pytest.raises(ValueError):
        transistor.plan_release(rises, falls, crossing, RESET_DELAY, d4[:1], div_first)
    with pytest.raises(ValueError):
        transistor.plan_release(rises[:1], falls[:1], crossing, RESET_DELAY, d4, div_first)
    with pytest.raises(ValueError):
        transistor.plan_release(rises, falls, crossing, RESET_DELAY, d4, d4[0] - 1e-12)


# ------------------------------------------------------------------------------
# First pulse edge of each reference cycle
# ------------------------------------------------------------------------------

def test_first_pulse_takes_a_leading_divider_edge_only():
    ref = [10e-9, 20e-9, 30e-9, 40e-9]
    div = [9.9e-9, 20.2e-9, 29.0e-9, 35.0e-9]
    found = transistor.first_pulse(ref, div, 3e-9)
    # leading by 0.1 and 1 ns: the divider's; lagging, or leading by more than the reach:
    # the reference's
    assert found == pytest.approx([9.9e-9, 20e-9, 29.0e-9, 40e-9], abs=1e-15)


def test_first_pulse_of_a_lagging_divider_is_the_reference():
    ref = 10e-9 * np.arange(1, 6)
    assert transistor.first_pulse(ref, ref + 80e-12, 5e-9) == pytest.approx(ref, abs=1e-15)
    assert transistor.first_pulse(ref, ref - 80e-12, 5e-9) == pytest.approx(ref - 80e-12,
                                                                             abs=1e-15)


@pytest.mark.parametrize("ref, div, message", [
    ([10e-9, 20e-9], [], "div is empty"),
    ([20e-9, 10e-9], [9e-9], "ref is not increasing"),
    ([10e-9, 20e-9], [9e-9, np.nan], "div holds NaN"),
])
def test_first_pulse_rejects_bad_edges(ref, div, message):
    with pytest.raises(ValueError, match=message):
        transistor.first_pulse(ref, div, 5e-9)
