div8 divide-by-eight bench at ss
* ------------------------------------------------------------------------------
* div8_ss.sp  divide-by-eight bench at the slow corner
* ------------------------------------------------------------------------------
.param res_scale=1.2 cap_scale=1.2 vdd=0.665
.temp 125
.include $PDK_ROOT/asap7/models/ngspice/7nm_SS.pm
.include div8_core.sp
.end
