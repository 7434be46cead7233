behavioural line against the dstage fit, band 0 at three vctrl, tt
* ------------------------------------------------------------------------------
* line_tt.sp  behavioural line delay check against the fit
* ------------------------------------------------------------------------------

.param res_scale=1 cap_scale=1 vdd=0.7
.include blocks.sp
.options method=trap

* ------------------------------------------------------------------------------
* Clock, bias and band 0
* ------------------------------------------------------------------------------

Vdd      vdd      0        {vdd}
Vck      cksrc    0        pulse(0 {vdd} 0 20p 20p 136.25p 312.5p)
Rck      cksrc    ck_in    200
Ibias    ibias    0        10u
Vband0   band0    0        0
Vband1   band1    0        0

xck ck_in ck_line ck_div vdd 0 ckbuf_beh
Cdiv     ck_div   0        {5f*cap_scale}

* ------------------------------------------------------------------------------
* One bias block and line at each vctrl, pump master held at 0.33 V
* ------------------------------------------------------------------------------

Vctrl_a  vctrl_a  0        0.18
Vctrl_b  vctrl_b  0        0.2205
Vctrl_c  vctrl_c  0        0.30
Vicp_a   icp_a    0        0.33
Vicp_b   icp_b    0        0.33
Vicp_c   icp_c    0        0.33

xrb_a vctrl_a ibias vbn_a vbp_a icp_a vpre_a vlo_a vhi_a vdd 0 rbias_beh
xrb_b vctrl_b ibias vbn_b vbp_b icp_b vpre_b vlo_b vhi_b vdd 0 rbias_beh
xrb_c vctrl_c ibias vbn_c vbp_c icp_c vpre_c vlo_c vhi_c vdd 0 rbias_beh

xdl_a ck_line vbn_a vbp_a band0 band1 ref_a ta0 ta1 ta2 ta3 ta4 ta5 ta6 ta7 fb_a vdd 0 dline_beh
xdl_b ck_line vbn_b vbp_b band0 band1 ref_b tb0 tb1 tb2 tb3 tb4 tb5 tb6 tb7 fb_b vdd 0 dline_beh
xdl_c ck_line vbn_c vbp_c band0 band1 ref_c tc0 tc1 tc2 tc3 tc4 tc5 tc6 tc7 fb_c vdd 0 dline_beh

Cref_a   ref_a    0        {3f*cap_scale}
Cref_b   ref_b    0        {3f*cap_scale}
Cref_c   ref_c    0        {3f*cap_scale}
Cfb_a    fb_a     0        {3f*cap_scale}
Cfb_b    fb_b     0        {3f*cap_scale}
Cfb_c    fb_c     0        {3f*cap_scale}

* ------------------------------------------------------------------------------
* Ref to fb on the fifth edge, against 8 stages of the fit
* ------------------------------------------------------------------------------

* Fit values: 308.69 ps at 0.18 V, 282.48 ps at 0.2205 V, 247.92 ps at 0.30 V.
.control
tran 1p 2n 0 1p
meas tran line_a trig v(ref_a) val=0.35 rise=5 targ v(fb_a) val=0.35 rise=5
meas tran line_b trig v(ref_b) val=0.35 rise=5 targ v(fb_b) val=0.35 rise=5
meas tran line_c trig v(ref_c) val=0.35 rise=5 targ v(fb_c) val=0.35 rise=5
let error_a_ps = 1e12*line_a-308.69
let error_b_ps = 1e12*line_b-282.48
let error_c_ps = 1e12*line_c-247.92
print error_a_ps error_b_ps error_c_ps
rusage all
.endc

.end
