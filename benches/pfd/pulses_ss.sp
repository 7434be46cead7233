pfd pulse widths at ss
* ------------------------------------------------------------------------------
* pulses_ss.sp  pfd pulse widths at 3.2 GHz, ss corner
* ------------------------------------------------------------------------------
.param res_scale=1.2 cap_scale=1.2 vdd=0.665
.temp 125
.include $PDK_ROOT/asap7/models/ngspice/7nm_SS.pm
.include pulses_core.sp
.end
