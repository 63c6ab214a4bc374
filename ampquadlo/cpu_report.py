# ==============================================================================
# cpu_report.py   CPU of every bench run of a signoff run
# ==============================================================================

import pathlib
import re
import sys

from ampquadlo import spice

RUN = spice.ROOT / "build" / "signoff" / "ampquadlo" / "spec"
FIGURE = re.compile(r"^bench_cpu_s = ([-+0-9.eE]+)\s*$", re.MULTILINE)


def collect(run):
    """(bench, run folder, CPU seconds or None) for every run folder of a signoff run."""
    rows = []
    for folder in sorted(path for path in pathlib.Path(run).glob("*/*") if path.is_dir()):
        log = folder / "command.log"
        found = FIGURE.findall(log.read_text(errors="replace")) if log.is_file() else []
        rows.append((folder.parent.name, folder.name, float(found[-1]) if found else None))
    return rows


def main(argv=None):
    run = pathlib.Path((argv or sys.argv[1:] or [RUN])[0])
    rows = collect(run)
    if not rows:
        print(f"error: no bench runs under {run}", file=sys.stderr)
        return 1
    print("CPU of each bench run (s):")
    total = 0.0
    for bench, name, cpu in rows:
        print(f"  {bench:8s} {name:14s} " + ("not printed" if cpu is None else f"{cpu:8.0f}"))
        total += cpu or 0.0
    print(f"  total of the runs that printed it: {total:.0f} s")
    return 0


if __name__ == "__main__":
    sys.exit(main())
