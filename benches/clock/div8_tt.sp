div8 divide-by-eight bench at tt
* ------------------------------------------------------------------------------
* div8_tt.sp  divide-by-eight bench at the typical corner
* ------------------------------------------------------------------------------
.param res_scale=1 cap_scale=1 vdd=0.7
.temp 25
.include $PDK_ROOT/asap7/models/ngspice/7nm_TT.pm
.include div8_core.sp
.end
