* ------------------------------------------------------------------------------
* lf.sp  single-capacitor loop filter
* ------------------------------------------------------------------------------
.subckt lf vctrl vss
Clf vctrl vss {600f*cap_scale}
.ends lf
