pump preset settling through vwin and leakage at ss_cold
* ------------------------------------------------------------------------------
* preset_ss_cold.sp  preset settling and off leakage, the slow cold crossing
* ------------------------------------------------------------------------------
.param res_scale=1.2 cap_scale=1.2 vdd=0.665
.temp -40
.include $PDK_ROOT/asap7/models/ngspice/7nm_SS.pm
.include preset_core.sp
.end
