v {xschem version=3.4.6 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {devices/ipin.sym} -200 0 0 0 {name=p1 lab=in}
C {devices/opin.sym} -200 40 0 0 {name=p2 lab=out}
C {devices/ipin.sym} -200 80 0 0 {name=p3 lab=e0}
C {devices/ipin.sym} -200 120 0 0 {name=p4 lab=e1}
C {devices/ipin.sym} -200 160 0 0 {name=p5 lab=e2}
C {devices/ipin.sym} -200 200 0 0 {name=p6 lab=e3}
C {devices/iopin.sym} -200 240 0 0 {name=p7 lab=vdd}
C {devices/iopin.sym} -200 280 0 0 {name=p8 lab=vss}
C {devices/pmos4.sym} 0 0 0 0 {name=MP1 model=pmos_lvt w=1 l=20n extra="nfin=4 asej=3.68e-15 adej=3.68e-15 psej=2.72e-07 pdej=2.72e-07" m=1}
C {devices/lab_pin.sym} 20 -30 0 0 {name=l1 lab=vdd}
C {devices/lab_pin.sym} -20 0 0 0 {name=l2 lab=in}
C {devices/lab_pin.sym} 20 30 0 0 {name=l3 lab=m}
C {devices/lab_pin.sym} 20 0 0 0 {name=l4 lab=vdd}
T {4 fins give about 0.8 ps a unit at ff} 40 40 0 0 0.2 0.2 {}
C {devices/nmos4.sym} 260 0 0 0 {name=MN1 model=nmos_lvt w=1 l=20n extra="nfin=4 asej=3.68e-15 adej=3.68e-15 psej=2.72e-07 pdej=2.72e-07" m=1}
C {devices/lab_pin.sym} 280 -30 0 0 {name=l5 lab=m}
C {devices/lab_pin.sym} 240 0 0 0 {name=l6 lab=in}
C {devices/lab_pin.sym} 280 30 0 0 {name=l7 lab=vss}
C {devices/lab_pin.sym} 280 0 0 0 {name=l8 lab=vss}
C {devices/pmos4.sym} 520 0 0 0 {name=MP2 model=pmos_lvt w=1 l=20n extra="nfin=4 asej=3.68e-15 adej=3.68e-15 psej=2.72e-07 pdej=2.72e-07" m=1}
C {devices/lab_pin.sym} 540 -30 0 0 {name=l9 lab=vdd}
C {devices/lab_pin.sym} 500 0 0 0 {name=l10 lab=m}
C {devices/lab_pin.sym} 540 30 0 0 {name=l11 lab=n}
C {devices/lab_pin.sym} 540 0 0 0 {name=l12 lab=vdd}
T {4 fins as MP1, since n now carries half the switched loads} 560 40 0 0 0.2 0.2 {}
C {devices/nmos4.sym} 780 0 0 0 {name=MN2 model=nmos_lvt w=1 l=20n extra="nfin=4 asej=3.68e-15 adej=3.68e-15 psej=2.72e-07 pdej=2.72e-07" m=1}
C {devices/lab_pin.sym} 800 -30 0 0 {name=l13 lab=n}
C {devices/lab_pin.sym} 760 0 0 0 {name=l14 lab=m}
C {devices/lab_pin.sym} 800 30 0 0 {name=l15 lab=vss}
C {devices/lab_pin.sym} 800 0 0 0 {name=l16 lab=vss}
C {devices/pmos4.sym} 1040 0 0 0 {name=MP3 model=pmos_lvt w=1 l=20n extra="nfin=4 asej=3.68e-15 adej=3.68e-15 psej=2.72e-07 pdej=2.72e-07" m=1}
C {devices/lab_pin.sym} 1060 -30 0 0 {name=l17 lab=vdd}
C {devices/lab_pin.sym} 1020 0 0 0 {name=l18 lab=n}
C {devices/lab_pin.sym} 1060 30 0 0 {name=l19 lab=out}
C {devices/lab_pin.sym} 1060 0 0 0 {name=l20 lab=vdd}
T {restores the edge for the 1 fF wire} 1080 40 0 0 0.2 0.2 {}
C {devices/nmos4.sym} 1300 0 0 0 {name=MN3 model=nmos_lvt w=1 l=20n extra="nfin=4 asej=3.68e-15 adej=3.68e-15 psej=2.72e-07 pdej=2.72e-07" m=1}
C {devices/lab_pin.sym} 1320 -30 0 0 {name=l21 lab=out}
C {devices/lab_pin.sym} 1280 0 0 0 {name=l22 lab=n}
C {devices/lab_pin.sym} 1320 30 0 0 {name=l23 lab=vss}
C {devices/lab_pin.sym} 1320 0 0 0 {name=l24 lab=vss}
C {devices/pmos4.sym} 1560 0 0 0 {name=MPE0 model=pmos_lvt w=1 l=20n extra="nfin=1 asej=9.2e-16 adej=9.2e-16 psej=6.8e-08 pdej=6.8e-08" m=1}
C {devices/lab_pin.sym} 1580 -30 0 0 {name=l25 lab=vdd}
C {devices/lab_pin.sym} 1540 0 0 0 {name=l26 lab=e0}
C {devices/lab_pin.sym} 1580 30 0 0 {name=l27 lab=eb0}
C {devices/lab_pin.sym} 1580 0 0 0 {name=l28 lab=vdd}
C {devices/nmos4.sym} 1820 0 0 0 {name=MNE0 model=nmos_lvt w=1 l=20n extra="nfin=1 asej=9.2e-16 adej=9.2e-16 psej=6.8e-08 pdej=6.8e-08" m=1}
C {devices/lab_pin.sym} 1840 -30 0 0 {name=l29 lab=eb0}
C {devices/lab_pin.sym} 1800 0 0 0 {name=l30 lab=e0}
C {devices/lab_pin.sym} 1840 30 0 0 {name=l31 lab=vss}
C {devices/lab_pin.sym} 1840 0 0 0 {name=l32 lab=vss}
C {devices/nmos4.sym} 0 200 0 0 {name=MNT0 model=nmos_lvt w=1 l=20n extra="nfin=1 asej=9.2e-16 adej=9.2e-16 psej=6.8e-08 pdej=6.8e-08" m=1}
C {devices/lab_pin.sym} 20 170 0 0 {name=l33 lab=m}
C {devices/lab_pin.sym} -20 200 0 0 {name=l34 lab=e0}
C {devices/lab_pin.sym} 20 230 0 0 {name=l35 lab=s0}
C {devices/lab_pin.sym} 20 200 0 0 {name=l36 lab=vss}
T {identical units, so the TG channel charge scales with the weight} 40 240 0 0 0.2 0.2 {}
C {devices/pmos4.sym} 260 200 0 0 {name=MPT0 model=pmos_lvt w=1 l=20n extra="nfin=1 asej=9.2e-16 adej=9.2e-16 psej=6.8e-08 pdej=6.8e-08" m=1}
C {devices/lab_pin.sym} 280 170 0 0 {name=l37 lab=s0}
C {devices/lab_pin.sym} 240 200 0 0 {name=l38 lab=eb0}
C {devices/lab_pin.sym} 280 230 0 0 {name=l39 lab=m}
C {devices/lab_pin.sym} 280 200 0 0 {name=l40 lab=vdd}
C {devices/nmos4.sym} 520 200 0 0 {name=MNC0 model=nmos_lvt w=1 l=20n extra="nfin=1 asej=9.2e-16 adej=9.2e-16 psej=6.8e-08 pdej=6.8e-08" m=1}
C {devices/lab_pin.sym} 540 170 0 0 {name=l41 lab=s0}
C {devices/lab_pin.sym} 500 200 0 0 {name=l42 lab=eb0}
C {devices/lab_pin.sym} 540 230 0 0 {name=l43 lab=vss}
C {devices/lab_pin.sym} 540 200 0 0 {name=l44 lab=vss}
T {clamps the idle load, since a floating node stalls the ff operating point} 560 240 0 0 0.2 0.2 {}
C {devices/capa.sym} 780 200 0 0 {name=CL0 value="\{0.05f*cscale\}" m=1}
C {devices/lab_pin.sym} 780 170 0 0 {name=l45 lab=s0}
C {devices/lab_pin.sym} 780 230 0 0 {name=l46 lab=vss}
T {unit load} 820 240 0 0 0.2 0.2 {}
C {devices/pmos4.sym} 1040 200 0 0 {name=MPE1 model=pmos_lvt w=1 l=20n extra="nfin=1 asej=9.2e-16 adej=9.2e-16 psej=6.8e-08 pdej=6.8e-08" m=1}
C {devices/lab_pin.sym} 1060 170 0 0 {name=l47 lab=vdd}
C {devices/lab_pin.sym} 1020 200 0 0 {name=l48 lab=e1}
C {devices/lab_pin.sym} 1060 230 0 0 {name=l49 lab=eb1}
C {devices/lab_pin.sym} 1060 200 0 0 {name=l50 lab=vdd}
C {devices/nmos4.sym} 1300 200 0 0 {name=MNE1 model=nmos_lvt w=1 l=20n extra="nfin=1 asej=9.2e-16 adej=9.2e-16 psej=6.8e-08 pdej=6.8e-08" m=1}
C {devices/lab_pin.sym} 1320 170 0 0 {name=l51 lab=eb1}
C {devices/lab_pin.sym} 1280 200 0 0 {name=l52 lab=e1}
C {devices/lab_pin.sym} 1320 230 0 0 {name=l53 lab=vss}
C {devices/lab_pin.sym} 1320 200 0 0 {name=l54 lab=vss}
C {devices/nmos4.sym} 1560 200 0 0 {name=MNT1 model=nmos_lvt w=1 l=20n extra="nfin=1 asej=9.2e-16 adej=9.2e-16 psej=6.8e-08 pdej=6.8e-08" m=1}
C {devices/lab_pin.sym} 1580 170 0 0 {name=l55 lab=n}
C {devices/lab_pin.sym} 1540 200 0 0 {name=l56 lab=e1}
C {devices/lab_pin.sym} 1580 230 0 0 {name=l57 lab=s1}
C {devices/lab_pin.sym} 1580 200 0 0 {name=l58 lab=vss}
T {on n: bit 1 of this cell and of the next sit on nodes of opposite edges} 1600 240 0 0 0.2 0.2 {}
C {devices/pmos4.sym} 1820 200 0 0 {name=MPT1 model=pmos_lvt w=1 l=20n extra="nfin=1 asej=9.2e-16 adej=9.2e-16 psej=6.8e-08 pdej=6.8e-08" m=1}
C {devices/lab_pin.sym} 1840 170 0 0 {name=l59 lab=s1}
C {devices/lab_pin.sym} 1800 200 0 0 {name=l60 lab=eb1}
C {devices/lab_pin.sym} 1840 230 0 0 {name=l61 lab=n}
C {devices/lab_pin.sym} 1840 200 0 0 {name=l62 lab=vdd}
C {devices/nmos4.sym} 0 400 0 0 {name=MNC1 model=nmos_lvt w=1 l=20n extra="nfin=1 asej=9.2e-16 adej=9.2e-16 psej=6.8e-08 pdej=6.8e-08" m=1}
C {devices/lab_pin.sym} 20 370 0 0 {name=l63 lab=s1}
C {devices/lab_pin.sym} -20 400 0 0 {name=l64 lab=eb1}
C {devices/lab_pin.sym} 20 430 0 0 {name=l65 lab=vss}
C {devices/lab_pin.sym} 20 400 0 0 {name=l66 lab=vss}
C {devices/capa.sym} 260 400 0 0 {name=CL1 value="\{0.05f*cscale\}" m=1}
C {devices/lab_pin.sym} 260 370 0 0 {name=l67 lab=s1}
C {devices/lab_pin.sym} 260 430 0 0 {name=l68 lab=vss}
C {devices/pmos4.sym} 520 400 0 0 {name=MPE2 model=pmos_lvt w=1 l=20n extra="nfin=1 asej=9.2e-16 adej=9.2e-16 psej=6.8e-08 pdej=6.8e-08" m=1}
C {devices/lab_pin.sym} 540 370 0 0 {name=l69 lab=vdd}
C {devices/lab_pin.sym} 500 400 0 0 {name=l70 lab=e2}
C {devices/lab_pin.sym} 540 430 0 0 {name=l71 lab=eb2}
C {devices/lab_pin.sym} 540 400 0 0 {name=l72 lab=vdd}
C {devices/nmos4.sym} 780 400 0 0 {name=MNE2 model=nmos_lvt w=1 l=20n extra="nfin=1 asej=9.2e-16 adej=9.2e-16 psej=6.8e-08 pdej=6.8e-08" m=1}
C {devices/lab_pin.sym} 800 370 0 0 {name=l73 lab=eb2}
C {devices/lab_pin.sym} 760 400 0 0 {name=l74 lab=e2}
C {devices/lab_pin.sym} 800 430 0 0 {name=l75 lab=vss}
C {devices/lab_pin.sym} 800 400 0 0 {name=l76 lab=vss}
C {devices/nmos4.sym} 1040 400 0 0 {name=MNT2 model=nmos_lvt w=1 l=20n extra="nfin=1 asej=9.2e-16 adej=9.2e-16 psej=6.8e-08 pdej=6.8e-08" m=1}
C {devices/lab_pin.sym} 1060 370 0 0 {name=l77 lab=m}
C {devices/lab_pin.sym} 1020 400 0 0 {name=l78 lab=e2}
C {devices/lab_pin.sym} 1060 430 0 0 {name=l79 lab=s2}
C {devices/lab_pin.sym} 1060 400 0 0 {name=l80 lab=vss}
C {devices/pmos4.sym} 1300 400 0 0 {name=MPT2 model=pmos_lvt w=1 l=20n extra="nfin=1 asej=9.2e-16 adej=9.2e-16 psej=6.8e-08 pdej=6.8e-08" m=1}
C {devices/lab_pin.sym} 1320 370 0 0 {name=l81 lab=s2}
C {devices/lab_pin.sym} 1280 400 0 0 {name=l82 lab=eb2}
C {devices/lab_pin.sym} 1320 430 0 0 {name=l83 lab=m}
C {devices/lab_pin.sym} 1320 400 0 0 {name=l84 lab=vdd}
C {devices/nmos4.sym} 1560 400 0 0 {name=MNC2 model=nmos_lvt w=1 l=20n extra="nfin=1 asej=9.2e-16 adej=9.2e-16 psej=6.8e-08 pdej=6.8e-08" m=1}
C {devices/lab_pin.sym} 1580 370 0 0 {name=l85 lab=s2}
C {devices/lab_pin.sym} 1540 400 0 0 {name=l86 lab=eb2}
C {devices/lab_pin.sym} 1580 430 0 0 {name=l87 lab=vss}
C {devices/lab_pin.sym} 1580 400 0 0 {name=l88 lab=vss}
C {devices/capa.sym} 1820 400 0 0 {name=CL2 value="\{0.05f*cscale\}" m=1}
C {devices/lab_pin.sym} 1820 370 0 0 {name=l89 lab=s2}
C {devices/lab_pin.sym} 1820 430 0 0 {name=l90 lab=vss}
C {devices/nmos4.sym} 0 600 0 0 {name=MNT3 model=nmos_lvt w=1 l=20n extra="nfin=1 asej=9.2e-16 adej=9.2e-16 psej=6.8e-08 pdej=6.8e-08" m=1}
C {devices/lab_pin.sym} 20 570 0 0 {name=l91 lab=n}
C {devices/lab_pin.sym} -20 600 0 0 {name=l92 lab=e2}
C {devices/lab_pin.sym} 20 630 0 0 {name=l93 lab=s3}
C {devices/lab_pin.sym} 20 600 0 0 {name=l94 lab=vss}
T {on n: half of each weight on m and half on n, so no node carries more than four units} 40 640 0 0 0.2 0.2 {}
C {devices/pmos4.sym} 260 600 0 0 {name=MPT3 model=pmos_lvt w=1 l=20n extra="nfin=1 asej=9.2e-16 adej=9.2e-16 psej=6.8e-08 pdej=6.8e-08" m=1}
C {devices/lab_pin.sym} 280 570 0 0 {name=l95 lab=s3}
C {devices/lab_pin.sym} 240 600 0 0 {name=l96 lab=eb2}
C {devices/lab_pin.sym} 280 630 0 0 {name=l97 lab=n}
C {devices/lab_pin.sym} 280 600 0 0 {name=l98 lab=vdd}
C {devices/nmos4.sym} 520 600 0 0 {name=MNC3 model=nmos_lvt w=1 l=20n extra="nfin=1 asej=9.2e-16 adej=9.2e-16 psej=6.8e-08 pdej=6.8e-08" m=1}
C {devices/lab_pin.sym} 540 570 0 0 {name=l99 lab=s3}
C {devices/lab_pin.sym} 500 600 0 0 {name=l100 lab=eb2}
C {devices/lab_pin.sym} 540 630 0 0 {name=l101 lab=vss}
C {devices/lab_pin.sym} 540 600 0 0 {name=l102 lab=vss}
C {devices/capa.sym} 780 600 0 0 {name=CL3 value="\{0.05f*cscale\}" m=1}
C {devices/lab_pin.sym} 780 570 0 0 {name=l103 lab=s3}
C {devices/lab_pin.sym} 780 630 0 0 {name=l104 lab=vss}
C {devices/pmos4.sym} 1040 600 0 0 {name=MPE3 model=pmos_lvt w=1 l=20n extra="nfin=1 asej=9.2e-16 adej=9.2e-16 psej=6.8e-08 pdej=6.8e-08" m=1}
C {devices/lab_pin.sym} 1060 570 0 0 {name=l105 lab=vdd}
C {devices/lab_pin.sym} 1020 600 0 0 {name=l106 lab=e3}
C {devices/lab_pin.sym} 1060 630 0 0 {name=l107 lab=eb3}
C {devices/lab_pin.sym} 1060 600 0 0 {name=l108 lab=vdd}
C {devices/nmos4.sym} 1300 600 0 0 {name=MNE3 model=nmos_lvt w=1 l=20n extra="nfin=1 asej=9.2e-16 adej=9.2e-16 psej=6.8e-08 pdej=6.8e-08" m=1}
C {devices/lab_pin.sym} 1320 570 0 0 {name=l109 lab=eb3}
C {devices/lab_pin.sym} 1280 600 0 0 {name=l110 lab=e3}
C {devices/lab_pin.sym} 1320 630 0 0 {name=l111 lab=vss}
C {devices/lab_pin.sym} 1320 600 0 0 {name=l112 lab=vss}
C {devices/nmos4.sym} 1560 600 0 0 {name=MNT4 model=nmos_lvt w=1 l=20n extra="nfin=1 asej=9.2e-16 adej=9.2e-16 psej=6.8e-08 pdej=6.8e-08" m=1}
C {devices/lab_pin.sym} 1580 570 0 0 {name=l113 lab=m}
C {devices/lab_pin.sym} 1540 600 0 0 {name=l114 lab=e3}
C {devices/lab_pin.sym} 1580 630 0 0 {name=l115 lab=s4}
C {devices/lab_pin.sym} 1580 600 0 0 {name=l116 lab=vss}
C {devices/pmos4.sym} 1820 600 0 0 {name=MPT4 model=pmos_lvt w=1 l=20n extra="nfin=1 asej=9.2e-16 adej=9.2e-16 psej=6.8e-08 pdej=6.8e-08" m=1}
C {devices/lab_pin.sym} 1840 570 0 0 {name=l117 lab=s4}
C {devices/lab_pin.sym} 1800 600 0 0 {name=l118 lab=eb3}
C {devices/lab_pin.sym} 1840 630 0 0 {name=l119 lab=m}
C {devices/lab_pin.sym} 1840 600 0 0 {name=l120 lab=vdd}
C {devices/nmos4.sym} 0 800 0 0 {name=MNC4 model=nmos_lvt w=1 l=20n extra="nfin=1 asej=9.2e-16 adej=9.2e-16 psej=6.8e-08 pdej=6.8e-08" m=1}
C {devices/lab_pin.sym} 20 770 0 0 {name=l121 lab=s4}
C {devices/lab_pin.sym} -20 800 0 0 {name=l122 lab=eb3}
C {devices/lab_pin.sym} 20 830 0 0 {name=l123 lab=vss}
C {devices/lab_pin.sym} 20 800 0 0 {name=l124 lab=vss}
C {devices/capa.sym} 260 800 0 0 {name=CL4 value="\{0.05f*cscale\}" m=1}
C {devices/lab_pin.sym} 260 770 0 0 {name=l125 lab=s4}
C {devices/lab_pin.sym} 260 830 0 0 {name=l126 lab=vss}
C {devices/nmos4.sym} 520 800 0 0 {name=MNT5 model=nmos_lvt w=1 l=20n extra="nfin=1 asej=9.2e-16 adej=9.2e-16 psej=6.8e-08 pdej=6.8e-08" m=1}
C {devices/lab_pin.sym} 540 770 0 0 {name=l127 lab=m}
C {devices/lab_pin.sym} 500 800 0 0 {name=l128 lab=e3}
C {devices/lab_pin.sym} 540 830 0 0 {name=l129 lab=s5}
C {devices/lab_pin.sym} 540 800 0 0 {name=l130 lab=vss}
C {devices/pmos4.sym} 780 800 0 0 {name=MPT5 model=pmos_lvt w=1 l=20n extra="nfin=1 asej=9.2e-16 adej=9.2e-16 psej=6.8e-08 pdej=6.8e-08" m=1}
C {devices/lab_pin.sym} 800 770 0 0 {name=l131 lab=s5}
C {devices/lab_pin.sym} 760 800 0 0 {name=l132 lab=eb3}
C {devices/lab_pin.sym} 800 830 0 0 {name=l133 lab=m}
C {devices/lab_pin.sym} 800 800 0 0 {name=l134 lab=vdd}
C {devices/nmos4.sym} 1040 800 0 0 {name=MNC5 model=nmos_lvt w=1 l=20n extra="nfin=1 asej=9.2e-16 adej=9.2e-16 psej=6.8e-08 pdej=6.8e-08" m=1}
C {devices/lab_pin.sym} 1060 770 0 0 {name=l135 lab=s5}
C {devices/lab_pin.sym} 1020 800 0 0 {name=l136 lab=eb3}
C {devices/lab_pin.sym} 1060 830 0 0 {name=l137 lab=vss}
C {devices/lab_pin.sym} 1060 800 0 0 {name=l138 lab=vss}
C {devices/capa.sym} 1300 800 0 0 {name=CL5 value="\{0.05f*cscale\}" m=1}
C {devices/lab_pin.sym} 1300 770 0 0 {name=l139 lab=s5}
C {devices/lab_pin.sym} 1300 830 0 0 {name=l140 lab=vss}
C {devices/nmos4.sym} 1560 800 0 0 {name=MNT6 model=nmos_lvt w=1 l=20n extra="nfin=1 asej=9.2e-16 adej=9.2e-16 psej=6.8e-08 pdej=6.8e-08" m=1}
C {devices/lab_pin.sym} 1580 770 0 0 {name=l141 lab=n}
C {devices/lab_pin.sym} 1540 800 0 0 {name=l142 lab=e3}
C {devices/lab_pin.sym} 1580 830 0 0 {name=l143 lab=s6}
C {devices/lab_pin.sym} 1580 800 0 0 {name=l144 lab=vss}
C {devices/pmos4.sym} 1820 800 0 0 {name=MPT6 model=pmos_lvt w=1 l=20n extra="nfin=1 asej=9.2e-16 adej=9.2e-16 psej=6.8e-08 pdej=6.8e-08" m=1}
C {devices/lab_pin.sym} 1840 770 0 0 {name=l145 lab=s6}
C {devices/lab_pin.sym} 1800 800 0 0 {name=l146 lab=eb3}
C {devices/lab_pin.sym} 1840 830 0 0 {name=l147 lab=n}
C {devices/lab_pin.sym} 1840 800 0 0 {name=l148 lab=vdd}
C {devices/nmos4.sym} 0 1000 0 0 {name=MNC6 model=nmos_lvt w=1 l=20n extra="nfin=1 asej=9.2e-16 adej=9.2e-16 psej=6.8e-08 pdej=6.8e-08" m=1}
C {devices/lab_pin.sym} 20 970 0 0 {name=l149 lab=s6}
C {devices/lab_pin.sym} -20 1000 0 0 {name=l150 lab=eb3}
C {devices/lab_pin.sym} 20 1030 0 0 {name=l151 lab=vss}
C {devices/lab_pin.sym} 20 1000 0 0 {name=l152 lab=vss}
C {devices/capa.sym} 260 1000 0 0 {name=CL6 value="\{0.05f*cscale\}" m=1}
C {devices/lab_pin.sym} 260 970 0 0 {name=l153 lab=s6}
C {devices/lab_pin.sym} 260 1030 0 0 {name=l154 lab=vss}
C {devices/nmos4.sym} 520 1000 0 0 {name=MNT7 model=nmos_lvt w=1 l=20n extra="nfin=1 asej=9.2e-16 adej=9.2e-16 psej=6.8e-08 pdej=6.8e-08" m=1}
C {devices/lab_pin.sym} 540 970 0 0 {name=l155 lab=n}
C {devices/lab_pin.sym} 500 1000 0 0 {name=l156 lab=e3}
C {devices/lab_pin.sym} 540 1030 0 0 {name=l157 lab=s7}
C {devices/lab_pin.sym} 540 1000 0 0 {name=l158 lab=vss}
C {devices/pmos4.sym} 780 1000 0 0 {name=MPT7 model=pmos_lvt w=1 l=20n extra="nfin=1 asej=9.2e-16 adej=9.2e-16 psej=6.8e-08 pdej=6.8e-08" m=1}
C {devices/lab_pin.sym} 800 970 0 0 {name=l159 lab=s7}
C {devices/lab_pin.sym} 760 1000 0 0 {name=l160 lab=eb3}
C {devices/lab_pin.sym} 800 1030 0 0 {name=l161 lab=n}
C {devices/lab_pin.sym} 800 1000 0 0 {name=l162 lab=vdd}
C {devices/nmos4.sym} 1040 1000 0 0 {name=MNC7 model=nmos_lvt w=1 l=20n extra="nfin=1 asej=9.2e-16 adej=9.2e-16 psej=6.8e-08 pdej=6.8e-08" m=1}
C {devices/lab_pin.sym} 1060 970 0 0 {name=l163 lab=s7}
C {devices/lab_pin.sym} 1020 1000 0 0 {name=l164 lab=eb3}
C {devices/lab_pin.sym} 1060 1030 0 0 {name=l165 lab=vss}
C {devices/lab_pin.sym} 1060 1000 0 0 {name=l166 lab=vss}
C {devices/capa.sym} 1300 1000 0 0 {name=CL7 value="\{0.05f*cscale\}" m=1}
C {devices/lab_pin.sym} 1300 970 0 0 {name=l167 lab=s7}
C {devices/lab_pin.sym} 1300 1030 0 0 {name=l168 lab=vss}
C {devices/capa.sym} 1560 1000 0 0 {name=CW_m value="\{0.15f*wscale\}" m=1}
C {devices/lab_pin.sym} 1560 970 0 0 {name=l169 lab=m}
C {devices/lab_pin.sym} 1560 1030 0 0 {name=l170 lab=vss}
C {devices/capa.sym} 1820 1000 0 0 {name=CW_n value="\{0.15f*wscale\}" m=1}
C {devices/lab_pin.sym} 1820 970 0 0 {name=l171 lab=n}
C {devices/lab_pin.sym} 1820 1030 0 0 {name=l172 lab=vss}
C {devices/capa.sym} 0 1200 0 0 {name=CW_eb0 value="\{0.15f*wscale\}" m=1}
C {devices/lab_pin.sym} 0 1170 0 0 {name=l173 lab=eb0}
C {devices/lab_pin.sym} 0 1230 0 0 {name=l174 lab=vss}
C {devices/capa.sym} 260 1200 0 0 {name=CW_s0 value="\{0.15f*wscale\}" m=1}
C {devices/lab_pin.sym} 260 1170 0 0 {name=l175 lab=s0}
C {devices/lab_pin.sym} 260 1230 0 0 {name=l176 lab=vss}
C {devices/capa.sym} 520 1200 0 0 {name=CW_eb1 value="\{0.15f*wscale\}" m=1}
C {devices/lab_pin.sym} 520 1170 0 0 {name=l177 lab=eb1}
C {devices/lab_pin.sym} 520 1230 0 0 {name=l178 lab=vss}
C {devices/capa.sym} 780 1200 0 0 {name=CW_s1 value="\{0.15f*wscale\}" m=1}
C {devices/lab_pin.sym} 780 1170 0 0 {name=l179 lab=s1}
C {devices/lab_pin.sym} 780 1230 0 0 {name=l180 lab=vss}
C {devices/capa.sym} 1040 1200 0 0 {name=CW_eb2 value="\{0.15f*wscale\}" m=1}
C {devices/lab_pin.sym} 1040 1170 0 0 {name=l181 lab=eb2}
C {devices/lab_pin.sym} 1040 1230 0 0 {name=l182 lab=vss}
C {devices/capa.sym} 1300 1200 0 0 {name=CW_s2 value="\{0.15f*wscale\}" m=1}
C {devices/lab_pin.sym} 1300 1170 0 0 {name=l183 lab=s2}
C {devices/lab_pin.sym} 1300 1230 0 0 {name=l184 lab=vss}
C {devices/capa.sym} 1560 1200 0 0 {name=CW_s3 value="\{0.15f*wscale\}" m=1}
C {devices/lab_pin.sym} 1560 1170 0 0 {name=l185 lab=s3}
C {devices/lab_pin.sym} 1560 1230 0 0 {name=l186 lab=vss}
C {devices/capa.sym} 1820 1200 0 0 {name=CW_eb3 value="\{0.15f*wscale\}" m=1}
C {devices/lab_pin.sym} 1820 1170 0 0 {name=l187 lab=eb3}
C {devices/lab_pin.sym} 1820 1230 0 0 {name=l188 lab=vss}
C {devices/capa.sym} 0 1400 0 0 {name=CW_s4 value="\{0.15f*wscale\}" m=1}
C {devices/lab_pin.sym} 0 1370 0 0 {name=l189 lab=s4}
C {devices/lab_pin.sym} 0 1430 0 0 {name=l190 lab=vss}
C {devices/capa.sym} 260 1400 0 0 {name=CW_s5 value="\{0.15f*wscale\}" m=1}
C {devices/lab_pin.sym} 260 1370 0 0 {name=l191 lab=s5}
C {devices/lab_pin.sym} 260 1430 0 0 {name=l192 lab=vss}
C {devices/capa.sym} 520 1400 0 0 {name=CW_s6 value="\{0.15f*wscale\}" m=1}
C {devices/lab_pin.sym} 520 1370 0 0 {name=l193 lab=s6}
C {devices/lab_pin.sym} 520 1430 0 0 {name=l194 lab=vss}
C {devices/capa.sym} 780 1400 0 0 {name=CW_s7 value="\{0.15f*wscale\}" m=1}
C {devices/lab_pin.sym} 780 1370 0 0 {name=l195 lab=s7}
C {devices/lab_pin.sym} 780 1430 0 0 {name=l196 lab=vss}
