v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {res.sym} 0 0 0 0 {name=Rs1 value=140k}
C {lab_pin.sym} 0 -30 0 1 {name=l1 lab=vss}
C {lab_pin.sym} 0 30 0 1 {name=l2 lab=rlo}
C {res.sym} 520 0 0 0 {name=Rs2 value=110k}
C {lab_pin.sym} 520 -30 0 1 {name=l3 lab=rlo}
C {lab_pin.sym} 520 30 0 1 {name=l4 lab=rmid}
C {res.sym} 1040 0 0 0 {name=Rs3 value=90k}
C {lab_pin.sym} 1040 -30 0 1 {name=l5 lab=rmid}
C {lab_pin.sym} 1040 30 0 1 {name=l6 lab=vpre}
C {res.sym} 1560 0 0 0 {name=Rs4 value=40k}
C {lab_pin.sym} 1560 -30 0 1 {name=l7 lab=vpre}
C {lab_pin.sym} 1560 30 0 1 {name=l8 lab=rhi}
C {res.sym} 0 160 0 0 {name=Rs5 value=120k}
C {lab_pin.sym} 0 130 0 1 {name=l9 lab=rhi}
C {lab_pin.sym} 0 190 0 1 {name=l10 lab=vdd}
C {pfet.sym} 0 1600 0 0 {name=Npcl model=pmos_lvt nfin=4 l=40n}
C {lab_pin.sym} 20 1630 0 1 {name=l143 lab=cla}
C {lab_pin.sym} -20 1600 0 0 {name=l144 lab=rlo}
C {lab_pin.sym} 20 1570 0 1 {name=l145 lab=tl}
C {lab_pin.sym} 20 1600 0 1 {name=l146 lab=vdd}
T {PMOS pair, low common mode} 110 1590 0 0 0.2 0.2 {}
C {pfet.sym} 520 1600 0 0 {name=Npcr model=pmos_lvt nfin=4 l=40n}
C {lab_pin.sym} 540 1630 0 1 {name=l147 lab=clb}
C {lab_pin.sym} 500 1600 0 0 {name=l148 lab=vctrl}
C {lab_pin.sym} 540 1570 0 1 {name=l149 lab=tl}
C {lab_pin.sym} 540 1600 0 1 {name=l150 lab=vdd}
T {PMOS pair, low common mode} 630 1590 0 0 0.2 0.2 {}
C {pfet.sym} 1040 1600 0 0 {name=Nptl model=pmos_lvt nfin=2 l=40n}
C {lab_pin.sym} 1060 1630 0 1 {name=l151 lab=tl}
C {lab_pin.sym} 1020 1600 0 0 {name=l152 lab=ibias}
C {lab_pin.sym} 1060 1570 0 1 {name=l153 lab=vdd}
C {lab_pin.sym} 1060 1600 0 1 {name=l154 lab=vdd}
T {tail, 2.5 uA} 1150 1590 0 0 0.2 0.2 {}
C {nfet.sym} 1560 1600 0 0 {name=Nnla model=nmos_lvt nfin=2 l=40n}
C {lab_pin.sym} 1580 1570 0 1 {name=l155 lab=cla}
C {lab_pin.sym} 1540 1600 0 0 {name=l156 lab=cla}
C {lab_pin.sym} 1580 1630 0 1 {name=l157 lab=vss}
C {lab_pin.sym} 1580 1600 0 1 {name=l158 lab=vss}
T {mirror load} 1670 1590 0 0 0.2 0.2 {}
C {nfet.sym} 0 1760 0 0 {name=Nnlb model=nmos_lvt nfin=2 l=40n}
C {lab_pin.sym} 20 1730 0 1 {name=l159 lab=clb}
C {lab_pin.sym} -20 1760 0 0 {name=l160 lab=cla}
C {lab_pin.sym} 20 1790 0 1 {name=l161 lab=vss}
C {lab_pin.sym} 20 1760 0 1 {name=l162 lab=vss}
T {mirror load} 110 1750 0 0 0.2 0.2 {}
C {pfet.sym} 520 1760 0 0 {name=Npfl model=pmos_lvt nfin=2 l=20n}
C {lab_pin.sym} 540 1790 0 1 {name=l163 lab=vlob}
C {lab_pin.sym} 500 1760 0 0 {name=l164 lab=clb}
C {lab_pin.sym} 540 1730 0 1 {name=l165 lab=vdd}
C {lab_pin.sym} 540 1760 0 1 {name=l166 lab=vdd}
T {restoring inverter} 630 1750 0 0 0.2 0.2 {}
C {nfet.sym} 1040 1760 0 0 {name=Nnfl model=nmos_lvt nfin=2 l=20n}
C {lab_pin.sym} 1060 1730 0 1 {name=l167 lab=vlob}
C {lab_pin.sym} 1020 1760 0 0 {name=l168 lab=clb}
C {lab_pin.sym} 1060 1790 0 1 {name=l169 lab=vss}
C {lab_pin.sym} 1060 1760 0 1 {name=l170 lab=vss}
T {restoring inverter} 1150 1750 0 0 0.2 0.2 {}
C {pfet.sym} 1560 1760 0 0 {name=Npol model=pmos_lvt nfin=2 l=20n}
C {lab_pin.sym} 1580 1790 0 1 {name=l171 lab=vlo}
C {lab_pin.sym} 1540 1760 0 0 {name=l172 lab=vlob}
C {lab_pin.sym} 1580 1730 0 1 {name=l173 lab=vdd}
C {lab_pin.sym} 1580 1760 0 1 {name=l174 lab=vdd}
T {output inverter} 1670 1750 0 0 0.2 0.2 {}
C {nfet.sym} 0 1920 0 0 {name=Nnol model=nmos_lvt nfin=2 l=20n}
C {lab_pin.sym} 20 1890 0 1 {name=l175 lab=vlo}
C {lab_pin.sym} -20 1920 0 0 {name=l176 lab=vlob}
C {lab_pin.sym} 20 1950 0 1 {name=l177 lab=vss}
C {lab_pin.sym} 20 1920 0 1 {name=l178 lab=vss}
T {output inverter} 110 1910 0 0 0.2 0.2 {}
C {nfet.sym} 520 1920 0 0 {name=Nnch model=nmos_lvt nfin=4 l=40n}
C {lab_pin.sym} 540 1890 0 1 {name=l179 lab=cha}
C {lab_pin.sym} 500 1920 0 0 {name=l180 lab=vctrl}
C {lab_pin.sym} 540 1950 0 1 {name=l181 lab=th}
C {lab_pin.sym} 540 1920 0 1 {name=l182 lab=vss}
T {NMOS pair, high common mode} 630 1910 0 0 0.2 0.2 {}
C {nfet.sym} 1040 1920 0 0 {name=Nnrh model=nmos_lvt nfin=4 l=40n}
C {lab_pin.sym} 1060 1890 0 1 {name=l183 lab=chb}
C {lab_pin.sym} 1020 1920 0 0 {name=l184 lab=rhi}
C {lab_pin.sym} 1060 1950 0 1 {name=l185 lab=th}
C {lab_pin.sym} 1060 1920 0 1 {name=l186 lab=vss}
T {NMOS pair, high common mode} 1150 1910 0 0 0.2 0.2 {}
C {nfet.sym} 1560 1920 0 0 {name=Nnth model=nmos_lvt nfin=2 l=40n}
C {lab_pin.sym} 1580 1890 0 1 {name=l187 lab=th}
C {lab_pin.sym} 1540 1920 0 0 {name=l188 lab=nbias}
C {lab_pin.sym} 1580 1950 0 1 {name=l189 lab=vss}
C {lab_pin.sym} 1580 1920 0 1 {name=l190 lab=vss}
T {tail, 2.5 uA} 1670 1910 0 0 0.2 0.2 {}
C {pfet.sym} 0 2080 0 0 {name=Npha model=pmos_lvt nfin=2 l=40n}
C {lab_pin.sym} 20 2110 0 1 {name=l191 lab=cha}
C {lab_pin.sym} -20 2080 0 0 {name=l192 lab=cha}
C {lab_pin.sym} 20 2050 0 1 {name=l193 lab=vdd}
C {lab_pin.sym} 20 2080 0 1 {name=l194 lab=vdd}
T {mirror load} 110 2070 0 0 0.2 0.2 {}
C {pfet.sym} 520 2080 0 0 {name=Nphb model=pmos_lvt nfin=2 l=40n}
C {lab_pin.sym} 540 2110 0 1 {name=l195 lab=chb}
C {lab_pin.sym} 500 2080 0 0 {name=l196 lab=cha}
C {lab_pin.sym} 540 2050 0 1 {name=l197 lab=vdd}
C {lab_pin.sym} 540 2080 0 1 {name=l198 lab=vdd}
T {mirror load} 630 2070 0 0 0.2 0.2 {}
C {pfet.sym} 1040 2080 0 0 {name=Npfh model=pmos_lvt nfin=2 l=20n}
C {lab_pin.sym} 1060 2110 0 1 {name=l199 lab=vhib}
C {lab_pin.sym} 1020 2080 0 0 {name=l200 lab=chb}
C {lab_pin.sym} 1060 2050 0 1 {name=l201 lab=vdd}
C {lab_pin.sym} 1060 2080 0 1 {name=l202 lab=vdd}
T {restoring inverter} 1150 2070 0 0 0.2 0.2 {}
C {nfet.sym} 1560 2080 0 0 {name=Nnfh model=nmos_lvt nfin=2 l=20n}
C {lab_pin.sym} 1580 2050 0 1 {name=l203 lab=vhib}
C {lab_pin.sym} 1540 2080 0 0 {name=l204 lab=chb}
C {lab_pin.sym} 1580 2110 0 1 {name=l205 lab=vss}
C {lab_pin.sym} 1580 2080 0 1 {name=l206 lab=vss}
T {restoring inverter} 1670 2070 0 0 0.2 0.2 {}
C {pfet.sym} 0 2240 0 0 {name=Npoh model=pmos_lvt nfin=2 l=20n}
C {lab_pin.sym} 20 2270 0 1 {name=l207 lab=vhi}
C {lab_pin.sym} -20 2240 0 0 {name=l208 lab=vhib}
C {lab_pin.sym} 20 2210 0 1 {name=l209 lab=vdd}
C {lab_pin.sym} 20 2240 0 1 {name=l210 lab=vdd}
T {output inverter} 110 2230 0 0 0.2 0.2 {}
C {nfet.sym} 520 2240 0 0 {name=Nnoh model=nmos_lvt nfin=2 l=20n}
C {lab_pin.sym} 540 2210 0 1 {name=l211 lab=vhi}
C {lab_pin.sym} 500 2240 0 0 {name=l212 lab=vhib}
C {lab_pin.sym} 540 2270 0 1 {name=l213 lab=vss}
C {lab_pin.sym} 540 2240 0 1 {name=l214 lab=vss}
T {output inverter} 630 2230 0 0 0.2 0.2 {}
C {wire.sym} 1040 2240 0 0 {name=Cw_rlo value=0.15f}
C {lab_pin.sym} 1040 2240 0 0 {name=l215 lab=rlo}
C {wire.sym} 0 2400 0 0 {name=Cw_rhi value=0.15f}
C {lab_pin.sym} 0 2400 0 0 {name=l217 lab=rhi}
C {wire.sym} 1560 3040 0 0 {name=Cw_cla value=0.15f}
C {lab_pin.sym} 1560 3040 0 0 {name=l236 lab=cla}
C {wire.sym} 0 3200 0 0 {name=Cw_clb value=0.15f}
C {lab_pin.sym} 0 3200 0 0 {name=l237 lab=clb}
C {wire.sym} 520 3200 0 0 {name=Cw_tl value=0.15f}
C {lab_pin.sym} 520 3200 0 0 {name=l238 lab=tl}
C {wire.sym} 1040 3200 0 0 {name=Cw_vlob value=0.15f}
C {lab_pin.sym} 1040 3200 0 0 {name=l239 lab=vlob}
C {wire.sym} 1560 3200 0 0 {name=Cw_cha value=0.15f}
C {lab_pin.sym} 1560 3200 0 0 {name=l240 lab=cha}
C {wire.sym} 0 3360 0 0 {name=Cw_chb value=0.15f}
C {lab_pin.sym} 0 3360 0 0 {name=l241 lab=chb}
C {wire.sym} 520 3360 0 0 {name=Cw_th value=0.15f}
C {lab_pin.sym} 520 3360 0 0 {name=l242 lab=th}
C {wire.sym} 1040 3360 0 0 {name=Cw_vhib value=0.15f}
C {lab_pin.sym} 1040 3360 0 0 {name=l243 lab=vhib}
C {pfet.sym} 2080 320 0 0 {name=Npt0 model=pmos_lvt nfin=8 l=40n}
C {lab_pin.sym} 2100 350 0 1 {name=l901 lab=nbias}
C {lab_pin.sym} 2060 320 0 0 {name=l902 lab=ibias}
C {lab_pin.sym} 2100 290 0 1 {name=l903 lab=vdd}
C {lab_pin.sym} 2100 320 0 1 {name=l904 lab=vdd}
T {copy of the PHY bias into the tail master} 2190 310 0 0 0.2 0.2 {}
C {nfet.sym} 2080 480 0 0 {name=Nnbm model=nmos_lvt nfin=8 l=40n}
C {lab_pin.sym} 2100 450 0 1 {name=l905 lab=nbias}
C {lab_pin.sym} 2060 480 0 0 {name=l906 lab=nbias}
C {lab_pin.sym} 2100 510 0 1 {name=l907 lab=vss}
C {lab_pin.sym} 2100 480 0 1 {name=l908 lab=vss}
T {tail master, 10 uA} 2190 470 0 0 0.2 0.2 {}
C {wire.sym} 2080 640 0 0 {name=Cw_nbias value=0.15f}
C {lab_pin.sym} 2080 610 0 1 {name=l909 lab=nbias}
C {lab_pin.sym} 2080 670 0 1 {name=l910 lab=vss}
C {wire.sym} 2080 800 0 0 {name=Cw_rmid value=0.15f}
C {lab_pin.sym} 2080 770 0 1 {name=l911 lab=rmid}
C {lab_pin.sym} 2080 830 0 1 {name=l912 lab=vss}
C {ipin.sym} -400 40 0 0 {name=p1 lab=vctrl sim_pinnumber=1}
C {iopin.sym} -400 80 0 0 {name=p2 lab=ibias sim_pinnumber=2}
C {opin.sym} -400 120 0 0 {name=p3 lab=vpre sim_pinnumber=3}
C {opin.sym} -400 160 0 0 {name=p4 lab=vlo sim_pinnumber=4}
C {opin.sym} -400 200 0 0 {name=p5 lab=vhi sim_pinnumber=5}
C {iopin.sym} -400 240 0 0 {name=p6 lab=vdd sim_pinnumber=6}
C {iopin.sym} -400 280 0 0 {name=p7 lab=vss sim_pinnumber=7}
