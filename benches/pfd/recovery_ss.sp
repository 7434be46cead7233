pfd reset recovery at ss
* ------------------------------------------------------------------------------
* recovery_ss.sp  next ref edge just after the reset, ss corner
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
* fb starts two cycles after ref, so each copy begins with ref leading.
Vdd_lag120 vdd_lag120 0 PWL(0 0 50p {vdd})
Vdd_lag140 vdd_lag140 0 PWL(0 0 50p {vdd})
Vdd_lag150 vdd_lag150 0 PWL(0 0 50p {vdd})
Vdd_lag160 vdd_lag160 0 PWL(0 0 50p {vdd})
Vdd_lag170 vdd_lag170 0 PWL(0 0 50p {vdd})
Vdd_lag180 vdd_lag180 0 PWL(0 0 50p {vdd})
Vdd_lag190 vdd_lag190 0 PWL(0 0 50p {vdd})
Vdd_lag210 vdd_lag210 0 PWL(0 0 50p {vdd})
Vbuf       vbuf       0 PWL(0 0 50p {vdd})
Vss        vss        0 0

Vref ref_src 0 PULSE(0 {vdd} 100p 20p 20p 136.25p 312.5p)

Vfb_lag120 fb_src_lag120 0 PULSE(0 {vdd} 845p 20p 20p 136.25p 312.5p)
Rfb_lag120  fb_src_lag120 fb_pad_lag120  200
Rref_lag120 ref_src       ref_pad_lag120 200
Xfb_buf_lag120  fb_pad_lag120  fb_lag120  vbuf vss buffer_copy
Xref_buf_lag120 ref_pad_lag120 ref_lag120 vbuf vss buffer_copy

Vfb_lag140 fb_src_lag140 0 PULSE(0 {vdd} 865p 20p 20p 136.25p 312.5p)
Rfb_lag140  fb_src_lag140 fb_pad_lag140  200
Rref_lag140 ref_src       ref_pad_lag140 200
Xfb_buf_lag140  fb_pad_lag140  fb_lag140  vbuf vss buffer_copy
Xref_buf_lag140 ref_pad_lag140 ref_lag140 vbuf vss buffer_copy

Vfb_lag150 fb_src_lag150 0 PULSE(0 {vdd} 875p 20p 20p 136.25p 312.5p)
Rfb_lag150  fb_src_lag150 fb_pad_lag150  200
Rref_lag150 ref_src       ref_pad_lag150 200
Xfb_buf_lag150  fb_pad_lag150  fb_lag150  vbuf vss buffer_copy
Xref_buf_lag150 ref_pad_lag150 ref_lag150 vbuf vss buffer_copy

Vfb_lag160 fb_src_lag160 0 PULSE(0 {vdd} 885p 20p 20p 136.25p 312.5p)
Rfb_lag160  fb_src_lag160 fb_pad_lag160  200
Rref_lag160 ref_src       ref_pad_lag160 200
Xfb_buf_lag160  fb_pad_lag160  fb_lag160  vbuf vss buffer_copy
Xref_buf_lag160 ref_pad_lag160 ref_lag160 vbuf vss buffer_copy

Vfb_lag170 fb_src_lag170 0 PULSE(0 {vdd} 895p 20p 20p 136.25p 312.5p)
Rfb_lag170  fb_src_lag170 fb_pad_lag170  200
Rref_lag170 ref_src       ref_pad_lag170 200
Xfb_buf_lag170  fb_pad_lag170  fb_lag170  vbuf vss buffer_copy
Xref_buf_lag170 ref_pad_lag170 ref_lag170 vbuf vss buffer_copy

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

Vfb_lag210 fb_src_lag210 0 PULSE(0 {vdd} 935p 20p 20p 136.25p 312.5p)
Rfb_lag210  fb_src_lag210 fb_pad_lag210  200
Rref_lag210 ref_src       ref_pad_lag210 200
Xfb_buf_lag210  fb_pad_lag210  fb_lag210  vbuf vss buffer_copy
Xref_buf_lag210 ref_pad_lag210 ref_lag210 vbuf vss buffer_copy

* ------------------------------------------------------------------------------
* Detectors and pump loads
* ------------------------------------------------------------------------------
Xpfd_lag120      ref_lag120 fb_lag120 vdd_lag120 up_lag120 upb_lag120 dn_lag120 dnb_lag120 vdd_lag120 vss pfd
Xload_up_lag120  up_lag120  vbuf      vss        pumpload
Xload_upb_lag120 upb_lag120 vbuf      vss        pumpload
Xload_dn_lag120  dn_lag120  vbuf      vss        pumpload
Xload_dnb_lag120 dnb_lag120 vbuf      vss        pumpload

Xpfd_lag140      ref_lag140 fb_lag140 vdd_lag140 up_lag140 upb_lag140 dn_lag140 dnb_lag140 vdd_lag140 vss pfd
Xload_up_lag140  up_lag140  vbuf      vss        pumpload
Xload_upb_lag140 upb_lag140 vbuf      vss        pumpload
Xload_dn_lag140  dn_lag140  vbuf      vss        pumpload
Xload_dnb_lag140 dnb_lag140 vbuf      vss        pumpload

Xpfd_lag150      ref_lag150 fb_lag150 vdd_lag150 up_lag150 upb_lag150 dn_lag150 dnb_lag150 vdd_lag150 vss pfd
Xload_up_lag150  up_lag150  vbuf      vss        pumpload
Xload_upb_lag150 upb_lag150 vbuf      vss        pumpload
Xload_dn_lag150  dn_lag150  vbuf      vss        pumpload
Xload_dnb_lag150 dnb_lag150 vbuf      vss        pumpload

Xpfd_lag160      ref_lag160 fb_lag160 vdd_lag160 up_lag160 upb_lag160 dn_lag160 dnb_lag160 vdd_lag160 vss pfd
Xload_up_lag160  up_lag160  vbuf      vss        pumpload
Xload_upb_lag160 upb_lag160 vbuf      vss        pumpload
Xload_dn_lag160  dn_lag160  vbuf      vss        pumpload
Xload_dnb_lag160 dnb_lag160 vbuf      vss        pumpload

Xpfd_lag170      ref_lag170 fb_lag170 vdd_lag170 up_lag170 upb_lag170 dn_lag170 dnb_lag170 vdd_lag170 vss pfd
Xload_up_lag170  up_lag170  vbuf      vss        pumpload
Xload_upb_lag170 upb_lag170 vbuf      vss        pumpload
Xload_dn_lag170  dn_lag170  vbuf      vss        pumpload
Xload_dnb_lag170 dnb_lag170 vbuf      vss        pumpload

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

Xpfd_lag210      ref_lag210 fb_lag210 vdd_lag210 up_lag210 upb_lag210 dn_lag210 dnb_lag210 vdd_lag210 vss pfd
Xload_up_lag210  up_lag210  vbuf      vss        pumpload
Xload_upb_lag210 upb_lag210 vbuf      vss        pumpload
Xload_dn_lag210  dn_lag210  vbuf      vss        pumpload
Xload_dnb_lag210 dnb_lag210 vbuf      vss        pumpload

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

* lag120
let release_lag120 = -1
meas tran release_lag120 when v(xpfd_lag120.rstb)=$&half rise=1 td=1782.5p
let clock_lag120 = -1
meas tran clock_lag120 when v(xpfd_lag120.ref_ck)=$&half rise=1 td=1975p
let refr_lag120 = -1
meas tran refr_lag120 when v(ref_lag120)=$&half rise=1 td=1975p
let ur_lag120 = -1
meas tran ur_lag120 when v(up_lag120)=$&half rise=1 td=1975p
let uf_lag120 = -1
meas tran uf_lag120 when v(up_lag120)=$&half fall=1 td=$&ur_lag120
if release_lag120 <= 0
  let failures = failures + 1
  echo missing release_lag120
end
if clock_lag120 <= 0
  let failures = failures + 1
  echo missing clock_lag120
end
if refr_lag120 <= 0
  let failures = failures + 1
  echo missing refr_lag120
end
if ur_lag120 <= 0
  let failures = failures + 1
  echo missing ur_lag120
end
if uf_lag120 <= 0
  let failures = failures + 1
  echo missing uf_lag120
end
let gap_ps_lag120 = (clock_lag120 - release_lag120)*1e12
let up_delay_ps_lag120 = (ur_lag120 - refr_lag120)*1e12
let up_width_ps_lag120 = (uf_lag120 - ur_lag120)*1e12
let ref_leads_lag120 = 0
if up_width_ps_lag120 > 60
  let ref_leads_lag120 = 1
end
echo "gap_ps_lag120 = $&gap_ps_lag120"
echo "up_delay_ps_lag120 = $&up_delay_ps_lag120"
echo "up_width_ps_lag120 = $&up_width_ps_lag120"
echo "ref_leads_lag120 = $&ref_leads_lag120"

* lag140
let release_lag140 = -1
meas tran release_lag140 when v(xpfd_lag140.rstb)=$&half rise=1 td=1802.5p
let clock_lag140 = -1
meas tran clock_lag140 when v(xpfd_lag140.ref_ck)=$&half rise=1 td=1975p
let refr_lag140 = -1
meas tran refr_lag140 when v(ref_lag140)=$&half rise=1 td=1975p
let ur_lag140 = -1
meas tran ur_lag140 when v(up_lag140)=$&half rise=1 td=1975p
let uf_lag140 = -1
meas tran uf_lag140 when v(up_lag140)=$&half fall=1 td=$&ur_lag140
if release_lag140 <= 0
  let failures = failures + 1
  echo missing release_lag140
end
if clock_lag140 <= 0
  let failures = failures + 1
  echo missing clock_lag140
end
if refr_lag140 <= 0
  let failures = failures + 1
  echo missing refr_lag140
end
if ur_lag140 <= 0
  let failures = failures + 1
  echo missing ur_lag140
end
if uf_lag140 <= 0
  let failures = failures + 1
  echo missing uf_lag140
end
let gap_ps_lag140 = (clock_lag140 - release_lag140)*1e12
let up_delay_ps_lag140 = (ur_lag140 - refr_lag140)*1e12
let up_width_ps_lag140 = (uf_lag140 - ur_lag140)*1e12
let ref_leads_lag140 = 0
if up_width_ps_lag140 > 70
  let ref_leads_lag140 = 1
end
echo "gap_ps_lag140 = $&gap_ps_lag140"
echo "up_delay_ps_lag140 = $&up_delay_ps_lag140"
echo "up_width_ps_lag140 = $&up_width_ps_lag140"
echo "ref_leads_lag140 = $&ref_leads_lag140"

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

* lag160
let release_lag160 = -1
meas tran release_lag160 when v(xpfd_lag160.rstb)=$&half rise=1 td=1822.5p
let clock_lag160 = -1
meas tran clock_lag160 when v(xpfd_lag160.ref_ck)=$&half rise=1 td=1975p
let refr_lag160 = -1
meas tran refr_lag160 when v(ref_lag160)=$&half rise=1 td=1975p
let ur_lag160 = -1
meas tran ur_lag160 when v(up_lag160)=$&half rise=1 td=1975p
let uf_lag160 = -1
meas tran uf_lag160 when v(up_lag160)=$&half fall=1 td=$&ur_lag160
if release_lag160 <= 0
  let failures = failures + 1
  echo missing release_lag160
end
if clock_lag160 <= 0
  let failures = failures + 1
  echo missing clock_lag160
end
if refr_lag160 <= 0
  let failures = failures + 1
  echo missing refr_lag160
end
if ur_lag160 <= 0
  let failures = failures + 1
  echo missing ur_lag160
end
if uf_lag160 <= 0
  let failures = failures + 1
  echo missing uf_lag160
end
let gap_ps_lag160 = (clock_lag160 - release_lag160)*1e12
let up_delay_ps_lag160 = (ur_lag160 - refr_lag160)*1e12
let up_width_ps_lag160 = (uf_lag160 - ur_lag160)*1e12
let ref_leads_lag160 = 0
if up_width_ps_lag160 > 80
  let ref_leads_lag160 = 1
end
echo "gap_ps_lag160 = $&gap_ps_lag160"
echo "up_delay_ps_lag160 = $&up_delay_ps_lag160"
echo "up_width_ps_lag160 = $&up_width_ps_lag160"
echo "ref_leads_lag160 = $&ref_leads_lag160"

* lag170
let release_lag170 = -1
meas tran release_lag170 when v(xpfd_lag170.rstb)=$&half rise=1 td=1832.5p
let clock_lag170 = -1
meas tran clock_lag170 when v(xpfd_lag170.ref_ck)=$&half rise=1 td=1975p
let refr_lag170 = -1
meas tran refr_lag170 when v(ref_lag170)=$&half rise=1 td=1975p
let ur_lag170 = -1
meas tran ur_lag170 when v(up_lag170)=$&half rise=1 td=1975p
let uf_lag170 = -1
meas tran uf_lag170 when v(up_lag170)=$&half fall=1 td=$&ur_lag170
if release_lag170 <= 0
  let failures = failures + 1
  echo missing release_lag170
end
if clock_lag170 <= 0
  let failures = failures + 1
  echo missing clock_lag170
end
if refr_lag170 <= 0
  let failures = failures + 1
  echo missing refr_lag170
end
if ur_lag170 <= 0
  let failures = failures + 1
  echo missing ur_lag170
end
if uf_lag170 <= 0
  let failures = failures + 1
  echo missing uf_lag170
end
let gap_ps_lag170 = (clock_lag170 - release_lag170)*1e12
let up_delay_ps_lag170 = (ur_lag170 - refr_lag170)*1e12
let up_width_ps_lag170 = (uf_lag170 - ur_lag170)*1e12
let ref_leads_lag170 = 0
if up_width_ps_lag170 > 85
  let ref_leads_lag170 = 1
end
echo "gap_ps_lag170 = $&gap_ps_lag170"
echo "up_delay_ps_lag170 = $&up_delay_ps_lag170"
echo "up_width_ps_lag170 = $&up_width_ps_lag170"
echo "ref_leads_lag170 = $&ref_leads_lag170"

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

if failures > 0
  echo measure_failures = $&failures
  quit 1
end
.endc
.end
