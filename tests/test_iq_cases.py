# ==============================================================================
# test_iq_cases.py   injected mismatches of the compensation cases
# ==============================================================================

import importlib.util
import pathlib

import pytest

from ampquadlo.runs import bench, spice

SPEC = importlib.util.spec_from_file_location("iq", spice.ROOT / "benches" / "iq.py")
iq = importlib.util.module_from_spec(SPEC)
SPEC.loader.exec_module(iq)

TAIL = "XMtail   sx   pb   vdd  vdd  sg13_lv_pmos  w=480u  l=0.5u   ng=80\n"
TANK = "Xtankq   vdd vss qp qn gqp gqn scq vtune pb pt pbc  qvco_tank\n"


def core(tmp_path, monkeypatch, text):
    (tmp_path / "circuits").mkdir()
    (tmp_path / "circuits" / "qvco_core.spice").write_text(text)
    monkeypatch.setattr(iq.spice, "ROOT", tmp_path)


HIERARCHICAL = ".subckt qvco_core vdd vss\n" + TANK + ".ends qvco_core\n"
FLAT = (".subckt qvco_core vdd vss\n"
        "X3 vdd pb xtankq_sx vdd sg13_lv_pmos w=480u l=0.5u ng=80\n"
        ".ends qvco_core\n")


def environment(netlist=None):
    path = pathlib.Path("unused.spice")
    return bench.Environment(header=path, netlist=netlist or path, folder=path, corner="tt",
                             vdd=1.2)


def handed(tmp_path, text):
    path = tmp_path / "cells.spice"
    path.write_text("* the cells of bench iq\n" + text)
    return path


@pytest.mark.parametrize("text, node", [(HIERARCHICAL, "xqvco.xtankq.sx"),
                                        (FLAT, "xqvco.xtankq_sx")])
def test_core_tail_node_follows_the_netlist(tmp_path, text, node):
    assert iq.core_tail_node(handed(tmp_path, text)) == node


@pytest.mark.parametrize("text", ["", FLAT.replace("xtankq_sx", "xtanki_sx"),
                                  FLAT.replace("xtankq_sx", "xtankq_sxa"),
                                  FLAT.replace("qvco_core", "qvco_tank")])
def test_core_tail_node_refuses_a_netlist_without_the_tail(tmp_path, text):
    with pytest.raises(spice.SimulationError):
        iq.core_tail_node(handed(tmp_path, text))


def test_core_tail_finger_of_the_netlist():
    width, length = iq.core_tail_finger()
    assert width > 0 and length > 0


def test_core_tail_finger_divides_by_the_fingers(tmp_path, monkeypatch):
    core(tmp_path, monkeypatch, TAIL + TANK)
    assert iq.core_tail_finger() == pytest.approx((6.0, 0.5))


def test_core_tail_deck_adds_two_fingers_on_the_q_tank(tmp_path, monkeypatch):
    core(tmp_path, monkeypatch, TAIL.replace("w=480u", "w=240u") + TANK)
    deck = iq.fixture(environment(handed(tmp_path, FLAT)), 4, "title", core_tail=True)
    lines = [line for line in deck.splitlines() if line.startswith("XMtailx")]
    assert lines == ["XMtailx  xqvco.xtankq_sx  xqvco.pb  vdd  vdd  sg13_lv_pmos  "
                     "w=6u  l=0.5u  ng=2"]
    assert "XMtailx" not in iq.fixture(environment(), 4, "title")


@pytest.mark.parametrize("text", ["", TANK, TAIL, TAIL.replace(" pb ", " pt ") + TANK,
                                  TAIL.replace(" sx ", " sy ") + TANK,
                                  TAIL.replace("ng=80", "ng=eighty") + TANK])
def test_core_tail_finger_refuses_a_changed_netlist(tmp_path, monkeypatch, text):
    core(tmp_path, monkeypatch, text)
    with pytest.raises(spice.SimulationError):
        iq.core_tail_finger()


def test_coupling_case_is_four_codes_above_mid():
    assert iq.CASES["coupling_tail"] == {"code": iq.TRIM_MID + 4}
    assert set(iq.CASES) == {"none", "tank_cap", "core_tail", "coupling_tail"}


def instances(deck):
    return {line.split()[0] for line in deck.splitlines() if line and line[0] in "XV"}


def test_fixture_without_monitor_and_divider_keeps_both_tanks_loaded_alike():
    whole = instances(iq.fixture(environment(), 4, "title"))
    bare = instances(iq.fixture(environment(), 4, "title", monitor=False, divider=False))
    assert whole - bare == {"Xdivcml", "Xconv", "Xmonsel", "Xmonxor", "Xmonflt", "Xmoncmp",
                            "Xmonseq", "Vrefsrc", "Xrefinv1", "Xrefinv2"}
    assert bare <= whole
    assert {"Xcoili", "Xcoilq", "Xbufi", "Xbufq", "Xmixip", "Xmixin", "Xmixqp",
            "Xmixqn"} <= bare


def test_fixture_refuses_a_trim_search_without_the_monitor():
    with pytest.raises(ValueError):
        iq.fixture(environment(), 4, "title", logic=pathlib.Path("iq_trim.vvp"), monitor=False)


def test_head_includes_the_blocks_outside_the_configuration():
    env = bench.Environment(header=pathlib.Path("h.spice"), netlist=pathlib.Path("n.spice"),
                            folder=pathlib.Path("."), corner="tt", vdd=1.2,
                            outside=("bias", "coil"))
    lines = bench.head(env, "title").splitlines()
    assert lines[1:] == [".include h.spice", ".include n.spice",
                         f".include {spice.ROOT / 'circuits' / 'bias.spice'}",
                         f".include {spice.ROOT / 'circuits' / 'coil.spice'}"]
