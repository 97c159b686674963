v {xschem version=3.4.6 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {devices/ipin.sym} -300 -400 0 0 {name=p1 lab=inp}
C {devices/ipin.sym} -300 -340 0 0 {name=p2 lab=inn}
C {devices/ipin.sym} -300 -280 0 0 {name=p3 lab=clk}
C {devices/ipin.sym} -300 -220 0 0 {name=p4 lab=clkb}
C {devices/opin.sym} -300 -160 0 0 {name=p5 lab=outp}
C {devices/opin.sym} -300 -100 0 0 {name=p6 lab=outn}
C {devices/iopin.sym} -300 -40 0 0 {name=p7 lab=vdd}
C {devices/iopin.sym} -300 20 0 0 {name=p8 lab=vss}
C {devices/nmos4.sym} 0 0 0 0 {name=M1 model=nmos_slvt w=1 l=20n extra="nfin=8 asej=7.36e-15 adej=7.36e-15 psej=5.44e-7 pdej=5.44e-7" m=1}
C {devices/lab_pin.sym} 20 -30 0 0 {name=l1 lab=tail}
C {devices/lab_pin.sym} -20 0 0 0 {name=l2 lab=clk}
C {devices/lab_pin.sym} 20 30 0 0 {name=l3 lab=vss}
C {devices/lab_pin.sym} 20 0 0 0 {name=l4 lab=vss}
T {tail sets the 32 ps resolve time at ss} -40 50 0 0 0.2 0.2 {}
C {devices/nmos4.sym} 260 0 0 0 {name=M2 model=nmos_slvt w=1 l=20n extra="nfin=8 asej=7.36e-15 adej=7.36e-15 psej=5.44e-7 pdej=5.44e-7" m=1}
C {devices/lab_pin.sym} 280 -30 0 0 {name=l5 lab=xn}
C {devices/lab_pin.sym} 240 0 0 0 {name=l6 lab=inp}
C {devices/lab_pin.sym} 280 30 0 0 {name=l7 lab=tail}
C {devices/lab_pin.sym} 280 0 0 0 {name=l8 lab=vss}
T {N pair decides above mid-rail} 220 50 0 0 0.2 0.2 {}
C {devices/nmos4.sym} 520 0 0 0 {name=M3 model=nmos_slvt w=1 l=20n extra="nfin=8 asej=7.36e-15 adej=7.36e-15 psej=5.44e-7 pdej=5.44e-7" m=1}
C {devices/lab_pin.sym} 540 -30 0 0 {name=l9 lab=xp}
C {devices/lab_pin.sym} 500 0 0 0 {name=l10 lab=inn}
C {devices/lab_pin.sym} 540 30 0 0 {name=l11 lab=tail}
C {devices/lab_pin.sym} 540 0 0 0 {name=l12 lab=vss}
C {devices/nmos4.sym} 780 0 0 0 {name=M4 model=nmos_slvt w=1 l=20n extra="nfin=4 asej=3.68e-15 adej=3.68e-15 psej=2.72e-7 pdej=2.72e-7" m=1}
C {devices/lab_pin.sym} 800 -30 0 0 {name=l13 lab=latn}
C {devices/lab_pin.sym} 760 0 0 0 {name=l14 lab=latp}
C {devices/lab_pin.sym} 800 30 0 0 {name=l15 lab=xn}
C {devices/lab_pin.sym} 800 0 0 0 {name=l16 lab=vss}
C {devices/nmos4.sym} 1040 0 0 0 {name=M5 model=nmos_slvt w=1 l=20n extra="nfin=4 asej=3.68e-15 adej=3.68e-15 psej=2.72e-7 pdej=2.72e-7" m=1}
C {devices/lab_pin.sym} 1060 -30 0 0 {name=l17 lab=latp}
C {devices/lab_pin.sym} 1020 0 0 0 {name=l18 lab=latn}
C {devices/lab_pin.sym} 1060 30 0 0 {name=l19 lab=xp}
C {devices/lab_pin.sym} 1060 0 0 0 {name=l20 lab=vss}
C {devices/pmos4.sym} 1300 0 0 0 {name=M6 model=pmos_slvt w=1 l=20n extra="nfin=4 asej=3.68e-15 adej=3.68e-15 psej=2.72e-7 pdej=2.72e-7" m=1}
C {devices/lab_pin.sym} 1320 -30 0 0 {name=l21 lab=vdd}
C {devices/lab_pin.sym} 1280 0 0 0 {name=l22 lab=latp}
C {devices/lab_pin.sym} 1320 30 0 0 {name=l23 lab=latn}
C {devices/lab_pin.sym} 1320 0 0 0 {name=l24 lab=vdd}
C {devices/pmos4.sym} 0 220 0 0 {name=M7 model=pmos_slvt w=1 l=20n extra="nfin=4 asej=3.68e-15 adej=3.68e-15 psej=2.72e-7 pdej=2.72e-7" m=1}
C {devices/lab_pin.sym} 20 190 0 0 {name=l25 lab=vdd}
C {devices/lab_pin.sym} -20 220 0 0 {name=l26 lab=latn}
C {devices/lab_pin.sym} 20 250 0 0 {name=l27 lab=latp}
C {devices/lab_pin.sym} 20 220 0 0 {name=l28 lab=vdd}
C {devices/pmos4.sym} 260 220 0 0 {name=M8 model=pmos_slvt w=1 l=20n extra="nfin=2 asej=1.84e-15 adej=1.84e-15 psej=1.36e-7 pdej=1.36e-7" m=1}
C {devices/lab_pin.sym} 280 190 0 0 {name=l29 lab=vdd}
C {devices/lab_pin.sym} 240 220 0 0 {name=l30 lab=clk}
C {devices/lab_pin.sym} 280 250 0 0 {name=l31 lab=latn}
C {devices/lab_pin.sym} 280 220 0 0 {name=l32 lab=vdd}
T {two fins: one left 40 mV of memory at ss} 220 270 0 0 0.2 0.2 {}
C {devices/pmos4.sym} 520 220 0 0 {name=M9 model=pmos_slvt w=1 l=20n extra="nfin=2 asej=1.84e-15 adej=1.84e-15 psej=1.36e-7 pdej=1.36e-7" m=1}
C {devices/lab_pin.sym} 540 190 0 0 {name=l33 lab=vdd}
C {devices/lab_pin.sym} 500 220 0 0 {name=l34 lab=clk}
C {devices/lab_pin.sym} 540 250 0 0 {name=l35 lab=latp}
C {devices/lab_pin.sym} 540 220 0 0 {name=l36 lab=vdd}
C {devices/pmos4.sym} 780 220 0 0 {name=M10 model=pmos_slvt w=1 l=20n extra="nfin=2 asej=1.84e-15 adej=1.84e-15 psej=1.36e-7 pdej=1.36e-7" m=1}
C {devices/lab_pin.sym} 800 190 0 0 {name=l37 lab=vdd}
C {devices/lab_pin.sym} 760 220 0 0 {name=l38 lab=clk}
C {devices/lab_pin.sym} 800 250 0 0 {name=l39 lab=xn}
C {devices/lab_pin.sym} 800 220 0 0 {name=l40 lab=vdd}
C {devices/pmos4.sym} 1040 220 0 0 {name=M11 model=pmos_slvt w=1 l=20n extra="nfin=2 asej=1.84e-15 adej=1.84e-15 psej=1.36e-7 pdej=1.36e-7" m=1}
C {devices/lab_pin.sym} 1060 190 0 0 {name=l41 lab=vdd}
C {devices/lab_pin.sym} 1020 220 0 0 {name=l42 lab=clk}
C {devices/lab_pin.sym} 1060 250 0 0 {name=l43 lab=xp}
C {devices/lab_pin.sym} 1060 220 0 0 {name=l44 lab=vdd}
C {devices/pmos4.sym} 1300 220 0 0 {name=M12 model=pmos_slvt w=1 l=20n extra="nfin=8 asej=7.36e-15 adej=7.36e-15 psej=5.44e-7 pdej=5.44e-7" m=1}
C {devices/lab_pin.sym} 1320 190 0 0 {name=l45 lab=vdd}
C {devices/lab_pin.sym} 1280 220 0 0 {name=l46 lab=clkb}
C {devices/lab_pin.sym} 1320 250 0 0 {name=l47 lab=ptail}
C {devices/lab_pin.sym} 1320 220 0 0 {name=l48 lab=vdd}
T {P preamp carries the low common modes} 1260 270 0 0 0.2 0.2 {}
C {devices/pmos4.sym} 0 440 0 0 {name=M13 model=pmos_slvt w=1 l=20n extra="nfin=8 asej=7.36e-15 adej=7.36e-15 psej=5.44e-7 pdej=5.44e-7" m=1}
C {devices/lab_pin.sym} 20 410 0 0 {name=l49 lab=ptail}
C {devices/lab_pin.sym} -20 440 0 0 {name=l50 lab=inp}
C {devices/lab_pin.sym} 20 470 0 0 {name=l51 lab=da}
C {devices/lab_pin.sym} 20 440 0 0 {name=l52 lab=vdd}
C {devices/pmos4.sym} 260 440 0 0 {name=M14 model=pmos_slvt w=1 l=20n extra="nfin=8 asej=7.36e-15 adej=7.36e-15 psej=5.44e-7 pdej=5.44e-7" m=1}
C {devices/lab_pin.sym} 280 410 0 0 {name=l53 lab=ptail}
C {devices/lab_pin.sym} 240 440 0 0 {name=l54 lab=inn}
C {devices/lab_pin.sym} 280 470 0 0 {name=l55 lab=db}
C {devices/lab_pin.sym} 280 440 0 0 {name=l56 lab=vdd}
C {devices/nmos4.sym} 520 440 0 0 {name=M15 model=nmos_slvt w=1 l=20n extra="nfin=1 asej=0.92e-15 adej=0.92e-15 psej=0.68e-7 pdej=0.68e-7" m=1}
C {devices/lab_pin.sym} 540 410 0 0 {name=l57 lab=da}
C {devices/lab_pin.sym} 500 440 0 0 {name=l58 lab=clkb}
C {devices/lab_pin.sym} 540 470 0 0 {name=l59 lab=vss}
C {devices/lab_pin.sym} 540 440 0 0 {name=l60 lab=vss}
C {devices/nmos4.sym} 780 440 0 0 {name=M16 model=nmos_slvt w=1 l=20n extra="nfin=1 asej=0.92e-15 adej=0.92e-15 psej=0.68e-7 pdej=0.68e-7" m=1}
C {devices/lab_pin.sym} 800 410 0 0 {name=l61 lab=db}
C {devices/lab_pin.sym} 760 440 0 0 {name=l62 lab=clkb}
C {devices/lab_pin.sym} 800 470 0 0 {name=l63 lab=vss}
C {devices/lab_pin.sym} 800 440 0 0 {name=l64 lab=vss}
C {devices/nmos4.sym} 1040 440 0 0 {name=M17 model=nmos_slvt w=1 l=20n extra="nfin=4 asej=3.68e-15 adej=3.68e-15 psej=2.72e-7 pdej=2.72e-7" m=1}
C {devices/lab_pin.sym} 1060 410 0 0 {name=l65 lab=xn}
C {devices/lab_pin.sym} 1020 440 0 0 {name=l66 lab=db}
C {devices/lab_pin.sym} 1060 470 0 0 {name=l67 lab=vss}
C {devices/lab_pin.sym} 1060 440 0 0 {name=l68 lab=vss}
T {injector: P pair steers the X nodes} 1000 490 0 0 0.2 0.2 {}
C {devices/nmos4.sym} 1300 440 0 0 {name=M18 model=nmos_slvt w=1 l=20n extra="nfin=4 asej=3.68e-15 adej=3.68e-15 psej=2.72e-7 pdej=2.72e-7" m=1}
C {devices/lab_pin.sym} 1320 410 0 0 {name=l69 lab=xp}
C {devices/lab_pin.sym} 1280 440 0 0 {name=l70 lab=da}
C {devices/lab_pin.sym} 1320 470 0 0 {name=l71 lab=vss}
C {devices/lab_pin.sym} 1320 440 0 0 {name=l72 lab=vss}
C {devices/pmos4.sym} 0 660 0 0 {name=M19 model=pmos_slvt w=1 l=20n extra="nfin=4 asej=3.68e-15 adej=3.68e-15 psej=2.72e-7 pdej=2.72e-7" m=1}
C {devices/lab_pin.sym} 20 630 0 0 {name=l73 lab=vdd}
C {devices/lab_pin.sym} -20 660 0 0 {name=l74 lab=latn}
C {devices/lab_pin.sym} 20 690 0 0 {name=l75 lab=outp}
C {devices/lab_pin.sym} 20 660 0 0 {name=l76 lab=vdd}
T {skewed for the rising decision edge} -40 710 0 0 0.2 0.2 {}
C {devices/nmos4.sym} 260 660 0 0 {name=M20 model=nmos_slvt w=1 l=20n extra="nfin=2 asej=1.84e-15 adej=1.84e-15 psej=1.36e-7 pdej=1.36e-7" m=1}
C {devices/lab_pin.sym} 280 630 0 0 {name=l77 lab=outp}
C {devices/lab_pin.sym} 240 660 0 0 {name=l78 lab=latn}
C {devices/lab_pin.sym} 280 690 0 0 {name=l79 lab=vss}
C {devices/lab_pin.sym} 280 660 0 0 {name=l80 lab=vss}
C {devices/pmos4.sym} 520 660 0 0 {name=M21 model=pmos_slvt w=1 l=20n extra="nfin=4 asej=3.68e-15 adej=3.68e-15 psej=2.72e-7 pdej=2.72e-7" m=1}
C {devices/lab_pin.sym} 540 630 0 0 {name=l81 lab=vdd}
C {devices/lab_pin.sym} 500 660 0 0 {name=l82 lab=latp}
C {devices/lab_pin.sym} 540 690 0 0 {name=l83 lab=outn}
C {devices/lab_pin.sym} 540 660 0 0 {name=l84 lab=vdd}
C {devices/nmos4.sym} 780 660 0 0 {name=M22 model=nmos_slvt w=1 l=20n extra="nfin=2 asej=1.84e-15 adej=1.84e-15 psej=1.36e-7 pdej=1.36e-7" m=1}
C {devices/lab_pin.sym} 800 630 0 0 {name=l85 lab=outn}
C {devices/lab_pin.sym} 760 660 0 0 {name=l86 lab=latp}
C {devices/lab_pin.sym} 800 690 0 0 {name=l87 lab=vss}
C {devices/lab_pin.sym} 800 660 0 0 {name=l88 lab=vss}
C {devices/capa.sym} 0 980 0 0 {name=C1 value="\{0.15f*wscale\}" m=1}
C {devices/lab_pin.sym} 0 950 0 0 {name=l89 lab=tail}
C {devices/lab_pin.sym} 0 1010 0 0 {name=l90 lab=vss}
C {devices/capa.sym} 140 980 0 0 {name=C2 value="\{0.15f*wscale\}" m=1}
C {devices/lab_pin.sym} 140 950 0 0 {name=l91 lab=xn}
C {devices/lab_pin.sym} 140 1010 0 0 {name=l92 lab=vss}
C {devices/capa.sym} 280 980 0 0 {name=C3 value="\{0.15f*wscale\}" m=1}
C {devices/lab_pin.sym} 280 950 0 0 {name=l93 lab=xp}
C {devices/lab_pin.sym} 280 1010 0 0 {name=l94 lab=vss}
C {devices/capa.sym} 420 980 0 0 {name=C4 value="\{0.15f*wscale\}" m=1}
C {devices/lab_pin.sym} 420 950 0 0 {name=l95 lab=latn}
C {devices/lab_pin.sym} 420 1010 0 0 {name=l96 lab=vss}
C {devices/capa.sym} 560 980 0 0 {name=C5 value="\{0.15f*wscale\}" m=1}
C {devices/lab_pin.sym} 560 950 0 0 {name=l97 lab=latp}
C {devices/lab_pin.sym} 560 1010 0 0 {name=l98 lab=vss}
C {devices/capa.sym} 700 980 0 0 {name=C6 value="\{0.15f*wscale\}" m=1}
C {devices/lab_pin.sym} 700 950 0 0 {name=l99 lab=ptail}
C {devices/lab_pin.sym} 700 1010 0 0 {name=l100 lab=vss}
C {devices/capa.sym} 840 980 0 0 {name=C7 value="\{0.15f*wscale\}" m=1}
C {devices/lab_pin.sym} 840 950 0 0 {name=l101 lab=da}
C {devices/lab_pin.sym} 840 1010 0 0 {name=l102 lab=vss}
C {devices/capa.sym} 980 980 0 0 {name=C8 value="\{0.15f*wscale\}" m=1}
C {devices/lab_pin.sym} 980 950 0 0 {name=l103 lab=db}
C {devices/lab_pin.sym} 980 1010 0 0 {name=l104 lab=vss}
T {StrongARM sampler with complementary inputs} -300 -520 0 0 0.3 0.3 {}
