Serialiser testbench: PRBS7 words through the 10:1 serialiser
.include $ROOT/spice/serialiser.sp

* Supplies
Vsupply vdd 0 {vdd}
Vbench vbench 0 {vdd}

* Forwarded clock, 20 ps edges behind two bench inverters
Vclk clk_src 0 PULSE(0 {vdd} 100p 20p 20p 58.125p 156.25p)
Nclk1p clk_mid clk_src vbench vbench pmos_lvt l=20n nfin=4 asej=3.68e-15 adej=3.68e-15 psej=2.72e-7 pdej=2.72e-7
Nclk1n clk_mid clk_src 0 0 nmos_lvt l=20n nfin=4 asej=3.68e-15 adej=3.68e-15 psej=2.72e-7 pdej=2.72e-7
Nclk2p clk clk_mid vbench vbench pmos_lvt l=20n nfin=12 asej=1.104e-14 adej=1.104e-14 psej=8.16e-7 pdej=8.16e-7
Nclk2n clk clk_mid 0 0 nmos_lvt l=20n nfin=12 asej=1.104e-14 adej=1.104e-14 psej=8.16e-7 pdej=8.16e-7
Cclk clk 0 {1f*wscale}

* Reset, released in the clock's low half before source edge 7
Vrst rst_src 0 PWL(0 0 1123.75p 0 1143.75p {vdd})
Rrst rst_src rst_n {1k*rscale}
Crst rst_n 0 {1f*wscale}

* Data sources begin
Vd0 d0_src 0 PWL(0.000p 0 2856.250p 0 2876.250p {vdd} 6762.500p {vdd} 6782.500p 0 7543.750p 0 7563.750p {vdd} 8325.000p {vdd} 8345.000p 0 9887.500p 0 9907.500p {vdd})
Vd1 d1_src 0 PWL(0.000p 0 4418.750p 0 4438.750p {vdd} 6762.500p {vdd} 6782.500p 0 7543.750p 0 7563.750p {vdd} 8325.000p {vdd} 8345.000p 0 9106.250p 0 9126.250p {vdd})
Vd2 d2_src 0 PWL(0.000p 0 2075.000p 0 2095.000p {vdd} 2856.250p {vdd} 2876.250p 0 4418.750p 0 4438.750p {vdd} 7543.750p {vdd} 7563.750p 0 9106.250p 0 9126.250p {vdd} 9887.500p {vdd} 9907.500p 0 10668.750p 0 10688.750p {vdd})
Vd3 d3_src 0 PWL(0.000p 0 2075.000p 0 2095.000p {vdd} 2856.250p {vdd} 2876.250p 0 5200.000p 0 5220.000p {vdd} 5981.250p {vdd} 6001.250p 0 6762.500p 0 6782.500p {vdd} 9887.500p {vdd} 9907.500p 0 10668.750p 0 10688.750p {vdd})
Vd4 d4_src 0 PWL(0.000p 0 2856.250p 0 2876.250p {vdd} 5200.000p {vdd} 5220.000p 0 7543.750p 0 7563.750p {vdd} 9106.250p {vdd} 9126.250p 0 9887.500p 0 9907.500p {vdd})
Vd5 d5_src 0 PWL(0.000p 0 2856.250p 0 2876.250p {vdd} 3637.500p {vdd} 3657.500p 0 5200.000p 0 5220.000p {vdd} 5981.250p {vdd} 6001.250p 0 6762.500p 0 6782.500p {vdd} 8325.000p {vdd} 8345.000p 0 9106.250p 0 9126.250p {vdd} 9887.500p {vdd} 9907.500p 0 10668.750p 0 10688.750p {vdd})
Vd6 d6_src 0 PWL(0.000p 0 1293.750p 0 1313.750p {vdd} 2075.000p {vdd} 2095.000p 0 2856.250p 0 2876.250p {vdd} 5200.000p {vdd} 5220.000p 0 5981.250p 0 6001.250p {vdd})
Vd7 d7_src 0 PWL(0.000p 0 2856.250p 0 2876.250p {vdd} 4418.750p {vdd} 4438.750p 0 9106.250p 0 9126.250p {vdd} 9887.500p {vdd} 9907.500p 0)
Vd8 d8_src 0 PWL(0.000p 0 2075.000p 0 2095.000p {vdd} 2856.250p {vdd} 2876.250p 0 6762.500p 0 6782.500p {vdd} 8325.000p {vdd} 8345.000p 0 9887.500p 0 9907.500p {vdd} 10668.750p {vdd} 10688.750p 0)
Vd9 d9_src 0 PWL(0.000p 0 4418.750p 0 4438.750p {vdd} 5200.000p {vdd} 5220.000p 0 5981.250p 0 6001.250p {vdd} 6762.500p {vdd} 6782.500p 0 7543.750p 0 7563.750p {vdd} 9106.250p {vdd} 9126.250p 0)
Rd0 d0_src d0 {1k*rscale}
Rd1 d1_src d1 {1k*rscale}
Rd2 d2_src d2 {1k*rscale}
Rd3 d3_src d3 {1k*rscale}
Rd4 d4_src d4 {1k*rscale}
Rd5 d5_src d5 {1k*rscale}
Rd6 d6_src d6 {1k*rscale}
Rd7 d7_src d7 {1k*rscale}
Rd8 d8_src d8 {1k*rscale}
Rd9 d9_src d9 {1k*rscale}
Cd0 d0 0 {1f*wscale}
Cd1 d1 0 {1f*wscale}
Cd2 d2 0 {1f*wscale}
Cd3 d3 0 {1f*wscale}
Cd4 d4 0 {1f*wscale}
Cd5 d5 0 {1f*wscale}
Cd6 d6 0 {1f*wscale}
Cd7 d7 0 {1f*wscale}
Cd8 d8 0 {1f*wscale}
Cd9 d9 0 {1f*wscale}
* Data sources end

* Device under test
Xdut clk rst_n d0 d1 d2 d3 d4 d5 d6 d7 d8 d9 word_clk ser_out vdd 0 serialiser

* Loads: pre-driver and replica input on ser_out, logic clock input on word_clk
Nloadp load_out ser_out vbench vbench pmos_lvt l=20n nfin=4 asej=3.68e-15 adej=3.68e-15 psej=2.72e-7 pdej=2.72e-7
Nloadn load_out ser_out 0 0 nmos_lvt l=20n nfin=4 asej=3.68e-15 adej=3.68e-15 psej=2.72e-7 pdej=2.72e-7
Cload ser_out 0 {3f*wscale}
Nwordp word_out word_clk vbench vbench pmos_lvt l=20n nfin=4 asej=3.68e-15 adej=3.68e-15 psej=2.72e-7 pdej=2.72e-7
Nwordn word_out word_clk 0 0 nmos_lvt l=20n nfin=4 asej=3.68e-15 adej=3.68e-15 psej=2.72e-7 pdej=2.72e-7
Cword word_clk 0 {3f*wscale}

* The TSPC stages float at DC, so a weak shunt on every node lets the operating point converge
.option rshunt=1e10
.tran 0.5p 12.1n

.control
run
linearize
* Expected bits begin
let bit_count = 130
let first_boundary = 1.800625e-09
let unit_interval = 7.812500e-11
let power_start = 1.975000e-09
let power_stop = 1.135000e-08
compose expected values 0 0 0 0 0 0 1 0 0 0 0 0 1 1 0 0 0 0 1 0 1 0 0 0 1 1 1 1 0 0 1 0 0 0 1 0 1 1 0 0 1 1 1 0 1 0 1 0 0 1 1 1 1 1 0 1 0 0 0 0 1 1 1 0 0 0 1 0 0 1 0 0 1 1 0 1 1 0 1 0 1 1 0 1 1 1 1 0 1 1 0 0 0 1 1 0 1 0 0 1 0 1 1 1 0 1 1 1 0 0 1 1 0 0 1 0 1 0 1 0 1 1 1 1 1 1 1 0 0 0
* Expected bits end

* Supply power over whole words after start-up
let vhalf = v(vdd)[0]/2
meas tran ser_supply_current avg i(vsupply) from=$&power_start to=$&power_stop
let ser_power_uw = -ser_supply_current*v(vdd)[0]*1e6
echo "ser_power_uw = $&ser_power_uw"

* Word clock after the first counted edge
meas tran word_clk_delay trig v(clk_src) val=$&vhalf rise=8 targ v(word_clk) val=$&vhalf rise=1
let word_clk_delay_ps = word_clk_delay*1e12
echo "word_clk_delay_ps = $&word_clk_delay_ps"

* Find each expected crossing within half a bit of its nominal boundary
let step = time[1] - time[0]
let window = floor(0.45*unit_interval/step)
let edges = 0
let missing = 0
let earliest = 1
let latest = -1
let total = 0
let n = 1
while n < bit_count
  if expected[n] ne expected[n - 1]
    let edges = edges + 1
    let boundary = first_boundary + n*unit_interval
    let i = floor(boundary/step) - window
    let last = i + 2*window
    let found = 0
    while i < last
      let before = v(ser_out)[i] - vhalf
      let after = v(ser_out)[i + 1] - vhalf
      if found eq 0
        if before*after le 0
          if before ne after
            let offset = (i + before/(before - after))*step - boundary
            let total = total + offset
            if offset lt earliest
              let earliest = offset
            end
            if offset gt latest
              let latest = offset
            end
            let found = 1
          end
        end
      end
      let i = i + 1
    end
    if found eq 0
      let missing = missing + 1
    end
  end
  let n = n + 1
end
let mean_offset = total/(edges - missing)
let ser_jitter_pp_ps = (latest - earliest)*1e12
let ser_edge_offset_ps = mean_offset*1e12
let ser_eye_width_ps = unit_interval*1e12 - ser_jitter_pp_ps
echo "ser_edges = $&edges"
echo "ser_missing_edges = $&missing"
echo "ser_jitter_pp_ps = $&ser_jitter_pp_ps"
echo "ser_edge_offset_ps = $&ser_edge_offset_ps"
echo "ser_eye_width_ps = $&ser_eye_width_ps"

* Sample every bit at the middle between its measured edges
let errors = 0
let margin = 1
let n = 0
while n < bit_count
  let index = floor((first_boundary + mean_offset + (n + 0.5)*unit_interval)/step + 0.5)
  let level = v(ser_out)[index]
  let bit = level gt vhalf
  if bit ne expected[n]
    let errors = errors + 1
  end
  let distance = abs(level - vhalf)
  if distance lt margin
    let margin = distance
  end
  let n = n + 1
end
let ser_margin_mv = margin*1000
echo "ser_errors = $&errors"
echo "ser_bits = $&bit_count"
echo "ser_margin_mv = $&ser_margin_mv"

* First bit of word 0 after the counted clock edge
meas tran counted_edge when v(clk_src)=$&vhalf rise=8
let ser_first_bit_ps = (first_boundary + mean_offset - counted_edge)*1e12
echo "ser_first_bit_ps = $&ser_first_bit_ps"
.endc

.end
