pfd arming at ff
* ------------------------------------------------------------------------------
* arm_ff.sp  first pfd response after arming, ff corner
* ------------------------------------------------------------------------------
.param res_scale=0.8 cap_scale=0.8 vdd=0.735
.temp -40
.include $PDK_ROOT/asap7/models/ngspice/7nm_FF.pm
.include arm_core.sp
.end
