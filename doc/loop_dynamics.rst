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
     - FinFET gate capacitance (section 2), free of cap_scale
   * - 1 - D0/T
     - D0 from the inverters' own delay and the switched-off band loads, largest share at
       3.2 GHz in the fastest band
     - most of the delay kept under current control in the line and bias

2. Loop capacitor
-----------------

C_lf is the gate capacitance of an nmos_slvt device with its channel on vss and a pmos_slvt
device with its channel on vdd, both gated by vctrl, in leaf ``lf``. The nmos half inverts from
the bottom of the window upwards and the pmos half from the top downwards, so their sum is
flat over the window. The gate capacitance moves with the kit's oxide thickness (eot 1.25 nm at
ss, 1.0 nm at tt, 0.75 nm at ff), against R at the corners: R C_lf at the middle of the window
is 0.92 at ss, 1.0 at tt and 1.12 at ff.

The following table gives the leaf's devices.

.. list-table::
   :header-rows: 1
   :widths: 14 18 14 14 40

   * - Device
     - Model
     - nfin
     - l
     - Terminals
   * - Ncn
     - nmos_slvt
     - 1550
     - 100 nm
     - gate vctrl, drain, source and bulk on vss
   * - Ncp
     - pmos_slvt
     - 1550
     - 100 nm
     - gate vctrl, drain, source and bulk on vdd

The following table gives C_lf against vctrl over the window 0.20 V to vdd - 0.20 V at 1 MHz
and its gate leakage, from ``make loop-cv`` (``benches/loop/lf_cv.py``, schematic). The spread
is (max - min) / (max + min), over the window and over the lock range 0.25 V to vdd - 0.25 V.

.. list-table::
   :header-rows: 1
   :widths: 10 14 14 14 16 16 16

   * - Corner
     - C at 0.20 V, fF
     - C at vdd/2, fF
     - C at vdd - 0.20 V, fF
     - Spread, window
     - Spread, lock range
     - Leakage, nA
   * - tt
     - 495
     - 599
     - 528
     - 9.5 %
     - 3.8 %
     - 4.1
   * - ss
     - 402
     - 459
     - 445
     - 6.9 %
     - 3.0 %
     - 6.8
   * - ff
     - 648
     - 840
     - 653
     - 12.9 %
     - 5.2 %
     - 2.6

The spread at ff is over the 10% aimed at, because the nmos half is still weak at 0.20 V at
-40 C. The leakage is under 5% of the 150 nA budget on vctrl at every corner.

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

The following table gives the closed loop on transistors (schematic), one column a run of bench
``loop`` (3.2 GHz) or ``make loop-2g4`` (2.4 GHz).

.. list-table::
   :header-rows: 1
   :widths: 30 14 14 14 14 14

   * - Figure
     - tt, 1050 fins
     - tt, 1400 fins
     - ss, 1400 fins
     - ff, 1400 fins
     - tt 2.4 GHz, 1400 fins
   * - band
     - 1
     - 1
     - 0
     - 3
     - 2
   * - start error, ps
     - -49.4
     - -59.8
     - -31.0
     - -48.0
     - -98.6
   * - decay ratio r (small signal)
     - 0.797
     - 0.831
     - no single decay
     - 0.936
     - 0.827
   * - bandwidth, MHz
     - 116
     - 94
     - rings, not fitted
     - 34
     - 73
   * - drift of the last 32 cycles, ps a cycle
     - 0.00007
     - 0.00007
     - 0.026
     - 0.037
     - 0.00006
   * - static error, ps
     - 0.35
     - 0.41
     - 1.40
     - 0.66
     - 0.48
   * - locked
     - 1
     - 1
     - 0
     - 0
     - 1
   * - CPU of the loop run, s
     - 679
     - 788
     - 834
     - 769
     - 944
   * - time per step, ms
     - 21.0
     - 24.3
     - 25.7
     - 23.7
     - 22.0

The first two columns differ in line and bias netlists as well as in the capacitor. The ss run
overshoots to +4.6 ps and rings with a period of about 50 cycles, so a second pole in the bias
path lies inside the loop there. The ff run decays without ringing but slowly (r = 0.936) and
still drifts at the end of the run. The leaf now holds 1550 fins a device, scaled from the tt
runs for about 85 MHz. None of the columns has been run with it.

4. Operating point at the start
-------------------------------

The operating point is solved with preset held and the PFD disarmed. Two things stood in the
way. The PFD's arm latch holds while ref is low and has two DC solutions, so a nodeset puts it
in the disarmed state that reset gives. With KLU no operating point is found at ff (-40 C): the
PFD alone fails there and at tt cooled to -40 C, and succeeds at 25 C, because the off devices
leave their nodes near open and the first Newton step diverges. The sparse solver with a 1 Gohm
shunt on every node finds it at every corner. The shunt draws 0.5 nA from vctrl.
