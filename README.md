# retime-tap

retime-tap is a multiphase analog delay-locked loop for the read-strobe timing of a DDR-class
DRAM interface PHY, at transistor level on the ASAP7 predictive FinFET kit at 0.7 V. It takes the
2.4 to 3.2 GHz command clock, locks eight current-starved stages to one period (39 ps apart at
3.2 GHz), and a current-mode phase interpolator places the read strobe at any of 64 codes per
period. Its charge pump is current-switched: cascoded up and down sources steer into vctrl or a
dummy node held at vctrl, and a replica branch with its own amplifier trims the source so that
the two currents stay equal across the whole control window.

## Block diagram

```
 ck_in ─► ckbuf ─┬─► dline: stage 0 ─► stages 1..8 (band[1:0], vbn, vbp)
                 │      │ ref            │ tap[0:7]                 │ fb
                 │      ├────────────────┼─► pi (A: k,k+1  B: k+4,k+5) ─► strobe ─► dqs_out (20 fF)
                 │      ├─► tapsamp ◄────┴──────────────────────────┤ (clocked by ref, 1 in 8)
                 │      └─► pfd ◄───────────────────────────────────┘
                 │           │ up, dn, arm retimed on ref falling
                 │          pump ─► vctrl (C_lf) ─► rbias ─► vbn, vbp, icp, vlo/vhi flags
                 └─► div8 ─► clk_div ─► dll_ctrl (samp, flags ─► band, arm, preset, code, status)
```

## Results

All figures below are from the schematic (xschem leaves netlisted with junction areas and
wire loads). The loop and band figures come from the benches `loop` and `bands` of
`signoff run signoff/retime_tap.toml` in a run on a clean clone. No layout exists, so no figure
is extracted. Rows not yet built or not met are listed in `signoff/pending`.

The following table gives the closed transistor loop at 3.2 GHz (bench `loop`). It starts 28 ps
short of one period at tt, 3.7 ps short at ss, where band 0 has no more range above the lock
point, and cold at ff, where the whole loop has no DC solution and the first cycle reads 139 ps
long.

| figure | tt | ss | ff | limit |
|---|---|---|---|---|
| band | 1 | 0 | 3 | |
| locked (32-cycle window under 1 ps, one-period word) | 1 | 1 | 1 | 1 |
| static phase error, ps | 0.35 | 2.56 | 0.18 | at most 4 |
| strobe deterministic jitter, peak to peak, ps (noiseless run) | 0.007 | 0.083 | 0.004 | at most 1.5 |
| strobe duty at code 16, % | 49.4 | 49.8 | 49.6 | |
| worst tap spacing error, ps (no mismatch) | 0.81 | 1.35 | 0.68 | |
| power, mW (without dll_ctrl) | 1.08 | 0.94 | 1.45 | at most 4 at tt |
| cycles to settle within 0.5 ps | 24 | 36 | 23 | |
| CPU of the closed-loop run, s | 695 | 705 | 717 | |
| time per step, ms | 23.8 | 24.2 | 24.6 | |

At ss the phase error was still moving by about 0.02 ps a cycle at the end of the run. The loop
gain there is far below that at tt because band 0 locks near the top of the control window, where
the line current saturates. It is the first fault of the design to mend at the corners.

The following table gives the line delay over the control window, clocked at 2.4 GHz (bench
`bands`). At ss the span of each band shrinks to 1.29 and bands 0 and 1 leave a gap, so the
overlap row is unmet and listed.

| figure | tt | ss | ff | limit |
|---|---|---|---|---|
| band 0 at the top of the window, ps | 206.9 | 305.6 | 143.4 | at most 312.5 |
| band 3 at the bottom of the window, ps | 632.5 | 880.8 | 442.1 | at least 416.67 |
| smallest overlap of adjacent bands, % | 38.7 | -2.8 | 63.1 | at least 10 |

The plot below shows the tt run of bench `loop`: the phase error by cycle, vctrl settling from
its start, the width of each PFD pulse (dn shrinking to the reset overlap of about 43 ps that up
keeps throughout), and the strobe at dqs_out over the last four periods. It is drawn by
`benches/loop/plot_loop.py` from the waves that the bench writes.

![lock transient at tt](doc/plots/lock_transient_tt.png)

The interpolator and strobe have their own benches (`make pi-tt`, `benches/pi`), driven by ideal
phases through placeholder tap buffers and not yet run by `signoff`. The following table gives
their figures at 3.2 GHz from the schematic, in runs of `benches/pi/pi_bench.py` (dnl, duty and
power) on the final slice and strobe schematics.

| figure | tt | ss | ff | limit |
|---|---|---|---|---|
| DNL over 64 codes, LSB | 0.18 | 0.18 | 0.31 | at most 0.5 |
| INL over 64 codes, LSB | 0.31 | 0.20 | 0.52 | |
| duty over 20 mismatch seeds, % | 48.9 to 50.9 | 48.2 to 51.5 | 49.2 to 50.6 | 46 to 54 |
| interpolator and strobe power at code 16, mW | 0.26 | 0.22 | 0.32 | |

The mismatch runs draw a threshold offset of 15 mV / sqrt(nfin) on every device of both slices
and the strobe, with ideal input phases, so they do not yet carry the line's own mismatch.

## Use

The main job runs the locked loop at the typical corner on transistors and prints its figures:

    make loop-tt

The tests run the measurement library's unit tests and the whole sign-off run:

    make test

The loop was first closed on behavioural blocks (`benches/behavioural`, B-sources fitted to the
block benches at tt), and then each block was swapped for its transistors in turn with
`python3 benches/behavioural/swap.py --sequence`. Every step of that sequence locked at tt.

CI runs `bash .ci/run`, which installs the Python packages and calls `make test`. Block benches
run outside it: `make blocks-tt` (pump, PFD, clock buffer, divider and samplers) and
`make pi-tt` (interpolator DNL and duty).

## Tools

The project needs ngspice 45 with the ASAP7 BSIM-CMG OSDI model, xschem, Python 3.11 with numpy,
scipy, matplotlib and pytest, and `signoff`, the sign-off command installed on the machine
(`signoff help`). `signoff run signoff/retime_tap.toml` runs every bench at the typical, slow
and fast corners and holds each figure to the specification. Only its last line SIGNOFF PASS
means signed off; SIGNOFF OPEN means that everything that failed is on the list in
`signoff/pending`, which CI prints.

## Layout of the repository

| folder | contents |
|---|---|
| `xschem/` | leaf schematics and the FinFET, capacitor, resistor and wire-load symbols |
| `spice/` | hand-written levels above the leaves: dline, lf, pi and the analog top |
| `benches/` | block benches and the loop bench |
| `retime_tap/` | measurement library and the ngspice runner used by the benches |
| `signoff/` | configuration, the locked limits and the pending list |
| `doc/` | design review table and failure log |
| `tests/` | unit tests, with their inputs in `tests/cases/` |
