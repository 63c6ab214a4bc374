#!/usr/bin/env python3
# ==============================================================================
# loop.py   loop model fit, and the closed loop on transistors
# ==============================================================================

import argparse
import concurrent.futures
import dataclasses
import functools
import json
import sys

import numpy as np

from ampquadlo.measurement import characterise, measure, pump, startstate, transistor
from ampquadlo.model import fit, loopgain, noise, plant
from ampquadlo.runs import bench, logicbench, shared, spice

FREF = bench.FREF
TARGET_BANDWIDTH = 2e6
ROWS = spice.spec_rows(spice.CONFIG)
LIMITS = {"bandwidth": (ROWS["bandwidth"]["min"] * 1e6, ROWS["bandwidth"]["max"] * 1e6),
          "margin": ROWS["phase_margin"]["min"]}
PHASE_ERROR = 300e-12
# CI's run starts above the lock point and make loop-full's below it, so that between them
# the detector is compared on both sides of its static offset
START_ABOVE = 15e-3
FREQUENCY_STEP = -20e-3
FULL_RUN = 1.2e-6
JUDGE_MARGIN = 8
FAR_SIDE_MARGIN = 4
SIGN_CYCLES = 4
# the whole run's own detector gain, from the cycles near the static offset
GAIN_SPAN = 60e-12
GAIN_POINTS = 3
# The run is sized from the model's lock with a quarter of the lock criterion's drift
# to spare. On the extracted core at fast the transistors still moved 2.02 ps a cycle
# where the model's lock at 2 ps had been judged (failure note 3.15).
JUDGE_DRIFT = 1.5e-12
# The whole run's length by count. In CI's run of commit 300c146 (44 cycles) the largest
# offset differences fell in cycles 13 to 19 and the largest vtune differences in cycles
# 4 to 22, the far side's largest offset in cycle 20 or 21, and the shares over the first
# 32 cycles read 6.06, 5.52 and 8.27 % at tt, slow and fast against 5.90, 5.51 and 7.94
# over all 44: a shorter run shrinks the excursion that the vtune share is taken of, so
# it reads no lower (failure note 7.13).
RUN_CYCLES = 32
# The held run for the start drift keeps the span that the row has been judged over.
DRIFT_CYCLES = 44
# the fit's lock vtune against the start record's
RECORD_TOLERANCE = 1e-3


# ------------------------------------------------------------------------------
# Model
# ------------------------------------------------------------------------------

def fitted(env):
    """The corner's fitted model, its bands and record: computed by whichever of the model
    and loop benches of one signoff run asks first at this corner, and read by the other
    (ampquadlo.runs.shared)."""
    def compute():
        parameters, bands, record = fit_corner(env)
        return {"parameters": dataclasses.asdict(parameters), "bands": list(bands),
                "record": record}

    result, here = shared.once(env.folder.parent.parent / "fits", f"loop_model_{env.corner}",
                               shared.digest(env), compute)
    parameters = plant.Parameters(**result["parameters"])
    parameters.check()
    print(f"fit_computed_here = {int(here)}")
    return parameters, [int(band) for band in result["bands"]], result["record"]


def fit_corner(env, targets=None):
    tuning = functools.partial(characterise.tuning, env)
    parameters, bands, record = fit.corner(env, tuning,
                                           functools.partial(pump.pump_currents, env),
                                           functools.partial(pump.detector_timing, env),
                                           functools.partial(pump.local_gains, env),
                                           targets)

    # The ac load is that of a QVCO that does not oscillate, so one settled run at the
    # lock point gives the load and the frequency, and the whole table and load curve
    # are moved by what it shows. The pump and preset fits keep the ac load.
    band = plant.search(parameters, FREF)
    guess = parameters.lock_vtune(band, bench.NDIV * FREF)
    if guess is None:
        raise ValueError(f"band {band} cannot reach {bench.NDIV * FREF / 1e9:.4f} GHz "
                         "in the model")
    settled = characterise.settled_run(env, band, round(guess, 4))
    load_ac = float(np.interp(settled.vtune, parameters.volts, parameters.cvar))
    load = settled.capacitance - parameters.c2
    shift = settled.frequency - parameters.frequency(band, settled.vtune)
    parameters.cvar = [c + load - load_ac for c in parameters.cvar]
    parameters.tune = (np.asarray(parameters.tune, float) + shift).tolist()
    parameters.check()
    record.update({"settled_band":              band,
                   "settled_vtune_v":           settled.vtune,
                   "settled_frequency_hz":      settled.frequency,
                   "settled_shift_mhz":         shift / 1e6,
                   "vtune_load_ac_pf":          load_ac * 1e12,
                   "vtune_load_oscillating_pf": load * 1e12,
                   "vtune_load_decay_pf":       (settled.tau / parameters.r - parameters.c2) * 1e12,
                   "settled_cpu_s":             settled.cpu})
    return parameters, bands, record


def loop_gain(parameters, bands):
    """Bandwidth furthest from 2 MHz and smallest phase margin over the sampled lock
    points, each with its point."""
    points = fit.lock_points(parameters, bands)
    crossings = [loopgain.crossover(point["icp"], point["kvco"], parameters.r, parameters.c1,
                                    point["c2"], parameters.frequency(point["band"],
                                                                      point["vtune"]) / fit.NDIV,
                                    parameters.t_div, parameters.lowpass)
                 for point in points]
    bandwidth, far, margin, low = loopgain.worst(crossings, TARGET_BANDWIDTH)
    return bandwidth, points[far], margin, points[low], crossings


def model(env):
    parameters, bands, record = fitted(env)
    path = env.folder / "model.json"
    parameters.save(path, "benches/loop.py model at this corner")

    # A cold start that never locks leaves the lock-time row without a figure, which
    # fails it, while the loop-gain figures still stand.
    try:
        lock_time, starts = logicbench.lock_time(env.folder, path)
    except logicbench.BenchError as error:
        print(f"error: {error}", file=sys.stderr)
        lock_time, starts = None, {}

    bandwidth, far, margin, low, crossings = loop_gain(parameters, bands)
    low_limit, high_limit = LIMITS["bandwidth"]
    for key, value in record.items():
        print(f"{key} = {value:.6g}")
    print(f"bands = {len(bands)}")
    print(f"lock_points = {len(crossings)}")
    print(f"bandwidth_min_mhz = {min(c.bandwidth for c in crossings) / 1e6:.4f}")
    print(f"bandwidth_max_mhz = {max(c.bandwidth for c in crossings) / 1e6:.4f}")
    print(f"worst_bandwidth_band = {far['band']}")
    print(f"worst_bandwidth_vtune = {far['vtune']:.3f}")
    print(f"worst_margin_band = {low['band']}")
    print(f"worst_margin_vtune = {low['vtune']:.3f}")
    gain = parameters.pump_gain(fit.MID)
    print(f"pump_gain_ua = {gain * 1e6:.2f}")
    print(f"pump_gain_ratio = {gain / np.interp(fit.MID, parameters.volts, parameters.i_up):.4f}")
    print(f"table_gain_ua = {parameters.table_gain(fit.MID) * 1e6:.2f}")
    print(f"model_static_offset_ps = {parameters.static_offset(fit.MID) * 1e12:.3f}")
    low_room = (min(c.bandwidth for c in crossings) - low_limit) / low_limit
    high_room = (high_limit - max(c.bandwidth for c in crossings)) / high_limit
    print(f"bandwidth_room_mhz = {min(bandwidth - low_limit, high_limit - bandwidth) / 1e6:.4f}")
    print(f"bandwidth_room_low_pct = {100 * low_room:.2f}")
    print(f"bandwidth_room_high_pct = {100 * high_room:.2f}")
    print(f"bandwidth_room_pct = {100 * min(low_room, high_room):.2f}")
    print(f"phase_margin_room_deg = {margin - LIMITS['margin']:.3f}")
    for name, start in starts.items():
        print(f"{name}_us = {start['lock_time_us']:.3f}")
    slot = logicbench.parameter("PresetCycles") / 83e6 * 1e6
    print(f"preset_slot_room_us = {slot - record['preset_settle_us']:.3f}")
    print(f"bandwidth_mhz = {bandwidth / 1e6:.4f}")
    print(f"phase_margin_deg = {margin:.3f}")
    print(f"cold_starts_finished = {int(lock_time is not None)}")
    if lock_time is not None:
        print(f"lock_time_us = {lock_time:.3f}")

    # the jitter row is held at typical only
    if env.corner == "tt":
        result = noise.jitter(env, lock_loop(parameters))
        noise.write_table(result, env.folder / "phase_noise.csv")
        for name, share in result.shares.items():
            print(f"jitter_{name}_ps = {share:.4f}")
        print(f"noise_cpu_s = {result.cpu:.1f}")
        print(f"jitter_ps = {result.total:.4f}")
    return 0


def lock_loop(parameters):
    """The loop at the lock point that the band search leaves it in at 81.25 MHz."""
    band = plant.search(parameters, FREF)
    vtune = parameters.lock_vtune(band, bench.NDIV * FREF)
    if vtune is None:
        raise ValueError(f"band {band} cannot reach {bench.NDIV * FREF / 1e9:.4f} GHz")
    volts = parameters.volts
    return noise.Loop(icp=parameters.pump_gain(vtune),
                      kvco=fit.slope(volts, parameters.tune[band], vtune),
                      r=parameters.r, c1=parameters.c1,
                      c2=parameters.c2 + float(np.interp(vtune, volts, parameters.cvar)),
                      fref=FREF, t_div=parameters.t_div, band=band, vtune=vtune,
                      t_reset=parameters.t_reset, icp_code=parameters.icp_code,
                      lowpass=parameters.lowpass)


# ------------------------------------------------------------------------------
# Closed loop on transistors
# ------------------------------------------------------------------------------

def compare(parameters, band, vtune, zero, offsets, started):
    """The model from the transistor run's first state, its QVCO started as long before as
    the transistors': vtune's largest difference as a share of the transistors'
    excursion, the largest edge offset difference as a share of the largest offset, and
    the model's trajectory."""
    state = plant.start_state(parameters, FREF, band, vtune[0], zero[0], offsets[0], started)
    model_vtune, model_offsets = plant.closed_loop(parameters, FREF, band, state, vtune.size)
    count = min(offsets.size, model_offsets.size)
    return (measure.agreement(vtune, model_vtune),
            measure.offset_share(offsets[:count], model_offsets[:count]),
            float(np.max(np.abs(model_offsets[:count] - offsets[:count]))),
            (model_offsets[:offsets.size], model_vtune))


def detector_gain(parameters, vtune, zero, offsets, centre):
    """The whole run's own PFD and pump gain, A, from the charge into the filter from one
    reference edge to the next, and the count of cycles it was fitted over."""
    volts = np.asarray(parameters.volts, float)
    shunt = parameters.c2 + np.interp(vtune[:-1], volts, parameters.cvar)
    charge = shunt * np.diff(vtune) + parameters.c1 * np.diff(zero)
    return measure.charge_slope(offsets[:charge.size], charge, centre, GAIN_SPAN, GAIN_POINTS)


def whole(env, band, state, cycles, nodes):
    run = transistor.closed(env, band, state, PHASE_ERROR, cycles, "closed",
                            "v(xtop.ip) v(xtop.in)", nodes=nodes)
    ref, div, vtune, zero = transistor.edges(env, run)
    ref = ref[ref <= run.t[-1] - 0.5 / FREF]
    offsets = measure.edge_offsets(ref, div)
    vtune, zero = vtune[:offsets.size], zero[:offsets.size]
    counts = transistor.qvco_counts(run, div)
    return run, ref, offsets, vtune, zero, counts


def trajectory(env, times, offsets, vtune, model):
    """The transistor run and the model, once a reference cycle, for the lock plot."""
    np.savetxt(env.folder / "trajectory.csv",
               np.column_stack([times - times[0], offsets, vtune, model[0], model[1]]),
               delimiter=",", header="time_s,offset_s,vtune_v,model_offset_s,model_vtune_v",
               comments="")


def lock_point(env):
    """The fitted model, the band that the loop is left in and the in-loop lock vtune.

    Every band that the search can keep over the reference range is swept, as in the
    model bench. Sweeping only the band nearest 81.25 MHz left its neighbour on a
    predicted curve at slow, where the search chose that neighbour and its settled run
    read 5.1 MHz off the table. The settled run's shift can still move the model's choice
    where two bands reach the target almost alike, so the loop stays in the band that
    was settled.
    """
    target = bench.NDIV * FREF
    parameters, bands, record = fitted(env)
    band = int(record["settled_band"])
    f_run, v_run = record["settled_frequency_hz"], record["settled_vtune_v"]
    vlock = v_run + (target - f_run) / fit.slope(parameters.volts, parameters.tune[band], v_run)
    print(f"search_band_after_shift = {plant.search(parameters, FREF)}")
    print(f"band = {band}")
    print(f"lock_vtune_v = {vlock:.5f}")
    print(f"model_lock_vtune_v = {parameters.lock_vtune(band, target):.5f}")
    print(f"lock_run_offset_mhz = {(f_run - target) / 1e6:.3f}")
    for key in ("settled_shift_mhz", "vtune_load_ac_pf", "vtune_load_oscillating_pf",
                "vtune_load_decay_pf", "settled_cpu_s"):
        print(f"{key} = {record[key]:.4f}")
    return parameters, band, vlock


def start(env):
    """The slow nodes' settled values for the start record, from a long held run at the
    in-loop lock point. Where the record already holds the corner for these cells, the
    run goes on from its end, so that each call settles the nodes further."""
    text = env.netlist.read_text()
    nodes = startstate.slow_nodes(text)
    try:
        band, vtune, held, before = startstate.load(env.corner, text)
        begin = startstate.ic_text(held, startstate.coupled(text))
    except ValueError as reason:
        print(f"start from the operating point: {reason}", file=sys.stderr)
        _, band, vlock = lock_point(env)
        vtune, begin, before = round(vlock, 4), "", 0.0
    means, frequency, tail, cpu = characterise.held_start(env, band, vtune, nodes, begin)
    entry = {"corner": env.corner, "band": band, "vtune_v": vtune,
             "held_s": before + characterise.START_HELD, "frequency_hz": round(frequency),
             "tail_drift_mhz": round(tail / 1e6, 5), "cpu_s": round(cpu, 1),
             "cells_sha256": startstate.digest(text),
             "nodes": {node: round(value, 6) for node, value in means.items()}}
    (env.folder / startstate.FILE).write_text(json.dumps(entry, indent=1) + "\n")
    print(f"start_held_before_us = {before * 1e6:.2f}")
    print(f"start_nodes = {len(nodes)}")
    print(f"start_tail_drift_mhz = {tail / 1e6:.4f}")
    print(f"start_cpu_s = {cpu:.1f}")
    return 0


def loop(env, full, shift=0.0):
    # The whole run starts from the start record's band and in-loop lock vtune, so that it
    # runs beside the fit, which must then find the same lock point.
    text = env.netlist.read_text()
    band, vrecord, recorded, held = startstate.load(env.corner, text)
    joined = startstate.coupled(text)
    nodes = startstate.ic_text(recorded, joined, name=startstate.top_name)
    cycles = int(round(FULL_RUN * FREF)) if full else RUN_CYCLES
    begin = vrecord + (FREQUENCY_STEP if full else START_ABOVE)

    with concurrent.futures.ThreadPoolExecutor(4) as pool:
        fitting = pool.submit(lock_point, env)
        state = transistor.preset(env, band, begin, PHASE_ERROR,
                                  shift=shift / (bench.NDIV * FREF), nodes=nodes)
        span = transistor.closed_span(state, PHASE_ERROR, max(cycles, DRIFT_CYCLES))
        closed = pool.submit(whole, env, band, state, cycles, nodes)
        drift = pool.submit(characterise.start_drift, env, band, vrecord,
                            startstate.ic_text(recorded, joined), span)
        parameters, fitted_band, vlock = fitting.result()

        print(f"start_record_vtune_offset_mv = {(vrecord - vlock) * 1e3:.2f}")
        print(f"start_record_held_us = {held * 1e6:.2f}")
        print(f"release_shift_qvco_periods = {shift:.3f}")
        print(f"release_ns = {state.release * 1e9:.4f}")
        print(f"release_margin_ps = {state.margin * 1e12:.1f}")
        print(f"start_vtune_offset_mv = {(state.vtune - vlock) * 1e3:.2f}")
        print(f"phase_runs = {state.runs}")
        print(f"phase_runs_cpu_s = {state.cpu:.1f}")
        if fitted_band != band or abs(vrecord - vlock) > RECORD_TOLERANCE:
            raise ValueError(f"the start record holds band {band} at {vrecord:.4f} V at "
                             f"{env.corner}, the fit finds band {fitted_band} at {vlock:.4f} V; "
                             "run make loop-start")

        # The model says how long the transistors must run before lock can be judged.
        # Where the whole run stops short of that, lock is judged on the settling run, and
        # the whole run must still reach past the far side's largest offset.
        probe = plant.start_state(parameters, FREF, band, state.vtune, state.zero, PHASE_ERROR)
        _, model_offsets = plant.closed_loop(parameters, FREF, band, probe, 200)
        needed = measure.first_lock(model_offsets, drift=JUDGE_DRIFT)
        far_side = int(np.argmin(model_offsets)) + FAR_SIDE_MARGIN
        print(f"model_lock_cycles = {needed if needed is not None else -1}")
        print(f"model_far_side_cycle = {far_side - FAR_SIDE_MARGIN}")
        print(f"run_cycles = {cycles}")
        if needed is None:
            raise ValueError("the model does not lock from the preset state in 200 cycles")
        if cycles < far_side:
            raise ValueError(f"the whole run's {cycles} cycles stop short of the {far_side} "
                             "that reach past the far side's largest offset")
        judged_whole = full or cycles >= needed + JUDGE_MARGIN
        points = [(v, parameters.frequency(band, v)) for v in (vlock - 0.1, vlock, vlock + 0.1)]
        cvar = float(np.interp(vlock, parameters.volts, parameters.cvar))
        settling = None if judged_whole else pool.submit(
            transistor.settle, env, points, cvar, state.vtune, state.ref_delay, PHASE_ERROR,
            needed / FREF + 0.3e-6)

        run, ref, offsets, vtune, zero, counts = closed.result()
        drift_times, drift_found, drift_cpu = drift.result()
        settled = settling.result() if settling else None

    # The start from the settled nodes leaves the drift as it was (failure notes, 3.21),
    # so the model carries the held run's frequency against its table, and the figure
    # without it is printed beside.
    drift_offsets = drift_found - drift_found[0]
    bare = compare(parameters, band, vtune, zero, offsets, run.first_ref)
    parameters.drift_time = drift_times.tolist()
    parameters.drift_frequency = (drift_found - parameters.frequency(band, vrecord)).tolist()
    parameters.check()
    share_vtune, share_offset, offset_error, model = compare(parameters, band, vtune, zero,
                                                             offsets, run.first_ref)
    trajectory(env, ref[:offsets.size], offsets, vtune, model)
    count_ok = all(count == bench.NDIV for count in counts)
    sign_ok = bool(vtune[SIGN_CYCLES] > vtune[0]
                   and abs(offsets[SIGN_CYCLES]) < abs(offsets[0]))
    centre = parameters.static_offset(vlock)
    gain, gain_cycles = detector_gain(parameters, vtune, zero, offsets, centre)
    print(f"start_drift_mhz = {np.max(np.abs(drift_offsets)) / 1e6:.4f}")
    print(f"start_drift_end_mhz = {drift_offsets[-1] / 1e6:.4f}")
    print(f"drift_against_table_first_mhz = {parameters.drift_frequency[0] / 1e6:.4f}")
    print(f"drift_cpu_s = {drift_cpu:.1f}")
    print(f"offset_first_ps = {offsets[0] * 1e12:.2f}")
    print(f"offset_min_ps = {np.min(offsets) * 1e12:.2f}")
    print(f"model_offset_min_ps = {np.min(model[0]) * 1e12:.2f}")
    print(f"vtune_excursion_mv = {np.ptp(vtune) * 1e3:.3f}")
    print(f"model_offset_error_ps = {offset_error * 1e12:.2f}")
    print(f"detector_gain_ua = {gain * 1e6:.2f}")
    print(f"detector_gain_cycles = {gain_cycles}")
    print(f"model_detector_gain_ua = {parameters.pump_gain(vlock) * 1e6:.2f}")
    print(f"model_table_gain_ua = {parameters.table_gain(vlock) * 1e6:.2f}")
    print(f"count_ok = {int(count_ok)}")
    print(f"sign_ok = {int(sign_ok)}")
    print(f"cpu_s = {run.cpu:.1f}")
    print(f"agreement_vtune_pct = {share_vtune:.2f}")
    print(f"agreement_offset_pct = {share_offset:.2f}")
    print(f"agreement_no_drift_vtune_pct = {bare[0]:.2f}")
    print(f"agreement_no_drift_offset_pct = {bare[1]:.2f}")
    print(f"agreement_no_drift_pct = {max(bare[0], bare[1]):.2f}")
    print(f"agreement_pct = {max(share_vtune, share_offset):.2f}")
    if judged_whole:
        lock = measure.lock_state(offsets, float(run.wave["v(vtune)"][-1]))
        print(f"lock_judged_whole = 1")
        print(f"offset_ps = {lock.offset * 1e12:.3f}")
        print(f"offset_peak_ps = {lock.offset_peak * 1e12:.3f}")
        print(f"drift_ps = {lock.drift * 1e12:.4f}")
        print(f"vtune_v = {lock.vtune:.5f}")
        locked = lock.locked
    else:
        settle, _, settle_cpu = settled
        print(f"lock_judged_whole = 0")
        print(f"settle_offset_ps = {settle.offset * 1e12:.3f}")
        print(f"settle_drift_ps = {settle.drift * 1e12:.4f}")
        print(f"settle_vtune_v = {settle.vtune:.5f}")
        print(f"settle_cpu_s = {settle_cpu:.1f}")
        locked = settle.locked
    print(f"locked = {int(locked and count_ok and sign_ok)}")
    return 0


def main():
    parser = argparse.ArgumentParser(description="Loop model fit, and the closed loop.")
    parser.add_argument("mode", choices=("model", "loop"))
    parser.add_argument("--start", action="store_true",
                        help="record the QVCO's settled slow nodes from a long held run")
    parser.add_argument("--full", action="store_true",
                        help="the whole transistor loop for 1.2 us from 20 mV below lock")
    parser.add_argument("--release-shift", type=float, default=0.0, metavar="PERIODS",
                        help="move the timing run's divider release by this many QVCO "
                             "periods at the lock frequency")
    options = parser.parse_args()
    env = bench.environment()
    if options.mode == "model":
        return model(env)
    if options.start:
        return start(env)
    return loop(env, options.full, options.release_shift)


if __name__ == "__main__":
    bench.run(main)
