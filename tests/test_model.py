# ==============================================================================
# test_model.py   loop model, loop gain and fits
# ==============================================================================

import json

import numpy as np
import pytest

from ampquadlo.measurement import characterise, measure
from ampquadlo.model import fit, loopgain, plant
from ampquadlo.model import loopmodel as lm
from ampquadlo.runs import spice

FREF = 81.25e6


def parameters(**changes):
    volts = list(fit.VOLTS)
    values = dict(
        corner="tt", vdd=1.2, volts=volts,
        tune=[[2.45e9 + band * 48e6 + 180e6 * (v - 0.575) for v in volts] for band in range(8)],
        swept=[3, 4, 5], cvar=[1e-12] * len(volts), i_up=[400e-6] * len(volts),
        i_dn=[400e-6] * len(volts), icp_code=1, r=7e3, c1=52e-12, c2=1.6e-12,
        t_reset=200e-12, t_window=1e-9, t_div=0.5e-9, i_leak=0.0,
        edge_offset=[-100e-12, 0.0, 300e-12], edge_charge=[0.0, 0.0, 0.0],
        v_preset=0.575, r_preset=6e3, v_low=0.30, v_high=0.85, tau_vtf=200e-9, c_vtf=0.0,
        t_start=20e-9, wrong=0.02, trim_gain=0.42, trim_gain_off=0.84, comp_off_gain=2.0,
        monitor_tau=8e-9, drift_time=[0.0, 1e-6], drift_frequency=[0.0, 0.0],
        gain_volts=[0.30, 0.575, 0.85], gain=[560e-6, 560e-6, 560e-6])
    values.update(changes)
    return plant.Parameters(**values)


# ------------------------------------------------------------------------------
# Equations
# ------------------------------------------------------------------------------

def test_filter_response_conserves_charge_and_settles():
    r, c1, c2, current = 7e3, 52e-12, 2e-12, 100e-6
    v, z = lm.filter_response(0.5, 0.5, current, 1e-9, r, c1, c2)
    assert c2 * v + c1 * z == pytest.approx(c2 * 0.5 + c1 * 0.5 + current * 1e-9, rel=1e-12)
    tau = r * c1 * c2 / (c1 + c2)
    v, z = lm.filter_response(0.5, 0.5, current, 100 * tau, r, c1, c2)
    assert v - z == pytest.approx(current * r * c1 / (c1 + c2), rel=1e-9)


def test_filter_relaxes_without_current():
    v, z = lm.filter_response(0.6, 0.5, 0.0, 1e-6, 7e3, 52e-12, 2e-12)
    assert v == pytest.approx(z, abs=1e-12)
    assert v == pytest.approx((2e-12 * 0.6 + 52e-12 * 0.5) / 54e-12, rel=1e-12)


def test_table_interpolates_and_extrapolates():
    xs = np.array([0.0, 1.0, 2.0])
    ys = np.array([0.0, 10.0, 30.0])
    assert lm.table(0.5, xs, ys) == pytest.approx(5.0)
    assert lm.table(1.5, xs, ys) == pytest.approx(20.0)
    assert lm.table(3.0, xs, ys) == pytest.approx(50.0)
    assert lm.table(-1.0, xs, ys) == pytest.approx(-10.0)


def test_late_divider_pumps_up_and_window_follows_pulse_width():
    p = parameters()
    band = 4
    v0 = p.lock_vtune(band, 32 * FREF)
    for offset, window in ((300e-12, 1), (2e-9, 0)):
        state = plant.start_state(p, FREF, band, v0, v0, offset)
        vtune, offsets = plant.closed_loop(p, FREF, band, state, 2)
        # the UP pulse raises vtune and so brings a far divider edge in a little
        assert offsets[0] == pytest.approx(offset, abs=20e-12)
        assert state[lm.S_V] > v0
        assert state[lm.S_WINDOW] == window


def test_model_locks_from_a_phase_step_and_the_offset_shrinks():
    p = parameters()
    band = 4
    v0 = p.lock_vtune(band, 32 * FREF)
    state = plant.start_state(p, FREF, band, v0, v0, 300e-12)
    vtune, offsets = plant.closed_loop(p, FREF, band, state, 120)
    assert abs(offsets[-1]) < 5e-12
    assert vtune[-1] == pytest.approx(v0, abs=1e-3)
    cycles = measure.first_lock(offsets)
    assert cycles is not None and 25 < cycles < 80


def test_pump_mismatch_moves_the_static_offset():
    band = 4
    results = []
    for i_dn in (380e-6, 420e-6):
        p = parameters(i_dn=[i_dn] * len(fit.VOLTS))
        v0 = p.lock_vtune(band, 32 * FREF)
        state = plant.start_state(p, FREF, band, v0, v0, 100e-12)
        _, offsets = plant.closed_loop(p, FREF, band, state, 400)
        results.append(offsets[-1])
    # a stronger DN needs a longer UP: the divider settles late
    assert results[0] < 0 < results[1]


# ------------------------------------------------------------------------------
# Loop gain
# ------------------------------------------------------------------------------

def test_crossover_matches_the_plan():
    point = loopgain.crossover(400e-6, 150e6, 7.0e3, 52e-12, 2.6e-12, FREF, 0.5e-9)
    assert point.bandwidth == pytest.approx(1.99e6, rel=0.01)
    assert point.margin == pytest.approx(60.6, abs=0.2)
    doubled = loopgain.crossover(800e-6, 150e6, 7.0e3, 52e-12, 2.6e-12, FREF, 0.5e-9)
    assert doubled.bandwidth > 1.5 * point.bandwidth


def test_lowpass_lowers_margin_and_without_it_the_phase_is_the_closed_form():
    plain = loopgain.crossover(400e-6, 150e6, 7.0e3, 52e-12, 2.6e-12, FREF, 0.5e-9)
    # the closed form of the zero, the C2 pole and the delays
    w = 2 * np.pi * plain.bandwidth
    tau2 = 7.0e3 * 52e-12 * 2.6e-12 / (52e-12 + 2.6e-12)
    closed = np.degrees(np.arctan(w * 7.0e3 * 52e-12) - np.arctan(w * tau2)
                        - w * (0.5 / FREF + 0.5e-9))
    assert plain.margin == pytest.approx(closed, abs=1e-6)
    # 196 ns through 1 pF loads vtune, so the bandwidth falls
    loaded = loopgain.crossover(400e-6, 150e6, 7.0e3, 52e-12, 2.6e-12, FREF, 0.5e-9,
                                (196e3, 1e-12))
    assert loaded.bandwidth < 0.99 * plain.bandwidth
    # with almost no resistance the branch is one more shunt capacitor
    shunt = loopgain.crossover(400e-6, 150e6, 7.0e3, 52e-12, 2.6e-12, FREF, 0.5e-9,
                               (1e-3, 1e-12))
    merged = loopgain.crossover(400e-6, 150e6, 7.0e3, 52e-12, 3.6e-12, FREF, 0.5e-9)
    assert shunt.bandwidth == pytest.approx(merged.bandwidth, rel=1e-6)
    assert shunt.margin == pytest.approx(merged.margin, abs=1e-4)
    # a branch of vanishing capacitance leaves the loop as it was
    tiny = loopgain.crossover(400e-6, 150e6, 7.0e3, 52e-12, 2.6e-12, FREF, 0.5e-9,
                              (196e3, 1e-18))
    assert tiny.margin == pytest.approx(plain.margin, abs=1e-3)


def test_crossover_rejects_bad_values():
    with pytest.raises(ValueError):
        loopgain.crossover(0.0, 150e6, 7e3, 52e-12, 2.6e-12, FREF)
    with pytest.raises(ValueError):
        loopgain.crossover(400e-6, float("nan"), 7e3, 52e-12, 2.6e-12, FREF)
    with pytest.raises(ValueError):
        loopgain.crossover(400e-6, 150e6, 7e3, 52e-12, 2.6e-12, FREF, 0.0, (-1.0, 1e-12))


def test_worst_picks_in_both_orders():
    a = loopgain.Crossover(bandwidth=1.5e6, margin=58.0)
    b = loopgain.Crossover(bandwidth=2.3e6, margin=52.0)
    assert loopgain.worst([a, b])[:4] == (1.5e6, 0, 52.0, 1)
    assert loopgain.worst([b, a])[:4] == (1.5e6, 1, 52.0, 0)
    with pytest.raises(ValueError):
        loopgain.worst([])


# ------------------------------------------------------------------------------
# Fits
# ------------------------------------------------------------------------------

def test_filter_fit_recovers_values():
    f = np.array(characterise.FILTER_FREQUENCIES)
    y = characterise.filter_admittance(f, 7e3, 52e-12, 1.6e-12)
    values = characterise.fit_filter(f, y)
    assert values.r == pytest.approx(7e3, rel=1e-6)
    assert values.c1 == pytest.approx(52e-12, rel=1e-6)
    assert values.c2 == pytest.approx(1.6e-12, rel=1e-6)
    with pytest.raises(ValueError):
        characterise.fit_filter(f[:2], y[:2])
    with pytest.raises(ValueError):
        characterise.fit_filter(f, np.where(f > 1e6, np.nan, y))


def test_stage_delay_pairs_each_output_with_its_input():
    inputs = np.arange(10) * 1e-9
    outputs = inputs[::2] + 0.2e-9
    assert characterise.stage_delay(inputs, outputs, 1e-9) == pytest.approx(0.2e-9)
    with pytest.raises(ValueError):
        characterise.stage_delay([0.0, 5e-9], [1.5e-9], 1e-9)
    with pytest.raises(ValueError):
        characterise.stage_delay([], outputs, 1e-9)


def test_chosen_bands_and_steps():
    mid = [2.40e9 + 48e6 * band for band in range(8)]
    bands = fit.chosen_bands(mid, fit.search_targets())
    assert bands == [3, 4, 5]
    with pytest.raises(ValueError):
        fit.chosen_bands(mid[::-1], fit.search_targets())
    curves = {band: (fit.VOLTS, [mid[band] + 180e6 * (v - 0.575) for v in fit.VOLTS])
              for band in bands}
    assert fit.stepped_bands(bands, curves, [mid[3] - 60e6], (0.30, 0.60)) == [2]
    assert fit.stepped_bands(bands, curves, [mid[5] + 60e6], (0.30, 0.60)) == [6]

    # band 5 reaches this target at 0.58 V, inside the typical window but above slow's
    target = [mid[5] + 0.9e6]
    assert fit.stepped_bands(bands, curves, target, (0.30, 0.60)) == []
    assert fit.stepped_bands(bands, curves, target, (0.2863, 0.5720)) == [6]


# ------------------------------------------------------------------------------
# Lock window
# ------------------------------------------------------------------------------

def test_window_edges_from_the_printed_taps():
    assert characterise.window_edges({"low": 0.2863, "high": 0.5720}, 1.14) == (0.2863, 0.5720)


@pytest.mark.parametrize("found", [
    {"low": 0.2863},
    {"high": 0.5720},
    {"low": 0.5720, "high": 0.2863},
    {"low": float("nan"), "high": 0.5720},
    {"low": 0.2863, "high": 1.20},
    {"low": -0.01, "high": 0.5720},
])
def test_window_edges_refuse_a_garbled_run(found):
    with pytest.raises(spice.SimulationError):
        characterise.window_edges(found, 1.14)


@pytest.mark.parametrize("low, high, expected", [
    (0.2863, 0.5720, [0.2863, 0.30, 0.375, 0.45, 0.525, 0.5720]),
    (0.30076, 0.60195, [0.30076, 0.375, 0.45, 0.525, 0.60, 0.60195]),
    (0.31565, 0.63223, [0.31565, 0.375, 0.45, 0.525, 0.60, 0.63223]),
])
def test_window_volts_hold_both_edges(low, high, expected):
    assert fit.window_volts(fit.VOLTS, low, high) == pytest.approx(expected)


@pytest.mark.parametrize("low, high", [(0.60, 0.30), (0.45, 0.45), (0.20, 0.60), (0.30, 0.95)])
def test_window_volts_refuse_a_bad_window(low, high):
    with pytest.raises(ValueError):
        fit.window_volts(fit.VOLTS, low, high)


def test_window_volts_refuse_unordered_samples():
    with pytest.raises(ValueError):
        fit.window_volts(fit.VOLTS[::-1], 0.30, 0.60)


def test_pump_gain_runs_between_the_local_gains():
    p = parameters(gain_volts=[0.30, 0.50, 0.80], gain=[500e-6, 600e-6, 450e-6])
    assert p.pump_gain(0.40) == pytest.approx(550e-6)
    assert p.pump_gain(0.65) == pytest.approx(525e-6)
    assert p.pump_gain(0.20) == pytest.approx(500e-6)
    with pytest.raises(ValueError):
        parameters(gain_volts=[0.30, 0.50, 0.80], gain=[500e-6, -1.0, 450e-6]).check()
    with pytest.raises(ValueError):
        parameters(gain_volts=[0.50, 0.30, 0.80], gain=[500e-6, 600e-6, 450e-6]).check()


def test_gain_volts_are_the_window_edges_and_middle():
    assert fit.gain_volts((0.28, 0.58)) == pytest.approx([0.28, 0.43, 0.58])


def test_lock_points_take_the_edges_from_the_curves():
    volts = np.array(fit.VOLTS)
    p = parameters(v_low=0.2863, v_high=0.5720,
                   tune=[(2.45e9 + band * 48e6 + 180e6 * (volts - 0.575)).tolist()
                         for band in range(8)],
                   i_up=(400e-6 + 100e-6 * (volts - 0.30)).tolist(),
                   i_dn=(380e-6 + 100e-6 * (volts - 0.30)).tolist(),
                   cvar=(1e-12 + 2e-12 * (volts - 0.30)).tolist(),
                   gain_volts=[0.2863, 0.42915, 0.5720], gain=[500e-6, 560e-6, 620e-6])
    points = fit.lock_points(p, [3, 4])
    assert [point["band"] for point in points] == [3] * 6 + [4] * 6
    high = points[5]
    assert high["vtune"] == pytest.approx(0.5720)
    assert high["kvco"] == pytest.approx(180e6, rel=1e-9)
    # the local gains measured at the window's edges
    assert high["icp"] == pytest.approx(620e-6, rel=1e-9)
    assert high["c2"] == pytest.approx(1.6e-12 + 1e-12 + 2e-12 * 0.2720, rel=1e-9)

    # below the first sample point the end point's current and load hold
    low = points[0]
    assert low["vtune"] == pytest.approx(0.2863)
    assert low["icp"] == pytest.approx(500e-6, rel=1e-9)
    assert low["c2"] == pytest.approx(2.6e-12, rel=1e-9)


def test_lock_point_and_slope():
    volts = fit.VOLTS
    freqs = [2.6e9 + 150e6 * (v - 0.575) + 100e6 * (v - 0.575) ** 2 for v in volts]
    v = fit.lock_point(volts, freqs, 2.6e9 + 15e6)
    assert v == pytest.approx(0.669, abs=2e-3)
    assert fit.lock_point(volts, freqs, 1e9) is None
    assert fit.slope(volts, freqs, 0.575) == pytest.approx(150e6, rel=0.02)
    assert fit.slope(volts, freqs, 0.85) > fit.slope(volts, freqs, 0.30)


def test_resample_uses_the_settled_vtune():
    points = [(v + 0.01, 2.6e9 + 200e6 * v) for v in fit.VOLTS]
    curve = fit.resample(points)
    middle = fit.VOLTS.index(fit.MID)
    assert curve[middle] == pytest.approx(2.6e9 + 200e6 * (fit.MID - 0.01), rel=1e-9)
    with pytest.raises(ValueError):
        fit.resample([(0.5, 1.0), (0.5, 2.0)])


def test_band_table_shifts_unswept_bands():
    mid = [2.4e9 + 50e6 * band for band in range(8)]
    swept = {4: [mid[4] + 180e6 * (v - fit.MID) for v in fit.VOLTS]}
    table = fit.band_table(fit.VOLTS, swept, mid)
    middle = fit.VOLTS.index(fit.MID)
    assert table[6][middle] == pytest.approx(mid[6])
    assert table[0][middle] == pytest.approx(mid[0])


def test_preset_resistance_reproduces_the_settling():
    r = fit.preset_resistance(2.2e-6, 0.575, 7e3, 52e-12, 2.4e-12)
    assert fit.preset_settle(r, 0.575, 7e3, 52e-12, 2.4e-12) == pytest.approx(2.2e-6, rel=0.01)
    assert fit.preset_resistance(4.4e-6, 0.575, 7e3, 52e-12, 2.4e-12) > 1.8 * r


# ------------------------------------------------------------------------------
# Plant and parameter set
# ------------------------------------------------------------------------------

def test_parameter_set_round_trip_and_errors(tmp_path):
    p = parameters()
    path = tmp_path / "set.json"
    p.save(path, "test")
    assert plant.Parameters.load(path).tune == p.tune
    data = json.loads(path.read_text())
    del data["r"]
    path.write_text(json.dumps(data))
    with pytest.raises(ValueError):
        plant.Parameters.load(path)
    with pytest.raises(FileNotFoundError):
        plant.Parameters.load(tmp_path / "none.json")
    with pytest.raises(ValueError):
        parameters(tune=[[1.0] * 7] * 7).check()


def test_search_keeps_the_closer_band():
    p = parameters()
    f4 = p.frequency(4, 0.575)
    assert plant.search(p, (f4 + 10e6) / 32) == 4
    assert plant.search(p, (f4 + 38e6) / 32) == 5
    assert plant.search(p, (f4 - 38e6) / 32) == 3
    assert plant.search(p, 3.0e9 / 32) == 7


def test_trim_step_follows_comp_en():
    p = parameters(trim_gain=0.3, trim_gain_off=0.7, comp_off_gain=1.5)
    loop = plant.Plant(p, fref=FREF, iq_error_deg=2.0)
    assert loop.iq_error(plant.Controls(comp_en=1, trim=20)) == pytest.approx(2.0 + 4.5 * 0.3)
    assert loop.iq_error(plant.Controls(comp_en=0, trim=20)) == pytest.approx(3.0 + 4.5 * 0.7)
    assert loop.iq_error(plant.Controls(comp_en=0, trim=11)) == pytest.approx(3.0 - 4.5 * 0.7)


@pytest.mark.parametrize("name", ["trim_gain", "trim_gain_off", "comp_off_gain"])
def test_trim_gains_must_be_positive(name):
    with pytest.raises(ValueError):
        parameters(**{name: 0.0}).check()


def test_monitor_sign_and_swap():
    p = parameters()
    loop = plant.Plant(p, fref=FREF, iq_error_deg=2.0, monitor_offset_deg=0.5)
    on = dict(en=1, vco_en=1, mon_en=1, comp_en=1, div_rst_n=1, band=4, trim=16)
    for _ in range(20):
        plain = loop.cycle(plant.Controls(mon_swap=0, **on))
    # error above zero: the plain reading says lower the code
    assert plain.comp_out == 0
    for _ in range(20):
        swapped = loop.cycle(plant.Controls(mon_swap=1, **on))
    assert swapped.comp_out == 1
    assert plain.seq == 1


# ------------------------------------------------------------------------------
# Edge charge, pump gain and the comparators' low-pass
# ------------------------------------------------------------------------------

def test_pump_gain_follows_the_edge_table():
    # 0.4 times Icp more charge per second of offset between -100 and +100 ps, as the
    # ripple runs show about the static offset
    icp = 400e-6
    p = parameters(edge_offset=[-300e-12, -100e-12, 100e-12, 300e-12],
                   edge_charge=[-20e-15 - 0.4 * icp * 100e-12, -20e-15 - 0.4 * icp * 100e-12,
                                -20e-15 + 0.4 * icp * 100e-12, -20e-15 + 0.4 * icp * 100e-12])
    assert p.cycle_charge(0.5, 0.0) == pytest.approx(-20e-15, rel=1e-9)
    offset = p.static_offset(0.5)
    assert offset == pytest.approx(20e-15 / (1.4 * icp), rel=1e-6)
    assert p.table_gain(0.5) == pytest.approx(1.4 * icp, rel=1e-6)
    # outside the table the correction holds, so the gain is Icp again
    assert p.cycle_charge(0.5, 500e-12) - p.cycle_charge(0.5, 400e-12) == pytest.approx(
        icp * 100e-12, rel=1e-9)


def test_static_offset_needs_a_sign_change():
    p = parameters(edge_offset=[-100e-12, 100e-12], edge_charge=[1e-12, 1e-12])
    with pytest.raises(ValueError, match="does not change sign"):
        p.static_offset(0.5)


def _two_cycles(divider_edges):
    """Two reference cycles with the QVCO off and the given rising divider edges queued,
    as vtune's reading for each cycle and the final state."""
    p = parameters()
    state = lm.initial_state(0.5)
    for k, edge in enumerate(divider_edges):
        state[lm.S_QUEUE + k] = edge
        state[lm.S_QUEUE + lm.EVENTS + k] = 1.0
    controls = np.array([1, 0, 1, 0, 1, 4, 0], float)
    vtune, ref, div = np.empty(2), np.empty(2), np.empty(8)
    lm.run(state, p.scalars(FREF), controls, *p.arrays(), 2, vtune, ref, div)
    return vtune, state


def test_vtune_is_read_before_a_leading_divider_pulse():
    # the second divider edge leads the second reference edge by 100 ps, so its DN pulse
    # has pumped 400 uA for 100 ps, 15 mV on the 2.6 pF shunt, by the reference edge
    period = 1 / FREF
    led, led_state = _two_cycles([50e-12, period - 100e-12])
    idle, idle_state = _two_cycles([50e-12])
    # read before the DN pulse, as a cycle whose PFD is idle at its reference edge reads
    assert led[1] == pytest.approx(idle[1], abs=0.2e-3)
    assert led[0] == idle[0] == 0.5
    # the DN pulse did pump: the leading cycle ends lower
    assert led_state[lm.S_V] < idle_state[lm.S_V] - 5e-3


def test_edge_charge_lands_on_vtune_at_reset():
    base = parameters()
    charged = parameters(edge_offset=[-100e-12, 300e-12], edge_charge=[30e-15, 30e-15])
    results = []
    for p in (base, charged):
        state = plant.start_state(p, FREF, 4, 0.5, 0.5, 150e-12)
        vtune, _ = plant.closed_loop(p, FREF, 4, state, 2)
        results.append(vtune[1])
    # one reset in the cycle; the charge then shares with C1 through R before the next edge
    c2 = 1.6e-12 + 1e-12
    assert 0 < results[1] - results[0] < 30e-15 / c2
    assert results[1] - results[0] > 30e-15 / (c2 + 52e-12) * 0.99


def test_comparator_lowpass_draws_charge_from_vtune():
    p = parameters(c_vtf=3e-12, tau_vtf=200e-9)
    state = lm.initial_state(0.5)
    state[lm.S_VTF] = 0.48
    controls = np.array([1, 0, 0, 0, 0, 4, 0], float)
    out_t, out_level = np.empty(lm.EVENTS), np.empty(lm.EVENTS)
    lm.cycle(state, p.scalars(FREF), controls, *p.arrays(), out_t, out_level)
    # 20 mV across the low-pass's 67 kohm for one 12.3 ns cycle, about 3.7 fC
    drawn = 1.6e-12 * (0.5 - state[lm.S_V]) + 52e-12 * (0.5 - state[lm.S_Z]) + \
        1e-12 * (0.5 - state[lm.S_V])
    assert drawn == pytest.approx(20e-3 * 3e-12 / 200e-9 / FREF, rel=0.05)
    assert state[lm.S_VTF] > 0.48


def test_series_rc_recovers_both_values():
    r, c, f = 67e3, 3e-12, 1e6
    w = 2 * np.pi * f
    admittance = 1j * w * c / (1 + 1j * w * r * c)
    found = characterise.series_rc(admittance, f)
    assert found[0] == pytest.approx(r, rel=1e-9)
    assert found[1] == pytest.approx(c, rel=1e-9)


@pytest.mark.parametrize("admittance", [complex(-1e-6, 1e-5), complex(1e-6, -1e-5), 0j])
def test_series_rc_refuses_other_branches(admittance):
    with pytest.raises(ValueError):
        characterise.series_rc(admittance, 1e6)


# ------------------------------------------------------------------------------
# Start-up drift
# ------------------------------------------------------------------------------

def test_span_drift_reads_a_linear_drift():
    # 2.6 GHz falling 20 MHz a microsecond from the start
    t = np.arange(0, 100e-9, 1 / (2.6e9 * 40))
    phase = 2 * np.pi * (2.6e9 * t - 0.5 * 2e13 * t ** 2)
    centres, found = characterise.span_drift(t, np.sin(phase), (30e-9, 100e-9))
    assert centres[0] == pytest.approx(35e-9)
    assert np.diff(centres) == pytest.approx(10e-9)
    assert found == pytest.approx(2.6e9 - 2e13 * centres, abs=1e4)
    # a rising frequency reads rising
    phase = 2 * np.pi * (2.6e9 * t + 0.5 * 2e13 * t ** 2)
    _, found = characterise.span_drift(t, np.sin(phase), (30e-9, 100e-9))
    assert found[-1] - found[0] == pytest.approx(2e13 * 60e-9, rel=0.01)


def test_span_drift_needs_two_windows():
    t = np.arange(0, 33e-9, 1 / (2.6e9 * 40))
    with pytest.raises(ValueError, match="too short"):
        characterise.span_drift(t, np.sin(2 * np.pi * 2.6e9 * t), (15e-9, 30e-9))


@pytest.mark.parametrize("started, expected", [(0.0, -1e6), (1e-6, -3e6)])
def test_drift_slows_the_qvco_by_its_time_since_start(started, expected):
    p = parameters(drift_time=[0.0, 1e-6], drift_frequency=[-1e6, -3e6])
    base = parameters()
    phases = []
    for q in (base, p):
        state = plant.start_state(q, FREF, 4, 0.5, 0.5, 300e-12, started)
        controls = np.array([1, 1, 0, 0, 1, 4, 0], float)
        out_t, out_level = np.empty(lm.EVENTS), np.empty(lm.EVENTS)
        lm.cycle(state, q.scalars(FREF), controls, *q.arrays(), out_t, out_level)
        phases.append(state[lm.S_PHI])
    # the drift table holds at its ends, and rises by 2 MHz a microsecond between them
    slope = 0.0 if started >= 1e-6 else -2e12
    assert phases[1] - phases[0] == pytest.approx(expected / FREF + 0.5 * slope / FREF ** 2,
                                                   rel=1e-6)


@pytest.mark.parametrize("changes, message", [
    ({"edge_offset": [0.0, 0.0, 1e-10]}, "edge_offset must be at least two increasing"),
    ({"edge_charge": [0.0, 0.0]}, "edge_charge must have one value"),
    ({"drift_time": [1e-6, 0.0]}, "drift_time must be at least two increasing"),
    ({"drift_frequency": [0.0]}, "drift_frequency must have one value"),
])
def test_parameters_refuse_garbled_tables(changes, message):
    with pytest.raises(ValueError, match=message):
        parameters(**changes).check()


@pytest.mark.parametrize("offset, charge", [(100e-12, 400e-6 * 300e-12 - 380e-6 * 200e-12),
                                            (-100e-12, 400e-6 * 200e-12 - 380e-6 * 300e-12)])
def test_pulse_charge_widens_the_later_inputs_opposite(offset, charge):
    assert lm.pulse_charge(400e-6, 380e-6, 200e-12, offset) == pytest.approx(charge, rel=1e-12)
    both = lm.pulse_charge(400e-6, 380e-6, 200e-12, np.array([100e-12, -100e-12]))
    assert both[0] > both[1]


def test_qvco_curves_take_the_window_or_a_function_that_gives_it_late():
    # bands 50 MHz apart with 200 MHz/V, band 4 at 2.6 GHz at 0.45 V
    def tuning(runs):
        return [(2.6e9 + (band - 4) * 50e6 + (v - fit.MID) * 200e6, v, 1.0)
                for band, v in runs]

    asked = []

    def late():
        asked.append(True)
        return (0.44, 0.46)

    given = fit.qvco_curves(tuning, (0.44, 0.46))
    taken = fit.qvco_curves(tuning, late)
    assert asked
    assert given[1] == taken[1] and sorted(given[2]) == sorted(taken[2])
    # the window that the function gives is the one the band steps are read against
    wide = fit.qvco_curves(tuning, lambda: (0.30, 0.85))
    assert len(taken[2]) > len(wide[2])
