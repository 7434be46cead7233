dstage fit run, four bands at five bias points, tt corner
* ------------------------------------------------------------------------------
* fit_dstage_tt.sp  open-loop dstage chains for the behavioural fit
* ------------------------------------------------------------------------------

.param res_scale=1 cap_scale=1 vdd=0.7
.include $PDK_ROOT/asap7/models/ngspice/7nm_TT.pm
.include ../../build/netlists/dstage.spice
.include ../../build/netlists/tapbuf.spice
.temp 25
.options method=trap

* ------------------------------------------------------------------------------
* One chain, loaded as inside dline
* ------------------------------------------------------------------------------

.subckt chain ck vbn vbp t0 t1 t2 vdd vss
xdrv ck in vdd vss tapbuf
xs0  in s0 vbn vbp t0 t1 t2 vdd vss dstage
xs1  s0 s1 vbn vbp t0 t1 t2 vdd vss dstage
xs2  s1 s2 vbn vbp t0 t1 t2 vdd vss dstage
xs3  s2 s3 vbn vbp t0 t1 t2 vdd vss dstage
xs4  s3 s4 vbn vbp t0 t1 t2 vdd vss dstage
xs5  s4 s5 vbn vbp t0 t1 t2 vdd vss dstage
xs6  s5 s6 vbn vbp t0 t1 t2 vdd vss dstage
xb0a s0 o0 vdd vss tapbuf
xb0b s0 d0 vdd vss tapbuf
xb1a s1 o1 vdd vss tapbuf
xb1b s1 d1 vdd vss tapbuf
xb2a s2 o2 vdd vss tapbuf
xb2b s2 d2 vdd vss tapbuf
xb3a s3 o3 vdd vss tapbuf
xb3b s3 d3 vdd vss tapbuf
xb4a s4 o4 vdd vss tapbuf
xb4b s4 d4 vdd vss tapbuf
xb5a s5 o5 vdd vss tapbuf
xb5b s5 d5 vdd vss tapbuf
xb6a s6 o6 vdd vss tapbuf
Cw_in in vss {0.5f*cap_scale}
Cw_s0 s0 vss {0.5f*cap_scale}
Cw_s1 s1 vss {0.5f*cap_scale}
Cw_s2 s2 vss {0.5f*cap_scale}
Cw_s3 s3 vss {0.5f*cap_scale}
Cw_s4 s4 vss {0.5f*cap_scale}
Cw_s5 s5 vss {0.5f*cap_scale}
Cw_s6 s6 vss {0.5f*cap_scale}
Co0 o0 vss {4f*cap_scale}
Co1 o1 vss {4f*cap_scale}
Co2 o2 vss {4f*cap_scale}
Co3 o3 vss {4f*cap_scale}
Co4 o4 vss {4f*cap_scale}
Co5 o5 vss {4f*cap_scale}
Co6 o6 vss {4f*cap_scale}
Cd0 d0 vss {3f*cap_scale}
Cd1 d1 vss {3f*cap_scale}
Cd2 d2 vss {3f*cap_scale}
Cd3 d3 vss {3f*cap_scale}
Cd4 d4 vss {3f*cap_scale}
Cd5 d5 vss {3f*cap_scale}
.ends chain

* ------------------------------------------------------------------------------
* Supply, clock and band levels
* ------------------------------------------------------------------------------

Vdd   vdd   0     {vdd}
Vck   cksrc 0     pulse(0 {vdd} 0 20p 20p 136.25p 312.5p)
Rck   cksrc ck    200
Von   on    0     {vdd}
Voff  off   0     0

* Bias staircase at vctrl 0.15, 0.25, 0.35, 0.45 and 0.55 V from the rbias
* sweep, 1.25 ns a level. Steps fall between clock edges.
Vbn   vbn   0     pwl(0 0.35415 1.2n 0.35415 1.21n 0.38712 2.45n 0.38712 2.46n 0.41679 3.7n 0.41679 3.71n 0.44935 4.95n 0.44935 4.96n 0.50402)
Vbp   vbp   0     pwl(0 0.32355 1.2n 0.32355 1.21n 0.27518 2.45n 0.27518 2.46n 0.22336 3.7n 0.22336 3.71n 0.16607 4.95n 0.16607 4.96n 0.11689)

* ------------------------------------------------------------------------------
* Chains, band 0 to band 3
* ------------------------------------------------------------------------------

xc0 ck vbn vbp off off off vdd 0 chain
xc1 ck vbn vbp on  off off vdd 0 chain
xc2 ck vbn vbp on  on  off vdd 0 chain
xc3 ck vbn vbp on  on  on  vdd 0 chain

.control
tran 1p 6.25n 0 1p
set wr_singlescale
set wr_vecnames
set numdgt=12
wrdata dstage_fit.txt v(ck) v(xc0.in) v(xc0.s0) v(xc0.s1) v(xc0.s5) v(xc0.o0) v(xc0.o1) v(xc0.o5) v(xc1.s1) v(xc1.s5) v(xc1.o1) v(xc1.o5) v(xc2.s1) v(xc2.s5) v(xc2.o1) v(xc2.o5) v(xc3.s1) v(xc3.s5) v(xc3.o1) v(xc3.o5) v(xc0.s0) v(xc1.s0) v(xc2.s0) v(xc3.s0) v(xc1.in) v(xc2.in) v(xc3.in)
rusage all
.endc
.end
