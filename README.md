# majnull

majnull is one receive channel of a free-space optical link in IHP SG13G2. A photodiode's current
develops a voltage across a selectable sense resistor (1, 10 or 100 kOhm). A 10 dB LNA and a
six-stage PGA (0 to 33 dB in 3 dB steps) amplify it, and a flash slicer of four comparators, each
a preamplifier in front of a small StrongARM latch, hands the result to the data path. At
power-up a SystemVerilog controller shorts the LNA inputs and nulls the offset of every stage in
turn, from the LNA forward, with a 3-bit crossbar trim in each stage's load. It reads only the
sign of the centre comparator, so that comparator's own offset is nulled too. A replica-bias servo sets every tail so that each stage's
gain is a ratio of rppd resistors.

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

Every figure below comes from the CI run of commit 57ad51f: `signoff run signoff/majnull.toml` and
`signoff run signoff/majnull_core.toml` in a fresh clone. The channel is simulated with every block
as schematic transistors except the core (LNA and first 6 dB stage with their trims), which is the
extracted layout (capacitance only). No error model exists yet, so no figure comes from a model. A
range spans the corners tt, slow_cold and fast_hot, and for rows with samples the two locked
mismatch samples too.

| row | limit | figure | state |
|---|---|---|---|
| offset_residual | at most 60 uV | 0.02 to 12.55 uV (two samples at each of three corners) | met |
| offset_residual_stretch | at most 30 uV | 0.02 to 12.55 uV | stretch, met |
| calibration_cycles | at most 160 | 87 in all six runs | met |
| model_agreement | at most 40 uV | no model yet | open |
| offset_at_comparator | at most 5 mV | no model yet | open |
| noise | at most 1.8 nA rms | 0.77 to 1.10 nA rms | met |
| noise_stretch | at most 1.4 nA rms | 0.77 to 1.10 nA rms | stretch, met |
| bandwidth | at least 2.5 MHz | 3.23 to 3.96 MHz | met |
| pga_step_6db | 5.4 to 6.6 dB | 6.04 to 6.28 dB | met |
| pga_step_3db | 2.6 to 3.4 dB | 2.86 to 2.89 dB | met |
| supply_current | at most 100 uA (tt) | 86.4 uA | met |
| servo_stability | at least 60 degrees | 84.4 to 91.3 degrees | met |
| bias_startup | at most 20 us | 7.53 to 8.15 us | met |
| receive | 0 bit errors | 0 of 32 bits at tt (eye 172 mV), slow_cold (195 mV) and fast_hot (151 mV) | met |
| receive_noisy | 0 bit errors (tt) | 0 of 64 bits; eye 113 mV | met |
| logic_bench, logic_reset, logic_routing, logic_setup_slack, logic_hold_slack | | not built yet | open |
| core_step_6db (core, extracted) | 5.4 to 6.6 dB | 5.99 to 6.10 dB | met |
| core DRC, LVS, extraction | clean, matched | 0 errors, matched; area 15,445 um2 | met |
| receive_mismatch (project) | 0 bit errors | 0 of 32 bits on both samples at tt (eyes 174 and 193 mV) | met |
| sink_error (project) | at most 1 nA | 0.04 to 0.53 nA (nominal and both samples, every corner) | met |
| vb_shift (project) | at most 10 mV | 3.18 to 5.74 mV | met |
| vb_ringing (project) | at most 8.7 % | 0.09 to 0.68 % | met |
| gain_43db (project) | 42 to 44 dB | 42.21 to 44.42 dB nominal; 41.76 to 45.62 dB on the samples | open |
| stage_pole_typical (project) | 10.5 to 13 MHz (tt) | 11.51 to 12.23 MHz | met |
| stage_pole (project) | at least 9.5 MHz | 9.82 MHz lowest (slow_cold) | met |
| threshold_low, _centre, _data, _high (project) | -50, 0, +100, +200 mV nominal | see below | open |
| slicer_kick (project) | at most 100 uV | 0.41 to 10.35 uV | met |
| slicer_hold (project) | 0 decisions | 0 at every corner | met |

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

The calibrate bench reads the residual on a rising and a falling ramp of 5 uV a clock cycle and
reports their mean. The ramp's decisions fall midway between multiples of 5 uV, so a residual
near zero does not sit on a read. The residual is noise-free, because ngspice's devices are silent
in a transient. The receive benches send Manchester bits at 1 Mbit/s and read each chip from the
data comparator's decision at its last clock edge; they also print the chain output's eye at
those decisions (`eye_mv`). The slicer bench withholds its thresholds when a comparator fails its
1 mV overdrive run or toggles near its threshold.

The CI run of commit 57ad51f ended with `majnull_core` SIGNOFF PASS and `majnull` SIGNOFF OPEN,
so CI passed, and every run in it finished. The rows that failed are all in `signoff/pending`:
gain_43db, the four threshold rows (the +2VT comparator on fast_hot sample 1, and tt sample 1,
whose thresholds the bench withheld), and the model and logic rows that are not built yet. The
planted pga6 shunt fault was caught by pga_step_6db, and the short trim resistor by the core's
LVS.

## Using it

You need the tools on the chip machine's PATH: ngspice 45, Verilator, Icarus Verilog, Yosys, Magic,
KLayout's Python module (`$PYTHON_EXE`) and `signoff`, the project's sign-off command. The Python packages are scipy, matplotlib, pytest,
cocotb and numpy. `.ci/run` installs the packages and runs the tests.

| command | what it does |
|---|---|
| `make run` | builds the co-simulated controller and the core's layout, calibrates the channel at the typical corner on both mismatch samples and receives 32 bits on the nominal devices and both samples; prints the residual offset, the calibration cycles, the bit errors and the eye, and writes `build/calibration.png` |
| `make test` | runs pytest, then `signoff run` on `signoff/majnull_core.toml` and `signoff/majnull.toml`, prints `signoff/pending`, and fails unless both verdicts are SIGNOFF PASS or SIGNOFF OPEN |
| `make crossed` | runs each block's shortest bench at the crossed corners of `benches/crossed.toml` (outside CI); the results are kept in `doc/crossed_corners.rst` |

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
| `benches/` | ngspice decks, their shared fixtures and the receive stimulus (written by `meas/stimulus.py`) |
| `meas/` | measurement scripts that the benches run after ngspice |
| `tests/` | pytest tests, the controller's testbench and the planted faults |
| `signoff/` | the configuration, the locked limits and the pending list |
| `doc/` | design failures, the design review, the crossed corners and the core's layout picture (`make doc/core_layout.png`) |

## CPU time

Measured in the CI run above, with up to eight runs side by side on eight cores, the channel
benches at reltol 1e-4 with xtrtol 50 and Gear integration. A run's time runs from its deck being
written to its last file.

| bench | simulated time | runs | wall time of one run |
|---|---|---|---|
| calibrate | about 56 us, 87 search cycles and a 15 us read | 6 | 6.9 to 7.4 min |
| receive (3 corners, 2 samples at tt) | about 73 us, 32 bits at 1 Mbit/s | 5 | 9.4 to 10.3 min |
| receive_noisy (tt) | about 105 us, 64 bits at 1 Mbit/s | 1 | 15.4 min |
| current (tt) | about 42 us, to 4 us after CAL_DONE | 1 | 5.6 min |
| slicer (nominal and two samples at each corner) | a slow ramp, an overdrive run and a hold run | 9 | 3.1 to 3.3 min |
| steps (nominal and two samples at each corner) | small signal | 9 | 1.3 to 2.5 min |
| noise, bandwidth | small signal | 6 | 1.2 to 2.0 min |
| bias, stability, startup, follower | | 18 | under 0.5 min |

The whole CI run took 26 minutes (1,545 s), within its 30, with 170 core-minutes of simulation,
within 200. signoff starts the six calibrate runs first, and receive_noisy started 7.3 minutes
in and ended last. The CI run of commit e75161c took 37 minutes and about 240 core-minutes.

The saving came from the bench clock and from xtrtol 50. Drawn as a pulse source, the clock let
ngspice step across a whole edge at the start of some periods. In one run of a slicer deck the
Newton iterates went past 4 V at 8 of 17 rising edges, and the run stopped at the last of them. The clock is now a repeating
PWL with corners at 30, 50 and 70 % of each edge (Design failures gives the cause). Outside CI,
with eight runs side by side, receive at tt took 10.8 minutes with the PWL clock without corners
at xtrtol 20 and 13.7 minutes with five corners an edge, against 9.4 to 10.3 minutes in the CI
run.

In the receive record at tt the wait takes 71 timepoints a cycle, the search 93 and the record
after CAL_DONE, with all four comparators clocked, 100. A calibrate run at tt profiled with the
pulse clock (2 ns edges, no capacitor on the clock pin) took 36 in the wait, about 144 in the
search and 170 in its read with all four comparators clocked. The corners cost the quiet wait
about 25 timepoints an edge, and the clocked phases still got cheaper. Three quarters of the
timepoints fall in the 3 ns after a clock edge.
