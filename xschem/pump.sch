v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {Entered from a SPICE netlist by tools/spice_to_sch.py, kept as the schematic from then on} -400 -120 0 0 0.3 0.3 {}
C {nfet.sym} 0 0 0 0 {name=Nmaster_cas model=nmos_lvt nfin=12 l=40n}
C {lab_pin.sym} 20 -30 0 1 {name=l1 lab=icp}
C {lab_pin.sym} -20 0 0 0 {name=l2 lab=vcn}
C {lab_pin.sym} 20 30 0 1 {name=l3 lab=xm}
C {lab_pin.sym} 20 0 0 1 {name=l4 lab=vss}
T {one fifth of the sink cascode, so the master drain sits with the sink} 110 -10 0 0 0.2 0.2 {}
C {nfet.sym} 520 0 0 0 {name=Nmaster model=nmos_lvt nfin=12 l=40n}
C {lab_pin.sym} 540 -30 0 1 {name=l5 lab=xm}
C {lab_pin.sym} 500 0 0 0 {name=l6 lab=icp}
C {lab_pin.sym} 540 30 0 1 {name=l7 lab=vss}
C {lab_pin.sym} 540 0 0 1 {name=l8 lab=vss}
T {one fifth of the sink, sets Icp = 5 I_icp} 630 -10 0 0 0.2 0.2 {}
C {nfet.sym} 1040 0 0 0 {name=Nbias_cp_n model=nmos_lvt nfin=4 l=40n}
C {lab_pin.sym} 1060 -30 0 1 {name=l9 lab=vcp}
C {lab_pin.sym} 1020 0 0 0 {name=l10 lab=icp}
C {lab_pin.sym} 1060 30 0 1 {name=l11 lab=vss}
C {lab_pin.sym} 1060 0 0 1 {name=l12 lab=vss}
T {one third of I_icp for the cascode gates} 1150 -10 0 0 0.2 0.2 {}
C {pfet.sym} 1560 0 0 0 {name=Nbias_cp_p model=pmos_lvt nfin=1 l=40n}
C {lab_pin.sym} 1580 30 0 1 {name=l13 lab=vcp}
C {lab_pin.sym} 1540 0 0 0 {name=l14 lab=vcp}
C {lab_pin.sym} 1580 -30 0 1 {name=l15 lab=vdd}
C {lab_pin.sym} 1580 0 0 1 {name=l16 lab=vdd}
T {five times the cascode density, leaves about 150 mV on the pmos source} 1670 -10 0 0 0.2 0.2 {}
C {pfet.sym} 0 160 0 0 {name=Nbias_cn_p model=pmos_lvt nfin=1 l=40n}
C {lab_pin.sym} 20 190 0 1 {name=l17 lab=vcn}
C {lab_pin.sym} -20 160 0 0 {name=l18 lab=vcp}
C {lab_pin.sym} 20 130 0 1 {name=l19 lab=vdd}
C {lab_pin.sym} 20 160 0 1 {name=l20 lab=vdd}
T {copy of the pmos bias diode} 110 150 0 0 0.2 0.2 {}
C {nfet.sym} 520 160 0 0 {name=Nbias_cn_n model=nmos_lvt nfin=1 l=40n}
C {lab_pin.sym} 540 130 0 1 {name=l21 lab=vcn}
C {lab_pin.sym} 500 160 0 0 {name=l22 lab=vcn}
C {lab_pin.sym} 540 190 0 1 {name=l23 lab=vss}
C {lab_pin.sym} 540 160 0 1 {name=l24 lab=vss}
T {four times the cascode density, leaves about 100 mV on the sink} 630 150 0 0 0.2 0.2 {}
C {nfet.sym} 1040 160 0 0 {name=Ndrv_upc_n model=nmos_lvt nfin=6 l=20n}
C {lab_pin.sym} 1060 130 0 1 {name=l25 lab=gate_upc}
C {lab_pin.sym} 1020 160 0 0 {name=l26 lab=up}
C {lab_pin.sym} 1060 190 0 1 {name=l27 lab=vss}
C {lab_pin.sym} 1060 160 0 1 {name=l28 lab=vss}
T {fast fall onto 32 switch fins} 1150 150 0 0 0.2 0.2 {}
C {pfet.sym} 1560 160 0 0 {name=Ndrv_upc_p model=pmos_lvt nfin=2 l=20n}
C {lab_pin.sym} 1580 190 0 1 {name=l29 lab=gate_upc}
C {lab_pin.sym} 1540 160 0 0 {name=l30 lab=up}
C {lab_pin.sym} 1580 130 0 1 {name=l31 lab=vdd}
C {lab_pin.sym} 1580 160 0 1 {name=l32 lab=vdd}
T {weak pull-up delays the release} 1670 150 0 0 0.2 0.2 {}
C {nfet.sym} 0 320 0 0 {name=Ndrv_upd_n model=nmos_lvt nfin=6 l=20n}
C {lab_pin.sym} 20 290 0 1 {name=l33 lab=gate_upd}
C {lab_pin.sym} -20 320 0 0 {name=l34 lab=upb}
C {lab_pin.sym} 20 350 0 1 {name=l35 lab=vss}
C {lab_pin.sym} 20 320 0 1 {name=l36 lab=vss}
T {fast fall onto 32 switch fins} 110 310 0 0 0.2 0.2 {}
C {pfet.sym} 520 320 0 0 {name=Ndrv_upd_p model=pmos_lvt nfin=2 l=20n}
C {lab_pin.sym} 540 350 0 1 {name=l37 lab=gate_upd}
C {lab_pin.sym} 500 320 0 0 {name=l38 lab=upb}
C {lab_pin.sym} 540 290 0 1 {name=l39 lab=vdd}
C {lab_pin.sym} 540 320 0 1 {name=l40 lab=vdd}
T {weak pull-up delays the release} 630 310 0 0 0.2 0.2 {}
C {pfet.sym} 1040 320 0 0 {name=Ndrv_dnc_p model=pmos_lvt nfin=8 l=20n}
C {lab_pin.sym} 1060 350 0 1 {name=l41 lab=gate_dnc}
C {lab_pin.sym} 1020 320 0 0 {name=l42 lab=dnb}
C {lab_pin.sym} 1060 290 0 1 {name=l43 lab=vdd}
C {lab_pin.sym} 1060 320 0 1 {name=l44 lab=vdd}
T {fast rise onto 24 switch fins} 1150 310 0 0 0.2 0.2 {}
C {nfet.sym} 1560 320 0 0 {name=Ndrv_dnc_n model=nmos_lvt nfin=2 l=20n}
C {lab_pin.sym} 1580 290 0 1 {name=l45 lab=gate_dnc}
C {lab_pin.sym} 1540 320 0 0 {name=l46 lab=dnb}
C {lab_pin.sym} 1580 350 0 1 {name=l47 lab=vss}
C {lab_pin.sym} 1580 320 0 1 {name=l48 lab=vss}
T {weak pull-down delays the release} 1670 310 0 0 0.2 0.2 {}
C {pfet.sym} 0 480 0 0 {name=Ndrv_dnd_p model=pmos_lvt nfin=8 l=20n}
C {lab_pin.sym} 20 510 0 1 {name=l49 lab=gate_dnd}
C {lab_pin.sym} -20 480 0 0 {name=l50 lab=dn}
C {lab_pin.sym} 20 450 0 1 {name=l51 lab=vdd}
C {lab_pin.sym} 20 480 0 1 {name=l52 lab=vdd}
T {fast rise onto 24 switch fins} 110 470 0 0 0.2 0.2 {}
C {nfet.sym} 520 480 0 0 {name=Ndrv_dnd_n model=nmos_lvt nfin=2 l=20n}
C {lab_pin.sym} 540 450 0 1 {name=l53 lab=gate_dnd}
C {lab_pin.sym} 500 480 0 0 {name=l54 lab=dn}
C {lab_pin.sym} 540 510 0 1 {name=l55 lab=vss}
C {lab_pin.sym} 540 480 0 1 {name=l56 lab=vss}
T {weak pull-down delays the release} 630 470 0 0 0.2 0.2 {}
C {pfet.sym} 1040 480 0 0 {name=Nsrc_p model=pmos_lvt nfin=160 l=40n}
C {lab_pin.sym} 1060 510 0 1 {name=l57 lab=xp}
C {lab_pin.sym} 1020 480 0 0 {name=l58 lab=vbp}
C {lab_pin.sym} 1060 450 0 1 {name=l59 lab=vdd}
C {lab_pin.sym} 1060 480 0 1 {name=l60 lab=vdd}
T {0.6 uA a fin at 100 uA, so the up current holds past the vhi trip} 1150 470 0 0 0.2 0.2 {}
C {pfet.sym} 1560 480 0 0 {name=Ncas_p model=pmos_lvt nfin=120 l=40n}
C {lab_pin.sym} 1580 510 0 1 {name=l61 lab=sp}
C {lab_pin.sym} 1540 480 0 0 {name=l62 lab=vcp}
C {lab_pin.sym} 1580 450 0 1 {name=l63 lab=xp}
C {lab_pin.sym} 1580 480 0 1 {name=l64 lab=vdd}
T {wide for a small drop at the window top} 1670 470 0 0 0.2 0.2 {}
C {pfet.sym} 0 640 0 0 {name=Nsw_up model=pmos_slvt nfin=32 l=20n}
C {lab_pin.sym} 20 670 0 1 {name=l65 lab=vctrl}
C {lab_pin.sym} -20 640 0 0 {name=l66 lab=gate_upc}
C {lab_pin.sym} 20 610 0 1 {name=l67 lab=sp}
C {lab_pin.sym} 20 640 0 1 {name=l68 lab=vdd}
T {slvt for on-resistance with the gate drive only 0.47 V at the window top} 110 630 0 0 0.2 0.2 {}
C {pfet.sym} 520 640 0 0 {name=Nsw_upd model=pmos_slvt nfin=32 l=20n}
C {lab_pin.sym} 540 670 0 1 {name=l69 lab=vdum}
C {lab_pin.sym} 500 640 0 0 {name=l70 lab=gate_upd}
C {lab_pin.sym} 540 610 0 1 {name=l71 lab=sp}
C {lab_pin.sym} 540 640 0 1 {name=l72 lab=vdd}
T {matches the up switch, so vctrl and vdum see one load} 630 630 0 0 0.2 0.2 {}
C {nfet.sym} 1040 640 0 0 {name=Nsw_dn model=nmos_slvt nfin=24 l=20n}
C {lab_pin.sym} 1060 610 0 1 {name=l73 lab=vctrl}
C {lab_pin.sym} 1020 640 0 0 {name=l74 lab=gate_dnc}
C {lab_pin.sym} 1060 670 0 1 {name=l75 lab=sn}
C {lab_pin.sym} 1060 640 0 1 {name=l76 lab=vss}
T {slvt for on-resistance with the gate drive only 0.47 V at the window bottom} 1150 630 0 0 0.2 0.2 {}
C {nfet.sym} 1560 640 0 0 {name=Nsw_dnd model=nmos_slvt nfin=24 l=20n}
C {lab_pin.sym} 1580 610 0 1 {name=l77 lab=vdum}
C {lab_pin.sym} 1540 640 0 0 {name=l78 lab=gate_dnd}
C {lab_pin.sym} 1580 670 0 1 {name=l79 lab=sn}
C {lab_pin.sym} 1580 640 0 1 {name=l80 lab=vss}
T {matches the down switch, so vctrl and vdum see one load} 1670 630 0 0 0.2 0.2 {}
C {nfet.sym} 0 800 0 0 {name=Ncas_n model=nmos_lvt nfin=60 l=40n}
C {lab_pin.sym} 20 770 0 1 {name=l81 lab=sn}
C {lab_pin.sym} -20 800 0 0 {name=l82 lab=vcn}
C {lab_pin.sym} 20 830 0 1 {name=l83 lab=xn}
C {lab_pin.sym} 20 800 0 1 {name=l84 lab=vss}
T {1.7 uA a fin at 100 uA keeps Vdsat low at the window bottom} 110 790 0 0 0.2 0.2 {}
C {nfet.sym} 520 800 0 0 {name=Nsrc_n model=nmos_lvt nfin=60 l=40n}
C {lab_pin.sym} 540 770 0 1 {name=l85 lab=xn}
C {lab_pin.sym} 500 800 0 0 {name=l86 lab=icp}
C {lab_pin.sym} 540 830 0 1 {name=l87 lab=vss}
C {lab_pin.sym} 540 800 0 1 {name=l88 lab=vss}
T {five times the master} 630 790 0 0 0.2 0.2 {}
C {pfet.sym} 1040 800 0 0 {name=Nrep_src_p model=pmos_lvt nfin=160 l=40n}
C {lab_pin.sym} 1060 830 0 1 {name=l89 lab=xpr}
C {lab_pin.sym} 1020 800 0 0 {name=l90 lab=vbp}
C {lab_pin.sym} 1060 770 0 1 {name=l91 lab=vdd}
C {lab_pin.sym} 1060 800 0 1 {name=l92 lab=vdd}
T {copy of the main source} 1150 790 0 0 0.2 0.2 {}
C {pfet.sym} 1560 800 0 0 {name=Nrep_cas_p model=pmos_lvt nfin=120 l=40n}
C {lab_pin.sym} 1580 830 0 1 {name=l93 lab=spr}
C {lab_pin.sym} 1540 800 0 0 {name=l94 lab=vcp}
C {lab_pin.sym} 1580 770 0 1 {name=l95 lab=xpr}
C {lab_pin.sym} 1580 800 0 1 {name=l96 lab=vdd}
T {copy of the main cascode} 1670 790 0 0 0.2 0.2 {}
C {pfet.sym} 0 960 0 0 {name=Nrep_sw_p model=pmos_slvt nfin=32 l=20n}
C {lab_pin.sym} 20 990 0 1 {name=l97 lab=vrep}
C {lab_pin.sym} -20 960 0 0 {name=l98 lab=vss}
C {lab_pin.sym} 20 930 0 1 {name=l99 lab=spr}
C {lab_pin.sym} 20 960 0 1 {name=l100 lab=vdd}
T {copy of the up switch, held on} 110 950 0 0 0.2 0.2 {}
C {nfet.sym} 520 960 0 0 {name=Nrep_sw_n model=nmos_slvt nfin=24 l=20n}
C {lab_pin.sym} 540 930 0 1 {name=l101 lab=vrep}
C {lab_pin.sym} 500 960 0 0 {name=l102 lab=vdd}
C {lab_pin.sym} 540 990 0 1 {name=l103 lab=snr}
C {lab_pin.sym} 540 960 0 1 {name=l104 lab=vss}
T {copy of the down switch, held on} 630 950 0 0 0.2 0.2 {}
C {nfet.sym} 1040 960 0 0 {name=Nrep_cas_n model=nmos_lvt nfin=60 l=40n}
C {lab_pin.sym} 1060 930 0 1 {name=l105 lab=snr}
C {lab_pin.sym} 1020 960 0 0 {name=l106 lab=vcn}
C {lab_pin.sym} 1060 990 0 1 {name=l107 lab=xnr}
C {lab_pin.sym} 1060 960 0 1 {name=l108 lab=vss}
T {copy of the main cascode} 1150 950 0 0 0.2 0.2 {}
C {nfet.sym} 1560 960 0 0 {name=Nrep_src_n model=nmos_lvt nfin=60 l=40n}
C {lab_pin.sym} 1580 930 0 1 {name=l109 lab=xnr}
C {lab_pin.sym} 1540 960 0 0 {name=l110 lab=icp}
C {lab_pin.sym} 1580 990 0 1 {name=l111 lab=vss}
C {lab_pin.sym} 1580 960 0 1 {name=l112 lab=vss}
T {copy of the main sink} 1670 950 0 0 0.2 0.2 {}
C {nfet.sym} 0 1120 0 0 {name=Namp_tail model=nmos_lvt nfin=4 l=40n}
C {lab_pin.sym} 20 1090 0 1 {name=l113 lab=tail_a}
C {lab_pin.sym} -20 1120 0 0 {name=l114 lab=icp}
C {lab_pin.sym} 20 1150 0 1 {name=l115 lab=vss}
C {lab_pin.sym} 20 1120 0 1 {name=l116 lab=vss}
T {one third of I_icp} 110 1110 0 0 0.2 0.2 {}
C {nfet.sym} 520 1120 0 0 {name=Namp_in_c model=nmos_slvt nfin=16 l=20n}
C {lab_pin.sym} 540 1090 0 1 {name=l117 lab=amp_c}
C {lab_pin.sym} 500 1120 0 0 {name=l118 lab=vctrl}
C {lab_pin.sym} 540 1150 0 1 {name=l119 lab=tail_a}
C {lab_pin.sym} 540 1120 0 1 {name=l120 lab=vss}
T {slvt at low density leaves the tail 60 mV at a 0.2 V input} 630 1110 0 0 0.2 0.2 {}
C {nfet.sym} 1040 1120 0 0 {name=Namp_in_r model=nmos_slvt nfin=16 l=20n}
C {lab_pin.sym} 1060 1090 0 1 {name=l121 lab=amp_r}
C {lab_pin.sym} 1020 1120 0 0 {name=l122 lab=vrep}
C {lab_pin.sym} 1060 1150 0 1 {name=l123 lab=tail_a}
C {lab_pin.sym} 1060 1120 0 1 {name=l124 lab=vss}
T {slvt at low density leaves the tail 60 mV at a 0.2 V input} 1150 1110 0 0 0.2 0.2 {}
C {pfet.sym} 1560 1120 0 0 {name=Namp_load_c model=pmos_lvt nfin=16 l=80n}
C {lab_pin.sym} 1580 1150 0 1 {name=l125 lab=amp_c}
C {lab_pin.sym} 1540 1120 0 0 {name=l126 lab=amp_c}
C {lab_pin.sym} 1580 1090 0 1 {name=l127 lab=vdd}
C {lab_pin.sym} 1580 1120 0 1 {name=l128 lab=vdd}
T {low density keeps the pair drains above the tail at the window top} 1670 1110 0 0 0.2 0.2 {}
C {pfet.sym} 0 1280 0 0 {name=Namp_load_r model=pmos_lvt nfin=16 l=80n}
C {lab_pin.sym} 20 1310 0 1 {name=l129 lab=amp_r}
C {lab_pin.sym} -20 1280 0 0 {name=l130 lab=amp_r}
C {lab_pin.sym} 20 1250 0 1 {name=l131 lab=vdd}
C {lab_pin.sym} 20 1280 0 1 {name=l132 lab=vdd}
T {low density keeps the pair drains above the tail at the window top} 110 1270 0 0 0.2 0.2 {}
C {pfet.sym} 520 1280 0 0 {name=Namp_copy_c model=pmos_lvt nfin=16 l=80n}
C {lab_pin.sym} 540 1310 0 1 {name=l133 lab=amp_f}
C {lab_pin.sym} 500 1280 0 0 {name=l134 lab=amp_c}
C {lab_pin.sym} 540 1250 0 1 {name=l135 lab=vdd}
C {lab_pin.sym} 540 1280 0 1 {name=l136 lab=vdd}
T {unit copy, long for output resistance} 630 1270 0 0 0.2 0.2 {}
C {nfet.sym} 1040 1280 0 0 {name=Namp_fold model=nmos_lvt nfin=4 l=80n}
C {lab_pin.sym} 1060 1250 0 1 {name=l137 lab=amp_f}
C {lab_pin.sym} 1020 1280 0 0 {name=l138 lab=amp_f}
C {lab_pin.sym} 1060 1310 0 1 {name=l139 lab=vss}
C {lab_pin.sym} 1060 1280 0 1 {name=l140 lab=vss}
T {unit mirror, long for output resistance} 1150 1270 0 0 0.2 0.2 {}
C {nfet.sym} 1560 1280 0 0 {name=Namp_sink model=nmos_lvt nfin=4 l=80n}
C {lab_pin.sym} 1580 1250 0 1 {name=l141 lab=vbp}
C {lab_pin.sym} 1540 1280 0 0 {name=l142 lab=amp_f}
C {lab_pin.sym} 1580 1310 0 1 {name=l143 lab=vss}
C {lab_pin.sym} 1580 1280 0 1 {name=l144 lab=vss}
T {unit mirror, long for output resistance} 1670 1270 0 0 0.2 0.2 {}
C {pfet.sym} 0 1440 0 0 {name=Namp_copy_r model=pmos_lvt nfin=16 l=80n}
C {lab_pin.sym} 20 1470 0 1 {name=l145 lab=vbp}
C {lab_pin.sym} -20 1440 0 0 {name=l146 lab=amp_r}
C {lab_pin.sym} 20 1410 0 1 {name=l147 lab=vdd}
C {lab_pin.sym} 20 1440 0 1 {name=l148 lab=vdd}
T {unit copy, long for output resistance} 110 1430 0 0 0.2 0.2 {}
C {cap.sym} 520 1440 0 0 {name=Cmiller value=60f}
C {lab_pin.sym} 520 1410 0 1 {name=l149 lab=vrep}
C {lab_pin.sym} 520 1470 0 1 {name=l150 lab=vbp}
C {nfet.sym} 1040 1440 0 0 {name=Nfol_tail model=nmos_lvt nfin=4 l=40n}
C {lab_pin.sym} 1060 1410 0 1 {name=l151 lab=tail_f}
C {lab_pin.sym} 1020 1440 0 0 {name=l152 lab=icp}
C {lab_pin.sym} 1060 1470 0 1 {name=l153 lab=vss}
C {lab_pin.sym} 1060 1440 0 1 {name=l154 lab=vss}
T {one third of I_icp} 1150 1430 0 0 0.2 0.2 {}
C {nfet.sym} 1560 1440 0 0 {name=Nfol_in_c model=nmos_slvt nfin=16 l=40n}
C {lab_pin.sym} 1580 1410 0 1 {name=l155 lab=fol_c}
C {lab_pin.sym} 1540 1440 0 0 {name=l156 lab=vctrl}
C {lab_pin.sym} 1580 1470 0 1 {name=l157 lab=tail_f}
C {lab_pin.sym} 1580 1440 0 1 {name=l158 lab=vss}
T {slvt at low density leaves the tail 40 mV at a 0.2 V input} 1670 1430 0 0 0.2 0.2 {}
C {nfet.sym} 0 1600 0 0 {name=Nfol_in_d model=nmos_slvt nfin=16 l=40n}
C {lab_pin.sym} 20 1570 0 1 {name=l159 lab=vdum}
C {lab_pin.sym} -20 1600 0 0 {name=l160 lab=vdum}
C {lab_pin.sym} 20 1630 0 1 {name=l161 lab=tail_f}
C {lab_pin.sym} 20 1600 0 1 {name=l162 lab=vss}
T {twice the minimum length halves the offset from unequal drains} 110 1590 0 0 0.2 0.2 {}
C {pfet.sym} 520 1600 0 0 {name=Nfol_load_c model=pmos_lvt nfin=16 l=80n}
C {lab_pin.sym} 540 1630 0 1 {name=l163 lab=fol_c}
C {lab_pin.sym} 500 1600 0 0 {name=l164 lab=fol_c}
C {lab_pin.sym} 540 1570 0 1 {name=l165 lab=vdd}
C {lab_pin.sym} 540 1600 0 1 {name=l166 lab=vdd}
T {long mirror keeps the offset near 3 mV} 630 1590 0 0 0.2 0.2 {}
C {pfet.sym} 1040 1600 0 0 {name=Nfol_load_d model=pmos_lvt nfin=16 l=80n}
C {lab_pin.sym} 1060 1630 0 1 {name=l167 lab=vdum}
C {lab_pin.sym} 1020 1600 0 0 {name=l168 lab=fol_c}
C {lab_pin.sym} 1060 1570 0 1 {name=l169 lab=vdd}
C {lab_pin.sym} 1060 1600 0 1 {name=l170 lab=vdd}
T {long mirror keeps the offset near 3 mV} 1150 1590 0 0 0.2 0.2 {}
C {cap.sym} 1560 1600 0 0 {name=Cdum value=100f}
C {lab_pin.sym} 1560 1570 0 1 {name=l171 lab=vdum}
C {lab_pin.sym} 1560 1630 0 1 {name=l172 lab=vss}
C {pfet.sym} 0 1760 0 0 {name=Npre_inv_p model=pmos_lvt nfin=2 l=20n}
C {lab_pin.sym} 20 1790 0 1 {name=l173 lab=presetb}
C {lab_pin.sym} -20 1760 0 0 {name=l174 lab=preset}
C {lab_pin.sym} 20 1730 0 1 {name=l175 lab=vdd}
C {lab_pin.sym} 20 1760 0 1 {name=l176 lab=vdd}
T {slow edge is fine for the preset} 110 1750 0 0 0.2 0.2 {}
C {nfet.sym} 520 1760 0 0 {name=Npre_inv_n model=nmos_lvt nfin=1 l=20n}
C {lab_pin.sym} 540 1730 0 1 {name=l177 lab=presetb}
C {lab_pin.sym} 500 1760 0 0 {name=l178 lab=preset}
C {lab_pin.sym} 540 1790 0 1 {name=l179 lab=vss}
C {lab_pin.sym} 540 1760 0 1 {name=l180 lab=vss}
T {slow edge is fine for the preset} 630 1750 0 0 0.2 0.2 {}
C {nfet.sym} 1040 1760 0 0 {name=Npre_n model=nmos_lvt nfin=2 l=20n}
C {lab_pin.sym} 1060 1730 0 1 {name=l181 lab=vctrl}
C {lab_pin.sym} 1020 1760 0 0 {name=l182 lab=preset}
C {lab_pin.sym} 1060 1790 0 1 {name=l183 lab=vpre}
C {lab_pin.sym} 1060 1760 0 1 {name=l184 lab=vss}
T {carries the preset from a low vctrl} 1150 1750 0 0 0.2 0.2 {}
C {pfet.sym} 1560 1760 0 0 {name=Npre_p model=pmos_lvt nfin=8 l=20n}
C {lab_pin.sym} 1580 1790 0 1 {name=l185 lab=vctrl}
C {lab_pin.sym} 1540 1760 0 0 {name=l186 lab=presetb}
C {lab_pin.sym} 1580 1730 0 1 {name=l187 lab=vpre}
C {lab_pin.sym} 1580 1760 0 1 {name=l188 lab=vdd}
T {about 2 kohm at ss, 1.5 ns with 0.6 pF behind the vpre buffer} 1670 1750 0 0 0.2 0.2 {}
C {wire.sym} 0 1920 0 0 {name=Cw_up value=0.15f}
C {lab_pin.sym} 0 1920 0 0 {name=l189 lab=up}
C {wire.sym} 520 1920 0 0 {name=Cw_upb value=0.15f}
C {lab_pin.sym} 520 1920 0 0 {name=l190 lab=upb}
C {wire.sym} 1040 1920 0 0 {name=Cw_dn value=0.15f}
C {lab_pin.sym} 1040 1920 0 0 {name=l191 lab=dn}
C {wire.sym} 1560 1920 0 0 {name=Cw_dnb value=0.15f}
C {lab_pin.sym} 1560 1920 0 0 {name=l192 lab=dnb}
C {wire.sym} 0 2080 0 0 {name=Cw_icp value=0.15f}
C {lab_pin.sym} 0 2080 0 0 {name=l193 lab=icp}
C {wire.sym} 520 2080 0 0 {name=Cw_preset value=0.15f}
C {lab_pin.sym} 520 2080 0 0 {name=l194 lab=preset}
C {wire.sym} 1040 2080 0 0 {name=Cw_vpre value=0.15f}
C {lab_pin.sym} 1040 2080 0 0 {name=l195 lab=vpre}
C {wire.sym} 1560 2080 0 0 {name=Cw_vctrl value=0.15f}
C {lab_pin.sym} 1560 2080 0 0 {name=l196 lab=vctrl}
C {wire.sym} 0 2240 0 0 {name=Cw_xm value=0.15f}
C {lab_pin.sym} 0 2240 0 0 {name=l197 lab=xm}
C {wire.sym} 520 2240 0 0 {name=Cw_vcn value=0.15f}
C {lab_pin.sym} 520 2240 0 0 {name=l198 lab=vcn}
C {wire.sym} 1040 2240 0 0 {name=Cw_vcp value=0.15f}
C {lab_pin.sym} 1040 2240 0 0 {name=l199 lab=vcp}
C {wire.sym} 1560 2240 0 0 {name=Cw_xp value=0.15f}
C {lab_pin.sym} 1560 2240 0 0 {name=l200 lab=xp}
C {wire.sym} 0 2400 0 0 {name=Cw_sp value=0.15f}
C {lab_pin.sym} 0 2400 0 0 {name=l201 lab=sp}
C {wire.sym} 520 2400 0 0 {name=Cw_sn value=0.15f}
C {lab_pin.sym} 520 2400 0 0 {name=l202 lab=sn}
C {wire.sym} 1040 2400 0 0 {name=Cw_xn value=0.15f}
C {lab_pin.sym} 1040 2400 0 0 {name=l203 lab=xn}
C {wire.sym} 1560 2400 0 0 {name=Cw_xpr value=0.15f}
C {lab_pin.sym} 1560 2400 0 0 {name=l204 lab=xpr}
C {wire.sym} 0 2560 0 0 {name=Cw_spr value=0.15f}
C {lab_pin.sym} 0 2560 0 0 {name=l205 lab=spr}
C {wire.sym} 520 2560 0 0 {name=Cw_vrep value=0.15f}
C {lab_pin.sym} 520 2560 0 0 {name=l206 lab=vrep}
C {wire.sym} 1040 2560 0 0 {name=Cw_snr value=0.15f}
C {lab_pin.sym} 1040 2560 0 0 {name=l207 lab=snr}
C {wire.sym} 1560 2560 0 0 {name=Cw_xnr value=0.15f}
C {lab_pin.sym} 1560 2560 0 0 {name=l208 lab=xnr}
C {wire.sym} 0 2720 0 0 {name=Cw_tail_a value=0.15f}
C {lab_pin.sym} 0 2720 0 0 {name=l209 lab=tail_a}
C {wire.sym} 520 2720 0 0 {name=Cw_amp_c value=0.15f}
C {lab_pin.sym} 520 2720 0 0 {name=l210 lab=amp_c}
C {wire.sym} 1040 2720 0 0 {name=Cw_amp_r value=0.15f}
C {lab_pin.sym} 1040 2720 0 0 {name=l211 lab=amp_r}
C {wire.sym} 1560 2720 0 0 {name=Cw_amp_f value=0.15f}
C {lab_pin.sym} 1560 2720 0 0 {name=l212 lab=amp_f}
C {wire.sym} 0 2880 0 0 {name=Cw_vbp value=0.15f}
C {lab_pin.sym} 0 2880 0 0 {name=l213 lab=vbp}
C {wire.sym} 520 2880 0 0 {name=Cw_tail_f value=0.15f}
C {lab_pin.sym} 520 2880 0 0 {name=l214 lab=tail_f}
C {wire.sym} 1040 2880 0 0 {name=Cw_fol_c value=0.15f}
C {lab_pin.sym} 1040 2880 0 0 {name=l215 lab=fol_c}
C {wire.sym} 1560 2880 0 0 {name=Cw_vdum value=0.15f}
C {lab_pin.sym} 1560 2880 0 0 {name=l216 lab=vdum}
C {wire.sym} 0 3040 0 0 {name=Cw_presetb value=0.15f}
C {lab_pin.sym} 0 3040 0 0 {name=l217 lab=presetb}
C {wire.sym} 520 3040 0 0 {name=Cw_gate_upc value=0.15f}
C {lab_pin.sym} 520 3040 0 0 {name=l218 lab=gate_upc}
C {wire.sym} 1040 3040 0 0 {name=Cw_gate_upd value=0.15f}
C {lab_pin.sym} 1040 3040 0 0 {name=l219 lab=gate_upd}
C {wire.sym} 1560 3040 0 0 {name=Cw_gate_dnc value=0.15f}
C {lab_pin.sym} 1560 3040 0 0 {name=l220 lab=gate_dnc}
C {wire.sym} 0 3200 0 0 {name=Cw_gate_dnd value=0.15f}
C {lab_pin.sym} 0 3200 0 0 {name=l221 lab=gate_dnd}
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
