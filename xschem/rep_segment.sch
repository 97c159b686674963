v {xschem version=3.4.6 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {devices/ipin.sym} -400 0 0 0 {name=p1 lab=data}
C {devices/ipin.sym} -400 40 0 0 {name=p2 lab=en}
C {devices/iopin.sym} -400 80 0 0 {name=p3 lab=rep}
C {devices/iopin.sym} -400 120 0 0 {name=p4 lab=vdd}
C {devices/iopin.sym} -400 160 0 0 {name=p5 lab=vss}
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
C {devices/pmos4.sym} 600 0 0 0 {name=Ma1p model=pmos_lvt w=1 l=20n extra="nfin=2 asej=1.84e-15 adej=1.84e-15 psej=1.36e-07 pdej=1.36e-07" m=1}
C {devices/lab_pin.sym} 620 -30 0 0 {name=l9 lab=vdd}
C {devices/lab_pin.sym} 580 0 0 0 {name=l10 lab=data}
C {devices/lab_pin.sym} 620 30 0 0 {name=l11 lab=pu_n}
C {devices/lab_pin.sym} 620 0 0 0 {name=l12 lab=vdd}
C {devices/pmos4.sym} 900 0 0 0 {name=Ma2p model=pmos_lvt w=1 l=20n extra="nfin=2 asej=1.84e-15 adej=1.84e-15 psej=1.36e-07 pdej=1.36e-07" m=1}
C {devices/lab_pin.sym} 920 -30 0 0 {name=l13 lab=vdd}
C {devices/lab_pin.sym} 880 0 0 0 {name=l14 lab=en}
C {devices/lab_pin.sym} 920 30 0 0 {name=l15 lab=pu_n}
C {devices/lab_pin.sym} 920 0 0 0 {name=l16 lab=vdd}
C {devices/nmos4.sym} 1200 0 0 0 {name=Ma1n model=nmos_lvt w=1 l=20n extra="nfin=2 asej=1.84e-15 adej=1.84e-15 psej=1.36e-07 pdej=1.36e-07" m=1}
C {devices/lab_pin.sym} 1220 -30 0 0 {name=l17 lab=pu_n}
C {devices/lab_pin.sym} 1180 0 0 0 {name=l18 lab=data}
C {devices/lab_pin.sym} 1220 30 0 0 {name=l19 lab=z}
C {devices/lab_pin.sym} 1220 0 0 0 {name=l20 lab=vss}
T {turn-on goes through a stack of two and turn-off through one, so the output breaks before it makes} 1140 45 0 0 0.2 0.2 {}
C {devices/nmos4.sym} 1500 0 0 0 {name=Ma2n model=nmos_lvt w=1 l=20n extra="nfin=2 asej=1.84e-15 adej=1.84e-15 psej=1.36e-07 pdej=1.36e-07" m=1}
C {devices/lab_pin.sym} 1520 -30 0 0 {name=l21 lab=z}
C {devices/lab_pin.sym} 1480 0 0 0 {name=l22 lab=en}
C {devices/lab_pin.sym} 1520 30 0 0 {name=l23 lab=vss}
C {devices/lab_pin.sym} 1520 0 0 0 {name=l24 lab=vss}
C {devices/pmos4.sym} 1800 0 0 0 {name=Mr1p model=pmos_lvt w=1 l=20n extra="nfin=2 asej=1.84e-15 adej=1.84e-15 psej=1.36e-07 pdej=1.36e-07" m=1}
C {devices/lab_pin.sym} 1820 -30 0 0 {name=l25 lab=w}
C {devices/lab_pin.sym} 1780 0 0 0 {name=l26 lab=data}
C {devices/lab_pin.sym} 1820 30 0 0 {name=l27 lab=pd}
C {devices/lab_pin.sym} 1820 0 0 0 {name=l28 lab=vdd}
T {turn-on through a stack of two, as the NAND} 1740 45 0 0 0.2 0.2 {}
C {devices/pmos4.sym} 2100 0 0 0 {name=Mr2p model=pmos_lvt w=1 l=20n extra="nfin=2 asej=1.84e-15 adej=1.84e-15 psej=1.36e-07 pdej=1.36e-07" m=1}
C {devices/lab_pin.sym} 2120 -30 0 0 {name=l29 lab=vdd}
C {devices/lab_pin.sym} 2080 0 0 0 {name=l30 lab=en_n}
C {devices/lab_pin.sym} 2120 30 0 0 {name=l31 lab=w}
C {devices/lab_pin.sym} 2120 0 0 0 {name=l32 lab=vdd}
C {devices/nmos4.sym} 0 260 0 0 {name=Mr1n model=nmos_lvt w=1 l=20n extra="nfin=2 asej=1.84e-15 adej=1.84e-15 psej=1.36e-07 pdej=1.36e-07" m=1}
C {devices/lab_pin.sym} 20 230 0 0 {name=l33 lab=pd}
C {devices/lab_pin.sym} -20 260 0 0 {name=l34 lab=data}
C {devices/lab_pin.sym} 20 290 0 0 {name=l35 lab=vss}
C {devices/lab_pin.sym} 20 260 0 0 {name=l36 lab=vss}
C {devices/nmos4.sym} 300 260 0 0 {name=Mr2n model=nmos_lvt w=1 l=20n extra="nfin=2 asej=1.84e-15 adej=1.84e-15 psej=1.36e-07 pdej=1.36e-07" m=1}
C {devices/lab_pin.sym} 320 230 0 0 {name=l37 lab=pd}
C {devices/lab_pin.sym} 280 260 0 0 {name=l38 lab=en_n}
C {devices/lab_pin.sym} 320 290 0 0 {name=l39 lab=vss}
C {devices/lab_pin.sym} 320 260 0 0 {name=l40 lab=vss}
C {devices/res.sym} 600 260 0 0 {name=Rgu value="\{52000*rscale\}" m=1}
C {devices/lab_pin.sym} 600 230 0 0 {name=l41 lab=pu_n}
C {devices/lab_pin.sym} 600 290 0 0 {name=l42 lab=gu}
T {52k rather than four times the driver's 16k, because the fixed wire load weighs more on a quarter-scale gate} 540 305 0 0 0.2 0.2 {}
C {devices/res.sym} 900 260 0 0 {name=Rgd value="\{52000*rscale\}" m=1}
C {devices/lab_pin.sym} 900 230 0 0 {name=l43 lab=pd}
C {devices/lab_pin.sym} 900 290 0 0 {name=l44 lab=gd}
C {devices/pmos4.sym} 1200 260 0 0 {name=Mup model=pmos_lvt w=1 l=20n extra="nfin=12 asej=1.104e-14 adej=1.104e-14 psej=8.16e-07 pdej=8.16e-07" m=1}
C {devices/lab_pin.sym} 1220 230 0 0 {name=l45 lab=vdd}
C {devices/lab_pin.sym} 1180 260 0 0 {name=l46 lab=gu}
C {devices/lab_pin.sym} 1220 290 0 0 {name=l47 lab=o}
C {devices/lab_pin.sym} 1220 260 0 0 {name=l48 lab=vdd}
T {quarter scale} 1140 305 0 0 0.2 0.2 {}
C {devices/nmos4.sym} 1500 260 0 0 {name=Mdn model=nmos_lvt w=1 l=20n extra="nfin=12 asej=1.104e-14 adej=1.104e-14 psej=8.16e-07 pdej=8.16e-07" m=1}
C {devices/lab_pin.sym} 1520 230 0 0 {name=l49 lab=o}
C {devices/lab_pin.sym} 1480 260 0 0 {name=l50 lab=gd}
C {devices/lab_pin.sym} 1520 290 0 0 {name=l51 lab=vss}
C {devices/lab_pin.sym} 1520 260 0 0 {name=l52 lab=vss}
T {quarter scale} 1440 305 0 0 0.2 0.2 {}
C {devices/res.sym} 1800 260 0 0 {name=Rs value="\{2240*rscale\}" m=1}
C {devices/lab_pin.sym} 1800 230 0 0 {name=l53 lab=o}
C {devices/lab_pin.sym} 1800 290 0 0 {name=l54 lab=rep}
T {four times the driver's} 1740 305 0 0 0.2 0.2 {}
C {devices/capa.sym} 2100 260 0 0 {name=Cw_en_n value="\{0.15f*wscale\}" m=1}
C {devices/lab_pin.sym} 2100 230 0 0 {name=l55 lab=en_n}
C {devices/lab_pin.sym} 2100 290 0 0 {name=l56 lab=vss}
C {devices/capa.sym} 0 520 0 0 {name=Cw_gd value="\{0.15f*wscale\}" m=1}
C {devices/lab_pin.sym} 0 490 0 0 {name=l57 lab=gd}
C {devices/lab_pin.sym} 0 550 0 0 {name=l58 lab=vss}
C {devices/capa.sym} 300 520 0 0 {name=Cw_gu value="\{0.15f*wscale\}" m=1}
C {devices/lab_pin.sym} 300 490 0 0 {name=l59 lab=gu}
C {devices/lab_pin.sym} 300 550 0 0 {name=l60 lab=vss}
C {devices/capa.sym} 600 520 0 0 {name=Cw_o value="\{0.15f*wscale\}" m=1}
C {devices/lab_pin.sym} 600 490 0 0 {name=l61 lab=o}
C {devices/lab_pin.sym} 600 550 0 0 {name=l62 lab=vss}
C {devices/capa.sym} 900 520 0 0 {name=Cw_pd value="\{0.15f*wscale\}" m=1}
C {devices/lab_pin.sym} 900 490 0 0 {name=l63 lab=pd}
C {devices/lab_pin.sym} 900 550 0 0 {name=l64 lab=vss}
C {devices/capa.sym} 1200 520 0 0 {name=Cw_pu_n value="\{0.15f*wscale\}" m=1}
C {devices/lab_pin.sym} 1200 490 0 0 {name=l65 lab=pu_n}
C {devices/lab_pin.sym} 1200 550 0 0 {name=l66 lab=vss}
C {devices/capa.sym} 1500 520 0 0 {name=Cw_w value="\{0.15f*wscale\}" m=1}
C {devices/lab_pin.sym} 1500 490 0 0 {name=l67 lab=w}
C {devices/lab_pin.sym} 1500 550 0 0 {name=l68 lab=vss}
C {devices/capa.sym} 1800 520 0 0 {name=Cw_z value="\{0.15f*wscale\}" m=1}
C {devices/lab_pin.sym} 1800 490 0 0 {name=l69 lab=z}
C {devices/lab_pin.sym} 1800 550 0 0 {name=l70 lab=vss}
