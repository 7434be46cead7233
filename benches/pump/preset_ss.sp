pump preset settling through vwin and leakage, ss corner
* ------------------------------------------------------------------------------
* preset_ss.sp  preset settling and off leakage at ss
* ------------------------------------------------------------------------------

.param res_scale=1.2 cap_scale=1.2 vdd=0.665
.include $PDK_ROOT/asap7/models/ngspice/7nm_SS.pm
.temp 125

.include preset_core.sp

.end
