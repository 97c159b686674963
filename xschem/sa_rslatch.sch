v {xschem version=3.4.6 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {devices/ipin.sym} -300 -400 0 0 {name=p1 lab=s}
C {devices/ipin.sym} -300 -340 0 0 {name=p2 lab=r}
C {devices/opin.sym} -300 -280 0 0 {name=p3 lab=q}
C {devices/opin.sym} -300 -220 0 0 {name=p4 lab=qb}
C {devices/iopin.sym} -300 -160 0 0 {name=p5 lab=vdd}
C {devices/iopin.sym} -300 -100 0 0 {name=p6 lab=vss}
C {devices/pmos4.sym} 0 0 0 0 {name=M1 model=pmos_lvt w=1 l=20n extra="nfin=4 asej=3.68e-15 adej=3.68e-15 psej=2.72e-7 pdej=2.72e-7" m=1}
T {4 fins: in series with M2 it pulls q up like 2 fins} 40 40 0 0 0.2 0.2 {}
C {devices/lab_pin.sym} 20 -30 0 0 {name=l1 lab=vdd}
C {devices/lab_pin.sym} -20 0 0 0 {name=l2 lab=r}
C {devices/lab_pin.sym} 20 30 0 0 {name=l3 lab=m1}
C {devices/lab_pin.sym} 20 0 0 0 {name=l4 lab=vdd}
C {devices/pmos4.sym} 260 0 0 0 {name=M2 model=pmos_lvt w=1 l=20n extra="nfin=4 asej=3.68e-15 adej=3.68e-15 psej=2.72e-7 pdej=2.72e-7" m=1}
T {4 fins, series partner of M1} 300 40 0 0 0.2 0.2 {}
C {devices/lab_pin.sym} 280 -30 0 0 {name=l5 lab=m1}
C {devices/lab_pin.sym} 240 0 0 0 {name=l6 lab=qb}
C {devices/lab_pin.sym} 280 30 0 0 {name=l7 lab=q}
C {devices/lab_pin.sym} 280 0 0 0 {name=l8 lab=vdd}
C {devices/nmos4.sym} 520 0 0 0 {name=M3 model=nmos_lvt w=1 l=20n extra="nfin=2 asej=1.84e-15 adej=1.84e-15 psej=1.36e-7 pdej=1.36e-7" m=1}
T {2 fins match the series pull-up, so q rises and falls alike} 560 40 0 0 0.2 0.2 {}
C {devices/lab_pin.sym} 540 -30 0 0 {name=l9 lab=q}
C {devices/lab_pin.sym} 500 0 0 0 {name=l10 lab=r}
C {devices/lab_pin.sym} 540 30 0 0 {name=l11 lab=vss}
C {devices/lab_pin.sym} 540 0 0 0 {name=l12 lab=vss}
C {devices/nmos4.sym} 780 0 0 0 {name=M4 model=nmos_lvt w=1 l=20n extra="nfin=2 asej=1.84e-15 adej=1.84e-15 psej=1.36e-7 pdej=1.36e-7" m=1}
T {2 fins: holds q low as strongly as r pulls it} 820 40 0 0 0.2 0.2 {}
C {devices/lab_pin.sym} 800 -30 0 0 {name=l13 lab=q}
C {devices/lab_pin.sym} 760 0 0 0 {name=l14 lab=qb}
C {devices/lab_pin.sym} 800 30 0 0 {name=l15 lab=vss}
C {devices/lab_pin.sym} 800 0 0 0 {name=l16 lab=vss}
C {devices/pmos4.sym} 1040 0 0 0 {name=M5 model=pmos_lvt w=1 l=20n extra="nfin=4 asej=3.68e-15 adej=3.68e-15 psej=2.72e-7 pdej=2.72e-7" m=1}
T {4 fins: in series with M6 it pulls qb up like 2 fins} 1080 40 0 0 0.2 0.2 {}
C {devices/lab_pin.sym} 1060 -30 0 0 {name=l17 lab=vdd}
C {devices/lab_pin.sym} 1020 0 0 0 {name=l18 lab=s}
C {devices/lab_pin.sym} 1060 30 0 0 {name=l19 lab=m2}
C {devices/lab_pin.sym} 1060 0 0 0 {name=l20 lab=vdd}
C {devices/pmos4.sym} 1300 0 0 0 {name=M6 model=pmos_lvt w=1 l=20n extra="nfin=4 asej=3.68e-15 adej=3.68e-15 psej=2.72e-7 pdej=2.72e-7" m=1}
T {4 fins, series partner of M5} 1340 40 0 0 0.2 0.2 {}
C {devices/lab_pin.sym} 1320 -30 0 0 {name=l21 lab=m2}
C {devices/lab_pin.sym} 1280 0 0 0 {name=l22 lab=q}
C {devices/lab_pin.sym} 1320 30 0 0 {name=l23 lab=qb}
C {devices/lab_pin.sym} 1320 0 0 0 {name=l24 lab=vdd}
C {devices/nmos4.sym} 0 220 0 0 {name=M7 model=nmos_lvt w=1 l=20n extra="nfin=2 asej=1.84e-15 adej=1.84e-15 psej=1.36e-7 pdej=1.36e-7" m=1}
T {2 fins match the series pull-up, so qb rises and falls alike} 40 260 0 0 0.2 0.2 {}
C {devices/lab_pin.sym} 20 190 0 0 {name=l25 lab=qb}
C {devices/lab_pin.sym} -20 220 0 0 {name=l26 lab=s}
C {devices/lab_pin.sym} 20 250 0 0 {name=l27 lab=vss}
C {devices/lab_pin.sym} 20 220 0 0 {name=l28 lab=vss}
C {devices/nmos4.sym} 260 220 0 0 {name=M8 model=nmos_lvt w=1 l=20n extra="nfin=2 asej=1.84e-15 adej=1.84e-15 psej=1.36e-7 pdej=1.36e-7" m=1}
T {2 fins: holds qb low as strongly as s pulls it} 300 260 0 0 0.2 0.2 {}
C {devices/lab_pin.sym} 280 190 0 0 {name=l29 lab=qb}
C {devices/lab_pin.sym} 240 220 0 0 {name=l30 lab=q}
C {devices/lab_pin.sym} 280 250 0 0 {name=l31 lab=vss}
C {devices/lab_pin.sym} 280 220 0 0 {name=l32 lab=vss}
C {devices/capa.sym} 0 540 0 0 {name=C1 value="\{0.15f*wscale\}" m=1}
C {devices/lab_pin.sym} 0 510 0 0 {name=l33 lab=m1}
C {devices/lab_pin.sym} 0 570 0 0 {name=l34 lab=vss}
C {devices/capa.sym} 140 540 0 0 {name=C2 value="\{0.15f*wscale\}" m=1}
C {devices/lab_pin.sym} 140 510 0 0 {name=l35 lab=m2}
C {devices/lab_pin.sym} 140 570 0 0 {name=l36 lab=vss}
T {NOR set-reset latch} -300 -520 0 0 0.3 0.3 {}
