#!/usr/bin/env python3
# ==============================================================================
# logic.py   control logic reset test and cocotb cases
# ==============================================================================

import resource
import subprocess
import sys

from ampquadlo.runs.logicbench import BenchError, check_inputs, cocotb_cases, reset_test


def main():
    try:
        folder = check_inputs()
        unknown = reset_test(folder)
        cases, unlisted = cocotb_cases(folder)
    except (BenchError, subprocess.SubprocessError, OSError) as error:
        print(f"error: {error}", file=sys.stderr)
        return 1

    cpu = resource.getrusage(resource.RUSAGE_SELF), resource.getrusage(resource.RUSAGE_CHILDREN)
    seconds = sum(usage.ru_utime + usage.ru_stime for usage in cpu)
    print(f"logic bench CPU {seconds:.1f} s", file=sys.stderr)

    print(f"bench_cpu_s = {seconds:.1f}")
    print(f"cases = {cases}")
    print(f"unlisted_failures = {unlisted}")
    print(f"reset_unknown_outputs = {unknown}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
