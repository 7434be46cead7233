pump dc currents, ff corner
* ------------------------------------------------------------------------------
* dc_ff.sp  up and down currents across the window at ff
* ------------------------------------------------------------------------------

.param res_scale=0.8 cap_scale=0.8 vdd=0.735
.include $PDK_ROOT/asap7/models/ngspice/7nm_FF.pm
.temp -40

.include dc_core.sp

.end
