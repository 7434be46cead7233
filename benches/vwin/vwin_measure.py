# ------------------------------------------------------------------------------
# vwin_measure.py  comparator offset and trip margins in sigma
# ------------------------------------------------------------------------------

import math

SIGMA_VT = 0.015
WINDOW_EDGE = 0.20
LOCK_INSET = 0.05


def offset_sigma(pair_gm, load_gm, pair_nfin, load_nfin, sigma_vt=SIGMA_VT):
    """Input-referred offset sigma of a pair with a mirror load, each device drawn at sigma_vt / sqrt(nfin)."""
    for name, value in (("pair_gm", pair_gm), ("load_gm", load_gm), ("pair_nfin", pair_nfin), ("load_nfin", load_nfin)):
        if not (isinstance(value, (int, float)) and math.isfinite(value) and value > 0):
            raise ValueError(f"{name} must be a positive number, got {value!r}")
    pair = 2 * sigma_vt ** 2 / pair_nfin
    load = 2 * sigma_vt ** 2 / load_nfin * (load_gm / pair_gm) ** 2
    return math.sqrt(pair + load)


def trip_margins(trip_lo, trip_hi, sigma_lo, sigma_hi, vdd):
    """Distances in sigma of each trip outside the window, and from the nearest lock point."""
    if not all(math.isfinite(v) for v in (trip_lo, trip_hi, sigma_lo, sigma_hi, vdd)):
        raise ValueError("trip margins need finite values")
    if sigma_lo <= 0 or sigma_hi <= 0:
        raise ValueError("sigma must be positive")
    if not trip_lo < trip_hi:
        raise ValueError(f"vlo trips at {trip_lo} V, not below the vhi trip at {trip_hi} V")
    top = vdd - WINDOW_EDGE
    return {
        "lo_outside_sigma": (WINDOW_EDGE - trip_lo) / sigma_lo,
        "hi_outside_sigma": (trip_hi - top) / sigma_hi,
        "lo_lock_sigma": (WINDOW_EDGE + LOCK_INSET - trip_lo) / sigma_lo,
        "hi_lock_sigma": (trip_hi - (top - LOCK_INSET)) / sigma_hi,
    }
