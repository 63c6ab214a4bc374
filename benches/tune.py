#!/usr/bin/env python3
# ==============================================================================
# tune.py   QVCO tuning curves, band overlap, drift and pushing
# ==============================================================================

import concurrent.futures
import os

import numpy as np

from ampquadlo.measurement import characterise, measure, operating_area
from ampquadlo.model import fit
from ampquadlo.runs import bench, spice

BANDS = range(8)
SIGNS = (+1, -1)
TRIM_MID = 16
# 7 to 10 ns: the envelope has settled, but the frequency still rings and read 1.8, 2.7
# and 1.6 MHz low at 0.45 V at tt, slow and fast (characterise), while the 7 ps step
# reads about 2.5 MHz above the loop decks' step. The drift and pushing rows take
# differences of runs read alike.
STOP = 10e-9
TAIL = 3e-9
SEQUENCE_WINDOW = 4e-9     # eight cycles even at the lowest band and slow
WORKERS = 3
STEP = 7e-12
TARGET = 2.6e9
COUNT_CYCLES = 256
TEMPS = (-40, 125)
PUSH = 0.06

# operating-area run
SOA_BAND = max(BANDS)
SOA_MARKER = "xsoamark"
# TUNE_ONLY=soa runs the lock window and the operating-area run alone, while designing
ONLY = os.environ.get("TUNE_ONLY", "")


def soa_check():
    """Lines that turn on the kit's operating-area check, with a device that always warns."""
    return f"""
* The kit's library sets SWSOA to 0 and the last definition wins, so this must
* follow the header. The marker passes its gate limits whenever the check is on.
.param SWSOA=1
Vsoamark soamark 0  2.0
{SOA_MARKER} 0 soamark 0 0  sg13_lv_nmos  w=0.15u  l=0.13u
"""


def fixture(env, band, vtune, sign, temp=None, supply=None, soa=False):
    """QVCO with its coils and every block that loads the tanks."""
    source = "{vdd}" if supply is None else f"{supply:.4f}"
    bits = [bench.level((band >> k) & 1) for k in range(3)]
    trim = [bench.level((TRIM_MID >> k) & 1) for k in range(5)]
    title = f"tune band {band} vtune {vtune} start {sign:+d}"
    return bench.head(env, title) + (soa_check() if soa else "") + f"""
Vdd      vdd    0  {source}
Vtune    vtune  0  {vtune}

Xbias    vdd 0 vdd vdd pbias nbias nbias_mon vcm  bias
Xqvco    vdd 0 ip in qp qn vtune {' '.join(bits)} {' '.join(trim)} vdd vdd pbias  qvco_core
Xcoili   ip in 0 0  coil
Xcoilq   qp qn 0 0  coil

Xbufi    vdd 0 ip in loip loin vdd nbias vcm  lo_buffer
Xbufq    vdd 0 qp qn loqp loqn vdd nbias vcm  lo_buffer
Xmixip   loip  0  cap_cmim  w=10u  l=10u
Xmixin   loin  0  cap_cmim  w=10u  l=10u
Xmixqp   loqp  0  cap_cmim  w=10u  l=10u
Xmixqn   loqn  0  cap_cmim  w=10u  l=10u

Xdivcml  vdd 0 ip in qp qn d2p d2n vdd nbias vcm  div_cml
Xconv    vdd 0 d2p d2n d2 nbias  cml2cmos
Xdiv4    vdd 0 d2 d4 d4b vdd  div_tspc

Xmonsel  vdd 0 loip loin loqp loqn 0 ap an bp bn nbias_mon  mon_select
Xmonxor  vdd 0 ap an bp bn xp xn nbias_mon  mon_xor
Xmonseq  vdd 0 loip loin loqp loqn seq vdd nbias  mon_seq

.ic v(ip)={0.05 * sign} v(in)={-0.05 * sign} v(qp)=0.05 v(qn)=-0.05

* a first step of 0.1 ps, because the start from .ic stalled at the fast corner
.control
{f"option temp={temp}" if temp is not None else ""}
save v(ip) v(in) v(qp) v(qn) v(seq)
tran 0.1p {STOP} 0 {STEP}
write tune.raw
.endc
.end
"""


def run(env, band, vtune, sign, temp=None, supply=None, soa=False):
    """One tuning run in its own folder: the folder, ngspice's log and its CPU."""
    folder = env.folder / f"b{band}_v{vtune:.4f}_{'p' if sign > 0 else 'n'}"
    if temp is not None:
        folder = folder.with_name(folder.name + f"_t{temp}")
    if supply is not None:
        folder = folder.with_name(folder.name + f"_s{supply:.3f}")
    if soa:
        folder = folder.with_name(folder.name + "_soa")
    deck = fixture(env, band, vtune, sign, temp, supply, soa)
    log, cpu = spice.run_timed(deck, folder, name="tune")
    return folder, log, cpu


def measures(wave, vdd):
    """Frequency, sequence, swing and mon_seq's reading of one tuning run's waveforms."""
    t = wave["time"]
    vi = wave["v(ip)"] - wave["v(in)"]
    vq = wave["v(qp)"] - wave["v(qn)"]
    start = STOP - TAIL
    tail = t >= start
    late = t >= STOP - SEQUENCE_WINDOW
    return {
        "f":       measure.frequency(t, vi, 0.0, t_start=start),
        "leads":   measure.sequence_i_leads(t[late], vi[late], vq[late], cycles=8),
        "swing":   float(vi[tail].max()),
        "seq":     float(wave["v(seq)"][-1]) > vdd / 2,
    }


def measure_run(env, band, vtune, sign, temp=None, supply=None, soa=False):
    folder, log, cpu = run(env, band, vtune, sign, temp, supply, soa)
    return dict(measures(spice.read_raw(folder / "tune.raw"), env.vdd), cpu=cpu,
                limits=operating_area.warnings(log, SOA_MARKER) if soa else None)


def soa_cases(swings, high):
    """Runs for the kit's operating-area check, from {case: swing} of the bench's runs.

    Band 7 at the window's top comes first, where every bank switch is off, then band 7's
    run of largest swing and the bench's, where those are others. A case is (band, vtune,
    start, temp, supply), and the start is not told apart, since the settled swing does
    not depend on it.
    """
    def unsigned(case):
        return case[:2] + case[3:]

    largest = max(swings, key=swings.get)
    band_largest = max((case for case in swings if case[0] == SOA_BAND), key=swings.get)
    cases = [(SOA_BAND, high, +1, None, None)]
    for case in (band_largest, largest):
        if all(unsigned(case) != unsigned(other) for other in cases):
            cases.append(case)
    return cases


def describe(case):
    band, vtune, sign, temp, supply = case
    words = [f"band {band}", f"vtune {vtune:.4f} V", f"start {sign:+d}"]
    if temp is not None:
        words.append(f"{temp} C")
    if supply is not None:
        words.append(f"vdd {supply:.3f} V")
    return ", ".join(words)


def report_soa(runs):
    """Figures of the operating-area runs; the first is band 7 at the window's top."""
    print(f"soa_swing_v = {runs[0][1]['swing']:.4f}")
    print(f"soa_warnings = {sum(len(run['limits']) for _, run in runs)}")
    for case, run in runs:
        print(f"soa run ({describe(case)}): swing {run['swing']:.4f} V, "
              f"{len(run['limits'])} warnings, devices {operating_area.summary(run['limits'])}")
    every = [item for _, run in runs for item in run["limits"]]
    print(f"soa devices: {operating_area.summary(every)}")


def report_window(window):
    """The lock window's edges, with and without the trip allowance."""
    inner, outer = window.inward(), window.outward()
    print(f"window_low_v = {window.low:.4f}")
    print(f"window_high_v = {window.high:.4f}")
    print(f"window_sigma_low_mv = {window.sigma_low * 1e3:.3f}")
    print(f"window_sigma_high_mv = {window.sigma_high * 1e3:.3f}")
    print(f"window_allowance_sigmas = {characterise.ALLOWANCE}")
    print(f"window_inner_low_v = {inner[0]:.4f}")
    print(f"window_inner_high_v = {inner[1]:.4f}")
    print(f"window_outer_low_v = {outer[0]:.4f}")
    print(f"window_outer_high_v = {outer[1]:.4f}")


def main_soa(env):
    window = characterise.lock_window(env)
    case = (SOA_BAND, window.outward()[1], +1, None, None)
    run = measure_run(env, *case[:3], soa=True)
    report_window(window)
    report_soa([(case, run)])
    print(f"cpu_s = {run['cpu']:.1f}")
    return 0


def search_left(centres):
    """Largest error the closer-band search hands the loop, Hz.

    centres holds each band's frequency at the preset vtune, lowest band first.
    """
    centres = np.asarray(centres, dtype=float)
    if centres.ndim != 1 or centres.size < 2:
        raise ValueError(f"search_left needs two bands or more, got shape {centres.shape}")
    if not np.all(np.isfinite(centres)):
        raise ValueError("a band centre is NaN or infinite")
    steps = np.diff(centres)
    if np.any(steps <= 0):
        band = int(np.flatnonzero(steps <= 0)[0]) + 1
        raise ValueError(f"band {band} is not above band {band - 1} at the preset vtune")
    count = bench.NDIV * bench.FREF / COUNT_CYCLES
    return steps.max() / 2 + count


def main():
    env = bench.environment()
    if ONLY == "soa":
        return main_soa(env)
    if ONLY:
        raise ValueError(f"TUNE_ONLY={ONLY!r} is not a part of this bench (soa)")
    window = characterise.lock_window(env)
    low, high = window
    inner, outer = window.inward(), window.outward()
    floor, ceiling = measure.COMPLIANCE
    record = (floor, fit.MID, ceiling)
    points = (outer[0], low, inner[0], inner[1], high, outer[1], *record)
    if len({round(v, 4) for v in points}) != len(points):
        raise ValueError(f"a window edge ({', '.join(f'{v:.4f}' for v in points[:6])} V) "
                         "falls on another or on a record point")

    # both starts at the window's edges, the + start alone at the edges with the trip
    # allowance, the compliance limits and the preset vtune
    cases = [(band, vtune, sign) for band in BANDS for vtune in (low, high) for sign in SIGNS]
    cases += [(band, vtune, +1) for band in BANDS for vtune in (*inner, *record)]

    # a few single-thread ngspice runs side by side, each in its own folder
    with concurrent.futures.ThreadPoolExecutor(WORKERS) as pool:
        done = pool.map(lambda case: measure_run(env, *case), cases)
        runs = dict(zip(cases, done))

        # drift over temperature and pushing by the supply in the band that holds 2.6 GHz
        # at the preset vtune, and that band at the edges moved outward by the allowance
        held = min(BANDS, key=lambda band: abs(runs[band, fit.MID, +1]["f"] - TARGET))
        supplies = (env.vdd - PUSH, env.vdd + PUSH)
        options = [{"temp": temp} for temp in TEMPS] + [{"supply": vdd} for vdd in supplies]
        done = pool.map(lambda option: measure_run(env, held, fit.MID, +1, **option), options)
        held_runs = list(done)
        cold, hot, at_low, at_high = (run["f"] for run in held_runs)
        done = pool.map(lambda vtune: measure_run(env, held, vtune, +1), outer)
        runs |= {(held, vtune, +1): run for vtune, run in zip(outer, done)}

        # operating-area check; the supply runs are left out, because vdd plus 60 mV
        # lies beyond the specification at fast
        swings = {(*case, None, None): run["swing"] for case, run in runs.items()}
        for temp, run in zip(TEMPS, held_runs):
            swings[held, fit.MID, +1, temp, None] = run["swing"]
        checked = soa_cases(swings, outer[1])
        done = pool.map(lambda case: measure_run(env, *case, soa=True), checked)
        soa_runs = list(zip(checked, done))

    def frequency(band, vtune):
        return runs[band, vtune, +1]["f"]

    # Range and overlap are read at the edges moved inward by the allowance and the held
    # band's room at the edges moved outward, each the worse side of a comparator's trip.
    # The - start must agree on the mode.
    bands_inner = [(frequency(band, inner[0]), frequency(band, inner[1])) for band in BANDS]
    overlap, pair = measure.band_overlap(bands_inner)
    fmin, fmax = measure.range_covered(bands_inner)
    bands_nominal = [(frequency(band, low), frequency(band, high)) for band in BANDS]
    overlap_nominal, _ = measure.band_overlap(bands_nominal)
    fmin_nominal, fmax_nominal = measure.range_covered(bands_nominal)
    edges = (low, high, *inner, *outer)
    sequence_ok = all(run["leads"] for (_, vtune, _), run in runs.items() if vtune in edges)
    detector_ok = all(run["seq"] == run["leads"] for run in runs.values())

    compliance = [(frequency(band, floor), frequency(band, ceiling)) for band in BANDS]
    overlap_compliance, _ = measure.band_overlap(compliance)
    fmin_compliance, fmax_compliance = measure.range_covered(compliance)

    centres = [frequency(band, fit.MID) for band in BANDS]
    left = search_left(centres)
    drift = hot - cold
    room = measure.held_room(*(frequency(held, v) for v in (floor, *outer, ceiling)))
    room_nominal = measure.held_room(*(frequency(held, v) for v in (floor, low, high, ceiling)))

    report_window(window)
    for band in BANDS:
        print(f"band{band}_f025_ghz = {frequency(band, floor) / 1e9:.5f}")
        print(f"band{band}_flow_ghz = {frequency(band, low) / 1e9:.5f}")
        print(f"band{band}_flow_inner_ghz = {frequency(band, inner[0]) / 1e9:.5f}")
        print(f"band{band}_f045_ghz = {frequency(band, fit.MID) / 1e9:.5f}")
        print(f"band{band}_fhigh_inner_ghz = {frequency(band, inner[1]) / 1e9:.5f}")
        print(f"band{band}_fhigh_ghz = {frequency(band, high) / 1e9:.5f}")
        print(f"band{band}_f090_ghz = {frequency(band, ceiling) / 1e9:.5f}")
        kvco = (frequency(band, high) - frequency(band, low)) / (high - low)
        print(f"band{band}_kvco_mhz_per_v = {kvco / 1e6:.2f}")
    print(f"overlap_pair = {pair}")
    print(f"fmin_025_ghz = {fmin_compliance / 1e9:.5f}")
    print(f"fmax_090_ghz = {fmax_compliance / 1e9:.5f}")
    print(f"overlap_025_090_mhz = {overlap_compliance / 1e6:.3f}")
    print(f"swing_min_v = {min(run['swing'] for run in runs.values()):.4f}")
    largest = max(swings, key=swings.get)
    print(f"swing_max_v = {swings[largest]:.4f}")
    print(f"swing largest: {describe(largest)}")
    print(f"mon_seq_agrees = {int(detector_ok)}")
    print(f"band_step_max_mhz = {np.diff(centres).max() / 1e6:.3f}")
    print(f"search_left_mhz = {left / 1e6:.3f}")
    print(f"drift_band = {held}")
    print(f"drift_band_flow_outer_ghz = {frequency(held, outer[0]) / 1e9:.5f}")
    print(f"drift_band_fhigh_outer_ghz = {frequency(held, outer[1]) / 1e9:.5f}")
    print(f"drift_mhz = {drift / 1e6:.3f}")
    print(f"drift_room_nominal_mhz = {room_nominal / 1e6:.3f}")
    print(f"drift_room_mhz = {room / 1e6:.3f}")
    print(f"drift_margin_mhz = {(room - abs(drift)) / 1e6:.3f}")
    print(f"pushing_f_low_ghz = {at_low / 1e9:.5f}")
    print(f"pushing_f_high_ghz = {at_high / 1e9:.5f}")
    print(f"pushing_mhz_per_v = {measure.pushing(supplies, (at_low, at_high)) / 1e6:.2f}")
    print(f"fmin_nominal_ghz = {fmin_nominal / 1e9:.5f}")
    print(f"fmax_nominal_ghz = {fmax_nominal / 1e9:.5f}")
    print(f"overlap_nominal_mhz = {overlap_nominal / 1e6:.3f}")
    print(f"fmin_ghz = {fmin / 1e9:.5f}")
    print(f"fmax_ghz = {fmax / 1e9:.5f}")
    print(f"overlap_mhz = {overlap / 1e6:.3f}")
    print(f"sequence_ok = {int(sequence_ok)}")
    report_soa(soa_runs)
    every = [*runs.values(), *held_runs, *(run for _, run in soa_runs)]
    print(f"cpu_s = {sum(run['cpu'] for run in every):.1f}")
    return 0


if __name__ == "__main__":
    bench.run(main)
