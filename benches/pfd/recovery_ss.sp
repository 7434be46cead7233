pfd reset recovery at ss
* ------------------------------------------------------------------------------
* recovery_ss.sp  next ref edge just after the reset, ss corner
* ------------------------------------------------------------------------------
.param res_scale=1.2 cap_scale=1.2 vdd=0.665
.temp 125
.include $PDK_ROOT/asap7/models/ngspice/7nm_SS.pm
* fb lags in ps, spread around this corner's reset release
.param lag1=120 lag2=140 lag3=150 lag4=160 lag5=170 lag6=180 lag7=190 lag8=210
.include recovery_core.sp
.end
