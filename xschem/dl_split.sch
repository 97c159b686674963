v {xschem version=3.4.6 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {devices/ipin.sym} -200 0 0 0 {name=p1 lab=in}
C {devices/opin.sym} -200 40 0 0 {name=p2 lab=t}
C {devices/opin.sym} -200 80 0 0 {name=p3 lab=c}
C {devices/iopin.sym} -200 120 0 0 {name=p4 lab=vdd}
C {devices/iopin.sym} -200 160 0 0 {name=p5 lab=vss}
C {devices/pmos4.sym} 0 0 0 0 {name=MPI model=pmos_lvt w=1 l=20n extra="nfin=4 asej=3.68e-15 adej=3.68e-15 psej=2.72e-07 pdej=2.72e-07" m=1}
C {devices/lab_pin.sym} 20 -30 0 0 {name=l1 lab=vdd}
C {devices/lab_pin.sym} -20 0 0 0 {name=l2 lab=in}
C {devices/lab_pin.sym} 20 30 0 0 {name=l3 lab=y}
C {devices/lab_pin.sym} 20 0 0 0 {name=l4 lab=vdd}
T {4 fins: y falls as soon as yt rises at ss} 40 40 0 0 0.2 0.2 {}
C {devices/nmos4.sym} 260 0 0 0 {name=MNI model=nmos_lvt w=1 l=20n extra="nfin=4 asej=3.68e-15 adej=3.68e-15 psej=2.72e-07 pdej=2.72e-07" m=1}
C {devices/lab_pin.sym} 280 -30 0 0 {name=l5 lab=y}
C {devices/lab_pin.sym} 240 0 0 0 {name=l6 lab=in}
C {devices/lab_pin.sym} 280 30 0 0 {name=l7 lab=vss}
C {devices/lab_pin.sym} 280 0 0 0 {name=l8 lab=vss}
T {4 fins, with MPI sized against the pass gate} 300 40 0 0 0.2 0.2 {}
C {devices/nmos4.sym} 520 0 0 0 {name=MNG model=nmos_lvt w=1 l=20n extra="nfin=3 asej=2.76e-15 adej=2.76e-15 psej=2.04e-07 pdej=2.04e-07" m=1}
C {devices/lab_pin.sym} 540 -30 0 0 {name=l9 lab=yt}
C {devices/lab_pin.sym} 500 0 0 0 {name=l10 lab=vdd}
C {devices/lab_pin.sym} 540 30 0 0 {name=l11 lab=in}
C {devices/lab_pin.sym} 540 0 0 0 {name=l12 lab=vss}
T {always-on pass gate gives the true phase an inverter's delay} 560 40 0 0 0.2 0.2 {}
C {devices/pmos4.sym} 780 0 0 0 {name=MPG model=pmos_lvt w=1 l=20n extra="nfin=3 asej=2.76e-15 adej=2.76e-15 psej=2.04e-07 pdej=2.04e-07" m=1}
C {devices/lab_pin.sym} 800 -30 0 0 {name=l13 lab=in}
C {devices/lab_pin.sym} 760 0 0 0 {name=l14 lab=vss}
C {devices/lab_pin.sym} 800 30 0 0 {name=l15 lab=yt}
C {devices/lab_pin.sym} 800 0 0 0 {name=l16 lab=vdd}
T {3 fins, like MNG} 820 40 0 0 0.2 0.2 {}
C {devices/pmos4.sym} 1040 0 0 0 {name=MPK1 model=pmos_lvt w=1 l=20n extra="nfin=1 asej=0.92e-15 adej=0.92e-15 psej=0.68e-07 pdej=0.68e-07" m=1}
C {devices/lab_pin.sym} 1060 -30 0 0 {name=l17 lab=vdd}
C {devices/lab_pin.sym} 1020 0 0 0 {name=l18 lab=y}
C {devices/lab_pin.sym} 1060 30 0 0 {name=l19 lab=yt}
C {devices/lab_pin.sym} 1060 0 0 0 {name=l20 lab=vdd}
T {1 fin: aligns the crossings of y and yt without slowing them} 1080 40 0 0 0.2 0.2 {}
C {devices/nmos4.sym} 1300 0 0 0 {name=MNK1 model=nmos_lvt w=1 l=20n extra="nfin=1 asej=0.92e-15 adej=0.92e-15 psej=0.68e-07 pdej=0.68e-07" m=1}
C {devices/lab_pin.sym} 1320 -30 0 0 {name=l21 lab=yt}
C {devices/lab_pin.sym} 1280 0 0 0 {name=l22 lab=y}
C {devices/lab_pin.sym} 1320 30 0 0 {name=l23 lab=vss}
C {devices/lab_pin.sym} 1320 0 0 0 {name=l24 lab=vss}
T {1 fin, as MPK1} 1340 40 0 0 0.2 0.2 {}
C {devices/pmos4.sym} 1560 0 0 0 {name=MPK2 model=pmos_lvt w=1 l=20n extra="nfin=1 asej=0.92e-15 adej=0.92e-15 psej=0.68e-07 pdej=0.68e-07" m=1}
C {devices/lab_pin.sym} 1580 -30 0 0 {name=l25 lab=vdd}
C {devices/lab_pin.sym} 1540 0 0 0 {name=l26 lab=yt}
C {devices/lab_pin.sym} 1580 30 0 0 {name=l27 lab=y}
C {devices/lab_pin.sym} 1580 0 0 0 {name=l28 lab=vdd}
T {1 fin, as MPK1} 1600 40 0 0 0.2 0.2 {}
C {devices/nmos4.sym} 1820 0 0 0 {name=MNK2 model=nmos_lvt w=1 l=20n extra="nfin=1 asej=0.92e-15 adej=0.92e-15 psej=0.68e-07 pdej=0.68e-07" m=1}
C {devices/lab_pin.sym} 1840 -30 0 0 {name=l29 lab=y}
C {devices/lab_pin.sym} 1800 0 0 0 {name=l30 lab=yt}
C {devices/lab_pin.sym} 1840 30 0 0 {name=l31 lab=vss}
C {devices/lab_pin.sym} 1840 0 0 0 {name=l32 lab=vss}
T {1 fin, as MPK1} 1860 40 0 0 0.2 0.2 {}
C {devices/pmos4.sym} 0 200 0 0 {name=MPE1 model=pmos_lvt w=1 l=20n extra="nfin=1 asej=0.92e-15 adej=0.92e-15 psej=0.68e-07 pdej=0.68e-07" m=1}
C {devices/lab_pin.sym} 20 170 0 0 {name=l33 lab=vdd}
C {devices/lab_pin.sym} -20 200 0 0 {name=l34 lab=yt}
C {devices/lab_pin.sym} 20 230 0 0 {name=l35 lab=e1}
C {devices/lab_pin.sym} 20 200 0 0 {name=l36 lab=vdd}
T {1 fin: four stages set the pulse width, about 50 ps at ss with doubled wire loads, so that each stage has settled before the opposite edge} 40 240 0 0 0.2 0.2 {}
C {devices/nmos4.sym} 260 200 0 0 {name=MNE1 model=nmos_lvt w=1 l=20n extra="nfin=1 asej=0.92e-15 adej=0.92e-15 psej=0.68e-07 pdej=0.68e-07" m=1}
C {devices/lab_pin.sym} 280 170 0 0 {name=l37 lab=e1}
C {devices/lab_pin.sym} 240 200 0 0 {name=l38 lab=yt}
C {devices/lab_pin.sym} 280 230 0 0 {name=l39 lab=vss}
C {devices/lab_pin.sym} 280 200 0 0 {name=l40 lab=vss}
T {1 fin, as the PMOS} 300 240 0 0 0.2 0.2 {}
C {devices/pmos4.sym} 520 200 0 0 {name=MPE2 model=pmos_lvt w=1 l=20n extra="nfin=1 asej=0.92e-15 adej=0.92e-15 psej=0.68e-07 pdej=0.68e-07" m=1}
C {devices/lab_pin.sym} 540 170 0 0 {name=l41 lab=vdd}
C {devices/lab_pin.sym} 500 200 0 0 {name=l42 lab=e1}
C {devices/lab_pin.sym} 540 230 0 0 {name=l43 lab=e2}
C {devices/lab_pin.sym} 540 200 0 0 {name=l44 lab=vdd}
T {1 fin: four stages set the pulse width, about 50 ps at ss with doubled wire loads, so that each stage has settled before the opposite edge} 560 240 0 0 0.2 0.2 {}
C {devices/nmos4.sym} 780 200 0 0 {name=MNE2 model=nmos_lvt w=1 l=20n extra="nfin=1 asej=0.92e-15 adej=0.92e-15 psej=0.68e-07 pdej=0.68e-07" m=1}
C {devices/lab_pin.sym} 800 170 0 0 {name=l45 lab=e2}
C {devices/lab_pin.sym} 760 200 0 0 {name=l46 lab=e1}
C {devices/lab_pin.sym} 800 230 0 0 {name=l47 lab=vss}
C {devices/lab_pin.sym} 800 200 0 0 {name=l48 lab=vss}
T {1 fin, as the PMOS} 820 240 0 0 0.2 0.2 {}
C {devices/pmos4.sym} 1040 200 0 0 {name=MPE3 model=pmos_lvt w=1 l=20n extra="nfin=1 asej=0.92e-15 adej=0.92e-15 psej=0.68e-07 pdej=0.68e-07" m=1}
C {devices/lab_pin.sym} 1060 170 0 0 {name=l49 lab=vdd}
C {devices/lab_pin.sym} 1020 200 0 0 {name=l50 lab=e2}
C {devices/lab_pin.sym} 1060 230 0 0 {name=l51 lab=e3}
C {devices/lab_pin.sym} 1060 200 0 0 {name=l52 lab=vdd}
T {1 fin: four stages set the pulse width, about 50 ps at ss with doubled wire loads, so that each stage has settled before the opposite edge} 1080 240 0 0 0.2 0.2 {}
C {devices/nmos4.sym} 1300 200 0 0 {name=MNE3 model=nmos_lvt w=1 l=20n extra="nfin=1 asej=0.92e-15 adej=0.92e-15 psej=0.68e-07 pdej=0.68e-07" m=1}
C {devices/lab_pin.sym} 1320 170 0 0 {name=l53 lab=e3}
C {devices/lab_pin.sym} 1280 200 0 0 {name=l54 lab=e2}
C {devices/lab_pin.sym} 1320 230 0 0 {name=l55 lab=vss}
C {devices/lab_pin.sym} 1320 200 0 0 {name=l56 lab=vss}
T {1 fin, as the PMOS} 1340 240 0 0 0.2 0.2 {}
C {devices/pmos4.sym} 1560 200 0 0 {name=MPE4 model=pmos_lvt w=1 l=20n extra="nfin=1 asej=0.92e-15 adej=0.92e-15 psej=0.68e-07 pdej=0.68e-07" m=1}
C {devices/lab_pin.sym} 1580 170 0 0 {name=l57 lab=vdd}
C {devices/lab_pin.sym} 1540 200 0 0 {name=l58 lab=e3}
C {devices/lab_pin.sym} 1580 230 0 0 {name=l59 lab=e4}
C {devices/lab_pin.sym} 1580 200 0 0 {name=l60 lab=vdd}
T {1 fin: four stages set the pulse width, about 50 ps at ss with doubled wire loads, so that each stage has settled before the opposite edge} 1600 240 0 0 0.2 0.2 {}
C {devices/nmos4.sym} 1820 200 0 0 {name=MNE4 model=nmos_lvt w=1 l=20n extra="nfin=1 asej=0.92e-15 adej=0.92e-15 psej=0.68e-07 pdej=0.68e-07" m=1}
C {devices/lab_pin.sym} 1840 170 0 0 {name=l61 lab=e4}
C {devices/lab_pin.sym} 1800 200 0 0 {name=l62 lab=e3}
C {devices/lab_pin.sym} 1840 230 0 0 {name=l63 lab=vss}
C {devices/lab_pin.sym} 1840 200 0 0 {name=l64 lab=vss}
T {1 fin, as the PMOS} 1860 240 0 0 0.2 0.2 {}
C {devices/pmos4.sym} 0 600 0 0 {name=MPF1 model=pmos_lvt w=1 l=20n extra="nfin=1 asej=0.92e-15 adej=0.92e-15 psej=0.68e-07 pdej=0.68e-07" m=1}
C {devices/lab_pin.sym} 20 570 0 0 {name=l97 lab=vdd}
C {devices/lab_pin.sym} -20 600 0 0 {name=l98 lab=y}
C {devices/lab_pin.sym} 20 630 0 0 {name=l99 lab=f1}
C {devices/lab_pin.sym} 20 600 0 0 {name=l100 lab=vdd}
T {1 fin: four stages set the pulse width, about 50 ps at ss with doubled wire loads, so that each stage has settled before the opposite edge} 40 640 0 0 0.2 0.2 {}
C {devices/nmos4.sym} 260 600 0 0 {name=MNF1 model=nmos_lvt w=1 l=20n extra="nfin=1 asej=0.92e-15 adej=0.92e-15 psej=0.68e-07 pdej=0.68e-07" m=1}
C {devices/lab_pin.sym} 280 570 0 0 {name=l101 lab=f1}
C {devices/lab_pin.sym} 240 600 0 0 {name=l102 lab=y}
C {devices/lab_pin.sym} 280 630 0 0 {name=l103 lab=vss}
C {devices/lab_pin.sym} 280 600 0 0 {name=l104 lab=vss}
T {1 fin, as the PMOS} 300 640 0 0 0.2 0.2 {}
C {devices/pmos4.sym} 520 600 0 0 {name=MPF2 model=pmos_lvt w=1 l=20n extra="nfin=1 asej=0.92e-15 adej=0.92e-15 psej=0.68e-07 pdej=0.68e-07" m=1}
C {devices/lab_pin.sym} 540 570 0 0 {name=l105 lab=vdd}
C {devices/lab_pin.sym} 500 600 0 0 {name=l106 lab=f1}
C {devices/lab_pin.sym} 540 630 0 0 {name=l107 lab=f2}
C {devices/lab_pin.sym} 540 600 0 0 {name=l108 lab=vdd}
T {1 fin: four stages set the pulse width, about 50 ps at ss with doubled wire loads, so that each stage has settled before the opposite edge} 560 640 0 0 0.2 0.2 {}
C {devices/nmos4.sym} 780 600 0 0 {name=MNF2 model=nmos_lvt w=1 l=20n extra="nfin=1 asej=0.92e-15 adej=0.92e-15 psej=0.68e-07 pdej=0.68e-07" m=1}
C {devices/lab_pin.sym} 800 570 0 0 {name=l109 lab=f2}
C {devices/lab_pin.sym} 760 600 0 0 {name=l110 lab=f1}
C {devices/lab_pin.sym} 800 630 0 0 {name=l111 lab=vss}
C {devices/lab_pin.sym} 800 600 0 0 {name=l112 lab=vss}
T {1 fin, as the PMOS} 820 640 0 0 0.2 0.2 {}
C {devices/pmos4.sym} 1040 600 0 0 {name=MPF3 model=pmos_lvt w=1 l=20n extra="nfin=1 asej=0.92e-15 adej=0.92e-15 psej=0.68e-07 pdej=0.68e-07" m=1}
C {devices/lab_pin.sym} 1060 570 0 0 {name=l113 lab=vdd}
C {devices/lab_pin.sym} 1020 600 0 0 {name=l114 lab=f2}
C {devices/lab_pin.sym} 1060 630 0 0 {name=l115 lab=f3}
C {devices/lab_pin.sym} 1060 600 0 0 {name=l116 lab=vdd}
T {1 fin: four stages set the pulse width, about 50 ps at ss with doubled wire loads, so that each stage has settled before the opposite edge} 1080 640 0 0 0.2 0.2 {}
C {devices/nmos4.sym} 1300 600 0 0 {name=MNF3 model=nmos_lvt w=1 l=20n extra="nfin=1 asej=0.92e-15 adej=0.92e-15 psej=0.68e-07 pdej=0.68e-07" m=1}
C {devices/lab_pin.sym} 1320 570 0 0 {name=l117 lab=f3}
C {devices/lab_pin.sym} 1280 600 0 0 {name=l118 lab=f2}
C {devices/lab_pin.sym} 1320 630 0 0 {name=l119 lab=vss}
C {devices/lab_pin.sym} 1320 600 0 0 {name=l120 lab=vss}
T {1 fin, as the PMOS} 1340 640 0 0 0.2 0.2 {}
C {devices/pmos4.sym} 1560 600 0 0 {name=MPF4 model=pmos_lvt w=1 l=20n extra="nfin=1 asej=0.92e-15 adej=0.92e-15 psej=0.68e-07 pdej=0.68e-07" m=1}
C {devices/lab_pin.sym} 1580 570 0 0 {name=l121 lab=vdd}
C {devices/lab_pin.sym} 1540 600 0 0 {name=l122 lab=f3}
C {devices/lab_pin.sym} 1580 630 0 0 {name=l123 lab=f4}
C {devices/lab_pin.sym} 1580 600 0 0 {name=l124 lab=vdd}
T {1 fin: four stages set the pulse width, about 50 ps at ss with doubled wire loads, so that each stage has settled before the opposite edge} 1600 640 0 0 0.2 0.2 {}
C {devices/nmos4.sym} 1820 600 0 0 {name=MNF4 model=nmos_lvt w=1 l=20n extra="nfin=1 asej=0.92e-15 adej=0.92e-15 psej=0.68e-07 pdej=0.68e-07" m=1}
C {devices/lab_pin.sym} 1840 570 0 0 {name=l125 lab=f4}
C {devices/lab_pin.sym} 1800 600 0 0 {name=l126 lab=f3}
C {devices/lab_pin.sym} 1840 630 0 0 {name=l127 lab=vss}
C {devices/lab_pin.sym} 1840 600 0 0 {name=l128 lab=vss}
T {1 fin, as the PMOS} 1860 640 0 0 0.2 0.2 {}
C {devices/pmos4.sym} 0 1000 0 0 {name=MPT1 model=pmos_lvt w=1 l=20n extra="nfin=4 asej=3.68e-15 adej=3.68e-15 psej=2.72e-07 pdej=2.72e-07" m=1}
C {devices/lab_pin.sym} 20 970 0 0 {name=l161 lab=vdd}
C {devices/lab_pin.sym} -20 1000 0 0 {name=l162 lab=e4}
C {devices/lab_pin.sym} 20 1030 0 0 {name=l163 lab=ta}
C {devices/lab_pin.sym} 20 1000 0 0 {name=l164 lab=vdd}
T {4 fins in series pull t up like 2 fins} 40 1040 0 0 0.2 0.2 {}
C {devices/pmos4.sym} 260 1000 0 0 {name=MPT2 model=pmos_lvt w=1 l=20n extra="nfin=4 asej=3.68e-15 adej=3.68e-15 psej=2.72e-07 pdej=2.72e-07" m=1}
C {devices/lab_pin.sym} 280 970 0 0 {name=l165 lab=ta}
C {devices/lab_pin.sym} 240 1000 0 0 {name=l166 lab=y}
C {devices/lab_pin.sym} 280 1030 0 0 {name=l167 lab=t}
C {devices/lab_pin.sym} 280 1000 0 0 {name=l168 lab=vdd}
T {4 fins, series partner of MPT1} 300 1040 0 0 0.2 0.2 {}
C {devices/nmos4.sym} 520 1000 0 0 {name=MNT1 model=nmos_lvt w=1 l=20n extra="nfin=2 asej=1.84e-15 adej=1.84e-15 psej=1.36e-07 pdej=1.36e-07" m=1}
C {devices/lab_pin.sym} 540 970 0 0 {name=l169 lab=t}
C {devices/lab_pin.sym} 500 1000 0 0 {name=l170 lab=y}
C {devices/lab_pin.sym} 540 1030 0 0 {name=l171 lab=vss}
C {devices/lab_pin.sym} 540 1000 0 0 {name=l172 lab=vss}
T {2 fins match the series pull-up} 560 1040 0 0 0.2 0.2 {}
C {devices/nmos4.sym} 780 1000 0 0 {name=MNT2 model=nmos_lvt w=1 l=20n extra="nfin=2 asej=1.84e-15 adej=1.84e-15 psej=1.36e-07 pdej=1.36e-07" m=1}
C {devices/lab_pin.sym} 800 970 0 0 {name=l173 lab=t}
C {devices/lab_pin.sym} 760 1000 0 0 {name=l174 lab=e4}
C {devices/lab_pin.sym} 800 1030 0 0 {name=l175 lab=vss}
C {devices/lab_pin.sym} 800 1000 0 0 {name=l176 lab=vss}
T {2 fins end the pulse} 820 1040 0 0 0.2 0.2 {}
C {devices/pmos4.sym} 1040 1000 0 0 {name=MPC1 model=pmos_lvt w=1 l=20n extra="nfin=4 asej=3.68e-15 adej=3.68e-15 psej=2.72e-07 pdej=2.72e-07" m=1}
C {devices/lab_pin.sym} 1060 970 0 0 {name=l177 lab=vdd}
C {devices/lab_pin.sym} 1020 1000 0 0 {name=l178 lab=f4}
C {devices/lab_pin.sym} 1060 1030 0 0 {name=l179 lab=ca}
C {devices/lab_pin.sym} 1060 1000 0 0 {name=l180 lab=vdd}
T {4 fins in series pull c up like 2 fins} 1080 1040 0 0 0.2 0.2 {}
C {devices/pmos4.sym} 1300 1000 0 0 {name=MPC2 model=pmos_lvt w=1 l=20n extra="nfin=4 asej=3.68e-15 adej=3.68e-15 psej=2.72e-07 pdej=2.72e-07" m=1}
C {devices/lab_pin.sym} 1320 970 0 0 {name=l181 lab=ca}
C {devices/lab_pin.sym} 1280 1000 0 0 {name=l182 lab=yt}
C {devices/lab_pin.sym} 1320 1030 0 0 {name=l183 lab=c}
C {devices/lab_pin.sym} 1320 1000 0 0 {name=l184 lab=vdd}
T {4 fins, series partner of MPC1} 1340 1040 0 0 0.2 0.2 {}
C {devices/nmos4.sym} 1560 1000 0 0 {name=MNC1 model=nmos_lvt w=1 l=20n extra="nfin=2 asej=1.84e-15 adej=1.84e-15 psej=1.36e-07 pdej=1.36e-07" m=1}
C {devices/lab_pin.sym} 1580 970 0 0 {name=l185 lab=c}
C {devices/lab_pin.sym} 1540 1000 0 0 {name=l186 lab=yt}
C {devices/lab_pin.sym} 1580 1030 0 0 {name=l187 lab=vss}
C {devices/lab_pin.sym} 1580 1000 0 0 {name=l188 lab=vss}
T {2 fins match the series pull-up} 1600 1040 0 0 0.2 0.2 {}
C {devices/nmos4.sym} 1820 1000 0 0 {name=MNC2 model=nmos_lvt w=1 l=20n extra="nfin=2 asej=1.84e-15 adej=1.84e-15 psej=1.36e-07 pdej=1.36e-07" m=1}
C {devices/lab_pin.sym} 1840 970 0 0 {name=l189 lab=c}
C {devices/lab_pin.sym} 1800 1000 0 0 {name=l190 lab=f4}
C {devices/lab_pin.sym} 1840 1030 0 0 {name=l191 lab=vss}
C {devices/lab_pin.sym} 1840 1000 0 0 {name=l192 lab=vss}
T {2 fins end the pulse} 1860 1040 0 0 0.2 0.2 {}
C {devices/capa.sym} 0 1200 0 0 {name=CW_y value="\{0.15f*wscale\}" m=1}
C {devices/lab_pin.sym} 0 1170 0 0 {name=l193 lab=y}
C {devices/lab_pin.sym} 0 1230 0 0 {name=l194 lab=vss}
C {devices/capa.sym} 260 1200 0 0 {name=CW_yt value="\{0.15f*wscale\}" m=1}
C {devices/lab_pin.sym} 260 1170 0 0 {name=l195 lab=yt}
C {devices/lab_pin.sym} 260 1230 0 0 {name=l196 lab=vss}
C {devices/capa.sym} 520 1200 0 0 {name=CW_e1 value="\{0.15f*wscale\}" m=1}
C {devices/lab_pin.sym} 520 1170 0 0 {name=l197 lab=e1}
C {devices/lab_pin.sym} 520 1230 0 0 {name=l198 lab=vss}
C {devices/capa.sym} 780 1200 0 0 {name=CW_e2 value="\{0.15f*wscale\}" m=1}
C {devices/lab_pin.sym} 780 1170 0 0 {name=l199 lab=e2}
C {devices/lab_pin.sym} 780 1230 0 0 {name=l200 lab=vss}
C {devices/capa.sym} 1040 1200 0 0 {name=CW_e3 value="\{0.15f*wscale\}" m=1}
C {devices/lab_pin.sym} 1040 1170 0 0 {name=l201 lab=e3}
C {devices/lab_pin.sym} 1040 1230 0 0 {name=l202 lab=vss}
C {devices/capa.sym} 1300 1200 0 0 {name=CW_e4 value="\{0.15f*wscale\}" m=1}
C {devices/lab_pin.sym} 1300 1170 0 0 {name=l203 lab=e4}
C {devices/lab_pin.sym} 1300 1230 0 0 {name=l204 lab=vss}
C {devices/capa.sym} 520 1400 0 0 {name=CW_f1 value="\{0.15f*wscale\}" m=1}
C {devices/lab_pin.sym} 520 1370 0 0 {name=l213 lab=f1}
C {devices/lab_pin.sym} 520 1430 0 0 {name=l214 lab=vss}
C {devices/capa.sym} 780 1400 0 0 {name=CW_f2 value="\{0.15f*wscale\}" m=1}
C {devices/lab_pin.sym} 780 1370 0 0 {name=l215 lab=f2}
C {devices/lab_pin.sym} 780 1430 0 0 {name=l216 lab=vss}
C {devices/capa.sym} 1040 1400 0 0 {name=CW_f3 value="\{0.15f*wscale\}" m=1}
C {devices/lab_pin.sym} 1040 1370 0 0 {name=l217 lab=f3}
C {devices/lab_pin.sym} 1040 1430 0 0 {name=l218 lab=vss}
C {devices/capa.sym} 1300 1400 0 0 {name=CW_f4 value="\{0.15f*wscale\}" m=1}
C {devices/lab_pin.sym} 1300 1370 0 0 {name=l219 lab=f4}
C {devices/lab_pin.sym} 1300 1430 0 0 {name=l220 lab=vss}
C {devices/capa.sym} 520 1600 0 0 {name=CW_ta value="\{0.15f*wscale\}" m=1}
C {devices/lab_pin.sym} 520 1570 0 0 {name=l229 lab=ta}
C {devices/lab_pin.sym} 520 1630 0 0 {name=l230 lab=vss}
C {devices/capa.sym} 780 1600 0 0 {name=CW_ca value="\{0.15f*wscale\}" m=1}
C {devices/lab_pin.sym} 780 1570 0 0 {name=l231 lab=ca}
C {devices/lab_pin.sym} 780 1630 0 0 {name=l232 lab=vss}
