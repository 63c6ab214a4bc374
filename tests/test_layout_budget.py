# ==============================================================================
# test_layout_budget.py   wire budgets of the drawn core
# ==============================================================================

import pathlib
import shutil
import subprocess
import sys

import pytest

ROOT = pathlib.Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "layout"))

import budget  # noqa: E402

LEF = """
LAYER Metal1
  TYPE ROUTING ;
  RESISTANCE RPERSQ 0.135 ;
  DCCURRENTDENSITY AVERAGE 1 ;
END Metal1

LAYER Via1
  TYPE CUT ;
  RESISTANCE 20 ;
  DCCURRENTDENSITY AVERAGE 0.4 ;
END Via1
"""
OTHERS = ["Metal2", "Metal3", "Metal4", "Metal5", "TopMetal1", "TopMetal2",
          "Via2", "Via3", "Via4", "TopVia1", "TopVia2"]


def lef(extra=""):
    text = LEF + extra
    for name in OTHERS:
        key = "RESISTANCE RPERSQ 0.1" if "Metal" in name else "RESISTANCE 2"
        text += f"\nLAYER {name}\n  {key} ;\n  DCCURRENTDENSITY AVERAGE 2 ;\nEND {name}\n"
    return text


# ------------------------------------------------------------------------------
# Kit values
# ------------------------------------------------------------------------------

def test_lef_values_by_layer():
    layers = budget.read_lef(lef())
    assert layers["Metal1"] == {"resistance": 0.135, "current_ma": 1.0}
    assert layers["Via1"] == {"resistance": 20.0, "current_ma": 0.4}


def test_lef_without_a_layer_fails():
    with pytest.raises(SystemExit, match="TopVia2"):
        budget.read_lef(lef().replace("LAYER TopVia2", "LAYER TopVia9").replace(
            "END TopVia2", "END TopVia9"))


def test_lef_without_a_current_limit_fails():
    with pytest.raises(SystemExit, match="Metal1"):
        budget.read_lef(lef().replace("  DCCURRENTDENSITY AVERAGE 1 ;\n", "", 1))


def test_kit_lef_is_read():
    layers = budget.kit()
    assert layers["TopMetal2"]["resistance"] < layers["TopMetal1"]["resistance"] < \
        layers["Metal2"]["resistance"]


# ------------------------------------------------------------------------------
# Ledger
# ------------------------------------------------------------------------------

def test_wire_resistance_and_limit():
    ledger = budget.Ledger(budget.read_lef(lef()))
    assert ledger.wire("strip", "Metal1", 10.0, 0.5, 0.4e-3) == pytest.approx(2.7)
    assert ledger.overloaded() == []
    ledger.wire("narrow", "Metal1", 10.0, 0.3, 0.4e-3)
    assert [item[0] for item in ledger.overloaded()] == ["narrow"]


def test_cuts_share_the_current():
    ledger = budget.Ledger(budget.read_lef(lef()))
    assert ledger.cuts("array", "Via1", 4, 1.6e-3) == pytest.approx(5.0)
    assert ledger.overloaded() == []
    ledger.cuts("few", "Via1", 3, 1.6e-3)
    assert [item[0] for item in ledger.overloaded()] == ["few"]


@pytest.mark.parametrize("length, width", [(1.0, 0.0), (-1.0, 1.0)])
def test_a_strip_without_size_fails(length, width):
    with pytest.raises(SystemExit):
        budget.Ledger(budget.read_lef(lef())).wire("bad", "Metal1", length, width)


def test_no_cut_fails():
    with pytest.raises(SystemExit):
        budget.Ledger(budget.read_lef(lef())).cuts("bad", "Via1", 0)


# ------------------------------------------------------------------------------
# Tapped line
# ------------------------------------------------------------------------------

def test_one_segment_carries_the_whole_current():
    assert budget.tapped_line([0.2], [1.0]) == pytest.approx(0.2)


def test_later_segments_count_by_the_square_of_what_still_flows():
    assert budget.tapped_line([1.0, 3.0], [0.5, 0.5]) == pytest.approx(1.0 + 0.75)
    assert budget.tapped_line([3.0, 1.0], [0.5, 0.5]) == pytest.approx(3.0 + 0.25)
    assert budget.tapped_line([1.0, 1.0], [0.9, 0.1]) < budget.tapped_line([1.0, 1.0], [0.1, 0.9])


@pytest.mark.parametrize("taps", [[0.5, 0.4], [1.2, -0.2], [0.5]])
def test_taps_that_do_not_add_up_fail(taps):
    with pytest.raises(ValueError):
        budget.tapped_line([1.0, 1.0], taps)


def test_distributed_drop_is_half_the_lumped():
    assert budget.distributed(2.0, 1e-3) == pytest.approx(1e-3)


# ------------------------------------------------------------------------------
# Drop network
# ------------------------------------------------------------------------------

def test_chain_drops_add_up():
    drops = budget.network([("pin", "a", 2.0), ("a", "b", 3.0)], {"a": 1e-3, "b": 2e-3}, "pin")
    assert drops["a"] == pytest.approx(2.0 * 3e-3)
    assert drops["b"] == pytest.approx(2.0 * 3e-3 + 3.0 * 2e-3)


def test_row_fed_from_both_ends_drops_least_in_the_middle_of_its_feeds():
    resistors = [("pin", "0", 1.0), ("0", "1", 1.0), ("1", "2", 1.0), ("2", "pin", 1.0)]
    drops = budget.network(resistors, {"1": 2e-3}, "pin")
    assert drops["1"] == pytest.approx(2e-3 * 1.0)
    one_end = budget.network(resistors[:3], {"1": 2e-3}, "pin")
    assert one_end["1"] == pytest.approx(2 * drops["1"])


@pytest.mark.parametrize("resistors, loads", [
    ([("pin", "a", 1.0), ("b", "c", 1.0)], {"c": 1e-3}),
    ([("pin", "a", 1.0)], {"z": 1e-3}),
    ([("pin", "a", 0.0)], {"a": 1e-3}),
])
def test_network_that_cannot_be_solved_fails(resistors, loads):
    with pytest.raises(ValueError):
        budget.network(resistors, loads, "pin")


@pytest.mark.parametrize("order", [1, -1])
def test_drop_limit_from_the_most_sensitive_corner(order):
    tail = dict(list({"tt": (5e-3, 0.025), "slow": (4e-3, 0.025)}.items())[::order])
    assert budget.drop_limit(tail, 0.02) == pytest.approx(0.02 * 4e-3 / 0.025)


def test_missing_tail_sensitivity_fails(tmp_path):
    path = tmp_path / "currents.json"
    path.write_text('{"devices": {"a": 1}, "pins": {"vdd": 1}}')
    with pytest.raises(SystemExit, match="sensitivity"):
        budget.read_tail(path)
    with pytest.raises(SystemExit, match="trim code"):
        budget.read_codes(path)
    path.write_text('{"tail": {"corners": {"tt": {"current_a": 5e-3, "loss_a_per_v": -0.02}}}}')
    with pytest.raises(SystemExit, match="tt"):
        budget.read_tail(path)


# ------------------------------------------------------------------------------
# The drawn core's budgets
# ------------------------------------------------------------------------------

def copy_of_layout(tmp_path):
    for folder in ("layout", "circuits"):
        shutil.copytree(ROOT / folder, tmp_path / folder)
    return tmp_path


def check(folder):
    return subprocess.run([sys.executable, "layout/qvco_core.py", "--check"], cwd=folder,
                          capture_output=True, text=True, timeout=300)


def test_drawn_core_holds_its_budgets(tmp_path):
    done = check(copy_of_layout(tmp_path))
    assert done.returncode == 0, done.stdout + done.stderr
    assert "tank wiring loss in the coil's loop" in done.stdout
    assert "0 over the kit's limit" in done.stdout
    assert "XMtail     farthest finger" in done.stdout
    assert "taps at trim code 31" in done.stdout


def patched_check(tmp_path, patch):
    folder = copy_of_layout(tmp_path)
    patched = subprocess.run(["patch", "-p1", "-i", str(ROOT / "tests" / "faults" / patch)],
                             cwd=folder, capture_output=True, text=True)
    assert patched.returncode == 0, patched.stdout + patched.stderr
    return check(folder)


def test_narrowed_tank_rail_fails_the_build(tmp_path):
    done = patched_check(tmp_path, "tank_rail_narrow.patch")
    assert done.returncode != 0
    assert "tank wiring's loss" in done.stdout + done.stderr


def test_narrowed_sci_bus_fails_the_build(tmp_path):
    done = patched_check(tmp_path, "sci_bus_narrow.patch")
    assert done.returncode != 0
    assert "sci line" in done.stdout + done.stderr


def test_missing_current_table_fails_the_build(tmp_path):
    folder = copy_of_layout(tmp_path)
    (folder / "layout" / "currents.json").unlink()
    done = check(folder)
    assert done.returncode != 0
    assert "currents.json" in done.stdout + done.stderr
