ckbuf clock buffer bench at tt
* ------------------------------------------------------------------------------
* ckbuf_tt.sp  clock buffer bench at the typical corner
* ------------------------------------------------------------------------------
.param res_scale=1 cap_scale=1 vdd=0.7
.temp 25
.include $PDK_ROOT/asap7/models/ngspice/7nm_TT.pm
.include ckbuf_core.sp
.end
