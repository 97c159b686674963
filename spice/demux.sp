* Receive demultiplexer 1:10
.subckt demux clk clkb rst_n de do q0 q1 q2 q3 q4 q5 q6 q7 q8 q9 word_clk vdd vss

* Shift registers
* Each register takes its sampler's decision on the next edge of that sampler's own clock.
* The hold margin is then the sampler's clock-to-q less the register's clock buffer, so a slow
* decision only adds to it. A register on the other clock sampled inside the slow decisions at ss.
Xeven clk de e0 e1 e2 e3 e4 vdd vss dmx_shift5
Xodd clkb do o0 o1 o2 o3 o4 vdd vss dmx_shift5

* Word counter and register
* The counter runs on clkb, so the word is loaded between the odd and the next even shift.
Xcount clkb rst_n load word_clk vdd vss dmx_count5
Xword load e4 o4 e3 o3 e2 o2 e1 o1 e0 o0 q0 q1 q2 q3 q4 q5 q6 q7 q8 q9 vdd vss dmx_reg10

* Wire loads
Cw_e0 e0 vss {1f*wscale}
Cw_e1 e1 vss {1f*wscale}
Cw_e2 e2 vss {1f*wscale}
Cw_e3 e3 vss {1f*wscale}
Cw_e4 e4 vss {1f*wscale}
Cw_o0 o0 vss {1f*wscale}
Cw_o1 o1 vss {1f*wscale}
Cw_o2 o2 vss {1f*wscale}
Cw_o3 o3 vss {1f*wscale}
Cw_o4 o4 vss {1f*wscale}
Cw_load load vss {1f*wscale}
.ends
