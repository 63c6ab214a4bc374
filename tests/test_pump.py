# ==============================================================================
# test_pump.py   pump mismatch, ripple tone and spur against known answers
# ==============================================================================

import numpy as np
import pytest

from ampquadlo.measurement import pump

F_REF = 81.25e6
T_REF = 1 / F_REF


def ripple(periods, points_per_period=400, amplitude=1e-3, harmonic=0.6e-3, drift=0.0,
           phase=0.7, t0=3e-9):
    """vtune ripple: a tone at fref, its second harmonic, an offset and a straight drift."""
    t = t0 + np.arange(int(periods * points_per_period) + 1) * T_REF / points_per_period
    v = (0.575 + amplitude * np.sin(2 * np.pi * F_REF * t + phase)
         + harmonic * np.cos(4 * np.pi * F_REF * t) + drift * (t - t0) / T_REF)
    return t, v


# ------------------------------------------------------------------------------
# tone_amplitude
# ------------------------------------------------------------------------------

def test_tone_of_sine_with_harmonic():
    t, v = ripple(4)
    assert pump.tone_amplitude(t, v, F_REF) == pytest.approx(1e-3, rel=1e-4)


def test_tone_ignores_straight_drift():
    t, v = ripple(3, drift=2e-3)
    assert pump.tone_amplitude(t, v, F_REF) == pytest.approx(1e-3, rel=1e-4)


def test_tone_uses_whole_periods_before_t_stop():
    # 2.6 periods of record: the last 2 whole periods before t_stop are used
    t, v = ripple(2.6, amplitude=0.25e-3)
    assert pump.tone_amplitude(t, v, F_REF) == pytest.approx(0.25e-3, rel=1e-3)
    assert pump.tone_amplitude(t, v, F_REF, t_stop=t[-1] - 0.3 * T_REF) == \
        pytest.approx(0.25e-3, rel=1e-3)


def test_tone_over_the_last_periods():
    # a tone of 2 mV for three periods, then 0.5 mV for three
    t, v = ripple(6, amplitude=0.0, harmonic=0.0)
    tone = np.sin(2 * np.pi * F_REF * (t - t[0]))
    v = v + np.where(t < t[0] + 3 * T_REF, 2e-3, 0.5e-3) * tone
    assert pump.tone_amplitude(t, v, F_REF, periods=3) == pytest.approx(0.5e-3, rel=1e-4)
    assert pump.tone_amplitude(t, v, F_REF, t_stop=t[0] + 3 * T_REF, periods=2) == \
        pytest.approx(2e-3, rel=1e-4)
    with pytest.raises(ValueError, match="7 periods asked for, but 6 fit"):
        pump.tone_amplitude(t, v, F_REF, periods=7)


def test_tone_on_uneven_time_steps():
    t, v = ripple(3, points_per_period=4000)
    rng = np.random.default_rng(1)
    keep = np.sort(np.concatenate([[0, t.size - 1], rng.choice(t.size, 900, replace=False)]))
    assert pump.tone_amplitude(t[keep], v[keep], F_REF) == pytest.approx(1e-3, rel=2e-3)


def test_tone_phase_from_window_start():
    # cos(w (t - start) + 0.7) over the last three periods gives 1 mV at +0.7 rad
    t, v = ripple(3.5, amplitude=0.0, harmonic=0.0)
    start = t[-1] - 3 * T_REF
    v = v + 1e-3 * np.cos(2 * np.pi * F_REF * (t - start) + 0.7)
    phasor = pump.tone(t, v, F_REF, periods=3)
    assert abs(phasor) == pytest.approx(1e-3, rel=1e-4)
    assert np.angle(phasor) == pytest.approx(0.7, abs=1e-3)


def test_tone_at_the_harmonic():
    t, v = ripple(3)
    assert pump.tone_amplitude(t, v, 2 * F_REF) == pytest.approx(0.6e-3, rel=1e-4)


@pytest.mark.parametrize("periods", [0.98, 0.01])
def test_tone_rejects_short_record(periods):
    t, v = ripple(periods)
    with pytest.raises(ValueError, match="shorter than one period"):
        pump.tone_amplitude(t, v, F_REF)


def test_tone_rejects_nan_and_bad_input():
    t, v = ripple(3)
    v[100] = np.nan
    with pytest.raises(ValueError, match="NaN"):
        pump.tone_amplitude(t, v, F_REF)
    t, v = ripple(3)
    with pytest.raises(ValueError, match="samples but t has"):
        pump.tone_amplitude(t, v[:-1], F_REF)
    with pytest.raises(ValueError, match="frequency must be positive"):
        pump.tone_amplitude(t, v, 0.0)
    with pytest.raises(ValueError, match="outside the record"):
        pump.tone_amplitude(t, v, F_REF, t_stop=t[-1] + 1e-9)


# ------------------------------------------------------------------------------
# charge_per_period
# ------------------------------------------------------------------------------

def test_charge_of_pulse_train():
    # 400 uA for 250 ps up, then 380 uA for 250 ps down, every reference period
    t = np.arange(0, 5 * T_REF, 1e-12)
    phase = np.mod(t, T_REF)
    i = np.where(phase < 250e-12, 400e-6, 0.0) - np.where(
        (phase >= 1e-9) & (phase < 1.25e-9), 380e-6, 0.0)
    assert pump.charge_per_period(t, i, F_REF) == pytest.approx(5e-15, rel=1e-2)


def test_charge_of_last_period():
    # the net charge grows by 1 fC a period, and the last period holds 4 fC
    t = np.arange(0, 4 * T_REF, 1e-12)
    cycle = np.floor(t / T_REF)
    i = np.where(np.mod(t, T_REF) < 100e-12, (cycle + 1) * 1e-15 / 100e-12, 0.0)
    assert pump.charge_per_period(t, i, F_REF, periods=1) == pytest.approx(4e-15, rel=2e-2)
    assert pump.charge_per_period(t, i, F_REF) == pytest.approx(2.5e-15, rel=2e-2)


def test_charge_rejects_short_record():
    t = np.linspace(0, 0.5 * T_REF, 100)
    with pytest.raises(ValueError, match="shorter than one period"):
        pump.charge_per_period(t, np.ones(100), F_REF)


# ------------------------------------------------------------------------------
# spur_dbc
# ------------------------------------------------------------------------------

def test_spur_of_known_ripple():
    # 180 MHz/V and 1 mV at 81.25 MHz: beta/2 = 1.1077e-3, -59.11 dBc
    assert pump.spur_dbc(180e6, 1e-3, F_REF) == pytest.approx(-59.112, abs=0.01)
    assert pump.spur_dbc(180e6, 2e-3, F_REF) == pytest.approx(-53.091, abs=0.01)


@pytest.mark.parametrize("kvco, amplitude, fref", [
    (0.0, 1e-3, F_REF), (180e6, 0.0, F_REF), (180e6, -1e-3, F_REF),
    (180e6, np.nan, F_REF), (180e6, 1e-3, 0.0),
])
def test_spur_rejects_bad_input(kvco, amplitude, fref):
    with pytest.raises(ValueError, match="must be positive"):
        pump.spur_dbc(kvco, amplitude, fref)


# ------------------------------------------------------------------------------
# mismatch_pct
# ------------------------------------------------------------------------------

def test_mismatch_of_known_currents():
    # 410 and 390 uA: 20 over a mean of 400, 5 %
    pct, index = pump.mismatch_pct([410e-6], [390e-6])
    assert pct == pytest.approx(5.0, rel=1e-9)
    assert index == 0


@pytest.mark.parametrize("iup, idn, worst", [
    ([400e-6, 404e-6, 380e-6], [400e-6, 400e-6, 400e-6], 2),
    ([380e-6, 404e-6, 400e-6], [400e-6, 400e-6, 400e-6], 0),
    ([400e-6, 400e-6, 400e-6], [380e-6, 404e-6, 400e-6], 0),
    ([400e-6, 400e-6, 400e-6], [400e-6, 404e-6, 380e-6], 2),
])
def test_mismatch_picks_worst_in_either_order(iup, idn, worst):
    pct, index = pump.mismatch_pct(iup, idn)
    assert index == worst
    assert pct == pytest.approx(200 * 20 / 780, rel=1e-9)


@pytest.mark.parametrize("iup, idn, message", [
    ([], [], "empty"),
    ([400e-6, 400e-6], [400e-6], "iup has 2 values but idn has 1"),
    ([400e-6, np.nan], [400e-6, 400e-6], "NaN"),
    ([400e-6, -400e-6], [400e-6, 400e-6], "not positive"),
    ([400e-6], [0.0], "not positive"),
])
def test_mismatch_rejects_bad_input(iup, idn, message):
    with pytest.raises(ValueError, match=message):
        pump.mismatch_pct(iup, idn)
