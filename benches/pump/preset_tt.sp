pump preset settling through vwin and leakage, tt corner
* ------------------------------------------------------------------------------
* preset_tt.sp  preset settling and off leakage at tt
* ------------------------------------------------------------------------------

.param res_scale=1 cap_scale=1 vdd=0.7
.include $PDK_ROOT/asap7/models/ngspice/7nm_TT.pm
.temp 25

.include preset_core.sp

.end
