# ------------------------------------------------------------------------------
# interpolator.py  strobe phase against code, DNL and INL
# ------------------------------------------------------------------------------

import numpy as np

from .measure import _increasing, _number, _vector

CODES   = 64
QUARTER = 16            # code of the strobe a quarter period after tap 0


# ------------------------------------------------------------------------------
# Edges launched by the taps
# ------------------------------------------------------------------------------

def launched_edges(edges, launches, period):
    """First edge after each launch time, which must come within one period of it."""
    train = _increasing("edges", edges)
    starts = _vector("launches", launches)
    period = _number("period", period, positive=True)

    index = np.searchsorted(train, starts, side="right")
    found = np.empty(starts.size)
    for number, (launch, position) in enumerate(zip(starts, index)):
        if position == train.size or train[position] - launch >= period:
            raise ValueError(f"no edge within a period of the launch at {launch * 1e12:.2f} ps")
        found[number] = train[position]
    return found


# ------------------------------------------------------------------------------
# Phase against code
# ------------------------------------------------------------------------------

def unwrap_phases(phases, period):
    """Phases in code order, each moved by whole periods to lie nearest one LSB past the one before."""
    phases = _vector("phases", phases, 2)
    period = _number("period", period, positive=True)
    lsb = period / phases.size
    unwrapped = np.empty_like(phases)
    unwrapped[0] = phases[0] % period
    for index in range(1, phases.size):
        expected = unwrapped[index - 1] + lsb
        unwrapped[index] = phases[index] + period * np.round((expected - phases[index]) / period)
    return unwrapped


def code_steps(phases, period):
    """Step from each code to the next, the step from the last code to code 0 a period later included.

    The steps add up to one period, so codes that sweep the strobe over more
    or less than a period show as a wrap step far from one LSB.
    """
    unwrapped = unwrap_phases(phases, period)
    return np.diff(np.append(unwrapped, unwrapped[0] + period))


def dnl_lsb(phases, period):
    """Worst |step - LSB| over every step, in LSB, with LSB = period / codes."""
    steps = code_steps(phases, period)
    lsb = period / steps.size
    return float(np.max(np.abs(steps - lsb)) / lsb)


def inl_lsb(phases, period):
    """Worst distance of a code's phase from the least-squares line through all codes, in LSB."""
    unwrapped = unwrap_phases(phases, period)
    codes = np.arange(unwrapped.size, dtype=float)
    slope, offset = np.polyfit(codes, unwrapped, 1)
    residual = unwrapped - (slope * codes + offset)
    return float(np.max(np.abs(residual)) / (period / unwrapped.size))


# ------------------------------------------------------------------------------
# Quarter-period code
# ------------------------------------------------------------------------------

def offset_from_code0_lsb(phases, period, code=QUARTER):
    """Signed error of the delay from code 0 to a code against code LSBs, in LSB."""
    unwrapped = unwrap_phases(phases, period)
    lsb = period / unwrapped.size
    return float((unwrapped[code] - unwrapped[0]) / lsb - code)


def delay_after(start_edges, edge, period):
    """Delay of an edge from the latest start edge before it, which must lie within one period."""
    starts = _increasing("start_edges", start_edges)
    edge = _number("edge", edge)
    period = _number("period", period, positive=True)
    earlier = starts[starts < edge]
    if earlier.size == 0:
        raise ValueError(f"no start edge before {edge * 1e12:.2f} ps")
    delay = edge - earlier[-1]
    if delay >= period:
        raise ValueError(f"the latest start edge lies {delay * 1e12:.2f} ps before, over one period")
    return float(delay)


def quarter_error_lsb(share, codes=CODES):
    """Distance of a delay, as a share of the period, from a quarter period, in LSB, taken round the circle."""
    return abs(signed_quarter_error_lsb(share, codes))


# ------------------------------------------------------------------------------
# Strobe zero calibration
# ------------------------------------------------------------------------------

HALF_CODES = (29, 35)   # codes from the fall to the rise that a sweep accepts


def calibration_offset(decisions):
    """dll_ctrl's offset from dqsarb's decision at each of the 64 codes, or None where it sets cal_fail.

    decisions[c] is 1 where the strobe at code c rises before the decision
    instant. Round the circle of codes there must be exactly one fall from 1 to
    0 and one rise, 29 to 35 codes apart, and the offset is the code of the
    first 0 after a 1.
    """
    falls, rises = transitions(decisions)
    if len(falls) != 1 or len(rises) != 1:
        return None
    if not HALF_CODES[0] <= (rises[0] - falls[0]) % CODES <= HALF_CODES[1]:
        return None
    return falls[0]


def transitions(decisions):
    """Codes where dqsarb's decision falls from 1 to 0 and where it rises, round the circle of 64 codes."""
    reads = list(decisions)
    if len(reads) != CODES:
        raise ValueError(f"a sweep reads {CODES} codes, got {len(reads)}")
    if any(read not in (0, 1) for read in reads):
        raise ValueError(f"decisions must be 0 or 1, got {reads}")
    falls = [code for code in range(CODES) if reads[code - 1] and not reads[code]]
    rises = [code for code in range(CODES) if not reads[code - 1] and reads[code]]
    return falls, rises


def signed_quarter_error_lsb(share, codes=CODES):
    """Signed distance of a delay, as a share of the period, from a quarter period, in LSB, round the circle."""
    share = _number("share", share)
    return float(((share - 0.25 + 0.5) % 1.0 - 0.5) * codes)
