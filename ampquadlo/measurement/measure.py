# ==============================================================================
# measure.py   figures from simulated waveforms
# ==============================================================================

import dataclasses

import numpy as np


# ------------------------------------------------------------------------------
# Input checks
# ------------------------------------------------------------------------------

def _vector(values, name):
    array = np.asarray(values, dtype=float)
    if array.ndim != 1:
        raise ValueError(f"{name} must be one-dimensional, got shape {array.shape}")
    if array.size == 0:
        raise ValueError(f"{name} is empty")
    bad = np.flatnonzero(~np.isfinite(array))
    if bad.size:
        raise ValueError(f"{name} holds NaN or infinity at index {bad[0]}")
    return array


def _increasing(array, name, strict=False):
    steps = np.diff(array)
    bad = np.flatnonzero(steps <= 0 if strict else steps < 0)
    if bad.size:
        index = bad[0] + 1
        raise ValueError(f"{name} is not increasing at index {index} "
                         f"({array[index - 1]:.6g} then {array[index]:.6g})")


def _waveform(t, *signals):
    """Checked time and signal arrays; time may repeat a point but never step back."""
    t = _vector(t, "t")
    _increasing(t, "t")
    checked = []
    for name, values in signals:
        array = _vector(values, name)
        if array.size != t.size:
            raise ValueError(f"{name} has {array.size} samples but t has {t.size}")
        checked.append(array)
    return (t, *checked)


# ------------------------------------------------------------------------------
# Crossings and frequency
# ------------------------------------------------------------------------------

def crossings(t, v, level=0.0, direction=+1):
    """Times at which v crosses level, rising (+1) or falling (-1), linearly interpolated.

    A sample exactly at level counts as above it, so rising and falling crossings alternate.
    """
    if direction not in (1, -1):
        raise ValueError(f"direction must be +1 or -1, got {direction!r}")
    t, v = _waveform(t, ("v", v))
    above = v >= level
    if direction > 0:
        index = np.flatnonzero(~above[:-1] & above[1:])
    else:
        index = np.flatnonzero(above[:-1] & ~above[1:])
    fraction = (level - v[index]) / (v[index + 1] - v[index])
    return t[index] + fraction * (t[index + 1] - t[index])


def frequency(t, v, level=0.0, t_start=None, t_stop=None):
    """Mean frequency from the rising crossings inside [t_start, t_stop]."""
    edges = crossings(t, v, level, +1)
    start = -np.inf if t_start is None else t_start
    stop = np.inf if t_stop is None else t_stop
    if start >= stop:
        raise ValueError(f"empty window: t_start {t_start} is not before t_stop {t_stop}")
    edges = edges[(edges >= start) & (edges <= stop)]
    if edges.size < 2:
        raise ValueError(f"frequency needs two rising crossings of {level} V in the window, "
                         f"found {edges.size}")
    return (edges.size - 1) / (edges[-1] - edges[0])


# ------------------------------------------------------------------------------
# Loop lock
# ------------------------------------------------------------------------------

def clock_mean(t, v, rises, instant, periods):
    """Mean of v over the last whole clock periods that end at or before instant, and the
    window's start and end. rises are the clock's rising edges. A ripple at the clock's
    frequency or any of its harmonics averages out exactly."""
    t, v = _waveform(t, ("v", v))
    rises = _vector(rises, "rises")
    _increasing(rises, "rises", strict=True)
    if periods < 1:
        raise ValueError(f"periods must be at least 1, got {periods}")
    before = rises[rises <= instant]
    if before.size < periods + 1:
        raise ValueError(f"fewer than {periods} whole clock periods end before "
                         f"{instant:.6g} s")
    start, stop = before[-1 - periods], before[-1]
    if start < t[0] or stop > t[-1]:
        raise ValueError("the averaging window lies outside the waveform")
    inside = (t > start) & (t < stop)
    times = np.concatenate([[start], t[inside], [stop]])
    values = np.concatenate([[np.interp(start, t, v)], v[inside], [np.interp(stop, t, v)]])
    mean = np.sum(0.5 * (values[1:] + values[:-1]) * np.diff(times)) / (stop - start)
    return float(mean), float(start), float(stop)


def clock_value(t, v, rises, instant, periods):
    """v at instant with a ripple at harmonics of a clock removed: the mean over the last
    whole clock periods before it, moved to the instant along the slope between the means
    of the window's two halves. periods must be even.

    A node that relaxes after each pump pulse falls some 1.5 mV a nanosecond at the end of
    a reference cycle, so the plain mean over 3 ns would read it 2 mV high.
    """
    if periods < 2 or periods % 2:
        raise ValueError(f"periods must be even and at least 2, got {periods}")
    late, middle, stop = clock_mean(t, v, rises, instant, periods // 2)
    early, start, _ = clock_mean(t, v, rises, middle, periods // 2)
    slope = (late - early) / (0.5 * (stop - start))
    return 0.5 * (early + late) + slope * (instant - 0.5 * (start + stop))


def edge_offsets(ref_edges, div_edges):
    """Divider edge time less reference edge time, one value per reference edge, in s.

    Each reference edge is paired with the nearest divider edge (the earlier one on a tie),
    so a positive offset means the divider edge comes late. Leave out reference edges in
    the last half period of a run, whose divider edge may fall after its end.
    """
    ref = _vector(ref_edges, "ref_edges")
    div = _vector(div_edges, "div_edges")
    _increasing(ref, "ref_edges", strict=True)
    _increasing(div, "div_edges", strict=True)
    after = np.clip(np.searchsorted(div, ref, side="left"), 0, div.size - 1)
    before = np.clip(after - 1, 0, div.size - 1)
    earlier_nearer = np.abs(ref - div[before]) <= np.abs(div[after] - ref)
    nearest = np.where(earlier_nearer, before, after)
    return div[nearest] - ref


# charge pump output compliance, V
COMPLIANCE = (0.25, 0.90)


@dataclasses.dataclass(frozen=True)
class LockState:
    locked:      bool
    offset:      float    # mean offset over the window, s
    offset_peak: float    # largest absolute offset in the window, s
    drift:       float    # largest absolute cycle-to-cycle change in the window, s
    vtune:       float    # final tuning voltage, V


def lock_state(offsets, vtune_final, window=20, limit=100e-12, drift=2e-12,
               vtune_range=COMPLIANCE):
    """Lock judged on the last `window` reference cycles of edge offsets.

    Locked means every offset in the window within +-limit, every cycle-to-cycle change
    below drift, and vtune_final inside vtune_range (ends included).
    """
    offsets = _vector(offsets, "offsets")
    if window < 2:
        raise ValueError(f"window must hold at least 2 cycles, got {window}")
    if offsets.size < window:
        raise ValueError(f"lock needs at least {window} reference cycles, got {offsets.size}")
    vtune = float(vtune_final)
    if not np.isfinite(vtune):
        raise ValueError("vtune_final is NaN or infinite")
    low, high = vtune_range
    if not low < high:
        raise ValueError(f"vtune_range {vtune_range} is not (low, high)")

    last = offsets[-window:]
    peak = float(np.max(np.abs(last)))
    change = float(np.max(np.abs(np.diff(last))))
    locked = peak <= limit and change < drift and low <= vtune <= high
    return LockState(locked=bool(locked), offset=float(np.mean(last)), offset_peak=peak,
                     drift=change, vtune=vtune)


# ------------------------------------------------------------------------------
# Tuning bands
# ------------------------------------------------------------------------------

def _bands(bands):
    array = np.asarray(bands, dtype=float)
    if array.ndim != 2 or array.shape[1] != 2:
        raise ValueError(f"bands must be a list of (fmin, fmax) pairs, got shape {array.shape}")
    if array.shape[0] == 0:
        raise ValueError("bands is empty")
    if not np.all(np.isfinite(array)):
        raise ValueError("bands hold NaN or infinity")
    for index, (fmin, fmax) in enumerate(array):
        if not fmin < fmax:
            raise ValueError(f"band {index} has fmin {fmin:.6g} not below fmax {fmax:.6g}")
    return array


def band_overlap(bands):
    """Smallest overlap of adjacent bands in Hz and the index of the lower band of that pair.

    Bands are listed from the lowest frequency up (band 0 has the most capacitance switched
    in). The overlap of bands k and k+1 is fmax[k] - fmin[k+1], negative for a gap.
    """
    array = _bands(bands)
    if array.shape[0] < 2:
        raise ValueError("band overlap needs at least two bands")
    for index in range(array.shape[0] - 1):
        if not (array[index + 1, 0] > array[index, 0] and array[index + 1, 1] > array[index, 1]):
            raise ValueError(f"band {index + 1} does not lie above band {index}; "
                             f"list the bands from the lowest frequency up")
    overlaps = array[:-1, 1] - array[1:, 0]
    lower = int(np.argmin(overlaps))
    return float(overlaps[lower]), lower


def range_covered(bands):
    """Lowest fmin and highest fmax over all bands, Hz."""
    array = _bands(bands)
    return float(np.min(array[:, 0])), float(np.max(array[:, 1]))


def held_room(at_floor, at_low, at_high, at_ceiling):
    """Room between a lock at either window edge and the pump's compliance limit beyond
    it, in one band: the smaller of f(low) - f(floor) and f(ceiling) - f(high), Hz.
    The frequencies are given in order of vtune."""
    f = _vector([at_floor, at_low, at_high, at_ceiling], "held-band frequencies")
    if np.any(np.diff(f) <= 0):
        raise ValueError("the held band's frequency does not rise from one compliance limit "
                         "through the window's edges to the other")
    return float(min(f[1] - f[0], f[3] - f[2]))


def pushing(supplies, frequencies):
    """Frequency change per volt of supply, Hz/V, the least-squares slope over two or more runs."""
    supply = _vector(supplies, "supplies")
    frequency = _vector(frequencies, "frequencies")
    if supply.size != frequency.size:
        raise ValueError(f"{supply.size} supplies but {frequency.size} frequencies")
    if supply.size < 2:
        raise ValueError("pushing needs runs at two supplies at least")
    if np.ptp(supply) == 0:
        raise ValueError("every run has the same supply")
    return float(np.polyfit(supply, frequency, 1)[0])


# ------------------------------------------------------------------------------
# Quadrature
# ------------------------------------------------------------------------------

def _quadrature_delays(t, vi, vq, cycles):
    """Delay from each of the last I rising crossings to the next Q rising crossing, deg."""
    if cycles < 1:
        raise ValueError(f"cycles must be at least 1, got {cycles}")
    t, vi, vq = _waveform(t, ("vi", vi), ("vq", vq))
    edges_i = crossings(t, vi, 0.0, +1)
    edges_q = crossings(t, vq, 0.0, +1)

    # the last I edge has no period after it, so it cannot be used
    start = edges_i[:-1]
    period = np.diff(edges_i)
    following = np.searchsorted(edges_q, start, side="right")
    usable = following < edges_q.size
    start, period, following = start[usable], period[usable], following[usable]
    if start.size < cycles:
        raise ValueError(f"I/Q phase needs {cycles} I cycles with a following Q crossing, "
                         f"found {start.size}")
    delay = edges_q[following[-cycles:]] - start[-cycles:]
    return 360.0 * delay / period[-cycles:]


def iq_phase_error(t, vi, vq, cycles=20):
    """Mean I-to-Q delay less 90 deg over the last `cycles` I cycles, deg.

    vi and vq are the differential signals. Positive means Q lags I by more than 90 deg.
    A pair in the wrong sequence (Q leading) reads about +180.
    """
    return float(np.mean(_quadrature_delays(t, vi, vq, cycles)) - 90.0)


def sequence_i_leads(t, vi, vq, cycles=20):
    """True when Q's rising crossing follows I's by about a quarter period, not three."""
    phase = np.deg2rad(_quadrature_delays(t, vi, vq, cycles))
    mean = np.rad2deg(np.angle(np.mean(np.exp(1j * phase)))) % 360.0
    return bool(mean < 180.0)


# ------------------------------------------------------------------------------
# Loop run
# ------------------------------------------------------------------------------

def loop_lock(t, ref, div, vtune, level, window=20):
    """Lock state of a closed-loop run from its reference, divider and vtune waveforms.

    Edges are the rising crossings of level. Reference edges in the last half
    reference period are left out, because their divider edge may fall after the end.
    Returns (LockState, offsets per reference cycle in s, reference edge times in s).
    """
    t, ref, div, vtune = _waveform(t, ("ref", ref), ("div", div), ("vtune", vtune))
    ref_edges = crossings(t, ref, level, +1)
    div_edges = crossings(t, div, level, +1)
    if ref_edges.size < window + 2 or div_edges.size < window + 2:
        raise ValueError(f"too few edges for a lock decision: {ref_edges.size} reference, "
                         f"{div_edges.size} divider")
    period = float(np.median(np.diff(ref_edges)))
    ref_edges = ref_edges[ref_edges <= t[-1] - period / 2]
    offsets = edge_offsets(ref_edges, div_edges)
    return lock_state(offsets, vtune[-1], window=window), offsets, ref_edges


# ------------------------------------------------------------------------------
# Model against transistors
# ------------------------------------------------------------------------------

def agreement(reference, model):
    """Largest difference between two trajectories sampled at the same instants, as a
    percentage of the reference trajectory's peak-to-peak excursion."""
    reference = _vector(reference, "reference")
    model = _vector(model, "model")
    if model.size != reference.size:
        raise ValueError(f"model has {model.size} samples but reference has {reference.size}")
    excursion = float(np.max(reference) - np.min(reference))
    if excursion <= 0:
        raise ValueError("the reference trajectory does not move, so no share can be taken")
    return 100.0 * float(np.max(np.abs(model - reference))) / excursion


def offset_share(reference, model):
    """Largest difference between two edge offset sequences as a percentage of the
    reference's largest absolute offset."""
    reference = _vector(reference, "reference")
    model = _vector(model, "model")
    if model.size != reference.size:
        raise ValueError(f"model has {model.size} offsets but reference has {reference.size}")
    largest = float(np.max(np.abs(reference)))
    if largest <= 0:
        raise ValueError("the reference offsets are all zero, so no share can be taken")
    return 100.0 * float(np.max(np.abs(model - reference))) / largest


def charge_slope(offsets, charge, centre, span, points=3):
    """Slope of the charge a cycle against the edge offset, A, fitted over the cycles whose
    offset lies within span of centre, and the count of those cycles."""
    offsets = _vector(offsets, "offsets")
    charge = _vector(charge, "charge")
    if offsets.size != charge.size:
        raise ValueError(f"{offsets.size} offsets but {charge.size} charges")
    near = np.abs(offsets - centre) <= span
    count = int(np.count_nonzero(near))
    if count < points or np.ptp(offsets[near]) <= 0:
        raise ValueError(f"{count} cycles lie within {span * 1e12:.0f} ps of "
                         f"{centre * 1e12:.1f} ps, fewer than {points} distinct ones")
    return float(np.polyfit(offsets[near], charge[near], 1)[0]), count


def first_lock(offsets, window=20, limit=100e-12, drift=2e-12):
    """Number of reference cycles after which the lock criterion first holds on the
    `window` cycles before, or None when it never does."""
    offsets = _vector(offsets, "offsets")
    for end in range(window, offsets.size + 1):
        last = offsets[end - window:end]
        if np.max(np.abs(last)) <= limit and np.max(np.abs(np.diff(last))) < drift:
            return end
    return None
