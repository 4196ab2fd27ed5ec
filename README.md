# majnull

majnull is one receive channel of a free-space optical link in IHP SG13G2. A photodiode's current
develops a voltage across a selectable sense resistor (1, 10 or 100 kOhm). A 10 dB LNA and a
six-stage PGA (0 to 33 dB in 3 dB steps) amplify it, and a flash slicer of four StrongARM
comparators hands the result to the data path. At power-up a SystemVerilog controller shorts the
LNA inputs and nulls the offset of every stage in turn, from the LNA forward, with a 3-bit
crossbar trim in each stage's load. It reads only the sign of the centre comparator, so that
comparator's own offset is nulled too. A replica-bias servo sets every tail so that each stage's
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

Every figure below comes from the CI run of this version: `signoff run signoff/majnull.toml` and
`signoff run signoff/majnull_core.toml` in a fresh clone. The channel is simulated with every block
as schematic transistors except the core (LNA and first 6 dB stage with their trims), which is the
extracted layout (capacitance only). No error model exists yet, so no figure comes from a model. A
range spans the corners tt, slow_cold and fast_hot, and for rows with samples the two locked
mismatch samples too.

| row | limit | figure | state |
|---|---|---|---|
| offset_residual | at most 60 uV | 0.01 to 5.99 uV (two samples at each of three corners) | met |
| offset_residual_stretch | at most 30 uV | 0.01 to 5.99 uV | stretch, met |
| calibration_cycles | at most 160 | 87 in all six runs | met |
| model_agreement | at most 40 uV | no model yet | open |
| offset_at_comparator | at most 5 mV | no model yet | open |
| noise | at most 1.8 nA rms | 0.76 to 1.10 nA rms | met |
| noise_stretch | at most 1.4 nA rms | 0.76 to 1.10 nA rms | stretch, met |
| bandwidth | at least 2.5 MHz | 3.26 to 4.05 MHz | met |
| pga_step_6db | 5.4 to 6.6 dB | 6.04 to 6.29 dB | met |
| pga_step_3db | 2.6 to 3.4 dB | 2.86 to 2.89 dB | met |
| supply_current | at most 100 uA (tt) | 88.9 uA | met |
| servo_stability | at least 60 degrees | 84.4 to 91.3 degrees | met |
| bias_startup | at most 20 us | 7.2 to 7.5 us | met |
| receive | 0 bit errors | 0 of 32 bits at each corner | met |
| receive_noisy | 0 bit errors (tt) | 0 of 64 bits | met |
| logic_bench, logic_reset, logic_routing, logic_setup_slack, logic_hold_slack | | not built yet | open |
| core_step_6db (core, extracted) | 5.4 to 6.6 dB | 5.99 to 6.10 dB | met |
| core DRC, LVS, extraction | clean, matched | 0 errors, matched, 1,027 fF of wiring; area 15,445 um2 | met |
| sink_error (project) | at most 1 nA | 0.18 to 0.39 nA nominal; 0.02 and 6.96 nA on the two tt samples | open |
| vb_shift (project) | at most 10 mV | 3.2 to 5.7 mV | met |
| gain_43db (project) | 42 to 44 dB | 41.81 and 43.24 dB on the two tt samples; 42.20 to 44.25 dB nominal | open |
| stage_pole_typical (project) | 10.5 to 13 MHz (tt) | 11.71 to 12.23 MHz | met |
| stage_pole (project) | at least 9.5 MHz | 9.82 MHz lowest (slow_cold) | met |
| threshold_low, _centre, _data, _high (project) | -50, 0, +100, +200 mV nominal | fast_hot: -46.0, -0.1, 91.8, 185.6 mV; tt and slow_cold refused by the bench's overdrive test | open |

The calibrate bench reads the residual on a rising and a falling ramp and reports their mean. The
two reads lie 5 to 12 uV apart, about what the comparator's 1 mV of memory (7 uV at the input) and
the ramp's 5 uV steps allow. The residual is noise-free, because ngspice's devices are silent in a
transient. The gain_43db and sink_error rows draw their two mismatch samples at tt only.

Both configurations ended as the table says: `majnull_core` SIGNOFF PASS and `majnull` SIGNOFF OPEN,
with every failing item of the run on `signoff/pending`. The planted pga6 shunt fault was caught by
pga_step_6db (9.55 dB) and the short trim resistor by the core's LVS.

## Using it

You need the tools on the chip machine's PATH: ngspice 45, Verilator, Icarus Verilog, Yosys, Magic,
KLayout's Python module (`$PYTHON_EXE`) and `signoff`, the project's sign-off command. The Python packages are scipy, matplotlib, pytest,
cocotb and numpy. `.ci/run` installs the packages and runs the tests.

| command | what it does |
|---|---|
| `make run` | builds the co-simulated controller and the core's layout, calibrates the channel at the typical corner on both mismatch samples and receives 32 bits; prints the residual offset, the calibration cycles and the bit errors, and writes `build/calibration.png` |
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

Measured in the CI run above, with up to eight benches side by side on eight cores, the channel
benches at reltol = 1e-4 with xtrtol = 7 and Gear integration. With eight runs side by side, one
channel run costs about 5 s of wall time per 4 MHz clock cycle.

| bench | simulated time | clock cycles | wall time of one run |
|---|---|---|---|
| calibrate (per corner and sample) | 58.6 us | 234 | 21 to 22 min |
| receive (per corner) | 102.6 us | 410 | 32 to 33 min |
| receive_noisy (tt) | 166.6 us | 666 | 56 min |
| current (tt) | 20 us | 80 | 7.2 min |
| steps, noise, bandwidth (per corner or sample) | small signal | | 1.3 to 2.4 min |
| slicer (per corner) | a slow ramp, then an overdrive run | | 3.3 to 3.4 min |
| bias, stability, startup (per corner) | | | under 0.5 min |

The whole CI run took 81 minutes (4,842 s, with about 330 core-minutes of simulation), inside the
120 minutes that CI allows but well above the 30 minutes that it aims at. signoff starts the six
calibrate runs first and receive_noisy only after about 20 minutes, so receive_noisy sets the end.
