#!/usr/bin/env python3
# ==============================================================================
# iq.py   I/Q error after the co-simulated trim, and the skew check
# ==============================================================================

import argparse
import concurrent.futures
import dataclasses
import math
import pathlib
import re
import subprocess

from ampquadlo.measurement import characterise, measure, trim, wiring
from ampquadlo.model import fit
from ampquadlo.runs import bench, logicbench, spice

# ------------------------------------------------------------------------------
# Run plan
# ------------------------------------------------------------------------------

F_LO = bench.FREF * bench.NDIV
T_REF = 1 / bench.FREF
VTUNE = fit.MID
TRIM_MID = 16
CYCLES = 20

# After a one-LSB step into mid-code the coupling case's reading at slow settled within
# 0.02 deg in two successive windows ending 24.8 ns after the step (make settling). The
# final code is held at least that long before the after-trim reading, whose last two
# windows must also agree within 0.02 deg.
STEP_SETTLE = 25e-9
SETTLED = 0.02

# a search and a held run at its final code must read alike within this, deg
AGREED = 0.03

# A reading uses the decision made one reference cycle before it. The monitor
# leaves 26, 3.8 and 0.55 % of a swap step one, two and three cycles after it
# at slow (mon_xor block bench), so the logic's reading waits three cycles.
SETTLE_CYCLES = logicbench.parameter("TrimSettle")
START_CYCLES = 0

# the harness counts its finish from the edge after the one that applies the final code
FINISH_CYCLES = math.ceil(STEP_SETTLE / T_REF) - 1
SLACK_CYCLES = 6

# Band probes read the frequency alone, and ngspice's own step control runs near
# 31 points a cycle there.
POINTS_PER_CYCLE = 24
PROBE_STOP = 16e-9
REACH_STOP = 40e-9

# Readings that a record or a row keeps. At 24 points a cycle a 20-cycle window
# scattered by 0.03 deg and sat 0.1 deg high after a code step at slow, where 40
# and 64 points kept successive windows within 0.003 deg and agreed within 0.002
# deg. A held run's start moves its reading for some 100 ns (0.215 deg at 13 ns
# and 0.317 at 113 ns on the slow coupling case).
READ_POINTS = 40
RECORD_STOP = 120e-9

LOGIC_DELAY = 100e-12
EDGE = 100e-12

# raising the trim code raises the error (Q lags I further)
TRIM_RAISES_ERROR = True

# two opposite plates across one tank, 4.6 fF in all: +2.0 deg before trim on Q at tt,
# and -1.7 deg on I, because the core without skew sits at +0.2 deg
SKEW_CAP = "w=1.18u  l=1.18u"

# deterministic mismatches of the compensation cases: one coupling device of the Q tank
# 4 fingers wider (16 against 12), the skew's plates across the Q tank, and the Q tank's
# core tail 2 fingers wider (82 against 80). One coupling finger gave 0.28 deg, too
# close to the reading's repeatability to show the compensation.
COUPLING_EXTRA = 4
CORE_TAIL_EXTRA = 2
CASES = {"none":            {},
         "coupling_finger": {"coupling_finger": True},
         "tank_cap":        {"skew": +1},
         "core_tail":       {"core_tail": True}}
STATES = {"comp_on": True, "comp_off": False}

# Each state's degrees a code come from held runs with no mismatch at codes 8 and 24,
# half the range either side of mid-code, which holds every case's final code.
SLOPE_CODES = (8, 24)

HARNESS = spice.ROOT / "benches" / "iq_trim.sv"
TRIM_SEARCH = spice.ROOT / "rtl" / "trim_search.sv"


# ------------------------------------------------------------------------------
# Fixture
# ------------------------------------------------------------------------------

def core_tail_finger():
    """Width and length of one finger of the core tail, the tank port of its gate and the
    core's net on the Q tank's tail gate, from the core's own netlist.

    ngspice joins a dotted node name to the node inside the subcircuit, and a name
    that no longer exists there would only leave the extra device floating, so the
    tail's nodes and the Q tank's instance are checked here.
    """
    schematic = spice.ROOT / "circuits" / "qvco_core.spice"
    found = re.search(r"^XMtail\s+(\S+)\s+(\S+)\s+vdd\s+vdd\s+sg13_lv_pmos\s+"
                      r"w=([\d.]+)u\s+l=([\d.]+)u\s+ng=(\d+)", schematic.read_text(),
                      re.MULTILINE)
    if found is None or found[1] != "sx":
        raise spice.SimulationError(f"no XMtail from sx in {schematic}")
    try:
        net = wiring.tail_gate("q", schematic)
    except ValueError as error:
        raise spice.SimulationError(str(error)) from None
    return float(found[3]) / int(found[5]), float(found[4]), found[2].lower(), net


def core_tail_nodes(netlist, port, net):
    """The Q tank's core-tail source and gate nodes, as the netlist of this run names
    them; port is the tank port of the tail's gate and net the core's net on it.

    The schematic keeps the tank as a subcircuit (xqvco.xtankq.sx), while an extracted
    core is flat with the instance path joined by underscores (xqvco.xtankq_sx), and
    there the tail's fingers must stand on that net.
    """
    text = pathlib.Path(netlist).read_text()
    core = spice.subcircuit(text, "qvco_core")
    if core is None:
        raise spice.SimulationError(f"{netlist} holds no qvco_core subcircuit")
    if any(line.split()[0] == "xtankq" for line in core[1]):
        return "xqvco.xtankq.sx", f"xqvco.xtankq.{port}"
    try:
        wiring.tail_fingers(text, "q", gate=net)
    except ValueError as error:
        raise spice.SimulationError(f"the qvco_core of {netlist} has neither an Xtankq "
                                    f"instance nor a core tail: {error}") from None
    return "xqvco.xtankq_sx", f"xqvco.{net}"


def tank_nodes(tank_ports, core_lines, instance="xtankq"):
    """Core net on each port of the tank instance, or None if the instance is absent."""
    for line in core_lines:
        words = line.split()
        if words[0] == instance:
            nodes = [word for word in words[1:] if "=" not in word]
            if len(nodes) != len(tank_ports) + 1:
                raise spice.SimulationError(f"{instance} has {len(nodes) - 1} nodes, the tank "
                                            f"{len(tank_ports)} ports")
            return dict(zip(tank_ports, nodes))
    return None


# the core's nets on the Q tank's ports p, gp and sc; qp is the bench's node too
COUPLING_NODES = {"p": "qp", "gp": "gqp", "sc": "scq"}


def coupling_device_finger():
    """Width and length of one finger of the Q tank's first coupling device, XMcpl1, the
    tank port of its bulk (vdd or sc) and its finger count.

    The device must run from the tank's p to sc with its gate on gp, and the core must
    place the Q tank with those ports on qp, gqp and scq, where the extra finger goes.
    """
    source = (spice.ROOT / "circuits" / "qvco_core.spice").read_text()
    found = re.search(r"^XMcpl1\s+(\S+)\s+(\S+)\s+(\S+)\s+(\S+)\s+sg13_lv_pmos\s+"
                      r"w=([\d.]+)u\s+l=([\d.]+)u\s+ng=(\d+)\s*$", source, re.MULTILINE)
    if (found is None or (found[1], found[2], found[3]) != ("p", "gp", "sc")
            or found[4] not in ("vdd", "sc")):
        raise spice.SimulationError("no XMcpl1 from p to sc on gate gp, bulk on vdd or sc, in "
                                    "circuits/qvco_core.spice")
    tank, core = spice.subcircuit(source, "qvco_tank"), spice.subcircuit(source, "qvco_core")
    if tank is None or core is None:
        raise spice.SimulationError("circuits/qvco_core.spice lacks qvco_tank or qvco_core")
    nodes = tank_nodes(tank[0], core[1])
    if nodes is None or any(nodes.get(port) != net for port, net in COUPLING_NODES.items()):
        raise spice.SimulationError("Xtankq of circuits/qvco_core.spice does not place p, gp "
                                    "and sc on qp, gqp and scq")
    return float(found[5]) / int(found[7]), float(found[6]), found[4], int(found[7])


def coupling_share():
    """The coupling case's added width, percent of the coupling device's own."""
    fingers = coupling_device_finger()[3]
    return 100.0 * COUPLING_EXTRA / fingers


def coupling_finger_nodes(netlist, bulk="vdd"):
    """Drain, gate, source and bulk of the extra coupling finger, checked in the run's
    netlist; bulk is the tank port that XMcpl1's bulk is on.

    The schematic must place the Q tank on qp, gqp and scq. A flat extraction must hold
    a PMOS on gate gqp between qp and scq with that bulk, which the extra finger joins in
    parallel.
    """
    if bulk not in ("vdd", "sc"):
        raise spice.SimulationError(f"the coupling device's bulk on {bulk}, not vdd or sc")
    text = pathlib.Path(netlist).read_text()
    core = spice.subcircuit(text, "qvco_core")
    if core is None:
        raise spice.SimulationError(f"{netlist} holds no qvco_core subcircuit")
    drain, gate, source = (COUPLING_NODES[port] for port in ("p", "gp", "sc"))
    body = source if bulk == "sc" else "vdd"
    nodes = (drain, f"xqvco.{gate}", f"xqvco.{source}", f"xqvco.{body}" if bulk == "sc" else body)

    tank = spice.subcircuit(text, "qvco_tank")
    placed = tank_nodes(tank[0], core[1]) if tank is not None else None
    if placed is not None:
        wanted = {**COUPLING_NODES, "vdd": "vdd"}
        if any(placed.get(port) != net for port, net in wanted.items()):
            raise spice.SimulationError(f"Xtankq of {netlist} does not place vdd, p, gp and sc "
                                        f"on vdd, {drain}, {gate} and {source}")
        return nodes

    for line in core[1]:
        words = line.split()
        if (len(words) > 5 and words[5] == "sg13_lv_pmos" and words[2] == gate
                and {words[1], words[3]} == {drain, source} and words[4] == body):
            return nodes
    raise spice.SimulationError(f"the qvco_core of {netlist} has neither an Xtankq instance "
                                f"nor a PMOS on {gate} between {drain} and {source} with its "
                                f"bulk on {body}")


def held_bit(bit, code, step=None):
    """Level on trimb of one bit of a held code; step (code before, time) makes it a PWL
    that switches with the logic's edge at that time."""
    level = lambda value: "0" if (value >> bit) & 1 else "{vdd}"
    if step is None or level(step[0]) == level(code):
        return level(code)
    before, at = step
    return f"pwl(0 {level(before)} {at:.6g} {level(before)} {at + EDGE:.6g} {level(code)})"


# ------------------------------------------------------------------------------
# Compensation branch variants
# ------------------------------------------------------------------------------

# the branch's devices in the schematic's qvco_tank: source, diode, Ccomp and switch
BRANCH_DEVICES = ("xmcomps", "xmcal", "xccomp", "xmswn", "xmswp")
BRANCH_MODELS = ("sg13_lv_nmos", "sg13_lv_pmos", "cap_cmim")
SCALED = ("w", "ng", "ad", "as", "pd", "ps")
SOURCE_DECK = spice.ROOT / "benches" / "blocks" / "qvco_source.sp"


def branch_nodes():
    """The branch's diode node and Ccomp's switch-side node in the schematic's qvco_tank,
    and the tank instances of qvco_core."""
    source = (spice.ROOT / "circuits" / "qvco_core.spice").read_text()
    tank, core = spice.subcircuit(source, "qvco_tank"), spice.subcircuit(source, "qvco_core")
    if tank is None or core is None:
        raise spice.SimulationError("circuits/qvco_core.spice lacks qvco_tank or qvco_core")
    devices = {line.split()[0]: line.split() for line in tank[1]}
    missing = [name for name in BRANCH_DEVICES if name not in devices]
    if missing:
        raise spice.SimulationError(f"qvco_tank has no {', '.join(missing)}")
    diode = devices["xmcal"]
    capacitor = [node for node in devices["xccomp"][1:3] if node != "sc"]
    if diode[1] != diode[2] or len(capacitor) != 1:
        raise spice.SimulationError("XMcal is not a diode or XCcomp does not reach sc")
    instances = [line.split()[0] for line in core[1] if line.split()[-1] == "qvco_tank"]
    if not instances:
        raise spice.SimulationError("qvco_core places no qvco_tank")
    return {diode[1], capacitor[0]}, instances


def scaled_device(words, scale):
    """A branch device's words with its width, fingers and junctions (MOS) or its plate
    area (cap_cmim) multiplied by scale."""
    capacitor = "cap_cmim" in (word.lower() for word in words)
    keys, factor = (("w", "l"), scale ** 0.5) if capacitor else (SCALED, scale)
    out = []
    for word in words:
        name, equals, value = word.partition("=")
        found = re.fullmatch(r"([-+0-9.eE]+)([a-zA-Z]*)", value)
        if equals and name.lower() in keys:
            if found is None:
                raise spice.SimulationError(f"{word} is not a number")
            number = float(found[1]) * factor
            word = f"{name}={round(number) if name.lower() == 'ng' else f'{number:.6g}'}{found[2]}"
        out.append(word)
    return out


def branch_variant(text, scale):
    """A copy of a cells netlist with every tank's compensation branch scaled, the source's
    current with it. The schematic holds one qvco_tank, an extraction the devices of both
    tanks flat in qvco_core; either way each tank's five devices must be found."""
    if scale != int(scale) or scale < 1:
        raise ValueError(f"the branch scale {scale} is not a whole number of at least 1")
    nodes, instances = branch_nodes()
    flat = {f"{instance}_{node}" for instance in instances for node in nodes}
    lines, circuit, found = [], None, 0
    for line in text.splitlines():
        words = line.split()
        head = words[0].lower() if words else ""
        if head == ".subckt":
            circuit = words[1].lower()
        elif head == ".ends":
            circuit = None
        targets = nodes if circuit == "qvco_tank" else flat if circuit == "qvco_core" else set()
        model = next((word for word in words if word.lower() in BRANCH_MODELS), None)
        if head.startswith("x") and model and targets & {word.lower() for word in
                                                          words[1:words.index(model)]}:
            words = scaled_device(words, scale)
            found += 1
            line = " ".join(words)
        lines.append(line)
    tanks = 1 if found == len(BRANCH_DEVICES) else len(instances)
    if found != len(BRANCH_DEVICES) * tanks:
        raise spice.SimulationError(f"{found} compensation devices found, not "
                                    f"{len(BRANCH_DEVICES)} a tank")
    return "\n".join(lines) + "\n"


def branch_environment(env, scale):
    """The run's environment with the branch scaled in its own copy of the cells."""
    if scale == 1:
        return env
    env.folder.mkdir(parents=True, exist_ok=True)
    copy = env.folder / f"cells_branch{scale}.spice"
    copy.write_text(branch_variant(env.netlist.read_text(), scale))
    return dataclasses.replace(env, netlist=copy)


def source_impedance(env):
    """|Z| at the coupling source node at the second harmonic and the branch's current,
    from the qvco_source block bench on the run's cells."""
    body = [line for line in SOURCE_DECK.read_text().splitlines()[1:]
            if not line.lower().startswith(".include")]
    deck = bench.head(env, "qvco coupling source impedance") + "\n".join(body) + "\n"
    log, cpu = spice.run_timed(deck, env.folder / "source", name="source")
    found = spice.figures(log)
    names = ("z_on_2f0_ohm", "z_off_2f0_ohm", "idd_on_ma", "idd_off_ma")
    missing = [name for name in names if name not in found]
    if missing:
        raise spice.SimulationError(f"qvco_source printed no {', '.join(missing)}")
    return {"z_on": found["z_on_2f0_ohm"], "z_off": found["z_off_2f0_ohm"],
            "branch_ma": (found["idd_on_ma"] - found["idd_off_ma"]) / len(branch_nodes()[1]),
            "cpu":       cpu}


def fixture(env, band, title, skew=None, comp_en=True, logic=None, code=TRIM_MID, step=None,
            core_tail=False, coupling_finger=False, monitor=True, divider=True):
    """QVCO with coils, buffers, mixer loads, divider input, dummy and the whole monitor.

    With logic (a compiled harness) the trim bits and mon_swap come from the co-simulated
    trim search through kit inverters; without it the trim is held at a fixed code.
    ngspice lowercases the deck, a quoted path too, so the harness is named by its file
    alone, in the run's own folder, where ngspice runs. Without the monitor the reference,
    which only clocks its comparator, is left out too.
    """
    if logic is not None and not monitor:
        raise ValueError("the trim search needs the monitor")
    bits = " ".join(bench.level((band >> k) & 1) for k in range(3))
    vdd = env.vdd
    stage = "\n".join(f"Xtrim{k}   trim{k}  trimb{k}  vdd  0  sg13g2_inv_1" for k in range(5))
    stage += "\nXswap    swap   swapb   vdd  0  sg13g2_inv_1\n"
    if logic is None:
        held = "\n".join(f"Vtrimb{k}  trimb{k}  0  {held_bit(k, code, step)}" for k in range(5))
        label = f"code {code}" if step is None else f"code {step[0]}, then {code} at {step[1]:.4g} s"
        controls = f"""
* trim held at {label}, through the logic's output stage
{held}
Vswapb   swapb   0  {{vdd}}
"""
    else:
        controls = f"""
* trim search in Icarus, clocked by the reference
asense   [ref comp_out] [ref_d comp_d]  iq_sense
alogic   [ref_d comp_d] [trim4_d trim3_d trim2_d trim1_d trim0_d swap_d finished_d]  iq_logic
adrive   [~trim0_d ~trim1_d ~trim2_d ~trim3_d ~trim4_d ~swap_d finished_d]
+        [trimb0 trimb1 trimb2 trimb3 trimb4 swapb finished]  iq_drive
.model iq_sense adc_bridge in_low={vdd / 2:.4g} in_high={vdd / 2:.4g} rise_delay=1p fall_delay=1p
.model iq_logic d_cosim simulation="ivlng" sim_args=["{logic.name}"] delay={LOGIC_DELAY:.3g}
.model iq_drive dac_bridge out_low=0 out_high={vdd:.4g} out_undef={vdd / 2:.4g}
+        t_rise={EDGE:.3g} t_fall={EDGE:.3g}
"""
    controls += f"""
* output stage of the logic; a held run keeps it so that it draws the same mismatch
{stage}"""
    if skew is None:
        injected = ""
    else:
        p, n = ("qp", "qn") if skew > 0 else ("ip", "in")
        injected = f"""
* injected tank skew
XCskew1  {p}  {n}  cap_cmim  {SKEW_CAP}
XCskew2  {n}  {p}  cap_cmim  {SKEW_CAP}
"""
    if core_tail:
        width, length, port, net = core_tail_finger()
        source, gate = core_tail_nodes(env.netlist, port, net)
        injected += f"""
* Q tank's core tail {CORE_TAIL_EXTRA} fingers wider, on the core tail's own gate
XMtailx  {source}  {gate}  vdd  vdd  sg13_lv_pmos  w={CORE_TAIL_EXTRA * width:.4g}u  l={length:.4g}u  ng={CORE_TAIL_EXTRA}
"""
    if coupling_finger:
        width, length, bulk, _ = coupling_device_finger()
        drain, gate, source, body = coupling_finger_nodes(env.netlist, bulk)
        injected += f"""
* Q tank's first coupling device {COUPLING_EXTRA} fingers wider
XMcplx   {drain}  {gate}  {source}  {body}  sg13_lv_pmos  w={COUPLING_EXTRA * width:.4g}u  l={length:.4g}u  ng={COUPLING_EXTRA}
"""
    divider_stage = """
Xdivcml  vdd 0 ip in qp qn d2p d2n vdd nbias vcm  div_cml
Xconv    vdd 0 d2p d2n d2 nbias  cml2cmos
""" if divider else ""
    monitor_stage = """
* comparator inputs crossed, so comp_out is 1 when the code is too low
Xmonsel  vdd 0 loip loin loqp loqn swap ap an bp bn nbias_mon  mon_select
Xmonxor  vdd 0 ap an bp bn xp xn nbias_mon  mon_xor
Xmonflt  xp xn fp fn 0  mon_filter
Xmoncmp  vdd 0 fn fp ref comp_out  mon_comp
Xmonseq  vdd 0 loip loin loqp loqn seq vdd nbias  mon_seq
""" if monitor else ""
    return bench.head(env, title) + f"""
Vdd      vdd    0  {{vdd}}
{bench.reference(1e-9) if monitor else ""}
* vtune as the loop holds it, from a source at the filter's C1 node
{characterise.drive(VTUNE, held=False)}{controls}
Xbias    vdd 0 vdd vdd pbias nbias nbias_mon vcm  bias
Xqvco    vdd 0 ip in qp qn vtune {bits} trim0 trim1 trim2 trim3 trim4 {bench.level(comp_en)} vdd pbias  qvco_core
Xcoili   ip in 0 0  coil
Xcoilq   qp qn 0 0  coil
{injected}
Xbufi    vdd 0 ip in loip loin vdd nbias vcm  lo_buffer
Xbufq    vdd 0 qp qn loqp loqn vdd nbias vcm  lo_buffer
Xmixip   loip  0  cap_cmim  w=10u  l=10u
Xmixin   loin  0  cap_cmim  w=10u  l=10u
Xmixqp   loqp  0  cap_cmim  w=10u  l=10u
Xmixqn   loqn  0  cap_cmim  w=10u  l=10u
{divider_stage}{monitor_stage}
.options klu
.ic v(ip)=0.05 v(in)=-0.05 v(qp)=0.05 v(qn)=-0.05
"""


def transient(stop, save, name, stop_when=None, points=POINTS_PER_CYCLE):
    step = 1 / (points * F_LO)
    condition = f"stop when {stop_when}\n" if stop_when else ""
    return f"""
.control
save {save}

* ngspice drops trtol to 1 when a deck holds XSPICE devices, which takes ten
* times the points a cycle; 7 is the value the error was checked at
set xtrtol=7
{condition}tran 0.1p {stop:.6g} 0 {step:.4g}
write {name}.raw
.endc
.end
"""


# ------------------------------------------------------------------------------
# Band probe at mid-code
# ------------------------------------------------------------------------------

def held_run(env, band, name, stop=PROBE_STOP, code=TRIM_MID, points=POINTS_PER_CYCLE,
             **options):
    """Time, I and Q at the LO buffers of a run with the trim held, and its CPU."""
    folder = env.folder / name
    deck = fixture(env, band, f"iq probe band {band} code {code}", code=code, **options)
    deck += transient(stop, "v(loip) v(loin) v(loqp) v(loqn)", "probe", points=points)
    _, cpu = spice.run_timed(deck, folder, name="probe")
    wave = spice.read_raw(folder / "probe.raw")
    return (wave["time"], wave["v(loip)"] - wave["v(loin)"], wave["v(loqp)"] - wave["v(loqn)"],
            cpu)


def probe(env, band, name, stop=PROBE_STOP, record=False, **options):
    """Frequency and I/Q error over the last LO cycles of a run with the trim held. A record
    probe also reads the drift from the window before, as the after-trim reading does."""
    t, vi, vq, cpu = held_run(env, band, name, stop, **options)
    result = {"f":   measure.frequency(t, vi, 0.0, t_start=stop - CYCLES / F_LO),
              "cpu": cpu}
    if record:
        result["error"], result["drift"] = trim.settled_error(t, vi, vq, CYCLES, math.inf)
    else:
        result["error"] = trim.quadrature_error(t, vi, vq, CYCLES)
    return result


def choose_band(env, name, **loads):
    """The band that holds the LO nearest 2.6 GHz at the preset vtune."""
    band = bench.band_guess()
    tried = {}
    while band not in tried:
        tried[band] = probe(env, band, f"{name}_b{band}", **loads)
        step = int(round((F_LO - tried[band]["f"]) / bench.BAND_STEP))
        band = min(7, max(0, band + step))
    band = min(tried, key=lambda b: abs(tried[b]["f"] - F_LO))
    return band, tried


# ------------------------------------------------------------------------------
# Trim run
# ------------------------------------------------------------------------------

def compile_logic(folder, source, finish=FINISH_CYCLES):
    folder.mkdir(parents=True, exist_ok=True)
    if not source.is_file():
        raise spice.SimulationError(f"the trim search {source} does not exist")
    vvp = folder / "iq_trim.vvp"
    overrides = [f"-Piq_trim.SettleCycles={SETTLE_CYCLES}",
                 f"-Piq_trim.StartCycles={START_CYCLES}",
                 f"-Piq_trim.FinishCycles={finish}"]
    try:
        done = subprocess.run(["iverilog", "-g2012", "-s", "iq_trim", *overrides, "-o", str(vvp),
                               str(HARNESS), str(source)], capture_output=True, text=True)
    except FileNotFoundError:
        raise spice.SimulationError("iverilog is not installed") from None
    if done.returncode != 0:
        raise spice.SimulationError(f"iverilog failed on {source}: {done.stderr.strip()}")
    return vvp


def trim_run(env, band, name, source, points=READ_POINTS, finish=FINISH_CYCLES, **options):
    """One free-running trim from mid-code; errors before and after, codes and the flag.

    The options are the fixture's: comp_en and the injected mismatches.
    """
    folder = env.folder / name
    vvp = compile_logic(folder, source, finish)
    cycles = START_CYCLES + 2 + 10 * SETTLE_CYCLES + finish + 3 + SLACK_CYCLES
    limit = 1e-9 + cycles * T_REF
    deck = fixture(env, band, f"iq trim band {band}", logic=vvp, **options)
    save = ("v(loip) v(loin) v(loqp) v(loqn) v(ref) v(comp_out) v(swap) v(finished) "
            + " ".join(f"v(trim{k})" for k in range(5)))
    deck += transient(limit, save, "iq", stop_when=f"v(finished) > {env.vdd / 2:.4g}",
                      points=points)
    log, cpu = spice.run_timed(deck, folder, name="iq")
    wave = spice.read_raw(folder / "iq.raw")
    t = wave["time"]
    if wave["v(finished)"][-1] < env.vdd / 2:
        raise spice.SimulationError(f"{name}: the trim search did not finish in "
                                    f"{cycles} reference cycles")

    found = spice.figures(log)
    missing = [key for key in ("logic_c1", "logic_c2", "logic_trim", "logic_pass")
               if key not in found]
    if missing:
        raise spice.SimulationError(f"{name}: the harness did not report {', '.join(missing)}")

    # before trim: the mid-code stretch of search 1, up to its first change (mon_swap is bit 5)
    word = trim.codes(t, [wave[f"v(trim{k})"] for k in range(5)] + [wave["v(swap)"]], env.vdd)
    before_end = trim.first_change(t, word, TRIM_MID) - 0.2e-9

    # after trim: the last CYCLES LO cycles, the final code held for the settling time
    held = t[-1] - trim.held_since(t, word)
    if held < STEP_SETTLE:
        raise spice.SimulationError(f"{name}: the final code was held only {held * 1e9:.1f} ns")
    if word[-1] != int(found["logic_trim"]):
        raise spice.SimulationError(f"{name}: the analog code {word[-1]} differs from the "
                                    f"logic's {int(found['logic_trim'])}")

    # error at the pulse centres; the edges alone also carry the buffers' duty error
    vi = wave["v(loip)"] - wave["v(loin)"]
    vq = wave["v(loqp)"] - wave["v(loqn)"]
    rising, falling = trim.edge_errors(t, vi, vq, CYCLES)
    after, drift = trim.settled_error(t, vi, vq, CYCLES, math.inf)
    return {"before":  trim.quadrature_error(*trim.window(t, vi, vq, end=before_end), CYCLES),
            "after":   after,
            "drift":   drift,
            "rising":  rising,
            "falling": falling,
            "c1":      int(found["logic_c1"]),
            "c2":      int(found["logic_c2"]),
            "code":    int(found["logic_trim"]),
            "pass":    int(found["logic_pass"]),
            "first":   trim.first_decision(int(found["logic_c1"])),
            "run":     t[-1],
            "held":    held,
            "wave":    (t, vi, vq),
            "cpu":     cpu}


# ------------------------------------------------------------------------------
# Benches
# ------------------------------------------------------------------------------

def settling_check(name, result):
    """Print the drift of a trim run's after-trim reading over its last two windows; one
    over SETTLED fails the bench, since the reading has not settled."""
    print(f"{name} = {result['drift']:.4f}")
    if not abs(result["drift"]) <= SETTLED:
        raise spice.SimulationError(f"{name}: the after-trim reading moved {result['drift']:+.4f} "
                                    f"deg between its last two windows, more than {SETTLED}")


def iq_bench(env, source, points):
    band, tried = choose_band(env, "probe")
    result = trim_run(env, band, "trim", source, points=points)
    settling_check("error_after_drift_deg", result)
    print(f"band = {band}")
    print(f"f_ghz = {tried[band]['f'] / 1e9:.5f}")
    print(f"c1 = {result['c1']}")
    print(f"c2 = {result['c2']}")
    print(f"code = {result['code']}")
    print(f"settle_cycles = {SETTLE_CYCLES}")
    print(f"error_before_deg = {result['before']:.4f}")
    print(f"error_after_deg = {result['after']:.4f}")
    print(f"error_after_rising_deg = {result['rising']:.4f}")
    print(f"error_after_falling_deg = {result['falling']:.4f}")
    print(f"run_us = {result['run'] * 1e6:.4f}")
    print(f"cpu_s = {result['cpu']:.1f}")
    print(f"probe_cpu_s = {sum(run['cpu'] for run in tried.values()):.1f}")
    print(f"quad_pass = {result['pass']}")
    print(f"error_deg = {abs(result['after']):.4f}")
    return 0


def skew_bench(env, source):
    band, tried = choose_band(env, "probe")
    with concurrent.futures.ThreadPoolExecutor(2) as pool:
        runs = dict(zip((+1, -1), pool.map(
            lambda sign: trim_run(env, band, f"skew_{'plus' if sign > 0 else 'minus'}",
                                  source, skew=sign), (+1, -1))))
    for sign, label in ((+1, "plus"), (-1, "minus")):
        settling_check(f"{label}_error_after_drift_deg", runs[sign])

    sign_ok = trim.skew_signs_read({sign: run["first"] for sign, run in runs.items()},
                                   TRIM_RAISES_ERROR)
    print(f"band = {band}")
    for sign, label in ((+1, "plus"), (-1, "minus")):
        run = runs[sign]
        print(f"{label}_error_before_deg = {run['before']:.4f}")
        print(f"{label}_error_after_deg = {run['after']:.4f}")
        print(f"{label}_c1 = {run['c1']}")
        print(f"{label}_c2 = {run['c2']}")
        print(f"{label}_code = {run['code']}")
        print(f"{label}_quad_pass = {run['pass']}")
        print(f"{label}_run_us = {run['run'] * 1e6:.4f}")
        print(f"{label}_cpu_s = {run['cpu']:.1f}")
    print(f"sign_ok = {int(sign_ok)}")
    print(f"residual_deg = {trim.worst_magnitude([run['after'] for run in runs.values()]):.4f}")
    return 0


def probes(env, band, runs, workers=characterise.WORKERS):
    """Record-length probes side by side, each (name, keyword arguments of probe)."""
    with concurrent.futures.ThreadPoolExecutor(workers) as pool:
        done = pool.map(lambda run: probe(env, band, run[0], stop=REACH_STOP, **run[1]), runs)
        return dict(zip((name for name, _ in runs), done))


# ------------------------------------------------------------------------------
# Compensation records
# ------------------------------------------------------------------------------

def side_by_side(calls, workers):
    """Results of (key, function, keyword arguments) calls on worker threads, started in
    order. The first failure cancels the calls not yet started."""
    pool = concurrent.futures.ThreadPoolExecutor(workers)
    try:
        futures = {key: pool.submit(function, **arguments) for key, function, arguments in calls}
        return {key: future.result() for key, future in futures.items()}
    finally:
        pool.shutdown(wait=True, cancel_futures=True)


def record_calls(env, band, source, cases, trimmed=None):
    """A trim run of each case in trimmed (default every case) and a held record probe at
    mid-code of each case, in both states, the long runs first."""
    trimmed = cases if trimmed is None else trimmed
    calls = [((case, state, "trim"), trim_run,
              {"env": env, "band": band, "name": f"trim_{case}_{state}", "source": source,
               "comp_en": comp_en, **cases[case]})
             for case in trimmed for state, comp_en in STATES.items()]
    calls += [((case, state, "held"), probe,
               {"env": env, "band": band, "name": f"held_{case}_{state}", "stop": RECORD_STOP,
                "points": READ_POINTS, "record": True, "comp_en": comp_en, **injection})
              for case, injection in cases.items() for state, comp_en in STATES.items()]
    return calls


def degrees_per_code(errors):
    """A state's I/Q error a trim code, deg, from its held errors at the two slope codes.

    The sign must be the one that the trim search assumes.
    """
    if len(errors) != 2:
        raise ValueError(f"the step needs errors at two codes, got {len(errors)}")
    low, high = sorted(errors)
    gain = (errors[high] - errors[low]) / (high - low)
    if not gain != 0 or (gain > 0) != TRIM_RAISES_ERROR:
        raise ValueError(f"the error moves {gain:+.4f} deg a code, against the trim search's "
                         f"sign")
    return gain


def trim_figures(prefix, before, result):
    return {f"{prefix}_before_deg":      before,
            f"{prefix}_after_deg":       result["after"],
            f"{prefix}_after_drift_deg": result["drift"],
            f"{prefix}_c1":              result["c1"],
            f"{prefix}_c2":              result["c2"],
            f"{prefix}_code":            result["code"],
            f"{prefix}_pass":            result["pass"]}


def case_figures(results, slopes, cases=CASES):
    """Figures of every case and state by name.

    results holds the held run of each (case, state, "held") and the trim runs that were
    made; slopes the held errors of each state at the slope codes, or None for a branch
    variant, whose cases are then given in degrees alone. With slopes a case's trim codes
    are its final code less that of the case none in the same state. The coupling case's
    sensitivity is its error less that of the case none over its added width.
    """
    figures = {}
    for state in STATES:
        gain = None if slopes is None else degrees_per_code(slopes[state])
        if gain is not None:
            figures[f"{state}_deg_per_code"] = gain
            final = results["none", state, "trim"]["code"]
        if "coupling_finger" in cases:
            alone = (results["coupling_finger", state, "held"]["error"]
                     - results["none", state, "held"]["error"])
            figures[f"coupling_finger_{state}_deg_per_pct"] = alone / coupling_share()
        for case in cases:
            prefix = f"{case}_{state}"
            held = results[case, state, "held"]
            figures[f"{prefix}_before_deg"] = held["error"]
            if "drift" in held:
                figures[f"{prefix}_before_drift_deg"] = held["drift"]
            if gain is not None:
                figures[f"{prefix}_before_codes"] = held["error"] / gain
            trimmed = results.get((case, state, "trim"))
            if trimmed is not None:
                figures.update(trim_figures(prefix, held["error"], trimmed))
                if gain is not None:
                    figures[f"{prefix}_codes"] = trimmed["code"] - final
    return figures


def print_figures(figures):
    for name, value in figures.items():
        text = str(value) if isinstance(value, int) else f"{value:.4f}"
        print(f"{name} = {text}")


def compensation_bench(env, source, workers, scale=1, names=tuple(CASES)):
    """Each injected mismatch before and after the trim, comp_en high and low, nominal
    devices, on the product's branch or on a copy with a branch scale times larger. A
    variant trims the coupling case alone and has no slope runs."""
    unknown = [name for name in names if name not in CASES]
    if unknown or not {"none", "coupling_finger"} <= set(names):
        raise ValueError(f"cases {', '.join(names)}: none, coupling_finger and known cases "
                         f"are needed")
    cases = {name: CASES[name] for name in CASES if name in names}
    trimmed = cases if scale == 1 else ["coupling_finger"]
    env = branch_environment(env, scale)
    source_z = source_impedance(env)
    band, tried = choose_band(env, "probe")
    calls = record_calls(env, band, source, cases, trimmed)
    if scale == 1:
        calls += [((code, state), probe,
                   {"env": env, "band": band, "name": f"code{code}_{state}", "stop": RECORD_STOP,
                    "points": READ_POINTS, "record": True, "code": code, "comp_en": comp_en})
                  for state, comp_en in STATES.items() for code in SLOPE_CODES]
    results = side_by_side(calls, workers)
    slopes = ({state: {code: results[code, state]["error"] for code in SLOPE_CODES}
               for state in STATES} if scale == 1 else None)

    print(f"band = {band}")
    print(f"branch_scale = {scale}")
    print(f"branch_ma = {source_z['branch_ma']:.4f}")
    print(f"z_on_2f0_ohm = {source_z['z_on']:.2f}")
    print(f"z_off_2f0_ohm = {source_z['z_off']:.2f}")
    print(f"coupling_pct = {coupling_share():.3f}")
    print_figures(case_figures(results, slopes, cases))
    cpu = sum(run["cpu"] for run in [*tried.values(), *results.values(), source_z])
    print(f"cpu_s = {cpu:.1f}")
    return 0


def compensation_samples_bench(env, source, workers):
    """Error before and after the trim with comp_en high and low, under a mismatch sample."""
    band, tried = choose_band(env, "probe")
    results = side_by_side(record_calls(env, band, source, {"sample": {}}), workers)

    print(f"band = {band}")
    for state in STATES:
        print_figures(trim_figures(state, results["sample", state, "held"]["error"],
                                   results["sample", state, "trim"]))
    cpu = sum(run["cpu"] for run in [*tried.values(), *results.values()])
    print(f"cpu_s = {cpu:.1f}")
    return 0


# ------------------------------------------------------------------------------
# Settling of a reading
# ------------------------------------------------------------------------------

# A held step of one LSB into mid-code, after the start's own settling, and the windows
# read after it
STEP_AT = 120e-9
STEP_RUN = 100e-9


def step_windows(t, vi, vq, since):
    """Window errors from 5 ns on, and the settling time from since, of one run."""
    ends, errors = trim.window_errors(t, vi, vq, 5e-9, CYCLES)
    after = ends > since
    return ends, errors, trim.settling_time(ends[after], errors[after], since, SETTLED)


def settling_bench(env, source, workers, points=READ_POINTS, states=tuple(STATES)):
    """The coupling case's reading after a one-LSB step into mid-code (held), after a
    search, and in a held run at the search's final code."""
    band, tried = choose_band(env, "probe")
    injection = CASES["coupling_finger"]
    calls = []
    for state in states:
        comp_en = STATES[state]
        calls.append(((state, "trim"), trim_run,
                      {"env": env, "band": band, "name": f"trim_{state}", "source": source,
                       "points": points, "comp_en": comp_en, **injection}))
        calls.append(((state, "step"), held_run,
                      {"env": env, "band": band, "name": f"step_{state}",
                       "stop": STEP_AT + STEP_RUN, "code": TRIM_MID, "points": points,
                       "step": (TRIM_MID - 1, STEP_AT), "comp_en": comp_en, **injection}))
    results = side_by_side(calls, workers)
    calls = [((state, "held"), held_run,
              {"env": env, "band": band, "name": f"held_{state}", "stop": RECORD_STOP,
               "code": results[state, "trim"]["code"], "points": points,
               "comp_en": STATES[state], **injection}) for state in states]
    results.update(side_by_side(calls, workers))

    print(f"band = {band}")
    print(f"points_per_cycle = {points}")
    for state in states:
        searched, stepped, held = (results[state, kind] for kind in ("trim", "step", "held"))
        ends, errors, settle = step_windows(*stepped[:3], STEP_AT)
        for end, error in zip(ends, errors):
            print(f"window {state} step {(end - STEP_AT) * 1e9:8.2f} ns  {error:+.4f}")
        t = searched["wave"][0]
        final = t[-1] - searched["held"]
        for end, error in zip(*trim.window_errors(*searched["wave"], final - 40e-9, CYCLES)):
            print(f"window {state} search {(end - final) * 1e9:8.2f} ns  {error:+.4f}")
        reread, drift = trim.settled_error(*held[:3], CYCLES, SETTLED)
        print(f"{state}_step_settle_ns = {settle * 1e9:.2f}")
        print(f"{state}_code = {searched['code']}")
        print(f"{state}_after_deg = {searched['after']:.4f}")
        print(f"{state}_after_drift_deg = {searched['drift']:.4f}")
        print(f"{state}_held_deg = {reread:.4f}")
        print(f"{state}_held_drift_deg = {drift:.4f}")
        print(f"{state}_after_less_held_deg = {searched['after'] - reread:.4f}")
        if not abs(searched["after"] - reread) <= AGREED:
            raise spice.SimulationError(f"{state}: the search and the held run at code "
                                        f"{searched['code']} differ by more than {AGREED} deg")
    cpu = sum(run["cpu"] if isinstance(run, dict) else run[3] for run in results.values())
    print(f"cpu_s = {cpu:.1f}")
    return 0


def reach_bench(env, comp_en, workers):
    """Error at the end codes and at mid-code, which bound what a search can correct."""
    band, _ = choose_band(env, "probe")
    codes = (0, TRIM_MID, 31)
    results = probes(env, band, [(f"code{code}", {"code": code, "comp_en": comp_en})
                                 for code in codes], workers)
    errors = {code: results[f"code{code}"]["error"] for code in codes}
    print(f"band = {band}")
    print(f"comp_en = {int(comp_en)}")
    for code, error in errors.items():
        print(f"error_code{code}_deg = {error:.4f}")
    print(f"reach_down_deg = {errors[0] - errors[TRIM_MID]:.4f}")
    print(f"reach_up_deg = {errors[31] - errors[TRIM_MID]:.4f}")
    print(f"gain_deg_per_code = {trim.trim_gain(errors):.4f}")
    print(f"cpu_s = {sum(run['cpu'] for run in results.values()):.1f}")
    return 0


def main():
    parser = argparse.ArgumentParser(description="I/Q error after the co-simulated trim.")
    mode = parser.add_mutually_exclusive_group()
    mode.add_argument("--skew", action="store_true",
                      help="trim a +2 and a -2 deg injected tank skew")
    mode.add_argument("--compensation", action="store_true",
                      help="injected mismatches before and after trim, comp_en 0 and 1")
    mode.add_argument("--compensation-samples", action="store_true",
                      help="error before and after trim, comp_en 0 and 1")
    mode.add_argument("--settling", action="store_true",
                      help="reading windows after a one-LSB step and after a search")
    mode.add_argument("--reach", action="store_true",
                      help="error at codes 0, 16 and 31, no trim")
    parser.add_argument("--comp-off", action="store_true",
                        help="reach with comp_en low")
    parser.add_argument("--branch", type=int, default=1,
                        help="compensation branch this many times the product's, on a copy")
    parser.add_argument("--cases", nargs="+", default=list(CASES),
                        help="injected cases of the compensation mode (none is needed)")
    parser.add_argument("--workers", type=int, default=characterise.WORKERS,
                        help="ngspice runs side by side in the record modes")
    parser.add_argument("--logic", type=pathlib.Path, default=TRIM_SEARCH,
                        help="trim search source (default rtl/trim_search.sv)")
    parser.add_argument("--points", type=int, default=READ_POINTS,
                        help="fewest points a LO cycle of the trim and settling runs")
    options = parser.parse_args()

    env = bench.environment()
    if options.compensation:
        return compensation_bench(env, options.logic.resolve(), options.workers,
                                  options.branch, options.cases)
    if options.compensation_samples:
        return compensation_samples_bench(env, options.logic.resolve(), options.workers)
    if options.settling:
        return settling_bench(env, options.logic.resolve(), options.workers, options.points)
    if options.reach:
        return reach_bench(env, not options.comp_off, options.workers)
    if options.skew:
        return skew_bench(env, options.logic.resolve())
    return iq_bench(env, options.logic.resolve(), options.points)


if __name__ == "__main__":
    bench.run(main)
