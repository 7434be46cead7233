ckbuf, div8 and tapsamp chain bench at ff
* ------------------------------------------------------------------------------
* chain_ff.sp  clock chain and sampler bench at the fast corner
* ------------------------------------------------------------------------------
.param res_scale=0.8 cap_scale=0.8 vdd=0.735
.temp -40
.include $PDK_ROOT/asap7/models/ngspice/7nm_FF.pm
.include chain_core.sp
.end
