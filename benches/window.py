#!/usr/bin/env python3
# ==============================================================================
# window.py   window comparators' trip points, offsets and clock-to-output
# ==============================================================================

import os

from ampquadlo.measurement import characterise
from ampquadlo.runs import bench


def main():
    env = bench.environment()
    trips = characterise.comparator_trips(env)
    seed = os.environ.get("SIGNOFF_SEED")
    if seed:
        print(f"seed = {int(seed)}")
    for side, trip in trips.items():
        print(f"tap_{side}_v = {trip.tap:.5f}")
        print(f"trip_{side}_v = {trip.trip:.5f}")
        print(f"offset_{side}_mv = {(trip.trip - trip.tap) * 1e3:.3f}")
        print(f"delay_{side}_ns = {trip.delay * 1e9:.3f}")
    return 0


if __name__ == "__main__":
    bench.run(main)
