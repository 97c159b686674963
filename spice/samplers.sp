* Half-rate samplers
.subckt samplers line ref_even ref_odd clk clkb de do vdd vss

* Even sampler, fires on clk
Xsa_even line ref_even clk clkb set_even reset_even vdd vss sa_strongarm
Xrs_even set_even reset_even de de_b vdd vss sa_rslatch

* Odd sampler, fires on clkb
Xsa_odd line ref_odd clkb clk set_odd reset_odd vdd vss sa_strongarm
Xrs_odd set_odd reset_odd do do_b vdd vss sa_rslatch

* Wire loads
Cset_even set_even vss {1f*wscale}
Creset_even reset_even vss {1f*wscale}
Cset_odd set_odd vss {1f*wscale}
Creset_odd reset_odd vss {1f*wscale}
.ends
