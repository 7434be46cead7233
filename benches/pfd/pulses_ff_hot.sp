pfd pulse widths at ff_hot
* ------------------------------------------------------------------------------
* pulses_ff_hot.sp  pfd pulse widths, the fast hot crossing
* ------------------------------------------------------------------------------
.param res_scale=0.8 cap_scale=0.8 vdd=0.665
.temp 125
.include $PDK_ROOT/asap7/models/ngspice/7nm_FF.pm
.include pulses_core.sp
.end
