* ------------------------------------------------------------------------------
* pi_core.sp  tap 0 to strobe edges at one code
* ------------------------------------------------------------------------------

.param code=16
.param period=312.5p

.include ../../build/netlists/pislice.spice
.include ../../build/netlists/strobe.spice
.include ../../spice/pi.sp
.include fixture.sp
.options method=trap

* The run starts from zero node voltages, because the operating point at ff and
* -40 C does not converge. Three periods settle before the measured edges.
.tran 1p {start+5.3*period} 0 1p uic

* edges of the fourth period
.meas tran tap0_rise  when v(tap0)={vdd/2} rise=4
.meas tran dqs_rise   when v(dqs)={vdd/2}  rise=1 td={start+3*period}
.meas tran dqs_fall   when v(dqs)={vdd/2}  fall=1 td={start+3*period}
.meas tran dqs_next   when v(dqs)={vdd/2}  rise=2 td={start+3*period}
.meas tran idd_avg    avg  i(Vdd_dut)       from={start+3*period} to={start+4*period}
