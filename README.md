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

Every figure comes from the CI run of `signoff run signoff/majnull.toml` on the schematic
(corners tt, slow_cold, fast_hot; no block is drawn yet, so nothing is extracted, and the error
model is not built, so no figure comes from a model). A range spans the corners, and for the
calibrate rows the two mismatch samples too.

| row | limit | figure | state |
|---|---|---|---|
| offset_residual | at most 60 uV | 19 to 52 uV in five of six runs; tt sample 2 stopped (solver) | open |
| offset_residual_stretch | at most 30 uV | 19 to 52 uV | stretch, unmet |
| calibration_cycles | at most 160 | 87 in five of six runs | open |
| model_agreement | at most 40 uV | no model yet | open |
| offset_at_comparator | at most 5 mV | no model yet | open |
| noise | at most 1.8 nA rms | 0.78 to 1.13 nA rms | met |
| noise_stretch | at most 1.4 nA rms | 0.78 to 1.13 nA rms | stretch, met |
| bandwidth | at least 2.5 MHz | 3.16 to 4.29 MHz | met |
| pga_step_6db | 5.4 to 6.6 dB | 6.04 to 6.28 dB | met |
| pga_step_3db | 2.6 to 3.4 dB | 2.86 to 2.89 dB | met |
| supply_current | at most 100 uA (tt) | 87.4 uA | met |
| servo_stability | at least 60 degrees | 71.7 to 74.9 degrees | met |
| bias_startup | at most 20 us | 2.4 to 4.8 us | met |
| receive | 0 bit errors | 0 at slow_cold and fast_hot; the tt run stopped (solver) | open |
| receive_noisy | 0 bit errors (tt) | 0 of 64 bits | met |
| logic_bench, logic_reset, logic_routing, logic_setup_slack, logic_hold_slack | | not built yet | open |
| sink_error (project) | at most 1 nA | 0.16 to 0.39 nA | met |
| gain_43db (project) | 42 to 44 dB | 42.36 to 43.64 dB | met |
| stage_pole_typical (project) | 10.5 to 13 MHz (tt) | 11.6 to 12.1 MHz | met |
| stage_pole (project) | at least 9.5 MHz | 9.71 MHz lowest (slow_cold) | met |
| threshold_low, _centre, _data, _high (project) | -50, 0, +100, +200 mV nominal | fast_hot: -46.0, -0.1, 91.8, 185.6 mV; tt and slow_cold refused by the bench's overdrive test | open |

That run ended SIGNOFF FAIL, because the pending list it carried did not yet name the rows that
it found open: the two runs that stopped with ngspice's "timestep too small" on a rising clock
edge (see `doc/failures.rst`) and the slicer rows at tt and slow_cold. `signoff/pending` now names
every failing item of that run with its reason, so the same figures give SIGNOFF OPEN; the
corrected configuration itself has not been rerun in full.

## Using it

You need the tools on the chip machine's PATH: ngspice 45, Verilator, Icarus Verilog, Yosys and
`signoff`, the project's sign-off command. The Python packages are scipy, matplotlib, pytest,
cocotb and numpy. `.ci/run` installs the packages and runs the tests.

| command | what it does |
|---|---|
| `make run` | builds the co-simulated controller, calibrates the channel at the typical corner and receives 32 bits; prints the residual offset, the calibration cycles and the bit errors, and writes `build/calibration.png` |
| `make test` | runs pytest, then `signoff run signoff/majnull.toml`, prints `signoff/pending`, and fails unless the verdict is SIGNOFF PASS or SIGNOFF OPEN |

`signoff` judges every row of the specification at the typical, slow_cold and fast_hot corners.
Its last line is the verdict. SIGNOFF PASS is the only sign-off. SIGNOFF OPEN means that
everything that failed is listed in `signoff/pending` with its reason, so it is not a release.
While you design, `signoff sim signoff/majnull.toml BENCH --corner tt` runs one bench.

## Files

| folder | contents |
|---|---|
| `cells/` | one SPICE subcircuit a block: sense, trim, lna, pga6, pga3, core, comparator, ladder, bias, driver; and the levels above them (chain, slicer, majnull) |
| `rtl/` | the controller `majnull_ctrl.sv` and its co-simulation wrapper |
| `benches/` | ngspice decks, their shared fixtures and the receive stimulus (written by `meas/stimulus.py`) |
| `meas/` | measurement scripts that the benches run after ngspice |
| `tests/` | pytest tests, the controller's testbench and the planted faults |
| `signoff/` | the configuration, the locked limits and the pending list |
| `doc/` | design failures and the design review |

## CPU time

Measured in the CI run above, with eight benches side by side on eight cores and the channel
benches at reltol = 1e-4. The whole channel costs about 6 s of wall time per 4 MHz clock cycle,
mostly where the four comparators regenerate on each rising edge.

| bench | simulated time | clock cycles | wall time of one run |
|---|---|---|---|
| calibrate (per corner and sample) | 67 us | 268 | 28 to 30 min |
| receive (per corner) | 118 us | 470 | 42 to 45 min |
| receive_noisy (tt) | 182 us | 730 | 71 min |
| current (tt) | 20 us | 80 | 7.9 min |
| steps, noise, bandwidth (per corner) | small signal | | 1.0 to 1.5 min |
| slicer (per corner) | a slow ramp, then an overdrive run | | 3.7 to 4.0 min |

The whole CI run took 87 minutes, inside the 120 minutes that CI allows but above the 30 minutes
that it aims at. The receive_noisy bench is the longest run and sets the critical path.
