#!/usr/bin/env python3
# ==============================================================================
# make_plots.py   datasheet plots from a signoff run's folders
# ==============================================================================

import argparse
import pathlib
import re
import sys

import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt
import numpy as np

from ampquadlo import spice

HERE = pathlib.Path(__file__).resolve().parent
RUN = spice.ROOT / "build" / "signoff" / "ampquadlo" / "spec"
FULL = spice.ROOT / "build" / "loop_full"


def figures(log):
    if not log.is_file():
        raise SystemExit(f"error: {log} does not exist; run signoff first")
    return {match.group(1): float(match.group(2))
            for match in re.finditer(r"^(\w+) = ([-+0-9.eE]+)$", log.read_text(), re.M)}


def tuning_curves(run, corner, out):
    found = figures(run / "tune" / corner / "command.log")
    vtune = [0.25, 0.575, 0.90]
    fig, axis = plt.subplots(figsize=(5, 3.6), dpi=110)
    for band in range(8):
        keys = [f"band{band}_f025_ghz", f"band{band}_f0575_ghz", f"band{band}_f090_ghz"]
        if not all(key in found for key in keys):
            raise SystemExit(f"error: band {band} is missing from the tune log")
        axis.plot(vtune, [found[key] for key in keys], marker="o", label=f"band {band}")
    axis.axhspan(2.54, 2.67, color="0.9", zorder=0, label="range to cover")
    axis.set_xlabel("vtune (V)")
    axis.set_ylabel("frequency (GHz)")
    axis.set_title(f"QVCO tuning (tune bench), schematic, {corner}", fontsize=9)
    axis.legend(fontsize=6, ncol=2)
    axis.grid(alpha=0.3)
    fig.tight_layout()
    fig.savefig(out)


def lock_transient(full, corner, out):
    """The whole transistor loop of make loop-full."""
    folder = full / corner / "spec" / "loop" / corner
    wave = spice.read_raw(folder / "closed" / "loop.raw")
    offsets = np.loadtxt(folder / "offsets.csv", delimiter=",", skiprows=1)
    fig, (top, bottom) = plt.subplots(2, 1, figsize=(5, 4.2), dpi=110, sharex=True)
    top.plot(wave["time"] * 1e6, wave["v(vtune)"] * 1e3, lw=0.6)
    top.set_ylabel("vtune (mV)")
    top.set_title(f"Lock from the preset state (make loop-full), schematic, {corner}", fontsize=9)
    top.grid(alpha=0.3)
    bottom.plot(offsets[:, 0] * 1e6, offsets[:, 1] * 1e12, marker=".", ms=3, lw=0.6)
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
    lock_transient(options.full, options.corner, HERE / "lock_transient.png")
    return 0


if __name__ == "__main__":
    sys.exit(main())
