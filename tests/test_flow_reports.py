# ==============================================================================
# test_flow_reports.py   flow clocks and report figures
# ==============================================================================

import json

import pytest

from ampquadlo.runs import flow


# ------------------------------------------------------------------------------
# Divider clock record
# ------------------------------------------------------------------------------

VALUES = """row,where,value,unit,netlist
range_low,fast,2.48149,GHz,schematic
range_high,tt,2.81032,GHz,schematic
range_high,slow,2.70656,GHz,schematic
range_high,fast,2.9183,GHz,schematic
band_overlap,fast,36.15,MHz,schematic
"""


def test_record_takes_range_high_at_fast(tmp_path):
    values = tmp_path / "values.csv"
    values.write_text(VALUES)
    record = flow.record_from_values(values, "run")
    assert record["fmax_ghz"] == 2.9183
    assert record["divide"] == 32
    assert record["divided_mhz"] == pytest.approx(91.19687)
    assert record["generator"] == flow.GENERATOR

    path = tmp_path / "div_clock.json"
    path.write_text(json.dumps(record))
    assert flow.read_record(path)["fmax_ghz"] == 2.9183


@pytest.mark.parametrize("text", [
    "",
    VALUES.replace("range_high,fast", "range_high,ff"),
    VALUES + "range_high,fast,2.95,GHz,schematic\n",
    VALUES.replace("2.9183,GHz", "nan,GHz"),
    VALUES.replace("2.9183,GHz", "2918.3,MHz"),
    VALUES.replace("2.9183,GHz", ",GHz"),
])
def test_record_missing_or_garbled(tmp_path, text):
    values = tmp_path / "values.csv"
    values.write_text(text)
    with pytest.raises(flow.FlowError):
        flow.record_from_values(values, "run")


def test_record_file_missing(tmp_path):
    with pytest.raises(flow.FlowError):
        flow.record_from_values(tmp_path / "values.csv", "run")
    with pytest.raises(flow.FlowError):
        flow.read_record(tmp_path / "div_clock.json")
    (tmp_path / "div_clock.json").write_text('{"fmax_ghz": 2.9, "divide": 16}')
    with pytest.raises(flow.FlowError):
        flow.read_record(tmp_path / "div_clock.json")


def test_periods():
    assert flow.reference_period_ns(0) == pytest.approx(12.0482, abs=1e-4)
    assert flow.reference_period_ns(0.10) == pytest.approx(10.9529, abs=1e-4)
    assert flow.divider_period_ns({"fmax_ghz": 2.9183}, 0) == pytest.approx(10.9653, abs=1e-4)
    assert flow.divider_period_ns({"fmax_ghz": 2.9183}, 0.10) == pytest.approx(9.9685, abs=1e-4)


# ------------------------------------------------------------------------------
# Route violations
# ------------------------------------------------------------------------------

ROUTE_LOG = """[INFO DRT-0195] Start 0th optimization iteration.
[INFO DRT-0199]   Number of violations = 475.
[INFO DRT-0195] Start 1st optimization iteration.
[INFO DRT-0199]   Number of violations = 108.
[INFO DRT-0195] Start 2nd optimization iteration.
[INFO DRT-0199]   Number of violations = {last}.
[INFO DRT-0198] Complete detail routing.
"""


def test_route_violations_last_count(tmp_path):
    log = tmp_path / "5_2_route.log"
    log.write_text(ROUTE_LOG.format(last=0))
    assert flow.route_violations(log) == 0
    log.write_text(ROUTE_LOG.format(last=3))
    assert flow.route_violations(log) == 3


def test_route_violations_missing_or_garbled(tmp_path):
    log = tmp_path / "5_2_route.log"
    with pytest.raises(flow.FlowError):
        flow.route_violations(log)
    log.write_text("[INFO DRT-0198] Complete detail routing.\n")
    with pytest.raises(flow.FlowError):
        flow.route_violations(log)


# ------------------------------------------------------------------------------
# Slack
# ------------------------------------------------------------------------------

PATH = """Startpoint: u_sync.stage2[4]$_DFF_NN0_
            (falling edge-triggered flip-flop clocked by ref)
Endpoint: u_window.count[7]$_DFFE_PN0P_
          (rising edge-triggered flip-flop clocked by ref)
Path Group: {group}
Path Type: max

   Delay     Time   Description
---------------------------------------------------------
             10.9529   data required time
             -9.4120   data arrival time
---------------------------------------------------------
{slack:>12}   slack ({state})

"""


def report(tmp_path, *paths):
    path = tmp_path / "setup.rpt"
    path.write_text("".join(PATH.format(group=group, slack=slack, state=state)
                            for group, slack, state in paths))
    return path


def test_worst_slack_of_unequal_paths(tmp_path):
    first = ("ref", "1.5409", "MET")
    second = ("div", "0.1302", "MET")
    assert flow.worst_slack(report(tmp_path, first, second)) == pytest.approx(0.1302)
    assert flow.worst_slack(report(tmp_path, second, first)) == pytest.approx(0.1302)


def test_worst_slack_negative(tmp_path):
    met = ("ref", "0.2500", "MET")
    violated = ("div", "-0.0410", "VIOLATED")
    assert flow.worst_slack(report(tmp_path, met, violated)) == pytest.approx(-0.041)
    assert flow.worst_slack(report(tmp_path, violated, met)) == pytest.approx(-0.041)


@pytest.mark.parametrize("paths", [
    [("ref", "-0.2000", "MET")],
    [("ref", "0.2000", "VIOLATED")],
    [("ref", "0.2.5", "MET")],
    [("ref", "INF", "MET")],
])
def test_worst_slack_garbled(tmp_path, paths):
    with pytest.raises(flow.FlowError):
        flow.worst_slack(report(tmp_path, *paths))


def test_worst_slack_missing(tmp_path):
    with pytest.raises(flow.FlowError):
        flow.worst_slack(tmp_path / "setup.rpt")
    (tmp_path / "setup.rpt").write_text("No paths found.\n")
    with pytest.raises(flow.FlowError):
        flow.worst_slack(tmp_path / "setup.rpt")


def test_listed_problems(tmp_path):
    path = tmp_path / "check_setup.rpt"
    with pytest.raises(flow.FlowError):
        flow.listed_problems(path)
    path.write_text("\n")
    assert flow.listed_problems(path) == []
    path.write_text("Warning: There is 1 unclocked register/latch pin.\n  u_sync.stage1[0]/CLK\n")
    assert len(flow.listed_problems(path)) == 2


# ------------------------------------------------------------------------------
# Power
# ------------------------------------------------------------------------------

POWER = """Group                  Internal  Switching    Leakage      Total
                          Power      Power      Power      Power (Watts)
----------------------------------------------------------------
Sequential             1.20e-04   2.00e-05   3.00e-08   1.40e-04  56.0%
Combinational          4.00e-05   5.00e-05   2.00e-08   9.00e-05  36.0%
Clock                  1.00e-05   1.00e-05   0.00e+00   2.00e-05   8.0%
Macro                  0.00e+00   0.00e+00   0.00e+00   0.00e+00   0.0%
Pad                    0.00e+00   0.00e+00   0.00e+00   0.00e+00   0.0%
----------------------------------------------------------------
Total                  {internal}   8.00e-05   5.00e-08   {total}  100.0%
                          68.0%      32.0%       0.0%
"""


def test_power_total(tmp_path):
    path = tmp_path / "power.rpt"
    path.write_text(POWER.format(internal="1.70e-04", total="2.50e-04"))
    assert flow.power_mw(path) == pytest.approx(0.25)


@pytest.mark.parametrize("text", [
    "",
    POWER.format(internal="1.70e-04", total="-"),
    POWER.format(internal="1.70e-04", total="0.00e+00"),
    POWER.format(internal="1.70e-04", total="2.50e-04").replace("Total  ", "Sum  "),
    POWER.format(internal="1.70e-04", total="2.50e-04") * 2,
])
def test_power_missing_or_garbled(tmp_path, text):
    path = tmp_path / "power.rpt"
    path.write_text(text)
    with pytest.raises(flow.FlowError):
        flow.power_mw(path)
    with pytest.raises(flow.FlowError):
        flow.power_mw(tmp_path / "absent.rpt")


# ------------------------------------------------------------------------------
# Size
# ------------------------------------------------------------------------------

def test_design_size(tmp_path):
    path = tmp_path / "5_1_grt.json"
    path.write_text(json.dumps({"globalroute__design__instance__count__stdcell": 1503,
                                "globalroute__design__instance__area__stdcell": 22908.6}))
    assert flow.design_size(path, "globalroute") == {"cells": 1503, "area_um2": 22908.6}
    with pytest.raises(flow.FlowError):
        flow.design_size(path, "finish")
    path.write_text("{")
    with pytest.raises(flow.FlowError):
        flow.design_size(path, "globalroute")
    with pytest.raises(flow.FlowError):
        flow.design_size(tmp_path / "absent.json", "globalroute")
