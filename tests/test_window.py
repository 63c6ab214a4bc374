# ==============================================================================
# test_window.py   window comparators' trip points, spread and trip record
# ==============================================================================

import json

import numpy as np
import pytest

from ampquadlo.measurement import characterise, window

VDD = 1.2
PERIOD = 1 / 81.25e6
DELAY = 0.8e-9
STEP = 0.5e-3


def comparator(trip, start, step=STEP, periods=40, delay=DELAY, kick=2e-3, inverted=False,
               points=1000):
    """A comparator that resolves while the clock is low: the input steps by step a period
    with a zero-mean kick on top, and at each falling edge the output, delay later, goes
    high when the period's mean lies past trip (above for a rising input, below for a
    falling one) and holds until the next falling edge."""
    t = np.arange(periods * points + 1) * PERIOD / points
    phase = (t / PERIOD) % 1
    clock = np.where(phase < 0.5, VDD, 0.0)
    ramp = start + step * t / PERIOD
    signal = ramp + kick * np.sin(2 * np.pi * t / PERIOD)
    output = np.zeros_like(t)
    state = False
    for k in range(periods):
        fall = (k + 0.5) * PERIOD
        mean = start + step * (k + 0.5)
        state = (mean > trip) if step > 0 else (mean < trip)
        output[t >= fall + delay] = VDD * (state != inverted)
    return t, clock, signal, output


def trip_of(t, clock, signal, output, before=False):
    found = window.decisions(t, clock, output, VDD)
    levels = window.period_means(t, signal, found.opens, found.closes)
    trip, index = window.trip_point(levels, found.states, before)
    return trip, found.delays[index]


# ------------------------------------------------------------------------------
# Trip point and clock-to-output
# ------------------------------------------------------------------------------

@pytest.mark.parametrize("trip", [0.57212, 0.57848])
def test_trip_of_a_rising_input(trip):
    found, delay = trip_of(*comparator(trip, start=0.562))
    assert found == pytest.approx(trip, abs=STEP / 2 + 1e-6)
    assert delay == pytest.approx(DELAY, abs=25e-12)


@pytest.mark.parametrize("trip", [0.29871, 0.28805])
def test_trip_of_a_falling_input(trip):
    found, delay = trip_of(*comparator(trip, start=0.305, step=-STEP))
    assert found == pytest.approx(trip, abs=STEP / 2 + 1e-6)
    assert delay == pytest.approx(DELAY, abs=25e-12)


def test_trip_reads_the_period_mean_not_the_kicked_input():
    t, clock, signal, output = comparator(0.5723, start=0.562, kick=20e-3)
    found, _ = trip_of(t, clock, signal, output)
    assert found == pytest.approx(0.5723, abs=STEP / 2 + 1e-6)


def test_delay_counts_from_the_falling_edge():
    _, delay = trip_of(*comparator(0.5723, start=0.562, delay=2.5e-9))
    assert delay == pytest.approx(2.5e-9, abs=25e-12)


def test_inverted_output_fails():
    with pytest.raises(ValueError, match="first decision"):
        trip_of(*comparator(0.5723, start=0.562, inverted=True))


@pytest.mark.parametrize("trip", [0.55, 0.70])
def test_trip_outside_the_ramp_fails(trip):
    with pytest.raises(ValueError):
        trip_of(*comparator(trip, start=0.562))


def test_two_changes_fail():
    t, clock, signal, output = comparator(0.5723, start=0.562)
    output[t > 30 * PERIOD] = 0.0
    with pytest.raises(ValueError, match="changes 2 times"):
        trip_of(t, clock, signal, output)


def test_levels_that_turn_back_fail():
    levels = [0.570, 0.571, 0.5705, 0.572]
    with pytest.raises(ValueError, match="one way"):
        window.trip_point(levels, [False, False, True, True], before=False)


def test_garbled_record_fails():
    t, clock, signal, output = comparator(0.5723, start=0.562)
    with pytest.raises(ValueError):
        window.decisions(t[:-5], clock, output, VDD)
    with pytest.raises(ValueError, match="two at least"):
        window.decisions(t[:1500], clock[:1500], output[:1500], VDD)
    output[100] = np.nan
    with pytest.raises(ValueError, match="NaN"):
        window.decisions(t, clock, output, VDD)


# ------------------------------------------------------------------------------
# Spread
# ------------------------------------------------------------------------------

@pytest.mark.parametrize("values", [[1.0, 2.0, 3.0, 6.0], [6.0, 3.0, 2.0, 1.0]])
def test_spread_of_known_samples(values):
    mean, sigma = window.spread(values)
    assert mean == pytest.approx(3.0)
    assert sigma == pytest.approx(np.sqrt(14 / 3))


@pytest.mark.parametrize("values", [[], [1.0], [1.0, float("nan")]])
def test_spread_refuses_too_few_or_garbled_samples(values):
    with pytest.raises(ValueError):
        window.spread(values)


# ------------------------------------------------------------------------------
# Window with the allowance
# ------------------------------------------------------------------------------

@pytest.mark.parametrize("sigma_low, sigma_high", [(1e-3, 2e-3), (2e-3, 1e-3)])
def test_allowance_moves_each_edge_by_its_own_sigma(sigma_low, sigma_high):
    edges = characterise.Window(low=0.30, high=0.60, sigma_low=sigma_low, sigma_high=sigma_high)
    low, high = edges
    assert (low, high) == (0.30, 0.60)
    assert edges.inward(3) == pytest.approx((0.30 + 3 * sigma_low, 0.60 - 3 * sigma_high))
    assert edges.outward(3) == pytest.approx((0.30 - 3 * sigma_low, 0.60 + 3 * sigma_high))


def test_allowance_that_closes_the_window_fails():
    edges = characterise.Window(low=0.30, high=0.31, sigma_low=2e-3, sigma_high=2e-3)
    with pytest.raises(ValueError, match="closes"):
        edges.inward(3)


# ------------------------------------------------------------------------------
# Sample logs and trip record
# ------------------------------------------------------------------------------

def sample_folder(root, corner, offsets, skip=None):
    """A signoff sim output folder with one window bench log a sample."""
    for seed, (low, high) in enumerate(offsets, start=1):
        folder = root / "spec" / "window" / f"{corner}_sample_{seed}"
        folder.mkdir(parents=True)
        figures = {"seed": seed, "tap_low_v": 0.3, "trip_low_v": 0.3 + low * 1e-3,
                   "offset_low_mv": low, "tap_high_v": 0.6, "trip_high_v": 0.6 + high * 1e-3,
                   "offset_high_mv": high}
        figures.pop(skip, None)
        (folder / "command.log").write_text(
            "".join(f"{name} = {value}\n" for name, value in figures.items()))
    return root


def offsets(count=16):
    low = np.linspace(-1.5, 1.5, count)
    return list(zip(low, 4 * low + 0.5))


def test_record_holds_each_comparator_spread(tmp_path):
    folder = sample_folder(tmp_path / "slow", "slow", offsets())
    table = window.write_record([folder], tmp_path / "record.json")
    entry = table["corners"]["slow"]
    _, sigma = window.spread(np.linspace(-1.5, 1.5, 16))
    assert entry["samples"] == 16 and entry["seeds"] == list(range(1, 17))
    assert entry["low"]["offset_sigma_mv"] == pytest.approx(sigma, abs=1e-3)
    assert entry["high"]["offset_sigma_mv"] == pytest.approx(4 * sigma, abs=1e-3)
    assert entry["high"]["offset_mean_mv"] == pytest.approx(0.5, abs=1e-3)
    assert entry["low"]["offset_mean_mv"] == pytest.approx(0.0, abs=1e-3)
    assert json.loads((tmp_path / "record.json").read_text())["generated_by"].startswith(
        "generated by")

    found = window.trip_sigma("slow", tmp_path / "record.json")
    assert found["low"] == pytest.approx(sigma * 1e-3, rel=1e-3)
    assert found["high"] == pytest.approx(4 * sigma * 1e-3, rel=1e-3)


def test_record_reader_fails_on_a_missing_corner(tmp_path):
    window.write_record([sample_folder(tmp_path / "slow", "slow", offsets())],
                        tmp_path / "record.json")
    with pytest.raises(ValueError, match="no corner 'fast'"):
        window.trip_sigma("fast", tmp_path / "record.json")


def test_record_reader_fails_on_a_missing_or_garbled_file(tmp_path):
    with pytest.raises(ValueError, match="does not exist"):
        window.trip_sigma("slow", tmp_path / "none.json")
    (tmp_path / "bad.json").write_text("{\"corners\": ")
    with pytest.raises(ValueError, match="not JSON"):
        window.trip_sigma("slow", tmp_path / "bad.json")


def test_record_reader_fails_on_another_circuit(tmp_path):
    window.write_record([sample_folder(tmp_path / "slow", "slow", offsets())],
                        tmp_path / "record.json")
    table = json.loads((tmp_path / "record.json").read_text())
    table["circuit_sha256"] = "0" * 64
    (tmp_path / "record.json").write_text(json.dumps(table))
    with pytest.raises(ValueError, match="another"):
        window.trip_sigma("slow", tmp_path / "record.json")


def test_record_reader_fails_on_a_missing_side(tmp_path):
    window.write_record([sample_folder(tmp_path / "slow", "slow", offsets())],
                        tmp_path / "record.json")
    table = json.loads((tmp_path / "record.json").read_text())
    del table["corners"]["slow"]["high"]
    (tmp_path / "record.json").write_text(json.dumps(table))
    with pytest.raises(ValueError, match="high comparator"):
        window.trip_sigma("slow", tmp_path / "record.json")


def test_too_few_samples_fail(tmp_path):
    folder = sample_folder(tmp_path / "slow", "slow", offsets(8))
    with pytest.raises(ValueError, match="16 at least"):
        window.write_record([folder], tmp_path / "record.json")


def test_a_sample_without_its_figure_fails(tmp_path):
    folder = sample_folder(tmp_path / "slow", "slow", offsets(), skip="offset_high_mv")
    with pytest.raises(ValueError, match="offset_high_mv"):
        window.write_record([folder], tmp_path / "record.json")


def test_a_folder_without_samples_fails(tmp_path):
    with pytest.raises(ValueError, match="no sample"):
        window.write_record([tmp_path], tmp_path / "record.json")


def test_periods_between_leave_out_the_hold():
    t, clock, signal, output = comparator(0.5723, start=0.562)
    found = window.decisions(t, clock, output, VDD).between(4.9 * PERIOD, 30.1 * PERIOD)
    assert found.opens[0] == pytest.approx(5 * PERIOD, abs=PERIOD / 100)
    assert found.closes[-1] == pytest.approx(30 * PERIOD, abs=PERIOD / 100)
    assert found.states.size == found.delays.size == 25
    with pytest.raises(ValueError, match="fewer than two"):
        window.decisions(t, clock, output, VDD).between(5 * PERIOD, 6.5 * PERIOD)
