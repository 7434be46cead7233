* ------------------------------------------------------------------------------
* preset_core.sp  preset settling and off leakage
* ------------------------------------------------------------------------------

.include fixture.sp
.include ../../build/netlists/pump.spice
.options method=trap

Vdd           vdd       0         {vdd}
Vss           vss       0         0

* idle pump inputs
Vlow_src      low_src   0         0
Vhigh_src     high_src  0         {vdd}
Xdrv_up       low_src   up        vdd vss pump_drive
Xdrv_upb      high_src  upb       vdd vss pump_drive
Xdrv_dn       low_src   dn        vdd vss pump_drive
Xdrv_dnb      high_src  dnb       vdd vss pump_drive

* preset level behind the bias block's output resistance
Vpre_level    pre_level 0         {vdd-0.22}

* settling from power-up and from the window bottom
Vpreset_src   preset_src 0        pwl(0 0 1n 0 1.02n {vdd})
Xdrv_preset   preset_src preset   vdd vss pump_drive
.subckt pump_preset_bench up upb dn dnb preset pre_level vctrl vdd vss
Xicp          icp       vdd vss   pump_icp_source
Rpre          pre_level vpre      {20k*res_scale}
Xpump         up upb dn dnb icp preset vpre vctrl vdd vss pump
Clf           vctrl     vss       {0.4p*cap_scale}
.ends pump_preset_bench
Xzero         up upb dn dnb preset pre_level vctrl_zero   vdd vss pump_preset_bench
Xbottom       up upb dn dnb preset pre_level vctrl_bottom vdd vss pump_preset_bench
.ic v(vctrl_zero)=0 v(vctrl_bottom)=0.2

* off leakage with vctrl held at the window ends
Vforce_lo     force_lo  0         0.2
Vforce_hi     force_hi  0         {vdd-0.2}
.subckt pump_leak_bench up upb dn dnb pre_level vforce vdd vss
Xicp          icp       vdd vss   pump_icp_source
Vleak         pre_level pre_meas  0
Rpre          pre_meas  vpre      {20k*res_scale}
Xpump         up upb dn dnb icp vss vpre vctrl vdd vss pump
Vmeas         vctrl     vforce    0
.ends pump_leak_bench
Xleak_lo      up upb dn dnb pre_level force_lo vdd vss pump_leak_bench
Xleak_hi      up upb dn dnb pre_level force_hi vdd vss pump_leak_bench

.control
tran 5p 101n

* time to within 2 mV of the preset level
meas tran t_preset  when v(preset)=v(vdd)[0]/2 rise=1
meas tran t_zero    when v(vctrl_zero)=v(pre_level)[0]-0.002 rise=1
meas tran t_bottom  when v(vctrl_bottom)=v(pre_level)[0]-0.002 rise=1
meas tran end_zero  find v(vctrl_zero) at=100n
let settle_zero_ns   = 1e9 * (t_zero - t_preset)
let settle_bottom_ns = 1e9 * (t_bottom - t_preset)
let end_error_mv     = 1e3 * (end_zero - v(pre_level)[0])
print settle_zero_ns settle_bottom_ns end_error_mv

* preset switch leakage with preset low
meas tran leak_lo avg i(v.xleak_lo.vleak) from=90n to=100n
meas tran leak_hi avg i(v.xleak_hi.vleak) from=90n to=100n
let leak_lo_na = 1e9 * leak_lo
let leak_hi_na = 1e9 * leak_hi
print leak_lo_na leak_hi_na
rusage totcputime
.endc
