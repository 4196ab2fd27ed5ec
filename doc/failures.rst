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
     - Suspected, not yet shown by a run: the 1.5 uA of photocurrent returns through the 1 kOhm
       sense resistor into VB, whose DC source impedance is high, so VB and the LNA's common mode
       sit higher during calibration than during the read, and the chain's common-mode rejection
       turns the difference into offset.
     - Open. The next step runs the calibrate bench without the light to confirm it, and gives
       VB a lower source impedance. The residual meets 60 uV but not the 30 uV stretch row.
   * - In the last CI run two channel transients at tt still stopped with "timestep too small"
       (receive at 9.6 us, one calibrate sample at 8.6 us), each on a rising clock edge.
     - A record of the receive run up to the stop shows every code at 100 during the
       controller's wait, which puts the chain output at +205 mV, on the +2VT comparator's
       threshold. That comparator then regenerates from near balance at the clock edge, and the
       solver cannot step through it. The run that stopped on node iref is likely the same event
       seen from the ladder.
     - Open. The next step must keep the comparators off exact balance in simulation (or move
       the waiting output away from a threshold) and rerun the channel benches.
