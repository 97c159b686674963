Lane logic
==========

The lane logic is the digital half of one Rivduo lane. It codes and decodes the 20-bit words, serialises them to 10-bit halves for the transistor serialiser at 1.28 GHz, pairs the received halves again, and trains the hybrid, the samplers and the sampling phase before any data is passed. It is synthesisable SystemVerilog in ``rtl/``, one module a file, with ``lane_logic`` at the top.

Clocks and domains
------------------

Two clocks enter the logic, both at 1.28 GHz and both derived from the forwarded clock, so they have the same rate and an unknown phase. The transmit clock ``tx_clk_word`` is divided by two to give ``word_clk`` at 640 MHz, which runs the core and is also an output. The receive clock ``rx_clk_word`` comes from the demultiplexer counter and clocks only the receive gearbox and the write side of a four-word FIFO. The FIFO carries the received words into the core with Gray pointers through two flops. Reading starts on the first word seen, and because the rates are equal the FIFO then holds two or three words for good.

``reset_n`` clears every flop at once and is released through two flops in each domain. The receive domain can also be restarted alone from the core (see DESKEW below), and then the FIFO's read side is cleared with it.

Ports
-----

============================ ========= ===== =============== =========================================================
Port                         Direction Width Clock           Meaning
============================ ========= ===== =============== =========================================================
``tx_clk_word``              in        1                     1.28 GHz from the transmit divide-by-5
``rx_clk_word``              in        1                     1.28 GHz from the receive demultiplexer counter
``reset_n``                  in        1     asynchronous    lane reset
``word_clk``                 out       1                     640 MHz, ``tx_clk_word`` divided by 2
``tx_word``                  in        20    ``word_clk``    coded mode: bytes in [15:0], K flags in [17:16]; otherwise line bits
``rx_word``                  out       20    ``word_clk``    coded mode: bytes, K flags in [17:16], code errors in [19:18]
``rx_valid``                 out       1     ``word_clk``    lane active and aligned, far end not idle
``reg_addr``, ``reg_wdata``  in        4, 16 ``word_clk``    register address and write data
``reg_we``                   in        1     ``word_clk``    register write
``reg_rdata``                out       16    ``word_clk``    read data, one clock after the address
``status``                   out       8     ``word_clk``    {align or deskew failed, calibration failed, replica mismatch, trained, state}
``prbs_errors``              out       16    ``word_clk``    PRBS7 error count
``code_errors``              out       16    ``word_clk``    8b/10b code error count
``tx_bits``                  out       10    ``tx_clk_word`` launched on the rising edge, bit 0 goes first
``rx_bits``                  in        10    ``rx_clk_word`` captured on the rising edge, bit 0 from the even sampler
``seg_en``                   out       16    static          enabled driver segments, thermometer coded
``park``, ``rep_park``       out       1, 1  static          park driver and replica, park the replica alone
``ref_level_even``, ``_odd`` out       7     static          reference level codes, 64 is no shift
``ref_gain_even``, ``_odd``  out       4     static          replica gain codes, 8 is nominal
``rep_delay``                out       4     static          replica delay code, 8 matches the driver
``deskew``                   out       7     static          sampling-phase delay code
============================ ========= ===== =============== =========================================================

The transmit word is registered at the port, so a word written on one ``word_clk`` edge is encoded in the next clock. Within a transmitted word, bits [9:0] go on the wire before bits [19:10], and within a symbol bit a of the 8b/10b code goes first.

Registers
---------

===== ================= ============================================================ ==========
Index Name              Bits                                                         Reset
===== ================= ============================================================ ==========
0     CTRL              mode [1:0] (0 coded, 1 PRBS7, 2 raw), role [2], train [3],   0
                        idle [4], wake [5], soft_reset [6]
1     SEGMENTS          segment count [4:0]                                          14
2, 3  REF_LEVEL_EVEN,   code [6:0], override [15]                                    64
      REF_LEVEL_ODD
4, 5  REF_GAIN_EVEN,    code [3:0], override [15]                                    8
      REF_GAIN_ODD
6     REP_DELAY         code [3:0], override [15]                                    8
7     DESKEW            code [6:0], override [15]                                    64
8     TIMEOUT           word clocks in a training slot                               8192
9     STATUS            state [3:0], trained [4], replica_mismatch [5],              0
                        cal_fail [6], deskew_fail [7], align_fail [8],
                        deskew_dead [9], slot_done [10], slot [13:11]
10    PRBS_ERRORS       saturating count, cleared by any write                       0
11    CODE_ERRORS       saturating count, cleared by any write                       0
12    SLOT_END          slot number [2:0], ends that slot early                      0
===== ================= ============================================================ ==========

The state field reads 0 reset, 1 LATENCY, 2 ECHO_CAL, 3 DESKEW, 4 ECHO_TRIM, 5 ALIGN, 6 ACTIVE, 7 IDLE, 8 WAKE, 9 ERROR, 10 WAIT and 11 IDLE_WORD.

``wake``, ``soft_reset`` and SLOT_END are strobes and read back as 0. A code register reads back the code in use, which is the trained code unless its override bit is set. While ``train`` is 1 the lane trains and then stays active. Writing ``train`` to 0 or ``soft_reset`` to 1 returns it to reset and clears the flags, while the trained codes stay where they are until they are trained again. The link controller must write ``train`` and ``soft_reset`` to both ends of a link together, with opposite ``role`` bits.

Training
--------

Training runs one schedule at both ends, in slots. A slot ends when the link controller ends it through SLOT_END, or after TIMEOUT word clocks at the latest. Each end spends the first 32 words of a slot parked as a guard.

==== ===================================== =====================================
Slot Role 0                                Role 1
==== ===================================== =====================================
0    LATENCY, then ECHO_CAL                WAIT, parked
1    WAIT, parked                          LATENCY, then ECHO_CAL
2    DESKEW                                DESKEW
3    ECHO_TRIM                             WAIT, parked
4    WAIT, parked                          ECHO_TRIM
5    ALIGN                                 ALIGN
==== ===================================== =====================================

An end that finishes its calibration early parks for the rest of the slot. At the end of slot 5 an aligned lane enters ACTIVE and sets ``trained``. Every level search counts the ones among 32 received bits of each sampler that follow a chosen own-bit history. The two roles send PRBS7 by different polynomials (role 0 by x^7 + x^6 + 1, role 1 by its reciprocal x^7 + x + 1), and the PRBS checker and the DESKEW sweep of an end test the received bits against the other role's polynomial only, so an echo of the lane's own bits never reads as error-free.

LATENCY
  The replica is parked (``rep_park``), so the whole echo reaches the samplers, and the lane sends PRBS7. Every loop latency from 0 to 159 bits is tried on four words, and the one with the fewest disagreements between received and sent bits is kept. More than 30 % disagreement everywhere starts the search again.

ECHO_CAL
  The replica is switched on at delay code 8. ``ref_gain`` is bisected at the phase in use until the trip levels after own 0 and own 1 agree, and ``ref_level`` is set halfway between them, as in ECHO_TRIM. That middle code is also the middle of the parked echo, because the parked replica sits halfway between its two levels. The replica is then parked again, and the own edge is found as the phase at which the ones fraction of the 01 history, read at the middle code, crosses one half. The scan starts at the phase in use and moves in steps of 4 codes away from it (down if the fraction starts above half, up if it starts below), and the last step is halved twice. A scan that reaches code 0 without a crossing is repeated upwards on the next own bit. At the own edge the replica is switched on again and ``rep_delay`` is bisected on the sign of the difference between the trip levels after 01 and 10. No search in ECHO_CAL reaches the parked trip levels, which lie beyond the level range.

ECHO_TRIM
  LATENCY runs again first, at the final phase and after the restart of the receive side, because both can move the latency (a re-paired gearbox moves it by 10 or 20 bits). Then ``ref_gain`` is bisected until the trip levels after own 0 and own 1 agree, and ``ref_level`` is set halfway between them. This trims the sampler offset at both common modes.

DESKEW
  Both ends send PRBS7. The phase is swept in steps of 8 codes and then in single codes over the best coarse run, and the centre of the widest run without a PRBS7 error in four words is kept. A word of all zeros counts as errored, so a quiet far end never passes. At the end of the slot the receive side is restarted (gearbox, demultiplexer word logic and both FIFO pointers), so it starts clean at the final phase.

ALIGN
  Both ends send their comma word, K28.5 followed by D21.5 from role 0 and by D10.2 from role 1. The first K28.5 in a 40-bit window of two received words that is followed by the other role's second symbol fixes the word boundary once it sits at the same offset in four words. An echo of the own comma word therefore never locks.

The sampling phase always moves one code at a time, with one word clock between moves, because a jump of the delay line can shorten a receive word clock. A single step up from code 63 to 64 can still drop a sampling clock edge and slip the receive word boundary, so a DESKEW code that you write in ACTIVE across that step needs the lane trained again. The searches take no received word while the phase is moving.

An overridden code is used as written and is not searched. An overridden DESKEW or REP_DELAY skips the own-edge scan and the delay bisection.

Every level search is a 7-step bisection. The steady levels (three equal own bits) are followed by a check that the code ``CheckCodes - 1`` below the result reads above 90 % ones and the code ``CheckCodes`` above reads below 10 %. A far end that sends data gives about 50 % over a wide range of codes, so the check fails and the search repeats. The edge and delay searches take the bare median, because on the own edge the slope spreads the samples wider than the window.

The design figures of the reference network are parameters of ``echo_cal``:

=============== ======= ==========================================================
Parameter       Default Meaning
=============== ======= ==========================================================
``LevelStepUv`` 2060    designed level step at 0.7 V, uV a code
``CheckUv``     32000   crossing-check distance each side of a result, uV
``MatchUv``     25000   allowed residual of a matched replica, uV
``EdgeStride``  4       codes a step of the own-edge scan
=============== ======= ==========================================================

``CheckCodes`` and ``MatchCodes`` are these distances in level codes, rounded (16 and 12 at the default 2.06 mV, 8 and 6 at 4 mV). The logic counts the window and the allowance in codes, so in volts they follow the chip's own level step, which is smaller than the designed one (datasheet, hybrid row).

The flags are raised as follows. ``replica_mismatch`` is set when a gain or delay bisection ends at an end code (gain 0 or 15, delay 0 or 15) with the residual still asking for more, when the trip levels after own 0 and own 1 stay more than ``MatchCodes`` apart after the gain trim, or when at no delay code tried the trip levels after 01 and 10 came within twice ``MatchCodes`` of each other. A bisection that ends at an end code with the residual not asking for more is a failed search and sets ``cal_fail``, as does a level search that has not passed its check by the end of its slot. A DESKEW sweep whose centre is code 0 or 127, or that finds no error-free run, sets ``deskew_fail``. A sweep that waits ``WordWait`` (64) clocks for a receive word while the phase walk rests stops at once and sets ``deskew_fail`` and ``deskew_dead``: the line passes no clock at that code, and the slot's time-out would otherwise be the only sign. A missing comma sets ``align_fail``. Every flag moves the lane to ERROR, where it is parked until it is reset.

Slot ends
---------

An end sets ``slot_done`` once its part of the slot is over without a flag: at once in WAIT, when its calibration has finished and it has parked, when its DESKEW sweep has ended and the phase walk is at rest, and when ALIGN has locked after the guard. ``slot_done`` holds until the slot ends. A write to SLOT_END is taken only by an end whose ``slot_done`` is set and whose slot number equals the one written. It then ends the slot as the time-out would, and because the end is done no flag is raised. Every other write is dropped, so a write made before the end is done, or one that crosses a time-out, changes nothing.

The link controller reads STATUS at both ends of every lane and writes the common slot number to SLOT_END once both ends of every lane still training show ``slot_done`` in that slot. All lanes of a link leave the slot together, so a calibrating end has the same neighbours as in the fixed schedule. A lane with a flag at either end no longer holds the others, and its unflagged end is written with them whenever it is done in that slot. You must write both ends of a lane within 32 word clocks of each other, because an end that enters ECHO_TRIM calibrates after its guard and needs the far end to have left DESKEW by then. Without SLOT_END writes every slot lasts TIMEOUT word clocks.

Idle and wake
-------------

Setting ``idle`` in ACTIVE sends four idle words (K28.3 twice) in IDLE_WORD and then parks driver and replica, keeping the clocks, the FIFO, the alignment and every code. An end that receives two idle words in a row clears ``rx_valid`` and holds its word boundary, and sets ``rx_valid`` again only after two of the far role's comma words in a row at that boundary. Writing CTRL with ``wake`` set (and ``idle`` clear) un-parks the lane, which sends four comma words and returns to ACTIVE, so no training is repeated. The trained codes, the deskew code above all, hold only near the supply and temperature at which the lane trained, because the deskew line's delay moves with both and nothing tracks it. You must train the lane again after either has moved, and a wake without training assumes that neither has.

Simulation
----------

The testbenches run in Icarus. You run them from the project root:

.. code-block:: sh

   make -f rtl/rtl.mk rtl-lint     # Verilator lint of the whole lane logic
   make -f rtl/rtl.mk rtl-test     # unit testbenches, each ends with PASS or FAIL
   make -f rtl/rtl.mk reset-test   # prints reset_unknown_outputs

``tb_lane_seq`` connects two lane ends through ``tb/loop_standin.sv``, a behavioural stand-in for the analog loop with its own sampler offsets, replica gain and timing errors, a far-end eye and 1.5 mV of noise. It is a check of the sequencer only, so the closed-loop bench around the real-number model remains the judge of training.

Flow
----

``flow/run.sh`` empties ``build/flow`` and runs the stock OpenROAD flow on the ASAP7 platform from synthesis to the final report (no GDS) on two threads (``NUM_CORES`` overrides), then times the routed design with ``flow/lane_logic.sdc`` at the kit's slow (SS, 0.63 V, 100 °C) and fast (FF, 0.77 V, 0 °C) libraries, one corner a session because a divided clock mixes the latencies of corners loaded together. The log names each Liberty file with the supply and temperature from its header, and a table gives each stage's wall and CPU time. It prints ``setup_slack_ps``, ``hold_slack_ps``, ``route_violations``, ``flow_wall_s`` and ``flow_cpu_s``. The build goes to ``build/flow``. The SDC is in ps and derates every cell and net by 5 % early and late. The receive and core clocks are treated as asynchronous at the FIFO, where each crossing is held to one receive period with no hold check.

Results
-------

The figures below come from one run of ``flow/run.sh`` on the routed layout, with parasitics extracted by the flow's final report. The stock flow took 2928 s with two threads on a shared machine. They were taken on the logic before the own-edge scan, the phase walk, the receive restart and the idle word were added, and the flow must be run again on the present logic.

============================== ========== ========== =========
Figure                         Slow       Fast       Reported
============================== ========== ========== =========
setup slack, ps                102.21     276.21     102.21
hold slack, ps                 55.98      17.11      17.11
detailed-route violations                            0
cells after synthesis                                8030
============================== ========== ========== =========

In ``tb_lane_seq`` all 15 cases passed on b3781ee: the stand-in loop trained both ends wherever the case expects it, with fixed slots and with slots ended by the controller, and the first error-free word after the wake write came 24.2 ns later. These are stand-in figures, not model figures.

On the model (``model/run.py --no-skew`` with planned figures on b3781ee, a level step of 2.06 mV at 0.7 V scaled with vdd, and the far ends launched on the own edges), all 16 lanes trained and then ran PRBS7 without error at tt, ss and ff, with no model assertion. The controller ended all six slots of every training before their time-outs. These are model figures.

========================================= ======== ======== ========
Figure                                    tt       ss       ff
========================================= ======== ======== ========
lanes error-free                          16       16       16
training, us                              39.9     38.8     43.0
wake, ns                                  25.6     25.6     25.6
slots ended by the controller             6        6        6
gain codes trained, lowest to highest     4 to 6   1 to 3   8 to 10
========================================= ======== ======== ========

Note that at ss the gain codes sit near the bottom of their range, because the planned replica is about 7 % stronger than the echo there and the gain also absorbs the 16 mV by which the sampler offset changes between its two common modes. In one ss run a far end ended at gain 0 and set ``cal_fail``.

