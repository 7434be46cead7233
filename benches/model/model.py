#!/usr/bin/env python3
# ------------------------------------------------------------------------------
# model.py  block benches, fit and model runs over the input range
# ------------------------------------------------------------------------------

import importlib.util
import math
import sys
from pathlib import Path

import numpy as np

HERE = Path(__file__).resolve().parent
ROOT = HERE.parents[1]
sys.path.insert(0, str(ROOT))
sys.path.insert(0, str(HERE))
import bias_step  # noqa: E402
import blocks  # noqa: E402
from retime_tap import model, spice  # noqa: E402
from retime_tap.line import window_margin  # noqa: E402

FREQUENCIES   = np.round(np.arange(2.4e9, 3.2e9 + 1e6, 25e6), -3)
LOCK_CASES    = (2.4e9, 3.2e9)
ROW_INPUT     = 3.2e9          # the lock time row, like every row that names no input
START_PRESET  = 2              # periods of band 3 at the moved preset
PARAMETERS    = "model_parameters.json"
LOGIC_RUNNER  = ROOT / "benches" / "logic" / "cocotb_run.py"
PLOT_DPI      = 80
TRACE_LEVELS  = {"band": 0.0, "preset": 4.0, "arm": 5.5, "locked": 7.0}


# ------------------------------------------------------------------------------
# Figures
# ------------------------------------------------------------------------------

def block_figures(params, figures):
    top = params.vdd - blocks.WINDOW
    lines = [("vpre_v", params.vpre), ("preset_ohms", params.preset_ohms), ("vlo_trip_v", params.vlo),
             ("vhi_trip_v", params.vhi), ("reset_delay_ps", params.reset_delay * 1e12),
             ("sampler_offset_ps", params.sampler_offset * 1e12), ("c_lf_ff", params.c_lf * 1e15),
             ("pump_share_up", figures["pump_shares"][0]), ("pump_share_down", figures["pump_shares"][1]),
             ("pfd_width_extra_ps", params.width_extra * 1e12), ("pfd_width_span_ps", params.width_span * 1e12)]
    curves = model.Curves(params)
    for band in model.BANDS:
        delay = curves.delay[band]
        up, down = params.pump(band)
        lines += [(f"band{band}_top_ps", delay(top) * 1e12), (f"band{band}_bottom_ps", delay(blocks.WINDOW) * 1e12),
                  (f"up{band}_mid_ua", float(np.interp(params.vdd / 2, params.vctrl, up)) * 1e6),
                  (f"down{band}_mid_ua", float(np.interp(params.vdd / 2, params.vctrl, down)) * 1e6),
                  (f"imbalance{band}_pct", figures["imbalance_pct"][band])]
    for name, value in lines:
        print(f"{name} = {value:.4g}")
    for band, (frequency, kick) in sorted(figures["kicks"].items()):
        print(f"# kick in band {band} at {frequency / 1e9:.4f} GHz, vctrl held at {kick.set_point:.4f} V")
        bias_step.print_kick(f"kick_b{band}_", kick)
    for band in model.BANDS:
        (share, ratio), (share_up, ratio_up) = params.kick_return(band), params.kick_return(band, rising=True)
        print(f"# band {band}: pump share {params.share(band):.4f}, return share {share:.4f} down and "
              f"{share_up:.4f} up, ratio {ratio:.3f} and {ratio_up:.3f}")
    print("# width the pfd adds against the edge error, ps: "
          + ", ".join(f"{error * 1e12:.0f}: {added * 1e12:.3f}" for error, added in figures["pfd_added_width"].items()))
    print("# pfd overlap, ps (lag 0, fb 10 ps late, fb 10 ps early): "
          + ", ".join(f"{value:.2f}" for value in figures["overlaps_ps"]))
    print("# samp0 against fb shift, ps: " + ", ".join(f"{s:+d}:{b}" for s, b in sorted(figures["sampler_readings"].items())))


def bandwidth_scan(params):
    rows = []
    for frequency in FREQUENCIES:
        band = model.search_band(params, frequency)
        if band is None:
            raise ValueError(f"no band is kept at {frequency / 1e9:.3f} GHz")
        vctrl = model.lock_vctrl(params, band, frequency)
        if vctrl is None:
            raise ValueError(f"band {band} does not reach one period at {frequency / 1e9:.3f} GHz")
        bandwidth = model.bandwidth_hz(params, frequency, band)
        rows.append((frequency, band, vctrl, bandwidth))
        print(f"# {frequency / 1e9:.3f} GHz: band {band}, lock {vctrl:.4f} V, bandwidth {bandwidth / 1e6:.1f} MHz")
    return rows


def nearest_kicked(kicked):
    """{band: value} for every band from {kicked band: value}: the nearest kicked band's, the higher on a tie."""
    if not kicked or set(kicked) - set(model.BANDS):
        raise ValueError(f"kicked bands must be some of 0 to 3, got {sorted(kicked)}")
    return {band: kicked[min(kicked, key=lambda k: (abs(k - band), -k))] for band in model.BANDS}


def kick_at_lowest(corner, params, figures, rows):
    """Parameters with a second kick at the lowest-bandwidth input of the scan, in its band.

    The first kick is at ROW_INPUT in the band the search keeps there. Each
    band takes the pump share and return of the nearest kicked band, and the
    band of the lowest bandwidth takes its own kick.
    """
    frequency, band = min(rows, key=lambda row: row[3])[:2]
    if band in figures["kicks"] and math.isclose(figures["kicks"][band][0], frequency, rel_tol=1e-9):
        # same input and band, so the same lock point: the first kick serves
        print(f"# lowest-bandwidth input {frequency / 1e9:.4f} GHz in band {band} is the first kick's own")
        print("lowest_kick_cpu_s = 0.0")
    else:
        kick, shares, logs = blocks.kick_parameters(corner, params, band, frequency)
        print(f"lowest_kick_cpu_s = {spice.cpu_seconds(logs.values()):.1f}")
        figures["kicks"][band] = (frequency, kick)
        figures["pump_shares"] = shares
    kicked = {kicked_band: (float(np.mean(blocks.pump_shares(run, params.vctrl, *params.pump(kicked_band), params.c_lf))),
                            *run.returns[0][:2], *run.returns[1][:2])
              for kicked_band, (_, run) in figures["kicks"].items()}
    nearest = nearest_kicked(kicked)
    names = ("pump_share", "return_share", "return_ratio", "return_share_up", "return_ratio_up")
    changes = {name: {b: values[k] for b, values in nearest.items()} for k, name in enumerate(names)}
    return model.Parameters(**(vars(params) | changes))


def lock_margin(params, rows):
    """Smallest distance of a lock point of the kept band inside the control window, V, and its input."""
    top = params.vdd - blocks.WINDOW
    return min((window_margin(vctrl, blocks.WINDOW, top), frequency) for frequency, _, vctrl, _ in rows)


def two_period_start(params, frequency):
    """True where band 3 can be two periods long at the preset, between the window trips."""
    vctrl = model.lock_vctrl(params, 3, frequency / START_PRESET)
    return vctrl is not None and params.vlo < vctrl < params.vhi


def lock_runs(params, path, folder):
    """dll_ctrl in Icarus closing the model from power-up to the lock flag.

    At both ends of the input range the run starts once from vpre and once
    with the preset moved so that band 3, where the search starts, is two
    periods long. Where band 3 is shorter than that everywhere between the
    trips (ff), no preset can start the line there, and that start is left out.
    A run at another input than the row's that ends without a lock is printed
    and kept out of the figure.
    """
    if not LOGIC_RUNNER.is_file():
        raise spice.SimulationError(f"{LOGIC_RUNNER.relative_to(ROOT)} is missing, so the lock time cannot be run")
    spec = importlib.util.spec_from_file_location("cocotb_run", LOGIC_RUNNER)
    runner = importlib.util.module_from_spec(spec)
    try:
        spec.loader.exec_module(runner)
    except Exception as error:
        raise spice.SimulationError(f"{LOGIC_RUNNER.name} does not load: {error}") from None

    records = {}
    for frequency in LOCK_CASES:
        starts = [None]
        if two_period_start(params, frequency):
            starts.append(START_PRESET)
        else:
            print(f"# band 3 is under {START_PRESET} periods at {frequency / 1e9:.1f} GHz between the trips")
        for start in starts:
            name = f"{frequency / 1e9:.1f}".replace(".", "g") + ("_vpre" if start is None else f"_{start}t")
            try:
                record = runner.lock_run(str(path), frequency, start, folder / name)
            except Exception as error:
                raise spice.SimulationError(f"the lock run {name} with dll_ctrl failed: {error}") from None
            if not record.get("locked"):
                if frequency == ROW_INPUT:
                    raise spice.SimulationError(f"dll_ctrl raised no lock flag in run {name} "
                                                f"(state {record.get('state')})")
                print(f"# lock run {name}: no lock flag, state {record.get('state')} "
                      f"at {record['time_s'] * 1e6:.3f} us, band {record['band']}")
                continue
            print(f"# lock run {name}: band {record['band']}, {record['time_s'] * 1e6:.3f} us")
            records[name] = (frequency, record)
    return records


# ------------------------------------------------------------------------------
# Plots
# ------------------------------------------------------------------------------

def plots(corner, params, rows, worst):
    import matplotlib
    matplotlib.use("Agg")
    from matplotlib import pyplot

    top = params.vdd - blocks.WINDOW
    grid = np.linspace(params.vctrl[0], params.vctrl[-1], 200)
    curves = model.Curves(params)
    figure, axes = pyplot.subplots(figsize=(6, 3.6))
    for band in model.BANDS:
        curve = curves.delay[band]
        axes.plot(grid, [curve(v) * 1e12 for v in grid], label=f"band {band}")
        axes.plot(params.vctrl, params.delay[band] * 1e12, "k.", markersize=3)
    for frequency in LOCK_CASES:
        axes.axhline(1e12 / frequency, color="grey", linestyle=":", linewidth=0.8)
    axes.axvspan(blocks.WINDOW, top, color="0.92")
    axes.set(xlabel="vctrl, V", ylabel="line delay, ps", title=f"Tuning curves, {corner.name} (schematic)")
    axes.legend(fontsize=7)
    figure.tight_layout()
    figure.savefig(corner.folder / f"tuning_{corner.name}.png", dpi=PLOT_DPI)
    pyplot.close(figure)

    # lock transient of the slowest lock run
    name, record = worst
    trace = np.array([[np.nan if value is None else float(value) for value in row] for row in record["trace"]])
    time = trace[:, 0] * 1e9
    figure, axes = pyplot.subplots(3, 1, figsize=(6, 5.4), sharex=True)
    axes[0].plot(time, trace[:, 5])
    axes[0].set(ylabel="vctrl, V", title=f"Model with dll_ctrl from power-up, run {name}, {corner.name}")
    axes[1].plot(time, trace[:, 6] * 1e12, ".", markersize=2)
    axes[1].set(ylabel="line delay - T, ps")
    for column, signal in enumerate(TRACE_LEVELS, start=1):
        axes[2].step(time, trace[:, column] + TRACE_LEVELS[signal], where="post", label=signal)
    axes[2].set(xlabel="time, ns", ylabel="logic")
    axes[2].legend(fontsize=7, ncol=4, loc="upper left")
    figure.tight_layout()
    figure.savefig(corner.folder / f"transient_{corner.name}.png", dpi=PLOT_DPI)
    pyplot.close(figure)

    figure, axes = pyplot.subplots(figsize=(6, 3.2))
    frequencies = np.array([row[0] for row in rows]) / 1e9
    axes.plot(frequencies, [row[3] / 1e6 for row in rows], "o-", markersize=3)
    axes.axhspan(40, 160, color="0.92")
    axes.set(xlabel="input, GHz", ylabel="bandwidth, MHz", title=f"Model bandwidth, {corner.name}")
    figure.tight_layout()
    figure.savefig(corner.folder / f"bandwidth_{corner.name}.png", dpi=PLOT_DPI)
    pyplot.close(figure)


# ------------------------------------------------------------------------------
# Bench
# ------------------------------------------------------------------------------

def main():
    corner = spice.Corner.from_environment()
    params, figures = blocks.measure_blocks(corner, frequency=ROW_INPUT)
    print("# scan with the kick at the row input alone")
    params = kick_at_lowest(corner, params, figures, bandwidth_scan(params))
    path = corner.folder / PARAMETERS
    params.save(path)
    print(f"# parameters in {path}")
    block_figures(params, figures)

    rows = bandwidth_scan(params)
    bandwidths = [row[3] for row in rows]
    print(f"bandwidth_min_mhz = {min(bandwidths) / 1e6:.1f}")
    lowest = min(rows, key=lambda row: row[3])
    print(f"bandwidth_min_input_ghz = {lowest[0] / 1e9:.4f}")
    print(f"bandwidth_min_band = {lowest[1]}")
    print(f"bandwidth_max_mhz = {max(bandwidths) / 1e6:.1f}")
    print(f"pump_imbalance_pct = {max(figures['imbalance_pct'].values()):.2f}")
    margin, frequency = lock_margin(params, rows)
    print(f"lock_margin_min_mv = {margin * 1e3:.1f}")
    print(f"# smallest lock margin of the kept band at {frequency / 1e9:.3f} GHz")

    records = lock_runs(params, path, corner.folder / "lock")
    row = {name: record for name, (frequency, record) in records.items() if frequency == ROW_INPUT}
    worst = max(row, key=lambda name: row[name]["time_s"])
    print(f"lock_time_us = {row[worst]['time_s'] * 1e6:.3f}")
    plots(corner, params, rows, (worst, row[worst]))


if __name__ == "__main__":
    spice.bench("model", main)
