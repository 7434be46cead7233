pfd reset recovery at tt
* ------------------------------------------------------------------------------
* recovery_tt.sp  next ref edge just after the reset, tt corner
* ------------------------------------------------------------------------------
.param res_scale=1 cap_scale=1 vdd=0.70
.temp 25
.include $PDK_ROOT/asap7/models/ngspice/7nm_TT.pm
* fb lags in ps, spread around this corner's reset release
.param lag1=150 lag2=180 lag3=190 lag4=200 lag5=210 lag6=220 lag7=230 lag8=250
.include recovery_core.sp
.end
