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

The bands bench (``benches/bands/bands.py``) was run on the 20 nm line and bias of commit 19ed733
with the SIGNOFF variables set by hand and a header with temperature, supply and the passive
scales edited (runs ``m2_bands_<crossing>``). The following table gives the line delay at the
window ends, the smallest overlap, the best band's lock margin inside the window and the bench's
bandwidth estimate.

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
     - 234.5
     - 862.6
     - 71.7
     - 86.4 / 88.5
     - 47.1 / 63.5
   * - ss transistors, ff passives
     - 194.1
     - 496.4
     - 72.0
     - 69.6 / 114.5
     - 53.7 / 59.8
   * - ff at 125 C, 0.665 V
     - 168.3
     - 495.4
     - 75.0
     - 50.8 / 96.0
     - 87.7 / 75.1
   * - ff transistors, ss passives
     - 195.9
     - 922.7
     - 84.4
     - 165.3 / 142.1
     - 61.9 / 79.1

With ss transistors under ff passives the smallest overlap is now 72.0%, against 11.5% before
the 20 nm devices, because the wider inverter switches no longer cap a line half's current at the
window top (failure 1.7).

2. Window flags and preset
--------------------------

``make flags`` runs the flag bench at the three corners and the four crossings. Both trips lie
6.1 sigma or more outside the window in every case. The pump preset bench settles vctrl to 2 mV
within 8.3 to 17.4 ns at ss -40 C and ff 125 C (400 fF loop capacitor).

These flag and preset runs were made before the 20 nm devices and were not repeated.

3. Bias loops
-------------

Bench ``bias`` (``benches/rbias/loopgain.py``) breaks the vbp loop at the follower's gate and the
V-to-I loop at the pass devices' gates and measures both by double injection at seven points over
the window (runs ``m1_lg_tt`` and ``m2_bias_<corner>``, commit 19ed733). The following table gives
the worst figures over the window at the corners and the crossings.

.. list-table::
   :header-rows: 1
   :widths: 26 10 10 14 12 10 10

   * - Case
     - vbp margin, deg
     - vbp gain, dB
     - vbp unity gain, MHz
     - amp 1 unity gain at 0.20 V, MHz
     - amp 1 margin, deg
     - amp 1 tail at 0.20 V, mV
   * - tt
     - 93.4
     - 45.4
     - 487 to 630
     - 2122
     - 55.0
     - 65.5
   * - ss
     - 99.4
     - 34.4
     - 132 to 218
     - 1258
     - 64.9
     - 100.1
   * - ff
     - 79.4
     - 50.5
     - 845 to 1163
     - 3209
     - 47.9
     - 45.7
   * - ss at -40 C, 0.665 V
     - 87.8
     - 49.5
     - 828 to 1327
     - 1786
     - 47.8
     - 30.6
   * - ff at 125 C, 0.665 V
     - 83.9
     - 39.9
     - 241 to 354
     - 1820
     - 64.8
     - 125.1
   * - ss transistors, ff passives
     - 87.9
     - 32.3
     - 68 to 235
     - 1472
     - 68.0
     - 99.2
   * - ff transistors, ss passives
     - 73.4
     - 50.2
     - 995 to 1709
     - 2784
     - 42.7
     - 46.0

The vbp loop meets its 45 degrees and 30 dB everywhere. Two amp 1 figures miss the project rows
at crossings only: the tail keeps 30.6 mV against 40 at ss and -40 C, and the margin is 42.7
degrees against 45 with ff transistors under ss passives, both at the window ends. Its unity-gain
frequency stays above 1 GHz at 0.20 V in every case. Both stay listed under ``crossings``.

4. Closed loop
--------------

The loop bench (``benches/loop/loop.py``) was run from its preset on commit 19ed733 at two
crossings (runs ``m2_loop_ssT_ffP`` and ``m2_loop_ss_cold``).

* ss transistors under ff passives, 2.4 GHz: the loop locks in band 3 at vctrl 0.2707 V, 70.7 mV
  inside the window, with a static error of 1.32 ps, 0.024 ps of strobe jitter and a bandwidth of
  43.7 MHz fitted to the start (43.3 MHz from the step), inside 40 to 160 MHz. Before the 20 nm
  devices the same case locked at 206 MHz. The bench's step comparison was not read here.
* ss at -40 C and 0.665 V, 3.2 GHz: the bench stopped at the preset operating point of band 0
  ("Transient op failed, timestep too small"), as before. The same deck solves when ngspice skips
  gmin stepping and goes to source stepping at once (``gminsteps=0``), so the start of the bench
  fails, not the circuit. The loop itself has not yet run there.

