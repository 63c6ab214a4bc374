# ==============================================================================
# bench.py   shared parts of the command benches
# ==============================================================================

import dataclasses
import os
import pathlib
import resource
import sys

from ampquadlo.runs import spice

FREF = 81.25e6
NDIV = 32

# The trapezoidal rule slows a simulated LC oscillator by about (w h)^2 / 12, 2.5 MHz
# more at this step than at 7 ps (driven tuning runs at tt, band 4, vtune 0.45 V), so
# every QVCO run whose frequency the model takes or is compared with uses this one step,
# 40 points of a 2.6 GHz cycle.
QVCO_STEP = 1 / (40 * NDIV * FREF)

# The capacitor corners move the bands by about two steps, so a search by probe starts
# from the band that held 2.6 GHz at 0.45 V at each process on the schematic.
BAND_GUESS = {"tt": 4, "ss": 5, "ff": 2}
BAND_STEP = 48e6


@dataclasses.dataclass(frozen=True)
class Environment:
    header:  pathlib.Path
    netlist: pathlib.Path
    folder:  pathlib.Path
    corner:  str
    vdd:     float
    # blocks that the configuration does not hand over, from their schematics
    outside: tuple = ()


def environment():
    """The corner that signoff hands a command bench. A missing variable is an error."""
    missing = [name for name in ("SIGNOFF_HEADER", "SIGNOFF_NETLIST", "SIGNOFF_DIR",
                                 "SIGNOFF_CORNER", "SIGNOFF_VDD") if not os.environ.get(name)]
    if missing:
        raise SystemExit(f"error: {', '.join(missing)} not set; run through "
                         "'signoff sim signoff/ampquadlo.toml BENCH --corner tt'")
    found = Environment(header=pathlib.Path(os.environ["SIGNOFF_HEADER"]),
                        netlist=pathlib.Path(os.environ["SIGNOFF_NETLIST"]),
                        folder=pathlib.Path(os.environ["SIGNOFF_DIR"]),
                        corner=os.environ["SIGNOFF_CORNER"],
                        vdd=float(os.environ["SIGNOFF_VDD"]))
    for path in (found.header, found.netlist):
        if not path.is_file():
            raise SystemExit(f"error: {path} does not exist")
    return found


def head(env, title, top=False):
    """Title, corner (with the kit's standard cells) and cells; the top level when asked."""
    lines = [title,
             f".include {env.header}",
             f".include {env.netlist}"]
    lines += [f".include {spice.ROOT / 'circuits' / f'{block}.spice'}" for block in env.outside]
    if top:
        lines.append(f".include {spice.ROOT / 'circuits' / 'ampquadlo.spice'}")
    return "\n".join(lines) + "\n"


def reference(delay, node="ref", period=1 / FREF):
    """The reference as every bench feeds it: 50 ohm, 100 ps edges, two kit inverters."""
    high = period / 2 - 100e-12
    return "\n".join([
        f"Vrefsrc  refsrc  0  pulse(0 {{vdd}} {delay:.6g} 100p 100p {high:.6g} {period:.6g})",
        "Rrefsrc  refsrc  refpad  50",
        "Xrefinv1 refmid  refpad  vdd  0  sg13g2_inv_1",
        f"Xrefinv2 {node}  refmid  vdd  0  sg13g2_inv_1",
        "",
    ])


def reference_edges(rises, node="ref", period=1 / FREF):
    """The reference with its rising edges at the given times (a phase-stepped source),
    through the same 50 ohm and two kit inverters as reference()."""
    high = period / 2 - 100e-12
    points = ["0 0"]
    for rise in rises:
        points.append(f"{rise:.6e} 0 {rise + 100e-12:.6e} {{vdd}} "
                      f"{rise + 100e-12 + high:.6e} {{vdd}} {rise + 200e-12 + high:.6e} 0")
    return "\n".join([
        f"Vrefsrc  refsrc  0  pwl({' '.join(points)})",
        "Rrefsrc  refsrc  refpad  50",
        "Xrefinv1 refmid  refpad  vdd  0  sg13g2_inv_1",
        f"Xrefinv2 {node}  refmid  vdd  0  sg13g2_inv_1",
        "",
    ])


def level(bit, vdd="vdd"):
    return vdd if bit else "0"


def run(main):
    """Run a bench's main(); a failed simulation or measure exits non-zero with its reason.
    The bench's own CPU and that of every ngspice run it waited for is printed last."""
    try:
        status = main()
    except (spice.SimulationError, ValueError) as error:
        print(f"error: {error}", file=sys.stderr)
        sys.exit(1)
    print(f"bench_cpu_s = {cpu_seconds():.1f}")
    sys.exit(status)


def cpu_seconds():
    usage = [resource.getrusage(who) for who in (resource.RUSAGE_SELF, resource.RUSAGE_CHILDREN)]
    return sum(item.ru_utime + item.ru_stime for item in usage)


def band_guess():
    """First band that a search by probe tries at this corner's process."""
    return BAND_GUESS.get(os.environ.get("SIGNOFF_PROCESS", "tt"), 4)
