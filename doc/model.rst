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
progress p from 0 to 1, which advances at the rate 1/D(band, v_b), where D is the line delay
measured at that band and control voltage, and v_b is vctrl as the bias path passes it on (section
2). The edge leaves the line as fb when p reaches 1, so the next fb event of the oldest edge is

    t_fb = t + (1 - p) D(band, v_b(t))

with the delay at the present v_b. The next event is the earliest of t_fb, the next ref rising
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

    I = s (Iup(vctrl) [up] - Idn(vctrl) [down])

where Iup and Idn are the DC currents and s, the pump share, is the charge that a PFD pulse
longer by dt adds to vctrl, divided by I dt, from the kick runs of section 4 (kick charge).
so vctrl moves linearly, v(t) = v0 + I t / C_lf. While preset is asserted, the preset switch pulls
vctrl to vpre through R_pre, and

    v(t) = v_inf + (v0 - v_inf) exp(-t / (R_pre C_lf)),    v_inf = vpre + I R_pre.

vctrl is held between the rails. Outside the measured grid the curves are held at their end
values.

Part of what vctrl moves while only one of up and down is high comes back over the following
resets (section 4, kick return). The model keeps that charge as q, in volts on C_lf, separately
for pulses that lower vctrl (q_dn, with rho_dn and a_dn) and for pulses that raise it (q_up, with
rho_up and a_up), because the pump returns a different part of each. At each reset, when up and
down are both set, vctrl and both charges change as

    v  <-  v + (1 - a_dn) q_dn + (1 - a_up) q_up,
    q_dn  <-  a_dn q_dn - rho_dn dV   (dV < 0),        q_up  <-  a_up q_up - rho_up dV   (dV > 0),

where dV is the move of vctrl while only one of up and down was high since the previous reset,
rho is the returned share and a the part of q that stays after each reset. A single kick K then
leaves vctrl at

    v_n - v_0 = K (1 - rho (1 - a^n))

after n further resets, with rho and a of its direction, and a loop whose pulses repeat gets
1 - rho of each in the long run. rho = 0 gives the model without the term. The reset overlap, when both currents flow, is not
counted in dV.

The PFD also makes a one-sided pulse wider than the edge error e that causes it, by

    w(e) - e = x (1 - exp(-e / e_x)),

so a small error is passed at a higher gain than a large one. s is measured with a 30 ps kick and
so carries w(30 ps) / 30 ps. At each reset the model scales dV by (w(e) / e) / (w(30 ps) / 30 ps),
with e the time for which only one of up and down was high, and adds the difference to vctrl
before the return takes its share of the scaled dV. x = 0 gives the model without the term.

2. Bias lag
-----------

On transistors the line follows vctrl through rbias. Amplifier 1 sets the V-to-I current and vbn,
and a second loop sets vbp through amplifier 3, the gate capacitor on vg, the follower and the PMOS
copy, so the starve currents reach a new vctrl only after a delay. The model carries this as a
dead time d_b followed by a first-order lag, both set per band,

    dv_b/dt = (vctrl(t - d_b) - v_b) / tau_b,

with tau_b = 0 and d_b = 0 giving v_b = vctrl. d_b also carries the delay with which the PFD and
pump move vctrl after the edges that the model's ideal pump acts on (section 4). The lag is
solved in closed form between events. Under a
constant pump current vctrl is a ramp v0 + s t, and without a dead time

    v_b(t) = v0 + s (t - tau_b) + (v_b(0) - v0 + s tau_b) exp(-t / tau_b).

When the ramp reaches a rail, the span is split there and vctrl is held at the rail for the rest.
While preset is asserted, vctrl = v_inf + (v0 - v_inf) exp(-t / tau_p) with tau_p = R_pre C_lf,
and

    v_b(t) = v_inf + K exp(-t / tau_p) + (v_b(0) - v_inf - K) exp(-t / tau_b),
    K = (v0 - v_inf) tau_p / (tau_p - tau_b),

which becomes v_inf + (v_b(0) - v_inf + (v0 - v_inf) t / tau_b) exp(-t / tau_b) where the two time
constants are equal. With a dead time, the model keeps vctrl at the end of every span as its
history, and the lag takes the ramp form over each straight piece of the history one dead time
back. No span is then longer than the dead time, so that piece is always in the history, and
while preset is asserted the history follows the exponential in spans of at most T/16. With a lag
or a dead time, an edge advances over each span at the delay of v_b at the middle of the span, and
no span is longer than T/16, so the line sees v_b change inside a cycle. Without either, the delay
at the start of the span is used as before. The tap word is taken at v_b, and the window flags at
vctrl, as the comparators see it.

3. What the logic reads
-----------------------

The tap samplers take taps 1 to 7 and fb at the ref edge, offset by the sampler's decision instant
t_s. Tap k trails ref by k D / 8 and fb by D, and each carries the reference's square wave, so
samp[k] reads 1 when

    (t_s - k D / 8) mod T < T / 2        (k = 1 to 7, and k = 8 for samp[0])

with D at v_b of the sampling edge. At one period the word reads 111x000x, samp[0] reads 1
while the line is short, and samp[4] and samp[0] lie on an edge at lock. ``Loop.divided()``
advances eight cycles and returns the word of the last ref edge, the two flags (vctrl below the vlo
trip or above the vhi trip) and the eight phase errors.

The phase error of a cycle is the time of its fb edge less the latest ref edge at least half a
period before it, less T, the pairing of the loop bench. It is not a number when no ref edge lies
between T/2 and 3T/2 before the fb edge.

4. Parameters and their benches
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
       there. Bench ``logic`` takes every other point of the window and vdd - 0.10 V.
   * - D(band, vctrl)
     - Open-loop line deck of ``retime_tap/line.py``: ckbuf, dline, rbias with band decode and the
       pump as the load of icp, clocked at 2.4 GHz through 200 ohm, delay ref to fb at the buffer
       outputs from the fifth ref edge. 40 runs. The 0.20 V point of each band runs first for
       1.5 ns past that edge, and the band's faster points stop 100 ps after its delay (at least
       a period after the edge).
   * - Iup, Idn (band, vctrl)
     - DC sweep of vctrl (12.5 mV steps) on the pump with icp from rbias in each band, vwin for vpre
       and the starve gates of the line on vbn and vbp; one copy holds up and one holds down.
   * - C_lf
     - The capacitor of ``spice/lf.sp`` times cap_scale.
   * - t_r, x, e_x
     - PFD with ref and fb through tap buffers, outputs loaded by pump switch gates, 3.2 GHz, fb on
       ref and 2, 5, 10, 20 and 30 ps late and early. t_r is the time up and down are both high,
       the mean of fb on time, 10 ps late and 10 ps early. The up width less the down width, less
       its value with fb on time, gives w(e) for each error, the mean of late and early, and w(e) - e
       is fitted as in section 1 (e_x on a logarithmic grid from 1 to 100 ps, x by least squares);
       an rms misfit over 0.1 ps fails.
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
   * - tau_b, d_b
     - Bench ``benches/model/bias_step.py`` (section 2 and below), a vctrl step in one band and the
       kick run below.
   * - s, rho, a
     - The kick run of the same file, in the band and at the lock point of the input (below).

The parameters are saved as ``model_parameters.json`` in the bench folder. A missing or garbled
file, a curve whose length does not match the grid, a grid that does not increase, trips outside
the supply, or a lag or dead time that is negative or not a number raise an error on loading.
bias_tau, bias_delay, pump_share and the return (return_share and return_ratio for rho_dn and
a_dn, return_share_up and return_ratio_up for rho_up and a_up) are each one value for every band
or one value a band. A file without the lag loads with no lag, one without pump_share with a share
of 1, one without the return with rho = 0, and one without the rising pair with the falling pair
for both. A share outside 0.25 to 1.5, a returned share outside -0.5 to 0.9 or a ratio outside 0
to 1 (1 itself excluded) fails.

The lag bench holds rbias with banddec, vwin, the pump with its switches idle, the loop capacitor
and the running line (ckbuf and dline, clocked at 3.2 GHz through 200 ohm), connected as at the
top level, so vbn and vbp carry the line's own starve gates. vctrl is driven through 100 ohm
(times res_scale) against C_lf, 10 mV up after 6 periods and back down 16 periods later, and the
run ends 16 periods after that, at a 2 ps step. The band is stepped at a vctrl given to the bench
(the lock point in use), or at vdd / 2 when none is given. The rising edges of ref, tap1 to tap7
and fb give the transit of every edge through each of the eight locked stages, and each stage's
delay change from its mean before the step. For a small step a stage's delay moves by

    delta_d = g mean(v_b - v0)

over the edge's transit through the stage, where v0 is vctrl before the step and v_b the recorded
vctrl passed through the dead time and lag of section 2, so the vctrl edge that the source and
C_lf shape is not counted as lag. Transits that start in the first two periods, while the line
starts up, are left out. For a trial d_b and tau_b the gain g follows by least squares. d_b is
searched from 0 to 400 ps and tau_b from 0.1 ps to 5 ns on a grid, then refined by a simplex
search. A lag at its upper bound, a gain of the wrong sign or an rms misfit over a tenth of the
response fails the fit.

The kick run holds the PFD with its arm high, fed by ref and fb through tap buffers from 200 ohm
sources, the pump, rbias with banddec, vwin, the loop capacitor and the line with its clock held
low (so vbn and vbp carry the line's gates), in the band to be kicked, clocked at the input
frequency for 38 periods at a 2 ps step. It opens four hold windows of the same length, at
cycles 6, 14, 22 and 30. In the first two fb is ref itself; at cycle 22 fb arrives 30 ps early
and at cycle 30 30 ps late. Each kick window less the window of cycle 14, moved on by whole
periods, is therefore the kick alone, without the reset ripple of every cycle and without the
drift that the reset overlap's net charge gives while vctrl is free. The window of cycle 6 is not
read: it gives the window of cycle 14 the history of the early kick, a window before it, since
each window leaves the pump's dummy node off by a little for many cycles (from 2.0 to 1.3 mV at
ss).

A bench fixture, which is not part of the IP, holds vctrl at the set point: 10 Mohm for the
operating point, and from 40 ps a conductance of 1 S in series with 100 ohm (times res_scale)
that opens half a period before each window's ref edge and closes again 6.95 periods after it.
With the hold closed at the operating point, ngspice finds no operating point at ff. The
operating point is solved with vctrl and the pump's dummy node held at the set point (.ic),
because the 10 Mohm alone leaves the dummy node 119 mV above vctrl at ss, after which it takes
about 12 periods to settle. From the .ic start the pump and rbias are settled by cycle 6.

Until commit 585e86b the run was two runs of 39 periods, a kicked one with its kicks at cycles 24
and 32 and a quiet twin with fb on ref, started from the 10 Mohm operating point. Both forms were
run side by side on the circuit of that commit (runs outside the sign-off, in folders of their
own) at the kick points of bench ``model``: the kicks agree within 0.04 mV (tt, band 2, 3.2 GHz:
-7.747 and +8.102 mV against -7.750 and +8.101; ss, band 0, 3.2 GHz: -7.052 and +5.904 against
-7.093 and +5.863; ss, band 2, 2.4 GHz: -5.106 and +5.163 against -5.122 and +5.149; ff, band 3,
3.2 GHz: -7.316 and +7.862 against -7.317 and +7.862), the pump delays within 0.1 ps and the
returned shares within 0.004. A form with the read quiet window first, with only the hold before
it, put the ss kicks 0.3 mV apart from the twin's in opposite directions, and was not taken. The
single run costs about half the CPU of the pair.

The following table lists what the run gives for each kick.

.. list-table::
   :header-rows: 1
   :widths: 25 75

   * - Figure
     - Definition
   * - vctrl at the kick
     - vctrl at the kick's earlier edge; more than 5 mV from the set point fails
   * - kick K and levels L_n
     - kick window less quiet window, averaged from 0.5 to 0.9 of a period after the kick's ref edge (K) and
       after each of the following six (L_1 to L_6)
   * - pump delay
     - time at which the difference reaches K / 2, less the middle of the ref and fb edge pair
   * - vdum offset
     - vdum - vctrl at its largest in the kick cycle, and at each following ref
       edge (printed as a comment)

The model moves vctrl while only one of up and down is high, from the earlier to the later of a
ref and fb edge pair, so its charge is centred between the two edges. On transistors the kick
lands later. The mean of the two kicks' delays is added to the dead time of the step, so d_b =
dead time + pump delay.

Kick charge. A pump that gave its DC current for the whole of the added 30 ps would move vctrl by
I 30 ps / C_lf. Each kick against that gives a share, s_up = K_late C_lf / (Iup 30 ps) and
s_dn = -K_early C_lf / (Idn 30 ps), with Iup and Idn the DC currents of the pump sweep in the
kicked band at the middle of each kick (vctrl at the kick plus K / 2; ``bias_step.kick_shares``,
``blocks.pump_shares``). The model takes the mean of the two as s. An early kick that raises
vctrl, a late one that lowers it, a current that is not positive or a share outside 0.25 to 1.5
fails.

Kick return. The levels of each kick are fitted as

    L_n / K - 1 = -rho (1 - a^n),        n = 1 to 6,

the form that section 1 gives for a single kick (``bias_step.fit_return``), the early kick giving
rho_dn and a_dn and the late one rho_up and a_up. a is searched from 0
to 0.95 in steps of 0.001 and rho follows by least squares for each a. A returned share outside
-0.5 to 0.9, or an rms misfit over 0.02 of the kick or a quarter of rho, whichever is larger,
fails, and so does a kick under 0.1 mV. The return is fitted only from the kick run's vctrl
record, never from the closed loop.

Kick point. The kick runs after the line and pump, in the band that the search keeps at the
input, at that band's lock point from the line curves just measured, held inside the window (at
vpre where the band does not reach one period), and at the input frequency, since the return is
counted in resets. Bench ``loop`` kicks once, in its own band at its own input. Bench ``model``
kicks at 3.2 GHz in the band kept there, scans the input range, and kicks again at the input of
the lowest bandwidth in its band. Each band then takes the s, rho and a of the nearest kicked band
(the higher on a tie), and the band of the lowest bandwidth its own, so the figure that the
bandwidth row reads and the agreement at 3.2 GHz each rest on a kick at their own lock point.

5. Figures
----------

The band at an input frequency is the band the search keeps with vctrl at vpre: from band 3
towards band 0, the first whose line lies between T/2 and 8T/7. A line long by under T/7 is kept
in every band, since the PFD still pairs its fb edge with the right ref edge after arming. The bandwidth is found as the loop bench finds it. The model starts in lock in that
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
     - largest ``|Iup - Idn|`` over their mean inside the control window, over all four bands
   * - pump_share_up, pump_share_down, pump_share
     - kick charge against the DC current of each kick, and their mean, which the model uses
       (section 4, kick charge)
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

6. What the model leaves out
----------------------------

The bias path is one first-order lag with a dead time, although the loop that sets vbp inside
rbias is of higher order. The pump current follows vctrl at once, although icp also comes through
vbp. One pump share, the mean of the early and the late kick, serves both directions (at ss the
two differ by a fifth), and the share and return of a kick at one lock point serve every vctrl of
the band. The return is counted in resets, so it is fitted at the input where it is used. Apart
from the lag the line delay is quasi-static, with one delay per vctrl. The transistor line's
first and last stages run about 0.5 ps slower when the reference edge and fb do not arrive
together, as in the cycle of a phase step, and the model has no such term (section 8). The taps
are taken at 50% duty for the word, and gate capacitance on vctrl besides C_lf is not counted.
The model is noiseless and gives no jitter.

7. Results
----------

The following table gives bench ``model`` at each corner (model, with parameters from the
schematic blocks), from the clean-clone sign-off run of commit 1d3f3c6, after the repair of the
pump and of the vbp loop in rbias and with the 520 fF loop capacitor, with the single kick run of
section 4 and its return taken for each direction.

.. list-table::
   :header-rows: 1
   :widths: 40 20 20 20

   * - Figure
     - tt
     - ss
     - ff
   * - bandwidth_min_mhz
     - 60.3 (2.5000 GHz, band 3)
     - 52.5 (2.4000 GHz, band 2)
     - 123.8 (3.2000 GHz, band 3)
   * - bandwidth_max_mhz
     - 119.0
     - 102.0
     - 132.9
   * - smallest lock margin inside the window, mV
     - 85.9
     - 54.7
     - 58.8
   * - pump_imbalance_pct
     - 0.22
     - 0.27
     - 0.15
   * - lock_time_us
     - 0.407
     - 0.407
     - 0.228 (no two-period start)
   * - reset delay, ps
     - 42.7
     - 60.26
     - 31.4
   * - sampler offset, ps
     - 3.5
     - 5.5
     - 2.5
   * - vpre, V / R_pre, ohm
     - 0.3372 / 4938
     - 0.3211 / 6772
     - 0.3540 / 3576
   * - vlo / vhi trip, V
     - 0.154 / 0.544
     - 0.136 / 0.516
     - 0.161 / 0.574
   * - CPU of the bench, s
     - 773
     - 746
     - 782

With the preset at 0.48 vdd the lowest bandwidths no longer come from lock points near the top
of the window. At ss the 2.4 GHz run with the preset moved to two periods of band 3 ends without
a lock flag: at that preset no band that the search keeps reaches one period inside the window,
so the search restarts until it fails. The row is at 3.2 GHz, where both starts lock.

The pump-ratio fault (``tests/faults/pump_ratio.patch``, the pump mirror ratio halved) reruns bench
``bandwidth`` at ss, which must fail the project row bandwidth_slowest (at least 40 MHz). That bench
measures only what the model's bandwidth reads at the input and band where bench ``model`` finds its
lowest bandwidth (2.4 GHz in band 2 at ss): the line of that band over the whole grid, the pump in
that band, C_lf, the bias step of the bias band, the reset overlap deck (reset delay and the PFD
width term) and the kick run in that band at its lock point for that input. The sampler offset,
vpre and the window trips are given in place of their decks, because the step response starts armed
at the lock point and reads no tap word, flag or preset. With the 520 fF loop capacitor the lowest
bandwidth has the least room at ss (52.5 MHz, against 60.3 MHz at tt), so the row names ss alone,
and bandwidth_low holds every corner. In the clean-clone run of 1d3f3c6 bench ``bandwidth`` gives
52.4 MHz and the fault 25.5 MHz.

8. Agreement with the transistors
---------------------------------

Bench ``loop`` runs the transistor loop at 3.2 GHz from the preset. From cycle 76 every
reference edge moves 30 ps late, and the run goes on for 42 cycles (until commit 585e86b the step
came at cycle 100 and the run went on for 46). Beside it the bench measures
the blocks of the kept band (the line over the grid, the pump, the reset overlap deck, the lag
bench in the bias band and the kick at the band's lock point for 3.2 GHz) and fits the model to
them. The model starts in lock in the same band, settles, and takes the same step
(``step.model_step``). Both records are the phase errors fb - ref - T from the step cycle on, each
taken less its own mean over the locked cycles before the step, since the static error has its
own row.

A DLL sees the step as a one-cycle error, so the line's response peaks near beta times 30 ps,
a few picoseconds, and the step is judged against that peak. The step part is the largest
``|model - transistor|`` over the 40 cycles from the step cycle on, as a share of the transistor
response's peak change. The bandwidth part is ``|f_model - f_transistor|`` over f_transistor, both
from the estimator of Loop dynamics, section 8. step_error_pct is the larger part and must be at
most 20. A record without an edge pair in a compared cycle, or one that gives no bandwidth, fails
the comparison.

The following table gives bench ``loop`` at each corner on the schematic, after the repair of the
pump's dummy follower and up cascode and of the vbp loop in rbias (runs ``loop_tt_c``,
``loop_ss_c`` and ``loop_ff_c`` of ``signoff sim``, each in its own folder), with
the loop capacitor at 450 fF. With 520 fF the clean-clone run of commit 1d3f3c6 gives a
step_error_pct of 13.26, 9.97 and 17.40% at tt, ss and ff (step parts 13.26, 9.16 and 17.40%,
bandwidth parts 2.77, 9.97 and 2.95%, transistor bandwidths 102.3, 91.3 and 127.3 MHz); the run
of 18f27da, with the step at cycle 100 and the kick run with its quiet twin, gave 13.27, 10.04
and 17.40%.

.. list-table::
   :header-rows: 1
   :widths: 40 20 20 20

   * - Figure
     - tt
     - ss
     - ff
   * - band, lock vctrl on transistors, V
     - 2, 0.397
     - 0, 0.320
     - 3, 0.367
   * - tau_b / d_b, ps
     - 100.3 / 148.2
     - 197.1 / 196.7
     - 75.8 / 103.2
   * - early / late kick, mV
     - -8.84 / 9.37
     - -8.09 / 6.85
     - -8.35 / 9.02
   * - pump share s
     - 0.850
     - 0.827
     - 0.887
   * - returned share rho_dn / rho_up
     - -0.013 / -0.007
     - 0.058 / -0.012
     - -0.013 / -0.005
   * - transistor / model peak change, ps
     - 4.38 / 4.86
     - 4.09 / 4.03
     - 5.19 / 5.83
   * - transistor / model bandwidth, MHz
     - 121.9 / 126.0
     - 109.3 / 122.9
     - 153.5 / 148.3
   * - step part / bandwidth part, %
     - 11.52 / 3.36
     - 8.03 / 12.46
     - 15.10 / 3.35
   * - step_error_pct (at most 20)
     - 11.52
     - 12.46
     - 15.10
   * - bench CPU, s
     - 1261
     - 1157
     - 1427

The row is met at every corner. At tt and ff the step part is set by the step cycle itself. There
the transistor's fb edge comes about 0.5 ps late (0.8 ps at ff) although no pump pulse has yet
acted on the line, because the last stage of the line runs slower when the reference edge no
longer arrives with it (and stage 1 runs slower in the next cycle for the same reason). The model
has one delay per vctrl and no such term. At ss the bandwidth part is the larger one: the model
takes the mean of the up and down shares, 0.90 and 0.75 there, and so recovers faster than the
transistors after the first, downward kick.

Before the kick was moved to cycle 24 (section 4), the kick at cycle 8 came while the pump and
rbias still settled from the operating point, and at ss it read 9.40 mV against the loop's own
8.33 mV. The model's share was then 0.99, and step_error_pct at ss 25.5% (run ``loop_ss_a``, before
the pump's cascode repair).
