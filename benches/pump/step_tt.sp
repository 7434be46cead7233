pump replica loop step, tt corner
* ------------------------------------------------------------------------------
* step_tt.sp  replica loop step response at tt
* ------------------------------------------------------------------------------

.param res_scale=1 cap_scale=1 vdd=0.7
.include $PDK_ROOT/asap7/models/ngspice/7nm_TT.pm
.temp 25

.include step_core.sp

.end
