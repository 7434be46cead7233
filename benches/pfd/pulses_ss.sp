pfd pulse widths at ss
* ------------------------------------------------------------------------------
* pulses_ss.sp  pfd pulse widths at 3.2 GHz, ss corner
* ------------------------------------------------------------------------------
* Written by make_decks.py in this folder, which is the file to edit.
.param res_scale=1.2 cap_scale=1.2 vdd=0.665
.temp 125
.include /opt/pdk/asap7/models/ngspice/7nm_SS.pm
.include fixture.sp
.include ../../build/netlists/pfd.spice

* ------------------------------------------------------------------------------
* Sources and buffers
* ------------------------------------------------------------------------------
* fb starts two cycles after ref, once the arm flop has settled, so that every
* copy pairs ref with the fb edge that follows it.
Vdd_lag0   vdd_lag0   0 PWL(0 0 50p {vdd})
Vdd_lag10  vdd_lag10  0 PWL(0 0 50p {vdd})
Vdd_lead10 vdd_lead10 0 PWL(0 0 50p {vdd})
Vdd_lag100 vdd_lag100 0 PWL(0 0 50p {vdd})
Vbuf       vbuf       0 PWL(0 0 50p {vdd})
Vss        vss        0 0

Vref ref_src 0 PULSE(0 {vdd} 100p 20p 20p 136.25p 312.5p)

Vfb_lag0   fb_src_lag0   0 PULSE(0 {vdd} 725p 20p 20p 136.25p 312.5p)
Vfb_lag10  fb_src_lag10  0 PULSE(0 {vdd} 735p 20p 20p 136.25p 312.5p)
Vfb_lead10 fb_src_lead10 0 PULSE(0 {vdd} 715p 20p 20p 136.25p 312.5p)
Vfb_lag100 fb_src_lag100 0 PULSE(0 {vdd} 825p 20p 20p 136.25p 312.5p)
Rfb_lag0    fb_src_lag0   fb_pad_lag0    200
Rref_lag0   ref_src       ref_pad_lag0   200
Rfb_lag10   fb_src_lag10  fb_pad_lag10   200
Rref_lag10  ref_src       ref_pad_lag10  200
Rfb_lead10  fb_src_lead10 fb_pad_lead10  200
Rref_lead10 ref_src       ref_pad_lead10 200
Rfb_lag100  fb_src_lag100 fb_pad_lag100  200
Rref_lag100 ref_src       ref_pad_lag100 200
Xfb_buf_lag0    fb_pad_lag0    fb_lag0    vbuf vss buffer_copy
Xref_buf_lag0   ref_pad_lag0   ref_lag0   vbuf vss buffer_copy
Xfb_buf_lag10   fb_pad_lag10   fb_lag10   vbuf vss buffer_copy
Xref_buf_lag10  ref_pad_lag10  ref_lag10  vbuf vss buffer_copy
Xfb_buf_lead10  fb_pad_lead10  fb_lead10  vbuf vss buffer_copy
Xref_buf_lead10 ref_pad_lead10 ref_lead10 vbuf vss buffer_copy
Xfb_buf_lag100  fb_pad_lag100  fb_lag100  vbuf vss buffer_copy
Xref_buf_lag100 ref_pad_lag100 ref_lag100 vbuf vss buffer_copy

* ------------------------------------------------------------------------------
* Detectors and pump loads
* ------------------------------------------------------------------------------
Xpfd_lag0      ref_lag0 fb_lag0 vdd_lag0 up_lag0  upb_lag0 dn_lag0 dnb_lag0 vdd_lag0 vss pfd
Xload_up_lag0  up_lag0  vbuf    vss      pumpload
Xload_upb_lag0 upb_lag0 vbuf    vss      pumpload
Xload_dn_lag0  dn_lag0  vbuf    vss      pumpload
Xload_dnb_lag0 dnb_lag0 vbuf    vss      pumpload

Xpfd_lag10      ref_lag10 fb_lag10 vdd_lag10 up_lag10 upb_lag10 dn_lag10 dnb_lag10 vdd_lag10 vss pfd
Xload_up_lag10  up_lag10  vbuf     vss       pumpload
Xload_upb_lag10 upb_lag10 vbuf     vss       pumpload
Xload_dn_lag10  dn_lag10  vbuf     vss       pumpload
Xload_dnb_lag10 dnb_lag10 vbuf     vss       pumpload

Xpfd_lead10      ref_lead10 fb_lead10 vdd_lead10 up_lead10 upb_lead10 dn_lead10 dnb_lead10 vdd_lead10 vss pfd
Xload_up_lead10  up_lead10  vbuf      vss        pumpload
Xload_upb_lead10 upb_lead10 vbuf      vss        pumpload
Xload_dn_lead10  dn_lead10  vbuf      vss        pumpload
Xload_dnb_lead10 dnb_lead10 vbuf      vss        pumpload

Xpfd_lag100      ref_lag100 fb_lag100 vdd_lag100 up_lag100 upb_lag100 dn_lag100 dnb_lag100 vdd_lag100 vss pfd
Xload_up_lag100  up_lag100  vbuf      vss        pumpload
Xload_upb_lag100 upb_lag100 vbuf      vss        pumpload
Xload_dn_lag100  dn_lag100  vbuf      vss        pumpload
Xload_dnb_lag100 dnb_lag100 vbuf      vss        pumpload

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
let half = 0.3325

* lag0
let ur_lag0 = -1
meas tran ur_lag0 when v(up_lag0)=$&half rise=1 td=1995p
let ubf_lag0 = -1
meas tran ubf_lag0 when v(upb_lag0)=$&half fall=1 td=1995p
let uf_lag0 = -1
meas tran uf_lag0 when v(up_lag0)=$&half fall=1 td=$&ur_lag0
let ubr_lag0 = -1
meas tran ubr_lag0 when v(upb_lag0)=$&half rise=1 td=$&ur_lag0
let dr_lag0 = -1
meas tran dr_lag0 when v(dn_lag0)=$&half rise=1 td=1995p
let dbf_lag0 = -1
meas tran dbf_lag0 when v(dnb_lag0)=$&half fall=1 td=1995p
let df_lag0 = -1
meas tran df_lag0 when v(dn_lag0)=$&half fall=1 td=$&dr_lag0
let dbr_lag0 = -1
meas tran dbr_lag0 when v(dnb_lag0)=$&half rise=1 td=$&dr_lag0
let refr_lag0 = -1
meas tran refr_lag0 when v(ref_lag0)=$&half rise=1 td=1995p
let fbr_lag0 = -1
meas tran fbr_lag0 when v(fb_lag0)=$&half rise=1 td=1995p
if ur_lag0 <= 0
  let failures = failures + 1
  echo missing ur_lag0
end
if ubf_lag0 <= 0
  let failures = failures + 1
  echo missing ubf_lag0
end
if uf_lag0 <= 0
  let failures = failures + 1
  echo missing uf_lag0
end
if ubr_lag0 <= 0
  let failures = failures + 1
  echo missing ubr_lag0
end
if dr_lag0 <= 0
  let failures = failures + 1
  echo missing dr_lag0
end
if dbf_lag0 <= 0
  let failures = failures + 1
  echo missing dbf_lag0
end
if df_lag0 <= 0
  let failures = failures + 1
  echo missing df_lag0
end
if dbr_lag0 <= 0
  let failures = failures + 1
  echo missing dbr_lag0
end
if refr_lag0 <= 0
  let failures = failures + 1
  echo missing refr_lag0
end
if fbr_lag0 <= 0
  let failures = failures + 1
  echo missing fbr_lag0
end

* lag10
let ur_lag10 = -1
meas tran ur_lag10 when v(up_lag10)=$&half rise=1 td=1995p
let ubf_lag10 = -1
meas tran ubf_lag10 when v(upb_lag10)=$&half fall=1 td=1995p
let uf_lag10 = -1
meas tran uf_lag10 when v(up_lag10)=$&half fall=1 td=$&ur_lag10
let ubr_lag10 = -1
meas tran ubr_lag10 when v(upb_lag10)=$&half rise=1 td=$&ur_lag10
let dr_lag10 = -1
meas tran dr_lag10 when v(dn_lag10)=$&half rise=1 td=1995p
let dbf_lag10 = -1
meas tran dbf_lag10 when v(dnb_lag10)=$&half fall=1 td=1995p
let df_lag10 = -1
meas tran df_lag10 when v(dn_lag10)=$&half fall=1 td=$&dr_lag10
let dbr_lag10 = -1
meas tran dbr_lag10 when v(dnb_lag10)=$&half rise=1 td=$&dr_lag10
if ur_lag10 <= 0
  let failures = failures + 1
  echo missing ur_lag10
end
if ubf_lag10 <= 0
  let failures = failures + 1
  echo missing ubf_lag10
end
if uf_lag10 <= 0
  let failures = failures + 1
  echo missing uf_lag10
end
if ubr_lag10 <= 0
  let failures = failures + 1
  echo missing ubr_lag10
end
if dr_lag10 <= 0
  let failures = failures + 1
  echo missing dr_lag10
end
if dbf_lag10 <= 0
  let failures = failures + 1
  echo missing dbf_lag10
end
if df_lag10 <= 0
  let failures = failures + 1
  echo missing df_lag10
end
if dbr_lag10 <= 0
  let failures = failures + 1
  echo missing dbr_lag10
end

* lead10
let ur_lead10 = -1
meas tran ur_lead10 when v(up_lead10)=$&half rise=1 td=1995p
let ubf_lead10 = -1
meas tran ubf_lead10 when v(upb_lead10)=$&half fall=1 td=1995p
let uf_lead10 = -1
meas tran uf_lead10 when v(up_lead10)=$&half fall=1 td=$&ur_lead10
let ubr_lead10 = -1
meas tran ubr_lead10 when v(upb_lead10)=$&half rise=1 td=$&ur_lead10
let dr_lead10 = -1
meas tran dr_lead10 when v(dn_lead10)=$&half rise=1 td=1995p
let dbf_lead10 = -1
meas tran dbf_lead10 when v(dnb_lead10)=$&half fall=1 td=1995p
let df_lead10 = -1
meas tran df_lead10 when v(dn_lead10)=$&half fall=1 td=$&dr_lead10
let dbr_lead10 = -1
meas tran dbr_lead10 when v(dnb_lead10)=$&half rise=1 td=$&dr_lead10
if ur_lead10 <= 0
  let failures = failures + 1
  echo missing ur_lead10
end
if ubf_lead10 <= 0
  let failures = failures + 1
  echo missing ubf_lead10
end
if uf_lead10 <= 0
  let failures = failures + 1
  echo missing uf_lead10
end
if ubr_lead10 <= 0
  let failures = failures + 1
  echo missing ubr_lead10
end
if dr_lead10 <= 0
  let failures = failures + 1
  echo missing dr_lead10
end
if dbf_lead10 <= 0
  let failures = failures + 1
  echo missing dbf_lead10
end
if df_lead10 <= 0
  let failures = failures + 1
  echo missing df_lead10
end
if dbr_lead10 <= 0
  let failures = failures + 1
  echo missing dbr_lead10
end

* lag100
let ur_lag100 = -1
meas tran ur_lag100 when v(up_lag100)=$&half rise=1 td=1995p
let ubf_lag100 = -1
meas tran ubf_lag100 when v(upb_lag100)=$&half fall=1 td=1995p
let uf_lag100 = -1
meas tran uf_lag100 when v(up_lag100)=$&half fall=1 td=$&ur_lag100
let ubr_lag100 = -1
meas tran ubr_lag100 when v(upb_lag100)=$&half rise=1 td=$&ur_lag100
let dr_lag100 = -1
meas tran dr_lag100 when v(dn_lag100)=$&half rise=1 td=1995p
let dbf_lag100 = -1
meas tran dbf_lag100 when v(dnb_lag100)=$&half fall=1 td=1995p
let df_lag100 = -1
meas tran df_lag100 when v(dn_lag100)=$&half fall=1 td=$&dr_lag100
let dbr_lag100 = -1
meas tran dbr_lag100 when v(dnb_lag100)=$&half rise=1 td=$&dr_lag100
if ur_lag100 <= 0
  let failures = failures + 1
  echo missing ur_lag100
end
if ubf_lag100 <= 0
  let failures = failures + 1
  echo missing ubf_lag100
end
if uf_lag100 <= 0
  let failures = failures + 1
  echo missing uf_lag100
end
if ubr_lag100 <= 0
  let failures = failures + 1
  echo missing ubr_lag100
end
if dr_lag100 <= 0
  let failures = failures + 1
  echo missing dr_lag100
end
if dbf_lag100 <= 0
  let failures = failures + 1
  echo missing dbf_lag100
end
if df_lag100 <= 0
  let failures = failures + 1
  echo missing df_lag100
end
if dbr_lag100 <= 0
  let failures = failures + 1
  echo missing dbr_lag100
end

let idd_lag0 = 1
meas tran idd_lag0 avg i(Vdd_lag0) from=725p to=2599.9p
if idd_lag0 >= 0
  let failures = failures + 1
  echo missing idd_lag0
end

if failures > 0
  echo measure_failures = $&failures
  quit 1
end

let up_width_lag0 = (uf_lag0 - ur_lag0)*1e12
let dn_width_lag0 = (df_lag0 - dr_lag0)*1e12
let last_rise = (ur_lag0 + dr_lag0 + abs(ur_lag0 - dr_lag0))/2
let first_fall = (uf_lag0 + df_lag0 - abs(uf_lag0 - df_lag0))/2
let overlap_lag0 = (first_fall - last_rise)*1e12
let up_skew_lag0 = (abs(ur_lag0 - ubf_lag0) + abs(uf_lag0 - ubr_lag0) + abs(abs(ur_lag0 - ubf_lag0) - abs(uf_lag0 - ubr_lag0)))/2*1e12
let dn_skew_lag0 = (abs(dr_lag0 - dbf_lag0) + abs(df_lag0 - dbr_lag0) + abs(abs(dr_lag0 - dbf_lag0) - abs(df_lag0 - dbr_lag0)))/2*1e12
let up_set_skew_lag0 = (ur_lag0 - ubf_lag0)*1e12
let up_reset_skew_lag0 = (uf_lag0 - ubr_lag0)*1e12
echo "up_width_lag0_ps = $&up_width_lag0"
echo "dn_width_lag0_ps = $&dn_width_lag0"
echo "overlap_lag0_ps = $&overlap_lag0"
echo "up_skew_lag0_ps = $&up_skew_lag0"
echo "dn_skew_lag0_ps = $&dn_skew_lag0"
echo "up_set_skew_lag0_ps = $&up_set_skew_lag0"
echo "up_reset_skew_lag0_ps = $&up_reset_skew_lag0"

let up_width_lag10 = (uf_lag10 - ur_lag10)*1e12
let dn_width_lag10 = (df_lag10 - dr_lag10)*1e12
let last_rise = (ur_lag10 + dr_lag10 + abs(ur_lag10 - dr_lag10))/2
let first_fall = (uf_lag10 + df_lag10 - abs(uf_lag10 - df_lag10))/2
let overlap_lag10 = (first_fall - last_rise)*1e12
let up_skew_lag10 = (abs(ur_lag10 - ubf_lag10) + abs(uf_lag10 - ubr_lag10) + abs(abs(ur_lag10 - ubf_lag10) - abs(uf_lag10 - ubr_lag10)))/2*1e12
let dn_skew_lag10 = (abs(dr_lag10 - dbf_lag10) + abs(df_lag10 - dbr_lag10) + abs(abs(dr_lag10 - dbf_lag10) - abs(df_lag10 - dbr_lag10)))/2*1e12
let up_set_skew_lag10 = (ur_lag10 - ubf_lag10)*1e12
let up_reset_skew_lag10 = (uf_lag10 - ubr_lag10)*1e12
echo "up_width_lag10_ps = $&up_width_lag10"
echo "dn_width_lag10_ps = $&dn_width_lag10"
echo "overlap_lag10_ps = $&overlap_lag10"
echo "up_skew_lag10_ps = $&up_skew_lag10"
echo "dn_skew_lag10_ps = $&dn_skew_lag10"
echo "up_set_skew_lag10_ps = $&up_set_skew_lag10"
echo "up_reset_skew_lag10_ps = $&up_reset_skew_lag10"

let up_width_lead10 = (uf_lead10 - ur_lead10)*1e12
let dn_width_lead10 = (df_lead10 - dr_lead10)*1e12
let last_rise = (ur_lead10 + dr_lead10 + abs(ur_lead10 - dr_lead10))/2
let first_fall = (uf_lead10 + df_lead10 - abs(uf_lead10 - df_lead10))/2
let overlap_lead10 = (first_fall - last_rise)*1e12
let up_skew_lead10 = (abs(ur_lead10 - ubf_lead10) + abs(uf_lead10 - ubr_lead10) + abs(abs(ur_lead10 - ubf_lead10) - abs(uf_lead10 - ubr_lead10)))/2*1e12
let dn_skew_lead10 = (abs(dr_lead10 - dbf_lead10) + abs(df_lead10 - dbr_lead10) + abs(abs(dr_lead10 - dbf_lead10) - abs(df_lead10 - dbr_lead10)))/2*1e12
let up_set_skew_lead10 = (ur_lead10 - ubf_lead10)*1e12
let up_reset_skew_lead10 = (uf_lead10 - ubr_lead10)*1e12
echo "up_width_lead10_ps = $&up_width_lead10"
echo "dn_width_lead10_ps = $&dn_width_lead10"
echo "overlap_lead10_ps = $&overlap_lead10"
echo "up_skew_lead10_ps = $&up_skew_lead10"
echo "dn_skew_lead10_ps = $&dn_skew_lead10"
echo "up_set_skew_lead10_ps = $&up_set_skew_lead10"
echo "up_reset_skew_lead10_ps = $&up_reset_skew_lead10"

let up_width_lag100 = (uf_lag100 - ur_lag100)*1e12
let dn_width_lag100 = (df_lag100 - dr_lag100)*1e12
let last_rise = (ur_lag100 + dr_lag100 + abs(ur_lag100 - dr_lag100))/2
let first_fall = (uf_lag100 + df_lag100 - abs(uf_lag100 - df_lag100))/2
let overlap_lag100 = (first_fall - last_rise)*1e12
let up_skew_lag100 = (abs(ur_lag100 - ubf_lag100) + abs(uf_lag100 - ubr_lag100) + abs(abs(ur_lag100 - ubf_lag100) - abs(uf_lag100 - ubr_lag100)))/2*1e12
let dn_skew_lag100 = (abs(dr_lag100 - dbf_lag100) + abs(df_lag100 - dbr_lag100) + abs(abs(dr_lag100 - dbf_lag100) - abs(df_lag100 - dbr_lag100)))/2*1e12
let up_set_skew_lag100 = (ur_lag100 - ubf_lag100)*1e12
let up_reset_skew_lag100 = (uf_lag100 - ubr_lag100)*1e12
echo "up_width_lag100_ps = $&up_width_lag100"
echo "dn_width_lag100_ps = $&dn_width_lag100"
echo "overlap_lag100_ps = $&overlap_lag100"
echo "up_skew_lag100_ps = $&up_skew_lag100"
echo "dn_skew_lag100_ps = $&dn_skew_lag100"
echo "up_set_skew_lag100_ps = $&up_set_skew_lag100"
echo "up_reset_skew_lag100_ps = $&up_reset_skew_lag100"

let up_delay_lag0 = (ur_lag0 - refr_lag0)*1e12
let dn_delay_lag0 = (dr_lag0 - fbr_lag0)*1e12
echo "up_delay_lag0_ps = $&up_delay_lag0"
echo "dn_delay_lag0_ps = $&dn_delay_lag0"
let power_uw = -idd_lag0*0.665*1e6
echo "power_lag0_uw = $&power_uw"
.endc
.end
