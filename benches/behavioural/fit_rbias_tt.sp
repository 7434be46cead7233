rbias fit sweep, tt corner
* ------------------------------------------------------------------------------
* fit_rbias_tt.sp  rbias DC sweep for the behavioural fit
* ------------------------------------------------------------------------------

.param res_scale=1 cap_scale=1 vdd=0.7
.include $PDK_ROOT/asap7/models/ngspice/7nm_TT.pm
.include ../../build/netlists/rbias.spice
.temp 25
.options method=trap

Vdd    vdd    0  {vdd}
Vctrl  vctrl  0  0.35
Ibias  ibias  0  10u

* pump master held near its diode voltage
Vicp   icp    0  0.3

Xrb vctrl ibias vbn vbp icp vdd 0 rbias

.control
dc vctrl 0.15 0.55 0.01
let icp_ua = -1e6*i(vicp)
let supply_ua = -1e6*i(vdd)
set wr_singlescale
set wr_vecnames
set numdgt=6
wrdata rbias_sweep.txt vbn vbp icp_ua vpre vlo vhi ibias supply_ua
rusage all
.endc
.end
