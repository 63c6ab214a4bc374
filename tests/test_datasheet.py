# ==============================================================================
# test_datasheet.py   datasheet tables from values.csv
# ==============================================================================

import pytest

from ampquadlo.runs import datasheet

HEADER = "row,where,value,unit\n"
UPPER = {"name": "spur", "figure": "pump.spur_dbc", "max": -42, "unit": "dBc"}
LOWER = {"name": "range_high", "figure": "tune.fmax_ghz", "min": 2.67, "unit": "GHz"}
BAND = {"name": "bandwidth", "figure": "model.bandwidth_mhz", "min": 1.4, "max": 2.6}


def write_csv(tmp_path, text):
    path = tmp_path / "values.csv"
    path.write_text(text)
    return path


# ------------------------------------------------------------------------------
# Values
# ------------------------------------------------------------------------------

def test_samples_gather_under_their_corner(tmp_path):
    path = write_csv(tmp_path, HEADER + "spur,tt sample 1,-78.3,dBc\nspur,tt sample 2,-80.1,dBc\n"
                     "spur,slow,-73.8,dBc\n")
    values = datasheet.read_values(path)
    assert values[("spur", "tt")] == [-78.3, -80.1]
    assert values[("spur", "slow")] == [-73.8]


def test_missing_file_fails(tmp_path):
    with pytest.raises(datasheet.DatasheetError):
        datasheet.read_values(tmp_path / "absent.csv")


@pytest.mark.parametrize("text", [
    "",
    "name,value\nspur,-78\n",
    HEADER + "spur,tt,minus,dBc\n",
    HEADER + "spur,,-78,dBc\n",
    HEADER + "spur,tt,nan,dBc\n",
    HEADER,
])
def test_garbled_file_fails(tmp_path, text):
    with pytest.raises(datasheet.DatasheetError):
        datasheet.read_values(write_csv(tmp_path, text))


# ------------------------------------------------------------------------------
# Worst value and its limit
# ------------------------------------------------------------------------------

@pytest.mark.parametrize("values", [[-78.3, -73.8], [-73.8, -78.3]])
def test_worst_under_a_maximum_is_the_largest(values):
    assert datasheet.worst(values, UPPER) == -73.8


@pytest.mark.parametrize("values", [[2.81, 2.71], [2.71, 2.81]])
def test_worst_over_a_minimum_is_the_smallest(values):
    assert datasheet.worst(values, LOWER) == 2.71


@pytest.mark.parametrize("values", [[1.73, 2.50], [2.50, 1.73]])
def test_worst_between_limits_is_the_nearer_edge(values):
    assert datasheet.worst(values, BAND) == 2.50


def test_unmet_value_is_marked():
    assert datasheet.value_text([31.91], {"name": "a", "figure": "loop.x", "max": 20}) == "31.91 (unmet)"
    assert datasheet.value_text([13.44], {"name": "a", "figure": "loop.x", "max": 20}) == "13.44"
    assert datasheet.value_text([2.66], LOWER) == "2.66 (unmet)"


def test_row_without_limit_fails():
    with pytest.raises(datasheet.DatasheetError):
        datasheet.margin(1.0, {"name": "x", "figure": "a.b"})


def test_limit_text():
    assert datasheet.limit_text(BAND) == "1.4 to 2.6"
    assert datasheet.limit_text(UPPER) == "<= -42 dBc"
    assert datasheet.limit_text(LOWER) == ">= 2.67 GHz"


# ------------------------------------------------------------------------------
# Figures from a bench's log
# ------------------------------------------------------------------------------

def test_figure_from_log(tmp_path):
    log = tmp_path / "command.log"
    log.write_text("cells = 812\npower_mw = 0.4213\n")
    assert datasheet.read_figure(log, "power_mw") == pytest.approx(0.4213)


@pytest.mark.parametrize("text", ["cells = 812\n", "power_mw = high\n",
                                  "power_mw = 0.4\npower_mw = 0.5\n"])
def test_missing_or_garbled_figure_fails(tmp_path, text):
    log = tmp_path / "command.log"
    log.write_text(text)
    with pytest.raises(datasheet.DatasheetError):
        datasheet.read_figure(log, "power_mw")


def test_rows_follow_their_includes():
    rows = list(datasheet.load_rows(datasheet.spice.ROOT / "signoff/ampquadlo.toml"))
    assert rows.index("range_low") < rows.index("held_band_drift")
    assert "pump_mismatch" in rows


# ------------------------------------------------------------------------------
# Rows with no value
# ------------------------------------------------------------------------------

def test_row_without_value_says_whether_it_is_pending():
    rows = {"spur": UPPER, "range_high": LOWER}
    values = {("range_high", "tt"): [2.80]}
    lines = datasheet.electrical(rows, values, {"spur": "the mode is not built yet"})
    assert lines[0][2:5] == ["pending", "", ""]
    assert lines[1][2] == "2.8"
    lines = datasheet.electrical(rows, values, {})
    assert lines[0][2] == "not run"
