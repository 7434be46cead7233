.. ------------------------------------------------------------------------------
.. model.rst  event-driven loop model, its parameters and their benches
.. ------------------------------------------------------------------------------

Loop model
==========

The loop model (``retime_tap/model.py``) steps the DLL from event to event, with every parameter
measured by a block bench at the same corner. It follows the event-driven method of "Non-Linear
Model of the Second Order Voltage and Current Switched CP-PLLs" (Ali et al., Sindh University
Research Journal, 2013): the PFD is the three-state machine of its section 2.1, the pump is the
current-switched pump of section 2.2 (equation 1), the single capacitor is solved in closed form
between events as in section 2.3, and the next event is the earlier of the reference and feedback
events (section 2.5, equations 6 to 10). The paper treats a PLL. In the DLL the feedback event is
the output of the delay line, and an unequal up and down current moves the settled state as in
its section 3.2. The model gives the loop bandwidth over the input range, the step response, and
the plant that the logic bench closes around dll_ctrl.

1. Events
---------

Every rising edge of ref launches an edge into the line. Each edge in the line carries its
progress p from 0 to 1, which advances at the rate 1/D(band, vctrl), where D is the line delay
measured at that band and control voltage. The edge leaves the line as fb when p reaches 1, so the
next fb event of the oldest edge is

    t_fb = t + (1 - p) D(band, vctrl(t))

with the delay at the present vctrl. The next event is the earliest of t_fb, the next ref rising
edge, the end of a PFD reset and the next ref falling edge, which closes a cycle and retimes arm.
A band change takes effect for the edges already in the line, as the switched capacitors do.

The PFD has the states idle, up and down. An edge of ref sets up and an edge of fb sets down.
When both are set, both stay high for the reset delay t_r and then clear together. An edge that
arrives during the reset, or while the PFD is disarmed, is lost. arm is retimed on the falling edge
of ref, and a disarmed PFD is held in reset. After arming with the line between T/2 and T, the first
edge the PFD sees is therefore fb, which pairs with the next ref edge, and the loop approaches one
period from below.

Between events the pump current is constant in each state, taken at the vctrl at the start of
the interval:

    I = Iup(vctrl) [up] - Idn(vctrl) [down]

so vctrl moves linearly, v(t) = v0 + I t / C_lf. While preset is asserted, the preset switch pulls
vctrl to vpre through R_pre, and

    v(t) = v_inf + (v0 - v_inf) exp(-t / (R_pre C_lf)),    v_inf = vpre + I R_pre.

vctrl is held between the rails. Outside the measured grid the curves are held at their end
values.

2. What the logic reads
-----------------------

The tap samplers take taps 1 to 7 and fb at the ref edge, offset by the sampler's decision instant
t_s. Tap k trails ref by k D / 8 and fb by D, and each carries the reference's square wave, so
samp[k] reads 1 when

    (t_s - k D / 8) mod T < T / 2        (k = 1 to 7, and k = 8 for samp[0])

with D at the vctrl of the sampling edge. At one period the word reads 111x000x, samp[0] reads 1
while the line is short, and samp[4] and samp[0] lie on an edge at lock. ``Loop.divided()``
advances eight cycles and returns the word of the last ref edge, the two flags (vctrl below the vlo
trip or above the vhi trip) and the eight phase errors.

The phase error of a cycle is the time of its fb edge less the latest ref edge at least half a
period before it, less T, the pairing of the loop bench. It is not a number when no ref edge lies
between T/2 and 3T/2 before the fb edge.

3. Parameters and their benches
-------------------------------

``benches/model/blocks.py`` measures every parameter through the corner's header and netlist,
with at most two ngspice runs at a time. The following table lists the parameters and their
benches.

.. list-table::
   :header-rows: 1
   :widths: 20 80

   * - Parameter
     - Bench
   * - vctrl grid
     - Nine points from 0.20 V to vdd - 0.20 V, and vdd - 0.10 V. Below the window band 3 of the
       open-loop run loses its pulses at ss (0.175 V), so the delay is held at its 0.20 V value
       there.
   * - D(band, vctrl)
     - Open-loop line deck of ``retime_tap/line.py``: ckbuf, dline, rbias with band decode and the
       pump as the load of icp, clocked at 2.4 GHz through 200 ohm, delay ref to fb at the buffer
       outputs after ten cycles. 40 runs.
   * - Iup, Idn (band, vctrl)
     - DC sweep of vctrl (2.5 mV steps) on the pump with icp from rbias in each band, vwin for vpre
       and the starve gates of the line on vbn and vbp; one copy holds up and one holds down.
   * - C_lf
     - The capacitor of ``spice/lf.sp`` times cap_scale.
   * - t_r
     - PFD with ref and fb through tap buffers, outputs loaded by pump switch gates, 3.2 GHz: the
       time up and down are both high, mean of fb on time, 10 ps late and 10 ps early.
   * - t_s
     - ckbuf, div8, tap buffers and tapsamp at 3.2 GHz, with fb moved in 1 ps steps from -3 to
       +8 ps, one gated capture a step: the midpoint between the last shift that reads short and
       the first that reads long.
   * - vpre, R_pre
     - DC sweep of vctrl with preset asserted on rbias, vwin and the pump: the level where the
       preset current is zero, and the slope 20 mV across it.
   * - vlo, vhi
     - The same sweep: vhi where its flag rises on the way up, vlo where its flag rises on the way
       down.

The parameters are saved as ``model_parameters.json`` in the bench folder. A missing or garbled
file, a curve whose length does not match the grid, a grid that does not increase, or trips
outside the supply raise an error on loading.

4. Figures
----------

The band at an input frequency is the band the search keeps with vctrl at vpre: from band 3
towards band 0, the first whose line lies between T/2 and T, and band 0 also when it reads long
but under 8T/7. The bandwidth is found as the loop bench finds it. The model starts in lock in that
band, settles for 96 cycles, takes a 10 ps step of the reference phase and runs 120 cycles. The
decay from the most disturbed cycle on is fitted as e(n) = e_inf + A r^n
(``measure.decay_fit``), and the bandwidth is the -3 dB frequency of the sampled first-order loop,
cos(2 pi f / fref) = (4r - 1 - r^2) / (2r). For a line whose delay falls linearly with gain Kdl and
equal currents Icp, r = 1 - Icp Kdl / C_lf, which the unit tests check.

Bench ``model`` (``benches/model/model.py``) runs the block benches and the fit, and the model from
2.4 to 3.2 GHz in 25 MHz steps. It prints the following figures.

.. list-table::
   :header-rows: 1
   :widths: 28 72

   * - Figure
     - Meaning
   * - bandwidth_min_mhz, bandwidth_max_mhz
     - smallest and largest model bandwidth over the 33 input frequencies
   * - pump_imbalance_pct
     - largest |Iup - Idn| over their mean inside the control window, over all four bands
   * - lock_margin_min_mv
     - smallest distance of a lock point of the kept band from either end of the control window,
       over the 33 input frequencies
   * - lock_time_us
     - longest time from power-up to the lock flag at 3.2 GHz with dll_ctrl in Icarus closing
       the model through cocotb (``benches/logic/cocotb_run.py``), over the starts below

Each lock run starts once from vpre and once with the preset level moved so that band 3, where
the search starts, is two periods long. Where band 3 is shorter than two periods everywhere
between the window trips, as at ff, no preset can start the line there, and that run is left out
and printed as such. The same runs at 2.4 GHz are printed for information, a run without a lock
flag included, and do not enter the figure, since the row is at 3.2 GHz. The bench also writes
the tuning curves, the slowest lock run at 3.2 GHz and the bandwidth against the input frequency
as PNG files into its folder.

5. What the model leaves out
----------------------------

The model is a first-order loop. The bias loop that sets vbp inside rbias adds a pole that the
model does not have, so where the transistor loop rings (ss) the model is faster and cleaner than
the transistors. Bench ``agreement`` measures that difference. The line delay is quasi-static, with
one delay per vctrl, the taps are taken at 50% duty for the word, and gate capacitance on vctrl
besides C_lf is not counted. The model is noiseless and gives no jitter.

6. Results
----------

The following table gives bench ``model`` at each corner (model, with parameters from the
schematic blocks), each corner run once in its own folder (``build/run/M_tt``, ``M_ss`` and
``M_ff``) with the environment that ``signoff sim`` gives a command bench, on the final netlists.

.. list-table::
   :header-rows: 1
   :widths: 40 20 20 20

   * - Figure
     - tt
     - ss
     - ff
   * - bandwidth_min_mhz
     - 47.9 (2.4 GHz, band 3)
     - 44.6 (2.8 GHz, band 1)
     - 65.6
   * - bandwidth_max_mhz
     - 75.9
     - 58.2
     - 73.1
   * - band kept at 2.4 / 3.2 GHz
     - 3 / 1
     - 1 / 0
     - 3 / 3
   * - lock vctrl at 2.4 / 3.2 GHz, V
     - 0.471 / 0.321
     - 0.329 / 0.355
     - 0.258 / 0.396
   * - smallest lock margin inside the window, mV
     - 28.7 (3.125 GHz)
     - 13.9 (2.8 GHz)
     - 57.8 (2.4 GHz)
   * - pump_imbalance_pct
     - 0.33
     - 1.46
     - 0.07
   * - lock_time_us
     - 0.407
     - 0.407
     - 0.228 (no two-period start)
   * - reset delay, ps
     - 42.7
     - 60.3
     - 31.4
   * - sampler offset, ps
     - 3.5
     - 5.5
     - 2.5
   * - vpre, V / R_pre, kohm
     - 0.477 / 3.82
     - 0.452 / 5.32
     - 0.501 / 2.82
   * - vlo / vhi trip, V
     - 0.154 / 0.544
     - 0.140 / 0.516
     - 0.161 / 0.574
   * - C_lf, fF
     - 600
     - 720
     - 480
   * - CPU of the bench, s
     - 1162
     - 861
     - 1242

The lowest bandwidths come from lock points near the top of the window, where the search keeps a
band that is only just short at the preset (design review, case 23). At 3.2 GHz the model gives
75.4 MHz at tt in band 1, where bench ``loop`` measured 72.9 MHz on transistors. At ss the 2.4 GHz
run with the preset moved to two periods of band 3 (0.243 V) ends without a lock flag: at that
preset band 0 is the first band that reads short, and it reaches one period only under the
window, so the search restarts until it fails. The row is at 3.2 GHz, where both starts lock.

With the pump mirror ratio halved (``tests/faults/pump_ratio.patch``), bench ``model`` at tt gives
24.8 to 39.2 MHz (own-folder run on a patched copy, ``build/run/fault_pr``), so bandwidth_low
fails. An earlier run of the pump block bench on the faulty netlist, with the other parameters of
each corner and the pump before its up source was widened, gave 25.3 to 32.5 MHz at ss and 33.4
to 36.8 MHz at ff.

7. Agreement with the transistors
---------------------------------

Bench ``agreement`` runs the block benches of bench ``model`` and, at the same time, the
transistor loop of bench ``loop`` at 3.2 GHz from the preset. After 96 cycles, and once the last
16 cycles show the loop settled, every reference edge moves 30 ps late. The model starts in lock
in the same band and takes the same step. step_error_pct is the larger of the largest difference
over the 40 cycles from the step on, as a share of 30 ps, and the relative difference of the
bandwidths fitted to both responses. The following table gives the own-folder runs
(``build/run/A_tt``, ``A_ss``, ``A_ff``).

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
   * - step_difference_pct
     - 13.46
     - 13.65
     - 10.37
   * - bandwidth_difference_pct
     - 10.13
     - 16.48
     - 5.34
   * - step_error_pct (at most 20)
     - 13.46
     - 16.48
     - 10.37
   * - transistor / model bandwidth, MHz
     - 84.56 / 75.99
     - 48.33 / 56.29
     - 63.85 / 67.26
   * - transistor / model static error, ps
     - -0.44 / -0.01
     - -1.38 / -0.19
     - -0.17 / 0.00
   * - CPU of the bench, s (transistor run)
     - 2298 (1058)
     - 2022 (1063)
     - 2392 (1133)

The transistor error builds up over two to three cycles after the step (five to six at ss), the
lag of the bias loop that section 5 names, and the model reaches its peak in the first cycle. The
model's static error is near zero, while the transistors settle 0.2 to 1.4 ps short.
