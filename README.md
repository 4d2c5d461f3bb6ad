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

Every figure below was made by one run of `.ci/run` (which runs `make test`, and with it `signoff run` on both configurations) in a clean clone of commit 7cd454d with an empty HOME, with fixed mismatch seeds where a sample count is given. The source column says what was simulated: `extracted` is transistor simulation with the capacitor array extracted from its layout (capacitance only) and every other block from its SPICE netlist, `schematic` is a block bench without the array, `model` is the behavioural model with every parameter from transistor runs of the extracted array at the same corner and draw (doc/model.rst), and the controller's rows come from its RTL in Icarus and from the stock OpenROAD flow on its layout at the slow and fast Liberty corners. The controller's power comes from the same `flow` bench, on its routed layout with the kit's typical Liberty and the activity of its routed netlist. That run took 89.5 minutes on 8 cores, above the 30-minute aim (Design failures, CI time, and the pending list). Later commits change only documents, the datasheet's curves and the pending list.

| row of the specification | limit | tt | slow | fast | source | bench |
|---|---|---|---|---|---|---|
| whole circuit, largest code error against the model (18 levels) | at most 1 LSB | 0 | 0 | 0 | extracted | convert |
| first valid conversion after pd falls | at most 1000 ns | 235.8 | 235.8 | 235.8 | extracted | convert |
| analog power with reference charge, 5 MS/s (limit at 1.2 V, 27 C) | at most 80 uW at tt | 35.2 | 31.6 | 44.2 | extracted | convert |
| power-down current, analog blocks from vdd, vref and vcm, and controller (stretch) | at most 1 uA at fast | 0.283 | 0.09 | 9.69 (missed) | extracted, controller's gate netlist | convert |
| missing codes at mid-scale, calibration resolution | 1 to 4 codes | 2 | 2 | 1 | extracted | staircase |
| staircase Nmc against the model's prediction | at most 1 code | 0 | 0 | 0 | extracted | staircase |
| smallest staircase step, 20 samples | at least 200 uV | 259.4 | 209.9 | 327.7 | extracted | tsg |
| largest staircase step, 20 samples | at most 390 uV | 279.9 | 228.0 | 350.4 | extracted | tsg |
| staircase span over 192 steps, 20 samples | at least 37.5 mV | 49.9 | 40.3 | 63.1 | extracted | tsg |
| comparator offset on its top plates, mean - 3 sigma and mean + 3 sigma of 20 samples | at most 12 mV | -4.15, 4.32 | | | schematic | offset |
| largest \|DNL\| after calibration, no missing code, worst of 20 draws | at most 0.9 LSB | | 0.692 | | model | model |
| SNDR at 2.40 MHz and 5 MS/s after calibration, comparator noise from .noise | at least 57 dB | | 60.16 | | model | model |
| SNDR, stretch | at least 60 dB | | 60.16 | | model | model |
| controller bench against the model, failures | 0 | 0 | | | RTL (1,589,908 checks) | logic |
| controller outputs unknown after reset | 0 | 0 | | | RTL | logic |
| routing and DRC violations after the stock flow | 0 | 0 | | | controller layout | flow |
| worst setup slack, slow and fast Liberty, 5 % derate | at least 0 ns | 0.126 | | | controller layout | flow |
| worst hold slack, slow and fast Liberty, 5 % derate | at least 0 ns | 0.026 | | | controller layout | flow |

The power figures at slow and fast and the power-down current at tt and slow were printed by the same `convert` runs, whose rows are judged at one corner. The controller's rows run once and are listed under tt. The power-down current is taken with the clock stopped. With the clock running in power-down the controller draws 228.7 uW at tt, so the datasheet asks for the clock to stop. The controller's leakage makes 9.51 uA of it at the fast corner, and the missed stretch row stands on the pending list. The analog power does not include the controller, which draws 621.6 uW converting at tt (below), so the macro draws 656.8 uW at 5 MS/s and tt, a Walden figure of merit of 158 fJ per conversion step with the model's SNDR (datasheet, Power). `missing_codes` and `agreement` run a controller built with a preset that starts the staircase 8 codes above mid-scale, so that 32 steps cross it at every corner. The product's preset starts it 24 codes above, which covers the comparator's offset.

`signoff run signoff/cdac.toml` ends SIGNOFF PASS in that run: the drawn array passes the kit's DRC deck, matches its schematic in LVS, and its extraction gives the gap below. `signoff run signoff/hibsar.toml` ends SIGNOFF OPEN, with the rows `sampler_stress` and `sampler_boost_stress` failed at the fast corner, out of reach after five and three recorded attempts, and the project's row `controller_power` out of reach after three, all on the pending list, and its three planted faults caught (the fourth, in the array's layout script, is caught by the LVS of `signoff/cdac.toml`). The project's own rows, from the design reviews:

| row | limit | tt | slow | fast | source | bench |
|---|---|---|---|---|---|---|
| codes missing at mid-scale, array alone (`gap` and `gap_window`) | 1 to 4 and 2.0 to 3.0 codes | 2.48 | 2.53 | 2.43 | extracted array alone | bridge (signoff/cdac.toml) |
| plate error after 50 ns of track, 0.8 V step | at most 78 uV at slow | 6.7 | 43.7 | 42.0 | extracted | sampler_settle |
| largest voltage across any terminal pair of a sampler device, bulk included | at most 1.32 V | 1.246 | 1.201 | 1.368 (out of reach) | extracted | sampler_settle |
| largest voltage across a MOS pair on the boosted gate, the capacitor's top plate or the isolated well | at most 1.32 V | 1.237 | 1.186 | 1.358 (missed) | extracted | sampler_settle |
| charge an open reset switch alone loses in 25 ns | at most 1 fC at fast | | | 0.5235 | extracted | top_leak |
| 32-unit step, residue 5 ns after the edge | at most 0.05 code at slow | | 0.007632 | | extracted | dac_settle |
| comparator offset on its top plates, mean - 3 sigma | at least -12 mV | -4.15 | | | schematic | offset |
| controller's power converting at 5 MS/s, typical Liberty (1.20 V, 25 C) | at most 200 uW at tt | 621.6 (out of reach) | | | controller layout | flow |

Other figures of the same run:

| figure | tt | slow | fast | source | bench |
|---|---|---|---|---|---|
| calibration word from the model without noise, preloaded | 2 | 2 | 2 | extracted | convert |
| code error at the two levels nearest full scale (LSB) | 0 | 0 | 0 | extracted | convert |
| largest residue difference from the model before the last decision (uV) | 12.4 | 24.1 | 102.4 | extracted | convert |
| largest raw-code difference from the model | 3 | 3 | 2 | extracted | convert |
| lowest and highest top plate (mV) | 4.6, 763.0 | -1.5, 765.0 | 8.8, 770.1 | extracted | convert |
| lowest and highest bridge node (mV) | 35.2, 853.1 | 40.3, 849.8 | 29.6, 861.5 | extracted | convert |
| power-down current from vdd, vref and vcm (nA) | 3.98, 0.0116, 2.27 | 0.647, 0.00396, 1.8 | 149, 0.535, 29.2 | extracted | convert |
| power-down current of the controller (uA) | 0.277 | 0.0876 | 9.51 | controller's gate netlist | convert |
| controller's power calibrating, and in power-down with the clock running (uW) | 599.6, 228.7 | | | controller layout | flow |
| controller's power converting: clock network with its gates, flip-flops, logic (uW) | 224.5, 232.4, 164.6 | | | controller layout | flow |
| smallest split of the comparator's output latch in power-down (V) | 1.2 | 1.14 | 1.32 | extracted | convert |
| mean differential staircase step of the whole circuit (uV) | 266.6 | 216.6 | 333 | extracted | staircase |
| the same against the model's block run | +1.7 % | +2.0 % | +1.3 % | extracted | staircase |
| largest junction reverse bias in the sampler (V) | 1.721 | 1.679 | 1.773 | extracted | sampler_settle |
| charge a floating top plate loses over a conversion, reset switch, comparator and staircase generator (fC) | | | 0.31 | extracted | top_leak |
| comparator offset with a resistive source, mean - 3 sigma and mean + 3 sigma (mV) | -4.03, 4.45 | | | schematic | offset |
| calibration word with comparator noise, 20 draws | | 1 in 8, 2 in 12 | | model | model |
| largest \|INL\| after calibration, worst of 20 draws (LSB) | | 0.675 | | model | model |
| comparator input noise: .noise over the integration, reset noise of the integration nodes, total (uV rms) | | 157.4, 44.5, 163.6 | | schematic | model |
| kT/C noise on the differential input, 2.752 pF sampled a side (uV rms) | | 50.4 | | extracted | model |
| sampler's harmonics at 2.40 MHz, -0.5 dBFS, second to fifth (dBc) | | -111.8, -90.3, -119.3, -102.8 | | extracted | model |
| SFDR at 2.40 MHz (dB) | | 79.0 | | model | model |

In that run a whole-circuit conversion took 29.0 to 30.2 minutes at each corner and a whole-circuit staircase 34.4 to 46.5 minutes. The reference pins reach the macro through 1 nH and 0.5 Ohm in every bench, and the macro damps that wire with its own decoupling. `make crossings` runs each block's shortest bench at the crossings of the specification's ranges. `doc/crossings.rst` holds its results on the extracted array, made on the sources of commit e8b5eaa, whose circuits and benches are those of the CI run. Every row holds there except `sampler_stress` and `sampler_boost_stress` with fast devices and worst-case passives, which stand on the pending list. hibsar has no feedback amplifier and no self-biased loop, so no stability or start-up row applies.

## Running it

Two commands do all the set-up on a fresh machine with the tools below:

| command | what it does |
|---|---|
| `make sim` | installs the pinned Python packages, builds the controller, its gate netlist and the array, and runs one whole-circuit conversion at the typical corner (`signoff sim signoff/hibsar.toml convert --corner tt`) |
| `make test` | what CI runs: installs the pinned Python packages (pytest, NumPy, gdstk), builds the controller for d_cosim, synthesises its gate netlist, draws the array, runs the unit tests, runs `signoff run` on every configuration in `signoff/` and prints `signoff/pending` |

`make layout` draws the capacitor array into `build/gds/cdac.gds`, and `make gates` synthesises the controller into `build/gates/`. Every `make` target that simulates or signs off makes both first. `make flow` runs the controller's OpenROAD flow in `build/flow`, outside the sign-off, and `make lines` then writes the drive of the controller's lines from that run into `benches/controller_lines.csv` and `benches/controller_lines.sp`, which are committed. The flow bench fails while they are stale. `make plots` runs outside CI. It writes the layout picture in `doc/` with KLayout's Python module (`$PYTHON_EXE`), and the datasheet's curves with matplotlib 3.9.2, which it installs, from the runs that the last `make signoff` or `make test` left in `build/signoff/hibsar`. `make crossings` runs outside CI too. It simulates each block's shortest bench at the four crossings of `signoff/crossings/hibsar.toml` and writes `doc/crossings.rst`.

`.ci/run` checks that the tools are on the path and calls `make test`.

The project needs these tools on the path: ngspice 45 with XSPICE and d_cosim, Icarus Verilog 13, GNU make, Python 3.11 with NumPy and gdstk (and matplotlib for `make plots`), Magic, Netgen and KLayout (which `signoff` runs for the drawn array's DRC, LVS and extraction), Yosys with read_slang for the controller's gate netlist, OpenROAD and OpenROAD-flow-scripts in `$FLOW_HOME` for the controller's flow, and `signoff`, the sign-off command, which judges every row of the specification at the corners in `signoff/hibsar.limits.toml`. The kit is read from `$PDK_ROOT/ihp-sg13g2`, and every target that needs it stops with a message when PDK_ROOT is unset or wrong. The last line of `signoff run` is its verdict, and only SIGNOFF PASS is signed off. SIGNOFF OPEN means that everything that failed stands on the pending list, `signoff/pending`.

## Layout of the repository

| folder | contents |
|---|---|
| `circuits/` | one subcircuit a file, and the top level `hibsar.sp` |
| `rtl/` | controller and its d_cosim wrapper |
| `flow/` | the controller's flow settings, constraints and the script that runs the flow, the synthesis script of its gate netlist, and the OpenSTA script of its power |
| `layout/` | gdstk script of the capacitor array, and the script that draws its picture |
| `benches/` | ngspice decks, and the drive of the controller's lines generated from its routed layout |
| `hibsar/` | Python package: model, measurements, command benches, gm/ID tables |
| `signoff/` | configurations, the copy of the locked limits, the pending list, and the crossings in `signoff/crossings/` |
| `tests/` | unit tests, `tests/cases/`, planted faults in `tests/faults/` |
| `doc/` | datasheet, model and controller references, design review, design failures, crossings, and the datasheet's pictures |
