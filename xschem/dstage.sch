v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {Entered from a SPICE netlist by tools/spice_to_sch.py, kept as the schematic from then on} -400 -120 0 0 0.3 0.3 {}
C {pfet.sym} 0 0 0 0 {name=Npa1 model=pmos_lvt nfin=64 l=20n}
C {lab_pin.sym} 20 30 0 1 {name=l1 lab=pa1}
C {lab_pin.sym} -20 0 0 0 {name=l2 lab=vbp}
C {lab_pin.sym} 20 -30 0 1 {name=l3 lab=vdd}
C {lab_pin.sym} 20 0 0 1 {name=l4 lab=vdd}
T {PMOS starve stack, two 64-fin devices at 20 nm in series: the gate area of two 40 nm devices, with half the overdrive, so a half keeps its current at the window top at ss under ff passives} 110 -10 0 0 0.2 0.2 {}
C {pfet.sym} 520 0 0 0 {name=Npb1 model=pmos_lvt nfin=64 l=20n}
C {lab_pin.sym} 540 30 0 1 {name=l5 lab=sp1}
C {lab_pin.sym} 500 0 0 0 {name=l6 lab=vbp}
C {lab_pin.sym} 540 -30 0 1 {name=l7 lab=pa1}
C {lab_pin.sym} 540 0 0 1 {name=l8 lab=vdd}
C {pfet.sym} 0 160 0 0 {name=Npi1 model=pmos_lvt nfin=12 l=20n}
C {lab_pin.sym} 20 190 0 1 {name=l17 lab=mid}
C {lab_pin.sym} -20 160 0 0 {name=l18 lab=in}
C {lab_pin.sym} 20 130 0 1 {name=l19 lab=sp1}
C {lab_pin.sym} 20 160 0 1 {name=l20 lab=vdd}
T {PMOS switch, 12 fins, so it does not limit a half's current at the window top at ss under ff passives} 110 150 0 0 0.2 0.2 {}
C {nfet.sym} 520 160 0 0 {name=Nni1 model=nmos_lvt nfin=6 l=20n}
C {lab_pin.sym} 540 130 0 1 {name=l21 lab=mid}
C {lab_pin.sym} 500 160 0 0 {name=l22 lab=in}
C {lab_pin.sym} 540 190 0 1 {name=l23 lab=sn1}
C {lab_pin.sym} 540 160 0 1 {name=l24 lab=vss}
T {NMOS switch, 6 fins, half the PMOS width} 630 150 0 0 0.2 0.2 {}
C {nfet.sym} 1040 160 0 0 {name=Nnb1 model=nmos_lvt nfin=32 l=20n}
C {lab_pin.sym} 1060 130 0 1 {name=l25 lab=sn1}
C {lab_pin.sym} 1020 160 0 0 {name=l26 lab=vbn}
C {lab_pin.sym} 1060 190 0 1 {name=l27 lab=na1}
C {lab_pin.sym} 1060 160 0 1 {name=l28 lab=vss}
T {NMOS starve stack, two 32-fin devices at 20 nm in series, the gate area of two 40 nm devices} 1150 150 0 0 0.2 0.2 {}
C {nfet.sym} 1560 160 0 0 {name=Nna1 model=nmos_lvt nfin=32 l=20n}
C {lab_pin.sym} 1580 130 0 1 {name=l29 lab=na1}
C {lab_pin.sym} 1540 160 0 0 {name=l30 lab=vbn}
C {lab_pin.sym} 1580 190 0 1 {name=l31 lab=vss}
C {lab_pin.sym} 1580 160 0 1 {name=l32 lab=vss}
C {pfet.sym} 1040 320 0 0 {name=Npa2 model=pmos_lvt nfin=64 l=20n}
C {lab_pin.sym} 1060 350 0 1 {name=l41 lab=pa2}
C {lab_pin.sym} 1020 320 0 0 {name=l42 lab=vbp}
C {lab_pin.sym} 1060 290 0 1 {name=l43 lab=vdd}
C {lab_pin.sym} 1060 320 0 1 {name=l44 lab=vdd}
T {PMOS starve stack as in the first half} 1150 310 0 0 0.2 0.2 {}
C {pfet.sym} 1560 320 0 0 {name=Npb2 model=pmos_lvt nfin=64 l=20n}
C {lab_pin.sym} 1580 350 0 1 {name=l45 lab=sp2}
C {lab_pin.sym} 1540 320 0 0 {name=l46 lab=vbp}
C {lab_pin.sym} 1580 290 0 1 {name=l47 lab=pa2}
C {lab_pin.sym} 1580 320 0 1 {name=l48 lab=vdd}
C {pfet.sym} 1040 480 0 0 {name=Npi2 model=pmos_lvt nfin=12 l=20n}
C {lab_pin.sym} 1060 510 0 1 {name=l57 lab=out}
C {lab_pin.sym} 1020 480 0 0 {name=l58 lab=mid}
C {lab_pin.sym} 1060 450 0 1 {name=l59 lab=sp2}
C {lab_pin.sym} 1060 480 0 1 {name=l60 lab=vdd}
T {switches as in the first half} 1150 470 0 0 0.2 0.2 {}
C {nfet.sym} 1560 480 0 0 {name=Nni2 model=nmos_lvt nfin=6 l=20n}
C {lab_pin.sym} 1580 450 0 1 {name=l61 lab=out}
C {lab_pin.sym} 1540 480 0 0 {name=l62 lab=mid}
C {lab_pin.sym} 1580 510 0 1 {name=l63 lab=sn2}
C {lab_pin.sym} 1580 480 0 1 {name=l64 lab=vss}
C {nfet.sym} 0 640 0 0 {name=Nnb2 model=nmos_lvt nfin=32 l=20n}
C {lab_pin.sym} 20 610 0 1 {name=l65 lab=sn2}
C {lab_pin.sym} -20 640 0 0 {name=l66 lab=vbn}
C {lab_pin.sym} 20 670 0 1 {name=l67 lab=na2}
C {lab_pin.sym} 20 640 0 1 {name=l68 lab=vss}
T {NMOS starve stack as in the first half} 110 630 0 0 0.2 0.2 {}
C {nfet.sym} 520 640 0 0 {name=Nna2 model=nmos_lvt nfin=32 l=20n}
C {lab_pin.sym} 540 610 0 1 {name=l69 lab=na2}
C {lab_pin.sym} 500 640 0 0 {name=l70 lab=vbn}
C {lab_pin.sym} 540 670 0 1 {name=l71 lab=vss}
C {lab_pin.sym} 540 640 0 1 {name=l72 lab=vss}
C {cap.sym} 0 800 0 0 {name=Cb0m value=0.75f}
C {lab_pin.sym} 0 770 0 1 {name=l81 lab=mid}
C {lab_pin.sym} 0 830 0 1 {name=l82 lab=bm0}
C {cap.sym} 520 800 0 0 {name=Cb1m value=0.94f}
C {lab_pin.sym} 520 770 0 1 {name=l83 lab=mid}
C {lab_pin.sym} 520 830 0 1 {name=l84 lab=bm1}
C {cap.sym} 1040 800 0 0 {name=Cb2m value=1.48f}
T {band 3 only: 1.48 fF, not the geometric 1.17 fF, so 2.4 GHz locks at ff over 50 mV inside the window} 1150 790 0 0 0.2 0.2 {}
C {lab_pin.sym} 1040 770 0 1 {name=l85 lab=mid}
C {lab_pin.sym} 1040 830 0 1 {name=l86 lab=bm2}
C {nfet.sym} 1560 800 0 0 {name=Nsw0m model=nmos_lvt nfin=2 l=20n}
C {lab_pin.sym} 1580 770 0 1 {name=l87 lab=bm0}
C {lab_pin.sym} 1540 800 0 0 {name=l88 lab=band_t0}
C {lab_pin.sym} 1580 830 0 1 {name=l89 lab=vss}
C {lab_pin.sym} 1580 800 0 1 {name=l90 lab=vss}
T {on resistance times load under 2 ps} 1670 790 0 0 0.2 0.2 {}
C {nfet.sym} 0 960 0 0 {name=Nsw1m model=nmos_lvt nfin=2 l=20n}
C {lab_pin.sym} 20 930 0 1 {name=l91 lab=bm1}
C {lab_pin.sym} -20 960 0 0 {name=l92 lab=band_t1}
C {lab_pin.sym} 20 990 0 1 {name=l93 lab=vss}
C {lab_pin.sym} 20 960 0 1 {name=l94 lab=vss}
T {on resistance times load under 2 ps} 110 950 0 0 0.2 0.2 {}
C {nfet.sym} 520 960 0 0 {name=Nsw2m model=nmos_lvt nfin=2 l=20n}
C {lab_pin.sym} 540 930 0 1 {name=l95 lab=bm2}
C {lab_pin.sym} 500 960 0 0 {name=l96 lab=band_t2}
C {lab_pin.sym} 540 990 0 1 {name=l97 lab=vss}
C {lab_pin.sym} 540 960 0 1 {name=l98 lab=vss}
T {on resistance times load under 2 ps} 630 950 0 0 0.2 0.2 {}
C {cap.sym} 1040 960 0 0 {name=Cb0o value=0.75f}
C {lab_pin.sym} 1040 930 0 1 {name=l99 lab=out}
C {lab_pin.sym} 1040 990 0 1 {name=l100 lab=bo0}
C {cap.sym} 1560 960 0 0 {name=Cb1o value=0.94f}
C {lab_pin.sym} 1560 930 0 1 {name=l101 lab=out}
C {lab_pin.sym} 1560 990 0 1 {name=l102 lab=bo1}
C {cap.sym} 0 1120 0 0 {name=Cb2o value=1.48f}
T {band 3 only: 1.48 fF, not the geometric 1.17 fF, so 2.4 GHz locks at ff over 50 mV inside the window} 110 1110 0 0 0.2 0.2 {}
C {lab_pin.sym} 0 1090 0 1 {name=l103 lab=out}
C {lab_pin.sym} 0 1150 0 1 {name=l104 lab=bo2}
C {nfet.sym} 520 1120 0 0 {name=Nsw0o model=nmos_lvt nfin=2 l=20n}
C {lab_pin.sym} 540 1090 0 1 {name=l105 lab=bo0}
C {lab_pin.sym} 500 1120 0 0 {name=l106 lab=band_t0}
C {lab_pin.sym} 540 1150 0 1 {name=l107 lab=vss}
C {lab_pin.sym} 540 1120 0 1 {name=l108 lab=vss}
T {on resistance times load under 2 ps} 630 1110 0 0 0.2 0.2 {}
C {nfet.sym} 1040 1120 0 0 {name=Nsw1o model=nmos_lvt nfin=2 l=20n}
C {lab_pin.sym} 1060 1090 0 1 {name=l109 lab=bo1}
C {lab_pin.sym} 1020 1120 0 0 {name=l110 lab=band_t1}
C {lab_pin.sym} 1060 1150 0 1 {name=l111 lab=vss}
C {lab_pin.sym} 1060 1120 0 1 {name=l112 lab=vss}
T {on resistance times load under 2 ps} 1150 1110 0 0 0.2 0.2 {}
C {nfet.sym} 1560 1120 0 0 {name=Nsw2o model=nmos_lvt nfin=2 l=20n}
C {lab_pin.sym} 1580 1090 0 1 {name=l113 lab=bo2}
C {lab_pin.sym} 1540 1120 0 0 {name=l114 lab=band_t2}
C {lab_pin.sym} 1580 1150 0 1 {name=l115 lab=vss}
C {lab_pin.sym} 1580 1120 0 1 {name=l116 lab=vss}
T {on resistance times load under 2 ps} 1670 1110 0 0 0.2 0.2 {}
C {wire.sym} 0 1280 0 0 {name=Cw_mid value=0.15f}
C {lab_pin.sym} 0 1280 0 0 {name=l117 lab=mid}
C {wire.sym} 520 1280 0 0 {name=Cw_sp1 value=0.15f}
C {lab_pin.sym} 520 1280 0 0 {name=l118 lab=sp1}
C {wire.sym} 1040 1280 0 0 {name=Cw_pa1 value=0.15f}
C {lab_pin.sym} 1040 1280 0 0 {name=l119 lab=pa1}
C {wire.sym} 520 1440 0 0 {name=Cw_na1 value=0.15f}
C {lab_pin.sym} 520 1440 0 0 {name=l122 lab=na1}
C {wire.sym} 0 1600 0 0 {name=Cw_sn1 value=0.15f}
C {lab_pin.sym} 0 1600 0 0 {name=l125 lab=sn1}
C {wire.sym} 520 1600 0 0 {name=Cw_sp2 value=0.15f}
C {lab_pin.sym} 520 1600 0 0 {name=l126 lab=sp2}
C {wire.sym} 1040 1600 0 0 {name=Cw_pa2 value=0.15f}
C {lab_pin.sym} 1040 1600 0 0 {name=l127 lab=pa2}
C {wire.sym} 520 1760 0 0 {name=Cw_na2 value=0.15f}
C {lab_pin.sym} 520 1760 0 0 {name=l130 lab=na2}
C {wire.sym} 0 1920 0 0 {name=Cw_sn2 value=0.15f}
C {lab_pin.sym} 0 1920 0 0 {name=l133 lab=sn2}
C {wire.sym} 520 1920 0 0 {name=Cw_bm0 value=0.15f}
C {lab_pin.sym} 520 1920 0 0 {name=l134 lab=bm0}
C {wire.sym} 1040 1920 0 0 {name=Cw_bm1 value=0.15f}
C {lab_pin.sym} 1040 1920 0 0 {name=l135 lab=bm1}
C {wire.sym} 1560 1920 0 0 {name=Cw_bm2 value=0.15f}
C {lab_pin.sym} 1560 1920 0 0 {name=l136 lab=bm2}
C {wire.sym} 0 2080 0 0 {name=Cw_bo0 value=0.15f}
C {lab_pin.sym} 0 2080 0 0 {name=l137 lab=bo0}
C {wire.sym} 520 2080 0 0 {name=Cw_bo1 value=0.15f}
C {lab_pin.sym} 520 2080 0 0 {name=l138 lab=bo1}
C {wire.sym} 1040 2080 0 0 {name=Cw_bo2 value=0.15f}
C {lab_pin.sym} 1040 2080 0 0 {name=l139 lab=bo2}
C {ipin.sym} -400 40 0 0 {name=p1 lab=in sim_pinnumber=1}
C {opin.sym} -400 80 0 0 {name=p2 lab=out sim_pinnumber=2}
C {ipin.sym} -400 120 0 0 {name=p3 lab=vbn sim_pinnumber=3}
C {ipin.sym} -400 160 0 0 {name=p4 lab=vbp sim_pinnumber=4}
C {ipin.sym} -400 200 0 0 {name=p5 lab=band_t0 sim_pinnumber=5}
C {ipin.sym} -400 240 0 0 {name=p6 lab=band_t1 sim_pinnumber=6}
C {ipin.sym} -400 280 0 0 {name=p7 lab=band_t2 sim_pinnumber=7}
C {iopin.sym} -400 320 0 0 {name=p8 lab=vdd sim_pinnumber=8}
C {iopin.sym} -400 360 0 0 {name=p9 lab=vss sim_pinnumber=9}
