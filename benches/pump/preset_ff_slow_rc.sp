pump preset settling through vwin and leakage at ff_slow_rc
* ------------------------------------------------------------------------------
* preset_ff_slow_rc.sp  preset settling and off leakage, ff under ss passives
* ------------------------------------------------------------------------------
.param res_scale=1.2 cap_scale=1.2 vdd=0.735
.temp -40
.include $PDK_ROOT/asap7/models/ngspice/7nm_FF.pm
* As at ss and -40 C, the operating point at -40 C needs a shunt on every
* node, or rbias leaves the matrix singular.
.options rshunt=1e10
.include preset_core.sp
.end
