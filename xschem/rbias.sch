v {xschem version=3.4.7 file_version=1.2
* ------------------------------------------------------------------------------
* rbias.sch  replica bias for the delay line and pump
* ------------------------------------------------------------------------------
}
G {}
K {}
V {}
S {}
E {}
T {vdd/2 for I0} -20 -90 0 0 0.2 0.2 {}
C {res.sym} 0 0 0 0 {name=Rd1 value=250k}
C {lab_pin.sym} 0 -30 0 1 {name=l1 lab=vss}
C {lab_pin.sym} 0 30 0 1 {name=l2 lab=rmid}
C {res.sym} 300 0 0 0 {name=Rd2 value=250k}
C {lab_pin.sym} 300 -30 0 1 {name=l3 lab=rmid}
C {lab_pin.sym} 300 30 0 1 {name=l4 lab=vdd}
T {xp set point 0.5 vdd, equal headroom for the PMOS replica and the NMOS copy at the window top} -20 110 0 0 0.2 0.2 {}
C {res.sym} 0 200 0 0 {name=Rd3 value=30k}
C {lab_pin.sym} 0 170 0 1 {name=l5 lab=vss}
C {lab_pin.sym} 0 230 0 1 {name=l6 lab=rref}
C {res.sym} 300 200 0 0 {name=Rd4 value=30k}
C {lab_pin.sym} 300 170 0 1 {name=l7 lab=rref}
C {lab_pin.sym} 300 230 0 1 {name=l8 lab=vdd}
T {diode for the 10 uA the PHY sinks} -20 350 0 0 0.2 0.2 {}
C {pfet.sym} 0 440 0 0 {name=Npiba model=pmos_lvt nfin=8 l=20n}
C {lab_pin.sym} 20 470 0 1 {name=l9 lab=ibias}
C {lab_pin.sym} -20 440 0 0 {name=l10 lab=ibias}
C {lab_pin.sym} 20 410 0 1 {name=l11 lab=npib_1}
C {lab_pin.sym} 20 440 0 1 {name=l12 lab=vdd}
C {pfet.sym} 300 440 0 0 {name=Npibb model=pmos_lvt nfin=8 l=20n}
C {lab_pin.sym} 320 470 0 1 {name=l13 lab=npib_1}
C {lab_pin.sym} 280 440 0 0 {name=l14 lab=ibias}
C {lab_pin.sym} 320 410 0 1 {name=l15 lab=vdd}
C {lab_pin.sym} 320 440 0 1 {name=l16 lab=vdd}
T {copy into the NMOS tail master, two 20 nm devices in series for mirror accuracy} -20 550 0 0 0.2 0.2 {}
C {pfet.sym} 0 640 0 0 {name=Npt0a model=pmos_lvt nfin=8 l=20n}
C {lab_pin.sym} 20 670 0 1 {name=l17 lab=nbias}
C {lab_pin.sym} -20 640 0 0 {name=l18 lab=ibias}
C {lab_pin.sym} 20 610 0 1 {name=l19 lab=npt0_1}
C {lab_pin.sym} 20 640 0 1 {name=l20 lab=vdd}
C {pfet.sym} 300 640 0 0 {name=Npt0b model=pmos_lvt nfin=8 l=20n}
C {lab_pin.sym} 320 670 0 1 {name=l21 lab=npt0_1}
C {lab_pin.sym} 280 640 0 0 {name=l22 lab=ibias}
C {lab_pin.sym} 320 610 0 1 {name=l23 lab=vdd}
C {lab_pin.sym} 320 640 0 1 {name=l24 lab=vdd}
C {nfet.sym} 600 640 0 0 {name=Nnbma model=nmos_lvt nfin=8 l=20n}
C {lab_pin.sym} 620 610 0 1 {name=l25 lab=nbias}
C {lab_pin.sym} 580 640 0 0 {name=l26 lab=nbias}
C {lab_pin.sym} 620 670 0 1 {name=l27 lab=nnbm_1}
C {lab_pin.sym} 620 640 0 1 {name=l28 lab=vss}
C {nfet.sym} 900 640 0 0 {name=Nnbmb model=nmos_lvt nfin=8 l=20n}
C {lab_pin.sym} 920 610 0 1 {name=l29 lab=nnbm_1}
C {lab_pin.sym} 880 640 0 0 {name=l30 lab=nbias}
C {lab_pin.sym} 920 670 0 1 {name=l31 lab=vss}
C {lab_pin.sym} 920 640 0 1 {name=l32 lab=vss}
T {input pair, slvt in weak inversion at 20 nm, so the tail keeps its headroom at vctrl 0.20 V} -20 790 0 0 0.2 0.2 {}
C {nfet.sym} 0 880 0 0 {name=Nna1 model=nmos_slvt nfin=24 l=20n}
C {lab_pin.sym} 20 850 0 1 {name=l33 lab=o1a}
C {lab_pin.sym} -20 880 0 0 {name=l34 lab=a1}
C {lab_pin.sym} 20 910 0 1 {name=l35 lab=t1}
C {lab_pin.sym} 20 880 0 1 {name=l36 lab=vss}
C {nfet.sym} 300 880 0 0 {name=Nnb1 model=nmos_slvt nfin=24 l=20n}
C {lab_pin.sym} 320 850 0 1 {name=l37 lab=o1}
C {lab_pin.sym} 280 880 0 0 {name=l38 lab=vctrl}
C {lab_pin.sym} 320 910 0 1 {name=l39 lab=t1}
C {lab_pin.sym} 320 880 0 1 {name=l40 lab=vss}
T {tail, 10 uA, down to 7 uA at the window bottom and 5 uA at ss cold, where little drain voltage is left} -20 990 0 0 0.2 0.2 {}
C {nfet.sym} 0 1080 0 0 {name=Nnt1a model=nmos_lvt nfin=8 l=20n}
C {lab_pin.sym} 20 1050 0 1 {name=l41 lab=t1}
C {lab_pin.sym} -20 1080 0 0 {name=l42 lab=nbias}
C {lab_pin.sym} 20 1110 0 1 {name=l43 lab=nnt1_1}
C {lab_pin.sym} 20 1080 0 1 {name=l44 lab=vss}
C {nfet.sym} 300 1080 0 0 {name=Nnt1b model=nmos_lvt nfin=8 l=20n}
C {lab_pin.sym} 320 1050 0 1 {name=l45 lab=nnt1_1}
C {lab_pin.sym} 280 1080 0 0 {name=l46 lab=nbias}
C {lab_pin.sym} 320 1110 0 1 {name=l47 lab=vss}
C {lab_pin.sym} 320 1080 0 1 {name=l48 lab=vss}
T {mirror load, slvt, so the diode side stays saturated with a1 up to vdd and the amplifier cannot latch} -20 1190 0 0 0.2 0.2 {}
C {pfet.sym} 0 1280 0 0 {name=Npl1a model=pmos_slvt nfin=8 l=20n}
C {lab_pin.sym} 20 1310 0 1 {name=l49 lab=o1a}
C {lab_pin.sym} -20 1280 0 0 {name=l50 lab=o1a}
C {lab_pin.sym} 20 1250 0 1 {name=l51 lab=npl1_1}
C {lab_pin.sym} 20 1280 0 1 {name=l52 lab=vdd}
C {pfet.sym} 300 1280 0 0 {name=Npl1b model=pmos_slvt nfin=8 l=20n}
C {lab_pin.sym} 320 1310 0 1 {name=l53 lab=npl1_1}
C {lab_pin.sym} 280 1280 0 0 {name=l54 lab=o1a}
C {lab_pin.sym} 320 1250 0 1 {name=l55 lab=vdd}
C {lab_pin.sym} 320 1280 0 1 {name=l56 lab=vdd}
C {pfet.sym} 600 1280 0 0 {name=Npm1a model=pmos_slvt nfin=8 l=20n}
C {lab_pin.sym} 620 1310 0 1 {name=l57 lab=o1}
C {lab_pin.sym} 580 1280 0 0 {name=l58 lab=o1a}
C {lab_pin.sym} 620 1250 0 1 {name=l59 lab=npm1_1}
C {lab_pin.sym} 620 1280 0 1 {name=l60 lab=vdd}
C {pfet.sym} 900 1280 0 0 {name=Npm1b model=pmos_slvt nfin=8 l=20n}
C {lab_pin.sym} 920 1310 0 1 {name=l61 lab=npm1_1}
C {lab_pin.sym} 880 1280 0 0 {name=l62 lab=o1a}
C {lab_pin.sym} 920 1250 0 1 {name=l63 lab=vdd}
C {lab_pin.sym} 920 1280 0 1 {name=l64 lab=vdd}
T {dominant pole of the V-to-I loop} -20 1390 0 0 0.2 0.2 {}
C {cap.sym} 0 1480 0 0 {name=Cc1 value=25f}
C {lab_pin.sym} 0 1450 0 1 {name=l65 lab=o1}
C {lab_pin.sym} 0 1510 0 1 {name=l66 lab=vdd}
T {pass device, slvt and 64 fins, still saturated at the window top, 62 uA at ss to 107 uA at ff} -20 1590 0 0 0.2 0.2 {}
C {pfet.sym} 0 1680 0 0 {name=Npp1a model=pmos_slvt nfin=64 l=20n}
C {lab_pin.sym} 20 1710 0 1 {name=l67 lab=a1}
C {lab_pin.sym} -20 1680 0 0 {name=l68 lab=o1}
C {lab_pin.sym} 20 1650 0 1 {name=l69 lab=npp1_1}
C {lab_pin.sym} 20 1680 0 1 {name=l70 lab=vdd}
C {pfet.sym} 300 1680 0 0 {name=Npp1b model=pmos_slvt nfin=64 l=20n}
C {lab_pin.sym} 320 1710 0 1 {name=l71 lab=npp1_1}
C {lab_pin.sym} 280 1680 0 0 {name=l72 lab=o1}
C {lab_pin.sym} 320 1650 0 1 {name=l73 lab=vdd}
C {lab_pin.sym} 320 1680 0 1 {name=l74 lab=vdd}
T {sets g = 1/R} -20 1790 0 0 0.2 0.2 {}
C {res.sym} 0 1880 0 0 {name=R1 value=6.2k}
C {lab_pin.sym} 0 1850 0 1 {name=l75 lab=a1}
C {lab_pin.sym} 0 1910 0 1 {name=l76 lab=vss}
T {copy of I1 = vctrl/R into vbn} -20 1990 0 0 0.2 0.2 {}
C {pfet.sym} 0 2080 0 0 {name=Npc1a model=pmos_slvt nfin=64 l=20n}
C {lab_pin.sym} 20 2110 0 1 {name=l77 lab=vbn}
C {lab_pin.sym} -20 2080 0 0 {name=l78 lab=o1}
C {lab_pin.sym} 20 2050 0 1 {name=l79 lab=npc1_1}
C {lab_pin.sym} 20 2080 0 1 {name=l80 lab=vdd}
C {pfet.sym} 300 2080 0 0 {name=Npc1b model=pmos_slvt nfin=64 l=20n}
C {lab_pin.sym} 320 2110 0 1 {name=l81 lab=npc1_1}
C {lab_pin.sym} 280 2080 0 0 {name=l82 lab=o1}
C {lab_pin.sym} 320 2050 0 1 {name=l83 lab=vdd}
C {lab_pin.sym} 320 2080 0 1 {name=l84 lab=vdd}
T {copy of I0 = vdd/(20 R) into vbn, long devices as stacks of 20 nm for output resistance} -20 2230 0 0 0.2 0.2 {}
C {nfet.sym} 0 2320 0 0 {name=Nna2a model=nmos_lvt nfin=8 l=20n}
C {lab_pin.sym} 20 2290 0 1 {name=l85 lab=o2a}
C {lab_pin.sym} -20 2320 0 0 {name=l86 lab=a2}
C {lab_pin.sym} 20 2350 0 1 {name=l87 lab=nna2_1}
C {lab_pin.sym} 20 2320 0 1 {name=l88 lab=vss}
C {nfet.sym} 300 2320 0 0 {name=Nna2b model=nmos_lvt nfin=8 l=20n}
C {lab_pin.sym} 320 2290 0 1 {name=l89 lab=nna2_1}
C {lab_pin.sym} 280 2320 0 0 {name=l90 lab=a2}
C {lab_pin.sym} 320 2350 0 1 {name=l91 lab=t2}
C {lab_pin.sym} 320 2320 0 1 {name=l92 lab=vss}
C {nfet.sym} 600 2320 0 0 {name=Nnb2a model=nmos_lvt nfin=8 l=20n}
C {lab_pin.sym} 620 2290 0 1 {name=l93 lab=o2}
C {lab_pin.sym} 580 2320 0 0 {name=l94 lab=rmid}
C {lab_pin.sym} 620 2350 0 1 {name=l95 lab=nnb2_1}
C {lab_pin.sym} 620 2320 0 1 {name=l96 lab=vss}
C {nfet.sym} 900 2320 0 0 {name=Nnb2b model=nmos_lvt nfin=8 l=20n}
C {lab_pin.sym} 920 2290 0 1 {name=l97 lab=nnb2_1}
C {lab_pin.sym} 880 2320 0 0 {name=l98 lab=rmid}
C {lab_pin.sym} 920 2350 0 1 {name=l99 lab=t2}
C {lab_pin.sym} 920 2320 0 1 {name=l100 lab=vss}
C {nfet.sym} 1200 2320 0 0 {name=Nnt2a model=nmos_lvt nfin=4 l=20n}
C {lab_pin.sym} 1220 2290 0 1 {name=l101 lab=t2}
C {lab_pin.sym} 1180 2320 0 0 {name=l102 lab=nbias}
C {lab_pin.sym} 1220 2350 0 1 {name=l103 lab=nnt2_1}
C {lab_pin.sym} 1220 2320 0 1 {name=l104 lab=vss}
C {nfet.sym} 1500 2320 0 0 {name=Nnt2b model=nmos_lvt nfin=4 l=20n}
C {lab_pin.sym} 1520 2290 0 1 {name=l105 lab=nnt2_1}
C {lab_pin.sym} 1480 2320 0 0 {name=l106 lab=nbias}
C {lab_pin.sym} 1520 2350 0 1 {name=l107 lab=vss}
C {lab_pin.sym} 1520 2320 0 1 {name=l108 lab=vss}
C {pfet.sym} 0 2520 0 0 {name=Npl2a model=pmos_lvt nfin=4 l=20n}
C {lab_pin.sym} 20 2550 0 1 {name=l109 lab=o2a}
C {lab_pin.sym} -20 2520 0 0 {name=l110 lab=o2a}
C {lab_pin.sym} 20 2490 0 1 {name=l111 lab=npl2_1}
C {lab_pin.sym} 20 2520 0 1 {name=l112 lab=vdd}
C {pfet.sym} 300 2520 0 0 {name=Npl2b model=pmos_lvt nfin=4 l=20n}
C {lab_pin.sym} 320 2550 0 1 {name=l113 lab=npl2_1}
C {lab_pin.sym} 280 2520 0 0 {name=l114 lab=o2a}
C {lab_pin.sym} 320 2490 0 1 {name=l115 lab=vdd}
C {lab_pin.sym} 320 2520 0 1 {name=l116 lab=vdd}
C {pfet.sym} 600 2520 0 0 {name=Npm2a model=pmos_lvt nfin=4 l=20n}
C {lab_pin.sym} 620 2550 0 1 {name=l117 lab=o2}
C {lab_pin.sym} 580 2520 0 0 {name=l118 lab=o2a}
C {lab_pin.sym} 620 2490 0 1 {name=l119 lab=npm2_1}
C {lab_pin.sym} 620 2520 0 1 {name=l120 lab=vdd}
C {pfet.sym} 900 2520 0 0 {name=Npm2b model=pmos_lvt nfin=4 l=20n}
C {lab_pin.sym} 920 2550 0 1 {name=l121 lab=npm2_1}
C {lab_pin.sym} 880 2520 0 0 {name=l122 lab=o2a}
C {lab_pin.sym} 920 2490 0 1 {name=l123 lab=vdd}
C {lab_pin.sym} 920 2520 0 1 {name=l124 lab=vdd}
C {cap.sym} 1200 2520 0 0 {name=Cc2 value=100f}
C {lab_pin.sym} 1200 2490 0 1 {name=l125 lab=o2}
C {lab_pin.sym} 1200 2550 0 1 {name=l126 lab=vdd}
C {res.sym} 1500 2520 0 0 {name=R2 value=62k}
C {lab_pin.sym} 1500 2490 0 1 {name=l127 lab=a2}
C {lab_pin.sym} 1500 2550 0 1 {name=l128 lab=vss}
C {pfet.sym} 0 2720 0 0 {name=Npp2a model=pmos_lvt nfin=8 l=20n}
C {lab_pin.sym} 20 2750 0 1 {name=l129 lab=a2}
C {lab_pin.sym} -20 2720 0 0 {name=l130 lab=o2}
C {lab_pin.sym} 20 2690 0 1 {name=l131 lab=npp2_1}
C {lab_pin.sym} 20 2720 0 1 {name=l132 lab=vdd}
C {pfet.sym} 300 2720 0 0 {name=Npp2b model=pmos_lvt nfin=8 l=20n}
C {lab_pin.sym} 320 2750 0 1 {name=l133 lab=npp2_1}
C {lab_pin.sym} 280 2720 0 0 {name=l134 lab=o2}
C {lab_pin.sym} 320 2690 0 1 {name=l135 lab=npp2_2}
C {lab_pin.sym} 320 2720 0 1 {name=l136 lab=vdd}
C {pfet.sym} 600 2720 0 0 {name=Npp2c model=pmos_lvt nfin=8 l=20n}
C {lab_pin.sym} 620 2750 0 1 {name=l137 lab=npp2_2}
C {lab_pin.sym} 580 2720 0 0 {name=l138 lab=o2}
C {lab_pin.sym} 620 2690 0 1 {name=l139 lab=npp2_3}
C {lab_pin.sym} 620 2720 0 1 {name=l140 lab=vdd}
C {pfet.sym} 900 2720 0 0 {name=Npp2d model=pmos_lvt nfin=8 l=20n}
C {lab_pin.sym} 920 2750 0 1 {name=l141 lab=npp2_3}
C {lab_pin.sym} 880 2720 0 0 {name=l142 lab=o2}
C {lab_pin.sym} 920 2690 0 1 {name=l143 lab=vdd}
C {lab_pin.sym} 920 2720 0 1 {name=l144 lab=vdd}
C {pfet.sym} 0 2920 0 0 {name=Npc2a model=pmos_lvt nfin=8 l=20n}
C {lab_pin.sym} 20 2950 0 1 {name=l145 lab=vbn}
C {lab_pin.sym} -20 2920 0 0 {name=l146 lab=o2}
C {lab_pin.sym} 20 2890 0 1 {name=l147 lab=npc2_1}
C {lab_pin.sym} 20 2920 0 1 {name=l148 lab=vdd}
C {pfet.sym} 300 2920 0 0 {name=Npc2b model=pmos_lvt nfin=8 l=20n}
C {lab_pin.sym} 320 2950 0 1 {name=l149 lab=npc2_1}
C {lab_pin.sym} 280 2920 0 0 {name=l150 lab=o2}
C {lab_pin.sym} 320 2890 0 1 {name=l151 lab=npc2_2}
C {lab_pin.sym} 320 2920 0 1 {name=l152 lab=vdd}
C {pfet.sym} 600 2920 0 0 {name=Npc2c model=pmos_lvt nfin=8 l=20n}
C {lab_pin.sym} 620 2950 0 1 {name=l153 lab=npc2_2}
C {lab_pin.sym} 580 2920 0 0 {name=l154 lab=o2}
C {lab_pin.sym} 620 2890 0 1 {name=l155 lab=npc2_3}
C {lab_pin.sym} 620 2920 0 1 {name=l156 lab=vdd}
C {pfet.sym} 900 2920 0 0 {name=Npc2d model=pmos_lvt nfin=8 l=20n}
C {lab_pin.sym} 920 2950 0 1 {name=l157 lab=npc2_3}
C {lab_pin.sym} 880 2920 0 0 {name=l158 lab=o2}
C {lab_pin.sym} 920 2890 0 1 {name=l159 lab=vdd}
C {lab_pin.sym} 920 2920 0 1 {name=l160 lab=vdd}
T {vbn diode, a replica of one line half with its inverter switch and two 20 nm starve devices} -20 3070 0 0 0.2 0.2 {}
C {nfet.sym} 0 3160 0 0 {name=Nnsw model=nmos_lvt nfin=6 l=20n}
C {lab_pin.sym} 20 3130 0 1 {name=l161 lab=vbn}
C {lab_pin.sym} -20 3160 0 0 {name=l162 lab=vdd}
C {lab_pin.sym} 20 3190 0 1 {name=l163 lab=nm}
C {lab_pin.sym} 20 3160 0 1 {name=l164 lab=vss}
C {nfet.sym} 300 3160 0 0 {name=Nnma model=nmos_lvt nfin=32 l=20n}
C {lab_pin.sym} 320 3130 0 1 {name=l165 lab=nm}
C {lab_pin.sym} 280 3160 0 0 {name=l166 lab=vbn}
C {lab_pin.sym} 320 3190 0 1 {name=l167 lab=nnm_1}
C {lab_pin.sym} 320 3160 0 1 {name=l168 lab=vss}
C {nfet.sym} 600 3160 0 0 {name=Nnmb model=nmos_lvt nfin=32 l=20n}
C {lab_pin.sym} 620 3130 0 1 {name=l169 lab=nnm_1}
C {lab_pin.sym} 580 3160 0 0 {name=l170 lab=vbn}
C {lab_pin.sym} 620 3190 0 1 {name=l171 lab=vss}
C {lab_pin.sym} 620 3160 0 1 {name=l172 lab=vss}
T {NMOS copy of the line current into xp} -20 3270 0 0 0.2 0.2 {}
C {nfet.sym} 0 3360 0 0 {name=Nnsw2 model=nmos_lvt nfin=6 l=20n}
C {lab_pin.sym} 20 3330 0 1 {name=l173 lab=xp}
C {lab_pin.sym} -20 3360 0 0 {name=l174 lab=vdd}
C {lab_pin.sym} 20 3390 0 1 {name=l175 lab=nc}
C {lab_pin.sym} 20 3360 0 1 {name=l176 lab=vss}
C {nfet.sym} 300 3360 0 0 {name=Nnca model=nmos_lvt nfin=32 l=20n}
C {lab_pin.sym} 320 3330 0 1 {name=l177 lab=nc}
C {lab_pin.sym} 280 3360 0 0 {name=l178 lab=vbn}
C {lab_pin.sym} 320 3390 0 1 {name=l179 lab=nnc_1}
C {lab_pin.sym} 320 3360 0 1 {name=l180 lab=vss}
C {nfet.sym} 600 3360 0 0 {name=Nncb model=nmos_lvt nfin=32 l=20n}
C {lab_pin.sym} 620 3330 0 1 {name=l181 lab=nnc_1}
C {lab_pin.sym} 580 3360 0 0 {name=l182 lab=vbn}
C {lab_pin.sym} 620 3390 0 1 {name=l183 lab=vss}
C {lab_pin.sym} 620 3360 0 1 {name=l184 lab=vss}
T {PMOS replica from vdd into xp, 7/8 of a line half, so the line PMOS runs 14% stronger at the same vbp and a band 3 pulse at ss keeps its width} -20 3470 0 0 0.2 0.2 {}
C {pfet.sym} 0 3560 0 0 {name=Npsw model=pmos_lvt nfin=12 l=20n}
C {lab_pin.sym} 20 3590 0 1 {name=l185 lab=xp}
C {lab_pin.sym} -20 3560 0 0 {name=l186 lab=vss}
C {lab_pin.sym} 20 3530 0 1 {name=l187 lab=pm}
C {lab_pin.sym} 20 3560 0 1 {name=l188 lab=vdd}
C {pfet.sym} 300 3560 0 0 {name=Npma model=pmos_lvt nfin=56 l=20n}
C {lab_pin.sym} 320 3590 0 1 {name=l189 lab=pm}
C {lab_pin.sym} 280 3560 0 0 {name=l190 lab=vbp}
C {lab_pin.sym} 320 3530 0 1 {name=l191 lab=npm_1}
C {lab_pin.sym} 320 3560 0 1 {name=l192 lab=vdd}
C {pfet.sym} 600 3560 0 0 {name=Npmb model=pmos_lvt nfin=56 l=20n}
C {lab_pin.sym} 620 3590 0 1 {name=l193 lab=npm_1}
C {lab_pin.sym} 580 3560 0 0 {name=l194 lab=vbp}
C {lab_pin.sym} 620 3530 0 1 {name=l195 lab=vdd}
C {lab_pin.sym} 620 3560 0 1 {name=l196 lab=vdd}
T {pump ratio units, each an eighth of the line current} -20 3710 0 0 0.2 0.2 {}
C {pfet.sym} 0 3800 0 0 {name=Npkasw model=pmos_lvt nfin=1 l=20n}
C {lab_pin.sym} 20 3830 0 1 {name=l197 lab=icp}
C {lab_pin.sym} -20 3800 0 0 {name=l198 lab=vss}
C {lab_pin.sym} 20 3770 0 1 {name=l199 lab=ka}
C {lab_pin.sym} 20 3800 0 1 {name=l200 lab=vdd}
C {pfet.sym} 300 3800 0 0 {name=Npkaa model=pmos_lvt nfin=8 l=20n}
C {lab_pin.sym} 320 3830 0 1 {name=l201 lab=ka}
C {lab_pin.sym} 280 3800 0 0 {name=l202 lab=vbp}
C {lab_pin.sym} 320 3770 0 1 {name=l203 lab=npka_1}
C {lab_pin.sym} 320 3800 0 1 {name=l204 lab=vdd}
C {pfet.sym} 600 3800 0 0 {name=Npkab model=pmos_lvt nfin=8 l=20n}
C {lab_pin.sym} 620 3830 0 1 {name=l205 lab=npka_1}
C {lab_pin.sym} 580 3800 0 0 {name=l206 lab=vbp}
C {lab_pin.sym} 620 3770 0 1 {name=l207 lab=vdd}
C {lab_pin.sym} 620 3800 0 1 {name=l208 lab=vdd}
T {always-on unit} 900 3790 0 0 0.2 0.2 {}
C {pfet.sym} 0 4000 0 0 {name=Npkbsw model=pmos_lvt nfin=1 l=20n}
C {lab_pin.sym} 20 4030 0 1 {name=l209 lab=icp}
C {lab_pin.sym} -20 4000 0 0 {name=l210 lab=vss}
C {lab_pin.sym} 20 3970 0 1 {name=l211 lab=kb}
C {lab_pin.sym} 20 4000 0 1 {name=l212 lab=vdd}
C {pfet.sym} 300 4000 0 0 {name=Npkba model=pmos_lvt nfin=8 l=20n}
C {lab_pin.sym} 320 4030 0 1 {name=l213 lab=kb}
C {lab_pin.sym} 280 4000 0 0 {name=l214 lab=vbp}
C {lab_pin.sym} 320 3970 0 1 {name=l215 lab=npkb_1}
C {lab_pin.sym} 320 4000 0 1 {name=l216 lab=vdd}
C {pfet.sym} 600 4000 0 0 {name=Npkbb model=pmos_lvt nfin=8 l=20n}
C {lab_pin.sym} 620 4030 0 1 {name=l217 lab=npkb_1}
C {lab_pin.sym} 580 4000 0 0 {name=l218 lab=vbp}
C {lab_pin.sym} 620 3970 0 1 {name=l219 lab=vdd}
C {lab_pin.sym} 620 4000 0 1 {name=l220 lab=vdd}
T {always-on unit} 900 3990 0 0 0.2 0.2 {}
C {pfet.sym} 0 4200 0 0 {name=Npkcsw model=pmos_lvt nfin=1 l=20n}
C {lab_pin.sym} 20 4230 0 1 {name=l221 lab=icp}
C {lab_pin.sym} -20 4200 0 0 {name=l222 lab=band_t2}
C {lab_pin.sym} 20 4170 0 1 {name=l223 lab=kc}
C {lab_pin.sym} 20 4200 0 1 {name=l224 lab=vdd}
C {pfet.sym} 300 4200 0 0 {name=Npkca model=pmos_lvt nfin=10 l=20n}
C {lab_pin.sym} 320 4230 0 1 {name=l225 lab=kc}
C {lab_pin.sym} 280 4200 0 0 {name=l226 lab=vbp}
C {lab_pin.sym} 320 4170 0 1 {name=l227 lab=npkc_1}
C {lab_pin.sym} 320 4200 0 1 {name=l228 lab=vdd}
C {pfet.sym} 600 4200 0 0 {name=Npkcb model=pmos_lvt nfin=10 l=20n}
C {lab_pin.sym} 620 4230 0 1 {name=l229 lab=npkc_1}
C {lab_pin.sym} 580 4200 0 0 {name=l230 lab=vbp}
C {lab_pin.sym} 620 4170 0 1 {name=l231 lab=vdd}
C {lab_pin.sym} 620 4200 0 1 {name=l232 lab=vdd}
T {unit on in bands 0 to 2: 10 fins, 5/4 of a unit, so band 2 keeps its bandwidth 20% over 40 MHz at ss at 2.4 GHz} 900 4190 0 0 0.2 0.2 {}
C {pfet.sym} 0 4400 0 0 {name=Npkdsw model=pmos_lvt nfin=1 l=20n}
C {lab_pin.sym} 20 4430 0 1 {name=l233 lab=icp}
C {lab_pin.sym} -20 4400 0 0 {name=l234 lab=band_t1}
C {lab_pin.sym} 20 4370 0 1 {name=l235 lab=kd}
C {lab_pin.sym} 20 4400 0 1 {name=l236 lab=vdd}
C {pfet.sym} 300 4400 0 0 {name=Npkda model=pmos_lvt nfin=8 l=20n}
C {lab_pin.sym} 320 4430 0 1 {name=l237 lab=kd}
C {lab_pin.sym} 280 4400 0 0 {name=l238 lab=vbp}
C {lab_pin.sym} 320 4370 0 1 {name=l239 lab=npkd_1}
C {lab_pin.sym} 320 4400 0 1 {name=l240 lab=vdd}
C {pfet.sym} 600 4400 0 0 {name=Npkdb model=pmos_lvt nfin=8 l=20n}
C {lab_pin.sym} 620 4430 0 1 {name=l241 lab=npkd_1}
C {lab_pin.sym} 580 4400 0 0 {name=l242 lab=vbp}
C {lab_pin.sym} 620 4370 0 1 {name=l243 lab=vdd}
C {lab_pin.sym} 620 4400 0 1 {name=l244 lab=vdd}
T {unit on in bands 0 and 1} 900 4390 0 0 0.2 0.2 {}
C {pfet.sym} 0 4600 0 0 {name=Npkesw model=pmos_lvt nfin=1 l=20n}
C {lab_pin.sym} 20 4630 0 1 {name=l245 lab=icp}
C {lab_pin.sym} -20 4600 0 0 {name=l246 lab=band_t0}
C {lab_pin.sym} 20 4570 0 1 {name=l247 lab=ke}
C {lab_pin.sym} 20 4600 0 1 {name=l248 lab=vdd}
C {pfet.sym} 300 4600 0 0 {name=Npkea model=pmos_lvt nfin=8 l=20n}
C {lab_pin.sym} 320 4630 0 1 {name=l249 lab=ke}
C {lab_pin.sym} 280 4600 0 0 {name=l250 lab=vbp}
C {lab_pin.sym} 320 4570 0 1 {name=l251 lab=npke_1}
C {lab_pin.sym} 320 4600 0 1 {name=l252 lab=vdd}
C {pfet.sym} 600 4600 0 0 {name=Npkeb model=pmos_lvt nfin=8 l=20n}
C {lab_pin.sym} 620 4630 0 1 {name=l253 lab=npke_1}
C {lab_pin.sym} 580 4600 0 0 {name=l254 lab=vbp}
C {lab_pin.sym} 620 4570 0 1 {name=l255 lab=vdd}
C {lab_pin.sym} 620 4600 0 1 {name=l256 lab=vdd}
T {unit on in band 0} 900 4590 0 0 0.2 0.2 {}
T {vbp amplifier pair with xp on the diode side, so a saturated amplifier always pulls vbp back towards the set point and cannot latch at power-up} -20 4750 0 0 0.2 0.2 {}
C {nfet.sym} 0 4840 0 0 {name=Nna3a model=nmos_slvt nfin=8 l=20n}
C {lab_pin.sym} 20 4810 0 1 {name=l257 lab=o3a}
C {lab_pin.sym} -20 4840 0 0 {name=l258 lab=xp}
C {lab_pin.sym} 20 4870 0 1 {name=l259 lab=nna3_1}
C {lab_pin.sym} 20 4840 0 1 {name=l260 lab=vss}
C {nfet.sym} 300 4840 0 0 {name=Nna3b model=nmos_slvt nfin=8 l=20n}
C {lab_pin.sym} 320 4810 0 1 {name=l261 lab=nna3_1}
C {lab_pin.sym} 280 4840 0 0 {name=l262 lab=xp}
C {lab_pin.sym} 320 4870 0 1 {name=l263 lab=t3}
C {lab_pin.sym} 320 4840 0 1 {name=l264 lab=vss}
C {nfet.sym} 600 4840 0 0 {name=Nnb3a model=nmos_slvt nfin=8 l=20n}
C {lab_pin.sym} 620 4810 0 1 {name=l265 lab=vg}
C {lab_pin.sym} 580 4840 0 0 {name=l266 lab=rref}
C {lab_pin.sym} 620 4870 0 1 {name=l267 lab=nnb3_1}
C {lab_pin.sym} 620 4840 0 1 {name=l268 lab=vss}
C {nfet.sym} 900 4840 0 0 {name=Nnb3b model=nmos_slvt nfin=8 l=20n}
C {lab_pin.sym} 920 4810 0 1 {name=l269 lab=nnb3_1}
C {lab_pin.sym} 880 4840 0 0 {name=l270 lab=rref}
C {lab_pin.sym} 920 4870 0 1 {name=l271 lab=t3}
C {lab_pin.sym} 920 4840 0 1 {name=l272 lab=vss}
T {tail, 10 uA} -20 4950 0 0 0.2 0.2 {}
C {nfet.sym} 0 5040 0 0 {name=Nnt3a model=nmos_lvt nfin=8 l=20n}
C {lab_pin.sym} 20 5010 0 1 {name=l273 lab=t3}
C {lab_pin.sym} -20 5040 0 0 {name=l274 lab=nbias}
C {lab_pin.sym} 20 5070 0 1 {name=l275 lab=nnt3_1}
C {lab_pin.sym} 20 5040 0 1 {name=l276 lab=vss}
C {nfet.sym} 300 5040 0 0 {name=Nnt3b model=nmos_lvt nfin=8 l=20n}
C {lab_pin.sym} 320 5010 0 1 {name=l277 lab=nnt3_1}
C {lab_pin.sym} 280 5040 0 0 {name=l278 lab=nbias}
C {lab_pin.sym} 320 5070 0 1 {name=l279 lab=vss}
C {lab_pin.sym} 320 5040 0 1 {name=l280 lab=vss}
T {mirror load} -20 5150 0 0 0.2 0.2 {}
C {pfet.sym} 0 5240 0 0 {name=Npl3a model=pmos_lvt nfin=8 l=20n}
C {lab_pin.sym} 20 5270 0 1 {name=l281 lab=o3a}
C {lab_pin.sym} -20 5240 0 0 {name=l282 lab=o3a}
C {lab_pin.sym} 20 5210 0 1 {name=l283 lab=npl3_1}
C {lab_pin.sym} 20 5240 0 1 {name=l284 lab=vdd}
C {pfet.sym} 300 5240 0 0 {name=Npl3b model=pmos_lvt nfin=8 l=20n}
C {lab_pin.sym} 320 5270 0 1 {name=l285 lab=npl3_1}
C {lab_pin.sym} 280 5240 0 0 {name=l286 lab=o3a}
C {lab_pin.sym} 320 5210 0 1 {name=l287 lab=vdd}
C {lab_pin.sym} 320 5240 0 1 {name=l288 lab=vdd}
C {pfet.sym} 600 5240 0 0 {name=Npm3a model=pmos_lvt nfin=8 l=20n}
C {lab_pin.sym} 620 5270 0 1 {name=l289 lab=vg}
C {lab_pin.sym} 580 5240 0 0 {name=l290 lab=o3a}
C {lab_pin.sym} 620 5210 0 1 {name=l291 lab=npm3_1}
C {lab_pin.sym} 620 5240 0 1 {name=l292 lab=vdd}
C {pfet.sym} 900 5240 0 0 {name=Npm3b model=pmos_lvt nfin=8 l=20n}
C {lab_pin.sym} 920 5270 0 1 {name=l293 lab=npm3_1}
C {lab_pin.sym} 880 5240 0 0 {name=l294 lab=o3a}
C {lab_pin.sym} 920 5210 0 1 {name=l295 lab=vdd}
C {lab_pin.sym} 920 5240 0 1 {name=l296 lab=vdd}
T {dominant pole on vg, a 300-fin NMOS in inversion, 15 fF at ss to 24 fF at ff. It follows the transistor corner rather than the passives, so the unity gain spreads less and stays above 480 MHz} -20 5350 0 0 0.2 0.2 {}
T {zero resistor, a 2-fin PMOS in triode, 2.9 kohm at ff to 8 kohm at ss, which keeps the zero near the unity gain at every corner} -20 5370 0 0 0.2 0.2 {}
C {pfet.sym} 0 5440 0 0 {name=Nrzc model=pmos_lvt nfin=2 l=20n}
C {lab_pin.sym} 20 5470 0 1 {name=l297 lab=vg}
C {lab_pin.sym} -20 5440 0 0 {name=l372 lab=vss}
C {lab_pin.sym} 20 5410 0 1 {name=l298 lab=vz}
C {lab_pin.sym} 20 5440 0 1 {name=l373 lab=vdd}
C {nfet.sym} 300 5440 0 0 {name=Nccg model=nmos_lvt nfin=300 l=20n}
C {lab_pin.sym} 320 5410 0 1 {name=l299 lab=vss}
C {lab_pin.sym} 280 5440 0 0 {name=l374 lab=vz}
C {lab_pin.sym} 320 5470 0 1 {name=l300 lab=vss}
C {lab_pin.sym} 320 5440 0 1 {name=l375 lab=vss}
T {turns the replica current error into the amplifier input, 25 kohm for at least 32 dB of DC loop gain at ss} -20 5550 0 0 0.2 0.2 {}
C {res.sym} 0 5640 0 0 {name=Rx value=25k}
C {lab_pin.sym} 0 5610 0 1 {name=l301 lab=xp}
C {lab_pin.sym} 0 5670 0 1 {name=l302 lab=rref}
T {AC load on xp, 4 kohm above 40 MHz. Near the unity gain a resistor then sets the xp gain rather than the stacks' output resistance, and Rx still sets the DC gain} 300 5550 0 0 0.2 0.2 {}
C {res.sym} 300 5640 0 0 {name=Rhf value=4k}
C {lab_pin.sym} 300 5610 0 1 {name=l376 lab=xp}
C {lab_pin.sym} 300 5670 0 1 {name=l377 lab=xhf}
C {cap.sym} 600 5640 0 0 {name=Chf value=1p}
C {lab_pin.sym} 600 5610 0 1 {name=l378 lab=xhf}
C {lab_pin.sym} 600 5670 0 1 {name=l379 lab=vss}
T {slvt follower, 192 fins in weak inversion, for a small Vgs that leaves the amplifier headroom at the window bottom} -20 5790 0 0 0.2 0.2 {}
C {nfet.sym} 0 5880 0 0 {name=Nfol model=nmos_slvt nfin=192 l=20n}
C {lab_pin.sym} 20 5850 0 1 {name=l303 lab=vdd}
C {lab_pin.sym} -20 5880 0 0 {name=l304 lab=vg}
C {lab_pin.sym} 20 5910 0 1 {name=l305 lab=vbp}
C {lab_pin.sym} 20 5880 0 1 {name=l306 lab=vss}
T {follower bias, 62 uA, for a vbp pole of 1.5 GHz or more. More current would raise vg and leave amp 3's load under 110 mV at ss} -20 5990 0 0 0.2 0.2 {}
C {nfet.sym} 0 6080 0 0 {name=Nsfba model=nmos_lvt nfin=48 l=20n}
C {lab_pin.sym} 20 6050 0 1 {name=l307 lab=vbp}
C {lab_pin.sym} -20 6080 0 0 {name=l308 lab=nbias}
C {lab_pin.sym} 20 6110 0 1 {name=l309 lab=nsfb_1}
C {lab_pin.sym} 20 6080 0 1 {name=l310 lab=vss}
C {nfet.sym} 300 6080 0 0 {name=Nsfbb model=nmos_lvt nfin=48 l=20n}
C {lab_pin.sym} 320 6050 0 1 {name=l311 lab=nsfb_1}
C {lab_pin.sym} 280 6080 0 0 {name=l312 lab=nbias}
C {lab_pin.sym} 320 6110 0 1 {name=l313 lab=vss}
C {lab_pin.sym} 320 6080 0 1 {name=l314 lab=vss}
T {local wire load, 0.15 fF a net} -20 6230 0 0 0.2 0.2 {}
C {wire.sym} 0 6320 0 0 {name=Cw_rmid value=0.15f}
C {lab_pin.sym} 0 6320 0 0 {name=l315 lab=rmid}
C {wire.sym} 260 6320 0 0 {name=Cw_rref value=0.15f}
C {lab_pin.sym} 260 6320 0 0 {name=l316 lab=rref}
C {wire.sym} 520 6320 0 0 {name=Cw_nbias value=0.15f}
C {lab_pin.sym} 520 6320 0 0 {name=l317 lab=nbias}
C {wire.sym} 780 6320 0 0 {name=Cw_o1a value=0.15f}
C {lab_pin.sym} 780 6320 0 0 {name=l318 lab=o1a}
C {wire.sym} 1040 6320 0 0 {name=Cw_o1 value=0.15f}
C {lab_pin.sym} 1040 6320 0 0 {name=l319 lab=o1}
C {wire.sym} 1300 6320 0 0 {name=Cw_t1 value=0.15f}
C {lab_pin.sym} 1300 6320 0 0 {name=l320 lab=t1}
C {wire.sym} 1560 6320 0 0 {name=Cw_a1 value=0.15f}
C {lab_pin.sym} 1560 6320 0 0 {name=l321 lab=a1}
C {wire.sym} 1820 6320 0 0 {name=Cw_o2a value=0.15f}
C {lab_pin.sym} 1820 6320 0 0 {name=l322 lab=o2a}
C {wire.sym} 0 6420 0 0 {name=Cw_o2 value=0.15f}
C {lab_pin.sym} 0 6420 0 0 {name=l323 lab=o2}
C {wire.sym} 260 6420 0 0 {name=Cw_t2 value=0.15f}
C {lab_pin.sym} 260 6420 0 0 {name=l324 lab=t2}
C {wire.sym} 520 6420 0 0 {name=Cw_a2 value=0.15f}
C {lab_pin.sym} 520 6420 0 0 {name=l325 lab=a2}
C {wire.sym} 780 6420 0 0 {name=Cw_xp value=0.15f}
C {lab_pin.sym} 780 6420 0 0 {name=l326 lab=xp}
C {wire.sym} 1040 6420 0 0 {name=Cw_o3a value=0.15f}
C {lab_pin.sym} 1040 6420 0 0 {name=l327 lab=o3a}
C {wire.sym} 1300 6420 0 0 {name=Cw_t3 value=0.15f}
C {lab_pin.sym} 1300 6420 0 0 {name=l328 lab=t3}
C {wire.sym} 1560 6420 0 0 {name=Cw_vg value=0.15f}
C {lab_pin.sym} 1560 6420 0 0 {name=l329 lab=vg}
C {wire.sym} 1820 6420 0 0 {name=Cw_npib_1 value=0.15f}
C {lab_pin.sym} 1820 6420 0 0 {name=l330 lab=npib_1}
C {wire.sym} 0 6520 0 0 {name=Cw_npt0_1 value=0.15f}
C {lab_pin.sym} 0 6520 0 0 {name=l331 lab=npt0_1}
C {wire.sym} 260 6520 0 0 {name=Cw_nnbm_1 value=0.15f}
C {lab_pin.sym} 260 6520 0 0 {name=l332 lab=nnbm_1}
C {wire.sym} 520 6520 0 0 {name=Cw_nnt1_1 value=0.15f}
C {lab_pin.sym} 520 6520 0 0 {name=l333 lab=nnt1_1}
C {wire.sym} 780 6520 0 0 {name=Cw_npl1_1 value=0.15f}
C {lab_pin.sym} 780 6520 0 0 {name=l334 lab=npl1_1}
C {wire.sym} 1040 6520 0 0 {name=Cw_npm1_1 value=0.15f}
C {lab_pin.sym} 1040 6520 0 0 {name=l335 lab=npm1_1}
C {wire.sym} 1300 6520 0 0 {name=Cw_npp1_1 value=0.15f}
C {lab_pin.sym} 1300 6520 0 0 {name=l336 lab=npp1_1}
C {wire.sym} 1560 6520 0 0 {name=Cw_npc1_1 value=0.15f}
C {lab_pin.sym} 1560 6520 0 0 {name=l337 lab=npc1_1}
C {wire.sym} 1820 6520 0 0 {name=Cw_nna2_1 value=0.15f}
C {lab_pin.sym} 1820 6520 0 0 {name=l338 lab=nna2_1}
C {wire.sym} 0 6620 0 0 {name=Cw_nnb2_1 value=0.15f}
C {lab_pin.sym} 0 6620 0 0 {name=l339 lab=nnb2_1}
C {wire.sym} 260 6620 0 0 {name=Cw_nnt2_1 value=0.15f}
C {lab_pin.sym} 260 6620 0 0 {name=l340 lab=nnt2_1}
C {wire.sym} 520 6620 0 0 {name=Cw_npl2_1 value=0.15f}
C {lab_pin.sym} 520 6620 0 0 {name=l341 lab=npl2_1}
C {wire.sym} 780 6620 0 0 {name=Cw_npm2_1 value=0.15f}
C {lab_pin.sym} 780 6620 0 0 {name=l342 lab=npm2_1}
C {wire.sym} 1040 6620 0 0 {name=Cw_npp2_1 value=0.15f}
C {lab_pin.sym} 1040 6620 0 0 {name=l343 lab=npp2_1}
C {wire.sym} 1300 6620 0 0 {name=Cw_npp2_2 value=0.15f}
C {lab_pin.sym} 1300 6620 0 0 {name=l344 lab=npp2_2}
C {wire.sym} 1560 6620 0 0 {name=Cw_npp2_3 value=0.15f}
C {lab_pin.sym} 1560 6620 0 0 {name=l345 lab=npp2_3}
C {wire.sym} 1820 6620 0 0 {name=Cw_npc2_1 value=0.15f}
C {lab_pin.sym} 1820 6620 0 0 {name=l346 lab=npc2_1}
C {wire.sym} 0 6720 0 0 {name=Cw_npc2_2 value=0.15f}
C {lab_pin.sym} 0 6720 0 0 {name=l347 lab=npc2_2}
C {wire.sym} 260 6720 0 0 {name=Cw_npc2_3 value=0.15f}
C {lab_pin.sym} 260 6720 0 0 {name=l348 lab=npc2_3}
C {wire.sym} 520 6720 0 0 {name=Cw_nnm_1 value=0.15f}
C {lab_pin.sym} 520 6720 0 0 {name=l349 lab=nnm_1}
C {wire.sym} 780 6720 0 0 {name=Cw_nm value=0.15f}
C {lab_pin.sym} 780 6720 0 0 {name=l350 lab=nm}
C {wire.sym} 1040 6720 0 0 {name=Cw_nnc_1 value=0.15f}
C {lab_pin.sym} 1040 6720 0 0 {name=l351 lab=nnc_1}
C {wire.sym} 1300 6720 0 0 {name=Cw_nc value=0.15f}
C {lab_pin.sym} 1300 6720 0 0 {name=l352 lab=nc}
C {wire.sym} 1560 6720 0 0 {name=Cw_npm_1 value=0.15f}
C {lab_pin.sym} 1560 6720 0 0 {name=l353 lab=npm_1}
C {wire.sym} 1820 6720 0 0 {name=Cw_pm value=0.15f}
C {lab_pin.sym} 1820 6720 0 0 {name=l354 lab=pm}
C {wire.sym} 0 6820 0 0 {name=Cw_npka_1 value=0.15f}
C {lab_pin.sym} 0 6820 0 0 {name=l355 lab=npka_1}
C {wire.sym} 260 6820 0 0 {name=Cw_ka value=0.15f}
C {lab_pin.sym} 260 6820 0 0 {name=l356 lab=ka}
C {wire.sym} 520 6820 0 0 {name=Cw_npkb_1 value=0.15f}
C {lab_pin.sym} 520 6820 0 0 {name=l357 lab=npkb_1}
C {wire.sym} 780 6820 0 0 {name=Cw_kb value=0.15f}
C {lab_pin.sym} 780 6820 0 0 {name=l358 lab=kb}
C {wire.sym} 1040 6820 0 0 {name=Cw_npkc_1 value=0.15f}
C {lab_pin.sym} 1040 6820 0 0 {name=l359 lab=npkc_1}
C {wire.sym} 1300 6820 0 0 {name=Cw_kc value=0.15f}
C {lab_pin.sym} 1300 6820 0 0 {name=l360 lab=kc}
C {wire.sym} 1560 6820 0 0 {name=Cw_npkd_1 value=0.15f}
C {lab_pin.sym} 1560 6820 0 0 {name=l361 lab=npkd_1}
C {wire.sym} 1820 6820 0 0 {name=Cw_kd value=0.15f}
C {lab_pin.sym} 1820 6820 0 0 {name=l362 lab=kd}
C {wire.sym} 0 6920 0 0 {name=Cw_npke_1 value=0.15f}
C {lab_pin.sym} 0 6920 0 0 {name=l363 lab=npke_1}
C {wire.sym} 260 6920 0 0 {name=Cw_ke value=0.15f}
C {lab_pin.sym} 260 6920 0 0 {name=l364 lab=ke}
C {wire.sym} 520 6920 0 0 {name=Cw_nna3_1 value=0.15f}
C {lab_pin.sym} 520 6920 0 0 {name=l365 lab=nna3_1}
C {wire.sym} 780 6920 0 0 {name=Cw_nnb3_1 value=0.15f}
C {lab_pin.sym} 780 6920 0 0 {name=l366 lab=nnb3_1}
C {wire.sym} 1040 6920 0 0 {name=Cw_nnt3_1 value=0.15f}
C {lab_pin.sym} 1040 6920 0 0 {name=l367 lab=nnt3_1}
C {wire.sym} 1300 6920 0 0 {name=Cw_npl3_1 value=0.15f}
C {lab_pin.sym} 1300 6920 0 0 {name=l368 lab=npl3_1}
C {wire.sym} 1560 6920 0 0 {name=Cw_npm3_1 value=0.15f}
C {lab_pin.sym} 1560 6920 0 0 {name=l369 lab=npm3_1}
C {wire.sym} 1820 6920 0 0 {name=Cw_vz value=0.15f}
C {lab_pin.sym} 1820 6920 0 0 {name=l370 lab=vz}
C {wire.sym} 0 7020 0 0 {name=Cw_nsfb_1 value=0.15f}
C {lab_pin.sym} 0 7020 0 0 {name=l371 lab=nsfb_1}
C {wire.sym} 260 7020 0 0 {name=Cw_xhf value=0.15f}
C {lab_pin.sym} 260 7020 0 0 {name=l380 lab=xhf}
C {ipin.sym} -400 40 0 0 {name=p1 lab=vctrl sim_pinnumber=1}
C {iopin.sym} -400 80 0 0 {name=p2 lab=ibias sim_pinnumber=2}
C {ipin.sym} -400 120 0 0 {name=p3 lab=band_t0 sim_pinnumber=3}
C {ipin.sym} -400 160 0 0 {name=p4 lab=band_t1 sim_pinnumber=4}
C {ipin.sym} -400 200 0 0 {name=p5 lab=band_t2 sim_pinnumber=5}
C {iopin.sym} -400 240 0 0 {name=p6 lab=vbn sim_pinnumber=6}
C {iopin.sym} -400 280 0 0 {name=p7 lab=vbp sim_pinnumber=7}
C {opin.sym} -400 320 0 0 {name=p8 lab=icp sim_pinnumber=8}
C {iopin.sym} -400 360 0 0 {name=p9 lab=vdd sim_pinnumber=9}
C {iopin.sym} -400 400 0 0 {name=p10 lab=vss sim_pinnumber=10}
