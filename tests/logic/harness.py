# ==============================================================================
# harness.py   loop model around the control logic in cocotb
# ==============================================================================

import dataclasses
import os

from cocotb.clock import Clock
from cocotb.triggers import FallingEdge, ReadOnly, RisingEdge, Timer

import cocotb
from ampquadlo.model import plant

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
    """The control logic closed around the loop model, one reference cycle at a time."""

    def __init__(self, dut, fref=81.25e6, parameters=None, **plant_options):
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

    async def _run(self):
        dut = self.dut
        while True:
            await RisingEdge(dut.ref)
            await ReadOnly()
            controls = {name: int(getattr(dut, name).value) for name in CONTROLS}
            flags = {name: int(getattr(dut, name).value) for name in FLAGS}
            self.cycle += 1
            if not self.closed:
                self.trace.append(Sample(self.cycle, controls, flags, float("nan"), float("nan")))
                continue

            out = self.loop.cycle(plant.Controls(**controls))
            self.trace.append(Sample(self.cycle, controls, flags, out.vtune, out.iq_error))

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
                    dut.vt_low.value = value.vt_low
                    dut.vt_high.value = value.vt_high
                    dut.comp_out.value = value.comp_out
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
