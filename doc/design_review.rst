Design review
=============

The lane plan was reviewed before design work by three independent readings that had only the specification, the plan, the locked limits and the kit notes. Each worked concrete cases through the plan by arithmetic. No circuit was simulated in the review. The table keeps every finding with its fix and the test or run that covers it. A run named here that does not exist yet is listed in ``signoff/pending``.

.. list-table::
   :header-rows: 1
   :widths: 8 30 10 30 22

   * - ID
     - Failing case
     - Severity
     - Fix
     - Test or run
   * - DR-1
     - Echo calibrated mid-bit, where the own edge slopes at 0.3 mV/ps, leaves the replica delay code arbitrary. Deskew can later sample on an own edge (9.4 mV/ps), where a 6 ps error gives 56 mV.
     - blocking
     - ECHO_CAL steps deskew to the own-edge phase and bisects ``rep_delay`` there. ECHO_TRIM searches level and gain again at the final deskew code.
     - ``echo`` bench with the sampling phase on the own edge; model sweep of the far-end phase over one UI at ss and ff.
   * - DR-2
     - ``rep_delay`` at code 0 still adds about 10 ps that the driver path lacks, so the replica is always late (at least 94 mV on an own edge).
     - blocking
     - A fixed copy of the delay cell at its middle code sits in front of the driver, so the codes span about ±8 ps.
     - ``echo`` bench prints the replica-to-pad skew at the chosen code; ``drv`` bench prints the delay of each code.
   * - DR-3
     - One reference code per sampler cannot cancel errors that depend on the lane's own bit: the replica load spreads with ``rscale`` while the line does not, and a complementary sampler shows an NMOS offset at one threshold only.
     - blocking
     - Two codes per sampler, ``ref_level`` and ``ref_gain``, set from the thresholds after near-end 0 and 1. The level code has 7 bits because its step scales with ``rscale``.
     - ``echo`` bench at ss and ff; ``offset`` bench trips at both common modes with the offset on an N and on a P input device.
   * - DR-4
     - If one end leaves reset a slot late, its whole ECHO_CAL sees far-end PRBS, the ones fraction sits at 50 % over a plateau of codes, and no flag is raised.
     - blocking
     - A code is accepted only where the ones fraction crosses from below 10 % to above 90 % within 3 codes, with retries, a guard time and ``cal_fail`` at the slot's end. ``train`` and ``soft_reset`` reach both ends together.
     - Logic bench: reset skew of ±1/2 and ±3/2 slots, a far end that never parks, a one-end soft reset while active.
   * - DR-5
     - The latency search cannot see the echo while the replica cancels it, so the correlation is flat or one bit off.
     - serious
     - ``rep_park`` parks the replica alone during LATENCY, so the sampler sees the full echo.
     - Logic bench: latency found with the 20 mV offset and a good replica equals the model's.
   * - DR-6
     - The 20 mV offset was applied only in the offset bench, so codes found without it are 20 mV wrong and the replica's own offset is missed.
     - serious
     - ``delvtrand`` of 20 mV on one input device of each sampler and of the replica in the lane and echo decks at every corner. The model carries the offsets measured with it.
     - ``lane`` and ``echo`` rows with the offsets in the decks.
   * - DR-7
     - A 254-bit PRBS7 run with every source on PRBS7 repeats every 127 bits and reads a 31 mV eye as 50 mV about half the time. An eye width taken at zero misreads an eye off the trip level.
     - serious
     - Neighbours on PRBS9 and PRBS11. The lane also fits a peak-distortion eye on its PRBS run (far-end, neighbour and own terms by least squares, at least 3 samples an unknown), and the rows take the smaller. Width and echo are taken about the trip level.
     - ``lane`` at ss printing both eyes; ``echo`` with and without the offset must agree.
   * - DR-8
     - Exhaustive searches take 3840 to 5376 cycles per end against a 4096-cycle time-out, so ``cal_fail`` trips and cold training takes 11 to 14 µs.
     - serious
     - Bisection (7 steps for level, 4 for gain and delay) at 32 bits a step, coarse then fine deskew, TIMEOUT 8192.
     - Model prints the cycles of each state at each corner, and ``model.training_us``.
   * - DR-9
     - A ladder carrying 20 µA cannot give taps below 150 Ω over 130 mV, and kΩ taps do not settle their kickback in half a cycle.
     - serious
     - The plan's fix was a string carrying ``ibias`` mirrored 50 times (1 mA), taps below 300 Ω, and 3 mW for the hybrid. The built network instead drives its reference node from a 7-bit conductance DAC, at about 206 Ω at tt. Its own review is in the section on the reference network below.
     - Lane power at typical; kickback settling at the end codes in the ``offset`` bench.
   * - DR-10
     - A lossy line fitted to 50 Ω at 6.4 GHz reads 58 to 67 Ω at 1 GHz, so a resistive replica load leaves a slow echo tail (21 to 46 mV at ff).
     - serious
     - The replica load is fitted to the line's input impedance with a resistor and an RC branch.
     - ``echo`` bench residual by near-end history at each corner.
   * - DR-11
     - 80 ps of deskew at ff is only 1.02 UI, so an eye at the end of the range is split.
     - minor
     - 7-bit code aiming at 100 ps at ff and 4 ps steps at ss. A UI shift swaps even and odd, which ALIGN absorbs.
     - ``deskew`` bench at ss and ff; the model's skew sweep.
   * - DR-12
     - Benches share nothing, so characterisation and training repeat in the model, lane and echo benches: 200 to 230 CPU minutes.
     - minor
     - The model is built once before ``signoff run``; one lane is trained in the lane and echo benches; faults aim at short benches.
     - CPU time of each bench in the CI log.
   * - DR-13
     - NEXT was over-counted in the eye budget, the failed-calibration case was not required by a row, and the flow's slow library is 100 °C, not 125 °C.
     - minor
     - Budget corrected; row ``logic_failed_calibration`` added; the datasheet states the library's temperature.
     - ``model/budget.py`` at each corner; the new row.

Second round
------------

After the first lane landed, the decisions taken from it were read once more by one independent review, by reading and arithmetic against the project's own files. No circuit was simulated in that review and no limit was eased.

.. list-table::
   :header-rows: 1
   :widths: 8 30 10 30 22

   * - ID
     - Failing case
     - Severity
     - Fix
     - Test or run
   * - DR-14
     - The level search checks 7 codes below and 8 above its result, so only about 55 codes each side are usable, while the parked trip levels sit near ±vdd/4 and the 20 mV offset moves one of them further. No lane can measure the parked echo step in level codes.
     - blocking
     - A passive reference reaches at most about ±vdd/4, because it must carry half of the replica node's rail-to-rail swing. Calibration therefore no longer measures the parked step: the mismatch flag is taken from searches that end at an end of their range and from trimmed trip levels that stay more than 25 mV apart at the designed level step.
     - Logic bench case with the 20 mV offset at the extreme trip level; the model trained on characterised figures at every corner.
   * - DR-15
     - The simulated eye width is the widest open run, so a sampler moved 12.5 ps by duty-cycle error still reads 0.45 UI.
     - serious
     - The lane bench prints each sampler's centred width about its actual clock edge, and the eye-width figure takes the smallest width.
     - ``lane`` at ss, open and centred widths of both samplers.
   * - DR-16
     - A restart of the receive logic after deskew re-pairs the gearbox and moves the loop latency by 10 or 20 bits, so ECHO_TRIM sorts samples on the wrong own bits.
     - serious
     - LATENCY runs again at the start of each ECHO_TRIM slot, at the final deskew code and after any restart.
     - Logic bench case where the restart flips the gearbox pairing.
   * - DR-17
     - A circuit fault meant to move a model row must be measured by characterisation and survive training.
     - serious
     - Characterisation now measures the replica delay at five codes, the reference at every level and gain code, and the deskew line at nine codes, so a slip in any of them reaches the model.
     - Not built yet. The planted faults are listed in ``signoff/pending``.
   * - DR-18
     - The CI budget left out the flow and the lane's measured speed (about 80 CPU seconds a simulated nanosecond).
     - serious
     - The lane decks are shorter, characterisation runs once in each bench, and the flow has a floorplan that routes quickly.
     - CPU time of each bench from the CI log, in the datasheet.

Cases from a second reading of the plan
---------------------------------------

A second reading of the plan and the specification gave six cases by reading alone. Each was run on the shortest bench that shows it.

.. list-table::
   :header-rows: 1
   :widths: 8 30 10 30 22

   * - ID
     - Failing case
     - Severity
     - Fix
     - Test or run
   * - C-1
     - At ss, with the replica almost on time and level and gain untrimmed, the own-edge search can stop where both histories have settled and differ only by the replica's gain error, so the delay bisection runs to an end code.
     - serious
     - Gain and level are trimmed first at the phase in use. The own edge is then found with the replica parked, as the phase where the ones fraction of the rising history at the trimmed middle code crosses one half, and the delay is bisected there.
     - Logic bench case ``own_edge_slow_line`` (row ``logic_case_own_edge``). The failure was not reproduced on the old logic at tt.
   * - C-2
     - Large deskew jumps bunch the receive clock's edges, so one word clock falls from 781 ps to about 630 ps and the FIFO pointers can be captured wrong.
     - serious
     - Deskew moves one code at a time with at least one word clock between moves, and the receive logic and both FIFO pointers restart after the last move, before ALIGN.
     - Logic bench case ``deskew_steps_and_restart`` (row ``logic_case_deskew_steps``): 592 faults before the fix, none after; a deskew-move assertion in the model.
   * - C-3
     - ECHO_TRIM sorts samples with a loop latency measured at the reset deskew code, more than one UI from the final one.
     - serious
     - LATENCY runs again at the start of each ECHO_TRIM slot (DR-16).
     - Logic bench cases ``latency_far_deskew`` and ``latency_pairing_flip`` (row ``logic_case_latency_retrain``).
   * - C-4
     - The lane bench left the far-end phase open, so the PRBS and eye rows could pass at an easy phase.
     - serious
     - The model chooses the far-end phase from characterised delays before training, so that the far pulse peaks on the lane's own edges at the pad, and the lane bench places its far source at the same phase from the clock pin.
     - ``lane`` prints the far phase and where the far eye centre and the own transitions fell at each sampler.
   * - C-5
     - Both directions sent the same PRBS7, so a lane that hears its own echo could count as error-free.
     - serious
     - Role 0 sends x^7 + x^6 + 1 and role 1 its reciprocal x^7 + x + 1, in the logic, the model and the lane bench, and each checker uses only the far end's polynomial. Comma words differ by role too.
     - ``tb_prbs`` (each role's checker on its own stream never locks); ``lane`` compares received bits with the far end's sequence only.
   * - C-6
     - ``rx_valid`` stays high while the far end is parked, so noise is delivered as valid words.
     - serious
     - An idle word precedes parking; the receiver clears ``rx_valid`` on it and sets it again after two comma words of the far role at the held boundary.
     - Logic bench case ``rx_valid_far_parked`` (row ``logic_case_parked_valid``): high in 40 of 40 samples before the fix, none after.

Reference network
-----------------

The resistor DAC that replaced the planned mirrored string had a review of its own after its redesign. Each finding has a run on the schematic.

.. list-table::
   :header-rows: 1
   :widths: 8 30 10 30 22

   * - ID
     - Failing case
     - Severity
     - Fix
     - Test or run
   * - RN-1
     - One network's level step moved the other reference by about 0.3 of the step through the shared replica node.
     - serious
     - One replica output stage and load for each network.
     - Characterisation's cross tables: under 10 µV at tt and ff over the other network's whole range.
   * - RN-2
     - The level step depended on the gain code (1.3 to 2.9 mV).
     - serious
     - The level DAC drives the reference node directly, and gain units move between the replica and a mid-rail pair of equal conductance.
     - Characterisation's level and gain tables: within ±2.5 % over gain codes at every corner, with the units before RN-6 (not run again since).
   * - RN-3
     - Kickback from the sampler could fail to settle at the end codes within half a clock.
     - minor
     - None needed: the node is about 206 Ω.
     - Transient with the real sampler load at codes 0 and 127: at most 0.16 mV left after 78 ps at every corner.
   * - RN-4
     - A passive network reaches at most ±vdd/4, so the level range (±130 mV at ss to ±160 mV at ff, 2.06 to 2.50 mV a step) cannot reach the parked trip levels.
     - blocking
     - Calibration no longer needs the parked step (DR-14).
     - Logic bench at 2.06 mV a step; the model trained on characterised figures.
   * - RN-5
     - The reference lags the pad by about 3.2 ps at the middle delay code, from the transmission-gate capacitance on the reference node, which uses 6 of the 8 codes below the middle at ss.
     - serious
     - The delay search compares the last early code with the next one and keeps the smaller timing error, in the logic and in the echo bench. The lag itself stays.
     - ``echo`` at ss: the search settles at code 3 or 4 of 16.
   * - RN-6
     - The gain code ran to its top at ff on every lane, because the replica's load (on-die resistors, ±15 %) spreads against the fixed 50 Ω package line, so the replica step falls about 8 % at ff and rises at ss, and the samplers' trip moves about 15 mV between the two common modes. The range was −16 % to +13 % about a middle code that was already 6 % short at tt.
     - blocking
     - The fixed replica share is 160 Ω (was 280 Ω) and the replica-side units and parked pairs are 0.65 of their old values, so the codes span −8 % to +21 % of the old middle at ss and −10 % to +21 % at ff. The level step falls to 2.06 mV at tt (1.79 at ss, 2.31 at ff).
     - Characterisation of the reference tables at tt, ss and ff; the model trains all 16 lanes at ff at gain codes 11 and 12, and ``echo`` settles at gain codes 3 (ss) and 9 to 10 (ff).

Hybrid repair
-------------

The trained lane's hybrid was read and simulated cell by cell at each corner, and the plan for its repair had one more independent reading by arithmetic. Each finding has a run on the schematic. The figures are from ``signoff sim`` runs of the named bench on the cells of e38d679 unless a row says otherwise.

.. list-table::
   :header-rows: 1
   :widths: 8 30 10 30 22

   * - ID
     - Failing case
     - Severity
     - Fix
     - Test or run
   * - DR-19
     - A true 4:1 replica load would leave the reference short of the echo, because the reference network passes only about 0.75 of the replica node's step, and every lane would flag ``replica_mismatch``.
     - blocking
     - The replica node keeps about 1.43 times the pad's swing on a resistive divider to the rails (2100 Ω a side), with quarter-scale output stages that carry about the main segment's current per fin at its drain voltage.
     - ``echo`` prints the replica device's current and drain voltage against a quarter of the main one's (0.83 to 0.86 at ss, 0.94 at tt, 1.03 to 1.05 at ff, from the spread of the replica's resistors against the fixed line) and the gain codes it trims to (3, 6 and 9 at ss, tt and ff). The model trains gain codes 4, 7 and 11/10 and all 16 lanes at every corner (``model`` at each corner on b8eb5b7's cells, outside CI).
   * - DR-20
     - The replica's gates did not follow the main driver's: its turn-off edges came 5.7 to 6.6 ps early and doubled wire loads moved it 5 ps later, past the delay range at tt.
     - blocking
     - Each replica segment holds a full copy of a main segment's gate nodes (same turn-on resistor, turn-off path, 0.15 fF nets and gate load with dummy fins) and drives one quarter-scale output into each reference network, so each replica pre-driver output carries the main one's load.
     - ``echo`` at every corner with unit and doubled wire loads: spread of the replica-to-pad skew over edges and histories at codes 0, 8 and 15 at most 0.34 ps, with the delay code's zero crossing 3.4 to 5.9 codes from the nearer end (row ``replica_skew_spread``; table below). ``rep_delay`` puts its load units on four stages in turn, so its rising and falling steps are equal at every corner. Logic bench case ``latency_characterised`` runs LATENCY on the parked echo characterised at tt.
   * - DR-21
     - The 32-unknown fit of the peak-distortion eye carried about 28 mV of its own noise, and a remainder taken against the far end's passive run would carry the far end's larger share on transition bits as false echo.
     - serious
     - The worst-case eye fits 18 unknowns a sampler: one far-end gain on own transitions and one on steady bits applied to the far end's passive run, and the own echo as one constant for each of 16 own histories. The neighbours come from their own passive runs, and the far end's pulse from a passive step run. The model takes rising and falling responses and both far gains.
     - ``tests/test_worst_eye.py``; ``lane`` at each corner prints every part and the estimation noise (1.2 to 2.3 mV; row ``worst_case_eye_noise``).
   * - DR-22
     - The deskew line loses the clock at code 127 at ss with doubled wire loads by pulse narrowing at the switched-load node.
     - serious
     - Each cell carries half its switched loads on its second node, two pulse restores (``dl_restore``, after the first and the ninth cell) set each pulse back to the width of their own timers, and the splitter's timing chain has four stages. Deskew stops with ``deskew_fail`` and ``deskew_dead`` once no receive word has come for 64 clocks while the phase rests.
     - ``deskew`` at every corner with unit and doubled wire loads (doubled-wire-load study), printing the pulse width after each cell at code 127; logic bench case ``deskew_dead_code`` (codes 100 to 127 pass no clock in the model, DESKEW left after about 1 us against a slot of 12.8 us).
   * - DR-23
     - The slow-corner budget's rows summed to more than its total, and the far-end inner eye stood in three places with three values.
     - serious
     - ``model/budget.py`` prints each total as the sum of its rows' worsts from characterised figures, with the far end's inner eye from the passive-channel step and the timing row at half the code step plus half the skew spread at the measured slope.
     - ``tests/test_model_budget.py``; the budget at each corner in the datasheet.
   * - DR-24
     - Each segment drove both output gates through 16 kΩ, so the output made before it broke and a pad edge after a one-bit run crossed up to 18.5 ps earlier than after a long run.
     - blocking
     - Both output gates settle within every bit, so every edge starts from the same state: each gate turns on through 3 kΩ with a booster that finishes it once the output has moved, and turns off on a ramp set by a 2-fin device, which sets the pad edge. The plan's break-before-make form (turn-off at once, turn-on through 66 kΩ) left the near end almost open through each transition and broke the lane's own bits at the far end (``doc/failures.rst``), so the turning-on device now conducts before the other has turned off.
     - ``drv`` at every corner with unit and doubled wire loads: history spread at most 0.40 ps with unit loads and 0.70 ps with doubled loads (row ``drv_history``; table below); far end's share of the pad through an own transition 1.19 to 1.23.
   * - DR-25
     - The far end's 150 fF pad returns a dip about 60 ps after each own edge that the replica does not follow.
     - serious
     - Kept in the budget's reflection row. Post-cursor echo taps come after the specification stands.
     - Budget reflection row at each corner; ``echo`` residual at most 8.6 mV at ss.

The ``drv`` and ``echo`` benches were run at each corner with unit and doubled wire loads (``signoff sim`` with ``--at wscale=1`` and ``--at wscale=2``, schematic, on the cells of the commit that adds this table). The history spread is the pad's mid-level crossing after a one-bit run against a run of four or more, worst of rising and falling (at most 2 ps). The skew spread is the replica-to-pad skew over rising and falling edges after short and long runs, worst of codes 0, 8 and 15 (at most 1 ps). The zero margin is the distance of the delay code's zero crossing from the nearer end of its range.

.. list-table::
   :header-rows: 1

   * - Corner
     - Wire loads
     - History spread (ps)
     - Skew spread (ps)
     - Zero margin (codes)
     - Echo residual (mV)
     - Gain codes
   * - tt
     - unit
     - 0.04
     - 0.20
     - 4.3
     - 7.4
     - 6/6
   * - tt
     - doubled
     - 0.06
     - 0.28
     - 5.4
     - 9.7
     - 6/6
   * - ss
     - unit
     - 0.40
     - 0.28
     - 5.1
     - 8.6
     - 3/3
   * - ss
     - doubled
     - 0.70
     - 0.34
     - 5.9
     - 8.3
     - 3/3
   * - ff
     - unit
     - 0.01
     - 0.22
     - 3.4
     - 7.0
     - 9/9
   * - ff
     - doubled
     - 0.02
     - 0.24
     - 4.8
     - 11.9
     - 9/9

Third lane review
-----------------

The third lane review of the plan (Rivduo lane architecture, section Third lane review) read the lane that met every row at unit wire loads but the model's agreement at ss, from its clean-clone CI run of 7e54bdc and a comparison of the model's streams run with the transistor waveform on the same bits. Its five findings are TR-1 to TR-5 below, and the fifth round of the Design review of the lane plan adds two on CI's budget (DR-30, DR-31). A run named here that does not exist yet is listed in ``signoff/pending``.

.. list-table::
   :header-rows: 1
   :widths: 8 30 10 30 22

   * - ID
     - Failing case
     - Severity
     - Fix
     - Test or run
   * - TR-1
     - The lane and model benches of a corner characterised once and trained once in a shared folder under a lock, so a bench's figures could come from another bench's run, and a fault's copy or a single rerun was not judged on its own measurements.
     - blocking
     - The shared folder and its lock are removed. The ``model`` bench characterises the blocks and runs the model, and the ``lane`` bench does the same (training for lane 0's codes without the skew run and with 200 PRBS7 words after training) and goes on to the transistor deck. Each bench writes only into its own run folder.
     - ``tests/test_lane_analysis.py`` (characterisation and training in the bench's folder, no codes fails); the lane and model logs of CI list their own characterisation decks with their CPU times.
   * - TR-2
     - The model's own reference crosses 2.4 to 6.1 ps early and its sampler clock 0.9 to 2.7 ps late against the transistors on the same bits (DR-26).
     - serious
     - Characterisation of both launch edges over PRBS histories through the serialiser, and of the deskew line with the lane's own clock-path loads at both ends of each segment.
     - Not built yet; listed in ``signoff/pending`` (``model_timing``).
   * - TR-3
     - Eye, widths and echo are taken at the sampler clock's mid crossing, 3 to 7 ps before the StrongARM decides (DR-28).
     - serious
     - Every analysis takes the clock crossing plus the clock-to-decision delay, found to 0.25 ps at both common modes.
     - Not built yet; listed in ``signoff/pending`` (``decision_instant``).
   * - TR-4
     - The echo row was judged at the echo bench's own codes and at the own crossing, where the residual is smallest (DR-27).
     - serious
     - The row ``echo_trained`` judges the far-quiet echo at the logic's codes at the lane's sampling instant. The worst over every sampling offset across the UI is to be held at 25 mV at ss by a row of the project (DR-33).
     - ``lane`` prints ``echo_at_codes_mv`` at every corner (CI). The worst-offset row is listed in ``signoff/pending`` (``echo_worst_offset``).
   * - TR-5
     - The forwarded clock's duty error passes to the odd sampler, and one deskew code serves both samplers (DR-29).
     - medium
     - The datasheet states the forwarded clock's duty range over which the odd sampler keeps its width, with an odd-edge trim if that range is under ±3 %.
     - Not built yet; listed in ``signoff/pending`` (``forwarded_duty_range``).
   * - DR-30
     - Without shared results the CI run costs more than the budget: characterisation runs in every lane and model bench, and every model run simulated six fixed training slots of 8192 clocks (76.82 µs) for 6.25 µs of PRBS7.
     - blocking
     - Training slots end once both ends of every lane still training are done (``SLOT_END``, logic-bench case ``slot_end``), the step decks of characterisation run only the time they read, and the flow skips antenna repair. Several bench copies in one deck cost more than separate decks here, so characterisation and the deskew bench keep one circuit a deck (``doc/failures.rst``).
     - CPU time of each bench in the datasheet from a clean-clone run: 170.3 CPU minutes on 8 cores that report 2.45 GHz for the run of fae6f6a (about 209 scaled by the clock to 2.0 GHz, over the 200 of the budget), with the lane bench at 1157 to 1267 CPU s a corner and the model bench at 539 to 555 s. Training takes 40.6 to 42.2 µs (model, characterised figures) against 76.8 µs.
   * - DR-31
     - The wall time ignored the order of the benches: the flow waited about 12 minutes for a slot before its 27 minutes.
     - blocking
     - The flow and the lane benches start first (order of ``signoff/rivduo.toml``).
     - Wall time of the clean-clone run in the datasheet: 28.3 minutes for the run of fae6f6a (about 35 scaled by the clock to 2.0 GHz), with the flow's 17.1 minutes started first.
   * - TC-1
     - The deskew delay is untracked, so codes trained at 25 °C and 0.7 V sample the neighbouring bit at the other corners' supply and temperature (schematic, tt).
     - serious
     - Training again after either has moved (logic guide).
     - None in CI.
