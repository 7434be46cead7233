.. ------------------------------------------------------------------------------
.. crossings.rst  block benches at the crossings of the corner ranges
.. ------------------------------------------------------------------------------

Crossings
=========

The corners of the configuration move process, supply, temperature and passives together. The
runs below take one of them against the others, once, outside CI. All figures are from the
schematic.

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
on the 20 nm devices (failure 9.6). The pump preset bench was not rerun at the crossings on the
20 nm devices; before them it settled vctrl to 2 mV within 8.3 to 17.4 ns at ss -40 C and
ff 125 C.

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

The loop bench (``benches/loop/loop.py``) was run from its preset at two crossings on commit
b52a4f2, with the 450 fF loop capacitor and the model's pump share (own-folder runs
``n6_loop_ssT_ffP_2g4`` and ``n6_loop_ss_cold_3g2``, one ngspice thread each). The following table
gives their figures; the bandwidth rows are 40 to 160 MHz. The same runs on commit cca1472, with
600 fF, gave 43.2 and 88.5 MHz from the start.

.. list-table::
   :header-rows: 1
   :widths: 40 30 30

   * - Figure
     - ss transistors, ff passives, 2.4 GHz
     - ss at -40 C and 0.665 V, 3.2 GHz
   * - solver setting of the preset operating point
     - 100 Mohm shunt, gmin stepping (the first)
     - band 3: 1 Gohm, source stepping; band 0: 1 Gohm, gmin stepping
   * - band kept at vpre, vpre, V
     - 3, 0.3205
     - 0, 0.3195
   * - start error, ps
     - -26.4
     - -18.7
   * - locked, final vctrl, V
     - 1, 0.2851 (85.1 mV inside the window)
     - 1, 0.2895 (89.5 mV inside the window)
   * - drift of the last 32 cycles, ps a cycle
     - 0.00004
     - 0.00009
   * - static phase error, ps
     - 1.28
     - 0.61
   * - strobe deterministic jitter, ps peak to peak
     - 0.009
     - 0.008
   * - bandwidth fitted to the start, MHz
     - 61.4
     - 136.3
   * - bandwidth of the step response, transistors / model, MHz
     - 56.3 / 61.0
     - 121.9 / 105.6
   * - power, mW
     - 0.83
     - 0.99
   * - CPU of the bench, s
     - 2304
     - 2853

With ss transistors under ff passives the 2.4 GHz loop locks at 61.4 MHz, against 206 MHz before
the 20 nm devices (finding 35), 53% over the lower limit. At ss and -40 C the bench starts: the
preset operating point that no single solver setting found (failure 2.11) is found in band 3
with the second setting and in band 0 with the third, and the closed loop locks at 3.2 GHz in
band 0 at 136.3 MHz, 15% under the upper limit. The failure was the bench's, not the circuit's.
The loop at both inputs at every crossing is still to be run (pending list, ``crossings``).
