# ==============================================================================
# fit.py   loop model parameters from block measurements
# ==============================================================================

import concurrent.futures

import numpy as np

from ampquadlo.model import loopmodel as lm

NDIV = 32
BANDS = 8
MID = 0.45
# at most 0.1 V apart over 0.30 to 0.85 V
VOLTS = (0.30, 0.375, 0.45, 0.525, 0.60, 0.70, 0.775, 0.85)
FREF_RANGE = (80.0e6, 83.0e6)
# block measurements in progress at once, each with its own runs
STAGES = 4


# ------------------------------------------------------------------------------
# Band search
# ------------------------------------------------------------------------------

def chosen_bands(mid_frequencies, targets):
    """Bands that the search can leave the loop in, from each band's frequency at the
    preset vtune: for each target the band that runs closest to it."""
    mid = np.asarray(mid_frequencies, float)
    if mid.shape != (BANDS,) or not np.all(np.isfinite(mid)):
        raise ValueError(f"need the frequency of all {BANDS} bands at the preset vtune")
    if np.any(np.diff(mid) <= 0):
        raise ValueError("band frequencies at the preset vtune do not rise with the band code")
    return sorted({int(np.argmin(np.abs(mid - target))) for target in targets})


def search_targets(count=25):
    low, high = FREF_RANGE
    return np.linspace(NDIV * low, NDIV * high, count)


def stepped_bands(bands, curves, targets, window):
    """Bands that the window check's one band step can add: where a chosen band's lock
    point for one of its targets lies outside the lock window (low, high), the neighbour
    toward the window's centre."""
    low, high = window
    extra = set()
    for band in bands:
        volts, freqs = curves[band]
        for target in targets:
            v = lock_point(volts, freqs, target)
            if v is None:
                continue
            if v > high and band < BANDS - 1:
                extra.add(band + 1)
            if v < low and band > 0:
                extra.add(band - 1)
    return sorted(extra - set(bands))


def lock_point(volts, freqs, target):
    """vtune at which a sampled curve reaches target, linear in each segment and continued
    with the end slopes; None where the curve does not rise through it."""
    volts = np.asarray(volts, float)
    freqs = np.asarray(freqs, float)
    low = float(lm.table(0.0, volts, freqs))
    high = float(lm.table(1.5, volts, freqs))
    if not low <= target <= high:
        return None
    a, b = 0.0, 1.5
    for _ in range(60):
        middle = 0.5 * (a + b)
        if lm.table(middle, volts, freqs) < target:
            a = middle
        else:
            b = middle
    return 0.5 * (a + b)


# ------------------------------------------------------------------------------
# Curves of every band
# ------------------------------------------------------------------------------

def band_table(volts, swept, mid_frequencies):
    """Frequency of all bands at every point. A band not swept takes the curve of the
    nearest swept band, shifted to its own frequency at the preset vtune."""
    if not swept:
        raise ValueError("no band was swept")
    table = np.empty((BANDS, len(volts)))
    for band in range(BANDS):
        if band in swept:
            table[band] = swept[band]
            continue
        nearest = min(swept, key=lambda other: abs(other - band))
        table[band] = np.asarray(swept[nearest], float) + (mid_frequencies[band]
                                                            - mid_frequencies[nearest])
    return table


def slope(volts, freqs, v):
    """Local gain df/dv of a sampled curve at v: the gradient at the sample points
    (second order inside, one-sided at the ends), interpolated between them, Hz/V."""
    volts = np.asarray(volts, float)
    gradient = np.gradient(np.asarray(freqs, float), volts)
    return float(np.interp(v, volts, gradient))


# ------------------------------------------------------------------------------
# Preset source
# ------------------------------------------------------------------------------

def preset_settle(resistance, tap, r, c1, c2, step=1e-9, limit=20e-6):
    """Time for the model's preset, a source of the given resistance, to bring vtune from
    0 V to within 10 mV of tap through the filter."""
    v = z = 0.0
    t = 0.0
    last_outside = 0.0
    while t < limit:
        current = (tap - v) / resistance
        v, z = lm.filter_response(v, z, current, step, r, c1, c2)
        t += step
        if abs(v - tap) > 10e-3:
            last_outside = t
        elif t - last_outside > 0.5e-6:
            return last_outside + step
    raise ValueError("the preset does not settle in the model")


def preset_resistance(settle, tap, r, c1, c2):
    """Source resistance with which the model's preset settles in the measured time."""
    if not settle > 0:
        raise ValueError(f"preset settling must be positive, got {settle}")
    low, high = 1.0, 1e6
    for _ in range(60):
        middle = np.sqrt(low * high)
        if preset_settle(middle, tap, r, c1, c2) < settle:
            low = middle
        else:
            high = middle
        if high / low < 1.001:
            break
    return float(np.sqrt(low * high))


# ------------------------------------------------------------------------------
# A corner's parameter set
# ------------------------------------------------------------------------------

FIRST_BANDS = (3, 4, 5)


def predicted_mid(measured):
    """Frequency of every band at the preset vtune: measured where it was run, elsewhere
    on the straight line through the measured bands."""
    bands = sorted(measured)
    if len(bands) < 2:
        raise ValueError("at least two bands must be measured to predict the others")
    line = np.polyfit(bands, [measured[band] for band in bands], 1)
    return [measured.get(band, float(np.polyval(line, band))) for band in range(BANDS)]


def resample(points, volts=VOLTS):
    """A curve from (measured vtune, frequency) pairs on the sample grid, linear between
    the pairs and continued with the end slopes."""
    points = sorted(points)
    x = np.array([v for v, _ in points])
    y = np.array([f for _, f in points])
    if np.any(np.diff(x) <= 0):
        raise ValueError("two tuning runs settled at the same vtune")
    return [float(lm.table(v, x, y)) for v in volts]


def qvco_curves(tuning, window, targets=None):
    """The bands that the search and the window check can leave the loop in, each at every
    sample point, and every band's frequency at the preset vtune (measured where the
    search needs it, otherwise on the line through the measured ones).

    tuning(runs) returns (frequency, mean vtune, cpu) for each (band, vtune) run. Each
    frequency is paired with the vtune that the run settled at, not the drive's voltage.
    window is the lock window's (low, high), or a function that returns it, called only
    once the window check needs it, so that its run can go on beside the first sweeps.
    """
    cpu = 0.0
    results = {}

    def measure(runs):
        nonlocal cpu
        runs = [run for run in runs if run not in results]
        for run, result in zip(runs, tuning(runs)):
            results[run] = result
            cpu += result[2]

    measure([(band, MID) for band in FIRST_BANDS])
    targets = search_targets() if targets is None else targets
    while True:
        mid = predicted_mid({band: results[band, MID][0] for band, v in results if v == MID})
        bands = chosen_bands(mid, targets)
        missing = [band for band in bands if (band, MID) not in results]
        if not missing:
            break
        measure([(band, MID) for band in missing])

    swept = {}
    pending = list(bands)
    while pending:
        measure([(band, v) for band in pending for v in VOLTS])
        for band in pending:
            swept[band] = resample([(results[band, v][1], results[band, v][0]) for v in VOLTS])
        curves = {b: (VOLTS, c) for b, c in swept.items()}
        edges = window() if callable(window) else window
        pending = [band for band in stepped_bands(bands, curves, targets, edges)
                   if band not in swept]
    mid = predicted_mid({band: results[band, MID][0] for band, v in results if v == MID})
    return mid, bands, swept, cpu


def window_volts(volts, low, high):
    """The lock window's edges and every sample point between them, in order."""
    volts = np.asarray(volts, float)
    if not low < high:
        raise ValueError(f"lock window {low:.4f} to {high:.4f} V is not (low, high)")
    if np.any(np.diff(volts) <= 0):
        raise ValueError("the sample points do not rise")

    # An edge outside the samples takes the end segment's slope and the end point's
    # current and load, so it may lie at most half a step beyond them.
    reach = 0.5 * min(volts[1] - volts[0], volts[-1] - volts[-2])
    if low < volts[0] - reach or high > volts[-1] + reach:
        raise ValueError(f"lock window {low:.4f} to {high:.4f} V lies beyond the sample "
                         f"points {volts[0]:.3f} to {volts[-1]:.3f} V")
    inside = volts[(volts > low) & (volts < high)]
    return [float(low), *map(float, inside), float(high)]


def lock_points(parameters, bands):
    """The sampled lock points: both edges of the lock window and every sample point
    between them, in each band that the loop can be left in, with the local gain, the
    pump's small-signal gain and the vtune load there."""
    volts = np.asarray(parameters.volts, float)
    tune = np.asarray(parameters.tune, float)
    points = []
    for band in bands:
        for v in window_volts(volts, parameters.v_low, parameters.v_high):
            points.append({"band": band, "vtune": v,
                           "kvco": slope(volts, tune[band], v),
                           "icp": parameters.pump_gain(v),
                           "c2": parameters.c2 + float(np.interp(v, volts, parameters.cvar))})
    return points


# stated values: the model bench does not measure these
STATED = {
    "t_start":       20e-9,     # QVCO start-up from enable to full swing
    "wrong":         0.02,      # the Q-leading mode runs about m/2Q higher
    "monitor_tau":   8e-9,      # XOR and two 3 ns filter poles, one equivalent pole
    # none: the loop bench measures the QVCO's start-up drift for its own comparison
    "drift_time":      [0.0, 1e-6],
    "drift_frequency": [0.0, 0.0],
}


def gain_volts(window):
    """Where the detector's local gain is measured: the window's edges and its middle."""
    low, high = window
    return [float(low), float(0.5 * (low + high)), float(high)]


def corner(env, tuning, pump_currents, pfd_timing, local_gains, targets=None):
    """Measure every block at this corner and fit the model.

    tuning(runs), pump_currents(volts), pfd_timing(cvar, iup, idn) and
    local_gains(volts, cvar(v), icp(v)) are the measurements; the bench passes functions
    bound to its environment. Returns the parameter set, the bands the loop can be left
    in (those that the window check steps into included), and the measured figures for the
    record. targets (output frequencies) narrow the bands swept to those that the search
    keeps for them; the default is the whole reference range.
    """
    from ampquadlo.measurement import characterise, pump
    from ampquadlo.model import plant

    # Measurements that wait for nothing start at once, and each of the others as soon as
    # what it needs is in, so that the fit's length is its longest chain of runs.
    with concurrent.futures.ThreadPoolExecutor(STAGES) as pool:
        currents = pool.submit(pump_currents, VOLTS)
        filtering = pool.submit(characterise.loop_filter, env)
        lowpass = pool.submit(characterise.comparator_lowpass, env)
        windowing = pool.submit(characterise.lock_window, env)
        mid, bands, swept, cpu = qvco_curves(tuning, windowing.result, targets)
        window = windowing.result()
        lock_band = bands[len(bands) // 2]
        delay = pool.submit(characterise.divider_delay, env, lock_band, MID)
        trims = pool.submit(characterise.trim_gains, env, lock_band, MID)
        table = band_table(VOLTS, swept, mid)
        cvar = characterise.vtune_load(env, VOLTS, band=lock_band)
        setting = pool.submit(characterise.preset, env, float(np.interp(MID, VOLTS, cvar)))
        i_up, i_dn = currents.result()
        middle = VOLTS.index(MID)
        detector = pool.submit(pfd_timing, float(cvar[middle]), float(i_up[middle]),
                               float(i_dn[middle]))
        at = gain_volts(window)
        local = local_gains(at, lambda v: float(np.interp(v, VOLTS, cvar)),
                            lambda v: float(np.interp(v, VOLTS, 0.5 * (np.asarray(i_up)
                                                                       + np.asarray(i_dn)))))
        values = filtering.result()
        t_div = delay.result()
        preset = setting.result()
        timing = detector.result()
        gains = trims.result()
        tau_vtf, c_vtf = lowpass.result()
    r_preset = preset_resistance(preset.settle, preset.tap, values.r, values.c1,
                                 values.c2 + float(np.interp(MID, VOLTS, cvar)))

    # the edge charge is what the sweep's net charge has beyond the model's own pulses
    edge_charge = (np.asarray(timing["sweep_charge"])
                   - lm.pulse_charge(float(i_up[middle]), float(i_dn[middle]),
                                     timing["t_reset"], np.asarray(timing["sweep_offset"])))

    parameters = plant.Parameters(
        corner=env.corner, vdd=env.vdd, volts=list(VOLTS), tune=table.tolist(),
        swept=sorted(swept), cvar=[float(c) for c in cvar],
        i_up=[float(i) for i in i_up], i_dn=[float(i) for i in i_dn],
        icp_code=pump.ICP_CODE[0] + 2 * pump.ICP_CODE[1],
        r=values.r, c1=values.c1, c2=values.c2,
        t_reset=timing["t_reset"], t_window=timing["t_window"], t_div=t_div,
        i_leak=0.0, edge_offset=timing["sweep_offset"], edge_charge=edge_charge.tolist(),
        tau_vtf=tau_vtf, c_vtf=c_vtf,
        v_preset=preset.tap, r_preset=r_preset, v_low=window[0], v_high=window[1],
        trim_gain=gains["trim_gain"], trim_gain_off=gains["trim_gain_off"],
        comp_off_gain=gains["comp_off_gain"], gain_volts=at,
        gain=[float(g) for g in local], **STATED)
    parameters.check()
    record = {"tuning_cpu_s": cpu, "preset_settle_us": preset.settle * 1e6,
              "divider_delay_ps": t_div * 1e12, "filter_r_kohm": values.r / 1e3,
              "filter_c1_pf": values.c1 * 1e12, "filter_c2_pf": values.c2 * 1e12,
              "reset_overlap_ps": timing["t_reset"] * 1e12,
              "window_sample_ns": timing["t_window"] * 1e9,
              "static_offset_ps": timing["offset"] * 1e12,
              "comparator_lowpass_ns": tau_vtf * 1e9, "comparator_lowpass_pf": c_vtf * 1e12,
              "trim_gain_deg": gains["trim_gain"], "trim_gain_off_deg": gains["trim_gain_off"],
              "comp_off_gain": gains["comp_off_gain"], "trim_cpu_s": gains["cpu"],
              "chosen_bands": len(bands), "stepped_bands": len(swept) - len(bands)}
    for name, v, g in zip(("low", "middle", "high"), at, local):
        record[f"detector_gain_{name}_ua"] = g * 1e6
        record[f"table_gain_{name}_ua"] = parameters.table_gain(v) * 1e6
    return parameters, sorted(swept), record
