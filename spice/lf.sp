* ------------------------------------------------------------------------------
* lf.sp  single-capacitor loop filter
* ------------------------------------------------------------------------------
.subckt lf vctrl vss
* 520 fF holds the highest bandwidth (ff) near 133 MHz and the lowest (ss) over 50 MHz once
* the pump's dummy and the vbp loop were repaired (Loop dynamics, section 9)
Clf vctrl vss {520f*cap_scale}
.ends lf
