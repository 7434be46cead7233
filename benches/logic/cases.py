# ------------------------------------------------------------------------------
# cases.py  cocotb cases of dll_ctrl against the loop model
# ------------------------------------------------------------------------------

import cocotb
import numpy as np
from cocotb.triggers import Edge, FallingEdge, RisingEdge, Timer
from cocotb.utils import get_sim_time

import harness
from harness import (CODE, CTRL, FAIL_HIGH, FAIL_LOW, FAIL_NO_LOCK, LOCK_LIMIT_S, STATE_NAMES, STATUS,
                     ClosedLoop, Misses, ctrl_word, line_delay, ps)
from retime_tap.model import lock_vctrl, search_band, tap_word

LOCK_READS   = 64
HOLD_READS   = 200
LOCKED_ERROR = 4e-12            # line against one period once locked, the static error limit
SETTLED_S    = 0.5e-6           # after a disturbance
BUS_SETUP_S  = 600e-12          # stated setup of addr, wdata and wr to the clk_div rising edge
BUS_HOLD_S   = 150e-12          # stated hold after it


# ------------------------------------------------------------------------------
# Shared steps
# ------------------------------------------------------------------------------

async def lock_from_power_up(dut, params, frequency_hz, misses, expected_band=None):
    """Power-up to the lock flag, then a held lock; the closed loop."""
    bench = ClosedLoop(dut, params, frequency_hz)
    await bench.power_up()
    edge = await bench.until(lambda e: e.locked or e.search_fail, LOCK_LIMIT_S)
    misses.check(edge is not None and edge.locked,
                 f"no lock flag within {LOCK_LIMIT_S * 1e6:g} us at {frequency_hz / 1e9:.4g} GHz"
                 + (f" (state {STATE_NAMES[edge.state]})" if edge else ""))
    if edge is None or not edge.locked:
        return bench, None
    dut._log.info(f"locked at {edge.time * 1e6:.3f} us in band {edge.band}, line {ps(edge.line_error)} from T")

    # the flag needs 64 one-period reads after the last arming
    armed = [e for e in bench.trace[:edge.index] if e.arm]
    start = max((e.index for e in bench.trace[:edge.index] if not e.arm), default=-1) + 1
    misses.check(armed and edge.index - start >= LOCK_READS,
                 f"lock flag {edge.index - start} reads after arming, {LOCK_READS} needed")
    if expected_band is not None:
        misses.check(edge.band == expected_band, f"locked in band {edge.band}, the model's search keeps {expected_band}")

    await bench.cycles(HOLD_READS)
    held = bench.trace[edge.index:]
    misses.check(all(e.locked and not e.loss_of_lock and not e.search_fail for e in held),
                 "the lock flag did not hold, or a failure flag rose, while the loop stayed put")
    worst = max(abs(e.line_error) for e in held)
    misses.check(worst < LOCKED_ERROR, f"line {ps(worst)} from one period while locked")
    return bench, edge


async def out_of_range(dut, params, frequency_hz, state, misses, limit_s=4 * LOCK_LIMIT_S):
    """An input the line cannot reach ends in search_fail with nothing else asserted."""
    bench = ClosedLoop(dut, params, frequency_hz)
    await bench.power_up()
    edge = await bench.until(lambda e: e.search_fail, limit_s)
    if edge is None:
        last = bench.trace[-1]
        misses.check(False, f"no search_fail within {limit_s * 1e6:g} us at {frequency_hz / 1e9:.4g} GHz; "
                     f"{STATE_NAMES[last.state]} in band {last.band}, locked {last.locked}, vctrl {last.vctrl:.4f} V, "
                     f"line {ps(last.line_error)} from T")
        return bench
    dut._log.info(f"search_fail at {edge.time * 1e6:.3f} us, state {STATE_NAMES[edge.state]}, band {edge.band}")
    await bench.cycles(16)
    last = bench.trace[-1]
    misses.check(edge.state == state, f"ended in {STATE_NAMES[edge.state]}, {STATE_NAMES[state]} expected")
    misses.check(not any(e.locked for e in bench.trace), "the lock flag rose")
    misses.check(not any(e.loss_of_lock for e in bench.trace), "loss_of_lock rose though the loop never locked")
    misses.check(not last.arm and last.preset and last.search_fail and not last.locked,
                 "after search_fail the PFD must be disarmed, vctrl preset and only search_fail asserted")
    status = await bench.read(STATUS)
    misses.check(status & 0b111 == 0b100 and status >> 5 == state, f"STATUS reads {status:08b}")
    return bench


# ------------------------------------------------------------------------------
# Lock
# ------------------------------------------------------------------------------

async def lock_case(dut, frequency_hz):
    params = harness.parameters()
    misses = Misses(dut._log)
    await lock_from_power_up(dut, params, frequency_hz, misses, search_band(params, frequency_hz))
    misses.close()


@cocotb.test()
async def lock_3g2(dut):
    """Power-up to lock at 3.2 GHz."""
    await lock_case(dut, 3.2e9)


@cocotb.test()
async def lock_2g4(dut):
    """Power-up to lock at 2.4 GHz."""
    await lock_case(dut, 2.4e9)


def reaches(params, frequency_hz):
    """The band the model's search keeps, if its lock point lies between the window trips."""
    band = search_band(params, frequency_hz)
    vctrl = None if band is None else lock_vctrl(params, band, frequency_hz)
    return band if vctrl is not None and params.vlo < vctrl < params.vhi else None


async def outside_specified_range(dut, frequency_hz):
    """Lock where the tt line reaches the input, search_fail where it does not."""
    params = harness.parameters()
    misses = Misses(dut._log)
    band = reaches(params, frequency_hz)
    if band is not None:
        dut._log.info(f"the tt line reaches {frequency_hz / 1e9:.4g} GHz in band {band}, so lock is expected")
        await lock_from_power_up(dut, params, frequency_hz, misses, band)
    else:
        dut._log.info(f"the tt line does not reach {frequency_hz / 1e9:.4g} GHz, so search_fail is expected")
        low = line_delay(params, 3, params.vlo) < 1 / frequency_hz
        await out_of_range(dut, params, frequency_hz, FAIL_LOW if low else FAIL_HIGH, misses)
    misses.close()


@cocotb.test()
async def input_3g4(dut):
    """3.4 GHz, above the specified range."""
    await outside_specified_range(dut, 3.4e9)


@cocotb.test()
async def input_2g2(dut):
    """2.2 GHz, below the specified range."""
    await outside_specified_range(dut, 2.2e9)


# ------------------------------------------------------------------------------
# False lock
# ------------------------------------------------------------------------------

@cocotb.test()
async def start_twice_period(dut):
    """The preset puts band 3 at two periods: the search must not lock there."""
    frequency = 3.2e9
    params = harness.with_preset_periods(harness.parameters(), frequency, 2.0)
    misses = Misses(dut._log)
    dut._log.info(f"preset moved to {params.vpre:.4f} V")
    bench, edge = await lock_from_power_up(dut, params, frequency, misses)
    armed = [e for e in bench.trace if e.arm]
    misses.check(not any(e.band == 3 for e in armed), "band 3, two periods long at the preset, was armed")
    wrong = [e for e in bench.trace if e.locked and abs(e.line_error) > 0.25 / frequency]
    misses.check(not wrong, f"lock flag with the line {ps(wrong[0].line_error) if wrong else ''} from one period")
    misses.close()


@cocotb.test()
async def zero_period(dut):
    """Band 0 forced where its line is under half a period: never armed, never locked."""
    params = harness.parameters()
    misses = Misses(dut._log)
    short = line_delay(params, 0, params.vpre)
    frequency = 1 / (2.2 * short)
    dut._log.info(f"band 0 at the preset {short * 1e12:.1f} ps, input {frequency / 1e9:.4g} GHz")
    bench = ClosedLoop(dut, params, frequency)
    await bench.power_up()
    await bench.write(CTRL, ctrl_word(band=0, override=True))
    edge = await bench.until(lambda e: e.search_fail, 4 * LOCK_LIMIT_S)
    misses.check(edge is not None and edge.state == FAIL_NO_LOCK, "the forced band did not end in search_fail")
    misses.check(not any(e.arm and e.band == 0 for e in bench.trace), "band 0 was armed with its line under T/2")
    misses.check(not any(e.locked for e in bench.trace), "the lock flag rose")
    misses.close()


# ------------------------------------------------------------------------------
# Out of range
# ------------------------------------------------------------------------------

@cocotb.test()
async def above_range(dut):
    """Band 0 reads long under 8T/7 at the preset and cannot reach T below vhi: search_fail on vhi."""
    params = harness.parameters()
    misses = Misses(dut._log)
    at_preset, at_trip = line_delay(params, 0, params.vpre), line_delay(params, 0, params.vhi)
    low, high = at_preset * 7 / 8, at_trip
    misses.check(low < high, f"no input is above range with band 0 reading under 8T/7 ({ps(low)} to {ps(high)})")
    frequency = 2 / (low + high)
    dut._log.info(f"band 0 {ps(at_preset)} at the preset, {ps(at_trip)} at vhi; input {frequency / 1e9:.4g} GHz")
    await out_of_range(dut, params, frequency, FAIL_HIGH, misses)
    misses.close()


@cocotb.test()
async def below_range(dut):
    """Band 3 reads short at the preset and cannot reach T above vlo: search_fail on vlo."""
    params = harness.parameters()
    misses = Misses(dut._log)
    at_preset, at_trip = line_delay(params, 3, params.vpre), line_delay(params, 3, params.vlo)
    low, high = at_trip, 2 * at_preset
    misses.check(low < high, f"no input is below range with band 3 reading short ({ps(low)} to {ps(high)})")
    period = low + 0.25 * (high - low)
    dut._log.info(f"band 3 {ps(at_preset)} at the preset, {ps(at_trip)} at vlo; input {1e-9 / period:.4g} GHz")
    await out_of_range(dut, params, 1 / period, FAIL_LOW, misses)
    misses.close()


@cocotb.test()
async def search_cannot_lock(dut):
    """Every band reads long at the preset, band 0 beyond 8T/7: the search gives up."""
    params = harness.parameters()
    misses = Misses(dut._log)
    period = line_delay(params, 0, params.vpre) / 1.3
    await out_of_range(dut, params, 1 / period, FAIL_NO_LOCK, misses)
    misses.close()


# ------------------------------------------------------------------------------
# Disturbances while locked
# ------------------------------------------------------------------------------

@cocotb.test()
async def phase_jump(dut):
    """Half-period jumps of the input while locked: the lock flag holds and the line recovers."""
    frequency = 3.2e9
    params = harness.parameters()
    misses = Misses(dut._log)
    bench, edge = await lock_from_power_up(dut, params, frequency, misses)
    if edge is None:
        misses.close()
    for jump in (0.5, -0.45, 0.3):
        bench.later(lambda loop, seconds=jump / frequency: loop.step_input_phase(seconds))
        start = len(bench.trace)
        await bench.cycles(int(SETTLED_S * frequency / 8))
        after = bench.trace[start:]
        misses.check(all(e.locked and not e.loss_of_lock for e in after), f"lock lost on a {jump:+g} T jump")
        misses.check(abs(after[-1].line_error) < LOCKED_ERROR,
                     f"line {ps(after[-1].line_error)} from one period {SETTLED_S * 1e6:g} us after a {jump:+g} T jump")
        dut._log.info(f"{jump:+g} T jump: line back within {ps(max(abs(e.line_error) for e in after[4:]))}")
    misses.close()


@cocotb.test()
async def frequency_switch_relock(dut):
    """2.4 to 3.2 GHz while locked: loss of lock, a new search and relock; loss_of_lock stays until cleared."""
    params = harness.parameters()
    misses = Misses(dut._log)
    bench, edge = await lock_from_power_up(dut, params, 2.4e9, misses)
    if edge is None:
        misses.close()
    bench.switch_frequency(3.2e9)
    start = len(bench.trace)
    lost = await bench.until(lambda e: e.index >= start and e.loss_of_lock, LOCK_LIMIT_S + bench.time)
    misses.check(lost is not None and not lost.locked, "no loss of lock after the input moved to 3.2 GHz")
    if lost is None:
        misses.close()
    dut._log.info(f"loss of lock {(lost.time - bench.trace[start].time) * 1e9:.1f} ns after the switch")
    relock = await bench.until(lambda e: e.index > lost.index and e.locked, lost.time + LOCK_LIMIT_S)
    misses.check(relock is not None, f"no relock within {LOCK_LIMIT_S * 1e6:g} us")
    if relock is not None:
        misses.check(relock.band == search_band(params, 3.2e9), f"relocked in band {relock.band}")
        misses.check(relock.loss_of_lock == 1, "loss_of_lock cleared itself on relock")
        misses.check(abs(relock.line_error) < LOCKED_ERROR, f"relocked with the line {ps(relock.line_error)} off")
    misses.check(not any(e.search_fail for e in bench.trace), "search_fail rose")

    # write one to clear
    await bench.write(STATUS, 0b010)
    status = await bench.read(STATUS)
    misses.check(status & 0b111 == 0b001, f"STATUS after clearing loss_of_lock reads {status:08b}")
    misses.close()


# ------------------------------------------------------------------------------
# Registers
# ------------------------------------------------------------------------------

@cocotb.test()
async def code_write_near_edge(dut):
    """CODE writes whose data change around the clk_div edge land whole, and only on an edge."""
    params = harness.parameters()
    misses = Misses(dut._log)
    bench, edge = await lock_from_power_up(dut, params, 3.2e9, misses)
    clock_ps, half_ps = bench.period_ps, bench.period_ps // 2
    setup_ps, hold_ps = round(BUS_SETUP_S * 1e12), round(BUS_HOLD_S * 1e12)
    base, old, new = 0b110011, 0b010101, 0b101010

    # every change of code must fall on a rising edge of clk_div
    await RisingEdge(dut.clk_div)
    rise = get_sim_time("ps")
    stray = []

    async def watch():
        while True:
            await Edge(dut.code)
            now = get_sim_time("ps")
            if (now - rise) % clock_ps:
                stray.append(now)

    cocotb.start_soon(watch())

    for shift in range(-setup_ps - 200, hold_ps + 201, 25):
        await bench.write(CODE, base)
        await RisingEdge(dut.clk_div)
        await Timer(half_ps, unit="ps")
        dut.addr.value, dut.wdata.value, dut.wr.value = CODE, old, 1
        if shift < 0:
            await Timer(half_ps + shift, unit="ps")
            dut.wdata.value = new
            await RisingEdge(dut.clk_div)
        elif shift == 0:
            await Timer(half_ps, unit="ps")
            dut.wdata.value = new
        else:
            await RisingEdge(dut.clk_div)
            await Timer(shift, unit="ps")
            dut.wdata.value = new
        await FallingEdge(dut.clk_div)
        dut.wr.value = 0
        await Timer(1, unit="ps")
        code = int(dut.code.value)
        if shift <= -setup_ps:
            allowed = {new}
        elif shift >= hold_ps:
            allowed = {old}
        else:
            allowed = {old, new}
        misses.check(code in allowed, f"data change {shift:+d} ps from the edge gave code {code:06b}, "
                     f"expected {' or '.join(f'{value:06b}' for value in sorted(allowed))}")

    misses.check(not stray, f"code changed off the clk_div rising edge at {stray[:3]} ps")
    misses.check(all(e.locked for e in bench.trace[edge.index:]) if edge else False,
                 "the lock flag fell during CODE writes")
    readback = await bench.read(CODE)
    misses.check(readback == int(dut.code.value), f"CODE reads {readback:06b}, the output is {int(dut.code.value):06b}")
    misses.close()


@cocotb.test()
async def registers(dut):
    """CTRL and STATUS: disable and enable, a manual band, reset values."""
    frequency = 3.2e9
    params = harness.parameters()
    misses = Misses(dut._log)
    band = search_band(params, frequency)
    bench = ClosedLoop(dut, params, frequency)
    await bench.power_up()
    reset_ctrl = await bench.read(CTRL)
    misses.check(reset_ctrl == ctrl_word(), f"CTRL after reset reads {reset_ctrl:08b}")
    code = await bench.read(CODE)
    misses.check(code == 0, f"CODE after reset reads {code:08b}")
    edge = await bench.until(lambda e: e.locked, LOCK_LIMIT_S)
    misses.check(edge is not None, "no lock flag")
    status = await bench.read(STATUS)
    misses.check(status == (harness.LOCK << 5 | band << 3 | 0b001), f"STATUS when locked reads {status:08b}")

    # disabled: disarmed, preset, flags clear
    await bench.write(CTRL, ctrl_word(enable=False))
    await bench.cycles(4)
    last = bench.trace[-1]
    misses.check(not last.arm and last.preset and not last.locked and last.state == harness.IDLE,
                 "disabling did not disarm, preset and clear the lock flag")

    # manual band, the one the search keeps
    await bench.write(CTRL, ctrl_word(band=band, override=True))
    start = len(bench.trace)
    edge = await bench.until(lambda e: e.index > start and e.locked, bench.time + LOCK_LIMIT_S)
    misses.check(edge is not None and edge.band == band, f"no lock in the manual band {band}")
    misses.check(all(e.band == band for e in bench.trace[start + 2:]), "the search left the manual band")
    ctrl = await bench.read(CTRL)
    misses.check(ctrl == ctrl_word(band=band, override=True), f"CTRL reads {ctrl:08b}")
    misses.close()


# ------------------------------------------------------------------------------
# Decoder
# ------------------------------------------------------------------------------

@cocotb.test()
async def decoder_sweep(dut):
    """Every line from T/2 to 5T/2, on both sides of each word boundary, as the ideal taps read it."""
    misses = Misses(dut._log)
    period = 1.0
    lines = np.arange(0.5, 2.5, 1e-3) + 3e-4
    dut.rst_n.value = 0
    wrong = []
    for line in lines:
        for offset in (-1e-9, 1e-9):
            word = tap_word(line * period, period, offset)
            dut.samp.value = word
            await Timer(1, unit="ps")
            found = (int(dut.decode.short_line.value), int(dut.decode.one_period.value),
                     int(dut.decode.near_long.value))
            expected = (int(0.5 < line < 1.0), int(0.8 < line < 8 / 7), int(1.0 < line < 8 / 7))
            if found != expected:
                wrong.append(f"{line:.4f} T ({word:08b}): {found}, {expected} expected")
    misses.check(not wrong, f"{len(wrong)} lines misread, first {wrong[:3]}")
    dut._log.info(f"{2 * len(lines)} words decoded")
    misses.close()
