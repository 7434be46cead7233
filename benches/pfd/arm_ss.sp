pfd arming at ss
* ------------------------------------------------------------------------------
* arm_ss.sp  first pfd response after arming, ss corner
* ------------------------------------------------------------------------------
.param res_scale=1.2 cap_scale=1.2 vdd=0.665
.temp 125
.include $PDK_ROOT/asap7/models/ngspice/7nm_SS.pm
.include arm_core.sp
.end
