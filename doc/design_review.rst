Design review
=============

The plan was reviewed twice before design work, each time by readers who had no part in it and
worked concrete cases by hand. The first review's findings changed the plan before any circuit was
drawn. The second review's cases arrived with the first cut and were checked against it. A third
review read the landed first cut with small decks of its own. Each table keeps every case that
held, the fix that went in, and the test or run that covers it with its state. The figures behind
each state are in the README's table of results, with the run that made them.

First review
------------

.. list-table::
   :header-rows: 1
   :widths: 4 28 8 30 30

   * - #
     - Failing case
     - Severity
     - Fix
     - Covered by, and state
   * - 1
     - The ambient sink's error never reaches calibration. 5 nA of error at 100 kOhm is 500 uV at
       IN, 71 mV at the slicer, and the residual read with the sink off at 1 kOhm carries the
       ambient's 100 uV.
     - high
     - The sink is on at every setting, mirrored from IBIAS through a long-L cascoded mirror, and
       the residual is read at 1 kOhm with the sink on.
     - Row ``sink_error`` (bias bench, at most 1 nA, every corner), rows ``receive`` and
       ``receive_noisy``, and the calibrate bench's read at 1 kOhm. 0.04 to 0.65 nA on the nominal
       devices and both samples at every corner, met (finding 12). Receive rows met.
   * - 2
     - With a constant IBIAS the chain gain moves 4.6 dB down at fast_hot and 2.6 dB up at
       slow_cold, so the fixed data threshold loses ones or zeros.
     - high
     - A replica-bias servo sets every tail so that a replica device's gm equals 1/R_ref; each
       stage's gain becomes a ratio of rppd resistors.
     - Rows ``servo_stability``, ``bias_startup`` and ``gain_43db`` (within 1 dB of 43 dB at every
       corner), and ``receive`` at every corner. Phase margin 68.0 to 70.6 degrees and start-up 4.75
       to 5.29 us, met. Receive met at every corner. ``gain_43db`` is open on one mismatch sample
       (finding 11).
   * - 3
     - The data comparator's threshold is scaled by the ratio of its pairs' gm, and its own offset
       is never calibrated.
     - medium
     - The ladder hangs from a replica of the 3 dB stage's load, so its taps straddle the chain
       output's common mode, and the comparators are sized for 3 mV of offset sigma.
     - Rows ``threshold_*`` (slicer bench, every corner), and the centre comparator's offset
       sigma over 30 instances in the model bench: 4.3 to 4.6 mV on sample 1 and 2.3 to 2.4 mV on
       sample 2 at the three corners, against the 3 mV budget. Open: every nominal threshold is
       inside its row at every corner, and the +2VT comparator misses on one sample (finding 14
       of the review of the first cut).
   * - 4
     - Calibration noise at the comparator is 5 to 9 mV rms at 43 dB, and single reads on PGA2
       and PGA3 cannot be undone by later votes.
     - high
     - Single-shot successive approximation on the LNA and PGA1 to PGA3; an early-stopping
       majority of at most five reads on PGA4 and PGA5; PGA6 tracked for 40 steps with the
       rounded mean of the last 32 codes kept, inside 160 cycles. The model bench puts 6.6 to 7.6
       mV rms at the comparator at 43 dB. The first search (votes of up to nine reads on PGA3 to
       PGA6) left 5.5 and 7.2 mV in the model (Design failures).
     - Rows ``calibration_cycles`` (147 in all six calibrate runs), ``offset_at_comparator``
       (3.50 to 4.29 mV, model, both samples at every corner) and ``logic_bench`` (its noisy
       case at 8 mV rms); the controller's Icarus testbench (alternating decisions take 159
       cycles). Met.
   * - 5
     - Seven 9 MHz stages give 2.9 MHz, not 3.3 MHz, and poles far above 13 MHz raise the noise.
     - medium
     - Each stage's pole is 10.5 to 13 MHz at tt and at least 9.5 MHz everywhere, set with a
       cap_cmim where needed; select switches are part of each sense value.
     - Rows ``stage_pole_typical``, ``stage_pole`` and ``bandwidth``, with the extracted core in
       the chain. Met: poles 11.51 to 12.23 MHz at tt and at least 9.82 MHz at slow_cold,
       bandwidth 3.23 to 3.96 MHz.
   * - 6
     - A noiseless transient leaves a residual near one trim unit, so the model agrees with it
       even with every trim step 30 % wrong.
     - medium
     - The calibrate bench prints the 21 code bits and each stage's trim step for the model to
       reproduce within 10 %.
     - The calibrate bench prints ``code0`` to ``code6``, ``trim_step_mv``, the model's codes
       (``model_code0`` to ``model_code6``) and trim steps (``model_trim_step_mv``, bit steps
       from a block simulation at the same corner and seed), and ``model_error_uv``. Rows
       ``model_agreement`` and ``trim_step_agreement`` (project, at most 10 %), both samples at
       every corner: the model's residual within 1.9 to 5.9 uV of the transistors' and its trim steps
       within 3.4 to 4.2 %, met. The model's codes are printed and not
       judged. In the CI run they equal the transistors' for the LNA and PGA1 in all six runs
       and for PGA2 in five; from PGA2 on they differ where a decision falls within a fraction
       of a step of its threshold, and the later stages take up the difference.
   * - 7
     - A static model in the logic bench cannot catch a controller that reads the comparator in
       the cycle after a bit changes.
     - medium
     - The bench's model is clocked: the decision is latched at the previous edge and the stages
       settle with their time constants.
     - The controller's Icarus testbench decides on codes two edges old and fails a copy that
       reads one cycle early. The cocotb ``logic_bench`` runs the RTL against a clocked chain
       (the decision latched at the previous edge, seven first-order stages) and the Python
       search, and the planted early read makes all six of its tests fail. Met.
   * - 8
     - receive_noisy is the longest run, and whole-chain transients could take 11 to 56 minutes.
     - medium
     - CPU time per clock cycle measured first and every transient budgeted from it;
       receive_noisy calibrates one state and runs exactly 64 bits.
     - CPU table in the README: receive_noisy runs in 20.7 minutes beside the other runs, and
       the whole CI run of commit 667cfd4 in 43 minutes, over its 30 (finding 9).

Second review
-------------

.. list-table::
   :header-rows: 1
   :widths: 4 28 8 30 30

   * - #
     - Failing case
     - Severity
     - Fix
     - Covered by, and state
   * - 1
     - Calibration can start before the bias has settled: released at 90 % of VDDA, the first
       decisions see tails still off and store wrong codes.
     - high
     - The controller waits 48 clock cycles (12 us) after reset before its first trim, outside
       the 160-cycle count. The calibrate and receive benches release RST_N at 90 % of VDDA.
     - The controller's testbench checks the wait; row ``bias_startup`` bounds the settling at
       20 us. Fixed. Start-up settles within 5.29 us at the locked corners and 5.47 us at
       the crossed ones, against the 12 us wait, when IBIAS is present as VDDA rises (finding 27).
   * - 2
     - Pooling all 2,400 residuals in one percentile lets over 10 % of chips fail in the 43 dB
       state while the figure passes.
     - high
     - For each draw the worst residual over the twelve states is taken, and the 99th percentile
       is over those 200 values.
     - The model bench takes each draw's worst residual over the twelve states, then the 99th
       percentile of those 200 values (``residual_p99_mv``). Met.
   * - 3
     - The vote has no maximum length, and the noiseless count passes while noisy calibrations
       overrun 160 cycles.
     - medium
     - Each vote stops at five reads and takes the majority, and PGA6's tracking has a fixed
       length; the worst case is 159 cycles.
     - The controller's testbench: alternating decisions take exactly 159 cycles and random
       flips stay below 160. ``logic_bench`` checks every state's cycles with 8 mV rms of
       comparator noise. Met.
   * - 4
     - Photocurrent during calibration crosses the short switch and is stored as offset (64 uV on
       average at 1 kOhm against 60 uV).
     - medium
     - Matched series switches between the sense nodes and the LNA gates. During calibration the
       IN one is open and the short ties the positive gate to REF, so no photocurrent reaches
       the short.
     - The calibrate bench keeps 1.4 uA of signal on IN through calibration; row
       ``offset_residual``. Fixed. The residual's common sign came from VB moving under the light
       (finding 10); with VB held by a follower it is 2.73 to 13.31 uV on both samples at every
       corner.

Review of the first cut
-----------------------

.. list-table::
   :header-rows: 1
   :widths: 4 28 8 30 30

   * - #
     - Failing case
     - Severity
     - Fix
     - Covered by, and state
   * - 9
     - The channel costs 3 to 5 s per clock cycle and CI took 87 minutes. ngspice drops trtol to
       1 with XSPICE present, the controller waited 100 cycles for a bias that settled in 2.4 to
       4.8 us, and all four comparators are clocked while only the centre one is read.
     - high
     - Gear integration with xtrtol 50 at reltol 1e-4 in the channel fixture (the same codes,
       cycles and residual as xtrtol 20 on both locked samples at tt; reltol 1e-3 changed the
       codes), a clock enable for the centre comparator from the start of the search and for the
       outer three after CAL_DONE, a start-up wait of 48 cycles sized from the startup row, a
       residual ramp over +/-72.5 uV, and the receive records at 1 Mbit/s. The solver stops came
       from the bench clock: at the start of some periods ngspice stepped across a whole clock
       edge, PSP through OSDI has no voltage limiting, and a Newton step that diverged left NaN as
       the start of every retry. The clock is a repeating PWL with corners at 30, 50 and 70 % of
       each edge.
     - The README's CPU table. The CI run of commit 57ad51f took 26 minutes, but PGA6's tracking
       and the model bench brought the CI run of commit 667cfd4 to 43 minutes, against 30, and it
       stays listed in ``signoff/pending``. No run of either CI run stopped in the solver, nor any
       of the 72 runs of the crossed corners. Solver stops fixed; CI time open.
   * - 10
     - VB has about 230 kOhm of source impedance, and the calibrate bench's light lifts it by
       0.28 V during calibration only, which moves the LNA's offset by +9 to +70 uV, all of one
       sign.
     - high
     - A pMOS flipped voltage follower holds VB, and its nMOS shunt takes the photocurrent.
     - Rows ``vb_shift`` (at most 10 mV) and ``vb_ringing`` (follower bench, at most 8.7 %, the
       decrement of a pole pair at 60 degrees of phase margin), every corner; row
       ``offset_residual`` on both samples at every corner. Fixed.
   * - 11
     - The servo holds gm to about 5 % per sigma, so the 43 dB gain spans -4.6 to +5.3 dB over
       12 seeds and the receive on-level falls to 118 mV against the 100 mV data threshold.
     - high
     - A 31 mV step across R_ref with the reference current reused from the replica, and four
       times the area in the replica pair, level shifters and error amplifier. gm now holds to
       about 1 % over the corners, but each stage also loses its input pair's output resistance,
       which follows the tail current, so the nominal gain moves from 44.4 dB (slow_cold) to
       42.2 dB (fast_hot).
     - Row ``gain_43db`` with two samples at every corner: open after three attempts; the
       third (a series pMOS in R_ref) held the nominal corners within 1 dB but not the samples
       and was not adopted. Row ``receive_mismatch`` (the receive row on both samples at tt).
   * - 12
     - The ambient sink spreads 5.8 nA under mismatch, 82 mV at the slicer at 43 dB.
     - high
     - The IBIAS input diode and the sink are built from the same strings of eight 4 um by 10 um
       devices, 6400 um2 against 320 um2 of gate.
     - Row ``sink_error`` with two samples at every corner. Fixed.
   * - 13
     - The residual read carries a sign: the search leaves the output in (-step, 0], and the
       rising ramp reads the first high decision, so up to one last-stage step and the
       comparator's memory add.
     - medium
     - The calibrate bench reads the flip on a rising and a falling ramp and reports their mean
       as ``residual_signed_uv``, with both reads printed. The ramp's decisions fall midway
       between multiples of 5 uV. The search itself is not centred.
     - Row ``offset_residual`` on both samples at every corner, and the measurement's own tests.
       Fixed.
   * - 14
     - The comparator's offset sigma is about 7 mV against 3 mV, it keeps about 1 mV of memory,
       and the chain output is kicked by 50 to 60 mV at every clock edge. At a falling edge its
       isolated gates are lifted to 2.06 V.
     - high
     - Each comparator is a continuous preamplifier (a degenerated differential-difference pair
       with one small tail a pair on the servo's gate and 450 kOhm loads) in front of a small
       StrongARM. The pairs no longer see the clock edge, so the threshold follows the taps.
       The solver stops met on the way came from the bench clock (finding 9). The StrongARM with
       2 kOhm gate resistors before it sat a quarter beyond its taps with about 20 mV of
       hysteresis; a double-tail comparator and two preamplifier variants with other tail bias
       failed earlier.
     - Rows ``slicer_kick`` (at most 100 uV left before the next edge) and ``slicer_hold``, met.
       Threshold rows with two samples at every corner and the slicer bench's overdrive run:
       every run finishes, and the nominal thresholds are inside their rows at every corner. Open
       on fast_hot sample 1 (+2VT at 134 mV) and tt sample 1 (its +2VT comparator toggled near
       threshold, so the bench withheld the run). At fast_hot the ladder's +2VT tap itself sits
       at 170 to 181 mV, on the row's floor. Offset sigma from 30 instances: not measured.

Review of the modes and the repairs after the specification
-----------------------------------------------------------

This review read the plan for automatic gain and offset control with a numpy model of both loops
stepped one update window at a time. Every fix below is in the plan, and none of the modes is built
yet: both loops, the AOC cell and their rows come in a later step.

.. list-table::
   :header-rows: 1
   :widths: 4 28 8 30 30

   * - #
     - Failing case
     - Severity
     - Fix
     - Covered by, and state
   * - 15
     - A 14 uA on level from 100 kOhm and 43 dB takes 21 windows with fine steps first, and every
       on level above 1.6 uA needs more than 14.
     - high
     - A two-phase search: 20 dB sense steps first, then 3 dB PGA steps.
     - The model's sweep of on levels from 14 nA to 14 uA (project row) and the recorded
       transistor acquisition at 14 uA. Not built yet.
   * - 16
     - A bang-bang AGC on D3 dithers between two states and leaves the data comparator 3.8 sigma
       of noise margin at 40 dB, against 6.5 sigma at a fixed 43 dB.
     - high
     - Settled states that keep the fixed state's margin: the data threshold near the middle of
       the worst eye, or a dead zone of one step.
     - The model's 10^5 bits at 14 nA with 1.8 nA rms, loops on and off (project row). Not built
       yet.
   * - 17
     - An ambient step of +100 nA lifts the off level past +VT, the AOC creeps 1 nA a window and
       the AGC steps down 12 dB meanwhile: about 220 bit periods are lost.
     - high
     - A window whose lowest sample is above +VT or below -VT/2 is an off-level error: the AGC
       holds and the AOC steps large; the AGC starts after the AOC's first search.
     - The model and one transistor run through ambient steps of +100 and -100 nA and a start-up
       at 250 nA. Not built yet.
   * - 18
     - With the update period lengthened, a 10 dB fade in 100 us puts the on level at +VT before
       the first update.
     - medium
     - The long period holds only while the level is steady.
     - The model's fades in both directions at both update periods (project row). Not built yet.
   * - 19
     - A transistor acquisition across many gain states needs all twelve states calibrated, about
       88 minutes a run in CI.
     - high
     - The long transistor runs are make targets with recorded results; CI holds the model's
       rows, the cocotb bench of both loops and one short transistor run.
     - The README's CPU table. Not built yet.

Review of the built specification
---------------------------------

This review read the landed channel (netlists, controller, model, block decks, plots, pending list
and CI record), reran CI in a fresh clone and ran some benches on a mismatch seed that the project
had never used.

.. list-table::
   :header-rows: 1
   :widths: 4 28 8 30 30

   * - #
     - Failing case
     - Severity
     - Fix
     - Covered by, and state
   * - 20
     - The centre comparator's 30-instance offset sigma was 4.49 mV on sample 1 and 2.29 mV on
       sample 2 at tt, 4.12 mV pooled over eight seeds, so sample 2 fed the model half the real
       spread.
     - medium
     - The model bench simulates 60 instances of every stage and of the centre comparator, and
       20 of each outer comparator, and writes every comparator's offset to
       ``comparator_offsets.txt``. The centre comparator's spread is still over its 3 mV budget,
       which the slicer's redesign takes up.
     - The model bench's ``comparator0_offset_sigma_mv`` to ``comparator3_offset_sigma_mv``;
       ``comparator_offset`` stays in ``signoff/pending``. {{F20}}
   * - 21
     - model/blocks.py wrote four SPICE decks from Python strings, so a designer could not read
       or run a model deck by itself.
     - medium
     - Plain decks in ``benches/model/`` (chain, stages, comparators, preamplifier) that include
       the corner's header and netlist and load the chain's operating point from
       ``operating.raw``; Python copies the header and netlist, runs the decks and reads their
       tables. The calibrate bench's block simulation runs the same stage decks.
     - The decks run alone from a folder with ``header.spice``, ``cells.spice`` and a
       ``.spiceinit`` (each deck's first comment says how); ``tests/test_blocks.py`` checks that
       no model file writes SPICE. The receive benches' photocurrent table is still written by
       ``meas/stimulus.py``. Built for the model.
   * - 22
     - CI's cost depended on the machine: 26 minutes in one fresh clone, 43 in the project's
       record, and a 2-core machine would need over two hours.
     - high
     - One channel transient for each corner and sample could not be built: the locked rows
       name the figures of three benches (``calibrate``, ``receive`` and ``current``), and a
       bench's figures carry its name. The cost was cut inside each run instead: a clock with
       fewer breakpoints, a balance search that solves each state once, a looser placement in
       the flow.
     - The README's CPU table. {{F22}}
   * - 23
     - The input-referred noise at 100 kOhm rose about 5 % near 400 kHz at tt, the signature of
       a loop with some peaking.
     - low
     - The loop was the replica-bias servo, with 18 to 30 degrees of phase margin that the old
       stability bench did not see. The bench opens the loop by double injection, and the
       servo's Miller capacitor has a 200 kOhm nulling resistor (1.2 pF).
     - Rows ``servo_stability`` (at least 60 degrees) and ``servo_gain_margin`` (project, at
       least 10 dB) at every corner, ``bias_startup``, and the datasheet's note on the servo.
       {{F23}}
   * - 24
     - offset_at_comparator sat at 4.04 to 4.63 mV against 5 mV, reached 5.39 mV at slow_cold on
       a seed the project never ran, and the trim-weight fault was caught at one run only.
     - high
     - Not built yet: a narrower chain bandwidth during calibration or more reads inside the 160
       cycles, and the fault moved to a stage where half an MSB leaves the range short.
     - Row ``offset_at_comparator`` and a 4 mV project row. Not built yet. {{F24}}
   * - 25
     - Both failing project rows fail from the circuit's structure: the servo fixes gm while
       the gain also depends on r_o, and the outer preamplifiers gain about 0.7 at their
       thresholds.
     - high
     - Not built yet: a servo that holds gain, preamplifiers balanced at their threshold, and a
       sink sized for any seed.
     - Rows ``gain_43db``, ``threshold_*`` and ``sink_error``. Not built yet; the first two stay
       in ``signoff/pending``.
   * - 26
     - Receive at tt on sample 2 of seed 7 stopped with "timestep too small" at 31.876 us.
     - high
     - The truncation check did not follow the centre comparator's latch, whose nodes hold a few
       fC against ngspice's default chgtol of 10 fC, and stepped past its regeneration at
       balance; Newton then diverged to NaN. The channel fixture sets chgtol to 1 fC. No change
       to the latch removed it (Design failures).
     - Receive at tt on seeds 7, 21 and 22 and calibrate on seed 7 ran through (Design
       failures), and so did every channel run of CI. {{F26}}
   * - 27
     - With IBIAS rising with a 1 us VDDA ramp, the tails settle 14.4 us after the 90 % point
       at fast_hot, past the 12 us wait.
     - low
     - The datasheet asks for IBIAS before VDDA rises.
     - Hand-run startup copies (Design failures).
