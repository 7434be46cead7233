* ------------------------------------------------------------------------------
* dc_core.sp  up and down currents across the control window
* ------------------------------------------------------------------------------

.include fixture.sp
.include ../../build/netlists/pump.spice
.include ../../build/netlists/rbias.spice
.include ../../build/netlists/banddec.spice
.include ../../build/netlists/vwin.spice
.options method=trap sparse rshunt=1e9

Vdd           vdd       0         {vdd}
Vss           vss       0         0

* up held
Vup_src       up_src    0         {vdd}
Vupb_src      upb_src   0         0
Vdn_src       dn_src    0         0
Vdnb_src      dnb_src   0         {vdd}
Xdrv_up       up_src    up_u      vdd vss pump_drive
Xdrv_upb      upb_src   upb_u     vdd vss pump_drive
Xdrv_dn       dn_src    dn_u      vdd vss pump_drive
Xdrv_dnb      dnb_src   dnb_u     vdd vss pump_drive
Xbias_u       vforce icp_src_u vpre_u vdd vss pump_bias
Vicp_u        icp_src_u icp_u   0
Xpump_u       up_u upb_u dn_u dnb_u icp_u vss vpre_u vctrl_u vdd vss pump
Vmeas_u       vforce    vctrl_u   0

* down held
Vup2_src      up2_src   0         0
Vupb2_src     upb2_src  0         {vdd}
Vdn2_src      dn2_src   0         {vdd}
Vdnb2_src     dnb2_src  0         0
Xdrv_up2      up2_src   up_d      vdd vss pump_drive
Xdrv_upb2     upb2_src  upb_d     vdd vss pump_drive
Xdrv_dn2      dn2_src   dn_d      vdd vss pump_drive
Xdrv_dnb2     dnb2_src  dnb_d     vdd vss pump_drive
Xbias_d       vforce icp_src_d vpre_d vdd vss pump_bias
Vicp_d        icp_src_d icp_d   0
Xpump_d       up_d upb_d dn_d dnb_d icp_d vss vpre_d vctrl_d vdd vss pump
Vmeas_d       vforce    vctrl_d   0

* both held, as during the reset overlap
Vup3_src      up3_src   0         {vdd}
Vupb3_src     upb3_src  0         0
Vdn3_src      dn3_src   0         {vdd}
Vdnb3_src     dnb3_src  0         0
Xdrv_up3      up3_src   up_b      vdd vss pump_drive
Xdrv_upb3     upb3_src  upb_b     vdd vss pump_drive
Xdrv_dn3      dn3_src   dn_b      vdd vss pump_drive
Xdrv_dnb3     dnb3_src  dnb_b     vdd vss pump_drive
Xbias_b       vforce icp_src_b vpre_b vdd vss pump_bias
Vicp_b        icp_src_b icp_b   0
Xpump_b       up_b upb_b dn_b dnb_b icp_b vss vpre_b vctrl_b vdd vss pump
Vmeas_b       vforce    vctrl_b   0

* forced control voltage, also rbias's input
Vforce        vforce    0         0.35

.control
save all @n.xpump_u.ncas_p[gm] @n.xpump_u.ncas_p[gds]
op
let top_level = v(vdd) - 0.2
let stop_level = v(vdd) - 0.15
let mid_level = v(vdd) / 2
set top = "$&top_level"
set mid = "$&mid_level"
set stop = "$&stop_level"
dc vforce 0.15 $stop 0.005

* currents and imbalance
let iup = -i(vmeas_u)
let idn = i(vmeas_d)
let idiff = iup - idn
let imbal = 200 * (iup - idn) / (iup + idn)
let inet = -i(vmeas_b)
let offset_mv = 1e3 * (v(xpump_b.vdum) - v(vforce))
let icp = (i(vicp_u) + i(vicp_d)) / 2
let gain = (iup + idn) / (2 * icp)
meas dc iup_lo   find iup   at=0.2
meas dc idn_lo   find idn   at=0.2
meas dc iup_mid  find iup   at=$mid
meas dc idn_mid  find idn   at=$mid
meas dc iup_hi   find iup   at=$top
meas dc idn_hi   find idn   at=$top
meas dc imb_lo   find imbal at=0.2
meas dc imb_mid  find imbal at=$mid
meas dc imb_hi   find imbal at=$top
meas dc inet_lo  find inet  at=0.2
meas dc inet_mid find inet  at=$mid
meas dc inet_hi  find inet  at=$top
meas dc dum_lo   find offset_mv at=0.2
meas dc dum_mid  find offset_mv at=$mid
meas dc dum_hi   find offset_mv at=$top
meas dc icp_lo   find icp   at=0.2
meas dc icp_mid  find icp   at=$mid
meas dc icp_hi   find icp   at=$top
meas dc gain_lo  find gain  at=0.2
meas dc gain_mid find gain  at=$mid
meas dc gain_hi  find gain  at=$top

* up cascode saturation and down current on its own icp
let cas_gain = @n.xpump_u.ncas_p[gm] / @n.xpump_u.ncas_p[gds]
let dn_ratio = idn / i(vicp_d)
meas dc cas_gain_lo  find cas_gain at=0.2
meas dc cas_gain_mid find cas_gain at=$mid
meas dc cas_gain_hi  find cas_gain at=$top
meas dc dn_ratio_lo  find dn_ratio at=0.2
meas dc dn_ratio_mid find dn_ratio at=$mid
meas dc dn_ratio_hi  find dn_ratio at=$top

* worst imbalance over the window
let in_window = (v(vforce) ge 0.2) and (v(vforce) le $top + 1e-6)
let imb_window = abs(imbal) * in_window
let imb_worst = vecmax(imb_window)

* droop of the pump's gain on its own icp, since rbias moves icp with vctrl
let droop_lo = 100 * (1 - gain_lo / gain_mid)
let droop_hi = 100 * (1 - gain_hi / gain_mid)
print imb_worst droop_lo droop_hi
wrdata pump_dc.txt iup idn idiff imbal inet offset_mv icp
rusage totcputime
.endc
