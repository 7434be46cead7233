.. ------------------------------------------------------------------------------
.. matching.rst  tap spacing and strobe duty under mismatch
.. ------------------------------------------------------------------------------

Matching
========

The eight taps and the strobe are judged on the transistor line with the real loads of its
outputs, under a threshold offset on every FinFET of 15 mV over the root of its fin count, drawn
by ngspice for each device of each instance from the fixed seeds 1 to 20. For each seed vctrl is
trimmed so that fb lies exactly one period after tap0 at 3.2 GHz, since that is where the loop
holds the line. Both benches share one deck and one trim (``retime_tap/matching.py``).

1. Tap spacing
--------------

1.1 Circuit
~~~~~~~~~~~

The clock enters ckbuf from a source of 200 ohm with 20 ps edges at 3.2 GHz. banddec and rbias
(with ibias from a 10 uA source) bias the line (``spice/dline.sp``), which holds its own tap
buffers. Each output carries the load it has on the top level, listed in the following table,
and every route capacitor of the top level (``Cw_*``) is placed on its net. vctrl comes from a
source through 100 ohm on the loop capacitor, and the pump stays on icp as rbias's load.

.. list-table::
   :header-rows: 1
   :widths: 20 80

   * - Net
     - Load
   * - tap0 to tap7
     - pi (two pislice leaves) at code 16, whose outputs drive the strobe with 20 fF on dqs_out
   * - ref, tap1 to tap7, fb
     - tapsamp, clocked by div8 from ckbuf's divider output (5 fF on clk_div)
   * - ref, fb
     - the PFD, whose outputs drive the pump's inputs

The PFD is held disarmed, so the pump's switches idle and vctrl stays at its source. Its inputs
load ref and fb as in lock. The band is the one the product's search keeps at vpre on the nominal
circuit, from band 3 down, by the rule of the model (``kept_band``). vpre is read from an
operating point of rbias, vwin and the pump with preset held.

1.2 Trim and reading
~~~~~~~~~~~~~~~~~~~~

From the operating point the line needs two cycles to settle. At tt the first rising edge gives
fb - tap0 10 ps long, and the second moves single spacings by up to 0.45 ps, where the third
lies within 0.02 ps of the fifth. Each run therefore reads the third rising edge of tap0 and the
edge of each next tap after it, at vdd/2, with a time step of at most 2.5 ps (spacings within
0.03 ps of a 1 ps step).

Each seed is trimmed in one ngspice run of two transients. The first runs at the nominal trim.
The second runs past the trim that the first predicts with the nominal slope of fb - tap0 against
vctrl, by 15% of the move and at least 2 ps of fb - tap0, so the two bracket the period. Every
edge is then interpolated linearly to the vctrl where fb - tap0 is one period. A seed whose two
points miss the period is run again from its own estimate. The spacing error is the largest
magnitude of each spacing (tap0 to tap1 ... tap7 to fb) less T/8.

Two runs check the interpolation at every corner. The nominal run goes on to a third transient
at its own trim, and the worst seed is run again at its trim. Each must give spacings within
0.1 ps of the interpolated ones, or the bench fails.

1.3 Results
~~~~~~~~~~~

The following table gives the figures of ``signoff sim signoff/retime_tap.toml taps --corner X``
(schematic) at each corner.

.. list-table::
   :header-rows: 1
   :widths: 40 20 20 20

   * - Figure
     - tt
     - ss
     - ff
   * - Band kept at vpre (vpre)
     - 2 (0.3372 V)
     - 0 (0.3211 V)
     - 3 (0.3540 V)
   * - Nominal trim
     - 0.3952 V
     - 0.3182 V
     - 0.3665 V
   * - Nominal spacing error
     - 1.018 ps
     - 1.172 ps
     - 1.016 ps
   * - Worst spacing error, 20 seeds (spacing_error_ps)
     - 3.090 ps
     - 3.518 ps
     - 3.197 ps
   * - Worst seed and spacing
     - 16, tap7 to fb
     - 16, tap7 to fb
     - 19, tap1 to tap2
   * - RMS spacing error over the seeds
     - 1.07 ps
     - 1.16 ps
     - 1.15 ps
   * - Trims, lowest to highest (sigma)
     - 0.3710 to 0.4492 V (23.3 mV)
     - 0.2988 to 0.3632 V (18.0 mV)
     - 0.3390 to 0.4258 V (26.1 mV)
   * - Nominal run at its trim against interpolation
     - 0.043 ps
     - 0.030 ps
     - 0.020 ps
   * - Worst seed run at its trim against interpolation
     - 0.078 ps
     - 0.048 ps
     - 0.039 ps
   * - CPU (bench_cpu_s)
     - 603 s
     - 612 s
     - 613 s

The row tap_spacing (at most 5 ps) is met at every corner with at least 1.48 ps to spare. The
nominal line alone is about 1 ps off at tap7 to fb, where fb is shorter than T/8 at every
corner, because fb and tap7 carry different loads (the PFD against the pi). The seeds add about
1.1 ps rms to each spacing. The mean trim of the seeds lies 8 to 12 mV above the nominal trim,
so mismatch slows the line on average, and no seed trims outside the control window.

The bench takes about 610 CPU-seconds a corner on an idle machine, twice the 300 allowed in CI.
Two transients of 3.5 periods for each of 20 seeds take 480 to 510 s of it, and the third edge
cannot be read earlier without an error of up to 0.45 ps. In a trial at tt the nominal line was
started from a snapshot of every node taken in its settled state, and its first edge lay within
0.001 ps of the fifth, so such a run needs about 1.4 periods in place of 3.5. Each seed would
need a snapshot near its own trim, and the trims spread over 60 to 90 mV, so this is not built.
