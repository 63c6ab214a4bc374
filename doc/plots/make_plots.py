#!/usr/bin/env python3
# ==============================================================================
# make_plots.py   datasheet plots from a signoff run's folders
# ==============================================================================

import argparse
import pathlib
import re
import sys
import tomllib

import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt
import numpy as np

from ampquadlo.measurement import measure
from ampquadlo.model import fit
from ampquadlo.runs import spice

HERE = pathlib.Path(__file__).resolve().parent
RUN = spice.ROOT / "build" / "signoff" / "ampquadlo" / "spec"
FULL = spice.ROOT / "build" / "loop_full"
LIMITS = spice.ROOT / "signoff" / "ampquadlo.limits.toml"


def range_to_cover(path=LIMITS):
    """range_low's max and range_high's min from the locked rows, GHz."""
    with open(path, "rb") as file:
        rows = {row["name"]: row for row in tomllib.load(file).get("spec", [])}
    try:
        return rows["range_low"]["max"], rows["range_high"]["min"]
    except KeyError as missing:
        raise SystemExit(f"error: {path} has no range row or bound {missing}") from None


def figures(log):
    if not log.is_file():
        raise SystemExit(f"error: {log} does not exist; run signoff first")
    return {match.group(1): float(match.group(2))
            for match in re.finditer(r"^(\w+) = ([-+0-9.eE]+)$", log.read_text(), re.M)}


def tuning_curves(run, corner, out):
    found = figures(run / "tune" / corner / "command.log")
    if "window_low_v" not in found or "window_high_v" not in found:
        raise SystemExit("error: the tune log has no lock window")
    low, high = found["window_low_v"], found["window_high_v"]
    vtune = [measure.COMPLIANCE[0], low, fit.MID, high, measure.COMPLIANCE[1]]
    fig, axis = plt.subplots(figsize=(5, 3.6), dpi=110)
    for band in range(8):
        keys = [f"band{band}_f{point}_ghz" for point in ("025", "low", "045", "high", "090")]
        if not all(key in found for key in keys):
            raise SystemExit(f"error: band {band} is missing from the tune log")
        axis.plot(vtune, [found[key] for key in keys], marker="o", label=f"band {band}")
    axis.axhspan(*range_to_cover(), color="0.9", zorder=0, label="range to cover")
    for edge, label in ((low, "lock window"), (high, None)):
        axis.axvline(edge, color="0.4", linestyle="--", linewidth=0.8, label=label)
    axis.set_xlabel("vtune (V)")
    axis.set_ylabel("frequency (GHz)")
    axis.set_title(f"QVCO tuning (tune bench), extracted core, {corner}", fontsize=9)
    axis.legend(fontsize=6, ncol=2)
    axis.grid(alpha=0.3)
    fig.tight_layout()
    fig.savefig(out)


def lock_transient(run, full, corner, out):
    """The transistor loop with the model's trajectory over it: make loop-full's whole
    run where it exists, else the loop bench's run of the signoff run."""
    folder = full / corner / "spec" / "loop" / corner
    title = "make loop-full, 20 mV below lock"
    if not (folder / "trajectory.csv").is_file():
        folder = run / "loop" / corner
        title = "loop bench, step from 15 mV above lock"
    path = folder / "trajectory.csv"
    if not path.is_file():
        raise SystemExit(f"error: {path} does not exist; run signoff first")
    table = np.loadtxt(path, delimiter=",", skiprows=1, ndmin=2)
    if table.shape[1] != 5:
        raise SystemExit(f"error: {path} does not hold five columns")
    t = table[:, 0] * 1e6
    fig, (top, bottom) = plt.subplots(2, 1, figsize=(5, 4.2), dpi=110, sharex=True)
    top.plot(t, table[:, 2] * 1e3, marker=".", ms=3, lw=0.8, label="transistors")
    top.plot(t, table[:, 4] * 1e3, lw=0.8, ls="--", label="model")
    top.set_ylabel("vtune (mV)")
    top.set_title(f"Lock ({title}), extracted core and model, {corner}", fontsize=9)
    top.legend(fontsize=7)
    top.grid(alpha=0.3)
    bottom.plot(t, table[:, 1] * 1e12, marker=".", ms=3, lw=0.8, label="transistors")
    bottom.plot(t, table[:, 3] * 1e12, lw=0.8, ls="--", label="model")
    bottom.axhspan(-100, 100, color="0.9", zorder=0)
    bottom.set_xlabel("time (us)")
    bottom.set_ylabel("divider - reference (ps)")
    bottom.grid(alpha=0.3)
    fig.tight_layout()
    fig.savefig(out)


def main():
    parser = argparse.ArgumentParser(description="Make the datasheet plots.")
    parser.add_argument("--run", type=pathlib.Path, default=RUN)
    parser.add_argument("--full", type=pathlib.Path, default=FULL)
    parser.add_argument("--corner", default="tt")
    options = parser.parse_args()
    tuning_curves(options.run, options.corner, HERE / "tuning_curves.png")
    lock_transient(options.run, options.full, options.corner, HERE / "lock_transient.png")
    return 0


if __name__ == "__main__":
    sys.exit(main())
