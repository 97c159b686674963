v {xschem version=3.4.6 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {devices/ipin.sym} -200 0 0 0 {name=p1 lab=in}
C {devices/opin.sym} -200 40 0 0 {name=p2 lab=out}
C {devices/iopin.sym} -200 80 0 0 {name=p3 lab=vdd}
C {devices/iopin.sym} -200 120 0 0 {name=p4 lab=vss}
T {Pulse restore of the deskew line: the falling leading edge of a low pulse sets q while the timer is armed, and the timer resets q a fixed time later, whatever the width of the pulse that came in} -200 -80 0 0 0.3 0.3 {}
C {devices/pmos4.sym} 0 0 0 0 {name=MP1 model=pmos_lvt w=1 l=20n extra="nfin=6 asej=5.52e-15 adej=5.52e-15 psej=4.08e-07 pdej=4.08e-07" m=1}
C {devices/lab_pin.sym} 20 -30 0 0 {name=l1 lab=p1}
C {devices/lab_pin.sym} -20 0 0 0 {name=l2 lab=in}
C {devices/lab_pin.sym} 20 30 0 0 {name=l3 lab=q}
C {devices/lab_pin.sym} 20 0 0 0 {name=l4 lab=vdd}
T {6 fins: two in series carry the leading edge, as fast as one 3-fin device} 40 40 0 0 0.2 0.2 {}
C {devices/pmos4.sym} 260 0 0 0 {name=MP5 model=pmos_lvt w=1 l=20n extra="nfin=6 asej=5.52e-15 adej=5.52e-15 psej=4.08e-07 pdej=4.08e-07" m=1}
C {devices/lab_pin.sym} 280 -30 0 0 {name=l5 lab=vdd}
C {devices/lab_pin.sym} 240 0 0 0 {name=l6 lab=d2}
C {devices/lab_pin.sym} 280 30 0 0 {name=l7 lab=p1}
C {devices/lab_pin.sym} 280 0 0 0 {name=l8 lab=vdd}
T {arms the set while the timer is low, so a pulse wider than the timer cannot set q twice} 300 40 0 0 0.2 0.2 {}
C {devices/nmos4.sym} 520 0 0 0 {name=MN5 model=nmos_lvt w=1 l=20n extra="nfin=2 asej=1.84e-15 adej=1.84e-15 psej=1.36e-07 pdej=1.36e-07" m=1}
C {devices/lab_pin.sym} 540 -30 0 0 {name=l9 lab=q}
C {devices/lab_pin.sym} 500 0 0 0 {name=l10 lab=d2}
C {devices/lab_pin.sym} 540 30 0 0 {name=l11 lab=vss}
C {devices/lab_pin.sym} 540 0 0 0 {name=l12 lab=vss}
T {2 fins: resets q against the keeper once the timer has run out; MP5 is then off} 560 40 0 0 0.2 0.2 {}
C {devices/pmos4.sym} 780 0 0 0 {name=MPK1 model=pmos_lvt w=1 l=20n extra="nfin=1 asej=9.2e-16 adej=9.2e-16 psej=6.8e-08 pdej=6.8e-08" m=1}
C {devices/lab_pin.sym} 800 -30 0 0 {name=l13 lab=vdd}
C {devices/lab_pin.sym} 760 0 0 0 {name=l14 lab=q}
C {devices/lab_pin.sym} 800 30 0 0 {name=l15 lab=qk}
C {devices/lab_pin.sym} 800 0 0 0 {name=l16 lab=vdd}
T {1 fin keeper: holds q between set and reset} 820 40 0 0 0.2 0.2 {}
C {devices/nmos4.sym} 1040 0 0 0 {name=MNK1 model=nmos_lvt w=1 l=20n extra="nfin=1 asej=9.2e-16 adej=9.2e-16 psej=6.8e-08 pdej=6.8e-08" m=1}
C {devices/lab_pin.sym} 1060 -30 0 0 {name=l17 lab=qk}
C {devices/lab_pin.sym} 1020 0 0 0 {name=l18 lab=q}
C {devices/lab_pin.sym} 1060 30 0 0 {name=l19 lab=vss}
C {devices/lab_pin.sym} 1060 0 0 0 {name=l20 lab=vss}
T {1 fin, as MPK1} 1080 40 0 0 0.2 0.2 {}
C {devices/pmos4.sym} 1300 0 0 0 {name=MPK2 model=pmos_lvt w=1 l=20n extra="nfin=1 asej=9.2e-16 adej=9.2e-16 psej=6.8e-08 pdej=6.8e-08" m=1}
C {devices/lab_pin.sym} 1320 -30 0 0 {name=l21 lab=vdd}
C {devices/lab_pin.sym} 1280 0 0 0 {name=l22 lab=qk}
C {devices/lab_pin.sym} 1320 30 0 0 {name=l23 lab=q}
C {devices/lab_pin.sym} 1320 0 0 0 {name=l24 lab=vdd}
T {1 fin: weak, so the set and the reset overcome it} 1340 40 0 0 0.2 0.2 {}
C {devices/nmos4.sym} 1560 0 0 0 {name=MNK2 model=nmos_lvt w=1 l=20n extra="nfin=1 asej=9.2e-16 adej=9.2e-16 psej=6.8e-08 pdej=6.8e-08" m=1}
C {devices/lab_pin.sym} 1580 -30 0 0 {name=l25 lab=q}
C {devices/lab_pin.sym} 1540 0 0 0 {name=l26 lab=qk}
C {devices/lab_pin.sym} 1580 30 0 0 {name=l27 lab=vss}
C {devices/lab_pin.sym} 1580 0 0 0 {name=l28 lab=vss}
T {1 fin, as MPK2} 1600 40 0 0 0.2 0.2 {}
C {devices/pmos4.sym} 0 200 0 0 {name=MPA1 model=pmos_lvt w=1 l=20n extra="nfin=1 asej=9.2e-16 adej=9.2e-16 psej=6.8e-08 pdej=6.8e-08" m=1}
C {devices/lab_pin.sym} 20 170 0 0 {name=l29 lab=vdd}
C {devices/lab_pin.sym} -20 200 0 0 {name=l30 lab=q}
C {devices/lab_pin.sym} 20 230 0 0 {name=l31 lab=d1}
C {devices/lab_pin.sym} 20 200 0 0 {name=l32 lab=vdd}
T {1 fin: the timer's two stages and CD1, CD2 set the output width} 40 240 0 0 0.2 0.2 {}
C {devices/nmos4.sym} 260 200 0 0 {name=MNA1 model=nmos_lvt w=1 l=20n extra="nfin=1 asej=9.2e-16 adej=9.2e-16 psej=6.8e-08 pdej=6.8e-08" m=1}
C {devices/lab_pin.sym} 280 170 0 0 {name=l33 lab=d1}
C {devices/lab_pin.sym} 240 200 0 0 {name=l34 lab=q}
C {devices/lab_pin.sym} 280 230 0 0 {name=l35 lab=vss}
C {devices/lab_pin.sym} 280 200 0 0 {name=l36 lab=vss}
T {1 fin, as MPA1} 300 240 0 0 0.2 0.2 {}
C {devices/pmos4.sym} 520 200 0 0 {name=MPA2 model=pmos_lvt w=1 l=20n extra="nfin=1 asej=9.2e-16 adej=9.2e-16 psej=6.8e-08 pdej=6.8e-08" m=1}
C {devices/lab_pin.sym} 540 170 0 0 {name=l37 lab=vdd}
C {devices/lab_pin.sym} 500 200 0 0 {name=l38 lab=d1}
C {devices/lab_pin.sym} 540 230 0 0 {name=l39 lab=d2}
C {devices/lab_pin.sym} 540 200 0 0 {name=l40 lab=vdd}
T {1 fin, as MPA1} 560 240 0 0 0.2 0.2 {}
C {devices/nmos4.sym} 780 200 0 0 {name=MNA2 model=nmos_lvt w=1 l=20n extra="nfin=1 asej=9.2e-16 adej=9.2e-16 psej=6.8e-08 pdej=6.8e-08" m=1}
C {devices/lab_pin.sym} 800 170 0 0 {name=l41 lab=d2}
C {devices/lab_pin.sym} 760 200 0 0 {name=l42 lab=d1}
C {devices/lab_pin.sym} 800 230 0 0 {name=l43 lab=vss}
C {devices/lab_pin.sym} 800 200 0 0 {name=l44 lab=vss}
T {1 fin, as MPA1} 820 240 0 0 0.2 0.2 {}
C {devices/capa.sym} 1040 200 0 0 {name=CD1 value="\{0.3f*cscale\}" m=1}
C {devices/lab_pin.sym} 1040 170 0 0 {name=l45 lab=d1}
C {devices/lab_pin.sym} 1040 230 0 0 {name=l46 lab=vss}
T {0.3 fF: about 40 ps of output at tt, 29 at ff, 58 at ss and 67 at ss with doubled wire loads, so the timer re-arms well within a period; 0.4 fF gave 74 ps at ss with doubled loads} 1080 240 0 0 0.2 0.2 {}
C {devices/capa.sym} 1300 200 0 0 {name=CD2 value="\{0.3f*cscale\}" m=1}
C {devices/lab_pin.sym} 1300 170 0 0 {name=l47 lab=d2}
C {devices/lab_pin.sym} 1300 230 0 0 {name=l48 lab=vss}
T {as CD1} 1340 240 0 0 0.2 0.2 {}
C {devices/pmos4.sym} 1560 200 0 0 {name=MPO model=pmos_lvt w=1 l=20n extra="nfin=4 asej=3.68e-15 adej=3.68e-15 psej=2.72e-07 pdej=2.72e-07" m=1}
C {devices/lab_pin.sym} 1580 170 0 0 {name=l49 lab=vdd}
C {devices/lab_pin.sym} 1540 200 0 0 {name=l50 lab=q}
C {devices/lab_pin.sym} 1580 230 0 0 {name=l51 lab=out}
C {devices/lab_pin.sym} 1580 200 0 0 {name=l52 lab=vdd}
T {4 fins as a cell's output stage, for the next cell and its 1 fF wire} 1600 240 0 0 0.2 0.2 {}
C {devices/nmos4.sym} 1820 200 0 0 {name=MNO model=nmos_lvt w=1 l=20n extra="nfin=4 asej=3.68e-15 adej=3.68e-15 psej=2.72e-07 pdej=2.72e-07" m=1}
C {devices/lab_pin.sym} 1840 170 0 0 {name=l53 lab=out}
C {devices/lab_pin.sym} 1800 200 0 0 {name=l54 lab=q}
C {devices/lab_pin.sym} 1840 230 0 0 {name=l55 lab=vss}
C {devices/lab_pin.sym} 1840 200 0 0 {name=l56 lab=vss}
T {4 fins, as MPO} 1860 240 0 0 0.2 0.2 {}
C {devices/capa.sym} 0 400 0 0 {name=CW_q value="\{0.15f*wscale\}" m=1}
C {devices/lab_pin.sym} 0 370 0 0 {name=l57 lab=q}
C {devices/lab_pin.sym} 0 430 0 0 {name=l58 lab=vss}
T {wire of each internal net, as in the line's cells} 40 440 0 0 0.2 0.2 {}
C {devices/capa.sym} 260 400 0 0 {name=CW_qk value="\{0.15f*wscale\}" m=1}
C {devices/lab_pin.sym} 260 370 0 0 {name=l59 lab=qk}
C {devices/lab_pin.sym} 260 430 0 0 {name=l60 lab=vss}
C {devices/capa.sym} 520 400 0 0 {name=CW_p1 value="\{0.15f*wscale\}" m=1}
C {devices/lab_pin.sym} 520 370 0 0 {name=l61 lab=p1}
C {devices/lab_pin.sym} 520 430 0 0 {name=l62 lab=vss}
C {devices/capa.sym} 780 400 0 0 {name=CW_d1 value="\{0.15f*wscale\}" m=1}
C {devices/lab_pin.sym} 780 370 0 0 {name=l63 lab=d1}
C {devices/lab_pin.sym} 780 430 0 0 {name=l64 lab=vss}
C {devices/capa.sym} 1040 400 0 0 {name=CW_d2 value="\{0.15f*wscale\}" m=1}
C {devices/lab_pin.sym} 1040 370 0 0 {name=l65 lab=d2}
C {devices/lab_pin.sym} 1040 430 0 0 {name=l66 lab=vss}
