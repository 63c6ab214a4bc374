#!/usr/bin/env python3
# ==============================================================================
# iq.py   I/Q error after the co-simulated trim, and the skew check
# ==============================================================================

import argparse
import concurrent.futures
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

# A reading uses the decision made one reference cycle before it. The monitor
# leaves 26, 3.8 and 0.55 % of a swap step one, two and three cycles after it
# at slow (mon_xor block bench), so the logic's reading waits three cycles.
SETTLE_CYCLES = logicbench.parameter("TrimSettle")
START_CYCLES = 0
FINISH_CYCLES = 1
SLACK_CYCLES = 6

# ngspice's own step control runs near 31 points a cycle. A trim run at tt gave
# the same codes and errors within 0.01 deg at 256 points a cycle (--points 256).
POINTS_PER_CYCLE = 24
PROBE_STOP = 16e-9
RECORD_STOP = 40e-9
LOGIC_DELAY = 100e-12
EDGE = 100e-12

# raising the trim code raises the error (Q lags I further)
TRIM_RAISES_ERROR = True

# two opposite plates across one tank, 4.6 fF in all: +2.0 deg before trim on Q at tt,
# and -1.7 deg on I, because the core without skew sits at +0.2 deg
SKEW_CAP = "w=1.18u  l=1.18u"

# deterministic mismatches of the compensation cases: one coupling device of the Q tank a
# finger wider, the skew's plates across the Q tank, and the Q tank's core tail 2 fingers
# wider (82 against 80)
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
    """Width and length of one finger of the Q tank's first coupling device, XMcpl1, and
    the tank port of its bulk (vdd or sc).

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
    return float(found[5]) / int(found[7]), float(found[6]), found[4]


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


def fixture(env, band, title, skew=None, comp_en=True, logic=None, code=TRIM_MID,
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
        held = "\n".join(f"Vtrimb{k}  trimb{k}  0  {0 if (code >> k) & 1 else '{vdd}'}"
                         for k in range(5))
        controls = f"""
* trim held at code {code}, through the logic's output stage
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
        width, length, bulk = coupling_device_finger()
        drain, gate, source, body = coupling_finger_nodes(env.netlist, bulk)
        injected += f"""
* Q tank's first coupling device one finger wider
XMcplx   {drain}  {gate}  {source}  {body}  sg13_lv_pmos  w={width:.4g}u  l={length:.4g}u  ng=1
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


def probe(env, band, name, stop=PROBE_STOP, **options):
    """Frequency and I/Q error over the last LO cycles of a run with the trim held."""
    t, vi, vq, cpu = held_run(env, band, name, stop, **options)
    return {"f":     measure.frequency(t, vi, 0.0, t_start=stop - CYCLES / F_LO),
            "error": trim.quadrature_error(t, vi, vq, CYCLES),
            "cpu":   cpu}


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

def compile_logic(folder, source):
    folder.mkdir(parents=True, exist_ok=True)
    if not source.is_file():
        raise spice.SimulationError(f"the trim search {source} does not exist")
    vvp = folder / "iq_trim.vvp"
    overrides = [f"-Piq_trim.SettleCycles={SETTLE_CYCLES}",
                 f"-Piq_trim.StartCycles={START_CYCLES}",
                 f"-Piq_trim.FinishCycles={FINISH_CYCLES}"]
    try:
        done = subprocess.run(["iverilog", "-g2012", "-s", "iq_trim", *overrides, "-o", str(vvp),
                               str(HARNESS), str(source)], capture_output=True, text=True)
    except FileNotFoundError:
        raise spice.SimulationError("iverilog is not installed") from None
    if done.returncode != 0:
        raise spice.SimulationError(f"iverilog failed on {source}: {done.stderr.strip()}")
    return vvp


def trim_run(env, band, name, source, points=POINTS_PER_CYCLE, **options):
    """One free-running trim from mid-code; errors before and after, codes and the flag.

    The options are the fixture's: comp_en and the injected mismatches.
    """
    folder = env.folder / name
    vvp = compile_logic(folder, source)
    cycles = START_CYCLES + 2 + 10 * SETTLE_CYCLES + FINISH_CYCLES + 3 + SLACK_CYCLES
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

    # after trim: the last CYCLES LO cycles, with the final code held well before them
    held = t[-1] - trim.held_since(t, word)
    if held < CYCLES / F_LO + 5e-9:
        raise spice.SimulationError(f"{name}: the final code was held only {held * 1e9:.1f} ns")
    if word[-1] != int(found["logic_trim"]):
        raise spice.SimulationError(f"{name}: the analog code {word[-1]} differs from the "
                                    f"logic's {int(found['logic_trim'])}")

    # error at the pulse centres; the edges alone also carry the buffers' duty error
    vi = wave["v(loip)"] - wave["v(loin)"]
    vq = wave["v(loqp)"] - wave["v(loqn)"]
    rising, falling = trim.edge_errors(t, vi, vq, CYCLES)
    return {"before":  trim.quadrature_error(*trim.window(t, vi, vq, end=before_end), CYCLES),
            "after":   (rising + falling) / 2,
            "rising":  rising,
            "falling": falling,
            "c1":      int(found["logic_c1"]),
            "c2":      int(found["logic_c2"]),
            "code":    int(found["logic_trim"]),
            "pass":    int(found["logic_pass"]),
            "first":   trim.first_decision(int(found["logic_c1"])),
            "run":     t[-1],
            "cpu":     cpu}


# ------------------------------------------------------------------------------
# Benches
# ------------------------------------------------------------------------------

def iq_bench(env, source, points):
    band, tried = choose_band(env, "probe")
    result = trim_run(env, band, "trim", source, points=points)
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
        done = pool.map(lambda run: probe(env, band, run[0], stop=RECORD_STOP, **run[1]), runs)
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


def record_calls(env, band, source, cases):
    """A trim run and a held probe at mid-code for each case and state, the long runs first."""
    calls = [((case, state, "trim"), trim_run,
              {"env": env, "band": band, "name": f"trim_{case}_{state}", "source": source,
               "comp_en": comp_en, **injection})
             for case, injection in cases.items() for state, comp_en in STATES.items()]
    calls += [((case, state, "held"), probe,
               {"env": env, "band": band, "name": f"held_{case}_{state}", "stop": RECORD_STOP,
                "comp_en": comp_en, **injection})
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
    return {f"{prefix}_before_deg": before,
            f"{prefix}_after_deg":  result["after"],
            f"{prefix}_c1":         result["c1"],
            f"{prefix}_c2":         result["c2"],
            f"{prefix}_code":       result["code"],
            f"{prefix}_pass":       result["pass"]}


def case_figures(results, slopes):
    """Figures of every case and state by name.

    results holds the held run and the trim run of each (case, state, kind); slopes the
    held errors of each state at the slope codes. A case's trim codes are its final code
    less that of the case none in the same state.
    """
    figures = {}
    for state in STATES:
        gain = degrees_per_code(slopes[state])
        figures[f"{state}_deg_per_code"] = gain
        final = results["none", state, "trim"]["code"]
        for case in CASES:
            prefix = f"{case}_{state}"
            before = results[case, state, "held"]["error"]
            trimmed = results[case, state, "trim"]
            figures.update(trim_figures(prefix, before, trimmed))
            figures[f"{prefix}_before_codes"] = before / gain
            figures[f"{prefix}_codes"] = trimmed["code"] - final
    return figures


def print_figures(figures):
    for name, value in figures.items():
        text = str(value) if isinstance(value, int) else f"{value:.4f}"
        print(f"{name} = {text}")


def compensation_bench(env, source, workers):
    """Each injected mismatch before and after the trim, comp_en high and low, nominal devices."""
    band, tried = choose_band(env, "probe")
    calls = record_calls(env, band, source, CASES)
    calls += [((code, state), probe, {"env": env, "band": band, "name": f"code{code}_{state}",
                                      "stop": RECORD_STOP, "code": code, "comp_en": comp_en})
              for state, comp_en in STATES.items() for code in SLOPE_CODES]
    results = side_by_side(calls, workers)
    slopes = {state: {code: results[code, state]["error"] for code in SLOPE_CODES}
              for state in STATES}

    print(f"band = {band}")
    print_figures(case_figures(results, slopes))
    cpu = sum(run["cpu"] for run in [*tried.values(), *results.values()])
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
    mode.add_argument("--reach", action="store_true",
                      help="error at codes 0, 16 and 31, no trim")
    parser.add_argument("--comp-off", action="store_true",
                        help="reach with comp_en low")
    parser.add_argument("--workers", type=int, default=characterise.WORKERS,
                        help="ngspice runs side by side in the record modes")
    parser.add_argument("--logic", type=pathlib.Path, default=TRIM_SEARCH,
                        help="trim search source (default rtl/trim_search.sv)")
    parser.add_argument("--points", type=int, default=POINTS_PER_CYCLE,
                        help="fewest points a LO cycle, 256 for the density check")
    options = parser.parse_args()

    env = bench.environment()
    if options.compensation:
        return compensation_bench(env, options.logic.resolve(), options.workers)
    if options.compensation_samples:
        return compensation_samples_bench(env, options.logic.resolve(), options.workers)
    if options.reach:
        return reach_bench(env, not options.comp_off, options.workers)
    if options.skew:
        return skew_bench(env, options.logic.resolve())
    return iq_bench(env, options.logic.resolve(), options.points)


if __name__ == "__main__":
    bench.run(main)
