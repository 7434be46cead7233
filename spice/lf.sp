* ------------------------------------------------------------------------------
* lf.sp  single-capacitor loop filter
* ------------------------------------------------------------------------------
.subckt lf vctrl vss
* 450 fF raises the slowest bandwidths by a third and keeps the highest near 125 MHz
* (Loop dynamics, section 7)
Clf vctrl vss {450f*cap_scale}
.ends lf
