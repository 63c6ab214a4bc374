#!/usr/bin/env python3
# ==============================================================================
# currents.py   DC currents of the QVCO core's devices when hot
# ==============================================================================

import argparse
import concurrent.futures
import hashlib
import itertools
import json
import math
import pathlib
import re
import sys
import time
import tomllib

from ampquadlo.measurement import merge, trim
from ampquadlo.model import fit
from ampquadlo.runs import spice

ROOT      = spice.ROOT
SCHEMATIC = ROOT / "circuits" / "qvco_core.spice"
BIAS      = ROOT / "circuits" / "bias.spice"
COIL      = ROOT / "circuits" / "coil.spice"
OUTPUT    = ROOT / "layout" / "currents.json"
BUILD     = ROOT / "build" / "currents"
COMMAND   = "layout/currents.py (make currents)"

CELL          = "qvco_core"
INSTANCE      = "xqvco"
RESISTORS     = {"rppd", "rhigh", "rsil"}
SUPPLY        = "vdd"
GROUND        = "vss"
PINS          = {SUPPLY: "i(vpinvdd)", GROUND: "i(vpinvss)"}
TERMINALS     = ("ide", "ige", "ise", "ibe")
BALANCE       = 0.01
BALANCE_FLOOR = 1e-9
WORKERS       = 2
DIGITS        = 4


class CurrentsError(ValueError):
    pass


# ------------------------------------------------------------------------------
# Schematic
# ------------------------------------------------------------------------------

def read_subcircuits(text):
    """Ports and element lines of every subcircuit, names in lower case."""
    subcircuits, current = {}, None
    for line in spice.logical_lines(text):
        words = line.split()
        first = words[0].lower()
        if first == ".subckt":
            if len(words) < 2:
                raise CurrentsError(f"unnamed subcircuit: {line!r}")
            ports = [word.lower() for word in words[2:] if "=" not in word]
            current = subcircuits[words[1].lower()] = {"ports": ports, "elements": []}
        elif first == ".ends":
            current = None
        elif current is not None:
            current["elements"].append(words)
    return subcircuits


def flatten(text, top=CELL):
    """Every MOS and resistor under top: name, instance path, model and nets.

    A net of the top cell keeps its name and an inner net gets its instance path, as
    ngspice names it. Capacitors carry no DC and are passed over, and any other element
    fails, so that a new kind of device is never left out silently.
    """
    subcircuits = read_subcircuits(text)
    if top not in subcircuits:
        raise CurrentsError(f"no subcircuit {top}")
    devices = []

    def walk(cell, path, nets, stack):
        for words in subcircuits[cell]["elements"]:
            name = words[0]
            where = f"{cell}: {name}"
            if name[0].lower() == "c":
                continue
            if name[0].lower() != "x":
                raise CurrentsError(f"{where} is neither a subcircuit, a kit device nor "
                                    "a capacitor")
            plain = [word for word in words[1:] if "=" not in word]
            if len(plain) < 2:
                raise CurrentsError(f"{where} has no nets")
            model = plain[-1].lower()
            prefix = ".".join(step.lower() for step in path)
            local = [nets.get(net.lower(), f"{prefix}.{net.lower()}" if prefix else net.lower())
                     for net in plain[:-1]]
            if model in subcircuits:
                if model in stack:
                    raise CurrentsError(f"{where} instantiates {model} inside itself")
                ports = subcircuits[model]["ports"]
                if len(ports) != len(local):
                    raise CurrentsError(f"{where} has {len(local)} nets, {model} has "
                                        f"{len(ports)} ports")
                walk(model, [*path, name], dict(zip(ports, local)), [*stack, model])
            elif model in merge.MOS or model in RESISTORS:
                expected = 4 if model in merge.MOS else merge.KIT_DEVICES[model]
                if len(local) != expected:
                    raise CurrentsError(f"{where} has {len(local)} nets, not {expected}")
                devices.append({"name": ".".join([*path, name]), "path": [*path, name],
                                "model": model, "nets": local,
                                "kind": "mos" if model in merge.MOS else "resistor"})
            elif model not in merge.KIT_DEVICES:
                raise CurrentsError(f"{where}: unknown model {model}")

    walk(top, [], {port: port for port in subcircuits[top]["ports"]}, [top])
    names = [device["name"].lower() for device in devices]
    if len(set(names)) != len(names):
        raise CurrentsError("two devices share a hierarchical name")
    if not any(device["kind"] == "mos" for device in devices):
        raise CurrentsError(f"no MOS device under {top}")
    return devices


# ------------------------------------------------------------------------------
# Kit
# ------------------------------------------------------------------------------

def inner_element(model, folder=None):
    """The element inside the kit's wrapper subcircuit, by which ngspice names its values."""
    folder = pathlib.Path(folder or spice.ROOT_MODELS())
    found = set()
    for path in sorted(folder.glob("*.lib")):
        inside = False
        for line in path.read_text(errors="replace").splitlines():
            words = line.split()
            if not words:
                continue
            first = words[0].lower()
            if first == ".subckt":
                inside = len(words) > 1 and words[1].lower() == model
            elif first.startswith(".ends"):
                inside = False
            elif inside and first[0].isalpha():
                found.add(first)
    if len(found) != 1:
        raise CurrentsError(f"the kit's {model} holds {sorted(found) or 'no element'} in {folder}, "
                            "not exactly one")
    return found.pop()


def references(devices, inner):
    """The ngspice vectors that each device's current is read from."""
    for device in devices:
        stem = f"@n.{INSTANCE}.{'.'.join(device['path']).lower()}.{inner[device['model']]}"
        if device["kind"] == "mos":
            names = ("ctype", *TERMINALS)
        else:
            names = ("ibody",)
        device["vectors"] = {name: f"{stem}[{name}]" for name in names}
    return devices


# ------------------------------------------------------------------------------
# Corners and settings
# ------------------------------------------------------------------------------

def shown(path):
    path = pathlib.Path(path)
    return str(path.relative_to(ROOT)) if path.is_relative_to(ROOT) else path.name


def hot_corners(limits=spice.LIMITS, crossings=spice.CROSSINGS):
    """Each locked corner moved to the hottest locked temperature, then each crossing
    already at that temperature."""
    tables = []
    for path in (limits, crossings):
        with open(path, "rb") as stream:
            tables.append(tomllib.load(stream).get("corner", []))
    locked, crossed = tables
    if not locked:
        raise CurrentsError(f"no corner in {limits}")
    hottest = max(locked, key=lambda corner: corner["temp"])
    runs = []
    for corner in locked:
        entry = dict(corner, source=shown(limits))
        if corner["temp"] != hottest["temp"]:
            entry["temp"] = hottest["temp"]
            entry["temp_from"] = (f"{hottest['name']}, the hottest locked corner "
                                  f"({corner['temp']} C in {corner['name']})")
        runs.append(entry)
    runs += [dict(corner, source=shown(crossings))
             for corner in crossed if corner["temp"] == hottest["temp"]]
    return runs


def header(corner):
    """signoff's header of the corner, at the run's temperature."""
    text, count = re.subn(r"^\.temp\s+\S+\s*$", f".temp {corner['temp']}",
                          spice.corner_header(corner["name"]), flags=re.MULTILINE)
    if count != 1:
        raise CurrentsError(f"the header of {corner['name']} has {count} .temp lines")
    return text


def bits(ports, stem):
    """The number of ports stem0, stem1, ... of the core."""
    matches = (re.fullmatch(rf"{stem}(\d+)", port) for port in ports)
    found = sorted(int(match[1]) for match in matches if match)
    if found != list(range(len(found))) or not found:
        raise CurrentsError(f"the core's {stem} ports are {found}, not 0 upwards")
    return len(found)


def settings(ports):
    """Trim code, comp_en and band of every operating point."""
    trim_bits, band_bits = bits(ports, "trim"), bits(ports, "band")
    codes = (0, trim.MID_CODE, trim.TOP_CODE)
    bands = (0, fit.BANDS - 1)
    if max(codes) >= 2 ** trim_bits or max(bands) >= 2 ** band_bits:
        raise CurrentsError(f"{trim_bits} trim and {band_bits} band ports cannot take "
                            f"codes {codes} and bands {bands}")
    return [{"trim": code, "comp_en": comp, "band": band}
            for code, comp, band in itertools.product(codes, (1, 0), bands)]


def levels(setting, ports, vdd):
    """The driven ports' voltages at one setting."""
    found = {}
    for port in ports:
        match = re.fullmatch(r"(trim|band)(\d+)", port)
        if match:
            found[port] = vdd * ((setting[match[1]] >> int(match[2])) & 1)
        elif port == "comp_en":
            found[port] = vdd * setting["comp_en"]
    return found


def connection(port):
    """The bench's net on a port of the core."""
    if port in PINS:
        return f"core_{port}"
    if port == "en":
        return SUPPLY
    if re.fullmatch(r"(trim|band)\d+", port) or port in ("comp_en", "vtune", "pbias",
                                                        "ip", "in", "qp", "qn"):
        return port
    raise CurrentsError(f"the bench has no connection for the core's port {port}")


# ------------------------------------------------------------------------------
# Deck
# ------------------------------------------------------------------------------

def deck(corner, ports, devices, points):
    driven = levels(points[0], ports, corner["vdd"])
    lines = [
        f"core currents at {corner['name']}, {corner['temp']} C",
        header(corner),
        f".include {BIAS}",
        f".include {COIL}",
        f".include {SCHEMATIC}",
        "",
        "Vsupply  vdd       0         {vdd}",
        "Vpinvdd  vdd       core_vdd  0",
        "Vpinvss  0         core_vss  0",
        f"Vtune    vtune     0         {fit.MID}",
        *(f"V{port}  {port}  0  0" for port in driven),
        "Xbias    vdd 0 vdd vdd pbias nbias nbias_mon vcm  bias",
        f"{INSTANCE}    {' '.join(connection(port) for port in ports)}  {CELL}",
        "Xcoili   ip in 0 0  coil",
        "Xcoilq   qp qn 0 0  coil",
        "",
        ".control",
        "set num_threads=1",
    ]
    vectors = [*PINS.values()]
    vectors += [vector for device in devices for vector in device["vectors"].values()]
    for index, point in enumerate(points):
        lines += [f"alter @v{port}[dc] = {level:g}"
                  for port, level in levels(point, ports, corner["vdd"]).items()]
        lines += ["op", f"echo setting {index}"]
        lines += [f"print {vector}" for vector in vectors]
    lines += [".endc", ".end", ""]
    return "\n".join(lines), set(vectors)


# ------------------------------------------------------------------------------
# Core tail's sensitivity to its source
# ------------------------------------------------------------------------------

# A copy of the core tail sits on the tail's own gate and a copy of its drain, with its
# source lowered from vdd by a source in series, so that its loss of current with the
# drop on the supply wiring is read without moving the core's bias.
TAIL          = "xtanki.xmtail"
TAIL_STEPS    = (0.0, 0.004)
TAIL_SETTING  = {"trim": trim.MID_CODE, "comp_en": 1, "band": 0}


def tail_copy(text, devices, ports, top=CELL):
    """The copy's drain net and instance line: the schematic's core tail, its parameters
    read through the hierarchy, with its gate on the tail's own gate."""
    found = [device for device in devices if device["name"].lower() == TAIL]
    if len(found) != 1 or found[0]["kind"] != "mos":
        raise CurrentsError(f"the core holds no MOS {TAIL}")
    tail = found[0]
    subcircuits, cell = read_subcircuits(text), top
    for step in tail["path"]:
        lines = [words for words in subcircuits[cell]["elements"]
                 if words[0].lower() == step.lower()]
        if len(lines) != 1:
            raise CurrentsError(f"{cell} holds no single {step}")
        cell = [word for word in lines[0][1:] if "=" not in word][-1].lower()
    parameters = " ".join(word for word in lines[0][1:] if "=" in word)
    drain, gate = (connection(net) if net in ports else f"{INSTANCE}.{net}"
                   for net in tail["nets"][:2])
    return drain, (f"Xtailcopy  tailcopy_d  {gate}  tailcopy_s  tailcopy_s  {tail['model']}  "
                   f"{parameters}")


def tail_deck(corner, ports, text, devices):
    drain, line = tail_copy(text, devices, ports)
    body, _ = deck(corner, ports, devices, [TAIL_SETTING])
    head = body.split("\n.control\n")[0]
    lines = [head,
             "Etailsup tailcopy_v  0  vdd  0  1",
             "Vdrop    tailcopy_v  tailcopy_s  0",
             f"Etaild   tailcopy_d  0  {drain}  0  1",
             line,
             "",
             ".control",
             "set num_threads=1"]
    lines += [f"alter @v{port}[dc] = {level:g}"
              for port, level in levels(TAIL_SETTING, ports, corner["vdd"]).items()]
    for index, step in enumerate(TAIL_STEPS):
        lines += [f"alter @vdrop[dc] = {step:g}", "op", f"echo drop {index}", "print i(vdrop)"]
    lines += [".endc", ".end", ""]
    return "\n".join(lines)


DROP = re.compile(r"^\s*drop\s+(\d+)\s*$")


def parse_tail(text):
    """The copy's current at each step of its source, A; every step exactly once."""
    found, current = {}, None
    for line in text.splitlines():
        mark = DROP.match(line)
        if mark:
            current = int(mark[1])
            continue
        match = VALUE.match(line)
        if match and match[1].lower() == "i(vdrop)" and current is not None:
            if current in found:
                raise CurrentsError(f"step {current} of the tail's copy printed twice")
            found[current] = abs(float(match[2]))
            current = None
    if sorted(found) != list(range(len(TAIL_STEPS))):
        raise CurrentsError(f"the tail's copy printed steps {sorted(found)}, not all "
                            f"{len(TAIL_STEPS)}")
    return [found[index] for index in range(len(TAIL_STEPS))]


def tail_slope(values):
    """The copy's current at no drop and its loss a volt of drop."""
    current, lowered = values[0], values[-1]
    if not current > lowered > 0:
        raise CurrentsError(f"the tail's copy carries {current:.4g} A, and {lowered:.4g} A with "
                            f"its source lowered")
    return current, (current - lowered) / (TAIL_STEPS[-1] - TAIL_STEPS[0])


# ------------------------------------------------------------------------------
# Output of ngspice
# ------------------------------------------------------------------------------

VALUE = re.compile(r"^\s*(\S+)\s+=\s+(\S+)\s*$")
MARK = re.compile(r"^\s*setting\s+(\S+)\s*$")


def parse(text, count, wanted):
    """{setting: {vector: value}} from a log; every vector exactly once in every setting."""
    found, current = {}, None
    for number, line in enumerate(text.splitlines(), 1):
        mark = MARK.match(line)
        if mark:
            if not mark[1].isdigit() or int(mark[1]) in found:
                raise CurrentsError(f"line {number}: unexpected {line.strip()!r}")
            current = found[int(mark[1])] = {}
            continue
        if not line.lstrip().lower().startswith(("@", "i(")):
            continue
        match = VALUE.match(line)
        if match is None or current is None:
            raise CurrentsError(f"line {number}: garbled {line.strip()!r}")
        try:
            value = float(match[2])
        except ValueError:
            raise CurrentsError(f"line {number}: {match[2]!r} is not a number") from None
        name = match[1].lower()
        if not math.isfinite(value) or name in current:
            raise CurrentsError(f"line {number}: unexpected {line.strip()!r}")
        current[name] = value
    if sorted(found) != list(range(count)):
        raise CurrentsError(f"settings {sorted(found)} printed, not 0 to {count - 1}")
    for index, values in found.items():
        missing = sorted(wanted - values.keys())
        extra = sorted(values.keys() - wanted)
        if missing or extra:
            raise CurrentsError(f"setting {index}: {len(missing)} vectors missing "
                                f"{missing[:3]}, {len(extra)} unexpected {extra[:3]}")
    return found


# ------------------------------------------------------------------------------
# Currents and the supply balance
# ------------------------------------------------------------------------------

def terminal_currents(device, values):
    """Currents from each net into the device's terminals, A."""
    vectors = device["vectors"]
    if device["kind"] == "mos":
        # The kit's PSP reports a PMOS's currents with their signs reversed (ctype -1).
        sign = values[vectors["ctype"]]
        if sign not in (1.0, -1.0):
            raise CurrentsError(f"{device['name']} has ctype {sign}")
        return [sign * values[vectors[name]] for name in TERMINALS]
    # r3_cmc's ibody flows from the second terminal to the first; the body takes none
    body = values[vectors["ibody"]]
    return [-body, body, 0.0]


def device_current(device, values):
    if device["kind"] == "mos":
        return abs(values[device["vectors"]["ide"]])
    return abs(values[device["vectors"]["ibody"]])


def balance(devices, values, pin):
    """The pin's current into the core and the sum of every device terminal on that net.

    Every terminal counts, so an NMOS drain or a resistor on the rail is included with its
    sign, and the bulk and gate leakage close the sum.
    """
    total = 0.0
    for device in devices:
        currents = terminal_currents(device, values)
        total += sum(current for net, current in zip(device["nets"], currents) if net == pin)
    return values[PINS[pin]], total


def check_balance(devices, values, label):
    """The worse share by which a pin and its devices differ; beyond BALANCE it fails."""
    worst = 0.0
    for pin in PINS:
        measured, total = balance(devices, values, pin)
        # a floor of 1 nA, so that a pin that carries only leakage is not judged on noise
        if not abs(total - measured) <= max(BALANCE * abs(measured), BALANCE_FLOOR):
            raise CurrentsError(f"{label}: the {pin} pin carries {measured * 1e3:.4f} mA but its "
                                f"devices add up to {total * 1e3:.4f} mA, beyond {BALANCE:.0%}")
        if measured:
            worst = max(worst, abs(total - measured) / abs(measured))
    return worst


def largest(devices, runs):
    """The largest current of each device and pin over every run, and where it was."""
    worst = {}

    def keep(key, value, label):
        if key not in worst or value > worst[key][0]:
            worst[key] = (value, label)

    for label, values in runs:
        for device in devices:
            keep((device["kind"], device["name"]), device_current(device, values), label)
        for pin, vector in PINS.items():
            keep(("pin", pin), abs(values[vector]), label)
    names = {(device["kind"], device["name"]) for device in devices}
    missing = sorted(name for kind, name in names - worst.keys())
    if missing:
        raise CurrentsError(f"no current for {missing}")
    return worst


# ------------------------------------------------------------------------------
# Table
# ------------------------------------------------------------------------------

def rounded(value):
    return float(f"{value:.{DIGITS}g}")


def table(worst, corners, points, generator, codes=None, tail=None):
    """The table; codes holds the largest currents at each trim code alone and tail the core
    tail's current and its loss a volt of source drop at each corner, when given."""
    def group(kind, found=worst):
        return {name: rounded(value) for (what, name), (value, _) in sorted(found.items())
                if what == kind}

    settings_used = {key: sorted({point[key] for point in points}) for key in points[0]}
    runs = []
    for corner in corners:
        entry = {key: corner[key] for key in ("name", "process", "vdd", "temp", "source")}
        entry.update({key: corner.get(key, "typ") for key in ("res", "cap")})
        if "temp_from" in corner:
            entry["temp_from"] = corner["temp_from"]
        entry.update(settings_used, vtune=fit.MID)
        runs.append(dict(sorted(entry.items())))
    content = {"generator": generator, "runs": runs, "devices": group("mos"),
               "resistors": group("resistor"), "pins": group("pin")}
    if codes is not None:
        content["codes"] = {str(code): group("mos", found) for code, found in sorted(codes.items())}
    if tail is not None:
        content["tail"] = {"device": TAIL, "steps_v": list(TAIL_STEPS),
                           "setting": TAIL_SETTING,
                           "corners": {name: {"current_a": rounded(current),
                                              "loss_a_per_v": rounded(slope)}
                                       for name, (current, slope) in tail.items()}}
    return content


def dump(content):
    """The table with one run or one device a line, so that a change reads as a short diff."""
    lines = ["{", f' "generator": {json.dumps(content["generator"])},', ' "runs": [']
    lines += [f"  {json.dumps(run)}," for run in content["runs"]]
    lines[-1] = lines[-1].rstrip(",")
    lines.append(" ],")
    for group in ("devices", "resistors", "pins"):
        lines.append(f' "{group}": {{')
        lines += [f"  {json.dumps(name)}: {json.dumps(value)},"
                  for name, value in content[group].items()]
        lines[-1] = lines[-1].rstrip(",")
        lines.append(" },")
    if "codes" in content:
        lines.append(' "codes": {')
        for code, found in content["codes"].items():
            lines.append(f'  "{code}": {{')
            lines += [f"   {json.dumps(name)}: {json.dumps(value)},"
                      for name, value in found.items()]
            lines[-1] = lines[-1].rstrip(",")
            lines.append("  },")
        lines[-1] = lines[-1].rstrip(",")
        lines.append(" },")
    if "tail" in content:
        lines.append(f' "tail": {json.dumps(content["tail"])},')
    lines[-1] = lines[-1].rstrip(",")
    lines.append("}")
    return "\n".join(lines) + "\n"


def fingerprint(path):
    return hashlib.sha256(path.read_bytes()).hexdigest()[:12]


def generator_text(corners, circuits=(SCHEMATIC, BIAS, COIL)):
    names = ", ".join(corner["name"] for corner in corners)
    temps = sorted({corner["temp"] for corner in corners})
    files = ", ".join(f"{shown(path)} (sha256 {fingerprint(path)})" for path in circuits)
    return (f"generated by {COMMAND}, do not edit. The largest DC current in amperes of each "
            f"MOS drain, resistor and supply pin of the core over ngspice operating points of "
            f"{files} at {names}, all at {', '.join(map(str, temps))} C, over every setting "
            f"and at each trim code alone (codes), and the core tail's current with its loss "
            f"a volt of source drop from a copy of it at each corner (tail)")


# ------------------------------------------------------------------------------
# Runs
# ------------------------------------------------------------------------------

def run_corner(corner, ports, devices, points, folder, schematic):
    text, wanted = deck(corner, ports, devices, points)
    log, cpu = spice.run_timed(text, folder / corner["name"], name="currents")
    found = parse(log, len(points), wanted)
    runs, worst, coded = [], 0.0, {}
    for index, point in enumerate(points):
        label = (f"{corner['name']}, trim {point['trim']}, comp_en {point['comp_en']}, "
                 f"band {point['band']}")
        worst = max(worst, check_balance(devices, found[index], label))
        runs.append((label, found[index]))
        coded.setdefault(point["trim"], []).append((label, found[index]))
    log, tail_cpu = spice.run_timed(tail_deck(corner, ports, schematic, devices),
                                    folder / f"{corner['name']}_tail", name="tail")
    return runs, worst, cpu + tail_cpu, coded, tail_slope(parse_tail(log))


def main(argv=None):
    parser = argparse.ArgumentParser(description="Largest DC currents of the QVCO core's devices "
                                                 "at the hottest corners.")
    parser.add_argument("--out", type=pathlib.Path, default=OUTPUT)
    parser.add_argument("--build", type=pathlib.Path, default=BUILD)
    options = parser.parse_args(argv)
    start = time.monotonic()

    try:
        text = SCHEMATIC.read_text()
        ports = read_subcircuits(text)[CELL]["ports"]
        devices = flatten(text)
        inner = {model: inner_element(model) for model in {device["model"] for device in devices}}
        references(devices, inner)
        corners = hot_corners()
        points = settings(ports)
        generator = generator_text(corners)

        with concurrent.futures.ThreadPoolExecutor(WORKERS) as pool:
            jobs = [pool.submit(run_corner, corner, ports, devices, points, options.build, text)
                    for corner in corners]
            results = [job.result() for job in jobs]
        runs = [run for found, *_ in results for run in found]
        worst = largest(devices, runs)
        codes = {code: largest(devices, [run for result in results for run in result[3][code]])
                 for code in sorted({point["trim"] for point in points})}
        tail = {corner["name"]: result[4] for corner, result in zip(corners, results)}
        # the table names the circuits by their hashes, so an edit during the runs fails
        if generator_text(corners) != generator:
            raise CurrentsError("a circuit file changed during the runs; run again")
    except (spice.SimulationError, CurrentsError, OSError) as error:
        print(f"error: {error}", file=sys.stderr)
        return 1

    options.out.write_text(dump(table(worst, corners, points, generator, codes, tail)))

    mos = sum(device["kind"] == "mos" for device in devices)
    print(f"{mos} MOS and {len(devices) - mos} resistors, {len(runs)} operating points")
    print(f"largest difference of a pin from its devices {max(item[1] for item in results):.1e}")
    for (kind, name), (value, label) in sorted(worst.items(), key=lambda item: -item[1][0]):
        if kind == "pin" or value >= 0.1e-3:
            print(f"{kind:9s} {name:16s} {value * 1e3:8.3f} mA   {label}")
    for name, (current, slope) in tail.items():
        print(f"core tail at {name}: {current * 1e3:.3f} mA, {slope:.4g} mA/mV lost, "
              f"{slope / current * 0.1:.3f} % a mV")
    print(f"cpu_s = {sum(item[2] for item in results):.1f}")
    print(f"wall_s = {time.monotonic() - start:.1f}")
    print(f"wrote {options.out}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
