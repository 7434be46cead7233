pi interpolator and strobe, ss corner
* ------------------------------------------------------------------------------
* pi_ss.sp  interpolator and strobe edges at ss
* ------------------------------------------------------------------------------

.param res_scale=1.2 cap_scale=1.2 vdd=0.665
.include $PDK_ROOT/asap7/models/ngspice/7nm_SS.pm
.temp 125

.include pi_core.sp

.end
