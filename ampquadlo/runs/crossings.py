# ==============================================================================
# crossings.py   make crossings figures against their limits
# ==============================================================================

import argparse
import dataclasses
import pathlib
import sys
import tomllib

from ampquadlo.runs import spice

RUNS = spice.ROOT / "build" / "crossings"
# the configuration whose rows the crossings take, by its name on the pending list
PENDING_NAME = "ampquadlo"

# the specification's trim range about mid-code, and the divider's allowed ratio error
TRIM_RANGE_DEG = 6.0
RATIO_TOLERANCE = 0.01
DIVIDER_INPUTS_MHZ = (2300, 2600, 2900)

# bench of make crossings: the signoff bench that runs it, or None for a block bench
BENCHES = {"reach": "skew", "tune": "tune", "pump": "pump", "div_cml": None}


@dataclasses.dataclass
class Check:
    figure: str
    value:  float | None
    limit:  str
    passed: bool


# ------------------------------------------------------------------------------
# Limits
# ------------------------------------------------------------------------------

def bench_limits(bench, rows):
    """(figure, min, max) of the rows that judge a signoff bench's own figures."""
    limits = []
    for row in rows:
        owner, _, figure = row["figure"].partition(".")
        if owner == bench:
            limits.append((figure, row.get("min"), row.get("max")))
    return limits


# ------------------------------------------------------------------------------
# Figures
# ------------------------------------------------------------------------------

def log_path(runs, crossing, bench):
    signoff_bench = BENCHES[bench]
    if signoff_bench is None:
        return pathlib.Path(runs) / crossing / f"{bench}.log"
    return pathlib.Path(runs) / crossing / bench / "spec" / signoff_bench / crossing / "command.log"


def bound(figure, figures, low, high):
    value = figures.get(figure)
    words = [f">= {low:g}" if low is not None else "", f"<= {high:g}" if high is not None else ""]
    passed = (value is not None and (low is None or value >= low)
              and (high is None or value <= high))
    return Check(figure, value, " and ".join(word for word in words if word), passed)


def checks(bench, figures, rows):
    if bench == "reach":
        return [bound("reach_down_deg", figures, None, -TRIM_RANGE_DEG),
                bound("reach_up_deg", figures, TRIM_RANGE_DEG, None)]
    if bench == "div_cml":
        return [bound(f"ratio_{fin}", figures, 2 - RATIO_TOLERANCE, 2 + RATIO_TOLERANCE)
                for fin in DIVIDER_INPUTS_MHZ]
    return [bound(figure, figures, low, high)
            for figure, low, high in bench_limits(BENCHES[bench], rows)]


def cpu_seconds(figures):
    """The bench's whole CPU where signoff printed it, else the bench's own sum."""
    return figures.get("bench_cpu_s", figures.get("cpu_s"))


# ------------------------------------------------------------------------------
# Report
# ------------------------------------------------------------------------------

def report(runs, crossings, rows, pending=None):
    """Every crossing's figures against their rows. A row on the pending list is printed
    with its reason and not judged."""
    pending = pending or {}
    judged = [row for row in rows if row["name"] not in pending]
    failed = 0
    for crossing in crossings:
        print(f"{crossing}:")
        for bench in BENCHES:
            path = log_path(runs, crossing, bench)
            if not path.is_file():
                print(f"  {bench:8s} error: no log {path}")
                failed += 1
                continue
            figures = spice.figures(path.read_text(errors="replace"))
            found = checks(bench, figures, judged)
            if not found:
                print(f"  {bench:8s} error: no limit judges this bench")
                failed += 1
            cpu = cpu_seconds(figures)
            print(f"  {bench:8s} CPU " + ("not printed" if cpu is None else f"{cpu:.0f} s"))
            if cpu is None:
                failed += 1
            for check in found:
                value = "missing" if check.value is None else f"{check.value:.6g}"
                status = "met" if check.passed else "MISSED" if check.value is not None else "error"
                print(f"    {check.figure:20s} {value:>12s}  {check.limit:18s} {status}")
                failed += not check.passed
            for row in rows:
                if row["name"] in pending and row["figure"].partition(".")[0] == BENCHES[bench]:
                    figure = row["figure"].partition(".")[2]
                    print(f"    {figure:20s} {'pending':>12s}  {pending[row['name']]}")
    return failed


def main(argv=None):
    parser = argparse.ArgumentParser(description="Judge the figures of make crossings.")
    parser.add_argument("--runs", type=pathlib.Path, default=RUNS)
    parser.add_argument("--config", type=pathlib.Path, default=spice.CROSSINGS)
    parser.add_argument("--pending", type=pathlib.Path, default=spice.PENDING)
    options = parser.parse_args(argv)

    with open(options.config, "rb") as stream:
        crossings = [corner["name"] for corner in tomllib.load(stream).get("corner", [])]
    if not crossings:
        print(f"error: no crossing in {options.config}", file=sys.stderr)
        return 1
    rows = list(spice.spec_rows(options.config).values())
    failed = report(options.runs, crossings, rows, spice.pending_rows(PENDING_NAME, options.pending))
    print(f"{failed} figure(s) missed or missing" if failed else "every figure met its limit")
    return 1 if failed else 0


if __name__ == "__main__":
    sys.exit(main())
