v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {Entered from a SPICE netlist by tools/spice_to_sch.py, kept as the schematic from then on} -400 -120 0 0 0.3 0.3 {}
C {res.sym} 0 0 0 0 {name=Rd1 value=250k}
C {lab_pin.sym} 0 -30 0 1 {name=l1 lab=vss}
C {lab_pin.sym} 0 30 0 1 {name=l2 lab=rmid}
T {V0 = vdd/2 for I0} 110 -10 0 0 0.2 0.2 {}
C {res.sym} 520 0 0 0 {name=Rd2 value=250k}
C {lab_pin.sym} 520 -30 0 1 {name=l3 lab=rmid}
C {lab_pin.sym} 520 30 0 1 {name=l4 lab=vdd}
T {V0 = vdd/2 for I0} 630 -10 0 0 0.2 0.2 {}
C {res.sym} 1040 0 0 0 {name=Rd3 value=36k}
C {lab_pin.sym} 1040 -30 0 1 {name=l5 lab=vss}
C {lab_pin.sym} 1040 30 0 1 {name=l6 lab=rref}
T {xp set point 0.6 vdd, low impedance under Rx} 1150 -10 0 0 0.2 0.2 {}
C {res.sym} 1560 0 0 0 {name=Rd4 value=24k}
C {lab_pin.sym} 1560 -30 0 1 {name=l7 lab=rref}
C {lab_pin.sym} 1560 30 0 1 {name=l8 lab=vdd}
T {xp set point 0.6 vdd, low impedance under Rx} 1670 -10 0 0 0.2 0.2 {}
C {pfet.sym} 0 160 0 0 {name=Npib model=pmos_lvt nfin=8 l=40n}
C {lab_pin.sym} 20 190 0 1 {name=l9 lab=ibias}
C {lab_pin.sym} -20 160 0 0 {name=l10 lab=ibias}
C {lab_pin.sym} 20 130 0 1 {name=l11 lab=vdd}
C {lab_pin.sym} 20 160 0 1 {name=l12 lab=vdd}
T {diode for the 10 uA the PHY sinks} 110 150 0 0 0.2 0.2 {}
C {pfet.sym} 520 160 0 0 {name=Npt0 model=pmos_lvt nfin=8 l=40n}
C {lab_pin.sym} 540 190 0 1 {name=l13 lab=nbias}
C {lab_pin.sym} 500 160 0 0 {name=l14 lab=ibias}
C {lab_pin.sym} 540 130 0 1 {name=l15 lab=vdd}
C {lab_pin.sym} 540 160 0 1 {name=l16 lab=vdd}
T {copy into the NMOS tail master} 630 150 0 0 0.2 0.2 {}
C {nfet.sym} 1040 160 0 0 {name=Nnbm model=nmos_lvt nfin=8 l=40n}
C {lab_pin.sym} 1060 130 0 1 {name=l17 lab=nbias}
C {lab_pin.sym} 1020 160 0 0 {name=l18 lab=nbias}
C {lab_pin.sym} 1060 190 0 1 {name=l19 lab=vss}
C {lab_pin.sym} 1060 160 0 1 {name=l20 lab=vss}
T {tail master, 10 uA} 1150 150 0 0 0.2 0.2 {}
C {nfet.sym} 1560 160 0 0 {name=Nna1 model=nmos_lvt nfin=8 l=40n}
C {lab_pin.sym} 1580 130 0 1 {name=l21 lab=o1a}
C {lab_pin.sym} 1540 160 0 0 {name=l22 lab=a1}
C {lab_pin.sym} 1580 190 0 1 {name=l23 lab=t1}
C {lab_pin.sym} 1580 160 0 1 {name=l24 lab=vss}
T {input pair, weak inversion down to 0.2 V common mode} 1670 150 0 0 0.2 0.2 {}
C {nfet.sym} 0 320 0 0 {name=Nnb1 model=nmos_lvt nfin=8 l=40n}
C {lab_pin.sym} 20 290 0 1 {name=l25 lab=o1}
C {lab_pin.sym} -20 320 0 0 {name=l26 lab=vctrl}
C {lab_pin.sym} 20 350 0 1 {name=l27 lab=t1}
C {lab_pin.sym} 20 320 0 1 {name=l28 lab=vss}
T {input pair, weak inversion down to 0.2 V common mode} 110 310 0 0 0.2 0.2 {}
C {nfet.sym} 520 320 0 0 {name=Nnt1 model=nmos_lvt nfin=8 l=40n}
C {lab_pin.sym} 540 290 0 1 {name=l29 lab=t1}
C {lab_pin.sym} 500 320 0 0 {name=l30 lab=nbias}
C {lab_pin.sym} 540 350 0 1 {name=l31 lab=vss}
C {lab_pin.sym} 540 320 0 1 {name=l32 lab=vss}
T {tail, 10 uA for a V-to-I well above the loop bandwidth} 630 310 0 0 0.2 0.2 {}
C {pfet.sym} 1040 320 0 0 {name=Npl1 model=pmos_lvt nfin=4 l=40n}
C {lab_pin.sym} 1060 350 0 1 {name=l33 lab=o1a}
C {lab_pin.sym} 1020 320 0 0 {name=l34 lab=o1a}
C {lab_pin.sym} 1060 290 0 1 {name=l35 lab=vdd}
C {lab_pin.sym} 1060 320 0 1 {name=l36 lab=vdd}
T {mirror load} 1150 310 0 0 0.2 0.2 {}
C {pfet.sym} 1560 320 0 0 {name=Npm1 model=pmos_lvt nfin=4 l=40n}
C {lab_pin.sym} 1580 350 0 1 {name=l37 lab=o1}
C {lab_pin.sym} 1540 320 0 0 {name=l38 lab=o1a}
C {lab_pin.sym} 1580 290 0 1 {name=l39 lab=vdd}
C {lab_pin.sym} 1580 320 0 1 {name=l40 lab=vdd}
T {mirror load} 1670 310 0 0 0.2 0.2 {}
C {cap.sym} 0 480 0 0 {name=Cc1 value=25f}
C {lab_pin.sym} 0 450 0 1 {name=l41 lab=o1}
C {lab_pin.sym} 0 510 0 1 {name=l42 lab=vdd}
C {pfet.sym} 520 480 0 0 {name=Npp1 model=pmos_lvt nfin=32 l=40n}
C {lab_pin.sym} 540 510 0 1 {name=l43 lab=a1}
C {lab_pin.sym} 500 480 0 0 {name=l44 lab=o1}
C {lab_pin.sym} 540 450 0 1 {name=l45 lab=vdd}
C {lab_pin.sym} 540 480 0 1 {name=l46 lab=vdd}
T {pass device, long for mirror accuracy at low Vds} 630 470 0 0 0.2 0.2 {}
C {res.sym} 1040 480 0 0 {name=R1 value=6.2k}
C {lab_pin.sym} 1040 450 0 1 {name=l47 lab=a1}
C {lab_pin.sym} 1040 510 0 1 {name=l48 lab=vss}
C {pfet.sym} 1560 480 0 0 {name=Npc1 model=pmos_lvt nfin=32 l=40n}
C {lab_pin.sym} 1580 510 0 1 {name=l49 lab=vbn}
C {lab_pin.sym} 1540 480 0 0 {name=l50 lab=o1}
C {lab_pin.sym} 1580 450 0 1 {name=l51 lab=vdd}
C {lab_pin.sym} 1580 480 0 1 {name=l52 lab=vdd}
T {copy of I1 = vctrl/R} 1670 470 0 0 0.2 0.2 {}
C {nfet.sym} 0 640 0 0 {name=Nna2 model=nmos_lvt nfin=8 l=40n}
C {lab_pin.sym} 20 610 0 1 {name=l53 lab=o2a}
C {lab_pin.sym} -20 640 0 0 {name=l54 lab=a2}
C {lab_pin.sym} 20 670 0 1 {name=l55 lab=t2}
C {lab_pin.sym} 20 640 0 1 {name=l56 lab=vss}
T {input pair} 110 630 0 0 0.2 0.2 {}
C {nfet.sym} 520 640 0 0 {name=Nnb2 model=nmos_lvt nfin=8 l=40n}
C {lab_pin.sym} 540 610 0 1 {name=l57 lab=o2}
C {lab_pin.sym} 500 640 0 0 {name=l58 lab=rmid}
C {lab_pin.sym} 540 670 0 1 {name=l59 lab=t2}
C {lab_pin.sym} 540 640 0 1 {name=l60 lab=vss}
T {input pair} 630 630 0 0 0.2 0.2 {}
C {nfet.sym} 1040 640 0 0 {name=Nnt2 model=nmos_lvt nfin=4 l=40n}
C {lab_pin.sym} 1060 610 0 1 {name=l61 lab=t2}
C {lab_pin.sym} 1020 640 0 0 {name=l62 lab=nbias}
C {lab_pin.sym} 1060 670 0 1 {name=l63 lab=vss}
C {lab_pin.sym} 1060 640 0 1 {name=l64 lab=vss}
T {tail, 5 uA} 1150 630 0 0 0.2 0.2 {}
C {pfet.sym} 1560 640 0 0 {name=Npl2 model=pmos_lvt nfin=4 l=40n}
C {lab_pin.sym} 1580 670 0 1 {name=l65 lab=o2a}
C {lab_pin.sym} 1540 640 0 0 {name=l66 lab=o2a}
C {lab_pin.sym} 1580 610 0 1 {name=l67 lab=vdd}
C {lab_pin.sym} 1580 640 0 1 {name=l68 lab=vdd}
T {mirror load} 1670 630 0 0 0.2 0.2 {}
C {pfet.sym} 0 800 0 0 {name=Npm2 model=pmos_lvt nfin=4 l=40n}
C {lab_pin.sym} 20 830 0 1 {name=l69 lab=o2}
C {lab_pin.sym} -20 800 0 0 {name=l70 lab=o2a}
C {lab_pin.sym} 20 770 0 1 {name=l71 lab=vdd}
C {lab_pin.sym} 20 800 0 1 {name=l72 lab=vdd}
T {mirror load} 110 790 0 0 0.2 0.2 {}
C {cap.sym} 520 800 0 0 {name=Cc2 value=100f}
C {lab_pin.sym} 520 770 0 1 {name=l73 lab=o2}
C {lab_pin.sym} 520 830 0 1 {name=l74 lab=vdd}
C {pfet.sym} 1040 800 0 0 {name=Npp2 model=pmos_lvt nfin=8 l=80n}
C {lab_pin.sym} 1060 830 0 1 {name=l75 lab=a2}
C {lab_pin.sym} 1020 800 0 0 {name=l76 lab=o2}
C {lab_pin.sym} 1060 770 0 1 {name=l77 lab=vdd}
C {lab_pin.sym} 1060 800 0 1 {name=l78 lab=vdd}
T {pass device} 1150 790 0 0 0.2 0.2 {}
C {res.sym} 1560 800 0 0 {name=R2 value=62k}
C {lab_pin.sym} 1560 770 0 1 {name=l79 lab=a2}
C {lab_pin.sym} 1560 830 0 1 {name=l80 lab=vss}
T {R2 = 10 R1, so I0 = vdd/(20 R)} 1670 790 0 0 0.2 0.2 {}
C {pfet.sym} 0 960 0 0 {name=Npc2 model=pmos_lvt nfin=8 l=80n}
C {lab_pin.sym} 20 990 0 1 {name=l81 lab=vbn}
C {lab_pin.sym} -20 960 0 0 {name=l82 lab=o2}
C {lab_pin.sym} 20 930 0 1 {name=l83 lab=vdd}
C {lab_pin.sym} 20 960 0 1 {name=l84 lab=vdd}
T {copy of I0 = vdd/(20 R)} 110 950 0 0 0.2 0.2 {}
C {nfet.sym} 520 960 0 0 {name=Nnsw model=nmos_lvt nfin=4 l=20n}
C {lab_pin.sym} 540 930 0 1 {name=l85 lab=vbn}
C {lab_pin.sym} 500 960 0 0 {name=l86 lab=vdd}
C {lab_pin.sym} 540 990 0 1 {name=l87 lab=nm2}
C {lab_pin.sym} 540 960 0 1 {name=l88 lab=vss}
T {always-on copy of the inverter switch} 630 950 0 0 0.2 0.2 {}
C {nfet.sym} 1040 960 0 0 {name=Nnm2 model=nmos_lvt nfin=16 l=40n}
C {lab_pin.sym} 1060 930 0 1 {name=l89 lab=nm2}
C {lab_pin.sym} 1020 960 0 0 {name=l90 lab=vbn}
C {lab_pin.sym} 1060 990 0 1 {name=l91 lab=nm1}
C {lab_pin.sym} 1060 960 0 1 {name=l92 lab=vss}
T {starve stack replica} 1150 950 0 0 0.2 0.2 {}
C {nfet.sym} 1560 960 0 0 {name=Nnm1 model=nmos_lvt nfin=16 l=40n}
C {lab_pin.sym} 1580 930 0 1 {name=l93 lab=nm1}
C {lab_pin.sym} 1540 960 0 0 {name=l94 lab=vbn}
C {lab_pin.sym} 1580 990 0 1 {name=l95 lab=vss}
C {lab_pin.sym} 1580 960 0 1 {name=l96 lab=vss}
T {starve stack replica} 1670 950 0 0 0.2 0.2 {}
C {nfet.sym} 0 1120 0 0 {name=Nnsw2 model=nmos_lvt nfin=4 l=20n}
C {lab_pin.sym} 20 1090 0 1 {name=l97 lab=xp}
C {lab_pin.sym} -20 1120 0 0 {name=l98 lab=vdd}
C {lab_pin.sym} 20 1150 0 1 {name=l99 lab=nc2}
C {lab_pin.sym} 20 1120 0 1 {name=l100 lab=vss}
T {always-on switch copy} 110 1110 0 0 0.2 0.2 {}
C {nfet.sym} 520 1120 0 0 {name=Nnc2 model=nmos_lvt nfin=16 l=40n}
C {lab_pin.sym} 540 1090 0 1 {name=l101 lab=nc2}
C {lab_pin.sym} 500 1120 0 0 {name=l102 lab=vbn}
C {lab_pin.sym} 540 1150 0 1 {name=l103 lab=nc1}
C {lab_pin.sym} 540 1120 0 1 {name=l104 lab=vss}
T {starve stack copy} 630 1110 0 0 0.2 0.2 {}
C {nfet.sym} 1040 1120 0 0 {name=Nnc1 model=nmos_lvt nfin=16 l=40n}
C {lab_pin.sym} 1060 1090 0 1 {name=l105 lab=nc1}
C {lab_pin.sym} 1020 1120 0 0 {name=l106 lab=vbn}
C {lab_pin.sym} 1060 1150 0 1 {name=l107 lab=vss}
C {lab_pin.sym} 1060 1120 0 1 {name=l108 lab=vss}
T {starve stack copy} 1150 1110 0 0 0.2 0.2 {}
C {pfet.sym} 1560 1120 0 0 {name=Npsw model=pmos_lvt nfin=6 l=20n}
C {lab_pin.sym} 1580 1150 0 1 {name=l109 lab=xp}
C {lab_pin.sym} 1540 1120 0 0 {name=l110 lab=vss}
C {lab_pin.sym} 1580 1090 0 1 {name=l111 lab=pm2}
C {lab_pin.sym} 1580 1120 0 1 {name=l112 lab=vdd}
T {always-on copy of the PMOS inverter switch} 1670 1110 0 0 0.2 0.2 {}
C {pfet.sym} 0 1280 0 0 {name=Npm2s model=pmos_lvt nfin=32 l=40n}
C {lab_pin.sym} 20 1310 0 1 {name=l113 lab=pm2}
C {lab_pin.sym} -20 1280 0 0 {name=l114 lab=vbp}
C {lab_pin.sym} 20 1250 0 1 {name=l115 lab=pm1}
C {lab_pin.sym} 20 1280 0 1 {name=l116 lab=vdd}
T {PMOS starve stack replica} 110 1270 0 0 0.2 0.2 {}
C {pfet.sym} 520 1280 0 0 {name=Npm1s model=pmos_lvt nfin=32 l=40n}
C {lab_pin.sym} 540 1310 0 1 {name=l117 lab=pm1}
C {lab_pin.sym} 500 1280 0 0 {name=l118 lab=vbp}
C {lab_pin.sym} 540 1250 0 1 {name=l119 lab=vdd}
C {lab_pin.sym} 540 1280 0 1 {name=l120 lab=vdd}
T {PMOS starve stack replica} 630 1270 0 0 0.2 0.2 {}
C {pfet.sym} 1040 1280 0 0 {name=Npka2 model=pmos_lvt nfin=4 l=40n}
C {lab_pin.sym} 1060 1310 0 1 {name=l121 lab=ka2}
C {lab_pin.sym} 1020 1280 0 0 {name=l122 lab=vbp}
C {lab_pin.sym} 1060 1250 0 1 {name=l123 lab=vdd}
C {lab_pin.sym} 1060 1280 0 1 {name=l124 lab=vdd}
T {pump ratio unit, an eighth of the line current} 1150 1270 0 0 0.2 0.2 {}
C {pfet.sym} 1560 1280 0 0 {name=Npka1 model=pmos_lvt nfin=4 l=40n}
C {lab_pin.sym} 1580 1310 0 1 {name=l125 lab=ka1}
C {lab_pin.sym} 1540 1280 0 0 {name=l126 lab=vbp}
C {lab_pin.sym} 1580 1250 0 1 {name=l127 lab=ka2}
C {lab_pin.sym} 1580 1280 0 1 {name=l128 lab=vdd}
T {pump ratio unit, an eighth of the line current} 1670 1270 0 0 0.2 0.2 {}
C {pfet.sym} 0 1440 0 0 {name=Npkasw model=pmos_lvt nfin=1 l=20n}
C {lab_pin.sym} 20 1470 0 1 {name=l129 lab=icp}
C {lab_pin.sym} -20 1440 0 0 {name=l130 lab=vss}
C {lab_pin.sym} 20 1410 0 1 {name=l131 lab=ka1}
C {lab_pin.sym} 20 1440 0 1 {name=l132 lab=vdd}
T {always-on unit switch} 110 1430 0 0 0.2 0.2 {}
C {pfet.sym} 520 1440 0 0 {name=Npkb2 model=pmos_lvt nfin=4 l=40n}
C {lab_pin.sym} 540 1470 0 1 {name=l133 lab=kb2}
C {lab_pin.sym} 500 1440 0 0 {name=l134 lab=vbp}
C {lab_pin.sym} 540 1410 0 1 {name=l135 lab=vdd}
C {lab_pin.sym} 540 1440 0 1 {name=l136 lab=vdd}
T {pump ratio unit, an eighth of the line current} 630 1430 0 0 0.2 0.2 {}
C {pfet.sym} 1040 1440 0 0 {name=Npkb1 model=pmos_lvt nfin=4 l=40n}
C {lab_pin.sym} 1060 1470 0 1 {name=l137 lab=kb1}
C {lab_pin.sym} 1020 1440 0 0 {name=l138 lab=vbp}
C {lab_pin.sym} 1060 1410 0 1 {name=l139 lab=kb2}
C {lab_pin.sym} 1060 1440 0 1 {name=l140 lab=vdd}
T {pump ratio unit, an eighth of the line current} 1150 1430 0 0 0.2 0.2 {}
C {pfet.sym} 1560 1440 0 0 {name=Npkbsw model=pmos_lvt nfin=1 l=20n}
C {lab_pin.sym} 1580 1470 0 1 {name=l141 lab=icp}
C {lab_pin.sym} 1540 1440 0 0 {name=l142 lab=vss}
C {lab_pin.sym} 1580 1410 0 1 {name=l143 lab=kb1}
C {lab_pin.sym} 1580 1440 0 1 {name=l144 lab=vdd}
T {always-on unit switch} 1670 1430 0 0 0.2 0.2 {}
C {pfet.sym} 0 1600 0 0 {name=Npkc2 model=pmos_lvt nfin=4 l=40n}
C {lab_pin.sym} 20 1630 0 1 {name=l145 lab=kc2}
C {lab_pin.sym} -20 1600 0 0 {name=l146 lab=vbp}
C {lab_pin.sym} 20 1570 0 1 {name=l147 lab=vdd}
C {lab_pin.sym} 20 1600 0 1 {name=l148 lab=vdd}
T {unit on in bands 0 to 2} 110 1590 0 0 0.2 0.2 {}
C {pfet.sym} 520 1600 0 0 {name=Npkc1 model=pmos_lvt nfin=4 l=40n}
C {lab_pin.sym} 540 1630 0 1 {name=l149 lab=kc1}
C {lab_pin.sym} 500 1600 0 0 {name=l150 lab=vbp}
C {lab_pin.sym} 540 1570 0 1 {name=l151 lab=kc2}
C {lab_pin.sym} 540 1600 0 1 {name=l152 lab=vdd}
T {unit on in bands 0 to 2} 630 1590 0 0 0.2 0.2 {}
C {pfet.sym} 1040 1600 0 0 {name=Npkcsw model=pmos_lvt nfin=1 l=20n}
C {lab_pin.sym} 1060 1630 0 1 {name=l153 lab=icp}
C {lab_pin.sym} 1020 1600 0 0 {name=l154 lab=band_t2}
C {lab_pin.sym} 1060 1570 0 1 {name=l155 lab=kc1}
C {lab_pin.sym} 1060 1600 0 1 {name=l156 lab=vdd}
T {switch, off in band 3} 1150 1590 0 0 0.2 0.2 {}
C {pfet.sym} 1560 1600 0 0 {name=Npkd2 model=pmos_lvt nfin=4 l=40n}
C {lab_pin.sym} 1580 1630 0 1 {name=l157 lab=kd2}
C {lab_pin.sym} 1540 1600 0 0 {name=l158 lab=vbp}
C {lab_pin.sym} 1580 1570 0 1 {name=l159 lab=vdd}
C {lab_pin.sym} 1580 1600 0 1 {name=l160 lab=vdd}
T {unit on in bands 0 and 1} 1670 1590 0 0 0.2 0.2 {}
C {pfet.sym} 0 1760 0 0 {name=Npkd1 model=pmos_lvt nfin=4 l=40n}
C {lab_pin.sym} 20 1790 0 1 {name=l161 lab=kd1}
C {lab_pin.sym} -20 1760 0 0 {name=l162 lab=vbp}
C {lab_pin.sym} 20 1730 0 1 {name=l163 lab=kd2}
C {lab_pin.sym} 20 1760 0 1 {name=l164 lab=vdd}
T {unit on in bands 0 and 1} 110 1750 0 0 0.2 0.2 {}
C {pfet.sym} 520 1760 0 0 {name=Npkdsw model=pmos_lvt nfin=1 l=20n}
C {lab_pin.sym} 540 1790 0 1 {name=l165 lab=icp}
C {lab_pin.sym} 500 1760 0 0 {name=l166 lab=band_t1}
C {lab_pin.sym} 540 1730 0 1 {name=l167 lab=kd1}
C {lab_pin.sym} 540 1760 0 1 {name=l168 lab=vdd}
T {switch, off in bands 2 and 3} 630 1750 0 0 0.2 0.2 {}
C {pfet.sym} 1040 1760 0 0 {name=Npke2 model=pmos_lvt nfin=4 l=40n}
C {lab_pin.sym} 1060 1790 0 1 {name=l169 lab=ke2}
C {lab_pin.sym} 1020 1760 0 0 {name=l170 lab=vbp}
C {lab_pin.sym} 1060 1730 0 1 {name=l171 lab=vdd}
C {lab_pin.sym} 1060 1760 0 1 {name=l172 lab=vdd}
T {unit on in band 0} 1150 1750 0 0 0.2 0.2 {}
C {pfet.sym} 1560 1760 0 0 {name=Npke1 model=pmos_lvt nfin=4 l=40n}
C {lab_pin.sym} 1580 1790 0 1 {name=l173 lab=ke1}
C {lab_pin.sym} 1540 1760 0 0 {name=l174 lab=vbp}
C {lab_pin.sym} 1580 1730 0 1 {name=l175 lab=ke2}
C {lab_pin.sym} 1580 1760 0 1 {name=l176 lab=vdd}
T {unit on in band 0} 1670 1750 0 0 0.2 0.2 {}
C {pfet.sym} 0 1920 0 0 {name=Npkesw model=pmos_lvt nfin=1 l=20n}
C {lab_pin.sym} 20 1950 0 1 {name=l177 lab=icp}
C {lab_pin.sym} -20 1920 0 0 {name=l178 lab=band_t0}
C {lab_pin.sym} 20 1890 0 1 {name=l179 lab=ke1}
C {lab_pin.sym} 20 1920 0 1 {name=l180 lab=vdd}
T {switch, off in bands 1 to 3} 110 1910 0 0 0.2 0.2 {}
C {wire.sym} 520 1920 0 0 {name=Cw_rmid value=0.15f}
C {lab_pin.sym} 520 1920 0 0 {name=l181 lab=rmid}
C {wire.sym} 1040 1920 0 0 {name=Cw_rref value=0.15f}
C {lab_pin.sym} 1040 1920 0 0 {name=l182 lab=rref}
C {wire.sym} 1560 1920 0 0 {name=Cw_nbias value=0.15f}
C {lab_pin.sym} 1560 1920 0 0 {name=l183 lab=nbias}
C {wire.sym} 0 2080 0 0 {name=Cw_o1a value=0.15f}
C {lab_pin.sym} 0 2080 0 0 {name=l184 lab=o1a}
C {wire.sym} 520 2080 0 0 {name=Cw_o1 value=0.15f}
C {lab_pin.sym} 520 2080 0 0 {name=l185 lab=o1}
C {wire.sym} 1040 2080 0 0 {name=Cw_t1 value=0.15f}
C {lab_pin.sym} 1040 2080 0 0 {name=l186 lab=t1}
C {wire.sym} 1560 2080 0 0 {name=Cw_a1 value=0.15f}
C {lab_pin.sym} 1560 2080 0 0 {name=l187 lab=a1}
C {wire.sym} 0 2240 0 0 {name=Cw_o2a value=0.15f}
C {lab_pin.sym} 0 2240 0 0 {name=l188 lab=o2a}
C {wire.sym} 520 2240 0 0 {name=Cw_o2 value=0.15f}
C {lab_pin.sym} 520 2240 0 0 {name=l189 lab=o2}
C {wire.sym} 1040 2240 0 0 {name=Cw_t2 value=0.15f}
C {lab_pin.sym} 1040 2240 0 0 {name=l190 lab=t2}
C {wire.sym} 1560 2240 0 0 {name=Cw_a2 value=0.15f}
C {lab_pin.sym} 1560 2240 0 0 {name=l191 lab=a2}
C {wire.sym} 0 2400 0 0 {name=Cw_nm2 value=0.15f}
C {lab_pin.sym} 0 2400 0 0 {name=l192 lab=nm2}
C {wire.sym} 520 2400 0 0 {name=Cw_nm1 value=0.15f}
C {lab_pin.sym} 520 2400 0 0 {name=l193 lab=nm1}
C {wire.sym} 1040 2400 0 0 {name=Cw_nc2 value=0.15f}
C {lab_pin.sym} 1040 2400 0 0 {name=l194 lab=nc2}
C {wire.sym} 1560 2400 0 0 {name=Cw_nc1 value=0.15f}
C {lab_pin.sym} 1560 2400 0 0 {name=l195 lab=nc1}
C {wire.sym} 0 2560 0 0 {name=Cw_pm2 value=0.15f}
C {lab_pin.sym} 0 2560 0 0 {name=l196 lab=pm2}
C {wire.sym} 520 2560 0 0 {name=Cw_pm1 value=0.15f}
C {lab_pin.sym} 520 2560 0 0 {name=l197 lab=pm1}
C {wire.sym} 1040 2560 0 0 {name=Cw_xp value=0.15f}
C {lab_pin.sym} 1040 2560 0 0 {name=l198 lab=xp}
C {wire.sym} 1560 2560 0 0 {name=Cw_ka1 value=0.15f}
C {lab_pin.sym} 1560 2560 0 0 {name=l199 lab=ka1}
C {wire.sym} 0 2720 0 0 {name=Cw_ka2 value=0.15f}
C {lab_pin.sym} 0 2720 0 0 {name=l200 lab=ka2}
C {wire.sym} 520 2720 0 0 {name=Cw_kb1 value=0.15f}
C {lab_pin.sym} 520 2720 0 0 {name=l201 lab=kb1}
C {wire.sym} 1040 2720 0 0 {name=Cw_kb2 value=0.15f}
C {lab_pin.sym} 1040 2720 0 0 {name=l202 lab=kb2}
C {wire.sym} 1560 2720 0 0 {name=Cw_kc1 value=0.15f}
C {lab_pin.sym} 1560 2720 0 0 {name=l203 lab=kc1}
C {wire.sym} 0 2880 0 0 {name=Cw_kc2 value=0.15f}
C {lab_pin.sym} 0 2880 0 0 {name=l204 lab=kc2}
C {wire.sym} 520 2880 0 0 {name=Cw_kd1 value=0.15f}
C {lab_pin.sym} 520 2880 0 0 {name=l205 lab=kd1}
C {wire.sym} 1040 2880 0 0 {name=Cw_kd2 value=0.15f}
C {lab_pin.sym} 1040 2880 0 0 {name=l206 lab=kd2}
C {wire.sym} 1560 2880 0 0 {name=Cw_ke1 value=0.15f}
C {lab_pin.sym} 1560 2880 0 0 {name=l207 lab=ke1}
C {wire.sym} 0 3040 0 0 {name=Cw_ke2 value=0.15f}
C {lab_pin.sym} 0 3040 0 0 {name=l208 lab=ke2}
C {nfet.sym} 520 3040 0 0 {name=Nna3 model=nmos_slvt nfin=8 l=40n}
C {lab_pin.sym} 540 3010 0 1 {name=l209 lab=o3a}
C {lab_pin.sym} 500 3040 0 0 {name=l210 lab=xp}
C {lab_pin.sym} 540 3070 0 1 {name=l211 lab=t3}
C {lab_pin.sym} 540 3040 0 1 {name=l212 lab=vss}
T {vbp amplifier input, slvt for the 0.6 vdd common mode at -40 C} 630 3030 0 0 0.2 0.2 {}
C {nfet.sym} 1040 3040 0 0 {name=Nnb3 model=nmos_slvt nfin=8 l=40n}
C {lab_pin.sym} 1060 3010 0 1 {name=l213 lab=vg}
C {lab_pin.sym} 1020 3040 0 0 {name=l214 lab=rref}
C {lab_pin.sym} 1060 3070 0 1 {name=l215 lab=t3}
C {lab_pin.sym} 1060 3040 0 1 {name=l216 lab=vss}
T {vbp amplifier input, slvt for the 0.6 vdd common mode at -40 C} 1150 3030 0 0 0.2 0.2 {}
C {nfet.sym} 1560 3040 0 0 {name=Nnt3 model=nmos_lvt nfin=8 l=40n}
C {lab_pin.sym} 1580 3010 0 1 {name=l217 lab=t3}
C {lab_pin.sym} 1540 3040 0 0 {name=l218 lab=nbias}
C {lab_pin.sym} 1580 3070 0 1 {name=l219 lab=vss}
C {lab_pin.sym} 1580 3040 0 1 {name=l220 lab=vss}
T {tail, 10 uA} 1670 3030 0 0 0.2 0.2 {}
C {pfet.sym} 0 3200 0 0 {name=Npl3 model=pmos_lvt nfin=4 l=40n}
C {lab_pin.sym} 20 3230 0 1 {name=l221 lab=o3a}
C {lab_pin.sym} -20 3200 0 0 {name=l222 lab=o3a}
C {lab_pin.sym} 20 3170 0 1 {name=l223 lab=vdd}
C {lab_pin.sym} 20 3200 0 1 {name=l224 lab=vdd}
T {mirror load} 110 3190 0 0 0.2 0.2 {}
C {pfet.sym} 520 3200 0 0 {name=Npm3 model=pmos_lvt nfin=4 l=40n}
C {lab_pin.sym} 540 3230 0 1 {name=l225 lab=vg}
C {lab_pin.sym} 500 3200 0 0 {name=l226 lab=o3a}
C {lab_pin.sym} 540 3170 0 1 {name=l227 lab=vdd}
C {lab_pin.sym} 540 3200 0 1 {name=l228 lab=vdd}
T {mirror load} 630 3190 0 0 0.2 0.2 {}
C {nfet.sym} 1040 3200 0 0 {name=Ncc3 model=nmos_lvt nfin=150 l=100n}
C {lab_pin.sym} 1060 3170 0 1 {name=l229 lab=vss}
C {lab_pin.sym} 1020 3200 0 0 {name=l230 lab=vg}
C {lab_pin.sym} 1060 3230 0 1 {name=l229b lab=vss}
C {lab_pin.sym} 1060 3200 0 1 {name=l230b lab=vss}
T {dominant pole of the vbp loop as gate capacitance, which is smallest at ss and largest at ff, so it offsets the spread of gm and R and the loop settles in about 1 ns at ss without ringing at ff} 1150 3190 0 0 0.2 0.2 {}
C {res.sym} 1560 3200 0 0 {name=Rx value=10k}
C {lab_pin.sym} 1560 3170 0 1 {name=l231 lab=xp}
C {lab_pin.sym} 1560 3230 0 1 {name=l232 lab=rref}
T {damps xp, so the vbp loop settles without ringing at ff} 1670 3190 0 0 0.2 0.2 {}
C {nfet.sym} 0 3360 0 0 {name=Nnsf model=nmos_slvt nfin=48 l=40n}
C {lab_pin.sym} 20 3330 0 1 {name=l233 lab=vdd}
C {lab_pin.sym} -20 3360 0 0 {name=l234 lab=vg}
C {lab_pin.sym} 20 3390 0 1 {name=l235 lab=vbp}
C {lab_pin.sym} 20 3360 0 1 {name=l236 lab=vss}
T {slvt follower, 48 fins at 80 uA: vbp carries the gates of every PMOS starve device, and its pole must sit above the loop's unity gain at ff} 110 3350 0 0 0.2 0.2 {}
C {nfet.sym} 520 3360 0 0 {name=Nnsfb model=nmos_lvt nfin=64 l=40n}
C {lab_pin.sym} 540 3330 0 1 {name=l237 lab=vbp}
C {lab_pin.sym} 500 3360 0 0 {name=l238 lab=nbias}
C {lab_pin.sym} 540 3390 0 1 {name=l239 lab=vss}
C {lab_pin.sym} 540 3360 0 1 {name=l240 lab=vss}
T {follower bias, 80 uA, pulls vbp down fast enough for a 10 mV step in under 1 ns} 630 3350 0 0 0.2 0.2 {}
C {wire.sym} 1040 3360 0 0 {name=Cw_o3a value=0.15f}
C {lab_pin.sym} 1040 3360 0 0 {name=l241 lab=o3a}
C {wire.sym} 1560 3360 0 0 {name=Cw_vg value=0.15f}
C {lab_pin.sym} 1560 3360 0 0 {name=l242 lab=vg}
C {wire.sym} 0 3520 0 0 {name=Cw_t3 value=0.15f}
C {lab_pin.sym} 0 3520 0 0 {name=l243 lab=t3}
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
