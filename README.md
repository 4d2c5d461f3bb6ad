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

RESULTS_TABLE

## Running it

Two commands do all the set-up on a fresh machine with the tools below:

| command | what it does |
|---|---|
| `make sim` | builds the controller and runs one whole-circuit conversion at the typical corner (`signoff sim signoff/hibsar.toml convert --corner tt`) |
| `make test` | what CI runs: builds the controller, runs the unit tests, runs `signoff run` on every configuration in `signoff/` and prints `signoff/pending` |

`.ci/run` installs the pinned Python packages and then calls `make test`.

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
