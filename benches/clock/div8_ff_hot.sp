div8 divide-by-eight bench at ff_hot
* ------------------------------------------------------------------------------
* div8_ff_hot.sp  divide-by-eight bench at the fast hot low-supply crossing
* ------------------------------------------------------------------------------
.param res_scale=0.8 cap_scale=0.8 vdd=0.665
.temp 125
.include $PDK_ROOT/asap7/models/ngspice/7nm_FF.pm
.include div8_core.sp
.end
