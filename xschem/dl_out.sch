v {xschem version=3.4.6 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {devices/ipin.sym} -200 0 0 0 {name=p1 lab=in}
C {devices/opin.sym} -200 40 0 0 {name=p2 lab=clk_rx}
C {devices/opin.sym} -200 80 0 0 {name=p3 lab=clk_rxb}
C {devices/iopin.sym} -200 120 0 0 {name=p4 lab=vdd}
C {devices/iopin.sym} -200 160 0 0 {name=p5 lab=vss}
C {devices/pmos4.sym} 0 0 0 0 {name=MP0 model=pmos_lvt w=1 l=20n extra="nfin=2 asej=1.84e-15 adej=1.84e-15 psej=1.36e-07 pdej=1.36e-07" m=1}
C {devices/lab_pin.sym} 20 -30 0 0 {name=l1 lab=vdd}
C {devices/lab_pin.sym} -20 0 0 0 {name=l2 lab=in}
C {devices/lab_pin.sym} 20 30 0 0 {name=l3 lab=y0}
C {devices/lab_pin.sym} 20 0 0 0 {name=l4 lab=vdd}
C {devices/nmos4.sym} 260 0 0 0 {name=MN0 model=nmos_lvt w=1 l=20n extra="nfin=2 asej=1.84e-15 adej=1.84e-15 psej=1.36e-07 pdej=1.36e-07" m=1}
C {devices/lab_pin.sym} 280 -30 0 0 {name=l5 lab=y0}
C {devices/lab_pin.sym} 240 0 0 0 {name=l6 lab=in}
C {devices/lab_pin.sym} 280 30 0 0 {name=l7 lab=vss}
C {devices/lab_pin.sym} 280 0 0 0 {name=l8 lab=vss}
C {devices/pmos4.sym} 520 0 0 0 {name=MP1 model=pmos_lvt w=1 l=20n extra="nfin=2 asej=1.84e-15 adej=1.84e-15 psej=1.36e-07 pdej=1.36e-07" m=1}
C {devices/lab_pin.sym} 540 -30 0 0 {name=l9 lab=vdd}
C {devices/lab_pin.sym} 500 0 0 0 {name=l10 lab=y0}
C {devices/lab_pin.sym} 540 30 0 0 {name=l11 lab=x}
C {devices/lab_pin.sym} 540 0 0 0 {name=l12 lab=vdd}
C {devices/nmos4.sym} 780 0 0 0 {name=MN1 model=nmos_lvt w=1 l=20n extra="nfin=2 asej=1.84e-15 adej=1.84e-15 psej=1.36e-07 pdej=1.36e-07" m=1}
C {devices/lab_pin.sym} 800 -30 0 0 {name=l13 lab=x}
C {devices/lab_pin.sym} 760 0 0 0 {name=l14 lab=y0}
C {devices/lab_pin.sym} 800 30 0 0 {name=l15 lab=vss}
C {devices/lab_pin.sym} 800 0 0 0 {name=l16 lab=vss}
C {devices/pmos4.sym} 1040 0 0 0 {name=MPB model=pmos_lvt w=1 l=20n extra="nfin=3 asej=2.76e-15 adej=2.76e-15 psej=2.04e-07 pdej=2.04e-07" m=1}
C {devices/lab_pin.sym} 1060 -30 0 0 {name=l17 lab=vdd}
C {devices/lab_pin.sym} 1020 0 0 0 {name=l18 lab=x}
C {devices/lab_pin.sym} 1060 30 0 0 {name=l19 lab=xb}
C {devices/lab_pin.sym} 1060 0 0 0 {name=l20 lab=vdd}
C {devices/nmos4.sym} 1300 0 0 0 {name=MNB model=nmos_lvt w=1 l=20n extra="nfin=3 asej=2.76e-15 adej=2.76e-15 psej=2.04e-07 pdej=2.04e-07" m=1}
C {devices/lab_pin.sym} 1320 -30 0 0 {name=l21 lab=xb}
C {devices/lab_pin.sym} 1280 0 0 0 {name=l22 lab=x}
C {devices/lab_pin.sym} 1320 30 0 0 {name=l23 lab=vss}
C {devices/lab_pin.sym} 1320 0 0 0 {name=l24 lab=vss}
C {devices/nmos4.sym} 1560 0 0 0 {name=MNT model=nmos_lvt w=1 l=20n extra="nfin=3 asej=2.76e-15 adej=2.76e-15 psej=2.04e-07 pdej=2.04e-07" m=1}
C {devices/lab_pin.sym} 1580 -30 0 0 {name=l25 lab=x}
C {devices/lab_pin.sym} 1540 0 0 0 {name=l26 lab=vdd}
C {devices/lab_pin.sym} 1580 30 0 0 {name=l27 lab=xt}
C {devices/lab_pin.sym} 1580 0 0 0 {name=l28 lab=vss}
T {pass gate matches the inverter delay of xb} 1600 40 0 0 0.2 0.2 {}
C {devices/pmos4.sym} 1820 0 0 0 {name=MPT model=pmos_lvt w=1 l=20n extra="nfin=3 asej=2.76e-15 adej=2.76e-15 psej=2.04e-07 pdej=2.04e-07" m=1}
C {devices/lab_pin.sym} 1840 -30 0 0 {name=l29 lab=xt}
C {devices/lab_pin.sym} 1800 0 0 0 {name=l30 lab=vss}
C {devices/lab_pin.sym} 1840 30 0 0 {name=l31 lab=x}
C {devices/lab_pin.sym} 1840 0 0 0 {name=l32 lab=vdd}
C {devices/pmos4.sym} 0 200 0 0 {name=MPK1 model=pmos_lvt w=1 l=20n extra="nfin=1 asej=9.2e-16 adej=9.2e-16 psej=6.8e-08 pdej=6.8e-08" m=1}
C {devices/lab_pin.sym} 20 170 0 0 {name=l33 lab=vdd}
C {devices/lab_pin.sym} -20 200 0 0 {name=l34 lab=xb}
C {devices/lab_pin.sym} 20 230 0 0 {name=l35 lab=xt}
C {devices/lab_pin.sym} 20 200 0 0 {name=l36 lab=vdd}
T {cross-coupled pair aligns the crossings} 40 240 0 0 0.2 0.2 {}
C {devices/nmos4.sym} 260 200 0 0 {name=MNK1 model=nmos_lvt w=1 l=20n extra="nfin=1 asej=9.2e-16 adej=9.2e-16 psej=6.8e-08 pdej=6.8e-08" m=1}
C {devices/lab_pin.sym} 280 170 0 0 {name=l37 lab=xt}
C {devices/lab_pin.sym} 240 200 0 0 {name=l38 lab=xb}
C {devices/lab_pin.sym} 280 230 0 0 {name=l39 lab=vss}
C {devices/lab_pin.sym} 280 200 0 0 {name=l40 lab=vss}
C {devices/pmos4.sym} 520 200 0 0 {name=MPK2 model=pmos_lvt w=1 l=20n extra="nfin=1 asej=9.2e-16 adej=9.2e-16 psej=6.8e-08 pdej=6.8e-08" m=1}
C {devices/lab_pin.sym} 540 170 0 0 {name=l41 lab=vdd}
C {devices/lab_pin.sym} 500 200 0 0 {name=l42 lab=xt}
C {devices/lab_pin.sym} 540 230 0 0 {name=l43 lab=xb}
C {devices/lab_pin.sym} 540 200 0 0 {name=l44 lab=vdd}
C {devices/nmos4.sym} 780 200 0 0 {name=MNK2 model=nmos_lvt w=1 l=20n extra="nfin=1 asej=9.2e-16 adej=9.2e-16 psej=6.8e-08 pdej=6.8e-08" m=1}
C {devices/lab_pin.sym} 800 170 0 0 {name=l45 lab=xb}
C {devices/lab_pin.sym} 760 200 0 0 {name=l46 lab=xt}
C {devices/lab_pin.sym} 800 230 0 0 {name=l47 lab=vss}
C {devices/lab_pin.sym} 800 200 0 0 {name=l48 lab=vss}
C {devices/pmos4.sym} 1040 200 0 0 {name=MPR model=pmos_lvt w=1 l=20n extra="nfin=6 asej=5.52e-15 adej=5.52e-15 psej=4.08e-07 pdej=4.08e-07" m=1}
C {devices/lab_pin.sym} 1060 170 0 0 {name=l49 lab=vdd}
C {devices/lab_pin.sym} 1020 200 0 0 {name=l50 lab=xb}
C {devices/lab_pin.sym} 1060 230 0 0 {name=l51 lab=clk_rx}
C {devices/lab_pin.sym} 1060 200 0 0 {name=l52 lab=vdd}
T {two samplers and the demux} 1080 240 0 0 0.2 0.2 {}
C {devices/nmos4.sym} 1300 200 0 0 {name=MNR model=nmos_lvt w=1 l=20n extra="nfin=6 asej=5.52e-15 adej=5.52e-15 psej=4.08e-07 pdej=4.08e-07" m=1}
C {devices/lab_pin.sym} 1320 170 0 0 {name=l53 lab=clk_rx}
C {devices/lab_pin.sym} 1280 200 0 0 {name=l54 lab=xb}
C {devices/lab_pin.sym} 1320 230 0 0 {name=l55 lab=vss}
C {devices/lab_pin.sym} 1320 200 0 0 {name=l56 lab=vss}
C {devices/pmos4.sym} 1560 200 0 0 {name=MPRB model=pmos_lvt w=1 l=20n extra="nfin=6 asej=5.52e-15 adej=5.52e-15 psej=4.08e-07 pdej=4.08e-07" m=1}
C {devices/lab_pin.sym} 1580 170 0 0 {name=l57 lab=vdd}
C {devices/lab_pin.sym} 1540 200 0 0 {name=l58 lab=xt}
C {devices/lab_pin.sym} 1580 230 0 0 {name=l59 lab=clk_rxb}
C {devices/lab_pin.sym} 1580 200 0 0 {name=l60 lab=vdd}
C {devices/nmos4.sym} 1820 200 0 0 {name=MNRB model=nmos_lvt w=1 l=20n extra="nfin=6 asej=5.52e-15 adej=5.52e-15 psej=4.08e-07 pdej=4.08e-07" m=1}
C {devices/lab_pin.sym} 1840 170 0 0 {name=l61 lab=clk_rxb}
C {devices/lab_pin.sym} 1800 200 0 0 {name=l62 lab=xt}
C {devices/lab_pin.sym} 1840 230 0 0 {name=l63 lab=vss}
C {devices/lab_pin.sym} 1840 200 0 0 {name=l64 lab=vss}
C {devices/capa.sym} 0 400 0 0 {name=CW_y0 value="\{0.15f*wscale\}" m=1}
C {devices/lab_pin.sym} 0 370 0 0 {name=l65 lab=y0}
C {devices/lab_pin.sym} 0 430 0 0 {name=l66 lab=vss}
C {devices/capa.sym} 260 400 0 0 {name=CW_x value="\{0.15f*wscale\}" m=1}
C {devices/lab_pin.sym} 260 370 0 0 {name=l67 lab=x}
C {devices/lab_pin.sym} 260 430 0 0 {name=l68 lab=vss}
C {devices/capa.sym} 520 400 0 0 {name=CW_xb value="\{0.15f*wscale\}" m=1}
C {devices/lab_pin.sym} 520 370 0 0 {name=l69 lab=xb}
C {devices/lab_pin.sym} 520 430 0 0 {name=l70 lab=vss}
C {devices/capa.sym} 780 400 0 0 {name=CW_xt value="\{0.15f*wscale\}" m=1}
C {devices/lab_pin.sym} 780 370 0 0 {name=l71 lab=xt}
C {devices/lab_pin.sym} 780 430 0 0 {name=l72 lab=vss}
