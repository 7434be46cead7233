ckbuf, div8 and tapsamp chain bench at ff_slow_rc
* ------------------------------------------------------------------------------
* chain_ff_slow_rc.sp  clock chain and samplers at ff under ss passives
* ------------------------------------------------------------------------------
.param res_scale=1.2 cap_scale=1.2 vdd=0.735
.temp -40
.include $PDK_ROOT/asap7/models/ngspice/7nm_FF.pm
.include chain_core.sp
.end
