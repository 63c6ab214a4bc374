# ==============================================================================
# test_wiring.py   core-tail fingers, swing and ratios of extracted cores
# ==============================================================================

import numpy as np
import pytest

from ampquadlo.measurement import wiring
from ampquadlo.runs import spice

# X1 and X3 have drain and source exchanged; X4 is the compensation source on pbc,
# X5 a bias tap on pb, X6 a core device on sx, X7 an NMOS on pb and sx, X8 another
# gate on the I tank's sx
FLAT = """* qvco_core, extracted by Magic
.subckt other vdd pb xtanki_sx
X9 vdd pb xtanki_sx vdd sg13_lv_pmos w=100u l=0.5u
.ends other
.subckt qvco_core vdd vss ip in qp qn pbias
X0 vdd pb xtanki_sx vdd sg13_lv_pmos ad=1p pd=6u as=1p ps=6u w=6u l=0.5u pre_layout=0
X1 xtanki_sx pb vdd vdd sg13_lv_pmos ad=1p pd=6u as=1p ps=6u w=6u l=0.5u pre_layout=0
X2 vdd pb xtankq_sx vdd sg13_lv_pmos w=6u l=0.5u pre_layout=0
X3 xtankq_sx pb vdd vdd sg13_lv_pmos
+ w=12u l=0.5u pre_layout=0
X4 xtanki_x pbc vdd vdd sg13_lv_pmos w=6u l=0.5u pre_layout=0
X5 vb3r pb vdd vdd sg13_lv_pmos w=5u l=0.5u pre_layout=0
X8 vdd pbc xtanki_sx vdd sg13_lv_pmos w=6u l=0.5u pre_layout=0
X6 in ip xtanki_sx vdd sg13_lv_pmos w=4u l=0.13u pre_layout=0
X7 vdd pb xtanki_sx vss sg13_lv_nmos w=6u l=0.5u pre_layout=0
Cw0 pb xtanki_sx 1e-15
.ends qvco_core
"""

# the same fingers on the split nets of a resistance extraction
SPLIT = """.subckt qvco_core vdd vss ip in qp qn pbias
X4 vdd__label4xt431 pb__a_n47004_n47368t10 xtankq_sx__a_7472_n4616t25 vdd__label4xt379 sg13_lv_pmos w=6u l=0.5u
X11 xtanki_sx__a_n21444_n2610t22 pb__a_n47004_n47368t11 vdd__label4xt60 vdd__label4xt14 sg13_lv_pmos w=6u l=0.5u
Rw0 pb pb__a_n47004_n47368t10 12.3
.ends qvco_core
"""


# ------------------------------------------------------------------------------
# Fingers
# ------------------------------------------------------------------------------

def test_fingers_in_both_orders():
    fingers = wiring.tail_fingers(FLAT, "i")
    assert [name for name, _ in fingers] == ["x0", "x1"]
    assert [width for _, width in fingers] == pytest.approx([6e-6, 6e-6])


def test_q_tank_apart_from_i():
    fingers = wiring.tail_fingers(FLAT, "q")
    assert [name for name, _ in fingers] == ["x2", "x3"]
    assert sum(width for _, width in fingers) == pytest.approx(18e-6)


def test_fingers_on_split_nets():
    assert wiring.tail_fingers(SPLIT, "q") == [("x4", pytest.approx(6e-6))]
    assert wiring.tail_fingers(SPLIT, "i") == [("x11", pytest.approx(6e-6))]


def test_base_net():
    assert wiring.base_net("xtankq_sx__a_7472_n4616t25") == "xtankq_sx"
    assert wiring.base_net("VDD") == "vdd"


def test_missing_tail_net_fails():
    text = FLAT.replace("xtankq_sx", "xtankq_sy")
    with pytest.raises(ValueError, match="xtankq_sx"):
        wiring.tail_fingers(text, "q")


def test_missing_gate_net_fails():
    text = FLAT.replace(" pb ", " pbx ")
    with pytest.raises(ValueError, match="no sg13_lv_pmos"):
        wiring.tail_fingers(text, "i")


def test_tail_gates_of_the_schematic():
    assert (wiring.tail_gate("i"), wiring.tail_gate("q")) == ("pb", "pb")


@pytest.mark.parametrize("change", [("XMtail   sx   pb ", "XMtail   sx   pz "),
                                    ("Xtankq ", "Xtankz "),
                                    (".subckt qvco_tank", ".subckt qvco_tanks")])
def test_tail_gate_refuses_a_changed_schematic(tmp_path, change):
    path = tmp_path / "qvco_core.spice"
    path.write_text(wiring.SCHEMATIC.read_text().replace(*change))
    with pytest.raises(ValueError):
        wiring.tail_gate("q", path)


def test_missing_subcircuit_fails():
    with pytest.raises(ValueError, match="no subcircuit qvco_core"):
        wiring.tail_fingers(FLAT.replace("qvco_core", "core"), "i")


def test_unterminated_subcircuit_fails():
    with pytest.raises(spice.SimulationError, match="no .ends"):
        wiring.tail_fingers(FLAT.replace(".ends qvco_core", ""), "i")


def test_repeated_subcircuit_fails():
    with pytest.raises(spice.SimulationError, match="2 times"):
        wiring.tail_fingers(FLAT + FLAT[FLAT.index(".subckt qvco_core"):], "i")


@pytest.mark.parametrize("parameters, message", [("l=0.5u", "no w"),
                                                 ("w=6q l=0.5u", "not a number")])
def test_finger_with_a_bad_width_fails(parameters, message):
    with pytest.raises(ValueError, match=message):
        wiring.tail_fingers(FLAT.replace("w=6u l=0.5u pre_layout=0\nX1", f"{parameters}\nX1"), "i")


def test_current_vector():
    assert wiring.current_vector("x4", "xqvco") == "@n.xqvco.x4.nsg13_lv_pmos[ide]"


# ------------------------------------------------------------------------------
# Swing and mean
# ------------------------------------------------------------------------------

def test_swing_of_growing_sine_reads_the_tail():
    t = np.linspace(0, 10e-9, 20001)
    v = 0.4 * np.minimum(t / 5e-9, 1) * np.sin(2 * np.pi * 2.6e9 * t) + 0.03
    assert wiring.swing(t, v, 6e-9) == pytest.approx(0.4, rel=1e-3)
    assert wiring.swing(t, v, 0.0) == pytest.approx(0.4, rel=1e-3)
    assert wiring.swing(t, v, 9.9e-9) < 0.4


def test_swing_of_decaying_sine():
    t = np.linspace(0, 16e-9, 40001)
    v = 0.4 * np.exp(-t / 2e-9) * np.sin(2 * np.pi * 2.6e9 * t)
    assert wiring.swing(t, v, 13e-9) < 0.4 * np.exp(-6)


def test_swing_needs_samples():
    t = np.linspace(0, 1e-9, 11)
    with pytest.raises(ValueError, match="two samples"):
        wiring.swing(t, np.zeros(11), 1e-9)


def test_swing_rejects_nan():
    t = np.linspace(0, 1e-9, 11)
    v = np.zeros(11)
    v[3] = np.nan
    with pytest.raises(ValueError, match="NaN"):
        wiring.swing(t, v, 0.0)


def test_mean_of_ripple_over_whole_periods():
    t = np.linspace(0, 10e-9, 10001)
    i = 3.8e-3 + 0.5e-3 * np.sin(2 * np.pi * 5.2e9 * t)
    start = 10e-9 - 26 / 5.2e9
    assert wiring.mean(t, i, start) == pytest.approx(3.8e-3, rel=1e-4)


def test_mean_reads_the_end():
    t = np.linspace(0, 2e-9, 2001)
    i = np.where(t < 1e-9, 1e-3, 4e-3)
    assert wiring.mean(t, i, 1.5e-9) == pytest.approx(4e-3)


def test_mean_needs_samples():
    with pytest.raises(ValueError, match="two samples"):
        wiring.mean(np.linspace(0, 1e-9, 11), np.ones(11), 2e-9)


# ------------------------------------------------------------------------------
# Ratios
# ------------------------------------------------------------------------------

def test_ratio():
    assert wiring.ratio(0.45, 0.5) == pytest.approx(0.9)
    assert wiring.ratio(0.5, 0.45) == pytest.approx(1.1111, rel=1e-4)


def test_ratio_rejects_zero_and_nan():
    with pytest.raises(ValueError, match="positive"):
        wiring.ratio(0.5, 0.0)
    with pytest.raises(ValueError, match="not finite"):
        wiring.ratio(float("nan"), 0.5)


def test_worst_ratio_in_both_orders():
    assert wiring.worst_ratio([0.95, 0.004, 1.02]) == pytest.approx(0.004)
    assert wiring.worst_ratio([1.02, 0.004, 0.95]) == pytest.approx(0.004)
    assert wiring.worst_ratio([0.93, 1.08]) == pytest.approx(1.08)
    assert wiring.worst_ratio([1.08, 0.93]) == pytest.approx(1.08)


def test_worst_ratio_needs_ratios():
    with pytest.raises(ValueError, match="no ratios"):
        wiring.worst_ratio([])


def test_within():
    assert wiring.within(0.91, 0.10)
    assert wiring.within(1.09, 0.10)
    assert not wiring.within(0.89, 0.10)
    assert not wiring.within(1.11, 0.10)
    assert not wiring.within(0.005, 0.10)


def test_tail_sources_on_split_and_whole_nets():
    assert wiring.tail_sources(SPLIT, "q") == ["vdd__label4xt431"]
    assert wiring.tail_sources(SPLIT, "i") == ["vdd__label4xt60"]
    assert wiring.tail_sources(FLAT, "i") == ["vdd"]
    assert wiring.node_vector("vdd__label4xt60", "xqvco") == "v(xqvco.vdd__label4xt60)"
