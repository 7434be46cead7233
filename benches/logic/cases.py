# ------------------------------------------------------------------------------
# cases.py  cocotb cases of dll_ctrl against the loop model
# ------------------------------------------------------------------------------

import dataclasses
import json
import os
import random

import cocotb
import numpy as np
from cocotb.triggers import Edge, FallingEdge, RisingEdge, Timer
from cocotb.utils import get_sim_time

import harness
from harness import (CAL, CODE, CTRL, FAIL_HIGH, FAIL_LOW, FAIL_NO_LOCK, IDLE, LOCK, LOCK_LIMIT_S, SETTLE, STATE_NAMES,
                     STATUS, ClosedLoop, Misses, ctrl_word, line_delay, ps, reads_one_long, silent_exits,
                     vctrl_for_delay)
from retime_tap import interpolator
from retime_tap.model import INSERTION_DELAY, lock_vctrl, search_band, strobe_delay, strobe_read, tap_word

LOCK_READS   = 64
HOLD_READS   = 200
LOCKED_ERROR = 4e-12            # line against one period once locked, the static error limit
SETTLED_S    = 0.5e-6           # after a disturbance
BUS_SETUP_S  = 600e-12          # stated setup of addr, wdata and wr to the clk_div rising edge
BUS_HOLD_S   = 150e-12          # stated hold after it
WRITE_EDGES  = 24               # clk_div edges watched after a CTRL write
LONG_READ    = 1.08             # line at the moved preset, in periods, for the kept long bands
SCAN_HZ      = np.arange(2.4e9, 3.2e9 + 1, 25e6)
SCAN_READS   = 32               # reads the lock flag must hold in the input scan
SHORT_READ   = 0.75             # band 3 at the preset, in periods, for the search that cannot lock
PUMP_SCALE   = 1e-3             # pump currents of the search that cannot lock
SWITCH_FROM  = 2.4e9
TRACK_SHARE  = 0.5              # second lock point of the tracked switch, as a share of the way from the first to vhi
TRACK_STEP   = 1.10             # smallest input ratio that counts as a switch
BEYOND_REACH = 0.9              # second period over the locked band's shortest line between the trips
DRIFT_READS  = 32
DRIFT_LIMIT  = 0.005e-12        # line drift a reference cycle, the loop bench's settled limit
QUARTER_CODE = 16
CAL_LIMIT_S  = 3e-6             # a sweep of 65 codes at 11 clk_div cycles a code, with margin
QUARTER_LSB  = 1.0              # strobe at code 16 against T/4 after calibration, the project row
DRIFT_S      = 30e-12           # insertion delay moved after calibration in the recalibration case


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


@cocotb.test()
async def input_scan(dut):
    """Every input from 2.4 to 3.2 GHz in 25 MHz steps locks from power-up, in the band the search keeps."""
    params = harness.parameters()
    misses = Misses(dut._log)
    failed = []
    for frequency in SCAN_HZ:
        band = search_band(params, frequency)
        vctrl = None if band is None else lock_vctrl(params, band, frequency)
        bench = ClosedLoop(dut, params, frequency)
        await bench.power_up()
        edge = await bench.until(lambda e: e.locked or e.search_fail, LOCK_LIMIT_S)
        if edge is not None and edge.locked:
            await bench.cycles(SCAN_READS)
        last = bench.trace[-1]
        await bench.stop()
        where = f"{frequency / 1e9:.4g} GHz"
        if band is None or vctrl is None or not params.vlo < vctrl < params.vhi:
            where += f" (band {band}, lock point {'none' if vctrl is None else f'{vctrl:.3f} V'})"
        if edge is None or not edge.locked:
            state = STATE_NAMES[(edge or last).state]
            failed.append(f"{where}: {state} in band {(edge or last).band}")
        elif edge.band != band or not all(e.locked for e in bench.trace[edge.index:]):
            failed.append(f"{where}: locked in band {edge.band}, search keeps {band}, flag held "
                          f"{all(e.locked for e in bench.trace[edge.index:])}")
        elif abs(last.line_error) >= LOCKED_ERROR:
            failed.append(f"{where}: line {ps(last.line_error)} from one period")
    misses.check(not failed, f"{len(failed)} of {len(SCAN_HZ)} inputs failed: {'; '.join(failed)}")
    dut._log.info(f"{len(SCAN_HZ) - len(failed)} of {len(SCAN_HZ)} inputs locked")
    misses.close()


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
# Bands kept while long at the preset
# ------------------------------------------------------------------------------

async def kept_long(dut, band, frequency_hz):
    """The preset moved so that the band reads long by under T/7: kept, armed and locked there."""
    params = harness.parameters()
    misses = Misses(dut._log)
    period = 1 / frequency_hz
    vpre = vctrl_for_delay(params, band, LONG_READ * period)
    if not misses.check(vpre is not None and params.vlo < vpre < params.vhi,
                        f"band {band} reads {LONG_READ:g} T at {frequency_hz / 1e9:.4g} GHz only at "
                        f"{vpre if vpre is None else f'{vpre:.3f} V'}, not between the trips"):
        misses.close()
    params = dataclasses.replace(params, vpre=vpre)
    target = lock_vctrl(params, band, frequency_hz)
    dut._log.info(f"preset moved to {vpre:.4f} V, band {band} {ps(line_delay(params, band, vpre))} there, "
                  f"lock point {target:.4f} V")
    if band < 3:
        slower = line_delay(params, band + 1, vpre)
        misses.check(slower > 8 * period / 7, f"band {band + 1} reads {slower / period:.3f} T at the preset, "
                     "so the search would keep it first")
    misses.check(search_band(params, frequency_hz) == band,
                 f"the model's search keeps band {search_band(params, frequency_hz)}, not {band}")

    bench, edge = await lock_from_power_up(dut, params, frequency_hz, misses, band)
    armed = harness.first(bench.trace, lambda e: e.arm)
    if misses.check(armed is not None, "never armed"):
        misses.check(armed.band == band, f"first armed in band {armed.band}")
        misses.check(not any(e.band < band for e in bench.trace[:armed.index]), "the search passed the long band")
        votes = [e.word for e in bench.trace[max(armed.index - 8, 0):armed.index]]
        long_votes = sum(reads_one_long(word) for word in votes)
        misses.check(long_votes >= 5, f"{long_votes} of the {len(votes)} reads before arming read long under 8T/7")
    misses.check(not silent_exits(bench.trace), "the lock flag fell with loss_of_lock clear")
    misses.close()


@cocotb.test()
async def kept_long_band1(dut):
    """Band 1 long by under T/7 at the preset, 3.2 GHz."""
    await kept_long(dut, 1, 3.2e9)


@cocotb.test()
async def kept_long_band2(dut):
    """Band 2 long by under T/7 at the preset, 2.8 GHz."""
    await kept_long(dut, 2, 2.8e9)


@cocotb.test()
async def kept_long_band3(dut):
    """Band 3 long by under T/7 at the preset, 2.4 GHz."""
    await kept_long(dut, 3, 2.4e9)


# ------------------------------------------------------------------------------
# Out of range
# ------------------------------------------------------------------------------

@cocotb.test()
async def above_range(dut):
    """Band 0 reads long beyond 8T/7 at the preset: fail_high at the end of the first pass.

    The case used to take an input at which band 0 reads long by under T/7 at
    the preset and cannot reach one period under vhi. With the preset at
    0.48 vdd no such input exists, because band 0 then reaches one period
    inside the window. An input above range is now one at which band 0 still
    reads long beyond 8T/7 at the preset, and the search must stop there at
    once rather than run three more passes.
    """
    params = harness.parameters()
    misses = Misses(dut._log)
    try:
        period = harness.above_range_period(params)
    except ValueError as error:
        misses.check(False, f"no input is above range: {error}")
        misses.close()
    frequency = 1 / period
    reads = ", ".join(f"band {band} {line_delay(params, band, params.vpre) / period:.3f} T" for band in (3, 2, 1, 0))
    dut._log.info(f"input {frequency / 1e9:.4g} GHz; at the preset {reads}")
    kept = search_band(params, frequency)
    misses.check(kept is None, f"the model's search keeps band {kept}")

    bench = await out_of_range(dut, params, frequency, FAIL_HIGH, misses)
    searched = [e.band for e in bench.trace if not e.search_fail]
    visited = [band for k, band in enumerate(searched) if k == 0 or band != searched[k - 1]]
    misses.check(visited == [3, 2, 1, 0], f"bands visited before search_fail {visited}, one pass 3, 2, 1, 0 expected")
    misses.check(not any(e.arm for e in bench.trace), "a band was armed")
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
    """Band 3 kept and armed reading short, with the pump currents scaled to a thousandth: fail_no_lock after four passes.

    The case used to take an input at which band 0 reads long beyond 8T/7 at
    the preset, which is now an input above range and ends in fail_high. Here
    the search keeps and arms a band whose lock point lies inside the window,
    but the weakened pump cannot bring the line to one period before four bad
    reads, so every pass ends in a new search. Band 3 is used because a faster
    band is kept only after the band above it reads long beyond 8T/7, so it
    reads close to one period already and would lock without the pump. Band 3
    reads 0.75 T at the preset, under the 0.8 T from which the word reads one
    period, and its lock point must still lie between the trips.
    """
    params = harness.parameters()
    misses = Misses(dut._log)
    period = line_delay(params, 3, params.vpre) / SHORT_READ
    frequency = 1 / period
    target = lock_vctrl(params, 3, frequency)
    misses.check(search_band(params, frequency) == 3, f"the model's search keeps band {search_band(params, frequency)}")
    misses.check(target is not None and params.vlo < target < params.vhi,
                 f"band 3 reaches one period only at {target}, not between the trips")
    dut._log.info(f"input {frequency / 1e9:.4g} GHz, band 3 {SHORT_READ:g} T at the preset, lock point "
                  f"{target if target is None else f'{target:.4f} V'} with the measured pump")

    weak = harness.scaled_pump(params, PUMP_SCALE)
    bench = await out_of_range(dut, weak, frequency, FAIL_NO_LOCK, misses)
    arming = [e for before, e in zip(bench.trace, bench.trace[1:]) if e.arm and not before.arm]
    misses.check(len(arming) == 4 and all(e.band == 3 for e in arming),
                 f"armed {len(arming)} times in bands {[e.band for e in arming]}, four times in band 3 expected")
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
    """A switch the locked band cannot follow: loss of lock, a new search and relock; loss_of_lock stays until cleared.

    A switch the locked band reaches inside the window is followed with no bad
    read (case frequency_switch_tracked), so the second period is taken from
    the model at 0.9 of the shortest line that band gives between the trips.
    """
    params = harness.parameters()
    misses = Misses(dut._log)
    band = search_band(params, SWITCH_FROM)
    if not misses.check(band is not None, f"no band is kept at {SWITCH_FROM / 1e9:.4g} GHz"):
        misses.close()
    second = 1 / harness.beyond_reach_period(params, band, BEYOND_REACH)
    target = search_band(params, second)
    target_vctrl = None if target is None else lock_vctrl(params, target, second)
    misses.check(target_vctrl is not None and params.vlo < target_vctrl < params.vhi,
                 f"the search keeps band {target} at {second / 1e9:.4g} GHz with its lock point at "
                 f"{target_vctrl if target_vctrl is None else f'{target_vctrl:.4f} V'}, not between the trips")
    dut._log.info(f"band {band} at vhi reaches {1e-9 / line_delay(params, band, params.vhi):.4g} GHz; switch to "
                  f"{second / 1e9:.4g} GHz, where the search keeps band {target}")

    bench, edge = await lock_from_power_up(dut, params, SWITCH_FROM, misses, band)
    if edge is None:
        misses.close()
    bench.switch_frequency(second)
    start = len(bench.trace)
    lost = await bench.until(lambda e: e.index >= start and e.loss_of_lock, LOCK_LIMIT_S + bench.time)
    misses.check(lost is not None and not lost.locked,
                 f"no loss of lock after the input moved to {second / 1e9:.4g} GHz")
    if lost is None:
        misses.close()
    dut._log.info(f"loss of lock {(lost.time - bench.trace[start].time) * 1e9:.1f} ns after the switch")
    relock = await bench.until(lambda e: e.index > lost.index and e.locked, lost.time + LOCK_LIMIT_S)
    misses.check(relock is not None, f"no relock within {LOCK_LIMIT_S * 1e6:g} us")
    if relock is not None:
        misses.check(relock.band == target, f"relocked in band {relock.band}, the search keeps {target}")
        misses.check(abs(relock.line_error) < LOCKED_ERROR, f"relocked with the line {ps(relock.line_error)} off")
        dut._log.info(f"relocked in band {relock.band} {(relock.time - lost.time) * 1e9:.1f} ns after the loss")
    misses.check(all(e.loss_of_lock for e in bench.trace[lost.index:]), "loss_of_lock cleared itself")
    misses.check(not any(e.search_fail for e in bench.trace), "search_fail rose")

    # write one to clear
    await bench.write(STATUS, 0b010)
    status = await bench.read(STATUS)
    misses.check(status & 0b111 == 0b001, f"STATUS after clearing loss_of_lock reads {status:08b}")
    misses.close()


@cocotb.test()
async def frequency_switch_tracked(dut):
    """A switch up from 2.4 GHz while locked, inside the locked band's reach: the lock holds with no flag.

    The second input is the one the kept band reaches halfway from its 2.4 GHz
    lock point to vhi on the model's curves, so the case follows the band
    curves of the present line; it must be at least 10% above 2.4 GHz.
    """
    params = harness.parameters()
    misses = Misses(dut._log)
    band = search_band(params, SWITCH_FROM)
    start_vctrl = None if band is None else lock_vctrl(params, band, SWITCH_FROM)
    if not misses.check(start_vctrl is not None and params.vlo < start_vctrl < params.vhi,
                        f"band {band}, kept at {SWITCH_FROM / 1e9:.4g} GHz, locks at {start_vctrl}, "
                        f"not between the trips"):
        misses.close()
    aim = start_vctrl + TRACK_SHARE * (params.vhi - start_vctrl)
    switch_to = 1 / line_delay(params, band, aim)
    misses.check(switch_to >= TRACK_STEP * SWITCH_FROM,
                 f"band {band} reaches only {switch_to / 1e9:.4g} GHz at {aim:.4f} V, "
                 f"under {TRACK_STEP:g} times {SWITCH_FROM / 1e9:.4g} GHz")
    target = lock_vctrl(params, band, switch_to)
    misses.check(target is not None and params.vlo < target < params.vhi,
                 f"band {band} reaches {switch_to / 1e9:.4g} GHz at "
                 f"{target if target is None else f'{target:.4f} V'}, not between the trips")
    dut._log.info(f"band {band} locks at {start_vctrl:.4f} V at {SWITCH_FROM / 1e9:.4g} GHz; "
                  f"switch to {switch_to / 1e9:.4g} GHz, model lock point {target:.4f} V")

    bench, edge = await lock_from_power_up(dut, params, SWITCH_FROM, misses, band)
    if edge is None:
        misses.close()
    bench.switch_frequency(switch_to)
    start = len(bench.trace)
    await bench.cycles(int(SETTLED_S * switch_to / harness.DIVIDE))
    after = bench.trace[start:]
    misses.check(all(e.locked and e.state == LOCK and e.band == band and e.arm and not e.preset for e in after),
                 "the lock did not hold")
    misses.check(not any(e.loss_of_lock or e.search_fail for e in after), "a failure flag rose")
    misses.check(not any(e.vlo or e.vhi for e in after), "a window flag tripped")
    bad, run = harness.bad_reads(after)
    misses.check(run < harness.BAD_READS, f"{run} bad reads in a row")

    # settled figures
    last, earlier = after[-1], after[-1 - DRIFT_READS]
    drift = (last.line_error - earlier.line_error) / (DRIFT_READS * harness.DIVIDE)
    misses.check(abs(last.line_error) < LOCKED_ERROR, f"line {ps(last.line_error)} from one period")
    misses.check(abs(drift) < DRIFT_LIMIT,
                 f"line drift {drift * 1e12:.4f} ps a cycle over the last {DRIFT_READS} reads")
    dut._log.info(f"band {band}: final vctrl {last.vctrl:.4f} V, {(params.vhi - last.vctrl) * 1e3:.1f} mV under vhi "
                  f"({params.vhi:.3f} V), model lock point {target if target is None else f'{target:.4f} V'}, "
                  f"line {ps(last.line_error)} from T, drift {drift * 1e12:.5f} ps a cycle, {bad} bad reads")
    misses.close()


# ------------------------------------------------------------------------------
# Registers
# ------------------------------------------------------------------------------

@cocotb.test()
async def code_write_near_edge(dut):
    """CODE writes whose data change around the clk_div edge land whole, and code moves only on an edge."""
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
        code = int(dut.code_reg.value)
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
    misses.check(readback == int(dut.code_reg.value),
                 f"CODE reads {readback:06b}, the register holds {int(dut.code_reg.value):06b}")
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


def ctrl_effect(value, band_in_use, manual):
    """What a CTRL write does to a locked loop: hold, restart or stop."""
    enable, band, override = value & 1, value >> 1 & 3, value >> 3 & 1
    if not enable:
        return "stop"
    if override:
        return "hold" if band == band_in_use else "restart"
    return "restart" if manual else "hold"


async def ctrl_sweep(dut, manual):
    """Every CTRL value written while locked at 3.2 GHz, from the automatic search or a manual band."""
    frequency = 3.2e9
    params = harness.parameters()
    misses = Misses(dut._log)
    band = search_band(params, frequency)
    bench, edge = await lock_from_power_up(dut, params, frequency, misses, band)
    if edge is None:
        misses.close()
    home = ctrl_word(band=band, override=True) if manual else ctrl_word()
    in_use = edge.band
    if manual:
        start = len(bench.trace)
        await bench.write(CTRL, home)
        await bench.cycles(WRITE_EDGES)
        misses.check(all(e.locked and e.state == LOCK for e in bench.trace[start:]),
                     f"setting override with the band in use ({home:#04x}) dropped the lock")

    for value in range(16):
        effect = ctrl_effect(value, in_use, manual)
        start = len(bench.trace)
        await bench.write(CTRL, value)
        await bench.cycles(WRITE_EDGES)
        after = bench.trace[start:]
        name = f"CTRL {value:#04x} ({effect} expected)"
        if effect == "hold":
            misses.check(all(e.locked and not e.loss_of_lock and e.state == LOCK and e.band == in_use and e.arm
                             and not e.preset for e in after), f"{name}: the lock did not hold")
        else:
            exit_edge = harness.first(after, lambda e: not e.locked)
            if not misses.check(exit_edge is not None and exit_edge.index <= start + 2, f"{name}: still locked"):
                continue
            if effect == "stop":
                state, first_band = IDLE, in_use
            else:
                state, first_band = SETTLE, value >> 1 & 3 if value & 8 else 3
            misses.check(exit_edge.loss_of_lock and exit_edge.state == state and exit_edge.band == first_band
                         and exit_edge.preset and not exit_edge.arm,
                         f"{name}: left lock to {STATE_NAMES[exit_edge.state]} in band {exit_edge.band}, "
                         f"loss_of_lock {exit_edge.loss_of_lock}, preset {exit_edge.preset}, arm {exit_edge.arm}")
            misses.check(all(e.loss_of_lock for e in bench.trace[exit_edge.index:]), f"{name}: loss_of_lock fell")
        readback = await bench.read(CTRL)
        misses.check(readback == value, f"{name}: CTRL reads {readback:#04x}")
        if effect == "hold":
            continue

        # back to the home setting, relocked, loss_of_lock cleared
        start = len(bench.trace)
        await bench.write(CTRL, home)
        relock = await bench.until(lambda e: e.index > start and e.locked, bench.time + LOCK_LIMIT_S)
        if not misses.check(relock is not None, f"{name}: no relock after writing {home:#04x} back"):
            break
        misses.check(relock.band == band, f"{name}: relocked in band {relock.band}, the search keeps {band}")
        in_use = relock.band
        await bench.write(STATUS, 0b010)
        status = await bench.read(STATUS)
        misses.check(status & 0b111 == 0b001, f"{name}: STATUS after relock and clearing reads {status:08b}")
    misses.check(not silent_exits(bench.trace), "the lock flag fell with loss_of_lock clear")
    misses.close()


@cocotb.test()
async def ctrl_writes_automatic(dut):
    """Every CTRL value while locked by the automatic search."""
    await ctrl_sweep(dut, manual=False)


@cocotb.test()
async def ctrl_writes_manual(dut):
    """Every CTRL value while locked in a manual band, the one the search keeps."""
    await ctrl_sweep(dut, manual=True)


# ------------------------------------------------------------------------------
# Decoder
# ------------------------------------------------------------------------------

@cocotb.test()
async def decoder_sweep(dut):
    """Every line from T/4 to 5T/2, on both sides of each word boundary, as the ideal taps read it.

    The sweep starts under T/2 because band 0 read as far long now ends the
    search in fail_high, so a line under T/2 must not read as far long.
    """
    misses = Misses(dut._log)
    period = 1.0
    lines = np.arange(0.25, 2.5, 1e-3) + 3e-4
    dut.rst_n.value = 0
    wrong = []
    for line in lines:
        for offset in (-1e-9, 1e-9):
            word = tap_word(line * period, period, offset)
            dut.samp.value = word
            await Timer(1, unit="ps")
            found = (int(dut.decode.short_line.value), int(dut.decode.one_period.value),
                     int(dut.decode.near_long.value), int(dut.decode.far_long.value))
            expected = (int(0.5 < line < 1.0), int(0.8 < line < 8 / 7), int(1.0 < line < 8 / 7), int(line > 8 / 7))
            if found != expected:
                wrong.append(f"{line:.4f} T ({word:08b}): {found}, {expected} expected")
    if os.environ.get("DECODER_RESULT"):
        with open(os.environ["DECODER_RESULT"], "w") as file:
            json.dump({"words": 2 * len(lines), "misreads": len(wrong), "first": wrong[:10]}, file)
    misses.check(not wrong, f"{len(wrong)} lines misread, first {wrong[:3]}")
    dut._log.info(f"{2 * len(lines)} words decoded")
    misses.close()


# ------------------------------------------------------------------------------
# Strobe zero calibration
# ------------------------------------------------------------------------------

def expected_offset(bench):
    """The offset the calibration rule gives on the model's strobe, or None."""
    decisions = [strobe_read(bench.strobe(code), bench.period, bench.skew) for code in range(interpolator.CODES)]
    return interpolator.calibration_offset(decisions)


def quarter_error(edge, period):
    """Signed distance of the strobe at an edge's code from T/4 after ref, in LSB."""
    return interpolator.signed_quarter_error_lsb(edge.strobe / period)


def single_steps(trace):
    """Edges at which code moved by more than one code round the circle."""
    return [edge for before, edge in zip(trace, trace[1:]) if (edge.code - before.code) % 64 not in (0, 1, 63)]


async def calibrated_lock(dut, params, frequency_hz, misses, code=QUARTER_CODE, **options):
    """Power-up with CODE written, lock, then the first calibration to its end; the bench and the end edge."""
    bench = ClosedLoop(dut, params, frequency_hz, **options)
    await bench.power_up()
    await bench.write(CODE, code)
    edge = await bench.until(lambda e: e.locked, LOCK_LIMIT_S)
    where = f"{frequency_hz / 1e9:.4g} GHz, insertion {ps(bench.insertion)}"
    if not misses.check(edge is not None, f"{where}: no lock flag"):
        return bench, None
    start = edge.index
    done = await bench.until(lambda e: e.index > start + 2 and not e.cal_en, edge.time + CAL_LIMIT_S)
    if not misses.check(done is not None, f"{where}: calibration did not end within {CAL_LIMIT_S * 1e6:g} us"):
        return bench, None
    await bench.cycles(4)
    return bench, bench.trace[-1]


async def settled_code(bench, target, limit=80):
    """Edges until code reaches the target or limit edges pass, then two more; the last edge."""
    for _ in range(limit):
        await bench.cycles(1)
        if bench.trace[-1].code == target:
            break
    await bench.cycles(2)
    return bench.trace[-1]


async def check_calibrated(dut, bench, misses, where, code=QUARTER_CODE):
    """Register CAL, the offset against the model's rule, and the strobe at the written code after the slew."""
    status = await bench.read(CAL)
    offset = status & 63
    expected = expected_offset(bench)
    misses.check(status >> 6 == 0b10, f"{where}: CAL reads {status:08b}, calibrated and no cal_fail expected")
    misses.check(offset == expected, f"{where}: offset {offset}, the model's rule gives {expected}")
    last = await settled_code(bench, (code + offset) % 64)
    misses.check(last.code == (code + offset) % 64, f"{where}: code {last.code}, CODE {code} + offset {offset} expected")
    error = quarter_error(last, bench.period)
    if code == QUARTER_CODE:
        misses.check(abs(error) <= QUARTER_LSB, f"{where}: strobe at code {code} lies {error:+.3f} LSB from T/4")
    dut._log.info(f"{where}: offset {offset}, strobe at code {code} {last.strobe * 1e12:.2f} ps after ref, "
                  f"{error:+.3f} LSB from T/4")
    return offset, error


@cocotb.test()
async def calibration_spread(dut):
    """Calibration with insertion delays over one period at 2.4 and 3.2 GHz ends with code 16 within 1 LSB of T/4."""
    params = harness.parameters()
    misses = Misses(dut._log)
    offsets = set()
    for frequency in (2.4e9, 3.2e9):
        period = 1 / frequency
        for insertion in (0.0, period / 2, 0.9 * period, *INSERTION_DELAY.values()):
            bench, edge = await calibrated_lock(dut, params, frequency, misses, insertion=insertion)
            where = f"{frequency / 1e9:.4g} GHz, insertion {ps(insertion)}"
            if edge is not None:
                offset, _ = await check_calibrated(dut, bench, misses, where)
                offsets.add(offset)
                sweep = [e for e in bench.trace if e.cal_en]
                misses.check(len(sweep) >= 65 * 11, f"{where}: cal_en high for {len(sweep)} edges, 715 expected")
                misses.check(all(e.locked for e in sweep), f"{where}: cal_en high outside lock")
                misses.check(not single_steps(bench.trace), f"{where}: code jumped by more than one code")
            await bench.stop()
    misses.check(len(offsets) > 6, f"only {len(offsets)} distinct offsets over 12 runs")
    misses.close()


@cocotb.test()
async def code_slew(dut):
    """Writes of 1, 32 and 33 codes once calibrated: code moves one code a cycle the shorter way, down for 32."""
    params = harness.parameters()
    misses = Misses(dut._log)
    bench, edge = await calibrated_lock(dut, params, 3.2e9, misses)
    if edge is None:
        misses.close()
    offset = await bench.read(CAL) & 63
    code = QUARTER_CODE
    await settled_code(bench, (code + offset) % 64)
    for step, way in ((1, 1), (32, -1), (33, -1)):
        start = len(bench.trace)
        code = (code + step) % 64
        await bench.write(CODE, code)
        last = await settled_code(bench, (code + offset) % 64)
        moves = [(e.code - b.code) % 64 for b, e in zip(bench.trace[start - 1:], bench.trace[start:])]
        moved = [move for move in moves if move]
        target = (code + offset) % 64
        shorter = min(step, 64 - step)
        misses.check(last.code == target, f"write of {step}: code {last.code}, {target} expected")
        misses.check(len(moved) == shorter and all(move == way % 64 for move in moved),
                     f"write of {step}: code moved {len(moved)} times by {sorted(set(moved))}, "
                     f"{shorter} single steps {'up' if way > 0 else 'down'} expected")
        runs = [e.index for e in bench.trace[start:] if (e.code - bench.trace[e.index - 1].code) % 64]
        misses.check(not runs or runs[-1] - runs[0] == len(runs) - 1, f"write of {step}: steps not on every cycle")
    misses.close()


@cocotb.test()
async def lock_lost_during_calibration(dut):
    """A switch the band cannot follow in mid-sweep aborts it and clears calibrated; relock calibrates again."""
    params = harness.parameters()
    misses = Misses(dut._log)
    band = search_band(params, SWITCH_FROM)
    second = 1 / harness.beyond_reach_period(params, band, BEYOND_REACH)
    bench = ClosedLoop(dut, params, SWITCH_FROM)
    await bench.power_up()
    await bench.write(CODE, QUARTER_CODE)
    sweep = await bench.until(lambda e: e.cal_en, LOCK_LIMIT_S)
    if not misses.check(sweep is not None, "no calibration after lock"):
        misses.close()
    await bench.cycles(200)
    bench.switch_frequency(second)
    start = len(bench.trace)
    lost = await bench.until(lambda e: e.index >= start and not e.locked, bench.time + LOCK_LIMIT_S)
    if not misses.check(lost is not None, f"no loss of lock after the switch to {second / 1e9:.4g} GHz"):
        misses.close()
    misses.check(bench.trace[lost.index - 1].cal_en, "the sweep had ended before the loss of lock")
    await bench.cycles(2)
    after = bench.trace[lost.index + 1:]
    misses.check(not any(e.cal_en or e.calibrated for e in after if not e.locked),
                 "cal_en or calibrated high after the loss of lock")
    relock = await bench.until(lambda e: e.index > lost.index and e.locked, bench.time + LOCK_LIMIT_S)
    if not misses.check(relock is not None, "no relock"):
        misses.close()
    done = await bench.until(lambda e: e.index > relock.index + 2 and not e.cal_en, bench.time + CAL_LIMIT_S)
    if misses.check(done is not None, "no calibration after relock"):
        await check_calibrated(dut, bench, misses, f"relocked at {second / 1e9:.4g} GHz")
    misses.check(not single_steps(bench.trace), "code jumped by more than one code")
    misses.close()


@cocotb.test()
async def code_write_during_calibration(dut):
    """A CODE write in mid-sweep is held and applied once the sweep ends."""
    params = harness.parameters()
    misses = Misses(dut._log)
    written = 40
    bench = ClosedLoop(dut, params, 3.2e9)
    await bench.power_up()
    sweep = await bench.until(lambda e: e.cal_en, LOCK_LIMIT_S)
    if not misses.check(sweep is not None, "no calibration after lock"):
        misses.close()
    await bench.cycles(100)
    start = len(bench.trace)
    await bench.write(CODE, written)
    await bench.cycles(20)
    during = bench.trace[start:]
    misses.check(all(e.cal_en for e in during), "the sweep stopped on the write")
    misses.check(await bench.read(CODE) == written, "CODE does not read the written value")
    done = await bench.until(lambda e: e.index > start and not e.cal_en, bench.time + CAL_LIMIT_S)
    if misses.check(done is not None, "the sweep did not end"):
        sweep_codes = [e.code for e in bench.trace[sweep.index:done.index]]
        misses.check(len(set(sweep_codes)) == 64, f"the sweep held {len(set(sweep_codes))} codes, 64 expected")
        await check_calibrated(dut, bench, misses, "write in mid-sweep", code=written)
    misses.check(not single_steps(bench.trace), "code jumped by more than one code")
    misses.close()


async def failed_calibration(dut, sampler, name):
    params = harness.parameters()
    misses = Misses(dut._log)
    bench, edge = await calibrated_lock(dut, params, 3.2e9, misses, sampler=sampler)
    if edge is not None:
        status = await bench.read(CAL)
        misses.check(status == 0b01000000, f"{name}: CAL reads {status:08b}, cal_fail alone expected")
        last = await settled_code(bench, QUARTER_CODE)
        misses.check(last.code == QUARTER_CODE, f"{name}: code {last.code}, CODE {QUARTER_CODE} with no offset expected")
        misses.check(last.locked and not last.cal_en, f"{name}: the lock fell or the sweep went on")
    await bench.stop()
    misses.close()


@cocotb.test()
async def stuck_sampler(dut):
    """samp_dqs stuck at 0, then at 1: cal_fail, no offset."""
    await failed_calibration(dut, lambda index, read: 0, "stuck at 0")
    await failed_calibration(dut, lambda index, read: 1, "stuck at 1")


@cocotb.test()
async def flickering_sampler(dut):
    """samp_dqs random at every read: cal_fail; random only within half an LSB of the decision: calibrated."""
    chance = random.Random(5)
    await failed_calibration(dut, lambda index, read: chance.getrandbits(1), "flickering")

    params = harness.parameters()
    misses = Misses(dut._log)
    holder = {}

    def near_edge(index, read):
        bench = holder["bench"]
        code = bench.trace[-2].code
        lsb = bench.period / 64
        distance = (bench.strobe(code) + bench.skew + bench.period / 2) % bench.period - bench.period / 2
        return chance.getrandbits(1) if abs(distance) < lsb / 2 else read

    bench = ClosedLoop(dut, params, 3.2e9, sampler=near_edge)
    holder["bench"] = bench
    await bench.power_up()
    await bench.write(CODE, QUARTER_CODE)
    edge = await bench.until(lambda e: e.locked, LOCK_LIMIT_S)
    done = edge and await bench.until(lambda e: e.index > edge.index + 2 and not e.cal_en, edge.time + CAL_LIMIT_S)
    if misses.check(done is not None, "no calibration with flicker at the decision"):
        status = await bench.read(CAL)
        misses.check(status >> 6 == 0b10, f"flicker at the decision: CAL reads {status:08b}")
        offset = status & 63
        last = await settled_code(bench, (QUARTER_CODE + offset) % 64)
        error = quarter_error(last, bench.period)
        misses.check(abs(error) <= QUARTER_LSB + 1, f"flicker at the decision: code 16 {error:+.3f} LSB from T/4")
    misses.close()


@cocotb.test()
async def recalibration(dut):
    """The insertion delay drifts by 30 ps once calibrated; a write of CAL bit 7 recalibrates."""
    params = harness.parameters()
    misses = Misses(dut._log)
    bench, edge = await calibrated_lock(dut, params, 3.2e9, misses)
    if edge is None:
        misses.close()
    first, _ = await check_calibrated(dut, bench, misses, "first calibration")
    bench.insertion += DRIFT_S
    await bench.cycles(8)
    drifted = quarter_error(bench.trace[-1], bench.period)
    misses.check(abs(drifted) > QUARTER_LSB, f"the drift left code 16 {drifted:+.3f} LSB from T/4")
    await bench.write(CAL, 0x00)
    await bench.cycles(4)
    misses.check(not any(e.cal_en for e in bench.trace[-6:]), "a CAL write without bit 7 started a sweep")
    start = len(bench.trace)
    await bench.write(CAL, harness.RECALIBRATE)
    started = await bench.until(lambda e: e.index >= start and e.cal_en, bench.time + 1e-7)
    if misses.check(started is not None, "no sweep on the recalibration write"):
        misses.check(not started.calibrated, "calibrated stayed set in the sweep")
        done = await bench.until(lambda e: e.index > started.index and not e.cal_en, bench.time + CAL_LIMIT_S)
        if misses.check(done is not None, "the recalibration did not end"):
            second, _ = await check_calibrated(dut, bench, misses, "recalibration")
            misses.check(second != first, f"the offset stayed {first} after a {ps(DRIFT_S)} drift")
    misses.close()


@cocotb.test()
async def calibration_register(dut):
    """CAL reads 0 after reset and in the sweep, then calibrated and the offset; cal_en only in the sweep."""
    params = harness.parameters()
    misses = Misses(dut._log)
    bench = ClosedLoop(dut, params, 3.2e9)
    await bench.power_up()
    misses.check(await bench.read(CAL) == 0, "CAL after reset is not 0")
    sweep = await bench.until(lambda e: e.cal_en, LOCK_LIMIT_S)
    if not misses.check(sweep is not None, "no calibration after lock"):
        misses.close()
    misses.check(await bench.read(CAL) == 0, "CAL in the first sweep is not 0")
    done = await bench.until(lambda e: e.index > sweep.index and not e.cal_en, bench.time + CAL_LIMIT_S)
    if misses.check(done is not None, "the sweep did not end"):
        await bench.cycles(3)
        status = await bench.read(CAL)
        misses.check(status == (0x80 | int(dut.offset.value)) and status & 63 == expected_offset(bench),
                     f"CAL reads {status:08b}, offset {expected_offset(bench)} expected")
        high = [e for e in bench.trace if e.cal_en]
        misses.check(len(high) == done.index - sweep.index and all(e.locked for e in high),
                     "cal_en high outside the one sweep")
    misses.close()
