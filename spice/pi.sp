* ------------------------------------------------------------------------------
* pi.sp  two matched interpolator slices for the strobe edges
* ------------------------------------------------------------------------------

.subckt pi tap0 tap1 tap2 tap3 tap4 tap5 tap6 tap7 code0 code1 code2 code3 code4 code5 ea eb vdd vss

* slice A on taps k and k+1
Xslice_a tap0 tap1 tap2 tap3 tap4 tap5 tap6 tap7 code0 code1 code2 code3 code4 code5 ea vdd vss pislice

* slice B on taps k+4 and k+5
Xslice_b tap4 tap5 tap6 tap7 tap0 tap1 tap2 tap3 code0 code1 code2 code3 code4 code5 eb vdd vss pislice

.ends pi
