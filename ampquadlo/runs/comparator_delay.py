# ==============================================================================
# comparator_delay.py   clock-to-output of the monitor and window comparators
# ==============================================================================

import argparse
import concurrent.futures
import dataclasses
import hashlib
import json
import math
import pathlib
import subprocess
import sys

import numpy as np

from ampquadlo.runs import bench, spice

RECORD = spice.ROOT / "ampquadlo" / "data" / "comparator_delay.json"
GENERATOR = "make comparator-delay (python -m ampquadlo.runs.comparator_delay)"
WORK = spice.ROOT / "build" / "comparator_delay"
CORNERS = ("slow", "fast")
EDGES = ("rise", "fall")

# Overdrive past the trip (V). The small one lies well under every comparator's offset
# sigma and gives the longest decisions, the large one the shortest.
OVERDRIVES = {"small": 0.1e-3, "large": 100e-3}

# The inputs change sign in every reset phase, so every decision moves the output. The
# first two start from the operating point and are not counted.
CYCLES = 6
SKIPPED = 2
STEP = 5e-12
START = 1e-9

# wire and one kit gate at the logic's input
WIRE_LOAD = "10f"

# the XOR's output common mode at mon_comp, and the ladder's taps (12 and 24 of 48 units)
MONITOR_COMMON = "{vdd-0.35}"
TAP_LOW = "{vdd/4}"
TAP_HIGH = "{vdd/2}"


class DelayError(Exception):
    pass


@dataclasses.dataclass(frozen=True)
class Comparator:
    port:       str
    schematic:  str
    subcircuit: str
    edge:       str


# mon_comp's tail is gated by ref and evaluates while it is high; vt_preset's comparators
# evaluate while ref is low (the high one through its own clock inverter)
COMPARATORS = (
    Comparator("comp_out", "mon_comp",  "mon_comp",   "rise"),
    Comparator("vt_low",   "vt_preset", "vtp_comp_p", "fall"),
    Comparator("vt_high",  "vt_preset", "vtp_comp_n", "fall"),
)


# ------------------------------------------------------------------------------
# Crossings and delays
# ------------------------------------------------------------------------------

def crossings(time, wave, level):
    """Times at which a wave crosses level, linearly interpolated, with the direction of
    each (+1 rising, -1 falling)."""
    above = wave > level
    index = np.flatnonzero(above[1:] != above[:-1])
    fraction = (level - wave[index]) / (wave[index + 1] - wave[index])
    times = time[index] + fraction * (time[index + 1] - time[index])
    return times, np.where(above[index + 1], 1, -1)


def decision_delays(time, clock, output, vdd, edge, skipped=SKIPPED):
    """Clock-to-output (s) of each decision: from the clock's crossing of vdd/2 in the
    firing direction to the output's next crossing of vdd/2. Every counted decision must
    move the output before the clock crosses back, or the comparator did not fire on
    that edge."""
    if edge not in EDGES:
        raise DelayError(f"unknown clock edge {edge!r}")
    time, clock, output = (np.asarray(array, float) for array in (time, clock, output))
    if not (time.ndim == 1 and time.shape == clock.shape == output.shape and time.size > 2):
        raise DelayError("time, clock and output must be one-dimensional and of one length")
    if not np.all(np.isfinite(time) & np.isfinite(clock) & np.isfinite(output)):
        raise DelayError("a waveform holds a value that is not finite")
    if np.any(np.diff(time) <= 0):
        raise DelayError("time does not increase")
    if not (math.isfinite(vdd) and vdd > 0):
        raise DelayError(f"supply {vdd} V")

    clock_times, clock_directions = crossings(time, clock, vdd / 2)
    firing = 1 if edge == "rise" else -1
    fired = clock_times[clock_directions == firing]
    opposite = clock_times[clock_directions == -firing]
    output_times, _ = crossings(time, output, vdd / 2)
    if fired.size < skipped + 2:
        raise DelayError(f"{fired.size} {edge} edges of the clock, fewer than {skipped + 2}")

    delays = []
    for at in fired[skipped:]:
        later = opposite[opposite > at]
        if later.size == 0:
            break
        moved = output_times[(output_times > at) & (output_times < later[0])]
        if moved.size == 0:
            raise DelayError(f"the output did not move between the {edge} edge at "
                             f"{at * 1e9:.3f} ns and the clock's next opposite edge")
        delays.append(moved[0] - at)
    if len(delays) < 2:
        raise DelayError(f"only {len(delays)} decisions within the run")
    return np.array(delays)


# ------------------------------------------------------------------------------
# Decks
# ------------------------------------------------------------------------------

def alternating(name, plus, minus, overdrive, phase, period=1 / bench.FREF):
    """A source from minus to plus whose sign turns at phase (a fraction of the period)
    after every reference rise."""
    points = [f"0 {overdrive:.4g}"]
    sign = 1
    for cycle in range(CYCLES + 1):
        at = START + (cycle + phase) * period
        points.append(f"{at:.6e} {sign * overdrive:.4g}")
        sign = -sign
        points.append(f"{at + 100e-12:.6e} {sign * overdrive:.4g}")
    return f"V{name}  {plus}  {minus}  pwl({' '.join(points)})"


def instance(comparator, size, overdrive):
    """The lines of one comparator at one overdrive, its output loaded as at the logic."""
    tag = f"{comparator.port}_{size}"
    out = tag
    if comparator.subcircuit == "mon_comp":
        lines = [alternating(f"p_{tag}", f"p_{tag}", "cm", overdrive / 2, 0.75),
                 f"E_{tag}  n_{tag}  cm  cm  p_{tag}  1",
                 f"X_{tag}  vdd 0  p_{tag} n_{tag}  ref  {out}  mon_comp"]
    elif comparator.subcircuit == "vtp_comp_n":
        lines = [alternating(f"in_{tag}", f"in_{tag}", "tap_high", overdrive, 0.25),
                 f"X_{tag}  vdd 0  in_{tag} tap_high  ref vdd  {out}  vtp_comp_n"]
    elif comparator.subcircuit == "vtp_comp_p":
        lines = [alternating(f"in_{tag}", "tap_low", f"in_{tag}", overdrive, 0.25),
                 f"X_{tag}  vdd 0  tap_low in_{tag}  ref vdd  {out}  vtp_comp_p"]
    else:
        raise DelayError(f"no deck for {comparator.subcircuit}")
    lines += [f"C_{tag}  {out}  0  {WIRE_LOAD}",
              f"XL_{tag} y_{tag}  {out}  vdd 0  sg13g2_inv_1"]
    return lines, out


def deck(schematic, corner):
    """A deck of every comparator of one schematic at both overdrives, and its outputs."""
    chosen = [comparator for comparator in COMPARATORS if comparator.schematic == schematic]
    if not chosen:
        raise DelayError(f"no comparator of {schematic}")
    lines = [f"{schematic} clock to output at {corner}",
             spice.corner_header(corner),
             f'.include "{spice.stdcells()}"',
             f".include {spice.ROOT / 'circuits' / f'{schematic}.spice'}",
             "",
             "Vdd  vdd  0  {vdd}",
             bench.reference(START),
             f"Vcm       cm        0  {MONITOR_COMMON}",
             f"Vtaplow   tap_low   0  {TAP_LOW}",
             f"Vtaphigh  tap_high  0  {TAP_HIGH}",
             ""]
    outputs = {}
    for comparator in chosen:
        for size, overdrive in OVERDRIVES.items():
            more, out = instance(comparator, size, overdrive)
            lines += more
            outputs[(comparator.port, size)] = out
    stop = START + CYCLES / bench.FREF
    saved = " ".join(f"v({out})" for out in outputs.values())
    lines += ["",
              ".control",
              f"tran {STEP:.3g} {stop:.6g}",
              f"write delay.raw v(ref) v(vdd) {saved}",
              ".endc",
              ".end"]
    return "\n".join(lines) + "\n", outputs


def run(schematic, corner, work=WORK):
    """Clock-to-output of every comparator of one schematic at one corner, with the run's
    folder: {port: {size: delays}}."""
    text, outputs = deck(schematic, corner)
    folder = work / f"{schematic}_{corner}"
    spice.run(text, folder, name=schematic)
    wave = spice.read_raw(folder / "delay.raw")
    vdd = float(np.median(wave["v(vdd)"]))
    edges = {comparator.port: comparator.edge for comparator in COMPARATORS}
    found = {}
    for (port, size), out in outputs.items():
        found.setdefault(port, {})[size] = decision_delays(
            wave["time"], wave["v(ref)"], wave[f"v({out})"], vdd, edges[port])
    return found, folder


# ------------------------------------------------------------------------------
# Record
# ------------------------------------------------------------------------------

def digest(path):
    return hashlib.sha256(pathlib.Path(path).read_bytes()).hexdigest()


def schematic_path(schematic):
    return f"circuits/{schematic}.spice"


def commit():
    done = subprocess.run(["git", "describe", "--always", "--dirty"], cwd=spice.ROOT,
                          capture_output=True, text=True)
    if done.returncode != 0 or not done.stdout.strip():
        raise DelayError(f"git describe failed: {done.stderr.strip()}")
    return done.stdout.strip()


def record_from_runs(results, folders, revision):
    """The record from {(schematic, corner): {port: {size: delays}}} and the run folders."""
    ports = {}
    for comparator in COMPARATORS:
        entry = {"schematic": schematic_path(comparator.schematic),
                 "subcircuit": comparator.subcircuit,
                 "edge": comparator.edge}
        for corner in CORNERS:
            delays = results[(comparator.schematic, corner)][comparator.port]
            entry[corner] = {"longest_ns": round(float(np.max(delays["small"])) * 1e9, 4),
                             "shortest_ns": round(float(np.min(delays["large"])) * 1e9, 4)}
        ports[comparator.port] = entry
    runs = [{"schematic": schematic_path(schematic), "corner": corner,
             "sha256": digest(spice.ROOT / schematic_path(schematic)),
             "deck": str(folders[(schematic, corner)].relative_to(spice.ROOT) / f"{schematic}.sp")}
            for schematic, corner in sorted(folders)]
    return {"generator": GENERATOR,
            "commit": revision,
            "method": "reference through two kit inverters, 50 % of vdd on the comparator's "
                      "clock to 50 % of vdd on its output, loaded with "
                      f"{WIRE_LOAD}F and one sg13g2_inv_1; inputs change sign in every "
                      f"reset phase; decisions {SKIPPED + 1} onward",
            "overdrive_mv": {size: value * 1e3 for size, value in OVERDRIVES.items()},
            "runs": runs,
            "ports": ports}


def read(path=RECORD):
    """The record, checked: every comparator with its edge and both corners' delays."""
    path = pathlib.Path(path)
    try:
        record = json.loads(path.read_text())
        ports = record["ports"]
        runs = record["runs"]
        if not record["generator"]:
            raise ValueError("no generator")
    except (OSError, ValueError, KeyError, TypeError) as error:
        raise DelayError(f"cannot read the comparator delay record {path}: {error}") from error
    if not isinstance(ports, dict) or not isinstance(runs, list) or not runs:
        raise DelayError(f"{path}: ports or runs missing")
    for comparator in COMPARATORS:
        entry = ports.get(comparator.port)
        if not isinstance(entry, dict):
            raise DelayError(f"{path}: no delays for {comparator.port}")
        if entry.get("edge") != comparator.edge:
            raise DelayError(f"{path}: {comparator.port} fired by {entry.get('edge')!r}, "
                             f"the schematic by {comparator.edge!r}")
        for corner in CORNERS:
            try:
                longest = float(entry[corner]["longest_ns"])
                shortest = float(entry[corner]["shortest_ns"])
            except (KeyError, TypeError, ValueError) as error:
                raise DelayError(f"{path}: {comparator.port} at {corner}: {error!r}") from error
            if not (math.isfinite(longest) and math.isfinite(shortest) and 0 < shortest <= longest):
                raise DelayError(f"{path}: {comparator.port} at {corner} from {shortest} to "
                                 f"{longest} ns")
    return record


def stale(record, root=spice.ROOT):
    """Schematics that have changed since the runs of the record."""
    return sorted({run["schematic"] for run in record["runs"]
                   if digest(root / run["schematic"]) != run.get("sha256")})


def input_delays(record):
    """{port: (edge, longest ns, shortest ns)} over both corners, for the flow."""
    return {port: (entry["edge"],
                   max(float(entry[corner]["longest_ns"]) for corner in CORNERS),
                   min(float(entry[corner]["shortest_ns"]) for corner in CORNERS))
            for port, entry in record["ports"].items()
            if port in {comparator.port for comparator in COMPARATORS}}


def sdc_list(record):
    """The input delays as the constraint file reads them: port, edge, longest, shortest."""
    return " ".join(f"{port} {edge} {longest:.4f} {shortest:.4f}"
                    for port, (edge, longest, shortest) in input_delays(record).items())


# ------------------------------------------------------------------------------
# Generator
# ------------------------------------------------------------------------------

def main(argv=None):
    parser = argparse.ArgumentParser(prog="python -m ampquadlo.runs.comparator_delay")
    parser.add_argument("--out", default=str(RECORD))
    parser.add_argument("--jobs", type=int, default=2, help="ngspice runs at once")
    args = parser.parse_args(argv)

    jobs = [(schematic, corner) for schematic in dict.fromkeys(c.schematic for c in COMPARATORS)
            for corner in CORNERS]
    try:
        revision = commit()
        with concurrent.futures.ThreadPoolExecutor(max_workers=args.jobs) as pool:
            futures = {job: pool.submit(run, *job) for job in jobs}
            done = {job: future.result() for job, future in futures.items()}
        results = {job: found for job, (found, _) in done.items()}
        folders = {job: folder for job, (_, folder) in done.items()}
        record = record_from_runs(results, folders, revision)
    except (DelayError, spice.SimulationError) as error:
        print(f"error: {error}", file=sys.stderr)
        return 1

    pathlib.Path(args.out).write_text(json.dumps(record, indent=1) + "\n")
    for port, entry in record["ports"].items():
        figures = ", ".join(f"{corner} {entry[corner]['shortest_ns']:.3f} to "
                            f"{entry[corner]['longest_ns']:.3f} ns" for corner in CORNERS)
        print(f"{port} ({entry['edge']} edge): {figures}")
    print(f"wrote {args.out}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
