.. ------------------------------------------------------------------------------
.. loop_dynamics.rst  loop gain, loop capacitor and measured loop bandwidth
.. ------------------------------------------------------------------------------

Loop dynamics
=============

The loop is a sampled first-order loop. Once a cycle the PFD turns the phase error e (fb minus
ref, minus one period) into a net pump pulse of width e, the pump moves a charge Icp e onto the
loop capacitor C_lf, and the line delay moves by Kdl Icp e / C_lf, where Kdl is the fall of the
line delay per volt of vctrl. The error therefore falls by a factor r = 1 - beta each cycle.

1. Loop gain
------------

The per-cycle gain is beta = Icp Kdl / C_lf. The replica bias makes the starve current
I = I0 + g (vctrl - 0.20 V) with g close to 1/R, the pump current is Icp = k I, and the line
delay is D = D0 + Q/I, with D0 the part that does not scale with the starve current. At lock
D = T, so Kdl = (T - D0) g / I and

    beta = k g (T - D0) / C_lf,        f = beta fref / (2 pi) = k (1 - D0/T) / (2 pi R C_lf)

while beta is small. The bandwidth is the -3 dB frequency of the closed-loop phase transfer
(1 - r) / (z - r), which is

    cos(2 pi f / fref) = (4r - 1 - r^2) / (2r).

The following table lists the terms that spread f and what removes each.

.. list-table::
   :header-rows: 1
   :widths: 18 32 50

   * - Term
     - Spread
     - Design change
   * - k
     - device ratio of the pump and bias mirrors
     - none needed, it does not move with the corner
   * - R
     - res_scale, 0.8 to 1.2
     - none, it sets g
   * - C_lf
     - was ideal and scaled by cap_scale, moving with R, so R C_lf spread 0.64 to 1.44
     - none kept; a FinFET gate capacitor was tried (section 2)
   * - 1 - D0/T
     - D0 from the inverters' own delay and the switched-off band loads, largest share at
       3.2 GHz in the fastest band
     - pump ratio set by band (icp/I 0.69, 0.55, 0.42, 0.27 in bands 0 t2. Loop capacitor
-----------------

C_lf is one ideal 600 fF capacitor scaled by cap_scale (``spice/lf.sp``). A capacitor from the
gate capacitance of an nmos_slvt and a pmos_slvt device gated by vctrl, 1050 to 1550 fins each at
100 nm, was tried first. Its capacitance follows the kit's oxide thickness, 0.77 of tt at ss and
1.40 at ff, so it moved the loop the wrong way at ff, where the pump ratio by band had already
removed the spread. The following table gives the product of pump current and delay gain at the
lock points, from bench ``bands`` (schematic), which sets the loop gain with C_lf.

.. list-table::
   :header-rows: 1
   :widths: 20 16 16 16 16 16

   * - Case
     - Band
     - 1 - D0/T
     - Kdl, ps/V
     - 5 icp Kdl, uA ps/V
     - lock vctrl, V
   * - tt 3.2 GHz
     - 1
     - 0.631
     - 555
     - 84,492
     - 0.322
   * - tt 2.4 GHz
     - 2
     - 0.677
     - 816
     - 86,257
     - 0.298
   * - ss 3.2 GHz
     - 0
     - 0.494
     - 408
     - 76,094
     - 0.359
   * - ss 2.4 GHz
     - 1
     - 0.546
     - 613
     - 88,975
     - 0.333
   * - ff 3.2 GHz
     - 3
     - 0.710
     - 496
     - 54,458
     - 0.382
   * - ff 2.4 GHz
     - 3
     - 0.782
     - 1207
     - 87,985
     - 0.251

The product spreads 1.63 times, against 3.0 times with one pump ratio in every band. ff at
3.2 GHz is the low case, because the search keeps band 3 there, whose pump ratio is set for
2.4 GHz.

3. Measured loop
----------------

Every run starts as the product does. Preset holds vctrl at vpre through the pump's preset
switch, and the operating point is solved with the PFD disarmed. The bench keeps the slowest
band whose line at vpre is at least 30 ps short of one period and whose delay at 0.20 V
reaches one period. Preset falls at 4.1 periods and arm rises at 4.6 periods, so the PFD arms
on the next falling edge of ref and its first pulse pairs fb with the following ref edge.

The decay is fitted as e(n) = e_inf + A r^n from the first cycle after which the error stays
within 3 ps of its final value. The first cycles slew, with a gain that moves along vctrl, and
are left out. The run is 100 cycles, so that a loop at 43 MHz (r = 0.92) still shows its drift
over the last 32 cycles under 0.005 ps a cycle after a 30 ps start.

The following table gives the closed loop on transistors with C_lf of 600 fF (schematic), from
the loop bench run in its own folder with the environment that ``signoff sim`` gives it
(3.2 GHz) and with LOOP_FREQUENCY_HZ set to 2.4e9 (2.4 GHz), as ``make loop-2g4`` does.

.. list-table::
   :header-rows: 1
   :widths: 28 12 12 12 12

   * - Figure
     - tt 3.2 GHz
     - tt 2.4 GHz
     - ss 3.2 GHz
     - ss 2.4 GHz
   * - band
     - 1
     - 2
     - 0
     - 1
   * - start error, ps
     - -59.8
     - -98.6
     - -31.0
     - -57.7
   * - bandwidth, MHz
     - 84.9
     - 62.2
     - 48.1, rings
     - rings, no fit
   * - drift of the last 32 cycles, ps a cycle
     - 0.0001
     - 0.0002
     - -0.020
     - 0.014
   * - static error, ps
     - 0.40
     - 0.46
     - 1.30
     - 1.15
   * - locked
     - 1
     - 1
     - 0
     - 0
   * - CPU of the loop run, s
     - 889
     - 1353
     - 912
     - 1300
   * - time per step, ms
     - 27.4
     - 31.6
     - 28.1
     - 30.3

At ss the loop overshoots and rings, so a second pole lies inside it there: the amplifier that
sets vbp takes about 2 ns to settle at ss (rbias step decks). At ff the preset operating point
fails with the ideal capacitor (timestep too small), so ff has no run. Both are on the pending
list. The runs shared eight cores, so the CPU figures are high by about a fifth.


runs for about 85 MHz. None of the columns has been run with it.

4. Operating point at the start
-------------------------------

The operating point is solved with preset held and the PFD disarmed. Two things stood in the
way. The PFD's arm latch holds while ref is low and has two DC solutions, so a nodeset puts it
in the disarmed state that reset gives. With KLU no operating point is found at ff (-40 C): the
PFD alone fails there and at tt cooled to -40 C, and succeeds at 25 C, because the off devices
leave their nodes near open and the first Newton step diverges. The sparse solver with a 1 Gohm
shunt on every node finds it at every corner. The shunt draws 0.5 nA from vctrl.
