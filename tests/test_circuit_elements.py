# ==============================================================================
# test_circuit_elements.py   no ideal, controlled or code-model element in the circuits
# ==============================================================================

# The specification's verification section: no ideal source, switch, delay or amplifier
# stands in or between the IP's analog blocks. Every file of circuits/ is read, element by
# element. Kit devices and the project's blocks are subcircuit instances (X); the coil's
# pi model and the estimated wire loads are R, L, K and C, which the specification allows.
# Any other element fails, and so does a letter that the check does not know.

import pathlib

import pytest

from ampquadlo.runs import spice

CIRCUITS = spice.ROOT / "circuits"

IDEAL = {
    "v": "independent voltage source",
    "i": "independent current source",
    "e": "voltage-controlled voltage source",
    "f": "current-controlled current source",
    "g": "voltage-controlled current source",
    "h": "current-controlled voltage source",
    "b": "behavioural source",
    "a": "code-model element",
    "s": "voltage-controlled switch",
    "w": "current-controlled switch",
    "t": "lossless transmission line",
    "o": "lossy transmission line",
    "u": "uniform RC line",
    "y": "coupled transmission line",
}
ALLOWED = {"x": "subcircuit instance", "r": "resistor", "c": "capacitor", "l": "inductor",
           "k": "inductor coupling"}


def ideal_elements(text, where):
    """(where, element, kind) of each ideal, controlled or code-model element in a
    netlist's text. A text with no subcircuit, a subcircuit with no .ends or an element
    whose letter the check does not know is a ValueError."""
    lines = spice.logical_lines(text)
    if not any(line.lower().startswith(".subckt") for line in lines):
        raise ValueError(f"{where} holds no subcircuit")
    depth = 0
    found = []
    for line in lines:
        word = line.split()[0].lower()
        if word == ".subckt":
            depth += 1
        elif word == ".ends":
            depth -= 1
            if depth < 0:
                raise ValueError(f"{where}: .ends with no .subckt")
        elif word.startswith("."):
            continue
        elif word[0] in IDEAL:
            found.append((where, line.split()[0], IDEAL[word[0]]))
        elif word[0] not in ALLOWED:
            raise ValueError(f"{where}: {line.split()[0]} is an element the check does not know")
    if depth != 0:
        raise ValueError(f"{where}: a subcircuit has no .ends")
    return found


def circuit_files(folder=CIRCUITS):
    files = sorted(path for path in pathlib.Path(folder).rglob("*") if path.is_file())
    if not files:
        raise ValueError(f"{folder} holds no file")
    return files


# ------------------------------------------------------------------------------
# The product's circuits
# ------------------------------------------------------------------------------

def test_no_circuit_holds_an_ideal_controlled_or_code_model_element():
    found = []
    for path in circuit_files():
        found += ideal_elements(path.read_text(), path.name)
    assert not found, "\n".join(f"{where}: {element}, {kind}"
                                for where, element, kind in found)


def test_the_coil_and_the_wire_loads_are_read_and_pass():
    coil = ideal_elements((CIRCUITS / "coil.spice").read_text(), "coil.spice")
    pfd = (CIRCUITS / "pfd.spice").read_text()
    assert coil == [] and "Cw_up" in pfd and ideal_elements(pfd, "pfd.spice") == []


# ------------------------------------------------------------------------------
# The check against netlists with a known answer
# ------------------------------------------------------------------------------

KNOWN = """* a block with one of each
.subckt blk a b vss
Lp   a  x  1n
Rp   x  b  1.5
Kab  Lp Lq 0.6
Cw_a a  vss  3f
XM1  a  b  vss vss sg13_lv_nmos w=1u l=0.13u
Vbrk a  ab 0
Ebuf c  0  a  0  10
+    ; gain
Gm   d  0  a  0  1m
Aclk clk ff d_dff_model
Swit a  b  c  0  sw
Tdel a  0  b  0  z0=50 td=1n
.ends blk
"""


def test_every_ideal_element_of_a_known_netlist_is_named_and_the_rest_pass():
    found = ideal_elements(KNOWN, "known")
    assert [element for _, element, _ in found] == ["Vbrk", "Ebuf", "Gm", "Aclk", "Swit", "Tdel"]
    assert found[0][2] == "independent voltage source"
    assert found[1][2] == "voltage-controlled voltage source"


def test_a_source_in_a_nested_subcircuit_is_found_and_a_comment_or_continuation_is_not_an_element():
    text = """.subckt top a b
* Vnot a b 0  in a comment
X1 a b
+ inner
.subckt inner a b
Iin a b 1u
.ends inner
.ends top
"""
    assert [element for _, element, _ in ideal_elements(text, "nested")] == ["Iin"]


def test_an_element_the_check_does_not_know_fails():
    with pytest.raises(ValueError, match="does not know"):
        ideal_elements(".subckt a p n\nN1 p n psp\n.ends a\n", "osdi")


def test_a_garbled_netlist_fails():
    with pytest.raises(ValueError, match="no subcircuit"):
        ideal_elements("", "empty")
    with pytest.raises(ValueError, match="no .ends"):
        ideal_elements(".subckt a p n\nR1 p n 1k\n", "open")
    with pytest.raises(ValueError, match="no line before"):
        ideal_elements("+ R1 p n 1k\n.subckt a p n\n.ends a\n", "dangling")


def test_an_empty_folder_fails(tmp_path):
    with pytest.raises(ValueError, match="holds no file"):
        circuit_files(tmp_path)
