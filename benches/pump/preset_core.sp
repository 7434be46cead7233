* ------------------------------------------------------------------------------
* preset_core.sp  preset settling through vwin, and off leakage
* ------------------------------------------------------------------------------

.include fixture.sp
.include ../../build/netlists/pump.spice
.include ../../build/netlists/rbias.spice
.include ../../build/netlists/banddec.spice
.include ../../build/netlists/vwin.spice
.include ../../spice/lf.sp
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

* preset asserted at 1 ns and released at 81 ns
Vpreset_src   preset_src 0        pwl(0 0 1n 0 1.02n {vdd} 81n {vdd} 81.02n 0)
Xdrv_preset   preset_src preset   vdd vss pump_drive

* ------------------------------------------------------------------------------
* rbias, vwin, pump and loop capacitor as connected at the top
* ------------------------------------------------------------------------------

.subckt preset_top up upb dn dnb preset vctrl vpre vdd vss
Xbias         vctrl icp vpre_out vdd vss pump_bias
Vroute        vpre_out  vpre      0
Xpump         up upb dn dnb icp preset vpre vctrl vdd vss pump
Xlf           vctrl vss lf
.ends preset_top

* settling from an empty loop capacitor and from the window bottom
Xzero         up upb dn dnb preset vctrl_zero   vpre_zero   vdd vss preset_top
Xbottom       up upb dn dnb preset vctrl_bottom vpre_bottom vdd vss preset_top
.ic v(vctrl_zero)=0 v(vctrl_bottom)=0.2

* power-up: supply and PHY bias ramp from 1 ns to 11 ns with the preset asserted by reset
Vsupply_ramp  supply    0         pwl(0 0 1n 0 11n {vdd})
Ibias_ramp    ibias_up  vss       pwl(0 0 1n 0 11n 10u)
Xdrv_up_p     vss       up_p      supply vss pump_drive
Xdrv_upb_p    supply    upb_p     supply vss pump_drive
Xdrv_dn_p     vss       dn_p      supply vss pump_drive
Xdrv_dnb_p    supply    dnb_p     supply vss pump_drive
Xdrv_pre_p    supply    preset_p  supply vss pump_drive
Xkdec_p       vss vss kt0_up kt1_up kt2_up supply vss banddec
Xrb_p         vctrl_up ibias_up kt0_up kt1_up kt2_up vbn_up vbp_up icp_up supply vss rbias
Xwin_p        vctrl_up ibias_up vpre_up vlo_up vhi_up supply vss vwin
Xpump_p       up_p upb_p dn_p dnb_p icp_up preset_p vpre_up vctrl_up supply vss pump
Xlf_p         vctrl_up vss lf

* starve gates of the line, as in pump_bias
Nline_vbn_p1  line_vbn_p1 vbn_up  vss         vss    nmos_lvt  l=20n  nfin=640 asej={640*9.2e-16} adej={640*9.2e-16} psej={2*(640*27e-9+34e-9)} pdej={2*(640*27e-9+34e-9)}
Nline_vbn_p2  vss         vbn_up  line_vbn_p1 vss    nmos_lvt  l=20n  nfin=640 asej={640*9.2e-16} adej={640*9.2e-16} psej={2*(640*27e-9+34e-9)} pdej={2*(640*27e-9+34e-9)}
Nline_vbp_p1  line_vbp_p1 vbp_up  supply      supply pmos_lvt  l=20n  nfin=1280 asej={1280*9.2e-16} adej={1280*9.2e-16} psej={2*(1280*27e-9+34e-9)} pdej={2*(1280*27e-9+34e-9)}
Nline_vbp_p2  supply      vbp_up  line_vbp_p1 supply pmos_lvt  l=20n  nfin=1280 asej={1280*9.2e-16} adej={1280*9.2e-16} psej={2*(1280*27e-9+34e-9)} pdej={2*(1280*27e-9+34e-9)}
Cw_line_vbn_p1 line_vbn_p1 vss    {0.15f*cap_scale}
Cw_line_vbp_p1 line_vbp_p1 vss    {0.15f*cap_scale}

* route loads
Cw_vbn_p      vbn_up    vss       {1.5f*cap_scale}
Cw_vbp_p      vbp_up    vss       {1.5f*cap_scale}
Cw_icp_p      icp_up    vss       {1.5f*cap_scale}
Cw_vpre_p     vpre_up   vss       {1.5f*cap_scale}
Cw_vctrl_p    vctrl_up  vss       {1.5f*cap_scale}
Cw_vlo_p      vlo_up    vss       {1.5f*cap_scale}
Cw_vhi_p      vhi_up    vss       {1.5f*cap_scale}
Cw_kt0_p      kt0_up    vss       {1.5f*cap_scale}
Cw_kt1_p      kt1_up    vss       {1.5f*cap_scale}
Cw_kt2_p      kt2_up    vss       {1.5f*cap_scale}

* off leakage with vctrl held at the window ends
Vforce_lo     force_lo  0         0.2
Vforce_hi     force_hi  0         {vdd-0.2}
Vmeas_lo      force_lo  vctrl_lo  0
Vmeas_hi      force_hi  vctrl_hi  0
Xleak_lo      up upb dn dnb vss vctrl_lo vpre_lo vdd vss preset_top
Xleak_hi      up upb dn dnb vss vctrl_hi vpre_hi vdd vss preset_top

.control
tran 5p 121n
let half = v(vdd)[0] / 2
meas tran t_preset when v(preset)=half rise=1

* settling to 2 mV of the level held at the end of the preset, timed from the
* preset edge, or from the end of the supply ramp at power-up
meas tran end_zero    find v(vctrl_zero)   at=80n
meas tran end_bottom  find v(vctrl_bottom) at=80n
meas tran early_zero  find v(vctrl_zero)   at=70n
let late_zero        = (abs(v(vctrl_zero) - end_zero) gt 0.002) * (time lt 80n) * time
let late_bottom      = (abs(v(vctrl_bottom) - end_bottom) gt 0.002) * (time lt 80n) * time
meas tran end_powerup find v(vctrl_up) at=80n
let late_powerup     = (abs(v(vctrl_up) - end_powerup) gt 0.002) * (time lt 80n) * time
let settle_powerup_ns = 1e9 * (vecmax(late_powerup) - 11n)
let settle_zero_ns   = 1e9 * (vecmax(late_zero) - t_preset)
let settle_bottom_ns = 1e9 * (vecmax(late_bottom) - t_preset)
let end_error_mv     = 1e3 * (end_zero - 0.48 * v(vdd)[0])
let drift_mv         = 1e3 * (end_zero - early_zero)
let held_zero        = v(vctrl_zero) * (time lt 80n)
let overshoot_mv     = 1e3 * (vecmax(held_zero) - end_zero)
print settle_zero_ns settle_bottom_ns settle_powerup_ns end_error_mv drift_mv overshoot_mv

* step on vctrl 3 ns after the switch opens, and vpre ringing after it
meas tran after_zero  find v(vctrl_zero) at=84n
meas tran vpre_max    max v(vpre_zero) from=81n to=120n
meas tran vpre_min    min v(vpre_zero) from=81n to=120n
meas tran vpre_end    find v(vpre_zero) at=120n
let release_step_mv  = 1e3 * (after_zero - end_zero)
let vpre_swing_mv    = 1e3 * (vpre_max - vpre_min)
let vpre_settle_mv   = 1e3 * (vpre_end - end_zero)
print release_step_mv vpre_swing_mv vpre_settle_mv

* current through the open preset switch, and all of vctrl's, with preset low
meas tran switch_lo   avg i(v.xleak_lo.vroute) from=100n to=120n
meas tran switch_hi   avg i(v.xleak_hi.vroute) from=100n to=120n
meas tran vctrl_lo    avg i(vmeas_lo) from=100n to=120n
meas tran vctrl_hi    avg i(vmeas_hi) from=100n to=120n
let leak_switch_lo_na = 1e9 * switch_lo
let leak_switch_hi_na = 1e9 * switch_hi
let leak_vctrl_lo_na  = 1e9 * vctrl_lo
let leak_vctrl_hi_na  = 1e9 * vctrl_hi
print leak_switch_lo_na leak_switch_hi_na leak_vctrl_lo_na leak_vctrl_hi_na
rusage totcputime
.endc
