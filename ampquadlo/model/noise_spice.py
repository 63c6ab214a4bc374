# ==============================================================================
# noise_spice.py   ngspice noise decks and their output
# ==============================================================================

import pathlib

import numpy as np

from ampquadlo.runs import bench, spice

FLICKER_NAMES = ("_flicker", "_body 1/f", "_1overf")


def noise_head(env, title):
    """Deck head with the noise input: .noise needs an independent source with an ac
    value, and this one drives nothing."""
    return bench.head(env, title) + "Vnin     nin    0  dc 0 ac 1\n"


def control(body):
    # KLU breaks .noise, so every noise deck asks for the sparse solver
    return f".control\noption sparse\n{body}\n.endc\n.end\n"


def read_densities(path):
    """Names and values of a one-point binary noise1 raw file, in file order.

    Names may hold spaces and repeat, so lines are split on tabs and no dict is made.
    """
    path = pathlib.Path(path)
    if not path.is_file():
        raise spice.SimulationError(f"no noise file {path}")
    data = path.read_bytes()
    marker = data.find(b"Binary:\n")
    if marker < 0:
        raise spice.SimulationError(f"{path}: no binary section")
    header = data[:marker].decode("latin-1").splitlines()
    fields = dict(line.split(":", 1) for line in header if ":" in line and
                  not line.startswith("\t"))
    try:
        points = int(fields["No. Points"])
        count = int(fields["No. Variables"])
    except (KeyError, ValueError):
        raise spice.SimulationError(f"{path}: header has no point or variable count") from None
    names = [line.split("\t")[2] for line in header if line.startswith("\t")]
    if points != 1 or len(names) != count:
        raise spice.SimulationError(f"{path}: expected one point of {count} variables")
    body = data[marker + len(b"Binary:\n"):]
    if len(body) < 8 * count:
        raise spice.SimulationError(f"{path}: data is cut off")
    values = np.frombuffer(body[:8 * count], dtype=np.float64)
    return list(zip(names, values))


def flicker_by_device(densities):
    """Flicker power density of each device (A^2/Hz at the run's frequency), summed over
    the device's own flicker sources."""
    found = {}
    for name, value in densities:
        for tag in FLICKER_NAMES:
            position = name.find(tag)
            if position > 0:
                device = name[:position].rstrip("_ ")
                found[device] = found.get(device, 0.0) + float(value) ** 2
                break
    return found


def spectrum(folder, name):
    """Frequency and output noise density (units of the output squared a Hz)."""
    wave = spice.read_raw(pathlib.Path(folder) / f"{name}.raw")
    if "frequency" not in wave or "onoise_spectrum" not in wave:
        raise spice.SimulationError(f"{folder}/{name}.raw holds no noise spectrum")
    f = np.real(wave["frequency"])
    density = np.real(wave["onoise_spectrum"]) ** 2
    if f.size < 2 or not np.all(np.isfinite(density)):
        raise spice.SimulationError(f"{folder}/{name}.raw holds no usable spectrum")
    return f, density


def white_and_flicker(f, density, fit_range=(1e3, 1e9)):
    """W and K of density = W + K / f, least squares on the relative error."""
    f = np.asarray(f, float)
    density = np.asarray(density, float)
    chosen = (f >= fit_range[0]) & (f <= fit_range[1]) & (density > 0)
    if np.count_nonzero(chosen) < 3:
        raise ValueError("a white and flicker fit needs three positive points")
    rows = np.column_stack([1 / density[chosen], 1 / (f[chosen] * density[chosen])])
    white, flicker = np.linalg.lstsq(rows, np.ones(np.count_nonzero(chosen)), rcond=None)[0]
    return max(float(white), 0.0), max(float(flicker), 0.0)


def interpolate(f, f_measured, density):
    """Density on f, log-log between the measured points."""
    f = np.asarray(f, float)
    if np.min(f) < f_measured[0] or np.max(f) > f_measured[-1]:
        raise ValueError("the noise sweep does not cover the frequencies asked for")
    return np.exp(np.interp(np.log(f), np.log(f_measured), np.log(density)))
