pump dc currents at ss_cold
* ------------------------------------------------------------------------------
* dc_ss_cold.sp  up and down currents, the slow cold crossing
* ------------------------------------------------------------------------------
.param res_scale=1.2 cap_scale=1.2 vdd=0.665
.temp -40
.include $PDK_ROOT/asap7/models/ngspice/7nm_SS.pm
.include dc_core.sp
.end
