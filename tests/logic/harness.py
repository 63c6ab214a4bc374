# ==============================================================================
# harness.py   loop model around the control logic in cocotb
# ==============================================================================

import dataclasses
import os
import random

from cocotb.clock import Clock
from cocotb.triggers import FallingEdge, ReadOnly, RisingEdge, Timer
from cocotb.types import Logic

import cocotb
from ampquadlo.model import plant
from ampquadlo.runs import comparator_delay

# register map
CTRL, BAND, TRIM, ICP, STATUS, COUNT_LOW, COUNT_HIGH, TRIM_A, TRIM_B = range(9)

# CTRL fields
EN, AUTO_BAND, AUTO_TRIM, COMP_EN, MON_EN, RELOCK_EN = (1 << bit for bit in range(6))
CTRL_DEFAULT = AUTO_BAND | AUTO_TRIM | COMP_EN | RELOCK_EN

STATUS_BITS = ("locked", "lol_sticky", "quad_pass", "band_fail", "trim_fail", "seq_fail",
               "lock_fail", "busy")

CONTROLS = ("en", "vco_en", "cp_en", "preset", "mon_en", "mon_swap", "comp_en", "div_rst_n",
            "band", "trim", "icp")

# sequencer flags sampled every cycle for the record
FLAGS = ("busy", "locked", "quad_pass", "band_fail", "trim_fail", "seq_fail", "lock_fail")


def status_fields(value):
    return {name: (value >> bit) & 1 for bit, name in enumerate(STATUS_BITS)}


class CaseFailure(AssertionError):
    pass


def expect(condition, message):
    if not condition:
        raise CaseFailure(message)


@dataclasses.dataclass
class Sample:
    cycle:    int
    controls: dict
    flags:    dict
    vtune:    float
    iq_error: float


class LoopHarness:
    """The control logic closed around the loop model, one reference cycle at a time.

    The comparators' outputs change after the reference edge that fires each, by its
    longest measured clock-to-output. With edge_window_ps they change instead at a random
    time up to that long after the edge, and read X from that long before the edge until
    the change, as a flop sampling on that edge would see them. monitor_noise_deg adds
    Gaussian noise to each of mon_comp's decisions while the monitor runs.
    """

    def __init__(self, dut, fref=81.25e6, parameters=None, edge_window_ps=None,
                 monitor_noise_deg=0.0, **plant_options):
        self.dut = dut

        # The clock runs on whole even picoseconds and the model gets that exact frequency.
        self.period_ps = 2 * round(0.5e12 / fref)
        self.fref = 1e12 / self.period_ps
        self.parameters = parameters or plant.Parameters.load(
            os.environ.get("LOOP_PARAMETERS", plant.TYPICAL))
        self.loop = plant.Plant(self.parameters, fref=self.fref, **plant_options)

        self.cycle = 0
        self.trace = []
        self.closed = True
        self.clock = None

        # comparator timing, from the measured record
        record = comparator_delay.read()
        self.edge_window_ps = edge_window_ps
        self.monitor_noise_deg = monitor_noise_deg
        self.random = random.Random(plant_options.get("seed", 1))
        self.comparators = {port: (edge, round(longest * 1e3))
                            for port, (edge, longest, _) in comparator_delay.input_delays(record).items()}
        self.levels = {port: 0 for port in self.comparators}
        self.changes = {port: [] for port in self.comparators}

    # --------------------------------------------------------------------------
    # Start and reset
    # --------------------------------------------------------------------------

    async def start(self, closed=True):
        dut = self.dut
        self.closed = closed
        for name in ("div_out", "in_window", "vt_low", "vt_high", "comp_out", "seq",
                     "reg_we", "reg_addr", "reg_wdata"):
            getattr(dut, name).value = 0
        dut.rst_n.value = 0
        self.clock = Clock(dut.ref, self.period_ps, unit="ps")
        self.clock.start()
        for _ in range(3):
            await RisingEdge(dut.ref)
        await FallingEdge(dut.ref)
        dut.rst_n.value = 1
        cocotb.start_soon(self._run())

    def _read(self, names):
        values = {}
        for name in names:
            value = getattr(self.dut, name).value
            if not value.is_resolvable:
                raise CaseFailure(f"cycle {self.cycle}: {name} reads {value}")
            values[name] = int(value)
        return values

    def _decide(self, controls, out):
        """mon_comp's decision at the next rising edge, on the monitor of this cycle."""
        running = controls["en"] and controls["mon_en"] and self.loop.running
        if self.monitor_noise_deg and running:
            noise = self.random.gauss(0.0, self.monitor_noise_deg)
            return int(self.loop.monitor + noise > 0)
        return out.comp_out

    def _comparator(self, port, value):
        """A change of a comparator output after its next firing edge, driven from now."""
        if value == self.levels[port]:
            return
        self.levels[port] = value
        edge, delay_ps = self.comparators[port]
        fired_ps = self.period_ps if edge == "rise" else self.period_ps // 2
        self.changes[port].append(self.cycle + (edge == "rise"))
        if self.edge_window_ps:
            change_ps = fired_ps + self.random.randint(1, self.edge_window_ps)
            cocotb.start_soon(self._drive(port, value, change_ps, fired_ps - self.edge_window_ps))
        else:
            cocotb.start_soon(self._drive(port, value, fired_ps + delay_ps))

    async def _drive(self, port, value, change_ps, unknown_ps=None):
        signal = getattr(self.dut, port)
        if unknown_ps is not None:
            await Timer(unknown_ps, unit="ps")
            signal.value = Logic("X")
            change_ps -= unknown_ps
        await Timer(change_ps, unit="ps")
        signal.value = value

    async def _run(self):
        dut = self.dut
        while True:
            await RisingEdge(dut.ref)
            await ReadOnly()
            controls = self._read(CONTROLS)
            flags = self._read(FLAGS)
            self.cycle += 1
            if not self.closed:
                self.trace.append(Sample(self.cycle, controls, flags, float("nan"), float("nan")))
                continue

            out = self.loop.cycle(plant.Controls(**controls))
            self.trace.append(Sample(self.cycle, controls, flags, out.vtune, out.iq_error))

            # vt_preset fires on this cycle's falling edge, mon_comp on the next rising edge
            self._comparator("vt_low", out.vt_low)
            self._comparator("vt_high", out.vt_high)
            self._comparator("comp_out", self._decide(controls, out))

            # divider edges where the model puts them, levels at mid-cycle
            events = [(dt, "div_out", level) for dt, level in out.div_events]
            events.append((0.5 / self.fref, "levels", out))
            events.sort(key=lambda event: event[0])
            elapsed_ps = 0
            for dt, kind, value in events:
                at_ps = max(1, min(self.period_ps - 1, round(dt * 1e12)))
                if at_ps > elapsed_ps:
                    await Timer(at_ps - elapsed_ps, unit="ps")
                    elapsed_ps = at_ps
                if kind == "div_out":
                    dut.div_out.value = value
                else:
                    dut.in_window.value = value.in_window
                    dut.seq.value = value.seq

    # --------------------------------------------------------------------------
    # Register bus
    # --------------------------------------------------------------------------

    async def write(self, addr, data):
        """One bus write; returns the cycle whose rising edge takes it."""
        dut = self.dut
        await FallingEdge(dut.ref)
        dut.reg_we.value = 1
        dut.reg_addr.value = addr
        dut.reg_wdata.value = data
        await RisingEdge(dut.ref)
        taken = self.cycle + 1
        await FallingEdge(dut.ref)
        dut.reg_we.value = 0
        return taken

    async def read(self, addr):
        dut = self.dut
        await FallingEdge(dut.ref)
        dut.reg_addr.value = addr
        await ReadOnly()
        return int(dut.reg_rdata.value)

    async def status(self):
        return status_fields(await self.read(STATUS))

    async def count(self):
        return await self.read(COUNT_LOW) | (await self.read(COUNT_HIGH) & 1) << 8

    async def enable(self, fields=CTRL_DEFAULT):
        return await self.write(CTRL, fields | EN)

    # --------------------------------------------------------------------------
    # Waiting, limited by cycles
    # --------------------------------------------------------------------------

    async def cycles(self, count):
        for _ in range(count):
            await RisingEdge(self.dut.ref)

    async def wait_for(self, predicate, limit, what, after=None):
        """The first sample after cycle `after` (default now) where predicate holds, within limit cycles."""
        after = self.cycle if after is None else after
        first = next((index for index, sample in enumerate(self.trace) if sample.cycle > after),
                     len(self.trace))
        for _ in range(limit):
            await RisingEdge(self.dut.ref)
            await ReadOnly()
            while first < len(self.trace):
                if predicate(self.trace[first]):
                    return self.trace[first]
                first += 1
        raise CaseFailure(f"{what} not seen within {limit} cycles")

    async def wait_end(self, started, limit=6000):
        """The first cycle after a sequence start where busy has fallen again."""
        begun = await self.wait_for(lambda sample: sample.flags["busy"], 8, "busy", after=started)
        return await self.wait_for(lambda sample: not sample.flags["busy"], limit,
                                   "end of sequence", after=begun.cycle)

    def since(self, cycle):
        return [sample for sample in self.trace if sample.cycle >= cycle]
