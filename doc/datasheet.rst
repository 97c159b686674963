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
     - word clocks per training slot at the latest
   * - 9
     - STATUS
     - state [3:0], trained [4], replica_mismatch [5], cal_fail [6], deskew_fail [7], align_fail [8], deskew_dead [9], slot_done [10], slot [13:11]
     - 0
     - read only
   * - 10, 11
     - PRBS_ERRORS, CODE_ERRORS
     - 16 each, saturating
     - 0
     - cleared on write
   * - 12
     - SLOT_END
     - slot [2:0]
     - 0
     - strobe; ends the named slot early at an end whose ``slot_done`` is set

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
     - 16 source-series-terminated segments of about 690 Ω. SEGMENTS sets how many drive. Park drives the even segments high and the odd ones low. Each output gate turns on through 3 kΩ, with a booster that finishes it within the bit, and turns off on a ramp set by a 2-fin device. The turning-on device conducts before the other has turned off, so the near end stays loaded through the edge, and both gates settle within every bit, so every edge starts from the same state. The pad edge is about 12 to 14 ps (20 to 80 %) at tt into 50 Ω and the pad's 150 fF (drv bench).
   * - hybrid
     - ``rep_predriver``, ``rep_segment``, ``rep_delay``, ``rep_load``, ``ref_network``
     - A replica of the driver behind one 4-bit switched-load delay, with a fixed copy of that delay at its middle code in front of the driver. The delay's load units sit on four equal stages in turn, so each code adds the same step to rising and falling edges. Each replica segment holds a full copy of a main segment's gate nodes and drives one quarter-scale output stage into each sampler's reference network, each loaded by a resistive divider to the rails, so the replica node swings about 1.43 times the pad with the pad's time constant. Each reference network has a 7-bit level code, a conductance DAC on the reference node (1.53, 1.72 and 1.90 mV a step at ss, tt and ff, from ``model/characterise.py --only txfront`` on the schematic cells of 45e2702), and a 4-bit gain code that moves units between the replica and a mid-rail pair, so the step does not depend on the gain code. The gain codes span about −9 % to +21 % of the replica step, centred for the on-die resistors' spread against the package line.
   * - samplers
     - ``sa_strongarm``, ``sa_rslatch``
     - Two StrongARM samplers, an NMOS latch with a clocked PMOS-input preamplifier, so that each decides from 0.1 to 0.6 V of common mode. The even one fires on the rising edge of the sampling clock and the odd one on its complement. NOR latches hold each decision for a full clock.
   * - deskew
     - ``dl_cell``, ``dl_seg``, ``dl_decode``, ``dl_split``, ``dl_restore``, ``dl_out``
     - 16 inverting switched-load cells with a 7-bit code (three thermometer bits and four binary bits). The two binary cells are ``dl_cell``, with four weighted enables. The 14 thermometer cells are ``dl_seg``, the same cell with one enable for all eight load units. Each cell carries half of every weight on its first node and half on its second, so no node carries more than four units. A splitter launches an equal pulse on each edge of the forwarded clock, each pulse runs its own copy of the line, and a set-reset latch rebuilds the sampling clock and its complement, so both edges see the same delay. After the first and the ninth cell a pulse restore on each copy sets the pulse back to the width of its own timer from the leading edge alone, because each cell narrows a pulse a little and a narrower pulse loses more.
   * - demux
     - ``dmx_shift5``, ``dmx_count5``, ``dmx_reg10``
     - Even and odd 5-bit TSPC shift chains, a 10-bit register and a divide-by-5 counter that makes ``rx_clk_word``.
   * - channel (bench)
     - ``spice/channel.sp``
     - Three coupled 5 mm package microstrips, 20 RLGC sections with skin-effect and dielectric branches and a T line behind them, 150 fF of pad and ESD at each end of each line.

Results
-------

Every figure below is from the schematic (nothing is extracted) unless it says model. The run is one ``signoff run signoff/rivduo.toml`` on a clean clone of commit fae6f6a, as ``make check`` runs it, whose benches each print their own count of bits or codes. A figure in bold misses its limit, and every miss is listed in ``signoff/pending``.

.. list-table::
   :header-rows: 1

   * - Figure
     - tt
     - ss
     - ff
     - Limit
     - Source
   * - channel loss, impedance, NEXT at 6.4 GHz
     - 3.00 dB, 49.8 Ω, −34.2 dB
     - same
     - same
     - 2.8–3.2 dB, 47.5–52.5 Ω, −35 to −33 dB
     - channel model
   * - far-end PRBS7 errors, transistor lane, trained codes; own bits at the far end
     - 0 of 254; 0 of 254
     - 0 of 254; 0 of 254
     - 0 of 254; 0 of 254
     - 0 in ≥ 254 bits
     - schematic, ``lane``
   * - eye height at the sampler input: simulated; worst case from measured parts (the row takes the smaller)
     - 122.6 mV; 113.7 mV
     - 122.5 mV; 109.8 mV
     - 127.1 mV; 121.7 mV
     - ≥ 50 mV at ss
     - schematic, ``lane``
   * - eye width at the sampler input (smallest of simulated, worst-case and centred)
     - 0.72 UI
     - 0.67 UI
     - 0.78 UI
     - ≥ 0.4 UI at ss
     - schematic, ``lane``
   * - model eye against the transistor lane's, same codes and bits
     - 18.3 %
     - 16.7 %
     - 12.5 %
     - ≤ 20 %
     - model and schematic, ``lane``
   * - residual echo after calibration, far end quiet
     - 7.4 mV
     - 8.6 mV
     - 7.0 mV
     - ≤ 25 mV at ss
     - schematic, ``echo``
   * - residual echo at the codes that the logic trained on the model, lane's sampling instants, far end quiet
     - 19.3 mV
     - 17.6 mV
     - 17.0 mV
     - ≤ 25 mV at ss
     - schematic, ``lane``
   * - sampler offset after trim, 20 mV applied; over 8 seeds
     - 1.7 mV; 4.8 mV
     - 1.8 mV; 2.6 mV
     - 1.7 mV; 6.7 mV
     - ≤ 10 mV
     - schematic, ``offset``
   * - deskew step; range
     - 1.52 ps; 156.6 ps
     - 2.39 ps; 225.7 ps
     - 1.20 ps; 111.2 ps
     - ≤ 5 ps at ss; ≥ 80 ps at ff
     - schematic, ``deskew``
   * - pad crossing after a one-bit run against longer runs, worse of rising and falling
     - 0.04 ps
     - 0.40 ps
     - 0.01 ps
     - ≤ 2 ps (project row)
     - schematic, ``drv``
   * - replica-to-pad skew spread over edges and histories, delay codes 0, 8 and 15
     - 0.20 ps
     - 0.28 ps
     - 0.22 ps
     - ≤ 1 ps (project row)
     - schematic, ``echo``
   * - lanes of 16 trained and error-free; wake to the first error-free word
     - 16; 26.3 ns
     - 16; 26.3 ns
     - 16; 25.6 ns
     - 16; ≤ 40 ns
     - model on characterised figures, ``model``
   * - near-end power, both directions
     - 4.73 mW (0.185 pJ/bit)
     - 
     - 
     - ≤ 15 mW at tt
     - schematic, ``lane``
   * - logic bench failures in 35 cases; unknown outputs after reset
     - 0; 0
     - 
     - 
     - 0; 0
     - ``logic``
   * - routed logic: setup slack, hold slack, violations
     - 82.1 ps, 17.3 ps, 0
     - 
     - 
     - ≥ 0 ps, 0
     - ``flow``, slow and fast libraries

Each clock edge rides its own copy of the line as the leading edge of a pulse, and the bench's power-up run at code 127 prints that pulse's width after the splitter and after each of the 16 cells of both copies (the narrower of its two probe pulses). Two pulse restores, after the first and the ninth cell, set the pulse back to the width of their timers. In the clean-clone CI run of fae6f6a the pulse went from 26.8 ps after the splitter to 38.6 ps after the last cell at tt, 36.0 ps after the splitter to 54.5 ps after the last cell at ss, 20.3 ps after the splitter to 28.2 ps after the last cell at ff. The sampling clock's duty cycle (the odd sampler's instant against the even one's) was 49.29 to 49.52 % at tt, 47.52 to 47.86 % at ss, 50.10 to 50.30 % at ff over the 128 codes, with the bench's forwarded clock reaching the line at 49.57, 48.48 and 50.08 %; the line itself adds -0.44 to -0.08 ps, -1.48 to -0.97 ps, 0.04 to 0.35 ps (tt, ss, ff). At ss that leaves the samplers outside 50 ± 2 %, which ``signoff/pending`` lists. The deskew bench integrates with trapezoidal steps of at most 2 ps. Against gear at 0.5 ps its delays read 1.2 to 2.4 ps long and its steps between codes agree within about 0.1 ps.

Channel
-------

.. image:: plots/channel_loss.png

The channel model gives 3.00 dB of insertion loss, 49.8 Ω of characteristic impedance (the magnitude, 48.8 − 10.0j Ω at 6.4 GHz) and −34.2 dB of near-end crosstalk from each neighbour at 6.4 GHz, from ``signoff sim signoff/rivduo.toml channel`` (an ngspice ``.ac`` of the SPICE model, every port in 50 Ω). The transient pulse response agrees with the inverse FFT of S21 within 0.16 % of its peak. Note that the line is 64 Ω at 1 GHz, because the conductor loss is high, and S11 is about −14 dB at 6.4 GHz. The plot was generated by ``tools/plot_channel.py``.

Transistor lane
---------------

The lane bench (``benches/lane.py``) characterises every block at the corner, trains 16 lanes on the model, and runs the whole transistor lane with lane 0's near-end codes: 20 bits of start-up, then 254 far-end bits checked against the far end's own PRBS7 (x^7 + x + 1), while the lane sends its PRBS7 (x^7 + x^6 + 1) and both neighbours send PRBS9 and PRBS11. Each sampler and the replica carry 20 mV of threshold offset on one input device. The far end's phase is the one the model chose before training, so that its eye centre falls on the lane's own transitions at the samplers, the worst echo phase; the bench prints the miss. The simulated eye is taken at each sampler's own clock edges about its trip level. The worst-case eye adds parts measured apart: the far end's part is its passive run on the channel with one fitted gain on own-transition bits and one on steady bits, each neighbour's part comes from its own passive run, and the own echo is one fitted constant for each of 16 own histories; the bench prints every part and the estimation noise, and the rows take the smaller eye. A 254-bit run proves no low error rate, and ngspice's devices are silent in transient.

In the clean-clone CI run of fae6f6a, with training slots that end once both ends of every lane are done, the logic trained lane 0 on the model to level 73/73, gain 7/7, replica delay 8 and deskew 36 at tt, 80/80, 4/4, 8 and 53 at ss, and 67/66, 11/11, 8 and 45 at ff. The transistor lane then received 254 far-end bits and delivered its own 254 bits with no error at every corner. The simulated eye was 122.6, 122.5 and 127.1 mV and the worst-case eye 113.7, 109.8 and 121.7 mV (tt, ss, ff), and the model read 145.0, 143.0 and 142.9 mV on the same bits and codes, 18.3, 16.7 and 12.5 % above the simulated eye. At ss the fixed schedule of d44d013 had trained level 81/80, gain 5/5 and deskew 67, where the simulated eye was 113.1 mV and the model's 136.6 mV (20.8 %). The model's timing errors (``doc/design_review.rst``, TR-2) are not repaired yet, so the agreement at ss moved with the trained codes and not with a repair of the model. The far-end-quiet echo deck at the trained codes gave 19.3, 17.6 and 17.0 mV at the lane's sampling instants. The bench took 1252, 1157 and 1267 CPU s (tt, ss, ff), of which its own characterisation took 403 to 407 s, its training for the codes 65 to 70 s, the transistor deck 607 to 718 s and the echo deck at the trained codes 49 to 53 s.

The figures of this paragraph are those of the clean-clone CI run of 5ad0a81, before the deskew line's second-node loads and pulse restores and before the slot ends. In that run of 5ad0a81, on the codes that the logic trained on the characterised model, the transistor lane received 254 far-end bits with no error and delivered its own 254 bits to the far end with no error at every corner. At tt (level 73/73, gain 7/7, replica delay 8, deskew 49, far phase 43.8 ps) the simulated eye was 126.4 mV and the worst-case eye 118.3 mV, at 4.64 mW (0.181 pJ a bit over both directions). At ss (level 81/80, gain 5/5, replica delay 8, deskew 67) they were 116.2 and 106.7 mV with a centred width of 0.67 UI, and at ff (level 67/67, gain 11/10, replica delay 8, deskew 57) 124.6 and 119.7 mV. The far end's gain at the pad was 1.11 to 1.12 on own-transition bits and 1.06 to 1.07 on steady bits, the own echo spread 23 to 38 mV across histories, the neighbours 8 mV, and the estimation noise 1.1 to 2.7 mV. The far eye centre fell 2.6 to 3.7 ps from the own transitions. The model, run on the same bits at the same codes, read 146.3, 137.2 and 140.9 mV (15.7, 18.1 and 13.0 % above the transistors), and 164 to 171 mV over its long run. The far-end-quiet echo deck at the lane's trained codes gave 18.7, 21.6 and 17.5 mV at the lane's sampling phase and 9.0 to 10.7 mV on the own edge. The transistor deck cost 8.6 to 9.9 CPU minutes a corner of the bench's 16 to 19, which include the characterisation and the model's main run where the lane bench made them.

Sixteen-lane model
------------------

The model is real-number SystemVerilog for 16 lanes and the forwarded clock, with the real lane logic at both ends, run in Verilator at 16 points a UI. Its sampler carries 1.4 mV rms of input noise and each edge 0.3 ps rms of jitter, from seeded Gaussian streams, so every figure from it is an estimate under those assumptions and repeats exactly. In the ``model`` and ``lane`` benches every block figure comes from the schematic at the same corner, measured by ``model/characterise.py`` inside the bench itself (406, 407 and 403 CPU s at tt, ss and ff in the lane benches of the clean-clone CI run of fae6f6a, and 401, 412 and 410 CPU s in its model benches). Each bench characterises the blocks and trains the model in its own run folder, and neither reads a file of the other. The model bench runs the main run and the skew run. The lane bench trains the 16 lanes once for lane 0's codes, without the skew run and with 200 PRBS7 words after training. PRBS7 runs 80,000 bits a lane in each direction after training.

.. list-table::
   :header-rows: 1

   * - Figure (model, characterised figures, ``model`` bench of the clean-clone CI run of fae6f6a)
     - tt
     - ss
     - ff
     - Limit
   * - lanes trained and error-free (639,488 decisions after training, no error)
     - 16
     - 16
     - 16
     - 16
   * - reset to all 16 lanes trained
     - 42.2 µs
     - 40.6 µs
     - 42.0 µs
     - 4 µs (stretch)
   * - wake to the first error-free word
     - 26.3 ns
     - 26.3 ns
     - 25.6 ns
     - 40 ns
   * - assertions fired
     - 0
     - 0
     - 0
     - 0 (project row)
   * - model eye height after training
     - 158.8 mV
     - 158.6 mV
     - 155.0 mV
     - 
   * - eye width left with ±35 ps of forwarded-clock skew; lanes error-free
     - 0.88 UI; 16
     - 0.88 UI; 16
     - 0.81 UI; 16
     - 0.3 UI (stretch)

On the transistor lane's own bits and codes the model's eye sits 12 to 18 % above the transistors' (``model_agreement``, results table). It takes each transition's own rising or falling step and the far end's gain on own-transition and steady bits.

Training now ends each slot once both ends of every lane still training are done (``SLOT_END``, ``doc/logic.rst``), which halved it from the fixed schedule's 76.8 µs. It still misses the 4 µs stretch row, because at their present search lengths the latency and echo calibration take about 11 µs a slot, the deskew sweep 5.5 µs and each echo trim 7 µs (model at tt, characterised figures).

Logic
-----

The lane logic is described in ``doc/logic.rst`` and the model in ``doc/model.rst``. The closed-loop logic bench (``make logic-bench``) runs 35 cases around the model at tt with planned figures, among them a replica that cannot match, a far end that never parks, reset skew between the ends, idle and wake, register overrides, a one-end soft reset, and the cases of the design review: the own-edge search on a slow line, deskew moves and the receive restart, latency retraining at a far deskew code and after a gearbox flip, ``rx_valid`` with the far end parked, the offset at the extreme trip level, and slots ended by the link controller past a failed lane, with stale and early slot ends dropped. The Icarus reset test checks 184 output bits during reset and for 40 clocks after it. An exhaustive unit bench decodes all 1024 10-bit patterns at both running disparities against a table written from the code's definition.

The flow runs the kit's stock OpenROAD flow on one lane's logic (``make flow``). It times the routed layout at the kit's slow library (SS, 0.63 V, 100 °C, not 125 °C) and at its fast library (FF, 0.77 V, 0 °C), one corner a session, with a 5 % derate.

Crossed corners
---------------

``make crossed-corners`` runs each block's short bench at ss cold (−40 °C), ff hot at low supply (125 °C, 0.665 V), and with the passives crossed against the transistors. Its last recorded run (``doc/crossed_corners.rst``, schematic, 28 runs on commit ba679c6) found every block working at every crossing: the serialiser, samplers and demultiplexer with no wrong bit, the offset bench within its rows (at most 1.8 mV after trim, and 9.1 mV over eight seeds at ss and −40 °C), the echo bench within its row (at most 15.0 mV, at ss with the passives −15 %), and the deskew line with a largest step of at most 1.88 ps and a range of at least 104.9 ps at every crossing. At tt, ff and the ff crossings every thermometer boundary of the line steps back by 0.1 to 0.5 ps (7 non-monotonic codes), which a gear run at 0.5 ps shows too. signoff refuses the passive parameters for the driver's deck, which never names them while its cells do, so at the two passive crossings the driver's figures come from signoff's deck run again with ngspice alone and the parameters set; this is listed in ``signoff/pending``.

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

With the figures that the lane bench characterised on the schematic at each corner (``model/budget.py --params``, over the planned bench levels; ``measured.txt`` of the lane runs of the clean-clone CI run of ba679c6 for unit wire loads, and of the doubled-wire-load study for ``wscale = 2``), the budget sets beside the transistor lane's and the model's eyes as follows.

.. list-table::
   :header-rows: 1

   * - Eye at the sampler input (mV)
     - tt
     - ss
     - ff
     - tt, wscale 2
     - ff, wscale 2
   * - far-end inner eye (budget)
     - 172.7
     - 172.7
     - 172.7
     - 172.7
     - 172.7
   * - residual echo, both sides (budget)
     - −45.2
     - −74.2
     - −74.3
     - −143.8
     - −95.9
   * - NEXT from both neighbours (budget)
     - −20.4
     - −19.4
     - −21.4
     - −20.4
     - −21.4
   * - eye height (budget)
     - 107.1
     - 79.1
     - 77.0
     - 8.5
     - 55.4
   * - margin per side after 10 mV of offset and 7 sigma of noise (budget)
     - 33.8
     - 19.8
     - 18.7
     - −15.5
     - 7.9
   * - transistor lane: simulated eye; peak-distortion eye
     - 72.9; 2.3
     - 68.2; −10.1
     - 53.0; −13.2
     - −17.5; −53.3
     - 79.9; 19.8
   * - model eye at the lane's codes
     - 138.6
     - 144.7
     - 144.6
     - −167.9
     - 147.2

The study gave no figure at ss with doubled loads, for the reason below.

Doubled wire loads
------------------

Nothing analog is drawn on ASAP7, so ``make wire-study`` runs the lane, model, echo, offset and deskew benches again with every wire load doubled (``--at wscale=2``: 0.3 fF on each net inside a cell and 2 fF on each net between blocks) and tabulates each figure of the specification against its value with unit loads (``doc/wire_study.rst``, schematic and model, 15 runs started on aa3d13e, unit-load figures from the clean-clone CI run of ba679c6). The binding rows do not all hold with doubled loads, and each loss is listed in ``signoff/pending``. The table was made before the demultiplexer's fix below.

- At tt the model trains no lane (0 of 16, wake timed out at 200 ns). Lane 0 leaves training with the replica delay at code 0, an end of its range, so the transistor lane received 20 of 254 far-end bits wrong, with a simulated eye of −17.5 mV. The budget's residual echo grows from 45 to 144 mV, so the replica's lag behind the driver with doubled loads lies beyond the delay code's range.
- At ff all 16 model lanes train, and the transistor lane's eye is open (simulated 79.9 mV, peak-distortion 19.8 mV), yet 20 of 254 far-end bits were wrong, all of them odd bits, at the same count as at tt. The demultiplexer bench with doubled loads read 13 of 110 bits wrong at every corner, because each shift-register stage drove the word register and its wire through a 1-fin inverter. With 2 fins there it reads no wrong bit at tt, ss and ff with unit and doubled loads, and the lane at ff with doubled loads, run again on 9546de0, reads 0 of 254 far-end and 0 of 254 own bits wrong (simulated eye 79.9 mV). The lane at tt and the whole study have not been run again.
- At ss the deskew line passes no clock at code 127. In the power-up run each pulse loses about 5 ps a cell and has vanished by the eighth cell, so the deskew bench and the characterisation in the lane and model benches stop there. Four more fins on each cell's output inverter did not change this, because the pulse shrinks at the switched-load node. The offset bench's trip search also ran out of range there.
- The echo residual holds at every corner (8.2 mV at tt, 19.4 mV at ss in a rerun on 05925d7, 7.3 mV at ff), as do the offset after trim, the deskew step and range at tt and ff, and the near-end power (4.18 mW at tt).

The benches themselves needed longer reference table holds, a longer deskew power-up window and a longer echo run with doubled loads (``doc/failures.rst``), which leave the unit-load decks as they were.

Since that table the deskew line carries half of each cell's switched loads on its second node and has two pulse restores (Blocks, ``doc/failures.rst``). With every wire load doubled, the deskew bench's power-up deck at code 127, run on the cells of d44d013 with ngspice alone and ``wscale`` set to 2 in the corner's header, passes both probe pulses at every corner: the narrowest pulse after the first restore is 53 ps at ss, 39 ps at tt and 28 ps at ff, and the restores put out 66 to 67, 46 to 47 and 33 ps. The line has not been run over all 128 codes with doubled loads on these cells, and the study above has not been run again on them, so its table still shows the old line and ``signoff/pending`` keeps both items.

Forwarded-clock skew
--------------------

``make skew-sweep`` characterises the blocks at each corner on the schematic and trains the 16-lane model with every lane's forwarded clock skewed from −50 to +50 ps in 10 ps steps (``doc/skew_sweep.rst``, model, 33 runs started on aa3d13e with the training-trace option, committed later in 2266634, and the make target still uncommitted, 40,000 PRBS bits a checker after training). Every lane trained and ran error-free at every skew and corner, with no code at an end of its range. The worst lane's centred eye width stayed between 0.81 and 0.88 UI at tt, 0.69 and 0.88 UI at ss, and 0.56 and 0.88 UI at ff.

.. image:: plots/skew_sweep.png

Plots
-----

The transistor lane's eye at ss, line minus reference at each sampler folded on its own sampling clock with its trip level (clean-clone CI run of ba679c6, schematic, 269 far-end bits shown of which 254 were checked):

.. image:: plots/lane_eye_ss.png

The margin scan around lane 0's trained codes at tt in the model on characterised figures, every deskew and level code with 3968 decisions each (``tools/margin_scan.py``, on aa3d13e with the training-trace option of 2266634 uncommitted). No error occurs from 22 deskew codes below the trained one to 31 above (59 ps), and from 35 level codes below to 31 above (136 mV). The early end of the deskew span is where the model moves to the next far-end bit, with the eye still 81 mV open:

.. image:: plots/margin_scan.png

Lane 0's training in the model at tt on characterised figures, state and codes against time (``tools/plot_training.py`` on 2266634):

.. image:: plots/training_trace.png

Reproducing the figures
-----------------------

Every row of the results table comes from ``make check``, which ends with ``signoff run signoff/rivduo.toml``. On a clean clone of fae6f6a with an empty HOME the whole CI run ended SIGNOFF PASS after 28.3 minutes of wall time and 170.3 CPU minutes (user and system time of ``.ci/run``), on 8 cores that report 2.45 GHz. Scaled by the clock alone to the 2.0 GHz of the budget that is about 209 CPU minutes and 35 minutes, over the 200 CPU minutes allowed before the faults. Bench by bench this machine ran 1.2 to 1.6 times faster a CPU second than the one that ran 7e54bdc, so the scaling by clock may be optimistic. The run of f54372b, which differs only in a stale row of the pending list, gave the same figures in 29.8 minutes and 179.3 CPU minutes. Each bench prints its own CPU time:

.. list-table::
   :header-rows: 1

   * - Bench (run of fae6f6a)
     - tt
     - ss
     - ff
     - Parts
   * - ``lane``
     - 1252 s
     - 1157 s
     - 1267 s
     - characterisation 403 to 407 s, training for the codes 65 to 70 s, transistor deck 607 to 718 s, echo deck 49 to 53 s
   * - ``model``
     - 555 s
     - 550 s
     - 539 s
     - characterisation 401 to 412 s, main and skew runs 129 to 154 s
   * - ``deskew``
     - 350 s
     - 376 s
     - 435 s
     - 128 codes in 8 runs and the power-up run
   * - ``offset``
     - 235 s
     - 208 s
     - 261 s
     - 25 trip searches
   * - ``echo``
     - 138 s
     - 171 s
     - 142 s
     - 6 runs
   * - ``logic``
     - 214 s
     - 
     - 
     - 35 cases and the reset test, no corner
   * - ``flow``
     - 1684 s
     - 
     - 
     - 17.1 minutes of wall time, of which detailed route 12.9 minutes and 1428 CPU s on 2 threads

The ``drv`` and ``channel`` decks, the netlists, the two model builds and the unit tests take the remaining 11 CPU minutes. The flow and the lane benches start first, because the flow is the run's longest chain. One bench at one corner is run with ``signoff sim signoff/rivduo.toml BENCH --corner CORNER``. The lane bench alone is ``make lane``.
