# ==============================================================================
# test_currents.py   DC current table of the QVCO core
# ==============================================================================

import importlib.util
import json

import pytest

from ampquadlo.runs import spice

SPEC = importlib.util.spec_from_file_location("currents", spice.ROOT / "layout" / "currents.py")
currents = importlib.util.module_from_spec(SPEC)
SPEC.loader.exec_module(currents)

NETLIST = """* two-level core
.subckt tank vdd vss p n pb
XMtail   sx   pb   vdd  vdd  sg13_lv_pmos  w=4u  l=0.5u  ng=2
XMcore1  p    n    sx   vdd  sg13_lv_pmos  w=2u  l=0.13u
+ ng=1
XCfix    p    n    cap_cmim  w=5u  l=5u
.ends tank

.subckt core vdd vss ip in qp qn pb
Xtanki   vdd vss ip in pb  tank
Xtankq   vdd vss qp qn pb  tank
XMload   vdd  pb   ip   vss  sg13_lv_nmos  w=1u  l=0.13u  ng=1
XRpull   ip   vdd  vss  rppd  w=0.5u  l=10u
.ends core
"""

INNER = {"sg13_lv_pmos": "nsg13_lv_pmos", "sg13_lv_nmos": "nsg13_lv_nmos", "rppd": "nr1"}

# reported as the kit's PSP writes them: a PMOS's currents with reversed signs
MOS_VALUES = {
    "Xtanki.XMtail":  {"ctype": -1, "ide": 4e-3, "ige": 0.0, "ise": -4e-3, "ibe": 0.0},
    "Xtanki.XMcore1": {"ctype": -1, "ide": 2e-3, "ige": 0.0, "ise": -1.999e-3, "ibe": -1e-6},
    "Xtankq.XMtail":  {"ctype": -1, "ide": 3e-3, "ige": 0.0, "ise": -3e-3, "ibe": 0.0},
    "Xtankq.XMcore1": {"ctype": -1, "ide": 1.5e-3, "ige": 0.0, "ise": -1.499e-3, "ibe": -1e-6},
    "XMload":         {"ctype": 1, "ide": 0.5e-3, "ige": 0.0, "ise": -0.5e-3, "ibe": 0.0},
}
RESISTOR_VALUES = {"XRpull": 0.2e-3}
# 4 + 3 mA of tails, 2 uA of core bulks, 0.5 mA into the NMOS drain and 0.2 mA into the resistor
VDD_PIN = 7.702e-3


def devices():
    return currents.references(currents.flatten(NETLIST, top="core"), INNER)


def values(scale=1.0, swap=False, vdd_pin=VDD_PIN):
    """One setting's vectors; swap exchanges the two tails' currents."""
    found = {"i(vpinvdd)": vdd_pin * scale, "i(vpinvss)": 0.0}
    for device in devices():
        name = device["name"]
        if device["kind"] == "mos":
            source = MOS_VALUES[name]
            if swap and name.endswith("XMtail"):
                other = "Xtankq" if name.startswith("Xtanki") else "Xtanki"
                source = MOS_VALUES[f"{other}.XMtail"]
            for key, vector in device["vectors"].items():
                found[vector] = source[key] * (1 if key == "ctype" else scale)
        else:
            found[device["vectors"]["ibody"]] = RESISTOR_VALUES[name] * scale
    return found


def log(settings, leave_out=()):
    """A log as ngspice writes it, with the lines of its own around the printed values."""
    lines = ["Circuit: core currents", "Doing analysis at TEMP = 125.000000 and TNOM = 27.000000"]
    for index, found in enumerate(settings):
        lines += ["No. of Data Rows : 1", f"setting {index}"]
        lines += [f"{name} = {value:.6e}" for name, value in found.items() if name not in leave_out]
    lines.append("Note: Simulation executed from .control section")
    return "\n".join(lines) + "\n"


def wanted():
    names = set(currents.PINS.values())
    for device in devices():
        names |= set(device["vectors"].values())
    return names


# ------------------------------------------------------------------------------
# Schematic
# ------------------------------------------------------------------------------

def test_hierarchy_walked_with_nets_and_ngspice_names():
    found = {device["name"]: device for device in devices()}
    assert sorted(found) == ["XMload", "XRpull", "Xtanki.XMcore1", "Xtanki.XMtail",
                             "Xtankq.XMcore1", "Xtankq.XMtail"]
    assert found["Xtankq.XMtail"]["nets"] == ["xtankq.sx", "pb", "vdd", "vdd"]
    assert found["Xtanki.XMcore1"]["nets"] == ["ip", "in", "xtanki.sx", "vdd"]
    assert found["Xtankq.XMtail"]["vectors"]["ide"] == "@n.xqvco.xtankq.xmtail.nsg13_lv_pmos[ide]"
    assert found["XRpull"]["vectors"] == {"ibody": "@n.xqvco.xrpull.nr1[ibody]"}


@pytest.mark.parametrize("line", ["Rwire  ip  vdd  10",
                                  "Xodd   ip  vdd  vss  mystery_res  w=1u",
                                  "Xtankx vdd vss ip in  tank",
                                  "XMshort ip pb vdd sg13_lv_nmos  w=1u  l=0.13u"])
def test_unknown_or_malformed_element_fails(line):
    text = NETLIST.replace(".ends core", f"{line}\n.ends core")
    with pytest.raises(currents.CurrentsError):
        currents.flatten(text, top="core")


def test_kit_wrapper_element_read_from_the_library(tmp_path):
    (tmp_path / "mos.lib").write_text(
        ".subckt sg13_lv_pmos d g s b\n.param w=1u\n.if (rfmode == 0)\n"
        "Nsg13_lv_pmos d g s b psp w=w\n+ l=l\n.else\n"
        "Nsg13_lv_pmos d g s b psp_rf w=w\n.endif\n.ends\n"
        ".subckt two 1 2\nNA 1 2 r\nNB 1 2 r\n.ends two\n")
    assert currents.inner_element("sg13_lv_pmos", tmp_path) == "nsg13_lv_pmos"
    with pytest.raises(currents.CurrentsError):
        currents.inner_element("two", tmp_path)
    with pytest.raises(currents.CurrentsError):
        currents.inner_element("rppd", tmp_path)


# ------------------------------------------------------------------------------
# Corners and settings
# ------------------------------------------------------------------------------

def test_locked_corners_moved_to_the_hottest_and_hot_crossings_kept(tmp_path):
    limits, crossings = tmp_path / "limits.toml", tmp_path / "crossings.toml"
    limits.write_text(
        '[[corner]]\nname = "tt"\nprocess = "tt"\nvdd = 1.2\ntemp = 27\n'
        '[[corner]]\nname = "slow"\nprocess = "ss"\nvdd = 1.14\ntemp = 125\nres = "wcs"\n'
        '[[corner]]\nname = "fast"\nprocess = "ff"\nvdd = 1.26\ntemp = -40\n')
    crossings.write_text(
        '[[corner]]\nname = "cold"\nprocess = "ss"\nvdd = 1.14\ntemp = -40\n'
        '[[corner]]\nname = "hot"\nprocess = "ff"\nvdd = 1.14\ntemp = 125\n')
    found = currents.hot_corners(limits, crossings)
    assert [corner["name"] for corner in found] == ["tt", "slow", "fast", "hot"]
    assert {corner["temp"] for corner in found} == {125}
    assert [corner["vdd"] for corner in found] == [1.2, 1.14, 1.26, 1.14]
    assert ["temp_from" in corner for corner in found] == [True, False, True, False]


def test_header_takes_the_run_temperature():
    text = currents.header({"name": "tt", "temp": 125})
    assert ".temp 125" in text and ".temp 27" not in text
    assert "mos_tt" in text


def test_settings_and_levels_from_the_ports():
    ports = ["vdd", "vss", "band0", "band1", "band2", *(f"trim{k}" for k in range(5)), "comp_en"]
    points = currents.settings(ports)
    assert len(points) == 12
    assert {point["trim"] for point in points} == {0, 16, 31}
    assert {point["band"] for point in points} == {0, 7}
    driven = currents.levels({"trim": 16, "comp_en": 0, "band": 7}, ports, 1.14)
    assert [driven[f"trim{k}"] for k in range(5)] == [0, 0, 0, 0, 1.14]
    assert [driven[f"band{k}"] for k in range(3)] == [1.14, 1.14, 1.14]
    assert driven["comp_en"] == 0
    with pytest.raises(currents.CurrentsError):
        currents.settings([port for port in ports if port != "trim4"])


def test_deck_prints_every_vector_after_each_operating_point():
    ports = ["vdd", "vss", "band0", *(f"trim{k}" for k in range(5)), "comp_en", "en"]
    points = [{"trim": 16, "comp_en": 1, "band": 0}, {"trim": 0, "comp_en": 0, "band": 1}]
    corner = {"name": "tt", "temp": 125, "vdd": 1.2}
    text, vectors = currents.deck(corner, ports, devices(), points)
    assert vectors == wanted()
    assert text.count("\nop\n") == 2
    assert text.count("print ") == 2 * len(vectors)
    assert "alter @vtrim4[dc] = 1.2" in text and "set num_threads=1" in text
    with pytest.raises(currents.CurrentsError):
        currents.deck(corner, [*ports, "spare"], devices(), points)


# ------------------------------------------------------------------------------
# Output of ngspice
# ------------------------------------------------------------------------------

def test_known_values_parsed():
    found = currents.parse(log([values(), values(scale=0.5)]), 2, wanted())
    assert found[0]["@n.xqvco.xtankq.xmtail.nsg13_lv_pmos[ise]"] == pytest.approx(-3e-3)
    assert found[1]["@n.xqvco.xtanki.xmtail.nsg13_lv_pmos[ide]"] == pytest.approx(2e-3)
    assert found[1]["@n.xqvco.xrpull.nr1[ibody]"] == pytest.approx(0.1e-3)
    assert found[0]["i(vpinvdd)"] == pytest.approx(VDD_PIN)


def test_missing_device_fails():
    text = log([values(), values()], leave_out={"@n.xqvco.xtankq.xmtail.nsg13_lv_pmos[ide]"})
    with pytest.raises(currents.CurrentsError, match="missing"):
        currents.parse(text, 2, wanted())


LOAD = "@n.xqvco.xmload.nsg13_lv_nmos[ide]"


@pytest.mark.parametrize("old, new", [
    (f"{LOAD} = 5.000000e-04", f"{LOAD} = 5.0000x0e-04"),
    (f"{LOAD} = 5.000000e-04", f"{LOAD} 5.000000e-04"),
    (f"{LOAD} = 5.000000e-04", f"{LOAD} = nan"),
    (f"{LOAD} = 5.000000e-04", f"{LOAD} = "),
    ("setting 1", "setting 0"),
    ("setting 1\n", ""),
])
def test_garbled_output_fails(old, new):
    text = log([values(), values()])
    assert old in text
    with pytest.raises(currents.CurrentsError):
        currents.parse(text.replace(old, new, 1 if old.startswith("setting") else -1), 2, wanted())


def test_log_cut_off_fails():
    text = log([values(), values()])
    with pytest.raises(currents.CurrentsError):
        currents.parse(text[:len(text) // 2], 2, wanted())


# ------------------------------------------------------------------------------
# Currents and the supply balance
# ------------------------------------------------------------------------------

def test_balance_counts_every_terminal_on_the_rail():
    measured, total = currents.balance(devices(), values(), "vdd")
    assert measured == pytest.approx(VDD_PIN)
    assert total == pytest.approx(VDD_PIN, rel=1e-9)
    assert currents.check_balance(devices(), values(), "case") < 1e-9


@pytest.mark.parametrize("change", ["pin", "nmos sign", "resistor sign", "pmos sign"])
def test_balance_off_fails(change):
    found = values(vdd_pin=VDD_PIN * 1.02) if change == "pin" else values()
    if change == "nmos sign":
        found["@n.xqvco.xmload.nsg13_lv_nmos[ctype]"] = -1
    elif change == "resistor sign":
        found["@n.xqvco.xrpull.nr1[ibody]"] *= -1
    elif change == "pmos sign":
        found["@n.xqvco.xtanki.xmtail.nsg13_lv_pmos[ctype]"] = 1
    with pytest.raises(currents.CurrentsError, match="vdd pin"):
        currents.check_balance(devices(), found, "case")


@pytest.mark.parametrize("swap_first", [False, True])
def test_largest_over_runs_in_both_orders(swap_first):
    runs = [("run a", values(swap=swap_first)), ("run b", values(swap=not swap_first))]
    worst = currents.largest(devices(), runs)
    assert worst["mos", "Xtanki.XMtail"][0] == pytest.approx(4e-3)
    assert worst["mos", "Xtankq.XMtail"][0] == pytest.approx(4e-3)
    assert worst["mos", "Xtanki.XMtail"][1] == ("run b" if swap_first else "run a")
    assert worst["mos", "Xtankq.XMtail"][1] == ("run a" if swap_first else "run b")
    assert worst["resistor", "XRpull"][0] == pytest.approx(0.2e-3)
    assert worst["pin", "vdd"][0] == pytest.approx(VDD_PIN)


def test_magnitude_of_a_negative_current():
    found = values()
    found["@n.xqvco.xmload.nsg13_lv_nmos[ide]"] = -0.7e-3
    found["@n.xqvco.xrpull.nr1[ibody]"] = -0.3e-3
    worst = currents.largest(devices(), [("run", found)])
    assert worst["mos", "XMload"][0] == pytest.approx(0.7e-3)
    assert worst["resistor", "XRpull"][0] == pytest.approx(0.3e-3)


# ------------------------------------------------------------------------------
# Table
# ------------------------------------------------------------------------------

def test_table_is_stable_with_the_generator_first():
    worst = currents.largest(devices(), [("run", values())])
    corners = [{"name": "slow", "process": "ss", "vdd": 1.14, "temp": 125, "res": "wcs",
                "cap": "wcs", "source": "limits.toml"}]
    points = currents.settings(["band0", "band1", "band2", *(f"trim{k}" for k in range(5))])
    text = currents.dump(currents.table(worst, corners, points, "generated by a test"))
    assert text == currents.dump(currents.table(dict(reversed(list(worst.items()))), corners,
                                                points, "generated by a test"))
    content = json.loads(text)
    assert list(content) == ["generator", "runs", "devices", "resistors", "pins"]
    assert list(content["devices"]) == sorted(content["devices"])
    assert content["devices"]["Xtankq.XMtail"] == 3e-3
    assert content["pins"] == {"vdd": 0.007702, "vss": 0.0}
    assert content["runs"][0]["trim"] == [0, 16, 31] and content["runs"][0]["vtune"] == 0.45


# ------------------------------------------------------------------------------
# Core tail's sensitivity to its source
# ------------------------------------------------------------------------------

def tail_log(values):
    lines = ["Circuit: core currents"]
    for index, value in enumerate(values):
        lines += [f"drop {index}", f"i(vdrop) = {value:.6e}"]
    return "\n".join(lines) + "\n"


def test_tail_copy_takes_the_schematic_sizes_and_the_tail_gate(monkeypatch):
    monkeypatch.setattr(currents, "TAIL", "xtankq.xmtail")
    drain, line = currents.tail_copy(NETLIST, devices(), ["vdd", "vss"], top="core")
    assert drain == "xqvco.xtankq.sx"
    assert line.split()[1:6] == ["tailcopy_d", "xqvco.pb", "tailcopy_s", "tailcopy_s",
                                 "sg13_lv_pmos"]
    assert line.endswith("w=4u l=0.5u ng=2")


def test_tail_steps_parsed_and_sloped():
    values = currents.parse_tail(tail_log([-5.0e-3, -4.9e-3]))
    assert values == pytest.approx([5.0e-3, 4.9e-3])
    current, slope = currents.tail_slope(values)
    assert current == pytest.approx(5.0e-3)
    assert slope == pytest.approx(0.1e-3 / (currents.TAIL_STEPS[-1] - currents.TAIL_STEPS[0]))


@pytest.mark.parametrize("text", [tail_log([5.0e-3]),
                                  tail_log([5.0e-3, 4.9e-3]).replace("drop 1\n", "drop 0\n")])
def test_tail_step_missing_or_repeated_fails(text):
    with pytest.raises(currents.CurrentsError):
        currents.parse_tail(text)


def test_tail_that_gains_current_with_a_drop_fails():
    with pytest.raises(currents.CurrentsError):
        currents.tail_slope([4.9e-3, 5.0e-3])


def test_table_keeps_each_code_and_the_tail():
    runs = {0: [("a", values(scale=0.5))], 16: [("b", values())]}
    codes = {code: currents.largest(devices(), found) for code, found in runs.items()}
    worst = currents.largest(devices(), runs[0] + runs[16])
    corners = [{"name": "slow", "process": "ss", "vdd": 1.14, "temp": 125, "source": "x"}]
    points = currents.settings(["band0", "band1", "band2", *(f"trim{k}" for k in range(5))])
    content = json.loads(currents.dump(currents.table(worst, corners, points, "a test", codes,
                                                      {"slow": (4e-3, 0.02)})))
    assert content["codes"]["0"]["Xtanki.XMtail"] == pytest.approx(2e-3)
    assert content["codes"]["16"]["Xtanki.XMtail"] == pytest.approx(4e-3)
    assert content["tail"]["corners"]["slow"] == {"current_a": 0.004, "loss_a_per_v": 0.02}
