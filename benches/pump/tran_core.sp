* ------------------------------------------------------------------------------
* tran_core.sp  locked-state pulse pairs into the loop capacitor
* ------------------------------------------------------------------------------

.include fixture.sp
.include ../../build/netlists/pump.spice
.include ../../build/netlists/rbias.spice
.include ../../build/netlists/banddec.spice
.include ../../build/netlists/vwin.spice
.options method=trap

.param period=312.5p width=30p edge=20p start=100p

Vdd           vdd       0         {vdd}
Vss           vss       0         0

* pulse pairs
Vup_src       up_src    0         pulse(0 {vdd} {start} {edge} {edge} {width} {period})
Vupb_src      upb_src   0         pulse({vdd} 0 {start} {edge} {edge} {width} {period})
Vdn_src       dn_src    0         pulse(0 {vdd} {start} {edge} {edge} {width} {period})
Vdnb_src      dnb_src   0         pulse({vdd} 0 {start} {edge} {edge} {width} {period})

* one pump per control level
.subckt pump_level_bench up_src upb_src dn_src dnb_src vctrl vdd vss
Xdrv_up       up_src    up        vdd vss pump_drive
Xdrv_upb      upb_src   upb       vdd vss pump_drive
Xdrv_dn       dn_src    dn        vdd vss pump_drive
Xdrv_dnb      dnb_src   dnb       vdd vss pump_drive
Xbias         vctrl icp vpre vdd vss pump_bias
Vsupply       vdd       pump_vdd  0
Xpump         up upb dn dnb icp vss vpre vctrl pump_vdd vss pump
Vcap          vctrl     cap       0
Clf           cap       vss       {0.4p*cap_scale}
.ends pump_level_bench

Xlo           up_src upb_src dn_src dnb_src vctrl_lo  vdd vss pump_level_bench
Xmid          up_src upb_src dn_src dnb_src vctrl_mid vdd vss pump_level_bench
Xhi           up_src upb_src dn_src dnb_src vctrl_hi  vdd vss pump_level_bench
.ic v(vctrl_lo)=0.2 v(vctrl_mid)=0.35 v(vctrl_hi)={vdd-0.2}

* pump current reference, up held at each level
.subckt pump_level_ref vforce vdd vss
Vup_src       up_src    0         {vdd}
Vupb_src      upb_src   0         0
Vdn_src       dn_src    0         0
Vdnb_src      dnb_src   0         {vdd}
Xdrv_up       up_src    up        vdd vss pump_drive
Xdrv_upb      upb_src   upb       vdd vss pump_drive
Xdrv_dn       dn_src    dn        vdd vss pump_drive
Xdrv_dnb      dnb_src   dnb       vdd vss pump_drive
Xbias         vforce icp vpre vdd vss pump_bias
Xpump         up upb dn dnb icp vss vpre vctrl vdd vss pump
Vmeas         vctrl     vforce    0
.ends pump_level_ref

Vforce_lo     force_lo  0         0.2
Vforce_mid    force_mid 0         0.35
Vforce_hi     force_hi  0         {vdd-0.2}
Xref_lo       force_lo  vdd vss   pump_level_ref
Xref_mid      force_mid vdd vss   pump_level_ref
Xref_hi       force_hi  vdd vss   pump_level_ref

.control
tran 1p 12.1n

* drift over 30 cycles at lock
meas tran v_first_lo find v(vctrl_lo) at=2.58n
meas tran v_last_lo  find v(vctrl_lo) at=11.955n
meas tran q_lo       integ i(v.xlo.vcap) from=2.58n to=11.955n
meas tran icp_lo     avg i(v.xref_lo.vmeas) from=2.58n to=11.955n
let drift_uv_lo = 1e6 * (v_last_lo - v_first_lo) / 30
let q_af_lo     = 1e18 * q_lo / 30
let charge_error_ps_lo = 1e12 * q_lo / 30 / icp_lo
print drift_uv_lo q_af_lo icp_lo charge_error_ps_lo

meas tran v_first_mid find v(vctrl_mid) at=2.58n
meas tran v_last_mid  find v(vctrl_mid) at=11.955n
meas tran q_mid       integ i(v.xmid.vcap) from=2.58n to=11.955n
meas tran icp_mid     avg i(v.xref_mid.vmeas) from=2.58n to=11.955n
let drift_uv_mid = 1e6 * (v_last_mid - v_first_mid) / 30
let q_af_mid     = 1e18 * q_mid / 30
let charge_error_ps_mid = 1e12 * q_mid / 30 / icp_mid
print drift_uv_mid q_af_mid icp_mid charge_error_ps_mid

meas tran v_first_hi find v(vctrl_hi) at=2.58n
meas tran v_last_hi  find v(vctrl_hi) at=11.955n
meas tran q_hi       integ i(v.xhi.vcap) from=2.58n to=11.955n
meas tran icp_hi     avg i(v.xref_hi.vmeas) from=2.58n to=11.955n
let drift_uv_hi = 1e6 * (v_last_hi - v_first_hi) / 30
let q_af_hi     = 1e18 * q_hi / 30
let charge_error_ps_hi = 1e12 * q_hi / 30 / icp_hi
print drift_uv_hi q_af_hi icp_hi charge_error_ps_hi

* pump supply at lock, I_icp excluded
meas tran supply_mid avg i(v.xmid.vsupply) from=2.58n to=11.955n
let power_uw = 1e6 * supply_mid * v(vdd)[0]
print power_uw
wrdata pump_tran.txt v(vctrl_lo) v(vctrl_mid) v(vctrl_hi) v(xmid.up) v(xmid.dn) v(xmid.xpump.vdum)
rusage totcputime
.endc
