# majnull

majnull is one receive channel of a free-space optical link in IHP SG13G2. A photodiode's current
develops a voltage across a selectable sense resistor (1, 10 or 100 kOhm). A 10 dB LNA and a
six-stage PGA (0 to 33 dB in 3 dB steps) amplify it, and a flash slicer of four comparators, each
a preamplifier in front of a small StrongARM latch, hands the result to the data path. At
power-up a SystemVerilog controller shorts the LNA inputs and nulls the offset of every stage in
turn, from the LNA forward, with a 3-bit crossbar trim in each stage's load. It reads only the
sign of the centre comparator, so that comparator's own offset is nulled too. The first four
stages are set by successive approximation, PGA4 and PGA5 by short votes, and the last stage is
tracked and its mean code kept, because its step lies below the noise at the comparator. Codes are
stored for each of the twelve gain states, and CAL_ALL calibrates all of them after reset. A
replica-bias servo sets every tail so that each stage's gain is a ratio of rppd resistors. A numpy
error model, with parameters from block simulations at each corner, covers the offset at the
comparator over all gain states and many mismatch draws. The datasheet is `doc/datasheet.rst`.

The design follows the series-sense receiver of "A 256-Element CMOS Imaging Receiver for
Free-Space Optical Communication" (Leibowitz, Boser, Pister, IEEE JSSC 2005), Sections II-B to
II-D, moved from 2.5 V to 1.08 to 1.32 V.

```
 PD 0.67 pF --+-- IN --[sense 1k/10k/100k]-- VB        sink 100 nA (bias, every setting)
              |   in_on                                   |
              +---o o---+                                 |
 C* 0.67 pF --+-- REF --+--[replica 1k/10k/100k]-- VB     |
                        |  short_on (calibration)         |
                  gate+ gate-                             |
                    |     |                               |
                  lna 10 dB -> pga6 x5 -> pga3 -> OUTP/OUTN -> 4 comparators -> D[3:0]
                    ^ trims, gain bits, sense select                    | D[1] (centre)
                    +---------------- majnull_ctrl (SystemVerilog) <----+
```

## Results

Every figure below comes from the CI run of commit 61044e5: `signoff run signoff/majnull.toml` and
`signoff run signoff/majnull_core.toml` in a fresh clone. The channel is simulated with every block
as schematic transistors except the core (LNA and first 6 dB stage with their trims), which is the
extracted layout (capacitance only). Rows marked model come from the numpy error model, whose
parameters the model bench simulates at the same corner, and the logic rows from the RTL and the
routed controller. A range spans the corners tt, slow_cold and fast_hot, and for rows with samples
the two locked mismatch samples too.

| row | limit | figure | view | state |
|---|---|---|---|---|
| offset_residual | at most 60 uV | 2.73 to 13.31 uV (two samples at each of three corners) | schematic | met |
| offset_residual_stretch | at most 30 uV | 2.73 to 13.31 uV | schematic | stretch, met |
| calibration_cycles | at most 160 | 147 in all six runs | schematic | met |
| model_agreement | at most 40 uV | 0.25 to 4.09 uV | model against schematic | met |
| offset_at_comparator | at most 5 mV | 3.50 to 4.29 mV | model | met |
| noise | at most 1.8 nA rms | 0.76 to 1.09 nA rms | schematic | met |
| noise_stretch | at most 1.4 nA rms | 0.76 to 1.09 nA rms | schematic | stretch, met |
| bandwidth | at least 2.5 MHz | 3.23 to 3.96 MHz | schematic | met |
| pga_step_6db | 5.4 to 6.6 dB | 6.04 to 6.28 dB | schematic | met |
| pga_step_3db | 2.6 to 3.4 dB | 2.86 to 2.89 dB | schematic | met |
| supply_current | at most 100 uA (tt) | 86.4 uA | schematic | met |
| servo_stability | at least 60 degrees | 68.0 to 70.6 degrees | schematic | met |
| bias_startup | at most 20 us | 4.75 to 5.29 us after VDDA passes 90 % of a 10 us ramp, IBIAS present from the start | schematic | met |
| receive | 0 bit errors | 0 of 32 bits at tt (eye 172 mV), slow_cold (196 mV) and fast_hot (151 mV) | schematic | met |
| receive_noisy | 0 bit errors (tt) | 0 of 64 bits; eye 111 mV | schematic | met |
| logic_bench | 0 failed tests | 0 of 6 cocotb tests | RTL | met |
| logic_reset | 0 unknown outputs | 0 | RTL | met |
| logic_routing | 0 violations | 0 | routed logic | met |
| logic_setup_slack | at least 0 ns | 215.9 ns (slow; 218.4 ns fast) | routed logic | met |
| logic_hold_slack | at least 0 ns | 0.127 ns (fast; 0.312 ns slow) | routed logic | met |
| core_step_6db (core) | 5.4 to 6.6 dB | 5.99 to 6.10 dB | extracted core | met |
| core DRC, LVS, extraction | clean, matched | 0 errors, matched; area 15,445 um2 | extracted core | met |
| receive_mismatch (project) | 0 bit errors | 0 of 32 bits on both samples at tt (eyes 160 and 183 mV) | schematic | met |
| trim_step_agreement (project) | at most 10 % | 3.14 to 5.79 % | model against schematic | met |
| sink_error (project) | at most 1 nA | 0.04 to 0.53 nA on the samples (0.43 to 0.65 nA nominal), every corner | schematic | met |
| vb_shift (project) | at most 10 mV | 3.18 to 5.74 mV | schematic | met |
| vb_ringing (project) | at most 8.7 % | 0.09 to 0.68 % | schematic | met |
| servo_gain_margin (project) | at least 10 dB | 14.8 to 19.5 dB | schematic | met |
| gain_43db (project) | 42 to 44 dB | 41.22 to 45.32 dB on the samples (42.21 to 44.42 dB nominal) | schematic | open |
| stage_pole_typical (project) | 10.5 to 13 MHz (tt) | 11.51 to 12.23 MHz | schematic | met |
| stage_pole (project) | at least 9.5 MHz | 9.82 MHz lowest (slow_cold) | schematic | met |
| threshold_low, _centre, _data, _high (project) | -50, 0, +100, +200 mV nominal | see below | schematic | open |
| slicer_kick (project) | at most 100 uV | 2.83 to 13.65 uV | schematic | met |
| slicer_hold (project) | 0 decisions | 0 at every corner | schematic | met |

The slicer's thresholds in that run, rising, in mV (rows: -65 to -35, -10 to 10, 80 to 120, 170
to 230):

| run | low | centre | data | high |
|---|---|---|---|---|
| tt | -49.2 | 0.5 | 97.9 | 195.3 |
| slow_cold | -52.5 | 0.1 | 106.4 | 212.0 |
| fast_hot | -44.9 | -0.1 | 90.6 | 179.9 |
| tt sample 1 | withheld: the +2VT comparator toggled once near its threshold | | | |
| tt sample 2 | -44.3 | -1.4 | 108.3 | 190.2 |
| slow_cold sample 1 | -42.4 | -4.5 | 97.3 | 170.6 |
| slow_cold sample 2 | -47.5 | -1.8 | 118.5 | 209.2 |
| fast_hot sample 1 | -35.2 | -4.8 | 86.0 | 134.0 (missed) |
| fast_hot sample 2 | -41.3 | -2.0 | 99.5 | 170.8 |

The calibrate bench reads the residual on a rising and a falling ramp of 10 uV a clock cycle and
reports their mean. The ramp's decisions fall midway between multiples of 10 uV, so a residual
near zero does not sit on a read. The residual is noise-free, because ngspice's devices are
silent in a transient. The same bench also fits each stage's gain from the ramp and its offset
from its own search, takes each stage's bit steps as the mean over the model's stage decks (60
instances of each stage) at the same corner and seed, and runs the model's search on them:
`model_error_uv` is the difference between the model's residual and the transistors', and
`trim_step_error_pct` the largest difference between a stage's trim step in the model and in the
transistors' search. The model bench runs the plain decks in `benches/model/`: the chain at the
43 dB codes with its stage poles and its noise at the comparator in each gain state from `.noise`
(an estimate, because ngspice has no periodic noise analysis), 60 instances of every stage in two
DC sweeps, the slicer's comparators in homing loops (60 centre comparators and 20 of each outer
one) and the centre preamplifier's noise. The chain deck writes its common modes, the sink's
voltage and the ladder taps to `operating.raw`, which the other decks load, so you can run each
deck by hand from a folder that holds `header.spice`, `cells.spice` and a `.spiceinit` that loads
the kit's OSDI models; each deck's first comment says how. Every comparator's offset goes to
`comparator_offsets.txt`. The bench then calibrates 200 mismatch draws in all twelve states with
that noise, and takes each draw's worst residual at the comparator. The receive benches send
Manchester bits at 1 Mbit/s and read each chip from the data comparator's decision at its last
clock edge; they also print the chain output's eye at those decisions (`eye_mv`). The slicer bench
withholds its thresholds when a comparator fails its 1 mV overdrive run or toggles near its
threshold.

The CI run of commit 61044e5, in a fresh clone with an empty HOME on eight cores, ended with
`majnull_core` SIGNOFF PASS and `majnull` SIGNOFF OPEN, so CI passed, in 42 minutes (2,514 s), and
every run in it finished. Everything that failed is in `signoff/pending`: gain_43db and the four
threshold rows, each with three recorded attempts in Design failures, and one planted fault. The
pga6 shunt was caught by pga_step_6db, the early comparator read by logic_bench and the short trim
resistor by the core's LVS. The 3 dB stage's halved trim resistor was not caught: it moved
offset_at_comparator to 3.68 to 4.47 mV, against 3.50 to 4.29 mV without it.

`signoff run --release` on commit 667cfd4 gave SIGNOFF PASS for `signoff/majnull_core.toml` and
SIGNOFF FAIL for `signoff/majnull.toml`: under the release bars nothing may be open, and
gain_43db and the four threshold rows stay open (spec 27 of 32 items; every fault caught). They
can stand at a release only once the locked rows mark them out of reach; their best figures and
three recorded attempts are in `signoff/pending` and Design failures. The release run took 43
minutes.

## Using it

You need the tools on the chip machine's PATH: ngspice 45, Verilator, Icarus Verilog, Yosys, Magic,
OpenROAD with OpenROAD-flow-scripts in `$FLOW_HOME`, KLayout's Python module (`$PYTHON_EXE`) and
`signoff`, the project's sign-off command. The Python packages are scipy, matplotlib, pytest,
cocotb (run on Icarus) and numpy. `.ci/run` installs the packages and runs the tests.

| command | what it does |
|---|---|
| `make run` | builds the co-simulated controller and the core's layout, calibrates the channel at the typical corner on both mismatch samples and receives 32 bits on the nominal devices and both samples; prints the residual offset, the calibration cycles, the bit errors and the eye, and writes `build/calibration.png` |
| `make test` | runs pytest, then `signoff run` on `signoff/majnull_core.toml` and `signoff/majnull.toml`, prints `signoff/pending`, and fails unless both verdicts are SIGNOFF PASS or SIGNOFF OPEN |
| `make crossed` | runs each block's shortest bench at the crossed corners of `benches/crossed.toml` (outside CI); the results are kept in `doc/crossed_corners.rst` |
| `python3 -m meas.datasheet build/signoff doc --run "..."` | after `make test`, writes the datasheet's results table (`doc/results.rst`) and its plots from that sign-off run |

`signoff` judges every row of the specification at the typical, slow_cold and fast_hot corners.
`signoff/majnull_core.toml` judges the drawn core alone (DRC, LVS, extraction and its gain step),
and `signoff/majnull.toml` judges the whole channel with the extracted core in it.
Its last line is the verdict. SIGNOFF PASS is the only sign-off. SIGNOFF OPEN means that
everything that failed is listed in `signoff/pending` with its reason, so it is not a release.
While you design, `signoff sim signoff/majnull.toml BENCH --corner tt` runs one bench.

## Files

| folder | contents |
|---|---|
| `cells/` | one SPICE subcircuit a block: sense, trim, lna, pga6, pga3, core, comparator, ladder, bias, driver; and the levels above them (chain, slicer, majnull) |
| `layout/` | the Magic script that draws the core from the kit's device generators, the EXTBlock step and the script of its picture |
| `rtl/` | the controller `majnull_ctrl.sv` and its co-simulation wrapper |
| `model/` | the numpy error model: the chain's equations, the controller's search, the mismatch draws, and the model bench with its block simulations |
| `flow/` | the OpenROAD flow script of the controller on sg13g2_stdcell, its settings, constraints and report reader |
| `benches/` | ngspice decks, their shared fixtures and the receive stimulus (written by `meas/stimulus.py`) |
| `meas/` | measurement scripts that the benches run after ngspice |
| `tests/` | pytest tests, the controller's Icarus testbench and reset test (`tests/rtl`, `tests/reset`), the cocotb bench (`tests/logic`), the cases they read and the planted faults |
| `signoff/` | the configuration, the locked limits and the pending list |
| `doc/` | the datasheet with its results table and plots (written by `meas/datasheet.py`), design failures, the design review, the crossed corners and the core's layout picture (`make doc/core_layout.png`) |

## CPU time

CI takes longer than the 30 minutes that the specification aims at. The CI run of commit 667cfd4
took 43 minutes (2,561 s) on eight cores: 1 minute of set-up and tests, 32.6 minutes of simulation
runs and 8.9 minutes of planted faults. The run of commit e71ad5d, with the first tracking search
and the longer residual read, took 44 minutes. A run's time below runs from its deck being written
to its last file, with up to eight runs side by side; the channel benches run at reltol 1e-4 with
xtrtol 50 and Gear integration.

| bench | simulated time | runs | wall time of one run (e71ad5d) | core-minutes (e71ad5d) |
|---|---|---|---|---|
| receive (3 corners, 2 samples at tt) | about 88 us, 147 search cycles and 32 bits at 1 Mbit/s | 5 | 14.1 to 14.9 min | 73 |
| calibrate | about 71 us, 147 search cycles and a 17.5 us read (10 us since 667cfd4) | 6 | 10.0 to 10.4 min (8.8 to 10.0 in 667cfd4) | 63 |
| slicer (nominal and two samples at each corner) | a slow ramp, an overdrive run and a hold run | 9 | 3.5 to 4.0 min | 32 |
| model (two samples at each corner) | block simulations and 200 draws | 6 | 2.1 to 4.5 min | 23 |
| receive_noisy (tt) | about 120 us, 64 bits at 1 Mbit/s | 1 | 20.7 min | 21 |
| steps (nominal and two samples at each corner) | small signal | 9 | 1.4 to 2.8 min | 20 |
| flow (tt) | stock OpenROAD flow on two cores | 1 | 19.6 min (about 9 in 667cfd4) | 20 |
| current (tt) | to 4 us after CAL_DONE | 1 | 9.0 min | 9 |
| noise, bandwidth | small signal | 6 | 1.4 to 2.2 min | 10 |
| logic, reset, bias, stability, startup, follower | | 18 | under 1.1 min | 3 |

Three things made CI longer than the 26 minutes of commit 57ad51f. PGA6's tracking adds 60 cycles
(15 us) to every channel transient, and the tracking phase costs more timepoints a cycle than the
votes it replaced. The model bench adds six runs of 2 to 4.5 minutes, and its planted fault six
more at the end. Runs also take about 40 % longer than alone once eight of them share the machine.
receive_noisy starts only when the calibrate runs free their cores, about 12.6 minutes in, and ends
last. Shortening the read (10 uV a cycle), storing the codes from a working register (the flow
then routed in 8 minutes rather than 19) and cheaper model runs took 1.6 minutes off. A shorter
tracking phase would save about 8 core-minutes but left the model's residual at the comparator at
5.4 to 5.9 mV on some samples; reltol 1e-3 stopped receive_noisy in the solver at 85.9 us.
