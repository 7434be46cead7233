v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {Entered from a SPICE netlist by tools/spice_to_sch.py, kept as the schematic from then on} -400 -120 0 0 0.3 0.3 {}
C {pfet.sym} 0 0 0 0 {name=Npo1 model=pmos_lvt nfin=2 l=20n}
C {lab_pin.sym} 20 30 0 1 {name=l1 lab=ob1}
C {lab_pin.sym} -20 0 0 0 {name=l2 lab=band1}
C {lab_pin.sym} 20 -30 0 1 {name=l3 lab=vdd}
C {lab_pin.sym} 20 0 0 1 {name=l4 lab=vdd}
T {static level, minimum} 110 -10 0 0 0.2 0.2 {}
C {pfet.sym} 520 0 0 0 {name=Npo2 model=pmos_lvt nfin=2 l=20n}
C {lab_pin.sym} 540 30 0 1 {name=l5 lab=t0b}
C {lab_pin.sym} 500 0 0 0 {name=l6 lab=band0}
C {lab_pin.sym} 540 -30 0 1 {name=l7 lab=ob1}
C {lab_pin.sym} 540 0 0 1 {name=l8 lab=vdd}
T {static level, minimum} 630 -10 0 0 0.2 0.2 {}
C {nfet.sym} 1040 0 0 0 {name=Nno1 model=nmos_lvt nfin=2 l=20n}
C {lab_pin.sym} 1060 -30 0 1 {name=l9 lab=t0b}
C {lab_pin.sym} 1020 0 0 0 {name=l10 lab=band1}
C {lab_pin.sym} 1060 30 0 1 {name=l11 lab=vss}
C {lab_pin.sym} 1060 0 0 1 {name=l12 lab=vss}
T {static level, minimum} 1150 -10 0 0 0.2 0.2 {}
C {nfet.sym} 1560 0 0 0 {name=Nno2 model=nmos_lvt nfin=2 l=20n}
C {lab_pin.sym} 1580 -30 0 1 {name=l13 lab=t0b}
C {lab_pin.sym} 1540 0 0 0 {name=l14 lab=band0}
C {lab_pin.sym} 1580 30 0 1 {name=l15 lab=vss}
C {lab_pin.sym} 1580 0 0 1 {name=l16 lab=vss}
T {static level, minimum} 1670 -10 0 0 0.2 0.2 {}
C {pfet.sym} 0 160 0 0 {name=Npi0 model=pmos_lvt nfin=4 l=20n}
C {lab_pin.sym} 20 190 0 1 {name=l17 lab=band_t0}
C {lab_pin.sym} -20 160 0 0 {name=l18 lab=t0b}
C {lab_pin.sym} 20 130 0 1 {name=l19 lab=vdd}
C {lab_pin.sym} 20 160 0 1 {name=l20 lab=vdd}
T {drives nine stages of switch gates} 110 150 0 0 0.2 0.2 {}
C {nfet.sym} 520 160 0 0 {name=Nni0 model=nmos_lvt nfin=4 l=20n}
C {lab_pin.sym} 540 130 0 1 {name=l21 lab=band_t0}
C {lab_pin.sym} 500 160 0 0 {name=l22 lab=t0b}
C {lab_pin.sym} 540 190 0 1 {name=l23 lab=vss}
C {lab_pin.sym} 540 160 0 1 {name=l24 lab=vss}
T {drives nine stages of switch gates} 630 150 0 0 0.2 0.2 {}
C {pfet.sym} 1040 160 0 0 {name=Npb1 model=pmos_lvt nfin=2 l=20n}
C {lab_pin.sym} 1060 190 0 1 {name=l25 lab=b1b}
C {lab_pin.sym} 1020 160 0 0 {name=l26 lab=band1}
C {lab_pin.sym} 1060 130 0 1 {name=l27 lab=vdd}
C {lab_pin.sym} 1060 160 0 1 {name=l28 lab=vdd}
T {static level, minimum} 1150 150 0 0 0.2 0.2 {}
C {nfet.sym} 1560 160 0 0 {name=Nnb1 model=nmos_lvt nfin=2 l=20n}
C {lab_pin.sym} 1580 130 0 1 {name=l29 lab=b1b}
C {lab_pin.sym} 1540 160 0 0 {name=l30 lab=band1}
C {lab_pin.sym} 1580 190 0 1 {name=l31 lab=vss}
C {lab_pin.sym} 1580 160 0 1 {name=l32 lab=vss}
T {static level, minimum} 1670 150 0 0 0.2 0.2 {}
C {pfet.sym} 0 320 0 0 {name=Npi1 model=pmos_lvt nfin=4 l=20n}
C {lab_pin.sym} 20 350 0 1 {name=l33 lab=band_t1}
C {lab_pin.sym} -20 320 0 0 {name=l34 lab=b1b}
C {lab_pin.sym} 20 290 0 1 {name=l35 lab=vdd}
C {lab_pin.sym} 20 320 0 1 {name=l36 lab=vdd}
T {drives nine stages of switch gates} 110 310 0 0 0.2 0.2 {}
C {nfet.sym} 520 320 0 0 {name=Nni1 model=nmos_lvt nfin=4 l=20n}
C {lab_pin.sym} 540 290 0 1 {name=l37 lab=band_t1}
C {lab_pin.sym} 500 320 0 0 {name=l38 lab=b1b}
C {lab_pin.sym} 540 350 0 1 {name=l39 lab=vss}
C {lab_pin.sym} 540 320 0 1 {name=l40 lab=vss}
T {drives nine stages of switch gates} 630 310 0 0 0.2 0.2 {}
C {pfet.sym} 1040 320 0 0 {name=Npa1 model=pmos_lvt nfin=2 l=20n}
C {lab_pin.sym} 1060 350 0 1 {name=l41 lab=t2b}
C {lab_pin.sym} 1020 320 0 0 {name=l42 lab=band1}
C {lab_pin.sym} 1060 290 0 1 {name=l43 lab=vdd}
C {lab_pin.sym} 1060 320 0 1 {name=l44 lab=vdd}
T {static level, minimum} 1150 310 0 0 0.2 0.2 {}
C {pfet.sym} 1560 320 0 0 {name=Npa2 model=pmos_lvt nfin=2 l=20n}
C {lab_pin.sym} 1580 350 0 1 {name=l45 lab=t2b}
C {lab_pin.sym} 1540 320 0 0 {name=l46 lab=band0}
C {lab_pin.sym} 1580 290 0 1 {name=l47 lab=vdd}
C {lab_pin.sym} 1580 320 0 1 {name=l48 lab=vdd}
T {static level, minimum} 1670 310 0 0 0.2 0.2 {}
C {nfet.sym} 0 480 0 0 {name=Nna1 model=nmos_lvt nfin=2 l=20n}
C {lab_pin.sym} 20 450 0 1 {name=l49 lab=t2b}
C {lab_pin.sym} -20 480 0 0 {name=l50 lab=band1}
C {lab_pin.sym} 20 510 0 1 {name=l51 lab=na}
C {lab_pin.sym} 20 480 0 1 {name=l52 lab=vss}
T {static level, minimum} 110 470 0 0 0.2 0.2 {}
C {nfet.sym} 520 480 0 0 {name=Nna2 model=nmos_lvt nfin=2 l=20n}
C {lab_pin.sym} 540 450 0 1 {name=l53 lab=na}
C {lab_pin.sym} 500 480 0 0 {name=l54 lab=band0}
C {lab_pin.sym} 540 510 0 1 {name=l55 lab=vss}
C {lab_pin.sym} 540 480 0 1 {name=l56 lab=vss}
T {static level, minimum} 630 470 0 0 0.2 0.2 {}
C {pfet.sym} 1040 480 0 0 {name=Npi2 model=pmos_lvt nfin=4 l=20n}
C {lab_pin.sym} 1060 510 0 1 {name=l57 lab=band_t2}
C {lab_pin.sym} 1020 480 0 0 {name=l58 lab=t2b}
C {lab_pin.sym} 1060 450 0 1 {name=l59 lab=vdd}
C {lab_pin.sym} 1060 480 0 1 {name=l60 lab=vdd}
T {drives nine stages of switch gates} 1150 470 0 0 0.2 0.2 {}
C {nfet.sym} 1560 480 0 0 {name=Nni2 model=nmos_lvt nfin=4 l=20n}
C {lab_pin.sym} 1580 450 0 1 {name=l61 lab=band_t2}
C {lab_pin.sym} 1540 480 0 0 {name=l62 lab=t2b}
C {lab_pin.sym} 1580 510 0 1 {name=l63 lab=vss}
C {lab_pin.sym} 1580 480 0 1 {name=l64 lab=vss}
T {drives nine stages of switch gates} 1670 470 0 0 0.2 0.2 {}
C {wire.sym} 0 640 0 0 {name=Cw_ob1 value=0.15f}
C {lab_pin.sym} 0 640 0 0 {name=l65 lab=ob1}
C {wire.sym} 520 640 0 0 {name=Cw_t0b value=0.15f}
C {lab_pin.sym} 520 640 0 0 {name=l66 lab=t0b}
C {wire.sym} 1040 640 0 0 {name=Cw_b1b value=0.15f}
C {lab_pin.sym} 1040 640 0 0 {name=l67 lab=b1b}
C {wire.sym} 1560 640 0 0 {name=Cw_t2b value=0.15f}
C {lab_pin.sym} 1560 640 0 0 {name=l68 lab=t2b}
C {wire.sym} 0 800 0 0 {name=Cw_na value=0.15f}
C {lab_pin.sym} 0 800 0 0 {name=l69 lab=na}
C {ipin.sym} -400 40 0 0 {name=p1 lab=band0 sim_pinnumber=1}
C {ipin.sym} -400 80 0 0 {name=p2 lab=band1 sim_pinnumber=2}
C {opin.sym} -400 120 0 0 {name=p3 lab=band_t0 sim_pinnumber=3}
C {opin.sym} -400 160 0 0 {name=p4 lab=band_t1 sim_pinnumber=4}
C {opin.sym} -400 200 0 0 {name=p5 lab=band_t2 sim_pinnumber=5}
C {iopin.sym} -400 240 0 0 {name=p6 lab=vdd sim_pinnumber=6}
C {iopin.sym} -400 280 0 0 {name=p7 lab=vss sim_pinnumber=7}
