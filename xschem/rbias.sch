v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {Entered from a SPICE netlist by tools/spice_to_sch.py, kept as the schematic from then on} -400 -120 0 0 0.3 0.3 {}
C {res.sym} 2080 0 0 0 {name=Rd1 value=250k}
C {lab_pin.sym} 2080 -30 0 1 {name=l901 lab=vss}
C {lab_pin.sym} 2080 30 0 1 {name=l902 lab=rmid}
T {V0 = vdd/2 for I0} 2190 -10 0 0 0.2 0.2 {}
C {res.sym} 2080 160 0 0 {name=Rd2 value=250k}
C {lab_pin.sym} 2080 130 0 1 {name=l903 lab=rmid}
C {lab_pin.sym} 2080 190 0 1 {name=l904 lab=vdd}
T {V0 = vdd/2 for I0} 2190 150 0 0 0.2 0.2 {}
C {pfet.sym} 520 160 0 0 {name=Npib model=pmos_lvt nfin=8 l=40n}
C {lab_pin.sym} 540 190 0 1 {name=l11 lab=ibias}
C {lab_pin.sym} 500 160 0 0 {name=l12 lab=ibias}
C {lab_pin.sym} 540 130 0 1 {name=l13 lab=vdd}
C {lab_pin.sym} 540 160 0 1 {name=l14 lab=vdd}
T {diode for the 10 uA the PHY sinks} 630 150 0 0 0.2 0.2 {}
C {pfet.sym} 1040 160 0 0 {name=Npt0 model=pmos_lvt nfin=8 l=40n}
C {lab_pin.sym} 1060 190 0 1 {name=l15 lab=nbias}
C {lab_pin.sym} 1020 160 0 0 {name=l16 lab=ibias}
C {lab_pin.sym} 1060 130 0 1 {name=l17 lab=vdd}
C {lab_pin.sym} 1060 160 0 1 {name=l18 lab=vdd}
T {copy into the NMOS tail master} 1150 150 0 0 0.2 0.2 {}
C {nfet.sym} 1560 160 0 0 {name=Nnbm model=nmos_lvt nfin=8 l=40n}
C {lab_pin.sym} 1580 130 0 1 {name=l19 lab=nbias}
C {lab_pin.sym} 1540 160 0 0 {name=l20 lab=nbias}
C {lab_pin.sym} 1580 190 0 1 {name=l21 lab=vss}
C {lab_pin.sym} 1580 160 0 1 {name=l22 lab=vss}
T {tail master, 10 uA} 1670 150 0 0 0.2 0.2 {}
C {nfet.sym} 0 320 0 0 {name=Nna1 model=nmos_lvt nfin=8 l=40n}
C {lab_pin.sym} 20 290 0 1 {name=l23 lab=o1a}
C {lab_pin.sym} -20 320 0 0 {name=l24 lab=a1}
C {lab_pin.sym} 20 350 0 1 {name=l25 lab=t1}
C {lab_pin.sym} 20 320 0 1 {name=l26 lab=vss}
T {input pair, weak inversion down to 0.2 V common mode} 110 310 0 0 0.2 0.2 {}
C {nfet.sym} 520 320 0 0 {name=Nnb1 model=nmos_lvt nfin=8 l=40n}
C {lab_pin.sym} 540 290 0 1 {name=l27 lab=o1}
C {lab_pin.sym} 500 320 0 0 {name=l28 lab=vctrl}
C {lab_pin.sym} 540 350 0 1 {name=l29 lab=t1}
C {lab_pin.sym} 540 320 0 1 {name=l30 lab=vss}
T {input pair, weak inversion down to 0.2 V common mode} 630 310 0 0 0.2 0.2 {}
C {nfet.sym} 1040 320 0 0 {name=Nnt1 model=nmos_lvt nfin=8 l=40n}
C {lab_pin.sym} 1060 290 0 1 {name=l31 lab=t1}
C {lab_pin.sym} 1020 320 0 0 {name=l32 lab=nbias}
C {lab_pin.sym} 1060 350 0 1 {name=l33 lab=vss}
C {lab_pin.sym} 1060 320 0 1 {name=l34 lab=vss}
T {tail, 10 uA for a V-to-I well above the loop bandwidth} 1150 310 0 0 0.2 0.2 {}
C {pfet.sym} 1560 320 0 0 {name=Npl1 model=pmos_lvt nfin=4 l=40n}
C {lab_pin.sym} 1580 350 0 1 {name=l35 lab=o1a}
C {lab_pin.sym} 1540 320 0 0 {name=l36 lab=o1a}
C {lab_pin.sym} 1580 290 0 1 {name=l37 lab=vdd}
C {lab_pin.sym} 1580 320 0 1 {name=l38 lab=vdd}
T {mirror load} 1670 310 0 0 0.2 0.2 {}
C {pfet.sym} 0 480 0 0 {name=Npm1 model=pmos_lvt nfin=4 l=40n}
C {lab_pin.sym} 20 510 0 1 {name=l39 lab=o1}
C {lab_pin.sym} -20 480 0 0 {name=l40 lab=o1a}
C {lab_pin.sym} 20 450 0 1 {name=l41 lab=vdd}
C {lab_pin.sym} 20 480 0 1 {name=l42 lab=vdd}
T {mirror load} 110 470 0 0 0.2 0.2 {}
C {cap.sym} 520 480 0 0 {name=Cc1 value=25f}
C {lab_pin.sym} 520 450 0 1 {name=l43 lab=o1}
C {lab_pin.sym} 520 510 0 1 {name=l44 lab=vdd}
C {pfet.sym} 1040 480 0 0 {name=Npp1 model=pmos_lvt nfin=32 l=40n}
C {lab_pin.sym} 1060 510 0 1 {name=l45 lab=a1}
C {lab_pin.sym} 1020 480 0 0 {name=l46 lab=o1}
C {lab_pin.sym} 1060 450 0 1 {name=l47 lab=vdd}
C {lab_pin.sym} 1060 480 0 1 {name=l48 lab=vdd}
T {pass device, long for mirror accuracy at low Vds} 1150 470 0 0 0.2 0.2 {}
C {res.sym} 1560 480 0 0 {name=R1 value=6.2k}
C {lab_pin.sym} 1560 450 0 1 {name=l49 lab=a1}
C {lab_pin.sym} 1560 510 0 1 {name=l50 lab=vss}
C {pfet.sym} 0 640 0 0 {name=Npc1 model=pmos_lvt nfin=32 l=40n}
C {lab_pin.sym} 20 670 0 1 {name=l51 lab=vbn}
C {lab_pin.sym} -20 640 0 0 {name=l52 lab=o1}
C {lab_pin.sym} 20 610 0 1 {name=l53 lab=vdd}
C {lab_pin.sym} 20 640 0 1 {name=l54 lab=vdd}
T {copy of I1 = vctrl/R} 110 630 0 0 0.2 0.2 {}
C {nfet.sym} 520 640 0 0 {name=Nna2 model=nmos_lvt nfin=8 l=40n}
C {lab_pin.sym} 540 610 0 1 {name=l55 lab=o2a}
C {lab_pin.sym} 500 640 0 0 {name=l56 lab=a2}
C {lab_pin.sym} 540 670 0 1 {name=l57 lab=t2}
C {lab_pin.sym} 540 640 0 1 {name=l58 lab=vss}
T {input pair} 630 630 0 0 0.2 0.2 {}
C {nfet.sym} 1040 640 0 0 {name=Nnb2 model=nmos_lvt nfin=8 l=40n}
C {lab_pin.sym} 1060 610 0 1 {name=l59 lab=o2}
C {lab_pin.sym} 1020 640 0 0 {name=l60 lab=rmid}
C {lab_pin.sym} 1060 670 0 1 {name=l61 lab=t2}
C {lab_pin.sym} 1060 640 0 1 {name=l62 lab=vss}
T {input pair} 1150 630 0 0 0.2 0.2 {}
C {nfet.sym} 1560 640 0 0 {name=Nnt2 model=nmos_lvt nfin=4 l=40n}
C {lab_pin.sym} 1580 610 0 1 {name=l63 lab=t2}
C {lab_pin.sym} 1540 640 0 0 {name=l64 lab=nbias}
C {lab_pin.sym} 1580 670 0 1 {name=l65 lab=vss}
C {lab_pin.sym} 1580 640 0 1 {name=l66 lab=vss}
T {tail, 5 uA} 1670 630 0 0 0.2 0.2 {}
C {pfet.sym} 0 800 0 0 {name=Npl2 model=pmos_lvt nfin=4 l=40n}
C {lab_pin.sym} 20 830 0 1 {name=l67 lab=o2a}
C {lab_pin.sym} -20 800 0 0 {name=l68 lab=o2a}
C {lab_pin.sym} 20 770 0 1 {name=l69 lab=vdd}
C {lab_pin.sym} 20 800 0 1 {name=l70 lab=vdd}
T {mirror load} 110 790 0 0 0.2 0.2 {}
C {pfet.sym} 520 800 0 0 {name=Npm2 model=pmos_lvt nfin=4 l=40n}
C {lab_pin.sym} 540 830 0 1 {name=l71 lab=o2}
C {lab_pin.sym} 500 800 0 0 {name=l72 lab=o2a}
C {lab_pin.sym} 540 770 0 1 {name=l73 lab=vdd}
C {lab_pin.sym} 540 800 0 1 {name=l74 lab=vdd}
T {mirror load} 630 790 0 0 0.2 0.2 {}
C {cap.sym} 1040 800 0 0 {name=Cc2 value=100f}
C {lab_pin.sym} 1040 770 0 1 {name=l75 lab=o2}
C {lab_pin.sym} 1040 830 0 1 {name=l76 lab=vdd}
C {pfet.sym} 1560 800 0 0 {name=Npp2 model=pmos_lvt nfin=8 l=80n}
C {lab_pin.sym} 1580 830 0 1 {name=l77 lab=a2}
C {lab_pin.sym} 1540 800 0 0 {name=l78 lab=o2}
C {lab_pin.sym} 1580 770 0 1 {name=l79 lab=vdd}
C {lab_pin.sym} 1580 800 0 1 {name=l80 lab=vdd}
T {pass device} 1670 790 0 0 0.2 0.2 {}
C {res.sym} 0 960 0 0 {name=R2 value=43.4k}
C {lab_pin.sym} 0 930 0 1 {name=l81 lab=a2}
C {lab_pin.sym} 0 990 0 1 {name=l82 lab=vss}
C {pfet.sym} 520 960 0 0 {name=Npc2 model=pmos_lvt nfin=8 l=80n}
C {lab_pin.sym} 540 990 0 1 {name=l83 lab=vbn}
C {lab_pin.sym} 500 960 0 0 {name=l84 lab=o2}
C {lab_pin.sym} 540 930 0 1 {name=l85 lab=vdd}
C {lab_pin.sym} 540 960 0 1 {name=l86 lab=vdd}
T {copy of I0 = vdd/(14 R)} 630 950 0 0 0.2 0.2 {}
C {nfet.sym} 1040 960 0 0 {name=Nnsw model=nmos_lvt nfin=4 l=20n}
C {lab_pin.sym} 1060 930 0 1 {name=l87 lab=vbn}
C {lab_pin.sym} 1020 960 0 0 {name=l88 lab=vdd}
C {lab_pin.sym} 1060 990 0 1 {name=l89 lab=nm2}
C {lab_pin.sym} 1060 960 0 1 {name=l90 lab=vss}
T {always-on copy of the inverter switch} 1150 950 0 0 0.2 0.2 {}
C {nfet.sym} 1560 960 0 0 {name=Nnm2 model=nmos_lvt nfin=16 l=40n}
C {lab_pin.sym} 1580 930 0 1 {name=l91 lab=nm2}
C {lab_pin.sym} 1540 960 0 0 {name=l92 lab=vbn}
C {lab_pin.sym} 1580 990 0 1 {name=l93 lab=nm1}
C {lab_pin.sym} 1580 960 0 1 {name=l94 lab=vss}
T {starve stack replica} 1670 950 0 0 0.2 0.2 {}
C {nfet.sym} 0 1120 0 0 {name=Nnm1 model=nmos_lvt nfin=16 l=40n}
C {lab_pin.sym} 20 1090 0 1 {name=l95 lab=nm1}
C {lab_pin.sym} -20 1120 0 0 {name=l96 lab=vbn}
C {lab_pin.sym} 20 1150 0 1 {name=l97 lab=vss}
C {lab_pin.sym} 20 1120 0 1 {name=l98 lab=vss}
T {starve stack replica} 110 1110 0 0 0.2 0.2 {}
C {nfet.sym} 520 1120 0 0 {name=Nnsw2 model=nmos_lvt nfin=4 l=20n}
C {lab_pin.sym} 540 1090 0 1 {name=l99 lab=xp}
C {lab_pin.sym} 500 1120 0 0 {name=l100 lab=vdd}
C {lab_pin.sym} 540 1150 0 1 {name=l101 lab=nc2}
C {lab_pin.sym} 540 1120 0 1 {name=l102 lab=vss}
T {always-on switch copy} 630 1110 0 0 0.2 0.2 {}
C {nfet.sym} 1040 1120 0 0 {name=Nnc2 model=nmos_lvt nfin=16 l=40n}
C {lab_pin.sym} 1060 1090 0 1 {name=l103 lab=nc2}
C {lab_pin.sym} 1020 1120 0 0 {name=l104 lab=vbn}
C {lab_pin.sym} 1060 1150 0 1 {name=l105 lab=nc1}
C {lab_pin.sym} 1060 1120 0 1 {name=l106 lab=vss}
T {starve stack copy} 1150 1110 0 0 0.2 0.2 {}
C {nfet.sym} 1560 1120 0 0 {name=Nnc1 model=nmos_lvt nfin=16 l=40n}
C {lab_pin.sym} 1580 1090 0 1 {name=l107 lab=nc1}
C {lab_pin.sym} 1540 1120 0 0 {name=l108 lab=vbn}
C {lab_pin.sym} 1580 1150 0 1 {name=l109 lab=vss}
C {lab_pin.sym} 1580 1120 0 1 {name=l110 lab=vss}
T {starve stack copy} 1670 1110 0 0 0.2 0.2 {}
C {pfet.sym} 0 1280 0 0 {name=Npsw model=pmos_lvt nfin=4 l=20n}
C {lab_pin.sym} 20 1310 0 1 {name=l111 lab=xp}
C {lab_pin.sym} -20 1280 0 0 {name=l112 lab=vss}
C {lab_pin.sym} 20 1250 0 1 {name=l113 lab=pm2}
C {lab_pin.sym} 20 1280 0 1 {name=l114 lab=vdd}
T {always-on copy of the inverter switch} 110 1270 0 0 0.2 0.2 {}
C {pfet.sym} 520 1280 0 0 {name=Npm2s model=pmos_lvt nfin=24 l=40n}
C {lab_pin.sym} 540 1310 0 1 {name=l115 lab=pm2}
C {lab_pin.sym} 500 1280 0 0 {name=l116 lab=vbp}
C {lab_pin.sym} 540 1250 0 1 {name=l117 lab=pm1}
C {lab_pin.sym} 540 1280 0 1 {name=l118 lab=vdd}
T {PMOS starve stack replica} 630 1270 0 0 0.2 0.2 {}
C {pfet.sym} 1040 1280 0 0 {name=Npm1s model=pmos_lvt nfin=24 l=40n}
C {lab_pin.sym} 1060 1310 0 1 {name=l119 lab=pm1}
C {lab_pin.sym} 1020 1280 0 0 {name=l120 lab=vbp}
C {lab_pin.sym} 1060 1250 0 1 {name=l121 lab=vdd}
C {lab_pin.sym} 1060 1280 0 1 {name=l122 lab=vdd}
T {PMOS starve stack replica} 1150 1270 0 0 0.2 0.2 {}
C {nfet.sym} 1560 1280 0 0 {name=Nnsf model=nmos_slvt nfin=8 l=40n}
C {lab_pin.sym} 1580 1250 0 1 {name=l123 lab=vdd}
C {lab_pin.sym} 1540 1280 0 0 {name=l124 lab=xp}
C {lab_pin.sym} 1580 1310 0 1 {name=l125 lab=vbp}
C {lab_pin.sym} 1580 1280 0 1 {name=l126 lab=vss}
T {slvt follower, a small drop keeps the NMOS copy saturated} 1670 1270 0 0 0.2 0.2 {}
C {nfet.sym} 0 1440 0 0 {name=Nnsfb model=nmos_lvt nfin=4 l=40n}
C {lab_pin.sym} 20 1410 0 1 {name=l127 lab=vbp}
C {lab_pin.sym} -20 1440 0 0 {name=l128 lab=nbias}
C {lab_pin.sym} 20 1470 0 1 {name=l129 lab=vss}
C {lab_pin.sym} 20 1440 0 1 {name=l130 lab=vss}
T {follower bias, 5 uA} 110 1430 0 0 0.2 0.2 {}
C {pfet.sym} 520 1440 0 0 {name=Npi2 model=pmos_lvt nfin=12 l=40n}
C {lab_pin.sym} 540 1470 0 1 {name=l131 lab=pi2}
C {lab_pin.sym} 500 1440 0 0 {name=l132 lab=vbp}
C {lab_pin.sym} 540 1410 0 1 {name=l133 lab=vdd}
C {lab_pin.sym} 540 1440 0 1 {name=l134 lab=vdd}
T {half a PMOS stack, so the pump gets half the line current} 630 1430 0 0 0.2 0.2 {}
C {pfet.sym} 1040 1440 0 0 {name=Npi1 model=pmos_lvt nfin=12 l=40n}
C {lab_pin.sym} 1060 1470 0 1 {name=l135 lab=pi1}
C {lab_pin.sym} 1020 1440 0 0 {name=l136 lab=vbp}
C {lab_pin.sym} 1060 1410 0 1 {name=l137 lab=pi2}
C {lab_pin.sym} 1060 1440 0 1 {name=l138 lab=vdd}
T {half a PMOS stack, so the pump gets half the line current} 1150 1430 0 0 0.2 0.2 {}
C {pfet.sym} 1560 1440 0 0 {name=Npisw model=pmos_lvt nfin=2 l=20n}
C {lab_pin.sym} 1580 1470 0 1 {name=l139 lab=icp}
C {lab_pin.sym} 1540 1440 0 0 {name=l140 lab=vss}
C {lab_pin.sym} 1580 1410 0 1 {name=l141 lab=pi1}
C {lab_pin.sym} 1580 1440 0 1 {name=l142 lab=vdd}
T {always-on switch copy} 1670 1430 0 0 0.2 0.2 {}
C {wire.sym} 1560 2240 0 0 {name=Cw_rmid value=0.15f}
C {lab_pin.sym} 1560 2240 0 0 {name=l216 lab=rmid}
C {wire.sym} 520 2400 0 0 {name=Cw_nbias value=0.15f}
C {lab_pin.sym} 520 2400 0 0 {name=l218 lab=nbias}
C {wire.sym} 1040 2400 0 0 {name=Cw_o1a value=0.15f}
C {lab_pin.sym} 1040 2400 0 0 {name=l219 lab=o1a}
C {wire.sym} 1560 2400 0 0 {name=Cw_o1 value=0.15f}
C {lab_pin.sym} 1560 2400 0 0 {name=l220 lab=o1}
C {wire.sym} 0 2560 0 0 {name=Cw_t1 value=0.15f}
C {lab_pin.sym} 0 2560 0 0 {name=l221 lab=t1}
C {wire.sym} 520 2560 0 0 {name=Cw_a1 value=0.15f}
C {lab_pin.sym} 520 2560 0 0 {name=l222 lab=a1}
C {wire.sym} 1040 2560 0 0 {name=Cw_o2a value=0.15f}
C {lab_pin.sym} 1040 2560 0 0 {name=l223 lab=o2a}
C {wire.sym} 1560 2560 0 0 {name=Cw_o2 value=0.15f}
C {lab_pin.sym} 1560 2560 0 0 {name=l224 lab=o2}
C {wire.sym} 0 2720 0 0 {name=Cw_t2 value=0.15f}
C {lab_pin.sym} 0 2720 0 0 {name=l225 lab=t2}
C {wire.sym} 520 2720 0 0 {name=Cw_a2 value=0.15f}
C {lab_pin.sym} 520 2720 0 0 {name=l226 lab=a2}
C {wire.sym} 1040 2720 0 0 {name=Cw_nm2 value=0.15f}
C {lab_pin.sym} 1040 2720 0 0 {name=l227 lab=nm2}
C {wire.sym} 1560 2720 0 0 {name=Cw_nm1 value=0.15f}
C {lab_pin.sym} 1560 2720 0 0 {name=l228 lab=nm1}
C {wire.sym} 0 2880 0 0 {name=Cw_nc2 value=0.15f}
C {lab_pin.sym} 0 2880 0 0 {name=l229 lab=nc2}
C {wire.sym} 520 2880 0 0 {name=Cw_nc1 value=0.15f}
C {lab_pin.sym} 520 2880 0 0 {name=l230 lab=nc1}
C {wire.sym} 1040 2880 0 0 {name=Cw_pm2 value=0.15f}
C {lab_pin.sym} 1040 2880 0 0 {name=l231 lab=pm2}
C {wire.sym} 1560 2880 0 0 {name=Cw_pm1 value=0.15f}
C {lab_pin.sym} 1560 2880 0 0 {name=l232 lab=pm1}
C {wire.sym} 0 3040 0 0 {name=Cw_xp value=0.15f}
C {lab_pin.sym} 0 3040 0 0 {name=l233 lab=xp}
C {wire.sym} 520 3040 0 0 {name=Cw_pi2 value=0.15f}
C {lab_pin.sym} 520 3040 0 0 {name=l234 lab=pi2}
C {wire.sym} 1040 3040 0 0 {name=Cw_pi1 value=0.15f}
C {lab_pin.sym} 1040 3040 0 0 {name=l235 lab=pi1}
C {ipin.sym} -400 40 0 0 {name=p1 lab=vctrl sim_pinnumber=1}
C {iopin.sym} -400 80 0 0 {name=p2 lab=ibias sim_pinnumber=2}
C {iopin.sym} -400 120 0 0 {name=p3 lab=vbn sim_pinnumber=3}
C {iopin.sym} -400 160 0 0 {name=p4 lab=vbp sim_pinnumber=4}
C {opin.sym} -400 200 0 0 {name=p5 lab=icp sim_pinnumber=5}
C {iopin.sym} -400 360 0 0 {name=p9 lab=vdd sim_pinnumber=9}
C {iopin.sym} -400 400 0 0 {name=p10 lab=vss sim_pinnumber=10}
