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
lies within 0.02 ps of the fifth. Edges are read at vdd/2 as the rising edge of tap0 and the
edge of each next tap after it, with a time step of at most 2.5 ps (spacings within 0.03 ps of a
1 ps step). The spacing error is the largest magnitude of each spacing (tap0 to tap1 ... tap7 to
fb) less T/8.

The nominal line is trimmed in one ngspice run of three transients from the operating point,
read at the third edge. The first two bracket the period, every edge is interpolated linearly
to the vctrl where fb - tap0 is one period, and the third runs at that trim and must give
spacings within 0.1 ps of the interpolated ones. The third runs on to a whole number of
periods, where every node voltage is written as the line state.

Each seed is then run once at the nominal trim, from the line state. Every node but those of
the bias network, the control input and the sources is held at its state value while the
operating point is solved, so the seed's own bias and offsets are found and the edges in flight
start where the nominal line left them. At tt seed 16 read from the state lay within 0.15 ps of
its settled spacings at the first edge and within 0.03 ps at the second, where a start from the
operating point was 0.23 ps off at the second edge. The first edge is read, and each edge is
moved along the nominal slope of that edge against vctrl to the vctrl where fb - tap0 is one
period.

Such an estimate is off where the seed's slopes differ from the nominal ones. At tt it was off
by up to 2.7% of the seed's fb - tap0 offset from the period (seed 7, 28 ps off, 0.75 ps). Each
estimate is therefore given a margin of 6% of that offset plus 0.2 ps. The seeds whose estimate
plus margin reaches highest are run again at their estimated trims, three at a time, read at
the second edge, until no seed left out can reach the largest error found in those runs. Each
such run is moved to the period along the line through it and the seed's first run, must lie
within 5 ps of the period before that move, and must agree with the seed's estimate within its
margin, or the bench fails. The largest spacing error therefore always comes from a run at the
seed's own trim.

1.3 Results
~~~~~~~~~~~

The following table gives the figures of ``signoff sim signoff/retime_tap.toml taps --corner X``
(schematic) at each corner, run at commit 734d192 (tt) and ea3dc7a (ss, ff) of this bench.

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
   * - Nominal run at its trim against interpolation
     - 0.043 ps
     - 0.030 ps
     - 0.020 ps
   * - Worst spacing error, 20 seeds (spacing_error_ps)
     - 3.156 ps
     - 3.509 ps
     - 3.193 ps
   * - Worst seed and spacing
     - 16, tap7 to fb
     - 16, tap7 to fb
     - 19, tap1 to tap2
   * - RMS spacing error over the seeds
     - 1.08 ps
     - 1.16 ps
     - 1.17 ps
   * - Trims, lowest to highest (sigma)
     - 0.3705 to 0.4479 V (23.4 mV)
     - 0.2980 to 0.3614 V (18.0 mV)
     - 0.3384 to 0.4242 V (25.9 mV)
   * - Seeds run at their trims
     - 4
     - 5
     - 6
   * - Largest estimate error of those runs (margin)
     - 0.76 ps (seed 2, of 2.06 ps)
     - 0.42 ps (seed 7, of 1.46 ps)
     - 1.17 ps (seed 1, of 2.36 ps)
   * - CPU (bench_cpu_s)
     - 241 s
     - 301 s
     - 540 s

The row tap_spacing (at most 5 ps) is met at every corner with at least 1.49 ps to spare. The
nominal line alone is about 1 ps off at tap7 to fb, where fb is shorter than T/8 at every
corner, because fb and tap7 carry different loads (the PFD against the pi). The seeds add about
1.1 ps rms to each spacing. The mean trim of the seeds lies 8 to 12 mV above the nominal trim,
so mismatch slows the line on average, and no seed trims outside the control window. The worst
figures lie within 0.07 ps of those of the earlier bench, which bracketed every seed with two
runs of three periods and a half (3.090, 3.518 and 3.197 ps in 603 to 613 CPU-s), and the
difference at tt comes from that bracket's bend over up to 70 mV.

At ff band 3 failed its operating point with the first solver setting because the band run had
been given an operating point analysis of its own, and the failed attempt took about 230 CPU-s
of the 540. The band runs of bench taps no longer carry it, as in the tt run. The seeds take 150
to 181 CPU-s of each run, and the band search, the nominal trim and the preset level take the
rest, most of it at ss, where four bands are run.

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

A code change that moves a slice between taps at different levels makes a glitch on its mix
node, and the slice's mix node still carries the weights of the taps' fall half a period before
an edge. A code must therefore be in place from half a period ahead of tap k's rise, over a
quiet time for both slices, to past tap k+5's rise, which leaves about two periods for each code
in any order.

At ff with code 0 the operating point at the trim found a singular matrix at inner nodes of the
MOS capacitors and then lost its time step at ck_in with the first two solver settings. The band
run therefore writes its operating point, and the nominal trim run starts from it as a nodeset.

The trim is interpolated over brackets up to 60 mV wide, so fb - tap0 can lie up to about
1.2 ps from the period over the sweep. Half of that error falls between taps k and k+4, so the
limit on it is 1.5 ps, which would move the duty by 0.24%. A seed whose sweep lies further off
is run again from its trim moved by the sweep's mean error along the slope of its bracket, so
its new bracket lies close around the period, and the bench fails where that run is off too.

2.2 Results
~~~~~~~~~~~

The following table gives the figures of ``signoff sim benches/duty/duty.toml duty --corner X``
(schematic). The tt and ss figures come from runs of commit c4698f3, with dqsarb on the line's
ref and fb as on the top level, the two corners run side by side with three workers each. The ff
figures come from the run at commit bd146ae of this bench, before dqsarb was added, where seed
2's first sweep lay 1.711 ps from the period and its second 1.431 ps or less.

.. list-table::
   :header-rows: 1
   :widths: 40 20 20 20

   * - Figure
     - tt
     - ss
     - ff
   * - Nominal duty over the 16 codes
     - 49.70 to 50.07%
     - 49.56 to 50.33%
     - 49.70 to 49.90%
   * - Lowest duty, 20 seeds (duty_min_pct), seed and code
     - 47.89%, seed 4, code 24
     - 47.10%, seed 4, code 24
     - 48.14%, seed 4, code 24
   * - Highest duty, 20 seeds (duty_max_pct), seed and code
     - 52.00%, seed 19, code 48
     - 53.45%, seed 19, code 48
     - 51.50%, seed 19, code 48
   * - Largest fb - tap0 error over a sweep
     - 1.15 ps
     - 1.45 ps
     - 1.43 ps
   * - CPU
     - 3,958 s
     - 4,083 s
     - 3,479 s

The duty spreads by 0.81% at tt and 1.20% at ss (one sigma over seeds and codes). About 0.57%
(tt) and 0.85% (ss) of it is common to all codes of a seed, and as much again moves with the
code. Over the eight k the spans tap k to tap k+4 average exactly T/2 on a trimmed line, so the
common part comes from the strobe and the devices that every code of a slice shares. The part
that moves with the code comes from the line between taps k and k+4 and the slices' tap inputs.
At ss the highest duty (53.45%) lies 0.55% inside the limit, under half a sigma of the ss
spread.
