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
 vref vcm --[decoupling]-- 20 pF each, damped
 clk, rst_n, pd, cal, cal_word_in, cal_load --[controller]-- dout[9:0], dvalid, raw[10:0], cal_word, cal_busy, cal_fail
```

## Results

Every figure below comes from transistor simulation with the capacitor array extracted from its layout (capacitance only, `extracted` in the source column) and every other block from its SPICE netlist, or from the array alone where the bench says so. Unless a line says otherwise, all of them were made by one run of `.ci/run` (which runs `make test`, and with it `signoff run` on both configurations) in a clean clone of commit 886b975 with an empty HOME, with fixed mismatch seeds where a sample count is given. That run took 27.5 minutes on 8 cores. The model's statistics and the controller's bench are not built yet, and those rows stand on the pending list. The controller's flow rows are met, and the controller reference gives their figures under Implementation, from one `signoff sim` run of the `flow` bench that was not part of that clean-clone run.

| row of the specification | limit | tt | slow | fast | source | bench |
|---|---|---|---|---|---|---|
| whole circuit, largest code error against the model (18 levels) | at most 1 LSB | 0 | 0 | 0 | extracted array | convert |
| first valid conversion after pd falls | at most 1000 ns | 235.8 | 235.8 | 235.8 | extracted array | convert |
| analog power with reference charge, 5 MS/s (limit at 1.2 V, 27 C) | at most 80 uW at tt | 26.2 | 23.7 | 33.0 | extracted array | convert |
| power-down current of the analog blocks (stretch) | at most 1 uA | | | 0.148 | extracted array | convert |
| missing codes at mid-scale, calibration resolution | 1 to 4 codes | 2 | 2 | 1 | extracted array | staircase |
| staircase Nmc against the model's prediction | at most 1 code | 0 | 0 | 0 | extracted array | staircase |
| codes missing at mid-scale, array alone | 1 to 4 codes | 2.48 | 2.53 | 2.43 | extracted array alone | bridge (signoff/cdac.toml) |
| smallest staircase step, 20 samples | at least 200 uV | 261.0 | 211.0 | 330.4 | extracted array | tsg |
| largest staircase step, 20 samples | at most 390 uV | 281.5 | 229.0 | 353.3 | extracted array | tsg |
| staircase span over 192 steps, 20 samples | at least 37.5 mV | 50.2 | 40.5 | 63.5 | extracted array | tsg |
| comparator offset on its top plates, mean - 3 sigma and mean + 3 sigma of 20 samples | at most 12 mV | -6.31, 6.50 | | | schematic | offset |

The power figures at slow and fast were printed by the same `convert` runs, whose row is judged at tt only. The power-down current covers the analog blocks only. The controller stays powered in power-down to keep the calibration word, and its leakage is not simulated yet.

`signoff run signoff/cdac.toml` ends SIGNOFF PASS in that run: the drawn array passes the kit's DRC deck, matches its schematic in LVS, and its extraction gives the gap above. The project's own rows, from the design reviews:

| row | limit | tt | slow | fast | source | bench |
|---|---|---|---|---|---|---|
| codes missing at mid-scale, array alone (`gap_window`) | 2.0 to 3.0 codes | 2.48 | 2.53 | 2.43 | extracted array alone | bridge (signoff/cdac.toml) |
| plate error after 50 ns of track, 0.8 V step | at most 78 uV at slow | 3.8 | 31.0 | 41.1 | extracted array | sampler_settle |
| largest voltage across any terminal pair of a sampler device, bulk included | at most 1.32 V | 1.282 | 1.265 | 1.364 (missed) | extracted array | sampler_settle |
| charge an open reset switch loses in 25 ns | at most 1 fC at fast | | | 0.519 | extracted array | top_leak |
| 32-unit step, residue 5 ns after the edge | at most 0.05 code at slow | | 0.0066 | | extracted array | dac_settle |
| comparator offset on its top plates, mean - 3 sigma | at least -12 mV | -6.31 | | | schematic | offset |

Other figures of the same run:

| figure | tt | slow | fast | source | bench |
|---|---|---|---|---|---|
| calibration word from the model, preloaded | 2 | 2 | 2 | extracted array | convert |
| code error at the two levels nearest full scale (LSB) | 0 | 0 | 0 | extracted array | convert |
| largest residue difference from the model before the last decision (uV) | 9.3 | 15.3 | 81.6 | extracted array | convert |
| largest raw-code difference from the model, levels on raw thresholds by design | 3 | 3 | 2 | extracted array | convert |
| lowest and highest top plate (mV) | 11.1, 763.7 | 7.6, 764.9 | 12.3, 766.2 | extracted array | convert |
| lowest and highest bridge node (mV) | 35.6, 851.3 | 37.9, 848.6 | 33.3, 857.8 | extracted array | convert |
| mean differential staircase step of the whole circuit (uV) | 268.2 | 218.6 | 337.3 | extracted array | staircase |
| the same against the model's block run | +1.7 % | +2.4 % | +1.5 % | extracted array | staircase |
| largest junction reverse bias in the sampler (V) | 1.765 | 1.718 | 1.822 | extracted array | sampler_settle |
| comparator offset with a resistive source, mean - 3 sigma and mean + 3 sigma (mV) | -6.00, 6.44 | | | schematic | offset |

In that run a whole-circuit conversion took 14.5 to 15 minutes at each corner and a whole-circuit staircase 17 to 23.5 minutes. The reference pins reach the macro through 1 nH and 0.5 Ohm in every bench, and the macro damps that wire with its own decoupling. `make crossings` runs each block's shortest bench at the crossings of the specification's ranges. `doc/crossings.rst` holds its results, made on the schematic array before the array was drawn, among them a miss of `sampler_stress` with fast devices and worst-case passives that stands on the pending list. hibsar has no feedback amplifier and no self-biased loop, so no stability or start-up row applies.

## Running it

Two commands do all the set-up on a fresh machine with the tools below:

| command | what it does |
|---|---|
| `make sim` | builds the controller and runs one whole-circuit conversion at the typical corner (`signoff sim signoff/hibsar.toml convert --corner tt`) |
| `make test` | what CI runs: installs the pinned Python packages (pytest, NumPy, gdstk), builds the controller, draws the array, runs the unit tests, runs `signoff run` on every configuration in `signoff/` and prints `signoff/pending` |

`make layout` draws the capacitor array into `build/gds/cdac.gds`, and every `make` target that simulates or signs off draws it first. `make flow` runs the controller's OpenROAD flow in `build/flow`, outside the sign-off. `make plots` writes the layout picture in `doc/` with KLayout's Python module (`$PYTHON_EXE`) and runs outside CI. `make crossings` runs outside CI too. It simulates each block's shortest bench at the four crossings of `signoff/crossings/hibsar.toml` and writes `doc/crossings.rst`.

`.ci/run` checks that the tools are on the path and calls `make test`.

The project needs these tools on the path: ngspice 45 with XSPICE and d_cosim, Icarus Verilog 13, GNU make, Python 3.11 with NumPy and gdstk, Magic, Netgen and KLayout (which `signoff` runs for the drawn array's DRC, LVS and extraction), Yosys, OpenROAD and OpenROAD-flow-scripts in `$FLOW_HOME` for the controller's flow, and `signoff`, the sign-off command, which judges every row of the specification at the corners in `signoff/hibsar.limits.toml`. The kit is read from `$PDK_ROOT/ihp-sg13g2`. The last line of `signoff run` is its verdict, and only SIGNOFF PASS is signed off. SIGNOFF OPEN means that everything that failed stands on the pending list, `signoff/pending`.

## Layout of the repository

| folder | contents |
|---|---|
| `circuits/` | one subcircuit a file, and the top level `hibsar.sp` |
| `rtl/` | controller and its d_cosim wrapper |
| `flow/` | the controller's flow settings, constraints and the script that runs the flow |
| `layout/` | gdstk script of the capacitor array, and the script that draws its picture |
| `benches/` | ngspice decks |
| `hibsar/` | Python package: model, measurements, command benches, gm/ID tables |
| `signoff/` | configurations, the copy of the locked limits, the pending list, and the crossings in `signoff/crossings/` |
| `tests/` | unit tests, `tests/cases/`, planted faults in `tests/faults/` |
| `doc/` | datasheet, controller reference, design review, design failures, crossings |
