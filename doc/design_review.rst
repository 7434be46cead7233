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
     - Not yet covered: the logic and its cocotb bench are not built. The sign flop (samp0) is
       printed by the chain bench for a line 20 ps short and long.
   * - 4
     - high
     - A band kept with its line 1.02T long at the preset was armed so that fb paired with the
       reference two edges later, vctrl ran off the bottom and the line stopped at 1.3T. A start
       preset at two periods was not rejected.
     - Preset at the top of the window, arm retimed on the falling edge of ref, every word but
       the one-period word restarts the search, and the decoder covers T/2 to 5T/2.
     - Partly covered: bench ``loop`` arms on a ref falling edge with the line 30 ps short and
       prints the first cycle's error and its correction. The model and cocotb cases are not
       built.
   * - 5
     - high
     - At ss a band locking at 0.25 V gave a degenerated V-to-I under 2 uA, g fell to about
       0.6/R and the bandwidth to 31 to 36 MHz.
     - An amplifier loop forces vctrl across R, so g stays within 10% of 1/R; design centre
       90 MHz at tt.
     - Not yet covered: the rbias bench of dI/dvctrl and the model's bandwidth scan are not
       built.
   * - 6
     - high
     - 12-fin starve devices near an inversion coefficient of 1 gave about 1.8 ps sigma per
       inverter and a worst spacing of 6 to 10 ps.
     - Starve devices and mirror masters of at least 32 fins at twice the minimum length, or an
       equivalent stack; the taps bench trims vctrl per seed.
     - The sizes are in the dstage and rbias schematics (two 16-fin devices at 40 nm in series).
       The taps bench with 20 seeds is not built.
   * - 7
     - high
     - With I0 fixed by ibias the band span fell from 1.59 at tt to 1.43 at ss and the overlap
       came out near -5%, a gap near 3.1 GHz.
     - I0 from a resistor ratio of vdd, so the span does not move with R; geometric band
       capacitors; overlap target 20% at ss.
     - The rbias schematic takes I0 from vdd/2 across seven times R. Bench ``bands`` prints every
       adjacent overlap at every corner: 38.7% at tt, 63.1% at ff and -2.8% at ss, which is unmet
       and listed. The span still shrinks at ss, now from line current saturation near the top of
       the window.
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
     - Not yet covered: dll_ctrl is not built. The loop bench at ss measures band 0 at the preset
       (309.2 ps at 0.445 V) and starts there.
   * - 10
     - The duty bench with ideal phases never sees the mismatch of the four stages and tap
       buffers between taps k and k+4, which at 0.8 ps per inverter is worth about 1.3% of duty.
     - The duty bench drives pi and strobe from the transistor dline with mismatch on all three,
       trims vctrl to one period for each seed, and reports the worst duty over all eight k.
     - Not yet covered: the duty bench is not built.
   * - 11
     - A model whose bandwidth is 50% off passes the agreement row, since the largest step
       difference in the first cycles stays under 20%, and the bandwidth rows then judge the
       wrong loop.
     - The agreement bench fits the loop bandwidth to both step responses and reports the larger
       of the step error and the relative bandwidth difference; the bandwidth rows use the model
       corrected by that ratio.
     - Not yet covered: the model and the agreement bench are not built.
   * - 12
     - dll_ctrl samples the register bus on clk_div, which the PHY cannot see, so a write of
       CODE near a clk_div edge can capture a mix of old and new bits and move the strobe by
       half a period.
     - The top level brings clk_div out and the register bus is synchronous to it, with stated
       setup and hold times.
     - Partly covered: the analog top ``spice/retime_tap.sp`` has clk_div as a port. dll_ctrl and
       its timing are not built.
