#!/usr/bin/env python3
# ==============================================================================
# loop.py   closed loop from the preset state, split or whole
# ==============================================================================

import argparse

import numpy as np

from ampquadlo import bench, measure, spice

TARGET = bench.FREF * bench.NDIV
BAND_GUESS = 3
TRIM_MID = 16
TUNE_POINTS = (0.45, 0.70)
TUNE_STOP = 12e-9
TUNE_WINDOW = 5e-9
RESET_RELEASE = 10e-9
PHASE_STOP = RESET_RELEASE + 4.5e-9
PHASE_ERROR = 300e-12
VTUNE_OFFSET = -20e-3
RUN = 1.2e-6
POINTS_PER_CYCLE = 40
CHECK_CYCLES = 10
SETTLE_STEP = 20e-12


def top(env, band, controls, vtune_line, ics, reference, save, stop, step, title):
    """The whole top level with the logic's controls held at preset values."""
    bits = " ".join(bench.level((band >> k) & 1) for k in range(3))
    trim = " ".join(bench.level((TRIM_MID >> k) & 1) for k in range(5))
    c = controls
    return bench.head(env, title, top=True) + f"""
Vdd      vdd    0  {{vdd}}
{reference}
* reset of the divider chain, as the logic's flip-flop releases it
Vrst     rstsrc  0  pwl(0 0 {RESET_RELEASE:.6g} 0 {RESET_RELEASE + 100e-12:.6g} {{vdd}})
Rrst     rstsrc  div_rst_n  1k
Crst     div_rst_n  0  5f
{vtune_line}

* controls: en vco_en cp_en preset mon_en mon_swap
Xtop     vdd 0 ref vdd vdd {c['cp_en']} 0 vdd 0 div_rst_n {bits} {trim} vdd 0 vdd
+        loip loin loqp loqn div_out in_window vt_low vt_high comp_out seq vtune  ampquadlo

.ic {ics}

.control
save {save}
tran 0.1p {stop:.6g} 0 {step:.4g}
write loop.raw
.endc
.end
"""


# ------------------------------------------------------------------------------
# Tuning run: lock vtune of the preset band
# ------------------------------------------------------------------------------

def tune(env, band, vtune):
    folder = env.folder / f"tune_b{band}_v{vtune:.4f}"
    deck = top(env, band, {"cp_en": "0"}, f"Vtune    vtune  0  {vtune:.5f}",
               "v(xtop.ip)=0.05 v(xtop.in)=-0.05", bench.reference(1e-9),
               "v(xtop.ip) v(xtop.in)", TUNE_STOP, 7e-12, f"loop tuning band {band} vtune {vtune:.4f}")
    spice.run(deck, folder, name="loop")
    wave = spice.read_raw(folder / "loop.raw")
    t = wave["time"]
    return measure.frequency(t, wave["v(xtop.ip)"] - wave["v(xtop.in)"], 0.0,
                             t_start=TUNE_STOP - TUNE_WINDOW)


def lock_point(env):
    """Band and vtune at which the QVCO runs at N * fref, as the band search would leave it,
    with the tuning points the behavioural oscillator is fitted to."""
    band = BAND_GUESS
    for _ in range(4):
        low, high = TUNE_POINTS
        f_low, f_high = tune(env, band, low), tune(env, band, high)
        slope = (f_high - f_low) / (high - low)
        if slope <= 0:
            raise spice.SimulationError(f"band {band} does not tune up with vtune")
        vlock = low + (TARGET - f_low) / slope
        if vlock < 0.30 and band > 0:
            band -= 1
        elif vlock > 0.85 and band < 7:
            band += 1
        else:
            break
    # one secant step on the curve's bend
    f_lock = tune(env, band, vlock)
    points = sorted([(low, f_low), (high, f_high), (vlock, f_lock)])
    vlock += (TARGET - f_lock) / slope
    return band, vlock, slope, points


def varactor_load(env, vtune):
    """Small-signal capacitance that the QVCO puts on vtune, from an ac run at the lock point."""
    folder = env.folder / "vtune_load"
    deck = bench.head(env, "QVCO load on vtune") + f"""
Vdd      vdd    0  {{vdd}}
Vtune    vtune  0  dc {vtune:.5f} ac 1
Xbias    vdd 0 vdd vdd pbias nbias nbias_mon vcm  bias
Xqvco    vdd 0 ip in qp qn vtune 0 0 0 0 0 0 0 vdd vdd vdd pbias  qvco_core
Xcoili   ip in 0 0  coil
Xcoilq   qp qn 0 0  coil
.control
ac lin 1 1e6 1e6
let cload = -imag(i(Vtune)) / (2 * pi * 1e6)
print cload
.endc
.end
"""
    log = spice.run(deck, folder, name="load")
    found = spice.figures(log)
    if "cload" not in found:
        raise spice.SimulationError("the vtune load run printed no capacitance")
    return found["cload"]


# ------------------------------------------------------------------------------
# Phase run and loop run
# ------------------------------------------------------------------------------

def loop_deck(env, band, start, cp_en, reference, stop, title):
    ics = (f"v(xtop.ip)=0.05 v(xtop.in)=-0.05 v(vtune)={start:.5f} "
           f"v(xtop.xfilter.zero)={start:.5f}")
    step = 1 / (POINTS_PER_CYCLE * TARGET)
    return top(env, band, {"cp_en": cp_en}, "", ics, reference,
               "v(refsrc) v(ref) v(div_out) v(vtune) v(xtop.up) v(xtop.dn)", stop, step, title)


def phase_run(env, band, start, name):
    """First divider edge after reset release, vtune just before it and the reference path's
    delay, with the pump off and the reference held until the divider has started."""
    folder = env.folder / name
    deck = loop_deck(env, band, start, "0", bench.reference(RESET_RELEASE + 2e-9),
                     PHASE_STOP, f"loop phase run {name}")
    spice.run(deck, folder, name="loop")
    wave = spice.read_raw(folder / "loop.raw")
    t, half = wave["time"], env.vdd / 2
    div = measure.crossings(t, wave["v(div_out)"], half, +1)
    div = div[div > RESET_RELEASE]
    source = measure.crossings(t, wave["v(refsrc)"], half, +1)
    ref = measure.crossings(t, wave["v(ref)"], half, +1)
    if div.size < 1 or source.size < 1 or ref.size < 1:
        raise spice.SimulationError("phase run shows no divider or reference edges")
    vtune = float(np.interp(div[0] - PHASE_ERROR, t, wave["v(vtune)"]))
    return div[0], ref[0] - source[0], vtune


def preset(env, band, vlock, offset):
    """Start voltage whose vtune, after the QVCO's start-up has moved it, sits offset from lock."""
    target = vlock + offset
    _, _, moved = phase_run(env, band, target, "phase1")
    start = target - (moved - target)
    div_edge, ref_delay, vtune = phase_run(env, band, start, "phase2")
    return start, div_edge, ref_delay, vtune


# ------------------------------------------------------------------------------
# Settling run: behavioural oscillator and dividers, transistor PFD, pump and filter
# ------------------------------------------------------------------------------

def settle_deck(env, points, cvar, vlock, ref_delay):
    """The loop from the preset state with the QVCO and its dividers as one excess-phase
    integrator, fitted to this corner's tuning runs (quadratic through three points)."""
    (v0, f0), (v1, f1), (v2, f2) = points
    c2, c1, c0 = np.polyfit([v0, v1, v2], [f0, f1, f2], 2)
    source = 5e-9
    first_ref = source + 50e-12 + ref_delay
    first_div = first_ref + PHASE_ERROR
    start = vlock + VTUNE_OFFSET
    stop = first_ref + RUN
    deck = bench.head(env, "loop settling, behavioural oscillator and dividers") + f"""
Vdd      vdd    0  {{vdd}}
{bench.reference(source)}
* QVCO and dividers: phi is the divider's excess phase, fvco fitted at this corner
Bphi     0  phi  I = 2*pi*(({c2:.8e})*v(vtune)*v(vtune) + ({c1:.8e})*v(vtune) + ({c0:.8e}) - {TARGET:.8e})/{bench.NDIV}
Cphi     phi  0  1
Bdiv     div_out  0  V = {{vdd}}/2*(1 + tanh(40*sin(2*pi*{bench.FREF:.8e}*(time - {first_div:.6e}) + v(phi))))
Cvar     vtune  0  {cvar:.5e}

Xpfd     vdd 0 ref div_out up upb dn dnb in_window  pfd
Xcp      vdd 0 up upb dn dnb vtune vdd vdd 0  cp
Xfilter  vtune 0  loop_filter

.ic v(vtune)={start:.5f} v(xfilter.zero)={start:.5f} v(phi)=0

.control
save v(ref) v(div_out) v(vtune) v(up) v(dn)
tran 0.1p {stop:.6g} 0 {SETTLE_STEP:.3g}
write settle.raw
.endc
.end
"""
    return deck, first_ref


def settle(env, points, cvar, vlock, ref_delay):
    deck, first_ref = settle_deck(env, points, cvar, vlock, ref_delay)
    _, cpu = spice.run_timed(deck, env.folder / "settle", name="settle")
    wave = spice.read_raw(env.folder / "settle" / "settle.raw")
    state, offsets, edges = measure.loop_lock(wave["time"], wave["v(ref)"], wave["v(div_out)"],
                                              wave["v(vtune)"], env.vdd / 2)
    np.savetxt(env.folder / "settle_offsets.csv", np.column_stack([edges, offsets]),
               delimiter=",", header="ref_edge_s,offset_s", comments="")
    return state, offsets, cpu


# ------------------------------------------------------------------------------
# Transistor runs
# ------------------------------------------------------------------------------

def closed(env, band, start, div_edge, ref_delay, cycles, name):
    """The whole transistor deck from the preset state for a number of reference cycles."""
    first_ref = div_edge - PHASE_ERROR
    stop = first_ref + cycles / bench.FREF
    deck = loop_deck(env, band, start, "vdd", bench.reference(first_ref - ref_delay - 50e-12),
                     stop, f"loop closed on transistors, {cycles} reference cycles")
    deck = deck.replace("save v(refsrc)", "save v(xtop.ip) v(xtop.in) v(refsrc)")
    _, cpu = spice.run_timed(deck, env.folder / name, name="loop")
    wave = spice.read_raw(env.folder / name / "loop.raw")

    t = wave["time"]
    before = t < first_ref - 100e-12
    quiet = max(wave["v(xtop.up)"][before].max(), wave["v(xtop.dn)"][before].max())
    if quiet > env.vdd / 2:
        raise spice.SimulationError(f"the pump acted before the first reference edge "
                                    f"({quiet:.2f} V on up or dn), so the preset state is lost")
    return wave, first_ref, cpu


def check(env, band, start, div_edge, ref_delay):
    """Ten reference cycles on transistors: 32 QVCO cycles to each divider cycle, and a
    correction of the right sign (a late divider pumps vtune up and the offset shrinks)."""
    wave, first_ref, cpu = closed(env, band, start, div_edge, ref_delay, CHECK_CYCLES, "check")
    t, half = wave["time"], env.vdd / 2
    vco = measure.crossings(t, wave["v(xtop.ip)"] - wave["v(xtop.in)"], 0.0, +1)
    div = measure.crossings(t, wave["v(div_out)"], half, +1)
    ref = measure.crossings(t, wave["v(ref)"], half, +1)
    div = div[div > first_ref - 1e-9]
    if div.size < CHECK_CYCLES or ref.size < CHECK_CYCLES:
        raise spice.SimulationError(f"check run has {div.size} divider and {ref.size} "
                                    f"reference edges, fewer than {CHECK_CYCLES}")
    counts = [int(np.sum((vco > a) & (vco <= b))) for a, b in zip(div[:-1], div[1:])]
    offsets = measure.edge_offsets(ref[:CHECK_CYCLES - 1], div)
    vtune_first = float(np.interp(first_ref, t, wave["v(vtune)"]))
    vtune_last = float(np.mean(wave["v(vtune)"][t > t[-1] - 1 / bench.FREF]))
    sign_ok = vtune_last > vtune_first and abs(offsets[-1]) < abs(offsets[0])
    return {"counts": counts, "count_ok": all(count == bench.NDIV for count in counts),
            "sign_ok": sign_ok, "vtune_rise": vtune_last - vtune_first,
            "offset_first": offsets[0], "offset_last": offsets[-1], "cpu": cpu}


def full(env, band, start, div_edge, ref_delay):
    """The whole transistor deck for the full 1.2 us from the preset state."""
    cycles = int(round(RUN * bench.FREF))
    wave, first_ref, cpu = closed(env, band, start, div_edge, ref_delay, cycles, "closed")
    t = wave["time"]
    vtune_start = float(np.interp(first_ref, t, wave["v(vtune)"]))
    state, offsets, edges = measure.loop_lock(t, wave["v(ref)"], wave["v(div_out)"],
                                              wave["v(vtune)"], env.vdd / 2)
    np.savetxt(env.folder / "offsets.csv", np.column_stack([edges, offsets]),
               delimiter=",", header="ref_edge_s,offset_s", comments="")
    return state, offsets, vtune_start, t[-1] - first_ref, cpu


# ------------------------------------------------------------------------------
# Bench
# ------------------------------------------------------------------------------

def main():
    parser = argparse.ArgumentParser(description="Closed loop from the preset state.")
    parser.add_argument("--full", action="store_true",
                        help="run the whole transistor deck for 1.2 us instead of the split")
    options = parser.parse_args()

    env = bench.environment()
    band, vlock, slope, points = lock_point(env)
    # the whole run starts 20 mV from lock, the check run in lock; both 300 ps late
    start, div_edge, ref_delay, _ = preset(env, band, vlock, VTUNE_OFFSET if options.full else 0.0)
    print(f"band = {band}")
    print(f"kvco_mhz_per_v = {slope / 1e6:.2f}")
    print(f"lock_vtune_v = {vlock:.5f}")

    if options.full:
        state, offsets, vtune_start, run, cpu = full(env, band, start, div_edge, ref_delay)
        print(f"start_vtune_offset_mv = {(vtune_start - vlock) * 1e3:.2f}")
        print(f"start_offset_ps = {offsets[0] * 1e12:.2f}")
        print(f"offset_ps = {state.offset * 1e12:.3f}")
        print(f"offset_peak_ps = {state.offset_peak * 1e12:.3f}")
        print(f"drift_ps = {state.drift * 1e12:.4f}")
        print(f"vtune_v = {state.vtune:.5f}")
        print(f"run_us = {run * 1e6:.4f}")
        print(f"cpu_s = {cpu:.1f}")
        print(f"locked = {int(state.locked)}")
        return 0

    # the split: settling run on behavioural QVCO and dividers, check run on transistors
    cvar = varactor_load(env, vlock)
    state, offsets, settle_cpu = settle(env, points, cvar, vlock, ref_delay)
    result = check(env, band, start, div_edge, ref_delay)
    print(f"varactor_load_pf = {cvar * 1e12:.4f}")
    print(f"settle_start_offset_ps = {offsets[0] * 1e12:.2f}")
    print(f"settle_offset_ps = {state.offset * 1e12:.3f}")
    print(f"settle_offset_peak_ps = {state.offset_peak * 1e12:.3f}")
    print(f"settle_drift_ps = {state.drift * 1e12:.4f}")
    print(f"settle_vtune_v = {state.vtune:.5f}")
    print(f"settle_locked = {int(state.locked)}")
    print(f"settle_cpu_s = {settle_cpu:.1f}")
    print(f"check_count_min = {min(result['counts'])}")
    print(f"check_count_max = {max(result['counts'])}")
    print(f"check_offset_first_ps = {result['offset_first'] * 1e12:.2f}")
    print(f"check_offset_last_ps = {result['offset_last'] * 1e12:.2f}")
    print(f"check_vtune_rise_mv = {result['vtune_rise'] * 1e3:.3f}")
    print(f"check_count_ok = {int(result['count_ok'])}")
    print(f"check_sign_ok = {int(result['sign_ok'])}")
    print(f"cpu_s = {result['cpu']:.1f}")
    print(f"locked = {int(state.locked and result['count_ok'] and result['sign_ok'])}")
    return 0


if __name__ == "__main__":
    bench.run(main)
