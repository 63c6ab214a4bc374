# ==============================================================================
# test_pump.py   pump currents, servo loop, tones and spur against known answers
# ==============================================================================

import numpy as np
import pytest

from ampquadlo.measurement import pump
from ampquadlo.runs import bench, spice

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


# ------------------------------------------------------------------------------
# held_mean
# ------------------------------------------------------------------------------

def held_record(points=30001, stop=1.5e-6):
    t = np.linspace(0, stop, points)
    return t, np.where(t < 0.5e-6, 100e-6, 190e-6)


def test_held_mean_of_current_with_limit_cycle():
    # 190 uA with 10 uA at 30 MHz after a start at 100 uA that the window leaves out
    t, i = held_record()
    i = i + 10e-6 * np.sin(2 * np.pi * 30e6 * t)
    mean, spread = pump.held_mean(t, i, 0.5e-6, 1.5e-6)
    assert mean == pytest.approx(190e-6, rel=2e-4)
    assert spread == pytest.approx(20e-6, rel=1e-3)


def test_held_mean_of_steady_current():
    t, i = held_record()
    mean, spread = pump.held_mean(t, i, 0.6e-6, 1.4e-6)
    assert mean == pytest.approx(190e-6, rel=1e-9)
    assert spread == pytest.approx(0.0, abs=1e-12)


@pytest.mark.parametrize("start, stop", [(0.5e-6, 1.6e-6), (-1e-9, 1e-6), (1e-6, 1e-6)])
def test_held_mean_rejects_window_outside_record(start, stop):
    t, i = held_record()
    with pytest.raises(ValueError, match="outside the record"):
        pump.held_mean(t, i, start, stop)


def test_held_mean_rejects_garbled_record():
    t, i = held_record()
    i[200] = np.nan
    with pytest.raises(ValueError, match="NaN"):
        pump.held_mean(t, i, 0.5e-6, 1.5e-6)
    with pytest.raises(ValueError, match="samples but t has"):
        pump.held_mean(t[:-1], held_record()[1], 0.5e-6, 1.4e-6)


# ------------------------------------------------------------------------------
# loop_gain
# ------------------------------------------------------------------------------

def injections(frequency, a0=500.0, pole=1e5, source=2e5, load_c=50e-15):
    """A break between a driver (a dependent source A v_load behind source ohms) and a
    capacitive load: both injections solved by hand, and the return ratio of A."""
    s = 2j * np.pi * frequency
    gain = a0 / (1 + s / (2 * np.pi * pole))
    load = 1 / (s * load_c)
    ratio = source / load

    # voltage source of 1 V in series: v_load = v_driver + 1
    v_load = 1 / (1 + gain + ratio)
    v_driver = v_load - 1

    # 1 A into the load side with the source at zero
    v_node = source / (1 + gain + ratio)
    i_through = v_node / load - 1
    return v_driver, v_load, i_through, gain * load / (load + source)


def test_loop_gain_recovers_return_ratio():
    frequency = np.logspace(3, 9, 61)
    v_driver, v_load, i_through, expected = injections(frequency)
    found = pump.loop_gain(v_driver, v_load, i_through)
    assert np.allclose(found, expected, rtol=1e-9)
    # negative feedback: real and positive at low frequency
    assert found[0].real > 400 and abs(np.angle(found[0], deg=True)) < 1


def test_loop_gain_is_not_the_voltage_ratio_alone():
    # the voltage injection alone reads A + Zs/ZL, which the load makes wrong by far here
    frequency = np.array([1e8])
    v_driver, v_load, i_through, expected = injections(frequency)
    assert abs(-v_driver / v_load - expected)[0] > 0.5 * abs(expected)[0]
    assert pump.loop_gain(v_driver, v_load, i_through) == pytest.approx(expected, rel=1e-9)


def test_loop_gain_rejects_garbled_input():
    frequency = np.logspace(3, 9, 61)
    v_driver, v_load, i_through, _ = injections(frequency)
    with pytest.raises(ValueError, match="differ in length"):
        pump.loop_gain(v_driver[:-1], v_load, i_through)
    with pytest.raises(ValueError, match="empty"):
        pump.loop_gain([], [], [])
    v_load = v_load.copy()
    v_load[3] = np.nan
    with pytest.raises(ValueError, match="NaN"):
        pump.loop_gain(v_driver, v_load, i_through)


# ------------------------------------------------------------------------------
# phase_margin
# ------------------------------------------------------------------------------

def poles(frequency, a0, *corners):
    s = 2j * np.pi * np.asarray(frequency)
    gain = a0 * np.ones_like(s)
    for corner in corners:
        gain = gain / (1 + s / (2 * np.pi * corner))
    return gain


def two_pole_answer(a0, p1, p2):
    # |T| = 1: x^2 / (p1 p2)^2 + x (1/p1^2 + 1/p2^2) + 1 - a0^2 = 0, x = f^2
    a, b, c = 1 / (p1 * p2) ** 2, 1 / p1 ** 2 + 1 / p2 ** 2, 1 - a0 ** 2
    crossover = np.sqrt((-b + np.sqrt(b * b - 4 * a * c)) / (2 * a))
    margin = 180 - np.degrees(np.arctan(crossover / p1) + np.arctan(crossover / p2))
    return crossover, margin


@pytest.mark.parametrize("a0, p1, p2", [(1000, 1e4, 20e6), (1000, 1e4, 5e6), (300, 2e5, 1e6)])
def test_margin_of_two_poles(a0, p1, p2):
    frequency = np.logspace(3, 10, 7 * 40 + 1)
    crossover, margin = pump.phase_margin(frequency, poles(frequency, a0, p1, p2))
    expected_crossover, expected_margin = two_pole_answer(a0, p1, p2)
    assert crossover == pytest.approx(expected_crossover, rel=5e-3)
    assert margin == pytest.approx(expected_margin, abs=0.1)


def test_margin_of_unstable_loop_is_negative():
    # three poles: about 36 MHz and -7.5 deg, as the uncompensated servo at slow_cold
    frequency = np.logspace(3, 10, 281)
    gain = poles(frequency, 4000, 1.3e5, 6e6, 8e7)
    crossover, margin = pump.phase_margin(frequency, gain)
    fine = np.logspace(6, 9, 300001)
    exact = poles(fine, 4000, 1.3e5, 6e6, 8e7)
    at = np.argmin(abs(abs(exact) - 1))
    assert crossover == pytest.approx(fine[at], rel=5e-3)
    assert margin == pytest.approx(180 + np.degrees(np.angle(exact[at])) - 360, abs=0.2)
    assert margin < 0


def broken_line(frequency, points):
    """Value piecewise linear in log frequency through (frequency, value) points."""
    return np.interp(np.log10(frequency), [np.log10(f) for f, _ in points],
                     [v for _, v in points])


@pytest.mark.parametrize("first, second", [(-100.0, -170.0), (-170.0, -100.0)])
def test_margin_takes_the_worse_of_two_crossings(first, second):
    # |T| falls through 1 at 1 MHz, rises through it at 10 MHz and falls again at 100 MHz
    frequency = np.logspace(3, 9, 241)
    decibels = broken_line(frequency, [(1e3, 40), (1e6, 0), (3e6, -6), (10e6, 0),
                                       (30e6, 6), (100e6, 0), (1e9, -40)])
    phase = broken_line(frequency, [(1e3, 0), (1e5, first), (3e6, first), (10e6, -135),
                                    (30e6, second), (1e9, second)])
    gain = 10 ** (decibels / 20) * np.exp(1j * np.radians(phase))
    crossover, margin = pump.phase_margin(frequency, gain)
    assert margin == pytest.approx(180 + min(first, second), abs=1e-6)
    assert crossover == pytest.approx(1e6 if first < second else 100e6, rel=1e-6)


def test_margin_follows_phase_past_minus_180():
    # the phase wraps in numpy's angle past -180 deg; the margin must not jump by 360
    frequency = np.logspace(3, 9, 241)
    decibels = broken_line(frequency, [(1e3, 60), (1e7, 0), (1e9, -80)])
    phase = broken_line(frequency, [(1e3, 0), (1e5, -90), (1e6, -150), (1e7, -200),
                                    (1e9, -300)])
    gain = 10 ** (decibels / 20) * np.exp(1j * np.radians(phase))
    assert pump.phase_margin(frequency, gain)[1] == pytest.approx(-20.0, abs=1e-6)


def test_margin_rejects_bad_loop_gain():
    frequency = np.logspace(3, 10, 281)
    with pytest.raises(ValueError, match="not above 1"):
        pump.phase_margin(frequency, poles(frequency, 0.5, 1e6))
    with pytest.raises(ValueError, match="not negative feedback"):
        pump.phase_margin(frequency, -poles(frequency, 100, 1e4, 1e7))
    with pytest.raises(ValueError, match="still"):
        pump.phase_margin(frequency, poles(frequency, 1e9, 1e3))
    with pytest.raises(ValueError, match="not increasing"):
        pump.phase_margin(frequency[::-1], poles(frequency, 100, 1e4, 1e7))
    gain = poles(frequency, 100, 1e4, 1e7)
    gain[10] = np.nan
    with pytest.raises(ValueError, match="finite"):
        pump.phase_margin(frequency, gain)
    with pytest.raises(ValueError, match="points but frequency"):
        pump.phase_margin(frequency, gain[:-1])


@pytest.mark.parametrize("margins, worst", [([71.2, 48.5, 66.0], 1), ([48.5, 71.2, 66.0], 0),
                                            ([66.0, 71.2, 48.5], 2)])
def test_worst_margin_in_any_order(margins, worst):
    assert pump.worst_margin(margins) == worst


def test_worst_margin_rejects_empty_and_nan():
    with pytest.raises(ValueError, match="empty"):
        pump.worst_margin([])
    with pytest.raises(ValueError, match="NaN"):
        pump.worst_margin([60.0, np.nan])


# ------------------------------------------------------------------------------
# servo_break
# ------------------------------------------------------------------------------

# a pump cut down to the servo: the replica, the amplifier's two pairs and Cc on xr,
# after another subcircuit with an XA2 device on xr that the break must leave alone
PUMP = """* cut-down pump
.subckt other a b
XA2n1 a xr b b sg13_lv_nmos w=1u l=1u
.ends other
.subckt cp vdd vss out
XSur  xr    vss    xp   vdd  sg13_lv_pmos  w=0.7u  l=0.13u  ng=1
XA2n1  a21   xr    a2tn vss  sg13_lv_nmos  w=4u  l=0.5u  ng=1
XA2n2  a22   out   a2tn vss  sg13_lv_nmos  w=4u  l=0.5u  ng=1
XA2p1  b21   xr    a2tp vdd  sg13_lv_pmos
+ w=8u  l=0.5u  ng=1
XA2p2  b22   out   a2tp vdd  sg13_lv_pmos  w=8u  l=0.5u  ng=1
XA2d1  xr    a21   vdd  vdd  sg13_lv_pmos  w=4u  l=0.5u  ng=1
XCc   xr     nz    cap_cmim  w=50u  l=50u
.ends cp
"""


def instances(text):
    return {line.split()[0]: line.split()[1:] for line in text.splitlines()
            if line and not line.startswith(".")}


def test_break_moves_only_the_amplifiers_replica_side_gates():
    broken = pump.servo_break(PUMP)
    lines = broken.splitlines()
    assert lines[0] == ".subckt cp_servo_break vdd vss out"
    assert lines[-1] == ".ends cp_servo_break"
    found = instances(broken)
    assert found["xa2n1"][:4] == ["a21", "xrg", "a2tn", "vss"]
    assert found["xa2p1"][:5] == ["b21", "xrg", "a2tp", "vdd", "sg13_lv_pmos"]
    # the other side's gates, the replica's drain, a drain on xr and Cc stay on xr
    assert found["xa2n2"][1] == "out" and found["xa2p2"][1] == "out"
    assert found["xsur"][0] == "xr" and found["xa2d1"][:2] == ["xr", "a21"]
    assert found["xcc"][0] == "xr"
    assert found["vservo"] == ["xr", "xrg", "0"]
    assert sum(words.count("xrg") for words in found.values()) == 3


def test_break_of_the_product_pump():
    text = (spice.ROOT / "circuits" / "cp.spice").read_text()
    found = instances(pump.servo_break(text))
    assert sorted(name for name, words in found.items() if "xrg" in words) == \
        ["vservo", "xa2n1", "xa2p1"]
    assert len(found) == len(spice.subcircuit(text, "cp")[1]) + 1


@pytest.mark.parametrize("text, message", [
    (PUMP.replace(".subckt cp ", ".subckt pump "), "no subcircuit cp"),
    (PUMP.replace("XA2p1  b21   xr", "XA2p1  b21   out"), "1 devices on xr"),
    (PUMP.replace("XA2n2  a22   out", "XA2n2  a22   xr"), "3 devices on xr"),
    (PUMP.replace("XA2n1  a21   xr ", "XA2n1  a21   xr    a2tn vss sg13_lv_pmos w=1u\n"
                  "XA2n9 a29 xr "), "not one NMOS and one PMOS"),
    (PUMP.replace("XCc   xr     nz", "Vservo xr xrg 0\nXCc   xr     nz"), "already has"),
    (PUMP.replace(".ends cp", ".subckt inner a\nR1 a 0 1k\n.ends inner\n.ends cp"),
     "holds another subcircuit"),
    (PUMP.replace(".subckt cp vdd vss out", ".subckt cp vdd vss out params: k=1"),
     "takes parameters"),
])
def test_break_rejects_a_pump_it_cannot_break(text, message):
    with pytest.raises(ValueError, match=message):
        pump.servo_break(text)


# ------------------------------------------------------------------------------
# tone_below
# ------------------------------------------------------------------------------

def limit_cycle(periods=98, amplitude=2.5e-3, frequency=30e6, fref_tone=0.94e-3, seed=3):
    """vtune with a tone below fref, the fref ripple and its harmonic, a drift, on the
    uneven steps of a simulator."""
    rng = np.random.default_rng(seed)
    steps = rng.uniform(20e-12, 200e-12, int(periods * T_REF / 100e-12))
    t = 3e-9 + np.concatenate([[0], np.cumsum(steps)])
    t = t[t <= 3e-9 + periods * T_REF]
    v = (0.5 + amplitude * np.cos(2 * np.pi * frequency * t + 0.4)
         + fref_tone * np.sin(2 * np.pi * F_REF * t + 1.1)
         + 0.5e-3 * np.cos(4 * np.pi * F_REF * t) + 1e-3 * (t - t[0]) / 1e-6)
    return t, v


def test_tone_below_finds_limit_cycle():
    t, v = limit_cycle()
    found, amplitude = pump.tone_below(t, v, F_REF, periods=82)
    assert found == pytest.approx(30e6, abs=0.13e6)
    assert amplitude == pytest.approx(2.5e-3, rel=0.01)
    assert pump.tone_amplitude(t, v, F_REF, periods=82) == pytest.approx(0.94e-3, rel=0.01)


# next to the lower guard the line and mean taken out move the reading by about 1.4 %
@pytest.mark.parametrize("frequency, tolerance", [(2.6e6, 0.02), (30.37e6, 0.01),
                                                  (78.1e6, 0.01)])
def test_tone_below_between_bins_and_near_the_guards(frequency, tolerance):
    t, v = limit_cycle(amplitude=1e-3, frequency=frequency)
    found, amplitude = pump.tone_below(t, v, F_REF, periods=82)
    assert found == pytest.approx(frequency, abs=0.13e6)
    assert amplitude == pytest.approx(1e-3, rel=tolerance)


@pytest.mark.parametrize("low, high, expected", [(1e-3, 1.5e-3, 45e6), (1.5e-3, 1e-3, 12e6)])
def test_tone_below_takes_the_larger_tone(low, high, expected):
    t, v = limit_cycle(amplitude=low, frequency=12e6)
    v = v + high * np.sin(2 * np.pi * 45e6 * t)
    found, amplitude = pump.tone_below(t, v, F_REF, periods=82)
    assert found == pytest.approx(expected, abs=0.13e6)
    assert amplitude == pytest.approx(max(low, high), rel=0.01)


def test_tone_below_leaves_out_fref_and_its_harmonics():
    t, v = limit_cycle(amplitude=0.0, fref_tone=5e-3)
    _, amplitude = pump.tone_below(t, v, F_REF, periods=82)
    assert amplitude < 1e-6


def test_tone_below_rejects_short_and_garbled_records():
    t, v = limit_cycle(periods=6)
    with pytest.raises(ValueError, match="no bin between the guards"):
        pump.tone_below(t, v, F_REF, periods=4)
    with pytest.raises(ValueError, match="6 periods asked for, but 5 fit"):
        pump.tone_below(t, v, F_REF, periods=6)
    t, v = limit_cycle(periods=20)
    v[50] = np.nan
    with pytest.raises(ValueError, match="NaN"):
        pump.tone_below(t, v, F_REF, periods=10)


# ------------------------------------------------------------------------------
# source_period
# ------------------------------------------------------------------------------

def test_source_period_as_written():
    line = "Vrefsrc  refsrc  0  pulse(0 {vdd} 2e-09 100p 100p 6.05385e-09 1.23077e-08)"
    assert pump.source_period(line) == 1.23077e-08
    assert pump.source_period(line) != T_REF


def test_divider_clock_at_half_the_reference_as_written(tmp_path):
    netlist = tmp_path / "cells.spice"
    netlist.write_text(".subckt cp vdd vss\n.ends cp\n")
    env = bench.Environment(header=tmp_path / "header.spice", netlist=netlist,
                            folder=tmp_path, corner="tt", vdd=1.2)
    deck = pump.ripple_deck(env, 0.0, 6, 2e-12)
    sources = [line for line in deck.splitlines() if "pulse(" in line]
    assert len(sources) == 2
    assert pump.source_period(sources[1]) == pytest.approx(pump.source_period(sources[0]) / 2,
                                                           rel=1e-12)


def test_source_period_rejects_text_without_pulse():
    with pytest.raises(ValueError, match="no pulse source"):
        pump.source_period("Vdd vdd 0 1.2")


# ------------------------------------------------------------------------------
# tone_db
# ------------------------------------------------------------------------------

def test_tone_db_in_both_orders():
    assert pump.tone_db(2.5e-3, 0.94e-3) == pytest.approx(8.496, abs=1e-3)
    assert pump.tone_db(0.94e-3, 2.5e-3) == pytest.approx(-8.496, abs=1e-3)


@pytest.mark.parametrize("tone, reference", [(0.0, 1e-3), (1e-3, 0.0), (np.nan, 1e-3),
                                             (1e-3, -1e-3)])
def test_tone_db_rejects_bad_input(tone, reference):
    with pytest.raises(ValueError, match="must be positive"):
        pump.tone_db(tone, reference)
