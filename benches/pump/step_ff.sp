pump replica loop step, ff corner
* ------------------------------------------------------------------------------
* step_ff.sp  replica loop step response at ff
* ------------------------------------------------------------------------------

.param res_scale=0.8 cap_scale=0.8 vdd=0.735
.include $PDK_ROOT/asap7/models/ngspice/7nm_FF.pm
.temp -40

.include step_core.sp

.end
