# ------------------------------------------------------------------------------
# harness.py  dll_ctrl closed around the loop model in cocotb
# ------------------------------------------------------------------------------

import dataclasses
import math
import os
import sys
from pathlib import Path
from typing import NamedTuple

import cocotb
from cocotb.clock import Clock
from cocotb.triggers import FallingEdge, ReadOnly, RisingEdge, Timer

ROOT = Path(__file__).resolve().parents[2]
sys.path.insert(0, str(ROOT))
from retime_tap.model import DQSARB_SKEW, INSERTION_DELAY, Curves, Loop, Parameters, strobe_delay, strobe_read  # noqa: E402

DIVIDE       = 8
RESET_CYCLES = 2
SYNC_CYCLES  = 2
LOCK_LIMIT_S = 2e-6             # the specification's lock time from power-up
BAD_READS    = 4                # reads off one period in a row that dll_ctrl takes as loss of lock
POWER_UP_V   = 0.0              # vctrl before the preset acts

# Register map
CTRL, CODE, STATUS, CAL = 0, 1, 2, 3
RECALIBRATE = 0x80

# STATUS.state
IDLE, SETTLE, VOTE, TRACK, LOCK, FAIL_HIGH, FAIL_LOW, FAIL_NO_LOCK = range(8)
STATE_NAMES = ("idle", "settle", "vote", "track", "lock", "fail_high", "fail_low", "fail_no_lock")


def parameters():
    """The parameter set the bench runner hands to every case."""
    path = os.environ.get("LOGIC_PARAMS")
    if not path:
        raise RuntimeError("LOGIC_PARAMS is unset, so there are no model parameters")
    return Parameters.load(path)


def ctrl_word(enable=True, band=3, override=False):
    return int(enable) | (band & 3) << 1 | int(override) << 3


# ------------------------------------------------------------------------------
# Line figures at the preset
# ------------------------------------------------------------------------------

def line_delay(params, band, vctrl):
    return Curves(params).delay[band](vctrl)


def vctrl_for_delay(params, band, delay):
    """vctrl on the grid where the band's line has this delay, or None if it never does."""
    curve = Curves(params).delay[band]
    values = curve.table
    if not min(values) <= delay <= max(values):
        return None
    # delay falls with vctrl, so search the falling table
    low, high = curve.low, curve.high
    for _ in range(60):
        middle = 0.5 * (low + high)
        if curve(middle) > delay:
            low = middle
        else:
            high = middle
    return 0.5 * (low + high)


def with_preset_periods(params, frequency_hz, periods):
    """A parameter set whose preset puts band 3, where the search starts, at this many periods.

    The preset must lie between the window trips, because a flag read after
    arming restarts the search.
    """
    vpre = vctrl_for_delay(params, 3, periods / frequency_hz)
    if vpre is None:
        raise ValueError(f"band 3 never reaches {periods:g} periods at {frequency_hz / 1e9:.4g} GHz on the grid")
    if not params.vlo < vpre < params.vhi:
        raise ValueError(f"band 3 reaches {periods:g} periods at {frequency_hz / 1e9:.4g} GHz only at {vpre:.3f} V, "
                         f"outside the trips {params.vlo:.3f} to {params.vhi:.3f} V")
    return dataclasses.replace(params, vpre=vpre)


def above_range_period(params):
    """A period at which band 0 reads long beyond 8T/7 at the preset and every band stays under 5T/2.

    The period lies midway between the two bounds, so that every band's read
    falls inside the span the tap decoder classifies.
    """
    longest = max(line_delay(params, band, params.vpre) for band in (0, 1, 2, 3))
    low, high = longest / 2.5, line_delay(params, 0, params.vpre) * 7 / 8
    if not low < high:
        raise ValueError(f"band 3 exceeds 5T/2 ({low * 1e12:.2f} ps) wherever band 0 exceeds 8T/7 "
                         f"({high * 1e12:.2f} ps)")
    return 0.5 * (low + high)


def beyond_reach_period(params, band, fraction):
    """A period this fraction of the band's shortest line between the trips, which the band cannot reach."""
    if not 0 < fraction < 1:
        raise ValueError(f"fraction must lie between 0 and 1, got {fraction!r}")
    return fraction * line_delay(params, band, params.vhi)


def scaled_pump(params, scale):
    """The parameter set with both pump currents of every band scaled."""
    if not scale > 0:
        raise ValueError(f"scale must be positive, got {scale!r}")

    def scaled(curves):
        return {band: scale * curve for band, curve in curves.items()} if isinstance(curves, dict) else scale * curves

    return dataclasses.replace(params, up=scaled(params.up), down=scaled(params.down))


# ------------------------------------------------------------------------------
# Closed loop
# ------------------------------------------------------------------------------

class Edge(NamedTuple):
    index: int
    time: float          # model time at this clk_div edge, s
    band: int
    preset: int
    arm: int
    locked: int
    loss_of_lock: int
    search_fail: int
    state: int
    code: int
    word: int            # the word dll_ctrl reads at the next edge
    vlo: bool
    vhi: bool
    vctrl: float
    line_error: float    # line delay minus one period after this read, s
    cal_en: int = 0
    calibrated: int = 0
    samp_dqs: int = 0    # the read dll_ctrl takes at the next edge
    strobe: float = 0.0  # strobe at this edge's code after ref, modulo one period, s


class ClosedLoop:
    """One Loop.divided() call per rising edge of clk_div.

    The outputs are read just after each rising edge, the loop runs the next
    eight reference periods on them, and its reads are driven on the falling
    edge so that dll_ctrl samples them on the next rising edge.

    samp_dqs is dqsarb's decision on the code of two edges before: a decision
    is made in the clk_div period after a code change, possibly before the
    code has reached the strobe, and is retimed into clk_div at the next edge.
    Its clock runs only while cal_en is high, so it holds its last read
    otherwise. sampler(index, read), where given, replaces each read.
    """

    def __init__(self, dut, params, frequency_hz, vctrl=POWER_UP_V, insertion=None, skew=DQSARB_SKEW,
                 sampler=None):
        self.dut = dut
        self.params = params
        self.frequency_hz = frequency_hz
        self.loop = Loop(params, frequency_hz, vctrl=vctrl)
        self.period_ps = 2 * round(DIVIDE / 2 * 1e12 / frequency_hz)
        self.trace = []
        self.time = 0.0
        self.actions = []
        self.clock = None
        self.closing = None
        self.insertion = INSERTION_DELAY.get(params.corner, INSERTION_DELAY["tt"]) if insertion is None else insertion
        self.skew = skew
        self.sampler = sampler
        self.samp_dqs = 0

    @property
    def period(self):
        return 1.0 / self.frequency_hz

    async def power_up(self):
        dut = self.dut
        dut.rst_n.value = 0
        dut.samp.value = 0
        dut.vlo.value = 0
        dut.vhi.value = 0
        dut.samp_dqs.value = 0
        dut.addr.value = 0
        dut.wdata.value = 0
        dut.wr.value = 0
        self.clock = Clock(dut.clk_div, self.period_ps, unit="ps")
        self.clock.start(start_high=False)
        self.closing = cocotb.start_soon(self._close())
        for _ in range(RESET_CYCLES):
            await FallingEdge(dut.clk_div)
        dut.rst_n.value = 1

        # the bus takes writes once the release has passed the reset synchroniser
        for _ in range(SYNC_CYCLES):
            await RisingEdge(dut.clk_div)

    async def stop(self):
        """Stop the clock and the model, so that another loop can power up in the same case."""
        if self.clock is None:
            raise RuntimeError("the loop was never powered up")
        self.clock.stop()
        self.closing.cancel()
        self.clock = self.closing = None
        await Timer(self.period_ps, unit="ps")

    def later(self, action):
        """Apply action(loop) before the next eight periods are run."""
        self.actions.append(action)

    def switch_frequency(self, frequency_hz):
        """A new input frequency from the next clk_div period on, vctrl kept."""
        def switch(loop):
            self.frequency_hz = frequency_hz
            self.loop = Loop(self.params, frequency_hz, vctrl=loop.vctrl, lagged_vctrl=loop.lagged_vctrl)
        self.later(switch)

    async def _close(self):
        dut = self.dut
        while True:
            await RisingEdge(dut.clk_div)
            await ReadOnly()
            band, preset, arm = int(dut.band.value), int(dut.preset.value), int(dut.arm.value)
            status = (int(dut.locked.value), int(dut.loss_of_lock.value), int(dut.search_fail.value),
                      int(dut.state.value), int(dut.code.value))
            cal_en, calibrated = int(dut.cal_en.value), int(dut.calibrated.value)
            while self.actions:
                self.actions.pop(0)(self.loop)
            time = self.time
            reads = self.loop.divided(band, preset, arm)
            self.time += DIVIDE * self.period
            line_error = self.loop.delay - self.period

            # dqsarb, clocked while cal_en was high over the last clk_div period
            index = len(self.trace)
            if index >= 2 and self.trace[-1].cal_en:
                decided = self.strobe(self.trace[-2].code)
                read = strobe_read(decided, self.period, self.skew)
                self.samp_dqs = int(self.sampler(index, read)) if self.sampler else read
            self.trace.append(Edge(index, time, band, preset, arm, *status, reads.word, reads.vlo,
                                   reads.vhi, self.loop.vctrl, line_error, cal_en, calibrated, self.samp_dqs,
                                   self.strobe(status[-1]) % self.period))
            await FallingEdge(dut.clk_div)
            dut.samp.value = reads.word
            dut.vlo.value = int(reads.vlo)
            dut.vhi.value = int(reads.vhi)
            dut.samp_dqs.value = self.samp_dqs

    def strobe(self, code):
        """Strobe at a code after ref, s, on the present line."""
        return strobe_delay(code, self.loop.delay, self.insertion)

    # --------------------------------------------------------------------------
    # Waiting
    # --------------------------------------------------------------------------

    async def cycles(self, count):
        for _ in range(count):
            await RisingEdge(self.dut.clk_div)
        await ReadOnly()

    async def until(self, test, limit_s):
        """Edges until test(edge) holds or limit_s of model time passes; the edge or None."""
        start = len(self.trace)
        while True:
            await RisingEdge(self.dut.clk_div)
            await ReadOnly()
            for edge in self.trace[start:]:
                if test(edge):
                    return edge
            start = len(self.trace)
            if self.trace and self.trace[-1].time > limit_s:
                return None

    # --------------------------------------------------------------------------
    # Register bus
    # --------------------------------------------------------------------------

    async def write(self, addr, data):
        dut = self.dut
        await FallingEdge(dut.clk_div)
        dut.addr.value = addr
        dut.wdata.value = data
        dut.wr.value = 1
        await FallingEdge(dut.clk_div)
        dut.wr.value = 0

    async def read(self, addr):
        dut = self.dut
        await FallingEdge(dut.clk_div)
        dut.addr.value = addr
        await RisingEdge(dut.clk_div)
        await Timer(1, unit="ps")
        return int(dut.rdata.value)


# ------------------------------------------------------------------------------
# Checks on a trace
# ------------------------------------------------------------------------------

class Misses:
    """Collects what a case found wrong, so that one run reports every miss."""

    def __init__(self, log):
        self.log = log
        self.found = []

    def check(self, condition, text):
        if not condition:
            self.found.append(text)
            self.log.error(text)
        return condition

    def close(self):
        if self.found:
            raise AssertionError("; ".join(self.found))


def ps(seconds):
    return "nan" if seconds is None or math.isnan(seconds) else f"{seconds * 1e12:.2f} ps"


def first(trace, test):
    return next((edge for edge in trace if test(edge)), None)


def silent_exits(trace):
    """Edges at which the lock flag fell while loss_of_lock stayed clear."""
    pairs = zip(trace, trace[1:])
    return [edge for before, edge in pairs if before.locked and not edge.locked and not edge.loss_of_lock]


def reads_one_long(word):
    """The word of a line long by under T/7: taps 7 to 5 high, taps 3 to 1 and fb low."""
    return word >> 5 & 0b111 == 0b111 and word >> 1 & 0b111 == 0 and not word & 1


def reads_one_period(word):
    """The word of a line from 4T/5 to 8T/7: taps 7 to 5 high and taps 3 to 1 low, fb either way."""
    return word >> 5 & 0b111 == 0b111 and word >> 1 & 0b111 == 0


def bad_reads(trace):
    """Reads off one period in the trace, and the longest run of them in a row."""
    count = run = longest = 0
    for edge in trace:
        if reads_one_period(edge.word):
            run = 0
        else:
            count += 1
            run += 1
            longest = max(longest, run)
    return count, longest
