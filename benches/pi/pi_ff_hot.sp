pi interpolator and strobe at ff_hot
* ------------------------------------------------------------------------------
* pi_ff_hot.sp  interpolator and strobe edges, the fast hot crossing
* ------------------------------------------------------------------------------
.param res_scale=0.8 cap_scale=0.8 vdd=0.665
.temp 125
.include $PDK_ROOT/asap7/models/ngspice/7nm_FF.pm
.include pi_core.sp
.end
