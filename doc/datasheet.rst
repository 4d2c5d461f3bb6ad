hibsar datasheet
================

hibsar is a 10-bit, 5 MS/s fully differential SAR ADC hard macro for the shared column readout of an image sensor. It converts a differential input of 1.6 V peak to peak with an 80 MHz clock, 16 cycles a conversion. Each side samples on the bottom plates of a 6+4 bridge capacitor array and resolves 11 decisions a frame with Vcm-based switching. The bridge's attenuation capacitor is deliberately oversized, so every MSB boundary shows a few missing codes rather than wide ones. The macro measures that gap itself with an on-chip staircase generator and a missing-code count at mid-scale, and removes it from the output code.

Block diagram
-------------

::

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

.. list-table::
   :header-rows: 1

   * - Block
     - Function
   * - sampler
     - bootstrapped nMOS switches onto the sampling plates of one side, with an unboosted precharge gate
   * - cdac
     - 63 MSB units, one sampling unit, 15 LSB units and a termination unit, the attenuation capacitor and a dummy ring (drawn)
   * - dac_switch
     - bottom-plate switch of one group to vref, vcm or ground, with its drivers
   * - top_switch
     - nMOS reset of a top plate or bridge node to vcm
   * - comparator
     - pMOS-input StrongARM latch with an SR latch
   * - staircase
     - pulsed pMOS current source into the positive top plate, with its bias mirror
   * - decoupling
     - 20 pF MIM behind 10 Ohm on vref and vcm
   * - controller
     - SAR sequencing, correction and calibration on sg13g2_stdcell (controller reference)

Operating conditions
--------------------

.. list-table::
   :header-rows: 1

   * - Quantity
     - Range
   * - vdd (analog and logic)
     - 1.14 to 1.32 V
   * - vref, from outside
     - 0.8 V
   * - vcm, from outside
     - 0.4 V
   * - clk
     - 80 MHz, duty cycle 45 to 55 %
   * - temperature
     - -20 to 85 C
   * - vinp, vinn
     - 0 to 0.8 V each
   * - input common mode, (vinp + vinn) / 2
     - 0.4 V +/- 25 mV
   * - input source impedance
     - 1 kOhm or less

The common-mode range keeps both top plates above -15 mV after sampling, where the open reset switches still hold their charge. A common mode far from vcm moves both top plates toward a rail and is not supported.

Each input pin carries a 0.26 pF MIM reservoir inside its sampler at all times. In cycle 15 and cycles 0 to 2 (62.5 ns) it also charges the sampling plates of its side from the levels that the previous conversion left on them (vref, vcm or ground) to the input, which is a charge of up to 2.2 pC a frame. The sampled capacitance is 2.752 pF a side from the sampled bottom plates to the top plate (AC run of the extracted array at the slow corner in the ``model`` bench). Through 1 kOhm the plates come within 43.7 uV of the source after 50 ns of track at the slow corner (``sampler_error``).

vdd feeds the analog blocks and the controller alike. The macro has no vdd decoupling of its own. Every bench feeds the analog blocks' vdd as it feeds the references, from 100 nF behind 2 Ohm through 1 nH and 0.5 Ohm, and drives the controller's lines as its routed cells drive them (controller reference, Drive of the analog lines). The macro draws 656.8 uW at 5 MS/s and tt, 621.6 uW of it in the controller (Power below).

Ports
-----

.. list-table::
   :header-rows: 1

   * - Port
     - Direction
     - Function
   * - vinp, vinn
     - analog in
     - input, 1.6 V differential full scale
   * - vref, vcm
     - analog in
     - references, decoupled outside
   * - vdd, vss
     - supply
     - one supply for analog and logic
   * - clk
     - in
     - conversion clock
   * - rst_n
     - in
     - reset, active low, asserted asynchronously and released through a synchroniser
   * - pd
     - in
     - power-down, synchronised inside
   * - cal
     - in
     - calibration start on a rising edge, synchronised inside
   * - cal_word_in[3:0], cal_load
     - in
     - preload of the calibration word on a rising cal_load
   * - dout[9:0]
     - out
     - corrected code
   * - dvalid
     - out
     - one-cycle strobe with each code
   * - raw[10:0]
     - out
     - uncorrected 11-bit code of the same frame, for test
   * - cal_word[3:0], cal_busy, cal_fail
     - out
     - calibration word and status

Transfer function
-----------------

Codes rise with vinp - vinn. The raw code has 11 bits, one more than the output, because the correction works at calibration resolution. The corrected output is

::

   dout = (raw - w M) >> 1,   M = raw >> 5

where M is the number of MSB steps below the raw code and w is the calibration word. The output spans (2047 - 63 w) / 2 + 1 levels, 961 at w = 2, over the full input range. An odd w costs nothing.

Timing
------

A frame is 16 clock cycles (200 ns at 80 MHz). Cycle k is the clock period that starts at the k-th rising edge of the frame, and a frame runs from cycle 15 to cycle 14.

.. list-table::
   :header-rows: 1

   * - Cycles
     - Normal frame
     - Calibration frame
   * - 15
     - top plates and bridge nodes close onto vcm, the sampling plates return to the input, first through the precharge gate for half a cycle
     - bottom plates back to vcm, so the top plate returns to its accumulated charge
   * - 0 to 2
     - tracking through the bootstrapped switches
     - top plates float, the staircase pulse runs from the rising edge of cycle 0 to that of cycle 1
   * - 3
     - top plates released at the rising edge (the sampling instant), sampling switches open at the falling edge
     - bottom plates stay on vcm
   * - 4 to 14
     - 11 decisions, the comparator fires at each rising edge and the next capacitor switches at the falling edge
     - the same
   * - next 15
     - code on dout and raw, dvalid high for one cycle
     - code on raw

The comparator decides in the high half of each cycle and the array settles in the low half, so the clock's duty cycle must stay within 45 to 55 %. The staircase pulse lasts a whole period whatever the duty cycle.

Calibration. A rising cal starts eight repeats while pd is low. Each repeat presets the top plates 24 codes above mid-scale, then adds one staircase step to the positive top plate each frame and converts, until the code falls below 1024. The count of missing codes there, D[n-1] - D[n] - 1, is summed over the repeats and w = (sum + 4) >> 3. cal_busy stays high for at most 8 x 193 frames (309 us). A repeat that does not cross within 192 steps, a count above 8, or a rising pd ends the calibration with cal_fail high and the previous word kept. cal is ignored while cal_busy or pd is high. The word survives power-down and can be loaded from cal_word_in with a rising cal_load, except while cal_busy is high.

Power-down and wake-up. With pd high every bottom plate sits on vcm, the top plates are held on vcm, the comparator is in reset, the samplers and the staircase generator are off, and the calibration word is kept. The clock may keep running, but the controller then draws 228.7 uW at tt (Power below), so it should be stopped. pd passes through a two-flop synchroniser, and the first frame starts at the third rising clock edge after pd falls. Its code is valid and comes with dvalid 200 ns later, so the first valid code follows pd by 225 to 237.5 ns, depending on where pd falls within a clock period.

Outputs. dout, raw, cal_word, cal_busy and cal_fail change only at a rising clock edge. dout and raw are loaded at the rising edge that starts cycle 15 and hold until the next frame's cycle 15, and dvalid is high for cycle 15, so the chip's logic takes the code at the next rising edge while dvalid is high. The controller's flow times every output to be valid at most 6.25 ns after the rising edge into 20 fF at its slow Liberty corner, and to change no earlier than that edge at its fast corner (controller reference, Constraints).

Calibration word after reset. rst_n clears the calibration word to 0, so every reset must be followed by a calibration or a preload before the codes are used, because with w = 0 the output keeps every MSB boundary's missing codes. A preload takes cal_word_in at the third rising clock edge after cal_load rises, so cal_word_in must be stable from the rising cal_load for four clock cycles. pd, cal, cal_load and the release of rst_n are synchronised inside and need no timing to the clock. cal and cal_load must still be low at the third rising clock edge after rst_n rises, which holds whatever the release's phase if they rise four clock cycles or more after it; a rise before that edge is ignored, leaves the word at 0 and sets no flag.

References
----------

vref and vcm are not buffered inside the macro. The bottom-plate switches draw their charge from the reference pins in the low half of every comparison cycle. Inside the macro each pin carries 20 pF of MIM capacitance behind 10 Ohm, which damps the bond wire's ringing and supplies the fast part of each decision's charge. Outside, each pin needs a decoupling capacitor of 100 nF or more, reached through no more than 1 nH and 0.5 Ohm of bond wire and routing. Every bench feeds both pins this way, behind 2 Ohm of source resistance. At 5 MS/s vref delivers 4.58 uW at tt (4.82 uW at slow and 4.38 uW at fast), and vcm -0.224, -0.144 and -0.302 uW, where a negative figure flows back into the pin.

Electrical characteristics
--------------------------

Every figure in this table comes from one run of ``.ci/run`` in a clean clone of commit 7cd454d (``signoff run`` on both configurations), with fixed mismatch seeds. The rows up to hold_slack are the specification's, and those after the line marked own rows are the project's own, from the design reviews. The source says what was simulated: ``extracted`` is a transistor run with the capacitor array extracted from its layout and every other block from its netlist, ``schematic`` a block bench without the array, ``model`` the behavioural model with every parameter from transistor runs of the extracted array at the same corner and draw, ``RTL`` the controller in Icarus and ``controller layout`` the stock flow's routed layout timed at the slow (1.08 V, 125 C) and fast (1.32 V, -40 C) Liberty corners and measured for power at the typical one (1.20 V, 25 C). Where a row is judged at one corner, the figures of the other corners come from the same runs.

.. list-table::
   :header-rows: 1
   :widths: 16 34 14 8 8 8 12

   * - Row
     - Parameter
     - Limit
     - tt
     - slow
     - fast
     - Source
   * - convert_tt, convert
     - largest code error against the model, 18 levels (LSB)
     - at most 1
     - 0
     - 0
     - 0
     - extracted
   * - wakeup
     - first valid conversion after pd falls (ns)
     - at most 1000
     - 235.8
     - 235.8
     - 235.8
     - extracted
   * - power
     - analog power with reference charge, 5 MS/s (uW)
     - at most 80 at tt
     - 35.2
     - 31.6
     - 44.2
     - extracted
   * - pd_current (stretch)
     - power-down current, clock stopped (uA)
     - at most 1 at fast
     - 0.283
     - 0.09
     - 9.69, missed
     - extracted, controller's gate netlist
   * - missing_codes
     - missing codes at mid-scale, calibration resolution
     - 1 to 4
     - 2
     - 2
     - 1
     - extracted
   * - agreement
     - staircase Nmc against the model's (codes)
     - at most 1
     - 0
     - 0
     - 0
     - extracted
   * - step_low
     - smallest staircase step, 20 samples (uV)
     - at least 200
     - 259.4
     - 209.9
     - 327.7
     - extracted
   * - step_high
     - largest staircase step, 20 samples (uV)
     - at most 390
     - 279.9
     - 228.0
     - 350.4
     - extracted
   * - span
     - staircase span over 192 steps, 20 samples (mV)
     - at least 37.5
     - 49.9
     - 40.3
     - 63.1
     - extracted
   * - offset, offset_negative
     - comparator offset, mean - 3 sigma and mean + 3 sigma of 20 samples (mV)
     - -12 to 12 at tt
     - -4.15, 4.32
     -
     -
     - schematic
   * - dnl
     - largest \|DNL\| after calibration, no missing code, worst of 20 draws (LSB)
     - at most 0.9 at slow
     -
     - 0.692
     -
     - model
   * - sndr
     - SNDR at 2.40 MHz, -0.5 dBFS, after calibration (dB)
     - at least 57 at slow
     -
     - 60.16
     -
     - model
   * - sndr_stretch (stretch)
     - the same
     - at least 60 at slow
     -
     - 60.16
     -
     - model
   * - logic_bench
     - controller bench against the model, failures
     - 0
     - 0
     -
     -
     - RTL
   * - logic_reset
     - controller outputs unknown after reset
     - 0
     - 0
     -
     -
     - RTL
   * - flow_violations
     - routing and DRC violations of the controller's layout
     - 0
     - 0
     -
     -
     - controller layout
   * - setup_slack
     - worst setup slack, slow and fast Liberty, 5 % derate (ns)
     - at least 0
     - 0.126
     -
     -
     - controller layout
   * - hold_slack
     - worst hold slack, slow and fast Liberty, 5 % derate (ns)
     - at least 0
     - 0.026
     -
     -
     - controller layout
   * - **own rows**
     -
     -
     -
     -
     -
     -
   * - gap, gap_window
     - codes missing at mid-scale, array alone
     - 1 to 4, and 2.0 to 3.0
     - 2.48
     - 2.53
     - 2.43
     - extracted array
   * - sampler_error
     - plate error after 50 ns of track, 0.8 V step (uV)
     - at most 78 at slow
     - 6.7
     - 43.7
     - 42.0
     - extracted
   * - sampler_stress
     - largest voltage across a terminal pair of a sampler device (V)
     - at most 1.32
     - 1.246
     - 1.201
     - 1.368, out of reach
     - extracted
   * - sampler_boost_stress
     - largest voltage across a MOS pair on the boosted gate, the capacitor's top plate or the isolated well (V)
     - at most 1.32
     - 1.237
     - 1.186
     - 1.358, missed
     - extracted
   * - top_leak
     - charge an open reset switch alone loses in 25 ns (fC)
     - at most 1 at fast
     -
     -
     - 0.5235
     - extracted
   * - dac_settle
     - 32-unit step, residue 5 ns after the edge (codes)
     - at most 0.05 at slow
     -
     - 0.007632
     -
     - extracted
   * - controller_power
     - controller's power converting at 5 MS/s, typical Liberty (uW)
     - at most 200 at tt
     - 621.6, out of reach
     -
     -
     - controller layout

The controller's rows run once and are listed under tt. The missed stretch row ``pd_current`` and the rows ``sampler_stress`` and ``sampler_boost_stress`` (out of reach after five and three recorded attempts in the design failures) stand on the pending list (Open items). ``missing_codes`` and ``agreement`` run a controller built with a preset that starts the staircase 8 codes above mid-scale, so that 32 steps cross mid-scale at every corner, where the product's preset starts it 24 codes above. A floating top plate loses 0.31 fC over a conversion at the fast corner through its reset switch, the comparator and the staircase generator (``float_charge_fc``), about 0.04 LSB.

Typical curves
--------------

The curves are drawn by ``make plots`` from the runs of the same CI run.

.. image:: linearity.png
   :width: 600

DNL and INL of the model at the slow corner for the worst of the 20 mismatch draws, before calibration (w = 0) and after it. Before calibration every MSB boundary shows its missing codes. After calibration the boundaries keep the residue of a word that counts whole codes. Of the 20 draws, the words are 1 in 8, 2 in 12 (w = 1: 0.571 to 0.692 LSB; w = 2: 0.181 to 0.454 LSB), because the comparator's noise lowers the count (design failures, Model statistics), and the draws with w = 1 give the larger DNL.

.. image:: spectrum.png
   :width: 600

Spectrum of 4096 conversions of the model at the slow corner without mismatch, for a 2.40 MHz sine at -0.5 dBFS, with the comparator's noise, kT/C noise and the sampler's harmonics from its transistor run.

.. image:: staircase.png
   :width: 600

Raw codes of the whole circuit's calibration staircase across mid-scale at each corner, against the model's, up to the first code below 1024. The counts agree at every corner: 2, 2 and 1 missing codes at tt, slow and fast. Where the circuit crosses a step before or after the model, its step differs from the model's by the figure of the ``staircase`` bench (+1.7 %, +2.0 % and +1.3 % at tt, slow and fast).

Power
-----

The macro's power in operation is that of its analog blocks and of its controller. The analog figure is the ``convert`` bench's: the whole circuit at 5 MS/s with the charge drawn from vdd, vref and vcm (extracted array). The controller's figure is the ``flow`` bench's: its routed layout with the kit's typical Liberty (1.20 V, 25 C) and the routed parasitics, and the switching activity of its routed netlist simulated with the routed delays while it converts a full-scale sine with the model's decisions. Every net of the routed netlist takes its activity from that simulation.

.. list-table:: Power at 5 MS/s and tt (uW), clean-clone CI run of commit 7cd454d
   :header-rows: 1

   * - Part
     - Converting
     - Calibrating
     - Power-down, clock running
     - Source
   * - analog blocks
     - 35.2
     -
     -
     - extracted, ``convert``
   * - controller
     - 621.6
     - 599.6
     - 228.7
     - controller layout, ``flow``
   * - macro
     - 656.8
     -
     -
     - sum

Of the controller's 621.6 uW, the clock network with its gates draws 224.5 uW, the flip-flops 232.4 uW and the logic 164.6 uW. Its clocks are gated, which cut its power from 2256 uW (the routed controller before gating, converting, same bench outside CI). The project's own row for the controller (at most 200 uW at tt) is out of reach for a controller clocked at 80 MHz (Open items).

The Walden figure of merit, P / (2^ENOB f_s), with ENOB = (SNDR - 1.76 dB) / 6.02 dB from the model's SNDR of 60.16 dB at 2.40 MHz (slow corner, the run without mismatch, after calibration), is 158 fJ per conversion step for the macro at tt and 8.5 fJ for its analog blocks alone. The power and the SNDR come from different corners, because the SNDR row is judged at the slow corner.

Power-down current
------------------

The power-down current is that of the whole macro with pd high and clk held low: the analog blocks in their power-down state, and the controller, which stays powered to keep the calibration word and its synchronisers. The ``convert`` bench takes the analog part from the whole circuit, averaged over 0.9 us of power-down, as the sum of the currents that the vdd, vref and vcm pins carry, and the controller's part from its synthesised gate netlist on the kit's cell netlists, cell by cell in the state that reset, a word load and power-down leave (the design failures give the method). The clock should be stopped in power-down. With the clock running at 80 MHz the gated controller draws 228.7 uW at tt on its routed layout (Power). Before its clocks were gated it drew 801 uA at the fast corner in one transient of its gate netlist outside CI, without its clock tree.

.. list-table:: Power-down current (uA), clock stopped, same CI run
   :header-rows: 1

   * - Part
     - tt
     - slow
     - fast
   * - analog blocks from vdd
     - 0.00398
     - 0.000647
     - 0.149
   * - analog blocks from vref
     - 1.16e-05
     - 3.96e-06
     - 0.000535
   * - analog blocks from vcm
     - 0.00227
     - 0.0018
     - 0.0292
   * - controller
     - 0.277
     - 0.0876
     - 9.51
   * - macro
     - 0.283
     - 0.09
     - 9.69

The comparator's output latch only holds in power-down, and a balanced latch would draw microamperes for as long as power-down lasts. Every whole-circuit bench starts it set, and ``convert`` fails when its outputs come closer than vdd/2 while the current is measured. At the fast corner the vref pin returns a fraction of a nanoampere, which counts by its size.

The controller's leakage misses the stretch limit by far at the fast corner and 85 C. Meeting it needs the controller on a supply that is switched off in power-down, with the calibration word, the synchronisers and the sequencing of that supply in a small always-on block on vdd, and isolation where the switched domain meets the rest. That arrangement is the next work.

Capacitor array
---------------

.. image:: cdac_layout.png
   :width: 600

Each side's array is one drawn cell, 98.3 um by 85.6 um (8,410 um2), placed twice. The 63 MSB units and the sampling unit form an 8 by 8 common-centroid block under one TopMetal1 sheet, which is the top plate. Every group of two or more units has its centroid at the block's centre, and m0 and s take two of the four central places. The LSB array (8, 4, 2 and 1 units and the termination unit) is an 8 by 2 common-centroid block under its own sheet, the bridge node. The attenuation capacitor (5.45 um square) sits in the column between the two, its MIM plate on the bridge node and its Metal5 plate on the top plate, with a vss strip on Metal5 between it and the LSB plates. A ring of dummy units on vss surrounds both blocks and separates the two sheets. Every unit is a 5 um square cap_cmim.

Bottom plates reach Metal2 buses under their own column through stacked vias and Metal3 trunks below the array, which carry the ports (MSB groups on the left edge, LSB groups on the right edge). The extracted array has 0.95 fF between the top plate and the bridge node, about 0.9 fF from the top plate to the wiring of each MSB unit, and 12 to 14 fF of wiring on each one-unit group (m0, s). The layout is drawn by ``layout/cdac.py`` (``make layout``).

Open items
----------

The items below stand on the pending list (``signoff/pending``) with their figures from the same CI run.

.. list-table::
   :header-rows: 1

   * - Item
     - Figure
     - State
   * - ``sampler_stress``, every terminal pair of a sampler device at most 1.32 V
     - 1.356 V at the fast corner, where the limit equals the supply, from kicks of fast edges on logic nodes. Met at tt and slow.
     - out of reach after five recorded attempts
   * - ``sampler_boost_stress``, every MOS pair on the boosted gate, the capacitor's top plate or the isolated well at most 1.32 V
     - 1.347 V at the fast corner, and 1.324 V held for 1 ns with the input at ground. Met at tt and slow.
     - out of reach after three recorded attempts
   * - ``pd_current`` (stretch), power-down current at most 1 uA at the fast corner
     - 9.69 uA, of which the controller leaks 9.51 uA
     - missed, and the switched controller supply is the next work
   * - ``controller_power``, the controller's power converting at 5 MS/s and tt at most 200 uW (own row)
     - 621.6 uW, and 228.7 uW in power-down with the clock running, which the free clock alone sets
     - out of reach after three recorded attempts; a SAR loop timed by the comparator's ready signal is the next step
   * - the controller's lines driven through the output resistance of its cells, and vdd through a bond wire
     - done in the whole-circuit benches and in every block bench, where ``sampler_stress`` and ``sampler_boost_stress`` read 1.368 and 1.358 V at the fast corner. The comparator clock of ``top_leak``'s floating plates keeps its 50 Ohm drive, and ``make crossings`` has not been rerun.
     - done but for these two
   * - ``sampler_stress`` at the crossings
     - 1.355 V (sampler_stress) and 1.346 V (sampler_boost_stress) with fast devices, 1.32 V, 85 C and worst-case passives (Crossings)
     - missed, as at the fast corner

Views
-----

.. list-table::
   :header-rows: 1

   * - View
     - Delivered
     - Where
   * - SPICE netlists of every analog block and of the top level
     - yes
     - ``circuits/``
   * - layout of the capacitor array, clean in the kit's DRC and matched in LVS
     - yes
     - ``layout/cdac.py`` (``make layout``)
   * - controller RTL and its gate netlist on sg13g2_stdcell
     - yes
     - ``rtl/``, ``make gates``
   * - the controller's routed block layout from the stock flow
     - yes
     - ``flow/`` (``make flow``)
   * - behavioural model of the converter and its calibration
     - yes
     - ``hibsar/model.py`` (model reference)
   * - layout of the whole macro with both arrays, the analog blocks and the controller
     - no
     -
   * - LEF of the macro
     - no
     -
   * - Liberty of the macro's digital pins
     - no
     -
   * - behavioural Verilog model of the macro
     - no
     -
   * - extracted netlists of the blocks other than the array
     - no
     -

