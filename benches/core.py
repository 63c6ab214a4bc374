#!/usr/bin/env python3
# ==============================================================================
# core.py   I/Q error of the QVCO core alone, trim held
# ==============================================================================

import dataclasses

import iq
from ampquadlo.measurement import measure, trim
from ampquadlo.runs import bench

# blocks around the core that this configuration does not hold as cells
OUTSIDE = ("bias", "coil", "lo_buffer", "loop_filter")

# both tanks loaded alike: LO buffers and mixer loads, no divider and no monitor
LOADS = {"monitor": False, "divider": False}

# The start of the oscillation lifts vtune by some 25 mV, which decays through the
# filter's zero resistor in about 15 ns and moves the error with it. At tt on the
# schematic the error read 0.177, 0.291, 0.300 and 0.307 deg at 40, 100, 120 and 150 ns,
# so the run is 120 ns long and its last two windows must agree within 0.02 deg.
STOP = 120e-9
SETTLED = 0.02

# At the probes' 24 points a cycle the error of a 20-cycle window scatters by 0.015 deg
# at fast, which blurs the settling check, so the record run takes 64.
POINTS = 64


def main():
    env = dataclasses.replace(bench.environment(), outside=OUTSIDE)
    band, tried = iq.choose_band(env, "probe", **LOADS)
    t, vi, vq, cpu = iq.held_run(env, band, "core", stop=STOP, code=iq.TRIM_MID,
                                 points=POINTS, **LOADS)
    error, drift = trim.settled_error(t, vi, vq, iq.CYCLES, SETTLED)
    f = measure.frequency(t, vi, 0.0, t_start=STOP - iq.CYCLES / iq.F_LO)

    print(f"band = {band}")
    print(f"f_ghz = {f / 1e9:.5f}")
    print(f"iq_error_signed_deg = {error:.4f}")
    print(f"iq_drift_deg = {drift:.4f}")
    print(f"cpu_s = {cpu:.1f}")
    print(f"probe_cpu_s = {sum(run['cpu'] for run in tried.values()):.1f}")
    print(f"iq_error_deg = {abs(error):.4f}")
    return 0


if __name__ == "__main__":
    bench.run(main)
