# ==============================================================================
# merge.py   parallel fingers of a Magic extraction merged
# ==============================================================================

import argparse
import pathlib
import re
import sys
from collections import defaultdict

ROOT = pathlib.Path(__file__).resolve().parents[2]

MOS = {"sg13_lv_nmos", "sg13_lv_pmos", "sg13_hv_nmos", "sg13_hv_pmos"}
KIT_DEVICES = {"cap_cmim": 2, "rppd": 3, "rhigh": 3, "rsil": 3}
SIZES = ("w", "l", "ng", "ad", "pd", "as", "ps")

SCALES = {"": 1.0, "t": 1e12, "g": 1e9, "meg": 1e6, "k": 1e3, "m": 1e-3,
          "u": 1e-6, "n": 1e-9, "p": 1e-12, "f": 1e-15, "a": 1e-18}
NUMBER = re.compile(r"([-+]?(?:\d+\.?\d*|\.\d+)(?:e[-+]?\d+)?)(meg|[tgkmunpfa]?)", re.IGNORECASE)
PARAMETER = re.compile(r"(\w+)=([^=\s]+)")

# An as of 0 makes the kit's model compute both junctions from w and ng, so a group
# whose source area Magic gave to another device on that net gets this token instead.
NO_AREA = 1e-24


class MergeError(ValueError):
    pass


def number(word, where):
    match = NUMBER.fullmatch(word)
    if not match:
        raise MergeError(f"{where}: {word!r} is not a number")
    return float(match[1]) * SCALES[match[2].lower()]


# ------------------------------------------------------------------------------
# Reading Magic's netlist
# ------------------------------------------------------------------------------

class Finger:
    def __init__(self, name, nodes, model, values, where):
        self.name = name
        self.drain, self.gate, self.source, self.bulk = nodes
        self.model = model
        self.sizes = {key: number(values[key], where) for key in SIZES if key in values}
        self.form = [(key, value) for key, value in values.items() if key not in SIZES]
        for key in ("w", "l"):
            if key not in self.sizes:
                raise MergeError(f"{where}: {name} has no {key}")
        count = self.sizes.get("ng", 1)
        if count != int(count) or count < 1:
            raise MergeError(f"{where}: {name} has ng={values['ng']}")

    def key(self):
        # l to the picometre, so that 0.13u and 130n are one length
        return (self.model, self.gate, self.bulk, frozenset((self.drain, self.source)),
                round(self.sizes["l"] * 1e12), tuple(sorted(self.form)))


def parameters(words, where):
    values = {}
    for word in words:
        match = PARAMETER.fullmatch(word)
        if not match:
            raise MergeError(f"{where}: malformed parameter {word!r}")
        if match[1] in values:
            raise MergeError(f"{where}: {match[1]} given twice")
        values[match[1]] = match[2]
    return values


def read(text, cell):
    """The netlist's parts: name, ports, cards, body, fingers, capacitors, devices and farads."""
    lines = text.splitlines()
    head = f"* {cell}, extracted by Magic"
    if not lines or lines[0].strip() != head:
        raise MergeError(f"the first line is not {head!r}, so this is not signoff's netlist of Magic's extraction")

    found = {"name": None, "ports": None, "cards": [], "body": [], "fingers": defaultdict(list),
             "capacitors": defaultdict(float), "devices": 0, "farads": 0.0}
    ended = False
    for index, line in enumerate(lines, 1):
        where = f"line {index}"
        words = line.split()
        if not words or words[0].startswith("*"):
            continue
        first = words[0].lower()
        if ended:
            raise MergeError(f"{where}: {line.strip()!r} after .ends")
        if first.startswith("+"):
            raise MergeError(f"{where}: continuation line {line.strip()!r}")

        # cards and the subcircuit
        if first == ".global" and found["name"] is None:
            found["cards"].append(line.strip())
        elif first == ".subckt":
            if found["name"] is not None or len(words) < 3:
                raise MergeError(f"{where}: unexpected {line.strip()!r}")
            if words[1].lower() != cell.lower():
                raise MergeError(f"{where}: the subcircuit is {words[1]}, not {cell}")
            if any("=" in word for word in words[2:]):
                raise MergeError(f"{where}: parameters on the .subckt line")
            found["name"], found["ports"] = words[1], words[2:]
        elif found["name"] is None:
            raise MergeError(f"{where}: {line.strip()!r} before the .subckt line")
        elif first == ".ends":
            if len(words) > 2 or (len(words) == 2 and words[1].lower() != cell.lower()):
                raise MergeError(f"{where}: unexpected {line.strip()!r}")
            ended = True

        # elements
        elif first.startswith("x"):
            found["devices"] += 1
            model = next((word for word in words[1:] if word.lower() in MOS | KIT_DEVICES.keys()), None)
            if model is None:
                raise MergeError(f"{where}: unknown element {line.strip()!r}")
            position = words.index(model)
            nodes, values = words[1:position], parameters(words[position + 1:], where)
            if model.lower() in MOS:
                if len(nodes) != 4:
                    raise MergeError(f"{where}: {words[0]} has {len(nodes)} nodes, not 4")
                finger = Finger(words[0], nodes, model, values, where)
                group = found["fingers"][finger.key()]
                if not group:
                    found["body"].append(finger.key())
                group.append(finger)
            else:
                if len(nodes) != KIT_DEVICES[model.lower()]:
                    raise MergeError(f"{where}: {words[0]} has {len(nodes)} nodes, not {KIT_DEVICES[model.lower()]}")
                found["body"].append(line.strip())
        elif first.startswith("c"):
            if len(words) != 4:
                raise MergeError(f"{where}: malformed capacitor {line.strip()!r}")
            a, b = words[1:3]
            if a == b:
                raise MergeError(f"{where}: {words[0]} has both ends on {a}")
            farads = number(words[3], where)
            if not found["capacitors"] and "capacitors" not in found["body"]:
                found["body"].append("capacitors")
            found["capacitors"][tuple(sorted((a, b)))] += farads
            found["farads"] += farads
        elif first.startswith("r"):
            # wire, tie and float resistors stay as written
            if len(words) != 4:
                raise MergeError(f"{where}: malformed resistor {line.strip()!r}")
            number(words[3], where)
            found["body"].append(line.strip())
        else:
            raise MergeError(f"{where}: {line.strip()!r} is not understood")

    if found["name"] is None:
        raise MergeError("no .subckt line")
    if not ended:
        raise MergeError(f"no .ends after .subckt {found['name']}")
    return found


# ------------------------------------------------------------------------------
# Merging
# ------------------------------------------------------------------------------

def merged(group):
    """One instance for a group of parallel fingers, in the first finger's orientation."""
    first = group[0]
    total = defaultdict(float)
    count = 0
    for finger in group:
        # Magic gives each finger its share of a shared strip, so the sums are the drawn
        # junctions of each net. The kit's model takes a given as and ad as the device's
        # totals, which keeps the layout's areas instead of its own estimate from ng.
        same = finger.drain == first.drain
        total["w"] += finger.sizes["w"]
        total["ad"] += finger.sizes.get("ad" if same else "as", 0.0)
        total["pd"] += finger.sizes.get("pd" if same else "ps", 0.0)
        total["as"] += finger.sizes.get("as" if same else "ad", 0.0)
        total["ps"] += finger.sizes.get("ps" if same else "pd", 0.0)
        count += int(finger.sizes.get("ng", 1))
    words = [first.name, first.drain, first.gate, first.source, first.bulk, first.model,
             f"w={total['w'] * 1e6:.6g}u", f"l={first.sizes['l'] * 1e6:.6g}u", f"ng={count}",
             f"ad={total['ad'] * 1e12:.6g}p", f"pd={total['pd'] * 1e6:.6g}u",
             f"as={max(total['as'], NO_AREA) * 1e12:.6g}p", f"ps={total['ps'] * 1e6:.6g}u"]
    words += [f"{key}={value}" for key, value in first.form]
    return " ".join(words)


def merge(text, cell, source="Magic's netlist"):
    """The merged netlist's text and its summary figures."""
    found = read(text, cell)
    lines = [f"* {cell}, fingers merged by python -m ampquadlo.measurement.merge from {source}",
             "* generated in the build; never edit or commit it",
             *found["cards"], f".subckt {found['name']} {' '.join(found['ports'])}"]
    devices = 0
    for item in found["body"]:
        if item == "capacitors":
            lines += [f"Cw{n} {a} {b} {farads:.6g}" for n, ((a, b), farads) in enumerate(sorted(found["capacitors"].items()))]
        elif isinstance(item, tuple):
            lines.append(merged(found["fingers"][item]))
            devices += 1
        else:
            lines.append(item)
            devices += int(item.lower().startswith("x"))
    lines += [f".ends {found['name']}", ""]
    summary = {"devices_in": found["devices"], "devices_out": devices,
               "farads_in": found["farads"], "farads_out": sum(found["capacitors"].values())}
    return "\n".join(lines), summary


# ------------------------------------------------------------------------------
# Command
# ------------------------------------------------------------------------------

def main(argv=None):
    parser = argparse.ArgumentParser(description="Merge the parallel fingers of a cell's Magic extraction.")
    parser.add_argument("cell")
    parser.add_argument("--input", type=pathlib.Path, default=None, help="default build/extracted/CELL.spice")
    parser.add_argument("--output", type=pathlib.Path, default=None, help="default build/merged/CELL.spice")
    options = parser.parse_args(argv)
    source = options.input or ROOT / "build" / "extracted" / f"{options.cell}.spice"
    target = options.output or ROOT / "build" / "merged" / f"{options.cell}.spice"

    try:
        shown = source.resolve().relative_to(ROOT) if source.resolve().is_relative_to(ROOT) else source
        text, summary = merge(source.read_text(), options.cell, f"Magic's netlist {shown}")
    except (OSError, MergeError) as error:
        print(f"error: {source}: {error}", file=sys.stderr)
        return 1
    target.parent.mkdir(parents=True, exist_ok=True)
    target.write_text(text)
    print(f"{options.cell}: {summary['devices_in']} devices in, {summary['devices_out']} out; "
          f"parasitic capacitance {summary['farads_in'] * 1e15:.6g} fF in, {summary['farads_out'] * 1e15:.6g} fF out")
    return 0


if __name__ == "__main__":
    sys.exit(main())
