pump dc currents at ff_hot
* ------------------------------------------------------------------------------
* dc_ff_hot.sp  up and down currents, the fast hot crossing
* ------------------------------------------------------------------------------
.param res_scale=0.8 cap_scale=0.8 vdd=0.665
.temp 125
.include $PDK_ROOT/asap7/models/ngspice/7nm_FF.pm
.include dc_core.sp
.end
