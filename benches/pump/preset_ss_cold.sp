pump preset settling through vwin and leakage at ss_cold
* ------------------------------------------------------------------------------
* preset_ss_cold.sp  preset settling and off leakage, the slow cold crossing
* ------------------------------------------------------------------------------
.param res_scale=1.2 cap_scale=1.2 vdd=0.665
.temp -40
.include $PDK_ROOT/asap7/models/ngspice/7nm_SS.pm
* Without a shunt on every node the operating point at -40 C is singular in
* rbias. 10 Gohm adds at most 0.07 nA to the leakage figures.
.options rshunt=1e10
.include preset_core.sp
.end
