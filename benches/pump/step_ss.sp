pump replica loop step, ss corner
* ------------------------------------------------------------------------------
* step_ss.sp  replica loop step response at ss
* ------------------------------------------------------------------------------

.param res_scale=1.2 cap_scale=1.2 vdd=0.665
.include $PDK_ROOT/asap7/models/ngspice/7nm_SS.pm
.temp 125

.include step_core.sp

.end
