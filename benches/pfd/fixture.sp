* ------------------------------------------------------------------------------
* fixture.sp  tap buffer copy and pump switch load for pfd
* ------------------------------------------------------------------------------

* ------------------------------------------------------------------------------
* Tap buffer copy
* ------------------------------------------------------------------------------
.subckt buffer_copy in out vdd vss
Np1 mid in  vdd vdd pmos_lvt l=20n nfin=4 asej={4*9.2e-16} adej={4*9.2e-16} psej={4*1.22e-7} pdej={4*1.22e-7} $ placeholder copy of the tap buffer
Nn1 mid in  vss vss nmos_lvt l=20n nfin=2 asej={2*9.2e-16} adej={2*9.2e-16} psej={2*1.22e-7} pdej={2*1.22e-7} $ placeholder copy of the tap buffer
Np2 out mid vdd vdd pmos_lvt l=20n nfin=4 asej={4*9.2e-16} adej={4*9.2e-16} psej={4*1.22e-7} pdej={4*1.22e-7} $ placeholder copy of the tap buffer
Nn2 out mid vss vss nmos_lvt l=20n nfin=2 asej={2*9.2e-16} adej={2*9.2e-16} psej={2*1.22e-7} pdej={2*1.22e-7} $ placeholder copy of the tap buffer
Cw_mid mid vss {0.15f*cap_scale}
Cw_out out vss {1.5f*cap_scale} $ route from the line buffers to pfd
.ends buffer_copy

* ------------------------------------------------------------------------------
* Pump steering switch load
* ------------------------------------------------------------------------------
.subckt pumpload in vdd vss
Nn in vss vss vss nmos_lvt l=20n nfin=4 asej={4*9.2e-16} adej={4*9.2e-16} psej={4*1.22e-7} pdej={4*1.22e-7} $ gate of one pump switch
Np in vdd vdd vdd pmos_lvt l=20n nfin=4 asej={4*9.2e-16} adej={4*9.2e-16} psej={4*1.22e-7} pdej={4*1.22e-7} $ gate of the other pump switch
Cw_in in vss {1.5f*cap_scale} $ route to the pump
.ends pumpload
