Model
=====

The behavioural model (``hibsar/model.py``) converts by charge redistribution on the two bridge arrays, runs the SAR loop and the correction as the controller does, and calibrates by the controller's arithmetic. It carries the figures that a transistor run cannot reach in CI: DNL over a fine ramp for 20 mismatch draws, and SNDR over 4096 conversions. Every parameter comes from transistor runs that the ``model`` bench makes at the sign-off's corner and mismatch draw.

Equations
---------

Each side is described by its top-plate weights w\ :sub:`g`, the top plate's step for one volt on the bottom plate of group g, and by its pedestal p, the top plate's distance from vcm once the reset switch has opened. The gain k is the sum of the sampled groups' weights (m0 to m5 and s).

.. list-table::
   :header-rows: 1

   * - Step
     - Model
   * - sampling
     - top = vcm + p + k (vcm - vin)
   * - switching group g after a decision
     - top += w\ :sub:`g` (V\ :sub:`bottom` - vcm), with V\ :sub:`bottom` = vref or 0
   * - decision
     - outp = 1 when topn - topp + n > offset, n drawn from N(0, sigma\ :sub:`cmp`) for every decision
   * - output
     - dout = (raw - w (raw >> 5)) >> 1
   * - calibration
     - eight staircases from the preset, each with its own comparator noise. Nmc = D[n-1] - D[n] - 1 at the first code below 1024, w = (sum of Nmc + 4) >> 3, and a failure where a repeat has no crossing in 192 steps or a count above 8

Parameters
----------

Every run of the ``model`` bench simulates the parts that mismatch moves, at its corner and draw:

.. list-table::
   :header-rows: 1

   * - Parameter
     - Transistor run
   * - weights and pedestals of both arrays
     - the top level with the extracted arrays, every group stepped from vcm up to vref and, after a fresh reset, from vcm down to ground. The weight is the mean of the two, which cancels the first-order voltage dependence of the top plate's junctions.
   * - staircase step
     - three pulses of the generator into the positive top plate in the same run
   * - comparator offset
     - the comparator alone on 2.5 pF plates, clocked at 80 MHz, with a ramp of -20 to +20 mV (0.5 mV a cycle). An offset shifts every threshold alike, so DNL and SNDR need it only coarsely.
   * - comparator noise
     - ``.noise`` estimate, below

The run without mismatch adds the sampler and the sampled noise:

.. list-table::
   :header-rows: 1

   * - Parameter
     - Transistor run
   * - sampler distortion
     - both samplers, top switches and arrays through 26 frames of the controller's timing, the last 25 on a differential sine of 2.40 MHz (12 periods in 25 frames) at -0.5 dBFS through 1 kOhm. The top-plate difference after each sample is fitted with an offset and five harmonics. The second to fifth, relative to the fundamental in size and phase, are applied to the model's input.
   * - kT/C noise
     - 2kT / C\ :sub:`s` on the differential input, with C\ :sub:`s` the capacitance from the sampled bottom plates to the top plate of one extracted array (AC analysis at 1 MHz)

Comparator noise
----------------

ngspice has no periodic noise analysis, so the comparator's noise is an estimate. A transient of the comparator on 2.5 pF plates gives the integration window T, from the clock's rising edge to the moment the latch nodes leave ground (0.1 V), and the level that the input pair's drains reach by then. A ``.noise`` analysis then holds the comparator with its clock high, its drains at half that level and its latch nodes at ground, each through 1 MH, which sets the operating point. The inductors load the drains at the lowest frequencies, but the noise and the gain see the same load, so the input-referred density does not depend on them. The input-referred density of the drain difference is weighted by the integrate-and-dump response sinc\ :sup:`2`\ (pi f T) and integrated from 1 kHz to 1 THz. The reset devices leave kT/C on the two integration nodes when they open at the clock edge. An AC run gives each node's capacitance C with the clock high and the nodes on ground, and two decisions with 0.5 mV of input either way give the integration gain A, the split of the two nodes per volt of input when the latch nodes leave ground. The reset part referred to the input is sqrt(kT/C_p + kT/C_n) / \|A\|, and it adds to the ``.noise`` part in rms. The noise of the regenerative latch is not counted, because it is seen through the integration gain and more. In the CI run of commit 7cd454d the slow corner gave 157.4 uV from ``.noise`` over a window of 1.391 ns and 44.53 uV of reset noise (90.48 fF a node, gain -6.242), 163.6 uV in all without mismatch and 162.4 to 165.3 uV over the 20 draws.

Measurements
------------

``dnl_lsb`` is the largest \|DNL\| after calibration over a ramp of 256 points per output code from below to above full scale, with the two end codes left out. A code that the ramp never hits is missing, its DNL is -1, and the row fails, and an end code that the ramp never reaches counts the same. A draw whose calibration fails keeps the word of reset (w = 0), as the controller does, and prints ``cal_fail``. ``sndr_db`` comes from 4096 conversions of a coherent sine (1967 periods, 2.401 MHz at 5 MS/s, -0.5 dBFS) with the sampler's harmonics, kT/C noise and comparator noise, after calibration, without a window. The functions are in ``hibsar/linearity.py`` and are tested in ``tests/test_linearity.py``.

Comparison with the transistors
-------------------------------

The model without noise is compared with the whole circuit on two figures at every corner. The ``convert`` bench gives 18 levels to the whole circuit with the model's calibration word preloaded and compares each code with the model's, and the ``staircase`` bench runs 32 staircase steps across mid-scale and compares the circuit's Nmc with the model's.

.. list-table:: Model without noise against the whole circuit (extracted array, every other block from its schematic), CI run of commit 7cd454d
   :header-rows: 1

   * - Figure
     - tt
     - slow
     - fast
   * - largest output-code difference over 18 levels (LSB)
     - 0
     - 0
     - 0
   * - largest raw-code difference (codes at calibration resolution)
     - 3
     - 3
     - 2
   * - largest residue difference before the last decision (uV)
     - 12.4
     - 24.1
     - 102.4
   * - Nmc of the circuit and of the model
     - 2 and 2
     - 2 and 2
     - 1 and 1
   * - whole circuit's mean staircase step against the model's
     - +1.7 %
     - +2.0 %
     - +1.3 %

Each level sits at the centre of an output code, which spans two raw codes, so the level lies on a raw threshold. The raw code may then differ by one, or by three beside a segment boundary, where the raw code jumps over the missing codes, while the output code stays. The residue difference, about 0.1 code at calibration resolution at the fast corner, is what the model misses of the circuit's weights, and it stays below the half code that would move an output code.

Where the model is simpler than the circuit:

.. list-table::
   :header-rows: 1

   * - Simplification
     - Cost, and the run that bounds it
   * - every node settled before a decision
     - the 32-unit step leaves 0.007632 code at the slow corner (``dac_settle``), and the sampled plate is within 43.7 uV after 50 ns of track (``sampler_settle``)
   * - weights independent of the top plate's voltage
     - residue difference against the circuit before the last decision
   * - constant offset
     - the offset moves with the common mode and the comparator kicks back onto the plates. Both shift thresholds nearly alike over the 0.374 to 0.423 V that the comparator sees.
   * - constant staircase step
     - the circuit's steps spread over the 192 steps of a repeat (``tsg``). The count of missing codes does not depend on the step as long as the step is finer than a code.
   * - white comparator noise, one draw a decision, from an estimate
     - the transistor runs have no noise, so the noise enters only through the model
   * - sampler distortion fitted at 2.400 MHz and applied at 2.401 MHz, no clock jitter
     - the fit leaves 2.198 uV rms at the slow corner, and the harmonics it finds are 90 dB or more below the fundamental
