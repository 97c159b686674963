* Deskew delay line
.subckt dl_line in clk_rx clk_rxb c0 c1 c2 c3 c4 c5 c6 vdd vss

* Thermometer decode of c6..c4
Xdecode c4 c5 c6 t1 t2 t3 t4 t5 t6 t7 vdd vss dl_decode

* Pulses on the rising and falling input edges
* Each edge of the clock rides its own copy of the line as the leading edge of an equal pulse,
* so both copies delay it alike, and a latch at the end rebuilds the clock. One line carrying
* the clock itself distorted its duty cycle, because rise and fall delays differ and the cells
* stretch any difference in pulse width.
Xsplit in a0 b0 vdd vss dl_split

* Pulse restores
* Each cell narrows a pulse a little, because its switched-load nodes have not quite settled when
* the trailing edge comes, and a narrower pulse loses more. With doubled wire loads at ss the pulse
* was gone by the sixth cell. A restore after the first cell and after the ninth sets each pulse
* back to the width of its own timer, from the leading edge alone, so the leading edges keep their
* timing and the two lines stay alike. They sit at odd nodes, where the pulses are low.
Xarest1 a1 a1r vdd vss dl_restore
Xbrest1 b1 b1r vdd vss dl_restore
Xarest9 a9 a9r vdd vss dl_restore
Xbrest9 b9 b9r vdd vss dl_restore

* Line for the rising edge, binary cells
* Adjacent cells see opposite edges, so c1 to c3 are split over the pair to keep rise and fall delays equal.
Xabin0 a0 a1 c0 c1 c2 c3 vdd vss dl_cell
Xabin1 a1r a2 vss c1 c2 c3 vdd vss dl_cell

* Line for the rising edge, thermometer cells, two per segment of 16 units
* A segment cell is dl_cell with its four enables merged into one, which has a third of
* the devices and cut the deskew bench's CPU time by more than half.
Xaseg1a a2 a3 t1 vdd vss dl_seg
Xaseg1b a3 a4 t1 vdd vss dl_seg
Xaseg2a a4 a5 t2 vdd vss dl_seg
Xaseg2b a5 a6 t2 vdd vss dl_seg
Xaseg3a a6 a7 t3 vdd vss dl_seg
Xaseg3b a7 a8 t3 vdd vss dl_seg
Xaseg4a a8 a9 t4 vdd vss dl_seg
Xaseg4b a9r a10 t4 vdd vss dl_seg
Xaseg5a a10 a11 t5 vdd vss dl_seg
Xaseg5b a11 a12 t5 vdd vss dl_seg
Xaseg6a a12 a13 t6 vdd vss dl_seg
Xaseg6b a13 a14 t6 vdd vss dl_seg
Xaseg7a a14 a15 t7 vdd vss dl_seg
Xaseg7b a15 a16 t7 vdd vss dl_seg

* Line for the falling edge, binary cells
Xbbin0 b0 b1 c0 c1 c2 c3 vdd vss dl_cell
Xbbin1 b1r b2 vss c1 c2 c3 vdd vss dl_cell

* Line for the falling edge, thermometer cells, two per segment of 16 units
Xbseg1a b2 b3 t1 vdd vss dl_seg
Xbseg1b b3 b4 t1 vdd vss dl_seg
Xbseg2a b4 b5 t2 vdd vss dl_seg
Xbseg2b b5 b6 t2 vdd vss dl_seg
Xbseg3a b6 b7 t3 vdd vss dl_seg
Xbseg3b b7 b8 t3 vdd vss dl_seg
Xbseg4a b8 b9 t4 vdd vss dl_seg
Xbseg4b b9r b10 t4 vdd vss dl_seg
Xbseg5a b10 b11 t5 vdd vss dl_seg
Xbseg5b b11 b12 t5 vdd vss dl_seg
Xbseg6a b12 b13 t6 vdd vss dl_seg
Xbseg6b b13 b14 t6 vdd vss dl_seg
Xbseg7a b14 b15 t7 vdd vss dl_seg
Xbseg7b b15 b16 t7 vdd vss dl_seg

* Set-reset latch and complementary outputs
Xout a16 b16 clk_rx clk_rxb vdd vss dl_out

* Wire loads
Cw_a0 a0 vss {1f*wscale}
Cw_a1 a1 vss {1f*wscale}
Cw_a2 a2 vss {1f*wscale}
Cw_a1r a1r vss {1f*wscale}
Cw_a9r a9r vss {1f*wscale}
Cw_a3 a3 vss {1f*wscale}
Cw_a4 a4 vss {1f*wscale}
Cw_a5 a5 vss {1f*wscale}
Cw_a6 a6 vss {1f*wscale}
Cw_a7 a7 vss {1f*wscale}
Cw_a8 a8 vss {1f*wscale}
Cw_a9 a9 vss {1f*wscale}
Cw_a10 a10 vss {1f*wscale}
Cw_a11 a11 vss {1f*wscale}
Cw_a12 a12 vss {1f*wscale}
Cw_a13 a13 vss {1f*wscale}
Cw_a14 a14 vss {1f*wscale}
Cw_a15 a15 vss {1f*wscale}
Cw_a16 a16 vss {1f*wscale}
Cw_b0 b0 vss {1f*wscale}
Cw_b1 b1 vss {1f*wscale}
Cw_b2 b2 vss {1f*wscale}
Cw_b1r b1r vss {1f*wscale}
Cw_b9r b9r vss {1f*wscale}
Cw_b3 b3 vss {1f*wscale}
Cw_b4 b4 vss {1f*wscale}
Cw_b5 b5 vss {1f*wscale}
Cw_b6 b6 vss {1f*wscale}
Cw_b7 b7 vss {1f*wscale}
Cw_b8 b8 vss {1f*wscale}
Cw_b9 b9 vss {1f*wscale}
Cw_b10 b10 vss {1f*wscale}
Cw_b11 b11 vss {1f*wscale}
Cw_b12 b12 vss {1f*wscale}
Cw_b13 b13 vss {1f*wscale}
Cw_b14 b14 vss {1f*wscale}
Cw_b15 b15 vss {1f*wscale}
Cw_b16 b16 vss {1f*wscale}
Cw_t1 t1 vss {1f*wscale}
Cw_t2 t2 vss {1f*wscale}
Cw_t3 t3 vss {1f*wscale}
Cw_t4 t4 vss {1f*wscale}
Cw_t5 t5 vss {1f*wscale}
Cw_t6 t6 vss {1f*wscale}
Cw_t7 t7 vss {1f*wscale}
.ends
