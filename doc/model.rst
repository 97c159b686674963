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
measures the figures of every SPICE level that exists at the corner that signoff's
environment sets, and writes them with a ``source BLOCK schematic`` line for each block.
A block that was not measured keeps its planned figures, and both scripts print which.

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
neighbours) and prints the eye at the sampler input for comparison with the transistors.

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

The logic that trains on the model is the delivered lane logic, and its echo calibration
differs from the first plan in four places. Each change was made because the plan's rule
failed on the model, and none of them eases a check.

The crossing check that tells a quiet far end from one that sends data is applied only to
the steady levels, which are the parked searches of the echo step and the level and gain
trim. A search there is accepted when the ones fraction reads above 90 % seven codes below
the median and below 10 % eight codes above it, a window of 15 codes (60 mV at the typical
step). The plan's window of 3 codes fails on every lane, because crosstalk from the two
neighbours, whose near ends send while the lane calibrates, and the reflection of an own
edge two bits back spread a quiet far end over about 45 mV at the slow corner. With a
window of 11 codes, two lanes of 16 still timed out in the trim at the slow corner. Far-end
data keeps the ones fraction near half over about 32 codes, so it is still rejected, and a
far end that never parks still ends in ``cal_fail``.

The own-edge search and the replica delay bisection take the median of the 01 and 10
histories without the crossing check. On the own edge the echo slope turns jitter and
crosstalk into a spread wider than any useful window. The trim that follows in the same
slot checks the far end again, so a far end that starts to send during the edge search is
still caught.

The steady levels are filtered on three own bits (previous, current and next all equal)
instead of one. At the reset phase and at many final phases the sampling instant lies on
the start of the next own edge or in the tail of the previous one, and with one bit of
history the spread reached 30 mV at the fast corner and failed every window. The 01 and
10 histories keep two bits. A steady search needs about 28 words of data instead of 13.

To fit the slot, echo calibration centres the level codes at gain 8 only. The gain is
bisected in the trim at the final sampling phase, which also raises
``replica_mismatch`` when the trip levels after own 0 and own 1 stay more than 25 mV apart
(one fourteenth of the parked echo step that calibration measured). Calibration itself
raises ``replica_mismatch`` when the two trip levels at gain 8 are more than a fifth of the
step apart, which the gain range and the 25 mV allowance together cannot close. A replica
too late for the delay range is caught by the delay bisection as before. A replica a
third too weak puts the parked level beyond the level range, so its search never passes
the crossing check and the slot ends in ``cal_fail``.

The schedule keeps six slots of ``TIMEOUT`` word clocks (8192 at reset), so cold training
takes 76.8 us. Latency and echo calibration use about 4800 of the first slot's words and
the trim about 3600, so the slot cannot be halved with the present search lengths, and the
stretch figure of 4 us is not met.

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
