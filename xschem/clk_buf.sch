v {xschem version=3.4.6 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {devices/ipin.sym} -300 0 0 0 {name=p1 lab=in}
C {devices/opin.sym} -300 40 0 0 {name=p2 lab=out}
C {devices/opin.sym} -300 80 0 0 {name=p3 lab=outb}
C {devices/iopin.sym} -300 120 0 0 {name=p4 lab=vdd}
C {devices/iopin.sym} -300 160 0 0 {name=p5 lab=vss}
C {devices/pmos4.sym} 100 0 0 0 {name=Miap model=pmos_lvt w=1 l=20n extra="nfin=4 asej=3.68e-15 adej=3.68e-15 psej=2.72e-07 pdej=2.72e-07" m=1}
C {devices/lab_pin.sym} 120 -30 0 0 {name=l1 lab=vdd}
C {devices/lab_pin.sym} 80 0 0 0 {name=l2 lab=in}
C {devices/lab_pin.sym} 120 30 0 0 {name=l3 lab=mid_n}
C {devices/lab_pin.sym} 120 0 0 0 {name=l4 lab=vdd}
T {matches the delay of the pass gate beside it} 140 40 0 0 0.2 0.2 {}
C {devices/nmos4.sym} 360 0 0 0 {name=Mian model=nmos_lvt w=1 l=20n extra="nfin=4 asej=3.68e-15 adej=3.68e-15 psej=2.72e-07 pdej=2.72e-07" m=1}
C {devices/lab_pin.sym} 380 -30 0 0 {name=l5 lab=mid_n}
C {devices/lab_pin.sym} 340 0 0 0 {name=l6 lab=in}
C {devices/lab_pin.sym} 380 30 0 0 {name=l7 lab=vss}
C {devices/lab_pin.sym} 380 0 0 0 {name=l8 lab=vss}
C {devices/nmos4.sym} 620 0 0 0 {name=Mtn model=nmos_lvt w=1 l=20n extra="nfin=4 asej=3.68e-15 adej=3.68e-15 psej=2.72e-07 pdej=2.72e-07" m=1}
C {devices/lab_pin.sym} 640 -30 0 0 {name=l9 lab=mid}
C {devices/lab_pin.sym} 600 0 0 0 {name=l10 lab=vdd}
C {devices/lab_pin.sym} 640 30 0 0 {name=l11 lab=in}
C {devices/lab_pin.sym} 640 0 0 0 {name=l12 lab=vss}
T {always-on pass gate stands in for an inverter delay} 660 40 0 0 0.2 0.2 {}
C {devices/pmos4.sym} 880 0 0 0 {name=Mtp model=pmos_lvt w=1 l=20n extra="nfin=4 asej=3.68e-15 adej=3.68e-15 psej=2.72e-07 pdej=2.72e-07" m=1}
C {devices/lab_pin.sym} 900 -30 0 0 {name=l13 lab=in}
C {devices/lab_pin.sym} 860 0 0 0 {name=l14 lab=vss}
C {devices/lab_pin.sym} 900 30 0 0 {name=l15 lab=mid}
C {devices/lab_pin.sym} 900 0 0 0 {name=l16 lab=vdd}
C {devices/pmos4.sym} 1140 0 0 0 {name=Mkap model=pmos_lvt w=1 l=20n extra="nfin=1 asej=9.2e-16 adej=9.2e-16 psej=6.8e-08 pdej=6.8e-08" m=1}
C {devices/lab_pin.sym} 1160 -30 0 0 {name=l17 lab=vdd}
C {devices/lab_pin.sym} 1120 0 0 0 {name=l18 lab=mid_n}
C {devices/lab_pin.sym} 1160 30 0 0 {name=l19 lab=mid}
C {devices/lab_pin.sym} 1160 0 0 0 {name=l20 lab=vdd}
T {one-fin cross-couple pulls the two phases together} 1180 40 0 0 0.2 0.2 {}
C {devices/nmos4.sym} 1400 0 0 0 {name=Mkan model=nmos_lvt w=1 l=20n extra="nfin=1 asej=9.2e-16 adej=9.2e-16 psej=6.8e-08 pdej=6.8e-08" m=1}
C {devices/lab_pin.sym} 1420 -30 0 0 {name=l21 lab=mid}
C {devices/lab_pin.sym} 1380 0 0 0 {name=l22 lab=mid_n}
C {devices/lab_pin.sym} 1420 30 0 0 {name=l23 lab=vss}
C {devices/lab_pin.sym} 1420 0 0 0 {name=l24 lab=vss}
C {devices/pmos4.sym} 100 200 0 0 {name=Mkbp model=pmos_lvt w=1 l=20n extra="nfin=1 asej=9.2e-16 adej=9.2e-16 psej=6.8e-08 pdej=6.8e-08" m=1}
C {devices/lab_pin.sym} 120 170 0 0 {name=l25 lab=vdd}
C {devices/lab_pin.sym} 80 200 0 0 {name=l26 lab=mid}
C {devices/lab_pin.sym} 120 230 0 0 {name=l27 lab=mid_n}
C {devices/lab_pin.sym} 120 200 0 0 {name=l28 lab=vdd}
C {devices/nmos4.sym} 360 200 0 0 {name=Mkbn model=nmos_lvt w=1 l=20n extra="nfin=1 asej=9.2e-16 adej=9.2e-16 psej=6.8e-08 pdej=6.8e-08" m=1}
C {devices/lab_pin.sym} 380 170 0 0 {name=l29 lab=mid_n}
C {devices/lab_pin.sym} 340 200 0 0 {name=l30 lab=mid}
C {devices/lab_pin.sym} 380 230 0 0 {name=l31 lab=vss}
C {devices/lab_pin.sym} 380 200 0 0 {name=l32 lab=vss}
C {devices/pmos4.sym} 620 200 0 0 {name=Motp model=pmos_lvt w=1 l=20n extra="nfin=12 asej=1.1e-14 adej=1.1e-14 psej=8.16e-07 pdej=8.16e-07" m=1}
C {devices/lab_pin.sym} 640 170 0 0 {name=l33 lab=vdd}
C {devices/lab_pin.sym} 600 200 0 0 {name=l34 lab=mid_n}
C {devices/lab_pin.sym} 640 230 0 0 {name=l35 lab=out}
C {devices/lab_pin.sym} 640 200 0 0 {name=l36 lab=vdd}
T {twelve fins drive about 70 fins of clock gates} 660 240 0 0 0.2 0.2 {}
C {devices/nmos4.sym} 880 200 0 0 {name=Motn model=nmos_lvt w=1 l=20n extra="nfin=12 asej=1.1e-14 adej=1.1e-14 psej=8.16e-07 pdej=8.16e-07" m=1}
C {devices/lab_pin.sym} 900 170 0 0 {name=l37 lab=out}
C {devices/lab_pin.sym} 860 200 0 0 {name=l38 lab=mid_n}
C {devices/lab_pin.sym} 900 230 0 0 {name=l39 lab=vss}
C {devices/lab_pin.sym} 900 200 0 0 {name=l40 lab=vss}
C {devices/pmos4.sym} 1140 200 0 0 {name=Mocp model=pmos_lvt w=1 l=20n extra="nfin=12 asej=1.1e-14 adej=1.1e-14 psej=8.16e-07 pdej=8.16e-07" m=1}
C {devices/lab_pin.sym} 1160 170 0 0 {name=l41 lab=vdd}
C {devices/lab_pin.sym} 1120 200 0 0 {name=l42 lab=mid}
C {devices/lab_pin.sym} 1160 230 0 0 {name=l43 lab=outb}
C {devices/lab_pin.sym} 1160 200 0 0 {name=l44 lab=vdd}
C {devices/nmos4.sym} 1400 200 0 0 {name=Mocn model=nmos_lvt w=1 l=20n extra="nfin=12 asej=1.1e-14 adej=1.1e-14 psej=8.16e-07 pdej=8.16e-07" m=1}
C {devices/lab_pin.sym} 1420 170 0 0 {name=l45 lab=outb}
C {devices/lab_pin.sym} 1380 200 0 0 {name=l46 lab=mid}
C {devices/lab_pin.sym} 1420 230 0 0 {name=l47 lab=vss}
C {devices/lab_pin.sym} 1420 200 0 0 {name=l48 lab=vss}
C {devices/pmos4.sym} 100 400 0 0 {name=Mkcp model=pmos_lvt w=1 l=20n extra="nfin=2 asej=1.84e-15 adej=1.84e-15 psej=1.36e-07 pdej=1.36e-07" m=1}
C {devices/lab_pin.sym} 120 370 0 0 {name=l49 lab=vdd}
C {devices/lab_pin.sym} 80 400 0 0 {name=l50 lab=out}
C {devices/lab_pin.sym} 120 430 0 0 {name=l51 lab=outb}
C {devices/lab_pin.sym} 120 400 0 0 {name=l52 lab=vdd}
T {two-fin cross-couple aligns out and outb} 140 440 0 0 0.2 0.2 {}
C {devices/nmos4.sym} 360 400 0 0 {name=Mkcn model=nmos_lvt w=1 l=20n extra="nfin=2 asej=1.84e-15 adej=1.84e-15 psej=1.36e-07 pdej=1.36e-07" m=1}
C {devices/lab_pin.sym} 380 370 0 0 {name=l53 lab=outb}
C {devices/lab_pin.sym} 340 400 0 0 {name=l54 lab=out}
C {devices/lab_pin.sym} 380 430 0 0 {name=l55 lab=vss}
C {devices/lab_pin.sym} 380 400 0 0 {name=l56 lab=vss}
C {devices/pmos4.sym} 620 400 0 0 {name=Mkdp model=pmos_lvt w=1 l=20n extra="nfin=2 asej=1.84e-15 adej=1.84e-15 psej=1.36e-07 pdej=1.36e-07" m=1}
C {devices/lab_pin.sym} 640 370 0 0 {name=l57 lab=vdd}
C {devices/lab_pin.sym} 600 400 0 0 {name=l58 lab=outb}
C {devices/lab_pin.sym} 640 430 0 0 {name=l59 lab=out}
C {devices/lab_pin.sym} 640 400 0 0 {name=l60 lab=vdd}
C {devices/nmos4.sym} 880 400 0 0 {name=Mkdn model=nmos_lvt w=1 l=20n extra="nfin=2 asej=1.84e-15 adej=1.84e-15 psej=1.36e-07 pdej=1.36e-07" m=1}
C {devices/lab_pin.sym} 900 370 0 0 {name=l61 lab=out}
C {devices/lab_pin.sym} 860 400 0 0 {name=l62 lab=outb}
C {devices/lab_pin.sym} 900 430 0 0 {name=l63 lab=vss}
C {devices/lab_pin.sym} 900 400 0 0 {name=l64 lab=vss}
C {devices/capa.sym} 100 700 0 0 {name=C1 value="\{0.15f*wscale\}" m=1}
C {devices/lab_pin.sym} 100 670 0 0 {name=l65 lab=mid}
C {devices/lab_pin.sym} 100 730 0 0 {name=l66 lab=vss}
C {devices/capa.sym} 220 700 0 0 {name=C2 value="\{0.15f*wscale\}" m=1}
C {devices/lab_pin.sym} 220 670 0 0 {name=l67 lab=mid_n}
C {devices/lab_pin.sym} 220 730 0 0 {name=l68 lab=vss}
