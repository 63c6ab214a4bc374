# ==============================================================================
# expected.py   expected band pick and trim codes from the model
# ==============================================================================

import dataclasses

import numpy as np

TARGET = 256
WINDOW = 256
NDIV = 32
TRIM_MID = 15.5


# ------------------------------------------------------------------------------
# Band search
# ------------------------------------------------------------------------------

def band_counts(parameters, fref):
    """Divider edges in one window for each band at the preset voltage, before rounding."""
    at_preset = np.array([parameters.frequency(band, parameters.v_preset) for band in range(8)])
    return WINDOW * at_preset / (NDIV * fref)


def band_pick(parameters, fref):
    """Band that the search should keep, and its margin in counts: half the gap between the
    closest and the next closest band's distance from the target. Each count can be one
    short of its unrounded value, so a margin over one count leaves no doubt."""
    picks, margins = picks_from_counts(band_counts(parameters, fref)[None, :])
    return int(picks[0]), float(margins[0])


def picks_from_counts(counts):
    """band_pick for rows of counts, one row a reference frequency."""
    rows = np.arange(counts.shape[0])
    band = np.zeros(counts.shape[0], int)
    for bit in (4, 2, 1):
        band |= bit * (counts[rows, band | bit] <= TARGET)
    upper = np.minimum(band + 1, 7)
    distances = np.abs(counts - TARGET)
    pick = np.where(distances[rows, band] <= distances[rows, upper], band, upper)
    pick = np.where((band == 0) & (counts[:, 0] > TARGET), 0, pick)
    ordered = np.sort(distances, axis=1)
    margin = np.where(distances[rows, pick] == ordered[:, 0], (ordered[:, 1] - ordered[:, 0]) / 2, 0.0)
    return pick, margin


def inverse(volts, curve, targets):
    """vtune at which a sampled tuning curve reaches each target, continued with the end
    slopes as the model's table is."""
    inside = np.interp(targets, curve, volts)
    below = volts[0] + (targets - curve[0]) * (volts[1] - volts[0]) / (curve[1] - curve[0])
    above = volts[-1] + (targets - curve[-1]) * (volts[-1] - volts[-2]) / (curve[-1] - curve[-2])
    return np.where(targets < curve[0], below, np.where(targets > curve[-1], above, inside))


def lock_point_case(parameters, lock_low, lock_high, step=0, inside=None,
                    frefs=np.arange(80e6, 83e6, 2e3), margin=1.1):
    """A preset voltage and reference for which the search keeps a band whose lock point
    lies within lock_low..lock_high. With step, the band step from there must lock inside
    (by default 30 mV within the window's comparator levels). The preset moves away from
    its nominal tap in 5 mV steps until such a case exists."""
    volts = np.asarray(parameters.volts, float)
    tune = np.asarray(parameters.tune, float)
    if inside is None:
        inside = (parameters.v_low + 0.03, parameters.v_high - 0.03)
    centre = 0.5 * (lock_low + lock_high)
    targets = NDIV * frefs

    # inverse of each sampled curve, within the supply
    lock_points = np.column_stack([inverse(volts, tune[band], targets) for band in range(8)])
    lock_points[(lock_points < 0) | (lock_points > parameters.vdd)] = np.nan
    rows = np.arange(frefs.size)

    for shift in np.arange(0.0, 0.25, 0.005):
        for sign in ((1, -1) if shift else (1,)):
            moved = dataclasses.replace(parameters, v_preset=parameters.v_preset + sign * shift)
            at_preset = np.array([moved.frequency(band, moved.v_preset) for band in range(8)])
            picks, margins = picks_from_counts(WINDOW * at_preset[None, :] / targets[:, None])
            vtune = lock_points[rows, picks]
            good = (margins >= margin) & (vtune >= lock_low) & (vtune <= lock_high)
            if step:
                stepped_band = picks + step
                valid = (stepped_band >= 0) & (stepped_band <= 7)
                stepped = np.where(valid, lock_points[rows, np.clip(stepped_band, 0, 7)], np.nan)
                good &= valid & (stepped >= inside[0]) & (stepped <= inside[1])
            if np.any(good):
                best = np.flatnonzero(good)[np.argmin(np.abs(vtune[good] - centre))]
                fref, band = float(frefs[best]), int(picks[best])
                return moved, fref, band, moved.lock_vtune(band, NDIV * fref)
    raise ValueError(f"no reference puts the lock point within {lock_low}..{lock_high} V")


# ------------------------------------------------------------------------------
# Trim
# ------------------------------------------------------------------------------

def search_result(decision):
    """Code that a 5-bit successive approximation keeps for decision(code) (1: code too low)."""
    code = 0
    for bit in (16, 8, 4, 2, 1):
        if decision(code | bit):
            code |= bit
    return code


def trim_codes(iq_error_deg, monitor_offset_deg, trim_gain):
    """c1, c2, the applied code and the pass flag for a settled monitor."""
    def error(code):
        return iq_error_deg + trim_gain * (code - TRIM_MID)

    c1 = search_result(lambda code: -error(code) + monitor_offset_deg > 0)
    c2 = search_result(lambda code: not (error(code) + monitor_offset_deg > 0))
    passed = all(code not in (0, 31) for code in (c1, c2))
    return c1, c2, (c1 + c2 + 1) >> 1, passed
