div8 divide-by-eight bench at ff_slow_rc
* ------------------------------------------------------------------------------
* div8_ff_slow_rc.sp  divide-by-eight bench at ff under ss passives
* ------------------------------------------------------------------------------
.param res_scale=1.2 cap_scale=1.2 vdd=0.735
.temp -40
.include $PDK_ROOT/asap7/models/ngspice/7nm_FF.pm
.include div8_core.sp
.end
