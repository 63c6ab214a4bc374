#!/usr/bin/env python3
# ==============================================================================
# run_flow.py   control logic through the stock ORFS flow
# ==============================================================================

import argparse
import os
import pathlib
import shlex
import shutil
import subprocess
import sys

ROOT = pathlib.Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))

from ampquadlo.runs import comparator_delay, flow  # noqa: E402

WORK = ROOT / "build" / "flow"
DESIGN = "ampquadlo_ctrl"
PLATFORM = "ihp-sg13g2"


def folders(work=WORK):
    tail = pathlib.Path(PLATFORM) / DESIGN / "base"
    return {name: work / name / tail for name in ("results", "reports", "logs")}


def clock_environment():
    record = flow.read_record()
    return {
        "REF_PERIOD_NS": f"{flow.reference_period_ns():.4f}",
        "DIV_PERIOD_NS": f"{flow.divider_period_ns(record):.4f}",
    }


def delay_environment(path=comparator_delay.RECORD):
    """The comparators' input delays as the constraint file reads them."""
    try:
        record = comparator_delay.read(path)
        changed = comparator_delay.stale(record)
    except (comparator_delay.DelayError, OSError) as error:
        raise flow.FlowError(str(error)) from error
    if changed:
        raise flow.FlowError(f"{', '.join(changed)} changed since {path} was written; "
                             "run make comparator-delay")
    return {"COMPARATOR_DELAYS": comparator_delay.sdc_list(record)}


def make(*targets):
    """The ORFS command and its environment."""
    flow_home = os.environ.get("FLOW_HOME")
    if not flow_home:
        raise flow.FlowError("FLOW_HOME is not set")
    command = ["make", "-f", f"{flow_home}/Makefile",
               f"DESIGN_CONFIG={ROOT / 'flow' / 'config.mk'}", f"WORK_HOME={WORK}", *targets]
    return command, dict(os.environ, PROJECT_ROOT=str(ROOT), **clock_environment(),
                         **delay_environment())


def variable(name):
    """A setting as the flow sees it, from config.mk and the platform."""
    command, environment = make(f"print-{name}")
    done = subprocess.run(command, env=environment, cwd=ROOT, capture_output=True, text=True)
    found = [line.split(":", 1)[1].strip() for line in done.stdout.splitlines()
             if line.startswith(f"{name}:")]
    if done.returncode != 0 or len(found) != 1 or not found[0]:
        raise flow.FlowError(f"the flow gives no {name}: {done.stderr.strip()[-300:]}")
    return found[0]


def main():
    parser = argparse.ArgumentParser()
    parser.add_argument("--keep", action="store_true", help="continue a previous run")
    args = parser.parse_args()

    try:
        command, environment = make("finish")
    except flow.FlowError as error:
        print(f"error: {error}", file=sys.stderr)
        return 1
    if not args.keep and WORK.exists():
        shutil.rmtree(WORK)

    settings = {name: environment[name] for name in ("REF_PERIOD_NS", "DIV_PERIOD_NS",
                                                     "COMPARATOR_DELAYS")}
    print(" ".join(f"{key}={shlex.quote(value)}" for key, value in settings.items()),
          " ".join(command), flush=True)
    WORK.mkdir(parents=True, exist_ok=True)
    done = subprocess.run(command, cwd=WORK, env=environment)
    if done.returncode != 0:
        print(f"error: the flow stopped with status {done.returncode}", file=sys.stderr)
        return 1

    results = folders()["results"]
    for name in ("6_final.gds", "6_final.odb", "6_final.v", "6_final.spef"):
        if not (results / name).is_file():
            print(f"error: the flow left no {results / name}", file=sys.stderr)
            return 1
    print(f"results in {results}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
