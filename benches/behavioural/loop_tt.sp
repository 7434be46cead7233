behavioural retime-tap loop at 3.2 GHz, 30 ps short at arming, tt
* ------------------------------------------------------------------------------
* loop_tt.sp  closed behavioural loop from 30 ps short of lock
* ------------------------------------------------------------------------------

.param res_scale=1 cap_scale=1 vdd=0.7
.param period=312.5p

* Band 0 line is 282.5 ps long at this vctrl in the behavioural fit, with a
* delay gain of -554 ps/V there. Lock falls near 0.175 V, under the bottom of
* the 0.20 V window.
.param vstart=0.2205

.include blocks.sp
.temp 25

* rshunt puts 1 Gohm from every node to ground. Without it the operating point
* of some mixes of transistor and behavioural blocks stalls in source stepping.
* It draws 0.3 nA from vctrl, a static error under 0.01 ps.
.options method=trap rshunt=1e9

* ------------------------------------------------------------------------------
* Supply, clock and bias
* ------------------------------------------------------------------------------

Vdd      vdd      0        {vdd}
Vck      cksrc    0        pulse(0 {vdd} 0 20p 20p {period/2-20p} {period})
Rck      cksrc    ck_in    200
Ibias    ibias    0        10u

* ------------------------------------------------------------------------------
* Static controls, band 0 and code 16
* ------------------------------------------------------------------------------

Vband0   l_band0  0        0
Rband0   l_band0  band0    1k
Vband1   l_band1  0        0
Rband1   l_band1  band1    1k
Vpreset  l_preset 0        0
Rpreset  l_preset preset   1k
Vcode0   l_code0  0        0
Rcode0   l_code0  code0    1k
Vcode1   l_code1  0        0
Rcode1   l_code1  code1    1k
Vcode2   l_code2  0        0
Rcode2   l_code2  code2    1k
Vcode3   l_code3  0        0
Rcode3   l_code3  code3    1k
Vcode4   l_code4  0        {vdd}
Rcode4   l_code4  code4    1k
Vcode5   l_code5  0        0
Rcode5   l_code5  code5    1k

* Arm rises while ref is high in cycle 3, so the PFD takes it on that
* cycle's falling edge and sees fb first.
Varm     l_arm    0        pwl(0 0 {3*period+100p} 0 {3*period+120p} {vdd})
Rarm     l_arm    arm      1k

* ------------------------------------------------------------------------------
* Loop and its loads
* ------------------------------------------------------------------------------

xdut ck_in ibias band0 band1 arm preset code0 code1 code2 code3 code4 code5 clk_div
+ samp0 samp1 samp2 samp3 samp4 samp5 samp6 samp7 vlo vhi dqs_out vdd 0 retime_tap_beh

Cdqs     dqs_out  0        {20f*cap_scale}
Cclk     clk_div  0        {5f*cap_scale}

.ic v(xdut.vctrl)={vstart}

* ------------------------------------------------------------------------------
* Run, 80 cycles at a 1 ps step
* ------------------------------------------------------------------------------

.control
tran 1p 25n 0 1p
set wr_singlescale
set wr_vecnames
set numdgt=12
wrdata loop_tt.txt v(xdut.ref) v(xdut.fb) v(xdut.vctrl) v(xdut.up) v(xdut.dn) v(dqs_out) v(clk_div) v(samp0) v(samp1) v(samp2) v(samp3) v(samp4) v(samp5) v(samp6) v(samp7)
rusage all
.endc

.end
