# ==============================================================================
# trim.py   codes, windows and decisions of a co-simulated trim run
# ==============================================================================

import numpy as np

from ampquadlo.measurement import measure

MID_CODE = 16
TOP_CODE = 31


# ------------------------------------------------------------------------------
# Codes
# ------------------------------------------------------------------------------

def codes(t, bits, vdd):
    """Word at each sample from logic-level waveforms, least significant bit first.

    A bit is 1 above vdd / 2. Extra bits above the trim (mon_swap as bit 5) make a change
    of configuration show as a change of word.
    """
    if not bits:
        raise ValueError("no bit waveforms given")
    if not vdd > 0:
        raise ValueError(f"vdd must be positive, got {vdd}")
    t = measure._vector(t, "t")
    word = np.zeros(t.size, dtype=int)
    for index, wave in enumerate(bits):
        level = measure._vector(wave, f"bit {index}")
        if level.size != t.size:
            raise ValueError(f"bit {index} has {level.size} samples but t has {t.size}")
        word |= (level > vdd / 2).astype(int) << index
    return word


def first_change(t, word, start):
    """Time of the first sample whose word differs from start, after the word first equals it."""
    t = measure._vector(t, "t")
    word = np.asarray(word)
    if word.shape != t.shape:
        raise ValueError(f"word has shape {word.shape} but t has {t.shape}")
    reached = np.flatnonzero(word == start)
    if reached.size == 0:
        raise ValueError(f"the word never equals {start}")
    left = np.flatnonzero(word[reached[0]:] != start)
    if left.size == 0:
        raise ValueError(f"the word never leaves {start}")
    return float(t[reached[0] + left[0]])


def held_since(t, word):
    """Time from which the last word has been held (the first sample if it never changed)."""
    t = measure._vector(t, "t")
    word = np.asarray(word)
    if word.shape != t.shape:
        raise ValueError(f"word has shape {word.shape} but t has {t.shape}")
    steps = np.flatnonzero(np.diff(word) != 0)
    return float(t[0] if steps.size == 0 else t[steps[-1] + 1])


# ------------------------------------------------------------------------------
# Errors and decisions
# ------------------------------------------------------------------------------

def edge_errors(t, vi, vq, cycles=20):
    """I/Q error from the rising and from the falling zero crossings, deg, as a pair.

    Each is the mean over the last `cycles` I cycles of the delay from an I crossing to
    the next Q crossing of the same direction, less 90. Positive means Q lags I by more
    than 90 deg. A duty cycle that differs between I and Q moves the two apart.
    """
    t, vi, vq = measure._waveform(t, ("vi", vi), ("vq", vq))
    if cycles < 1:
        raise ValueError(f"cycles must be at least 1, got {cycles}")
    errors = []
    for direction in (+1, -1):
        edges_i = measure.crossings(t, vi, 0.0, direction)
        edges_q = measure.crossings(t, vq, 0.0, direction)
        start = edges_i[:-1]
        period = np.diff(edges_i)
        following = np.searchsorted(edges_q, start, side="right")
        usable = following < edges_q.size
        start, period, following = start[usable], period[usable], following[usable]
        if start.size < cycles:
            raise ValueError(f"I/Q error needs {cycles} I cycles with a following Q crossing "
                             f"of the same direction, found {start.size}")
        delay = edges_q[following[-cycles:]] - start[-cycles:]
        errors.append(float(np.mean(360.0 * delay / period[-cycles:]) - 90.0))
    return errors[0], errors[1]


def quadrature_error(t, vi, vq, cycles=20):
    """I/Q error of the fundamentals, deg: the mean of the rising and falling crossing errors.

    A pulse's centre carries the phase of its fundamental, so a duty cycle that differs
    between I and Q, which the monitor's XOR does not see, drops out here.
    """
    rising, falling = edge_errors(t, vi, vq, cycles)
    return (rising + falling) / 2


def settled_error(t, vi, vq, cycles=20, tolerance=0.02):
    """I/Q error of the last `cycles` I cycles, deg, and its drift from the `cycles` before.

    Both windows are read as quadrature_error reads one. An error that moved by more than
    tolerance deg between them has not settled, which is an error.
    """
    t, vi, vq = measure._waveform(t, ("vi", vi), ("vq", vq))
    edges = measure.crossings(t, vi, 0.0, +1)
    if edges.size < 2 * cycles + 2:
        raise ValueError(f"a settled error needs {2 * cycles + 2} rising I crossings, "
                         f"found {edges.size}")
    last = quadrature_error(t, vi, vq, cycles)
    earlier = quadrature_error(*window(t, vi, vq, end=edges[-cycles - 1]), cycles)
    drift = last - earlier
    if not abs(drift) <= tolerance:
        raise ValueError(f"the I/Q error moved {drift:+.4f} deg between the last two windows "
                         f"of {cycles} cycles, more than {tolerance} deg")
    return last, drift


def window_errors(t, vi, vq, start, cycles=20):
    """I/Q error of each run of `cycles` I cycles from the first rising I crossing after
    start, deg, read as quadrature_error reads one, with the end time of each window.

    A window holds the cycles that start inside it, each with its Q crossing of the same
    direction that follows; a last window short of cycles is dropped.
    """
    t, vi, vq = measure._waveform(t, ("vi", vi), ("vq", vq))
    if cycles < 1:
        raise ValueError(f"cycles must be at least 1, got {cycles}")
    rising = measure.crossings(t, vi, 0.0, +1)
    bounds = rising[rising >= start]

    # each direction's error of every whole I cycle, by its start time
    per_cycle = []
    for direction in (+1, -1):
        edges_i = measure.crossings(t, vi, 0.0, direction)
        edges_q = measure.crossings(t, vq, 0.0, direction)
        following = np.searchsorted(edges_q, edges_i[:-1], side="right")
        usable = following < edges_q.size
        begin = edges_i[:-1][usable]
        delay = edges_q[following[usable]] - begin
        per_cycle.append((begin, 360.0 * delay / np.diff(edges_i)[usable] - 90.0))

    ends, errors = [], []
    for first in range(0, bounds.size - cycles, cycles):
        low, high = bounds[first], bounds[first + cycles]
        means = []
        for begin, error in per_cycle:
            inside = (begin >= low) & (begin < high)
            if np.count_nonzero(inside) != cycles:
                break
            means.append(np.mean(error[inside]))
        if len(means) < 2:
            break
        ends.append(float(high))
        errors.append(float((means[0] + means[1]) / 2))
    if not errors:
        raise ValueError(f"no window of {cycles} I cycles after {start:.6g} s")
    return np.array(ends), np.array(errors)


def settling_time(ends, errors, since, tolerance=0.02):
    """Time from since to the end of the later window of the first pair of successive
    windows that agree within tolerance deg, every later pair agreeing too.

    ends and errors are those of window_errors. Errors that never settle, or fewer than
    two windows, are an error.
    """
    ends = measure._vector(ends, "ends")
    errors = measure._vector(errors, "errors")
    if ends.size != errors.size:
        raise ValueError(f"{ends.size} window ends but {errors.size} errors")
    if errors.size < 2:
        raise ValueError("settling needs two windows at least")
    if not tolerance > 0:
        raise ValueError(f"tolerance must be positive, got {tolerance}")
    agree = np.abs(np.diff(errors)) <= tolerance
    if not agree[-1]:
        raise ValueError(f"the last two windows differ by {errors[-1] - errors[-2]:+.4f} deg, "
                         f"more than {tolerance} deg")
    moving = np.flatnonzero(~agree)
    first = 0 if moving.size == 0 else moving[-1] + 1
    return float(ends[first + 1] - since)


def window(t, *signals, end):
    """The samples up to end, of t and of each signal."""
    checked = measure._waveform(t, *((f"signal {index}", signal)
                                     for index, signal in enumerate(signals)))
    keep = checked[0] <= end
    if np.count_nonzero(keep) < 2:
        raise ValueError(f"no samples before {end:.6g} s")
    return tuple(array[keep] for array in checked)


def first_decision(c1):
    """First reading of a search that starts at mid-code, from the search's end code.

    The first reading decides the top bit, and a 1 (code too low) keeps it.
    """
    if not 0 <= c1 <= TOP_CODE or int(c1) != c1:
        raise ValueError(f"end code {c1} is not a 5-bit code")
    return int(c1) >= MID_CODE


def skew_signs_read(decisions, raises_error):
    """True when the first decision of each skewed run has the skew's sign.

    decisions maps the sign of the injected skew (+1, -1) to the first decision. A positive
    error needs a lower code when raising the code raises the error, so the decision is 0.
    """
    if set(decisions) != {+1, -1}:
        raise ValueError(f"decisions must hold the skews +1 and -1, got {sorted(decisions)}")
    return all(bool(decision) == ((sign > 0) != raises_error)
               for sign, decision in decisions.items())


def worst_magnitude(values):
    """Largest magnitude of a set of errors."""
    array = measure._vector(values, "values")
    return float(np.max(np.abs(array)))


# ------------------------------------------------------------------------------
# Trim step and compensation
# ------------------------------------------------------------------------------

def trim_gain(errors):
    """I/Q error a trim code, deg, from the errors at two or more held codes: the slope of
    the straight line through them."""
    if len(errors) < 2:
        raise ValueError(f"the trim gain needs errors at two codes, got {len(errors)}")
    codes = np.array(sorted(errors), float)
    values = np.array([errors[code] for code in sorted(errors)], float)
    if not np.all(np.isfinite(values)):
        raise ValueError("an error is not finite")
    return float(np.polyfit(codes, values, 1)[0])


def error_ratio(off, on):
    """Size of an error with comp_en low over its size with comp_en high."""
    if not (np.isfinite(off) and np.isfinite(on)) or on == 0:
        raise ValueError(f"no ratio of {off} over {on}")
    return abs(off) / abs(on)
