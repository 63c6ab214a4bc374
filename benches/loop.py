#!/usr/bin/env python3
# ==============================================================================
# loop.py   loop model fit, and the closed loop on transistors
# ==============================================================================

import argparse
import concurrent.futures
import functools
import sys

import numpy as np

from ampquadlo.measurement import characterise, measure, pump, transistor
from ampquadlo.model import fit, loopgain, noise, plant
from ampquadlo.runs import bench, logicbench

FREF = bench.FREF
TARGET_BANDWIDTH = 2e6
LIMITS = {"bandwidth": (1.4e6, 2.6e6), "margin": 50.0}
PHASE_ERROR = 300e-12
FREQUENCY_STEP = -20e-3
FULL_RUN = 1.2e-6
JUDGE_MARGIN = 8
# The run is sized from the model's lock with a quarter of the lock criterion's drift
# to spare. On the extracted core at fast the transistors still moved 2.02 ps a cycle
# where the model's lock at 2 ps had been judged (failure note 3.15).
JUDGE_DRIFT = 1.5e-12
CHECK_CYCLES = 10
DRIFT_MARGIN = 15e-9
CPU_LIMIT = 30 * 60
# The phase runs' CPU a nanosecond, which is mostly the QVCO's start-up, understated
# the whole runs' by 19 and 38 % at tt and slow in CI's run of commit 7b3c5d7; with
# the timing run counted in (commit 029dd6f) make loop-full at tt was predicted at
# 6251 s and took 4391 s
RATE_MARGIN = 1.4


# ------------------------------------------------------------------------------
# Model
# ------------------------------------------------------------------------------

def fitted(env, targets=None):
    tuning = functools.partial(characterise.tuning, env)
    parameters, bands, record = fit.corner(env, tuning,
                                           functools.partial(pump.pump_currents, env),
                                           functools.partial(pump.detector_timing, env),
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
                                    parameters.t_div)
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
    print(f"model_static_offset_ps = {parameters.static_offset(fit.MID) * 1e12:.3f}")
    print(f"bandwidth_room_mhz = {min(bandwidth - low_limit, high_limit - bandwidth) / 1e6:.4f}")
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
                      t_reset=parameters.t_reset, icp_code=parameters.icp_code)


# ------------------------------------------------------------------------------
# Closed loop on transistors
# ------------------------------------------------------------------------------

def compare(parameters, band, vtune, zero, offsets, started):
    """The model from the transistor run's first state, its QVCO started as long before as
    the transistors': the largest vtune difference as a share of the transistors'
    excursion, and the largest edge offset difference."""
    state = plant.start_state(parameters, FREF, band, vtune[0], zero[0], offsets[0], started)
    model_vtune, model_offsets = plant.closed_loop(parameters, FREF, band, state, vtune.size)
    count = min(offsets.size, model_offsets.size)
    return (measure.agreement(vtune, model_vtune),
            float(np.max(np.abs(model_offsets[:count] - offsets[:count]))),
            (model_offsets[:offsets.size], model_vtune))


def held_drift(pool, env, band, vlock, state, cycles):
    """The held run for the QVCO's start-up drift, started as the transistor decks start
    and as long as their closed run of cycles, submitted to run beside it."""
    _, stop = transistor.closed_span(state, PHASE_ERROR, cycles)
    return pool.submit(characterise.startup_drift, env, band, round(vlock, 4),
                       stop + DRIFT_MARGIN)


def with_drift(parameters, drift):
    """The model with the QVCO's start-up drift of a held run, and the run's record."""
    times, offsets, cpu = drift
    parameters.drift_time = times.tolist()
    parameters.drift_frequency = offsets.tolist()
    parameters.check()
    print(f"drift_at_first_edge_mhz = {offsets[0] / 1e6:.4f}")
    print(f"drift_at_end_mhz = {offsets[-1] / 1e6:.4f}")
    print(f"drift_cpu_s = {cpu:.1f}")
    return parameters


def whole(env, parameters, band, state, cycles, vlock):
    with concurrent.futures.ThreadPoolExecutor(2) as pool:
        drift = held_drift(pool, env, band, vlock, state, cycles)
        run = transistor.closed(env, band, state, PHASE_ERROR, cycles, "closed")
        parameters = with_drift(parameters, drift.result())
    ref, div, vtune, zero = transistor.edges(env, run)
    ref = ref[ref <= run.t[-1] - 0.5 / FREF]
    offsets = measure.edge_offsets(ref, div)
    vtune, zero = vtune[:offsets.size], zero[:offsets.size]
    lock = measure.lock_state(offsets, float(run.wave["v(vtune)"][-1]))
    share, offset_error, model = compare(parameters, band, vtune, zero, offsets,
                                         run.first_ref)
    trajectory(env, ref[:offsets.size], offsets, vtune, model)
    return lock, offsets, share, offset_error, run.cpu


def trajectory(env, times, offsets, vtune, model):
    """The transistor run and the model, once a reference cycle, for the lock plot."""
    np.savetxt(env.folder / "trajectory.csv",
               np.column_stack([times - times[0], offsets, vtune, model[0], model[1]]),
               delimiter=",", header="time_s,offset_s,vtune_v,model_offset_s,model_vtune_v",
               comments="")


def loop(env, full, shift=0.0):
    # Every band that the search can keep over the reference range is swept, as in the
    # model bench. Sweeping only the band nearest 81.25 MHz left its neighbour on a
    # predicted curve at slow, where the search chose that neighbour and its settled
    # run read 5.1 MHz off the table.
    target = bench.NDIV * FREF
    parameters, bands, record = fitted(env)

    # The settled run's shift can still move the model's choice where two bands reach
    # the target almost alike, far inside the search's count of 10 MHz. The loop stays
    # in the band that was settled.
    band = record["settled_band"]
    print(f"search_band_after_shift = {plant.search(parameters, FREF)}")

    # in-loop lock vtune: one secant step from the settled run
    f_run, v_run = record["settled_frequency_hz"], record["settled_vtune_v"]
    vlock = v_run + (target - f_run) / fit.slope(parameters.volts, parameters.tune[band], v_run)
    model_lock = parameters.lock_vtune(band, target)
    print(f"band = {band}")
    print(f"lock_vtune_v = {vlock:.5f}")
    print(f"model_lock_vtune_v = {model_lock:.5f}")
    print(f"lock_run_offset_mhz = {(f_run - target) / 1e6:.3f}")
    for key in ("settled_shift_mhz", "vtune_load_ac_pf", "vtune_load_oscillating_pf",
                "vtune_load_decay_pf", "settled_cpu_s"):
        print(f"{key} = {record[key]:.4f}")

    start = vlock + (FREQUENCY_STEP if full else 0.0)
    state = transistor.preset(env, band, start, PHASE_ERROR,
                              shift=shift / (bench.NDIV * FREF))
    cpu_rate = state.cpu / state.simulated
    print(f"release_shift_qvco_periods = {shift:.3f}")
    print(f"release_ns = {state.release * 1e9:.4f}")
    print(f"release_margin_ps = {state.margin * 1e12:.1f}")
    print(f"start_vtune_offset_mv = {(state.vtune - vlock) * 1e3:.2f}")
    print(f"phase_runs = {state.runs}")
    print(f"phase_runs_cpu_s = {state.cpu:.1f}")

    # the model says how long the transistors must run before lock can be judged
    probe = plant.start_state(parameters, FREF, band, state.vtune, state.zero, PHASE_ERROR)
    _, model_offsets = plant.closed_loop(parameters, FREF, band, probe, 200)
    needed = measure.first_lock(model_offsets, drift=JUDGE_DRIFT)
    if full:
        cycles = int(round(FULL_RUN * FREF))
    elif needed is None:
        raise ValueError("the model does not lock from the preset state in 200 cycles")
    else:
        cycles = needed + JUDGE_MARGIN
    predicted = RATE_MARGIN * cpu_rate * (state.div_edge + cycles / FREF)
    print(f"model_lock_cycles = {needed if needed is not None else -1}")
    print(f"run_cycles = {cycles}")
    print(f"predicted_cpu_s = {predicted:.0f}")

    if full or predicted <= CPU_LIMIT:
        lock, offsets, share, offset_error, cpu = whole(env, parameters, band, state, cycles,
                                                        vlock)
        print(f"form_whole = 1")
        print(f"offset_first_ps = {offsets[0] * 1e12:.2f}")
        print(f"offset_ps = {lock.offset * 1e12:.3f}")
        print(f"offset_peak_ps = {lock.offset_peak * 1e12:.3f}")
        print(f"drift_ps = {lock.drift * 1e12:.4f}")
        print(f"vtune_v = {lock.vtune:.5f}")
        print(f"model_offset_error_ps = {offset_error * 1e12:.2f}")
        print(f"cpu_s = {cpu:.1f}")
        print(f"agreement_pct = {share:.2f}")
        print(f"locked = {int(lock.locked)}")
        return 0

    # the split: settling run on behavioural QVCO and dividers, check run on transistors
    points = [(v, parameters.frequency(band, v)) for v in (vlock - 0.1, vlock, vlock + 0.1)]
    cvar = float(np.interp(vlock, parameters.volts, parameters.cvar))
    # the two runs start from the same preset state, so they run side by side, with the
    # held drift run beside them
    with concurrent.futures.ThreadPoolExecutor(3) as pool:
        settling = pool.submit(transistor.settle, env, points, cvar, state.vtune,
                               state.ref_delay, PHASE_ERROR, needed / FREF + 0.3e-6)
        checking = pool.submit(transistor.check, env, band, state, PHASE_ERROR, CHECK_CYCLES)
        drift = held_drift(pool, env, band, vlock, state, CHECK_CYCLES)
        (settled, settle_offsets, settle_cpu), result = settling.result(), checking.result()
        parameters = with_drift(parameters, drift.result())
    share, offset_error, model = compare(parameters, band, result["vtune"], result["zero"],
                                         result["offsets"], result["first_ref"])
    trajectory(env, result["times"], result["offsets"], result["vtune"], model)
    print(f"form_whole = 0")
    print(f"settle_offset_ps = {settled.offset * 1e12:.3f}")
    print(f"settle_drift_ps = {settled.drift * 1e12:.4f}")
    print(f"settle_vtune_v = {settled.vtune:.5f}")
    print(f"settle_locked = {int(settled.locked)}")
    print(f"settle_cpu_s = {settle_cpu:.1f}")
    print(f"check_count_ok = {int(result['count_ok'])}")
    print(f"check_sign_ok = {int(result['sign_ok'])}")
    print(f"check_offset_first_ps = {result['offset_first'] * 1e12:.2f}")
    print(f"check_offset_last_ps = {result['offset_last'] * 1e12:.2f}")
    print(f"cpu_s = {result['cpu']:.1f}")
    # the comparison is made against the check run, the corner's transistor run
    print(f"model_offset_error_ps = {offset_error * 1e12:.2f}")
    print(f"agreement_pct = {share:.2f}")
    print(f"locked = {int(settled.locked and result['count_ok'] and result['sign_ok'])}")
    return 0


def main():
    parser = argparse.ArgumentParser(description="Loop model fit, and the closed loop.")
    parser.add_argument("mode", choices=("model", "loop"))
    parser.add_argument("--full", action="store_true",
                        help="the whole transistor loop for 1.2 us from 20 mV below lock")
    parser.add_argument("--release-shift", type=float, default=0.0, metavar="PERIODS",
                        help="move the timing run's divider release by this many QVCO "
                             "periods at the lock frequency")
    options = parser.parse_args()
    env = bench.environment()
    if options.mode == "model":
        return model(env)
    return loop(env, options.full, options.release_shift)


if __name__ == "__main__":
    bench.run(main)
