# ==============================================================================
# startstate.py   QVCO's settled bias, tap and varactor-gate nodes
# ==============================================================================

import argparse
import hashlib
import json
import pathlib
import sys

import numpy as np

from ampquadlo.measurement import measure, record
from ampquadlo.runs import spice

RECORD = spice.ROOT / "ampquadlo" / "data" / "loop_start.json"
FILE = "start.json"

# the fixture's instances whose slow nodes are recorded, and the bias outputs between them
CELLS = {"qvco_core": "xqvco", "bias": "xbias"}
OUTPUTS = ("pbias", "nbias", "nbias_mon", "vcm")
SLOW_DEVICES = ("cap_cmim", "rppd", "rhigh")
RESISTORS = ("rppd", "rhigh", "rsil")
# every cell that the held fixture simulates; a change to any of them retires the record
TANKS = ("ip", "in", "qp", "qn")
# every QVCO deck starts its I tank at this differential kick, the Q tank at rest
KICK = {"ip": 0.05, "in": -0.05}
FIXTURE_CELLS = ("qvco_core", "bias", "coil", "lo_buffer", "div_cml_latch", "div_cml",
                 "cml2cmos", "div_tspc", "mon_select", "mon_xor", "mon_seq")
# node means over the held run's last QVCO periods
MEAN_PERIODS = 200
# the closed deck's own names for the fixture's
TOP = "xtop"


# ------------------------------------------------------------------------------
# Nodes
# ------------------------------------------------------------------------------

def _elements(netlist_text, cell):
    """Ports of one subcircuit and its lines as words, parameters left out."""
    found = spice.subcircuit(netlist_text, cell)
    if found is None:
        raise ValueError(f"the netlist holds no subcircuit {cell}")
    ports, lines = found
    return ports, [[word for word in line.split() if "=" not in word] for line in lines]


def slow_nodes(netlist_text):
    """Fixture names of the nodes that settle behind resistors: every inner node of the
    QVCO core and the bias that a resistor or MIM capacitor touches, and the bias's
    outputs."""
    nodes = set(OUTPUTS)
    for cell, instance in CELLS.items():
        ports, lines = _elements(netlist_text, cell)
        for words in lines:
            if words[0][0] != "x" or words[-1] not in SLOW_DEVICES:
                continue
            for node in words[1:3]:
                if node not in ports and node != "0":
                    nodes.add(f"{instance}.{node}")
    if len(nodes) == len(OUTPUTS):
        raise ValueError("no resistor or MIM capacitor found inside the QVCO core or the bias")
    return sorted(nodes)


def resistor_only(netlist_text):
    """Fixture names of the inner nodes of the QVCO core and the bias that only the kit's
    resistors touch. Such a node holds no charge of its own, so the operating point sets
    it from its neighbours; and with KLU, ngspice cannot force it by .ic, since the
    resistors' compiled model leaves it no diagonal element."""
    found = set()
    for cell, instance in CELLS.items():
        ports, lines = _elements(netlist_text, cell)
        touched = {}
        for words in lines:
            if words[0].startswith("."):
                continue
            kind = words[-1] if words[0][0] == "x" else words[0][0]
            nodes = words[1:-1] if words[0][0] == "x" else words[1:3]
            for node in nodes:
                touched.setdefault(node, set()).add(kind)
        found |= {f"{instance}.{node}" for node, kinds in touched.items()
                  if node not in ports and node != "0" and kinds <= set(RESISTORS)}
    return sorted(found)


def coupled(netlist_text, cell="qvco_core", instance="xqvco", tanks=TANKS):
    """{fixture node: tank node} of the QVCO core's inner nodes that a MIM capacitor joins
    to a tank node."""
    ports, lines = _elements(netlist_text, cell)
    joined = {}
    for words in lines:
        if words[0][0] != "x" or words[-1] != "cap_cmim":
            continue
        a, b = words[1:3]
        for node, other in ((a, b), (b, a)):
            if other in tanks and node not in ports:
                joined[f"{instance}.{node}"] = other
    return joined


def top_name(node):
    """The closed deck's name of a fixture node."""
    return f"{TOP}.{node}"


def digest(netlist_text, cells=None):
    """Digest of the fixture's cells as the netlist defines them, comments left out."""
    parts = []
    for cell in FIXTURE_CELLS if cells is None else cells:
        found = spice.subcircuit(netlist_text, cell)
        if found is None:
            raise ValueError(f"the netlist holds no subcircuit {cell}")
        ports, lines = found
        parts.append(" ".join([cell, *ports]))
        parts.extend(lines)
    return hashlib.sha256("\n".join(parts).encode()).hexdigest()


# ------------------------------------------------------------------------------
# Settled values
# ------------------------------------------------------------------------------

def node_means(t, clock, waves, periods=MEAN_PERIODS):
    """{node: mean over the last whole periods of clock}, from a held run's waves."""
    rises = measure.crossings(t, clock, 0.0, +1)
    if rises.size < periods + 1:
        raise ValueError(f"the held run holds {rises.size} QVCO periods, fewer than "
                         f"{periods + 1}")
    means = {}
    for node, wave in waves.items():
        means[node] = measure.clock_mean(t, wave, rises, rises[-1], periods)[0]
    return means


def ic_text(nodes, joined, kick=KICK, name=lambda node: node):
    """The .ic terms that start each node at its value. A node that a capacitor joins to a
    kicked tank node starts moved by the kick, so that the capacitor holds its settled
    charge."""
    return " ".join(f"v({name(node)})={value + kick.get(joined.get(node), 0.0):.6f}"
                    for node, value in sorted(nodes.items()))


# ------------------------------------------------------------------------------
# Record
# ------------------------------------------------------------------------------

def load(corner, netlist_text, path=RECORD):
    """The recorded start of a corner, which must belong to the fixture's present cells."""
    table = record.load(path, "cells_sha256", digest(netlist_text), "other QVCO-side cells",
                        "make loop-start")
    entry = record.corner(table, path, corner, f"make loop-start START_CORNERS={corner}")
    needed = set(slow_nodes(netlist_text))
    nodes = entry.get("nodes")
    if not isinstance(nodes, dict) or set(nodes) != needed:
        raise ValueError(f"{path}: corner {corner} does not hold exactly the slow nodes of "
                         "the present cells")
    for key in ("band", "vtune_v", "held_s"):
        if key not in entry:
            raise ValueError(f"{path}: corner {corner} has no {key}")
    values = {node: float(value) for node, value in nodes.items()}
    if not all(np.isfinite(value) for value in values.values()):
        raise ValueError(f"{path}: corner {corner} holds a value that is not finite")
    # the nodes that only resistors touch are left to the operating point
    for node in resistor_only(netlist_text):
        values.pop(node, None)
    return int(entry["band"]), float(entry["vtune_v"]), values, float(entry["held_s"])


def corner_entry(folder):
    """The start that one loop bench run in start mode wrote, and its corner."""
    found = sorted(pathlib.Path(folder).rglob(FILE))
    if len(found) != 1:
        raise ValueError(f"{folder} holds {len(found)} {FILE} files, expected one")
    entry = json.loads(found[0].read_text())
    for key in ("corner", "band", "vtune_v", "held_s", "cells_sha256", "nodes"):
        if key not in entry:
            raise ValueError(f"{found[0]} has no {key}")
    return entry


def write_record(folders, path=RECORD, command="make loop-start"):
    """The record from start-mode runs, one corner each, merged into the corners already
    held for the same cells."""
    entries = [corner_entry(folder) for folder in folders]
    digests = {entry["cells_sha256"] for entry in entries}
    if len(digests) != 1:
        raise ValueError("the runs simulated different QVCO-side cells")
    corners = {}
    for entry in entries:
        corner = entry.pop("corner")
        entry.pop("cells_sha256")
        corners[corner] = entry
    return record.write(path, f"generated by '{command}' from held runs of the QVCO fixture "
                              "(benches/loop.py loop --start); do not edit",
                        "cells_sha256", digests.pop(), corners)


def main(argv=None):
    parser = argparse.ArgumentParser(description="Write the QVCO's settled start record "
                                                 "from the loop bench's start-mode runs.")
    parser.add_argument("folders", nargs="+", type=pathlib.Path)
    parser.add_argument("--out", type=pathlib.Path, default=RECORD)
    options = parser.parse_args(argv)
    try:
        table = write_record(options.folders, options.out)
    except (ValueError, OSError) as error:
        print(f"error: {error}", file=sys.stderr)
        return 1
    print(f"wrote {options.out} with corners {', '.join(table['corners'])}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
