hibsar datasheet
================

hibsar converts a differential input of 1.6 V peak to peak into a 10-bit code at 5 MS/s. It samples on the bottom plates of two 6+4 bridge capacitor arrays, resolves 11 decisions a frame with Vcm-based switching, and removes the missing codes of its oversized bridge with a calibration word that it measures itself.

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
     - 80 MHz, 16 cycles a conversion
   * - temperature
     - -20 to 85 C
   * - vinp, vinn
     - 0 to 0.8 V each
   * - input common mode, (vinp + vinn) / 2
     - 0.4 V +/- 25 mV
   * - input source impedance
     - 1 kOhm or less

The common-mode range keeps both top plates above -15 mV after sampling, where the open reset switches still hold their charge. A common mode far from vcm moves both top plates toward a rail and is not supported.

References
----------

vref and vcm are not buffered inside the macro. The bottom-plate switches draw their charge from the reference pins in the low half of every comparison cycle. Inside the macro each pin carries 20 pF of MIM capacitance behind 10 Ohm, which damps the bond wire's ringing and supplies the fast part of each decision's charge. Outside, each pin needs a decoupling capacitor of 100 nF or more, reached through no more than 1 nH and 0.5 Ohm of bond wire and routing. Every bench feeds both pins this way, behind 2 Ohm of source resistance, and the source only has to deliver the average current given with the power in the results.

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
     - asynchronous reset, active low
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

Conversion
----------

A frame is 16 clock cycles. The sampling plates track the input from cycle 15 to the falling edge of cycle 3, first through an unboosted transmission gate for half a cycle and then through bootstrapped switches. The top plates are released at the rising edge of cycle 3, which is the sampling instant. Cycles 4 to 14 make the 11 decisions, and the code appears on dout and raw with dvalid at the start of the next cycle 15. Codes rise with vinp - vinn.

The corrected output is dout = (raw - w M) >> 1, where M = raw >> 5 is the number of MSB steps below the raw code and w is the calibration word. The output spans 1024 - 32 w levels.

Calibration
-----------

A rising cal starts eight repeats. Each repeat presets the top plates 24 codes above mid-scale, then adds one staircase step to the positive top plate each frame and converts, until the code falls below 1024. The count of missing codes there, D[n-1] - D[n] - 1, is summed over the repeats, and w = (sum + 4) >> 3. A repeat that does not cross within 192 steps, a count above 8, or a rising pd fails the calibration. The previous word is then kept and cal_fail is set. Calibration takes at most 309 us. The word survives power-down and can be preloaded.

Power-down
----------

With pd high every bottom plate sits on vcm, the top plates are held on vcm, the comparator is in reset, the samplers and the staircase generator are off, and the calibration word is kept. The clock may keep running. pd passes through a two-flop synchroniser, and the first frame starts at the third rising clock edge after pd falls. Its code is valid and comes with dvalid 200 ns later, so the first valid code follows pd by 225 to 237.5 ns, depending on where pd falls within a clock period.

The power-down current given in the results is that of the analog blocks alone. The controller stays powered to keep the calibration word and its leakage is not included yet.

Capacitor array
---------------

.. image:: cdac_layout.png
   :width: 600

Each side's array is one drawn cell, 98.3 um by 85.6 um (8,410 um2), placed twice. The 63 MSB units and the sampling unit form an 8 by 8 common-centroid block under one TopMetal1 sheet, which is the top plate. Every group of two or more units has its centroid at the block's centre, and m0 and s take two of the four central places. The LSB array (8, 4, 2 and 1 units and the termination unit) is an 8 by 2 common-centroid block under its own sheet, the bridge node. The attenuation capacitor (5.45 um square) sits in the column between the two, its MIM plate on the bridge node and its Metal5 plate on the top plate, with a vss strip on Metal5 between it and the LSB plates. A ring of dummy units on vss surrounds both blocks and separates the two sheets. Every unit is a 5 um square cap_cmim.

Bottom plates reach Metal2 buses under their own column through stacked vias and Metal3 trunks below the array, which carry the ports (MSB groups on the left edge, LSB groups on the right edge). The extracted array has 0.95 fF between the top plate and the bridge node, about 0.9 fF from the top plate to the wiring of each MSB unit, and 12 to 14 fF of wiring on each one-unit group (m0, s). The layout is drawn by ``layout/cdac.py`` (``make layout``).

Results
-------

The figures of every row, with the run that made each, are in the table of results in the README. They come from the schematic of every block except the capacitor array, which is extracted from its layout (capacitance only).
