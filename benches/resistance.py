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

WORKERS = 3
MINUTES = 240

# iq.fixture's instance of the core
CORE_INSTANCE = "xqvco"

# ------------------------------------------------------------------------------
# Runs on one netlist (the signoff bench)
# ------------------------------------------------------------------------------

def held_run(env, band, stop):
    """core.py's held run at mid-code in one band, with the tank nodes and the core tails'
    finger currents saved beside the LO buffer outputs."""
    text = env.netlist.read_text()
    fingers = {tank: wiring.tail_fingers(text, tank) for tank in wiring.TANKS}
    deck = iq.fixture(env, band, f"resistance held run band {band} code {iq.TRIM_MID}",
                      code=iq.TRIM_MID, **core.LOADS)
    if not re.search(rf"^{CORE_INSTANCE}\s.*\s{CELL}\s*$", deck, re.MULTILINE | re.IGNORECASE):
        raise spice.SimulationError(f"the held run's deck has no {CORE_INSTANCE} of {CELL}")
    vectors = {tank: [wiring.current_vector(name, CORE_INSTANCE) for name, _ in found]
               for tank, found in fingers.items()}
    save = ["v(loip) v(loin) v(loqp) v(loqn) v(ip) v(in) v(qp) v(qn)"]
    save += [" ".join(names) for names in vectors.values()]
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
    jobs = {f"b{band}_held": (held_run, (env, band, options.held_stop)) for band in BANDS}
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


def netlists():
    if not GDS.is_file():
        raise SystemExit(f"error: {GDS.relative_to(ROOT)} does not exist; build it with make layout")
    found = {name: extract(parasitics) for name, parasitics in PARASITICS.items()}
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
           "tail_i_ma", "tail_q_ma", "fingers_i", "fingers_q", "i_leads", "cpu_s")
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


def summary(records, corners):
    columns = [("started", "{:d}"), ("swing_i_v", "{:.4g}"), ("swing_q_v", "{:.4g}"),
               ("f_ghz", "{:.5f}"), ("iq_error_deg", "{:.4f}"), ("tail_i_ma", "{:.3f}"),
               ("tail_q_ma", "{:.3f}"), ("cpu_s", "{:.0f}")]
    rows = [["corner", "run", "netlist"] + [key for key, _ in columns]]
    for corner in corners:
        for name in RUNS:
            for netlist in NETLISTS:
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


def driver(options):
    OUT.mkdir(parents=True, exist_ok=True)
    paths = netlists()
    write_config(options)
    records = {}
    for corner in options.corners:
        for name in NETLISTS:
            records[corner, name] = simulate(corner, name, paths[name])

    failures = []
    for (corner, name), record in records.items():
        print(f"\n== {corner}, {name} ({NETLISTS[name]}), {paths[name].relative_to(ROOT)}")
        lines, missing = run_figures(record)
        print("\n".join(lines))
        failures += [f"{corner} {name}: {text}" for text in missing]

    lines, ratios = summary(records, options.corners)
    expected = len(options.corners) * len(RUNS) * len(wiring.TANKS)
    if len(ratios) != expected:
        failures.append(f"{expected - len(ratios)} of {expected} swing ratios missing")
    outside = [value for value in ratios if not wiring.within(value, RATIO_TOLERANCE)]
    if outside:
        failures.append(f"{len(outside)} swing ratios outside {RATIO_TOLERANCE:.0%}, worst "
                        f"{wiring.worst_ratio(outside):.4g}")
    head = [f"QVCO core on its extractions, held stop {options.held_stop * 1e9:.0f} ns; "
            f"started means both tanks' swing at least {START_SWING} V at the end"]
    head += [f"{name:<8}{paths[name].relative_to(ROOT)}  {text}" for name, text in NETLISTS.items()]
    verdict = ["", "PASS" if not failures else "FAIL"] + [f"  {text}" for text in failures]
    text = "\n".join(head + [""] + lines + verdict) + "\n"
    print("\n" + text, end="")
    (OUT / "summary.txt").write_text(text)
    return 1 if failures else 0


# ------------------------------------------------------------------------------
# Options
# ------------------------------------------------------------------------------

def main():
    parser = argparse.ArgumentParser(description="QVCO core on its resistance and "
                                                 "capacitance extraction.")
    parser.add_argument("mode", nargs="?", choices=("bench",),
                        help="bench: the runs on one netlist, as signoff's command")
    parser.add_argument("--corners", nargs="+", default=list(CORNERS))
    parser.add_argument("--workers", type=int, default=WORKERS,
                        help="ngspice runs side by side")
    parser.add_argument("--held-stop", type=float, default=core.STOP,
                        help="length of the held run, s (the core bench's by default)")
    options = parser.parse_args()
    if options.mode == "bench":
        bench.run(lambda: bench_main(options))
    sys.exit(driver(options))


if __name__ == "__main__":
    main()
