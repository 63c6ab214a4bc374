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


def schematic(tail=TAIL, tank=TANK):
    return (".subckt qvco_tank vdd vss p n gp gn sc vtune pb pt pbc\n" + tail +
            ".ends qvco_tank\n.subckt qvco_core vdd vss\n" + tank + ".ends qvco_core\n")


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
    gate = "xqvco.xtankq.pb" if "xtankq." in node else "xqvco.pb"
    assert iq.core_tail_nodes(handed(tmp_path, text), "pb", "pb") == (node, gate)


@pytest.mark.parametrize("text", ["", FLAT.replace("xtankq_sx", "xtanki_sx"),
                                  FLAT.replace("xtankq_sx", "xtankq_sxa"),
                                  FLAT.replace("qvco_core", "qvco_tank"),
                                  FLAT.replace(" pb ", " pbc "),
                                  FLAT.replace("X3 vdd", "X3 vss")])
def test_core_tail_node_refuses_a_netlist_without_the_tail(tmp_path, text):
    with pytest.raises(spice.SimulationError):
        iq.core_tail_nodes(handed(tmp_path, text), "pb", "pb")


def test_core_tail_finger_of_the_netlist():
    width, length, port, net = iq.core_tail_finger()
    assert width > 0 and length > 0 and (port, net) == ("pb", "pb")


def test_core_tail_finger_divides_by_the_fingers(tmp_path, monkeypatch):
    core(tmp_path, monkeypatch, schematic())
    assert iq.core_tail_finger() == (6.0, 0.5, "pb", "pb")


def test_core_tail_finger_follows_the_gate_net(tmp_path, monkeypatch):
    core(tmp_path, monkeypatch, schematic(tank=TANK.replace("vtune pb pt", "vtune pbq pt")))
    assert iq.core_tail_finger() == (6.0, 0.5, "pb", "pbq")


def test_core_tail_deck_adds_two_fingers_on_the_q_tank(tmp_path, monkeypatch):
    core(tmp_path, monkeypatch, schematic(tail=TAIL.replace("w=480u", "w=240u")))
    deck = iq.fixture(environment(handed(tmp_path, FLAT)), 4, "title", core_tail=True)
    lines = [line for line in deck.splitlines() if line.startswith("XMtailx")]
    assert lines == ["XMtailx  xqvco.xtankq_sx  xqvco.pb  vdd  vdd  sg13_lv_pmos  "
                     "w=6u  l=0.5u  ng=2"]
    assert "XMtailx" not in iq.fixture(environment(), 4, "title")


@pytest.mark.parametrize("text", ["", TANK, TAIL, schematic(tank=""),
                                  schematic(tail=TAIL.replace(" pb ", " pz ")),
                                  schematic(tail=TAIL.replace(" sx ", " sy ")),
                                  schematic(tail=TAIL.replace("ng=80", "ng=eighty"))])
def test_core_tail_finger_refuses_a_changed_netlist(tmp_path, monkeypatch, text):
    core(tmp_path, monkeypatch, text)
    with pytest.raises(spice.SimulationError):
        iq.core_tail_finger()


def test_cases_inject_mismatch_and_never_a_trim_code():
    assert set(iq.CASES) == {"none", "coupling_finger", "tank_cap", "core_tail"}
    assert all("code" not in injection for injection in iq.CASES.values())
    assert iq.STATES == {"comp_on": True, "comp_off": False}


# ------------------------------------------------------------------------------
# Coupling finger
# ------------------------------------------------------------------------------

COUPLING = "XMcpl1   p    gp   sc   vdd  sg13_lv_pmos  w=16u   l=0.13u  ng=4\n"
TANK_CELL = (".subckt qvco_tank vdd vss p n gp gn sc vtune pb pt\n+ pbc\n" + TAIL + COUPLING +
             "XMcpl2   n    gn   sc   vdd  sg13_lv_pmos  w=16u   l=0.13u  ng=4\n"
             ".ends qvco_tank\n")
TANKI = "Xtanki   vdd vss ip in gip gin sci vtune pb pt pbc  qvco_tank\n"
CORE_CELL = ".subckt qvco_core vdd vss ip in qp qn\n" + TANKI + TANK + ".ends qvco_core\n"
SCHEMATIC = TANK_CELL + CORE_CELL
MERGED = (".subckt qvco_core vdd vss ip in qp qn\n"
          "X12 ip gip sci vdd sg13_lv_pmos w=16u l=0.13u ng=4\n"
          "X13 qp gqp scq vdd sg13_lv_pmos w=16u l=0.13u ng=4 ad=3.04p pre_layout=0\n"
          ".ends qvco_core\n")
NODES = ("qp", "xqvco.gqp", "xqvco.scq", "vdd")
SOURCE_BULK = (SCHEMATIC.replace("gp   sc   vdd", "gp   sc   sc "),
               MERGED.replace("qp gqp scq vdd", "qp gqp scq scq"))


def test_coupling_finger_divides_by_the_fingers(tmp_path, monkeypatch):
    core(tmp_path, monkeypatch, SCHEMATIC.replace("w=16u   l=0.13u  ng=4", "w=18u l=0.15u ng=6", 1))
    assert iq.coupling_device_finger() == (3.0, 0.15, "vdd", 6)


def test_coupling_finger_keeps_a_bulk_on_its_source(tmp_path, monkeypatch):
    core(tmp_path, monkeypatch, SOURCE_BULK[0])
    assert iq.coupling_device_finger() == (4.0, 0.13, "sc", 4)


def test_coupling_finger_of_the_netlist():
    width, length, bulk, fingers = iq.coupling_device_finger()
    assert width > 0 and length > 0 and bulk in ("vdd", "sc") and fingers > 1


@pytest.mark.parametrize("text", [
    "", TANK_CELL, CORE_CELL,
    SCHEMATIC.replace(COUPLING, ""),
    SCHEMATIC.replace(COUPLING, COUPLING.replace("p    gp   sc", "sc   gp   p ")),
    SCHEMATIC.replace(COUPLING, COUPLING.replace(" gp ", " gn ")),
    SCHEMATIC.replace(COUPLING, COUPLING.replace("ng=4", "ng=4  m=2")),
    SCHEMATIC.replace(COUPLING, COUPLING.replace("sc   vdd", "sc   gp ")),
    SCHEMATIC.replace(TANK, TANK.replace("gqp gqn", "gqn gqp")),
    SCHEMATIC.replace(TANK, TANK.replace("scq", "sci")),
    SCHEMATIC.replace(TANK, TANK.replace(" pbc ", " ")),
    SCHEMATIC.replace(TANK, ""),
])
def test_coupling_finger_refuses_a_changed_netlist(tmp_path, monkeypatch, text):
    core(tmp_path, monkeypatch, text)
    with pytest.raises(spice.SimulationError):
        iq.coupling_device_finger()


@pytest.mark.parametrize("text", [SCHEMATIC, SCHEMATIC.upper(), MERGED,
                                  MERGED.replace("qp gqp scq", "scq gqp qp")])
def test_coupling_finger_nodes_of_either_netlist(tmp_path, text):
    assert iq.coupling_finger_nodes(handed(tmp_path, text)) == NODES


@pytest.mark.parametrize("text", SOURCE_BULK)
def test_coupling_finger_nodes_with_the_bulk_on_the_source(tmp_path, text):
    assert iq.coupling_finger_nodes(handed(tmp_path, text), "sc") == (*NODES[:3], "xqvco.scq")


@pytest.mark.parametrize("text", [
    "", TANK_CELL,
    SCHEMATIC.replace(TANK, TANK.replace("gqp gqn", "gqn gqp")),
    SCHEMATIC.replace(TANK, TANK.replace("qp qn", "qn qp")),
    MERGED.replace("qp gqp scq", "qp gqn scq"),
    MERGED.replace("qp gqp scq", "qp gqp sci"),
    MERGED.replace("qp gqp scq vdd sg13_lv_pmos", "qp gqp scq vss sg13_lv_nmos"),
    MERGED.replace("qvco_core", "qvco_tank"),
    MERGED.replace("qp gqp scq vdd", "qp gqp scq scq"),
    SCHEMATIC.replace(TANK, TANK.replace("vdd vss qp", "vss vdd qp")),
])
def test_coupling_finger_nodes_refuse_a_netlist_without_the_device(tmp_path, text):
    with pytest.raises(spice.SimulationError):
        iq.coupling_finger_nodes(handed(tmp_path, text))


def test_coupling_finger_deck_adds_one_finger_on_the_q_tank(tmp_path, monkeypatch):
    core(tmp_path, monkeypatch, SCHEMATIC)
    deck = iq.fixture(environment(handed(tmp_path, MERGED)), 4, "title", coupling_finger=True)
    lines = [line for line in deck.splitlines() if line.startswith("XMcplx")]
    assert iq.COUPLING_EXTRA == 4
    assert lines == ["XMcplx   qp  xqvco.gqp  xqvco.scq  vdd  sg13_lv_pmos  w=16u  l=0.13u  ng=4"]
    assert "XMcplx" not in iq.fixture(environment(), 4, "title")


def test_coupling_finger_deck_takes_the_bulk_of_the_schematic(tmp_path, monkeypatch):
    core(tmp_path, monkeypatch, SOURCE_BULK[0])
    deck = iq.fixture(environment(handed(tmp_path, SOURCE_BULK[1])), 4, "title",
                      coupling_finger=True)
    lines = [line for line in deck.splitlines() if line.startswith("XMcplx")]
    assert lines == ["XMcplx   qp  xqvco.gqp  xqvco.scq  xqvco.scq  sg13_lv_pmos  w=16u  l=0.13u  "
                     "ng=4"]
    with pytest.raises(spice.SimulationError):
        iq.fixture(environment(handed(tmp_path, MERGED)), 4, "title", coupling_finger=True)


def test_trim_run_takes_comp_en_and_the_injection(tmp_path, monkeypatch):
    core(tmp_path, monkeypatch, SCHEMATIC)
    decks = []

    def stop(deck, folder, name):
        decks.append(deck)
        raise spice.SimulationError("stopped")

    monkeypatch.setattr(iq, "compile_logic", lambda folder, source, finish: pathlib.Path("iq_trim.vvp"))
    monkeypatch.setattr(iq.spice, "run_timed", stop)
    env = environment(handed(tmp_path, MERGED))
    with pytest.raises(spice.SimulationError, match="stopped"):
        iq.trim_run(env, 4, "trim", pathlib.Path("search.sv"), comp_en=False,
                    coupling_finger=True)
    qvco = next(line.split() for line in decks[0].splitlines() if line.startswith("Xqvco"))
    assert qvco[16] == "0" and qvco[-1] == "qvco_core"
    assert any(line.startswith("XMcplx") for line in decks[0].splitlines())
    assert "d_cosim" in decks[0]


# ------------------------------------------------------------------------------
# Compensation figures
# ------------------------------------------------------------------------------

def trimmed(code, after=0.01):
    return {"after": after, "drift": 0.001, "c1": code - 1, "c2": code + 1, "code": code,
            "pass": 1}


def test_degrees_per_code_from_the_slope_codes_in_either_order():
    assert iq.degrees_per_code({8: -4.0, 24: 4.8}) == pytest.approx(0.55)
    assert iq.degrees_per_code({24: 4.8, 8: -4.0}) == pytest.approx(0.55)


@pytest.mark.parametrize("errors", [{8: 4.8, 24: -4.0}, {8: 1.0, 24: 1.0}, {8: 1.0},
                                    {8: float("nan"), 24: 1.0}])
def test_degrees_per_code_refuses_a_wrong_or_missing_slope(errors):
    with pytest.raises(ValueError):
        iq.degrees_per_code(errors)


def case_results(on_codes, off_codes, on_before, off_before):
    results = {}
    for state, codes, before in (("comp_on", on_codes, on_before),
                                 ("comp_off", off_codes, off_before)):
        for case in iq.CASES:
            results[case, state, "held"] = {"error": before[case]}
            results[case, state, "trim"] = trimmed(codes[case])
    return results


def test_case_figures_count_codes_from_the_none_case_of_each_state():
    on_codes = {"none": 16, "coupling_finger": 13, "tank_cap": 12, "core_tail": 15}
    off_codes = {"none": 15, "coupling_finger": 14, "tank_cap": 14, "core_tail": 15}
    on_before = {"none": 0.1, "coupling_finger": 1.5, "tank_cap": 2.0, "core_tail": 0.6}
    off_before = {"none": 0.5, "coupling_finger": 3.5, "tank_cap": 2.6, "core_tail": 1.4}
    slopes = {"comp_on": {8: -4.0, 24: 4.0}, "comp_off": {8: -24.0, 24: 24.0}}
    figures = iq.case_figures(case_results(on_codes, off_codes, on_before, off_before), slopes)
    assert figures["comp_on_deg_per_code"] == pytest.approx(0.5)
    assert figures["comp_off_deg_per_code"] == pytest.approx(3.0)
    assert figures["coupling_finger_comp_on_codes"] == -3
    assert figures["coupling_finger_comp_off_codes"] == -1
    assert figures["none_comp_on_codes"] == 0 and figures["none_comp_off_codes"] == 0
    assert figures["tank_cap_comp_on_before_codes"] == pytest.approx(4.0)
    assert figures["tank_cap_comp_off_before_codes"] == pytest.approx(2.6 / 3)
    assert figures["core_tail_comp_off_before_deg"] == pytest.approx(1.4)
    assert figures["tank_cap_comp_on_code"] == 12
    assert (figures["tank_cap_comp_on_c1"], figures["tank_cap_comp_on_c2"]) == (11, 13)


def test_case_figures_give_the_coupling_sensitivity_per_percent():
    codes = dict.fromkeys(iq.CASES, 16)
    on_before = {"none": 0.1, "coupling_finger": 1.1, "tank_cap": 2.0, "core_tail": 0.6}
    off_before = {"none": 0.5, "coupling_finger": -1.5, "tank_cap": 2.6, "core_tail": 1.4}
    results = case_results(codes, codes, on_before, off_before)
    figures = iq.case_figures(results, {state: {8: -4.0, 24: 4.0} for state in iq.STATES})
    share = iq.coupling_share()
    assert share == pytest.approx(100 * iq.COUPLING_EXTRA / 12)
    assert figures["coupling_finger_comp_on_deg_per_pct"] == pytest.approx(1.0 / share)
    assert figures["coupling_finger_comp_off_deg_per_pct"] == pytest.approx(-2.0 / share)


def test_case_figures_of_a_variant_in_degrees_alone():
    cases = {name: iq.CASES[name] for name in ("none", "coupling_finger")}
    results = {}
    for state in iq.STATES:
        results["none", state, "held"] = {"error": 0.2, "drift": 0.001}
        results["coupling_finger", state, "held"] = {"error": 1.4, "drift": -0.002}
        results["coupling_finger", state, "trim"] = trimmed(13, after=-0.04)
    figures = iq.case_figures(results, None, cases)
    assert figures["coupling_finger_comp_on_after_deg"] == -0.04
    assert figures["coupling_finger_comp_off_code"] == 13
    assert figures["none_comp_off_before_drift_deg"] == 0.001
    assert not any(name.endswith(("_codes", "_deg_per_code")) for name in figures)
    assert "none_comp_on_after_deg" not in figures


def test_case_figures_need_the_none_case():
    codes = dict.fromkeys(iq.CASES, 16)
    before = dict.fromkeys(iq.CASES, 0.5)
    results = case_results(codes, codes, before, before)
    del results["none", "comp_off", "trim"]
    with pytest.raises(KeyError):
        iq.case_figures(results, {state: {8: -4.0, 24: 4.0} for state in iq.STATES})


def test_printed_figures_keep_codes_whole(capsys):
    iq.print_figures({"none_comp_on_code": 16, "none_comp_on_before_deg": -0.02345})
    assert capsys.readouterr().out == "none_comp_on_code = 16\nnone_comp_on_before_deg = -0.0234\n"


def test_side_by_side_keeps_the_keys_and_fails_with_a_call():
    calls = [("b", lambda value: 2 * value, {"value": 3}),
             ("a", lambda value: -value, {"value": 1})]
    assert iq.side_by_side(calls, 2) == {"b": 6, "a": -1}

    def broken():
        raise spice.SimulationError("failed")

    with pytest.raises(spice.SimulationError):
        iq.side_by_side([("c", broken, {}), *calls], 1)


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


# ------------------------------------------------------------------------------
# Held code steps
# ------------------------------------------------------------------------------

def test_held_bits_of_a_code_and_of_a_step():
    assert [iq.held_bit(bit, 16) for bit in range(5)] == ["{vdd}"] * 4 + ["0"]
    # 15 to 16 moves every bit; a bit is 1 when its trimb is low
    assert iq.held_bit(4, 16, (15, 1e-7)) == "pwl(0 {vdd} 1e-07 {vdd} 1.001e-07 0)"
    assert iq.held_bit(0, 16, (15, 1e-7)) == "pwl(0 0 1e-07 0 1.001e-07 {vdd})"
    assert iq.held_bit(3, 17, (16, 1e-7)) == "{vdd}"


# ------------------------------------------------------------------------------
# Compensation branch variants
# ------------------------------------------------------------------------------

BRANCH = ("XMcomps  x    pbc       vdd  vdd  sg13_lv_pmos  w=48u   l=0.5u   ng=8\n"
          "XMcal    x    x         vss  vss  sg13_lv_nmos  w=6u    l=0.13u  ng=6\n"
          "XCcomp   sc   y    cap_cmim  w=20u  l=20u\n"
          "XMswn    y    comp_en   x    vss  sg13_lv_nmos  w=20u   l=0.13u  ng=4\n"
          "XMswp    y    comp_enb  x    vdd  sg13_lv_pmos  w=20u   l=0.13u  ng=4\n"
          "XRy      y    x    vss  rppd  w=0.5u  l=40u\n")
BRANCH_SCHEMATIC = (".subckt qvco_tank vdd vss p n gp gn sc pbc comp_en comp_enb\n" + BRANCH +
                    ".ends qvco_tank\n.subckt qvco_core vdd vss\n"
                    "Xtanki vdd vss ip in gip gin sci pbc comp_en comp_enb  qvco_tank\n"
                    "Xtankq vdd vss qp qn gqp gqn scq pbc comp_en comp_enb  qvco_tank\n"
                    ".ends qvco_core\n")
BRANCH_FLAT = "".join(
    f"X{n}1 xtank{tank}_x pbc vdd vdd sg13_lv_pmos w=48u l=0.5u ng=8 ad=9.12p pd=51.04u\n"
    f"X{n}2 vss xtank{tank}_x xtank{tank}_x vss sg13_lv_nmos w=6u l=0.13u ng=6\n"
    f"X{n}3 sc{tank} xtank{tank}_y cap_cmim l=20u w=20u\n"
    f"X{n}4 xtank{tank}_y comp_en xtank{tank}_x vss sg13_lv_nmos w=20u l=0.13u ng=4\n"
    f"X{n}5 xtank{tank}_x comp_enb xtank{tank}_y vdd sg13_lv_pmos w=20u l=0.13u ng=4\n"
    f"X{n}6 xtank{tank}_y xtank{tank}_x vss rppd l=40u w=0.5u b=0\n"
    f"Cw{n} xtank{tank}_y vdd 1e-15\n" for n, tank in ((1, "i"), (2, "q")))
BRANCH_FLAT = ".subckt qvco_core vdd vss\n" + BRANCH_FLAT + ".ends qvco_core\n"


def lines_of(text, name):
    return [line.split() for line in text.splitlines() if line.split()[:1] == [name]]


def test_branch_variant_scales_the_schematic_branch(tmp_path, monkeypatch):
    core(tmp_path, monkeypatch, BRANCH_SCHEMATIC)
    text = iq.branch_variant(BRANCH_SCHEMATIC, 4)
    assert lines_of(text, "XMcomps")[0][-3:] == ["w=192u", "l=0.5u", "ng=32"]
    assert lines_of(text, "XMcal")[0][-3:] == ["w=24u", "l=0.13u", "ng=24"]
    assert lines_of(text, "XCcomp")[0][-2:] == ["w=40u", "l=40u"]
    assert lines_of(text, "XMswp")[0][-3:] == ["w=80u", "l=0.13u", "ng=16"]
    assert lines_of(text, "XRy")[0][-2:] == ["w=0.5u", "l=40u"]


def test_branch_variant_scales_both_tanks_of_a_flat_core(tmp_path, monkeypatch):
    core(tmp_path, monkeypatch, BRANCH_SCHEMATIC)
    text = iq.branch_variant(BRANCH_FLAT, 10)
    for n in (1, 2):
        assert lines_of(text, f"X{n}1")[0][6:] == ["w=480u", "l=0.5u", "ng=80", "ad=91.2p",
                                                  "pd=510.4u"]
        assert lines_of(text, f"X{n}2")[0][6:] == ["w=60u", "l=0.13u", "ng=60"]
        assert lines_of(text, f"X{n}3")[0][4:] == ["l=63.2456u", "w=63.2456u"]
        assert lines_of(text, f"X{n}6")[0][5:] == ["l=40u", "w=0.5u", "b=0"]
    assert lines_of(text, "Cw1")[0][-1] == "1e-15"
    assert iq.branch_variant(BRANCH_FLAT, 1).split() == BRANCH_FLAT.split()


@pytest.mark.parametrize("text, scale", [(BRANCH_FLAT.replace("X24 ", "* X24 "), 4),
                                         (BRANCH_FLAT.replace("xtankq_x pbc", "xtankq_z pbc"), 4),
                                         (BRANCH_FLAT, 2.5), (BRANCH_FLAT, 0)])
def test_branch_variant_refuses_a_missing_device_or_a_broken_scale(tmp_path, monkeypatch, text,
                                                                   scale):
    core(tmp_path, monkeypatch, BRANCH_SCHEMATIC)
    with pytest.raises((spice.SimulationError, ValueError)):
        iq.branch_variant(text, scale)


def test_branch_nodes_need_the_branch(tmp_path, monkeypatch):
    core(tmp_path, monkeypatch, BRANCH_SCHEMATIC.replace("XMcal    x    x ", "XMcal    x    y "))
    with pytest.raises(spice.SimulationError):
        iq.branch_nodes()


# ------------------------------------------------------------------------------
# Settling of the after-trim reading
# ------------------------------------------------------------------------------

@pytest.mark.parametrize("drift", [0.015, -0.015])
def test_settling_check_prints_a_drift_within_the_limit(capsys, drift):
    iq.settling_check("error_after_drift_deg", {"drift": drift})
    assert capsys.readouterr().out == f"error_after_drift_deg = {drift:.4f}\n"


@pytest.mark.parametrize("drift", [0.025, -0.025, float("nan")])
def test_settling_check_fails_a_reading_that_moved(capsys, drift):
    with pytest.raises(spice.SimulationError):
        iq.settling_check("error_after_drift_deg", {"drift": drift})


def test_finish_holds_the_final_code_for_the_settling_time():
    # the harness holds the final code one reference cycle more than FinishCycles
    assert (iq.FINISH_CYCLES + 1) * iq.T_REF >= iq.STEP_SETTLE
    assert iq.FINISH_CYCLES * iq.T_REF < iq.STEP_SETTLE
