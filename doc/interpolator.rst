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
loop does not take out, so without calibration code 16 lies 22 to 32 LSB from a quarter
period. The closed transistor loop shows the same (strobe rising 0.746, 0.900 and 0.632 of a
period after tap 0 at code 16 in the clean-clone run of 1d3f3c6). The insertion delay spans 0.27
of a period over the corners, so no fixed choice of taps for the two slices meets the row at every
corner. The strobe zero calibration of section 5 takes the insertion delay out.

4. Bench time
-------------

Each code needs two periods, because a weight change moves the edge in flight and the next, and
one period a code cannot work while the insertion delay (155 ps at tt) is longer than the half
period before the taps' falling edges. Each copy holds about 700 FinFETs, 366 of them in the tap
samplers, so the bench takes 447 to 550 CPU-s a corner against its aim of 120 (pending list,
``dnl_cpu``). A 3 ps step moved steps by up to 0.06 LSB, so the step stays at 1.5 ps.

5. Strobe zero calibration
--------------------------

The insertion delay of pi and strobe is taken out by calibration. After every entry into lock,
dll_ctrl sweeps the interpolator code once round all 64 codes, and a comparator on the strobe
(leaf ``dqsarb``) reads at each code whether the strobe rises before ref. The code at which that
read changes from 1 to 0 is the offset, and the interpolator is driven with CODE + offset
(mod 64), so code 16 places the strobe a quarter period after ref, where ref lies on tap 0 at lock.

5.1 Circuit
~~~~~~~~~~~

``dqsarb`` is a symmetric arbiter. The ref and strobe inputs each pass through an inverter of two
fins a side and a NOR gate with the inverted cal_en, and the two requests meet in a cross-coupled
NAND pair (mutex) whose halves are identical, so its offset comes from mismatch only. A third
input inverter with the same output load sits on fb as a dummy, to keep the PFD's ref and fb
loads equal. A NAND of the two requests, delayed by four inverters, clocks a decision flop once
both requests are up, and the decision is retimed into clk_div by one more flop, as tapsamp
retimes its word. samp_dqs is high where the strobe came first. With cal_en low the requests are
held low, so nothing past the input inverters switches and dqs_out sees only a constant gate
load in normal operation.

The decision instant lies ahead of ref by the skew, which is made by two things. The strobe's
edge is slow (25 ps from 20 to 80% at tt against 5 ps on ref), which delays the strobe's input
inverter by about 3.7 ps more than ref's, and a gate load of one fin a side on the inverted ref
takes about 0.7 ps of that back. The skew is measured at each corner by a deck in bench ``dnl``
(ref through a tap buffer, the strobe with its own edge rate) and is given in section 5.5.

The following table lists the ports of ``dqsarb``.

.. list-table::
   :header-rows: 1
   :widths: 20 15 65

   * - Port
     - Direction
     - Function
   * - ref
     - in
     - reference, the line input
   * - dqs
     - in
     - strobe (dqs_out)
   * - fb
     - in
     - dummy load only
   * - cal_en
     - in
     - from dll_ctrl, high during the sweep
   * - clk_div
     - in
     - retiming clock
   * - samp_dqs
     - out
     - 1 where the strobe rose before the decision instant

5.2 Rule
~~~~~~~~

dll_ctrl moves its ``code`` output by one code a clk_div cycle, the shorter way round (down for a
move of exactly 32), toward CODE + offset once calibrated and toward CODE otherwise. The sweep
starts at the present code after every entry into LOCK, or on a write of CAL with bit 7 set while
locked. Each code is held for CAL_WAIT = 4 cycles and then read CAL_READS = 7 times. The wait
covers the pipeline: a new code reaches the strobe within a period, and the decision on it is
taken in the next clk_div period and retimed at the edge after, so the third edge after a code
change is the first that reads it. The majority of the seven reads is the code's read. The sweep
reads 65 codes, so every step round the circle is seen once. It succeeds only with exactly one
fall from 1 to 0 and one rise, 29 to 35 codes apart, and the offset is the code of the first 0
after a 1. Otherwise cal_fail is set and the offset is 0. Any exit from LOCK aborts the sweep and
clears calibrated. A CODE write during the sweep is kept in the register and acted on after it.

The PHY must use the strobe only while calibrated is set. cal_fail means that the strobe position
is unknown, because the comparator read no clean half-period pattern. A recalibration or a new
lock may clear it.

The following table gives register CAL (address 3).

.. list-table::
   :header-rows: 1
   :widths: 15 20 65

   * - Bit
     - Name
     - Function
   * - 7
     - calibrated
     - read: the last sweep succeeded; write 1: start a sweep (only while locked)
   * - 6
     - cal_fail
     - read: the last sweep failed
   * - 5:0
     - offset
     - read: code of the strobe at ref

5.3 Accuracy budget
~~~~~~~~~~~~~~~~~~~

The following table lists every term between the calibrated strobe at code 16 and T/4 after tap 0,
in LSB (T/64, 4.88 ps at 3.2 GHz and 6.51 ps at 2.4 GHz).

.. list-table::
   :header-rows: 1
   :widths: 45 20 35

   * - Term
     - Size, LSB
     - Source
   * - first-code rule with the skew (strobe at the offset code against ref)
     - -0.62 to +0.70
     - skew 1.47 to 3.01 ps over the corners, 3.2 GHz (section 5.5)
   * - dqsarb offset from mismatch
     - not measured
     - no mismatch seeds run on dqsarb yet
   * - interpolator shape between the offset code and 16 codes on
     - 0.07 to 0.17
     - code 16 from code 0 (section 2); the bow repeats every 8 codes
   * - ref against tap 0 at lock (static error s gives s/4)
     - up to 0.05
     - static error up to 1 ps
   * - decision on one of eight ref cycles
     - not measured
     - a pattern of the strobe or ref that repeats every clk_div cycle shows in full
   * - flicker at the decision
     - at most 1 code
     - majority of 7 reads; cocotb case flickering_sampler
   * - drift of the insertion delay after calibration
     - 1 LSB per 3 % of 155 ps
     - not tracked; recalibrate through CAL bit 7

Note that a change of one code in the register is not always one LSB at the mixer (code 7 to 8
changes four bits, and the tap mux may switch before the weight reaches zero). The code-write
runt check on transistors is later work.

5.4 Cost
~~~~~~~~

A sweep takes 65 x (CAL_WAIT + CAL_READS) = 715 clk_div cycles, 1.79 us at 3.2 GHz and 2.38 us at
2.4 GHz, after the lock flag, plus up to 32 cycles of slew to CODE + offset. ``dqsarb`` holds 84
FinFETs, against 366 in tapsamp. dll_ctrl gains a 6-bit code register apart from CODE, a
sweep counter and two transition counters.

5.5 Results
~~~~~~~~~~~

The following table gives bench ``dnl`` with a ``dqsarb`` on each copy (schematic, ideal phases,
``signoff sim`` runs of the commit that adds this section). The calibrated figures apply the
rule of section 5.2 to the 64 decisions read on transistors.

.. list-table::
   :header-rows: 1
   :widths: 40 15 15 15 15

   * - Figure
     - tt
     - ss
     - ff
     - Limit
   * - dqsarb skew, ps
     - 3.01
     - 1.47
     - 2.50
     - aim 2.4 to 3.3
   * - offset (code at ref)
     - 32
     - 21
     - 40
     -
   * - codes from the fall to the rise
     - 34
     - 35
     - 32
     - 29 to 35
   * - code 16 after calibration, error in LSB
     - +0.045
     - -0.648
     - +0.603
     - within 1 (project row)
   * - code 16 without calibration, share of T after tap 0
     - 0.751
     - 0.912
     - 0.632
     -
   * - DNL, LSB
     - 0.210
     - 0.169
     - 0.343
     - at most 0.5
   * - INL, LSB
     - 0.431
     - 0.268
     - 0.565
     -
   * - strobe delay from tap 0 at code 0, ps
     - 156.0
     - 206.0
     - 119.0
     -
   * - CPU of the bench, s
     - 725
     - 657
     - 767
     - aim 120

Each copy's ``dqsarb`` takes ref from phase 0 through 200 ohm and a tap buffer, cal_en high
through 1 kohm and its fb dummy on the copy's fb, and tapsamp's ref input now comes through the
same buffer. The decision flop is read half a period and 40 ps after each strobe edge read. The
dqsarb load and the 1.5 fF route on dqs_out move DNL by under 0.01 LSB and the code 0 delay by
0.7 to 2.1 ps from section 2. The capture clock lets the decision near the rise move by up to three
codes (the rise lies 34, 35 and 32 codes after the fall), so ss sits on the limit of the 29 to
35 check. Two fewer delay inverters in the capture clock would take about one code of that back.

The locked-loop sweep of 64 codes on transistors is to carry the row too, because bench ``dnl``
with ideal phases leaves out the static error, tap mismatch and ref against tap 0.
