v {xschem version=3.4.6 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {devices/ipin.sym} -200 0 0 0 {name=p1 lab=in}
C {devices/opin.sym} -200 40 0 0 {name=p2 lab=out}
C {devices/ipin.sym} -200 80 0 0 {name=p3 lab=e}
C {devices/iopin.sym} -200 120 0 0 {name=p4 lab=vdd}
C {devices/iopin.sym} -200 160 0 0 {name=p5 lab=vss}
C {devices/pmos4.sym} 0 0 0 0 {name=MP1 model=pmos_lvt w=1 l=20n extra="nfin=4 asej=3.68e-15 adej=3.68e-15 psej=2.72e-07 pdej=2.72e-07" m=1}
C {devices/lab_pin.sym} 20 -30 0 0 {name=l1 lab=vdd}
C {devices/lab_pin.sym} -20 0 0 0 {name=l2 lab=in}
C {devices/lab_pin.sym} 20 30 0 0 {name=l3 lab=m}
C {devices/lab_pin.sym} 20 0 0 0 {name=l4 lab=vdd}
T {4 fins as in dl_cell, so a unit here delays as one there} 40 40 0 0 0.2 0.2 {}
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
T {4 fins as MP1, since n carries half the switched loads} 560 40 0 0 0.2 0.2 {}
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
C {devices/pmos4.sym} 1560 0 0 0 {name=MPE model=pmos_lvt w=1 l=20n extra="nfin=1 asej=9.2e-16 adej=9.2e-16 psej=6.8e-08 pdej=6.8e-08" m=4}
C {devices/lab_pin.sym} 1580 -30 0 0 {name=l25 lab=vdd}
C {devices/lab_pin.sym} 1540 0 0 0 {name=l26 lab=e}
C {devices/lab_pin.sym} 1580 30 0 0 {name=l27 lab=eb}
C {devices/lab_pin.sym} 1580 0 0 0 {name=l28 lab=vdd}
T {one enable for all eight branches, four units as the four enables of dl_cell} 1600 40 0 0 0.2 0.2 {}
C {devices/nmos4.sym} 1820 0 0 0 {name=MNE model=nmos_lvt w=1 l=20n extra="nfin=1 asej=9.2e-16 adej=9.2e-16 psej=6.8e-08 pdej=6.8e-08" m=4}
C {devices/lab_pin.sym} 1840 -30 0 0 {name=l29 lab=eb}
C {devices/lab_pin.sym} 1800 0 0 0 {name=l30 lab=e}
C {devices/lab_pin.sym} 1840 30 0 0 {name=l31 lab=vss}
C {devices/lab_pin.sym} 1840 0 0 0 {name=l32 lab=vss}
C {devices/nmos4.sym} 0 200 0 0 {name=MNT model=nmos_lvt w=1 l=20n extra="nfin=1 asej=9.2e-16 adej=9.2e-16 psej=6.8e-08 pdej=6.8e-08" m=4}
C {devices/lab_pin.sym} 20 170 0 0 {name=l33 lab=m}
C {devices/lab_pin.sym} -20 200 0 0 {name=l34 lab=e}
C {devices/lab_pin.sym} 20 230 0 0 {name=l35 lab=s}
C {devices/lab_pin.sym} 20 200 0 0 {name=l36 lab=vss}
T {four units on m, since at ss with doubled wire loads eight on one node left too slow an edge for the pulse} 40 240 0 0 0.2 0.2 {}
C {devices/pmos4.sym} 260 200 0 0 {name=MPT model=pmos_lvt w=1 l=20n extra="nfin=1 asej=9.2e-16 adej=9.2e-16 psej=6.8e-08 pdej=6.8e-08" m=4}
C {devices/lab_pin.sym} 280 170 0 0 {name=l37 lab=s}
C {devices/lab_pin.sym} 240 200 0 0 {name=l38 lab=eb}
C {devices/lab_pin.sym} 280 230 0 0 {name=l39 lab=m}
C {devices/lab_pin.sym} 280 200 0 0 {name=l40 lab=vdd}
C {devices/nmos4.sym} 520 200 0 0 {name=MNC model=nmos_lvt w=1 l=20n extra="nfin=1 asej=9.2e-16 adej=9.2e-16 psej=6.8e-08 pdej=6.8e-08" m=4}
C {devices/lab_pin.sym} 540 170 0 0 {name=l41 lab=s}
C {devices/lab_pin.sym} 500 200 0 0 {name=l42 lab=eb}
C {devices/lab_pin.sym} 540 230 0 0 {name=l43 lab=vss}
C {devices/lab_pin.sym} 540 200 0 0 {name=l44 lab=vss}
T {clamps the idle load, since a floating node stalls the ff operating point} 560 240 0 0 0.2 0.2 {}
C {devices/capa.sym} 780 200 0 0 {name=CL value="\{0.05f*cscale\}" m=4}
C {devices/lab_pin.sym} 780 170 0 0 {name=l45 lab=s}
C {devices/lab_pin.sym} 780 230 0 0 {name=l46 lab=vss}
T {four unit loads on m, four on n, 16 units a segment over two cells} 820 240 0 0 0.2 0.2 {}
C {devices/capa.sym} 1040 200 0 0 {name=CW_m value="\{0.15f*wscale\}" m=1}
C {devices/lab_pin.sym} 1040 170 0 0 {name=l47 lab=m}
C {devices/lab_pin.sym} 1040 230 0 0 {name=l48 lab=vss}
C {devices/capa.sym} 1300 200 0 0 {name=CW_n value="\{0.15f*wscale\}" m=1}
C {devices/lab_pin.sym} 1300 170 0 0 {name=l49 lab=n}
C {devices/lab_pin.sym} 1300 230 0 0 {name=l50 lab=vss}
C {devices/capa.sym} 1560 200 0 0 {name=CW_eb value="\{0.15f*wscale\}" m=4}
C {devices/lab_pin.sym} 1560 170 0 0 {name=l51 lab=eb}
C {devices/lab_pin.sym} 1560 230 0 0 {name=l52 lab=vss}
T {wire of dl_cell's four enable nets} 1600 240 0 0 0.2 0.2 {}
C {devices/capa.sym} 1820 200 0 0 {name=CW_s value="\{0.15f*wscale\}" m=4}
C {devices/lab_pin.sym} 1820 170 0 0 {name=l53 lab=s}
C {devices/lab_pin.sym} 1820 230 0 0 {name=l54 lab=vss}
T {wire of the four load nets on m} 1860 240 0 0 0.2 0.2 {}
C {devices/nmos4.sym} 0 400 0 0 {name=MNTN model=nmos_lvt w=1 l=20n extra="nfin=1 asej=9.2e-16 adej=9.2e-16 psej=6.8e-08 pdej=6.8e-08" m=4}
C {devices/lab_pin.sym} 20 370 0 0 {name=l55 lab=n}
C {devices/lab_pin.sym} -20 400 0 0 {name=l56 lab=e}
C {devices/lab_pin.sym} 20 430 0 0 {name=l57 lab=sn}
C {devices/lab_pin.sym} 20 400 0 0 {name=l58 lab=vss}
T {four units on n, of the same size as those on m} 40 440 0 0 0.2 0.2 {}
C {devices/pmos4.sym} 260 400 0 0 {name=MPTN model=pmos_lvt w=1 l=20n extra="nfin=1 asej=9.2e-16 adej=9.2e-16 psej=6.8e-08 pdej=6.8e-08" m=4}
C {devices/lab_pin.sym} 280 370 0 0 {name=l59 lab=sn}
C {devices/lab_pin.sym} 240 400 0 0 {name=l60 lab=eb}
C {devices/lab_pin.sym} 280 430 0 0 {name=l61 lab=n}
C {devices/lab_pin.sym} 280 400 0 0 {name=l62 lab=vdd}
C {devices/nmos4.sym} 520 400 0 0 {name=MNCN model=nmos_lvt w=1 l=20n extra="nfin=1 asej=9.2e-16 adej=9.2e-16 psej=6.8e-08 pdej=6.8e-08" m=4}
C {devices/lab_pin.sym} 540 370 0 0 {name=l63 lab=sn}
C {devices/lab_pin.sym} 500 400 0 0 {name=l64 lab=eb}
C {devices/lab_pin.sym} 540 430 0 0 {name=l65 lab=vss}
C {devices/lab_pin.sym} 540 400 0 0 {name=l66 lab=vss}
T {clamps the idle load, as MNC} 560 440 0 0 0.2 0.2 {}
C {devices/capa.sym} 780 400 0 0 {name=CLN value="\{0.05f*cscale\}" m=4}
C {devices/lab_pin.sym} 780 370 0 0 {name=l67 lab=sn}
C {devices/lab_pin.sym} 780 430 0 0 {name=l68 lab=vss}
T {four unit loads on n} 820 440 0 0 0.2 0.2 {}
C {devices/capa.sym} 1040 400 0 0 {name=CW_sn value="\{0.15f*wscale\}" m=4}
C {devices/lab_pin.sym} 1040 370 0 0 {name=l69 lab=sn}
C {devices/lab_pin.sym} 1040 430 0 0 {name=l70 lab=vss}
T {wire of the four load nets on n} 1080 440 0 0 0.2 0.2 {}
