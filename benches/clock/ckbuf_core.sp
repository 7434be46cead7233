* ------------------------------------------------------------------------------
* ckbuf_core.sp  clock buffer delay, skew and divider kick
* ------------------------------------------------------------------------------

.include ../../build/netlists/ckbuf.spice
.include ../../build/netlists/div8.spice

.param tck=312.5p edge=20p kick=5f

* A 10 Gohm shunt on every node lets the operating point converge on the
* floating divider nodes, which are otherwise singular at ff and -40 C. It
* draws under 100 pA and moves a held node by well under 1 mV in a cycle.
.options method=trap rshunt=1e10

* ------------------------------------------------------------------------------
* supplies and clock sources
* ------------------------------------------------------------------------------
* The nominal copy has its own ckbuf supply for the power figure.
Vsupply  vdd    0   {vdd}
Vckbuf   vdd_ck 0   {vdd}
Vss      vss    0   0
Vclock_a src_a  vss pulse(0 {vdd} {tck} {edge} {edge} {tck/2-edge} {tck})
Vclock_b src_b  vss pulse(0 {vdd} {tck} {edge} {edge} {tck/2-edge} {tck})
Rclock_a src_a  pad_a {200*res_scale}
Rclock_b src_b  pad_b {200*res_scale}
Cpad_a   pad_a  vss {1.5f*cap_scale}
Cpad_b   pad_b  vss {1.5f*cap_scale}

* ------------------------------------------------------------------------------
* nominal copy
* ------------------------------------------------------------------------------
Xckbuf_a pad_a line_a div_a vdd_ck vss ckbuf
Cline_a  line_a vss {1.5f*cap_scale}
Nstage_a_p stage_a line_a vdd vdd pmos_lvt l=20n nfin=4 asej={4*9.2e-16} adej={4*9.2e-16} psej={4*1.22e-7} pdej={4*1.22e-7} $ stage 0 input copy
Nstage_a_n stage_a line_a vss vss nmos_lvt l=20n nfin=4 asej={4*9.2e-16} adej={4*9.2e-16} psej={4*1.22e-7} pdej={4*1.22e-7} $ stage 0 input copy
Cstage_a stage_a vss {1f*cap_scale}
Cdiv_a   div_a  vss {1.5f*cap_scale}
Xdiv8_a  div_a  clk_div_a vdd vss div8
Cload_a  clk_div_a vss {5f*cap_scale}

* ------------------------------------------------------------------------------
* copy with a kick on the divider branch
* ------------------------------------------------------------------------------
Xckbuf_b pad_b line_b div_b vdd vss ckbuf
Cline_b  line_b vss {1.5f*cap_scale}
Nstage_b_p stage_b line_b vdd vdd pmos_lvt l=20n nfin=4 asej={4*9.2e-16} adej={4*9.2e-16} psej={4*1.22e-7} pdej={4*1.22e-7} $ stage 0 input copy
Nstage_b_n stage_b line_b vss vss nmos_lvt l=20n nfin=4 asej={4*9.2e-16} adej={4*9.2e-16} psej={4*1.22e-7} pdej={4*1.22e-7} $ stage 0 input copy
Cstage_b stage_b vss {1f*cap_scale}
Cdiv_b   div_b  vss {1.5f*cap_scale}
Ckick_b  div_b  vss {kick*cap_scale}
Xdiv8_b  div_b  clk_div_b vdd vss div8
Cload_b  clk_div_b vss {5f*cap_scale}

.control
set noaskquit
set runs_bad = 0
foreach rate_ghz 3.2 2.4
  destroy all
  let period = 1e-9/$rate_ghz
  alterparam tck = $&period
  reset
  let tstop = 26*period
  tran 1p $&tstop
  rusage time

  let period = 1e-9/$rate_ghz
  let half = v(vdd)[0]/2
  echo "rate_ghz = $rate_ghz"

  * delay and skew on edge 20
  meas tran pad_rise  when v(pad_a)=$&half  rise=20
  meas tran line_rise when v(line_a)=$&half rise=20
  meas tran div_rise  when v(div_a)=$&half  rise=20
  meas tran pad_fall  when v(pad_a)=$&half  fall=20
  meas tran line_fall when v(line_a)=$&half fall=20
  meas tran div_fall  when v(div_a)=$&half  fall=20
  let line_delay_rise_ps = (line_rise - pad_rise)*1e12
  let line_delay_fall_ps = (line_fall - pad_fall)*1e12
  let div_delay_rise_ps  = (div_rise - pad_rise)*1e12
  let div_delay_fall_ps  = (div_fall - pad_fall)*1e12
  let skew_rise_ps = div_delay_rise_ps - line_delay_rise_ps
  let skew_fall_ps = div_delay_fall_ps - line_delay_fall_ps
  echo "line_delay_rise_ps = $&line_delay_rise_ps"
  echo "line_delay_fall_ps = $&line_delay_fall_ps"
  echo "div_delay_rise_ps = $&div_delay_rise_ps"
  echo "div_delay_fall_ps = $&div_delay_fall_ps"
  echo "skew_rise_ps = $&skew_rise_ps"
  echo "skew_fall_ps = $&skew_fall_ps"

  * edge rates at ck_line and ck_div
  let low  = 0.2*v(vdd)[0]
  let high = 0.8*v(vdd)[0]
  meas tran line_tr trig v(line_a) val=$&low rise=20 targ v(line_a) val=$&high rise=20
  meas tran div_tr  trig v(div_a)  val=$&low rise=20 targ v(div_a)  val=$&high rise=20
  let line_rise_20_80_ps = line_tr*1e12
  let div_rise_20_80_ps = div_tr*1e12
  echo "line_rise_20_80_ps = $&line_rise_20_80_ps"
  echo "div_rise_20_80_ps = $&div_rise_20_80_ps"

  * kick on the divider branch against the nominal copy
  meas tran kicked_line_rise when v(line_b)=$&half rise=20
  meas tran kicked_div_rise  when v(div_b)=$&half  rise=20
  meas tran kicked_line_fall when v(line_b)=$&half fall=20
  let line_shift_rise_ps = (kicked_line_rise - line_rise)*1e12
  let line_shift_fall_ps = (kicked_line_fall - line_fall)*1e12
  let div_shift_rise_ps  = (kicked_div_rise - div_rise)*1e12
  echo "div_shift_rise_ps = $&div_shift_rise_ps"
  echo "line_shift_rise_ps = $&line_shift_rise_ps"
  echo "line_shift_fall_ps = $&line_shift_fall_ps"
  let line_disturb_uv = vecmax(abs(v(line_b) - v(line_a)))*1e6
  echo "line_disturb_uv = $&line_disturb_uv"

  * ck_line period spread over the eight-cycle divider pattern
  let k = 9
  let shortest = 1
  let longest = 0
  meas tran edge_prev when v(line_a)=$&half rise=8
  while k le 24
    meas tran edge_next when v(line_a)=$&half rise=$&k
    let cycle = edge_next - edge_prev
    if cycle lt shortest
      let shortest = cycle
    end
    if cycle gt longest
      let longest = cycle
    end
    let edge_prev = edge_next
    let k = k + 1
  end
  let line_period_spread_ps = floor((longest - shortest)*1e15 + 0.5)/1000
  echo "line_period_spread_ps = $&line_period_spread_ps"

  * ckbuf power over whole cycles
  let t_from = 6*period
  let t_to   = 26*period
  meas tran ckbuf_charge integ i(vckbuf) from=$&t_from to=$&t_to
  let ckbuf_power_uw = -ckbuf_charge*v(vdd)[0]/(t_to - t_from)*1e6
  echo "ckbuf_power_uw = $&ckbuf_power_uw"

  * A run that aborts leaves these vectors undefined, so it counts as bad.
  set run_ok = 0
  let good = (line_delay_rise_ps gt 0) and (div_delay_rise_ps gt 0) and (abs(line_shift_rise_ps) lt 0.1)
  if good
    set run_ok = 1
  end
  if $run_ok = 0
    let bad = $runs_bad + 1
    set runs_bad = "$&bad"
  end
end
echo "runs_bad = $runs_bad"
.endc
