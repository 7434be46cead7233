pump preset settling through vwin and leakage at ff_hot
* ------------------------------------------------------------------------------
* preset_ff_hot.sp  preset settling and off leakage, the fast hot crossing
* ------------------------------------------------------------------------------
.param res_scale=0.8 cap_scale=0.8 vdd=0.665
.temp 125
.include $PDK_ROOT/asap7/models/ngspice/7nm_FF.pm
.include preset_core.sp
.end
