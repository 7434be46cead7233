* ------------------------------------------------------------------------------
* fixture.sp  ideal phases, tap buffer copies and loads for pi
* ------------------------------------------------------------------------------

* ------------------------------------------------------------------------------
* Tap buffer copy
* ------------------------------------------------------------------------------
.subckt tapbuf in out vdd vss
Np1 mid in  vdd vdd pmos_lvt l=20n nfin=4 asej={4*9.2e-16} adej={4*9.2e-16} psej={4*1.22e-7} pdej={4*1.22e-7} $ placeholder copy of the tap buffer
Nn1 mid in  vss vss nmos_lvt l=20n nfin=2 asej={2*9.2e-16} adej={2*9.2e-16} psej={2*1.22e-7} pdej={2*1.22e-7} $ placeholder copy of the tap buffer
Np2 out mid vdd vdd pmos_lvt l=20n nfin=4 asej={4*9.2e-16} adej={4*9.2e-16} psej={4*1.22e-7} pdej={4*1.22e-7} $ placeholder copy of the tap buffer
Nn2 out mid vss vss nmos_lvt l=20n nfin=2 asej={2*9.2e-16} adej={2*9.2e-16} psej={2*1.22e-7} pdej={2*1.22e-7} $ placeholder copy of the tap buffer
Cw_mid mid vss {0.15f*cap_scale}
Cw_out out vss {1.5f*cap_scale} $ route from the line buffers to pi and tapsamp
.ends tapbuf

* ------------------------------------------------------------------------------
* Supplies
* ------------------------------------------------------------------------------
Vdd           vdd       0         {vdd}
Vdd_dut       vdd_dut   0         {vdd}
Vss           vss       0         0

* ------------------------------------------------------------------------------
* Ideal phases
* ------------------------------------------------------------------------------
* Taps 4 to 7 start high and fall first, so the first period already has the
* steady-state pattern.
.param edge=20p start=25p
Vph0          ph0       0         pulse(0 {vdd} {start-edge/2}              {edge} {edge} {period/2-edge} {period})
Vph1          ph1       0         pulse(0 {vdd} {start+period/8-edge/2}     {edge} {edge} {period/2-edge} {period})
Vph2          ph2       0         pulse(0 {vdd} {start+2*period/8-edge/2}   {edge} {edge} {period/2-edge} {period})
Vph3          ph3       0         pulse(0 {vdd} {start+3*period/8-edge/2}   {edge} {edge} {period/2-edge} {period})
Vph4          ph4       0         pulse({vdd} 0 {start-edge/2}              {edge} {edge} {period/2-edge} {period})
Vph5          ph5       0         pulse({vdd} 0 {start+period/8-edge/2}     {edge} {edge} {period/2-edge} {period})
Vph6          ph6       0         pulse({vdd} 0 {start+2*period/8-edge/2}   {edge} {edge} {period/2-edge} {period})
Vph7          ph7       0         pulse({vdd} 0 {start+3*period/8-edge/2}   {edge} {edge} {period/2-edge} {period})

Rph0          ph0       phr0      200
Rph1          ph1       phr1      200
Rph2          ph2       phr2      200
Rph3          ph3       phr3      200
Rph4          ph4       phr4      200
Rph5          ph5       phr5      200
Rph6          ph6       phr6      200
Rph7          ph7       phr7      200

Xtb0          phr0      tap0      vdd vss tapbuf
Xtb1          phr1      tap1      vdd vss tapbuf
Xtb2          phr2      tap2      vdd vss tapbuf
Xtb3          phr3      tap3      vdd vss tapbuf
Xtb4          phr4      tap4      vdd vss tapbuf
Xtb5          phr5      tap5      vdd vss tapbuf
Xtb6          phr6      tap6      vdd vss tapbuf
Xtb7          phr7      tap7      vdd vss tapbuf

* ------------------------------------------------------------------------------
* Code bits
* ------------------------------------------------------------------------------
Vcode0        cs0       0         {vdd*(floor(code/1)-2*floor(code/2))}
Vcode1        cs1       0         {vdd*(floor(code/2)-2*floor(code/4))}
Vcode2        cs2       0         {vdd*(floor(code/4)-2*floor(code/8))}
Vcode3        cs3       0         {vdd*(floor(code/8)-2*floor(code/16))}
Vcode4        cs4       0         {vdd*(floor(code/16)-2*floor(code/32))}
Vcode5        cs5       0         {vdd*(floor(code/32)-2*floor(code/64))}

Rcode0        cs0       code0     1k
Rcode1        cs1       code1     1k
Rcode2        cs2       code2     1k
Rcode3        cs3       code3     1k
Rcode4        cs4       code4     1k
Rcode5        cs5       code5     1k

* ------------------------------------------------------------------------------
* Interpolator and strobe
* ------------------------------------------------------------------------------
Xpi           tap0 tap1 tap2 tap3 tap4 tap5 tap6 tap7 code0 code1 code2 code3 code4 code5 ea eb vdd_dut vss pi
Cw_ea         ea        vss       {1.5f*cap_scale}
Cw_eb         eb        vss       {1.5f*cap_scale}
Xstrobe       ea eb dqs vdd_dut vss strobe
Cdqs          dqs       vss       {20f*cap_scale}
