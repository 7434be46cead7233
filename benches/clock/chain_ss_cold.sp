ckbuf, div8 and tapsamp chain bench at ss_cold
* ------------------------------------------------------------------------------
* chain_ss_cold.sp  clock chain and samplers at the slow cold crossing
* ------------------------------------------------------------------------------
.param res_scale=1.2 cap_scale=1.2 vdd=0.665
.temp -40
.include $PDK_ROOT/asap7/models/ngspice/7nm_SS.pm
.include chain_core.sp
.end
