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

from ampquadlo.runs import spice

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
NWELL     = (31, 0)
PSD       = (14, 0)
PIN       = {METAL4: (50, 2)}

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


def snap(value):
    return round(value / GRID) * GRID


def box(cell, layer, x1, y1, x2, y2):
    cell.add(gdstk.rectangle((snap(min(x1, x2)), snap(min(y1, y2))),
                             (snap(max(x1, x2)), snap(max(y1, y2))),
                             layer=layer[0], datatype=layer[1]))


def vias(cell, layer, x, y, columns=1, rows=1, size=VIA, pitch=VIA_PITCH):
    """An array of cuts centred on (x, y)."""
    for i in range(columns):
        for j in range(rows):
            cx = x + (i - (columns - 1) / 2) * pitch
            cy = y + (j - (rows - 1) / 2) * pitch
            box(cell, layer, cx - size / 2, cy - size / 2, cx + size / 2, cy + size / 2)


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
    """Vertical Metal3 lines, one a net, that a group's straps end on."""

    def __init__(self, x, nets):
        self.x, self.width, self.reach = {}, {}, {}
        position = x
        for net in nets:
            width = WIDE if net in WIDE_NETS else COLUMN
            self.x[net] = position + width / 2
            self.width[net] = width
            self.reach[net] = []
            position += width + COLUMN_GAP
        self.end = position

    def touch(self, net, y):
        self.reach[net].append(y)

    def draw(self, cell):
        for net, ys in self.reach.items():
            if not ys:
                continue
            x, half = self.x[net], self.width[net] / 2
            box(cell, METAL3, x - half, min(ys) - 0.45, x + half, max(ys) + 0.45)


def strap(cell, columns, net, x_from, y, height=STRAP, layer=METAL2):
    """Horizontal strap from x_from to the net's column, with its cuts there."""
    x = columns.x[net]
    across = 2 if columns.width[net] > 1 else 1
    reach = (across - 1) * VIA_PITCH / 2 + VIA / 2 + 0.06
    box(cell, layer, x_from, y - height / 2, x + (reach if x > x_from else -reach),
        y + height / 2)
    rows = max(1, int((height - VIA - 0.01) // VIA_PITCH) + 1)
    cut = VIA2 if layer == METAL2 else VIA3
    vias(cell, cut, x, y, columns=across, rows=rows)
    columns.touch(net, y)


# ------------------------------------------------------------------------------
# Device rows
# ------------------------------------------------------------------------------

class Rows:
    """Devices stacked downwards, each right-aligned at x_end, strapped to the columns."""

    def __init__(self, cell, columns, x_end, y_top):
        self.cell, self.columns, self.x_end, self.y = cell, columns, x_end, y_top
        self.left = x_end

    def gap(self, height):
        self.y -= height

    # MOS -----------------------------------------------------------------------

    def mos(self, device):
        """One MOS row: gate strap below the active, source over it, drain above it."""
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
        height = 0.62 if bigger else STRAP
        varactor = d == s
        extension = 0.0 if varactor else 0.3 + height + 0.1
        top = self.y
        y0 = top - finger - extension
        span = length
        x0 = self.x_end - span
        cell = self.cell
        cell.add(gdstk.Reference(cell_name, (snap(x0), snap(y0))))
        rows = 2 if bigger else 1

        # source strips (and every strip of a varactor) over the active, drains above it
        for k in range(ng + 1):
            x = x0 + k * pitch + 0.15
            if k % 2 == 0 or varactor:
                box(cell, METAL1, x - 0.105, y0 + finger / 2 - height / 2 - 0.05,
                    x + 0.105, y0 + finger / 2 + height / 2 + 0.05)
                vias(cell, VIA1, x, y0 + finger / 2, rows=rows)
            else:
                box(cell, METAL1, x - 0.105, y0 + finger - 0.05, x + 0.105,
                    y0 + finger + extension)
                vias(cell, VIA1, x, y0 + finger + 0.3 + height / 2, rows=rows)

        # gate bar below the active, contacted at every finger
        box(cell, GATPOLY, x0 + 0.24, y0 - 0.48, x0 + (ng - 1) * pitch + 0.34 + l + 0.1,
            y0 - 0.18)
        for j in range(ng):
            vias(cell, CONT, x0 + j * pitch + 0.34 + l / 2, y0 - 0.33, size=0.16)
        first_contact = x0 + 0.34 + l / 2
        x_gate = self.x_end + 0.45
        box(cell, METAL1, first_contact - 0.13, y0 - 0.41, x_gate + 0.145, y0 - 0.25)
        box(cell, METAL1, x_gate - 0.145, y0 - 0.475, x_gate + 0.145, y0 - 0.185)
        vias(cell, VIA1, x_gate, y0 - 0.33)

        # straps to the columns
        box(cell, METAL2, x0 - 0.05, y0 + finger / 2 - height / 2, self.x_end, y0 + finger / 2 + height / 2)
        strap(cell, self.columns, s, self.x_end - 0.2, y0 + finger / 2, height)
        if not varactor:
            y_drain = y0 + finger + 0.3 + height / 2
            box(cell, METAL2, x0 - 0.05, y_drain - height / 2, self.x_end, y_drain + height / 2)
            strap(cell, self.columns, d, self.x_end - 0.2, y_drain, height)
        strap(cell, self.columns, g, x_gate - 0.15, y0 - 0.33)

        # tap strip below, to the bulk
        tap_length = max(span, 2.0)
        tap_name = DEVICES.name("ntap1" if pmos else "ptap1",
                                {"w": f"{tap_length:.4g}u", "l": f"{TAP:.4g}u"})
        y_tap = y0 - 0.9 - TAP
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
        self.y = bottom - ROW_GAP
        return y0

    def dac(self, device_of, layout, pt="pt", vdd="vdd"):
        """Common-centroid rows of 2-finger units; layout holds a code or None (dummy) a slot."""
        unit = device_of[0]
        w, l = micron(unit["parameters"]["w"]), micron(unit["parameters"]["l"])
        ng = int(unit["parameters"]["ng"])
        finger = w / ng
        pitch = l + 0.38
        length = 2 * pitch + 0.3
        cell_name = DEVICES.name("pmos", {"w": f"{2 * finger:.4g}u", "l": f"{l:.4g}u", "ng": "2"})
        codes = sorted({code for row in layout for code in row if code is not None})
        cell = self.cell
        for row in layout:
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
            box(cell, METAL2, x0 - 0.05, y0 + finger / 2 - 0.31, self.x_end, y0 + finger / 2 + 0.31)
            strap(cell, self.columns, vdd, self.x_end - 0.2, y0 + finger / 2, 0.62)
            for code, track in tracks.items():
                box(cell, METAL2, x0, y0 + track - 0.1, self.x_end, y0 + track + 0.1)
                strap(cell, self.columns, code, self.x_end - 0.2, y0 + track)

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
        strap(self.cell, self.columns, first, near[0] - 0.15, near[1])
        box(self.cell, METAL2, far[0] - 0.1, far[1] - 0.15, far[0] + 0.1, y0 + 1.1)
        strap(self.cell, self.columns, second, far[0] - 0.1, y0 + 1.0)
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
        box(cell, TOPMETAL1, x - 5.0, y_top_plate - 0.82, x + 0.5, y_top_plate + 0.82)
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


class Group:
    """A cell of device rows, right-aligned at x = 0, with its net columns to the right."""

    def __init__(self, name, devices, ports=None, first=("vdd",), last=("vss",)):
        """ports are the nets that reach the top cell; None lets every net of the group."""
        self.cell = gdstk.Cell(name)
        nets = []
        for device in devices:
            nets += [net for net in device["nets"] if net not in nets]
        order = list(first) + [net for net in nets if net not in first and net not in last]
        order += [net for net in last if net in nets or net in ("vdd", "vss")]
        self.nets = set(order)
        self.ports = self.nets if ports is None else set(ports)
        self.columns = Columns(2.0, list(dict.fromkeys(order)))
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

# Device rows at the tank's inner side, its net columns, then the capacitors in pairs
# at the outer side, where the coil port sits. The cell is drawn once in Q's
# orientation, and I is its mirror image, so both tanks carry the same wiring.
TANK_PMOS = ["XMcore1", "XMcore2", "XMtail", "XMcpl1", "XMcpl2", "XMctail", "XMcomps", "XMswp"]
TANK_NMOS = ["XMswn", "XMcal", "XMv1p", "XMv1n", "XMv2p", "XMv2n", "XMv3p", "XMv3n",
             "XMsw0", "XMsw1", "XMsw2"]
TANK_RES = ["XRb1p", "XRb1n", "XRb2p", "XRb2n", "XRb3p", "XRb3n",
            "XRa0", "XRc0", "XRa1", "XRc1", "XRa2", "XRc2"]
TANK_CAPS = [("XCfix1", "XCfix2"), ("XCc1p", "XCc1n"), ("XCc2p", "XCc2n"), ("XCc3p", "XCc3n"),
             ("XCb2p", "XCb2n"), ("XCb1p", "XCb1n"), ("XCb0p", "XCb0n")]


def check_drawn(devices, drawn, what):
    left_out = sorted(set(devices) - set(drawn))
    unknown = sorted(set(drawn) - set(devices))
    if left_out or unknown:
        raise SystemExit(f"error: the floorplan of the {what} leaves out {left_out} "
                         f"and names {unknown}, which the schematic does not hold")


def tank_group(tank):
    """One tank in Q's orientation; the I tank is its mirror image."""
    devices = by_name(tank["devices"])
    drawn = TANK_PMOS + TANK_NMOS + TANK_RES + [name for pair in TANK_CAPS for name in pair]
    check_drawn(devices, drawn, "tank")
    group = Group("tank", [devices[name] for name in drawn], tank["ports"],
                  first=("vdd", "p", "n", "sx", "sc", "x", "gp", "gn"))
    for name in TANK_PMOS:
        group.rows.mos(devices[name])
    group.rows.gap(1.0)
    for name in TANK_NMOS:
        group.rows.mos(devices[name])
    for name in TANK_RES:
        group.rows.resistor(devices[name])
    group.finish(group.capacitors(TANK_CAPS, devices))
    return group


# ------------------------------------------------------------------------------
# Shared blocks
# ------------------------------------------------------------------------------

# Below the buses: the varactor bias on the left, the trim DAC with its columns on the
# centre line, and the enable, comp_en and bank inverters on the right.
BIAS_MOS = ["XMvp12", "XMvp3", "XMvr12", "XMvr3"]
BIAS_RES = ["XRvb12", "XRva12", "XRv1", "XRv2", "XRvb3", "XRva3", "XRv3", "XRf1", "XRf2", "XRf3"]
BIAS_CAPS = [("XCv1", "XCv2"), ("XCv3",)]

CONTROL_MOS = ["XMenp", "XMpbp", "XMpboff", "XMcep", "XMpcp", "XMpcoff",
               "XMb0p", "XMb1p", "XMb2p",
               "XMeni", "XMpbn", "XMcei", "XMpcn", "XMb0n", "XMb1n", "XMb2n"]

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
    group = Group("control", [devices[name] for name in CONTROL_MOS])
    for name in CONTROL_MOS:
        group.rows.mos(devices[name])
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
    group.rows.dac([unit], layout)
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
BUS_WIDTH = {"vdd": 2.0, "vss": 2.0}
BUS_GAP = 0.6
GROUP_GAP = 6.0


class Placed:
    """A group's cell placed in the top, mirrored or not, with its port nets named."""

    def __init__(self, group, x, y, mirrored, nets):
        self.group, self.x, self.y, self.mirrored, self.nets = group, x, y, mirrored, nets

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

    def connect(self, top, net, y):
        """Reach a top-level line at y from the column of the group's net."""
        self.group.columns.touch(net, y - self.y)
        vias(top, VIA3, self.column_x(net), y, columns=2 if self.group.columns.width[net] > 1 else 1)


def main():
    parser = argparse.ArgumentParser(description="Draw the QVCO core.")
    parser.add_argument("--out", type=pathlib.Path, default=OUTPUT)
    args = parser.parse_args()

    circuits = read_schematic()
    core = circuits["qvco_core"]
    tank_instances = [device for device in core["devices"] if device["model"] == "qvco_tank"]
    shared = [device for device in core["devices"] if device["model"] != "qvco_tank"]
    check_drawn(by_name(shared), list(COUPLING) + BIAS_MOS + BIAS_RES +
                [name for pair in BIAS_CAPS for name in pair] + CONTROL_MOS + DAC_CELLS +
                DAC_PMOS + DAC_NMOS, "core")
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
            if top_net is not None:
                users.setdefault(top_net, []).append((placed, net))
    ring = {"ip", "in", "qp", "qn", "gip", "gin", "gqp", "gqn"}
    ports = core["ports"]
    buses = [net for net in users if (len(users[net]) > 1 or net in ports) and net not in ring]

    # bus lines: each spans its users; lines that do not overlap share a track
    extent = {net: (min(p.column_x(n) for p, n in users[net]) - 1.0,
                    max(p.column_x(n) for p, n in users[net]) + 1.0) for net in buses}
    left_edge = min(-inner - tank.outer, placed_bias.x - bias.outer)
    for net in ports:
        if net in extent:
            extent[net] = (min(extent[net][0], left_edge), extent[net][1])
    tracks = []
    for net in sorted(buses, key=lambda net: (net not in BUS_WIDTH, extent[net][0])):
        for track in tracks:
            if net not in BUS_WIDTH and not track[0] in BUS_WIDTH and \
                    all(extent[net][0] > extent[other][1] + 1.0 or
                        extent[net][1] < extent[other][0] - 1.0 for other in track):
                track.append(net)
                break
        else:
            tracks.append([net])

    top = gdstk.Cell("qvco_core")
    y = bus_top
    bus_y = {}
    for track in tracks:
        width = max(BUS_WIDTH.get(net, 0.6) for net in track)
        y -= width / 2
        for net in track:
            x1, x2 = extent[net]
            box(top, METAL4, x1, y - width / 2, x2, y + width / 2)
            bus_y[net] = y
        y -= width / 2 + BUS_GAP
    groups_top = y - 4.0
    for placed in shared_groups:
        placed.y = groups_top

    for net in buses:
        for placed, local in users[net]:
            placed.connect(top, local, bus_y[net])

    # Coupling rows above the tanks. I takes Q direct and Q takes I inverted, so the
    # resistors stand as mirror pairs about the centre line (XRl1 with XRl4, XRl2 with
    # XRl3) and each input row runs from one tank to the far pair. The rows that cross
    # the centre line (qp with ip, qn with in) are mirror images one row apart, and a
    # gate row holds one gate of each tank (gip with gqn, gin with gqp), so every
    # coupling gate sees the same length of wire.
    gate_rows = {"gip": 3.0, "gqn": 3.0, "gin": 4.2, "gqp": 4.2}
    node_rows = {"qp": 12.0, "ip": 13.2, "qn": 14.4, "in": 15.6}
    resistors = by_name(shared)
    outer = tank.outer + inner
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
        far = x_column
        if net in node_rows:
            far = outer if x_column > 0 else -outer
        box(top, METAL4, min(x_resistor, far) - 0.4, row - 0.3, max(x_resistor, far) + 0.4, row + 0.3)
        placed.connect(top, local, row)
        if net in node_rows:
            label(top, net, far - 0.3 if far > 0 else far + 0.3, row)

    # every other port on its bus, at the left end
    for net in ports:
        if net in ring:
            continue
        if net not in bus_y:
            raise SystemExit(f"error: the port {net} reaches no line of the top cell")
        label(top, net, extent[net][0] + 0.5, bus_y[net])

    with tempfile.TemporaryDirectory() as folder:
        DEVICES.make(pathlib.Path(folder))
    library = gdstk.Library("qvco_core", unit=1e-6, precision=1e-9)
    for cell in DEVICES.cells.values():
        library.add(cell)
    for placed in [tank_i] + shared_groups:
        placed.group.columns.draw(placed.group.cell)
        library.add(placed.group.cell)
    for placed in [tank_i, tank_q] + shared_groups:
        top.add(placed.reference())
    library.add(top)
    args.out.parent.mkdir(parents=True, exist_ok=True)
    library.write_gds(str(args.out))
    print(f"wrote {args.out}")


def label(cell, net, x, y):
    box(cell, PIN[METAL4], x - 0.25, y - 0.25, x + 0.25, y + 0.25)
    cell.add(gdstk.Label(net, (snap(x), snap(y)), layer=PIN[METAL4][0], texttype=PIN[METAL4][1]))


if __name__ == "__main__":
    main()
