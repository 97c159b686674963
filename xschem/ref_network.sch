v {xschem version=3.4.6 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {devices/ipin.sym} -400 0 0 0 {name=p1 lab=rep}
C {devices/iopin.sym} -400 40 0 0 {name=p2 lab=ibias}
C {devices/ipin.sym} -400 80 0 0 {name=p3 lab=level0}
C {devices/ipin.sym} -400 120 0 0 {name=p4 lab=level1}
C {devices/ipin.sym} -400 160 0 0 {name=p5 lab=level2}
C {devices/ipin.sym} -400 200 0 0 {name=p6 lab=level3}
C {devices/ipin.sym} -400 240 0 0 {name=p7 lab=level4}
C {devices/ipin.sym} -400 280 0 0 {name=p8 lab=level5}
C {devices/ipin.sym} -400 320 0 0 {name=p9 lab=level6}
C {devices/ipin.sym} -400 360 0 0 {name=p10 lab=gain0}
C {devices/ipin.sym} -400 400 0 0 {name=p11 lab=gain1}
C {devices/ipin.sym} -400 440 0 0 {name=p12 lab=gain2}
C {devices/ipin.sym} -400 480 0 0 {name=p13 lab=gain3}
C {devices/opin.sym} -400 520 0 0 {name=p14 lab=ref}
C {devices/iopin.sym} -400 560 0 0 {name=p15 lab=vdd}
C {devices/iopin.sym} -400 600 0 0 {name=p16 lab=vss}
C {devices/res.sym} 0 0 0 0 {name=Ra value="\{250*rscale\}" m=1}
C {devices/lab_pin.sym} 0 -30 0 0 {name=l1 lab=rep}
C {devices/lab_pin.sym} 0 30 0 0 {name=l2 lab=ref}
T {with the replica's own 150 ohm, keeps the reference node near 300 ohm} -60 45 0 0 0.2 0.2 {}
C {devices/res.sym} 300 0 0 0 {name=Rb value="\{886*rscale\}" m=1}
C {devices/lab_pin.sym} 300 -30 0 0 {name=l3 lab=ref}
C {devices/lab_pin.sym} 300 30 0 0 {name=l4 lab=mid}
T {highest gain with every gain branch open} 240 45 0 0 0.2 0.2 {}
C {devices/pmos4.sym} 600 0 0 0 {name=Mg0p model=pmos_lvt w=1 l=20n extra="nfin=1 asej=9.2e-16 adej=9.2e-16 psej=6.8e-08 pdej=6.8e-08" m=1}
C {devices/lab_pin.sym} 620 -30 0 0 {name=l5 lab=vdd}
C {devices/lab_pin.sym} 580 0 0 0 {name=l6 lab=gain0}
C {devices/lab_pin.sym} 620 30 0 0 {name=l7 lab=gain0_n}
C {devices/lab_pin.sym} 620 0 0 0 {name=l8 lab=vdd}
C {devices/nmos4.sym} 900 0 0 0 {name=Mg0n model=nmos_lvt w=1 l=20n extra="nfin=1 asej=9.2e-16 adej=9.2e-16 psej=6.8e-08 pdej=6.8e-08" m=1}
C {devices/lab_pin.sym} 920 -30 0 0 {name=l9 lab=gain0_n}
C {devices/lab_pin.sym} 880 0 0 0 {name=l10 lab=gain0}
C {devices/lab_pin.sym} 920 30 0 0 {name=l11 lab=vss}
C {devices/lab_pin.sym} 920 0 0 0 {name=l12 lab=vss}
C {devices/res.sym} 1200 0 0 0 {name=Rg0 value="\{2295*rscale\}" m=1}
C {devices/lab_pin.sym} 1200 -30 0 0 {name=l13 lab=ref}
C {devices/lab_pin.sym} 1200 30 0 0 {name=l14 lab=c0}
T {binary-weighted conductance, switch included} 1140 45 0 0 0.2 0.2 {}
C {devices/nmos4.sym} 1500 0 0 0 {name=Mt0n model=nmos_lvt w=1 l=20n extra="nfin=2 asej=1.84e-15 adej=1.84e-15 psej=1.36e-07 pdej=1.36e-07" m=1}
C {devices/lab_pin.sym} 1520 -30 0 0 {name=l15 lab=c0}
C {devices/lab_pin.sym} 1480 0 0 0 {name=l16 lab=gain0_n}
C {devices/lab_pin.sym} 1520 30 0 0 {name=l17 lab=mid}
C {devices/lab_pin.sym} 1520 0 0 0 {name=l18 lab=vss}
T {a cleared bit closes its branch, so the gain rises with the code} 1440 45 0 0 0.2 0.2 {}
C {devices/pmos4.sym} 1800 0 0 0 {name=Mt0p model=pmos_lvt w=1 l=20n extra="nfin=2 asej=1.84e-15 adej=1.84e-15 psej=1.36e-07 pdej=1.36e-07" m=1}
C {devices/lab_pin.sym} 1820 -30 0 0 {name=l19 lab=mid}
C {devices/lab_pin.sym} 1780 0 0 0 {name=l20 lab=gain0}
C {devices/lab_pin.sym} 1820 30 0 0 {name=l21 lab=c0}
C {devices/lab_pin.sym} 1820 0 0 0 {name=l22 lab=vdd}
C {devices/pmos4.sym} 2100 0 0 0 {name=Mg1p model=pmos_lvt w=1 l=20n extra="nfin=1 asej=9.2e-16 adej=9.2e-16 psej=6.8e-08 pdej=6.8e-08" m=1}
C {devices/lab_pin.sym} 2120 -30 0 0 {name=l23 lab=vdd}
C {devices/lab_pin.sym} 2080 0 0 0 {name=l24 lab=gain1}
C {devices/lab_pin.sym} 2120 30 0 0 {name=l25 lab=gain1_n}
C {devices/lab_pin.sym} 2120 0 0 0 {name=l26 lab=vdd}
C {devices/nmos4.sym} 0 260 0 0 {name=Mg1n model=nmos_lvt w=1 l=20n extra="nfin=1 asej=9.2e-16 adej=9.2e-16 psej=6.8e-08 pdej=6.8e-08" m=1}
C {devices/lab_pin.sym} 20 230 0 0 {name=l27 lab=gain1_n}
C {devices/lab_pin.sym} -20 260 0 0 {name=l28 lab=gain1}
C {devices/lab_pin.sym} 20 290 0 0 {name=l29 lab=vss}
C {devices/lab_pin.sym} 20 260 0 0 {name=l30 lab=vss}
C {devices/res.sym} 300 260 0 0 {name=Rg1 value="\{1148*rscale\}" m=1}
C {devices/lab_pin.sym} 300 230 0 0 {name=l31 lab=ref}
C {devices/lab_pin.sym} 300 290 0 0 {name=l32 lab=c1}
C {devices/nmos4.sym} 600 260 0 0 {name=Mt1n model=nmos_lvt w=1 l=20n extra="nfin=4 asej=3.68e-15 adej=3.68e-15 psej=2.72e-07 pdej=2.72e-07" m=1}
C {devices/lab_pin.sym} 620 230 0 0 {name=l33 lab=c1}
C {devices/lab_pin.sym} 580 260 0 0 {name=l34 lab=gain1_n}
C {devices/lab_pin.sym} 620 290 0 0 {name=l35 lab=mid}
C {devices/lab_pin.sym} 620 260 0 0 {name=l36 lab=vss}
C {devices/pmos4.sym} 900 260 0 0 {name=Mt1p model=pmos_lvt w=1 l=20n extra="nfin=4 asej=3.68e-15 adej=3.68e-15 psej=2.72e-07 pdej=2.72e-07" m=1}
C {devices/lab_pin.sym} 920 230 0 0 {name=l37 lab=mid}
C {devices/lab_pin.sym} 880 260 0 0 {name=l38 lab=gain1}
C {devices/lab_pin.sym} 920 290 0 0 {name=l39 lab=c1}
C {devices/lab_pin.sym} 920 260 0 0 {name=l40 lab=vdd}
C {devices/pmos4.sym} 1200 260 0 0 {name=Mg2p model=pmos_lvt w=1 l=20n extra="nfin=1 asej=9.2e-16 adej=9.2e-16 psej=6.8e-08 pdej=6.8e-08" m=1}
C {devices/lab_pin.sym} 1220 230 0 0 {name=l41 lab=vdd}
C {devices/lab_pin.sym} 1180 260 0 0 {name=l42 lab=gain2}
C {devices/lab_pin.sym} 1220 290 0 0 {name=l43 lab=gain2_n}
C {devices/lab_pin.sym} 1220 260 0 0 {name=l44 lab=vdd}
C {devices/nmos4.sym} 1500 260 0 0 {name=Mg2n model=nmos_lvt w=1 l=20n extra="nfin=1 asej=9.2e-16 adej=9.2e-16 psej=6.8e-08 pdej=6.8e-08" m=1}
C {devices/lab_pin.sym} 1520 230 0 0 {name=l45 lab=gain2_n}
C {devices/lab_pin.sym} 1480 260 0 0 {name=l46 lab=gain2}
C {devices/lab_pin.sym} 1520 290 0 0 {name=l47 lab=vss}
C {devices/lab_pin.sym} 1520 260 0 0 {name=l48 lab=vss}
C {devices/res.sym} 1800 260 0 0 {name=Rg2 value="\{574*rscale\}" m=1}
C {devices/lab_pin.sym} 1800 230 0 0 {name=l49 lab=ref}
C {devices/lab_pin.sym} 1800 290 0 0 {name=l50 lab=c2}
C {devices/nmos4.sym} 2100 260 0 0 {name=Mt2n model=nmos_lvt w=1 l=20n extra="nfin=8 asej=7.36e-15 adej=7.36e-15 psej=5.44e-07 pdej=5.44e-07" m=1}
C {devices/lab_pin.sym} 2120 230 0 0 {name=l51 lab=c2}
C {devices/lab_pin.sym} 2080 260 0 0 {name=l52 lab=gain2_n}
C {devices/lab_pin.sym} 2120 290 0 0 {name=l53 lab=mid}
C {devices/lab_pin.sym} 2120 260 0 0 {name=l54 lab=vss}
C {devices/pmos4.sym} 0 520 0 0 {name=Mt2p model=pmos_lvt w=1 l=20n extra="nfin=8 asej=7.36e-15 adej=7.36e-15 psej=5.44e-07 pdej=5.44e-07" m=1}
C {devices/lab_pin.sym} 20 490 0 0 {name=l55 lab=mid}
C {devices/lab_pin.sym} -20 520 0 0 {name=l56 lab=gain2}
C {devices/lab_pin.sym} 20 550 0 0 {name=l57 lab=c2}
C {devices/lab_pin.sym} 20 520 0 0 {name=l58 lab=vdd}
C {devices/pmos4.sym} 300 520 0 0 {name=Mg3p model=pmos_lvt w=1 l=20n extra="nfin=1 asej=9.2e-16 adej=9.2e-16 psej=6.8e-08 pdej=6.8e-08" m=1}
C {devices/lab_pin.sym} 320 490 0 0 {name=l59 lab=vdd}
C {devices/lab_pin.sym} 280 520 0 0 {name=l60 lab=gain3}
C {devices/lab_pin.sym} 320 550 0 0 {name=l61 lab=gain3_n}
C {devices/lab_pin.sym} 320 520 0 0 {name=l62 lab=vdd}
C {devices/nmos4.sym} 600 520 0 0 {name=Mg3n model=nmos_lvt w=1 l=20n extra="nfin=1 asej=9.2e-16 adej=9.2e-16 psej=6.8e-08 pdej=6.8e-08" m=1}
C {devices/lab_pin.sym} 620 490 0 0 {name=l63 lab=gain3_n}
C {devices/lab_pin.sym} 580 520 0 0 {name=l64 lab=gain3}
C {devices/lab_pin.sym} 620 550 0 0 {name=l65 lab=vss}
C {devices/lab_pin.sym} 620 520 0 0 {name=l66 lab=vss}
C {devices/res.sym} 900 520 0 0 {name=Rg3 value="\{287*rscale\}" m=1}
C {devices/lab_pin.sym} 900 490 0 0 {name=l67 lab=ref}
C {devices/lab_pin.sym} 900 550 0 0 {name=l68 lab=c3}
C {devices/nmos4.sym} 1200 520 0 0 {name=Mt3n model=nmos_lvt w=1 l=20n extra="nfin=16 asej=1.472e-14 adej=1.472e-14 psej=1.088e-06 pdej=1.088e-06" m=1}
C {devices/lab_pin.sym} 1220 490 0 0 {name=l69 lab=c3}
C {devices/lab_pin.sym} 1180 520 0 0 {name=l70 lab=gain3_n}
C {devices/lab_pin.sym} 1220 550 0 0 {name=l71 lab=mid}
C {devices/lab_pin.sym} 1220 520 0 0 {name=l72 lab=vss}
C {devices/pmos4.sym} 1500 520 0 0 {name=Mt3p model=pmos_lvt w=1 l=20n extra="nfin=16 asej=1.472e-14 adej=1.472e-14 psej=1.088e-06 pdej=1.088e-06" m=1}
C {devices/lab_pin.sym} 1520 490 0 0 {name=l73 lab=mid}
C {devices/lab_pin.sym} 1480 520 0 0 {name=l74 lab=gain3}
C {devices/lab_pin.sym} 1520 550 0 0 {name=l75 lab=c3}
C {devices/lab_pin.sym} 1520 520 0 0 {name=l76 lab=vdd}
C {devices/nmos4.sym} 1800 520 0 0 {name=Mbd model=nmos_lvt w=1 l=20n extra="nfin=1 asej=9.2e-16 adej=9.2e-16 psej=6.8e-08 pdej=6.8e-08" m=1}
C {devices/lab_pin.sym} 1820 490 0 0 {name=l77 lab=ibias}
C {devices/lab_pin.sym} 1780 520 0 0 {name=l78 lab=ibias}
C {devices/lab_pin.sym} 1820 550 0 0 {name=l79 lab=vss}
C {devices/lab_pin.sym} 1820 520 0 0 {name=l80 lab=vss}
T {terminates the bias input, which the resistor DAC does not use} 1740 565 0 0 0.2 0.2 {}
C {devices/pmos4.sym} 2100 520 0 0 {name=Ml0p model=pmos_lvt w=1 l=20n extra="nfin=1 asej=9.2e-16 adej=9.2e-16 psej=6.8e-08 pdej=6.8e-08" m=1}
C {devices/lab_pin.sym} 2120 490 0 0 {name=l81 lab=vdd}
C {devices/lab_pin.sym} 2080 520 0 0 {name=l82 lab=level0}
C {devices/lab_pin.sym} 2120 550 0 0 {name=l83 lab=level0_n}
C {devices/lab_pin.sym} 2120 520 0 0 {name=l84 lab=vdd}
C {devices/nmos4.sym} 0 780 0 0 {name=Ml0n model=nmos_lvt w=1 l=20n extra="nfin=1 asej=9.2e-16 adej=9.2e-16 psej=6.8e-08 pdej=6.8e-08" m=1}
C {devices/lab_pin.sym} 20 750 0 0 {name=l85 lab=level0_n}
C {devices/lab_pin.sym} -20 780 0 0 {name=l86 lab=level0}
C {devices/lab_pin.sym} 20 810 0 0 {name=l87 lab=vss}
C {devices/lab_pin.sym} 20 780 0 0 {name=l88 lab=vss}
C {devices/pmos4.sym} 300 780 0 0 {name=Md0p model=pmos_lvt w=1 l=20n extra="nfin=1 asej=9.2e-16 adej=9.2e-16 psej=6.8e-08 pdej=6.8e-08" m=1}
C {devices/lab_pin.sym} 320 750 0 0 {name=l89 lab=vdd}
C {devices/lab_pin.sym} 280 780 0 0 {name=l90 lab=level0_n}
C {devices/lab_pin.sym} 320 810 0 0 {name=l91 lab=d0}
C {devices/lab_pin.sym} 320 780 0 0 {name=l92 lab=vdd}
C {devices/nmos4.sym} 600 780 0 0 {name=Md0n model=nmos_lvt w=1 l=20n extra="nfin=1 asej=9.2e-16 adej=9.2e-16 psej=6.8e-08 pdej=6.8e-08" m=1}
C {devices/lab_pin.sym} 620 750 0 0 {name=l93 lab=d0}
C {devices/lab_pin.sym} 580 780 0 0 {name=l94 lab=level0_n}
C {devices/lab_pin.sym} 620 810 0 0 {name=l95 lab=vss}
C {devices/lab_pin.sym} 620 780 0 0 {name=l96 lab=vss}
T {fins scale with the branch, so each switch keeps the same share of it} 540 825 0 0 0.2 0.2 {}
C {devices/res.sym} 900 780 0 0 {name=Rd0 value="\{20480*rscale\}" m=1}
C {devices/lab_pin.sym} 900 750 0 0 {name=l97 lab=d0}
C {devices/lab_pin.sym} 900 810 0 0 {name=l98 lab=mid}
T {binary-weighted, 300 ohm in all with the switches, so mid moves vdd/128 a step} 840 825 0 0 0.2 0.2 {}
C {devices/pmos4.sym} 1200 780 0 0 {name=Ml1p model=pmos_lvt w=1 l=20n extra="nfin=1 asej=9.2e-16 adej=9.2e-16 psej=6.8e-08 pdej=6.8e-08" m=1}
C {devices/lab_pin.sym} 1220 750 0 0 {name=l99 lab=vdd}
C {devices/lab_pin.sym} 1180 780 0 0 {name=l100 lab=level1}
C {devices/lab_pin.sym} 1220 810 0 0 {name=l101 lab=level1_n}
C {devices/lab_pin.sym} 1220 780 0 0 {name=l102 lab=vdd}
C {devices/nmos4.sym} 1500 780 0 0 {name=Ml1n model=nmos_lvt w=1 l=20n extra="nfin=1 asej=9.2e-16 adej=9.2e-16 psej=6.8e-08 pdej=6.8e-08" m=1}
C {devices/lab_pin.sym} 1520 750 0 0 {name=l103 lab=level1_n}
C {devices/lab_pin.sym} 1480 780 0 0 {name=l104 lab=level1}
C {devices/lab_pin.sym} 1520 810 0 0 {name=l105 lab=vss}
C {devices/lab_pin.sym} 1520 780 0 0 {name=l106 lab=vss}
C {devices/pmos4.sym} 1800 780 0 0 {name=Md1p model=pmos_lvt w=1 l=20n extra="nfin=2 asej=1.84e-15 adej=1.84e-15 psej=1.36e-07 pdej=1.36e-07" m=1}
C {devices/lab_pin.sym} 1820 750 0 0 {name=l107 lab=vdd}
C {devices/lab_pin.sym} 1780 780 0 0 {name=l108 lab=level1_n}
C {devices/lab_pin.sym} 1820 810 0 0 {name=l109 lab=d1}
C {devices/lab_pin.sym} 1820 780 0 0 {name=l110 lab=vdd}
C {devices/nmos4.sym} 2100 780 0 0 {name=Md1n model=nmos_lvt w=1 l=20n extra="nfin=2 asej=1.84e-15 adej=1.84e-15 psej=1.36e-07 pdej=1.36e-07" m=1}
C {devices/lab_pin.sym} 2120 750 0 0 {name=l111 lab=d1}
C {devices/lab_pin.sym} 2080 780 0 0 {name=l112 lab=level1_n}
C {devices/lab_pin.sym} 2120 810 0 0 {name=l113 lab=vss}
C {devices/lab_pin.sym} 2120 780 0 0 {name=l114 lab=vss}
C {devices/res.sym} 0 1040 0 0 {name=Rd1 value="\{10240*rscale\}" m=1}
C {devices/lab_pin.sym} 0 1010 0 0 {name=l115 lab=d1}
C {devices/lab_pin.sym} 0 1070 0 0 {name=l116 lab=mid}
C {devices/pmos4.sym} 300 1040 0 0 {name=Ml2p model=pmos_lvt w=1 l=20n extra="nfin=1 asej=9.2e-16 adej=9.2e-16 psej=6.8e-08 pdej=6.8e-08" m=1}
C {devices/lab_pin.sym} 320 1010 0 0 {name=l117 lab=vdd}
C {devices/lab_pin.sym} 280 1040 0 0 {name=l118 lab=level2}
C {devices/lab_pin.sym} 320 1070 0 0 {name=l119 lab=level2_n}
C {devices/lab_pin.sym} 320 1040 0 0 {name=l120 lab=vdd}
C {devices/nmos4.sym} 600 1040 0 0 {name=Ml2n model=nmos_lvt w=1 l=20n extra="nfin=1 asej=9.2e-16 adej=9.2e-16 psej=6.8e-08 pdej=6.8e-08" m=1}
C {devices/lab_pin.sym} 620 1010 0 0 {name=l121 lab=level2_n}
C {devices/lab_pin.sym} 580 1040 0 0 {name=l122 lab=level2}
C {devices/lab_pin.sym} 620 1070 0 0 {name=l123 lab=vss}
C {devices/lab_pin.sym} 620 1040 0 0 {name=l124 lab=vss}
C {devices/pmos4.sym} 900 1040 0 0 {name=Md2p model=pmos_lvt w=1 l=20n extra="nfin=4 asej=3.68e-15 adej=3.68e-15 psej=2.72e-07 pdej=2.72e-07" m=1}
C {devices/lab_pin.sym} 920 1010 0 0 {name=l125 lab=vdd}
C {devices/lab_pin.sym} 880 1040 0 0 {name=l126 lab=level2_n}
C {devices/lab_pin.sym} 920 1070 0 0 {name=l127 lab=d2}
C {devices/lab_pin.sym} 920 1040 0 0 {name=l128 lab=vdd}
C {devices/nmos4.sym} 1200 1040 0 0 {name=Md2n model=nmos_lvt w=1 l=20n extra="nfin=4 asej=3.68e-15 adej=3.68e-15 psej=2.72e-07 pdej=2.72e-07" m=1}
C {devices/lab_pin.sym} 1220 1010 0 0 {name=l129 lab=d2}
C {devices/lab_pin.sym} 1180 1040 0 0 {name=l130 lab=level2_n}
C {devices/lab_pin.sym} 1220 1070 0 0 {name=l131 lab=vss}
C {devices/lab_pin.sym} 1220 1040 0 0 {name=l132 lab=vss}
C {devices/res.sym} 1500 1040 0 0 {name=Rd2 value="\{5120*rscale\}" m=1}
C {devices/lab_pin.sym} 1500 1010 0 0 {name=l133 lab=d2}
C {devices/lab_pin.sym} 1500 1070 0 0 {name=l134 lab=mid}
C {devices/pmos4.sym} 1800 1040 0 0 {name=Ml3p model=pmos_lvt w=1 l=20n extra="nfin=1 asej=9.2e-16 adej=9.2e-16 psej=6.8e-08 pdej=6.8e-08" m=1}
C {devices/lab_pin.sym} 1820 1010 0 0 {name=l135 lab=vdd}
C {devices/lab_pin.sym} 1780 1040 0 0 {name=l136 lab=level3}
C {devices/lab_pin.sym} 1820 1070 0 0 {name=l137 lab=level3_n}
C {devices/lab_pin.sym} 1820 1040 0 0 {name=l138 lab=vdd}
C {devices/nmos4.sym} 2100 1040 0 0 {name=Ml3n model=nmos_lvt w=1 l=20n extra="nfin=1 asej=9.2e-16 adej=9.2e-16 psej=6.8e-08 pdej=6.8e-08" m=1}
C {devices/lab_pin.sym} 2120 1010 0 0 {name=l139 lab=level3_n}
C {devices/lab_pin.sym} 2080 1040 0 0 {name=l140 lab=level3}
C {devices/lab_pin.sym} 2120 1070 0 0 {name=l141 lab=vss}
C {devices/lab_pin.sym} 2120 1040 0 0 {name=l142 lab=vss}
C {devices/pmos4.sym} 0 1300 0 0 {name=Md3p model=pmos_lvt w=1 l=20n extra="nfin=8 asej=7.36e-15 adej=7.36e-15 psej=5.44e-07 pdej=5.44e-07" m=1}
C {devices/lab_pin.sym} 20 1270 0 0 {name=l143 lab=vdd}
C {devices/lab_pin.sym} -20 1300 0 0 {name=l144 lab=level3_n}
C {devices/lab_pin.sym} 20 1330 0 0 {name=l145 lab=d3}
C {devices/lab_pin.sym} 20 1300 0 0 {name=l146 lab=vdd}
C {devices/nmos4.sym} 300 1300 0 0 {name=Md3n model=nmos_lvt w=1 l=20n extra="nfin=8 asej=7.36e-15 adej=7.36e-15 psej=5.44e-07 pdej=5.44e-07" m=1}
C {devices/lab_pin.sym} 320 1270 0 0 {name=l147 lab=d3}
C {devices/lab_pin.sym} 280 1300 0 0 {name=l148 lab=level3_n}
C {devices/lab_pin.sym} 320 1330 0 0 {name=l149 lab=vss}
C {devices/lab_pin.sym} 320 1300 0 0 {name=l150 lab=vss}
C {devices/res.sym} 600 1300 0 0 {name=Rd3 value="\{2560*rscale\}" m=1}
C {devices/lab_pin.sym} 600 1270 0 0 {name=l151 lab=d3}
C {devices/lab_pin.sym} 600 1330 0 0 {name=l152 lab=mid}
C {devices/pmos4.sym} 900 1300 0 0 {name=Ml4p model=pmos_lvt w=1 l=20n extra="nfin=1 asej=9.2e-16 adej=9.2e-16 psej=6.8e-08 pdej=6.8e-08" m=1}
C {devices/lab_pin.sym} 920 1270 0 0 {name=l153 lab=vdd}
C {devices/lab_pin.sym} 880 1300 0 0 {name=l154 lab=level4}
C {devices/lab_pin.sym} 920 1330 0 0 {name=l155 lab=level4_n}
C {devices/lab_pin.sym} 920 1300 0 0 {name=l156 lab=vdd}
C {devices/nmos4.sym} 1200 1300 0 0 {name=Ml4n model=nmos_lvt w=1 l=20n extra="nfin=1 asej=9.2e-16 adej=9.2e-16 psej=6.8e-08 pdej=6.8e-08" m=1}
C {devices/lab_pin.sym} 1220 1270 0 0 {name=l157 lab=level4_n}
C {devices/lab_pin.sym} 1180 1300 0 0 {name=l158 lab=level4}
C {devices/lab_pin.sym} 1220 1330 0 0 {name=l159 lab=vss}
C {devices/lab_pin.sym} 1220 1300 0 0 {name=l160 lab=vss}
C {devices/pmos4.sym} 1500 1300 0 0 {name=Md4p model=pmos_lvt w=1 l=20n extra="nfin=16 asej=1.472e-14 adej=1.472e-14 psej=1.088e-06 pdej=1.088e-06" m=1}
C {devices/lab_pin.sym} 1520 1270 0 0 {name=l161 lab=vdd}
C {devices/lab_pin.sym} 1480 1300 0 0 {name=l162 lab=level4_n}
C {devices/lab_pin.sym} 1520 1330 0 0 {name=l163 lab=d4}
C {devices/lab_pin.sym} 1520 1300 0 0 {name=l164 lab=vdd}
C {devices/nmos4.sym} 1800 1300 0 0 {name=Md4n model=nmos_lvt w=1 l=20n extra="nfin=16 asej=1.472e-14 adej=1.472e-14 psej=1.088e-06 pdej=1.088e-06" m=1}
C {devices/lab_pin.sym} 1820 1270 0 0 {name=l165 lab=d4}
C {devices/lab_pin.sym} 1780 1300 0 0 {name=l166 lab=level4_n}
C {devices/lab_pin.sym} 1820 1330 0 0 {name=l167 lab=vss}
C {devices/lab_pin.sym} 1820 1300 0 0 {name=l168 lab=vss}
C {devices/res.sym} 2100 1300 0 0 {name=Rd4 value="\{1280*rscale\}" m=1}
C {devices/lab_pin.sym} 2100 1270 0 0 {name=l169 lab=d4}
C {devices/lab_pin.sym} 2100 1330 0 0 {name=l170 lab=mid}
C {devices/pmos4.sym} 0 1560 0 0 {name=Ml5p model=pmos_lvt w=1 l=20n extra="nfin=1 asej=9.2e-16 adej=9.2e-16 psej=6.8e-08 pdej=6.8e-08" m=1}
C {devices/lab_pin.sym} 20 1530 0 0 {name=l171 lab=vdd}
C {devices/lab_pin.sym} -20 1560 0 0 {name=l172 lab=level5}
C {devices/lab_pin.sym} 20 1590 0 0 {name=l173 lab=level5_n}
C {devices/lab_pin.sym} 20 1560 0 0 {name=l174 lab=vdd}
C {devices/nmos4.sym} 300 1560 0 0 {name=Ml5n model=nmos_lvt w=1 l=20n extra="nfin=1 asej=9.2e-16 adej=9.2e-16 psej=6.8e-08 pdej=6.8e-08" m=1}
C {devices/lab_pin.sym} 320 1530 0 0 {name=l175 lab=level5_n}
C {devices/lab_pin.sym} 280 1560 0 0 {name=l176 lab=level5}
C {devices/lab_pin.sym} 320 1590 0 0 {name=l177 lab=vss}
C {devices/lab_pin.sym} 320 1560 0 0 {name=l178 lab=vss}
C {devices/pmos4.sym} 600 1560 0 0 {name=Md5p model=pmos_lvt w=1 l=20n extra="nfin=32 asej=2.944e-14 adej=2.944e-14 psej=2.176e-06 pdej=2.176e-06" m=1}
C {devices/lab_pin.sym} 620 1530 0 0 {name=l179 lab=vdd}
C {devices/lab_pin.sym} 580 1560 0 0 {name=l180 lab=level5_n}
C {devices/lab_pin.sym} 620 1590 0 0 {name=l181 lab=d5}
C {devices/lab_pin.sym} 620 1560 0 0 {name=l182 lab=vdd}
C {devices/nmos4.sym} 900 1560 0 0 {name=Md5n model=nmos_lvt w=1 l=20n extra="nfin=32 asej=2.944e-14 adej=2.944e-14 psej=2.176e-06 pdej=2.176e-06" m=1}
C {devices/lab_pin.sym} 920 1530 0 0 {name=l183 lab=d5}
C {devices/lab_pin.sym} 880 1560 0 0 {name=l184 lab=level5_n}
C {devices/lab_pin.sym} 920 1590 0 0 {name=l185 lab=vss}
C {devices/lab_pin.sym} 920 1560 0 0 {name=l186 lab=vss}
C {devices/res.sym} 1200 1560 0 0 {name=Rd5 value="\{640*rscale\}" m=1}
C {devices/lab_pin.sym} 1200 1530 0 0 {name=l187 lab=d5}
C {devices/lab_pin.sym} 1200 1590 0 0 {name=l188 lab=mid}
C {devices/pmos4.sym} 1500 1560 0 0 {name=Ml6p model=pmos_lvt w=1 l=20n extra="nfin=1 asej=9.2e-16 adej=9.2e-16 psej=6.8e-08 pdej=6.8e-08" m=1}
C {devices/lab_pin.sym} 1520 1530 0 0 {name=l189 lab=vdd}
C {devices/lab_pin.sym} 1480 1560 0 0 {name=l190 lab=level6}
C {devices/lab_pin.sym} 1520 1590 0 0 {name=l191 lab=level6_n}
C {devices/lab_pin.sym} 1520 1560 0 0 {name=l192 lab=vdd}
C {devices/nmos4.sym} 1800 1560 0 0 {name=Ml6n model=nmos_lvt w=1 l=20n extra="nfin=1 asej=9.2e-16 adej=9.2e-16 psej=6.8e-08 pdej=6.8e-08" m=1}
C {devices/lab_pin.sym} 1820 1530 0 0 {name=l193 lab=level6_n}
C {devices/lab_pin.sym} 1780 1560 0 0 {name=l194 lab=level6}
C {devices/lab_pin.sym} 1820 1590 0 0 {name=l195 lab=vss}
C {devices/lab_pin.sym} 1820 1560 0 0 {name=l196 lab=vss}
C {devices/pmos4.sym} 2100 1560 0 0 {name=Md6p model=pmos_lvt w=1 l=20n extra="nfin=64 asej=5.888e-14 adej=5.888e-14 psej=4.352e-06 pdej=4.352e-06" m=1}
C {devices/lab_pin.sym} 2120 1530 0 0 {name=l197 lab=vdd}
C {devices/lab_pin.sym} 2080 1560 0 0 {name=l198 lab=level6_n}
C {devices/lab_pin.sym} 2120 1590 0 0 {name=l199 lab=d6}
C {devices/lab_pin.sym} 2120 1560 0 0 {name=l200 lab=vdd}
C {devices/nmos4.sym} 0 1820 0 0 {name=Md6n model=nmos_lvt w=1 l=20n extra="nfin=64 asej=5.888e-14 adej=5.888e-14 psej=4.352e-06 pdej=4.352e-06" m=1}
C {devices/lab_pin.sym} 20 1790 0 0 {name=l201 lab=d6}
C {devices/lab_pin.sym} -20 1820 0 0 {name=l202 lab=level6_n}
C {devices/lab_pin.sym} 20 1850 0 0 {name=l203 lab=vss}
C {devices/lab_pin.sym} 20 1820 0 0 {name=l204 lab=vss}
C {devices/res.sym} 300 1820 0 0 {name=Rd6 value="\{320*rscale\}" m=1}
C {devices/lab_pin.sym} 300 1790 0 0 {name=l205 lab=d6}
C {devices/lab_pin.sym} 300 1850 0 0 {name=l206 lab=mid}
C {devices/res.sym} 600 1820 0 0 {name=Rdt value="\{26880*rscale\}" m=1}
C {devices/lab_pin.sym} 600 1790 0 0 {name=l207 lab=mid}
C {devices/lab_pin.sym} 600 1850 0 0 {name=l208 lab=vss}
T {one more least-significant unit, so the middle code sits at vdd/2} 540 1865 0 0 0.2 0.2 {}
C {devices/capa.sym} 900 1820 0 0 {name=Cw_c0 value="\{0.15f*wscale\}" m=1}
C {devices/lab_pin.sym} 900 1790 0 0 {name=l209 lab=c0}
C {devices/lab_pin.sym} 900 1850 0 0 {name=l210 lab=vss}
C {devices/capa.sym} 1200 1820 0 0 {name=Cw_c1 value="\{0.15f*wscale\}" m=1}
C {devices/lab_pin.sym} 1200 1790 0 0 {name=l211 lab=c1}
C {devices/lab_pin.sym} 1200 1850 0 0 {name=l212 lab=vss}
C {devices/capa.sym} 1500 1820 0 0 {name=Cw_c2 value="\{0.15f*wscale\}" m=1}
C {devices/lab_pin.sym} 1500 1790 0 0 {name=l213 lab=c2}
C {devices/lab_pin.sym} 1500 1850 0 0 {name=l214 lab=vss}
C {devices/capa.sym} 1800 1820 0 0 {name=Cw_c3 value="\{0.15f*wscale\}" m=1}
C {devices/lab_pin.sym} 1800 1790 0 0 {name=l215 lab=c3}
C {devices/lab_pin.sym} 1800 1850 0 0 {name=l216 lab=vss}
C {devices/capa.sym} 2100 1820 0 0 {name=Cw_d0 value="\{0.15f*wscale\}" m=1}
C {devices/lab_pin.sym} 2100 1790 0 0 {name=l217 lab=d0}
C {devices/lab_pin.sym} 2100 1850 0 0 {name=l218 lab=vss}
C {devices/capa.sym} 0 2080 0 0 {name=Cw_d1 value="\{0.15f*wscale\}" m=1}
C {devices/lab_pin.sym} 0 2050 0 0 {name=l219 lab=d1}
C {devices/lab_pin.sym} 0 2110 0 0 {name=l220 lab=vss}
C {devices/capa.sym} 300 2080 0 0 {name=Cw_d2 value="\{0.15f*wscale\}" m=1}
C {devices/lab_pin.sym} 300 2050 0 0 {name=l221 lab=d2}
C {devices/lab_pin.sym} 300 2110 0 0 {name=l222 lab=vss}
C {devices/capa.sym} 600 2080 0 0 {name=Cw_d3 value="\{0.15f*wscale\}" m=1}
C {devices/lab_pin.sym} 600 2050 0 0 {name=l223 lab=d3}
C {devices/lab_pin.sym} 600 2110 0 0 {name=l224 lab=vss}
C {devices/capa.sym} 900 2080 0 0 {name=Cw_d4 value="\{0.15f*wscale\}" m=1}
C {devices/lab_pin.sym} 900 2050 0 0 {name=l225 lab=d4}
C {devices/lab_pin.sym} 900 2110 0 0 {name=l226 lab=vss}
C {devices/capa.sym} 1200 2080 0 0 {name=Cw_d5 value="\{0.15f*wscale\}" m=1}
C {devices/lab_pin.sym} 1200 2050 0 0 {name=l227 lab=d5}
C {devices/lab_pin.sym} 1200 2110 0 0 {name=l228 lab=vss}
C {devices/capa.sym} 1500 2080 0 0 {name=Cw_d6 value="\{0.15f*wscale\}" m=1}
C {devices/lab_pin.sym} 1500 2050 0 0 {name=l229 lab=d6}
C {devices/lab_pin.sym} 1500 2110 0 0 {name=l230 lab=vss}
C {devices/capa.sym} 1800 2080 0 0 {name=Cw_gain0_n value="\{0.15f*wscale\}" m=1}
C {devices/lab_pin.sym} 1800 2050 0 0 {name=l231 lab=gain0_n}
C {devices/lab_pin.sym} 1800 2110 0 0 {name=l232 lab=vss}
C {devices/capa.sym} 2100 2080 0 0 {name=Cw_gain1_n value="\{0.15f*wscale\}" m=1}
C {devices/lab_pin.sym} 2100 2050 0 0 {name=l233 lab=gain1_n}
C {devices/lab_pin.sym} 2100 2110 0 0 {name=l234 lab=vss}
C {devices/capa.sym} 0 2340 0 0 {name=Cw_gain2_n value="\{0.15f*wscale\}" m=1}
C {devices/lab_pin.sym} 0 2310 0 0 {name=l235 lab=gain2_n}
C {devices/lab_pin.sym} 0 2370 0 0 {name=l236 lab=vss}
C {devices/capa.sym} 300 2340 0 0 {name=Cw_gain3_n value="\{0.15f*wscale\}" m=1}
C {devices/lab_pin.sym} 300 2310 0 0 {name=l237 lab=gain3_n}
C {devices/lab_pin.sym} 300 2370 0 0 {name=l238 lab=vss}
C {devices/capa.sym} 600 2340 0 0 {name=Cw_level0_n value="\{0.15f*wscale\}" m=1}
C {devices/lab_pin.sym} 600 2310 0 0 {name=l239 lab=level0_n}
C {devices/lab_pin.sym} 600 2370 0 0 {name=l240 lab=vss}
C {devices/capa.sym} 900 2340 0 0 {name=Cw_level1_n value="\{0.15f*wscale\}" m=1}
C {devices/lab_pin.sym} 900 2310 0 0 {name=l241 lab=level1_n}
C {devices/lab_pin.sym} 900 2370 0 0 {name=l242 lab=vss}
C {devices/capa.sym} 1200 2340 0 0 {name=Cw_level2_n value="\{0.15f*wscale\}" m=1}
C {devices/lab_pin.sym} 1200 2310 0 0 {name=l243 lab=level2_n}
C {devices/lab_pin.sym} 1200 2370 0 0 {name=l244 lab=vss}
C {devices/capa.sym} 1500 2340 0 0 {name=Cw_level3_n value="\{0.15f*wscale\}" m=1}
C {devices/lab_pin.sym} 1500 2310 0 0 {name=l245 lab=level3_n}
C {devices/lab_pin.sym} 1500 2370 0 0 {name=l246 lab=vss}
C {devices/capa.sym} 1800 2340 0 0 {name=Cw_level4_n value="\{0.15f*wscale\}" m=1}
C {devices/lab_pin.sym} 1800 2310 0 0 {name=l247 lab=level4_n}
C {devices/lab_pin.sym} 1800 2370 0 0 {name=l248 lab=vss}
C {devices/capa.sym} 2100 2340 0 0 {name=Cw_level5_n value="\{0.15f*wscale\}" m=1}
C {devices/lab_pin.sym} 2100 2310 0 0 {name=l249 lab=level5_n}
C {devices/lab_pin.sym} 2100 2370 0 0 {name=l250 lab=vss}
C {devices/capa.sym} 0 2600 0 0 {name=Cw_level6_n value="\{0.15f*wscale\}" m=1}
C {devices/lab_pin.sym} 0 2570 0 0 {name=l251 lab=level6_n}
C {devices/lab_pin.sym} 0 2630 0 0 {name=l252 lab=vss}
C {devices/capa.sym} 300 2600 0 0 {name=Cw_mid value="\{0.15f*wscale\}" m=1}
C {devices/lab_pin.sym} 300 2570 0 0 {name=l253 lab=mid}
C {devices/lab_pin.sym} 300 2630 0 0 {name=l254 lab=vss}
