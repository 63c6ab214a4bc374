#!/usr/bin/env python3
# ==============================================================================
# phase_noise.py   output phase noise by source at tt
# ==============================================================================

import argparse
import pathlib

import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt

from ampquadlo.model import noise
from ampquadlo.runs import bench, spice

HERE = pathlib.Path(__file__).resolve().parent
TABLE = spice.ROOT / "build" / "signoff" / "ampquadlo" / "spec" / "model" / "tt" / "phase_noise.csv"
COLOURS = {"reference": "tab:blue", "pump": "tab:orange", "filter": "tab:green",
           "divider": "tab:purple", "qvco": "tab:red", "bias": "tab:brown", "total": "black"}
LABELS = {"qvco": "QVCO (ISF)", "bias": "varactor bias"}


def main():
    parser = argparse.ArgumentParser()
    parser.add_argument("--table", type=pathlib.Path, default=TABLE)
    parser.add_argument("--run", default="model bench, tt")
    parser.add_argument("--fref", type=float, default=bench.FREF)
    parser.add_argument("--out", type=pathlib.Path, default=HERE / "phase_noise.png")
    args = parser.parse_args()

    try:
        f, columns = noise.read_table(args.table)
    except ValueError as error:
        raise SystemExit(f"error: {error}")
    f0 = noise.NDIV * args.fref

    fig, axis = plt.subplots(figsize=(5.2, 3.8), dpi=110)
    for name, colour in COLOURS.items():
        jitter = noise.rms_jitter(f, columns[name], f0) * 1e12
        axis.semilogx(f, noise.single_sideband(columns[name]), color=colour,
                      lw=1.4 if name == "total" else 0.9, label=f"{LABELS.get(name, name)}  {jitter:.3f} ps")
    axis.semilogx(f, noise.single_sideband(columns["free_running"]), color="tab:red", ls="--",
                  lw=0.8, label="QVCO free-running")
    axis.set_xlim(f[0], f[-1])
    axis.set_xlabel(f"offset from {f0 / 1e9:.3f} GHz (Hz)")
    axis.set_ylabel("L(f) (dBc/Hz)")
    axis.set_title(f"Output phase noise by source ({args.run})\n"
                   "model estimate from ISF and .noise, extracted core", fontsize=8)
    axis.legend(fontsize=6, loc="lower left")
    axis.grid(alpha=0.3, which="both", lw=0.4)
    fig.tight_layout()
    fig.savefig(args.out)


if __name__ == "__main__":
    main()
