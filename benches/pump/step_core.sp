* ------------------------------------------------------------------------------
* step_core.sp  replica loop response to a vctrl step
* ------------------------------------------------------------------------------

.include fixture.sp
.include ../../build/netlists/pump.spice
.include ../../build/netlists/rbias.spice
.include ../../build/netlists/banddec.spice
.include ../../build/netlists/vwin.spice
.options method=trap

.param low_level=0.3 high_level=0.4

Vdd           vdd       0         {vdd}
Vss           vss       0         0

* idle pump inputs
Vlow_src      low_src   0         0
Vhigh_src     high_src  0         {vdd}
Xdrv_up       low_src   up        vdd vss pump_drive
Xdrv_upb      high_src  upb       vdd vss pump_drive
Xdrv_dn       low_src   dn        vdd vss pump_drive
Xdrv_dnb      high_src  dnb       vdd vss pump_drive

* 100 mV steps up and down, 20 ps edges behind 200 ohm into the loop capacitor
Vstep         step_src  0         pwl(0 {low_level} 1n {low_level} 1.02n {high_level} 6n {high_level} 6.02n {low_level})
Rstep         step_src  vctrl     200
Clf           vctrl     vss       {0.4p*cap_scale}
Xbias         vctrl icp vpre vdd vss pump_bias
Xpump         up upb dn dnb icp vss vpre vctrl vdd vss pump

.control
tran 1p 11n

* tracking error of the replica node
let error_mv = 1e3 * (v(xpump.vrep) - v(vctrl))
meas tran rise_peak_mv   max error_mv from=1n to=6n
meas tran rise_dip_mv    min error_mv from=1n to=6n
meas tran rise_final_mv  find error_mv at=5.9n
meas tran fall_peak_mv   max error_mv from=6n to=11n
meas tran fall_dip_mv    min error_mv from=6n to=11n
meas tran fall_final_mv  find error_mv at=10.9n

* settling to 1 mV of the final error
let rise_band = abs(error_mv - rise_final_mv) gt 1
let fall_band = abs(error_mv - fall_final_mv) gt 1
meas tran rise_last when rise_band=0.5 fall=last from=1n to=6n
meas tran fall_last when fall_band=0.5 fall=last from=6n to=11n
let rise_settle_ps = 1e12 * (rise_last - 1n)
let fall_settle_ps = 1e12 * (fall_last - 6n)
print rise_settle_ps fall_settle_ps
wrdata pump_step.txt error_mv v(vctrl) v(xpump.vrep) v(xpump.vbp)
rusage totcputime
.endc
