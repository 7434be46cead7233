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
* Bias mirror standing in for the bias block
* ------------------------------------------------------------------------------

.subckt pump_icp_source icp vdd vss
Iref          ref       vss       {iicp}
Nmir_ref      ref       ref       vdd       vdd  pmos_lvt  l=40n  nfin=8   asej={8*9.2e-16} adej={8*9.2e-16} psej={8*1.22e-7} pdej={8*1.22e-7} $ 5 uA a fin at 40 uA
Nmir_out      icp       ref       vdd       vdd  pmos_lvt  l=40n  nfin=8   asej={8*9.2e-16} adej={8*9.2e-16} psej={8*1.22e-7} pdej={8*1.22e-7} $ unit copy of the reference
Cw_ref        ref       vss       {0.15f*cap_scale}
Cw_icp        icp       vss       {1.5f*cap_scale}
.ends pump_icp_source
