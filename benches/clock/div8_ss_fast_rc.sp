div8 divide-by-eight bench at ss_fast_rc
* ------------------------------------------------------------------------------
* div8_ss_fast_rc.sp  divide-by-eight bench at ss under ff passives
* ------------------------------------------------------------------------------
.param res_scale=0.8 cap_scale=0.8 vdd=0.665
.temp 125
.include $PDK_ROOT/asap7/models/ngspice/7nm_SS.pm
.include div8_core.sp
.end
