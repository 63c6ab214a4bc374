# ==============================================================================
# test_startstate.py   settled start record of the QVCO's slow nodes
# ==============================================================================

import json

import numpy as np
import pytest

from ampquadlo.measurement import startstate

NETLIST = """
* cells
.subckt qvco_core vdd vss ip in qp qn vtune band0 band1 band2 trim0 trim1 trim2 trim3 trim4 comp_en en pbias
X1 ip g1p cap_cmim l=27.95u w=27.95u
X2 g1p vb1 vss rppd l=100u w=0.5u b=0
X3 vb1 vss cap_cmim l=40u w=40u
X4 vdd pbias sx vdd sg13_lv_pmos w=4u l=0.5u
X5 qn a0 cap_cmim l=11u w=11u
.ends
.subckt bias vdd vss en mon_en pbias nbias nbias_mon vcm
XRset nsrc vss vss rppd w=2u l=20u
XM1 nbias nbias vss vss sg13_lv_nmos w=2u l=0.5u
.ends
"""
CELLS = ("qvco_core", "bias")


def test_slow_nodes_are_inner_nodes_on_resistors_and_capacitors():
    nodes = startstate.slow_nodes(NETLIST)
    assert nodes == sorted(["nbias", "nbias_mon", "pbias", "vcm", "xbias.nsrc",
                            "xqvco.a0", "xqvco.g1p", "xqvco.vb1"])
    # a transistor's inner node is not slow, and ports never are
    assert "xqvco.sx" not in nodes and "xqvco.ip" not in nodes


def test_coupled_nodes_follow_their_tank_node():
    joined = startstate.coupled(NETLIST)
    assert joined == {"xqvco.g1p": "ip", "xqvco.a0": "qn"}
    text = startstate.ic_text({"xqvco.g1p": 0.60, "xqvco.vb1": 0.65, "xqvco.a0": 0.0},
                              joined, {"ip": 0.05, "in": -0.05},
                              name=startstate.top_name)
    assert text == ("v(xtop.xqvco.a0)=0.000000 v(xtop.xqvco.g1p)=0.650000 "
                    "v(xtop.xqvco.vb1)=0.650000")


LADDER = NETLIST.replace("""XM1 nbias nbias vss vss sg13_lv_nmos w=2u l=0.5u
""", """XM1 nbias nbias vss vss sg13_lv_nmos w=2u l=0.5u
XRtop vcm mid vss rppd w=0.5u l=38u
XRbot mid vss vss rhigh w=0.5u l=38u
XRport vcm nbias_mon vss rppd w=0.5u l=10u
Cmid2 mid2 vss 10f
XRcap nbias mid2 vss rppd w=0.5u l=10u
""")


def test_resistor_only_nodes_are_inner_nodes_that_no_other_device_touches():
    # nsrc and mid meet only resistors; mid2 also meets a capacitor element, the QVCO
    # core's vb1 a MIM capacitor, and vcm and nbias_mon are ports
    assert startstate.resistor_only(LADDER) == ["xbias.mid", "xbias.nsrc"]
    assert startstate.resistor_only(NETLIST) == ["xbias.nsrc"]
    with pytest.raises(ValueError, match="no subcircuit bias"):
        startstate.resistor_only(NETLIST.split(".subckt bias")[0])


def test_load_leaves_resistor_only_nodes_to_the_operating_point(tmp_path, monkeypatch):
    monkeypatch.setattr(startstate, "FIXTURE_CELLS", CELLS)
    nodes = {node: 0.5 for node in startstate.slow_nodes(LADDER)}
    assert "xbias.mid" in nodes
    table = {"cells_sha256": startstate.digest(LADDER),
             "corners": {"tt": {"band": 4, "vtune_v": 0.441, "held_s": 1e-6, "nodes": nodes}}}
    path = tmp_path / "loop_start.json"
    path.write_text(json.dumps(table))
    _, _, loaded, _ = startstate.load("tt", LADDER, path)
    assert set(loaded) == set(nodes) - {"xbias.mid", "xbias.nsrc"}


def test_node_means_take_whole_periods():
    t = np.linspace(0, 100e-9, 200001)
    clock = np.sin(2 * np.pi * 2.6e9 * t)
    means = startstate.node_means(t, clock, {"g": 0.6 + 0.3 * clock, "v": 0.4 + 0 * t},
                                  periods=100)
    assert means["g"] == pytest.approx(0.6, abs=1e-4)
    assert means["v"] == pytest.approx(0.4, abs=1e-9)
    with pytest.raises(ValueError, match="fewer than"):
        startstate.node_means(t, clock, {"g": clock}, periods=1000)


def test_digest_follows_devices_not_comments():
    base = startstate.digest(NETLIST, CELLS)
    assert startstate.digest(NETLIST.replace("* cells", "* another note"), CELLS) == base
    assert startstate.digest(NETLIST.replace("l=100u", "l=90u"), CELLS) != base
    with pytest.raises(ValueError, match="no subcircuit"):
        startstate.digest(NETLIST, ("qvco_core", "pfd"))


def record(tmp_path, **changes):
    nodes = {node: 0.5 for node in startstate.slow_nodes(NETLIST)}
    entry = {"band": 4, "vtune_v": 0.441, "held_s": 1.5e-6, "nodes": nodes}
    table = {"cells_sha256": startstate.digest(NETLIST), "corners": {"tt": entry}}
    for key, value in changes.items():
        if key in table:
            table[key] = value
        else:
            entry[key] = value
    path = tmp_path / "loop_start.json"
    path.write_text(json.dumps(table))
    return path


def test_load_returns_the_corner(tmp_path, monkeypatch):
    monkeypatch.setattr(startstate, "FIXTURE_CELLS", CELLS)
    band, vtune, nodes, held = startstate.load("tt", NETLIST, record(tmp_path))
    assert (band, vtune, held) == (4, 0.441, 1.5e-6)
    assert set(nodes) == set(startstate.slow_nodes(NETLIST)) - {"xbias.nsrc"}


@pytest.mark.parametrize("changes, message", [
    ({"cells_sha256": "0" * 64}, "other QVCO-side cells"),
    ({"nodes": {"pbias": 0.5}}, "exactly the slow nodes"),
    ({"band": None}, "band"),
])
def test_load_refuses_a_stale_or_garbled_record(tmp_path, monkeypatch, changes, message):
    monkeypatch.setattr(startstate, "FIXTURE_CELLS", CELLS)
    path = record(tmp_path, **changes)
    if changes.get("band", 0) is None:
        table = json.loads(path.read_text())
        del table["corners"]["tt"]["band"]
        path.write_text(json.dumps(table))
    with pytest.raises(ValueError, match=message):
        startstate.load("tt", NETLIST, path)


def test_load_fails_on_a_missing_corner_or_file(tmp_path, monkeypatch):
    monkeypatch.setattr(startstate, "FIXTURE_CELLS", CELLS)
    with pytest.raises(ValueError, match="no corner"):
        startstate.load("slow", NETLIST, record(tmp_path))
    with pytest.raises(ValueError, match="does not exist"):
        startstate.load("tt", NETLIST, tmp_path / "none.json")
    (tmp_path / "bad.json").write_text("{")
    with pytest.raises(ValueError, match="not JSON"):
        startstate.load("tt", NETLIST, tmp_path / "bad.json")
