#!/usr/bin/env python3
# ==============================================================================
# flow.py   routed control logic: route, timing and power
# ==============================================================================

import json
import os
import pathlib
import subprocess
import sys
import time

ROOT = pathlib.Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT / "flow"))

import run_flow  # noqa: E402
from ampquadlo.runs import bench, flow  # noqa: E402


def sta(folder, libs, results, check, clocks):
    folder.mkdir(parents=True, exist_ok=True)
    environment = dict(os.environ, STA_LIB=libs, STA_NETLIST=str(results / "6_final.v"),
                       STA_SPEF=str(results / "6_final.spef"),
                       STA_SDC=str(ROOT / "flow" / "constraint.sdc"),
                       STA_OUT=str(folder), STA_CHECK=check,
                       **run_flow.delay_environment(), **clocks)
    with (folder / "sta.log").open("w") as log:
        done = subprocess.run(["sta", "-no_init", "-exit", str(ROOT / "flow" / "sta.tcl")],
                              env=environment, stdout=log, stderr=subprocess.STDOUT)
    if done.returncode != 0:
        raise flow.FlowError(f"sta stopped with status {done.returncode}; see {folder / 'sta.log'}")
    errors = [line for line in (folder / "sta.log").read_text().splitlines() if line.startswith("Error")]
    if errors:
        raise flow.FlowError(f"{folder / 'sta.log'}: {errors[0]}")


def main():
    folder = pathlib.Path(os.environ.get("SIGNOFF_DIR", ROOT / "build" / "flow_bench"))
    folder.mkdir(parents=True, exist_ok=True)
    start = time.monotonic()

    try:
        with (folder / "flow.log").open("w") as log:
            done = subprocess.run([sys.executable, str(ROOT / "flow" / "run_flow.py")],
                                  stdout=log, stderr=subprocess.STDOUT)
        if done.returncode != 0:
            raise flow.FlowError(f"the flow failed; see {folder / 'flow.log'}")
        wall = time.monotonic() - start
        places = run_flow.folders()
        results = places["results"]

        figures = {"route_violations": flow.route_violations(places["logs"] / "5_2_route.log")}

        # timing: one corner loaded at a time, with the flow's margins on the clocks
        clocks = run_flow.clock_environment()
        for corner in ("slow", "fast"):
            work = folder / "sta" / corner
            sta(work, run_flow.variable(f"{corner.upper()}_LIB_FILES"), results, "timing", clocks)
            for report in ("check_setup.rpt", "electrical.rpt"):
                problems = flow.listed_problems(work / report)
                if problems:
                    raise flow.FlowError(f"{report} at {corner}: {problems[0]}")
            figures[f"setup_slack_{corner}_ns"] = flow.worst_slack(work / "setup.rpt")
            figures[f"hold_slack_{corner}_ns"] = flow.worst_slack(work / "hold.rpt")

        # Power is read at typical with both clocks at the top reference frequency, as at lock.
        lock_period = f"{flow.reference_period_ns(margin=0.0):.4f}"
        work = folder / "sta" / "power"
        sta(work, run_flow.variable("TYP_LIB_FILES"), results, "power",
            {"REF_PERIOD_NS": lock_period, "DIV_PERIOD_NS": lock_period})
        figures["power_mw"] = flow.power_mw(work / "power.rpt")

        size = flow.design_size(places["logs"] / "6_report.json", "finish")
    except (flow.FlowError, OSError, subprocess.SubprocessError) as error:
        print(f"error: {error}", file=sys.stderr)
        return 1

    seconds = bench.cpu_seconds()
    print(f"flow bench CPU {seconds:.1f} s, wall {time.monotonic() - start:.1f} s", file=sys.stderr)
    settings = dict(clocks, **run_flow.delay_environment())
    (folder / "clocks.json").write_text(json.dumps(settings, indent=2) + "\n")

    shown = {"bench_cpu_s": f"{seconds:.1f}", "flow_wall_s": f"{wall:.1f}",
             "cells": size["cells"], "area_um2": f"{size['area_um2']:.1f}"}
    shown.update({name: value if isinstance(value, int) else f"{value:.4f}"
                  for name, value in figures.items()})
    for name, value in shown.items():
        print(f"{name} = {value}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
