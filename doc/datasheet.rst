Rivduo lane datasheet
=====================

Rivduo is a simultaneous bidirectional die-to-die lane. One single-ended package wire carries 12.8 Gb/s in each direction at once (UI 78.125 ps), between an accelerator chiplet and its host die. Both ends terminate the line with their driver's own 50 Ω, so the pad carries the sum of the lane's own signal and the far end's. Each of the two half-rate samplers compares the pad with its own reference, which a quarter-scale replica of the driver builds from the lane's own bit. The replica is switched by the same serialised bit as the driver, through a delay that the training logic sets, so the lane's own signal cancels at the sampler input and the far end's signal is left.

The design is pre-layout, on the ASAP7 predictive FinFET models at 0.7 V ±5 %, from −40 to 125 °C. Nothing analog is drawn, so every transistor figure below comes from the schematic with estimated wire loads (0.15 fF on each net inside a cell and 1 fF on each net between cells) and junction areas on every device.

Ports
-----

.. list-table::
   :header-rows: 1

   * - Port
     - Direction
     - Width
     - Timing
     - Meaning
   * - ``pad``
     - inout
     - 1
     - 12.8 Gb/s each way
     - the line, driven and read at once
   * - ``clk_fwd``
     - in
     - 1
     - 6.4 GHz
     - half-rate forwarded clock at CMOS levels
   * - ``ibias``
     - in
     - 1
     - DC
     - 20 µA bench bias current, into the pin
   * - ``reset_n``
     - in
     - 1
     - asynchronous
     - lane reset
   * - ``word_clk``
     - out
     - 1
     - 640 MHz
     - word clock
   * - ``tx_word``
     - in
     - 20
     - ``word_clk``
     - coded mode: two bytes in [15:0] and their K flags in [17:16]; PRBS7 and raw modes: 20 line bits
   * - ``rx_word``, ``rx_valid``
     - out
     - 20, 1
     - ``word_clk``
     - received word, and lane trained and aligned
   * - ``reg_addr``, ``reg_wdata``, ``reg_we``, ``reg_rdata``
     - in, in, in, out
     - 4, 16, 1, 16
     - ``word_clk``
     - register port
   * - ``status``, ``prbs_errors``, ``code_errors``
     - out
     - 8, 16, 16
     - ``word_clk``
     - STATUS register and error counts
   * - ``vdd``, ``vss``
     - supply
     -
     -
     - 0.7 V ±5 %

Registers
---------

.. list-table::
   :header-rows: 1

   * - Address
     - Register
     - Bits
     - Reset
     - Meaning
   * - 0
     - CTRL
     - mode [1:0] (0 coded, 1 PRBS7, 2 raw), role [2], train [3], idle [4], wake [5], soft_reset [6]
     - 0
     - operation; wake and soft_reset are strobes
   * - 1
     - SEGMENTS
     - 5
     - 14
     - driver and replica segments in use
   * - 2, 3
     - REF_LEVEL_EVEN, REF_LEVEL_ODD
     - 7, override [15]
     - 64
     - reference level codes, read back after training
   * - 4, 5
     - REF_GAIN_EVEN, REF_GAIN_ODD
     - 4, override [15]
     - 8
     - reference gain codes
   * - 6
     - REP_DELAY
     - 4, override [15]
     - 8
     - replica delay code
   * - 7
     - DESKEW
     - 7, override [15]
     - 64
     - sampling phase code
   * - 8
     - TIMEOUT
     - 16
     - 8192
     - word clocks per training slot
   * - 9
     - STATUS
     - state [3:0], trained [4], replica_mismatch [5], cal_fail [6], deskew_fail [7], align_fail [8]
     - 0
     - read only
   * - 10, 11
     - PRBS_ERRORS, CODE_ERRORS
     - 16 each, saturating
     - 0
     - cleared on write

Blocks
------

.. list-table::
   :header-rows: 1

   * - Block
     - Cells
     - Function
   * - serialiser
     - ``tspc_dff``, ``ser_mux5``, ``ser_count5``, ``ser_nand2to1``, ``clk_buf``
     - Even and odd 5:1 TSPC load-and-shift chains at 6.4 GHz, loaded by a divide-by-5 counter that also makes ``word_clk`` (1.28 GHz). The odd chain loads half a clock later, so each stream is steady through the half cycle in which the NAND 2:1 passes it.
   * - driver
     - ``drv_predriver``, ``drv_segment``
     - 16 source-series-terminated segments of about 700 Ω. SEGMENTS sets how many drive. Park drives the even segments high and the odd ones low. Gate resistors set the pad edge to about 23 ps.
   * - hybrid
     - ``rep_predriver``, ``rep_segment``, ``rep_delay``, ``rep_load``, ``ref_network``
     - Quarter-scale replica of the driver behind a 4-bit switched-load delay, with a fixed copy of that delay at its middle code in front of the driver. A load fitted to the line's input impedance, and one reference network per sampler with a 4-bit gain code and a 7-bit level code.
   * - samplers
     - ``sa_strongarm``, ``sa_rslatch``
     - Two StrongARM samplers, an NMOS latch with a clocked PMOS-input preamplifier, so that each decides from 0.1 to 0.6 V of common mode. The even one fires on the rising edge of the sampling clock and the odd one on its complement. NOR latches hold each decision for a full clock.
   * - deskew
     - ``dl_cell``, ``dl_decode``, ``dl_out``
     - 16 inverting switched-load cells on the forwarded clock, with a 7-bit code (three thermometer bits and four binary bits), and matched true and complement outputs.
   * - demux
     - ``dmx_shift5``, ``dmx_count5``, ``dmx_reg10``
     - Even and odd 5-bit TSPC shift chains, a 10-bit register and a divide-by-5 counter that makes ``rx_clk_word``.
   * - channel (bench)
     - ``spice/channel.sp``
     - Three coupled 5 mm package microstrips, 20 RLGC sections with skin-effect and dielectric branches and a T line behind them, 150 fF of pad and ESD at each end of each line.

Results
-------

Every figure below is from the schematic (nothing is extracted) unless it says model. The run is ``signoff run signoff/rivduo.toml`` as ``make check`` runs it, whose benches each print their own count of bits or codes. A figure in bold misses its limit, and every miss is listed in ``signoff/pending``.

.. list-table::
   :header-rows: 1

   * - Figure
     - tt
     - ss
     - ff
     - Limit
     - Source
   * - channel loss at 6.4 GHz
     - 3.00 dB
     - 3.00 dB
     - 3.00 dB
     - 2.8 to 3.2 dB
     - channel model
   * - channel impedance at 6.4 GHz
     - 49.8 Ω
     - 49.8 Ω
     - 49.8 Ω
     - 47.5 to 52.5 Ω
     - channel model
   * - NEXT from each neighbour at 6.4 GHz
     - −34.2 dB
     - −34.2 dB
     - −34.2 dB
     - −35 to −33 dB
     - channel model
   * - pulse against the inverse FFT of S21
     - 0.16 %
     - 0.16 %
     - 0.16 %
     - ≤ 5 %
     - channel model
   * - far-end PRBS7 errors received while transmitting
     - **126 of 254**
     - **126 of 254**
     - **bench stops**
     - 0
     - ``lane``
   * - own PRBS7 errors at the far end
     - 0 of 254
     - 0 of 254
     - **bench stops**
     - 0
     - ``lane``
   * - eye height at the sampler input
     - **closed**
     - **closed**
     - **bench stops**
     - ≥ 50 mV at ss
     - ``lane``
   * - eye width at the trip level
     - **0 UI**
     - **0 UI**
     - **bench stops**
     - ≥ 0.4 UI at ss
     - ``lane``
   * - near-end power, both directions active
     - 3.00 mW (0.117 pJ/bit)
     -
     -
     - ≤ 15 mW at tt
     - ``lane``
   * - residual echo after calibration, far end quiet
     - 24.2 mV
     - 16.6 mV
     - 13.3 mV
     - ≤ 25 mV at ss
     - ``echo``
   * - sampler offset after trim, 20 mV applied
     - 2.6 mV
     - 3.4 mV
     - **no figure**
     - ≤ 10 mV
     - ``offset``
   * - the same over eight mismatch seeds (σ 15 mV a device)
     - 8.9 mV
     - 7.5 mV
     - **no figure**
     - ≤ 10 mV
     - ``offset``
   * - largest deskew step
     - 1.73 ps
     - 2.81 ps
     - 1.25 ps
     - ≤ 5 ps at ss
     - ``deskew``, 128 codes
   * - deskew range
     - 139.7 ps
     - 193.7 ps
     - 100.6 ps
     - ≥ 80 ps at ff
     - ``deskew``, 128 codes
   * - lanes of 16 trained and error-free, model with characterised figures
     - **0**
     - **0**
     - **no figure**
     - 16
     - ``model``
   * - closed-loop logic bench
     - 0 failures in 14 cases, 3 failed calibrations flagged
     -
     -
     - 0 failures, ≥ 8 cases, ≥ 1 flagged
     - ``logic``
   * - unknown outputs after reset, Icarus
     - 0 of 184 bits
     -
     -
     - 0
     - ``logic``
   * - routed logic: setup and hold slack, routing violations
     - 99.7 ps setup, 19.4 ps hold, 0 violations
     -
     -
     - ≥ 0 ps, 0
     - ``flow``

In this run no lane trained on the model with the block figures characterised at tt and ss, so the model handed the transistor lane a level code of 1 and the reset deskew code, and the eye at the sampling edge is closed at both corners. The lane's own bits still reached the far end with no error. signoff does not judge the four channel rows, because the passive channel deck never uses the supply that the corners set; the figures in the table are the channel bench's own, the same at every corner. The echo bench searches its codes on the transistors with the logic's bisection and then checks 63 bits on the lane's own edge, with 20 mV on one input device of the replica. The lane and model benches stop at ff because characterising the transmit front end for the model fails at its operating point at −40 °C.

Channel
-------

.. image:: plots/channel_loss.png

The channel model gives 3.00 dB of insertion loss, 49.8 Ω of characteristic impedance (the magnitude, 48.8 − 10.0j Ω at 6.4 GHz) and −34.2 dB of near-end crosstalk from each neighbour at 6.4 GHz, from ``signoff sim signoff/rivduo.toml channel`` (an ngspice ``.ac`` of the SPICE model, every port in 50 Ω). The transient pulse response agrees with the inverse FFT of S21 within 0.16 % of its peak. Note that the line is 64 Ω at 1 GHz, because the conductor loss is high, and S11 is about −14 dB at 6.4 GHz. The plot was generated by ``tools/plot_channel.py``.

Transistor lane
---------------

.. image:: plots/lane_eye.png

The plot shows line minus reference at both samplers of the whole transistor lane at tt, with both directions carrying PRBS7 and both neighbours sending PRBS9 and PRBS11, from one run of ``benches/lane.py`` (schematic, 340 bits each way, 254 far-end bits checked after 60 bits of start-up). That run used the reset codes (level 64, gain 8, replica delay 8, deskew 64) and a far-end phase of 30 ps, not trained codes. The eye is about 150 mV high and 0.6 UI wide, but its centre lies half a UI from the sampling edge, so 60 of the 254 far-end bits were wrong. The lane's own 254 bits arrived at the far end with no error, and the lane drew 4.35 mW from its supply (0.17 pJ a bit over both directions). The plot was generated by ``tools/plot_lane.py``.

The lane bench takes its codes from the logic trained on the model. The model still takes the deskew line's delays from the planned figures (45 ps at code 0, against 358 ps measured at tt), so the deskew code it trains does not put the transistor lane's sampling edge on the eye. Characterising the deskew line into the model is the next step.

Sixteen-lane model
------------------

The model is real-number SystemVerilog for 16 lanes and the forwarded clock, with the real lane logic at both ends, run in Verilator at 16 points a UI. Its sampler carries 1.4 mV rms of input noise and each edge 0.3 ps rms of jitter, from seeded Gaussian streams, so every figure below is an estimate under those assumptions and repeats exactly. The figures come from ``python3 model/run.py --corner C`` with the planned block figures of ``model/planned.py``, not with figures characterised on the transistors. PRBS7 ran 80,000 bits a lane in each direction after training (639,488 near-end decisions a corner).

.. list-table::
   :header-rows: 1

   * - Figure
     - tt
     - ss
     - ff
     - Limit
   * - lanes trained and error-free
     - 16
     - 16
     - 16
     - 16
   * - wake to the first error-free word
     - 25.6 ns
     - 25.6 ns
     - 25.6 ns
     - 40 ns
   * - cold training
     - 76.8 µs
     - 76.8 µs
     - 76.8 µs
     - 4 µs (stretch, unmet)
   * - eye width left with ±35 ps of forwarded-clock skew
     - 0.69 UI
     - 0.63 UI
     - 0.50 UI
     - 0.3 UI (stretch)
   * - eye height at the sampler input
     - 93.6 mV
     - 86.5 mV
     - 107.3 mV
     -

Cold training misses the 4 µs stretch row, because the schedule is six fixed slots of 8192 word clocks at 640 MHz. Latency and calibration need about 4800 words of the first slot and the trim about 3600 at ss, so the slot cannot be halved with the present search lengths.

Within the lane bench and the ``model`` bench, the model takes the channel, driver, replica, reference network and sampler figures from block simulations at the same corner, and the deskew line's delays from the planned figures (see ``signoff/pending``).

Logic
-----

The lane logic is described in ``doc/logic.rst`` and the model in ``doc/model.rst``. The closed-loop logic bench (``make logic-bench``) runs 14 cases around the model at tt, among them a replica that cannot match, a far end that never parks, reset skew between the ends, idle and wake, register overrides and a one-end soft reset. Its last run before this datasheet gave no failures, and the failed-calibration flag was raised in 3 cases. The Icarus reset test checks 184 output bits during reset and for 40 clocks after it, and none is unknown.

The flow runs the kit's stock OpenROAD flow on one lane's logic (``make flow``). It times the routed layout at the kit's slow library (SS, 0.63 V, 100 °C, not 125 °C) and at its fast library, one corner a session, with a 5 % derate.

Budget
------

``model/budget.py`` adds up the eye and the echo. With the planned figures at ss it gives:

.. list-table::
   :header-rows: 1

   * - Eye item at ss
     - mV
   * - far-end inner eye at the sampler input
     - 125.8
   * - residual echo
     - −45.8
   * - NEXT from both neighbours
     - −15.0
   * - eye height
     - 64.9
   * - offset after trim, per side
     - 10.0
   * - noise at 7 sigma, per side
     - 9.8
   * - margin per side
     - 12.7

.. list-table::
   :header-rows: 1

   * - Echo item at ss
     - mV
   * - gain and level quantisation
     - 2.3
   * - replica timing
     - 4.8
   * - reflection of own edges from the far pad
     - 7.6
   * - impedance tail not in the replica load
     - 8.2
   * - total
     - 22.9

Studies not run yet
-------------------

The doubled-wire-load study, the forwarded-clock skew sweep at each corner and the crossed-corner runs have not been run. They are listed in ``signoff/pending``.

Reproducing the figures
-----------------------

Every row of the results table comes from ``make check``, which ends with ``signoff run signoff/rivduo.toml``. One bench at one corner is run with ``signoff sim signoff/rivduo.toml BENCH --corner CORNER``. The lane bench alone is ``make lane``.
