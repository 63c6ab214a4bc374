# ==============================================================================
# ctrl_cases.py   control logic cases around the loop model
# ==============================================================================

import json
import os
import pathlib
import random

import cocotb
from cocotb.triggers import FallingEdge, ReadOnly, RisingEdge, Timer

import expected
from harness import (AUTO_BAND, BAND, COMP_EN, COUNT_HIGH, COUNT_LOW, CTRL, CTRL_DEFAULT, EN, ICP,
                     MON_EN, RELOCK_EN, STATUS, TRIM, TRIM_A, TRIM_B, LoopHarness, expect)

# model set-up of the cold starts
IQ_ERROR_DEG = 2.0
MONITOR_OFFSET_DEG = 0.5

# cycle limits
SEQUENCE_LIMIT = 6000
LOCK_TIME_LIMIT_US = 30.0


def record(name, **values):
    """Figures that other benches read, one JSON file a case in the run folder."""
    folder = pathlib.Path(os.environ.get("LOGIC_RECORD_DIR", "."))
    (folder / f"{name}.json").write_text(json.dumps(values, indent=1) + "\n")


def check_controls(harness):
    """Rules that hold in every cycle of every case."""
    for sample in harness.trace:
        on = sample.controls
        where = f"cycle {sample.cycle}"
        expect(on["vco_en"] or not on["div_rst_n"], f"{where}: divider released with the QVCO off")
        expect(not (on["preset"] and on["cp_en"]), f"{where}: preset and pump both on")
        expect(on["en"] or not (on["vco_en"] or on["cp_en"] or on["preset"] or on["mon_en"]),
               f"{where}: a block on without bias")
        expect(on["mon_en"] or not on["mon_swap"], f"{where}: mon_swap without mon_en")


async def check_trim(harness, status, iq_error_deg, monitor_offset_deg):
    """Codes and flags against a settled monitor, and the error that the trim leaves."""
    gain = harness.parameters.trim_gain
    c1, c2, code, passed = expected.trim_codes(iq_error_deg, monitor_offset_deg, gain)
    trim_a, trim_b = await harness.read(TRIM_A), await harness.read(TRIM_B)
    trim = await harness.read(TRIM)
    expect((trim_a, trim_b, trim) == (c1, c2, code),
           f"c1, c2, trim = {trim_a}, {trim_b}, {trim}; expected {c1}, {c2}, {code}")
    expect(status["quad_pass"] == int(passed) and status["trim_fail"] == int(not passed),
           f"quad_pass {status['quad_pass']}, trim_fail {status['trim_fail']}; expected pass {passed}")
    final = harness.trace[-1]
    expect(final.controls["trim"] == trim, "trim output differs from TRIM")
    if passed:
        expect(abs(final.iq_error) <= gain, f"I/Q error {final.iq_error:.3f} deg left after the trim")


# ------------------------------------------------------------------------------
# Cold starts
# ------------------------------------------------------------------------------

async def cold_start(dut, fref, name):
    harness = LoopHarness(dut, fref=fref, iq_error_deg=IQ_ERROR_DEG,
                          monitor_offset_deg=MONITOR_OFFSET_DEG, wrong_starts=0, seed=1)
    await harness.start()
    enabled = await harness.enable()
    end = await harness.wait_end(enabled, SEQUENCE_LIMIT)
    status = await harness.status()
    check_controls(harness)

    expect(status["locked"] == 1, f"not locked at the end: {status}")
    for flag in ("band_fail", "trim_fail", "seq_fail", "lock_fail", "lol_sticky"):
        expect(status[flag] == 0, f"{flag} set: {status}")
    await check_trim(harness, status, IQ_ERROR_DEG, MONITOR_OFFSET_DEG)

    lock_time_us = (end.cycle - enabled) / harness.fref * 1e6
    final = harness.trace[-1]
    dut._log.info(f"{name}: fref {harness.fref / 1e6:.4f} MHz, band {final.controls['band']}, "
                  f"vtune {final.vtune:.3f} V, trim {final.controls['trim']}, lock time {lock_time_us:.2f} us")
    record(name, fref_hz=harness.fref, lock_time_us=lock_time_us, band=final.controls["band"],
           vtune_v=final.vtune, trim=final.controls["trim"], cycles=end.cycle - enabled)
    expect(lock_time_us <= LOCK_TIME_LIMIT_US, f"lock time {lock_time_us:.2f} us")


@cocotb.test()
async def cold_start_80_0(dut):
    await cold_start(dut, 80.0e6, "cold_start_80_0")


@cocotb.test()
async def cold_start_81_25(dut):
    await cold_start(dut, 81.25e6, "cold_start_81_25")


@cocotb.test()
async def cold_start_83_0(dut):
    await cold_start(dut, 83.0e6, "cold_start_83_0")


# ------------------------------------------------------------------------------
# Registers
# ------------------------------------------------------------------------------

@cocotb.test()
async def register_reset_values(dut):
    harness = LoopHarness(dut)
    await harness.start(closed=False)
    reset_values = {CTRL: CTRL_DEFAULT, BAND: 4, TRIM: 16, ICP: 0b00, STATUS: 0, COUNT_LOW: 0,
                    COUNT_HIGH: 0, TRIM_A: 0, TRIM_B: 0}
    for addr, value in reset_values.items():
        read = await harness.read(addr)
        expect(read == value, f"register {addr:#x} reads {read:#04x} after reset, expected {value:#04x}")

    await harness.write(ICP, 0b10)
    expect(await harness.read(ICP) == 0b10, "ICP does not keep a write")
    expect(dut.icp.value == 0b10, "icp does not follow ICP")

    # codes are written only in manual mode
    await harness.write(BAND, 6)
    await harness.write(TRIM, 9)
    expect(await harness.read(BAND) == 4 and await harness.read(TRIM) == 16,
           "BAND or TRIM taken in automatic mode")
    await harness.write(CTRL, COMP_EN | RELOCK_EN)
    await harness.write(BAND, 6)
    await harness.write(TRIM, 9)
    expect(await harness.read(BAND) == 6 and await harness.read(TRIM) == 9,
           "BAND or TRIM not taken in manual mode")
    expect(int(dut.band.value) == 6 and int(dut.trim.value) == 9, "codes do not reach the outputs")


# ------------------------------------------------------------------------------
# Sequence failures
# ------------------------------------------------------------------------------

def rising(harness, name, after=0):
    """Cycles where a control rises."""
    samples = [sample for sample in harness.trace if sample.cycle > after]
    return [now for before, now in zip(samples, samples[1:])
            if now.controls[name] and not before.controls[name]]


async def run_sequence(harness, fields=CTRL_DEFAULT, limit=SEQUENCE_LIMIT):
    enabled = await harness.enable(fields)
    end = await harness.wait_end(enabled, limit)
    return enabled, end, await harness.status()


@cocotb.test()
async def band_beyond_top(dut):
    # a reference whose 32nd multiple lies 3% above band 7 at the top of the lock window
    probe = LoopHarness(dut)
    fref = 1.03 * probe.loop.band_frequency(7, 0.85) / 32
    harness = LoopHarness(dut, fref=fref, iq_error_deg=IQ_ERROR_DEG,
                          monitor_offset_deg=MONITOR_OFFSET_DEG, wrong_starts=0, seed=1)
    await harness.start()
    _, end, status = await run_sequence(harness)
    check_controls(harness)
    expect(status["band_fail"] or status["lock_fail"], f"neither band_fail nor lock_fail: {status}")
    expect(not status["locked"] and not status["quad_pass"], f"locked or quad_pass left set: {status}")
    expect(end.controls["band"] == 7, f"search ended in band {end.controls['band']}, not 7")
    expect(not end.controls["vco_en"] and not end.controls["cp_en"], "loop left running after the stop")


async def wrong_starts_case(dut, wrong_starts):
    harness = LoopHarness(dut, iq_error_deg=IQ_ERROR_DEG, monitor_offset_deg=MONITOR_OFFSET_DEG,
                          wrong_starts=wrong_starts, seed=1)
    await harness.start()
    enabled, end, status = await run_sequence(harness)
    check_controls(harness)
    starts = len(rising(harness, "vco_en", after=enabled))
    return harness, starts, end, status


@cocotb.test()
async def wrong_sequence_three_times(dut):
    _, starts, end, status = await wrong_starts_case(dut, 3)
    expect(status["seq_fail"] == 1, f"seq_fail not set: {status}")
    expect(starts == 3, f"QVCO started {starts} times, expected 3")
    expect(not status["locked"] and not status["quad_pass"], f"locked or quad_pass set: {status}")
    expect(not end.controls["vco_en"], "QVCO left on after seq_fail")


@cocotb.test()
async def wrong_sequence_twice_then_lock(dut):
    _, starts, _, status = await wrong_starts_case(dut, 2)
    expect(starts == 3, f"QVCO started {starts} times, expected 3")
    expect(status["seq_fail"] == 0 and status["locked"] == 1 and status["quad_pass"] == 1,
           f"no lock after the third start: {status}")


@cocotb.test()
async def trim_cannot_succeed(dut):
    # error plus monitor offset beyond the reach of one search
    harness = LoopHarness(dut, iq_error_deg=8.0, monitor_offset_deg=1.2, wrong_starts=0, seed=1)
    await harness.start()
    _, end, status = await run_sequence(harness)
    check_controls(harness)
    expect(status["trim_fail"] == 1 and status["quad_pass"] == 0, f"trim did not fail: {status}")
    expect(status["locked"] == 1 and end.controls["cp_en"], "loop not left locked after trim_fail")
    await check_trim(harness, status, 8.0, 1.2)


@cocotb.test()
async def disable_and_restart(dut):
    harness = LoopHarness(dut, iq_error_deg=IQ_ERROR_DEG, monitor_offset_deg=MONITOR_OFFSET_DEG,
                          wrong_starts=3, seed=1)
    await harness.start()
    _, _, status = await run_sequence(harness)
    expect(status["seq_fail"], f"no seq_fail after three wrong starts: {status}")

    # a new enable clears the flags and starts again, here with the right sequence
    await harness.write(CTRL, CTRL_DEFAULT)
    enabled = await harness.enable()
    searching = await harness.wait_for(lambda sample: sample.controls["preset"] and sample.cycle > enabled + 400,
                                       SEQUENCE_LIMIT, "band search", after=enabled)
    status = await harness.status()
    expect(status["busy"] and not (status["seq_fail"] or status["quad_pass"]), f"at the restart: {status}")

    # CTRL.en low turns every block off at once
    disabled = await harness.write(CTRL, CTRL_DEFAULT)
    await harness.cycles(3)
    status = await harness.status()
    check_controls(harness)
    after = [sample for sample in harness.trace if sample.cycle > disabled + 1]
    expect(searching.cycle < disabled, "disable not inside the sequence")
    for name in ("en", "vco_en", "cp_en", "preset", "mon_en", "mon_swap", "div_rst_n", "comp_en"):
        expect(all(not sample.controls[name] for sample in after), f"{name} left on after CTRL.en low")
    expect(not status["busy"] and not status["locked"], f"after CTRL.en low: {status}")


@cocotb.test()
async def comp_en_low_trims_without_pass(dut):
    # comp_en low is a test mode: the trim runs on the larger step, quad_pass stays low
    harness = LoopHarness(dut, iq_error_deg=IQ_ERROR_DEG, monitor_offset_deg=MONITOR_OFFSET_DEG,
                          wrong_starts=0, seed=1)
    await harness.start()
    _, end, status = await run_sequence(harness, fields=CTRL_DEFAULT & ~COMP_EN)
    check_controls(harness)
    expect(status["locked"] == 1, f"not locked at the end: {status}")
    expect(not end.controls["comp_en"], "comp_en driven high with CTRL.comp_en low")

    p = harness.parameters
    c1, c2, code, searched = expected.trim_codes(IQ_ERROR_DEG * p.comp_off_gain,
                                                 MONITOR_OFFSET_DEG, p.trim_gain_off)
    found = (await harness.read(TRIM_A), await harness.read(TRIM_B), await harness.read(TRIM))
    expect(found == (c1, c2, code), f"c1, c2, trim = {found}; expected {c1}, {c2}, {code}")
    expect(searched, "the case's error should be inside the comp_en-low reach")
    expect(status["quad_pass"] == 0 and status["trim_fail"] == 0,
           f"quad_pass {status['quad_pass']}, trim_fail {status['trim_fail']}; expected 0, 0")


# ------------------------------------------------------------------------------
# Loss of lock
# ------------------------------------------------------------------------------

KICK_S = 3e-9


async def lose_lock(harness, limit=400):
    """Kick the divider phase until the logic sees a loss; returns the cycle of the loss."""
    kicked = harness.cycle
    harness.loop.kick(KICK_S)
    sample = await harness.wait_for(lambda sample: not sample.flags["locked"], limit, "loss of lock",
                                    after=kicked)
    return sample.cycle


@cocotb.test()
async def loss_and_relock(dut):
    harness = LoopHarness(dut, iq_error_deg=IQ_ERROR_DEG, monitor_offset_deg=MONITOR_OFFSET_DEG,
                          wrong_starts=0, seed=1)
    await harness.start()
    _, _, status = await run_sequence(harness)
    expect(status["quad_pass"] == 1, f"first lock not trimmed: {status}")
    lost = await lose_lock(harness)
    await harness.cycles(4)
    restarting = await harness.status()
    expect(restarting["busy"] and not restarting["quad_pass"], f"after the loss: {restarting}")
    end = await harness.wait_end(lost, SEQUENCE_LIMIT)
    status = await harness.status()
    check_controls(harness)
    expect(len(rising(harness, "vco_en", after=lost)) == 1, "QVCO not restarted once after the loss")
    expect(status["locked"] and status["lol_sticky"] and status["quad_pass"], f"no relock: {status}")
    expect(not (status["lock_fail"] or status["band_fail"]), f"fail flag after relock: {status}")
    expect(end.cycle > lost, "sequence did not restart")

    # lol_sticky is write 1 to clear
    await harness.write(STATUS, 0x00)
    expect((await harness.status())["lol_sticky"] == 1, "lol_sticky cleared by writing 0")
    await harness.write(STATUS, 0x02)
    expect((await harness.status())["lol_sticky"] == 0, "lol_sticky not cleared by writing 1")


@cocotb.test()
async def fourth_loss_sets_lock_fail(dut):
    harness = LoopHarness(dut, iq_error_deg=IQ_ERROR_DEG, monitor_offset_deg=MONITOR_OFFSET_DEG,
                          wrong_starts=0, seed=1)
    await harness.start()
    await run_sequence(harness)
    for loss in range(1, 4):
        lost = await lose_lock(harness)
        await harness.wait_end(lost, SEQUENCE_LIMIT)
        status = await harness.status()
        expect(status["locked"] and not status["lock_fail"], f"loss {loss}: no relock: {status}")

    # the fourth loss stops the loop without a restart
    lost = await lose_lock(harness)
    await harness.cycles(16)
    end = harness.trace[-1]
    status = await harness.status()
    check_controls(harness)
    expect(status["lock_fail"] == 1 and status["locked"] == 0, f"fourth loss: {status}")
    expect(not end.controls["vco_en"], "QVCO left on after lock_fail")
    restarts = len(rising(harness, "vco_en")) - 1
    expect(restarts == 3, f"{restarts} restarts, expected 3")


# ------------------------------------------------------------------------------
# Review cases S1 and S2
# ------------------------------------------------------------------------------

@cocotb.test()
async def s1_frozen_trim_after_relock(dut):
    harness = LoopHarness(dut, iq_error_deg=IQ_ERROR_DEG, monitor_offset_deg=MONITOR_OFFSET_DEG,
                          wrong_starts=0, seed=1)
    await harness.start()
    _, _, status = await run_sequence(harness)
    expect(status["quad_pass"] == 1, f"first lock not trimmed: {status}")
    trimmed = await harness.read(TRIM)

    # freeze the trim, comp_en unchanged
    await harness.write(CTRL, EN | AUTO_BAND | COMP_EN | RELOCK_EN)
    expect((await harness.status())["quad_pass"] == 1, "a CTRL write that keeps comp_en cleared quad_pass")

    lost = await lose_lock(harness)
    await harness.cycles(4)
    expect((await harness.status())["quad_pass"] == 0, "quad_pass kept after the restart")
    end = await harness.wait_end(lost, SEQUENCE_LIMIT)
    status = await harness.status()
    check_controls(harness)

    starts = rising(harness, "vco_en", after=lost)
    expect(len(starts) == 1, f"{len(starts)} QVCO starts after the loss")
    expect(starts[0].controls["trim"] == trimmed,
           f"QVCO restarted with trim {starts[0].controls['trim']}, TRIM held {trimmed}")
    expect(all(sample.controls["trim"] == trimmed for sample in harness.since(lost)),
           "trim moved after the restart with auto_trim at 0")
    expect(status["locked"] and not status["quad_pass"], f"after the relock: {status}")
    expect(await harness.read(TRIM) == trimmed and end.controls["trim"] == trimmed, "TRIM changed")


@cocotb.test()
async def s2_monitor_held_through_relock(dut):
    harness = LoopHarness(dut, iq_error_deg=IQ_ERROR_DEG, monitor_offset_deg=MONITOR_OFFSET_DEG,
                          wrong_starts=0, seed=1)
    await harness.start()
    enabled, first_end, _ = await run_sequence(harness, CTRL_DEFAULT)
    lost = await lose_lock(harness)
    end = await harness.wait_end(lost, SEQUENCE_LIMIT)
    status = await harness.status()
    await harness.cycles(8)
    check_controls(harness)
    expect(status["locked"] and status["quad_pass"], f"no trimmed relock: {status}")

    for begin, finish in ((enabled, first_end.cycle), (lost, end.cycle)):
        start = rising(harness, "vco_en", after=begin)[0]
        held = [sample for sample in harness.trace if start.cycle <= sample.cycle < finish]
        expect(all(sample.controls["mon_en"] for sample in held),
               f"mon_en low between QVCO start (cycle {start.cycle}) and trim end (cycle {finish})")
    after = [sample for sample in harness.trace if sample.cycle > end.cycle]
    expect(after and not any(sample.controls["mon_en"] for sample in after),
           "mon_en left high after the trim with CTRL.mon_en at 0")
    between = [sample for sample in harness.trace if first_end.cycle < sample.cycle < lost]
    expect(not any(sample.controls["mon_en"] for sample in between), "mon_en high while locked")

    # CTRL.mon_en keeps the monitor on once the trim has ended
    await harness.write(CTRL, CTRL_DEFAULT | EN | MON_EN)
    await harness.cycles(2)
    expect(harness.trace[-1].controls["mon_en"] == 1, "CTRL.mon_en does not keep the monitor on")


# ------------------------------------------------------------------------------
# Review case R10
# ------------------------------------------------------------------------------

@cocotb.test()
async def r10_writes_clear_quad_pass(dut):
    harness = LoopHarness(dut, iq_error_deg=IQ_ERROR_DEG, monitor_offset_deg=MONITOR_OFFSET_DEG,
                          wrong_starts=0, seed=1)
    await harness.start()

    # a BAND write while the trim runs voids its result
    enabled = await harness.enable()
    trimming = await harness.wait_for(lambda sample: sample.controls["mon_swap"], SEQUENCE_LIMIT,
                                      "trim", after=enabled)
    band = trimming.controls["band"]
    written = await harness.write(BAND, band ^ 0b111)
    end = await harness.wait_end(enabled, SEQUENCE_LIMIT)
    status = await harness.status()
    expect(trimming.cycle < written < end.cycle, "write not inside the trim")
    expect(status["locked"] and not status["trim_fail"], f"trim itself did not pass: {status}")
    expect(status["quad_pass"] == 0, "quad_pass set by a trim that a BAND write interrupted")
    expect(all(sample.controls["band"] == band for sample in harness.since(trimming.cycle))
           and await harness.read(BAND) == band, "BAND write taken in automatic mode")

    # after a clean trim, each write clears the flag
    for addr, data in ((TRIM, 16), (BAND, 4), (CTRL, (CTRL_DEFAULT | EN) & ~COMP_EN)):
        await harness.write(CTRL, 0)
        await harness.cycles(4)
        _, _, status = await run_sequence(harness)
        expect(status["quad_pass"] == 1, f"no clean trim before the write to {addr:#x}: {status}")
        await harness.write(addr, data)
        await harness.cycles(2)
        status = await harness.status()
        expect(status["quad_pass"] == 0, f"quad_pass kept after a write to {addr:#x}")
        expect(status["locked"] == 1, f"write to {addr:#x} broke lock")
    check_controls(harness)


# ------------------------------------------------------------------------------
# Review case R6: divider edges at the sampling edge
# ------------------------------------------------------------------------------

CROSSING_WINDOW_PS = 20
CROSSING_WINDOWS = 12


async def divider_at_sampling_edge(harness, rng, tally):
    """One divider edge a reference cycle, within 20 ps of the falling edge where the
    count is sampled. The first sampling flop then takes the old or the new value of
    each changing bit at random, as a flop caught in its aperture would."""
    dut = harness.dut
    half_ps = harness.period_ps // 2
    while True:
        await RisingEdge(dut.ref)
        await ReadOnly()
        running = int(dut.div_rst_n.value)
        old = int(dut.u_counter.count_gray.value)
        offset_ps = rng.randint(-CROSSING_WINDOW_PS, CROSSING_WINDOW_PS)
        await Timer(half_ps + offset_ps, unit="ps")
        dut.div_out.value = 1
        await Timer(CROSSING_WINDOW_PS + 1 - offset_ps, unit="ps")
        if running:
            new = int(dut.u_counter.count_gray.value)
            taken = old ^ ((old ^ new) & rng.getrandbits(9))
            dut.u_sync.stage1.value = taken
            simulator = new if offset_ps < 0 else old
            tally["changed" if taken != simulator else "kept"] += 1
        await Timer(half_ps // 2, unit="ps")
        dut.div_out.value = 0


@cocotb.test()
async def r6_counter_crossing(dut):
    rng = random.Random(6)
    harness = LoopHarness(dut)
    await harness.start(closed=False)
    dut.seq.value = 1
    dut.in_window.value = 1
    tally = {"changed": 0, "kept": 0}
    cocotb.start_soon(divider_at_sampling_edge(harness, rng, tally))

    counts = []

    async def watch_windows():
        while True:
            await RisingEdge(dut.ref)
            await ReadOnly()
            if int(dut.window_valid.value):
                counts.append(int(dut.window_count.value))

    cocotb.start_soon(watch_windows())
    enabled = await harness.enable()
    await harness.wait_end(enabled, SEQUENCE_LIMIT)
    searched = len(counts)
    await harness.cycles(CROSSING_WINDOWS * 260)
    status = await harness.status()

    dut._log.info(f"window counts {counts}, aperture reads {tally}")
    expect(searched >= 3 and len(counts) >= searched + CROSSING_WINDOWS - 1, f"only {len(counts)} windows")
    expect(all(255 <= count <= 257 for count in counts), f"a window count off by more than one: {counts}")
    expect(tally["changed"] >= 20 and tally["kept"] >= 20, f"aperture reads not exercised: {tally}")
    expect(status["locked"] and not status["lol_sticky"], f"false loss of lock: {status}")
    expect(255 <= await harness.count() <= 257, "COUNT off by more than one")


# ------------------------------------------------------------------------------
# Review case Z9: comparator outputs at the reference edges
# ------------------------------------------------------------------------------

# Each comparator output changes within 100 ps of the edge that fires it and reads X
# around that edge. mon_comp also decides with noise, so near its trip its output changes
# at the edges where the trim takes its readings. The search leaves the lock point above
# the window, so vt_high changes too and the window check steps the band up.
EDGE_WINDOW_PS = 100
MONITOR_NOISE_DEG = 0.3
EDGE_SEQUENCES = 3
EDGE_READINGS = 3


async def watch_readings(harness, readings):
    """Cycles whose rising edge takes a trim reading, seen half a cycle before."""
    trim = harness.dut.u_trim
    while True:
        await FallingEdge(harness.dut.ref)
        await ReadOnly()
        if int(trim.busy.value) and int(trim.timer.value) == 0 and not int(trim.start.value):
            readings.append(harness.cycle + 1)


@cocotb.test()
async def z9_comparator_edges(dut):
    window = LoopHarness(dut).parameters
    moved, fref, band, _ = expected.lock_point_case(window, window.v_high + 0.01,
                                                    window.v_high + 0.04, step=1)
    harness = LoopHarness(dut, fref=fref, parameters=moved, edge_window_ps=EDGE_WINDOW_PS,
                          monitor_noise_deg=MONITOR_NOISE_DEG, iq_error_deg=IQ_ERROR_DEG,
                          monitor_offset_deg=MONITOR_OFFSET_DEG, wrong_starts=0, seed=1)
    c1, c2, _, _ = expected.trim_codes(IQ_ERROR_DEG, MONITOR_OFFSET_DEG, moved.trim_gain)
    readings = []
    await harness.start()
    cocotb.start_soon(watch_readings(harness, readings))

    for sequence in range(EDGE_SEQUENCES):
        if sequence:
            await harness.write(CTRL, CTRL_DEFAULT)
            await harness.cycles(4)
        _, end, status = await run_sequence(harness)
        found = (await harness.read(TRIM_A), await harness.read(TRIM_B), await harness.read(TRIM))
        where = f"sequence {sequence + 1}"
        expect(status["locked"] and not status["band_fail"], f"{where}: no lock: {status}")
        expect(end.controls["band"] == band + 1, f"{where}: ended in band {end.controls['band']}, "
                                                 f"not one above band {band}")

        # one flag, and the code applied is the rounded mean of the two it reports
        saturated = any(code in (0, 31) for code in found[:2])
        expect(status["quad_pass"] != status["trim_fail"] and status["trim_fail"] == int(saturated),
               f"{where}: quad_pass {status['quad_pass']}, trim_fail {status['trim_fail']} "
               f"with c1, c2 = {found[:2]}")
        expect(found[2] == (found[0] + found[1] + 1) >> 1, f"{where}: trim {found[2]} for c1, c2 = {found[:2]}")
        expect(harness.trace[-1].controls["trim"] == found[2], f"{where}: trim output differs from TRIM")

        # the noise may move each search by one code from the settled monitor's result
        expect(abs(found[0] - c1) <= 1 and abs(found[1] - c2) <= 1,
               f"{where}: c1, c2 = {found[:2]}, settled monitor {c1}, {c2}")

    check_controls(harness)
    expect(not any(sample.flags["quad_pass"] and sample.flags["trim_fail"] for sample in harness.trace),
           "quad_pass and trim_fail set together")
    at_readings = sorted(set(readings) & set(harness.changes["comp_out"]))
    dut._log.info(f"comp_out changed at {len(at_readings)} of {len(readings)} trim readings; "
                  f"vt_low changed {len(harness.changes['vt_low'])} times, "
                  f"vt_high {len(harness.changes['vt_high'])}")
    expect(len(at_readings) >= EDGE_READINGS, f"comp_out changed at only {len(at_readings)} trim readings")
    expect(harness.changes["vt_low"] and harness.changes["vt_high"], "vt_low or vt_high never changed")


# ------------------------------------------------------------------------------
# Lock points at the edges of the vtune window
# ------------------------------------------------------------------------------

# The closer band leaves the lock point within about 0.07 V of the preset voltage
# whenever its pick is beyond doubt, so these cases move the preset tap until the
# band search leaves the lock point where the case needs it.

async def lock_point(dut, name, edge, low, high, step=0):
    """A case whose lock point lies between low and high volts from a window edge
    ("v_low" or "v_high", the comparator levels of the parameter set, vt_preset's taps).
    Returns the harness, the sample where cp_en rose, the last sample and the window."""
    window = LoopHarness(dut).parameters
    level = getattr(window, edge)
    moved, fref, band, vtune = expected.lock_point_case(window, level + low, level + high, step)
    dut._log.info(f"{name}: preset {moved.v_preset:.3f} V, fref {fref / 1e6:.3f} MHz, "
                  f"band {band} locks at {vtune:.3f} V")
    harness = LoopHarness(dut, fref=fref, parameters=moved, iq_error_deg=IQ_ERROR_DEG,
                          monitor_offset_deg=MONITOR_OFFSET_DEG, wrong_starts=0, seed=1)
    await harness.start()
    enabled, end, status = await run_sequence(harness)
    check_controls(harness)

    released = rising(harness, "cp_en", after=enabled)[0]
    expect(released.controls["band"] == band,
           f"search kept band {released.controls['band']}, expected {band}")
    expect(status["locked"] and not status["band_fail"], f"no lock: {status}")
    await check_trim(harness, status, IQ_ERROR_DEG, MONITOR_OFFSET_DEG)
    bands = [sample.controls["band"] for sample in harness.since(released.cycle)]
    changes = sum(1 for before, now in zip(bands, bands[1:]) if now != before)
    expect(changes == (1 if step else 0), f"{changes} band changes after the search")
    expect(end.controls["band"] == band + step, f"ended in band {end.controls['band']}")
    return harness, released, end, window


def before_step(harness, released):
    """The last sample before the window check changed the band."""
    stepped = next(sample for sample in harness.since(released.cycle)
                   if sample.controls["band"] != released.controls["band"])
    return harness.trace[harness.trace.index(stepped) - 1]


@cocotb.test()
async def lock_point_low_edge(dut):
    _, _, end, window = await lock_point(dut, "lock_point_low_edge", "v_low", 0.005, 0.03)
    expect(window.v_low < end.vtune < window.v_low + 0.05,
           f"lock point {end.vtune:.3f} V not just inside {window.v_low:.3f} V")


@cocotb.test()
async def lock_point_high_edge(dut):
    _, _, end, window = await lock_point(dut, "lock_point_high_edge", "v_high", -0.03, -0.005)
    expect(window.v_high - 0.05 < end.vtune < window.v_high,
           f"lock point {end.vtune:.3f} V not just inside {window.v_high:.3f} V")


@cocotb.test()
async def lock_point_above_window(dut):
    harness, released, end, window = await lock_point(dut, "lock_point_above_window",
                                                      "v_high", 0.01, 0.04, step=1)
    before = before_step(harness, released)
    expect(before.vtune > window.v_high, f"band stepped with vtune at {before.vtune:.3f} V")
    expect(window.v_low < end.vtune < window.v_high,
           f"lock point {end.vtune:.3f} V after the step")


@cocotb.test()
async def lock_point_below_window(dut):
    harness, released, end, window = await lock_point(dut, "lock_point_below_window",
                                                      "v_low", -0.04, -0.01, step=-1)
    before = before_step(harness, released)
    expect(before.vtune < window.v_low, f"band stepped with vtune at {before.vtune:.3f} V")
    expect(window.v_low < end.vtune < window.v_high,
           f"lock point {end.vtune:.3f} V after the step")


# ------------------------------------------------------------------------------
# Review case R4: trim reach
# ------------------------------------------------------------------------------

async def trim_reach(dut, iq_error_deg):
    harness = LoopHarness(dut, iq_error_deg=iq_error_deg, monitor_offset_deg=0.0,
                          wrong_starts=0, seed=1)
    await harness.start()
    _, _, status = await run_sequence(harness)
    check_controls(harness)
    expect(status["locked"], f"no lock: {status}")
    await check_trim(harness, status, iq_error_deg, 0.0)


@cocotb.test()
async def r4_trim_plus_5_8(dut):
    await trim_reach(dut, 5.8)


@cocotb.test()
async def r4_trim_minus_5_8(dut):
    await trim_reach(dut, -5.8)


@cocotb.test()
async def r4_trim_plus_6_0(dut):
    await trim_reach(dut, 6.0)


@cocotb.test()
async def r4_trim_minus_6_0(dut):
    await trim_reach(dut, -6.0)


@cocotb.test()
async def r4_trim_plus_6_3(dut):
    await trim_reach(dut, 6.3)


@cocotb.test()
async def r4_trim_minus_6_3(dut):
    await trim_reach(dut, -6.3)


# ------------------------------------------------------------------------------
# Manual codes
# ------------------------------------------------------------------------------

@cocotb.test()
async def manual_band_and_trim(dut):
    harness = LoopHarness(dut, iq_error_deg=IQ_ERROR_DEG, monitor_offset_deg=MONITOR_OFFSET_DEG,
                          wrong_starts=0, seed=1)
    band, _ = expected.band_pick(harness.parameters, harness.fref)
    await harness.start()
    await harness.write(CTRL, COMP_EN | RELOCK_EN)
    await harness.write(BAND, band)
    await harness.write(TRIM, 20)
    enabled, end, status = await run_sequence(harness, COMP_EN | RELOCK_EN)
    check_controls(harness)
    expect(status["locked"] and not (status["quad_pass"] or status["trim_fail"] or status["band_fail"]),
           f"manual lock: {status}")
    run = harness.since(enabled)
    expect(all(sample.controls["band"] == band and sample.controls["trim"] == 20 for sample in run),
           "codes moved in manual mode")
    expect(not any(sample.controls["mon_swap"] for sample in run), "trim ran in manual mode")
    expect(await harness.count() == 0, "band search ran in manual mode")
    expect(all(sample.controls["mon_en"] for sample in run if sample.flags["busy"] and sample.controls["vco_en"]),
           "monitor off during the manual sequence")
