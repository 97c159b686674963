v {xschem version=3.4.6 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {devices/ipin.sym} -400 0 0 0 {name=p1 lab=in}
C {devices/ipin.sym} -400 40 0 0 {name=p2 lab=park}
C {devices/opin.sym} -400 80 0 0 {name=p3 lab=out_high}
C {devices/opin.sym} -400 120 0 0 {name=p4 lab=out_low}
C {devices/iopin.sym} -400 160 0 0 {name=p5 lab=vdd}
C {devices/iopin.sym} -400 200 0 0 {name=p6 lab=vss}
C {devices/pmos4.sym} 0 0 0 0 {name=M1p model=pmos_lvt w=1 l=20n extra="nfin=4 asej=3.68e-15 adej=3.68e-15 psej=2.72e-07 pdej=2.72e-07" m=1}
C {devices/lab_pin.sym} 20 -30 0 0 {name=l1 lab=vdd}
C {devices/lab_pin.sym} -20 0 0 0 {name=l2 lab=in}
C {devices/lab_pin.sym} 20 30 0 0 {name=l3 lab=a}
C {devices/lab_pin.sym} 20 0 0 0 {name=l4 lab=vdd}
C {devices/nmos4.sym} 300 0 0 0 {name=M1n model=nmos_lvt w=1 l=20n extra="nfin=4 asej=3.68e-15 adej=3.68e-15 psej=2.72e-07 pdej=2.72e-07" m=1}
C {devices/lab_pin.sym} 320 -30 0 0 {name=l5 lab=a}
C {devices/lab_pin.sym} 280 0 0 0 {name=l6 lab=in}
C {devices/lab_pin.sym} 320 30 0 0 {name=l7 lab=vss}
C {devices/lab_pin.sym} 320 0 0 0 {name=l8 lab=vss}
T {full size in the replica too, so both rep_delay copies drive one load} 240 45 0 0 0.2 0.2 {}
C {devices/pmos4.sym} 600 0 0 0 {name=M2p model=pmos_lvt w=1 l=20n extra="nfin=12 asej=1.104e-14 adej=1.104e-14 psej=8.16e-07 pdej=8.16e-07" m=1}
C {devices/lab_pin.sym} 620 -30 0 0 {name=l9 lab=vdd}
C {devices/lab_pin.sym} 580 0 0 0 {name=l10 lab=a}
C {devices/lab_pin.sym} 620 30 0 0 {name=l11 lab=b}
C {devices/lab_pin.sym} 620 0 0 0 {name=l12 lab=vdd}
C {devices/nmos4.sym} 900 0 0 0 {name=M2n model=nmos_lvt w=1 l=20n extra="nfin=12 asej=1.104e-14 adej=1.104e-14 psej=8.16e-07 pdej=8.16e-07" m=1}
C {devices/lab_pin.sym} 920 -30 0 0 {name=l13 lab=b}
C {devices/lab_pin.sym} 880 0 0 0 {name=l14 lab=a}
C {devices/lab_pin.sym} 920 30 0 0 {name=l15 lab=vss}
C {devices/lab_pin.sym} 920 0 0 0 {name=l16 lab=vss}
C {devices/pmos4.sym} 1200 0 0 0 {name=M3p model=pmos_lvt w=1 l=20n extra="nfin=36 asej=3.312e-14 adej=3.312e-14 psej=2.448e-06 pdej=2.448e-06" m=1}
C {devices/lab_pin.sym} 1220 -30 0 0 {name=l17 lab=vdd}
C {devices/lab_pin.sym} 1180 0 0 0 {name=l18 lab=b}
C {devices/lab_pin.sym} 1220 30 0 0 {name=l19 lab=data_n}
C {devices/lab_pin.sym} 1220 0 0 0 {name=l20 lab=vdd}
C {devices/nmos4.sym} 1500 0 0 0 {name=M3n model=nmos_lvt w=1 l=20n extra="nfin=36 asej=3.312e-14 adej=3.312e-14 psej=2.448e-06 pdej=2.448e-06" m=1}
C {devices/lab_pin.sym} 1520 -30 0 0 {name=l21 lab=data_n}
C {devices/lab_pin.sym} 1480 0 0 0 {name=l22 lab=b}
C {devices/lab_pin.sym} 1520 30 0 0 {name=l23 lab=vss}
C {devices/lab_pin.sym} 1520 0 0 0 {name=l24 lab=vss}
C {devices/pmos4.sym} 1800 0 0 0 {name=Mkp model=pmos_lvt w=1 l=20n extra="nfin=1 asej=9.2e-16 adej=9.2e-16 psej=6.8e-08 pdej=6.8e-08" m=1}
C {devices/lab_pin.sym} 1820 -30 0 0 {name=l25 lab=vdd}
C {devices/lab_pin.sym} 1780 0 0 0 {name=l26 lab=park}
C {devices/lab_pin.sym} 1820 30 0 0 {name=l27 lab=park_n}
C {devices/lab_pin.sym} 1820 0 0 0 {name=l28 lab=vdd}
C {devices/nmos4.sym} 2100 0 0 0 {name=Mkn model=nmos_lvt w=1 l=20n extra="nfin=1 asej=9.2e-16 adej=9.2e-16 psej=6.8e-08 pdej=6.8e-08" m=1}
C {devices/lab_pin.sym} 2120 -30 0 0 {name=l29 lab=park_n}
C {devices/lab_pin.sym} 2080 0 0 0 {name=l30 lab=park}
C {devices/lab_pin.sym} 2120 30 0 0 {name=l31 lab=vss}
C {devices/lab_pin.sym} 2120 0 0 0 {name=l32 lab=vss}
C {devices/pmos4.sym} 0 260 0 0 {name=Mh1p model=pmos_lvt w=1 l=20n extra="nfin=24 asej=2.208e-14 adej=2.208e-14 psej=1.632e-06 pdej=1.632e-06" m=1}
C {devices/lab_pin.sym} 20 230 0 0 {name=l33 lab=vdd}
C {devices/lab_pin.sym} -20 260 0 0 {name=l34 lab=data_n}
C {devices/lab_pin.sym} 20 290 0 0 {name=l35 lab=out_high}
C {devices/lab_pin.sym} 20 260 0 0 {name=l36 lab=vdd}
T {1.5 times the former stage, so the segments' gate charge barely moves its edges} -60 305 0 0 0.2 0.2 {}
C {devices/pmos4.sym} 300 260 0 0 {name=Mh2p model=pmos_lvt w=1 l=20n extra="nfin=24 asej=2.208e-14 adej=2.208e-14 psej=1.632e-06 pdej=1.632e-06" m=1}
C {devices/lab_pin.sym} 320 230 0 0 {name=l37 lab=vdd}
C {devices/lab_pin.sym} 280 260 0 0 {name=l38 lab=park_n}
C {devices/lab_pin.sym} 320 290 0 0 {name=l39 lab=out_high}
C {devices/lab_pin.sym} 320 260 0 0 {name=l40 lab=vdd}
C {devices/nmos4.sym} 600 260 0 0 {name=Mh1n model=nmos_lvt w=1 l=20n extra="nfin=48 asej=4.416e-14 adej=4.416e-14 psej=3.264e-06 pdej=3.264e-06" m=1}
C {devices/lab_pin.sym} 620 230 0 0 {name=l41 lab=out_high}
C {devices/lab_pin.sym} 580 260 0 0 {name=l42 lab=data_n}
C {devices/lab_pin.sym} 620 290 0 0 {name=l43 lab=h}
C {devices/lab_pin.sym} 620 260 0 0 {name=l44 lab=vss}
T {stack of two at twice the fins} 540 305 0 0 0.2 0.2 {}
C {devices/nmos4.sym} 900 260 0 0 {name=Mh2n model=nmos_lvt w=1 l=20n extra="nfin=48 asej=4.416e-14 adej=4.416e-14 psej=3.264e-06 pdej=3.264e-06" m=1}
C {devices/lab_pin.sym} 920 230 0 0 {name=l45 lab=h}
C {devices/lab_pin.sym} 880 260 0 0 {name=l46 lab=park_n}
C {devices/lab_pin.sym} 920 290 0 0 {name=l47 lab=vss}
C {devices/lab_pin.sym} 920 260 0 0 {name=l48 lab=vss}
C {devices/pmos4.sym} 1200 260 0 0 {name=Ml1p model=pmos_lvt w=1 l=20n extra="nfin=48 asej=4.416e-14 adej=4.416e-14 psej=3.264e-06 pdej=3.264e-06" m=1}
C {devices/lab_pin.sym} 1220 230 0 0 {name=l49 lab=g}
C {devices/lab_pin.sym} 1180 260 0 0 {name=l50 lab=data_n}
C {devices/lab_pin.sym} 1220 290 0 0 {name=l51 lab=out_low}
C {devices/lab_pin.sym} 1220 260 0 0 {name=l52 lab=vdd}
T {stack of two at twice the fins} 1140 305 0 0 0.2 0.2 {}
C {devices/pmos4.sym} 1500 260 0 0 {name=Ml2p model=pmos_lvt w=1 l=20n extra="nfin=48 asej=4.416e-14 adej=4.416e-14 psej=3.264e-06 pdej=3.264e-06" m=1}
C {devices/lab_pin.sym} 1520 230 0 0 {name=l53 lab=vdd}
C {devices/lab_pin.sym} 1480 260 0 0 {name=l54 lab=park}
C {devices/lab_pin.sym} 1520 290 0 0 {name=l55 lab=g}
C {devices/lab_pin.sym} 1520 260 0 0 {name=l56 lab=vdd}
C {devices/nmos4.sym} 1800 260 0 0 {name=Ml1n model=nmos_lvt w=1 l=20n extra="nfin=24 asej=2.208e-14 adej=2.208e-14 psej=1.632e-06 pdej=1.632e-06" m=1}
C {devices/lab_pin.sym} 1820 230 0 0 {name=l57 lab=out_low}
C {devices/lab_pin.sym} 1780 260 0 0 {name=l58 lab=data_n}
C {devices/lab_pin.sym} 1820 290 0 0 {name=l59 lab=vss}
C {devices/lab_pin.sym} 1820 260 0 0 {name=l60 lab=vss}
C {devices/nmos4.sym} 2100 260 0 0 {name=Ml2n model=nmos_lvt w=1 l=20n extra="nfin=24 asej=2.208e-14 adej=2.208e-14 psej=1.632e-06 pdej=1.632e-06" m=1}
C {devices/lab_pin.sym} 2120 230 0 0 {name=l61 lab=out_low}
C {devices/lab_pin.sym} 2080 260 0 0 {name=l62 lab=park}
C {devices/lab_pin.sym} 2120 290 0 0 {name=l63 lab=vss}
C {devices/lab_pin.sym} 2120 260 0 0 {name=l64 lab=vss}
C {devices/capa.sym} 0 520 0 0 {name=Cw_a value="\{0.15f*wscale\}" m=1}
C {devices/lab_pin.sym} 0 490 0 0 {name=l65 lab=a}
C {devices/lab_pin.sym} 0 550 0 0 {name=l66 lab=vss}
C {devices/capa.sym} 300 520 0 0 {name=Cw_b value="\{0.15f*wscale\}" m=1}
C {devices/lab_pin.sym} 300 490 0 0 {name=l67 lab=b}
C {devices/lab_pin.sym} 300 550 0 0 {name=l68 lab=vss}
C {devices/capa.sym} 600 520 0 0 {name=Cw_data_n value="\{0.15f*wscale\}" m=1}
C {devices/lab_pin.sym} 600 490 0 0 {name=l69 lab=data_n}
C {devices/lab_pin.sym} 600 550 0 0 {name=l70 lab=vss}
C {devices/capa.sym} 900 520 0 0 {name=Cw_g value="\{0.15f*wscale\}" m=1}
C {devices/lab_pin.sym} 900 490 0 0 {name=l71 lab=g}
C {devices/lab_pin.sym} 900 550 0 0 {name=l72 lab=vss}
C {devices/capa.sym} 1200 520 0 0 {name=Cw_h value="\{0.15f*wscale\}" m=1}
C {devices/lab_pin.sym} 1200 490 0 0 {name=l73 lab=h}
C {devices/lab_pin.sym} 1200 550 0 0 {name=l74 lab=vss}
C {devices/capa.sym} 1500 520 0 0 {name=Cw_park_n value="\{0.15f*wscale\}" m=1}
C {devices/lab_pin.sym} 1500 490 0 0 {name=l75 lab=park_n}
C {devices/lab_pin.sym} 1500 550 0 0 {name=l76 lab=vss}
