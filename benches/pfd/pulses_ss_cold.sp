pfd pulse widths at ss_cold
* ------------------------------------------------------------------------------
* pulses_ss_cold.sp  pfd pulse widths, the slow cold crossing
* ------------------------------------------------------------------------------
.param res_scale=1.2 cap_scale=1.2 vdd=0.665
.temp -40
.include $PDK_ROOT/asap7/models/ngspice/7nm_SS.pm
.include pulses_core.sp
.end
