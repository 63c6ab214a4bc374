# ==============================================================================
# test_iq_trim.py   codes, windows and decisions of a trim run
# ==============================================================================

import numpy as np
import pytest

from ampquadlo.measurement import trim

F_LO = 2.6e9
VDD = 1.2


def bit_waves(words, width):
    """Logic-level waveforms, least significant bit first, one sample per word."""
    words = np.asarray(words)
    return [VDD * ((words >> k) & 1) for k in range(width)]


def stepped_quadrature(error_first, error_second, t_step, cycles=60, points_per_cycle=64):
    """Differential I and Q with Q delayed by 90 + error deg, the error changing at t_step."""
    t = np.arange(int(cycles * points_per_cycle) + 1) / (F_LO * points_per_cycle)
    error = np.where(t < t_step, error_first, error_second)
    vi = 0.6 * np.sin(2 * np.pi * F_LO * t)
    vq = 0.6 * np.sin(2 * np.pi * F_LO * t - np.deg2rad(90 + error))
    return t, vi, vq


# ------------------------------------------------------------------------------
# codes
# ------------------------------------------------------------------------------

def test_codes_read_lsb_first():
    words = [0, 16, 24, 20, 19, 16 + 32]
    t = np.arange(len(words)) * 1e-9
    assert list(trim.codes(t, bit_waves(words, 6), VDD)) == words


def test_codes_threshold_is_half_vdd():
    t = np.arange(3.0)
    bits = [np.array([0.59, 0.61, 1.2])]
    assert list(trim.codes(t, bits, VDD)) == [0, 1, 1]


@pytest.mark.parametrize("bits, vdd", [([], VDD), ([np.zeros(4)], 0.0), ([np.zeros(3)], VDD),
                                       ([np.array([0.0, np.nan, 0.0, 0.0])], VDD)])
def test_codes_refuse_bad_input(bits, vdd):
    with pytest.raises(ValueError):
        trim.codes(np.arange(4.0), bits, vdd)


# ------------------------------------------------------------------------------
# first_change and held_since
# ------------------------------------------------------------------------------

def test_first_change_after_reaching_start():
    t = np.arange(8) * 1e-9
    word = [0, 0, 16, 16, 16, 24, 24, 16]
    assert trim.first_change(t, word, 16) == pytest.approx(5e-9)


def test_first_change_counts_the_swap_bit():
    t = np.arange(5) * 1e-9
    assert trim.first_change(t, [16, 16, 16 + 32, 16 + 32, 8], 16) == pytest.approx(2e-9)


@pytest.mark.parametrize("word", [[0, 8, 24, 8], [16, 16, 16, 16]])
def test_first_change_missing_fails(word):
    with pytest.raises(ValueError):
        trim.first_change(np.arange(4.0), word, 16)


def test_held_since_last_change():
    t = np.arange(7) * 1e-9
    assert trim.held_since(t, [16, 24, 8, 12, 13, 13, 13]) == pytest.approx(4e-9)
    assert trim.held_since(t, [9] * 7) == pytest.approx(0.0)


def test_held_since_length_mismatch_fails():
    with pytest.raises(ValueError):
        trim.held_since(np.arange(4.0), [1, 2, 3])


# ------------------------------------------------------------------------------
# Errors over both crossings
# ------------------------------------------------------------------------------

def quadrature(error, q_offset=0.0, cycles=40, points_per_cycle=64):
    """Differential I and Q, Q delayed by 90 + error deg and shifted by q_offset volts."""
    t = np.arange(int(cycles * points_per_cycle) + 1) / (F_LO * points_per_cycle)
    vi = 0.6 * np.sin(2 * np.pi * F_LO * t)
    vq = 0.6 * np.sin(2 * np.pi * F_LO * t - np.deg2rad(90 + error)) + q_offset
    return t, vi, vq


def test_edge_errors_agree_without_duty_error():
    t, vi, vq = quadrature(1.5)
    rising, falling = trim.edge_errors(t, vi, vq)
    assert rising == pytest.approx(1.5, abs=0.02)
    assert falling == pytest.approx(1.5, abs=0.02)
    assert trim.quadrature_error(t, vi, vq) == pytest.approx(1.5, abs=0.02)


def test_duty_error_splits_the_edges_and_drops_out_of_the_mean():
    # an offset of 0.6 sin(2 deg) moves Q's rising crossing 2 deg early, its falling one late
    t, vi, vq = quadrature(-0.5, q_offset=0.6 * np.sin(np.deg2rad(2.0)))
    rising, falling = trim.edge_errors(t, vi, vq)
    assert rising == pytest.approx(-2.5, abs=0.02)
    assert falling == pytest.approx(1.5, abs=0.02)
    assert trim.quadrature_error(t, vi, vq) == pytest.approx(-0.5, abs=0.02)


def test_quadrature_error_of_a_stepped_error_by_window():
    t_step = 30 / F_LO
    t, vi, vq = stepped_quadrature(3.0, -1.0, t_step)
    assert trim.quadrature_error(*trim.window(t, vi, vq, end=t_step - 0.1e-9)) == \
        pytest.approx(3.0, abs=0.05)
    assert trim.quadrature_error(t, vi, vq) == pytest.approx(-1.0, abs=0.05)


def test_quadrature_error_needs_enough_cycles():
    t, vi, vq = quadrature(0.0, cycles=10)
    with pytest.raises(ValueError):
        trim.quadrature_error(t, vi, vq, cycles=20)


def drifting_quadrature(error_start, error_end, cycles=60, points_per_cycle=64):
    """Differential I and Q with Q delayed by 90 deg plus an error that ramps linearly."""
    t = np.arange(int(cycles * points_per_cycle) + 1) / (F_LO * points_per_cycle)
    error = error_start + (error_end - error_start) * t / t[-1]
    vi = 0.6 * np.sin(2 * np.pi * F_LO * t)
    vq = 0.6 * np.sin(2 * np.pi * F_LO * t - np.deg2rad(90 + error))
    return t, vi, vq


@pytest.mark.parametrize("start, end", [(0.30, 0.33), (0.33, 0.30), (-0.30, -0.33)])
def test_settled_error_reads_the_last_window_and_its_drift(start, end):
    # windows of 20 cycles, 20 cycles apart, on a ramp over 60 cycles
    last, drift = trim.settled_error(*drifting_quadrature(start, end))
    assert drift == pytest.approx((end - start) / 3, abs=0.002)
    assert last == pytest.approx(start + (end - start) * 50 / 60, abs=0.005)


@pytest.mark.parametrize("start, end", [(0.30, 0.40), (0.40, 0.30)])
def test_settled_error_refuses_a_moving_error(start, end):
    with pytest.raises(ValueError, match="moved"):
        trim.settled_error(*drifting_quadrature(start, end))
    last, _ = trim.settled_error(*drifting_quadrature(start, end), tolerance=0.05)
    assert last == pytest.approx(start + (end - start) * 50 / 60, abs=0.005)


def test_settled_error_refuses_bad_input():
    t, vi, vq = quadrature(0.0, cycles=30)
    with pytest.raises(ValueError, match="crossings"):
        trim.settled_error(t, vi, vq)
    t, vi, vq = drifting_quadrature(0.3, 0.3)
    vq[100] = np.nan
    with pytest.raises(ValueError):
        trim.settled_error(t, vi, vq)
    with pytest.raises(ValueError):
        trim.settled_error(t, vi[:-1], vq)


def test_window_refuses_bad_input():
    t, vi, vq = quadrature(0.0)
    with pytest.raises(ValueError):
        trim.window(t, vi, vq, end=t[0])
    with pytest.raises(ValueError):
        trim.window(t, vi[:-1], vq, end=t[-1])


# ------------------------------------------------------------------------------
# Decisions
# ------------------------------------------------------------------------------

def test_first_decision_is_the_top_bit():
    assert trim.first_decision(16) is True
    assert trim.first_decision(31) is True
    assert trim.first_decision(15) is False
    assert trim.first_decision(0) is False


@pytest.mark.parametrize("c1", [-1, 32, 7.5])
def test_first_decision_refuses_codes(c1):
    with pytest.raises(ValueError):
        trim.first_decision(c1)


def test_skew_signs_read_when_the_code_raises_the_error():
    assert trim.skew_signs_read({+1: False, -1: True}, raises_error=True)
    assert trim.skew_signs_read({-1: True, +1: False}, raises_error=True)
    assert not trim.skew_signs_read({+1: True, -1: True}, raises_error=True)
    assert not trim.skew_signs_read({+1: True, -1: False}, raises_error=True)


def test_skew_signs_read_when_the_code_lowers_the_error():
    assert trim.skew_signs_read({+1: True, -1: False}, raises_error=False)
    assert not trim.skew_signs_read({+1: False, -1: True}, raises_error=False)


def test_skew_signs_need_both_runs():
    with pytest.raises(ValueError):
        trim.skew_signs_read({+1: False}, raises_error=True)


def test_worst_magnitude_either_order():
    assert trim.worst_magnitude([0.3, -1.2]) == pytest.approx(1.2)
    assert trim.worst_magnitude([-1.2, 0.3]) == pytest.approx(1.2)
    assert trim.worst_magnitude([1.1, -0.4]) == pytest.approx(1.1)


@pytest.mark.parametrize("values", [[], [0.2, np.nan]])
def test_worst_magnitude_refuses_bad_input(values):
    with pytest.raises(ValueError):
        trim.worst_magnitude(values)


# ------------------------------------------------------------------------------
# trim_gain and error_ratio
# ------------------------------------------------------------------------------

def test_trim_gain_is_the_slope_in_either_order():
    assert trim.trim_gain({8: -3.2, 24: 5.6}) == pytest.approx(0.55)
    assert trim.trim_gain({24: 5.6, 8: -3.2}) == pytest.approx(0.55)
    assert trim.trim_gain({0: 4.0, 16: 0.0, 31: -3.1}) < 0


@pytest.mark.parametrize("errors", [{}, {16: 0.2}, {8: 1.0, 24: np.nan}])
def test_trim_gain_refuses_bad_input(errors):
    with pytest.raises(ValueError):
        trim.trim_gain(errors)


def test_error_ratio_is_off_over_on():
    assert trim.error_ratio(2.508, 1.168) == pytest.approx(2.147, abs=1e-3)
    assert trim.error_ratio(1.168, 2.508) == pytest.approx(0.466, abs=1e-3)
    assert trim.error_ratio(-2.0, 1.0) == pytest.approx(2.0)


@pytest.mark.parametrize("off, on", [(1.0, 0.0), (np.nan, 1.0), (1.0, np.inf)])
def test_error_ratio_refuses_bad_input(off, on):
    with pytest.raises(ValueError):
        trim.error_ratio(off, on)


# ------------------------------------------------------------------------------
# window_errors and settling_time
# ------------------------------------------------------------------------------

@pytest.mark.parametrize("first, second", [(0.3, 0.8), (0.8, -0.4)])
def test_window_errors_follow_a_step(first, second):
    # step after 35 cycles, windows of 10 cycles from the crossing at cycle 5
    t, vi, vq = stepped_quadrature(first, second, 35.25 / F_LO, cycles=100)
    ends, errors = trim.window_errors(t, vi, vq, 5 / F_LO - 1e-12, cycles=10)
    assert np.diff(ends) == pytest.approx(np.full(len(ends) - 1, 10 / F_LO), rel=1e-6)
    assert ends[0] == pytest.approx(15 / F_LO, rel=1e-6)
    assert errors[:3] == pytest.approx([first] * 3, abs=0.002)
    assert errors[4:] == pytest.approx([second] * (len(errors) - 4), abs=0.002)


def test_window_errors_refuse_a_short_run():
    t, vi, vq = stepped_quadrature(0.3, 0.3, 0.0, cycles=30)
    with pytest.raises(ValueError, match="no window"):
        trim.window_errors(t, vi, vq, 15 / F_LO, cycles=20)
    with pytest.raises(ValueError):
        trim.window_errors(t, vi[:-1], vq, 0.0)


@pytest.mark.parametrize("sign", [+1, -1])
def test_settling_time_ends_at_the_first_pair_that_stays_within(sign):
    ends = np.arange(1, 7) * 1e-9
    errors = sign * np.array([0.0, 0.5, 0.7, 0.71, 0.715, 0.714])
    assert trim.settling_time(ends, errors, 0.5e-9) == pytest.approx(3.5e-9)
    # a pair that agrees before a later move does not count
    errors = sign * np.array([0.0, 0.01, 0.5, 0.51, 0.52, 0.52])
    assert trim.settling_time(ends, errors, 0.0) == pytest.approx(4e-9)
    assert trim.settling_time(ends, errors, 0.0, tolerance=1.0) == pytest.approx(2e-9)


@pytest.mark.parametrize("ends, errors", [([1e-9, 2e-9, 3e-9], [0.0, 0.5, 0.6]),
                                          ([1e-9], [0.5]),
                                          ([1e-9, 2e-9], [0.5, 0.5, 0.5]),
                                          ([1e-9, 2e-9, 3e-9], [0.5, np.nan, 0.5])])
def test_settling_time_refuses_a_moving_or_garbled_reading(ends, errors):
    with pytest.raises(ValueError):
        trim.settling_time(ends, errors, 0.0)
