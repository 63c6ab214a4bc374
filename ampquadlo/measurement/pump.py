# ==============================================================================
# pump.py   charge-pump currents, ripple tone and reference spur
# ==============================================================================

import concurrent.futures

import numpy as np

from ampquadlo.measurement import measure
from ampquadlo.runs import bench, spice

# icp[1:0] = 00, the logic's reset code, as (icp0, icp1)
ICP_CODE = (0, 0)
VTUNE = 0.45
TREF = 1 / bench.FREF

# zero-net-charge search
REF_DELAY = 2e-9
CLOCK_TO_DIV = 15e-12
OFFSET_GUESS = -20e-12
CHARGE_SLOPE = 1.4
RIPPLE_CYCLES = 6
# divider source offsets of the edge charge's sweep, about 65 ps later at the PFD's
# inputs at tt, from beyond the static offset to past the loop's 300 ps phase step
SWEEP_OFFSETS = (-60e-12, OFFSET_GUESS, 20e-12, 60e-12, 100e-12, 160e-12, 240e-12, 360e-12,
                 480e-12)
SWEEP_WORKERS = 3
RIPPLE_WINDOW = 2
STEP_MAX = 20e-12

# past the last reference edge, long enough for the window's sample at the slow corner
END_MARGIN = 2.5e-9


# ------------------------------------------------------------------------------
# Pump currents
# ------------------------------------------------------------------------------

def currents_deck(env, vtune_values, code=ICP_CODE):
    """DC deck that holds vtune at each value and reads the UP and DN currents in turn."""
    steps = []
    for index, vtune in enumerate(vtune_values):
        for name, up_on, dn_on in (("iup", 1, 0), ("idn", 0, 1)):
            steps += [f"alter Vtune dc = {vtune:.5f}",
                      f"alter Vupon dc = {env.vdd * up_on:.4f}",
                      f"alter Vdnon dc = {env.vdd * dn_on:.4f}",
                      "op",
                      f"let current = {'' if up_on else '-'}i(Vtune)",
                      f'echo "{name}_{index} = $&current"',
                      "destroy all"]
    icp0, icp1 = (bench.level(bit) for bit in code)
    return bench.head(env, "charge pump UP and DN currents") + f"""
Vdd      vdd    0  {{vdd}}
Vtune    vtune  0  0.575

* The pump is the first instance in every deck of the pump bench, so that a
* sampled run draws the same pump mismatch in each of them.
Xcp      vdd 0 up upb dn dnb vtune vdd {icp0} {icp1}  cp

* switch gates held by kit inverters from DC levels
Vupon    upon   0  0
Vdnon    dnon   0  0
Xupb     upb  upon  vdd 0  sg13g2_inv_1
Xup      up   upb   vdd 0  sg13g2_inv_1
Xdnb     dnb  dnon  vdd 0  sg13g2_inv_1
Xdn      dn   dnb   vdd 0  sg13g2_inv_1

.control
{chr(10).join(steps)}
.endc
.end
"""


def pump_currents(env, vtune_values, code=ICP_CODE, folder=None):
    """UP and DN currents of the pump at each vtune, A, as (iup, idn) arrays.

    Each current is read with its own switch on and the other pair steered to the
    dummy, and both are positive for a working pump.
    """
    values = [float(v) for v in vtune_values]
    if not values:
        raise ValueError("no vtune values given")
    folder = folder or env.folder / "pump_currents"
    found = spice.figures(spice.run(currents_deck(env, values, code), folder, name="currents"))
    iup, idn = [], []
    for index, vtune in enumerate(values):
        for name, store in (("iup", iup), ("idn", idn)):
            key = f"{name}_{index}"
            if key not in found:
                raise spice.SimulationError(f"the current deck printed no {key} (vtune {vtune:.3f} V)")
            store.append(found[key])
    return np.array(iup), np.array(idn)


def mismatch_pct(iup, idn):
    """Largest |Iup - Idn| over the mean of the two, %, and the index where it occurs."""
    iup = measure._vector(iup, "iup")
    idn = measure._vector(idn, "idn")
    if iup.size != idn.size:
        raise ValueError(f"iup has {iup.size} values but idn has {idn.size}")
    bad = np.flatnonzero((iup <= 0) | (idn <= 0))
    if bad.size:
        raise ValueError(f"pump current at index {bad[0]} is not positive "
                         f"(iup {iup[bad[0]]:.4g}, idn {idn[bad[0]]:.4g})")
    mismatch = 200.0 * np.abs(iup - idn) / (iup + idn)
    worst = int(np.argmax(mismatch))
    return float(mismatch[worst]), worst


# ------------------------------------------------------------------------------
# Ripple and spur
# ------------------------------------------------------------------------------

def _window(t, values, frequency, t_stop, periods):
    """Whole periods that end at t_stop (as many as fit when periods is None), with both
    ends interpolated."""
    if not np.isfinite(frequency) or frequency <= 0:
        raise ValueError(f"frequency must be positive, got {frequency!r}")
    t, values = measure._waveform(t, ("values", values))
    stop = t[-1] if t_stop is None else float(t_stop)
    if not t[0] < stop <= t[-1]:
        raise ValueError(f"t_stop {stop:.6g} s lies outside the record "
                         f"({t[0]:.6g} to {t[-1]:.6g} s)")
    period = 1.0 / frequency
    fit = int(np.floor((stop - t[0]) / period + 1e-9))
    if fit < 1:
        raise ValueError(f"the record is {stop - t[0]:.4g} s long, shorter than one "
                         f"period of {period:.4g} s")
    if periods is None:
        periods = fit
    elif not 1 <= periods <= fit:
        raise ValueError(f"{periods} periods asked for, but {fit} fit before t_stop")
    start = stop - periods * period
    inside = (t > start) & (t < stop)
    tw = np.concatenate([[start], t[inside], [stop]])
    vw = np.concatenate([[np.interp(start, t, values)], values[inside],
                         [np.interp(stop, t, values)]])
    return tw, vw, periods


def tone(t, v, frequency, t_stop=None, periods=None):
    """Complex amplitude of the component of v at frequency, from a one-bin DFT over whole
    periods that end at t_stop (the end of the record when not given), as many as fit
    when periods is not given. The phase is taken from the window's start, so that
    v = A cos(2 pi f (t - start) + phi) gives A exp(j phi).

    A straight drift across the window is taken out by the line through its two ends,
    which leaves every periodic component as it is.
    """
    tw, vw, periods = _window(t, v, frequency, t_stop, periods)
    span = tw[-1] - tw[0]
    vw = vw - (vw[0] + (vw[-1] - vw[0]) * (tw - tw[0]) / span)
    rotation = np.exp(-2j * np.pi * frequency * (tw - tw[0]))
    return complex(2.0 / span * np.trapezoid(vw * rotation, tw))


def tone_amplitude(t, v, frequency, t_stop=None, periods=None):
    """Peak amplitude of the component of v at frequency, as tone() measures it."""
    return abs(tone(t, v, frequency, t_stop, periods))


def charge_per_period(t, i, frequency, t_stop=None, periods=None):
    """Mean charge that a current delivers in one period, over whole periods that end at
    t_stop, C."""
    tw, iw, periods = _window(t, i, frequency, t_stop, periods)
    return float(np.trapezoid(iw, tw) / periods)


def spur_dbc(kvco, amplitude, fref):
    """Reference spur of a narrowband FM tone: vtune ripple of peak amplitude (V) at fref
    (Hz) on an oscillator of gain kvco (Hz/V), dBc."""
    for name, value in (("kvco", kvco), ("amplitude", amplitude), ("fref", fref)):
        if not np.isfinite(value) or value <= 0:
            raise ValueError(f"{name} must be positive, got {value!r}")
    return float(20 * np.log10(kvco * amplitude / (2 * fref)))


# ------------------------------------------------------------------------------
# PFD, pump and filter at the zero-net-charge offset
# ------------------------------------------------------------------------------

def reference_loads(env):
    """The top level's other loads on the reference, when the configuration hands the
    bench their cells: the window comparators in vt_preset and the monitor's comparator.
    Their clock inputs slow the reference edge, which moves the static offset."""
    text = env.netlist.read_text().lower()
    if ".subckt vt_preset " not in text or ".subckt mon_comp " not in text:
        return ""
    return """
* the reference's other loads in the top level
Xpreset  vdd 0 vtune 0 ref vt_low vt_high vdd  vt_preset
Vmoncm   moncm  0  0.84
Xmoncmp  vdd 0 moncm moncm ref comp_out  mon_comp
"""


def ripple_deck(env, offset, cycles, cvar, code=ICP_CODE):
    """The divider edge leads or lags the reference by offset (s) at the sources."""
    icp0, icp1 = (bench.level(bit) for bit in code)
    clock_delay = REF_DELAY + offset - CLOCK_TO_DIV
    stop = REF_DELAY + cycles * TREF + END_MARGIN
    return bench.head(env, "pump ripple at the zero-net-charge offset") + f"""
Vdd      vdd    0  {{vdd}}

* pump first, as in the current deck, so that a sampled run draws the same pump
Xcp      vdd 0 up upb dn dnb pump vdd {icp0} {icp1}  cp
Vpump    pump  vtune  0
Xfilter  vtune 0  loop_filter

* the QVCO's varactors, as their small-signal load at the operating point
Cvar     vtune  0  {cvar:.5e}

{bench.reference(REF_DELAY)}
* divider edge from a div_tspc stage, clocked at twice the reference
Vclk     clksrc 0  pulse(0 {{vdd}} {clock_delay:.6e} 60p 60p {TREF / 4 - 60e-12:.6e} {TREF / 2:.6e})
Rclk     clksrc clk  100
Xdiv     vdd 0 clk div divb vdd  div_tspc

Xpfd     vdd 0 ref div up upb dn dnb in_window  pfd
{reference_loads(env)}
.ic v(vtune)={VTUNE} v(xfilter.zero)={VTUNE} v(xpfd.upn)={{vdd}} v(xpfd.dnn)={{vdd}} v(xdiv.qb)={{vdd}}

.control
save v(ref) v(div) v(vtune) v(upb) v(dn) i(vpump) v(xpfd.refn) v(xpfd.divn) v(xpfd.wclk)
tran 1p {stop:.6e} 0 {STEP_MAX:.3g}
write ripple.raw
.endc
.end
"""


def ripple_run(env, offset, cycles, cvar, name):
    folder = env.folder / name
    spice.run(ripple_deck(env, offset, cycles, cvar), folder, name="ripple")
    return spice.read_raw(folder / "ripple.raw")


def edges(t, v, level, direction, start, count):
    found = measure.crossings(t, v, level, direction)
    found = found[found > start]
    if found.size < count:
        raise spice.SimulationError(f"expected {count} edges after {start * 1e9:.2f} ns, "
                                    f"found {found.size}")
    return found[:count]


def cycle_timing(env, wave, cycles):
    """Edges, pulse widths and input delays of the last `cycles` reference cycles, each
    averaged over those cycles, s."""
    t, half = wave["time"], env.vdd / 2
    start = t[-1] - END_MARGIN - cycles * TREF + TREF / 2
    ref = edges(t, wave["v(ref)"], half, +1, start, cycles)
    div = edges(t, wave["v(div)"], half, +1, start, cycles)
    refn = edges(t, wave["v(xpfd.refn)"], half, -1, start, cycles)
    divn = edges(t, wave["v(xpfd.divn)"], half, -1, start, cycles)
    first = np.minimum(ref, div) - 0.5e-9
    up_on = np.array([edges(t, wave["v(upb)"], half, -1, a, 1)[0] for a in first])
    up_off = np.array([edges(t, wave["v(upb)"], half, +1, a, 1)[0] for a in up_on])
    dn_on = np.array([edges(t, wave["v(dn)"], half, +1, a, 1)[0] for a in first])
    dn_off = np.array([edges(t, wave["v(dn)"], half, -1, a, 1)[0] for a in dn_on])
    pulse = np.minimum(up_on, dn_on)
    sample = np.array([edges(t, wave["v(xpfd.wclk)"], half, +1, a, 1)[0] for a in pulse])
    rise = {}
    for node in ("ref", "div"):
        low = edges(t, wave[f"v({node})"], 0.1 * env.vdd, +1, start, cycles)
        high = edges(t, wave[f"v({node})"], 0.9 * env.vdd, +1, start, cycles)
        rise[node] = float(np.mean(high - low))
    return {
        "offset":    float(np.mean(div - ref)),
        "inner":     float(np.mean(divn - refn)),
        "ref_delay": float(np.mean(refn - ref)),
        "div_delay": float(np.mean(divn - div)),
        "up":        float(np.mean(up_off - up_on)),
        "dn":        float(np.mean(dn_off - dn_on)),
        "sample":    float(np.mean(sample - pulse)),
        "ref_rise":  rise["ref"],
        "div_rise":  rise["div"],
    }


def ripple_figures(env, wave):
    """Net charge, fref tone and timing over the last cycles of a ripple run."""
    t = wave["time"]
    found = cycle_timing(env, wave, RIPPLE_WINDOW)
    found["charge"] = charge_per_period(t, wave["i(vpump)"], bench.FREF,
                                             periods=RIPPLE_WINDOW)
    found["tone"] = tone(t, wave["v(vtune)"], bench.FREF, periods=RIPPLE_WINDOW)
    tail = t >= t[-1] - RIPPLE_WINDOW * TREF
    found["ripple_pp"] = float(np.ptp(wave["v(vtune)"][tail]))
    return found


def zero_charge(env, cvar, icp, first=None):
    """Figures at the offset whose net charge is zero, interpolated between a run at a
    guessed offset and one a secant step away. Both runs end at the same instant, so
    their tones share a phase reference. first holds the guessed offset's figures where
    another sweep has already run that deck."""
    if first is None:
        first = ripple_figures(env, ripple_run(env, OFFSET_GUESS, RIPPLE_CYCLES, cvar,
                                               "ripple_0"))

    # the net charge was seen to grow about 1.4 times as fast as Icp with the offset
    step = -first["charge"] / (CHARGE_SLOPE * icp)
    second = ripple_figures(env, ripple_run(env, OFFSET_GUESS + step, RIPPLE_CYCLES, cvar,
                                            "ripple_1"))
    if (second["charge"] - first["charge"]) / step <= 0:
        raise spice.SimulationError("net charge does not grow with the divider's delay")
    share = -first["charge"] / (second["charge"] - first["charge"])
    figures = {key: first[key] + share * (second[key] - first[key]) for key in first}
    figures["charge_last"] = second["charge"]
    return figures


def offset_sweep(env, cvar, offsets=SWEEP_OFFSETS, workers=SWEEP_WORKERS):
    """Figures of ripple runs whose divider source is moved by each of offsets, side by
    side, in the same order."""
    def one(offset):
        name = f"sweep_{offset * 1e12:+.0f}ps"
        return ripple_figures(env, ripple_run(env, offset, RIPPLE_CYCLES, cvar, name))

    with concurrent.futures.ThreadPoolExecutor(workers) as pool:
        found = list(pool.map(one, offsets))
    if np.any(np.diff([figures["offset"] for figures in found]) <= 0):
        raise spice.SimulationError("the offsets at the PFD's inputs do not follow those of "
                                    "the sources")
    return found


def detector_timing(env, cvar, iup, idn):
    """The loop model's PFD at this corner from ripple runs: the reset overlap (the later
    input's pulse) and the window's sample delay after the first pulse edge at the
    zero-net-charge offset, the static offset, and the net charge a cycle against the
    offset at the PFD's inputs.

    Near the static offset the net charge grows about 1.4 times as fast as the pump's
    current with the offset, and far from it a little slower, so the model takes the
    whole sweep and not one value at the static offset.
    """
    sweep = offset_sweep(env, cvar)
    zero = zero_charge(env, cvar, 0.5 * (iup + idn),
                       first=sweep[SWEEP_OFFSETS.index(OFFSET_GUESS)])
    return {"t_reset": min(zero["up"], zero["dn"]), "t_window": zero["sample"],
            "offset": zero["offset"],
            "sweep_offset": [figures["offset"] for figures in sweep],
            "sweep_charge": [figures["charge"] for figures in sweep]}
