ckbuf clock buffer bench at ff
* ------------------------------------------------------------------------------
* ckbuf_ff.sp  clock buffer bench at the fast corner
* ------------------------------------------------------------------------------
.param res_scale=0.8 cap_scale=0.8 vdd=0.735
.temp -40
.include $PDK_ROOT/asap7/models/ngspice/7nm_FF.pm
.include ckbuf_core.sp
.end
