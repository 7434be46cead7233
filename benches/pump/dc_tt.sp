pump dc currents, tt corner
* ------------------------------------------------------------------------------
* dc_tt.sp  up and down currents across the window at tt
* ------------------------------------------------------------------------------

.param res_scale=1 cap_scale=1 vdd=0.7
.include $PDK_ROOT/asap7/models/ngspice/7nm_TT.pm
.temp 25

.include dc_core.sp

.end
