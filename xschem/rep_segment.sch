v {xschem version=3.4.6 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {devices/ipin.sym} -400 0 0 0 {name=p1 lab=data}
C {devices/ipin.sym} -400 40 0 0 {name=p2 lab=en}
C {devices/iopin.sym} -400 80 0 0 {name=p3 lab=rep_even}
C {devices/iopin.sym} -400 120 0 0 {name=p4 lab=rep_odd}
C {devices/iopin.sym} -400 160 0 0 {name=p5 lab=vdd}
C {devices/iopin.sym} -400 200 0 0 {name=p6 lab=vss}
C {devices/pmos4.sym} 0 0 0 0 {name=Menp model=pmos_lvt w=1 l=20n extra="nfin=1 asej=9.2e-16 adej=9.2e-16 psej=6.8e-08 pdej=6.8e-08" m=1}
C {devices/lab_pin.sym} 20 -30 0 0 {name=l1 lab=vdd}
C {devices/lab_pin.sym} -20 0 0 0 {name=l2 lab=en}
C {devices/lab_pin.sym} 20 30 0 0 {name=l3 lab=en_n}
C {devices/lab_pin.sym} 20 0 0 0 {name=l4 lab=vdd}
C {devices/nmos4.sym} 300 0 0 0 {name=Menn model=nmos_lvt w=1 l=20n extra="nfin=1 asej=9.2e-16 adej=9.2e-16 psej=6.8e-08 pdej=6.8e-08" m=1}
C {devices/lab_pin.sym} 320 -30 0 0 {name=l5 lab=en_n}
C {devices/lab_pin.sym} 280 0 0 0 {name=l6 lab=en}
C {devices/lab_pin.sym} 320 30 0 0 {name=l7 lab=vss}
C {devices/lab_pin.sym} 320 0 0 0 {name=l8 lab=vss}
C {devices/pmos4.sym} 600 0 0 0 {name=Ma1p model=pmos_rvt w=1 l=20n extra="nfin=2 asej=1.84e-15 adej=1.84e-15 psej=1.36e-07 pdej=1.36e-07" m=1}
C {devices/lab_pin.sym} 620 -30 0 0 {name=l9 lab=vdd}
C {devices/lab_pin.sym} 580 0 0 0 {name=l10 lab=data}
C {devices/lab_pin.sym} 620 30 0 0 {name=l11 lab=gu}
C {devices/lab_pin.sym} 620 0 0 0 {name=l12 lab=vdd}
C {devices/pmos4.sym} 900 0 0 0 {name=Ma2p model=pmos_lvt w=1 l=20n extra="nfin=4 asej=3.68e-15 adej=3.68e-15 psej=2.72e-07 pdej=2.72e-07" m=1}
C {devices/lab_pin.sym} 920 -30 0 0 {name=l13 lab=vdd}
C {devices/lab_pin.sym} 880 0 0 0 {name=l14 lab=en}
C {devices/lab_pin.sym} 920 30 0 0 {name=l15 lab=gu}
C {devices/lab_pin.sym} 920 0 0 0 {name=l16 lab=vdd}
C {devices/nmos4.sym} 1200 0 0 0 {name=Ma1n model=nmos_lvt w=1 l=20n extra="nfin=4 asej=3.68e-15 adej=3.68e-15 psej=2.72e-07 pdej=2.72e-07" m=1}
C {devices/lab_pin.sym} 1220 -30 0 0 {name=l17 lab=gu}
C {devices/lab_pin.sym} 1180 0 0 0 {name=l18 lab=data}
C {devices/lab_pin.sym} 1220 30 0 0 {name=l19 lab=pu_n}
C {devices/lab_pin.sym} 1220 0 0 0 {name=l20 lab=vss}
C {devices/res.sym} 1500 0 0 0 {name=Rgu value="\{3000*rscale\}" m=1}
C {devices/lab_pin.sym} 1500 -30 0 0 {name=l21 lab=pu_n}
C {devices/lab_pin.sym} 1500 30 0 0 {name=l22 lab=z}
C {devices/nmos4.sym} 1800 0 0 0 {name=Ma2n model=nmos_lvt w=1 l=20n extra="nfin=16 asej=1.472e-14 adej=1.472e-14 psej=1.088e-06 pdej=1.088e-06" m=1}
C {devices/lab_pin.sym} 1820 -30 0 0 {name=l23 lab=z}
C {devices/lab_pin.sym} 1780 0 0 0 {name=l24 lab=en}
C {devices/lab_pin.sym} 1820 30 0 0 {name=l25 lab=vss}
C {devices/lab_pin.sym} 1820 0 0 0 {name=l26 lab=vss}
C {devices/nmos4.sym} 2100 0 0 0 {name=Mbu model=nmos_lvt w=1 l=20n extra="nfin=3 asej=2.76e-15 adej=2.76e-15 psej=2.04e-07 pdej=2.04e-07" m=1}
C {devices/lab_pin.sym} 2120 -30 0 0 {name=l27 lab=pu_n}
C {devices/lab_pin.sym} 2080 0 0 0 {name=l28 lab=o_even}
C {devices/lab_pin.sym} 2120 30 0 0 {name=l29 lab=z}
C {devices/lab_pin.sym} 2120 0 0 0 {name=l30 lab=vss}
C {devices/nmos4.sym} 0 260 0 0 {name=Mqu model=nmos_lvt w=1 l=20n extra="nfin=1 asej=9.2e-16 adej=9.2e-16 psej=6.8e-08 pdej=6.8e-08" m=1}
C {devices/lab_pin.sym} 20 230 0 0 {name=l31 lab=pu_n}
C {devices/lab_pin.sym} -20 260 0 0 {name=l32 lab=gd}
C {devices/lab_pin.sym} 20 290 0 0 {name=l33 lab=z}
C {devices/lab_pin.sym} 20 260 0 0 {name=l34 lab=vss}
C {devices/nmos4.sym} 300 260 0 0 {name=Mr1n model=nmos_rvt w=1 l=20n extra="nfin=2 asej=1.84e-15 adej=1.84e-15 psej=1.36e-07 pdej=1.36e-07" m=1}
C {devices/lab_pin.sym} 320 230 0 0 {name=l35 lab=gd}
C {devices/lab_pin.sym} 280 260 0 0 {name=l36 lab=data}
C {devices/lab_pin.sym} 320 290 0 0 {name=l37 lab=vss}
C {devices/lab_pin.sym} 320 260 0 0 {name=l38 lab=vss}
C {devices/nmos4.sym} 600 260 0 0 {name=Mr2n model=nmos_lvt w=1 l=20n extra="nfin=4 asej=3.68e-15 adej=3.68e-15 psej=2.72e-07 pdej=2.72e-07" m=1}
C {devices/lab_pin.sym} 620 230 0 0 {name=l39 lab=gd}
C {devices/lab_pin.sym} 580 260 0 0 {name=l40 lab=en_n}
C {devices/lab_pin.sym} 620 290 0 0 {name=l41 lab=vss}
C {devices/lab_pin.sym} 620 260 0 0 {name=l42 lab=vss}
C {devices/pmos4.sym} 900 260 0 0 {name=Mr1p model=pmos_lvt w=1 l=20n extra="nfin=8 asej=7.36e-15 adej=7.36e-15 psej=5.44e-07 pdej=5.44e-07" m=1}
C {devices/lab_pin.sym} 920 230 0 0 {name=l43 lab=pd}
C {devices/lab_pin.sym} 880 260 0 0 {name=l44 lab=data}
C {devices/lab_pin.sym} 920 290 0 0 {name=l45 lab=gd}
C {devices/lab_pin.sym} 920 260 0 0 {name=l46 lab=vdd}
C {devices/res.sym} 1200 260 0 0 {name=Rgd value="\{3000*rscale\}" m=1}
C {devices/lab_pin.sym} 1200 230 0 0 {name=l47 lab=pd}
C {devices/lab_pin.sym} 1200 290 0 0 {name=l48 lab=w}
C {devices/pmos4.sym} 1500 260 0 0 {name=Mr2p model=pmos_lvt w=1 l=20n extra="nfin=32 asej=2.944e-14 adej=2.944e-14 psej=2.176e-06 pdej=2.176e-06" m=1}
C {devices/lab_pin.sym} 1520 230 0 0 {name=l49 lab=vdd}
C {devices/lab_pin.sym} 1480 260 0 0 {name=l50 lab=en_n}
C {devices/lab_pin.sym} 1520 290 0 0 {name=l51 lab=w}
C {devices/lab_pin.sym} 1520 260 0 0 {name=l52 lab=vdd}
C {devices/pmos4.sym} 1800 260 0 0 {name=Mbd model=pmos_lvt w=1 l=20n extra="nfin=6 asej=5.52e-15 adej=5.52e-15 psej=4.08e-07 pdej=4.08e-07" m=1}
C {devices/lab_pin.sym} 1820 230 0 0 {name=l53 lab=w}
C {devices/lab_pin.sym} 1780 260 0 0 {name=l54 lab=o_even}
C {devices/lab_pin.sym} 1820 290 0 0 {name=l55 lab=pd}
C {devices/lab_pin.sym} 1820 260 0 0 {name=l56 lab=vdd}
C {devices/pmos4.sym} 2100 260 0 0 {name=Mqd model=pmos_lvt w=1 l=20n extra="nfin=1 asej=9.2e-16 adej=9.2e-16 psej=6.8e-08 pdej=6.8e-08" m=1}
C {devices/lab_pin.sym} 2120 230 0 0 {name=l57 lab=w}
C {devices/lab_pin.sym} 2080 260 0 0 {name=l58 lab=gu}
C {devices/lab_pin.sym} 2120 290 0 0 {name=l59 lab=pd}
C {devices/lab_pin.sym} 2120 260 0 0 {name=l60 lab=vdd}
T {gate logic copied from drv_segment, so each gate node follows the main one. Mbu and Mbd sense the even output} -60 -60 0 0 0.2 0.2 {}
C {devices/pmos4.sym} 0 520 0 0 {name=Mue model=pmos_slvt w=1 l=20n extra="nfin=9 asej=8.28e-15 adej=8.28e-15 psej=6.12e-07 pdej=6.12e-07" m=1}
C {devices/lab_pin.sym} 20 490 0 0 {name=l61 lab=vdd}
C {devices/lab_pin.sym} -20 520 0 0 {name=l62 lab=gu}
C {devices/lab_pin.sym} 20 550 0 0 {name=l63 lab=o_even}
C {devices/lab_pin.sym} 20 520 0 0 {name=l64 lab=vdd}
T {a quarter of the main pull-up, at its current a fin and its drain voltage with the node at about 1.35 times the pad's swing} -60 565 0 0 0.2 0.2 {}
C {devices/nmos4.sym} 300 520 0 0 {name=Mde model=nmos_slvt w=1 l=20n extra="nfin=8 asej=7.36e-15 adej=7.36e-15 psej=5.44e-07 pdej=5.44e-07" m=1}
C {devices/lab_pin.sym} 320 490 0 0 {name=l65 lab=o_even}
C {devices/lab_pin.sym} 280 520 0 0 {name=l66 lab=gd}
C {devices/lab_pin.sym} 320 550 0 0 {name=l67 lab=vss}
C {devices/lab_pin.sym} 320 520 0 0 {name=l68 lab=vss}
C {devices/res.sym} 600 520 0 0 {name=Rse value="\{1127*rscale\}" m=1}
C {devices/lab_pin.sym} 600 490 0 0 {name=l69 lab=o_even}
C {devices/lab_pin.sym} 600 550 0 0 {name=l70 lab=rep_even}
T {holds the main segment's drain voltage with the node at that swing} 540 565 0 0 0.2 0.2 {}
C {devices/pmos4.sym} 900 520 0 0 {name=Muo model=pmos_slvt w=1 l=20n extra="nfin=9 asej=8.28e-15 adej=8.28e-15 psej=6.12e-07 pdej=6.12e-07" m=1}
C {devices/lab_pin.sym} 920 490 0 0 {name=l71 lab=vdd}
C {devices/lab_pin.sym} 880 520 0 0 {name=l72 lab=gu}
C {devices/lab_pin.sym} 920 550 0 0 {name=l73 lab=o_odd}
C {devices/lab_pin.sym} 920 520 0 0 {name=l74 lab=vdd}
C {devices/nmos4.sym} 1200 520 0 0 {name=Mdo model=nmos_slvt w=1 l=20n extra="nfin=8 asej=7.36e-15 adej=7.36e-15 psej=5.44e-07 pdej=5.44e-07" m=1}
C {devices/lab_pin.sym} 1220 490 0 0 {name=l75 lab=o_odd}
C {devices/lab_pin.sym} 1180 520 0 0 {name=l76 lab=gd}
C {devices/lab_pin.sym} 1220 550 0 0 {name=l77 lab=vss}
C {devices/lab_pin.sym} 1220 520 0 0 {name=l78 lab=vss}
C {devices/res.sym} 1500 520 0 0 {name=Rso value="\{1127*rscale\}" m=1}
C {devices/lab_pin.sym} 1500 490 0 0 {name=l79 lab=o_odd}
C {devices/lab_pin.sym} 1500 550 0 0 {name=l80 lab=rep_odd}
C {devices/pmos4.sym} 1800 520 0 0 {name=Mxu model=pmos_slvt w=1 l=20n extra="nfin=18 asej=1.656e-14 adej=1.656e-14 psej=1.224e-06 pdej=1.224e-06" m=1}
C {devices/lab_pin.sym} 1820 490 0 0 {name=l81 lab=vdd}
C {devices/lab_pin.sym} 1780 520 0 0 {name=l82 lab=gu}
C {devices/lab_pin.sym} 1820 550 0 0 {name=l83 lab=vdd}
C {devices/lab_pin.sym} 1820 520 0 0 {name=l84 lab=vdd}
T {dummy gate, so gu carries the main segment's 36 fins} 1740 565 0 0 0.2 0.2 {}
C {devices/nmos4.sym} 2100 520 0 0 {name=Mxd model=nmos_slvt w=1 l=20n extra="nfin=16 asej=1.472e-14 adej=1.472e-14 psej=1.088e-06 pdej=1.088e-06" m=1}
C {devices/lab_pin.sym} 2120 490 0 0 {name=l85 lab=vss}
C {devices/lab_pin.sym} 2080 520 0 0 {name=l86 lab=gd}
C {devices/lab_pin.sym} 2120 550 0 0 {name=l87 lab=vss}
C {devices/lab_pin.sym} 2120 520 0 0 {name=l88 lab=vss}
T {dummy gate, so gd carries the main segment's 32 fins} 2040 565 0 0 0.2 0.2 {}
C {devices/nmos4.sym} 0 780 0 0 {name=Mxbu model=nmos_lvt w=1 l=20n extra="nfin=3 asej=2.76e-15 adej=2.76e-15 psej=2.04e-07 pdej=2.04e-07" m=1}
C {devices/lab_pin.sym} 20 750 0 0 {name=l89 lab=vss}
C {devices/lab_pin.sym} -20 780 0 0 {name=l90 lab=o_odd}
C {devices/lab_pin.sym} 20 810 0 0 {name=l91 lab=vss}
C {devices/lab_pin.sym} 20 780 0 0 {name=l92 lab=vss}
T {dummy booster gates, so both outputs carry one load} -60 825 0 0 0.2 0.2 {}
C {devices/pmos4.sym} 300 780 0 0 {name=Mxbd model=pmos_lvt w=1 l=20n extra="nfin=6 asej=5.52e-15 adej=5.52e-15 psej=4.08e-07 pdej=4.08e-07" m=1}
C {devices/lab_pin.sym} 320 750 0 0 {name=l93 lab=vdd}
C {devices/lab_pin.sym} 280 780 0 0 {name=l94 lab=o_odd}
C {devices/lab_pin.sym} 320 810 0 0 {name=l95 lab=vdd}
C {devices/lab_pin.sym} 320 780 0 0 {name=l96 lab=vdd}
C {devices/capa.sym} 600 780 0 0 {name=Cw_en_n value="\{0.15f*wscale\}" m=1}
C {devices/lab_pin.sym} 600 750 0 0 {name=l97 lab=en_n}
C {devices/lab_pin.sym} 600 810 0 0 {name=l98 lab=vss}
C {devices/capa.sym} 900 780 0 0 {name=Cw_gd value="\{0.15f*wscale\}" m=1}
C {devices/lab_pin.sym} 900 750 0 0 {name=l99 lab=gd}
C {devices/lab_pin.sym} 900 810 0 0 {name=l100 lab=vss}
C {devices/capa.sym} 1200 780 0 0 {name=Cw_gu value="\{0.15f*wscale\}" m=1}
C {devices/lab_pin.sym} 1200 750 0 0 {name=l101 lab=gu}
C {devices/lab_pin.sym} 1200 810 0 0 {name=l102 lab=vss}
C {devices/capa.sym} 1500 780 0 0 {name=Cw_o_even value="\{0.15f*wscale\}" m=1}
C {devices/lab_pin.sym} 1500 750 0 0 {name=l103 lab=o_even}
C {devices/lab_pin.sym} 1500 810 0 0 {name=l104 lab=vss}
C {devices/capa.sym} 1800 780 0 0 {name=Cw_o_odd value="\{0.15f*wscale\}" m=1}
C {devices/lab_pin.sym} 1800 750 0 0 {name=l105 lab=o_odd}
C {devices/lab_pin.sym} 1800 810 0 0 {name=l106 lab=vss}
C {devices/capa.sym} 2100 780 0 0 {name=Cw_pd value="\{0.15f*wscale\}" m=1}
C {devices/lab_pin.sym} 2100 750 0 0 {name=l107 lab=pd}
C {devices/lab_pin.sym} 2100 810 0 0 {name=l108 lab=vss}
C {devices/capa.sym} 0 1040 0 0 {name=Cw_pu_n value="\{0.15f*wscale\}" m=1}
C {devices/lab_pin.sym} 0 1010 0 0 {name=l109 lab=pu_n}
C {devices/lab_pin.sym} 0 1070 0 0 {name=l110 lab=vss}
C {devices/capa.sym} 300 1040 0 0 {name=Cw_w value="\{0.15f*wscale\}" m=1}
C {devices/lab_pin.sym} 300 1010 0 0 {name=l111 lab=w}
C {devices/lab_pin.sym} 300 1070 0 0 {name=l112 lab=vss}
C {devices/capa.sym} 600 1040 0 0 {name=Cw_z value="\{0.15f*wscale\}" m=1}
C {devices/lab_pin.sym} 600 1010 0 0 {name=l113 lab=z}
C {devices/lab_pin.sym} 600 1070 0 0 {name=l114 lab=vss}
