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
