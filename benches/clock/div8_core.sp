* ------------------------------------------------------------------------------
* div8_core.sp  divide-by-eight bench circuit and measurements
* ------------------------------------------------------------------------------

.include ../../build/netlists/ckbuf.spice
.include ../../build/netlists/div8.spice

.param tck=312.5p edge=20p
.param start0=0 start1=0 start2=0

* A 10 Gohm shunt on every node lets the operating point converge on the
* floating divider nodes, which are otherwise singular at ff and -40 C. It
* draws under 100 pA and moves a held node by well under 1 mV in a cycle.
.options method=trap rshunt=1e10

* ------------------------------------------------------------------------------
* supply and clock source
* ------------------------------------------------------------------------------
Vsupply  vdd  0    {vdd}
Vdivider vdd_div 0 {vdd}
Vss      vss  0    0
Vclock   src  vss  pulse(0 {vdd} {tck} {edge} {edge} {tck/2-edge} {tck})
Rsource  src  ck_pad {200*res_scale}
Cpad     ck_pad vss {1.5f*cap_scale}

* ------------------------------------------------------------------------------
* clock buffer with a stage 0 input copy on its line branch
* ------------------------------------------------------------------------------
Xckbuf   ck_pad ck_line ck_div vdd vss ckbuf
Cline    ck_line vss {1.5f*cap_scale}
Nstage_p stage_out ck_line vdd vdd pmos_lvt l=20n nfin=4 asej={4*9.2e-16} adej={4*9.2e-16} psej={4*1.22e-7} pdej={4*1.22e-7} $ stage 0 input copy
Nstage_n stage_out ck_line vss vss nmos_lvt l=20n nfin=4 asej={4*9.2e-16} adej={4*9.2e-16} psej={4*1.22e-7} pdej={4*1.22e-7} $ stage 0 input copy
Cstage   stage_out vss {1f*cap_scale}

* ------------------------------------------------------------------------------
* divider and its clk_div load
* ------------------------------------------------------------------------------
Cdiv     ck_div vss {1.5f*cap_scale}
Xdiv8    ck_div clk_div vdd_div vss div8
Cload    clk_div vss {5f*cap_scale}

* The three stage outputs are forced through .ic at the operating point and
* released at time zero, which gives the eight power-up words. The precharged
* nodes are left free, since forcing them fights the clock and stalls the
* operating point.
.ic v(xdiv8.half_b)={start0*vdd} v(xdiv8.quarter_b)={start1*vdd} v(xdiv8.eighth_b)={start2*vdd}

.control
set noaskquit
set worst_ratio_error = 0
set worst_duty_error = 0
set runs_bad = 0
set runs = 0
* Each case is the rate in units of 100 MHz followed by a start word digit.
foreach case 320 321 322 323 324 325 326 327 240 245
  destroy all
  let rate_ghz = floor($case/10)/10
  let word = $case - 10*floor($case/10)
  set rate_ghz = "$&rate_ghz"
  set word = "$&word"
  let period = 1e-9/$rate_ghz
  let bit0 = floor(word/1) - 2*floor(word/2)
  let bit1 = floor(word/2) - 2*floor(word/4)
  let bit2 = floor(word/4) - 2*floor(word/8)
  alterparam tck = $&period
  alterparam start0 = $&bit0
  alterparam start1 = $&bit1
  alterparam start2 = $&bit2
  reset
  let tstop = 88*period
  tran 1p $&tstop
  rusage time
  let runs = $runs + 1
  set runs = "$&runs"

  * edge counts over the last 64 input cycles
  let period = 1e-9/$rate_ghz
  let half   = v(vdd)[0]/2
  let inside = (time ge 24*period) and (time le 88*period)
  let n      = length(time)
  let in_hi  = v(ck_div) gt half
  let out_hi = v(clk_div) gt half
  let in_up  = (in_hi[1,n-1] - in_hi[0,n-2]) gt 0.5
  let out_up = (out_hi[1,n-1] - out_hi[0,n-2]) gt 0.5
  let in_edges  = mean(in_up*inside[1,n-1])*(n-1)
  let out_edges = mean(out_up*inside[1,n-1])*(n-1)
  let ratio = in_edges/max(out_edges, 1)

  * divider power with its 5 fF load
  let t_from = 24*period
  let t_to   = 88*period
  meas tran divider_charge integ i(vdivider) from=$&t_from to=$&t_to
  let divider_power_uw = -divider_charge*v(vdd)[0]/(t_to - t_from)*1e6

  * duty of the last output period
  meas tran rise_a when v(clk_div)=$&half rise=last
  meas tran fall_a when v(clk_div)=$&half fall=last
  let cycle = 8*period
  let high_time = fall_a - rise_a
  if high_time lt 0
    let high_time = high_time + cycle
  end
  let duty = 100*high_time/cycle

  echo "rate_ghz = $rate_ghz"
  echo "start_word = $word"
  let held = (v(xdiv8.half_b)[0] gt half) + 2*(v(xdiv8.quarter_b)[0] gt half) + 4*(v(xdiv8.eighth_b)[0] gt half)
  echo "start_word_held = $&held"
  echo "input_edges = $&in_edges"
  echo "output_edges = $&out_edges"
  echo "ratio = $&ratio"
  echo "duty_pct = $&duty"
  echo "divider_power_uw = $&divider_power_uw"

  * A run that aborts leaves these vectors undefined, so it counts as bad.
  set run_ok = 0
  let good = (out_edges ge 7) and (abs(ratio - 8) lt 0.01) and (abs(duty - 50) lt 10)
  if good
    set run_ok = 1
    let ratio_error = abs(ratio - 8)
    let duty_error = abs(duty - 50)
    if ratio_error gt $worst_ratio_error
      set worst_ratio_error = "$&ratio_error"
    end
    if duty_error gt $worst_duty_error
      set worst_duty_error = "$&duty_error"
    end
  end
  if $run_ok = 0
    let bad = $runs_bad + 1
    set runs_bad = "$&bad"
  end
end
echo "runs = $runs"
echo "runs_bad = $runs_bad"
echo "worst_ratio_error = $worst_ratio_error"
echo "worst_duty_error_pct = $worst_duty_error"
.endc
