majnull datasheet
=================

majnull is one receive channel of a free-space optical link, built in IHP SG13G2 with sg13_lv
devices, rppd resistors and cap_cmim. It takes a photodiode's current at IN, develops it across a
sense resistor of 1, 10 or 100 kOhm, amplifies it by 10 to 43 dB in 3 dB steps, and slices it with
four comparators. At power-up a controller nulls the offset of every stage in turn, from the LNA
forward, by reading only the sign of the centre comparator, so that comparator's own offset is
nulled too. Codes are kept for each of the twelve gain states.

Every figure below names the run that made it and its view: schematic transistors with the
extracted core (LNA and first 6 dB stage with their trims), the extracted core alone, the error
model with parameters from block simulations, the RTL, or the routed logic. The results table
(``results.rst``) and the three plots are written by ``meas/datasheet.py`` from the output of the
CI run of commit 61044e5, and the layout picture by ``layout/picture.py`` from the core's GDS.

Pins
----

.. list-table::
   :header-rows: 1
   :widths: 14 12 74

   * - Pin
     - Direction
     - Function and range
   * - IN
     - analog in
     - Photodiode anode. The photodiode's cathode is at VDDA. The design assumes 0.67 pF and
       100 nA of ambient current on top of the signal.
   * - VDDA, VSSA
     - supply
     - Analog supply, 1.08 to 1.32 V.
   * - VDDD
     - supply
     - Logic and switch-driver supply, at the level of VDDA.
   * - IBIAS
     - current in
     - 2 uA, sunk through a diode-connected nMOS. Every tail, the servo and the 100 nA ambient
       sink are mirrored from it.
   * - IREF
     - current in
     - 2 uA through the slicer's ladder. It sets VT, 100 mV at the comparators.
   * - CLK
     - digital in
     - 4 MHz. The comparators decide on its rising edge.
   * - RST_N
     - digital in
     - Asynchronous reset, active low. Calibration starts 48 cycles after it is released.
   * - GAIN[3:0]
     - digital in
     - Gain state 0 to 11 (table below). 12 to 15 select state 11.
   * - SENSE[1:0]
     - digital in
     - Sense resistor after calibration: 0 for 1 kOhm, 1 for 10 kOhm, 2 or 3 for 100 kOhm.
   * - CAL_ALL
     - digital in
     - Read when the start-up wait ends. 1 calibrates all twelve states, 0 only the state on
       GAIN.
   * - D[3:0]
     - digital out
     - Comparator decisions at -VT/2, 0, +VT and +2VT. D[1] is the centre comparator and D[2]
       the data comparator. Valid once CAL_DONE is high.
   * - CAL_DONE
     - digital out
     - High once the codes of the calibrated states are valid.

Operating conditions
--------------------

.. list-table::
   :header-rows: 1

   * - Quantity
     - Range
   * - VDDA and VDDD
     - 1.08 to 1.32 V
   * - Temperature
     - 0 to 85 C
   * - CLK
     - 4 MHz
   * - IBIAS, IREF
     - 2 uA each
   * - Photodiode
     - 0.67 pF, 100 nA of ambient current

The three corners that judge every row are tt (1.2 V, 27 C), slow_cold (ss devices, wcs passives,
1.08 V, 0 C) and fast_hot (ff devices, bcs passives, 1.32 V, 85 C).

Gain states
-----------

The LNA gives 10 dB in every state. GAIN[3:1] switches on that many of the five 6 dB stages, from
the first, and GAIN[0] the 3 dB stage, so the chain gain is 10 + 6 x GAIN[3:1] + 3 x GAIN[0] dB.
Selecting another state after calibration puts its stored codes on the trims in the same clock
cycle as the gain bits, so the chain sees one step.

.. list-table::
   :header-rows: 1

   * - GAIN
     - 0
     - 1
     - 2
     - 3
     - 4
     - 5
     - 6
     - 7
     - 8
     - 9
     - 10
     - 11
   * - Chain gain (dB)
     - 10
     - 13
     - 16
     - 19
     - 22
     - 25
     - 28
     - 31
     - 34
     - 37
     - 40
     - 43

Calibration
-----------

IBIAS must be present before VDDA rises. You release RST_N once VDDA has reached 90 % of its
value, and the controller then waits 48 cycles (12 us) before it trims. The wait covers the bias
servo's start-up when IBIAS is present as VDDA rises. After a 10 us ramp every tail then settles
within 2 % at most 5.29 us after VDDA passes 90 %, at the three corners (row
``bias_startup``, schematic, CI run of commit 61044e5). If IBIAS rises together with a 1 us VDDA
ramp, the tails are still settling at fast_hot when the search starts. A copy of the startup bench
with that ramp, run by hand on the same commit, settles 14.4 us after the 90 % point there
(schematic). Set GAIN and CAL_ALL before the wait ends, because the controller reads them once, as
the search starts. Once CAL_DONE is high you take data from D[2], and you can change GAIN and SENSE
at any time. A state that was not calibrated keeps every stage at its mid code.

The codes null the offset at the temperature at which they were found and do not follow it, so
calibrate again (pulse RST_N) after the die temperature has changed. Each trim cancels its pair's
threshold mismatch with an IR drop in the stage's load, which scales with the tail current, and
the servo moves the tail current with temperature.

While it calibrates, the channel shorts the LNA inputs together, selects 1 kOhm, keeps the
ambient sink on, cuts IN off, and clocks only the centre comparator. Each stage has a 3-bit
crossbar trim in its load. The LNA and the first three PGA stages are set by single-shot
successive approximation, a read for each bit. PGA4 and PGA5 decide each bit by a vote that stops
when one side leads by three reads or after five. The last stage is then tracked: each read
steps its code by one towards the threshold, and the rounded mean of the last 32 of 40 codes is
kept, because its step lies below the noise at the comparator. A state takes 147 cycles with a
noiseless comparator and 159 at most (the row allows 160). With CAL_ALL high, all twelve states
take 48 + 12 x 147 = 1,812 to 48 + 12 x 159 = 1,956 cycles after reset, at most 0.49 ms.

.. figure:: calibration.png

   Calibration of the 43 dB state on the transistors, schematic with the extracted core, tt,
   mismatch sample 1, CI run of commit 61044e5: chain output and the seven codes.

Performance
-----------

.. include:: results.rst

Offset
------

Before trim, with every code at the mid code, the input-referred offset at the 10 dB state has a
sigma of 2.6 to 3.5 mV (3.2 and 2.8 mV on the two samples at tt). After calibration, 99 % of the
draws leave less than 197 to 378 uV at the input in that state (295 and 280 uV at tt). Both
figures come from the error model's 200 draws at each corner and sample, in the model bench of
the CI run of commit 61044e5. At 43 dB the transistors' residual after calibration is 2.73 to
13.31 uV at the input (row ``offset_residual``, schematic with the extracted core, same run). The
residual at the centre comparator, the chain output plus the comparator's own offset, is held
within 5 mV over all twelve states in 99 % of the draws (row ``offset_at_comparator``).

.. figure:: model_residuals.png

   Each draw's worst residual at the centre comparator over the twelve states, error model,
   200 draws for each corner and mismatch sample, CI run of commit 61044e5.

Frequency response and noise
----------------------------

.. figure:: response.png

   Transimpedance at the 10 kOhm setting and input-referred noise current density at 100 kOhm,
   43 dB state, tt, schematic with the extracted core, CI run of commit 61044e5.

Area and supply
---------------

.. list-table::
   :header-rows: 1
   :widths: 40 25 35

   * - Part
     - Area
     - Source
   * - Core (LNA, first 6 dB stage, both trim arrays)
     - 15,445 um2
     - drawn layout, DRC clean and LVS matched
   * - Analog channel, whole
     - about 0.34 mm2
     - estimate: 26,272 um2 of device area (W x L summed over the cells by ``meas/area.py``),
       scaled by the core's ratio of drawn area to device area (15,445 to 1,194 um2)
   * - Controller
     - 32,686 um2 of cells, 0.109 mm2 of die
     - stock OpenROAD flow on sg13g2_stdcell at 35 % utilization, the CI run of commit 667cfd4

The analog supply draws 86.4 uA from VDDA at tt with all four comparators clocked (row
``supply_current``, schematic with the extracted core).

Layout
------

.. figure:: core_layout.png

   The drawn core: the LNA with its common-centroid input pair, the first 6 dB stage and both
   trim arrays.

Open items
----------

These rows are not met, and are listed with their best figures and three recorded attempts in
the design's failure notes:

- ``gain_43db``: the chain gain in the 43 dB state holds 42.21 to 44.42 dB on the nominal devices,
  but the locked mismatch samples reach 41.22 and 45.32 dB (CI run of commit 61044e5).
- ``threshold_high``: the +2VT comparator reads 134.0 mV on fast_hot sample 1 against a 170 mV
  floor, and on tt sample 1 it toggles near its threshold, so that run's thresholds are withheld.
  Every nominal threshold is inside its row at every corner.

The centre comparator's offset sigma over 60 instances is 4.09 to 4.29 mV against the plan's 3 mV
budget (model bench, both samples at the three corners, CI run of commit 61044e5). Calibration
nulls it with the chain's offset, and ``offset_at_comparator`` holds the sum.
