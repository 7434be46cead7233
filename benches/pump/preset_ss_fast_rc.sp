pump preset settling through vwin and leakage at ss_fast_rc
* ------------------------------------------------------------------------------
* preset_ss_fast_rc.sp  preset settling and off leakage, ss under ff passives
* ------------------------------------------------------------------------------
.param res_scale=0.8 cap_scale=0.8 vdd=0.665
.temp 125
.include $PDK_ROOT/asap7/models/ngspice/7nm_SS.pm
.include preset_core.sp
.end
