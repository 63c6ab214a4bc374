# ==============================================================================
# noise.py   phase noise by source and integrated jitter
# ==============================================================================

import concurrent.futures
import dataclasses
import pathlib

import numpy as np

from ampquadlo.model import isf, loopgain
from ampquadlo.model.noise_sources import (bias_noise, divider_noise, filter_noise, gated,
                                           pump_noise, qvco_noise, tank_noise)
from ampquadlo.model.noise_spice import interpolate

NDIV = loopgain.NDIV
BAND = (10e3, 40e6)

# The reference comes from the system, so its floor is a stated figure, dBc/Hz at fref
REFERENCE_FLOOR = -150.0

POINTS = 400
WORKERS = 2


# ------------------------------------------------------------------------------
# Loop and transfers
# ------------------------------------------------------------------------------

@dataclasses.dataclass(frozen=True)
class Loop:
    icp:      float    # A
    kvco:     float    # Hz/V
    r:        float    # ohm
    c1:       float    # F
    c2:       float    # filter C2 plus the QVCO's load on vtune, F
    fref:     float    # Hz
    t_div:    float    # divider delay, s
    band:     int
    vtune:    float    # lock vtune, V
    t_reset:  float    # PFD reset overlap, both pump switches on, s
    icp_code: int = 1
    lowpass:  tuple = None   # window comparators' low-pass on vtune, (R ohm, C F)

    @property
    def f0(self):
        return NDIV * self.fref

    def check(self):
        for name in ("icp", "kvco", "r", "c1", "c2", "fref", "t_reset"):
            value = getattr(self, name)
            if not (np.isfinite(value) and value > 0):
                raise ValueError(f"loop {name} must be positive and finite, got {value}")
        if not (np.isfinite(self.t_div) and self.t_div >= 0):
            raise ValueError(f"loop t_div must be zero or more, got {self.t_div}")
        if not (np.isfinite(self.vtune) and 0 < self.vtune < 1.5):
            raise ValueError(f"lock vtune {self.vtune} is outside the supply")
        loopgain.check_lowpass(self.lowpass)
        if self.band not in range(8) or self.icp_code not in range(4):
            raise ValueError(f"band {self.band} or icp code {self.icp_code} out of range")


def open_loop(f, loop):
    return loopgain.open_loop(f, loop.icp, loop.kvco, loop.r, loop.c1, loop.c2, loop.fref,
                              loop.t_div, loop.lowpass)


def closed_loop(f, loop):
    """H = L / (1 + L), from the reference or divider phase to the output phase over N."""
    gain = open_loop(f, loop)
    return gain / (1 + gain)


def error_transfer(f, loop):
    """1 / (1 + L), from the QVCO's own phase to the output phase."""
    return 1 / (1 + open_loop(f, loop))


# ------------------------------------------------------------------------------
# Output phase noise of each source
# ------------------------------------------------------------------------------

# Every density below is a single-sided phase noise at the output, S_phi(f) in rad^2/Hz,
# and L(f) = S_phi(f) / 2.

def reference_share(f, loop, floor=REFERENCE_FLOOR):
    """A white reference floor L_ref (dBc/Hz): S_phi = 2 L_ref N^2 |H|^2."""
    s_ref = 2 * 10 ** (floor / 10)
    return s_ref * NDIV ** 2 * np.abs(closed_loop(f, loop)) ** 2


def divider_share(f, loop, s_t):
    """Divider edge timing noise s_t (s^2/Hz): S_phi = (2 pi fref)^2 s_t N^2 |H|^2."""
    return (2 * np.pi * loop.fref) ** 2 * s_t * NDIV ** 2 * np.abs(closed_loop(f, loop)) ** 2


def pump_share(f, loop, s_i):
    """Pump output current noise s_i (A^2/Hz, already gated by the on-time):
    S_phi = s_i (2 pi / Icp)^2 N^2 |H|^2."""
    return s_i * (2 * np.pi / loop.icp) ** 2 * NDIV ** 2 * np.abs(closed_loop(f, loop)) ** 2


def filter_share(f, loop, s_i):
    """Filter noise as a current s_i (A^2/Hz) into a shorted vtune: v = i Z(s) on vtune,
    then 2 pi Kvco / s and 1 / (1 + L)."""
    s = 2j * np.pi * np.asarray(f, float)
    s_v = s_i * np.abs(loopgain.filter_impedance(s, loop.r, loop.c1, loop.c2,
                                                  loop.lowpass)) ** 2
    return s_v * np.abs(2 * np.pi * loop.kvco / s) ** 2 * np.abs(error_transfer(f, loop)) ** 2


def bias_share(f, loop, s_v):
    """Noise s_v (V^2/Hz) on the mean of the three varactor gate biases. Each section's
    capacitance follows its gate bias less vtune, so the mean moves the QVCO as vtune
    does with the opposite sign: S_phi = s_v |2 pi Kvco / s|^2 |1 / (1 + L)|^2."""
    s = 2j * np.pi * np.asarray(f, float)
    return s_v * np.abs(2 * np.pi * loop.kvco / s) ** 2 * np.abs(error_transfer(f, loop)) ** 2


def qvco_share(f, loop, s_vco):
    """Free-running QVCO phase noise s_vco (rad^2/Hz): S_phi = s_vco |1 / (1 + L)|^2."""
    return s_vco * np.abs(error_transfer(f, loop)) ** 2


def single_sideband(s_phi):
    """L(f) in dBc/Hz from S_phi(f)."""
    return 10 * np.log10(np.asarray(s_phi, float) / 2)


def rms_jitter(f, s_phi, f0, band=BAND):
    """rms jitter in seconds over the band, at the output frequency f0.

    sigma_t = sqrt(2 * integral L(f) df) / (2 pi f0), with L(f) = S_phi(f) / 2 the
    single-sideband density, so sigma_t = sqrt(integral S_phi df) / (2 pi f0). The
    band's ends are interpolated on log f and the integral is a trapezoid in f.
    """
    f = np.asarray(f, float)
    s_phi = np.asarray(s_phi, float)
    low, high = band
    if f.ndim != 1 or s_phi.shape != f.shape or f.size < 2:
        raise ValueError("f and S_phi must be vectors of one length, two points or more")
    if not (np.all(np.isfinite(f)) and np.all(np.isfinite(s_phi))):
        raise ValueError("f or S_phi holds NaN or infinity")
    if np.any(np.diff(f) <= 0) or f[0] <= 0:
        raise ValueError("f must be positive and increasing")
    if np.any(s_phi < 0):
        raise ValueError("S_phi must not be negative")
    if not 0 < low < high:
        raise ValueError(f"band {band} is not (low, high)")
    if f[0] > low * (1 + 1e-9) or f[-1] < high * (1 - 1e-9):
        raise ValueError(f"f covers {f[0]:.4g} to {f[-1]:.4g} Hz, not the band "
                         f"{low:.4g} to {high:.4g} Hz")
    if not (np.isfinite(f0) and f0 > 0):
        raise ValueError(f"f0 must be positive, got {f0}")
    inside = (f > low) & (f < high)
    ends = np.interp(np.log([low, high]), np.log(f), s_phi)
    grid = np.concatenate([[low], f[inside], [high]])
    density = np.concatenate([[ends[0]], s_phi[inside], [ends[1]]])
    return float(np.sqrt(np.trapezoid(density, grid)) / (2 * np.pi * f0))


# ------------------------------------------------------------------------------
# Jitter
# ------------------------------------------------------------------------------

SOURCES = ("reference", "pump", "filter", "divider", "qvco", "bias")


@dataclasses.dataclass(frozen=True)
class Jitter:
    total:        float          # ps rms over BAND
    shares:       dict           # source: ps rms
    f:            np.ndarray     # Hz
    psd:          dict           # source: output S_phi, rad^2/Hz
    free_running: np.ndarray     # QVCO from its ISF, open loop, rad^2/Hz
    sensitivity:  isf.Sensitivity
    figures:      dict           # supporting figures for the record
    cpu:          float          # s


def frequencies(band=BAND, points=POINTS):
    return np.logspace(np.log10(band[0]), np.log10(band[1]), points)


def jitter(env, loop, f=None):
    """Integrated jitter at the output over BAND at this corner, a model estimate from the
    QVCO's ISF and .noise of each source. Returns the total and each source's share in ps
    rms, with the output phase noise of each source for the plot."""
    loop.check()
    f = frequencies() if f is None else np.asarray(f, float)
    sensitivity, reference = isf.measure_isf(env, loop.band, loop.vtune, loop.f0)

    with concurrent.futures.ThreadPoolExecutor(WORKERS) as pool:
        tank_job = pool.submit(tank_noise, env, loop, reference, sensitivity.period)
        pump_job = pool.submit(pump_noise, env, loop)
        filter_job = pool.submit(filter_noise, env, loop)
        divider_job = pool.submit(divider_noise, env, reference, loop.fref)
        bias_job = pool.submit(bias_noise, env, loop)
        tanks, pump, resistor, divider, bias = (tank_job.result(), pump_job.result(),
                                                filter_job.result(), divider_job.result(),
                                                bias_job.result())

    oscillator = qvco_noise(sensitivity, tanks)
    duty = loop.t_reset * loop.fref
    psd = {
        "reference": reference_share(f, loop),
        "pump":      pump_share(f, loop, gated(pump, duty, loop.fref, f)),
        "filter":    filter_share(f, loop, interpolate(f, resistor.f, resistor.density)),
        "divider":   divider_share(f, loop, divider.density(f, loop.fref)),
        "qvco":      qvco_share(f, loop, oscillator.density(f)),
        "bias":      bias_share(f, loop, interpolate(f, bias.f, bias.density)),
    }
    shares = {name: rms_jitter(f, density, loop.f0) * 1e12 for name, density in psd.items()}
    total = rms_jitter(f, sum(psd.values()), loop.f0) * 1e12
    cpu = sensitivity.cpu + tanks.cpu + pump.cpu + resistor.cpu + divider.cpu + bias.cpu
    figures = {
        "isf_gamma_rms": sensitivity.gamma_rms,
        "isf_gamma_dc": sensitivity.gamma_dc,
        "isf_q_max_pc": sensitivity.q_max * 1e12,
        "isf_residual_pct": 100 * sensitivity.residual,
        "isf_linearity_pct": 100 * sensitivity.linearity,
        "isf_symmetry_pct": 100 * sensitivity.symmetry,
        "qvco_l_1mhz_dbc": float(single_sideband(oscillator.density(1e6))),
        "pump_duty": duty,
        "pump_mismatch_ua": pump.dc * 1e6,
        "divider_edge_fs": float(np.sqrt(sum(e.sigma ** 2 for e in divider.edges))) * 1e15,
    }
    return Jitter(total=total, shares=shares, f=f, psd=psd,
                  free_running=oscillator.density(f), sensitivity=sensitivity,
                  figures=figures, cpu=cpu)


def write_table(result, path):
    """L(f) in dBc/Hz of each source at the output, their sum and the free-running QVCO."""
    columns = {name: result.psd[name] for name in SOURCES}
    columns["total"] = sum(result.psd.values())
    columns["free_running"] = result.free_running
    table = np.column_stack([result.f] + [single_sideband(v) for v in columns.values()])
    header = ",".join(["f_hz"] + [f"{name}_dbc" for name in columns])
    np.savetxt(path, table, delimiter=",", header=header, comments="", fmt="%.6e")


def read_table(path):
    """The columns of a table from write_table, with L(f) turned back into S_phi."""
    path = pathlib.Path(path)
    if not path.is_file():
        raise ValueError(f"{path} does not exist")
    with open(path) as stream:
        names = stream.readline().strip().split(",")
    data = np.loadtxt(path, delimiter=",", skiprows=1, ndmin=2)
    if names[0] != "f_hz" or data.shape[1] != len(names) or not np.all(np.isfinite(data)):
        raise ValueError(f"{path} is not a phase noise table")
    columns = {name.removesuffix("_dbc"): 2 * 10 ** (data[:, k] / 10)
               for k, name in enumerate(names) if k > 0}
    return data[:, 0], columns
