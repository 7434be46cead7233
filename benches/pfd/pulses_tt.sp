pfd pulse widths at tt
* ------------------------------------------------------------------------------
* pulses_tt.sp  pfd pulse widths at 3.2 GHz, tt corner
* ------------------------------------------------------------------------------
.param res_scale=1 cap_scale=1 vdd=0.70
.temp 25
.include $PDK_ROOT/asap7/models/ngspice/7nm_TT.pm
.include pulses_core.sp
.end
