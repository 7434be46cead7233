pi interpolator and strobe at ff_slow_rc
* ------------------------------------------------------------------------------
* pi_ff_slow_rc.sp  interpolator and strobe edges, ff under ss passives
* ------------------------------------------------------------------------------
.param res_scale=1.2 cap_scale=1.2 vdd=0.735
.temp -40
.include $PDK_ROOT/asap7/models/ngspice/7nm_FF.pm
.include pi_core.sp
.end
