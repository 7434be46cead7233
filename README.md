# retime-tap

retime-tap is a multiphase analog delay-locked loop for the read-strobe timing of a DDR-class
DRAM interface PHY, at transistor level on the ASAP7 predictive FinFET kit at 0.7 V. It takes the
2.4 to 3.2 GHz command clock, locks eight current-starved stages to one period (39 ps apart at
3.2 GHz), and a current-mode phase interpolator places the read strobe at any of 64 codes per
period. Its charge pump is current-switched: cascoded up and down sources steer into vctrl or a
dummy node held at vctrl, and a replica branch with its own amplifier trims the source so that
the two currents stay equal across the whole control window.

## Set-up

The project runs on a machine that has ngspice 45 with the ASAP7 BSIM-CMG OSDI model under
`$PDK_ROOT`, xschem and `signoff`. make and Icarus Verilog come from Debian's packages, and
numpy, scipy, matplotlib, pytest and cocotb from PyPI. `.ci/run` installs them as follows, and
can be run once by hand to do the same:

    apt-get update && apt-get install -y make iverilog
    python3 -m pip install numpy scipy matplotlib pytest cocotb
    make netlists

The main job runs the closed transistor loop at the typical corner from the preset, with its 30 ps
step and the model fitted beside it, in about 20 minutes on one core for the transistor run and
one more for the block benches:

    make loop-tt

It prints every figure of the run on its own line. The full log, with the phase error of every
cycle, is `build/signoff/retime_tap.sim.loop/spec/loop/tt/command.log`, and the run folder beside
it holds the decks, the waveforms (`loop/loop.txt`) and `responses.json`.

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
| bandwidth, MHz | 72.9 | 56.3 | 67.9 | 55.6 | 52.8 | 54.4 | 40 to 160 |
| drift of the last 32 cycles, ps a cycle | 0.0003 | 0.0006 | 0.0006 | 0.0004 | 0.0032 | 0.0048 | under 0.005 |
| locked | 1 | 1 | 1 | 1 | 1 | 1 | 1 |
| static phase error, ps | 0.44 | 0.54 | 1.38 | 1.24 | 0.19 | 0.32 | at most 4 |
| strobe deterministic jitter, peak to peak, ps | 0.011 | 0.016 | 0.015 | 0.014 | 0.054 | 0.077 | at most 1.5 |
| power, mW (without dll_ctrl) | 1.18 | 0.95 | 1.12 | 0.93 | 1.35 | 1.02 | at most 4 at tt |
| CPU of the bench, s | 816 | 1046 | 779 | 998 | 914 | 1168 | |
| time per step, ms | 20.8 | 20.8 | 20.4 | 20.3 | 25.6 | 24.9 | |

The runs shared eight cores with other runs, so the CPU figures are high by about a fifth. At ff
the decay has a slow tail (the last 0.5 ps take about 50 cycles). At 2.4 GHz, which starts
146 ps short, its drift over the last 32 cycles is 0.0048 ps a cycle, just under the limit; the
signoff run holds the 3.2 GHz figure.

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

The logic bench (`benches/logic`, cocotb driving dll_ctrl in Icarus around the model with the tt
parameters that its own block benches measure) runs 14 cases: lock at 3.2 and 2.4 GHz, lock at
3.4 and 2.2 GHz (inside the tt line's reach), a start
preset at twice the period, a false lock at zero periods, inputs above and below the line's reach
ending in search_fail, a search that cannot lock, loss of lock on a phase jump and relock, a
frequency switch, a CODE write near a clk_div edge, the registers and a sweep of the decoder over
every line from T/2 to 5T/2. The reset test in Icarus counts outputs that are X or Z at any
clk_div edge after reset. An own-folder run with the signoff environment (`build/run/G_tt`) gives
0 failures of 14 cases and 0 unknown outputs, in 1,009 s of CPU.

## Loop model

The event-driven model (`retime_tap/model.py`, described in `doc/model.rst`) takes every
parameter from block benches at the same corner: the line delay of each band against vctrl, the
pump's up and down currents against vctrl in each band, the PFD reset overlap, the sampler's
decision instant, vpre with its source resistance, both window trips and C_lf. Bench `model`
measures them, scans the input from 2.4 to 3.2 GHz in 25 MHz steps, and runs dll_ctrl in Icarus
around the model from power-up to the lock flag. The following table gives its figures, from one
own-folder run a corner with the environment that `signoff sim` gives it (`build/run/M_tt`,
`M_ss`, `M_ff`).

| figure (model) | tt | ss | ff | limit |
|---|---|---|---|---|
| lowest bandwidth over 2.4 to 3.2 GHz, MHz | 47.9 | 44.6 | 65.6 | at least 40 |
| highest bandwidth over 2.4 to 3.2 GHz, MHz | 75.9 | 58.2 | 73.1 | at most 160 |
| lock time from power-up at 3.2 GHz, us | 0.407 | 0.407 | 0.228 | at most 2 |
| largest pump imbalance inside the window, % | 0.33 | 1.46 | 0.07 | at most 2 (stretch) |
| smallest lock margin inside the window, mV | 28.7 | 13.9 | 57.8 | |
| CPU of the bench, s | 1162 | 861 | 1242 | |

The lowest bandwidths lie at lock points close to the top of the window: the search keeps the
first band that is short at the preset, and the preset sits only 13 to 23 mV under the top. Both
are in the pending list (`bandwidth_margin`, `lock_margin_search`). The lock time includes a start
with the preset moved so that band 3 is two periods long, which dll_ctrl rejects before it locks
in band 0 (at ff band 3 cannot be two periods long between the trips, so that start is left out).

Bench `agreement` starts the transistor loop at 3.2 GHz from the preset, lets it settle for 96
cycles, steps the reference phase by 30 ps and compares the next 40 cycles with the model on the
same step. The following table gives its figures (own-folder runs `build/run/A_tt`, `A_ss`,
`A_ff`, schematic against model).

| figure | tt | ss | ff | limit |
|---|---|---|---|---|
| largest step difference, % of 30 ps | 13.5 | 13.7 | 10.4 | |
| bandwidth difference, % | 10.1 | 16.5 | 5.3 | |
| step error (the larger), % | 13.5 | 16.5 | 10.4 | at most 20 |
| transistor / model bandwidth, MHz | 84.6 / 76.0 | 48.3 / 56.3 | 63.9 / 67.3 | |
| CPU of the bench, s | 2298 | 2022 | 2392 | |

Most of the difference lies in the first cycles after the step: on transistors the line follows
vctrl through the bias loop in rbias, so its error builds up over two to three cycles (five to six
at ss), while the model's line follows vctrl at once. At ss the transistor loop's small-step
bandwidth, 48.3 MHz, is 16% under the model's. Taken at that ratio, the lowest model bandwidth at
ss (44.6 MHz at 2.8 GHz) would be about 37 MHz on transistors, under the limit, which is why the
thin margin stays in the pending list.

The following plots were written by bench `model` into its run folders and copied here: the tuning
curves at tt, the model's lock transient at tt from power-up with dll_ctrl (the start at twice the
period), and the bandwidth over the input range at each corner.

![Tuning curves, tt](doc/plots/model_tuning_tt.png)
![Lock transient, tt](doc/plots/model_lock_tt.png)
![Bandwidth, tt](doc/plots/model_bandwidth_tt.png)
![Bandwidth, ss](doc/plots/model_bandwidth_ss.png)
![Bandwidth, ff](doc/plots/model_bandwidth_ff.png)

## Use

The main job runs the locked loop at the typical corner on transistors and prints its figures:

    make loop-tt

The tests run the measurement library's unit tests and the whole sign-off run:

    make test

The loop was first closed on behavioural blocks (`benches/behavioural`, B-sources fitted to the
block benches at tt), and then each block was swapped for its transistors in turn with
`python3 benches/behavioural/swap.py --sequence`. Every step of that sequence locked at tt.

CI runs `bash .ci/run`, which installs the packages and calls `make test`. The sign-off run holds
benches `loop`, `bands`, `model` and `agreement` at every corner and bench `logic` once, and
applies the three fault patches of `tests/faults` to copies (band decode bits swapped, the pump
mirror ratio halved, and a two-period word taken for one period). Block benches run outside it:
`make blocks-tt` (pump, PFD, clock buffer, divider and samplers) and `make pi-tt` (interpolator
DNL and duty).

## Tools

The project needs ngspice 45 with the ASAP7 BSIM-CMG OSDI model, xschem, Python 3.11 with numpy,
scipy, matplotlib, pytest and cocotb, Icarus Verilog, and `signoff`, the sign-off command installed on the machine
(`signoff help`). `signoff run signoff/retime_tap.toml` runs every bench at the typical, slow
and fast corners and holds each figure to the specification. Only its last line SIGNOFF PASS
means signed off; SIGNOFF OPEN means that everything that failed is on the list in
`signoff/pending`, which CI prints.

## Layout of the repository

| folder | contents |
|---|---|
| `xschem/` | leaf schematics (rbias and vwin split the bias and the window flags) and the FinFET, capacitor, resistor and wire-load symbols |
| `spice/` | hand-written levels above the leaves: dline, lf, pi and the analog top |
| `benches/` | block benches, the loop, model, agreement and logic benches |
| `retime_tap/` | measurement library, the event-driven loop model and the ngspice runner used by the benches |
| `signoff/` | configuration, the locked limits and the pending list |
| `rtl/` | dll_ctrl in SystemVerilog |
| `doc/` | design review table, failure log, loop dynamics, the model and the crossings |
| `tests/` | unit tests, with their inputs in `tests/cases/` |
