# ==============================================================================
# test_resistance.py   budgets beside the resistance extraction
# ==============================================================================

import sys

import pytest

from ampquadlo.runs import spice

sys.path.insert(0, str(spice.ROOT / "benches"))

import resistance  # noqa: E402

BUDGETS = {"tank_loss_ohm": 0.3, "tank_loss_budget_ohm": 0.318, "drop_limit_v": 0.004,
           "tail": {"xtanki": {"drop_v": 0.003, "current_a": 0.006}}}


def held(drop, tail=3.0, port=-4.0, swing=0.5):
    return {"tail_i_ma": tail, "tail_q_ma": tail, "tail_drop_i_mv": drop, "port_re_ohm": port,
            "swing_i_v": swing}


def records(drop):
    found = {}
    for corner in ("tt",):
        found[corner, "rc"] = {"runs": {f"b{band}_held": held(drop, port=-3.5, swing=0.45)
                                        for band in resistance.BANDS}}
        found[corner, "c"] = {"runs": {f"b{band}_held": held(0.0) for band in resistance.BANDS}}
    return found


def test_drop_budget_scaled_to_the_run_and_read_beside_it():
    rows, failures = resistance.comparison(records(1.6), {}, BUDGETS, ["tt"])
    assert failures == []
    assert rows[0]["drop_budget_mv"] == pytest.approx(1.5)
    assert rows[0]["drop_rc_mv"] == pytest.approx(1.6)
    assert rows[0]["port_loss_ohm"] == pytest.approx(0.5)
    assert rows[0]["swing_i_v_rc"] == pytest.approx(0.45)


@pytest.mark.parametrize("drop", [0.9, 2.2])
def test_drop_far_from_the_budget_fails_either_way(drop):
    _, failures = resistance.comparison(records(drop), {}, BUDGETS, ["tt"])
    assert len(failures) == len(resistance.BANDS)


def test_missing_run_fails():
    _, failures = resistance.comparison({}, {}, BUDGETS, ["tt"])
    assert len(failures) == len(resistance.BANDS)


def test_tables_need_the_core_bench():
    rows, _ = resistance.comparison(records(1.6), {}, BUDGETS, ["tt"])
    record = {"command": "benches/resistance.py", "budgets": BUDGETS, "comparison": rows,
              "symmetry": []}
    with pytest.raises(SystemExit):
        resistance.tables(record)
    record["symmetry"] = [{"corner": "tt", "netlist": "rc", "band": 5,
                           "iq_error_signed_deg": -0.25}]
    text = resistance.tables(record)
    assert "1.50 / 1.60" in text and "-0.2500" in text and "0.900" in text
