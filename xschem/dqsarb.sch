v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {dqsarb.sch  strobe against ref, symmetric arbiter} -400 -200 0 0 0.4 0.4 {}
T {input buffers, two fins a side, the same gate load on ref, dqs and fb} -60 -120 0 0 0.25 0.25 {}
C {pfet.sym} 0 0 0 0 {name=Nri_p model=pmos_lvt nfin=2 l=20n}
C {lab_pin.sym} 20 -30 0 1 {name=lri1 lab=vdd}
C {lab_pin.sym} 20 0 0 1 {name=lri2 lab=vdd}
C {nfet.sym} 0 100 0 0 {name=Nri_n model=nmos_lvt nfin=2 l=20n}
C {lab_pin.sym} 20 130 0 1 {name=lri3 lab=vss}
C {lab_pin.sym} 20 100 0 1 {name=lri4 lab=vss}
N 20 30 20 50 {lab=ref_b}
N 20 50 20 70 {lab=ref_b}
N 20 50 80 50 {lab=ref_b}
C {lab_pin.sym} 80 50 0 1 {name=lri5 lab=ref_b}
N -20 0 -20 50 {lab=ref}
N -20 50 -20 100 {lab=ref}
N -60 50 -20 50 {lab=ref}
C {lab_pin.sym} -60 50 0 0 {name=lri6 lab=ref}
C {pfet.sym} 300 0 0 0 {name=Ndi_p model=pmos_lvt nfin=2 l=20n}
C {lab_pin.sym} 320 -30 0 1 {name=ldi1 lab=vdd}
C {lab_pin.sym} 320 0 0 1 {name=ldi2 lab=vdd}
C {nfet.sym} 300 100 0 0 {name=Ndi_n model=nmos_lvt nfin=2 l=20n}
C {lab_pin.sym} 320 130 0 1 {name=ldi3 lab=vss}
C {lab_pin.sym} 320 100 0 1 {name=ldi4 lab=vss}
N 320 30 320 50 {lab=dqs_b}
N 320 50 320 70 {lab=dqs_b}
N 320 50 380 50 {lab=dqs_b}
C {lab_pin.sym} 380 50 0 1 {name=ldi5 lab=dqs_b}
N 280 0 280 50 {lab=dqs}
N 280 50 280 100 {lab=dqs}
N 240 50 280 50 {lab=dqs}
C {lab_pin.sym} 240 50 0 0 {name=ldi6 lab=dqs}
C {pfet.sym} 600 0 0 0 {name=Nfi_p model=pmos_lvt nfin=2 l=20n}
C {lab_pin.sym} 620 -30 0 1 {name=lfi1 lab=vdd}
C {lab_pin.sym} 620 0 0 1 {name=lfi2 lab=vdd}
C {nfet.sym} 600 100 0 0 {name=Nfi_n model=nmos_lvt nfin=2 l=20n}
C {lab_pin.sym} 620 130 0 1 {name=lfi3 lab=vss}
C {lab_pin.sym} 620 100 0 1 {name=lfi4 lab=vss}
N 620 30 620 50 {lab=fb_b}
N 620 50 620 70 {lab=fb_b}
N 620 50 680 50 {lab=fb_b}
C {lab_pin.sym} 680 50 0 1 {name=lfi5 lab=fb_b}
N 580 0 580 50 {lab=fb}
N 580 50 580 100 {lab=fb}
N 540 50 580 50 {lab=fb}
C {lab_pin.sym} 540 50 0 0 {name=lfi6 lab=fb}
T {dummy of the ref input on fb, so the PFD sees equal loads} 540 160 0 0 0.2 0.2 {}
C {pfet.sym} 900 0 0 0 {name=Nen_p model=pmos_lvt nfin=1 l=20n}
C {lab_pin.sym} 920 -30 0 1 {name=len1 lab=vdd}
C {lab_pin.sym} 920 0 0 1 {name=len2 lab=vdd}
C {nfet.sym} 900 100 0 0 {name=Nen_n model=nmos_lvt nfin=1 l=20n}
C {lab_pin.sym} 920 130 0 1 {name=len3 lab=vss}
C {lab_pin.sym} 920 100 0 1 {name=len4 lab=vss}
N 920 30 920 50 {lab=en_b}
N 920 50 920 70 {lab=en_b}
N 920 50 980 50 {lab=en_b}
C {lab_pin.sym} 980 50 0 1 {name=len5 lab=en_b}
N 880 0 880 50 {lab=cal_en}
N 880 50 880 100 {lab=cal_en}
N 840 50 880 50 {lab=cal_en}
C {lab_pin.sym} 840 50 0 0 {name=len6 lab=cal_en}
T {static, one fin} 860 160 0 0 0.2 0.2 {}
C {pfet.sym} 1200 0 0 0 {name=Nskew_p model=pmos_lvt nfin=1 l=20n}
C {lab_pin.sym} 1220 -30 0 1 {name=lsk1 lab=vdd}
C {lab_pin.sym} 1220 0 0 1 {name=lsk2 lab=vdd}
C {lab_pin.sym} 1220 30 0 1 {name=lsk3 lab=vdd}
C {nfet.sym} 1200 100 0 0 {name=Nskew_n model=nmos_lvt nfin=1 l=20n}
C {lab_pin.sym} 1220 70 0 1 {name=lsk4 lab=vss}
C {lab_pin.sym} 1220 100 0 1 {name=lsk5 lab=vss}
C {lab_pin.sym} 1220 130 0 1 {name=lsk6 lab=vss}
N 1180 0 1180 50 {lab=ref_b}
N 1180 50 1180 100 {lab=ref_b}
N 1140 50 1180 50 {lab=ref_b}
C {lab_pin.sym} 1140 50 0 0 {name=lsk7 lab=ref_b}
T {gate load on ref_b alone: the strobe's slow edge leaves it 3.7 ps late at tt, one fin a side takes 0.7 ps back} 1140 160 0 0 0.2 0.2 {}
C {pfet.sym} 1500 0 0 0 {name=Nfbl_p model=pmos_lvt nfin=3 l=20n}
C {lab_pin.sym} 1520 -30 0 1 {name=lfl1 lab=vdd}
C {lab_pin.sym} 1520 0 0 1 {name=lfl2 lab=vdd}
C {lab_pin.sym} 1520 30 0 1 {name=lfl3 lab=vdd}
C {nfet.sym} 1500 100 0 0 {name=Nfbl_n model=nmos_lvt nfin=2 l=20n}
C {lab_pin.sym} 1520 70 0 1 {name=lfl4 lab=vss}
C {lab_pin.sym} 1520 100 0 1 {name=lfl5 lab=vss}
C {lab_pin.sym} 1520 130 0 1 {name=lfl6 lab=vss}
N 1480 0 1480 50 {lab=fb_b}
N 1480 50 1480 100 {lab=fb_b}
N 1440 50 1480 50 {lab=fb_b}
C {lab_pin.sym} 1440 50 0 0 {name=lfl7 lab=fb_b}
T {dummy of the gate load on ref_b (three P fins, two N fins)} 1440 160 0 0 0.2 0.2 {}
T {gating by cal_en, identical on both sides} -60 280 0 0 0.25 0.25 {}
C {pfet.sym} 0 400 0 0 {name=Nr1_pe model=pmos_lvt nfin=2 l=20n}
C {lab_pin.sym} 20 370 0 1 {name=lr11 lab=vdd}
C {lab_pin.sym} 20 400 0 1 {name=lr12 lab=vdd}
C {lab_pin.sym} -20 400 0 0 {name=lr13 lab=en_b}
N 20 430 20 470 {lab=r1_ps}
C {pfet.sym} 0 500 0 0 {name=Nr1_pi model=pmos_lvt nfin=2 l=20n}
C {lab_pin.sym} 20 500 0 1 {name=lr14 lab=vdd}
N 20 530 20 550 {lab=r1}
N 20 550 20 570 {lab=r1}
N 20 550 140 550 {lab=r1}
N 140 550 140 570 {lab=r1}
N 140 550 200 550 {lab=r1}
C {lab_pin.sym} 200 550 0 1 {name=lr15 lab=r1}
C {nfet.sym} 0 600 0 0 {name=Nr1_ni model=nmos_lvt nfin=1 l=20n}
C {lab_pin.sym} 20 630 0 1 {name=lr16 lab=vss}
C {lab_pin.sym} 20 600 0 1 {name=lr17 lab=vss}
C {nfet.sym} 120 600 0 0 {name=Nr1_ne model=nmos_lvt nfin=1 l=20n}
C {lab_pin.sym} 140 630 0 1 {name=lr18 lab=vss}
C {lab_pin.sym} 140 600 0 1 {name=lr19 lab=vss}
C {lab_pin.sym} 100 600 0 0 {name=lr20 lab=en_b}
N -20 500 -20 550 {lab=ref_b}
N -20 550 -20 600 {lab=ref_b}
N -60 550 -20 550 {lab=ref_b}
C {lab_pin.sym} -60 550 0 0 {name=lr21 lab=ref_b}
T {P stack two fins for a sharp rise} 0 660 0 0 0.2 0.2 {}
C {pfet.sym} 400 400 0 0 {name=Nr2_pe model=pmos_lvt nfin=2 l=20n}
C {lab_pin.sym} 420 370 0 1 {name=lr21b lab=vdd}
C {lab_pin.sym} 420 400 0 1 {name=lr22 lab=vdd}
C {lab_pin.sym} 380 400 0 0 {name=lr23 lab=en_b}
N 420 430 420 470 {lab=r2_ps}
C {pfet.sym} 400 500 0 0 {name=Nr2_pi model=pmos_lvt nfin=2 l=20n}
C {lab_pin.sym} 420 500 0 1 {name=lr24 lab=vdd}
N 420 530 420 550 {lab=r2}
N 420 550 420 570 {lab=r2}
N 420 550 540 550 {lab=r2}
N 540 550 540 570 {lab=r2}
N 540 550 600 550 {lab=r2}
C {lab_pin.sym} 600 550 0 1 {name=lr25 lab=r2}
C {nfet.sym} 400 600 0 0 {name=Nr2_ni model=nmos_lvt nfin=1 l=20n}
C {lab_pin.sym} 420 630 0 1 {name=lr26 lab=vss}
C {lab_pin.sym} 420 600 0 1 {name=lr27 lab=vss}
C {nfet.sym} 520 600 0 0 {name=Nr2_ne model=nmos_lvt nfin=1 l=20n}
C {lab_pin.sym} 540 630 0 1 {name=lr28 lab=vss}
C {lab_pin.sym} 540 600 0 1 {name=lr29 lab=vss}
C {lab_pin.sym} 500 600 0 0 {name=lr30 lab=en_b}
N 380 500 380 550 {lab=dqs_b}
N 380 550 380 600 {lab=dqs_b}
N 340 550 380 550 {lab=dqs_b}
C {lab_pin.sym} 340 550 0 0 {name=lr31 lab=dqs_b}
T {same as the ref side} 400 660 0 0 0.2 0.2 {}
T {delay of the capture clock, so the mutex has resolved before the flop closes} 840 280 0 0 0.25 0.25 {}
C {pfet.sym} 900 400 0 0 {name=Ndl1_p model=pmos_lvt nfin=1 l=20n}
C {lab_pin.sym} 920 370 0 1 {name=ldl1 lab=vdd}
C {lab_pin.sym} 920 400 0 1 {name=ldl2 lab=vdd}
C {nfet.sym} 900 500 0 0 {name=Ndl1_n model=nmos_lvt nfin=1 l=20n}
C {lab_pin.sym} 920 530 0 1 {name=ldl3 lab=vss}
C {lab_pin.sym} 920 500 0 1 {name=ldl4 lab=vss}
N 920 430 920 450 {lab=both_1}
N 920 450 920 470 {lab=both_1}
N 920 450 1140 450 {lab=both_1}
N 880 400 880 450 {lab=both}
N 880 450 880 500 {lab=both}
N 840 450 880 450 {lab=both}
C {lab_pin.sym} 840 450 0 0 {name=ldl5 lab=both}
C {pfet.sym} 1180 400 0 0 {name=Ndl2_p model=pmos_lvt nfin=1 l=20n}
C {lab_pin.sym} 1200 370 0 1 {name=ldl6 lab=vdd}
C {lab_pin.sym} 1200 400 0 1 {name=ldl7 lab=vdd}
C {nfet.sym} 1180 500 0 0 {name=Ndl2_n model=nmos_lvt nfin=1 l=20n}
C {lab_pin.sym} 1200 530 0 1 {name=ldl8 lab=vss}
C {lab_pin.sym} 1200 500 0 1 {name=ldl9 lab=vss}
N 1200 430 1200 450 {lab=both_2}
N 1200 450 1200 470 {lab=both_2}
N 1200 450 1440 450 {lab=both_2}
C {pfet.sym} 1480 400 0 0 {name=Ndl3_p model=pmos_lvt nfin=1 l=20n}
C {lab_pin.sym} 1500 370 0 1 {name=ldl11 lab=vdd}
C {lab_pin.sym} 1500 400 0 1 {name=ldl12 lab=vdd}
C {nfet.sym} 1480 500 0 0 {name=Ndl3_n model=nmos_lvt nfin=1 l=20n}
C {lab_pin.sym} 1500 530 0 1 {name=ldl13 lab=vss}
C {lab_pin.sym} 1500 500 0 1 {name=ldl14 lab=vss}
N 1500 430 1500 450 {lab=both_3}
N 1500 450 1500 470 {lab=both_3}
N 1500 450 1740 450 {lab=both_3}
N 1460 400 1460 450 {lab=both_2}
N 1460 450 1460 500 {lab=both_2}
N 1440 450 1460 450 {lab=both_2}
C {pfet.sym} 1780 400 0 0 {name=Ndl4_p model=pmos_lvt nfin=1 l=20n}
C {lab_pin.sym} 1800 370 0 1 {name=ldl15 lab=vdd}
C {lab_pin.sym} 1800 400 0 1 {name=ldl16 lab=vdd}
C {nfet.sym} 1780 500 0 0 {name=Ndl4_n model=nmos_lvt nfin=1 l=20n}
C {lab_pin.sym} 1800 530 0 1 {name=ldl17 lab=vss}
C {lab_pin.sym} 1800 500 0 1 {name=ldl18 lab=vss}
N 1800 430 1800 450 {lab=both_d}
N 1800 450 1800 470 {lab=both_d}
N 1800 450 1860 450 {lab=both_d}
C {lab_pin.sym} 1860 450 0 1 {name=ldl10 lab=both_d}
N 1760 400 1760 450 {lab=both_3}
N 1760 450 1760 500 {lab=both_3}
N 1740 450 1760 450 {lab=both_3}
N 1160 400 1160 450 {lab=both_1}
N 1160 450 1160 500 {lab=both_1}
N 1140 450 1160 450 {lab=both_1}
T {one fin each} 840 560 0 0 0.2 0.2 {}
T {mutex, cross-coupled NAND pair, r on the upper N device of each} -60 720 0 0 0.25 0.25 {}
C {pfet.sym} 0 800 0 0 {name=Ng1_pr model=pmos_lvt nfin=1 l=20n}
C {lab_pin.sym} 20 770 0 1 {name=lg11 lab=vdd}
C {lab_pin.sym} 20 800 0 1 {name=lg12 lab=vdd}
C {pfet.sym} 120 800 0 0 {name=Ng1_po model=pmos_lvt nfin=1 l=20n}
C {lab_pin.sym} 140 770 0 1 {name=lg13 lab=vdd}
C {lab_pin.sym} 140 800 0 1 {name=lg14 lab=vdd}
C {lab_pin.sym} 100 800 0 0 {name=lg15 lab=g2}
N 20 830 20 850 {lab=g1}
N 140 830 140 850 {lab=g1}
N 20 850 140 850 {lab=g1}
N 20 850 20 870 {lab=g1}
N 140 850 200 850 {lab=g1}
C {lab_pin.sym} 200 850 0 1 {name=lg16 lab=g1}
C {nfet.sym} 0 900 0 0 {name=Ng1_nr model=nmos_lvt nfin=2 l=20n}
C {lab_pin.sym} 20 900 0 1 {name=lg17 lab=vss}
N 20 930 20 970 {lab=g1_ns}
C {nfet.sym} 0 1000 0 0 {name=Ng1_no model=nmos_lvt nfin=2 l=20n}
C {lab_pin.sym} 20 1030 0 1 {name=lg18 lab=vss}
C {lab_pin.sym} 20 1000 0 1 {name=lg19 lab=vss}
C {lab_pin.sym} -20 1000 0 0 {name=lg20 lab=g2}
N -20 800 -20 850 {lab=r1}
N -20 850 -20 900 {lab=r1}
N -60 850 -20 850 {lab=r1}
C {lab_pin.sym} -60 850 0 0 {name=lg21 lab=r1}
T {N stack two fins, P one fin} 0 1060 0 0 0.2 0.2 {}
C {pfet.sym} 400 800 0 0 {name=Ng2_pr model=pmos_lvt nfin=1 l=20n}
C {lab_pin.sym} 420 770 0 1 {name=lg22 lab=vdd}
C {lab_pin.sym} 420 800 0 1 {name=lg23 lab=vdd}
C {pfet.sym} 520 800 0 0 {name=Ng2_po model=pmos_lvt nfin=1 l=20n}
C {lab_pin.sym} 540 770 0 1 {name=lg24 lab=vdd}
C {lab_pin.sym} 540 800 0 1 {name=lg25 lab=vdd}
C {lab_pin.sym} 500 800 0 0 {name=lg26 lab=g1}
N 420 830 420 850 {lab=g2}
N 540 830 540 850 {lab=g2}
N 420 850 540 850 {lab=g2}
N 420 850 420 870 {lab=g2}
N 540 850 600 850 {lab=g2}
C {lab_pin.sym} 600 850 0 1 {name=lg27 lab=g2}
C {nfet.sym} 400 900 0 0 {name=Ng2_nr model=nmos_lvt nfin=2 l=20n}
C {lab_pin.sym} 420 900 0 1 {name=lg28 lab=vss}
N 420 930 420 970 {lab=g2_ns}
C {nfet.sym} 400 1000 0 0 {name=Ng2_no model=nmos_lvt nfin=2 l=20n}
C {lab_pin.sym} 420 1030 0 1 {name=lg29 lab=vss}
C {lab_pin.sym} 420 1000 0 1 {name=lg30 lab=vss}
C {lab_pin.sym} 380 1000 0 0 {name=lg31 lab=g1}
N 380 800 380 850 {lab=r2}
N 380 850 380 900 {lab=r2}
N 340 850 380 850 {lab=r2}
C {lab_pin.sym} 340 850 0 0 {name=lg32 lab=r2}
T {same as g1} 400 1060 0 0 0.2 0.2 {}
C {pfet.sym} 800 800 0 0 {name=Nboth_pa model=pmos_lvt nfin=1 l=20n}
C {lab_pin.sym} 820 770 0 1 {name=lb1 lab=vdd}
C {lab_pin.sym} 820 800 0 1 {name=lb2 lab=vdd}
C {pfet.sym} 920 800 0 0 {name=Nboth_pb model=pmos_lvt nfin=1 l=20n}
C {lab_pin.sym} 940 770 0 1 {name=lb3 lab=vdd}
C {lab_pin.sym} 940 800 0 1 {name=lb4 lab=vdd}
C {lab_pin.sym} 900 800 0 0 {name=lb5 lab=r2}
N 820 830 820 850 {lab=both}
N 940 830 940 850 {lab=both}
N 820 850 940 850 {lab=both}
N 820 850 820 870 {lab=both}
N 940 850 1000 850 {lab=both}
C {lab_pin.sym} 1000 850 0 1 {name=lb6 lab=both}
C {nfet.sym} 800 900 0 0 {name=Nboth_na model=nmos_lvt nfin=2 l=20n}
C {lab_pin.sym} 820 900 0 1 {name=lb7 lab=vss}
N 820 930 820 970 {lab=both_ns}
C {nfet.sym} 800 1000 0 0 {name=Nboth_nb model=nmos_lvt nfin=2 l=20n}
C {lab_pin.sym} 820 1030 0 1 {name=lb8 lab=vss}
C {lab_pin.sym} 820 1000 0 1 {name=lb9 lab=vss}
C {lab_pin.sym} 780 1000 0 0 {name=lb10 lab=r2}
N 780 800 780 850 {lab=r1}
N 780 850 780 900 {lab=r1}
N 740 850 780 850 {lab=r1}
C {lab_pin.sym} 740 850 0 0 {name=lb11 lab=r1}
T {low once both requests are up: captures the decision} 740 1060 0 0 0.2 0.2 {}
T {mutex outputs and capture clock} -60 1130 0 0 0.25 0.25 {}
C {pfet.sym} 0 1200 0 0 {name=Nw1_p model=pmos_lvt nfin=1 l=20n}
C {lab_pin.sym} 20 1170 0 1 {name=lw1 lab=vdd}
C {lab_pin.sym} 20 1200 0 1 {name=lw2 lab=vdd}
C {nfet.sym} 0 1300 0 0 {name=Nw1_n model=nmos_lvt nfin=1 l=20n}
C {lab_pin.sym} 20 1330 0 1 {name=lw3 lab=vss}
C {lab_pin.sym} 20 1300 0 1 {name=lw4 lab=vss}
N 20 1230 20 1250 {lab=w1}
N 20 1250 20 1270 {lab=w1}
N 20 1250 80 1250 {lab=w1}
C {lab_pin.sym} 80 1250 0 1 {name=lw5 lab=w1}
N -20 1200 -20 1250 {lab=g1}
N -20 1250 -20 1300 {lab=g1}
N -60 1250 -20 1250 {lab=g1}
C {lab_pin.sym} -60 1250 0 0 {name=lw6 lab=g1}
C {pfet.sym} 300 1200 0 0 {name=Nw2_p model=pmos_lvt nfin=1 l=20n}
C {lab_pin.sym} 320 1170 0 1 {name=lw7 lab=vdd}
C {lab_pin.sym} 320 1200 0 1 {name=lw8 lab=vdd}
C {nfet.sym} 300 1300 0 0 {name=Nw2_n model=nmos_lvt nfin=1 l=20n}
C {lab_pin.sym} 320 1330 0 1 {name=lw9 lab=vss}
C {lab_pin.sym} 320 1300 0 1 {name=lw10 lab=vss}
N 320 1230 320 1250 {lab=w2}
N 320 1250 320 1270 {lab=w2}
N 280 1200 280 1250 {lab=g2}
N 280 1250 280 1300 {lab=g2}
N 240 1250 280 1250 {lab=g2}
C {lab_pin.sym} 240 1250 0 0 {name=lw11 lab=g2}
T {equal loads on g1 and g2} 220 1360 0 0 0.2 0.2 {}
C {pfet.sym} 600 1200 0 0 {name=Ncap_p model=pmos_lvt nfin=2 l=20n}
C {lab_pin.sym} 620 1170 0 1 {name=lc1 lab=vdd}
C {lab_pin.sym} 620 1200 0 1 {name=lc2 lab=vdd}
C {nfet.sym} 600 1300 0 0 {name=Ncap_n model=nmos_lvt nfin=2 l=20n}
C {lab_pin.sym} 620 1330 0 1 {name=lc3 lab=vss}
C {lab_pin.sym} 620 1300 0 1 {name=lc4 lab=vss}
N 620 1230 620 1250 {lab=cap}
N 620 1250 620 1270 {lab=cap}
N 620 1250 680 1250 {lab=cap}
C {lab_pin.sym} 680 1250 0 1 {name=lc5 lab=cap}
N 580 1200 580 1250 {lab=both_d}
N 580 1250 580 1300 {lab=both_d}
N 540 1250 580 1250 {lab=both_d}
C {lab_pin.sym} 540 1250 0 0 {name=lc6 lab=both_d}
T {two fins, drives four clock gates} 540 1360 0 0 0.2 0.2 {}
C {pfet.sym} 900 1200 0 0 {name=Ndv_p model=pmos_lvt nfin=1 l=20n}
C {lab_pin.sym} 920 1170 0 1 {name=ld1 lab=vdd}
C {lab_pin.sym} 920 1200 0 1 {name=ld2 lab=vdd}
C {nfet.sym} 900 1300 0 0 {name=Ndv_n model=nmos_lvt nfin=1 l=20n}
C {lab_pin.sym} 920 1330 0 1 {name=ld3 lab=vss}
C {lab_pin.sym} 920 1300 0 1 {name=ld4 lab=vss}
N 920 1230 920 1250 {lab=div_b}
N 920 1250 920 1270 {lab=div_b}
N 920 1250 980 1250 {lab=div_b}
C {lab_pin.sym} 980 1250 0 1 {name=ld5 lab=div_b}
N 880 1200 880 1250 {lab=clk_div}
N 880 1250 880 1300 {lab=clk_div}
N 840 1250 880 1250 {lab=clk_div}
C {lab_pin.sym} 840 1250 0 0 {name=ld6 lab=clk_div}
C {pfet.sym} 1200 1200 0 0 {name=Ndd_p model=pmos_lvt nfin=1 l=20n}
C {lab_pin.sym} 1220 1170 0 1 {name=ld7 lab=vdd}
C {lab_pin.sym} 1220 1200 0 1 {name=ld8 lab=vdd}
C {nfet.sym} 1200 1300 0 0 {name=Ndd_n model=nmos_lvt nfin=1 l=20n}
C {lab_pin.sym} 1220 1330 0 1 {name=ld9 lab=vss}
C {lab_pin.sym} 1220 1300 0 1 {name=ld10 lab=vss}
N 1220 1230 1220 1250 {lab=div_d}
N 1220 1250 1220 1270 {lab=div_d}
N 1220 1250 1280 1250 {lab=div_d}
C {lab_pin.sym} 1280 1250 0 1 {name=ld11 lab=div_d}
N 1180 1200 1180 1250 {lab=div_b}
N 1180 1250 1180 1300 {lab=div_b}
N 1140 1250 1180 1250 {lab=div_b}
C {lab_pin.sym} 1140 1250 0 0 {name=ld12 lab=div_b}
T {clk_div buffer, one fin} 840 1360 0 0 0.2 0.2 {}
C {pfet.sym} 1500 1200 0 0 {name=Nout_p model=pmos_lvt nfin=1 l=20n}
C {lab_pin.sym} 1520 1170 0 1 {name=lo1 lab=vdd}
C {lab_pin.sym} 1520 1200 0 1 {name=lo2 lab=vdd}
C {nfet.sym} 1500 1300 0 0 {name=Nout_n model=nmos_lvt nfin=1 l=20n}
C {lab_pin.sym} 1520 1330 0 1 {name=lo3 lab=vss}
C {lab_pin.sym} 1520 1300 0 1 {name=lo4 lab=vss}
N 1520 1230 1520 1250 {lab=samp_dqs}
N 1520 1250 1520 1270 {lab=samp_dqs}
N 1520 1250 1580 1250 {lab=samp_dqs}
C {lab_pin.sym} 1580 1250 0 1 {name=lo5 lab=samp_dqs}
N 1480 1200 1480 1250 {lab=rq}
N 1480 1250 1480 1300 {lab=rq}
N 1440 1250 1480 1250 {lab=rq}
C {lab_pin.sym} 1440 1250 0 0 {name=lo6 lab=rq}
T {samp_dqs high when the strobe wins} 1440 1360 0 0 0.2 0.2 {}
T {decision flop on cap, minimum size} -60 1480 0 0 0.25 0.25 {}
C {nfet.sym} 0 1650 0 0 {name=Nct_n model=nmos_lvt nfin=1 l=20n}
C {lab_pin.sym} 20 1650 0 1 {name=lf1 lab=vss}
C {lab_pin.sym} -20 1650 0 0 {name=lf2 lab=both_d}
C {pfet.sym} 120 1650 0 0 {name=Nct_p model=pmos_lvt nfin=1 l=20n}
C {lab_pin.sym} 140 1650 0 1 {name=lf3 lab=vdd}
C {lab_pin.sym} 100 1650 0 0 {name=lf4 lab=cap}
N 20 1620 20 1600 {lab=w1}
N 20 1600 140 1600 {lab=w1}
N 140 1600 140 1620 {lab=w1}
C {lab_pin.sym} 20 1600 0 0 {name=lf5 lab=w1}
N 20 1680 20 1700 {lab=cm}
N 20 1700 140 1700 {lab=cm}
N 140 1700 140 1680 {lab=cm}
C {lab_pin.sym} 140 1700 0 1 {name=lf6 lab=cm}
C {pfet.sym} 300 1600 0 0 {name=Nci_p model=pmos_lvt nfin=1 l=20n}
C {lab_pin.sym} 320 1570 0 1 {name=lf7 lab=vdd}
C {lab_pin.sym} 320 1600 0 1 {name=lf8 lab=vdd}
C {nfet.sym} 300 1700 0 0 {name=Nci_n model=nmos_lvt nfin=1 l=20n}
C {lab_pin.sym} 320 1730 0 1 {name=lf9 lab=vss}
C {lab_pin.sym} 320 1700 0 1 {name=lf10 lab=vss}
N 320 1630 320 1650 {lab=cmb}
N 320 1650 320 1670 {lab=cmb}
N 320 1650 380 1650 {lab=cmb}
C {lab_pin.sym} 380 1650 0 1 {name=lf11 lab=cmb}
N 280 1600 280 1650 {lab=cm}
N 280 1650 280 1700 {lab=cm}
N 240 1650 280 1650 {lab=cm}
C {lab_pin.sym} 240 1650 0 0 {name=lf12 lab=cm}
C {pfet.sym} 600 1600 0 0 {name=Ncf_pa model=pmos_lvt nfin=1 l=20n}
C {lab_pin.sym} 620 1570 0 1 {name=lf13 lab=vdd}
C {lab_pin.sym} 620 1600 0 1 {name=lf14 lab=vdd}
C {lab_pin.sym} 580 1600 0 0 {name=lf15 lab=cmb}
N 620 1630 620 1670 {lab=cf_ps}
C {pfet.sym} 600 1700 0 0 {name=Ncf_pe model=pmos_lvt nfin=1 l=20n}
C {lab_pin.sym} 620 1700 0 1 {name=lf16 lab=vdd}
C {lab_pin.sym} 580 1700 0 0 {name=lf17 lab=both_d}
N 620 1730 620 1750 {lab=cm}
N 620 1750 620 1770 {lab=cm}
N 620 1750 680 1750 {lab=cm}
C {lab_pin.sym} 680 1750 0 1 {name=lf18 lab=cm}
C {nfet.sym} 600 1800 0 0 {name=Ncf_ne model=nmos_lvt nfin=1 l=20n}
C {lab_pin.sym} 620 1800 0 1 {name=lf19 lab=vss}
C {lab_pin.sym} 580 1800 0 0 {name=lf20 lab=cap}
N 620 1830 620 1870 {lab=cf_ns}
C {nfet.sym} 600 1900 0 0 {name=Ncf_na model=nmos_lvt nfin=1 l=20n}
C {lab_pin.sym} 620 1930 0 1 {name=lf21 lab=vss}
C {lab_pin.sym} 620 1900 0 1 {name=lf22 lab=vss}
C {lab_pin.sym} 580 1900 0 0 {name=lf23 lab=cmb}
C {nfet.sym} 900 1650 0 0 {name=Ncs_n model=nmos_lvt nfin=1 l=20n}
C {lab_pin.sym} 920 1650 0 1 {name=lf24 lab=vss}
C {lab_pin.sym} 880 1650 0 0 {name=lf25 lab=cap}
C {pfet.sym} 1020 1650 0 0 {name=Ncs_p model=pmos_lvt nfin=1 l=20n}
C {lab_pin.sym} 1040 1650 0 1 {name=lf26 lab=vdd}
C {lab_pin.sym} 1000 1650 0 0 {name=lf27 lab=both_d}
N 920 1620 920 1600 {lab=cmb}
N 920 1600 1040 1600 {lab=cmb}
N 1040 1600 1040 1620 {lab=cmb}
C {lab_pin.sym} 920 1600 0 0 {name=lf28 lab=cmb}
N 920 1680 920 1700 {lab=cs}
N 920 1700 1040 1700 {lab=cs}
N 1040 1700 1040 1680 {lab=cs}
C {lab_pin.sym} 1040 1700 0 1 {name=lf29 lab=cs}
C {pfet.sym} 1200 1600 0 0 {name=Ncsi_p model=pmos_lvt nfin=1 l=20n}
C {lab_pin.sym} 1220 1570 0 1 {name=lf30 lab=vdd}
C {lab_pin.sym} 1220 1600 0 1 {name=lf31 lab=vdd}
C {nfet.sym} 1200 1700 0 0 {name=Ncsi_n model=nmos_lvt nfin=1 l=20n}
C {lab_pin.sym} 1220 1730 0 1 {name=lf32 lab=vss}
C {lab_pin.sym} 1220 1700 0 1 {name=lf33 lab=vss}
N 1220 1630 1220 1650 {lab=cq}
N 1220 1650 1220 1670 {lab=cq}
N 1220 1650 1280 1650 {lab=cq}
C {lab_pin.sym} 1280 1650 0 1 {name=lf34 lab=cq}
N 1180 1600 1180 1650 {lab=cs}
N 1180 1650 1180 1700 {lab=cs}
N 1140 1650 1180 1650 {lab=cs}
C {lab_pin.sym} 1140 1650 0 0 {name=lf35 lab=cs}
C {pfet.sym} 1500 1600 0 0 {name=Ncsf_pa model=pmos_lvt nfin=1 l=20n}
C {lab_pin.sym} 1520 1570 0 1 {name=lf36 lab=vdd}
C {lab_pin.sym} 1520 1600 0 1 {name=lf37 lab=vdd}
C {lab_pin.sym} 1480 1600 0 0 {name=lf38 lab=cq}
N 1520 1630 1520 1670 {lab=csf_ps}
C {pfet.sym} 1500 1700 0 0 {name=Ncsf_pe model=pmos_lvt nfin=1 l=20n}
C {lab_pin.sym} 1520 1700 0 1 {name=lf39 lab=vdd}
C {lab_pin.sym} 1480 1700 0 0 {name=lf40 lab=cap}
N 1520 1730 1520 1750 {lab=cs}
N 1520 1750 1520 1770 {lab=cs}
N 1520 1750 1580 1750 {lab=cs}
C {lab_pin.sym} 1580 1750 0 1 {name=lf41 lab=cs}
C {nfet.sym} 1500 1800 0 0 {name=Ncsf_ne model=nmos_lvt nfin=1 l=20n}
C {lab_pin.sym} 1520 1800 0 1 {name=lf42 lab=vss}
C {lab_pin.sym} 1480 1800 0 0 {name=lf43 lab=both_d}
N 1520 1830 1520 1870 {lab=csf_ns}
C {nfet.sym} 1500 1900 0 0 {name=Ncsf_na model=nmos_lvt nfin=1 l=20n}
C {lab_pin.sym} 1520 1930 0 1 {name=lf44 lab=vss}
C {lab_pin.sym} 1520 1900 0 1 {name=lf45 lab=vss}
C {lab_pin.sym} 1480 1900 0 0 {name=lf46 lab=cq}
T {retiming flop on clk_div, minimum size} -60 2030 0 0 0.25 0.25 {}
C {nfet.sym} 0 2200 0 0 {name=Nrt_n model=nmos_lvt nfin=1 l=20n}
C {lab_pin.sym} 20 2200 0 1 {name=lt1 lab=vss}
C {lab_pin.sym} -20 2200 0 0 {name=lt2 lab=div_b}
C {pfet.sym} 120 2200 0 0 {name=Nrt_p model=pmos_lvt nfin=1 l=20n}
C {lab_pin.sym} 140 2200 0 1 {name=lt3 lab=vdd}
C {lab_pin.sym} 100 2200 0 0 {name=lt4 lab=div_d}
N 20 2170 20 2150 {lab=cq}
N 20 2150 140 2150 {lab=cq}
N 140 2150 140 2170 {lab=cq}
C {lab_pin.sym} 20 2150 0 0 {name=lt5 lab=cq}
N 20 2230 20 2250 {lab=rm}
N 20 2250 140 2250 {lab=rm}
N 140 2250 140 2230 {lab=rm}
C {lab_pin.sym} 140 2250 0 1 {name=lt6 lab=rm}
C {pfet.sym} 300 2150 0 0 {name=Nrm_p model=pmos_lvt nfin=1 l=20n}
C {lab_pin.sym} 320 2120 0 1 {name=lt7 lab=vdd}
C {lab_pin.sym} 320 2150 0 1 {name=lt8 lab=vdd}
C {nfet.sym} 300 2250 0 0 {name=Nrm_n model=nmos_lvt nfin=1 l=20n}
C {lab_pin.sym} 320 2280 0 1 {name=lt9 lab=vss}
C {lab_pin.sym} 320 2250 0 1 {name=lt10 lab=vss}
N 320 2180 320 2200 {lab=rmb}
N 320 2200 320 2220 {lab=rmb}
N 320 2200 380 2200 {lab=rmb}
C {lab_pin.sym} 380 2200 0 1 {name=lt11 lab=rmb}
N 280 2150 280 2200 {lab=rm}
N 280 2200 280 2250 {lab=rm}
N 240 2200 280 2200 {lab=rm}
C {lab_pin.sym} 240 2200 0 0 {name=lt12 lab=rm}
C {pfet.sym} 600 2150 0 0 {name=Nrf_pa model=pmos_lvt nfin=1 l=20n}
C {lab_pin.sym} 620 2120 0 1 {name=lt13 lab=vdd}
C {lab_pin.sym} 620 2150 0 1 {name=lt14 lab=vdd}
C {lab_pin.sym} 580 2150 0 0 {name=lt15 lab=rmb}
N 620 2180 620 2220 {lab=rf_ps}
C {pfet.sym} 600 2250 0 0 {name=Nrf_pe model=pmos_lvt nfin=1 l=20n}
C {lab_pin.sym} 620 2250 0 1 {name=lt16 lab=vdd}
C {lab_pin.sym} 580 2250 0 0 {name=lt17 lab=div_b}
N 620 2280 620 2300 {lab=rm}
N 620 2300 620 2320 {lab=rm}
N 620 2300 680 2300 {lab=rm}
C {lab_pin.sym} 680 2300 0 1 {name=lt18 lab=rm}
C {nfet.sym} 600 2350 0 0 {name=Nrf_ne model=nmos_lvt nfin=1 l=20n}
C {lab_pin.sym} 620 2350 0 1 {name=lt19 lab=vss}
C {lab_pin.sym} 580 2350 0 0 {name=lt20 lab=div_d}
N 620 2380 620 2420 {lab=rf_ns}
C {nfet.sym} 600 2450 0 0 {name=Nrf_na model=nmos_lvt nfin=1 l=20n}
C {lab_pin.sym} 620 2480 0 1 {name=lt21 lab=vss}
C {lab_pin.sym} 620 2450 0 1 {name=lt22 lab=vss}
C {lab_pin.sym} 580 2450 0 0 {name=lt23 lab=rmb}
C {nfet.sym} 900 2200 0 0 {name=Nrs_n model=nmos_lvt nfin=1 l=20n}
C {lab_pin.sym} 920 2200 0 1 {name=lt24 lab=vss}
C {lab_pin.sym} 880 2200 0 0 {name=lt25 lab=div_d}
C {pfet.sym} 1020 2200 0 0 {name=Nrs_p model=pmos_lvt nfin=1 l=20n}
C {lab_pin.sym} 1040 2200 0 1 {name=lt26 lab=vdd}
C {lab_pin.sym} 1000 2200 0 0 {name=lt27 lab=div_b}
N 920 2170 920 2150 {lab=rmb}
N 920 2150 1040 2150 {lab=rmb}
N 1040 2150 1040 2170 {lab=rmb}
C {lab_pin.sym} 920 2150 0 0 {name=lt28 lab=rmb}
N 920 2230 920 2250 {lab=rs}
N 920 2250 1040 2250 {lab=rs}
N 1040 2250 1040 2230 {lab=rs}
C {lab_pin.sym} 1040 2250 0 1 {name=lt29 lab=rs}
C {pfet.sym} 1200 2150 0 0 {name=Nrsi_p model=pmos_lvt nfin=1 l=20n}
C {lab_pin.sym} 1220 2120 0 1 {name=lt30 lab=vdd}
C {lab_pin.sym} 1220 2150 0 1 {name=lt31 lab=vdd}
C {nfet.sym} 1200 2250 0 0 {name=Nrsi_n model=nmos_lvt nfin=1 l=20n}
C {lab_pin.sym} 1220 2280 0 1 {name=lt32 lab=vss}
C {lab_pin.sym} 1220 2250 0 1 {name=lt33 lab=vss}
N 1220 2180 1220 2200 {lab=rq}
N 1220 2200 1220 2220 {lab=rq}
N 1220 2200 1280 2200 {lab=rq}
C {lab_pin.sym} 1280 2200 0 1 {name=lt34 lab=rq}
N 1180 2150 1180 2200 {lab=rs}
N 1180 2200 1180 2250 {lab=rs}
N 1140 2200 1180 2200 {lab=rs}
C {lab_pin.sym} 1140 2200 0 0 {name=lt35 lab=rs}
C {pfet.sym} 1500 2150 0 0 {name=Nrsf_pa model=pmos_lvt nfin=1 l=20n}
C {lab_pin.sym} 1520 2120 0 1 {name=lt36 lab=vdd}
C {lab_pin.sym} 1520 2150 0 1 {name=lt37 lab=vdd}
C {lab_pin.sym} 1480 2150 0 0 {name=lt38 lab=rq}
N 1520 2180 1520 2220 {lab=rsf_ps}
C {pfet.sym} 1500 2250 0 0 {name=Nrsf_pe model=pmos_lvt nfin=1 l=20n}
C {lab_pin.sym} 1520 2250 0 1 {name=lt39 lab=vdd}
C {lab_pin.sym} 1480 2250 0 0 {name=lt40 lab=div_d}
N 1520 2280 1520 2300 {lab=rs}
N 1520 2300 1520 2320 {lab=rs}
N 1520 2300 1580 2300 {lab=rs}
C {lab_pin.sym} 1580 2300 0 1 {name=lt41 lab=rs}
C {nfet.sym} 1500 2350 0 0 {name=Nrsf_ne model=nmos_lvt nfin=1 l=20n}
C {lab_pin.sym} 1520 2350 0 1 {name=lt42 lab=vss}
C {lab_pin.sym} 1480 2350 0 0 {name=lt43 lab=div_b}
N 1520 2380 1520 2420 {lab=rsf_ns}
C {nfet.sym} 1500 2450 0 0 {name=Nrsf_na model=nmos_lvt nfin=1 l=20n}
C {lab_pin.sym} 1520 2480 0 1 {name=lt44 lab=vss}
C {lab_pin.sym} 1520 2450 0 1 {name=lt45 lab=vss}
C {lab_pin.sym} 1480 2450 0 0 {name=lt46 lab=rq}
T {wire loads, equal on the two sides} -60 2560 0 0 0.25 0.25 {}
C {wire.sym} 0 2640 0 0 {name=Cw_ref_b value=0.15f}
C {lab_pin.sym} 0 2640 0 0 {name=lw20 lab=ref_b}
C {wire.sym} 200 2640 0 0 {name=Cw_dqs_b value=0.15f}
C {lab_pin.sym} 200 2640 0 0 {name=lw21 lab=dqs_b}
C {wire.sym} 400 2640 0 0 {name=Cw_fb_b value=0.15f}
C {lab_pin.sym} 400 2640 0 0 {name=lw22 lab=fb_b}
C {wire.sym} 600 2640 0 0 {name=Cw_r1 value=0.15f}
C {lab_pin.sym} 600 2640 0 0 {name=lw23 lab=r1}
C {wire.sym} 800 2640 0 0 {name=Cw_r2 value=0.15f}
C {lab_pin.sym} 800 2640 0 0 {name=lw24 lab=r2}
C {wire.sym} 1000 2640 0 0 {name=Cw_g1 value=0.15f}
C {lab_pin.sym} 1000 2640 0 0 {name=lw25 lab=g1}
C {wire.sym} 1200 2640 0 0 {name=Cw_g2 value=0.15f}
C {lab_pin.sym} 1200 2640 0 0 {name=lw26 lab=g2}
C {wire.sym} 1400 2640 0 0 {name=Cw_both value=0.15f}
C {lab_pin.sym} 1400 2640 0 0 {name=lw27 lab=both}
C {wire.sym} 1600 2640 0 0 {name=Cw_cap value=0.15f}
C {lab_pin.sym} 1600 2640 0 0 {name=lw28 lab=cap}
C {ipin.sym} -400 40 0 0 {name=p1 lab=ref sim_pinnumber=1}
C {ipin.sym} -400 80 0 0 {name=p2 lab=dqs sim_pinnumber=2}
C {ipin.sym} -400 120 0 0 {name=p3 lab=fb sim_pinnumber=3}
C {ipin.sym} -400 160 0 0 {name=p4 lab=cal_en sim_pinnumber=4}
C {ipin.sym} -400 200 0 0 {name=p5 lab=clk_div sim_pinnumber=5}
C {opin.sym} -400 240 0 0 {name=p6 lab=samp_dqs sim_pinnumber=6}
C {iopin.sym} -400 280 0 0 {name=p7 lab=vdd sim_pinnumber=7}
C {iopin.sym} -400 320 0 0 {name=p8 lab=vss sim_pinnumber=8}
