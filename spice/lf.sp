* ------------------------------------------------------------------------------
* lf.sp  single-capacitor loop filter
* ------------------------------------------------------------------------------
.subckt lf vctrl vss
* 450 fF: the transistor loop at the slowest input of tt and ss needs three quarters of the
* 600 fF it had, while the model's highest bandwidth stays near 125 MHz under 160 (loop dynamics, section 7)
Clf vctrl vss {450f*cap_scale}
.ends lf
