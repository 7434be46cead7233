* ------------------------------------------------------------------------------
* retime_tap.sp  DLL analog top level
* ------------------------------------------------------------------------------
.subckt retime_tap ck_in ibias band0 band1 arm preset code0 code1 code2 code3 code4 code5
+ clk_div samp0 samp1 samp2 samp3 samp4 samp5 samp6 samp7 vlo vhi dqs_out cal_en samp_dqs vdd vss

* clock entry and divider
xck  ck_in ck_line ck_div vdd vss ckbuf
xdiv ck_div clk_div vdd vss div8

* delay line
xdl  ck_line vbn vbp band0 band1 ref tap0 tap1 tap2 tap3 tap4 tap5 tap6 tap7 fb vdd vss dline

* loop
xpfd ref fb arm up upb dn dnb vdd vss pfd
xcp  up upb dn dnb icp preset vpre vctrl vdd vss pump
xlf  vctrl vss lf
xkdec band0 band1 kt0 kt1 kt2 vdd vss banddec
xrb  vctrl ibias kt0 kt1 kt2 vbn vbp icp vdd vss rbias
xwin vctrl ibias vpre vlo vhi vdd vss vwin

* tap samplers
xts  ref tap1 tap2 tap3 tap4 tap5 tap6 tap7 fb clk_div samp0 samp1 samp2 samp3 samp4 samp5 samp6 samp7 vdd vss tapsamp

* interpolator and strobe
xpi  tap0 tap1 tap2 tap3 tap4 tap5 tap6 tap7 code0 code1 code2 code3 code4 code5 ea eb vdd vss pi
xstb ea eb dqs_out vdd vss strobe

* strobe calibration
xarb ref dqs_out fb cal_en clk_div samp_dqs vdd vss dqsarb

* routes between blocks
Cw_ck_line  ck_line  vss {1.5f*cap_scale}
Cw_ck_div   ck_div   vss {1.5f*cap_scale}
Cw_clk_div  clk_div  vss {1.5f*cap_scale}
Cw_ref      ref      vss {1.5f*cap_scale}
Cw_fb       fb       vss {1.5f*cap_scale}
Cw_tap0     tap0     vss {1.5f*cap_scale}
Cw_tap1     tap1     vss {1.5f*cap_scale}
Cw_tap2     tap2     vss {1.5f*cap_scale}
Cw_tap3     tap3     vss {1.5f*cap_scale}
Cw_tap4     tap4     vss {1.5f*cap_scale}
Cw_tap5     tap5     vss {1.5f*cap_scale}
Cw_tap6     tap6     vss {1.5f*cap_scale}
Cw_tap7     tap7     vss {1.5f*cap_scale}
Cw_vbn      vbn      vss {1.5f*cap_scale}
Cw_vbp      vbp      vss {1.5f*cap_scale}
Cw_up       up       vss {1.5f*cap_scale}
Cw_upb      upb      vss {1.5f*cap_scale}
Cw_dn       dn       vss {1.5f*cap_scale}
Cw_dnb      dnb      vss {1.5f*cap_scale}
Cw_icp      icp      vss {1.5f*cap_scale}
Cw_vpre     vpre     vss {1.5f*cap_scale}
Cw_vctrl    vctrl    vss {1.5f*cap_scale}
Cw_kt0      kt0      vss {1.5f*cap_scale}
Cw_kt1      kt1      vss {1.5f*cap_scale}
Cw_kt2      kt2      vss {1.5f*cap_scale}
Cw_ea       ea       vss {1.5f*cap_scale}
Cw_eb       eb       vss {1.5f*cap_scale}
Cw_dqs_out  dqs_out  vss {1.5f*cap_scale}
Cw_cal_en   cal_en   vss {1.5f*cap_scale}
Cw_samp_dqs samp_dqs vss {1.5f*cap_scale}
.ends retime_tap
