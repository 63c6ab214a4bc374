# ==============================================================================
# budget.py   resistance, drop and current budgets of drawn wires
# ==============================================================================

import json
import os
import pathlib
import re

import numpy as np

ROOT = pathlib.Path(__file__).resolve().parents[1]
CURRENTS = ROOT / "layout" / "currents.json"

# ------------------------------------------------------------------------------
# Kit values
# ------------------------------------------------------------------------------

ROUTING = ("Metal1", "Metal2", "Metal3", "Metal4", "Metal5", "TopMetal1", "TopMetal2")
CUTS = ("Via1", "Via2", "Via3", "Via4", "TopVia1", "TopVia2")


class BudgetError(SystemExit):
    pass


def technology_lef():
    root = pathlib.Path(os.environ.get("PDK_ROOT", "/opt/pdk"))
    return root / "ihp-sg13g2" / "libs.ref" / "sg13g2_stdcell" / "lef" / "sg13g2_tech.lef"


def read_lef(text):
    """Sheet resistance (ohm/sq), cut resistance (ohm) and DC current limits (mA/um, mA a
    cut) of the routing and cut layers, as the kit's technology LEF gives them."""
    layers = {}
    for match in re.finditer(r"^LAYER\s+(\S+)\s*\n(.*?)^END\s+\1\b", text, re.M | re.S):
        name, body = match[1], match[2]
        if name not in ROUTING + CUTS:
            continue
        if name in ROUTING:
            sheet = re.search(r"^\s*RESISTANCE\s+RPERSQ\s+([\d.eE+-]+)\s*;", body, re.M)
        else:
            sheet = re.search(r"^\s*RESISTANCE\s+([\d.eE+-]+)\s*;", body, re.M)
        density = re.search(r"^\s*DCCURRENTDENSITY\s+AVERAGE\s+([\d.eE+-]+)\s*;", body, re.M)
        if sheet is None or density is None:
            raise BudgetError(f"error: the kit's LEF gives no resistance or DC current limit "
                              f"for {name}")
        layers[name] = {"resistance": float(sheet[1]), "current_ma": float(density[1])}
    missing = [name for name in ROUTING + CUTS if name not in layers]
    if missing:
        raise BudgetError(f"error: the kit's LEF has no layer {', '.join(missing)}")
    return layers


def kit():
    path = technology_lef()
    if not path.is_file():
        raise BudgetError(f"error: the kit's technology LEF {path} does not exist")
    return read_lef(path.read_text())


# ------------------------------------------------------------------------------
# DC currents at 125 C
# ------------------------------------------------------------------------------

def read_currents(path=CURRENTS):
    """Largest DC current of every device of the core, by hierarchical name in lower case."""
    if not path.is_file():
        raise BudgetError(f"error: {path} does not exist; run make currents")
    table = json.loads(path.read_text())
    for key in ("devices", "pins"):
        if not isinstance(table.get(key), dict) or not table[key]:
            raise BudgetError(f"error: {path} has no {key}")
    devices = {name.lower(): float(value) for name, value in table["devices"].items()}
    devices.update({name.lower(): float(value)
                    for name, value in table.get("resistors", {}).items()})
    return devices, {name.lower(): float(value) for name, value in table["pins"].items()}


def read_codes(path=CURRENTS):
    """Largest DC current of every device at each trim code alone, by code."""
    table = json.loads(path.read_text()) if path.is_file() else {}
    codes = table.get("codes")
    if not isinstance(codes, dict) or not codes or not all(codes.values()):
        raise BudgetError(f"error: {path} has no currents by trim code; run make currents")
    return {int(code): {name.lower(): float(value) for name, value in found.items()}
            for code, found in codes.items()}


def read_tail(path=CURRENTS):
    """The core tail's current (A) and its loss a volt of source drop (A/V) at each corner."""
    table = json.loads(path.read_text()) if path.is_file() else {}
    corners = table.get("tail", {}).get("corners")
    if not isinstance(corners, dict) or not corners:
        raise BudgetError(f"error: {path} has no core tail's sensitivity; run make currents")
    found = {}
    for name, entry in corners.items():
        current, loss = float(entry["current_a"]), float(entry["loss_a_per_v"])
        if not current > 0 or not loss > 0:
            raise BudgetError(f"error: {path} gives the core tail {current} A and a loss of "
                              f"{loss} A/V at {name}")
        found[name] = (current, loss)
    return found


def drop_limit(tail, share):
    """The drop that costs the tail share of its current at its most sensitive corner, V."""
    return min(share * current / loss for current, loss in tail.values())


# ------------------------------------------------------------------------------
# Ledger
# ------------------------------------------------------------------------------

class Ledger:
    """Every budgeted wire and cut array with its DC current; resistances from the kit."""

    def __init__(self, layers):
        self.layers = layers
        self.items = []

    def wire(self, what, layer, length, width, current=0.0):
        """Resistance of a strip; its DC current is held to the layer's limit."""
        if width <= 0 or length < 0:
            raise BudgetError(f"error: {what}: a {layer} strip of {length} by {width} um")
        limit = self.layers[layer]["current_ma"] * 1e-3 * width
        self.items.append((what, layer, current, limit))
        return self.layers[layer]["resistance"] * length / width

    def cuts(self, what, layer, count, current=0.0):
        """Resistance of an array of cuts in parallel; its DC current is held to the limit."""
        if count < 1:
            raise BudgetError(f"error: {what}: no {layer} cut")
        limit = self.layers[layer]["current_ma"] * 1e-3 * count
        self.items.append((what, layer, current, limit))
        return self.layers[layer]["resistance"] / count

    def overloaded(self):
        return [(what, layer, current, limit) for what, layer, current, limit in self.items
                if current > limit]


# ------------------------------------------------------------------------------
# Networks
# ------------------------------------------------------------------------------

def tapped_line(segments, taps):
    """Loss of a line fed at one end, referred to the feed current, and the drops.

    segments holds the resistance of each piece from the feed onwards, and taps the
    share of the feed current that leaves after each piece (taps[k] after segments[k]).
    The loss is sum R_k (I_k / I_feed)^2, where I_k is what still flows in piece k.
    """
    if len(segments) != len(taps):
        raise ValueError("a tap after every segment")
    if any(share < 0 for share in taps) or abs(sum(taps) - 1) > 1e-6:
        raise ValueError(f"the taps' shares must be positive and add up to 1, not {sum(taps)}")
    flowing, loss = 1.0, 0.0
    for resistance, share in zip(segments, taps):
        loss += resistance * flowing ** 2
        flowing -= share
    return loss


def distributed(resistance, current):
    """Drop along a strip that delivers its current evenly over its length."""
    return resistance * current / 2


def network(resistors, loads, reference):
    """Drop of every node below the reference in a resistive network that feeds loads.

    resistors holds (node, node, ohm) and loads the current (A) that each node draws.
    A node that reaches the reference through no resistor fails.
    """
    nodes = sorted({node for a, b, _ in resistors for node in (a, b)} - {reference})
    index = {node: k for k, node in enumerate(nodes)}
    unknown = sorted(set(loads) - set(index))
    if unknown:
        raise ValueError(f"loads on nodes outside the network: {unknown}")
    conductance = np.zeros((len(nodes), len(nodes)))
    drawn = np.zeros(len(nodes))
    for a, b, ohms in resistors:
        if not ohms > 0:
            raise ValueError(f"{a} to {b}: {ohms} ohm")
        for node, other in ((a, b), (b, a)):
            if node != reference:
                conductance[index[node], index[node]] += 1 / ohms
                if other != reference:
                    conductance[index[node], index[other]] -= 1 / ohms
    for node, current in loads.items():
        drawn[index[node]] = current
    if nodes and np.linalg.matrix_rank(conductance) < len(nodes):
        raise ValueError(f"part of the network does not reach {reference}")
    drops = np.linalg.solve(conductance, drawn) if nodes else []
    return dict(zip(nodes, map(float, drops)))
