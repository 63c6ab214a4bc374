#!/usr/bin/env python3
# ==============================================================================
# pump.py   pump matching, servo margin, vtune tones and spur
# ==============================================================================

import argparse
import concurrent.futures
import os
import resource

import numpy as np

from ampquadlo.measurement import characterise, measure, pump
from ampquadlo.runs import bench, spice

TARGET = bench.FREF * bench.NDIV
TREF = 1 / bench.FREF
VTUNE = pump.VTUNE
MISMATCH_POINTS = (0.30, 0.45, 0.575, 0.85)
SERVO_POINTS = (0.25, 0.45, 0.70, 0.90)
KVCO_SPAN = 0.05
# The long run for tones below fref costs some 120 s of CPU, so it is made with nominal
# devices and in the first mismatch sample only. The servo's loop gain, which the row
# judges, is read in every sample.
TONE_SEEDS = (None, "1")

# ------------------------------------------------------------------------------
# QVCO gain, driven through the filter's R and C2
# ------------------------------------------------------------------------------

def qvco_run(env, band, vtune):
    """Frequency and mean vtune over the last few nanoseconds of a tuning run."""
    folder = env.folder / f"qvco_b{band}_v{vtune:.3f}"
    spice.run(characterise.tuning_deck(env, band, vtune, held=False), folder, name="tuning")
    wave = spice.read_raw(folder / "tuning.raw")
    t = wave["time"]
    start = characterise.TUNE_STOP - characterise.TUNE_WINDOW
    f = measure.frequency(t, wave["v(ip)"] - wave["v(in)"], 0.0, t_start=start)
    tail = t >= start
    mean_vtune = np.trapezoid(wave["v(vtune)"][tail], t[tail]) / (t[tail][-1] - t[tail][0])
    return f, float(mean_vtune)


def varactor_load(env, band, vtune=VTUNE):
    """Capacitance and DC current that the biased QVCO puts on vtune, from its operating
    point and an ac run at 1 MHz."""
    folder = env.folder / f"varactor_load_v{vtune:.3f}"
    deck = bench.head(env, "QVCO load on vtune") + f"""
Vdd      vdd    0  {{vdd}}
Vrst     div_rst_n  0  0
Vtune    vtune  0  dc {vtune} ac 1
{characterise.qvco_fixture(band)}
.control
op
let leak = -i(Vtune)
echo "leak = $&leak"
ac lin 1 1e6 1e6
let cload = -imag(i(Vtune)) / (2 * pi * 1e6)
echo "cload = $&cload"
.endc
.end
"""
    found = spice.figures(spice.run(deck, folder, name="load"))
    for key in ("leak", "cload"):
        if key not in found:
            raise spice.SimulationError(f"the varactor load run printed no {key}")
    return found["cload"], found["leak"]


def qvco_gain(env):
    """Band that the closer-band search would keep for the target, and its gain as the
    secant between two vtune values around the operating point."""
    band, tried = bench.band_guess(), {}
    for _ in range(4):
        with concurrent.futures.ThreadPoolExecutor(2) as pool:
            low, high = pool.map(lambda v: qvco_run(env, band, v),
                                 (VTUNE - KVCO_SPAN, VTUNE + KVCO_SPAN))
        slope = (high[0] - low[0]) / (high[1] - low[1])
        if slope <= 0:
            raise spice.SimulationError(f"band {band} does not tune up with vtune")
        f_mid = low[0] + slope * (VTUNE - low[1])
        tried[band] = (f_mid, slope)
        following = min(max(band + int(np.round((TARGET - f_mid) / bench.BAND_STEP)), 0), 7)
        if following in tried:
            break
        band = following
    band = min(tried, key=lambda key: abs(tried[key][0] - TARGET))
    return band, *tried[band]


def label(vtune):
    text = f"{vtune:.3f}".replace(".", "")
    return text[:-1] if text.endswith("0") else text


# ------------------------------------------------------------------------------
# Zero net charge at a chosen vtune
# ------------------------------------------------------------------------------

def case(env, vtune):
    """PFD, pump and filter at zero net charge with vtune at the given value, read for
    the tone at fref and the largest tone below it. Before the servo was compensated
    this case settled into a 30 MHz limit cycle at slow_cold with vtune at 0.50 V."""
    band = bench.band_guess()
    cvar, _ = varactor_load(env, band, vtune)
    iup, idn, _ = pump.held_currents(env, [vtune], folder=env.folder / "case_currents")
    zero = pump.zero_charge(env, cvar, 0.5 * (iup[0] + idn[0]), vtune=vtune, prefix="case")
    tones = pump.tones_at_zero_charge(env, cvar, zero["source"], vtune, name="case_long")

    print(f"case_vtune_v = {vtune:.3f}")
    print(f"case_band = {band}")
    print(f"case_varactor_load_pf = {cvar * 1e12:.4f}")
    print(f"case_source_offset_ps = {zero['source'] * 1e12:.2f}")
    print(f"case_ripple_fref_mv = {abs(zero['tone']) * 1e3:.5f}")
    print(f"case_tone_fref_mv = {tones['fref'] * 1e3:.5f}")
    print(f"case_tone_below_mv = {tones['below'] * 1e3:.5f}")
    print(f"case_tone_below_mhz = {tones['below_hz'] / 1e6:.2f}")
    print(f"case_tone_below_db = {pump.tone_db(tones['below'], abs(zero['tone'])):.2f}")
    return 0


# ------------------------------------------------------------------------------
# Bench
# ------------------------------------------------------------------------------

def main():
    parser = argparse.ArgumentParser(description="Pump matching, servo, ripple and spur.")
    parser.add_argument("--case", type=float, metavar="VTUNE",
                        help="only the zero-net-charge case at this vtune")
    options = parser.parse_args()
    env = bench.environment()
    if options.case is not None:
        return case(env, options.case)

    # Pump currents with the switches held on, the servo's loop gain and the QVCO's gain
    # in the band that holds the target, side by side, since none waits for another.
    with concurrent.futures.ThreadPoolExecutor(3) as pool:
        held = pool.submit(pump.held_currents, env, MISMATCH_POINTS)
        servo = pool.submit(pump.servo_margins, env, SERVO_POINTS)
        gain = pool.submit(qvco_gain, env)
        iup, idn, swing = held.result()
        margins = servo.result()
        band, f_mid, kvco = gain.result()
    mismatch, worst = pump.mismatch_pct(iup, idn)
    weakest = pump.worst_margin([margin for _, margin in margins])
    operating = MISMATCH_POINTS.index(VTUNE)
    icp = (iup[operating] + idn[operating]) / 2

    # the QVCO's load on vtune in that band
    cvar, leak = varactor_load(env, band)

    # ripple and timing at zero net charge, and the tones of a long run there
    zero = pump.zero_charge(env, cvar, icp)
    amplitude = abs(zero["tone"])
    spur = pump.spur_dbc(kvco, amplitude, bench.FREF)
    seed = os.environ.get("SIGNOFF_SEED") or None
    tones = pump.tones_at_zero_charge(env, cvar, zero["source"]) if seed in TONE_SEEDS else None

    # Static offset and its parts. The detector's part is its own width error between
    # the inner input nodes and the switch gates, the edge part the difference of its
    # two identical input inverters' delays, and what is left comes from switching.
    up_share = iup[operating]
    part_mismatch = zero["dn"] * (idn[operating] - iup[operating]) / up_share
    part_detector = -((zero["up"] - zero["dn"]) - zero["inner"])
    part_edge = -(zero["div_delay"] - zero["ref_delay"])
    part_switching = zero["offset"] - part_mismatch - part_detector - part_edge
    part_leak = leak * TREF / up_share

    for vtune, up, down in zip(MISMATCH_POINTS, iup, idn):
        print(f"iup_ua_{label(vtune)} = {up * 1e6:.3f}")
        print(f"idn_ua_{label(vtune)} = {down * 1e6:.3f}")
    print(f"mismatch_worst_vtune_v = {MISMATCH_POINTS[worst]:.3f}")
    print(f"held_swing_pct = {swing * 100:.4f}")
    for vtune, (crossover, margin) in zip(SERVO_POINTS, margins):
        print(f"servo_crossover_mhz_{label(vtune)} = {crossover / 1e6:.3f}")
        print(f"servo_margin_deg_{label(vtune)} = {margin:.2f}")
    print(f"servo_worst_vtune_v = {SERVO_POINTS[weakest]:.3f}")
    print(f"servo_crossover_mhz = {margins[weakest][0] / 1e6:.3f}")
    print(f"band = {band}")
    print(f"f_operating_ghz = {f_mid / 1e9:.5f}")
    print(f"kvco_mhz_per_v = {kvco / 1e6:.2f}")
    print(f"varactor_load_pf = {cvar * 1e12:.4f}")
    print(f"varactor_leak_na = {leak * 1e9:.4f}")
    print(f"reference_loads = {int(bool(pump.reference_loads(env)))}")
    print(f"charge_last_fc = {zero['charge_last'] * 1e15:.4f}")
    print(f"ripple_fref_mv = {amplitude * 1e3:.5f}")
    print(f"ripple_pp_mv = {zero['ripple_pp'] * 1e3:.4f}")
    print(f"up_ps = {zero['up'] * 1e12:.2f}")
    print(f"dn_ps = {zero['dn'] * 1e12:.2f}")
    print(f"ref_rise_ps = {zero['ref_rise'] * 1e12:.2f}")
    print(f"div_rise_ps = {zero['div_rise'] * 1e12:.2f}")
    print(f"static_offset_ps = {zero['offset'] * 1e12:.2f}")
    print(f"offset_mismatch_ps = {part_mismatch * 1e12:.2f}")
    print(f"offset_detector_ps = {part_detector * 1e12:.2f}")
    print(f"offset_edge_ps = {part_edge * 1e12:.2f}")
    print(f"offset_switching_ps = {part_switching * 1e12:.2f}")
    print(f"offset_leak_ps = {part_leak * 1e12:.3f}")
    if tones is None:
        print(f"long run for tones below fref not made in sample {seed}, only in sample "
              f"{TONE_SEEDS[1]} and with nominal devices")
    else:
        print(f"tone_fref_mv = {tones['fref'] * 1e3:.5f}")
        print(f"tone_below_mv = {tones['below'] * 1e3:.5f}")
        print(f"tone_below_mhz = {tones['below_hz'] / 1e6:.2f}")
        print(f"tone_below_db = {pump.tone_db(tones['below'], amplitude):.2f}")
    print(f"spur_dbc = {spur:.2f}")
    print(f"mismatch_pct = {mismatch:.3f}")
    print(f"servo_margin_deg = {margins[weakest][1]:.2f}")
    # this process and every ngspice run it waited for
    usage = [resource.getrusage(who) for who in (resource.RUSAGE_SELF, resource.RUSAGE_CHILDREN)]
    print(f"cpu_s = {sum(u.ru_utime + u.ru_stime for u in usage):.1f}")
    return 0


if __name__ == "__main__":
    bench.run(main)
