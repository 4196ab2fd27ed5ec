Crossed corners
===============

The locked corners keep process, supply and temperature together: tt at 1.2 V and 27 C,
slow_cold (ss, wcs passives) at 1.08 V and 0 C, fast_hot (ff, bcs passives) at 1.32 V and 85 C.
The specification's ranges also allow the crossings below, so each block's shortest bench was run
once at each of them with ``make crossed`` (``benches/crossed.toml``). These runs are outside CI,
and no row is judged at them. Every figure comes from the schematic, with the drawn core
extracted in the chain benches.

.. list-table::
   :header-rows: 1
   :widths: 22 10 10 10 12 36

   * - Corner
     - Devices
     - VDDA
     - Temperature
     - Passives
     - What it crosses
   * - slow_cold_high
     - ss
     - 1.32 V
     - 0 C
     - wcs
     - slow and cold at the high supply
   * - slow_hot_low
     - ss
     - 1.08 V
     - 85 C
     - wcs
     - slow and hot at the low supply
   * - fast_hot_low
     - ff
     - 1.08 V
     - 85 C
     - bcs
     - fast and hot at the low supply
   * - fast_cold_high
     - ff
     - 1.32 V
     - 0 C
     - bcs
     - fast and cold at the high supply
   * - slow_passives_fast
     - ss
     - 1.08 V
     - 0 C
     - bcs
     - slow transistors against fast passives
   * - fast_passives_slow
     - ff
     - 1.32 V
     - 85 C
     - wcs
     - fast transistors against slow passives
   * - logic_low
     - tt
     - 1.32 V
     - 27 C
     - typical
     - VDDD at 1.08 V under VDDA
   * - logic_high
     - tt
     - 1.08 V
     - 27 C
     - typical
     - VDDD at 1.32 V over VDDA

Results
-------

The bias benches (bias, stability, startup, follower) ran with the two locked mismatch samples as
well as the nominal devices. The chain and slicer benches ran before the MIM on each slicer input
was added, so their poles of the 3 dB stage are up to about 1 MHz higher than the design's now. The chain, slicer and calibrate benches ran on the nominal devices
only, so rows with samples show no figure there and their values below come from the benches'
logs.

.. list-table::
   :header-rows: 1
   :widths: 26 18 28 28

   * - Figure
     - Limit of its row
     - Range over the crossings
     - Worst crossing
   * - noise
     - at most 1.8 nA rms
     - 0.78 to 1.11 nA rms
     - fast_hot_low
   * - bandwidth
     - at least 2.5 MHz
     - 3.31 to 4.14 MHz
     - slow_hot_low
   * - pga_step_6db
     - 5.4 to 6.6 dB
     - 6.02 to 6.28 dB
     - slow_passives_fast
   * - pga_step_3db
     - 2.6 to 3.4 dB
     - 2.84 to 2.90 dB
     - fast_passives_slow
   * - stage_pole
     - at least 9.5 MHz
     - 9.75 to 15.1 MHz
     - slow_hot_low
   * - gain_43db (nominal devices)
     - 42 to 44 dB
     - 42.07 to 44.04 dB
     - slow_passives_fast, above the row
   * - servo_stability
     - at least 60 degrees
     - 84.3 to 92.2 degrees
     - slow_hot_low
   * - bias_startup
     - at most 20 us
     - 6.37 to 9.23 us
     - slow_cold_high
   * - sink_error (nominal and both samples)
     - at most 1 nA
     - 0.04 to 0.65 nA
     - fast_hot_low, nominal
   * - vb_shift
     - at most 10 mV
     - 3.15 to 5.80 mV
     - fast_hot_low
   * - vb_ringing
     - at most 8.7 %
     - 0.08 to 0.70 %
     - fast_hot_low
   * - slicer_kick
     - at most 100 uV
     - 0.005 to 0.013 uV
     - slow_hot_low
   * - slicer_hold
     - 0 decisions
     - 0 at every crossing
     -
   * - data comparator threshold, rising (from the bench's log)
     - 80 to 120 mV
     - 107.6 to 152.8 mV, with 10 to 21 mV of hysteresis
     - slow_hot_low, above the row
   * - slicer supply current
     -
     - 12.0 to 16.5 uA
     - fast_passives_slow

What failed
-----------

- The calibrate bench stopped in the solver at three crossings (fast_hot_low at 33.1 us,
  slow_passives_fast at 18.1 us and logic_low at 41.4 us), each a few nanoseconds after a rising
  clock edge. The bridge into the controller then got hysteresis, and the first two decks ran
  through. logic_low was not run again. The failure and its fix are in the design failures.
- The servo's start-up took 9.23 us at slow_cold_high, within 0.8 us of the controller's wait of
  40 cycles. The wait is now 48 cycles (12 us).
- The chain gain reads 44.04 dB at slow_passives_fast, above the 42 to 44 dB of ``gain_43db``.
  That row is already open at the locked corners for the same cause (each stage's output
  resistance follows the tail current), so the case is listed under it and not kept as a row
  of its own.
- With the 2 kOhm gate resistors, the slicer bench withholds its thresholds at every crossing,
  as it does at the locked corners. From the bench's log, the data comparator switches at 107.6
  to 152.8 mV rising, against 80 to 120 mV. The threshold rows stay open in ``signoff/pending``.

Calibrate at the crossings
--------------------------

The calibrate bench ran at xtrtol 50 on the nominal devices. Six crossings come from the run
without the bridge's hysteresis, and fast_hot_low and slow_passives_fast from the run with it.
The channel now integrates at xtrtol 20, and these decks were not run again at that setting.

.. list-table::
   :header-rows: 1
   :widths: 28 14 18 18 22

   * - Corner
     - Cycles
     - Rising read (uV)
     - Falling read (uV)
     - Residual (uV, limit 60)
   * - slow_cold_high
     - 93
     - 3.44
     - -8.40
     - 2.48
   * - slow_hot_low
     - 87
     - -2.51
     - -14.14
     - 8.32
   * - fast_hot_low
     - 87
     - 3.05
     - -6.63
     - 1.79
   * - fast_cold_high
     - 87
     - -1.93
     - -11.91
     - 6.92
   * - slow_passives_fast
     - 87
     - -2.32
     - -7.75
     - 5.04
   * - fast_passives_slow
     - 91
     - -7.44
     - -12.85
     - 10.15
   * - logic_low
     - stopped at 41.4 us
     -
     -
     -
   * - logic_high
     - 87
     - -2.24
     - -7.59
     - 4.92
