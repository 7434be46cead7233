* ------------------------------------------------------------------------------
* blocks.sp  behavioural stand-ins for every retime-tap block
* ------------------------------------------------------------------------------

* Every state variable below lives on a 1 fF node as a level from 0 to 1 V
* above vss. B sources charge it, so each delay is set here and none comes
* from a simulator default. Outputs are Norton drivers into the real nets.
* The state capacitors carry no cap_scale because they hold time constants,
* not loads.

* ------------------------------------------------------------------------------
* Shared functions
* ------------------------------------------------------------------------------

* Every state is held at zero through the operating point and let go at the
* first time step. The transistor blocks then find their own bias with no
* help from the bistable states, whose Newton steps otherwise stall the
* operating point.
.func beh_start(state) {0.1*(1-u(time))*state}

* smooth step, logic level of a net, and threshold of a state node
* The soft rectifier is written so that no Newton step overflows exp().
.func beh_step(x)            {0.5*(1+tanh(x))}
.func beh_level(volts, vsup) {beh_step((volts-0.5*vsup)/(0.05*max(vsup, 0.2)))}
.func beh_sharp(state)       {beh_step((state-0.5)/0.05)}
.func beh_softplus(x)        {max(x, 0)+ln(1+exp(-abs(x)))}

* Slew of a 1 fF state node towards the rail picked by rising, reaching
* mid-level about one delay after rising does. The levels above are kept
* several time steps wide so that edge times interpolate within a step.
* The rail limit turns linear past each rail, so a Newton step far outside
* still sees a restoring current and the operating point never goes singular.
.func beh_room(x)                    {min(tanh(x), x)}
.func beh_slew(rising, state, delay) {0.5e-15*(rising*beh_room((1-state)/0.02)-(1-rising)*beh_room(state/0.02))/delay-beh_start(state)}

* latch on a 1 fF state node, 1 ps while enabled, 1 us hold when not
.func beh_latch(enable, data, state) {1e-3*enable*(data-state)-1e-9*state-beh_start(state)}

* Norton output driver
.func beh_drive(level, vsup, volts, ohms) {(level*vsup-volts)/ohms}

* match of a 3-bit code against a constant index
.func beh_pick(b2, b1, b0, j2, j1, j0) {(j2*b2+(1-j2)*(1-b2))*(j1*b1+(1-j1)*(1-b1))*(j0*b0+(1-j0)*(1-b0))}

* ------------------------------------------------------------------------------
* Fits to the transistor blocks at tt
* ------------------------------------------------------------------------------

* rbias outputs against vctrl, cubic fits of the 0.15 to 0.55 V sweep of
* fit_rbias_tt.sp (vbn and vbp within 1.8 mV, icp within 0.22 uA)
.func beh_vbn(vc)    {0.26049+0.85383*vc-1.90011*vc*vc+2.08530*vc*vc*vc}
.func beh_vbp(vc)    {0.36376-0.13615*vc-1.10123*vc*vc+0.95937*vc*vc*vc}
.func beh_icp_ua(vc) {-2.2008+163.06*vc-158.77*vc*vc+28.001*vc*vc*vc}

* icp compliance, normalised to the current into 0.3 V
.func beh_icp_room(vsup, volts) {tanh(max(vsup-volts, 0)/0.2747)/tanh(0.4/0.2747)}

* pump master diode at icp, from the rbias and pump DC run of fit_pump_tt.sp
* (within 0.15 uA over vctrl 0.15 to 0.55 V)
.func beh_icp_diode(volts) {1.9740e-3*pow(0.004*beh_softplus((volts-0.21138)/0.004), 2)}

* Stage rates in 1/ns against vbn and vbp, one quadratic in each and their
* mean, from the open-loop chains of fit_dstage_tt.sp (within 0.4 ps a stage
* over vctrl 0.15 to 0.55 V, band 3 from 0.25 V). The inputs are clamped to the
* fitted span so that no rate turns over outside it.
.func beh_n(vbn) {min(max(vbn, 0.35), 0.50)}
.func beh_p(vbp) {min(max(vbp, 0.11), 0.33)}
.func beh_rate(n, p, a0, a1, a2, b0, b1, b2) {0.5*(a0+a1*n+a2*n*n+b0+b1*p+b2*p*p)}

.func beh_rise0(n, p) {beh_rate(n, p, -138.72, 706.41, -698.62, 38.462,  40.974, -264.68)}
.func beh_fall0(n, p) {beh_rate(n, p, -179.99, 878.59, -876.69, 37.774,  57.713, -334.73)}
.func beh_rise1(n, p) {beh_rate(n, p, -100.20, 512.68, -497.03, 32.345,  15.383, -173.20)}
.func beh_fall1(n, p) {beh_rate(n, p, -122.62, 598.84, -579.22, 32.636,  16.899, -201.57)}
.func beh_rise2(n, p) {beh_rate(n, p,  -70.686, 367.19, -351.11, 26.075,  4.9534, -116.80)}
.func beh_fall2(n, p) {beh_rate(n, p,  -92.689, 453.50, -435.34, 26.198,  8.0243, -146.34)}
.func beh_rise3(n, p) {beh_rate(n, p,  -60.421, 312.38, -304.17, 21.130, -4.2674,  -66.191)}
.func beh_fall3(n, p) {beh_rate(n, p,  -74.334, 363.17, -349.97, 21.980, -11.052,  -67.358)}

* ------------------------------------------------------------------------------
* Clock buffer
* ------------------------------------------------------------------------------

.subckt ckbuf_beh ck_in ck_line ck_div vdd vss
Cin_ck      ck_in     vss  {0.4f*cap_scale}
Blevel      level     vss  v=beh_level(v(ck_in,vss), v(vdd,vss))

* two inverters each side, 5 ps to mid-edge and a 10 ps edge
Cline       line      vss  1f
Bline       vss       line i=beh_slew(v(level), v(line), 5p)
Cdiv        div       vss  1f
Bdiv        vss       div  i=beh_slew(v(level), v(div), 5p)

Bck_line    vss       ck_line i=beh_drive(v(line), v(vdd,vss), v(ck_line,vss), 300)
Bck_div     vss       ck_div  i=beh_drive(v(div),  v(vdd,vss), v(ck_div,vss),  300)
.ends ckbuf_beh

* ------------------------------------------------------------------------------
* Delay line
* ------------------------------------------------------------------------------

* One starved pair, as a ramp per edge at the rate given in 1/ns. It crosses
* mid-supply one stage delay after its input does, as the pair's own edge
* does. The rate is raised by 1.046 to cancel the lag that the soft start of
* each ramp adds, as line_tt.sp measures against the fit.
.subckt dline_stage_beh in out rise fall vdd vss
Cin         in        vss  {0.6f*cap_scale}
Blevel      level     vss  v=beh_level(v(in,vss), v(vdd,vss))
Cramp       ramp      vss  1f
Bramp       vss       ramp i=beh_slew(v(level), v(ramp), 1n/(1.046*(v(level)*v(rise)+(1-v(level))*v(fall))))
Bout        vss       out  i=beh_drive(v(ramp), v(vdd,vss), v(out,vss), 100)
.ends dline_stage_beh

* Tap buffer, 20 ps rising and 24 ps falling as in the fit chains near lock,
* with a 12 ps output edge
.subckt dline_buffer_beh in out vdd vss
Cin         in        vss  {0.6f*cap_scale}
Blevel      level     vss  v=beh_level(v(in,vss), v(vdd,vss))
Cwait       wait      vss  1f
Bwait       vss       wait i=beh_slew(v(level), v(wait), v(level)*10p+(1-v(level))*13.5p)
Cedge       edge      vss  1f
Bedge       vss       edge i=beh_slew(v(wait), v(edge), 6p)
Bout        vss       out  i=beh_drive(v(edge), v(vdd,vss), v(out,vss), 300)
.ends dline_buffer_beh

.subckt dline_beh in vbn vbp band0 band1 ref tap0 tap1 tap2 tap3 tap4 tap5 tap6 tap7 fb vdd vss

* gate load of nine stages on each bias
Cin_vbn     vbn       vss  {40f*cap_scale}
Cin_vbp     vbp       vdd  {40f*cap_scale}
Cin_band0   band0     vss  {0.2f*cap_scale}
Cin_band1   band1     vss  {0.2f*cap_scale}

* band weights
Bb0         b0        vss  v=beh_level(v(band0,vss), v(vdd,vss))
Bb1         b1        vss  v=beh_level(v(band1,vss), v(vdd,vss))
Bw0         w0        vss  v=(1-v(b0))*(1-v(b1))
Bw1         w1        vss  v=v(b0)*(1-v(b1))
Bw2         w2        vss  v=(1-v(b0))*v(b1)
Bw3         w3        vss  v=v(b0)*v(b1)

* stage rates for each edge, in 1/ns, floored at 5/ns
Bn          n         vss  v=beh_n(v(vbn,vss))
Bp          p         vss  v=beh_p(v(vbp,vss))
Brise       rise      vss  v=max(5, v(w0)*beh_rise0(v(n),v(p))+v(w1)*beh_rise1(v(n),v(p))+v(w2)*beh_rise2(v(n),v(p))+v(w3)*beh_rise3(v(n),v(p)))
Bfall       fall      vss  v=max(5, v(w0)*beh_fall0(v(n),v(p))+v(w1)*beh_fall1(v(n),v(p))+v(w2)*beh_fall2(v(n),v(p))+v(w3)*beh_fall3(v(n),v(p)))

* shaping stage and locked stages
xs0  in  s0  rise fall vdd vss dline_stage_beh
xs1  s0  s1  rise fall vdd vss dline_stage_beh
xs2  s1  s2  rise fall vdd vss dline_stage_beh
xs3  s2  s3  rise fall vdd vss dline_stage_beh
xs4  s3  s4  rise fall vdd vss dline_stage_beh
xs5  s4  s5  rise fall vdd vss dline_stage_beh
xs6  s5  s6  rise fall vdd vss dline_stage_beh
xs7  s6  s7  rise fall vdd vss dline_stage_beh
xs8  s7  s8  rise fall vdd vss dline_stage_beh

* buffers
xb0a s0 ref  vdd vss dline_buffer_beh
xb0b s0 tap0 vdd vss dline_buffer_beh
xb1  s1 tap1 vdd vss dline_buffer_beh
xb2  s2 tap2 vdd vss dline_buffer_beh
xb3  s3 tap3 vdd vss dline_buffer_beh
xb4  s4 tap4 vdd vss dline_buffer_beh
xb5  s5 tap5 vdd vss dline_buffer_beh
xb6  s6 tap6 vdd vss dline_buffer_beh
xb7  s7 tap7 vdd vss dline_buffer_beh
xb8  s8 fb   vdd vss dline_buffer_beh
.ends dline_beh

* ------------------------------------------------------------------------------
* Phase-frequency detector
* ------------------------------------------------------------------------------

.subckt pfd_beh ref fb arm up upb dn dnb vdd vss
Cin_ref     ref       vss  {0.4f*cap_scale}
Cin_fb      fb        vss  {0.4f*cap_scale}
Cin_arm     arm       vss  {0.2f*cap_scale}

Bref        rl        vss  v=beh_level(v(ref,vss), v(vdd,vss))
Bfb         fl        vss  v=beh_level(v(fb,vss),  v(vdd,vss))
Barm        al        vss  v=beh_level(v(arm,vss), v(vdd,vss))

* arm retimed on the falling edge of ref
Carm_master arm_master vss 1f
Barm_master vss arm_master i=beh_latch(v(rl), v(al), v(arm_master))
Carm_slave  arm_slave  vss 1f
Barm_slave  vss arm_slave  i=beh_latch(1-v(rl), v(arm_master), v(arm_slave))

* set pulses, 8 ps from each rising edge
Cref_late   ref_late  vss  1f
Bref_late   vss       ref_late i=beh_slew(v(rl), v(ref_late), 8p)
Cfb_late    fb_late   vss  1f
Bfb_late    vss       fb_late  i=beh_slew(v(fl), v(fb_late), 8p)
Bset_up     set_up    vss  v=v(rl)*(1-beh_sharp(v(ref_late)))
Bset_dn     set_dn    vss  v=v(fl)*(1-beh_sharp(v(fb_late)))

* Reset follows 45 ps after both flops are set, which gives the 48 ps
* overlap of the transistor block. It holds until both flops are below a
* tenth, then lets go within 2 ps. An edge that meets reset is lost.
Bboth       both      vss  v=beh_sharp(v(up_state))*beh_sharp(v(dn_state))
Bbusy       busy      vss  v=1-beh_step((0.1-v(up_state))/0.02)*beh_step((0.1-v(dn_state))/0.02)
Bhold       hold      vss  v=max(v(both), beh_sharp(v(wait))*v(busy))
Cwait       wait      vss  1f
Bwait       vss       wait i=beh_slew(v(hold), v(wait), v(hold)*45p+(1-v(hold))*2p)
Breset      reset     vss  v=1-(1-beh_sharp(v(wait)))*beh_sharp(v(arm_slave))

* flops, each a set-reset latch that regenerates towards its nearer rail
Cup_state   up_state  vss  1f
Bup_state   vss up_state   i=1e-3*v(set_up)*(1-v(up_state))-3e-3*v(reset)*v(up_state)+2e-4*(beh_sharp(v(up_state))-v(up_state))-beh_start(v(up_state))
Cdn_state   dn_state  vss  1f
Bdn_state   vss dn_state   i=1e-3*v(set_dn)*(1-v(dn_state))-3e-3*v(reset)*v(dn_state)+2e-4*(beh_sharp(v(dn_state))-v(dn_state))-beh_start(v(dn_state))

* complementary outputs, 10 ps edges
Cup_edge    up_edge   vss  1f
Bup_edge    vss up_edge    i=beh_slew(v(up_state), v(up_edge), 5p)
Cdn_edge    dn_edge   vss  1f
Bdn_edge    vss dn_edge    i=beh_slew(v(dn_state), v(dn_edge), 5p)
Bup         vss       up   i=beh_drive(v(up_edge),   v(vdd,vss), v(up,vss),  500)
Bupb        vss       upb  i=beh_drive(1-v(up_edge), v(vdd,vss), v(upb,vss), 500)
Bdn         vss       dn   i=beh_drive(v(dn_edge),   v(vdd,vss), v(dn,vss),  500)
Bdnb        vss       dnb  i=beh_drive(1-v(dn_edge), v(vdd,vss), v(dnb,vss), 500)
.ends pfd_beh

* ------------------------------------------------------------------------------
* Charge pump
* ------------------------------------------------------------------------------

.subckt pump_beh up upb dn dnb icp preset vpre vctrl vdd vss
Cin_up      up        vss  {1f*cap_scale}
Cin_upb     upb       vss  {1f*cap_scale}
Cin_dn      dn        vss  {1f*cap_scale}
Cin_dnb     dnb       vss  {1f*cap_scale}
Cin_preset  preset    vss  {0.2f*cap_scale}
Cout        vctrl     vss  {2f*cap_scale}

Bup         ul        vss  v=beh_step((v(up,vss)-0.5*v(vdd,vss))/0.03)
Bdn         dl        vss  v=beh_step((v(dn,vss)-0.5*v(vdd,vss))/0.03)
Bpreset     pl        vss  v=beh_step((v(preset,vss)-0.5*v(vdd,vss))/0.03)

* master diode, and Icp at five times its current
Bmaster     icp       vss  i=beh_icp_diode(v(icp,vss))+1e-7*v(icp,vss)
Bicp        icp_value vss  v=5*beh_icp_diode(v(icp,vss))

* Up and down currents leave saturation within about 80 mV of either rail.
Bsource     vss       vctrl i=v(icp_value)*v(ul)*beh_step((v(vdd,vctrl)-0.08)/0.02)
Bsink       vctrl     vss   i=v(icp_value)*v(dl)*beh_step((v(vctrl,vss)-0.08)/0.02)

* preset switch, about 500 ohm
Bswitch     vpre      vctrl i=v(pl)*v(vpre,vctrl)/500
.ends pump_beh

* ------------------------------------------------------------------------------
* Loop filter
* ------------------------------------------------------------------------------

.subckt lf_beh vctrl vss
Clf         vctrl     vss  {400f*cap_scale}
.ends lf_beh

* ------------------------------------------------------------------------------
* Replica bias
* ------------------------------------------------------------------------------

.subckt rbias_beh vctrl ibias vbn vbp icp vpre vlo vhi vdd vss
Cin_vctrl   vctrl     vss  {0.5f*cap_scale}

Bvc         vc        vss  v=min(max(v(vctrl,vss), 0.1), 0.6)

* Load at ibias, 0.307 V below vdd at 10 uA as the PMOS diode sits. It is kept
* linear because a square law there stalls the operating point.
Bibias      vdd       ibias i=v(vdd,ibias)/30.72k

* bias outputs, through about the output resistance of the masters
Bvbn        vss       vbn  i=beh_drive(beh_vbn(v(vc)), 1, v(vbn,vss), 700)
Bvbp        vss       vbp  i=beh_drive(beh_vbp(v(vc)), 1, v(vbp,vss), 5k)

* pump bias, sourced into icp
Bicp        vdd       icp  i=1e-6*beh_icp_ua(v(vc))*beh_icp_room(v(vdd,vss), v(icp,vss))

* preset level from the reference string, 0.68 vdd behind 109 kohm
Bvpre       vss       vpre i=beh_drive(0.68, v(vdd,vss), v(vpre,vss), 108.8k)

* window flags at 0.275 vdd and 0.749 vdd, from finer steps of the same sweep
Bvlo        vss       vlo  i=beh_drive(beh_step((0.275*v(vdd,vss)-v(vctrl,vss))/0.002), v(vdd,vss), v(vlo,vss), 2k)
Bvhi        vss       vhi  i=beh_drive(beh_step((v(vctrl,vss)-0.749*v(vdd,vss))/0.002), v(vdd,vss), v(vhi,vss), 2k)
.ends rbias_beh

* ------------------------------------------------------------------------------
* Divide by eight
* ------------------------------------------------------------------------------

.subckt div8_beh ck clk_div vdd vss
Cin_ck      ck        vss  {0.4f*cap_scale}

* Each stage's latches open on non-overlapping levels of its clock, so that
* no stage races through both while the clock crosses mid-supply.
Bl0         l0        vss  v=beh_step((0.4*v(vdd,vss)-v(ck,vss))/(0.02*max(v(vdd,vss), 0.2)))
Bh0         h0        vss  v=beh_step((v(ck,vss)-0.6*v(vdd,vss))/(0.02*max(v(vdd,vss), 0.2)))

* three toggle stages
Cm1         m1        vss  1f
Bm1         vss       m1   i=beh_latch(v(l0), 1-beh_sharp(v(q1)), v(m1))
Cq1         q1        vss  1f
Bq1         vss       q1   i=beh_latch(v(h0), v(m1), v(q1))
Bl1         l1        vss  v=beh_step((0.4-v(q1))/0.02)
Bh1         h1        vss  v=beh_step((v(q1)-0.6)/0.02)

Cm2         m2        vss  1f
Bm2         vss       m2   i=beh_latch(v(l1), 1-beh_sharp(v(q2)), v(m2))
Cq2         q2        vss  1f
Bq2         vss       q2   i=beh_latch(v(h1), v(m2), v(q2))
Bl2         l2        vss  v=beh_step((0.4-v(q2))/0.02)
Bh2         h2        vss  v=beh_step((v(q2)-0.6)/0.02)

Cm3         m3        vss  1f
Bm3         vss       m3   i=beh_latch(v(l2), 1-beh_sharp(v(q3)), v(m3))
Cq3         q3        vss  1f
Bq3         vss       q3   i=beh_latch(v(h2), v(m3), v(q3))

* output buffer, 15 ps edge
Cedge       edge      vss  1f
Bedge       vss       edge i=beh_slew(v(q3), v(edge), 7.5p)
Bout        vss       clk_div i=beh_drive(v(edge), v(vdd,vss), v(clk_div,vss), 300)
.ends div8_beh

* ------------------------------------------------------------------------------
* Tap samplers
* ------------------------------------------------------------------------------

* one bit, captured on the rising edge of ref and retimed on the falling edge
* of clk_div
.subckt tapbit_beh ref_level clk_level d q vdd vss
Cin_d       d         vss  {0.5f*cap_scale}
Bd          dl        vss  v=beh_level(v(d,vss), v(vdd,vss))
Ccm         cm        vss  1f
Bcm         vss       cm   i=beh_latch(1-v(ref_level), v(dl), v(cm))
Ccs         cs        vss  1f
Bcs         vss       cs   i=beh_latch(v(ref_level), v(cm), v(cs))
Crm         rm        vss  1f
Brm         vss       rm   i=beh_latch(v(clk_level), beh_sharp(v(cs)), v(rm))
Crs         rs        vss  1f
Brs         vss       rs   i=beh_latch(1-v(clk_level), v(rm), v(rs))
Bq          vss       q    i=beh_drive(beh_sharp(v(rs)), v(vdd,vss), v(q,vss), 1k)
.ends tapbit_beh

.subckt tapsamp_beh ref tap1 tap2 tap3 tap4 tap5 tap6 tap7 fb clk_div samp0 samp1 samp2 samp3 samp4 samp5 samp6 samp7 vdd vss
Cin_ref     ref       vss  {0.5f*cap_scale}
Cin_clk     clk_div   vss  {0.5f*cap_scale}
Bref        rl        vss  v=beh_level(v(ref,vss),     v(vdd,vss))
Bclk        cl        vss  v=beh_level(v(clk_div,vss), v(vdd,vss))

xbit0 rl cl fb   samp0 vdd vss tapbit_beh
xbit1 rl cl tap1 samp1 vdd vss tapbit_beh
xbit2 rl cl tap2 samp2 vdd vss tapbit_beh
xbit3 rl cl tap3 samp3 vdd vss tapbit_beh
xbit4 rl cl tap4 samp4 vdd vss tapbit_beh
xbit5 rl cl tap5 samp5 vdd vss tapbit_beh
xbit6 rl cl tap6 samp6 vdd vss tapbit_beh
xbit7 rl cl tap7 samp7 vdd vss tapbit_beh
.ends tapsamp_beh

* ------------------------------------------------------------------------------
* Phase interpolator
* ------------------------------------------------------------------------------

.subckt pislice_beh tap0 tap1 tap2 tap3 tap4 tap5 tap6 tap7 code0 code1 code2 code3 code4 code5 out vdd vss
Cin_tap0    tap0      vss  {0.5f*cap_scale}
Cin_tap1    tap1      vss  {0.5f*cap_scale}
Cin_tap2    tap2      vss  {0.5f*cap_scale}
Cin_tap3    tap3      vss  {0.5f*cap_scale}
Cin_tap4    tap4      vss  {0.5f*cap_scale}
Cin_tap5    tap5      vss  {0.5f*cap_scale}
Cin_tap6    tap6      vss  {0.5f*cap_scale}
Cin_tap7    tap7      vss  {0.5f*cap_scale}

* tap and code levels
Bs0         s0        vss  v=beh_level(v(tap0,vss), v(vdd,vss))
Bs1         s1        vss  v=beh_level(v(tap1,vss), v(vdd,vss))
Bs2         s2        vss  v=beh_level(v(tap2,vss), v(vdd,vss))
Bs3         s3        vss  v=beh_level(v(tap3,vss), v(vdd,vss))
Bs4         s4        vss  v=beh_level(v(tap4,vss), v(vdd,vss))
Bs5         s5        vss  v=beh_level(v(tap5,vss), v(vdd,vss))
Bs6         s6        vss  v=beh_level(v(tap6,vss), v(vdd,vss))
Bs7         s7        vss  v=beh_level(v(tap7,vss), v(vdd,vss))
Bc0         c0        vss  v=beh_level(v(code0,vss), v(vdd,vss))
Bc1         c1        vss  v=beh_level(v(code1,vss), v(vdd,vss))
Bc2         c2        vss  v=beh_level(v(code2,vss), v(vdd,vss))
Bc3         c3        vss  v=beh_level(v(code3,vss), v(vdd,vss))
Bc4         c4        vss  v=beh_level(v(code4,vss), v(vdd,vss))
Bc5         c5        vss  v=beh_level(v(code5,vss), v(vdd,vss))

* tap k = code[5:3] at weight 8 - w, tap k + 1 at weight w = code[2:0]
Bw          w         vss  v=4*v(c2)+2*v(c1)+v(c0)
Bu0         u0        vss  v=(8-v(w))*beh_pick(v(c5),v(c4),v(c3),0,0,0)+v(w)*beh_pick(v(c5),v(c4),v(c3),1,1,1)
Bu1         u1        vss  v=(8-v(w))*beh_pick(v(c5),v(c4),v(c3),0,0,1)+v(w)*beh_pick(v(c5),v(c4),v(c3),0,0,0)
Bu2         u2        vss  v=(8-v(w))*beh_pick(v(c5),v(c4),v(c3),0,1,0)+v(w)*beh_pick(v(c5),v(c4),v(c3),0,0,1)
Bu3         u3        vss  v=(8-v(w))*beh_pick(v(c5),v(c4),v(c3),0,1,1)+v(w)*beh_pick(v(c5),v(c4),v(c3),0,1,0)
Bu4         u4        vss  v=(8-v(w))*beh_pick(v(c5),v(c4),v(c3),1,0,0)+v(w)*beh_pick(v(c5),v(c4),v(c3),0,1,1)
Bu5         u5        vss  v=(8-v(w))*beh_pick(v(c5),v(c4),v(c3),1,0,1)+v(w)*beh_pick(v(c5),v(c4),v(c3),1,0,0)
Bu6         u6        vss  v=(8-v(w))*beh_pick(v(c5),v(c4),v(c3),1,1,0)+v(w)*beh_pick(v(c5),v(c4),v(c3),1,0,1)
Bu7         u7        vss  v=(8-v(w))*beh_pick(v(c5),v(c4),v(c3),1,1,1)+v(w)*beh_pick(v(c5),v(c4),v(c3),1,1,0)
Btarget     target    vss  v=(v(u0)*v(s0)+v(u1)*v(s1)+v(u2)*v(s2)+v(u3)*v(s3)+v(u4)*v(s4)+v(u5)*v(s5)+v(u6)*v(s6)+v(u7)*v(s7))/8

* The mixing node settles with 30 ps, near one tap spacing, so that the
* crossing moves smoothly between the two taps.
Cmix        mix       vss  1f
Bmix        vss       mix  i=1f*(v(target)-v(mix))/30p

* restore, 10 ps edge
Cedge       edge      vss  1f
Bedge       vss       edge i=beh_slew(beh_sharp(v(mix)), v(edge), 5p)
Bout        vss       out  i=beh_drive(v(edge), v(vdd,vss), v(out,vss), 500)
.ends pislice_beh

.subckt pi_beh tap0 tap1 tap2 tap3 tap4 tap5 tap6 tap7 code0 code1 code2 code3 code4 code5 ea eb vdd vss
xslice_a tap0 tap1 tap2 tap3 tap4 tap5 tap6 tap7 code0 code1 code2 code3 code4 code5 ea vdd vss pislice_beh
xslice_b tap4 tap5 tap6 tap7 tap0 tap1 tap2 tap3 code0 code1 code2 code3 code4 code5 eb vdd vss pislice_beh
.ends pi_beh

* ------------------------------------------------------------------------------
* Strobe buffer
* ------------------------------------------------------------------------------

.subckt strobe_beh ea eb dqs vdd vss
Cin_ea      ea        vss  {0.5f*cap_scale}
Cin_eb      eb        vss  {0.5f*cap_scale}
Ba          al        vss  v=beh_level(v(ea,vss), v(vdd,vss))
Bb          bl        vss  v=beh_level(v(eb,vss), v(vdd,vss))

* 10 ps windows after each rising edge set and clear the latch
Ca_late     a_late    vss  1f
Ba_late     vss       a_late i=beh_slew(v(al), v(a_late), 10p)
Cb_late     b_late    vss  1f
Bb_late     vss       b_late i=beh_slew(v(bl), v(b_late), 10p)
Bset        set       vss  v=v(al)*(1-beh_sharp(v(a_late)))
Bclear      clear     vss  v=v(bl)*(1-beh_sharp(v(b_late)))
Cz          z         vss  1f
Bz          vss       z    i=beh_latch(v(set), 1, v(z))+beh_latch(v(clear), 0, v(z))

* driver for 20 fF, 10 ps edge
Cedge       edge      vss  1f
Bedge       vss       edge i=beh_slew(v(z), v(edge), 5p)
Bout        vss       dqs  i=beh_drive(v(edge), v(vdd,vss), v(dqs,vss), 150)
.ends strobe_beh

* ------------------------------------------------------------------------------
* Analog top
* ------------------------------------------------------------------------------

.subckt retime_tap_beh ck_in ibias band0 band1 arm preset code0 code1 code2 code3 code4 code5
+ clk_div samp0 samp1 samp2 samp3 samp4 samp5 samp6 samp7 vlo vhi dqs_out vdd vss

xck  ck_in ck_line ck_div vdd vss ckbuf_beh
xdiv ck_div clk_div vdd vss div8_beh
xdl  ck_line vbn vbp band0 band1 ref tap0 tap1 tap2 tap3 tap4 tap5 tap6 tap7 fb vdd vss dline_beh
xpfd ref fb arm up upb dn dnb vdd vss pfd_beh
xcp  up upb dn dnb icp preset vpre vctrl vdd vss pump_beh
xlf  vctrl vss lf_beh
xrb  vctrl ibias vbn vbp icp vpre vlo vhi vdd vss rbias_beh
xts  ref tap1 tap2 tap3 tap4 tap5 tap6 tap7 fb clk_div samp0 samp1 samp2 samp3 samp4 samp5 samp6 samp7 vdd vss tapsamp_beh
xpi  tap0 tap1 tap2 tap3 tap4 tap5 tap6 tap7 code0 code1 code2 code3 code4 code5 ea eb vdd vss pi_beh
xstb ea eb dqs_out vdd vss strobe_beh

* routes between blocks
Cw_ck_line ck_line vss {1.5f*cap_scale}
Cw_ck_div  ck_div  vss {1.5f*cap_scale}
Cw_clk_div clk_div vss {1.5f*cap_scale}
Cw_ref     ref     vss {1.5f*cap_scale}
Cw_fb      fb      vss {1.5f*cap_scale}
Cw_tap0    tap0    vss {1.5f*cap_scale}
Cw_tap1    tap1    vss {1.5f*cap_scale}
Cw_tap2    tap2    vss {1.5f*cap_scale}
Cw_tap3    tap3    vss {1.5f*cap_scale}
Cw_tap4    tap4    vss {1.5f*cap_scale}
Cw_tap5    tap5    vss {1.5f*cap_scale}
Cw_tap6    tap6    vss {1.5f*cap_scale}
Cw_tap7    tap7    vss {1.5f*cap_scale}
Cw_vbn     vbn     vss {1.5f*cap_scale}
Cw_vbp     vbp     vss {1.5f*cap_scale}
Cw_up      up      vss {1.5f*cap_scale}
Cw_upb     upb     vss {1.5f*cap_scale}
Cw_dn      dn      vss {1.5f*cap_scale}
Cw_dnb     dnb     vss {1.5f*cap_scale}
Cw_icp     icp     vss {1.5f*cap_scale}
Cw_vpre    vpre    vss {1.5f*cap_scale}
Cw_vctrl   vctrl   vss {1.5f*cap_scale}
Cw_ea      ea      vss {1.5f*cap_scale}
Cw_eb      eb      vss {1.5f*cap_scale}
.ends retime_tap_beh
