ckbuf clock buffer bench at ss_fast_rc
* ------------------------------------------------------------------------------
* ckbuf_ss_fast_rc.sp  clock buffer bench at ss under ff passives
* ------------------------------------------------------------------------------
.param res_scale=0.8 cap_scale=0.8 vdd=0.665
.temp 125
.include $PDK_ROOT/asap7/models/ngspice/7nm_SS.pm
.include ckbuf_core.sp
.end
