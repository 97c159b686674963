Design failures
===============

Each entry gives what failed, its cause and the fix. Entries are kept after the fix.

.. list-table::
   :header-rows: 1
   :widths: 20 40 40

   * - Block
     - Failure and cause
     - Fix
   * - lane bench
     - The far-end check found half its bits wrong on a clean synthetic lane. The bench compared the far-end decisions with too short a span of the sent sequence, because the window starts 72 bits after the first sent bit.
     - The check compares a fixed count of 254 decisions and searches every shift the sent sequence allows.
   * - channel
     - NEXT came out at -38 dB where a lossless estimate gave -33 dB, because the conductor loss is large against the line's inductive reactance at 6.4 GHz (R/ωL about 0.4).
     - The coupling coefficients were raised from 0.03 and 0.02 to 0.066 and 0.046, set by simulation.
   * - channel
     - A four-branch skin-effect fit left one branch near zero.
     - Three branches, within 3.4 % of the conductor's internal impedance up to 20 GHz.
   * - channel tests
     - A lossless-delay test with a trapezoid pulse showed 4.6 % error from cutting the spectrum at 100 GHz.
     - The delay tests use a Gaussian pulse, whose answer is known exactly.
   * - serialiser
     - The operating point failed with a singular matrix, from a capacitor on an unused net of ser_count5.
     - The capacitor was removed.
   * - serialiser
     - The operating point failed with NaN on every node, because TSPC dynamic nodes float at DC.
     - Decks that hold TSPC stages set rshunt=1e10, and the lane deck starts from zero with uic.
   * - serialiser bench
     - The first sampling times were about 30 ps early, so bits were read on their edges (76 mV of margin at tt).
     - The bench samples midway between the measured edges.
   * - serialiser bench
     - A measure loop never ran because its variable was named stop, an ngspice command.
     - The variable was renamed.
   * - driver
     - The pad edge was 7.6 ps at tt, because an FO4 pre-driver switched the output gates too fast.
     - Gate resistors of 16 kΩ (52 kΩ in the replica) give 23 ps.
   * - replica
     - The replica was 7 to 10 ps late at the middle delay code, because the fixed wire loads weigh four times as much on quarter-scale stages.
     - Replica logic at half scale and only its output stage at quarter scale, which leaves -0.55 ps at tt.
   * - replica delay
     - The delay step was 1.18 ps at tt with 0.3 fF load units.
     - Units of 0.08 fF give 0.48 to 0.97 ps a code, which narrows the range to about ±5 ps at tt.
   * - driver bench
     - The operating point did not converge at ff (-40 °C), first from bench MOS capacitors with every terminal tied, then for the whole front end.
     - Inverter loads, a dummy stage, and benches that start with uic. The 200 fF bias-mirror capacitors were dropped because they stretched start-up to nanoseconds.
   * - echo
     - The first design left 40.8 mV of echo at tt, because the line's edges lag the reference after long runs and the search window mixes patterns differently from the final window.
     - Open at 27.0 mV at tt. The ss figure is 24.5 mV.
   * - echo
     - The replica's rise and fall skews split by 3.7 ps at ss against 1.05 ps at tt, because its output stage swings more than the pad and does not track at ss.
     - Open. It sets the ss residual.
   * - lane bench
     - The first lane transient stopped at its operating point with NaN on the clock nets after eight minutes.
     - The lane deck ramps both supplies from zero and starts with uic.
   * - lane bench
     - The lane transient ran at about 5 CPU minutes a nanosecond with the default sparse solver and a 0.5 ps step.
     - KLU and a 1 ps step bring it to about 80 CPU seconds a nanosecond.
   * - model
     - Per-instance loop unrolling cost 1 ms a UI, and a flattened lane logic times 32 took over 30 minutes to build.
     - Change lists, computing only the points a sample needs, and a hierarchical lane block: 0.13 ms a UI for 16 lanes and a build of 1 to 4 minutes.
   * - model harness
     - Register writes right after reset release were lost in the reset synchronisers.
     - The harness waits 10 word clocks after release.
   * - characterisation
     - A reversed source edge gave a segment resistance of -144 Ω.
     - The edge was corrected, and a slow single edge avoids aliasing in the deskew measurement.
   * - lane
     - The first whole-lane run at tt (default codes 64, 8 and 8, deskew 64, far-end phase 30 ps) received 60 of 254 far-end bits wrong, while the lane's own 254 bits arrived error-free at the far end. The sampling instants sat on the far end's edges (simulated eye closed at the sampling edge but 0.63 UI wide elsewhere) and the echo was not trimmed (52 mV of spread).
     - Open. The codes must come from training on the model, whose deskew line is still at planned figures.
   * - samplers
     - Decisions stuck in one state, because the RS latch sat directly on the StrongARM outputs and its own state changed their load, giving more than 5 mV of hysteresis.
     - Output inverters and a NOR latch.
   * - samplers
     - At ss the latch nodes kept 0.62 V after reset once the latch was enlarged, because a one-fin precharge was too weak.
     - Two-fin precharge devices.
   * - samplers
     - Resolving 5 mV took 52 ps at ss with lvt devices.
     - slvt devices, 32.6 ps at ss.
   * - offset bench
     - The trim missed its target by about 8 mV, because the two reference networks share the replica node and each code moves the other reference.
     - Both networks' codes are chosen together and confirmed at DC.
   * - deskew
     - The clock stopped at code 127 at tt, because the transmission-gate channel charge of 0.25 fF load units collapsed the edges (about 45 ps a stage).
     - 0.05 fF units, a 4-fin driver and restoring inverters in every cell.
   * - deskew
     - The operating point failed at ff (-40 °C), from switched-load nodes floating behind off transmission gates.
     - A clamp NMOS on each idle load.
   * - deskew
     - Rise and fall delays differed at ss (17 against 21 ps a cell), which adds up to about 50 ps of duty error over the line.
     - Inverting cells, so neighbouring cells see opposite edges.
   * - deskew
     - A proportional duty-cycle loop settled at 45.5 % at tt and needed several nanoseconds.
     - Removed. Duty restoration came later with a copy of the line for each clock edge (see below).
   * - demux
     - At ss four odd bits of 120 read 1 instead of 0.
     - Fixed by the later entry on the registers' clocks: the dmx bench reads 0 errors in 103 checked bits at tt, ss and ff.
   * - demux bench
     - The bench's checks compared the wrong bits, because > and < redirect output in the ngspice control language.
     - The comparisons use gt, ne and lt.
   * - logic
     - An all-zero received word passed the PRBS7 check, so deskew passed on a parked far end, because zero satisfies the recurrence.
     - A zero word counts as 20 errors.
   * - logic
     - Alternating level and gain trims did not converge and left about 12 mV of offset.
     - Gain is bisected until the trip levels after own 0 and own 1 agree, and the level is set halfway.
   * - logic
     - The replica delay was judged on steady histories and picked code 3 instead of 5 with a 7 % gain error.
     - It uses the sign of the 01 minus 10 trip levels.
   * - logic
     - The receive FIFO lost a word at start-up, because reading started on the first word with two-flop synchronisers on four words.
     - Reading starts at half full and the writer checks for full.
   * - flow
     - Setup failed on word_clk paths by up to 818 ps (latency compare, error counters, spread check).
     - Pipeline registers, a registered port, and both disparities encoded in parallel.
   * - flow
     - The clock tree skipped the word_clk tree because the clock net also drove the port buffer, giving 941 ps of latency.
     - Separate buffers for the core and the port.
   * - flow
     - OpenROAD aborted in timing-driven global placement.
     - GPL_TIMING_DRIVEN = 0.
   * - reference network
     - The level code moved the reference 0.32 to 0.66 mV a step (±21 to 42 mV in all), because the current DAC drove a mid node held near vdd/2 by 300 Ω and by the sources' own output resistance, and only 0.3 to 0.6 of its move reached the reference.
     - A 7-bit resistor DAC drives the mid node: 1.3 to 2.9 mV a step.
   * - reference network
     - The same current DAC wired to the reference node gave only 1.2 to 1.7 mV a step and cut the swing by 19 %, because the wide short-channel sources shunt the reference.
     - Rejected in favour of the resistor DAC.
   * - reference network
     - With the resistor DAC and the old resistors, the echo at ss rose to 29.7 mV and the gain search pinned at code 0, because removing the current sources' shunt raised the gain by about 4 %.
     - The mid-node resistances were scaled by 0.7. The echo at ss is 16.6 mV.
   * - offset bench
     - The trip-point ramps stopped with a time step too small at the bench clock buffer, at 3 ps and 4 ps steps.
     - A run that stops so is repeated with a 2 ps step.
   * - offset bench
     - A short list of 8 codes over 2 passes trimmed badly (4 to 9 mV expected residual).
     - 12 codes over 3 passes.
   * - offset bench
     - At ff (-40 °C) the batched operating point of 26 reference networks does not converge.
     - Every node of the DC deck is shunted with 10 GΩ; a chunk that converged either way gives the same levels within 1 µV.
   * - deskew bench
     - The bench never finished, because the run command in its control block ran the transient once and batch mode ran it again, and each code was held 6 to 9 periods.
     - A quit ends the control block, and the codes are split over eight runs in rising order, two periods a code.
   * - deskew bench
     - Codes run out of order (9 to 15, then 0 to 8) read code 16j up to 5 ps slow at ss, because its edge followed a 15-step jump by half a period, giving a false 5.98 ps step.
     - Codes go up one at a time.
   * - deskew bench
     - The run of codes 96 to 111 failed at ff, because the operating point at that code does not converge.
     - Every run starts at code 0.
   * - demux
     - At ss, odd bits read 1 instead of 0, because each shift register was clocked on the opposite sampler's clock, 6 to 7 ps before its data changed, a hold race.
     - The even register takes the clock, the odd register and the word counter its complement, so each takes its decision on the next edge of its own sampler's clock.
   * - logic on the model
     - Every lane flagged cal_fail, because a 3-code crossing window (12 mV) is tighter than the 45 mV spread that neighbour NEXT and an older own edge's reflection give a quiet far end at ss.
     - The crossing check applies to the steady levels only, over 15 codes; far-end data, near 50 % over about 32 codes, is still rejected.
   * - logic on the model
     - Edge and delay searches retried forever, because on the own edge the slope spreads the samples wider than any window.
     - They take the bare median of the 01 and 10 histories.
   * - logic on the model
     - One- and two-bit filters gave a bimodal spread at ff at the reset phase, from the next own edge.
     - Steady levels need three equal own bits.
   * - logic on the model
     - ECHO_CAL never ran its gain search, because a flag was left set by the delay search, and running it overran the slot.
     - ECHO_CAL centres the level at gain 8, and the gain is searched in ECHO_TRIM at the final phase, with a gain-reach check.
   * - model
     - The planned step tables began with a jump of 16 % of the swing at a UI boundary, because the edge was centred under three sigmas after launch.
     - The planned edge centre is three sigmas after launch.
   * - model
     - The segment count read back as 13 instead of 14, because the codes port was packed past 48 bits.
     - The port carries the segment count.
   * - characterisation
     - At ff (-40 °C) the transmit front-end deck of the model's characterisation stops at its operating point (time step too small at ibias), so the lane and model benches stop at ff.
     - Every characterisation deck starts from zero with uic and ramped supplies, as the lane deck does.
   * - model
     - With the block figures characterised at tt and ss, no lane trains: calibration ends in ERROR and hands level code 1 to the transistor lane. The planned figures train every lane.
     - Open.
   * - lane
     - The eye of the transistor lane at tt is about 150 mV high and 0.6 UI wide but centred half a UI from the sampling edge, because the model trains deskew on the planned delay line (45 ps at code 0, against 358 ps measured).
     - Open. The deskew line's measured delays must go into the model.
   * - decoder
     - The decoder passed 56 never-valid pairs of a 10-bit pattern and a running disparity without a flag, all in the .7 sub-block, because it took the primary and alternate forms of y = 7 (1110/0001 and 0111/1000) as valid after any 6b sub-block. The round-trip bench feeds only codes the encoder makes, so it could not see this.
     - The alternate form is accepted only after the three 6b sub-blocks that need it (and the control codes), and the primary form is flagged after them. tb_dec8b10b_all decodes all 1024 patterns at both disparities against a table generated from the code definition: 56 misses before, 0 after.
   * - txfront
     - A level step of one sampler's reference moved the other reference by about 0.3 of the step, because both networks loaded one replica node through its output resistance of about 150 Ω.
     - Each network has its own replica output stage and load; the replica pre-driver is full scale to drive both.
   * - reference network
     - The level step was 1.3 to 2.9 mV and changed with the gain code, because the gain branches sat between the reference and the DAC's mid node, so the gain code changed both the blend and the DAC's load.
     - The level DAC's conductances go straight onto the reference, and each gain unit moves between the replica and a mid-rail resistor pair of the same conductance, so the node's total conductance holds over gain codes: 2.06 to 2.61 mV a step, within ±2.5 % over gain codes.
   * - reference network bench
     - A transient code sweep with 100 to 150 ps a code gave steps of -37 to +40 times the mean, because the one-fin code inverters were still switching the 64-fin DAC switches when the level was read.
     - 300 ps a code.
   * - lane bench
     - The peak-distortion eye read -266 mV with 214 mV of ISI at the even sampler, because the pulse baseline was taken while the serialiser still toggled the pad after start-up (until about 0.85 ns).
     - The baseline moved clear of start-up.
   * - lane bench
     - A 2 ps time step moved the sampler instants by up to 2.6 ps and line minus reference by up to 23 mV against a 1 ps step on a 4.5 ns deck.
     - The 1 ps step is kept.
   * - echo calibration
     - At a level step of 2.7 mV every end went to ERROR in ECHO_CAL, because the parked trip levels (about ±175 mV) lie beyond the level range of a passive reference.
     - Calibration trims gain and level first, finds the own edge at the trimmed middle code with the replica parked, then bisects the delay there; the mismatch flag comes from searches that end at an end code and from trip levels more than 25 mV apart.
   * - lane logic
     - At ss one near end trained alone while its far end was in cal_fail and received 88 bad words after wake, because ALIGN locked on the echo of its own comma word (both roles sent the same one).
     - Comma words differ by role, and ALIGN accepts only the far role's word.
   * - lane logic
     - Wake failed after the comma change, because the bench wrote CTRL to the far end without the role bit.
     - The role is latched when training starts.
   * - lane logic
     - The model's FIFO level assertion fired at the receive restart, because the write pointer was reset one clock before the read side was cleared.
     - The read side clears on the restart request itself.
   * - model
     - The deskew-move assertion fired at start, because in Verilator the logic's flops hold 0 until the core clock runs and then jump to 64.
     - The monitor waits for the logic's core reset to release.
   * - logic bench
     - The far-deskew case picked an eye 3 codes from code 64, because the sweep took the first widest run.
     - The case uses a delay line that is fine over one eye region, so the final code lies 86 ps from code 64.
   * - logic bench
     - The own-edge case with a 10 % weak replica ended in replica_mismatch at ff (gain 15), because the planned ff replica is already about 4 % weak and the gain range is about ±14 %.
     - The case uses a 5 % weak replica; the flag was correct.
   * - deskew
     - Two copies of the line carrying the clock and its complement from a cross-coupled splitter gave 37 % duty and -19 to -21 ps of odd-sampler offset at ss, codes 112 to 127, because the cells stretch any pulse-width difference (45 % became 41 % and 55 % became 64 % over 16 cells) and the splitter lost 9 ps of high time.
     - An equal pulse for each clock edge runs its own copy of the line, and a set-reset latch at the end rebuilds the clock.
   * - deskew
     - A 4-stage pulse (35 ps) died inside the line at ss, code 127.
     - 8 stages (67 to 69 ps at ss, 40 ps at ff).
   * - deskew
     - The operating point failed at ff (time step too small) because of the bistable output latch.
     - .nodeset on the latch nodes inside dl_out; the lane deck starts with uic and is not affected.
   * - deskew bench
     - The new duty check waited for the trailing edge of the falling-edge pulse, which at ss leaves the binary cells after the next code change, a false failure.
     - The check looks at leading edges only.
   * - flow
     - Setup slack fell to -27.2 ps at the slow library on the PRBS checker's word-error path (reference stream, miss count, lock compare), after the reciprocal polynomial was added, because its serial taps passed through the role select in every unrolled stage.
     - Each polynomial is unrolled apart and selected after, and the miss count is registered one word ahead of the lock logic and the error count.
   * - flow
     - Four threads cost more CPU time than two in global and detailed route for the same routed result, and pin access runs twice (about 13 CPU minutes).
     - Two threads by default; NUM_CORES overrides.
   * - characterisation
     - At ff the reference networks' operating points each needed gmin stepping (about 10 s a point), from floating switched-load nodes in the replica delay.
     - Code tables come from one transient for each replica state, with the codes stepped by PWL sources.
   * - characterisation
     - A code change that flips several bits glitched the reference by about 100 mV, which took about 250 ps to settle at ff.
     - Codes in Gray order, 300 ps after a flip of a high level bit, with a check that each value has settled within 0.3 mV.
   * - characterisation
     - The deskew line's output latch starts either way after uic, so a check that the clock rests low failed at tt.
     - The first change of each sampler clock fixes which period it belongs to.
   * - characterisation
     - The serialiser deck stopped at ff with a time step too small at the net between the two bench clock inverters, also with a 2 ps step and KLU.
     - A 1 fF wire load on that net, as every net between blocks carries.
   * - model
     - With characterised reference tables every far end was flagged at gain 0, because the far end's bench levels (0.45 V swing) met the near end's replica tables (a vdd swing).
     - Far-end reference tables derived from the near end's, scaled to the far end's open-circuit swing and shifted to its pad levels.
   * - offset bench
     - The coarse trip ramp resolves about 6 mV, so trims chosen on it left up to 8.9 mV where 1.2 mV was expected (ss, one seed).
     - A second trim on the fine trip points.
   * - offset bench
     - At ff a trip ramp stopped with a time step too small at the net between the bench clock inverters, also at a 2 ps step. Later runs overran the bench's 30 minutes at tt and ff while stopped ramps were retried. The named node was only the first of a solution that had become NaN: the bench's load inverters had no load on their outputs, gear at 4 ps stopped on the samplers at ff, and the operating point left the latches balanced at the first clock edge. Gear at 4 ps was also up to 5 mV off a 0.5 ps run.
     - A 0.15 fF load on each load inverter, an initial condition that starts each latch decided, trapezoidal steps of at most 2 ps (within 1 mV of 0.5 ps), a counted retry at 1 ps and 0.5 ps as a fallback only, and each reference level solved once for every case. The bench then finished at tt, ss and ff in about 10 CPU minutes with no retry.
   * - echo
     - With the new reference networks the residual at ss is 28.9 mV (even sampler), because the delay bisection ends up to one code (0.8 ps) early and the reference's fall leads its rise by about 1 ps. The bench also drove 14, 16 and 12 segments where the lane drives 12, 15 and 10.
     - The delay search measures the code after the bisection's result too and keeps the one with the smaller timing error, in the logic and in the bench, and the bench takes the lane's segment counts. The echo bench then read 16.95 mV at ss, and 20.6 mV at ss and 14.9 mV at ff with the reference networks of the next entry.
   * - lane bench
     - The peak-distortion eye read larger than the simulated one (88.4 mV against 41.1 mV at tt), because it came from a separate responses deck whose own steps and baseline did not match the PRBS run.
     - The eye is fitted on the PRBS run itself by least squares, with a bound check against the simulated eye, and the responses deck is removed. With 135 samples for 40 unknowns at each sampler the fit's own noise closes the eye by about 38 mV, so the bound is pessimistic.
   * - model
     - On the characterised figures every end at ff raised replica_mismatch with its gain code at 15. The replica's load is on-die resistance (±15 %) and the pad's is the package line, so the replica step falls about 8 % at ff and rises at ss against the echo, and the samplers' trip moves about 15 mV between the two common modes. The gain codes spanned −16 % to +13 % about a middle that was already 6 % short at tt.
     - The fixed replica share is 160 Ω (was 280 Ω) and the replica-side units and parked pairs are 0.65 of their old values, so the codes span about −9 % to +21 % of the old middle. All 16 lanes then train and run PRBS7 error-free in the model at tt (gain 7 to 9) and ff (gain 11 and 12). The level step falls to 2.06 mV at tt, which the logic's LevelStepUv follows.
   * - model
     - At ss 6 of 16 lanes trained on the characterised figures. The replica delay searches ended anywhere from code 0 to 15 while the characterised replica asks for about code 5 and the echo bench finds code 4, and ends whose far end failed then failed their deskew sweep.
     - Counting 64 bits instead of 32 in the own-edge and delay measurements gave 1 lane, with the searches pulled to codes 0 and 1, so the measurement was biased rather than noisy, and that change was taken out again. The cause was the deskew line's delay in the characterisation, which depended on the time step of its decks (code 0 at tt: 383.4 ps with gear at 2 to 4 ps, 374.6 ps at 2 ps, 370.7 ps at 1 ps), so every sampling phase of the model sat about 13 ps late. The deskew decks now take trapezoidal steps of at most 2 ps, as the lane deck does (370.9 ps, within 0.3 ps of gear at 1 ps), and all 16 lanes train and run PRBS7 error-free in the model at tt, ss and ff with the replica delay at code 5 at ss, where the characterised replica asks for about 5.

   * - CI time
     - The clean-clone CI run took about 100 minutes of wall time on 8 cores and well over 200 CPU minutes, above the 200 that a 2-core machine allows.
     - Attempts so far: the lane deck on behavioural sources and trapezoidal steps of at most 2 ps (57 to about 20 CPU minutes a corner, line minus reference within 1 mV rms of gear at 1 ps), the echo deck on the same steps (about 75 to 20 s a run), the offset bench without stopped ramps (tt and ff had overrun 30 minutes, now about 10 CPU minutes a corner), the flow on a fixed two threads with padded detailed placement (44 to 39 CPU minutes), characterisation on KLU and coarser table steps (about 850 to 600 CPU s a corner), the deskew bench from one shared operating point (about 30 to 23 CPU minutes a corner), and the lane bench's training without the skew run. Then the offset bench's fine ramps were replaced by a halving search (about half its time points), the deskew bench moved to trapezoidal steps on a smooth clock source (a fifth fewer points; 3 ps stopped the ff run), and characterisation ended its deskew decks at a bound of the line's delay (about a quarter less). The clean-clone run of aea1636 still took 283 CPU minutes, because the machine ran about 40 % slower per CPU second than in the run of a63ab8d (the same flow 38 against 28 CPU minutes, the same transistor decks 19 to 21 against 13 to 14). The deskew line's thermometer cells were then merged to a third of their devices (``dl_seg``), the echo bench's bisections were replaced by one secant search of every code (four to six runs a corner instead of about sixteen), and the lane, echo and deskew decks were solved to a Newton tolerance of 0.1 mV (7 to 12 % fewer iterations). A Newton tolerance of 0.1 mV in characterisation and the offset bench saved nothing measurable and was left out. The clean-clone run of ba679c6 took 150 CPU minutes and 37 minutes of wall time, which meets the limit.
   * - model
     - The transistor lane's eye sits 70 to 90 mV below the model's at the same codes (ss 84.6 mV against 155 mV, ff 53.3 mV against 145 mV), and the peak-distortion fit on the transistor run finds an echo spread of 85 to 120 mV at the sampling instants. At ff the model trains the replica delay to code 11, where its characterised reference leads the pad by 1.56 ps at code 8 on a rising edge, while the echo bench finds its smallest timing error at code 6. A falling edge in the same characterisation deck leads by only 0.56 ps, and loading the reference with the sampler inputs changes it by under 0.05 ps, so a single rising step does not give the replica timing that the lane's own data sees.
     - Open. The replica's timing must be characterised over both edges and the histories of the lane's data, as the echo bench measures it.
   * - model
     - The model's eye at given codes read -135 mV with 178 wrong decisions at ss on codes at which the trained model had no error, because the eye opened 400 UI after the codes were written and a deskew code far from reset left wrong decisions at its start.
     - The eye opens 4000 UI after the codes are written: 159.6 mV and no wrong decision at the same codes. The ideal-channel eye test, listed as a miss at 0.844 UI since the model's launch and sampling delays were reworked, passes with it too, so that miss had the same cause.
   * - deskew bench
     - At ss and −40 °C (a crossed corner) the bench finds no operating point: gmin, source and transient stepping all fail, in the shared operating-point deck and in each run's own transient.
     - The bench solves no operating point. A first run ramps the supply from zero with uic at code 127 and sends two clock pulses, checks that the output is quiet before them and at rest after them, and its end state is the initial condition of every run. At ss and −40 °C the bench then reads a largest step of 1.62 ps and a range of 177.6 ps, and at tt it gives the same delay as the old start from an operating point.
   * - model bench
     - After the lane bench's training was shortened (no skew run, 200 PRBS words), the model bench, which trains through the same function, printed no skew figure and ran 8000 PRBS7 bits a lane instead of 80,000 (clean-clone CI run of 9d88023).
     - Only the lane bench asks for the shorter training, with a test of both calls.
   * - deskew bench
     - At ff with 0.665 V and 125 °C (a crossed corner) the bench stopped with no edge where one was expected, because each run's end is sized from the line's delay at code 127 by the process letter alone (375 ps for ff), and the line is slower at that supply and temperature.
     - Each run's end is sized from code 127's delay as the power-up run measures it at that corner, and a run fails if the last code's second edge would not fit. At ff with 0.665 V and 125 °C code 127 takes 497 ps, and the bench reads a largest step of 1.25 ps and a range of 130.4 ps.
   * - lane bench
     - On the echo bench's codes at ss (replica delay 4, gains 3, levels 69, where the model trained 5, 5 and 74), with the same deskew code and far phase, the transistor lane still reads a peak-distortion eye of 3.0 mV (simulated eye 87.5 mV, 0 of 254 bits wrong both ways; run outside CI with ``benches/lane.py lane --codes``). The fitted echo spread falls from 86 to 61 mV, but it stays three times the echo bench's worst residual over two-bit histories (20.6 mV), and its extremes are one-sided, so the worst case sits about 28 mV off the trip level.
     - Open. The codes that the model trains explain about 25 mV of the fitted echo spread. The rest comes from own-history terms beyond two bits and from the fit's own noise (about 33 mV over all terms at 3.4 samples a unknown), which a 254-bit run cannot resolve.
   * - CI
     - The project's CI failed the spec check on 3e9389c after 1991 s, where the clean-clone run here of a63ab8d, whose benches are the same, ended SIGNOFF OPEN. The part of the CI output that could be read showed the same figures as here and no failing row, so the cause is not known. The tightest bench limit was the offset bench's 30 minutes, against 13 to 15 minutes of wall time here under load.
     - The offset bench's limit is 60 minutes, as for the other block benches, and every bench prints its CPU time (the echo and logic benches did not), the channel deck the run time that ngspice gives.
   * - characterisation
     - The deskew line's delay at ss came out 41.5 ps at code 96 instead of 666.5 ps, so the model's deskew table at ss was wrong from code 81 to 111. Each sampler clock's period was fixed by its first change after the first pin edge, and stray changes of the line's power-up crossed the line after that edge.
     - Each clock's delay is taken from the start of the regular train of changes, one UI apart, that it ends with, and the first pin edge is never used. The runs also end at a bound of the line's delay at that corner and settle 100 ps instead of 400 ps, about a quarter less CPU time in all.
   * - deskew bench
     - Against gear at 0.5 ps, the bench's delays on gear at 2 ps read about 5 ps long (code 0 at tt: 379.7 against 374.5 ps), and its largest step at tt (1.81 ps, between codes 8 and 9) was noise of the method, where the reference gives 1.22 ps.
     - Trapezoidal steps of at most 2 ps on a smooth clock source with no breakpoints: the delays read 1.2 to 2.4 ps long and the steps agree within about 0.1 ps. Every thermometer boundary then steps back slightly at tt and ff (by 0.1 to 0.5 ps), which the reference shows too. Steps of 3 ps, a third fewer points, moved the figures at ss by under 0.1 ps and 0.15 % but stopped the ff run at code 0 with a timestep too small in the clean-clone CI run of c45f79c, so the bench keeps 2 ps.
   * - offset bench
     - The bench's fine ramps took about 55,000 time points at tt, most of its 10 CPU minutes a corner.
     - Each trip point is found by a halving search on the coarse ramp's grid, moved once a cycle by the sampler's own decision, and the trimmed one by a second search at the fine ramps' slope. The bench then takes about half the CPU time, with every trimmed figure within 0.4 mV of the ramps' at tt, ss and ff.
   * - lane bench
     - At ss, with the model's far phase one UI on from before (76.5 ps), the far-end check read 1 of the lane's own 254 bits wrong (``signoff sim`` of the lane bench at ss, schematic, before the fix below). The check took half the far source away from the far pad, which left up to 229 mV of the far end's own edges there, because the channel and the pad and ESD capacitance slow them. At the best of 16 sampling phases the recovered eye was open by only 2.5 mV.
     - The far end also runs alone on the channel, with the near pad held at half supply through 50 Ω (a passive deck of about 3 CPU s), and its far-pad waveform is taken away, as a far-end hybrid would cancel it. The neighbours' crosstalk stays in. The same run then reads no error at 6 of the 16 phases and 45 mV of margin at the best, and 0 of 254 at tt.
   * - deskew line
     - The 14 thermometer cells of each copy of the line were ``dl_cell`` with all four enables tied together, so each held four enable inverters and eight load branches for one control bit. The line had 1332 of the lane's 2821 devices, and the deskew bench took 1126 CPU s at tt.
     - The thermometer cells are ``dl_seg``, the same cell with one enable inverter of four units and the eight load branches as one branch of eight units, 11 devices instead of 38. The line has 576 devices and the deskew bench takes 488 CPU s at tt. Every delay moved by 0.02 to 0.35 ps, because the one enable node now carries all eight branches on a driver of four units, where the four old nodes carried one, one, two and four branches on one unit each, and the largest step (1.34 ps) and the range (142.5 to 142.8 ps) stay as they were.
   * - deskew bench
     - With the thermometer cells as ``dl_seg``, the power-up run at ff stopped at 1.19 ns with a timestep too small (clean-clone CI run of b28cb23), on gear at 4 ps, so the deskew rows at ff gave no value. Writing the merged branches as eight separate devices, or the loads as single capacitors, stopped at the same instant, so the merge itself is not at fault.
     - The power-up run takes gear at 3 ps, which ran through, as did 2 ps and KLU at 4 ps; it costs about 6 CPU s more. The bench then reads a largest step of 1.11 ps and a range of 101.5 ps at ff, as before the merge.
   * - characterisation
     - At ss with doubled wire loads (``--at wscale=2``) the reference table stopped with setting 92 still moving 0.47 mV at the end of its hold, so the lane and model benches gave no figure there. The holds had been set for unit wire loads.
     - Every hold of the table stretches in proportion to the wire-load scale, which leaves the unit-load decks as they were.
   * - deskew bench
     - At ss with doubled wire loads the power-up run saw no output edge of code 127 within its 1.5 ns window, because the line's delay roughly doubles with its wire loads.
     - The window stretches in proportion to the wire-load scale.
   * - echo bench
     - At ss with doubled wire loads the last sampling instant fell after the end of the run. The pad follows the bench source by 139 ps at ss with unit loads, close to the two UIs that the run kept after its last bit.
     - The run keeps two more UIs after its last bit for each doubling of the wire loads.
   * - deskew line
     - At ss with doubled wire loads the line passes no clock at code 127 (``signoff sim`` of the deskew bench at ss with ``--at wscale=2`` on 05925d7, schematic). In the power-up run each pulse loses about 5 ps a cell, from 73 ps at the line's input to 54 ps after four cells, and none is left after the eighth. Output inverters of 6 and 8 fins instead of 4 moved the edges by under 6 ps and left the pulses dying in the same place, because they shrink at the switched-load node.
     - Open. The line's stages must pass a 78 ps pulse at ss with doubled loads and every load switched in.
   * - replica
     - At tt with doubled wire loads the model trained no lane, and lane 0 ended with the replica delay at code 0 (doubled-wire-load study). The budget on the figures characterised there puts the residual echo at 144 mV against 45 mV with unit loads, so the replica lags the driver by more than the delay code can take out.
     - Open.
   * - demultiplexer
     - At ff with doubled wire loads the transistor lane read 20 of 254 far-end bits wrong with its eye open at both samplers (simulated 79.9 mV), the same count as at tt, all of them odd bits. The demultiplexer bench with doubled loads read 13 of 110 bits wrong at tt, ss and ff alike (0 with unit loads): each shift-register stage drives the next stage, a word-register input and its wire through a 1-fin inverter, and with the wire doubled the word register missed bits.
     - The shift registers' output inverters have 2 fins. The demultiplexer bench then reads 0 of 110 bits wrong at tt, ss and ff with unit and with doubled wire loads (``signoff sim`` of the dmx bench on the working tree after d90fab2, schematic), at 94.8 µW instead of 92.4 µW at tt. The lane at ff with doubled loads on 9546de0 then reads 0 of 254 far-end and 0 of 254 own bits wrong, with the same simulated eye of 79.9 mV.
   * - offset bench
     - At ss with doubled wire loads the bench stopped with a trip point outside its search range (doubled-wire-load study, schematic). The cause was not looked into.
     - Open.
   * - driver segment
     - On the echo bench at ss a rising pad edge after a one-bit run crossed mid-level 18.5 ps earlier than after four or more bits, and a falling one 12.3 ps (13.3 and 11.1 ps at tt, 11.7 and 11.0 ps at ff). Each segment drove both output gates through 16 kΩ in both directions, so a gate covered only 70 to 84 % of its swing in one UI and the output made before it broke by 18 to 27 ps.
     - Each output gate turns off from its rail at once and turns on through the edge-rate resistor. A resistor alone (8 to 16 kΩ) still left the gate 20 to 30 % short after one UI at ss (3.7 ps of spread at a 25.6 ps edge), because of the exponential tail through the Miller plateau, so a small booster across the resistor, gated by the segment's internal output node, finishes the gate once the output has moved, and cross-gated devices return each stack node to its rail every bit. The spread on the ``drv`` bench is then 0.65 ps at ss (1.07 ps with doubled wire loads) and at most 0.37 ps at tt and ff.
   * - driver segment
     - The stack node behind the edge-rate resistor kept charge from the previous edge (159 mV at ss, 725 mV at tt once the resistor had moved), because it was reached only through the resistor.
     - The resistor sits on the rail side of the stack, and the cross-gated reset devices clear the node every bit.
   * - driver pre-driver
     - Its edges moved 0.6 to 0.9 ps with history at ss, because the segments' input charge varied with their internal state.
     - Every stage of ``drv_predriver`` and ``rep_predriver`` is 1.5 times larger.
   * - driver segment
     - Output slices switched in turn, tried for the edge rate, were too slow at ss, because the three-high PMOS stack took 27 ps.
     - Abandoned for the booster across the resistor.
   * - replica load
     - With a capacitor alone as load, the replica edge took 35 ps where the pad took 25 ps, because the node saw only the reference network (about 500 Ω) and swung 1.38 times the pad.
     - A resistive divider to the rails gives the node a DC path, and the replica's output stages are quarter scale in current per fin, so the node has the pad's time constant at 1.37 times its swing.
   * - echo bench
     - The first run of the replica's device-current ratio read 7.5, because it sampled a quarter UI before the pad's crossing, where the driver had already turned off.
     - The currents are sampled half a UI before the crossing.
   * - lane bench, own bits at the far end
     - With the break-before-make driver, the lane at tt read 2 of its own 254 bits wrong at the far end (``signoff sim`` of the lane bench at tt on 921c5c9's cells, schematic), where it had read none with 45 mV of margin. At the best sampling phase the own bits after an own transition spread over 155 mV (rising) and 68 mV (falling) against about 30 mV for steady bits, with a part that follows the far end's bits. The turning-on device conducted late, so the near end was almost open through each own transition: the far end's part at the near pad was 1.7 times its 50 Ω value on transition bits (about 280 Ω of near-end impedance) against 1.2 with the old driver, and the far end's signal reflected there.
     - The driver's dead time was shortened (next entry). The lane's own bits at the far end are read again on the new cells.
   * - lane bench, worst-case eye
     - The least-squares fit of 32 unknowns on 135 samples a sampler read 2.3 mV at tt on the old cells (``--reanalyse`` of a lane run at tt on 6a31545's cells) where the simulated eye was 72.9 mV, because the sum of the fitted terms' magnitudes carries about 25 mV of the fit's own noise.
     - The worst-case eye adds parts measured apart: the far end's passive run with one gain on own transitions and one on steady bits, each neighbour's passive run, and the own echo as a constant per own history. On the same run it reads 57.5 mV with 10.7 mV of estimation noise, which is above its 5 mV aim because the old driver's transition gain depended on the own history (1.07 to 1.36).
   * - echo calibration, LATENCY
     - On the model with a falling edge that mirrors the rising one and the characterised 20 mV sampler offset, 13 of 36 LATENCY trials at the reset deskew code over seeds 1 to 12 found the true latency less 6, with 15 to 21 misses of 80 (logic-bench case on the characterised parked echo at tt). On the own edge one direction of transition reads as the previous bit, so the received bit is the own bit or the one before it, and for x^7 + x^6 + 1 the sum of two adjacent bits is the bit six later, so both latencies score about 25 % misses.
     - Open. With the model's separate rising and falling steps the reset code at tt passes every seed, and the window where the alias can occur is about 0.7 ps wide at tt. Counting misses only on own bits equal to the bit before them would remove it.
   * - driver segment, dead time
     - With the turn-on through 66 kΩ, the near end was almost open through each own transition (far end's share of the pad 2.04 to 2.09 times its settled value within 15 ps of an own crossing on the ``drv`` bench at tt), which broke the lane's own bits at the far end (entry above). The pad also rose in 29.5 ps and fell in 20.8 ps, and rose 4.8 ps later.
     - The turn-on resistors are 3 kΩ, so the turning-on gate passes its threshold before the other device has turned off, and the turn-off devices are 2 rvt fins, whose ramp now sets the pad edge. The far end's share through a transition is 1.19 to 1.23 at every corner with unit and doubled wire loads, the history spread at most 1.23 ps (ss, doubled loads), and the echo bench's residual 10.5, 9.0 and 5.1 mV at ss, tt and ff. Tried on the way: extra charge-sharing capacitance on the stack nodes (share still 1.67), a 1-fin rvt turn-off with 66 kΩ (3.1 ps of history at tt), a 1-fin lvt turn-off with 10 kΩ (5.0 ps of history at ss, 6.8 ps with doubled loads), and stacks gated by data and output to finish the turn-off (2.4 ps at ss with doubled loads).
   * - driver segment, edge rate
     - The pad edge at tt is 11.7 ps rising and 13.8 ps falling (20 to 80 %, ``drv`` bench), against the plan's 25 ps. Every slower turn-off ramp tried failed the history spread of 2 ps at ss.
     - Open. The faster edge steepens the own echo about the sampling instant, which the replica follows (echo bench residual at most 10.5 mV).
   * - model, far phase
     - The far eye centre reached the samplers 13 to 16 ps ahead of the lane's own transitions on the transistors, because the model took the far pulse's peak as the eye centre, and the channel's slow tail puts that peak about 14 ps after the centre.
     - The centre is half a UI after the mean crossing of the far end's PRBS7 sent through the reverse channel step, and the own transitions are the launch delay plus the mean of the reference's rising and falling mid-crossings. The lane bench's miss is then 0.2 to 4.3 ps at every corner (row ``far_centre_miss``).
   * - model, echo steps
     - With the pad's and references' steps measured through the serialiser over long runs, echo trim failed on 11 of 16 lanes at tt and 9 at ss, because the serialiser's fall after a long run comes 3.5 to 5 ps after its rise, which the lane's PRBS7 does not show (0.7 ps at tt).
     - The falling steps come from the deck driven by bench inverters, and the serialiser anchors only the rising launch.
   * - model, gain code
     - The model's eye at ff stood 30 % above the transistor lane's on the same bits, because one reference step shape served every gain code.
     - Characterisation measures the reference's edge delay against its gain code (about 0.12 ps a code), and the model shifts the step by it. The ff figure is then 20.9 % (model runs on the lane's own streams, outside CI).
   * - model, far gain
     - The far gain table ended half a UI after each own edge, where the gain was still 1.73 against 1.09 on steady bits (first repaired driver).
     - The table reaches 1.5 UI after the edge.
   * - characterisation
     - ``ser_launch_ps`` came out as 3.5e11, from a variable name shared with the driver's launch voltage.
     - Renamed; seen in a development run before it reached the model.
   * - replica delay
     - The replica-to-pad skew spread over edges and histories by up to 3.82 ps at code 15 and 1.68 ps at code 0 at ss (0.35 ps at code 8), because ``rep_delay`` held its whole load bank on one node: a rising output was delayed through the first stage's pmos and a falling one through its nmos, so the range over the codes was 14.6 ps rising against 17.7 ps falling at ss, and the loaded node did not settle within a bit at code 15. A 5-fin first stage equalised the ranges at ss and split them at tt.
     - The load units sit on four equal 12-fin stages in turn, so every code step adds one unit on a rising node and one on a falling node, and each bit drives its pass gates from its own inverter pair. The cell alone at ss (16 copies behind the echo bench's source, loaded by the pre-driver) moves 15.62 ps rising and 15.69 ps falling over the codes, and on the ``echo`` bench the spread at codes 0, 8 and 15 is at most 0.34 ps at every corner with unit and doubled wire loads (runs on the cells of this fix). Tried on the way: two loaded nodes (0.89 ps at ss with doubled loads, from edges that did not settle at code 15), and bit inverters of one fin, whose outputs bounced under the coupling of 32 switch gates (code 7 to 8 stepped 1.24 ps rising against 1.47 ps falling). The cell adds 13 to 18 ps of delay to both paths and about 64 µW.
   * - replica gain at ff
     - On the repaired cells the model trains 14 of 16 lanes at ff (model bench at ff on b44569e, model): the gain search runs to codes 13 to 15 and two ends flag ``replica_mismatch``, while the transistor echo bench trims to 11. The replica's resistors and load spread with the on-die resistors against the fixed package line, so its swing is shortest against the echo at ff, and the model reads that corner about two gain codes higher than the transistors, because its trim also takes up the samplers' trip shift between their two common modes.
     - Three attempts. The model's reference delay per gain code came first and moved no code. A stronger fixed share and gain units in ``ref_network`` (150 Ω, units at 0.75 of their values) left the echo bench's codes at 5, 8 and 11 (ss, tt, ff) and its residual at 12.7 mV at ss, because the network is most of the replica node's load and the node's swing fell as much as the share rose. A lighter ``rep_load`` raises the node's swing instead: 1900 Ω a side gave codes 4, 6 and 10 and 2300 Ω gave 3 and 8 (ss, ff). With 2100 Ω (node at 1.43 times the pad at tt) the echo bench trims to 3, 6 and 9, and the model trains all 16 lanes at every corner with gain codes 4, 7 and 11/10 (model benches outside CI, wake 24.8 to 25.6 ns). The replica's current per fin is then 0.83 to 0.86 of a quarter of the main segment's at ss, 0.94 at tt and 1.03 to 1.05 at ff (0.88 to 0.91 and 1.08 to 1.12 at ss and ff before).
   * - CI time, repaired hybrid
     - The clean-clone CI run of 237dfcd took 287 CPU minutes and 47 minutes of wall time, over the 200 CPU minutes that a 2-core machine allows. The lane bench of each corner characterised every block and trained the model (about 17 CPU minutes), and the model bench of the same corner did both again (about 20). The flow took 45 CPU minutes, against 23 to 25 for the same configuration run alone on an idle machine here.
     - The lane and model benches of a corner characterise once and run the model's main run once, in ``build/shared/`` under a lock, keyed by the corner's header, the cell netlists (comment lines left out) and the sources that the two steps read. The lane bench takes lane 0's codes from that run, and the model bench adds only its skew run. The clean-clone run of 5ad0a81 gave the rows' figures of the run of 237dfcd (the same cells) and took 133 CPU minutes and 23 minutes of wall time. Two flow runs on an idle machine, outside CI, found no configuration setting that cut detailed route by more than 5 %: a placement density of 0.45 with two free sites a side left the first routing iteration's 2257 violations (against 2190), which are end-of-line and pin-access rules on M2 rather than congestion (global route peaked at 29 % on M2), and cost 11 % more wire and 2.3 ps of setup slack, so the configuration is unchanged.
   * - deskew line, doubled wire loads
     - With every wire load doubled the deskew line passed no clock at code 127 at ss. The bench's power-up run showed the narrower probe pulse at 61.2 ps after the splitter, 20.1 ps after the fourth cell of the rising-edge line and gone after the fifth. With unit loads it lost 1.43 ps a cell at ss and none at tt and ff. The pulse narrowed at every cell whatever its polarity, which a difference of rise and fall delays would not do, because those alternate from cell to cell: the switched-load node, with eight units on it, had not settled when the trailing edge came, and a narrower pulse loses more. At ss with doubled loads the splitter's eight timing stages also reached the half period, so its pulses took the width of the input's high or low time (51 to 77 ps) instead of their own.
     - Mended in three attempts, each run as the bench's power-up deck at code 127. First: a first stage of 8 fins on the switched-load node of each segment cell. The first probe pulse then kept 72 to 58 ps through all 16 cells at ss with doubled loads, but the second died, and the stronger stage halved the unit delay, so the range at ff fell to 60.6 ps and the step rose to 6.3 ps where the binary cells' units no longer matched the segments'. Not adopted. Second: half of every cell's switched loads moved to its second node, whose stage became 4 fins like the first, so no node carries more than four units and each weight's halves see opposite edges. The loss at ss with unit loads fell from 1.43 to 0.43 ps a cell, but with doubled loads the pulse still died after the seventh cell (about 3 ps a cell). Kept. Third: pulse restores, one-shots that set on a pulse's leading edge and reset from their own timer. A latch shared by the two lines lost the first pulse after power-up, because it could start set; a one-shot whose set won over its reset made each pulse wider than the one that came in (45, 53, 61 and 69 ps after four restores at tt). The adopted restore (``dl_restore``) arms its set only while its timer is low, so its width is the timer's whatever came in, and it starts at rest. One after the first cell and one after the ninth, with the splitter shortened to four stages, keep the narrowest probe pulse at code 127 at 53 ps or more after the first restore at ss with doubled loads (restores 66 to 67 ps wide; 39 ps at tt and 28 ps at ff with doubled loads). A timer of 0.4 fF made them 74 ps wide there, too near the half period of 78 ps for the timer to re-arm before the next pulse, so it is 0.3 fF. The second node's stage and the restores cost the deskew bench about a third more CPU time a run (82.4 against 109.6 CPU s for codes 0 to 15 at tt, run side by side); without the second node's loads the pulse died in the first cell at ss with doubled loads.
   * - model agreement at ss, restored deskew line
     - In the clean-clone CI run of 625c855, the first with the deskew line's second-node loads and pulse restores, the model's eye at ss stood 20.6 % above the transistor lane's (136.9 against 113.5 mV; at most 20 %), where it had been 18.1 % (116.2 mV simulated). The model's eye held and the simulated one fell; its sampling instant lay 3.6 ps from the far eye's centre. The cause is not found yet.
     - Open, listed in ``signoff/pending``. The restore's timer was cut from 0.4 to 0.3 fF afterwards for its own reason (width at ss with doubled loads); the clean-clone run of d44d013 then gave 20.8 % (136.6 against 113.1 mV). With slots that end when their search ends, training at ss lands on level 80/80, gain 4/4 and deskew 53 instead of 81/80, 5/5 and 67, where the clean-clone run of fae6f6a gives 16.7 % (143.0 against 122.5 mV), so the row is met and leaves the pending list. The model's timing errors found by the third review (``doc/design_review.rst``, TR-2) are not repaired by this and stay listed as ``model_timing``.
   * - CI time on a slower machine
     - The clean-clone ``.ci/run`` of 625c855 took 55.8 minutes of wall time and 316 CPU minutes (312.4 user, 3.6 system) on a machine of 8 cores at 2.0 GHz, against 22.5 minutes and 128.6 CPU minutes for 8dbcee6 on the machine of the previous runs. Bench by bench it cost about 1.7 to 2 times as much: lane 37 to 44 CPU minutes a corner (1246 CPU s of them the PRBS deck at tt), deskew 13 to 17, offset 7 to 9, echo 6 to 8, model 4 to 9, logic 6. The deskew line's second-node loads and restores add about a third to the deskew bench's runs (82.4 against 109.6 CPU s for one run of 16 codes at tt, side by side).
     - Open: over the budget of 200 CPU minutes. Cuts in the lane's PRBS deck and characterisation and in the flow are next.

   * - characterisation in shared decks
     - Several copies of the front end or of the deskew line in one deck, sharing only ideal supplies, were meant to cut characterisation's CPU time. Each cost more than the same copies in separate decks: four gain-step copies took 25.7 CPU s in one deck against 22 s in four decks, and five deskew lines (codes 0 to 64) 52.8 s against about 41 s, with 17 % more Newton iterations (2347 against 2009). The whole front end at tt as regrouped copies took 711 CPU s against about 232 s. Device evaluation takes about 92 % of a deck's time (ngspice's own run statistics), every time point evaluates every copy, and the deck iterates until its slowest copy converges. No figure moved; only the cost rose.
     - Each deck keeps one circuit. Characterisation instead simulates only the time it reads: the middle delay and gain codes share one step deck, the step edges come 200 ps after the supply ramp (stretched with heavier wire loads), and the far-end runs stop after their last read instant, with a check that they reach it. That saves about 8 % a corner (side by side with the committed version: 340.4 against 368.1 CPU s at tt, 324.9 against 357.5 at ss, 324.1 against 364.9 at ff), with every figure within 0.01 ps or 2e-5 of its step.
   * - deskew bench in shared decks
     - Running 2, 4 or 8 copies of the deskew line in one deck, one copy a thermometer setting, cost 389.5, 480.8 and 460.3 CPU s for the 128 codes at ss against 295.7 s for one line a deck, for the reason above. Every figure held (delays within 0.01 ps, duty within 0.01 %).
     - The bench keeps one line a deck.
   * - flow settings for detailed route
     - The two costly detailed-route passes are iterations 0 and 1 of the router's own schedule, which rip up and reroute every net (492 and 511 CPU s on an idle machine, leaving 2321 and 159 violations), not a repeated route: the repair after route found no antenna violation, so no second route ran. Synthesis for area (``ABC_AREA``) took 18 % more CPU and 16 % more wall time (9065 cells against 8752, 214 violations after iteration 1 and an extra clean-up pass). A gap of two sites in detailed placement lengthened the routed wires by 13 % and made iteration 0 11 % dearer. A placement density of 0.70 made iterations 0 and 1 6 % dearer and left 235 violations after them. Reusing global route's pin access in detailed route saved 19 CPU s, but only through an argument list that replaces the flow's own.
     - Only antenna repair is skipped, because the kit's LEF files carry no antenna rules and no diode cell; the final antenna check still runs and reports 0. The flow took 1591 against 1620 CPU s on an idle machine with identical routes and slack.
   * - CI time without shared results
     - With every bench characterising and training on its own, the clean-clone run of fae6f6a took 170.3 CPU minutes and 28.3 minutes of wall time on 8 cores that report 2.45 GHz and ended SIGNOFF PASS. Scaled by the clock alone to 2.0 GHz that is about 209 CPU minutes, over the 200 allowed before the faults. Characterisation runs six times a run (403 to 412 CPU s each), the transistor deck three times (607 to 718 s) and the flow once (1684 s). Of the planned cuts, slots that end when their search ends halved training (76.8 to about 42 µs), while shared decks in characterisation and the deskew bench cost more than separate decks (entries above), so only about 8 % of characterisation and 5 % of the deskew bench were cut, by simulating less quiet time. The echo bench's search starts from codes that the search found at each process and ends after two runs (9 to 17 % less).
     - Open. Faster echo calibration, deskew and echo trim searches would cut every model run and serve the 4 µs stretch row, and the transistor deck and characterisation remain the largest parts.
