# ==============================================================================
# characterise.py   block measurements that the loop model is fitted to
# ==============================================================================

import concurrent.futures
import dataclasses

import numpy as np

from ampquadlo.measurement import measure, startstate, trim, window
from ampquadlo.runs import bench, spice

TRIM_MID = 16
# From the 50 mV start the frequency rings for some 10 ns: in 40 ns driven runs at
# vtune 0.45 V (tt band 4, slow band 6, fast band 1) the window 7-10 ns read 1.8, 2.7
# and 1.6 MHz below the frequency over 27-40 ns at the same vtune, and 11-14 ns read
# 0.3, 0.6 and -0.2 MHz below it. The divider's delay run keeps 12 ns for the cascade
# after release. The step is the loop decks' own (bench.QVCO_STEP).
TUNE_STOP = 14e-9
TUNE_WINDOW = 3e-9
DIVIDER_STOP = 12e-9
TUNE_STEP = bench.QVCO_STEP
# single-thread ngspice runs side by side; four, so that a fault's run, to which signoff
# gives two of the eight cores, still keeps most of them busy (failure note 7.13)
WORKERS = 4

# Trim step runs at two held codes with comp_en high and low. At tt the steps of
# 16 ns runs read over their last 10 LO cycles came within 1 % of those of 40 ns
# runs read over 20 (0.527 and 0.580 against 0.531 and 0.581 deg a code).
TRIM_CODES = (TRIM_MID - 8, TRIM_MID + 8)
TRIM_STOP = 16e-9
TRIM_CYCLES = 10


# ------------------------------------------------------------------------------
# QVCO with every block that loads its tanks
# ------------------------------------------------------------------------------

def qvco_fixture(band, trim=TRIM_MID, comp_en=True, divider=True):
    """QVCO, coils, LO buffers with their mixer loads, divider input, monitor taps.

    Without divider the chain stops at the first TSPC stage, which is all that loads
    cml2cmos: the three stages behind it change no tank node (a tuning run at tt gave
    the same frequency to 1 kHz) and cost 15 % of a tuning run's CPU.
    """
    bits = " ".join(bench.level((band >> k) & 1) for k in range(3))
    code = " ".join(bench.level((trim >> k) & 1) for k in range(5))
    chain = """
Xdiv8    vdd 0 d4 d8 d8b div_rst_n  div_tspc
Xdiv16   vdd 0 d8 d16 d16b div_rst_n  div_tspc
Xdiv32   vdd 0 d16 div_out d32b div_rst_n  div_tspc""" if divider else ""
    return f"""
Xbias    vdd 0 vdd vdd pbias nbias nbias_mon vcm  bias
Xqvco    vdd 0 ip in qp qn vtune {bits} {code} {bench.level(comp_en)} vdd pbias  qvco_core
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
Xdiv4    vdd 0 d2 d4 d4b div_rst_n  div_tspc{chain}

Xmonsel  vdd 0 loip loin loqp loqn 0 ap an bp bn nbias_mon  mon_select
Xmonxor  vdd 0 ap an bp bn xp xn nbias_mon  mon_xor
Xmonseq  vdd 0 loip loin loqp loqn seq vdd nbias  mon_seq
"""


def drive(vtune, held):
    """vtune held by a source, or driven as the loop drives it: through the filter's R,
    with its C2 and the varactors on vtune, from a source at C1's node."""
    if held:
        return f"Vtune    vtune  0  {vtune:.5f}\n"
    return (f"Xfilter  vtune 0  loop_filter\n"
            f"Vc1      xfilter.zero  0  {vtune:.5f}\n")


def tuning_deck(env, band, vtune, held=False, save_divider=False, release=1e-9,
                stop=TUNE_STOP, extra="", start="", kick_q=True, save_extra=""):
    """start holds further .ic terms; kick_q False starts the Q tank at rest, as the
    closed deck does."""
    save = "v(ip) v(in) v(qp) v(qn) v(vtune)" + (" v(d2) v(d4) v(d8) v(d16) v(div_out) v(div_rst_n)"
                                                  if save_divider else "") + save_extra
    kick = dict(startstate.KICK)
    if kick_q:
        kick.update({"qp": kick["ip"], "qn": kick["in"]})
    kick = " ".join(f"v({node})={value:g}" for node, value in kick.items())
    return bench.head(env, f"QVCO tuning band {band} vtune {vtune:.4f}") + f"""
Vdd      vdd    0  {{vdd}}
Vrst     div_rst_n  0  pwl(0 0 {release:.4g} 0 {release + 100e-12:.4g} {{vdd}})
{drive(vtune, held)}{extra}{qvco_fixture(band, divider=save_divider)}
.ic {kick} v(vtune)={vtune:.5f} {start}

* a first step of 0.1 ps, because a start from .ic can stall at the fast corner
.control
save {save}
tran 0.1p {stop:.6g} 0 {TUNE_STEP:.4g}
write tuning.raw
.endc
.end
"""


def tuning_run(env, band, vtune, held=False):
    """Frequency and mean vtune over the last few nanoseconds, and the run's CPU."""
    folder = env.folder / f"tuning_b{band}_v{vtune:.3f}{'_held' if held else ''}"
    _, cpu = spice.run_timed(tuning_deck(env, band, vtune, held), folder, name="tuning")
    wave = spice.read_raw(folder / "tuning.raw")
    t = wave["time"]
    start = TUNE_STOP - TUNE_WINDOW
    f = measure.frequency(t, wave["v(ip)"] - wave["v(in)"], 0.0, t_start=start)
    tail = t >= start
    return f, float(np.mean(wave["v(vtune)"][tail])), cpu


def tuning(env, runs, held=False, workers=WORKERS):
    """Frequencies of (band, vtune) runs, side by side in their own folders."""
    with concurrent.futures.ThreadPoolExecutor(workers) as pool:
        results = list(pool.map(lambda run: tuning_run(env, *run, held=held), runs))
    return results


# ------------------------------------------------------------------------------
# Trim step
# ------------------------------------------------------------------------------

def trim_deck(env, band, code, comp_en, vtune, stop):
    return bench.head(env, f"QVCO trim band {band} code {code} comp_en {int(comp_en)}") + f"""
Vdd      vdd    0  {{vdd}}
Vrst     div_rst_n  0  0
{drive(vtune, held=False)}{qvco_fixture(band, trim=code, comp_en=comp_en, divider=False)}
.ic v(ip)=0.05 v(in)=-0.05 v(qp)=0.05 v(qn)=-0.05 v(vtune)={vtune:.5f}

.control
save v(loip) v(loin) v(loqp) v(loqn)
tran 0.1p {stop:.6g} 0 {TUNE_STEP:.4g}
write trim.raw
.endc
.end
"""


def trim_error(env, band, code, comp_en, vtune, stop=TRIM_STOP, cycles=TRIM_CYCLES):
    """I/Q error at the LO buffers over the last cycles of a run with the trim held."""
    folder = env.folder / f"trim_b{band}_c{code}_{'on' if comp_en else 'off'}"
    _, cpu = spice.run_timed(trim_deck(env, band, code, comp_en, vtune, stop), folder,
                             name="trim")
    wave = spice.read_raw(folder / "trim.raw")
    vi = wave["v(loip)"] - wave["v(loin)"]
    vq = wave["v(loqp)"] - wave["v(loqn)"]
    return trim.quadrature_error(wave["time"], vi, vq, cycles), cpu


def trim_gains(env, band, vtune, codes=TRIM_CODES, stop=TRIM_STOP, workers=WORKERS):
    """Trim step with comp_en high and low, and their ratio, which is the compensation's
    factor on a coupling-tail mismatch."""
    runs = [(code, comp_en) for comp_en in (True, False) for code in codes]
    with concurrent.futures.ThreadPoolExecutor(workers) as pool:
        done = list(pool.map(lambda run: trim_error(env, band, *run, vtune, stop), runs))
    errors = {run: error for run, (error, _) in zip(runs, done)}
    on = trim.trim_gain({code: errors[code, True] for code in codes})
    off = trim.trim_gain({code: errors[code, False] for code in codes})
    return {"trim_gain": on, "trim_gain_off": off, "comp_off_gain": trim.error_ratio(off, on),
            "errors": errors, "cpu": sum(cpu for _, cpu in done)}


# ------------------------------------------------------------------------------
# Small-signal loads and the filter
# ------------------------------------------------------------------------------

def vtune_load(env, volts, band=4):
    """Capacitance that the QVCO puts on vtune at each vtune, from ac runs at 1 MHz with the
    QVCO biased but not oscillating (the operating point)."""
    folder = env.folder / "vtune_load"
    steps = "\n".join(f"alter Vtune dc = {v:.4f}\nac lin 1 1e6 1e6\n"
                      f"let cload = -imag(i(Vtune)) / (2 * pi * 1e6)\n"
                      f'echo "cload_{k} = $&cload"\ndestroy all' for k, v in enumerate(volts))
    deck = bench.head(env, "QVCO load on vtune") + f"""
Vdd      vdd    0  {{vdd}}
Vrst     div_rst_n  0  0
Vtune    vtune  0  dc 0.5 ac 1
{qvco_fixture(band)}
.control
{steps}
.endc
.end
"""
    found = spice.figures(spice.run(deck, folder, name="load"))
    values = []
    for k, v in enumerate(volts):
        if f"cload_{k}" not in found:
            raise spice.SimulationError(f"the vtune load run printed no capacitance at {v:.4f} V")
        values.append(found[f"cload_{k}"])
    return np.array(values)


# ------------------------------------------------------------------------------
# Settled QVCO at the lock point
# ------------------------------------------------------------------------------

# The frequency window starts once the start-up's push into vtune (12 ns through the
# filter's R) has fallen to a fifth. The pulse carries half the pump's charge at the
# loop's first edge. Its step is read from 2 ns on, because a faster part of the
# response (about 0.3 mV at 1.5 ns at tt) is over by then and the model samples vtune
# a whole reference cycle after each pulse.
SETTLED_WINDOW = (22e-9, 32e-9)
PULSE_START = 32.5e-9
PULSE_EDGE = 20e-12
PULSE_WIDTH = 480e-12
PULSE_CURRENT = 60e-6
PULSE_CHARGE = PULSE_CURRENT * (PULSE_WIDTH + PULSE_EDGE)
PULSE_CENTRE = PULSE_START + PULSE_EDGE + PULSE_WIDTH / 2
STEP_BEFORE = (5e-9, 0.3e-9)   # fit windows from the pulse's centre, s
STEP_AFTER = (2e-9, 9.5e-9)
SETTLED_STOP = PULSE_CENTRE + STEP_AFTER[1] + 0.2e-9


def _decay_fit(t, v, centre, tau):
    """Least-squares offset, decay and step at centre for one time constant."""
    decay = np.exp(-(t - centre) / tau)
    basis = np.column_stack([np.ones_like(t), decay, np.where(t > centre, decay, 0.0)])
    coefficients, residual, _, _ = np.linalg.lstsq(basis, v, rcond=None)
    return coefficients, float(np.sum((basis @ coefficients - v) ** 2))


def step_capacitance(t, v, centre, charge, before, after):
    """Capacitance on a node fed through a resistor, from its step when a known charge
    arrives at centre, and the decay's time constant.

    The node before and after the pulse is fitted as one offset, one decay from earlier
    events and the pulse's own step, both decaying with one time constant. The waveform
    is resampled evenly, so a ripple much faster than the decay averages out.
    """
    t, v = measure._waveform(t, ("v", v))
    if not (charge > 0 and before[0] > before[1] >= 0 and 0 <= after[0] < after[1]):
        raise ValueError("step capacitance needs a positive charge and ordered windows")
    if t[0] > centre - before[0] or t[-1] < centre + after[1]:
        raise ValueError("the waveform does not cover the windows around the pulse")
    spacing = (before[0] + after[1]) / 4000
    grid = np.concatenate([np.arange(centre - before[0], centre - before[1], spacing),
                           np.arange(centre + after[0], centre + after[1], spacing)])
    sampled = np.interp(grid, t, v)

    # golden-section search for the time constant on a logarithmic scale
    low, high = np.log(0.2 * before[0]), np.log(200 * before[0])
    ratio = (np.sqrt(5) - 1) / 2
    a, b = high - ratio * (high - low), low + ratio * (high - low)

    def cost(x):
        return _decay_fit(grid, sampled, centre, np.exp(x))[1]

    fa, fb = cost(a), cost(b)
    for _ in range(80):
        if fa < fb:
            high, b, fb = b, a, fa
            a = high - ratio * (high - low)
            fa = cost(a)
        else:
            low, a, fa = a, b, fb
            b = low + ratio * (high - low)
            fb = cost(b)
    tau = float(np.exp(0.5 * (low + high)))
    coefficients, _ = _decay_fit(grid, sampled, centre, tau)
    step = coefficients[2]
    if not step > 0:
        raise ValueError(f"the node stepped by {step * 1e3:.3f} mV, not up, at the pulse")
    return float(charge / step), tau


@dataclasses.dataclass(frozen=True)
class Settled:
    frequency:   float    # over SETTLED_WINDOW, Hz
    vtune:       float    # mean vtune there, V
    capacitance: float    # on vtune from the pulse's step, filter C2 included, F
    tau:         float    # decay of the step through the filter's R, s
    cpu:         float


def settled_run(env, band, vtune):
    """A driven tuning run long enough for the start-up to have settled: its frequency,
    then a charge pulse into vtune with the QVCO oscillating, whose step gives the load."""
    folder = env.folder / f"settled_b{band}_v{vtune:.4f}"
    pulse = (f"Ipulse   0  vtune  pulse(0 {PULSE_CURRENT:.6g} {PULSE_START:.6g} "
             f"{PULSE_EDGE:.6g} {PULSE_EDGE:.6g} {PULSE_WIDTH:.6g} 1)\n")
    deck = tuning_deck(env, band, vtune, stop=SETTLED_STOP, extra=pulse)
    _, cpu = spice.run_timed(deck, folder, name="tuning")
    wave = spice.read_raw(folder / "tuning.raw")
    t = wave["time"]
    start, stop = SETTLED_WINDOW
    f = measure.frequency(t, wave["v(ip)"] - wave["v(in)"], 0.0, t_start=start, t_stop=stop)
    window = (t >= start) & (t <= stop)
    capacitance, tau = step_capacitance(t, wave["v(vtune)"], PULSE_CENTRE, PULSE_CHARGE,
                                        STEP_BEFORE, STEP_AFTER)
    return Settled(frequency=f, vtune=float(np.mean(wave["v(vtune)"][window])),
                   capacitance=capacitance, tau=tau, cpu=cpu)


# A QVCO started from its operating point keeps drifting for microseconds while the
# varactors' gate and tap nodes settle behind their resistors, 0.34 MHz down between 27
# and 240 ns at tt (failure notes, 3.18). The taps' 660 kHz low-pass is the slowest of
# them, so the held run that records their settled values lasts six of its time
# constants. The drift is read over 10 ns windows.
DRIFT_WINDOW = 10e-9
START_HELD = 1.5e-6
START_TAIL = 300e-9


def held_start(env, band, vtune, nodes, start="", stop=START_HELD):
    """Means of the slow nodes over the last QVCO periods of a long held run at vtune,
    started as the closed deck starts (from the .ic terms start where given), and the
    frequency's move over its last START_TAIL."""
    folder = env.folder / f"start_b{band}_v{vtune:.4f}"
    save = "".join(f" v({node})" for node in nodes)
    deck = tuning_deck(env, band, vtune, held=True, stop=stop, start=start, kick_q=False,
                       save_extra=save)
    _, cpu = spice.run_timed(deck, folder, name="tuning")
    wave = spice.read_raw(folder / "tuning.raw")
    t, clock = wave["time"], wave["v(ip)"] - wave["v(in)"]
    means = startstate.node_means(t, clock, {node: wave[f"v({node})"] for node in nodes})
    late = measure.frequency(t, clock, 0.0, t_start=stop - DRIFT_WINDOW, t_stop=stop)
    early = measure.frequency(t, clock, 0.0, t_start=stop - START_TAIL - DRIFT_WINDOW,
                              t_stop=stop - START_TAIL)
    return means, late, late - early, cpu


def span_drift(t, v, span, window=DRIFT_WINDOW):
    """Window centres over span and the frequency in each window."""
    start, stop = span
    edges = np.arange(start, stop - window + 1e-15, window)
    if edges.size < 2:
        raise ValueError("the span is too short for two drift windows")
    found = np.array([measure.frequency(t, v, 0.0, t_start=a, t_stop=a + window)
                      for a in edges])
    return edges + window / 2, found


def start_drift(env, band, vtune, start, span):
    """The QVCO's frequency over span in 10 ns windows of a held run at vtune started from
    the recorded slow nodes (start, their .ic terms), as the closed deck starts them."""
    folder = env.folder / f"drift_b{band}_v{vtune:.4f}"
    deck = tuning_deck(env, band, vtune, held=True, stop=span[1], start=start, kick_q=False)
    _, cpu = spice.run_timed(deck, folder, name="tuning")
    wave = spice.read_raw(folder / "tuning.raw")
    times, offsets = span_drift(wave["time"], wave["v(ip)"] - wave["v(in)"], span)
    return times, offsets, cpu


@dataclasses.dataclass(frozen=True)
class FilterValues:
    r:  float
    c1: float
    c2: float


def filter_admittance(f, r, c1, c2):
    w = 2j * np.pi * np.asarray(f, float)
    return w * c2 + 1.0 / (r + 1.0 / (w * c1))


def fit_filter(f, admittance):
    """R, C1 and C2 of the series R-C1 with shunt C2 from its admittance at several
    frequencies, Y = jwC2 + 1 / (R + 1/(jwC1)).

    The lowest frequency starts C1 + C2 and the highest starts R and C2, then
    Gauss-Newton on the logarithms of the three values fits every point.
    """
    f = np.asarray(f, float)
    y = np.asarray(admittance, complex)
    if f.size < 3 or y.shape != f.shape:
        raise ValueError("the filter fit needs at least three frequencies")
    if not (np.all(np.isfinite(f)) and np.all(np.isfinite(y))):
        raise ValueError("filter admittance holds NaN or infinity")
    order = np.argsort(f)
    f, y = f[order], y[order]
    w = 2 * np.pi * f
    c_total = y[0].imag / w[0]
    c2 = y[-1].imag / w[-1]
    r = 1.0 / y[-1].real if y[-1].real > 0 else np.nan
    if not (c_total > c2 > 0 and r > 0):
        raise ValueError("the admittance does not look like a series R-C with a shunt C")
    x = np.log([r, c_total - c2, c2])

    def residual(x):
        model = filter_admittance(f, *np.exp(x))
        error = (model - y) / np.abs(y)
        return np.concatenate([error.real, error.imag])

    for _ in range(50):
        e = residual(x)
        jacobian = np.empty((e.size, 3))
        for k in range(3):
            step = np.zeros(3)
            step[k] = 1e-6
            jacobian[:, k] = (residual(x + step) - e) / 1e-6
        delta = np.linalg.lstsq(jacobian, -e, rcond=None)[0]
        x = x + delta
        if np.max(np.abs(delta)) < 1e-10:
            break
    if np.max(np.abs(residual(x))) > 1e-3:
        raise ValueError("the filter admittance does not fit a series R-C1 with shunt C2 "
                         f"within 0.1% (worst {np.max(np.abs(residual(x))):.2%})")
    r, c1, c2 = np.exp(x)
    return FilterValues(r=float(r), c1=float(c1), c2=float(c2))


FILTER_FREQUENCIES = (1e5, 3e5, 1e6, 3e6, 1e7, 3e7)


def loop_filter(env):
    """The filter's R, C1 and C2 at this corner, from an ac run of the block alone."""
    folder = env.folder / "loop_filter"
    steps = "\n".join(f"ac lin 1 {f:.6g} {f:.6g}\nlet yr = -real(i(Vt))\nlet yi = -imag(i(Vt))\n"
                      f'echo "yr_{k} = $&yr"\necho "yi_{k} = $&yi"\ndestroy all'
                      for k, f in enumerate(FILTER_FREQUENCIES))
    deck = bench.head(env, "loop filter admittance") + f"""
Vt       vtune  0  dc 0.575 ac 1
Xfilter  vtune 0  loop_filter
.control
{steps}
.endc
.end
"""
    found = spice.figures(spice.run(deck, folder, name="filter"))
    admittance = []
    for k, f in enumerate(FILTER_FREQUENCIES):
        if f"yr_{k}" not in found or f"yi_{k}" not in found:
            raise spice.SimulationError(f"the filter run printed no admittance at {f:.4g} Hz")
        admittance.append(found[f"yr_{k}"] + 1j * found[f"yi_{k}"])
    return fit_filter(FILTER_FREQUENCIES, admittance)


# ------------------------------------------------------------------------------
# Divider delay
# ------------------------------------------------------------------------------

def stage_delay(t_in, t_out, period):
    """Delay from each output edge back to the latest input edge before it, median, s.

    A toggle stage's output edge follows one input edge by less than the input period,
    so pairing with the latest earlier edge is unambiguous.
    """
    t_in = np.asarray(t_in, float)
    t_out = np.asarray(t_out, float)
    if t_in.size < 1 or t_out.size < 1:
        raise ValueError("stage delay needs an input edge and an output edge")
    index = np.searchsorted(t_in, t_out) - 1
    usable = index >= 0
    if not np.any(usable):
        raise ValueError("no output edge follows an input edge")
    delay = t_out[usable] - t_in[index[usable]]
    if np.any(delay >= period):
        raise ValueError("an output edge lags its input by a whole input period or more")
    return float(np.median(delay))


DIVIDER_RELEASE = 6e-9


def divider_delay(env, band, vtune):
    """QVCO rising edge to div_out rising edge, summed stage by stage, s.

    The chain leaves reset once the QVCO has started, and every stage then toggles up at
    the first rising edge of its input, which is the cascade that makes each div_out edge.
    """
    folder = env.folder / "divider_delay"
    deck = tuning_deck(env, band, vtune, held=False, save_divider=True,
                       release=DIVIDER_RELEASE, stop=DIVIDER_STOP)
    spice.run(deck, folder, name="tuning")
    wave = spice.read_raw(folder / "tuning.raw")
    t = wave["time"]
    half = env.vdd / 2
    late = t > DIVIDER_RELEASE - 2e-9
    vco = measure.crossings(t[late], (wave["v(ip)"] - wave["v(in)"])[late], 0.0, +1)
    period = float(np.median(np.diff(vco)))

    total = 0.0
    previous, previous_period = vco, period
    for node in ("d2", "d4", "d8", "d16", "div_out"):
        edges = measure.crossings(t[late], wave[f"v({node})"][late], half, +1)
        if node != "d2":
            edges = edges[edges > DIVIDER_RELEASE]
        if edges.size < 1:
            raise spice.SimulationError(f"no rising edge on {node} in the divider delay run")
        total += stage_delay(previous, edges, previous_period)
        previous, previous_period = edges, 2 * previous_period
    return total


# ------------------------------------------------------------------------------
# Preset and window comparators
# ------------------------------------------------------------------------------

@dataclasses.dataclass(frozen=True)
class PresetValues:
    tap:        float    # vtune that the preset settles to, V
    settle:     float    # from 0 V to within 10 mV of the tap, s


PRESET_STOP = 5e-6


def window_edges(found, vdd):
    """Lock window (low, high) from a run's two edges, V."""
    missing = [key for key in ("low", "high") if key not in found]
    if missing:
        raise spice.SimulationError(f"the window run printed no {' or '.join(missing)}")
    low, high = float(found["low"]), float(found["high"])
    if not (np.isfinite(low) and np.isfinite(high) and 0 < low < high < vdd):
        raise spice.SimulationError(f"window edges {low:.4f} and {high:.4f} V do not lie "
                                    f"in order between 0 and {vdd:.3f} V")
    return low, high


# Each comparator sees vtune pass its own tap at 0.5 mV a reference cycle, from 30 mV on
# one side to 30 mV on the other, so a trip is read to within 0.25 mV wherever the tap sits.
# At slow a 50 ps step read both trips within 0.02 mV of a 20 ps step.
TRIP_SPAN = 30e-3
TRIP_STEP = 0.5e-3
TRIP_MAX_STEP = 50e-12
# Once clocked, the input pairs hold less channel charge on average than at the operating
# point, so the taps and vtf start some 10 mV low. vtf recovers through its own 200 ns
# low-pass, so the ramp starts three of those later, and the trips are read from one more
# on, once vtf follows the ramp.
TRIP_CLOCK = 2e-9
TRIP_HOLD = 600e-9
TRIP_LAG = 200e-9
TRIP_RAMP = 2 * TRIP_SPAN / TRIP_STEP / bench.FREF
# The range rows are judged with each edge moved by this many sigmas of its sampled trip.
ALLOWANCE = 3


@dataclasses.dataclass(frozen=True)
class Trip:
    tap:    float    # ladder tap, V
    trip:   float    # still vtune at which the decision changes, V
    delay:  float    # reference's falling edge to the output on the deciding cycle, s


@dataclasses.dataclass(frozen=True)
class Window:
    """Lock window (low, high) that the comparators apply, with the sampled sigma of
    each edge. It unpacks and indexes as the pair of edges."""
    low:         float    # V
    high:        float
    sigma_low:   float
    sigma_high:  float

    def __iter__(self):
        return iter((self.low, self.high))

    def __getitem__(self, index):
        return (self.low, self.high)[index]

    def __len__(self):
        return 2

    def inward(self, sigmas=ALLOWANCE):
        """Edges moved toward the middle, where range and overlap are read."""
        low, high = self.low + sigmas * self.sigma_low, self.high - sigmas * self.sigma_high
        if not low < high:
            raise ValueError(f"an allowance of {sigmas} sigma closes the window "
                             f"({self.low:.4f} to {self.high:.4f} V)")
        return low, high

    def outward(self, sigmas=ALLOWANCE):
        """Edges moved apart, where a lock eats most of the held band's room."""
        return self.low - sigmas * self.sigma_low, self.high + sigmas * self.sigma_high


def comparator_deck(env):
    stop = TRIP_HOLD + TRIP_RAMP + 2 / bench.FREF
    return bench.head(env, "window comparator trip points") + f"""
Vdd      vdd    0  {{vdd}}
{bench.reference(TRIP_CLOCK)}
* vtune follows each comparator's own tap, rising through the high one and falling
* through the low one, so that both outputs go high at the trip
Vramp    ramp    0  pwl(0 {-TRIP_SPAN} {TRIP_HOLD:.6g} {-TRIP_SPAN} {TRIP_HOLD + TRIP_RAMP:.6g} {TRIP_SPAN})
Bhigh    vthigh  0  v = v(xhigh.thigh) + v(ramp)
Blow     vtlow   0  v = v(xlow.tlow) - v(ramp)
Xhigh    vdd 0 vthigh 0 ref nc_low vt_high vdd  vt_preset
Xlow     vdd 0 vtlow  0 ref vt_low nc_high vdd  vt_preset
Chigh    vt_high  0  5f
Clow     vt_low   0  5f
.ic v(vt_high)=0 v(vt_low)=0 v(nc_low)=0 v(nc_high)=0

* With the trapezoidal rule one of 16 samples of the former comparators at fast
* stopped on a time step too small at a reference edge, and ran with Gear's.
.option method=gear

.control
tran 10p {stop:.6g} 0 {TRIP_MAX_STEP:.6g}
write comparators.raw v(ref) v(xhigh.vtf) v(xhigh.thigh) v(vt_high) v(xlow.vtf) v(xlow.tlow) v(vt_low)
.endc
.end
"""


def comparator_trips(env):
    """Trip point, tap and clock-to-output of each window comparator at this corner (and
    sample), {side: Trip}, from one run on a slow vtune ramp."""
    folder = env.folder / "comparators"
    spice.run(comparator_deck(env), folder, name="comparators")
    wave = spice.read_raw(folder / "comparators.raw")
    ramp = (TRIP_HOLD + TRIP_LAG, TRIP_HOLD + TRIP_RAMP)
    trips = {}
    for side, instance, tap in (("low", "xlow", "tlow"), ("high", "xhigh", "thigh")):
        names = ["time", "v(ref)", f"v({instance}.vtf)", f"v({instance}.{tap})", f"v(vt_{side})"]
        missing = [name for name in names if name not in wave]
        if missing:
            raise spice.SimulationError(f"the comparator run wrote no {', '.join(missing)}")
        t = wave["time"]
        found = window.decisions(t, wave["v(ref)"], wave[f"v(vt_{side})"], env.vdd)
        found = found.between(*ramp)
        levels = window.period_means(t, wave[f"v({instance}.vtf)"], found.opens, found.closes)
        taps = window.period_means(t, wave[f"v({instance}.{tap})"], found.opens, found.closes)
        try:
            trip, index = window.trip_point(levels, found.states, before=False)
        except ValueError as error:
            raise spice.SimulationError(f"{side} comparator: {error}") from None
        delay = float(found.delays[index])
        if not np.isfinite(delay):
            raise spice.SimulationError(f"the {side} comparator's output did not move in the "
                                        "low phase that it changed its decision in")
        trips[side] = Trip(tap=float(0.5 * (taps[index - 1] + taps[index])), trip=trip,
                           delay=delay)
    window_edges({side: trips[side].tap for side in trips}, env.vdd)
    window_edges({side: trips[side].trip for side in trips}, env.vdd)
    return trips


def lock_window(env, record=window.RECORD):
    """vtune span in which the logic accepts a lock: the window comparators' trip points at
    this corner with nominal devices, and each edge's sampled sigma from the trip record."""
    trips = comparator_trips(env)
    sigma = window.trip_sigma(env.corner, record)
    return Window(low=trips["low"].trip, high=trips["high"].trip,
                  sigma_low=sigma["low"], sigma_high=sigma["high"])


# The comparators' low-pass loads vtune as a series R-C, so its admittance at any one
# frequency gives both. 1 MHz lies near its corner, where the branch dominates the
# switches' junctions.
LOWPASS_FREQUENCY = 1e6


def series_rc(admittance, frequency):
    """Resistance and capacitance of a series R-C branch from its admittance."""
    admittance = complex(admittance)
    if not (admittance.real > 0 and admittance.imag > 0 and frequency > 0):
        raise ValueError(f"an admittance of {admittance:.4g} S is not a series R-C branch's")
    impedance = 1 / admittance
    return impedance.real, -1 / (2 * np.pi * frequency * impedance.imag)


def comparator_lowpass(env):
    """Time constant and capacitor of the low-pass between vtune and vt_preset's window
    comparators, from an ac run at the window's middle with the ladder enabled and
    preset low."""
    folder = env.folder / "comparator_lowpass"
    deck = bench.head(env, "comparator low-pass on vtune") + f"""
Vdd      vdd    0  {{vdd}}
Vtune    vtune  0  dc 0.45 ac 1
Xpreset  vdd 0 vtune 0 0 vt_low vt_high vdd  vt_preset
.control
ac lin 1 {LOWPASS_FREQUENCY:.6g} {LOWPASS_FREQUENCY:.6g}
let yre = -real(i(Vtune))
let yim = -imag(i(Vtune))
echo "yre = $&yre"
echo "yim = $&yim"
.endc
.end
"""
    found = spice.figures(spice.run(deck, folder, name="lowpass"))
    if "yre" not in found or "yim" not in found:
        raise spice.SimulationError("the low-pass run printed no admittance")
    r, c = series_rc(complex(found["yre"], found["yim"]), LOWPASS_FREQUENCY)
    return r * c, c


def preset(env, load):
    """vt_preset pulling the filter (with the QVCO's load on vtune) up from 0 V.

    The comparator clock is held low, so the ladder sees no kickback.
    """
    folder = env.folder / "preset"
    deck = bench.head(env, "vtune preset settling") + f"""
Vdd      vdd    0  {{vdd}}
Vpre     preset 0  pwl(0 0 10n 0 10.1n {{vdd}})
Xpreset  vdd 0 vtune preset 0 vt_low vt_high vdd  vt_preset
Xfilter  vtune 0  loop_filter
Cvar     vtune  0  {load:.4e}
.ic v(vtune)=0 v(xfilter.zero)=0
.control
tran 1n {PRESET_STOP:.6g} 0 5n
let tap = v(xpreset.tmid)[length(v(xpreset.tmid)) - 1]
echo "tap = $&tap"
write preset.raw v(vtune)
.endc
.end
"""
    found = spice.figures(spice.run(deck, folder, name="preset"))
    if "tap" not in found:
        raise spice.SimulationError("the preset run printed no tap")
    wave = spice.read_raw(folder / "preset.raw")
    t, v = wave["time"], wave["v(vtune)"]
    outside = np.flatnonzero(np.abs(v - found["tap"]) > 10e-3)
    if outside.size == 0 or outside[-1] == t.size - 1:
        raise spice.SimulationError("vtune did not settle within 10 mV of the preset tap")
    settle = float(t[outside[-1] + 1] - 10.1e-9)
    return PresetValues(tap=found["tap"], settle=settle)
