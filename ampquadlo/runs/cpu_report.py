# ==============================================================================
# cpu_report.py   CPU of every bench run of the signoff runs
# ==============================================================================

import pathlib
import re
import sys
import tomllib

from ampquadlo.runs import spice

CONFIGS = spice.ROOT / "signoff"
BUILD = spice.ROOT / "build" / "signoff"
FIGURE = re.compile(r"^bench_cpu_s = ([-+0-9.eE]+)\s*$", re.MULTILINE)


def configurations(folder):
    """Name of every signoff configuration in folder, the limits files left out."""
    names = []
    for path in sorted(pathlib.Path(folder).glob("*.toml")):
        if path.name.endswith(".limits.toml"):
            continue
        with open(path, "rb") as file:
            names.append(tomllib.load(file).get("name", path.stem))
    return names


def collect(run):
    """(bench, run folder, CPU seconds or None) for every run folder of a signoff run."""
    rows = []
    for folder in sorted(path for path in pathlib.Path(run).glob("*/*") if path.is_dir()):
        log = folder / "command.log"
        found = FIGURE.findall(log.read_text(errors="replace")) if log.is_file() else []
        rows.append((folder.parent.name, folder.name, float(found[-1]) if found else None))
    return rows


def report(name, rows):
    print(f"CPU of each bench run of {name} (s):")
    totals = {}
    for bench, run, cpu in rows:
        print(f"  {bench:8s} {run:14s} " + ("not printed" if cpu is None else f"{cpu:8.0f}"))
        totals[bench] = totals.get(bench, 0.0) + (cpu or 0.0)
    for bench, total in totals.items():
        print(f"  {bench:8s} {'all runs':14s} {total:8.0f}")
    print(f"  total of the runs that printed it: {sum(totals.values()):.0f} s")


def main(argv=None):
    argv = sys.argv[1:] if argv is None else argv
    if argv:
        runs = {path: pathlib.Path(path) for path in argv}
    else:
        runs = {name: BUILD / name / "spec" for name in configurations(CONFIGS)}
        if not runs:
            print(f"error: no configuration in {CONFIGS}", file=sys.stderr)
            return 1

    status = 0
    for name, run in runs.items():
        rows = collect(run)
        if not rows:
            print(f"error: no bench runs of {name} under {run}", file=sys.stderr)
            status = 1
            continue
        report(name, rows)
    return status


if __name__ == "__main__":
    sys.exit(main())
