ckbuf, div8 and tapsamp chain bench at ss_fast_rc
* ------------------------------------------------------------------------------
* chain_ss_fast_rc.sp  clock chain and samplers at ss under ff passives
* ------------------------------------------------------------------------------
.param res_scale=0.8 cap_scale=0.8 vdd=0.665
.temp 125
.include $PDK_ROOT/asap7/models/ngspice/7nm_SS.pm
.include chain_core.sp
.end
