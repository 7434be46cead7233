pfd arming at ff
* ------------------------------------------------------------------------------
* arm_ff.sp  first pfd response after arming, ff corner
* ------------------------------------------------------------------------------
* Written by make_decks.py in this folder, which is the file to edit.
.param res_scale=0.8 cap_scale=0.8 vdd=0.735
.temp -40
.include /opt/pdk/asap7/models/ngspice/7nm_FF.pm
.include fixture.sp
.include ../../build/netlists/pfd.spice

* ------------------------------------------------------------------------------
* Sources and buffers
* ------------------------------------------------------------------------------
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
Rarm_lag55 arm_src_lag55 arm_lag55     200
Rfb_lag55  fb_src_lag55  fb_pad_lag55  200
Rref_lag55 ref_src       ref_pad_lag55 200
Xfb_buf_lag55  fb_pad_lag55  fb_lag55  vbuf vss buffer_copy
Xref_buf_lag55 ref_pad_lag55 ref_lag55 vbuf vss buffer_copy

Varm_lag60 arm_src_lag60 0 PWL(0 0 1438.12p 0 1458.12p {vdd})
Vfb_lag60  fb_src_lag60  0 PULSE(0 {vdd} 287.5p 20p 20p 136.25p 312.5p)
Rarm_lag60 arm_src_lag60 arm_lag60     200
Rfb_lag60  fb_src_lag60  fb_pad_lag60  200
Rref_lag60 ref_src       ref_pad_lag60 200
Xfb_buf_lag60  fb_pad_lag60  fb_lag60  vbuf vss buffer_copy
Xref_buf_lag60 ref_pad_lag60 ref_lag60 vbuf vss buffer_copy

Varm_lag65 arm_src_lag65 0 PWL(0 0 1438.12p 0 1458.12p {vdd})
Vfb_lag65  fb_src_lag65  0 PULSE(0 {vdd} 303.125p 20p 20p 136.25p 312.5p)
Rarm_lag65 arm_src_lag65 arm_lag65     200
Rfb_lag65  fb_src_lag65  fb_pad_lag65  200
Rref_lag65 ref_src       ref_pad_lag65 200
Xfb_buf_lag65  fb_pad_lag65  fb_lag65  vbuf vss buffer_copy
Xref_buf_lag65 ref_pad_lag65 ref_lag65 vbuf vss buffer_copy

Varm_lag70 arm_src_lag70 0 PWL(0 0 1438.12p 0 1458.12p {vdd})
Vfb_lag70  fb_src_lag70  0 PULSE(0 {vdd} 318.75p 20p 20p 136.25p 312.5p)
Rarm_lag70 arm_src_lag70 arm_lag70     200
Rfb_lag70  fb_src_lag70  fb_pad_lag70  200
Rref_lag70 ref_src       ref_pad_lag70 200
Xfb_buf_lag70  fb_pad_lag70  fb_lag70  vbuf vss buffer_copy
Xref_buf_lag70 ref_pad_lag70 ref_lag70 vbuf vss buffer_copy

Varm_lag70_late arm_src_lag70_late 0 PWL(0 0 1594.38p 0 1614.38p {vdd})
Vfb_lag70_late  fb_src_lag70_late  0 PULSE(0 {vdd} 318.75p 20p 20p 136.25p 312.5p)
Rarm_lag70_late arm_src_lag70_late arm_lag70_late     200
Rfb_lag70_late  fb_src_lag70_late  fb_pad_lag70_late  200
Rref_lag70_late ref_src            ref_pad_lag70_late 200
Xfb_buf_lag70_late  fb_pad_lag70_late  fb_lag70_late  vbuf vss buffer_copy
Xref_buf_lag70_late ref_pad_lag70_late ref_lag70_late vbuf vss buffer_copy

Varm_lag90 arm_src_lag90 0 PWL(0 0 1438.12p 0 1458.12p {vdd})
Vfb_lag90  fb_src_lag90  0 PULSE(0 {vdd} 381.25p 20p 20p 136.25p 312.5p)
Rarm_lag90 arm_src_lag90 arm_lag90     200
Rfb_lag90  fb_src_lag90  fb_pad_lag90  200
Rref_lag90 ref_src       ref_pad_lag90 200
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
.tran 0.2p 2600p 0 1p uic

.control
run
rusage totaltime
let failures = 0
let end_time = time[length(time) - 1]
if end_time < 2.5974e-09
  let failures = failures + 1
  echo run stopped early
end
let half = 0.3675

* lag55
let arm_at_lag55 = -1
meas tran arm_at_lag55 when v(arm_lag55)=$&half rise=1
let ref_fall_lag55 = -1
meas tran ref_fall_lag55 when v(ref_lag55)=$&half fall=1 td=1438.12p
let dn_rise_lag55 = -1
meas tran dn_rise_lag55 when v(dn_lag55)=$&half rise=1 td=1438.12p
let dn_fall_lag55 = -1
meas tran dn_fall_lag55 when v(dn_lag55)=$&half fall=1 td=1438.12p
let up_rise_lag55 = -1
meas tran up_rise_lag55 when v(up_lag55)=$&half rise=1 td=1438.12p
let up_fall_lag55 = -1
meas tran up_fall_lag55 when v(up_lag55)=$&half fall=1 td=1438.12p
let fb_rise_lag55 = -1
meas tran fb_rise_lag55 when v(fb_lag55)=$&half rise=1 td=$&ref_fall_lag55
meas tran idle_lag55 max v(up_lag55) from=725p to=1438.12p
meas tran idle_dn_lag55 max v(dn_lag55) from=725p to=1438.12p
if arm_at_lag55 <= 0
  let failures = failures + 1
  echo missing arm_at_lag55
end
if ref_fall_lag55 <= 0
  let failures = failures + 1
  echo missing ref_fall_lag55
end
if dn_rise_lag55 <= 0
  let failures = failures + 1
  echo missing dn_rise_lag55
end
if dn_fall_lag55 <= 0
  let failures = failures + 1
  echo missing dn_fall_lag55
end
if up_rise_lag55 <= 0
  let failures = failures + 1
  echo missing up_rise_lag55
end
if up_fall_lag55 <= 0
  let failures = failures + 1
  echo missing up_fall_lag55
end
if fb_rise_lag55 <= 0
  let failures = failures + 1
  echo missing fb_rise_lag55
end
let first_is_fb_lag55 = 0
if dn_rise_lag55 < up_rise_lag55
  let first_is_fb_lag55 = 1
end
let pairs_next_ref_lag55 = 0
if up_rise_lag55 - dn_rise_lag55 < 3.125e-10
  let pairs_next_ref_lag55 = 1
end
let armed_after_ref_fall_lag55 = 0
if dn_rise_lag55 > ref_fall_lag55
  let armed_after_ref_fall_lag55 = 1
end
let retime_wait_ps_lag55 = (ref_fall_lag55 - arm_at_lag55)*1e12
let first_dn_delay_ps_lag55 = (dn_rise_lag55 - fb_rise_lag55)*1e12
let first_dn_width_ps_lag55 = (dn_fall_lag55 - dn_rise_lag55)*1e12
let first_up_width_ps_lag55 = (up_fall_lag55 - up_rise_lag55)*1e12
let idle_max_mv_lag55 = 1e3*(idle_lag55 + idle_dn_lag55 + abs(idle_lag55 - idle_dn_lag55))/2
echo "first_is_fb_lag55 = $&first_is_fb_lag55"
echo "pairs_next_ref_lag55 = $&pairs_next_ref_lag55"
echo "armed_after_ref_fall_lag55 = $&armed_after_ref_fall_lag55"
echo "retime_wait_ps_lag55 = $&retime_wait_ps_lag55"
echo "first_dn_delay_ps_lag55 = $&first_dn_delay_ps_lag55"
echo "first_dn_width_ps_lag55 = $&first_dn_width_ps_lag55"
echo "first_up_width_ps_lag55 = $&first_up_width_ps_lag55"
echo "idle_max_mv_lag55 = $&idle_max_mv_lag55"

* lag60
let arm_at_lag60 = -1
meas tran arm_at_lag60 when v(arm_lag60)=$&half rise=1
let ref_fall_lag60 = -1
meas tran ref_fall_lag60 when v(ref_lag60)=$&half fall=1 td=1438.12p
let dn_rise_lag60 = -1
meas tran dn_rise_lag60 when v(dn_lag60)=$&half rise=1 td=1438.12p
let dn_fall_lag60 = -1
meas tran dn_fall_lag60 when v(dn_lag60)=$&half fall=1 td=1438.12p
let up_rise_lag60 = -1
meas tran up_rise_lag60 when v(up_lag60)=$&half rise=1 td=1438.12p
let up_fall_lag60 = -1
meas tran up_fall_lag60 when v(up_lag60)=$&half fall=1 td=1438.12p
let fb_rise_lag60 = -1
meas tran fb_rise_lag60 when v(fb_lag60)=$&half rise=1 td=$&ref_fall_lag60
meas tran idle_lag60 max v(up_lag60) from=725p to=1438.12p
meas tran idle_dn_lag60 max v(dn_lag60) from=725p to=1438.12p
if arm_at_lag60 <= 0
  let failures = failures + 1
  echo missing arm_at_lag60
end
if ref_fall_lag60 <= 0
  let failures = failures + 1
  echo missing ref_fall_lag60
end
if dn_rise_lag60 <= 0
  let failures = failures + 1
  echo missing dn_rise_lag60
end
if dn_fall_lag60 <= 0
  let failures = failures + 1
  echo missing dn_fall_lag60
end
if up_rise_lag60 <= 0
  let failures = failures + 1
  echo missing up_rise_lag60
end
if up_fall_lag60 <= 0
  let failures = failures + 1
  echo missing up_fall_lag60
end
if fb_rise_lag60 <= 0
  let failures = failures + 1
  echo missing fb_rise_lag60
end
let first_is_fb_lag60 = 0
if dn_rise_lag60 < up_rise_lag60
  let first_is_fb_lag60 = 1
end
let pairs_next_ref_lag60 = 0
if up_rise_lag60 - dn_rise_lag60 < 3.125e-10
  let pairs_next_ref_lag60 = 1
end
let armed_after_ref_fall_lag60 = 0
if dn_rise_lag60 > ref_fall_lag60
  let armed_after_ref_fall_lag60 = 1
end
let retime_wait_ps_lag60 = (ref_fall_lag60 - arm_at_lag60)*1e12
let first_dn_delay_ps_lag60 = (dn_rise_lag60 - fb_rise_lag60)*1e12
let first_dn_width_ps_lag60 = (dn_fall_lag60 - dn_rise_lag60)*1e12
let first_up_width_ps_lag60 = (up_fall_lag60 - up_rise_lag60)*1e12
let idle_max_mv_lag60 = 1e3*(idle_lag60 + idle_dn_lag60 + abs(idle_lag60 - idle_dn_lag60))/2
echo "first_is_fb_lag60 = $&first_is_fb_lag60"
echo "pairs_next_ref_lag60 = $&pairs_next_ref_lag60"
echo "armed_after_ref_fall_lag60 = $&armed_after_ref_fall_lag60"
echo "retime_wait_ps_lag60 = $&retime_wait_ps_lag60"
echo "first_dn_delay_ps_lag60 = $&first_dn_delay_ps_lag60"
echo "first_dn_width_ps_lag60 = $&first_dn_width_ps_lag60"
echo "first_up_width_ps_lag60 = $&first_up_width_ps_lag60"
echo "idle_max_mv_lag60 = $&idle_max_mv_lag60"

* lag65
let arm_at_lag65 = -1
meas tran arm_at_lag65 when v(arm_lag65)=$&half rise=1
let ref_fall_lag65 = -1
meas tran ref_fall_lag65 when v(ref_lag65)=$&half fall=1 td=1438.12p
let dn_rise_lag65 = -1
meas tran dn_rise_lag65 when v(dn_lag65)=$&half rise=1 td=1438.12p
let dn_fall_lag65 = -1
meas tran dn_fall_lag65 when v(dn_lag65)=$&half fall=1 td=1438.12p
let up_rise_lag65 = -1
meas tran up_rise_lag65 when v(up_lag65)=$&half rise=1 td=1438.12p
let up_fall_lag65 = -1
meas tran up_fall_lag65 when v(up_lag65)=$&half fall=1 td=1438.12p
let fb_rise_lag65 = -1
meas tran fb_rise_lag65 when v(fb_lag65)=$&half rise=1 td=$&ref_fall_lag65
meas tran idle_lag65 max v(up_lag65) from=725p to=1438.12p
meas tran idle_dn_lag65 max v(dn_lag65) from=725p to=1438.12p
if arm_at_lag65 <= 0
  let failures = failures + 1
  echo missing arm_at_lag65
end
if ref_fall_lag65 <= 0
  let failures = failures + 1
  echo missing ref_fall_lag65
end
if dn_rise_lag65 <= 0
  let failures = failures + 1
  echo missing dn_rise_lag65
end
if dn_fall_lag65 <= 0
  let failures = failures + 1
  echo missing dn_fall_lag65
end
if up_rise_lag65 <= 0
  let failures = failures + 1
  echo missing up_rise_lag65
end
if up_fall_lag65 <= 0
  let failures = failures + 1
  echo missing up_fall_lag65
end
if fb_rise_lag65 <= 0
  let failures = failures + 1
  echo missing fb_rise_lag65
end
let first_is_fb_lag65 = 0
if dn_rise_lag65 < up_rise_lag65
  let first_is_fb_lag65 = 1
end
let pairs_next_ref_lag65 = 0
if up_rise_lag65 - dn_rise_lag65 < 3.125e-10
  let pairs_next_ref_lag65 = 1
end
let armed_after_ref_fall_lag65 = 0
if dn_rise_lag65 > ref_fall_lag65
  let armed_after_ref_fall_lag65 = 1
end
let retime_wait_ps_lag65 = (ref_fall_lag65 - arm_at_lag65)*1e12
let first_dn_delay_ps_lag65 = (dn_rise_lag65 - fb_rise_lag65)*1e12
let first_dn_width_ps_lag65 = (dn_fall_lag65 - dn_rise_lag65)*1e12
let first_up_width_ps_lag65 = (up_fall_lag65 - up_rise_lag65)*1e12
let idle_max_mv_lag65 = 1e3*(idle_lag65 + idle_dn_lag65 + abs(idle_lag65 - idle_dn_lag65))/2
echo "first_is_fb_lag65 = $&first_is_fb_lag65"
echo "pairs_next_ref_lag65 = $&pairs_next_ref_lag65"
echo "armed_after_ref_fall_lag65 = $&armed_after_ref_fall_lag65"
echo "retime_wait_ps_lag65 = $&retime_wait_ps_lag65"
echo "first_dn_delay_ps_lag65 = $&first_dn_delay_ps_lag65"
echo "first_dn_width_ps_lag65 = $&first_dn_width_ps_lag65"
echo "first_up_width_ps_lag65 = $&first_up_width_ps_lag65"
echo "idle_max_mv_lag65 = $&idle_max_mv_lag65"

* lag70
let arm_at_lag70 = -1
meas tran arm_at_lag70 when v(arm_lag70)=$&half rise=1
let ref_fall_lag70 = -1
meas tran ref_fall_lag70 when v(ref_lag70)=$&half fall=1 td=1438.12p
let dn_rise_lag70 = -1
meas tran dn_rise_lag70 when v(dn_lag70)=$&half rise=1 td=1438.12p
let dn_fall_lag70 = -1
meas tran dn_fall_lag70 when v(dn_lag70)=$&half fall=1 td=1438.12p
let up_rise_lag70 = -1
meas tran up_rise_lag70 when v(up_lag70)=$&half rise=1 td=1438.12p
let up_fall_lag70 = -1
meas tran up_fall_lag70 when v(up_lag70)=$&half fall=1 td=1438.12p
let fb_rise_lag70 = -1
meas tran fb_rise_lag70 when v(fb_lag70)=$&half rise=1 td=$&ref_fall_lag70
meas tran idle_lag70 max v(up_lag70) from=725p to=1438.12p
meas tran idle_dn_lag70 max v(dn_lag70) from=725p to=1438.12p
if arm_at_lag70 <= 0
  let failures = failures + 1
  echo missing arm_at_lag70
end
if ref_fall_lag70 <= 0
  let failures = failures + 1
  echo missing ref_fall_lag70
end
if dn_rise_lag70 <= 0
  let failures = failures + 1
  echo missing dn_rise_lag70
end
if dn_fall_lag70 <= 0
  let failures = failures + 1
  echo missing dn_fall_lag70
end
if up_rise_lag70 <= 0
  let failures = failures + 1
  echo missing up_rise_lag70
end
if up_fall_lag70 <= 0
  let failures = failures + 1
  echo missing up_fall_lag70
end
if fb_rise_lag70 <= 0
  let failures = failures + 1
  echo missing fb_rise_lag70
end
let first_is_fb_lag70 = 0
if dn_rise_lag70 < up_rise_lag70
  let first_is_fb_lag70 = 1
end
let pairs_next_ref_lag70 = 0
if up_rise_lag70 - dn_rise_lag70 < 3.125e-10
  let pairs_next_ref_lag70 = 1
end
let armed_after_ref_fall_lag70 = 0
if dn_rise_lag70 > ref_fall_lag70
  let armed_after_ref_fall_lag70 = 1
end
let retime_wait_ps_lag70 = (ref_fall_lag70 - arm_at_lag70)*1e12
let first_dn_delay_ps_lag70 = (dn_rise_lag70 - fb_rise_lag70)*1e12
let first_dn_width_ps_lag70 = (dn_fall_lag70 - dn_rise_lag70)*1e12
let first_up_width_ps_lag70 = (up_fall_lag70 - up_rise_lag70)*1e12
let idle_max_mv_lag70 = 1e3*(idle_lag70 + idle_dn_lag70 + abs(idle_lag70 - idle_dn_lag70))/2
echo "first_is_fb_lag70 = $&first_is_fb_lag70"
echo "pairs_next_ref_lag70 = $&pairs_next_ref_lag70"
echo "armed_after_ref_fall_lag70 = $&armed_after_ref_fall_lag70"
echo "retime_wait_ps_lag70 = $&retime_wait_ps_lag70"
echo "first_dn_delay_ps_lag70 = $&first_dn_delay_ps_lag70"
echo "first_dn_width_ps_lag70 = $&first_dn_width_ps_lag70"
echo "first_up_width_ps_lag70 = $&first_up_width_ps_lag70"
echo "idle_max_mv_lag70 = $&idle_max_mv_lag70"

* lag70_late
let arm_at_lag70_late = -1
meas tran arm_at_lag70_late when v(arm_lag70_late)=$&half rise=1
let ref_fall_lag70_late = -1
meas tran ref_fall_lag70_late when v(ref_lag70_late)=$&half fall=1 td=1594.38p
let dn_rise_lag70_late = -1
meas tran dn_rise_lag70_late when v(dn_lag70_late)=$&half rise=1 td=1594.38p
let dn_fall_lag70_late = -1
meas tran dn_fall_lag70_late when v(dn_lag70_late)=$&half fall=1 td=1594.38p
let up_rise_lag70_late = -1
meas tran up_rise_lag70_late when v(up_lag70_late)=$&half rise=1 td=1594.38p
let up_fall_lag70_late = -1
meas tran up_fall_lag70_late when v(up_lag70_late)=$&half fall=1 td=1594.38p
let fb_rise_lag70_late = -1
meas tran fb_rise_lag70_late when v(fb_lag70_late)=$&half rise=1 td=$&ref_fall_lag70_late
meas tran idle_lag70_late max v(up_lag70_late) from=725p to=1594.38p
meas tran idle_dn_lag70_late max v(dn_lag70_late) from=725p to=1594.38p
if arm_at_lag70_late <= 0
  let failures = failures + 1
  echo missing arm_at_lag70_late
end
if ref_fall_lag70_late <= 0
  let failures = failures + 1
  echo missing ref_fall_lag70_late
end
if dn_rise_lag70_late <= 0
  let failures = failures + 1
  echo missing dn_rise_lag70_late
end
if dn_fall_lag70_late <= 0
  let failures = failures + 1
  echo missing dn_fall_lag70_late
end
if up_rise_lag70_late <= 0
  let failures = failures + 1
  echo missing up_rise_lag70_late
end
if up_fall_lag70_late <= 0
  let failures = failures + 1
  echo missing up_fall_lag70_late
end
if fb_rise_lag70_late <= 0
  let failures = failures + 1
  echo missing fb_rise_lag70_late
end
let first_is_fb_lag70_late = 0
if dn_rise_lag70_late < up_rise_lag70_late
  let first_is_fb_lag70_late = 1
end
let pairs_next_ref_lag70_late = 0
if up_rise_lag70_late - dn_rise_lag70_late < 3.125e-10
  let pairs_next_ref_lag70_late = 1
end
let armed_after_ref_fall_lag70_late = 0
if dn_rise_lag70_late > ref_fall_lag70_late
  let armed_after_ref_fall_lag70_late = 1
end
let retime_wait_ps_lag70_late = (ref_fall_lag70_late - arm_at_lag70_late)*1e12
let first_dn_delay_ps_lag70_late = (dn_rise_lag70_late - fb_rise_lag70_late)*1e12
let first_dn_width_ps_lag70_late = (dn_fall_lag70_late - dn_rise_lag70_late)*1e12
let first_up_width_ps_lag70_late = (up_fall_lag70_late - up_rise_lag70_late)*1e12
let idle_max_mv_lag70_late = 1e3*(idle_lag70_late + idle_dn_lag70_late + abs(idle_lag70_late - idle_dn_lag70_late))/2
echo "first_is_fb_lag70_late = $&first_is_fb_lag70_late"
echo "pairs_next_ref_lag70_late = $&pairs_next_ref_lag70_late"
echo "armed_after_ref_fall_lag70_late = $&armed_after_ref_fall_lag70_late"
echo "retime_wait_ps_lag70_late = $&retime_wait_ps_lag70_late"
echo "first_dn_delay_ps_lag70_late = $&first_dn_delay_ps_lag70_late"
echo "first_dn_width_ps_lag70_late = $&first_dn_width_ps_lag70_late"
echo "first_up_width_ps_lag70_late = $&first_up_width_ps_lag70_late"
echo "idle_max_mv_lag70_late = $&idle_max_mv_lag70_late"

* lag90
let arm_at_lag90 = -1
meas tran arm_at_lag90 when v(arm_lag90)=$&half rise=1
let ref_fall_lag90 = -1
meas tran ref_fall_lag90 when v(ref_lag90)=$&half fall=1 td=1438.12p
let dn_rise_lag90 = -1
meas tran dn_rise_lag90 when v(dn_lag90)=$&half rise=1 td=1438.12p
let dn_fall_lag90 = -1
meas tran dn_fall_lag90 when v(dn_lag90)=$&half fall=1 td=1438.12p
let up_rise_lag90 = -1
meas tran up_rise_lag90 when v(up_lag90)=$&half rise=1 td=1438.12p
let up_fall_lag90 = -1
meas tran up_fall_lag90 when v(up_lag90)=$&half fall=1 td=1438.12p
let fb_rise_lag90 = -1
meas tran fb_rise_lag90 when v(fb_lag90)=$&half rise=1 td=$&ref_fall_lag90
meas tran idle_lag90 max v(up_lag90) from=725p to=1438.12p
meas tran idle_dn_lag90 max v(dn_lag90) from=725p to=1438.12p
if arm_at_lag90 <= 0
  let failures = failures + 1
  echo missing arm_at_lag90
end
if ref_fall_lag90 <= 0
  let failures = failures + 1
  echo missing ref_fall_lag90
end
if dn_rise_lag90 <= 0
  let failures = failures + 1
  echo missing dn_rise_lag90
end
if dn_fall_lag90 <= 0
  let failures = failures + 1
  echo missing dn_fall_lag90
end
if up_rise_lag90 <= 0
  let failures = failures + 1
  echo missing up_rise_lag90
end
if up_fall_lag90 <= 0
  let failures = failures + 1
  echo missing up_fall_lag90
end
if fb_rise_lag90 <= 0
  let failures = failures + 1
  echo missing fb_rise_lag90
end
let first_is_fb_lag90 = 0
if dn_rise_lag90 < up_rise_lag90
  let first_is_fb_lag90 = 1
end
let pairs_next_ref_lag90 = 0
if up_rise_lag90 - dn_rise_lag90 < 3.125e-10
  let pairs_next_ref_lag90 = 1
end
let armed_after_ref_fall_lag90 = 0
if dn_rise_lag90 > ref_fall_lag90
  let armed_after_ref_fall_lag90 = 1
end
let retime_wait_ps_lag90 = (ref_fall_lag90 - arm_at_lag90)*1e12
let first_dn_delay_ps_lag90 = (dn_rise_lag90 - fb_rise_lag90)*1e12
let first_dn_width_ps_lag90 = (dn_fall_lag90 - dn_rise_lag90)*1e12
let first_up_width_ps_lag90 = (up_fall_lag90 - up_rise_lag90)*1e12
let idle_max_mv_lag90 = 1e3*(idle_lag90 + idle_dn_lag90 + abs(idle_lag90 - idle_dn_lag90))/2
echo "first_is_fb_lag90 = $&first_is_fb_lag90"
echo "pairs_next_ref_lag90 = $&pairs_next_ref_lag90"
echo "armed_after_ref_fall_lag90 = $&armed_after_ref_fall_lag90"
echo "retime_wait_ps_lag90 = $&retime_wait_ps_lag90"
echo "first_dn_delay_ps_lag90 = $&first_dn_delay_ps_lag90"
echo "first_dn_width_ps_lag90 = $&first_dn_width_ps_lag90"
echo "first_up_width_ps_lag90 = $&first_up_width_ps_lag90"
echo "idle_max_mv_lag90 = $&idle_max_mv_lag90"

if failures > 0
  echo measure_failures = $&failures
  quit 1
end
.endc
.end
