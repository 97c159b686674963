Driver testbench: SST driver and replica into a parked far end
.include $ROOT/spice/txfront.sp

* Supplies and bias
Vsupply vdd 0 {vdd}
Vbench vbench 0 {vdd}
Ibias vdd ibias 20u

* Serial data behind two bench inverters
* The source is inverted twice, so ser_out follows it. Runs of eight settle the levels, and the
* single bits and runs of four after them set each edge's history.
Vdata data_src 0 PWL(0 0 825.000p 0 845.000p {vdd} 1450.000p {vdd} 1470.000p 0 2075.000p 0 2095.000p {vdd} 2153.125p {vdd} 2173.125p 0 2231.250p 0 2251.250p {vdd}
+ 2543.750p {vdd} 2563.750p 0 2621.875p 0 2641.875p {vdd} 2700.000p {vdd} 2720.000p 0 3012.500p 0 3032.500p {vdd})
Rdata data_src data_in {100*rscale}
Ndata1p data_mid data_in vbench vbench pmos_lvt l=20n nfin=4 asej=3.68e-15 adej=3.68e-15 psej=2.72e-7 pdej=2.72e-7
Ndata1n data_mid data_in 0 0 nmos_lvt l=20n nfin=4 asej=3.68e-15 adej=3.68e-15 psej=2.72e-7 pdej=2.72e-7
Ndata2p ser_out data_mid vbench vbench pmos_lvt l=20n nfin=12 asej=1.104e-14 adej=1.104e-14 psej=8.16e-7 pdej=8.16e-7
Ndata2n ser_out data_mid 0 0 nmos_lvt l=20n nfin=12 asej=1.104e-14 adej=1.104e-14 psej=8.16e-7 pdej=8.16e-7
Cdata data_mid 0 {1f*wscale}
Cser ser_out 0 {1f*wscale}

* Device under test: 14 segments, middle replica delay, gain and level codes
Xfront ser_out vdd vdd vdd vdd vdd vdd vdd vdd vdd vdd vdd vdd vdd vdd 0 0 0 0 0 0 0 vdd
+ 0 0 0 0 0 0 vdd 0 0 0 vdd 0 0 0 0 0 0 vdd 0 0 0 vdd ibias pad ref_even ref_odd vdd 0 txfront

* Far end parked, 50 ohm to 0.35 V, and the pad's own 150 fF
Rterm pad far 50
Vfar far 0 0.35
Cpad pad 0 150f

* Sampler inputs, 2 fins of gate on each side of each input pair
* Each load is an inverter, because a MOS capacitor with every terminal tied has no operating point at -40 C.
Nlp1 pad_load pad 0 0 nmos_lvt l=20n nfin=4 asej=3.68e-15 adej=3.68e-15 psej=2.72e-7 pdej=2.72e-7
Nlp2 pad_load pad vdd vdd pmos_lvt l=20n nfin=4 asej=3.68e-15 adej=3.68e-15 psej=2.72e-7 pdej=2.72e-7
Nre1 even_load ref_even 0 0 nmos_lvt l=20n nfin=2 asej=1.84e-15 adej=1.84e-15 psej=1.36e-7 pdej=1.36e-7
Nre2 even_load ref_even vdd vdd pmos_lvt l=20n nfin=2 asej=1.84e-15 adej=1.84e-15 psej=1.36e-7 pdej=1.36e-7
Nro1 odd_load ref_odd 0 0 nmos_lvt l=20n nfin=2 asej=1.84e-15 adej=1.84e-15 psej=1.36e-7 pdej=1.36e-7
Nro2 odd_load ref_odd vdd vdd pmos_lvt l=20n nfin=2 asej=1.84e-15 adej=1.84e-15 psej=1.36e-7 pdej=1.36e-7

* Test current into the odd reference during the run of zeros
Iprobe 0 ref_odd PULSE(0 100u 1700p 5p 5p 200p 10n)

* Replica delay cells alone at codes 0 and 15, each with a pre-driver's first stage as load
Xcode0 ser_out 0 0 0 0 out0 vdd 0 rep_delay
Xcode15 ser_out vdd vdd vdd vdd out15 vdd 0 rep_delay
Xload0 out0 0 0 load0_high load0_low vdd 0 rep_predriver
Xload15 out15 0 0 load15_high load15_low vdd 0 rep_predriver

* Far-end gain through own edges
* Two more fronts send the same bits, each behind its own bench inverters, with the far end held at
* the top and at the bottom of its swing. The difference of their pads is the far end's share.
Ntop1p top_mid data_in vbench vbench pmos_lvt l=20n nfin=4 asej=3.68e-15 adej=3.68e-15 psej=2.72e-7 pdej=2.72e-7
Ntop1n top_mid data_in 0 0 nmos_lvt l=20n nfin=4 asej=3.68e-15 adej=3.68e-15 psej=2.72e-7 pdej=2.72e-7
Ntop2p ser_top top_mid vbench vbench pmos_lvt l=20n nfin=12 asej=1.104e-14 adej=1.104e-14 psej=8.16e-7 pdej=8.16e-7
Ntop2n ser_top top_mid 0 0 nmos_lvt l=20n nfin=12 asej=1.104e-14 adej=1.104e-14 psej=8.16e-7 pdej=8.16e-7
Ctop_mid top_mid 0 {1f*wscale}
Cser_top ser_top 0 {1f*wscale}
Xfront_top ser_top vdd vdd vdd vdd vdd vdd vdd vdd vdd vdd vdd vdd vdd vdd 0 0 0 0 0 0 0 vdd
+ 0 0 0 0 0 0 vdd 0 0 0 vdd 0 0 0 0 0 0 vdd 0 0 0 vdd ibias pad_top ref_even_top ref_odd_top vdd 0 txfront
Rterm_top pad_top far_top 50
Vfar_top far_top 0 0.575
Cpad_top pad_top 0 150f
Nlt1 top_load pad_top 0 0 nmos_lvt l=20n nfin=4 asej=3.68e-15 adej=3.68e-15 psej=2.72e-7 pdej=2.72e-7
Nlt2 top_load pad_top vdd vdd pmos_lvt l=20n nfin=4 asej=3.68e-15 adej=3.68e-15 psej=2.72e-7 pdej=2.72e-7
Nbottom1p bottom_mid data_in vbench vbench pmos_lvt l=20n nfin=4 asej=3.68e-15 adej=3.68e-15 psej=2.72e-7 pdej=2.72e-7
Nbottom1n bottom_mid data_in 0 0 nmos_lvt l=20n nfin=4 asej=3.68e-15 adej=3.68e-15 psej=2.72e-7 pdej=2.72e-7
Nbottom2p ser_bottom bottom_mid vbench vbench pmos_lvt l=20n nfin=12 asej=1.104e-14 adej=1.104e-14 psej=8.16e-7 pdej=8.16e-7
Nbottom2n ser_bottom bottom_mid 0 0 nmos_lvt l=20n nfin=12 asej=1.104e-14 adej=1.104e-14 psej=8.16e-7 pdej=8.16e-7
Cbottom_mid bottom_mid 0 {1f*wscale}
Cser_bottom ser_bottom 0 {1f*wscale}
Xfront_bottom ser_bottom vdd vdd vdd vdd vdd vdd vdd vdd vdd vdd vdd vdd vdd vdd 0 0 0 0 0 0 0 vdd
+ 0 0 0 0 0 0 vdd 0 0 0 vdd 0 0 0 0 0 0 vdd 0 0 0 vdd ibias pad_bottom ref_even_bottom ref_odd_bottom vdd 0 txfront
Rterm_bottom pad_bottom far_bottom 50
Vfar_bottom far_bottom 0 0.125
Cpad_bottom pad_bottom 0 150f
Nlb1 bottom_load pad_bottom 0 0 nmos_lvt l=20n nfin=4 asej=3.68e-15 adej=3.68e-15 psej=2.72e-7 pdej=2.72e-7
Nlb2 bottom_load pad_bottom vdd vdd pmos_lvt l=20n nfin=4 asej=3.68e-15 adej=3.68e-15 psej=2.72e-7 pdej=2.72e-7

* The transient starts from zero with uic, because the operating point of the whole front end
* does not converge at -40 C. Every node settles within the first 200 ps.
.tran 1p 3300p uic

.control
run

* Levels at the ends of the runs of eight ones and zeros
meas tran vdd_level find v(vdd) at=100p
meas tran pad_high find v(pad) at=1390p
meas tran pad_low find v(pad) at=1970p
meas tran rep_high find v(xfront.rep_even) at=1390p
meas tran rep_low find v(xfront.rep_even) at=1970p
meas tran ref_before find v(ref_odd) at=1690p
meas tran ref_during find v(ref_odd) at=1895p
let zout_pullup = 50*(vdd_level-pad_high)/(pad_high-0.35)
let zout_pulldown = 50*pad_low/(0.35-pad_low)
let pad_mid = (pad_high+pad_low)/2
let rep_mid = (rep_high+rep_low)/2
let pad_p20 = pad_low+0.2*(pad_high-pad_low)
let pad_p80 = pad_low+0.8*(pad_high-pad_low)
let half = vdd_level/2
let rep_p20 = rep_low+0.2*(rep_high-rep_low)
let rep_p80 = rep_low+0.8*(rep_high-rep_low)

* Edges after the first run of zeros and the first run of ones
meas tran pad_rise trig v(pad) val=$&pad_p20 rise=1 td=700p targ v(pad) val=$&pad_p80 rise=1 td=700p
meas tran pad_fall trig v(pad) val=$&pad_p80 fall=1 td=1000p targ v(pad) val=$&pad_p20 fall=1 td=1000p
meas tran rep_rise trig v(xfront.rep_even) val=$&rep_p20 rise=1 td=700p targ v(xfront.rep_even) val=$&rep_p80 rise=1 td=700p
meas tran rep_fall trig v(xfront.rep_even) val=$&rep_p80 fall=1 td=1000p targ v(xfront.rep_even) val=$&rep_p20 fall=1 td=1000p
meas tran pad_delay trig v(ser_out) val=$&half rise=1 td=700p targ v(pad) val=$&pad_mid rise=1 td=700p
meas tran skew_rise trig v(pad) val=$&pad_mid rise=1 td=700p targ v(xfront.rep_even) val=$&rep_mid rise=1 td=700p
meas tran skew_fall trig v(pad) val=$&pad_mid fall=1 td=1000p targ v(xfront.rep_even) val=$&rep_mid fall=1 td=1000p
meas tran code0_rise trig v(ser_out) val=$&half rise=1 td=700p targ v(out0) val=$&half rise=1 td=700p
meas tran code15_rise trig v(ser_out) val=$&half rise=1 td=700p targ v(out15) val=$&half rise=1 td=700p
meas tran code0_fall trig v(ser_out) val=$&half fall=1 td=1000p targ v(out0) val=$&half fall=1 td=1000p
meas tran code15_fall trig v(ser_out) val=$&half fall=1 td=1000p targ v(out15) val=$&half fall=1 td=1000p

* Pad crossings behind their source edges, each after a run of one, four or eight bits
* Each window opens half a UI before the pad's expected crossing, past the previous edge's.
let pad_lag = pad_delay-39p
let window = 2085p+pad_lag
meas tran source_rise_run8 when v(ser_out)=$&half rise=1 td=2055p
meas tran pad_rise_run8 when v(pad)=$&pad_mid rise=1 td=$&window
let window = 2241.25p+pad_lag
meas tran source_rise_run1 when v(ser_out)=$&half rise=1 td=2211p
meas tran pad_rise_run1 when v(pad)=$&pad_mid rise=1 td=$&window
let window = 2631.875p+pad_lag
meas tran source_rise_run1_after4 when v(ser_out)=$&half rise=1 td=2601p
meas tran pad_rise_run1_after4 when v(pad)=$&pad_mid rise=1 td=$&window
let window = 3022.5p+pad_lag
meas tran source_rise_run4 when v(ser_out)=$&half rise=1 td=2992p
meas tran pad_rise_run4 when v(pad)=$&pad_mid rise=1 td=$&window
let window = 1460p+pad_lag
meas tran source_fall_run8 when v(ser_out)=$&half fall=1 td=1430p
meas tran pad_fall_run8 when v(pad)=$&pad_mid fall=1 td=$&window
let window = 2163.125p+pad_lag
meas tran source_fall_run1_after8 when v(ser_out)=$&half fall=1 td=2133p
meas tran pad_fall_run1_after8 when v(pad)=$&pad_mid fall=1 td=$&window
let window = 2553.75p+pad_lag
meas tran source_fall_run4 when v(ser_out)=$&half fall=1 td=2523p
meas tran pad_fall_run4 when v(pad)=$&pad_mid fall=1 td=$&window
let window = 2710p+pad_lag
meas tran source_fall_run1 when v(ser_out)=$&half fall=1 td=2680p
meas tran pad_fall_run1 when v(pad)=$&pad_mid fall=1 td=$&window

* History spread: latest less earliest crossing delay of each sense
let rises = vector(4)
let rises[0] = pad_rise_run8-source_rise_run8
let rises[1] = pad_rise_run4-source_rise_run4
let rises[2] = pad_rise_run1-source_rise_run1
let rises[3] = pad_rise_run1_after4-source_rise_run1_after4
let falls = vector(4)
let falls[0] = pad_fall_run8-source_fall_run8
let falls[1] = pad_fall_run4-source_fall_run4
let falls[2] = pad_fall_run1-source_fall_run1
let falls[3] = pad_fall_run1_after8-source_fall_run1_after8
let rise_after_run_ps = (rises[0]+rises[1])/2*1e12
let rise_after_bit_ps = (rises[2]+rises[3])/2*1e12
let fall_after_run_ps = (falls[0]+falls[1])/2*1e12
let fall_after_bit_ps = (falls[2]+falls[3])/2*1e12
let history_rise_ps = (vecmax(rises)-vecmin(rises))*1e12
let history_fall_ps = (vecmax(falls)-vecmin(falls))*1e12
let history_spread_ps = history_rise_ps
if history_fall_ps > history_spread_ps
  let history_spread_ps = history_fall_ps
end

* Far end's gain at the pad, against its settled value, within 15 ps of each own crossing
let far_share = v(pad_top)-v(pad_bottom)
meas tran far_high find far_share at=1390p
meas tran far_low find far_share at=1970p
let far_gain = far_share*2/(far_high+far_low)
let crossings = vector(8)
let crossings[0] = pad_rise_run8
let crossings[1] = pad_rise_run4
let crossings[2] = pad_rise_run1
let crossings[3] = pad_rise_run1_after4
let crossings[4] = pad_fall_run8
let crossings[5] = pad_fall_run4
let crossings[6] = pad_fall_run1
let crossings[7] = pad_fall_run1_after8
let gains = vector(8)
* A window whose measure fails reads 99.
let index = 0
while index < 8
  let gain_near = 99
  let start = crossings[index]-15p
  let stop = crossings[index]+15p
  meas tran gain_near max far_gain from=$&start to=$&stop
  let gains[index] = gain_near
  let index = index+1
end
let far_gain_rise = vecmax(gains[0,3])
let far_gain_fall = vecmax(gains[4,7])
let far_gain_transition = vecmax(gains)

* Figures
let zout_ohm = (zout_pullup+zout_pulldown)/2
let pad_edge_ps = (pad_rise+pad_fall)/2*1e12
let rep_edge_ps = (rep_rise+rep_fall)/2*1e12
let replica_skew_ps = (skew_rise+skew_fall)/2*1e12
let rep_delay_step_ps = ((code15_rise-code0_rise)+(code15_fall-code0_fall))/30*1e12
let ref_impedance_ohm = (ref_during-ref_before)/100u
let rep_to_pad_swing = (rep_high-rep_low)/(pad_high-pad_low)
print zout_pullup zout_pulldown zout_ohm pad_edge_ps rep_edge_ps replica_skew_ps rep_delay_step_ps ref_impedance_ohm rep_to_pad_swing pad_high pad_low
let pad_rise_ps = pad_rise*1e12
let pad_fall_ps = pad_fall*1e12
print far_high far_low far_gain_rise far_gain_fall far_gain_transition pad_rise_ps pad_fall_ps
print rise_after_run_ps rise_after_bit_ps fall_after_run_ps fall_after_bit_ps history_rise_ps history_fall_ps history_spread_ps
rusage totalcputime
.endc
.end
