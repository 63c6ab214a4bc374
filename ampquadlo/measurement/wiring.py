# ==============================================================================
# wiring.py   core-tail fingers, swing and ratios of extracted cores
# ==============================================================================

import pathlib

import numpy as np

from ampquadlo.measurement import measure
from ampquadlo.measurement.merge import number
from ampquadlo.runs import spice

CELL = "qvco_core"
TANKS = {"i": "xtanki", "q": "xtankq"}
SCHEMATIC = spice.ROOT / "circuits" / "qvco_core.spice"
SUPPLY = "vdd"
TAIL_MODEL = "sg13_lv_pmos"

# The kit's sg13_lv_pmos is a subcircuit around one PSP device of this name. PSP reports
# ide in the channel's own direction, so a tail finger reads positive with its drain and
# source written in either order.
INNER_DEVICE = "nsg13_lv_pmos"
CURRENT = "ide"


# ------------------------------------------------------------------------------
# Netlists
# ------------------------------------------------------------------------------

def base_net(name):
    """A net's name without the piece that a resistance extraction appends (NET__*)."""
    return name.split("__", 1)[0].lower()


def tail_gate(tank, schematic=None):
    """The core's net on one tank's core-tail gate: the tank port that XMtail's gate is
    on in the schematic, as the tank's instance places it."""
    text = pathlib.Path(schematic or SCHEMATIC).read_text()
    tank_cell, core = spice.subcircuit(text, "qvco_tank"), spice.subcircuit(text, CELL)
    if tank_cell is None or core is None:
        raise ValueError(f"the schematic holds no qvco_tank or no {CELL}")
    ports, lines = tank_cell
    tails = [line.split() for line in lines if line.split()[0] == "xmtail"]
    if len(tails) != 1 or len(tails[0]) < 6 or tails[0][2] not in ports:
        raise ValueError("the schematic's qvco_tank has no XMtail with its gate on a port")
    for line in core[1]:
        words = line.split()
        if words[0] == TANKS[tank]:
            nodes = [word for word in words[1:] if "=" not in word]
            if len(nodes) != len(ports) + 1:
                raise ValueError(f"{words[0]} has {len(nodes) - 1} nodes, the tank "
                                 f"{len(ports)} ports")
            return nodes[ports.index(tails[0][2])]
    raise ValueError(f"the schematic's {CELL} has no instance {TANKS[tank]}")


def tail_fingers(text, tank, cell=CELL, gate=None):
    """Instance names and widths (m) of one tank's core-tail fingers in a flat extraction.

    A finger is a PMOS whose gate is the tank's tail gate (tail_gate when not given) and
    whose channel joins vdd to the tank's sx net, its drain and source in either order.
    """
    gate_net = (gate or tail_gate(tank)).lower()
    sx = f"{TANKS[tank]}_sx"
    body = spice.subcircuit(text, cell)
    if body is None:
        raise ValueError(f"the netlist holds no subcircuit {cell}")
    found = []
    for line in body[1]:
        words = line.split()
        if not words[0].lower().startswith("x") or len(words) < 6:
            continue
        drain, gate, source, _, model = words[1:6]
        if model.lower() != TAIL_MODEL or base_net(gate) != gate_net:
            continue
        if sorted((base_net(drain), base_net(source))) != sorted((SUPPLY, sx)):
            continue
        values = dict(word.split("=", 1) for word in words[6:] if "=" in word)
        if "w" not in values:
            raise ValueError(f"core-tail finger {words[0]} has no w")
        found.append((words[0].lower(), number(values["w"], words[0])))
    if not found:
        raise ValueError(f"no {TAIL_MODEL} with its gate on {gate_net} between {SUPPLY} and "
                         f"{sx} in {cell}; a flat extraction of the core is expected")
    return found


def tail_sources(text, tank, cell=CELL, gate=None):
    """The nets on the supply side of one tank's core-tail fingers in a flat extraction,
    each once; a capacitance-only extraction gives the supply itself."""
    names = {name for name, _ in tail_fingers(text, tank, cell, gate)}
    found = []
    for line in spice.subcircuit(text, cell)[1]:
        words = line.split()
        if words[0].lower() not in names:
            continue
        drain, _, source = words[1:4]
        net = drain if base_net(drain) == SUPPLY else source
        if net.lower() not in found:
            found.append(net.lower())
    return found


def node_vector(net, top):
    """ngspice's name of a net inside the core's instance."""
    return f"v({top}.{net})"


def current_vector(instance, top):
    """ngspice's name of a finger's drain current, as a save line and the raw file give it."""
    return f"@n.{top}.{instance}.{INNER_DEVICE}[{CURRENT}]"


# ------------------------------------------------------------------------------
# Waveforms
# ------------------------------------------------------------------------------

def swing(t, v, start):
    """Peak of a differential waveform from start on, half its peak-to-peak, V."""
    t, v = measure._waveform(t, ("v", v))
    tail = v[t >= start]
    if tail.size < 2:
        raise ValueError(f"the swing needs two samples after {start:.6g} s, found {tail.size}")
    return float(tail.max() - tail.min()) / 2


def mean(t, v, start):
    """Time average of v from start to the run's end."""
    t, v = measure._waveform(t, ("v", v))
    inside = t >= start
    if np.count_nonzero(inside) < 2 or t[-1] <= start:
        raise ValueError(f"the mean needs two samples after {start:.6g} s")
    return float(np.trapezoid(v[inside], t[inside]) / (t[inside][-1] - t[inside][0]))


# ------------------------------------------------------------------------------
# Ratios
# ------------------------------------------------------------------------------

def ratio(value, reference):
    """value / reference, for a positive reference."""
    if not (np.isfinite(value) and np.isfinite(reference)):
        raise ValueError(f"a ratio of {value} over {reference} is not finite")
    if reference <= 0:
        raise ValueError(f"a ratio needs a positive reference, got {reference}")
    return value / reference


def worst_ratio(ratios):
    """The ratio furthest from 1."""
    ratios = list(ratios)
    if not ratios:
        raise ValueError("no ratios given")
    return max(ratios, key=lambda r: abs(r - 1))


def within(value, tolerance):
    """True when a ratio lies within tolerance of 1 (0.1 for 10 %)."""
    return abs(value - 1) <= tolerance
