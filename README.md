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
step and the model fitted beside it. In the clean-clone sign-off run of commit 1d3f3c6 on the
eight-core machine, bench loop at tt took 982 s of CPU, of which the transistor run took 832 s by
ngspice's own count (32.0 ms a time point on the loaded machine) and the block benches beside it
about 270 s; its wall time is about that of the transistor run, some 15 minutes (on the cores of
the run of 0828f8c, at about half that speed, bench loop at tt took 2,382 s of CPU):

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
                 │      └─► dqsarb ◄── dqs_out (strobe against ref, only while cal_en)
                 └─► div8 ─► clk_div ─► dll_ctrl (samp, samp_dqs, flags ─► band, arm, preset, code, cal_en, status)
```

The analog top level is `spice/retime_tap.sp`. Its pin ibias must draw 10 uA from the pin to vss:
it is the input of a PMOS mirror to vdd (a diode-connected PMOS in rbias, copied by the mirrors of
rbias and vwin). Every figure in the documents is at 10 uA.

## Results

All figures below are from the schematic (xschem leaves netlisted with junction areas and wire
loads), and those of the model say so. No layout exists, so no figure is extracted. Rows not yet
built or not met are listed in `signoff/pending`. Unless a table names another run, its figures
come from the clean-clone sign-off run of commit 8e09bdc, with the strobe zero calibration's
comparator on the top level (`bash .ci/run`, run folders `build/signoff/retime_tap/spec/BENCH/CORNER`),
which ended in SIGNOFF OPEN in 26.5 minutes of wall time and 184.1 CPU-minutes. Tables of the bands
and the bias name the earlier run of 18f27da, whose circuits and benches for them are the same;
this run gave the same figures. The loop bandwidth analysis is in
`doc/loop_dynamics.rst`, and the crossings in `doc/crossings.rst`.

The following table gives the line delay over the control window, clocked at 2.4 GHz (bench
`bands`).

| figure | tt | ss | ff | limit |
|---|---|---|---|---|
| band 0 at the top of the window, ps | 186.03 | 252.49 | 138.70 | at most 312.5 |
| band 3 at the bottom of the window, ps | 694.13 | 900.86 | 518.13 | at least 416.67 |
| smallest overlap of adjacent bands, % | 69.2 | 57.9 | 78.6 | at least 10 |

The delay is followed from ref through every tap to fb, each tap's first rise after the one
before, so a pulse lost while the line starts cannot be read as a period of delay (failure 1.8).
A pair of bands in the wrong order counts as no overlap.

The following table gives the closed transistor loop at 3.2 GHz (bench `loop`). It starts from
the preset as the product does: the preset operating point is solved with the PFD disarmed, the
band is the one the search keeps at vpre (from band 3 towards band 0, the first whose line lies
between T/2 and 8T/7), preset falls at 4.1 periods and the PFD arms on the next falling edge of
ref. The loop rows come from the 32 cycles before cycle 76, where every reference edge moves
30 ps late. The run goes on 42 cycles, and the model, fitted from block benches of the kept band
that the bench runs beside the transistors, takes the same step. The loop capacitor is 520 fF.

| figure | tt | ss | ff | limit |
|---|---|---|---|---|
| vpre, V | 0.337 | 0.320 | 0.353 | |
| band | 2 | 0 | 3 | |
| start error, ps (negative is short) | 37.1 | -1.1 | 9.3 | |
| locked | 1 | 1 | 1 | 1 |
| drift of the last 32 cycles, ps a cycle | -0.0004 | 0.00003 | -0.00005 | under 0.005 |
| static phase error, ps | 0.62 | 1.07 | 0.17 | at most 4 |
| strobe deterministic jitter, peak to peak, ps | 0.008 | 0.013 | 0.005 | at most 1.5 |
| worst tap spacing error, no mismatch, ps | 0.95 | 1.11 | 0.95 | |
| power, mW (without dll_ctrl) | 1.35 | 1.17 | 1.45 | at most 4 at tt |
| bandwidth from the start, MHz | 113.6 | none (starts 1.1 ps from lock) | 136.8 | 40 to 160 |
| bandwidth of the step response, transistors / model, MHz | 102.2 / 105.1 | 91.3 / 100.4 | 130.9 / 123.5 | |
| step error, % | 13.4 | 9.95 | 17.32 | at most 20 |
| CPU of the bench, s | 1138 | 1037 | 1175 | |

The step error is met at every corner (Loop model, section 8). The step part at tt and ff comes
from the cycle of the step itself, in which the transistors' fb comes late before any pump pulse
acts (failure 11.9). At ss band 0 locks within 1 mV of the preset, so the loop starts 1.1 ps from
lock and the start gives no bandwidth. The lock transient plot below is from the tt run, made by
`benches/loop/plot_loop.py` from its wave file.

![Lock transient, tt](doc/plots/lock_transient_tt.png)

`make loop-lowest` runs bench `model` and then the transistor loop at the input where the model
finds its lowest bandwidth, in the band the model's search keeps there, at every corner. The
figures below are from own-folder runs on the circuit of commit b540a40 with the capacitor set to
the 520 fF committed after it and bench model's kick call mended (failure 3.9) (bench model, then bench loop with LOOP_FREQUENCY_HZ and LOOP_BAND
set as the target sets them; `doc/loop_dynamics.rst`, section 9). Their model figures equal those
of bench model in the clean-clone run of 18f27da, and at ff the input and band are those of bench
loop, whose clean-clone run gives the same figures.

| figure | tt | ss | ff | limit |
|---|---|---|---|---|
| input, GHz, and band | 2.5, band 3 | 2.4, band 2 | 3.2, band 3 | |
| model bandwidth there (bench model), MHz | 60.4 | 52.5 | 123.8 | |
| transistor bandwidth, after the start / step response, MHz | 67.1 / 59.0 | 60.4 / 50.7 | 135.1 / 127.2 | at least 40 (aim 48) |
| model bandwidth of the same step, MHz | 60.2 | 52.8 | 123.5 | |
| step error there, % | 20.8 | 13.0 | 17.4 | |
| static phase error there, ps | 0.70 | 1.73 | 0.20 | at most 4 |
| CPU of bench model / bench loop, s | 955 / 1235 | 921 / 1194 | 1032 / 1133 | |

Every transistor figure lies over the 48 MHz aim, and the transistor loop lies within 4% of the
model's bandwidth at each of these inputs.

The following table gives the tap spacing under mismatch (bench `taps`, schematic) and the
interpolator over its 64 codes with ideal input phases (bench `dnl`, schematic), from the
clean-clone sign-off run of commit 8e09bdc (SIGNOFF OPEN, 26.5 minutes wall, 184.1 CPU-minutes;
Matching, section 1, and Interpolator and strobe). Bench taps trims vctrl for each of the 20
fixed mismatch seeds so that fb lies one period after tap 0 on the line with its top-level loads.
Code 16 is placed from the offset that the strobe zero calibration finds with the comparator
dqsarb of each interpolator copy (Interpolator and strobe, section 5).

| figure | tt | ss | ff | limit |
|---|---|---|---|---|
| worst tap spacing error over 20 seeds, ps | 2.99 (seed 16) | 3.30 (seed 16) | 3.17 (seed 19) | at most 5 |
| tap spacing error without mismatch, ps | 0.84 | 0.95 | 0.89 | |
| interpolator DNL, LSB | 0.21 | 0.17 | 0.34 | at most 0.5 |
| interpolator INL (least-squares line), LSB | 0.43 | 0.27 | 0.56 | |
| calibrated offset, codes | 32 | 21 | 40 | |
| code 16 from tap 0 after calibration, error in LSB | +0.04 | -0.65 | +0.60 | at most 1 (project row) |
| code 16 from tap 0 without calibration, share of the period | 0.751 | 0.912 | 0.632 | |
| comparator skew, ps | 3.01 | 1.47 | 2.50 | |
| codes between the comparator's fall and rise | 34 | 35 | 32 | 29 to 35 |
| CPU of bench taps / bench dnl, s | 300 / 710 | 314 / 640 | 598 / 751 | aims 300 / 120 |

Without calibration code 16 lies a quarter period after code 0 at every corner but not after tap 0,
because pi and strobe add 119 to 206 ps of insertion delay. The calibration takes it out to within
0.65 LSB on ideal phases. Its comparator's mismatch offset and the locked-loop sweep of the codes
are not run yet (pending `dqsarb_mismatch` and `sweep_codes`). At ss the comparator's reads span
35 codes from fall to rise, the upper end of what the logic accepts, so a strobe with a lower duty
there (an earlier fall) would fail calibration (cal_fail). At ff bench taps spends about 300 CPU-s
on its nominal trim run, whose first solver setting fails.

The strobe duty under mismatch comes from bench `duty`, which takes 3,479 to 4,083 CPU-s a corner
and therefore runs from `make duty`, outside the sign-off run (Matching, section 2). Its `signoff
sim` runs give 47.89 to 52.00% at tt and 47.10 to 53.45% at ss (commit c4698f3), and 48.14 to
51.50% at ff (commit bd146ae, before dqsarb was added), every corner within 46 to 54%. Rows
duty_low and duty_high stay in the pending list, because the bench is not in the sign-off run.

`make crossings` runs the closed loop at 2.4 and 3.2 GHz and each block's shortest deck at the
four crossings (`doc/crossings.rst`). All eight loop runs lock, with bandwidths of 66.5 to
151.6 MHz. At ss and -40 C at 3.2 GHz the loop starts from band 3's preset operating point with the
band bits stepped to band 0 under preset, because band 0's own operating point does not solve. The
model's step error with ff transistors under ss passives at 2.4 GHz is 24.7%, over the 20% of the
agreement row, and stays in the pending list (failure 14.3).

The following table gives the window flags and the preset. The trips and vpre are from bench
`model`, the margin in sigma from `make flags` on commit cca1472 (own folder `m3_flags3`, which
also holds the four crossings), and the settling from the pump preset bench
(`benches/pump/preset_*.sp` through vwin, rbias, the pump and the loop capacitor of then, 600 fF,
run with `benches/run_deck.sh` into `build/run/X_preset2_*` before the 20 nm devices, not rerun;
the preset's time constant scales with C_lf, and 520 fF is 0.87 of it).

| figure | tt | ss | ff | limit |
|---|---|---|---|---|
| vlo trip, V | 0.154 | 0.136 | 0.161 | under 0.20 |
| vhi trip, V | 0.544 | 0.516 | 0.574 | over vdd - 0.20 |
| nearest trip outside the window, sigma | 6.8 | 8.8 | 5.7 | at least 3 |
| preset level vpre, V (0.48 vdd) | 0.337 | 0.321 | 0.354 | |
| preset settling to 2 mV from 0 V, ns | 17.5 | 26.7 | 10.9 | at most 50 |
| preset settling to 2 mV at power-up, ns | 16.4 | 25.3 | 9.7 | at most 50 |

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
disarmed and searches from band 3 towards band 0, with 16 clk_div cycles of settling and then
5 of 8 reads in each band. It keeps the first band whose line reads between T/2 and 8T/7 at the
preset, so a line long by under T/7 is kept in every band, releases the preset and arms. Lock is
declared after 64 one-period words with both flags clear. Four bad words in a row or a flag
restart the search. A band 0 that reads long beyond 8T/7 ends the search in search_fail, above
range, and so does vhi after arming in band 0. vlo after arming in band 3 ends in search_fail,
below range, and four search passes without lock end in no lock.

Every exit from lock (bad words, a flag, a CTRL write that changes the band in use, or enable
going low) sets loss_of_lock at the edge where locked falls. loss_of_lock is cleared only by
writing a 1 to STATUS bit 1, or by reset. A CTRL write restarts the search only when the band in
use changes: setting override with a manual band other than the present one, or clearing
override, which hands the band back to the search. With override clear the manual band field has
no effect.

The interpolator is driven with CODE plus an offset that dll_ctrl finds after every entry into
lock. It sweeps the code once round all 64 codes, one code every 11 clk_div cycles, while the
comparator dqsarb reads whether the strobe rises before ref, and takes as offset the code where
that read falls from 1 to 0 (`doc/interpolator.rst`, section 5). The sweep takes 715 clk_div
cycles (1.79 us at 3.2 GHz, 2.38 us at 2.4 GHz). The code at the interpolator moves by one code a
clk_div cycle, so a write never makes it jump. The strobe is placed as written only while CAL
reads calibrated, and cal_fail means that the comparator read no clean half-period pattern.

The register bus is synchronous to clk_div, which the top level outputs. The following table
gives the registers.

| address | register | bits | reset |
|---|---|---|---|
| 0 | CTRL, read and write | 0 enable, 2:1 manual band, 3 band override | 0x07 |
| 1 | CODE, read and write | 5:0 strobe code | 0x00 |
| 2 | STATUS, read; a 1 written to bit 1 clears loss_of_lock | 0 locked, 1 loss_of_lock, 2 search_fail, 4:3 band, 7:5 state | 0x18 |
| 3 | CAL, read; a 1 written to bit 7 while locked starts a recalibration | 5:0 offset, 6 cal_fail, 7 calibrated | 0x00 |

The state field reads 0 idle, 1 settle, 2 vote, 3 track, 4 lock, 5 above range, 6 below range
and 7 no lock. Writing enable 0 stops the loop, disarms the PFD, holds the preset and clears
locked and search_fail. rdata shows the register addressed at the previous clk_div edge. The
following table gives the bus timing at the dll_ctrl pins against the rising edge of clk_div,
from a pre-layout synthesis with yosys and static timing on the ASAP7 libraries with an ideal
clock, with margin for wires, the 5% derate and up to 150 ps of clock insertion. It is an
estimate from before the last logic changes, not the flow.

| figure | value |
|---|---|
| setup of addr, wdata and wr | 600 ps |
| hold of addr, wdata and wr | 150 ps |
| clock to rdata, ss / ff | 144 ps maximum / 41 ps minimum |

Writes are taken from the third clk_div rising edge after rst_n rises.

The logic bench (`benches/logic`, cocotb driving dll_ctrl in Icarus around the model with the tt
parameters that its own block benches measure, the line at every other point of the model's grid)
runs 29 cases: lock at 3.2 and 2.4 GHz,
a scan from 2.4 to 3.2 GHz in 25 MHz steps, lock at 3.4 and 2.2 GHz, a start preset at twice the
period, a false lock at zero periods, a band kept reading long in bands 1, 2 and 3, inputs above
and below the line's reach ending in search_fail, a search that cannot lock (pump scaled to a
thousandth), loss of lock on a phase jump, a frequency switch beyond the locked band's reach and
one inside it, every CTRL value written while locked in automatic and manual band, a CODE write
near a clk_div edge, the registers and a sweep of the decoder over every line from T/4 to 5T/2.
Eight more cases cover the calibration against the model's strobe: insertion delays spread over
one period at 2.4 and 3.2 GHz, each ending with code 16 within 1 LSB of T/4, the one-code-a-cycle
slew on writes of 1 and 32 codes, loss of lock during the sweep, a CODE write during it, a stuck
and a flickering comparator (cal_fail), a recalibration and the CAL register.
The reset test in Icarus drives unknown tap samples and flags and counts every output and every
register bit of dll_ctrl (listed by yosys) that is X or Z at a clk_div edge after reset. Run
alone at tt on commit 2169651, the bench gives 0 failures of 21 cases and 0 unknown bits in 487 s
of CPU.

## Replica bias loops

Three loops in rbias set the starve gates. Amp 1 forces vctrl across R, which gives the NMOS
current, and amp 2 forces half of vdd across R2 for the fixed current I0. The vbp amplifier turns
vbp until the PMOS replica carries the NMOS copy's current at the xp set point of 0.5 vdd, through
a slvt follower. Its dominant pole is a 300-fin NMOS capacitor on the follower's gate, which
follows the transistor corner rather than the passives, so that the vbp loop stays at least three
times faster than the highest loop bandwidth of the specification. Bench `bias` breaks each loop
at the gates that its amplifier drives, with rbias loaded by the line's gates and the pump, and
measures it by double injection at seven points over the window (amp 2 at the window ends, since
vctrl does not reach it). The following table gives its figures from the clean-clone run of
18f27da (schematic); the crossings are in `doc/crossings.rst`.

| figure | tt | ss | ff | project row |
|---|---|---|---|---|
| vbp loop unity-gain frequency over the window, MHz | 1212 to 1985 | 741 to 1136 | 1540 to 2525 | lowest at least 480 |
| vbp loop phase margin, worst over the window, deg | 60.9 | 73.5 | 58.2 | at least 45 |
| vbp loop DC gain, lowest over the window, dB | 45.2 | 32.8 | 51.4 | at least 30 |
| V-to-I loop unity-gain frequency at 0.20 V, MHz | 2122 | 1259 | 3209 | at least 1000 |
| V-to-I loop phase margin, worst over the window, deg | 54.9 | 64.9 | 47.9 | at least 45 |
| V-to-I amplifier tail at 0.20 V, mV | 65.5 | 100.1 | 45.7 | at least 40 |
| amp 2 loop phase margin, worst of the window ends, deg | 75.2 | 81.4 | 67.6 | at least 45 |
| amp 2 loop DC gain, lowest of the window ends, dB | 46.5 | 42.5 | 48.5 | at least 30 |

The plot of the vbp loop gain at both window ends was made by `benches/rbias/plot_loopgain.py`
from the run folders of `signoff sim` runs of commit e1ac122, whose figures differ from those
above by 0.3 degrees and 10 MHz at most.

![vbp loop gain](doc/plots/vbp_loop_gain.png)

## Loop model

The event-driven model (`retime_tap/model.py`, described in `doc/model.rst`) takes every
parameter from block benches at the same corner: the line delay of each band against vctrl, the
pump's up and down currents against vctrl in each band, the PFD reset overlap, the sampler's
decision instant, vpre with its source resistance, both window trips, C_lf, the bias path
from vctrl to the line as a dead time and a pole, fitted to an rbias step bench, and the pump
share, the charge that a PFD pulse 30 ps longer adds to vctrl against the pump's DC current over
30 ps, with the part of it that returns over the next cycles and the PFD's width gain for small
errors. The pump is kicked at 3.2 GHz in the band the search keeps there and again at the input of
the lowest bandwidth, each at its band's lock point, and each band takes the nearest kick. Bench `model` measures them, scans the input from 2.4 to 3.2 GHz in 25 MHz steps with
the band the search keeps at each input, and runs dll_ctrl in Icarus around the model from
power-up to the lock flag. The following table gives its figures.

| figure (model) | tt | ss | ff | limit |
|---|---|---|---|---|
| pump share at the kick of the lowest input, late and early kick | 0.886, 0.821 | 0.825, 0.824 | 0.919, 0.873 | |
| lowest bandwidth over 2.4 to 3.2 GHz, MHz | 60.3 (2.5 GHz, band 3) | 52.5 (2.4 GHz, band 2) | 123.8 (3.2 GHz, band 3) | at least 40 (project row 48) |
| highest bandwidth over 2.4 to 3.2 GHz, MHz | 119.0 | 102.0 | 132.9 | at most 160 |
| lock time from power-up at 3.2 GHz, us | 0.407 | 0.407 | 0.228 | at most 2 |
| largest pump imbalance inside the window, % | 0.22 | 0.27 | 0.15 | at most 2 (stretch) |
| smallest lock margin inside the window, mV | 85.9 | 54.7 | 58.8 | at least 50 (project row) |
| CPU of the bench, s | 781 | 770 | 834 | |

With the preset at 0.48 vdd, the band 3 capacitors at 1.48 fF and the pump unit on in bands 0 to
2 at 10 fins, every lock point of the kept band lies at least 58.8 mV inside the window
(`doc/loop_dynamics.rst`, section 6). With the repaired pump and vbp loop and the 520 fF loop
capacitor the lowest bandwidth is 52.5 MHz and the highest 132.9 MHz (section 9), so both project
rows and the bandwidth limits are met at every corner, the highest with 17% to spare and the
lowest 9% over the project row. The lock time includes a start with the preset moved so that band 3 is two periods long,
which dll_ctrl rejects before it locks. At ff band 3 cannot be two periods long between the trips,
so that start is left out, and at ss and 2.4 GHz the moved preset, which stays moved for the
whole run, leaves no band that locks inside the window, so that run ends in no lock; it is printed
and is not the row's input.

The following plots were written by bench `model` into its run folders of the sign-off run and
copied here: the tuning curves at tt, the model's lock transient at tt from power-up with dll_ctrl
(the start at twice the period), and the bandwidth over the input range at each corner.

![Tuning curves, tt](doc/plots/model_tuning_tt.png)
![Lock transient, tt](doc/plots/model_lock_tt.png)
![Bandwidth, tt](doc/plots/model_bandwidth_tt.png)
![Bandwidth, ss](doc/plots/model_bandwidth_ss.png)
![Bandwidth, ff](doc/plots/model_bandwidth_ff.png)

## Use

The tests run the measurement library's unit tests and the whole sign-off run:

    make test

CI runs `bash .ci/run`, which installs the packages and calls `make test`. The sign-off run holds
benches `loop`, `bands`, `model`, `bias`, `taps` and `dnl` at every corner, bench `bandwidth` at
ss and benches `logic` and `decoder` once, and applies the three fault patches of `tests/faults`
to copies. In the clean-clone run of 8e09bdc the swapped band decode bits are caught by
band_overlap of bench `bands` (-40.9, -48.0 and -32.3% at tt, ss and ff), the halved pump mirror
ratio by bandwidth_slowest of bench `bandwidth` (25.5 MHz at ss, against 52.4 MHz without it) and
the two-period word by decoder_misreads of bench `decoder` (1144 misreads).

The following table gives the CPU of each bench in that run, in seconds, as printed by the bench
(`bench_cpu_s`), against the aims of the design review. The run shared the eight cores among its
benches.

| bench | tt | ss | ff | aim |
|---|---|---|---|---|
| loop | 1138 | 1037 | 1175 | 1100 |
| model | 781 | 770 | 834 | 600 |
| bands | 83 | 78 | 92 | 150 |
| bias | 39 | 31 | 105 | 100 |
| taps | 300 | 314 | 598 | 300 |
| dnl | 710 | 640 | 751 | 120 |
| logic (once) | 652 | | | 400 |
| bandwidth | | 287 | | 300 |
| decoder (once) | 1 | | | |
| fault band_bits (bands) | 82 | 79 | 72 | |
| fault pump_ratio (bandwidth) | | 249 | | 300 |
| fault two_period_word (decoder) | 2 | | | |

With the unit tests, the package installation and the netlists the whole run took 26.5 minutes
of wall time and 184.1 CPU-minutes (user 183.1, system 0.9), over the 180 that the design review
allows with every bench (pending list, `signoff_cpu`), and bench `duty` (3,479 to 4,083 CPU-s a
corner) is not in it. Bench `dnl` holds each code two periods on eight interpolator copies with
their tap samplers and comparators, and bench `taps` at ff spends about 300 s on a nominal trim
run whose first solver setting fails. Bench `model` spends about 350 s a corner on the line of
every band and 130 s on the sampler, and bench `logic` measures every block at tt for its cases,
so those benches stay over their aims. The earlier clean-clone run of 1d3f3c6, before benches
`taps` and `dnl`, took 20.1 minutes of wall time and 118.6 CPU-minutes.

The clean-clone run of 0828f8c, with the same circuits and decks and the same worst figure in each
row, ended in SIGNOFF OPEN on eight cores that ran the same decks at about half the speed: 61.9
minutes of wall time and 407.1 CPU-minutes (user 406.0, system 1.1), with these CPU figures, in
seconds, as printed by each bench:

| bench | tt | ss | ff |
|---|---|---|---|
| loop | 2382 | 2140 | 2538 |
| model | 1914 | 1832 | 1982 |
| bands | 176 | 166 | 202 |
| bias | 77 | 62 | 206 |
| taps | 575 | 649 | 1297 |
| dnl | 1489 | 1348 | 1626 |
| logic (once) | 1529 | | |
| bandwidth | | 680 | |
| decoder (once) | 3 | | |
| fault band_bits (bands) | 194 | 204 | 205 |
| fault pump_ratio (bandwidth) | | 661 | |
| fault two_period_word (decoder) | 2 | | |

Each bench's time-out in `signoff/retime_tap.toml` guards against a hang on such cores, not the
budget: in that run bench `loop` took up to 2,823 s of wall time and bench `dnl` up to 1,560 s
(design failures, section 3.11). On two such cores the whole run would take over 200 minutes.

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
| `benches/` | block benches, the loop, bands, model and logic benches |
| `retime_tap/` | measurement library, the event-driven loop model and the ngspice runner used by the benches |
| `signoff/` | configuration, the locked limits and the pending list |
| `rtl/` | dll_ctrl in SystemVerilog |
| `doc/` | design review table, failure log, loop dynamics, the model and the crossings, and the plots |
| `tests/` | unit tests, with their inputs in `tests/cases/` |
