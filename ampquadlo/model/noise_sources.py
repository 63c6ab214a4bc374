# ==============================================================================
# noise_sources.py   noise of the pump, filter, bias, tanks and divider
# ==============================================================================

import dataclasses

import numpy as np

from ampquadlo.measurement import characterise, measure
from ampquadlo.model import isf
from ampquadlo.model.noise_spice import (control, flicker_by_device, interpolate, noise_head,
                                         read_densities, spectrum, white_and_flicker)
from ampquadlo.runs import bench, spice

PHASES = 8
FLICKER_FREQUENCY = 1e5
SWEEP = "dec 10 1e3 1e10"
FINE_SWEEP = "lin 2000 1e6 2e9"


# ------------------------------------------------------------------------------
# Pump, filter and varactor bias
# ------------------------------------------------------------------------------

@dataclasses.dataclass(frozen=True)
class Current:
    f:        np.ndarray    # Hz
    density:  np.ndarray    # A^2/Hz
    dc:       float         # A
    cpu:      float         # s


def shorted_current(env, title, netlist, source, name):
    """Current noise into a voltage source that holds a node, read through a CCVS. A
    1 MHz grid up to 2 GHz joins the log sweep, so that peaks near the harmonics of fref
    are not missed."""
    deck = noise_head(env, title) + netlist + f"Hsense   sense  0  {source}  1\n" + control(
        f"op\nlet current = i({source})\necho \"dc_current = $&current\"\n"
        f"noise v(sense) Vnin {SWEEP}\nsetplot noise1\n"
        f"write {name}.raw frequency onoise_spectrum\ndestroy all\n"
        f"noise v(sense) Vnin {FINE_SWEEP}\nsetplot noise1\n"
        f"write {name}_fine.raw frequency onoise_spectrum")
    folder = env.folder / f"noise_{name}"
    text, cpu = spice.run_timed(deck, folder, name=name)
    found = spice.figures(text)
    if "dc_current" not in found:
        raise spice.SimulationError(f"the {name} noise run printed no current")
    f, density = (np.concatenate(pair) for pair in zip(spectrum(folder, name),
                                                       spectrum(folder, f"{name}_fine")))
    f, unique = np.unique(f, return_index=True)
    return Current(f=f, density=density[unique], dc=found["dc_current"], cpu=cpu)


def pump_noise(env, loop):
    """cp output current noise with UP and DN both on from DC levels and the output held at
    the lock vtune."""
    bits = " ".join(bench.level((loop.icp_code >> k) & 1) for k in range(2))
    netlist = f"""
Vdd      vdd    0  {{vdd}}
Vup      up     0  {{vdd}}
Vupb     upb    0  0
Vdn      dn     0  {{vdd}}
Vdnb     dnb    0  0
Xcp      vdd 0 up upb dn dnb out vdd {bits}  cp
Vout     out    0  dc {loop.vtune:.5f}
"""
    return shorted_current(env, "pump current noise, both switches on", netlist, "Vout", "pump")


def gated(current, duty, fref, f):
    """Pump noise that reaches the filter when the switches conduct for a share duty of
    each reference cycle, single-sided A^2/Hz at f.

    A gate of duty d has harmonics of power d^2 sinc^2(m d), and each folds the noise
    at m fref - f and m fref + f onto f. Harmonics beyond the sweep take its last
    density, with the weight that remains of d.
    """
    if not 0 < duty < 1:
        raise ValueError(f"pump duty {duty} is not between 0 and 1")
    f = np.asarray(f, float)
    count = int((current.f[-1] - f[-1]) // fref)
    if count < 1:
        raise ValueError("the pump noise sweep stops below fref")
    m = np.arange(1, count + 1)[:, None]
    weight = duty ** 2 * np.sinc(m * duty) ** 2
    near = interpolate(np.abs(m * fref - f).ravel(), current.f, current.density)
    far = interpolate((m * fref + f).ravel(), current.f, current.density)
    folded = np.sum(weight * (near + far).reshape(m.size, f.size), axis=0)
    folded += max(duty - duty ** 2 - 2 * np.sum(weight), 0.0) * current.density[-1]
    return duty ** 2 * interpolate(f, current.f, current.density) + folded


def filter_noise(env, loop):
    """loop_filter's own noise (rppd's thermal and flicker models) as a current into
    vtune held at the lock voltage."""
    netlist = f"""
Vt       vtune  0  dc {loop.vtune:.5f}
Xfilter  vtune 0  loop_filter
"""
    return shorted_current(env, "loop filter noise", netlist, "Vt", "filter")


def bias_noise(env, loop):
    """Noise voltage of the mean of the varactor gate biases at the QVCO's operating point,
    summed through noiseless VCVSs so that noise the three taps share adds in amplitude.
    The three sections are taken to carry equal shares of Kvco."""
    deck = noise_head(env, "varactor bias noise") + f"""
Vdd      vdd    0  {{vdd}}
Vrst     div_rst_n  0  0
{characterise.drive(loop.vtune, held=True)}{characterise.qvco_fixture(loop.band)}
Eb1      b1     0       xqvco.vb1  0  {1 / 3:.8f}
Eb2      b2     b1      xqvco.vb2  0  {1 / 3:.8f}
Eb3      vbias  b2      xqvco.vb3  0  {1 / 3:.8f}
""" + control(f"noise v(vbias) Vnin {SWEEP}\nsetplot noise1\n"
              "write bias.raw frequency onoise_spectrum")
    folder = env.folder / "noise_bias"
    _, cpu = spice.run_timed(deck, folder, name="bias")
    f, density = spectrum(folder, "bias")
    return Current(f=f, density=density, dc=0.0, cpu=cpu)


# ------------------------------------------------------------------------------
# Tank noise at the cycle's bias points
# ------------------------------------------------------------------------------

@dataclasses.dataclass(frozen=True)
class TankNoise:
    phases:   dict          # tank: own phase of each sample, rad
    white:    dict          # tank: differential current density at f0, A^2/Hz
    flicker:  dict          # tank: list of {device: A^2} a sample
    cpu:      float


def tank_samples(reference, period, count=PHASES):
    """The four tank voltages at instants spread over the reference run's last whole I
    cycle, and each tank's own phase there."""
    t = reference["time"]
    rising = {tank: measure.crossings(t, isf.differential(reference, tank))
              for tank in isf.TANK_NODES}
    if rising["i"].size < 2:
        raise ValueError("the reference run has no whole I cycle")
    instants = rising["i"][-2] + period * np.arange(count) / count
    voltages = {node: np.interp(instants, t, reference[f"v({node})"])
                for pair in isf.TANK_NODES.values() for node in pair}
    phases = {tank: isf.kick_phase(rising[tank], instants, period) for tank in rising}
    return voltages, phases


def tank_noise(env, loop, reference, period):
    """Differential noise current into each tank with the four tank nodes frozen at the
    voltages of PHASES instants of one cycle.

    vtune is held by a source, because the filter's noise is counted on its own, and the
    divider chain is held in reset so that the operating point converges. The white level
    is read at the oscillation frequency and the flicker of each device at
    FLICKER_FREQUENCY.
    """
    voltages, phases = tank_samples(reference, period)
    f0 = 1 / period
    sources = "\n".join(f"Vs{node:<6} {node:<5} 0  dc 0" for node in voltages)
    sense = "\n".join(f"H{tank}p  d{tank}  d{tank}m  Vs{p}  0.5\nH{tank}n  d{tank}m  0  Vs{n}  -0.5"
                      for tank, (p, n) in isf.TANK_NODES.items())
    steps = []
    for j in range(PHASES):
        steps += [f"alter Vs{node} dc = {values[j]:.6f}" for node, values in voltages.items()]
        for tank in isf.TANK_NODES:
            steps += [f"noise v(d{tank}) Vnin lin 1 {f0:.6g} {f0:.6g}", "setplot noise1",
                      "let density = onoise_spectrum", f'echo "white_{tank}_{j} = $&density"',
                      "destroy all",
                      f"noise v(d{tank}) Vnin lin 1 {FLICKER_FREQUENCY:.6g} "
                      f"{FLICKER_FREQUENCY:.6g} 1", "setplot noise1",
                      f"write flicker_{tank}_{j}.raw all", "destroy all"]
    deck = noise_head(env, f"QVCO tank noise band {loop.band} vtune {loop.vtune:.4f}") + f"""
Vdd      vdd    0  {{vdd}}
Vrst     div_rst_n  0  0
{characterise.drive(loop.vtune, held=True)}{characterise.qvco_fixture(loop.band)}
{sources}
{sense}
""" + control("\n".join(steps))
    folder = env.folder / "noise_tank"
    text, cpu = spice.run_timed(deck, folder, name="tank")
    found = spice.figures(text)
    white, flicker = {}, {}
    for tank in isf.TANK_NODES:
        keys = [f"white_{tank}_{j}" for j in range(PHASES)]
        missing = [key for key in keys if key not in found]
        if missing:
            raise spice.SimulationError(f"the tank noise run printed no {missing[0]}")
        white[tank] = np.array([found[key] for key in keys]) ** 2
        flicker[tank] = []
        for j in range(PHASES):
            devices = flicker_by_device(read_densities(folder / f"flicker_{tank}_{j}.raw"))
            if not devices:
                raise spice.SimulationError(f"flicker_{tank}_{j}.raw names no flicker source")
            flicker[tank].append({name: value * FLICKER_FREQUENCY
                                  for name, value in devices.items()})
    return TankNoise(phases=phases, white=white, flicker=flicker, cpu=cpu)


@dataclasses.dataclass(frozen=True)
class Oscillator:
    white:    float    # rad^2/(s^2 Hz), S_phi = (white + flicker / f) / (2 pi f)^2
    flicker:  float

    def density(self, f):
        f = np.asarray(f, float)
        return (self.white + self.flicker / f) / (2 * np.pi * f) ** 2


def qvco_noise(sensitivity, tanks):
    """Free-running QVCO phase noise by the ISF method of Hajimiri and Lee (A General
    Theory of Phase Noise in Electrical Oscillators), both tanks.

    With h(x) = Gamma(x) / q_max the phase step a coulomb at the tank's own phase x, a
    cyclostationary white current of density S(x) gives S_phi = mean(h^2 S) / (2 pi f)^2,
    and a device whose flicker density is K(x) / f gives
    S_phi = mean(h sqrt(K))^2 / f / (2 pi f)^2. Devices and tanks add in power. The Q
    tank uses the I tank's h at its own phase, and a device's flicker current is taken to
    keep its sign over the cycle.
    """
    white = 0.0
    flicker = 0.0
    for tank, x in tanks.phases.items():
        h = sensitivity(x)
        white += float(np.mean(h ** 2 * tanks.white[tank]))
        devices = set().union(*tanks.flicker[tank])
        for device in devices:
            k = np.array([sample.get(device, 0.0) for sample in tanks.flicker[tank]])
            flicker += float(np.mean(h * np.sqrt(k))) ** 2
    return Oscillator(white=white, flicker=flicker)


# ------------------------------------------------------------------------------
# Divider chain
# ------------------------------------------------------------------------------

# The edge that reaches the PFD passes these nodes, last first. In its own copy of the
# block each node is held at its crossing voltage by a sense source, with the nodes that
# drive it (and the inputs that set its copy's operating point) frozen at their values
# at that instant. A pair is sensed differentially.
CHAIN = [
    ("div_out",     "xdiv32",  ("xdiv32.qb", "d16")),
    ("xdiv32.qb",   "xdiv32",  ("d16", "xdiv32.s2")),
    ("d16",         "xdiv16",  ("xdiv16.qb", "d8")),
    ("xdiv16.qb",   "xdiv16",  ("d8", "xdiv16.s2")),
    ("d8",          "xdiv8",   ("xdiv8.qb", "d4")),
    ("xdiv8.qb",    "xdiv8",   ("d4", "xdiv8.s2")),
    ("d4",          "xdiv4",   ("xdiv4.qb", "d2")),
    ("xdiv4.qb",    "xdiv4",   ("d2", "xdiv4.s2")),
    ("d2",          "xconv",   ("xconv.drive", "d2p", "d2n")),
    ("xconv.drive", "xconv",   ("xconv.slice", "d2p", "d2n")),
    ("xconv.slice", "xconv",   ("xconv.slice_in", "d2p", "d2n")),
    ("xconv.amp",   "xconv",   ("d2p", "d2n")),
    ("d2p-d2n",     "xdivcml", ("xdivcml.mid_p", "xdivcml.mid_n", "xdivcml.clk_p",
                                "xdivcml.clk_n", "ip", "in", "qp", "qn")),
]

# the fixture's instances, with their ports named as the fixture's nodes
INSTANCES = {
    "xdivcml": ("div_cml",  "vdd 0 {ip} {in} {qp} {qn} {d2p} {d2n} vdd nbias vcm"),
    "xconv":   ("cml2cmos", "vdd 0 {d2p} {d2n} {d2} nbias"),
    "xdiv4":   ("div_tspc", "vdd 0 {d2} {d4} {d4b} vdd"),
    "xdiv8":   ("div_tspc", "vdd 0 {d4} {d8} {d8b} vdd"),
    "xdiv16":  ("div_tspc", "vdd 0 {d8} {d16} {d16b} vdd"),
    "xdiv32":  ("div_tspc", "vdd 0 {d16} {div_out} {d32b} vdd"),
}


def signal(wave, node):
    """A node's voltage, or a pair's difference for "p-n"."""
    if "-" in node:
        plus, minus = node.split("-")
        return wave[f"v({plus})"] - wave[f"v({minus})"]
    return wave[f"v({node})"]


def local(name, instance, k):
    """The name in the k-th copy of a fixture node that belongs to instance."""
    if name.startswith(instance + "."):
        return f"xc{k}.{name.split('.', 1)[1]}"
    return f"c{k}_{name}"


@dataclasses.dataclass(frozen=True)
class Edge:
    node:       str
    instant:    float    # s
    slew:       float    # V/s
    transition: float    # swing over slew, s
    values:     dict     # fixture node: V at the instant


def edges(reference, fref):
    """The crossing of every node on the chain, each the last one before the crossing
    downstream of it, starting from the run's last div_out rising edge. Levels are the
    middle of each node's swing over the last two reference cycles."""
    t = reference["time"]
    start = t[-1] - 2 / fref
    window = t >= start
    found = []
    limit = np.inf
    for node, _, held in CHAIN:
        v = signal(reference, node)
        top, bottom = np.max(v[window]), np.min(v[window])
        level = 0.5 * (top + bottom)
        directions = (+1,) if node == "div_out" else (+1, -1)
        times = np.concatenate([measure.crossings(t, v, level, d) for d in directions])
        times = np.sort(times[(times > start) & (times < limit)])
        if times.size == 0:
            raise ValueError(f"no crossing of {node} in the reference run's last two cycles")
        instant = float(times[-1])
        k = int(np.searchsorted(t, instant))
        slew = float((v[k] - v[k - 1]) / (t[k] - t[k - 1]))
        values = {name: float(np.interp(instant, t, reference[f"v({name})"]))
                  for name in (*node.split("-"), *held)}
        found.append(Edge(node=node, instant=instant, slew=slew,
                          transition=float((top - bottom) / abs(slew)), values=values))
        limit = instant
    return found


def divider_deck(env, path):
    lines = ["Vdd      vdd    0  {vdd}",
             "Xbias    vdd 0 vdd vdd pbias nbias nbias_mon vcm  bias"]
    steps = []
    for k, ((node, instance, _), edge) in enumerate(zip(CHAIN, path)):
        block, pattern = INSTANCES[instance]
        ports = {name[1:-1]: f"c{k}_{name[1:-1]}" for name in pattern.split()
                 if name.startswith("{")}
        lines.append(f"Xc{k}  {pattern.format(**ports)}  {block}")
        sensed = node.split("-")
        for j, (name, value) in enumerate(edge.values.items()):
            role = f"s{j}" if j < len(sensed) else f"h{j}"
            lines.append(f"Vc{k}{role}  {local(name, instance, k)}  0  dc {value:.6f}")
        if len(sensed) == 1:
            lines.append(f"Hc{k}  e{k}  0  Vc{k}s0  1")
            current = f"i(Vc{k}s0)"
        else:
            lines += [f"Hc{k}p  e{k}  e{k}m  Vc{k}s0  1", f"Hc{k}n  e{k}m  0  Vc{k}s1  -1"]
            current = f"i(Vc{k}s0) - i(Vc{k}s1)"
        steps += ["op", f"let current = {current}", f'echo "current_{k} = $&current"',
                  "destroy all", f"noise v(e{k}) Vnin {SWEEP}", "setplot noise1",
                  f"write edge_{k}.raw frequency onoise_spectrum", "destroy all"]
    return (noise_head(env, "divider chain noise at its crossings") + "\n".join(lines)
            + "\n" + control("\n".join(steps)))


@dataclasses.dataclass(frozen=True)
class EdgeNoise:
    node:       str
    current:    float    # charging current at the crossing, A
    white:      float    # A^2/Hz
    flicker:    float    # A^2
    transition: float    # s

    @property
    def sigma(self):
        """rms timing error of one edge from white noise, s."""
        return float(np.sqrt(self.white * self.transition / 2) / abs(self.current))


@dataclasses.dataclass(frozen=True)
class Divider:
    edges:    list
    cpu:      float

    def density(self, f, fref):
        """Timing noise of the divider edge as a sequence at fref, single-sided s^2/Hz.

        A node charged by a current I over its transition t_tr moves its crossing by the
        noise charge over I, which is its noise voltage over its slew rate. White noise
        gives a variance W t_tr / (2 I^2) an edge, which sampling at fref spreads over
        fref / 2, and flicker moves successive edges alike, K (t_tr / I)^2 / f.
        """
        f = np.asarray(f, float)
        total = np.zeros_like(f)
        for edge in self.edges:
            total += edge.white * edge.transition / (edge.current ** 2 * fref)
            total += edge.flicker * (edge.transition / edge.current) ** 2 / f
        return total


def divider_noise(env, reference, fref):
    """Noise of each node on the divider chain's edge path at its own crossing."""
    path = edges(reference, fref)
    folder = env.folder / "noise_divider"
    text, cpu = spice.run_timed(divider_deck(env, path), folder, name="divider")
    found = spice.figures(text)
    results = []
    for k, edge in enumerate(path):
        if f"current_{k}" not in found:
            raise spice.SimulationError(f"the divider noise run printed no current at {edge.node}")
        current = found[f"current_{k}"]
        if current == 0:
            raise ValueError(f"{edge.node} carries no charging current at its crossing")
        white, flicker = white_and_flicker(*spectrum(folder, f"edge_{k}"))
        results.append(EdgeNoise(node=edge.node, current=current, white=white,
                                 flicker=flicker, transition=edge.transition))
    return Divider(edges=results, cpu=cpu)
