pump dc currents, ss corner
* ------------------------------------------------------------------------------
* dc_ss.sp  up and down currents across the window at ss
* ------------------------------------------------------------------------------

.param res_scale=1.2 cap_scale=1.2 vdd=0.665
.include $PDK_ROOT/asap7/models/ngspice/7nm_SS.pm
.temp 125

.include dc_core.sp

.end
