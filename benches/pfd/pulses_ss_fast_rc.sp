pfd pulse widths at ss_fast_rc
* ------------------------------------------------------------------------------
* pulses_ss_fast_rc.sp  pfd pulse widths, ss under ff passives
* ------------------------------------------------------------------------------
.param res_scale=0.8 cap_scale=0.8 vdd=0.665
.temp 125
.include $PDK_ROOT/asap7/models/ngspice/7nm_SS.pm
.include pulses_core.sp
.end
