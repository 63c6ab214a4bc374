# ==============================================================================
# test_varactor_cv.py   varactor section C-V bench
# ==============================================================================

import importlib.util
import math

import numpy as np
import pytest

from ampquadlo.runs import spice

SPEC = importlib.util.spec_from_file_location("varactor_cv", spice.ROOT / "benches" / "varactor_cv.py")
cv = importlib.util.module_from_spec(SPEC)
SPEC.loader.exec_module(cv)

SCHEMATIC = """* tank
.subckt qvco_tank p n g1p vtune vss
XMv1p    vtune  g1p  vtune  vss  sg13_lv_nmos  w=8u  l=0.5u  ng=4
+ rfmode=1
XMv1n    vtune  g1n  vtune  vss  sg13_lv_nmos  w=8u  l=0.5u  ng=4  rfmode=1
.ends qvco_tank
"""

FINGER = "vtune xtanki_g1p vtune vss sg13_lv_nmos ad=0.38p pd=2.38u as=0 ps=0 w=2u l=0.5u pre_layout=0 rfmode=1"

EXTRACTED = f"""* qvco_core, extracted by Magic
.subckt qvco_core vtune vss
X1 {FINGER}
X2 {FINGER}
X3 {FINGER}
X4 {FINGER}
X5 vtune xtanki_g1n vtune vss sg13_lv_nmos w=2u l=0.5u rfmode=1
X6 ip xtanki_g1p cap_cmim l=27.95u w=27.95u
Cw0 vss xtanki_g1p 2e-15
Cw1 xtanki_g1p vtune 1e-15
Cw2 ip in 5e-15
.ends qvco_core
"""


# ------------------------------------------------------------------------------
# Measurement
# ------------------------------------------------------------------------------

def test_capacitance_from_admittance():
    frequency = 2.6e9
    admittance = complex(1e-4, 2 * math.pi * frequency * 150e-15)
    assert cv.admittance_capacitance(admittance, frequency) == pytest.approx(150e-15, rel=1e-9)
    assert cv.admittance_capacitance(-admittance.conjugate(), frequency) == pytest.approx(150e-15, rel=1e-9)
    assert cv.admittance_capacitance(complex(0, -1e-3), frequency) < 0


def test_known_capacitors_measured_at_every_vtune(tmp_path):
    # 100 fF to ground and 50 fF to vtune, which ac holds at ground
    lines = ["C1 gate 0 100f", "C2 gate vtune 50f", "C3 vtune 0 1p"]
    volts = np.array([0.0, 0.6, 1.2])
    found = cv.capacitance(lines, 0.65, volts, tmp_path)
    assert found == pytest.approx(np.full(3, 150e-15), rel=1e-4)


def test_capacitor_off_the_gate_is_not_counted(tmp_path):
    found = cv.capacitance(["C1 gate 0 100f", "C2 vtune 0 400f"], 0.65, [0.3], tmp_path)
    assert found == pytest.approx([100e-15], rel=1e-4)


def test_nothing_on_the_gate_fails(tmp_path):
    with pytest.raises(cv.SectionError, match="gate"):
        cv.capacitance(["C1 vtune 0 100f"], 0.65, [0.3], tmp_path)


def test_failed_deck_fails(tmp_path):
    with pytest.raises(spice.SimulationError):
        cv.capacitance(["X1 vtune gate vtune 0 no_such_model w=2u l=0.5u"], 0.65, [0.3], tmp_path)


# ------------------------------------------------------------------------------
# Netlists
# ------------------------------------------------------------------------------

def test_schematic_section():
    section = cv.schematic_section(SCHEMATIC)
    assert len(section.devices) == 1
    assert section.devices[0].endswith("ng=4 rfmode=1")
    models, fingers, width, lengths = section.sizes()
    assert (models, fingers, lengths) == ({"sg13_lv_nmos"}, 4, {500000})
    assert width == pytest.approx(8e-6)


def test_flat_section_takes_the_gate_only():
    section = cv.flat_section(EXTRACTED, "extracted")
    assert [line.split()[0] for line in section.devices] == ["X1", "X2", "X3", "X4"]
    assert [line.split()[0] for line in section.capacitors] == ["Cw0", "Cw1"]
    assert section.form() == {"pre_layout=0": 4, "rfmode=1": 4}
    cv.check(section, cv.schematic_section(SCHEMATIC))


def test_bench_lines_keep_the_device_as_written():
    lines = cv.bench_lines(cv.flat_section(EXTRACTED, "extracted"))
    assert lines[0] == "X1 vtune gate vtune 0 " + FINGER.split(maxsplit=4)[4]
    assert lines[-2:] == ["Cw0 0 gate 2e-15", "Cw1 gate vtune 1e-15"]


def test_missing_gate_net_fails():
    with pytest.raises(cv.SectionError, match="xtanki_g1p"):
        cv.flat_section(EXTRACTED.replace("xtanki_g1p", "xtanki_g9p"), "extracted")


def test_missing_schematic_device_fails():
    with pytest.raises(cv.SectionError, match="XMv1p"):
        cv.schematic_section(SCHEMATIC.replace("XMv1p", "XMv9p"))


@pytest.mark.parametrize("old, new, message", [
    (f"X4 {FINGER}\n", "", "3 fingers"),
    (f"X4 {FINGER}\n", f"X4 {FINGER}\nX7 {FINGER}\n", "5 fingers"),
    (f"X4 {FINGER}", f"X4 {FINGER.replace('w=2u', 'w=3u')}", "um of gate width"),
    (f"X4 {FINGER}", f"X4 {FINGER.replace('l=0.5u', 'l=0.13u')}", "model"),
    (f"X4 {FINGER}", f"X4 {FINGER.replace('nmos', 'pmos')}", "model"),
])
def test_count_or_size_against_the_schematic_fails(old, new, message):
    section = cv.flat_section(EXTRACTED.replace(old, new), "extracted")
    with pytest.raises(cv.SectionError, match=message):
        cv.check(section, cv.schematic_section(SCHEMATIC))


def test_merged_fingers_count_through_ng():
    merged = EXTRACTED.replace(f"X1 {FINGER}\nX2 {FINGER}\nX3 {FINGER}\nX4 {FINGER}\n",
                               "X1 vtune xtanki_g1p vtune vss sg13_lv_nmos w=8u l=0.5u ng=4 ad=1p pd=5u "
                               "as=1e-12p ps=0u pre_layout=0 rfmode=1\n")
    section = cv.check(cv.flat_section(merged, "merged"), cv.schematic_section(SCHEMATIC))
    assert section.sizes()[1] == 4


def test_channel_off_vtune_fails():
    with pytest.raises(cv.SectionError, match="channel"):
        cv.flat_section(EXTRACTED.replace(f"X2 {FINGER}", f"X2 {FINGER.replace('vtune', 'vx', 1)}"), "extracted")


def test_missing_netlist_fails(tmp_path):
    assert cv.main(["--extracted", str(tmp_path / "none.spice"), "--out", str(tmp_path),
                    "--plot", str(tmp_path / "cv.png")]) == 1
    assert not (tmp_path / "cv.png").exists()


def test_mos_count_through_the_hierarchy():
    core = SCHEMATIC + """.subckt qvco_core vtune vss
Xtanki  p n g1p vtune vss  qvco_tank
Xtankq  p n g1q vtune vss
+ qvco_tank
XMbias  vss vss vss vss  sg13_lv_nmos  w=1u  l=1u
XC1     vtune vss  cap_cmim  w=5u  l=5u
.ends qvco_core
"""
    assert cv.mos_count(core, "qvco_core") == 5
    assert cv.mos_count(EXTRACTED) == 5
    with pytest.raises(cv.SectionError, match="named"):
        cv.mos_count(core)
    with pytest.raises(cv.SectionError, match="no subcircuit"):
        cv.mos_count(core, "qvco_top")
