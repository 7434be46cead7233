* ------------------------------------------------------------------------------
* chain_core.sp  ckbuf, div8 and tapsamp with ideally spaced taps
* ------------------------------------------------------------------------------

.include ../../build/netlists/ckbuf.spice
.include ../../build/netlists/div8.spice
.include ../../build/netlists/tapsamp.spice
.include ../../build/netlists/tapbuf.spice

.param tck=312.5p edge=20p shift=0 lag=60p

* A 10 Gohm shunt on every node lets the operating point converge on the
* floating divider nodes, which are otherwise singular at ff and -40 C. It
* draws under 100 pA and moves a held node by well under 1 mV in a cycle.
.options method=trap rshunt=1e10

* ------------------------------------------------------------------------------
* supply and command clock
* ------------------------------------------------------------------------------
Vsupply  vdd  0    {vdd}
Vsampler vdd_samp 0 {vdd}
Vss      vss  0    0
Vclock   ck_src vss pulse(0 {vdd} {tck} {edge} {edge} {tck/2-edge} {tck})
Rclock   ck_src ck_pad {200*res_scale}
Cpad     ck_pad vss {1.5f*cap_scale}

* ------------------------------------------------------------------------------
* clock buffer and divider
* ------------------------------------------------------------------------------
Xckbuf   ck_pad ck_line ck_div vdd vss ckbuf
Cline    ck_line vss {1.5f*cap_scale}
Nstage_p stage_out ck_line vdd vdd pmos_lvt l=20n nfin=4 asej={4*9.2e-16} adej={4*9.2e-16} psej={4*1.22e-7} pdej={4*1.22e-7} $ stage 0 input copy
Nstage_n stage_out ck_line vss vss nmos_lvt l=20n nfin=4 asej={4*9.2e-16} adej={4*9.2e-16} psej={4*1.22e-7} pdej={4*1.22e-7} $ stage 0 input copy
Cstage   stage_out vss {1f*cap_scale}
Cdiv     ck_div vss {1.5f*cap_scale}
Xdiv8    ck_div clk_div vdd vss div8
Cclkdiv  clk_div vss {1.5f*cap_scale}

* ------------------------------------------------------------------------------
* ideal phases through the tap buffers
* ------------------------------------------------------------------------------
* Phase k leaves its source k*tck/8 after ref, which itself trails the command
* clock by lag. fb is phase 8, moved by shift to model a short or long line.
Vphase0  src0 vss pulse(0 {vdd} {tck+lag+0*tck/8}       {edge} {edge} {tck/2-edge} {tck})
Vphase1  src1 vss pulse(0 {vdd} {tck+lag+1*tck/8}       {edge} {edge} {tck/2-edge} {tck})
Vphase2  src2 vss pulse(0 {vdd} {tck+lag+2*tck/8}       {edge} {edge} {tck/2-edge} {tck})
Vphase3  src3 vss pulse(0 {vdd} {tck+lag+3*tck/8}       {edge} {edge} {tck/2-edge} {tck})
Vphase4  src4 vss pulse(0 {vdd} {tck+lag+4*tck/8}       {edge} {edge} {tck/2-edge} {tck})
Vphase5  src5 vss pulse(0 {vdd} {tck+lag+5*tck/8}       {edge} {edge} {tck/2-edge} {tck})
Vphase6  src6 vss pulse(0 {vdd} {tck+lag+6*tck/8}       {edge} {edge} {tck/2-edge} {tck})
Vphase7  src7 vss pulse(0 {vdd} {tck+lag+7*tck/8}       {edge} {edge} {tck/2-edge} {tck})
Vphase8  src8 vss pulse(0 {vdd} {tck+lag+8*tck/8+shift} {edge} {edge} {tck/2-edge} {tck})
Rphase0  src0 phase0 {200*res_scale}
Rphase1  src1 phase1 {200*res_scale}
Rphase2  src2 phase2 {200*res_scale}
Rphase3  src3 phase3 {200*res_scale}
Rphase4  src4 phase4 {200*res_scale}
Rphase5  src5 phase5 {200*res_scale}
Rphase6  src6 phase6 {200*res_scale}
Rphase7  src7 phase7 {200*res_scale}
Rphase8  src8 phase8 {200*res_scale}
Xbuf0    phase0 ref  vdd vss tapbuf
Xbuf1    phase1 tap1 vdd vss tapbuf
Xbuf2    phase2 tap2 vdd vss tapbuf
Xbuf3    phase3 tap3 vdd vss tapbuf
Xbuf4    phase4 tap4 vdd vss tapbuf
Xbuf5    phase5 tap5 vdd vss tapbuf
Xbuf6    phase6 tap6 vdd vss tapbuf
Xbuf7    phase7 tap7 vdd vss tapbuf
Xbuf8    phase8 fb   vdd vss tapbuf
Croute0  ref  vss {1.5f*cap_scale}
Croute1  tap1 vss {1.5f*cap_scale}
Croute2  tap2 vss {1.5f*cap_scale}
Croute3  tap3 vss {1.5f*cap_scale}
Croute4  tap4 vss {1.5f*cap_scale}
Croute5  tap5 vss {1.5f*cap_scale}
Croute6  tap6 vss {1.5f*cap_scale}
Croute7  tap7 vss {1.5f*cap_scale}
Croute8  fb   vss {1.5f*cap_scale}

* ------------------------------------------------------------------------------
* samplers and their logic loads
* ------------------------------------------------------------------------------
Xsamp    ref tap1 tap2 tap3 tap4 tap5 tap6 tap7 fb clk_div
+        samp0 samp1 samp2 samp3 samp4 samp5 samp6 samp7 vdd_samp vss tapsamp
Csamp0   samp0 vss {1f*cap_scale}
Csamp1   samp1 vss {1f*cap_scale}
Csamp2   samp2 vss {1f*cap_scale}
Csamp3   samp3 vss {1f*cap_scale}
Csamp4   samp4 vss {1f*cap_scale}
Csamp5   samp5 vss {1f*cap_scale}
Csamp6   samp6 vss {1f*cap_scale}
Csamp7   samp7 vss {1f*cap_scale}

* Six flop clock inputs on clk_div besides the samplers, as one six-fin inverter.
Nlogic_p logic_out clk_div vdd vdd pmos_lvt l=20n nfin=6 asej={6*9.2e-16} adej={6*9.2e-16} psej={6*1.22e-7} pdej={6*1.22e-7} $ six logic clock pins
Nlogic_n logic_out clk_div vss vss nmos_lvt l=20n nfin=6 asej={6*9.2e-16} adej={6*9.2e-16} psej={6*1.22e-7} pdej={6*1.22e-7} $ six logic clock pins
Clogic   logic_out vss {1f*cap_scale}

.control
set noaskquit
set runs_bad = 0
* Each case is the rate in units of 100 MHz, then 100 plus the fb shift in ps.
foreach case 32080 32098 32102 32120 24080 24120
  destroy all
  let rate_ghz = floor($case/1000)/10
  let shift_ps = $case - 1000*floor($case/1000) - 100
  set rate_ghz = "$&rate_ghz"
  set shift_ps = "$&shift_ps"
  let period = 1e-9/$rate_ghz
  let shift = $shift_ps*1e-12
  alterparam tck = $&period
  alterparam shift = $&shift
  reset
  let tstop = 30*period
  tran 1p $&tstop
  rusage time

  let period = 1e-9/$rate_ghz
  let half = v(vdd)[0]/2
  echo "rate_ghz = $rate_ghz"
  echo "fb_shift_ps = $shift_ps"

  * sampling instant of the second gated edge against the ref pin
  meas tran gate_rise when v(xsamp.gclk)=$&half rise=2
  let look_from = gate_rise - period/2
  meas tran ref_rise when v(ref)=$&half rise=1 td=$&look_from
  let sample_lag_ps = (gate_rise - ref_rise)*1e12
  echo "sample_lag_ps = $&sample_lag_ps"

  * ref and fb buffer delays, equal when tapsamp loads them equally
  meas tran src0_rise when v(src0)=$&half rise=1 td=$&look_from
  meas tran src8_rise when v(src8)=$&half rise=1 td=$&look_from
  meas tran fb_pin    when v(fb)=$&half   rise=1 td=$&look_from
  let ref_fb_load_skew_ps = floor(((fb_pin - src8_rise) - (ref_rise - src0_rise))*1e15 + 0.5)/1000
  echo "ref_fb_load_skew_ps = $&ref_fb_load_skew_ps"

  * retiming edge after that capture
  meas tran div_fall when v(xsamp.div_b)=$&half rise=1 td=$&gate_rise
  let retime_after_ps = (div_fall - gate_rise)*1e12
  echo "retime_after_ps = $&retime_after_ps"

  * gated edges over the last 24 reference cycles
  let n = length(time)
  let inside = time ge 6*period
  let gate_hi = v(xsamp.gclk) gt half
  let gate_up = (gate_hi[1,n-1] - gate_hi[0,n-2]) gt 0.5
  let gate_edges = mean(gate_up*inside[1,n-1])*(n-1)
  echo "gated_edges = $&gate_edges"

  * sampler power over three enable cycles
  let t_from = 6*period
  let t_to   = 30*period
  meas tran sampler_charge integ i(vsampler) from=$&t_from to=$&t_to
  let sampler_power_uw = -sampler_charge*v(vdd)[0]/(t_to - t_from)*1e6
  echo "sampler_power_uw = $&sampler_power_uw"

  * decoded word at the end of the run
  let b0 = v(samp0)[n-1] gt half
  let b1 = v(samp1)[n-1] gt half
  let b2 = v(samp2)[n-1] gt half
  let b3 = v(samp3)[n-1] gt half
  let b4 = v(samp4)[n-1] gt half
  let b5 = v(samp5)[n-1] gt half
  let b6 = v(samp6)[n-1] gt half
  let b7 = v(samp7)[n-1] gt half
  echo "samp_7_to_0 = $&b7$&b6$&b5$&b4$&b3$&b2$&b1$&b0"
  echo "samp0 = $&b0"

  * taps 1 to 3 low, 5 to 7 high, samp0 high only for a short line
  set word_ok = 0
  let short = ($shift_ps) lt 0
  let low_taps = ((b1 + b2 + b3) eq 0)
  let high_taps = ((b5 + b6 + b7) eq 3)
  let good = low_taps and high_taps and (b0 eq short) and (abs(gate_edges - 3) lt 0.5)
  if good
    set word_ok = 1
  end
  echo "word_ok = $word_ok"
  if $word_ok = 0
    let bad = $runs_bad + 1
    set runs_bad = "$&bad"
  end
end
echo "runs_bad = $runs_bad"
.endc
