v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {Entered from a SPICE netlist by tools/spice_to_sch.py, kept as the schematic from then on} -400 -120 0 0 0.3 0.3 {}
T {Each 40 nm gate is two 20 nm devices in series on one gate net and each 80 nm gate four, for the output resistance and matching area of the long gate} -400 -90 0 0 0.2 0.2 {}
C {nfet.sym} 0 0 0 0 {name=Nmaster_cas model=nmos_lvt nfin=12 l=20n}
C {lab_pin.sym} 20 -30 0 1 {name=l1 lab=icp}
C {lab_pin.sym} -20 0 0 0 {name=l2 lab=vcn}
C {lab_pin.sym} 20 30 0 1 {name=l3 lab=master_cas_1}
C {lab_pin.sym} 20 0 0 1 {name=l4 lab=vss}
T {one fifth of the sink cascode, so the master drain sits with the sink} 110 -10 0 0 0.2 0.2 {}
C {nfet.sym} 520 0 0 0 {name=Nmaster_cas_2 model=nmos_lvt nfin=12 l=20n}
C {lab_pin.sym} 540 -30 0 1 {name=l5 lab=master_cas_1}
C {lab_pin.sym} 500 0 0 0 {name=l6 lab=vcn}
C {lab_pin.sym} 540 30 0 1 {name=l7 lab=xm}
C {lab_pin.sym} 540 0 0 1 {name=l8 lab=vss}
C {nfet.sym} 1040 0 0 0 {name=Nmaster model=nmos_lvt nfin=12 l=20n}
C {lab_pin.sym} 1060 -30 0 1 {name=l9 lab=xm}
C {lab_pin.sym} 1020 0 0 0 {name=l10 lab=icp}
C {lab_pin.sym} 1060 30 0 1 {name=l11 lab=master_1}
C {lab_pin.sym} 1060 0 0 1 {name=l12 lab=vss}
T {one fifth of the sink, sets Icp = 5 I_icp} 1150 -10 0 0 0.2 0.2 {}
C {nfet.sym} 1560 0 0 0 {name=Nmaster_2 model=nmos_lvt nfin=12 l=20n}
C {lab_pin.sym} 1580 -30 0 1 {name=l13 lab=master_1}
C {lab_pin.sym} 1540 0 0 0 {name=l14 lab=icp}
C {lab_pin.sym} 1580 30 0 1 {name=l15 lab=vss}
C {lab_pin.sym} 1580 0 0 1 {name=l16 lab=vss}
C {nfet.sym} 0 160 0 0 {name=Nbias_cp_n model=nmos_lvt nfin=4 l=20n}
C {lab_pin.sym} 20 130 0 1 {name=l17 lab=vcp}
C {lab_pin.sym} -20 160 0 0 {name=l18 lab=icp}
C {lab_pin.sym} 20 190 0 1 {name=l19 lab=bias_cp_n_1}
C {lab_pin.sym} 20 160 0 1 {name=l20 lab=vss}
T {one third of I_icp for the cascode gates} 110 150 0 0 0.2 0.2 {}
C {nfet.sym} 520 160 0 0 {name=Nbias_cp_n_2 model=nmos_lvt nfin=4 l=20n}
C {lab_pin.sym} 540 130 0 1 {name=l21 lab=bias_cp_n_1}
C {lab_pin.sym} 500 160 0 0 {name=l22 lab=icp}
C {lab_pin.sym} 540 190 0 1 {name=l23 lab=vss}
C {lab_pin.sym} 540 160 0 1 {name=l24 lab=vss}
C {pfet.sym} 1040 160 0 0 {name=Nbias_cp_p model=pmos_lvt nfin=20 l=20n}
C {lab_pin.sym} 1060 190 0 1 {name=l25 lab=bias_cp_p_1}
C {lab_pin.sym} 1020 160 0 0 {name=l26 lab=vcp}
C {lab_pin.sym} 1060 130 0 1 {name=l27 lab=vdd}
C {lab_pin.sym} 1060 160 0 1 {name=l28 lab=vdd}
T {two in series near the cascode density, so the cascode keeps 0.12 V and gm/gds of 6 at the ss window top} 1150 150 0 0 0.2 0.2 {}
C {pfet.sym} 1560 160 0 0 {name=Nbias_cp_p_2 model=pmos_lvt nfin=20 l=20n}
C {lab_pin.sym} 1580 190 0 1 {name=l29 lab=vcp}
C {lab_pin.sym} 1540 160 0 0 {name=l30 lab=vcp}
C {lab_pin.sym} 1580 130 0 1 {name=l31 lab=bias_cp_p_1}
C {lab_pin.sym} 1580 160 0 1 {name=l32 lab=vdd}
C {pfet.sym} 0 320 0 0 {name=Nbias_cn_p model=pmos_lvt nfin=20 l=20n}
C {lab_pin.sym} 20 350 0 1 {name=l33 lab=bias_cn_p_1}
C {lab_pin.sym} -20 320 0 0 {name=l34 lab=vcp}
C {lab_pin.sym} 20 290 0 1 {name=l35 lab=vdd}
C {lab_pin.sym} 20 320 0 1 {name=l36 lab=vdd}
T {copy of the pmos bias diode, so vcn gets its full I_icp/3} 110 310 0 0 0.2 0.2 {}
C {pfet.sym} 520 320 0 0 {name=Nbias_cn_p_2 model=pmos_lvt nfin=20 l=20n}
C {lab_pin.sym} 540 350 0 1 {name=l37 lab=vcn}
C {lab_pin.sym} 500 320 0 0 {name=l38 lab=vcp}
C {lab_pin.sym} 540 290 0 1 {name=l39 lab=bias_cn_p_1}
C {lab_pin.sym} 540 320 0 1 {name=l40 lab=vdd}
C {nfet.sym} 1040 320 0 0 {name=Nbias_cn_n model=nmos_lvt nfin=1 l=20n}
C {lab_pin.sym} 1060 290 0 1 {name=l41 lab=vcn}
C {lab_pin.sym} 1020 320 0 0 {name=l42 lab=vcn}
C {lab_pin.sym} 1060 350 0 1 {name=l43 lab=bias_cn_n_1}
C {lab_pin.sym} 1060 320 0 1 {name=l44 lab=vss}
T {four times the cascode density, leaves about 110 mV on the sink at the window bottom} 1150 310 0 0 0.2 0.2 {}
C {nfet.sym} 1560 320 0 0 {name=Nbias_cn_n_2 model=nmos_lvt nfin=1 l=20n}
C {lab_pin.sym} 1580 290 0 1 {name=l45 lab=bias_cn_n_1}
C {lab_pin.sym} 1540 320 0 0 {name=l46 lab=vcn}
C {lab_pin.sym} 1580 350 0 1 {name=l47 lab=vss}
C {lab_pin.sym} 1580 320 0 1 {name=l48 lab=vss}
C {nfet.sym} 0 480 0 0 {name=Ndrv_upc_n model=nmos_lvt nfin=6 l=20n}
C {lab_pin.sym} 20 450 0 1 {name=l49 lab=gate_upc}
C {lab_pin.sym} -20 480 0 0 {name=l50 lab=up}
C {lab_pin.sym} 20 510 0 1 {name=l51 lab=vss}
C {lab_pin.sym} 20 480 0 1 {name=l52 lab=vss}
T {fast fall onto 64 switch fins} 110 470 0 0 0.2 0.2 {}
C {pfet.sym} 520 480 0 0 {name=Ndrv_upc_p model=pmos_lvt nfin=2 l=20n}
C {lab_pin.sym} 540 510 0 1 {name=l53 lab=gate_upc}
C {lab_pin.sym} 500 480 0 0 {name=l54 lab=up}
C {lab_pin.sym} 540 450 0 1 {name=l55 lab=vdd}
C {lab_pin.sym} 540 480 0 1 {name=l56 lab=vdd}
T {weak pull-up delays the release} 630 470 0 0 0.2 0.2 {}
C {nfet.sym} 1040 480 0 0 {name=Ndrv_upd_n model=nmos_lvt nfin=6 l=20n}
C {lab_pin.sym} 1060 450 0 1 {name=l57 lab=gate_upd}
C {lab_pin.sym} 1020 480 0 0 {name=l58 lab=upb}
C {lab_pin.sym} 1060 510 0 1 {name=l59 lab=vss}
C {lab_pin.sym} 1060 480 0 1 {name=l60 lab=vss}
T {fast fall onto 64 switch fins} 1150 470 0 0 0.2 0.2 {}
C {pfet.sym} 1560 480 0 0 {name=Ndrv_upd_p model=pmos_lvt nfin=2 l=20n}
C {lab_pin.sym} 1580 510 0 1 {name=l61 lab=gate_upd}
C {lab_pin.sym} 1540 480 0 0 {name=l62 lab=upb}
C {lab_pin.sym} 1580 450 0 1 {name=l63 lab=vdd}
C {lab_pin.sym} 1580 480 0 1 {name=l64 lab=vdd}
T {weak pull-up delays the release} 1670 470 0 0 0.2 0.2 {}
C {pfet.sym} 0 640 0 0 {name=Ndrv_dnc_p model=pmos_lvt nfin=8 l=20n}
C {lab_pin.sym} 20 670 0 1 {name=l65 lab=gate_dnc}
C {lab_pin.sym} -20 640 0 0 {name=l66 lab=dnb}
C {lab_pin.sym} 20 610 0 1 {name=l67 lab=vdd}
C {lab_pin.sym} 20 640 0 1 {name=l68 lab=vdd}
T {fast rise onto 24 switch fins} 110 630 0 0 0.2 0.2 {}
C {nfet.sym} 520 640 0 0 {name=Ndrv_dnc_n model=nmos_lvt nfin=2 l=20n}
C {lab_pin.sym} 540 610 0 1 {name=l69 lab=gate_dnc}
C {lab_pin.sym} 500 640 0 0 {name=l70 lab=dnb}
C {lab_pin.sym} 540 670 0 1 {name=l71 lab=vss}
C {lab_pin.sym} 540 640 0 1 {name=l72 lab=vss}
T {weak pull-down delays the release} 630 630 0 0 0.2 0.2 {}
C {pfet.sym} 1040 640 0 0 {name=Ndrv_dnd_p model=pmos_lvt nfin=8 l=20n}
C {lab_pin.sym} 1060 670 0 1 {name=l73 lab=gate_dnd}
C {lab_pin.sym} 1020 640 0 0 {name=l74 lab=dn}
C {lab_pin.sym} 1060 610 0 1 {name=l75 lab=vdd}
C {lab_pin.sym} 1060 640 0 1 {name=l76 lab=vdd}
T {fast rise onto 24 switch fins} 1150 630 0 0 0.2 0.2 {}
C {nfet.sym} 1560 640 0 0 {name=Ndrv_dnd_n model=nmos_lvt nfin=2 l=20n}
C {lab_pin.sym} 1580 610 0 1 {name=l77 lab=gate_dnd}
C {lab_pin.sym} 1540 640 0 0 {name=l78 lab=dn}
C {lab_pin.sym} 1580 670 0 1 {name=l79 lab=vss}
C {lab_pin.sym} 1580 640 0 1 {name=l80 lab=vss}
T {weak pull-down delays the release} 1670 630 0 0 0.2 0.2 {}
C {pfet.sym} 0 800 0 0 {name=Nsrc_p model=pmos_lvt nfin=160 l=20n}
C {lab_pin.sym} 20 830 0 1 {name=l81 lab=xp}
C {lab_pin.sym} -20 800 0 0 {name=l82 lab=vbp}
C {lab_pin.sym} 20 770 0 1 {name=l83 lab=vdd}
C {lab_pin.sym} 20 800 0 1 {name=l84 lab=vdd}
T {one 20 nm device, since it runs in triode over the window, wide for vbp above 0.26 V at the window top} 110 790 0 0 0.2 0.2 {}
C {pfet.sym} 1040 800 0 0 {name=Ncas_p model=pmos_lvt nfin=240 l=20n}
C {lab_pin.sym} 1060 830 0 1 {name=l89 lab=sp}
C {lab_pin.sym} 1020 800 0 0 {name=l90 lab=vcp}
C {lab_pin.sym} 1060 770 0 1 {name=l91 lab=xp}
C {lab_pin.sym} 1060 800 0 1 {name=l92 lab=vdd}
T {one 20 nm device at 0.4 to 1.8 uA a fin saturates in less drop than a stack} 1150 790 0 0 0.2 0.2 {}
C {pfet.sym} 0 960 0 0 {name=Nsw_up model=pmos_slvt nfin=64 l=20n}
C {lab_pin.sym} 20 990 0 1 {name=l97 lab=vctrl}
C {lab_pin.sym} -20 960 0 0 {name=l98 lab=gate_upc}
C {lab_pin.sym} 20 930 0 1 {name=l99 lab=sp}
C {lab_pin.sym} 20 960 0 1 {name=l100 lab=vdd}
T {slvt and wide, about 45 mV drop at the ss window top, which the cascode needs} 110 950 0 0 0.2 0.2 {}
C {pfet.sym} 520 960 0 0 {name=Nsw_upd model=pmos_slvt nfin=64 l=20n}
C {lab_pin.sym} 540 990 0 1 {name=l101 lab=vdum}
C {lab_pin.sym} 500 960 0 0 {name=l102 lab=gate_upd}
C {lab_pin.sym} 540 930 0 1 {name=l103 lab=sp}
C {lab_pin.sym} 540 960 0 1 {name=l104 lab=vdd}
T {matches the up switch, so vctrl and vdum see one load} 630 950 0 0 0.2 0.2 {}
C {nfet.sym} 1040 960 0 0 {name=Nsw_dn model=nmos_slvt nfin=24 l=20n}
C {lab_pin.sym} 1060 930 0 1 {name=l105 lab=vctrl}
C {lab_pin.sym} 1020 960 0 0 {name=l106 lab=gate_dnc}
C {lab_pin.sym} 1060 990 0 1 {name=l107 lab=sn}
C {lab_pin.sym} 1060 960 0 1 {name=l108 lab=vss}
T {slvt for on-resistance with the gate drive only 0.47 V at the window bottom} 1150 950 0 0 0.2 0.2 {}
C {nfet.sym} 1560 960 0 0 {name=Nsw_dnd model=nmos_slvt nfin=24 l=20n}
C {lab_pin.sym} 1580 930 0 1 {name=l109 lab=vdum}
C {lab_pin.sym} 1540 960 0 0 {name=l110 lab=gate_dnd}
C {lab_pin.sym} 1580 990 0 1 {name=l111 lab=sn}
C {lab_pin.sym} 1580 960 0 1 {name=l112 lab=vss}
T {matches the down switch, so vctrl and vdum see one load} 1670 950 0 0 0.2 0.2 {}
C {nfet.sym} 0 1120 0 0 {name=Ncas_n model=nmos_lvt nfin=60 l=20n}
C {lab_pin.sym} 20 1090 0 1 {name=l113 lab=sn}
C {lab_pin.sym} -20 1120 0 0 {name=l114 lab=vcn}
C {lab_pin.sym} 20 1150 0 1 {name=l115 lab=cas_n_1}
C {lab_pin.sym} 20 1120 0 1 {name=l116 lab=vss}
T {1.7 uA a fin at the ss window bottom keeps Vdsat low where the headroom is least} 110 1110 0 0 0.2 0.2 {}
C {nfet.sym} 520 1120 0 0 {name=Ncas_n_2 model=nmos_lvt nfin=60 l=20n}
C {lab_pin.sym} 540 1090 0 1 {name=l117 lab=cas_n_1}
C {lab_pin.sym} 500 1120 0 0 {name=l118 lab=vcn}
C {lab_pin.sym} 540 1150 0 1 {name=l119 lab=xn}
C {lab_pin.sym} 540 1120 0 1 {name=l120 lab=vss}
C {nfet.sym} 1040 1120 0 0 {name=Nsrc_n model=nmos_lvt nfin=60 l=20n}
C {lab_pin.sym} 1060 1090 0 1 {name=l121 lab=xn}
C {lab_pin.sym} 1020 1120 0 0 {name=l122 lab=icp}
C {lab_pin.sym} 1060 1150 0 1 {name=l123 lab=src_n_1}
C {lab_pin.sym} 1060 1120 0 1 {name=l124 lab=vss}
T {five times the master} 1150 1110 0 0 0.2 0.2 {}
C {nfet.sym} 1560 1120 0 0 {name=Nsrc_n_2 model=nmos_lvt nfin=60 l=20n}
C {lab_pin.sym} 1580 1090 0 1 {name=l125 lab=src_n_1}
C {lab_pin.sym} 1540 1120 0 0 {name=l126 lab=icp}
C {lab_pin.sym} 1580 1150 0 1 {name=l127 lab=vss}
C {lab_pin.sym} 1580 1120 0 1 {name=l128 lab=vss}
C {pfet.sym} 0 1280 0 0 {name=Nrep_src_p model=pmos_lvt nfin=160 l=20n}
C {lab_pin.sym} 20 1310 0 1 {name=l129 lab=xpr}
C {lab_pin.sym} -20 1280 0 0 {name=l130 lab=vbp}
C {lab_pin.sym} 20 1250 0 1 {name=l131 lab=vdd}
C {lab_pin.sym} 20 1280 0 1 {name=l132 lab=vdd}
T {copy of the main source} 110 1270 0 0 0.2 0.2 {}
C {pfet.sym} 1040 1280 0 0 {name=Nrep_cas_p model=pmos_lvt nfin=240 l=20n}
C {lab_pin.sym} 1060 1310 0 1 {name=l137 lab=spr}
C {lab_pin.sym} 1020 1280 0 0 {name=l138 lab=vcp}
C {lab_pin.sym} 1060 1250 0 1 {name=l139 lab=xpr}
C {lab_pin.sym} 1060 1280 0 1 {name=l140 lab=vdd}
T {copy of the main cascode} 1150 1270 0 0 0.2 0.2 {}
C {pfet.sym} 0 1440 0 0 {name=Nrep_sw_p model=pmos_slvt nfin=64 l=20n}
C {lab_pin.sym} 20 1470 0 1 {name=l145 lab=vrep}
C {lab_pin.sym} -20 1440 0 0 {name=l146 lab=vss}
C {lab_pin.sym} 20 1410 0 1 {name=l147 lab=spr}
C {lab_pin.sym} 20 1440 0 1 {name=l148 lab=vdd}
T {copy of the up switch, held on} 110 1430 0 0 0.2 0.2 {}
C {nfet.sym} 520 1440 0 0 {name=Nrep_sw_n model=nmos_slvt nfin=24 l=20n}
C {lab_pin.sym} 540 1410 0 1 {name=l149 lab=vrep}
C {lab_pin.sym} 500 1440 0 0 {name=l150 lab=vdd}
C {lab_pin.sym} 540 1470 0 1 {name=l151 lab=snr}
C {lab_pin.sym} 540 1440 0 1 {name=l152 lab=vss}
T {copy of the down switch, held on} 630 1430 0 0 0.2 0.2 {}
C {nfet.sym} 1040 1440 0 0 {name=Nrep_cas_n model=nmos_lvt nfin=60 l=20n}
C {lab_pin.sym} 1060 1410 0 1 {name=l153 lab=snr}
C {lab_pin.sym} 1020 1440 0 0 {name=l154 lab=vcn}
C {lab_pin.sym} 1060 1470 0 1 {name=l155 lab=rep_cas_n_1}
C {lab_pin.sym} 1060 1440 0 1 {name=l156 lab=vss}
T {copy of the main cascode} 1150 1430 0 0 0.2 0.2 {}
C {nfet.sym} 1560 1440 0 0 {name=Nrep_cas_n_2 model=nmos_lvt nfin=60 l=20n}
C {lab_pin.sym} 1580 1410 0 1 {name=l157 lab=rep_cas_n_1}
C {lab_pin.sym} 1540 1440 0 0 {name=l158 lab=vcn}
C {lab_pin.sym} 1580 1470 0 1 {name=l159 lab=xnr}
C {lab_pin.sym} 1580 1440 0 1 {name=l160 lab=vss}
C {nfet.sym} 0 1600 0 0 {name=Nrep_src_n model=nmos_lvt nfin=60 l=20n}
C {lab_pin.sym} 20 1570 0 1 {name=l161 lab=xnr}
C {lab_pin.sym} -20 1600 0 0 {name=l162 lab=icp}
C {lab_pin.sym} 20 1630 0 1 {name=l163 lab=rep_src_n_1}
C {lab_pin.sym} 20 1600 0 1 {name=l164 lab=vss}
T {copy of the main sink} 110 1590 0 0 0.2 0.2 {}
C {nfet.sym} 520 1600 0 0 {name=Nrep_src_n_2 model=nmos_lvt nfin=60 l=20n}
C {lab_pin.sym} 540 1570 0 1 {name=l165 lab=rep_src_n_1}
C {lab_pin.sym} 500 1600 0 0 {name=l166 lab=icp}
C {lab_pin.sym} 540 1630 0 1 {name=l167 lab=vss}
C {lab_pin.sym} 540 1600 0 1 {name=l168 lab=vss}
C {nfet.sym} 1040 1600 0 0 {name=Namp_tail model=nmos_lvt nfin=4 l=20n}
C {lab_pin.sym} 1060 1570 0 1 {name=l169 lab=tail_a}
C {lab_pin.sym} 1020 1600 0 0 {name=l170 lab=icp}
C {lab_pin.sym} 1060 1630 0 1 {name=l171 lab=amp_tail_1}
C {lab_pin.sym} 1060 1600 0 1 {name=l172 lab=vss}
T {one third of I_icp} 1150 1590 0 0 0.2 0.2 {}
C {nfet.sym} 1560 1600 0 0 {name=Namp_tail_2 model=nmos_lvt nfin=4 l=20n}
C {lab_pin.sym} 1580 1570 0 1 {name=l173 lab=amp_tail_1}
C {lab_pin.sym} 1540 1600 0 0 {name=l174 lab=icp}
C {lab_pin.sym} 1580 1630 0 1 {name=l175 lab=vss}
C {lab_pin.sym} 1580 1600 0 1 {name=l176 lab=vss}
C {nfet.sym} 0 1760 0 0 {name=Namp_in_c model=nmos_slvt nfin=16 l=20n}
C {lab_pin.sym} 20 1730 0 1 {name=l177 lab=amp_c}
C {lab_pin.sym} -20 1760 0 0 {name=l178 lab=vctrl}
C {lab_pin.sym} 20 1790 0 1 {name=l179 lab=tail_a}
C {lab_pin.sym} 20 1760 0 1 {name=l180 lab=vss}
T {slvt at low density leaves the tail 60 mV at a 0.2 V input} 110 1750 0 0 0.2 0.2 {}
C {nfet.sym} 520 1760 0 0 {name=Namp_in_r model=nmos_slvt nfin=16 l=20n}
C {lab_pin.sym} 540 1730 0 1 {name=l181 lab=amp_r}
C {lab_pin.sym} 500 1760 0 0 {name=l182 lab=vrep}
C {lab_pin.sym} 540 1790 0 1 {name=l183 lab=tail_a}
C {lab_pin.sym} 540 1760 0 1 {name=l184 lab=vss}
T {slvt at low density leaves the tail 60 mV at a 0.2 V input} 630 1750 0 0 0.2 0.2 {}
C {pfet.sym} 1040 1760 0 0 {name=Namp_load_c model=pmos_lvt nfin=16 l=20n}
C {lab_pin.sym} 1060 1790 0 1 {name=l185 lab=amp_load_c_1}
C {lab_pin.sym} 1020 1760 0 0 {name=l186 lab=amp_c}
C {lab_pin.sym} 1060 1730 0 1 {name=l187 lab=vdd}
C {lab_pin.sym} 1060 1760 0 1 {name=l188 lab=vdd}
T {low density keeps the pair drains above the tail at the window top} 1150 1750 0 0 0.2 0.2 {}
C {pfet.sym} 1560 1760 0 0 {name=Namp_load_c_2 model=pmos_lvt nfin=16 l=20n}
C {lab_pin.sym} 1580 1790 0 1 {name=l189 lab=amp_load_c_2}
C {lab_pin.sym} 1540 1760 0 0 {name=l190 lab=amp_c}
C {lab_pin.sym} 1580 1730 0 1 {name=l191 lab=amp_load_c_1}
C {lab_pin.sym} 1580 1760 0 1 {name=l192 lab=vdd}
C {pfet.sym} 0 1920 0 0 {name=Namp_load_c_3 model=pmos_lvt nfin=16 l=20n}
C {lab_pin.sym} 20 1950 0 1 {name=l193 lab=amp_load_c_3}
C {lab_pin.sym} -20 1920 0 0 {name=l194 lab=amp_c}
C {lab_pin.sym} 20 1890 0 1 {name=l195 lab=amp_load_c_2}
C {lab_pin.sym} 20 1920 0 1 {name=l196 lab=vdd}
C {pfet.sym} 520 1920 0 0 {name=Namp_load_c_4 model=pmos_lvt nfin=16 l=20n}
C {lab_pin.sym} 540 1950 0 1 {name=l197 lab=amp_c}
C {lab_pin.sym} 500 1920 0 0 {name=l198 lab=amp_c}
C {lab_pin.sym} 540 1890 0 1 {name=l199 lab=amp_load_c_3}
C {lab_pin.sym} 540 1920 0 1 {name=l200 lab=vdd}
C {pfet.sym} 1040 1920 0 0 {name=Namp_load_r model=pmos_lvt nfin=16 l=20n}
C {lab_pin.sym} 1060 1950 0 1 {name=l201 lab=amp_load_r_1}
C {lab_pin.sym} 1020 1920 0 0 {name=l202 lab=amp_r}
C {lab_pin.sym} 1060 1890 0 1 {name=l203 lab=vdd}
C {lab_pin.sym} 1060 1920 0 1 {name=l204 lab=vdd}
T {low density keeps the pair drains above the tail at the window top} 1150 1910 0 0 0.2 0.2 {}
C {pfet.sym} 1560 1920 0 0 {name=Namp_load_r_2 model=pmos_lvt nfin=16 l=20n}
C {lab_pin.sym} 1580 1950 0 1 {name=l205 lab=amp_load_r_2}
C {lab_pin.sym} 1540 1920 0 0 {name=l206 lab=amp_r}
C {lab_pin.sym} 1580 1890 0 1 {name=l207 lab=amp_load_r_1}
C {lab_pin.sym} 1580 1920 0 1 {name=l208 lab=vdd}
C {pfet.sym} 0 2080 0 0 {name=Namp_load_r_3 model=pmos_lvt nfin=16 l=20n}
C {lab_pin.sym} 20 2110 0 1 {name=l209 lab=amp_load_r_3}
C {lab_pin.sym} -20 2080 0 0 {name=l210 lab=amp_r}
C {lab_pin.sym} 20 2050 0 1 {name=l211 lab=amp_load_r_2}
C {lab_pin.sym} 20 2080 0 1 {name=l212 lab=vdd}
C {pfet.sym} 520 2080 0 0 {name=Namp_load_r_4 model=pmos_lvt nfin=16 l=20n}
C {lab_pin.sym} 540 2110 0 1 {name=l213 lab=amp_r}
C {lab_pin.sym} 500 2080 0 0 {name=l214 lab=amp_r}
C {lab_pin.sym} 540 2050 0 1 {name=l215 lab=amp_load_r_3}
C {lab_pin.sym} 540 2080 0 1 {name=l216 lab=vdd}
C {pfet.sym} 1040 2080 0 0 {name=Namp_copy_c model=pmos_lvt nfin=16 l=20n}
C {lab_pin.sym} 1060 2110 0 1 {name=l217 lab=amp_copy_c_1}
C {lab_pin.sym} 1020 2080 0 0 {name=l218 lab=amp_c}
C {lab_pin.sym} 1060 2050 0 1 {name=l219 lab=vdd}
C {lab_pin.sym} 1060 2080 0 1 {name=l220 lab=vdd}
T {unit copy, four in series for output resistance} 1150 2070 0 0 0.2 0.2 {}
C {pfet.sym} 1560 2080 0 0 {name=Namp_copy_c_2 model=pmos_lvt nfin=16 l=20n}
C {lab_pin.sym} 1580 2110 0 1 {name=l221 lab=amp_copy_c_2}
C {lab_pin.sym} 1540 2080 0 0 {name=l222 lab=amp_c}
C {lab_pin.sym} 1580 2050 0 1 {name=l223 lab=amp_copy_c_1}
C {lab_pin.sym} 1580 2080 0 1 {name=l224 lab=vdd}
C {pfet.sym} 0 2240 0 0 {name=Namp_copy_c_3 model=pmos_lvt nfin=16 l=20n}
C {lab_pin.sym} 20 2270 0 1 {name=l225 lab=amp_copy_c_3}
C {lab_pin.sym} -20 2240 0 0 {name=l226 lab=amp_c}
C {lab_pin.sym} 20 2210 0 1 {name=l227 lab=amp_copy_c_2}
C {lab_pin.sym} 20 2240 0 1 {name=l228 lab=vdd}
C {pfet.sym} 520 2240 0 0 {name=Namp_copy_c_4 model=pmos_lvt nfin=16 l=20n}
C {lab_pin.sym} 540 2270 0 1 {name=l229 lab=amp_f}
C {lab_pin.sym} 500 2240 0 0 {name=l230 lab=amp_c}
C {lab_pin.sym} 540 2210 0 1 {name=l231 lab=amp_copy_c_3}
C {lab_pin.sym} 540 2240 0 1 {name=l232 lab=vdd}
C {nfet.sym} 1040 2240 0 0 {name=Namp_fold model=nmos_lvt nfin=4 l=20n}
C {lab_pin.sym} 1060 2210 0 1 {name=l233 lab=amp_f}
C {lab_pin.sym} 1020 2240 0 0 {name=l234 lab=amp_f}
C {lab_pin.sym} 1060 2270 0 1 {name=l235 lab=amp_fold_1}
C {lab_pin.sym} 1060 2240 0 1 {name=l236 lab=vss}
T {unit mirror, four in series for output resistance} 1150 2230 0 0 0.2 0.2 {}
C {nfet.sym} 1560 2240 0 0 {name=Namp_fold_2 model=nmos_lvt nfin=4 l=20n}
C {lab_pin.sym} 1580 2210 0 1 {name=l237 lab=amp_fold_1}
C {lab_pin.sym} 1540 2240 0 0 {name=l238 lab=amp_f}
C {lab_pin.sym} 1580 2270 0 1 {name=l239 lab=amp_fold_2}
C {lab_pin.sym} 1580 2240 0 1 {name=l240 lab=vss}
C {nfet.sym} 0 2400 0 0 {name=Namp_fold_3 model=nmos_lvt nfin=4 l=20n}
C {lab_pin.sym} 20 2370 0 1 {name=l241 lab=amp_fold_2}
C {lab_pin.sym} -20 2400 0 0 {name=l242 lab=amp_f}
C {lab_pin.sym} 20 2430 0 1 {name=l243 lab=amp_fold_3}
C {lab_pin.sym} 20 2400 0 1 {name=l244 lab=vss}
C {nfet.sym} 520 2400 0 0 {name=Namp_fold_4 model=nmos_lvt nfin=4 l=20n}
C {lab_pin.sym} 540 2370 0 1 {name=l245 lab=amp_fold_3}
C {lab_pin.sym} 500 2400 0 0 {name=l246 lab=amp_f}
C {lab_pin.sym} 540 2430 0 1 {name=l247 lab=vss}
C {lab_pin.sym} 540 2400 0 1 {name=l248 lab=vss}
C {nfet.sym} 1040 2400 0 0 {name=Namp_sink model=nmos_lvt nfin=4 l=20n}
C {lab_pin.sym} 1060 2370 0 1 {name=l249 lab=vbp}
C {lab_pin.sym} 1020 2400 0 0 {name=l250 lab=amp_f}
C {lab_pin.sym} 1060 2430 0 1 {name=l251 lab=amp_sink_1}
C {lab_pin.sym} 1060 2400 0 1 {name=l252 lab=vss}
T {unit mirror, four in series for output resistance} 1150 2390 0 0 0.2 0.2 {}
C {nfet.sym} 1560 2400 0 0 {name=Namp_sink_2 model=nmos_lvt nfin=4 l=20n}
C {lab_pin.sym} 1580 2370 0 1 {name=l253 lab=amp_sink_1}
C {lab_pin.sym} 1540 2400 0 0 {name=l254 lab=amp_f}
C {lab_pin.sym} 1580 2430 0 1 {name=l255 lab=amp_sink_2}
C {lab_pin.sym} 1580 2400 0 1 {name=l256 lab=vss}
C {nfet.sym} 0 2560 0 0 {name=Namp_sink_3 model=nmos_lvt nfin=4 l=20n}
C {lab_pin.sym} 20 2530 0 1 {name=l257 lab=amp_sink_2}
C {lab_pin.sym} -20 2560 0 0 {name=l258 lab=amp_f}
C {lab_pin.sym} 20 2590 0 1 {name=l259 lab=amp_sink_3}
C {lab_pin.sym} 20 2560 0 1 {name=l260 lab=vss}
C {nfet.sym} 520 2560 0 0 {name=Namp_sink_4 model=nmos_lvt nfin=4 l=20n}
C {lab_pin.sym} 540 2530 0 1 {name=l261 lab=amp_sink_3}
C {lab_pin.sym} 500 2560 0 0 {name=l262 lab=amp_f}
C {lab_pin.sym} 540 2590 0 1 {name=l263 lab=vss}
C {lab_pin.sym} 540 2560 0 1 {name=l264 lab=vss}
C {pfet.sym} 1040 2560 0 0 {name=Namp_copy_r model=pmos_lvt nfin=16 l=20n}
C {lab_pin.sym} 1060 2590 0 1 {name=l265 lab=amp_copy_r_1}
C {lab_pin.sym} 1020 2560 0 0 {name=l266 lab=amp_r}
C {lab_pin.sym} 1060 2530 0 1 {name=l267 lab=vdd}
C {lab_pin.sym} 1060 2560 0 1 {name=l268 lab=vdd}
T {unit copy, four in series for output resistance} 1150 2550 0 0 0.2 0.2 {}
C {pfet.sym} 1560 2560 0 0 {name=Namp_copy_r_2 model=pmos_lvt nfin=16 l=20n}
C {lab_pin.sym} 1580 2590 0 1 {name=l269 lab=amp_copy_r_2}
C {lab_pin.sym} 1540 2560 0 0 {name=l270 lab=amp_r}
C {lab_pin.sym} 1580 2530 0 1 {name=l271 lab=amp_copy_r_1}
C {lab_pin.sym} 1580 2560 0 1 {name=l272 lab=vdd}
C {pfet.sym} 0 2720 0 0 {name=Namp_copy_r_3 model=pmos_lvt nfin=16 l=20n}
C {lab_pin.sym} 20 2750 0 1 {name=l273 lab=amp_copy_r_3}
C {lab_pin.sym} -20 2720 0 0 {name=l274 lab=amp_r}
C {lab_pin.sym} 20 2690 0 1 {name=l275 lab=amp_copy_r_2}
C {lab_pin.sym} 20 2720 0 1 {name=l276 lab=vdd}
C {pfet.sym} 520 2720 0 0 {name=Namp_copy_r_4 model=pmos_lvt nfin=16 l=20n}
C {lab_pin.sym} 540 2750 0 1 {name=l277 lab=vbp}
C {lab_pin.sym} 500 2720 0 0 {name=l278 lab=amp_r}
C {lab_pin.sym} 540 2690 0 1 {name=l279 lab=amp_copy_r_3}
C {lab_pin.sym} 540 2720 0 1 {name=l280 lab=vdd}
C {cap.sym} 1040 2720 0 0 {name=Cmiller value=60f}
C {lab_pin.sym} 1040 2690 0 1 {name=l281 lab=vrep}
C {lab_pin.sym} 1040 2750 0 1 {name=l282 lab=vbp}
C {nfet.sym} 1560 2720 0 0 {name=Nfol_tail model=nmos_lvt nfin=48 l=20n}
C {lab_pin.sym} 1580 2690 0 1 {name=l283 lab=tail_f}
C {lab_pin.sym} 1540 2720 0 0 {name=l284 lab=icp}
C {lab_pin.sym} 1580 2750 0 1 {name=l285 lab=fol_tail_1}
C {lab_pin.sym} 1580 2720 0 1 {name=l286 lab=vss}
T {four times I_icp, 19 to 249 uA over the window at tt, so vdum recovers within about a cycle} 1670 2710 0 0 0.2 0.2 {}
C {nfet.sym} 0 2880 0 0 {name=Nfol_tail_2 model=nmos_lvt nfin=48 l=20n}
C {lab_pin.sym} 20 2850 0 1 {name=l287 lab=fol_tail_1}
C {lab_pin.sym} -20 2880 0 0 {name=l288 lab=icp}
C {lab_pin.sym} 20 2910 0 1 {name=l289 lab=vss}
C {lab_pin.sym} 20 2880 0 1 {name=l290 lab=vss}
C {nfet.sym} 520 2880 0 0 {name=Nfol_in_c model=nmos_slvt nfin=64 l=20n}
C {lab_pin.sym} 540 2850 0 1 {name=l291 lab=fol_c}
C {lab_pin.sym} 500 2880 0 0 {name=l292 lab=vctrl}
C {lab_pin.sym} 540 2910 0 1 {name=l293 lab=fol_in_c_1}
C {lab_pin.sym} 540 2880 0 1 {name=l294 lab=vss}
T {slvt at low density leaves the tail 23 mV at a 0.2 V input at tt} 630 2870 0 0 0.2 0.2 {}
C {nfet.sym} 1040 2880 0 0 {name=Nfol_in_c_2 model=nmos_slvt nfin=64 l=20n}
C {lab_pin.sym} 1060 2850 0 1 {name=l295 lab=fol_in_c_1}
C {lab_pin.sym} 1020 2880 0 0 {name=l296 lab=vctrl}
C {lab_pin.sym} 1060 2910 0 1 {name=l297 lab=tail_f}
C {lab_pin.sym} 1060 2880 0 1 {name=l298 lab=vss}
C {nfet.sym} 1560 2880 0 0 {name=Nfol_in_d model=nmos_slvt nfin=64 l=20n}
C {lab_pin.sym} 1580 2850 0 1 {name=l299 lab=vdum}
C {lab_pin.sym} 1540 2880 0 0 {name=l300 lab=vdum}
C {lab_pin.sym} 1580 2910 0 1 {name=l301 lab=fol_in_d_1}
C {lab_pin.sym} 1580 2880 0 1 {name=l302 lab=vss}
T {two in series halve the offset from unequal drains} 1670 2870 0 0 0.2 0.2 {}
C {nfet.sym} 0 3040 0 0 {name=Nfol_in_d_2 model=nmos_slvt nfin=64 l=20n}
C {lab_pin.sym} 20 3010 0 1 {name=l303 lab=fol_in_d_1}
C {lab_pin.sym} -20 3040 0 0 {name=l304 lab=vdum}
C {lab_pin.sym} 20 3070 0 1 {name=l305 lab=tail_f}
C {lab_pin.sym} 20 3040 0 1 {name=l306 lab=vss}
C {pfet.sym} 520 3040 0 0 {name=Nfol_load_c model=pmos_lvt nfin=256 l=20n}
C {lab_pin.sym} 540 3070 0 1 {name=l307 lab=fol_load_c_1}
C {lab_pin.sym} 500 3040 0 0 {name=l308 lab=fol_c}
C {lab_pin.sym} 540 3010 0 1 {name=l309 lab=vdd}
C {lab_pin.sym} 540 3040 0 1 {name=l310 lab=vdd}
T {four in series at low density stay saturated at the window top, offset -5.3 to 6.5 mV over the window and corners} 630 3030 0 0 0.2 0.2 {}
C {pfet.sym} 1040 3040 0 0 {name=Nfol_load_c_2 model=pmos_lvt nfin=256 l=20n}
C {lab_pin.sym} 1060 3070 0 1 {name=l311 lab=fol_load_c_2}
C {lab_pin.sym} 1020 3040 0 0 {name=l312 lab=fol_c}
C {lab_pin.sym} 1060 3010 0 1 {name=l313 lab=fol_load_c_1}
C {lab_pin.sym} 1060 3040 0 1 {name=l314 lab=vdd}
C {pfet.sym} 1560 3040 0 0 {name=Nfol_load_c_3 model=pmos_lvt nfin=256 l=20n}
C {lab_pin.sym} 1580 3070 0 1 {name=l315 lab=fol_load_c_3}
C {lab_pin.sym} 1540 3040 0 0 {name=l316 lab=fol_c}
C {lab_pin.sym} 1580 3010 0 1 {name=l317 lab=fol_load_c_2}
C {lab_pin.sym} 1580 3040 0 1 {name=l318 lab=vdd}
C {pfet.sym} 0 3200 0 0 {name=Nfol_load_c_4 model=pmos_lvt nfin=256 l=20n}
C {lab_pin.sym} 20 3230 0 1 {name=l319 lab=fol_c}
C {lab_pin.sym} -20 3200 0 0 {name=l320 lab=fol_c}
C {lab_pin.sym} 20 3170 0 1 {name=l321 lab=fol_load_c_3}
C {lab_pin.sym} 20 3200 0 1 {name=l322 lab=vdd}
C {pfet.sym} 520 3200 0 0 {name=Nfol_load_d model=pmos_lvt nfin=256 l=20n}
C {lab_pin.sym} 540 3230 0 1 {name=l323 lab=fol_load_d_1}
C {lab_pin.sym} 500 3200 0 0 {name=l324 lab=fol_c}
C {lab_pin.sym} 540 3170 0 1 {name=l325 lab=vdd}
C {lab_pin.sym} 540 3200 0 1 {name=l326 lab=vdd}
T {copy of the diode side} 630 3190 0 0 0.2 0.2 {}
C {pfet.sym} 1040 3200 0 0 {name=Nfol_load_d_2 model=pmos_lvt nfin=256 l=20n}
C {lab_pin.sym} 1060 3230 0 1 {name=l327 lab=fol_load_d_2}
C {lab_pin.sym} 1020 3200 0 0 {name=l328 lab=fol_c}
C {lab_pin.sym} 1060 3170 0 1 {name=l329 lab=fol_load_d_1}
C {lab_pin.sym} 1060 3200 0 1 {name=l330 lab=vdd}
C {pfet.sym} 1560 3200 0 0 {name=Nfol_load_d_3 model=pmos_lvt nfin=256 l=20n}
C {lab_pin.sym} 1580 3230 0 1 {name=l331 lab=fol_load_d_3}
C {lab_pin.sym} 1540 3200 0 0 {name=l332 lab=fol_c}
C {lab_pin.sym} 1580 3170 0 1 {name=l333 lab=fol_load_d_2}
C {lab_pin.sym} 1580 3200 0 1 {name=l334 lab=vdd}
C {pfet.sym} 0 3360 0 0 {name=Nfol_load_d_4 model=pmos_lvt nfin=256 l=20n}
C {lab_pin.sym} 20 3390 0 1 {name=l335 lab=vdum}
C {lab_pin.sym} -20 3360 0 0 {name=l336 lab=fol_c}
C {lab_pin.sym} 20 3330 0 1 {name=l337 lab=fol_load_d_3}
C {lab_pin.sym} 20 3360 0 1 {name=l338 lab=vdd}
C {cap.sym} 520 3360 0 0 {name=Cdum value=250f}
T {takes the idle current of a one-sided 30 ps pulse with about 25 mV of rise at tt} 630 3350 0 0 0.2 0.2 {}
C {lab_pin.sym} 520 3330 0 1 {name=l339 lab=vdum}
C {lab_pin.sym} 520 3390 0 1 {name=l340 lab=vss}
C {pfet.sym} 1040 3360 0 0 {name=Npre_inv_p model=pmos_lvt nfin=2 l=20n}
C {lab_pin.sym} 1060 3390 0 1 {name=l341 lab=presetb}
C {lab_pin.sym} 1020 3360 0 0 {name=l342 lab=preset}
C {lab_pin.sym} 1060 3330 0 1 {name=l343 lab=vdd}
C {lab_pin.sym} 1060 3360 0 1 {name=l344 lab=vdd}
T {slow edge is fine for the preset} 1150 3350 0 0 0.2 0.2 {}
C {nfet.sym} 1560 3360 0 0 {name=Npre_inv_n model=nmos_lvt nfin=1 l=20n}
C {lab_pin.sym} 1580 3330 0 1 {name=l345 lab=presetb}
C {lab_pin.sym} 1540 3360 0 0 {name=l346 lab=preset}
C {lab_pin.sym} 1580 3390 0 1 {name=l347 lab=vss}
C {lab_pin.sym} 1580 3360 0 1 {name=l348 lab=vss}
T {slow edge is fine for the preset} 1670 3350 0 0 0.2 0.2 {}
C {nfet.sym} 0 3520 0 0 {name=Npre_n model=nmos_lvt nfin=2 l=20n}
C {lab_pin.sym} 20 3490 0 1 {name=l349 lab=vctrl}
C {lab_pin.sym} -20 3520 0 0 {name=l350 lab=preset}
C {lab_pin.sym} 20 3550 0 1 {name=l351 lab=vpre}
C {lab_pin.sym} 20 3520 0 1 {name=l352 lab=vss}
T {carries the preset from a low vctrl} 110 3510 0 0 0.2 0.2 {}
C {pfet.sym} 520 3520 0 0 {name=Npre_p model=pmos_lvt nfin=8 l=20n}
C {lab_pin.sym} 540 3550 0 1 {name=l353 lab=vctrl}
C {lab_pin.sym} 500 3520 0 0 {name=l354 lab=presetb}
C {lab_pin.sym} 540 3490 0 1 {name=l355 lab=vpre}
C {lab_pin.sym} 540 3520 0 1 {name=l356 lab=vdd}
T {about 2.1 kohm at ss, 1.1 ns on the loop capacitor there (0.54 pF)} 630 3510 0 0 0.2 0.2 {}
C {wire.sym} 1040 3520 0 0 {name=Cw_up value=0.15f}
C {lab_pin.sym} 1040 3520 0 0 {name=l357 lab=up}
C {wire.sym} 1560 3520 0 0 {name=Cw_upb value=0.15f}
C {lab_pin.sym} 1560 3520 0 0 {name=l358 lab=upb}
C {wire.sym} 0 3680 0 0 {name=Cw_dn value=0.15f}
C {lab_pin.sym} 0 3680 0 0 {name=l359 lab=dn}
C {wire.sym} 520 3680 0 0 {name=Cw_dnb value=0.15f}
C {lab_pin.sym} 520 3680 0 0 {name=l360 lab=dnb}
C {wire.sym} 1040 3680 0 0 {name=Cw_icp value=0.15f}
C {lab_pin.sym} 1040 3680 0 0 {name=l361 lab=icp}
C {wire.sym} 1560 3680 0 0 {name=Cw_preset value=0.15f}
C {lab_pin.sym} 1560 3680 0 0 {name=l362 lab=preset}
C {wire.sym} 0 3840 0 0 {name=Cw_vpre value=0.15f}
C {lab_pin.sym} 0 3840 0 0 {name=l363 lab=vpre}
C {wire.sym} 520 3840 0 0 {name=Cw_vctrl value=0.15f}
C {lab_pin.sym} 520 3840 0 0 {name=l364 lab=vctrl}
C {wire.sym} 1040 3840 0 0 {name=Cw_xm value=0.15f}
C {lab_pin.sym} 1040 3840 0 0 {name=l365 lab=xm}
C {wire.sym} 1560 3840 0 0 {name=Cw_vcn value=0.15f}
C {lab_pin.sym} 1560 3840 0 0 {name=l366 lab=vcn}
C {wire.sym} 0 4000 0 0 {name=Cw_vcp value=0.15f}
C {lab_pin.sym} 0 4000 0 0 {name=l367 lab=vcp}
C {wire.sym} 520 4000 0 0 {name=Cw_xp value=0.15f}
C {lab_pin.sym} 520 4000 0 0 {name=l368 lab=xp}
C {wire.sym} 1040 4000 0 0 {name=Cw_sp value=0.15f}
C {lab_pin.sym} 1040 4000 0 0 {name=l369 lab=sp}
C {wire.sym} 1560 4000 0 0 {name=Cw_sn value=0.15f}
C {lab_pin.sym} 1560 4000 0 0 {name=l370 lab=sn}
C {wire.sym} 0 4160 0 0 {name=Cw_xn value=0.15f}
C {lab_pin.sym} 0 4160 0 0 {name=l371 lab=xn}
C {wire.sym} 520 4160 0 0 {name=Cw_xpr value=0.15f}
C {lab_pin.sym} 520 4160 0 0 {name=l372 lab=xpr}
C {wire.sym} 1040 4160 0 0 {name=Cw_spr value=0.15f}
C {lab_pin.sym} 1040 4160 0 0 {name=l373 lab=spr}
C {wire.sym} 1560 4160 0 0 {name=Cw_vrep value=0.15f}
C {lab_pin.sym} 1560 4160 0 0 {name=l374 lab=vrep}
C {wire.sym} 0 4320 0 0 {name=Cw_snr value=0.15f}
C {lab_pin.sym} 0 4320 0 0 {name=l375 lab=snr}
C {wire.sym} 520 4320 0 0 {name=Cw_xnr value=0.15f}
C {lab_pin.sym} 520 4320 0 0 {name=l376 lab=xnr}
C {wire.sym} 1040 4320 0 0 {name=Cw_tail_a value=0.15f}
C {lab_pin.sym} 1040 4320 0 0 {name=l377 lab=tail_a}
C {wire.sym} 1560 4320 0 0 {name=Cw_amp_c value=0.15f}
C {lab_pin.sym} 1560 4320 0 0 {name=l378 lab=amp_c}
C {wire.sym} 0 4480 0 0 {name=Cw_amp_r value=0.15f}
C {lab_pin.sym} 0 4480 0 0 {name=l379 lab=amp_r}
C {wire.sym} 520 4480 0 0 {name=Cw_amp_f value=0.15f}
C {lab_pin.sym} 520 4480 0 0 {name=l380 lab=amp_f}
C {wire.sym} 1040 4480 0 0 {name=Cw_vbp value=0.15f}
C {lab_pin.sym} 1040 4480 0 0 {name=l381 lab=vbp}
C {wire.sym} 1560 4480 0 0 {name=Cw_tail_f value=0.15f}
C {lab_pin.sym} 1560 4480 0 0 {name=l382 lab=tail_f}
C {wire.sym} 0 4640 0 0 {name=Cw_fol_c value=0.15f}
C {lab_pin.sym} 0 4640 0 0 {name=l383 lab=fol_c}
C {wire.sym} 520 4640 0 0 {name=Cw_vdum value=0.15f}
C {lab_pin.sym} 520 4640 0 0 {name=l384 lab=vdum}
C {wire.sym} 1040 4640 0 0 {name=Cw_presetb value=0.15f}
C {lab_pin.sym} 1040 4640 0 0 {name=l385 lab=presetb}
C {wire.sym} 1560 4640 0 0 {name=Cw_gate_upc value=0.15f}
C {lab_pin.sym} 1560 4640 0 0 {name=l386 lab=gate_upc}
C {wire.sym} 0 4800 0 0 {name=Cw_gate_upd value=0.15f}
C {lab_pin.sym} 0 4800 0 0 {name=l387 lab=gate_upd}
C {wire.sym} 520 4800 0 0 {name=Cw_gate_dnc value=0.15f}
C {lab_pin.sym} 520 4800 0 0 {name=l388 lab=gate_dnc}
C {wire.sym} 1040 4800 0 0 {name=Cw_gate_dnd value=0.15f}
C {lab_pin.sym} 1040 4800 0 0 {name=l389 lab=gate_dnd}
C {wire.sym} 1560 4800 0 0 {name=Cw_master_cas_1 value=0.15f}
C {lab_pin.sym} 1560 4800 0 0 {name=l390 lab=master_cas_1}
C {wire.sym} 0 4960 0 0 {name=Cw_master_1 value=0.15f}
C {lab_pin.sym} 0 4960 0 0 {name=l391 lab=master_1}
C {wire.sym} 520 4960 0 0 {name=Cw_bias_cp_n_1 value=0.15f}
C {lab_pin.sym} 520 4960 0 0 {name=l392 lab=bias_cp_n_1}
C {wire.sym} 1040 4960 0 0 {name=Cw_bias_cp_p_1 value=0.15f}
C {lab_pin.sym} 1040 4960 0 0 {name=l393 lab=bias_cp_p_1}
C {wire.sym} 1560 4960 0 0 {name=Cw_bias_cn_p_1 value=0.15f}
C {lab_pin.sym} 1560 4960 0 0 {name=l394 lab=bias_cn_p_1}
C {wire.sym} 0 5120 0 0 {name=Cw_bias_cn_n_1 value=0.15f}
C {lab_pin.sym} 0 5120 0 0 {name=l395 lab=bias_cn_n_1}
C {wire.sym} 1560 5120 0 0 {name=Cw_cas_n_1 value=0.15f}
C {lab_pin.sym} 1560 5120 0 0 {name=l398 lab=cas_n_1}
C {wire.sym} 0 5280 0 0 {name=Cw_src_n_1 value=0.15f}
C {lab_pin.sym} 0 5280 0 0 {name=l399 lab=src_n_1}
C {wire.sym} 1560 5280 0 0 {name=Cw_rep_cas_n_1 value=0.15f}
C {lab_pin.sym} 1560 5280 0 0 {name=l402 lab=rep_cas_n_1}
C {wire.sym} 0 5440 0 0 {name=Cw_rep_src_n_1 value=0.15f}
C {lab_pin.sym} 0 5440 0 0 {name=l403 lab=rep_src_n_1}
C {wire.sym} 520 5440 0 0 {name=Cw_amp_tail_1 value=0.15f}
C {lab_pin.sym} 520 5440 0 0 {name=l404 lab=amp_tail_1}
C {wire.sym} 1040 5440 0 0 {name=Cw_amp_load_c_1 value=0.15f}
C {lab_pin.sym} 1040 5440 0 0 {name=l405 lab=amp_load_c_1}
C {wire.sym} 1560 5440 0 0 {name=Cw_amp_load_c_2 value=0.15f}
C {lab_pin.sym} 1560 5440 0 0 {name=l406 lab=amp_load_c_2}
C {wire.sym} 0 5600 0 0 {name=Cw_amp_load_c_3 value=0.15f}
C {lab_pin.sym} 0 5600 0 0 {name=l407 lab=amp_load_c_3}
C {wire.sym} 520 5600 0 0 {name=Cw_amp_load_r_1 value=0.15f}
C {lab_pin.sym} 520 5600 0 0 {name=l408 lab=amp_load_r_1}
C {wire.sym} 1040 5600 0 0 {name=Cw_amp_load_r_2 value=0.15f}
C {lab_pin.sym} 1040 5600 0 0 {name=l409 lab=amp_load_r_2}
C {wire.sym} 1560 5600 0 0 {name=Cw_amp_load_r_3 value=0.15f}
C {lab_pin.sym} 1560 5600 0 0 {name=l410 lab=amp_load_r_3}
C {wire.sym} 0 5760 0 0 {name=Cw_amp_copy_c_1 value=0.15f}
C {lab_pin.sym} 0 5760 0 0 {name=l411 lab=amp_copy_c_1}
C {wire.sym} 520 5760 0 0 {name=Cw_amp_copy_c_2 value=0.15f}
C {lab_pin.sym} 520 5760 0 0 {name=l412 lab=amp_copy_c_2}
C {wire.sym} 1040 5760 0 0 {name=Cw_amp_copy_c_3 value=0.15f}
C {lab_pin.sym} 1040 5760 0 0 {name=l413 lab=amp_copy_c_3}
C {wire.sym} 1560 5760 0 0 {name=Cw_amp_fold_1 value=0.15f}
C {lab_pin.sym} 1560 5760 0 0 {name=l414 lab=amp_fold_1}
C {wire.sym} 0 5920 0 0 {name=Cw_amp_fold_2 value=0.15f}
C {lab_pin.sym} 0 5920 0 0 {name=l415 lab=amp_fold_2}
C {wire.sym} 520 5920 0 0 {name=Cw_amp_fold_3 value=0.15f}
C {lab_pin.sym} 520 5920 0 0 {name=l416 lab=amp_fold_3}
C {wire.sym} 1040 5920 0 0 {name=Cw_amp_sink_1 value=0.15f}
C {lab_pin.sym} 1040 5920 0 0 {name=l417 lab=amp_sink_1}
C {wire.sym} 1560 5920 0 0 {name=Cw_amp_sink_2 value=0.15f}
C {lab_pin.sym} 1560 5920 0 0 {name=l418 lab=amp_sink_2}
C {wire.sym} 0 6080 0 0 {name=Cw_amp_sink_3 value=0.15f}
C {lab_pin.sym} 0 6080 0 0 {name=l419 lab=amp_sink_3}
C {wire.sym} 520 6080 0 0 {name=Cw_amp_copy_r_1 value=0.15f}
C {lab_pin.sym} 520 6080 0 0 {name=l420 lab=amp_copy_r_1}
C {wire.sym} 1040 6080 0 0 {name=Cw_amp_copy_r_2 value=0.15f}
C {lab_pin.sym} 1040 6080 0 0 {name=l421 lab=amp_copy_r_2}
C {wire.sym} 1560 6080 0 0 {name=Cw_amp_copy_r_3 value=0.15f}
C {lab_pin.sym} 1560 6080 0 0 {name=l422 lab=amp_copy_r_3}
C {wire.sym} 0 6240 0 0 {name=Cw_fol_tail_1 value=0.15f}
C {lab_pin.sym} 0 6240 0 0 {name=l423 lab=fol_tail_1}
C {wire.sym} 520 6240 0 0 {name=Cw_fol_in_c_1 value=0.15f}
C {lab_pin.sym} 520 6240 0 0 {name=l424 lab=fol_in_c_1}
C {wire.sym} 1040 6240 0 0 {name=Cw_fol_in_d_1 value=0.15f}
C {lab_pin.sym} 1040 6240 0 0 {name=l425 lab=fol_in_d_1}
C {wire.sym} 1560 6240 0 0 {name=Cw_fol_load_c_1 value=0.15f}
C {lab_pin.sym} 1560 6240 0 0 {name=l426 lab=fol_load_c_1}
C {wire.sym} 0 6400 0 0 {name=Cw_fol_load_c_2 value=0.15f}
C {lab_pin.sym} 0 6400 0 0 {name=l427 lab=fol_load_c_2}
C {wire.sym} 520 6400 0 0 {name=Cw_fol_load_c_3 value=0.15f}
C {lab_pin.sym} 520 6400 0 0 {name=l428 lab=fol_load_c_3}
C {wire.sym} 1040 6400 0 0 {name=Cw_fol_load_d_1 value=0.15f}
C {lab_pin.sym} 1040 6400 0 0 {name=l429 lab=fol_load_d_1}
C {wire.sym} 1560 6400 0 0 {name=Cw_fol_load_d_2 value=0.15f}
C {lab_pin.sym} 1560 6400 0 0 {name=l430 lab=fol_load_d_2}
C {wire.sym} 0 6560 0 0 {name=Cw_fol_load_d_3 value=0.15f}
C {lab_pin.sym} 0 6560 0 0 {name=l431 lab=fol_load_d_3}
C {ipin.sym} -400 40 0 0 {name=p1 lab=up sim_pinnumber=1}
C {ipin.sym} -400 80 0 0 {name=p2 lab=upb sim_pinnumber=2}
C {ipin.sym} -400 120 0 0 {name=p3 lab=dn sim_pinnumber=3}
C {ipin.sym} -400 160 0 0 {name=p4 lab=dnb sim_pinnumber=4}
C {iopin.sym} -400 200 0 0 {name=p5 lab=icp sim_pinnumber=5}
C {ipin.sym} -400 240 0 0 {name=p6 lab=preset sim_pinnumber=6}
C {opin.sym} -400 280 0 0 {name=p7 lab=vpre sim_pinnumber=7}
C {iopin.sym} -400 320 0 0 {name=p8 lab=vctrl sim_pinnumber=8}
C {iopin.sym} -400 360 0 0 {name=p9 lab=vdd sim_pinnumber=9}
C {iopin.sym} -400 400 0 0 {name=p10 lab=vss sim_pinnumber=10}
