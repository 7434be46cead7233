pump preset settling through vwin and leakage, ff corner
* ------------------------------------------------------------------------------
* preset_ff.sp  preset settling and off leakage at ff
* ------------------------------------------------------------------------------

.param res_scale=0.8 cap_scale=0.8 vdd=0.735
.include $PDK_ROOT/asap7/models/ngspice/7nm_FF.pm
.temp -40

.include preset_core.sp

.end
