pump locked pulse pairs, ss corner
* ------------------------------------------------------------------------------
* tran_ss.sp  vctrl drift per cycle at lock at ss
* ------------------------------------------------------------------------------

.param res_scale=1.2 cap_scale=1.2 vdd=0.665
.include $PDK_ROOT/asap7/models/ngspice/7nm_SS.pm
.temp 125

.include tran_core.sp

.end
