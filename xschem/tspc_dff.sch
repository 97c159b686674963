v {xschem version=3.4.6 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {devices/ipin.sym} -300 0 0 0 {name=p1 lab=d}
C {devices/ipin.sym} -300 40 0 0 {name=p2 lab=clk}
C {devices/opin.sym} -300 80 0 0 {name=p3 lab=q}
C {devices/iopin.sym} -300 120 0 0 {name=p4 lab=vdd}
C {devices/iopin.sym} -300 160 0 0 {name=p5 lab=vss}
C {devices/pmos4.sym} 100 0 0 0 {name=Mf1 model=pmos_lvt w=1 l=20n extra="nfin=2 asej=1.84e-15 adej=1.84e-15 psej=1.36e-07 pdej=1.36e-07" m=1}
C {devices/lab_pin.sym} 120 -30 0 0 {name=l1 lab=vdd}
C {devices/lab_pin.sym} 80 0 0 0 {name=l2 lab=d}
C {devices/lab_pin.sym} 120 30 0 0 {name=l3 lab=f_s1}
C {devices/lab_pin.sym} 120 0 0 0 {name=l4 lab=vdd}
T {two fins in every stage: a 156 ps cycle leaves slack at ss} 140 40 0 0 0.2 0.2 {}
C {devices/pmos4.sym} 360 0 0 0 {name=Mf2 model=pmos_lvt w=1 l=20n extra="nfin=2 asej=1.84e-15 adej=1.84e-15 psej=1.36e-07 pdej=1.36e-07" m=1}
C {devices/lab_pin.sym} 380 -30 0 0 {name=l5 lab=f_s1}
C {devices/lab_pin.sym} 340 0 0 0 {name=l6 lab=clk}
C {devices/lab_pin.sym} 380 30 0 0 {name=l7 lab=f_a}
C {devices/lab_pin.sym} 380 0 0 0 {name=l8 lab=vdd}
C {devices/nmos4.sym} 620 0 0 0 {name=Mf3 model=nmos_lvt w=1 l=20n extra="nfin=2 asej=1.84e-15 adej=1.84e-15 psej=1.36e-07 pdej=1.36e-07" m=1}
C {devices/lab_pin.sym} 640 -30 0 0 {name=l9 lab=f_a}
C {devices/lab_pin.sym} 600 0 0 0 {name=l10 lab=d}
C {devices/lab_pin.sym} 640 30 0 0 {name=l11 lab=vss}
C {devices/lab_pin.sym} 640 0 0 0 {name=l12 lab=vss}
C {devices/pmos4.sym} 880 0 0 0 {name=Mf4 model=pmos_lvt w=1 l=20n extra="nfin=2 asej=1.84e-15 adej=1.84e-15 psej=1.36e-07 pdej=1.36e-07" m=1}
C {devices/lab_pin.sym} 900 -30 0 0 {name=l13 lab=vdd}
C {devices/lab_pin.sym} 860 0 0 0 {name=l14 lab=clk}
C {devices/lab_pin.sym} 900 30 0 0 {name=l15 lab=f_b}
C {devices/lab_pin.sym} 900 0 0 0 {name=l16 lab=vdd}
C {devices/nmos4.sym} 1140 0 0 0 {name=Mf5 model=nmos_lvt w=1 l=20n extra="nfin=2 asej=1.84e-15 adej=1.84e-15 psej=1.36e-07 pdej=1.36e-07" m=1}
C {devices/lab_pin.sym} 1160 -30 0 0 {name=l17 lab=f_b}
C {devices/lab_pin.sym} 1120 0 0 0 {name=l18 lab=f_a}
C {devices/lab_pin.sym} 1160 30 0 0 {name=l19 lab=f_s3}
C {devices/lab_pin.sym} 1160 0 0 0 {name=l20 lab=vss}
T {stage two discharges before qb can dip} 1180 40 0 0 0.2 0.2 {}
C {devices/nmos4.sym} 1400 0 0 0 {name=Mf6 model=nmos_lvt w=1 l=20n extra="nfin=2 asej=1.84e-15 adej=1.84e-15 psej=1.36e-07 pdej=1.36e-07" m=1}
C {devices/lab_pin.sym} 1420 -30 0 0 {name=l21 lab=f_s3}
C {devices/lab_pin.sym} 1380 0 0 0 {name=l22 lab=clk}
C {devices/lab_pin.sym} 1420 30 0 0 {name=l23 lab=vss}
C {devices/lab_pin.sym} 1420 0 0 0 {name=l24 lab=vss}
C {devices/pmos4.sym} 100 200 0 0 {name=Mf7 model=pmos_lvt w=1 l=20n extra="nfin=2 asej=1.84e-15 adej=1.84e-15 psej=1.36e-07 pdej=1.36e-07" m=1}
C {devices/lab_pin.sym} 120 170 0 0 {name=l25 lab=vdd}
C {devices/lab_pin.sym} 80 200 0 0 {name=l26 lab=f_b}
C {devices/lab_pin.sym} 120 230 0 0 {name=l27 lab=f_qb}
C {devices/lab_pin.sym} 120 200 0 0 {name=l28 lab=vdd}
C {devices/nmos4.sym} 360 200 0 0 {name=Mf8 model=nmos_lvt w=1 l=20n extra="nfin=2 asej=1.84e-15 adej=1.84e-15 psej=1.36e-07 pdej=1.36e-07" m=1}
C {devices/lab_pin.sym} 380 170 0 0 {name=l29 lab=f_qb}
C {devices/lab_pin.sym} 340 200 0 0 {name=l30 lab=clk}
C {devices/lab_pin.sym} 380 230 0 0 {name=l31 lab=f_s4}
C {devices/lab_pin.sym} 380 200 0 0 {name=l32 lab=vss}
C {devices/nmos4.sym} 620 200 0 0 {name=Mf9 model=nmos_lvt w=1 l=20n extra="nfin=2 asej=1.84e-15 adej=1.84e-15 psej=1.36e-07 pdej=1.36e-07" m=1}
C {devices/lab_pin.sym} 640 170 0 0 {name=l33 lab=f_s4}
C {devices/lab_pin.sym} 600 200 0 0 {name=l34 lab=f_b}
C {devices/lab_pin.sym} 640 230 0 0 {name=l35 lab=vss}
C {devices/lab_pin.sym} 640 200 0 0 {name=l36 lab=vss}
C {devices/pmos4.sym} 880 200 0 0 {name=Mfop model=pmos_lvt w=1 l=20n extra="nfin=2 asej=1.84e-15 adej=1.84e-15 psej=1.36e-07 pdej=1.36e-07" m=1}
C {devices/lab_pin.sym} 900 170 0 0 {name=l37 lab=vdd}
C {devices/lab_pin.sym} 860 200 0 0 {name=l38 lab=f_qb}
C {devices/lab_pin.sym} 900 230 0 0 {name=l39 lab=q}
C {devices/lab_pin.sym} 900 200 0 0 {name=l40 lab=vdd}
T {2 fins drive the next stage and its wire} 920 240 0 0 0.2 0.2 {}
C {devices/nmos4.sym} 1140 200 0 0 {name=Mfon model=nmos_lvt w=1 l=20n extra="nfin=2 asej=1.84e-15 adej=1.84e-15 psej=1.36e-07 pdej=1.36e-07" m=1}
C {devices/lab_pin.sym} 1160 170 0 0 {name=l41 lab=q}
C {devices/lab_pin.sym} 1120 200 0 0 {name=l42 lab=f_qb}
C {devices/lab_pin.sym} 1160 230 0 0 {name=l43 lab=vss}
C {devices/lab_pin.sym} 1160 200 0 0 {name=l44 lab=vss}
C {devices/capa.sym} 100 500 0 0 {name=C1 value="\{0.15f*wscale\}" m=1}
C {devices/lab_pin.sym} 100 470 0 0 {name=l45 lab=f_s1}
C {devices/lab_pin.sym} 100 530 0 0 {name=l46 lab=vss}
C {devices/capa.sym} 220 500 0 0 {name=C2 value="\{0.15f*wscale\}" m=1}
C {devices/lab_pin.sym} 220 470 0 0 {name=l47 lab=f_a}
C {devices/lab_pin.sym} 220 530 0 0 {name=l48 lab=vss}
C {devices/capa.sym} 340 500 0 0 {name=C3 value="\{0.15f*wscale\}" m=1}
C {devices/lab_pin.sym} 340 470 0 0 {name=l49 lab=f_b}
C {devices/lab_pin.sym} 340 530 0 0 {name=l50 lab=vss}
C {devices/capa.sym} 460 500 0 0 {name=C4 value="\{0.15f*wscale\}" m=1}
C {devices/lab_pin.sym} 460 470 0 0 {name=l51 lab=f_s3}
C {devices/lab_pin.sym} 460 530 0 0 {name=l52 lab=vss}
C {devices/capa.sym} 580 500 0 0 {name=C5 value="\{0.15f*wscale\}" m=1}
C {devices/lab_pin.sym} 580 470 0 0 {name=l53 lab=f_qb}
C {devices/lab_pin.sym} 580 530 0 0 {name=l54 lab=vss}
C {devices/capa.sym} 700 500 0 0 {name=C6 value="\{0.15f*wscale\}" m=1}
C {devices/lab_pin.sym} 700 470 0 0 {name=l55 lab=f_s4}
C {devices/lab_pin.sym} 700 530 0 0 {name=l56 lab=vss}
