v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {Entered from a SPICE netlist by tools/spice_to_sch.py, kept as the schematic from then on} -400 -120 0 0 0.3 0.3 {}
C {pfet.sym} 0 0 0 0 {name=Npa model=pmos_lvt nfin=4 l=20n}
C {lab_pin.sym} 20 30 0 1 {name=l1 lab=mid}
C {lab_pin.sym} -20 0 0 0 {name=l2 lab=in}
C {lab_pin.sym} 20 -30 0 1 {name=l3 lab=vdd}
C {lab_pin.sym} 20 0 0 1 {name=l4 lab=vdd}
T {small, so every stage sees the same light load} 110 -10 0 0 0.2 0.2 {}
C {nfet.sym} 520 0 0 0 {name=Nna model=nmos_lvt nfin=4 l=20n}
C {lab_pin.sym} 540 -30 0 1 {name=l5 lab=mid}
C {lab_pin.sym} 500 0 0 0 {name=l6 lab=in}
C {lab_pin.sym} 540 30 0 1 {name=l7 lab=vss}
C {lab_pin.sym} 540 0 0 1 {name=l8 lab=vss}
T {small, so every stage sees the same light load} 630 -10 0 0 0.2 0.2 {}
C {pfet.sym} 1040 0 0 0 {name=Npb model=pmos_lvt nfin=12 l=20n}
C {lab_pin.sym} 1060 30 0 1 {name=l9 lab=out}
C {lab_pin.sym} 1020 0 0 0 {name=l10 lab=mid}
C {lab_pin.sym} 1060 -30 0 1 {name=l11 lab=vdd}
C {lab_pin.sym} 1060 0 0 1 {name=l12 lab=vdd}
T {drives a 1.5 fF route, interpolator and sampler} 1150 -10 0 0 0.2 0.2 {}
C {nfet.sym} 1560 0 0 0 {name=Nnb model=nmos_lvt nfin=12 l=20n}
C {lab_pin.sym} 1580 -30 0 1 {name=l13 lab=out}
C {lab_pin.sym} 1540 0 0 0 {name=l14 lab=mid}
C {lab_pin.sym} 1580 30 0 1 {name=l15 lab=vss}
C {lab_pin.sym} 1580 0 0 1 {name=l16 lab=vss}
T {drives a 1.5 fF route, interpolator and sampler} 1670 -10 0 0 0.2 0.2 {}
C {wire.sym} 0 160 0 0 {name=Cw_mid value=0.15f}
C {lab_pin.sym} 0 160 0 0 {name=l17 lab=mid}
C {ipin.sym} -400 40 0 0 {name=p1 lab=in sim_pinnumber=1}
C {opin.sym} -400 80 0 0 {name=p2 lab=out sim_pinnumber=2}
C {iopin.sym} -400 120 0 0 {name=p3 lab=vdd sim_pinnumber=3}
C {iopin.sym} -400 160 0 0 {name=p4 lab=vss sim_pinnumber=4}
