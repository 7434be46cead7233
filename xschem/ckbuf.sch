v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {Entered from a SPICE netlist by tools/spice_to_sch.py, kept as the schematic from then on} -400 -120 0 0 0.3 0.3 {}
C {pfet.sym} 0 0 0 0 {name=Nline_in_p model=pmos_lvt nfin=1 l=20n}
C {lab_pin.sym} 20 30 0 1 {name=l1 lab=line_mid}
C {lab_pin.sym} -20 0 0 0 {name=l2 lab=ck_in}
C {lab_pin.sym} 20 -30 0 1 {name=l3 lab=vdd}
C {lab_pin.sym} 20 0 0 1 {name=l4 lab=vdd}
T {one fin a side keeps ck_in at four fins for both branches} 110 -10 0 0 0.2 0.2 {}
C {nfet.sym} 520 0 0 0 {name=Nline_in_n model=nmos_lvt nfin=1 l=20n}
C {lab_pin.sym} 540 -30 0 1 {name=l5 lab=line_mid}
C {lab_pin.sym} 500 0 0 0 {name=l6 lab=ck_in}
C {lab_pin.sym} 540 30 0 1 {name=l7 lab=vss}
C {lab_pin.sym} 540 0 0 1 {name=l8 lab=vss}
T {one fin a side keeps ck_in at four fins for both branches} 630 -10 0 0 0.2 0.2 {}
C {pfet.sym} 1040 0 0 0 {name=Nline_out_p model=pmos_lvt nfin=3 l=20n}
C {lab_pin.sym} 1060 30 0 1 {name=l9 lab=ck_line}
C {lab_pin.sym} 1020 0 0 0 {name=l10 lab=line_mid}
C {lab_pin.sym} 1060 -30 0 1 {name=l11 lab=vdd}
C {lab_pin.sym} 1060 0 0 1 {name=l12 lab=vdd}
T {drives eight gate fins and the 1.5 fF route with a short edge} 1150 -10 0 0 0.2 0.2 {}
C {nfet.sym} 1560 0 0 0 {name=Nline_out_n model=nmos_lvt nfin=3 l=20n}
C {lab_pin.sym} 1580 -30 0 1 {name=l13 lab=ck_line}
C {lab_pin.sym} 1540 0 0 0 {name=l14 lab=line_mid}
C {lab_pin.sym} 1580 30 0 1 {name=l15 lab=vss}
C {lab_pin.sym} 1580 0 0 1 {name=l16 lab=vss}
T {drives eight gate fins and the 1.5 fF route with a short edge} 1670 -10 0 0 0.2 0.2 {}
C {pfet.sym} 0 160 0 0 {name=Ndiv_in_p model=pmos_lvt nfin=1 l=20n}
C {lab_pin.sym} 20 190 0 1 {name=l17 lab=div_mid}
C {lab_pin.sym} -20 160 0 0 {name=l18 lab=ck_in}
C {lab_pin.sym} 20 130 0 1 {name=l19 lab=vdd}
C {lab_pin.sym} 20 160 0 1 {name=l20 lab=vdd}
T {one fin a side keeps ck_in at four fins for both branches} 110 150 0 0 0.2 0.2 {}
C {nfet.sym} 520 160 0 0 {name=Ndiv_in_n model=nmos_lvt nfin=1 l=20n}
C {lab_pin.sym} 540 130 0 1 {name=l21 lab=div_mid}
C {lab_pin.sym} 500 160 0 0 {name=l22 lab=ck_in}
C {lab_pin.sym} 540 190 0 1 {name=l23 lab=vss}
C {lab_pin.sym} 540 160 0 1 {name=l24 lab=vss}
T {one fin a side keeps ck_in at four fins for both branches} 630 150 0 0 0.2 0.2 {}
C {pfet.sym} 1040 160 0 0 {name=Ndiv_out_p model=pmos_lvt nfin=3 l=20n}
C {lab_pin.sym} 1060 190 0 1 {name=l25 lab=ck_div}
C {lab_pin.sym} 1020 160 0 0 {name=l26 lab=div_mid}
C {lab_pin.sym} 1060 130 0 1 {name=l27 lab=vdd}
C {lab_pin.sym} 1060 160 0 1 {name=l28 lab=vdd}
T {drives eight gate fins and the 1.5 fF route with a short edge} 1150 150 0 0 0.2 0.2 {}
C {nfet.sym} 1560 160 0 0 {name=Ndiv_out_n model=nmos_lvt nfin=3 l=20n}
C {lab_pin.sym} 1580 130 0 1 {name=l29 lab=ck_div}
C {lab_pin.sym} 1540 160 0 0 {name=l30 lab=div_mid}
C {lab_pin.sym} 1580 190 0 1 {name=l31 lab=vss}
C {lab_pin.sym} 1580 160 0 1 {name=l32 lab=vss}
T {drives eight gate fins and the 1.5 fF route with a short edge} 1670 150 0 0 0.2 0.2 {}
C {wire.sym} 0 320 0 0 {name=Cw_line_mid value=0.15f}
C {lab_pin.sym} 0 320 0 0 {name=l33 lab=line_mid}
C {wire.sym} 520 320 0 0 {name=Cw_ck_in value=0.15f}
C {lab_pin.sym} 520 320 0 0 {name=l34 lab=ck_in}
C {wire.sym} 1040 320 0 0 {name=Cw_ck_line value=0.15f}
C {lab_pin.sym} 1040 320 0 0 {name=l35 lab=ck_line}
C {wire.sym} 1560 320 0 0 {name=Cw_div_mid value=0.15f}
C {lab_pin.sym} 1560 320 0 0 {name=l36 lab=div_mid}
C {wire.sym} 0 480 0 0 {name=Cw_ck_div value=0.15f}
C {lab_pin.sym} 0 480 0 0 {name=l37 lab=ck_div}
C {ipin.sym} -400 40 0 0 {name=p1 lab=ck_in sim_pinnumber=1}
C {opin.sym} -400 80 0 0 {name=p2 lab=ck_line sim_pinnumber=2}
C {opin.sym} -400 120 0 0 {name=p3 lab=ck_div sim_pinnumber=3}
C {iopin.sym} -400 160 0 0 {name=p4 lab=vdd sim_pinnumber=4}
C {iopin.sym} -400 200 0 0 {name=p5 lab=vss sim_pinnumber=5}
