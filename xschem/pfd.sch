v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {Entered from a SPICE netlist by tools/spice_to_sch.py, kept as the schematic from then on} -400 -120 0 0 0.3 0.3 {}
C {pfet.sym} 0 0 0 0 {name=Nref_in_p model=pmos_lvt nfin=2 l=20n}
C {lab_pin.sym} 20 30 0 1 {name=l1 lab=ref_b}
C {lab_pin.sym} -20 0 0 0 {name=l2 lab=ref}
C {lab_pin.sym} 20 -30 0 1 {name=l3 lab=vdd}
C {lab_pin.sym} 20 0 0 1 {name=l4 lab=vdd}
T {3 fins, the input load the line buffer sees} 110 -10 0 0 0.2 0.2 {}
C {nfet.sym} 520 0 0 0 {name=Nref_in_n model=nmos_lvt nfin=1 l=20n}
C {lab_pin.sym} 540 -30 0 1 {name=l5 lab=ref_b}
C {lab_pin.sym} 500 0 0 0 {name=l6 lab=ref}
C {lab_pin.sym} 540 30 0 1 {name=l7 lab=vss}
C {lab_pin.sym} 540 0 0 1 {name=l8 lab=vss}
T {3 fins, the input load the line buffer sees} 630 -10 0 0 0.2 0.2 {}
C {pfet.sym} 1040 0 0 0 {name=Nref_ck_p model=pmos_lvt nfin=2 l=20n}
C {lab_pin.sym} 1060 30 0 1 {name=l9 lab=ref_ck}
C {lab_pin.sym} 1020 0 0 0 {name=l10 lab=ref_b}
C {lab_pin.sym} 1060 -30 0 1 {name=l11 lab=vdd}
C {lab_pin.sym} 1060 0 0 1 {name=l12 lab=vdd}
T {minimum, near equal rise and fall} 1150 -10 0 0 0.2 0.2 {}
C {nfet.sym} 1560 0 0 0 {name=Nref_ck_n model=nmos_lvt nfin=1 l=20n}
C {lab_pin.sym} 1580 -30 0 1 {name=l13 lab=ref_ck}
C {lab_pin.sym} 1540 0 0 0 {name=l14 lab=ref_b}
C {lab_pin.sym} 1580 30 0 1 {name=l15 lab=vss}
C {lab_pin.sym} 1580 0 0 1 {name=l16 lab=vss}
T {minimum, near equal rise and fall} 1670 -10 0 0 0.2 0.2 {}
C {pfet.sym} 0 160 0 0 {name=Nref_ckb_p model=pmos_lvt nfin=2 l=20n}
C {lab_pin.sym} 20 190 0 1 {name=l17 lab=ref_ckb}
C {lab_pin.sym} -20 160 0 0 {name=l18 lab=ref_ck}
C {lab_pin.sym} 20 130 0 1 {name=l19 lab=vdd}
C {lab_pin.sym} 20 160 0 1 {name=l20 lab=vdd}
T {minimum, near equal rise and fall} 110 150 0 0 0.2 0.2 {}
C {nfet.sym} 520 160 0 0 {name=Nref_ckb_n model=nmos_lvt nfin=1 l=20n}
C {lab_pin.sym} 540 130 0 1 {name=l21 lab=ref_ckb}
C {lab_pin.sym} 500 160 0 0 {name=l22 lab=ref_ck}
C {lab_pin.sym} 540 190 0 1 {name=l23 lab=vss}
C {lab_pin.sym} 540 160 0 1 {name=l24 lab=vss}
T {minimum, near equal rise and fall} 630 150 0 0 0.2 0.2 {}
C {nfet.sym} 1040 160 0 0 {name=Nup_master_clock_n model=nmos_lvt nfin=1 l=20n}
C {lab_pin.sym} 1060 130 0 1 {name=l25 lab=up_master_b}
C {lab_pin.sym} 1020 160 0 0 {name=l26 lab=ref_ckb}
C {lab_pin.sym} 1060 190 0 1 {name=l27 lab=vss}
C {lab_pin.sym} 1060 160 0 1 {name=l28 lab=vss}
T {sets the master while the clock is low} 1150 150 0 0 0.2 0.2 {}
C {nfet.sym} 1560 160 0 0 {name=Nup_master_hold_n model=nmos_lvt nfin=1 l=20n}
C {lab_pin.sym} 1580 130 0 1 {name=l29 lab=up_master_b}
C {lab_pin.sym} 1540 160 0 0 {name=l30 lab=up_master}
C {lab_pin.sym} 1580 190 0 1 {name=l31 lab=up_master_n}
C {lab_pin.sym} 1580 160 0 1 {name=l32 lab=vss}
T {hold path only} 1670 150 0 0 0.2 0.2 {}
C {nfet.sym} 0 320 0 0 {name=Nup_master_reset_n model=nmos_lvt nfin=1 l=20n}
C {lab_pin.sym} 20 290 0 1 {name=l33 lab=up_master_n}
C {lab_pin.sym} -20 320 0 0 {name=l34 lab=rstb}
C {lab_pin.sym} 20 350 0 1 {name=l35 lab=vss}
C {lab_pin.sym} 20 320 0 1 {name=l36 lab=vss}
T {hold path only} 110 310 0 0 0.2 0.2 {}
C {pfet.sym} 520 320 0 0 {name=Nup_master_clock_p model=pmos_lvt nfin=2 l=20n}
C {lab_pin.sym} 540 350 0 1 {name=l37 lab=up_master_p}
C {lab_pin.sym} 500 320 0 0 {name=l38 lab=ref_ckb}
C {lab_pin.sym} 540 290 0 1 {name=l39 lab=vdd}
C {lab_pin.sym} 540 320 0 1 {name=l40 lab=vdd}
T {clear path, 2 fins in a two-high stack} 630 310 0 0 0.2 0.2 {}
C {pfet.sym} 1040 320 0 0 {name=Nup_master_hold_p model=pmos_lvt nfin=2 l=20n}
C {lab_pin.sym} 1060 350 0 1 {name=l41 lab=up_master_b}
C {lab_pin.sym} 1020 320 0 0 {name=l42 lab=up_master}
C {lab_pin.sym} 1060 290 0 1 {name=l43 lab=up_master_p}
C {lab_pin.sym} 1060 320 0 1 {name=l44 lab=vdd}
T {clear path, 2 fins in a two-high stack} 1150 310 0 0 0.2 0.2 {}
C {pfet.sym} 1560 320 0 0 {name=Nup_master_reset_p model=pmos_lvt nfin=2 l=20n}
C {lab_pin.sym} 1580 350 0 1 {name=l45 lab=up_master_b}
C {lab_pin.sym} 1540 320 0 0 {name=l46 lab=rstb}
C {lab_pin.sym} 1580 290 0 1 {name=l47 lab=up_master_p}
C {lab_pin.sym} 1580 320 0 1 {name=l48 lab=vdd}
T {clear path, 2 fins in a two-high stack} 1670 310 0 0 0.2 0.2 {}
C {pfet.sym} 0 480 0 0 {name=Nup_master_inv_p model=pmos_lvt nfin=2 l=20n}
C {lab_pin.sym} 20 510 0 1 {name=l49 lab=up_master}
C {lab_pin.sym} -20 480 0 0 {name=l50 lab=up_master_b}
C {lab_pin.sym} 20 450 0 1 {name=l51 lab=vdd}
C {lab_pin.sym} 20 480 0 1 {name=l52 lab=vdd}
T {minimum} 110 470 0 0 0.2 0.2 {}
C {nfet.sym} 520 480 0 0 {name=Nup_master_inv_n model=nmos_lvt nfin=1 l=20n}
C {lab_pin.sym} 540 450 0 1 {name=l53 lab=up_master}
C {lab_pin.sym} 500 480 0 0 {name=l54 lab=up_master_b}
C {lab_pin.sym} 540 510 0 1 {name=l55 lab=vss}
C {lab_pin.sym} 540 480 0 1 {name=l56 lab=vss}
T {minimum} 630 470 0 0 0.2 0.2 {}
C {nfet.sym} 1040 480 0 0 {name=Nup_slave_reset_n model=nmos_lvt nfin=2 l=20n}
C {lab_pin.sym} 1060 450 0 1 {name=l57 lab=up_qb}
C {lab_pin.sym} 1020 480 0 0 {name=l58 lab=rstb}
C {lab_pin.sym} 1060 510 0 1 {name=l59 lab=up_slave_n}
C {lab_pin.sym} 1060 480 0 1 {name=l60 lab=vss}
T {set path, 2 fins in a three-high stack} 1150 470 0 0 0.2 0.2 {}
C {nfet.sym} 1560 480 0 0 {name=Nup_slave_hold_n model=nmos_lvt nfin=1 l=20n}
C {lab_pin.sym} 1580 450 0 1 {name=l61 lab=up_slave_n}
C {lab_pin.sym} 1540 480 0 0 {name=l62 lab=up_q}
C {lab_pin.sym} 1580 510 0 1 {name=l63 lab=vss}
C {lab_pin.sym} 1580 480 0 1 {name=l64 lab=vss}
T {hold path only} 1670 470 0 0 0.2 0.2 {}
C {nfet.sym} 0 640 0 0 {name=Nup_slave_clock_n model=nmos_lvt nfin=2 l=20n}
C {lab_pin.sym} 20 610 0 1 {name=l65 lab=up_slave_n}
C {lab_pin.sym} -20 640 0 0 {name=l66 lab=ref_ck}
C {lab_pin.sym} 20 670 0 1 {name=l67 lab=up_slave_m}
C {lab_pin.sym} 20 640 0 1 {name=l68 lab=vss}
T {set path, 2 fins in a three-high stack} 110 630 0 0 0.2 0.2 {}
C {nfet.sym} 520 640 0 0 {name=Nup_slave_master_n model=nmos_lvt nfin=2 l=20n}
C {lab_pin.sym} 540 610 0 1 {name=l69 lab=up_slave_m}
C {lab_pin.sym} 500 640 0 0 {name=l70 lab=up_master}
C {lab_pin.sym} 540 670 0 1 {name=l71 lab=vss}
C {lab_pin.sym} 540 640 0 1 {name=l72 lab=vss}
T {set path, 2 fins in a three-high stack} 630 630 0 0 0.2 0.2 {}
C {pfet.sym} 1040 640 0 0 {name=Nup_slave_reset_p model=pmos_lvt nfin=3 l=20n}
C {lab_pin.sym} 1060 670 0 1 {name=l73 lab=up_qb}
C {lab_pin.sym} 1020 640 0 0 {name=l74 lab=rstb}
C {lab_pin.sym} 1060 610 0 1 {name=l75 lab=vdd}
C {lab_pin.sym} 1060 640 0 1 {name=l76 lab=vdd}
T {clear edge, sets the end of the overlap pulse} 1150 630 0 0 0.2 0.2 {}
C {pfet.sym} 1560 640 0 0 {name=Nup_slave_hold_p model=pmos_lvt nfin=2 l=20n}
C {lab_pin.sym} 1580 670 0 1 {name=l77 lab=up_slave_p}
C {lab_pin.sym} 1540 640 0 0 {name=l78 lab=up_q}
C {lab_pin.sym} 1580 610 0 1 {name=l79 lab=vdd}
C {lab_pin.sym} 1580 640 0 1 {name=l80 lab=vdd}
T {keeps qb high after the clear} 1670 630 0 0 0.2 0.2 {}
C {pfet.sym} 0 800 0 0 {name=Nup_slave_clock_p model=pmos_lvt nfin=1 l=20n}
C {lab_pin.sym} 20 830 0 1 {name=l81 lab=up_qb}
C {lab_pin.sym} -20 800 0 0 {name=l82 lab=ref_ck}
C {lab_pin.sym} 20 770 0 1 {name=l83 lab=up_slave_p}
C {lab_pin.sym} 20 800 0 1 {name=l84 lab=vdd}
T {hold path only} 110 790 0 0 0.2 0.2 {}
C {pfet.sym} 520 800 0 0 {name=Nup_slave_master_p model=pmos_lvt nfin=1 l=20n}
C {lab_pin.sym} 540 830 0 1 {name=l85 lab=up_qb}
C {lab_pin.sym} 500 800 0 0 {name=l86 lab=up_master}
C {lab_pin.sym} 540 770 0 1 {name=l87 lab=up_slave_p}
C {lab_pin.sym} 540 800 0 1 {name=l88 lab=vdd}
T {hold path only} 630 790 0 0 0.2 0.2 {}
C {pfet.sym} 1040 800 0 0 {name=Nup_q_p model=pmos_lvt nfin=2 l=20n}
C {lab_pin.sym} 1060 830 0 1 {name=l89 lab=up_q}
C {lab_pin.sym} 1020 800 0 0 {name=l90 lab=up_qb}
C {lab_pin.sym} 1060 770 0 1 {name=l91 lab=vdd}
C {lab_pin.sym} 1060 800 0 1 {name=l92 lab=vdd}
T {minimum, feeds the hold path and the reset gate} 1150 790 0 0 0.2 0.2 {}
C {nfet.sym} 1560 800 0 0 {name=Nup_q_n model=nmos_lvt nfin=1 l=20n}
C {lab_pin.sym} 1580 770 0 1 {name=l93 lab=up_q}
C {lab_pin.sym} 1540 800 0 0 {name=l94 lab=up_qb}
C {lab_pin.sym} 1580 830 0 1 {name=l95 lab=vss}
C {lab_pin.sym} 1580 800 0 1 {name=l96 lab=vss}
T {minimum, feeds the hold path and the reset gate} 1670 790 0 0 0.2 0.2 {}
C {pfet.sym} 0 960 0 0 {name=Nupb_pre_p model=pmos_lvt nfin=3 l=20n}
C {lab_pin.sym} 20 990 0 1 {name=l97 lab=upb_pre}
C {lab_pin.sym} -20 960 0 0 {name=l98 lab=up_qb}
C {lab_pin.sym} 20 930 0 1 {name=l99 lab=vdd}
C {lab_pin.sym} 20 960 0 1 {name=l100 lab=vdd}
T {p to n ratio trimmed for the crossing skew} 110 950 0 0 0.2 0.2 {}
C {nfet.sym} 520 960 0 0 {name=Nupb_pre_n model=nmos_lvt nfin=1 l=20n}
C {lab_pin.sym} 540 930 0 1 {name=l101 lab=upb_pre}
C {lab_pin.sym} 500 960 0 0 {name=l102 lab=up_qb}
C {lab_pin.sym} 540 990 0 1 {name=l103 lab=vss}
C {lab_pin.sym} 540 960 0 1 {name=l104 lab=vss}
T {p to n ratio trimmed for the crossing skew} 630 950 0 0 0.2 0.2 {}
C {nfet.sym} 1040 960 0 0 {name=Nup_pass_n model=nmos_lvt nfin=1 l=20n}
C {lab_pin.sym} 1060 930 0 1 {name=l105 lab=up_pre}
C {lab_pin.sym} 1020 960 0 0 {name=l106 lab=vdd}
C {lab_pin.sym} 1060 990 0 1 {name=l107 lab=up_qb}
C {lab_pin.sym} 1060 960 0 1 {name=l108 lab=vss}
T {delay match to the inverter, falling edge} 1150 950 0 0 0.2 0.2 {}
C {pfet.sym} 1560 960 0 0 {name=Nup_pass_p model=pmos_lvt nfin=2 l=20n}
C {lab_pin.sym} 1580 990 0 1 {name=l109 lab=up_pre}
C {lab_pin.sym} 1540 960 0 0 {name=l110 lab=vss}
C {lab_pin.sym} 1580 930 0 1 {name=l111 lab=up_qb}
C {lab_pin.sym} 1580 960 0 1 {name=l112 lab=vdd}
T {delay match to the inverter, rising edge} 1670 950 0 0 0.2 0.2 {}
C {pfet.sym} 0 1120 0 0 {name=Nup_drive_p model=pmos_lvt nfin=4 l=20n}
C {lab_pin.sym} 20 1150 0 1 {name=l113 lab=up}
C {lab_pin.sym} -20 1120 0 0 {name=l114 lab=up_pre}
C {lab_pin.sym} 20 1090 0 1 {name=l115 lab=vdd}
C {lab_pin.sym} 20 1120 0 1 {name=l116 lab=vdd}
T {drives 1.5 fF and two 4-fin switch gates} 110 1110 0 0 0.2 0.2 {}
C {nfet.sym} 520 1120 0 0 {name=Nup_drive_n model=nmos_lvt nfin=2 l=20n}
C {lab_pin.sym} 540 1090 0 1 {name=l117 lab=up}
C {lab_pin.sym} 500 1120 0 0 {name=l118 lab=up_pre}
C {lab_pin.sym} 540 1150 0 1 {name=l119 lab=vss}
C {lab_pin.sym} 540 1120 0 1 {name=l120 lab=vss}
T {drives 1.5 fF and two 4-fin switch gates} 630 1110 0 0 0.2 0.2 {}
C {pfet.sym} 1040 1120 0 0 {name=Nupb_drive_p model=pmos_lvt nfin=4 l=20n}
C {lab_pin.sym} 1060 1150 0 1 {name=l121 lab=upb}
C {lab_pin.sym} 1020 1120 0 0 {name=l122 lab=upb_pre}
C {lab_pin.sym} 1060 1090 0 1 {name=l123 lab=vdd}
C {lab_pin.sym} 1060 1120 0 1 {name=l124 lab=vdd}
T {drives 1.5 fF and two 4-fin switch gates} 1150 1110 0 0 0.2 0.2 {}
C {nfet.sym} 1560 1120 0 0 {name=Nupb_drive_n model=nmos_lvt nfin=2 l=20n}
C {lab_pin.sym} 1580 1090 0 1 {name=l125 lab=upb}
C {lab_pin.sym} 1540 1120 0 0 {name=l126 lab=upb_pre}
C {lab_pin.sym} 1580 1150 0 1 {name=l127 lab=vss}
C {lab_pin.sym} 1580 1120 0 1 {name=l128 lab=vss}
T {drives 1.5 fF and two 4-fin switch gates} 1670 1110 0 0 0.2 0.2 {}
C {pfet.sym} 0 1280 0 0 {name=Nup_keep_p model=pmos_lvt nfin=1 l=20n}
C {lab_pin.sym} 20 1310 0 1 {name=l129 lab=upb}
C {lab_pin.sym} -20 1280 0 0 {name=l130 lab=up}
C {lab_pin.sym} 20 1250 0 1 {name=l131 lab=vdd}
C {lab_pin.sym} 20 1280 0 1 {name=l132 lab=vdd}
T {weak cross-couple, pulls the crossings together} 110 1270 0 0 0.2 0.2 {}
C {nfet.sym} 520 1280 0 0 {name=Nup_keep_n model=nmos_lvt nfin=1 l=20n}
C {lab_pin.sym} 540 1250 0 1 {name=l133 lab=upb}
C {lab_pin.sym} 500 1280 0 0 {name=l134 lab=up}
C {lab_pin.sym} 540 1310 0 1 {name=l135 lab=vss}
C {lab_pin.sym} 540 1280 0 1 {name=l136 lab=vss}
T {weak cross-couple, pulls the crossings together} 630 1270 0 0 0.2 0.2 {}
C {pfet.sym} 1040 1280 0 0 {name=Nupb_keep_p model=pmos_lvt nfin=1 l=20n}
C {lab_pin.sym} 1060 1310 0 1 {name=l137 lab=up}
C {lab_pin.sym} 1020 1280 0 0 {name=l138 lab=upb}
C {lab_pin.sym} 1060 1250 0 1 {name=l139 lab=vdd}
C {lab_pin.sym} 1060 1280 0 1 {name=l140 lab=vdd}
T {weak cross-couple, pulls the crossings together} 1150 1270 0 0 0.2 0.2 {}
C {nfet.sym} 1560 1280 0 0 {name=Nupb_keep_n model=nmos_lvt nfin=1 l=20n}
C {lab_pin.sym} 1580 1250 0 1 {name=l141 lab=up}
C {lab_pin.sym} 1540 1280 0 0 {name=l142 lab=upb}
C {lab_pin.sym} 1580 1310 0 1 {name=l143 lab=vss}
C {lab_pin.sym} 1580 1280 0 1 {name=l144 lab=vss}
T {weak cross-couple, pulls the crossings together} 1670 1270 0 0 0.2 0.2 {}
C {pfet.sym} 0 1440 0 0 {name=Nfb_in_p model=pmos_lvt nfin=2 l=20n}
C {lab_pin.sym} 20 1470 0 1 {name=l145 lab=fb_b}
C {lab_pin.sym} -20 1440 0 0 {name=l146 lab=fb}
C {lab_pin.sym} 20 1410 0 1 {name=l147 lab=vdd}
C {lab_pin.sym} 20 1440 0 1 {name=l148 lab=vdd}
T {3 fins, the input load the line buffer sees} 110 1430 0 0 0.2 0.2 {}
C {nfet.sym} 520 1440 0 0 {name=Nfb_in_n model=nmos_lvt nfin=1 l=20n}
C {lab_pin.sym} 540 1410 0 1 {name=l149 lab=fb_b}
C {lab_pin.sym} 500 1440 0 0 {name=l150 lab=fb}
C {lab_pin.sym} 540 1470 0 1 {name=l151 lab=vss}
C {lab_pin.sym} 540 1440 0 1 {name=l152 lab=vss}
T {3 fins, the input load the line buffer sees} 630 1430 0 0 0.2 0.2 {}
C {pfet.sym} 1040 1440 0 0 {name=Nfb_ck_p model=pmos_lvt nfin=2 l=20n}
C {lab_pin.sym} 1060 1470 0 1 {name=l153 lab=fb_ck}
C {lab_pin.sym} 1020 1440 0 0 {name=l154 lab=fb_b}
C {lab_pin.sym} 1060 1410 0 1 {name=l155 lab=vdd}
C {lab_pin.sym} 1060 1440 0 1 {name=l156 lab=vdd}
T {minimum, near equal rise and fall} 1150 1430 0 0 0.2 0.2 {}
C {nfet.sym} 1560 1440 0 0 {name=Nfb_ck_n model=nmos_lvt nfin=1 l=20n}
C {lab_pin.sym} 1580 1410 0 1 {name=l157 lab=fb_ck}
C {lab_pin.sym} 1540 1440 0 0 {name=l158 lab=fb_b}
C {lab_pin.sym} 1580 1470 0 1 {name=l159 lab=vss}
C {lab_pin.sym} 1580 1440 0 1 {name=l160 lab=vss}
T {minimum, near equal rise and fall} 1670 1430 0 0 0.2 0.2 {}
C {pfet.sym} 0 1600 0 0 {name=Nfb_ckb_p model=pmos_lvt nfin=2 l=20n}
C {lab_pin.sym} 20 1630 0 1 {name=l161 lab=fb_ckb}
C {lab_pin.sym} -20 1600 0 0 {name=l162 lab=fb_ck}
C {lab_pin.sym} 20 1570 0 1 {name=l163 lab=vdd}
C {lab_pin.sym} 20 1600 0 1 {name=l164 lab=vdd}
T {minimum, near equal rise and fall} 110 1590 0 0 0.2 0.2 {}
C {nfet.sym} 520 1600 0 0 {name=Nfb_ckb_n model=nmos_lvt nfin=1 l=20n}
C {lab_pin.sym} 540 1570 0 1 {name=l165 lab=fb_ckb}
C {lab_pin.sym} 500 1600 0 0 {name=l166 lab=fb_ck}
C {lab_pin.sym} 540 1630 0 1 {name=l167 lab=vss}
C {lab_pin.sym} 540 1600 0 1 {name=l168 lab=vss}
T {minimum, near equal rise and fall} 630 1590 0 0 0.2 0.2 {}
C {nfet.sym} 1040 1600 0 0 {name=Ndn_master_clock_n model=nmos_lvt nfin=1 l=20n}
C {lab_pin.sym} 1060 1570 0 1 {name=l169 lab=dn_master_b}
C {lab_pin.sym} 1020 1600 0 0 {name=l170 lab=fb_ckb}
C {lab_pin.sym} 1060 1630 0 1 {name=l171 lab=vss}
C {lab_pin.sym} 1060 1600 0 1 {name=l172 lab=vss}
T {sets the master while the clock is low} 1150 1590 0 0 0.2 0.2 {}
C {nfet.sym} 1560 1600 0 0 {name=Ndn_master_hold_n model=nmos_lvt nfin=1 l=20n}
C {lab_pin.sym} 1580 1570 0 1 {name=l173 lab=dn_master_b}
C {lab_pin.sym} 1540 1600 0 0 {name=l174 lab=dn_master}
C {lab_pin.sym} 1580 1630 0 1 {name=l175 lab=dn_master_n}
C {lab_pin.sym} 1580 1600 0 1 {name=l176 lab=vss}
T {hold path only} 1670 1590 0 0 0.2 0.2 {}
C {nfet.sym} 0 1760 0 0 {name=Ndn_master_reset_n model=nmos_lvt nfin=1 l=20n}
C {lab_pin.sym} 20 1730 0 1 {name=l177 lab=dn_master_n}
C {lab_pin.sym} -20 1760 0 0 {name=l178 lab=rstb}
C {lab_pin.sym} 20 1790 0 1 {name=l179 lab=vss}
C {lab_pin.sym} 20 1760 0 1 {name=l180 lab=vss}
T {hold path only} 110 1750 0 0 0.2 0.2 {}
C {pfet.sym} 520 1760 0 0 {name=Ndn_master_clock_p model=pmos_lvt nfin=2 l=20n}
C {lab_pin.sym} 540 1790 0 1 {name=l181 lab=dn_master_p}
C {lab_pin.sym} 500 1760 0 0 {name=l182 lab=fb_ckb}
C {lab_pin.sym} 540 1730 0 1 {name=l183 lab=vdd}
C {lab_pin.sym} 540 1760 0 1 {name=l184 lab=vdd}
T {clear path, 2 fins in a two-high stack} 630 1750 0 0 0.2 0.2 {}
C {pfet.sym} 1040 1760 0 0 {name=Ndn_master_hold_p model=pmos_lvt nfin=2 l=20n}
C {lab_pin.sym} 1060 1790 0 1 {name=l185 lab=dn_master_b}
C {lab_pin.sym} 1020 1760 0 0 {name=l186 lab=dn_master}
C {lab_pin.sym} 1060 1730 0 1 {name=l187 lab=dn_master_p}
C {lab_pin.sym} 1060 1760 0 1 {name=l188 lab=vdd}
T {clear path, 2 fins in a two-high stack} 1150 1750 0 0 0.2 0.2 {}
C {pfet.sym} 1560 1760 0 0 {name=Ndn_master_reset_p model=pmos_lvt nfin=2 l=20n}
C {lab_pin.sym} 1580 1790 0 1 {name=l189 lab=dn_master_b}
C {lab_pin.sym} 1540 1760 0 0 {name=l190 lab=rstb}
C {lab_pin.sym} 1580 1730 0 1 {name=l191 lab=dn_master_p}
C {lab_pin.sym} 1580 1760 0 1 {name=l192 lab=vdd}
T {clear path, 2 fins in a two-high stack} 1670 1750 0 0 0.2 0.2 {}
C {pfet.sym} 0 1920 0 0 {name=Ndn_master_inv_p model=pmos_lvt nfin=2 l=20n}
C {lab_pin.sym} 20 1950 0 1 {name=l193 lab=dn_master}
C {lab_pin.sym} -20 1920 0 0 {name=l194 lab=dn_master_b}
C {lab_pin.sym} 20 1890 0 1 {name=l195 lab=vdd}
C {lab_pin.sym} 20 1920 0 1 {name=l196 lab=vdd}
T {minimum} 110 1910 0 0 0.2 0.2 {}
C {nfet.sym} 520 1920 0 0 {name=Ndn_master_inv_n model=nmos_lvt nfin=1 l=20n}
C {lab_pin.sym} 540 1890 0 1 {name=l197 lab=dn_master}
C {lab_pin.sym} 500 1920 0 0 {name=l198 lab=dn_master_b}
C {lab_pin.sym} 540 1950 0 1 {name=l199 lab=vss}
C {lab_pin.sym} 540 1920 0 1 {name=l200 lab=vss}
T {minimum} 630 1910 0 0 0.2 0.2 {}
C {nfet.sym} 1040 1920 0 0 {name=Ndn_slave_reset_n model=nmos_lvt nfin=2 l=20n}
C {lab_pin.sym} 1060 1890 0 1 {name=l201 lab=dn_qb}
C {lab_pin.sym} 1020 1920 0 0 {name=l202 lab=rstb}
C {lab_pin.sym} 1060 1950 0 1 {name=l203 lab=dn_slave_n}
C {lab_pin.sym} 1060 1920 0 1 {name=l204 lab=vss}
T {set path, 2 fins in a three-high stack} 1150 1910 0 0 0.2 0.2 {}
C {nfet.sym} 1560 1920 0 0 {name=Ndn_slave_hold_n model=nmos_lvt nfin=1 l=20n}
C {lab_pin.sym} 1580 1890 0 1 {name=l205 lab=dn_slave_n}
C {lab_pin.sym} 1540 1920 0 0 {name=l206 lab=dn_q}
C {lab_pin.sym} 1580 1950 0 1 {name=l207 lab=vss}
C {lab_pin.sym} 1580 1920 0 1 {name=l208 lab=vss}
T {hold path only} 1670 1910 0 0 0.2 0.2 {}
C {nfet.sym} 0 2080 0 0 {name=Ndn_slave_clock_n model=nmos_lvt nfin=2 l=20n}
C {lab_pin.sym} 20 2050 0 1 {name=l209 lab=dn_slave_n}
C {lab_pin.sym} -20 2080 0 0 {name=l210 lab=fb_ck}
C {lab_pin.sym} 20 2110 0 1 {name=l211 lab=dn_slave_m}
C {lab_pin.sym} 20 2080 0 1 {name=l212 lab=vss}
T {set path, 2 fins in a three-high stack} 110 2070 0 0 0.2 0.2 {}
C {nfet.sym} 520 2080 0 0 {name=Ndn_slave_master_n model=nmos_lvt nfin=2 l=20n}
C {lab_pin.sym} 540 2050 0 1 {name=l213 lab=dn_slave_m}
C {lab_pin.sym} 500 2080 0 0 {name=l214 lab=dn_master}
C {lab_pin.sym} 540 2110 0 1 {name=l215 lab=vss}
C {lab_pin.sym} 540 2080 0 1 {name=l216 lab=vss}
T {set path, 2 fins in a three-high stack} 630 2070 0 0 0.2 0.2 {}
C {pfet.sym} 1040 2080 0 0 {name=Ndn_slave_reset_p model=pmos_lvt nfin=3 l=20n}
C {lab_pin.sym} 1060 2110 0 1 {name=l217 lab=dn_qb}
C {lab_pin.sym} 1020 2080 0 0 {name=l218 lab=rstb}
C {lab_pin.sym} 1060 2050 0 1 {name=l219 lab=vdd}
C {lab_pin.sym} 1060 2080 0 1 {name=l220 lab=vdd}
T {clear edge, sets the end of the overlap pulse} 1150 2070 0 0 0.2 0.2 {}
C {pfet.sym} 1560 2080 0 0 {name=Ndn_slave_hold_p model=pmos_lvt nfin=2 l=20n}
C {lab_pin.sym} 1580 2110 0 1 {name=l221 lab=dn_slave_p}
C {lab_pin.sym} 1540 2080 0 0 {name=l222 lab=dn_q}
C {lab_pin.sym} 1580 2050 0 1 {name=l223 lab=vdd}
C {lab_pin.sym} 1580 2080 0 1 {name=l224 lab=vdd}
T {keeps qb high after the clear} 1670 2070 0 0 0.2 0.2 {}
C {pfet.sym} 0 2240 0 0 {name=Ndn_slave_clock_p model=pmos_lvt nfin=1 l=20n}
C {lab_pin.sym} 20 2270 0 1 {name=l225 lab=dn_qb}
C {lab_pin.sym} -20 2240 0 0 {name=l226 lab=fb_ck}
C {lab_pin.sym} 20 2210 0 1 {name=l227 lab=dn_slave_p}
C {lab_pin.sym} 20 2240 0 1 {name=l228 lab=vdd}
T {hold path only} 110 2230 0 0 0.2 0.2 {}
C {pfet.sym} 520 2240 0 0 {name=Ndn_slave_master_p model=pmos_lvt nfin=1 l=20n}
C {lab_pin.sym} 540 2270 0 1 {name=l229 lab=dn_qb}
C {lab_pin.sym} 500 2240 0 0 {name=l230 lab=dn_master}
C {lab_pin.sym} 540 2210 0 1 {name=l231 lab=dn_slave_p}
C {lab_pin.sym} 540 2240 0 1 {name=l232 lab=vdd}
T {hold path only} 630 2230 0 0 0.2 0.2 {}
C {pfet.sym} 1040 2240 0 0 {name=Ndn_q_p model=pmos_lvt nfin=2 l=20n}
C {lab_pin.sym} 1060 2270 0 1 {name=l233 lab=dn_q}
C {lab_pin.sym} 1020 2240 0 0 {name=l234 lab=dn_qb}
C {lab_pin.sym} 1060 2210 0 1 {name=l235 lab=vdd}
C {lab_pin.sym} 1060 2240 0 1 {name=l236 lab=vdd}
T {minimum, feeds the hold path and the reset gate} 1150 2230 0 0 0.2 0.2 {}
C {nfet.sym} 1560 2240 0 0 {name=Ndn_q_n model=nmos_lvt nfin=1 l=20n}
C {lab_pin.sym} 1580 2210 0 1 {name=l237 lab=dn_q}
C {lab_pin.sym} 1540 2240 0 0 {name=l238 lab=dn_qb}
C {lab_pin.sym} 1580 2270 0 1 {name=l239 lab=vss}
C {lab_pin.sym} 1580 2240 0 1 {name=l240 lab=vss}
T {minimum, feeds the hold path and the reset gate} 1670 2230 0 0 0.2 0.2 {}
C {pfet.sym} 0 2400 0 0 {name=Ndnb_pre_p model=pmos_lvt nfin=3 l=20n}
C {lab_pin.sym} 20 2430 0 1 {name=l241 lab=dnb_pre}
C {lab_pin.sym} -20 2400 0 0 {name=l242 lab=dn_qb}
C {lab_pin.sym} 20 2370 0 1 {name=l243 lab=vdd}
C {lab_pin.sym} 20 2400 0 1 {name=l244 lab=vdd}
T {p to n ratio trimmed for the crossing skew} 110 2390 0 0 0.2 0.2 {}
C {nfet.sym} 520 2400 0 0 {name=Ndnb_pre_n model=nmos_lvt nfin=1 l=20n}
C {lab_pin.sym} 540 2370 0 1 {name=l245 lab=dnb_pre}
C {lab_pin.sym} 500 2400 0 0 {name=l246 lab=dn_qb}
C {lab_pin.sym} 540 2430 0 1 {name=l247 lab=vss}
C {lab_pin.sym} 540 2400 0 1 {name=l248 lab=vss}
T {p to n ratio trimmed for the crossing skew} 630 2390 0 0 0.2 0.2 {}
C {nfet.sym} 1040 2400 0 0 {name=Ndn_pass_n model=nmos_lvt nfin=1 l=20n}
C {lab_pin.sym} 1060 2370 0 1 {name=l249 lab=dn_pre}
C {lab_pin.sym} 1020 2400 0 0 {name=l250 lab=vdd}
C {lab_pin.sym} 1060 2430 0 1 {name=l251 lab=dn_qb}
C {lab_pin.sym} 1060 2400 0 1 {name=l252 lab=vss}
T {delay match to the inverter, falling edge} 1150 2390 0 0 0.2 0.2 {}
C {pfet.sym} 1560 2400 0 0 {name=Ndn_pass_p model=pmos_lvt nfin=2 l=20n}
C {lab_pin.sym} 1580 2430 0 1 {name=l253 lab=dn_pre}
C {lab_pin.sym} 1540 2400 0 0 {name=l254 lab=vss}
C {lab_pin.sym} 1580 2370 0 1 {name=l255 lab=dn_qb}
C {lab_pin.sym} 1580 2400 0 1 {name=l256 lab=vdd}
T {delay match to the inverter, rising edge} 1670 2390 0 0 0.2 0.2 {}
C {pfet.sym} 0 2560 0 0 {name=Ndn_drive_p model=pmos_lvt nfin=4 l=20n}
C {lab_pin.sym} 20 2590 0 1 {name=l257 lab=dn}
C {lab_pin.sym} -20 2560 0 0 {name=l258 lab=dn_pre}
C {lab_pin.sym} 20 2530 0 1 {name=l259 lab=vdd}
C {lab_pin.sym} 20 2560 0 1 {name=l260 lab=vdd}
T {drives 1.5 fF and two 4-fin switch gates} 110 2550 0 0 0.2 0.2 {}
C {nfet.sym} 520 2560 0 0 {name=Ndn_drive_n model=nmos_lvt nfin=2 l=20n}
C {lab_pin.sym} 540 2530 0 1 {name=l261 lab=dn}
C {lab_pin.sym} 500 2560 0 0 {name=l262 lab=dn_pre}
C {lab_pin.sym} 540 2590 0 1 {name=l263 lab=vss}
C {lab_pin.sym} 540 2560 0 1 {name=l264 lab=vss}
T {drives 1.5 fF and two 4-fin switch gates} 630 2550 0 0 0.2 0.2 {}
C {pfet.sym} 1040 2560 0 0 {name=Ndnb_drive_p model=pmos_lvt nfin=4 l=20n}
C {lab_pin.sym} 1060 2590 0 1 {name=l265 lab=dnb}
C {lab_pin.sym} 1020 2560 0 0 {name=l266 lab=dnb_pre}
C {lab_pin.sym} 1060 2530 0 1 {name=l267 lab=vdd}
C {lab_pin.sym} 1060 2560 0 1 {name=l268 lab=vdd}
T {drives 1.5 fF and two 4-fin switch gates} 1150 2550 0 0 0.2 0.2 {}
C {nfet.sym} 1560 2560 0 0 {name=Ndnb_drive_n model=nmos_lvt nfin=2 l=20n}
C {lab_pin.sym} 1580 2530 0 1 {name=l269 lab=dnb}
C {lab_pin.sym} 1540 2560 0 0 {name=l270 lab=dnb_pre}
C {lab_pin.sym} 1580 2590 0 1 {name=l271 lab=vss}
C {lab_pin.sym} 1580 2560 0 1 {name=l272 lab=vss}
T {drives 1.5 fF and two 4-fin switch gates} 1670 2550 0 0 0.2 0.2 {}
C {pfet.sym} 0 2720 0 0 {name=Ndn_keep_p model=pmos_lvt nfin=1 l=20n}
C {lab_pin.sym} 20 2750 0 1 {name=l273 lab=dnb}
C {lab_pin.sym} -20 2720 0 0 {name=l274 lab=dn}
C {lab_pin.sym} 20 2690 0 1 {name=l275 lab=vdd}
C {lab_pin.sym} 20 2720 0 1 {name=l276 lab=vdd}
T {weak cross-couple, pulls the crossings together} 110 2710 0 0 0.2 0.2 {}
C {nfet.sym} 520 2720 0 0 {name=Ndn_keep_n model=nmos_lvt nfin=1 l=20n}
C {lab_pin.sym} 540 2690 0 1 {name=l277 lab=dnb}
C {lab_pin.sym} 500 2720 0 0 {name=l278 lab=dn}
C {lab_pin.sym} 540 2750 0 1 {name=l279 lab=vss}
C {lab_pin.sym} 540 2720 0 1 {name=l280 lab=vss}
T {weak cross-couple, pulls the crossings together} 630 2710 0 0 0.2 0.2 {}
C {pfet.sym} 1040 2720 0 0 {name=Ndnb_keep_p model=pmos_lvt nfin=1 l=20n}
C {lab_pin.sym} 1060 2750 0 1 {name=l281 lab=dn}
C {lab_pin.sym} 1020 2720 0 0 {name=l282 lab=dnb}
C {lab_pin.sym} 1060 2690 0 1 {name=l283 lab=vdd}
C {lab_pin.sym} 1060 2720 0 1 {name=l284 lab=vdd}
T {weak cross-couple, pulls the crossings together} 1150 2710 0 0 0.2 0.2 {}
C {nfet.sym} 1560 2720 0 0 {name=Ndnb_keep_n model=nmos_lvt nfin=1 l=20n}
C {lab_pin.sym} 1580 2690 0 1 {name=l285 lab=dn}
C {lab_pin.sym} 1540 2720 0 0 {name=l286 lab=dnb}
C {lab_pin.sym} 1580 2750 0 1 {name=l287 lab=vss}
C {lab_pin.sym} 1580 2720 0 1 {name=l288 lab=vss}
T {weak cross-couple, pulls the crossings together} 1670 2710 0 0 0.2 0.2 {}
C {nfet.sym} 0 2880 0 0 {name=Nboth_up_n model=nmos_lvt nfin=2 l=20n}
C {lab_pin.sym} 20 2850 0 1 {name=l289 lab=both_b}
C {lab_pin.sym} -20 2880 0 0 {name=l290 lab=up_q}
C {lab_pin.sym} 20 2910 0 1 {name=l291 lab=both_n}
C {lab_pin.sym} 20 2880 0 1 {name=l292 lab=vss}
T {2 fins in a two-high stack} 110 2870 0 0 0.2 0.2 {}
C {nfet.sym} 520 2880 0 0 {name=Nboth_dn_n model=nmos_lvt nfin=2 l=20n}
C {lab_pin.sym} 540 2850 0 1 {name=l293 lab=both_n}
C {lab_pin.sym} 500 2880 0 0 {name=l294 lab=dn_q}
C {lab_pin.sym} 540 2910 0 1 {name=l295 lab=vss}
C {lab_pin.sym} 540 2880 0 1 {name=l296 lab=vss}
T {2 fins in a two-high stack} 630 2870 0 0 0.2 0.2 {}
C {pfet.sym} 1040 2880 0 0 {name=Nboth_up_p model=pmos_lvt nfin=2 l=20n}
C {lab_pin.sym} 1060 2910 0 1 {name=l297 lab=both_b}
C {lab_pin.sym} 1020 2880 0 0 {name=l298 lab=up_q}
C {lab_pin.sym} 1060 2850 0 1 {name=l299 lab=vdd}
C {lab_pin.sym} 1060 2880 0 1 {name=l300 lab=vdd}
T {balanced against the stack} 1150 2870 0 0 0.2 0.2 {}
C {pfet.sym} 1560 2880 0 0 {name=Nboth_dn_p model=pmos_lvt nfin=2 l=20n}
C {lab_pin.sym} 1580 2910 0 1 {name=l301 lab=both_b}
C {lab_pin.sym} 1540 2880 0 0 {name=l302 lab=dn_q}
C {lab_pin.sym} 1580 2850 0 1 {name=l303 lab=vdd}
C {lab_pin.sym} 1580 2880 0 1 {name=l304 lab=vdd}
T {balanced against the stack} 1670 2870 0 0 0.2 0.2 {}
C {pfet.sym} 0 3040 0 0 {name=Nboth_delay_p model=pmos_lvt nfin=2 l=20n}
C {lab_pin.sym} 20 3070 0 1 {name=l305 lab=both}
C {lab_pin.sym} -20 3040 0 0 {name=l306 lab=both_b}
C {lab_pin.sym} 20 3010 0 1 {name=l307 lab=vdd}
C {lab_pin.sym} 20 3040 0 1 {name=l308 lab=vdd}
T {minimum, one stage of added delay} 110 3030 0 0 0.2 0.2 {}
C {nfet.sym} 520 3040 0 0 {name=Nboth_delay_n model=nmos_lvt nfin=1 l=20n}
C {lab_pin.sym} 540 3010 0 1 {name=l309 lab=both}
C {lab_pin.sym} 500 3040 0 0 {name=l310 lab=both_b}
C {lab_pin.sym} 540 3070 0 1 {name=l311 lab=vss}
C {lab_pin.sym} 540 3040 0 1 {name=l312 lab=vss}
T {minimum, one stage of added delay} 630 3030 0 0 0.2 0.2 {}
C {nfet.sym} 1040 3040 0 0 {name=Nrstb_both_n model=nmos_lvt nfin=2 l=20n}
C {lab_pin.sym} 1060 3010 0 1 {name=l313 lab=rstb}
C {lab_pin.sym} 1020 3040 0 0 {name=l314 lab=both}
C {lab_pin.sym} 1060 3070 0 1 {name=l315 lab=vss}
C {lab_pin.sym} 1060 3040 0 1 {name=l316 lab=vss}
T {fast clear of both flops} 1150 3030 0 0 0.2 0.2 {}
C {nfet.sym} 1560 3040 0 0 {name=Nrstb_arm_n model=nmos_lvt nfin=2 l=20n}
C {lab_pin.sym} 1580 3010 0 1 {name=l317 lab=rstb}
C {lab_pin.sym} 1540 3040 0 0 {name=l318 lab=arm_slave}
C {lab_pin.sym} 1580 3070 0 1 {name=l319 lab=vss}
C {lab_pin.sym} 1580 3040 0 1 {name=l320 lab=vss}
T {holds both flops clear while disarmed} 1670 3030 0 0 0.2 0.2 {}
C {pfet.sym} 0 3200 0 0 {name=Nrstb_arm_p model=pmos_lvt nfin=6 l=20n}
C {lab_pin.sym} 20 3230 0 1 {name=l321 lab=rstb_p}
C {lab_pin.sym} -20 3200 0 0 {name=l322 lab=arm_slave}
C {lab_pin.sym} 20 3170 0 1 {name=l323 lab=vdd}
C {lab_pin.sym} 20 3200 0 1 {name=l324 lab=vdd}
T {two-high stack releases eight gates} 110 3190 0 0 0.2 0.2 {}
C {pfet.sym} 520 3200 0 0 {name=Nrstb_both_p model=pmos_lvt nfin=6 l=20n}
C {lab_pin.sym} 540 3230 0 1 {name=l325 lab=rstb}
C {lab_pin.sym} 500 3200 0 0 {name=l326 lab=both}
C {lab_pin.sym} 540 3170 0 1 {name=l327 lab=rstb_p}
C {lab_pin.sym} 540 3200 0 1 {name=l328 lab=vdd}
T {two-high stack releases eight gates} 630 3190 0 0 0.2 0.2 {}
C {pfet.sym} 1040 3200 0 0 {name=Narm_in_p model=pmos_lvt nfin=2 l=20n}
C {lab_pin.sym} 1060 3230 0 1 {name=l329 lab=arm_b}
C {lab_pin.sym} 1020 3200 0 0 {name=l330 lab=arm}
C {lab_pin.sym} 1060 3170 0 1 {name=l331 lab=vdd}
C {lab_pin.sym} 1060 3200 0 1 {name=l332 lab=vdd}
T {minimum input load} 1150 3190 0 0 0.2 0.2 {}
C {nfet.sym} 1560 3200 0 0 {name=Narm_in_n model=nmos_lvt nfin=1 l=20n}
C {lab_pin.sym} 1580 3170 0 1 {name=l333 lab=arm_b}
C {lab_pin.sym} 1540 3200 0 0 {name=l334 lab=arm}
C {lab_pin.sym} 1580 3230 0 1 {name=l335 lab=vss}
C {lab_pin.sym} 1580 3200 0 1 {name=l336 lab=vss}
T {minimum input load} 1670 3190 0 0 0.2 0.2 {}
C {pfet.sym} 0 3360 0 0 {name=Narm_buf_p model=pmos_lvt nfin=2 l=20n}
C {lab_pin.sym} 20 3390 0 1 {name=l337 lab=arm_d}
C {lab_pin.sym} -20 3360 0 0 {name=l338 lab=arm_b}
C {lab_pin.sym} 20 3330 0 1 {name=l339 lab=vdd}
C {lab_pin.sym} 20 3360 0 1 {name=l340 lab=vdd}
T {minimum} 110 3350 0 0 0.2 0.2 {}
C {nfet.sym} 520 3360 0 0 {name=Narm_buf_n model=nmos_lvt nfin=1 l=20n}
C {lab_pin.sym} 540 3330 0 1 {name=l341 lab=arm_d}
C {lab_pin.sym} 500 3360 0 0 {name=l342 lab=arm_b}
C {lab_pin.sym} 540 3390 0 1 {name=l343 lab=vss}
C {lab_pin.sym} 540 3360 0 1 {name=l344 lab=vss}
T {minimum} 630 3350 0 0 0.2 0.2 {}
C {pfet.sym} 1040 3360 0 0 {name=Narm_ck_p model=pmos_lvt nfin=2 l=20n}
C {lab_pin.sym} 1060 3390 0 1 {name=l345 lab=arm_ck}
C {lab_pin.sym} 1020 3360 0 0 {name=l346 lab=ref_b}
C {lab_pin.sym} 1060 3330 0 1 {name=l347 lab=vdd}
C {lab_pin.sym} 1060 3360 0 1 {name=l348 lab=vdd}
T {minimum} 1150 3350 0 0 0.2 0.2 {}
C {nfet.sym} 1560 3360 0 0 {name=Narm_ck_n model=nmos_lvt nfin=1 l=20n}
C {lab_pin.sym} 1580 3330 0 1 {name=l349 lab=arm_ck}
C {lab_pin.sym} 1540 3360 0 0 {name=l350 lab=ref_b}
C {lab_pin.sym} 1580 3390 0 1 {name=l351 lab=vss}
C {lab_pin.sym} 1580 3360 0 1 {name=l352 lab=vss}
T {minimum} 1670 3350 0 0 0.2 0.2 {}
C {nfet.sym} 0 3520 0 0 {name=Narm_master_pass_n model=nmos_lvt nfin=1 l=20n}
C {lab_pin.sym} 20 3490 0 1 {name=l353 lab=arm_master}
C {lab_pin.sym} -20 3520 0 0 {name=l354 lab=arm_ck}
C {lab_pin.sym} 20 3550 0 1 {name=l355 lab=arm_d}
C {lab_pin.sym} 20 3520 0 1 {name=l356 lab=vss}
T {minimum} 110 3510 0 0 0.2 0.2 {}
C {pfet.sym} 520 3520 0 0 {name=Narm_master_pass_p model=pmos_lvt nfin=1 l=20n}
C {lab_pin.sym} 540 3550 0 1 {name=l357 lab=arm_master}
C {lab_pin.sym} 500 3520 0 0 {name=l358 lab=ref_b}
C {lab_pin.sym} 540 3490 0 1 {name=l359 lab=arm_d}
C {lab_pin.sym} 540 3520 0 1 {name=l360 lab=vdd}
T {minimum} 630 3510 0 0 0.2 0.2 {}
C {pfet.sym} 1040 3520 0 0 {name=Narm_master_inv_p model=pmos_lvt nfin=2 l=20n}
C {lab_pin.sym} 1060 3550 0 1 {name=l361 lab=arm_master_b}
C {lab_pin.sym} 1020 3520 0 0 {name=l362 lab=arm_master}
C {lab_pin.sym} 1060 3490 0 1 {name=l363 lab=vdd}
C {lab_pin.sym} 1060 3520 0 1 {name=l364 lab=vdd}
T {minimum} 1150 3510 0 0 0.2 0.2 {}
C {nfet.sym} 1560 3520 0 0 {name=Narm_master_inv_n model=nmos_lvt nfin=1 l=20n}
C {lab_pin.sym} 1580 3490 0 1 {name=l365 lab=arm_master_b}
C {lab_pin.sym} 1540 3520 0 0 {name=l366 lab=arm_master}
C {lab_pin.sym} 1580 3550 0 1 {name=l367 lab=vss}
C {lab_pin.sym} 1580 3520 0 1 {name=l368 lab=vss}
T {minimum} 1670 3510 0 0 0.2 0.2 {}
C {pfet.sym} 0 3680 0 0 {name=Narm_master_keep_p1 model=pmos_lvt nfin=1 l=20n}
C {lab_pin.sym} 20 3710 0 1 {name=l369 lab=arm_master_p}
C {lab_pin.sym} -20 3680 0 0 {name=l370 lab=arm_master_b}
C {lab_pin.sym} 20 3650 0 1 {name=l371 lab=vdd}
C {lab_pin.sym} 20 3680 0 1 {name=l372 lab=vdd}
T {weak feedback, yields to the pass gate} 110 3670 0 0 0.2 0.2 {}
C {pfet.sym} 520 3680 0 0 {name=Narm_master_keep_p2 model=pmos_lvt nfin=1 l=20n}
C {lab_pin.sym} 540 3710 0 1 {name=l373 lab=arm_master}
C {lab_pin.sym} 500 3680 0 0 {name=l374 lab=arm_ck}
C {lab_pin.sym} 540 3650 0 1 {name=l375 lab=arm_master_p}
C {lab_pin.sym} 540 3680 0 1 {name=l376 lab=vdd}
T {weak feedback, yields to the pass gate} 630 3670 0 0 0.2 0.2 {}
C {nfet.sym} 1040 3680 0 0 {name=Narm_master_keep_n2 model=nmos_lvt nfin=1 l=20n}
C {lab_pin.sym} 1060 3650 0 1 {name=l377 lab=arm_master}
C {lab_pin.sym} 1020 3680 0 0 {name=l378 lab=ref_b}
C {lab_pin.sym} 1060 3710 0 1 {name=l379 lab=arm_master_n}
C {lab_pin.sym} 1060 3680 0 1 {name=l380 lab=vss}
T {weak feedback, yields to the pass gate} 1150 3670 0 0 0.2 0.2 {}
C {nfet.sym} 1560 3680 0 0 {name=Narm_master_keep_n1 model=nmos_lvt nfin=1 l=20n}
C {lab_pin.sym} 1580 3650 0 1 {name=l381 lab=arm_master_n}
C {lab_pin.sym} 1540 3680 0 0 {name=l382 lab=arm_master_b}
C {lab_pin.sym} 1580 3710 0 1 {name=l383 lab=vss}
C {lab_pin.sym} 1580 3680 0 1 {name=l384 lab=vss}
T {weak feedback, yields to the pass gate} 1670 3670 0 0 0.2 0.2 {}
C {nfet.sym} 0 3840 0 0 {name=Narm_slave_pass_n model=nmos_lvt nfin=2 l=20n}
C {lab_pin.sym} 20 3810 0 1 {name=l385 lab=arm_slave}
C {lab_pin.sym} -20 3840 0 0 {name=l386 lab=ref_b}
C {lab_pin.sym} 20 3870 0 1 {name=l387 lab=arm_master_b}
C {lab_pin.sym} 20 3840 0 1 {name=l388 lab=vss}
T {2 fins, fast release after the ref edge} 110 3830 0 0 0.2 0.2 {}
C {pfet.sym} 520 3840 0 0 {name=Narm_slave_pass_p model=pmos_lvt nfin=1 l=20n}
C {lab_pin.sym} 540 3870 0 1 {name=l389 lab=arm_slave}
C {lab_pin.sym} 500 3840 0 0 {name=l390 lab=arm_ck}
C {lab_pin.sym} 540 3810 0 1 {name=l391 lab=arm_master_b}
C {lab_pin.sym} 540 3840 0 1 {name=l392 lab=vdd}
T {minimum} 630 3830 0 0 0.2 0.2 {}
C {pfet.sym} 1040 3840 0 0 {name=Narm_slave_inv_p model=pmos_lvt nfin=2 l=20n}
C {lab_pin.sym} 1060 3870 0 1 {name=l393 lab=arm_slave_b}
C {lab_pin.sym} 1020 3840 0 0 {name=l394 lab=arm_slave}
C {lab_pin.sym} 1060 3810 0 1 {name=l395 lab=vdd}
C {lab_pin.sym} 1060 3840 0 1 {name=l396 lab=vdd}
T {minimum} 1150 3830 0 0 0.2 0.2 {}
C {nfet.sym} 1560 3840 0 0 {name=Narm_slave_inv_n model=nmos_lvt nfin=1 l=20n}
C {lab_pin.sym} 1580 3810 0 1 {name=l397 lab=arm_slave_b}
C {lab_pin.sym} 1540 3840 0 0 {name=l398 lab=arm_slave}
C {lab_pin.sym} 1580 3870 0 1 {name=l399 lab=vss}
C {lab_pin.sym} 1580 3840 0 1 {name=l400 lab=vss}
T {minimum} 1670 3830 0 0 0.2 0.2 {}
C {pfet.sym} 0 4000 0 0 {name=Narm_slave_keep_p1 model=pmos_lvt nfin=1 l=20n}
C {lab_pin.sym} 20 4030 0 1 {name=l401 lab=arm_slave_p}
C {lab_pin.sym} -20 4000 0 0 {name=l402 lab=arm_slave_b}
C {lab_pin.sym} 20 3970 0 1 {name=l403 lab=vdd}
C {lab_pin.sym} 20 4000 0 1 {name=l404 lab=vdd}
T {weak feedback, yields to the pass gate} 110 3990 0 0 0.2 0.2 {}
C {pfet.sym} 520 4000 0 0 {name=Narm_slave_keep_p2 model=pmos_lvt nfin=1 l=20n}
C {lab_pin.sym} 540 4030 0 1 {name=l405 lab=arm_slave}
C {lab_pin.sym} 500 4000 0 0 {name=l406 lab=ref_b}
C {lab_pin.sym} 540 3970 0 1 {name=l407 lab=arm_slave_p}
C {lab_pin.sym} 540 4000 0 1 {name=l408 lab=vdd}
T {weak feedback, yields to the pass gate} 630 3990 0 0 0.2 0.2 {}
C {nfet.sym} 1040 4000 0 0 {name=Narm_slave_keep_n2 model=nmos_lvt nfin=1 l=20n}
C {lab_pin.sym} 1060 3970 0 1 {name=l409 lab=arm_slave}
C {lab_pin.sym} 1020 4000 0 0 {name=l410 lab=arm_ck}
C {lab_pin.sym} 1060 4030 0 1 {name=l411 lab=arm_slave_n}
C {lab_pin.sym} 1060 4000 0 1 {name=l412 lab=vss}
T {weak feedback, yields to the pass gate} 1150 3990 0 0 0.2 0.2 {}
C {nfet.sym} 1560 4000 0 0 {name=Narm_slave_keep_n1 model=nmos_lvt nfin=1 l=20n}
C {lab_pin.sym} 1580 3970 0 1 {name=l413 lab=arm_slave_n}
C {lab_pin.sym} 1540 4000 0 0 {name=l414 lab=arm_slave_b}
C {lab_pin.sym} 1580 4030 0 1 {name=l415 lab=vss}
C {lab_pin.sym} 1580 4000 0 1 {name=l416 lab=vss}
T {weak feedback, yields to the pass gate} 1670 3990 0 0 0.2 0.2 {}
C {pfet.sym} 0 4160 0 0 {name=Nfb_dummy_ck_p model=pmos_lvt nfin=2 l=20n}
C {lab_pin.sym} 20 4190 0 1 {name=l417 lab=fb_dummy_ck}
C {lab_pin.sym} -20 4160 0 0 {name=l418 lab=fb_b}
C {lab_pin.sym} 20 4130 0 1 {name=l419 lab=vdd}
C {lab_pin.sym} 20 4160 0 1 {name=l420 lab=vdd}
T {copy of the arm flop, equal input load} 110 4150 0 0 0.2 0.2 {}
C {nfet.sym} 520 4160 0 0 {name=Nfb_dummy_ck_n model=nmos_lvt nfin=1 l=20n}
C {lab_pin.sym} 540 4130 0 1 {name=l421 lab=fb_dummy_ck}
C {lab_pin.sym} 500 4160 0 0 {name=l422 lab=fb_b}
C {lab_pin.sym} 540 4190 0 1 {name=l423 lab=vss}
C {lab_pin.sym} 540 4160 0 1 {name=l424 lab=vss}
T {copy of the arm flop, equal input load} 630 4150 0 0 0.2 0.2 {}
C {nfet.sym} 1040 4160 0 0 {name=Nfb_dummy_master_pass_n model=nmos_lvt nfin=1 l=20n}
C {lab_pin.sym} 1060 4130 0 1 {name=l425 lab=fb_dummy_master}
C {lab_pin.sym} 1020 4160 0 0 {name=l426 lab=fb_dummy_ck}
C {lab_pin.sym} 1060 4190 0 1 {name=l427 lab=vdd}
C {lab_pin.sym} 1060 4160 0 1 {name=l428 lab=vss}
T {copy of the arm flop, equal input load} 1150 4150 0 0 0.2 0.2 {}
C {pfet.sym} 1560 4160 0 0 {name=Nfb_dummy_master_pass_p model=pmos_lvt nfin=1 l=20n}
C {lab_pin.sym} 1580 4190 0 1 {name=l429 lab=fb_dummy_master}
C {lab_pin.sym} 1540 4160 0 0 {name=l430 lab=fb_b}
C {lab_pin.sym} 1580 4130 0 1 {name=l431 lab=vdd}
C {lab_pin.sym} 1580 4160 0 1 {name=l432 lab=vdd}
T {copy of the arm flop, equal input load} 1670 4150 0 0 0.2 0.2 {}
C {pfet.sym} 0 4320 0 0 {name=Nfb_dummy_master_inv_p model=pmos_lvt nfin=2 l=20n}
C {lab_pin.sym} 20 4350 0 1 {name=l433 lab=fb_dummy_master_b}
C {lab_pin.sym} -20 4320 0 0 {name=l434 lab=fb_dummy_master}
C {lab_pin.sym} 20 4290 0 1 {name=l435 lab=vdd}
C {lab_pin.sym} 20 4320 0 1 {name=l436 lab=vdd}
T {copy of the arm flop, equal input load} 110 4310 0 0 0.2 0.2 {}
C {nfet.sym} 520 4320 0 0 {name=Nfb_dummy_master_inv_n model=nmos_lvt nfin=1 l=20n}
C {lab_pin.sym} 540 4290 0 1 {name=l437 lab=fb_dummy_master_b}
C {lab_pin.sym} 500 4320 0 0 {name=l438 lab=fb_dummy_master}
C {lab_pin.sym} 540 4350 0 1 {name=l439 lab=vss}
C {lab_pin.sym} 540 4320 0 1 {name=l440 lab=vss}
T {copy of the arm flop, equal input load} 630 4310 0 0 0.2 0.2 {}
C {pfet.sym} 1040 4320 0 0 {name=Nfb_dummy_master_keep_p1 model=pmos_lvt nfin=1 l=20n}
C {lab_pin.sym} 1060 4350 0 1 {name=l441 lab=fb_dummy_master_p}
C {lab_pin.sym} 1020 4320 0 0 {name=l442 lab=fb_dummy_master_b}
C {lab_pin.sym} 1060 4290 0 1 {name=l443 lab=vdd}
C {lab_pin.sym} 1060 4320 0 1 {name=l444 lab=vdd}
T {copy of the arm flop, equal input load} 1150 4310 0 0 0.2 0.2 {}
C {pfet.sym} 1560 4320 0 0 {name=Nfb_dummy_master_keep_p2 model=pmos_lvt nfin=1 l=20n}
C {lab_pin.sym} 1580 4350 0 1 {name=l445 lab=fb_dummy_master}
C {lab_pin.sym} 1540 4320 0 0 {name=l446 lab=fb_dummy_ck}
C {lab_pin.sym} 1580 4290 0 1 {name=l447 lab=fb_dummy_master_p}
C {lab_pin.sym} 1580 4320 0 1 {name=l448 lab=vdd}
T {copy of the arm flop, equal input load} 1670 4310 0 0 0.2 0.2 {}
C {nfet.sym} 0 4480 0 0 {name=Nfb_dummy_master_keep_n2 model=nmos_lvt nfin=1 l=20n}
C {lab_pin.sym} 20 4450 0 1 {name=l449 lab=fb_dummy_master}
C {lab_pin.sym} -20 4480 0 0 {name=l450 lab=fb_b}
C {lab_pin.sym} 20 4510 0 1 {name=l451 lab=fb_dummy_master_n}
C {lab_pin.sym} 20 4480 0 1 {name=l452 lab=vss}
T {copy of the arm flop, equal input load} 110 4470 0 0 0.2 0.2 {}
C {nfet.sym} 520 4480 0 0 {name=Nfb_dummy_master_keep_n1 model=nmos_lvt nfin=1 l=20n}
C {lab_pin.sym} 540 4450 0 1 {name=l453 lab=fb_dummy_master_n}
C {lab_pin.sym} 500 4480 0 0 {name=l454 lab=fb_dummy_master_b}
C {lab_pin.sym} 540 4510 0 1 {name=l455 lab=vss}
C {lab_pin.sym} 540 4480 0 1 {name=l456 lab=vss}
T {copy of the arm flop, equal input load} 630 4470 0 0 0.2 0.2 {}
C {nfet.sym} 1040 4480 0 0 {name=Nfb_dummy_slave_pass_n model=nmos_lvt nfin=2 l=20n}
C {lab_pin.sym} 1060 4450 0 1 {name=l457 lab=fb_dummy_slave}
C {lab_pin.sym} 1020 4480 0 0 {name=l458 lab=fb_b}
C {lab_pin.sym} 1060 4510 0 1 {name=l459 lab=fb_dummy_master_b}
C {lab_pin.sym} 1060 4480 0 1 {name=l460 lab=vss}
T {copy of the arm flop, equal input load} 1150 4470 0 0 0.2 0.2 {}
C {pfet.sym} 1560 4480 0 0 {name=Nfb_dummy_slave_pass_p model=pmos_lvt nfin=1 l=20n}
C {lab_pin.sym} 1580 4510 0 1 {name=l461 lab=fb_dummy_slave}
C {lab_pin.sym} 1540 4480 0 0 {name=l462 lab=fb_dummy_ck}
C {lab_pin.sym} 1580 4450 0 1 {name=l463 lab=fb_dummy_master_b}
C {lab_pin.sym} 1580 4480 0 1 {name=l464 lab=vdd}
T {copy of the arm flop, equal input load} 1670 4470 0 0 0.2 0.2 {}
C {pfet.sym} 0 4640 0 0 {name=Nfb_dummy_slave_inv_p model=pmos_lvt nfin=2 l=20n}
C {lab_pin.sym} 20 4670 0 1 {name=l465 lab=fb_dummy_slave_b}
C {lab_pin.sym} -20 4640 0 0 {name=l466 lab=fb_dummy_slave}
C {lab_pin.sym} 20 4610 0 1 {name=l467 lab=vdd}
C {lab_pin.sym} 20 4640 0 1 {name=l468 lab=vdd}
T {copy of the arm flop, equal input load} 110 4630 0 0 0.2 0.2 {}
C {nfet.sym} 520 4640 0 0 {name=Nfb_dummy_slave_inv_n model=nmos_lvt nfin=1 l=20n}
C {lab_pin.sym} 540 4610 0 1 {name=l469 lab=fb_dummy_slave_b}
C {lab_pin.sym} 500 4640 0 0 {name=l470 lab=fb_dummy_slave}
C {lab_pin.sym} 540 4670 0 1 {name=l471 lab=vss}
C {lab_pin.sym} 540 4640 0 1 {name=l472 lab=vss}
T {copy of the arm flop, equal input load} 630 4630 0 0 0.2 0.2 {}
C {pfet.sym} 1040 4640 0 0 {name=Nfb_dummy_slave_keep_p1 model=pmos_lvt nfin=1 l=20n}
C {lab_pin.sym} 1060 4670 0 1 {name=l473 lab=fb_dummy_slave_p}
C {lab_pin.sym} 1020 4640 0 0 {name=l474 lab=fb_dummy_slave_b}
C {lab_pin.sym} 1060 4610 0 1 {name=l475 lab=vdd}
C {lab_pin.sym} 1060 4640 0 1 {name=l476 lab=vdd}
T {copy of the arm flop, equal input load} 1150 4630 0 0 0.2 0.2 {}
C {pfet.sym} 1560 4640 0 0 {name=Nfb_dummy_slave_keep_p2 model=pmos_lvt nfin=1 l=20n}
C {lab_pin.sym} 1580 4670 0 1 {name=l477 lab=fb_dummy_slave}
C {lab_pin.sym} 1540 4640 0 0 {name=l478 lab=fb_b}
C {lab_pin.sym} 1580 4610 0 1 {name=l479 lab=fb_dummy_slave_p}
C {lab_pin.sym} 1580 4640 0 1 {name=l480 lab=vdd}
T {copy of the arm flop, equal input load} 1670 4630 0 0 0.2 0.2 {}
C {nfet.sym} 0 4800 0 0 {name=Nfb_dummy_slave_keep_n2 model=nmos_lvt nfin=1 l=20n}
C {lab_pin.sym} 20 4770 0 1 {name=l481 lab=fb_dummy_slave}
C {lab_pin.sym} -20 4800 0 0 {name=l482 lab=fb_dummy_ck}
C {lab_pin.sym} 20 4830 0 1 {name=l483 lab=fb_dummy_slave_n}
C {lab_pin.sym} 20 4800 0 1 {name=l484 lab=vss}
T {copy of the arm flop, equal input load} 110 4790 0 0 0.2 0.2 {}
C {nfet.sym} 520 4800 0 0 {name=Nfb_dummy_slave_keep_n1 model=nmos_lvt nfin=1 l=20n}
C {lab_pin.sym} 540 4770 0 1 {name=l485 lab=fb_dummy_slave_n}
C {lab_pin.sym} 500 4800 0 0 {name=l486 lab=fb_dummy_slave_b}
C {lab_pin.sym} 540 4830 0 1 {name=l487 lab=vss}
C {lab_pin.sym} 540 4800 0 1 {name=l488 lab=vss}
T {copy of the arm flop, equal input load} 630 4790 0 0 0.2 0.2 {}
C {wire.sym} 1040 4800 0 0 {name=Cw_ref_b value=0.15f}
C {lab_pin.sym} 1040 4800 0 0 {name=l489 lab=ref_b}
C {wire.sym} 1560 4800 0 0 {name=Cw_ref_ck value=0.15f}
C {lab_pin.sym} 1560 4800 0 0 {name=l490 lab=ref_ck}
C {wire.sym} 0 4960 0 0 {name=Cw_ref_ckb value=0.15f}
C {lab_pin.sym} 0 4960 0 0 {name=l491 lab=ref_ckb}
C {wire.sym} 520 4960 0 0 {name=Cw_up_master_b value=0.15f}
C {lab_pin.sym} 520 4960 0 0 {name=l492 lab=up_master_b}
C {wire.sym} 1040 4960 0 0 {name=Cw_up_master value=0.15f}
C {lab_pin.sym} 1040 4960 0 0 {name=l493 lab=up_master}
C {wire.sym} 1560 4960 0 0 {name=Cw_up_master_n value=0.15f}
C {lab_pin.sym} 1560 4960 0 0 {name=l494 lab=up_master_n}
C {wire.sym} 0 5120 0 0 {name=Cw_rstb value=0.15f}
C {lab_pin.sym} 0 5120 0 0 {name=l495 lab=rstb}
C {wire.sym} 520 5120 0 0 {name=Cw_up_master_p value=0.15f}
C {lab_pin.sym} 520 5120 0 0 {name=l496 lab=up_master_p}
C {wire.sym} 1040 5120 0 0 {name=Cw_up_qb value=0.15f}
C {lab_pin.sym} 1040 5120 0 0 {name=l497 lab=up_qb}
C {wire.sym} 1560 5120 0 0 {name=Cw_up_slave_n value=0.15f}
C {lab_pin.sym} 1560 5120 0 0 {name=l498 lab=up_slave_n}
C {wire.sym} 0 5280 0 0 {name=Cw_up_q value=0.15f}
C {lab_pin.sym} 0 5280 0 0 {name=l499 lab=up_q}
C {wire.sym} 520 5280 0 0 {name=Cw_up_slave_m value=0.15f}
C {lab_pin.sym} 520 5280 0 0 {name=l500 lab=up_slave_m}
C {wire.sym} 1040 5280 0 0 {name=Cw_up_slave_p value=0.15f}
C {lab_pin.sym} 1040 5280 0 0 {name=l501 lab=up_slave_p}
C {wire.sym} 1560 5280 0 0 {name=Cw_upb_pre value=0.15f}
C {lab_pin.sym} 1560 5280 0 0 {name=l502 lab=upb_pre}
C {wire.sym} 0 5440 0 0 {name=Cw_up_pre value=0.15f}
C {lab_pin.sym} 0 5440 0 0 {name=l503 lab=up_pre}
C {wire.sym} 520 5440 0 0 {name=Cw_fb_b value=0.15f}
C {lab_pin.sym} 520 5440 0 0 {name=l504 lab=fb_b}
C {wire.sym} 1040 5440 0 0 {name=Cw_fb_ck value=0.15f}
C {lab_pin.sym} 1040 5440 0 0 {name=l505 lab=fb_ck}
C {wire.sym} 1560 5440 0 0 {name=Cw_fb_ckb value=0.15f}
C {lab_pin.sym} 1560 5440 0 0 {name=l506 lab=fb_ckb}
C {wire.sym} 0 5600 0 0 {name=Cw_dn_master_b value=0.15f}
C {lab_pin.sym} 0 5600 0 0 {name=l507 lab=dn_master_b}
C {wire.sym} 520 5600 0 0 {name=Cw_dn_master value=0.15f}
C {lab_pin.sym} 520 5600 0 0 {name=l508 lab=dn_master}
C {wire.sym} 1040 5600 0 0 {name=Cw_dn_master_n value=0.15f}
C {lab_pin.sym} 1040 5600 0 0 {name=l509 lab=dn_master_n}
C {wire.sym} 1560 5600 0 0 {name=Cw_dn_master_p value=0.15f}
C {lab_pin.sym} 1560 5600 0 0 {name=l510 lab=dn_master_p}
C {wire.sym} 0 5760 0 0 {name=Cw_dn_qb value=0.15f}
C {lab_pin.sym} 0 5760 0 0 {name=l511 lab=dn_qb}
C {wire.sym} 520 5760 0 0 {name=Cw_dn_slave_n value=0.15f}
C {lab_pin.sym} 520 5760 0 0 {name=l512 lab=dn_slave_n}
C {wire.sym} 1040 5760 0 0 {name=Cw_dn_q value=0.15f}
C {lab_pin.sym} 1040 5760 0 0 {name=l513 lab=dn_q}
C {wire.sym} 1560 5760 0 0 {name=Cw_dn_slave_m value=0.15f}
C {lab_pin.sym} 1560 5760 0 0 {name=l514 lab=dn_slave_m}
C {wire.sym} 0 5920 0 0 {name=Cw_dn_slave_p value=0.15f}
C {lab_pin.sym} 0 5920 0 0 {name=l515 lab=dn_slave_p}
C {wire.sym} 520 5920 0 0 {name=Cw_dnb_pre value=0.15f}
C {lab_pin.sym} 520 5920 0 0 {name=l516 lab=dnb_pre}
C {wire.sym} 1040 5920 0 0 {name=Cw_dn_pre value=0.15f}
C {lab_pin.sym} 1040 5920 0 0 {name=l517 lab=dn_pre}
C {wire.sym} 1560 5920 0 0 {name=Cw_both_b value=0.15f}
C {lab_pin.sym} 1560 5920 0 0 {name=l518 lab=both_b}
C {wire.sym} 0 6080 0 0 {name=Cw_both_n value=0.15f}
C {lab_pin.sym} 0 6080 0 0 {name=l519 lab=both_n}
C {wire.sym} 520 6080 0 0 {name=Cw_both value=0.15f}
C {lab_pin.sym} 520 6080 0 0 {name=l520 lab=both}
C {wire.sym} 1040 6080 0 0 {name=Cw_arm_slave value=0.15f}
C {lab_pin.sym} 1040 6080 0 0 {name=l521 lab=arm_slave}
C {wire.sym} 1560 6080 0 0 {name=Cw_rstb_p value=0.15f}
C {lab_pin.sym} 1560 6080 0 0 {name=l522 lab=rstb_p}
C {wire.sym} 0 6240 0 0 {name=Cw_arm_b value=0.15f}
C {lab_pin.sym} 0 6240 0 0 {name=l523 lab=arm_b}
C {wire.sym} 520 6240 0 0 {name=Cw_arm_d value=0.15f}
C {lab_pin.sym} 520 6240 0 0 {name=l524 lab=arm_d}
C {wire.sym} 1040 6240 0 0 {name=Cw_arm_ck value=0.15f}
C {lab_pin.sym} 1040 6240 0 0 {name=l525 lab=arm_ck}
C {wire.sym} 1560 6240 0 0 {name=Cw_arm_master value=0.15f}
C {lab_pin.sym} 1560 6240 0 0 {name=l526 lab=arm_master}
C {wire.sym} 0 6400 0 0 {name=Cw_arm_master_b value=0.15f}
C {lab_pin.sym} 0 6400 0 0 {name=l527 lab=arm_master_b}
C {wire.sym} 520 6400 0 0 {name=Cw_arm_master_p value=0.15f}
C {lab_pin.sym} 520 6400 0 0 {name=l528 lab=arm_master_p}
C {wire.sym} 1040 6400 0 0 {name=Cw_arm_master_n value=0.15f}
C {lab_pin.sym} 1040 6400 0 0 {name=l529 lab=arm_master_n}
C {wire.sym} 1560 6400 0 0 {name=Cw_arm_slave_b value=0.15f}
C {lab_pin.sym} 1560 6400 0 0 {name=l530 lab=arm_slave_b}
C {wire.sym} 0 6560 0 0 {name=Cw_arm_slave_p value=0.15f}
C {lab_pin.sym} 0 6560 0 0 {name=l531 lab=arm_slave_p}
C {wire.sym} 520 6560 0 0 {name=Cw_arm_slave_n value=0.15f}
C {lab_pin.sym} 520 6560 0 0 {name=l532 lab=arm_slave_n}
C {wire.sym} 1040 6560 0 0 {name=Cw_fb_dummy_ck value=0.15f}
C {lab_pin.sym} 1040 6560 0 0 {name=l533 lab=fb_dummy_ck}
C {wire.sym} 1560 6560 0 0 {name=Cw_fb_dummy_master value=0.15f}
C {lab_pin.sym} 1560 6560 0 0 {name=l534 lab=fb_dummy_master}
C {wire.sym} 0 6720 0 0 {name=Cw_fb_dummy_master_b value=0.15f}
C {lab_pin.sym} 0 6720 0 0 {name=l535 lab=fb_dummy_master_b}
C {wire.sym} 520 6720 0 0 {name=Cw_fb_dummy_master_p value=0.15f}
C {lab_pin.sym} 520 6720 0 0 {name=l536 lab=fb_dummy_master_p}
C {wire.sym} 1040 6720 0 0 {name=Cw_fb_dummy_master_n value=0.15f}
C {lab_pin.sym} 1040 6720 0 0 {name=l537 lab=fb_dummy_master_n}
C {wire.sym} 1560 6720 0 0 {name=Cw_fb_dummy_slave value=0.15f}
C {lab_pin.sym} 1560 6720 0 0 {name=l538 lab=fb_dummy_slave}
C {wire.sym} 0 6880 0 0 {name=Cw_fb_dummy_slave_b value=0.15f}
C {lab_pin.sym} 0 6880 0 0 {name=l539 lab=fb_dummy_slave_b}
C {wire.sym} 520 6880 0 0 {name=Cw_fb_dummy_slave_p value=0.15f}
C {lab_pin.sym} 520 6880 0 0 {name=l540 lab=fb_dummy_slave_p}
C {wire.sym} 1040 6880 0 0 {name=Cw_fb_dummy_slave_n value=0.15f}
C {lab_pin.sym} 1040 6880 0 0 {name=l541 lab=fb_dummy_slave_n}
C {ipin.sym} -400 40 0 0 {name=p1 lab=ref sim_pinnumber=1}
C {ipin.sym} -400 80 0 0 {name=p2 lab=fb sim_pinnumber=2}
C {ipin.sym} -400 120 0 0 {name=p3 lab=arm sim_pinnumber=3}
C {iopin.sym} -400 160 0 0 {name=p4 lab=up sim_pinnumber=4}
C {iopin.sym} -400 200 0 0 {name=p5 lab=upb sim_pinnumber=5}
C {iopin.sym} -400 240 0 0 {name=p6 lab=dn sim_pinnumber=6}
C {iopin.sym} -400 280 0 0 {name=p7 lab=dnb sim_pinnumber=7}
C {iopin.sym} -400 320 0 0 {name=p8 lab=vdd sim_pinnumber=8}
C {iopin.sym} -400 360 0 0 {name=p9 lab=vss sim_pinnumber=9}
