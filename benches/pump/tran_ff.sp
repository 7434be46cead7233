pump locked pulse pairs, ff corner
* ------------------------------------------------------------------------------
* tran_ff.sp  vctrl drift per cycle at lock at ff
* ------------------------------------------------------------------------------

.param res_scale=0.8 cap_scale=0.8 vdd=0.735
.include $PDK_ROOT/asap7/models/ngspice/7nm_FF.pm
.temp -40

.include tran_core.sp

.end
