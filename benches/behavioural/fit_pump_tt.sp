rbias and pump DC sweep with up and down held, tt corner
* ------------------------------------------------------------------------------
* fit_pump_tt.sp  pump master voltage and output current for the fit
* ------------------------------------------------------------------------------

.param res_scale=1 cap_scale=1 vdd=0.7
.include $PDK_ROOT/asap7/models/ngspice/7nm_TT.pm
.include ../../build/netlists/rbias.spice
.include ../../build/netlists/pump.spice
.temp 25
.options method=trap

Vdd      vdd      0        {vdd}
Vforce   vforce   0        0.35
Vpreset  preset   0        0

* ------------------------------------------------------------------------------
* Up held
* ------------------------------------------------------------------------------

Ibias_u  ibias_u  0        10u
Xrb_u    vforce ibias_u vbn_u vbp_u icp_u vdd 0 rbias
Vup_u    up_u     0        {vdd}
Vupb_u   upb_u    0        0
Vdn_u    dn_u     0        0
Vdnb_u   dnb_u    0        {vdd}
Xcp_u    up_u upb_u dn_u dnb_u icp_u preset vpre_u vctrl_u vdd 0 pump
Vmeas_u  vforce   vctrl_u  0

* ------------------------------------------------------------------------------
* Down held
* ------------------------------------------------------------------------------

Ibias_d  ibias_d  0        10u
Xrb_d    vforce ibias_d vbn_d vbp_d icp_d vdd 0 rbias
Vup_d    up_d     0        0
Vupb_d   upb_d    0        {vdd}
Vdn_d    dn_d     0        {vdd}
Vdnb_d   dnb_d    0        0
Xcp_d    up_d upb_d dn_d dnb_d icp_d preset vpre_d vctrl_d vdd 0 pump
Vmeas_d  vforce   vctrl_d  0

.control
dc vforce 0.15 0.55 0.025
let iup_ua = -1e6*i(vmeas_u)
let idn_ua = 1e6*i(vmeas_d)
set wr_singlescale
set wr_vecnames
set numdgt=6
wrdata pump_sweep.txt icp_u icp_d iup_ua idn_ua
rusage all
.endc
.end
