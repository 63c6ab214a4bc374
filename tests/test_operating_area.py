# ==============================================================================
# test_operating_area.py   device-limit warnings read from ngspice logs
# ==============================================================================

import importlib.util
import pathlib

import pytest

from ampquadlo.measurement import operating_area
from ampquadlo.runs import bench, spice

SPEC = importlib.util.spec_from_file_location("tune", spice.ROOT / "benches" / "tune.py")
tune = importlib.util.module_from_spec(SPEC)
SPEC.loader.exec_module(tune)

MARKER = tune.SOA_MARKER


def line(instance, quantity, value, limit=1.6, module="PSP103VA"):
    return (f"OSDI(debug) {instance}: {module}: {quantity}={value:g} has exceeded "
            f"{quantity}_max={limit:g}")


def log(*warnings, before=(), marker=True):
    """A transient's log: the operating point's lines, its start, then the warnings."""
    lines = ["", "Note: No compatibility mode selected!", "",
             "Circuit: tune band 7", "Doing analysis at TEMP = -40.000000",
             *before,
             "", "Initial Transient Solution", "--------------------------",
             "vdd                                       1.26"]
    if marker:
        lines += [line("n.xsoamark.nsg13_lv_nmos", quantity, 2.0)
                  for quantity in ("Vgs", "Vgd", "Vgb")]
    lines += [" Reference value :  1.00000e-10\r" + warnings[0]] if warnings else []
    lines += list(warnings[1:])
    lines += ["No. of Data Rows : 1457", "Note: Simulation executed from .control section"]
    return "\n".join(lines) + "\n"


SWITCH = "n.xqvco.x2.nsg13_lv_nmos"
CORE = "n.xqvco.x28.nsg13_lv_pmos"
KNOWN = [line(SWITCH, "Vgd", -1.65), line(SWITCH, "Vgd", -1.71), line(SWITCH, "Vdb", 1.70),
         line(CORE, "Vdb", 1.79), line("n.xqvco.x1.nsg13_lv_nmos", "Vgs", 1.61, module="PSPNQS103VA")]


# ------------------------------------------------------------------------------
# Counts and names
# ------------------------------------------------------------------------------

def test_known_log_counts_every_warning_but_the_marker():
    found = operating_area.warnings(log(*KNOWN), MARKER)
    assert len(found) == 5
    assert [item.device for item in found] == ["xqvco.x2"] * 3 + ["xqvco.x28", "xqvco.x1"]
    assert found[0] == operating_area.LimitWarning("xqvco.x2", "Vgd", -1.65, 1.6)
    assert found[-1].quantity == "Vgs"


def test_marker_alone_gives_none():
    found = operating_area.warnings(log(), MARKER)
    assert found == []
    assert operating_area.summary(found) == "none"


def test_operating_point_iterations_are_left_out():
    before = [line("n.xmonseq.xm1hld.nsg13_lv_nmos", "Vds", 8.93424)] * 4
    found = operating_area.warnings(log(KNOWN[0], before=before), MARKER)
    assert [item.device for item in found] == ["xqvco.x2"]


def test_device_names():
    assert operating_area.device_name("n.xqvco.x2.nsg13_lv_nmos") == "xqvco.x2"
    assert operating_area.device_name("n.xqvco.xtanki.xmsw0.nsg13_lv_nmos") == "xqvco.xtanki.xmsw0"
    assert operating_area.device_name("n.xover.nsg13_lv_pmos") == "xover"
    assert operating_area.device_name("nplain") == "nplain"


@pytest.mark.parametrize("order", [+1, -1])
def test_worst_takes_the_largest_magnitude_in_either_order(order):
    found = operating_area.warnings(log(*KNOWN[:3][::order]), MARKER)
    worst = operating_area.worst(found)
    assert worst == {("xqvco.x2", "Vgd"): -1.71, ("xqvco.x2", "Vdb"): 1.70}


def test_summary_names_each_device_once_with_its_worst():
    found = operating_area.warnings(log(*KNOWN), MARKER)
    assert operating_area.summary(found) == (
        "xqvco.x1 (Vgs +1.610); xqvco.x2 (Vdb +1.700, Vgd -1.710); xqvco.x28 (Vdb +1.790)")


# ------------------------------------------------------------------------------
# Lines cut by ngspice's notes
# ------------------------------------------------------------------------------

@pytest.mark.parametrize("cut", [4, 11, 36, 60, len(KNOWN[0]) - 1, len(KNOWN[0])])
def test_note_inside_a_warning_line_is_moved_out(cut):
    whole = KNOWN[0]
    cut_line = whole[:cut] + "Note: Starting dynamic gmin stepping"
    text = log(KNOWN[1], cut_line, "Note: Dynamic gmin stepping completed", whole[cut:], KNOWN[2])
    found = operating_area.warnings(text, MARKER)
    assert len(found) == 3
    assert found[1] == operating_area.LimitWarning("xqvco.x2", "Vgd", -1.65, 1.6)


def test_printed_limit_value_is_accepted():
    # 1.600004 prints as 1.6 against a limit of 1.6
    found = operating_area.warnings(log(line(CORE, "Vsb", 1.6)), MARKER)
    assert len(found) == 1


# ------------------------------------------------------------------------------
# Inputs that must fail
# ------------------------------------------------------------------------------

def test_log_without_the_marker_fails():
    with pytest.raises(ValueError, match="check was off"):
        operating_area.warnings(log(*KNOWN, marker=False), MARKER)


def test_marker_before_the_transient_only_fails():
    before = [line("n.xsoamark.nsg13_lv_nmos", "Vgs", 2.0)]
    with pytest.raises(ValueError, match="check was off"):
        operating_area.warnings(log(before=before, marker=False), MARKER)


def test_log_without_a_transient_fails():
    text = "\n".join([line("n.xsoamark.nsg13_lv_nmos", "Vgs", 2.0), KNOWN[0]])
    with pytest.raises(ValueError, match="transient"):
        operating_area.warnings(text, MARKER)


@pytest.mark.parametrize("text", ["", "\n\n", "\x00\x01garbage"])
def test_empty_or_unreadable_log_fails(text):
    with pytest.raises(ValueError):
        operating_area.warnings(text, MARKER)


@pytest.mark.parametrize("garbled", [
    KNOWN[0][:40],
    KNOWN[0].replace("-1.65", "-1.6.5"),
    KNOWN[0].replace("-1.65", "nan"),
    KNOWN[0].replace("Vgd_max", "Vgs_max"),
    KNOWN[0].replace("-1.65", "-1.2"),
    KNOWN[0].replace("has exceeded", "has exeeded"),
    "OSDI(debug) n.xqvco.x2.nsg13_lv_nmos: some other message",
])
def test_garbled_warning_fails(garbled):
    with pytest.raises(ValueError):
        operating_area.warnings(log(KNOWN[1], garbled, KNOWN[2]), MARKER)


def test_cut_line_without_its_remainder_fails():
    cut_line = KNOWN[0][:36] + "Note: Starting dynamic gmin stepping"
    with pytest.raises(ValueError, match="unparsed"):
        operating_area.warnings(log(KNOWN[1], cut_line, KNOWN[2]), MARKER)


# ------------------------------------------------------------------------------
# The tuning bench's deck
# ------------------------------------------------------------------------------

def deck_lines(soa):
    env = bench.Environment(header=pathlib.Path("corner.spice"), netlist=pathlib.Path("cells.spice"),
                            folder=pathlib.Path("."), corner="fast", vdd=1.26)
    return spice.logical_lines(tune.fixture(env, 7, 0.6322, +1, soa=soa))


def test_check_is_set_after_the_kit_libraries():
    lines = deck_lines(soa=True)
    switch = lines.index(".param SWSOA=1")
    assert switch > lines.index(".include corner.spice")
    assert switch > lines.index(".include cells.spice")
    marker = [line for line in lines if line.split()[0].lower() == tune.SOA_MARKER]
    assert len(marker) == 1 and "sg13_lv_nmos" in marker[0]


def test_other_runs_leave_the_check_off():
    text = " ".join(deck_lines(soa=False)).lower()
    assert "swsoa" not in text
    assert tune.SOA_MARKER not in text


HIGH = 0.6322
TOP = (7, HIGH, +1, None, None)


def test_band_7_at_the_top_alone_when_it_swings_most():
    swings = {TOP: 0.90, (7, HIGH, -1, None, None): 0.91, (7, 0.90, +1, None, None): 0.85,
              (2, 0.45, +1, 125, None): 0.80}
    assert tune.soa_cases(swings, HIGH) == [TOP]


@pytest.mark.parametrize("order", [+1, -1])
def test_larger_swings_elsewhere_are_checked_too(order):
    cases = [TOP, (7, 0.90, +1, None, None), (7, 0.25, +1, None, None),
             (2, 0.45, +1, 125, None), (5, 0.90, +1, None, None)]
    values = [0.898, 0.982, 0.771, 1.067, 0.919]
    swings = dict(zip(cases[::order], values[::order]))
    assert tune.soa_cases(swings, HIGH) == [TOP, (7, 0.90, +1, None, None), (2, 0.45, +1, 125, None)]


def test_largest_in_band_7_is_the_largest_of_all():
    swings = {TOP: 0.898, (7, 0.90, +1, None, None): 0.982, (2, 0.45, +1, 125, None): 0.95}
    assert tune.soa_cases(swings, HIGH) == [TOP, (7, 0.90, +1, None, None)]
