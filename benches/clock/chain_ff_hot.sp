ckbuf, div8 and tapsamp chain bench at ff_hot
* ------------------------------------------------------------------------------
* chain_ff_hot.sp  clock chain and samplers at the fast hot crossing
* ------------------------------------------------------------------------------
.param res_scale=0.8 cap_scale=0.8 vdd=0.665
.temp 125
.include $PDK_ROOT/asap7/models/ngspice/7nm_FF.pm
.include chain_core.sp
.end
