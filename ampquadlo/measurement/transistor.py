# ==============================================================================
# transistor.py   closed-loop runs of the whole transistor deck
# ==============================================================================

import dataclasses

import numpy as np

from ampquadlo.measurement import measure, startstate
from ampquadlo.runs import bench, spice

TRIM_MID = 16
RESET_RELEASE = 10e-9
TIMING_LENGTH = 3.5e-9   # timing run past its release, s
EDGE_SLIP = 100e-12   # largest move of the divider's first edge between runs, s
REF_LEAD = 50e-12     # reference at the PFD ahead of the divider edge it meets, s
SAMPLE_BEFORE = 20e-12   # vtune and C1's node are read this long before a reference edge, s
# The varactors' channel charge follows the tank swing, so vtune carries a ripple of some
# 10 mV peak to peak at harmonics of the QVCO frequency. vtune and C1's node are read from
# their means over whole periods of d2 (half the QVCO frequency), 8 QVCO periods, and not
# sampled. At tt one sample 20 ps before the check run's first reference edge read 4.3 mV
# above that reading (failure notes, 3.16).
SAMPLE_PERIODS = 4
SETTLE_STEP = 20e-12
MISS = 5e-3          # largest start error left to the loop, V
PHASE_RUNS = 3


# ------------------------------------------------------------------------------
# Decks
# ------------------------------------------------------------------------------

def top(env, band, cp_en, ics, reference, save, stop, step, title, icp=0,
        release=RESET_RELEASE):
    """The whole top level with the logic's controls held at their values in lock."""
    bits = " ".join(bench.level((band >> k) & 1) for k in range(3))
    trim = " ".join(bench.level((TRIM_MID >> k) & 1) for k in range(5))
    icp_bits = " ".join(bench.level((icp >> k) & 1) for k in range(2))
    return bench.head(env, title, top=True) + f"""
Vdd      vdd    0  {{vdd}}
{reference}
* reset of the divider chain, as the logic's flip-flop releases it
Vrst     rstsrc  0  pwl(0 0 {release:.6e} 0 {release + 100e-12:.6e} {{vdd}})
Rrst     rstsrc  div_rst_n  1k
Crst     div_rst_n  0  5f

* controls: en vco_en cp_en preset mon_en mon_swap
Xtop     vdd 0 ref vdd vdd {cp_en} 0 vdd 0 div_rst_n {bits} {trim} {icp_bits} vdd
+        loip loin loqp loqn div_out in_window vt_low vt_high comp_out seq vtune  ampquadlo

.ic {ics}

.control
save {save}
tran 0.1p {stop:.6g} 0 {step:.4g}
write loop.raw
.endc
.end
"""


def loop_deck(env, band, start, cp_en, reference, stop, title, icp=0,
              release=RESET_RELEASE, nodes=""):
    """nodes holds further .ic terms, the QVCO's settled slow nodes."""
    # The PFD starts idle. Left to the operating point it came up with UP asserted at tt
    # (CI's run of commit dd58664), which pumped vtune 0.5 V up before the first edge.
    kick = " ".join(f"v(xtop.{node})={value:g}" for node, value in startstate.KICK.items())
    ics = (f"{kick} v(vtune)={start:.5f} v(xtop.xfilter.zero)={start:.5f} "
           f"v(xtop.xpfd.upn)={{vdd}} v(xtop.xpfd.dnn)={{vdd}} {nodes}").rstrip()
    step = bench.QVCO_STEP
    return top(env, band, cp_en, ics, reference,
               "v(refsrc) v(ref) v(div_out) v(vtune) v(xtop.xfilter.zero) v(xtop.up) v(xtop.dn) "
               "v(xtop.d2) v(xtop.d4) v(div_rst_n)",
               stop, step, title, icp, release)


def reference_rises(div_first, first_ref, ref_delay, count):
    """Reference source edges of a closed run: one meeting the divider's first edge, so
    the pump does not act on it, then count regular edges from first_ref on, each
    reaching the PFD REF_LEAD ahead of its instant."""
    lead = ref_delay + REF_LEAD
    return [div_first - lead] + [first_ref - lead + k / bench.FREF for k in range(count)]


# ------------------------------------------------------------------------------
# Divider release
# ------------------------------------------------------------------------------

def _edges_around(edges, instant):
    earlier, later = edges[edges <= instant], edges[edges > instant]
    if earlier.size < 1 or later.size < 1:
        raise ValueError("the clock has no edge on one side of the reset's release")
    return earlier[-1], later[0]


def release_margin(rises, falls, crossing):
    """Reset crossing to the nearer edge of the first stage's clock, negative when the
    clock is high there, so the first stage evaluates as the reset lets go."""
    rises, falls = np.asarray(rises, float), np.asarray(falls, float)
    last_rise, next_rise = _edges_around(rises, crossing)
    last_fall, next_fall = _edges_around(falls, crossing)
    if last_fall > last_rise:
        return float(min(crossing - last_fall, next_rise - crossing))
    return float(-min(crossing - last_rise, next_fall - crossing))


@dataclasses.dataclass(frozen=True)
class Release:
    time:      float    # start of the reset source's ramp, s
    div_first: float    # first divider edge that it gives, s
    margin:    float    # reset crossing to either edge of its clock low phase, s


def plan_release(rises, falls, crossing, reset_delay, d4_rises, div_first):
    """A release whose reset crossing sits mid-way through the last clock low phase
    before the timing run's own crossing, and the divider edge it gives.

    While d2 is high the first TSPC stage evaluates, so a reset crossing there starts
    the chain at the crossing and not on a QVCO edge. The d2-to-d4 delay is read on
    d4's second rise, which a d2 edge always starts.
    """
    rises, falls = np.asarray(rises, float), np.asarray(falls, float)
    d4_rises = np.asarray(d4_rises, float)
    rise = rises[rises <= crossing]
    if rise.size < 2:
        raise ValueError("no whole clock cycle before the reset's release")
    fall = falls[falls < rise[-1]]
    if fall.size < 1 or fall[-1] <= rise[-2]:
        raise ValueError("no clock low phase before the reset's release")
    low_start, low_end = fall[-1], rise[-1]
    period = rise[-1] - rise[-2]

    after = d4_rises[d4_rises > crossing]
    if after.size < 2:
        raise ValueError("d4 rose fewer than twice after the reset's release")
    stage = after[1] - rises[rises < after[1]][-1]
    tail = div_first - after[0]
    if not (0 < stage < period and tail > 0):
        raise ValueError("the divider's edges do not follow its clock")
    return Release(time=float(0.5 * (low_start + low_end) - reset_delay),
                   div_first=float(low_end + stage + tail),
                   margin=float(0.5 * (low_end - low_start)))


def divider_start(env, wave):
    """d2's edges, the reset's crossing and the divider's edges after it, from one run."""
    t, half = wave["time"], env.vdd / 2
    crossing = measure.crossings(t, wave["v(div_rst_n)"], half, +1)
    if crossing.size < 1:
        raise spice.SimulationError("the divider's reset never rose")
    div = measure.crossings(t, wave["v(div_out)"], half, +1)
    return (measure.crossings(t, wave["v(xtop.d2)"], half, +1),
            measure.crossings(t, wave["v(xtop.d2)"], half, -1),
            float(crossing[0]), div[div > crossing[0]])


# ------------------------------------------------------------------------------
# Preset state
# ------------------------------------------------------------------------------

@dataclasses.dataclass(frozen=True)
class Preset:
    start:     float    # .ic of vtune and C1's node, V
    release:   float    # start of the reset's ramp, s
    div_first: float    # first divider edge after the reset's release, s
    div_edge:  float    # the next one, the first a whole divider period long, s
    ref_delay: float    # reference source edge to the PFD's reference input, s
    vtune:     float    # vtune at the first reference edge, phase_error before it, V
    zero:      float    # C1's node then, V
    margin:    float    # smallest release margin of the phase runs, s
    runs:      int      # phase runs, each after its own timing run
    cpu:       float    # CPU of the timing and phase runs, s


def timing_run(env, band, start, icp=0, shift=0.0, nodes="", name="timing"):
    """The release that every later run uses, the divider edge it gives and the reference
    path's delay, with the pump off and the reference held until the divider has started.

    shift moves this run's own release, which stands for another QVCO phase there. With
    cp_en low the pump's switch nodes float and share charge with vtune at every UP or DN
    edge, so this run's vtune is not used.
    """
    folder = env.folder / name
    release = RESET_RELEASE + shift
    stop = release + TIMING_LENGTH
    deck = loop_deck(env, band, start, "0", bench.reference(release + 2e-9), stop,
                     "loop timing run", icp, release, nodes)
    _, cpu = spice.run_timed(deck, folder, name="loop", urgent=True)
    wave = spice.read_raw(folder / "loop.raw")
    t, half = wave["time"], env.vdd / 2
    rises, falls, crossing, div = divider_start(env, wave)
    source = measure.crossings(t, wave["v(refsrc)"], half, +1)
    ref = measure.crossings(t, wave["v(ref)"], half, +1)
    d4 = measure.crossings(t, wave["v(xtop.d4)"], half, +1)
    if div.size < 1 or source.size < 1 or ref.size < 1:
        raise spice.SimulationError("timing run shows no divider edge or no reference edge")
    plan = plan_release(rises, falls, crossing, crossing - release, d4, div[0])
    return plan, ref[0] - source[0], cpu, stop


def phase_run(env, band, start, name, phase_error, plan, ref_delay, icp=0, nodes=""):
    """The whole run's deck up to its second divider edge: the pump on and one reference
    edge meeting the divider's first, so vtune and C1's node phase_error before the second
    divider edge are where the whole run starts."""
    folder = env.folder / name
    stop = plan.div_first + 1 / bench.FREF + 1e-9
    deck = loop_deck(env, band, start, "vdd",
                     bench.reference_edges(reference_rises(plan.div_first, None, ref_delay, 0)),
                     stop, f"loop phase run {name}", icp, plan.time, nodes)
    _, cpu = spice.run_timed(deck, folder, name="loop", urgent=True)
    wave = spice.read_raw(folder / "loop.raw")
    t = wave["time"]
    rises, falls, crossing, div = divider_start(env, wave)
    if div.size < 2:
        raise spice.SimulationError(f"phase run {name} shows fewer than two divider edges")
    if abs(div[0] - plan.div_first) > EDGE_SLIP:
        raise spice.SimulationError(f"phase run {name}: the divider's first edge is "
                                    f"{(div[0] - plan.div_first) * 1e12:.0f} ps from the "
                                    f"timing run's prediction")
    margin = release_margin(rises, falls, crossing)
    before = div[1] - phase_error - SAMPLE_BEFORE
    vtune = measure.clock_value(t, wave["v(vtune)"], rises, before, SAMPLE_PERIODS)
    zero = measure.clock_value(t, wave["v(xtop.xfilter.zero)"], rises, before,
                               SAMPLE_PERIODS)
    return div[1], vtune, zero, margin, cpu, stop


def preset(env, band, target, phase_error, icp=0, shift=0.0, nodes=""):
    """Start voltage whose vtune, after the QVCO's start-up has moved it, sits at target
    when the first reference edge arrives.

    A timing run places the release and the reference; the phase runs are then the whole
    run's own deck up to its start. The first correction takes the move as independent of
    the start; where the second run still misses by more than MISS a third starts on the
    secant. Every new start gets its own timing run, because the divider's first stage can
    come up in the other phase from another start (at tt on commit f00175b's drawing a
    9 mV move turned the release margin from +191 to -184 ps).
    """
    starts, reached, margins = [], [], []
    start = target
    runs, cpu = 0, 0.0
    while True:
        plan, ref_delay, used, _ = timing_run(env, band, start, icp, shift, nodes,
                                              name=f"timing{runs + 1}" if runs else "timing")
        cpu += used
        div_edge, vtune, zero, margin, used, _ = phase_run(
            env, band, start, f"phase{runs + 1}", phase_error, plan, ref_delay, icp, nodes)
        cpu, runs = cpu + used, runs + 1
        starts.append(start)
        reached.append(vtune)
        margins.append(margin)
        if abs(vtune - target) <= MISS or runs == PHASE_RUNS:
            break
        if runs == 1:
            start = target - (vtune - target)
            continue
        slope = (reached[-1] - reached[-2]) / (starts[-1] - starts[-2])
        if slope <= 0:
            break
        start = start + (target - vtune) / slope
    return Preset(start=start, release=plan.time, div_first=plan.div_first,
                  div_edge=div_edge, ref_delay=ref_delay, vtune=vtune, zero=zero,
                  margin=min(margins), runs=runs, cpu=cpu)


# ------------------------------------------------------------------------------
# Closed loop
# ------------------------------------------------------------------------------

@dataclasses.dataclass
class ClosedRun:
    t:          np.ndarray
    wave:       dict
    first_ref:  float
    cpu:        float


def closed_span(state, phase_error, cycles):
    """First regular reference edge and end of a closed run from the preset state."""
    first_ref = state.div_edge - phase_error
    return first_ref, first_ref + cycles / bench.FREF


def closed(env, band, state, phase_error, cycles, name, extra_save="", icp=0, nodes=""):
    """The whole transistor deck from the preset state for a number of reference cycles.

    A reference edge meets the divider's first edge, so the pump does not act on it, and
    the next comes phase_error before the divider's second edge, which is the phase step;
    the reference is regular from there on.
    """
    first_ref, stop = closed_span(state, phase_error, cycles)
    rises = reference_rises(state.div_first, first_ref, state.ref_delay, cycles + 1)
    deck = loop_deck(env, band, state.start, "vdd", bench.reference_edges(rises), stop,
                     f"loop closed on transistors, {cycles} reference cycles", icp,
                     state.release, nodes)
    if extra_save:
        deck = deck.replace("save v(refsrc)", f"save {extra_save} v(refsrc)")
    _, cpu = spice.run_timed(deck, env.folder / name, name="loop", urgent=True)
    wave = spice.read_raw(env.folder / name / "loop.raw")

    t = wave["time"]
    before = t < state.div_first - 300e-12
    quiet = max(wave["v(xtop.up)"][before].max(), wave["v(xtop.dn)"][before].max())
    if quiet > env.vdd / 2:
        raise spice.SimulationError(f"the pump acted before the first reference edge "
                                    f"({quiet:.2f} V on up or dn), so the preset state is lost")
    return ClosedRun(t=t, wave=wave, first_ref=first_ref, cpu=cpu)


def first_pulse(ref, div, reach):
    """Each reference edge, or the divider edge before it where one lies within reach."""
    ref = measure._vector(ref, "ref")
    div = measure._vector(div, "div")
    measure._increasing(ref, "ref", strict=True)
    measure._increasing(div, "div", strict=True)
    index = np.searchsorted(div, ref) - 1
    ahead = np.where(index >= 0, div[np.maximum(index, 0)], -np.inf)
    return np.where(ref - ahead < reach, ahead, ref)


def edges(env, run):
    """Reference and divider rising edges at the PFD's inputs from the first reference
    edge on, with vtune and C1's node just before each reference cycle's first pulse edge
    (the reference edge, or a divider edge less than half a period ahead of it), as the
    loop model reads them."""
    half = env.vdd / 2
    t = run.t
    ref = measure.crossings(t, run.wave["v(ref)"], half, +1)
    div = measure.crossings(t, run.wave["v(div_out)"], half, +1)
    clock = measure.crossings(t, run.wave["v(xtop.d2)"], half, +1)
    ref = ref[ref > run.first_ref - 100e-12]
    div = div[div > run.first_ref - 2e-9]
    before = first_pulse(ref, div, 0.5 / bench.FREF) - SAMPLE_BEFORE
    vtune, zero = ([measure.clock_value(t, run.wave[name], clock, instant, SAMPLE_PERIODS)
                    for instant in before]
                   for name in ("v(vtune)", "v(xtop.xfilter.zero)"))
    return ref, div, np.array(vtune), np.array(zero)


def qvco_counts(run, div):
    """QVCO cycles in each divider cycle of a closed run that saved the I tank."""
    vco = measure.crossings(run.t, run.wave["v(xtop.ip)"] - run.wave["v(xtop.in)"], 0.0, +1)
    return [int(np.sum((vco > a) & (vco <= b))) for a, b in zip(div[:-1], div[1:])]


# ------------------------------------------------------------------------------
# Settling run: behavioural oscillator and dividers, transistor PFD, pump and filter
# ------------------------------------------------------------------------------

def settle(env, points, cvar, start, ref_delay, phase_error, run_time):
    """The loop from the preset state with the QVCO and its dividers as one excess-phase
    integrator through three (vtune, frequency) points of this corner's curve."""
    (v0, f0), (v1, f1), (v2, f2) = points
    c2, c1, c0 = np.polyfit([v0, v1, v2], [f0, f1, f2], 2)
    source = 5e-9
    first_ref = source + 50e-12 + ref_delay
    first_div = first_ref + phase_error
    stop = first_ref + run_time
    target = bench.FREF * bench.NDIV
    deck = bench.head(env, "loop settling, behavioural oscillator and dividers") + f"""
Vdd      vdd    0  {{vdd}}
{bench.reference(source)}
* QVCO and dividers: phi is the divider's excess phase, fvco fitted at this corner
Bphi     0  phi  I = 2*pi*(({c2:.8e})*v(vtune)*v(vtune) + ({c1:.8e})*v(vtune) + ({c0:.8e}) - {target:.8e})/{bench.NDIV}
Cphi     phi  0  1
Bdiv     div_out  0  V = {{vdd}}/2*(1 + tanh(40*sin(2*pi*{bench.FREF:.8e}*(time - {first_div:.6e}) + v(phi))))
Cvar     vtune  0  {cvar:.5e}

Xpfd     vdd 0 ref div_out up upb dn dnb in_window  pfd
Xcp      vdd 0 up upb dn dnb vtune vdd vdd 0  cp
Xfilter  vtune 0  loop_filter

.ic v(vtune)={start:.5f} v(xfilter.zero)={start:.5f} v(phi)=0 v(xpfd.upn)={{vdd}} v(xpfd.dnn)={{vdd}}

.control
save v(ref) v(div_out) v(vtune) v(up) v(dn)
tran 0.1p {stop:.6g} 0 {SETTLE_STEP:.3g}
write settle.raw
.endc
.end
"""
    _, cpu = spice.run_timed(deck, env.folder / "settle", name="settle")
    wave = spice.read_raw(env.folder / "settle" / "settle.raw")
    state, offsets, ref_edges = measure.loop_lock(wave["time"], wave["v(ref)"],
                                                  wave["v(div_out)"], wave["v(vtune)"],
                                                  env.vdd / 2)
    return state, offsets, cpu
