v {xschem version=3.4.6 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {devices/ipin.sym} -400 0 0 0 {name=p1 lab=in}
C {devices/ipin.sym} -400 40 0 0 {name=p2 lab=b0}
C {devices/ipin.sym} -400 80 0 0 {name=p3 lab=b1}
C {devices/ipin.sym} -400 120 0 0 {name=p4 lab=b2}
C {devices/ipin.sym} -400 160 0 0 {name=p5 lab=b3}
C {devices/opin.sym} -400 200 0 0 {name=p6 lab=out}
C {devices/iopin.sym} -400 240 0 0 {name=p7 lab=vdd}
C {devices/iopin.sym} -400 280 0 0 {name=p8 lab=vss}
C {devices/pmos4.sym} 0 0 0 0 {name=Minp model=pmos_lvt w=1 l=20n extra="nfin=4 asej=3.68e-15 adej=3.68e-15 psej=2.72e-07 pdej=2.72e-07" m=1}
C {devices/lab_pin.sym} 20 -30 0 0 {name=l1 lab=vdd}
C {devices/lab_pin.sym} -20 0 0 0 {name=l2 lab=in}
C {devices/lab_pin.sym} 20 30 0 0 {name=l3 lab=in_n}
C {devices/lab_pin.sym} 20 0 0 0 {name=l4 lab=vdd}
C {devices/nmos4.sym} 300 0 0 0 {name=Minn model=nmos_lvt w=1 l=20n extra="nfin=4 asej=3.68e-15 adej=3.68e-15 psej=2.72e-07 pdej=2.72e-07" m=1}
C {devices/lab_pin.sym} 320 -30 0 0 {name=l5 lab=in_n}
C {devices/lab_pin.sym} 280 0 0 0 {name=l6 lab=in}
C {devices/lab_pin.sym} 320 30 0 0 {name=l7 lab=vss}
C {devices/lab_pin.sym} 320 0 0 0 {name=l8 lab=vss}
T {4 fins, so ser_out keeps its load} -60 45 0 0 0.2 0.2 {}
C {devices/pmos4.sym} 600 0 0 0 {name=Mx1p model=pmos_lvt w=1 l=20n extra="nfin=12 asej=1.104e-14 adej=1.104e-14 psej=8.16e-07 pdej=8.16e-07" m=1}
C {devices/lab_pin.sym} 620 -30 0 0 {name=l9 lab=vdd}
C {devices/lab_pin.sym} 580 0 0 0 {name=l10 lab=in_n}
C {devices/lab_pin.sym} 620 30 0 0 {name=l11 lab=x1}
C {devices/lab_pin.sym} 620 0 0 0 {name=l12 lab=vdd}
C {devices/nmos4.sym} 900 0 0 0 {name=Mx1n model=nmos_lvt w=1 l=20n extra="nfin=12 asej=1.104e-14 adej=1.104e-14 psej=8.16e-07 pdej=8.16e-07" m=1}
C {devices/lab_pin.sym} 920 -30 0 0 {name=l13 lab=x1}
C {devices/lab_pin.sym} 880 0 0 0 {name=l14 lab=in_n}
C {devices/lab_pin.sym} 920 30 0 0 {name=l15 lab=vss}
C {devices/lab_pin.sym} 920 0 0 0 {name=l16 lab=vss}
T {12 fins give about 0.7 ps a code at tt with two units a code} 540 45 0 0 0.2 0.2 {}
C {devices/pmos4.sym} 1200 0 0 0 {name=Mx2p model=pmos_lvt w=1 l=20n extra="nfin=12 asej=1.104e-14 adej=1.104e-14 psej=8.16e-07 pdej=8.16e-07" m=1}
C {devices/lab_pin.sym} 1220 -30 0 0 {name=l17 lab=vdd}
C {devices/lab_pin.sym} 1180 0 0 0 {name=l18 lab=x1}
C {devices/lab_pin.sym} 1220 30 0 0 {name=l19 lab=x2}
C {devices/lab_pin.sym} 1220 0 0 0 {name=l20 lab=vdd}
C {devices/nmos4.sym} 1500 0 0 0 {name=Mx2n model=nmos_lvt w=1 l=20n extra="nfin=12 asej=1.104e-14 adej=1.104e-14 psej=8.16e-07 pdej=8.16e-07" m=1}
C {devices/lab_pin.sym} 1520 -30 0 0 {name=l21 lab=x2}
C {devices/lab_pin.sym} 1480 0 0 0 {name=l22 lab=x1}
C {devices/lab_pin.sym} 1520 30 0 0 {name=l23 lab=vss}
C {devices/lab_pin.sym} 1520 0 0 0 {name=l24 lab=vss}
T {equal stages, so x1 to x4 see the same drive and gate load} 1140 45 0 0 0.2 0.2 {}
C {devices/pmos4.sym} 0 300 0 0 {name=Mx3p model=pmos_lvt w=1 l=20n extra="nfin=12 asej=1.104e-14 adej=1.104e-14 psej=8.16e-07 pdej=8.16e-07" m=1}
C {devices/lab_pin.sym} 20 270 0 0 {name=l25 lab=vdd}
C {devices/lab_pin.sym} -20 300 0 0 {name=l26 lab=x2}
C {devices/lab_pin.sym} 20 330 0 0 {name=l27 lab=x3}
C {devices/lab_pin.sym} 20 300 0 0 {name=l28 lab=vdd}
C {devices/nmos4.sym} 300 300 0 0 {name=Mx3n model=nmos_lvt w=1 l=20n extra="nfin=12 asej=1.104e-14 adej=1.104e-14 psej=8.16e-07 pdej=8.16e-07" m=1}
C {devices/lab_pin.sym} 320 270 0 0 {name=l29 lab=x3}
C {devices/lab_pin.sym} 280 300 0 0 {name=l30 lab=x2}
C {devices/lab_pin.sym} 320 330 0 0 {name=l31 lab=vss}
C {devices/lab_pin.sym} 320 300 0 0 {name=l32 lab=vss}
C {devices/pmos4.sym} 600 300 0 0 {name=Mx4p model=pmos_lvt w=1 l=20n extra="nfin=12 asej=1.104e-14 adej=1.104e-14 psej=8.16e-07 pdej=8.16e-07" m=1}
C {devices/lab_pin.sym} 620 270 0 0 {name=l33 lab=vdd}
C {devices/lab_pin.sym} 580 300 0 0 {name=l34 lab=x3}
C {devices/lab_pin.sym} 620 330 0 0 {name=l35 lab=x4}
C {devices/lab_pin.sym} 620 300 0 0 {name=l36 lab=vdd}
C {devices/nmos4.sym} 900 300 0 0 {name=Mx4n model=nmos_lvt w=1 l=20n extra="nfin=12 asej=1.104e-14 adej=1.104e-14 psej=8.16e-07 pdej=8.16e-07" m=1}
C {devices/lab_pin.sym} 920 270 0 0 {name=l37 lab=x4}
C {devices/lab_pin.sym} 880 300 0 0 {name=l38 lab=x3}
C {devices/lab_pin.sym} 920 330 0 0 {name=l39 lab=vss}
C {devices/lab_pin.sym} 920 300 0 0 {name=l40 lab=vss}
C {devices/pmos4.sym} 1200 300 0 0 {name=Moutp model=pmos_lvt w=1 l=20n extra="nfin=12 asej=1.104e-14 adej=1.104e-14 psej=8.16e-07 pdej=8.16e-07" m=1}
C {devices/lab_pin.sym} 1220 270 0 0 {name=l41 lab=vdd}
C {devices/lab_pin.sym} 1180 300 0 0 {name=l42 lab=x4}
C {devices/lab_pin.sym} 1220 330 0 0 {name=l43 lab=out}
C {devices/lab_pin.sym} 1220 300 0 0 {name=l44 lab=vdd}
C {devices/nmos4.sym} 1500 300 0 0 {name=Moutn model=nmos_lvt w=1 l=20n extra="nfin=12 asej=1.104e-14 adej=1.104e-14 psej=8.16e-07 pdej=8.16e-07" m=1}
C {devices/lab_pin.sym} 1520 270 0 0 {name=l45 lab=out}
C {devices/lab_pin.sym} 1480 300 0 0 {name=l46 lab=x4}
C {devices/lab_pin.sym} 1520 330 0 0 {name=l47 lab=vss}
C {devices/lab_pin.sym} 1520 300 0 0 {name=l48 lab=vss}
T {same size as the loaded stages, so x4 carries their gate load} 1140 345 0 0 0.2 0.2 {}
T {Each code step adds a unit on a node that rises and on one that falls, so both edges get the same step whatever the p/n ratio.} -60 560 0 0 0.2 0.2 {}
C {devices/pmos4.sym} 0 1000 0 0 {name=Mi0p model=pmos_lvt w=1 l=20n extra="nfin=1 asej=9.2e-16 adej=9.2e-16 psej=6.8e-08 pdej=6.8e-08" m=1}
C {devices/lab_pin.sym} 20 970 0 0 {name=l49 lab=vdd}
C {devices/lab_pin.sym} -20 1000 0 0 {name=l50 lab=b0}
C {devices/lab_pin.sym} 20 1030 0 0 {name=l51 lab=b0_n}
C {devices/lab_pin.sym} 20 1000 0 0 {name=l52 lab=vdd}
C {devices/nmos4.sym} 300 1000 0 0 {name=Mi0n model=nmos_lvt w=1 l=20n extra="nfin=1 asej=9.2e-16 adej=9.2e-16 psej=6.8e-08 pdej=6.8e-08" m=1}
C {devices/lab_pin.sym} 320 970 0 0 {name=l53 lab=b0_n}
C {devices/lab_pin.sym} 280 1000 0 0 {name=l54 lab=b0}
C {devices/lab_pin.sym} 320 1030 0 0 {name=l55 lab=vss}
C {devices/lab_pin.sym} 320 1000 0 0 {name=l56 lab=vss}
C {devices/pmos4.sym} 600 1000 0 0 {name=Mt0p model=pmos_lvt w=1 l=20n extra="nfin=1 asej=9.2e-16 adej=9.2e-16 psej=6.8e-08 pdej=6.8e-08" m=1}
C {devices/lab_pin.sym} 620 970 0 0 {name=l57 lab=vdd}
C {devices/lab_pin.sym} 580 1000 0 0 {name=l58 lab=b0_n}
C {devices/lab_pin.sym} 620 1030 0 0 {name=l59 lab=b0_buf}
C {devices/lab_pin.sym} 620 1000 0 0 {name=l60 lab=vdd}
C {devices/nmos4.sym} 900 1000 0 0 {name=Mt0n model=nmos_lvt w=1 l=20n extra="nfin=1 asej=9.2e-16 adej=9.2e-16 psej=6.8e-08 pdej=6.8e-08" m=1}
C {devices/lab_pin.sym} 920 970 0 0 {name=l61 lab=b0_buf}
C {devices/lab_pin.sym} 880 1000 0 0 {name=l62 lab=b0_n}
C {devices/lab_pin.sym} 920 1030 0 0 {name=l63 lab=vss}
C {devices/lab_pin.sym} 920 1000 0 0 {name=l64 lab=vss}
C {devices/pmos4.sym} 1200 1000 0 0 {name=Mi1p model=pmos_lvt w=1 l=20n extra="nfin=1 asej=9.2e-16 adej=9.2e-16 psej=6.8e-08 pdej=6.8e-08" m=1}
C {devices/lab_pin.sym} 1220 970 0 0 {name=l65 lab=vdd}
C {devices/lab_pin.sym} 1180 1000 0 0 {name=l66 lab=b1}
C {devices/lab_pin.sym} 1220 1030 0 0 {name=l67 lab=b1_n}
C {devices/lab_pin.sym} 1220 1000 0 0 {name=l68 lab=vdd}
C {devices/nmos4.sym} 1500 1000 0 0 {name=Mi1n model=nmos_lvt w=1 l=20n extra="nfin=1 asej=9.2e-16 adej=9.2e-16 psej=6.8e-08 pdej=6.8e-08" m=1}
C {devices/lab_pin.sym} 1520 970 0 0 {name=l69 lab=b1_n}
C {devices/lab_pin.sym} 1480 1000 0 0 {name=l70 lab=b1}
C {devices/lab_pin.sym} 1520 1030 0 0 {name=l71 lab=vss}
C {devices/lab_pin.sym} 1520 1000 0 0 {name=l72 lab=vss}
C {devices/pmos4.sym} 1800 1000 0 0 {name=Mt1p model=pmos_lvt w=1 l=20n extra="nfin=1 asej=9.2e-16 adej=9.2e-16 psej=6.8e-08 pdej=6.8e-08" m=1}
C {devices/lab_pin.sym} 1820 970 0 0 {name=l73 lab=vdd}
C {devices/lab_pin.sym} 1780 1000 0 0 {name=l74 lab=b1_n}
C {devices/lab_pin.sym} 1820 1030 0 0 {name=l75 lab=b1_buf}
C {devices/lab_pin.sym} 1820 1000 0 0 {name=l76 lab=vdd}
C {devices/nmos4.sym} 2100 1000 0 0 {name=Mt1n model=nmos_lvt w=1 l=20n extra="nfin=1 asej=9.2e-16 adej=9.2e-16 psej=6.8e-08 pdej=6.8e-08" m=1}
C {devices/lab_pin.sym} 2120 970 0 0 {name=l77 lab=b1_buf}
C {devices/lab_pin.sym} 2080 1000 0 0 {name=l78 lab=b1_n}
C {devices/lab_pin.sym} 2120 1030 0 0 {name=l79 lab=vss}
C {devices/lab_pin.sym} 2120 1000 0 0 {name=l80 lab=vss}
C {devices/pmos4.sym} 2400 1000 0 0 {name=Mi2p model=pmos_lvt w=1 l=20n extra="nfin=1 asej=9.2e-16 adej=9.2e-16 psej=6.8e-08 pdej=6.8e-08" m=1}
C {devices/lab_pin.sym} 2420 970 0 0 {name=l81 lab=vdd}
C {devices/lab_pin.sym} 2380 1000 0 0 {name=l82 lab=b2}
C {devices/lab_pin.sym} 2420 1030 0 0 {name=l83 lab=b2_n}
C {devices/lab_pin.sym} 2420 1000 0 0 {name=l84 lab=vdd}
C {devices/nmos4.sym} 2700 1000 0 0 {name=Mi2n model=nmos_lvt w=1 l=20n extra="nfin=1 asej=9.2e-16 adej=9.2e-16 psej=6.8e-08 pdej=6.8e-08" m=1}
C {devices/lab_pin.sym} 2720 970 0 0 {name=l85 lab=b2_n}
C {devices/lab_pin.sym} 2680 1000 0 0 {name=l86 lab=b2}
C {devices/lab_pin.sym} 2720 1030 0 0 {name=l87 lab=vss}
C {devices/lab_pin.sym} 2720 1000 0 0 {name=l88 lab=vss}
C {devices/pmos4.sym} 3000 1000 0 0 {name=Mt2p model=pmos_lvt w=1 l=20n extra="nfin=1 asej=9.2e-16 adej=9.2e-16 psej=6.8e-08 pdej=6.8e-08" m=1}
C {devices/lab_pin.sym} 3020 970 0 0 {name=l89 lab=vdd}
C {devices/lab_pin.sym} 2980 1000 0 0 {name=l90 lab=b2_n}
C {devices/lab_pin.sym} 3020 1030 0 0 {name=l91 lab=b2_buf}
C {devices/lab_pin.sym} 3020 1000 0 0 {name=l92 lab=vdd}
C {devices/nmos4.sym} 3300 1000 0 0 {name=Mt2n model=nmos_lvt w=1 l=20n extra="nfin=1 asej=9.2e-16 adej=9.2e-16 psej=6.8e-08 pdej=6.8e-08" m=1}
C {devices/lab_pin.sym} 3320 970 0 0 {name=l93 lab=b2_buf}
C {devices/lab_pin.sym} 3280 1000 0 0 {name=l94 lab=b2_n}
C {devices/lab_pin.sym} 3320 1030 0 0 {name=l95 lab=vss}
C {devices/lab_pin.sym} 3320 1000 0 0 {name=l96 lab=vss}
C {devices/pmos4.sym} 3600 1000 0 0 {name=Mi3p model=pmos_lvt w=1 l=20n extra="nfin=2 asej=1.84e-15 adej=1.84e-15 psej=1.36e-07 pdej=1.36e-07" m=1}
C {devices/lab_pin.sym} 3620 970 0 0 {name=l97 lab=vdd}
C {devices/lab_pin.sym} 3580 1000 0 0 {name=l98 lab=b3}
C {devices/lab_pin.sym} 3620 1030 0 0 {name=l99 lab=b3_n}
C {devices/lab_pin.sym} 3620 1000 0 0 {name=l100 lab=vdd}
C {devices/nmos4.sym} 3900 1000 0 0 {name=Mi3n model=nmos_lvt w=1 l=20n extra="nfin=2 asej=1.84e-15 adej=1.84e-15 psej=1.36e-07 pdej=1.36e-07" m=1}
C {devices/lab_pin.sym} 3920 970 0 0 {name=l101 lab=b3_n}
C {devices/lab_pin.sym} 3880 1000 0 0 {name=l102 lab=b3}
C {devices/lab_pin.sym} 3920 1030 0 0 {name=l103 lab=vss}
C {devices/lab_pin.sym} 3920 1000 0 0 {name=l104 lab=vss}
C {devices/pmos4.sym} 4200 1000 0 0 {name=Mt3p model=pmos_lvt w=1 l=20n extra="nfin=2 asej=1.84e-15 adej=1.84e-15 psej=1.36e-07 pdej=1.36e-07" m=1}
C {devices/lab_pin.sym} 4220 970 0 0 {name=l105 lab=vdd}
C {devices/lab_pin.sym} 4180 1000 0 0 {name=l106 lab=b3_n}
C {devices/lab_pin.sym} 4220 1030 0 0 {name=l107 lab=b3_buf}
C {devices/lab_pin.sym} 4220 1000 0 0 {name=l108 lab=vdd}
C {devices/nmos4.sym} 4500 1000 0 0 {name=Mt3n model=nmos_lvt w=1 l=20n extra="nfin=2 asej=1.84e-15 adej=1.84e-15 psej=1.36e-07 pdej=1.36e-07" m=1}
C {devices/lab_pin.sym} 4520 970 0 0 {name=l109 lab=b3_buf}
C {devices/lab_pin.sym} 4480 1000 0 0 {name=l110 lab=b3_n}
C {devices/lab_pin.sym} 4520 1030 0 0 {name=l111 lab=vss}
C {devices/lab_pin.sym} 4520 1000 0 0 {name=l112 lab=vss}
T {each bit drives its pass gates from its own inverter pair, sized with the switch count, so the gates stay put while the nodes swing} -60 1045 0 0 0.2 0.2 {}
C {devices/nmos4.sym} 0 1300 0 0 {name=Ms1_1_0n model=nmos_lvt w=1 l=20n extra="nfin=1 asej=9.2e-16 adej=9.2e-16 psej=6.8e-08 pdej=6.8e-08" m=1}
C {devices/lab_pin.sym} 20 1270 0 0 {name=l113 lab=x1}
C {devices/lab_pin.sym} -20 1300 0 0 {name=l114 lab=b1_buf}
C {devices/lab_pin.sym} 20 1330 0 0 {name=l115 lab=c1_1_0}
C {devices/lab_pin.sym} 20 1300 0 0 {name=l116 lab=vss}
C {devices/pmos4.sym} 300 1300 0 0 {name=Ms1_1_0p model=pmos_lvt w=1 l=20n extra="nfin=1 asej=9.2e-16 adej=9.2e-16 psej=6.8e-08 pdej=6.8e-08" m=1}
C {devices/lab_pin.sym} 320 1270 0 0 {name=l117 lab=c1_1_0}
C {devices/lab_pin.sym} 280 1300 0 0 {name=l118 lab=b1_n}
C {devices/lab_pin.sym} 320 1330 0 0 {name=l119 lab=x1}
C {devices/lab_pin.sym} 320 1300 0 0 {name=l120 lab=vdd}
C {devices/capa.sym} 600 1300 0 0 {name=Cl1_1_0 value="\{0.075f*cscale\}" m=1}
C {devices/lab_pin.sym} 600 1270 0 0 {name=l121 lab=c1_1_0}
C {devices/lab_pin.sym} 600 1330 0 0 {name=l122 lab=vss}
C {devices/nmos4.sym} 900 1300 0 0 {name=Ms1_2_0n model=nmos_lvt w=1 l=20n extra="nfin=1 asej=9.2e-16 adej=9.2e-16 psej=6.8e-08 pdej=6.8e-08" m=1}
C {devices/lab_pin.sym} 920 1270 0 0 {name=l123 lab=x1}
C {devices/lab_pin.sym} 880 1300 0 0 {name=l124 lab=b2_buf}
C {devices/lab_pin.sym} 920 1330 0 0 {name=l125 lab=c1_2_0}
C {devices/lab_pin.sym} 920 1300 0 0 {name=l126 lab=vss}
C {devices/pmos4.sym} 1200 1300 0 0 {name=Ms1_2_0p model=pmos_lvt w=1 l=20n extra="nfin=1 asej=9.2e-16 adej=9.2e-16 psej=6.8e-08 pdej=6.8e-08" m=1}
C {devices/lab_pin.sym} 1220 1270 0 0 {name=l127 lab=c1_2_0}
C {devices/lab_pin.sym} 1180 1300 0 0 {name=l128 lab=b2_n}
C {devices/lab_pin.sym} 1220 1330 0 0 {name=l129 lab=x1}
C {devices/lab_pin.sym} 1220 1300 0 0 {name=l130 lab=vdd}
C {devices/capa.sym} 1500 1300 0 0 {name=Cl1_2_0 value="\{0.075f*cscale\}" m=1}
C {devices/lab_pin.sym} 1500 1270 0 0 {name=l131 lab=c1_2_0}
C {devices/lab_pin.sym} 1500 1330 0 0 {name=l132 lab=vss}
C {devices/nmos4.sym} 1800 1300 0 0 {name=Ms1_2_1n model=nmos_lvt w=1 l=20n extra="nfin=1 asej=9.2e-16 adej=9.2e-16 psej=6.8e-08 pdej=6.8e-08" m=1}
C {devices/lab_pin.sym} 1820 1270 0 0 {name=l133 lab=x1}
C {devices/lab_pin.sym} 1780 1300 0 0 {name=l134 lab=b2_buf}
C {devices/lab_pin.sym} 1820 1330 0 0 {name=l135 lab=c1_2_1}
C {devices/lab_pin.sym} 1820 1300 0 0 {name=l136 lab=vss}
C {devices/pmos4.sym} 2100 1300 0 0 {name=Ms1_2_1p model=pmos_lvt w=1 l=20n extra="nfin=1 asej=9.2e-16 adej=9.2e-16 psej=6.8e-08 pdej=6.8e-08" m=1}
C {devices/lab_pin.sym} 2120 1270 0 0 {name=l137 lab=c1_2_1}
C {devices/lab_pin.sym} 2080 1300 0 0 {name=l138 lab=b2_n}
C {devices/lab_pin.sym} 2120 1330 0 0 {name=l139 lab=x1}
C {devices/lab_pin.sym} 2120 1300 0 0 {name=l140 lab=vdd}
C {devices/capa.sym} 2400 1300 0 0 {name=Cl1_2_1 value="\{0.075f*cscale\}" m=1}
C {devices/lab_pin.sym} 2400 1270 0 0 {name=l141 lab=c1_2_1}
C {devices/lab_pin.sym} 2400 1330 0 0 {name=l142 lab=vss}
C {devices/nmos4.sym} 2700 1300 0 0 {name=Ms1_3_0n model=nmos_lvt w=1 l=20n extra="nfin=1 asej=9.2e-16 adej=9.2e-16 psej=6.8e-08 pdej=6.8e-08" m=1}
C {devices/lab_pin.sym} 2720 1270 0 0 {name=l143 lab=x1}
C {devices/lab_pin.sym} 2680 1300 0 0 {name=l144 lab=b3_buf}
C {devices/lab_pin.sym} 2720 1330 0 0 {name=l145 lab=c1_3_0}
C {devices/lab_pin.sym} 2720 1300 0 0 {name=l146 lab=vss}
C {devices/pmos4.sym} 3000 1300 0 0 {name=Ms1_3_0p model=pmos_lvt w=1 l=20n extra="nfin=1 asej=9.2e-16 adej=9.2e-16 psej=6.8e-08 pdej=6.8e-08" m=1}
C {devices/lab_pin.sym} 3020 1270 0 0 {name=l147 lab=c1_3_0}
C {devices/lab_pin.sym} 2980 1300 0 0 {name=l148 lab=b3_n}
C {devices/lab_pin.sym} 3020 1330 0 0 {name=l149 lab=x1}
C {devices/lab_pin.sym} 3020 1300 0 0 {name=l150 lab=vdd}
C {devices/capa.sym} 3300 1300 0 0 {name=Cl1_3_0 value="\{0.075f*cscale\}" m=1}
C {devices/lab_pin.sym} 3300 1270 0 0 {name=l151 lab=c1_3_0}
C {devices/lab_pin.sym} 3300 1330 0 0 {name=l152 lab=vss}
C {devices/nmos4.sym} 0 1600 0 0 {name=Ms1_3_1n model=nmos_lvt w=1 l=20n extra="nfin=1 asej=9.2e-16 adej=9.2e-16 psej=6.8e-08 pdej=6.8e-08" m=1}
C {devices/lab_pin.sym} 20 1570 0 0 {name=l153 lab=x1}
C {devices/lab_pin.sym} -20 1600 0 0 {name=l154 lab=b3_buf}
C {devices/lab_pin.sym} 20 1630 0 0 {name=l155 lab=c1_3_1}
C {devices/lab_pin.sym} 20 1600 0 0 {name=l156 lab=vss}
C {devices/pmos4.sym} 300 1600 0 0 {name=Ms1_3_1p model=pmos_lvt w=1 l=20n extra="nfin=1 asej=9.2e-16 adej=9.2e-16 psej=6.8e-08 pdej=6.8e-08" m=1}
C {devices/lab_pin.sym} 320 1570 0 0 {name=l157 lab=c1_3_1}
C {devices/lab_pin.sym} 280 1600 0 0 {name=l158 lab=b3_n}
C {devices/lab_pin.sym} 320 1630 0 0 {name=l159 lab=x1}
C {devices/lab_pin.sym} 320 1600 0 0 {name=l160 lab=vdd}
C {devices/capa.sym} 600 1600 0 0 {name=Cl1_3_1 value="\{0.075f*cscale\}" m=1}
C {devices/lab_pin.sym} 600 1570 0 0 {name=l161 lab=c1_3_1}
C {devices/lab_pin.sym} 600 1630 0 0 {name=l162 lab=vss}
C {devices/nmos4.sym} 900 1600 0 0 {name=Ms1_3_2n model=nmos_lvt w=1 l=20n extra="nfin=1 asej=9.2e-16 adej=9.2e-16 psej=6.8e-08 pdej=6.8e-08" m=1}
C {devices/lab_pin.sym} 920 1570 0 0 {name=l163 lab=x1}
C {devices/lab_pin.sym} 880 1600 0 0 {name=l164 lab=b3_buf}
C {devices/lab_pin.sym} 920 1630 0 0 {name=l165 lab=c1_3_2}
C {devices/lab_pin.sym} 920 1600 0 0 {name=l166 lab=vss}
C {devices/pmos4.sym} 1200 1600 0 0 {name=Ms1_3_2p model=pmos_lvt w=1 l=20n extra="nfin=1 asej=9.2e-16 adej=9.2e-16 psej=6.8e-08 pdej=6.8e-08" m=1}
C {devices/lab_pin.sym} 1220 1570 0 0 {name=l167 lab=c1_3_2}
C {devices/lab_pin.sym} 1180 1600 0 0 {name=l168 lab=b3_n}
C {devices/lab_pin.sym} 1220 1630 0 0 {name=l169 lab=x1}
C {devices/lab_pin.sym} 1220 1600 0 0 {name=l170 lab=vdd}
C {devices/capa.sym} 1500 1600 0 0 {name=Cl1_3_2 value="\{0.075f*cscale\}" m=1}
C {devices/lab_pin.sym} 1500 1570 0 0 {name=l171 lab=c1_3_2}
C {devices/lab_pin.sym} 1500 1630 0 0 {name=l172 lab=vss}
C {devices/nmos4.sym} 1800 1600 0 0 {name=Ms1_3_3n model=nmos_lvt w=1 l=20n extra="nfin=1 asej=9.2e-16 adej=9.2e-16 psej=6.8e-08 pdej=6.8e-08" m=1}
C {devices/lab_pin.sym} 1820 1570 0 0 {name=l173 lab=x1}
C {devices/lab_pin.sym} 1780 1600 0 0 {name=l174 lab=b3_buf}
C {devices/lab_pin.sym} 1820 1630 0 0 {name=l175 lab=c1_3_3}
C {devices/lab_pin.sym} 1820 1600 0 0 {name=l176 lab=vss}
C {devices/pmos4.sym} 2100 1600 0 0 {name=Ms1_3_3p model=pmos_lvt w=1 l=20n extra="nfin=1 asej=9.2e-16 adej=9.2e-16 psej=6.8e-08 pdej=6.8e-08" m=1}
C {devices/lab_pin.sym} 2120 1570 0 0 {name=l177 lab=c1_3_3}
C {devices/lab_pin.sym} 2080 1600 0 0 {name=l178 lab=b3_n}
C {devices/lab_pin.sym} 2120 1630 0 0 {name=l179 lab=x1}
C {devices/lab_pin.sym} 2120 1600 0 0 {name=l180 lab=vdd}
C {devices/capa.sym} 2400 1600 0 0 {name=Cl1_3_3 value="\{0.075f*cscale\}" m=1}
C {devices/lab_pin.sym} 2400 1570 0 0 {name=l181 lab=c1_3_3}
C {devices/lab_pin.sym} 2400 1630 0 0 {name=l182 lab=vss}
T {x1: units of b1 to b3} 3540 1300 0 0 0.2 0.2 {}
C {devices/nmos4.sym} 0 1900 0 0 {name=Ms2_0_0n model=nmos_lvt w=1 l=20n extra="nfin=1 asej=9.2e-16 adej=9.2e-16 psej=6.8e-08 pdej=6.8e-08" m=1}
C {devices/lab_pin.sym} 20 1870 0 0 {name=l183 lab=x2}
C {devices/lab_pin.sym} -20 1900 0 0 {name=l184 lab=b0_buf}
C {devices/lab_pin.sym} 20 1930 0 0 {name=l185 lab=c2_0_0}
C {devices/lab_pin.sym} 20 1900 0 0 {name=l186 lab=vss}
C {devices/pmos4.sym} 300 1900 0 0 {name=Ms2_0_0p model=pmos_lvt w=1 l=20n extra="nfin=1 asej=9.2e-16 adej=9.2e-16 psej=6.8e-08 pdej=6.8e-08" m=1}
C {devices/lab_pin.sym} 320 1870 0 0 {name=l187 lab=c2_0_0}
C {devices/lab_pin.sym} 280 1900 0 0 {name=l188 lab=b0_n}
C {devices/lab_pin.sym} 320 1930 0 0 {name=l189 lab=x2}
C {devices/lab_pin.sym} 320 1900 0 0 {name=l190 lab=vdd}
C {devices/capa.sym} 600 1900 0 0 {name=Cl2_0_0 value="\{0.075f*cscale\}" m=1}
C {devices/lab_pin.sym} 600 1870 0 0 {name=l191 lab=c2_0_0}
C {devices/lab_pin.sym} 600 1930 0 0 {name=l192 lab=vss}
C {devices/nmos4.sym} 900 1900 0 0 {name=Ms2_1_0n model=nmos_lvt w=1 l=20n extra="nfin=1 asej=9.2e-16 adej=9.2e-16 psej=6.8e-08 pdej=6.8e-08" m=1}
C {devices/lab_pin.sym} 920 1870 0 0 {name=l193 lab=x2}
C {devices/lab_pin.sym} 880 1900 0 0 {name=l194 lab=b1_buf}
C {devices/lab_pin.sym} 920 1930 0 0 {name=l195 lab=c2_1_0}
C {devices/lab_pin.sym} 920 1900 0 0 {name=l196 lab=vss}
C {devices/pmos4.sym} 1200 1900 0 0 {name=Ms2_1_0p model=pmos_lvt w=1 l=20n extra="nfin=1 asej=9.2e-16 adej=9.2e-16 psej=6.8e-08 pdej=6.8e-08" m=1}
C {devices/lab_pin.sym} 1220 1870 0 0 {name=l197 lab=c2_1_0}
C {devices/lab_pin.sym} 1180 1900 0 0 {name=l198 lab=b1_n}
C {devices/lab_pin.sym} 1220 1930 0 0 {name=l199 lab=x2}
C {devices/lab_pin.sym} 1220 1900 0 0 {name=l200 lab=vdd}
C {devices/capa.sym} 1500 1900 0 0 {name=Cl2_1_0 value="\{0.075f*cscale\}" m=1}
C {devices/lab_pin.sym} 1500 1870 0 0 {name=l201 lab=c2_1_0}
C {devices/lab_pin.sym} 1500 1930 0 0 {name=l202 lab=vss}
C {devices/nmos4.sym} 1800 1900 0 0 {name=Ms2_2_0n model=nmos_lvt w=1 l=20n extra="nfin=1 asej=9.2e-16 adej=9.2e-16 psej=6.8e-08 pdej=6.8e-08" m=1}
C {devices/lab_pin.sym} 1820 1870 0 0 {name=l203 lab=x2}
C {devices/lab_pin.sym} 1780 1900 0 0 {name=l204 lab=b2_buf}
C {devices/lab_pin.sym} 1820 1930 0 0 {name=l205 lab=c2_2_0}
C {devices/lab_pin.sym} 1820 1900 0 0 {name=l206 lab=vss}
C {devices/pmos4.sym} 2100 1900 0 0 {name=Ms2_2_0p model=pmos_lvt w=1 l=20n extra="nfin=1 asej=9.2e-16 adej=9.2e-16 psej=6.8e-08 pdej=6.8e-08" m=1}
C {devices/lab_pin.sym} 2120 1870 0 0 {name=l207 lab=c2_2_0}
C {devices/lab_pin.sym} 2080 1900 0 0 {name=l208 lab=b2_n}
C {devices/lab_pin.sym} 2120 1930 0 0 {name=l209 lab=x2}
C {devices/lab_pin.sym} 2120 1900 0 0 {name=l210 lab=vdd}
C {devices/capa.sym} 2400 1900 0 0 {name=Cl2_2_0 value="\{0.075f*cscale\}" m=1}
C {devices/lab_pin.sym} 2400 1870 0 0 {name=l211 lab=c2_2_0}
C {devices/lab_pin.sym} 2400 1930 0 0 {name=l212 lab=vss}
C {devices/nmos4.sym} 2700 1900 0 0 {name=Ms2_2_1n model=nmos_lvt w=1 l=20n extra="nfin=1 asej=9.2e-16 adej=9.2e-16 psej=6.8e-08 pdej=6.8e-08" m=1}
C {devices/lab_pin.sym} 2720 1870 0 0 {name=l213 lab=x2}
C {devices/lab_pin.sym} 2680 1900 0 0 {name=l214 lab=b2_buf}
C {devices/lab_pin.sym} 2720 1930 0 0 {name=l215 lab=c2_2_1}
C {devices/lab_pin.sym} 2720 1900 0 0 {name=l216 lab=vss}
C {devices/pmos4.sym} 3000 1900 0 0 {name=Ms2_2_1p model=pmos_lvt w=1 l=20n extra="nfin=1 asej=9.2e-16 adej=9.2e-16 psej=6.8e-08 pdej=6.8e-08" m=1}
C {devices/lab_pin.sym} 3020 1870 0 0 {name=l217 lab=c2_2_1}
C {devices/lab_pin.sym} 2980 1900 0 0 {name=l218 lab=b2_n}
C {devices/lab_pin.sym} 3020 1930 0 0 {name=l219 lab=x2}
C {devices/lab_pin.sym} 3020 1900 0 0 {name=l220 lab=vdd}
C {devices/capa.sym} 3300 1900 0 0 {name=Cl2_2_1 value="\{0.075f*cscale\}" m=1}
C {devices/lab_pin.sym} 3300 1870 0 0 {name=l221 lab=c2_2_1}
C {devices/lab_pin.sym} 3300 1930 0 0 {name=l222 lab=vss}
C {devices/nmos4.sym} 0 2200 0 0 {name=Ms2_3_0n model=nmos_lvt w=1 l=20n extra="nfin=1 asej=9.2e-16 adej=9.2e-16 psej=6.8e-08 pdej=6.8e-08" m=1}
C {devices/lab_pin.sym} 20 2170 0 0 {name=l223 lab=x2}
C {devices/lab_pin.sym} -20 2200 0 0 {name=l224 lab=b3_buf}
C {devices/lab_pin.sym} 20 2230 0 0 {name=l225 lab=c2_3_0}
C {devices/lab_pin.sym} 20 2200 0 0 {name=l226 lab=vss}
C {devices/pmos4.sym} 300 2200 0 0 {name=Ms2_3_0p model=pmos_lvt w=1 l=20n extra="nfin=1 asej=9.2e-16 adej=9.2e-16 psej=6.8e-08 pdej=6.8e-08" m=1}
C {devices/lab_pin.sym} 320 2170 0 0 {name=l227 lab=c2_3_0}
C {devices/lab_pin.sym} 280 2200 0 0 {name=l228 lab=b3_n}
C {devices/lab_pin.sym} 320 2230 0 0 {name=l229 lab=x2}
C {devices/lab_pin.sym} 320 2200 0 0 {name=l230 lab=vdd}
C {devices/capa.sym} 600 2200 0 0 {name=Cl2_3_0 value="\{0.075f*cscale\}" m=1}
C {devices/lab_pin.sym} 600 2170 0 0 {name=l231 lab=c2_3_0}
C {devices/lab_pin.sym} 600 2230 0 0 {name=l232 lab=vss}
C {devices/nmos4.sym} 900 2200 0 0 {name=Ms2_3_1n model=nmos_lvt w=1 l=20n extra="nfin=1 asej=9.2e-16 adej=9.2e-16 psej=6.8e-08 pdej=6.8e-08" m=1}
C {devices/lab_pin.sym} 920 2170 0 0 {name=l233 lab=x2}
C {devices/lab_pin.sym} 880 2200 0 0 {name=l234 lab=b3_buf}
C {devices/lab_pin.sym} 920 2230 0 0 {name=l235 lab=c2_3_1}
C {devices/lab_pin.sym} 920 2200 0 0 {name=l236 lab=vss}
C {devices/pmos4.sym} 1200 2200 0 0 {name=Ms2_3_1p model=pmos_lvt w=1 l=20n extra="nfin=1 asej=9.2e-16 adej=9.2e-16 psej=6.8e-08 pdej=6.8e-08" m=1}
C {devices/lab_pin.sym} 1220 2170 0 0 {name=l237 lab=c2_3_1}
C {devices/lab_pin.sym} 1180 2200 0 0 {name=l238 lab=b3_n}
C {devices/lab_pin.sym} 1220 2230 0 0 {name=l239 lab=x2}
C {devices/lab_pin.sym} 1220 2200 0 0 {name=l240 lab=vdd}
C {devices/capa.sym} 1500 2200 0 0 {name=Cl2_3_1 value="\{0.075f*cscale\}" m=1}
C {devices/lab_pin.sym} 1500 2170 0 0 {name=l241 lab=c2_3_1}
C {devices/lab_pin.sym} 1500 2230 0 0 {name=l242 lab=vss}
C {devices/nmos4.sym} 1800 2200 0 0 {name=Ms2_3_2n model=nmos_lvt w=1 l=20n extra="nfin=1 asej=9.2e-16 adej=9.2e-16 psej=6.8e-08 pdej=6.8e-08" m=1}
C {devices/lab_pin.sym} 1820 2170 0 0 {name=l243 lab=x2}
C {devices/lab_pin.sym} 1780 2200 0 0 {name=l244 lab=b3_buf}
C {devices/lab_pin.sym} 1820 2230 0 0 {name=l245 lab=c2_3_2}
C {devices/lab_pin.sym} 1820 2200 0 0 {name=l246 lab=vss}
C {devices/pmos4.sym} 2100 2200 0 0 {name=Ms2_3_2p model=pmos_lvt w=1 l=20n extra="nfin=1 asej=9.2e-16 adej=9.2e-16 psej=6.8e-08 pdej=6.8e-08" m=1}
C {devices/lab_pin.sym} 2120 2170 0 0 {name=l247 lab=c2_3_2}
C {devices/lab_pin.sym} 2080 2200 0 0 {name=l248 lab=b3_n}
C {devices/lab_pin.sym} 2120 2230 0 0 {name=l249 lab=x2}
C {devices/lab_pin.sym} 2120 2200 0 0 {name=l250 lab=vdd}
C {devices/capa.sym} 2400 2200 0 0 {name=Cl2_3_2 value="\{0.075f*cscale\}" m=1}
C {devices/lab_pin.sym} 2400 2170 0 0 {name=l251 lab=c2_3_2}
C {devices/lab_pin.sym} 2400 2230 0 0 {name=l252 lab=vss}
C {devices/nmos4.sym} 2700 2200 0 0 {name=Ms2_3_3n model=nmos_lvt w=1 l=20n extra="nfin=1 asej=9.2e-16 adej=9.2e-16 psej=6.8e-08 pdej=6.8e-08" m=1}
C {devices/lab_pin.sym} 2720 2170 0 0 {name=l253 lab=x2}
C {devices/lab_pin.sym} 2680 2200 0 0 {name=l254 lab=b3_buf}
C {devices/lab_pin.sym} 2720 2230 0 0 {name=l255 lab=c2_3_3}
C {devices/lab_pin.sym} 2720 2200 0 0 {name=l256 lab=vss}
C {devices/pmos4.sym} 3000 2200 0 0 {name=Ms2_3_3p model=pmos_lvt w=1 l=20n extra="nfin=1 asej=9.2e-16 adej=9.2e-16 psej=6.8e-08 pdej=6.8e-08" m=1}
C {devices/lab_pin.sym} 3020 2170 0 0 {name=l257 lab=c2_3_3}
C {devices/lab_pin.sym} 2980 2200 0 0 {name=l258 lab=b3_n}
C {devices/lab_pin.sym} 3020 2230 0 0 {name=l259 lab=x2}
C {devices/lab_pin.sym} 3020 2200 0 0 {name=l260 lab=vdd}
C {devices/capa.sym} 3300 2200 0 0 {name=Cl2_3_3 value="\{0.075f*cscale\}" m=1}
C {devices/lab_pin.sym} 3300 2170 0 0 {name=l261 lab=c2_3_3}
C {devices/lab_pin.sym} 3300 2230 0 0 {name=l262 lab=vss}
T {x2: units of b1 to b3 and b0} 3540 1900 0 0 0.2 0.2 {}
C {devices/nmos4.sym} 0 2500 0 0 {name=Ms3_0_0n model=nmos_lvt w=1 l=20n extra="nfin=1 asej=9.2e-16 adej=9.2e-16 psej=6.8e-08 pdej=6.8e-08" m=1}
C {devices/lab_pin.sym} 20 2470 0 0 {name=l263 lab=x3}
C {devices/lab_pin.sym} -20 2500 0 0 {name=l264 lab=b0_buf}
C {devices/lab_pin.sym} 20 2530 0 0 {name=l265 lab=c3_0_0}
C {devices/lab_pin.sym} 20 2500 0 0 {name=l266 lab=vss}
C {devices/pmos4.sym} 300 2500 0 0 {name=Ms3_0_0p model=pmos_lvt w=1 l=20n extra="nfin=1 asej=9.2e-16 adej=9.2e-16 psej=6.8e-08 pdej=6.8e-08" m=1}
C {devices/lab_pin.sym} 320 2470 0 0 {name=l267 lab=c3_0_0}
C {devices/lab_pin.sym} 280 2500 0 0 {name=l268 lab=b0_n}
C {devices/lab_pin.sym} 320 2530 0 0 {name=l269 lab=x3}
C {devices/lab_pin.sym} 320 2500 0 0 {name=l270 lab=vdd}
C {devices/capa.sym} 600 2500 0 0 {name=Cl3_0_0 value="\{0.075f*cscale\}" m=1}
C {devices/lab_pin.sym} 600 2470 0 0 {name=l271 lab=c3_0_0}
C {devices/lab_pin.sym} 600 2530 0 0 {name=l272 lab=vss}
C {devices/nmos4.sym} 900 2500 0 0 {name=Ms3_1_0n model=nmos_lvt w=1 l=20n extra="nfin=1 asej=9.2e-16 adej=9.2e-16 psej=6.8e-08 pdej=6.8e-08" m=1}
C {devices/lab_pin.sym} 920 2470 0 0 {name=l273 lab=x3}
C {devices/lab_pin.sym} 880 2500 0 0 {name=l274 lab=b1_buf}
C {devices/lab_pin.sym} 920 2530 0 0 {name=l275 lab=c3_1_0}
C {devices/lab_pin.sym} 920 2500 0 0 {name=l276 lab=vss}
C {devices/pmos4.sym} 1200 2500 0 0 {name=Ms3_1_0p model=pmos_lvt w=1 l=20n extra="nfin=1 asej=9.2e-16 adej=9.2e-16 psej=6.8e-08 pdej=6.8e-08" m=1}
C {devices/lab_pin.sym} 1220 2470 0 0 {name=l277 lab=c3_1_0}
C {devices/lab_pin.sym} 1180 2500 0 0 {name=l278 lab=b1_n}
C {devices/lab_pin.sym} 1220 2530 0 0 {name=l279 lab=x3}
C {devices/lab_pin.sym} 1220 2500 0 0 {name=l280 lab=vdd}
C {devices/capa.sym} 1500 2500 0 0 {name=Cl3_1_0 value="\{0.075f*cscale\}" m=1}
C {devices/lab_pin.sym} 1500 2470 0 0 {name=l281 lab=c3_1_0}
C {devices/lab_pin.sym} 1500 2530 0 0 {name=l282 lab=vss}
C {devices/nmos4.sym} 1800 2500 0 0 {name=Ms3_2_0n model=nmos_lvt w=1 l=20n extra="nfin=1 asej=9.2e-16 adej=9.2e-16 psej=6.8e-08 pdej=6.8e-08" m=1}
C {devices/lab_pin.sym} 1820 2470 0 0 {name=l283 lab=x3}
C {devices/lab_pin.sym} 1780 2500 0 0 {name=l284 lab=b2_buf}
C {devices/lab_pin.sym} 1820 2530 0 0 {name=l285 lab=c3_2_0}
C {devices/lab_pin.sym} 1820 2500 0 0 {name=l286 lab=vss}
C {devices/pmos4.sym} 2100 2500 0 0 {name=Ms3_2_0p model=pmos_lvt w=1 l=20n extra="nfin=1 asej=9.2e-16 adej=9.2e-16 psej=6.8e-08 pdej=6.8e-08" m=1}
C {devices/lab_pin.sym} 2120 2470 0 0 {name=l287 lab=c3_2_0}
C {devices/lab_pin.sym} 2080 2500 0 0 {name=l288 lab=b2_n}
C {devices/lab_pin.sym} 2120 2530 0 0 {name=l289 lab=x3}
C {devices/lab_pin.sym} 2120 2500 0 0 {name=l290 lab=vdd}
C {devices/capa.sym} 2400 2500 0 0 {name=Cl3_2_0 value="\{0.075f*cscale\}" m=1}
C {devices/lab_pin.sym} 2400 2470 0 0 {name=l291 lab=c3_2_0}
C {devices/lab_pin.sym} 2400 2530 0 0 {name=l292 lab=vss}
C {devices/nmos4.sym} 2700 2500 0 0 {name=Ms3_2_1n model=nmos_lvt w=1 l=20n extra="nfin=1 asej=9.2e-16 adej=9.2e-16 psej=6.8e-08 pdej=6.8e-08" m=1}
C {devices/lab_pin.sym} 2720 2470 0 0 {name=l293 lab=x3}
C {devices/lab_pin.sym} 2680 2500 0 0 {name=l294 lab=b2_buf}
C {devices/lab_pin.sym} 2720 2530 0 0 {name=l295 lab=c3_2_1}
C {devices/lab_pin.sym} 2720 2500 0 0 {name=l296 lab=vss}
C {devices/pmos4.sym} 3000 2500 0 0 {name=Ms3_2_1p model=pmos_lvt w=1 l=20n extra="nfin=1 asej=9.2e-16 adej=9.2e-16 psej=6.8e-08 pdej=6.8e-08" m=1}
C {devices/lab_pin.sym} 3020 2470 0 0 {name=l297 lab=c3_2_1}
C {devices/lab_pin.sym} 2980 2500 0 0 {name=l298 lab=b2_n}
C {devices/lab_pin.sym} 3020 2530 0 0 {name=l299 lab=x3}
C {devices/lab_pin.sym} 3020 2500 0 0 {name=l300 lab=vdd}
C {devices/capa.sym} 3300 2500 0 0 {name=Cl3_2_1 value="\{0.075f*cscale\}" m=1}
C {devices/lab_pin.sym} 3300 2470 0 0 {name=l301 lab=c3_2_1}
C {devices/lab_pin.sym} 3300 2530 0 0 {name=l302 lab=vss}
C {devices/nmos4.sym} 0 2800 0 0 {name=Ms3_3_0n model=nmos_lvt w=1 l=20n extra="nfin=1 asej=9.2e-16 adej=9.2e-16 psej=6.8e-08 pdej=6.8e-08" m=1}
C {devices/lab_pin.sym} 20 2770 0 0 {name=l303 lab=x3}
C {devices/lab_pin.sym} -20 2800 0 0 {name=l304 lab=b3_buf}
C {devices/lab_pin.sym} 20 2830 0 0 {name=l305 lab=c3_3_0}
C {devices/lab_pin.sym} 20 2800 0 0 {name=l306 lab=vss}
C {devices/pmos4.sym} 300 2800 0 0 {name=Ms3_3_0p model=pmos_lvt w=1 l=20n extra="nfin=1 asej=9.2e-16 adej=9.2e-16 psej=6.8e-08 pdej=6.8e-08" m=1}
C {devices/lab_pin.sym} 320 2770 0 0 {name=l307 lab=c3_3_0}
C {devices/lab_pin.sym} 280 2800 0 0 {name=l308 lab=b3_n}
C {devices/lab_pin.sym} 320 2830 0 0 {name=l309 lab=x3}
C {devices/lab_pin.sym} 320 2800 0 0 {name=l310 lab=vdd}
C {devices/capa.sym} 600 2800 0 0 {name=Cl3_3_0 value="\{0.075f*cscale\}" m=1}
C {devices/lab_pin.sym} 600 2770 0 0 {name=l311 lab=c3_3_0}
C {devices/lab_pin.sym} 600 2830 0 0 {name=l312 lab=vss}
C {devices/nmos4.sym} 900 2800 0 0 {name=Ms3_3_1n model=nmos_lvt w=1 l=20n extra="nfin=1 asej=9.2e-16 adej=9.2e-16 psej=6.8e-08 pdej=6.8e-08" m=1}
C {devices/lab_pin.sym} 920 2770 0 0 {name=l313 lab=x3}
C {devices/lab_pin.sym} 880 2800 0 0 {name=l314 lab=b3_buf}
C {devices/lab_pin.sym} 920 2830 0 0 {name=l315 lab=c3_3_1}
C {devices/lab_pin.sym} 920 2800 0 0 {name=l316 lab=vss}
C {devices/pmos4.sym} 1200 2800 0 0 {name=Ms3_3_1p model=pmos_lvt w=1 l=20n extra="nfin=1 asej=9.2e-16 adej=9.2e-16 psej=6.8e-08 pdej=6.8e-08" m=1}
C {devices/lab_pin.sym} 1220 2770 0 0 {name=l317 lab=c3_3_1}
C {devices/lab_pin.sym} 1180 2800 0 0 {name=l318 lab=b3_n}
C {devices/lab_pin.sym} 1220 2830 0 0 {name=l319 lab=x3}
C {devices/lab_pin.sym} 1220 2800 0 0 {name=l320 lab=vdd}
C {devices/capa.sym} 1500 2800 0 0 {name=Cl3_3_1 value="\{0.075f*cscale\}" m=1}
C {devices/lab_pin.sym} 1500 2770 0 0 {name=l321 lab=c3_3_1}
C {devices/lab_pin.sym} 1500 2830 0 0 {name=l322 lab=vss}
C {devices/nmos4.sym} 1800 2800 0 0 {name=Ms3_3_2n model=nmos_lvt w=1 l=20n extra="nfin=1 asej=9.2e-16 adej=9.2e-16 psej=6.8e-08 pdej=6.8e-08" m=1}
C {devices/lab_pin.sym} 1820 2770 0 0 {name=l323 lab=x3}
C {devices/lab_pin.sym} 1780 2800 0 0 {name=l324 lab=b3_buf}
C {devices/lab_pin.sym} 1820 2830 0 0 {name=l325 lab=c3_3_2}
C {devices/lab_pin.sym} 1820 2800 0 0 {name=l326 lab=vss}
C {devices/pmos4.sym} 2100 2800 0 0 {name=Ms3_3_2p model=pmos_lvt w=1 l=20n extra="nfin=1 asej=9.2e-16 adej=9.2e-16 psej=6.8e-08 pdej=6.8e-08" m=1}
C {devices/lab_pin.sym} 2120 2770 0 0 {name=l327 lab=c3_3_2}
C {devices/lab_pin.sym} 2080 2800 0 0 {name=l328 lab=b3_n}
C {devices/lab_pin.sym} 2120 2830 0 0 {name=l329 lab=x3}
C {devices/lab_pin.sym} 2120 2800 0 0 {name=l330 lab=vdd}
C {devices/capa.sym} 2400 2800 0 0 {name=Cl3_3_2 value="\{0.075f*cscale\}" m=1}
C {devices/lab_pin.sym} 2400 2770 0 0 {name=l331 lab=c3_3_2}
C {devices/lab_pin.sym} 2400 2830 0 0 {name=l332 lab=vss}
C {devices/nmos4.sym} 2700 2800 0 0 {name=Ms3_3_3n model=nmos_lvt w=1 l=20n extra="nfin=1 asej=9.2e-16 adej=9.2e-16 psej=6.8e-08 pdej=6.8e-08" m=1}
C {devices/lab_pin.sym} 2720 2770 0 0 {name=l333 lab=x3}
C {devices/lab_pin.sym} 2680 2800 0 0 {name=l334 lab=b3_buf}
C {devices/lab_pin.sym} 2720 2830 0 0 {name=l335 lab=c3_3_3}
C {devices/lab_pin.sym} 2720 2800 0 0 {name=l336 lab=vss}
C {devices/pmos4.sym} 3000 2800 0 0 {name=Ms3_3_3p model=pmos_lvt w=1 l=20n extra="nfin=1 asej=9.2e-16 adej=9.2e-16 psej=6.8e-08 pdej=6.8e-08" m=1}
C {devices/lab_pin.sym} 3020 2770 0 0 {name=l337 lab=c3_3_3}
C {devices/lab_pin.sym} 2980 2800 0 0 {name=l338 lab=b3_n}
C {devices/lab_pin.sym} 3020 2830 0 0 {name=l339 lab=x3}
C {devices/lab_pin.sym} 3020 2800 0 0 {name=l340 lab=vdd}
C {devices/capa.sym} 3300 2800 0 0 {name=Cl3_3_3 value="\{0.075f*cscale\}" m=1}
C {devices/lab_pin.sym} 3300 2770 0 0 {name=l341 lab=c3_3_3}
C {devices/lab_pin.sym} 3300 2830 0 0 {name=l342 lab=vss}
T {x3: units of b1 to b3 and b0} 3540 2500 0 0 0.2 0.2 {}
C {devices/nmos4.sym} 0 3100 0 0 {name=Ms4_1_0n model=nmos_lvt w=1 l=20n extra="nfin=1 asej=9.2e-16 adej=9.2e-16 psej=6.8e-08 pdej=6.8e-08" m=1}
C {devices/lab_pin.sym} 20 3070 0 0 {name=l343 lab=x4}
C {devices/lab_pin.sym} -20 3100 0 0 {name=l344 lab=b1_buf}
C {devices/lab_pin.sym} 20 3130 0 0 {name=l345 lab=c4_1_0}
C {devices/lab_pin.sym} 20 3100 0 0 {name=l346 lab=vss}
C {devices/pmos4.sym} 300 3100 0 0 {name=Ms4_1_0p model=pmos_lvt w=1 l=20n extra="nfin=1 asej=9.2e-16 adej=9.2e-16 psej=6.8e-08 pdej=6.8e-08" m=1}
C {devices/lab_pin.sym} 320 3070 0 0 {name=l347 lab=c4_1_0}
C {devices/lab_pin.sym} 280 3100 0 0 {name=l348 lab=b1_n}
C {devices/lab_pin.sym} 320 3130 0 0 {name=l349 lab=x4}
C {devices/lab_pin.sym} 320 3100 0 0 {name=l350 lab=vdd}
C {devices/capa.sym} 600 3100 0 0 {name=Cl4_1_0 value="\{0.075f*cscale\}" m=1}
C {devices/lab_pin.sym} 600 3070 0 0 {name=l351 lab=c4_1_0}
C {devices/lab_pin.sym} 600 3130 0 0 {name=l352 lab=vss}
C {devices/nmos4.sym} 900 3100 0 0 {name=Ms4_2_0n model=nmos_lvt w=1 l=20n extra="nfin=1 asej=9.2e-16 adej=9.2e-16 psej=6.8e-08 pdej=6.8e-08" m=1}
C {devices/lab_pin.sym} 920 3070 0 0 {name=l353 lab=x4}
C {devices/lab_pin.sym} 880 3100 0 0 {name=l354 lab=b2_buf}
C {devices/lab_pin.sym} 920 3130 0 0 {name=l355 lab=c4_2_0}
C {devices/lab_pin.sym} 920 3100 0 0 {name=l356 lab=vss}
C {devices/pmos4.sym} 1200 3100 0 0 {name=Ms4_2_0p model=pmos_lvt w=1 l=20n extra="nfin=1 asej=9.2e-16 adej=9.2e-16 psej=6.8e-08 pdej=6.8e-08" m=1}
C {devices/lab_pin.sym} 1220 3070 0 0 {name=l357 lab=c4_2_0}
C {devices/lab_pin.sym} 1180 3100 0 0 {name=l358 lab=b2_n}
C {devices/lab_pin.sym} 1220 3130 0 0 {name=l359 lab=x4}
C {devices/lab_pin.sym} 1220 3100 0 0 {name=l360 lab=vdd}
C {devices/capa.sym} 1500 3100 0 0 {name=Cl4_2_0 value="\{0.075f*cscale\}" m=1}
C {devices/lab_pin.sym} 1500 3070 0 0 {name=l361 lab=c4_2_0}
C {devices/lab_pin.sym} 1500 3130 0 0 {name=l362 lab=vss}
C {devices/nmos4.sym} 1800 3100 0 0 {name=Ms4_2_1n model=nmos_lvt w=1 l=20n extra="nfin=1 asej=9.2e-16 adej=9.2e-16 psej=6.8e-08 pdej=6.8e-08" m=1}
C {devices/lab_pin.sym} 1820 3070 0 0 {name=l363 lab=x4}
C {devices/lab_pin.sym} 1780 3100 0 0 {name=l364 lab=b2_buf}
C {devices/lab_pin.sym} 1820 3130 0 0 {name=l365 lab=c4_2_1}
C {devices/lab_pin.sym} 1820 3100 0 0 {name=l366 lab=vss}
C {devices/pmos4.sym} 2100 3100 0 0 {name=Ms4_2_1p model=pmos_lvt w=1 l=20n extra="nfin=1 asej=9.2e-16 adej=9.2e-16 psej=6.8e-08 pdej=6.8e-08" m=1}
C {devices/lab_pin.sym} 2120 3070 0 0 {name=l367 lab=c4_2_1}
C {devices/lab_pin.sym} 2080 3100 0 0 {name=l368 lab=b2_n}
C {devices/lab_pin.sym} 2120 3130 0 0 {name=l369 lab=x4}
C {devices/lab_pin.sym} 2120 3100 0 0 {name=l370 lab=vdd}
C {devices/capa.sym} 2400 3100 0 0 {name=Cl4_2_1 value="\{0.075f*cscale\}" m=1}
C {devices/lab_pin.sym} 2400 3070 0 0 {name=l371 lab=c4_2_1}
C {devices/lab_pin.sym} 2400 3130 0 0 {name=l372 lab=vss}
C {devices/nmos4.sym} 2700 3100 0 0 {name=Ms4_3_0n model=nmos_lvt w=1 l=20n extra="nfin=1 asej=9.2e-16 adej=9.2e-16 psej=6.8e-08 pdej=6.8e-08" m=1}
C {devices/lab_pin.sym} 2720 3070 0 0 {name=l373 lab=x4}
C {devices/lab_pin.sym} 2680 3100 0 0 {name=l374 lab=b3_buf}
C {devices/lab_pin.sym} 2720 3130 0 0 {name=l375 lab=c4_3_0}
C {devices/lab_pin.sym} 2720 3100 0 0 {name=l376 lab=vss}
C {devices/pmos4.sym} 3000 3100 0 0 {name=Ms4_3_0p model=pmos_lvt w=1 l=20n extra="nfin=1 asej=9.2e-16 adej=9.2e-16 psej=6.8e-08 pdej=6.8e-08" m=1}
C {devices/lab_pin.sym} 3020 3070 0 0 {name=l377 lab=c4_3_0}
C {devices/lab_pin.sym} 2980 3100 0 0 {name=l378 lab=b3_n}
C {devices/lab_pin.sym} 3020 3130 0 0 {name=l379 lab=x4}
C {devices/lab_pin.sym} 3020 3100 0 0 {name=l380 lab=vdd}
C {devices/capa.sym} 3300 3100 0 0 {name=Cl4_3_0 value="\{0.075f*cscale\}" m=1}
C {devices/lab_pin.sym} 3300 3070 0 0 {name=l381 lab=c4_3_0}
C {devices/lab_pin.sym} 3300 3130 0 0 {name=l382 lab=vss}
C {devices/nmos4.sym} 0 3400 0 0 {name=Ms4_3_1n model=nmos_lvt w=1 l=20n extra="nfin=1 asej=9.2e-16 adej=9.2e-16 psej=6.8e-08 pdej=6.8e-08" m=1}
C {devices/lab_pin.sym} 20 3370 0 0 {name=l383 lab=x4}
C {devices/lab_pin.sym} -20 3400 0 0 {name=l384 lab=b3_buf}
C {devices/lab_pin.sym} 20 3430 0 0 {name=l385 lab=c4_3_1}
C {devices/lab_pin.sym} 20 3400 0 0 {name=l386 lab=vss}
C {devices/pmos4.sym} 300 3400 0 0 {name=Ms4_3_1p model=pmos_lvt w=1 l=20n extra="nfin=1 asej=9.2e-16 adej=9.2e-16 psej=6.8e-08 pdej=6.8e-08" m=1}
C {devices/lab_pin.sym} 320 3370 0 0 {name=l387 lab=c4_3_1}
C {devices/lab_pin.sym} 280 3400 0 0 {name=l388 lab=b3_n}
C {devices/lab_pin.sym} 320 3430 0 0 {name=l389 lab=x4}
C {devices/lab_pin.sym} 320 3400 0 0 {name=l390 lab=vdd}
C {devices/capa.sym} 600 3400 0 0 {name=Cl4_3_1 value="\{0.075f*cscale\}" m=1}
C {devices/lab_pin.sym} 600 3370 0 0 {name=l391 lab=c4_3_1}
C {devices/lab_pin.sym} 600 3430 0 0 {name=l392 lab=vss}
C {devices/nmos4.sym} 900 3400 0 0 {name=Ms4_3_2n model=nmos_lvt w=1 l=20n extra="nfin=1 asej=9.2e-16 adej=9.2e-16 psej=6.8e-08 pdej=6.8e-08" m=1}
C {devices/lab_pin.sym} 920 3370 0 0 {name=l393 lab=x4}
C {devices/lab_pin.sym} 880 3400 0 0 {name=l394 lab=b3_buf}
C {devices/lab_pin.sym} 920 3430 0 0 {name=l395 lab=c4_3_2}
C {devices/lab_pin.sym} 920 3400 0 0 {name=l396 lab=vss}
C {devices/pmos4.sym} 1200 3400 0 0 {name=Ms4_3_2p model=pmos_lvt w=1 l=20n extra="nfin=1 asej=9.2e-16 adej=9.2e-16 psej=6.8e-08 pdej=6.8e-08" m=1}
C {devices/lab_pin.sym} 1220 3370 0 0 {name=l397 lab=c4_3_2}
C {devices/lab_pin.sym} 1180 3400 0 0 {name=l398 lab=b3_n}
C {devices/lab_pin.sym} 1220 3430 0 0 {name=l399 lab=x4}
C {devices/lab_pin.sym} 1220 3400 0 0 {name=l400 lab=vdd}
C {devices/capa.sym} 1500 3400 0 0 {name=Cl4_3_2 value="\{0.075f*cscale\}" m=1}
C {devices/lab_pin.sym} 1500 3370 0 0 {name=l401 lab=c4_3_2}
C {devices/lab_pin.sym} 1500 3430 0 0 {name=l402 lab=vss}
C {devices/nmos4.sym} 1800 3400 0 0 {name=Ms4_3_3n model=nmos_lvt w=1 l=20n extra="nfin=1 asej=9.2e-16 adej=9.2e-16 psej=6.8e-08 pdej=6.8e-08" m=1}
C {devices/lab_pin.sym} 1820 3370 0 0 {name=l403 lab=x4}
C {devices/lab_pin.sym} 1780 3400 0 0 {name=l404 lab=b3_buf}
C {devices/lab_pin.sym} 1820 3430 0 0 {name=l405 lab=c4_3_3}
C {devices/lab_pin.sym} 1820 3400 0 0 {name=l406 lab=vss}
C {devices/pmos4.sym} 2100 3400 0 0 {name=Ms4_3_3p model=pmos_lvt w=1 l=20n extra="nfin=1 asej=9.2e-16 adej=9.2e-16 psej=6.8e-08 pdej=6.8e-08" m=1}
C {devices/lab_pin.sym} 2120 3370 0 0 {name=l407 lab=c4_3_3}
C {devices/lab_pin.sym} 2080 3400 0 0 {name=l408 lab=b3_n}
C {devices/lab_pin.sym} 2120 3430 0 0 {name=l409 lab=x4}
C {devices/lab_pin.sym} 2120 3400 0 0 {name=l410 lab=vdd}
C {devices/capa.sym} 2400 3400 0 0 {name=Cl4_3_3 value="\{0.075f*cscale\}" m=1}
C {devices/lab_pin.sym} 2400 3370 0 0 {name=l411 lab=c4_3_3}
C {devices/lab_pin.sym} 2400 3430 0 0 {name=l412 lab=vss}
T {x4: units of b1 to b3} 3540 3100 0 0 0.2 0.2 {}
T {unit: 1-fin pass gate and 0.075 fF on its own net, so every bit weight is exactly binary} -60 1210 0 0 0.2 0.2 {}
T {b0 has one unit on x2 and one on x3, and bit k has 2^(k-1) units on each node} -60 1180 0 0 0.2 0.2 {}
C {devices/capa.sym} 0 4000 0 0 {name=Cw_in_n value="\{0.15f*wscale\}" m=1}
C {devices/lab_pin.sym} 0 3970 0 0 {name=l413 lab=in_n}
C {devices/lab_pin.sym} 0 4030 0 0 {name=l414 lab=vss}
C {devices/capa.sym} 300 4000 0 0 {name=Cw_x1 value="\{0.15f*wscale\}" m=1}
C {devices/lab_pin.sym} 300 3970 0 0 {name=l415 lab=x1}
C {devices/lab_pin.sym} 300 4030 0 0 {name=l416 lab=vss}
C {devices/capa.sym} 600 4000 0 0 {name=Cw_x2 value="\{0.15f*wscale\}" m=1}
C {devices/lab_pin.sym} 600 3970 0 0 {name=l417 lab=x2}
C {devices/lab_pin.sym} 600 4030 0 0 {name=l418 lab=vss}
C {devices/capa.sym} 900 4000 0 0 {name=Cw_x3 value="\{0.15f*wscale\}" m=1}
C {devices/lab_pin.sym} 900 3970 0 0 {name=l419 lab=x3}
C {devices/lab_pin.sym} 900 4030 0 0 {name=l420 lab=vss}
C {devices/capa.sym} 1200 4000 0 0 {name=Cw_x4 value="\{0.15f*wscale\}" m=1}
C {devices/lab_pin.sym} 1200 3970 0 0 {name=l421 lab=x4}
C {devices/lab_pin.sym} 1200 4030 0 0 {name=l422 lab=vss}
C {devices/capa.sym} 1500 4000 0 0 {name=Cw_b0_n value="\{0.15f*wscale\}" m=1}
C {devices/lab_pin.sym} 1500 3970 0 0 {name=l423 lab=b0_n}
C {devices/lab_pin.sym} 1500 4030 0 0 {name=l424 lab=vss}
C {devices/capa.sym} 1800 4000 0 0 {name=Cw_b1_n value="\{0.15f*wscale\}" m=1}
C {devices/lab_pin.sym} 1800 3970 0 0 {name=l425 lab=b1_n}
C {devices/lab_pin.sym} 1800 4030 0 0 {name=l426 lab=vss}
C {devices/capa.sym} 2100 4000 0 0 {name=Cw_b2_n value="\{0.15f*wscale\}" m=1}
C {devices/lab_pin.sym} 2100 3970 0 0 {name=l427 lab=b2_n}
C {devices/lab_pin.sym} 2100 4030 0 0 {name=l428 lab=vss}
C {devices/capa.sym} 2400 4000 0 0 {name=Cw_b3_n value="\{0.15f*wscale\}" m=1}
C {devices/lab_pin.sym} 2400 3970 0 0 {name=l429 lab=b3_n}
C {devices/lab_pin.sym} 2400 4030 0 0 {name=l430 lab=vss}
C {devices/capa.sym} 2700 4000 0 0 {name=Cw_b0_buf value="\{0.15f*wscale\}" m=1}
C {devices/lab_pin.sym} 2700 3970 0 0 {name=l431 lab=b0_buf}
C {devices/lab_pin.sym} 2700 4030 0 0 {name=l432 lab=vss}
C {devices/capa.sym} 3000 4000 0 0 {name=Cw_b1_buf value="\{0.15f*wscale\}" m=1}
C {devices/lab_pin.sym} 3000 3970 0 0 {name=l433 lab=b1_buf}
C {devices/lab_pin.sym} 3000 4030 0 0 {name=l434 lab=vss}
C {devices/capa.sym} 3300 4000 0 0 {name=Cw_b2_buf value="\{0.15f*wscale\}" m=1}
C {devices/lab_pin.sym} 3300 3970 0 0 {name=l435 lab=b2_buf}
C {devices/lab_pin.sym} 3300 4030 0 0 {name=l436 lab=vss}
C {devices/capa.sym} 0 4260 0 0 {name=Cw_b3_buf value="\{0.15f*wscale\}" m=1}
C {devices/lab_pin.sym} 0 4230 0 0 {name=l437 lab=b3_buf}
C {devices/lab_pin.sym} 0 4290 0 0 {name=l438 lab=vss}
C {devices/capa.sym} 300 4260 0 0 {name=Cw_c1_1_0 value="\{0.15f*wscale\}" m=1}
C {devices/lab_pin.sym} 300 4230 0 0 {name=l439 lab=c1_1_0}
C {devices/lab_pin.sym} 300 4290 0 0 {name=l440 lab=vss}
C {devices/capa.sym} 600 4260 0 0 {name=Cw_c1_2_0 value="\{0.15f*wscale\}" m=1}
C {devices/lab_pin.sym} 600 4230 0 0 {name=l441 lab=c1_2_0}
C {devices/lab_pin.sym} 600 4290 0 0 {name=l442 lab=vss}
C {devices/capa.sym} 900 4260 0 0 {name=Cw_c1_2_1 value="\{0.15f*wscale\}" m=1}
C {devices/lab_pin.sym} 900 4230 0 0 {name=l443 lab=c1_2_1}
C {devices/lab_pin.sym} 900 4290 0 0 {name=l444 lab=vss}
C {devices/capa.sym} 1200 4260 0 0 {name=Cw_c1_3_0 value="\{0.15f*wscale\}" m=1}
C {devices/lab_pin.sym} 1200 4230 0 0 {name=l445 lab=c1_3_0}
C {devices/lab_pin.sym} 1200 4290 0 0 {name=l446 lab=vss}
C {devices/capa.sym} 1500 4260 0 0 {name=Cw_c1_3_1 value="\{0.15f*wscale\}" m=1}
C {devices/lab_pin.sym} 1500 4230 0 0 {name=l447 lab=c1_3_1}
C {devices/lab_pin.sym} 1500 4290 0 0 {name=l448 lab=vss}
C {devices/capa.sym} 1800 4260 0 0 {name=Cw_c1_3_2 value="\{0.15f*wscale\}" m=1}
C {devices/lab_pin.sym} 1800 4230 0 0 {name=l449 lab=c1_3_2}
C {devices/lab_pin.sym} 1800 4290 0 0 {name=l450 lab=vss}
C {devices/capa.sym} 2100 4260 0 0 {name=Cw_c1_3_3 value="\{0.15f*wscale\}" m=1}
C {devices/lab_pin.sym} 2100 4230 0 0 {name=l451 lab=c1_3_3}
C {devices/lab_pin.sym} 2100 4290 0 0 {name=l452 lab=vss}
C {devices/capa.sym} 2400 4260 0 0 {name=Cw_c2_0_0 value="\{0.15f*wscale\}" m=1}
C {devices/lab_pin.sym} 2400 4230 0 0 {name=l453 lab=c2_0_0}
C {devices/lab_pin.sym} 2400 4290 0 0 {name=l454 lab=vss}
C {devices/capa.sym} 2700 4260 0 0 {name=Cw_c2_1_0 value="\{0.15f*wscale\}" m=1}
C {devices/lab_pin.sym} 2700 4230 0 0 {name=l455 lab=c2_1_0}
C {devices/lab_pin.sym} 2700 4290 0 0 {name=l456 lab=vss}
C {devices/capa.sym} 3000 4260 0 0 {name=Cw_c2_2_0 value="\{0.15f*wscale\}" m=1}
C {devices/lab_pin.sym} 3000 4230 0 0 {name=l457 lab=c2_2_0}
C {devices/lab_pin.sym} 3000 4290 0 0 {name=l458 lab=vss}
C {devices/capa.sym} 3300 4260 0 0 {name=Cw_c2_2_1 value="\{0.15f*wscale\}" m=1}
C {devices/lab_pin.sym} 3300 4230 0 0 {name=l459 lab=c2_2_1}
C {devices/lab_pin.sym} 3300 4290 0 0 {name=l460 lab=vss}
C {devices/capa.sym} 0 4520 0 0 {name=Cw_c2_3_0 value="\{0.15f*wscale\}" m=1}
C {devices/lab_pin.sym} 0 4490 0 0 {name=l461 lab=c2_3_0}
C {devices/lab_pin.sym} 0 4550 0 0 {name=l462 lab=vss}
C {devices/capa.sym} 300 4520 0 0 {name=Cw_c2_3_1 value="\{0.15f*wscale\}" m=1}
C {devices/lab_pin.sym} 300 4490 0 0 {name=l463 lab=c2_3_1}
C {devices/lab_pin.sym} 300 4550 0 0 {name=l464 lab=vss}
C {devices/capa.sym} 600 4520 0 0 {name=Cw_c2_3_2 value="\{0.15f*wscale\}" m=1}
C {devices/lab_pin.sym} 600 4490 0 0 {name=l465 lab=c2_3_2}
C {devices/lab_pin.sym} 600 4550 0 0 {name=l466 lab=vss}
C {devices/capa.sym} 900 4520 0 0 {name=Cw_c2_3_3 value="\{0.15f*wscale\}" m=1}
C {devices/lab_pin.sym} 900 4490 0 0 {name=l467 lab=c2_3_3}
C {devices/lab_pin.sym} 900 4550 0 0 {name=l468 lab=vss}
C {devices/capa.sym} 1200 4520 0 0 {name=Cw_c3_0_0 value="\{0.15f*wscale\}" m=1}
C {devices/lab_pin.sym} 1200 4490 0 0 {name=l469 lab=c3_0_0}
C {devices/lab_pin.sym} 1200 4550 0 0 {name=l470 lab=vss}
C {devices/capa.sym} 1500 4520 0 0 {name=Cw_c3_1_0 value="\{0.15f*wscale\}" m=1}
C {devices/lab_pin.sym} 1500 4490 0 0 {name=l471 lab=c3_1_0}
C {devices/lab_pin.sym} 1500 4550 0 0 {name=l472 lab=vss}
C {devices/capa.sym} 1800 4520 0 0 {name=Cw_c3_2_0 value="\{0.15f*wscale\}" m=1}
C {devices/lab_pin.sym} 1800 4490 0 0 {name=l473 lab=c3_2_0}
C {devices/lab_pin.sym} 1800 4550 0 0 {name=l474 lab=vss}
C {devices/capa.sym} 2100 4520 0 0 {name=Cw_c3_2_1 value="\{0.15f*wscale\}" m=1}
C {devices/lab_pin.sym} 2100 4490 0 0 {name=l475 lab=c3_2_1}
C {devices/lab_pin.sym} 2100 4550 0 0 {name=l476 lab=vss}
C {devices/capa.sym} 2400 4520 0 0 {name=Cw_c3_3_0 value="\{0.15f*wscale\}" m=1}
C {devices/lab_pin.sym} 2400 4490 0 0 {name=l477 lab=c3_3_0}
C {devices/lab_pin.sym} 2400 4550 0 0 {name=l478 lab=vss}
C {devices/capa.sym} 2700 4520 0 0 {name=Cw_c3_3_1 value="\{0.15f*wscale\}" m=1}
C {devices/lab_pin.sym} 2700 4490 0 0 {name=l479 lab=c3_3_1}
C {devices/lab_pin.sym} 2700 4550 0 0 {name=l480 lab=vss}
C {devices/capa.sym} 3000 4520 0 0 {name=Cw_c3_3_2 value="\{0.15f*wscale\}" m=1}
C {devices/lab_pin.sym} 3000 4490 0 0 {name=l481 lab=c3_3_2}
C {devices/lab_pin.sym} 3000 4550 0 0 {name=l482 lab=vss}
C {devices/capa.sym} 3300 4520 0 0 {name=Cw_c3_3_3 value="\{0.15f*wscale\}" m=1}
C {devices/lab_pin.sym} 3300 4490 0 0 {name=l483 lab=c3_3_3}
C {devices/lab_pin.sym} 3300 4550 0 0 {name=l484 lab=vss}
C {devices/capa.sym} 0 4780 0 0 {name=Cw_c4_1_0 value="\{0.15f*wscale\}" m=1}
C {devices/lab_pin.sym} 0 4750 0 0 {name=l485 lab=c4_1_0}
C {devices/lab_pin.sym} 0 4810 0 0 {name=l486 lab=vss}
C {devices/capa.sym} 300 4780 0 0 {name=Cw_c4_2_0 value="\{0.15f*wscale\}" m=1}
C {devices/lab_pin.sym} 300 4750 0 0 {name=l487 lab=c4_2_0}
C {devices/lab_pin.sym} 300 4810 0 0 {name=l488 lab=vss}
C {devices/capa.sym} 600 4780 0 0 {name=Cw_c4_2_1 value="\{0.15f*wscale\}" m=1}
C {devices/lab_pin.sym} 600 4750 0 0 {name=l489 lab=c4_2_1}
C {devices/lab_pin.sym} 600 4810 0 0 {name=l490 lab=vss}
C {devices/capa.sym} 900 4780 0 0 {name=Cw_c4_3_0 value="\{0.15f*wscale\}" m=1}
C {devices/lab_pin.sym} 900 4750 0 0 {name=l491 lab=c4_3_0}
C {devices/lab_pin.sym} 900 4810 0 0 {name=l492 lab=vss}
C {devices/capa.sym} 1200 4780 0 0 {name=Cw_c4_3_1 value="\{0.15f*wscale\}" m=1}
C {devices/lab_pin.sym} 1200 4750 0 0 {name=l493 lab=c4_3_1}
C {devices/lab_pin.sym} 1200 4810 0 0 {name=l494 lab=vss}
C {devices/capa.sym} 1500 4780 0 0 {name=Cw_c4_3_2 value="\{0.15f*wscale\}" m=1}
C {devices/lab_pin.sym} 1500 4750 0 0 {name=l495 lab=c4_3_2}
C {devices/lab_pin.sym} 1500 4810 0 0 {name=l496 lab=vss}
C {devices/capa.sym} 1800 4780 0 0 {name=Cw_c4_3_3 value="\{0.15f*wscale\}" m=1}
C {devices/lab_pin.sym} 1800 4750 0 0 {name=l497 lab=c4_3_3}
C {devices/lab_pin.sym} 1800 4810 0 0 {name=l498 lab=vss}
