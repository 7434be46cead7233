v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {Entered from a SPICE netlist by tools/spice_to_sch.py, kept as the schematic from then on} -400 -120 0 0 0.3 0.3 {}
C {pfet.sym} 0 0 0 0 {name=Ns1_pd model=pmos_lvt nfin=2 l=20n}
C {lab_pin.sym} 20 30 0 1 {name=l1 lab=s1_a}
C {lab_pin.sym} -20 0 0 0 {name=l2 lab=half_b}
C {lab_pin.sym} 20 -30 0 1 {name=l3 lab=vdd}
C {lab_pin.sym} 20 0 0 1 {name=l4 lab=vdd}
T {two fins for 3.2 GHz at ss} 110 -10 0 0 0.2 0.2 {}
C {pfet.sym} 520 0 0 0 {name=Ns1_pc model=pmos_lvt nfin=2 l=20n}
C {lab_pin.sym} 540 30 0 1 {name=l5 lab=s1_x}
C {lab_pin.sym} 500 0 0 0 {name=l6 lab=ck}
C {lab_pin.sym} 540 -30 0 1 {name=l7 lab=s1_a}
C {lab_pin.sym} 540 0 0 1 {name=l8 lab=vdd}
T {two fins for 3.2 GHz at ss} 630 -10 0 0 0.2 0.2 {}
C {nfet.sym} 1040 0 0 0 {name=Ns1_nd model=nmos_lvt nfin=1 l=20n}
C {lab_pin.sym} 1060 -30 0 1 {name=l9 lab=s1_x}
C {lab_pin.sym} 1020 0 0 0 {name=l10 lab=half_b}
C {lab_pin.sym} 1060 30 0 1 {name=l11 lab=vss}
C {lab_pin.sym} 1060 0 0 1 {name=l12 lab=vss}
T {minimum, pulls x against the stacked pull-up} 1150 -10 0 0 0.2 0.2 {}
C {pfet.sym} 1560 0 0 0 {name=Ns1_pp model=pmos_lvt nfin=2 l=20n}
C {lab_pin.sym} 1580 30 0 1 {name=l13 lab=s1_y}
C {lab_pin.sym} 1540 0 0 0 {name=l14 lab=ck}
C {lab_pin.sym} 1580 -30 0 1 {name=l15 lab=vdd}
C {lab_pin.sym} 1580 0 0 1 {name=l16 lab=vdd}
T {two fins for 3.2 GHz at ss} 1670 -10 0 0 0.2 0.2 {}
C {nfet.sym} 0 160 0 0 {name=Ns1_nx model=nmos_lvt nfin=2 l=20n}
C {lab_pin.sym} 20 130 0 1 {name=l17 lab=s1_y}
C {lab_pin.sym} -20 160 0 0 {name=l18 lab=s1_x}
C {lab_pin.sym} 20 190 0 1 {name=l19 lab=s1_b}
C {lab_pin.sym} 20 160 0 1 {name=l20 lab=vss}
T {two fins for 3.2 GHz at ss} 110 150 0 0 0.2 0.2 {}
C {nfet.sym} 520 160 0 0 {name=Ns1_nc model=nmos_lvt nfin=2 l=20n}
C {lab_pin.sym} 540 130 0 1 {name=l21 lab=s1_b}
C {lab_pin.sym} 500 160 0 0 {name=l22 lab=ck}
C {lab_pin.sym} 540 190 0 1 {name=l23 lab=vss}
C {lab_pin.sym} 540 160 0 1 {name=l24 lab=vss}
T {two fins for 3.2 GHz at ss} 630 150 0 0 0.2 0.2 {}
C {pfet.sym} 1040 160 0 0 {name=Ns1_py model=pmos_lvt nfin=2 l=20n}
C {lab_pin.sym} 1060 190 0 1 {name=l25 lab=half_b}
C {lab_pin.sym} 1020 160 0 0 {name=l26 lab=s1_y}
C {lab_pin.sym} 1060 130 0 1 {name=l27 lab=vdd}
C {lab_pin.sym} 1060 160 0 1 {name=l28 lab=vdd}
T {two fins for 3.2 GHz at ss} 1150 150 0 0 0.2 0.2 {}
C {nfet.sym} 1560 160 0 0 {name=Ns1_ne model=nmos_lvt nfin=2 l=20n}
C {lab_pin.sym} 1580 130 0 1 {name=l29 lab=half_b}
C {lab_pin.sym} 1540 160 0 0 {name=l30 lab=ck}
C {lab_pin.sym} 1580 190 0 1 {name=l31 lab=s1_e}
C {lab_pin.sym} 1580 160 0 1 {name=l32 lab=vss}
T {two fins for 3.2 GHz at ss} 1670 150 0 0 0.2 0.2 {}
C {nfet.sym} 0 320 0 0 {name=Ns1_ny model=nmos_lvt nfin=2 l=20n}
C {lab_pin.sym} 20 290 0 1 {name=l33 lab=s1_e}
C {lab_pin.sym} -20 320 0 0 {name=l34 lab=s1_y}
C {lab_pin.sym} 20 350 0 1 {name=l35 lab=vss}
C {lab_pin.sym} 20 320 0 1 {name=l36 lab=vss}
T {two fins for 3.2 GHz at ss} 110 310 0 0 0.2 0.2 {}
C {pfet.sym} 520 320 0 0 {name=Ns2_pd model=pmos_lvt nfin=1 l=20n}
C {lab_pin.sym} 540 350 0 1 {name=l37 lab=s2_a}
C {lab_pin.sym} 500 320 0 0 {name=l38 lab=quarter_b}
C {lab_pin.sym} 540 290 0 1 {name=l39 lab=vdd}
C {lab_pin.sym} 540 320 0 1 {name=l40 lab=vdd}
T {minimum, clocked at half rate} 630 310 0 0 0.2 0.2 {}
C {pfet.sym} 1040 320 0 0 {name=Ns2_pc model=pmos_lvt nfin=1 l=20n}
C {lab_pin.sym} 1060 350 0 1 {name=l41 lab=s2_x}
C {lab_pin.sym} 1020 320 0 0 {name=l42 lab=half_b}
C {lab_pin.sym} 1060 290 0 1 {name=l43 lab=s2_a}
C {lab_pin.sym} 1060 320 0 1 {name=l44 lab=vdd}
T {minimum, clocked at half rate} 1150 310 0 0 0.2 0.2 {}
C {nfet.sym} 1560 320 0 0 {name=Ns2_nd model=nmos_lvt nfin=1 l=20n}
C {lab_pin.sym} 1580 290 0 1 {name=l45 lab=s2_x}
C {lab_pin.sym} 1540 320 0 0 {name=l46 lab=quarter_b}
C {lab_pin.sym} 1580 350 0 1 {name=l47 lab=vss}
C {lab_pin.sym} 1580 320 0 1 {name=l48 lab=vss}
T {minimum, pulls x against the stacked pull-up} 1670 310 0 0 0.2 0.2 {}
C {pfet.sym} 0 480 0 0 {name=Ns2_pp model=pmos_lvt nfin=1 l=20n}
C {lab_pin.sym} 20 510 0 1 {name=l49 lab=s2_y}
C {lab_pin.sym} -20 480 0 0 {name=l50 lab=half_b}
C {lab_pin.sym} 20 450 0 1 {name=l51 lab=vdd}
C {lab_pin.sym} 20 480 0 1 {name=l52 lab=vdd}
T {minimum, clocked at half rate} 110 470 0 0 0.2 0.2 {}
C {nfet.sym} 520 480 0 0 {name=Ns2_nx model=nmos_lvt nfin=1 l=20n}
C {lab_pin.sym} 540 450 0 1 {name=l53 lab=s2_y}
C {lab_pin.sym} 500 480 0 0 {name=l54 lab=s2_x}
C {lab_pin.sym} 540 510 0 1 {name=l55 lab=s2_b}
C {lab_pin.sym} 540 480 0 1 {name=l56 lab=vss}
T {minimum, clocked at half rate} 630 470 0 0 0.2 0.2 {}
C {nfet.sym} 1040 480 0 0 {name=Ns2_nc model=nmos_lvt nfin=1 l=20n}
C {lab_pin.sym} 1060 450 0 1 {name=l57 lab=s2_b}
C {lab_pin.sym} 1020 480 0 0 {name=l58 lab=half_b}
C {lab_pin.sym} 1060 510 0 1 {name=l59 lab=vss}
C {lab_pin.sym} 1060 480 0 1 {name=l60 lab=vss}
T {minimum, clocked at half rate} 1150 470 0 0 0.2 0.2 {}
C {pfet.sym} 1560 480 0 0 {name=Ns2_py model=pmos_lvt nfin=1 l=20n}
C {lab_pin.sym} 1580 510 0 1 {name=l61 lab=quarter_b}
C {lab_pin.sym} 1540 480 0 0 {name=l62 lab=s2_y}
C {lab_pin.sym} 1580 450 0 1 {name=l63 lab=vdd}
C {lab_pin.sym} 1580 480 0 1 {name=l64 lab=vdd}
T {minimum, clocked at half rate} 1670 470 0 0 0.2 0.2 {}
C {nfet.sym} 0 640 0 0 {name=Ns2_ne model=nmos_lvt nfin=1 l=20n}
C {lab_pin.sym} 20 610 0 1 {name=l65 lab=quarter_b}
C {lab_pin.sym} -20 640 0 0 {name=l66 lab=half_b}
C {lab_pin.sym} 20 670 0 1 {name=l67 lab=s2_e}
C {lab_pin.sym} 20 640 0 1 {name=l68 lab=vss}
T {minimum, clocked at half rate} 110 630 0 0 0.2 0.2 {}
C {nfet.sym} 520 640 0 0 {name=Ns2_ny model=nmos_lvt nfin=1 l=20n}
C {lab_pin.sym} 540 610 0 1 {name=l69 lab=s2_e}
C {lab_pin.sym} 500 640 0 0 {name=l70 lab=s2_y}
C {lab_pin.sym} 540 670 0 1 {name=l71 lab=vss}
C {lab_pin.sym} 540 640 0 1 {name=l72 lab=vss}
T {minimum, clocked at half rate} 630 630 0 0 0.2 0.2 {}
C {pfet.sym} 1040 640 0 0 {name=Ns3_pd model=pmos_lvt nfin=1 l=20n}
C {lab_pin.sym} 1060 670 0 1 {name=l73 lab=s3_a}
C {lab_pin.sym} 1020 640 0 0 {name=l74 lab=eighth_b}
C {lab_pin.sym} 1060 610 0 1 {name=l75 lab=vdd}
C {lab_pin.sym} 1060 640 0 1 {name=l76 lab=vdd}
T {minimum, clocked at quarter rate} 1150 630 0 0 0.2 0.2 {}
C {pfet.sym} 1560 640 0 0 {name=Ns3_pc model=pmos_lvt nfin=1 l=20n}
C {lab_pin.sym} 1580 670 0 1 {name=l77 lab=s3_x}
C {lab_pin.sym} 1540 640 0 0 {name=l78 lab=quarter_b}
C {lab_pin.sym} 1580 610 0 1 {name=l79 lab=s3_a}
C {lab_pin.sym} 1580 640 0 1 {name=l80 lab=vdd}
T {minimum, clocked at quarter rate} 1670 630 0 0 0.2 0.2 {}
C {nfet.sym} 0 800 0 0 {name=Ns3_nd model=nmos_lvt nfin=1 l=20n}
C {lab_pin.sym} 20 770 0 1 {name=l81 lab=s3_x}
C {lab_pin.sym} -20 800 0 0 {name=l82 lab=eighth_b}
C {lab_pin.sym} 20 830 0 1 {name=l83 lab=vss}
C {lab_pin.sym} 20 800 0 1 {name=l84 lab=vss}
T {minimum, pulls x against the stacked pull-up} 110 790 0 0 0.2 0.2 {}
C {pfet.sym} 520 800 0 0 {name=Ns3_pp model=pmos_lvt nfin=1 l=20n}
C {lab_pin.sym} 540 830 0 1 {name=l85 lab=s3_y}
C {lab_pin.sym} 500 800 0 0 {name=l86 lab=quarter_b}
C {lab_pin.sym} 540 770 0 1 {name=l87 lab=vdd}
C {lab_pin.sym} 540 800 0 1 {name=l88 lab=vdd}
T {minimum, clocked at quarter rate} 630 790 0 0 0.2 0.2 {}
C {nfet.sym} 1040 800 0 0 {name=Ns3_nx model=nmos_lvt nfin=1 l=20n}
C {lab_pin.sym} 1060 770 0 1 {name=l89 lab=s3_y}
C {lab_pin.sym} 1020 800 0 0 {name=l90 lab=s3_x}
C {lab_pin.sym} 1060 830 0 1 {name=l91 lab=s3_b}
C {lab_pin.sym} 1060 800 0 1 {name=l92 lab=vss}
T {minimum, clocked at quarter rate} 1150 790 0 0 0.2 0.2 {}
C {nfet.sym} 1560 800 0 0 {name=Ns3_nc model=nmos_lvt nfin=1 l=20n}
C {lab_pin.sym} 1580 770 0 1 {name=l93 lab=s3_b}
C {lab_pin.sym} 1540 800 0 0 {name=l94 lab=quarter_b}
C {lab_pin.sym} 1580 830 0 1 {name=l95 lab=vss}
C {lab_pin.sym} 1580 800 0 1 {name=l96 lab=vss}
T {minimum, clocked at quarter rate} 1670 790 0 0 0.2 0.2 {}
C {pfet.sym} 0 960 0 0 {name=Ns3_py model=pmos_lvt nfin=1 l=20n}
C {lab_pin.sym} 20 990 0 1 {name=l97 lab=eighth_b}
C {lab_pin.sym} -20 960 0 0 {name=l98 lab=s3_y}
C {lab_pin.sym} 20 930 0 1 {name=l99 lab=vdd}
C {lab_pin.sym} 20 960 0 1 {name=l100 lab=vdd}
T {minimum, clocked at quarter rate} 110 950 0 0 0.2 0.2 {}
C {nfet.sym} 520 960 0 0 {name=Ns3_ne model=nmos_lvt nfin=1 l=20n}
C {lab_pin.sym} 540 930 0 1 {name=l101 lab=eighth_b}
C {lab_pin.sym} 500 960 0 0 {name=l102 lab=quarter_b}
C {lab_pin.sym} 540 990 0 1 {name=l103 lab=s3_e}
C {lab_pin.sym} 540 960 0 1 {name=l104 lab=vss}
T {minimum, clocked at quarter rate} 630 950 0 0 0.2 0.2 {}
C {nfet.sym} 1040 960 0 0 {name=Ns3_ny model=nmos_lvt nfin=1 l=20n}
C {lab_pin.sym} 1060 930 0 1 {name=l105 lab=s3_e}
C {lab_pin.sym} 1020 960 0 0 {name=l106 lab=s3_y}
C {lab_pin.sym} 1060 990 0 1 {name=l107 lab=vss}
C {lab_pin.sym} 1060 960 0 1 {name=l108 lab=vss}
T {minimum, clocked at quarter rate} 1150 950 0 0 0.2 0.2 {}
C {pfet.sym} 1560 960 0 0 {name=Nbuf_in_p model=pmos_lvt nfin=1 l=20n}
C {lab_pin.sym} 1580 990 0 1 {name=l109 lab=eighth}
C {lab_pin.sym} 1540 960 0 0 {name=l110 lab=eighth_b}
C {lab_pin.sym} 1580 930 0 1 {name=l111 lab=vdd}
C {lab_pin.sym} 1580 960 0 1 {name=l112 lab=vdd}
T {minimum, isolates the dynamic output node} 1670 950 0 0 0.2 0.2 {}
C {nfet.sym} 0 1120 0 0 {name=Nbuf_in_n model=nmos_lvt nfin=1 l=20n}
C {lab_pin.sym} 20 1090 0 1 {name=l113 lab=eighth}
C {lab_pin.sym} -20 1120 0 0 {name=l114 lab=eighth_b}
C {lab_pin.sym} 20 1150 0 1 {name=l115 lab=vss}
C {lab_pin.sym} 20 1120 0 1 {name=l116 lab=vss}
T {minimum, isolates the dynamic output node} 110 1110 0 0 0.2 0.2 {}
C {pfet.sym} 520 1120 0 0 {name=Nbuf_out_p model=pmos_lvt nfin=3 l=20n}
C {lab_pin.sym} 540 1150 0 1 {name=l117 lab=clk_div}
C {lab_pin.sym} 500 1120 0 0 {name=l118 lab=eighth}
C {lab_pin.sym} 540 1090 0 1 {name=l119 lab=vdd}
C {lab_pin.sym} 540 1120 0 1 {name=l120 lab=vdd}
T {drives about 5 fF with a 20 ps edge} 630 1110 0 0 0.2 0.2 {}
C {nfet.sym} 1040 1120 0 0 {name=Nbuf_out_n model=nmos_lvt nfin=3 l=20n}
C {lab_pin.sym} 1060 1090 0 1 {name=l121 lab=clk_div}
C {lab_pin.sym} 1020 1120 0 0 {name=l122 lab=eighth}
C {lab_pin.sym} 1060 1150 0 1 {name=l123 lab=vss}
C {lab_pin.sym} 1060 1120 0 1 {name=l124 lab=vss}
T {drives about 5 fF with a 20 ps edge} 1150 1110 0 0 0.2 0.2 {}
C {wire.sym} 1560 1120 0 0 {name=Cw_s1_a value=0.15f}
C {lab_pin.sym} 1560 1120 0 0 {name=l125 lab=s1_a}
C {wire.sym} 0 1280 0 0 {name=Cw_half_b value=0.15f}
C {lab_pin.sym} 0 1280 0 0 {name=l126 lab=half_b}
C {wire.sym} 520 1280 0 0 {name=Cw_s1_x value=0.15f}
C {lab_pin.sym} 520 1280 0 0 {name=l127 lab=s1_x}
C {wire.sym} 1040 1280 0 0 {name=Cw_ck value=0.15f}
C {lab_pin.sym} 1040 1280 0 0 {name=l128 lab=ck}
C {wire.sym} 1560 1280 0 0 {name=Cw_s1_y value=0.15f}
C {lab_pin.sym} 1560 1280 0 0 {name=l129 lab=s1_y}
C {wire.sym} 0 1440 0 0 {name=Cw_s1_b value=0.15f}
C {lab_pin.sym} 0 1440 0 0 {name=l130 lab=s1_b}
C {wire.sym} 520 1440 0 0 {name=Cw_s1_e value=0.15f}
C {lab_pin.sym} 520 1440 0 0 {name=l131 lab=s1_e}
C {wire.sym} 1040 1440 0 0 {name=Cw_s2_a value=0.15f}
C {lab_pin.sym} 1040 1440 0 0 {name=l132 lab=s2_a}
C {wire.sym} 1560 1440 0 0 {name=Cw_quarter_b value=0.15f}
C {lab_pin.sym} 1560 1440 0 0 {name=l133 lab=quarter_b}
C {wire.sym} 0 1600 0 0 {name=Cw_s2_x value=0.15f}
C {lab_pin.sym} 0 1600 0 0 {name=l134 lab=s2_x}
C {wire.sym} 520 1600 0 0 {name=Cw_s2_y value=0.15f}
C {lab_pin.sym} 520 1600 0 0 {name=l135 lab=s2_y}
C {wire.sym} 1040 1600 0 0 {name=Cw_s2_b value=0.15f}
C {lab_pin.sym} 1040 1600 0 0 {name=l136 lab=s2_b}
C {wire.sym} 1560 1600 0 0 {name=Cw_s2_e value=0.15f}
C {lab_pin.sym} 1560 1600 0 0 {name=l137 lab=s2_e}
C {wire.sym} 0 1760 0 0 {name=Cw_s3_a value=0.15f}
C {lab_pin.sym} 0 1760 0 0 {name=l138 lab=s3_a}
C {wire.sym} 520 1760 0 0 {name=Cw_eighth_b value=0.15f}
C {lab_pin.sym} 520 1760 0 0 {name=l139 lab=eighth_b}
C {wire.sym} 1040 1760 0 0 {name=Cw_s3_x value=0.15f}
C {lab_pin.sym} 1040 1760 0 0 {name=l140 lab=s3_x}
C {wire.sym} 1560 1760 0 0 {name=Cw_s3_y value=0.15f}
C {lab_pin.sym} 1560 1760 0 0 {name=l141 lab=s3_y}
C {wire.sym} 0 1920 0 0 {name=Cw_s3_b value=0.15f}
C {lab_pin.sym} 0 1920 0 0 {name=l142 lab=s3_b}
C {wire.sym} 520 1920 0 0 {name=Cw_s3_e value=0.15f}
C {lab_pin.sym} 520 1920 0 0 {name=l143 lab=s3_e}
C {wire.sym} 1040 1920 0 0 {name=Cw_eighth value=0.15f}
C {lab_pin.sym} 1040 1920 0 0 {name=l144 lab=eighth}
C {wire.sym} 1560 1920 0 0 {name=Cw_clk_div value=0.15f}
C {lab_pin.sym} 1560 1920 0 0 {name=l145 lab=clk_div}
C {ipin.sym} -400 40 0 0 {name=p1 lab=ck sim_pinnumber=1}
C {opin.sym} -400 80 0 0 {name=p2 lab=clk_div sim_pinnumber=2}
C {iopin.sym} -400 120 0 0 {name=p3 lab=vdd sim_pinnumber=3}
C {iopin.sym} -400 160 0 0 {name=p4 lab=vss sim_pinnumber=4}
