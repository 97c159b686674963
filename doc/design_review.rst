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
     - Neighbours on PRBS9 and PRBS11. The lane also builds a peak-distortion eye from responses on the same deck, and the rows take the smaller. Width and echo are taken about the trip level.
     - ``lane`` at ss printing both eyes; ``echo`` with and without the offset must agree.
   * - DR-8
     - Exhaustive searches take 3840 to 5376 cycles per end against a 4096-cycle time-out, so ``cal_fail`` trips and cold training takes 11 to 14 µs.
     - serious
     - Bisection (7 steps for level, 4 for gain and delay) at 32 bits a step, coarse then fine deskew, TIMEOUT 8192.
     - Model prints the cycles of each state at each corner, and ``model.training_us``.
   * - DR-9
     - A ladder carrying 20 µA cannot give taps below 150 Ω over 130 mV, and kΩ taps do not settle their kickback in half a cycle.
     - serious
     - The plan's fix was a string carrying ``ibias`` mirrored 50 times (1 mA), taps below 300 Ω, and 3 mW for the hybrid. The built network instead drives its level node from a 7-bit resistor DAC of about 210 Ω, and its reference node stays between 183 and 349 Ω over codes and corners. That change has not had a review of its own yet.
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
