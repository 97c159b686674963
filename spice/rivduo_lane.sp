* Rivduo lane
.subckt rivduo_lane clk_fwd rst_n d0 d1 d2 d3 d4 d5 d6 d7 d8 d9
+ seg0 seg1 seg2 seg3 seg4 seg5 seg6 seg7 seg8 seg9 seg10 seg11 seg12 seg13 seg14 seg15
+ park rep_park rd0 rd1 rd2 rd3
+ le0 le1 le2 le3 le4 le5 le6 ge0 ge1 ge2 ge3 lo0 lo1 lo2 lo3 lo4 lo5 lo6 go0 go1 go2 go3
+ c0 c1 c2 c3 c4 c5 c6 ibias pad tx_clk_word q0 q1 q2 q3 q4 q5 q6 q7 q8 q9 rx_clk_word vdd vss

Xtx clk_fwd rst_n d0 d1 d2 d3 d4 d5 d6 d7 d8 d9
+ seg0 seg1 seg2 seg3 seg4 seg5 seg6 seg7 seg8 seg9 seg10 seg11 seg12 seg13 seg14 seg15
+ park rep_park rd0 rd1 rd2 rd3
+ le0 le1 le2 le3 le4 le5 le6 ge0 ge1 ge2 ge3 lo0 lo1 lo2 lo3 lo4 lo5 lo6 go0 go1 go2 go3
+ ibias tx_clk_word pad ref_even ref_odd vdd vss rivduo_tx

Xrx clk_fwd rst_n pad ref_even ref_odd c0 c1 c2 c3 c4 c5 c6
+ q0 q1 q2 q3 q4 q5 q6 q7 q8 q9 rx_clk_word vdd vss rivduo_rx

* Wires between blocks
Cw_clk clk_fwd vss {1f*wscale}
.ends rivduo_lane
