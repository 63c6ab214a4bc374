#!/usr/bin/env python3
# ==============================================================================
# qvco_core.py   layout of the QVCO core, drawn with gdstk
# ==============================================================================

import argparse
import json
import math
import os
import pathlib
import re
import shutil
import subprocess
import tempfile

import gdstk

import budget
from ampquadlo.measurement import merge
from ampquadlo.runs import bench, spice

ROOT = pathlib.Path(__file__).resolve().parents[1]
SCHEMATIC = ROOT / "circuits" / "qvco_core.spice"
PCELLS = ROOT / "layout" / "pcells.py"
OUTPUT = ROOT / "build" / "gds" / "qvco_core.gds"

# ------------------------------------------------------------------------------
# Layers
# ------------------------------------------------------------------------------

ACTIV     = (1, 0)
GATPOLY   = (5, 0)
CONT      = (6, 0)
METAL1    = (8, 0)
VIA1      = (19, 0)
METAL2    = (10, 0)
VIA2      = (29, 0)
METAL3    = (30, 0)
VIA3      = (49, 0)
METAL4    = (50, 0)
VIA4      = (66, 0)
METAL5    = (67, 0)
TOPVIA1   = (125, 0)
TOPMETAL1 = (126, 0)
TOPVIA2   = (133, 0)
TOPMETAL2 = (134, 0)
NWELL     = (31, 0)
PSD       = (14, 0)
PIN       = {METAL4: (50, 2), TOPMETAL2: (134, 2)}
NAMES     = {METAL1: "Metal1", METAL2: "Metal2", METAL3: "Metal3", METAL4: "Metal4",
             METAL5: "Metal5", TOPMETAL1: "TopMetal1", TOPMETAL2: "TopMetal2",
             VIA1: "Via1", VIA2: "Via2", VIA3: "Via3", VIA4: "Via4", TOPVIA1: "TopVia1",
             TOPVIA2: "TopVia2"}

# ------------------------------------------------------------------------------
# Rules used by the drawing (um)
# ------------------------------------------------------------------------------

VIA       = 0.19      # Via1 to Via4
VIA_PITCH = 0.41
STRAP     = 0.20      # Metal2 strap
COLUMN    = 0.40      # Metal3 column, signal
WIDE      = 1.20      # Metal3 column, supply and tank
COLUMN_GAP = 0.40
ROW_GAP   = 0.80
TAP       = 1.00      # tap strip height; NBL.a asks 1 um of an ntap
GRID      = 0.005

WIDE_NETS = {"vdd", "vss", "p", "n", "sx", "sc", "x"}
SUPPLIES = ("vdd", "vss")

# top metals: tank rails and supply trunks on TopMetal2
TOPVIA1_SIZE, TOPVIA1_PITCH, TOPVIA1_INSIDE = 0.42, 0.84, 0.42
TOPVIA2_SIZE, TOPVIA2_PITCH, TOPVIA2_INSIDE = 0.90, 1.96, 0.50
RAIL       = 30.0     # tank rail width
RAIL_STRAP = 10.0     # straps of the devices on the rails, for their resistance
RAIL_GAP   = 5.0      # TopMetal2 spacing of wide lines
TRUNK      = 10.0     # supply trunk width
RAIL_TOP   = 17.0     # above the node rows that reach the coupling resistors
TRUNK_Y    = {"vdd": RAIL_TOP + RAIL_GAP + 1.0, "vss": RAIL_TOP + RAIL_GAP + 1.0 + TRUNK + RAIL_GAP}
FEED       = 12.0     # TopMetal1 riser from a fed row to the vdd trunk
SUPPLY_COLUMN = 2.0   # holds a stack up to the trunks
WELL_GAP   = 1.8
M1_STRIP   = 0.21
M1_WIDE    = 0.30     # fits between the gates of a 0.13 um device at its 0.51 um pitch

# Every current limit holds with this share to spare, for the model's spread at 125 C.
MARGIN = 0.8

LEDGER = budget.Ledger(budget.kit())
CURRENT, PIN_CURRENT = budget.read_currents()
CODE_CURRENT = budget.read_codes()


def device_current(name):
    """Largest DC current of a device at 125 C; a tank device takes the larger tank's."""
    found = [value for key, value in CURRENT.items()
             if key == name.lower() or key.endswith("." + name.lower())]
    if not found:
        raise budget.BudgetError(f"error: layout/currents.json has no current for {name}")
    return max(found)


def snap(value):
    return round(value / GRID) * GRID


def box(cell, layer, x1, y1, x2, y2):
    cell.add(gdstk.rectangle((snap(min(x1, x2)), snap(min(y1, y2))),
                             (snap(max(x1, x2)), snap(max(y1, y2))),
                             layer=layer[0], datatype=layer[1]))


THIN_CUTS = (VIA1, VIA2, VIA3, VIA4)
ARRAY_PITCH = 0.48    # V*.b1: 0.29 um between cuts, one way, in arrays over 3 by 3


def fit(span, size, pitch, inside):
    return int((span - 2 * inside - size) // pitch + 1e-9) + 1


def vias(cell, layer, x, y, columns=1, rows=1, size=VIA, pitch=VIA_PITCH):
    """An array of cuts centred on (x, y); returns the number of cuts."""
    pitch_x = pitch
    if layer in THIN_CUTS and columns > 3 and rows > 3:
        pitch_x = max(pitch, ARRAY_PITCH)
    for i in range(columns):
        for j in range(rows):
            # the array's corner on the grid, so that every cut keeps its size and spacing
            cx = snap(x - (columns - 1) / 2 * pitch_x) + i * pitch_x
            cy = snap(y - (rows - 1) / 2 * pitch) + j * pitch
            box(cell, layer, cx - size / 2, cy - size / 2, cx + size / 2, cy + size / 2)
    return columns * rows


def fill_cuts(cell, layer, x1, y1, x2, y2):
    """As many cuts of a layer as fit inside a rectangle with their enclosure; their count."""
    size, pitch, inside = {TOPVIA1: (TOPVIA1_SIZE, TOPVIA1_PITCH, TOPVIA1_INSIDE),
                           TOPVIA2: (TOPVIA2_SIZE, TOPVIA2_PITCH, TOPVIA2_INSIDE)}.get(
                               layer, (VIA, VIA_PITCH, 0.06))
    x1, x2 = min(x1, x2), max(x1, x2)
    y1, y2 = min(y1, y2), max(y1, y2)
    columns = fit(x2 - x1, size, pitch, inside)
    rows = fit(y2 - y1, size, pitch, inside)
    if layer in THIN_CUTS and columns > 3 and rows > 3:
        columns = fit(x2 - x1, size, ARRAY_PITCH, inside)
    if columns < 1 or rows < 1:
        raise budget.BudgetError(f"error: no {NAMES[layer]} cut fits in "
                                 f"{x2 - x1:.2f} by {y2 - y1:.2f} um")
    return vias(cell, layer, (x1 + x2) / 2, (y1 + y2) / 2, columns, rows, size, pitch)


def top_stack(cell, what, x1, y1, x2, y2, bottom, top, current):
    """A stack of pads and cut arrays over a rectangle, from one metal to another; its
    resistance, each cut array being held to its current limit."""
    order = [METAL3, METAL4, METAL5, TOPMETAL1, TOPMETAL2]
    cuts = {METAL3: VIA3, METAL4: VIA4, METAL5: TOPVIA1, TOPMETAL1: TOPVIA2}
    low, high = order.index(bottom), order.index(top)
    resistance = 0.0
    for level in range(low, high + 1):
        box(cell, order[level], x1, y1, x2, y2)
        if level < high:
            # a cut's enclosure by the metal above decides how close it may come
            layer = cuts[order[level]]
            count = fill_cuts(cell, layer, x1, y1, x2, y2)
            resistance += LEDGER.cuts(what, NAMES[layer], count, current)
    return resistance


STACK = [(METAL1, VIA1), (METAL2, VIA2), (METAL3, VIA3), (METAL4, VIA4), (METAL5, None)]


def stack(cell, x, y, bottom, top, columns=2, rows=2):
    """Via stack from one metal to another, with a landing pad on every level."""
    names = [metal for metal, _ in STACK]
    low, high = names.index(bottom), names.index(top)
    half_x = (columns - 1) * VIA_PITCH / 2 + VIA / 2 + 0.06
    half_y = (rows - 1) * VIA_PITCH / 2 + VIA / 2 + 0.06
    for level in range(low, high + 1):
        box(cell, names[level], x - half_x, y - half_y, x + half_x, y + half_y)
        if level < high:
            vias(cell, STACK[level][1], x, y, columns, rows)


# ------------------------------------------------------------------------------
# Schematic
# ------------------------------------------------------------------------------

def read_schematic(path=SCHEMATIC):
    """Subcircuits of the core: ports and instances (name, nets, model, parameters)."""
    subcircuits, current = {}, None
    for line in spice.logical_lines(path.read_text()):
        words = line.split()
        keyword = words[0].lower()
        if keyword == ".subckt":
            current = subcircuits[words[1]] = {"ports": words[2:], "devices": []}
        elif keyword == ".ends":
            current = None
        elif current is None:
            raise ValueError(f"{path}: line outside a subcircuit: {line}")
        elif keyword.startswith("x"):
            parameters = dict(word.split("=", 1) for word in words[1:] if "=" in word)
            plain = [word for word in words[1:] if "=" not in word]
            current["devices"].append({"name": words[0], "nets": plain[:-1], "model": plain[-1],
                                       "parameters": parameters})
        else:
            raise ValueError(f"{path}: the drawn core holds only kit devices and subcircuits, "
                             f"not: {line}")
    return subcircuits


def micron(value):
    match = re.fullmatch(r"([\d.]+)u", value)
    if match is None:
        raise ValueError(f"a size in um was expected, not {value}")
    return float(match[1])


# ------------------------------------------------------------------------------
# Device cells from the kit's PCells
# ------------------------------------------------------------------------------

class Devices:
    """Collects the PCell variants that the drawing asks for, then makes them in KLayout."""

    def __init__(self):
        self.wanted = {}
        self.cells = {}

    def name(self, pcell, parameters):
        key = pcell + "_" + "_".join(f"{k}{v}" for k, v in sorted(parameters.items()))
        key = re.sub(r"[^A-Za-z0-9_]", "p", key)
        self.wanted[key] = [key, pcell, parameters]
        return key

    def make(self, folder):
        spec = folder / "pcells.json"
        out = folder / "devices.gds"
        spec.write_text(json.dumps(list(self.wanted.values())))
        environment = dict(os.environ)
        kit = pathlib.Path(os.environ.get("PDK_ROOT", "/opt/pdk")) / "ihp-sg13g2"
        environment["KLAYOUT_PATH"] = str(kit / "libs.tech" / "klayout")
        klayout = shutil.which("klayout")
        if klayout is None:
            raise SystemExit("error: klayout is not installed")
        done = subprocess.run([klayout, "-zz", "-r", str(PCELLS), "-rd", f"spec={spec}",
                               "-rd", f"out={out}"], env=environment, capture_output=True,
                              text=True, timeout=600)
        if done.returncode != 0 or not out.is_file():
            raise SystemExit(f"error: KLayout failed on the PCells:\n{done.stdout}{done.stderr}")
        library = gdstk.read_gds(str(out))
        for cell in library.cells:
            # the PCells' pin shapes would read as extra ports of the top cell
            cell.filter([(layer, 2) for layer in range(256)], remove=True)
            self.cells[cell.name] = cell
        missing = set(self.wanted) - set(self.cells)
        if missing:
            raise SystemExit(f"error: KLayout did not make {sorted(missing)}")


DEVICES = Devices()

# ------------------------------------------------------------------------------
# Net columns
# ------------------------------------------------------------------------------

class Columns:
    """Vertical Metal3 lines, one a net, that a group's straps end on.

    A column is as wide as its net's DC current asks, and gaps holds room kept before
    a net, for a rail above it or for nets still to come."""

    def __init__(self, x, nets, currents=None, gaps=None):
        self.x, self.width, self.reach, self.current = {}, {}, {}, {}
        position = x
        for net in nets:
            current = (currents or {}).get(net, 0.0)
            width = WIDE if net in WIDE_NETS else COLUMN
            if net in ("vdd", "vss"):
                width = SUPPLY_COLUMN
            if net in BRANCH_NETS:
                width = BRANCH_COLUMN
            width = max(width, math.ceil(current / (MARGIN * 2e-3) / 0.05) * 0.05)
            position += (gaps or {}).get(net, 0.0)
            self.x[net] = position + width / 2
            self.width[net] = width
            self.reach[net] = []
            self.current[net] = current
            position += width + COLUMN_GAP
        self.end = position

    def touch(self, net, y, half=0.0):
        self.reach[net] += [y - half, y + half]

    def draw(self, cell, name=""):
        for net, ys in self.reach.items():
            if not ys:
                continue
            x, half = self.x[net], self.width[net] / 2
            box(cell, METAL3, x - half, min(ys) - 0.45, x + half, max(ys) + 0.45)
            LEDGER.wire(f"{name} column {net}", "Metal3", max(ys) - min(ys), self.width[net],
                        self.current[net])

    def across(self, net):
        """Cuts that fit across a column."""
        return max(1, int((self.width[net] - VIA - 0.12) // VIA_PITCH) + 1)


class LocalColumns(Columns):
    """A group's columns, with some nets taken by short local columns instead."""

    def __init__(self, columns, local):
        self.columns = columns
        self.x = dict(columns.x, **{net: x for net, (x, _) in local.items()})
        self.width = dict(columns.width, **{net: width for net, (_, width) in local.items()})
        self.reach = {net: [] for net in local}

    def touch(self, net, y, half=0.0):
        if net in self.reach:
            self.reach[net] += [y - half, y + half]
        else:
            self.columns.touch(net, y, half)


def strap(cell, columns, net, x_from, y, height=STRAP, layer=METAL2, current=0.0, what=""):
    """Horizontal strap from x_from to the net's column, with its cuts there; returns the
    strap's resistance and that of its cuts."""
    x = columns.x[net]
    across = columns.across(net)
    rows = max(1, int((height - VIA - 0.01) // VIA_PITCH) + 1)
    pitch = VIA_PITCH
    if across > 3 and rows > 3:
        across = fit(columns.width[net], VIA, ARRAY_PITCH, 0.06)
        pitch = ARRAY_PITCH if across > 3 else VIA_PITCH
    reach = (across - 1) * pitch / 2 + VIA / 2 + 0.06
    box(cell, layer, x_from, y - height / 2, x + (reach if x > x_from else -reach),
        y + height / 2)
    cut = VIA2 if layer == METAL2 else VIA3
    count = vias(cell, cut, x, y, columns=across, rows=rows)
    columns.touch(net, y, height / 2)
    what = what or f"strap to {net}"
    resistance = LEDGER.wire(what, NAMES[layer], abs(x - x_from), height, current)
    return resistance, LEDGER.cuts(what, NAMES[cut], count, current)


# ------------------------------------------------------------------------------
# Device rows
# ------------------------------------------------------------------------------

class Rows:
    """Devices stacked downwards, each right-aligned at x_end, strapped to the columns."""

    def __init__(self, cell, columns, x_end, y_top):
        self.cell, self.columns, self.x_end, self.y = cell, columns, x_end, y_top
        self.left = x_end
        self.straps, self.places, self.strap_y, self.gate_path = {}, {}, {}, {}
        self.supply, self.feeds, self.sources = {}, {}, {}
        self.feed_stop = x_end
        self.well = None

    def gap(self, height):
        self.y -= height

    # MOS -----------------------------------------------------------------------

    def mos(self, device):
        """One MOS row: gate strap below the active, source over it, drain above it.

        The source strap over the active and the drain strap above it are as tall as the
        device's DC current asks, and so are the Metal1 strips that feed them."""
        d, g, s, b = device["nets"]
        model = device["model"]
        w, l, ng = (micron(device["parameters"]["w"]), micron(device["parameters"]["l"]),
                    int(device["parameters"].get("ng", 1)))
        finger = w / ng
        pitch = l + 0.38
        length = ng * pitch + 0.3
        pmos = "pmos" in model
        cell_name = DEVICES.name("pmos" if pmos else "nmos",
                                 {"w": f"{w:.4g}u", "l": f"{l:.4g}u", "ng": str(ng)})
        bigger = finger >= 1.5
        varactor = d == s
        current = 0.0 if varactor else device_current(device["name"])
        name = device["name"]

        # strips and straps from the device's current
        strips = min(ng // 2 + 1, (ng + 1) // 2)
        per_strip = current / strips if strips else current
        strip = M1_STRIP if per_strip <= MARGIN * 1e-3 * M1_STRIP else M1_WIDE
        height = max(0.62 if bigger else STRAP,
                     math.ceil(current / (MARGIN * 2e-3) / 0.02) * 0.02)
        if name in BANK_SWITCHES or varactor:
            height = max(height, min(finger - 0.1, RAIL_STRAP))
        tall = max(height, RAIL_STRAP if name in RAIL_DEVICES + BANK_SWITCHES else 0.0)
        if not varactor and height > finger + 0.04:
            raise budget.BudgetError(f"error: {name}'s source strap needs {height:.2f} um, "
                                     f"more than its {finger:.2f} um finger")
        if (s in SUPPLIES and current > 0) or name in CORE_PAIR:
            # the strap covers the finger, for a supply's drop to its farthest finger and
            # for the core pair's source path
            height = max(height, finger - 0.1)
        extension = 0.0 if varactor else 0.3 + tall + 0.1
        if pmos and self.well not in (None, b):
            # NW.b1: wells on different nets stand 1.8 um apart
            self.y -= WELL_GAP
        top = self.y
        y0 = top - finger - extension
        span = length
        x0 = self.x_end - span
        cell = self.cell
        cell.add(gdstk.Reference(cell_name, (snap(x0), snap(y0))))
        rows = max(1, int((min(height, finger - 0.1) - VIA - 0.01) // VIA_PITCH) + 1)
        half = strip / 2

        # source strips (and every strip of a varactor) over the active, drains above it
        for k in range(ng + 1):
            x = x0 + k * pitch + 0.15
            if k % 2 == 0 or varactor:
                low = max(y0 + finger / 2 - height / 2 - 0.05, y0)
                box(cell, METAL1, x - half, low, x + half, min(y0 + finger / 2 + height / 2 + 0.05,
                                                               y0 + finger))
                vias(cell, VIA1, x, y0 + finger / 2, rows=rows)
            else:
                box(cell, METAL1, x - half, y0 + finger - 0.05, x + half, y0 + finger + extension)
                vias(cell, VIA1, x, y0 + finger + 0.3 + tall / 2,
                     rows=max(1, int((tall - VIA - 0.01) // VIA_PITCH) + 1))
        if not varactor:
            LEDGER.wire(f"{name} Metal1 strips", "Metal1", finger, strip, per_strip)
            LEDGER.cuts(f"{name} Via1 a strip", "Via1", rows, per_strip)

        # gate bar below the active, contacted at every finger
        box(cell, GATPOLY, x0 + 0.24, y0 - 0.48, x0 + (ng - 1) * pitch + 0.34 + l + 0.1,
            y0 - 0.18)
        for j in range(ng):
            vias(cell, CONT, x0 + j * pitch + 0.34 + l / 2, y0 - 0.33, size=0.16)
        first_contact = x0 + 0.34 + l / 2
        x_gate = self.x_end + 0.45
        wide = varactor or name in RAIL_DEVICES
        bar = CORE_GATE_BAR if name in CORE_PAIR else GATE_BAR
        if wide:
            # the gate of a varactor or of a pair on the rails carries its share of the
            # tank's current, so its bar is cut to Metal2 along its whole length
            low = y0 - 0.285 - bar
            box(cell, METAL1, first_contact - 0.13, low, x_gate + 0.145, y0 - 0.25)
            rows_gate = fit(bar, VIA, VIA_PITCH, 0.06)
            count = fit(x_gate - first_contact + 0.1, VIA,
                        ARRAY_PITCH if rows_gate > 3 else VIA_PITCH, 0.0)
            count = vias(cell, VIA1, (first_contact + x_gate) / 2, low + bar / 2,
                         columns=count, rows=rows_gate)
            box(cell, METAL2, first_contact - 0.13, low, x_gate + 0.1, y0 - 0.285)
            self.gate_path[name] = LEDGER.cuts(f"{name} gate", "Via1", count) + \
                LEDGER.wire(f"{name} gate along the row", "Metal2", span, bar) / 3
        else:
            box(cell, METAL1, first_contact - 0.13, y0 - 0.41, x_gate + 0.145, y0 - 0.25)
            box(cell, METAL1, x_gate - 0.145, y0 - 0.475, x_gate + 0.145, y0 - 0.185)
            vias(cell, VIA1, x_gate, y0 - 0.33)

        # straps to the columns
        box(cell, METAL2, x0 - 0.05, y0 + finger / 2 - height / 2, self.x_end, y0 + finger / 2 + height / 2)
        along = LEDGER.wire(f"{name} source strap", "Metal2", span, height, current)
        self.sources[name] = {"y": y0 + finger / 2, "height": height, "along": along,
                              "x": (x0, self.x_end), "cuts": rows * strips, "strip": strip,
                              "strips": strips, "finger": finger, "current": current}
        self.straps[(name, s)] = strap(cell, self.columns, s, self.x_end - 0.2, y0 + finger / 2,
                                       height, current=current, what=f"{name} source to {s}")
        if s in SUPPLIES and current > 0:
            # A finger's own Via1 cuts. They run the strap's height, which covers the
            # finger, so the Metal1 strip carries its current only from a contact to the
            # nearest cut.
            finger_path = per_strip * (LEDGER.layers["Via1"]["resistance"] / rows +
                                       LEDGER.layers["Metal1"]["resistance"] * VIA_PITCH / strip / 2)
            self.supply[name] = {"net": s, "y": y0 + finger / 2, "x": (x0, self.x_end),
                                 "along": along, "current": current, "finger": finger_path,
                                 "diode": g == d}
        if name in FED_ROWS:
            self.feed(name, x0, y0 + finger / 2, height, current)
        if not varactor:
            y_drain = y0 + finger + 0.3 + tall / 2
            box(cell, METAL2, x0 - 0.05, y_drain - tall / 2, self.x_end, y_drain + tall / 2)
            LEDGER.wire(f"{name} drain strap", "Metal2", span, tall, current)
            self.straps[(name, d)] = strap(cell, self.columns, d, self.x_end - 0.2, y_drain,
                                           tall, current=current, what=f"{name} drain to {d}")
        # a gate whose column lies to the left, as a bank switch's does, starts its strap
        # right of the gate's cut
        x_from = x_gate - 0.15 if self.columns.x[g] > x_gate else x_gate + 0.15
        if wide:
            self.straps[(name, g)] = strap(cell, self.columns, g, x_from,
                                           y0 - 0.285 - bar / 2, bar,
                                           what=f"{name} gate to {g}")
            self.strap_y[(name, g)] = y0 - 0.285 - bar / 2
        else:
            self.straps[(name, g)] = strap(cell, self.columns, g, x_from, y0 - 0.33)
        drain_rows = max(1, int((tall - VIA - 0.01) // VIA_PITCH) + 1)
        self.places[name] = (x0, y0, finger, span, tall, drain_rows, strip, strips)

        # tap strip below, to the bulk
        tap_length = max(span, 2.0)
        tap_name = DEVICES.name("ntap1" if pmos else "ptap1",
                                {"w": f"{tap_length:.4g}u", "l": f"{TAP:.4g}u"})
        y_tap = y0 - 0.9 - TAP
        if wide:
            y_tap = y0 - 0.285 - bar - 0.3 - TAP
        cell.add(gdstk.Reference(tap_name, (snap(self.x_end - tap_length), snap(y_tap))))
        box(cell, METAL2, self.x_end - tap_length + 0.3, y_tap + TAP / 2 - 0.1,
            self.x_end, y_tap + TAP / 2 + 0.1)
        vias(cell, VIA1, self.x_end - 0.4, y_tap + TAP / 2)
        strap(cell, self.columns, b, self.x_end - 0.3, y_tap + TAP / 2)
        self.left = min(self.left, x0, self.x_end - tap_length)
        bottom = y_tap
        if pmos:
            box(cell, NWELL, self.x_end - max(span, tap_length) - 0.31, y_tap - 0.31,
                self.x_end + 0.31, y0 + finger + 0.31)
            bottom = y_tap - 0.31
        self.well = b if pmos else None
        self.y = bottom - ROW_GAP
        return y0

    def feed(self, name, x0, y, height, current):
        """A supply row's source strap carried up to TopMetal1 along its length, short of
        the tank's rails, and from its far end up to the supply trunk."""
        cell = self.cell
        x1, x2 = x0 + 0.2, min(self.x_end - 0.2, self.feed_stop)
        y1, y2 = y - height / 2, y + height / 2
        up = LEDGER.cuts(f"{name} feed", "Via2", fill_cuts(cell, VIA2, x1, y1, x2, y2), current)
        up += top_stack(cell, f"{name} feed", x1, y1, x2, y2, METAL3, TOPMETAL1, current)
        along = LEDGER.wire(f"{name} feed along the row", "TopMetal1", x2 - x1, height, current)
        trunk = TRUNK_Y["vdd"]
        box(cell, TOPMETAL1, x1, y1, x1 + FEED, trunk + TRUNK)
        riser = LEDGER.wire(f"{name} feed to the trunk", "TopMetal1", trunk + TRUNK / 2 - y, FEED,
                            current)
        riser += LEDGER.cuts(f"{name} feed to the trunk", "TopVia2",
                             fill_cuts(cell, TOPVIA2, x1, trunk, x1 + FEED, trunk + TRUNK), current)
        self.feeds[name] = {"x": (x1, x2), "up": up, "along": along, "riser": riser,
                            "riser_x": x1 + FEED / 2}

    def dac(self, device_of, layout, unit_current, pt="pt", vdd="vdd"):
        """Common-centroid rows of 2-finger units; layout holds a code or None (dummy) a slot,
        and unit_current the DC current of one unit of each code."""
        unit = device_of[0]
        w, l = micron(unit["parameters"]["w"]), micron(unit["parameters"]["l"])
        ng = int(unit["parameters"]["ng"])
        finger = w / ng
        pitch = l + 0.38
        length = 2 * pitch + 0.3
        cell_name = DEVICES.name("pmos", {"w": f"{2 * finger:.4g}u", "l": f"{l:.4g}u", "ng": "2"})
        codes = sorted({code for row in layout for code in row if code is not None})
        cell = self.cell
        for index, row in enumerate(layout):
            span = len(row) * (length + 0.6) - 0.6
            x0 = self.x_end - span
            self.left = min(self.left, x0)
            tracks = {code: finger + 0.45 + 0.5 * index for index, code in enumerate(codes)}
            y0 = self.y - finger - max(tracks.values()) - 0.3
            for slot, code in enumerate(row):
                ux = x0 + slot * (length + 0.6)
                cell.add(gdstk.Reference(cell_name, (snap(ux), snap(y0))))
                box(cell, GATPOLY, ux + 0.24, y0 - 0.48, ux + pitch + 0.34 + l + 0.1, y0 - 0.18)
                for j in range(2):
                    vias(cell, CONT, ux + j * pitch + 0.34 + l / 2, y0 - 0.33, size=0.16)
                for k in (0, 2):
                    x = ux + k * pitch + 0.15
                    box(cell, METAL1, x - 0.105, y0 + finger / 2 - 0.36, x + 0.105, y0 + finger / 2 + 0.36)
                    vias(cell, VIA1, x, y0 + finger / 2, rows=2)
                x = ux + pitch + 0.15
                if code is None:
                    # dummy: every terminal on vdd, so the comparison drops it
                    box(cell, METAL1, x - 0.105, y0 + finger / 2 - 0.36, x + 0.105, y0 + finger / 2 + 0.36)
                    vias(cell, VIA1, x, y0 + finger / 2, rows=2)
                    box(cell, METAL1, ux + 0.07, y0 - 0.41, ux + 0.23, y0)
                    box(cell, METAL1, ux + 0.07, y0 - 0.41, ux + 2 * pitch + 0.23, y0 - 0.25)
                else:
                    box(cell, METAL1, x - 0.105, y0 + finger - 0.05, x + 0.105, y0 + tracks[code] + 0.15)
                    vias(cell, VIA1, x, y0 + tracks[code])
                    box(cell, METAL1, ux + 0.24, y0 - 0.41, ux + pitch + 0.34 + l + 0.05, y0 - 0.25)

            # gate line over the units' bars, leaving Metal1 before the last dummy
            live = [slot for slot, code in enumerate(row) if code is not None]
            first = x0 + live[0] * (length + 0.6) + 0.24
            x_gate = x0 + live[-1] * (length + 0.6) + length + 0.3
            box(cell, METAL1, first, y0 - 0.41, x_gate + 0.145, y0 - 0.25)
            box(cell, METAL1, x_gate - 0.145, y0 - 0.475, x_gate + 0.145, y0 - 0.185)
            vias(cell, VIA1, x_gate, y0 - 0.33)
            strap(cell, self.columns, pt, x_gate - 0.15, y0 - 0.33)

            # supply and code straps, each with the row's own share of the cells' current
            shares = {code: sum(unit_current[code] for slot in row if slot == code)
                      for code in codes}
            row_current = sum(shares.values())
            box(cell, METAL2, x0 - 0.05, y0 + finger / 2 - 0.31, self.x_end, y0 + finger / 2 + 0.31)
            LEDGER.wire(f"DAC row {index} supply strap", "Metal2", span, 0.62, row_current)
            strap(cell, self.columns, vdd, self.x_end - 0.2, y0 + finger / 2, 0.62,
                  current=row_current, what=f"DAC row {index} supply to {vdd}")
            for code, track in tracks.items():
                height = max(STRAP, math.ceil(shares[code] / (MARGIN * 2e-3) / 0.02 - 1e-9) * 0.02)
                box(cell, METAL2, x0, y0 + track - height / 2, self.x_end, y0 + track + height / 2)
                LEDGER.wire(f"DAC row {index} {code} strap", "Metal2", span, height, shares[code])
                strap(cell, self.columns, code, self.x_end - 0.2, y0 + track, height,
                      current=shares[code], what=f"DAC row {index} {code} to its column")

            tap_name = DEVICES.name("ntap1", {"w": f"{span:.4g}u", "l": f"{TAP:.4g}u"})
            y_tap = y0 - 0.9 - TAP
            cell.add(gdstk.Reference(tap_name, (snap(x0), snap(y_tap))))
            box(cell, METAL2, x0 + 0.3, y_tap + TAP / 2 - 0.1, self.x_end, y_tap + TAP / 2 + 0.1)
            vias(cell, VIA1, self.x_end - 0.4, y_tap + TAP / 2)
            strap(cell, self.columns, vdd, self.x_end - 0.3, y_tap + TAP / 2)
            box(cell, NWELL, x0 - 0.31, y_tap - 0.31, self.x_end + 0.31, y0 + finger + 0.31)
            # one implant over the row, as the units' own would leave 0.24 um gaps
            box(cell, PSD, x0 - 0.18, y0 - 0.3, self.x_end + 0.18, y0 + finger + 0.3)
            self.y = y_tap - 0.31 - ROW_GAP

    # resistors -----------------------------------------------------------------

    def resistor(self, device):
        """A kit resistor laid along x, its near end at x_end."""
        first, second = device["nets"][:2]
        l, w = micron(device["parameters"]["l"]), micron(device["parameters"]["w"])
        cell_name = DEVICES.name(device["model"], {"w": f"{w:.4g}u", "l": f"{l:.4g}u"})
        top = self.y
        y0 = top - 1.3
        x_near = self.x_end - 0.61
        self.left = min(self.left, x_near - l - 0.61)
        self.cell.add(gdstk.Reference(cell_name, (snap(x_near), snap(y0)), rotation=math.pi / 2))
        near = (x_near + 0.28, y0 + w / 2)
        far = (x_near - l - 0.28, y0 + w / 2)
        vias(self.cell, VIA1, *near)
        vias(self.cell, VIA1, *far)
        box(self.cell, METAL2, near[0] - 0.15, near[1] - 0.1, near[0] + 0.15, near[1] + 0.1)
        current = device_current(device["name"])
        strap(self.cell, self.columns, first, near[0] - 0.15, near[1], current=current,
              what=f"{device['name']} to {first}")
        box(self.cell, METAL2, far[0] - 0.1, far[1] - 0.15, far[0] + 0.1, y0 + 1.1)
        strap(self.cell, self.columns, second, far[0] - 0.1, y0 + 1.0, current=current,
              what=f"{device['name']} to {second}")
        self.y = y0 - 0.2 - ROW_GAP


# ------------------------------------------------------------------------------
# Capacitors
# ------------------------------------------------------------------------------

CAP_GAP = 7.0


def capacitor_pair(cell, columns, devices, x_near, y_top):
    """MIM capacitors side by side from x_near outwards, each reaching the columns on Metal4."""
    size = max(micron(device["parameters"]["w"]) for device in devices)
    y0 = y_top - size - 0.6
    x = x_near
    for index, device in enumerate(devices):
        plus, minus = device["nets"][:2]
        w = micron(device["parameters"]["w"])
        cell_name = DEVICES.name("cmim", {"w": f"{w:.4g}u", "l": f"{w:.4g}u"})
        cell.add(gdstk.Reference(cell_name, (snap(x), snap(y0))))

        # bottom plate (Metal5) on the near side
        y_bottom = y0 + 1.5 + 2.0 * index
        box(cell, METAL5, x - 2.2, y_bottom - 0.4, x - 0.6, y_bottom + 0.4)
        stack(cell, x - 1.8, y_bottom, METAL4, METAL5)
        strap(cell, columns, minus, x - 1.8, y_bottom, height=0.62, layer=METAL4)

        # top plate (TopMetal1) to a Metal5 island beyond the bottom plate
        y_top_plate = y0 + w - 2.0 - 2.0 * index
        box(cell, TOPMETAL1, x - 5.0, y_top_plate - 0.82, x + 1.0, y_top_plate + 0.82)
        box(cell, METAL5, x - 4.9, y_top_plate - 0.5, x - 3.7, y_top_plate + 0.5)
        vias(cell, TOPVIA1, x - 4.3, y_top_plate, size=0.42)
        stack(cell, x - 4.3, y_top_plate, METAL4, METAL5)
        strap(cell, columns, plus, x - 4.3, y_top_plate, height=0.62, layer=METAL4)
        x += w + CAP_GAP
    return y0 - 0.6 - 3.0, x - CAP_GAP + 0.6


# ------------------------------------------------------------------------------
# Groups
# ------------------------------------------------------------------------------

# Every device is a kit PCell sized from circuits/qvco_core.spice, so the drawing and
# the schematic hold one set of sizes. A row takes its nets to the group's Metal3
# columns on Metal2 straps, and a capacitor on Metal4.

def by_name(devices):
    return {device["name"]: device for device in devices}


def net_currents(devices):
    """DC current that each net's column carries at most: what flows into the net from
    its devices, or out of it into them, whichever is larger."""
    into, out = {}, {}
    for device in devices:
        model = device["model"]
        if model in ("sg13_lv_nmos", "sg13_lv_pmos"):
            d, _, s, _ = device["nets"]
            if d == s:
                continue
            current = device_current(device["name"])
            source, sink = (d, s) if model == "sg13_lv_nmos" else (s, d)
            out[source] = out.get(source, 0.0) + current
            into[sink] = into.get(sink, 0.0) + current
        elif model in ("rppd", "rhigh"):
            current = device_current(device["name"])
            for net in device["nets"][:2]:
                out[net] = out.get(net, 0.0) + current
                into[net] = into.get(net, 0.0) + current
    return {net: max(into.get(net, 0.0), out.get(net, 0.0)) for net in set(into) | set(out)}


class Group:
    """A cell of device rows, right-aligned at x = 0, with its net columns to the right."""

    def __init__(self, name, devices, ports=None, first=("vdd",), last=("vss",), gaps=None):
        """ports are the nets that reach the top cell; None lets every net of the group."""
        self.name = name
        self.devices = devices
        self.cell = gdstk.Cell(name)
        nets = []
        for device in devices:
            nets += [net for net in device["nets"] if net not in nets]
        order = list(first) + [net for net in nets if net not in first and net not in last]
        order += [net for net in last if net in nets or net in ("vdd", "vss")]
        self.nets = set(order)
        self.ports = self.nets if ports is None else set(ports)
        self.columns = Columns(2.0, list(dict.fromkeys(order)), net_currents(devices), gaps)
        self.rows = Rows(self.cell, self.columns, 0.0, 0.0)
        self.bottom = 0.0
        self.outer = self.columns.end

    def finish(self, low):
        self.bottom = min(self.rows.y, low)
        self.width = -self.rows.left

    def capacitors(self, pairs, devices):
        y = 0.0
        for pair in pairs:
            y, x = capacitor_pair(self.cell, self.columns, [devices[name] for name in pair],
                                  self.columns.end + 6.0, y)
            self.outer = max(self.outer, x)
        return y


# ------------------------------------------------------------------------------
# Tank
# ------------------------------------------------------------------------------

# Device rows at the tank's inner side and their net columns. Over the p and n columns
# run the tank's two rails on TopMetal2, from the core and coupling pairs down past the
# capacitors to the coil port at their lower end, so the coil's current reaches every
# capacitor without passing the devices' wiring. The cell is drawn once in Q's
# orientation, and I is its mirror image, so both tanks carry the same wiring.
TANK_PMOS = ["XMcore1", "XMcore2", "XMcpl1", "XMcpl2", "XMtail", "XMctail", "XMcomps", "XMswp"]
TANK_NMOS = ["XMv1p", "XMv1n", "XMv2p", "XMv2n", "XMv3p", "XMv3n", "XMswn", "XMcal"]
# each bank switch is drawn under its capacitor pair, joined to both bottom plates
BANK_SWITCHES = ("XMsw0", "XMsw1", "XMsw2")
TANK_RES = ["XRb1p", "XRb1n", "XRb2p", "XRb2n", "XRb3p", "XRb3n",
            "XRa0", "XRc0", "XRa1", "XRc1", "XRa2", "XRc2", "XRy"]
TANK_SINGLE = ["XCcomp"]
# from the devices down to the port; each row holds the cap on p left of the one on n
# The varactor sections come first, level with the varactors' rows, the spare pair of
# a fourth bank bit stands where None is, and the largest shares of the coil's current
# are tapped nearest the port.
TANK_CAPS = [("XCc1p", "XCc1n"), ("XCc2p", "XCc2n"), ("XCc3p", "XCc3n"), None,
             ("XCb0p", "XCb0n"), ("XCb1p", "XCb1n"), ("XCb2p", "XCb2n"), ("XCfix1", "XCfix2")]
RAIL_NETS = ("p", "n")
# devices whose straps reach the rails through the p and n columns
RAIL_DEVICES = ("XMcore1", "XMcore2", "XMcpl1", "XMcpl2")
CORE_PAIR = ("XMcore1", "XMcore2")
SOURCE_BAR = 10.0     # Metal3 bar joining the core pair's sources
# The core and coupling tails' source straps are fed from both ends, from their column and
# from the vdd trunk over a TopMetal1 strap along the row, so that their farthest fingers
# keep the tails' current within the drop budget.
CORE_TAIL = "XMtail"
FED_ROWS = (CORE_TAIL, "XMctail")

# Room for a fourth bank bit: its two bias resistors, its four nets' columns and a
# capacitor pair twice bit 2's with its switch, so that neither the rails nor the coil
# ports move when it is drawn.
SPARE_COLUMNS = 4
SPARE_RESISTORS = 2

BRANCH_NETS = ("vtune", "g1p", "g1n", "g2p", "g2n", "g3p", "g3n")
BRANCH_COLUMN = 2.0   # varactor gates and vtune, next to the devices
# A varactor's largest capacitance at its gate, 0.30 V: 202 fF merged with its wiring
# (make varactor-cv, tt, commit c9498d6), taken with 15 % to spare
VARACTOR = 0.23e-12
GATE_STRAP = 8.0      # a varactor section's Metal4 strap from its bottom plate
GATE_BAR = 3.0        # a varactor's gate bar and strap, with its tap moved down for it
CORE_GATE_BAR = 5.0   # the core pair's, for its share of the tank's loss
LINK = 2.5            # band between a bank pair and its switch
SPARE_SWITCH = 12.0   # a switch row twice bit 2's under the spare pair
ROW_CAP_GAP = 4.0
BAND = 6.0            # TopMetal1 bar of a bottom plate on a rail
TOPMETAL1_GAP = 1.64
PLATE_INSET = 0.6     # the kit's MIM cell keeps its TopMetal1 plate 0.09 to 0.55 um inside


def check_drawn(devices, drawn, what):
    left_out = sorted(set(devices) - set(drawn))
    unknown = sorted(set(drawn) - set(devices))
    if left_out or unknown:
        raise SystemExit(f"error: the floorplan of the {what} leaves out {left_out} "
                         f"and names {unknown}, which the schematic does not hold")


def coil():
    """Differential inductance (H) and series loss (ohm) of the coil model."""
    values = {}
    for line in spice.logical_lines((ROOT / "circuits" / "coil.spice").read_text()):
        words = line.split()
        if words[0][0].upper() in "LRK" and len(words) >= 4:
            values[words[0]] = words[3] if words[0][0].upper() == "K" else words[3]
    try:
        half = merge.number(values["Lp"], "Lp")
        coupling = float(values["Kpn"])
        loss = merge.number(values["Rp"], "Rp") + merge.number(values["Rn"], "Rn")
    except KeyError as missing:
        raise budget.BudgetError(f"error: circuits/coil.spice has no {missing}") from None
    return 2 * half * (1 + coupling), loss


def cap_density():
    """MIM capacitance a square micron at the typical corner, from the kit's corner file."""
    path = pathlib.Path(spice.ROOT_MODELS()) / "cornerCAP.lib"
    found = re.search(r"^\.LIB\s+cap_typ\s*\n(.*?)^\.ENDL", path.read_text(), re.M | re.S | re.I)
    value = found and re.search(r"^\.param\s+cap_carea\s*=\s*(\S+)", found[1], re.M)
    if not value:
        raise budget.BudgetError(f"error: {path} gives no cap_carea at cap_typ")
    return float(value[1])


def tank_group(tank):
    """One tank in Q's orientation; the I tank is its mirror image."""
    devices = by_name(tank["devices"])
    drawn = TANK_PMOS + TANK_NMOS + list(BANK_SWITCHES) + TANK_RES + TANK_SINGLE + \
        [name for pair in TANK_CAPS if pair for name in pair]
    check_drawn(devices, drawn, "tank")

    # p's and n's columns come first, nearest the devices, a rail and a gap apart, with
    # the varactors' gates and vtune between them; the spare nets' room follows
    rail_pitch = RAIL + RAIL_GAP
    first = ("p",) + BRANCH_NETS + ("n", "vdd", "vss", "sx", "sc", "x", "y", "gp", "gn")
    currents = net_currents([devices[name] for name in drawn])
    probe = Columns(2.0, list(first[:len(BRANCH_NETS) + 2]), currents)
    # n's column stands under the n rail's near edge, a rail and a gap from p's centre
    n_column = probe.x["p"] + RAIL / 2 + RAIL_GAP + 0.3 + probe.width["n"] / 2
    gaps = {"n": max(0.0, n_column - probe.x["n"]),
            "vdd": SPARE_COLUMNS * (COLUMN + COLUMN_GAP)}
    group = Group("tank", [devices[name] for name in drawn], tank["ports"],
                  first=first, last=(), gaps=gaps)
    # the feed's TopMetal1 stops a gap short of the p rail, so p and n keep equal loads
    group.rows.feed_stop = group.columns.x["p"] - RAIL / 2 - RAIL_GAP

    for name in TANK_PMOS:
        group.rows.mos(devices[name])
        if name == RAIL_DEVICES[-1]:
            stack_bottom = group.rows.y + ROW_GAP
    group.source_paths = source_bar(group.cell, group.rows, CORE_PAIR)
    group.rows.gap(1.0)
    for name in TANK_NMOS:
        group.rows.mos(devices[name])
    for name in TANK_RES:
        group.rows.resistor(devices[name])
    group.rows.gap(SPARE_RESISTORS * (1.5 + ROW_GAP))
    low, _ = capacitor_pair(group.cell, group.columns, [devices["XCcomp"]],
                            group.rows.left + micron(devices["XCcomp"]["parameters"]["w"]) + 2.0,
                            group.rows.y)
    group.rows.y = low
    group.rails = tank_rails(group, devices, stack_bottom)
    group.finish(min(low, group.rails["port_y"] - 2.0))
    return group


def tank_rails(group, devices, stack_bottom):
    """The rails, the capacitors along them and the rails' loss referred to the coil."""
    cell, columns = group.cell, group.columns
    p_rail = (columns.x["p"] - RAIL / 2, columns.x["p"] + RAIL / 2)
    n_left = max(p_rail[1] + RAIL_GAP, columns.x["n"] - columns.width["n"] / 2 - 0.3)
    edges = {"p": p_rail, "n": (n_left, n_left + RAIL)}
    inductance, coil_loss = coil()
    omega = 2 * math.pi * bench.FREF * bench.NDIV
    node = 2 / (omega ** 2 * inductance)                 # single-ended, farads
    density = cap_density()
    quality = omega * inductance / coil_loss
    shares = {net: [] for net in RAIL_NETS}              # (y, share, branch ohms)
    paths = {}

    # rails to the device rows, through a stack over each column
    for net in RAIL_NETS:
        x1, x2 = columns.x[net] - columns.width[net] / 2, columns.x[net] + columns.width[net] / 2
        columns.touch(net, 0.0)
        columns.touch(net, stack_bottom)
        stack = top_stack(cell, f"tank {net} stack", x1, stack_bottom, x2, -0.5, METAL3,
                          TOPMETAL2, 0.0)
        # The pair's paths on this node. The drain carries the devices' whole share of the
        # coil's current, 2/Q, while the source carries the conduction current that makes
        # up the tank's loss, 1/Q, and the gate at most the capacitive 1/Q, so those two
        # count at a quarter of the drain's weight.
        drain, = [name for name in CORE_PAIR if devices[name]["nets"][0] == net]
        gate, = [name for name in CORE_PAIR if devices[name]["nets"][1] == net]
        paths[net] = {"drain": sum(group.rows.straps[(drain, net)]) +
                      inside_row(group.rows, drain),
                      "source": group.source_paths[drain],
                      "gate": sum(group.rows.straps[(gate, net)]) + group.rows.gate_path[gate]}
        shares[net].append(((stack_bottom - 0.5) / 2, 2 / quality, stack + paths[net]["drain"] +
                            (paths[net]["source"] + paths[net]["gate"]) / 4))
        paths[net]["stack"] = stack

    # capacitor rows from the devices down to the port, right of every column
    y = stack_bottom - 3.0
    x_caps = max(edges["n"][1], columns.end) + 3.0
    for pair in TANK_CAPS:
        if pair is None:
            y -= math.sqrt(2) * micron(devices["XCb2p"]["parameters"]["w"]) + LINK + \
                SPARE_SWITCH + 3.0
            continue
        first, second = (devices[name] for name in pair)
        if (first["nets"][0], second["nets"][0]) != RAIL_NETS:
            raise budget.BudgetError(f"error: {pair} must hold the cap on p first and the one "
                                     f"on n second, each by its top plate")
        switch = next((devices[name] for name in BANK_SWITCHES
                       if set(devices[name]["nets"][::2][:2]) ==
                       {first["nets"][1], second["nets"][1]}), None)
        y = capacitor_row(group, edges, [first, second], switch, x_caps, y, node, density,
                          shares)
    port_y = y - 1.0
    group.outer = x_caps + max(sum(micron(devices[name]["parameters"]["w"]) for name in pair)
                               for pair in TANK_CAPS if pair) + ROW_CAP_GAP + 0.6
    for net in RAIL_NETS:
        box(cell, TOPMETAL2, *edges[net][:1], port_y - 2.0, edges[net][1], RAIL_TOP)

    # loss of each rail, fed at the port
    losses, series = {}, {}
    for net in RAIL_NETS:
        taps = sorted(shares[net], key=lambda tap: tap[0])
        levels = [port_y] + [tap[0] for tap in taps]
        segments = [LEDGER.wire(f"tank rail {net}", "TopMetal2", abs(b - a), RAIL)
                    for a, b in zip(levels, levels[1:])]
        # The devices take 2/Q of the coil's current (1/Q for the tank's loss and as much
        # for their own capacitance). The capacitors share the rest in proportion to their
        # capacitance, each branch counted at its largest (a varactor section at its coupling
        # cap, a bank pair switched in), which moves current away from the port.
        device = 2 / quality
        capacitors = sum(tap[1] for tap in taps[:-1])
        share = [tap[1] * (1 - device) / capacitors for tap in taps[:-1]] + [device]
        losses[net] = budget.tapped_line(segments, share) + \
            sum(tap[2] * part ** 2 for tap, part in zip(taps, share))
        series[net] = sum(segments) + paths[net]["stack"] + paths[net]["drain"]
    return {"port_y": port_y, "edges": edges, "loss": losses, "series": series,
            "budget": coil_loss / 10, "quality": quality, "paths": paths,
            "device_share": 2 / quality, "coil_loss": coil_loss}


def source_bar(cell, rows, pair):
    """A Metal3 bar joining the pair's source straps at their near ends, so that the
    pair's current at the tank's frequency passes from one source to the other without
    reaching the sx column; each device's source path to the bar's middle."""
    first, second = (rows.sources[name] for name in pair)
    x2 = rows.x_end - 0.4
    x1 = x2 - SOURCE_BAR
    y_top = first["y"] + first["height"] / 2
    y_bottom = second["y"] - second["height"] / 2
    box(cell, METAL3, x1, y_bottom, x2, y_top)
    middle = (first["y"] + second["y"]) / 2
    paths = {}
    for name in pair:
        source = rows.sources[name]
        y1, y2 = source["y"] - source["height"] / 2, source["y"] + source["height"] / 2
        count = fill_cuts(cell, VIA2, x1, y1, x2, y2)
        paths[name] = LEDGER.cuts(f"{name} source bar", "Via2", count, source["current"]) + \
            LEDGER.wire(f"{name} source bar", "Metal3", abs(source["y"] - middle), SOURCE_BAR,
                        source["current"]) + \
            source["along"] / 3 + \
            LEDGER.cuts(f"{name} source Via1", "Via1", source["cuts"]) + \
            LEDGER.wire(f"{name} source Metal1", "Metal1", source["finger"] / 2,
                        source["strip"]) / source["strips"]
    return paths


def inside_row(rows, name):
    """Resistance of a drawn row's drain strap along the device (its current drawn evenly),
    its Via1 cuts and its Metal1 strips up to the first cut."""
    _, _, finger, span, tall, drain_rows, strip, strips = rows.places[name]
    return LEDGER.wire(f"{name} strap along the row", "Metal2", span, tall) / 3 + \
        LEDGER.cuts(f"{name} Via1", "Via1", drain_rows * strips) + \
        LEDGER.wire(f"{name} Metal1", "Metal1", finger / 2 + 0.3 + VIA, strip) / strips


def capacitor_row(group, edges, pair, switch, x_near, y_top, node, density, shares):
    """A cap on p and a cap on n side by side; top plates to the rails. A bank pair's
    switch is drawn under it and joined to both bottom plates; a varactor section's
    bottom plate reaches its gate's column on a wide Metal4 strap; a p-n capacitor's
    bottom plate reaches the other rail on a TopMetal1 bar below the row."""
    cell, columns = group.cell, group.columns
    size = max(micron(device["parameters"]["w"]) for device in pair)
    y0 = y_top - size - 0.6
    x = x_near
    bottom_bars = 0
    places = []
    branches = []
    for index, device in enumerate(pair):
        plus, minus = device["nets"][:2]
        w = micron(device["parameters"]["w"])
        capacitance = density * w * w
        places.append((x, w, minus))
        cell.add(gdstk.Reference(DEVICES.name("cmim", {"w": f"{w:.4g}u", "l": f"{w:.4g}u"}),
                                 (snap(x), snap(y0))))
        plate = (y0 + PLATE_INSET, y0 + w - PLATE_INSET)
        if index == 0:
            # p's plate on TopMetal1 under the n rail to the p rail
            box(cell, TOPMETAL1, edges[plus][0], plate[0], x + 1.0, plate[1])
            cuts = fill_cuts(cell, TOPVIA2, *edges[plus][:1], plate[0], edges[plus][1], plate[1])
            branch = LEDGER.wire(f"{device['name']} plate", "TopMetal1",
                                 x - columns.x[plus], plate[1] - plate[0]) + \
                LEDGER.cuts(f"{device['name']} plate", "TopVia2", cuts)
        else:
            # n's plate up to TopMetal2 and over its neighbour to the n rail
            cuts = fill_cuts(cell, TOPVIA2, x + PLATE_INSET, plate[0], x + w - PLATE_INSET,
                             plate[1])
            box(cell, TOPMETAL2, edges[plus][0], plate[0], x + w - PLATE_INSET, plate[1])
            branch = LEDGER.wire(f"{device['name']} plate", "TopMetal2",
                                 x + w / 2 - columns.x[plus], plate[1] - plate[0]) + \
                LEDGER.cuts(f"{device['name']} plate", "TopVia2", cuts)
        if minus in RAIL_NETS:
            # a p-n capacitor: the bottom plate on a bar below the row, as in Cfix
            bar_top = y0 - 1.7 - bottom_bars * (BAND + TOPMETAL1_GAP)
            bar = (bar_top - BAND, bar_top)
            box(cell, METAL5, x - 0.6, bar[0], x + w + 0.6, y0)
            vias_up = fill_cuts(cell, TOPVIA1, x, bar[0], x + w, bar[1])
            box(cell, TOPMETAL1, edges[minus][0], bar[0], x + w, bar[1])
            up = fill_cuts(cell, TOPVIA2, *edges[minus][:1], bar[0], edges[minus][1], bar[1])
            bottom = LEDGER.cuts(f"{device['name']} bottom", "TopVia1", vias_up) + \
                LEDGER.wire(f"{device['name']} bottom bar", "TopMetal1",
                            x + w / 2 - columns.x[minus], BAND) + \
                LEDGER.cuts(f"{device['name']} bottom", "TopVia2", up)
            shares[minus].append((sum(bar) / 2, 2 * capacitance / node, bottom))
            shares[plus].append((sum(plate) / 2, 2 * capacitance / node, branch))
            bottom_bars += 1
        elif switch is None:
            # a varactor section: the bottom plate on a wide Metal4 strap to its gate's
            # column, and on to the varactor's gate
            y_bottom = y0 + 1.0 + GATE_STRAP / 2 + (GATE_STRAP + 1.5) * index
            half = GATE_STRAP / 2
            box(cell, METAL5, x - 3.0, y_bottom - half, x - 0.6, y_bottom + half)
            link = top_stack(cell, f"{device['name']} bottom", x - 3.0, y_bottom - half, x - 0.6,
                             y_bottom + half, METAL4, METAL5, 0.0)
            strap_ohms = sum(strap(cell, columns, minus, x - 1.8, y_bottom, height=GATE_STRAP,
                                   layer=METAL4, what=f"{device['name']} to {minus}"))
            varactor = next(name for (name, net) in group.rows.strap_y if net == minus)
            column = LEDGER.wire(f"column {minus}", "Metal3",
                                 abs(y_bottom - group.rows.strap_y[(varactor, minus)]),
                                 columns.width[minus])
            gate = sum(group.rows.straps[(varactor, minus)]) + group.rows.gate_path[varactor]
            channel = sum(group.rows.straps[(varactor, "vtune")])
            section = capacitance * VARACTOR / (capacitance + VARACTOR)
            branches.append((plus, sum(plate) / 2, section / node,
                             branch + link + strap_ohms + column + gate + channel))
        else:
            # a bank capacitor: a thin link to its column for the bias resistor
            y_bottom = y0 + 1.5 + 2.0 * index
            box(cell, METAL5, x - 2.2, y_bottom - 0.4, x - 0.6, y_bottom + 0.4)
            stack(cell, x - 1.8, y_bottom, METAL4, METAL5)
            strap(cell, columns, minus, x - 1.8, y_bottom, height=0.62, layer=METAL4)
            branches.append((plus, sum(plate) / 2, capacitance / node, branch))
        x += w + ROW_CAP_GAP
    low = y0 - 1.4 - bottom_bars * (BAND + TOPMETAL1_GAP)

    if switch is not None:
        low = bank_switch(group, switch, places, y0, branches)
    for plus, y, share, ohms in branches:
        shares[plus].append((y, share, ohms))
    return low - 3.0


def bank_switch(group, switch, places, y0, branches):
    """A bank pair's switch under it, its drain and source carried up to the two bottom
    plates by short stacks; the switch's resistance joins each capacitor's branch."""
    cell = group.cell
    (x_a, w_a, net_a), (x_b, w_b, net_b) = places
    d, _, s, _ = switch["nets"]
    if (d, s) != (net_a, net_b):
        raise budget.BudgetError(f"error: {switch['name']} must run from {net_a} to {net_b}")
    w, l, ng = (micron(switch["parameters"]["w"]), micron(switch["parameters"]["l"]),
                int(switch["parameters"]["ng"]))
    span = ng * (l + 0.38) + 0.3
    x_end = (x_a + w_a + x_b) / 2 + span / 2
    spans = {net_a: (max(x_a, x_end - span) + 0.3, x_a + w_a - 0.3),
             net_b: (x_b + 0.3, min(x_b + w_b, x_end) - 0.3)}
    local = {net: ((x1 + x2) / 2, x2 - x1) for net, (x1, x2) in spans.items()}
    columns = LocalColumns(group.columns, local)
    link = (y0 - 0.6 - LINK, y0 - 0.6)
    rows = Rows(cell, columns, x_end, link[0] - 0.6)
    rows.mos(switch)
    ohms = {}
    for net, (x1, x2) in spans.items():
        columns.touch(net, sum(link) / 2)
        box(cell, METAL5, x1, link[0], x2, y0)
        stack_ohms = top_stack(cell, f"{switch['name']} to {net}", x1, link[0], x2, link[1],
                               METAL3, METAL5, 0.0)
        low, high = min(columns.reach[net]), max(columns.reach[net])
        box(cell, METAL3, x1, low - 0.45, x2, link[1])
        rise = LEDGER.wire(f"{switch['name']} rise to {net}", "Metal3", high - low, x2 - x1)
        # the strap runs over the device itself, which the row's own strap counts below
        ohms[net] = stack_ohms + rise + rows.straps[(switch["name"], net)][1]
    inside = inside_row(rows, switch["name"])
    for index, net in enumerate((net_a, net_b)):
        plus, y, share, branch = branches[index]
        branches[index] = (plus, y, share, branch + ohms[net] + inside)
    group.rows.left = min(group.rows.left, rows.left)
    return rows.y


# ------------------------------------------------------------------------------
# Shared blocks
# ------------------------------------------------------------------------------

# Below the buses: the varactor bias on the left, the trim DAC with its columns on the
# centre line, and the enable, comp_en and bank inverters on the right.
BIAS_MOS = ["XMvp12", "XMvp3", "XMvr12", "XMvr3"]
BIAS_RES = ["XRvb12", "XRva12", "XRv1", "XRv2", "XRvb3", "XRva3", "XRv3", "XRf1", "XRf2", "XRf3"]
BIAS_CAPS = [("XCv1", "XCv2"), ("XCv3",)]

CONTROL_MOS = ["XMenp", "XMpbp", "XMpboff", "XMcep", "XMpcp", "XMpcoff",
               "XMb0p", "XMb1p", "XMb2p", "XMbken", "XMd0p", "XMd1p", "XMd2p",
               "XMeni", "XMpbn", "XMcei", "XMpcn", "XMb0n", "XMb1n", "XMb2n",
               "XMd0n", "XMd1n", "XMd2n"]
CONTROL_RES = ["XRbk1", "XRbk2"]

DAC_CELLS = ["XMt0", "XMt1", "XMt2", "XMt3", "XMt4"]
DAC_PMOS = ["XMtref", "XMtdp", "XMptoff"] + \
           [f"XMt{k}{side}" for k in range(4, -1, -1) for side in "iq"] + \
           [f"XMtb{k}p" for k in range(5)]
DAC_NMOS = ["XMtdn", "XMtsink"] + [f"XMtb{k}n" for k in range(5)]
DAC_ROWS, DAC_SLOTS = 3, 31


def centroid(counts, rows=DAC_ROWS, slots=DAC_SLOTS):
    """Slots of a point-symmetric array; each code takes pairs mirrored through the centre.

    An odd count takes the centre slot. Pairs are handed out nearest the centre first, to
    the code whose share is furthest behind, so every code spreads over the array.
    """
    if sum(counts.values()) != rows * slots:
        raise SystemExit(f"error: {sum(counts.values())} DAC units do not fill {rows} x {slots}")
    grid = [[None] * slots for _ in range(rows)]
    centre = ((rows - 1) / 2, (slots - 1) / 2)
    remaining = dict(counts)
    odd = [code for code, count in counts.items() if count % 2]
    if len(odd) > 1 or (odd and (rows % 2 == 0 or slots % 2 == 0)):
        raise SystemExit("error: only one DAC cell can take the centre slot")
    if odd:
        grid[rows // 2][slots // 2] = odd[0]
        remaining[odd[0]] -= 1
    pairs = sorted(((r, c) for r in range(rows) for c in range(slots)
                    if (r, c) < (rows - 1 - r, slots - 1 - c)),
                   key=lambda rc: ((rc[0] - centre[0]) ** 2 + (rc[1] - centre[1]) ** 2, rc))
    for r, c in pairs:
        code = max((code for code in remaining if remaining[code] > 0),
                   key=lambda code: (remaining[code] / counts[code], counts[code]))
        grid[r][c] = grid[rows - 1 - r][slots - 1 - c] = code
        remaining[code] -= 2
    return grid


def bias_group(core):
    devices = by_name(core["devices"])
    group = Group("bias", [devices[name] for name in BIAS_MOS + BIAS_RES +
                           [name for pair in BIAS_CAPS for name in pair]])
    for name in BIAS_MOS:
        group.rows.mos(devices[name])
    for name in BIAS_RES:
        group.rows.resistor(devices[name])
    group.finish(group.capacitors(BIAS_CAPS, devices))
    return group


def control_group(core):
    devices = by_name(core["devices"])
    group = Group("control", [devices[name] for name in CONTROL_MOS + CONTROL_RES])
    for name in CONTROL_MOS:
        group.rows.mos(devices[name])
    for name in CONTROL_RES:
        group.rows.resistor(devices[name])
    group.finish(0.0)
    return group


def dac_group(core):
    """Trim DAC: the five binary cells as one common-centroid array of 2-finger units."""
    devices = by_name(core["devices"])
    cells = [devices[name] for name in DAC_CELLS]
    counts = {}
    for device in cells:
        if device["nets"][1:] != ["pt", "vdd", "vdd"] or \
                device["parameters"]["l"] != cells[0]["parameters"]["l"]:
            raise SystemExit(f"error: {device['name']} is no cell of the DAC's array")
        counts[device["nets"][0]] = int(device["parameters"]["ng"]) // 2
    unit = dict(cells[0], parameters={"w": f"{micron(cells[0]['parameters']['w']) / counts['t0']:.4g}u",
                                      "l": cells[0]["parameters"]["l"], "ng": "2"})
    switches_i = [f"XMt{k}i" for k in range(5)]
    switches_q = [f"XMt{k}q" for k in range(5)]
    first = ["sci", "vdd", "t0", "t1", "t2", "t3", "t4", "pt", "pb", "tn", "en"] + \
            [f"trim{k}" for k in range(5)] + [f"trimb{k}" for k in range(5)]
    group = Group("dac", cells + [devices[name] for name in DAC_PMOS + DAC_NMOS],
                  first=first, last=("vss", "scq"))
    grid = centroid(counts)

    # dummies close every row at both ends, so no edge unit sees a different neighbour
    layout = [[None] + row + [None] for row in grid]
    unit_current = {device["nets"][0]: device_current(device["name"]) / counts[device["nets"][0]]
                    for device in cells}
    group.rows.dac([unit], layout, unit_current)
    for name in DAC_PMOS:
        group.rows.mos(devices[name])
    group.rows.gap(1.0)
    for name in DAC_NMOS:
        group.rows.mos(devices[name])
    group.finish(0.0)
    return group


# ------------------------------------------------------------------------------
# Top
# ------------------------------------------------------------------------------

TANK_OFFSET = 6.0      # half the gap between the tanks' inner edges
COUPLING = {"XRl1": -5.0, "XRl2": -2.5, "XRl3": 2.5, "XRl4": 5.0}
# the DAC outputs' lines are wide for the cells' headroom at the end codes
# vtune's line is widened and fed from the centre line (CENTRE_FED), where both tanks'
# varactors see the same wiring to the loop filter. Fed from the left end at 0.6 um, the
# I tank's varactors were 50 ohm from the port and the Q tank's 84 ohm, and with that
# wiring alone core_symmetry on the resistance extraction read -0.99 deg at slow (failure
# notes, 9.18). Like every port's, its line still runs on to the left edge, an unloaded
# stub past the I tank.
BUS_WIDTH = {"vdd": 2.0, "vss": 2.0, "sci": 4.0, "scq": 4.0, "vtune": 2.0}
CENTRE_FED = ("vtune",)
BUS_GAP = 0.6
GROUP_GAP = 6.0


class Placed:
    """A group's cell placed in the top, mirrored or not, with its port nets named."""

    def __init__(self, group, x, y, mirrored, nets):
        self.group, self.x, self.y, self.mirrored, self.nets = group, snap(x), snap(y), mirrored, nets

    def reference(self):
        if self.mirrored:
            return gdstk.Reference(self.group.cell, (self.x, self.y), rotation=math.pi,
                                   x_reflection=True)
        return gdstk.Reference(self.group.cell, (self.x, self.y))

    def column_x(self, net):
        x = self.group.columns.x[net]
        return self.x - x if self.mirrored else self.x + x

    def top_net(self, net):
        return self.nets.get(net, net) if net in self.group.ports else None

    def connect(self, top, net, y, height, current=0.0):
        """Reach a top-level line at y, height tall, from the column of the group's net; the
        resistance of the cuts, which are held to the current."""
        self.group.columns.touch(net, y - self.y, height / 2)
        across, rows = cut_grid(self.group.columns.width[net], height)
        count = vias(top, VIA3, self.column_x(net), y, across, rows)
        return LEDGER.cuts(f"{self.group.name} {net} to {self.top_net(net)} at {self.column_x(net):.1f}",
                           "Via3", count, current)


def cut_grid(width, height):
    """Columns and rows of Via1 to Via3 cuts in the crossing of two lines."""
    across, rows = fit(width, VIA, VIA_PITCH, 0.06), fit(height, VIA, VIA_PITCH, 0.06)
    if across > 3 and rows > 3:
        across = fit(width, VIA, ARRAY_PITCH, 0.06)
    if across < 1 or rows < 1:
        raise budget.BudgetError(f"error: no cut fits in a crossing of {width:.2f} by "
                                 f"{height:.2f} um")
    return across, rows


def line_width(current, layer="Metal4", least=0.6):
    """Width of a line that carries current inside its limit with the margin, on 0.05 um."""
    limit = MARGIN * LEDGER.layers[layer]["current_ma"] * 1e-3
    return max(least, math.ceil(current / limit / 0.05 - 1e-9) * 0.05)


def crossing_height(column, current):
    """Height of a line whose crossing with a column holds the cuts that the current asks."""
    need = math.ceil(current / (MARGIN * LEDGER.layers["Via3"]["current_ma"] * 1e-3) - 1e-9)
    height = 0.6
    while math.prod(cut_grid(column, height)) < need:
        height += 0.05
    return round(height, 2)


def main():
    parser = argparse.ArgumentParser(description="Draw the QVCO core.")
    parser.add_argument("--out", type=pathlib.Path, default=OUTPUT)
    parser.add_argument("--check", action="store_true",
                        help="the budgets alone, without the kit's cells or a GDS")
    args = parser.parse_args()

    circuits = read_schematic()
    core = circuits["qvco_core"]
    tank_instances = [device for device in core["devices"] if device["model"] == "qvco_tank"]
    shared = [device for device in core["devices"] if device["model"] != "qvco_tank"]
    check_drawn(by_name(shared), list(COUPLING) + BIAS_MOS + BIAS_RES +
                [name for pair in BIAS_CAPS for name in pair] + CONTROL_MOS + CONTROL_RES +
                DAC_CELLS + DAC_PMOS + DAC_NMOS, "core")
    if sorted(device["name"] for device in tank_instances) != ["Xtanki", "Xtankq"]:
        raise SystemExit("error: the core must hold the tanks Xtanki and Xtankq")

    tank = tank_group(circuits["qvco_tank"])
    bias = bias_group(core)
    dac = dac_group(core)
    control = control_group(core)

    # tanks: Q as drawn on the right, I mirrored on the left
    mapping = {device["name"]: dict(zip(circuits["qvco_tank"]["ports"], device["nets"]))
               for device in tank_instances}
    inner = TANK_OFFSET + tank.width
    tank_q = Placed(tank, inner, 0.0, False, mapping["Xtankq"])
    tank_i = Placed(tank, -inner, 0.0, True, mapping["Xtanki"])

    # shared blocks: the DAC's columns straddle the centre line with sci leftmost and scq
    # rightmost, so the two coupling sources reach their tanks over mirror-image buses
    dac_width = dac.columns.end - 2.0
    dac_x = -2.0 - dac_width / 2
    bus_top = tank.bottom - 4.0
    placed_dac = Placed(dac, dac_x, 0.0, False, {})
    control_x = dac_x + dac.columns.end + 2.0 + GROUP_GAP
    placed_control = Placed(control, control_x + control.columns.end, 0.0, True, {})
    dac_rows_left = dac_x - dac.width
    placed_bias = Placed(bias, dac_rows_left - GROUP_GAP - bias.width, 0.0, True, {})
    shared_groups = [placed_bias, placed_dac, placed_control]

    # which top-level nets each placed group reaches, and where
    users = {}
    for placed in [tank_i, tank_q] + shared_groups:
        for net in placed.group.columns.x:
            top_net = placed.top_net(net)
            if placed.group is tank and top_net in ("vdd", "vss"):
                continue
            if top_net is not None:
                users.setdefault(top_net, []).append((placed, net))
    ring = {"ip", "in", "qp", "qn", "gip", "gin", "gqp", "gqn"}
    ports = core["ports"]
    buses = [net for net in users if (len(users[net]) > 1 or net in ports) and net not in ring]

    # Bus currents. A piece of a line carries at most what the users on either side of
    # it draw, so no more than the total less its largest user; a port and the supply
    # stems count as users that bring the whole draw.
    line_current, reach_current, width = {}, {}, {}
    for net in buses:
        draws = [placed.group.columns.current.get(local, 0.0) for placed, local in users[net]]
        if net in ports:
            draws.append(sum(draws))
        total = sum(draws)
        line_current[net] = min(total - max(draws), total / 2) if len(draws) > 1 else total
        reach_current[net] = [min(draw, line_current[net]) for draw in draws]
        width[net] = max([BUS_WIDTH.get(net, 0.6), line_width(line_current[net])] +
                         [crossing_height(placed.group.columns.width[local], current)
                          for (placed, local), current in zip(users[net], reach_current[net])])

    # bus lines: each spans its users; lines that do not overlap share a track
    extent = {net: (min(p.column_x(n) - p.group.columns.width[n] / 2 for p, n in users[net]) - 0.5,
                    max(p.column_x(n) + p.group.columns.width[n] / 2 for p, n in users[net]) + 0.5)
              for net in buses}
    left_edge = min(-inner - tank.outer, placed_bias.x - bias.outer)
    for net in ports:
        if net in extent:
            extent[net] = (min(extent[net][0], left_edge), extent[net][1])
    tracks = []
    # vss above vdd, so that the vss stem down the centre line stops before vdd's track
    supplies = [net for net in ("vss", "vdd") if net in buses]
    for net in supplies + sorted((net for net in buses if net not in supplies),
                                 key=lambda net: extent[net][0]):
        for track in tracks:
            if net not in BUS_WIDTH and not track[0] in BUS_WIDTH and \
                    all(extent[net][0] > extent[other][1] + 1.0 or
                        extent[net][1] < extent[other][0] - 1.0 for other in track):
                track.append(net)
                break
        else:
            tracks.append([net])

    top = gdstk.Cell("qvco_core")
    y = snap(bus_top)
    bus_y = {}
    for track in tracks:
        track_width = max(width[net] for net in track)
        y -= track_width / 2
        for net in track:
            x1, x2 = extent[net]
            box(top, METAL4, x1, y - track_width / 2, x2, y + track_width / 2)
            LEDGER.wire(f"{net} line", "Metal4", x2 - x1, track_width, line_current[net])
            bus_y[net] = y
            width[net] = track_width
        y -= track_width / 2 + BUS_GAP
    groups_top = snap(y - 4.0)
    for placed in shared_groups:
        placed.y = groups_top

    reach_ohms = {}
    for net in buses:
        for (placed, local), current in zip(users[net], reach_current[net]):
            reach_ohms[net, placed] = placed.connect(top, local, bus_y[net], width[net], current)

    # Coupling rows above the tanks. I takes Q direct and Q takes I inverted, so the
    # resistors stand as mirror pairs about the centre line (XRl1 with XRl4, XRl2 with
    # XRl3) and each input row runs from one tank's rail to the far pair. The rows that
    # cross the centre line (qp with ip, qn with in) are mirror images one row apart, and
    # a gate row holds one gate of each tank (gip with gqn, gin with gqp), so every
    # coupling gate sees the same length of wire.
    gate_rows = {"gip": 3.0, "gqn": 3.0, "gin": 4.2, "gqp": 4.2}
    node_rows = {"qp": 12.0, "ip": 13.2, "qn": 14.4, "in": 15.6}
    resistors = by_name(shared)
    for name, x in COUPLING.items():
        node, gate = resistors[name]["nets"][:2]
        w = micron(resistors[name]["parameters"]["w"])
        l = micron(resistors[name]["parameters"]["l"])
        cell_name = DEVICES.name("rppd", {"w": f"{w:.4g}u", "l": f"{l:.4g}u"})
        bottom = 6.0
        top.add(gdstk.Reference(cell_name, (snap(x - w / 2), bottom)))
        for pad_y, row in ((bottom - 0.28, gate_rows[gate]), (bottom + l + 0.28, node_rows[node])):
            stack(top, x, pad_y, METAL1, METAL3, columns=2, rows=1)
            box(top, METAL3, x - 0.2, min(pad_y, row) - 0.3, x + 0.2, max(pad_y, row) + 0.3)
            vias(top, VIA3, x, row)
    for net, row in list(gate_rows.items()) + list(node_rows.items()):
        (placed, local), = [(p, n) for p, n in users[net]]
        x_resistor = next(x for name, x in COUPLING.items() if net in resistors[name]["nets"][:2])
        x_column = placed.column_x(local)
        box(top, METAL4, min(x_resistor, x_column) - 0.4, row - 0.3,
            max(x_resistor, x_column) + 0.4, row + 0.3)
        LEDGER.wire(f"coupling row {net}", "Metal4", abs(x_column - x_resistor) + 0.8, 0.6)
        if net in node_rows:
            # down from the rail's top to the row
            top_stack(top, f"node row {net}", x_column - 1.5, row - 1.0, x_column + 1.5,
                      row + 1.0, METAL4, TOPMETAL2, 0.0)
        else:
            placed.connect(top, local, row, 0.6)

    # coil ports at the rails' lower ends
    for placed in (tank_i, tank_q):
        for local in RAIL_NETS:
            label(top, placed.top_net(local), placed.column_x(local),
                  tank.rails["port_y"] - 1.0, TOPMETAL2)

    # Supply trunks on TopMetal2 above the tanks, fed at the centre line and tee'd to
    # both tanks' columns, and stems down the centre line to the shared blocks' buses.
    # Each tank's branch carries that tank's current alone.
    trunk_y = TRUNK_Y
    supply = {}
    for net in ("vdd", "vss"):
        y1, y2 = trunk_y[net], trunk_y[net] + TRUNK
        x_right = tank_q.column_x(net) + tank.columns.width[net] / 2
        box(top, TOPMETAL2, -x_right, y1, x_right, y2)
        label(top, net, 0.0, (y1 + y2) / 2, TOPMETAL2)
        drops = {}
        for placed, side in ((tank_i, "xtanki"), (tank_q, "xtankq")):
            x = placed.column_x(net)
            half = tank.columns.width[net] / 2
            tank.columns.touch(net, (y1 + y2) / 2)
            current = tank_current(side, net, tank)
            LEDGER.wire(f"{net} trunk to {side}", "TopMetal2", abs(x), TRUNK, current)
            tap = top_stack(top, f"{net} tap of {side}", x - half, y1, x + half, y2, METAL3,
                            TOPMETAL2, current)
            drops[side] = {"current": current, "tap": tap, "placed": placed}
        supply[net] = drops

    # stems: vdd on TopMetal1, vss on Metal5 beneath it
    shared_current = {"vdd": PIN_CURRENT["vdd"] - sum(d["current"] for d in supply["vdd"].values()),
                      "vss": PIN_CURRENT["vss"] - sum(d["current"] for d in supply["vss"].values())}
    stem = {}
    y_top = trunk_y["vdd"] + TRUNK
    box(top, TOPMETAL1, -STEM / 2, bus_y["vdd"] - 1.0, STEM / 2, y_top)
    cuts = fill_cuts(top, TOPVIA2, -STEM / 2, trunk_y["vdd"], STEM / 2, y_top)
    stem["vdd"] = LEDGER.cuts("vdd stem", "TopVia2", cuts, shared_current["vdd"]) + \
        LEDGER.wire("vdd stem", "TopMetal1", y_top - bus_y["vdd"], STEM, shared_current["vdd"]) + \
        top_stack(top, "vdd stem foot", -STEM / 2, bus_y["vdd"] - 1.0, STEM / 2,
                  bus_y["vdd"] + 1.0, METAL4, METAL5, shared_current["vdd"]) + \
        LEDGER.cuts("vdd stem foot", "TopVia1",
                    fill_cuts(top, TOPVIA1, -STEM / 2, bus_y["vdd"] - 1.0, STEM / 2,
                              bus_y["vdd"] + 1.0), shared_current["vdd"])
    y1, y2 = trunk_y["vss"], trunk_y["vss"] + TRUNK
    stem["vss"] = top_stack(top, "vss stem head", -STEM / 2, y1, STEM / 2, y2, METAL5,
                            TOPMETAL2, shared_current["vss"]) + \
        LEDGER.wire("vss stem", "Metal5", y1 - bus_y["vss"], STEM, shared_current["vss"]) + \
        top_stack(top, "vss stem foot", -STEM / 2, bus_y["vss"] - 1.0, STEM / 2,
                  bus_y["vss"] + 1.0, METAL4, METAL5, shared_current["vss"])
    box(top, METAL5, -STEM / 2, bus_y["vss"] - 1.0, STEM / 2, y1)

    # every other port on its bus, at the left end, or at the centre line where both tanks
    # must see the same path to it
    for net in ports:
        if net in ring or net in ("vdd", "vss"):
            continue
        if net not in bus_y:
            raise SystemExit(f"error: the port {net} reaches no line of the top cell")
        if net in CENTRE_FED:
            if not extent[net][0] < 0.0 < extent[net][1]:
                raise SystemExit(f"error: the line of {net} does not cross the centre line")
            label(top, net, 0.0, bus_y[net])
        else:
            label(top, net, extent[net][0] + 0.5, bus_y[net])

    for placed in [tank_i] + shared_groups:
        placed.group.columns.draw(placed.group.cell, placed.group.name)
    for net, drops in supply.items():
        for side, entry in drops.items():
            entry["drops"] = tank_drops(tank, entry["placed"], side, net, entry["tap"], CURRENT)
            entry["codes"] = {code: tank_drops(tank, entry["placed"], side, net, entry["tap"],
                                               table)
                              for code, table in CODE_CURRENT.items()}
    sc_paths = coupling_feeds(users, bus_y, width, reach_ohms)
    budgets(tank, supply, stem, shared_current, sc_paths)
    if args.check:
        return

    with tempfile.TemporaryDirectory() as folder:
        DEVICES.make(pathlib.Path(folder))
    library = gdstk.Library("qvco_core", unit=1e-6, precision=1e-9)
    for cell in DEVICES.cells.values():
        library.add(cell)
    for placed in [tank_i] + shared_groups:
        library.add(placed.group.cell)
    for placed in [tank_i, tank_q] + shared_groups:
        top.add(placed.reference())
    library.add(top)
    args.out.parent.mkdir(parents=True, exist_ok=True)
    library.write_gds(str(args.out))
    print(f"wrote {args.out}")
    record = budget_record(tank, supply)
    args.out.with_name(f"{args.out.stem}_budgets.json").write_text(json.dumps(record, indent=1))


# ------------------------------------------------------------------------------
# Budgets
# ------------------------------------------------------------------------------

STEM = 8.0
TAP_MATCH = 0.0005     # I tank's tap against Q tank's, V
PIECES = 10            # a row's strap in the drop network

# A supply drop may cost the core tail 2 % of its current. The tail's loss a volt comes
# from make currents, which lowers the source of a copy of the tail by a step at each hot
# corner of the current table (schematic, operating points at 125 C).
TAIL_SHARE = 0.02
DROP_LIMIT = budget.drop_limit(budget.read_tail(), TAIL_SHARE)


def sheet(layer, length, width):
    """Resistance of a piece of a wire that the ledger holds whole."""
    return LEDGER.layers[layer]["resistance"] * max(length, GRID) / width


def tank_drops(tank, placed, side, net, tap, table):
    """Drop from the pin to one tank's tap and to the farthest finger of each of its rows
    on a supply, from that tank's own drawn path and the device currents in table.

    The trunk runs from the pin at the centre line to the tank's column and to any fed
    row's riser, the column down to each row, and each row's strap in PIECES, each drawing
    its share of the row's current. A fed row's TopMetal1 strap runs beside its strap.
    """
    rows = tank.rows
    members = {name: entry for name, entry in rows.supply.items() if entry["net"] == net}
    feeds = {name: rows.feeds[name] for name in members if name in rows.feeds}

    def along_trunk(x):
        return abs(placed.x - x if placed.mirrored else placed.x + x)

    resistors, loads = [], {}
    column_x = abs(placed.column_x(net))
    previous, position = "pin", 0.0
    for x in sorted({column_x} | {along_trunk(feed["riser_x"]) for feed in feeds.values()}):
        resistors.append((previous, f"trunk {x:.2f}", sheet("TopMetal2", x - position, TRUNK)))
        previous, position = f"trunk {x:.2f}", x
    resistors.append((f"trunk {column_x:.2f}", "tap", tap))

    previous, height = "tap", TRUNK_Y[net] + TRUNK / 2
    for y in sorted({entry["y"] for entry in members.values()}, reverse=True):
        resistors.append((previous, f"column {y:.3f}",
                          sheet("Metal3", height - y, tank.columns.width[net])))
        previous, height = f"column {y:.3f}", y

    for name, entry in members.items():
        key = f"{side}.{name}".lower()
        if key not in table:
            raise budget.BudgetError(f"error: layout/currents.json has no current for {key}")
        x0, x_end = entry["x"]
        positions = [x_end - (j + 0.5) * (x_end - x0) / PIECES for j in range(PIECES)]
        resistors.append((f"column {entry['y']:.3f}", f"{name} 0", sum(rows.straps[(name, net)])))
        for j in range(PIECES):
            piece = entry["along"] / PIECES
            resistors.append((f"{name} {j}", f"{name} {j + 1}", piece / 2 if j == 0 else piece))
            loads[f"{name} {j + 1}"] = table[key] / PIECES
        if name in feeds:
            feed = feeds[name]
            x1, x2 = feed["x"]
            covered = [j for j in range(PIECES) if x1 <= positions[j] <= x2]
            if not covered:
                raise budget.BudgetError(f"error: {name}'s feed covers none of its row")
            for j in covered:
                resistors.append((f"{name} {j + 1}", f"{name} feed {j + 1}",
                                  feed["up"] * len(covered)))
            for a, b in zip(covered, covered[1:]):
                resistors.append((f"{name} feed {a + 1}", f"{name} feed {b + 1}",
                                  feed["along"] * abs(positions[a] - positions[b]) / (x2 - x1)))
            resistors.append((f"{name} feed {covered[-1] + 1}",
                              f"trunk {along_trunk(feed['riser_x']):.2f}", feed["riser"]))

    drops = budget.network(resistors, loads, "pin")
    farthest = {name: max(drops[f"{name} {j + 1}"] for j in range(PIECES)) +
                entry["finger"] * table[f"{side}.{name}".lower()] / entry["current"]
                for name, entry in members.items()}
    return {"tap": drops["tap"], "rows": farthest,
            "current": sum(table[f"{side}.{name}".lower()] for name in members)}


def tank_current(side, net, tank):
    """DC current of one tank instance's supply column, from that instance's devices."""
    total = 0.0
    for device in tank.devices:
        model, nets = device["model"], device["nets"]
        if model not in ("sg13_lv_nmos", "sg13_lv_pmos") or nets[0] == nets[2]:
            continue
        terminal = nets[2]
        if (net == "vdd") != (model == "sg13_lv_pmos") or terminal != net:
            continue
        key = f"{side}.{device['name']}".lower()
        if key not in CURRENT:
            raise budget.BudgetError(f"error: layout/currents.json has no current for {key}")
        total += CURRENT[key]
    return total


DAC_SIDES = {"sci": "i", "scq": "q"}


def coupling_feeds(users, bus_y, width, reach_ohms):
    """Resistance from each DAC output to its tank's coupling tail: the DAC's column from
    its lowest switch row, the cuts, the bus, and the tank's sc column up to the coupling
    tail's row."""
    paths = {}
    for net in DAC_SIDES:
        (tank, tank_net), = [(p, n) for p, n in users[net] if p.group.name == "tank"]
        (dac, dac_net), = [(p, n) for p, n in users[net] if p.group.name == "dac"]
        switches = [name for name in DAC_PMOS if name.endswith(DAC_SIDES[net]) and
                    name.startswith("XMt") and name[3:-1].isdigit()]
        lowest = min(dac.group.rows.places[name][1] for name in switches) + dac.y
        tail_y = tank.group.rows.places["XMctail"][1] + tank.y
        ohms = reach_ohms[net, tank] + reach_ohms[net, dac] + \
            sheet("Metal4", abs(tank.column_x(tank_net) - dac.column_x(dac_net)), width[net]) + \
            sheet("Metal3", abs(bus_y[net] - tail_y), tank.group.columns.width[tank_net]) + \
            sheet("Metal3", abs(bus_y[net] - lowest), dac.group.columns.width[dac_net])
        paths[net] = {"ohms": ohms, "switches": switches}
    return paths


def budgets(tank, supply, stem, shared_current, sc_paths):
    """Print every budget and fail the build on any net over its budget."""
    failures = []
    rails = tank.rails
    loss = sum(rails["loss"].values())
    print(f"tank wiring loss in the coil's loop, differential: {loss:.3f} ohm "
          f"(p {rails['loss']['p']:.3f}, n {rails['loss']['n']:.3f}); "
          f"budget {rails['budget']:.3f} ohm, a tenth of the coil's")
    print(f"tank rails in series, port to the core pair's fingers: "
          f"p {rails['series']['p']:.3f} ohm, n {rails['series']['n']:.3f} ohm")
    for net, paths in rails["paths"].items():
        print(f"core pair's paths on {net}: " +
              ", ".join(f"{kind} {paths[kind]:.3f} ohm" for kind in ("drain", "source", "gate")) +
              f"; the drain at {rails['device_share']:.3f} of the coil's current, the source "
              f"and gate at half that")
    if loss > rails["budget"]:
        failures.append(f"the tank wiring's loss {loss:.3f} ohm exceeds {rails['budget']:.3f} ohm")
    print(f"drop limit, pin to any finger: {DROP_LIMIT * 1e3:.2f} mV, {TAIL_SHARE:.0%} of the "
          f"core tail's current")
    for net, drops in supply.items():
        for side, entry in drops.items():
            found = entry["drops"]
            name, worst = max(found["rows"].items(), key=lambda item: item[1])
            print(f"{net} of {side}: {found['current'] * 1e3:.2f} mA, tap "
                  f"{found['tap'] * 1e3:.2f} mV from the pin, farthest finger {worst * 1e3:.2f} mV "
                  f"({name})")
            for row, drop in sorted(found["rows"].items()):
                # a diode's current is set by what feeds it, so its drop moves only its node
                diode = tank.rows.supply[row]["diode"]
                print(f"  {row:<10} farthest finger {drop * 1e3:.2f} mV" +
                      (", a diode" if diode else ""))
                if drop > DROP_LIMIT and not diode:
                    failures.append(f"{row} of {side} drops {drop * 1e3:.2f} mV on {net}, more "
                                    f"than {DROP_LIMIT * 1e3:.2f} mV")
        for code in sorted(CODE_CURRENT):
            taps = {side: entry["codes"][code] for side, entry in drops.items()}
            difference = abs(taps["xtanki"]["tap"] - taps["xtankq"]["tap"])
            print(f"{net} taps at trim code {code:>2}: I {taps['xtanki']['tap'] * 1e3:.3f} mV, "
                  f"Q {taps['xtankq']['tap'] * 1e3:.3f} mV, apart {difference * 1e3:.3f} mV")
            if difference > TAP_MATCH:
                failures.append(f"the {net} taps differ by {difference * 1e3:.3f} mV at code {code}")
        print(f"{net} stem to the shared blocks: {shared_current[net] * 1e3:.2f} mA, "
              f"{stem[net] * shared_current[net] * 1e3:.2f} mV")
    for code in sorted(CODE_CURRENT):
        line = []
        for net, path in sc_paths.items():
            current = sum(CODE_CURRENT[code][name.lower()] for name in path["switches"])
            line.append(f"{net} {current * 1e3:.3f} mA through {path['ohms']:.2f} ohm, "
                        f"{current * path['ohms'] * 1e3:.2f} mV")
        print(f"DAC to the coupling tails at trim code {code:>2}: " + "; ".join(line))
    over = LEDGER.overloaded()
    for what, layer, current, limit in over:
        failures.append(f"{what}: {current * 1e3:.3f} mA on {layer}, limit "
                        f"{limit * 1e3:.3f} mA")
    print(f"current density: {len(LEDGER.items)} wires and cut arrays held, {len(over)} over "
          f"the kit's limit")
    if failures:
        raise budget.BudgetError("error: the drawing is over budget:\n  " + "\n  ".join(failures))


def budget_record(tank, supply):
    """The budgets that the runs on the resistance extraction are read against."""
    rails = tank.rails
    tail = {side: {"drop_v": entry["drops"]["rows"][CORE_TAIL],
                   "current_a": CURRENT[f"{side}.{CORE_TAIL}".lower()]}
            for side, entry in supply["vdd"].items()}
    return {"generator": "layout/qvco_core.py (make layout), beside the GDS it drew",
            "tank_loss_ohm": sum(rails["loss"].values()),
            "tank_loss_budget_ohm": rails["budget"], "coil_loss_ohm": rails["coil_loss"],
            "core_paths_ohm": rails["paths"], "drop_limit_v": DROP_LIMIT,
            "tail_device": CORE_TAIL, "tail": tail}


def label(cell, net, x, y, layer=METAL4):
    box(cell, PIN[layer], x - 0.25, y - 0.25, x + 0.25, y + 0.25)
    cell.add(gdstk.Label(net, (snap(x), snap(y)), layer=PIN[layer][0], texttype=PIN[layer][1]))


if __name__ == "__main__":
    main()
