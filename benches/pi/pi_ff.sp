pi interpolator and strobe, ff corner
* ------------------------------------------------------------------------------
* pi_ff.sp  interpolator and strobe edges at ff
* ------------------------------------------------------------------------------

.param res_scale=0.8 cap_scale=0.8 vdd=0.735
.include $PDK_ROOT/asap7/models/ngspice/7nm_FF.pm
.temp -40

.include pi_core.sp

.end
