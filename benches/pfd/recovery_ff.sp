pfd reset recovery at ff
* ------------------------------------------------------------------------------
* recovery_ff.sp  next ref edge just after the reset, ff corner
* ------------------------------------------------------------------------------
.param res_scale=0.8 cap_scale=0.8 vdd=0.735
.temp -40
.include $PDK_ROOT/asap7/models/ngspice/7nm_FF.pm
* fb lags in ps, spread around this corner's reset release
.param lag1=180 lag2=210 lag3=220 lag4=230 lag5=240 lag6=250 lag7=260 lag8=280
.include recovery_core.sp
.end
