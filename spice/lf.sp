* ------------------------------------------------------------------------------
* lf.sp  single-capacitor loop filter
* ------------------------------------------------------------------------------
.subckt lf vctrl vss
Clf vctrl vss {400f*cap_scale}
.ends lf
