# ==============================================================================
# flow.py   clocks and report figures of the logic's OpenROAD flow
# ==============================================================================

import argparse
import csv
import json
import math
import pathlib
import re
import sys

from ampquadlo.model import fit
from ampquadlo.runs import bench, spice

RECORD = spice.ROOT / "flow" / "div_clock.json"
GENERATOR = "python -m ampquadlo.runs.flow div-clock"

# Both clocks are constrained 10 % faster than their fastest use. For the divider
# domain this also covers vtune beyond the lock window's top, up to the pump's limit.
MARGIN = 0.10

FIGURE_ROW = "range_high"
FIGURE_CORNER = "fast"


class FlowError(Exception):
    pass


# ------------------------------------------------------------------------------
# Divider clock record
# ------------------------------------------------------------------------------

def record_from_values(path, run):
    """The divider domain's fastest clock from a signoff spec/values.csv."""
    path = pathlib.Path(path)
    try:
        with path.open(newline="") as handle:
            rows = list(csv.DictReader(handle))
    except OSError as error:
        raise FlowError(f"cannot read {path}: {error}") from error

    found = [row for row in rows
             if row.get("row") == FIGURE_ROW and row.get("where") == FIGURE_CORNER]
    if len(found) != 1:
        raise FlowError(f"{path}: expected one {FIGURE_ROW} row at {FIGURE_CORNER}, found {len(found)}")
    row = found[0]
    if row.get("unit") != "GHz":
        raise FlowError(f"{path}: {FIGURE_ROW} at {FIGURE_CORNER} is in {row.get('unit')!r}, not GHz")
    try:
        fmax_ghz = float(row["value"])
    except (TypeError, ValueError) as error:
        raise FlowError(f"{path}: {FIGURE_ROW} at {FIGURE_CORNER} has no figure") from error
    if not math.isfinite(fmax_ghz) or fmax_ghz <= 0:
        raise FlowError(f"{path}: {FIGURE_ROW} at {FIGURE_CORNER} is {fmax_ghz}")

    return {
        "generator":  GENERATOR,
        "source":     str(path),
        "run":        run,
        "row":        FIGURE_ROW,
        "corner":     FIGURE_CORNER,
        "fmax_ghz":   fmax_ghz,
        "divide":     bench.NDIV,
        "divided_mhz": round(fmax_ghz * 1e3 / bench.NDIV, 5),
    }


def read_record(path=RECORD):
    path = pathlib.Path(path)
    try:
        record = json.loads(path.read_text())
        fmax_ghz = float(record["fmax_ghz"])
        divide = int(record["divide"])
    except (OSError, ValueError, KeyError, TypeError) as error:
        raise FlowError(f"cannot read the divider clock record {path}: {error}") from error
    if divide != bench.NDIV:
        raise FlowError(f"{path} divides by {divide}, the PLL by {bench.NDIV}; regenerate it")
    if not math.isfinite(fmax_ghz) or fmax_ghz <= 0:
        raise FlowError(f"{path}: fmax_ghz is {fmax_ghz}")
    return record


# ------------------------------------------------------------------------------
# Clock periods (ns)
# ------------------------------------------------------------------------------

def reference_period_ns(margin=MARGIN):
    return 1e9 / (max(fit.FREF_RANGE) * (1 + margin))


def divider_period_ns(record, margin=MARGIN):
    return bench.NDIV / (float(record["fmax_ghz"]) * (1 + margin))


# ------------------------------------------------------------------------------
# Report figures
# ------------------------------------------------------------------------------

def _read(path):
    path = pathlib.Path(path)
    try:
        return path.read_text()
    except OSError as error:
        raise FlowError(f"cannot read {path}: {error}") from error


NUMBER = r"(-?\d+(?:\.\d+)?(?:[eE][-+]?\d+)?)"


def route_violations(log):
    """Violations left by the detailed router: the last count in its log."""
    counts = re.findall(r"\[INFO DRT-0199\]\s+Number of violations = (\d+)", _read(log))
    if not counts:
        raise FlowError(f"{log}: no violation count from the detailed router")
    return int(counts[-1])


def worst_slack(report):
    """Worst slack (ns) of the paths in an OpenSTA report_checks report."""
    text = _read(report)
    lines = [line for line in text.splitlines() if re.search(r"\bslack\b", line)]
    if not lines:
        raise FlowError(f"{report}: no slack in the report")
    slacks = []
    for line in lines:
        match = re.fullmatch(rf"\s*{NUMBER}\s+slack \((MET|VIOLATED)\)\s*", line)
        if not match:
            raise FlowError(f"{report}: unread slack line {line.strip()!r}")
        value = float(match.group(1))
        if (value < 0) != (match.group(2) == "VIOLATED"):
            raise FlowError(f"{report}: slack {value} marked {match.group(2)}")
        slacks.append(value)
    return min(slacks)


def listed_problems(report):
    """Lines of a report that lists only problems: check_setup -verbose (unclocked or
    unconstrained points, loops) or report_check_types -violators."""
    return [line.strip() for line in _read(report).splitlines() if line.strip()]


def power_mw(report):
    """Total power (mW) from OpenSTA's report_power."""
    rows = [line.split() for line in _read(report).splitlines() if line.split()[:1] == ["Total"]]
    if len(rows) != 1:
        raise FlowError(f"{report}: expected one Total row in the power report, found {len(rows)}")
    try:
        total_watts = float(rows[0][4])
    except (IndexError, ValueError) as error:
        raise FlowError(f"{report}: unread Total row {' '.join(rows[0])!r}") from error
    if not math.isfinite(total_watts) or total_watts <= 0:
        raise FlowError(f"{report}: total power is {total_watts} W")
    return total_watts * 1e3


def design_size(metrics, stage):
    """Standard cells and their area (um2) from an ORFS stage's metrics."""
    path = pathlib.Path(metrics)
    try:
        data = json.loads(_read(path))
        cells = data[f"{stage}__design__instance__count__stdcell"]
        area = data[f"{stage}__design__instance__area__stdcell"]
    except (ValueError, KeyError, TypeError) as error:
        raise FlowError(f"{path}: no {stage} cell count and area ({error})") from error
    if not isinstance(cells, int) or cells <= 0 or not float(area) > 0:
        raise FlowError(f"{path}: {cells} cells in {area} um2")
    return {"cells": cells, "area_um2": float(area)}


# ------------------------------------------------------------------------------
# Record generator
# ------------------------------------------------------------------------------

def main(argv=None):
    parser = argparse.ArgumentParser(prog=GENERATOR.rsplit(" ", 1)[0])
    commands = parser.add_subparsers(dest="command", required=True)
    record = commands.add_parser("div-clock", help="write the divider clock record")
    record.add_argument("values", help="spec/values.csv of a signoff run that holds the tune bench")
    record.add_argument("--run", required=True, help="the run that wrote it (command, commit)")
    record.add_argument("--out", default=str(RECORD))
    args = parser.parse_args(argv)

    try:
        data = record_from_values(args.values, args.run)
    except FlowError as error:
        print(f"error: {error}", file=sys.stderr)
        return 1
    pathlib.Path(args.out).write_text(json.dumps(data, indent=2) + "\n")
    print(f"wrote {args.out}: {data['fmax_ghz']} GHz / {data['divide']} = {data['divided_mhz']} MHz")
    return 0


if __name__ == "__main__":
    sys.exit(main())
