Interpolator and strobe
=======================

1. Interpolator DNL bench
-------------------------

Bench ``dnl`` places the strobe at all 64 codes at 3.2 GHz. Eight ideal phases, T/8 apart with
20 ps edges, drive the tap buffers through 200 ohm. Each of eight interpolator and strobe copies
has its own tap buffers and the tap loads of the top level: the tap samplers on taps 1 to 7 with
clk_div held low, the 1.5 fF routes and 20 fF on dqs_out. Copy k holds c[5:3] = k and steps the
weight in Gray order, two periods a code. The weight changes a tenth of a period after tap k
rises, and the edge read is launched by the next rise of tap k, because a change moves the edge
in flight by up to one LSB. Phases are read against the ideal phase 0. DNL is the largest
|step - T/64| over the 64 steps, the step from code 63 to code 0 included. INL is the largest
distance from the least-squares line. The first and last codes of each copy run one period
longer, and their last two edges must agree within 0.05 LSB, or the bench fails.

2. Results
----------

The following table gives bench ``dnl`` at each corner (schematic), from ``signoff sim`` runs of
commit 27a7e54. The clean-clone sign-off run of commit b23ae2d gave the same figures, in 574, 511
and 597 CPU-s.

.. list-table::
   :header-rows: 1
   :widths: 40 15 15 15 15

   * - Figure
     - tt
     - ss
     - ff
     - Limit
   * - DNL, LSB
     - 0.210
     - 0.169
     - 0.342
     - at most 0.5
   * - INL, LSB
     - 0.432
     - 0.268
     - 0.565
     -
   * - strobe delay from tap 0 at code 0, ps
     - 154.8
     - 203.9
     - 118.3
     -
   * - code 16 from tap 0, share of T
     - 0.747
     - 0.905
     - 0.630
     - 0.25 within 1/64 (project row)
   * - code 16 from code 0, error in LSB
     - 0.100
     - 0.173
     - 0.065
     -
   * - CPU of the bench, s
     - 514
     - 447
     - 550
     - aim 120

At ff the steps within each octant fall from 1.33 to 0.67 LSB, and this bow sets both DNL and INL.
The earlier runs with placeholder tap buffers and no sampler load gave 0.18, 0.18 and 0.31 LSB.

3. Position of code 16
----------------------

Measured from code 0's strobe, code 16 lies within 0.18 LSB of a quarter period at every corner.
Measured from tap 0 it does not: pi and strobe add 118 to 204 ps of insertion delay, which the
loop does not take out, so the project row strobe_quarter misses by 22 to 32 LSB and stands in the
pending list. The closed transistor loop shows the same (strobe rising 0.746, 0.900 and 0.632 of a
period after tap 0 at code 16 in the clean-clone run of 1d3f3c6). The insertion delay spans 0.27
of a period over the corners, so no fixed choice of taps for the two slices meets the row at every
corner. Taking the loop's reference through a replica of pi and strobe would, and it changes the
architecture.

4. Bench time
-------------

Each code needs two periods, because a weight change moves the edge in flight and the next, and
one period a code cannot work while the insertion delay (155 ps at tt) is longer than the half
period before the taps' falling edges. Each copy holds about 700 FinFETs, 366 of them in the tap
samplers, so the bench takes 447 to 550 CPU-s a corner against its aim of 120 (pending list,
``dnl_cpu``). A 3 ps step moved steps by up to 0.06 LSB, so the step stays at 1.5 ps.
