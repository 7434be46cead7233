* ------------------------------------------------------------------------------
* arm_core.sp  first pfd response after arming
* ------------------------------------------------------------------------------

.include fixture.sp
.include ../../build/netlists/pfd.spice

.param tstop=2600p
.csparam vdd={vdd}
.csparam tstop={tstop}

* ------------------------------------------------------------------------------
* Sources and buffers
* ------------------------------------------------------------------------------
* arm rises 10 ps after the first quarter of the fifth ref cycle, and after
* three quarters on lag70_late.
Vdd_lag55      vdd_lag55      0 PWL(0 0 50p {vdd})
Vdd_lag60      vdd_lag60      0 PWL(0 0 50p {vdd})
Vdd_lag65      vdd_lag65      0 PWL(0 0 50p {vdd})
Vdd_lag70      vdd_lag70      0 PWL(0 0 50p {vdd})
Vdd_lag70_late vdd_lag70_late 0 PWL(0 0 50p {vdd})
Vdd_lag90      vdd_lag90      0 PWL(0 0 50p {vdd})
Vbuf           vbuf           0 PWL(0 0 50p {vdd})
Vss            vss            0 0

Vref ref_src 0 PULSE(0 {vdd} 100p 20p 20p 136.25p 312.5p)

Varm_lag55 arm_src_lag55 0 PWL(0 0 1438.12p 0 1458.12p {vdd})
Vfb_lag55  fb_src_lag55  0 PULSE(0 {vdd} 271.875p 20p 20p 136.25p 312.5p)
Rarm_lag55 arm_src_lag55 arm_lag55     {200*res_scale}
Rfb_lag55  fb_src_lag55  fb_pad_lag55  {200*res_scale}
Rref_lag55 ref_src       ref_pad_lag55 {200*res_scale}
Xfb_buf_lag55  fb_pad_lag55  fb_lag55  vbuf vss buffer_copy
Xref_buf_lag55 ref_pad_lag55 ref_lag55 vbuf vss buffer_copy

Varm_lag60 arm_src_lag60 0 PWL(0 0 1438.12p 0 1458.12p {vdd})
Vfb_lag60  fb_src_lag60  0 PULSE(0 {vdd} 287.5p 20p 20p 136.25p 312.5p)
Rarm_lag60 arm_src_lag60 arm_lag60     {200*res_scale}
Rfb_lag60  fb_src_lag60  fb_pad_lag60  {200*res_scale}
Rref_lag60 ref_src       ref_pad_lag60 {200*res_scale}
Xfb_buf_lag60  fb_pad_lag60  fb_lag60  vbuf vss buffer_copy
Xref_buf_lag60 ref_pad_lag60 ref_lag60 vbuf vss buffer_copy

Varm_lag65 arm_src_lag65 0 PWL(0 0 1438.12p 0 1458.12p {vdd})
Vfb_lag65  fb_src_lag65  0 PULSE(0 {vdd} 303.125p 20p 20p 136.25p 312.5p)
Rarm_lag65 arm_src_lag65 arm_lag65     {200*res_scale}
Rfb_lag65  fb_src_lag65  fb_pad_lag65  {200*res_scale}
Rref_lag65 ref_src       ref_pad_lag65 {200*res_scale}
Xfb_buf_lag65  fb_pad_lag65  fb_lag65  vbuf vss buffer_copy
Xref_buf_lag65 ref_pad_lag65 ref_lag65 vbuf vss buffer_copy

Varm_lag70 arm_src_lag70 0 PWL(0 0 1438.12p 0 1458.12p {vdd})
Vfb_lag70  fb_src_lag70  0 PULSE(0 {vdd} 318.75p 20p 20p 136.25p 312.5p)
Rarm_lag70 arm_src_lag70 arm_lag70     {200*res_scale}
Rfb_lag70  fb_src_lag70  fb_pad_lag70  {200*res_scale}
Rref_lag70 ref_src       ref_pad_lag70 {200*res_scale}
Xfb_buf_lag70  fb_pad_lag70  fb_lag70  vbuf vss buffer_copy
Xref_buf_lag70 ref_pad_lag70 ref_lag70 vbuf vss buffer_copy

Varm_lag70_late arm_src_lag70_late 0 PWL(0 0 1594.38p 0 1614.38p {vdd})
Vfb_lag70_late  fb_src_lag70_late  0 PULSE(0 {vdd} 318.75p 20p 20p 136.25p 312.5p)
Rarm_lag70_late arm_src_lag70_late arm_lag70_late     {200*res_scale}
Rfb_lag70_late  fb_src_lag70_late  fb_pad_lag70_late  {200*res_scale}
Rref_lag70_late ref_src            ref_pad_lag70_late {200*res_scale}
Xfb_buf_lag70_late  fb_pad_lag70_late  fb_lag70_late  vbuf vss buffer_copy
Xref_buf_lag70_late ref_pad_lag70_late ref_lag70_late vbuf vss buffer_copy

Varm_lag90 arm_src_lag90 0 PWL(0 0 1438.12p 0 1458.12p {vdd})
Vfb_lag90  fb_src_lag90  0 PULSE(0 {vdd} 381.25p 20p 20p 136.25p 312.5p)
Rarm_lag90 arm_src_lag90 arm_lag90     {200*res_scale}
Rfb_lag90  fb_src_lag90  fb_pad_lag90  {200*res_scale}
Rref_lag90 ref_src       ref_pad_lag90 {200*res_scale}
Xfb_buf_lag90  fb_pad_lag90  fb_lag90  vbuf vss buffer_copy
Xref_buf_lag90 ref_pad_lag90 ref_lag90 vbuf vss buffer_copy

* ------------------------------------------------------------------------------
* Detectors and pump loads
* ------------------------------------------------------------------------------
Xpfd_lag55      ref_lag55 fb_lag55 arm_lag55 up_lag55 upb_lag55 dn_lag55 dnb_lag55 vdd_lag55 vss pfd
Xload_up_lag55  up_lag55  vbuf     vss       pumpload
Xload_upb_lag55 upb_lag55 vbuf     vss       pumpload
Xload_dn_lag55  dn_lag55  vbuf     vss       pumpload
Xload_dnb_lag55 dnb_lag55 vbuf     vss       pumpload

Xpfd_lag60      ref_lag60 fb_lag60 arm_lag60 up_lag60 upb_lag60 dn_lag60 dnb_lag60 vdd_lag60 vss pfd
Xload_up_lag60  up_lag60  vbuf     vss       pumpload
Xload_upb_lag60 upb_lag60 vbuf     vss       pumpload
Xload_dn_lag60  dn_lag60  vbuf     vss       pumpload
Xload_dnb_lag60 dnb_lag60 vbuf     vss       pumpload

Xpfd_lag65      ref_lag65 fb_lag65 arm_lag65 up_lag65 upb_lag65 dn_lag65 dnb_lag65 vdd_lag65 vss pfd
Xload_up_lag65  up_lag65  vbuf     vss       pumpload
Xload_upb_lag65 upb_lag65 vbuf     vss       pumpload
Xload_dn_lag65  dn_lag65  vbuf     vss       pumpload
Xload_dnb_lag65 dnb_lag65 vbuf     vss       pumpload

Xpfd_lag70      ref_lag70 fb_lag70 arm_lag70 up_lag70 upb_lag70 dn_lag70 dnb_lag70 vdd_lag70 vss pfd
Xload_up_lag70  up_lag70  vbuf     vss       pumpload
Xload_upb_lag70 upb_lag70 vbuf     vss       pumpload
Xload_dn_lag70  dn_lag70  vbuf     vss       pumpload
Xload_dnb_lag70 dnb_lag70 vbuf     vss       pumpload

Xpfd_lag70_late      ref_lag70_late fb_lag70_late arm_lag70_late up_lag70_late upb_lag70_late dn_lag70_late dnb_lag70_late vdd_lag70_late vss pfd
Xload_up_lag70_late  up_lag70_late  vbuf          vss            pumpload
Xload_upb_lag70_late upb_lag70_late vbuf          vss            pumpload
Xload_dn_lag70_late  dn_lag70_late  vbuf          vss            pumpload
Xload_dnb_lag70_late dnb_lag70_late vbuf          vss            pumpload

Xpfd_lag90      ref_lag90 fb_lag90 arm_lag90 up_lag90 upb_lag90 dn_lag90 dnb_lag90 vdd_lag90 vss pfd
Xload_up_lag90  up_lag90  vbuf     vss       pumpload
Xload_upb_lag90 upb_lag90 vbuf     vss       pumpload
Xload_dn_lag90  dn_lag90  vbuf     vss       pumpload
Xload_dnb_lag90 dnb_lag90 vbuf     vss       pumpload

* ------------------------------------------------------------------------------
* Run and measures
* ------------------------------------------------------------------------------
.options method=trap
.tran 0.2p {tstop} 0 1p uic

.control
run
rusage time
let failures = 0
let end_time = time[length(time) - 1]
if end_time < 0.999*tstop
  let failures = failures + 1
  echo run stopped early
end
let half = vdd/2

* A measure that fails keeps the -1 it starts from, so the checks catch it.
foreach name lag55 lag60 lag65 lag70 lag70_late lag90
  let armed = 1438.12p
  strcmp other $name lag70_late
  if $other = 0
    let armed = 1594.38p
  end

  * first edges after arm
  let arm_at_$name = -1
  meas tran arm_at_$name when v(arm_$name)=$&half rise=1
  let ref_fall_$name = -1
  meas tran ref_fall_$name when v(ref_$name)=$&half fall=1 td=$&armed
  let dn_rise_$name = -1
  meas tran dn_rise_$name when v(dn_$name)=$&half rise=1 td=$&armed
  let dn_fall_$name = -1
  meas tran dn_fall_$name when v(dn_$name)=$&half fall=1 td=$&armed
  let up_rise_$name = -1
  meas tran up_rise_$name when v(up_$name)=$&half rise=1 td=$&armed
  let up_fall_$name = -1
  meas tran up_fall_$name when v(up_$name)=$&half fall=1 td=$&armed
  let start = ref_fall_$name
  let fb_rise_$name = -1
  meas tran fb_rise_$name when v(fb_$name)=$&half rise=1 td=$&start

  * outputs held low while disarmed
  * These start at -1 V, which no node reaches, so a failed measure shows.
  let idle_$name = -1
  meas tran idle_$name max v(up_$name) from=725p to=$&armed
  let idle_dn_$name = -1
  meas tran idle_dn_$name max v(dn_$name) from=725p to=$&armed
  foreach level idle idle_dn
    set level_name = {$level}_{$name}
    if $level_name < -0.5
      let failures = failures + 1
      echo missing $level_name
    end
  end

  foreach edge arm_at ref_fall dn_rise dn_fall up_rise up_fall fb_rise
    set edge_name = {$edge}_{$name}
    if $edge_name <= 0
      let failures = failures + 1
      echo missing $edge_name
    end
  end

  * order of the first pulses
  let ref_fall = ref_fall_$name
  let dn_rise = dn_rise_$name
  let dn_fall = dn_fall_$name
  let up_rise = up_rise_$name
  let up_fall = up_fall_$name
  let first_is_fb = dn_rise lt up_rise
  let pairs_next_ref = (up_rise - dn_rise) lt 312.5p
  let armed_after_ref_fall = dn_rise gt ref_fall
  let retime_wait_ps = (ref_fall - arm_at_$name)*1e12
  let first_dn_delay_ps = (dn_rise - fb_rise_$name)*1e12
  let first_dn_width_ps = (dn_fall - dn_rise)*1e12
  let first_up_width_ps = (up_fall - up_rise)*1e12
  let idle_max_mv = max(idle_$name, idle_dn_$name)*1e3
  echo "first_is_fb_{$name} = $&first_is_fb"
  echo "pairs_next_ref_{$name} = $&pairs_next_ref"
  echo "armed_after_ref_fall_{$name} = $&armed_after_ref_fall"
  echo "retime_wait_ps_{$name} = $&retime_wait_ps"
  echo "first_dn_delay_ps_{$name} = $&first_dn_delay_ps"
  echo "first_dn_width_ps_{$name} = $&first_dn_width_ps"
  echo "first_up_width_ps_{$name} = $&first_up_width_ps"
  echo "idle_max_mv_{$name} = $&idle_max_mv"
end

if failures > 0
  echo measure_failures = $&failures
  quit 1
end
.endc
