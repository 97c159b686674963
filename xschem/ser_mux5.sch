v {xschem version=3.4.6 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {devices/ipin.sym} -300 0 0 0 {name=p1 lab=clk}
C {devices/ipin.sym} -300 40 0 0 {name=p2 lab=load}
C {devices/ipin.sym} -300 80 0 0 {name=p3 lab=load_n}
C {devices/ipin.sym} -300 120 0 0 {name=p4 lab=par}
C {devices/ipin.sym} -300 160 0 0 {name=p5 lab=shift}
C {devices/opin.sym} -300 200 0 0 {name=p6 lab=q}
C {devices/iopin.sym} -300 240 0 0 {name=p7 lab=vdd}
C {devices/iopin.sym} -300 280 0 0 {name=p8 lab=vss}
C {devices/pmos4.sym} 100 0 0 0 {name=Mglpa model=pmos_lvt w=1 l=20n extra="nfin=2 asej=1.84e-15 adej=1.84e-15 psej=1.36e-07 pdej=1.36e-07" m=1}
C {devices/lab_pin.sym} 120 -30 0 0 {name=l1 lab=vdd}
C {devices/lab_pin.sym} 80 0 0 0 {name=l2 lab=load}
C {devices/lab_pin.sym} 120 30 0 0 {name=l3 lab=par_n}
C {devices/lab_pin.sym} 120 0 0 0 {name=l4 lab=vdd}
T {two-fin NAND-NAND select, settles well inside the cycle} 140 40 0 0 0.2 0.2 {}
C {devices/pmos4.sym} 360 0 0 0 {name=Mglpb model=pmos_lvt w=1 l=20n extra="nfin=2 asej=1.84e-15 adej=1.84e-15 psej=1.36e-07 pdej=1.36e-07" m=1}
C {devices/lab_pin.sym} 380 -30 0 0 {name=l5 lab=vdd}
C {devices/lab_pin.sym} 340 0 0 0 {name=l6 lab=par}
C {devices/lab_pin.sym} 380 30 0 0 {name=l7 lab=par_n}
C {devices/lab_pin.sym} 380 0 0 0 {name=l8 lab=vdd}
C {devices/nmos4.sym} 620 0 0 0 {name=Mglna model=nmos_lvt w=1 l=20n extra="nfin=2 asej=1.84e-15 adej=1.84e-15 psej=1.36e-07 pdej=1.36e-07" m=1}
C {devices/lab_pin.sym} 640 -30 0 0 {name=l9 lab=par_n}
C {devices/lab_pin.sym} 600 0 0 0 {name=l10 lab=load}
C {devices/lab_pin.sym} 640 30 0 0 {name=l11 lab=gl_x}
C {devices/lab_pin.sym} 640 0 0 0 {name=l12 lab=vss}
C {devices/nmos4.sym} 880 0 0 0 {name=Mglnb model=nmos_lvt w=1 l=20n extra="nfin=2 asej=1.84e-15 adej=1.84e-15 psej=1.36e-07 pdej=1.36e-07" m=1}
C {devices/lab_pin.sym} 900 -30 0 0 {name=l13 lab=gl_x}
C {devices/lab_pin.sym} 860 0 0 0 {name=l14 lab=par}
C {devices/lab_pin.sym} 900 30 0 0 {name=l15 lab=vss}
C {devices/lab_pin.sym} 900 0 0 0 {name=l16 lab=vss}
C {devices/pmos4.sym} 1140 0 0 0 {name=Mgspa model=pmos_lvt w=1 l=20n extra="nfin=2 asej=1.84e-15 adej=1.84e-15 psej=1.36e-07 pdej=1.36e-07" m=1}
C {devices/lab_pin.sym} 1160 -30 0 0 {name=l17 lab=vdd}
C {devices/lab_pin.sym} 1120 0 0 0 {name=l18 lab=load_n}
C {devices/lab_pin.sym} 1160 30 0 0 {name=l19 lab=shift_n}
C {devices/lab_pin.sym} 1160 0 0 0 {name=l20 lab=vdd}
C {devices/pmos4.sym} 1400 0 0 0 {name=Mgspb model=pmos_lvt w=1 l=20n extra="nfin=2 asej=1.84e-15 adej=1.84e-15 psej=1.36e-07 pdej=1.36e-07" m=1}
C {devices/lab_pin.sym} 1420 -30 0 0 {name=l21 lab=vdd}
C {devices/lab_pin.sym} 1380 0 0 0 {name=l22 lab=shift}
C {devices/lab_pin.sym} 1420 30 0 0 {name=l23 lab=shift_n}
C {devices/lab_pin.sym} 1420 0 0 0 {name=l24 lab=vdd}
C {devices/nmos4.sym} 100 200 0 0 {name=Mgsna model=nmos_lvt w=1 l=20n extra="nfin=2 asej=1.84e-15 adej=1.84e-15 psej=1.36e-07 pdej=1.36e-07" m=1}
C {devices/lab_pin.sym} 120 170 0 0 {name=l25 lab=shift_n}
C {devices/lab_pin.sym} 80 200 0 0 {name=l26 lab=load_n}
C {devices/lab_pin.sym} 120 230 0 0 {name=l27 lab=gs_x}
C {devices/lab_pin.sym} 120 200 0 0 {name=l28 lab=vss}
C {devices/nmos4.sym} 360 200 0 0 {name=Mgsnb model=nmos_lvt w=1 l=20n extra="nfin=2 asej=1.84e-15 adej=1.84e-15 psej=1.36e-07 pdej=1.36e-07" m=1}
C {devices/lab_pin.sym} 380 170 0 0 {name=l29 lab=gs_x}
C {devices/lab_pin.sym} 340 200 0 0 {name=l30 lab=shift}
C {devices/lab_pin.sym} 380 230 0 0 {name=l31 lab=vss}
C {devices/lab_pin.sym} 380 200 0 0 {name=l32 lab=vss}
C {devices/pmos4.sym} 620 200 0 0 {name=Mgdpa model=pmos_lvt w=1 l=20n extra="nfin=2 asej=1.84e-15 adej=1.84e-15 psej=1.36e-07 pdej=1.36e-07" m=1}
C {devices/lab_pin.sym} 640 170 0 0 {name=l33 lab=vdd}
C {devices/lab_pin.sym} 600 200 0 0 {name=l34 lab=par_n}
C {devices/lab_pin.sym} 640 230 0 0 {name=l35 lab=d}
C {devices/lab_pin.sym} 640 200 0 0 {name=l36 lab=vdd}
C {devices/pmos4.sym} 880 200 0 0 {name=Mgdpb model=pmos_lvt w=1 l=20n extra="nfin=2 asej=1.84e-15 adej=1.84e-15 psej=1.36e-07 pdej=1.36e-07" m=1}
C {devices/lab_pin.sym} 900 170 0 0 {name=l37 lab=vdd}
C {devices/lab_pin.sym} 860 200 0 0 {name=l38 lab=shift_n}
C {devices/lab_pin.sym} 900 230 0 0 {name=l39 lab=d}
C {devices/lab_pin.sym} 900 200 0 0 {name=l40 lab=vdd}
C {devices/nmos4.sym} 1140 200 0 0 {name=Mgdna model=nmos_lvt w=1 l=20n extra="nfin=2 asej=1.84e-15 adej=1.84e-15 psej=1.36e-07 pdej=1.36e-07" m=1}
C {devices/lab_pin.sym} 1160 170 0 0 {name=l41 lab=d}
C {devices/lab_pin.sym} 1120 200 0 0 {name=l42 lab=par_n}
C {devices/lab_pin.sym} 1160 230 0 0 {name=l43 lab=gd_x}
C {devices/lab_pin.sym} 1160 200 0 0 {name=l44 lab=vss}
C {devices/nmos4.sym} 1400 200 0 0 {name=Mgdnb model=nmos_lvt w=1 l=20n extra="nfin=2 asej=1.84e-15 adej=1.84e-15 psej=1.36e-07 pdej=1.36e-07" m=1}
C {devices/lab_pin.sym} 1420 170 0 0 {name=l45 lab=gd_x}
C {devices/lab_pin.sym} 1380 200 0 0 {name=l46 lab=shift_n}
C {devices/lab_pin.sym} 1420 230 0 0 {name=l47 lab=vss}
C {devices/lab_pin.sym} 1420 200 0 0 {name=l48 lab=vss}
C {devices/pmos4.sym} 100 400 0 0 {name=Mf1 model=pmos_lvt w=1 l=20n extra="nfin=2 asej=1.84e-15 adej=1.84e-15 psej=1.36e-07 pdej=1.36e-07" m=1}
C {devices/lab_pin.sym} 120 370 0 0 {name=l49 lab=vdd}
C {devices/lab_pin.sym} 80 400 0 0 {name=l50 lab=d}
C {devices/lab_pin.sym} 120 430 0 0 {name=l51 lab=f_s1}
C {devices/lab_pin.sym} 120 400 0 0 {name=l52 lab=vdd}
T {two fins in every stage: a 156 ps cycle leaves slack at ss} 140 440 0 0 0.2 0.2 {}
C {devices/pmos4.sym} 360 400 0 0 {name=Mf2 model=pmos_lvt w=1 l=20n extra="nfin=2 asej=1.84e-15 adej=1.84e-15 psej=1.36e-07 pdej=1.36e-07" m=1}
C {devices/lab_pin.sym} 380 370 0 0 {name=l53 lab=f_s1}
C {devices/lab_pin.sym} 340 400 0 0 {name=l54 lab=clk}
C {devices/lab_pin.sym} 380 430 0 0 {name=l55 lab=f_a}
C {devices/lab_pin.sym} 380 400 0 0 {name=l56 lab=vdd}
C {devices/nmos4.sym} 620 400 0 0 {name=Mf3 model=nmos_lvt w=1 l=20n extra="nfin=2 asej=1.84e-15 adej=1.84e-15 psej=1.36e-07 pdej=1.36e-07" m=1}
C {devices/lab_pin.sym} 640 370 0 0 {name=l57 lab=f_a}
C {devices/lab_pin.sym} 600 400 0 0 {name=l58 lab=d}
C {devices/lab_pin.sym} 640 430 0 0 {name=l59 lab=vss}
C {devices/lab_pin.sym} 640 400 0 0 {name=l60 lab=vss}
C {devices/pmos4.sym} 880 400 0 0 {name=Mf4 model=pmos_lvt w=1 l=20n extra="nfin=2 asej=1.84e-15 adej=1.84e-15 psej=1.36e-07 pdej=1.36e-07" m=1}
C {devices/lab_pin.sym} 900 370 0 0 {name=l61 lab=vdd}
C {devices/lab_pin.sym} 860 400 0 0 {name=l62 lab=clk}
C {devices/lab_pin.sym} 900 430 0 0 {name=l63 lab=f_b}
C {devices/lab_pin.sym} 900 400 0 0 {name=l64 lab=vdd}
C {devices/nmos4.sym} 1140 400 0 0 {name=Mf5 model=nmos_lvt w=1 l=20n extra="nfin=2 asej=1.84e-15 adej=1.84e-15 psej=1.36e-07 pdej=1.36e-07" m=1}
C {devices/lab_pin.sym} 1160 370 0 0 {name=l65 lab=f_b}
C {devices/lab_pin.sym} 1120 400 0 0 {name=l66 lab=f_a}
C {devices/lab_pin.sym} 1160 430 0 0 {name=l67 lab=f_s3}
C {devices/lab_pin.sym} 1160 400 0 0 {name=l68 lab=vss}
T {stage two discharges before qb can dip} 1180 440 0 0 0.2 0.2 {}
C {devices/nmos4.sym} 1400 400 0 0 {name=Mf6 model=nmos_lvt w=1 l=20n extra="nfin=2 asej=1.84e-15 adej=1.84e-15 psej=1.36e-07 pdej=1.36e-07" m=1}
C {devices/lab_pin.sym} 1420 370 0 0 {name=l69 lab=f_s3}
C {devices/lab_pin.sym} 1380 400 0 0 {name=l70 lab=clk}
C {devices/lab_pin.sym} 1420 430 0 0 {name=l71 lab=vss}
C {devices/lab_pin.sym} 1420 400 0 0 {name=l72 lab=vss}
C {devices/pmos4.sym} 100 600 0 0 {name=Mf7 model=pmos_lvt w=1 l=20n extra="nfin=2 asej=1.84e-15 adej=1.84e-15 psej=1.36e-07 pdej=1.36e-07" m=1}
C {devices/lab_pin.sym} 120 570 0 0 {name=l73 lab=vdd}
C {devices/lab_pin.sym} 80 600 0 0 {name=l74 lab=f_b}
C {devices/lab_pin.sym} 120 630 0 0 {name=l75 lab=f_qb}
C {devices/lab_pin.sym} 120 600 0 0 {name=l76 lab=vdd}
C {devices/nmos4.sym} 360 600 0 0 {name=Mf8 model=nmos_lvt w=1 l=20n extra="nfin=2 asej=1.84e-15 adej=1.84e-15 psej=1.36e-07 pdej=1.36e-07" m=1}
C {devices/lab_pin.sym} 380 570 0 0 {name=l77 lab=f_qb}
C {devices/lab_pin.sym} 340 600 0 0 {name=l78 lab=clk}
C {devices/lab_pin.sym} 380 630 0 0 {name=l79 lab=f_s4}
C {devices/lab_pin.sym} 380 600 0 0 {name=l80 lab=vss}
C {devices/nmos4.sym} 620 600 0 0 {name=Mf9 model=nmos_lvt w=1 l=20n extra="nfin=2 asej=1.84e-15 adej=1.84e-15 psej=1.36e-07 pdej=1.36e-07" m=1}
C {devices/lab_pin.sym} 640 570 0 0 {name=l81 lab=f_s4}
C {devices/lab_pin.sym} 600 600 0 0 {name=l82 lab=f_b}
C {devices/lab_pin.sym} 640 630 0 0 {name=l83 lab=vss}
C {devices/lab_pin.sym} 640 600 0 0 {name=l84 lab=vss}
C {devices/pmos4.sym} 880 600 0 0 {name=Mfop model=pmos_lvt w=1 l=20n extra="nfin=3 asej=2.76e-15 adej=2.76e-15 psej=2.04e-07 pdej=2.04e-07" m=1}
C {devices/lab_pin.sym} 900 570 0 0 {name=l85 lab=vdd}
C {devices/lab_pin.sym} 860 600 0 0 {name=l86 lab=f_qb}
C {devices/lab_pin.sym} 900 630 0 0 {name=l87 lab=q}
C {devices/lab_pin.sym} 900 600 0 0 {name=l88 lab=vdd}
T {3 fins drive the next stage and its wire} 920 640 0 0 0.2 0.2 {}
C {devices/nmos4.sym} 1140 600 0 0 {name=Mfon model=nmos_lvt w=1 l=20n extra="nfin=3 asej=2.76e-15 adej=2.76e-15 psej=2.04e-07 pdej=2.04e-07" m=1}
C {devices/lab_pin.sym} 1160 570 0 0 {name=l89 lab=q}
C {devices/lab_pin.sym} 1120 600 0 0 {name=l90 lab=f_qb}
C {devices/lab_pin.sym} 1160 630 0 0 {name=l91 lab=vss}
C {devices/lab_pin.sym} 1160 600 0 0 {name=l92 lab=vss}
C {devices/capa.sym} 100 900 0 0 {name=C1 value="\{0.15f*wscale\}" m=1}
C {devices/lab_pin.sym} 100 870 0 0 {name=l93 lab=gl_x}
C {devices/lab_pin.sym} 100 930 0 0 {name=l94 lab=vss}
C {devices/capa.sym} 220 900 0 0 {name=C2 value="\{0.15f*wscale\}" m=1}
C {devices/lab_pin.sym} 220 870 0 0 {name=l95 lab=gs_x}
C {devices/lab_pin.sym} 220 930 0 0 {name=l96 lab=vss}
C {devices/capa.sym} 340 900 0 0 {name=C3 value="\{0.15f*wscale\}" m=1}
C {devices/lab_pin.sym} 340 870 0 0 {name=l97 lab=gd_x}
C {devices/lab_pin.sym} 340 930 0 0 {name=l98 lab=vss}
C {devices/capa.sym} 460 900 0 0 {name=C4 value="\{0.15f*wscale\}" m=1}
C {devices/lab_pin.sym} 460 870 0 0 {name=l99 lab=par_n}
C {devices/lab_pin.sym} 460 930 0 0 {name=l100 lab=vss}
C {devices/capa.sym} 580 900 0 0 {name=C5 value="\{0.15f*wscale\}" m=1}
C {devices/lab_pin.sym} 580 870 0 0 {name=l101 lab=shift_n}
C {devices/lab_pin.sym} 580 930 0 0 {name=l102 lab=vss}
C {devices/capa.sym} 700 900 0 0 {name=C6 value="\{0.15f*wscale\}" m=1}
C {devices/lab_pin.sym} 700 870 0 0 {name=l103 lab=d}
C {devices/lab_pin.sym} 700 930 0 0 {name=l104 lab=vss}
C {devices/capa.sym} 820 900 0 0 {name=C7 value="\{0.15f*wscale\}" m=1}
C {devices/lab_pin.sym} 820 870 0 0 {name=l105 lab=f_s1}
C {devices/lab_pin.sym} 820 930 0 0 {name=l106 lab=vss}
C {devices/capa.sym} 940 900 0 0 {name=C8 value="\{0.15f*wscale\}" m=1}
C {devices/lab_pin.sym} 940 870 0 0 {name=l107 lab=f_a}
C {devices/lab_pin.sym} 940 930 0 0 {name=l108 lab=vss}
C {devices/capa.sym} 100 1020 0 0 {name=C9 value="\{0.15f*wscale\}" m=1}
C {devices/lab_pin.sym} 100 990 0 0 {name=l109 lab=f_b}
C {devices/lab_pin.sym} 100 1050 0 0 {name=l110 lab=vss}
C {devices/capa.sym} 220 1020 0 0 {name=C10 value="\{0.15f*wscale\}" m=1}
C {devices/lab_pin.sym} 220 990 0 0 {name=l111 lab=f_s3}
C {devices/lab_pin.sym} 220 1050 0 0 {name=l112 lab=vss}
C {devices/capa.sym} 340 1020 0 0 {name=C11 value="\{0.15f*wscale\}" m=1}
C {devices/lab_pin.sym} 340 990 0 0 {name=l113 lab=f_qb}
C {devices/lab_pin.sym} 340 1050 0 0 {name=l114 lab=vss}
C {devices/capa.sym} 460 1020 0 0 {name=C12 value="\{0.15f*wscale\}" m=1}
C {devices/lab_pin.sym} 460 990 0 0 {name=l115 lab=f_s4}
C {devices/lab_pin.sym} 460 1050 0 0 {name=l116 lab=vss}
