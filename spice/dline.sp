* ------------------------------------------------------------------------------
* dline.sp  eight locked stages, shaping stage, tap and PFD buffers
* ------------------------------------------------------------------------------
.subckt dline in vbn vbp band0 band1 ref tap0 tap1 tap2 tap3 tap4 tap5 tap6 tap7 fb vdd vss

* band decode
xdec band0 band1 bt0 bt1 bt2 vdd vss banddec

* shaping stage and locked stages
xs0 in  s0  vbn vbp bt0 bt1 bt2 vdd vss dstage
xs1 s0  s1  vbn vbp bt0 bt1 bt2 vdd vss dstage
xs2 s1  s2  vbn vbp bt0 bt1 bt2 vdd vss dstage
xs3 s2  s3  vbn vbp bt0 bt1 bt2 vdd vss dstage
xs4 s3  s4  vbn vbp bt0 bt1 bt2 vdd vss dstage
xs5 s4  s5  vbn vbp bt0 bt1 bt2 vdd vss dstage
xs6 s5  s6  vbn vbp bt0 bt1 bt2 vdd vss dstage
xs7 s6  s7  vbn vbp bt0 bt1 bt2 vdd vss dstage
xs8 s7  s8  vbn vbp bt0 bt1 bt2 vdd vss dstage
xs9 s8  s9  vbn vbp bt0 bt1 bt2 vdd vss dstage   $ dummy, loads stage 8 like the others

* buffers, two on every stage output
xb0a s0 ref  vdd vss tapbuf
xb0b s0 tap0 vdd vss tapbuf
xb1a s1 tap1 vdd vss tapbuf
xb1b s1 dum1 vdd vss tapbuf
xb2a s2 tap2 vdd vss tapbuf
xb2b s2 dum2 vdd vss tapbuf
xb3a s3 tap3 vdd vss tapbuf
xb3b s3 dum3 vdd vss tapbuf
xb4a s4 tap4 vdd vss tapbuf
xb4b s4 dum4 vdd vss tapbuf
xb5a s5 tap5 vdd vss tapbuf
xb5b s5 dum5 vdd vss tapbuf
xb6a s6 tap6 vdd vss tapbuf
xb6b s6 dum6 vdd vss tapbuf
xb7a s7 tap7 vdd vss tapbuf
xb7b s7 dum7 vdd vss tapbuf
xb8a s8 fb   vdd vss tapbuf
xb8b s8 dum8 vdd vss tapbuf

* dummy buffer loads, as a tap route and its receivers
Cd1 dum1 vss {3f*cap_scale}
Cd2 dum2 vss {3f*cap_scale}
Cd3 dum3 vss {3f*cap_scale}
Cd4 dum4 vss {3f*cap_scale}
Cd5 dum5 vss {3f*cap_scale}
Cd6 dum6 vss {3f*cap_scale}
Cd7 dum7 vss {3f*cap_scale}
Cd8 dum8 vss {3f*cap_scale}

* wire loads between leaves
Cw_s0  s0  vss {0.5f*cap_scale}
Cw_s1  s1  vss {0.5f*cap_scale}
Cw_s2  s2  vss {0.5f*cap_scale}
Cw_s3  s3  vss {0.5f*cap_scale}
Cw_s4  s4  vss {0.5f*cap_scale}
Cw_s5  s5  vss {0.5f*cap_scale}
Cw_s6  s6  vss {0.5f*cap_scale}
Cw_s7  s7  vss {0.5f*cap_scale}
Cw_s8  s8  vss {0.5f*cap_scale}
Cw_s9  s9  vss {0.5f*cap_scale}
Cw_bt0 bt0 vss {0.5f*cap_scale}
Cw_bt1 bt1 vss {0.5f*cap_scale}
Cw_bt2 bt2 vss {0.5f*cap_scale}
.ends dline
