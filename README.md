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

Figures from `signoff run signoff/majnull.toml` on the schematic (no block is drawn yet). A
figure with "model" would come from the numpy error model, which is not built yet. Only the last
line SIGNOFF PASS means signed off; see the status below.

RESULTS_TABLE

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

CPU_TABLE
