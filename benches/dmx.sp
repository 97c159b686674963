* Demultiplexer testbench
.include $ROOT/spice/demux.sp
vdd vdd 0 {vdd}

* Bench inverter
.subckt bench_inv a y vdd vss
Np y a vdd vdd pmos_lvt l=20n nfin=4
Nn y a vss vss nmos_lvt l=20n nfin=4
.ends

* Clocks through 200 ohm and two inverters, like the deskew line's output stage
vref ref 0 pulse(0 {vdd} 100p 15p 15p 63.125p 156.25p)
vrefb refb 0 pulse({vdd} 0 100p 15p 15p 63.125p 156.25p)
rref ref ref1 {200*rscale}
rrefb refb refb1 {200*rscale}
Xck1 ref1 ck1 vdd 0 bench_inv
Xck2 ck1 clk vdd 0 bench_inv
Xckb1 refb1 ckb1 vdd 0 bench_inv
Xckb2 ckb1 clkb vdd 0 bench_inv

* PRBS7 source, two bits a clock, with the latch delay of the samplers
* The register holds s[n-1] .. s[n-7] of x^7 + x^6 + 1 and steps twice a clock.
.model tobit adc_bridge(in_low={0.4*vdd} in_high={0.6*vdd})
.model toanalog dac_bridge(out_low=0 out_high={vdd} t_rise=15p t_fall=15p)
.model latch d_dff(clk_delay=30p set_delay=1p reset_delay=1p rise_delay=1p fall_delay=1p)
.model seed d_dff(clk_delay=30p set_delay=1p reset_delay=1p rise_delay=1p fall_delay=1p ic=1)
.model xor d_xor(rise_delay=1p fall_delay=1p)
aref [ref refb] [dref drefb] tobit
ax1 [r5 r6] n1 xor
ax2 [r6 r7] n2 xor
ar1 n1 dref null null r1 r1b seed
ar2 n2 dref null null r2 r2b seed
ar3 r1 dref null null r3 r3b seed
ar4 r2 dref null null r4 r4b seed
ar5 r3 dref null null r5 r5b seed
ar6 r4 dref null null r6 r6b seed
ar7 r5 dref null null r7 r7b seed
aodd r1 drefb null null rodd roddb latch
aout [r2 rodd] [se so] toanalog

* Sampler outputs through 200 ohm and two inverters
rse se se1 {200*rscale}
rso so so1 {200*rscale}
Xde1 se1 de1 vdd 0 bench_inv
Xde2 de1 de vdd 0 bench_inv
Xdo1 so1 do1 vdd 0 bench_inv
Xdo2 do1 do vdd 0 bench_inv

* Reset released after 0.5 ns
vrst rsts 0 pwl(0 0 500p 0 520p {vdd})
rrst rsts rst1 {200*rscale}
Xrst1 rst1 rst2 vdd 0 bench_inv
Xrst2 rst2 rst_n vdd 0 bench_inv

* Device under test
Xdut clk clkb rst_n de do q0 q1 q2 q3 q4 q5 q6 q7 q8 q9 word_clk vdut 0 demux

* Logic inputs and wires as load
Xl0 q0 l0 vdd 0 bench_inv
Xl1 q1 l1 vdd 0 bench_inv
Xl2 q2 l2 vdd 0 bench_inv
Xl3 q3 l3 vdd 0 bench_inv
Xl4 q4 l4 vdd 0 bench_inv
Xl5 q5 l5 vdd 0 bench_inv
Xl6 q6 l6 vdd 0 bench_inv
Xl7 q7 l7 vdd 0 bench_inv
Xl8 q8 l8 vdd 0 bench_inv
Xl9 q9 l9 vdd 0 bench_inv
Xlw word_clk lw vdd 0 bench_inv
Cw0 q0 0 {1f*wscale}
Cw1 q1 0 {1f*wscale}
Cw2 q2 0 {1f*wscale}
Cw3 q3 0 {1f*wscale}
Cw4 q4 0 {1f*wscale}
Cw5 q5 0 {1f*wscale}
Cw6 q6 0 {1f*wscale}
Cw7 q7 0 {1f*wscale}
Cw8 q8 0 {1f*wscale}
Cw9 q9 0 {1f*wscale}
Cww word_clk 0 {1f*wscale}
Cwc clk 0 {1f*wscale}
Cwcb clkb 0 {1f*wscale}
Cwde de 0 {1f*wscale}
Cwdo do 0 {1f*wscale}
Cwr rst_n 0 {1f*wscale}

* Demultiplexer supply
vmeas vdd vdut 0
* Start from zero, because the operating point of the dynamic flops does not converge at ss
.options method=gear
.tran 1p 11.5n uic

.control
run
let level = mean(v(vdd)) / 2

* Sample every word at the rising edge of word_clk, skipping the first three
let words = 11
let stream = vector(words * 10)
let w = 0
while w lt words
  let edge = w + 4
  meas tran tword when v(word_clk)=$&level rise=$&edge
  let b = 0
  while b lt 10
    meas tran bit find v(q$&b) at=$&tword
    let index = w * 10 + b
    let stream[index] = bit gt level
    let b = b + 1
  end
  let w = w + 1
end

* Check the PRBS7 recurrence across the received words
let errors = 0
let n = 7
while n lt words * 10
  let expect = stream[n - 6] + stream[n - 7] - 2 * stream[n - 6] * stream[n - 7]
  if stream[n] ne expect
    let errors = errors + 1
  end
  let n = n + 1
end
let ones = mean(stream) * length(stream)
meas tran idut avg i(vmeas) from=2n to=11n
let power_uw = idut * mean(v(vdd)) * 1e6
echo "words = $&words"
echo "bits = $&n"
echo "errors = $&errors"
echo "ones = $&ones"
echo "power_uw = $&power_uw"
.endc
.end
