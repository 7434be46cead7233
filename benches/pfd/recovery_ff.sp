pfd reset recovery at ff
* ------------------------------------------------------------------------------
* recovery_ff.sp  next ref edge just after the reset, ff corner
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
* fb starts two cycles after ref, so each copy begins with ref leading.
Vdd_lag180 vdd_lag180 0 PWL(0 0 50p {vdd})
Vdd_lag210 vdd_lag210 0 PWL(0 0 50p {vdd})
Vdd_lag220 vdd_lag220 0 PWL(0 0 50p {vdd})
Vdd_lag230 vdd_lag230 0 PWL(0 0 50p {vdd})
Vdd_lag240 vdd_lag240 0 PWL(0 0 50p {vdd})
Vdd_lag250 vdd_lag250 0 PWL(0 0 50p {vdd})
Vdd_lag260 vdd_lag260 0 PWL(0 0 50p {vdd})
Vdd_lag280 vdd_lag280 0 PWL(0 0 50p {vdd})
Vbuf       vbuf       0 PWL(0 0 50p {vdd})
Vss        vss        0 0

Vref ref_src 0 PULSE(0 {vdd} 100p 20p 20p 136.25p 312.5p)

Vfb_lag180 fb_src_lag180 0 PULSE(0 {vdd} 905p 20p 20p 136.25p 312.5p)
Rfb_lag180  fb_src_lag180 fb_pad_lag180  200
Rref_lag180 ref_src       ref_pad_lag180 200
Xfb_buf_lag180  fb_pad_lag180  fb_lag180  vbuf vss buffer_copy
Xref_buf_lag180 ref_pad_lag180 ref_lag180 vbuf vss buffer_copy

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

Vfb_lag240 fb_src_lag240 0 PULSE(0 {vdd} 965p 20p 20p 136.25p 312.5p)
Rfb_lag240  fb_src_lag240 fb_pad_lag240  200
Rref_lag240 ref_src       ref_pad_lag240 200
Xfb_buf_lag240  fb_pad_lag240  fb_lag240  vbuf vss buffer_copy
Xref_buf_lag240 ref_pad_lag240 ref_lag240 vbuf vss buffer_copy

Vfb_lag250 fb_src_lag250 0 PULSE(0 {vdd} 975p 20p 20p 136.25p 312.5p)
Rfb_lag250  fb_src_lag250 fb_pad_lag250  200
Rref_lag250 ref_src       ref_pad_lag250 200
Xfb_buf_lag250  fb_pad_lag250  fb_lag250  vbuf vss buffer_copy
Xref_buf_lag250 ref_pad_lag250 ref_lag250 vbuf vss buffer_copy

Vfb_lag260 fb_src_lag260 0 PULSE(0 {vdd} 985p 20p 20p 136.25p 312.5p)
Rfb_lag260  fb_src_lag260 fb_pad_lag260  200
Rref_lag260 ref_src       ref_pad_lag260 200
Xfb_buf_lag260  fb_pad_lag260  fb_lag260  vbuf vss buffer_copy
Xref_buf_lag260 ref_pad_lag260 ref_lag260 vbuf vss buffer_copy

Vfb_lag280 fb_src_lag280 0 PULSE(0 {vdd} 1005p 20p 20p 136.25p 312.5p)
Rfb_lag280  fb_src_lag280 fb_pad_lag280  200
Rref_lag280 ref_src       ref_pad_lag280 200
Xfb_buf_lag280  fb_pad_lag280  fb_lag280  vbuf vss buffer_copy
Xref_buf_lag280 ref_pad_lag280 ref_lag280 vbuf vss buffer_copy

* ------------------------------------------------------------------------------
* Detectors and pump loads
* ------------------------------------------------------------------------------
Xpfd_lag180      ref_lag180 fb_lag180 vdd_lag180 up_lag180 upb_lag180 dn_lag180 dnb_lag180 vdd_lag180 vss pfd
Xload_up_lag180  up_lag180  vbuf      vss        pumpload
Xload_upb_lag180 upb_lag180 vbuf      vss        pumpload
Xload_dn_lag180  dn_lag180  vbuf      vss        pumpload
Xload_dnb_lag180 dnb_lag180 vbuf      vss        pumpload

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

Xpfd_lag240      ref_lag240 fb_lag240 vdd_lag240 up_lag240 upb_lag240 dn_lag240 dnb_lag240 vdd_lag240 vss pfd
Xload_up_lag240  up_lag240  vbuf      vss        pumpload
Xload_upb_lag240 upb_lag240 vbuf      vss        pumpload
Xload_dn_lag240  dn_lag240  vbuf      vss        pumpload
Xload_dnb_lag240 dnb_lag240 vbuf      vss        pumpload

Xpfd_lag250      ref_lag250 fb_lag250 vdd_lag250 up_lag250 upb_lag250 dn_lag250 dnb_lag250 vdd_lag250 vss pfd
Xload_up_lag250  up_lag250  vbuf      vss        pumpload
Xload_upb_lag250 upb_lag250 vbuf      vss        pumpload
Xload_dn_lag250  dn_lag250  vbuf      vss        pumpload
Xload_dnb_lag250 dnb_lag250 vbuf      vss        pumpload

Xpfd_lag260      ref_lag260 fb_lag260 vdd_lag260 up_lag260 upb_lag260 dn_lag260 dnb_lag260 vdd_lag260 vss pfd
Xload_up_lag260  up_lag260  vbuf      vss        pumpload
Xload_upb_lag260 upb_lag260 vbuf      vss        pumpload
Xload_dn_lag260  dn_lag260  vbuf      vss        pumpload
Xload_dnb_lag260 dnb_lag260 vbuf      vss        pumpload

Xpfd_lag280      ref_lag280 fb_lag280 vdd_lag280 up_lag280 upb_lag280 dn_lag280 dnb_lag280 vdd_lag280 vss pfd
Xload_up_lag280  up_lag280  vbuf      vss        pumpload
Xload_upb_lag280 upb_lag280 vbuf      vss        pumpload
Xload_dn_lag280  dn_lag280  vbuf      vss        pumpload
Xload_dnb_lag280 dnb_lag280 vbuf      vss        pumpload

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

* lag240
let release_lag240 = -1
meas tran release_lag240 when v(xpfd_lag240.rstb)=$&half rise=1 td=1902.5p
let clock_lag240 = -1
meas tran clock_lag240 when v(xpfd_lag240.ref_ck)=$&half rise=1 td=1975p
let refr_lag240 = -1
meas tran refr_lag240 when v(ref_lag240)=$&half rise=1 td=1975p
let ur_lag240 = -1
meas tran ur_lag240 when v(up_lag240)=$&half rise=1 td=1975p
let uf_lag240 = -1
meas tran uf_lag240 when v(up_lag240)=$&half fall=1 td=$&ur_lag240
if release_lag240 <= 0
  let failures = failures + 1
  echo missing release_lag240
end
if clock_lag240 <= 0
  let failures = failures + 1
  echo missing clock_lag240
end
if refr_lag240 <= 0
  let failures = failures + 1
  echo missing refr_lag240
end
if ur_lag240 <= 0
  let failures = failures + 1
  echo missing ur_lag240
end
if uf_lag240 <= 0
  let failures = failures + 1
  echo missing uf_lag240
end
let gap_ps_lag240 = (clock_lag240 - release_lag240)*1e12
let up_delay_ps_lag240 = (ur_lag240 - refr_lag240)*1e12
let up_width_ps_lag240 = (uf_lag240 - ur_lag240)*1e12
let ref_leads_lag240 = 0
if up_width_ps_lag240 > 120
  let ref_leads_lag240 = 1
end
echo "gap_ps_lag240 = $&gap_ps_lag240"
echo "up_delay_ps_lag240 = $&up_delay_ps_lag240"
echo "up_width_ps_lag240 = $&up_width_ps_lag240"
echo "ref_leads_lag240 = $&ref_leads_lag240"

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

* lag260
let release_lag260 = -1
meas tran release_lag260 when v(xpfd_lag260.rstb)=$&half rise=1 td=1922.5p
let clock_lag260 = -1
meas tran clock_lag260 when v(xpfd_lag260.ref_ck)=$&half rise=1 td=1975p
let refr_lag260 = -1
meas tran refr_lag260 when v(ref_lag260)=$&half rise=1 td=1975p
let ur_lag260 = -1
meas tran ur_lag260 when v(up_lag260)=$&half rise=1 td=1975p
let uf_lag260 = -1
meas tran uf_lag260 when v(up_lag260)=$&half fall=1 td=$&ur_lag260
if release_lag260 <= 0
  let failures = failures + 1
  echo missing release_lag260
end
if clock_lag260 <= 0
  let failures = failures + 1
  echo missing clock_lag260
end
if refr_lag260 <= 0
  let failures = failures + 1
  echo missing refr_lag260
end
if ur_lag260 <= 0
  let failures = failures + 1
  echo missing ur_lag260
end
if uf_lag260 <= 0
  let failures = failures + 1
  echo missing uf_lag260
end
let gap_ps_lag260 = (clock_lag260 - release_lag260)*1e12
let up_delay_ps_lag260 = (ur_lag260 - refr_lag260)*1e12
let up_width_ps_lag260 = (uf_lag260 - ur_lag260)*1e12
let ref_leads_lag260 = 0
if up_width_ps_lag260 > 130
  let ref_leads_lag260 = 1
end
echo "gap_ps_lag260 = $&gap_ps_lag260"
echo "up_delay_ps_lag260 = $&up_delay_ps_lag260"
echo "up_width_ps_lag260 = $&up_width_ps_lag260"
echo "ref_leads_lag260 = $&ref_leads_lag260"

* lag280
let release_lag280 = -1
meas tran release_lag280 when v(xpfd_lag280.rstb)=$&half rise=1 td=1942.5p
let clock_lag280 = -1
meas tran clock_lag280 when v(xpfd_lag280.ref_ck)=$&half rise=1 td=1975p
let refr_lag280 = -1
meas tran refr_lag280 when v(ref_lag280)=$&half rise=1 td=1975p
let ur_lag280 = -1
meas tran ur_lag280 when v(up_lag280)=$&half rise=1 td=1975p
let uf_lag280 = -1
meas tran uf_lag280 when v(up_lag280)=$&half fall=1 td=$&ur_lag280
if release_lag280 <= 0
  let failures = failures + 1
  echo missing release_lag280
end
if clock_lag280 <= 0
  let failures = failures + 1
  echo missing clock_lag280
end
if refr_lag280 <= 0
  let failures = failures + 1
  echo missing refr_lag280
end
if ur_lag280 <= 0
  let failures = failures + 1
  echo missing ur_lag280
end
if uf_lag280 <= 0
  let failures = failures + 1
  echo missing uf_lag280
end
let gap_ps_lag280 = (clock_lag280 - release_lag280)*1e12
let up_delay_ps_lag280 = (ur_lag280 - refr_lag280)*1e12
let up_width_ps_lag280 = (uf_lag280 - ur_lag280)*1e12
let ref_leads_lag280 = 0
if up_width_ps_lag280 > 140
  let ref_leads_lag280 = 1
end
echo "gap_ps_lag280 = $&gap_ps_lag280"
echo "up_delay_ps_lag280 = $&up_delay_ps_lag280"
echo "up_width_ps_lag280 = $&up_width_ps_lag280"
echo "ref_leads_lag280 = $&ref_leads_lag280"

if failures > 0
  echo measure_failures = $&failures
  quit 1
end
.endc
.end
