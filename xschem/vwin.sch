v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {Entered from a SPICE netlist by tools/spice_to_sch.py, kept as the schematic from then on} -400 -120 0 0 0.3 0.3 {}
T {Each 40 nm gate is two 20 nm devices in series on one gate net and each 80 nm gate four, for the output resistance and matching area of the long gate} -400 -90 0 0 0.2 0.2 {}
T {The first device of a stack keeps the old name, since the window testbench probes its current, gm and fins by name} -400 -70 0 0 0.2 0.2 {}
C {res.sym} 0 0 0 0 {name=Rs1 value=110k}
C {lab_pin.sym} 0 -30 0 1 {name=l1 lab=vss}
C {lab_pin.sym} 0 30 0 1 {name=l2 lab=rlo}
T {vlo trip at 0.22 vdd, 0.16 V at ff} 110 -10 0 0 0.2 0.2 {}
C {res.sym} 520 0 0 0 {name=Rs2 value=130k}
C {lab_pin.sym} 520 -30 0 1 {name=l3 lab=rlo}
C {lab_pin.sym} 520 30 0 1 {name=l4 lab=rpre}
T {preset level at 0.48 vdd, low enough that a band kept long by under T/7 locks inside the window} 630 -10 0 0 0.2 0.2 {}
C {res.sym} 1040 0 0 0 {name=Rs3 value=150k}
C {lab_pin.sym} 1040 -30 0 1 {name=l5 lab=rpre}
C {lab_pin.sym} 1040 30 0 1 {name=l6 lab=rhi}
T {500 kohm in all, 1.4 uA at tt} 1150 -10 0 0 0.2 0.2 {}
C {res.sym} 1560 0 0 0 {name=Rs4 value=110k}
C {lab_pin.sym} 1560 -30 0 1 {name=l7 lab=rhi}
C {lab_pin.sym} 1560 30 0 1 {name=l8 lab=vdd}
T {vhi trip at 0.78 vdd} 1670 -10 0 0 0.2 0.2 {}
C {pfet.sym} 0 160 0 0 {name=Npt0 model=pmos_lvt nfin=2 l=20n}
C {lab_pin.sym} 20 190 0 1 {name=l9 lab=pt0_1}
C {lab_pin.sym} -20 160 0 0 {name=l10 lab=ibias}
C {lab_pin.sym} 20 130 0 1 {name=l11 lab=vdd}
C {lab_pin.sym} 20 160 0 1 {name=l12 lab=vdd}
T {quarter copy of the PHY bias, 2.5 uA} 110 150 0 0 0.2 0.2 {}
C {pfet.sym} 520 160 0 0 {name=Npt0_2 model=pmos_lvt nfin=2 l=20n}
C {lab_pin.sym} 540 190 0 1 {name=l13 lab=nbias}
C {lab_pin.sym} 500 160 0 0 {name=l14 lab=ibias}
C {lab_pin.sym} 540 130 0 1 {name=l15 lab=pt0_1}
C {lab_pin.sym} 540 160 0 1 {name=l16 lab=vdd}
C {nfet.sym} 1040 160 0 0 {name=Nnbm model=nmos_lvt nfin=2 l=20n}
C {lab_pin.sym} 1060 130 0 1 {name=l17 lab=nbias}
C {lab_pin.sym} 1020 160 0 0 {name=l18 lab=nbias}
C {lab_pin.sym} 1060 190 0 1 {name=l19 lab=nbm_1}
C {lab_pin.sym} 1060 160 0 1 {name=l20 lab=vss}
T {NMOS tail master} 1150 150 0 0 0.2 0.2 {}
C {nfet.sym} 1560 160 0 0 {name=Nnbm_2 model=nmos_lvt nfin=2 l=20n}
C {lab_pin.sym} 1580 130 0 1 {name=l21 lab=nbm_1}
C {lab_pin.sym} 1540 160 0 0 {name=l22 lab=nbias}
C {lab_pin.sym} 1580 190 0 1 {name=l23 lab=vss}
C {lab_pin.sym} 1580 160 0 1 {name=l24 lab=vss}
C {pfet.sym} 0 320 0 0 {name=Nptl model=pmos_lvt nfin=2 l=20n}
C {lab_pin.sym} 20 350 0 1 {name=l25 lab=ptl_1}
C {lab_pin.sym} -20 320 0 0 {name=l26 lab=ibias}
C {lab_pin.sym} 20 290 0 1 {name=l27 lab=vdd}
C {lab_pin.sym} 20 320 0 1 {name=l28 lab=vdd}
T {tail, 2.5 uA} 110 310 0 0 0.2 0.2 {}
C {pfet.sym} 520 320 0 0 {name=Nptl_2 model=pmos_lvt nfin=2 l=20n}
C {lab_pin.sym} 540 350 0 1 {name=l29 lab=tl}
C {lab_pin.sym} 500 320 0 0 {name=l30 lab=ibias}
C {lab_pin.sym} 540 290 0 1 {name=l31 lab=ptl_1}
C {lab_pin.sym} 540 320 0 1 {name=l32 lab=vdd}
C {pfet.sym} 1040 320 0 0 {name=Npcl model=pmos_lvt nfin=32 l=20n}
C {lab_pin.sym} 1060 350 0 1 {name=l33 lab=pcl_1}
C {lab_pin.sym} 1020 320 0 0 {name=l34 lab=rlo}
C {lab_pin.sym} 1060 290 0 1 {name=l35 lab=tl}
C {lab_pin.sym} 1060 320 0 1 {name=l36 lab=vdd}
T {pair, about 7 mV offset sigma with its load} 1150 310 0 0 0.2 0.2 {}
C {pfet.sym} 1560 320 0 0 {name=Npcl_2 model=pmos_lvt nfin=32 l=20n}
C {lab_pin.sym} 1580 350 0 1 {name=l37 lab=cla}
C {lab_pin.sym} 1540 320 0 0 {name=l38 lab=rlo}
C {lab_pin.sym} 1580 290 0 1 {name=l39 lab=pcl_1}
C {lab_pin.sym} 1580 320 0 1 {name=l40 lab=vdd}
C {pfet.sym} 0 480 0 0 {name=Npcr model=pmos_lvt nfin=32 l=20n}
C {lab_pin.sym} 20 510 0 1 {name=l41 lab=pcr_1}
C {lab_pin.sym} -20 480 0 0 {name=l42 lab=vctrl}
C {lab_pin.sym} 20 450 0 1 {name=l43 lab=tl}
C {lab_pin.sym} 20 480 0 1 {name=l44 lab=vdd}
T {pair, about 7 mV offset sigma with its load} 110 470 0 0 0.2 0.2 {}
C {pfet.sym} 520 480 0 0 {name=Npcr_2 model=pmos_lvt nfin=32 l=20n}
C {lab_pin.sym} 540 510 0 1 {name=l45 lab=clb}
C {lab_pin.sym} 500 480 0 0 {name=l46 lab=vctrl}
C {lab_pin.sym} 540 450 0 1 {name=l47 lab=pcr_1}
C {lab_pin.sym} 540 480 0 1 {name=l48 lab=vdd}
C {nfet.sym} 1040 480 0 0 {name=Nnla model=nmos_lvt nfin=16 l=20n}
C {lab_pin.sym} 1060 450 0 1 {name=l49 lab=cla}
C {lab_pin.sym} 1020 480 0 0 {name=l50 lab=cla}
C {lab_pin.sym} 1060 510 0 1 {name=l51 lab=nla_1}
C {lab_pin.sym} 1060 480 0 1 {name=l52 lab=vss}
T {mirror load, gm near the pair's} 1150 470 0 0 0.2 0.2 {}
C {nfet.sym} 1560 480 0 0 {name=Nnla_2 model=nmos_lvt nfin=16 l=20n}
C {lab_pin.sym} 1580 450 0 1 {name=l53 lab=nla_1}
C {lab_pin.sym} 1540 480 0 0 {name=l54 lab=cla}
C {lab_pin.sym} 1580 510 0 1 {name=l55 lab=nla_2}
C {lab_pin.sym} 1580 480 0 1 {name=l56 lab=vss}
C {nfet.sym} 0 640 0 0 {name=Nnla_3 model=nmos_lvt nfin=16 l=20n}
C {lab_pin.sym} 20 610 0 1 {name=l57 lab=nla_2}
C {lab_pin.sym} -20 640 0 0 {name=l58 lab=cla}
C {lab_pin.sym} 20 670 0 1 {name=l59 lab=nla_3}
C {lab_pin.sym} 20 640 0 1 {name=l60 lab=vss}
C {nfet.sym} 520 640 0 0 {name=Nnla_4 model=nmos_lvt nfin=16 l=20n}
C {lab_pin.sym} 540 610 0 1 {name=l61 lab=nla_3}
C {lab_pin.sym} 500 640 0 0 {name=l62 lab=cla}
C {lab_pin.sym} 540 670 0 1 {name=l63 lab=vss}
C {lab_pin.sym} 540 640 0 1 {name=l64 lab=vss}
C {nfet.sym} 1040 640 0 0 {name=Nnlb model=nmos_lvt nfin=16 l=20n}
C {lab_pin.sym} 1060 610 0 1 {name=l65 lab=clb}
C {lab_pin.sym} 1020 640 0 0 {name=l66 lab=cla}
C {lab_pin.sym} 1060 670 0 1 {name=l67 lab=nlb_1}
C {lab_pin.sym} 1060 640 0 1 {name=l68 lab=vss}
T {mirror load, gm near the pair's} 1150 630 0 0 0.2 0.2 {}
C {nfet.sym} 1560 640 0 0 {name=Nnlb_2 model=nmos_lvt nfin=16 l=20n}
C {lab_pin.sym} 1580 610 0 1 {name=l69 lab=nlb_1}
C {lab_pin.sym} 1540 640 0 0 {name=l70 lab=cla}
C {lab_pin.sym} 1580 670 0 1 {name=l71 lab=nlb_2}
C {lab_pin.sym} 1580 640 0 1 {name=l72 lab=vss}
C {nfet.sym} 0 800 0 0 {name=Nnlb_3 model=nmos_lvt nfin=16 l=20n}
C {lab_pin.sym} 20 770 0 1 {name=l73 lab=nlb_2}
C {lab_pin.sym} -20 800 0 0 {name=l74 lab=cla}
C {lab_pin.sym} 20 830 0 1 {name=l75 lab=nlb_3}
C {lab_pin.sym} 20 800 0 1 {name=l76 lab=vss}
C {nfet.sym} 520 800 0 0 {name=Nnlb_4 model=nmos_lvt nfin=16 l=20n}
C {lab_pin.sym} 540 770 0 1 {name=l77 lab=nlb_3}
C {lab_pin.sym} 500 800 0 0 {name=l78 lab=cla}
C {lab_pin.sym} 540 830 0 1 {name=l79 lab=vss}
C {lab_pin.sym} 540 800 0 1 {name=l80 lab=vss}
C {nfet.sym} 1040 800 0 0 {name=Nnfl model=nmos_lvt nfin=8 l=20n}
C {lab_pin.sym} 1060 770 0 1 {name=l81 lab=vlob}
C {lab_pin.sym} 1020 800 0 0 {name=l82 lab=clb}
C {lab_pin.sym} 1060 830 0 1 {name=l83 lab=nfl_1}
C {lab_pin.sym} 1060 800 0 1 {name=l84 lab=vss}
T {gain stage, same Vgs as the load} 1150 790 0 0 0.2 0.2 {}
C {nfet.sym} 1560 800 0 0 {name=Nnfl_2 model=nmos_lvt nfin=8 l=20n}
C {lab_pin.sym} 1580 770 0 1 {name=l85 lab=nfl_1}
C {lab_pin.sym} 1540 800 0 0 {name=l86 lab=clb}
C {lab_pin.sym} 1580 830 0 1 {name=l87 lab=nfl_2}
C {lab_pin.sym} 1580 800 0 1 {name=l88 lab=vss}
C {nfet.sym} 0 960 0 0 {name=Nnfl_3 model=nmos_lvt nfin=8 l=20n}
C {lab_pin.sym} 20 930 0 1 {name=l89 lab=nfl_2}
C {lab_pin.sym} -20 960 0 0 {name=l90 lab=clb}
C {lab_pin.sym} 20 990 0 1 {name=l91 lab=nfl_3}
C {lab_pin.sym} 20 960 0 1 {name=l92 lab=vss}
C {nfet.sym} 520 960 0 0 {name=Nnfl_4 model=nmos_lvt nfin=8 l=20n}
C {lab_pin.sym} 540 930 0 1 {name=l93 lab=nfl_3}
C {lab_pin.sym} 500 960 0 0 {name=l94 lab=clb}
C {lab_pin.sym} 540 990 0 1 {name=l95 lab=vss}
C {lab_pin.sym} 540 960 0 1 {name=l96 lab=vss}
C {pfet.sym} 1040 960 0 0 {name=Npfl model=pmos_lvt nfin=1 l=20n}
C {lab_pin.sym} 1060 990 0 1 {name=l97 lab=pfl_1}
C {lab_pin.sym} 1020 960 0 0 {name=l98 lab=ibias}
C {lab_pin.sym} 1060 930 0 1 {name=l99 lab=vdd}
C {lab_pin.sym} 1060 960 0 1 {name=l100 lab=vdd}
T {gain stage source, 1.25 uA} 1150 950 0 0 0.2 0.2 {}
C {pfet.sym} 1560 960 0 0 {name=Npfl_2 model=pmos_lvt nfin=1 l=20n}
C {lab_pin.sym} 1580 990 0 1 {name=l101 lab=vlob}
C {lab_pin.sym} 1540 960 0 0 {name=l102 lab=ibias}
C {lab_pin.sym} 1580 930 0 1 {name=l103 lab=pfl_1}
C {lab_pin.sym} 1580 960 0 1 {name=l104 lab=vdd}
C {pfet.sym} 0 1120 0 0 {name=Npol model=pmos_lvt nfin=2 l=20n}
C {lab_pin.sym} 20 1150 0 1 {name=l105 lab=vlo}
C {lab_pin.sym} -20 1120 0 0 {name=l106 lab=vlob}
C {lab_pin.sym} 20 1090 0 1 {name=l107 lab=vdd}
C {lab_pin.sym} 20 1120 0 1 {name=l108 lab=vdd}
T {output inverter} 110 1110 0 0 0.2 0.2 {}
C {nfet.sym} 520 1120 0 0 {name=Nnol model=nmos_lvt nfin=2 l=20n}
C {lab_pin.sym} 540 1090 0 1 {name=l109 lab=vlo}
C {lab_pin.sym} 500 1120 0 0 {name=l110 lab=vlob}
C {lab_pin.sym} 540 1150 0 1 {name=l111 lab=vss}
C {lab_pin.sym} 540 1120 0 1 {name=l112 lab=vss}
T {output inverter} 630 1110 0 0 0.2 0.2 {}
C {nfet.sym} 1040 1120 0 0 {name=Nnth model=nmos_lvt nfin=2 l=20n}
C {lab_pin.sym} 1060 1090 0 1 {name=l113 lab=th}
C {lab_pin.sym} 1020 1120 0 0 {name=l114 lab=nbias}
C {lab_pin.sym} 1060 1150 0 1 {name=l115 lab=nth_1}
C {lab_pin.sym} 1060 1120 0 1 {name=l116 lab=vss}
T {tail, 2.5 uA} 1150 1110 0 0 0.2 0.2 {}
C {nfet.sym} 1560 1120 0 0 {name=Nnth_2 model=nmos_lvt nfin=2 l=20n}
C {lab_pin.sym} 1580 1090 0 1 {name=l117 lab=nth_1}
C {lab_pin.sym} 1540 1120 0 0 {name=l118 lab=nbias}
C {lab_pin.sym} 1580 1150 0 1 {name=l119 lab=vss}
C {lab_pin.sym} 1580 1120 0 1 {name=l120 lab=vss}
C {nfet.sym} 0 1280 0 0 {name=Nnch model=nmos_lvt nfin=32 l=20n}
C {lab_pin.sym} 20 1250 0 1 {name=l121 lab=cha}
C {lab_pin.sym} -20 1280 0 0 {name=l122 lab=vctrl}
C {lab_pin.sym} 20 1310 0 1 {name=l123 lab=nch_1}
C {lab_pin.sym} 20 1280 0 1 {name=l124 lab=vss}
T {pair, about 5 mV offset sigma with its load} 110 1270 0 0 0.2 0.2 {}
C {nfet.sym} 520 1280 0 0 {name=Nnch_2 model=nmos_lvt nfin=32 l=20n}
C {lab_pin.sym} 540 1250 0 1 {name=l125 lab=nch_1}
C {lab_pin.sym} 500 1280 0 0 {name=l126 lab=vctrl}
C {lab_pin.sym} 540 1310 0 1 {name=l127 lab=th}
C {lab_pin.sym} 540 1280 0 1 {name=l128 lab=vss}
C {nfet.sym} 1040 1280 0 0 {name=Nnrh model=nmos_lvt nfin=32 l=20n}
C {lab_pin.sym} 1060 1250 0 1 {name=l129 lab=chb}
C {lab_pin.sym} 1020 1280 0 0 {name=l130 lab=rhi}
C {lab_pin.sym} 1060 1310 0 1 {name=l131 lab=nrh_1}
C {lab_pin.sym} 1060 1280 0 1 {name=l132 lab=vss}
T {pair, about 5 mV offset sigma with its load} 1150 1270 0 0 0.2 0.2 {}
C {nfet.sym} 1560 1280 0 0 {name=Nnrh_2 model=nmos_lvt nfin=32 l=20n}
C {lab_pin.sym} 1580 1250 0 1 {name=l133 lab=nrh_1}
C {lab_pin.sym} 1540 1280 0 0 {name=l134 lab=rhi}
C {lab_pin.sym} 1580 1310 0 1 {name=l135 lab=th}
C {lab_pin.sym} 1580 1280 0 1 {name=l136 lab=vss}
C {pfet.sym} 0 1440 0 0 {name=Npha model=pmos_lvt nfin=16 l=20n}
C {lab_pin.sym} 20 1470 0 1 {name=l137 lab=pha_1}
C {lab_pin.sym} -20 1440 0 0 {name=l138 lab=cha}
C {lab_pin.sym} 20 1410 0 1 {name=l139 lab=vdd}
C {lab_pin.sym} 20 1440 0 1 {name=l140 lab=vdd}
T {mirror load, gm about two thirds of the pair's} 110 1430 0 0 0.2 0.2 {}
C {pfet.sym} 520 1440 0 0 {name=Npha_2 model=pmos_lvt nfin=16 l=20n}
C {lab_pin.sym} 540 1470 0 1 {name=l141 lab=pha_2}
C {lab_pin.sym} 500 1440 0 0 {name=l142 lab=cha}
C {lab_pin.sym} 540 1410 0 1 {name=l143 lab=pha_1}
C {lab_pin.sym} 540 1440 0 1 {name=l144 lab=vdd}
C {pfet.sym} 1040 1440 0 0 {name=Npha_3 model=pmos_lvt nfin=16 l=20n}
C {lab_pin.sym} 1060 1470 0 1 {name=l145 lab=pha_3}
C {lab_pin.sym} 1020 1440 0 0 {name=l146 lab=cha}
C {lab_pin.sym} 1060 1410 0 1 {name=l147 lab=pha_2}
C {lab_pin.sym} 1060 1440 0 1 {name=l148 lab=vdd}
C {pfet.sym} 1560 1440 0 0 {name=Npha_4 model=pmos_lvt nfin=16 l=20n}
C {lab_pin.sym} 1580 1470 0 1 {name=l149 lab=cha}
C {lab_pin.sym} 1540 1440 0 0 {name=l150 lab=cha}
C {lab_pin.sym} 1580 1410 0 1 {name=l151 lab=pha_3}
C {lab_pin.sym} 1580 1440 0 1 {name=l152 lab=vdd}
C {pfet.sym} 0 1600 0 0 {name=Nphb model=pmos_lvt nfin=16 l=20n}
C {lab_pin.sym} 20 1630 0 1 {name=l153 lab=phb_1}
C {lab_pin.sym} -20 1600 0 0 {name=l154 lab=cha}
C {lab_pin.sym} 20 1570 0 1 {name=l155 lab=vdd}
C {lab_pin.sym} 20 1600 0 1 {name=l156 lab=vdd}
T {mirror load, gm about two thirds of the pair's} 110 1590 0 0 0.2 0.2 {}
C {pfet.sym} 520 1600 0 0 {name=Nphb_2 model=pmos_lvt nfin=16 l=20n}
C {lab_pin.sym} 540 1630 0 1 {name=l157 lab=phb_2}
C {lab_pin.sym} 500 1600 0 0 {name=l158 lab=cha}
C {lab_pin.sym} 540 1570 0 1 {name=l159 lab=phb_1}
C {lab_pin.sym} 540 1600 0 1 {name=l160 lab=vdd}
C {pfet.sym} 1040 1600 0 0 {name=Nphb_3 model=pmos_lvt nfin=16 l=20n}
C {lab_pin.sym} 1060 1630 0 1 {name=l161 lab=phb_3}
C {lab_pin.sym} 1020 1600 0 0 {name=l162 lab=cha}
C {lab_pin.sym} 1060 1570 0 1 {name=l163 lab=phb_2}
C {lab_pin.sym} 1060 1600 0 1 {name=l164 lab=vdd}
C {pfet.sym} 1560 1600 0 0 {name=Nphb_4 model=pmos_lvt nfin=16 l=20n}
C {lab_pin.sym} 1580 1630 0 1 {name=l165 lab=chb}
C {lab_pin.sym} 1540 1600 0 0 {name=l166 lab=cha}
C {lab_pin.sym} 1580 1570 0 1 {name=l167 lab=phb_3}
C {lab_pin.sym} 1580 1600 0 1 {name=l168 lab=vdd}
C {pfet.sym} 0 1760 0 0 {name=Npfh model=pmos_lvt nfin=8 l=20n}
C {lab_pin.sym} 20 1790 0 1 {name=l169 lab=pfh_1}
C {lab_pin.sym} -20 1760 0 0 {name=l170 lab=chb}
C {lab_pin.sym} 20 1730 0 1 {name=l171 lab=vdd}
C {lab_pin.sym} 20 1760 0 1 {name=l172 lab=vdd}
T {gain stage, same Vsg as the load} 110 1750 0 0 0.2 0.2 {}
C {pfet.sym} 520 1760 0 0 {name=Npfh_2 model=pmos_lvt nfin=8 l=20n}
C {lab_pin.sym} 540 1790 0 1 {name=l173 lab=pfh_2}
C {lab_pin.sym} 500 1760 0 0 {name=l174 lab=chb}
C {lab_pin.sym} 540 1730 0 1 {name=l175 lab=pfh_1}
C {lab_pin.sym} 540 1760 0 1 {name=l176 lab=vdd}
C {pfet.sym} 1040 1760 0 0 {name=Npfh_3 model=pmos_lvt nfin=8 l=20n}
C {lab_pin.sym} 1060 1790 0 1 {name=l177 lab=pfh_3}
C {lab_pin.sym} 1020 1760 0 0 {name=l178 lab=chb}
C {lab_pin.sym} 1060 1730 0 1 {name=l179 lab=pfh_2}
C {lab_pin.sym} 1060 1760 0 1 {name=l180 lab=vdd}
C {pfet.sym} 1560 1760 0 0 {name=Npfh_4 model=pmos_lvt nfin=8 l=20n}
C {lab_pin.sym} 1580 1790 0 1 {name=l181 lab=vhib}
C {lab_pin.sym} 1540 1760 0 0 {name=l182 lab=chb}
C {lab_pin.sym} 1580 1730 0 1 {name=l183 lab=pfh_3}
C {lab_pin.sym} 1580 1760 0 1 {name=l184 lab=vdd}
C {nfet.sym} 0 1920 0 0 {name=Nnfh model=nmos_lvt nfin=1 l=20n}
C {lab_pin.sym} 20 1890 0 1 {name=l185 lab=vhib}
C {lab_pin.sym} -20 1920 0 0 {name=l186 lab=nbias}
C {lab_pin.sym} 20 1950 0 1 {name=l187 lab=nfh_1}
C {lab_pin.sym} 20 1920 0 1 {name=l188 lab=vss}
T {gain stage sink, 1.25 uA} 110 1910 0 0 0.2 0.2 {}
C {nfet.sym} 520 1920 0 0 {name=Nnfh_2 model=nmos_lvt nfin=1 l=20n}
C {lab_pin.sym} 540 1890 0 1 {name=l189 lab=nfh_1}
C {lab_pin.sym} 500 1920 0 0 {name=l190 lab=nbias}
C {lab_pin.sym} 540 1950 0 1 {name=l191 lab=vss}
C {lab_pin.sym} 540 1920 0 1 {name=l192 lab=vss}
C {pfet.sym} 1040 1920 0 0 {name=Npoh model=pmos_lvt nfin=2 l=20n}
C {lab_pin.sym} 1060 1950 0 1 {name=l193 lab=vhi}
C {lab_pin.sym} 1020 1920 0 0 {name=l194 lab=vhib}
C {lab_pin.sym} 1060 1890 0 1 {name=l195 lab=vdd}
C {lab_pin.sym} 1060 1920 0 1 {name=l196 lab=vdd}
T {output inverter} 1150 1910 0 0 0.2 0.2 {}
C {nfet.sym} 1560 1920 0 0 {name=Nnoh model=nmos_lvt nfin=2 l=20n}
C {lab_pin.sym} 1580 1890 0 1 {name=l197 lab=vhi}
C {lab_pin.sym} 1540 1920 0 0 {name=l198 lab=vhib}
C {lab_pin.sym} 1580 1950 0 1 {name=l199 lab=vss}
C {lab_pin.sym} 1580 1920 0 1 {name=l200 lab=vss}
T {output inverter} 1670 1910 0 0 0.2 0.2 {}
C {nfet.sym} 0 2080 0 0 {name=Nbtl model=nmos_lvt nfin=24 l=20n}
C {lab_pin.sym} 20 2050 0 1 {name=l201 lab=bt}
C {lab_pin.sym} -20 2080 0 0 {name=l202 lab=nbias}
C {lab_pin.sym} 20 2110 0 1 {name=l203 lab=btl_1}
C {lab_pin.sym} 20 2080 0 1 {name=l204 lab=vss}
T {buffer tail, 17 uA at ss cold to 28 uA, which slews the loop capacitor (0.54 pF under ss passives) at 30 V/us or more} 110 2070 0 0 0.2 0.2 {}
C {nfet.sym} 520 2080 0 0 {name=Nbtl_2 model=nmos_lvt nfin=24 l=20n}
C {lab_pin.sym} 540 2050 0 1 {name=l205 lab=btl_1}
C {lab_pin.sym} 500 2080 0 0 {name=l206 lab=nbias}
C {lab_pin.sym} 540 2110 0 1 {name=l207 lab=vss}
C {lab_pin.sym} 540 2080 0 1 {name=l208 lab=vss}
C {nfet.sym} 1040 2080 0 0 {name=Nbir model=nmos_lvt nfin=24 l=20n}
C {lab_pin.sym} 1060 2050 0 1 {name=l209 lab=bd}
C {lab_pin.sym} 1020 2080 0 0 {name=l210 lab=rpre}
C {lab_pin.sym} 1060 2110 0 1 {name=l211 lab=bir_1}
C {lab_pin.sym} 1060 2080 0 1 {name=l212 lab=vss}
T {buffer pair, offset under 6 mV sigma} 1150 2070 0 0 0.2 0.2 {}
C {nfet.sym} 1560 2080 0 0 {name=Nbir_2 model=nmos_lvt nfin=24 l=20n}
C {lab_pin.sym} 1580 2050 0 1 {name=l213 lab=bir_1}
C {lab_pin.sym} 1540 2080 0 0 {name=l214 lab=rpre}
C {lab_pin.sym} 1580 2110 0 1 {name=l215 lab=bt}
C {lab_pin.sym} 1580 2080 0 1 {name=l216 lab=vss}
C {nfet.sym} 0 2240 0 0 {name=Nbif model=nmos_lvt nfin=24 l=20n}
C {lab_pin.sym} 20 2210 0 1 {name=l217 lab=vpre}
C {lab_pin.sym} -20 2240 0 0 {name=l218 lab=vpre}
C {lab_pin.sym} 20 2270 0 1 {name=l219 lab=bif_1}
C {lab_pin.sym} 20 2240 0 1 {name=l220 lab=vss}
T {buffer pair, unity feedback} 110 2230 0 0 0.2 0.2 {}
C {nfet.sym} 520 2240 0 0 {name=Nbif_2 model=nmos_lvt nfin=24 l=20n}
C {lab_pin.sym} 540 2210 0 1 {name=l221 lab=bif_1}
C {lab_pin.sym} 500 2240 0 0 {name=l222 lab=vpre}
C {lab_pin.sym} 540 2270 0 1 {name=l223 lab=bt}
C {lab_pin.sym} 540 2240 0 1 {name=l224 lab=vss}
C {pfet.sym} 1040 2240 0 0 {name=Nbld model=pmos_lvt nfin=12 l=20n}
C {lab_pin.sym} 1060 2270 0 1 {name=l225 lab=bld_1}
C {lab_pin.sym} 1020 2240 0 0 {name=l226 lab=bd}
C {lab_pin.sym} 1060 2210 0 1 {name=l227 lab=vdd}
C {lab_pin.sym} 1060 2240 0 1 {name=l228 lab=vdd}
T {buffer mirror, Vsg near vdd - vpre} 1150 2230 0 0 0.2 0.2 {}
C {pfet.sym} 1560 2240 0 0 {name=Nbld_2 model=pmos_lvt nfin=12 l=20n}
C {lab_pin.sym} 1580 2270 0 1 {name=l229 lab=bd}
C {lab_pin.sym} 1540 2240 0 0 {name=l230 lab=bd}
C {lab_pin.sym} 1580 2210 0 1 {name=l231 lab=bld_1}
C {lab_pin.sym} 1580 2240 0 1 {name=l232 lab=vdd}
C {pfet.sym} 0 2400 0 0 {name=Nblo model=pmos_lvt nfin=12 l=20n}
C {lab_pin.sym} 20 2430 0 1 {name=l233 lab=blo_1}
C {lab_pin.sym} -20 2400 0 0 {name=l234 lab=bd}
C {lab_pin.sym} 20 2370 0 1 {name=l235 lab=vdd}
C {lab_pin.sym} 20 2400 0 1 {name=l236 lab=vdd}
T {buffer mirror, sources the preset charge} 110 2390 0 0 0.2 0.2 {}
C {pfet.sym} 520 2400 0 0 {name=Nblo_2 model=pmos_lvt nfin=12 l=20n}
C {lab_pin.sym} 540 2430 0 1 {name=l237 lab=vpre}
C {lab_pin.sym} 500 2400 0 0 {name=l238 lab=bd}
C {lab_pin.sym} 540 2370 0 1 {name=l239 lab=blo_1}
C {lab_pin.sym} 540 2400 0 1 {name=l240 lab=vdd}
C {cap.sym} 1040 2400 0 0 {name=Cbuf value=50f}
C {lab_pin.sym} 1040 2370 0 1 {name=l241 lab=vpre}
C {lab_pin.sym} 1040 2430 0 1 {name=l242 lab=vss}
T {keeps the phase margin while the switch is open} 1150 2390 0 0 0.2 0.2 {}
C {wire.sym} 1560 2400 0 0 {name=Cw_rlo value=0.15f}
C {lab_pin.sym} 1560 2400 0 0 {name=l243 lab=rlo}
C {wire.sym} 0 2560 0 0 {name=Cw_rpre value=0.15f}
C {lab_pin.sym} 0 2560 0 0 {name=l244 lab=rpre}
C {wire.sym} 520 2560 0 0 {name=Cw_rhi value=0.15f}
C {lab_pin.sym} 520 2560 0 0 {name=l245 lab=rhi}
C {wire.sym} 1040 2560 0 0 {name=Cw_nbias value=0.15f}
C {lab_pin.sym} 1040 2560 0 0 {name=l246 lab=nbias}
C {wire.sym} 1560 2560 0 0 {name=Cw_cla value=0.15f}
C {lab_pin.sym} 1560 2560 0 0 {name=l247 lab=cla}
C {wire.sym} 0 2720 0 0 {name=Cw_clb value=0.15f}
C {lab_pin.sym} 0 2720 0 0 {name=l248 lab=clb}
C {wire.sym} 520 2720 0 0 {name=Cw_tl value=0.15f}
C {lab_pin.sym} 520 2720 0 0 {name=l249 lab=tl}
C {wire.sym} 1040 2720 0 0 {name=Cw_vlob value=0.15f}
C {lab_pin.sym} 1040 2720 0 0 {name=l250 lab=vlob}
C {wire.sym} 1560 2720 0 0 {name=Cw_cha value=0.15f}
C {lab_pin.sym} 1560 2720 0 0 {name=l251 lab=cha}
C {wire.sym} 0 2880 0 0 {name=Cw_chb value=0.15f}
C {lab_pin.sym} 0 2880 0 0 {name=l252 lab=chb}
C {wire.sym} 520 2880 0 0 {name=Cw_th value=0.15f}
C {lab_pin.sym} 520 2880 0 0 {name=l253 lab=th}
C {wire.sym} 1040 2880 0 0 {name=Cw_vhib value=0.15f}
C {lab_pin.sym} 1040 2880 0 0 {name=l254 lab=vhib}
C {wire.sym} 1560 2880 0 0 {name=Cw_bt value=0.15f}
C {lab_pin.sym} 1560 2880 0 0 {name=l255 lab=bt}
C {wire.sym} 0 3040 0 0 {name=Cw_bd value=0.15f}
C {lab_pin.sym} 0 3040 0 0 {name=l256 lab=bd}
C {wire.sym} 520 3040 0 0 {name=Cw_vctrl value=0.15f}
C {lab_pin.sym} 520 3040 0 0 {name=l257 lab=vctrl}
C {wire.sym} 1040 3040 0 0 {name=Cw_ibias value=0.15f}
C {lab_pin.sym} 1040 3040 0 0 {name=l258 lab=ibias}
C {wire.sym} 1560 3040 0 0 {name=Cw_vpre value=0.15f}
C {lab_pin.sym} 1560 3040 0 0 {name=l259 lab=vpre}
C {wire.sym} 0 3200 0 0 {name=Cw_vlo value=0.15f}
C {lab_pin.sym} 0 3200 0 0 {name=l260 lab=vlo}
C {wire.sym} 520 3200 0 0 {name=Cw_vhi value=0.15f}
C {lab_pin.sym} 520 3200 0 0 {name=l261 lab=vhi}
C {wire.sym} 1040 3200 0 0 {name=Cw_pt0_1 value=0.15f}
C {lab_pin.sym} 1040 3200 0 0 {name=l262 lab=pt0_1}
C {wire.sym} 1560 3200 0 0 {name=Cw_nbm_1 value=0.15f}
C {lab_pin.sym} 1560 3200 0 0 {name=l263 lab=nbm_1}
C {wire.sym} 0 3360 0 0 {name=Cw_ptl_1 value=0.15f}
C {lab_pin.sym} 0 3360 0 0 {name=l264 lab=ptl_1}
C {wire.sym} 520 3360 0 0 {name=Cw_pcl_1 value=0.15f}
C {lab_pin.sym} 520 3360 0 0 {name=l265 lab=pcl_1}
C {wire.sym} 1040 3360 0 0 {name=Cw_pcr_1 value=0.15f}
C {lab_pin.sym} 1040 3360 0 0 {name=l266 lab=pcr_1}
C {wire.sym} 1560 3360 0 0 {name=Cw_nla_1 value=0.15f}
C {lab_pin.sym} 1560 3360 0 0 {name=l267 lab=nla_1}
C {wire.sym} 0 3520 0 0 {name=Cw_nla_2 value=0.15f}
C {lab_pin.sym} 0 3520 0 0 {name=l268 lab=nla_2}
C {wire.sym} 520 3520 0 0 {name=Cw_nla_3 value=0.15f}
C {lab_pin.sym} 520 3520 0 0 {name=l269 lab=nla_3}
C {wire.sym} 1040 3520 0 0 {name=Cw_nlb_1 value=0.15f}
C {lab_pin.sym} 1040 3520 0 0 {name=l270 lab=nlb_1}
C {wire.sym} 1560 3520 0 0 {name=Cw_nlb_2 value=0.15f}
C {lab_pin.sym} 1560 3520 0 0 {name=l271 lab=nlb_2}
C {wire.sym} 0 3680 0 0 {name=Cw_nlb_3 value=0.15f}
C {lab_pin.sym} 0 3680 0 0 {name=l272 lab=nlb_3}
C {wire.sym} 520 3680 0 0 {name=Cw_nfl_1 value=0.15f}
C {lab_pin.sym} 520 3680 0 0 {name=l273 lab=nfl_1}
C {wire.sym} 1040 3680 0 0 {name=Cw_nfl_2 value=0.15f}
C {lab_pin.sym} 1040 3680 0 0 {name=l274 lab=nfl_2}
C {wire.sym} 1560 3680 0 0 {name=Cw_nfl_3 value=0.15f}
C {lab_pin.sym} 1560 3680 0 0 {name=l275 lab=nfl_3}
C {wire.sym} 0 3840 0 0 {name=Cw_pfl_1 value=0.15f}
C {lab_pin.sym} 0 3840 0 0 {name=l276 lab=pfl_1}
C {wire.sym} 520 3840 0 0 {name=Cw_nth_1 value=0.15f}
C {lab_pin.sym} 520 3840 0 0 {name=l277 lab=nth_1}
C {wire.sym} 1040 3840 0 0 {name=Cw_nch_1 value=0.15f}
C {lab_pin.sym} 1040 3840 0 0 {name=l278 lab=nch_1}
C {wire.sym} 1560 3840 0 0 {name=Cw_nrh_1 value=0.15f}
C {lab_pin.sym} 1560 3840 0 0 {name=l279 lab=nrh_1}
C {wire.sym} 0 4000 0 0 {name=Cw_pha_1 value=0.15f}
C {lab_pin.sym} 0 4000 0 0 {name=l280 lab=pha_1}
C {wire.sym} 520 4000 0 0 {name=Cw_pha_2 value=0.15f}
C {lab_pin.sym} 520 4000 0 0 {name=l281 lab=pha_2}
C {wire.sym} 1040 4000 0 0 {name=Cw_pha_3 value=0.15f}
C {lab_pin.sym} 1040 4000 0 0 {name=l282 lab=pha_3}
C {wire.sym} 1560 4000 0 0 {name=Cw_phb_1 value=0.15f}
C {lab_pin.sym} 1560 4000 0 0 {name=l283 lab=phb_1}
C {wire.sym} 0 4160 0 0 {name=Cw_phb_2 value=0.15f}
C {lab_pin.sym} 0 4160 0 0 {name=l284 lab=phb_2}
C {wire.sym} 520 4160 0 0 {name=Cw_phb_3 value=0.15f}
C {lab_pin.sym} 520 4160 0 0 {name=l285 lab=phb_3}
C {wire.sym} 1040 4160 0 0 {name=Cw_pfh_1 value=0.15f}
C {lab_pin.sym} 1040 4160 0 0 {name=l286 lab=pfh_1}
C {wire.sym} 1560 4160 0 0 {name=Cw_pfh_2 value=0.15f}
C {lab_pin.sym} 1560 4160 0 0 {name=l287 lab=pfh_2}
C {wire.sym} 0 4320 0 0 {name=Cw_pfh_3 value=0.15f}
C {lab_pin.sym} 0 4320 0 0 {name=l288 lab=pfh_3}
C {wire.sym} 520 4320 0 0 {name=Cw_nfh_1 value=0.15f}
C {lab_pin.sym} 520 4320 0 0 {name=l289 lab=nfh_1}
C {wire.sym} 1040 4320 0 0 {name=Cw_btl_1 value=0.15f}
C {lab_pin.sym} 1040 4320 0 0 {name=l290 lab=btl_1}
C {wire.sym} 1560 4320 0 0 {name=Cw_bir_1 value=0.15f}
C {lab_pin.sym} 1560 4320 0 0 {name=l291 lab=bir_1}
C {wire.sym} 0 4480 0 0 {name=Cw_bif_1 value=0.15f}
C {lab_pin.sym} 0 4480 0 0 {name=l292 lab=bif_1}
C {wire.sym} 520 4480 0 0 {name=Cw_bld_1 value=0.15f}
C {lab_pin.sym} 520 4480 0 0 {name=l293 lab=bld_1}
C {wire.sym} 1040 4480 0 0 {name=Cw_blo_1 value=0.15f}
C {lab_pin.sym} 1040 4480 0 0 {name=l294 lab=blo_1}
C {ipin.sym} -400 40 0 0 {name=p1 lab=vctrl sim_pinnumber=1}
C {iopin.sym} -400 80 0 0 {name=p2 lab=ibias sim_pinnumber=2}
C {opin.sym} -400 120 0 0 {name=p3 lab=vpre sim_pinnumber=3}
C {opin.sym} -400 160 0 0 {name=p4 lab=vlo sim_pinnumber=4}
C {opin.sym} -400 200 0 0 {name=p5 lab=vhi sim_pinnumber=5}
C {iopin.sym} -400 240 0 0 {name=p6 lab=vdd sim_pinnumber=6}
C {iopin.sym} -400 280 0 0 {name=p7 lab=vss sim_pinnumber=7}
