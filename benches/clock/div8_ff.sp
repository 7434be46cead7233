div8 divide-by-eight bench at ff
* ------------------------------------------------------------------------------
* div8_ff.sp  divide-by-eight bench at the fast corner
* ------------------------------------------------------------------------------
.param res_scale=0.8 cap_scale=0.8 vdd=0.735
.temp -40
.include $PDK_ROOT/asap7/models/ngspice/7nm_FF.pm
.include div8_core.sp
.end
