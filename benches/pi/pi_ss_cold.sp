pi interpolator and strobe at ss_cold
* ------------------------------------------------------------------------------
* pi_ss_cold.sp  interpolator and strobe edges, the slow cold crossing
* ------------------------------------------------------------------------------
.param res_scale=1.2 cap_scale=1.2 vdd=0.665
.temp -40
.include $PDK_ROOT/asap7/models/ngspice/7nm_SS.pm
.include pi_core.sp
.end
