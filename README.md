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
`signoff sim signoff/retime_tap.toml bands` at each corner on the final line and bias.

| figure | tt | ss | ff | limit |
|---|---|---|---|---|
| band 0 at the top of the window, ps | 198.5 | 277.0 | 142.9 | at most 312.5 |
| band 3 at the bottom of the window, ps | 706.4 | 917.2 | 498.8 | at least 416.67 |
| smallest overlap of adjacent bands, % | 58.7 | 38.4 | 70.5 | at least 10 |
| best band and lock vctrl at 3.2 GHz, V | 1, 0.322 | 0, 0.355 | 3, 0.398 | |
| best band and lock vctrl at 2.4 GHz, V | 2, 0.298 | 1, 0.329 | 3, 0.260 | |
| smallest distance of a lock point inside the window, mV | 97.5 | 109.9 | 59.6 | at least 50 |

The following table gives the closed transistor loop, started from the preset as the product
starts, from the loop bench run in its own folder with the environment that `signoff sim` gives it
(3.2 GHz) and with LOOP_FREQUENCY_HZ = 2.4e9 as `make loop-2g4` sets it (2.4 GHz), on the final
netlists. The loop capacitor is 600 fF. The bandwidth is fitted to the decay after the start and
must lie inside 40 to 160 MHz with 20% margin (48 to 133 MHz).

| figure | tt 3.2 GHz | tt 2.4 GHz | ss 3.2 GHz | ss 2.4 GHz | ff 3.2 GHz | ff 2.4 GHz | limit |
|---|---|---|---|---|---|---|---|
| band | 1 | 2 | 0 | 1 | 3 | 3 | |
| start error, ps | -59.8 | -98.6 | -32.0 | -59.2 | -41.5 | -145.8 | at least 30 short |
| bandwidth, MHz | 76.9 | 58.7 | 73.1 | 62.2 | 54.5 | 56.4 | 40 to 160 |
| drift of the last 32 cycles, ps a cycle | 0.0001 | 0.0003 | 0.0004 | 0.0002 | 0.0026 | 0.0028 | under 0.005 |
| locked | 1 | 1 | 1 | 1 | 1 | 1 | 1 |
| static phase error, ps | 0.36 | 0.43 | 1.13 | 0.98 | 0.12 | 0.25 | at most 4 |
| strobe deterministic jitter, peak to peak, ps | 0.008 | 0.012 | 0.013 | 0.011 | 0.045 | 0.049 | at most 1.5 |
| power, mW (without dll_ctrl) | 1.18 | 0.95 | 1.12 | 0.93 | 1.35 | 1.02 | at most 4 at tt |
| CPU of the bench, s | 878 | 1106 | 821 | 1061 | 912 | 1158 | |
| time per step, ms | 27.9 | 26.4 | 26.9 | 25.7 | 29.2 | 27.6 | |

The runs shared eight cores with other runs, so the CPU figures are high by about a fifth. At ff
the decay has a slow tail (the last 0.5 ps take about 50 cycles), so its drift sits at about half
the limit.

The following table gives the window flags (`make flags`) and the preset (pump preset bench
`benches/pump/preset_*.sp` through vwin, rbias, the pump and the 600 fF loop capacitor, run with
`benches/run_deck.sh`).

| figure | tt | ss | ff | limit |
|---|---|---|---|---|
| vlo trip, V | 0.153 | 0.140 | 0.161 | under 0.20 |
| vhi trip, V | 0.545 | 0.517 | 0.573 | over vdd - 0.20 |
| nearest trip outside the window, sigma | 7.3 | 9.0 | 6.1 | at least 3 |
| preset settling to 2 mV from 0 V, ns | 16.7 | 24.7 | 11.3 | at most 50 |
| preset settling to 2 mV at power-up, ns | 14.4 | 22.5 | 8.8 | at most 50 |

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

## Control logic

dll_ctrl (`rtl/dll_ctrl.sv`) runs on clk_div. After reset it holds the preset and the PFD
disarmed, searches from band 3 towards band 0 (16 clk_div cycles of settling, then 5 of 8 reads),
keeps the first band whose line lies between T/2 and T at the preset (in band 0 also a line long
by under T/7), releases the preset and arms. Lock is declared after 64 one-period words with both
flags clear. Four bad words in a row or a flag restart the search, and while locked they set
loss_of_lock. vhi after arming in band 0 ends in search_fail (input above range), vlo after arming
in band 3 likewise (below range), and four search passes without lock end there too.

The register bus is synchronous to clk_div, which the top level outputs. The following table
gives the registers.

| address | register | bits | reset |
|---|---|---|---|
| 0 | CTRL, read and write | 0 enable, 2:1 manual band, 3 band override | 0x07 |
| 1 | CODE, read and write | 5:0 strobe code | 0x00 |
| 2 | STATUS, read; a 1 written to bit 1 clears loss_of_lock | 0 locked, 1 loss_of_lock, 2 search_fail, 4:3 band, 7:5 state | 0x18 |
| 3 | none | reads 0 | 0x00 |

The state field reads 0 idle, 1 settle, 2 vote, 3 track, 4 lock, 5 above range, 6 below range
and 7 no lock. Writing enable 0 stops the loop, disarms the PFD, holds the preset and clears the
status bits. rdata shows the register addressed at the previous clk_div edge. The following table
gives the bus timing at the dll_ctrl pins against the rising edge of clk_div, from a pre-layout
synthesis with yosys and static timing on the ASAP7 libraries with an ideal clock, with margin for
wires, the 5% derate and up to 150 ps of clock insertion. It is an estimate, not the flow.

| figure | value |
|---|---|
| setup of addr, wdata and wr | 600 ps |
| hold of addr, wdata and wr | 150 ps |
| clock to rdata, ss / ff | 144 ps maximum / 41 ps minimum |

Writes are taken from the third clk_div rising edge after rst_n rises.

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
