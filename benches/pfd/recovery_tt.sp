pfd reset recovery at tt
* ------------------------------------------------------------------------------
* recovery_tt.sp  next ref edge just after the reset, tt corner
* ------------------------------------------------------------------------------
* Written by make_decks.py in this folder, which is the file to edit.
.param res_scale=1 cap_scale=1 vdd=0.70
.temp 25
.include /opt/pdk/asap7/models/ngspice/7nm_TT.pm
.include fixture.sp
.include ../../build/netlists/pfd.spice

* ------------------------------------------------------------------------------
* Sources and buffers
* ------------------------------------------------------------------------------
* fb starts two cycles after ref, so each copy begins with ref leading.
Vdd_lag150 vdd_lag150 0 PWL(0 0 50p {vdd})
Vdd_lag180 vdd_lag180 0 PWL(0 0 50p {vdd})
Vdd_lag190 vdd_lag190 0 PWL(0 0 50p {vdd})
Vdd_lag200 vdd_lag200 0 PWL(0 0 50p {vdd})
Vdd_lag210 vdd_lag210 0 PWL(0 0 50p {vdd})
Vdd_lag220 vdd_lag220 0 PWL(0 0 50p {vdd})
Vdd_lag230 vdd_lag230 0 PWL(0 0 50p {vdd})
Vdd_lag250 vdd_lag250 0 PWL(0 0 50p {vdd})
Vbuf       vbuf       0 PWL(0 0 50p {vdd})
Vss        vss        0 0

Vref ref_src 0 PULSE(0 {vdd} 100p 20p 20p 136.25p 312.5p)

Vfb_lag150 fb_src_lag150 0 PULSE(0 {vdd} 875p 20p 20p 136.25p 312.5p)
Rfb_lag150  fb_src_lag150 fb_pad_lag150  200
Rref_lag150 ref_src       ref_pad_lag150 200
Xfb_buf_lag150  fb_pad_lag150  fb_lag150  vbuf vss buffer_copy
Xref_buf_lag150 ref_pad_lag150 ref_lag150 vbuf vss buffer_copy

Vfb_lag180 fb_src_lag180 0 PULSE(0 {vdd} 905p 20p 20p 136.25p 312.5p)
Rfb_lag180  fb_src_lag180 fb_pad_lag180  200
Rref_lag180 ref_src       ref_pad_lag180 200
Xfb_buf_lag180  fb_pad_lag180  fb_lag180  vbuf vss buffer_copy
Xref_buf_lag180 ref_pad_lag180 ref_lag180 vbuf vss buffer_copy

Vfb_lag190 fb_src_lag190 0 PULSE(0 {vdd} 915p 20p 20p 136.25p 312.5p)
Rfb_lag190  fb_src_lag190 fb_pad_lag190  200
Rref_lag190 ref_src       ref_pad_lag190 200
Xfb_buf_lag190  fb_pad_lag190  fb_lag190  vbuf vss buffer_copy
Xref_buf_lag190 ref_pad_lag190 ref_lag190 vbuf vss buffer_copy

Vfb_lag200 fb_src_lag200 0 PULSE(0 {vdd} 925p 20p 20p 136.25p 312.5p)
Rfb_lag200  fb_src_lag200 fb_pad_lag200  200
Rref_lag200 ref_src       ref_pad_lag200 200
Xfb_buf_lag200  fb_pad_lag200  fb_lag200  vbuf vss buffer_copy
Xref_buf_lag200 ref_pad_lag200 ref_lag200 vbuf vss buffer_copy

Vfb_lag210 fb_src_lag210 0 PULSE(0 {vdd} 935p 20p 20p 136.25p 312.5p)
Rfb_lag210  fb_src_lag210 fb_pad_lag210  200
Rref_lag210 ref_src       ref_pad_lag210 200
Xfb_buf_lag210  fb_pad_lag210  fb_lag210  vbuf vss buffer_copy
Xref_buf_lag210 ref_pad_lag210 ref_lag210 vbuf vss buffer_copy

Vfb_lag220 fb_src_lag220 0 PULSE(0 {vdd} 945p 20p 20p 136.25p 312.5p)
Rfb_lag220  fb_src_lag220 fb_pad_lag220  200
Rref_lag220 ref_src       ref_pad_lag220 200
Xfb_buf_lag220  fb_pad_lag220  fb_lag220  vbuf vss buffer_copy
Xref_buf_lag220 ref_pad_lag220 ref_lag220 vbuf vss buffer_copy

Vfb_lag230 fb_src_lag230 0 PULSE(0 {vdd} 955p 20p 20p 136.25p 312.5p)
Rfb_lag230  fb_src_lag230 fb_pad_lag230  200
Rref_lag230 ref_src       ref_pad_lag230 200
Xfb_buf_lag230  fb_pad_lag230  fb_lag230  vbuf vss buffer_copy
Xref_buf_lag230 ref_pad_lag230 ref_lag230 vbuf vss buffer_copy

Vfb_lag250 fb_src_lag250 0 PULSE(0 {vdd} 975p 20p 20p 136.25p 312.5p)
Rfb_lag250  fb_src_lag250 fb_pad_lag250  200
Rref_lag250 ref_src       ref_pad_lag250 200
Xfb_buf_lag250  fb_pad_lag250  fb_lag250  vbuf vss buffer_copy
Xref_buf_lag250 ref_pad_lag250 ref_lag250 vbuf vss buffer_copy

* ------------------------------------------------------------------------------
* Detectors and pump loads
* ------------------------------------------------------------------------------
Xpfd_lag150      ref_lag150 fb_lag150 vdd_lag150 up_lag150 upb_lag150 dn_lag150 dnb_lag150 vdd_lag150 vss pfd
Xload_up_lag150  up_lag150  vbuf      vss        pumpload
Xload_upb_lag150 upb_lag150 vbuf      vss        pumpload
Xload_dn_lag150  dn_lag150  vbuf      vss        pumpload
Xload_dnb_lag150 dnb_lag150 vbuf      vss        pumpload

Xpfd_lag180      ref_lag180 fb_lag180 vdd_lag180 up_lag180 upb_lag180 dn_lag180 dnb_lag180 vdd_lag180 vss pfd
Xload_up_lag180  up_lag180  vbuf      vss        pumpload
Xload_upb_lag180 upb_lag180 vbuf      vss        pumpload
Xload_dn_lag180  dn_lag180  vbuf      vss        pumpload
Xload_dnb_lag180 dnb_lag180 vbuf      vss        pumpload

Xpfd_lag190      ref_lag190 fb_lag190 vdd_lag190 up_lag190 upb_lag190 dn_lag190 dnb_lag190 vdd_lag190 vss pfd
Xload_up_lag190  up_lag190  vbuf      vss        pumpload
Xload_upb_lag190 upb_lag190 vbuf      vss        pumpload
Xload_dn_lag190  dn_lag190  vbuf      vss        pumpload
Xload_dnb_lag190 dnb_lag190 vbuf      vss        pumpload

Xpfd_lag200      ref_lag200 fb_lag200 vdd_lag200 up_lag200 upb_lag200 dn_lag200 dnb_lag200 vdd_lag200 vss pfd
Xload_up_lag200  up_lag200  vbuf      vss        pumpload
Xload_upb_lag200 upb_lag200 vbuf      vss        pumpload
Xload_dn_lag200  dn_lag200  vbuf      vss        pumpload
Xload_dnb_lag200 dnb_lag200 vbuf      vss        pumpload

Xpfd_lag210      ref_lag210 fb_lag210 vdd_lag210 up_lag210 upb_lag210 dn_lag210 dnb_lag210 vdd_lag210 vss pfd
Xload_up_lag210  up_lag210  vbuf      vss        pumpload
Xload_upb_lag210 upb_lag210 vbuf      vss        pumpload
Xload_dn_lag210  dn_lag210  vbuf      vss        pumpload
Xload_dnb_lag210 dnb_lag210 vbuf      vss        pumpload

Xpfd_lag220      ref_lag220 fb_lag220 vdd_lag220 up_lag220 upb_lag220 dn_lag220 dnb_lag220 vdd_lag220 vss pfd
Xload_up_lag220  up_lag220  vbuf      vss        pumpload
Xload_upb_lag220 upb_lag220 vbuf      vss        pumpload
Xload_dn_lag220  dn_lag220  vbuf      vss        pumpload
Xload_dnb_lag220 dnb_lag220 vbuf      vss        pumpload

Xpfd_lag230      ref_lag230 fb_lag230 vdd_lag230 up_lag230 upb_lag230 dn_lag230 dnb_lag230 vdd_lag230 vss pfd
Xload_up_lag230  up_lag230  vbuf      vss        pumpload
Xload_upb_lag230 upb_lag230 vbuf      vss        pumpload
Xload_dn_lag230  dn_lag230  vbuf      vss        pumpload
Xload_dnb_lag230 dnb_lag230 vbuf      vss        pumpload

Xpfd_lag250      ref_lag250 fb_lag250 vdd_lag250 up_lag250 upb_lag250 dn_lag250 dnb_lag250 vdd_lag250 vss pfd
Xload_up_lag250  up_lag250  vbuf      vss        pumpload
Xload_upb_lag250 upb_lag250 vbuf      vss        pumpload
Xload_dn_lag250  dn_lag250  vbuf      vss        pumpload
Xload_dnb_lag250 dnb_lag250 vbuf      vss        pumpload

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
let half = 0.35

* lag150
let release_lag150 = -1
meas tran release_lag150 when v(xpfd_lag150.rstb)=$&half rise=1 td=1812.5p
let clock_lag150 = -1
meas tran clock_lag150 when v(xpfd_lag150.ref_ck)=$&half rise=1 td=1975p
let refr_lag150 = -1
meas tran refr_lag150 when v(ref_lag150)=$&half rise=1 td=1975p
let ur_lag150 = -1
meas tran ur_lag150 when v(up_lag150)=$&half rise=1 td=1975p
let uf_lag150 = -1
meas tran uf_lag150 when v(up_lag150)=$&half fall=1 td=$&ur_lag150
if release_lag150 <= 0
  let failures = failures + 1
  echo missing release_lag150
end
if clock_lag150 <= 0
  let failures = failures + 1
  echo missing clock_lag150
end
if refr_lag150 <= 0
  let failures = failures + 1
  echo missing refr_lag150
end
if ur_lag150 <= 0
  let failures = failures + 1
  echo missing ur_lag150
end
if uf_lag150 <= 0
  let failures = failures + 1
  echo missing uf_lag150
end
let gap_ps_lag150 = (clock_lag150 - release_lag150)*1e12
let up_delay_ps_lag150 = (ur_lag150 - refr_lag150)*1e12
let up_width_ps_lag150 = (uf_lag150 - ur_lag150)*1e12
let ref_leads_lag150 = 0
if up_width_ps_lag150 > 75
  let ref_leads_lag150 = 1
end
echo "gap_ps_lag150 = $&gap_ps_lag150"
echo "up_delay_ps_lag150 = $&up_delay_ps_lag150"
echo "up_width_ps_lag150 = $&up_width_ps_lag150"
echo "ref_leads_lag150 = $&ref_leads_lag150"

* lag180
let release_lag180 = -1
meas tran release_lag180 when v(xpfd_lag180.rstb)=$&half rise=1 td=1842.5p
let clock_lag180 = -1
meas tran clock_lag180 when v(xpfd_lag180.ref_ck)=$&half rise=1 td=1975p
let refr_lag180 = -1
meas tran refr_lag180 when v(ref_lag180)=$&half rise=1 td=1975p
let ur_lag180 = -1
meas tran ur_lag180 when v(up_lag180)=$&half rise=1 td=1975p
let uf_lag180 = -1
meas tran uf_lag180 when v(up_lag180)=$&half fall=1 td=$&ur_lag180
if release_lag180 <= 0
  let failures = failures + 1
  echo missing release_lag180
end
if clock_lag180 <= 0
  let failures = failures + 1
  echo missing clock_lag180
end
if refr_lag180 <= 0
  let failures = failures + 1
  echo missing refr_lag180
end
if ur_lag180 <= 0
  let failures = failures + 1
  echo missing ur_lag180
end
if uf_lag180 <= 0
  let failures = failures + 1
  echo missing uf_lag180
end
let gap_ps_lag180 = (clock_lag180 - release_lag180)*1e12
let up_delay_ps_lag180 = (ur_lag180 - refr_lag180)*1e12
let up_width_ps_lag180 = (uf_lag180 - ur_lag180)*1e12
let ref_leads_lag180 = 0
if up_width_ps_lag180 > 90
  let ref_leads_lag180 = 1
end
echo "gap_ps_lag180 = $&gap_ps_lag180"
echo "up_delay_ps_lag180 = $&up_delay_ps_lag180"
echo "up_width_ps_lag180 = $&up_width_ps_lag180"
echo "ref_leads_lag180 = $&ref_leads_lag180"

* lag190
let release_lag190 = -1
meas tran release_lag190 when v(xpfd_lag190.rstb)=$&half rise=1 td=1852.5p
let clock_lag190 = -1
meas tran clock_lag190 when v(xpfd_lag190.ref_ck)=$&half rise=1 td=1975p
let refr_lag190 = -1
meas tran refr_lag190 when v(ref_lag190)=$&half rise=1 td=1975p
let ur_lag190 = -1
meas tran ur_lag190 when v(up_lag190)=$&half rise=1 td=1975p
let uf_lag190 = -1
meas tran uf_lag190 when v(up_lag190)=$&half fall=1 td=$&ur_lag190
if release_lag190 <= 0
  let failures = failures + 1
  echo missing release_lag190
end
if clock_lag190 <= 0
  let failures = failures + 1
  echo missing clock_lag190
end
if refr_lag190 <= 0
  let failures = failures + 1
  echo missing refr_lag190
end
if ur_lag190 <= 0
  let failures = failures + 1
  echo missing ur_lag190
end
if uf_lag190 <= 0
  let failures = failures + 1
  echo missing uf_lag190
end
let gap_ps_lag190 = (clock_lag190 - release_lag190)*1e12
let up_delay_ps_lag190 = (ur_lag190 - refr_lag190)*1e12
let up_width_ps_lag190 = (uf_lag190 - ur_lag190)*1e12
let ref_leads_lag190 = 0
if up_width_ps_lag190 > 95
  let ref_leads_lag190 = 1
end
echo "gap_ps_lag190 = $&gap_ps_lag190"
echo "up_delay_ps_lag190 = $&up_delay_ps_lag190"
echo "up_width_ps_lag190 = $&up_width_ps_lag190"
echo "ref_leads_lag190 = $&ref_leads_lag190"

* lag200
let release_lag200 = -1
meas tran release_lag200 when v(xpfd_lag200.rstb)=$&half rise=1 td=1862.5p
let clock_lag200 = -1
meas tran clock_lag200 when v(xpfd_lag200.ref_ck)=$&half rise=1 td=1975p
let refr_lag200 = -1
meas tran refr_lag200 when v(ref_lag200)=$&half rise=1 td=1975p
let ur_lag200 = -1
meas tran ur_lag200 when v(up_lag200)=$&half rise=1 td=1975p
let uf_lag200 = -1
meas tran uf_lag200 when v(up_lag200)=$&half fall=1 td=$&ur_lag200
if release_lag200 <= 0
  let failures = failures + 1
  echo missing release_lag200
end
if clock_lag200 <= 0
  let failures = failures + 1
  echo missing clock_lag200
end
if refr_lag200 <= 0
  let failures = failures + 1
  echo missing refr_lag200
end
if ur_lag200 <= 0
  let failures = failures + 1
  echo missing ur_lag200
end
if uf_lag200 <= 0
  let failures = failures + 1
  echo missing uf_lag200
end
let gap_ps_lag200 = (clock_lag200 - release_lag200)*1e12
let up_delay_ps_lag200 = (ur_lag200 - refr_lag200)*1e12
let up_width_ps_lag200 = (uf_lag200 - ur_lag200)*1e12
let ref_leads_lag200 = 0
if up_width_ps_lag200 > 100
  let ref_leads_lag200 = 1
end
echo "gap_ps_lag200 = $&gap_ps_lag200"
echo "up_delay_ps_lag200 = $&up_delay_ps_lag200"
echo "up_width_ps_lag200 = $&up_width_ps_lag200"
echo "ref_leads_lag200 = $&ref_leads_lag200"

* lag210
let release_lag210 = -1
meas tran release_lag210 when v(xpfd_lag210.rstb)=$&half rise=1 td=1872.5p
let clock_lag210 = -1
meas tran clock_lag210 when v(xpfd_lag210.ref_ck)=$&half rise=1 td=1975p
let refr_lag210 = -1
meas tran refr_lag210 when v(ref_lag210)=$&half rise=1 td=1975p
let ur_lag210 = -1
meas tran ur_lag210 when v(up_lag210)=$&half rise=1 td=1975p
let uf_lag210 = -1
meas tran uf_lag210 when v(up_lag210)=$&half fall=1 td=$&ur_lag210
if release_lag210 <= 0
  let failures = failures + 1
  echo missing release_lag210
end
if clock_lag210 <= 0
  let failures = failures + 1
  echo missing clock_lag210
end
if refr_lag210 <= 0
  let failures = failures + 1
  echo missing refr_lag210
end
if ur_lag210 <= 0
  let failures = failures + 1
  echo missing ur_lag210
end
if uf_lag210 <= 0
  let failures = failures + 1
  echo missing uf_lag210
end
let gap_ps_lag210 = (clock_lag210 - release_lag210)*1e12
let up_delay_ps_lag210 = (ur_lag210 - refr_lag210)*1e12
let up_width_ps_lag210 = (uf_lag210 - ur_lag210)*1e12
let ref_leads_lag210 = 0
if up_width_ps_lag210 > 105
  let ref_leads_lag210 = 1
end
echo "gap_ps_lag210 = $&gap_ps_lag210"
echo "up_delay_ps_lag210 = $&up_delay_ps_lag210"
echo "up_width_ps_lag210 = $&up_width_ps_lag210"
echo "ref_leads_lag210 = $&ref_leads_lag210"

* lag220
let release_lag220 = -1
meas tran release_lag220 when v(xpfd_lag220.rstb)=$&half rise=1 td=1882.5p
let clock_lag220 = -1
meas tran clock_lag220 when v(xpfd_lag220.ref_ck)=$&half rise=1 td=1975p
let refr_lag220 = -1
meas tran refr_lag220 when v(ref_lag220)=$&half rise=1 td=1975p
let ur_lag220 = -1
meas tran ur_lag220 when v(up_lag220)=$&half rise=1 td=1975p
let uf_lag220 = -1
meas tran uf_lag220 when v(up_lag220)=$&half fall=1 td=$&ur_lag220
if release_lag220 <= 0
  let failures = failures + 1
  echo missing release_lag220
end
if clock_lag220 <= 0
  let failures = failures + 1
  echo missing clock_lag220
end
if refr_lag220 <= 0
  let failures = failures + 1
  echo missing refr_lag220
end
if ur_lag220 <= 0
  let failures = failures + 1
  echo missing ur_lag220
end
if uf_lag220 <= 0
  let failures = failures + 1
  echo missing uf_lag220
end
let gap_ps_lag220 = (clock_lag220 - release_lag220)*1e12
let up_delay_ps_lag220 = (ur_lag220 - refr_lag220)*1e12
let up_width_ps_lag220 = (uf_lag220 - ur_lag220)*1e12
let ref_leads_lag220 = 0
if up_width_ps_lag220 > 110
  let ref_leads_lag220 = 1
end
echo "gap_ps_lag220 = $&gap_ps_lag220"
echo "up_delay_ps_lag220 = $&up_delay_ps_lag220"
echo "up_width_ps_lag220 = $&up_width_ps_lag220"
echo "ref_leads_lag220 = $&ref_leads_lag220"

* lag230
let release_lag230 = -1
meas tran release_lag230 when v(xpfd_lag230.rstb)=$&half rise=1 td=1892.5p
let clock_lag230 = -1
meas tran clock_lag230 when v(xpfd_lag230.ref_ck)=$&half rise=1 td=1975p
let refr_lag230 = -1
meas tran refr_lag230 when v(ref_lag230)=$&half rise=1 td=1975p
let ur_lag230 = -1
meas tran ur_lag230 when v(up_lag230)=$&half rise=1 td=1975p
let uf_lag230 = -1
meas tran uf_lag230 when v(up_lag230)=$&half fall=1 td=$&ur_lag230
if release_lag230 <= 0
  let failures = failures + 1
  echo missing release_lag230
end
if clock_lag230 <= 0
  let failures = failures + 1
  echo missing clock_lag230
end
if refr_lag230 <= 0
  let failures = failures + 1
  echo missing refr_lag230
end
if ur_lag230 <= 0
  let failures = failures + 1
  echo missing ur_lag230
end
if uf_lag230 <= 0
  let failures = failures + 1
  echo missing uf_lag230
end
let gap_ps_lag230 = (clock_lag230 - release_lag230)*1e12
let up_delay_ps_lag230 = (ur_lag230 - refr_lag230)*1e12
let up_width_ps_lag230 = (uf_lag230 - ur_lag230)*1e12
let ref_leads_lag230 = 0
if up_width_ps_lag230 > 115
  let ref_leads_lag230 = 1
end
echo "gap_ps_lag230 = $&gap_ps_lag230"
echo "up_delay_ps_lag230 = $&up_delay_ps_lag230"
echo "up_width_ps_lag230 = $&up_width_ps_lag230"
echo "ref_leads_lag230 = $&ref_leads_lag230"

* lag250
let release_lag250 = -1
meas tran release_lag250 when v(xpfd_lag250.rstb)=$&half rise=1 td=1912.5p
let clock_lag250 = -1
meas tran clock_lag250 when v(xpfd_lag250.ref_ck)=$&half rise=1 td=1975p
let refr_lag250 = -1
meas tran refr_lag250 when v(ref_lag250)=$&half rise=1 td=1975p
let ur_lag250 = -1
meas tran ur_lag250 when v(up_lag250)=$&half rise=1 td=1975p
let uf_lag250 = -1
meas tran uf_lag250 when v(up_lag250)=$&half fall=1 td=$&ur_lag250
if release_lag250 <= 0
  let failures = failures + 1
  echo missing release_lag250
end
if clock_lag250 <= 0
  let failures = failures + 1
  echo missing clock_lag250
end
if refr_lag250 <= 0
  let failures = failures + 1
  echo missing refr_lag250
end
if ur_lag250 <= 0
  let failures = failures + 1
  echo missing ur_lag250
end
if uf_lag250 <= 0
  let failures = failures + 1
  echo missing uf_lag250
end
let gap_ps_lag250 = (clock_lag250 - release_lag250)*1e12
let up_delay_ps_lag250 = (ur_lag250 - refr_lag250)*1e12
let up_width_ps_lag250 = (uf_lag250 - ur_lag250)*1e12
let ref_leads_lag250 = 0
if up_width_ps_lag250 > 125
  let ref_leads_lag250 = 1
end
echo "gap_ps_lag250 = $&gap_ps_lag250"
echo "up_delay_ps_lag250 = $&up_delay_ps_lag250"
echo "up_width_ps_lag250 = $&up_width_ps_lag250"
echo "ref_leads_lag250 = $&ref_leads_lag250"

if failures > 0
  echo measure_failures = $&failures
  quit 1
end
.endc
.end
