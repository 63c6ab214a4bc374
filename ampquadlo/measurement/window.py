# ==============================================================================
# window.py   window comparators' trip points and their sampled spread
# ==============================================================================

import argparse
import dataclasses
import hashlib
import pathlib
import sys

import numpy as np

from ampquadlo.measurement import measure, record
from ampquadlo.runs import spice

SIDES = ("low", "high")
CIRCUIT = spice.ROOT / "circuits" / "vt_preset.spice"
RECORD = spice.ROOT / "ampquadlo" / "data" / "window_trip.json"
BENCH = "window"
SAMPLES_MIN = 16


# ------------------------------------------------------------------------------
# Decisions of a clocked comparator
# ------------------------------------------------------------------------------

@dataclasses.dataclass(frozen=True)
class Decisions:
    opens:   np.ndarray    # rising clock edge that opens each period, s
    closes:  np.ndarray    # rising clock edge that closes it, where the logic samples, s
    falls:   np.ndarray    # falling edge between them, where evaluation starts, s
    states:  np.ndarray    # output above vdd / 2 at the closing edge
    delays:  np.ndarray    # falling edge to the output's crossing of vdd / 2, s (NaN if held)

    def between(self, start, stop):
        """The periods that lie wholly between start and stop."""
        keep = (self.opens >= start) & (self.closes <= stop)
        if np.count_nonzero(keep) < 2:
            raise ValueError(f"fewer than two clock periods lie between {start:.6g} and "
                             f"{stop:.6g} s")
        return Decisions(*(getattr(self, field.name)[keep] for field in dataclasses.fields(self)))


def decisions(t, clock, output, vdd):
    """Every whole clock period of a comparator that resolves while the clock is low and
    holds its decision while it is high."""
    if not vdd > 0:
        raise ValueError(f"vdd must be positive, got {vdd}")
    t, clock, output = measure._waveform(t, ("clock", clock), ("output", output))
    rises = measure.crossings(t, clock, vdd / 2, +1)
    falls = measure.crossings(t, clock, vdd / 2, -1)
    moves = np.sort(np.concatenate([measure.crossings(t, output, vdd / 2, +1),
                                    measure.crossings(t, output, vdd / 2, -1)]))
    rows = []
    for start, stop in zip(rises[:-1], rises[1:]):
        inside = falls[(falls > start) & (falls < stop)]
        if inside.size != 1:
            raise ValueError(f"the clock period from {start:.6g} s holds {inside.size} "
                             "falling edges")
        fall = inside[0]
        moved = moves[(moves > fall) & (moves < stop)]
        delay = moved[0] - fall if moved.size else np.nan
        rows.append((start, stop, fall, np.interp(stop, t, output) > vdd / 2, delay))
    if len(rows) < 2:
        raise ValueError(f"the record holds {len(rows)} whole clock periods, two at least "
                         "are needed")
    opens, closes, edges, states, delays = (np.array(column) for column in zip(*rows))
    return Decisions(opens=opens, closes=closes, falls=edges, states=states.astype(bool),
                     delays=delays)


def period_means(t, v, opens, closes):
    """Mean of v over each clock period, so that a ripple at the clock's harmonics (the
    comparators' kickback) averages out."""
    t, v = measure._waveform(t, ("v", v))
    means = []
    for start, stop in zip(opens, closes):
        if start < t[0] or stop > t[-1] or not start < stop:
            raise ValueError(f"period {start:.6g} to {stop:.6g} s lies outside the waveform")
        inside = (t > start) & (t < stop)
        times = np.concatenate([[start], t[inside], [stop]])
        values = np.concatenate([[np.interp(start, t, v)], v[inside], [np.interp(stop, t, v)]])
        means.append(np.sum(0.5 * (values[1:] + values[:-1]) * np.diff(times)) / (stop - start))
    return np.array(means)


def trip_point(levels, states, before):
    """Input level at which the decision changes from before, midway between the periods
    on either side of the change, and the index of the first period after it.

    The levels must move one way and the decision change exactly once.
    """
    levels = measure._vector(levels, "levels")
    states = np.asarray(states)
    if states.shape != levels.shape:
        raise ValueError(f"{states.size} decisions for {levels.size} levels")
    if levels.size < 2:
        raise ValueError("a trip point needs two periods at least")
    steps = np.diff(levels)
    if not (np.all(steps > 0) or np.all(steps < 0)):
        raise ValueError("the input does not move one way over the record")
    states = states.astype(bool)
    if states[0] != bool(before):
        raise ValueError(f"the first decision is {int(states[0])}, not {int(bool(before))}: "
                         "the trip lies before the ramp or the output is inverted")
    changes = np.flatnonzero(states[1:] != states[:-1])
    if changes.size == 0:
        raise ValueError("the decision never changes, so the trip lies beyond the ramp")
    if changes.size > 1:
        raise ValueError(f"the decision changes {changes.size} times over a one-way ramp")
    index = int(changes[0]) + 1
    return float(0.5 * (levels[index - 1] + levels[index])), index


# ------------------------------------------------------------------------------
# Sampled spread
# ------------------------------------------------------------------------------

def spread(values):
    """Mean and sample standard deviation of two or more finite values."""
    array = measure._vector(values, "samples")
    if array.size < 2:
        raise ValueError("a spread needs two samples at least")
    return float(np.mean(array)), float(np.std(array, ddof=1))


def circuit_digest(path=CIRCUIT):
    """Digest of the circuit's lines without comments or blanks, so that a note in the
    file leaves the record standing but any change to a device does not."""
    lines = spice.logical_lines(pathlib.Path(path).read_text())
    return hashlib.sha256("\n".join(lines).encode()).hexdigest()


def sample_logs(folder):
    """{seed: figures} of every sample of the window bench in one signoff sim output folder,
    and the corner they ran at. Each sample must print its seed and every figure."""
    folder = pathlib.Path(folder)
    logs = sorted((folder / "spec" / BENCH).glob("*_sample_*/command.log"))
    if not logs:
        raise ValueError(f"{folder} holds no sample of the {BENCH} bench")
    corners = {log.parent.name.rsplit("_sample_", 1)[0] for log in logs}
    if len(corners) != 1:
        raise ValueError(f"{folder} holds samples of {len(corners)} corners ({sorted(corners)})")
    needed = ["seed", *(f"{name}_{side}_{unit}" for side in SIDES
                        for name, unit in (("tap", "v"), ("trip", "v"), ("offset", "mv")))]
    samples = {}
    for log in logs:
        found = spice.figures(log.read_text(errors="replace"))
        missing = [name for name in needed if name not in found]
        if missing:
            raise ValueError(f"{log} prints no {', '.join(missing)}")
        seed = int(found["seed"])
        if seed in samples:
            raise ValueError(f"seed {seed} appears twice in {folder}")
        samples[seed] = found
    return corners.pop(), samples


def corner_record(samples):
    """Trip and offset spread of each comparator over one corner's samples."""
    if len(samples) < SAMPLES_MIN:
        raise ValueError(f"{len(samples)} samples, {SAMPLES_MIN} at least are needed")
    record = {"samples": len(samples), "seeds": sorted(samples)}
    for side in SIDES:
        offset_mean, offset_sigma = spread([found[f"offset_{side}_mv"] for found in samples.values()])
        trip_mean, trip_sigma = spread([found[f"trip_{side}_v"] for found in samples.values()])
        record[side] = {"offset_mean_mv": round(offset_mean, 3),
                        "offset_sigma_mv": round(offset_sigma, 3),
                        "trip_mean_v": round(trip_mean, 5),
                        "trip_sigma_mv": round(trip_sigma * 1e3, 3)}
    return record


def trip_sigma(corner, path=RECORD):
    """Sampled sigma of each comparator's trip point at a corner, {side: V}, from the
    generated record, which must belong to the present circuit."""
    table = record.load(path, "circuit_sha256", circuit_digest(), f"another {CIRCUIT.name}",
                        "make window-samples")
    entry = record.corner(table, path, corner, f"make window-samples CORNERS={corner}")
    sigma = {}
    for side in SIDES:
        try:
            value = float(entry[side]["trip_sigma_mv"]) * 1e-3
        except (KeyError, TypeError, ValueError):
            raise ValueError(f"{path}: corner {corner} has no trip sigma of the {side} "
                             "comparator") from None
        if not (np.isfinite(value) and value > 0):
            raise ValueError(f"{path}: corner {corner} gives the {side} comparator a trip "
                             f"sigma of {value * 1e3:g} mV")
        sigma[side] = value
    return sigma


def write_record(folders, path=RECORD, command=""):
    """The record from signoff sim output folders, one corner each, merged into the
    corners already held when they belong to the same circuit."""
    corners = {}
    for folder in folders:
        corner, samples = sample_logs(folder)
        corners[corner] = corner_record(samples)
    return record.write(path, f"generated by '{command}' from the window bench's mismatch "
                              "samples (ampquadlo/measurement/window.py); do not edit",
                        "circuit_sha256", circuit_digest(), corners,
                        circuit=str(CIRCUIT.relative_to(spice.ROOT)))


def main(argv=None):
    parser = argparse.ArgumentParser(description="Write the window comparators' trip record "
                                                 "from sampled window bench runs.")
    parser.add_argument("folders", nargs="+", type=pathlib.Path)
    parser.add_argument("--out", type=pathlib.Path, default=RECORD)
    parser.add_argument("--command", default="make window-samples")
    options = parser.parse_args(argv)
    try:
        table = write_record(options.folders, options.out, options.command)
    except (ValueError, OSError) as error:
        print(f"error: {error}", file=sys.stderr)
        return 1
    for corner, entry in table["corners"].items():
        for side in SIDES:
            figures = entry[side]
            print(f"{corner} {side}: offset {figures['offset_mean_mv']:+.3f} mV mean, "
                  f"{figures['offset_sigma_mv']:.3f} mV sigma; trip sigma "
                  f"{figures['trip_sigma_mv']:.3f} mV ({entry['samples']} samples)")
    return 0


if __name__ == "__main__":
    sys.exit(main())
