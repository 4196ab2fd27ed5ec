Design failures
===============

Each entry is a failure met while designing majnull, with its cause and the fix that went in.
Figures come from schematic simulations at the typical corner unless the entry says otherwise.

.. list-table::
   :header-rows: 1
   :widths: 30 35 35

   * - Failure
     - Cause
     - Fix
   * - Every AC bench saw a saturated chain (output near 0.3 V at the 43 dB state).
     - A 3-bit trim has only odd levels, so the mid code 100 leaves one unit of offset in each
       stage, and the benches started with every trim at code 000.
     - The small-signal benches run the same stage-by-stage search as the controller
       (``benches/balance.ctl``) before ``.ac`` and ``.noise``, starting from code 100.
   * - The 3 dB stage had no headroom for a +/-250 mV output.
     - Its nMOS inputs sat 0.1 V below VDDA, so its drains could only fall about 0.27 V before
       triode, less than the 0.21 V drop plus half the swing.
     - A common-mode resistor carrying the whole tail in each 6 dB stage lowers their output
       common mode to VDDA - 0.25 V without touching the differential gain.
   * - Chain gain 34.9 dB instead of 43 dB once the servo set the tails.
     - The loads were sized from gm alone. The input pairs' output resistance takes about 12 %
       of each stage's gain, and the LNA lost 17 %.
     - Loads lengthened to 1.12 R_ref in the 6 dB stages and 12.9 kOhm in the LNA, and the 3 dB
       stage's degeneration shortened to 42.8 kOhm. The chain then gave 42.6 dB.
   * - Tail currents 13 % above the replica's density in single 4 um fingers, 41 % in the LNA.
     - Per-micron current depends on finger width. The servo's replica tail is one 2 um finger.
     - Every tail and input device is drawn in 2 um fingers (``ng`` = W / 2 um). The LNA tail
       became 18 um in nine fingers (31.5 uA).
   * - The servo's stability bench reported 87 degrees while the servo loop itself crossed
       with less margin.
     - The Miller capacitor ran from the error amplifier's output to the tail gate, so it
       bridged the loop break between ``eaout`` and ``tailin`` and the bench measured a local
       loop as well.
     - The Miller capacitor hangs on ``tailin``. In the closed loop ``eaout`` and ``tailin`` are
       one net, so the circuit is unchanged, and the break now cuts the servo loop alone.
   * - The co-simulated controller returned wrong values in bits 31 and up of its output.
     - ngspice's Verilator shim tests output bits with a 32-bit shift.
     - The wrapper keeps the output vector at 32 bits and puts ``cal_done`` and ``cal_busy`` in a
       second vector.
   * - The calibrate bench's residual ramp started before calibration ended (111 cycles here
       against the 87 of a clean search).
     - The ramp was timed from the start of the run.
     - A bench timer integrates from the rise of CAL_DONE, and the calibrate and receive
       benches time their photocurrent from it.
   * - The servo locked at a high current with the replica collapsed.
     - With 100 kOhm loads the replica pair went into triode, and the 0.5 uA reference sink then
       flipped the sign of the error.
     - Replica loads equal to R_ref. An open-loop sweep now shows one equilibrium.
   * - The error amplifier's inputs were out of range at 1.08 V.
     - The replica outputs sit only 0.06 V below VDDA.
     - nMOS level shifters of 0.1 uA each ahead of the amplifier.
   * - The servo's loop gain was only 24 dB.
     - An lv nMOS gives a gm/gds of 30 to 50 even at L = 10 um.
     - The tail gate is a high-impedance node driven by a pMOS, with Miller compensation
       (42 to 51 dB of loop gain).
   * - The replica's gm spread by 5.6 % over the corners with a pMOS-mirror replica.
     - Its tail had 0.17 V of VDS at slow_cold, and a 2 um tail changes 3 % per 100 mV of VDS.
     - A resistor-loaded replica with its gates 0.1 V below VDDA, as a PGA input sits.
   * - gm times R_ref read 2.17 instead of 2.
     - The error amplifier's mirror ran at another current density than the tail gate driver.
     - Mirror sized to the driver's density.
   * - After a 1 us supply ramp at fast_hot the tails took 40 to 50 us to recover.
     - The tails were overdriven up to 14 times and starved the amplifier.
     - A pMOS from the replica gate to the amplifier output, gated by the replica output, turns
       the driver off. Recovery is now about 10 us after a 10 ns or 1 us ramp.
   * - The ambient sink was 5 % off.
     - A self-biased cascode left 0.1 V across the mirror device.
     - A stacked-diode cascode mirror, every device 10 um long.
   * - The controller library was not built and the deck could not load it.
     - A wrapper comment starting with the tool's own name was read as a pragma.
     - Comment reworded, and the Makefile now checks that the library exists, because vlnggen
       exits 0 when the build fails.
   * - The slicer's thresholds came out at 0.65 times the ladder's tap differences.
     - The clock edge pulls charge out of every input gate, and the reference and signal gates,
       driven from different impedances, dropped by different amounts.
     - Equal 40 kOhm rppd resistors in series with every comparator gate, so all four gates drop
       alike, and split, degenerated tails for the two pairs.
   * - Near threshold the centre comparator alternated 1, 0, 1 from one clock to the next
       (seen in the first calibrate runs at +2.5 mV).
     - Both StrongARM outputs sag together near balance, and the SR latch's state loaded them
       unequally through plain buffers.
     - A filter stage in which each side is supplied from the opposite output, so the SR latch
       sees a decision only once the outputs have split. About 1 mV of memory remains at tt and
       slow_cold, which the slicer bench's overdrive test refuses; open.
   * - The servo's gm spread by about 26 % per sigma of mismatch, and one mismatch sample of the
       calibrate bench ran its tails so low that every stage gained about 0 dB and calibration
       could not null the centre comparator.
     - The servo measures gm with a 15 mV step on a 2 um by 1 um replica pair, whose offset is
       3.9 mV. The level shifters' bias currents and the error amplifier added more.
     - Replica pair, level shifters and error amplifier drawn in 2 um fingers 8 um long (gm/Id
       within 1.4 % of the 1 um device at every corner), level shifters biased at 1 uA on 50 um2,
       and the mirrors drawn as fingers of one device instead of copies that share one draw. The
       tail current now spreads 8 % per sigma (8 samples of the bias bench at tt).
   * - Channel transients stopped with "timestep too small" at random clock edges: on the bias
       input node after the supply ramp, and at fast_hot with Gear integration too.
     - Not fully found. The failures sit on rising clock edges, where the four comparators
       regenerate, and on the stiff bias input node.
     - A 0.94 pF cap_cmim filters the bias input, and the channel benches solve at
       reltol = 1e-4, which passed every case that had stopped, at about 1.4 times the CPU time.
   * - With light kept on IN through calibration, the residual offset came out 15 to 56 uV, of
       the same sign in all six runs (three corners, two mismatch samples), against about 10 uV
       of trim resolution.
     - The 1.5 uA of photocurrent returns through the 1 kOhm sense resistor into VB, whose only
       DC path was a 1 uA mirror into a diode and 24 kOhm. A bias bench with 1.5 uA injected
       lifted VB by 297 mV, and only during calibration.
     - VB is held by a pMOS flipped voltage follower whose nMOS shunt takes the photocurrent.
       VB now moves 3.2 to 6.1 mV for 1.5 uA (bias bench, three corners, two mismatch samples),
       and the calibrate bench at tt reads 2.1 and 0.01 uV on the two mismatch samples (schematic
       with the extracted core).
   * - In one CI run two channel transients at tt stopped with "timestep too small" (receive at
       9.6 us, one calibrate sample at 8.6 us), each on a rising clock edge. With xtrtol = 7 the
       receive run at tt went past 9.6 us but stopped at 70.4 us, 2.6 ns into a rising edge, and
       the calibrate run at slow_cold on sample 2 stopped at 16.9 us, on a rising edge.
     - A full record of the receive run up to 9.6 us shows the falling clock edge before the stop
       precharging the +2VT comparator: its common-source node rises with its drains to about
       1.1 V, and through the input devices' gate capacitance it lifts the gate behind the 40 kOhm
       isolation resistor to 2.06 V. The kick reaches the chain output (1.66 V) and every ladder
       tap through the resistors and decays over about 100 ns. The same deck with the four gate
       resistors cut to 260 Ohm ran past the stop (one run, same seed), which ties the stop to
       the isolated gates.
     - The channel fixture integrates by Gear's method. The calibrate run at slow_cold on locked
       sample 2, which had stopped at 16.9 us with the trapezoidal rule, ran through (5.99 uV),
       and so did receive at tt (0 bit errors) and at slow_cold and fast_hot. The isolated gates
       stay, because the comparator that dropped them was not adopted (see below).
   * - After the core was drawn, the LNA and first 6 dB stage poles fell to 10.6 and 9.5 MHz at tt
       (steps bench, extracted core), below the 10.5 MHz floor of the typical corner.
     - The drawn core's Metal3 channel and Metal4 drops add about 100 fF on each output.
     - Load capacitors cut from 19 to 17.8 um and, for the first 6 dB stage alone, from 10.7 to
       8.7 um a side (a ``cside`` parameter of pga6). Poles 11.9 and 12.2 MHz at tt, at least
       9.82 MHz at slow_cold.
   * - Magic's GDS of the core had no rppd for LVS, then an EXTBlock in two pieces.
     - Magic writes no EXTBlock (111/0), and the first added layer was grown from the contact
       heads only.
     - ``layout/extblock.py`` grows EXTBlock from the heads and the body (128/0) by 0.18 um after
       Magic writes the GDS.
   * - The LNA tail was extracted as nine 18 um devices.
     - The kit's Magic generator takes ``w`` per finger.
     - Drawn as ``w 2 nf 9`` (and ``w 2 nf 2`` for the 6 dB stage's tail).
   * - Via and Metal2 slivers in the core's DRC.
     - Vias were placed at the average of ``findlabel``'s corners, 2.5 nm off grid.
     - Vias sit at the lower-left corner of the label, on columns 0.3 um wide.
   * - An extra nMOS with a floating drain in the 6 dB stage's tail.
     - The generator leaves the last contact of an even finger count unlabelled.
     - The script mirrors the first drain's position to reach it.
   * - A Metal3 minimum-area error on ``g1``.
     - A track with a single tap was 0.3 by 0.3 um.
     - Single-tap tracks are stretched to 0.6 um.
   * - The core's step row failed as not drawn.
     - ``lna``, ``pga6`` and ``trim`` were listed as cells of the core's configuration only to
       supply subcircuits, so each counted as an undrawn block.
     - The core is listed alone, with the four files as its schematic.
   * - The first flipped follower for VB gave 0.53 V at fast_hot and a 14 mV shift.
     - The follower's VSG falls steeply with temperature, and its fold-node sink went into triode
       at 0.1 V.
     - Follower and its copy drawn 1 um by 8 um, shunt 1 um by 1 um.
   * - The servo's gm spread 6.9 % per sigma (20 bias cells with mismatch, metered by a pga6 pair
       without it), which moved the 43 dB gain about 2.7 dB per sigma.
     - The level shifters, their sinks and the error amplifier each counted one to one against
       the 15 mV step across R_ref.
     - The reference current is reused from the replica's second output, the step is 31 mV, and
       the servo's devices have four times the area: 2.0 to 2.4 % per sigma. gain_43db still
       misses on one locked sample (41.3 dB at fast_hot, 41.8 dB at tt); open.
   * - A 6 by 6 um replica tail swung the servo's gm from 1.09 to 1.62 over the corners.
     - Its current density no longer matched the chain's 2 um tails.
     - Reverted to one 2 um finger.
   * - A sink of 8 by 8 series-parallel units cut the mismatch spread to 0.5 to 0.8 nA but read 1
       to 4.5 nA low depending on the corner.
     - Not shown by a run. The long string likely has less channel-length modulation than its
       10 um reference diode.
     - Reverted. The sink still spreads about 2.7 nA per sigma (5.8 to 7.7 nA on one locked
       sample); open.
   * - The servo's start-up grew from 2.4 to 4.8 us to 7.2 to 7.5 us with the flipped-follower
       bias, past the controller's 24-cycle wait.
     - Not traced by a run. The follower's 1.5 pF compensation and the servo devices of four
       times the area are the new loads on sub-microamp currents.
     - The controller waits 40 cycles (10 us) after reset.
   * - A double-tail comparator without gate resistors (integrating first stage on tails from
       the servo's gate, pMOS-injector latch) kicked the chain output by 76 mV in every clock
       cycle during calibration and by 250 mV once all four were clocked. In the calibrate bench
       at tt the output read +17 mV at -100 uV of input, so the residual ramp never crossed, and
       the receive bench stopped in the solver at 40.4 us on node ``iref``.
     - Not traced device by device. The output falls while the clock is high, when the first
       stage discharges its drains, so the input devices' gate-drain capacitance into the 60 kOhm
       chain output is the likely path. On the slicer
       bench alone the kick left 56 to 378 uV at the next decision, and the offset sigma was
       3.1 to 3.5 mV (16 instances), with 153 fF on each input against 105 fF before.
     - Not adopted. The channel keeps the StrongARM with isolated gates, whose offset, memory and
       kick stay open. A comparator behind a preamplifier is the next candidate.
   * - Thresholds of a double-tail comparator with clocked tails came out at 1.4 to 1.5 times the
       tap differences at tt.
     - The floating common-source node fell at the rising edge and drew gate charge, which moved
       the 60 kOhm chain side more than the decoupled ladder taps.
     - Tails kept on through reset, then stopped once the latch decided. Not adopted, see above.
   * - A comparator with a continuous preamplifier in front of a small StrongARM (degenerated
       differential-difference pair, 650 kOhm rppd loads, tails on the servo's gate) met its rows
       on the slicer bench at tt: thresholds -49.3, 0.4, 99.0 and 193.2 mV, 1.0 mV of hysteresis,
       the 1 mV overdrive run passed, 72 uV of kick left before the next edge, 12.0 uA for the
       slicer. In the calibrate bench at tt the chain outputs still sat at VDDA 10 us after the
       supply ramp, the search drove the codes of stages 3 to 6 to the end of their range, and
       the second sample stopped in the solver at 51.6 us on node ``ibias``.
     - Eight preamplifier tails of 2 um by 24 um put 2.7 pF on the servo's tail gate, about four
       times the chain's own tails, and the servo took about 20 us to start instead of 8 us. The
       startup bench loads ``vtail`` with copies of the chain's tails only, so it did not show it.
     - Not adopted. See the two entries below.
   * - The same comparator with its tails on a local mirror of ``vtail`` (one 2 um by 24 um device
       on the servo's gate, a pMOS mirror and a local diode) stopped in the solver on the slicer
       bench at rising clock edges ("trouble with node vtail", 27.5 us nominal, 38.3 us on sample
       1), and the receive bench stopped at 21.4 us.
     - Not traced. The local diode node carries the kick of eight tails and is fed by 0.3 uA.
     - Not adopted.
   * - The same comparator with its tails mirrored from the ladder's IREF diode (2 um by 4 um)
       stopped in the solver on the slicer bench on both mismatch samples at tt (17.4 and 26.9 us,
       and again in the deck's later runs), and the calibrate bench stopped at 20.5 us on sample 2.
       The remaining runs were stopped by hand.
     - Not traced. The tails' kick now reaches the ladder's mirror node, which sets every tap.
     - Not adopted. The slicer keeps the StrongARM with isolated gates, and the threshold rows
       stay open after the double-tail comparator and these two preamplifier variants.
   * - reltol 1e-3 with xtrtol 50 in the channel fixture: the calibrate bench at tt chose other
       codes than at 1e-4 on sample 1 (4 3 6 4 7 4 4 against 3 6 5 6 5 4 5), stopped at 51.1 us
       on sample 2, and the receive bench's calibration left the chain output at +214 mV, so
       every bit read high.
     - Newton stops within about 1 mV at a 1 V node at reltol 1e-3, which is the size of the
       last stages' trim steps at the chain output; a loose truncation tolerance on top lets the
       latch's decisions drift.
     - reltol stays at 1e-4 on every channel bench.
   * - A bench clock without breakpoints (a tanh of a sine, 2 ns edges) cut the timepoints of the
       channel's first 16 us by a third and then stopped the calibrate run in the solver at
       16.0 us, in the search.
     - Without the breakpoints at the clock's corners ngspice no longer drops to first order at
       each edge, and the comparator's regeneration did not converge at second order.
     - The bench clock stays a pulse source with 2 ns edges.
   * - With the comparators' clock enable in place, channel runs at tt stopped in the solver at
       rising clock edges: receive at 17.9 us (xtrtol 7), 39.6, 42.6 and 44.1 us, and calibrate on
       sample 2 at 29.9 us (xtrtol 50). Twice the log showed the centre comparator's isolated
       gate past the resistor model's vmax just before the stop.
     - Not traced further. A precharging StrongARM lifts its 40 kOhm-isolated gates past VDDA,
       the cause of the earlier stop at 9.6 us, and Gear integration had carried every run of the
       previous CI past it. The enable changed the clock buffers and leaves the outer comparators
       in precharge for the whole search.
     - Restoring the buffers' edge rate (1 um of pMOS for each comparator driven) and rshunt
       1e12 did not help: a receive run still stopped at 39.6 us. The gate resistors were cut to
       2 kOhm, and the same calibrate and receive decks ran through on the nominal devices and
       both samples.
   * - The noisy receive record stopped in the solver at 250 ns ("trouble with node vssa#branch")
       once its noise steps were moved onto multiples of 125 ns.
     - Each step then fell on a corner of the clock source, and ngspice met two breakpoints a
       rounding error apart.
     - The steps start 1 ns into each clock edge instead. With the clock drawn as a repeating
       PWL, steps in the middle of each clock phase (62.5 ns after each edge) met the start of
       the clock's period at 312.5 ns and stopped the same way, so they stay 1 ns into each edge.
   * - With the 2 kOhm gate resistors, calibrate runs still stopped in the solver at three
       crossed corners (fast_hot_low at 33.1 us, slow_passives_fast at 18.1 us, logic_low at
       41.4 us on node ``ibias``), each 1 to 4 ns after a rising clock edge. itl4 = 50 stopped at
       the same point.
     - Not traced. The stops fell at the times of the controller's input events (the clock's
       crossing and the centre comparator's decision), and the bridge into the controller had a
       single threshold at VDDD/2 with no hysteresis.
     - The bridge reports an unknown level between 30 and 70 % of VDDD, which the controller
       ignores. The fast_hot_low and slow_passives_fast decks then ran through (residual 1.8 and
       5.0 uV).
   * - With the bridge's hysteresis, two calibrate runs of a CI run at xtrtol 50 still stopped in
       the solver: fast_hot sample 2 at 38.9 us and slow_cold sample 1 at 42.6 us. The second log
       also shows the co-simulated controller ahead of the analog time ("XSPICE time is behind
       vtime") at 21.6 us.
     - Not traced. Both stops fell within 0.5 ns of a rising clock edge.
     - xtrtol 20 in the channel fixture. The same four decks (both samples at slow_cold and
       fast_hot) then ran through; that CI run was stopped and not counted.
   * - With the 2 kOhm gate resistors, two of the slicer bench's mismatch runs in the CI run
       stopped in the solver with "trouble with node vtail" (slow_cold sample 1 at 20.8 us, tt
       sample 2 at 47.8 us). The nominal runs at every corner finished.
     - Not traced. The bench's ``vtail`` is a diode fed by 3.5 uA that only the ladder's
       replica loads; the preamplified comparator with local tail mirrors stopped on the same
       node.
     - The same stops as those at the clock's rising edge below, which the 0.3 um enable gates
       ended on the decks that had stopped.
   * - stage_pole_typical missed in the CI run: the 3 dB stage's pole rose to 13.58 MHz at tt,
       above 13 MHz.
     - Cutting the comparators' gate resistors from 40 to 2 kOhm also removed their substrate
       capacitance from the chain outputs.
     - A 3.3 um by 3.3 um MIM on each slicer input. The steps bench then gave 12.55 MHz at tt,
       11.30 MHz at slow_cold and 13.98 MHz at fast_hot on the nominal devices. CI has not run
       it yet.
   * - The CI run with the input MIM (commit 6b9b9ba) lost five runs to solver stops: calibrate at
       tt sample 1 (40.88 us), receive at slow_cold (53.13 us) and at tt sample 2 (62.88 us), and
       the slicer bench at tt (18.0 and 13.0 us) and at slow_cold on the nominal devices and both
       samples. ngspice cut the step to 2.5e-20 s from an accepted point at which nothing but the
       clock and the first gates of the slicer's clock path were moving.
     - Every stop fell 0.4 to 0.9 ns into a rising clock edge, with the clock between about 0.36
       and 0.5 V, where the first gates of the clock path turn on. Not traced to a device. The
       five slicer decks that stopped were run again with one change each: the enable gates
       replaced by plain inverters (three still stopped, all at slow_cold), 2 fF on the gates'
       inner nodes (three), the gates' stacks swapped (two), transmission-gate enables (one),
       5 ns clock edges (two) and 0.5 ns edges (none, but with them two fast_hot samples and one
       tt sample of the new comparator's slicer bench stopped 0.1 ns into an edge). With a 10 aF
       shunt on every node (ngspice's cshunt), five of seven decks stopped again; the other two
       were cut short without a stop. A calibrate deck at tt
       without the clock pin's 1 pF stopped the same way at 44.88 us.
     - The enable gates on the clock pin are drawn 0.3 um long instead of 0.13 um (and twice as
       wide). All eight slicer decks that had stopped, with 2 ns and with 0.5 ns edges, then ran
       through. A CI run with those gates, 2 ns edges and no capacitor on the clock pin still lost
       three of six calibrate runs (tt samples 1 and 2 at 45.00 and 40.13 us, fast_hot sample 1
       at 38.50 us, 1.1 ns into a falling edge) and was stopped. The bench clock now has 0.5 ns
       edges as well; with them, calibrate on both tt samples and receive at slow_cold had run
       through before the gates were lengthened. The next CI run, with both changes, lost
       calibrate at slow_cold sample 2 at 30.63 us, 1.1 ns after a rising edge in the search,
       when the controller's outputs ramp into the switch drivers' minimum-length gates; it was
       stopped too, and the drivers are now drawn 0.3 um long as well.
   * - A preamplifier with one shared tail for its signal and reference pairs put the outer
       thresholds at about -30, 78 and 174 mV at tt.
     - The ladder's middle tap sits 24 mV below the chain output's common mode, which steers
       the shared tail's current between the pairs.
     - One tail for each pair, each 0.5 um by 4 um on the servo's gate.
   * - A reference pair drawn 8u/4u against a 4u/2u signal pair put the static zeros at 217, 125
       and -75 mV for taps of 200, 100 and -50 mV.
     - The threshold voltage differs with length, and the pairs' weakly inverted tails split
       their current exponentially with it.
     - Both pairs drawn 4u/2u.
   * - The preamplifier's input pairs kept only 0.02 to 0.07 V across them with 650 kOhm loads.
     - The loads dropped nearly all the headroom at 1.2 uA a comparator.
     - 450 kOhm loads and 4u/2u pairs, about 1.1 uA a comparator.
   * - On one locked sample at tt the slicer bench withheld every threshold.
     - The data comparator's offset put its threshold 12 mV from its tap, outside the ramp's
       window, so it was found only to the step between windows and the overdrive run refused it.
     - Windows of 10 mV plus 5 % of each tap on either side (8 mV for the centre comparator).
   * - gain_43db, third attempt: a pMOS like the trim switches in series with R_ref and a 1.5 %
       longer second replica load cut the nominal spread over the corners from 2.21 to 0.63 dB
       (42.81, 43.44 and 42.83 dB at tt, slow_cold and fast_hot) and held locked sample 1 inside
       42 to 44 dB, but sample 2 read 45.96 to 46.42 dB, and a calibrate run at tt stopped in the
       solver. Not adopted.
     - The corner spread splits into the switch resistance in the trim legs, the gm of the 1 um
       stage device against the 16 um replica, and the input pair's output resistance. Under
       mismatch the servo moves every stage together by 0.16 to 0.185 dB a sigma, about 1.1 dB
       on the chain, most of it from the replica's 2 um by 2 um tail (0.111 dB), the error
       amplifier (0.078) and the level shifters (0.074), against 0.091 dB from each stage's own
       devices (40 bias cells in one deck, schematic). The extra device also redrew every later
       mismatch value, which put sample 2 about 2.5 to 3 sigma high.
     - Open. Holding a 3-sigma draw within 1 dB needs about 0.05 dB a stage from the servo: a
       replica tail of many fingers of the stage tail's own geometry (about 3.4 uA a finger) or
       a servo that does not rest on one small tail. Replica loads of 1.5 to 3 R_ref let the
       servo settle in a collapsed state at fast_hot, and a series-stacked replica tail carried
       less current than one finger and worsened fast_hot.
   * - The CI run of commit e75161c (clock-pin gates and switch drivers 0.3 um long, 0.5 ns clock
       edges, no clock-pin capacitor) ran all six calibrate runs through, but receive at
       slow_cold stopped at 44.875 us and receive on tt sample 2 at 51.625 us, both on a rising
       clock edge after CAL_DONE, when all four comparators are clocked. The slicer bench on
       slow_cold sample 2 stopped on a rising edge at 16.0 us.
     - Not traced. The slicer's clock buffers and the comparators' clock switches, precharge
       devices and latches are still 0.13 um long, and they switch at those edges.
     - Open. One more CI run with every clocked and logic device of the slicer 0.3 um long (clock
       buffers, the comparators' clock switches, precharge devices, filters and SR latches) ran
       all six calibrate runs through but still lost receive at tt at 56.375 us, on a rising clock
       edge, so that change was reverted. The stops are not tied to minimum-length devices alone.
   * - The solver stops of the entries above, from the first one at 9.6 us on: runs stopped with
       "timestep too small" on clock edges, in the channel and in the slicer bench alone, and
       each change against them only moved them to other runs.
     - Found on the slicer deck that stopped (slow_cold, locked sample 2, 16.0 us) with a copy of
       the kit's PSP and resistor models, compiled with openvaf outside the project, that print
       any NaN and any terminal voltage past 4 V. ngspice had stepped from the start of a rising
       clock edge to 0.5 ns later in one step. At the start of each period ngspice 45's pulse
       source finds the time within the period with floor(); where that comes out one rounding
       error short of a full period, it sets no breakpoint at the end of the rise, and the step
       after the corner is a tenth of the step before it: up to 0.5 ns in the slicer bench and
       2 ns in the channel. The whole edge then falls into one step. The PSP devices have no
       voltage limiting through OSDI, so the Newton iterates of that step ran to 17 kV and then
       to NaN (``set ngdebug``: "node vtail is nan"), and ngspice starts every smaller retry from
       the failed iterate, so the step fell to its minimum. In that deck's last run, 8 of the 17
       rising edges went through iterates past 4 V, each at the end of the edge. All but two of
       the stops on record fall on the start of a clock period; two calibrate runs of one CI run
       stopped on falling edges (38.50 and 45.00 us). They fit the second cause below, which
       was not tested on them.
     - The bench clock is a repeating PWL whose period starts in the middle of its low phase
       (``benches/clock.cir``, in the channel fixture and the slicer bench); a PWL source finds
       its next corner from the listed times. The deck that stopped then ran through with about the same number
       of timepoints. The slicer deck at fast_hot on the nominal devices still stopped, at
       12.2501 us: ngspice had doubled its step from 50 to 200 ps while the clock was still under
       the logic thresholds, and the step that took the clock from 0.40 to 0.92 V diverged in the
       same way. Each edge now has corners at 30, 50 and 70 % of its swing, after each of which the
       step starts at a tenth of the next segment. With them neither deck (fast_hot, and
       slow_cold on sample 2) had a Newton iterate past 4 V after the operating point. Corners at
       30, 40, 50, 60 and 70 % did the same at about a quarter more run time (receive at tt),
       and the slicer bench at fast_hot gave the same thresholds with them as without to 0.01
       mV. The changes made earlier against these stops (Gear integration, 2 kOhm gate
       resistors, the bridge's hysteresis, 0.3 um enable gates and switch drivers, 0.5 ns clock
       edges, no capacitor on the clock pin, the slicer bench's 1 TOhm shunts) were not the
       cure; they stay because the runs that finished meet the rows with them. xtrtol, held at
       20 against the stops, is back at 50, where the calibrate bench read the same codes and
       residuals as at 20 on both samples at tt.
   * - The threshold rows stay open after three comparators: the StrongARM with isolated gates
       (about 7 mV of offset sigma and 1 mV of memory), the double-tail comparator (76 to 250 mV
       of kick at the chain output), and the preamplified StrongARM in three bias variants, the
       last of which is in the design. In the CI run of commit a2d5f2c every nominal threshold is
       inside its row at every corner, but the +2VT comparator reads 134.0 mV on fast_hot sample
       1 (row 170 to 230 mV) and toggles near its threshold on tt sample 1, whose thresholds the
       bench withholds.
     - At +2VT each pair of the differential-difference preamplifier holds 200 mV across its
       degeneration, and it gains only about 0.7 there, so the small latch's offset reaches the
       input nearly undivided. The ladder's taps follow the rppd corner, as the chain's signal
       does: at fast_hot the +2VT tap is 170 to 181 mV on the nominal devices and both samples,
       on the row's 170 mV floor, so any negative offset of that comparator misses the row.
     - Open, listed in ``signoff/pending`` with these figures.
   * - The error model left 5.5 and 7.2 mV at the centre comparator (99th percentile of each
       draw's worst state, 200 draws, both samples at tt) against the 5 mV of
       ``offset_at_comparator``, with the first search: single reads on the LNA, PGA1 and PGA2,
       and votes of up to nine reads (stopping at a lead of three) on PGA3 to PGA6.
     - The model bench puts 6.6 to 7.6 mV rms of noise at the comparator in the 43 dB state,
       against one code of PGA6 at 1.74 mV. A vote near the threshold is then little better than
       one read, and the last stage's three votes leave up to several of its codes.
     - Three searches were tried in the model, each within 160 cycles at worst. (1) The first
       search above. (2) PGA3 to PGA5 voting to at most five reads, and PGA6 tracked: 23 steps
       of one code a read, three cycles a step, keeping the rounded mean of the last 16 codes;
       4.1 to 5.5 mV depending on the draws. (3) The LNA to PGA3 single-shot, PGA4 and PGA5
       voting to at most five reads, and PGA6 tracked for 40 steps of two cycles, keeping the
       mean of the last 32. A tracking step reads the decision latched at the edge after its
       code changed, since only PGA6 moves and it settles in one cycle. Over 1,000 draws of the
       same tt parameters (3) gave 4.4 and 4.0 mV and a 34-step variant 4.8 and 4.1 mV. (3) is
       in the controller: 147 cycles without noise, 159 at worst, and the calibrate bench's
       transistors took 147 cycles.
   * - The model bench took 155 s a run at tt, so its six runs and their planted fault would
       have added about 5 minutes to CI.
     - The chain's balance takes 21 operating points (43 s), the comparators' loop 60 s and the
       twelve noise analyses 23 s.
     - The comparators' loop runs seven decisions instead of ten (it ends within 0.25 mV of each
       threshold, against 2 to 5 mV of offset sigma) and the noise analyses use ten points a
       decade: about 130 s a run alone at tt, and 2 to 4.5 minutes in CI beside the other runs.
       A balance that set each stage from one operating point and its nominal step was tried and
       dropped: its codes left every stage linear, but the noise at the comparator in the 43 dB
       state came out 5.8 mV against 7.2 mV at the search's codes on the same sample, so the
       noise depends on where the trims sit.
   * - The input-referred noise at 100 kOhm rose about 5 % in a narrow band near 400 kHz at tt
       (300 kHz at fast_hot, 450 kHz at slow_cold), while the stability bench read 87.8 degrees
       for the servo at tt.
     - The replica-bias servo rang there. In the per-device contributions of the noise bench at
       tt only the servo's devices peak at 400 kHz: the error amplifier's load ``xeaload2`` by a
       factor of 15 in power over its level at 100 kHz, then ``xea1``, ``xeaload1``, ``xea2``,
       ``xeatail``, the replica loads, the level shifters and the replica pair. The VB
       follower's devices stay flat. The stability bench drove ``tailin`` from an ideal source
       and copied the Miller capacitor onto ``eaout``, so the driver's local Miller loop was
       still part of the return ratio that it read, and the 87.8 degrees belonged to a crossing
       at 2.2 MHz. A voltage and a current injected at the same break (Middlebrook's double
       injection) gave 22.1 degrees at 364 kHz at tt, 18.5 at 431 kHz at slow_cold and 30.2 at
       251 kHz at fast_hot. A 0.2 nA step into the tail gate rang at 408 kHz with a half-cycle
       decrement of 0.50, a damping ratio of 0.22.
     - The stability bench opens the loop by double injection, with the loop closed at DC and
       no copied load. The Miller capacitor grew from 0.34 to 2.4 pF (``cap_cmim`` 40 by
       40 um): 70.1, 66.6 and 75.8 degrees at tt, slow_cold and fast_hot, with unity gain at
       72, 90 and 45 kHz. The noise at tt fell from 0.9008 to 0.8931 nA rms with no peak, the
       bandwidth stayed at 3.596 MHz, and the start-up at fast_hot lengthened to 14.8 us.
   * - The noise, bandwidth and steps benches took 1 to 3 minutes a run, although they are
       small-signal analyses.
     - An ``rusage`` profile of the noise bench at tt spent 55.8 s in 31 operating points of
       about 480 Newton iterations each (each starts from nothing and needs gmin stepping), and
       about 0.3 s in the AC and noise sweeps. The balance search solved 29 of them, and seven
       of those repeated a state already solved.
     - The balance search solves each state once (15 operating points unless a stage ends at
       code 000) and the noise bench reads its transimpedance from the noise sweep's own gain.
       At tt, one run each beside each other: noise 76.8 to 41.8 s of CPU, bandwidth 69.2 to
       42.5 s, steps (nominal and two samples) 238.4 to 161.7 s. Every code and figure is the
       same, and the printed balance moves by at most 0.15 uV.
   * - With the 2.4 pF Miller capacitor the tails took 7.65, 7.79 and 14.81 us to settle within
       2 % at tt, slow_cold and fast_hot (bench ``startup``), and up to 14.39 us at the crossed
       corners (fast_hot_low). The controller starts its search 48 cycles (12 us) after reset,
       and the wait was sized from start-up times of at most 9.2 us.
     - The servo crossed unity at only 45 to 90 kHz, a closed-loop time constant of 1.8 to
       3.5 us, and the error amplifier's 0.3 uA slewed the capacitor at 0.13 V/us while the tails
       came down from about three times their final current at the end of the ramp. A smaller
       capacitor alone lost the margin (0.94 pF gave 51.1 degrees at tt and 1.35 pF 59.5), partly
       because the driver's gm at 1 uA is only 18 to 22 uS, which put the Miller zero in the right
       half plane at about 1.4 MHz.
     - A 200 kOhm rppd (``xnulling``, 0.5 by 400 um) in series with a 1.2 pF capacitor
       (``cap_cmim`` 28 by 28 um) moves the zero into the left half plane near 0.9 MHz, close to
       the replica's output pole at 0.8 MHz. The stability bench gives 68.0, 69.0 and 70.6
       degrees at tt, slow_cold and fast_hot, with unity gain at 138, 172 and 88 kHz and a gain
       margin of 17.0, 14.8 and 19.5 dB. Start-up takes 5.29, 4.75 and 5.23 us, and 4.61 to
       5.47 us at the eight crossed corners. The noise at tt went from 0.8931 to 0.8937 nA rms
       and at fast_hot from 1.0919 to 1.0929, the bandwidth at tt from 3.596 to 3.595 MHz, and
       the 43 dB gain at tt stayed at 43.033 dB. Hand-run copies of the startup bench with a 1 us
       and a 10 ns supply ramp settle in 9.4 and 9.9 us at fast_hot, against 19.4 and 19.6 us
       before. Hand-run copies of the stability and startup benches also gave 1.35 pF with
       150 kOhm, which kept every corner within 6.6 us. A larger resistor with 0.94 pF raised the
       margin at tt to 78 degrees but left only 7.4 dB of gain margin (0.51 MOhm), or went
       unstable at 1.7 MHz (1.3 MOhm), because above the zero the loop gain stays flat up to the
       pole that the resistor forms with the driver's gate. The resistor is the bias cell's last
       device, so that the cell's other devices keep their mismatch draws. Devices that follow
       the bias cell in a deck, such as the chain's, draw other values than before on the same
       seed.
   * - Receive at tt on locked sample 2 of seed 7 stopped with "timestep too small" at
       31.876 us, 0.9 ns after a rising clock edge, while PGA6 was tracked.
     - Traced with a copy of the kit's PSP model, compiled outside the project, that prints
       every Newton iterate past 2 V. The centre comparator's StrongARM outputs settled at
       balance, both near 0.52 V and 1.6 mV apart, 0.6 ns after the edge. ngspice checks every
       charge below chgtol (10 fC by default) against chgtol itself, and the latch nodes hold
       a few fC, so the truncation check did not see the split and let the steps grow to 54,
       64 and 94 ps, longer than the latch's regeneration of about 40 ps. Under those steps the
       split went from -1.6 to -0.1, +6.7 and +205 mV, a change of sign that the latch cannot
       make. In the next step, of 98.5 ps, the matrix was nearly singular along the difference
       of ``out_l`` and ``out_r``. The first Newton update took ``out_l`` to +48.9 kV and
       ``out_r`` to -53.0 kV, the second to 1.1 MV, and the third gave NaN, from which every
       shorter retry started. The same overshoot, of 2 to 33 V, had recovered in ten earlier
       cycles of that run.
     - The channel fixture sets chgtol to 1 fC, and the sample 2 deck then had no iterate past
       2 V up to 31.95 us. This is a workaround in the bench, because the circuit did not cause
       the stop. A tail switch of 0.5 or 6 um instead of 2 um, or 30 or 100 fF across the latch
       outputs (with 10 or 20 fF across the SR latch), still overshot in 11 to 49 cycles of the
       same deck, and the capacitors only moved the overshoot into the SR latch. The fix costs
       time. The nominal deck took 15,551 time points to 32 us against 11,166 before. On the
       sample 2 deck, chgtol 3 fC cost 17 % more time points and still overshot once, and
       xtrtol 7 instead of 50 had no overshoot at 45 % more. With the fix, receive at tt ran
       through with 0 bit errors on seeds 7 and 21 (nominal and both samples) and on both
       samples of seed 22 (eyes of 162.6 to 206.0 mV), and calibrate at tt ran through on both
       samples of seed 7 (147 cycles, residuals of 13.3 and 12.3 uV). The calibrate bench on
       the locked samples was not run again.
   * - The channel benches cost as much after the first cut's speed-ups as before them: about
       70 to 100 time points a clock cycle even while nothing but a counter moved.
     - Breakpoints, not the circuit, set the steps. After every breakpoint ngspice cuts the next
       step to a tenth of the last one and then doubles it at most each step, so each of the
       bench clock's four corners an edge cost about four points and the end of each edge about
       eleven more to grow back to 20 ns. The repeat of the clock's PWL in every cycle added a
       breakpoint mid-low worth six points.
     - The clock keeps a breakpoint at the start and at the end of each edge only and repeats
       every four cycles: 5,500 time points over the first 24 us of the calibrate run at tt
       against 7,847, with the same decisions and the chain output within 15 uV. A maximum step
       of 62.5 ns instead of 20 ns saved 6 % more but moved the output by 0.42 mV, and was
       dropped.
   * - Started at the first edge after reset, to spare the 18 cycles of the supply ramp, the
       clock left the controller unreset: every code started at 000 and the calibrate bench
       found no change in the LNA's code.
     - The co-simulated controller evaluates its asynchronous reset only on an event, and RST_N
       is low from the start, so without clock edges during reset no event reached it.
     - The clock runs from 125 ns again.
   * - reltol 1e-3 in the receive, receive_noisy and current benches, which read nothing below a
       millivolt, failed twice.
     - With chgtol at its default, the centre comparator decided low on +300 mV at the chain
       output during the search (24 us window at tt). With chgtol at 1 fC it decided as at 1e-4
       except within a few millivolts of its threshold, and halved the Newton iterations, but the
       receive and current runs stopped with "timestep too small" at 25.63 us, just after a
       rising clock edge, and receive_noisy at 98.88 us.
     - Every channel bench stays at the fixture's reltol of 1e-4.
   * - With the latch integrated at chgtol 1 fC, the calibrate bench read the residual of locked
       sample 2 at tt one ramp step away: 13.47 uV against 2.64 uV, with the same codes.
     - At the default chgtol the truncation check did not follow the centre comparator's latch,
       so a decision within about 1.4 mV of its threshold at the chain output (one ramp step of
       10 uV at the input) was the integrator's. Sample 1 read 2.38 uV at both settings.
     - None needed; the earlier figure was the solver's, and the row's 60 uV limit holds both.
   * - With 120 instances of every stage and of the centre comparator and 30 of each outer
       comparator, the model bench took 392 s a run alone at tt, against 124 s with 30 centre
       comparators, and its twelve runs in CI (six for the planted trim fault) would have added
       about 50 core-minutes.
     - Every deck's cost follows its instance count, each starts with a full gmin-stepping
       operating point, and the comparator loops (210 comparators) took 210 to 260 s.
     - 60 instances of every stage and of the centre comparator, and 20 of each outer one: about
       320 s a run at tt with seven other runs beside it. A 30-instance sigma can be half the
       true one on one draw in about 10,000; at 60 that takes about 5.5 standard errors.
   * - The datasheet said that the 48-cycle wait covers the servo's start-up, at most 8.2 us at
       the three corners, and its results gave the servo 84.4 to 91.3 degrees and a start-up of
       7.53 to 8.15 us. All three figures came from the CI run of commit 667cfd4, before the
       servo got its nulling resistor and 1.2 pF Miller capacitor.
     - The documents were not regenerated after the compensation changed, and the sentence left
       out the startup bench's conditions: a 10 us ramp with IBIAS present from the start.
       Copies of that bench with a 1 us ramp, run by hand on commit 61044e5, settle 9.44 us
       after the 90 % point at fast_hot with IBIAS present from the start. With IBIAS rising
       together with VDDA they settle after 11.06, 9.90 and 14.37 us at tt, slow_cold and
       fast_hot, so at fast_hot the search starts 2.4 us before the tails have settled.
     - The datasheet asks for IBIAS before VDDA rises, gives the bench's conditions, and quotes
       ``bias_startup`` and ``servo_stability`` from the CI run of commit 61044e5, as the README
       does, and the crossed corners' two servo rows come from a rerun of their benches on that
       commit. The datasheet also says that the codes hold only at the temperature at which they
       were found. The circuit did not change.
