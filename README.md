# hibsar

hibsar is a 10-bit, 5 MS/s fully differential SAR ADC hard macro in IHP SG13G2 for the shared column readout of an image sensor. Each side has a 6+4 bridge capacitor DAC with Vcm-based switching and bottom-plate sampling. Its attenuation capacitor is deliberately oversized, so the LSB array always weighs more than one MSB unit and every MSB boundary shows a few missing codes rather than wide ones. An on-chip staircase generator and a missing-code count at the mid-scale boundary (averaged over eight repeats) give a calibration word w, and the output is corrected as dout = (raw - w M) >> 1 at 11-bit calibration resolution.

```
 vinp --[sampler P]--+ bottom plates                      +--[staircase]-- tsg_pulse, tsg_en
                     |                                    |  (positive top plate only)
 vref vcm --[dac_switch x11 P]--[cdac P]-- topp ----+-----+-----------+
                                  |                 |                 |
                            [top_switch x2 P]       |           [comparator]-- cmp_p, cmp_n
                                                    |                 |
 vref vcm --[dac_switch x11 N]--[cdac N]-- topn ----+-----------------+
 vinn --[sampler N]--+            |
                            [top_switch x2 N]
 clk, rst_n, pd, cal, cal_word_in, cal_load --[controller]-- dout[9:0], dvalid, raw[10:0], cal_word, cal_busy, cal_fail
```

## Results

Every figure below comes from the schematic: the analog blocks are simulated from their SPICE netlists with estimated wire loads, and the capacitor array is not drawn yet. All of them were made by one run of `make test` (the CI command, which runs `signoff run` on both configurations) in a clean clone of commit c4669d6, with fixed mismatch seeds where a sample count is given. The model's rows, the controller's bench and its flow are not built yet, and those rows stand on the pending list.

| row of the specification | limit | tt | slow | fast | bench |
|---|---|---|---|---|---|
| whole circuit, largest code error against the model (18 levels) | at most 1 LSB | 0 | 0 | 1 | convert |
| first valid conversion after pd falls | at most 1000 ns | 235.8 | 235.8 | 235.8 | convert |
| analog power with reference charge, 5 MS/s, 1.2 V, 27 C | at most 80 uW | 25.4 | | | convert |
| power-down current (stretch) | at most 1 uA | | | 0.226 | convert |
| missing codes at mid-scale, calibration resolution | 1 to 4 codes | 2 | 2 | 2 | staircase |
| staircase Nmc against the model's prediction | at most 1 code | 0 | 0 | 0 | staircase |
| codes missing at mid-scale, array alone | 1 to 4 codes | 2.51 | 2.52 | 2.51 | bridge |
| smallest staircase step, 20 samples | at least 200 uV | 265.7 | 214.8 | 336.4 | tsg |
| largest staircase step, 20 samples | at most 390 uV | 284.3 | 230.4 | 359.0 | tsg |
| staircase span over 192 steps, 20 samples | at least 37.5 mV | 51.2 | 41.4 | 64.7 | tsg |
| comparator offset, mean +/- 3 sigma of 20 samples | at most 12 mV | -6.1, 7.6 | | | offset |

The project's own rows, from the design reviews:

| row | limit | tt | slow | fast | bench |
|---|---|---|---|---|---|
| plate error after 50 ns of track, 0.8 V step | at most 78 uV at slow | | 19.4 | | sampler_settle |
| largest voltage across a sampler device | at most 1.32 V | 1.283 | 1.255 | 1.361 (missed) | sampler_settle |
| charge an open reset switch loses in 25 ns | at most 1 fC at fast | | | 0.487 | top_leak |
| 32-unit step, residue 5 ns after the edge | at most 0.05 code at slow | | 0.020 | | dac_settle |

Earlier runs of `signoff sim signoff/hibsar.toml convert` at each corner, on sources that differed from commit c4669d6 only in where the common-mode test levels sit, gave an analog power of 23.0 uW at the slow corner and 32.4 uW at the fast one, and a power-down current of 4.6 nA at tt. Over those runs the top plates stayed between -9.8 mV and 765 mV and the bridge nodes between 41 mV and 870 mV. The model's calibration word was 2 at every corner, and the whole circuit ran with it preloaded. A whole-circuit conversion takes about 25 minutes at one corner, and the CI run took 47 minutes on 8 cores. hibsar has no feedback amplifier and no self-biased loop, so no stability or start-up row applies.

## Running it

Two commands do all the set-up on a fresh machine with the tools below:

| command | what it does |
|---|---|
| `make sim` | builds the controller and runs one whole-circuit conversion at the typical corner (`signoff sim signoff/hibsar.toml convert --corner tt`) |
| `make test` | what CI runs: installs the pinned Python packages, builds the controller, runs the unit tests, runs `signoff run` on every configuration in `signoff/` and prints `signoff/pending` |

`.ci/run` checks that the tools are on the path and calls `make test`.

The project needs these tools on the path: ngspice 45 with XSPICE and d_cosim, Icarus Verilog 13, GNU make, Python 3.11 with NumPy, and `signoff`, the sign-off command, which judges every row of the specification at the corners in `signoff/hibsar.limits.toml`. The kit is read from `$PDK_ROOT/ihp-sg13g2`. The last line of `signoff run` is its verdict, and only SIGNOFF PASS is signed off. SIGNOFF OPEN means that everything that failed stands on the pending list, `signoff/pending`.

## Layout of the repository

| folder | contents |
|---|---|
| `circuits/` | one subcircuit a file, and the top level `hibsar.sp` |
| `rtl/` | controller and its d_cosim wrapper |
| `benches/` | ngspice decks |
| `hibsar/` | Python package: model, measurements, command benches, gm/ID tables |
| `signoff/` | configurations, the copy of the locked limits, the pending list |
| `tests/` | unit tests, `tests/cases/` |
| `doc/` | datasheet, controller reference, design review, design failures |
