* ------------------------------------------------------------------------------
* pulses_core.sp  pfd pulse widths, skews and power at 3.2 GHz
* ------------------------------------------------------------------------------

.include fixture.sp
.include ../../build/netlists/pfd.spice

.param tstop=2600p
.csparam vdd={vdd}
.csparam tstop={tstop}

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
Rfb_lag0    fb_src_lag0   fb_pad_lag0    {200*res_scale}
Rref_lag0   ref_src       ref_pad_lag0   {200*res_scale}
Rfb_lag10   fb_src_lag10  fb_pad_lag10   {200*res_scale}
Rref_lag10  ref_src       ref_pad_lag10  {200*res_scale}
Rfb_lead10  fb_src_lead10 fb_pad_lead10  {200*res_scale}
Rref_lead10 ref_src       ref_pad_lead10 {200*res_scale}
Rfb_lag100  fb_src_lag100 fb_pad_lag100  {200*res_scale}
Rref_lag100 ref_src       ref_pad_lag100 {200*res_scale}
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

* pulse pair started by the ref edge at 1975 ps
* A measure that fails keeps the -1 it starts from, so the checks catch it.
foreach name lag0 lag10 lead10 lag100
  let ur_$name = -1
  meas tran ur_$name when v(up_$name)=$&half rise=1 td=1995p
  let ubf_$name = -1
  meas tran ubf_$name when v(upb_$name)=$&half fall=1 td=1995p
  let start = ur_$name
  let uf_$name = -1
  meas tran uf_$name when v(up_$name)=$&half fall=1 td=$&start
  let ubr_$name = -1
  meas tran ubr_$name when v(upb_$name)=$&half rise=1 td=$&start
  let dr_$name = -1
  meas tran dr_$name when v(dn_$name)=$&half rise=1 td=1995p
  let dbf_$name = -1
  meas tran dbf_$name when v(dnb_$name)=$&half fall=1 td=1995p
  let start = dr_$name
  let df_$name = -1
  meas tran df_$name when v(dn_$name)=$&half fall=1 td=$&start
  let dbr_$name = -1
  meas tran dbr_$name when v(dnb_$name)=$&half rise=1 td=$&start
  set edges = ( ur ubf uf ubr dr dbf df dbr )

  * ref and fb at the detector pins, on the lag0 copy only
  strcmp other $name lag0
  if $other = 0
    let refr_lag0 = -1
    meas tran refr_lag0 when v(ref_lag0)=$&half rise=1 td=1995p
    let fbr_lag0 = -1
    meas tran fbr_lag0 when v(fb_lag0)=$&half rise=1 td=1995p
    set edges = ( $edges refr fbr )
  end

  foreach edge $edges
    set edge_name = {$edge}_{$name}
    if $edge_name <= 0
      let failures = failures + 1
      echo missing $edge_name
    end
  end
end

* detector supply current on lag0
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

* widths, overlap and complement skews
foreach name lag0 lag10 lead10 lag100
  let ur = ur_$name
  let uf = uf_$name
  let ubf = ubf_$name
  let ubr = ubr_$name
  let dr = dr_$name
  let df = df_$name
  let dbf = dbf_$name
  let dbr = dbr_$name
  let up_width = (uf - ur)*1e12
  let dn_width = (df - dr)*1e12
  let overlap = (min(uf, df) - max(ur, dr))*1e12
  let up_skew = max(abs(ur - ubf), abs(uf - ubr))*1e12
  let dn_skew = max(abs(dr - dbf), abs(df - dbr))*1e12
  let up_set_skew = (ur - ubf)*1e12
  let up_reset_skew = (uf - ubr)*1e12
  echo "up_width_{$name}_ps = $&up_width"
  echo "dn_width_{$name}_ps = $&dn_width"
  echo "overlap_{$name}_ps = $&overlap"
  echo "up_skew_{$name}_ps = $&up_skew"
  echo "dn_skew_{$name}_ps = $&dn_skew"
  echo "up_set_skew_{$name}_ps = $&up_set_skew"
  echo "up_reset_skew_{$name}_ps = $&up_reset_skew"
end

* detector delays and power on lag0
let up_delay_lag0 = (ur_lag0 - refr_lag0)*1e12
let dn_delay_lag0 = (dr_lag0 - fbr_lag0)*1e12
echo "up_delay_lag0_ps = $&up_delay_lag0"
echo "dn_delay_lag0_ps = $&dn_delay_lag0"
let power_uw = -idd_lag0*vdd*1e6
echo "power_lag0_uw = $&power_uw"
.endc
