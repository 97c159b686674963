v {xschem version=3.4.6 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {devices/ipin.sym} -300 0 0 0 {name=p1 lab=even}
C {devices/ipin.sym} -300 40 0 0 {name=p2 lab=odd}
C {devices/ipin.sym} -300 80 0 0 {name=p3 lab=clk}
C {devices/ipin.sym} -300 120 0 0 {name=p4 lab=clk_n}
C {devices/opin.sym} -300 160 0 0 {name=p5 lab=ser_out}
C {devices/iopin.sym} -300 200 0 0 {name=p6 lab=vdd}
C {devices/iopin.sym} -300 240 0 0 {name=p7 lab=vss}
C {devices/pmos4.sym} 100 0 0 0 {name=Mgepa model=pmos_lvt w=1 l=20n extra="nfin=3 asej=2.76e-15 adej=2.76e-15 psej=2.04e-07 pdej=2.04e-07" m=1}
C {devices/lab_pin.sym} 120 -30 0 0 {name=l1 lab=vdd}
C {devices/lab_pin.sym} 80 0 0 0 {name=l2 lab=even}
C {devices/lab_pin.sym} 120 30 0 0 {name=l3 lab=even_n}
C {devices/lab_pin.sym} 120 0 0 0 {name=l4 lab=vdd}
T {three fins keep the two NAND levels near 20 ps} 140 40 0 0 0.2 0.2 {}
C {devices/pmos4.sym} 360 0 0 0 {name=Mgepb model=pmos_lvt w=1 l=20n extra="nfin=3 asej=2.76e-15 adej=2.76e-15 psej=2.04e-07 pdej=2.04e-07" m=1}
C {devices/lab_pin.sym} 380 -30 0 0 {name=l5 lab=vdd}
C {devices/lab_pin.sym} 340 0 0 0 {name=l6 lab=clk_n}
C {devices/lab_pin.sym} 380 30 0 0 {name=l7 lab=even_n}
C {devices/lab_pin.sym} 380 0 0 0 {name=l8 lab=vdd}
C {devices/nmos4.sym} 620 0 0 0 {name=Mgena model=nmos_lvt w=1 l=20n extra="nfin=3 asej=2.76e-15 adej=2.76e-15 psej=2.04e-07 pdej=2.04e-07" m=1}
C {devices/lab_pin.sym} 640 -30 0 0 {name=l9 lab=even_n}
C {devices/lab_pin.sym} 600 0 0 0 {name=l10 lab=even}
C {devices/lab_pin.sym} 640 30 0 0 {name=l11 lab=ge_x}
C {devices/lab_pin.sym} 640 0 0 0 {name=l12 lab=vss}
C {devices/nmos4.sym} 880 0 0 0 {name=Mgenb model=nmos_lvt w=1 l=20n extra="nfin=3 asej=2.76e-15 adej=2.76e-15 psej=2.04e-07 pdej=2.04e-07" m=1}
C {devices/lab_pin.sym} 900 -30 0 0 {name=l13 lab=ge_x}
C {devices/lab_pin.sym} 860 0 0 0 {name=l14 lab=clk_n}
C {devices/lab_pin.sym} 900 30 0 0 {name=l15 lab=vss}
C {devices/lab_pin.sym} 900 0 0 0 {name=l16 lab=vss}
C {devices/pmos4.sym} 1140 0 0 0 {name=Mgopa model=pmos_lvt w=1 l=20n extra="nfin=3 asej=2.76e-15 adej=2.76e-15 psej=2.04e-07 pdej=2.04e-07" m=1}
C {devices/lab_pin.sym} 1160 -30 0 0 {name=l17 lab=vdd}
C {devices/lab_pin.sym} 1120 0 0 0 {name=l18 lab=odd}
C {devices/lab_pin.sym} 1160 30 0 0 {name=l19 lab=odd_n}
C {devices/lab_pin.sym} 1160 0 0 0 {name=l20 lab=vdd}
C {devices/pmos4.sym} 1400 0 0 0 {name=Mgopb model=pmos_lvt w=1 l=20n extra="nfin=3 asej=2.76e-15 adej=2.76e-15 psej=2.04e-07 pdej=2.04e-07" m=1}
C {devices/lab_pin.sym} 1420 -30 0 0 {name=l21 lab=vdd}
C {devices/lab_pin.sym} 1380 0 0 0 {name=l22 lab=clk}
C {devices/lab_pin.sym} 1420 30 0 0 {name=l23 lab=odd_n}
C {devices/lab_pin.sym} 1420 0 0 0 {name=l24 lab=vdd}
C {devices/nmos4.sym} 100 200 0 0 {name=Mgona model=nmos_lvt w=1 l=20n extra="nfin=3 asej=2.76e-15 adej=2.76e-15 psej=2.04e-07 pdej=2.04e-07" m=1}
C {devices/lab_pin.sym} 120 170 0 0 {name=l25 lab=odd_n}
C {devices/lab_pin.sym} 80 200 0 0 {name=l26 lab=odd}
C {devices/lab_pin.sym} 120 230 0 0 {name=l27 lab=go_x}
C {devices/lab_pin.sym} 120 200 0 0 {name=l28 lab=vss}
C {devices/nmos4.sym} 360 200 0 0 {name=Mgonb model=nmos_lvt w=1 l=20n extra="nfin=3 asej=2.76e-15 adej=2.76e-15 psej=2.04e-07 pdej=2.04e-07" m=1}
C {devices/lab_pin.sym} 380 170 0 0 {name=l29 lab=go_x}
C {devices/lab_pin.sym} 340 200 0 0 {name=l30 lab=clk}
C {devices/lab_pin.sym} 380 230 0 0 {name=l31 lab=vss}
C {devices/lab_pin.sym} 380 200 0 0 {name=l32 lab=vss}
C {devices/pmos4.sym} 620 200 0 0 {name=Mgypa model=pmos_lvt w=1 l=20n extra="nfin=4 asej=3.68e-15 adej=3.68e-15 psej=2.72e-07 pdej=2.72e-07" m=1}
C {devices/lab_pin.sym} 640 170 0 0 {name=l33 lab=vdd}
C {devices/lab_pin.sym} 600 200 0 0 {name=l34 lab=even_n}
C {devices/lab_pin.sym} 640 230 0 0 {name=l35 lab=ser_out}
C {devices/lab_pin.sym} 640 200 0 0 {name=l36 lab=vdd}
T {four fins drive the pre-driver and replica inputs} 660 240 0 0 0.2 0.2 {}
C {devices/pmos4.sym} 880 200 0 0 {name=Mgypb model=pmos_lvt w=1 l=20n extra="nfin=4 asej=3.68e-15 adej=3.68e-15 psej=2.72e-07 pdej=2.72e-07" m=1}
C {devices/lab_pin.sym} 900 170 0 0 {name=l37 lab=vdd}
C {devices/lab_pin.sym} 860 200 0 0 {name=l38 lab=odd_n}
C {devices/lab_pin.sym} 900 230 0 0 {name=l39 lab=ser_out}
C {devices/lab_pin.sym} 900 200 0 0 {name=l40 lab=vdd}
C {devices/nmos4.sym} 1140 200 0 0 {name=Mgyna model=nmos_lvt w=1 l=20n extra="nfin=4 asej=3.68e-15 adej=3.68e-15 psej=2.72e-07 pdej=2.72e-07" m=1}
C {devices/lab_pin.sym} 1160 170 0 0 {name=l41 lab=ser_out}
C {devices/lab_pin.sym} 1120 200 0 0 {name=l42 lab=even_n}
C {devices/lab_pin.sym} 1160 230 0 0 {name=l43 lab=gy_x}
C {devices/lab_pin.sym} 1160 200 0 0 {name=l44 lab=vss}
C {devices/nmos4.sym} 1400 200 0 0 {name=Mgynb model=nmos_lvt w=1 l=20n extra="nfin=4 asej=3.68e-15 adej=3.68e-15 psej=2.72e-07 pdej=2.72e-07" m=1}
C {devices/lab_pin.sym} 1420 170 0 0 {name=l45 lab=gy_x}
C {devices/lab_pin.sym} 1380 200 0 0 {name=l46 lab=odd_n}
C {devices/lab_pin.sym} 1420 230 0 0 {name=l47 lab=vss}
C {devices/lab_pin.sym} 1420 200 0 0 {name=l48 lab=vss}
C {devices/capa.sym} 100 500 0 0 {name=C1 value="\{0.15f*wscale\}" m=1}
C {devices/lab_pin.sym} 100 470 0 0 {name=l49 lab=ge_x}
C {devices/lab_pin.sym} 100 530 0 0 {name=l50 lab=vss}
C {devices/capa.sym} 220 500 0 0 {name=C2 value="\{0.15f*wscale\}" m=1}
C {devices/lab_pin.sym} 220 470 0 0 {name=l51 lab=go_x}
C {devices/lab_pin.sym} 220 530 0 0 {name=l52 lab=vss}
C {devices/capa.sym} 340 500 0 0 {name=C3 value="\{0.15f*wscale\}" m=1}
C {devices/lab_pin.sym} 340 470 0 0 {name=l53 lab=gy_x}
C {devices/lab_pin.sym} 340 530 0 0 {name=l54 lab=vss}
C {devices/capa.sym} 460 500 0 0 {name=C4 value="\{0.15f*wscale\}" m=1}
C {devices/lab_pin.sym} 460 470 0 0 {name=l55 lab=even_n}
C {devices/lab_pin.sym} 460 530 0 0 {name=l56 lab=vss}
C {devices/capa.sym} 580 500 0 0 {name=C5 value="\{0.15f*wscale\}" m=1}
C {devices/lab_pin.sym} 580 470 0 0 {name=l57 lab=odd_n}
C {devices/lab_pin.sym} 580 530 0 0 {name=l58 lab=vss}
