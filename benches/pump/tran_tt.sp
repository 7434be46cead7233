pump locked pulse pairs, tt corner
* ------------------------------------------------------------------------------
* tran_tt.sp  vctrl drift per cycle at lock at tt
* ------------------------------------------------------------------------------

.param res_scale=1 cap_scale=1 vdd=0.7
.include $PDK_ROOT/asap7/models/ngspice/7nm_TT.pm
.temp 25

.include tran_core.sp

.end
