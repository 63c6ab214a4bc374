# ==============================================================================
# test_measure.py   waveform measurements against known answers
# ==============================================================================

import numpy as np
import pytest

from ampquadlo.measurement import measure

F_LO = 2.6e9
T_REF = 1 / 81.25e6


def sine(frequency, cycles, points_per_cycle, phase_deg=0.0, amplitude=0.35):
    t = np.arange(int(cycles * points_per_cycle) + 1) / (frequency * points_per_cycle)
    return t, amplitude * np.sin(2 * np.pi * frequency * t - np.deg2rad(phase_deg))


def quadrature(q_delay_deg, cycles=40, points_per_cycle=64, frequency=F_LO):
    """Differential I and Q, Q delayed by q_delay_deg behind I."""
    t, vip = sine(frequency, cycles, points_per_cycle)
    _, vqp = sine(frequency, cycles, points_per_cycle, q_delay_deg)
    return t, (0.8 + vip) - (0.8 - vip), (0.8 + vqp) - (0.8 - vqp)


# ------------------------------------------------------------------------------
# crossings
# ------------------------------------------------------------------------------

def test_crossings_interpolate_between_samples():
    t = np.array([0.0, 1.0, 2.0, 3.0, 4.0])
    v = np.array([-1.0, 3.0, 3.0, -1.0, -1.0])
    assert measure.crossings(t, v, 0.0, +1) == pytest.approx([0.25])
    assert measure.crossings(t, v, 0.0, -1) == pytest.approx([2.75])
    assert measure.crossings(t, v, 2.0, +1) == pytest.approx([0.75])
    assert measure.crossings(t, v, 2.0, -1) == pytest.approx([2.25])


def test_crossings_of_sine():
    t, v = sine(1e9, 3, 40)
    rising = measure.crossings(t, v, 0.0, +1)
    falling = measure.crossings(t, v, 0.0, -1)

    # the sample at t = 0 sits on the level and counts as above it
    assert rising == pytest.approx([1e-9, 2e-9], abs=1e-15)
    assert falling == pytest.approx([0.5e-9, 1.5e-9, 2.5e-9], abs=1e-15)


def test_crossings_touch_counts_both_ways():
    t = np.arange(5.0)
    v = np.array([-1.0, 0.0, -1.0, -1.0, -1.0])
    assert len(measure.crossings(t, v, 0.0, +1)) == 1
    assert len(measure.crossings(t, v, 0.0, -1)) == 1


def test_crossings_none():
    t = np.arange(4.0)
    assert measure.crossings(t, np.ones(4), 0.0, +1).size == 0


@pytest.mark.parametrize("t, v, message", [
    ([], [], "t is empty"),
    ([0.0, 1.0, 2.0], [0.0, 1.0], "v has 2 samples but t has 3"),
    ([0.0, 2.0, 1.0], [0.0, 1.0, 0.0], "t is not increasing at index 2"),
    ([0.0, 1.0, 2.0], [0.0, np.nan, 0.0], "v holds NaN"),
    ([0.0, np.nan, 2.0], [0.0, 1.0, 0.0], "t holds NaN"),
    ([[0.0, 1.0]], [[0.0, 1.0]], "one-dimensional"),
])
def test_crossings_reject_bad_waveform(t, v, message):
    with pytest.raises(ValueError, match=message):
        measure.crossings(t, v)


def test_crossings_reject_bad_direction():
    with pytest.raises(ValueError, match="direction must be"):
        measure.crossings([0.0, 1.0], [0.0, 1.0], direction=0)


# ------------------------------------------------------------------------------
# frequency
# ------------------------------------------------------------------------------

def test_frequency_of_lo_sine():
    t, v = sine(F_LO, 30, 40)
    assert measure.frequency(t, v) == pytest.approx(F_LO, rel=1e-4)


def test_frequency_with_level_and_window():
    # 1 GHz for 10 ns, then 2 GHz for 10 ns, phase continuous
    t = np.linspace(0.0, 20e-9, 8001)
    phase = np.where(t < 10e-9, 1e9 * t, 10.0 + 2e9 * (t - 10e-9))
    v = 0.6 + 0.3 * np.sin(2 * np.pi * phase)
    assert measure.frequency(t, v, 0.6, t_stop=9.5e-9) == pytest.approx(1e9, rel=1e-4)
    assert measure.frequency(t, v, 0.6, t_start=10.5e-9) == pytest.approx(2e9, rel=1e-4)
    whole = measure.frequency(t, v, 0.6)
    assert 1.2e9 < whole < 1.8e9


def test_frequency_rejects_too_few_crossings():
    t, v = sine(1e9, 1.5, 40)
    with pytest.raises(ValueError, match="two rising crossings .* found 1"):
        measure.frequency(t, v)


def test_frequency_rejects_empty_window():
    t, v = sine(1e9, 5, 40)
    with pytest.raises(ValueError, match="empty window"):
        measure.frequency(t, v, t_start=3e-9, t_stop=2e-9)


# ------------------------------------------------------------------------------
# clock_mean and clock_value
# ------------------------------------------------------------------------------

def ripple_on_ramp(points_per_cycle=40, cycles=20, slope=-1.5e6):
    """A 1.3 GHz clock's rises and a 0.47 V node falling 1.5 mV a nanosecond with a 5 mV
    ripple at twice the clock's frequency, as vtune carries it late in a cycle."""
    period = 1 / 1.3e9
    t = np.arange(cycles * points_per_cycle + 1) * period / points_per_cycle
    v = 0.47 + slope * t + 5e-3 * np.sin(4 * np.pi * t / period + 0.7)
    return t, v, np.arange(cycles + 1) * period


def test_clock_mean_removes_the_ripple():
    t, v, rises = ripple_on_ramp()
    instant = rises[12] + 0.3 * (rises[1] - rises[0])
    mean, start, stop = measure.clock_mean(t, v, rises, instant, 4)
    assert (start, stop) == (pytest.approx(rises[8]), pytest.approx(rises[12]))
    assert mean == pytest.approx(0.47 - 1.5e6 * 0.5 * (rises[8] + rises[12]), abs=1e-7)


def test_clock_value_reads_the_instant_without_ripple_or_lag():
    t, v, rises = ripple_on_ramp()
    instant = rises[12] + 0.3 * (rises[1] - rises[0])
    exact = 0.47 - 1.5e6 * instant
    assert measure.clock_value(t, v, rises, instant, 4) == pytest.approx(exact, abs=2e-6)
    # one sample is off by the ripple, and the plain mean by the ramp
    assert abs(np.interp(instant, t, v) - exact) > 1e-3
    assert measure.clock_mean(t, v, rises, instant, 4)[0] - exact > 1e-3


@pytest.mark.parametrize("slope", [2e6, -2e6])
def test_clock_value_follows_the_sign_of_the_slope(slope):
    t, v, rises = ripple_on_ramp(slope=slope)
    instant = rises[16]
    assert measure.clock_value(t, v, rises, instant, 4) == pytest.approx(0.47 + slope * instant,
                                                                         abs=2e-6)


@pytest.mark.parametrize("periods, middle", [(4, 3.0), (2, 4.0)])
def test_clock_mean_takes_the_last_periods(periods, middle):
    t = np.linspace(0, 10, 1001)
    rises = np.arange(11.0)
    assert measure.clock_mean(t, t, rises, 5.5, periods)[0] == pytest.approx(middle)
    assert measure.clock_mean(t, t, rises, 5.0, periods)[0] == pytest.approx(middle)


@pytest.mark.parametrize("rises, instant, periods, message", [
    (np.arange(11.0), 3.5, 4, "fewer than 4"),
    (np.arange(11.0), 5.5, 0, "at least 1"),
    (np.array([0.0, 2.0, 1.0, 3.0, 4.0, 5.0]), 5.5, 2, "not increasing"),
    (np.arange(-3.0, 8.0), 5.5, 8, "outside the waveform"),
    (np.array([]), 5.5, 1, "empty"),
])
def test_clock_mean_rejects_bad_input(rises, instant, periods, message):
    t = np.linspace(0, 10, 1001)
    with pytest.raises(ValueError, match=message):
        measure.clock_mean(t, t, rises, instant, periods)


@pytest.mark.parametrize("periods", [0, 3])
def test_clock_value_needs_an_even_count(periods):
    t = np.linspace(0, 10, 1001)
    with pytest.raises(ValueError, match="even"):
        measure.clock_value(t, t, np.arange(11.0), 9.5, periods)


def test_clock_mean_rejects_nan():
    t = np.linspace(0, 10, 1001)
    v = t.copy()
    v[400] = np.nan
    with pytest.raises(ValueError, match="NaN"):
        measure.clock_value(t, v, np.arange(11.0), 5.5, 4)


# ------------------------------------------------------------------------------
# edge_offsets
# ------------------------------------------------------------------------------

def test_edge_offsets_sign():
    ref = np.arange(30) * T_REF
    assert measure.edge_offsets(ref, ref + 100e-12) == pytest.approx(np.full(30, 100e-12), abs=1e-18)
    assert measure.edge_offsets(ref, ref - 100e-12) == pytest.approx(np.full(30, -100e-12), abs=1e-18)


def test_edge_offsets_pair_nearest_edge():
    ref = np.array([0.0, 10.0, 20.0, 30.0])
    div = np.array([-4.0, 1.0, 8.5, 13.0, 27.0, 50.0])
    assert measure.edge_offsets(ref, div) == pytest.approx([1.0, -1.5, -7.0, -3.0])


def test_edge_offsets_tie_takes_earlier_edge():
    assert measure.edge_offsets([10.0], [8.0, 12.0]) == pytest.approx([-2.0])


def test_edge_offsets_with_measured_edges():
    t = np.linspace(0.0, 25 * T_REF, 200001)
    ref = 0.6 + 0.6 * np.sin(2 * np.pi * t / T_REF)
    div = 0.6 + 0.6 * np.sin(2 * np.pi * (t - 100e-12) / T_REF)
    ref_edges = measure.crossings(t, ref, 0.6)
    ref_edges = ref_edges[ref_edges < t[-1] - T_REF / 2]
    offsets = measure.edge_offsets(ref_edges, measure.crossings(t, div, 0.6))
    assert offsets.size == 24
    assert offsets == pytest.approx(np.full(24, 100e-12), abs=0.1e-12)


@pytest.mark.parametrize("ref, div, message", [
    ([], [1.0], "ref_edges is empty"),
    ([1.0], [], "div_edges is empty"),
    ([1.0, 3.0, 2.0], [1.0], "ref_edges is not increasing"),
    ([1.0], [2.0, 2.0], "div_edges is not increasing"),
    ([1.0, np.nan], [1.0], "ref_edges holds NaN"),
])
def test_edge_offsets_reject_bad_input(ref, div, message):
    with pytest.raises(ValueError, match=message):
        measure.edge_offsets(ref, div)


# ------------------------------------------------------------------------------
# held_room
# ------------------------------------------------------------------------------

@pytest.mark.parametrize("frequencies, room", [
    ((2.600e9, 2.612e9, 2.670e9, 2.690e9), 12e6),
    ((2.600e9, 2.620e9, 2.670e9, 2.681e9), 11e6),
])
def test_held_room_takes_the_smaller_side(frequencies, room):
    assert measure.held_room(*frequencies) == pytest.approx(room, rel=1e-9)


@pytest.mark.parametrize("frequencies", [
    (2.600e9, 2.670e9, 2.612e9, 2.690e9),
    (2.612e9, 2.600e9, 2.670e9, 2.690e9),
    (2.600e9, 2.612e9, 2.612e9, 2.690e9),
    (2.600e9, float("nan"), 2.670e9, 2.690e9),
])
def test_held_room_refuses_a_curve_that_does_not_rise(frequencies):
    with pytest.raises(ValueError):
        measure.held_room(*frequencies)


# ------------------------------------------------------------------------------
# lock_state
# ------------------------------------------------------------------------------

def settled(final, peak=0.0, step=0.0, cycles=40):
    """Offsets that end with a 20-cycle window of known mean, peak and step."""
    offsets = np.full(cycles, final)
    offsets[:cycles - 20] = 1e-9
    offsets[-20:] += step * (np.arange(20) % 2)
    if peak:
        offsets[-7] = peak
        offsets[-8] = peak - np.sign(peak) * 0.5e-12
        offsets[-6] = peak - np.sign(peak) * 0.5e-12
    return offsets


def test_lock_state_locked_figures():
    offsets = settled(20e-12, step=1e-12)
    state = measure.lock_state(offsets, 0.6)
    assert state.locked
    assert state.offset == pytest.approx(20.5e-12)
    assert state.offset_peak == pytest.approx(21e-12)
    assert state.drift == pytest.approx(1e-12)
    assert state.vtune == 0.6


def test_lock_state_ignores_cycles_before_window():
    offsets = settled(0.0)
    offsets[-21] = 5e-9
    assert measure.lock_state(offsets, 0.6).locked


@pytest.mark.parametrize("peak, locked", [
    (99.9e-12, True), (100.1e-12, False), (-99.9e-12, True), (-100.1e-12, False),
])
def test_lock_state_offset_limit(peak, locked):
    state = measure.lock_state(settled(peak - np.sign(peak) * 0.5e-12, peak=peak), 0.6)
    assert state.offset_peak == pytest.approx(abs(peak))
    assert state.locked is locked


@pytest.mark.parametrize("step, locked", [(1.9e-12, True), (2.1e-12, False)])
def test_lock_state_drift_limit(step, locked):
    state = measure.lock_state(settled(10e-12, step=step), 0.6)
    assert state.drift == pytest.approx(step)
    assert state.locked is locked


def test_lock_state_largest_values_in_either_order():
    window = np.zeros(20)
    window[4:6] = 3e-12
    window[9] = 30e-12
    window[14] = -1e-12
    window[17] = -50e-12
    for last in (window, window[::-1]):
        state = measure.lock_state(np.concatenate([np.full(10, 1e-9), last]), 0.6)
        assert state.drift == pytest.approx(50e-12)
        assert state.offset_peak == pytest.approx(50e-12)

    window[[9, 17]] = 0.0
    for last in (window, window[::-1]):
        state = measure.lock_state(np.concatenate([np.full(10, 1e-9), last]), 0.6)
        assert state.drift == pytest.approx(3e-12)
        assert state.offset_peak == pytest.approx(3e-12)


@pytest.mark.parametrize("vtune, locked", [
    (0.251, True), (0.249, False), (0.899, True), (0.901, False), (0.25, True), (0.90, True),
])
def test_lock_state_vtune_window(vtune, locked):
    assert measure.lock_state(settled(0.0), vtune).locked is locked


def test_lock_state_range_is_the_pump_compliance():
    floor, ceiling = measure.COMPLIANCE
    assert measure.lock_state(settled(0.0), floor).locked
    assert not measure.lock_state(settled(0.0), ceiling + 1e-3).locked


def test_lock_state_rejects_short_run():
    with pytest.raises(ValueError, match="at least 20 reference cycles, got 19"):
        measure.lock_state(np.zeros(19), 0.6)


def test_lock_state_rejects_nan():
    with pytest.raises(ValueError, match="NaN"):
        measure.lock_state(np.zeros(25), float("nan"))
    offsets = np.zeros(25)
    offsets[-3] = np.nan
    with pytest.raises(ValueError, match="offsets holds NaN"):
        measure.lock_state(offsets, 0.6)


# ------------------------------------------------------------------------------
# band_overlap and range_covered
# ------------------------------------------------------------------------------

MHZ = 1e6


def test_band_overlap_picks_smallest_pair():
    # overlaps 40, 25, 34 MHz
    bands = [(2500 * MHZ, 2590 * MHZ), (2550 * MHZ, 2640 * MHZ),
             (2615 * MHZ, 2700 * MHZ), (2666 * MHZ, 2760 * MHZ)]
    overlap, lower = measure.band_overlap(bands)
    assert overlap == pytest.approx(25 * MHZ)
    assert lower == 1


@pytest.mark.parametrize("first, second, lower", [(10, 30, 0), (30, 10, 1)])
def test_band_overlap_unequal_in_both_orders(first, second, lower):
    bands = [(2500 * MHZ, 2600 * MHZ), ((2600 - first) * MHZ, 2700 * MHZ),
             ((2700 - second) * MHZ, 2800 * MHZ)]
    overlap, found = measure.band_overlap(bands)
    assert overlap == pytest.approx(min(first, second) * MHZ)
    assert found == lower


def test_band_overlap_gap_is_negative():
    bands = [(2500 * MHZ, 2600 * MHZ), (2590 * MHZ, 2700 * MHZ), (2712 * MHZ, 2800 * MHZ)]
    assert measure.band_overlap(bands) == (pytest.approx(-12 * MHZ), 1)


def test_band_overlap_rejects_falling_order():
    bands = [(2600 * MHZ, 2700 * MHZ), (2500 * MHZ, 2610 * MHZ)]
    with pytest.raises(ValueError, match="band 1 does not lie above band 0"):
        measure.band_overlap(bands)


@pytest.mark.parametrize("bands, message", [
    ([], "bands"),
    ([(1.0, 2.0)], "at least two bands"),
    ([(1.0, 2.0), (3.0, 2.5)], "band 1 has fmin"),
    ([(1.0, 2.0), (1.5, np.nan)], "NaN"),
    ([(1.0, 2.0, 3.0)], "pairs"),
])
def test_band_overlap_rejects_bad_bands(bands, message):
    with pytest.raises(ValueError, match=message):
        measure.band_overlap(bands)


def test_range_covered():
    bands = [(2500 * MHZ, 2590 * MHZ), (2550 * MHZ, 2640 * MHZ), (2615 * MHZ, 2700 * MHZ)]
    assert measure.range_covered(bands) == (pytest.approx(2500 * MHZ), pytest.approx(2700 * MHZ))
    assert measure.range_covered(bands[::-1]) == (pytest.approx(2500 * MHZ),
                                                 pytest.approx(2700 * MHZ))


def test_range_covered_rejects_empty():
    with pytest.raises(ValueError, match="bands is empty"):
        measure.range_covered(np.zeros((0, 2)))


# ------------------------------------------------------------------------------
# iq_phase_error and sequence_i_leads
# ------------------------------------------------------------------------------

@pytest.mark.parametrize("delay, error", [(93.0, 3.0), (87.0, -3.0), (90.0, 0.0)])
def test_iq_phase_error(delay, error):
    t, vi, vq = quadrature(delay)
    assert measure.iq_phase_error(t, vi, vq) == pytest.approx(error, abs=0.05)


def test_iq_phase_error_uses_last_cycles():
    # Q delay moves from 80 to 93 deg after cycle 10
    t = np.linspace(0.0, 40 / F_LO, 40 * 64 + 1)
    delay = np.where(t < 10 / F_LO, 80.0, 93.0)
    vi = np.sin(2 * np.pi * F_LO * t)
    vq = np.sin(2 * np.pi * F_LO * t - np.deg2rad(delay))
    assert measure.iq_phase_error(t, vi, vq, cycles=20) == pytest.approx(3.0, abs=0.05)


def test_iq_phase_error_follows_local_period():
    # frequency falls 2 % over the run, Q stays 93 deg behind I
    t = np.linspace(0.0, 15e-9, 60001)
    phase = 2 * np.pi * (F_LO * t - 0.01 * F_LO * t ** 2 / 15e-9)
    vi = np.sin(phase)
    vq = np.sin(phase - np.deg2rad(93.0))
    assert measure.iq_phase_error(t, vi, vq) == pytest.approx(3.0, abs=0.05)


def test_iq_phase_error_rejects_short_run():
    t, vi, vq = quadrature(90.0, cycles=12)
    with pytest.raises(ValueError, match="needs 20 I cycles .* found 1[01]"):
        measure.iq_phase_error(t, vi, vq)


def test_iq_phase_error_rejects_mismatched_lengths():
    t, vi, vq = quadrature(90.0)
    with pytest.raises(ValueError, match="vq has"):
        measure.iq_phase_error(t, vi, vq[:-1])


@pytest.mark.parametrize("delay, leads", [(90.0, True), (100.0, True), (270.0, False),
                                          (260.0, False)])
def test_sequence_i_leads(delay, leads):
    t, vi, vq = quadrature(delay)
    assert measure.sequence_i_leads(t, vi, vq) is leads


def test_sequence_swapped_ports():
    t, vi, vq = quadrature(90.0)
    assert measure.sequence_i_leads(t, vi, vq)
    assert not measure.sequence_i_leads(t, vq, vi)


# ------------------------------------------------------------------------------
# loop_lock
# ------------------------------------------------------------------------------

def clock(edges, t, width=T_REF / 2, vdd=1.2):
    """Rail-to-rail clock with linear 50 ps edges rising at the given times."""
    v = np.zeros_like(t)
    for edge in edges:
        rise = np.clip((t - edge) / 50e-12 + 0.5, 0, 1)
        fall = np.clip((t - edge - width) / 50e-12 + 0.5, 0, 1)
        v += vdd * (rise - fall)
    return v


def loop_waves(offsets, vtune_final=0.6, cycles=40):
    t = np.arange(0, cycles * T_REF, 5e-12)
    ref_edges = (np.arange(cycles) + 0.5) * T_REF
    div_edges = ref_edges + np.asarray(offsets)
    vtune = np.full_like(t, vtune_final)
    return t, clock(ref_edges, t), clock(div_edges, t), vtune


def test_loop_lock_settled_late_divider():
    offsets = 40e-12 + 260e-12 * np.exp(-np.arange(40) / 3)
    state, found, _ = measure.loop_lock(*loop_waves(offsets), level=0.6)
    assert state.locked
    assert found[0] == pytest.approx(300e-12, abs=0.5e-12)
    assert state.offset == pytest.approx(40e-12, abs=0.5e-12)
    assert state.offset > 0


def test_loop_lock_early_divider_sign():
    state, found, _ = measure.loop_lock(*loop_waves(np.full(40, -60e-12)), level=0.6)
    assert state.offset == pytest.approx(-60e-12, abs=0.5e-12)
    assert state.locked


def test_loop_lock_rejects_offset_outside_window():
    state, _, _ = measure.loop_lock(*loop_waves(np.full(40, 130e-12)), level=0.6)
    assert not state.locked


def test_loop_lock_rejects_drift():
    offsets = np.linspace(0, 120e-12, 40) - 60e-12
    state, _, _ = measure.loop_lock(*loop_waves(offsets), level=0.6)
    assert state.drift == pytest.approx(120e-12 / 39, rel=0.02)
    assert not state.locked


def test_loop_lock_rejects_vtune_outside_window():
    state, _, _ = measure.loop_lock(*loop_waves(np.zeros(40), vtune_final=0.95), level=0.6)
    assert not state.locked


def test_loop_lock_needs_edges():
    t, ref, div, vtune = loop_waves(np.zeros(40))
    with pytest.raises(ValueError, match="too few edges"):
        measure.loop_lock(t, ref, np.zeros_like(div), vtune, level=0.6)
    with pytest.raises(ValueError):
        measure.loop_lock(t, ref[:-3], div, vtune, level=0.6)


# ------------------------------------------------------------------------------
# Model against transistors
# ------------------------------------------------------------------------------

def test_agreement_is_a_share_of_the_excursion():
    reference = np.array([0.60, 0.64, 0.62, 0.61, 0.60])
    model = reference + np.array([0.0, 0.004, 0.0, -0.002, 0.0])
    assert measure.agreement(reference, model) == pytest.approx(10.0)
    # the reference sets the excursion, so the arguments are not interchangeable
    assert measure.agreement(reference * 2 - 0.6, model) != pytest.approx(10.0)


def test_agreement_rejects_bad_input():
    with pytest.raises(ValueError):
        measure.agreement([0.6, 0.6, 0.6], [0.6, 0.61, 0.6])
    with pytest.raises(ValueError):
        measure.agreement([0.6, 0.7], [0.6])
    with pytest.raises(ValueError):
        measure.agreement([0.6, np.nan], [0.6, 0.7])


def test_offset_share_takes_the_largest_offset_of_either_sign():
    reference = np.array([300e-12, 120e-12, -150e-12, -40e-12, 10e-12])
    model = reference + np.array([0.0, 15e-12, -30e-12, 0.0, 0.0])
    assert measure.offset_share(reference, model) == pytest.approx(10.0)
    # a swing below zero counts as largest where it is
    swung = np.array([100e-12, -200e-12, 0.0])
    assert measure.offset_share(swung, swung + [0.0, 20e-12, 0.0]) == pytest.approx(10.0)
    # the reference sets the largest offset, so the arguments are not interchangeable
    reference, model = np.array([100e-12, -300e-12, 50e-12]), np.array([100e-12, -360e-12, 50e-12])
    assert measure.offset_share(reference, model) == pytest.approx(20.0)
    assert measure.offset_share(model, reference) == pytest.approx(100 * 60 / 360)


def test_offset_share_rejects_bad_input():
    with pytest.raises(ValueError):
        measure.offset_share([0.0, 0.0], [1e-12, 0.0])
    with pytest.raises(ValueError):
        measure.offset_share([1e-12, 2e-12], [1e-12])
    with pytest.raises(ValueError):
        measure.offset_share([1e-12, np.nan], [1e-12, 2e-12])


def test_charge_slope_fits_the_cycles_near_the_centre():
    # 560 uA about a static offset of 20 ps, and a slower slope far from it
    offsets = np.array([300, 200, 80, 45, 10, -25, -70, -5, 30, 15]) * 1e-12
    charge = np.where(np.abs(offsets - 20e-12) <= 60e-12, 560e-6 * (offsets - 20e-12),
                      400e-6 * (offsets - 20e-12))
    slope, count = measure.charge_slope(offsets, charge, 20e-12, 60e-12)
    assert slope == pytest.approx(560e-6, rel=1e-9)
    assert count == 7
    # a falling charge reads negative
    assert measure.charge_slope(offsets, -charge, 20e-12, 60e-12)[0] < 0


def test_charge_slope_needs_cycles_near_the_centre():
    with pytest.raises(ValueError, match="fewer than"):
        measure.charge_slope([300e-12, 200e-12, 10e-12], [1e-15, 2e-15, 3e-15], 20e-12, 60e-12)
    with pytest.raises(ValueError):
        measure.charge_slope([1e-12, 2e-12], [1e-15], 0.0, 60e-12)


def test_first_lock_finds_the_window_end():
    offsets = np.concatenate([np.linspace(300e-12, 60e-12, 10), np.full(30, 50e-12)])
    assert measure.first_lock(offsets) == 30
    assert measure.first_lock(np.full(15, 0.0)) is None
    drifting = 50e-12 + 3e-12 * np.arange(40)
    assert measure.first_lock(drifting) is None
