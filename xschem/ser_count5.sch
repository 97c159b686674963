v {xschem version=3.4.6 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {devices/ipin.sym} -300 0 0 0 {name=p1 lab=clk}
C {devices/ipin.sym} -300 40 0 0 {name=p2 lab=clk_n}
C {devices/ipin.sym} -300 80 0 0 {name=p3 lab=rst_n}
C {devices/opin.sym} -300 120 0 0 {name=p4 lab=word_clk}
C {devices/opin.sym} -300 160 0 0 {name=p5 lab=load}
C {devices/opin.sym} -300 200 0 0 {name=p6 lab=load_n}
C {devices/opin.sym} -300 240 0 0 {name=p7 lab=load_odd}
C {devices/opin.sym} -300 280 0 0 {name=p8 lab=load_odd_n}
C {devices/iopin.sym} -300 320 0 0 {name=p9 lab=vdd}
C {devices/iopin.sym} -300 360 0 0 {name=p10 lab=vss}
C {devices/pmos4.sym} 100 0 0 0 {name=Mirp model=pmos_lvt w=1 l=20n extra="nfin=2 asej=1.84e-15 adej=1.84e-15 psej=1.36e-07 pdej=1.36e-07" m=1}
C {devices/lab_pin.sym} 120 -30 0 0 {name=l1 lab=vdd}
C {devices/lab_pin.sym} 80 0 0 0 {name=l2 lab=rst_n}
C {devices/lab_pin.sym} 120 30 0 0 {name=l3 lab=rst}
C {devices/lab_pin.sym} 120 0 0 0 {name=l4 lab=vdd}
C {devices/nmos4.sym} 360 0 0 0 {name=Mirn model=nmos_lvt w=1 l=20n extra="nfin=2 asej=1.84e-15 adej=1.84e-15 psej=1.36e-07 pdej=1.36e-07" m=1}
C {devices/lab_pin.sym} 380 -30 0 0 {name=l5 lab=rst}
C {devices/lab_pin.sym} 340 0 0 0 {name=l6 lab=rst_n}
C {devices/lab_pin.sym} 380 30 0 0 {name=l7 lab=vss}
C {devices/lab_pin.sym} 380 0 0 0 {name=l8 lab=vss}
C {devices/pmos4.sym} 620 0 0 0 {name=Mgfpa model=pmos_lvt w=1 l=20n extra="nfin=2 asej=1.84e-15 adej=1.84e-15 psej=1.36e-07 pdej=1.36e-07" m=1}
C {devices/lab_pin.sym} 640 -30 0 0 {name=l9 lab=vdd}
C {devices/lab_pin.sym} 600 0 0 0 {name=l10 lab=q1}
C {devices/lab_pin.sym} 640 30 0 0 {name=l11 lab=gf_x}
C {devices/lab_pin.sym} 640 0 0 0 {name=l12 lab=vdd}
T {state 000 100 110 011 001, self-starting} 660 40 0 0 0.2 0.2 {}
C {devices/pmos4.sym} 880 0 0 0 {name=Mgfpb model=pmos_lvt w=1 l=20n extra="nfin=2 asej=1.84e-15 adej=1.84e-15 psej=1.36e-07 pdej=1.36e-07" m=1}
C {devices/lab_pin.sym} 900 -30 0 0 {name=l13 lab=gf_x}
C {devices/lab_pin.sym} 860 0 0 0 {name=l14 lab=q2}
C {devices/lab_pin.sym} 900 30 0 0 {name=l15 lab=next0}
C {devices/lab_pin.sym} 900 0 0 0 {name=l16 lab=vdd}
C {devices/nmos4.sym} 1140 0 0 0 {name=Mgfna model=nmos_lvt w=1 l=20n extra="nfin=2 asej=1.84e-15 adej=1.84e-15 psej=1.36e-07 pdej=1.36e-07" m=1}
C {devices/lab_pin.sym} 1160 -30 0 0 {name=l17 lab=next0}
C {devices/lab_pin.sym} 1120 0 0 0 {name=l18 lab=q1}
C {devices/lab_pin.sym} 1160 30 0 0 {name=l19 lab=vss}
C {devices/lab_pin.sym} 1160 0 0 0 {name=l20 lab=vss}
C {devices/nmos4.sym} 1400 0 0 0 {name=Mgfnb model=nmos_lvt w=1 l=20n extra="nfin=2 asej=1.84e-15 adej=1.84e-15 psej=1.36e-07 pdej=1.36e-07" m=1}
C {devices/lab_pin.sym} 1420 -30 0 0 {name=l21 lab=next0}
C {devices/lab_pin.sym} 1380 0 0 0 {name=l22 lab=q2}
C {devices/lab_pin.sym} 1420 30 0 0 {name=l23 lab=vss}
C {devices/lab_pin.sym} 1420 0 0 0 {name=l24 lab=vss}
C {devices/pmos4.sym} 100 200 0 0 {name=Mc01 model=pmos_lvt w=1 l=20n extra="nfin=2 asej=1.84e-15 adej=1.84e-15 psej=1.36e-07 pdej=1.36e-07" m=1}
C {devices/lab_pin.sym} 120 170 0 0 {name=l25 lab=vdd}
C {devices/lab_pin.sym} 80 200 0 0 {name=l26 lab=next0}
C {devices/lab_pin.sym} 120 230 0 0 {name=l27 lab=c0_s1}
C {devices/lab_pin.sym} 120 200 0 0 {name=l28 lab=vdd}
T {two fins in every stage: a 156 ps cycle leaves slack at ss} 140 240 0 0 0.2 0.2 {}
C {devices/pmos4.sym} 360 200 0 0 {name=Mc02 model=pmos_lvt w=1 l=20n extra="nfin=2 asej=1.84e-15 adej=1.84e-15 psej=1.36e-07 pdej=1.36e-07" m=1}
C {devices/lab_pin.sym} 380 170 0 0 {name=l29 lab=c0_s1}
C {devices/lab_pin.sym} 340 200 0 0 {name=l30 lab=clk}
C {devices/lab_pin.sym} 380 230 0 0 {name=l31 lab=c0_a}
C {devices/lab_pin.sym} 380 200 0 0 {name=l32 lab=vdd}
C {devices/nmos4.sym} 620 200 0 0 {name=Mc03 model=nmos_lvt w=1 l=20n extra="nfin=2 asej=1.84e-15 adej=1.84e-15 psej=1.36e-07 pdej=1.36e-07" m=1}
C {devices/lab_pin.sym} 640 170 0 0 {name=l33 lab=c0_a}
C {devices/lab_pin.sym} 600 200 0 0 {name=l34 lab=next0}
C {devices/lab_pin.sym} 640 230 0 0 {name=l35 lab=vss}
C {devices/lab_pin.sym} 640 200 0 0 {name=l36 lab=vss}
C {devices/pmos4.sym} 880 200 0 0 {name=Mc04 model=pmos_lvt w=1 l=20n extra="nfin=2 asej=1.84e-15 adej=1.84e-15 psej=1.36e-07 pdej=1.36e-07" m=1}
C {devices/lab_pin.sym} 900 170 0 0 {name=l37 lab=vdd}
C {devices/lab_pin.sym} 860 200 0 0 {name=l38 lab=clk}
C {devices/lab_pin.sym} 900 230 0 0 {name=l39 lab=c0_s2}
C {devices/lab_pin.sym} 900 200 0 0 {name=l40 lab=vdd}
C {devices/pmos4.sym} 1140 200 0 0 {name=Mc04r model=pmos_lvt w=1 l=20n extra="nfin=2 asej=1.84e-15 adej=1.84e-15 psej=1.36e-07 pdej=1.36e-07" m=1}
C {devices/lab_pin.sym} 1160 170 0 0 {name=l41 lab=c0_s2}
C {devices/lab_pin.sym} 1120 200 0 0 {name=l42 lab=rst}
C {devices/lab_pin.sym} 1160 230 0 0 {name=l43 lab=c0_b}
C {devices/lab_pin.sym} 1160 200 0 0 {name=l44 lab=vdd}
T {reset blocks the precharge} 1180 240 0 0 0.2 0.2 {}
C {devices/nmos4.sym} 1400 200 0 0 {name=Mc05r model=nmos_lvt w=1 l=20n extra="nfin=1 asej=9.2e-16 adej=9.2e-16 psej=6.8e-08 pdej=6.8e-08" m=1}
C {devices/lab_pin.sym} 1420 170 0 0 {name=l45 lab=c0_b}
C {devices/lab_pin.sym} 1380 200 0 0 {name=l46 lab=rst}
C {devices/lab_pin.sym} 1420 230 0 0 {name=l47 lab=vss}
C {devices/lab_pin.sym} 1420 200 0 0 {name=l48 lab=vss}
T {reset pulls stage two low, so qb stays high} 1440 240 0 0 0.2 0.2 {}
C {devices/nmos4.sym} 100 400 0 0 {name=Mc05 model=nmos_lvt w=1 l=20n extra="nfin=2 asej=1.84e-15 adej=1.84e-15 psej=1.36e-07 pdej=1.36e-07" m=1}
C {devices/lab_pin.sym} 120 370 0 0 {name=l49 lab=c0_b}
C {devices/lab_pin.sym} 80 400 0 0 {name=l50 lab=c0_a}
C {devices/lab_pin.sym} 120 430 0 0 {name=l51 lab=c0_s3}
C {devices/lab_pin.sym} 120 400 0 0 {name=l52 lab=vss}
T {stage two discharges before qb can dip} 140 440 0 0 0.2 0.2 {}
C {devices/nmos4.sym} 360 400 0 0 {name=Mc06 model=nmos_lvt w=1 l=20n extra="nfin=2 asej=1.84e-15 adej=1.84e-15 psej=1.36e-07 pdej=1.36e-07" m=1}
C {devices/lab_pin.sym} 380 370 0 0 {name=l53 lab=c0_s3}
C {devices/lab_pin.sym} 340 400 0 0 {name=l54 lab=clk}
C {devices/lab_pin.sym} 380 430 0 0 {name=l55 lab=vss}
C {devices/lab_pin.sym} 380 400 0 0 {name=l56 lab=vss}
C {devices/pmos4.sym} 620 400 0 0 {name=Mc07 model=pmos_lvt w=1 l=20n extra="nfin=2 asej=1.84e-15 adej=1.84e-15 psej=1.36e-07 pdej=1.36e-07" m=1}
C {devices/lab_pin.sym} 640 370 0 0 {name=l57 lab=vdd}
C {devices/lab_pin.sym} 600 400 0 0 {name=l58 lab=c0_b}
C {devices/lab_pin.sym} 640 430 0 0 {name=l59 lab=c0_qb}
C {devices/lab_pin.sym} 640 400 0 0 {name=l60 lab=vdd}
C {devices/nmos4.sym} 880 400 0 0 {name=Mc08 model=nmos_lvt w=1 l=20n extra="nfin=2 asej=1.84e-15 adej=1.84e-15 psej=1.36e-07 pdej=1.36e-07" m=1}
C {devices/lab_pin.sym} 900 370 0 0 {name=l61 lab=c0_qb}
C {devices/lab_pin.sym} 860 400 0 0 {name=l62 lab=clk}
C {devices/lab_pin.sym} 900 430 0 0 {name=l63 lab=c0_s4}
C {devices/lab_pin.sym} 900 400 0 0 {name=l64 lab=vss}
C {devices/nmos4.sym} 1140 400 0 0 {name=Mc09 model=nmos_lvt w=1 l=20n extra="nfin=2 asej=1.84e-15 adej=1.84e-15 psej=1.36e-07 pdej=1.36e-07" m=1}
C {devices/lab_pin.sym} 1160 370 0 0 {name=l65 lab=c0_s4}
C {devices/lab_pin.sym} 1120 400 0 0 {name=l66 lab=c0_b}
C {devices/lab_pin.sym} 1160 430 0 0 {name=l67 lab=vss}
C {devices/lab_pin.sym} 1160 400 0 0 {name=l68 lab=vss}
C {devices/pmos4.sym} 1400 400 0 0 {name=Mc0op model=pmos_lvt w=1 l=20n extra="nfin=2 asej=1.84e-15 adej=1.84e-15 psej=1.36e-07 pdej=1.36e-07" m=1}
C {devices/lab_pin.sym} 1420 370 0 0 {name=l69 lab=vdd}
C {devices/lab_pin.sym} 1380 400 0 0 {name=l70 lab=c0_qb}
C {devices/lab_pin.sym} 1420 430 0 0 {name=l71 lab=q0}
C {devices/lab_pin.sym} 1420 400 0 0 {name=l72 lab=vdd}
T {2 fins drive the next stage and its wire} 1440 440 0 0 0.2 0.2 {}
C {devices/nmos4.sym} 100 600 0 0 {name=Mc0on model=nmos_lvt w=1 l=20n extra="nfin=2 asej=1.84e-15 adej=1.84e-15 psej=1.36e-07 pdej=1.36e-07" m=1}
C {devices/lab_pin.sym} 120 570 0 0 {name=l73 lab=q0}
C {devices/lab_pin.sym} 80 600 0 0 {name=l74 lab=c0_qb}
C {devices/lab_pin.sym} 120 630 0 0 {name=l75 lab=vss}
C {devices/lab_pin.sym} 120 600 0 0 {name=l76 lab=vss}
C {devices/pmos4.sym} 360 600 0 0 {name=Mc11 model=pmos_lvt w=1 l=20n extra="nfin=2 asej=1.84e-15 adej=1.84e-15 psej=1.36e-07 pdej=1.36e-07" m=1}
C {devices/lab_pin.sym} 380 570 0 0 {name=l77 lab=vdd}
C {devices/lab_pin.sym} 340 600 0 0 {name=l78 lab=q0}
C {devices/lab_pin.sym} 380 630 0 0 {name=l79 lab=c1_s1}
C {devices/lab_pin.sym} 380 600 0 0 {name=l80 lab=vdd}
T {two fins in every stage: a 156 ps cycle leaves slack at ss} 400 640 0 0 0.2 0.2 {}
C {devices/pmos4.sym} 620 600 0 0 {name=Mc12 model=pmos_lvt w=1 l=20n extra="nfin=2 asej=1.84e-15 adej=1.84e-15 psej=1.36e-07 pdej=1.36e-07" m=1}
C {devices/lab_pin.sym} 640 570 0 0 {name=l81 lab=c1_s1}
C {devices/lab_pin.sym} 600 600 0 0 {name=l82 lab=clk}
C {devices/lab_pin.sym} 640 630 0 0 {name=l83 lab=c1_a}
C {devices/lab_pin.sym} 640 600 0 0 {name=l84 lab=vdd}
C {devices/nmos4.sym} 880 600 0 0 {name=Mc13 model=nmos_lvt w=1 l=20n extra="nfin=2 asej=1.84e-15 adej=1.84e-15 psej=1.36e-07 pdej=1.36e-07" m=1}
C {devices/lab_pin.sym} 900 570 0 0 {name=l85 lab=c1_a}
C {devices/lab_pin.sym} 860 600 0 0 {name=l86 lab=q0}
C {devices/lab_pin.sym} 900 630 0 0 {name=l87 lab=vss}
C {devices/lab_pin.sym} 900 600 0 0 {name=l88 lab=vss}
C {devices/pmos4.sym} 1140 600 0 0 {name=Mc14 model=pmos_lvt w=1 l=20n extra="nfin=2 asej=1.84e-15 adej=1.84e-15 psej=1.36e-07 pdej=1.36e-07" m=1}
C {devices/lab_pin.sym} 1160 570 0 0 {name=l89 lab=vdd}
C {devices/lab_pin.sym} 1120 600 0 0 {name=l90 lab=clk}
C {devices/lab_pin.sym} 1160 630 0 0 {name=l91 lab=c1_s2}
C {devices/lab_pin.sym} 1160 600 0 0 {name=l92 lab=vdd}
C {devices/pmos4.sym} 1400 600 0 0 {name=Mc14r model=pmos_lvt w=1 l=20n extra="nfin=2 asej=1.84e-15 adej=1.84e-15 psej=1.36e-07 pdej=1.36e-07" m=1}
C {devices/lab_pin.sym} 1420 570 0 0 {name=l93 lab=c1_s2}
C {devices/lab_pin.sym} 1380 600 0 0 {name=l94 lab=rst}
C {devices/lab_pin.sym} 1420 630 0 0 {name=l95 lab=c1_b}
C {devices/lab_pin.sym} 1420 600 0 0 {name=l96 lab=vdd}
T {reset blocks the precharge} 1440 640 0 0 0.2 0.2 {}
C {devices/nmos4.sym} 100 800 0 0 {name=Mc15r model=nmos_lvt w=1 l=20n extra="nfin=1 asej=9.2e-16 adej=9.2e-16 psej=6.8e-08 pdej=6.8e-08" m=1}
C {devices/lab_pin.sym} 120 770 0 0 {name=l97 lab=c1_b}
C {devices/lab_pin.sym} 80 800 0 0 {name=l98 lab=rst}
C {devices/lab_pin.sym} 120 830 0 0 {name=l99 lab=vss}
C {devices/lab_pin.sym} 120 800 0 0 {name=l100 lab=vss}
T {reset pulls stage two low, so qb stays high} 140 840 0 0 0.2 0.2 {}
C {devices/nmos4.sym} 360 800 0 0 {name=Mc15 model=nmos_lvt w=1 l=20n extra="nfin=2 asej=1.84e-15 adej=1.84e-15 psej=1.36e-07 pdej=1.36e-07" m=1}
C {devices/lab_pin.sym} 380 770 0 0 {name=l101 lab=c1_b}
C {devices/lab_pin.sym} 340 800 0 0 {name=l102 lab=c1_a}
C {devices/lab_pin.sym} 380 830 0 0 {name=l103 lab=c1_s3}
C {devices/lab_pin.sym} 380 800 0 0 {name=l104 lab=vss}
T {stage two discharges before qb can dip} 400 840 0 0 0.2 0.2 {}
C {devices/nmos4.sym} 620 800 0 0 {name=Mc16 model=nmos_lvt w=1 l=20n extra="nfin=2 asej=1.84e-15 adej=1.84e-15 psej=1.36e-07 pdej=1.36e-07" m=1}
C {devices/lab_pin.sym} 640 770 0 0 {name=l105 lab=c1_s3}
C {devices/lab_pin.sym} 600 800 0 0 {name=l106 lab=clk}
C {devices/lab_pin.sym} 640 830 0 0 {name=l107 lab=vss}
C {devices/lab_pin.sym} 640 800 0 0 {name=l108 lab=vss}
C {devices/pmos4.sym} 880 800 0 0 {name=Mc17 model=pmos_lvt w=1 l=20n extra="nfin=2 asej=1.84e-15 adej=1.84e-15 psej=1.36e-07 pdej=1.36e-07" m=1}
C {devices/lab_pin.sym} 900 770 0 0 {name=l109 lab=vdd}
C {devices/lab_pin.sym} 860 800 0 0 {name=l110 lab=c1_b}
C {devices/lab_pin.sym} 900 830 0 0 {name=l111 lab=c1_qb}
C {devices/lab_pin.sym} 900 800 0 0 {name=l112 lab=vdd}
C {devices/nmos4.sym} 1140 800 0 0 {name=Mc18 model=nmos_lvt w=1 l=20n extra="nfin=2 asej=1.84e-15 adej=1.84e-15 psej=1.36e-07 pdej=1.36e-07" m=1}
C {devices/lab_pin.sym} 1160 770 0 0 {name=l113 lab=c1_qb}
C {devices/lab_pin.sym} 1120 800 0 0 {name=l114 lab=clk}
C {devices/lab_pin.sym} 1160 830 0 0 {name=l115 lab=c1_s4}
C {devices/lab_pin.sym} 1160 800 0 0 {name=l116 lab=vss}
C {devices/nmos4.sym} 1400 800 0 0 {name=Mc19 model=nmos_lvt w=1 l=20n extra="nfin=2 asej=1.84e-15 adej=1.84e-15 psej=1.36e-07 pdej=1.36e-07" m=1}
C {devices/lab_pin.sym} 1420 770 0 0 {name=l117 lab=c1_s4}
C {devices/lab_pin.sym} 1380 800 0 0 {name=l118 lab=c1_b}
C {devices/lab_pin.sym} 1420 830 0 0 {name=l119 lab=vss}
C {devices/lab_pin.sym} 1420 800 0 0 {name=l120 lab=vss}
C {devices/pmos4.sym} 100 1000 0 0 {name=Mc1op model=pmos_lvt w=1 l=20n extra="nfin=2 asej=1.84e-15 adej=1.84e-15 psej=1.36e-07 pdej=1.36e-07" m=1}
C {devices/lab_pin.sym} 120 970 0 0 {name=l121 lab=vdd}
C {devices/lab_pin.sym} 80 1000 0 0 {name=l122 lab=c1_qb}
C {devices/lab_pin.sym} 120 1030 0 0 {name=l123 lab=q1}
C {devices/lab_pin.sym} 120 1000 0 0 {name=l124 lab=vdd}
T {2 fins drive the next stage and its wire} 140 1040 0 0 0.2 0.2 {}
C {devices/nmos4.sym} 360 1000 0 0 {name=Mc1on model=nmos_lvt w=1 l=20n extra="nfin=2 asej=1.84e-15 adej=1.84e-15 psej=1.36e-07 pdej=1.36e-07" m=1}
C {devices/lab_pin.sym} 380 970 0 0 {name=l125 lab=q1}
C {devices/lab_pin.sym} 340 1000 0 0 {name=l126 lab=c1_qb}
C {devices/lab_pin.sym} 380 1030 0 0 {name=l127 lab=vss}
C {devices/lab_pin.sym} 380 1000 0 0 {name=l128 lab=vss}
C {devices/pmos4.sym} 620 1000 0 0 {name=Mc21 model=pmos_lvt w=1 l=20n extra="nfin=2 asej=1.84e-15 adej=1.84e-15 psej=1.36e-07 pdej=1.36e-07" m=1}
C {devices/lab_pin.sym} 640 970 0 0 {name=l129 lab=vdd}
C {devices/lab_pin.sym} 600 1000 0 0 {name=l130 lab=q1}
C {devices/lab_pin.sym} 640 1030 0 0 {name=l131 lab=c2_s1}
C {devices/lab_pin.sym} 640 1000 0 0 {name=l132 lab=vdd}
T {two fins in every stage: a 156 ps cycle leaves slack at ss} 660 1040 0 0 0.2 0.2 {}
C {devices/pmos4.sym} 880 1000 0 0 {name=Mc22 model=pmos_lvt w=1 l=20n extra="nfin=2 asej=1.84e-15 adej=1.84e-15 psej=1.36e-07 pdej=1.36e-07" m=1}
C {devices/lab_pin.sym} 900 970 0 0 {name=l133 lab=c2_s1}
C {devices/lab_pin.sym} 860 1000 0 0 {name=l134 lab=clk}
C {devices/lab_pin.sym} 900 1030 0 0 {name=l135 lab=c2_a}
C {devices/lab_pin.sym} 900 1000 0 0 {name=l136 lab=vdd}
C {devices/nmos4.sym} 1140 1000 0 0 {name=Mc23 model=nmos_lvt w=1 l=20n extra="nfin=2 asej=1.84e-15 adej=1.84e-15 psej=1.36e-07 pdej=1.36e-07" m=1}
C {devices/lab_pin.sym} 1160 970 0 0 {name=l137 lab=c2_a}
C {devices/lab_pin.sym} 1120 1000 0 0 {name=l138 lab=q1}
C {devices/lab_pin.sym} 1160 1030 0 0 {name=l139 lab=vss}
C {devices/lab_pin.sym} 1160 1000 0 0 {name=l140 lab=vss}
C {devices/pmos4.sym} 1400 1000 0 0 {name=Mc24 model=pmos_lvt w=1 l=20n extra="nfin=2 asej=1.84e-15 adej=1.84e-15 psej=1.36e-07 pdej=1.36e-07" m=1}
C {devices/lab_pin.sym} 1420 970 0 0 {name=l141 lab=vdd}
C {devices/lab_pin.sym} 1380 1000 0 0 {name=l142 lab=clk}
C {devices/lab_pin.sym} 1420 1030 0 0 {name=l143 lab=c2_s2}
C {devices/lab_pin.sym} 1420 1000 0 0 {name=l144 lab=vdd}
C {devices/pmos4.sym} 100 1200 0 0 {name=Mc24r model=pmos_lvt w=1 l=20n extra="nfin=2 asej=1.84e-15 adej=1.84e-15 psej=1.36e-07 pdej=1.36e-07" m=1}
C {devices/lab_pin.sym} 120 1170 0 0 {name=l145 lab=c2_s2}
C {devices/lab_pin.sym} 80 1200 0 0 {name=l146 lab=rst}
C {devices/lab_pin.sym} 120 1230 0 0 {name=l147 lab=c2_b}
C {devices/lab_pin.sym} 120 1200 0 0 {name=l148 lab=vdd}
T {reset blocks the precharge} 140 1240 0 0 0.2 0.2 {}
C {devices/nmos4.sym} 360 1200 0 0 {name=Mc25r model=nmos_lvt w=1 l=20n extra="nfin=1 asej=9.2e-16 adej=9.2e-16 psej=6.8e-08 pdej=6.8e-08" m=1}
C {devices/lab_pin.sym} 380 1170 0 0 {name=l149 lab=c2_b}
C {devices/lab_pin.sym} 340 1200 0 0 {name=l150 lab=rst}
C {devices/lab_pin.sym} 380 1230 0 0 {name=l151 lab=vss}
C {devices/lab_pin.sym} 380 1200 0 0 {name=l152 lab=vss}
T {reset pulls stage two low, so qb stays high} 400 1240 0 0 0.2 0.2 {}
C {devices/nmos4.sym} 620 1200 0 0 {name=Mc25 model=nmos_lvt w=1 l=20n extra="nfin=2 asej=1.84e-15 adej=1.84e-15 psej=1.36e-07 pdej=1.36e-07" m=1}
C {devices/lab_pin.sym} 640 1170 0 0 {name=l153 lab=c2_b}
C {devices/lab_pin.sym} 600 1200 0 0 {name=l154 lab=c2_a}
C {devices/lab_pin.sym} 640 1230 0 0 {name=l155 lab=c2_s3}
C {devices/lab_pin.sym} 640 1200 0 0 {name=l156 lab=vss}
T {stage two discharges before qb can dip} 660 1240 0 0 0.2 0.2 {}
C {devices/nmos4.sym} 880 1200 0 0 {name=Mc26 model=nmos_lvt w=1 l=20n extra="nfin=2 asej=1.84e-15 adej=1.84e-15 psej=1.36e-07 pdej=1.36e-07" m=1}
C {devices/lab_pin.sym} 900 1170 0 0 {name=l157 lab=c2_s3}
C {devices/lab_pin.sym} 860 1200 0 0 {name=l158 lab=clk}
C {devices/lab_pin.sym} 900 1230 0 0 {name=l159 lab=vss}
C {devices/lab_pin.sym} 900 1200 0 0 {name=l160 lab=vss}
C {devices/pmos4.sym} 1140 1200 0 0 {name=Mc27 model=pmos_lvt w=1 l=20n extra="nfin=2 asej=1.84e-15 adej=1.84e-15 psej=1.36e-07 pdej=1.36e-07" m=1}
C {devices/lab_pin.sym} 1160 1170 0 0 {name=l161 lab=vdd}
C {devices/lab_pin.sym} 1120 1200 0 0 {name=l162 lab=c2_b}
C {devices/lab_pin.sym} 1160 1230 0 0 {name=l163 lab=c2_qb}
C {devices/lab_pin.sym} 1160 1200 0 0 {name=l164 lab=vdd}
C {devices/nmos4.sym} 1400 1200 0 0 {name=Mc28 model=nmos_lvt w=1 l=20n extra="nfin=2 asej=1.84e-15 adej=1.84e-15 psej=1.36e-07 pdej=1.36e-07" m=1}
C {devices/lab_pin.sym} 1420 1170 0 0 {name=l165 lab=c2_qb}
C {devices/lab_pin.sym} 1380 1200 0 0 {name=l166 lab=clk}
C {devices/lab_pin.sym} 1420 1230 0 0 {name=l167 lab=c2_s4}
C {devices/lab_pin.sym} 1420 1200 0 0 {name=l168 lab=vss}
C {devices/nmos4.sym} 100 1400 0 0 {name=Mc29 model=nmos_lvt w=1 l=20n extra="nfin=2 asej=1.84e-15 adej=1.84e-15 psej=1.36e-07 pdej=1.36e-07" m=1}
C {devices/lab_pin.sym} 120 1370 0 0 {name=l169 lab=c2_s4}
C {devices/lab_pin.sym} 80 1400 0 0 {name=l170 lab=c2_b}
C {devices/lab_pin.sym} 120 1430 0 0 {name=l171 lab=vss}
C {devices/lab_pin.sym} 120 1400 0 0 {name=l172 lab=vss}
C {devices/pmos4.sym} 360 1400 0 0 {name=Mc2op model=pmos_lvt w=1 l=20n extra="nfin=2 asej=1.84e-15 adej=1.84e-15 psej=1.36e-07 pdej=1.36e-07" m=1}
C {devices/lab_pin.sym} 380 1370 0 0 {name=l173 lab=vdd}
C {devices/lab_pin.sym} 340 1400 0 0 {name=l174 lab=c2_qb}
C {devices/lab_pin.sym} 380 1430 0 0 {name=l175 lab=q2}
C {devices/lab_pin.sym} 380 1400 0 0 {name=l176 lab=vdd}
T {2 fins drive the next stage and its wire} 400 1440 0 0 0.2 0.2 {}
C {devices/nmos4.sym} 620 1400 0 0 {name=Mc2on model=nmos_lvt w=1 l=20n extra="nfin=2 asej=1.84e-15 adej=1.84e-15 psej=1.36e-07 pdej=1.36e-07" m=1}
C {devices/lab_pin.sym} 640 1370 0 0 {name=l177 lab=q2}
C {devices/lab_pin.sym} 600 1400 0 0 {name=l178 lab=c2_qb}
C {devices/lab_pin.sym} 640 1430 0 0 {name=l179 lab=vss}
C {devices/lab_pin.sym} 640 1400 0 0 {name=l180 lab=vss}
C {devices/pmos4.sym} 880 1400 0 0 {name=Mglpa model=pmos_lvt w=1 l=20n extra="nfin=2 asej=1.84e-15 adej=1.84e-15 psej=1.36e-07 pdej=1.36e-07" m=1}
C {devices/lab_pin.sym} 900 1370 0 0 {name=l181 lab=vdd}
C {devices/lab_pin.sym} 860 1400 0 0 {name=l182 lab=q1}
C {devices/lab_pin.sym} 900 1430 0 0 {name=l183 lab=sel_n}
C {devices/lab_pin.sym} 900 1400 0 0 {name=l184 lab=vdd}
C {devices/pmos4.sym} 1140 1400 0 0 {name=Mglpb model=pmos_lvt w=1 l=20n extra="nfin=2 asej=1.84e-15 adej=1.84e-15 psej=1.36e-07 pdej=1.36e-07" m=1}
C {devices/lab_pin.sym} 1160 1370 0 0 {name=l185 lab=vdd}
C {devices/lab_pin.sym} 1120 1400 0 0 {name=l186 lab=q2}
C {devices/lab_pin.sym} 1160 1430 0 0 {name=l187 lab=sel_n}
C {devices/lab_pin.sym} 1160 1400 0 0 {name=l188 lab=vdd}
C {devices/nmos4.sym} 1400 1400 0 0 {name=Mglna model=nmos_lvt w=1 l=20n extra="nfin=2 asej=1.84e-15 adej=1.84e-15 psej=1.36e-07 pdej=1.36e-07" m=1}
C {devices/lab_pin.sym} 1420 1370 0 0 {name=l189 lab=sel_n}
C {devices/lab_pin.sym} 1380 1400 0 0 {name=l190 lab=q1}
C {devices/lab_pin.sym} 1420 1430 0 0 {name=l191 lab=gl_x}
C {devices/lab_pin.sym} 1420 1400 0 0 {name=l192 lab=vss}
C {devices/nmos4.sym} 100 1600 0 0 {name=Mglnb model=nmos_lvt w=1 l=20n extra="nfin=2 asej=1.84e-15 adej=1.84e-15 psej=1.36e-07 pdej=1.36e-07" m=1}
C {devices/lab_pin.sym} 120 1570 0 0 {name=l193 lab=gl_x}
C {devices/lab_pin.sym} 80 1600 0 0 {name=l194 lab=q2}
C {devices/lab_pin.sym} 120 1630 0 0 {name=l195 lab=vss}
C {devices/lab_pin.sym} 120 1600 0 0 {name=l196 lab=vss}
C {devices/pmos4.sym} 360 1600 0 0 {name=Mbl1p model=pmos_lvt w=1 l=20n extra="nfin=4 asej=3.68e-15 adej=3.68e-15 psej=2.72e-07 pdej=2.72e-07" m=1}
C {devices/lab_pin.sym} 380 1570 0 0 {name=l197 lab=vdd}
C {devices/lab_pin.sym} 340 1600 0 0 {name=l198 lab=sel_n}
C {devices/lab_pin.sym} 380 1630 0 0 {name=l199 lab=load}
C {devices/lab_pin.sym} 380 1600 0 0 {name=l200 lab=vdd}
T {four fins drive five slices and the wire} 400 1640 0 0 0.2 0.2 {}
C {devices/nmos4.sym} 620 1600 0 0 {name=Mbl1n model=nmos_lvt w=1 l=20n extra="nfin=4 asej=3.68e-15 adej=3.68e-15 psej=2.72e-07 pdej=2.72e-07" m=1}
C {devices/lab_pin.sym} 640 1570 0 0 {name=l201 lab=load}
C {devices/lab_pin.sym} 600 1600 0 0 {name=l202 lab=sel_n}
C {devices/lab_pin.sym} 640 1630 0 0 {name=l203 lab=vss}
C {devices/lab_pin.sym} 640 1600 0 0 {name=l204 lab=vss}
C {devices/pmos4.sym} 880 1600 0 0 {name=Mbl2p model=pmos_lvt w=1 l=20n extra="nfin=4 asej=3.68e-15 adej=3.68e-15 psej=2.72e-07 pdej=2.72e-07" m=1}
C {devices/lab_pin.sym} 900 1570 0 0 {name=l205 lab=vdd}
C {devices/lab_pin.sym} 860 1600 0 0 {name=l206 lab=load}
C {devices/lab_pin.sym} 900 1630 0 0 {name=l207 lab=load_n}
C {devices/lab_pin.sym} 900 1600 0 0 {name=l208 lab=vdd}
C {devices/nmos4.sym} 1140 1600 0 0 {name=Mbl2n model=nmos_lvt w=1 l=20n extra="nfin=4 asej=3.68e-15 adej=3.68e-15 psej=2.72e-07 pdej=2.72e-07" m=1}
C {devices/lab_pin.sym} 1160 1570 0 0 {name=l209 lab=load_n}
C {devices/lab_pin.sym} 1120 1600 0 0 {name=l210 lab=load}
C {devices/lab_pin.sym} 1160 1630 0 0 {name=l211 lab=vss}
C {devices/lab_pin.sym} 1160 1600 0 0 {name=l212 lab=vss}
C {devices/pmos4.sym} 1400 1600 0 0 {name=Mbw1p model=pmos_lvt w=1 l=20n extra="nfin=2 asej=1.84e-15 adej=1.84e-15 psej=1.36e-07 pdej=1.36e-07" m=1}
C {devices/lab_pin.sym} 1420 1570 0 0 {name=l213 lab=vdd}
C {devices/lab_pin.sym} 1380 1600 0 0 {name=l214 lab=q0}
C {devices/lab_pin.sym} 1420 1630 0 0 {name=l215 lab=word_mid}
C {devices/lab_pin.sym} 1420 1600 0 0 {name=l216 lab=vdd}
C {devices/nmos4.sym} 100 1800 0 0 {name=Mbw1n model=nmos_lvt w=1 l=20n extra="nfin=2 asej=1.84e-15 adej=1.84e-15 psej=1.36e-07 pdej=1.36e-07" m=1}
C {devices/lab_pin.sym} 120 1770 0 0 {name=l217 lab=word_mid}
C {devices/lab_pin.sym} 80 1800 0 0 {name=l218 lab=q0}
C {devices/lab_pin.sym} 120 1830 0 0 {name=l219 lab=vss}
C {devices/lab_pin.sym} 120 1800 0 0 {name=l220 lab=vss}
C {devices/pmos4.sym} 360 1800 0 0 {name=Mbw2p model=pmos_lvt w=1 l=20n extra="nfin=4 asej=3.68e-15 adej=3.68e-15 psej=2.72e-07 pdej=2.72e-07" m=1}
C {devices/lab_pin.sym} 380 1770 0 0 {name=l221 lab=vdd}
C {devices/lab_pin.sym} 340 1800 0 0 {name=l222 lab=word_mid}
C {devices/lab_pin.sym} 380 1830 0 0 {name=l223 lab=word_clk}
C {devices/lab_pin.sym} 380 1800 0 0 {name=l224 lab=vdd}
T {four fins drive the logic clock input} 400 1840 0 0 0.2 0.2 {}
C {devices/nmos4.sym} 620 1800 0 0 {name=Mbw2n model=nmos_lvt w=1 l=20n extra="nfin=4 asej=3.68e-15 adej=3.68e-15 psej=2.72e-07 pdej=2.72e-07" m=1}
C {devices/lab_pin.sym} 640 1770 0 0 {name=l225 lab=word_clk}
C {devices/lab_pin.sym} 600 1800 0 0 {name=l226 lab=word_mid}
C {devices/lab_pin.sym} 640 1830 0 0 {name=l227 lab=vss}
C {devices/lab_pin.sym} 640 1800 0 0 {name=l228 lab=vss}
C {devices/pmos4.sym} 880 1800 0 0 {name=Mr1 model=pmos_lvt w=1 l=20n extra="nfin=2 asej=1.84e-15 adej=1.84e-15 psej=1.36e-07 pdej=1.36e-07" m=1}
C {devices/lab_pin.sym} 900 1770 0 0 {name=l229 lab=vdd}
C {devices/lab_pin.sym} 860 1800 0 0 {name=l230 lab=sel_n}
C {devices/lab_pin.sym} 900 1830 0 0 {name=l231 lab=r_s1}
C {devices/lab_pin.sym} 900 1800 0 0 {name=l232 lab=vdd}
T {two fins in every stage: a 156 ps cycle leaves slack at ss} 920 1840 0 0 0.2 0.2 {}
C {devices/pmos4.sym} 1140 1800 0 0 {name=Mr2 model=pmos_lvt w=1 l=20n extra="nfin=2 asej=1.84e-15 adej=1.84e-15 psej=1.36e-07 pdej=1.36e-07" m=1}
C {devices/lab_pin.sym} 1160 1770 0 0 {name=l233 lab=r_s1}
C {devices/lab_pin.sym} 1120 1800 0 0 {name=l234 lab=clk_n}
C {devices/lab_pin.sym} 1160 1830 0 0 {name=l235 lab=r_a}
C {devices/lab_pin.sym} 1160 1800 0 0 {name=l236 lab=vdd}
C {devices/nmos4.sym} 1400 1800 0 0 {name=Mr3 model=nmos_lvt w=1 l=20n extra="nfin=2 asej=1.84e-15 adej=1.84e-15 psej=1.36e-07 pdej=1.36e-07" m=1}
C {devices/lab_pin.sym} 1420 1770 0 0 {name=l237 lab=r_a}
C {devices/lab_pin.sym} 1380 1800 0 0 {name=l238 lab=sel_n}
C {devices/lab_pin.sym} 1420 1830 0 0 {name=l239 lab=vss}
C {devices/lab_pin.sym} 1420 1800 0 0 {name=l240 lab=vss}
C {devices/pmos4.sym} 100 2000 0 0 {name=Mr4 model=pmos_lvt w=1 l=20n extra="nfin=2 asej=1.84e-15 adej=1.84e-15 psej=1.36e-07 pdej=1.36e-07" m=1}
C {devices/lab_pin.sym} 120 1970 0 0 {name=l241 lab=vdd}
C {devices/lab_pin.sym} 80 2000 0 0 {name=l242 lab=clk_n}
C {devices/lab_pin.sym} 120 2030 0 0 {name=l243 lab=r_b}
C {devices/lab_pin.sym} 120 2000 0 0 {name=l244 lab=vdd}
C {devices/nmos4.sym} 360 2000 0 0 {name=Mr5 model=nmos_lvt w=1 l=20n extra="nfin=2 asej=1.84e-15 adej=1.84e-15 psej=1.36e-07 pdej=1.36e-07" m=1}
C {devices/lab_pin.sym} 380 1970 0 0 {name=l245 lab=r_b}
C {devices/lab_pin.sym} 340 2000 0 0 {name=l246 lab=r_a}
C {devices/lab_pin.sym} 380 2030 0 0 {name=l247 lab=r_s3}
C {devices/lab_pin.sym} 380 2000 0 0 {name=l248 lab=vss}
T {stage two discharges before qb can dip} 400 2040 0 0 0.2 0.2 {}
C {devices/nmos4.sym} 620 2000 0 0 {name=Mr6 model=nmos_lvt w=1 l=20n extra="nfin=2 asej=1.84e-15 adej=1.84e-15 psej=1.36e-07 pdej=1.36e-07" m=1}
C {devices/lab_pin.sym} 640 1970 0 0 {name=l249 lab=r_s3}
C {devices/lab_pin.sym} 600 2000 0 0 {name=l250 lab=clk_n}
C {devices/lab_pin.sym} 640 2030 0 0 {name=l251 lab=vss}
C {devices/lab_pin.sym} 640 2000 0 0 {name=l252 lab=vss}
C {devices/pmos4.sym} 880 2000 0 0 {name=Mr7 model=pmos_lvt w=1 l=20n extra="nfin=2 asej=1.84e-15 adej=1.84e-15 psej=1.36e-07 pdej=1.36e-07" m=1}
C {devices/lab_pin.sym} 900 1970 0 0 {name=l253 lab=vdd}
C {devices/lab_pin.sym} 860 2000 0 0 {name=l254 lab=r_b}
C {devices/lab_pin.sym} 900 2030 0 0 {name=l255 lab=r_qb}
C {devices/lab_pin.sym} 900 2000 0 0 {name=l256 lab=vdd}
C {devices/nmos4.sym} 1140 2000 0 0 {name=Mr8 model=nmos_lvt w=1 l=20n extra="nfin=2 asej=1.84e-15 adej=1.84e-15 psej=1.36e-07 pdej=1.36e-07" m=1}
C {devices/lab_pin.sym} 1160 1970 0 0 {name=l257 lab=r_qb}
C {devices/lab_pin.sym} 1120 2000 0 0 {name=l258 lab=clk_n}
C {devices/lab_pin.sym} 1160 2030 0 0 {name=l259 lab=r_s4}
C {devices/lab_pin.sym} 1160 2000 0 0 {name=l260 lab=vss}
C {devices/nmos4.sym} 1400 2000 0 0 {name=Mr9 model=nmos_lvt w=1 l=20n extra="nfin=2 asej=1.84e-15 adej=1.84e-15 psej=1.36e-07 pdej=1.36e-07" m=1}
C {devices/lab_pin.sym} 1420 1970 0 0 {name=l261 lab=r_s4}
C {devices/lab_pin.sym} 1380 2000 0 0 {name=l262 lab=r_b}
C {devices/lab_pin.sym} 1420 2030 0 0 {name=l263 lab=vss}
C {devices/lab_pin.sym} 1420 2000 0 0 {name=l264 lab=vss}
C {devices/pmos4.sym} 100 2200 0 0 {name=Mrop model=pmos_lvt w=1 l=20n extra="nfin=2 asej=1.84e-15 adej=1.84e-15 psej=1.36e-07 pdej=1.36e-07" m=1}
C {devices/lab_pin.sym} 120 2170 0 0 {name=l265 lab=vdd}
C {devices/lab_pin.sym} 80 2200 0 0 {name=l266 lab=r_qb}
C {devices/lab_pin.sym} 120 2230 0 0 {name=l267 lab=odd_q}
C {devices/lab_pin.sym} 120 2200 0 0 {name=l268 lab=vdd}
T {2 fins drive the next stage and its wire} 140 2240 0 0 0.2 0.2 {}
C {devices/nmos4.sym} 360 2200 0 0 {name=Mron model=nmos_lvt w=1 l=20n extra="nfin=2 asej=1.84e-15 adej=1.84e-15 psej=1.36e-07 pdej=1.36e-07" m=1}
C {devices/lab_pin.sym} 380 2170 0 0 {name=l269 lab=odd_q}
C {devices/lab_pin.sym} 340 2200 0 0 {name=l270 lab=r_qb}
C {devices/lab_pin.sym} 380 2230 0 0 {name=l271 lab=vss}
C {devices/lab_pin.sym} 380 2200 0 0 {name=l272 lab=vss}
C {devices/pmos4.sym} 620 2200 0 0 {name=Mbo1p model=pmos_lvt w=1 l=20n extra="nfin=4 asej=3.68e-15 adej=3.68e-15 psej=2.72e-07 pdej=2.72e-07" m=1}
C {devices/lab_pin.sym} 640 2170 0 0 {name=l273 lab=vdd}
C {devices/lab_pin.sym} 600 2200 0 0 {name=l274 lab=odd_q}
C {devices/lab_pin.sym} 640 2230 0 0 {name=l275 lab=load_odd}
C {devices/lab_pin.sym} 640 2200 0 0 {name=l276 lab=vdd}
T {four fins drive five slices and the wire} 660 2240 0 0 0.2 0.2 {}
C {devices/nmos4.sym} 880 2200 0 0 {name=Mbo1n model=nmos_lvt w=1 l=20n extra="nfin=4 asej=3.68e-15 adej=3.68e-15 psej=2.72e-07 pdej=2.72e-07" m=1}
C {devices/lab_pin.sym} 900 2170 0 0 {name=l277 lab=load_odd}
C {devices/lab_pin.sym} 860 2200 0 0 {name=l278 lab=odd_q}
C {devices/lab_pin.sym} 900 2230 0 0 {name=l279 lab=vss}
C {devices/lab_pin.sym} 900 2200 0 0 {name=l280 lab=vss}
C {devices/pmos4.sym} 1140 2200 0 0 {name=Mbo2p model=pmos_lvt w=1 l=20n extra="nfin=4 asej=3.68e-15 adej=3.68e-15 psej=2.72e-07 pdej=2.72e-07" m=1}
C {devices/lab_pin.sym} 1160 2170 0 0 {name=l281 lab=vdd}
C {devices/lab_pin.sym} 1120 2200 0 0 {name=l282 lab=load_odd}
C {devices/lab_pin.sym} 1160 2230 0 0 {name=l283 lab=load_odd_n}
C {devices/lab_pin.sym} 1160 2200 0 0 {name=l284 lab=vdd}
C {devices/nmos4.sym} 1400 2200 0 0 {name=Mbo2n model=nmos_lvt w=1 l=20n extra="nfin=4 asej=3.68e-15 adej=3.68e-15 psej=2.72e-07 pdej=2.72e-07" m=1}
C {devices/lab_pin.sym} 1420 2170 0 0 {name=l285 lab=load_odd_n}
C {devices/lab_pin.sym} 1380 2200 0 0 {name=l286 lab=load_odd}
C {devices/lab_pin.sym} 1420 2230 0 0 {name=l287 lab=vss}
C {devices/lab_pin.sym} 1420 2200 0 0 {name=l288 lab=vss}
C {devices/capa.sym} 100 2500 0 0 {name=C1 value="\{0.15f*wscale\}" m=1}
C {devices/lab_pin.sym} 100 2470 0 0 {name=l289 lab=rst}
C {devices/lab_pin.sym} 100 2530 0 0 {name=l290 lab=vss}
C {devices/capa.sym} 220 2500 0 0 {name=C2 value="\{0.15f*wscale\}" m=1}
C {devices/lab_pin.sym} 220 2470 0 0 {name=l291 lab=next0}
C {devices/lab_pin.sym} 220 2530 0 0 {name=l292 lab=vss}
C {devices/capa.sym} 340 2500 0 0 {name=C3 value="\{0.15f*wscale\}" m=1}
C {devices/lab_pin.sym} 340 2470 0 0 {name=l293 lab=q0}
C {devices/lab_pin.sym} 340 2530 0 0 {name=l294 lab=vss}
C {devices/capa.sym} 460 2500 0 0 {name=C4 value="\{0.15f*wscale\}" m=1}
C {devices/lab_pin.sym} 460 2470 0 0 {name=l295 lab=q1}
C {devices/lab_pin.sym} 460 2530 0 0 {name=l296 lab=vss}
C {devices/capa.sym} 580 2500 0 0 {name=C5 value="\{0.15f*wscale\}" m=1}
C {devices/lab_pin.sym} 580 2470 0 0 {name=l297 lab=q2}
C {devices/lab_pin.sym} 580 2530 0 0 {name=l298 lab=vss}
C {devices/capa.sym} 700 2500 0 0 {name=C6 value="\{0.15f*wscale\}" m=1}
C {devices/lab_pin.sym} 700 2470 0 0 {name=l299 lab=sel_n}
C {devices/lab_pin.sym} 700 2530 0 0 {name=l300 lab=vss}
C {devices/capa.sym} 820 2500 0 0 {name=C7 value="\{0.15f*wscale\}" m=1}
C {devices/lab_pin.sym} 820 2470 0 0 {name=l301 lab=word_mid}
C {devices/lab_pin.sym} 820 2530 0 0 {name=l302 lab=vss}
C {devices/capa.sym} 940 2500 0 0 {name=C8 value="\{0.15f*wscale\}" m=1}
C {devices/lab_pin.sym} 940 2470 0 0 {name=l303 lab=odd_q}
C {devices/lab_pin.sym} 940 2530 0 0 {name=l304 lab=vss}
C {devices/capa.sym} 100 2620 0 0 {name=C9 value="\{0.15f*wscale\}" m=1}
C {devices/lab_pin.sym} 100 2590 0 0 {name=l305 lab=gf_x}
C {devices/lab_pin.sym} 100 2650 0 0 {name=l306 lab=vss}
C {devices/capa.sym} 220 2620 0 0 {name=C10 value="\{0.15f*wscale\}" m=1}
C {devices/lab_pin.sym} 220 2590 0 0 {name=l307 lab=c0_s1}
C {devices/lab_pin.sym} 220 2650 0 0 {name=l308 lab=vss}
C {devices/capa.sym} 340 2620 0 0 {name=C11 value="\{0.15f*wscale\}" m=1}
C {devices/lab_pin.sym} 340 2590 0 0 {name=l309 lab=c0_a}
C {devices/lab_pin.sym} 340 2650 0 0 {name=l310 lab=vss}
C {devices/capa.sym} 460 2620 0 0 {name=C12 value="\{0.15f*wscale\}" m=1}
C {devices/lab_pin.sym} 460 2590 0 0 {name=l311 lab=c0_b}
C {devices/lab_pin.sym} 460 2650 0 0 {name=l312 lab=vss}
C {devices/capa.sym} 580 2620 0 0 {name=C13 value="\{0.15f*wscale\}" m=1}
C {devices/lab_pin.sym} 580 2590 0 0 {name=l313 lab=c0_s3}
C {devices/lab_pin.sym} 580 2650 0 0 {name=l314 lab=vss}
C {devices/capa.sym} 700 2620 0 0 {name=C14 value="\{0.15f*wscale\}" m=1}
C {devices/lab_pin.sym} 700 2590 0 0 {name=l315 lab=c0_qb}
C {devices/lab_pin.sym} 700 2650 0 0 {name=l316 lab=vss}
C {devices/capa.sym} 820 2620 0 0 {name=C15 value="\{0.15f*wscale\}" m=1}
C {devices/lab_pin.sym} 820 2590 0 0 {name=l317 lab=c0_s4}
C {devices/lab_pin.sym} 820 2650 0 0 {name=l318 lab=vss}
C {devices/capa.sym} 940 2620 0 0 {name=C16 value="\{0.15f*wscale\}" m=1}
C {devices/lab_pin.sym} 940 2590 0 0 {name=l319 lab=c0_s2}
C {devices/lab_pin.sym} 940 2650 0 0 {name=l320 lab=vss}
C {devices/capa.sym} 100 2740 0 0 {name=C17 value="\{0.15f*wscale\}" m=1}
C {devices/lab_pin.sym} 100 2710 0 0 {name=l321 lab=c1_s1}
C {devices/lab_pin.sym} 100 2770 0 0 {name=l322 lab=vss}
C {devices/capa.sym} 220 2740 0 0 {name=C18 value="\{0.15f*wscale\}" m=1}
C {devices/lab_pin.sym} 220 2710 0 0 {name=l323 lab=c1_a}
C {devices/lab_pin.sym} 220 2770 0 0 {name=l324 lab=vss}
C {devices/capa.sym} 340 2740 0 0 {name=C19 value="\{0.15f*wscale\}" m=1}
C {devices/lab_pin.sym} 340 2710 0 0 {name=l325 lab=c1_b}
C {devices/lab_pin.sym} 340 2770 0 0 {name=l326 lab=vss}
C {devices/capa.sym} 460 2740 0 0 {name=C20 value="\{0.15f*wscale\}" m=1}
C {devices/lab_pin.sym} 460 2710 0 0 {name=l327 lab=c1_s3}
C {devices/lab_pin.sym} 460 2770 0 0 {name=l328 lab=vss}
C {devices/capa.sym} 580 2740 0 0 {name=C21 value="\{0.15f*wscale\}" m=1}
C {devices/lab_pin.sym} 580 2710 0 0 {name=l329 lab=c1_qb}
C {devices/lab_pin.sym} 580 2770 0 0 {name=l330 lab=vss}
C {devices/capa.sym} 700 2740 0 0 {name=C22 value="\{0.15f*wscale\}" m=1}
C {devices/lab_pin.sym} 700 2710 0 0 {name=l331 lab=c1_s4}
C {devices/lab_pin.sym} 700 2770 0 0 {name=l332 lab=vss}
C {devices/capa.sym} 820 2740 0 0 {name=C23 value="\{0.15f*wscale\}" m=1}
C {devices/lab_pin.sym} 820 2710 0 0 {name=l333 lab=c1_s2}
C {devices/lab_pin.sym} 820 2770 0 0 {name=l334 lab=vss}
C {devices/capa.sym} 940 2740 0 0 {name=C24 value="\{0.15f*wscale\}" m=1}
C {devices/lab_pin.sym} 940 2710 0 0 {name=l335 lab=c2_s1}
C {devices/lab_pin.sym} 940 2770 0 0 {name=l336 lab=vss}
C {devices/capa.sym} 100 2860 0 0 {name=C25 value="\{0.15f*wscale\}" m=1}
C {devices/lab_pin.sym} 100 2830 0 0 {name=l337 lab=c2_a}
C {devices/lab_pin.sym} 100 2890 0 0 {name=l338 lab=vss}
C {devices/capa.sym} 220 2860 0 0 {name=C26 value="\{0.15f*wscale\}" m=1}
C {devices/lab_pin.sym} 220 2830 0 0 {name=l339 lab=c2_b}
C {devices/lab_pin.sym} 220 2890 0 0 {name=l340 lab=vss}
C {devices/capa.sym} 340 2860 0 0 {name=C27 value="\{0.15f*wscale\}" m=1}
C {devices/lab_pin.sym} 340 2830 0 0 {name=l341 lab=c2_s3}
C {devices/lab_pin.sym} 340 2890 0 0 {name=l342 lab=vss}
C {devices/capa.sym} 460 2860 0 0 {name=C28 value="\{0.15f*wscale\}" m=1}
C {devices/lab_pin.sym} 460 2830 0 0 {name=l343 lab=c2_qb}
C {devices/lab_pin.sym} 460 2890 0 0 {name=l344 lab=vss}
C {devices/capa.sym} 580 2860 0 0 {name=C29 value="\{0.15f*wscale\}" m=1}
C {devices/lab_pin.sym} 580 2830 0 0 {name=l345 lab=c2_s4}
C {devices/lab_pin.sym} 580 2890 0 0 {name=l346 lab=vss}
C {devices/capa.sym} 700 2860 0 0 {name=C30 value="\{0.15f*wscale\}" m=1}
C {devices/lab_pin.sym} 700 2830 0 0 {name=l347 lab=c2_s2}
C {devices/lab_pin.sym} 700 2890 0 0 {name=l348 lab=vss}
C {devices/capa.sym} 820 2860 0 0 {name=C31 value="\{0.15f*wscale\}" m=1}
C {devices/lab_pin.sym} 820 2830 0 0 {name=l349 lab=gl_x}
C {devices/lab_pin.sym} 820 2890 0 0 {name=l350 lab=vss}
C {devices/capa.sym} 940 2860 0 0 {name=C32 value="\{0.15f*wscale\}" m=1}
C {devices/lab_pin.sym} 940 2830 0 0 {name=l351 lab=r_s1}
C {devices/lab_pin.sym} 940 2890 0 0 {name=l352 lab=vss}
C {devices/capa.sym} 100 2980 0 0 {name=C33 value="\{0.15f*wscale\}" m=1}
C {devices/lab_pin.sym} 100 2950 0 0 {name=l353 lab=r_a}
C {devices/lab_pin.sym} 100 3010 0 0 {name=l354 lab=vss}
C {devices/capa.sym} 220 2980 0 0 {name=C34 value="\{0.15f*wscale\}" m=1}
C {devices/lab_pin.sym} 220 2950 0 0 {name=l355 lab=r_b}
C {devices/lab_pin.sym} 220 3010 0 0 {name=l356 lab=vss}
C {devices/capa.sym} 340 2980 0 0 {name=C35 value="\{0.15f*wscale\}" m=1}
C {devices/lab_pin.sym} 340 2950 0 0 {name=l357 lab=r_s3}
C {devices/lab_pin.sym} 340 3010 0 0 {name=l358 lab=vss}
C {devices/capa.sym} 460 2980 0 0 {name=C36 value="\{0.15f*wscale\}" m=1}
C {devices/lab_pin.sym} 460 2950 0 0 {name=l359 lab=r_qb}
C {devices/lab_pin.sym} 460 3010 0 0 {name=l360 lab=vss}
C {devices/capa.sym} 580 2980 0 0 {name=C37 value="\{0.15f*wscale\}" m=1}
C {devices/lab_pin.sym} 580 2950 0 0 {name=l361 lab=r_s4}
C {devices/lab_pin.sym} 580 3010 0 0 {name=l362 lab=vss}
T {load_odd is load retimed on clk_n, so the odd slices load half a cycle after the even ones} -300 -200 0 0 0.3 0.3 {}
