* ------------------------------------------------------------------------------
* fixture.sp  pump bench drivers and icp mirror
* ------------------------------------------------------------------------------

* ------------------------------------------------------------------------------
* Switch driver
* ------------------------------------------------------------------------------

.subckt pump_drive src out vdd vss
Rsrc          src       in        200
Ndrv_a_p      mid       in        vdd       vdd  pmos_lvt  l=20n  nfin=2   asej={2*9.2e-16} adej={2*9.2e-16} psej={2*1.22e-7} pdej={2*1.22e-7} $ light input load on the source
Ndrv_a_n      mid       in        vss       vss  nmos_lvt  l=20n  nfin=2   asej={2*9.2e-16} adej={2*9.2e-16} psej={2*1.22e-7} pdej={2*1.22e-7} $ light input load on the source
Ndrv_b_p      out       mid       vdd       vdd  pmos_lvt  l=20n  nfin=4   asej={4*9.2e-16} adej={4*9.2e-16} psej={4*1.22e-7} pdej={4*1.22e-7} $ PFD output stage strength
Ndrv_b_n      out       mid       vss       vss  nmos_lvt  l=20n  nfin=4   asej={4*9.2e-16} adej={4*9.2e-16} psej={4*1.22e-7} pdej={4*1.22e-7} $ PFD output stage strength
Cw_in         in        vss       {0.15f*cap_scale}
Cw_mid        mid       vss       {0.15f*cap_scale}
Cw_out        out       vss       {1.5f*cap_scale}
.ends pump_drive

* ------------------------------------------------------------------------------
* Bias block and window leaf as connected at the top
* ------------------------------------------------------------------------------

* rbias makes icp from the vctrl it is given and vwin makes vpre, each from the
* PHY's 10 uA. Band 0 is decoded for rbias, since it gives the largest icp. The
* starve gates of the ten line stages (nine and the dummy) load vbn and vbp, two
* two-device stacks of 32-fin NMOS and two of 64-fin PMOS a stage. The twenty
* stacks of each net are merged into one stack of two with twenty times the
* fins, so the gate area and the stack depth are the line's.
.subckt pump_bias vctrl icp vpre vdd vss
Ibias         ibias     vss       10u
Xkdec         vss vss kt0 kt1 kt2 vdd vss banddec
Xrb           vctrl ibias kt0 kt1 kt2 vbn vbp icp vdd vss rbias
Xwin          vctrl ibias vpre vlo vhi vdd vss vwin
Nline_vbn1    line_vbn1 vbn       vss       vss  nmos_lvt  l=20n  nfin=640 asej={640*9.2e-16} adej={640*9.2e-16} psej={2*(640*27e-9+34e-9)} pdej={2*(640*27e-9+34e-9)}
Nline_vbn2    vss       vbn       line_vbn1 vss  nmos_lvt  l=20n  nfin=640 asej={640*9.2e-16} adej={640*9.2e-16} psej={2*(640*27e-9+34e-9)} pdej={2*(640*27e-9+34e-9)}
Nline_vbp1    line_vbp1 vbp       vdd       vdd  pmos_lvt  l=20n  nfin=1280 asej={1280*9.2e-16} adej={1280*9.2e-16} psej={2*(1280*27e-9+34e-9)} pdej={2*(1280*27e-9+34e-9)}
Nline_vbp2    vdd       vbp       line_vbp1 vdd  pmos_lvt  l=20n  nfin=1280 asej={1280*9.2e-16} adej={1280*9.2e-16} psej={2*(1280*27e-9+34e-9)} pdej={2*(1280*27e-9+34e-9)}
Cw_line_vbn1  line_vbn1 vss       {0.15f*cap_scale}
Cw_line_vbp1  line_vbp1 vss       {0.15f*cap_scale}
Nlogic_lo_p   logic_lo  vlo       vdd       vdd  pmos_lvt  l=20n  nfin=2   asej={2*9.2e-16} adej={2*9.2e-16} psej={2*(2*27e-9+34e-9)} pdej={2*(2*27e-9+34e-9)}
Nlogic_lo_n   logic_lo  vlo       vss       vss  nmos_lvt  l=20n  nfin=2   asej={2*9.2e-16} adej={2*9.2e-16} psej={2*(2*27e-9+34e-9)} pdej={2*(2*27e-9+34e-9)}
Nlogic_hi_p   logic_hi  vhi       vdd       vdd  pmos_lvt  l=20n  nfin=2   asej={2*9.2e-16} adej={2*9.2e-16} psej={2*(2*27e-9+34e-9)} pdej={2*(2*27e-9+34e-9)}
Nlogic_hi_n   logic_hi  vhi       vss       vss  nmos_lvt  l=20n  nfin=2   asej={2*9.2e-16} adej={2*9.2e-16} psej={2*(2*27e-9+34e-9)} pdej={2*(2*27e-9+34e-9)}
Cw_vbn        vbn       vss       {1.5f*cap_scale}
Cw_vbp        vbp       vss       {1.5f*cap_scale}
Cw_icp        icp       vss       {1.5f*cap_scale}
Cw_vpre       vpre      vss       {1.5f*cap_scale}
Cw_vlo        vlo       vss       {1.5f*cap_scale}
Cw_vhi        vhi       vss       {1.5f*cap_scale}
Cw_vctrl      vctrl     vss       {1.5f*cap_scale}
Cw_kt0        kt0       vss       {1.5f*cap_scale}
Cw_kt1        kt1       vss       {1.5f*cap_scale}
Cw_kt2        kt2       vss       {1.5f*cap_scale}
.ends pump_bias
