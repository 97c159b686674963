v {xschem version=3.4.6 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {devices/ipin.sym} -200 0 0 0 {name=p1 lab=clk}
C {devices/ipin.sym} -200 40 0 0 {name=p2 lab=d}
C {devices/opin.sym} -200 80 0 0 {name=p3 lab=q0}
C {devices/opin.sym} -200 120 0 0 {name=p4 lab=q1}
C {devices/opin.sym} -200 160 0 0 {name=p5 lab=q2}
C {devices/opin.sym} -200 200 0 0 {name=p6 lab=q3}
C {devices/opin.sym} -200 240 0 0 {name=p7 lab=q4}
C {devices/iopin.sym} -200 280 0 0 {name=p8 lab=vdd}
C {devices/iopin.sym} -200 320 0 0 {name=p9 lab=vss}
C {devices/pmos4.sym} 0 0 0 0 {name=MPC1 model=pmos_lvt w=1 l=20n extra="nfin=2 asej=1.84e-15 adej=1.84e-15 psej=1.36e-07 pdej=1.36e-07" m=1}
T {2 fins: light load on the sampler's clock} 40 40 0 0 0.2 0.2 {}
C {devices/lab_pin.sym} 20 -30 0 0 {name=l1 lab=vdd}
C {devices/lab_pin.sym} -20 0 0 0 {name=l2 lab=clk}
C {devices/lab_pin.sym} 20 30 0 0 {name=l3 lab=ckb}
C {devices/lab_pin.sym} 20 0 0 0 {name=l4 lab=vdd}
C {devices/nmos4.sym} 260 0 0 0 {name=MNC1 model=nmos_lvt w=1 l=20n extra="nfin=2 asej=1.84e-15 adej=1.84e-15 psej=1.36e-07 pdej=1.36e-07" m=1}
T {2 fins: light load on the sampler's clock} 300 40 0 0 0.2 0.2 {}
C {devices/lab_pin.sym} 280 -30 0 0 {name=l5 lab=ckb}
C {devices/lab_pin.sym} 240 0 0 0 {name=l6 lab=clk}
C {devices/lab_pin.sym} 280 30 0 0 {name=l7 lab=vss}
C {devices/lab_pin.sym} 280 0 0 0 {name=l8 lab=vss}
C {devices/pmos4.sym} 520 0 0 0 {name=MPC2 model=pmos_lvt w=1 l=20n extra="nfin=4 asej=3.68e-15 adej=3.68e-15 psej=2.72e-07 pdej=2.72e-07" m=1}
T {4 fins drive 35 clocked fins of five flops} 560 40 0 0 0.2 0.2 {}
C {devices/lab_pin.sym} 540 -30 0 0 {name=l9 lab=vdd}
C {devices/lab_pin.sym} 500 0 0 0 {name=l10 lab=ckb}
C {devices/lab_pin.sym} 540 30 0 0 {name=l11 lab=ck}
C {devices/lab_pin.sym} 540 0 0 0 {name=l12 lab=vdd}
C {devices/nmos4.sym} 780 0 0 0 {name=MNC2 model=nmos_lvt w=1 l=20n extra="nfin=4 asej=3.68e-15 adej=3.68e-15 psej=2.72e-07 pdej=2.72e-07" m=1}
T {4 fins drive 35 clocked fins of five flops} 820 40 0 0 0.2 0.2 {}
C {devices/lab_pin.sym} 800 -30 0 0 {name=l13 lab=ck}
C {devices/lab_pin.sym} 760 0 0 0 {name=l14 lab=ckb}
C {devices/lab_pin.sym} 800 30 0 0 {name=l15 lab=vss}
C {devices/lab_pin.sym} 800 0 0 0 {name=l16 lab=vss}
C {devices/pmos4.sym} 1040 0 0 0 {name=MPF01 model=pmos_lvt w=1 l=20n extra="nfin=2 asej=1.84e-15 adej=1.84e-15 psej=1.36e-07 pdej=1.36e-07" m=1}
T {2 fins: series pair takes d within the low half clock at ss} 1080 40 0 0 0.2 0.2 {}
C {devices/lab_pin.sym} 1060 -30 0 0 {name=l17 lab=vdd}
C {devices/lab_pin.sym} 1020 0 0 0 {name=l18 lab=d}
C {devices/lab_pin.sym} 1060 30 0 0 {name=l19 lab=F0_a}
C {devices/lab_pin.sym} 1060 0 0 0 {name=l20 lab=vdd}
C {devices/pmos4.sym} 1300 0 0 0 {name=MPF02 model=pmos_lvt w=1 l=20n extra="nfin=2 asej=1.84e-15 adej=1.84e-15 psej=1.36e-07 pdej=1.36e-07" m=1}
T {2 fins, clocked partner of the series pair} 1340 40 0 0 0.2 0.2 {}
C {devices/lab_pin.sym} 1320 -30 0 0 {name=l21 lab=F0_a}
C {devices/lab_pin.sym} 1280 0 0 0 {name=l22 lab=ck}
C {devices/lab_pin.sym} 1320 30 0 0 {name=l23 lab=F0_x}
C {devices/lab_pin.sym} 1320 0 0 0 {name=l24 lab=vdd}
C {devices/nmos4.sym} 1560 0 0 0 {name=MNF01 model=nmos_lvt w=1 l=20n extra="nfin=1 asej=9.2e-16 adej=9.2e-16 psej=6.8e-08 pdej=6.8e-08" m=1}
T {1 fin matches the series PMOS pair} 1600 40 0 0 0.2 0.2 {}
C {devices/lab_pin.sym} 1580 -30 0 0 {name=l25 lab=F0_x}
C {devices/lab_pin.sym} 1540 0 0 0 {name=l26 lab=d}
C {devices/lab_pin.sym} 1580 30 0 0 {name=l27 lab=vss}
C {devices/lab_pin.sym} 1580 0 0 0 {name=l28 lab=vss}
C {devices/pmos4.sym} 1820 0 0 0 {name=MPF03 model=pmos_lvt w=1 l=20n extra="nfin=1 asej=9.2e-16 adej=9.2e-16 psej=6.8e-08 pdej=6.8e-08" m=1}
T {1 fin precharges a small node over half a clock} 1860 40 0 0 0.2 0.2 {}
C {devices/lab_pin.sym} 1840 -30 0 0 {name=l29 lab=vdd}
C {devices/lab_pin.sym} 1800 0 0 0 {name=l30 lab=ck}
C {devices/lab_pin.sym} 1840 30 0 0 {name=l31 lab=F0_y}
C {devices/lab_pin.sym} 1840 0 0 0 {name=l32 lab=vdd}
C {devices/nmos4.sym} 0 200 0 0 {name=MNF02 model=nmos_lvt w=1 l=20n extra="nfin=2 asej=1.84e-15 adej=1.84e-15 psej=1.36e-07 pdej=1.36e-07" m=1}
T {2 fins: series pair sets clock-to-q} 40 240 0 0 0.2 0.2 {}
C {devices/lab_pin.sym} 20 170 0 0 {name=l33 lab=F0_y}
C {devices/lab_pin.sym} -20 200 0 0 {name=l34 lab=F0_x}
C {devices/lab_pin.sym} 20 230 0 0 {name=l35 lab=F0_b}
C {devices/lab_pin.sym} 20 200 0 0 {name=l36 lab=vss}
C {devices/nmos4.sym} 260 200 0 0 {name=MNF03 model=nmos_lvt w=1 l=20n extra="nfin=2 asej=1.84e-15 adej=1.84e-15 psej=1.36e-07 pdej=1.36e-07" m=1}
T {2 fins, clocked foot of the evaluate pair} 300 240 0 0 0.2 0.2 {}
C {devices/lab_pin.sym} 280 170 0 0 {name=l37 lab=F0_b}
C {devices/lab_pin.sym} 240 200 0 0 {name=l38 lab=ck}
C {devices/lab_pin.sym} 280 230 0 0 {name=l39 lab=vss}
C {devices/lab_pin.sym} 280 200 0 0 {name=l40 lab=vss}
C {devices/pmos4.sym} 520 200 0 0 {name=MPF04 model=pmos_lvt w=1 l=20n extra="nfin=1 asej=9.2e-16 adej=9.2e-16 psej=6.8e-08 pdej=6.8e-08" m=1}
T {1 fin: qb rises as y discharges, only the output inverter loads it} 560 240 0 0 0.2 0.2 {}
C {devices/lab_pin.sym} 540 170 0 0 {name=l41 lab=vdd}
C {devices/lab_pin.sym} 500 200 0 0 {name=l42 lab=F0_y}
C {devices/lab_pin.sym} 540 230 0 0 {name=l43 lab=F0_qb}
C {devices/lab_pin.sym} 540 200 0 0 {name=l44 lab=vdd}
C {devices/nmos4.sym} 780 200 0 0 {name=MNF04 model=nmos_lvt w=1 l=20n extra="nfin=2 asej=1.84e-15 adej=1.84e-15 psej=1.36e-07 pdej=1.36e-07" m=1}
T {2 fins: qb falls fast on the rising edge} 820 240 0 0 0.2 0.2 {}
C {devices/lab_pin.sym} 800 170 0 0 {name=l45 lab=F0_qb}
C {devices/lab_pin.sym} 760 200 0 0 {name=l46 lab=ck}
C {devices/lab_pin.sym} 800 230 0 0 {name=l47 lab=F0_c}
C {devices/lab_pin.sym} 800 200 0 0 {name=l48 lab=vss}
C {devices/nmos4.sym} 1040 200 0 0 {name=MNF05 model=nmos_lvt w=1 l=20n extra="nfin=2 asej=1.84e-15 adej=1.84e-15 psej=1.36e-07 pdej=1.36e-07" m=1}
T {2 fins, partner of the clocked pull-down} 1080 240 0 0 0.2 0.2 {}
C {devices/lab_pin.sym} 1060 170 0 0 {name=l49 lab=F0_c}
C {devices/lab_pin.sym} 1020 200 0 0 {name=l50 lab=F0_y}
C {devices/lab_pin.sym} 1060 230 0 0 {name=l51 lab=vss}
C {devices/lab_pin.sym} 1060 200 0 0 {name=l52 lab=vss}
C {devices/pmos4.sym} 1300 200 0 0 {name=MPF0o model=pmos_lvt w=1 l=20n extra="nfin=2 asej=1.84e-15 adej=1.84e-15 psej=1.36e-07 pdej=1.36e-07" m=1}
T {2 fins drive the next flop, a word-register input and the wire, because with 1 fin the word register missed bits at doubled wire loads} 1340 240 0 0 0.2 0.2 {}
C {devices/lab_pin.sym} 1320 170 0 0 {name=l53 lab=vdd}
C {devices/lab_pin.sym} 1280 200 0 0 {name=l54 lab=F0_qb}
C {devices/lab_pin.sym} 1320 230 0 0 {name=l55 lab=q0}
C {devices/lab_pin.sym} 1320 200 0 0 {name=l56 lab=vdd}
C {devices/nmos4.sym} 1560 200 0 0 {name=MNF0o model=nmos_lvt w=1 l=20n extra="nfin=2 asej=1.84e-15 adej=1.84e-15 psej=1.36e-07 pdej=1.36e-07" m=1}
T {2 fins drive the next flop, a word-register input and the wire, because with 1 fin the word register missed bits at doubled wire loads} 1600 240 0 0 0.2 0.2 {}
C {devices/lab_pin.sym} 1580 170 0 0 {name=l57 lab=q0}
C {devices/lab_pin.sym} 1540 200 0 0 {name=l58 lab=F0_qb}
C {devices/lab_pin.sym} 1580 230 0 0 {name=l59 lab=vss}
C {devices/lab_pin.sym} 1580 200 0 0 {name=l60 lab=vss}
C {devices/pmos4.sym} 1820 200 0 0 {name=MPF11 model=pmos_lvt w=1 l=20n extra="nfin=2 asej=1.84e-15 adej=1.84e-15 psej=1.36e-07 pdej=1.36e-07" m=1}
T {2 fins: series pair takes d within the low half clock at ss} 1860 240 0 0 0.2 0.2 {}
C {devices/lab_pin.sym} 1840 170 0 0 {name=l61 lab=vdd}
C {devices/lab_pin.sym} 1800 200 0 0 {name=l62 lab=q0}
C {devices/lab_pin.sym} 1840 230 0 0 {name=l63 lab=F1_a}
C {devices/lab_pin.sym} 1840 200 0 0 {name=l64 lab=vdd}
C {devices/pmos4.sym} 0 400 0 0 {name=MPF12 model=pmos_lvt w=1 l=20n extra="nfin=2 asej=1.84e-15 adej=1.84e-15 psej=1.36e-07 pdej=1.36e-07" m=1}
T {2 fins, clocked partner of the series pair} 40 440 0 0 0.2 0.2 {}
C {devices/lab_pin.sym} 20 370 0 0 {name=l65 lab=F1_a}
C {devices/lab_pin.sym} -20 400 0 0 {name=l66 lab=ck}
C {devices/lab_pin.sym} 20 430 0 0 {name=l67 lab=F1_x}
C {devices/lab_pin.sym} 20 400 0 0 {name=l68 lab=vdd}
C {devices/nmos4.sym} 260 400 0 0 {name=MNF11 model=nmos_lvt w=1 l=20n extra="nfin=1 asej=9.2e-16 adej=9.2e-16 psej=6.8e-08 pdej=6.8e-08" m=1}
T {1 fin matches the series PMOS pair} 300 440 0 0 0.2 0.2 {}
C {devices/lab_pin.sym} 280 370 0 0 {name=l69 lab=F1_x}
C {devices/lab_pin.sym} 240 400 0 0 {name=l70 lab=q0}
C {devices/lab_pin.sym} 280 430 0 0 {name=l71 lab=vss}
C {devices/lab_pin.sym} 280 400 0 0 {name=l72 lab=vss}
C {devices/pmos4.sym} 520 400 0 0 {name=MPF13 model=pmos_lvt w=1 l=20n extra="nfin=1 asej=9.2e-16 adej=9.2e-16 psej=6.8e-08 pdej=6.8e-08" m=1}
T {1 fin precharges a small node over half a clock} 560 440 0 0 0.2 0.2 {}
C {devices/lab_pin.sym} 540 370 0 0 {name=l73 lab=vdd}
C {devices/lab_pin.sym} 500 400 0 0 {name=l74 lab=ck}
C {devices/lab_pin.sym} 540 430 0 0 {name=l75 lab=F1_y}
C {devices/lab_pin.sym} 540 400 0 0 {name=l76 lab=vdd}
C {devices/nmos4.sym} 780 400 0 0 {name=MNF12 model=nmos_lvt w=1 l=20n extra="nfin=2 asej=1.84e-15 adej=1.84e-15 psej=1.36e-07 pdej=1.36e-07" m=1}
T {2 fins: series pair sets clock-to-q} 820 440 0 0 0.2 0.2 {}
C {devices/lab_pin.sym} 800 370 0 0 {name=l77 lab=F1_y}
C {devices/lab_pin.sym} 760 400 0 0 {name=l78 lab=F1_x}
C {devices/lab_pin.sym} 800 430 0 0 {name=l79 lab=F1_b}
C {devices/lab_pin.sym} 800 400 0 0 {name=l80 lab=vss}
C {devices/nmos4.sym} 1040 400 0 0 {name=MNF13 model=nmos_lvt w=1 l=20n extra="nfin=2 asej=1.84e-15 adej=1.84e-15 psej=1.36e-07 pdej=1.36e-07" m=1}
T {2 fins, clocked foot of the evaluate pair} 1080 440 0 0 0.2 0.2 {}
C {devices/lab_pin.sym} 1060 370 0 0 {name=l81 lab=F1_b}
C {devices/lab_pin.sym} 1020 400 0 0 {name=l82 lab=ck}
C {devices/lab_pin.sym} 1060 430 0 0 {name=l83 lab=vss}
C {devices/lab_pin.sym} 1060 400 0 0 {name=l84 lab=vss}
C {devices/pmos4.sym} 1300 400 0 0 {name=MPF14 model=pmos_lvt w=1 l=20n extra="nfin=1 asej=9.2e-16 adej=9.2e-16 psej=6.8e-08 pdej=6.8e-08" m=1}
T {1 fin: qb rises as y discharges, only the output inverter loads it} 1340 440 0 0 0.2 0.2 {}
C {devices/lab_pin.sym} 1320 370 0 0 {name=l85 lab=vdd}
C {devices/lab_pin.sym} 1280 400 0 0 {name=l86 lab=F1_y}
C {devices/lab_pin.sym} 1320 430 0 0 {name=l87 lab=F1_qb}
C {devices/lab_pin.sym} 1320 400 0 0 {name=l88 lab=vdd}
C {devices/nmos4.sym} 1560 400 0 0 {name=MNF14 model=nmos_lvt w=1 l=20n extra="nfin=2 asej=1.84e-15 adej=1.84e-15 psej=1.36e-07 pdej=1.36e-07" m=1}
T {2 fins: qb falls fast on the rising edge} 1600 440 0 0 0.2 0.2 {}
C {devices/lab_pin.sym} 1580 370 0 0 {name=l89 lab=F1_qb}
C {devices/lab_pin.sym} 1540 400 0 0 {name=l90 lab=ck}
C {devices/lab_pin.sym} 1580 430 0 0 {name=l91 lab=F1_c}
C {devices/lab_pin.sym} 1580 400 0 0 {name=l92 lab=vss}
C {devices/nmos4.sym} 1820 400 0 0 {name=MNF15 model=nmos_lvt w=1 l=20n extra="nfin=2 asej=1.84e-15 adej=1.84e-15 psej=1.36e-07 pdej=1.36e-07" m=1}
T {2 fins, partner of the clocked pull-down} 1860 440 0 0 0.2 0.2 {}
C {devices/lab_pin.sym} 1840 370 0 0 {name=l93 lab=F1_c}
C {devices/lab_pin.sym} 1800 400 0 0 {name=l94 lab=F1_y}
C {devices/lab_pin.sym} 1840 430 0 0 {name=l95 lab=vss}
C {devices/lab_pin.sym} 1840 400 0 0 {name=l96 lab=vss}
C {devices/pmos4.sym} 0 600 0 0 {name=MPF1o model=pmos_lvt w=1 l=20n extra="nfin=2 asej=1.84e-15 adej=1.84e-15 psej=1.36e-07 pdej=1.36e-07" m=1}
T {2 fins drive the next flop, a word-register input and the wire, because with 1 fin the word register missed bits at doubled wire loads} 40 640 0 0 0.2 0.2 {}
C {devices/lab_pin.sym} 20 570 0 0 {name=l97 lab=vdd}
C {devices/lab_pin.sym} -20 600 0 0 {name=l98 lab=F1_qb}
C {devices/lab_pin.sym} 20 630 0 0 {name=l99 lab=q1}
C {devices/lab_pin.sym} 20 600 0 0 {name=l100 lab=vdd}
C {devices/nmos4.sym} 260 600 0 0 {name=MNF1o model=nmos_lvt w=1 l=20n extra="nfin=2 asej=1.84e-15 adej=1.84e-15 psej=1.36e-07 pdej=1.36e-07" m=1}
T {2 fins drive the next flop, a word-register input and the wire, because with 1 fin the word register missed bits at doubled wire loads} 300 640 0 0 0.2 0.2 {}
C {devices/lab_pin.sym} 280 570 0 0 {name=l101 lab=q1}
C {devices/lab_pin.sym} 240 600 0 0 {name=l102 lab=F1_qb}
C {devices/lab_pin.sym} 280 630 0 0 {name=l103 lab=vss}
C {devices/lab_pin.sym} 280 600 0 0 {name=l104 lab=vss}
C {devices/pmos4.sym} 520 600 0 0 {name=MPF21 model=pmos_lvt w=1 l=20n extra="nfin=2 asej=1.84e-15 adej=1.84e-15 psej=1.36e-07 pdej=1.36e-07" m=1}
T {2 fins: series pair takes d within the low half clock at ss} 560 640 0 0 0.2 0.2 {}
C {devices/lab_pin.sym} 540 570 0 0 {name=l105 lab=vdd}
C {devices/lab_pin.sym} 500 600 0 0 {name=l106 lab=q1}
C {devices/lab_pin.sym} 540 630 0 0 {name=l107 lab=F2_a}
C {devices/lab_pin.sym} 540 600 0 0 {name=l108 lab=vdd}
C {devices/pmos4.sym} 780 600 0 0 {name=MPF22 model=pmos_lvt w=1 l=20n extra="nfin=2 asej=1.84e-15 adej=1.84e-15 psej=1.36e-07 pdej=1.36e-07" m=1}
T {2 fins, clocked partner of the series pair} 820 640 0 0 0.2 0.2 {}
C {devices/lab_pin.sym} 800 570 0 0 {name=l109 lab=F2_a}
C {devices/lab_pin.sym} 760 600 0 0 {name=l110 lab=ck}
C {devices/lab_pin.sym} 800 630 0 0 {name=l111 lab=F2_x}
C {devices/lab_pin.sym} 800 600 0 0 {name=l112 lab=vdd}
C {devices/nmos4.sym} 1040 600 0 0 {name=MNF21 model=nmos_lvt w=1 l=20n extra="nfin=1 asej=9.2e-16 adej=9.2e-16 psej=6.8e-08 pdej=6.8e-08" m=1}
T {1 fin matches the series PMOS pair} 1080 640 0 0 0.2 0.2 {}
C {devices/lab_pin.sym} 1060 570 0 0 {name=l113 lab=F2_x}
C {devices/lab_pin.sym} 1020 600 0 0 {name=l114 lab=q1}
C {devices/lab_pin.sym} 1060 630 0 0 {name=l115 lab=vss}
C {devices/lab_pin.sym} 1060 600 0 0 {name=l116 lab=vss}
C {devices/pmos4.sym} 1300 600 0 0 {name=MPF23 model=pmos_lvt w=1 l=20n extra="nfin=1 asej=9.2e-16 adej=9.2e-16 psej=6.8e-08 pdej=6.8e-08" m=1}
T {1 fin precharges a small node over half a clock} 1340 640 0 0 0.2 0.2 {}
C {devices/lab_pin.sym} 1320 570 0 0 {name=l117 lab=vdd}
C {devices/lab_pin.sym} 1280 600 0 0 {name=l118 lab=ck}
C {devices/lab_pin.sym} 1320 630 0 0 {name=l119 lab=F2_y}
C {devices/lab_pin.sym} 1320 600 0 0 {name=l120 lab=vdd}
C {devices/nmos4.sym} 1560 600 0 0 {name=MNF22 model=nmos_lvt w=1 l=20n extra="nfin=2 asej=1.84e-15 adej=1.84e-15 psej=1.36e-07 pdej=1.36e-07" m=1}
T {2 fins: series pair sets clock-to-q} 1600 640 0 0 0.2 0.2 {}
C {devices/lab_pin.sym} 1580 570 0 0 {name=l121 lab=F2_y}
C {devices/lab_pin.sym} 1540 600 0 0 {name=l122 lab=F2_x}
C {devices/lab_pin.sym} 1580 630 0 0 {name=l123 lab=F2_b}
C {devices/lab_pin.sym} 1580 600 0 0 {name=l124 lab=vss}
C {devices/nmos4.sym} 1820 600 0 0 {name=MNF23 model=nmos_lvt w=1 l=20n extra="nfin=2 asej=1.84e-15 adej=1.84e-15 psej=1.36e-07 pdej=1.36e-07" m=1}
T {2 fins, clocked foot of the evaluate pair} 1860 640 0 0 0.2 0.2 {}
C {devices/lab_pin.sym} 1840 570 0 0 {name=l125 lab=F2_b}
C {devices/lab_pin.sym} 1800 600 0 0 {name=l126 lab=ck}
C {devices/lab_pin.sym} 1840 630 0 0 {name=l127 lab=vss}
C {devices/lab_pin.sym} 1840 600 0 0 {name=l128 lab=vss}
C {devices/pmos4.sym} 0 800 0 0 {name=MPF24 model=pmos_lvt w=1 l=20n extra="nfin=1 asej=9.2e-16 adej=9.2e-16 psej=6.8e-08 pdej=6.8e-08" m=1}
T {1 fin: qb rises as y discharges, only the output inverter loads it} 40 840 0 0 0.2 0.2 {}
C {devices/lab_pin.sym} 20 770 0 0 {name=l129 lab=vdd}
C {devices/lab_pin.sym} -20 800 0 0 {name=l130 lab=F2_y}
C {devices/lab_pin.sym} 20 830 0 0 {name=l131 lab=F2_qb}
C {devices/lab_pin.sym} 20 800 0 0 {name=l132 lab=vdd}
C {devices/nmos4.sym} 260 800 0 0 {name=MNF24 model=nmos_lvt w=1 l=20n extra="nfin=2 asej=1.84e-15 adej=1.84e-15 psej=1.36e-07 pdej=1.36e-07" m=1}
T {2 fins: qb falls fast on the rising edge} 300 840 0 0 0.2 0.2 {}
C {devices/lab_pin.sym} 280 770 0 0 {name=l133 lab=F2_qb}
C {devices/lab_pin.sym} 240 800 0 0 {name=l134 lab=ck}
C {devices/lab_pin.sym} 280 830 0 0 {name=l135 lab=F2_c}
C {devices/lab_pin.sym} 280 800 0 0 {name=l136 lab=vss}
C {devices/nmos4.sym} 520 800 0 0 {name=MNF25 model=nmos_lvt w=1 l=20n extra="nfin=2 asej=1.84e-15 adej=1.84e-15 psej=1.36e-07 pdej=1.36e-07" m=1}
T {2 fins, partner of the clocked pull-down} 560 840 0 0 0.2 0.2 {}
C {devices/lab_pin.sym} 540 770 0 0 {name=l137 lab=F2_c}
C {devices/lab_pin.sym} 500 800 0 0 {name=l138 lab=F2_y}
C {devices/lab_pin.sym} 540 830 0 0 {name=l139 lab=vss}
C {devices/lab_pin.sym} 540 800 0 0 {name=l140 lab=vss}
C {devices/pmos4.sym} 780 800 0 0 {name=MPF2o model=pmos_lvt w=1 l=20n extra="nfin=2 asej=1.84e-15 adej=1.84e-15 psej=1.36e-07 pdej=1.36e-07" m=1}
T {2 fins drive the next flop, a word-register input and the wire, because with 1 fin the word register missed bits at doubled wire loads} 820 840 0 0 0.2 0.2 {}
C {devices/lab_pin.sym} 800 770 0 0 {name=l141 lab=vdd}
C {devices/lab_pin.sym} 760 800 0 0 {name=l142 lab=F2_qb}
C {devices/lab_pin.sym} 800 830 0 0 {name=l143 lab=q2}
C {devices/lab_pin.sym} 800 800 0 0 {name=l144 lab=vdd}
C {devices/nmos4.sym} 1040 800 0 0 {name=MNF2o model=nmos_lvt w=1 l=20n extra="nfin=2 asej=1.84e-15 adej=1.84e-15 psej=1.36e-07 pdej=1.36e-07" m=1}
T {2 fins drive the next flop, a word-register input and the wire, because with 1 fin the word register missed bits at doubled wire loads} 1080 840 0 0 0.2 0.2 {}
C {devices/lab_pin.sym} 1060 770 0 0 {name=l145 lab=q2}
C {devices/lab_pin.sym} 1020 800 0 0 {name=l146 lab=F2_qb}
C {devices/lab_pin.sym} 1060 830 0 0 {name=l147 lab=vss}
C {devices/lab_pin.sym} 1060 800 0 0 {name=l148 lab=vss}
C {devices/pmos4.sym} 1300 800 0 0 {name=MPF31 model=pmos_lvt w=1 l=20n extra="nfin=2 asej=1.84e-15 adej=1.84e-15 psej=1.36e-07 pdej=1.36e-07" m=1}
T {2 fins: series pair takes d within the low half clock at ss} 1340 840 0 0 0.2 0.2 {}
C {devices/lab_pin.sym} 1320 770 0 0 {name=l149 lab=vdd}
C {devices/lab_pin.sym} 1280 800 0 0 {name=l150 lab=q2}
C {devices/lab_pin.sym} 1320 830 0 0 {name=l151 lab=F3_a}
C {devices/lab_pin.sym} 1320 800 0 0 {name=l152 lab=vdd}
C {devices/pmos4.sym} 1560 800 0 0 {name=MPF32 model=pmos_lvt w=1 l=20n extra="nfin=2 asej=1.84e-15 adej=1.84e-15 psej=1.36e-07 pdej=1.36e-07" m=1}
T {2 fins, clocked partner of the series pair} 1600 840 0 0 0.2 0.2 {}
C {devices/lab_pin.sym} 1580 770 0 0 {name=l153 lab=F3_a}
C {devices/lab_pin.sym} 1540 800 0 0 {name=l154 lab=ck}
C {devices/lab_pin.sym} 1580 830 0 0 {name=l155 lab=F3_x}
C {devices/lab_pin.sym} 1580 800 0 0 {name=l156 lab=vdd}
C {devices/nmos4.sym} 1820 800 0 0 {name=MNF31 model=nmos_lvt w=1 l=20n extra="nfin=1 asej=9.2e-16 adej=9.2e-16 psej=6.8e-08 pdej=6.8e-08" m=1}
T {1 fin matches the series PMOS pair} 1860 840 0 0 0.2 0.2 {}
C {devices/lab_pin.sym} 1840 770 0 0 {name=l157 lab=F3_x}
C {devices/lab_pin.sym} 1800 800 0 0 {name=l158 lab=q2}
C {devices/lab_pin.sym} 1840 830 0 0 {name=l159 lab=vss}
C {devices/lab_pin.sym} 1840 800 0 0 {name=l160 lab=vss}
C {devices/pmos4.sym} 0 1000 0 0 {name=MPF33 model=pmos_lvt w=1 l=20n extra="nfin=1 asej=9.2e-16 adej=9.2e-16 psej=6.8e-08 pdej=6.8e-08" m=1}
T {1 fin precharges a small node over half a clock} 40 1040 0 0 0.2 0.2 {}
C {devices/lab_pin.sym} 20 970 0 0 {name=l161 lab=vdd}
C {devices/lab_pin.sym} -20 1000 0 0 {name=l162 lab=ck}
C {devices/lab_pin.sym} 20 1030 0 0 {name=l163 lab=F3_y}
C {devices/lab_pin.sym} 20 1000 0 0 {name=l164 lab=vdd}
C {devices/nmos4.sym} 260 1000 0 0 {name=MNF32 model=nmos_lvt w=1 l=20n extra="nfin=2 asej=1.84e-15 adej=1.84e-15 psej=1.36e-07 pdej=1.36e-07" m=1}
T {2 fins: series pair sets clock-to-q} 300 1040 0 0 0.2 0.2 {}
C {devices/lab_pin.sym} 280 970 0 0 {name=l165 lab=F3_y}
C {devices/lab_pin.sym} 240 1000 0 0 {name=l166 lab=F3_x}
C {devices/lab_pin.sym} 280 1030 0 0 {name=l167 lab=F3_b}
C {devices/lab_pin.sym} 280 1000 0 0 {name=l168 lab=vss}
C {devices/nmos4.sym} 520 1000 0 0 {name=MNF33 model=nmos_lvt w=1 l=20n extra="nfin=2 asej=1.84e-15 adej=1.84e-15 psej=1.36e-07 pdej=1.36e-07" m=1}
T {2 fins, clocked foot of the evaluate pair} 560 1040 0 0 0.2 0.2 {}
C {devices/lab_pin.sym} 540 970 0 0 {name=l169 lab=F3_b}
C {devices/lab_pin.sym} 500 1000 0 0 {name=l170 lab=ck}
C {devices/lab_pin.sym} 540 1030 0 0 {name=l171 lab=vss}
C {devices/lab_pin.sym} 540 1000 0 0 {name=l172 lab=vss}
C {devices/pmos4.sym} 780 1000 0 0 {name=MPF34 model=pmos_lvt w=1 l=20n extra="nfin=1 asej=9.2e-16 adej=9.2e-16 psej=6.8e-08 pdej=6.8e-08" m=1}
T {1 fin: qb rises as y discharges, only the output inverter loads it} 820 1040 0 0 0.2 0.2 {}
C {devices/lab_pin.sym} 800 970 0 0 {name=l173 lab=vdd}
C {devices/lab_pin.sym} 760 1000 0 0 {name=l174 lab=F3_y}
C {devices/lab_pin.sym} 800 1030 0 0 {name=l175 lab=F3_qb}
C {devices/lab_pin.sym} 800 1000 0 0 {name=l176 lab=vdd}
C {devices/nmos4.sym} 1040 1000 0 0 {name=MNF34 model=nmos_lvt w=1 l=20n extra="nfin=2 asej=1.84e-15 adej=1.84e-15 psej=1.36e-07 pdej=1.36e-07" m=1}
T {2 fins: qb falls fast on the rising edge} 1080 1040 0 0 0.2 0.2 {}
C {devices/lab_pin.sym} 1060 970 0 0 {name=l177 lab=F3_qb}
C {devices/lab_pin.sym} 1020 1000 0 0 {name=l178 lab=ck}
C {devices/lab_pin.sym} 1060 1030 0 0 {name=l179 lab=F3_c}
C {devices/lab_pin.sym} 1060 1000 0 0 {name=l180 lab=vss}
C {devices/nmos4.sym} 1300 1000 0 0 {name=MNF35 model=nmos_lvt w=1 l=20n extra="nfin=2 asej=1.84e-15 adej=1.84e-15 psej=1.36e-07 pdej=1.36e-07" m=1}
T {2 fins, partner of the clocked pull-down} 1340 1040 0 0 0.2 0.2 {}
C {devices/lab_pin.sym} 1320 970 0 0 {name=l181 lab=F3_c}
C {devices/lab_pin.sym} 1280 1000 0 0 {name=l182 lab=F3_y}
C {devices/lab_pin.sym} 1320 1030 0 0 {name=l183 lab=vss}
C {devices/lab_pin.sym} 1320 1000 0 0 {name=l184 lab=vss}
C {devices/pmos4.sym} 1560 1000 0 0 {name=MPF3o model=pmos_lvt w=1 l=20n extra="nfin=2 asej=1.84e-15 adej=1.84e-15 psej=1.36e-07 pdej=1.36e-07" m=1}
T {2 fins drive the next flop, a word-register input and the wire, because with 1 fin the word register missed bits at doubled wire loads} 1600 1040 0 0 0.2 0.2 {}
C {devices/lab_pin.sym} 1580 970 0 0 {name=l185 lab=vdd}
C {devices/lab_pin.sym} 1540 1000 0 0 {name=l186 lab=F3_qb}
C {devices/lab_pin.sym} 1580 1030 0 0 {name=l187 lab=q3}
C {devices/lab_pin.sym} 1580 1000 0 0 {name=l188 lab=vdd}
C {devices/nmos4.sym} 1820 1000 0 0 {name=MNF3o model=nmos_lvt w=1 l=20n extra="nfin=2 asej=1.84e-15 adej=1.84e-15 psej=1.36e-07 pdej=1.36e-07" m=1}
T {2 fins drive the next flop, a word-register input and the wire, because with 1 fin the word register missed bits at doubled wire loads} 1860 1040 0 0 0.2 0.2 {}
C {devices/lab_pin.sym} 1840 970 0 0 {name=l189 lab=q3}
C {devices/lab_pin.sym} 1800 1000 0 0 {name=l190 lab=F3_qb}
C {devices/lab_pin.sym} 1840 1030 0 0 {name=l191 lab=vss}
C {devices/lab_pin.sym} 1840 1000 0 0 {name=l192 lab=vss}
C {devices/pmos4.sym} 0 1200 0 0 {name=MPF41 model=pmos_lvt w=1 l=20n extra="nfin=2 asej=1.84e-15 adej=1.84e-15 psej=1.36e-07 pdej=1.36e-07" m=1}
T {2 fins: series pair takes d within the low half clock at ss} 40 1240 0 0 0.2 0.2 {}
C {devices/lab_pin.sym} 20 1170 0 0 {name=l193 lab=vdd}
C {devices/lab_pin.sym} -20 1200 0 0 {name=l194 lab=q3}
C {devices/lab_pin.sym} 20 1230 0 0 {name=l195 lab=F4_a}
C {devices/lab_pin.sym} 20 1200 0 0 {name=l196 lab=vdd}
C {devices/pmos4.sym} 260 1200 0 0 {name=MPF42 model=pmos_lvt w=1 l=20n extra="nfin=2 asej=1.84e-15 adej=1.84e-15 psej=1.36e-07 pdej=1.36e-07" m=1}
T {2 fins, clocked partner of the series pair} 300 1240 0 0 0.2 0.2 {}
C {devices/lab_pin.sym} 280 1170 0 0 {name=l197 lab=F4_a}
C {devices/lab_pin.sym} 240 1200 0 0 {name=l198 lab=ck}
C {devices/lab_pin.sym} 280 1230 0 0 {name=l199 lab=F4_x}
C {devices/lab_pin.sym} 280 1200 0 0 {name=l200 lab=vdd}
C {devices/nmos4.sym} 520 1200 0 0 {name=MNF41 model=nmos_lvt w=1 l=20n extra="nfin=1 asej=9.2e-16 adej=9.2e-16 psej=6.8e-08 pdej=6.8e-08" m=1}
T {1 fin matches the series PMOS pair} 560 1240 0 0 0.2 0.2 {}
C {devices/lab_pin.sym} 540 1170 0 0 {name=l201 lab=F4_x}
C {devices/lab_pin.sym} 500 1200 0 0 {name=l202 lab=q3}
C {devices/lab_pin.sym} 540 1230 0 0 {name=l203 lab=vss}
C {devices/lab_pin.sym} 540 1200 0 0 {name=l204 lab=vss}
C {devices/pmos4.sym} 780 1200 0 0 {name=MPF43 model=pmos_lvt w=1 l=20n extra="nfin=1 asej=9.2e-16 adej=9.2e-16 psej=6.8e-08 pdej=6.8e-08" m=1}
T {1 fin precharges a small node over half a clock} 820 1240 0 0 0.2 0.2 {}
C {devices/lab_pin.sym} 800 1170 0 0 {name=l205 lab=vdd}
C {devices/lab_pin.sym} 760 1200 0 0 {name=l206 lab=ck}
C {devices/lab_pin.sym} 800 1230 0 0 {name=l207 lab=F4_y}
C {devices/lab_pin.sym} 800 1200 0 0 {name=l208 lab=vdd}
C {devices/nmos4.sym} 1040 1200 0 0 {name=MNF42 model=nmos_lvt w=1 l=20n extra="nfin=2 asej=1.84e-15 adej=1.84e-15 psej=1.36e-07 pdej=1.36e-07" m=1}
T {2 fins: series pair sets clock-to-q} 1080 1240 0 0 0.2 0.2 {}
C {devices/lab_pin.sym} 1060 1170 0 0 {name=l209 lab=F4_y}
C {devices/lab_pin.sym} 1020 1200 0 0 {name=l210 lab=F4_x}
C {devices/lab_pin.sym} 1060 1230 0 0 {name=l211 lab=F4_b}
C {devices/lab_pin.sym} 1060 1200 0 0 {name=l212 lab=vss}
C {devices/nmos4.sym} 1300 1200 0 0 {name=MNF43 model=nmos_lvt w=1 l=20n extra="nfin=2 asej=1.84e-15 adej=1.84e-15 psej=1.36e-07 pdej=1.36e-07" m=1}
T {2 fins, clocked foot of the evaluate pair} 1340 1240 0 0 0.2 0.2 {}
C {devices/lab_pin.sym} 1320 1170 0 0 {name=l213 lab=F4_b}
C {devices/lab_pin.sym} 1280 1200 0 0 {name=l214 lab=ck}
C {devices/lab_pin.sym} 1320 1230 0 0 {name=l215 lab=vss}
C {devices/lab_pin.sym} 1320 1200 0 0 {name=l216 lab=vss}
C {devices/pmos4.sym} 1560 1200 0 0 {name=MPF44 model=pmos_lvt w=1 l=20n extra="nfin=1 asej=9.2e-16 adej=9.2e-16 psej=6.8e-08 pdej=6.8e-08" m=1}
T {1 fin: qb rises as y discharges, only the output inverter loads it} 1600 1240 0 0 0.2 0.2 {}
C {devices/lab_pin.sym} 1580 1170 0 0 {name=l217 lab=vdd}
C {devices/lab_pin.sym} 1540 1200 0 0 {name=l218 lab=F4_y}
C {devices/lab_pin.sym} 1580 1230 0 0 {name=l219 lab=F4_qb}
C {devices/lab_pin.sym} 1580 1200 0 0 {name=l220 lab=vdd}
C {devices/nmos4.sym} 1820 1200 0 0 {name=MNF44 model=nmos_lvt w=1 l=20n extra="nfin=2 asej=1.84e-15 adej=1.84e-15 psej=1.36e-07 pdej=1.36e-07" m=1}
T {2 fins: qb falls fast on the rising edge} 1860 1240 0 0 0.2 0.2 {}
C {devices/lab_pin.sym} 1840 1170 0 0 {name=l221 lab=F4_qb}
C {devices/lab_pin.sym} 1800 1200 0 0 {name=l222 lab=ck}
C {devices/lab_pin.sym} 1840 1230 0 0 {name=l223 lab=F4_c}
C {devices/lab_pin.sym} 1840 1200 0 0 {name=l224 lab=vss}
C {devices/nmos4.sym} 0 1400 0 0 {name=MNF45 model=nmos_lvt w=1 l=20n extra="nfin=2 asej=1.84e-15 adej=1.84e-15 psej=1.36e-07 pdej=1.36e-07" m=1}
T {2 fins, partner of the clocked pull-down} 40 1440 0 0 0.2 0.2 {}
C {devices/lab_pin.sym} 20 1370 0 0 {name=l225 lab=F4_c}
C {devices/lab_pin.sym} -20 1400 0 0 {name=l226 lab=F4_y}
C {devices/lab_pin.sym} 20 1430 0 0 {name=l227 lab=vss}
C {devices/lab_pin.sym} 20 1400 0 0 {name=l228 lab=vss}
C {devices/pmos4.sym} 260 1400 0 0 {name=MPF4o model=pmos_lvt w=1 l=20n extra="nfin=2 asej=1.84e-15 adej=1.84e-15 psej=1.36e-07 pdej=1.36e-07" m=1}
T {2 fins drive the next flop, a word-register input and the wire, because with 1 fin the word register missed bits at doubled wire loads} 300 1440 0 0 0.2 0.2 {}
C {devices/lab_pin.sym} 280 1370 0 0 {name=l229 lab=vdd}
C {devices/lab_pin.sym} 240 1400 0 0 {name=l230 lab=F4_qb}
C {devices/lab_pin.sym} 280 1430 0 0 {name=l231 lab=q4}
C {devices/lab_pin.sym} 280 1400 0 0 {name=l232 lab=vdd}
C {devices/nmos4.sym} 520 1400 0 0 {name=MNF4o model=nmos_lvt w=1 l=20n extra="nfin=2 asej=1.84e-15 adej=1.84e-15 psej=1.36e-07 pdej=1.36e-07" m=1}
T {2 fins drive the next flop, a word-register input and the wire, because with 1 fin the word register missed bits at doubled wire loads} 560 1440 0 0 0.2 0.2 {}
C {devices/lab_pin.sym} 540 1370 0 0 {name=l233 lab=q4}
C {devices/lab_pin.sym} 500 1400 0 0 {name=l234 lab=F4_qb}
C {devices/lab_pin.sym} 540 1430 0 0 {name=l235 lab=vss}
C {devices/lab_pin.sym} 540 1400 0 0 {name=l236 lab=vss}
C {devices/capa.sym} 780 1400 0 0 {name=CW_ckb value="\{0.15f*wscale\}" m=1}
C {devices/lab_pin.sym} 780 1370 0 0 {name=l237 lab=ckb}
C {devices/lab_pin.sym} 780 1430 0 0 {name=l238 lab=vss}
C {devices/capa.sym} 1040 1400 0 0 {name=CW_ck value="\{0.15f*wscale\}" m=1}
C {devices/lab_pin.sym} 1040 1370 0 0 {name=l239 lab=ck}
C {devices/lab_pin.sym} 1040 1430 0 0 {name=l240 lab=vss}
C {devices/capa.sym} 1300 1400 0 0 {name=CW_F0_a value="\{0.15f*wscale\}" m=1}
C {devices/lab_pin.sym} 1300 1370 0 0 {name=l241 lab=F0_a}
C {devices/lab_pin.sym} 1300 1430 0 0 {name=l242 lab=vss}
C {devices/capa.sym} 1560 1400 0 0 {name=CW_F0_x value="\{0.15f*wscale\}" m=1}
C {devices/lab_pin.sym} 1560 1370 0 0 {name=l243 lab=F0_x}
C {devices/lab_pin.sym} 1560 1430 0 0 {name=l244 lab=vss}
C {devices/capa.sym} 1820 1400 0 0 {name=CW_F0_y value="\{0.15f*wscale\}" m=1}
C {devices/lab_pin.sym} 1820 1370 0 0 {name=l245 lab=F0_y}
C {devices/lab_pin.sym} 1820 1430 0 0 {name=l246 lab=vss}
C {devices/capa.sym} 0 1600 0 0 {name=CW_F0_b value="\{0.15f*wscale\}" m=1}
C {devices/lab_pin.sym} 0 1570 0 0 {name=l247 lab=F0_b}
C {devices/lab_pin.sym} 0 1630 0 0 {name=l248 lab=vss}
C {devices/capa.sym} 260 1600 0 0 {name=CW_F0_qb value="\{0.15f*wscale\}" m=1}
C {devices/lab_pin.sym} 260 1570 0 0 {name=l249 lab=F0_qb}
C {devices/lab_pin.sym} 260 1630 0 0 {name=l250 lab=vss}
C {devices/capa.sym} 520 1600 0 0 {name=CW_F0_c value="\{0.15f*wscale\}" m=1}
C {devices/lab_pin.sym} 520 1570 0 0 {name=l251 lab=F0_c}
C {devices/lab_pin.sym} 520 1630 0 0 {name=l252 lab=vss}
C {devices/capa.sym} 780 1600 0 0 {name=CW_F1_a value="\{0.15f*wscale\}" m=1}
C {devices/lab_pin.sym} 780 1570 0 0 {name=l253 lab=F1_a}
C {devices/lab_pin.sym} 780 1630 0 0 {name=l254 lab=vss}
C {devices/capa.sym} 1040 1600 0 0 {name=CW_F1_x value="\{0.15f*wscale\}" m=1}
C {devices/lab_pin.sym} 1040 1570 0 0 {name=l255 lab=F1_x}
C {devices/lab_pin.sym} 1040 1630 0 0 {name=l256 lab=vss}
C {devices/capa.sym} 1300 1600 0 0 {name=CW_F1_y value="\{0.15f*wscale\}" m=1}
C {devices/lab_pin.sym} 1300 1570 0 0 {name=l257 lab=F1_y}
C {devices/lab_pin.sym} 1300 1630 0 0 {name=l258 lab=vss}
C {devices/capa.sym} 1560 1600 0 0 {name=CW_F1_b value="\{0.15f*wscale\}" m=1}
C {devices/lab_pin.sym} 1560 1570 0 0 {name=l259 lab=F1_b}
C {devices/lab_pin.sym} 1560 1630 0 0 {name=l260 lab=vss}
C {devices/capa.sym} 1820 1600 0 0 {name=CW_F1_qb value="\{0.15f*wscale\}" m=1}
C {devices/lab_pin.sym} 1820 1570 0 0 {name=l261 lab=F1_qb}
C {devices/lab_pin.sym} 1820 1630 0 0 {name=l262 lab=vss}
C {devices/capa.sym} 0 1800 0 0 {name=CW_F1_c value="\{0.15f*wscale\}" m=1}
C {devices/lab_pin.sym} 0 1770 0 0 {name=l263 lab=F1_c}
C {devices/lab_pin.sym} 0 1830 0 0 {name=l264 lab=vss}
C {devices/capa.sym} 260 1800 0 0 {name=CW_F2_a value="\{0.15f*wscale\}" m=1}
C {devices/lab_pin.sym} 260 1770 0 0 {name=l265 lab=F2_a}
C {devices/lab_pin.sym} 260 1830 0 0 {name=l266 lab=vss}
C {devices/capa.sym} 520 1800 0 0 {name=CW_F2_x value="\{0.15f*wscale\}" m=1}
C {devices/lab_pin.sym} 520 1770 0 0 {name=l267 lab=F2_x}
C {devices/lab_pin.sym} 520 1830 0 0 {name=l268 lab=vss}
C {devices/capa.sym} 780 1800 0 0 {name=CW_F2_y value="\{0.15f*wscale\}" m=1}
C {devices/lab_pin.sym} 780 1770 0 0 {name=l269 lab=F2_y}
C {devices/lab_pin.sym} 780 1830 0 0 {name=l270 lab=vss}
C {devices/capa.sym} 1040 1800 0 0 {name=CW_F2_b value="\{0.15f*wscale\}" m=1}
C {devices/lab_pin.sym} 1040 1770 0 0 {name=l271 lab=F2_b}
C {devices/lab_pin.sym} 1040 1830 0 0 {name=l272 lab=vss}
C {devices/capa.sym} 1300 1800 0 0 {name=CW_F2_qb value="\{0.15f*wscale\}" m=1}
C {devices/lab_pin.sym} 1300 1770 0 0 {name=l273 lab=F2_qb}
C {devices/lab_pin.sym} 1300 1830 0 0 {name=l274 lab=vss}
C {devices/capa.sym} 1560 1800 0 0 {name=CW_F2_c value="\{0.15f*wscale\}" m=1}
C {devices/lab_pin.sym} 1560 1770 0 0 {name=l275 lab=F2_c}
C {devices/lab_pin.sym} 1560 1830 0 0 {name=l276 lab=vss}
C {devices/capa.sym} 1820 1800 0 0 {name=CW_F3_a value="\{0.15f*wscale\}" m=1}
C {devices/lab_pin.sym} 1820 1770 0 0 {name=l277 lab=F3_a}
C {devices/lab_pin.sym} 1820 1830 0 0 {name=l278 lab=vss}
C {devices/capa.sym} 0 2000 0 0 {name=CW_F3_x value="\{0.15f*wscale\}" m=1}
C {devices/lab_pin.sym} 0 1970 0 0 {name=l279 lab=F3_x}
C {devices/lab_pin.sym} 0 2030 0 0 {name=l280 lab=vss}
C {devices/capa.sym} 260 2000 0 0 {name=CW_F3_y value="\{0.15f*wscale\}" m=1}
C {devices/lab_pin.sym} 260 1970 0 0 {name=l281 lab=F3_y}
C {devices/lab_pin.sym} 260 2030 0 0 {name=l282 lab=vss}
C {devices/capa.sym} 520 2000 0 0 {name=CW_F3_b value="\{0.15f*wscale\}" m=1}
C {devices/lab_pin.sym} 520 1970 0 0 {name=l283 lab=F3_b}
C {devices/lab_pin.sym} 520 2030 0 0 {name=l284 lab=vss}
C {devices/capa.sym} 780 2000 0 0 {name=CW_F3_qb value="\{0.15f*wscale\}" m=1}
C {devices/lab_pin.sym} 780 1970 0 0 {name=l285 lab=F3_qb}
C {devices/lab_pin.sym} 780 2030 0 0 {name=l286 lab=vss}
C {devices/capa.sym} 1040 2000 0 0 {name=CW_F3_c value="\{0.15f*wscale\}" m=1}
C {devices/lab_pin.sym} 1040 1970 0 0 {name=l287 lab=F3_c}
C {devices/lab_pin.sym} 1040 2030 0 0 {name=l288 lab=vss}
C {devices/capa.sym} 1300 2000 0 0 {name=CW_F4_a value="\{0.15f*wscale\}" m=1}
C {devices/lab_pin.sym} 1300 1970 0 0 {name=l289 lab=F4_a}
C {devices/lab_pin.sym} 1300 2030 0 0 {name=l290 lab=vss}
C {devices/capa.sym} 1560 2000 0 0 {name=CW_F4_x value="\{0.15f*wscale\}" m=1}
C {devices/lab_pin.sym} 1560 1970 0 0 {name=l291 lab=F4_x}
C {devices/lab_pin.sym} 1560 2030 0 0 {name=l292 lab=vss}
C {devices/capa.sym} 1820 2000 0 0 {name=CW_F4_y value="\{0.15f*wscale\}" m=1}
C {devices/lab_pin.sym} 1820 1970 0 0 {name=l293 lab=F4_y}
C {devices/lab_pin.sym} 1820 2030 0 0 {name=l294 lab=vss}
C {devices/capa.sym} 0 2200 0 0 {name=CW_F4_b value="\{0.15f*wscale\}" m=1}
C {devices/lab_pin.sym} 0 2170 0 0 {name=l295 lab=F4_b}
C {devices/lab_pin.sym} 0 2230 0 0 {name=l296 lab=vss}
C {devices/capa.sym} 260 2200 0 0 {name=CW_F4_qb value="\{0.15f*wscale\}" m=1}
C {devices/lab_pin.sym} 260 2170 0 0 {name=l297 lab=F4_qb}
C {devices/lab_pin.sym} 260 2230 0 0 {name=l298 lab=vss}
C {devices/capa.sym} 520 2200 0 0 {name=CW_F4_c value="\{0.15f*wscale\}" m=1}
C {devices/lab_pin.sym} 520 2170 0 0 {name=l299 lab=F4_c}
C {devices/lab_pin.sym} 520 2230 0 0 {name=l300 lab=vss}
