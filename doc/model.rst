Lane model
==========

The lane model is real-number SystemVerilog for sixteen lanes and the forwarded clock.
Each lane runs the real lane logic at both ends: the near end is this die, and the far
end is the bench driver of the channel bench (50 ohm, 0.45 V open-circuit swing about
0.35 V) with its own copy of the logic. Verilator builds the model with a C++ harness
that acts as the link controller. Figures from it are model figures and say so.

Time advances one UI (78.125 ps) a clock of the harness, and inside each UI the line and
the replica are computed at 16 points. Every source (own driver, far end, the two
adjacent lanes) adds its step response, sampled on the same grid, once it changes level.
The samplers read line minus reference between the points by linear interpolation.

Blocks
------

=================  ====================  ============================================================
block              file                  what it models
=================  ====================  ============================================================
channel            ``mdl_end.sv``        through, own-pad and NEXT step responses, 16 UI of memory
driver             ``mdl_end.sv``        open-circuit levels, output resistance from ``seg_en``, park
replica            ``mdl_end.sv``        quarter-scale step into its load, delay per ``rep_delay`` code
reference network  ``mdl_end.sv``        base, 7-bit level step, 4-bit gain step about a pivot
samplers           ``mdl_end.sv``        trip level by common mode, aperture, noise, clock jitter
deskew line        ``mdl_end.sv``        one delay per code
dividers, demux    ``mdl_end.sv``        divide-by-ten word clocks, 1:10 with a random start phase
lane               ``mdl_lane.sv``       both ends, the logic, word check and assertions
top                ``rivduo_model.sv``   sixteen lanes, neighbours, register access
=================  ====================  ============================================================

Noise and jitter come from seeded Gaussian streams in the harness, one per lane end, so
every run repeats exactly. The far end of each lane starts at a random but seeded phase.

Parameters
----------

The planned driver edge is centred 45 ps after its launch at the typical corner (55 ps at
the slow corner and 38 ps at the fast one), three sigmas of the edge, so every step
response starts from zero. With a centre nearer the launch, the step tables began with a
jump of 16 % of the swing at the boundary of a UI, and a sampling instant at that boundary
saw a 30 mV error that no transistor would show.

The model reads its figures at start from one or more text files, one key a line
(``key value ...``); a later file overrides an earlier one. ``model/planned.py`` writes
the planned figures of a corner from the lane architecture, and
``model/params_default.txt`` is that file for the typical corner. ``model/characterise.py``
measures every block of the model on the schematic cells at the corner that signoff's
environment sets (channel, driver, replica with its delay at five codes, both reference
networks at every level and gain code, samplers with their aperture, the deskew line at
nine codes with its duty cycle, the serialiser's launch delay and the demultiplexer's
capture), and writes them with a ``source BLOCK schematic`` line for each block. A level
that cannot be measured stops it with an error. The deskew line's decks take the lane deck's
trapezoidal steps of at most 2 ps, because the line's delay grows with the step under gear
(about 13 ps at code 0 at tt between 1 ps and 2 to 4 ps), which put every sampling phase of
the model that far from the transistor lane's. Each sampler clock's delay is taken from the
regular train of edges that it ends with, so stray edges of the line's power-up cannot alias
it by whole periods. It prints its CPU time as ``characterise_cpu_s``, about 300 CPU
seconds a corner in the clean-clone CI run of ba679c6.

The model's time zero for UI k is the mid-swing rising edge of ``clk_fwd`` at the lane pin
for the clock edge that launches bit k. The near end's bit reaches the serialiser output
``ser_launch_ps`` later, sampler k samples ``clk_rx_ps`` plus the deskew delay of its code
later (plus the duty offset on odd k), and the far end's bench source has its mid-edge at
time zero plus its ``launch_phase_ps``. The runner sets every far end's phase so that the
far eye centre reaches the samplers on the lane's own transitions, the worst echo phase,
and the lane bench places its far source at the same phase from its clock pin. The far eye
centre is taken half a UI after the mean crossing of the far end's PRBS7 sent through the
channel's reverse step (``through_step@f``), not at the far pulse's peak, because the
channel's slow tail puts that peak about 14 ps after the centre. The own transitions are
the launch delay plus the mean of the reference's rising and falling mid-crossings.

Each own change of the pad and of each reference follows the step response of its own
direction (``echo_step`` and ``echo_step_fall``, ``replica_step`` and
``replica_step_fall``, and the odd reference's pair), measured on one double-edge deck
with the channel and the far end's termination attached. The far end's part of the pad,
about its parked level, takes the gain of the own edge it falls near (``far_gain_rise``,
``far_gain_fall``, from half a UI before each own edge to 1.5 UI after it) or the steady
gain (``far_gain_steady``), because the near driver conducts less through its own edges.
The reference's edge moves with its gain code by ``ref_gain_delay_ps``. The model stops at
load when a rising and a falling step settle more than 0.5 % apart.

A key can be set for one end of one lane by appending ``@LANEn`` or ``@LANEf``, for
example ``rep_skew_ps@1n 30``. The logic bench uses this to build its failing cases.

Running it
----------

Build the model and the logic bench with ``make model-build``. Then run a corner::

    python3 model/run.py --corner ss_0p665_125c --codes-out build/codes.txt

With a name ending in ``.json`` the codes are written as the JSON object that the
transistor lane bench reads: ``segments``, ``park``, ``rep_park``, ``rep_delay``, the level
and gain codes of each sampler, ``deskew``, each sampler's trip level (``trip_even_v``,
``trip_odd_v``, line minus reference in volts, taken at the middle of its two common
modes) and the far end's launch phase (``far_phase_ps``).

The runner writes the planned figures of the corner, lays a measured file over them
when you pass ``--measured``, and starts two runs side by side. The main run trains all
sixteen lanes from reset, checks PRBS7 both ways while it measures the eyes, then
switches to coded data and times a wake from idle. The skew run trains with the
forwarded clock 35 ps early on lanes 0 to 7 and 35 ps late on lanes 8 to 15.

==========================  =======================================================
figure                      meaning
==========================  =======================================================
``training_us``             reset release to all 32 ends trained
``lanes_error_free``        lanes whose ends both trained and then saw no PRBS7 error
``wake_ns``                 wake write to the last end's first good coded word
``skew35_eye_width_ui``     smallest centred eye width of the skew run
``eye_height_mv``           smallest inner eye at a sampler, about its trip level
``cycles_STATE``            mean word clocks (1.28 GHz) an end spent in each state
``assertions``              state order, code range and FIFO level assertions raised
==========================  =======================================================

The harness itself takes ``--set KEY=VALUE`` to override any parameter, ``--timeout
WORDS`` to program the training slot, ``--skew PS`` to move every near end's forwarded
clock, and ``+trace_lane=N`` to print every change of one lane's state and codes and the
ones count of every calibration measurement.

The centred eye width is twice the distance from the trained sampling instant to the
nearer edge of the open eye, so it shows how well training centred the phase. With
``--eye-codes FILE`` the runner instead fixes the near-end codes of lane 1, drives the
patterns of the transistor lane bench (PRBS7 on the lane, PRBS9 and PRBS11 on the
neighbours) and prints the eye at the sampler input. With ``--eye-streams FILE`` it runs
lane 1 on the transistor lane's own bits instead: the JSON file that ``benches/lane.py``
writes holds the codes, the own, far and neighbour bit streams with their start times after
model time zero, the checked bits and the sampling window. The runner prints the model's
eye over those same bits (``streams_eye_height_mv``), which the ``model_agreement`` row
compares with the transistor lane's simulated eye, and its long-run eye at the same codes
(``long_eye_height_mv``). A missing or garbled key stops it.

Logic bench
-----------

``make logic-bench`` runs ``tb/logic_bench.cpp`` on the model with planned typical
figures and then the Icarus reset test of the logic. Each lane carries one case, so one
training covers most of them.

=====  ===================================================================
lane   case
=====  ===================================================================
0      normal training; the latency found gives no miss with 20 mV offset
1, 2   replica 30 ps late, replica a third too weak: a flag must be raised
3-6    one end released half a slot or one and a half slots late
7      a far end that never parks: ``cal_fail`` must be raised
8      ``REP_DELAY`` and ``REF_GAIN_ODD`` overridden before training
9      soft reset of the near end while both are active
10     idle, then wake within 40 ns with no bad word after it
=====  ===================================================================

The skewed and soft-reset cases pass on either outcome that is safe: a raised flag, or a
lane that trains and then carries PRBS7 with no error. A lane that trains and then sees
errors, or that neither trains nor flags, fails.

Training on the model
---------------------

The logic that trains on the model is the delivered lane logic. Its echo calibration does not measure the parked echo step in level codes, because a passive reference reaches only about ±vdd/4 and the parked trip levels lie at that edge. Calibration first bisects the gain code and sets the level halfway between the trip levels after own 0 and own 1, on steady histories (previous, current and next own bits equal) at the phase in use. With the replica parked, it then finds the own edge as the phase where the ones fraction of the 01 history, read at that trimmed middle code, crosses one half, and bisects the replica delay there on the sign of the 01 minus 10 difference. ECHO_TRIM measures the loop latency again at the final deskew code and searches gain and level once more.

The level step is a parameter of the logic (``LevelStepUv``, 2060 by default), from which the search's check window (±16 codes) and the mismatch allowance (12 codes) are counted. These are about 32 mV and 25 mV at the designed step of 2.06 mV, and less at the smaller step that characterisation measures. The check accepts a steady search only where the ones fraction reads above 90 % at the lower end of the window and below 10 % at the upper end, so far-end data, near half over about 32 codes, is rejected, and a far end that never parks ends in ``cal_fail``. A gain or delay search that ends at an end code with the residual still pointing beyond it raises ``replica_mismatch``; one that ends there otherwise raises ``cal_fail``.

Deskew moves one code at a time with at least one word clock between moves, and the receive logic and both FIFO pointers restart after the last move. Before a lane parks it sends idle words, and the receiver drops ``rx_valid`` until it sees two comma words of the far role at its held boundary.

The schedule has six slots of at most ``TIMEOUT`` word clocks (8192 at reset). The harness acts as the link controller: once both ends of every lane still training show ``slot_done`` in the same slot, it writes that slot's number to ``SLOT_END`` at both ends of those lanes, both ends of a lane in the same word clock (``--fixed-slots`` leaves every slot to its time-out). Cold training then takes 40.6 to 42.2 µs on characterised figures (``model`` benches of the clean-clone CI run of fae6f6a) against 76.8 µs with fixed slots, and the stretch figure of 4 µs is not met.

Budget
------

``model/budget.py`` adds up the eye and the echo after trim from a parameter file, or
from the planned figures of a corner when you pass none. It prints both tables and each
item as a figure.

The echo items come from the own-pad and replica steps. The replica is scaled to match
the pad one UI after the own edge, as the two-code trim leaves it. The reflection item is
the largest residual within four UI of the edge, so it also holds any difference in edge
shape, and the impedance tail is the residual once both have settled. The items are added
linearly, and the eye counts the echo twice, once for each side of the eye.

Build notes
-----------

The lane is compiled once as a Verilator hierarchical block and instantiated sixteen
times, because sixteen flattened copies of the lane logic make the C++ build take tens
of minutes. Its ports are therefore flat vectors, and the line voltages between lanes
travel as the bits of a real. The model reaches into the logic by hierarchical name for
three things only: the echo calibration state for the trace (``+trace_lane=N``), the
misses at the latency found, and the FIFO pointers. A renamed signal there breaks the build.
