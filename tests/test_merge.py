# ==============================================================================
# test_merge.py   finger merge of a Magic-style netlist
# ==============================================================================

import pytest

from ampquadlo.measurement import merge

# X1 has its drain and source exchanged, X3 another length, X6 no rfmode
EXTRACTED = """* cell, extracted by Magic
.subckt cell d g s vt gv r1 r2 c1 c2 vss
X0 d g s vss sg13_lv_nmos ad=0.34p pd=2.68u as=0.19p ps=1.38u w=1u l=0.13u pre_layout=0
X1 s g d vss sg13_lv_nmos ad=0.11p pd=1.1u as=0.23p ps=1.5u w=1u l=0.13u pre_layout=0
X2 d g s vss sg13_lv_nmos ad=0.19p pd=1.38u as=0.34p ps=2.68u w=1u l=0.13u pre_layout=0
X3 d g s vss sg13_lv_nmos ad=0.5p pd=3u as=0.5p ps=3u w=2u l=0.26u pre_layout=0
X4 vt gv vt vss sg13_lv_nmos ad=0.19p pd=1.38u as=1.344p ps=14.04u w=1u l=0.5u pre_layout=0 rfmode=1
X5 vt gv vt vss sg13_lv_nmos ad=0.34p pd=2.68u as=0 ps=0 w=1u l=0.5u pre_layout=0 rfmode=1
X6 vt gv vt vss sg13_lv_nmos ad=0.34p pd=2.68u as=0.34p ps=2.68u w=1u l=0.5u pre_layout=0
X7 r2 r1 vss rppd l=4u w=0.5u b=0
X8 c1 c2 cap_cmim l=5u w=5u
Cw0 d g 1e-16
Cw1 g d 2e-16
Cw2 d vss 5e-16
Rfloat0 net_0_6 0 1e15
.ends cell
"""


def instances(text):
    found = {}
    for line in text.splitlines():
        words = line.split()
        if words and words[0][0] in "XC":
            found[words[0]] = (words[1:], dict(word.split("=") for word in words if "=" in word))
    return found


@pytest.fixture(scope="module")
def result():
    return merge.merge(EXTRACTED, "cell")


def test_summary(result):
    _, summary = result
    assert summary["devices_in"] == 9
    assert summary["devices_out"] == 6
    assert summary["farads_in"] == pytest.approx(8e-16)
    assert summary["farads_out"] == pytest.approx(8e-16)


def test_fingers_on_both_orders(result):
    nodes, values = instances(result[0])["X0"]
    assert nodes[:5] == ["d", "g", "s", "vss", "sg13_lv_nmos"]
    assert (values["w"], values["l"], values["ng"]) == ("3u", "0.13u", "3")
    assert merge.number(values["ad"], "") == pytest.approx(0.76e-12)
    assert merge.number(values["as"], "") == pytest.approx(0.64e-12)
    assert merge.number(values["pd"], "") == pytest.approx(5.56e-6)
    assert merge.number(values["ps"], "") == pytest.approx(5.16e-6)
    assert values["pre_layout"] == "0" and "rfmode" not in values
    assert "X1" not in instances(result[0]) and "X2" not in instances(result[0])


def test_other_length_stays_apart(result):
    _, values = instances(result[0])["X3"]
    assert (values["w"], values["l"], values["ng"]) == ("2u", "0.26u", "1")


def test_varactor_keeps_rfmode(result):
    found = instances(result[0])
    nodes, values = found["X4"]
    assert nodes[:4] == ["vt", "gv", "vt", "vss"]
    assert (values["w"], values["ng"], values["rfmode"], values["pre_layout"]) == ("2u", "2", "1", "0")
    assert merge.number(values["ad"], "") + merge.number(values["as"], "") == pytest.approx(1.874e-12)
    assert "rfmode" not in found["X6"][1] and found["X6"][1]["ng"] == "1"
    assert "X5" not in found


def test_zero_source_area_is_not_left_to_the_model():
    text = EXTRACTED.replace("as=1.344p ps=14.04u", "as=0 ps=0")
    _, values = instances(merge.merge(text, "cell")[0])["X4"]
    assert 0 < merge.number(values["as"], "") < 1e-20


def test_kit_devices_and_wires_kept(result):
    text = result[0]
    assert "X7 r2 r1 vss rppd l=4u w=0.5u b=0" in text
    assert "X8 c1 c2 cap_cmim l=5u w=5u" in text
    assert "Rfloat0 net_0_6 0 1e15" in text


def test_capacitors_summed_in_both_orders(result):
    found = instances(result[0])
    capacitors = {tuple(nodes[:2]): float(nodes[2]) for name, (nodes, _) in found.items() if name.startswith("Cw")}
    assert capacitors == {("d", "g"): pytest.approx(3e-16), ("d", "vss"): pytest.approx(5e-16)}


def test_header_and_ports(result):
    lines = result[0].splitlines()
    assert lines[0].startswith("* cell, fingers merged by python -m ampquadlo.measurement.merge")
    assert "never edit or commit" in lines[1]
    assert lines[2] == ".subckt cell d g s vt gv r1 r2 c1 c2 vss"
    assert lines[-1] == ".ends cell"


@pytest.mark.parametrize("old, new", [
    ("X3 d g s vss", "+ X3 d g s vss"),
    ("Rfloat0 net_0_6 0 1e15", "D1 net_0_6 0 diodevss"),
    ("X8 c1 c2 cap_cmim", "X8 c1 c2 cap_foo"),
    ("l=0.26u pre_layout=0", "l=0.26u pre_layout"),
    ("l=0.26u", "l=0.26x"),
    ("w=2u l=0.26u", "w=2u"),
    ("Cw2 d vss 5e-16", "Cw2 d vss 5e-16 $ **FLOATING"),
    ("Cw2 d vss", "Cw2 d d"),
    ("X7 r2 r1 vss rppd", "X7 r2 r1 rppd"),
    (".ends cell", ".ends other"),
    (".ends cell\n", ".ends cell\nX9 a b c d sg13_lv_nmos w=1u l=1u\n"),
    (".subckt cell", ".subckt other"),
    ("* cell, extracted by Magic", "* cell, extracted by the project"),
])
def test_garbled_input_fails(old, new):
    garbled = EXTRACTED.replace(old, new, 1)
    assert garbled != EXTRACTED
    with pytest.raises(merge.MergeError):
        merge.merge(garbled, "cell")


def test_missing_ends_fails():
    with pytest.raises(merge.MergeError, match=".ends"):
        merge.merge(EXTRACTED.replace(".ends cell\n", ""), "cell")


def test_command(tmp_path, capsys):
    source, target = tmp_path / "cell.spice", tmp_path / "merged" / "cell.spice"
    source.write_text(EXTRACTED)
    assert merge.main(["cell", "--input", str(source), "--output", str(target)]) == 0
    assert target.read_text() == merge.merge(EXTRACTED, "cell", f"Magic's netlist {source}")[0]
    assert capsys.readouterr().out.strip() == (
        "cell: 9 devices in, 6 out; parasitic capacitance 0.8 fF in, 0.8 fF out")
    assert merge.main(["cell", "--input", str(tmp_path / "missing.spice"), "--output", str(target)]) == 1
