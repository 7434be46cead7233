.. ------------------------------------------------------------------------------
.. design_review.rst  findings on the plan and what covers them
.. ------------------------------------------------------------------------------

Design review
=============

The plan was read before design work by reviewers who had no part in it, with only the
specification and the plan to hand. Each failing case below was worked by hand from the plan,
the ASAP7 model cards and the kit's timing tables, and the plan was changed to remove it. No limit
of the specification was eased. The last column names the run that now covers the case, or says
plainly that nothing covers it yet.

1. Findings on the plan
-----------------------

The following table lists each finding with its severity, the fix taken into the plan and its
coverage.

.. list-table::
   :header-rows: 1
   :widths: 4 8 30 22 26

   * - No.
     - Severity
     - Failing case
     - Fix in the plan
     - Test or run
   * - 1
     - high
     - Locked at tt and 3.2 GHz, ref reached the PFD straight from the clock buffer while fb
       passed a tap buffer, so the loop locked one buffer delay short (about 25 ps) and the first
       tap spacing grew to about 61 ps.
     - A shaping stage 0 on the same biases. The PFD compares stage 0 with stage 8 through
       identical buffers and loads.
     - Bench ``loop`` at every corner prints ``static_error_ps`` and all eight locked tap
       spacings (``spacing0_ps`` to ``spacing7_ps``).
   * - 2
     - high
     - Samplers clocked from the ripple divider sampled 50 to 80 ps after the reference, so the
       locked word read 100/011, lock was never declared and loss of lock fired.
     - tapsamp samples on the PFD's ref copy, gated once in eight, and retimes the word into
       clk_div.
     - Block bench ``benches/clock/chain_tt.sp`` (and its ss and ff decks) runs ckbuf, div8, tap
       buffer copies and tapsamp at 2.4 and 3.2 GHz and prints the sampling instant after the ref
       pin (17.5 ps at tt, 24.8 ps at ss, 12.9 ps at ff) and the decoded word. Bench ``loop``
       prints the word of the closed loop (11110001 at every corner).
   * - 3
     - high
     - Taps 1 to 3 and 5 to 7 read 000/111 for any line from 0.80T to 1.14T, so the search kept a
       band 25 ps long and declared lock there; at ff and 2.4 GHz it raised search_fail although
       band 3 could lock.
     - samp0 samples fb on the ref edge, comparators flag vctrl at both window ends, the search
       keeps the slowest band that is short at the top of the window, and lock needs both flags
       clear.
     - Bench ``logic`` (cocotb around the model, tt parameters measured in the same run): cases
       ``lock_3g2``, ``lock_2g4`` and ``decoder_sweep`` (every line from T/2 to 5T/2). The sign
       flop (samp0) is printed by the chain bench for a line 20 ps short and long.
   * - 4
     - high
     - A band kept with its line 1.02T long at the preset was armed so that fb paired with the
       reference two edges later, vctrl ran off the bottom and the line stopped at 1.3T. A start
       preset at two periods was not rejected.
     - Preset at the top of the window, arm retimed on the falling edge of ref, every word but
       the one-period word restarts the search, and the decoder covers T/2 to 5T/2.
     - Bench ``loop`` arms on a ref falling edge with the line 30 ps short and prints the first
       cycle's error and its correction. Bench ``logic``: cases ``start_twice_period``,
       ``zero_period`` and ``decoder_sweep``; the two-period-word fault is caught by them.
   * - 5
     - high
     - At ss a band locking at 0.25 V gave a degenerated V-to-I under 2 uA, g fell to about
       0.6/R and the bandwidth to 31 to 36 MHz.
     - An amplifier loop forces vctrl across R, so g stays within 10% of 1/R; design centre
       90 MHz at tt.
     - Covered on transistors: bench ``loop`` at 3.2 GHz and ``make loop-2g4`` at 2.4 GHz give
       52.8 to 72.9 MHz at every corner (``doc/loop_dynamics.rst``, section 3). Bench ``model``
       scans 2.4 to 3.2 GHz in 25 MHz steps at every corner: 44.6 to 75.9 MHz (model), with the
       lowest points listed in the pending list (``bandwidth_margin``).
   * - 6
     - high
     - 12-fin starve devices near an inversion coefficient of 1 gave about 1.8 ps sigma per
       inverter and a worst spacing of 6 to 10 ps.
     - Starve devices and mirror masters of at least 32 fins at twice the minimum length, or an
       equivalent stack; the taps bench trims vctrl per seed.
     - The sizes are in the dstage and rbias schematics (two 16-fin devices at 40 nm in series).
       Bench ``taps`` trims vctrl per seed to one period on the line with its top-level loads, 20
       seeds: worst spacing 3.09, 3.52 and 3.20 ps at tt, ss and ff (nominal 1.02, 1.17 and
       1.02 ps), schematic (Matching, section 1).
   * - 7
     - high
     - With I0 fixed by ibias the band span fell from 1.59 at tt to 1.43 at ss and the overlap
       came out near -5%, a gap near 3.1 GHz.
     - I0 from a resistor ratio of vdd, so the span does not move with R; geometric band
       capacitors; overlap target 20% at ss.
     - Covered: bench ``bands`` prints every adjacent overlap at every corner, smallest 58.7% at
       tt, 38.4% at ss and 70.5% at ff, with the bias of case 13. ss transistors under ff passives
       are in ``doc/crossings.rst``.
   * - 8
     - medium
     - The lock flag needs 64 reads (512 cycles), settling at ss needs about 130 cycles, and
       about 780 FinFETs at 40 ms a step would take 60 to 125 minutes to the flag.
     - ``loop.locked`` comes from the settled phase error and the one-period word; the lock flag
       is shown in cocotb against the model; the loop records its time per step.
     - Bench ``loop`` prints ``settling_cycles``, ``loop_cpu_s`` and ``time_per_step_ms`` at
       every corner: about 1,200 FinFETs at 24 to 25 ms a step take 12 minutes of CPU for 90
       cycles, so the whole transistor loop serves at every corner. The make target for a full
       ss run to the lock flag is not built.

2. Second reading of the plan
-----------------------------

A second reading of the plan and the specification, with no simulation, gave four more cases.
The following table lists them with the rule each adds and its present coverage.

.. list-table::
   :header-rows: 1
   :widths: 4 30 30 26

   * - No.
     - Failing case
     - Rule taken into the design
     - Test or run
   * - 9
     - At ss the range row measures band 0 at vdd - 0.20 V but the search tests it at the preset,
       vdd - 0.22 V, where the line is about 3% slower. A band 0 of 304 to 312.5 ps passes the
       row yet reads long at 3.2 GHz and sets search_fail although the loop could lock.
     - In band 0 the search also accepts a line that reads long but under 8T/7 and arms the PFD.
       search_fail for an input above range is set only when vhi trips after arming in band 0.
     - dll_ctrl keeps a line long by under 8T/7 in every band (finding 28), and a band 0 that
       reads long beyond 8T/7 ends in search_fail, above range (failure 10.1). Bench ``logic``:
       cases ``above_range`` and ``input_scan``. At tt the line reaches 5.0 GHz, so the cases
       above and below range use frequencies beyond the measured reach, not 3.4 and 2.2 GHz,
       which lock.
   * - 10
     - The duty bench with ideal phases never sees the mismatch of the four stages and tap
       buffers between taps k and k+4, which at 0.8 ps per inverter is worth about 1.3% of duty.
     - The duty bench drives pi and strobe from the transistor dline with mismatch on all three,
       trims vctrl to one period for each seed, and reports the worst duty over all eight k.
     - Bench ``duty`` (``make duty``, outside the sign-off run for its CPU) drives pi and strobe
       from the transistor line with mismatch on line, buffers, pi and strobe, trims per seed and
       sweeps codes 8k and 8k+4: 47.20 to 53.46% at ss; 47.92 to 51.97% at tt from the waveforms
       of a run its own check stopped; no figures at ff, where the nominal run found no operating
       point at its trim (Matching, section 2). Rows duty_low and duty_high stay pending.
   * - 11
     - A model whose bandwidth is 50% off passes the agreement row, since the largest step
       difference in the first cycles stays under 20%, and the bandwidth rows then judge the
       wrong loop.
     - The agreement bench fits the loop bandwidth to both step responses and reports the larger
       of the step error and the relative bandwidth difference. Benches share no results, so the
       model's bandwidth needs 20% margin inside 40 to 160 MHz for the transistors to be inside.
     - Bench ``loop`` prints step_error_pct with both parts at every corner, with the step part
       now taken over the transistor response's peak deviation (finding 26). ``tests/test_step.py``
       checks the arithmetic.
   * - 12
     - dll_ctrl samples the register bus on clk_div, which the PHY cannot see, so a write of
       CODE near a clk_div edge can capture a mix of old and new bits and move the strobe by
       half a period.
     - The top level brings clk_div out and the register bus is synchronous to it, with stated
       setup and hold times.
     - The analog top ``spice/retime_tap.sp`` has clk_div as a port, and the README states the
       bus setup and hold. Bench ``logic``: case ``code_write_near_edge``.

3. Review of the first transistor loop
--------------------------------------

The first closed loop was read from its leaf netlists, hand-written levels, benches and the
waveforms of a clean-clone sign-off run, with short single-block runs at ss and at the crossings.
Each case below was checked against the figures of those runs before it was accepted. The plan
gained the fixed delay D0 in its bandwidth estimate. The following table lists the cases with their
fixes and coverage.

.. list-table::
   :header-rows: 1
   :widths: 4 8 30 22 26

   * - No.
     - Severity
     - Failing case
     - Fix
     - Test or run
   * - 13
     - high
     - ss, band 0, vctrl 0.42 to 0.465 V: node xp of the rbias copy sat at 0.27 to 0.29 V against
       vbn of 0.46 to 0.49 V, the copy was in triode and vbp bottomed at 0.10 V. icp moved 9 uA/V
       against about 67 uA/V intended and only the NMOS half of each stage responded, so a band
       spanned 1.29 and the overlap was -2.8%. With ss transistors under ff passives every band
       spanned about 1.15 and bands 1 and 2 left 2.59 to 2.78 GHz uncovered.
     - An amplifier holds the drain of the NMOS copy at 0.6 vdd by driving the
       follower that sets vbp, and the inverter PMOS and its starve stack were widened, so both
       halves follow vctrl to the top of the window.
     - Bench ``bands`` at every corner prints each band's span and every overlap (38.4% at
       ss, 58.7% at tt, 70.5% at ff). The crossings, ss transistors under ff passives among them
       (21.7% smallest), are in ``doc/crossings.rst``.
   * - 14
     - high
     - ss, 3.2 GHz loop: the error decayed from -3.73 to -2.46 ps over 86 cycles (r = 0.980,
       about 10 MHz) and was still drifting, yet printed as locked with 2.56 ps of static error.
     - The bias moves both halves of each stage (13), the loop that sets vbp settles in about
       1 ns at ss under a gate-capacitor compensation (failure 6.6), and ``locked`` needs the
       drift of the last 32 cycles under 0.005 ps a cycle.
     - Bench ``loop`` prints ``drift_ps_per_cycle`` and ``bandwidth_mhz``: at ss 73.1 MHz at
       3.2 GHz and 62.2 MHz at 2.4 GHz, drift 0.0004 and 0.0002 ps a cycle, locked.
   * - 15
     - high
     - f = k (1 - D0/T) / (2 pi R C_lf): R C_lf spread 2.25 times over the corners and
       (1 - D0/T) moved with band, corner and input frequency, together more than the four times
       between 40 and 160 MHz. At tt and 2.4 GHz the cold start gave r of about 0.63.
     - Pump ratio set by band in rbias (icp/I from 0.69 in band 0 to 0.27 in band 3),
       with more of the delay under current control. A FinFET gate capacitor for C_lf was tried and
       removed (failure 6.3).
     - Bench ``bands`` prints 1 - D0/T, Kdl and 5 icp Kdl at each lock point (spread
       1.63 times, was 3.0). Bench ``loop`` and ``make loop-2g4`` give all six bandwidths, 54.5 to
       76.9 MHz, inside 40 to 160 MHz with 20% margin (``doc/loop_dynamics.rst``, section 3).
   * - 16
     - high
     - ff, 2.4 GHz: vlo tripped at 0.28 vdd = 0.206 V, inside the window, and band 3 locked near
       0.222 V with about 18 mV of offset sigma on 2- and 4-fin pairs.
     - Ladder taps at 0.22 vdd and 0.78 vdd, 32-fin pairs with 16-fin, 80 nm loads and a
       gain stage, in leaf ``vwin``.
     - ``make flags`` (``benches/vwin/vwin_bench.py``) prints both trips, their sigma and
       their distance outside the window at every corner and crossing: 6.1 sigma or more
       outside, and 13.9 sigma or more from a lock point 50 mV inside.
   * - 17
     - medium
     - The vpre tap was about 109 kohm (131 kohm at ss), so 0.48 pF settled to 2 mV in about
       340 ns, while the preset bench drove it from 20 kohm. A search waiting 16 clk_div cycles
       would read band 0 at ss long.
     - vpre is driven by a unity-gain amplifier in ``vwin``.
     - Pump preset bench (``benches/pump/preset_*.sp``) through vwin, rbias, the pump and
       the loop capacitor: vctrl within 2 mV in 8.2 to 24.7 ns from 0 V, 0.20 V and power-up.
   * - 18
     - medium
     - ss, band 0: each switched-off band capacitor loaded its stage by about 0.2 fF. Band 0 at
       the top of the window was 305.6 ps against 312.5 ps, and doubled wire loads would lose
       3.2 GHz at ss.
     - Widened PMOS stacks and the mended bias take band 0 at the top of the window at ss to
       277.0 ps. The doubled-load study is not run in this design, see the pending list.
     - Bench ``bands`` prints ``fast_ps`` at every corner (277.0 ps at ss). A one-off
       doubled-load run gave 358.8 ps at ss, so 3.2 GHz is lost there with doubled loads.
   * - 19
     - medium
     - The ss loop started 3.7 ps short instead of 30 ps, and ff started cold from uic with up
       and upb not complementary (139 ps, then -42 ps). At tt and 2.4 GHz the operating point
       failed too.
     - The bench solves the operating point with preset held (sparse solver, 100 Mohm shunt,
       noopiter, nodeset of the arm latch) in the band it keeps, starts the loop from those node
       voltages, releases preset and arms on a ref falling edge (failure 6.7). With the preset at
       0.48 vdd the bench keeps the band that the search keeps, so the start error is what the
       product sees, and the 30 ps reference step after lock gives the large-signal response.
     - Bench ``loop`` prints ``start_error_ps`` and the step response at every corner (README).
   * - 20
     - medium
     - Bench bands held icp with an ideal source in place of the pump, the pump benches fed icp
       from an ideal current, and the preset bench drove vpre through 20 kohm.
     - Bench bands loads icp with the pump, the pump benches take icp from rbias and vpre
       from vwin, and the preset bench runs through vwin.
     - Benches ``bands`` and ``loop`` of the configuration, and the pump block benches
       (``make blocks-tt``).
   * - 21
     - high
     - ss, 0.665 V, -40 C: bench bands found no operating point at vctrl 0.20 to 0.30 V in any
       band, and with uic too few edges in band 0. A separate deck measured band 0 there at
       371.7 ps.
     - The fault lay in the bench's solver settings. The open-loop decks use the sparse solver
       with a 1 Gohm shunt.
     - Bench bands run once at ss, 0.665 V and -40 C: band 0 at the top 259.7 ps, band 3
       at the bottom 938.0 ps, smallest overlap 48.3% (``doc/crossings.rst``).
   * - 22
     - low
     - 2.4 GHz: the stimulus period was written with four significant digits (416.70 ps) while the
       measurement assumed 416.667 ps, a false drift of 0.033 ps a cycle that a 32-cycle window
       printed as 1.07 ps of jitter.
     - The decks write every period and pulse width in full.
     - Unit tests ``tests/test_loop.py`` and ``tests/test_line.py`` check the written
       period at 2.4 and 3.2 GHz; ``make loop-2g4`` runs the loop at 2.4 GHz.

4. Runs of the model and the logic
----------------------------------

The model's scan and the logic bench gave one more case. The following table gives it.

.. list-table::
   :header-rows: 1
   :widths: 4 8 30 30 28

   * - No.
     - Severity
     - Failing case
     - Rule taken into the design
     - Test or run
   * - 23
     - medium
     - The search keeps the first band that reads short at the preset, and the preset lies 13 mV
       (ss) to 23 mV (tt) under the top of the window, so a lock point can fall closer to the top
       than 50 mV. At ss a 50 mV margin at both ends leaves adjacent bands 3 to 12% apart, so no
       preset level can meet it at every input with the present line.
     - Not yet mended. vhi trips 39 to 51 mV above the top of the window, so such a lock
       holds, with a lower bandwidth.
     - Bench ``model`` prints ``lock_margin_min_mv`` at every corner. Pending list:
       ``lock_margin_search`` and ``bandwidth_margin``.


5. Review of the corners, logic and model
-----------------------------------------

The loop after the corners and the logic and model work was read again: every leaf netlist and
its device lengths against the kit's design rule manual, the bias loop broken at its follower, a
kick into vbp, dll_ctrl against the plan and in the cocotb harness, the bands bench and the closed
loop at the crossings, and the CPU of every bench piece by piece. The following table gives each
case, what was taken into the design, and what covers it now.

.. list-table::
   :header-rows: 1
   :widths: 4 8 30 30 28

   * - No.
     - Severity
     - Failing case
     - Rule taken into the design
     - Test or run
   * - 24
     - high
     - 96 devices of dstage, pump, rbias and vwin are drawn at 40, 80 or 100 nm, while the kit
       draws every gate at exactly 20 nm (design rule manual, GATE design rules, rule GATE.W.1).
     - Every FinFET at 20 nm, a longer device as a series stack of 20 nm devices.
     - ``tests/test_gate_length.py`` reads every built leaf netlist, every bench deck and the
       device lines that the Python benches write, and fails on any FinFET not at l = 20n. The
       starve stacks are two 20 nm devices of twice the fins (failure 1.7), and the bands bench
       meets its rows at every corner (the band 3 capacitors later grew to 1.48 fF for the lock
       margin, failure 2.12).
   * - 25
     - high
     - The loop that sets vbp has 19 to 23 degrees of phase margin at the cold corners and 7 to
       13 dB of DC gain hot at ss.
     - At least 45 degrees and 30 dB over the window at every corner and crossing.
     - Bench ``bias`` (``benches/rbias/loopgain.py``) measures both rbias loops by double
       injection over seven points of the window at every corner, with project rows for the vbp
       loop's phase margin and DC gain. It gives 73 degrees or more and 32 dB or more at the
       corners and the four crossings (``doc/crossings.rst``, failure 2.9).
   * - 26
     - high
     - The model's line followed vctrl at once, so its bandwidth read high at ss, and a step
       difference taken as a share of 30 ps could not fail.
     - The model carries the bias path as a dead time and a pole, fitted from the rbias step
       bench at each corner. The step part is taken over the transistor response's peak
       deviation. A make target runs the transistor loop at the model's lowest-bandwidth input.
     - Bench ``loop`` prints ``step_error_pct`` with both parts at every corner, and
       ``tests/test_step.py`` and ``tests/test_bias_step.py`` check the arithmetic and the fit.
       The model takes the pump's measured kick charge (pump share). The row misses at tt
       (51.9%) and has no figure at ss, where the model's step overshoots; ff gives 16.3%
       (failures 11.1 and 11.2, pending list). ``make loop-lowest`` records the transistor
       bandwidth at the lowest input (README): 50.0 and 59.2 MHz at tt and 113.4 and 125.8 MHz at
       ff from the start and the step, and at ss 65.3 MHz from the start but 37.9 MHz from the
       step, under 40 (failures 6.9 to 6.11, pending list).
   * - 27
     - medium
     - A CTRL write of 0x01 or 0x03 while locked restarted the search with loss_of_lock clear.
     - A write restarts only when the band in use changes, and every exit from lock sets
       loss_of_lock.
     - Bench ``logic``: cases ``ctrl_writes_automatic`` and ``ctrl_writes_manual`` write every
       CTRL value while locked.
   * - 28
     - medium
     - A line long at the preset was kept in band 0 only, so manual band 2 at 3.2 GHz ended in
       no lock, and lock points fell 14 to 29 mV under the window top.
     - A line long by under T/7 is kept in every band, and the preset moves to 0.48 vdd, where
       every kept band locks inside the window (failure 9.5). A band 0 long beyond 8T/7 ends in
       search_fail, above range (failure 10.1).
     - Bench ``logic``: cases ``kept_long_band1`` to ``kept_long_band3`` and ``input_scan``.
       Bench ``model`` prints ``lock_margin_min_mv``, a project row of at least 50 mV: 85.8,
       60.2 and 58.8 mV at tt, ss and ff in the clean-clone run of cca1472, with the band 3
       capacitors at 1.48 fF (``doc/loop_dynamics.rst``, section 6, failure 2.12).
   * - 29
     - medium
     - At or under 0.20 V the tail of amp 1 sits at 0 to 5 mV and its loop's unity-gain
       frequency falls to 83 MHz at ss and -40 C.
     - An input pair and tail that work at 0.20 V.
     - Bench ``bias`` prints amp 1's unity-gain frequency and tail voltage at 0.20 V, both
       project rows: 1.26 GHz or more and 45.7 mV or more at the corners with a slvt pair. At ss
       and -40 C the tail keeps 30.5 mV, under the 40 mV of the project row, with 1.79 GHz of
       unity gain (crossings, listed).
   * - 30
     - high
     - The sign-off run took 62 minutes and 350 CPU-minutes on 8 cores, twice its aim.
     - One transistor bench a corner (loop) with the step and the model in it, line decks of
       4 cycles, block benches of the kept band only in the loop bench, one band of the bias
       path in the others.
     - The CPU of every bench and corner from the clean-clone run is in the README. The whole run
       is still over 150 CPU-minutes.
   * - 31
     - low
     - The reset test counted unknown outputs only, which X-optimistic code can hide.
     - The reset test checks every register of dll_ctrl as well, with unknown tap samples and flags
       driven at its inputs.
     - Bench ``logic``: ``reset_unknown`` counts outputs and registers;
       ``tests/test_logic_bench.py`` plants three registers left unknown.
   * - 32
     - medium
     - CODE reaches the interpolator untimed, so a write while locked can cut a strobe pulse.
     - Retime CODE or step it one code a cycle, shown on transistors.
     - Not yet covered.
   * - 33
     - low
     - Stale facts: a 400 fF loop capacitor in the bandwidth estimates, a 1 Gohm shunt in the
       documents, a pump fixture lighter on vbp than the line, an unreferenced lock plot and no
       set-up step in the README.
     - Each mended. The estimates read the capacitor from ``spice/lf.sp``, the fixtures carry the
       line's 640 and 1,280 gate fins, and the lock plot is made by ``benches/loop/plot_loop.py``
       from a loop run.
     - ``tests/test_line.py`` reads the capacitor; the README names its set-up step.
   * - 34
     - high
     - At ss, 0.665 V and -40 C the loop bench found no preset operating point.
     - Find whether the bench or the circuit fails, and start the loop there.
     - The loop bench at ss, 0.665 V and -40 C (``doc/crossings.rst``, section 4, own-folder run
       ``m4_loop_sscold``): the preset operating point is found once the bench tries three solver
       settings in order (failure 2.11), so the bench failed, not the circuit, and the loop locks
       at 3.2 GHz in band 0 with 0.61 ps of static error and 88.5 MHz. ``tests/test_loop.py``
       checks the order of the settings and that a preset no setting solves fails.
   * - 35
     - high
     - With ss transistors under ff passives the 2.4 GHz loop locked at 206 MHz, over the limit.
     - Hold the bandwidth inside 40 to 160 MHz at the crossings too, and run the loop there.
     - The loop bench at 2.4 GHz with ss transistors under ff passives on the 20 nm devices
       (``doc/crossings.rst``, section 4, own-folder run ``n6_loop_ssT_ffP_2g4``): locked in
       band 3 at 61.4 MHz with the 450 fF loop capacitor, and at ss and -40 C the 3.2 GHz loop
       at 136.3 MHz. The loop at both inputs at every crossing is still open (pending list,
       ``crossings``).

6. Review of the 20 nm loop, the model's step and the sign-off cost
--------------------------------------------------------------------

The 20 nm loop with the 450 fF loop capacitor was read again: the closed transistor loop against
the model cycle by cycle at tt and ss, the kick, step, pump and line decks of bench model, the
operating points of the pump, rbias and dstage at both window ends, the bias loop bench against
transient kicks, the CPU of every deck, dll_ctrl around the model, and the README's main job on a
fresh clone. The following table gives each case, what was taken into the design, and what covers
it now.

.. list-table::
   :header-rows: 1
   :widths: 4 8 30 30 28

   * - No.
     - Severity
     - Failing case
     - Rule taken into the design
     - Test or run
   * - 36
     - high
     - The step error compared the raw phase-error records, and the transistor record carries its
       lock error (-0.650 ps at tt, -1.829 ps at ss 2.4 GHz) where the model's is near zero, so
       the offset alone made up 18.6 to 64.3% of the transistors' peak.
     - The response to a step is the change the step causes: each record less its own mean over
       the 16 cycles before the step, against the transistors' peak change.
     - ``tests/test_step.py``: ``test_records_that_differ_only_by_their_locks_agree`` (0%),
       ``test_the_lock_offset_is_not_taken_as_step_error`` and
       ``test_a_response_20_percent_high_gives_20_percent``; bench ``loop`` at every corner
       (clean-clone run of 1d3f3c6: 13.26, 9.97 and 17.40% at tt, ss and ff).
   * - 37
     - high
     - A one-pole decay with a free final value gave 37.9 MHz at ss 2.4 GHz where the same record
       gives 53.6 MHz from its closed-loop transfer, and a ringing model response gave no figure.
     - Every bandwidth comes from one estimator, ``measure.transfer_bandwidth_hz``: the -3 dB
       point, relative to its own DC value, of the closed-loop transfer whose impulse response
       the record gives. A free final value is never fitted, and a ringing response gives its
       figures.
     - ``tests/test_measure.py`` (known one- and two-pole responses, the first-order closed form
       of the architecture), ``tests/test_step.py::test_a_ringing_response_gives_figures``,
       ``tests/test_loop.py::test_agreement_rows_of_a_ringing_response_give_figures``;
       ``make loop-lowest`` at every corner (own-folder runs with the 520 fF capacitor: 59.0, 50.7 and 127.2 MHz from the step at the lowest inputs, Loop dynamics, section 9).
   * - 38
     - high
     - The kick deck held vctrl through 10 Mohm, and at ss the reset overlap walked it from
       0.3325 V to 0.53 V, above the window, while the share was divided by the currents at
       0.3325 V (share 1.073 against 0.83 to 0.87 from the loop).
     - A bench fixture holds vctrl at its set point and is released half a period before each
       kick, the kick runs in the band and at the vctrl where the loop locks, and the share is
       taken against the DC current at the middle of each kick.
     - Bench ``model`` prints vctrl at each kick and fails when it lies more than 5 mV from its
       set point (the kicks of bench model in the clean-clone run of 1d3f3c6 lie within 1.5 mV of their set points; failure 11.7).
   * - 39
     - high
     - Part of each kick (30, 21 and 24% at tt, ss and ss 2.4 GHz) returned to vctrl within 2 to
       4 cycles, which the model lacked, so its step response peaked 26 to 59% above the
       transistors'. The PFD also widens a small error more than a 30 ps one.
     - The return's cause was mended in the pump (finding 50); what remains is the model's return
       term, and the PFD's width for small and large errors is a second term, both with their
       equations in the model document (sections 1 and 8) and fitted from block decks, never
       from the closed loop.
     - Bench ``model``: kick deck and ``pfd_width_deck``; ``tests/test_model.py`` on both terms;
       bench ``loop`` at every corner (returned shares of -0.013 to 0.058 of the kick in the own-folder loop runs ``loop_*_c``; step error met at every corner in the clean-clone run of 18f27da, failure 11.9 for what remains).
   * - 40
     - medium
     - At ss the vbp loop's unity-gain frequency was 132 to 218 MHz against a loop bandwidth of
       115.6 MHz, and vbp took 2.06 ns from 10 to 90%.
     - The vbp loop's unity-gain frequency at least 480 MHz over the window at every corner and
       crossing (finding 48).
     - Bench ``bias``, project row ``bias_vbp_bandwidth`` at every corner: lowest 1212, 740 and 1539 MHz at tt, ss and ff, with 58.5 degrees and 32.8 dB or more (failure 2.13).
   * - 41
     - medium
     - At ss the up cascode's bias device ran at eight times the cascode's density, so the up
       cascode worked as a switch from 0.20 V up, the down side was in triode at 0.20 V, and
       several size comments were stale.
     - The up cascode stays in saturation over the window at tt and ss (gm/gds of 5 or more),
       the down current stays within the plan's 15% droop at both window ends, and every size
       comment states what the circuit does.
     - The pump DC deck (``benches/pump/dc_core.sp``) prints the up cascode's gm/gds and the
       down current over icp at 0.20 V, mid-window and the top: gm/gds of 6.0 or more at tt and
       ss, and a down current 12.0% under 5 icp at 0.20 V at ss (failure 4.11); bench ``model``'s
       row pump_imbalance at every corner (0.22, 0.27 and 0.15% in the clean-clone run of 18f27da; failures 4.11 and 4.12).
   * - 42
     - medium
     - Bench bias did not break amp 2's fixed-current loop.
     - Break it in the same bench.
     - Bench ``bias``, project rows ``bias_amp2_phase_margin`` and ``bias_amp2_gain`` at every corner: 67.6 degrees and 42.5 dB or more, and 64.9 degrees or more at the crossings.
   * - 43
     - high
     - The sign-off run took 316 CPU-minutes: bench logic and the two-period-word fault repeated
       the model's 47 block decks, bands repeated 20 line decks, the loop reran the sampler and
       window decks, and a failing solver attempt in bench bias cost 166 s.
     - Each bench measures only what its rows use, and each fault reruns the shortest bench its
       slip moves. Line decks try source stepping first, the pump sweep runs at 12.5 mV and the
       loop at a 1.5 ps step, each cut taken after a run showed the figures unchanged.
     - Bench ``decoder`` (row ``decoder_misreads``, fault ``two_period_word``), bench
       ``bandwidth`` (row ``bandwidth_slowest``, fault ``pump_ratio``),
       ``tests/test_block_decks.py``, ``tests/test_spice_runs.py``; every bench prints
       ``bench_cpu_s``, tabled in the README from the clean-clone run of 1d3f3c6 (118.6
       CPU-minutes, with the kick deck as one run of 38 periods and the loop's step at cycle 76).
   * - 44
     - medium
     - ``make loop-tt`` stopped on the model_agreement miss before it printed any figure, and
       took 32 minutes against the README's 20.
     - The main job prints every figure of its run, misses included, and then the rows that
       missed, and exits with the sign-off command's status. The README gives its measured time.
     - The ``loop-tt`` target of the Makefile; the README's main job (it now exits with the sign-off command's status after the figures and the missed rows; the README gives the CPU of the clean-clone run of 1d3f3c6, 982 s at tt).
   * - 45
     - low
     - Clearing override restarted the search where the plan said a write restarts only when the
       band in use changes.
     - Clearing override hands the band back to the search and restarts it, as the RTL, the
       README and the logic bench already had it.
     - Bench ``logic``, the CTRL cases.
   * - 46
     - high
     - Two estimators (the transfer's -3 dB point and a decay with a fixed final value) read the
       same record 53.6 to 58.5 MHz and could pass or fail one model by choice of method.
     - One estimator for every bandwidth, the fixed-final decay printed beside it only as a
       cross-check.
     - ``tests/test_measure.py``, ``tests/test_step.py::test_decay_cross_check_with_the_final_value_at_the_lock``;
       bench ``loop`` at every corner.
   * - 47
     - high
     - A model of the right peak and 30% lower bandwidth passed the step part, and one of
       inverted sign passed the bandwidth part.
     - Both parts stay and the row takes the larger.
     - ``tests/test_step.py``: ``test_right_peak_and_30_percent_lower_bandwidth_fails`` and
       ``test_a_model_of_inverted_sign_fails``.
   * - 48
     - medium
     - With ss transistors under ff passives a vbp loop at 400 MHz would be only 2.5 times
       faster than a phase loop at 160 MHz.
     - The vbp loop's unity-gain frequency at least 480 MHz at every corner and crossing.
     - Bench ``bias`` at the four crossings (``doc/crossings.rst``) (section 3): lowest 554 MHz, with ss transistors under ff passives.
   * - 49
     - medium
     - The aims added up to about 136 CPU-minutes before the benches still to come, and a
       pump-ratio fault aimed at a project row need not move a row against the specification's
       limit.
     - 130 CPU-minutes for the present benches and 180 with every bench, measured inside the
       full run; the pump-ratio fault reruns the model's bandwidth at the slowest input of its
       corner against the specification's 40 MHz.
     - The CPU table of the README from the clean-clone run; fault ``pump_ratio`` on row
       ``bandwidth_slowest`` (118.6 CPU-minutes against 130 in the clean-clone run of 1d3f3c6;
       the fault gives 25.5 MHz at ss against the 40 MHz limit, and the row runs at ss, where the
       lowest bandwidth has the least room with 520 fF).
   * - 50
     - high
     - The pump's dummy follower (about 11 uA of sink) closed vdum - vctrl only about 0.4 times
       a cycle after a kick, and the switches' common-source nodes handed the difference back to
       vctrl at each reset.
     - The dummy node stays within a few mV of vctrl through a kick: a follower sized for the
       pump current, with its offset held.
     - The pump's kick bench (``benches/pump/kick.py``) and bench ``model``'s kick deck print
       vdum - vctrl at each kick and the return over the following cycles (vdum - vctrl within 1.8 mV from the second cycle after a kick at every corner; failures 4.10 and 4.15).

7. Review of the strobe zero calibration
----------------------------------------

Bench ``dnl`` showed code 16 0.63 to 0.91 of a period after tap 0, because the interpolator and
strobe add 118 to 204 ps that the loop does not take out. The change proposed for it (a
comparator of the strobe against ref, a sweep of the codes after lock, and an offset added to
the code written) was read by a reviewer who had no part in it, with only the specification,
the plan and the proposal to hand. The following table gives the findings, numbered on from the
earlier ones.

.. list-table::
   :header-rows: 1
   :widths: 4 8 30 22 26

   * - No.
     - Severity
     - Failing case
     - Fix
     - Test or run
   * - 51
     - high
     - The first code past the decision leaves 0 to 1 LSB on its own, and a clocked sampler's
       aperture (12.9 to 24.8 ps after the ref pin, ff to ss) would put code 16 3.2 to 5.8 LSB
       late.
     - Leaf ``dqsarb``, a symmetric arbiter with identical input buffers and loads, with a
       deliberate skew of about half an LSB, a budget of every term and a recalibrate bit.
     - Bench ``dnl``: code 16 within 0.045, 0.648 and 0.603 LSB of T/4 at tt, ss and ff from the
       calibrated offset; cocotb cases ``calibration_spread`` and ``recalibration``. The
       arbiter's mismatch offset is not run (pending ``dqsarb_mismatch``).
   * - 52
     - medium
     - A clock load on ref alone unbalances the PFD and moves ref off tap 0.
     - ``dqsarb`` carries the same input inverter and load on fb as on ref.
     - Top level ``spice/retime_tap.sp``; every bench that includes it.
   * - 53
     - medium
     - The sampler kicks dqs_out once in eight cycles after calibration.
     - The arbiter's requests are gated by cal_en, which is high only during the sweep.
     - Cocotb case ``calibration_register`` (cal_en only during the sweep).
   * - 54
     - medium
     - One code a cycle in the register is not one LSB at the mixer (code 7 to 8 flips four
       bits).
     - Stepping is in the logic; the mixer-side check is the code-write runt run of the 64-code
       sweep.
     - Not covered yet (pending ``sweep_codes``).
   * - 55
     - medium
     - A loss of lock during the sweep could leave a calibration taken on a moving line.
     - Every exit from LOCK aborts the sweep and clears calibrated; the next lock calibrates again.
     - Cocotb case ``lock_lost_during_calibration``.
   * - 56
     - medium
     - Ideal phases leave out static error, tap mismatch and ref against tap 0.
     - The locked-loop sweep of the 64 codes carries the row too.
     - Not covered yet (pending ``sweep_codes``).
   * - 57
     - low
     - The cost of the sweep was understated.
     - 65 codes of 4 + 7 cycles, 715 clk_div cycles: 1.79 us at 3.2 GHz and 2.38 us at 2.4 GHz.
     - Cocotb case ``calibration_spread`` counts 715 cal_en cycles.
   * - 58
     - low
     - A jump to code 0 at the start of a sweep, a flickering comparator, an even read count,
       reads taken before a new code reaches the strobe, and no meaning for cal_fail.
     - The sweep starts at the present code, waits out the pipeline, takes a majority of 7 and
       accepts exactly one fall and one rise 29 to 35 codes apart; cal_fail leaves the offset at
       0 and the strobe must not be used.
     - Cocotb cases ``calibration_spread``, ``stuck_sampler``, ``flickering_sampler`` and
       ``code_write_during_calibration``; bench ``dnl`` prints half_codes (34, 35 and 32 at tt,
       ss and ff).
