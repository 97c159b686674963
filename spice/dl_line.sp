* Deskew delay line
.subckt dl_line in clk_rx clk_rxb c0 c1 c2 c3 c4 c5 c6 vdd vss

* Thermometer decode of c6..c4
Xdecode c4 c5 c6 t1 t2 t3 t4 t5 t6 t7 vdd vss dl_decode

* Binary cells
* Adjacent cells see opposite edges, so c1 to c3 are split over the pair to keep rise and fall delays equal.
Xbin0 in d1 c0 c1 c2 c3 vdd vss dl_cell
Xbin1 d1 d2 vss c1 c2 c3 vdd vss dl_cell

* Thermometer cells, two per segment of 16 units, again of opposite edges
Xseg1a d2 d3 t1 t1 t1 t1 vdd vss dl_cell
Xseg1b d3 d4 t1 t1 t1 t1 vdd vss dl_cell
Xseg2a d4 d5 t2 t2 t2 t2 vdd vss dl_cell
Xseg2b d5 d6 t2 t2 t2 t2 vdd vss dl_cell
Xseg3a d6 d7 t3 t3 t3 t3 vdd vss dl_cell
Xseg3b d7 d8 t3 t3 t3 t3 vdd vss dl_cell
Xseg4a d8 d9 t4 t4 t4 t4 vdd vss dl_cell
Xseg4b d9 d10 t4 t4 t4 t4 vdd vss dl_cell
Xseg5a d10 d11 t5 t5 t5 t5 vdd vss dl_cell
Xseg5b d11 d12 t5 t5 t5 t5 vdd vss dl_cell
Xseg6a d12 d13 t6 t6 t6 t6 vdd vss dl_cell
Xseg6b d13 d14 t6 t6 t6 t6 vdd vss dl_cell
Xseg7a d14 d15 t7 t7 t7 t7 vdd vss dl_cell
Xseg7b d15 d16 t7 t7 t7 t7 vdd vss dl_cell

* Complementary outputs
Xout d16 clk_rx clk_rxb vdd vss dl_out

* Wire loads
Cw_d1 d1 vss {1f*wscale}
Cw_d2 d2 vss {1f*wscale}
Cw_d3 d3 vss {1f*wscale}
Cw_d4 d4 vss {1f*wscale}
Cw_d5 d5 vss {1f*wscale}
Cw_d6 d6 vss {1f*wscale}
Cw_d7 d7 vss {1f*wscale}
Cw_d8 d8 vss {1f*wscale}
Cw_d9 d9 vss {1f*wscale}
Cw_d10 d10 vss {1f*wscale}
Cw_d11 d11 vss {1f*wscale}
Cw_d12 d12 vss {1f*wscale}
Cw_d13 d13 vss {1f*wscale}
Cw_d14 d14 vss {1f*wscale}
Cw_d15 d15 vss {1f*wscale}
Cw_d16 d16 vss {1f*wscale}
Cw_t1 t1 vss {1f*wscale}
Cw_t2 t2 vss {1f*wscale}
Cw_t3 t3 vss {1f*wscale}
Cw_t4 t4 vss {1f*wscale}
Cw_t5 t5 vss {1f*wscale}
Cw_t6 t6 vss {1f*wscale}
Cw_t7 t7 vss {1f*wscale}
.ends
