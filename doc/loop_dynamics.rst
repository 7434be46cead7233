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
     - device ratio of the pump and bias mirrors, times the share of the DC charge that a pulse
       gives, 0.80 (ff) to 1.07 (ss) (section 7)
     - none; the share adds to the spread of R C_lf, inside the margins of section 7
   * - R
     - res_scale, 0.8 to 1.2
     - none, it sets g
   * - C_lf
     - was ideal and scaled by cap_scale, moving with R, so R C_lf spread 0.64 to 1.44
     - none kept; a FinFET gate capacitor was tried (section 2), and the value is set for the
       slowest inputs (section 7)
   * - 1 - D0/T
     - D0 from the inverters' own delay and the switched-off band loads, largest share at
       3.2 GHz in the fastest band
     - pump ratio set by band (icp/I 0.69, 0.55, 0.42, 0.27 in bands 0 to 3), and a bias
       loop fast enough at ss that both halves of each stage answer within the cycle (section 4)

2. Loop capacitor
-----------------

C_lf is one ideal capacitor scaled by cap_scale (``spice/lf.sp``), 600 fF in sections 2 to 6, 450 fF in sections 7 and 8 and 520 fF since section 9. A capacitor from the
gate capacitance of an nmos_slvt and a pmos_slvt device gated by vctrl, 1050 to 1550 fins each at
100 nm, was tried first. Its capacitance follows the kit's oxide thickness, 0.77 of tt at ss and
1.40 at ff, so it moved the loop the wrong way at ff, where the pump ratio by band had already
removed the spread. The following table gives the product of pump current and delay gain at the
lock points, from bench ``bands`` (schematic, ``signoff sim`` at each corner on the final line and
bias), which sets the loop gain with C_lf.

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
     - 0.628
     - 553
     - 84,731
     - 0.322
   * - tt 2.4 GHz
     - 2
     - 0.674
     - 813
     - 86,372
     - 0.298
   * - ss 3.2 GHz
     - 0
     - 0.476
     - 404
     - 76,160
     - 0.355
   * - ss 2.4 GHz
     - 1
     - 0.527
     - 631
     - 92,703
     - 0.329
   * - ff 3.2 GHz
     - 3
     - 0.707
     - 493
     - 56,738
     - 0.398
   * - ff 2.4 GHz
     - 3
     - 0.780
     - 1180
     - 89,061
     - 0.260

The product spreads 1.63 times, against 3.0 times with one pump ratio in every band. ff at
3.2 GHz is the low case, because the search keeps band 3 there, whose pump ratio is set for
2.4 GHz.

3. Measured loop
----------------

Every run starts as the product does. Preset holds vctrl at vpre through the pump's preset
switch, and the operating point is solved with the PFD disarmed. The bench keeps the band that
the search keeps at vpre, the first from band 3 towards band 0 whose line lies between T/2 and
8T/7, and checks that its line reaches one period inside the window. Preset falls at 4.1 periods
and arm rises at 4.6 periods, so the PFD arms on the next falling edge of ref and its first pulse
pairs fb with the following ref edge. With the preset at 0.48 vdd the start error is whatever the
product meets, short or long, so the loop also takes a 30 ps reference step at cycle 76.

The bandwidth is taken from the start and from the step response by the estimator of section 8.
The loop rows come from the 32 cycles before the step. In bench ``loop`` at 3.2 GHz the step
comes at cycle 76, where the transistor loop of every corner (102 MHz or more) drifts by under
0.001 ps a cycle before it; the runs at 2.4 GHz and at the lowest-bandwidth inputs (make targets
loop-2g4 and loop-lowest) take it at cycle 100, as every run did until commit 585e86b. The tables of this section and of
section 7 date from a decay fit with a free final value, which section 8 replaces.

The following table gives the closed loop on transistors at 3.2 GHz with C_lf of 600 fF
(schematic), from the clean-clone sign-off run of commit a4b25ff. The 2.4 GHz runs of
``make loop-2g4`` have not been rerun since the preset moved.

.. list-table::
   :header-rows: 1
   :widths: 40 20 20 20

   * - Figure
     - tt
     - ss
     - ff
   * - band
     - 1
     - 0
     - 3
   * - start error, ps
     - -7.9
     - 14.5
     - 23.5
   * - per-cycle factor r after the start
     - 0.868
     - 0.876
     - 0.898
   * - bandwidth after the start, MHz
     - 72.1
     - 67.3
     - 54.9
   * - bandwidth of the 30 ps step response, MHz
     - 84.6
     - 48.3
     - 63.8
   * - estimate from bench ``bands`` (section 1), MHz
     - 71.9
     - 53.9
     - 60.2
   * - drift of the last 32 cycles before the step, ps a cycle
     - -0.0001
     - -0.0001
     - -0.0009
   * - static error, ps
     - 0.44
     - 1.37
     - 0.14
   * - locked
     - 1
     - 1
     - 1
   * - CPU of the bench, s
     - 1574
     - 1486
     - 1683
   * - time per step, ms
     - 29.0
     - 29.0
     - 30.3

Every bandwidth lies inside 40 to 160 MHz. The estimate of section 1 from bench ``bands`` now
uses the 600 fF of ``spice/lf.sp``. Earlier it took 400 fF, which read 1.1 to 1.9 times high.
The estimate takes the band with the most margin at its lock point, which is not always the band
the search keeps, so it compares with the loop only where both bands agree (tt 71.9 against 72.1 MHz after the start, ss 53.9 against 67.3 MHz and ff 60.2 against 54.9 MHz).
The step response of the transistor loop lies above the decay after the start at tt and ff and
under it at ss, where the bias loop is slowest (section 4).

4. Bias loop inside the phase loop
----------------------------------

vbn follows vctrl through a diode-connected copy within about 1 ns. vbp is set by a second
loop: an amplifier compares the drain of the PMOS copy (xp) with 0.6 vdd and drives vbp through
an NMOS follower. The phase loop sees the PMOS half of the delay gain only after that loop has
settled, so the bias loop adds a pole to the phase loop. Its unity-gain frequency is

    w_u = gm_a gm_p R_x / C_c

with gm_a of the amplifier's input pair, gm_p of the PMOS copy, R_x the resistance from xp to
the set point and C_c the compensation on the amplifier's output. From ss to ff both
transconductances rise with the temperature, R_x falls with res_scale and an ideal C_c falls
with cap_scale, so w_u moves about 6.5 times. At 100 fF the ss time constant was about 4 ns,
against about 1.6 ns for the phase loop at 98.8 MHz, and the ss loop rang (failure 6.6). At
25 fF the ss loop settled but the bias loop oscillated at ff.

C_c is therefore the gate of a 150-fin, 100 nm nmos_lvt from the amplifier output to vss. Its
capacitance follows the kit's oxide, 0.77 of tt at ss and 1.40 at ff, which offsets most of the
spread of gm_a gm_p R_x. The follower is 48 fins at 80 uA, so the pole at vbp, which carries the
gates of every PMOS starve device, stays above w_u at ff. The following table gives the rbias
step decks (a 10 mV step of vctrl through 1 kohm, line and pump as loads, 3.2 GHz clock, run
outside CI). The lag is the time by which vbp reaches 90% of its step after vbn does.

.. list-table::
   :header-rows: 1
   :widths: 34 22 22 22

   * - Compensation
     - ss lag, ns
     - ff band 3 at 0.26 V
     - ff band 0 at 0.53 V
   * - 100 fF ideal, 24-fin follower at 20 uA
     - about 6
     - settles
     - settles
   * - 25 fF ideal, 48-fin follower at 80 uA
     - about 1.5
     - oscillates near 2.67 GHz
     - settles
   * - 60-fin gate, 48-fin follower
     - about 0.8
     - oscillates near 2.67 GHz
     - not run
   * - 150-fin gate, 48-fin follower
     - about 1.3
     - settles
     - settles

5. Operating point at the start
-------------------------------

The operating point is solved with preset held and the PFD disarmed. Two things stood in the
way. The PFD's arm latch holds while ref is low and has two DC solutions, so a nodeset puts it
in the disarmed state that reset gives. With KLU no operating point is found at ff (-40 C): the
PFD alone fails there and at tt cooled to -40 C, and succeeds at 25 C, because the off devices
leave their nodes near open and the first Newton step diverges. The open-loop decks of the line
use the sparse solver with a 1 Gohm shunt on every node. The closed loop needs a 100 Mohm shunt,
because with the bias loop's gate capacitor gmin stepping at ff finds no operating point with a
weaker one, and its first Newton run starts at gmin stepping (noopiter) with vbp at 0.3 V as a
nodeset. That shunt draws about 5 nA from vctrl against about 20 uA of pump current, which the
pump makes up with a net pulse of about 0.08 ps a cycle at 3.2 GHz, inside the static error.

On the 20 nm bias, gmin stepping also fails at ss and -40 C, in the preset decks of bands 0, 1
and 3, and in the pump kick deck of the bias step bench at ss, which solves when ngspice goes to
source stepping at once (``gminsteps=0``). For the loop bench no one setting solves the preset
decks of every band at every corner and crossing (Design failures, 2.11), so it tries three in
order (100 Mohm with gmin stepping, 1 Gohm with source stepping, 1 Gohm with gmin stepping) and
runs the closed loop with the first that solves its band's preset; tt, ss and ff keep the first.

6. Margins on the 20 nm devices
-------------------------------

Bench ``model`` scans 2.4 to 3.2 GHz in 25 MHz steps at every corner, with the search and the
preset at 0.48 vdd. On the 20 nm line and bias as first split (own-folder runs
``m2_model_<corner>`` of commit f025d53) it gave two misses at the low end of the input range,
where the search keeps the slowest band that reaches one period: at ff, 2.4 GHz locked in band 3
at 0.2489 V, 48.9 mV inside the window, and at ss, 2.4 GHz locked in band 2 at 47.3 MHz, the
lowest beta of the scan.

The lock point moves up with a slower band 3: its slope is about 790 ps/V at tt, so a band 3
about 3% slower moves the ff lock point up by roughly 10 mV. At ss band 3 is longer than a
2.4 GHz period over the whole window, so it is never kept there and its load costs nothing, and
at tt the smallest margin (at 2.5 GHz, band 3) falls from 93 to 86 mV. The bandwidth of band 2 follows its pump current: its units are
two always-on units and the unit that is off in band 3 only, so widening that unit raises k in
bands 0, 1 and 2 and leaves band 3, which sets the ff scan, alone. A what-if on the saved
parameters of the m2 runs gave, for a band 3 3% slower and band 2's pump 8% stronger, 85.4 /
55.5 / 58.1 mV of lock margin and 58.7 / 51.8 / 97.8 MHz of lowest bandwidth. The band 3
capacitors went from 1.30 to 1.48 fF and the switched unit from 8 to 10 fins a device.

The following table gives the project rows from the clean-clone sign-off run of commit cca1472,
which holds these changes (own-folder runs ``m3_model_<corner>`` of the same circuit gave the same
figures but 60.1 mV at ss).

.. list-table::
   :header-rows: 1
   :widths: 40 15 15 15 15

   * - Figure (model)
     - tt
     - ss
     - ff
     - project row
   * - smallest lock margin inside the window, mV (input)
     - 85.8 (2.525 GHz)
     - 60.2 (3.0 GHz)
     - 58.8 (2.4 GHz)
     - at least 50
   * - lowest bandwidth, MHz (input, band)
     - 57.9 (2.5 GHz, band 3)
     - 50.2 (2.4 GHz, band 2)
     - 99.4 (3.2 GHz, band 3)
     - at least 48
   * - highest bandwidth, MHz
     - 107.4
     - 87.1
     - 107.8
     - at most 160

7. Kick charge and the loop capacitor
-------------------------------------

With the margins of section 6 the model's bandwidth rows held with 20% to spare, but the
transistor loop at the model's lowest-bandwidth inputs did not reach 40 MHz at tt and ss
(failure 6.10). Two causes were found on the schematic. The bias path's kick runs of bench
``model`` (own-folder runs ``n2_model_<corner>`` and ``n3_kick``) show that a fb edge 30 ps early
or late at the PFD moves vctrl by less than the pump's DC current gives over 30 ps at tt and ff.
The transistor loop at ss shows that a 30 ps reference step moves the line by less than the model
says.

.. list-table::
   :header-rows: 1
   :widths: 40 20 20 20

   * - Kick at vdd / 2 in band 1, cycles 12 and 21 (``n5_model_<corner>``)
     - tt
     - ss
     - ff
   * - late fb (up), share of the DC charge
     - 0.810
     - 1.163
     - 0.785
   * - early fb (down), share of the DC charge
     - 0.841
     - 0.984
     - 0.805
   * - pump_share, the mean, which the model takes
     - 0.825
     - 1.073
     - 0.795

At tt and ff both directions give about 0.8 of the DC charge, so the model, which took the DC
currents, read 20 to 25% high there. At ss the kick that raises vctrl gives more than the DC
charge and the one that lowers it about the DC charge. With kicks at cycles 6 and 15, as before,
the early kick fell in the first cycles, where the reset ripple at ss still pulls vctrl down by
about 5 mV a cycle, and read 0.91. The kicks now come at cycles 12 and 21, where the ripple has
settled, and the early one reads 0.98 (1.01 and 1.04 with 600 fF in two runs with the kicks in
either order, ``n3_kick``).

In the transistor loop at ss, 2.4 GHz, band 2 (own-folder run ``n1_loop_ss_2g4``, the circuit of
commit 96493f6), the step lowers vctrl by 4.43 mV in the step cycle, which the line's 642 ps/V
turns into 2.8 ps, but with the lag of the bias path (622 ps at that point, bench
``bias_step``) the phase error moves by only 1.9 ps, from its lock value of -1.74 ps to +0.19 ps.
The lock sits 1.74 ps off ref because the reset pulses leave a net up charge with fb on ref, so
vctrl climbs back by 0.2 to 0.6 mV a cycle after the step, and the decay that follows gives
beta of about 0.09 a cycle, 26.6 MHz by the fit of the step response against 42.7 MHz from the
start, where the loop approaches from the up side.

The model now takes the pump share (``doc/model.rst``, section 4), which lowers its bandwidth by
the share at tt and ff. The bandwidth then needs to rise by about a third at the slow inputs,
where it scales with Icp / C_lf (section 1). The pump ratio, the bias current and C_lf each do
that. A wider pump ratio raises the current density of the sink and its cascode, whose drop
under the 0.20 V bottom of the window is already small, and moves the pump_ratio fault. C_lf
sets no bias: 450 fF in place of 600 fF raises every bandwidth by a third and leaves the lock
points, the static error and the currents alone. The reset ripple on vctrl grows as 1/C_lf, and
the strobe's deterministic jitter in bench loop stays at 0.004 to 0.012 ps at 3.2 GHz
(clean-clone run of commit b52a4f2). A what-if on the saved parameters of ``n2_model_<corner>``
gave, for 450 fF, 66.0 / 76.4 / 108.2 MHz lowest and 124.2 / 115.5 / 117.8 MHz highest bandwidth.
420 fF gave 71.7 / 83.0 / 116.9 MHz and up to 136.1 MHz, too near the 160 MHz limit at tt.

The following table gives bench ``model`` with the pump share and C_lf at 450 fF (own-folder runs
``n5_model_<corner>`` of commit f4810e9, schematic) and the transistor loop at the lowest-bandwidth
input of each corner (own-folder runs ``n5_lowest_tt`` and ``n5_lowest_ss``, the loop bench with
LOOP_FREQUENCY_HZ and LOOP_BAND set as ``make loop-lowest`` sets them; at ff the lowest input is
3.2 GHz in band 3, which bench ``loop`` runs in the clean-clone run of commit b52a4f2, whose model
figures equal those of the n5 runs).

.. list-table::
   :header-rows: 1
   :widths: 40 15 15 15 15

   * - Figure
     - tt
     - ss
     - ff
     - row
   * - model: lowest bandwidth, MHz (input, band)
     - 64.8 (2.5 GHz, band 3)
     - 76.4 (2.4 GHz, band 2)
     - 106.1 (3.2 GHz, band 3)
     - at least 48
   * - model: highest bandwidth, MHz
     - 121.8
     - 115.6
     - 115.4
     - at most 160
   * - model: smallest lock margin, mV
     - 85.8
     - 60.2
     - 58.8
     - at least 50
   * - transistors at that input: after the start / step response, MHz
     - 50.0 / 59.2 (model 63.9)
     - 65.3 / 37.9 (model 73.0)
     - 113.4 / 125.8 (model 105.3)
     - at least 40 (aim 48)

At tt the transistor loop now gives 50.0 MHz from the start and 59.2 MHz from the step, over the
48 MHz aim, with a static error of 0.47 ps at 0.408 V. At ss its decay from the start gives
65.3 MHz, but its step response 37.9 MHz, 2.1 MHz under the 40 MHz of the bandwidth rows: the
step still moves the phase error by only 2.1 ps against the model's 4.0 ps, and the error then
creeps back to its lock value of -1.83 ps over some 30 cycles, as in ``n1_loop_ss_2g4``. This is
the third recorded attempt at these inputs (failures 6.9, 6.10 and 6.11); the ss step stays in
the pending list with its best figure.

8. Bandwidth estimate
---------------------

Every loop bandwidth of the project, on transistors and in the model, is the -3 dB point of the
closed-loop phase transfer that the record itself gives, relative to its own DC value. A record
holds one phase error e[n] a reference cycle. It is turned into an impulse response h[n], and

    H(f) = sum_n h[n] exp(-j 2 pi f n / fref).

The bandwidth is the lowest f at which |H(f)| / |H(0)| falls to 1/sqrt(2). It is found on 4096
points from DC to fref/2 and refined by bisection inside the first interval that falls below.
The following table gives the impulse response of each record. The lock is the mean error over
the locked cycles before the step (16 cycles on transistors and in the model), and the step is
30 ps in bench loop and 10 ps in the model's scan.

.. list-table::
   :header-rows: 1
   :widths: 25 45 30

   * - Record
     - h[n]
     - Used by
   * - step response, from the step cycle on
     - (e[n] - lock) / step
     - bench loop (40 cycles, both records), bench model (120 cycles)
   * - start, from the first armed cycle at the preset
     - (e[n-1] - e[n]) / (e[0] - lock), n from 1
     - bench loop (bandwidth_mhz)

For the first-order loop e[n] = lock + A r^n both give cos(2 pi f / fref) = (4r - 1 - r^2) / (2r)
of section 1. A response that rings or builds up over a few cycles still gives a figure, because
no shape is assumed. The magnitude cannot see the sign of a response, so the model's step error
also compares the two changes cycle by cycle (Loop model, section 8).

A record gives no bandwidth, and the bench stops with the reason, where it has fewer than 8
cycles or a value that is not finite, where any of its last 4 cycles lies more than 3% of its peak
distance from the lock, where the start begins within 3% of that peak of its lock, where |H(0)| is
under 5% of the sum of |h[n]|, or where the response stays above 1/sqrt(2) up to fref/2. The 3%
tail is needed because a cut record loses the rest of its DC value. A first-order record cut
where its tail reaches 3% reads 6 to 7% high over 40 cycles, and one cut at 2% about 3.5% high.
The model and the transistor record of bench loop are cut at the same cycle, so their bandwidths
move together.

A decay with its final value fixed at the lock, e[n] = lock + A r^n, fitted from the peak, is
printed beside each figure as a cross-check and is never a row. A final value left free lands off
the lock on a record that still settles and moves the ratio with it, so it is no longer fitted.


9. Loop capacitor after the bias and pump repairs
-------------------------------------------------

The dummy follower of the pump (failure 4.10) stopped a fifth of each kick from returning to
vctrl, and the faster vbp loop (failure 2.13) shortened the bias lag by a third to a half. Both
raised the loop gain. With C_lf at 450 fF, bench ``model`` then gave 71.2 to 143.9 MHz at tt,
62.3 to 125.5 MHz at ss and 148.8 to 160.8 MHz at ff, over the 160 MHz of the bandwidth_high row
at ff, and the transistor loop at ff, 3.2 GHz reached 172.8 MHz (own-folder runs of the model
bench on commit b540a40 and of bench loop before the cascode repair). At ff the ideal capacitor is
at 0.8 of its value, so ff carries the highest gain. The bandwidth of a first-order loop at these
gains scales almost as Icp / C_lf (section 1), so C_lf went to 520 fF, which takes about 12% off
every bandwidth, and leaves the lock points, the static error and the currents alone.

The following table gives bench ``model`` and the transistor loop at the lowest-bandwidth input of
each corner with C_lf at 520 fF (own-folder runs on the circuit of commit b540a40 with the
capacitor changed to 520 fF and bench model's kick call mended as in failure 3.9, in the run
folder; the loop with LOOP_FREQUENCY_HZ and LOOP_BAND set
as ``make loop-lowest`` sets them, schematic).

.. list-table::
   :header-rows: 1
   :widths: 40 15 15 15 15

   * - Figure
     - tt
     - ss
     - ff
     - row
   * - model: lowest bandwidth, MHz (input, band)
     - 60.4 (2.5 GHz, band 3)
     - 52.5 (2.4 GHz, band 2)
     - 123.8 (3.2 GHz, band 3)
     - at least 40 (project row 48)
   * - model: highest bandwidth, MHz
     - 119.0
     - 102.1
     - 133.0
     - at most 160
   * - transistors at the lowest input: step response, MHz
     - 59.0
     - 50.7
     - 127.2
     - at least 40 (aim 48)
   * - transistors at the lowest input: start, MHz
     - 67.1
     - 60.4
     - 135.1
     -
   * - model of the same step, MHz
     - 60.2
     - 52.8
     - 123.5
     -
   * - step error there, %
     - 20.8
     - 13.0
     - 17.4
     -
   * - static phase error there, ps
     - 0.70
     - 1.73
     - 0.20
     - at most 4
   * - CPU of the model and loop runs, s
     - 955 and 1235
     - 921 and 1194
     - 1032 and 1133
     -

The transistor loop now lies within 4% of the model's bandwidth at every corner's lowest input,
where failure 6.11 left the ss step at 37.9 MHz against the model's 73.0 MHz.
