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

All figures below are from the schematic (xschem leaves netlisted with junction areas and wire
loads). No layout exists, so no figure is extracted. Rows not yet built or not met are listed in
`signoff/pending`. The loop bandwidth analysis and its runs are in `doc/loop_dynamics.rst`, and
the crossings in `doc/crossings.rst`.

The following table gives the line delay over the control window, clocked at 2.4 GHz, from
`signoff sim signoff/retime_tap.toml bands` at each corner.

| figure | tt | ss | ff | limit |
|---|---|---|---|---|
| band 0 at the top of the window, ps | 198.6 | 278.2 | 142.8 | at most 312.5 |
| band 3 at the bottom of the window, ps | 687.8 | 914.6 | 485.9 | at least 416.67 |
| smallest overlap of adjacent bands, % | 62.6 | 44.8 | 73.8 | at least 10 |
| best band and lock vctrl at 3.2 GHz, V | 1, 0.322 | 0, 0.359 | 3, 0.382 | |
| best band and lock vctrl at 2.4 GHz, V | 2, 0.298 | 1, 0.333 | 3, 0.251 | |

The following table gives the closed transistor loop, started from the preset as the product
starts, from the loop bench run in its own folder with the environment of `signoff sim`
(3.2 GHz) and with LOOP_FREQUENCY_HZ = 2.4e9 (`make loop-2g4`). The loop capacitor is 600 fF.
At ss the loop rings through the slow amplifier that sets vbp and is not settled after 100
cycles, and at ff the preset operating point fails, so both are on the pending list.

| figure | tt 3.2 GHz | tt 2.4 GHz | ss 3.2 GHz | ss 2.4 GHz | limit |
|---|---|---|---|---|---|
| start error, ps | -59.8 | -98.6 | -31.0 | -57.7 | at least 30 short |
| bandwidth, MHz | 84.9 | 62.2 | 48.1, rings | rings | 40 to 160 |
| drift of the last 32 cycles, ps a cycle | 0.0001 | 0.0002 | -0.020 | 0.014 | under 0.005 |
| locked | 1 | 1 | 0 | 0 | 1 |
| static phase error, ps | 0.40 | 0.46 | 1.30 | 1.15 | at most 4 |
| strobe deterministic jitter, peak to peak, ps | 0.007 | 0.009 | 0.39 | 0.16 | at most 1.5 |
| power, mW (without dll_ctrl) | 1.13 | 0.90 | 1.07 | 0.88 | at most 4 at tt |
| CPU of the loop run, s | 889 | 1353 | 912 | 1300 | |

The following table gives the window flags (`make flags`) and the preset (pump preset bench
through vwin and rbias, 400 fF at tt and ff, 720 fF at ss).

| figure | tt | ss | ff |
|---|---|---|---|
| vlo trip, V | 0.153 | 0.140 | 0.161 |
| vhi trip, V | 0.545 | 0.517 | 0.573 |
| nearest trip outside the window, sigma | 7.3 | 9.0 | 6.1 |
| preset settling to 2 mV from 0 V, ns | 13.4 | 24.7 | 15.5 |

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
| `xschem/` | leaf schematics (rbias and vwin split the bias and the window flags) and the FinFET, capacitor, resistor and wire-load symbols |
| `spice/` | hand-written levels above the leaves: dline, lf, pi and the analog top |
| `benches/` | block benches and the loop bench |
| `retime_tap/` | measurement library and the ngspice runner used by the benches |
| `signoff/` | configuration, the locked limits and the pending list |
| `doc/` | design review table and failure log |
| `tests/` | unit tests, with their inputs in `tests/cases/` |
