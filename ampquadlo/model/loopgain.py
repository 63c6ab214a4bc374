# ==============================================================================
# loopgain.py   open-loop gain, bandwidth and phase margin
# ==============================================================================

import dataclasses

import numpy as np

NDIV = 32


def filter_impedance(s, r, c1, c2, lowpass=None):
    """Series R-C1 with shunt C2, and the window comparators' low-pass (its R and C in
    series) where given, V/A."""
    admittance = s * c2 + 1.0 / (r + 1.0 / (s * c1))
    if lowpass is not None:
        r_vtf, c_vtf = lowpass
        admittance = admittance + 1.0 / (r_vtf + 1.0 / (s * c_vtf))
    return 1.0 / admittance


def open_loop(f, icp, kvco, r, c1, c2, fref, t_div=0.0, lowpass=None):
    """Open-loop gain at frequencies f (Hz).

    L(s) = Icp / 2pi * Z(s) * 2pi Kvco / s / N * exp(-s (T/2 + t_div)),
    where the PFD's sampling counts as half a reference period of delay.
    """
    s = 2j * np.pi * np.asarray(f, dtype=float)
    delay = 0.5 / fref + t_div
    return (icp * filter_impedance(s, r, c1, c2, lowpass) * kvco / (s * NDIV)
            * np.exp(-s * delay))


@dataclasses.dataclass(frozen=True)
class Crossover:
    bandwidth: float     # unity-gain frequency, Hz
    margin:    float     # phase margin, deg


def check_lowpass(lowpass):
    if lowpass is None:
        return
    for name, value in zip(("lowpass r", "lowpass c"), lowpass):
        if not (np.isfinite(value) and value > 0):
            raise ValueError(f"{name} must be positive and finite, got {value}")


def crossover(icp, kvco, r, c1, c2, fref, t_div=0.0, lowpass=None, low=1e4, high=1e9):
    """Unity-gain frequency and phase margin, by bisection on |L| in log frequency.

    |L| falls through one within [low, high] for every type-II loop with a sane filter;
    a gain that never crosses is an error.
    """
    for name, value in (("icp", icp), ("kvco", kvco), ("r", r), ("c1", c1), ("c2", c2),
                        ("fref", fref)):
        if not (np.isfinite(value) and value > 0):
            raise ValueError(f"{name} must be positive and finite, got {value}")
    check_lowpass(lowpass)

    def magnitude(f):
        return abs(open_loop(f, icp, kvco, r, c1, c2, fref, t_div, lowpass))

    if magnitude(low) < 1 or magnitude(high) > 1:
        raise ValueError("the open-loop gain does not cross unity between "
                         f"{low:.3g} and {high:.3g} Hz")
    for _ in range(200):
        middle = np.sqrt(low * high)
        if magnitude(middle) > 1:
            low = middle
        else:
            high = middle
        if high / low < 1 + 1e-9:
            break
    fc = np.sqrt(low * high)
    return Crossover(bandwidth=float(fc),
                     margin=float(180.0 + phase(fc, r, c1, c2, fref, t_div, lowpass)))


def phase(f, r, c1, c2, fref, t_div=0.0, lowpass=None):
    """Phase of the open-loop gain in degrees, unwrapped: two integrators, the filter's
    own phase beyond its capacitors' integration (the zero at 1/(R C1) and the poles of
    C2 and of the low-pass), and the delays. s Z(s) stays within +-90 deg, so its angle
    needs no unwrapping."""
    w = 2 * np.pi * np.asarray(f, float)
    s = 1j * w
    own = np.angle(s * filter_impedance(s, r, c1, c2, lowpass))
    return -180.0 + np.degrees(own - w * (0.5 / fref + t_div))


def worst(points, target=2e6):
    """The bandwidth furthest from target and the smallest margin over a list of
    Crossover points, each with the index of the point that gave it."""
    if not points:
        raise ValueError("no lock points to judge")
    far = max(range(len(points)), key=lambda k: abs(points[k].bandwidth - target))
    low = min(range(len(points)), key=lambda k: points[k].margin)
    return points[far].bandwidth, far, points[low].margin, low
