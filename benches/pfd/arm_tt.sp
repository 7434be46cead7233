pfd arming at tt
* ------------------------------------------------------------------------------
* arm_tt.sp  first pfd response after arming, tt corner
* ------------------------------------------------------------------------------
.param res_scale=1 cap_scale=1 vdd=0.70
.temp 25
.include $PDK_ROOT/asap7/models/ngspice/7nm_TT.pm
.include arm_core.sp
.end
