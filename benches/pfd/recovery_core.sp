* ------------------------------------------------------------------------------
* recovery_core.sp  next ref edge just after the pfd reset
* ------------------------------------------------------------------------------

.include fixture.sp
.include ../../build/netlists/pfd.spice

.param tstop=2600p
.csparam vdd={vdd}
.csparam tstop={tstop}
.csparam lag1={lag1}
.csparam lag2={lag2}
.csparam lag3={lag3}
.csparam lag4={lag4}
.csparam lag5={lag5}
.csparam lag6={lag6}
.csparam lag7={lag7}
.csparam lag8={lag8}

* ------------------------------------------------------------------------------
* Sources and buffers
* ------------------------------------------------------------------------------
* Copy k takes the header's lag k. fb starts two cycles after ref, so each
* copy begins with ref leading.
Vdd_copy1 vdd_copy1 0 PWL(0 0 50p {vdd})
Vdd_copy2 vdd_copy2 0 PWL(0 0 50p {vdd})
Vdd_copy3 vdd_copy3 0 PWL(0 0 50p {vdd})
Vdd_copy4 vdd_copy4 0 PWL(0 0 50p {vdd})
Vdd_copy5 vdd_copy5 0 PWL(0 0 50p {vdd})
Vdd_copy6 vdd_copy6 0 PWL(0 0 50p {vdd})
Vdd_copy7 vdd_copy7 0 PWL(0 0 50p {vdd})
Vdd_copy8 vdd_copy8 0 PWL(0 0 50p {vdd})
Vbuf      vbuf      0 PWL(0 0 50p {vdd})
Vss       vss       0 0

Vref ref_src 0 PULSE(0 {vdd} 100p 20p 20p 136.25p 312.5p)

Vfb_copy1 fb_src_copy1 0 PULSE(0 {vdd} {(725+lag1)*1e-12} 20p 20p 136.25p 312.5p)
Rfb_copy1  fb_src_copy1 fb_pad_copy1  {200*res_scale}
Rref_copy1 ref_src      ref_pad_copy1 {200*res_scale}
Xfb_buf_copy1  fb_pad_copy1  fb_copy1  vbuf vss buffer_copy
Xref_buf_copy1 ref_pad_copy1 ref_copy1 vbuf vss buffer_copy

Vfb_copy2 fb_src_copy2 0 PULSE(0 {vdd} {(725+lag2)*1e-12} 20p 20p 136.25p 312.5p)
Rfb_copy2  fb_src_copy2 fb_pad_copy2  {200*res_scale}
Rref_copy2 ref_src      ref_pad_copy2 {200*res_scale}
Xfb_buf_copy2  fb_pad_copy2  fb_copy2  vbuf vss buffer_copy
Xref_buf_copy2 ref_pad_copy2 ref_copy2 vbuf vss buffer_copy

Vfb_copy3 fb_src_copy3 0 PULSE(0 {vdd} {(725+lag3)*1e-12} 20p 20p 136.25p 312.5p)
Rfb_copy3  fb_src_copy3 fb_pad_copy3  {200*res_scale}
Rref_copy3 ref_src      ref_pad_copy3 {200*res_scale}
Xfb_buf_copy3  fb_pad_copy3  fb_copy3  vbuf vss buffer_copy
Xref_buf_copy3 ref_pad_copy3 ref_copy3 vbuf vss buffer_copy

Vfb_copy4 fb_src_copy4 0 PULSE(0 {vdd} {(725+lag4)*1e-12} 20p 20p 136.25p 312.5p)
Rfb_copy4  fb_src_copy4 fb_pad_copy4  {200*res_scale}
Rref_copy4 ref_src      ref_pad_copy4 {200*res_scale}
Xfb_buf_copy4  fb_pad_copy4  fb_copy4  vbuf vss buffer_copy
Xref_buf_copy4 ref_pad_copy4 ref_copy4 vbuf vss buffer_copy

Vfb_copy5 fb_src_copy5 0 PULSE(0 {vdd} {(725+lag5)*1e-12} 20p 20p 136.25p 312.5p)
Rfb_copy5  fb_src_copy5 fb_pad_copy5  {200*res_scale}
Rref_copy5 ref_src      ref_pad_copy5 {200*res_scale}
Xfb_buf_copy5  fb_pad_copy5  fb_copy5  vbuf vss buffer_copy
Xref_buf_copy5 ref_pad_copy5 ref_copy5 vbuf vss buffer_copy

Vfb_copy6 fb_src_copy6 0 PULSE(0 {vdd} {(725+lag6)*1e-12} 20p 20p 136.25p 312.5p)
Rfb_copy6  fb_src_copy6 fb_pad_copy6  {200*res_scale}
Rref_copy6 ref_src      ref_pad_copy6 {200*res_scale}
Xfb_buf_copy6  fb_pad_copy6  fb_copy6  vbuf vss buffer_copy
Xref_buf_copy6 ref_pad_copy6 ref_copy6 vbuf vss buffer_copy

Vfb_copy7 fb_src_copy7 0 PULSE(0 {vdd} {(725+lag7)*1e-12} 20p 20p 136.25p 312.5p)
Rfb_copy7  fb_src_copy7 fb_pad_copy7  {200*res_scale}
Rref_copy7 ref_src      ref_pad_copy7 {200*res_scale}
Xfb_buf_copy7  fb_pad_copy7  fb_copy7  vbuf vss buffer_copy
Xref_buf_copy7 ref_pad_copy7 ref_copy7 vbuf vss buffer_copy

Vfb_copy8 fb_src_copy8 0 PULSE(0 {vdd} {(725+lag8)*1e-12} 20p 20p 136.25p 312.5p)
Rfb_copy8  fb_src_copy8 fb_pad_copy8  {200*res_scale}
Rref_copy8 ref_src      ref_pad_copy8 {200*res_scale}
Xfb_buf_copy8  fb_pad_copy8  fb_copy8  vbuf vss buffer_copy
Xref_buf_copy8 ref_pad_copy8 ref_copy8 vbuf vss buffer_copy

* ------------------------------------------------------------------------------
* Detectors and pump loads
* ------------------------------------------------------------------------------
Xpfd_copy1      ref_copy1 fb_copy1 vdd_copy1 up_copy1 upb_copy1 dn_copy1 dnb_copy1 vdd_copy1 vss pfd
Xload_up_copy1  up_copy1  vbuf     vss       pumpload
Xload_upb_copy1 upb_copy1 vbuf     vss       pumpload
Xload_dn_copy1  dn_copy1  vbuf     vss       pumpload
Xload_dnb_copy1 dnb_copy1 vbuf     vss       pumpload

Xpfd_copy2      ref_copy2 fb_copy2 vdd_copy2 up_copy2 upb_copy2 dn_copy2 dnb_copy2 vdd_copy2 vss pfd
Xload_up_copy2  up_copy2  vbuf     vss       pumpload
Xload_upb_copy2 upb_copy2 vbuf     vss       pumpload
Xload_dn_copy2  dn_copy2  vbuf     vss       pumpload
Xload_dnb_copy2 dnb_copy2 vbuf     vss       pumpload

Xpfd_copy3      ref_copy3 fb_copy3 vdd_copy3 up_copy3 upb_copy3 dn_copy3 dnb_copy3 vdd_copy3 vss pfd
Xload_up_copy3  up_copy3  vbuf     vss       pumpload
Xload_upb_copy3 upb_copy3 vbuf     vss       pumpload
Xload_dn_copy3  dn_copy3  vbuf     vss       pumpload
Xload_dnb_copy3 dnb_copy3 vbuf     vss       pumpload

Xpfd_copy4      ref_copy4 fb_copy4 vdd_copy4 up_copy4 upb_copy4 dn_copy4 dnb_copy4 vdd_copy4 vss pfd
Xload_up_copy4  up_copy4  vbuf     vss       pumpload
Xload_upb_copy4 upb_copy4 vbuf     vss       pumpload
Xload_dn_copy4  dn_copy4  vbuf     vss       pumpload
Xload_dnb_copy4 dnb_copy4 vbuf     vss       pumpload

Xpfd_copy5      ref_copy5 fb_copy5 vdd_copy5 up_copy5 upb_copy5 dn_copy5 dnb_copy5 vdd_copy5 vss pfd
Xload_up_copy5  up_copy5  vbuf     vss       pumpload
Xload_upb_copy5 upb_copy5 vbuf     vss       pumpload
Xload_dn_copy5  dn_copy5  vbuf     vss       pumpload
Xload_dnb_copy5 dnb_copy5 vbuf     vss       pumpload

Xpfd_copy6      ref_copy6 fb_copy6 vdd_copy6 up_copy6 upb_copy6 dn_copy6 dnb_copy6 vdd_copy6 vss pfd
Xload_up_copy6  up_copy6  vbuf     vss       pumpload
Xload_upb_copy6 upb_copy6 vbuf     vss       pumpload
Xload_dn_copy6  dn_copy6  vbuf     vss       pumpload
Xload_dnb_copy6 dnb_copy6 vbuf     vss       pumpload

Xpfd_copy7      ref_copy7 fb_copy7 vdd_copy7 up_copy7 upb_copy7 dn_copy7 dnb_copy7 vdd_copy7 vss pfd
Xload_up_copy7  up_copy7  vbuf     vss       pumpload
Xload_upb_copy7 upb_copy7 vbuf     vss       pumpload
Xload_dn_copy7  dn_copy7  vbuf     vss       pumpload
Xload_dnb_copy7 dnb_copy7 vbuf     vss       pumpload

Xpfd_copy8      ref_copy8 fb_copy8 vdd_copy8 up_copy8 upb_copy8 dn_copy8 dnb_copy8 vdd_copy8 vss pfd
Xload_up_copy8  up_copy8  vbuf     vss       pumpload
Xload_upb_copy8 upb_copy8 vbuf     vss       pumpload
Xload_dn_copy8  dn_copy8  vbuf     vss       pumpload
Xload_dnb_copy8 dnb_copy8 vbuf     vss       pumpload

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

* Figures are named by lag (gap_ps_lag150), since the lags differ by corner.
* A measure that fails keeps the -1 it starts from, so the checks catch it.
foreach k 1 2 3 4 5 6 7 8
  let lag = lag$k
  set lag_text = "$&lag"
  set name = lag$lag_text

  * reset release after the previous fb edge, then the ref edge at 1975 ps
  set reset_node = xpfd_copy{$k}.rstb
  set clock_node = xpfd_copy{$k}.ref_ck
  let released = (1662.5 + lag)*1p
  let release_$name = -1
  meas tran release_$name when v($reset_node)=$&half rise=1 td=$&released
  let clock_$name = -1
  meas tran clock_$name when v($clock_node)=$&half rise=1 td=1975p
  let refr_$name = -1
  meas tran refr_$name when v(ref_copy$k)=$&half rise=1 td=1975p
  let ur_$name = -1
  meas tran ur_$name when v(up_copy$k)=$&half rise=1 td=1975p
  let start = ur_$name
  let uf_$name = -1
  meas tran uf_$name when v(up_copy$k)=$&half fall=1 td=$&start

  foreach edge release clock refr ur uf
    set edge_name = {$edge}_{$name}
    if $edge_name <= 0
      let failures = failures + 1
      echo missing $edge_name
    end
  end

  * up is wider than half the lag only when ref still leads
  let gap_ps = (clock_$name - release_$name)*1e12
  let up_delay_ps = (ur_$name - refr_$name)*1e12
  let up_width_ps = (uf_$name - ur_$name)*1e12
  let ref_leads = up_width_ps gt lag/2
  echo "gap_ps_{$name} = $&gap_ps"
  echo "up_delay_ps_{$name} = $&up_delay_ps"
  echo "up_width_ps_{$name} = $&up_width_ps"
  echo "ref_leads_{$name} = $&ref_leads"
end

if failures > 0
  echo measure_failures = $&failures
  quit 1
end
.endc
