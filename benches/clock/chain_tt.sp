ckbuf, div8 and tapsamp chain bench at tt
* ------------------------------------------------------------------------------
* chain_tt.sp  clock chain and sampler bench at the typical corner
* ------------------------------------------------------------------------------
.param res_scale=1 cap_scale=1 vdd=0.7
.temp 25
.include $PDK_ROOT/asap7/models/ngspice/7nm_TT.pm
.include chain_core.sp
.end
