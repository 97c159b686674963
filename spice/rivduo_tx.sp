* Rivduo transmit side
.subckt rivduo_tx clk_fwd rst_n d0 d1 d2 d3 d4 d5 d6 d7 d8 d9
+ seg0 seg1 seg2 seg3 seg4 seg5 seg6 seg7 seg8 seg9 seg10 seg11 seg12 seg13 seg14 seg15
+ park rep_park rd0 rd1 rd2 rd3
+ le0 le1 le2 le3 le4 le5 le6 ge0 ge1 ge2 ge3 lo0 lo1 lo2 lo3 lo4 lo5 lo6 go0 go1 go2 go3
+ ibias tx_clk_word pad ref_even ref_odd vdd vss

* Serialiser
Xser clk_fwd rst_n d0 d1 d2 d3 d4 d5 d6 d7 d8 d9 tx_clk_word ser_out vdd vss serialiser

* Driver, replica and reference networks
Xfront ser_out seg0 seg1 seg2 seg3 seg4 seg5 seg6 seg7 seg8 seg9 seg10 seg11 seg12 seg13 seg14 seg15
+ park rep_park rd0 rd1 rd2 rd3 le0 le1 le2 le3 le4 le5 le6 ge0 ge1 ge2 ge3 lo0 lo1 lo2 lo3 lo4 lo5 lo6
+ go0 go1 go2 go3 ibias pad ref_even ref_odd vdd vss txfront

* Wires between blocks
Cw_ser ser_out vss {1f*wscale}
Cw_word tx_clk_word vss {1f*wscale}
.ends rivduo_tx
