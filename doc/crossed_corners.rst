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

The figures below come from one ``make crossed`` run of commit 73bad83, on the nominal devices
only. The bench clock has since moved into a shared subcircuit, and the servo has since got its
nulling resistor and 1.2 pF Miller capacitor, so the ``servo_stability`` and ``bias_startup`` rows
come from a ``signoff sim`` run of the stability and startup benches at the eight crossings on
commit 61044e5. Rows with mismatch samples print no verdict in such a run, so their figures below
come from the benches' logs.

.. list-table::
   :header-rows: 1
   :widths: 26 18 28 28

   * - Figure
     - Limit of its row
     - Range over the crossings
     - Worst crossing
   * - noise
     - at most 1.8 nA rms
     - 0.77 to 1.10 nA rms
     - fast_hot_low
   * - bandwidth
     - at least 2.5 MHz
     - 3.21 to 3.99 MHz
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
     - 9.75 to 14.75 MHz
     - slow_hot_low
   * - gain_43db
     - 42 to 44 dB
     - 42.07 to 44.04 dB
     - slow_passives_fast, above the row
   * - servo_stability
     - at least 60 degrees
     - 63.5 to 73.6 degrees
     - fast_cold_high
   * - bias_startup
     - at most 20 us
     - 4.61 to 5.47 us
     - slow_hot_low
   * - sink_error
     - at most 1 nA
     - 0.39 to 0.65 nA
     - fast_hot_low
   * - vb_shift
     - at most 10 mV
     - 3.15 to 5.80 mV
     - fast_hot_low
   * - vb_ringing
     - at most 8.7 %
     - 0.08 to 0.70 %
     - fast_hot_low
   * - offset_residual
     - at most 60 uV
     - 0.49 to 14.29 uV, 87 cycles in every run
     - fast_passives_slow
   * - slicer_kick
     - at most 100 uV
     - 0.89 to 88.96 uV
     - fast_passives_slow
   * - slicer_hold
     - 0 decisions
     - 0 at every crossing
     -
   * - thresholds, rising
     - -65 to -35, -10 to 10, 80 to 120 and 170 to 230 mV
     - -53.7 to -43.2, -0.03 to 0.54, 87.7 to 108.3 and 174.6 to 216.5 mV
     - fast_passives_slow withheld, see below
   * - slicer supply current
     -
     - 11.4 to 13.6 uA
     - fast_cold_high

Every transient ran to its end: the slicer bench and the calibrate bench at all eight crossings.
The stage poles above 13 MHz (up to 14.75 MHz at fast_cold_high) lie outside the typical
corner's 10.5 to 13 MHz, which applies at tt only.

What failed
-----------

- At fast_passives_slow (fast transistors at 1.32 V and 85 C against slow passives) the slicer
  bench withheld its thresholds. Its ramp put the +2VT comparator at 239.2 mV against a tap of
  221.9 mV, above the row's 230 mV, and the comparator did not toggle in the overdrive run. The
  kick left at the next decision was 89 uV, against 100 uV. The case is listed under the open
  threshold rows in ``signoff/pending`` and is not kept as a row of its own.
- The chain gain reads 44.04 dB at slow_passives_fast, above the 42 to 44 dB of ``gain_43db``.
  That row is already open at the locked corners for the same cause (each stage's output
  resistance follows the tail current), so the case is listed under it.

Calibrate at the crossings
--------------------------

The calibrate bench ran at xtrtol 50 on the nominal devices, with the bench clock of commit 73bad83.

.. list-table::
   :header-rows: 1
   :widths: 28 14 18 18 22

   * - Corner
     - Cycles
     - Rising read (uV)
     - Falling read (uV)
     - Residual (uV, limit 60)
   * - slow_cold_high
     - 87
     - 9.38
     - -8.40
     - 0.49
   * - slow_hot_low
     - 87
     - 9.16
     - -2.44
     - 3.36
   * - fast_hot_low
     - 87
     - 7.93
     - -1.74
     - 3.10
   * - fast_cold_high
     - 87
     - 13.11
     - 3.16
     - 8.14
   * - slow_passives_fast
     - 87
     - 8.69
     - -2.24
     - 3.22
   * - fast_passives_slow
     - 87
     - 19.67
     - 8.90
     - 14.29
   * - logic_low
     - 87
     - 19.34
     - 3.24
     - 11.29
   * - logic_high
     - 87
     - 8.56
     - -2.18
     - 3.19
