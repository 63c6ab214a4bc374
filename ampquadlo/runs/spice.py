# ==============================================================================
# spice.py   ngspice runs, corner headers and raw files
# ==============================================================================

import os
import pathlib
import re
import subprocess
import threading
import tomllib

import numpy as np

ROOT = pathlib.Path(__file__).resolve().parents[2]
LIMITS = ROOT / "signoff" / "ampquadlo.limits.toml"
CONFIG = ROOT / "signoff" / "ampquadlo.toml"
CROSSINGS = ROOT / "benches" / "crossings.toml"
PENDING = ROOT / "signoff" / "pending"


class SimulationError(RuntimeError):
    pass


# ------------------------------------------------------------------------------
# Corners
# ------------------------------------------------------------------------------

def corners():
    """Every corner by name: the locked ones, then the crossings run outside CI."""
    found = {}
    for path in (LIMITS, CROSSINGS):
        with open(path, "rb") as stream:
            table = tomllib.load(stream)
        for entry in table.get("corner", []):
            if entry["name"] in found:
                raise SimulationError(f"corner {entry['name']!r} defined twice ({path})")
            found[entry["name"]] = entry
    return found


def spec_rows(config):
    """Every [[spec]] row of a configuration by name, those of its included files first."""
    with open(config, "rb") as stream:
        table = tomllib.load(stream)
    rows = {}
    include = table.get("include", [])
    for name in [include] if isinstance(include, str) else include:
        rows.update(spec_rows(ROOT / name))
    for row in table.get("spec", []):
        rows[row["name"]] = row
    return rows


def pending_rows(name, path=PENDING):
    """{row: reason} of the pending list's NAME:spec:ROW entries for one configuration.
    Every line must be a key and a reason of three words or more."""
    rows = {}
    for number, line in enumerate(pathlib.Path(path).read_text().splitlines(), start=1):
        if not line.strip():
            continue
        key, _, reason = line.strip().partition(" ")
        if len(reason.split()) < 3:
            raise SimulationError(f"{path}:{number}: {key!r} has no reason of three words")
        owner, _, rest = key.partition(":")
        check, _, row = rest.partition(":")
        if owner == name and check == "spec" and row:
            rows[row] = reason.strip()
    return rows


def solver_options(config=None):
    """The .option words that signoff's header gives every run: the configuration's
    [spice] options, or none."""
    config = CONFIG if config is None else config
    with open(config, "rb") as stream:
        options = tomllib.load(stream).get("spice", {}).get("options", "")
    if not isinstance(options, str):
        raise SimulationError(f"{config}: [spice] options is not a string")
    return options.strip()


def corner_header(name):
    """The model, temperature, supply and solver lines of a corner, as signoff writes them."""
    try:
        corner = corners()[name]
    except KeyError:
        raise SimulationError(f"unknown corner {name!r}") from None
    process = corner["process"]
    res = {"wcs": "res_wcs", "bcs": "res_bcs"}.get(corner.get("res"), "res_typ")
    cap = {"wcs": "cap_wcs", "bcs": "cap_bcs"}.get(corner.get("cap"), "cap_typ")
    models = ROOT_MODELS()
    return "\n".join([
        f"* {name}",
        f".lib {models}/cornerMOSlv.lib mos_{process}",
        f".lib {models}/cornerRES.lib {res}",
        f".lib {models}/cornerCAP.lib {cap}",
        f".temp {corner['temp']}",
        f".param vdd={corner['vdd']}",
        *([f".option {options}"] if (options := solver_options()) else []),
        "",
    ])


def pdk_root():
    return os.environ.get("PDK_ROOT", "/opt/pdk")


def ROOT_MODELS():
    return f"{pdk_root()}/ihp-sg13g2/libs.tech/ngspice/models"


def stdcells():
    return f"{pdk_root()}/ihp-sg13g2/libs.ref/sg13g2_stdcell/spice/sg13g2_stdcell.spice"


# ------------------------------------------------------------------------------
# Runs
# ------------------------------------------------------------------------------

def write_spiceinit(folder):
    osdi = f"{pdk_root()}/ihp-sg13g2/libs.tech/ngspice/osdi"
    text = "\n".join([
        "set num_threads=1",
        "set ng_nomodcheck",
        *(f"osdi {osdi}/{name}.osdi" for name in ("psp103", "psp103_nqs", "r3_cmc", "mosvar")),
        f"setcs sourcepath = ( $sourcepath {ROOT} )",
        "",
    ])
    (pathlib.Path(folder) / ".spiceinit").write_text(text)


def logical_lines(text):
    """A netlist's lines with their continuations joined, comments and blanks left out."""
    lines = []
    for line in text.splitlines():
        stripped = line.strip()
        if not stripped or stripped.startswith("*"):
            continue
        if stripped.startswith("+"):
            if not lines:
                raise ValueError(f"continuation {stripped!r} with no line before it")
            lines[-1] += " " + stripped[1:].strip()
        else:
            lines.append(stripped)
    return lines


def subcircuit(text, name):
    """Ports and logical lines, in lower case, of one subcircuit of a netlist, or None when
    the netlist has none of that name."""
    lines = [line.lower() for line in logical_lines(text)]
    starts = [index for index, line in enumerate(lines)
              if line.split()[0] == ".subckt" and len(line.split()) > 1
              and line.split()[1] == name.lower()]
    if not starts:
        return None
    if len(starts) > 1:
        raise SimulationError(f"the netlist holds subcircuit {name} {len(starts)} times")
    start = starts[0]
    ports = [word for word in lines[start].split()[2:] if "=" not in word]
    for end in range(start + 1, len(lines)):
        if lines[end].split()[0] == ".ends":
            return ports, lines[start + 1:end]
    raise SimulationError(f"subcircuit {name} has no .ends")


def run(deck_text, folder, name="deck", timeout=None):
    """Run one deck in its own folder with one thread; return the log text.

    A non-zero exit, an ngspice error line or a time-out raises SimulationError.
    """
    return run_timed(deck_text, folder, name, timeout)[0]


# Every run but the few that hold up a bench's end starts at a lower priority, so that
# the many short runs beside it cannot stretch CI's longest single transient.
BACKGROUND_NICE = 5


def run_timed(deck_text, folder, name="deck", timeout=None, urgent=False):
    """As run(), and also the CPU seconds that this ngspice process used.

    The CPU is read from the process's own resource usage, so runs side by side in
    threads do not count each other's time. An urgent run keeps the caller's priority.
    """
    folder = pathlib.Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    write_spiceinit(folder)
    deck = folder / f"{name}.sp"
    deck.write_text(deck_text)
    log = folder / f"{name}.log"
    with open(log, "w") as output:
        command = ["ngspice", "-b", deck.name]
        if not urgent:
            command = ["nice", "-n", str(BACKGROUND_NICE)] + command
        process = subprocess.Popen(command, cwd=folder, stdout=output,
                                   stderr=subprocess.STDOUT)
        timer = threading.Timer(timeout, process.kill) if timeout else None
        if timer:
            timer.start()
        try:
            _, status, usage = os.wait4(process.pid, 0)
        finally:
            if timer:
                timer.cancel()
        process.returncode = os.waitstatus_to_exitcode(status)
    cpu = usage.ru_utime + usage.ru_stime
    text = log.read_text(errors="replace")
    if process.returncode == -9 and timeout:
        raise SimulationError(f"{deck} did not finish in {timeout} s")
    fatal = [line for line in text.splitlines()
             if re.match(r"\s*(Error|error:|ERROR)", line) or "simulation(s) aborted" in line
             or "Timestep too small" in line or "doAnalyses: TRAN" in line]
    if process.returncode != 0 or fatal:
        raise SimulationError(f"{deck} failed (exit {process.returncode}): "
                              f"{' | '.join(fatal[:3])}; see {log}")
    return text, cpu


def figures(log_text):
    """The 'name = number' lines that a deck prints, as a dict."""
    found = {}
    for line in log_text.splitlines():
        match = re.match(r"^\s*([A-Za-z_][\w.]*)\s*=\s*([-+0-9.eE]+)\s*$", line)
        if match:
            try:
                found[match.group(1).lower()] = float(match.group(2))
            except ValueError:
                pass
    return found


# ------------------------------------------------------------------------------
# Raw files
# ------------------------------------------------------------------------------

def read_raw(path):
    """Read an ngspice raw file (binary or ascii, real or complex) into {name: array}.

    Only the first plot is read. A missing, empty or cut-off file raises SimulationError.
    """
    path = pathlib.Path(path)
    if not path.is_file():
        raise SimulationError(f"no waveform file {path}")
    data = path.read_bytes()
    header = {}
    names = []
    position = 0
    while True:
        end = data.find(b"\n", position)
        if end < 0:
            raise SimulationError(f"{path}: header ends before the data")
        line = data[position:end].decode("latin-1")
        position = end + 1
        key, _, value = line.partition(":")
        key = key.strip().lower()
        if key == "variables":
            count = int(header.get("no. variables", 0))
            if count <= 0:
                raise SimulationError(f"{path}: no variables in header")
            for _ in range(count):
                end = data.find(b"\n", position)
                if end < 0:
                    raise SimulationError(f"{path}: variable list is cut off")
                words = data[position:end].decode("latin-1").split()
                position = end + 1
                if len(words) < 3:
                    raise SimulationError(f"{path}: garbled variable line")
                names.append(words[1].lower())
            continue
        if key in ("binary", "values"):
            kind = key
            break
        header[key] = value.strip()
    try:
        points = int(header["no. points"])
    except (KeyError, ValueError):
        raise SimulationError(f"{path}: header has no point count") from None
    complex_data = "complex" in header.get("flags", "").lower()
    width = len(names)
    if kind == "binary":
        dtype = np.complex128 if complex_data else np.float64
        needed = points * width * np.dtype(dtype).itemsize
        body = data[position:position + needed]
        if len(body) < needed:
            raise SimulationError(f"{path}: data is cut off ({len(body)} of {needed} bytes)")
        table = np.frombuffer(body, dtype=dtype).reshape(points, width)
    else:
        numbers = data[position:].decode("latin-1").split()
        values = []
        try:
            for index in range(points):
                row = numbers[index * (width + 1) + 1:(index + 1) * (width + 1)]
                if len(row) < width:
                    raise SimulationError(f"{path}: data is cut off")
                values.append([complex(*map(float, v.split(","))) if complex_data else float(v)
                               for v in row])
        except (ValueError, TypeError):
            raise SimulationError(f"{path}: garbled ascii data") from None
        table = np.array(values).reshape(points, width)
    if not complex_data:
        table = np.real(table)
    return {name: table[:, index].copy() for index, name in enumerate(names)}
