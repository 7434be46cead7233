* ------------------------------------------------------------------------------
* flags_core.sp  window comparator trips on a slow vctrl ramp
* ------------------------------------------------------------------------------

.include ../../build/netlists/vwin.spice
.include ../../spice/lf.sp
* default tolerances lose the timestep where a comparator switches
.options method=trap reltol=1e-4 abstol=1e-14 chgtol=1e-17
* At ff and at ss -40 C on the 20 nm devices the operating point has no
* solution (every node NaN) without a shunt; 1 Gohm on every node moves the
* tt trips by under 0.1 mV.
.options rshunt=1e9

Vdd           vdd       0         {vdd}
Vwin_supply   vdd       vdd_win   0
Vss           vss       0         0

* PHY bias into the diode of rbias
Ibias         ibias     vss       10u
Nbias_diode1  bias_diode1 ibias       vdd         vdd  pmos_lvt  l=20n  nfin=8   asej={8*9.2e-16} adej={8*9.2e-16} psej={2*(8*27e-9+34e-9)} pdej={2*(8*27e-9+34e-9)}
Nbias_diode2  ibias       ibias       bias_diode1 vdd  pmos_lvt  l=20n  nfin=8   asej={8*9.2e-16} adej={8*9.2e-16} psej={2*(8*27e-9+34e-9)} pdej={2*(8*27e-9+34e-9)}
Cw_bias_diode1 bias_diode1 vss         {0.15f*cap_scale}

* ------------------------------------------------------------------------------
* vctrl ramped at 0.1 mV/ns through 10 kohm into the loop capacitor
* ------------------------------------------------------------------------------

* down from 0.30 V to 0.10 V, then up to vdd - 0.10 V
Vramp         ramp      0         pwl(0 0.30 50n 0.30 2.05u 0.10 {2.05u + (vdd - 0.2) / 0.1e6} {vdd - 0.10})
Rramp         ramp      vctrl     10k
Xlf           vctrl vss lf
Cw_vctrl      vctrl     vss       {1.5f*cap_scale}
Xwin          vctrl ibias vpre vlo vhi vdd_win vss vwin

* flag loads: control logic input and route
.subckt logic_input in vdd vss
Nin_p         out       in        vdd       vdd  pmos_lvt  l=20n  nfin=2   asej={2*9.2e-16} adej={2*9.2e-16} psej={2*(2*27e-9+34e-9)} pdej={2*(2*27e-9+34e-9)}
Nin_n         out       in        vss       vss  nmos_lvt  l=20n  nfin=2   asej={2*9.2e-16} adej={2*9.2e-16} psej={2*(2*27e-9+34e-9)} pdej={2*(2*27e-9+34e-9)}
Cw_in         in        vss       {1.5f*cap_scale}
.ends logic_input
Xlogic_lo     vlo       vdd vss   logic_input
Xlogic_hi     vhi       vdd vss   logic_input

* preset switch of the pump, open
Npre_n        vctrl     vss       vpre      vss  nmos_lvt  l=20n  nfin=2   asej={2*9.2e-16} adej={2*9.2e-16} psej={2*(2*27e-9+34e-9)} pdej={2*(2*27e-9+34e-9)}
Npre_p        vctrl     vdd       vpre      vdd  pmos_lvt  l=20n  nfin=8   asej={8*9.2e-16} adej={8*9.2e-16} psej={2*(8*27e-9+34e-9)} pdej={2*(8*27e-9+34e-9)}
Cw_vpre       vpre      vss       {1.5f*cap_scale}

* ------------------------------------------------------------------------------
* Copy held at a DC level, for the gm of each device at a trip
* ------------------------------------------------------------------------------

Vprobe        probe     0         0.3
Xprobe        probe ibias vpre_probe vlo_probe vhi_probe vdd vss vwin
Xlogic_lo_p   vlo_probe vdd vss   logic_input
Xlogic_hi_p   vhi_probe vdd vss   logic_input

.control
save all @r.xwin.rs4[i] @n.xwin.nbtl[ids] @n.xwin.nnbm[ids] @n.xwin.nptl[ids] @n.xwin.npfl[ids] @n.xwin.nnth[ids] @n.xwin.nnfh[ids]
tran 0.2n 7.1u 0 1n
let half = v(vdd)[0] / 2

* trips leaving the window, and the returns
meas tran trip_lo_v    find v(vctrl) when v(vlo)=half rise=1
meas tran return_lo_v  find v(vctrl) when v(vlo)=half fall=1
meas tran trip_hi_v    find v(vctrl) when v(vhi)=half rise=1

* supply currents with vctrl inside the window
meas tran idd_win      avg i(vwin_supply) from=30n to=50n
meas tran ladder       avg @r.xwin.rs4[i] from=30n to=50n
meas tran buffer       avg @n.xwin.nbtl[ids] from=30n to=50n
meas tran master       avg @n.xwin.nnbm[ids] from=30n to=50n
meas tran lo_tail      avg @n.xwin.nptl[ids] from=30n to=50n
meas tran lo_gain      avg @n.xwin.npfl[ids] from=30n to=50n
meas tran hi_tail      avg @n.xwin.nnth[ids] from=30n to=50n
meas tran hi_gain      avg @n.xwin.nnfh[ids] from=30n to=50n
meas tran vpre_level   avg v(vpre) from=30n to=50n
let vwin_supply_ua  = 1e6 * idd_win
let ladder_ua       = 1e6 * abs(ladder)
let buffer_ua       = 1e6 * abs(buffer)
let comparators_ua  = 1e6 * (abs(lo_tail) + abs(lo_gain) + abs(hi_tail) + abs(hi_gain) + abs(master))
print vwin_supply_ua ladder_ua buffer_ua comparators_ua vpre_level

* gm of the pair and mirror load at each trip
set lo_at = "$&trip_lo_v"
set hi_at = "$&trip_hi_v"
alter vprobe dc = $lo_at
op
let lo_pair_gm   = (@n.xprobe.npcl[gm] + @n.xprobe.npcr[gm]) / 2
let lo_load_gm   = (@n.xprobe.nnla[gm] + @n.xprobe.nnlb[gm]) / 2
let lo_pair_nfin = @n.xprobe.npcr[nfin]
let lo_load_nfin = @n.xprobe.nnla[nfin]
print lo_pair_gm lo_load_gm lo_pair_nfin lo_load_nfin
let lo_probe_v = v(probe)
print lo_probe_v
alter vprobe dc = $hi_at
op
let hi_pair_gm   = (@n.xprobe.nnch[gm] + @n.xprobe.nnrh[gm]) / 2
let hi_load_gm   = (@n.xprobe.npha[gm] + @n.xprobe.nphb[gm]) / 2
let hi_pair_nfin = @n.xprobe.nnch[nfin]
let hi_load_nfin = @n.xprobe.npha[nfin]
print hi_pair_gm hi_load_gm hi_pair_nfin hi_load_nfin
let hi_probe_v = v(probe)
print hi_probe_v

* vpre buffer pair and mirror, for its offset
let buffer_pair_gm   = (@n.xprobe.nbir[gm] + @n.xprobe.nbif[gm]) / 2
let buffer_load_gm   = (@n.xprobe.nbld[gm] + @n.xprobe.nblo[gm]) / 2
let buffer_pair_nfin = @n.xprobe.nbir[nfin]
let buffer_load_nfin = @n.xprobe.nbld[nfin]
print buffer_pair_gm buffer_load_gm buffer_pair_nfin buffer_load_nfin
rusage totcputime
.endc
