v {xschem version=3.4.6 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {devices/ipin.sym} -200 0 0 0 {name=p1 lab=t}
C {devices/ipin.sym} -200 40 0 0 {name=p2 lab=c}
C {devices/opin.sym} -200 80 0 0 {name=p3 lab=clk_rx}
C {devices/opin.sym} -200 120 0 0 {name=p4 lab=clk_rxb}
C {devices/iopin.sym} -200 160 0 0 {name=p5 lab=vdd}
C {devices/iopin.sym} -200 200 0 0 {name=p6 lab=vss}
C {devices/pmos4.sym} 0 0 0 0 {name=MP1 model=pmos_lvt w=1 l=20n extra="nfin=4 asej=3.68e-15 adej=3.68e-15 psej=2.72e-07 pdej=2.72e-07" m=1}
C {devices/lab_pin.sym} 20 -30 0 0 {name=l1 lab=vdd}
C {devices/lab_pin.sym} -20 0 0 0 {name=l2 lab=c}
C {devices/lab_pin.sym} 20 30 0 0 {name=l3 lab=m1}
C {devices/lab_pin.sym} 20 0 0 0 {name=l4 lab=vdd}
T {4 fins: in series with MP2 it pulls q up like 2 fins} 40 40 0 0 0.2 0.2 {}
C {devices/pmos4.sym} 260 0 0 0 {name=MP2 model=pmos_lvt w=1 l=20n extra="nfin=4 asej=3.68e-15 adej=3.68e-15 psej=2.72e-07 pdej=2.72e-07" m=1}
C {devices/lab_pin.sym} 280 -30 0 0 {name=l5 lab=m1}
C {devices/lab_pin.sym} 240 0 0 0 {name=l6 lab=qb}
C {devices/lab_pin.sym} 280 30 0 0 {name=l7 lab=q}
C {devices/lab_pin.sym} 280 0 0 0 {name=l8 lab=vdd}
T {4 fins, series partner of MP1} 300 40 0 0 0.2 0.2 {}
C {devices/nmos4.sym} 520 0 0 0 {name=MN3 model=nmos_lvt w=1 l=20n extra="nfin=2 asej=1.84e-15 adej=1.84e-15 psej=1.36e-07 pdej=1.36e-07" m=1}
C {devices/lab_pin.sym} 540 -30 0 0 {name=l9 lab=q}
C {devices/lab_pin.sym} 500 0 0 0 {name=l10 lab=c}
C {devices/lab_pin.sym} 540 30 0 0 {name=l11 lab=vss}
C {devices/lab_pin.sym} 540 0 0 0 {name=l12 lab=vss}
T {2 fins match the series pull-up} 560 40 0 0 0.2 0.2 {}
C {devices/nmos4.sym} 780 0 0 0 {name=MN4 model=nmos_lvt w=1 l=20n extra="nfin=2 asej=1.84e-15 adej=1.84e-15 psej=1.36e-07 pdej=1.36e-07" m=1}
C {devices/lab_pin.sym} 800 -30 0 0 {name=l13 lab=q}
C {devices/lab_pin.sym} 760 0 0 0 {name=l14 lab=qb}
C {devices/lab_pin.sym} 800 30 0 0 {name=l15 lab=vss}
C {devices/lab_pin.sym} 800 0 0 0 {name=l16 lab=vss}
T {2 fins hold q low as strongly as c pulls it} 820 40 0 0 0.2 0.2 {}
C {devices/pmos4.sym} 1040 0 0 0 {name=MP5 model=pmos_lvt w=1 l=20n extra="nfin=4 asej=3.68e-15 adej=3.68e-15 psej=2.72e-07 pdej=2.72e-07" m=1}
C {devices/lab_pin.sym} 1060 -30 0 0 {name=l17 lab=vdd}
C {devices/lab_pin.sym} 1020 0 0 0 {name=l18 lab=t}
C {devices/lab_pin.sym} 1060 30 0 0 {name=l19 lab=m2}
C {devices/lab_pin.sym} 1060 0 0 0 {name=l20 lab=vdd}
T {mirror of MP1, so set and reset take equal time} 1080 40 0 0 0.2 0.2 {}
C {devices/pmos4.sym} 1300 0 0 0 {name=MP6 model=pmos_lvt w=1 l=20n extra="nfin=4 asej=3.68e-15 adej=3.68e-15 psej=2.72e-07 pdej=2.72e-07" m=1}
C {devices/lab_pin.sym} 1320 -30 0 0 {name=l21 lab=m2}
C {devices/lab_pin.sym} 1280 0 0 0 {name=l22 lab=q}
C {devices/lab_pin.sym} 1320 30 0 0 {name=l23 lab=qb}
C {devices/lab_pin.sym} 1320 0 0 0 {name=l24 lab=vdd}
T {mirror of MP2} 1340 40 0 0 0.2 0.2 {}
C {devices/nmos4.sym} 1560 0 0 0 {name=MN7 model=nmos_lvt w=1 l=20n extra="nfin=2 asej=1.84e-15 adej=1.84e-15 psej=1.36e-07 pdej=1.36e-07" m=1}
C {devices/lab_pin.sym} 1580 -30 0 0 {name=l25 lab=qb}
C {devices/lab_pin.sym} 1540 0 0 0 {name=l26 lab=t}
C {devices/lab_pin.sym} 1580 30 0 0 {name=l27 lab=vss}
C {devices/lab_pin.sym} 1580 0 0 0 {name=l28 lab=vss}
T {mirror of MN3} 1600 40 0 0 0.2 0.2 {}
C {devices/nmos4.sym} 1820 0 0 0 {name=MN8 model=nmos_lvt w=1 l=20n extra="nfin=2 asej=1.84e-15 adej=1.84e-15 psej=1.36e-07 pdej=1.36e-07" m=1}
C {devices/lab_pin.sym} 1840 -30 0 0 {name=l29 lab=qb}
C {devices/lab_pin.sym} 1800 0 0 0 {name=l30 lab=q}
C {devices/lab_pin.sym} 1840 30 0 0 {name=l31 lab=vss}
C {devices/lab_pin.sym} 1840 0 0 0 {name=l32 lab=vss}
T {mirror of MN4} 1860 40 0 0 0.2 0.2 {}
C {devices/pmos4.sym} 0 200 0 0 {name=MPU model=pmos_lvt w=1 l=20n extra="nfin=2 asej=1.84e-15 adej=1.84e-15 psej=1.36e-07 pdej=1.36e-07" m=1}
C {devices/lab_pin.sym} 20 170 0 0 {name=l33 lab=vdd}
C {devices/lab_pin.sym} -20 200 0 0 {name=l34 lab=qb}
C {devices/lab_pin.sym} 20 230 0 0 {name=l35 lab=u}
C {devices/lab_pin.sym} 20 200 0 0 {name=l36 lab=vdd}
T {2 fins: equal loads on q and qb} 40 240 0 0 0.2 0.2 {}
C {devices/nmos4.sym} 260 200 0 0 {name=MNU model=nmos_lvt w=1 l=20n extra="nfin=2 asej=1.84e-15 adej=1.84e-15 psej=1.36e-07 pdej=1.36e-07" m=1}
C {devices/lab_pin.sym} 280 170 0 0 {name=l37 lab=u}
C {devices/lab_pin.sym} 240 200 0 0 {name=l38 lab=qb}
C {devices/lab_pin.sym} 280 230 0 0 {name=l39 lab=vss}
C {devices/lab_pin.sym} 280 200 0 0 {name=l40 lab=vss}
T {2 fins, as MPU} 300 240 0 0 0.2 0.2 {}
C {devices/pmos4.sym} 520 200 0 0 {name=MPV model=pmos_lvt w=1 l=20n extra="nfin=2 asej=1.84e-15 adej=1.84e-15 psej=1.36e-07 pdej=1.36e-07" m=1}
C {devices/lab_pin.sym} 540 170 0 0 {name=l41 lab=vdd}
C {devices/lab_pin.sym} 500 200 0 0 {name=l42 lab=q}
C {devices/lab_pin.sym} 540 230 0 0 {name=l43 lab=v}
C {devices/lab_pin.sym} 540 200 0 0 {name=l44 lab=vdd}
T {2 fins, as MPU} 560 240 0 0 0.2 0.2 {}
C {devices/nmos4.sym} 780 200 0 0 {name=MNV model=nmos_lvt w=1 l=20n extra="nfin=2 asej=1.84e-15 adej=1.84e-15 psej=1.36e-07 pdej=1.36e-07" m=1}
C {devices/lab_pin.sym} 800 170 0 0 {name=l45 lab=v}
C {devices/lab_pin.sym} 760 200 0 0 {name=l46 lab=q}
C {devices/lab_pin.sym} 800 230 0 0 {name=l47 lab=vss}
C {devices/lab_pin.sym} 800 200 0 0 {name=l48 lab=vss}
T {2 fins, as MPU} 820 240 0 0 0.2 0.2 {}
C {devices/pmos4.sym} 1040 200 0 0 {name=MPK1 model=pmos_lvt w=1 l=20n extra="nfin=3 asej=2.76e-15 adej=2.76e-15 psej=2.04e-07 pdej=2.04e-07" m=1}
C {devices/lab_pin.sym} 1060 170 0 0 {name=l49 lab=vdd}
C {devices/lab_pin.sym} 1020 200 0 0 {name=l50 lab=u}
C {devices/lab_pin.sym} 1060 230 0 0 {name=l51 lab=v}
C {devices/lab_pin.sym} 1060 200 0 0 {name=l52 lab=vdd}
T {3 fins outpull MPU, so u and v cross together although q lags qb} 1080 240 0 0 0.2 0.2 {}
C {devices/nmos4.sym} 1300 200 0 0 {name=MNK1 model=nmos_lvt w=1 l=20n extra="nfin=3 asej=2.76e-15 adej=2.76e-15 psej=2.04e-07 pdej=2.04e-07" m=1}
C {devices/lab_pin.sym} 1320 170 0 0 {name=l53 lab=v}
C {devices/lab_pin.sym} 1280 200 0 0 {name=l54 lab=u}
C {devices/lab_pin.sym} 1320 230 0 0 {name=l55 lab=vss}
C {devices/lab_pin.sym} 1320 200 0 0 {name=l56 lab=vss}
T {3 fins, as MPK1} 1340 240 0 0 0.2 0.2 {}
C {devices/pmos4.sym} 1560 200 0 0 {name=MPK2 model=pmos_lvt w=1 l=20n extra="nfin=3 asej=2.76e-15 adej=2.76e-15 psej=2.04e-07 pdej=2.04e-07" m=1}
C {devices/lab_pin.sym} 1580 170 0 0 {name=l57 lab=vdd}
C {devices/lab_pin.sym} 1540 200 0 0 {name=l58 lab=v}
C {devices/lab_pin.sym} 1580 230 0 0 {name=l59 lab=u}
C {devices/lab_pin.sym} 1580 200 0 0 {name=l60 lab=vdd}
T {3 fins, as MPK1} 1600 240 0 0 0.2 0.2 {}
C {devices/nmos4.sym} 1820 200 0 0 {name=MNK2 model=nmos_lvt w=1 l=20n extra="nfin=3 asej=2.76e-15 adej=2.76e-15 psej=2.04e-07 pdej=2.04e-07" m=1}
C {devices/lab_pin.sym} 1840 170 0 0 {name=l61 lab=u}
C {devices/lab_pin.sym} 1800 200 0 0 {name=l62 lab=v}
C {devices/lab_pin.sym} 1840 230 0 0 {name=l63 lab=vss}
C {devices/lab_pin.sym} 1840 200 0 0 {name=l64 lab=vss}
T {3 fins, as MPK1} 1860 240 0 0 0.2 0.2 {}
C {devices/pmos4.sym} 0 400 0 0 {name=MPR model=pmos_lvt w=1 l=20n extra="nfin=6 asej=5.52e-15 adej=5.52e-15 psej=4.08e-07 pdej=4.08e-07" m=1}
C {devices/lab_pin.sym} 20 370 0 0 {name=l65 lab=vdd}
C {devices/lab_pin.sym} -20 400 0 0 {name=l66 lab=v}
C {devices/lab_pin.sym} 20 430 0 0 {name=l67 lab=clk_rx}
C {devices/lab_pin.sym} 20 400 0 0 {name=l68 lab=vdd}
T {6 fins drive two samplers and the demux} 40 440 0 0 0.2 0.2 {}
C {devices/nmos4.sym} 260 400 0 0 {name=MNR model=nmos_lvt w=1 l=20n extra="nfin=6 asej=5.52e-15 adej=5.52e-15 psej=4.08e-07 pdej=4.08e-07" m=1}
C {devices/lab_pin.sym} 280 370 0 0 {name=l69 lab=clk_rx}
C {devices/lab_pin.sym} 240 400 0 0 {name=l70 lab=v}
C {devices/lab_pin.sym} 280 430 0 0 {name=l71 lab=vss}
C {devices/lab_pin.sym} 280 400 0 0 {name=l72 lab=vss}
T {6 fins, as MPR} 300 440 0 0 0.2 0.2 {}
C {devices/pmos4.sym} 520 400 0 0 {name=MPRB model=pmos_lvt w=1 l=20n extra="nfin=6 asej=5.52e-15 adej=5.52e-15 psej=4.08e-07 pdej=4.08e-07" m=1}
C {devices/lab_pin.sym} 540 370 0 0 {name=l73 lab=vdd}
C {devices/lab_pin.sym} 500 400 0 0 {name=l74 lab=u}
C {devices/lab_pin.sym} 540 430 0 0 {name=l75 lab=clk_rxb}
C {devices/lab_pin.sym} 540 400 0 0 {name=l76 lab=vdd}
T {6 fins, as MPR} 560 440 0 0 0.2 0.2 {}
C {devices/nmos4.sym} 780 400 0 0 {name=MNRB model=nmos_lvt w=1 l=20n extra="nfin=6 asej=5.52e-15 adej=5.52e-15 psej=4.08e-07 pdej=4.08e-07" m=1}
C {devices/lab_pin.sym} 800 370 0 0 {name=l77 lab=clk_rxb}
C {devices/lab_pin.sym} 760 400 0 0 {name=l78 lab=u}
C {devices/lab_pin.sym} 800 430 0 0 {name=l79 lab=vss}
C {devices/lab_pin.sym} 800 400 0 0 {name=l80 lab=vss}
T {6 fins, as MPR} 820 440 0 0 0.2 0.2 {}
C {devices/capa.sym} 1040 400 0 0 {name=CW_m1 value="\{0.15f*wscale\}" m=1}
C {devices/lab_pin.sym} 1040 370 0 0 {name=l81 lab=m1}
C {devices/lab_pin.sym} 1040 430 0 0 {name=l82 lab=vss}
C {devices/capa.sym} 1300 400 0 0 {name=CW_m2 value="\{0.15f*wscale\}" m=1}
C {devices/lab_pin.sym} 1300 370 0 0 {name=l83 lab=m2}
C {devices/lab_pin.sym} 1300 430 0 0 {name=l84 lab=vss}
C {devices/capa.sym} 1560 400 0 0 {name=CW_q value="\{0.15f*wscale\}" m=1}
C {devices/lab_pin.sym} 1560 370 0 0 {name=l85 lab=q}
C {devices/lab_pin.sym} 1560 430 0 0 {name=l86 lab=vss}
C {devices/capa.sym} 1820 400 0 0 {name=CW_qb value="\{0.15f*wscale\}" m=1}
C {devices/lab_pin.sym} 1820 370 0 0 {name=l87 lab=qb}
C {devices/lab_pin.sym} 1820 430 0 0 {name=l88 lab=vss}
C {devices/capa.sym} 0 600 0 0 {name=CW_u value="\{0.15f*wscale\}" m=1}
C {devices/lab_pin.sym} 0 570 0 0 {name=l89 lab=u}
C {devices/lab_pin.sym} 0 630 0 0 {name=l90 lab=vss}
C {devices/capa.sym} 260 600 0 0 {name=CW_v value="\{0.15f*wscale\}" m=1}
C {devices/lab_pin.sym} 260 570 0 0 {name=l91 lab=v}
C {devices/lab_pin.sym} 260 630 0 0 {name=l92 lab=vss}
C {devices/code_shown.sym} -200 -300 0 0 {name=START only_toplevel=false value=".nodeset v(q)=0 v(qb)=0.7 v(u)=0 v(v)=0.7"}
T {operating-point hint: the latch starts reset, since the bistable pair fails to converge at ff} -200 -360 0 0 0.2 0.2 {}
