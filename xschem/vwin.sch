v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {Entered from a SPICE netlist by tools/spice_to_sch.py, kept as the schematic from then on} -400 -120 0 0 0.3 0.3 {}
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
T {500 kohm in all, 1.4 uA} 1150 -10 0 0 0.2 0.2 {}
C {res.sym} 1560 0 0 0 {name=Rs4 value=110k}
C {lab_pin.sym} 1560 -30 0 1 {name=l7 lab=rhi}
C {lab_pin.sym} 1560 30 0 1 {name=l8 lab=vdd}
T {vhi trip at 0.78 vdd} 1670 -10 0 0 0.2 0.2 {}
C {pfet.sym} 0 160 0 0 {name=Npt0 model=pmos_lvt nfin=2 l=40n}
C {lab_pin.sym} 20 190 0 1 {name=l9 lab=nbias}
C {lab_pin.sym} -20 160 0 0 {name=l10 lab=ibias}
C {lab_pin.sym} 20 130 0 1 {name=l11 lab=vdd}
C {lab_pin.sym} 20 160 0 1 {name=l12 lab=vdd}
T {quarter copy of the PHY bias, 2.5 uA} 110 150 0 0 0.2 0.2 {}
C {nfet.sym} 520 160 0 0 {name=Nnbm model=nmos_lvt nfin=2 l=40n}
C {lab_pin.sym} 540 130 0 1 {name=l13 lab=nbias}
C {lab_pin.sym} 500 160 0 0 {name=l14 lab=nbias}
C {lab_pin.sym} 540 190 0 1 {name=l15 lab=vss}
C {lab_pin.sym} 540 160 0 1 {name=l16 lab=vss}
T {NMOS tail master} 630 150 0 0 0.2 0.2 {}
C {pfet.sym} 1040 160 0 0 {name=Nptl model=pmos_lvt nfin=2 l=40n}
C {lab_pin.sym} 1060 190 0 1 {name=l17 lab=tl}
C {lab_pin.sym} 1020 160 0 0 {name=l18 lab=ibias}
C {lab_pin.sym} 1060 130 0 1 {name=l19 lab=vdd}
C {lab_pin.sym} 1060 160 0 1 {name=l20 lab=vdd}
T {tail, 2.5 uA} 1150 150 0 0 0.2 0.2 {}
C {pfet.sym} 1560 160 0 0 {name=Npcl model=pmos_lvt nfin=32 l=40n}
C {lab_pin.sym} 1580 190 0 1 {name=l21 lab=cla}
C {lab_pin.sym} 1540 160 0 0 {name=l22 lab=rlo}
C {lab_pin.sym} 1580 130 0 1 {name=l23 lab=tl}
C {lab_pin.sym} 1580 160 0 1 {name=l24 lab=vdd}
T {pair, 3.8 mV sigma a side} 1670 150 0 0 0.2 0.2 {}
C {pfet.sym} 0 320 0 0 {name=Npcr model=pmos_lvt nfin=32 l=40n}
C {lab_pin.sym} 20 350 0 1 {name=l25 lab=clb}
C {lab_pin.sym} -20 320 0 0 {name=l26 lab=vctrl}
C {lab_pin.sym} 20 290 0 1 {name=l27 lab=tl}
C {lab_pin.sym} 20 320 0 1 {name=l28 lab=vdd}
T {pair, 3.8 mV sigma a side} 110 310 0 0 0.2 0.2 {}
C {nfet.sym} 520 320 0 0 {name=Nnla model=nmos_lvt nfin=16 l=80n}
C {lab_pin.sym} 540 290 0 1 {name=l29 lab=cla}
C {lab_pin.sym} 500 320 0 0 {name=l30 lab=cla}
C {lab_pin.sym} 540 350 0 1 {name=l31 lab=vss}
C {lab_pin.sym} 540 320 0 1 {name=l32 lab=vss}
T {mirror load, gm near the pair's} 630 310 0 0 0.2 0.2 {}
C {nfet.sym} 1040 320 0 0 {name=Nnlb model=nmos_lvt nfin=16 l=80n}
C {lab_pin.sym} 1060 290 0 1 {name=l33 lab=clb}
C {lab_pin.sym} 1020 320 0 0 {name=l34 lab=cla}
C {lab_pin.sym} 1060 350 0 1 {name=l35 lab=vss}
C {lab_pin.sym} 1060 320 0 1 {name=l36 lab=vss}
T {mirror load, gm near the pair's} 1150 310 0 0 0.2 0.2 {}
C {nfet.sym} 1560 320 0 0 {name=Nnfl model=nmos_lvt nfin=8 l=80n}
C {lab_pin.sym} 1580 290 0 1 {name=l37 lab=vlob}
C {lab_pin.sym} 1540 320 0 0 {name=l38 lab=clb}
C {lab_pin.sym} 1580 350 0 1 {name=l39 lab=vss}
C {lab_pin.sym} 1580 320 0 1 {name=l40 lab=vss}
T {gain stage, same Vgs as the load} 1670 310 0 0 0.2 0.2 {}
C {pfet.sym} 0 480 0 0 {name=Npfl model=pmos_lvt nfin=1 l=40n}
C {lab_pin.sym} 20 510 0 1 {name=l41 lab=vlob}
C {lab_pin.sym} -20 480 0 0 {name=l42 lab=ibias}
C {lab_pin.sym} 20 450 0 1 {name=l43 lab=vdd}
C {lab_pin.sym} 20 480 0 1 {name=l44 lab=vdd}
T {gain stage source, 1.25 uA} 110 470 0 0 0.2 0.2 {}
C {pfet.sym} 520 480 0 0 {name=Npol model=pmos_lvt nfin=2 l=20n}
C {lab_pin.sym} 540 510 0 1 {name=l45 lab=vlo}
C {lab_pin.sym} 500 480 0 0 {name=l46 lab=vlob}
C {lab_pin.sym} 540 450 0 1 {name=l47 lab=vdd}
C {lab_pin.sym} 540 480 0 1 {name=l48 lab=vdd}
T {output inverter} 630 470 0 0 0.2 0.2 {}
C {nfet.sym} 1040 480 0 0 {name=Nnol model=nmos_lvt nfin=2 l=20n}
C {lab_pin.sym} 1060 450 0 1 {name=l49 lab=vlo}
C {lab_pin.sym} 1020 480 0 0 {name=l50 lab=vlob}
C {lab_pin.sym} 1060 510 0 1 {name=l51 lab=vss}
C {lab_pin.sym} 1060 480 0 1 {name=l52 lab=vss}
T {output inverter} 1150 470 0 0 0.2 0.2 {}
C {nfet.sym} 1560 480 0 0 {name=Nnth model=nmos_lvt nfin=2 l=40n}
C {lab_pin.sym} 1580 450 0 1 {name=l53 lab=th}
C {lab_pin.sym} 1540 480 0 0 {name=l54 lab=nbias}
C {lab_pin.sym} 1580 510 0 1 {name=l55 lab=vss}
C {lab_pin.sym} 1580 480 0 1 {name=l56 lab=vss}
T {tail, 2.5 uA} 1670 470 0 0 0.2 0.2 {}
C {nfet.sym} 0 640 0 0 {name=Nnch model=nmos_lvt nfin=32 l=40n}
C {lab_pin.sym} 20 610 0 1 {name=l57 lab=cha}
C {lab_pin.sym} -20 640 0 0 {name=l58 lab=vctrl}
C {lab_pin.sym} 20 670 0 1 {name=l59 lab=th}
C {lab_pin.sym} 20 640 0 1 {name=l60 lab=vss}
T {pair, 3.8 mV sigma a side} 110 630 0 0 0.2 0.2 {}
C {nfet.sym} 520 640 0 0 {name=Nnrh model=nmos_lvt nfin=32 l=40n}
C {lab_pin.sym} 540 610 0 1 {name=l61 lab=chb}
C {lab_pin.sym} 500 640 0 0 {name=l62 lab=rhi}
C {lab_pin.sym} 540 670 0 1 {name=l63 lab=th}
C {lab_pin.sym} 540 640 0 1 {name=l64 lab=vss}
T {pair, 3.8 mV sigma a side} 630 630 0 0 0.2 0.2 {}
C {pfet.sym} 1040 640 0 0 {name=Npha model=pmos_lvt nfin=16 l=80n}
C {lab_pin.sym} 1060 670 0 1 {name=l65 lab=cha}
C {lab_pin.sym} 1020 640 0 0 {name=l66 lab=cha}
C {lab_pin.sym} 1060 610 0 1 {name=l67 lab=vdd}
C {lab_pin.sym} 1060 640 0 1 {name=l68 lab=vdd}
T {mirror load, gm near the pair's} 1150 630 0 0 0.2 0.2 {}
C {pfet.sym} 1560 640 0 0 {name=Nphb model=pmos_lvt nfin=16 l=80n}
C {lab_pin.sym} 1580 670 0 1 {name=l69 lab=chb}
C {lab_pin.sym} 1540 640 0 0 {name=l70 lab=cha}
C {lab_pin.sym} 1580 610 0 1 {name=l71 lab=vdd}
C {lab_pin.sym} 1580 640 0 1 {name=l72 lab=vdd}
T {mirror load, gm near the pair's} 1670 630 0 0 0.2 0.2 {}
C {pfet.sym} 0 800 0 0 {name=Npfh model=pmos_lvt nfin=8 l=80n}
C {lab_pin.sym} 20 830 0 1 {name=l73 lab=vhib}
C {lab_pin.sym} -20 800 0 0 {name=l74 lab=chb}
C {lab_pin.sym} 20 770 0 1 {name=l75 lab=vdd}
C {lab_pin.sym} 20 800 0 1 {name=l76 lab=vdd}
T {gain stage, same Vsg as the load} 110 790 0 0 0.2 0.2 {}
C {nfet.sym} 520 800 0 0 {name=Nnfh model=nmos_lvt nfin=1 l=40n}
C {lab_pin.sym} 540 770 0 1 {name=l77 lab=vhib}
C {lab_pin.sym} 500 800 0 0 {name=l78 lab=nbias}
C {lab_pin.sym} 540 830 0 1 {name=l79 lab=vss}
C {lab_pin.sym} 540 800 0 1 {name=l80 lab=vss}
T {gain stage sink, 1.25 uA} 630 790 0 0 0.2 0.2 {}
C {pfet.sym} 1040 800 0 0 {name=Npoh model=pmos_lvt nfin=2 l=20n}
C {lab_pin.sym} 1060 830 0 1 {name=l81 lab=vhi}
C {lab_pin.sym} 1020 800 0 0 {name=l82 lab=vhib}
C {lab_pin.sym} 1060 770 0 1 {name=l83 lab=vdd}
C {lab_pin.sym} 1060 800 0 1 {name=l84 lab=vdd}
T {output inverter} 1150 790 0 0 0.2 0.2 {}
C {nfet.sym} 1560 800 0 0 {name=Nnoh model=nmos_lvt nfin=2 l=20n}
C {lab_pin.sym} 1580 770 0 1 {name=l85 lab=vhi}
C {lab_pin.sym} 1540 800 0 0 {name=l86 lab=vhib}
C {lab_pin.sym} 1580 830 0 1 {name=l87 lab=vss}
C {lab_pin.sym} 1580 800 0 1 {name=l88 lab=vss}
T {output inverter} 1670 790 0 0 0.2 0.2 {}
C {nfet.sym} 0 960 0 0 {name=Nbtl model=nmos_lvt nfin=24 l=40n}
C {lab_pin.sym} 20 930 0 1 {name=l89 lab=bt}
C {lab_pin.sym} -20 960 0 0 {name=l90 lab=nbias}
C {lab_pin.sym} 20 990 0 1 {name=l91 lab=vss}
C {lab_pin.sym} 20 960 0 1 {name=l92 lab=vss}
T {buffer tail, 30 uA slews 0.72 pF to vpre in 12 ns} 110 950 0 0 0.2 0.2 {}
C {nfet.sym} 520 960 0 0 {name=Nbir model=nmos_lvt nfin=24 l=40n}
C {lab_pin.sym} 540 930 0 1 {name=l93 lab=bd}
C {lab_pin.sym} 500 960 0 0 {name=l94 lab=rpre}
C {lab_pin.sym} 540 990 0 1 {name=l95 lab=bt}
C {lab_pin.sym} 540 960 0 1 {name=l96 lab=vss}
T {buffer pair, offset under 6 mV sigma} 630 950 0 0 0.2 0.2 {}
C {nfet.sym} 1040 960 0 0 {name=Nbif model=nmos_lvt nfin=24 l=40n}
C {lab_pin.sym} 1060 930 0 1 {name=l97 lab=vpre}
C {lab_pin.sym} 1020 960 0 0 {name=l98 lab=vpre}
C {lab_pin.sym} 1060 990 0 1 {name=l99 lab=bt}
C {lab_pin.sym} 1060 960 0 1 {name=l100 lab=vss}
T {buffer pair, unity feedback} 1150 950 0 0 0.2 0.2 {}
C {pfet.sym} 1560 960 0 0 {name=Nbld model=pmos_lvt nfin=12 l=40n}
C {lab_pin.sym} 1580 990 0 1 {name=l101 lab=bd}
C {lab_pin.sym} 1540 960 0 0 {name=l102 lab=bd}
C {lab_pin.sym} 1580 930 0 1 {name=l103 lab=vdd}
C {lab_pin.sym} 1580 960 0 1 {name=l104 lab=vdd}
T {buffer mirror, Vsg near vdd - vpre} 1670 950 0 0 0.2 0.2 {}
C {pfet.sym} 0 1120 0 0 {name=Nblo model=pmos_lvt nfin=12 l=40n}
C {lab_pin.sym} 20 1150 0 1 {name=l105 lab=vpre}
C {lab_pin.sym} -20 1120 0 0 {name=l106 lab=bd}
C {lab_pin.sym} 20 1090 0 1 {name=l107 lab=vdd}
C {lab_pin.sym} 20 1120 0 1 {name=l108 lab=vdd}
T {buffer mirror, sources the preset charge} 110 1110 0 0 0.2 0.2 {}
C {cap.sym} 520 1120 0 0 {name=Cbuf value=50f}
C {lab_pin.sym} 520 1090 0 1 {name=l109 lab=vpre}
C {lab_pin.sym} 520 1150 0 1 {name=l110 lab=vss}
T {keeps the phase margin while the switch is open} 630 1110 0 0 0.2 0.2 {}
C {wire.sym} 1040 1120 0 0 {name=Cw_rlo value=0.15f}
C {lab_pin.sym} 1040 1120 0 0 {name=l111 lab=rlo}
C {wire.sym} 1560 1120 0 0 {name=Cw_rpre value=0.15f}
C {lab_pin.sym} 1560 1120 0 0 {name=l112 lab=rpre}
C {wire.sym} 0 1280 0 0 {name=Cw_rhi value=0.15f}
C {lab_pin.sym} 0 1280 0 0 {name=l113 lab=rhi}
C {wire.sym} 520 1280 0 0 {name=Cw_nbias value=0.15f}
C {lab_pin.sym} 520 1280 0 0 {name=l114 lab=nbias}
C {wire.sym} 1040 1280 0 0 {name=Cw_cla value=0.15f}
C {lab_pin.sym} 1040 1280 0 0 {name=l115 lab=cla}
C {wire.sym} 1560 1280 0 0 {name=Cw_clb value=0.15f}
C {lab_pin.sym} 1560 1280 0 0 {name=l116 lab=clb}
C {wire.sym} 0 1440 0 0 {name=Cw_tl value=0.15f}
C {lab_pin.sym} 0 1440 0 0 {name=l117 lab=tl}
C {wire.sym} 520 1440 0 0 {name=Cw_vlob value=0.15f}
C {lab_pin.sym} 520 1440 0 0 {name=l118 lab=vlob}
C {wire.sym} 1040 1440 0 0 {name=Cw_cha value=0.15f}
C {lab_pin.sym} 1040 1440 0 0 {name=l119 lab=cha}
C {wire.sym} 1560 1440 0 0 {name=Cw_chb value=0.15f}
C {lab_pin.sym} 1560 1440 0 0 {name=l120 lab=chb}
C {wire.sym} 0 1600 0 0 {name=Cw_th value=0.15f}
C {lab_pin.sym} 0 1600 0 0 {name=l121 lab=th}
C {wire.sym} 520 1600 0 0 {name=Cw_vhib value=0.15f}
C {lab_pin.sym} 520 1600 0 0 {name=l122 lab=vhib}
C {wire.sym} 1040 1600 0 0 {name=Cw_bt value=0.15f}
C {lab_pin.sym} 1040 1600 0 0 {name=l123 lab=bt}
C {wire.sym} 1560 1600 0 0 {name=Cw_bd value=0.15f}
C {lab_pin.sym} 1560 1600 0 0 {name=l124 lab=bd}
C {wire.sym} 0 1760 0 0 {name=Cw_vctrl value=0.15f}
C {lab_pin.sym} 0 1760 0 0 {name=l125 lab=vctrl}
C {wire.sym} 520 1760 0 0 {name=Cw_ibias value=0.15f}
C {lab_pin.sym} 520 1760 0 0 {name=l126 lab=ibias}
C {wire.sym} 1040 1760 0 0 {name=Cw_vpre value=0.15f}
C {lab_pin.sym} 1040 1760 0 0 {name=l127 lab=vpre}
C {wire.sym} 1560 1760 0 0 {name=Cw_vlo value=0.15f}
C {lab_pin.sym} 1560 1760 0 0 {name=l128 lab=vlo}
C {wire.sym} 0 1920 0 0 {name=Cw_vhi value=0.15f}
C {lab_pin.sym} 0 1920 0 0 {name=l129 lab=vhi}
C {ipin.sym} -400 40 0 0 {name=p1 lab=vctrl sim_pinnumber=1}
C {iopin.sym} -400 80 0 0 {name=p2 lab=ibias sim_pinnumber=2}
C {opin.sym} -400 120 0 0 {name=p3 lab=vpre sim_pinnumber=3}
C {opin.sym} -400 160 0 0 {name=p4 lab=vlo sim_pinnumber=4}
C {opin.sym} -400 200 0 0 {name=p5 lab=vhi sim_pinnumber=5}
C {iopin.sym} -400 240 0 0 {name=p6 lab=vdd sim_pinnumber=6}
C {iopin.sym} -400 280 0 0 {name=p7 lab=vss sim_pinnumber=7}
