# ==============================================================================
# block.py   run one block bench at one corner by hand
# ==============================================================================

import argparse
import pathlib
import sys

from ampquadlo.runs import spice


def prepare(folder, corner):
    """Write the corner's header and the kit's cell include beside the deck, which
    reaches both by relative names."""
    folder = pathlib.Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    (folder / "corner.spice").write_text(spice.corner_header(corner))
    (folder / "stdcells.spice").write_text(f'.include "{spice.stdcells()}"\n')


def main(argv=None):
    parser = argparse.ArgumentParser(description="Run a block bench deck at one corner.")
    parser.add_argument("deck", type=pathlib.Path)
    parser.add_argument("--corner", default="tt")
    parser.add_argument("--out", type=pathlib.Path, default=None)
    options = parser.parse_args(argv)

    text = options.deck.read_text()
    folder = options.out or spice.ROOT / "build" / "blocks" / options.deck.stem / options.corner
    try:
        prepare(folder, options.corner)
        log, cpu = spice.run_timed(text, folder, name=options.deck.stem)
    except spice.SimulationError as error:
        print(f"error: {error}", file=sys.stderr)
        return 1
    for name, value in spice.figures(log).items():
        print(f"{name} = {value:.6g}")
    print(f"cpu_s = {cpu:.1f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
