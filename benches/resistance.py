#!/usr/bin/env python3
# ==============================================================================
# resistance.py   QVCO core on its resistance and capacitance extraction
# ==============================================================================

import argparse
import concurrent.futures
import dataclasses
import json
import re
import shutil
import subprocess
import sys
import tomllib

import core
import iq
import tune
from ampquadlo.measurement import characterise, measure, merge, trim, wiring
from ampquadlo.runs import bench, spice

# ------------------------------------------------------------------------------
# Run plan
# ------------------------------------------------------------------------------

ROOT = spice.ROOT
OUT = ROOT / "build" / "resistance"
GDS = ROOT / "build" / "gds" / "qvco_core.gds"
CORE_CONFIG = "signoff/qvco_core.toml"
SYSTEM_CONFIG = "signoff/ampquadlo.toml"
CONFIG = OUT / "resistance.toml"
CELL = "qvco_core"

CORNERS = ("tt", "slow")
BANDS = (0, 7)
EDGES = ("low", "high")
NETLISTS = {"rc":     "resistance and capacitance, a device a finger",
            "c":      "capacitance only, a device a finger",
            "merged": "capacitance only, fingers merged as in CI"}
PARASITICS = {"rc": "rc", "c": "c"}

# The decks' .ic kicks each tank with 0.1 V differential, so a started core must hold
# twice that at the end of its run, which a decaying kick never does.
START_SWING = 0.2
RATIO_TOLERANCE = 0.10

WORKERS = 2
MINUTES = 240

# core_symmetry on the resistance extraction and on CI's form
SYMMETRY_CORNERS = ("tt", "slow", "fast")
SYMMETRY_NETLISTS = ("rc", "merged")

# the layout script's budgets beside its GDS, and how far the farthest tail finger's drop
# may lie from the budget's
BUDGETS = ROOT / "build" / "gds" / "qvco_core_budgets.json"
CORE_COPY = OUT / "qvco_core.toml"
CORE_MINUTES = 90
DROP_AGREEMENT = 0.30

# iq.fixture's instance of the core and its supply
CORE_INSTANCE = "xqvco"
PIN = "v(vdd)"

# ------------------------------------------------------------------------------
# Runs on one netlist (the signoff bench)
# ------------------------------------------------------------------------------

def held_run(env, band, stop):
    """core.py's held run at mid-code in one band, with the tank nodes and the core tails'
    finger currents saved beside the LO buffer outputs."""
    text = env.netlist.read_text()
    fingers = {tank: wiring.tail_fingers(text, tank) for tank in wiring.TANKS}
    ports = spice.subcircuit(text, CELL)[0]
    sources = {tank: {net: PIN if net == wiring.SUPPLY else wiring.node_vector(net, CORE_INSTANCE)
                      for net in wiring.tail_sources(text, tank)}
               for tank in wiring.TANKS}
    inside = [net for found in sources.values() for net in found if net in ports and
              net != wiring.SUPPLY]
    if inside:
        raise spice.SimulationError(f"a core tail's source is on the core's port {inside[0]}")
    deck = iq.fixture(env, band, f"resistance held run band {band} code {iq.TRIM_MID}",
                      code=iq.TRIM_MID, **core.LOADS)
    if not re.search(rf"^{CORE_INSTANCE}\s.*\s{CELL}\s*$", deck, re.MULTILINE | re.IGNORECASE):
        raise spice.SimulationError(f"the held run's deck has no {CORE_INSTANCE} of {CELL}")
    vectors = {tank: [wiring.current_vector(name, CORE_INSTANCE) for name, _ in found]
               for tank, found in fingers.items()}
    save = [f"v(loip) v(loin) v(loqp) v(loqn) v(ip) v(in) v(qp) v(qn) {PIN}"]
    save += [" ".join(names) for names in vectors.values()]
    save += [" ".join(sorted(set(found.values()) - {PIN})) for found in sources.values()
             if set(found.values()) - {PIN}]
    deck += iq.transient(stop, "\nsave ".join(save), "held", points=core.POINTS)

    folder = env.folder / f"held_b{band}"
    _, cpu = spice.run_timed(deck, folder, name="held")
    wave = spice.read_raw(folder / "held.raw")
    t = wave["time"]
    start = stop - iq.CYCLES / iq.F_LO

    result = {"cpu_s": cpu,
              "swing_i_v": wiring.swing(t, wave["v(ip)"] - wave["v(in)"], start),
              "swing_q_v": wiring.swing(t, wave["v(qp)"] - wave["v(qn)"], start)}
    for tank, names in vectors.items():
        missing = [name for name in names if f"i({name})" not in wave]
        if missing:
            raise spice.SimulationError(f"{folder}: no vector {missing[0]} in held.raw")
        total = sum(wiring.mean(t, wave[f"i({name})"], start) for name in names)
        if not total > 0:
            raise ValueError(f"{folder}: the {tank} core tail carries {total:.4g} A")
        result[f"tail_{tank}_ma"] = total * 1e3
        # the farthest finger's source, below the pin over the run's last cycles
        missing = [vector for vector in sources[tank].values() if vector not in wave]
        if missing:
            raise spice.SimulationError(f"{folder}: no vector {missing[0]} in held.raw")
        result[f"tail_drop_{tank}_mv"] = max(
            wiring.mean(t, wave[PIN] - wave[vector], start) for vector in sources[tank].values()) * 1e3
        result[f"fingers_{tank}"] = len(names)
        result[f"tail_width_{tank}_um"] = sum(width for _, width in fingers[tank]) * 1e6
    result["started"] = started(result)

    notes = {}
    if result["started"]:
        vi = wave["v(loip)"] - wave["v(loin)"]
        vq = wave["v(loqp)"] - wave["v(loqn)"]
        try:
            result["f_ghz"] = measure.frequency(t, vi, 0.0, t_start=start) / 1e9
        except ValueError as error:
            notes["f_ghz"] = str(error)
        try:
            result["iq_error_deg"], result["iq_drift_deg"] = trim.settled_error(
                t, vi, vq, iq.CYCLES, core.SETTLED)
        except ValueError as error:
            notes["iq_error_deg"] = str(error)
    else:
        notes["f_ghz"] = notes["iq_error_deg"] = "the core did not start"
    result["notes"] = notes
    return result


def port_run(env, band, f):
    """The I tank's differential impedance at the coil's port at f, from a small-signal run
    at the held run's operating point: the port's current into the tank and the core
    against a copy of the coil alone, whose admittance is taken out."""
    deck = iq.fixture(env, band, f"resistance port impedance band {band} code {iq.TRIM_MID}",
                      code=iq.TRIM_MID, **core.LOADS)
    deck += f"""
* 1 A into ip out of in, and into a copy of the coil alone
Iport    in     ip     dc 0  ac 1
Xcoilref refp   refn   0 0  coil
Iref     refn   refp   dc 0  ac 1

.control
ac lin 1 {f:.6g} {f:.6g}
let ztotal = v(ip) - v(in)
let ycore = 1 / ztotal - 1 / (v(refp) - v(refn))
let zport = 1 / ycore
let port_re = real(zport)
let port_im = imag(zport)
let coil_re = real(v(refp) - v(refn))
let coil_im = imag(v(refp) - v(refn))
print port_re port_im coil_re coil_im
.endc
.end
"""
    folder = env.folder / f"port_b{band}"
    log, cpu = spice.run_timed(deck, folder, name="port")
    found = spice.figures(log)
    missing = [key for key in ("port_re", "port_im", "coil_re", "coil_im") if key not in found]
    if missing:
        raise spice.SimulationError(f"{folder}: the port run printed no {missing[0]}")
    return {"port_f_ghz": f / 1e9, "port_re_ohm": found["port_re"],
            "port_im_ohm": found["port_im"], "coil_re_ohm": found["coil_re"],
            "coil_im_ohm": found["coil_im"], "port_cpu_s": cpu}


def held_and_port(env, band, stop):
    """The held run, then the port's impedance at the frequency it ran at."""
    result = held_run(env, band, stop)
    if "f_ghz" not in result:
        result["notes"]["port_re_ohm"] = "no frequency from the held run"
        return result
    try:
        result |= port_run(env, band, result["f_ghz"] * 1e9)
    except spice.SimulationError as error:
        result["notes"]["port_re_ohm"] = str(error)
    return result


def tune_run(env, band, vtune):
    """The tune bench's run from the + start, with both tanks' swing read from its waveforms."""
    folder = env.folder / f"tune_b{band}_v{vtune:.4f}"
    shutil.rmtree(folder, ignore_errors=True)
    folder, _, cpu = tune.run(dataclasses.replace(env, folder=folder), band, vtune, +1)
    wave = spice.read_raw(folder / "tune.raw")
    t = wave["time"]
    start = tune.STOP - tune.TAIL

    result = {"vtune_v": vtune, "cpu_s": cpu,
              "swing_i_v": wiring.swing(t, wave["v(ip)"] - wave["v(in)"], start),
              "swing_q_v": wiring.swing(t, wave["v(qp)"] - wave["v(qn)"], start)}
    result["started"] = started(result)
    notes = {}
    if not result["started"]:
        notes["f_ghz"] = "the core did not start"
    else:
        try:
            found = tune.measures(wave, env.vdd)
            result["f_ghz"] = found["f"] / 1e9
            result["i_leads"] = int(found["leads"])
        except ValueError as error:
            notes["tune_measure"] = str(error)
    result["notes"] = notes
    return result


def started(result):
    return int(min(result["swing_i_v"], result["swing_q_v"]) >= START_SWING)


def bench_main(options):
    env = bench.environment()
    low, high = characterise.lock_window(env)
    window = dict(zip(EDGES, (low, high)))

    # held runs first, because they are the longest
    jobs = {f"b{band}_held": (held_and_port, (env, band, options.held_stop)) for band in BANDS}
    jobs |= {f"b{band}_{edge}": (tune_run, (env, band, window[edge]))
             for band in BANDS for edge in EDGES}
    runs = {}
    with concurrent.futures.ThreadPoolExecutor(options.workers) as pool:
        futures = {name: pool.submit(function, *arguments)
                   for name, (function, arguments) in jobs.items()}
        for name, future in futures.items():
            try:
                runs[name] = future.result()
            except (spice.SimulationError, ValueError) as error:
                runs[name] = {"failed": str(error)}

    record = {"corner": env.corner, "netlist": str(env.netlist), "held_stop_s": options.held_stop,
              "window_low_v": low, "window_high_v": high, "runs": runs}
    (env.folder / "resistance.json").write_text(json.dumps(record, indent=1))

    print(f"window_low_v = {low:.4f}")
    print(f"window_high_v = {high:.4f}")
    for name, run in runs.items():
        for key, value in run.items():
            if key == "notes":
                for figure, note in value.items():
                    print(f"note: {name}_{figure} not measured: {note}")
            elif key == "failed":
                print(f"error: {name}: {value}", file=sys.stderr)
            else:
                print(f"{name}_{key} = {value:.6g}")
    return 1 if any("failed" in run for run in runs.values()) else 0


# ------------------------------------------------------------------------------
# Extractions
# ------------------------------------------------------------------------------

def extract(parasitics):
    """Magic's netlist of the drawn core with these parasitics, copied into OUT.

    --to keeps the netlist out of build/extracted, which make merged shares, and --out
    keeps the logs out of build/signoff.
    """
    target = OUT / f"extract_{parasitics}"
    command = ["signoff", "extract", CORE_CONFIG, CELL, "-D", "merged=",
               "-D", f"parasitics={parasitics}", "--to", str(target.relative_to(ROOT)),
               "--out", str((OUT / f"extract_{parasitics}_log").relative_to(ROOT))]
    print("$ " + " ".join(command), flush=True)
    if subprocess.run(command, cwd=ROOT).returncode != 0:
        raise SystemExit(f"error: signoff extract with parasitics={parasitics} failed")
    netlist = OUT / f"{CELL}_{parasitics}.spice"
    shutil.copyfile(target / f"{CELL}.spice", netlist)
    return netlist


def netlists(names=tuple(NETLISTS)):
    if not GDS.is_file():
        raise SystemExit(f"error: {GDS.relative_to(ROOT)} does not exist; build it with make layout")
    found = {name: extract(parasitics) for name, parasitics in PARASITICS.items()}
    if "merged" in names:
        found["merged"] = OUT / f"{CELL}_merged.spice"
        if merge.main([CELL, "--input", str(found["c"]), "--output", str(found["merged"])]) != 0:
            raise SystemExit("error: the merge of the capacitance-only netlist failed")
    return found


# ------------------------------------------------------------------------------
# Runs through signoff
# ------------------------------------------------------------------------------

def write_config(options):
    """A configuration that adds this bench to the PLL's, with the tune bench's cells and
    the loop filter that the held run drives vtune through."""
    with open(ROOT / SYSTEM_CONFIG, "rb") as stream:
        benches = {entry["name"]: entry for entry in tomllib.load(stream)["bench"]}
    cells = list(benches["tune"]["cell"])
    cells += [cell for cell in ("loop_filter",) if cell not in cells]
    command = (f".venv/bin/python benches/resistance.py bench --workers {options.workers} "
               f"--held-stop {options.held_stop:.6g}")
    CONFIG.write_text("\n".join([
        "# generated by benches/resistance.py for make resistance",
        f'include = "{SYSTEM_CONFIG}"',
        "",
        "[[bench]]",
        'name    = "resistance"',
        f"command = {json.dumps(command)}",
        f"cell    = {json.dumps(cells)}",
        f"minutes = {MINUTES}",
        ""]))


def simulate(corner, name, netlist):
    """One signoff run of the bench on one netlist at one corner; its record or a failure."""
    out = OUT / f"{corner}_{name}"
    log = OUT / f"{corner}_{name}.log"
    command = ["signoff", "sim", str(CONFIG.relative_to(ROOT)), "resistance",
               "--corner", corner, "-D", f"merged={netlist.relative_to(ROOT)}",
               "--out", str(out.relative_to(ROOT))]
    print("$ " + " ".join(command), flush=True)
    with open(log, "w") as stream:
        status = subprocess.run(command, cwd=ROOT, stdout=stream, stderr=subprocess.STDOUT).returncode
    records = list(out.rglob("resistance.json"))
    if len(records) != 1:
        return {"failed": f"signoff sim exited {status} with {len(records)} records; see {log}"}
    record = json.loads(records[0].read_text())
    if status != 0:
        record["failed"] = f"signoff sim exited {status}; see {log}"
    return record


# ------------------------------------------------------------------------------
# Report
# ------------------------------------------------------------------------------

FIGURES = ("started", "swing_i_v", "swing_q_v", "f_ghz", "iq_error_deg", "iq_drift_deg",
           "tail_i_ma", "tail_q_ma", "tail_drop_i_mv", "tail_drop_q_mv", "port_re_ohm",
           "port_im_ohm", "coil_re_ohm", "fingers_i", "fingers_q", "i_leads", "cpu_s")
RUNS = [f"b{band}_{kind}" for band in BANDS for kind in ("held", *EDGES)]


def run_figures(record):
    """Each figure of one signoff run as name = value, and its missing figures."""
    lines, missing = [], []
    if "failed" in record:
        missing.append(record["failed"])
    for key in ("window_low_v", "window_high_v"):
        if key in record:
            lines.append(f"{key} = {record[key]:.4f}")
    for name in RUNS:
        run = record.get("runs", {}).get(name)
        if run is None:
            missing.append(f"{name}: no run")
            continue
        if "failed" in run:
            missing.append(f"{name}: {run['failed']}")
            continue
        for key in FIGURES:
            if key in run:
                lines.append(f"{name}_{key} = {run[key]:.6g}")
        for key, note in run.get("notes", {}).items():
            lines.append(f"{name}_{key} = not measured ({note})")
            if run["started"]:
                missing.append(f"{name}_{key}: {note}")
        if "started" in run and not run["started"]:
            missing.append(f"{name}: the core did not start")
    return lines, missing


def swing_ratios(records, corner):
    """rc over c per-finger swing of each run and tank, where both runs finished."""
    ratios = {}
    for name in RUNS:
        for tank in wiring.TANKS:
            key = f"swing_{tank}_v"
            try:
                rc = records[corner, "rc"]["runs"][name][key]
                c = records[corner, "c"]["runs"][name][key]
            except KeyError:
                continue
            ratios[name, tank] = wiring.ratio(rc, c)
    return ratios


def cell(run, key, form):
    if run is None or "failed" in run:
        return "failed"
    if key not in run:
        return "-"
    return form.format(run[key])


def summary(records, corners, names=tuple(NETLISTS)):
    columns = [("started", "{:d}"), ("swing_i_v", "{:.4g}"), ("swing_q_v", "{:.4g}"),
               ("f_ghz", "{:.5f}"), ("iq_error_deg", "{:.4f}"), ("tail_i_ma", "{:.3f}"),
               ("tail_q_ma", "{:.3f}"), ("cpu_s", "{:.0f}")]
    rows = [["corner", "run", "netlist"] + [key for key, _ in columns]]
    for corner in corners:
        for name in RUNS:
            for netlist in names:
                run = records[corner, netlist].get("runs", {}).get(name)
                rows.append([corner, name, netlist] + [cell(run, key, form) for key, form in columns])
    widths = [max(len(row[index]) for row in rows) for index in range(len(rows[0]))]
    lines = ["  ".join(text.ljust(width) for text, width in zip(row, widths)).rstrip()
             for row in rows]

    lines += ["", f"swing ratio rc / c per-finger (must lie within {RATIO_TOLERANCE:.0%} of 1)"]
    worst = []
    for corner in corners:
        ratios = swing_ratios(records, corner)
        for (name, tank), value in ratios.items():
            lines.append(f"{corner:<6}{name:<9}{tank}  {value:.4g}")
        worst += list(ratios.values())
        if len(ratios) != len(RUNS) * len(wiring.TANKS):
            lines.append(f"{corner:<6}ratios missing for "
                         f"{len(RUNS) * len(wiring.TANKS) - len(ratios)} runs and tanks")
    return lines, worst


def write_core_config():
    """The core's configuration with its bench given the time that a device a finger takes,
    about fifteen times the merged netlist's."""
    text = (ROOT / CORE_CONFIG).read_text()
    found = re.search(r'(\[\[bench\]\]\s*\nname\s*=\s*"core"\s*\n(?:.*\n)*?minutes\s*=\s*)(\d+)', text)
    if found is None:
        raise SystemExit(f"error: {CORE_CONFIG} has no core bench with minutes")
    CORE_COPY.write_text("# generated by benches/resistance.py for make resistance\n" +
                         text[:found.start(2)] + str(CORE_MINUTES) + text[found.end(2):])


def symmetry(corner, name, netlist, run=True):
    """The core bench (core_symmetry's figure) on one netlist at one corner; without run,
    the figures that its last run left."""
    out = OUT / f"{corner}_core_{name}"
    log = OUT / f"{corner}_core_{name}.log"
    command = ["signoff", "sim", str(CORE_COPY.relative_to(ROOT)), "core", "--corner", corner,
               "-D", f"merged={netlist.relative_to(ROOT)}", "-D", f"parasitics={PARASITICS.get(name, 'c')}",
               "--out", str(out.relative_to(ROOT))]
    if run:
        print("$ " + " ".join(command), flush=True)
        with open(log, "w") as stream:
            status = subprocess.run(command, cwd=ROOT, stdout=stream,
                                    stderr=subprocess.STDOUT).returncode
    else:
        status = "not run again"
    found = {}
    for path in sorted(out.rglob("*")):
        if path.is_file() and path.suffix in ("", ".log", ".txt", ".out"):
            figures = spice.figures(path.read_text(errors="replace"))
            if "iq_error_signed_deg" in figures:
                found = figures
    if "iq_error_deg" not in found:
        return {"failed": f"signoff sim exited {status} with no iq_error_deg; see {log}"}
    return {key: found[key] for key in ("band", "f_ghz", "iq_error_signed_deg", "iq_error_deg",
                                        "iq_drift_deg", "cpu_s") if key in found}


def read_budgets():
    if not BUDGETS.is_file():
        raise SystemExit(f"error: {BUDGETS.relative_to(ROOT)} does not exist; build the core "
                         f"with make layout")
    return json.loads(BUDGETS.read_text())


def comparison(records, checks, budgets, corners):
    """Each budget of the layout script beside the extraction's figure, by corner and band,
    and the failures of the drop's agreement."""
    rows, failures = [], []
    for corner in corners:
        for band in BANDS:
            held = {name: records.get((corner, name), {}).get("runs", {}).get(f"b{band}_held", {})
                    for name in NETLISTS}
            rc, c = held["rc"], held["c"]
            entry = {"corner": corner, "band": band}
            if "tail_i_ma" in rc and "tail_drop_i_mv" in rc:
                tail = budgets["tail"]["xtanki"]
                entry["drop_budget_mv"] = tail["drop_v"] * rc["tail_i_ma"] * 1e-3 / tail["current_a"] * 1e3
                entry["drop_rc_mv"] = rc["tail_drop_i_mv"]
                share = entry["drop_rc_mv"] / entry["drop_budget_mv"] - 1
                entry["drop_off"] = share
                if abs(share) > DROP_AGREEMENT:
                    failures.append(f"{corner} band {band}: the farthest tail finger sits "
                                    f"{entry['drop_rc_mv']:.2f} mV down, the budget "
                                    f"{entry['drop_budget_mv']:.2f} mV")
            else:
                failures.append(f"{corner} band {band}: no tail drop on the resistance extraction")
            for name, run in (("rc", rc), ("c", c)):
                for key in ("port_re_ohm", "port_im_ohm", "swing_i_v", "swing_q_v", "tail_i_ma",
                            "tail_q_ma", "iq_error_deg", "f_ghz"):
                    if key in run:
                        entry[f"{key}_{name}"] = run[key]
            if "port_re_ohm_rc" in entry and "port_re_ohm_c" in entry:
                entry["port_loss_ohm"] = entry["port_re_ohm_rc"] - entry["port_re_ohm_c"]
            entry["tank_loss_budget_ohm"] = budgets["tank_loss_ohm"]
            rows.append(entry)
    return rows, failures


def symmetry_again(options):
    """The core bench again on netlists that the last run left, its figures replacing the
    record's."""
    path = OUT / "record.json"
    if not path.is_file():
        raise SystemExit(f"error: {path.relative_to(ROOT)} does not exist; run make resistance")
    record = json.loads(path.read_text())
    write_core_config()
    failed = 0
    for corner in options.symmetry_corners:
        for name in options.symmetry_netlists:
            netlist = OUT / f"{CELL}_{name}.spice"
            if not netlist.is_file():
                raise SystemExit(f"error: {netlist.relative_to(ROOT)} does not exist")
            check = dict(symmetry(corner, name, netlist, not options.reuse), corner=corner,
                         netlist=name)
            failed += "failed" in check
            record["symmetry"] = [entry for entry in record["symmetry"]
                                  if (entry["corner"], entry["netlist"]) != (corner, name)]
            record["symmetry"].append(check)
            print(json.dumps(check))
    # the comparison again, with the budgets of the GDS as it is now
    budgets = read_budgets()
    records = {(run["corner"], run["netlist"]): run for run in record["runs"] if "corner" in run}
    corners = list(dict.fromkeys(corner for corner, _ in records))
    record["budgets"] = budgets
    record["comparison"], disagree = comparison(records, {}, budgets, corners)
    for text in disagree:
        print(f"FAIL {text}")
    record["command"] += "; " + " ".join(["benches/resistance.py"] + sys.argv[1:])
    path.write_text(json.dumps(record, indent=1))
    return 1 if failed or disagree else 0


def driver(options):
    OUT.mkdir(parents=True, exist_ok=True)
    budgets = read_budgets()
    if options.symmetry_only:
        return symmetry_again(options)
    paths = netlists(set(options.netlists) | set(options.symmetry_netlists))
    write_config(options)
    write_core_config()

    # The core benches run one at a time beside the bench's own workers, which leave a
    # core free for them.
    with concurrent.futures.ThreadPoolExecutor(1) as pool:
        pending = {(corner, name): pool.submit(symmetry, corner, name, paths[name])
                   for corner in options.symmetry_corners for name in options.symmetry_netlists}
        records = {}
        for corner in options.corners:
            for name in options.netlists:
                records[corner, name] = simulate(corner, name, paths[name])
        checks = {key: future.result() for key, future in pending.items()}

    failures = []
    for (corner, name), record in records.items():
        print(f"\n== {corner}, {name} ({NETLISTS[name]}), {paths[name].relative_to(ROOT)}")
        lines, missing = run_figures(record)
        print("\n".join(lines))
        failures += [f"{corner} {name}: {text}" for text in missing]

    for key, check in checks.items():
        if "failed" in check:
            failures.append(f"core bench at {key[0]} on {key[1]}: {check['failed']}")
    lines, ratios = summary(records, options.corners, options.netlists)
    rows, disagree = comparison(records, checks, budgets, options.corners)
    failures += disagree
    lines += ["", "budget beside the resistance extraction (I tank, held run at code 16)"]
    lines += [json.dumps(row) for row in rows]
    lines += ["", "core_symmetry (core bench, iq_error_deg)"]
    lines += [f"{corner:<6}{name:<8}" + (check.get("failed") or
                                        f"{check['iq_error_signed_deg']:+.4f} deg in band "
                                        f"{check.get('band', -1):.0f}")
              for (corner, name), check in checks.items()]
    (OUT / "record.json").write_text(json.dumps({
        "command": " ".join(["benches/resistance.py"] + sys.argv[1:]),
        "netlists": options.netlists, "budgets": budgets, "comparison": rows,
        "symmetry": [dict(check, corner=corner, netlist=name)
                     for (corner, name), check in checks.items()],
        "runs": [dict(record, netlist=name) for (corner, name), record in records.items()]},
        indent=1))
    expected = len(options.corners) * len(RUNS) * len(wiring.TANKS)
    if len(ratios) != expected:
        failures.append(f"{expected - len(ratios)} of {expected} swing ratios missing")
    outside = [value for value in ratios if not wiring.within(value, RATIO_TOLERANCE)]
    if outside:
        failures.append(f"{len(outside)} swing ratios outside {RATIO_TOLERANCE:.0%}, worst "
                        f"{wiring.worst_ratio(outside):.4g}")
    head = [f"QVCO core on its extractions, held stop {options.held_stop * 1e9:.0f} ns; "
            f"started means both tanks' swing at least {START_SWING} V at the end"]
    head += [f"{name:<8}{paths[name].relative_to(ROOT)}  {NETLISTS[name]}" for name in paths]
    verdict = ["", "PASS" if not failures else "FAIL"] + [f"  {text}" for text in failures]
    text = "\n".join(head + [""] + lines + verdict) + "\n"
    print("\n" + text, end="")
    (OUT / "summary.txt").write_text(text)
    return 1 if failures else 0


# ------------------------------------------------------------------------------
# Document table
# ------------------------------------------------------------------------------

TABLES = ROOT / "doc" / "resistance_tables.rst"


def rst_table(rows):
    widths = [max(len(row[index]) for row in rows) for index in range(len(rows[0]))]
    rule = "  ".join("=" * width for width in widths)
    lines = [rule, "  ".join(text.ljust(width) for text, width in zip(rows[0], widths)).rstrip(),
             rule]
    lines += ["  ".join(text.ljust(width) for text, width in zip(row, widths)).rstrip()
              for row in rows[1:]]
    return lines + [rule]


def pair(entry, key, form, first="rc", second="c"):
    values = [entry.get(f"{key}_{name}") for name in (first, second)]
    return " / ".join("-" if value is None else form.format(value) for value in values)


def tables(record):
    """The record of make resistance as the document's tables."""
    rows = record["comparison"]
    if not rows or not record.get("symmetry"):
        raise SystemExit("error: the record holds no comparison or no core_symmetry")
    budgets = record["budgets"]
    head = ["figure, resistance / capacitance only"] + \
        [f"{row['corner']} band {row['band']}" for row in rows]
    table = [head]

    def line(name, values):
        table.append([name] + values)

    line("farthest tail finger below the pin (mV), budget / resistance",
         [f"{row['drop_budget_mv']:.2f} / {row['drop_rc_mv']:.2f}" if "drop_rc_mv" in row else "-"
          for row in rows])
    line("port impedance, real part (ohm)", [pair(row, "port_re_ohm", "{:.3f}") for row in rows])
    line("port impedance, imaginary part (ohm)",
         [pair(row, "port_im_ohm", "{:.2f}") for row in rows])
    line("loss added by the wiring (ohm), budget / extraction",
         [f"{row['tank_loss_budget_ohm']:.3f} / {row['port_loss_ohm']:.3f}"
          if "port_loss_ohm" in row else "-" for row in rows])
    line("I tank's swing (V)", [pair(row, "swing_i_v", "{:.3f}") for row in rows])
    line("swing, resistance over capacitance only",
         [f"{row['swing_i_v_rc'] / row['swing_i_v_c']:.3f}"
          if "swing_i_v_rc" in row and "swing_i_v_c" in row else "-" for row in rows])
    line("I core tail (mA)", [pair(row, "tail_i_ma", "{:.3f}") for row in rows])
    line("Q core tail (mA)", [pair(row, "tail_q_ma", "{:.3f}") for row in rows])
    line("held frequency (GHz)", [pair(row, "f_ghz", "{:.5f}") for row in rows])
    line("I/Q error at code 16 (deg)", [pair(row, "iq_error_deg", "{:+.3f}") for row in rows])

    symmetry = [["corner", "netlist", "band", "I/Q error at code 16 (deg)"]]
    for check in record["symmetry"]:
        symmetry.append([check["corner"], check["netlist"],
                         f"{check['band']:.0f}" if "band" in check else "-",
                         f"{check['iq_error_signed_deg']:+.4f}" if "iq_error_signed_deg" in check
                         else "failed"])
    text = [".. generated by benches/resistance.py tables from the record that",
            f".. {record['command']} wrote, on the drawing committed with this file;",
            ".. do not edit",
            "",
            "Tables of the runs on the resistance extraction",
            "===============================================",
            "",
            f"These figures come from {record['command']} (make resistance) on the drawing",
            "committed with this file. Each run is a held run of the core bench at trim code 16",
            "on Magic's netlist of the drawn core, once with the wiring's resistance and",
            "capacitance and once with its capacitance alone, both a device a finger. The budget",
            "figures are the layout script's, read from the GDS that make layout drew, with the",
            "tail's drop scaled to the run's own tail current. The port impedance is the I tank's",
            "differential impedance at the coil's port at the held run's frequency, from a",
            "small-signal run at the same operating point with the coil's own admittance taken",
            "out, so its real part is negative where the core has gain.",
            "",
            "The figures on each extraction are given below.",
            ""]
    text += rst_table(table)
    text += ["",
             f"The tank wiring's budget is {budgets['tank_loss_ohm']:.3f} ohm against a limit of "
             f"{budgets['tank_loss_budget_ohm']:.3f} ohm, and the supply",
             f"drop's limit is {budgets['drop_limit_v'] * 1e3:.2f} mV. core_symmetry, read by "
             "the core bench on each netlist, is given below.",
             ""]
    text += rst_table(symmetry)
    return "\n".join(text) + "\n"


# ------------------------------------------------------------------------------
# Options
# ------------------------------------------------------------------------------

def main():
    parser = argparse.ArgumentParser(description="QVCO core on its resistance and "
                                                 "capacitance extraction.")
    parser.add_argument("mode", nargs="?", choices=("bench", "tables"),
                        help="bench: the runs on one netlist, as signoff's command; tables: "
                             "the record of the last run as the document's tables")
    parser.add_argument("--corners", nargs="+", default=list(CORNERS))
    parser.add_argument("--netlists", nargs="+", default=list(NETLISTS), choices=list(NETLISTS),
                        help="the extractions to run the bench on")
    parser.add_argument("--symmetry-corners", nargs="*", default=list(SYMMETRY_CORNERS),
                        help="corners of the core bench (core_symmetry)")
    parser.add_argument("--symmetry-netlists", nargs="*", default=list(SYMMETRY_NETLISTS),
                        choices=list(NETLISTS))
    parser.add_argument("--symmetry-only", action="store_true",
                        help="the core bench alone, into the last run's record, which then "
                             "reads the layout's budgets again")
    parser.add_argument("--reuse", action="store_true",
                        help="with --symmetry-only, the figures of the core bench's last run")
    parser.add_argument("--workers", type=int, default=WORKERS,
                        help="ngspice runs side by side")
    parser.add_argument("--held-stop", type=float, default=core.STOP,
                        help="length of the held run, s (the core bench's by default)")
    options = parser.parse_args()
    if options.mode == "bench":
        bench.run(lambda: bench_main(options))
    if options.mode == "tables":
        path = OUT / "record.json"
        if not path.is_file():
            raise SystemExit(f"error: {path.relative_to(ROOT)} does not exist; run make resistance")
        TABLES.write_text(tables(json.loads(path.read_text())))
        print(f"wrote {TABLES.relative_to(ROOT)}")
        sys.exit(0)
    sys.exit(driver(options))


if __name__ == "__main__":
    main()
