v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {Entered from a SPICE netlist by tools/spice_to_sch.py, kept as the schematic from then on} -400 -120 0 0 0.3 0.3 {}
C {pfet.sym} 0 0 0 0 {name=Nina_p model=pmos_lvt nfin=3 l=20n}
C {lab_pin.sym} 20 30 0 1 {name=l1 lab=a_b}
C {lab_pin.sym} -20 0 0 0 {name=l2 lab=ea}
C {lab_pin.sym} 20 -30 0 1 {name=l3 lab=vdd}
C {lab_pin.sym} 20 0 0 1 {name=l4 lab=vdd}
T {equal load on both slices} 110 -10 0 0 0.2 0.2 {}
C {nfet.sym} 520 0 0 0 {name=Nina_n model=nmos_lvt nfin=3 l=20n}
C {lab_pin.sym} 540 -30 0 1 {name=l5 lab=a_b}
C {lab_pin.sym} 500 0 0 0 {name=l6 lab=ea}
C {lab_pin.sym} 540 30 0 1 {name=l7 lab=vss}
C {lab_pin.sym} 540 0 0 1 {name=l8 lab=vss}
T {equal load on both slices} 630 -10 0 0 0.2 0.2 {}
C {pfet.sym} 1040 0 0 0 {name=Ninb_p model=pmos_lvt nfin=3 l=20n}
C {lab_pin.sym} 1060 30 0 1 {name=l9 lab=b_b}
C {lab_pin.sym} 1020 0 0 0 {name=l10 lab=eb}
C {lab_pin.sym} 1060 -30 0 1 {name=l11 lab=vdd}
C {lab_pin.sym} 1060 0 0 1 {name=l12 lab=vdd}
T {equal load on both slices} 1150 -10 0 0 0.2 0.2 {}
C {nfet.sym} 1560 0 0 0 {name=Ninb_n model=nmos_lvt nfin=3 l=20n}
C {lab_pin.sym} 1580 -30 0 1 {name=l13 lab=b_b}
C {lab_pin.sym} 1540 0 0 0 {name=l14 lab=eb}
C {lab_pin.sym} 1580 30 0 1 {name=l15 lab=vss}
C {lab_pin.sym} 1580 0 0 1 {name=l16 lab=vss}
T {equal load on both slices} 1670 -10 0 0 0.2 0.2 {}
C {pfet.sym} 0 160 0 0 {name=Nseta_p model=pmos_lvt nfin=3 l=20n}
C {lab_pin.sym} 20 190 0 1 {name=l17 lab=a}
C {lab_pin.sym} -20 160 0 0 {name=l18 lab=a_b}
C {lab_pin.sym} 20 130 0 1 {name=l19 lab=vdd}
C {lab_pin.sym} 20 160 0 1 {name=l20 lab=vdd}
T {sized to match the rise path to the fall path} 110 150 0 0 0.2 0.2 {}
C {nfet.sym} 520 160 0 0 {name=Nseta_n model=nmos_lvt nfin=3 l=20n}
C {lab_pin.sym} 540 130 0 1 {name=l21 lab=a}
C {lab_pin.sym} 500 160 0 0 {name=l22 lab=a_b}
C {lab_pin.sym} 540 190 0 1 {name=l23 lab=vss}
C {lab_pin.sym} 540 160 0 1 {name=l24 lab=vss}
T {sized to match the rise path to the fall path} 630 150 0 0 0.2 0.2 {}
C {nfet.sym} 1040 160 0 0 {name=Nmatchb_n model=nmos_lvt nfin=3 l=20n}
C {lab_pin.sym} 1060 130 0 1 {name=l25 lab=b_b}
C {lab_pin.sym} 1020 160 0 0 {name=l26 lab=vdd}
C {lab_pin.sym} 1060 190 0 1 {name=l27 lab=b_g}
C {lab_pin.sym} 1060 160 0 1 {name=l28 lab=vss}
T {always on, matches the delay of seta} 1150 150 0 0 0.2 0.2 {}
C {pfet.sym} 1560 160 0 0 {name=Nmatchb_p model=pmos_lvt nfin=3 l=20n}
C {lab_pin.sym} 1580 190 0 1 {name=l29 lab=b_b}
C {lab_pin.sym} 1540 160 0 0 {name=l30 lab=vss}
C {lab_pin.sym} 1580 130 0 1 {name=l31 lab=b_g}
C {lab_pin.sym} 1580 160 0 1 {name=l32 lab=vdd}
T {always on, matches the delay of seta} 1670 150 0 0 0.2 0.2 {}
C {pfet.sym} 0 320 0 0 {name=Nwa0_p model=pmos_lvt nfin=1 l=20n}
C {lab_pin.sym} 20 350 0 1 {name=l33 lab=a_d0}
C {lab_pin.sym} -20 320 0 0 {name=l34 lab=a}
C {lab_pin.sym} 20 290 0 1 {name=l35 lab=vdd}
C {lab_pin.sym} 20 320 0 1 {name=l36 lab=vdd}
T {minimum, sets the window} 110 310 0 0 0.2 0.2 {}
C {nfet.sym} 520 320 0 0 {name=Nwa0_n model=nmos_lvt nfin=1 l=20n}
C {lab_pin.sym} 540 290 0 1 {name=l37 lab=a_d0}
C {lab_pin.sym} 500 320 0 0 {name=l38 lab=a}
C {lab_pin.sym} 540 350 0 1 {name=l39 lab=vss}
C {lab_pin.sym} 540 320 0 1 {name=l40 lab=vss}
T {minimum, sets the window} 630 310 0 0 0.2 0.2 {}
C {pfet.sym} 1040 320 0 0 {name=Nwa1_p model=pmos_lvt nfin=1 l=20n}
C {lab_pin.sym} 1060 350 0 1 {name=l41 lab=a_d1}
C {lab_pin.sym} 1020 320 0 0 {name=l42 lab=a_d0}
C {lab_pin.sym} 1060 290 0 1 {name=l43 lab=vdd}
C {lab_pin.sym} 1060 320 0 1 {name=l44 lab=vdd}
T {minimum, sets the window} 1150 310 0 0 0.2 0.2 {}
C {nfet.sym} 1560 320 0 0 {name=Nwa1_n model=nmos_lvt nfin=1 l=20n}
C {lab_pin.sym} 1580 290 0 1 {name=l45 lab=a_d1}
C {lab_pin.sym} 1540 320 0 0 {name=l46 lab=a_d0}
C {lab_pin.sym} 1580 350 0 1 {name=l47 lab=vss}
C {lab_pin.sym} 1580 320 0 1 {name=l48 lab=vss}
T {minimum, sets the window} 1670 310 0 0 0.2 0.2 {}
C {pfet.sym} 0 480 0 0 {name=Nwa2_p model=pmos_lvt nfin=1 l=20n}
C {lab_pin.sym} 20 510 0 1 {name=l49 lab=a_win}
C {lab_pin.sym} -20 480 0 0 {name=l50 lab=a_d1}
C {lab_pin.sym} 20 450 0 1 {name=l51 lab=vdd}
C {lab_pin.sym} 20 480 0 1 {name=l52 lab=vdd}
T {minimum, sets the window} 110 470 0 0 0.2 0.2 {}
C {nfet.sym} 520 480 0 0 {name=Nwa2_n model=nmos_lvt nfin=1 l=20n}
C {lab_pin.sym} 540 450 0 1 {name=l53 lab=a_win}
C {lab_pin.sym} 500 480 0 0 {name=l54 lab=a_d1}
C {lab_pin.sym} 540 510 0 1 {name=l55 lab=vss}
C {lab_pin.sym} 540 480 0 1 {name=l56 lab=vss}
T {minimum, sets the window} 630 470 0 0 0.2 0.2 {}
C {pfet.sym} 1040 480 0 0 {name=Nwb0_p model=pmos_lvt nfin=1 l=20n}
C {lab_pin.sym} 1060 510 0 1 {name=l57 lab=b_d0}
C {lab_pin.sym} 1020 480 0 0 {name=l58 lab=b_g}
C {lab_pin.sym} 1060 450 0 1 {name=l59 lab=vdd}
C {lab_pin.sym} 1060 480 0 1 {name=l60 lab=vdd}
T {minimum, sets the window} 1150 470 0 0 0.2 0.2 {}
C {nfet.sym} 1560 480 0 0 {name=Nwb0_n model=nmos_lvt nfin=1 l=20n}
C {lab_pin.sym} 1580 450 0 1 {name=l61 lab=b_d0}
C {lab_pin.sym} 1540 480 0 0 {name=l62 lab=b_g}
C {lab_pin.sym} 1580 510 0 1 {name=l63 lab=vss}
C {lab_pin.sym} 1580 480 0 1 {name=l64 lab=vss}
T {minimum, sets the window} 1670 470 0 0 0.2 0.2 {}
C {pfet.sym} 0 640 0 0 {name=Nwb1_p model=pmos_lvt nfin=1 l=20n}
C {lab_pin.sym} 20 670 0 1 {name=l65 lab=b_d1}
C {lab_pin.sym} -20 640 0 0 {name=l66 lab=b_d0}
C {lab_pin.sym} 20 610 0 1 {name=l67 lab=vdd}
C {lab_pin.sym} 20 640 0 1 {name=l68 lab=vdd}
T {minimum, sets the window} 110 630 0 0 0.2 0.2 {}
C {nfet.sym} 520 640 0 0 {name=Nwb1_n model=nmos_lvt nfin=1 l=20n}
C {lab_pin.sym} 540 610 0 1 {name=l69 lab=b_d1}
C {lab_pin.sym} 500 640 0 0 {name=l70 lab=b_d0}
C {lab_pin.sym} 540 670 0 1 {name=l71 lab=vss}
C {lab_pin.sym} 540 640 0 1 {name=l72 lab=vss}
T {minimum, sets the window} 630 630 0 0 0.2 0.2 {}
C {pfet.sym} 1040 640 0 0 {name=Nwb2_p model=pmos_lvt nfin=1 l=20n}
C {lab_pin.sym} 1060 670 0 1 {name=l73 lab=b_win}
C {lab_pin.sym} 1020 640 0 0 {name=l74 lab=b_d1}
C {lab_pin.sym} 1060 610 0 1 {name=l75 lab=vdd}
C {lab_pin.sym} 1060 640 0 1 {name=l76 lab=vdd}
T {minimum, sets the window} 1150 630 0 0 0.2 0.2 {}
C {nfet.sym} 1560 640 0 0 {name=Nwb2_n model=nmos_lvt nfin=1 l=20n}
C {lab_pin.sym} 1580 610 0 1 {name=l77 lab=b_win}
C {lab_pin.sym} 1540 640 0 0 {name=l78 lab=b_d1}
C {lab_pin.sym} 1580 670 0 1 {name=l79 lab=vss}
C {lab_pin.sym} 1580 640 0 1 {name=l80 lab=vss}
T {minimum, sets the window} 1670 630 0 0 0.2 0.2 {}
C {nfet.sym} 0 800 0 0 {name=Nset_edge model=nmos_lvt nfin=3 l=20n}
C {lab_pin.sym} 20 770 0 1 {name=l81 lab=z}
C {lab_pin.sym} -20 800 0 0 {name=l82 lab=a}
C {lab_pin.sym} 20 830 0 1 {name=l83 lab=set_s}
C {lab_pin.sym} 20 800 0 1 {name=l84 lab=vss}
T {overrides the keeper} 110 790 0 0 0.2 0.2 {}
C {nfet.sym} 520 800 0 0 {name=Nset_win model=nmos_lvt nfin=3 l=20n}
C {lab_pin.sym} 540 770 0 1 {name=l85 lab=set_s}
C {lab_pin.sym} 500 800 0 0 {name=l86 lab=a_win}
C {lab_pin.sym} 540 830 0 1 {name=l87 lab=vss}
C {lab_pin.sym} 540 800 0 1 {name=l88 lab=vss}
T {overrides the keeper} 630 790 0 0 0.2 0.2 {}
C {pfet.sym} 1040 800 0 0 {name=Nclr_edge model=pmos_lvt nfin=4 l=20n}
C {lab_pin.sym} 1060 830 0 1 {name=l89 lab=z}
C {lab_pin.sym} 1020 800 0 0 {name=l90 lab=b_g}
C {lab_pin.sym} 1060 770 0 1 {name=l91 lab=clr_s}
C {lab_pin.sym} 1060 800 0 1 {name=l92 lab=vdd}
T {overrides the keeper} 1150 790 0 0 0.2 0.2 {}
C {pfet.sym} 1560 800 0 0 {name=Nclr_win model=pmos_lvt nfin=4 l=20n}
C {lab_pin.sym} 1580 830 0 1 {name=l93 lab=clr_s}
C {lab_pin.sym} 1540 800 0 0 {name=l94 lab=b_win}
C {lab_pin.sym} 1580 770 0 1 {name=l95 lab=vdd}
C {lab_pin.sym} 1580 800 0 1 {name=l96 lab=vdd}
T {overrides the keeper} 1670 790 0 0 0.2 0.2 {}
C {pfet.sym} 0 960 0 0 {name=Nkeep_p1 model=pmos_lvt nfin=1 l=20n}
C {lab_pin.sym} 20 990 0 1 {name=l97 lab=keep_ps}
C {lab_pin.sym} -20 960 0 0 {name=l98 lab=zb}
C {lab_pin.sym} 20 930 0 1 {name=l99 lab=vdd}
C {lab_pin.sym} 20 960 0 1 {name=l100 lab=vdd}
T {stacked to stay weak} 110 950 0 0 0.2 0.2 {}
C {pfet.sym} 520 960 0 0 {name=Nkeep_p2 model=pmos_lvt nfin=1 l=20n}
C {lab_pin.sym} 540 990 0 1 {name=l101 lab=z}
C {lab_pin.sym} 500 960 0 0 {name=l102 lab=zb}
C {lab_pin.sym} 540 930 0 1 {name=l103 lab=keep_ps}
C {lab_pin.sym} 540 960 0 1 {name=l104 lab=vdd}
T {stacked to stay weak} 630 950 0 0 0.2 0.2 {}
C {nfet.sym} 1040 960 0 0 {name=Nkeep_n2 model=nmos_lvt nfin=1 l=20n}
C {lab_pin.sym} 1060 930 0 1 {name=l105 lab=z}
C {lab_pin.sym} 1020 960 0 0 {name=l106 lab=zb}
C {lab_pin.sym} 1060 990 0 1 {name=l107 lab=keep_ns}
C {lab_pin.sym} 1060 960 0 1 {name=l108 lab=vss}
T {stacked to stay weak} 1150 950 0 0 0.2 0.2 {}
C {nfet.sym} 1560 960 0 0 {name=Nkeep_n1 model=nmos_lvt nfin=1 l=20n}
C {lab_pin.sym} 1580 930 0 1 {name=l109 lab=keep_ns}
C {lab_pin.sym} 1540 960 0 0 {name=l110 lab=zb}
C {lab_pin.sym} 1580 990 0 1 {name=l111 lab=vss}
C {lab_pin.sym} 1580 960 0 1 {name=l112 lab=vss}
T {stacked to stay weak} 1670 950 0 0 0.2 0.2 {}
C {pfet.sym} 0 1120 0 0 {name=Ndrv1_p model=pmos_lvt nfin=2 l=20n}
C {lab_pin.sym} 20 1150 0 1 {name=l113 lab=zb}
C {lab_pin.sym} -20 1120 0 0 {name=l114 lab=z}
C {lab_pin.sym} 20 1090 0 1 {name=l115 lab=vdd}
C {lab_pin.sym} 20 1120 0 1 {name=l116 lab=vdd}
T {small load on the latch node} 110 1110 0 0 0.2 0.2 {}
C {nfet.sym} 520 1120 0 0 {name=Ndrv1_n model=nmos_lvt nfin=2 l=20n}
C {lab_pin.sym} 540 1090 0 1 {name=l117 lab=zb}
C {lab_pin.sym} 500 1120 0 0 {name=l118 lab=z}
C {lab_pin.sym} 540 1150 0 1 {name=l119 lab=vss}
C {lab_pin.sym} 540 1120 0 1 {name=l120 lab=vss}
T {small load on the latch node} 630 1110 0 0 0.2 0.2 {}
C {pfet.sym} 1040 1120 0 0 {name=Ndrv2_p model=pmos_lvt nfin=5 l=20n}
C {lab_pin.sym} 1060 1150 0 1 {name=l121 lab=dqs_b}
C {lab_pin.sym} 1020 1120 0 0 {name=l122 lab=zb}
C {lab_pin.sym} 1060 1090 0 1 {name=l123 lab=vdd}
C {lab_pin.sym} 1060 1120 0 1 {name=l124 lab=vdd}
T {taper of three} 1150 1110 0 0 0.2 0.2 {}
C {nfet.sym} 1560 1120 0 0 {name=Ndrv2_n model=nmos_lvt nfin=4 l=20n}
C {lab_pin.sym} 1580 1090 0 1 {name=l125 lab=dqs_b}
C {lab_pin.sym} 1540 1120 0 0 {name=l126 lab=zb}
C {lab_pin.sym} 1580 1150 0 1 {name=l127 lab=vss}
C {lab_pin.sym} 1580 1120 0 1 {name=l128 lab=vss}
T {taper of three} 1670 1110 0 0 0.2 0.2 {}
C {pfet.sym} 0 1280 0 0 {name=Ndrv3_p model=pmos_lvt nfin=14 l=20n}
C {lab_pin.sym} 20 1310 0 1 {name=l129 lab=dqs}
C {lab_pin.sym} -20 1280 0 0 {name=l130 lab=dqs_b}
C {lab_pin.sym} 20 1250 0 1 {name=l131 lab=vdd}
C {lab_pin.sym} 20 1280 0 1 {name=l132 lab=vdd}
T {drives the 20 fF strobe load} 110 1270 0 0 0.2 0.2 {}
C {nfet.sym} 520 1280 0 0 {name=Ndrv3_n model=nmos_lvt nfin=12 l=20n}
C {lab_pin.sym} 540 1250 0 1 {name=l133 lab=dqs}
C {lab_pin.sym} 500 1280 0 0 {name=l134 lab=dqs_b}
C {lab_pin.sym} 540 1310 0 1 {name=l135 lab=vss}
C {lab_pin.sym} 540 1280 0 1 {name=l136 lab=vss}
T {drives the 20 fF strobe load} 630 1270 0 0 0.2 0.2 {}
C {wire.sym} 1040 1280 0 0 {name=Cw_a_b value=0.15f}
C {lab_pin.sym} 1040 1280 0 0 {name=l137 lab=a_b}
C {wire.sym} 1560 1280 0 0 {name=Cw_ea value=0.15f}
C {lab_pin.sym} 1560 1280 0 0 {name=l138 lab=ea}
C {wire.sym} 0 1440 0 0 {name=Cw_b_b value=0.15f}
C {lab_pin.sym} 0 1440 0 0 {name=l139 lab=b_b}
C {wire.sym} 520 1440 0 0 {name=Cw_eb value=0.15f}
C {lab_pin.sym} 520 1440 0 0 {name=l140 lab=eb}
C {wire.sym} 1040 1440 0 0 {name=Cw_a value=0.15f}
C {lab_pin.sym} 1040 1440 0 0 {name=l141 lab=a}
C {wire.sym} 1560 1440 0 0 {name=Cw_b_g value=0.15f}
C {lab_pin.sym} 1560 1440 0 0 {name=l142 lab=b_g}
C {wire.sym} 0 1600 0 0 {name=Cw_a_d0 value=0.15f}
C {lab_pin.sym} 0 1600 0 0 {name=l143 lab=a_d0}
C {wire.sym} 520 1600 0 0 {name=Cw_a_d1 value=0.15f}
C {lab_pin.sym} 520 1600 0 0 {name=l144 lab=a_d1}
C {wire.sym} 1040 1600 0 0 {name=Cw_a_win value=0.15f}
C {lab_pin.sym} 1040 1600 0 0 {name=l145 lab=a_win}
C {wire.sym} 1560 1600 0 0 {name=Cw_b_d0 value=0.15f}
C {lab_pin.sym} 1560 1600 0 0 {name=l146 lab=b_d0}
C {wire.sym} 0 1760 0 0 {name=Cw_b_d1 value=0.15f}
C {lab_pin.sym} 0 1760 0 0 {name=l147 lab=b_d1}
C {wire.sym} 520 1760 0 0 {name=Cw_b_win value=0.15f}
C {lab_pin.sym} 520 1760 0 0 {name=l148 lab=b_win}
C {wire.sym} 1040 1760 0 0 {name=Cw_z value=0.15f}
C {lab_pin.sym} 1040 1760 0 0 {name=l149 lab=z}
C {wire.sym} 1560 1760 0 0 {name=Cw_set_s value=0.15f}
C {lab_pin.sym} 1560 1760 0 0 {name=l150 lab=set_s}
C {wire.sym} 0 1920 0 0 {name=Cw_clr_s value=0.15f}
C {lab_pin.sym} 0 1920 0 0 {name=l151 lab=clr_s}
C {wire.sym} 520 1920 0 0 {name=Cw_keep_ps value=0.15f}
C {lab_pin.sym} 520 1920 0 0 {name=l152 lab=keep_ps}
C {wire.sym} 1040 1920 0 0 {name=Cw_zb value=0.15f}
C {lab_pin.sym} 1040 1920 0 0 {name=l153 lab=zb}
C {wire.sym} 1560 1920 0 0 {name=Cw_keep_ns value=0.15f}
C {lab_pin.sym} 1560 1920 0 0 {name=l154 lab=keep_ns}
C {wire.sym} 0 2080 0 0 {name=Cw_dqs_b value=0.15f}
C {lab_pin.sym} 0 2080 0 0 {name=l155 lab=dqs_b}
C {wire.sym} 520 2080 0 0 {name=Cw_dqs value=0.15f}
C {lab_pin.sym} 520 2080 0 0 {name=l156 lab=dqs}
C {ipin.sym} -400 40 0 0 {name=p1 lab=ea sim_pinnumber=1}
C {ipin.sym} -400 80 0 0 {name=p2 lab=eb sim_pinnumber=2}
C {opin.sym} -400 120 0 0 {name=p3 lab=dqs sim_pinnumber=3}
C {iopin.sym} -400 160 0 0 {name=p4 lab=vdd sim_pinnumber=4}
C {iopin.sym} -400 200 0 0 {name=p5 lab=vss sim_pinnumber=5}
