#!/usr/bin/env python3
# ------------------------------------------------------------------------------
# bandwidth.py  model bandwidth at the slowest input of the corner
# ------------------------------------------------------------------------------

import sys
from pathlib import Path

import numpy as np

ROOT = Path(__file__).resolve().parents[2]
sys.path[:0] = [str(ROOT), str(ROOT / "benches" / "model")]
import blocks  # noqa: E402
from retime_tap import model, spice  # noqa: E402

# Input and band where bench model finds its lowest bandwidth over 2.4 to 3.2 GHz
# in the clean-clone run. The kept band there is set by all four lines at the
# preset, which this bench does not measure, so both are fixed.
SLOWEST = {"tt": (2.5e9, 3), "ss": (2.4e9, 2), "ff": (3.2e9, 3)}


def slowest_input(corner_name):
    """(input in Hz, band) of the corner."""
    if corner_name not in SLOWEST:
        raise ValueError(f"no slowest input is set for corner {corner_name!r}")
    return SLOWEST[corner_name]


def stand_ins(vdd):
    """Parameters that the model's bandwidth does not read, in place of the sampler and window decks.

    The PFD deck still runs, because the width it adds to a one-sided pulse
    sets part of the loop gain.
    """
    return blocks.stand_ins(vdd, vdd / 2)


def main():
    corner = spice.Corner.from_environment()
    frequency, band = slowest_input(corner.name)
    params, figures = blocks.measure_blocks(corner, (band,), given=stand_ins(corner.vdd), frequency=frequency)

    vctrl = model.lock_vctrl(params, band, frequency)
    if vctrl is None:
        raise ValueError(f"band {band} does not reach one period at {frequency / 1e9:.3f} GHz on the grid")
    slope = float(model.Curves(params).delay[band].smooth.derivative()(vctrl))
    up, down = (float(np.interp(vctrl, params.vctrl, curve)) for curve in params.pump(band))
    bandwidth = model.bandwidth_hz(params, frequency, band)

    print(f"input_ghz = {frequency / 1e9:.4f}")
    print(f"band = {band}")
    print(f"lock_vctrl = {vctrl:.4f}")
    print(f"kdl_ps_per_v = {abs(slope) * 1e12:.1f}")
    print(f"up_ua = {up * 1e6:.3f}")
    print(f"down_ua = {down * 1e6:.3f}")
    print(f"c_lf_ff = {params.c_lf * 1e15:.1f}")
    print(f"pump_share = {params.pump_share:.4f}")
    print(f"bias_tau_ps = {params.lag(band) * 1e12:.1f}")
    print(f"bias_delay_ps = {params.dead_time(band) * 1e12:.1f}")
    print(f"bandwidth_mhz = {bandwidth / 1e6:.1f}")
    params.save(corner.folder / f"model_parameters_band{band}.json")


if __name__ == "__main__":
    spice.bench("bandwidth", main)
