# ==============================================================================
# test_comparator_delay.py   comparator clock-to-output and its record
# ==============================================================================

import copy
import json
import math
import pathlib
import sys

import numpy as np
import pytest

from ampquadlo.runs import comparator_delay as delay
from ampquadlo.runs import flow

ROOT = pathlib.Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT / "flow"))

import run_flow  # noqa: E402

VDD = 1.2
PERIOD = 10e-9


# ------------------------------------------------------------------------------
# Synthetic waveforms
# ------------------------------------------------------------------------------

def ramp(time, at, rising, edge=100e-12):
    """0 to VDD (or back) in a linear edge centred at at."""
    shape = np.clip((time - at) / edge + 0.5, 0.0, 1.0)
    return VDD * (shape if rising else 1 - shape)


def clock(time, cycles=8, start=1e-9):
    wave = np.zeros_like(time)
    for cycle in range(cycles):
        rise = start + cycle * PERIOD
        wave += ramp(time, rise, True) - ramp(time, rise + PERIOD / 2, True)
    return wave


def toggling(time, firing, lag):
    """An output that changes state lag after every firing time."""
    wave = np.zeros_like(time)
    for index, at in enumerate(firing):
        step = ramp(time, at + lag, True)
        wave += step if index % 2 == 0 else -step
    return wave


TIME = np.arange(0.0, 82e-9, 5e-12)
RISES = 1e-9 + PERIOD * np.arange(8)
FALLS = RISES + PERIOD / 2


# ------------------------------------------------------------------------------
# Delays
# ------------------------------------------------------------------------------

def test_rise_fired_delay():
    found = delay.decision_delays(TIME, clock(TIME), toggling(TIME, RISES, 1.7e-9), VDD, "rise")
    assert found.size >= 4
    assert found == pytest.approx(1.7e-9, abs=2e-12)


def test_fall_fired_delay():
    found = delay.decision_delays(TIME, clock(TIME), toggling(TIME, FALLS, 0.8e-9), VDD, "fall")
    assert found.size >= 4
    assert found == pytest.approx(0.8e-9, abs=2e-12)


def test_first_decisions_skipped():
    lags = [3e-9, 3e-9, 1.2e-9, 1.2e-9, 1.2e-9, 1.2e-9, 1.2e-9, 1.2e-9]
    output = sum((ramp(TIME, at + lag, True) * (1 if index % 2 == 0 else -1)
                  for index, (at, lag) in enumerate(zip(RISES, lags))), np.zeros_like(TIME))
    assert delay.decision_delays(TIME, clock(TIME), output, VDD, "rise") == pytest.approx(1.2e-9, abs=2e-12)


def test_swapped_edge_fails():
    # an output that moves after the rising edge is not fired by the falling one, and back
    with pytest.raises(delay.DelayError):
        delay.decision_delays(TIME, clock(TIME), toggling(TIME, RISES, 1.7e-9), VDD, "fall")
    with pytest.raises(delay.DelayError):
        delay.decision_delays(TIME, clock(TIME), toggling(TIME, FALLS, 0.8e-9), VDD, "rise")


def test_inverted_clock_fails():
    with pytest.raises(delay.DelayError):
        delay.decision_delays(TIME, VDD - clock(TIME), toggling(TIME, RISES, 1.7e-9), VDD, "rise")


@pytest.mark.parametrize("case", ["still", "nan", "backwards", "short", "lengths", "edge", "supply"])
def test_missing_or_garbled_waveforms(case):
    time, wave, output = TIME.copy(), clock(TIME), toggling(TIME, RISES, 1.7e-9)
    edge, vdd = "rise", VDD
    if case == "still":
        output = np.zeros_like(TIME)
    elif case == "nan":
        output[len(output) // 2] = math.nan
    elif case == "backwards":
        time[100] = time[99]
    elif case == "short":
        time, wave, output = time[:2000], wave[:2000], output[:2000]
    elif case == "lengths":
        output = output[:-1]
    elif case == "edge":
        edge = "rising"
    elif case == "supply":
        vdd = 0.0
    with pytest.raises(delay.DelayError):
        delay.decision_delays(time, wave, output, vdd, edge)


# ------------------------------------------------------------------------------
# Record
# ------------------------------------------------------------------------------

def synthetic_record(tmp_path):
    results = {}
    for schematic in ("mon_comp", "vt_preset"):
        for corner, scale in (("slow", 2.0), ("fast", 1.0)):
            found = {}
            for comparator in delay.COMPARATORS:
                if comparator.schematic == schematic:
                    found[comparator.port] = {"small": np.array([1.0e-9, 1.1e-9]) * scale,
                                              "large": np.array([0.5e-9, 0.4e-9]) * scale}
            results[(schematic, corner)] = found
    folders = {job: delay.WORK / f"{job[0]}_{job[1]}" for job in results}
    record = delay.record_from_runs(results, folders, "abc1234")
    path = tmp_path / "comparator_delay.json"
    path.write_text(json.dumps(record))
    return record, path


def test_record_round_trip(tmp_path):
    record, path = synthetic_record(tmp_path)
    read = delay.read(path)
    assert read["generator"] == delay.GENERATOR
    assert read["ports"]["comp_out"]["slow"] == {"longest_ns": 2.2, "shortest_ns": 0.8}
    assert delay.input_delays(read) == {"comp_out": ("rise", 2.2, 0.4),
                                        "vt_low":   ("fall", 2.2, 0.4),
                                        "vt_high":  ("fall", 2.2, 0.4)}
    assert delay.sdc_list(read) == ("comp_out rise 2.2000 0.4000 vt_low fall 2.2000 0.4000 "
                                    "vt_high fall 2.2000 0.4000")
    assert {run["schematic"] for run in read["runs"]} == {"circuits/mon_comp.spice",
                                                          "circuits/vt_preset.spice"}
    assert delay.stale(read) == []


def garble(record, case):
    record = copy.deepcopy(record)
    if case == "port":
        del record["ports"]["vt_high"]
    elif case == "edge":
        record["ports"]["comp_out"]["edge"] = "fall"
    elif case == "corner":
        del record["ports"]["vt_low"]["fast"]
    elif case == "order":
        record["ports"]["vt_low"]["slow"]["shortest_ns"] = 5.0
    elif case == "nan":
        record["ports"]["comp_out"]["fast"]["longest_ns"] = "nan"
    elif case == "zero":
        record["ports"]["comp_out"]["fast"]["shortest_ns"] = 0.0
    elif case == "runs":
        record["runs"] = []
    elif case == "generator":
        del record["generator"]
    return record


@pytest.mark.parametrize("case", ["port", "edge", "corner", "order", "nan", "zero", "runs",
                                  "generator"])
def test_record_garbled(tmp_path, case):
    record, path = synthetic_record(tmp_path)
    path.write_text(json.dumps(garble(record, case)))
    with pytest.raises(delay.DelayError):
        delay.read(path)


def test_record_missing_or_unreadable(tmp_path):
    with pytest.raises(delay.DelayError):
        delay.read(tmp_path / "none.json")
    (tmp_path / "cut.json").write_text('{"generator": "x", "ports": {')
    with pytest.raises(delay.DelayError):
        delay.read(tmp_path / "cut.json")


def test_stale_schematic(tmp_path):
    record, _ = synthetic_record(tmp_path)
    record["runs"][0]["sha256"] = "0" * 64
    assert delay.stale(record) == [record["runs"][0]["schematic"]]


# ------------------------------------------------------------------------------
# Committed record and the flow
# ------------------------------------------------------------------------------

def test_committed_record_current():
    record = delay.read()
    assert delay.stale(record) == []
    assert {(run["schematic"], run["corner"]) for run in record["runs"]} == {
        (f"circuits/{schematic}.spice", corner)
        for schematic in ("mon_comp", "vt_preset") for corner in delay.CORNERS}


def test_committed_delays_fit_half_a_period():
    # each comparator is captured on the edge opposite the one that fires it
    half = flow.reference_period_ns() / 2
    for edge, longest, shortest in delay.input_delays(delay.read()).values():
        assert 0 < shortest <= longest < half


def test_flow_environment(tmp_path):
    environment = run_flow.delay_environment()
    assert environment["COMPARATOR_DELAYS"].split()[:2] == ["comp_out", "rise"]
    with pytest.raises(flow.FlowError):
        run_flow.delay_environment(tmp_path / "none.json")
    record, path = synthetic_record(tmp_path)
    record["runs"][0]["sha256"] = "0" * 64
    path.write_text(json.dumps(record))
    with pytest.raises(flow.FlowError):
        run_flow.delay_environment(path)


def test_deck_holds_each_comparator():
    text, outputs = delay.deck("vt_preset", "slow")
    used = {line.split()[-1] for line in text.splitlines() if line.startswith("X_")}
    assert used == {"vtp_comp_n", "vtp_comp_p"}
    assert set(outputs) == {(port, size) for port in ("vt_low", "vt_high")
                            for size in delay.OVERDRIVES}
    text, outputs = delay.deck("mon_comp", "fast")
    assert set(outputs) == {("comp_out", size) for size in delay.OVERDRIVES}
    with pytest.raises(delay.DelayError):
        delay.deck("pfd", "slow")
