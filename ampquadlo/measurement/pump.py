# ==============================================================================
# pump.py   charge-pump currents, servo loop, tones and spur
# ==============================================================================

import concurrent.futures
import re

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
# inputs at tt, past the loop's 300 ps phase step on one side and past the frequency
# step's swing through the static offset on the other
SWEEP_OFFSETS = (-480e-12, -360e-12, -240e-12, -160e-12, -100e-12, -60e-12, OFFSET_GUESS,
                 20e-12, 60e-12, 100e-12, 160e-12, 240e-12, 360e-12, 480e-12)
SWEEP_WORKERS = 4
# the detector's local gain, from runs this far either side of the zero-charge offset
GAIN_STEP = 10e-12
RIPPLE_WINDOW = 2
STEP_MAX = 20e-12

# past the last reference edge, long enough for the window's sample at the slow corner
END_MARGIN = 2.5e-9

# DN servo's loop gain. The deck breaks the loop in its own copy of the pump, renamed
# SERVO_PUMP: the gates of the servo amplifier's replica-side pair (its XA2 devices on
# the replica node xr) move to SERVO_BREAK, and a zero-volt source Vservo joins the two.
SERVO_START = 1e3
SERVO_STOP = 3e9
SERVO_PER_DECADE = 40
SERVO_PUMP = "cp_servo_break"
SERVO_AMPLIFIER = "xa2"
SERVO_NODE = "xr"
SERVO_BREAK = "xrg"

# Held currents. vtune steps by 20 mV as the run starts, so that the servo settles from
# a disturbance and not from the operating point, which an unstable servo also has.
HELD_STEP = 20e-3
HELD_STEP_AT = 10e-9
HELD_SETTLE = 0.5e-6
HELD_AVERAGE = 1.0e-6
HELD_STEP_MAX = 1e-9

# Tone below fref. The long run settles for 16 reference periods and is read over the
# next 82, just over 1 us, with 200 ps steps. With the default reltol those steps gave
# a tone at fref five times that of the short runs at slow_cold, so it runs at 1e-4.
TONE_SETTLE_CYCLES = 16
TONE_PERIODS = 82
TONE_STEP_MAX = 200e-12
TONE_RELTOL = 1e-4
TONE_GUARD_BINS = 2
TONE_OVERSAMPLE = 8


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
    return switched_deck(env, "charge pump UP and DN currents",
                         "Vtune    vtune  0  0.575", steps, code)


def switched_deck(env, title, source, steps, code):
    """Deck of the pump with each switch pair's gate held by kit inverters from a DC level
    (Vupon, Vdnon), vtune from the given source lines, and the given control steps."""
    icp0, icp1 = (bench.level(bit) for bit in code)
    return bench.head(env, title) + f"""
Vdd      vdd    0  {{vdd}}
{source}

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


def held_deck(env, vtune_values, code=ICP_CODE):
    """Transient deck that holds UP, then DN, on at each vtune, and writes the current
    into vtune of each run."""
    steps = []
    stop = HELD_SETTLE + HELD_AVERAGE
    for index, vtune in enumerate(vtune_values):
        for name, up_on, dn_on in (("iup", 1, 0), ("idn", 0, 1)):
            steps += [f"alter Vtune dc = {vtune:.5f}",
                      f"alter Vupon dc = {env.vdd * up_on:.4f}",
                      f"alter Vdnon dc = {env.vdd * dn_on:.4f}",
                      f"tran 0.1n {stop:.4g} 0 {HELD_STEP_MAX:.3g}",
                      f"let current = {'' if up_on else '-'}i(Vtune)",
                      f"write {name}_{index}.raw current",
                      "destroy all"]
    source = (f"Vtune    vset   0  0.575\n"
              f"Vstep    vtune  vset  pulse({-HELD_STEP:.4g} 0 {HELD_STEP_AT:.4g} 1n 1n 1 2)")
    return switched_deck(env, "charge pump UP and DN currents held on", source, steps, code)


def held_mean(t, i, start, stop):
    """Mean and peak-to-peak of a current over [start, stop], A."""
    t, i = measure._waveform(t, ("i", i))
    if not t[0] <= start < stop <= t[-1]:
        raise ValueError(f"window {start:.4g} to {stop:.4g} s lies outside the record "
                         f"({t[0]:.4g} to {t[-1]:.4g} s)")
    inside = (t > start) & (t < stop)
    tw = np.concatenate([[start], t[inside], [stop]])
    iw = np.concatenate([[np.interp(start, t, i)], i[inside], [np.interp(stop, t, i)]])
    return float(np.trapezoid(iw, tw) / (stop - start)), float(np.ptp(iw))


def held_currents(env, vtune_values, code=ICP_CODE, folder=None):
    """UP and DN currents at each vtune from transient runs with the switch held on,
    averaged over HELD_AVERAGE after HELD_SETTLE, A, as (iup, idn, swing). swing is the
    largest peak-to-peak of a current over its average's window, as a share of that
    average; a servo in a limit cycle shows there."""
    values = [float(v) for v in vtune_values]
    if not values:
        raise ValueError("no vtune values given")
    folder = folder or env.folder / "held_currents"
    spice.run(held_deck(env, values, code), folder, name="held")
    found = {"iup": [], "idn": []}
    swing = 0.0
    for index, vtune in enumerate(values):
        for name in ("iup", "idn"):
            wave = spice.read_raw(folder / f"{name}_{index}.raw")
            if "time" not in wave or "i(current)" not in wave:
                raise spice.SimulationError(f"{name}_{index}.raw holds no current "
                                            f"(vtune {vtune:.3f} V)")
            mean, spread = held_mean(wave["time"], wave["i(current)"], HELD_SETTLE,
                                     HELD_SETTLE + HELD_AVERAGE)
            found[name].append(mean)
            swing = max(swing, spread / abs(mean) if mean else np.inf)
    return np.array(found["iup"]), np.array(found["idn"]), swing


# ------------------------------------------------------------------------------
# DN servo
# ------------------------------------------------------------------------------

def servo_break(text, cell="cp"):
    """The pump's subcircuit from a netlist's text, renamed SERVO_PUMP, with the gates of
    the servo amplifier's replica-side pair moved from xr to xrg and a zero-volt source
    Vservo from xr to xrg. The pair must be one NMOS and one PMOS of the kit, and xrg a
    node the pump does not already have."""
    found = spice.subcircuit(text, cell)
    if found is None:
        raise ValueError(f"the netlist holds no subcircuit {cell}")
    ports, lines = found
    if any(word.endswith(":") for word in ports):
        raise ValueError(f"subcircuit {cell} takes parameters, which the break does not copy")
    body, moved = [], []
    for line in lines:
        words = line.split()
        if words[0] in (".subckt", ".ends"):
            raise ValueError(f"subcircuit {cell} holds another subcircuit")
        if SERVO_BREAK in words[1:]:
            raise ValueError(f"subcircuit {cell} already has a node {SERVO_BREAK}")
        if words[0].startswith(SERVO_AMPLIFIER) and len(words) > 5 and words[2] == SERVO_NODE:
            words[2] = SERVO_BREAK
            moved.append(words[5])
        body.append(" ".join(words))
    if sorted(moved) != ["sg13_lv_nmos", "sg13_lv_pmos"]:
        raise ValueError(f"subcircuit {cell}'s servo amplifier has {len(moved)} devices on "
                         f"{SERVO_NODE} ({', '.join(moved) or 'none'}), not one NMOS and one "
                         "PMOS")
    return "\n".join([f".subckt {SERVO_PUMP} {' '.join(ports)}", *body,
                      f"vservo {SERVO_NODE} {SERVO_BREAK} 0", f".ends {SERVO_PUMP}", ""])


def servo_deck(env, vtune_values, code=ICP_CODE):
    """ac deck of the servo's loop, broken at the zero-volt source Vservo between the
    replica node xr and the amplifier's inputs in the deck's own copy of the pump (see
    servo_break), with both switch pairs on the dummy. Each vtune gets a voltage
    injection in Vservo and a current injection into the amplifier's side."""
    steps = []
    sweep = f"ac dec {SERVO_PER_DECADE} {SERVO_START:.4g} {SERVO_STOP:.4g}"
    for index, vtune in enumerate(vtune_values):
        steps += [f"alter Vtune dc = {vtune:.5f}",
                  "alter @v.xcp.vservo[acmag] = 1",
                  "alter @Iservo[acmag] = 0",
                  sweep,
                  f"let driver = v(xcp.{SERVO_NODE})",
                  f"let load = v(xcp.{SERVO_BREAK})",
                  f"write servo_v_{index}.raw driver load",
                  "alter @v.xcp.vservo[acmag] = 0",
                  "alter @Iservo[acmag] = 1",
                  sweep,
                  "let through = i(v.xcp.vservo)",
                  f"write servo_i_{index}.raw through",
                  "destroy all"]
    icp0, icp1 = (bench.level(bit) for bit in code)
    broken = servo_break(env.netlist.read_text())
    return bench.head(env, "charge pump DN servo loop gain") + broken + f"""
Vdd      vdd    0  {{vdd}}
Vtune    vtune  0  0.575

* pump first, as in every deck of the pump bench
Xcp      vdd 0 0 vdd 0 vdd vtune vdd {icp0} {icp1}  {SERVO_PUMP}
Iservo   0  xcp.{SERVO_BREAK}  dc 0  ac 0

.control
{chr(10).join(steps)}
.endc
.end
"""


def loop_gain(v_driver, v_load, i_through, i_injected=1.0):
    """Loop gain T at a break, closed loop 1/(1 + T), from Middlebrook's two injections:
    a voltage source in series, with v_driver and v_load on its two sides, and a current
    i_injected into the load side with the source at zero, of which i_through comes from
    the driver's side."""
    v_driver, v_load, i_through = (np.asarray(x, dtype=complex)
                                   for x in (v_driver, v_load, i_through))
    if not v_driver.size or v_driver.shape != v_load.shape or v_load.shape != i_through.shape:
        raise ValueError(f"injection results differ in length or are empty "
                         f"({v_driver.size}, {v_load.size}, {i_through.size})")
    if not (np.all(np.isfinite(v_driver)) and np.all(np.isfinite(v_load))
            and np.all(np.isfinite(i_through))):
        raise ValueError("injection results hold NaN or infinity")
    if np.any(v_load == 0) or np.any(i_through + i_injected == 0):
        raise ValueError("injection results hold a zero where a ratio is taken")
    voltage = -v_driver / v_load
    current = -i_through / (i_through + i_injected)
    return (voltage * current - 1) / (voltage + current + 2)


def phase_margin(frequency, gain):
    """Crossover frequency and phase margin (degrees) of a loop gain T whose closed loop
    is 1/(1 + T). Where |T| crosses 1 more than once, the crossing of least margin."""
    frequency = measure._vector(frequency, "frequency")
    measure._increasing(frequency, "frequency", strict=True)
    gain = np.asarray(gain, dtype=complex)
    if gain.shape != frequency.shape:
        raise ValueError(f"gain has {gain.size} points but frequency has {frequency.size}")
    if frequency[0] <= 0 or not np.all(np.isfinite(gain)) or np.any(gain == 0):
        raise ValueError("frequency must be positive and gain finite and non-zero")
    magnitude = np.abs(gain)
    phase = np.degrees(np.unwrap(np.angle(gain)))
    if magnitude[0] <= 1:
        raise ValueError(f"loop gain is {magnitude[0]:.3g} at {frequency[0]:.3g} Hz, "
                         "not above 1")
    if abs(phase[0]) >= 90:
        raise ValueError(f"loop gain has a phase of {phase[0]:.1f} deg at {frequency[0]:.3g} "
                         "Hz, so the loop is not negative feedback")
    if magnitude[-1] >= 1:
        raise ValueError(f"loop gain is still {magnitude[-1]:.3g} at {frequency[-1]:.3g} Hz")
    above = magnitude >= 1
    found = []
    for k in np.flatnonzero(above[:-1] != above[1:]):
        low, high = np.log(magnitude[k]), np.log(magnitude[k + 1])
        share = low / (low - high)
        log_f = np.log(frequency[k]) + share * (np.log(frequency[k + 1]) - np.log(frequency[k]))
        found.append((float(np.exp(log_f)),
                      float(180 + phase[k] + share * (phase[k + 1] - phase[k]))))
    return min(found, key=lambda crossing: crossing[1])


def worst_margin(margins):
    """Index of the smallest of the phase margins given."""
    margins = measure._vector(margins, "margins")
    return int(np.argmin(margins))


def servo_margins(env, vtune_values, code=ICP_CODE, folder=None):
    """(crossover Hz, phase margin deg) of the DN servo's loop at each vtune."""
    values = [float(v) for v in vtune_values]
    if not values:
        raise ValueError("no vtune values given")
    folder = folder or env.folder / "servo"
    spice.run(servo_deck(env, values, code), folder, name="servo")
    found = []
    for index, vtune in enumerate(values):
        voltage = spice.read_raw(folder / f"servo_v_{index}.raw")
        current = spice.read_raw(folder / f"servo_i_{index}.raw")
        for key, wave in (("v(driver)", voltage), ("v(load)", voltage),
                          ("i(through)", current), ("frequency", voltage),
                          ("frequency", current)):
            if key not in wave:
                raise spice.SimulationError(f"the servo run at {vtune:.3f} V wrote no {key}")
        if not np.array_equal(voltage["frequency"], current["frequency"]):
            raise spice.SimulationError(f"the servo runs at {vtune:.3f} V differ in frequency")
        gain = loop_gain(voltage["v(driver)"], voltage["v(load)"], current["i(through)"])
        try:
            found.append(phase_margin(np.real(voltage["frequency"]), gain))
        except ValueError as error:
            raise ValueError(f"servo at {vtune:.3f} V: {error}") from None
    return found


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


def tone_below(t, v, frequency, periods=None, t_stop=None, guard=TONE_GUARD_BINS,
               oversample=TONE_OVERSAMPLE):
    """Largest component of v below frequency, as (its frequency in Hz, its peak amplitude),
    over whole periods that end at t_stop.

    The line through the window's ends, the mean and the component at frequency are taken
    out, and a Hann-windowed transform is searched in steps of 1/oversample of a bin from
    guard bins above zero to guard bins below frequency. Between those steps the Hann
    window reads a tone at no less than 0.99 of its amplitude at the default oversampling.
    """
    tw, vw, periods = _window(t, v, frequency, t_stop, periods)
    if periods <= 2 * guard:
        raise ValueError(f"{periods} periods leave no bin between the guards of {guard} bins")
    span = tw[-1] - tw[0]
    elapsed = tw - tw[0]
    vw = vw - (vw[0] + (vw[-1] - vw[0]) * elapsed / span)
    vw = vw - np.trapezoid(vw, tw) / span
    carrier = np.exp(2j * np.pi * frequency * elapsed)
    own = 2.0 / span * np.trapezoid(vw * np.conj(carrier), tw)
    vw = vw - np.real(own * carrier)
    weighted = vw * (0.5 - 0.5 * np.cos(2 * np.pi * elapsed / span))
    scale = 2.0 / (0.5 * span)
    steps = np.arange(guard * oversample, (periods - guard) * oversample + 1) / oversample
    frequencies = steps / span
    amplitude = np.empty(frequencies.size)
    for first in range(0, frequencies.size, 64):
        block = frequencies[first:first + 64, None]
        rotation = np.exp(-2j * np.pi * block * elapsed[None, :])
        amplitude[first:first + 64] = scale * np.abs(np.trapezoid(weighted * rotation, tw,
                                                                  axis=1))
    peak = int(np.argmax(amplitude))
    return float(frequencies[peak]), float(amplitude[peak])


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


def source_period(text):
    """Period of the first pulse source in a deck's text, s."""
    match = re.search(r"pulse\(([^)]*)\)", text)
    if not match:
        raise ValueError("the text holds no pulse source")
    return float(match.group(1).split()[-1])


def ripple_deck(env, offset, cycles, cvar, code=ICP_CODE, vtune=VTUNE, step=STEP_MAX,
                reltol=None):
    """The divider edge leads or lags the reference by offset (s) at the sources."""
    icp0, icp1 = (bench.level(bit) for bit in code)
    clock_delay = REF_DELAY + offset - CLOCK_TO_DIV
    stop = REF_DELAY + cycles * TREF + END_MARGIN

    # The divider's clock runs at exactly half the period of the reference's source
    # line, which bench.reference() rounds to six digits. At half of TREF the edges
    # slid 7.7 fs a cycle apart, and over a microsecond the time steps that they shifted
    # moved the divider's edge by 2 to 6 ps against the reference, a tone near 2 MHz on
    # vtune as large as the one at fref.
    reference = bench.reference(REF_DELAY)
    half = source_period(reference) / 2
    return bench.head(env, "pump ripple at the zero-net-charge offset") + f"""
Vdd      vdd    0  {{vdd}}

* pump first, as in the current deck, so that a sampled run draws the same pump
Xcp      vdd 0 up upb dn dnb pump vdd {icp0} {icp1}  cp
Vpump    pump  vtune  0
Xfilter  vtune 0  loop_filter

* the QVCO's varactors, as their small-signal load at the operating point
Cvar     vtune  0  {cvar:.5e}

{reference}
* divider edge from a div_tspc stage, clocked at twice the reference
Vclk     clksrc 0  pulse(0 {{vdd}} {clock_delay:.6e} 60p 60p {half / 2 - 60e-12:.9e} {half:.9e})
Rclk     clksrc clk  100
Xdiv     vdd 0 clk div divb vdd  div_tspc

Xpfd     vdd 0 ref div up upb dn dnb in_window  pfd
{reference_loads(env)}
.ic v(vtune)={vtune} v(xfilter.zero)={vtune} v(xpfd.upn)={{vdd}} v(xpfd.dnn)={{vdd}} v(xdiv.qb)={{vdd}}

.control
save v(ref) v(div) v(vtune) v(upb) v(dn) i(vpump) v(xpfd.refn) v(xpfd.divn) v(xpfd.wclk)
{f"option reltol={reltol:g}" if reltol else ""}
tran 1p {stop:.6e} 0 {step:.3g}
write ripple.raw
.endc
.end
"""


def ripple_run(env, offset, cycles, cvar, name, vtune=VTUNE, step=STEP_MAX, reltol=None):
    folder = env.folder / name
    spice.run(ripple_deck(env, offset, cycles, cvar, vtune=vtune, step=step, reltol=reltol),
              folder, name="ripple")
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


def zero_charge(env, cvar, icp, first=None, vtune=VTUNE, prefix="ripple"):
    """Figures at the offset whose net charge is zero, interpolated between a run at a
    guessed offset and one a secant step away, with that offset at the sources as
    "source". Both runs end at the same instant, so their tones share a phase reference.
    first holds the guessed offset's figures where another sweep has already run that
    deck."""
    if first is None:
        first = ripple_figures(env, ripple_run(env, OFFSET_GUESS, RIPPLE_CYCLES, cvar,
                                               f"{prefix}_0", vtune))

    # the net charge was seen to grow about 1.4 times as fast as Icp with the offset
    step = -first["charge"] / (CHARGE_SLOPE * icp)
    second = ripple_figures(env, ripple_run(env, OFFSET_GUESS + step, RIPPLE_CYCLES, cvar,
                                            f"{prefix}_1", vtune))
    if (second["charge"] - first["charge"]) / step <= 0:
        raise spice.SimulationError("net charge does not grow with the divider's delay")
    share = -first["charge"] / (second["charge"] - first["charge"])
    figures = {key: first[key] + share * (second[key] - first[key]) for key in first}
    figures["charge_last"] = second["charge"]
    figures["source"] = OFFSET_GUESS + share * step
    return figures


def tones_at_zero_charge(env, cvar, source, vtune=VTUNE, name="ripple_long"):
    """Tone at fref and the largest tone below it over TONE_PERIODS whole reference
    periods of a long ripple run at the source offset of zero net charge, as a dict of
    fref (V), below (V) and below_hz.

    The long run's looser steps leave it up to about 1 fC a cycle from zero net charge
    (fast), which raises its own tone at fref up to four times over that of the short
    runs, so a tone below fref is judged against theirs (tone_db)."""
    wave = ripple_run(env, source, TONE_SETTLE_CYCLES + TONE_PERIODS, cvar, name, vtune,
                      TONE_STEP_MAX, TONE_RELTOL)
    t, v = wave["time"], wave["v(vtune)"]
    at_fref = tone_amplitude(t, v, bench.FREF, periods=TONE_PERIODS)
    below_hz, below = tone_below(t, v, bench.FREF, periods=TONE_PERIODS)
    return {"fref": at_fref, "below": below, "below_hz": below_hz}


def tone_db(tone, reference):
    """A tone's amplitude against a reference amplitude, dB."""
    for name, value in (("tone", tone), ("reference", reference)):
        if not np.isfinite(value) or value <= 0:
            raise ValueError(f"{name} must be positive, got {value!r}")
    return float(20 * np.log10(tone / reference))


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


def local_gain(env, vtune, cvar, icp):
    """The PFD and pump's small-signal gain at vtune, A: the net charge a cycle against the
    offset at the PFD's inputs, between ripple runs GAIN_STEP either side of the
    zero-charge offset."""
    prefix = f"gain_v{vtune:.4f}"
    zero = zero_charge(env, cvar, icp, vtune=vtune, prefix=prefix)
    sides = [ripple_figures(env, ripple_run(env, zero["source"] + step, RIPPLE_CYCLES, cvar,
                                            f"{prefix}_{name}", vtune))
             for name, step in (("early", -GAIN_STEP), ("late", GAIN_STEP))]
    span = sides[1]["offset"] - sides[0]["offset"]
    if span <= 0:
        raise spice.SimulationError(f"the offsets at the PFD at {vtune:.3f} V do not follow "
                                    "those of the sources")
    return (sides[1]["charge"] - sides[0]["charge"]) / span


def local_gains(env, volts, cvar, icp, workers=SWEEP_WORKERS):
    """local_gain at each of volts side by side, with the QVCO's load cvar(v) and the
    pump's current icp(v) there."""
    with concurrent.futures.ThreadPoolExecutor(workers) as pool:
        return list(pool.map(lambda v: local_gain(env, v, cvar(v), icp(v)), volts))
