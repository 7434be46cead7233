# ------------------------------------------------------------------------------
# trim.py  vctrl trim of the line to one period
# ------------------------------------------------------------------------------

from typing import NamedTuple

import numpy as np

from . import measure

SPAN_LIMIT = 0.25          # largest share of the period the bracket may span


class Trim(NamedTuple):
    vctrl: float             # V
    edges: dict              # {name: edge time at the trim, s}
    share: float             # where the trim lies in the bracket, 0 at low and 1 at high


def one_period(low, high, period, first="tap0", last="fb"):
    """vctrl and every edge time where last - first is one period, between two runs of the line.

    low and high are (vctrl, {name: edge time}) at two vctrl values whose
    spans last - first lie on either side of the period. Each edge time is
    taken as linear in vctrl over the bracket. A bracket that does not hold
    the period, spans more than SPAN_LIMIT of it, or misses an edge fails.
    """
    period = measure._number("period", period, positive=True)
    (v_low, e_low), (v_high, e_high) = low, high
    v_low, v_high = measure._number("low vctrl", v_low), measure._number("high vctrl", v_high)
    if v_low == v_high:
        raise ValueError("the bracket's two vctrl values are equal")
    if set(e_low) != set(e_high) or first not in e_low or last not in e_low:
        raise ValueError(f"the two runs give different edges or lack {first} or {last}")
    span_low = measure._number(f"{last} - {first} at the low vctrl", e_low[last] - e_low[first])
    span_high = measure._number(f"{last} - {first} at the high vctrl", e_high[last] - e_high[first])
    if abs(span_high - span_low) > SPAN_LIMIT * period:
        raise ValueError(f"the bracket spans {abs(span_high - span_low) / period:.2f} of the period, "
                         f"over {SPAN_LIMIT}")
    if not min(span_low, span_high) <= period <= max(span_low, span_high):
        raise ValueError(f"the bracket gives {span_low * 1e12:.2f} and {span_high * 1e12:.2f} ps, "
                         f"not around {period * 1e12:.2f} ps")
    share = (period - span_low) / (span_high - span_low)
    edges = {name: float(e_low[name] + share * (e_high[name] - e_low[name])) for name in e_low}
    return Trim(float(v_low + share * (v_high - v_low)), edges, float(share))


def spacings(edges, names, period):
    """Each spacing between consecutive names, less period / (len(names) - 1), s."""
    times = np.array([measure._number(f"edge {name}", edges[name]) for name in names])
    if times.size < 2 or np.any(np.diff(times) <= 0):
        raise ValueError(f"edges {names} must rise in order")
    return np.diff(times) - period / (times.size - 1)
