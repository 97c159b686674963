v {xschem version=3.4.6 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {devices/ipin.sym} -200 0 0 0 {name=p1 lab=c4}
C {devices/ipin.sym} -200 40 0 0 {name=p2 lab=c5}
C {devices/ipin.sym} -200 80 0 0 {name=p3 lab=c6}
C {devices/opin.sym} -200 120 0 0 {name=p4 lab=t1}
C {devices/opin.sym} -200 160 0 0 {name=p5 lab=t2}
C {devices/opin.sym} -200 200 0 0 {name=p6 lab=t3}
C {devices/opin.sym} -200 240 0 0 {name=p7 lab=t4}
C {devices/opin.sym} -200 280 0 0 {name=p8 lab=t5}
C {devices/opin.sym} -200 320 0 0 {name=p9 lab=t6}
C {devices/opin.sym} -200 360 0 0 {name=p10 lab=t7}
C {devices/iopin.sym} -200 400 0 0 {name=p11 lab=vdd}
C {devices/iopin.sym} -200 440 0 0 {name=p12 lab=vss}
C {devices/pmos4.sym} 0 0 0 0 {name=MP11 model=pmos_lvt w=1 l=20n extra="nfin=1 asej=9.2e-16 adej=9.2e-16 psej=6.8e-08 pdej=6.8e-08" m=1}
T {1 fin: static code, least load on c4 to c6} 40 40 0 0 0.2 0.2 {}
C {devices/lab_pin.sym} 20 -30 0 0 {name=l1 lab=vdd}
C {devices/lab_pin.sym} -20 0 0 0 {name=l2 lab=c6}
C {devices/lab_pin.sym} 20 30 0 0 {name=l3 lab=n1a}
C {devices/lab_pin.sym} 20 0 0 0 {name=l4 lab=vdd}
C {devices/pmos4.sym} 260 0 0 0 {name=MP12 model=pmos_lvt w=1 l=20n extra="nfin=1 asej=9.2e-16 adej=9.2e-16 psej=6.8e-08 pdej=6.8e-08" m=1}
T {1 fin: static code, least load on c4 to c6} 300 40 0 0 0.2 0.2 {}
C {devices/lab_pin.sym} 280 -30 0 0 {name=l5 lab=n1a}
C {devices/lab_pin.sym} 240 0 0 0 {name=l6 lab=c5}
C {devices/lab_pin.sym} 280 30 0 0 {name=l7 lab=n1b}
C {devices/lab_pin.sym} 280 0 0 0 {name=l8 lab=vdd}
C {devices/pmos4.sym} 520 0 0 0 {name=MP13 model=pmos_lvt w=1 l=20n extra="nfin=1 asej=9.2e-16 adej=9.2e-16 psej=6.8e-08 pdej=6.8e-08" m=1}
T {1 fin: static code, least load on c4 to c6} 560 40 0 0 0.2 0.2 {}
C {devices/lab_pin.sym} 540 -30 0 0 {name=l9 lab=n1b}
C {devices/lab_pin.sym} 500 0 0 0 {name=l10 lab=c4}
C {devices/lab_pin.sym} 540 30 0 0 {name=l11 lab=n1}
C {devices/lab_pin.sym} 540 0 0 0 {name=l12 lab=vdd}
C {devices/nmos4.sym} 780 0 0 0 {name=MN11 model=nmos_lvt w=1 l=20n extra="nfin=1 asej=9.2e-16 adej=9.2e-16 psej=6.8e-08 pdej=6.8e-08" m=1}
T {1 fin: static code, no speed needed} 820 40 0 0 0.2 0.2 {}
C {devices/lab_pin.sym} 800 -30 0 0 {name=l13 lab=n1}
C {devices/lab_pin.sym} 760 0 0 0 {name=l14 lab=c6}
C {devices/lab_pin.sym} 800 30 0 0 {name=l15 lab=vss}
C {devices/lab_pin.sym} 800 0 0 0 {name=l16 lab=vss}
C {devices/nmos4.sym} 1040 0 0 0 {name=MN12 model=nmos_lvt w=1 l=20n extra="nfin=1 asej=9.2e-16 adej=9.2e-16 psej=6.8e-08 pdej=6.8e-08" m=1}
T {1 fin: static code, no speed needed} 1080 40 0 0 0.2 0.2 {}
C {devices/lab_pin.sym} 1060 -30 0 0 {name=l17 lab=n1}
C {devices/lab_pin.sym} 1020 0 0 0 {name=l18 lab=c5}
C {devices/lab_pin.sym} 1060 30 0 0 {name=l19 lab=vss}
C {devices/lab_pin.sym} 1060 0 0 0 {name=l20 lab=vss}
C {devices/nmos4.sym} 1300 0 0 0 {name=MN13 model=nmos_lvt w=1 l=20n extra="nfin=1 asej=9.2e-16 adej=9.2e-16 psej=6.8e-08 pdej=6.8e-08" m=1}
T {1 fin: static code, no speed needed} 1340 40 0 0 0.2 0.2 {}
C {devices/lab_pin.sym} 1320 -30 0 0 {name=l21 lab=n1}
C {devices/lab_pin.sym} 1280 0 0 0 {name=l22 lab=c4}
C {devices/lab_pin.sym} 1320 30 0 0 {name=l23 lab=vss}
C {devices/lab_pin.sym} 1320 0 0 0 {name=l24 lab=vss}
C {devices/pmos4.sym} 1560 0 0 0 {name=MP1o model=pmos_lvt w=1 l=20n extra="nfin=1 asej=9.2e-16 adej=9.2e-16 psej=6.8e-08 pdej=6.8e-08" m=1}
T {1 fin: the enables of four cells settle within a word clock} 1600 40 0 0 0.2 0.2 {}
C {devices/lab_pin.sym} 1580 -30 0 0 {name=l25 lab=vdd}
C {devices/lab_pin.sym} 1540 0 0 0 {name=l26 lab=n1}
C {devices/lab_pin.sym} 1580 30 0 0 {name=l27 lab=t1}
C {devices/lab_pin.sym} 1580 0 0 0 {name=l28 lab=vdd}
C {devices/nmos4.sym} 1820 0 0 0 {name=MN1o model=nmos_lvt w=1 l=20n extra="nfin=1 asej=9.2e-16 adej=9.2e-16 psej=6.8e-08 pdej=6.8e-08" m=1}
T {1 fin: the enables of four cells settle within a word clock} 1860 40 0 0 0.2 0.2 {}
C {devices/lab_pin.sym} 1840 -30 0 0 {name=l29 lab=t1}
C {devices/lab_pin.sym} 1800 0 0 0 {name=l30 lab=n1}
C {devices/lab_pin.sym} 1840 30 0 0 {name=l31 lab=vss}
C {devices/lab_pin.sym} 1840 0 0 0 {name=l32 lab=vss}
C {devices/pmos4.sym} 0 200 0 0 {name=MP21 model=pmos_lvt w=1 l=20n extra="nfin=1 asej=9.2e-16 adej=9.2e-16 psej=6.8e-08 pdej=6.8e-08" m=1}
T {1 fin: static code, least load on c4 to c6} 40 240 0 0 0.2 0.2 {}
C {devices/lab_pin.sym} 20 170 0 0 {name=l33 lab=vdd}
C {devices/lab_pin.sym} -20 200 0 0 {name=l34 lab=c6}
C {devices/lab_pin.sym} 20 230 0 0 {name=l35 lab=n2a}
C {devices/lab_pin.sym} 20 200 0 0 {name=l36 lab=vdd}
C {devices/pmos4.sym} 260 200 0 0 {name=MP22 model=pmos_lvt w=1 l=20n extra="nfin=1 asej=9.2e-16 adej=9.2e-16 psej=6.8e-08 pdej=6.8e-08" m=1}
T {1 fin: static code, least load on c4 to c6} 300 240 0 0 0.2 0.2 {}
C {devices/lab_pin.sym} 280 170 0 0 {name=l37 lab=n2a}
C {devices/lab_pin.sym} 240 200 0 0 {name=l38 lab=c5}
C {devices/lab_pin.sym} 280 230 0 0 {name=l39 lab=n2}
C {devices/lab_pin.sym} 280 200 0 0 {name=l40 lab=vdd}
C {devices/nmos4.sym} 520 200 0 0 {name=MN21 model=nmos_lvt w=1 l=20n extra="nfin=1 asej=9.2e-16 adej=9.2e-16 psej=6.8e-08 pdej=6.8e-08" m=1}
T {1 fin: static code, no speed needed} 560 240 0 0 0.2 0.2 {}
C {devices/lab_pin.sym} 540 170 0 0 {name=l41 lab=n2}
C {devices/lab_pin.sym} 500 200 0 0 {name=l42 lab=c6}
C {devices/lab_pin.sym} 540 230 0 0 {name=l43 lab=vss}
C {devices/lab_pin.sym} 540 200 0 0 {name=l44 lab=vss}
C {devices/nmos4.sym} 780 200 0 0 {name=MN22 model=nmos_lvt w=1 l=20n extra="nfin=1 asej=9.2e-16 adej=9.2e-16 psej=6.8e-08 pdej=6.8e-08" m=1}
T {1 fin: static code, no speed needed} 820 240 0 0 0.2 0.2 {}
C {devices/lab_pin.sym} 800 170 0 0 {name=l45 lab=n2}
C {devices/lab_pin.sym} 760 200 0 0 {name=l46 lab=c5}
C {devices/lab_pin.sym} 800 230 0 0 {name=l47 lab=vss}
C {devices/lab_pin.sym} 800 200 0 0 {name=l48 lab=vss}
C {devices/pmos4.sym} 1040 200 0 0 {name=MP2o model=pmos_lvt w=1 l=20n extra="nfin=1 asej=9.2e-16 adej=9.2e-16 psej=6.8e-08 pdej=6.8e-08" m=1}
T {1 fin: the enables of four cells settle within a word clock} 1080 240 0 0 0.2 0.2 {}
C {devices/lab_pin.sym} 1060 170 0 0 {name=l49 lab=vdd}
C {devices/lab_pin.sym} 1020 200 0 0 {name=l50 lab=n2}
C {devices/lab_pin.sym} 1060 230 0 0 {name=l51 lab=t2}
C {devices/lab_pin.sym} 1060 200 0 0 {name=l52 lab=vdd}
C {devices/nmos4.sym} 1300 200 0 0 {name=MN2o model=nmos_lvt w=1 l=20n extra="nfin=1 asej=9.2e-16 adej=9.2e-16 psej=6.8e-08 pdej=6.8e-08" m=1}
T {1 fin: the enables of four cells settle within a word clock} 1340 240 0 0 0.2 0.2 {}
C {devices/lab_pin.sym} 1320 170 0 0 {name=l53 lab=t2}
C {devices/lab_pin.sym} 1280 200 0 0 {name=l54 lab=n2}
C {devices/lab_pin.sym} 1320 230 0 0 {name=l55 lab=vss}
C {devices/lab_pin.sym} 1320 200 0 0 {name=l56 lab=vss}
C {devices/pmos4.sym} 1560 200 0 0 {name=MP31 model=pmos_lvt w=1 l=20n extra="nfin=1 asej=9.2e-16 adej=9.2e-16 psej=6.8e-08 pdej=6.8e-08" m=1}
T {1 fin: static code, least load on c4 to c6} 1600 240 0 0 0.2 0.2 {}
C {devices/lab_pin.sym} 1580 170 0 0 {name=l57 lab=vdd}
C {devices/lab_pin.sym} 1540 200 0 0 {name=l58 lab=c6}
C {devices/lab_pin.sym} 1580 230 0 0 {name=l59 lab=n3a}
C {devices/lab_pin.sym} 1580 200 0 0 {name=l60 lab=vdd}
C {devices/pmos4.sym} 1820 200 0 0 {name=MP32 model=pmos_lvt w=1 l=20n extra="nfin=1 asej=9.2e-16 adej=9.2e-16 psej=6.8e-08 pdej=6.8e-08" m=1}
T {1 fin: static code, least load on c4 to c6} 1860 240 0 0 0.2 0.2 {}
C {devices/lab_pin.sym} 1840 170 0 0 {name=l61 lab=n3a}
C {devices/lab_pin.sym} 1800 200 0 0 {name=l62 lab=c5}
C {devices/lab_pin.sym} 1840 230 0 0 {name=l63 lab=n3}
C {devices/lab_pin.sym} 1840 200 0 0 {name=l64 lab=vdd}
C {devices/pmos4.sym} 0 400 0 0 {name=MP33 model=pmos_lvt w=1 l=20n extra="nfin=1 asej=9.2e-16 adej=9.2e-16 psej=6.8e-08 pdej=6.8e-08" m=1}
T {1 fin: static code, least load on c4 to c6} 40 440 0 0 0.2 0.2 {}
C {devices/lab_pin.sym} 20 370 0 0 {name=l65 lab=n3a}
C {devices/lab_pin.sym} -20 400 0 0 {name=l66 lab=c4}
C {devices/lab_pin.sym} 20 430 0 0 {name=l67 lab=n3}
C {devices/lab_pin.sym} 20 400 0 0 {name=l68 lab=vdd}
C {devices/nmos4.sym} 260 400 0 0 {name=MN31 model=nmos_lvt w=1 l=20n extra="nfin=1 asej=9.2e-16 adej=9.2e-16 psej=6.8e-08 pdej=6.8e-08" m=1}
T {1 fin: static code, no speed needed} 300 440 0 0 0.2 0.2 {}
C {devices/lab_pin.sym} 280 370 0 0 {name=l69 lab=n3}
C {devices/lab_pin.sym} 240 400 0 0 {name=l70 lab=c6}
C {devices/lab_pin.sym} 280 430 0 0 {name=l71 lab=vss}
C {devices/lab_pin.sym} 280 400 0 0 {name=l72 lab=vss}
C {devices/nmos4.sym} 520 400 0 0 {name=MN32 model=nmos_lvt w=1 l=20n extra="nfin=1 asej=9.2e-16 adej=9.2e-16 psej=6.8e-08 pdej=6.8e-08" m=1}
T {1 fin: static code, no speed needed} 560 440 0 0 0.2 0.2 {}
C {devices/lab_pin.sym} 540 370 0 0 {name=l73 lab=n3}
C {devices/lab_pin.sym} 500 400 0 0 {name=l74 lab=c5}
C {devices/lab_pin.sym} 540 430 0 0 {name=l75 lab=n3b}
C {devices/lab_pin.sym} 540 400 0 0 {name=l76 lab=vss}
C {devices/nmos4.sym} 780 400 0 0 {name=MN33 model=nmos_lvt w=1 l=20n extra="nfin=1 asej=9.2e-16 adej=9.2e-16 psej=6.8e-08 pdej=6.8e-08" m=1}
T {1 fin: static code, no speed needed} 820 440 0 0 0.2 0.2 {}
C {devices/lab_pin.sym} 800 370 0 0 {name=l77 lab=n3b}
C {devices/lab_pin.sym} 760 400 0 0 {name=l78 lab=c4}
C {devices/lab_pin.sym} 800 430 0 0 {name=l79 lab=vss}
C {devices/lab_pin.sym} 800 400 0 0 {name=l80 lab=vss}
C {devices/pmos4.sym} 1040 400 0 0 {name=MP3o model=pmos_lvt w=1 l=20n extra="nfin=1 asej=9.2e-16 adej=9.2e-16 psej=6.8e-08 pdej=6.8e-08" m=1}
T {1 fin: the enables of four cells settle within a word clock} 1080 440 0 0 0.2 0.2 {}
C {devices/lab_pin.sym} 1060 370 0 0 {name=l81 lab=vdd}
C {devices/lab_pin.sym} 1020 400 0 0 {name=l82 lab=n3}
C {devices/lab_pin.sym} 1060 430 0 0 {name=l83 lab=t3}
C {devices/lab_pin.sym} 1060 400 0 0 {name=l84 lab=vdd}
C {devices/nmos4.sym} 1300 400 0 0 {name=MN3o model=nmos_lvt w=1 l=20n extra="nfin=1 asej=9.2e-16 adej=9.2e-16 psej=6.8e-08 pdej=6.8e-08" m=1}
T {1 fin: the enables of four cells settle within a word clock} 1340 440 0 0 0.2 0.2 {}
C {devices/lab_pin.sym} 1320 370 0 0 {name=l85 lab=t3}
C {devices/lab_pin.sym} 1280 400 0 0 {name=l86 lab=n3}
C {devices/lab_pin.sym} 1320 430 0 0 {name=l87 lab=vss}
C {devices/lab_pin.sym} 1320 400 0 0 {name=l88 lab=vss}
C {devices/pmos4.sym} 1560 400 0 0 {name=MP4a model=pmos_lvt w=1 l=20n extra="nfin=1 asej=9.2e-16 adej=9.2e-16 psej=6.8e-08 pdej=6.8e-08" m=1}
T {1 fin: static code, least load on c4 to c6} 1600 440 0 0 0.2 0.2 {}
C {devices/lab_pin.sym} 1580 370 0 0 {name=l89 lab=vdd}
C {devices/lab_pin.sym} 1540 400 0 0 {name=l90 lab=c6}
C {devices/lab_pin.sym} 1580 430 0 0 {name=l91 lab=n4}
C {devices/lab_pin.sym} 1580 400 0 0 {name=l92 lab=vdd}
C {devices/nmos4.sym} 1820 400 0 0 {name=MN4a model=nmos_lvt w=1 l=20n extra="nfin=1 asej=9.2e-16 adej=9.2e-16 psej=6.8e-08 pdej=6.8e-08" m=1}
T {1 fin: static code, no speed needed} 1860 440 0 0 0.2 0.2 {}
C {devices/lab_pin.sym} 1840 370 0 0 {name=l93 lab=n4}
C {devices/lab_pin.sym} 1800 400 0 0 {name=l94 lab=c6}
C {devices/lab_pin.sym} 1840 430 0 0 {name=l95 lab=vss}
C {devices/lab_pin.sym} 1840 400 0 0 {name=l96 lab=vss}
C {devices/pmos4.sym} 0 600 0 0 {name=MP4o model=pmos_lvt w=1 l=20n extra="nfin=1 asej=9.2e-16 adej=9.2e-16 psej=6.8e-08 pdej=6.8e-08" m=1}
T {1 fin: the enables of four cells settle within a word clock} 40 640 0 0 0.2 0.2 {}
C {devices/lab_pin.sym} 20 570 0 0 {name=l97 lab=vdd}
C {devices/lab_pin.sym} -20 600 0 0 {name=l98 lab=n4}
C {devices/lab_pin.sym} 20 630 0 0 {name=l99 lab=t4}
C {devices/lab_pin.sym} 20 600 0 0 {name=l100 lab=vdd}
C {devices/nmos4.sym} 260 600 0 0 {name=MN4o model=nmos_lvt w=1 l=20n extra="nfin=1 asej=9.2e-16 adej=9.2e-16 psej=6.8e-08 pdej=6.8e-08" m=1}
T {1 fin: the enables of four cells settle within a word clock} 300 640 0 0 0.2 0.2 {}
C {devices/lab_pin.sym} 280 570 0 0 {name=l101 lab=t4}
C {devices/lab_pin.sym} 240 600 0 0 {name=l102 lab=n4}
C {devices/lab_pin.sym} 280 630 0 0 {name=l103 lab=vss}
C {devices/lab_pin.sym} 280 600 0 0 {name=l104 lab=vss}
C {devices/pmos4.sym} 520 600 0 0 {name=MP51 model=pmos_lvt w=1 l=20n extra="nfin=1 asej=9.2e-16 adej=9.2e-16 psej=6.8e-08 pdej=6.8e-08" m=1}
T {1 fin: static code, least load on c4 to c6} 560 640 0 0 0.2 0.2 {}
C {devices/lab_pin.sym} 540 570 0 0 {name=l105 lab=vdd}
C {devices/lab_pin.sym} 500 600 0 0 {name=l106 lab=c6}
C {devices/lab_pin.sym} 540 630 0 0 {name=l107 lab=n5}
C {devices/lab_pin.sym} 540 600 0 0 {name=l108 lab=vdd}
C {devices/pmos4.sym} 780 600 0 0 {name=MP52 model=pmos_lvt w=1 l=20n extra="nfin=1 asej=9.2e-16 adej=9.2e-16 psej=6.8e-08 pdej=6.8e-08" m=1}
T {1 fin: static code, least load on c4 to c6} 820 640 0 0 0.2 0.2 {}
C {devices/lab_pin.sym} 800 570 0 0 {name=l109 lab=vdd}
C {devices/lab_pin.sym} 760 600 0 0 {name=l110 lab=c5}
C {devices/lab_pin.sym} 800 630 0 0 {name=l111 lab=n5a}
C {devices/lab_pin.sym} 800 600 0 0 {name=l112 lab=vdd}
C {devices/pmos4.sym} 1040 600 0 0 {name=MP53 model=pmos_lvt w=1 l=20n extra="nfin=1 asej=9.2e-16 adej=9.2e-16 psej=6.8e-08 pdej=6.8e-08" m=1}
T {1 fin: static code, least load on c4 to c6} 1080 640 0 0 0.2 0.2 {}
C {devices/lab_pin.sym} 1060 570 0 0 {name=l113 lab=n5a}
C {devices/lab_pin.sym} 1020 600 0 0 {name=l114 lab=c4}
C {devices/lab_pin.sym} 1060 630 0 0 {name=l115 lab=n5}
C {devices/lab_pin.sym} 1060 600 0 0 {name=l116 lab=vdd}
C {devices/nmos4.sym} 1300 600 0 0 {name=MN51 model=nmos_lvt w=1 l=20n extra="nfin=1 asej=9.2e-16 adej=9.2e-16 psej=6.8e-08 pdej=6.8e-08" m=1}
T {1 fin: static code, no speed needed} 1340 640 0 0 0.2 0.2 {}
C {devices/lab_pin.sym} 1320 570 0 0 {name=l117 lab=n5}
C {devices/lab_pin.sym} 1280 600 0 0 {name=l118 lab=c6}
C {devices/lab_pin.sym} 1320 630 0 0 {name=l119 lab=n5b}
C {devices/lab_pin.sym} 1320 600 0 0 {name=l120 lab=vss}
C {devices/nmos4.sym} 1560 600 0 0 {name=MN52 model=nmos_lvt w=1 l=20n extra="nfin=1 asej=9.2e-16 adej=9.2e-16 psej=6.8e-08 pdej=6.8e-08" m=1}
T {1 fin: static code, no speed needed} 1600 640 0 0 0.2 0.2 {}
C {devices/lab_pin.sym} 1580 570 0 0 {name=l121 lab=n5b}
C {devices/lab_pin.sym} 1540 600 0 0 {name=l122 lab=c5}
C {devices/lab_pin.sym} 1580 630 0 0 {name=l123 lab=vss}
C {devices/lab_pin.sym} 1580 600 0 0 {name=l124 lab=vss}
C {devices/nmos4.sym} 1820 600 0 0 {name=MN53 model=nmos_lvt w=1 l=20n extra="nfin=1 asej=9.2e-16 adej=9.2e-16 psej=6.8e-08 pdej=6.8e-08" m=1}
T {1 fin: static code, no speed needed} 1860 640 0 0 0.2 0.2 {}
C {devices/lab_pin.sym} 1840 570 0 0 {name=l125 lab=n5b}
C {devices/lab_pin.sym} 1800 600 0 0 {name=l126 lab=c4}
C {devices/lab_pin.sym} 1840 630 0 0 {name=l127 lab=vss}
C {devices/lab_pin.sym} 1840 600 0 0 {name=l128 lab=vss}
C {devices/pmos4.sym} 0 800 0 0 {name=MP5o model=pmos_lvt w=1 l=20n extra="nfin=1 asej=9.2e-16 adej=9.2e-16 psej=6.8e-08 pdej=6.8e-08" m=1}
T {1 fin: the enables of four cells settle within a word clock} 40 840 0 0 0.2 0.2 {}
C {devices/lab_pin.sym} 20 770 0 0 {name=l129 lab=vdd}
C {devices/lab_pin.sym} -20 800 0 0 {name=l130 lab=n5}
C {devices/lab_pin.sym} 20 830 0 0 {name=l131 lab=t5}
C {devices/lab_pin.sym} 20 800 0 0 {name=l132 lab=vdd}
C {devices/nmos4.sym} 260 800 0 0 {name=MN5o model=nmos_lvt w=1 l=20n extra="nfin=1 asej=9.2e-16 adej=9.2e-16 psej=6.8e-08 pdej=6.8e-08" m=1}
T {1 fin: the enables of four cells settle within a word clock} 300 840 0 0 0.2 0.2 {}
C {devices/lab_pin.sym} 280 770 0 0 {name=l133 lab=t5}
C {devices/lab_pin.sym} 240 800 0 0 {name=l134 lab=n5}
C {devices/lab_pin.sym} 280 830 0 0 {name=l135 lab=vss}
C {devices/lab_pin.sym} 280 800 0 0 {name=l136 lab=vss}
C {devices/pmos4.sym} 520 800 0 0 {name=MP61 model=pmos_lvt w=1 l=20n extra="nfin=1 asej=9.2e-16 adej=9.2e-16 psej=6.8e-08 pdej=6.8e-08" m=1}
T {1 fin: static code, least load on c4 to c6} 560 840 0 0 0.2 0.2 {}
C {devices/lab_pin.sym} 540 770 0 0 {name=l137 lab=vdd}
C {devices/lab_pin.sym} 500 800 0 0 {name=l138 lab=c6}
C {devices/lab_pin.sym} 540 830 0 0 {name=l139 lab=n6}
C {devices/lab_pin.sym} 540 800 0 0 {name=l140 lab=vdd}
C {devices/pmos4.sym} 780 800 0 0 {name=MP62 model=pmos_lvt w=1 l=20n extra="nfin=1 asej=9.2e-16 adej=9.2e-16 psej=6.8e-08 pdej=6.8e-08" m=1}
T {1 fin: static code, least load on c4 to c6} 820 840 0 0 0.2 0.2 {}
C {devices/lab_pin.sym} 800 770 0 0 {name=l141 lab=vdd}
C {devices/lab_pin.sym} 760 800 0 0 {name=l142 lab=c5}
C {devices/lab_pin.sym} 800 830 0 0 {name=l143 lab=n6}
C {devices/lab_pin.sym} 800 800 0 0 {name=l144 lab=vdd}
C {devices/nmos4.sym} 1040 800 0 0 {name=MN61 model=nmos_lvt w=1 l=20n extra="nfin=1 asej=9.2e-16 adej=9.2e-16 psej=6.8e-08 pdej=6.8e-08" m=1}
T {1 fin: static code, no speed needed} 1080 840 0 0 0.2 0.2 {}
C {devices/lab_pin.sym} 1060 770 0 0 {name=l145 lab=n6}
C {devices/lab_pin.sym} 1020 800 0 0 {name=l146 lab=c6}
C {devices/lab_pin.sym} 1060 830 0 0 {name=l147 lab=n6a}
C {devices/lab_pin.sym} 1060 800 0 0 {name=l148 lab=vss}
C {devices/nmos4.sym} 1300 800 0 0 {name=MN62 model=nmos_lvt w=1 l=20n extra="nfin=1 asej=9.2e-16 adej=9.2e-16 psej=6.8e-08 pdej=6.8e-08" m=1}
T {1 fin: static code, no speed needed} 1340 840 0 0 0.2 0.2 {}
C {devices/lab_pin.sym} 1320 770 0 0 {name=l149 lab=n6a}
C {devices/lab_pin.sym} 1280 800 0 0 {name=l150 lab=c5}
C {devices/lab_pin.sym} 1320 830 0 0 {name=l151 lab=vss}
C {devices/lab_pin.sym} 1320 800 0 0 {name=l152 lab=vss}
C {devices/pmos4.sym} 1560 800 0 0 {name=MP6o model=pmos_lvt w=1 l=20n extra="nfin=1 asej=9.2e-16 adej=9.2e-16 psej=6.8e-08 pdej=6.8e-08" m=1}
T {1 fin: the enables of four cells settle within a word clock} 1600 840 0 0 0.2 0.2 {}
C {devices/lab_pin.sym} 1580 770 0 0 {name=l153 lab=vdd}
C {devices/lab_pin.sym} 1540 800 0 0 {name=l154 lab=n6}
C {devices/lab_pin.sym} 1580 830 0 0 {name=l155 lab=t6}
C {devices/lab_pin.sym} 1580 800 0 0 {name=l156 lab=vdd}
C {devices/nmos4.sym} 1820 800 0 0 {name=MN6o model=nmos_lvt w=1 l=20n extra="nfin=1 asej=9.2e-16 adej=9.2e-16 psej=6.8e-08 pdej=6.8e-08" m=1}
T {1 fin: the enables of four cells settle within a word clock} 1860 840 0 0 0.2 0.2 {}
C {devices/lab_pin.sym} 1840 770 0 0 {name=l157 lab=t6}
C {devices/lab_pin.sym} 1800 800 0 0 {name=l158 lab=n6}
C {devices/lab_pin.sym} 1840 830 0 0 {name=l159 lab=vss}
C {devices/lab_pin.sym} 1840 800 0 0 {name=l160 lab=vss}
C {devices/pmos4.sym} 0 1000 0 0 {name=MP71 model=pmos_lvt w=1 l=20n extra="nfin=1 asej=9.2e-16 adej=9.2e-16 psej=6.8e-08 pdej=6.8e-08" m=1}
T {1 fin: static code, least load on c4 to c6} 40 1040 0 0 0.2 0.2 {}
C {devices/lab_pin.sym} 20 970 0 0 {name=l161 lab=vdd}
C {devices/lab_pin.sym} -20 1000 0 0 {name=l162 lab=c6}
C {devices/lab_pin.sym} 20 1030 0 0 {name=l163 lab=n7}
C {devices/lab_pin.sym} 20 1000 0 0 {name=l164 lab=vdd}
C {devices/pmos4.sym} 260 1000 0 0 {name=MP72 model=pmos_lvt w=1 l=20n extra="nfin=1 asej=9.2e-16 adej=9.2e-16 psej=6.8e-08 pdej=6.8e-08" m=1}
T {1 fin: static code, least load on c4 to c6} 300 1040 0 0 0.2 0.2 {}
C {devices/lab_pin.sym} 280 970 0 0 {name=l165 lab=vdd}
C {devices/lab_pin.sym} 240 1000 0 0 {name=l166 lab=c5}
C {devices/lab_pin.sym} 280 1030 0 0 {name=l167 lab=n7}
C {devices/lab_pin.sym} 280 1000 0 0 {name=l168 lab=vdd}
C {devices/pmos4.sym} 520 1000 0 0 {name=MP73 model=pmos_lvt w=1 l=20n extra="nfin=1 asej=9.2e-16 adej=9.2e-16 psej=6.8e-08 pdej=6.8e-08" m=1}
T {1 fin: static code, least load on c4 to c6} 560 1040 0 0 0.2 0.2 {}
C {devices/lab_pin.sym} 540 970 0 0 {name=l169 lab=vdd}
C {devices/lab_pin.sym} 500 1000 0 0 {name=l170 lab=c4}
C {devices/lab_pin.sym} 540 1030 0 0 {name=l171 lab=n7}
C {devices/lab_pin.sym} 540 1000 0 0 {name=l172 lab=vdd}
C {devices/nmos4.sym} 780 1000 0 0 {name=MN71 model=nmos_lvt w=1 l=20n extra="nfin=1 asej=9.2e-16 adej=9.2e-16 psej=6.8e-08 pdej=6.8e-08" m=1}
T {1 fin: static code, no speed needed} 820 1040 0 0 0.2 0.2 {}
C {devices/lab_pin.sym} 800 970 0 0 {name=l173 lab=n7}
C {devices/lab_pin.sym} 760 1000 0 0 {name=l174 lab=c6}
C {devices/lab_pin.sym} 800 1030 0 0 {name=l175 lab=n7a}
C {devices/lab_pin.sym} 800 1000 0 0 {name=l176 lab=vss}
C {devices/nmos4.sym} 1040 1000 0 0 {name=MN72 model=nmos_lvt w=1 l=20n extra="nfin=1 asej=9.2e-16 adej=9.2e-16 psej=6.8e-08 pdej=6.8e-08" m=1}
T {1 fin: static code, no speed needed} 1080 1040 0 0 0.2 0.2 {}
C {devices/lab_pin.sym} 1060 970 0 0 {name=l177 lab=n7a}
C {devices/lab_pin.sym} 1020 1000 0 0 {name=l178 lab=c5}
C {devices/lab_pin.sym} 1060 1030 0 0 {name=l179 lab=n7b}
C {devices/lab_pin.sym} 1060 1000 0 0 {name=l180 lab=vss}
C {devices/nmos4.sym} 1300 1000 0 0 {name=MN73 model=nmos_lvt w=1 l=20n extra="nfin=1 asej=9.2e-16 adej=9.2e-16 psej=6.8e-08 pdej=6.8e-08" m=1}
T {1 fin: static code, no speed needed} 1340 1040 0 0 0.2 0.2 {}
C {devices/lab_pin.sym} 1320 970 0 0 {name=l181 lab=n7b}
C {devices/lab_pin.sym} 1280 1000 0 0 {name=l182 lab=c4}
C {devices/lab_pin.sym} 1320 1030 0 0 {name=l183 lab=vss}
C {devices/lab_pin.sym} 1320 1000 0 0 {name=l184 lab=vss}
C {devices/pmos4.sym} 1560 1000 0 0 {name=MP7o model=pmos_lvt w=1 l=20n extra="nfin=1 asej=9.2e-16 adej=9.2e-16 psej=6.8e-08 pdej=6.8e-08" m=1}
T {1 fin: the enables of four cells settle within a word clock} 1600 1040 0 0 0.2 0.2 {}
C {devices/lab_pin.sym} 1580 970 0 0 {name=l185 lab=vdd}
C {devices/lab_pin.sym} 1540 1000 0 0 {name=l186 lab=n7}
C {devices/lab_pin.sym} 1580 1030 0 0 {name=l187 lab=t7}
C {devices/lab_pin.sym} 1580 1000 0 0 {name=l188 lab=vdd}
C {devices/nmos4.sym} 1820 1000 0 0 {name=MN7o model=nmos_lvt w=1 l=20n extra="nfin=1 asej=9.2e-16 adej=9.2e-16 psej=6.8e-08 pdej=6.8e-08" m=1}
T {1 fin: the enables of four cells settle within a word clock} 1860 1040 0 0 0.2 0.2 {}
C {devices/lab_pin.sym} 1840 970 0 0 {name=l189 lab=t7}
C {devices/lab_pin.sym} 1800 1000 0 0 {name=l190 lab=n7}
C {devices/lab_pin.sym} 1840 1030 0 0 {name=l191 lab=vss}
C {devices/lab_pin.sym} 1840 1000 0 0 {name=l192 lab=vss}
C {devices/capa.sym} 0 1200 0 0 {name=CW_n1a value="\{0.15f*wscale\}" m=1}
C {devices/lab_pin.sym} 0 1170 0 0 {name=l193 lab=n1a}
C {devices/lab_pin.sym} 0 1230 0 0 {name=l194 lab=vss}
C {devices/capa.sym} 260 1200 0 0 {name=CW_n1b value="\{0.15f*wscale\}" m=1}
C {devices/lab_pin.sym} 260 1170 0 0 {name=l195 lab=n1b}
C {devices/lab_pin.sym} 260 1230 0 0 {name=l196 lab=vss}
C {devices/capa.sym} 520 1200 0 0 {name=CW_n1 value="\{0.15f*wscale\}" m=1}
C {devices/lab_pin.sym} 520 1170 0 0 {name=l197 lab=n1}
C {devices/lab_pin.sym} 520 1230 0 0 {name=l198 lab=vss}
C {devices/capa.sym} 780 1200 0 0 {name=CW_n2a value="\{0.15f*wscale\}" m=1}
C {devices/lab_pin.sym} 780 1170 0 0 {name=l199 lab=n2a}
C {devices/lab_pin.sym} 780 1230 0 0 {name=l200 lab=vss}
C {devices/capa.sym} 1040 1200 0 0 {name=CW_n2 value="\{0.15f*wscale\}" m=1}
C {devices/lab_pin.sym} 1040 1170 0 0 {name=l201 lab=n2}
C {devices/lab_pin.sym} 1040 1230 0 0 {name=l202 lab=vss}
C {devices/capa.sym} 1300 1200 0 0 {name=CW_n3a value="\{0.15f*wscale\}" m=1}
C {devices/lab_pin.sym} 1300 1170 0 0 {name=l203 lab=n3a}
C {devices/lab_pin.sym} 1300 1230 0 0 {name=l204 lab=vss}
C {devices/capa.sym} 1560 1200 0 0 {name=CW_n3 value="\{0.15f*wscale\}" m=1}
C {devices/lab_pin.sym} 1560 1170 0 0 {name=l205 lab=n3}
C {devices/lab_pin.sym} 1560 1230 0 0 {name=l206 lab=vss}
C {devices/capa.sym} 1820 1200 0 0 {name=CW_n3b value="\{0.15f*wscale\}" m=1}
C {devices/lab_pin.sym} 1820 1170 0 0 {name=l207 lab=n3b}
C {devices/lab_pin.sym} 1820 1230 0 0 {name=l208 lab=vss}
C {devices/capa.sym} 0 1400 0 0 {name=CW_n4 value="\{0.15f*wscale\}" m=1}
C {devices/lab_pin.sym} 0 1370 0 0 {name=l209 lab=n4}
C {devices/lab_pin.sym} 0 1430 0 0 {name=l210 lab=vss}
C {devices/capa.sym} 260 1400 0 0 {name=CW_n5 value="\{0.15f*wscale\}" m=1}
C {devices/lab_pin.sym} 260 1370 0 0 {name=l211 lab=n5}
C {devices/lab_pin.sym} 260 1430 0 0 {name=l212 lab=vss}
C {devices/capa.sym} 520 1400 0 0 {name=CW_n5a value="\{0.15f*wscale\}" m=1}
C {devices/lab_pin.sym} 520 1370 0 0 {name=l213 lab=n5a}
C {devices/lab_pin.sym} 520 1430 0 0 {name=l214 lab=vss}
C {devices/capa.sym} 780 1400 0 0 {name=CW_n5b value="\{0.15f*wscale\}" m=1}
C {devices/lab_pin.sym} 780 1370 0 0 {name=l215 lab=n5b}
C {devices/lab_pin.sym} 780 1430 0 0 {name=l216 lab=vss}
C {devices/capa.sym} 1040 1400 0 0 {name=CW_n6 value="\{0.15f*wscale\}" m=1}
C {devices/lab_pin.sym} 1040 1370 0 0 {name=l217 lab=n6}
C {devices/lab_pin.sym} 1040 1430 0 0 {name=l218 lab=vss}
C {devices/capa.sym} 1300 1400 0 0 {name=CW_n6a value="\{0.15f*wscale\}" m=1}
C {devices/lab_pin.sym} 1300 1370 0 0 {name=l219 lab=n6a}
C {devices/lab_pin.sym} 1300 1430 0 0 {name=l220 lab=vss}
C {devices/capa.sym} 1560 1400 0 0 {name=CW_n7 value="\{0.15f*wscale\}" m=1}
C {devices/lab_pin.sym} 1560 1370 0 0 {name=l221 lab=n7}
C {devices/lab_pin.sym} 1560 1430 0 0 {name=l222 lab=vss}
C {devices/capa.sym} 1820 1400 0 0 {name=CW_n7a value="\{0.15f*wscale\}" m=1}
C {devices/lab_pin.sym} 1820 1370 0 0 {name=l223 lab=n7a}
C {devices/lab_pin.sym} 1820 1430 0 0 {name=l224 lab=vss}
C {devices/capa.sym} 0 1600 0 0 {name=CW_n7b value="\{0.15f*wscale\}" m=1}
C {devices/lab_pin.sym} 0 1570 0 0 {name=l225 lab=n7b}
C {devices/lab_pin.sym} 0 1630 0 0 {name=l226 lab=vss}
