pump dc currents at ss_fast_rc
* ------------------------------------------------------------------------------
* dc_ss_fast_rc.sp  up and down currents, ss under ff passives
* ------------------------------------------------------------------------------
.param res_scale=0.8 cap_scale=0.8 vdd=0.665
.temp 125
.include $PDK_ROOT/asap7/models/ngspice/7nm_SS.pm
.include dc_core.sp
.end
