.. ------------------------------------------------------------------------------
.. crossings.rst  block benches at the crossings of the corner ranges
.. ------------------------------------------------------------------------------

Crossings
=========

The corners of the configuration move process, supply, temperature and passives together. The
runs below take one of them against the others, once, outside CI. All figures are from the
schematic.

``make crossings`` (with ``-k`` to go on past a failed run) runs the closed loop at 2.4 and
3.2 GHz and the block decks of section 5 at each crossing. Each crossing is a corner of the
configuration with one or two conditions moved by ``signoff sim --at``, as the following table
gives. The loop runs keep their signoff folders and printed figures in ``build/crossings``.

.. list-table::
   :header-rows: 1
   :widths: 30 12 34 24

   * - Crossing
     - corner
     - options of signoff sim
     - vdd, temperature, R and C
   * - ss at -40 C (``ss_cold``)
     - ss
     - ``--at temp=-40``
     - 0.665 V, -40 C, 1.2
   * - ff at 125 C and 0.665 V (``ff_hot``)
     - ff
     - ``--at temp=125 --at vdd=0.665``
     - 0.665 V, 125 C, 0.8
   * - ss transistors, ff passives (``ss_fast_rc``)
     - ss
     - ``--at res_scale=0.8 --at cap_scale=0.8``
     - 0.665 V, 125 C, 0.8
   * - ff transistors, ss passives (``ff_slow_rc``)
     - ff
     - ``--at res_scale=1.2 --at cap_scale=1.2``
     - 0.735 V, -40 C, 1.2

1. Line and bias
----------------

The bands bench (``benches/bands/bands.py``) was run on the circuit of commit cca1472 (band 3
capacitors at 1.48 fF, the band 0 to 2 pump unit at 10 fins) with the SIGNOFF variables set by
hand and a header with temperature, supply and the passive scales edited (own-folder runs
``m4_bands_<crossing>``, 221 to 310 CPU-seconds each). The following table gives the line delay
at the window ends, the smallest overlap, the best band's lock margin inside the window and the
bench's bandwidth estimate.

.. list-table::
   :header-rows: 1
   :widths: 30 14 14 14 16 16

   * - Crossing
     - band 0 at top, ps
     - band 3 at bottom, ps
     - smallest overlap, %
     - lock margin 2.4 / 3.2 GHz, mV
     - bandwidth estimate 2.4 / 3.2 GHz, MHz
   * - ss at -40 C, 0.665 V
     - 234.9
     - 895.6
     - 58.2
     - 85.7 / 89.4
     - 50.7 / 75.2
   * - ss transistors, ff passives
     - 194.3
     - 512.4
     - 54.0
     - 84.5 / 115.2
     - 53.8 / 75.2
   * - ff at 125 C, 0.665 V
     - 168.6
     - 511.2
     - 71.4
     - 59.9 / 81.9
     - 88.7 / 75.0
   * - ff transistors, ss passives
     - 196.2
     - 972.1
     - 76.1
     - 164.8 / 141.5
     - 66.8 / 89.5

With ss transistors under ff passives the smallest overlap is 54.0% (bands 2 and 3), against
11.5% before the 20 nm devices, because the wider inverter switches no longer cap a line half's
current at the window top (failure 1.7); the larger band 3 capacitors took it down from 72.0% in
the run of commit 19ed733.

2. Window flags and preset
--------------------------

``make flags`` runs the flag bench at the three corners and the four crossings; it was run on
commit cca1472 into the own folder ``m3_flags3`` (88 CPU-seconds for all seven). The following
table gives the trips, the nearest trip's distance outside the window in offset sigma and the
preset level against 0.48 vdd.

.. list-table::
   :header-rows: 1
   :widths: 30 14 14 14 14 14

   * - Case
     - vlo trip, V
     - vhi trip, V
     - vlo outside, sigma
     - vhi outside, sigma
     - vpre error, mV
   * - tt
     - 0.1527
     - 0.5453
     - 6.8
     - 8.9
     - 1.2
   * - ss
     - 0.1364
     - 0.5164
     - 8.8
     - 10.2
     - 1.9
   * - ff
     - 0.1608
     - 0.5732
     - 5.7
     - 7.4
     - 1.2
   * - ss at -40 C, 0.665 V
     - 0.1453
     - 0.5185
     - 7.7
     - 11.0
     - 0.3
   * - ff at 125 C, 0.665 V
     - 0.1407
     - 0.5162
     - 8.6
     - 9.6
     - 2.9
   * - ss transistors, ff passives
     - 0.1365
     - 0.5164
     - 8.7
     - 10.2
     - 1.9
   * - ff transistors, ss passives
     - 0.1608
     - 0.5732
     - 5.7
     - 7.4
     - 1.2

Both trips lie 5.7 sigma or more outside the window in every case (the architecture asks for 3).
The bench needed a 1 Gohm shunt on every node to find an operating point at ff and at ss -40 C
on the 20 nm devices (failure 9.6). The pump preset deck at the crossings on the 20 nm devices
is in section 5.

3. Bias loops
-------------

Bench ``bias`` (``benches/rbias/loopgain.py``) breaks the vbp loop at the follower's gate and the
V-to-I loop (amp 1) and the fixed-current loop (amp 2) at their pass devices' gates, and measures
each by double injection. The vbp loop and amp 1 are measured at seven points over the window.
Amp 2 is measured at the window ends only, because vctrl does not reach its loop. The corners were
run with ``signoff sim`` and the crossings with the SIGNOFF variables and the header set by hand as
in section 1 (own-folder runs ``p1_<crossing>``), both on commit e1ac122. ngspice finds the
configuration's ``.spiceinit``, which loads the FinFET model, only through HOME in such a run.

The following table gives the worst figures of the vbp loop and amp 2 over the window and the
CPU of each run. The project rows ask for 480 MHz, 45 degrees and 30 dB.

.. list-table::
   :header-rows: 1
   :widths: 26 16 10 10 10 10 10

   * - Case
     - vbp unity gain, MHz
     - vbp margin, deg
     - vbp gain, dB
     - amp 2 margin, deg
     - amp 2 gain, dB
     - CPU, s
   * - tt
     - 1212 to 1978
     - 61.1
     - 45.2
     - 75.2
     - 46.5
     - 49.3
   * - ss
     - 740 to 1134
     - 73.5
     - 32.8
     - 81.4
     - 42.5
     - 27.6
   * - ff
     - 1539 to 2516
     - 58.5
     - 51.4
     - 67.6
     - 48.5
     - 91.1
   * - ss at -40 C, 0.665 V
     - 1852 to 3049
     - 46.7
     - 49.6
     - 74.2
     - 49.4
     - 222.7
   * - ff at 125 C, 0.665 V
     - 718 to 1010
     - 71.9
     - 39.2
     - 79.1
     - 41.5
     - 24.3
   * - ss transistors, ff passives
     - 554 to 787
     - 80.2
     - 32.7
     - 82.5
     - 40.7
     - 27.0
   * - ff transistors, ss passives
     - 1728 to 2904
     - 48.2
     - 50.7
     - 64.9
     - 49.9
     - 105.3

The vbp loop meets its three rows in every case. Its unity-gain frequency is lowest with ss
transistors under ff passives (554 MHz at the window top), and its margin is lowest at ss and
-40 C (46.7 degrees at the window top, where the unity-gain frequency is 3.0 GHz). With the
earlier compensation (an ideal 400 fF capacitor behind 0.7 kohm on vg), the runs of commits
c0aeb02 and cca1472 gave 132 to 218 MHz at ss and 68 to 234 MHz with ss transistors under ff
passives. At ss and -40 C one amp 1 point found its operating point only with gmin stepping, and
the failed first attempt accounts for most of that run's CPU.

The following table gives the figures of amp 1, which did not change with the vbp loop.

.. list-table::
   :header-rows: 1
   :widths: 34 22 22 22

   * - Case
     - unity gain at 0.20 V, MHz
     - margin, deg
     - tail at 0.20 V, mV
   * - tt
     - 2122
     - 54.9
     - 65.5
   * - ss
     - 1259
     - 64.9
     - 100.1
   * - ff
     - 3209
     - 47.9
     - 45.7
   * - ss at -40 C, 0.665 V
     - 1787
     - 47.8
     - 30.6
   * - ff at 125 C, 0.665 V
     - 1820
     - 64.7
     - 125.1
   * - ss transistors, ff passives
     - 1473
     - 68.0
     - 99.2
   * - ff transistors, ss passives
     - 2784
     - 42.7
     - 46.0

Two amp 1 figures miss the project rows at crossings only: the tail keeps 30.6 mV against 40 at
ss and -40 C, and the margin is 42.7 degrees against 45 with ff transistors under ss passives,
both at the window ends. Its unity-gain frequency stays above 1 GHz at 0.20 V in every case. Both
stay listed under ``crossings``.

4. Closed loop
--------------

``make crossings`` runs the loop bench (``benches/loop/loop.py``) from its preset at 2.4 and
3.2 GHz at each crossing, with the 520 fF loop capacitor and one ngspice thread a run. At 2.4 GHz
the step comes at cycle 100 (``LOOP_STEP_CYCLE``). The runs at ss and -40 C, 3.2 GHz, and with ff
transistors under ss passives at both inputs were made on commit 0f709a9, the one at ff, 125 C
and 0.665 V, 2.4 GHz on commit e1ff27f, and the other four on commit 9fc0523. The bench of e1ff27f
differs from that of 0f709a9 only where the kept band's preset operating point fails, which it
did not in that run. The following table gives their figures. The bandwidth from the start and
that of the step response must lie within 40 to 160 MHz.

.. list-table::
   :header-rows: 1
   :widths: 24 10 9 12 9 18 9 9

   * - Run
     - band, vpre (V)
     - start error, ps
     - locked, final vctrl (V)
     - static error, ps
     - bandwidth from the start / step / model step, MHz
     - step error, %
     - CPU, s
   * - ss at -40 C, 3.2 GHz
     - 0, 0.3186
     - -18.2
     - 1, 0.2898
     - 0.62
     - 107.2 / 122.5 / 116.5
     - 12.6
     - 1731
   * - ss at -40 C, 2.4 GHz
     - 2, 0.3186
     - 52.3
     - 1, 0.3792
     - 0.51
     - 76.0 / 68.2 / 66.9
     - 18.3
     - 1372
   * - ff at 125 C, 0.665 V, 3.2 GHz
     - 3, 0.3215
     - 40.4
     - 1, 0.3880
     - 2.53
     - 92.9 / 74.9 / 87.5
     - 16.9
     - 855
   * - ff at 125 C, 0.665 V, 2.4 GHz
     - 3, 0.3215
     - -62.7
     - 1, 0.2611
     - 2.39
     - 104.3 / 135.4 / 121.0
     - 13.7
     - 1326
   * - ss transistors, ff passives, 3.2 GHz
     - 2, 0.3205
     - -2.8
     - 1, 0.3174
     - 1.29
     - 100.7 / 100.1 / 112.9
     - 12.8
     - 893
   * - ss transistors, ff passives, 2.4 GHz
     - 3, 0.3205
     - -26.5
     - 1, 0.2855
     - 1.76
     - 66.5 / 76.4 / 75.4
     - 9.4
     - 1217
   * - ff transistors, ss passives, 3.2 GHz
     - 1, 0.3530
     - 30.1
     - 1, 0.3936
     - 0.41
     - 151.6 / 132.5 / 125.5
     - 19.2
     - 1230
   * - ff transistors, ss passives, 2.4 GHz
     - 2, 0.3530
     - 18.2
     - 1, 0.3702
     - 0.22
     - 118.6 / 113.0 / 100.2
     - 24.7
     - 1415

Every run is locked, and every bandwidth lies within 40 to 160 MHz (66.5 to 151.6 MHz). With ss
transistors under ff passives the 2.4 GHz loop locks in band 3 at 66.5 MHz from the start and
76.4 MHz on the step, against 206 MHz on the circuit before the 20 nm devices (finding 35). The
highest figure is 151.6 MHz, from the start with ff transistors under ss passives at 3.2 GHz in
band 1, 8.4 MHz under the limit. Every run meets the static phase error, jitter and power rows.

With ff transistors at 125 C and 0.665 V the static error is the largest of these runs at both
inputs (2.53 ps at 3.2 GHz and 2.39 ps at 2.4 GHz, against 4). At 3.2 GHz the loop starts
40.4 ps long and still drifts by -0.0037 ps a cycle over the 32 cycles before the step (0.14 ps
peak to peak). At 2.4 GHz it starts 62.7 ps short in band 3 and locks 60 mV under vpre, with a
drift of 0.000004 ps a cycle.

4.1 Start at ss and -40 C, 3.2 GHz
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

At ss and -40 C, 3.2 GHz, the search keeps band 0 at vpre (294.6 ps against the 312.5 ps
period). The preset operating point of band 3 solves with the first solver setting, but that of
band 0 fails with all three (singular matrix at internal nodes of the tap sampler's load devices
and of the interpolator slices, then the timestep lost at node ck_in in the transient operating
point). A single deck that seeded band 0 from the band 3 node voltages with ``.nodeset`` met the
same singular nodes.

Where the kept band's operating point fails with every setting, the bench now starts as the
search does. The closed loop starts from the preset operating point of band 3, the band the search
begins with, and the band bits step to the kept band at 0.6 periods under preset, in the same
transient. Preset is then held 12 cycles longer than in a start from the kept band's own operating
point, so it falls at 16.1 periods and arm rises half a period later. No other run of the table
uses this start, and a start whose band solves is unchanged, so the corner figures of bench loop
do not move. The bench prints the line's phase error under preset after the band step, so the
settling can be judged.

In this run the three failed attempts took about 760 CPU-seconds of the 1731. Under preset the
phase error moved from -18.32 to -18.11 ps over the 13 cycles after the band step, by -0.004 ps in
the last held cycle, and the loop locked from -18.2 ps at 107.2 MHz. The kept band's own block
decks (the bias step and the pump kick of band 0) found their operating points in the same run.
With ff transistors under ss passives at 3.2 GHz the band 1 operating point solved with the second
setting, so that run started from its own band.

4.2 Model step error with ff transistors under ss passives
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

With ff transistors under ss passives at 2.4 GHz the model's step error is 24.7% against the 20%
of the agreement row, so the model misses that row at this crossing while the transistor loop
meets its own rows. The run on commit 0f709a9 gives the figures of the run on commit 9fc0523 to
the last digit. The step part (24.7%) is the larger, and the bandwidth part is 11.3%.

The step part comes from the step cycle alone. The following table gives the first three cycles
of each record from ``responses.json``, less its own lock. In the step cycle fb was launched by
the last early ref edge, so no pump pulse has acted yet, and the transistor record still comes
1.20 ps late against the 4.87 ps of its peak. The model has no term for this lateness (failure
11.9), and the next largest difference is 0.56 ps.

.. list-table::
   :header-rows: 1
   :widths: 40 20 20 20

   * - Record, ps from its lock
     - step cycle
     - cycle 1
     - cycle 2
   * - transistors
     - 1.20
     - 3.80
     - 4.87
   * - model
     - 0.00
     - 3.40
     - 5.44

In bench loop of the clean-clone sign-off run of commit b23ae2d the same lateness is 0.51 ps at
tt, 0.33 ps at ss and 0.79 ps at ff, at 3.2 GHz, where it sets the whole step part (13.3, 9.2 and
17.4%). With ff transistors under ss passives it is 0.87 ps at
3.2 GHz (19.2%) and 1.20 ps at 2.4 GHz, where the smaller peak of the slower loop makes it the
larger share. A one-off open-loop deck at this crossing (``open_loop_deck`` of ``retime_tap/line.py`` in
band 2 with vctrl held at 0.3702 V, its clock a PWL whose edges from cycle 10 on come 30 ps late,
27 CPU-seconds) gives the fb edge of the step cycle 1.19 ps late, the next 0.42 ps late and the
one after it 0.31 ps early against the cycles before. The term therefore lies in the line and not
in the pump or the PFD.

The model would need a term for this lateness, fitted from such a line deck at the lock point of
the kept band, which adds the extra delays to the fb edges in flight when a ref edge moves. Added
to the model's record, the three delays above take the step part to 6.0%, which leaves the
bandwidth part (13.5%) as the step error. The term is not built, so the model's step error at this
crossing stays open.

5. Block decks
--------------

The shortest deck of each block was run once at the crossings with ``benches/run_deck.sh``
(target ``crossing-blocks``, logs in ``build/crossings/blocks``) on commit 9fc0523. Each deck
is the block's corner deck (``benches/<block>/<deck>_core.sp``) under a header of the crossing
(``<deck>_<crossing>.sp``), driven through the same source impedances and loads as at the
corners. The CPU is that of ngspice alone.

The following table gives the PFD pulse widths at 3.2 GHz (``pulses``).

.. list-table::
   :header-rows: 1
   :widths: 28 16 18 14 12 12

   * - Crossing
     - up / down width at zero lag, ps
     - width difference at 10 ps lag / lead, ps
     - width difference at 100 ps lag, ps
     - ref to up delay, ps
     - CPU, s
   * - ss at -40 C
     - 53.2 / 53.2
     - 10.81 / 10.76
     - 101.4
     - 81.9
     - 18
   * - ff at 125 C, 0.665 V
     - 41.1 / 41.1
     - 10.77 / 10.79
     - 101.1
     - 58.9
     - 17
   * - ss transistors, ff passives
     - 57.5 / 57.5
     - 10.88 / 10.86
     - 102.5
     - 82.7
     - 23
   * - ff transistors, ss passives
     - 33.9 / 33.9
     - 10.68 / 10.75
     - 100.9
     - 51.4
     - 19

The following table gives the pump's DC currents over the window (``dc``).

.. list-table::
   :header-rows: 1
   :widths: 28 14 16 16 14 12

   * - Crossing
     - worst imbalance in the window, %
     - gain droop at 0.20 V / window top, %
     - up cascode gm/gds at 0.20 V / window top
     - icp at 0.20 V / window top, uA
     - CPU, s
   * - ss at -40 C
     - 0.14
     - 2.6 / 0.3
     - 40.6 / 19.8
     - 22.5 / 48.2
     - 16
   * - ff at 125 C, 0.665 V
     - 0.32
     - 7.9 / -1.4
     - 27.3 / 6.3
     - 35.3 / 69.7
     - 8
   * - ss transistors, ff passives
     - 0.47
     - 12.2 / -3.9
     - 33.5 / 4.6
     - 33.4 / 51.3
     - 10
   * - ff transistors, ss passives
     - 0.06
     - 1.3 / -0.1
     - 30.1 / 21.5
     - 23.8 / 61.5
     - 40

The following table gives the preset settling through vwin, rbias, the pump and the loop
capacitor, and the leakage on vctrl with preset low (``preset``). The settling limit is 50 ns.

.. list-table::
   :header-rows: 1
   :widths: 28 18 12 12 18 12

   * - Crossing
     - settling to 2 mV from 0 V / at power-up, ns
     - vctrl less 0.48 vdd, mV
     - step at release, mV
     - vctrl leakage at 0.20 V / window top, nA
     - CPU, s
   * - ss at -40 C
     - 28.8 / 29.3
     - 0.37
     - 0.071
     - 0.10 / 0.25
     - about 370
   * - ff at 125 C, 0.665 V
     - 11.8 / 9.7
     - 2.98
     - 0.151
     - 2.46 / -16.08
     - about 310
   * - ss transistors, ff passives
     - 16.8 / 15.1
     - 2.01
     - 0.128
     - 1.78 / -13.68
     - 365
   * - ff transistors, ss passives
     - 14.1 / 13.5
     - 1.25
     - 0.094
     - 0.10 / 0.34
     - 408

At ss and -40 C the preset deck finds no operating point as it stands (singular matrix in
rbias, then gmin and source stepping fail, 35 CPU-seconds). Its crossing header adds a 10 Gohm
shunt on every node, which solves it and adds at most 0.07 nA to the leakage figures. With ff
transistors under ss passives, also at -40 C, the deck failed in the same way (gmin and source
stepping fail, then the timestep is lost at node xdrv_up.in, 41 CPU-seconds). Its header now
adds the same shunt, and the deck solves with it on commit d214dbc. There the shunt on vctrl
carries 0.02 nA at 0.20 V and 0.05 nA at the window top. The two preset CPU figures marked about
are from the process's time while it held its ngspice slot.

The following table gives the clock buffer (``ckbuf``), the divide-by-eight at every start word
(``div8``) and the chain of clock buffer, divider and tap samplers with ideally spaced taps and
fb shifted by -20 to 20 ps (``chain``).

.. list-table::
   :header-rows: 1
   :widths: 22 9 11 11 9 14 14 12

   * - Crossing
     - ck_line delay, ps
     - ck_div skew rise / fall, ps
     - ck_line shift from a divider kick, ps
     - ckbuf runs failed
     - div8 runs failed, duty %
     - chain runs failed, sampling lag ps
     - CPU ckbuf / div8 / chain, s
   * - ss at -40 C
     - 26.5
     - 0.48 / 0.66
     - 0.001
     - 0
     - 0 of 10, 49.2 to 49.4
     - 0 of 6, 17.6 to 17.7
     - 14 / 116 / 379
   * - ff at 125 C, 0.665 V
     - 18.4
     - 0.36 / 0.02
     - 0.000
     - 0
     - 0 of 10, 49.5 to 49.6
     - 0 of 6, 14.0 to 14.2
     - 14 / 101 / 381
   * - ss transistors, ff passives
     - 25.0
     - 0.60 / 0.21
     - 0.000
     - 0
     - 0 of 10, 49.2 to 49.4
     - 0 of 6, 19.0 to 19.4
     - 16 / 110 / 428
   * - ff transistors, ss passives
     - 17.6
     - 0.15 / 0.38
     - 0.000
     - 0
     - 0 of 10, 49.6 to 49.7
     - 0 of 6, 11.7 to 11.9
     - 16 / 112 / 435

The following table gives the interpolator and strobe at code 16 and 3.2 GHz, driven by ideal
phases through the placeholder tap buffers (``pi``).

.. list-table::
   :header-rows: 1
   :widths: 30 16 18 18 12

   * - Crossing
     - strobe duty, %
     - strobe period less T, ps
     - tap 0 to strobe, ps
     - CPU, s
   * - ss at -40 C
     - 50.19
     - -0.000
     - 267.56
     - 8
   * - ff at 125 C, 0.665 V
     - 49.65
     - -0.000
     - 224.84
     - 7
   * - ss transistors, ff passives
     - 50.01
     - 0.000
     - 265.54
     - 7
   * - ff transistors, ss passives
     - 50.04
     - -0.000
     - 206.98
     - 8

Every deck works at its crossing. The PFD gives 10.7 to 10.9 ps
of width difference for a 10 ps lag or lead at every crossing, with equal up and down widths at
zero lag. The pump's worst imbalance over the window is under 0.5%. Its gain droop at 0.20 V is
largest with ss transistors under ff passives (12.2%), inside the 15% that the architecture
allows at the window ends, and there the up cascode's gm/gds falls to 4.6 at the window top. At
ff, 125 C and 0.665 V the leakage on vctrl with preset low is -16.1 nA at the window top, which
the loop corrects with about 0.02 ps of static error. The divider keeps its ratio of 8 from
every start word, the samplers read the right word at every fb shift, and the strobe keeps 49.6
to 50.2% duty at code 16.
