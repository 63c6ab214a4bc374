# ==============================================================================
# test_shared.py   one result for benches that need the same measurement
# ==============================================================================

import concurrent.futures
import threading
import time

import numpy as np
import pytest

from ampquadlo.runs import shared


def test_the_first_caller_computes_and_the_rest_read(tmp_path):
    calls = []

    def compute():
        calls.append(1)
        return {"gain": np.float64(3.5e-4), "bands": np.array([2, 3]), "band": np.int64(4)}

    first, here = shared.once(tmp_path, "fit_tt", "k1", compute)
    second, again = shared.once(tmp_path, "fit_tt", "k1", compute)
    assert (here, again) == (True, False)
    assert len(calls) == 1
    assert second == {"gain": 3.5e-4, "bands": [2, 3], "band": 4}
    assert first == second


def test_another_key_computes_again(tmp_path):
    shared.once(tmp_path, "fit_tt", "k1", lambda: {"value": 1})
    result, here = shared.once(tmp_path, "fit_tt", "k2", lambda: {"value": 2})
    assert here and result == {"value": 2}
    assert shared.once(tmp_path, "fit_tt", "k2", lambda: {"value": 3}) == ({"value": 2}, False)


def test_callers_side_by_side_compute_once(tmp_path):
    calls = []
    lock = threading.Lock()

    def compute():
        with lock:
            calls.append(1)
        time.sleep(0.2)
        return {"value": 7}

    with concurrent.futures.ThreadPoolExecutor(3) as pool:
        results = list(pool.map(lambda _: shared.once(tmp_path, "fit_fast", "k", compute),
                                range(3)))
    assert len(calls) == 1
    assert sorted(here for _, here in results) == [False, False, True]
    assert all(result == {"value": 7} for result, _ in results)


def test_a_failed_compute_leaves_nothing_stored(tmp_path):
    def broken():
        raise RuntimeError("run failed")

    with pytest.raises(RuntimeError, match="run failed"):
        shared.once(tmp_path, "fit_tt", "k", broken)
    assert shared.once(tmp_path, "fit_tt", "k", lambda: {"value": 1}) == ({"value": 1}, True)


@pytest.mark.parametrize("text, message", [
    ('{"key": "k", "resu', "cannot be read"),
    ('{"key": "k"}', "holds no key and result"),
    ("[1, 2]", "holds no key and result"),
])
def test_a_garbled_store_fails(tmp_path, text, message):
    (tmp_path / "fit_tt.json").write_text(text)
    with pytest.raises(ValueError, match=message):
        shared.once(tmp_path, "fit_tt", "k", lambda: {"value": 1})


def test_an_unstorable_result_fails(tmp_path):
    with pytest.raises(TypeError, match="object cannot be stored"):
        shared.once(tmp_path, "fit_tt", "k", lambda: {"value": object()})


def test_the_digest_follows_the_corner_and_the_cells(tmp_path):
    class Env:
        corner, vdd = "tt", 1.2
        header = tmp_path / "header.spice"
        netlist = tmp_path / "cells.spice"

    Env.header.write_text(".lib tt\n")
    Env.netlist.write_text(".subckt a\n.ends\n")
    first = shared.digest(Env)
    assert shared.digest(Env) == first
    # the comment that names the bench is not part of the cells
    Env.netlist.write_text("* The cells of bench loop\n.subckt a\n.ends\n")
    assert shared.digest(Env) == first
    Env.netlist.write_text(".subckt a x\n.ends\n")
    changed = shared.digest(Env)
    assert changed != first
    Env.corner = "slow"
    assert shared.digest(Env) != changed
