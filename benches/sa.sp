* StrongARM sampler: resolve time, offset, kickback, power

.param period=156.25p
.param cm_low=0.175
.param cm_high={(vdd+0.35)/2}
.param ramp_start={12.6*period}
.param ramp_span=32m
.param ramp_cycles=64

* Supplies
vdd_low vdd_low 0 {vdd}
vdd_high vdd_high 0 {vdd}
vdd_bench vdd_bench 0 {vdd}

* Clocks through bench inverters
vclk_src clk_src 0 pulse(0 {vdd} 0 15p 15p {period/2-15p} {period})
vclkb_src clkb_src 0 pulse({vdd} 0 0 15p 15p {period/2-15p} {period})
Xck1 clk_src clk_mid vdd_bench 0 bench_inv nfin=2
Xck2 clk_mid clk vdd_bench 0 bench_inv nfin=4
Xckb1 clkb_src clkb_mid vdd_bench 0 bench_inv nfin=2
Xckb2 clkb_mid clkb vdd_bench 0 bench_inv nfin=4
Cclk clk 0 {1f*wscale}
Cclkb clkb 0 {1f*wscale}

* Input steps of 5 mV each way for 12 cycles, then a ramp of 0.5 mV a cycle
vstep_low step_low 0 pulse({cm_low-5m} {cm_low+5m} {0.6*period} 5p 5p {period-5p} {2*period} 6)
vramp_low line_src_low step_low pwl(0 0 {ramp_start} 0 {ramp_start+5p} -11m {ramp_start+ramp_cycles*period} 21m)
vstep_high step_high 0 pulse({cm_high-5m} {cm_high+5m} {0.6*period} 5p 5p {period-5p} {2*period} 6)
vramp_high line_src_high step_high pwl(0 0 {ramp_start} 0 {ramp_start+5p} -11m {ramp_start+ramp_cycles*period} 21m)

* Line at the pad, two 50 ohm ends in parallel with pad and ESD
Rline_low line_src_low line_low 25
Cpad_low line_low 0 150f
Rline_high line_src_high line_high 25
Cpad_high line_high 0 150f

* Reference networks, 300 ohm and the replica load capacitance
vref_low ref_src_low 0 {cm_low}
Rref_low ref_src_low ref_low 300
Cref_low ref_low 0 37.5f
vref_high ref_src_high 0 {cm_high}
Rref_high ref_src_high ref_high 300
Cref_high ref_high 0 37.5f

* Samplers at each common mode
Xsa_low line_low ref_low clk clkb set_low reset_low vdd_low 0 sa_strongarm
Xrs_low set_low reset_low de_low de_low_b vdd_low 0 sa_rslatch
Cset_low set_low 0 {1f*wscale}
Creset_low reset_low 0 {1f*wscale}
Xsa_high line_high ref_high clk clkb set_high reset_high vdd_high 0 sa_strongarm
Xrs_high set_high reset_high de_high de_high_b vdd_high 0 sa_rslatch
Cset_high set_high 0 {1f*wscale}
Creset_high reset_high 0 {1f*wscale}

* Demultiplexer flip-flop inputs as loads
Xload_low de_low load_low vdd_bench 0 bench_inv nfin=1
Cde_low de_low 0 {1f*wscale}
Xload_high de_high load_high vdd_bench 0 bench_inv nfin=1
Cde_high de_high 0 {1f*wscale}

.subckt bench_inv a y vdd vss nfin=2
Np y a vdd vdd pmos_lvt l=20n nfin={nfin}
Nn y a vss vss nmos_lvt l=20n nfin={nfin}
.ends

.tran 0.5p {ramp_start+ramp_cycles*period+period}

* Resolve time, clock edge to the rising sampler output, at edges 5 (+5 mV) and 6 (-5 mV)
.meas tran res_low_set trig v(clk) val={vdd/2} rise=1 td={4.8*period} targ v(set_low) val={vdd/2} rise=1 td={4.8*period}
.meas tran res_low_reset trig v(clk) val={vdd/2} rise=1 td={5.8*period} targ v(reset_low) val={vdd/2} rise=1 td={5.8*period}
.meas tran res_high_set trig v(clk) val={vdd/2} rise=1 td={4.8*period} targ v(set_high) val={vdd/2} rise=1 td={4.8*period}
.meas tran res_high_reset trig v(clk) val={vdd/2} rise=1 td={5.8*period} targ v(reset_high) val={vdd/2} rise=1 td={5.8*period}
.meas tran q_low_rise trig v(clk) val={vdd/2} rise=1 td={4.8*period} targ v(de_low) val={vdd/2} rise=1 td={4.8*period}
.meas tran q_low_fall trig v(clk) val={vdd/2} rise=1 td={5.8*period} targ v(de_low) val={vdd/2} fall=1 td={5.8*period}
.meas tran q_high_rise trig v(clk) val={vdd/2} rise=1 td={4.8*period} targ v(de_high) val={vdd/2} rise=1 td={4.8*period}
.meas tran q_high_fall trig v(clk) val={vdd/2} rise=1 td={5.8*period} targ v(de_high) val={vdd/2} fall=1 td={5.8*period}
.meas tran resolve_ps param='1e12*max(max(res_low_set, res_low_reset), max(res_high_set, res_high_reset))'
.meas tran clk_to_q_ps param='1e12*max(max(q_low_rise, q_low_fall), max(q_high_rise, q_high_fall))'

* Offset from the ramp, taken at the clock edge before the decision turned
.meas tran flip_low when v(de_low)={vdd/2} rise=1 td={13*period}
.meas tran flip_high when v(de_high)={vdd/2} rise=1 td={13*period}
.meas tran offset_low_mv param='1e3*(-16m + (flip_low - q_low_rise - ramp_start)*ramp_span/(ramp_cycles*period))'
.meas tran offset_high_mv param='1e3*(-16m + (flip_high - q_high_rise - ramp_start)*ramp_span/(ramp_cycles*period))'
.meas tran offset_mv param='max(abs(offset_low_mv), abs(offset_high_mv))'

* Kickback on the slow ramp, where the line follows its source closely
.meas tran ref_low_max max v(ref_low) from={ramp_start+2*period} to={ramp_start+ramp_cycles*period}
.meas tran ref_low_min min v(ref_low) from={ramp_start+2*period} to={ramp_start+ramp_cycles*period}
.meas tran ref_high_max max v(ref_high) from={ramp_start+2*period} to={ramp_start+ramp_cycles*period}
.meas tran ref_high_min min v(ref_high) from={ramp_start+2*period} to={ramp_start+ramp_cycles*period}
.meas tran line_low_dev max par('abs(v(line_low)-v(line_src_low))') from={ramp_start+2*period} to={ramp_start+ramp_cycles*period}
.meas tran line_high_dev max par('abs(v(line_high)-v(line_src_high))') from={ramp_start+2*period} to={ramp_start+ramp_cycles*period}
.meas tran kickback_ref_mv param='1e3*max(max(ref_low_max-cm_low, cm_low-ref_low_min), max(ref_high_max-cm_high, cm_high-ref_high_min))'
.meas tran kickback_line_mv param='1e3*max(line_low_dev, line_high_dev)'

* Power of one sampler at each common mode
.meas tran current_low avg i(vdd_low) from={2*period} to={ramp_start+ramp_cycles*period}
.meas tran current_high avg i(vdd_high) from={2*period} to={ramp_start+ramp_cycles*period}
.meas tran power_low_uw param='-1e6*vdd*current_low'
.meas tran power_high_uw param='-1e6*vdd*current_high'
.meas tran power_uw param='power_low_uw+power_high_uw'

.end
