ckbuf clock buffer bench at ss
* ------------------------------------------------------------------------------
* ckbuf_ss.sp  clock buffer bench at the slow corner
* ------------------------------------------------------------------------------
.param res_scale=1.2 cap_scale=1.2 vdd=0.665
.temp 125
.include $PDK_ROOT/asap7/models/ngspice/7nm_SS.pm
.include ckbuf_core.sp
.end
