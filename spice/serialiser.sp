* 10:1 serialiser
.subckt serialiser clk rst_n d0 d1 d2 d3 d4 d5 d6 d7 d8 d9 word_clk ser_out vdd vss

* Clock buffer
Xclk clk clk_even clk_odd vdd vss clk_buf

* Divide-by-5 counter and load selects
* rst_n low holds the counter at state 000 with word_clk low. rst_n must rise between two clk
* rising edges and at least 80 ps before the second, which is then edge 1. word_clk rises just
* after edge 1 and after every fifth edge from it.
* The word launched there is loaded at edge 4 (even slices) and half a cycle later (odd slices),
* so d0 is on ser_out in the low half of clk after edge 4 and d1 in the high half after edge 5.
Xcount clk_even clk_odd rst_n word_clk load load_n load_odd load_odd_n vdd vss ser_count5

* Even stream, loaded on the rising clock edge
Xeven4 clk_even load load_n d8 vss even4 vdd vss ser_mux5
Xeven3 clk_even load load_n d6 even4 even3 vdd vss ser_mux5
Xeven2 clk_even load load_n d4 even3 even2 vdd vss ser_mux5
Xeven1 clk_even load load_n d2 even2 even1 vdd vss ser_mux5
Xeven0 clk_even load load_n d0 even1 even vdd vss ser_mux5

* Odd stream, loaded half a cycle later on the falling edge
Xodd4 clk_odd load_odd load_odd_n d9 vss odd4 vdd vss ser_mux5
Xodd3 clk_odd load_odd load_odd_n d7 odd4 odd3 vdd vss ser_mux5
Xodd2 clk_odd load_odd load_odd_n d5 odd3 odd2 vdd vss ser_mux5
Xodd1 clk_odd load_odd load_odd_n d3 odd2 odd1 vdd vss ser_mux5
Xodd0 clk_odd load_odd load_odd_n d1 odd1 odd vdd vss ser_mux5

* Half-rate 2:1
Xmux even odd clk_even clk_odd ser_out vdd vss ser_nand2to1

* Wires between cells
Cw1 clk_even vss {1f*wscale}
Cw2 clk_odd vss {1f*wscale}
Cw3 load vss {1f*wscale}
Cw4 load_n vss {1f*wscale}
Cw5 load_odd vss {1f*wscale}
Cw6 load_odd_n vss {1f*wscale}
Cw7 even4 vss {1f*wscale}
Cw8 even3 vss {1f*wscale}
Cw9 even2 vss {1f*wscale}
Cw10 even1 vss {1f*wscale}
Cw11 even vss {1f*wscale}
Cw12 odd4 vss {1f*wscale}
Cw13 odd3 vss {1f*wscale}
Cw14 odd2 vss {1f*wscale}
Cw15 odd1 vss {1f*wscale}
Cw16 odd vss {1f*wscale}
.ends
