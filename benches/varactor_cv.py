#!/usr/bin/env python3
# ==============================================================================
# varactor_cv.py   one varactor section's C-V on three netlists
# ==============================================================================

import argparse
import pathlib
import sys

import numpy as np

from ampquadlo.measurement import merge
from ampquadlo.runs import spice

ROOT = spice.ROOT
SCHEMATIC = ROOT / "circuits" / "qvco_core.spice"
EXTRACTED = ROOT / "build" / "extracted" / "qvco_core.spice"
MERGED = ROOT / "build" / "merged" / "qvco_core.spice"
PLOT = ROOT / "doc" / "plots" / "varactor_cv.png"

# section 1 of the I tank
TANK = "qvco_tank"
DEVICE = "XMv1p"
GATE = "g1p"
FLAT_GATE = "xtanki_g1p"
BIAS = "xqvco.vb1"

FREQUENCY = 2.6e9
SWEEP = np.round(np.arange(25) * 0.05, 2)

# the gate's own node and vtune keep their names in the bench, every other net is grounded
BENCH_GATE = "gate"
VTUNE = "vtune"


class SectionError(ValueError):
    pass


# ------------------------------------------------------------------------------
# Netlists
# ------------------------------------------------------------------------------

class Section:
    """The MOS lines whose gate is one net, and the capacitors on that net."""

    def __init__(self, source, gate, devices, capacitors):
        self.source = source
        self.gate = gate
        self.devices = devices
        self.capacitors = capacitors

    def sizes(self):
        """Model, fingers, total width and the lengths, from the device lines."""
        models, lengths = set(), set()
        fingers, width = 0, 0.0
        for line in self.devices:
            words = line.split()
            values = merge.parameters(words[6:], f"{self.source}: {words[0]}")
            models.add(words[5].lower())
            lengths.add(round(merge.number(values["l"], words[0]) * 1e12))
            width += merge.number(values["w"], words[0])
            fingers += int(merge.number(values.get("ng", "1"), words[0]))
        return models, fingers, width, lengths

    def form(self):
        """The parameters other than sizes, with the lines that carry each value."""
        found = {}
        for line in self.devices:
            words = line.split()
            values = merge.parameters(words[6:], f"{self.source}: {words[0]}")
            for key, value in values.items():
                if key not in merge.SIZES:
                    found.setdefault(f"{key}={value}", 0)
                    found[f"{key}={value}"] += 1
        return found


def mos_line(words, source):
    if len(words) < 7 or words[5].lower() not in merge.MOS:
        raise SectionError(f"{source}: {' '.join(words)!r} is not a MOS line")
    if words[1].lower() != VTUNE or words[3].lower() != VTUNE:
        raise SectionError(f"{source}: {words[0]} has its channel on {words[1]} and {words[3]}, not {VTUNE}")
    for key in ("w", "l"):
        if not any(word.lower().startswith(f"{key}=") for word in words[6:]):
            raise SectionError(f"{source}: {words[0]} has no {key}")
    return " ".join(words)


def schematic_section(text, source="schematic"):
    """The section's device as the schematic tank writes it."""
    inside = False
    devices = []
    for line in spice.logical_lines(text):
        words = line.split()
        first = words[0].lower()
        if first == ".subckt":
            inside = len(words) > 1 and words[1].lower() == TANK
        elif first == ".ends":
            inside = False
        elif inside and first == DEVICE.lower():
            if words[2].lower() != GATE:
                raise SectionError(f"{source}: {DEVICE} has its gate on {words[2]}, not {GATE}")
            devices.append(mos_line(words, source))
    if len(devices) != 1:
        raise SectionError(f"{source}: {len(devices)} lines named {DEVICE} in {TANK}, not 1")
    return Section(source, GATE, devices, [])


def flat_section(text, source, gate=FLAT_GATE):
    """Every MOS line whose gate is the net, and every capacitor on it, as written."""
    devices, capacitors = [], []
    for line in spice.logical_lines(text):
        words = line.split()
        first = words[0].lower()
        if first.startswith("x") and len(words) > 2 and words[2].lower() == gate:
            if any(word.lower() in merge.MOS for word in words):
                devices.append(mos_line(words, source))
        elif first.startswith("c") and gate in (word.lower() for word in words[1:3]):
            if len(words) != 4:
                raise SectionError(f"{source}: malformed capacitor {line!r}")
            capacitors.append(line)
    if not devices:
        raise SectionError(f"{source}: no MOS device has its gate on {gate}")
    return Section(source, gate, devices, capacitors)


def mos_count(text, top=None):
    """MOS lines in a netlist, through its subcircuits from top when one is named."""
    bodies, current = {}, None
    for line in spice.logical_lines(text):
        words = line.split()
        first = words[0].lower()
        if first == ".subckt":
            current = words[1].lower()
            bodies[current] = []
        elif first == ".ends":
            current = None
        elif current is not None and first.startswith("x"):
            bodies[current].append(next((word.lower() for word in reversed(words) if "=" not in word), ""))

    def count(name, depth=0):
        if name not in bodies or depth > 20:
            raise SectionError(f"no subcircuit {name} to count")
        return sum(1 if model in merge.MOS else count(model, depth + 1) if model in bodies else 0
                   for model in bodies[name])

    if top is None:
        if len(bodies) != 1:
            raise SectionError(f"{len(bodies)} subcircuits, so the top one must be named")
        top = next(iter(bodies))
    return count(top.lower())


def check(section, reference):
    """Fail unless the section has the model, fingers, width and length of the reference."""
    models, fingers, width, lengths = section.sizes()
    wanted = reference.sizes()
    if models != wanted[0] or lengths != wanted[3]:
        raise SectionError(f"{section.source}: model {sorted(models)} and l {sorted(lengths)} pm, "
                           f"against {sorted(wanted[0])} and {sorted(wanted[3])} pm")
    if fingers != wanted[1]:
        raise SectionError(f"{section.source}: {fingers} fingers on {section.gate}, not {wanted[1]}")
    if abs(width - wanted[2]) > 1e-3 * wanted[2]:
        raise SectionError(f"{section.source}: {width * 1e6:.4g} um of gate width on {section.gate}, "
                           f"not {wanted[2] * 1e6:.4g} um")
    return section


def bench_lines(section, with_capacitors=True):
    """The section's lines with the gate named BENCH_GATE, vtune kept and every other net at 0."""
    def node(name):
        name = name.lower()
        return BENCH_GATE if name == section.gate else VTUNE if name == VTUNE else "0"

    lines = []
    for line in section.devices:
        words = line.split()
        lines.append(" ".join([words[0], *map(node, words[1:5]), *words[5:]]))
    if with_capacitors:
        for line in section.capacitors:
            words = line.split()
            lines.append(" ".join([words[0], node(words[1]), node(words[2]), words[3]]))
    return lines


# ------------------------------------------------------------------------------
# Measurement
# ------------------------------------------------------------------------------

def admittance_capacitance(admittance, frequency):
    """C = Im(Y) / omega."""
    return np.imag(admittance) / (2 * np.pi * frequency)


def capacitance(lines, bias, volts, folder, header="", frequency=FREQUENCY, name="cv"):
    """Capacitance at the gate node against vtune, from one ac point at each vtune.

    The gate is driven at its DC bias with an ac volt, vtune is held by a source, and
    the admittance is the current that the gate source delivers.
    """
    if not any(BENCH_GATE in line.split()[1:3 if line[0] in "cC" else 5] for line in lines):
        raise SectionError(f"no element touches the node {BENCH_GATE}")
    steps = "\n".join(f"alter Vtune dc = {v:.4f}\nac lin 1 {frequency:.6g} {frequency:.6g}\n"
                      f"let y = -i(Vgate)\nlet yre = real(y)\nlet yim = imag(y)\n"
                      f'echo "yre_{k} = $&yre"\necho "yim_{k} = $&yim"\ndestroy all'
                      for k, v in enumerate(volts))
    deck = f"""varactor section C-V
{header}
Vgate    {BENCH_GATE}  0  dc {bias:.5f} ac 1
Vtune    {VTUNE}  0  dc 0
{chr(10).join(lines)}

.control
{steps}
.endc
.end
"""
    found = spice.figures(spice.run(deck, folder, name=name, timeout=600))
    values = []
    for k, v in enumerate(volts):
        if f"yre_{k}" not in found or f"yim_{k}" not in found:
            raise spice.SimulationError(f"{folder}: no admittance printed at vtune {v:.4f} V")
        values.append(admittance_capacitance(complex(found[f"yre_{k}"], found[f"yim_{k}"]), frequency))
    return np.array(values)


def gate_bias(folder, header):
    """vb1 at the schematic core's operating point: band 4, trim at mid-code, vtune 0.45 V."""
    deck = f"""vb1 at the schematic core's operating point
{header}
.include {ROOT / 'circuits' / 'bias.spice'}
.include {ROOT / 'circuits' / 'coil.spice'}
.include {SCHEMATIC}

Vdd      vdd    0  {{vdd}}
Vtune    vtune  0  0.45
Xbias    vdd 0 vdd vdd pbias nbias nbias_mon vcm  bias
Xqvco    vdd 0 ip in qp qn vtune 0 0 vdd 0 0 0 0 vdd vdd vdd pbias  qvco_core
Xcoili   ip in 0 0  coil
Xcoilq   qp qn 0 0  coil

.control
op
let bias = v({BIAS})
echo "bias = $&bias"
.endc
.end
"""
    found = spice.figures(spice.run(deck, folder, name="bias", timeout=600))
    if "bias" not in found:
        raise spice.SimulationError(f"{folder}: the operating point printed no {BIAS}")
    return found["bias"]


# ------------------------------------------------------------------------------
# Report
# ------------------------------------------------------------------------------

def table(volts, columns):
    names = list(columns)
    head = f"{'vtune':>6}" + "".join(f"{name:>16}" for name in names)
    head += f"{'magic/merged':>14}{'merged/schem':>14}"
    rows = [head]
    for k, v in enumerate(volts):
        row = f"{v:6.2f}" + "".join(f"{columns[name][k] * 1e15:16.2f}" for name in names)
        row += f"{columns['magic'][k] / columns['merged'][k]:14.4f}"
        row += f"{columns['merged'][k] / columns['schematic'][k]:14.4f}"
        rows.append(row)
    return "\n".join(rows)


def plot(volts, columns, devices_only, bias, path):
    import matplotlib

    matplotlib.use("Agg")
    import matplotlib.pyplot as plt

    figure, (upper, lower) = plt.subplots(2, 1, figsize=(6, 5.5), sharex=True,
                                          gridspec_kw={"height_ratios": [2, 1]})
    labels = {"schematic": "schematic", "magic": "Magic's netlist", "merged": "merged netlist"}
    for name, label in labels.items():
        line, = upper.plot(volts, columns[name] * 1e15, marker=".", label=label)
        if name in devices_only:
            upper.plot(volts, devices_only[name] * 1e15, linestyle="--", color=line.get_color(),
                       label=f"{label}, devices alone")
    upper.set_ylabel("C at the gate (fF)")
    upper.legend()
    upper.grid(alpha=0.3)
    upper.set_title(f"I tank varactor section 1 at 2.6 GHz, tt, gate at {bias:.3f} V\n"
                    "generated by benches/varactor_cv.py", fontsize=9)
    lower.plot(volts, columns["magic"] / columns["merged"], label="Magic / merged")
    lower.plot(volts, columns["merged"] / columns["schematic"], label="merged / schematic")
    lower.set_xlabel("vtune (V)")
    lower.set_ylabel("ratio")
    lower.legend()
    lower.grid(alpha=0.3)
    figure.tight_layout()
    path.parent.mkdir(parents=True, exist_ok=True)
    figure.savefig(path, dpi=110)
    plt.close(figure)


# ------------------------------------------------------------------------------
# Command
# ------------------------------------------------------------------------------

def read(path, what):
    try:
        return path.read_text()
    except OSError as error:
        raise SectionError(f"{what} {path}: {error.strerror}; build it with the extraction and "
                           f"python -m ampquadlo.measurement.merge qvco_core") from None


def main(argv=None):
    parser = argparse.ArgumentParser(description="C-V of one varactor section on three netlists.")
    parser.add_argument("--extracted", type=pathlib.Path, default=EXTRACTED)
    parser.add_argument("--merged", type=pathlib.Path, default=MERGED)
    parser.add_argument("--out", type=pathlib.Path, default=ROOT / "build" / "varactor_cv")
    parser.add_argument("--plot", type=pathlib.Path, default=PLOT)
    options = parser.parse_args(argv)

    try:
        texts = {"schematic": SCHEMATIC.read_text(),
                 "magic": read(options.extracted, "Magic's netlist"),
                 "merged": read(options.merged, "merged netlist")}
        counts = {"schematic": mos_count(texts["schematic"], "qvco_core"),
                  "magic": mos_count(texts["magic"]), "merged": mos_count(texts["merged"])}
        schematic = schematic_section(texts["schematic"], "schematic")
        sections = {
            "schematic": schematic,
            "magic": check(flat_section(texts["magic"], "Magic's netlist"), schematic),
            "merged": check(flat_section(texts["merged"], "merged netlist"), schematic),
        }
    except (SectionError, merge.MergeError) as error:
        print(f"error: {error}", file=sys.stderr)
        return 1

    header = spice.corner_header("tt")
    try:
        bias = gate_bias(options.out / "bias", header)
        columns = {name: capacitance(bench_lines(section), bias, SWEEP, options.out / name, header)
                   for name, section in sections.items()}
        devices_only = {name: capacitance(bench_lines(sections[name], with_capacitors=False), bias,
                                          SWEEP, options.out / f"{name}_devices", header)
                        for name in ("magic", "merged")}
    except spice.SimulationError as error:
        print(f"error: {error}", file=sys.stderr)
        return 1

    # sections
    print(f"gate bias {BIAS} at tt = {bias:.4f} V (schematic core's operating point)")
    for name, section in sections.items():
        _, fingers, width, _ = section.sizes()
        form = ", ".join(f"{key} on {count}" for key, count in sorted(section.form().items())) or "none"
        farads = sum(merge.number(line.split()[3], section.source) for line in section.capacitors)
        print(f"{section.source}: {counts[name]} MOS instances in the core; section "
              f"{len(section.devices)} MOS lines, {fingers} fingers, "
              f"{width * 1e6:.4g} um; form {form}; {len(section.capacitors)} capacitors on the gate, "
              f"{farads * 1e15:.2f} fF")

    # C-V
    print()
    print("C at the gate (fF), with the gate net's parasitic capacitors")
    print(table(SWEEP, columns))
    print()
    print("devices alone (fF)")
    print(table(SWEEP, {"schematic": columns["schematic"], **devices_only}))
    plot(SWEEP, columns, devices_only, bias, options.plot)
    print(f"\nwrote {options.plot}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
