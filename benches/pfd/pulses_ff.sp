pfd pulse widths at ff
* ------------------------------------------------------------------------------
* pulses_ff.sp  pfd pulse widths at 3.2 GHz, ff corner
* ------------------------------------------------------------------------------
.param res_scale=0.8 cap_scale=0.8 vdd=0.735
.temp -40
.include $PDK_ROOT/asap7/models/ngspice/7nm_FF.pm
.include pulses_core.sp
.end
