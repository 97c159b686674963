v {xschem version=3.4.6 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {devices/iopin.sym} -400 0 0 0 {name=p1 lab=rep}
C {devices/iopin.sym} -400 40 0 0 {name=p2 lab=vdd}
C {devices/iopin.sym} -400 80 0 0 {name=p3 lab=vss}
C {devices/capa.sym} 0 0 0 0 {name=Cl value="\{16f*cscale\}" m=1}
C {devices/lab_pin.sym} 0 -30 0 0 {name=l1 lab=rep}
C {devices/lab_pin.sym} 0 30 0 0 {name=l2 lab=vss}
T {pad capacitance scaled to the replica's node impedance} -60 45 0 0 0.2 0.2 {}
C {devices/res.sym} 300 0 0 0 {name=Rt value="\{3600*rscale\}" m=1}
C {devices/lab_pin.sym} 300 -30 0 0 {name=l3 lab=rep}
C {devices/lab_pin.sym} 300 30 0 0 {name=l4 lab=t}
T {lowers the load above a few GHz, as the lossy line's impedance falls} 240 45 0 0 0.2 0.2 {}
C {devices/capa.sym} 600 0 0 0 {name=Ct value="\{15f*cscale\}" m=1}
C {devices/lab_pin.sym} 600 -30 0 0 {name=l5 lab=t}
C {devices/lab_pin.sym} 600 30 0 0 {name=l6 lab=vss}
C {devices/capa.sym} 900 0 0 0 {name=Cw_t value="\{0.15f*wscale\}" m=1}
C {devices/lab_pin.sym} 900 -30 0 0 {name=l7 lab=t}
C {devices/lab_pin.sym} 900 30 0 0 {name=l8 lab=vss}
