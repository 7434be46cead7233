pi interpolator and strobe, tt corner
* ------------------------------------------------------------------------------
* pi_tt.sp  interpolator and strobe edges at tt
* ------------------------------------------------------------------------------

.param res_scale=1 cap_scale=1 vdd=0.7
.include $PDK_ROOT/asap7/models/ngspice/7nm_TT.pm
.temp 25

.include pi_core.sp

.end
