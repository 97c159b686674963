* Rivduo receive side
.subckt rivduo_rx clk_fwd rst_n pad ref_even ref_odd c0 c1 c2 c3 c4 c5 c6
+ q0 q1 q2 q3 q4 q5 q6 q7 q8 q9 rx_clk_word vdd vss

* Deskew line on the forwarded clock
Xdl clk_fwd clk_rx clk_rxb c0 c1 c2 c3 c4 c5 c6 vdd vss dl_line

* Samplers, line minus reference
Xsa pad ref_even ref_odd clk_rx clk_rxb de do vdd vss samplers

* Demultiplexer
Xdmx clk_rx clk_rxb rst_n de do q0 q1 q2 q3 q4 q5 q6 q7 q8 q9 rx_clk_word vdd vss demux

* Wires between blocks
Cw_clk clk_rx vss {1f*wscale}
Cw_clkb clk_rxb vss {1f*wscale}
Cw_de de vss {1f*wscale}
Cw_do do vss {1f*wscale}
Cw_word rx_clk_word vss {1f*wscale}
.ends rivduo_rx
