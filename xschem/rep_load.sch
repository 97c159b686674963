v {xschem version=3.4.6 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {devices/iopin.sym} -400 0 0 0 {name=p1 lab=rep}
C {devices/iopin.sym} -400 40 0 0 {name=p2 lab=vdd}
C {devices/iopin.sym} -400 80 0 0 {name=p3 lab=vss}
C {devices/res.sym} 0 0 0 0 {name=Rh value="\{2100*rscale\}" m=1}
C {devices/lab_pin.sym} 0 -30 0 0 {name=l1 lab=vdd}
C {devices/lab_pin.sym} 0 30 0 0 {name=l2 lab=rep}
T {with Rl and the reference network, so the quarter-scale stage swings the node about 1.43 times the pad and the trained gain codes stay within 3 to 12 from ss to ff} -60 45 0 0 0.2 0.2 {}
C {devices/res.sym} 300 0 0 0 {name=Rl value="\{2100*rscale\}" m=1}
C {devices/lab_pin.sym} 300 -30 0 0 {name=l3 lab=rep}
C {devices/lab_pin.sym} 300 30 0 0 {name=l4 lab=vss}
C {devices/capa.sym} 600 0 0 0 {name=Cl value="\{6f*cscale\}" m=1}
C {devices/lab_pin.sym} 600 -30 0 0 {name=l5 lab=rep}
C {devices/lab_pin.sym} 600 30 0 0 {name=l6 lab=vss}
T {sets the node's time constant near the pad's, and the flat line needs no RC branch} 540 45 0 0 0.2 0.2 {}
