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
(schematic) at each corner. The clean-clone sign-off run of commit b23ae2d gave the same
figures, in 729, 737 and 741 CPU-s.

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

2. Strobe duty
--------------

2.1 Circuit and sweep
~~~~~~~~~~~~~~~~~~~~~

Bench ``duty`` runs the circuit of section 1.1 with the code bits driven through 1 kohm, as the
loop bench drives them. Every FinFET of the line, its buffers, the pi and the strobe carries its
own offset. Each seed is trimmed as in section 1.2, and the same ngspice run goes on at the trim
(from the operating point, with the control section's own interpolation, which must agree with
the bench's within 10 uV) through the 16 codes 8k and 8k+4 in rising order.

The strobe rises about half a period after tap0 at code 0, and four codes move it by T/16. A
code change moves the rising edge only where it comes more than about 0.7 T ahead of it. At a
third of a period ahead the edge still stands at the old code, and the duty reads 56 to 57.5% on
the nominal line at tt. Each code is therefore held for 33/16 of a period, changed 4/3 of a
period before the rising edge of the pulse read, and read at its second pulse, which must start
at least 7/6 of a period after the change. The first pulse read is that of the fifth clock
cycle, after the line has settled. The duty is the high time at vdd/2 over the period.

The trim is interpolated over brackets up to 60 mV wide, so fb - tap0 can lie up to about
1.2 ps from the period over the sweep. Half of that error falls between taps k and k+4, so the
bench fails where it exceeds 1.5 ps, which would move the duty by 0.24%.

2.2 Results
~~~~~~~~~~~

The following table gives the figures of ``signoff sim signoff/retime_tap.toml duty --corner X``
(schematic). The tt figures come from the waveforms of a run whose check on fb - tap0 stood at
0.3 ps and stopped it at seed 1 (0.94 ps), read with the bench's own functions after all 20
seeds had run. At ff the nominal run found no operating point for its run at the trim with the
first two solver settings, and it was stopped during the third, so ff has no figures.

.. list-table::
   :header-rows: 1
   :widths: 40 20 20 20

   * - Figure
     - tt
     - ss
     - ff
   * - Nominal duty over the 16 codes
     - 49.75 to 50.04%
     - 49.67 to 50.36%
     - not run
   * - Lowest duty, 20 seeds (duty_min_pct), seed and code
     - 47.92%, seed 4, code 24
     - 47.20%, seed 4, code 24
     - not run
   * - Highest duty, 20 seeds (duty_max_pct), seed and code
     - 51.97%, seed 19, code 48
     - 53.46%, seed 19, code 48
     - not run
   * - Largest fb - tap0 error over a sweep
     - 1.15 ps
     - 1.46 ps
     - not run
   * - CPU
     - about 2,900 s (from its wall time)
     - 3,140 s
     - not run

The duty spreads by 0.81% at tt and 1.20% at ss (one sigma over seeds and codes). About 0.57%
(tt) and 0.85% (ss) of it is common to all codes of a seed, and as much again moves with the
code. Over the eight k the spans tap k to tap k+4 average exactly T/2 on a trimmed line, so the
common part comes from the strobe and the devices that every code of a slice shares. The part
that moves with the code comes from the line between taps k and k+4 and the slices' tap inputs.
At ss the highest duty (53.46%) lies 0.54% inside the limit, under half a sigma of the ss
spread.
