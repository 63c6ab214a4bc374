# ==============================================================================
# isf.py   impulse sensitivity of the QVCO from charge kicks
# ==============================================================================

import concurrent.futures
import dataclasses

import numpy as np

from ampquadlo.measurement import characterise, measure
from ampquadlo.runs import bench, spice

# kicks, from after the start-up's frequency ringing (about 14 ns, see characterise):
# starting at 8 ns the half-charge kicks at tt differed from the ISF by 10.3 % of its
# rms, starting at 16 ns by 8.6 % (model bench's lock point, band 4, 0.442 V)
START = 16e-9
# The phase of a kick goes on moving for several cycles while the swing that it disturbed
# recovers, through the varactors' AM-PM. With the larger varactor sections and
# compensation branch the half-charge kicks at tt read 15.2, 9.8 and 3.3 % of the ISF's
# rms at 3, 6 and 10 cycles apart (lock point of band 4, 0.415 V).
SPACING = 10
KICK_WIDTH = 5e-12
KICK_CHARGE = 10e-15
FULL_KICKS = 20
HALF_KICKS = 4
Q_KICKS = 4
GOLDEN = (5 ** 0.5 - 1) / 2

# 48 steps a cycle, not 200: at tt the ISF's rms moved by 0.5 % between the two
STEPS_PER_CYCLE = 48

HARMONICS = 3
DIVIDER_RELEASE = 6e-9
LIMITS = {"residual": 0.25, "linearity": 0.10}

TANK_NODES = {"i": ("ip", "in"), "q": ("qp", "qn")}
DIVIDER_NODES = ("d2p", "d2n", "xdivcml.mid_p", "xdivcml.mid_n", "xdivcml.clk_p",
                 "xdivcml.clk_n", "xconv.amp", "xconv.slice_in", "xconv.slice", "xconv.drive",
                 "d2", "xdiv4.qb", "xdiv4.s2", "d4", "xdiv8.qb", "xdiv8.s2", "d8",
                 "xdiv16.qb", "xdiv16.s2", "d16", "xdiv32.qb", "xdiv32.s2", "div_out")


# ------------------------------------------------------------------------------
# Kick schedule
# ------------------------------------------------------------------------------

@dataclasses.dataclass(frozen=True)
class Kick:
    start:  float    # s
    tank:   str      # "i" or "q"
    scale:  float    # share of the full charge

    @property
    def centre(self):
        return self.start + KICK_WIDTH / 2


def schedule(f0):
    """Kicks SPACING cycles apart after the start-up, with half-charge I kicks and Q kicks
    among the full I kicks.

    The full kicks step through the cycle by the golden ratio, which spreads them evenly
    even when the QVCO runs a little off f0.
    """
    period = 1 / f0
    plan = []
    for k in range(FULL_KICKS):
        plan.append(("i", 1.0, (GOLDEN * k) % 1.0))
        group = FULL_KICKS // HALF_KICKS
        if k % group == group - 1:
            j = k // group
            plan.append(("i", 0.5, (j + 0.3) / HALF_KICKS))
            plan.append(("q", 1.0, (j + 0.6) / Q_KICKS))
    return [Kick(start=START + (n * SPACING + fraction) * period, tank=tank, scale=scale)
            for n, (tank, scale, fraction) in enumerate(plan)]


def stop_time(kicks, f0):
    return kicks[-1].start + (SPACING + 1) / f0


# ------------------------------------------------------------------------------
# Decks
# ------------------------------------------------------------------------------

def kick_source(name, kicks, tank, charge):
    """Triangular current pulses into the tank's p node and out of its n node. A zero
    charge keeps the breakpoints, so the reference run steps through the same instants."""
    p, n = TANK_NODES[tank]
    points = ["0 0"]
    for kick in kicks:
        peak = 2 * charge * kick.scale / KICK_WIDTH if kick.tank == tank else 0.0
        points += [f"{kick.start:.9g} 0", f"{kick.start + KICK_WIDTH / 2:.9g} {peak:.6g}",
                   f"{kick.start + KICK_WIDTH:.9g} 0"]
    return f"{name}  {n}  {p}  pwl({' '.join(points)})\n"


def kick_deck(env, band, vtune, f0, kicks, charge, save):
    stop = stop_time(kicks, f0)
    step = 1 / (STEPS_PER_CYCLE * f0)
    return bench.head(env, f"QVCO kicks band {band} vtune {vtune:.4f} charge {charge:.3g}") + f"""
Vdd      vdd    0  {{vdd}}
Vrst     div_rst_n  0  pwl(0 0 {DIVIDER_RELEASE:.4g} 0 {DIVIDER_RELEASE + 100e-12:.4g} {{vdd}})
{characterise.drive(vtune, held=False)}{characterise.qvco_fixture(band)}
{kick_source("Ikicki", kicks, "i", charge)}{kick_source("Ikickq", kicks, "q", charge)}
.ic v(ip)=0.05 v(in)=-0.05 v(qp)=0.05 v(qn)=-0.05 v(vtune)={vtune:.5f}

.control
option method=trap
save {" ".join(f"v({node})" for node in save)}
tran 0.1p {stop:.6g} 0 {step:.4g}
write kick.raw
.endc
.end
"""


# ------------------------------------------------------------------------------
# Phase steps
# ------------------------------------------------------------------------------

def phase_deviation(reference, kicked, period):
    """Phase of the kicked run against the reference at each reference crossing, rad.

    Crossings are paired in order, and a crossing that moved by a quarter period or more
    means the runs do not pair. A positive value is an advance.
    """
    reference = np.asarray(reference, float)
    kicked = np.asarray(kicked, float)
    count = min(reference.size, kicked.size)
    if count < 2:
        raise ValueError("phase deviation needs at least two crossings in each run")
    shift = kicked[:count] - reference[:count]
    if np.any(~np.isfinite(shift)) or np.max(np.abs(shift)) >= period / 4:
        raise ValueError("the kicked run's crossings do not pair with the reference's")
    return reference[:count], -2 * np.pi * shift / period


def deviation(reference, kicked, period):
    """Phase deviation at the rising and falling crossings of a differential pair, merged
    in time order. reference and kicked are (time, voltage) pairs."""
    times, values = [], []
    for direction in (+1, -1):
        edges = [measure.crossings(t, v, 0.0, direction) for t, v in (reference, kicked)]
        at, shift = phase_deviation(*edges, period)
        times.append(at)
        values.append(shift)
    times = np.concatenate(times)
    order = np.argsort(times)
    return times[order], np.concatenate(values)[order]


def common_phase(tanks, boundary):
    """Mean phase deviation of the tanks at one instant just before boundary: the later
    of the last crossings is interpolated back to the earlier one, so both readings
    belong to the same moment."""
    last = []
    for edges, _ in tanks:
        index = np.searchsorted(edges, boundary) - 1
        if index < 1:
            raise ValueError(f"fewer than two crossings before {boundary:.6g} s")
        last.append(edges[index])
    instant = min(last)
    return float(np.mean([np.interp(instant, edges, shift) for edges, shift in tanks]))


def phase_steps(tanks, starts, stop, settle=2):
    """Lasting phase step of each kick, rad.

    tanks holds (crossing times, deviation) for I and for Q. A tank's own phase rings for
    nanoseconds after a kick while the pair pulls back into quadrature, but the mean of
    the two is the phase of the QVCO and settles within a cycle. Each step is that mean
    just before the next kick (or the end) less the mean just before this kick. Every
    interval must hold `settle` crossings of each tank after the kick.
    """
    starts = np.asarray(starts, float)
    if starts.size == 0:
        raise ValueError("no kicks to read")
    if np.any(np.diff(starts) <= 0) or stop <= starts[-1]:
        raise ValueError("kick times must increase and end before the run does")
    ends = np.append(starts[1:], stop)
    for edges, shift in tanks:
        if len(edges) != len(shift) or np.any(np.diff(edges) <= 0):
            raise ValueError("crossing times must increase and match their deviations")
        inside = np.searchsorted(edges, ends) - np.searchsorted(edges, starts + KICK_WIDTH)
        if np.any(inside < settle):
            raise ValueError(f"a kick is followed by fewer than {settle} crossings before "
                             "the next kick or the end of the run")
    return np.array([common_phase(tanks, end) - common_phase(tanks, start)
                     for start, end in zip(starts, ends)])


def kick_phase(reference_edges, instants, period):
    """Phase of each instant in the reference's cycle, rad, zero at a rising crossing."""
    reference_edges = np.asarray(reference_edges, float)
    index = np.searchsorted(reference_edges, instants, side="right") - 1
    if np.any(index < 0):
        raise ValueError("a kick comes before the first reference crossing")
    elapsed = np.asarray(instants, float) - reference_edges[index]
    return np.mod(2 * np.pi * elapsed / period, 2 * np.pi)


# ------------------------------------------------------------------------------
# Fourier series of the ISF
# ------------------------------------------------------------------------------

def basis(x, harmonics=HARMONICS):
    x = np.asarray(x, float)
    columns = [np.ones_like(x)]
    for n in range(1, harmonics + 1):
        columns += [np.cos(n * x), np.sin(n * x)]
    return np.column_stack(columns)


def fit(x, h, harmonics=HARMONICS):
    """Coefficients a0, a1, b1, a2, b2, ... of h(x) = a0 + sum(an cos nx + bn sin nx)."""
    x = np.asarray(x, float)
    h = np.asarray(h, float)
    if x.shape != h.shape or x.ndim != 1:
        raise ValueError("phases and steps must be vectors of one length")
    if x.size < 2 * harmonics + 2:
        raise ValueError(f"{harmonics} harmonics need more than {2 * harmonics + 1} kicks")
    if not (np.all(np.isfinite(x)) and np.all(np.isfinite(h))):
        raise ValueError("phases or steps hold NaN or infinity")
    return np.linalg.lstsq(basis(x, harmonics), h, rcond=None)[0]


def evaluate(coefficients, x):
    harmonics = (len(coefficients) - 1) // 2
    return basis(np.atleast_1d(x), harmonics) @ coefficients


def rms(coefficients):
    """rms over a cycle of the series."""
    c = np.asarray(coefficients, float)
    return float(np.sqrt(c[0] ** 2 + 0.5 * np.sum(c[1:] ** 2)))


# ------------------------------------------------------------------------------
# Measurement
# ------------------------------------------------------------------------------

@dataclasses.dataclass(frozen=True)
class Sensitivity:
    coefficients: np.ndarray    # h(x) series, rad/C, x the tank's own phase
    phases:       np.ndarray    # full I kicks, rad
    steps:        np.ndarray    # their phase steps a coulomb, rad/C
    q_max:        float         # tank charge swing, C
    capacitance:  float         # differential tank capacitance from the kicks' jumps, F
    amplitude:    float         # peak differential swing, V
    period:       float         # s
    residual:     float         # fit residual rms over ISF rms
    linearity:    float         # half kicks against the fit, rms over ISF rms
    symmetry:     float         # Q kicks against the I fit, rms over ISF rms
    cpu:          float         # s

    def __call__(self, x):
        return evaluate(self.coefficients, x)

    @property
    def gamma_rms(self):
        return rms(self.coefficients) * self.q_max

    @property
    def gamma_dc(self):
        return float(self.coefficients[0]) * self.q_max


def differential(wave, tank):
    p, n = TANK_NODES[tank]
    missing = [node for node in (p, n) if f"v({node})" not in wave]
    if missing:
        raise ValueError(f"the waveform holds no v({missing[0]})")
    return wave[f"v({p})"] - wave[f"v({n})"]


def run_pair(env, band, vtune, f0, charge, kicks):
    """The kicked run and the reference run side by side; returns both waves and the CPU."""
    tanks = [node for pair in TANK_NODES.values() for node in pair]
    jobs = {"kicked": (charge, tanks), "reference": (0.0, tanks + ["vtune", *DIVIDER_NODES])}

    def one(name):
        scale, save = jobs[name]
        folder = env.folder / f"isf_{name}"
        _, cpu = spice.run_timed(kick_deck(env, band, vtune, f0, kicks, scale, save),
                                 folder, name="kick")
        return spice.read_raw(folder / "kick.raw"), cpu

    with concurrent.futures.ThreadPoolExecutor(2) as pool:
        (kicked, cpu_kicked), (reference, cpu_reference) = pool.map(one, ["kicked", "reference"])
    return kicked, reference, cpu_kicked + cpu_reference


def jumps(kicked, reference, kicks, tank):
    """Differential voltage step across each kick, V. Both runs hold a sample at the
    kick's start and end, because the reference carries the same breakpoints.

    The earlier kicks have already moved the kicked run's phase, so the difference of the
    runs is itself a sine of some millivolts, whose slope over the kick's width is taken
    off as it ran just before the kick.
    """
    def difference(t):
        return (np.interp(t, kicked["time"], differential(kicked, tank))
                - np.interp(t, reference["time"], differential(reference, tank)))

    return np.array([difference(k.start + KICK_WIDTH) - 2 * difference(k.start)
                     + difference(k.start - KICK_WIDTH) for k in kicks])


def sensitivity(kicked, reference, kicks, charge, cpu=0.0):
    """The ISF from a kicked run and its reference run.

    A kick's phase x is counted from the rising zero crossing of its own tank's
    differential voltage, and a positive step is an advance. The full I kicks give the
    series, and the half-charge kicks and the Q kicks are held against it.
    """
    stop = min(kicked["time"][-1], reference["time"][-1])
    rising = {tank: measure.crossings(reference["time"], differential(reference, tank))
              for tank in TANK_NODES}
    settled = rising["i"][rising["i"] >= kicks[0].start]
    if settled.size < 2:
        raise ValueError("the reference run has no cycle after the first kick")
    period = float(np.median(np.diff(settled)))
    tanks = [deviation((reference["time"], differential(reference, tank)),
                       (kicked["time"], differential(kicked, tank)), period)
             for tank in TANK_NODES]
    steps = phase_steps(tanks, [k.start for k in kicks], stop)
    per_charge = steps / np.array([charge * k.scale for k in kicks])

    centres = np.array([k.centre for k in kicks])
    own = {tank: kick_phase(rising[tank], centres, period) for tank in TANK_NODES}
    phase = np.where([k.tank == "q" for k in kicks], own["q"], own["i"])

    full = np.array([k.tank == "i" and k.scale == 1.0 for k in kicks])
    half = np.array([k.tank == "i" and k.scale != 1.0 for k in kicks])
    other = np.array([k.tank == "q" for k in kicks])
    coefficients = fit(phase[full], per_charge[full])
    size = rms(coefficients)

    def share(mask):
        if not np.any(mask):
            return float("nan")
        error = per_charge[mask] - evaluate(coefficients, phase[mask])
        return float(np.sqrt(np.mean(error ** 2)) / size)

    full_kicks = [k for k, chosen in zip(kicks, full) if chosen]
    capacitance = float(np.median(charge / jumps(kicked, reference, full_kicks, "i")))
    tail = reference["time"] > stop - 4 * period
    swing = differential(reference, "i")[tail]
    amplitude = float(0.5 * (np.max(swing) - np.min(swing)))
    found = Sensitivity(coefficients=coefficients, phases=phase[full], steps=per_charge[full],
                        q_max=capacitance * amplitude, capacitance=capacitance,
                        amplitude=amplitude, period=period, residual=share(full),
                        linearity=share(half), symmetry=share(other), cpu=cpu)
    if not (capacitance > 0 and amplitude > 0):
        raise ValueError("the kicks give no positive tank capacitance or swing")
    if found.residual > LIMITS["residual"]:
        raise ValueError(f"the ISF does not fit {HARMONICS} harmonics "
                         f"(residual {found.residual:.1%} of its rms)")
    if not found.linearity <= LIMITS["linearity"]:
        raise ValueError(f"half-charge kicks differ from the ISF by {found.linearity:.1%} "
                         "of its rms, so the kicks are not small enough to stay linear")
    return found


def measure_isf(env, band, vtune, f0, charge=KICK_CHARGE):
    """ISF of the QVCO in its fixture at this vtune, and the reference run's waveforms."""
    kicks = schedule(f0)
    kicked, reference, cpu = run_pair(env, band, vtune, f0, charge, kicks)
    return sensitivity(kicked, reference, kicks, charge, cpu), reference
