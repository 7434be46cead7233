pump preset settling through vwin and leakage at ff_slow_rc
* ------------------------------------------------------------------------------
* preset_ff_slow_rc.sp  preset settling and off leakage, ff under ss passives
* ------------------------------------------------------------------------------
.param res_scale=1.2 cap_scale=1.2 vdd=0.735
.temp -40
.include $PDK_ROOT/asap7/models/ngspice/7nm_FF.pm
.include preset_core.sp
.end
